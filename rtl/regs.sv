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

  output logic              cal_en,
  output logic              clk_en_a,
  output logic              clk_en_b,
  output logic              check_enable,
  output logic              check_clear,
  output logic [6:0]        pi_code,
  output logic [89:0]       trim_a,
  output logic [89:0]       trim_b,
  output logic [3:0][6:0]   taps_a,
  output logic [3:0][6:0]   taps_b,
  output logic [7:0]        dfe_a,
  output logic [7:0]        dfe_b,
  output logic [7:0]        dc_a,
  output logic [7:0]        dc_b
);

  localparam logic [7:0] CONTROL = 8'h00;
  localparam logic [7:0] PI_CODE = 8'h01;
  localparam logic [7:0] STATUS  = 8'h02;
  localparam logic [7:0] ERRORS  = 8'h03;
  localparam logic [7:0] TRIM_A  = 8'h10;
  localparam logic [7:0] TRIM_B  = 8'h20;
  localparam logic [7:0] BANK_A  = 8'h30;
  localparam logic [7:0] BANK_B  = 8'h38;

  // bank registers in address order: wpre w1 w2 w3 dfe dc
  function automatic logic [15:0] write_mask(input logic [7:0] addr);
    if (addr == CONTROL)                            return 16'h001f;
    if (addr == PI_CODE)                            return 16'h007f;
    if (addr >= TRIM_A && addr < TRIM_A + 8'd15)    return 16'h003f;
    if (addr >= TRIM_B && addr < TRIM_B + 8'd15)    return 16'h003f;
    if (addr >= BANK_A && addr < BANK_A + 8'd4)     return 16'h007f;
    if (addr >= BANK_A + 8'd4 && addr < BANK_A + 8'd6) return 16'h00ff;
    if (addr >= BANK_B && addr < BANK_B + 8'd4)     return 16'h007f;
    if (addr >= BANK_B + 8'd4 && addr < BANK_B + 8'd6) return 16'h00ff;
    return 16'h0000;
  endfunction

  function automatic logic [15:0] reset_value(input logic [7:0] addr);
    if (addr == CONTROL)                            return 16'h0008;
    if (addr >= TRIM_A && addr < TRIM_A + 8'd15)    return 16'd32;
    if (addr >= TRIM_B && addr < TRIM_B + 8'd15)    return 16'd32;
    return 16'h0000;
  endfunction

  // The co-simulation wrapper writes regfile by hierarchical reference just after
  // reset. This block is a plain always because always_ff allows no second writer.
  logic [15:0] regfile [64];

  always @(posedge clk_word or negedge rst_n)
    if (!rst_n) begin
      for (int a = 0; a < 64; a++)
        regfile[a] <= reset_value(8'(a));
    end else if (reg_we && reg_addr < 8'd64) begin
      regfile[reg_addr[5:0]] <= reg_wdata & write_mask(reg_addr);
    end

  // control
  assign cal_en       = regfile[CONTROL[5:0]][0];
  assign clk_en_a     = regfile[CONTROL[5:0]][1];
  assign clk_en_b     = regfile[CONTROL[5:0]][2];
  assign check_enable = regfile[CONTROL[5:0]][3];
  assign check_clear  = regfile[CONTROL[5:0]][4];
  assign pi_code      = regfile[PI_CODE[5:0]][6:0];

  // trims and banks
  for (genvar i = 0; i < 15; i++) begin : g_trim
    assign trim_a[6*i +: 6] = regfile[TRIM_A + i][5:0];
    assign trim_b[6*i +: 6] = regfile[TRIM_B + i][5:0];
  end

  for (genvar j = 0; j < 4; j++) begin : g_tap
    assign taps_a[j] = regfile[BANK_A + j][6:0];
    assign taps_b[j] = regfile[BANK_B + j][6:0];
  end

  assign dfe_a = regfile[BANK_A + 4][7:0];
  assign dc_a  = regfile[BANK_A + 5][7:0];
  assign dfe_b = regfile[BANK_B + 4][7:0];
  assign dc_b  = regfile[BANK_B + 5][7:0];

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
    else
      reg_rdata <= '0;

endmodule
