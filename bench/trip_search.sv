// Bench controller that searches the comparator's trip points by successive approximation of a reference level.
module trip_search (
  input  logic [2:0]  inputs,    // clk_cmp cmp both
  output logic [11:0] outputs    // done phase[1:0] level[8:0]
);

  localparam int BITS = 9;

  // Each searched level must follow a decision of a known sign, as the flip of a slow ramp does: the
  // after-low search follows a low decision and the after-high search a high one. Where the last
  // decision had the other sign, one evaluation is forced to the lowest or highest level first.
  typedef enum logic [1:0] {FORCE_LOW, AFTER_LOW, FORCE_HIGH, AFTER_HIGH} phase_t;

  logic            clk_cmp;
  logic            cmp;
  logic            both;
  phase_t          phase = FORCE_LOW;
  logic            done = 1'b0;
  logic [3:0]      bit_index = 4'(BITS - 1);
  logic [BITS-1:0] found_low = '0;       // after-low search
  logic [BITS-1:0] found_high = '0;      // after-high search
  logic [BITS-1:0] level;

  assign clk_cmp = inputs[2];
  assign cmp = inputs[1];
  assign both = inputs[0];
  assign outputs = {done, phase, level};

  always_comb
    if (done) level = '0;
    else
      case (phase)
        FORCE_LOW:  level = '0;
        AFTER_LOW:  level = found_low | (BITS'(1) << bit_index);
        FORCE_HIGH: level = '1;
        default:    level = found_high | (BITS'(1) << bit_index);
      endcase

  // SEARCH
  // The SR latch holds the decision through reset, so it is read as the evaluation ends. A trial
  // bit stays set when the top plate was below hold.
  always_ff @(negedge clk_cmp)
    if (!done)
      case (phase)
        FORCE_LOW:  phase <= AFTER_LOW;
        FORCE_HIGH: phase <= AFTER_HIGH;
        AFTER_LOW: begin
          if (!cmp) found_low[bit_index] <= 1'b1;
          if (both) phase <= cmp ? AFTER_HIGH : FORCE_HIGH;
          else begin
            phase <= cmp ? FORCE_LOW : AFTER_LOW;
            if (bit_index == 0) done <= 1'b1;
            else bit_index <= bit_index - 1'b1;
          end
        end
        default: begin
          if (!cmp) found_high[bit_index] <= 1'b1;
          phase <= cmp ? FORCE_LOW : AFTER_LOW;
          if (bit_index == 0) done <= 1'b1;
          else bit_index <= bit_index - 1'b1;
        end
      endcase

endmodule
