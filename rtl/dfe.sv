`timescale 1ps/1ps

module dfe (
  input  logic              clk_word,
  input  logic              rst_n,
  input  logic [15:0][13:0] sums,
  input  logic [15:0][3:0]  sums_codes,
  input  logic              sums_valid,
  input  logic              run,
  input  logic [7:0]        tap_a,
  input  logic [7:0]        tap_b,
  input  logic [7:0]        offset_a,
  input  logic [7:0]        offset_b,
  output logic [15:0]       decisions,
  output logic [15:0][15:0] levels,
  output logic [15:0][3:0]  levels_codes,
  output logic              decisions_valid
);

  logic last;

  // both outcomes of every sample are formed first, then the decisions ripple
  // through a chain of 16 multiplexers. The chain selects between the two sign
  // bits: selecting between the two sums let synthesis share one adder behind a
  // multiplexed operand, which put 16 adders in series in the chain.
  logic [16:0]       chain;
  logic [15:0][15:0] chosen;

  assign chain[0] = last;

  for (genvar k = 0; k < 16; k++) begin : g_sample
    wire signed [15:0] feedback = 16'($signed(k % 2 == 1 ? tap_b : tap_a)) <<< 2;
    wire signed [15:0] offset   = 16'($signed(k % 2 == 1 ? offset_b : offset_a)) <<< 2;
    wire signed [15:0] base     = 16'($signed(sums[k])) - offset;
    wire signed [15:0] after_one  = base - feedback;
    wire signed [15:0] after_zero = base + feedback;

    assign chain[k+1] = chain[k] ? !after_one[15] : !after_zero[15];
    assign chosen[k]  = chain[k] ? after_one : after_zero;
  end

  always_ff @(posedge clk_word or negedge rst_n)
    if (!rst_n) begin
      last            <= 1'b0;
      decisions       <= '0;
      levels          <= '0;
      levels_codes    <= '0;
      decisions_valid <= 1'b0;
    end else if (!run) begin
      decisions_valid <= 1'b0;
    end else begin
      last            <= chain[16];
      decisions       <= chain[16:1];
      levels          <= chosen;
      levels_codes    <= sums_codes;
      decisions_valid <= sums_valid;
    end

endmodule
