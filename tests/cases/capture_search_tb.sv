`timescale 1ps/1ps

// Drives the capture deck's search with comparators that decide exactly: comparator k reads
// one when the level applied at the previous sample edge lies above its threshold. Each
// search starts 900 LSBs below zero and 130 LSBs apart; the thresholds sit off those starts
// by the amounts in SHIFT, in LSBs.
module capture_search_tb;

  localparam int COMPARATORS = 15;

  logic                   sample;
  logic [COMPARATORS-1:0] high;
  logic [12:0]            code;
  int                     threshold [COMPARATORS];
  int                     shift [COMPARATORS] = '{-240, -120, -5, 40, 150, 60, 4, -4, 128, 40, 60, -30, 1, -1, 240};

  capture_search #(
    .CENTRES({32'd920, 32'd790, 32'd660, 32'd530, 32'd400, 32'd270, 32'd140, 32'd10,
              -32'sd120, -32'sd250, -32'sd380, -32'sd510, -32'sd640, -32'sd770, -32'sd900}),
    .LOG("tb.search")
  ) search (.sample(sample), .high(high), .code(code));

  initial begin
    for (int k = 0; k < COMPARATORS; k++) threshold[k] = -900 + 130 * k + shift[k];
    high = '0;
    sample = 0;
    repeat (130) begin
      #125 sample = 1;
      #125 sample = 0;
      for (int k = 0; k < COMPARATORS; k++) high[k] = ($signed(code) - 1200) > threshold[k];
    end
    $finish;
  end

endmodule
