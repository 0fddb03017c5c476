`timescale 1ps/1ps

module latency_tb;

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

  always #125 clk_adc = !clk_adc;

  // one sample of code 15 every 37 cycles of sub-ADC A, timed from the start of
  // its evaluation to the edge that registers its decision
  int  cycle = 0;
  time marked [$];

  // a marked sample counts only if it reaches a valid word: the datapath runs when sub-ADC A
  // is captured, and hold has been loaded once
  always @(posedge clk_adc) begin
    time evaluated;
    evaluated = $time;
    cycle++;
    #40 therm_a = (cycle % 37 == 0) ? '1 : '0;
    if (cycle % 37 == 0) begin
      @(negedge clk_adc);
      if (dut.u_capture.running && dut.u_capture.loads != 2'd0) marked.push_back(evaluated);
    end
  end

  always @(posedge clk_word) begin
    time edge_time;
    edge_time = $time;
    #1;
    for (int k = 0; k < 16; k++)
      if (data_valid && dut.levels_codes[k] == 4'd15 && marked.size() > 0)
        $display("L %0d %0d", marked.pop_front(), edge_time);
  end

  initial begin
    #100 rst_n = 1'b0;
    #1250 rst_n = 1'b1;
    #200000;
    $display("latency test complete");
    $finish;
  end

endmodule
