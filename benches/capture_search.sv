`timescale 1ps/1ps

// Input levels of the capture deck, in LSBs of the bench source. Sub-ADC A's thresholds are
// found first by a successive approximation through the common input, one comparator a
// period in turn, each trial moved by that comparator's own decision on its previous trial.
// The capture sequence then runs about the thresholds found: a start at -FULL, each
// comparator SMALL above and below its threshold, and FULL_PERIODS of +-FULL.
module capture_search #(
  parameter int                      COMPARATORS  = 15,
  parameter int                      STEPS        = 6,
  parameter int                      FIRST_STEP   = 128,
  parameter int                      SMALL        = 16,
  parameter int                      FULL         = 1200,
  parameter int                      FULL_PERIODS = 4,
  parameter int                      WIDTH        = 13,
  parameter logic [32*COMPARATORS-1:0] CENTRES    = '0,
  parameter string                   LOG          = "capture.search"
) (
  input  logic                   sample,
  input  logic [COMPARATORS-1:0] high,
  output logic [WIDTH-1:0]       code
);

  localparam int TRIALS = COMPARATORS * STEPS;
  localparam int LEVELS = TRIALS + 1 + 2 * COMPARATORS + FULL_PERIODS;

  int edge_count;
  int file;
  int level;
  int trial;
  int index;
  int centre [COMPARATORS];

  // the source reads code as a two's complement count of LSBs above -FULL
  task automatic apply(input int value);
    level = value;
    code = WIDTH'(value + FULL);
  endtask

  initial begin
    edge_count = 0;
    for (int k = 0; k < COMPARATORS; k++) centre[k] = $signed(CENTRES[32*k +: 32]);
    apply(-FULL);
    file = $fopen(LOG, "w");
  end

  always @(posedge sample)
    if (edge_count < LEVELS) begin
      // the previous trial's decision is on the outputs at this edge
      if (edge_count >= 1 && edge_count <= TRIALS) begin
        trial = edge_count - 1;
        index = trial % COMPARATORS;
        if (high[index] === 1'b1) centre[index] = centre[index] - (FIRST_STEP >> (trial / COMPARATORS));
        else centre[index] = centre[index] + (FIRST_STEP >> (trial / COMPARATORS));
      end

      if (edge_count < TRIALS)
        apply(centre[edge_count % COMPARATORS]);
      else if (edge_count == TRIALS)
        apply(-FULL);
      else if (edge_count <= TRIALS + 2 * COMPARATORS) begin
        index = edge_count - TRIALS - 1;
        apply(centre[index / 2] + ((index % 2 == 0) ? SMALL : -SMALL));
      end else
        apply(((edge_count - TRIALS - 2 * COMPARATORS - 1) % 2 == 0) ? FULL : -FULL);

      $fwrite(file, "E %0d ", $time);
      for (int k = 0; k < COMPARATORS; k++) $fwrite(file, "%b", high[k] === 1'b1);
      $fwrite(file, " %0d\n", level);
      if (edge_count == TRIALS) begin
        $fwrite(file, "C");
        for (int k = 0; k < COMPARATORS; k++) $fwrite(file, " %0d", centre[k]);
        $fwrite(file, "\n");
      end
      $fflush(file);
      edge_count = edge_count + 1;
    end

endmodule
