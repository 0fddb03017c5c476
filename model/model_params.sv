`timescale 1ps/1fs

package model_params;

  localparam int CODES = 128;
  localparam int COMPARATORS = 15;
  localparam int PULSE_POINTS = 8192;
  localparam int CLIP_POINTS = 1024;
  localparam int NAME_BYTES = 32;

  // times are held in ps and levels in V
  string corner;
  real ui, tx_start;
  int  pulse_count;
  real pulse_start, pulse_step;
  real pulse_h [PULSE_POINTS];
  real dc;
  int  clip_count;
  real clip_in [CLIP_POINTS];
  real clip_out [CLIP_POINTS];
  real delay_a [CODES];
  real delay_b [CODES];
  real offset_a [COMPARATORS][3];
  real offset_b [COMPARATORS][3];
  real ladder_a [COMPARATORS];
  real ladder_b [COMPARATORS];
  real noise, jitter;

  real values [PULSE_POINTS];
  int  value_count;

  function automatic bit finite(input real value);
    return value == value && value < 1.0e30 && value > -1.0e30;
  endfunction

  task automatic read_entry(input int file, input string expected, input int low, input int high);
    reg [8*NAME_BYTES-1:0] name;
    int fields;
    real value;
    name = '0;
    fields = $fscanf(file, "%s", name);
    if (fields != 1) $fatal(1, "model parameters: %0s is missing", expected);
    if ($sformatf("%0s", name) != expected)
      $fatal(1, "model parameters: found %0s where %0s was expected", name, expected);
    fields = $fscanf(file, "%d", value_count);
    if (fields != 1) $fatal(1, "model parameters: %0s has no count", expected);
    if (value_count < low || value_count > high)
      $fatal(1, "model parameters: %0s holds %0d values, expected %0d to %0d", expected, value_count, low, high);
    for (int i = 0; i < value_count; i++) begin
      fields = $fscanf(file, "%g", value);
      if (fields != 1 || !finite(value))
        $fatal(1, "model parameters: value %0d of %0s is garbled", i, expected);
      values[i] = value;
    end
  endtask

  task automatic load(input string path);
    int file, fields;
    reg [8*256-1:0] line;
    reg [8*NAME_BYTES-1:0] name, text;

    file = $fopen(path, "r");
    if (file == 0) $fatal(1, "model parameters: cannot open %0s", path);

    // the first line is a comment that names the parameters' source
    line = '0;
    fields = $fgets(line, file);
    if (fields == 0 || line[8*fields-1 -: 8] != "#")
      $fatal(1, "model parameters: %0s does not start with a # line", path);

    name = '0;
    text = '0;
    fields = $fscanf(file, "%s %s", name, text);
    if (fields != 2 || $sformatf("%0s", name) != "corner") $fatal(1, "model parameters: corner is missing");
    corner = $sformatf("%0s", text);

    read_entry(file, "ui", 1, 1);
    ui = values[0] * 1.0e12;
    read_entry(file, "tx_start", 1, 1);
    tx_start = values[0] * 1.0e12;

    read_entry(file, "pulse_tau", 2, PULSE_POINTS);
    pulse_count = value_count;
    pulse_start = values[0] * 1.0e12;
    pulse_step = (values[pulse_count - 1] - values[0]) * 1.0e12 / real'(pulse_count - 1);
    for (int i = 1; i < pulse_count; i++)
      if ((values[i] * 1.0e12 - pulse_start - real'(i) * pulse_step) > 0.01 * pulse_step ||
          (values[i] * 1.0e12 - pulse_start - real'(i) * pulse_step) < -0.01 * pulse_step)
        $fatal(1, "model parameters: pulse_tau is not a uniform grid at value %0d", i);
    if (!(pulse_step > 0.0)) $fatal(1, "model parameters: pulse_tau does not rise");
    read_entry(file, "pulse_h", pulse_count, pulse_count);
    for (int i = 0; i < pulse_count; i++) pulse_h[i] = values[i];

    read_entry(file, "dc", 1, 1);
    dc = values[0];

    read_entry(file, "clip_in", 2, CLIP_POINTS);
    clip_count = value_count;
    for (int i = 0; i < clip_count; i++) clip_in[i] = values[i];
    for (int i = 1; i < clip_count; i++)
      if (!(clip_in[i] > clip_in[i - 1])) $fatal(1, "model parameters: clip_in does not rise at value %0d", i);
    read_entry(file, "clip_out", clip_count, clip_count);
    for (int i = 0; i < clip_count; i++) clip_out[i] = values[i];

    read_entry(file, "delay_a", CODES, CODES);
    for (int c = 0; c < CODES; c++) delay_a[c] = values[c] * 1.0e12;
    read_entry(file, "delay_b", CODES, CODES);
    for (int c = 0; c < CODES; c++) delay_b[c] = values[c] * 1.0e12;

    read_entry(file, "offset_a", 3 * COMPARATORS, 3 * COMPARATORS);
    for (int i = 0; i < COMPARATORS; i++)
      for (int j = 0; j < 3; j++) offset_a[i][j] = values[3 * i + j];
    read_entry(file, "offset_b", 3 * COMPARATORS, 3 * COMPARATORS);
    for (int i = 0; i < COMPARATORS; i++)
      for (int j = 0; j < 3; j++) offset_b[i][j] = values[3 * i + j];

    read_entry(file, "ladder_a", COMPARATORS, COMPARATORS);
    for (int i = 0; i < COMPARATORS; i++) ladder_a[i] = values[i];
    read_entry(file, "ladder_b", COMPARATORS, COMPARATORS);
    for (int i = 0; i < COMPARATORS; i++) ladder_b[i] = values[i];

    read_entry(file, "noise", 1, 1);
    noise = values[0];
    read_entry(file, "jitter", 1, 1);
    jitter = values[0] * 1.0e12;
    if (noise < 0.0 || jitter < 0.0) $fatal(1, "model parameters: noise and jitter must not be negative");

    name = '0;
    fields = $fscanf(file, "%s", name);
    if (fields != 1 || $sformatf("%0s", name) != "end") $fatal(1, "model parameters: found %0s where end was expected", name);
    fields = $fscanf(file, "%s", name);
    if (fields == 1) $fatal(1, "model parameters: extra entry %0s after end", name);
    $fclose(file);

    if (!(ui > 0.0)) $fatal(1, "model parameters: ui must be positive");
  endtask

  // pulse table, linear between points and zero outside
  function automatic real pulse(input real tau);
    real position, fraction;
    int index;
    position = (tau - pulse_start) / pulse_step;
    if (position < 0.0 || position >= real'(pulse_count - 1)) return 0.0;
    index = int'($floor(position));
    fraction = position - real'(index);
    return pulse_h[index] + fraction * (pulse_h[index + 1] - pulse_h[index]);
  endfunction

  // large-signal curve of the front end, clamped at its ends
  function automatic real clip(input real value);
    int low, high, middle;
    if (value <= clip_in[0]) return clip_out[0];
    if (value >= clip_in[clip_count - 1]) return clip_out[clip_count - 1];
    low = 0;
    high = clip_count - 1;
    while (high - low > 1) begin
      middle = (low + high) / 2;
      if (clip_in[middle] <= value) low = middle;
      else high = middle;
    end
    return clip_out[low] + (value - clip_in[low]) / (clip_in[high] - clip_in[low])
         * (clip_out[high] - clip_out[low]);
  endfunction

  // offset through the points at codes 0, 32 and 63
  function automatic real trim_offset(input real at0, input real at32, input real at63, input int code);
    if (code <= 32) return at0 + (at32 - at0) * real'(code) / 32.0;
    return at32 + (at63 - at32) * real'(code - 32) / 31.0;
  endfunction

  // seeded gaussian streams (xorshift64 and box-muller)
  longint unsigned streams [4];

  function automatic real uniform(input int stream);
    longint unsigned state;
    state = streams[stream];
    state ^= state << 13;
    state ^= state >> 7;
    state ^= state << 17;
    streams[stream] = state;
    return (real'(state >> 11) + 0.5) / 9007199254740992.0;
  endfunction

  function automatic real gauss(input int stream);
    real first, second;
    first = uniform(stream);
    second = uniform(stream);
    return $sqrt(-2.0 * $ln(first)) * $cos(6.283185307179586 * second);
  endfunction

  task automatic seed(input int stream, input longint unsigned value);
    streams[stream] = value * 64'h9e3779b97f4a7c15 + 64'h2545f4914f6cdd1d;
    if (streams[stream] == 0) streams[stream] = 64'h2545f4914f6cdd1d;
    for (int i = 0; i < 8; i++) void'(uniform(stream));
  endtask

endpackage
