// Stand-in for sar_ctrl10 that holds its reset values with ready stuck high.
module sar_ctrl10 (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        cmp,
  input  logic        trim_use,
  input  logic [6:0]  trim_in,
  output logic        sample,
  output logic        sample_top,
  output logic [9:0]  ref_hi_n,
  output logic [10:0] ref_lo,
  output logic [6:0]  trim,
  output logic        clk_cmp,
  output logic [9:0]  code,
  output logic        valid,
  output logic        ready,
  output logic        cal_limit
);

  assign sample = 1'b1;
  assign sample_top = 1'b1;
  assign ref_hi_n = '1;
  assign ref_lo = '0;
  assign trim = 7'b0111111;
  assign clk_cmp = 1'b0;
  assign code = '0;
  assign valid = 1'b0;
  assign ready = 1'b1;
  assign cal_limit = 1'b0;

endmodule
