`timescale 1ps/1ps

// adc_capture beside adc_capture_reference on one clock and one input stream. run and cal_sel
// come from word-clock registers, as rx_core drives them. cal_sel changes only after three words
// of run, and run falls only three words after cal_sel has changed: across a hold the reference
// keeps taps that it took with an older cal_sel, which no word-clock readback can know.
module capture_pair (
  input  logic        clk_adc,
  input  logic        rst_n,
  input  logic [14:0] therm_a,
  input  logic [14:0] therm_b,
  input  logic        run_in,
  input  logic [14:0] cal_sel_in,
  output logic        same
);

  logic             clk_word, clk_word_reference;
  logic [3:0]       word_load;
  logic             run;
  logic [14:0]      cal_sel;
  logic [2:0]       running_words, quiet_words;
  logic             run_next;
  logic [15:0][3:0] codes, codes_reference;
  logic             valid, valid_reference;
  logic [7:0]       word_a, word_b, word_a_reference, word_b_reference;

  always_ff @(posedge clk_word_reference or negedge rst_n)
    if (!rst_n) begin
      run           <= 1'b0;
      cal_sel       <= '0;
      running_words <= '0;
      quiet_words   <= '0;
    end else begin
      run           <= run_next;
      running_words <= !run_next ? 3'd0 : (running_words == 3'd7) ? running_words : running_words + 3'd1;
      if (running_words >= 3'd3 && run_next && cal_sel_in != cal_sel) begin
        cal_sel     <= cal_sel_in;
        quiet_words <= '0;
      end else if (quiet_words != 3'd7) begin
        quiet_words <= quiet_words + 3'd1;
      end
    end

  assign run_next = run_in || (run && quiet_words < 3'd3);

  adc_capture_reference reference (
    .clk_adc     (clk_adc),
    .rst_n       (rst_n),
    .therm_a     (therm_a),
    .therm_b     (therm_b),
    .run         (run),
    .cal_sel     (cal_sel),
    .clk_word    (clk_word_reference),
    .codes       (codes_reference),
    .codes_valid (valid_reference),
    .cal_word_a  (word_a_reference),
    .cal_word_b  (word_b_reference)
  );

  adc_capture capture (
    .clk_adc     (clk_adc),
    .adc_rst_n   (rst_n),
    .word_rst_n  (rst_n),
    .divide      (1'b1),
    .therm_a     (therm_a),
    .therm_b     (therm_b),
    .run         (run),
    .run_next    (run_next),
    .cal_sel     (cal_sel),
    .clk_word    (clk_word),
    .word_load   (word_load),
    .codes       (codes),
    .codes_valid (valid),
    .cal_word_a  (word_a),
    .cal_word_b  (word_b)
  );

  // the raw words shift through a hold, so a word that is not valid may differ
  assign same = clk_word == clk_word_reference && valid == valid_reference
                && (!valid_reference || (codes == codes_reference && word_a == word_a_reference
                                         && word_b == word_b_reference));

endmodule
