// Single-vector wrapper of sar_ctrl for ngspice d_cosim.
module sar_ctrl_cosim (
  input  logic [2:0]  inputs,    // clk rst_n cmp
  output logic [28:0] outputs    // sample sample_top ref_hi_n[7:0] ref_lo[8:0] clk_cmp code[7:0] valid
);

  sar_ctrl core (
    .clk        (inputs[2]),
    .rst_n      (inputs[1]),
    .cmp        (inputs[0]),
    .sample     (outputs[28]),
    .sample_top (outputs[27]),
    .ref_hi_n   (outputs[26:19]),
    .ref_lo     (outputs[18:10]),
    .clk_cmp    (outputs[9]),
    .code       (outputs[8:1]),
    .valid      (outputs[0])
  );

endmodule
