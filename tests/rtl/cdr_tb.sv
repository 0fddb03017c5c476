`timescale 1ps/1ps

module cdr_tb;

  logic             clk_word = 1'b0;
  logic             rst_n = 1'b1;
  logic             enable = 1'b0;
  logic [15:0]      decisions = '0;
  logic [15:0][3:0] codes = '0;
  logic             valid = 1'b0;
  logic [3:0]       kp_shift, ki_shift;
  logic [7:0]       lock_offset;
  logic [7:0]       threshold = 8'd64;
  logic [3:0]       window = 4'd8;
  logic             phase_up, phase_down, settled;
  logic [15:0]      frequency;

  cdr dut (.*);

  always #1000 clk_word = !clk_word;

  int    stimulus, log;
  string path;

  initial begin
    logic [63:0] word_codes;
    logic [15:0] word_decisions;
    logic        word_valid;
    if (!$value$plusargs("stimulus=%s", path)) $fatal(1, "no +stimulus");
    stimulus = $fopen(path, "r");
    if (stimulus == 0) $fatal(1, "cannot open %s", path);
    if ($fscanf(stimulus, "%h %h %h\n", kp_shift, ki_shift, lock_offset) != 3) $fatal(1, "no gains");
    if (!$value$plusargs("log=%s", path)) $fatal(1, "no +log");
    log = $fopen(path, "w");
    if (log == 0) $fatal(1, "cannot open %s", path);

    #100 rst_n = 1'b0;
    #2500 rst_n = 1'b1;
    enable = 1'b1;
    while (!$feof(stimulus)) begin
      if ($fscanf(stimulus, "%h %h %h\n", word_codes, word_decisions, word_valid) != 3) break;
      @(negedge clk_word);
      codes     = word_codes;
      decisions = word_decisions;
      valid     = word_valid;
      @(posedge clk_word);
      #1 $fdisplay(log, "C %0d %0d %0d %0d %0d", dut.pd_up, dut.pd_down, phase_up, phase_down,
                   $signed(frequency));
    end
    $fdisplay(log, "E");
    $fclose(log);
    $finish;
  end

endmodule
