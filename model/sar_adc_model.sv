// Real-number model of the analog side: array, top-plate and hold switches, comparator.
module sar_adc_model (
  input  logic       sample,       // bottom-plate sampling gates
  input  logic       sample_top,   // top-plate and hold switches
  input  logic       clk_cmp,
  input  logic [7:0] ref_hi_n,     // group PMOS gates, active low
  input  logic [8:0] ref_lo,       // group NMOS gates, bit 8 is the dummy
  input  real        vin,
  output logic       cmp,          // comparator q: high when top is above hold
  output real        top           // top-plate voltage
);

  localparam real IDEAL_UNIT = 46.3e-15;  // drawn unit, used when no unit line is given
  localparam int GROUPS = 9;              // b0..b7, then the dummy

  // PARAMETERS
  real vrefh = 1.0;
  real vrefl = 0.2;
  real vcm = 0.6;
  real parasitic = 0.0;   // Cpar
  real trip_after_low = 0.0;    // top minus hold where a decision goes high, after a low one
  real trip_after_high = 0.0;   // the same after a high decision
  real noise = 0.0;
  real capacitance [GROUPS];
  longint unsigned state = 0;

  // ARRAY STATE
  real plate [GROUPS];    // bottom-plate levels Vb
  real charge = 0.0;      // Q
  logic tracking = 1'b1;

  // NUMBER PARSING
  function automatic logic is_digit(input byte character);
    return character >= "0" && character <= "9";
  endfunction

  function automatic logic is_real(input string text);
    int i = 0;
    int digits = 0;
    if (i < text.len() && (text[i] == "+" || text[i] == "-")) i++;
    while (i < text.len() && is_digit(text[i])) begin i++; digits++; end
    if (i < text.len() && text[i] == ".") begin
      i++;
      while (i < text.len() && is_digit(text[i])) begin i++; digits++; end
    end
    if (digits == 0) return 1'b0;
    if (i < text.len() && (text[i] == "e" || text[i] == "E")) begin
      i++;
      if (i < text.len() && (text[i] == "+" || text[i] == "-")) i++;
      digits = 0;
      while (i < text.len() && is_digit(text[i])) begin i++; digits++; end
      if (digits == 0) return 1'b0;
    end
    return i == text.len();
  endfunction

  // At most nine digits, so that atoi stays within an int.
  function automatic logic is_count(input string text);
    if (text.len() == 0 || text.len() > 9) return 1'b0;
    for (int i = 0; i < text.len(); i++)
      if (!is_digit(text[i])) return 1'b0;
    return 1'b1;
  endfunction

  function automatic logic is_space(input byte character);
    return character == " " || character == "\t" || character == "\n" || character == 8'd13;  // Icarus reads "\r" as r
  endfunction

  // Word number index of a line, counting from 0 and stopping at a '#' comment. $sscanf is not
  // used, because Verilator's returns -1 when a line holds fewer words than the format.
  function automatic string word(input string line, input int index);
    int start = -1;
    int count = 0;
    for (int i = 0; i <= line.len(); i++) begin
      if (i == line.len() || line[i] == "#" || is_space(line[i])) begin
        if (start >= 0) begin
          if (count == index) return line.substr(start, i - 1);
          count++;
          start = -1;
        end
        if (i < line.len() && line[i] == "#") break;
      end else if (start < 0) begin
        start = i;
      end
    end
    return "";
  endfunction

  function automatic int word_count(input string line);
    int count = 0;
    while (word(line, count) != "") count++;
    return count;
  endfunction

  // PARAMETER FILE
  function automatic real number_of(input string text, input string path, input int number);
    if (!is_real(text))
      $fatal(1, "sar_adc_model: %s line %0d: garbled number: %s", path, number, text);
    return text.atoreal();
  endfunction

  task automatic read_parameters(input string path);
    int file;
    int count;
    int number = 0;
    int group;
    logic units_seen = 1'b0;
    string line, key, first, second;

    file = $fopen(path, "r");
    if (file == 0) $fatal(1, "sar_adc_model: cannot read %s", path);

    while ($fgets(line, file) > 0) begin
      number++;
      count = word_count(line);
      if (count == 0) continue;
      key = word(line, 0);
      first = word(line, 1);
      second = word(line, 2);

      if (key == "unit") begin
        if (count != 3 || !is_count(first) || !is_real(second))
          $fatal(1, "sar_adc_model: %s line %0d: garbled unit line: %s", path, number, line);
        group = first.atoi();
        if (group >= GROUPS)
          $fatal(1, "sar_adc_model: %s line %0d: no group %0d", path, number, group);
        if (!units_seen) foreach (capacitance[g]) capacitance[g] = 0.0;
        units_seen = 1'b1;
        capacitance[group] += second.atoreal();
        continue;
      end

      if (count != 2)
        $fatal(1, "sar_adc_model: %s line %0d: expected a key and one value: %s", path, number, line);
      // An if chain, because Icarus mishandles a case on strings.
      if (key == "vrefh") vrefh = number_of(first, path, number);
      else if (key == "vrefl") vrefl = number_of(first, path, number);
      else if (key == "vcm") vcm = number_of(first, path, number);
      else if (key == "parasitic") parasitic = number_of(first, path, number);
      else if (key == "trip_after_low") trip_after_low = number_of(first, path, number);
      else if (key == "trip_after_high") trip_after_high = number_of(first, path, number);
      else if (key == "noise") noise = number_of(first, path, number);
      else if (key == "seed") begin
        if (!is_count(first))
          $fatal(1, "sar_adc_model: %s line %0d: garbled seed: %s", path, number, first);
        state = longint'(first.atoi());
      end else begin
        $fatal(1, "sar_adc_model: %s line %0d: unknown key %s", path, number, key);
      end
    end
    $fclose(file);

    if (vrefh <= vrefl)
      $fatal(1, "sar_adc_model: %s: vrefl %g V is not below vrefh %g V", path, vrefl, vrefh);
  endtask

  // NOISE
  // splitmix64 and Box-Muller, so a seed gives the same draws on every simulator.
  function automatic longint unsigned next_random();
    longint unsigned z;
    state += 64'h9E3779B97F4A7C15;
    z = state;
    z = (z ^ (z >> 30)) * 64'hBF58476D1CE4E5B9;
    z = (z ^ (z >> 27)) * 64'h94D049BB133111EB;
    return z ^ (z >> 31);
  endfunction

  function automatic real uniform();
    return (real'(next_random() >> 11) + 0.5) / 9007199254740992.0;
  endfunction

  function automatic real gaussian();
    real radius;
    radius = $sqrt(-2.0 * $ln(uniform()));
    return radius * $cos(6.283185307179586 * uniform());
  endfunction

  // ARRAY
  // Each bottom plate follows vin while sampling, else its driver, else it floats at its last level.
  //   Q   = sum_i C_i (VCM - Vb_i) + Cpar VCM     fixed when sample_top falls
  //   top = (Q + sum_i C_i Vb_i) / (sum_i C_i + Cpar)
  task automatic settle();
    real total = 0.0;
    real weighted = 0.0;
    logic [8:0] drive_high;

    drive_high = {1'b0, ~ref_hi_n};  // no PMOS on the dummy
    for (int g = 0; g < GROUPS; g++) begin
      if (sample)             plate[g] = vin;
      else if (drive_high[g]) plate[g] = vrefh;
      else if (ref_lo[g])     plate[g] = vrefl;
      total += capacitance[g];
      weighted += capacitance[g] * plate[g];
    end

    if (sample_top) begin
      tracking = 1'b1;
      top = vcm;
    end else begin
      if (tracking) begin
        charge = parasitic * vcm;
        for (int g = 0; g < GROUPS; g++)
          charge += capacitance[g] * (vcm - plate[g]);
        tracking = 1'b0;
      end
      top = (charge + weighted) / (total + parasitic);
    end
  endtask

  initial begin
    string path;
    for (int g = 0; g < GROUPS; g++) begin
      capacitance[g] = g < 8 ? IDEAL_UNIT * (1 << g) : IDEAL_UNIT;
      plate[g] = 0.0;
    end
    if ($value$plusargs("model_params=%s", path)) read_parameters(path);
    settle();
  end

  always @(sample, sample_top, ref_hi_n, ref_lo, vin) settle();

  // COMPARATOR
  // The SR latch holds the decision until the next evaluation, and each evaluation trips at the
  // level that belongs to the decision held. At the first trial of a conversion that is the last
  // trial of the conversion before, as in the circuit. The first trial after start-up follows a low
  // decision.
  initial cmp = 1'b0;

  always @(posedge clk_cmp)
    cmp <= top - vcm + noise * gaussian() > (cmp ? trip_after_high : trip_after_low);

endmodule
