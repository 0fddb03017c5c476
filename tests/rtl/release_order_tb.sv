`timescale 1ps/1ps

// +edge=E releases every clk_adc register of the capture E rising edges after adc_release[1]
// rises; +seed=S releases each group of registers on an edge of its own within the same eight,
// the falling-edge groups on a falling edge
module release_order_tb;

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

  localparam int PERIOD = 250;
  localparam int GROUPS = 13;

  always #(PERIOD / 2) clk_adc = !clk_adc;

  // sample 2n to a after rising edge n, 2n+1 to b after the falling edge that follows
  int n = 0;

  function automatic logic [14:0] thermometer(int code);
    return 15'((32'd1 << code) - 1);
  endfunction

  always @(posedge clk_adc) begin
    #40 therm_a = thermometer((2 * n) % 16);
  end

  always @(negedge clk_adc) begin
    #40 therm_b = thermometer((2 * n + 1) % 16);
    n++;
  end

  // each group held at its reset value until its edge
  task automatic hold_group(int group, bit on);
    case (group)
      0:  if (on) force dut.u_capture.phase = '0;        else release dut.u_capture.phase;
      1:  if (on) force dut.u_capture.word_load = 1'b0;  else release dut.u_capture.word_load;
      2:  if (on) force dut.u_capture.hold_load = 1'b0;  else release dut.u_capture.hold_load;
      3:  if (on) force dut.u_capture.hold_early = 1'b0; else release dut.u_capture.hold_early;
      4:  if (on) force dut.u_capture.word_early = 1'b0; else release dut.u_capture.word_early;
      5:  if (on) force dut.u_capture.hold_word_b = '0;  else release dut.u_capture.hold_word_b;
      6:  if (on) force dut.u_capture.running = 1'b0;    else release dut.u_capture.running;
      7:  if (on) force dut.u_capture.loads = '0;        else release dut.u_capture.loads;
      8:  if (on) force dut.u_capture.hold_b = '0;       else release dut.u_capture.hold_b;
      9:  if (on) force dut.u_capture.run_load = 1'b0;   else release dut.u_capture.run_load;
      10: if (on) force dut.u_capture.hold_word_a = '0;  else release dut.u_capture.hold_word_a;
      11: if (on) force dut.u_capture.hold_a = '0;       else release dut.u_capture.hold_a;
      12: if (on) force dut.u_capture.word_load = '0;    else release dut.u_capture.word_load;
    endcase
  endtask

  // groups 10 and 11 are on the falling edge; the pair into it has no reset
  function automatic bit falling(int group);
    return group == 10 || group == 11;
  endfunction

  int edge_all, seed, first_seed, release_edge [GROUPS];
  bit per_group;
  int checked = 0, errors = 0, first_code = -1;

  always @(posedge clk_word) begin
    #1;
    if (dut.u_capture.codes_valid && checked < 4) begin
      logic ok;
      ok = dut.u_capture.codes[0] % 2 == 0;
      for (int k = 1; k < 16; k++)
        if (dut.u_capture.codes[k] != 4'((dut.u_capture.codes[0] + k) % 16)) ok = 1'b0;
      if (checked == 0) first_code = dut.u_capture.codes[0];
      if (!ok) begin
        errors++;
        $write("out of order:");
        for (int k = 0; k < 16; k++) $write(" %0d", dut.u_capture.codes[k]);
        $write("\n");
      end
      checked++;
    end
  end

  initial begin
    per_group = $value$plusargs("seed=%d", seed);
    first_seed = seed;
    if (!per_group && !$value$plusargs("edge=%d", edge_all)) $fatal(1, "+edge= or +seed= is needed");
    if (per_group) void'($urandom(seed));
    for (int g = 0; g < GROUPS; g++)
      release_edge[g] = per_group ? $urandom % 8 : edge_all;

    if (per_group) for (int g = 0; g < GROUPS; g++) hold_group(g, 1'b1);
    else force dut.u_capture.adc_rst_n = 1'b0;

    #100 rst_n = 1'b0;
    #900 rst_n = 1'b1;
    @(posedge dut.adc_release[1]);
    #1;
    if (per_group)
      for (int step = 0; step < 2 * 8; step++) begin
        for (int g = 0; g < GROUPS; g++)
          if (2 * release_edge[g] + falling(g) == step) hold_group(g, 1'b0);
        #(PERIOD / 2);
      end
    else begin
      #(edge_all * PERIOD);
      release dut.u_capture.adc_rst_n;
    end

    repeat (60) @(posedge clk_word);
    $display("release %s %0d first %0d words %0d order errors %0d",
             per_group ? "seed" : "edge", per_group ? first_seed : edge_all, first_code, checked, errors);
    $finish;
  end

endmodule
