// Reset test of sar_ctrl: reset values, then no unknown output at any clock.
`timescale 1ns / 1ps

module sar_ctrl_reset_tb;

  localparam real PERIOD = 31.25;
  localparam int  CONVERSION = 32;

  logic       clk = 1'b0;
  logic       rst_n;
  logic       cmp;
  logic       sample, sample_top, clk_cmp, valid;
  logic [7:0] ref_hi_n, code;
  logic [8:0] ref_lo;

  sar_ctrl dut (.*);

  always #(PERIOD / 2) clk = ~clk;

  // COMPARATOR
  // q is unknown at power-up, as the SR latch is, and takes a new pseudo-random
  // value at every evaluation.
  logic [15:0] lfsr = 16'hace1;

  initial cmp = 1'bx;

  always @(posedge clk_cmp) begin
    #2;
    cmp  = lfsr[0];
    lfsr = {lfsr[14:0], lfsr[15] ^ lfsr[13] ^ lfsr[12] ^ lfsr[10]};
  end

  // CHECKS
  int checks = 0;
  int unknown = 0;
  int wrong = 0;

  function automatic bit known(logic value);
    return value === 1'b0 || value === 1'b1;
  endfunction

  task automatic expect_bits(string name, logic [8:0] value, logic [8:0] expected, int width);
    for (int i = 0; i < width; i++) begin
      checks++;
      if (!known(value[i])) begin
        unknown++;
        $display("reset_tb: miss at %0.2f ns: %s[%0d] is %b", $realtime, name, i, value[i]);
      end else if (known(expected[i]) && value[i] !== expected[i]) begin
        wrong++;
        $display("reset_tb: miss at %0.2f ns: %s[%0d] is %b, reset value %b", $realtime, name, i,
                 value[i], expected[i]);
      end
    end
  endtask

  // Every output known, and at its reset value while in reset (code known only)
  task automatic expect_outputs(bit in_reset);
    expect_bits("sample", sample, in_reset ? 9'h1 : 9'bx, 1);
    expect_bits("sample_top", sample_top, in_reset ? 9'h1 : 9'bx, 1);
    expect_bits("ref_hi_n", ref_hi_n, in_reset ? 9'hff : 9'bx, 8);
    expect_bits("ref_lo", ref_lo, in_reset ? 9'h000 : 9'bx, 9);
    expect_bits("clk_cmp", clk_cmp, in_reset ? 9'h0 : 9'bx, 1);
    expect_bits("valid", valid, in_reset ? 9'h0 : 9'bx, 1);
    expect_bits("code", code, 9'bx, 8);
  endtask

  // Reset held for some clocks, checked at each falling edge and at the first
  // falling edge after release
  task automatic hold_reset(int clocks);
    rst_n = 1'b0;
    repeat (clocks) begin
      @(negedge clk);
      expect_outputs(1'b1);
    end
    #(PERIOD / 4) rst_n = 1'b1;
    @(negedge clk);
    expect_outputs(1'b1);
  endtask

  task automatic run_known(int clocks);
    repeat (clocks) begin
      @(negedge clk);
      expect_outputs(1'b0);
    end
  endtask

  // SEQUENCE
  initial begin
    #5 hold_reset(3);
    run_known(4 * CONVERSION);

    // Reset in the evaluation of bit 3, while clk_cmp is high and drivers are on
    run_known(23);
    #(PERIOD / 4);
    hold_reset(2);
    run_known(3 * CONVERSION);

    // Reset pulse shorter than a clock
    #(PERIOD / 8) rst_n = 1'b0;
    #(PERIOD / 4) rst_n = 1'b1;
    @(negedge clk);
    expect_outputs(1'b1);
    run_known(3 * CONVERSION);

    $display("reset_tb: result checks %0d unknown %0d wrong %0d", checks, unknown, wrong);
    $display("reset_tb: done");
    $finish;
  end

endmodule
