`timescale 1ps/1ps

// rx_core and the comparator bench's trim search, each on its own copy of 30 behavioural
// comparators. The stimulus file holds the trim step in microvolts a code, the time
// constant in ps of the trim node, then the offsets of a0..a14 and b0..b14 in microvolts.
// A comparator reads high when its offset less step * (node - 32) is below zero, where the
// node follows the trim code with a first-order lag, so a vote taken on other evaluations
// than the sequencer's can end on another code.
module trim_sequencer_tb #(
  parameter int TRIAL = 0
);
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

  logic [29:0]  bench_high = '0;
  logic [179:0] bench_trim;

  trim_search #(.ROWS(30), .ROWS_A(15), .TRIAL(TRIAL), .LOG("bench.search")) search (
    .clk_adc (clk_adc),
    .high    (bench_high),
    .trim    (bench_trim)
  );

  // clk_adc rises at 110 ps and every 250 ps after, as the comparator bench's clock does
  initial begin
    #(HALF - 15);
    forever begin
      clk_adc = 1'b1;
      #HALF clk_adc = 1'b0;
      #HALF;
    end
  end

  real step, tau;
  real offset [30];

  // trim nodes of the chip's comparators (0..29) and of the bench's (30..59)
  real level [60];
  real target [60];
  real since [60];

  function automatic real node(input int n);
    return target[n] + (level[n] - target[n]) * $exp(-($realtime - since[n]) / tau);
  endfunction

  task automatic retarget(input int n, input logic [5:0] code);
    level[n]  = node(n);
    target[n] = real'(code);
    since[n]  = $realtime;
  endtask

  function automatic logic decide(input int n);
    return offset[n % 30] - step * (node(n) - 32.0) < 0.0;
  endfunction

  // the chip's trims are unknown until reset
  for (genvar i = 0; i < 15; i++) begin : g_node
    always @(trim_a[6*i +: 6]) if (!$isunknown(trim_a[6*i +: 6])) retarget(i, trim_a[6*i +: 6]);
    always @(trim_b[6*i +: 6]) if (!$isunknown(trim_b[6*i +: 6])) retarget(15 + i, trim_b[6*i +: 6]);
  end
  for (genvar i = 0; i < 30; i++) begin : g_bench_node
    always @(bench_trim[6*i +: 6]) retarget(30 + i, bench_trim[6*i +: 6]);
  end

  // outputs move just after the edge that starts their evaluation: a on the rising edge,
  // b on the falling one
  always @(posedge clk_adc) begin
    logic [14:0] chip, bench;
    for (int j = 0; j < 15; j++) begin
      chip[j]  = decide(j);
      bench[j] = decide(30 + j);
    end
    #40;
    therm_a          = chip;
    bench_high[14:0] = bench;
  end

  always @(negedge clk_adc) begin
    logic [14:0] chip, bench;
    for (int j = 0; j < 15; j++) begin
      chip[j]  = decide(15 + j);
      bench[j] = decide(45 + j);
    end
    #40;
    therm_b           = chip;
    bench_high[29:15] = bench;
  end

  initial begin
    string path, log;
    int    file, fields;
    if (!$value$plusargs("stimulus=%s", path) || !$value$plusargs("log=%s", log))
      $fatal(1, "+stimulus= and +log= are needed");
    file   = $fopen(path, "r");
    fields = $fscanf(file, "%f %f", step, tau);
    for (int k = 0; k < 30; k++) fields += $fscanf(file, "%f", offset[k]);
    $fclose(file);
    if (fields != 32) $fatal(1, "%s holds %0d numbers, not 32", path, fields);
    for (int n = 0; n < 60; n++) begin
      level[n]  = 32.0;
      target[n] = 32.0;
      since[n]  = 0.0;
    end

    // reset is applied after time zero
    #1000 rst_n = 1'b0;
    #10000 rst_n = 1'b1;
    wait (cal_en === 1'b1);
    wait (cal_en === 1'b0);
    repeat (2) @(posedge clk_word);

    file = $fopen(log, "w");
    for (int k = 0; k < 15; k++) $fwrite(file, "a%0d %0d\n", k, trim_a[6*k +: 6]);
    for (int k = 0; k < 15; k++) $fwrite(file, "b%0d %0d\n", k, trim_b[6*k +: 6]);
    $fwrite(file, "fail %b %b\n", dut.u_sequencer.trim_fail_a, dut.u_sequencer.trim_fail_b);
    $fclose(file);
    $finish;
  end

  initial begin
    #20000000;
    $fatal(1, "the trim step did not end");
  end
endmodule
