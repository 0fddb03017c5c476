`timescale 1ps/1fs

module rx_model;

  import model_params::*;
  import transmitter::start;

  localparam int MAX_WRITES = 512;
  localparam int MAX_IDLES = 64;
  localparam int MAX_PHASES = 65536;
  localparam real RESET_ASSERT = 50.0;
  localparam real RESET_RELEASE = 500.0;

  logic         rst_n = 1'b1;
  logic         idle = 1'b0;
  logic [7:0]   reg_addr = '0;
  logic [15:0]  reg_wdata = '0;
  logic         reg_we = 1'b0;

  logic         clk_adc, clk_word, data_valid, cal_en, clk_en_a, clk_en_b;
  logic         link_up, trim_fail, timeout;
  logic [14:0]  therm_a, therm_b, cal_sel;
  logic [15:0]  data, reg_rdata;
  logic [89:0]  trim_a, trim_b;
  logic [1:0]   pi_sign, pi_signb;
  logic [31:0]  pi_sel, pi_selb;

  rx_core dut (.*);

  // clock and front end
  int   strobe_a, strobe_b;
  real  instant_a, instant_b;
  int   code, wraps;
  logic started = 1'b0;
  logic replay = 1'b0;
  int   replay_code = 0;
  logic noise_on = 1'b1;
  logic jitter_on = 1'b1;

  sampling_clock u_clock (
    .pi_sign     (pi_sign),
    .pi_sel      (pi_sel),
    .replay      (replay),
    .replay_code (replay_code),
    .enable      (started),
    .jitter_on   (jitter_on),
    .clk_adc     (clk_adc),
    .strobe_a    (strobe_a),
    .strobe_b    (strobe_b),
    .instant_a   (instant_a),
    .instant_b   (instant_b),
    .code        (code),
    .wraps       (wraps)
  );

  front_end #(.SIDE(0)) u_front_a (
    .strobe   (strobe_a),
    .instant  (instant_a),
    .trim     (trim_a),
    .cal_en   (cal_en),
    .cal_sel  (cal_sel),
    .clk_en   (clk_en_a),
    .noise_on (noise_on),
    .therm    (therm_a)
  );

  front_end #(.SIDE(1)) u_front_b (
    .strobe   (strobe_b),
    .instant  (instant_b),
    .trim     (trim_b),
    .cal_en   (cal_en),
    .cal_sel  (cal_sel),
    .clk_en   (clk_en_b),
    .noise_on (noise_on),
    .therm    (therm_b)
  );

  // scenario
  real    ppm = 0.0;
  real    stop_time = -1.0;
  int     stop_state = -1, stop_words = 0;
  logic   idle_states_done = 1'b0;
  int     noise_seed = 1, jitter_seed = 2;
  int     trace_every = 1;
  logic   instants = 1'b0;
  string  preload_path = "";
  int     write_count = 0, idle_count = 0, idle_state_count = 0, phase_count = 0;
  real    write_time [MAX_WRITES];
  logic [7:0]  write_addr [MAX_WRITES];
  logic [15:0] write_value [MAX_WRITES];
  real    idle_start [MAX_IDLES];
  real    idle_length [MAX_IDLES];
  int     idle_on_state [MAX_IDLES];
  int     idle_delay [MAX_IDLES];
  real    idle_state_length [MAX_IDLES];
  real    phase_time [MAX_PHASES];
  int     phase_code [MAX_PHASES];

  task automatic scenario_fatal(input string what);
    $fatal(1, "model scenario: %0s", what);
  endtask

  task automatic read_scenario(input string path);
    int file, fields, index, flag;
    reg [8*32-1:0] token;
    string word;
    real first, second, value;
    int whole;
    logic [7:0] addr;
    logic [15:0] wdata;
    reg [8*256-1:0] text;

    file = $fopen(path, "r");
    if (file == 0) scenario_fatal($sformatf("cannot open %0s", path));
    forever begin
      token = '0;
      fields = $fscanf(file, "%s", token);
      if (fields != 1) scenario_fatal("no end line");
      word = $sformatf("%0s", token);
      if (word == "end") break;
      if (word == "ppm") begin
        if ($fscanf(file, "%g", ppm) != 1) scenario_fatal("garbled ppm");
      end else if (word == "seeds") begin
        if ($fscanf(file, "%d %d", noise_seed, jitter_seed) != 2) scenario_fatal("garbled seeds");
      end else if (word == "noise") begin
        if ($fscanf(file, "%d", flag) != 1 || flag < 0 || flag > 1) scenario_fatal("garbled noise");
        noise_on = flag[0];
      end else if (word == "jitter") begin
        if ($fscanf(file, "%d", flag) != 1 || flag < 0 || flag > 1) scenario_fatal("garbled jitter");
        jitter_on = flag[0];
      end else if (word == "preload") begin
        text = '0;
        if ($fscanf(file, "%s", text) != 1) scenario_fatal("garbled preload");
        preload_path = $sformatf("%0s", text);
      end else if (word == "write") begin
        if (write_count == MAX_WRITES) scenario_fatal("too many writes");
        if ($fscanf(file, "%g %h %h", first, addr, wdata) != 3) scenario_fatal("garbled write");
        write_time[write_count] = first;
        write_addr[write_count] = addr;
        write_value[write_count] = wdata;
        write_count++;
      end else if (word == "idle") begin
        if (idle_count == MAX_IDLES) scenario_fatal("too many idle intervals");
        if ($fscanf(file, "%g %g", first, second) != 2 || second <= 0.0) scenario_fatal("garbled idle");
        if (idle_count > 0 && first < idle_start[idle_count - 1] + idle_length[idle_count - 1])
          scenario_fatal("idle intervals overlap or are out of order");
        idle_start[idle_count] = first;
        idle_length[idle_count] = second;
        idle_count++;
      end else if (word == "idle_state") begin
        if (idle_state_count == MAX_IDLES) scenario_fatal("too many idle states");
        if ($fscanf(file, "%d %d %g", index, whole, second) != 3 || second <= 0.0 || whole < 0)
          scenario_fatal("garbled idle_state");
        idle_on_state[idle_state_count] = index;
        idle_delay[idle_state_count] = whole;
        idle_state_length[idle_state_count] = second;
        idle_state_count++;
      end else if (word == "offset") begin
        token = '0;
        if ($fscanf(file, "%s %d %g", token, index, value) != 3 || index < 0 || index >= COMPARATORS)
          scenario_fatal("garbled offset");
        word = $sformatf("%0s", token);
        if (word != "a" && word != "b") scenario_fatal("garbled offset");
        // the curve keeps its trim slope and moves to the new value at code 32
        if (word == "a") begin
          first = offset_a[index][1];
          for (int j = 0; j < 3; j++) offset_a[index][j] += value - first;
        end else begin
          first = offset_b[index][1];
          for (int j = 0; j < 3; j++) offset_b[index][j] += value - first;
        end
      end else if (word == "phase") begin
        if (phase_count == MAX_PHASES) scenario_fatal("too many phase entries");
        if ($fscanf(file, "%g %d", first, whole) != 2 || whole < 0 || whole >= CODES)
          scenario_fatal("garbled phase");
        if (phase_count > 0 && first < phase_time[phase_count - 1]) scenario_fatal("phase entries out of order");
        phase_time[phase_count] = first;
        phase_code[phase_count] = whole;
        phase_count++;
      end else if (word == "instants") begin
        if ($fscanf(file, "%d", flag) != 1 || flag < 0 || flag > 1) scenario_fatal("garbled instants");
        instants = flag[0];
      end else if (word == "trace") begin
        if ($fscanf(file, "%d", trace_every) != 1 || trace_every < 0) scenario_fatal("garbled trace");
      end else if (word == "stop_after") begin
        if ($fscanf(file, "%d %d", stop_state, stop_words) != 2 || stop_state < 0 || stop_words < 0)
          scenario_fatal("garbled stop_after");
      end else if (word == "stop") begin
        if ($fscanf(file, "%g", stop_time) != 1 || stop_time <= RESET_RELEASE) scenario_fatal("garbled stop");
      end else begin
        scenario_fatal($sformatf("unknown entry %0s", word));
      end
    end
    token = '0;
    if ($fscanf(file, "%s", token) == 1) scenario_fatal($sformatf("extra entry %0s after end", token));
    $fclose(file);
    if (stop_time < 0.0) scenario_fatal("no stop time");
`ifdef GATE_LEVEL
    if (preload_path != "" || idle_state_count > 0 || stop_state >= 0)
      scenario_fatal("preload, idle_state and stop_after read rx_core's internals, which a netlist does not keep");
`endif
  endtask

  // GATE_LEVEL builds the model around the routed netlist, so everything that reads rx_core's
  // internals is left out and a word is logged with its data only
`ifndef GATE_LEVEL
  // same format and rules as the co-simulation preload
  task automatic preload(input string path);
    int file, fields, count;
    logic [7:0]  addr;
    logic [15:0] value;
    file = $fopen(path, "r");
    if (file == 0) $fatal(1, "model preload: cannot open %0s", path);
    count = 0;
    while (!$feof(file)) begin
      fields = $fscanf(file, "%h %h\n", addr, value);
      if (fields == -1) break;
      if (fields != 2) $fatal(1, "model preload: bad line in %0s", path);
      if (dut.u_regs.write_mask(addr) == 16'd0) $fatal(1, "model preload: %02h is not writable", addr);
      dut.u_regs.regfile[addr[5:0]] = value & dut.u_regs.write_mask(addr);
      count++;
    end
    $fclose(file);
    $display("model: %0d registers preloaded", count);
  endtask
`endif

  // reports
  int words_file, events_file, trace_file;
  int failures = 0;
  longint word_count = 0;

  function automatic int decoded_controls();
    int count;
    logic quad0;
    quad0 = pi_sign[0] ^ pi_sign[1];
    count = 0;
    for (int j = 0; j < 32; j++) count += int'(pi_sel[j] ^ quad0);
    return 64 * int'(pi_sign[1]) + 32 * int'(quad0) + count;
  endfunction

  task automatic event_line(input string name, input int value);
    $fwrite(events_file, "E %0d %0s %0d\n", $time, name, value);
  endtask

  task automatic fail(input string name, input string message);
    failures++;
    $display("model: ASSERTION FAILED at %0d ps: %0s: %0s", $time, name, message);
    $fwrite(events_file, "A %0d %0s %0s\n", $time, name, message);
  endtask

`ifdef GATE_LEVEL
  always @(posedge clk_word)
    if (data_valid) $fwrite(words_file, "W %0d %04h\n", $time, data);

`else
  function automatic logic [15:0] bank(input int side, input int field);
    return dut.u_regs.regfile[6'h30 + 6'(8 * side + field)];
  endfunction

  // logged on the edge from the values before it, as the co-simulation wrapper does
  always @(posedge clk_word) begin
    if (data_valid) begin
      $fwrite(words_file, "W %0d %04h", $time, data);
      for (int k = 0; k < 16; k++) $fwrite(words_file, " %0d", $signed(dut.levels[k]));
      for (int k = 0; k < 16; k++) $fwrite(words_file, " %0d", dut.levels_codes[k]);
      $fwrite(words_file, " %0d\n", dut.check_errors);
    end
  end
`endif

  logic locked_watch = 1'b0;

`ifndef GATE_LEVEL
  // word-by-word state: events, trace and assertions
  logic [3:0]  last_state = 4'hf;
  logic        last_link = 1'b0, last_trim_fail = 1'b0, last_timeout = 1'b0;
  logic        last_cdr_settled = 1'b0, last_idle_now = 1'b0;
  logic [15:0] held [64];
  logic [15:0] held_frequency;
  logic        holding = 1'b0;
  logic [15:0] locked_errors;
  logic        waking = 1'b0;
  int          wake_words = 0;
  logic [15:0] wake_banks [16];
  logic        out_of_reset = 1'b0;

  function automatic bit kept(input int addr);
    return (addr >= 6'h10 && addr <= 6'h1e) || (addr >= 6'h20 && addr <= 6'h2e)
        || (addr >= 6'h30 && addr <= 6'h36) || (addr >= 6'h38 && addr <= 6'h3e) || addr == 1;
  endfunction

  always @(posedge clk_word) begin
    #1;
    if (started && rst_n) begin
      word_count++;

      if (dut.seq_state != last_state) event_line("state", int'(dut.seq_state));
      if (link_up != last_link) event_line("link_up", int'(link_up));
      if (trim_fail != last_trim_fail) event_line("trim_fail", int'(trim_fail));
      if (timeout != last_timeout) event_line("timeout", int'(timeout));
      if (dut.cdr_settled != last_cdr_settled) event_line("cdr_settled", int'(dut.cdr_settled));
      if (dut.idle_now != last_idle_now) event_line("idle_sync", int'(dut.idle_now));

      if (trace_every > 0 && word_count % trace_every == 0) begin
        $fwrite(trace_file, "T %0d %0d %0d %0d %0d", $time, dut.seq_state, dut.pi_code,
                wraps * CODES + code, $signed(dut.cdr_frequency));
        for (int side = 0; side < 2; side++)
          for (int field = 0; field < 7; field++) $fwrite(trace_file, " %0d", bank(side, field));
        // trims from the pins, which carry the trial code while its comparator is searched
        for (int i = 0; i < COMPARATORS; i++) $fwrite(trace_file, " %0d", trim_a[6*i +: 6]);
        for (int i = 0; i < COMPARATORS; i++) $fwrite(trace_file, " %0d", trim_b[6*i +: 6]);
        $fwrite(trace_file, "\n");
      end

      // no x or z on any output once out of reset; the reduction stands in for
      // $isunknown, which Icarus 13 reports wrongly on a concatenation
      if (out_of_reset) begin
        if ((^{clk_word, data_valid, cal_en, clk_en_a, clk_en_b, link_up, trim_fail, timeout}) === 1'bx)
          fail("unknown_output", $sformatf("clk_word %b data_valid %b cal_en %b clk_en %b%b link_up %b trim_fail %b timeout %b",
                                           clk_word, data_valid, cal_en, clk_en_a, clk_en_b, link_up, trim_fail, timeout));
        if ((^data) === 1'bx) fail("unknown_output", $sformatf("data is %b", data));
        if ((^reg_rdata) === 1'bx) fail("unknown_output", $sformatf("reg_rdata is %b", reg_rdata));
        if ((^{trim_a, trim_b}) === 1'bx) fail("unknown_output", "a trim is x or z");
        if ((^cal_sel) === 1'bx) fail("unknown_output", $sformatf("cal_sel is %b", cal_sel));
        if ((^{pi_sign, pi_signb, pi_sel, pi_selb}) === 1'bx)
          fail("unknown_output", $sformatf("pi_sign %b pi_signb %b pi_sel %b pi_selb %b", pi_sign, pi_signb, pi_sel, pi_selb));
        if ({pi_signb, pi_selb} !== ~{pi_sign, pi_sel})
          fail("interpolator_controls", $sformatf("pi_signb %b and pi_selb %b are not the complements", pi_signb, pi_selb));
      end
      out_of_reset = 1'b1;

      // trims, weights, dc terms, levels, code and integrator hold through idle
      if (dut.idle_now) begin
        if (!holding) begin
          for (int a = 0; a < 64; a++) held[a] = dut.u_regs.regfile[a];
          held_frequency = dut.cdr_frequency;
          holding = 1'b1;
        end else begin
          for (int a = 0; a < 64; a++)
            if (kept(a) && dut.u_regs.regfile[a] !== held[a])
              fail("idle_hold", $sformatf("register %02h moved from %0d to %0d in idle", a, held[a],
                                          dut.u_regs.regfile[a]));
          if (dut.cdr_frequency !== held_frequency)
            fail("idle_hold", "the CDR integrator moved in idle");
          for (int a = 0; a < 64; a++) held[a] = dut.u_regs.regfile[a];
          held_frequency = dut.cdr_frequency;
        end
      end else begin
        holding = 1'b0;
      end

      // after wake no weight moves before the CDR has settled again
      if (last_idle_now && !dut.idle_now && dut.seq_state >= 3 && !dut.manual) begin
        waking = 1'b1;
        wake_words = 0;
        for (int a = 0; a < 16; a++) wake_banks[a] = dut.u_regs.regfile[6'h30 + 6'(a)];
      end else if (waking) begin
        wake_words++;
        for (int a = 0; a < 16; a++)
          if (dut.u_regs.regfile[6'h30 + 6'(a)] !== wake_banks[a])
            fail("wake_hold", $sformatf("bank register %02h moved before the CDR settled", 8'h30 + a));
        if (dut.cdr_settled || dut.idle_now || wake_words >= int'(dut.u_regs.regfile[6'h0b])) waking = 1'b0;
      end

      // once locked in the run step, lock and the error count hold until idle
      if (locked_watch) begin
        if (!link_up) fail("lock_hold", "link_up fell after lock");
        if (dut.check_errors != locked_errors)
          fail("lock_hold", $sformatf("checker errors went from %0d to %0d after lock", locked_errors,
                                      dut.check_errors));
        locked_errors = dut.check_errors;
        if (!link_up) locked_watch = 1'b0;
      end else if (link_up && dut.seq_state == 5 && !idle && !dut.idle_now) begin
        locked_watch = 1'b1;
        locked_errors = dut.check_errors;
      end

      last_state = dut.seq_state;
      last_link = link_up;
      last_trim_fail = trim_fail;
      last_timeout = timeout;
      last_cdr_settled = dut.cdr_settled;
      last_idle_now = dut.idle_now;
    end
  end
`endif

  task automatic set_idle(input logic value);
    idle = value;
    if (value) locked_watch = 1'b0;
    event_line("idle", int'(value));
  endtask

`ifndef GATE_LEVEL
  task automatic final_registers();
    int file;
    file = $fopen("registers.txt", "w");
    if (file == 0) $fatal(1, "model: cannot open registers.txt");
    $fwrite(file, "trims_a");
    for (int i = 0; i < 15; i++) $fwrite(file, " %0d", dut.u_regs.regfile[6'h10 + 6'(i)]);
    $fwrite(file, "\ntrims_b");
    for (int i = 0; i < 15; i++) $fwrite(file, " %0d", dut.u_regs.regfile[6'h20 + 6'(i)]);
    $fwrite(file, "\nbank_a");
    for (int f = 0; f < 7; f++) $fwrite(file, " %0d", bank(0, f));
    $fwrite(file, "\nbank_b");
    for (int f = 0; f < 7; f++) $fwrite(file, " %0d", bank(1, f));
    $fwrite(file, "\npi_code %0d\nphase %0d\nfrequency %0d\n", dut.pi_code, wraps * CODES + code,
            $signed(dut.cdr_frequency));
    $fwrite(file, "trim_fail_a %0d\ntrim_fail_b %0d\nstep_timeouts %0d\nstate %0d\n", dut.trim_fail_a,
            dut.trim_fail_b, dut.step_timeouts, dut.seq_state);
    $fwrite(file, "check_errors %0d\nlink_up %0d\nwords %0d\nfailures %0d\n", dut.check_errors, link_up,
            word_count, failures);
    $fclose(file);
  endtask

  // The chip's wait in a trim trial: the first sample of the voted word is taken at least a
  // word and nine clk_adc periods after the trims, cal_en or cal_sel last moved at the pins.
  // A's apertures are counted as sub-ADC A is captured, and the oldest sample of a word is the
  // tenth capture back from the edge that loads hold.
  localparam int RING = 64;

  real    capture_instant [RING];
  int     capture_count [RING];
  longint captures = 0;
  longint hold_oldest = -1, word_oldest = -1;
  real    pins_moved = 0.0;
  int     trial_votes = 0;

  function automatic int ones(input logic [14:0] therm);
    int count;
    count = 0;
    for (int j = 0; j < 15; j++) count += int'(therm[j] === 1'b1);
    return count;
  endfunction

  // the controls move only after a clk_word edge (and with the preload), so each edge is
  // compared with the one before
  logic [195:0] pins_before = '0;

  always @(posedge clk_word) begin
    real edge_time;
    edge_time = $realtime;
    #1;
    if ({trim_a, trim_b, cal_en, cal_sel} !== pins_before) pins_moved = edge_time;
    pins_before = {trim_a, trim_b, cal_en, cal_sel};
  end

  always @(negedge clk_adc)
    if (dut.u_capture.running === 1'b1) begin
      capture_instant[captures % RING] = instant_a;
      capture_count[captures % RING] = ones(therm_a);
      captures++;
    end

  always @(posedge clk_adc)
    if (dut.u_capture.running === 1'b1 && dut.u_capture.hold_load === 1'b1) hold_oldest = captures - 10;

  always @(posedge clk_word) begin
    real waited;
    if (started && rst_n && dut.seq_state == 4'd1 && !dut.manual && !dut.idle_now
        && !dut.u_sequencer.between && !dut.u_sequencer.starting && !dut.u_sequencer.timed_out
        && int'(dut.u_sequencer.trial_wait) == dut.u_sequencer.TRIAL_WORDS - 1) begin
      if (word_oldest < 0 || word_oldest + RING <= captures) begin
        fail("trim_wait", "the voted word's samples are not known");
      end else begin
        waited = capture_instant[word_oldest % RING] - pins_moved;
        trial_votes++;
        event_line("trial_vote", int'(waited));
        if (waited < 17.0 * 2.0 * ui)
          fail("trim_wait", $sformatf("the voted word's first sample came %0.1f ps after the trims moved", waited));
      end
    end
    word_oldest = hold_oldest;
    #1;
    // the ring must point at the sample that the codes register holds first
    if (dut.u_capture.codes_valid === 1'b1 && word_oldest >= 0
        && int'(dut.u_capture.codes[0]) != capture_count[word_oldest % RING])
      fail("capture_order", $sformatf("code %0d in the word, %0d in the capture ring", dut.u_capture.codes[0],
                                      capture_count[word_oldest % RING]));
  end
`endif

  // register traffic, idle and phase replay
  initial begin
    wait (started);
    for (int i = 0; i < write_count; i++) begin
      if (write_time[i] > $realtime) #(write_time[i] - $realtime);
      @(negedge clk_word);
      reg_addr = write_addr[i];
      reg_wdata = write_value[i];
      reg_we = 1'b1;
      locked_watch = 1'b0;
      event_line("write", int'({write_addr[i], write_value[i]}));
      @(negedge clk_word);
      reg_we = 1'b0;
    end
  end

  initial begin
    wait (started);
    for (int i = 0; i < idle_count; i++) begin
      if (idle_start[i] > $realtime) #(idle_start[i] - $realtime);
      set_idle(1'b1);
      #(idle_length[i]);
      set_idle(1'b0);
    end
  end

`ifndef GATE_LEVEL
  initial begin
    wait (started);
    @(posedge rst_n);
    for (int i = 0; i < idle_state_count; i++) begin
      wait (dut.seq_state == 4'(idle_on_state[i]) && !dut.idle_now);
      repeat (idle_delay[i]) @(posedge clk_word);
      @(negedge clk_word);
      set_idle(1'b1);
      #(idle_state_length[i]);
      @(negedge clk_word);
      set_idle(1'b0);
    end
    idle_states_done = 1'b1;
  end

  // the preload goes in as the clk_word domain leaves reset, a picosecond after the edge at
  // which the register file takes its reset value for the last time
  initial begin
    wait (started);
    @(posedge dut.word_rst_n);
    #1;
    if (preload_path != "") preload(preload_path);
  end
`endif

  // with instants on: the register's code, the code that rx_core's interpolator registers
  // hold, and the code that times the clock's next edge, each when it changes
`ifndef GATE_LEVEL
  always @(dut.pi_code) if (instants && started) event_line("pi_code", int'(dut.pi_code));
`endif
  always @(pi_sign or pi_sel) if (instants && started && rst_n) event_line("pi_load", decoded_controls());
  always @(code) if (instants && started) event_line("clock_code", code);

  bit finished = 1'b0;

  task automatic finish_run();
    if (finished) return;
    finished = 1'b1;
`ifndef GATE_LEVEL
    final_registers();
`endif
    $fclose(words_file);
    $fclose(events_file);
    $fclose(trace_file);
    $display("model: assertion failures = %0d", failures);
    $display("model: run complete at %0d ps", $time);
    $finish;
  endtask

`ifndef GATE_LEVEL
  // an early end, a number of words into a step once every idle of the list is over
  initial begin
    wait (started);
    @(posedge rst_n);
    if (stop_state >= 0) begin
      wait (idle_states_done);
      wait (dut.seq_state == 4'(stop_state) && !dut.idle_now && !idle);
      repeat (stop_words) @(posedge clk_word);
      #2;
      finish_run();
    end
  end
`endif

  initial begin
    wait (started);
    for (int i = 0; i < phase_count; i++) begin
      if (phase_time[i] > $realtime) #(phase_time[i] - $realtime);
      replay_code = phase_code[i];
      replay = 1'b1;
    end
  end

  initial begin
    string path;
    if (!$value$plusargs("params=%s", path)) $fatal(1, "model: no +params");
    load(path);
    if (!$value$plusargs("scenario=%s", path)) $fatal(1, "model: no +scenario");
    read_scenario(path);
    start(ppm);
    seed(0, longint'(noise_seed) * 2);
    seed(1, longint'(noise_seed) * 2 + 1);
    seed(2, longint'(jitter_seed) * 2);
    seed(3, longint'(jitter_seed) * 2 + 1);

    words_file = $fopen("words.txt", "w");
    events_file = $fopen("events.txt", "w");
    trace_file = $fopen("trace.txt", "w");
    if (words_file == 0 || events_file == 0 || trace_file == 0) $fatal(1, "model: cannot open the reports");
    $display("model: corner %0s, %0.3f ppm, noise %0d, jitter %0d", corner, ppm, noise_on, jitter_on);
    started = 1'b1;

    #(RESET_ASSERT) rst_n = 1'b0;
    #(RESET_RELEASE - RESET_ASSERT) rst_n = 1'b1;
    event_line("reset", 1);

    #(stop_time - $realtime);
    finish_run();
  end

endmodule
