`timescale 1ps/1ps

// ivlng carries each port in one 32-bit word, and ngspice hangs on a wider port,
// so the two vectors are cut into ports of 32 bits at most.
module rx_core_cosim #(
  parameter bit RECORD = 1'b1,
  parameter bit TREE   = 1'b1
) (
  input  logic [31:0] in0,
  input  logic [0:0]  in1,
  output logic [31:0] out0,
  output logic [31:0] out1,
  output logic [31:0] out2,
  output logic [31:0] out3,
  output logic [31:0] out4,
  output logic [31:0] out5,
  output logic [31:0] out6,
  output logic [31:0] out7,
  output logic [28:0] out8
);

  // Bit j of digital_in and digital_out is entry j of geoflash.cosim.INPUTS and
  // OUTPUTS, held in port j / 32 at bit j % 32. The deck lists the ports in order
  // and the nodes of each from its top bit down.
  logic [32:0]  digital_in;
  logic [284:0] digital_out;

  assign digital_in = {in1, in0};
  assign {out8, out7, out6, out5, out4, out3, out2, out1, out0} = digital_out;

  logic        clk_adc, rst_n, idle;
  logic [14:0] therm_a, therm_b;

  assign rst_n = digital_in[1];
  assign idle  = digital_in[2];

  // The routed clock tree and input wiring. latency.txt gives, in ps, the latency of the falling
  // clk_adc edge at sub-ADC a's capture registers, of the rising edge at b's, and the delay from
  // each sub-ADC's therm pins to their D pins, so every register of rx_core sees the edge when
  // the capture does. A replay runs with TREE off, since its record holds what the tree saw.
  realtime fall_latency, rise_latency, therm_a_delay, therm_b_delay;

  initial
    if (TREE) begin
      int file;
      file = $fopen("latency.txt", "r");
      if (file == 0) $fatal(1, "rx_core_cosim: cannot open latency.txt");
      if ($fscanf(file, "%f %f %f %f\n", fall_latency, rise_latency, therm_a_delay, therm_b_delay) != 4
          || fall_latency < 0 || rise_latency < 0 || therm_a_delay < 0 || therm_b_delay < 0)
        $fatal(1, "rx_core_cosim: bad line in latency.txt");
      $fclose(file);
      $display("rx_core_cosim: capture edges %0.2f ps (fall) and %0.2f ps (rise) after the pin",
               fall_latency, rise_latency);
    end

  // each follows its pin from the pin's first known level, which is taken at once, so the
  // record starts where the deck does
  if (TREE) begin : tree
    initial begin
      wait (!$isunknown(digital_in[0]));
      clk_adc = digital_in[0];
      forever @(digital_in[0]) clk_adc <= #(digital_in[0] ? rise_latency : fall_latency) digital_in[0];
    end

    initial begin
      wait (!$isunknown(digital_in[17:3]));
      therm_a = digital_in[17:3];
      forever @(digital_in[17:3]) therm_a <= #(therm_a_delay) digital_in[17:3];
    end

    initial begin
      wait (!$isunknown(digital_in[32:18]));
      therm_b = digital_in[32:18];
      forever @(digital_in[32:18]) therm_b <= #(therm_b_delay) digital_in[32:18];
    end
  end else begin : pins
    assign clk_adc = digital_in[0];
    assign therm_a = digital_in[17:3];
    assign therm_b = digital_in[32:18];
  end

  logic         clk_word, data_valid, cal_en, clk_en_a, clk_en_b;
  logic         link_up, trim_fail, timeout;
  logic [15:0]  data, reg_rdata;
  logic [89:0]  trim_a, trim_b;
  logic [14:0]  cal_sel;
  logic [1:0]   pi_sign, pi_signb;
  logic [31:0]  pi_sel, pi_selb;

  // no register traffic runs in the lane
  rx_core core (
    .clk_adc   (clk_adc),
    .rst_n     (rst_n),
    .therm_a   (therm_a),
    .therm_b   (therm_b),
    .idle      (idle),
    .reg_addr  (8'd0),
    .reg_wdata (16'd0),
    .reg_we    (1'b0),
    .clk_word  (clk_word),
    .data      (data),
    .data_valid(data_valid),
    .reg_rdata (reg_rdata),
    .trim_a    (trim_a),
    .trim_b    (trim_b),
    .cal_en    (cal_en),
    .cal_sel   (cal_sel),
    .pi_sign   (pi_sign),
    .pi_signb  (pi_signb),
    .pi_sel    (pi_sel),
    .pi_selb   (pi_selb),
    .clk_en_a  (clk_en_a),
    .clk_en_b  (clk_en_b),
    .link_up   (link_up),
    .trim_fail (trim_fail),
    .timeout   (timeout)
  );

  // From time zero the static outputs come from preset.txt where it exists, one line of trim_a,
  // trim_b, pi_sign, pi_signb, pi_sel, pi_selb, cal_en, clk_en_a and clk_en_b in hex, so that
  // the analog blocks start at the preloaded codes with their clocks running. rx_core reaches
  // them only after its release: the preload is written when the clk_word domain leaves reset,
  // and the interpolator registers take it on the clk_adc edge of the next clk_word edge, where
  // the preset hands over.
  logic [89:0] preset_trim_a, preset_trim_b;
  logic [1:0]  preset_sign, preset_signb;
  logic [31:0] preset_sel, preset_selb;
  logic        preset_cal_en, preset_clk_en_a, preset_clk_en_b;
  logic [67:0] preset_phase;
  logic [2:0]  preset_enables;
  logic        loaded = 1'b0;
  logic        preset = 1'b0;
  logic        compared = 1'b0;

  initial begin
    int file;
    file = $fopen("preset.txt", "r");
    if (file != 0) begin
      if ($fscanf(file, "%h %h %h %h %h %h %h %h %h\n", preset_trim_a, preset_trim_b, preset_sign,
                  preset_signb, preset_sel, preset_selb, preset_cal_en, preset_clk_en_a,
                  preset_clk_en_b) != 9)
        $fatal(1, "rx_core_cosim: bad line in preset.txt");
      $fclose(file);
      loaded = 1'b1;
      preset = 1'b1;
      $display("rx_core_cosim: outputs preset from preset.txt");
    end
  end

  always @(posedge clk_word)
    if (core.word_rst_n) preset <= 1'b0;

  // the logic's own outputs must take over exactly where the preset leaves off
  always @(negedge clk_word)
    if (loaded && !preset && !compared) begin
      compared <= 1'b1;
      if ({trim_a, trim_b, pi_selb, pi_sel, pi_signb, pi_sign, cal_en, clk_en_a, clk_en_b}
          !== {preset_trim_a, preset_trim_b, preset_phase, preset_enables})
        $fatal(1, "rx_core_cosim: the preload does not match preset.txt");
    end

  assign preset_phase   = {preset_selb, preset_sel, preset_signb, preset_sign};
  assign preset_enables = {preset_cal_en, preset_clk_en_a, preset_clk_en_b};

  // the complements leave inverted, since their bridges swap levels (geoflash.cosim.INVERTED)
  logic [67:0] phase_out;
  assign phase_out = (preset ? preset_phase : {pi_selb, pi_sel, pi_signb, pi_sign})
                     ^ {32'hffff_ffff, 32'h0, 2'b11, 2'b00};

  assign digital_out = {cal_sel, link_up, clk_word, data_valid, data,
                        preset ? preset_clk_en_b : clk_en_b, preset ? preset_clk_en_a : clk_en_a,
                        phase_out, preset ? preset_cal_en : cal_en,
                        preset ? preset_trim_b : trim_b, preset ? preset_trim_a : trim_a};

  // captures.txt records the comparator outputs at every clk_adc edge and every change of
  // rst_n, one line each: <time_ps> <clk_adc> <rst_n> <therm_a hex> <therm_b hex>, with the
  // clock and the outputs as the capture registers see them through the tree. rx_core takes
  // sub-ADC A on the falling edge and B on the rising edge, so the record is all that a replay
  // of the logic needs.
  int record;

  initial
    if (RECORD) begin
      record = $fopen("captures.txt", "w");
      if (record == 0) $fatal(1, "rx_core_cosim: cannot open captures.txt");
    end

  always @(clk_adc or rst_n)
    if (RECORD) begin
      $fwrite(record, "%0d %b %b %h %h\n", $time, clk_adc, rst_n, therm_a, therm_b);
      $fflush(record);
    end

  // Preload as the clk_word domain leaves reset, from codes.txt in the working folder, one
  // register a line as "addr value" in hex. The register port stays idle. The release comes
  // with a clk_word edge at which the register file still takes its reset value, so the
  // preload waits a picosecond.
  always @(posedge core.word_rst_n) begin
    int          file, count, fields;
    logic [7:0]  addr;
    logic [15:0] value;
    #1;
    file = $fopen("codes.txt", "r");
    if (file == 0) $fatal(1, "rx_core_cosim: cannot open codes.txt");
    count = 0;
    while (!$feof(file)) begin
      fields = $fscanf(file, "%h %h\n", addr, value);
      if (fields == -1) break;
      if (fields != 2) $fatal(1, "rx_core_cosim: bad line in codes.txt");
      if (core.u_regs.write_mask(addr) == 16'd0) $fatal(1, "rx_core_cosim: %02h is not writable", addr);
      core.u_regs.regfile[addr[5:0]] = value & core.u_regs.write_mask(addr);
      count++;
    end
    $fclose(file);
    $display("rx_core_cosim: %0d registers preloaded", count);
  end

  // One line a valid word in words.txt:
  //   W <time_ps> <data hex> <y0> .. <y15> <code0> .. <code15> <checker errors>
  // y is in 1/64 of 10 mV and sample 0 is the oldest. The error count is the
  // checker's at the same edge, so it lags data by one word.
  int words;

  initial begin
    words = $fopen("words.txt", "w");
    if (words == 0) $fatal(1, "rx_core_cosim: cannot open words.txt");
  end

  always @(posedge clk_word)
    if (data_valid) begin
      $fwrite(words, "W %0d %04h", $time, data);
      for (int k = 0; k < 16; k++) $fwrite(words, " %0d", $signed(core.levels[k]));
      for (int k = 0; k < 16; k++) $fwrite(words, " %0d", core.levels_codes[k]);
      $fwrite(words, " %0d\n", core.check_errors);
      $fflush(words);
    end

endmodule
