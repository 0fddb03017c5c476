`timescale 1ps/1fs

package transmitter;

  import model_params::*;

  localparam int PERIOD = 127;

  real ppm;
  bit  pattern [PERIOD];

  // same register and polarity as geoflash.prbs.prbs7: from all ones, six zeros and then a one
  task automatic start(input real offset_ppm);
    logic [6:0] state;
    logic next;
    ppm = offset_ppm;
    state = 7'h7f;
    for (int k = 0; k < PERIOD; k++) begin
      next = state[6] ^ state[5];
      state = {state[5:0], next};
      pattern[k] = next;
    end
  endtask

  function automatic real bit_time();
    return ui / (1.0 + ppm * 1.0e-6);
  endfunction

  // differential value at the track-and-hold input, before the clip curve
  function automatic real line_value(input real t);
    real spacing, since, total;
    int first, last;
    spacing = bit_time();
    since = t - tx_start;
    first = int'($ceil((since - (pulse_start + pulse_step * real'(pulse_count - 1))) / spacing));
    last = int'($floor((since - pulse_start) / spacing));
    if (first < 0) first = 0;
    total = dc;
    for (int k = first; k <= last; k++)
      total += (pattern[k % PERIOD] ? 1.0 : -1.0) * pulse(since - real'(k) * spacing);
    return total;
  endfunction

endpackage
