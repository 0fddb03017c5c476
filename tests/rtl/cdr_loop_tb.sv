`timescale 1ps/1ps

// Two rx_cores on one clock and one stream, in the CDR acquire step with a proportional gain
// of a whole code a vote. The stream repeats ++-- at +-90 mV, on which the Mueller-Muller
// detector reads zero. One sample moved 40 mV, in both, gives a vote up that leaves the
// fraction a step short of a code. +sample=N then moves sample N of the twin alone, and the
// twin's interpolator outputs part from the other's at the end of the loop.
module cdr_loop_tb;

  localparam int HALF = 125;
  localparam int PRIME = 1200;

  logic         clk_adc = 1'b0;
  logic         rst_n = 1'b1;
  logic [14:0]  therm_a = '0, therm_b = '0, twin_a = '0, twin_b = '0;
  logic [7:0]   reg_addr = '0;
  logic [15:0]  reg_wdata = '0;
  logic         reg_we = 1'b0;

  logic         clk_word, twin_word;
  logic [1:0]   pi_sign, twin_sign, pi_signb, twin_signb;
  logic [31:0]  pi_sel, twin_sel, pi_selb, twin_selb;
  logic [89:0]  trim_a, trim_b, twin_trim_a, twin_trim_b;
  logic [15:0]  data, twin_data, reg_rdata, twin_rdata;
  logic [14:0]  cal_sel, twin_cal_sel;
  logic         data_valid, cal_en, clk_en_a, clk_en_b, link_up, trim_fail, timeout;
  logic         twin_valid, twin_cal_en, twin_en_a, twin_en_b, twin_link, twin_fail, twin_timeout;

  rx_core dut (
    .clk_adc(clk_adc), .rst_n(rst_n), .therm_a(therm_a), .therm_b(therm_b), .idle(1'b0),
    .reg_addr(reg_addr), .reg_wdata(reg_wdata), .reg_we(reg_we), .clk_word(clk_word), .data(data),
    .data_valid(data_valid), .reg_rdata(reg_rdata), .trim_a(trim_a), .trim_b(trim_b), .cal_en(cal_en),
    .cal_sel(cal_sel), .pi_sign(pi_sign), .pi_signb(pi_signb), .pi_sel(pi_sel), .pi_selb(pi_selb),
    .clk_en_a(clk_en_a), .clk_en_b(clk_en_b), .link_up(link_up), .trim_fail(trim_fail), .timeout(timeout)
  );

  rx_core twin (
    .clk_adc(clk_adc), .rst_n(rst_n), .therm_a(twin_a), .therm_b(twin_b), .idle(1'b0),
    .reg_addr(reg_addr), .reg_wdata(reg_wdata), .reg_we(reg_we), .clk_word(twin_word), .data(twin_data),
    .data_valid(twin_valid), .reg_rdata(twin_rdata), .trim_a(twin_trim_a), .trim_b(twin_trim_b),
    .cal_en(twin_cal_en), .cal_sel(twin_cal_sel), .pi_sign(twin_sign), .pi_signb(twin_signb),
    .pi_sel(twin_sel), .pi_selb(twin_selb), .clk_en_a(twin_en_a), .clk_en_b(twin_en_b),
    .link_up(twin_link), .trim_fail(twin_fail), .timeout(twin_timeout)
  );

  always #HALF clk_adc = !clk_adc;

  // a sample is + for n % 4 < 2; a move of two codes toward zero or away from it is a vote up
  // when it agrees in sign with s(n - 1) - s(n + 1)
  function automatic int code(input longint n, input bit moved);
    bit high, earlier, later;
    int base;
    high   = (n % 4) < 2;
    earlier = ((n + 3) % 4) < 2;
    later   = ((n + 1) % 4) < 2;
    base   = high ? 12 : 3;
    if (!moved) return base;
    return (earlier && !later) ? base + 2 : base - 2;
  endfunction

  function automatic logic [14:0] therm(input int count);
    return 15'((32'd1 << count) - 1);
  endfunction

  longint sample = 0, chosen;
  time    evaluated;
  logic   parted = 1'b0, voted = 1'b0;

  // A evaluates from the rising edge and B from the falling one; outputs follow 40 ps later
  always @(clk_adc) begin
    longint n;
    n = sample;
    sample++;
    if (n == chosen) evaluated = $time;
    #40;
    if (clk_adc) begin
      therm_a = therm(code(n, n == PRIME));
      twin_a  = therm(code(n, n == PRIME || n == chosen));
    end else begin
      therm_b = therm(code(n, n == PRIME));
      twin_b  = therm(code(n, n == PRIME || n == chosen));
    end
  end

  // each edge is logged with the values that its registers take
  always @(posedge clk_word) begin
    time edge_time;
    edge_time = $time;
    #1;
    if (!voted && twin.u_cdr.phase_up !== dut.u_cdr.phase_up) begin
      voted = 1'b1;
      $display("V %0d %0d", evaluated, edge_time);
    end
  end

  always @(clk_adc) begin
    time edge_time;
    edge_time = $time;
    #1;
    if (!parted && {twin_sign, twin_sel} !== {pi_sign, pi_sel}) begin
      parted = 1'b1;
      $display("L %0d %0d %0d", evaluated, edge_time, clk_adc);
    end
  end

  task automatic write_register(input logic [7:0] addr, input logic [15:0] value);
    @(negedge clk_word);
    reg_addr = addr;
    reg_wdata = value;
    reg_we = 1'b1;
    @(negedge clk_word);
    reg_we = 1'b0;
  endtask

  initial begin
    if (!$value$plusargs("sample=%d", chosen)) $fatal(1, "+sample= is needed");
    if (chosen < PRIME + 200) $fatal(1, "the twin's sample must come after the priming vote");
    #100 rst_n = 1'b0;
    #(10 * HALF) rst_n = 1'b1;
    wait (dut.word_rst_n === 1'b1);
    write_register(8'h05, 16'h000c);
    write_register(8'h07, 16'h0f00);
    write_register(8'h0a, 16'd1);
    wait (sample > chosen + 400);
    if (dut.seq_state != 4'd2 || twin.seq_state != 4'd2) $fatal(1, "the CDR acquire step is not running");
    if (dut.pi_code == 7'd0) $fatal(1, "the priming vote moved no code");
    $display("cdr loop test complete");
    $finish;
  end

endmodule
