`timescale 1ps/1ps

module cdr (
  input  logic              clk_word,
  input  logic              rst_n,
  input  logic              enable,
  input  logic [15:0]       decisions,
  input  logic [15:0][3:0]  codes,
  input  logic              valid,
  input  logic [3:0]        kp_shift,
  input  logic [3:0]        ki_shift,
  input  logic [7:0]        lock_offset,
  input  logic [7:0]        threshold,
  input  logic [3:0]        window,
  output logic              phase_up,
  output logic              phase_down,
  output logic [15:0]       frequency,
  output logic              settled
);

  // phase and frequency carry 12 bits below one interpolator code
  localparam int FRACTION = 12;
  localparam logic signed [15:0] ONE = 16'sd4096;
  localparam logic signed [15:0] FREQUENCY_LIMIT = 16'sd4095;

  function automatic logic signed [5:0] level(input logic [3:0] code);
    return $signed({2'b00, code} << 1) - 6'sd15;
  endfunction

  // mueller-muller on the raw codes: x[k] s[k-1] - x[k-1] s[k] averages
  // h(+1) - h(-1), which is negative when the samples are late
  logic [3:0]  last_code;
  logic        last_decision;
  logic        primed;

  logic signed [5:0]  x [-1:15];
  logic              s [-1:15];
  logic signed [12:0] detector;

  assign x[-1] = level(last_code);
  assign s[-1] = last_decision;

  for (genvar k = 0; k < 16; k++) begin : g_sample
    assign x[k] = level(codes[k]);
    assign s[k] = decisions[k];
  end

  always_comb begin
    detector = -(13'(signed'(lock_offset)) <<< 4);
    for (int k = 0; k < 16; k++)
      detector = detector + 13'(s[k-1] ? x[k] : -x[k]) - 13'(s[k] ? x[k-1] : -x[k-1]);
  end

  logic pd_up, pd_down, pd_valid;

  always_ff @(posedge clk_word or negedge rst_n)
    if (!rst_n) begin
      last_code     <= '0;
      last_decision <= 1'b0;
      primed        <= 1'b0;
      pd_up         <= 1'b0;
      pd_down       <= 1'b0;
      pd_valid      <= 1'b0;
    end else begin
      if (valid) begin
        last_code     <= codes[15];
        last_decision <= decisions[15];
      end
      primed   <= valid;
      pd_up    <= enable && valid && primed && detector > 0;
      pd_down  <= enable && valid && primed && detector < 0;
      pd_valid <= enable && valid && primed;
    end

  // proportional and integral paths; the phase moves at most one code a word,
  // so the interpolator switches exactly one cell a step
  logic signed [15:0] vote, proportional, integral, step, total, next_frequency;
  logic signed [15:0] fraction;

  always_comb begin
    vote           = 16'(pd_up) - 16'(pd_down);
    proportional   = vote <<< ((kp_shift > 4'd12) ? 4'd12 : kp_shift);
    integral       = vote <<< ((ki_shift > 4'd12) ? 4'd12 : ki_shift);
    next_frequency = signed'(frequency) + integral;
    if (next_frequency > FREQUENCY_LIMIT)  next_frequency = FREQUENCY_LIMIT;
    if (next_frequency < -FREQUENCY_LIMIT) next_frequency = -FREQUENCY_LIMIT;
    step = signed'(frequency) + proportional;
    if (step > ONE - 16'sd1)  step = ONE - 16'sd1;
    if (step < 16'sd1 - ONE)  step = 16'sd1 - ONE;
    total = fraction + step;
  end

  assign phase_up   = enable && total >= ONE;
  assign phase_down = enable && total <= -ONE;

  always_ff @(posedge clk_word or negedge rst_n)
    if (!rst_n) begin
      fraction  <= '0;
      frequency <= '0;
    end else if (enable) begin
      frequency <= next_frequency;
      if (phase_up)        fraction <= total - ONE;
      else if (phase_down) fraction <= total + ONE;
      else                 fraction <= total;
    end

  // settled: the detector's votes balance within threshold over 2^window words
  logic [15:0]        counted;
  logic signed [15:0] balance, next_balance, limit;

  assign next_balance = balance + vote;
  assign limit        = signed'({8'd0, threshold});

  always_ff @(posedge clk_word or negedge rst_n)
    if (!rst_n) begin
      counted <= '0;
      balance <= '0;
      settled <= 1'b0;
    end else if (!enable) begin
      counted <= '0;
      balance <= '0;
      settled <= 1'b0;
    end else if (pd_valid) begin
      if (counted == 16'((32'd1 << window) - 1)) begin
        counted <= '0;
        balance <= '0;
        settled <= next_balance <= limit && next_balance >= -limit;
      end else begin
        counted <= counted + 16'd1;
        balance <= next_balance;
      end
    end

endmodule
