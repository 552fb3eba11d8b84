// Stand-in for sar_ctrl with every output left floating.
module sar_ctrl (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       cmp,
  output tri         sample,
  output tri         sample_top,
  output tri   [7:0] ref_hi_n,
  output tri   [8:0] ref_lo,
  output tri         clk_cmp,
  output tri   [7:0] code,
  output tri         valid
);

endmodule
