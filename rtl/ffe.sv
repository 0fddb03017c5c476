`timescale 1ps/1ps

module ffe (
  input  logic              clk_word,
  input  logic              rst_n,
  input  logic [15:0][3:0]  codes,
  input  logic              codes_valid,
  input  logic              run,
  input  logic [3:0][6:0]   taps_a,
  input  logic [3:0][6:0]   taps_b,
  output logic [15:0][13:0] sums,
  output logic [15:0][3:0]  sums_codes,
  output logic              sums_valid
);

  // taps_x[0] is the pre-cursor weight and [1] to [3] the post-cursors, in 1/64
  // of the main tap
  logic [15:0][3:0] previous;
  logic [2:0][3:0]  tail;
  logic [1:0]       history;

  always_ff @(posedge clk_word or negedge rst_n)
    if (!rst_n) begin
      previous <= '0;
      tail     <= '0;
      history  <= '0;
    end else if (!run) begin
      history  <= '0;
    end else begin
      previous <= codes;
      tail     <= previous[15:13];
      history  <= {history[0], codes_valid};
    end

  // one ffe_sum a sample
  // codes of samples -3 .. 16 around the word being equalised
  logic [3:0] code [-3:16];
  wire  [15:0][13:0] next_sums;

  for (genvar k = -3; k < 0; k++) begin : g_tail
    assign code[k] = tail[k+3];
  end

  for (genvar k = 0; k < 16; k++) begin : g_word
    assign code[k] = previous[k];
  end

  assign code[16] = codes[0];

  for (genvar k = 0; k < 16; k++) begin : g_sum
    wire [3:0][6:0] taps = (k % 2 == 1) ? taps_b : taps_a;
    wire [13:0]     total;

    ffe_sum u_sum (
      .taps   (taps),
      .main   (code[k]),
      .around ({code[k-3], code[k-2], code[k-1], code[k+1]}),
      .sum    (total)
    );

    assign next_sums[k] = total;
  end

  always_ff @(posedge clk_word or negedge rst_n)
    if (!rst_n) begin
      sums       <= '0;
      sums_codes <= '0;
      sums_valid <= 1'b0;
    end else if (!run) begin
      sums_valid <= 1'b0;
    end else begin
      sums       <= next_sums;
      sums_codes <= previous;
      sums_valid <= codes_valid && (&history);
    end

endmodule

module ffe_sum (
  input  logic [3:0][6:0] taps,
  input  logic [3:0]      main,
  input  logic [3:0][3:0] around,
  output logic [13:0]     sum
);

  // 64 x[k] + taps[0] x[k+1] + taps[1] x[k-1] + taps[2] x[k-2] + taps[3] x[k-3], the main code
  // for x[k] and around[0] to [3] for x[k+1], x[k-1], x[k-2], x[k-3], with x = 2 code - 15,
  // exact in 14 bits (at most 4800 either way). Written as one expression it became
  // multipliers and ripple adders about 25 full adders deep. Here x is read as four digits of
  // +-1, x = sum over j of (code[j] ? 1 : -1) 2^j, so a weight times x is four rows, the
  // weight or its complement shifted by j, plus the complements' +1 and the sign extension as
  // a constant. Each product's five rows are reduced to two by full adders (carry save), the
  // products are taken two by two and then all four together, four rows to two each time, and
  // a parallel-prefix adder gives the sum: seven full adders and four prefix levels deep.

  // three rows to two: the bitwise sums and the carries one bit up
  function automatic logic [27:0] full_add(input logic [13:0] x, input logic [13:0] y,
                                           input logic [13:0] z);
    return {14'(((x & y) | (x & z) | (y & z)) << 1), x ^ y ^ z};
  endfunction

  // weight times x (7-bit signed weight, x from a 4-bit code) as two rows, plus 128 main - 960
  // when with_main (64 x of the main sample). Rows lie side by side, row r in bits 14r up.
  function automatic logic [27:0] product(input logic [6:0] weight, input logic [3:0] code,
                                          input logic [3:0] main, input logic with_main);
    logic [69:0] r;
    logic [27:0] two;
    r = '0;
    // row j: digit j times the weight from bit j, its sign bit inverted; -2^(6+j) goes to
    // the constant
    for (int j = 0; j < 4; j++) begin
      for (int i = 0; i < 6; i++)
        r[14*j + j + i] = weight[i] ~^ code[j];
      r[14*j + j + 6] = weight[6] ^ code[j];
    end
    // the +1 of the complemented digits 0 to 2 in the free low bits of row 3, digit 3's in
    // the constant row, whose bit 3 is clear: -(64 + 128 + 256 + 512) = -960, and -1920 with
    // the main term, whose code sits in the free bits 7 to 10 of row 0
    for (int j = 0; j < 3; j++)
      r[14*3 + j] = !code[j];
    r[14*4 +: 14] = with_main ? 14'(-1920) : 14'(-960);
    r[14*4 + 3] = !code[3];
    if (with_main)
      r[10:7] = main;
    two = full_add(r[0 +: 14], r[14 +: 14], r[28 +: 14]);
    two = full_add(two[13:0], two[27:14], r[42 +: 14]);
    return full_add(two[13:0], two[27:14], r[56 +: 14]);
  endfunction

  // four rows to two
  function automatic logic [27:0] compress(input logic [27:0] x, input logic [27:0] y);
    logic [27:0] two;
    two = full_add(x[13:0], x[27:14], y[13:0]);
    return full_add(two[13:0], two[27:14], y[27:14]);
  endfunction

  wire [27:0] pre   = product(taps[0], around[0], main, 1'b1);
  wire [27:0] post1 = product(taps[1], around[1], main, 1'b0);
  wire [27:0] post2 = product(taps[2], around[2], main, 1'b0);
  wire [27:0] post3 = product(taps[3], around[3], main, 1'b0);

  wire [27:0] two = compress(compress(pre, post1), compress(post2, post3));

  // Kogge-Stone adder: generate and propagate over spans of 1, 2, 4 and 8 bits. The spans are
  // kept as wires, since the area pass of ABC in the generic synthesis otherwise folds the
  // prefix network back into a ripple of full adders.
  (* keep *) logic [13:0] span_g [5];
  (* keep *) logic [13:0] span_p [4];

  assign span_g[0] = two[13:0] & two[27:14];
  assign span_p[0] = two[13:0] ^ two[27:14];

  for (genvar l = 0; l < 4; l++) begin : g_span
    for (genvar i = 0; i < 14; i++) begin : g_bit
      if (i < (1 << l)) begin : g_done
        assign span_g[l+1][i] = span_g[l][i];
      end else begin : g_join
        assign span_g[l+1][i] = span_g[l][i] | (span_p[l][i] & span_g[l][i - (1 << l)]);
      end
      if (l < 3 && i < (1 << l)) begin : g_done_p
        assign span_p[l+1][i] = span_p[l][i];
      end else if (l < 3) begin : g_join_p
        assign span_p[l+1][i] = span_p[l][i] & span_p[l][i - (1 << l)];
      end
    end
  end

  assign sum = span_p[0] ^ {span_g[4][12:0], 1'b0};

endmodule
