// Real-number converter: the conversion control driving the analog model, one input a conversion.
module model_top;

  timeunit 1ps;
  timeprecision 1ps;

  localparam int HALF_PERIOD = 15625;  // 32 MHz

  logic       clk = 1'b0;
  logic       rst_n = 1'b0;
  logic       cmp;
  logic       sample;
  logic       sample_top;
  logic       clk_cmp;
  logic       valid;
  logic [7:0] ref_hi_n;
  logic [8:0] ref_lo;
  logic [7:0] code;
  real        vin = 0.0;
  real        top;

  sar_ctrl control (
    .clk, .rst_n, .cmp, .sample, .sample_top, .ref_hi_n, .ref_lo, .clk_cmp, .code, .valid
  );

  sar_adc_model analog (
    .sample, .sample_top, .clk_cmp, .ref_hi_n, .ref_lo, .vin, .cmp, .top
  );

  always #HALF_PERIOD clk = ~clk;

  // FILES
  int    inputs;
  int    codes;
  int    line_number = 0;
  string inputs_path;
  string codes_path;

  // Reads the next input level into vin. Blank lines are skipped, and 0 is returned at the end.
  function automatic logic next_input();
    string line;
    string level;
    int count;
    while ($fgets(line, inputs) > 0) begin
      line_number++;
      count = analog.word_count(line);
      if (count == 0) continue;
      level = analog.word(line, 0);
      if (count != 1 || !analog.is_real(level))
        $fatal(1, "model_top: %s line %0d: garbled input: %s", inputs_path, line_number, line);
      vin = level.atoreal();
      return 1'b1;
    end
    return 1'b0;
  endfunction

  initial begin
    if (!$value$plusargs("inputs=%s", inputs_path)) $fatal(1, "model_top: no +inputs=FILE");
    if (!$value$plusargs("codes=%s", codes_path)) $fatal(1, "model_top: no +codes=FILE");
    inputs = $fopen(inputs_path, "r");
    if (inputs == 0) $fatal(1, "model_top: cannot read %s", inputs_path);
    codes = $fopen(codes_path, "w");
    if (codes == 0) $fatal(1, "model_top: cannot write %s", codes_path);
    if (!next_input()) $fatal(1, "model_top: no inputs in %s", inputs_path);

    // Reset is applied on the first rising edge and released before the second.
    #(HALF_PERIOD * 3 / 2) rst_n = 1'b1;
  end

  // CONVERSIONS
  // The conversion that ends here sampled the current input, and the next one samples 13.5 periods
  // later, so vin steps mid-period and far from the sampling instant. The first conversion after
  // reset never raises valid, and the first input is in place for it and for the one after.
  always @(negedge clk)
    if (valid) begin
      $fwrite(codes, "%0d %.9f\n", code, top);
      if (!next_input()) begin
        $fclose(codes);
        $fclose(inputs);
        $finish;
      end
    end

endmodule
