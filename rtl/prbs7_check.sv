`timescale 1ps/1ps

module prbs7_check (
  input  logic        clk_word,
  input  logic        rst_n,
  input  logic        enable,
  input  logic        clear,
  input  logic [15:0] data,
  input  logic        data_valid,
  output logic [15:0] errors,
  output logic        locked
);

  localparam int LOCK_WORDS = 8;

  logic [6:0] history;
  logic       primed;
  logic [3:0] clean_words;

  // history[6] is the bit just before data[0]
  logic [22:0] stream;
  assign stream = {data, history};

  // a receiver stuck at zero satisfies the recurrence, so a run of seven zeros,
  // which PRBS7 never sends, is counted as an error as well
  logic [15:0] mismatch;

  always_comb
    for (int k = 0; k < 16; k++)
      mismatch[k] = (stream[k+7] != (stream[k+1] ^ stream[k]))
                  || (stream[k+7 -: 7] == 7'd0);

  logic [4:0] word_errors;

  always_comb begin
    word_errors = '0;
    for (int k = 0; k < 16; k++)
      word_errors = word_errors + 5'(mismatch[k]);
  end

  logic [16:0] total;
  assign total = {1'b0, errors} + 17'(word_errors);

  always_ff @(posedge clk_word or negedge rst_n)
    if (!rst_n) begin
      history     <= '0;
      primed      <= 1'b0;
      clean_words <= '0;
      errors      <= '0;
      locked      <= 1'b0;
    end else if (clear || !enable) begin
      primed      <= 1'b0;
      clean_words <= '0;
      locked      <= 1'b0;
      if (clear) errors <= '0;
    end else if (data_valid) begin
      history <= data[15:9];
      primed  <= 1'b1;
      if (primed) begin
        errors <= total[16] ? 16'hffff : total[15:0];
        if (word_errors != 0) begin
          clean_words <= '0;
          locked      <= 1'b0;
        end else if (clean_words == 4'(LOCK_WORDS - 1)) begin
          locked <= 1'b1;
        end else begin
          clean_words <= clean_words + 4'd1;
        end
      end
    end

endmodule
