`timescale 1ps/1ps

// The sequencer's trim search on behavioural comparators. The offsets file holds the
// step and then 15 offsets of bank a and 15 of bank b, in microvolts. A comparator reads
// high when its offset less step * (code - 32) is below zero, and every decision reaches
// cal_word two words after its code, as through the capture path.
module trim_sequencer_tb;
  logic        clk_word = 1'b0;
  logic        rst_n = 1'b1;
  logic [7:0]  cal_word_a, cal_word_b;
  logic [3:0]  state;
  logic        cal_en, clocks_on, cdr_enable, lms_enable, check_clear;
  logic [14:0] cal_sel, trim_fail_a, trim_fail_b;
  logic        trim_we_a, trim_we_b, trial_a, trial_b;
  logic [3:0]  trim_index, trial_index, step_timeouts;
  logic [5:0]  trim_value_a, trim_value_b, trial_code_a, trial_code_b;

  sequencer dut (
    .clk_word     (clk_word),
    .rst_n        (rst_n),
    .manual       (1'b0),
    .idle         (1'b0),
    .cal_word_a   (cal_word_a),
    .cal_word_b   (cal_word_b),
    .cdr_settled  (1'b0),
    .lms_settled  (1'b0),
    .check_locked (1'b0),
    .step_limits  ({4{16'hffff}}),
    .state        (state),
    .cal_en       (cal_en),
    .cal_sel      (cal_sel),
    .clocks_on    (clocks_on),
    .cdr_enable   (cdr_enable),
    .lms_enable   (lms_enable),
    .check_clear  (check_clear),
    .trim_we_a    (trim_we_a),
    .trim_we_b    (trim_we_b),
    .trim_index   (trim_index),
    .trim_value_a (trim_value_a),
    .trim_value_b (trim_value_b),
    .trial_a      (trial_a),
    .trial_b      (trial_b),
    .trial_index  (trial_index),
    .trial_code_a (trial_code_a),
    .trial_code_b (trial_code_b),
    .trim_fail_a  (trim_fail_a),
    .trim_fail_b  (trim_fail_b),
    .step_timeouts(step_timeouts)
  );

  int         step;
  int         offset_a [15];
  int         offset_b [15];
  logic [5:0] final_a [15];
  logic [5:0] final_b [15];
  logic [1:0] late_a, late_b;

  function automatic logic high(input int offset, input logic [5:0] code);
    return offset - step * (int'(code) - 32) < 0;
  endfunction

  // capture latency
  always @(posedge clk_word) begin
    late_a     <= {late_a[0], high(offset_a[trial_index], trial_code_a)};
    late_b     <= {late_b[0], high(offset_b[trial_index], trial_code_b)};
    cal_word_a <= {8{late_a[1]}};
    cal_word_b <= {8{late_b[1]}};
    if (trim_we_a) final_a[trim_index] = trim_value_a;
    if (trim_we_b) final_b[trim_index] = trim_value_b;
  end

  always #2000 clk_word = ~clk_word;

  initial begin
    string path, log;
    int    file, fields;
    if (!$value$plusargs("offsets=%s", path) || !$value$plusargs("log=%s", log))
      $fatal(1, "+offsets= and +log= are needed");
    file   = $fopen(path, "r");
    fields = $fscanf(file, "%d", step);
    for (int k = 0; k < 15; k++) fields += $fscanf(file, "%d", offset_a[k]);
    for (int k = 0; k < 15; k++) fields += $fscanf(file, "%d", offset_b[k]);
    $fclose(file);
    if (fields != 31) $fatal(1, "%s holds %0d numbers, not 31", path, fields);
    late_a     = '0;
    late_b     = '0;
    cal_word_a = '0;
    cal_word_b = '0;

    // reset is applied after time zero
    #1000 rst_n = 1'b0;
    #10000 rst_n = 1'b1;
    for (int words = 0; words < 4000 && state != 4'd2; words++) @(posedge clk_word);
    if (state != 4'd2) $fatal(1, "the trim search did not end");

    file = $fopen(log, "w");
    for (int k = 0; k < 15; k++) $fwrite(file, "a%0d %0d\n", k, final_a[k]);
    for (int k = 0; k < 15; k++) $fwrite(file, "b%0d %0d\n", k, final_b[k]);
    $fwrite(file, "fail %b %b timeouts %b\n", trim_fail_a, trim_fail_b, step_timeouts);
    $fclose(file);
    $finish;
  end
endmodule
