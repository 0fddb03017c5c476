`timescale 1ps/1ps

module bringup_tb #(parameter int SETTLE_PS = 2000);

  localparam int  HALF = 125;
  localparam real TAP_MV = 20.0;
  localparam real TRIM_MV = 2.5;
  localparam real AMPLITUDE_MV = 120.0;
  localparam real CODE_PS = 250.0 / 128.0;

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

  // a comparator takes a word to settle on a new trim, so a vote on samples
  // taken earlier than that finds the previous trial
  logic [89:0] settled_a, settled_b;
  assign #(SETTLE_PS) settled_a = trim_a;
  assign #(SETTLE_PS) settled_b = trim_b;

  real offset [2][15];
  real ppm;
  int  lock_code;

  function automatic int pi_code();
    int count;
    logic quad0;
    quad0 = pi_sign[0] ^ pi_sign[1];
    count = 0;
    for (int j = 0; j < 32; j++) count += int'(pi_sel[j] ^ quad0);
    return 64 * pi_sign[1] + 32 * quad0 + count;
  endfunction

  // data: prbs7 through a triangular pulse of 1.5 UI half-width
  logic [6:0] prbs = 7'h7f;
  logic       bits [3];
  longint     sample_count = 0;

  function automatic real pulse(input real t_ui);
    real magnitude;
    magnitude = (t_ui < 0.0) ? -t_ui : t_ui;
    return (magnitude >= 1.5) ? 0.0 : 1.0 - magnitude / 1.5;
  endfunction

  function automatic real data_mv();
    real tau, drift, symbol;
    drift = ppm * 1.0e-6 * $realtime / CODE_PS;
    tau = (real'(pi_code() - lock_code) - drift) * CODE_PS / 125.0;
    tau = tau - $floor(tau + 0.5);
    return AMPLITUDE_MV * ((bits[1] ? 1.0 : -1.0) * pulse(tau)
                         + (bits[0] ? 1.0 : -1.0) * pulse(tau + 1.0)
                         + (bits[2] ? 1.0 : -1.0) * pulse(tau - 1.0));
  endfunction

  function automatic logic [14:0] decide(input int bank, input real input_mv,
                                         input logic [89:0] trims);
    logic [14:0] outputs;
    for (int j = 0; j < 15; j++) begin
      real threshold;
      threshold = TAP_MV * real'(j - 7) + offset[bank][j]
                - TRIM_MV * real'(int'(trims[6*j +: 6]) - 32);
      outputs[j] = input_mv > threshold;
    end
    return outputs;
  endfunction

  function automatic real input_mv();
    int k;
    if (!cal_en) return data_mv();
    k = 0;
    for (int j = 0; j < 15; j++) if (cal_sel[j]) k = j;
    return (cal_sel == '0) ? 0.0 : TAP_MV * real'(k - 7);
  endfunction

  task automatic next_symbol();
    logic bit_new;
    bit_new = prbs[6] ^ prbs[5];
    prbs = {prbs[5:0], bit_new};
    bits[0] = bits[1];
    bits[1] = bits[2];
    bits[2] = bit_new;
    sample_count++;
  endtask

  // sub-adc outputs move just after the edge that starts their evaluation, and
  // a gated sub-adc rests with its outputs low
  always @(posedge clk_adc) begin
    next_symbol();
    #40 therm_a = clk_en_a ? decide(0, input_mv(), settled_a) : '0;
  end

  always @(negedge clk_adc) begin
    next_symbol();
    #40 therm_b = clk_en_b ? decide(1, input_mv(), settled_b) : '0;
  end

  // log
  int    log, words, idle_file;
  string path;
  logic [3:0] last_state = 4'hf;
  longint word_count = 0;

  logic [6:0][7:0] bank_a, bank_b;

  for (genvar f = 0; f < 7; f++) begin : g_bank
    assign bank_a[f] = dut.u_regs.regfile[8'h30 + f][7:0];
    assign bank_b[f] = dut.u_regs.regfile[8'h38 + f][7:0];
  end

  // with +idle_delay=D +idle_words=L idle is asserted for L words, D words after
  // the first entry into each bring-up state
  int  idle_delay, idle_words;
  logic [5:0] idled = '0;

  task automatic idle_in(input logic [3:0] state);
    repeat (idle_delay) @(posedge clk_word);
    if (dut.seq_state == state) begin
      @(negedge clk_word) idle = 1'b1;
      $fdisplay(log, "I %0d %0d 1", word_count, dut.seq_state);
      repeat (idle_words) @(posedge clk_word);
      @(negedge clk_word) idle = 1'b0;
      $fdisplay(log, "I %0d %0d 0", word_count, dut.seq_state);
    end
  endtask

  always @(posedge clk_word) begin
    #1;
    word_count++;
    if (dut.seq_state != last_state) begin
      $fdisplay(log, "S %0d %0d %0d", word_count, dut.seq_state, idle);
      if (idle_words > 0 && dut.seq_state < 6 && !idled[dut.seq_state]) begin
        idled[dut.seq_state] = 1'b1;
        fork
          idle_in(dut.seq_state);
        join_none
      end
    end
    last_state = dut.seq_state;
    if ($test$plusargs("trace"))
      $fdisplay(log, "W %0d %0d %0d %0d %0d %0d %0d %0d %0d %h %h %h %h %0d %0d %0d",
                word_count, dut.seq_state, dut.idle_now, clk_en_a, clk_en_b, cal_en,
                pi_code(), $signed(dut.cdr_frequency), dut.u_sequencer.elapsed,
                trim_a, trim_b, bank_a, bank_b, data_valid, dut.cdr_settled, dut.lms_enable);
  end

  // interpolator cells: cell j takes +i, +q, -i or -q (0 to 3) from its select and the sign
  // of that phase, so a code step must change exactly one cell, across a quadrant boundary
  // and the wrap too
  function automatic logic [1:0] cell_phase(input logic [1:0] sign, input logic sel);
    return sel ? (sign[1] ? 2'd3 : 2'd1) : (sign[0] ? 2'd2 : 2'd0);
  endfunction

  int steps = 0, wraps = 0, widest = 0;
  logic [1:0]  last_sign = '0;
  logic [31:0] last_sel = '0;
  int          last_code = 0;

  always @(posedge clk_word) begin
    int changed, now_code, was_code;
    #2;
    changed = 0;
    for (int j = 0; j < 32; j++)
      if (cell_phase(pi_sign, pi_sel[j]) != cell_phase(last_sign, last_sel[j])) changed++;
    // a complement that does not follow its control fails the step as a wide one
    if ({pi_signb, pi_selb} !== ~{pi_sign, pi_sel}) changed = 99;
    if (pi_sign != last_sign || pi_sel != last_sel) begin
      was_code = last_code;
      now_code = pi_code();
      steps++;
      if ((was_code == 127 && now_code == 0) || (was_code == 0 && now_code == 127)) wraps++;
      if (changed > widest) widest = changed;
      if (changed != 1) $fdisplay(log, "C %0d %0d %0d %0d", word_count, was_code, now_code, changed);
    end
    last_sign = pi_sign;
    last_sel  = pi_sel;
    last_code = pi_code();
  end

  task automatic write_register(input logic [7:0] addr, input logic [15:0] value);
    @(negedge clk_word);
    reg_addr  = addr;
    reg_wdata = value;
    reg_we    = 1'b1;
    @(negedge clk_word);
    reg_we = 1'b0;
  endtask

  initial begin
    int    file, count;
    real   value;
    logic [7:0]  addr;
    logic [15:0] wdata;
    int    idle_start [$], idle_length [$];

    if (!$value$plusargs("offsets=%s", path)) $fatal(1, "no +offsets");
    file = $fopen(path, "r");
    if (file == 0) $fatal(1, "cannot open %s", path);
    for (int b = 0; b < 2; b++)
      for (int j = 0; j < 15; j++) begin
        if ($fscanf(file, "%f\n", value) != 1) $fatal(1, "short offsets file");
        offset[b][j] = value;
      end
    $fclose(file);
    if (!$value$plusargs("words=%d", words)) $fatal(1, "no +words");
    if (!$value$plusargs("ppm=%f", ppm)) ppm = 0.0;
    if (!$value$plusargs("lock=%d", lock_code)) lock_code = 40;
    if (!$value$plusargs("idle_words=%d", idle_words)) idle_words = 0;
    if (!$value$plusargs("idle_delay=%d", idle_delay)) idle_delay = 0;
    if ($value$plusargs("idle=%s", path)) begin
      int start, length;
      idle_file = $fopen(path, "r");
      if (idle_file == 0) $fatal(1, "cannot open %s", path);
      while ($fscanf(idle_file, "%d %d\n", start, length) == 2) begin
        idle_start.push_back(start);
        idle_length.push_back(length);
      end
      $fclose(idle_file);
    end
    if (!$value$plusargs("log=%s", path)) $fatal(1, "no +log");
    log = $fopen(path, "w");
    if (log == 0) $fatal(1, "cannot open %s", path);
    bits[0] = 1'b0;
    bits[1] = 1'b0;
    bits[2] = 1'b0;

    #100 rst_n = 1'b0;
    #(10 * HALF) rst_n = 1'b1;
    wait (dut.word_rst_n === 1'b1);

    // register writes in the first words, while the sequencer is in its reset step
    if ($value$plusargs("writes=%s", path)) begin
      file = $fopen(path, "r");
      if (file == 0) $fatal(1, "cannot open %s", path);
      while ($fscanf(file, "%h %h\n", addr, wdata) == 2) write_register(addr, wdata);
      $fclose(file);
    end

    fork
      begin
        for (int i = 0; i < idle_start.size(); i++) begin
          wait (word_count >= idle_start[i]);
          @(negedge clk_word) idle = 1'b1;
          $fdisplay(log, "I %0d %0d 1", word_count, dut.seq_state);
          wait (word_count >= idle_start[i] + idle_length[i]);
          @(negedge clk_word) idle = 1'b0;
          $fdisplay(log, "I %0d %0d 0", word_count, dut.seq_state);
        end
      end
    join_none

    wait (word_count >= words);
    #1;
    $fwrite(log, "T");
    for (int j = 0; j < 15; j++) $fwrite(log, " %0d", trim_a[6*j +: 6]);
    for (int j = 0; j < 15; j++) $fwrite(log, " %0d", trim_b[6*j +: 6]);
    $fdisplay(log, "");
    $fdisplay(log, "F %04h %04h %0h %0d %0d", dut.trim_fail_a, dut.trim_fail_b,
              dut.step_timeouts, trim_fail, timeout);
    $fdisplay(log, "P %0d %0d %0d", pi_code(), $signed(dut.cdr_frequency), link_up);
    $fwrite(log, "B");
    for (int f = 0; f < 7; f++) $fwrite(log, " %0d", dut.u_regs.regfile[8'h30 + f]);
    for (int f = 0; f < 7; f++) $fwrite(log, " %0d", dut.u_regs.regfile[8'h38 + f]);
    $fdisplay(log, "");
    $fdisplay(log, "K %0d %0d %0d", steps, wraps, widest);
    $fdisplay(log, "E %0d %0d", word_count, dut.check_errors);
    $fclose(log);
    $finish;
  end

endmodule
