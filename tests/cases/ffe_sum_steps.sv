// The FFE's sum of one sample, from the expression of the ffe module at 64d7b63 to the carry-save
// tree of rtl/ffe.sv (ffe_sum), in steps that Yosys proves one after the other
// (tests/test_word_arithmetic.py). A SAT solver does not prove the reference against the tree in
// one go: adding the same rows in another order is hard for it. Each step below changes one
// thing, and the signals of the same name in two neighbouring steps (left, right, g0 to p3, pre,
// post1 to post3) are equal, which lets equiv_simple prove a step piece by piece. The functions
// are copies of those in rtl/ffe.sv.

// the expression of the ffe module at 64d7b63, for one sample
module ffe_sum_reference (
  input  logic [3:0][6:0] taps,
  input  logic [3:0]      main,
  input  logic [3:0][3:0] around,
  output logic [13:0]     sum
);

  function automatic logic signed [5:0] level(input logic [3:0] code);
    return $signed({2'b00, code} << 1) - 6'sd15;
  endfunction

  wire signed [5:0] xm = level(main);
  wire signed [5:0] x0 = level(around[0]);
  wire signed [5:0] x1 = level(around[1]);
  wire signed [5:0] x2 = level(around[2]);
  wire signed [5:0] x3 = level(around[3]);

  assign sum = 14'($signed(xm) * 14'sd64
                 + $signed(taps[0]) * x0
                 + $signed(taps[1]) * x1
                 + $signed(taps[2]) * x2
                 + $signed(taps[3]) * x3);

endmodule

// step 1: the same products, the main term with the pre-cursor's and the post-cursors in pairs
module ffe_sum_grouped (
  input  logic [3:0][6:0] taps,
  input  logic [3:0]      main,
  input  logic [3:0][3:0] around,
  output logic [13:0]     sum
);

  function automatic logic signed [5:0] level(input logic [3:0] code);
    return $signed({2'b00, code} << 1) - 6'sd15;
  endfunction

  wire signed [5:0] xm = level(main);
  wire signed [5:0] x0 = level(around[0]);
  wire signed [5:0] x1 = level(around[1]);
  wire signed [5:0] x2 = level(around[2]);
  wire signed [5:0] x3 = level(around[3]);

  wire [13:0] g0 = 14'($signed(xm) * 14'sd64 + $signed(taps[0]) * x0);
  wire [13:0] p1 = 14'($signed(taps[1]) * x1);
  wire [13:0] p2 = 14'($signed(taps[2]) * x2);
  wire [13:0] p3 = 14'($signed(taps[3]) * x3);
  wire [13:0] left  = g0 + p1;
  wire [13:0] right = p2 + p3;

  assign sum = left + right;

endmodule

// step 2: each product from its rows in carry save, the two rows added
module ffe_sum_products (
  input  logic [3:0][6:0] taps,
  input  logic [3:0]      main,
  input  logic [3:0][3:0] around,
  output logic [13:0]     sum
);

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

  function automatic logic [13:0] value(input logic [27:0] two);
    return two[13:0] + two[27:14];
  endfunction

  wire [27:0] pre   = product(taps[0], around[0], main, 1'b1);
  wire [27:0] post1 = product(taps[1], around[1], main, 1'b0);
  wire [27:0] post2 = product(taps[2], around[2], main, 1'b0);
  wire [27:0] post3 = product(taps[3], around[3], main, 1'b0);

  wire [13:0] g0 = value(pre);
  wire [13:0] p1 = value(post1);
  wire [13:0] p2 = value(post2);
  wire [13:0] p3 = value(post3);
  wire [13:0] left  = g0 + p1;
  wire [13:0] right = p2 + p3;

  assign sum = left + right;

endmodule

// step 3: the products compressed two by two
module ffe_sum_pairs (
  input  logic [3:0][6:0] taps,
  input  logic [3:0]      main,
  input  logic [3:0][3:0] around,
  output logic [13:0]     sum
);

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

  function automatic logic [13:0] value(input logic [27:0] two);
    return two[13:0] + two[27:14];
  endfunction

  wire [27:0] pre   = product(taps[0], around[0], main, 1'b1);
  wire [27:0] post1 = product(taps[1], around[1], main, 1'b0);
  wire [27:0] post2 = product(taps[2], around[2], main, 1'b0);
  wire [27:0] post3 = product(taps[3], around[3], main, 1'b0);

  wire [13:0] left  = value(compress(pre, post1));
  wire [13:0] right = value(compress(post2, post3));

  assign sum = left + right;

endmodule
