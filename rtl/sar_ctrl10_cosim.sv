// d_cosim wrapper of sar_ctrl10, by default with the product's 32 calibration passes.
module sar_ctrl10_cosim #(
  parameter int PASSES = 32
) (
  input  logic [10:0] inputs,    // clk rst_n cmp trim_use trim_in[6:0]
  output logic [22:0] outputs_high,  // outputs[43:21]: sample sample_top ref_hi_n[9:0] ref_lo[10:0]
  output logic [20:0] outputs_low    // outputs[20:0]: trim[6:0] clk_cmp code[9:0] valid ready cal_limit
);

  // The ngspice-45 shim reads port bits with a 32-bit shift, so the 44 outputs are two ports.
  // Ports of one size keep their declaration order in the generated model, and d_cosim sees
  // them as one vector, outputs[43:0].
  logic [43:0] outputs;

  assign outputs_high = outputs[43:21];
  assign outputs_low  = outputs[20:0];

  sar_ctrl10 #(.PASSES(PASSES)) core (
    .clk        (inputs[10]),
    .rst_n      (inputs[9]),
    .cmp        (inputs[8]),
    .trim_use   (inputs[7]),
    .trim_in    (inputs[6:0]),
    .sample     (outputs[43]),
    .sample_top (outputs[42]),
    .ref_hi_n   (outputs[41:32]),
    .ref_lo     (outputs[31:21]),
    .trim       (outputs[20:14]),
    .clk_cmp    (outputs[13]),
    .code       (outputs[12:3]),
    .valid      (outputs[2]),
    .ready      (outputs[1]),
    .cal_limit  (outputs[0])
  );

endmodule
