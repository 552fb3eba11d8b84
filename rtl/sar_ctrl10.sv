// Conversion and start-up offset calibration control of the 10-bit SAR ADC: 32 clock cycles a frame.
module sar_ctrl10 #(
  parameter int PASSES = 32             // calibration passes averaged, a power of two
) (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        cmp,              // comparator q, high when the top plate is above hold
  input  logic        trim_use,         // sampled at reset release: load trim_in, skip the passes
  input  logic [6:0]  trim_in,
  output logic        sample,           // bottom-plate sampling gates
  output logic        sample_top,       // top-plate and hold switches
  output logic [9:0]  ref_hi_n,         // group PMOS gates, active low
  output logic [10:0] ref_lo,           // group NMOS gates, bit 10 is the dummy
  output logic [6:0]  trim,             // trim drivers, low puts VREFH on the plate
  output logic        clk_cmp,
  output logic [9:0]  code,
  output logic        valid,
  output logic        ready,
  output logic        cal_limit
);

  localparam int SHIFT = $clog2(PASSES);
  localparam int COUNT_BITS = $clog2(PASSES + 1);
  localparam int SUM_BITS = 7 + SHIFT;
  localparam logic [6:0] MID = 7'd64;

  if (PASSES < 1 || PASSES != 1 << SHIFT) begin : passes_check
    $error("sar_ctrl10: PASSES must be a power of two");
  end

  // CYCLE COUNTER
  logic [4:0] cycle;
  logic [4:0] next_cycle;

  assign next_cycle = cycle + 5'd1;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) cycle <= 5'd31;
    else        cycle <= next_cycle;

  // FRAME SEQUENCE
  // A frame runs from cycle 28, the start of its track, to cycle 27. After reset come the
  // warm-up frame, the calibration passes and then conversions for good.
  //
  // The warm-up frame is a pass whose code is dropped. Its sample_top low time charges the
  // bootstrap capacitors of both top-plate switches, which are empty after reset. The mid code
  // goes on in its second cycle, while those switches are still weak, so the first counted pass
  // starts with no plate step and follows a frame of the same comparator and trim activity as
  // every later pass.
  logic                  warm;           // warm-up frame
  logic                  skip;           // trim code loaded at reset release
  logic [COUNT_BITS-1:0] passes;         // calibration passes finished
  logic                  first_edge;
  logic                  frame_starts;
  logic                  last_calibration;
  logic                  converting;     // the cycle being entered belongs to a conversion

  // The warm-up frame leaves cycle 31 only on the first edge after reset.
  assign first_edge = warm && cycle == 5'd31;
  assign frame_starts = next_cycle == 5'd28;
  assign last_calibration = warm ? skip : passes == COUNT_BITS'(PASSES - 1);
  assign converting = ready || (frame_starts && last_calibration);

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      warm   <= 1'b1;
      skip   <= 1'b0;
      passes <= '0;
      ready  <= 1'b0;
    end else begin
      if (first_edge)
        skip <= trim_use;
      if (frame_starts) begin
        warm <= 1'b0;
        if (!warm && !ready)
          passes <= passes + 1'b1;
      end
      ready <= converting;
    end

  // PHASE CONTROLS
  // Each control is registered at the edge that opens its cycle, decoded from that cycle.
  // In calibration the drivers hold the mid code from the second cycle after reset until the
  // cycle before the first conversion's track, and sample stays low throughout.
  logic drive;                           // main drivers enabled
  logic trim_window;                     // trim plates at the trial or calibrated code

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      sample_top  <= 1'b1;
      sample      <= 1'b1;
      clk_cmp     <= 1'b0;
      drive       <= 1'b0;
      trim_window <= 1'b0;
      valid       <= 1'b0;
    end else begin
      sample_top  <= next_cycle >= 5'd28 || next_cycle <= 5'd4;
      sample      <= converting && (next_cycle >= 5'd28 || next_cycle <= 5'd5);
      clk_cmp     <= !next_cycle[0] && next_cycle >= 5'd8
                     && next_cycle <= (converting ? 5'd26 : 5'd20);
      trim_window <= next_cycle >= 5'd7 && next_cycle <= 5'd26;
      valid       <= converting && next_cycle == 5'd27;
      if (converting)
        drive <= next_cycle >= 5'd7 && next_cycle <= 5'd26;
      else
        drive <= !sample && !(next_cycle == 5'd27 && last_calibration);
    end

  // TRIAL REGISTER
  // Every decision is captured by exactly one flop. The trial value is loaded one edge before
  // drive rises and cleared one edge after it falls, so each driver gate sees one input change
  // at a time. Bit 0 goes straight to the code register.
  logic [9:0] dac;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      dac <= '0;
    end else if (!converting) begin
      dac <= 10'h200;
    end else if (next_cycle == 5'd28) begin
      dac <= '0;
    end else if (next_cycle == 5'd6) begin
      dac <= 10'h200;
    end else begin
      for (int b = 1; b < 10; b++)
        if (next_cycle == 5'(27 - 2 * b)) begin
          dac[b]     <= ~cmp;
          dac[b - 1] <= 1'b1;
        end
    end

  // RESULT
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n)                                  code <= '0;
    else if (converting && next_cycle == 5'd27) code <= {dac[9:1], ~cmp};

  // TRIM SEARCH
  // level is the trim code applied in cycles 7 to 26: the search in calibration, the calibrated
  // code in conversions. It is loaded one edge before trim_window rises and is held after it
  // falls. A pass keeps a trial bit when hold is still below the top plate, and its last
  // decision, in cycle 20, lands in level[0] too, so the sum reads flops only.
  logic [6:0] level;
  logic [6:0] trim_code;                 // calibrated or loaded code

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      level <= MID;
    end else if (next_cycle == 5'd6) begin
      level <= converting ? trim_code : MID;
    end else if (!converting) begin
      for (int b = 1; b < 7; b++)
        if (next_cycle == 5'(21 - 2 * b)) begin
          level[b]     <= cmp;
          level[b - 1] <= 1'b1;
        end
      if (next_cycle == 5'd21)
        level[0] <= cmp;
    end

  // AVERAGE
  // Each pass truncates, so the mean of noisy passes sits half a step low. Half a step is added
  // before rounding: T = floor((sum + N) / N), 127 at most, and 0 while the sum is under N / 2.
  logic [SUM_BITS-1:0] sum;
  logic [6:0]          whole;            // floor(sum / N)
  logic [6:0]          average;

  assign whole = 7'(sum >> SHIFT);
  assign average = {sum, 1'b0} < (SUM_BITS + 1)'(PASSES) ? 7'd0
                 : whole == 7'd127                       ? 7'd127
                 :                                         whole + 7'd1;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n)                                         sum <= '0;
    else if (!converting && !warm && next_cycle == 5'd22) sum <= sum + SUM_BITS'(level);

  // A loaded code gives no average, so it leaves cal_limit low.
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      trim_code <= MID;
      cal_limit <= 1'b0;
    end else if (first_edge && trim_use) begin
      trim_code <= trim_in;
    end else if (frame_starts && !warm && !ready && last_calibration) begin
      trim_code <= average;
      cal_limit <= average == 7'd0 || average == 7'd127;
    end

  // DRIVER GATES
  // With MID constant each trim bit is a single AND or OR of trim_window and its level bit.
  assign ref_hi_n = ~(dac & {10{drive}});
  assign ref_lo   = {drive, ~dac & {10{drive}}};
  assign trim     = ~((level & {7{trim_window}}) | (MID & {7{~trim_window}}));

endmodule
