`timescale 1ps/1fs

module sampling_clock (
  input  logic [1:0]  pi_sign,
  input  logic [31:0] pi_sel,
  input  logic        replay,
  input  int          replay_code,
  input  logic        enable,
  input  logic        jitter_on,
  output logic        clk_adc,
  output int          strobe_a,
  output int          strobe_b,
  output real         instant_a,
  output real         instant_b,
  output int          code,
  output int          wraps
);

  import model_params::*;

  // an edge is never placed closer than this to the one before it
  localparam real GUARD = 20.0;

  // quad1 is the sign of phase b and quad0 the xor of both signs; a cell's thermometer bit is
  // its select xor quad0
  function automatic int decoded();
    int count;
    logic quad0;
    if (replay) return replay_code;
    if ((^{pi_sign, pi_sel}) === 1'bx) return 0;
    quad0 = pi_sign[0] ^ pi_sign[1];
    count = 0;
    for (int j = 0; j < 32; j++) count += int'(pi_sel[j] ^ quad0);
    return 64 * int'(pi_sign[1]) + 32 * int'(quad0) + count;
  endfunction

  // the delay tables run on across the wrap, so a step across it carries one
  // period into the unwrapped phase and the clock stays continuous. A jump from
  // a register write or preload is not a wrap, even when it is long.
  task automatic follow();
    int now;
    now = decoded();
    if (code >= CODES - CODES / 4 && now < CODES / 4) wraps++;
    else if (code < CODES / 4 && now >= CODES - CODES / 4) wraps--;
    code = now;
  endtask

  real period, edge_time, edge_a;
  longint cycle;

  initial begin
    clk_adc = 1'b0;
    strobe_a = 0;
    strobe_b = 0;
    instant_a = 0.0;
    instant_b = 0.0;
    code = 0;
    wraps = 0;
    cycle = 0;
    wait (enable);
    period = 2.0 * ui;
    forever begin
      follow();
      edge_time = real'(cycle) * period + delay_a[code] + real'(wraps) * period;
      if (edge_time < $realtime + GUARD) begin
        cycle++;
      end else begin
        #(edge_time - $realtime);
        clk_adc = 1'b1;
        instant_a = edge_time + (jitter_on ? jitter * gauss(2) : 0.0);
        strobe_a++;

        // rx_core loads a new code on this edge. It is read here before the registers take it,
        // so B's edge keeps the old code and the next period is the first that the new one times,
        // which leaves the interpolator half a period to settle after the load
        // the tables may put B's aperture a period away from A's (at ff_cold B leads A at code
        // 0), so B is taken as the first of its instants after this A edge
        follow();
        edge_a = edge_time;
        edge_time = real'(cycle) * period + delay_b[code] + real'(wraps) * period;
        while (edge_time < edge_a + GUARD) edge_time += period;
        while (edge_time > edge_a + period) edge_time -= period;
        if (edge_time < $realtime + GUARD) edge_time = $realtime + GUARD;
        #(edge_time - $realtime);
        clk_adc = 1'b0;
        instant_b = edge_time + (jitter_on ? jitter * gauss(3) : 0.0);
        strobe_b++;
        cycle++;
      end
    end
  end

endmodule
