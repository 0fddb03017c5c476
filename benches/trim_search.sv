`timescale 1ps/1ps

// The sequencer's trim search on every comparator of a deck at once. Rows below ROWS_A belong
// to sub-ADC A, which evaluates on the rising clk_adc edge and is read on the falling one, and
// the others to B, which evaluates on the falling edge and is read on the rising one.
module trim_search #(
  parameter int    ROWS   = 1,
  parameter int    ROWS_A = 1,
  parameter int    FIRST  = 8,
  parameter int    TRIAL  = 0,
  parameter string LOG    = "trim.search"
) (
  input  logic              clk_adc,
  input  logic [ROWS-1:0]   high,
  output logic [ROWS*6-1:0] trim
);

  localparam int BITS = 6;
  localparam int WORD = 8;

  // The sequencer's bit order and majority of one word, read after the trim's settling: A's
  // evaluations 10 to 17 and B's 10.5 to 17.5 after the trial's edge. The chip votes 16
  // evaluations later, since its trims take a word to arrive, but here the trims move at the
  // trial's edge and the transient is noiseless, so the later word decides the same.
  localparam int READ_A = 10;
  localparam int READ_B = 11;

  int         cycle;
  int         trial;
  int         file;
  logic [5:0] code [ROWS];
  logic [7:0] word [ROWS];
  logic [1:0] seen [ROWS];

  function automatic logic majority(input logic [7:0] decisions);
    int count;
    count = 0;
    for (int j = 0; j < WORD; j++) count += int'(decisions[j]);
    return count >= 5;
  endfunction

  task automatic record(input string bank, input int first, input int last);
    $fwrite(file, "%s %0d ", bank, $time);
    for (int r = first; r < last; r++) begin
      word[r] = {high[r] === 1'b1, word[r][7:1]};
      $fwrite(file, "%b", high[r] === 1'b1);
    end
    $fwrite(file, "\n");
  endtask

  task automatic codes(input string tag);
    $fwrite(file, "%s", tag);
    for (int r = 0; r < ROWS; r++) $fwrite(file, " %0d", code[r]);
    $fwrite(file, "\n");
  endtask

  // a high vote drops the trial bit, then the next bit down is tried
  task automatic vote();
    logic [5:0] trial_bit;
    trial_bit = 6'd1 << (BITS - 1 - trial);
    for (int r = 0; r < ROWS; r++) begin
      if (majority(word[r])) begin
        code[r] = code[r] & ~trial_bit;
        seen[r] = seen[r] | 2'b10;
      end else begin
        seen[r] = seen[r] | 2'b01;
      end
      code[r] = code[r] | (trial_bit >> 1);
    end
    trial = trial + 1;
  endtask

  initial begin
    if (TRIAL < READ_B + WORD - 1)
      $fatal(1, "a trial of %0d cycles ends before its last vote at cycle %0d", TRIAL, READ_B + WORD - 1);
    cycle = FIRST - 1;
    trial = 0;
    for (int r = 0; r < ROWS; r++) begin
      code[r] = 6'd32;
      word[r] = '0;
      seen[r] = '0;
      trim[6*r +: 6] = 6'd32;
    end
    file = $fopen(LOG, "w");
    $fwrite(file, "T %0d", $time);
    for (int r = 0; r < ROWS; r++) $fwrite(file, " 32");
    $fwrite(file, "\n");
    $fflush(file);
  end

  // a trial ends on the edge of B's last read, which is recorded before the vote. The last
  // trial's code goes to no comparator, so the search ends with its word
  always @(posedge clk_adc)
    if (trial < BITS) begin
      cycle = cycle + 1;
      if (cycle >= READ_B && cycle < READ_B + WORD) record("B", ROWS_A, ROWS);
      if (trial == BITS - 1 && cycle == READ_B + WORD - 1) begin
        vote();
        codes("C");
        $fwrite(file, "F ");
        for (int r = 0; r < ROWS; r++) $fwrite(file, "%b", seen[r] != 2'b11);
        $fwrite(file, "\n");
      end else if (cycle == TRIAL) begin
        vote();
        cycle = 0;
        for (int r = 0; r < ROWS; r++) trim[6*r +: 6] = code[r];
        codes($sformatf("T %0d", $time));
      end
      $fflush(file);
    end

  always @(negedge clk_adc)
    if (trial < BITS && cycle >= READ_A && cycle < READ_A + WORD) begin
      record("A", 0, ROWS_A);
      $fflush(file);
    end

endmodule
