`timescale 1ps/1ps

module reset_tb;

  logic         clk_adc = 1'b0;
  logic         rst_n = 1'b1;
  logic [14:0]  therm_a = 15'h00ff;
  logic [14:0]  therm_b = 15'h007f;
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

  string names [17] = '{"clk_word", "data", "data_valid", "reg_rdata", "trim_a",
                        "trim_b", "cal_en", "cal_sel", "pi_sign", "pi_signb", "pi_sel",
                        "pi_selb", "clk_en_a", "clk_en_b", "link_up", "trim_fail", "timeout"};
  logic  unknown [17];

  // an output counts once, however many of its bits or checks are unknown
  task automatic check();
    logic [16:0] now;
    now = {^clk_word === 1'bx, ^data === 1'bx, ^data_valid === 1'bx,
           ^reg_rdata === 1'bx, ^trim_a === 1'bx, ^trim_b === 1'bx,
           ^cal_en === 1'bx, ^cal_sel === 1'bx, ^pi_sign === 1'bx, ^pi_signb === 1'bx,
           ^pi_sel === 1'bx, ^pi_selb === 1'bx,
           ^clk_en_a === 1'bx, ^clk_en_b === 1'bx, ^link_up === 1'bx,
           ^trim_fail === 1'bx, ^timeout === 1'bx};
    for (int i = 0; i < 17; i++)
      if (now[16 - i]) unknown[i] = 1'b1;
  endtask

  initial begin
    int count;
    for (int i = 0; i < 17; i++) unknown[i] = 1'b0;

    // power-up state first, then an asserted reset that must clear it
    #100 rst_n = 1'b0;
    #900 check();
    rst_n = 1'b1;
    for (int n = 0; n < 200; n++) begin
      @(negedge clk_adc);
      check();
    end

    count = 0;
    for (int i = 0; i < 17; i++)
      if (unknown[i]) begin
        $display("unknown output %s", names[i]);
        count++;
      end
    $display("unknown_outputs = %0d", count);
    $display("reset test complete");
    $finish;
  end

endmodule
