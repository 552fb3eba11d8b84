// Bench controller that searches the comparator's trip point by successive approximation of a reference level.
module trip_search (
  input  logic [1:0] inputs,    // clk_cmp cmp
  output logic [9:0] outputs    // done level[8:0]
);

  localparam int BITS = 9;

  logic            clk_cmp;
  logic            cmp;
  logic            forced = 1'b1;        // this evaluation is a forced low
  logic            done = 1'b0;
  logic [3:0]      bit_index = 4'(BITS - 1);
  logic [BITS-1:0] found = '0;
  logic [BITS-1:0] level;

  assign clk_cmp = inputs[1];
  assign cmp = inputs[0];
  assign level = forced || done ? '0 : found | (BITS'(1) << bit_index);
  assign outputs = {done, level};

  // SEARCH
  // Every searched level follows a low decision, as the flip of a slowly rising ramp does. After a
  // high one the next evaluation is forced low at the lowest level. The SR latch holds the
  // decision through reset, so it is read as the evaluation ends, and a trial bit stays set when
  // the top plate was below hold.
  always_ff @(negedge clk_cmp)
    if (!done) begin
      if (forced) forced <= 1'b0;
      else begin
        if (!cmp) found[bit_index] <= 1'b1;
        forced <= cmp;
        if (bit_index == 0) done <= 1'b1;
        else bit_index <= bit_index - 1'b1;
      end
    end

endmodule
