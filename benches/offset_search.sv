`timescale 1ps/1ps

// Successive approximation of the offsets of ROWS comparators side by side. The code of
// row r is probe[r*BITS +: BITS], in LSBs above the bottom of that row's bracket. The
// first sample edge follows the warm-up decision and changes nothing, and every later
// edge settles one bit, MSB first, from the row's own decision.
module offset_search #(
  parameter int    ROWS = 1,
  parameter int    BITS = 7,
  parameter string LOG  = "search.txt"
) (
  input  logic                 sample,
  input  logic [ROWS-1:0]      high,
  output logic [ROWS*BITS-1:0] probe
);

  int step;
  int file;

  initial begin
    step = 0;
    for (int r = 0; r < ROWS; r++) probe[r*BITS +: BITS] = 1 << (BITS - 1);
    file = $fopen(LOG, "w");
  end

  // decisions as read, row 0 first, then the final codes
  always @(posedge sample) begin
    $fwrite(file, "D %0d ", $time);
    for (int r = 0; r < ROWS; r++) $fwrite(file, "%b", high[r]);
    $fwrite(file, "\n");

    if (step >= 1 && step <= BITS) begin
      for (int r = 0; r < ROWS; r++) begin
        if (high[r] === 1'b1) probe[r*BITS + BITS - step] = 1'b0;
        if (step < BITS) probe[r*BITS + BITS - step - 1] = 1'b1;
      end
    end

    if (step == BITS) begin
      $fwrite(file, "C");
      for (int r = 0; r < ROWS; r++) $fwrite(file, " %0d", probe[r*BITS +: BITS]);
      $fwrite(file, "\n");
    end
    $fflush(file);
    step = step + 1;
  end

endmodule
