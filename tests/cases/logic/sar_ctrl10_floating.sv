// Stand-in for sar_ctrl10 with every output left floating.
module sar_ctrl10 (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        cmp,
  input  logic        trim_use,
  input  logic [6:0]  trim_in,
  output tri          sample,
  output tri          sample_top,
  output tri   [9:0]  ref_hi_n,
  output tri   [10:0] ref_lo,
  output tri   [6:0]  trim,
  output tri          clk_cmp,
  output tri   [9:0]  code,
  output tri          valid,
  output tri          ready,
  output tri          cal_limit
);

endmodule
