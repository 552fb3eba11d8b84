// d_cosim wrapper of sar_ctrl10 with one calibration pass, for the transistor benches.
module sar_ctrl10_one_pass_cosim (
  input  logic [10:0] inputs,
  output logic [22:0] outputs_high,
  output logic [20:0] outputs_low
);

  // The transistors are silent in transient, so one pass gives what the average would.
  sar_ctrl10_cosim #(.PASSES(1)) product (
    .inputs       (inputs),
    .outputs_high (outputs_high),
    .outputs_low  (outputs_low)
  );

endmodule
