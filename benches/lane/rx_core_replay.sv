`timescale 1ps/1ps

// rx_core_cosim again from reset on the record of a co-simulation (captures.txt), in the
// same folder as its codes.txt and preset.txt. A lead-in of +lead=PS runs clk_adc at
// +half=PS ahead of the record, so that reset can be released (+release=PS, on this run's
// time) the number of clock edges before any recorded capture that the logic needs. Every
// line of the record is then applied at its own time plus the lead-in, comparator outputs
// before the clock, and its reset field is not used. After the last line the comparator
// outputs are unknown and clk_adc runs on at the same half period, so a word that needs a
// sample the record does not hold comes out unknown.
module rx_core_replay;

  localparam int FLUSH_EDGES = 256;

  logic        clk_adc, rst_n;
  logic [14:0] therm_a, therm_b;
  logic [31:0] in0;
  logic [0:0]  in1;
  logic [31:0] out0, out1, out2, out3, out4, out5, out6, out7;
  logic [28:0] out8;

  assign in0 = {therm_b[13:0], therm_a, 1'b0, rst_n, clk_adc};
  assign in1 = therm_b[14];

  rx_core_cosim #(.RECORD(1'b0), .TREE(1'b0)) cosim (
    .in0(in0), .in1(in1), .out0(out0), .out1(out1), .out2(out2), .out3(out3),
    .out4(out4), .out5(out5), .out6(out6), .out7(out7), .out8(out8)
  );

  longint lead, half, release_at;

  // an asynchronous reset that starts low at time zero is never applied, so it falls at 1 ps
  initial begin
    if (!$value$plusargs("lead=%d", lead) || !$value$plusargs("half=%d", half)
        || !$value$plusargs("release=%d", release_at))
      $fatal(1, "rx_core_replay: +lead, +half and +release are required");
    if (half < 2 || lead < 2 * half || release_at < 2) $fatal(1, "rx_core_replay: bad lead-in");
    #1 rst_n = 1'b0;
    #(release_at - 1) rst_n = 1'b1;
  end

  initial begin
    int          file, fields, lines;
    longint      moment, edges;
    logic        clock, reset;
    logic [14:0] a, b;

    file = $fopen("captures.txt", "r");
    if (file == 0) $fatal(1, "rx_core_replay: cannot open captures.txt");
    #1;
    fields = $fscanf(file, "%d %b %b %h %h\n", moment, clock, reset, a, b);
    if (fields != 5 || moment != 0 || $isunknown(clock))
      $fatal(1, "rx_core_replay: captures.txt does not start with a known clock at 0 ps");
    therm_a = '0;
    therm_b = '0;

    // lead-in edges at lead - k half, k odd ones to the other level, so that the record's
    // first line continues them
    edges = lead / half - 1;
    clk_adc = (edges % 2) ? clock : !clock;
    #(lead - edges * half - 1);
    repeat (edges) begin
      clk_adc = !clk_adc;
      #(half);
    end

    lines = 0;
    while (fields == 5) begin
      if (moment + lead < $time) $fatal(1, "rx_core_replay: line %0d goes back in time", lines + 1);
      #(moment + lead - $time);
      therm_a = a;
      therm_b = b;
      if ($isunknown(clock)) $fatal(1, "rx_core_replay: clk_adc unknown on line %0d", lines + 1);
      clk_adc = clock;
      lines++;
      fields = $fscanf(file, "%d %b %b %h %h\n", moment, clock, reset, a, b);
      if (fields != 5 && fields != -1) $fatal(1, "rx_core_replay: bad line %0d in captures.txt", lines + 1);
    end
    $fclose(file);
    $display("rx_core_replay: %0d lines replayed to %0d ps", lines, moment);

    // a picosecond after the last edge, so that its flops take the recorded values
    #1;
    therm_a = 'x;
    therm_b = 'x;
    #(half - 1);
    repeat (FLUSH_EDGES) begin
      clk_adc = !clk_adc;
      #(half);
    end
    $finish;
  end

endmodule
