// Stand-in for sar_ctrl that stays in track with valid stuck high.
module sar_ctrl (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       cmp,
  output logic       sample,
  output logic       sample_top,
  output logic [7:0] ref_hi_n,
  output logic [8:0] ref_lo,
  output logic       clk_cmp,
  output logic [7:0] code,
  output logic       valid
);

  assign sample = 1'b1;
  assign sample_top = 1'b1;
  assign ref_hi_n = '1;
  assign ref_lo = '0;
  assign clk_cmp = 1'b0;
  assign code = 8'h5a;
  assign valid = 1'b1;

endmodule
