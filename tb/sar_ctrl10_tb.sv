// Self-checking bench of sar_ctrl10 around a behavioural array and comparator with a known offset.
`timescale 1ns / 1ps

module sar_ctrl10_tb;

  parameter int PASSES = 32;

  localparam real PERIOD = 31.25;
  localparam real VREFL = 0.2;
  localparam real VREFH = 1.0;
  localparam real VCM = 0.6;
  localparam real LSB = 0.8 / 1024.0;
  localparam real STEP = 0.17e-3;         // hold move of one trim unit
  localparam real PI = 3.141592653589793;
  localparam int  REPORTED = 40;          // misses printed in full
  localparam int  SEEDS = 100;            // noisy calibrations at each offset

  logic        clk = 1'b0;
  logic        rst_n = 1'b0;
  logic        cmp = 1'b0;
  logic        trim_use = 1'b0;
  logic [6:0]  trim_in = '0;
  logic        sample, sample_top, clk_cmp, valid, ready, cal_limit;
  logic [9:0]  ref_hi_n, code;
  logic [10:0] ref_lo;
  logic [6:0]  trim;

  sar_ctrl10 #(.PASSES(PASSES)) control (.*);

  always #(PERIOD / 2) clk = ~clk;

  // ARRAY AND HOLD
  // Bottom plates follow vin while sampling and their driver otherwise, and keep their level
  // while floating. Top and hold sit at VCM while sample_top is high and then move with the
  // charge of the plates (array gain 1, trim step STEP).
  real vin = 0.6;
  real bottom[11];
  real bottom_open[11];
  int  trim_open = 64;

  function automatic int trim_code(logic [6:0] drivers);
    return 127 - int'(drivers);
  endfunction

  always @(sample or ref_hi_n or ref_lo or vin)
    for (int g = 0; g < 11; g++)
      if (sample === 1'b1)                   bottom[g] = vin;
      else if (g < 10 && ref_hi_n[g] === 1'b0) bottom[g] = VREFH;
      else if (ref_lo[g] === 1'b1)           bottom[g] = VREFL;

  always @(negedge sample_top) begin
    for (int g = 0; g < 11; g++) bottom_open[g] = bottom[g];
    trim_open = trim_code(trim);
  end

  function automatic real top_level();
    real moved = 0.0;
    if (sample_top !== 1'b0) return VCM;
    for (int g = 0; g < 10; g++) moved += (1 << g) * (bottom[g] - bottom_open[g]);
    moved += bottom[10] - bottom_open[10];
    return VCM + moved / 1024.0;
  endfunction

  function automatic real hold_level();
    if (sample_top !== 1'b0) return VCM;
    return VCM + STEP * (trim_code(trim) - trim_open);
  endfunction

  // COMPARATOR
  // offset is the trim code, in steps, at which hold cancels the offset. q is high when the top
  // plate plus the offset is above hold. With stuck_first set it answers high through the first
  // frame after reset, as with top and hold away from VCM on empty bootstrap capacitors.
  real             offset = 64.5;
  real             noise = 0.0;          // rms, in steps
  bit              stuck_first = 1'b1;
  bit              first_frame = 1'b1;
  longint unsigned state = 64'd1;

  function automatic real uniform();
    state = state * 64'd6364136223846793005 + 64'd1442695040888963407;
    return ((state >> 11) + 0.5) / 2.0 ** 53;
  endfunction

  function automatic real gaussian();
    real radius;
    radius = $sqrt(-2.0 * $ln(uniform()));
    return radius * $cos(2.0 * PI * uniform());
  endfunction

  always @(negedge rst_n) first_frame = 1'b1;
  always @(posedge sample_top) if (rst_n === 1'b1) first_frame = 1'b0;

  always @(posedge clk_cmp) begin
    real level;
    #2;
    level = top_level() + (offset - 64.0) * STEP - hold_level();
    if (noise > 0.0) level += noise * STEP * gaussian();
    cmp = stuck_first && first_frame ? 1'b1 : level > 0.0;
  end

  // REFERENCE SEQUENCER
  // Follows the frame sequence on its own count: the warm-up frame, the passes unless a code
  // was loaded, then conversions. A frame starts with its track in cycle 28. The trial and
  // search registers are rebuilt from the comparator's answers.
  int         cycle = 31;
  int         frame = 0;
  int         edges = 0;
  int         first_conversion = PASSES + 1;
  bit         loaded = 1'b0;
  logic [9:0] trial = '0;
  logic [6:0] search = 7'd64;
  int         pass_sum = 0;
  int         expected_trim = 64;
  bit         expected_limit = 1'b0;
  logic [9:0] expected_code = '0;
  real        sampled;
  int         conversions = 0;

  function automatic int average(int sum);
    if (2 * sum < PASSES) return 0;
    return sum / PASSES + 1 > 127 ? 127 : sum / PASSES + 1;
  endfunction

  always @(negedge rst_n) begin
    cycle = 31;
    frame = 0;
    edges = 0;
    trial = '0;
    search = 7'd64;
    pass_sum = 0;
  end

  always @(posedge clk)
    if (rst_n === 1'b1) begin
      edges++;
      cycle = (cycle + 1) % 32;
      if (cycle == 28) frame++;
      if (frame >= first_conversion) begin
        if (cycle == 28) trial = '0;
        if (cycle == 6) trial = 10'h200;
        if (cycle == 5) sampled = vin;
        for (int b = 9; b > 0; b--)
          if (cycle == 27 - 2 * b) begin
            trial[b] = ~cmp;
            trial[b - 1] = 1'b1;
          end
        if (cycle == 27) begin
          expected_code = {trial[9:1], ~cmp};
          conversions++;
        end
      end else begin
        if (cycle == 6) search = 7'd64;
        for (int b = 6; b > 0; b--)
          if (cycle == 21 - 2 * b) begin
            search[b] = cmp;
            search[b - 1] = 1'b1;
          end
        if (cycle == 21) search[0] = cmp;
        if (cycle == 22 && frame > 0) pass_sum += search;
      end
      if (cycle == 28 && frame == first_conversion && !loaded) begin
        expected_trim = average(pass_sum);
        expected_limit = expected_trim == 0 || expected_trim == 127;
      end
    end

  // CHECKS
  int passed = 0;
  int failed = 0;
  int misses = 0;
  int reset_misses = 0;
  int phase_misses = 0;
  int driver_misses = 0;
  int code_misses = 0;
  int codes = 0;
  int cycles = 0;

  task automatic miss(string message);
    misses++;
    if (misses <= REPORTED)
      $display("ctrl10_tb: miss at %0.2f ns, frame %0d cycle %0d: %s", $realtime, frame, cycle,
               message);
  endtask

  task automatic result(bit ok, string name);
    if (ok) passed++;
    else begin
      failed++;
      $display("ctrl10_tb: FAILED %s", name);
    end
  endtask

  task automatic check_reset();
    if (sample !== 1'b1 || sample_top !== 1'b1 || ref_hi_n !== '1 || ref_lo !== '0
        || clk_cmp !== 1'b0 || trim !== 7'b0111111 || valid !== 1'b0 || ready !== 1'b0
        || cal_limit !== 1'b0) begin
      reset_misses++;
      miss($sformatf("reset values: sample %b sample_top %b ref_hi_n %b ref_lo %b clk_cmp %b trim %b valid %b ready %b cal_limit %b",
                     sample, sample_top, ref_hi_n, ref_lo, clk_cmp, trim, valid, ready, cal_limit));
    end
  endtask

  task automatic check_phase();
    bit          converting, want_sample_top, want_sample, want_drive, want_clk_cmp;
    logic [9:0]  pattern, want_hi_n;
    logic [10:0] want_lo;
    logic [6:0]  want_trim;
    int          level;

    converting = frame >= first_conversion;
    want_sample_top = cycle >= 28 || cycle <= 4;
    want_sample = converting && (cycle >= 28 || cycle <= 5);
    if (converting)
      want_drive = cycle >= 7 && cycle <= 26;
    else
      want_drive = !(frame == 0 && cycle == 0) && !(cycle == 27 && frame + 1 == first_conversion);
    pattern = converting ? trial : 10'h200;
    want_hi_n = want_drive ? ~pattern : '1;
    want_lo = want_drive ? {1'b1, ~pattern} : '0;
    want_clk_cmp = cycle % 2 == 0 && cycle >= 8 && cycle <= (converting ? 26 : 20);
    level = cycle >= 7 && cycle <= 26 ? (converting ? expected_trim : int'(search)) : 64;
    want_trim = 7'(127 - level);

    if (sample_top !== want_sample_top || sample !== want_sample || ref_hi_n !== want_hi_n
        || ref_lo !== want_lo || clk_cmp !== want_clk_cmp || trim !== want_trim
        || valid !== (converting && cycle == 27) || ready !== converting
        || cal_limit !== (converting && expected_limit)) begin
      phase_misses++;
      miss($sformatf({"phase table: sample_top %b sample %b ref_hi_n %b ref_lo %b clk_cmp %b trim %b",
                      " valid %b ready %b cal_limit %b, expected %b %b %b %b %b %b %b %b %b"},
                     sample_top, sample, ref_hi_n, ref_lo, clk_cmp, trim, valid, ready, cal_limit,
                     want_sample_top, want_sample, want_hi_n, want_lo, want_clk_cmp, want_trim,
                     converting && cycle == 27, converting, converting && expected_limit));
    end
    if (converting && cycle == 27 && code !== expected_code) begin
      phase_misses++;
      miss($sformatf("code %b, trials gave %b", code, expected_code));
    end
  endtask

  task automatic check_drivers();
    for (int g = 0; g < 10; g++)
      if (ref_hi_n[g] !== 1'b1 && ref_lo[g] !== 1'b0) begin
        driver_misses++;
        miss($sformatf("group %0d has both gates on", g));
      end
    if (sample !== 1'b0 && (ref_hi_n !== '1 || ref_lo !== '0)) begin
      driver_misses++;
      miss($sformatf("drivers on while sampling: ref_hi_n %b ref_lo %b", ref_hi_n, ref_lo));
    end
  endtask

  // IDEAL CODE
  // The residual offset (offset - T) steps moves the input that the conversion sees. An input
  // within a nanovolt of a code edge may give either code.
  function automatic int clamp(int value);
    return value < 0 ? 0 : value > 1023 ? 1023 : value;
  endfunction

  task automatic check_code(int calibrated);
    real seen, position;
    int  nearest;
    bit  ok;
    seen = sampled - (offset - calibrated) * STEP;
    position = (seen - VREFL) / LSB;
    nearest = $rtoi($floor(position + 0.5));
    if ($abs(position - nearest) * LSB < 1e-9)
      ok = code === 10'(clamp(nearest)) || code === 10'(clamp(nearest - 1));
    else
      ok = code === 10'(clamp($rtoi($floor(position))));
    codes++;
    if (!ok) begin
      code_misses++;
      miss($sformatf("code %0d for %.6f V with residual %.2f steps, ideal %0d", code, sampled,
                     offset - calibrated, clamp($rtoi($floor(position)))));
    end
  endtask

  always @(negedge clk) begin
    cycles++;
    if (rst_n === 1'b0) check_reset();
    else check_phase();
    check_drivers();
  end

  // SEQUENCES
  int limit_cycles = 32 * (PASSES + 4);

  // Reset for two clocks, released a quarter period after a falling edge with trim_use and
  // trim_in as given. Both move away three clocks later, since only their value at release
  // counts.
  task automatic start(bit use_code, logic [6:0] code_in);
    rst_n = 1'b0;
    trim_use = use_code;
    trim_in = code_in;
    repeat (2) @(negedge clk);
    loaded = use_code;
    first_conversion = use_code ? 1 : PASSES + 1;
    expected_trim = use_code ? int'(code_in) : 64;
    expected_limit = 1'b0;
    #(PERIOD / 4) rst_n = 1'b1;
    repeat (3) @(negedge clk);
    trim_use = ~use_code;
    trim_in = ~code_in;
  endtask

  // Waits for ready and checks the edge that raised it. Returns the calibrated code, read on the
  // trim drivers in cycle 15 of the first conversion.
  task automatic calibrate(string name, output int calibrated, output bit limit);
    int waited = 0;
    while (ready !== 1'b1 && waited < limit_cycles) begin
      @(negedge clk);
      waited++;
    end
    result(ready === 1'b1 && edges == 32 * first_conversion - 3,
           $sformatf("%s: ready after %0d edges, expected %0d", name, edges,
                     32 * first_conversion - 3));
    while (cycle != 15 && waited < limit_cycles) begin
      @(negedge clk);
      waited++;
    end
    calibrated = trim_code(trim);
    limit = cal_limit;
  endtask

  // Converts inputs spread over the range and a little beyond it. vin steps in cycle 20.
  task automatic convert(int count, int calibrated);
    int done = 0;
    int waited = 0;
    while (done < count && waited < 40 * count) begin
      @(negedge clk);
      waited++;
      if (cycle == 20) vin = VREFL - 4 * LSB + (0.8 + 8 * LSB) * uniform();
      if (cycle == 27 && ready === 1'b1) begin
        check_code(calibrated);
        done++;
      end
    end
  endtask

  // One calibration with a noiseless comparator, then some conversions. The expected code comes
  // from the offset alone: every pass finds the largest code below it, and T is that plus one,
  // or 0 when the passes found 0.
  task automatic noiseless_case(real at, bit stuck, int converted);
    int  found, calibrated, want;
    bit  limit;
    string name;
    offset = at;
    noise = 0.0;
    stuck_first = stuck;
    found = at <= 0.0 ? 0 : at > 127.0 ? 127 : $rtoi($ceil(at)) - 1;
    want = found == 0 ? 0 : found + 1 > 127 ? 127 : found + 1;
    name = $sformatf("offset %.2f steps%s", at, stuck ? "" : ", first frame answering");
    start(1'b0, 7'd64);
    calibrate(name, calibrated, limit);
    result(calibrated == want, $sformatf("%s: trim %0d, expected %0d", name, calibrated, want));
    result(limit == (want == 0 || want == 127),
           $sformatf("%s: cal_limit %b with trim %0d", name, limit, calibrated));
    convert(converted, calibrated);
  endtask

  real offsets[$];
  int  loads[$];
  int  first_code, second_code, mid_code;
  bit  limit;
  real residual_sum, residual_square, mean, spread;

  initial begin
    #5;
    start(1'b0, 7'd64);

    // CALIBRATED CODE AT OFFSETS OF K + 0.1 AND K + 0.9 STEPS
    offsets = '{1.1, 1.9, 20.1, 20.9, 63.1, 63.9, 64.1, 64.9, 100.1, 100.9, 125.1, 125.9};
    foreach (offsets[i]) noiseless_case(offsets[i], 1'b1, 4);

    // RANGE ENDS
    // Below the range, within a step of either end, more than two steps inside, beyond the top.
    offsets = '{-20.0, 0.1, 0.9, 2.1, 124.9, 126.5, 127.5, 160.0};
    foreach (offsets[i]) noiseless_case(offsets[i], 1'b1, 2);

    // FIRST FRAME AFTER RESET
    // The same offset with the first frame answering high and with a silent first frame.
    noiseless_case(50.3, 1'b1, 0);
    first_code = expected_trim;
    noiseless_case(50.3, 1'b0, 0);
    second_code = expected_trim;
    result(first_code == second_code && first_code == 51,
           $sformatf("first frame answering high: trim %0d, without %0d", first_code, second_code));

    // CONVERSIONS
    noiseless_case(37.5, 1'b1, 300);

    // LOADED CODE
    // trim_use high at release: warm-up only, the code as given, and no cal_limit at either end.
    offset = 12.3;
    loads = '{37, 0, 127};
    foreach (loads[i]) begin
      int load;
      load = loads[i];
      start(1'b1, 7'(load));
      calibrate($sformatf("trim_in %0d", load), mid_code, limit);
      result(mid_code == load && !limit,
             $sformatf("trim_in %0d: trim %0d, cal_limit %b", load, mid_code, limit));
      convert(3, mid_code);
    end

    // RESET DURING CALIBRATION
    // Resets in the third pass's search and in the warm-up frame each start over from the
    // warm-up frame, and a last one in a conversion's trials.
    offset = 80.6;
    stuck_first = 1'b1;
    start(1'b0, 7'd64);
    while (!(frame == 3 && cycle == 14)) @(negedge clk);
    start(1'b0, 7'd64);
    while (!(frame == 0 && cycle == 10)) @(negedge clk);
    start(1'b0, 7'd64);
    calibrate("reset in calibration", mid_code, limit);
    result(mid_code == 81, $sformatf("reset in calibration: trim %0d, expected 81", mid_code));
    convert(2, mid_code);
    while (cycle != 17) @(negedge clk);
    start(1'b0, 7'd64);
    calibrate("reset in a conversion", mid_code, limit);
    result(mid_code == 81, $sformatf("reset in a conversion: trim %0d, expected 81", mid_code));
    convert(2, mid_code);

    // NOISY CALIBRATION
    // A comparator with 1.5 steps of noise, 100 seeds at k + 0.1 and k + 0.9 steps: the mean
    // residual must stay within 0.1 step of zero. Only the averaged count is meant for this.
    if (PASSES >= 16) begin
      offsets = '{60.1, 60.9};
      foreach (offsets[i]) begin
        residual_sum = 0.0;
        residual_square = 0.0;
        for (int seed = 1; seed <= SEEDS; seed++) begin
          state = longint'(seed) * 64'd2654435761 + 64'd12345;
          offset = offsets[i];
          noise = 1.5;
          start(1'b0, 7'd64);
          calibrate($sformatf("noisy offset %.1f seed %0d", offsets[i], seed), mid_code, limit);
          residual_sum += mid_code - offsets[i];
          residual_square += (mid_code - offsets[i]) ** 2;
        end
        mean = residual_sum / SEEDS;
        spread = $sqrt(residual_square / SEEDS - mean * mean);
        $display("ctrl10_tb: noisy offset %.1f steps: mean residual %.3f steps, sigma %.3f",
                 offsets[i], mean, spread);
        result($abs(mean) <= 0.1,
               $sformatf("noisy offset %.1f: mean residual %.3f steps", offsets[i], mean));
      end
      noise = 0.0;
    end

    // AGGREGATES
    result(reset_misses == 0, $sformatf("reset values: %0d misses", reset_misses));
    result(phase_misses == 0, $sformatf("phase table: %0d misses", phase_misses));
    result(driver_misses == 0, $sformatf("driver rules: %0d misses", driver_misses));
    result(code_misses == 0 && codes > 300,
           $sformatf("codes: %0d misses of %0d", code_misses, codes));

    $display("ctrl10_tb: %0d codes and %0d cycles checked, PASSES = %0d", codes, cycles, PASSES);
    $display("%0d passed, %0d failed", passed, failed);
    $display("ctrl10_tb: result passed %0d failed %0d codes %0d cycles %0d", passed, failed, codes,
             cycles);
    $display("ctrl10_tb: done");
    $finish;
  end

endmodule
