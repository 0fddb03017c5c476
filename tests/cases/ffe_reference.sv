`timescale 1ps/1ps

// The ffe module at 64d7b63, renamed: the reference that tests/test_word_arithmetic.py proves
// rtl/ffe.sv equal to, cycle for cycle.

module ffe_reference (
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

  function automatic logic signed [5:0] level(input logic [3:0] code);
    return $signed({2'b00, code} << 1) - 6'sd15;
  endfunction

  // samples -3 .. 16 around the word being equalised
  logic signed [5:0] x [-3:16];
  logic [15:0][13:0] next_sums;

  for (genvar k = -3; k < 0; k++) begin : g_tail
    assign x[k] = level(tail[k+3]);
  end

  for (genvar k = 0; k < 16; k++) begin : g_word
    assign x[k] = level(previous[k]);
  end

  assign x[16] = level(codes[0]);

  for (genvar k = 0; k < 16; k++) begin : g_sum
    wire [3:0][6:0] taps = (k % 2 == 1) ? taps_b : taps_a;

    assign next_sums[k] = 14'($signed(x[k]) * 14'sd64
                            + $signed(taps[0]) * x[k+1]
                            + $signed(taps[1]) * x[k-1]
                            + $signed(taps[2]) * x[k-2]
                            + $signed(taps[3]) * x[k-3]);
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
