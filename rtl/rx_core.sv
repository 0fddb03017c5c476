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
  output logic [1:0]   pi_quad,
  output logic [31:0]  pi_therm,
  output logic         clk_en_a,
  output logic         clk_en_b,
  output logic         link_up,
  output logic         trim_fail,
  output logic         timeout
);

  // capture and demux
  logic [15:0][3:0] codes;
  logic             codes_valid;

  adc_capture u_capture (
    .clk_adc     (clk_adc),
    .rst_n       (rst_n),
    .therm_a     (therm_a),
    .therm_b     (therm_b),
    .clk_word    (clk_word),
    .codes       (codes),
    .codes_valid (codes_valid)
  );

  // idle request
  logic [1:0] idle_sync;

  always_ff @(posedge clk_word or negedge rst_n)
    if (!rst_n) idle_sync <= '0;
    else        idle_sync <= {idle_sync[0], idle};

  // registers
  logic             check_enable, check_clear;
  logic [6:0]       pi_code;
  logic [3:0][6:0]  taps_a, taps_b;
  logic [7:0]       dfe_a, dfe_b, dc_a, dc_b;
  logic [15:0]      check_errors;
  logic             check_locked;

  regs u_regs (
    .clk_word     (clk_word),
    .rst_n        (rst_n),
    .reg_addr     (reg_addr),
    .reg_wdata    (reg_wdata),
    .reg_we       (reg_we),
    .reg_rdata    (reg_rdata),
    .link_up      (link_up),
    .trim_fail    (trim_fail),
    .timeout      (timeout),
    .idle         (idle_sync[1]),
    .check_errors (check_errors),
    .cal_en       (cal_en),
    .clk_en_a     (clk_en_a),
    .clk_en_b     (clk_en_b),
    .check_enable (check_enable),
    .check_clear  (check_clear),
    .pi_code      (pi_code),
    .trim_a       (trim_a),
    .trim_b       (trim_b),
    .taps_a       (taps_a),
    .taps_b       (taps_b),
    .dfe_a        (dfe_a),
    .dfe_b        (dfe_b),
    .dc_a         (dc_a),
    .dc_b         (dc_b)
  );

  // equaliser
  logic [15:0][13:0] sums;
  logic [15:0][3:0]  sums_codes;
  logic              sums_valid;
  logic [15:0][15:0] levels;
  logic [15:0][3:0]  levels_codes;

  ffe u_ffe (
    .clk_word    (clk_word),
    .rst_n       (rst_n),
    .codes       (codes),
    .codes_valid (codes_valid),
    .taps_a      (taps_a),
    .taps_b      (taps_b),
    .sums        (sums),
    .sums_codes  (sums_codes),
    .sums_valid  (sums_valid)
  );

  dfe u_dfe (
    .clk_word        (clk_word),
    .rst_n           (rst_n),
    .sums            (sums),
    .sums_codes      (sums_codes),
    .sums_valid      (sums_valid),
    .tap_a           (dfe_a),
    .tap_b           (dfe_b),
    .offset_a        (dc_a),
    .offset_b        (dc_b),
    .decisions       (data),
    .levels          (levels),
    .levels_codes    (levels_codes),
    .decisions_valid (data_valid)
  );

  // checker
  prbs7_check u_check (
    .clk_word   (clk_word),
    .rst_n      (rst_n),
    .enable     (check_enable),
    .clear      (check_clear),
    .data       (data),
    .data_valid (data_valid),
    .errors     (check_errors),
    .locked     (check_locked)
  );

  // status
  assign link_up   = check_locked;
  assign trim_fail = 1'b0;
  assign timeout   = 1'b0;

  // interpolator control
  always_ff @(posedge clk_word or negedge rst_n)
    if (!rst_n) begin
      pi_quad  <= '0;
      pi_therm <= '0;
    end else begin
      pi_quad <= pi_code[6:5];
      for (int j = 0; j < 32; j++)
        pi_therm[j] <= (5'(j) < pi_code[4:0]);
    end

endmodule
