`timescale 1ps/1ps

// a write of PI_CODE after reset; logs the clk_adc and clk_word rising edges, the change of the
// register and the change of the interpolator outputs
module pi_load_tb;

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

  logic logging = 1'b0;

  always @(posedge clk_adc) if (logging) $display("R %0t", $time);
  always @(posedge clk_word) if (logging) $display("W %0t", $time);
  always @(dut.pi_code) if (logging) $display("C %0t %0d", $time, dut.pi_code);
  always @(pi_sign or pi_sel) if (logging) $display("S %0t %0d %0d", $time, pi_sign, $countones(pi_sel));

  initial begin
    int code;
    if (!$value$plusargs("code=%d", code)) $fatal(1, "+code= is needed");
    #100 rst_n = 1'b0;
    #(10 * HALF) rst_n = 1'b1;
    wait (dut.word_rst_n === 1'b1);
    repeat (3) @(posedge clk_word);
    logging = 1'b1;
    @(negedge clk_word);
    reg_addr = 8'h01;
    reg_wdata = 16'(code);
    reg_we = 1'b1;
    @(negedge clk_word);
    reg_we = 1'b0;
    repeat (3) @(posedge clk_word);
    $display("pi load test complete");
    $finish;
  end

endmodule
