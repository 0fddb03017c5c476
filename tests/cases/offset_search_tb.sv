`timescale 1ps/1ps

// behavioural comparators with offsets in LSBs, high once the code lies above the offset
module offset_search_tb;
  localparam int ROWS = 5;
  localparam int BITS = 6;

  real offset [ROWS] = '{10.3, 50.7, -3.0, 70.0, 31.9};
  logic sample = 1'b0;
  logic [ROWS-1:0] high;
  logic [ROWS*BITS-1:0] probe;

  offset_search #(.ROWS(ROWS), .BITS(BITS), .LOG("tb.search")) search (
    .sample(sample),
    .high(high),
    .probe(probe)
  );

  initial begin
    for (int k = 0; k <= BITS; k++) begin
      #100;
      for (int r = 0; r < ROWS; r++) high[r] = probe[r*BITS +: BITS] > offset[r];
      #50 sample = 1'b1;
      #100 sample = 1'b0;
    end
    #10 $finish;
  end
endmodule
