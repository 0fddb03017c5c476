`timescale 1ps/1ps

module rx_core (
  input  logic         clk_adc,
  input  logic         rst_n,
  input  logic [14:0]  therm_a,
  input  logic [14:0]  therm_b,
  input  logic         idle,
  input  logic [7:0]   reg_addr,
  input  logic [15:0]  reg_wdata,
  input  logic         reg_we,
  output logic         clk_word,
  output logic [15:0]  data,
  output logic         data_valid,
  output logic [15:0]  reg_rdata,
  output logic [89:0]  trim_a,
  output logic [89:0]  trim_b,
  output logic         cal_en,
  output logic [14:0]  cal_sel,
  output logic [1:0]   pi_sign,
  output logic [1:0]   pi_signb,
  output logic [31:0]  pi_sel,
  output logic [31:0]  pi_selb,
  output logic         clk_en_a,
  output logic         clk_en_b,
  output logic         link_up,
  output logic         trim_fail,
  output logic         timeout
);

  // Reset is asserted at once and released through two flip-flops of each domain's clock.
  // adc_rst_n may take up to RELEASE_CYCLES clk_adc cycles to reach its registers, so the
  // divider starts that many cycles after it and the datapath waits for the word domain.
  localparam int RELEASE_CYCLES = 8;

  logic [RELEASE_CYCLES+1:0] adc_release;
  logic                      adc_rst_n, divide;

  always_ff @(posedge clk_adc or negedge rst_n)
    if (!rst_n) adc_release <= '0;
    else        adc_release <= {adc_release[RELEASE_CYCLES:0], 1'b1};

  assign adc_rst_n = adc_release[1];
  assign divide    = adc_release[RELEASE_CYCLES+1];

  // word_ready follows the synchroniser a word later. The run enable takes it, not word_rst_n,
  // so that it does not hang on the reset tree of the clk_word domain (a twin of the last
  // flip-flop is merged with it in synthesis)
  logic [1:0] word_release;
  logic       word_rst_n, word_ready;

  always_ff @(posedge clk_word or negedge rst_n)
    if (!rst_n) begin
      word_release <= '0;
      word_ready   <= 1'b0;
    end else begin
      word_release <= {word_release[0], 1'b1};
      word_ready   <= word_release[1];
    end

  assign word_rst_n = word_release[1];

  // idle request
  logic [1:0] idle_sync;
  logic       idle_now, run, run_next;

  always_ff @(posedge clk_word or negedge word_rst_n)
    if (!word_rst_n) idle_sync <= '0;
    else             idle_sync <= {idle_sync[0], idle};

  assign idle_now = idle_sync[1];
  assign run      = !idle_now;
  assign run_next = word_ready && !idle_sync[0];

  // capture and demux
  logic [15:0][3:0] codes;
  logic             codes_valid;
  logic [3:0]       word_load;
  logic [7:0]       cal_word_a, cal_word_b;

  adc_capture u_capture (
    .clk_adc     (clk_adc),
    .adc_rst_n   (adc_rst_n),
    .word_rst_n  (word_rst_n),
    .divide      (divide),
    .therm_a     (therm_a),
    .therm_b     (therm_b),
    .run         (run),
    .run_next    (run_next),
    .cal_sel     (cal_sel),
    .clk_word    (clk_word),
    .word_load   (word_load),
    .codes       (codes),
    .codes_valid (codes_valid),
    .cal_word_a  (cal_word_a),
    .cal_word_b  (cal_word_b)
  );

  // registers
  logic             manual, check_enable, check_clear;
  logic             manual_cal_en, manual_clk_en_a, manual_clk_en_b;
  logic [14:0]      manual_cal_sel;
  logic [6:0]       pi_code;
  logic [3:0][6:0]  taps_a, taps_b;
  logic [7:0]       dfe_a, dfe_b, dc_a, dc_b, level_a, level_b;
  logic [15:0]      check_errors;
  logic             check_locked;
  logic [3:0]       kp_shift, ki_shift, cdr_window, lms_rate, lms_window;
  logic [7:0]       lock_offset, cdr_threshold;
  logic [3:0][3:0]  lms_shift;
  logic [6:0]       lms_mask;
  logic [3:0][15:0] step_limits;

  logic [3:0]       seq_state, step_timeouts;
  logic             cdr_settled, lms_settled;
  logic [14:0]      trim_fail_a, trim_fail_b;
  logic [15:0]      cdr_frequency;
  logic             trim_we_a, trim_we_b;
  logic [3:0]       trim_index;
  logic [5:0]       trim_value_a, trim_value_b;
  logic             phase_up, phase_down;
  logic [1:0][6:0]  bank_raise, bank_lower;

  logic [89:0] stored_trim_a, stored_trim_b;

  regs u_regs (
    .clk_word      (clk_word),
    .rst_n         (word_rst_n),
    .reg_addr      (reg_addr),
    .reg_wdata     (reg_wdata),
    .reg_we        (reg_we),
    .reg_rdata     (reg_rdata),
    .link_up       (link_up),
    .trim_fail     (trim_fail),
    .timeout       (timeout),
    .idle          (idle_now),
    .check_errors  (check_errors),
    .seq_state     (seq_state),
    .step_timeouts (step_timeouts),
    .cdr_settled   (cdr_settled),
    .lms_settled   (lms_settled),
    .trim_fail_a   (trim_fail_a),
    .trim_fail_b   (trim_fail_b),
    .cdr_frequency (cdr_frequency),
    .cal_word_a    (cal_word_a),
    .cal_word_b    (cal_word_b),
    .trim_we_a     (trim_we_a),
    .trim_we_b     (trim_we_b),
    .trim_index    (trim_index),
    .trim_value_a  (trim_value_a),
    .trim_value_b  (trim_value_b),
    .phase_up      (phase_up),
    .phase_down    (phase_down),
    .bank_raise    (bank_raise),
    .bank_lower    (bank_lower),
    .manual        (manual),
    .cal_en        (manual_cal_en),
    .clk_en_a      (manual_clk_en_a),
    .clk_en_b      (manual_clk_en_b),
    .check_enable  (check_enable),
    .check_clear   (check_clear),
    .cal_sel       (manual_cal_sel),
    .pi_code       (pi_code),
    .trim_a        (stored_trim_a),
    .trim_b        (stored_trim_b),
    .taps_a        (taps_a),
    .taps_b        (taps_b),
    .dfe_a         (dfe_a),
    .dfe_b         (dfe_b),
    .dc_a          (dc_a),
    .dc_b          (dc_b),
    .level_a       (level_a),
    .level_b       (level_b),
    .kp_shift      (kp_shift),
    .ki_shift      (ki_shift),
    .lock_offset   (lock_offset),
    .cdr_threshold (cdr_threshold),
    .cdr_window    (cdr_window),
    .lms_shift     (lms_shift),
    .lms_rate      (lms_rate),
    .lms_mask      (lms_mask),
    .lms_window    (lms_window),
    .step_limits   (step_limits)
  );

  // bring-up
  logic        seq_cal_en, seq_clocks_on, cdr_enable, lms_enable, seq_check_clear;
  logic [14:0] seq_cal_sel;
  logic        trial_a, trial_b;
  logic [3:0]  trial_index;
  logic [5:0]  trial_code_a, trial_code_b;

  sequencer u_sequencer (
    .clk_word      (clk_word),
    .rst_n         (word_rst_n),
    .manual        (manual),
    .idle          (idle_now),
    .cal_word_a    (cal_word_a),
    .cal_word_b    (cal_word_b),
    .cdr_settled   (cdr_settled),
    .lms_settled   (lms_settled),
    .check_locked  (check_locked),
    .step_limits   (step_limits),
    .state         (seq_state),
    .cal_en        (seq_cal_en),
    .cal_sel       (seq_cal_sel),
    .clocks_on     (seq_clocks_on),
    .cdr_enable    (cdr_enable),
    .lms_enable    (lms_enable),
    .check_clear   (seq_check_clear),
    .trim_we_a     (trim_we_a),
    .trim_we_b     (trim_we_b),
    .trim_index    (trim_index),
    .trim_value_a  (trim_value_a),
    .trim_value_b  (trim_value_b),
    .trial_a       (trial_a),
    .trial_b       (trial_b),
    .trial_index   (trial_index),
    .trial_code_a  (trial_code_a),
    .trial_code_b  (trial_code_b),
    .trim_fail_a   (trim_fail_a),
    .trim_fail_b   (trim_fail_b),
    .step_timeouts (step_timeouts)
  );

  for (genvar i = 0; i < 15; i++) begin : g_trim
    assign trim_a[6*i +: 6] = (trial_a && trial_index == 4'(i)) ? trial_code_a : stored_trim_a[6*i +: 6];
    assign trim_b[6*i +: 6] = (trial_b && trial_index == 4'(i)) ? trial_code_b : stored_trim_b[6*i +: 6];
  end

  // in manual mode the control register drives the front end, and idle gates
  // the sub-adc clocks in both modes
  assign cal_en   = manual ? manual_cal_en : seq_cal_en;
  assign cal_sel  = manual ? manual_cal_sel : seq_cal_sel;
  assign clk_en_a = run && (manual ? manual_clk_en_a : seq_clocks_on);
  assign clk_en_b = run && (manual ? manual_clk_en_b : seq_clocks_on);

  // equaliser
  logic [15:0][13:0] sums;
  logic [15:0][3:0]  sums_codes;
  logic              sums_valid;
  logic [15:0][15:0] levels;
  logic [15:0][3:0]  levels_codes;

  ffe u_ffe (
    .clk_word    (clk_word),
    .rst_n       (word_rst_n),
    .codes       (codes),
    .codes_valid (codes_valid),
    .run         (run),
    .taps_a      (taps_a),
    .taps_b      (taps_b),
    .sums        (sums),
    .sums_codes  (sums_codes),
    .sums_valid  (sums_valid)
  );

  dfe u_dfe (
    .clk_word        (clk_word),
    .rst_n           (word_rst_n),
    .sums            (sums),
    .sums_codes      (sums_codes),
    .sums_valid      (sums_valid),
    .run             (run),
    .tap_a           (dfe_a),
    .tap_b           (dfe_b),
    .offset_a        (dc_a),
    .offset_b        (dc_b),
    .decisions       (data),
    .levels          (levels),
    .levels_codes    (levels_codes),
    .decisions_valid (data_valid)
  );

  // adaptation
  lms u_lms (
    .clk_word  (clk_word),
    .rst_n     (word_rst_n),
    .enable    (lms_enable),
    .decisions (data),
    .levels    (levels),
    .codes     (levels_codes),
    .valid     (data_valid),
    .level_a   (level_a),
    .level_b   (level_b),
    .shifts    (lms_shift),
    .rate      (lms_rate),
    .mask      (lms_mask),
    .window    (lms_window),
    .raise     (bank_raise),
    .lower     (bank_lower),
    .settled   (lms_settled)
  );

  cdr u_cdr (
    .clk_word   (clk_word),
    .rst_n      (word_rst_n),
    .enable     (cdr_enable),
    .decisions  (data),
    .codes      (levels_codes),
    .valid      (data_valid),
    .kp_shift   (kp_shift),
    .ki_shift   (ki_shift),
    .lock_offset(lock_offset),
    .threshold  (cdr_threshold),
    .window     (cdr_window),
    .phase_up   (phase_up),
    .phase_down (phase_down),
    .frequency  (cdr_frequency),
    .settled    (cdr_settled)
  );

  // checker; idle releases lock, and the checker primes itself again on wake
  prbs7_check u_check (
    .clk_word   (clk_word),
    .rst_n      (word_rst_n),
    .enable     (check_enable && run),
    .clear      (check_clear || seq_check_clear),
    .data       (data),
    .data_valid (data_valid),
    .errors     (check_errors),
    .locked     (check_locked)
  );

  // status
  assign link_up   = check_locked;
  assign trim_fail = |{trim_fail_a, trim_fail_b};
  assign timeout   = |step_timeouts;

  // interpolator control
  // Phase a takes -i in quadrants 1 and 2 and phase b -q in 2 and 3. A cell sits on phase b
  // while its thermometer bit differs from pi_code[5], so one cell moves at a quadrant boundary.
  // Every bit is loaded on the clk_adc edge of the next rising clk_word edge, the edge that the
  // crossing's whole word is checked against.
  // Each copy of the word load enables eight cells, the first also the signs.
  always_ff @(posedge clk_adc or negedge adc_rst_n)
    if (!adc_rst_n) begin
      pi_sign  <= '0;
      pi_signb <= '1;
    end else if (word_load[0]) begin
      pi_sign  <= {pi_code[6], pi_code[6] ^ pi_code[5]};
      pi_signb <= ~{pi_code[6], pi_code[6] ^ pi_code[5]};
    end

  for (genvar j = 0; j < 32; j++) begin : g_cell
    always_ff @(posedge clk_adc or negedge adc_rst_n)
      if (!adc_rst_n) begin
        pi_sel[j]  <= 1'b0;
        pi_selb[j] <= 1'b1;
      end else if (word_load[j / 8]) begin
        pi_sel[j]  <= (5'(j) < pi_code[4:0]) ^ pi_code[5];
        pi_selb[j] <= (5'(j) >= pi_code[4:0]) ^ pi_code[5];
      end
  end

endmodule
