`timescale 1ps/1ps

module lms (
  input  logic              clk_word,
  input  logic              rst_n,
  input  logic              enable,
  input  logic [15:0]       decisions,
  input  logic [15:0][15:0] levels,
  input  logic [15:0][3:0]  codes,
  input  logic              valid,
  input  logic [7:0]        level_a,
  input  logic [7:0]        level_b,
  input  logic [3:0][3:0]   shifts,
  input  logic [3:0]        rate,
  input  logic [6:0]        mask,
  input  logic [3:0]        window,
  output logic [1:0][6:0]   raise,
  output logic [1:0][6:0]   lower,
  output logic              settled
);

  // fields in register order: wpre w1 w2 w3 dfe dc level
  localparam int FIELDS = 7;
  localparam int FRACTION = 12;
  localparam logic signed [17:0] ONE = 18'sd4096;

  // the word under update waits for the first code of the next word, which is
  // the pre-cursor of its last sample
  logic [15:0][15:0] word_levels;
  logic [15:0]       word_decisions;
  logic [15:0][3:0]  word_codes;
  logic [2:0][3:0]   older_codes;
  logic              older_decision;
  logic [1:0]        filled;
  logic [15:0]       slot;

  logic use_word;
  assign use_word = enable && valid && (&filled)
                 && ((slot & 16'((32'd1 << rate) - 1)) == 16'd0);

  always_ff @(posedge clk_word or negedge rst_n)
    if (!rst_n) begin
      word_levels    <= '0;
      word_decisions <= '0;
      word_codes     <= '0;
      older_codes    <= '0;
      older_decision <= 1'b0;
      filled         <= '0;
      slot           <= '0;
    end else begin
      if (valid) begin
        word_levels    <= levels;
        word_decisions <= decisions;
        word_codes     <= codes;
        older_codes    <= word_codes[15:13];
        older_decision <= word_decisions[15];
      end
      filled <= valid ? {filled[0], 1'b1} : 2'b00;
      if (!enable)    slot <= '0;
      else if (valid && (&filled)) slot <= slot + 16'd1;
    end

  // signs of samples -3 .. 16 around the word
  logic sign_x [-3:16];
  logic sign_s [-1:15];

  for (genvar k = -3; k < 0; k++) begin : g_older
    assign sign_x[k] = older_codes[k+3][3];
  end

  for (genvar k = 0; k < 16; k++) begin : g_word
    assign sign_x[k] = word_codes[k][3];
    assign sign_s[k] = word_decisions[k];
  end

  assign sign_x[16] = codes[0][3];
  assign sign_s[-1] = older_decision;

  // sign-sign votes, +1 raising the register
  logic [15:0] error_sign;
  logic [15:0] up [FIELDS];

  for (genvar k = 0; k < 16; k++) begin : g_vote
    wire [7:0]         level  = (k % 2 == 1) ? level_b : level_a;
    wire signed [16:0] target = {5'd0, level, 2'b00};
    wire signed [16:0] error  = 17'(signed'(word_levels[k])) - (sign_s[k] ? target : -target);

    assign error_sign[k] = !error[16];
    assign up[0][k] = error_sign[k] != sign_x[k+1];
    assign up[1][k] = error_sign[k] != sign_x[k-1];
    assign up[2][k] = error_sign[k] != sign_x[k-2];
    assign up[3][k] = error_sign[k] != sign_x[k-3];
    assign up[4][k] = error_sign[k] == sign_s[k-1];
    assign up[5][k] = error_sign[k];
    assign up[6][k] = error_sign[k] == sign_s[k];
  end

  function automatic logic [3:0] count(input logic [15:0] bits, input logic odd);
    logic [3:0] total;
    total = '0;
    for (int k = 0; k < 8; k++)
      total = total + 4'(bits[2*k + int'(odd)]);
    return total;
  endfunction

  // each vote moves a register 2^-shift of its step; the carry into the
  // register is at most one step a word
  logic [3:0] agree [2][FIELDS];
  logic [3:0] votes [2][FIELDS];
  logic       voted;
  logic [1:0] travel_still [FIELDS];
  logic       still;

  // settled: over 2^window used words no register moved more than two steps net
  logic [15:0] counted;
  logic        window_end;

  for (genvar b = 0; b < 2; b++) begin : g_bank
    for (genvar f = 0; f < FIELDS; f++) begin : g_field
      localparam int GROUP = (f < 4) ? 0 : f - 3;

      wire  [3:0]         shift = (shifts[GROUP] > 4'(FRACTION)) ? 4'(FRACTION) : shifts[GROUP];
      wire  signed [17:0] vote  = 18'(votes[b][f]) * 18'sd2 - 18'sd8;
      logic signed [17:0] delta, total;
      logic signed [13:0] fraction;
      logic signed [3:0]  travel;

      assign agree[b][f] = count(up[f], b == 1);

      always_comb begin
        delta = vote <<< (4'(FRACTION) - shift);
        if (delta > ONE - 18'sd1) delta = ONE - 18'sd1;
        if (delta < 18'sd1 - ONE) delta = 18'sd1 - ONE;
        total = 18'(fraction) + delta;
      end

      assign raise[b][f] = voted && enable && mask[f] && total >= ONE;
      assign lower[b][f] = voted && enable && mask[f] && total <= -ONE;

      always_ff @(posedge clk_word or negedge rst_n)
        if (!rst_n) begin
          votes[b][f] <= '0;
          fraction    <= '0;
        end else begin
          votes[b][f] <= agree[b][f];
          if (voted && enable && mask[f]) begin
            if (raise[b][f])      fraction <= 14'(total - ONE);
            else if (lower[b][f]) fraction <= 14'(total + ONE);
            else                  fraction <= 14'(total);
          end
        end

      // net steps over the settling window
      always_ff @(posedge clk_word or negedge rst_n)
        if (!rst_n)
          travel <= '0;
        else if (!enable || (voted && window_end))
          travel <= '0;
        else if (raise[b][f] && travel != 4'sd7)
          travel <= travel + 4'sd1;
        else if (lower[b][f] && travel != -4'sd8)
          travel <= travel - 4'sd1;

      assign travel_still[f][b] = travel <= 4'sd2 && travel >= -4'sd2;
    end
  end

  always_comb begin
    still = 1'b1;
    for (int f = 0; f < FIELDS; f++)
      still = still && (&travel_still[f]);
  end

  always_ff @(posedge clk_word or negedge rst_n)
    if (!rst_n) voted <= 1'b0;
    else        voted <= use_word;

  assign window_end = counted == 16'((32'd1 << window) - 1);

  always_ff @(posedge clk_word or negedge rst_n)
    if (!rst_n) begin
      counted <= '0;
      settled <= 1'b0;
    end else if (!enable) begin
      counted <= '0;
      settled <= 1'b0;
    end else if (voted) begin
      counted <= window_end ? '0 : counted + 16'd1;
      if (window_end) settled <= still;
    end

endmodule
