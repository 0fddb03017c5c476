`timescale 1ps/1ps

module regs (
  input  logic              clk_word,
  input  logic              rst_n,
  input  logic [7:0]        reg_addr,
  input  logic [15:0]       reg_wdata,
  input  logic              reg_we,
  output logic [15:0]       reg_rdata,

  input  logic              link_up,
  input  logic              trim_fail,
  input  logic              timeout,
  input  logic              idle,
  input  logic [15:0]       check_errors,
  input  logic [3:0]        seq_state,
  input  logic [3:0]        step_timeouts,
  input  logic              cdr_settled,
  input  logic              lms_settled,
  input  logic [14:0]       trim_fail_a,
  input  logic [14:0]       trim_fail_b,
  input  logic [15:0]       cdr_frequency,
  input  logic [7:0]        cal_word_a,
  input  logic [7:0]        cal_word_b,

  input  logic              trim_we_a,
  input  logic              trim_we_b,
  input  logic [3:0]        trim_index,
  input  logic [5:0]        trim_value_a,
  input  logic [5:0]        trim_value_b,
  input  logic              phase_up,
  input  logic              phase_down,
  input  logic [1:0][6:0]   bank_raise,
  input  logic [1:0][6:0]   bank_lower,

  output logic              manual,
  output logic              cal_en,
  output logic              clk_en_a,
  output logic              clk_en_b,
  output logic              check_enable,
  output logic              check_clear,
  output logic [14:0]       cal_sel,
  output logic [6:0]        pi_code,
  output logic [89:0]       trim_a,
  output logic [89:0]       trim_b,
  output logic [3:0][6:0]   taps_a,
  output logic [3:0][6:0]   taps_b,
  output logic [7:0]        dfe_a,
  output logic [7:0]        dfe_b,
  output logic [7:0]        dc_a,
  output logic [7:0]        dc_b,
  output logic [7:0]        level_a,
  output logic [7:0]        level_b,
  output logic [3:0]        kp_shift,
  output logic [3:0]        ki_shift,
  output logic [7:0]        lock_offset,
  output logic [7:0]        cdr_threshold,
  output logic [3:0]        cdr_window,
  output logic [3:0][3:0]   lms_shift,
  output logic [3:0]        lms_rate,
  output logic [6:0]        lms_mask,
  output logic [3:0]        lms_window,
  output logic [3:0][15:0]  step_limits
);

  localparam logic [7:0] CONTROL     = 8'h00;
  localparam logic [7:0] PI_CODE     = 8'h01;
  localparam logic [7:0] STATUS      = 8'h02;
  localparam logic [7:0] ERRORS      = 8'h03;
  localparam logic [7:0] CAL_SEL     = 8'h04;
  localparam logic [7:0] CDR_GAIN    = 8'h05;
  localparam logic [7:0] CDR_OFFSET  = 8'h06;
  localparam logic [7:0] CDR_LOCK    = 8'h07;
  localparam logic [7:0] LMS_STEP    = 8'h08;
  localparam logic [7:0] LMS_CONTROL = 8'h09;
  localparam logic [7:0] LIMITS      = 8'h0a;
  localparam logic [7:0] TRIM_A      = 8'h10;
  localparam logic [7:0] TRIM_B      = 8'h20;
  localparam logic [7:0] BANK_A      = 8'h30;
  localparam logic [7:0] BANK_B      = 8'h38;
  localparam logic [7:0] SEQUENCE    = 8'h40;
  localparam logic [7:0] FAIL_A      = 8'h41;
  localparam logic [7:0] FAIL_B      = 8'h42;
  localparam logic [7:0] FREQUENCY   = 8'h43;
  localparam logic [7:0] CAL_WORD    = 8'h44;

  // bank registers in address order: wpre w1 w2 w3 dfe dc level
  function automatic logic [15:0] write_mask(input logic [7:0] addr);
    if (addr == CONTROL)                               return 16'h003f;
    if (addr == PI_CODE)                               return 16'h007f;
    if (addr == CAL_SEL)                               return 16'h7fff;
    if (addr == CDR_GAIN)                              return 16'h00ff;
    if (addr == CDR_OFFSET)                            return 16'h00ff;
    if (addr == CDR_LOCK)                              return 16'h0fff;
    if (addr == LMS_STEP)                              return 16'hffff;
    if (addr == LMS_CONTROL)                           return 16'h7fff;
    if (addr >= LIMITS && addr < LIMITS + 8'd4)        return 16'hffff;
    if (addr >= TRIM_A && addr < TRIM_A + 8'd15)       return 16'h003f;
    if (addr >= TRIM_B && addr < TRIM_B + 8'd15)       return 16'h003f;
    if (addr >= BANK_A && addr < BANK_A + 8'd4)        return 16'h007f;
    if (addr >= BANK_A + 8'd4 && addr < BANK_A + 8'd7) return 16'h00ff;
    if (addr >= BANK_B && addr < BANK_B + 8'd4)        return 16'h007f;
    if (addr >= BANK_B + 8'd4 && addr < BANK_B + 8'd7) return 16'h00ff;
    return 16'h0000;
  endfunction

  function automatic logic [15:0] reset_value(input logic [7:0] addr);
    if (addr == CONTROL)                            return 16'h0008;
    if (addr == CDR_GAIN)                           return 16'h002a;
    if (addr == CDR_LOCK)                           return 16'h0820;
    if (addr == LMS_STEP)                           return 16'h7777;
    if (addr == LMS_CONTROL)                        return 16'h7f81;
    if (addr == LIMITS)                             return 16'd2500;
    if (addr == LIMITS + 8'd1)                      return 16'd5000;
    if (addr == LIMITS + 8'd2)                      return 16'd30000;
    if (addr == LIMITS + 8'd3)                      return 16'd500;
    if (addr >= TRIM_A && addr < TRIM_A + 8'd15)    return 16'd32;
    if (addr >= TRIM_B && addr < TRIM_B + 8'd15)    return 16'd32;
    if (addr == BANK_A + 8'd6 || addr == BANK_B + 8'd6) return 16'd96;
    return 16'h0000;
  endfunction

  // one step of an adapted bank register, held at the ends of its field
  function automatic logic [15:0] nudge(input logic [15:0] value, input int field,
                                        input logic raise, input logic lower);
    logic [7:0] low, high, next;
    if (field < 4) begin
      low  = 8'h40;
      high = 8'h3f;
    end else if (field < 6) begin
      low  = 8'h80;
      high = 8'h7f;
    end else begin
      low  = 8'h00;
      high = 8'hff;
    end
    next = value[7:0];
    if (raise && !lower && value[7:0] != high)
      next = (field < 4) ? {1'b0, 7'(value[6:0] + 7'd1)} : value[7:0] + 8'd1;
    else if (lower && !raise && value[7:0] != low)
      next = (field < 4) ? {1'b0, 7'(value[6:0] - 7'd1)} : value[7:0] - 8'd1;
    return {8'd0, next};
  endfunction

  // The co-simulation wrapper writes regfile by hierarchical reference just after
  // reset. This block is a plain always because always_ff allows no second writer.
  // A write from the port wins over a loop update of the same register.
  logic [15:0] regfile [64];

  always @(posedge clk_word or negedge rst_n)
    if (!rst_n) begin
      for (int a = 0; a < 64; a++)
        regfile[a] <= reset_value(8'(a));
    end else begin
      if (trim_we_a)
        regfile[TRIM_A[5:0] + 6'(trim_index)] <= {10'd0, trim_value_a};
      if (trim_we_b)
        regfile[TRIM_B[5:0] + 6'(trim_index)] <= {10'd0, trim_value_b};

      if (phase_up && !phase_down)
        regfile[PI_CODE[5:0]] <= {9'd0, 7'(regfile[PI_CODE[5:0]][6:0] + 7'd1)};
      else if (phase_down && !phase_up)
        regfile[PI_CODE[5:0]] <= {9'd0, 7'(regfile[PI_CODE[5:0]][6:0] - 7'd1)};

      for (int f = 0; f < 7; f++) begin
        if (bank_raise[0][f] || bank_lower[0][f])
          regfile[BANK_A[5:0] + f] <= nudge(regfile[BANK_A[5:0] + f], f, bank_raise[0][f], bank_lower[0][f]);
        if (bank_raise[1][f] || bank_lower[1][f])
          regfile[BANK_B[5:0] + f] <= nudge(regfile[BANK_B[5:0] + f], f, bank_raise[1][f], bank_lower[1][f]);
      end

      if (reg_we && reg_addr < 8'd64)
        regfile[reg_addr[5:0]] <= reg_wdata & write_mask(reg_addr);
    end

  // control
  assign cal_en       = regfile[CONTROL[5:0]][0];
  assign clk_en_a     = regfile[CONTROL[5:0]][1];
  assign clk_en_b     = regfile[CONTROL[5:0]][2];
  assign check_enable = regfile[CONTROL[5:0]][3];
  assign check_clear  = regfile[CONTROL[5:0]][4];
  assign manual       = regfile[CONTROL[5:0]][5];
  assign pi_code      = regfile[PI_CODE[5:0]][6:0];
  assign cal_sel      = regfile[CAL_SEL[5:0]][14:0];

  // loop settings
  assign kp_shift      = regfile[CDR_GAIN[5:0]][3:0];
  assign ki_shift      = regfile[CDR_GAIN[5:0]][7:4];
  assign lock_offset   = regfile[CDR_OFFSET[5:0]][7:0];
  assign cdr_threshold = regfile[CDR_LOCK[5:0]][7:0];
  assign cdr_window    = regfile[CDR_LOCK[5:0]][11:8];
  assign lms_shift     = regfile[LMS_STEP[5:0]];
  assign lms_rate      = regfile[LMS_CONTROL[5:0]][3:0];
  assign lms_window    = regfile[LMS_CONTROL[5:0]][7:4];
  assign lms_mask      = regfile[LMS_CONTROL[5:0]][14:8];

  for (genvar s = 0; s < 4; s++) begin : g_limit
    assign step_limits[s] = regfile[LIMITS + s];
  end

  // trims and banks
  for (genvar i = 0; i < 15; i++) begin : g_trim
    assign trim_a[6*i +: 6] = regfile[TRIM_A + i][5:0];
    assign trim_b[6*i +: 6] = regfile[TRIM_B + i][5:0];
  end

  for (genvar j = 0; j < 4; j++) begin : g_tap
    assign taps_a[j] = regfile[BANK_A + j][6:0];
    assign taps_b[j] = regfile[BANK_B + j][6:0];
  end

  assign dfe_a   = regfile[BANK_A + 4][7:0];
  assign dc_a    = regfile[BANK_A + 5][7:0];
  assign level_a = regfile[BANK_A + 6][7:0];
  assign dfe_b   = regfile[BANK_B + 4][7:0];
  assign dc_b    = regfile[BANK_B + 5][7:0];
  assign level_b = regfile[BANK_B + 6][7:0];

  // read port
  always_ff @(posedge clk_word or negedge rst_n)
    if (!rst_n)
      reg_rdata <= '0;
    else if (reg_addr == STATUS)
      reg_rdata <= {12'd0, idle, timeout, trim_fail, link_up};
    else if (reg_addr == ERRORS)
      reg_rdata <= check_errors;
    else if (reg_addr < 8'd64)
      reg_rdata <= regfile[reg_addr[5:0]];
    else if (reg_addr == SEQUENCE)
      reg_rdata <= {6'd0, lms_settled, cdr_settled, step_timeouts, seq_state};
    else if (reg_addr == FAIL_A)
      reg_rdata <= {1'b0, trim_fail_a};
    else if (reg_addr == FAIL_B)
      reg_rdata <= {1'b0, trim_fail_b};
    else if (reg_addr == FREQUENCY)
      reg_rdata <= cdr_frequency;
    else if (reg_addr == CAL_WORD)
      reg_rdata <= {cal_word_b, cal_word_a};
    else
      reg_rdata <= '0;

endmodule
