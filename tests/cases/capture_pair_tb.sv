`timescale 1ps/1ps

// random comparison of capture_pair: +words=N clk_word cycles from one seed (+seed=S)
module capture_pair_tb;

  logic        clk_adc = 1'b0;
  logic        rst_n = 1'b1;
  logic [14:0] therm_a = '0, therm_b = '0, cal_sel_in = '0;
  logic        run_in = 1'b1;
  logic        same;

  capture_pair pair (.*);

  always #125 clk_adc = !clk_adc;

  int seed, words, differences, checked, valid_words, cal_changes;

  // thermometer words with a bubble now and then, and a stray bit in some
  function automatic logic [14:0] sample();
    int code;
    logic [14:0] word;
    code = $urandom % 16;
    word = 15'((32'd1 << code) - 1);
    if ($urandom % 4 == 0) word ^= 15'(1) << ($urandom % 15);
    return word;
  endfunction

  always @(posedge clk_adc) #40 therm_b = sample();
  always @(negedge clk_adc) #40 therm_a = sample();

  // run drops for a few words now and then; cal_sel walks one-hot and sometimes takes two bits
  always @(negedge pair.clk_word_reference) begin
    if ($urandom % 40 == 0) run_in = !run_in;
    else if (!run_in && $urandom % 3 == 0) run_in = 1'b1;
    if ($urandom % 5 == 0) cal_sel_in = ($urandom % 6 == 0) ? 15'($urandom) : 15'(1) << ($urandom % 15);
  end

  logic [14:0] last_cal_sel = '0;

  logic started = 1'b0;

  always @(negedge clk_adc) if (started && rst_n) begin
    checked++;
    if (same !== 1'b1) begin
      differences++;
      if (differences <= 5) $display("differ at %0t", $time);
    end
  end

  always @(posedge pair.clk_word_reference) begin
    #1;
    if (pair.valid_reference) valid_words++;
    if (pair.cal_sel != last_cal_sel) cal_changes++;
    last_cal_sel = pair.cal_sel;
  end

  initial begin
    if (!$value$plusargs("seed=%d", seed) || !$value$plusargs("words=%d", words))
      $fatal(1, "+seed= and +words= are needed");
    void'($urandom(seed));
    differences = 0;
    checked = 0;
    valid_words = 0;
    cal_changes = 0;
    #300 rst_n = 1'b0;
    started = 1'b1;
    #700 rst_n = 1'b1;
    repeat (words) @(posedge pair.clk_word_reference);
    $display("checked %0d valid %0d cal_changes %0d differences %0d", checked, valid_words, cal_changes, differences);
    $finish;
  end

endmodule
