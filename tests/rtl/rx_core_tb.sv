`timescale 1ps/1ps

module rx_core_tb;

  localparam int HALF = 125;

  logic         clk_adc = 1'b0;
  logic         rst_n = 1'b1;
  logic [14:0]  therm_a = '0;
  logic [14:0]  therm_b = '0;
  logic         idle = 1'b0;
  logic [7:0]   reg_addr = '0;
  logic [15:0]  reg_wdata = '0;
  logic         reg_we = 1'b0;

  logic         clk_word, data_valid, cal_en, clk_en_a, clk_en_b;
  logic         link_up, trim_fail, timeout;
  logic [15:0]  data, reg_rdata;
  logic [89:0]  trim_a, trim_b;
  logic [14:0]  cal_sel;
  logic [1:0]   pi_sign, pi_signb;
  logic [31:0]  pi_sel, pi_selb;

  rx_core dut (.*);

  always #HALF clk_adc = !clk_adc;

  int    stimulus, writes, log;
  string path;
  int    cycles;

  // sub-adc outputs move just after the edge that starts their evaluation
  task automatic drive();
    logic [14:0] next_a, next_b;
    while (!$feof(stimulus)) begin
      if ($fscanf(stimulus, "%h %h\n", next_a, next_b) != 2) break;
      @(posedge clk_adc);
      #40 therm_a = next_a;
      @(negedge clk_adc);
      #40 therm_b = next_b;
      cycles++;
    end
  endtask

  task automatic configure();
    logic [7:0]  addr;
    logic [15:0] value;
    if (writes == 0) return;
    while (!$feof(writes)) begin
      if ($fscanf(writes, "%h %h\n", addr, value) != 2) break;
      @(negedge clk_word);
      reg_addr  = addr;
      reg_wdata = value;
      reg_we    = 1'b1;
    end
    @(negedge clk_word);
    reg_we = 1'b0;
  endtask

  task automatic read_back();
    for (int a = 0; a < 71; a++) begin
      @(negedge clk_word);
      reg_addr = 8'(a < 64 ? a : a < 69 ? a : a + 123);
      @(posedge clk_word);
      #1 $fdisplay(log, "R %02h %04h", reg_addr, reg_rdata);
    end
  endtask

  // every interpolator code through the phase register (address 01), and the controls
  // registered from it a word later
  task automatic sweep_codes();
    for (int code = 0; code < 128; code++) begin
      @(negedge clk_word);
      reg_addr  = 8'h01;
      reg_wdata = 16'(code);
      reg_we    = 1'b1;
      @(negedge clk_word);
      reg_we = 1'b0;
      @(posedge clk_word);
      #1 $fdisplay(log, "P %0d %0d %0d %08h %08h", code, pi_sign, pi_signb, pi_sel, pi_selb);
    end
  endtask

  always @(posedge clk_word) begin
    #1;
    $fwrite(log, "W %0d %0d %04h", $time, data_valid, data);
    for (int k = 0; k < 16; k++) $fwrite(log, " %0d", $signed(dut.levels[k]));
    for (int k = 0; k < 16; k++) $fwrite(log, " %0d", dut.levels_codes[k]);
    $fdisplay(log, " %0d %0d", dut.check_errors, link_up);
  end

  initial begin
    if (!$value$plusargs("stimulus=%s", path)) $fatal(1, "no +stimulus");
    stimulus = $fopen(path, "r");
    if (stimulus == 0) $fatal(1, "cannot open %s", path);
    writes = 0;
    if ($value$plusargs("writes=%s", path)) begin
      writes = $fopen(path, "r");
      if (writes == 0) $fatal(1, "cannot open %s", path);
    end
    if (!$value$plusargs("log=%s", path)) $fatal(1, "no +log");
    log = $fopen(path, "w");
    if (log == 0) $fatal(1, "cannot open %s", path);

    if ($test$plusargs("idle")) idle = 1'b1;
    #100 rst_n = 1'b0;
    #(10 * HALF) rst_n = 1'b1;
    wait (dut.word_rst_n === 1'b1);
    configure();
    if ($test$plusargs("outputs"))
      $fdisplay(log, "O %0h %0h %0d %0d %0d %0d %0d %08h %08h", trim_a, trim_b, cal_en,
                clk_en_a, clk_en_b, pi_sign, pi_signb, pi_sel, pi_selb);
    if ($test$plusargs("read")) read_back();
    if ($test$plusargs("codes")) sweep_codes();
    drive();
    if ($test$plusargs("read_after")) read_back();
    repeat (40) @(posedge clk_adc);
    $fdisplay(log, "E %0d", cycles);
    $fclose(log);
    $finish;
  end

endmodule
