// Bench controller of the calibration benches: the product's control with one calibration pass, then a trip-point search of the low reference level on the first conversion's MSB trial.
module cal_search (
  input  logic [15:0] inputs,        // clk rst_n cmp trim_use trim_in[6:0] search bits[3:0]
  output logic [22:0] outputs_high,  // sample sample_top ref_hi_n[9:0] ref_lo[10:0]
  output logic [22:0] outputs_low    // trim[6:0] clk_cmp ready cal_limit active done phase[1:0] level[8:0]
);

  // The ngspice-45 shim reads port bits with a 32-bit shift, so the 46 outputs are two ports of
  // one size, which keep their declaration order, and d_cosim sees them as one vector.
  logic [45:0] outputs;

  assign outputs_high = outputs[45:23];
  assign outputs_low  = outputs[22:0];

  localparam int WIDTH = 9;
  localparam logic [WIDTH-1:0] MIDDLE = 9'h100;    // the nominal VREFL

  logic       clk;
  logic       rst_n;
  logic       cmp;
  logic       trim_use;
  logic [6:0] trim_in;
  logic       search;                              // low: stop at the MSB trial, no search
  logic [3:0] bits;                                // searched bits, 1 to 9

  assign {clk, rst_n, cmp, trim_use, trim_in, search, bits} = inputs;

  // PRODUCT CONTROL
  logic        ctrl_sample;
  logic        ctrl_sample_top;
  logic [9:0]  ctrl_ref_hi_n;
  logic [10:0] ctrl_ref_lo;
  logic [6:0]  ctrl_trim;
  logic        ctrl_clk_cmp;
  logic [9:0]  ctrl_code;
  logic        ctrl_valid;
  logic        ready;
  logic        cal_limit;

  sar_ctrl10 #(.PASSES(1)) control (
    .clk        (clk),
    .rst_n      (rst_n),
    .cmp        (cmp),
    .trim_use   (trim_use),
    .trim_in    (trim_in),
    .sample     (ctrl_sample),
    .sample_top (ctrl_sample_top),
    .ref_hi_n   (ctrl_ref_hi_n),
    .ref_lo     (ctrl_ref_lo),
    .trim       (ctrl_trim),
    .clk_cmp    (ctrl_clk_cmp),
    .code       (ctrl_code),
    .valid      (ctrl_valid),
    .ready      (ready),
    .cal_limit  (cal_limit)
  );

  // FIRST CONVERSION
  // The product runs until its first conversion after ready has sampled and applied the MSB trial
  // with the calibrated trim. The bench then holds those controls and evaluates the trial itself.
  typedef enum logic [2:0] {WAIT_READY, WAIT_TRACK, WAIT_SAMPLE, WAIT_TRIAL, SEARCH} state_t;
  typedef enum logic [1:0] {FORCE_LOW, AFTER_LOW} phase_t;

  state_t           state;
  phase_t           phase;
  logic             done;
  logic             clk_cmp;
  logic [3:0]       bit_index;
  logic [WIDTH-1:0] found;
  logic [WIDTH-1:0] level;
  logic             trial;
  logic             active;
  logic [9:0]       held_ref_hi_n;
  logic [10:0]      held_ref_lo;
  logic [6:0]       held_trim;

  assign trial = state == WAIT_TRIAL && !ctrl_ref_hi_n[9];
  assign active = state == SEARCH || trial;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      state         <= WAIT_READY;
      phase         <= FORCE_LOW;
      done          <= 1'b0;
      clk_cmp       <= 1'b0;
      bit_index     <= 4'(WIDTH - 1);
      found         <= '0;
      held_ref_hi_n <= '1;
      held_ref_lo   <= '0;
      held_trim     <= '0;
    end else
      case (state)
        WAIT_READY:  if (ready) state <= WAIT_TRACK;
        WAIT_TRACK:  if (ctrl_sample_top) state <= WAIT_SAMPLE;
        WAIT_SAMPLE: if (!ctrl_sample_top) state <= WAIT_TRIAL;
        WAIT_TRIAL:
          if (trial) begin
            state         <= SEARCH;
            held_ref_hi_n <= ctrl_ref_hi_n;
            held_ref_lo   <= ctrl_ref_lo;
            held_trim     <= ctrl_trim;
            if (search) clk_cmp <= 1'b1;
            else done <= 1'b1;
          end
        default:
          if (!done) begin
            clk_cmp <= !clk_cmp;

            // SEARCH
            // As the 8-bit offset bench's search after a low decision: a trial bit stays set when
            // the top plate was below hold, and a high decision is followed by one evaluation
            // forced to the lowest level, so every searched level follows a low decision.
            if (clk_cmp)
              if (phase == FORCE_LOW) phase <= AFTER_LOW;
              else begin
                if (!cmp) found[bit_index] <= 1'b1;
                if (cmp) phase <= FORCE_LOW;
                if (32'(bit_index) + 32'(bits) <= WIDTH) done <= 1'b1;
                else bit_index <= bit_index - 1'b1;
              end
          end
      endcase

  always_comb
    if (!active || done) level = MIDDLE;
    else if (phase == FORCE_LOW) level = '0;
    else level = found | (WIDTH'(1) << bit_index);

  // OUTPUTS
  always_comb
    if (state == SEARCH)
      outputs = {2'b00, held_ref_hi_n, held_ref_lo, held_trim, clk_cmp,
                 ready, cal_limit, active, done, phase, level};
    else
      outputs = {ctrl_sample, ctrl_sample_top, ctrl_ref_hi_n, ctrl_ref_lo, ctrl_trim, ctrl_clk_cmp,
                 ready, cal_limit, active, done, phase, level};

endmodule
