`timescale 1ps/1ps

module prbs7_check_tb;

  logic        clk_word = 1'b0;
  logic        rst_n = 1'b1;
  logic        enable = 1'b1;
  logic        clear = 1'b0;
  logic [15:0] data = '0;
  logic        data_valid = 1'b0;
  logic [15:0] errors;
  logic        locked;

  prbs7_check dut (.*);

  always #1000 clk_word = !clk_word;

  int    stimulus, log;
  string path;

  initial begin
    logic [15:0] word;
    logic        valid;
    if (!$value$plusargs("stimulus=%s", path)) $fatal(1, "no +stimulus");
    stimulus = $fopen(path, "r");
    if (stimulus == 0) $fatal(1, "cannot open %s", path);
    if (!$value$plusargs("log=%s", path)) $fatal(1, "no +log");
    log = $fopen(path, "w");
    if (log == 0) $fatal(1, "cannot open %s", path);

    #100 rst_n = 1'b0;
    #2500 rst_n = 1'b1;
    while (!$feof(stimulus)) begin
      if ($fscanf(stimulus, "%h %h %h\n", word, valid, clear) != 3) break;
      @(negedge clk_word);
      data       = word;
      data_valid = valid;
      @(posedge clk_word);
      #1 $fdisplay(log, "C %0d %0d", errors, locked);
    end
    $fdisplay(log, "E");
    $fclose(log);
    $finish;
  end

endmodule
