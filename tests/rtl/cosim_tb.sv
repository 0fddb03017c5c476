`timescale 1ps/1ps

module cosim_tb;

  localparam int HALF = 125;

  logic        clk_adc = 1'b0;
  logic        rst_n = 1'b1;
  logic        idle = 1'b0;
  logic [14:0] therm_a = '0;
  logic [14:0] therm_b = '0;

  logic [31:0] out0, out1, out2, out3, out4, out5, out6, out7;
  logic [28:0] out8;
  logic [32:0] digital_in;

  assign digital_in = {therm_b, therm_a, idle, rst_n, clk_adc};

  rx_core_cosim dut (
    .in0  (digital_in[31:0]),
    .in1  (digital_in[32]),
    .out0 (out0),
    .out1 (out1),
    .out2 (out2),
    .out3 (out3),
    .out4 (out4),
    .out5 (out5),
    .out6 (out6),
    .out7 (out7),
    .out8 (out8)
  );

  always #HALF clk_adc = !clk_adc;

  int    stimulus, log, cycles;
  string path;

  // every output bit in OUTPUTS order, once a half cycle
  always @(clk_adc) begin
    #100;
    $fdisplay(log, "O %0d %h", $time, {out8, out7, out6, out5, out4, out3, out2, out1, out0});
  end

  initial begin
    logic [14:0] next_a, next_b;
    if (!$value$plusargs("stimulus=%s", path)) $fatal(1, "no +stimulus");
    stimulus = $fopen(path, "r");
    if (stimulus == 0) $fatal(1, "cannot open %s", path);
    if (!$value$plusargs("log=%s", path)) $fatal(1, "no +log");
    log = $fopen(path, "w");
    if (log == 0) $fatal(1, "cannot open %s", path);

    // reset is asserted after time zero, as in the lane
    #100 rst_n = 1'b0;
    #(10 * HALF) rst_n = 1'b1;
    cycles = 0;
    while (!$feof(stimulus)) begin
      if ($fscanf(stimulus, "%h %h\n", next_a, next_b) != 2) break;
      @(posedge clk_adc);
      #40 therm_a = next_a;
      @(negedge clk_adc);
      #40 therm_b = next_b;
      cycles++;
    end
    $fdisplay(log, "E %0d", cycles);
    $fclose(log);
    $finish;
  end

endmodule
