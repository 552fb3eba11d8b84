// Conversion control of the 8-bit SAR ADC: 32 clock cycles a conversion.
module sar_ctrl (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       cmp,          // comparator q, high when the DAC is above the input
  output logic       sample,       // bottom-plate sampling gates
  output logic       sample_top,   // top-plate and hold switches
  output logic [7:0] ref_hi_n,     // group PMOS gates, active low
  output logic [8:0] ref_lo,       // group NMOS gates, bit 8 is the dummy
  output logic       clk_cmp,
  output logic [7:0] code,
  output logic       valid
);

  // CYCLE COUNTER
  logic [4:0] cycle;
  logic [4:0] next_cycle;

  assign next_cycle = cycle + 5'd1;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) cycle <= 5'd31;
    else        cycle <= next_cycle;

  // PHASE CONTROLS
  // Each control is registered at the edge that opens the cycle it belongs to,
  // so it is decoded from the cycle the counter is about to enter.
  logic conv_en;
  logic primed;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      sample_top <= 1'b1;
      sample     <= 1'b1;
      clk_cmp    <= 1'b0;
      conv_en    <= 1'b0;
      valid      <= 1'b0;
      primed     <= 1'b0;
    end else begin
      sample_top <= next_cycle == 5'd31 || next_cycle <= 5'd11;
      sample     <= next_cycle == 5'd31 || next_cycle <= 5'd12;
      clk_cmp    <= next_cycle >= 5'd15 && next_cycle <= 5'd29 && next_cycle[0];
      conv_en    <= next_cycle >= 5'd14 && next_cycle <= 5'd29;
      valid      <= next_cycle == 5'd30 && primed;
      if (next_cycle == 5'd30)
        primed <= 1'b1;
    end

  // TRIAL REGISTER
  // Every decision is captured by exactly one flop. The trial value is loaded one
  // edge before conv_en rises and cleared one edge after it falls, so each driver
  // gate below sees one input change at a time. Bit 0 never drives the DAC with
  // its decision, so it goes straight to the code register.
  logic [7:0] dac;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      dac <= '0;
    end else if (next_cycle == 5'd31) begin
      dac <= '0;
    end else if (next_cycle == 5'd13) begin
      dac <= 8'h80;
    end else begin
      for (int b = 1; b < 8; b++)
        if (next_cycle == 5'(30 - 2 * b)) begin
          dac[b]     <= ~cmp;
          dac[b - 1] <= 1'b1;
        end
    end

  // RESULT
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n)                  code <= '0;
    else if (next_cycle == 5'd30) code <= {dac[7:1], ~cmp};

  // DRIVER GATES
  assign ref_hi_n = ~(dac & {8{conv_en}});
  assign ref_lo   = {conv_en, ~dac & {8{conv_en}}};

endmodule
