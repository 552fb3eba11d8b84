// Reset test of sar_ctrl10: reset values, then no unknown output at any clock.
`timescale 1ns / 1ps

module sar_ctrl10_reset_tb;

  localparam real PERIOD = 31.25;
  localparam int  FRAME = 32;
  localparam int  WARM_UP = 28;           // clocks from reset release to the first pass
  localparam int  PASSES = 32;
  localparam int  CALIBRATION = WARM_UP + PASSES * FRAME;

  typedef enum {RUNNING, IN_RESET, FIRST_CYCLE} phase_t;

  logic        clk = 1'b0;
  logic        rst_n;
  logic        cmp;
  logic        trim_use = 1'b0;
  logic [6:0]  trim_in = 'x;              // unused while trim_use is low, so left unknown
  logic        sample, sample_top, clk_cmp, valid, ready, cal_limit;
  logic [9:0]  ref_hi_n, code;
  logic [10:0] ref_lo;
  logic [6:0]  trim;

  sar_ctrl10 dut (.*);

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

  task automatic expect_bits(string name, logic [10:0] value, logic [10:0] expected, int width);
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

  // Every output known, and at its reset value in reset and until the first edge after it.
  // The first cycle after reset is cycle 0 of the warm-up frame, which differs from reset only
  // in sample: it falls, since no bottom plate samples until calibration ends.
  task automatic expect_outputs(phase_t phase);
    bit held = phase != RUNNING;
    expect_bits("sample", sample, phase == IN_RESET ? 11'h1 : phase == FIRST_CYCLE ? 11'h0 : 11'bx, 1);
    expect_bits("sample_top", sample_top, held ? 11'h1 : 11'bx, 1);
    expect_bits("ref_hi_n", ref_hi_n, held ? 11'h3ff : 11'bx, 10);
    expect_bits("ref_lo", ref_lo, held ? 11'h000 : 11'bx, 11);
    expect_bits("trim", trim, held ? 11'h03f : 11'bx, 7);
    expect_bits("clk_cmp", clk_cmp, held ? 11'h0 : 11'bx, 1);
    expect_bits("code", code, held ? 11'h000 : 11'bx, 10);
    expect_bits("valid", valid, held ? 11'h0 : 11'bx, 1);
    expect_bits("ready", ready, held ? 11'h0 : 11'bx, 1);
    expect_bits("cal_limit", cal_limit, held ? 11'h0 : 11'bx, 1);
  endtask

  // Reset held for some clocks, checked at each falling edge, just after release and at the
  // first falling edge after it
  task automatic hold_reset(int clocks);
    rst_n = 1'b0;
    repeat (clocks) begin
      @(negedge clk);
      expect_outputs(IN_RESET);
    end
    #(PERIOD / 8) rst_n = 1'b1;
    #(PERIOD / 8) expect_outputs(IN_RESET);
    @(negedge clk);
    expect_outputs(FIRST_CYCLE);
  endtask

  task automatic run_known(int clocks);
    repeat (clocks) begin
      @(negedge clk);
      expect_outputs(RUNNING);
    end
  endtask

  // SEQUENCE
  // Clock counts are from the first falling edge after release, in cycle 0 of the warm-up
  // frame. Pass k starts at WARM_UP + (k - 1) * FRAME and conversions at CALIBRATION, and
  // clk_cmp is high in even cycles from 8.
  initial begin
    #5 hold_reset(3);

    // Reset in the evaluation of the second pass's trim bit 4, cycle 12
    run_known(WARM_UP + FRAME + 16);
    #(PERIOD / 4);
    hold_reset(2);

    // Reset in the evaluation of the third conversion's bit 3, cycle 20, with the drivers on
    run_known(CALIBRATION + 2 * FRAME + 24);
    #(PERIOD / 4);
    hold_reset(2);

    // Reset pulse shorter than a clock, in the track of the fifth conversion
    run_known(CALIBRATION + 4 * FRAME + 2);
    #(PERIOD / 8) rst_n = 1'b0;
    #(PERIOD / 4) rst_n = 1'b1;
    #(PERIOD / 16) expect_outputs(IN_RESET);
    @(negedge clk);
    expect_outputs(FIRST_CYCLE);
    run_known(CALIBRATION + 3 * FRAME);

    // Trim code loaded at release: the warm-up frame, then conversions
    trim_use = 1'b1;
    trim_in = 7'd100;
    hold_reset(2);
    trim_use = 1'b0;
    trim_in = 'x;
    run_known(WARM_UP + 4 * FRAME);

    $display("reset_tb: result checks %0d unknown %0d wrong %0d", checks, unknown, wrong);
    $display("reset_tb: done");
    $finish;
  end

endmodule
