`timescale 1ps/1fs

module front_end #(parameter int SIDE = 0) (
  input  int          strobe,
  input  real         instant,
  input  logic [89:0] trim,
  input  logic        cal_en,
  input  logic [14:0] cal_sel,
  input  logic        clk_en,
  input  logic        noise_on,
  output logic [14:0] therm
);

  import model_params::*;

  localparam real DECISION = 40.0;

  real threshold [COMPARATORS];
  logic [89:0] applied;
  bit ready = 1'b0;
  real held;
  logic [14:0] decided;

  function automatic real tap(input int i);
    return (SIDE == 0) ? ladder_a[i] : ladder_b[i];
  endfunction

  function automatic real offset(input int i, input int code);
    if (SIDE == 0) return trim_offset(offset_a[i][0], offset_a[i][1], offset_a[i][2], code);
    return trim_offset(offset_b[i][0], offset_b[i][1], offset_b[i][2], code);
  endfunction

  task automatic thresholds();
    for (int i = 0; i < COMPARATORS; i++)
      threshold[i] = tap(i) + offset(i, int'(trim[6*i +: 6]));
    applied = trim;
    ready = 1'b1;
  endtask

  initial therm = '0;

  // the controls are read at the decision, away from the clock edges on which
  // rx_core moves them, so that no simulator race decides which value is used
  always @(strobe) begin
    #(DECISION);
    if (!ready || trim !== applied) thresholds();

    // in cal the sampling switch is off and the hold node sits on tap pair k
    if (cal_en) begin
      held = 0.0;
      for (int k = COMPARATORS - 1; k >= 0; k--)
        if (cal_sel[k]) held = tap(k);
    end else begin
      held = clip(transmitter::line_value(instant));
    end
    if (noise_on) held += noise * gauss(SIDE);

    for (int i = 0; i < COMPARATORS; i++)
      decided[i] = held > threshold[i];

    // gated comparators rest in reset with their outputs low
    therm = clk_en ? decided : '0;
  end

endmodule
