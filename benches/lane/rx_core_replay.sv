`timescale 1ps/1ps

// rx_core_cosim again from reset on the record of a co-simulation (captures.txt), in the
// same folder as its codes.txt and preset.txt. Every line of the record is applied at its own
// time, comparator outputs before the clock. After the last line the comparator outputs are
// unknown and clk_adc runs on at its last half period, so a word that needs a sample the
// record does not hold comes out unknown.
module rx_core_replay;

  localparam int FLUSH_EDGES = 256;

  logic        clk_adc, rst_n;
  logic [14:0] therm_a, therm_b;
  logic [31:0] in0;
  logic [0:0]  in1;
  logic [31:0] out0, out1, out2, out3, out4, out5, out6;
  logic [26:0] out7;

  assign in0 = {therm_b[13:0], therm_a, 1'b0, rst_n, clk_adc};
  assign in1 = therm_b[14];

  rx_core_cosim #(.RECORD(1'b0)) cosim (
    .in0(in0), .in1(in1), .out0(out0), .out1(out1), .out2(out2), .out3(out3),
    .out4(out4), .out5(out5), .out6(out6), .out7(out7)
  );

  initial begin
    int          file, fields, lines;
    longint      moment, last_edge, half;
    logic        clock, reset;
    logic [14:0] a, b;

    file = $fopen("captures.txt", "r");
    if (file == 0) $fatal(1, "rx_core_replay: cannot open captures.txt");
    lines = 0;
    last_edge = -1;
    half = 0;
    // an asynchronous reset that starts low at time zero is never applied, so the record
    // starts a picosecond late
    #1;
    while (!$feof(file)) begin
      fields = $fscanf(file, "%d %b %b %h %h\n", moment, clock, reset, a, b);
      if (fields == -1) break;
      if (fields != 5) $fatal(1, "rx_core_replay: bad line %0d in captures.txt", lines + 1);
      if (moment + 1 < $time) $fatal(1, "rx_core_replay: line %0d goes back in time", lines + 1);
      #(moment + 1 - $time);
      therm_a = a;
      therm_b = b;
      rst_n = reset;
      if ($isunknown(clock)) begin
        if (reset === 1'b1) $fatal(1, "rx_core_replay: clk_adc unknown out of reset on line %0d", lines + 1);
      end else begin
        if (clock !== clk_adc) begin
          if (last_edge >= 0) half = moment - last_edge;
          last_edge = moment;
        end
        clk_adc = clock;
      end
      lines++;
    end
    $fclose(file);
    if (half <= 0) $fatal(1, "rx_core_replay: captures.txt holds fewer than two clock edges");
    $display("rx_core_replay: %0d lines replayed to %0d ps", lines, last_edge);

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
