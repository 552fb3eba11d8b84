// Self-checking bench of sar_ctrl driving the ideal real-number model.
`timescale 1ns / 1ps

module sar_ctrl_tb;

  localparam real PERIOD = 31.25;
  localparam real VREFL = 0.2;
  localparam real LSB = 0.8 / 256.0;
  localparam int  REPORTED = 40;      // misses printed in full

  logic       clk = 1'b0;
  logic       rst_n;
  logic       cmp;
  logic       sample, sample_top, clk_cmp, valid;
  logic [7:0] ref_hi_n, code;
  logic [8:0] ref_lo;
  real        vin;
  real        top;

  sar_ctrl control (.*);

  sar_adc_model analog (
    .sample, .sample_top, .clk_cmp, .ref_hi_n, .ref_lo, .vin, .cmp, .top
  );

  always #(PERIOD / 2) clk = ~clk;

  // IDEAL CONVERTER
  // An input within a nanovolt of a code edge may give either code.
  function automatic int clamp(int value);
    return value < 0 ? 0 : value > 255 ? 255 : value;
  endfunction

  function automatic bit code_ok(real level, logic [7:0] measured);
    real position;
    int  nearest;
    position = (level - VREFL) / LSB;
    nearest = $rtoi($floor(position + 0.5));
    if ($abs(position - nearest) * LSB < 1e-9)
      return measured === 8'(clamp(nearest)) || measured === 8'(clamp(nearest - 1));
    return measured === 8'(clamp($rtoi($floor(position))));
  endfunction

  // INPUT LIST
  real               inputs[$];
  real               ends[8] = '{0.0, 0.1, 0.199, 0.2, 1.0, 1.001, 1.1, 1.2};
  int                edges[9] = '{1, 2, 64, 127, 128, 129, 192, 254, 255};
  int                seed = 1;
  int                total_inputs;
  longint unsigned   state;

  function automatic int next_random(int range);
    state = state * 64'd6364136223846793005 + 64'd1442695040888963407;
    return int'((state >> 33) % range);
  endfunction

  task automatic make_inputs();
    void'($value$plusargs("seed=%d", seed));
    state = longint'(seed);

    // Ramp up and down over the whole range and four codes past each end
    for (int k = -4; k < 260; k++) inputs.push_back(VREFL + (k + 0.5) * LSB);
    for (int k = 259; k >= -4; k--) inputs.push_back(VREFL + (k + 0.25) * LSB);

    // Ends, beyond the ends, and exact code edges
    foreach (ends[i]) inputs.push_back(ends[i]);
    foreach (edges[i]) inputs.push_back(VREFL + edges[i] * LSB);

    // Seeded random codes, each input at least 0.1 LSB from an edge
    repeat (256)
      inputs.push_back(VREFL + (next_random(272) - 8 + 0.1 + 0.8 * next_random(1000) / 1000.0) * LSB);

    total_inputs = inputs.size();
  endtask

  // MID-CONVERSION RESETS
  // Conversion number and cycle at which reset is asserted: late in the trials, just after
  // the sampling instant, and in track
  int reset_conversion[3] = '{560, 620, 700};
  int reset_cycle[3] = '{22, 13, 5};

  // REFERENCE SEQUENCER
  // Follows the phase table on its own count and keeps its own trial register from the
  // decisions the comparator model gave.
  int         cycle = 31;
  logic [7:0] trial = '0;
  bit         passed_result = 0;  // a conversion has ended since reset
  bit         expect_valid = 0;
  real        sampled;
  int         conversions = 0;

  always @(negedge rst_n) begin
    cycle = 31;
    trial = '0;
    passed_result = 0;
    expect_valid = 0;
  end

  always @(posedge clk)
    if (rst_n === 1'b1) begin
      cycle = (cycle + 1) % 32;
      if (cycle == 0) conversions++;
      if (cycle == 12) sampled = vin;
      if (cycle == 14) trial = 8'h80;
      for (int k = 0; k < 7; k++)
        if (cycle == 16 + 2 * k) begin
          trial[7 - k] = ~cmp;
          trial[6 - k] = 1'b1;
        end
      if (cycle == 30) begin
        expect_valid = passed_result;
        passed_result = 1;
      end
      if (cycle == 31) begin
        trial = '0;
        expect_valid = 0;
      end
    end

  // CHECKS
  int failures = 0;
  int phase_misses = 0;
  int overlaps = 0;
  int sampling_drives = 0;
  int code_misses = 0;
  int missing = 0;
  int codes = 0;
  int cycles = 0;
  bit checking = 0;

  task automatic miss(string message);
    failures++;
    if (failures <= REPORTED)
      $display("logic_tb: miss at %0.2f ns, conversion %0d cycle %0d: %s", $realtime, conversions,
               cycle, message);
  endtask

  task automatic check_phase();
    logic       want_sample_top, want_sample, want_clk_cmp, want_valid, driving;
    logic [7:0] want_hi_n;
    logic [8:0] want_lo;

    want_sample_top = cycle == 31 || cycle <= 11;
    want_sample = cycle == 31 || cycle <= 12;
    want_clk_cmp = cycle >= 15 && cycle <= 29 && cycle % 2 == 1;
    driving = cycle >= 14 && cycle <= 29;
    want_hi_n = driving ? ~trial : 8'hff;
    want_lo = driving ? {1'b1, ~trial} : 9'h000;
    want_valid = cycle == 30 && expect_valid;

    if (sample_top !== want_sample_top || sample !== want_sample || clk_cmp !== want_clk_cmp
        || ref_hi_n !== want_hi_n || ref_lo !== want_lo || valid !== want_valid) begin
      phase_misses++;
      miss($sformatf({"phase table: sample_top %b sample %b ref_hi_n %b ref_lo %b clk_cmp %b valid %b,",
                      " expected %b %b %b %b %b %b"}, sample_top, sample, ref_hi_n, ref_lo, clk_cmp,
                     valid, want_sample_top, want_sample, want_hi_n, want_lo, want_clk_cmp,
                     want_valid));
    end
  endtask

  task automatic check_drivers();
    for (int g = 0; g < 8; g++)
      if (ref_hi_n[g] !== 1'b1 && ref_lo[g] !== 1'b0) begin
        overlaps++;
        miss($sformatf("group %0d has both gates on", g));
      end
    if (sample !== 1'b0 && (ref_hi_n !== 8'hff || ref_lo !== 9'h000)) begin
      sampling_drives++;
      miss($sformatf("drivers on while sampling: ref_hi_n %b ref_lo %b", ref_hi_n, ref_lo));
    end
  endtask

  task automatic check_code();
    codes++;
    if (!code_ok(sampled, code)) begin
      code_misses++;
      miss($sformatf("code %0d for %.6f V, ideal %0d", code, sampled,
                     clamp($rtoi($floor((sampled - VREFL) / LSB)))));
    end
  endtask

  always @(negedge clk)
    if (checking) begin
      cycles++;
      check_phase();
      check_drivers();
      if (cycle == 30 && expect_valid && valid === 1'b1) check_code();
    end

  // STIMULUS
  // vin steps in cycle 20, far from the sampling instant, and only while the conversion in
  // flight is one that reports (one has ended since reset), so every input is converted by a
  // whole valid conversion. A reset late in the trials drops the input in flight.
  int resets = 0;
  int dropped = 0;
  int limit;

  initial begin
    make_inputs();
    vin = inputs.pop_front();
    #5 rst_n = 1'b0;
    @(negedge clk) checking = 1;
    @(negedge clk);
    #(PERIOD / 4) rst_n = 1'b1;

    limit = 2 * 32 * (total_inputs + 10);
    forever begin
      @(negedge clk);
      #1;
      if (cycle == 20 && passed_result) begin
        if (inputs.size() == 0) break;
        vin = inputs.pop_front();
      end
      if (resets < 3 && conversions == reset_conversion[resets] && cycle == reset_cycle[resets]) begin
        rst_n = 1'b0;
        @(negedge clk);
        @(negedge clk);
        #(PERIOD / 4) rst_n = 1'b1;
        if (reset_cycle[resets] > 20) dropped++;
        resets++;
      end
      if (cycles > limit) break;
    end

    // The last input reports at cycle 30, checked on that falling edge.
    while (cycle != 30 && cycles <= limit) @(negedge clk);
    @(negedge clk);
    #1;
    if (codes + dropped != total_inputs) begin
      missing = total_inputs - dropped - codes;
      repeat (missing < 0 ? -missing : missing) miss("inputs and valid codes do not pair up");
    end

    $display("logic_tb: phase %0d overlap %0d sampling %0d code %0d missing %0d", phase_misses,
             overlaps, sampling_drives, code_misses, missing);
    $display("logic_tb: result failures %0d codes %0d inputs %0d cycles %0d", failures, codes,
             total_inputs, cycles);
    $display("logic_tb: done");
    $finish;
  end

endmodule
