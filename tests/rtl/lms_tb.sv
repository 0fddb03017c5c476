`timescale 1ps/1ps

module lms_tb;

  logic              clk_word = 1'b0;
  logic              rst_n = 1'b1;
  logic              enable = 1'b0;
  logic [15:0]       decisions = '0;
  logic [15:0][15:0] levels = '0;
  logic [15:0][3:0]  codes = '0;
  logic              valid = 1'b0;
  logic [7:0]        level_a, level_b;
  logic [3:0][3:0]   shifts;
  logic [3:0]        rate;
  logic [6:0]        mask;
  logic [3:0]        window = 4'd6;
  logic [1:0][6:0]   raise, lower;
  logic              settled;

  lms dut (.*);

  always #1000 clk_word = !clk_word;

  // channel of each bank in 10 mV units: main, post-cursor, pre-cursor, offset
  real channel [2][4];

  // weights as the register file holds them: wpre w1 w2 w3 dfe dc level
  int weight [2][7];
  int low [7]  = '{-64, -64, -64, -64, -128, -128, 0};
  int high [7] = '{63, 63, 63, 63, 127, 127, 255};

  assign level_a = 8'(weight[0][6]);
  assign level_b = 8'(weight[1][6]);

  logic [13:0] raise_bits, lower_bits;
  assign raise_bits = raise;
  assign lower_bits = lower;

  always @(posedge clk_word)
    for (int b = 0; b < 2; b++)
      for (int f = 0; f < 7; f++)
        if (raise_bits[7*b + f] && weight[b][f] < high[f]) weight[b][f] <= weight[b][f] + 1;
        else if (lower_bits[7*b + f] && weight[b][f] > low[f]) weight[b][f] <= weight[b][f] - 1;

  // symbols and codes run one word ahead of the equaliser, which needs the
  // pre-cursor sample of the last bit of a word
  int symbol [0:40];
  int x [0:40];
  int last_decision = 0;

  function automatic int quantise(input real level);
    int code;
    code = int'($floor((level + 15.0) / 2.0 + 0.5));
    return (code < 0) ? 0 : (code > 15) ? 15 : code;
  endfunction

  task automatic shift_word();
    for (int n = 0; n < 24; n++) symbol[n] = symbol[n + 16];
    for (int n = 24; n < 41; n++) symbol[n] = ($urandom % 2) ? 1 : -1;
    for (int n = 0; n < 41; n++) begin
      int  bank;
      real level;
      bank  = n % 2;
      level = channel[bank][0] * symbol[n] + channel[bank][3];
      if (n > 0)  level += channel[bank][1] * symbol[n - 1];
      if (n < 40) level += channel[bank][2] * symbol[n + 1];
      x[n] = 2 * quantise(level) - 15;
    end
  endtask

  // word samples are n = 8 .. 23, so x[5] .. x[24] cover the taps
  task automatic equalise();
    int s;
    s = last_decision;
    for (int k = 0; k < 16; k++) begin
      int n, b, y;
      n = k + 8;
      b = k % 2;
      y = 64 * x[n] + weight[b][0] * x[n + 1] + weight[b][1] * x[n - 1]
        + weight[b][2] * x[n - 2] + weight[b][3] * x[n - 3]
        - 4 * weight[b][4] * (s ? 1 : -1) - 4 * weight[b][5];
      s = (y >= 0);
      levels[k]    = 16'(y);
      decisions[k] = s;
      codes[k]     = 4'((x[n] + 15) / 2);
    end
    last_decision = s;
  endtask

  int    log, words, seed, value;
  string path;

  initial begin
    int file;
    if (!$value$plusargs("setup=%s", path)) $fatal(1, "no +setup");
    file = $fopen(path, "r");
    if (file == 0) $fatal(1, "cannot open %s", path);
    for (int b = 0; b < 2; b++)
      for (int i = 0; i < 4; i++) begin
        real number;
        if ($fscanf(file, "%f", number) != 1) $fatal(1, "short setup");
        channel[b][i] = number;
      end
    for (int b = 0; b < 2; b++)
      for (int f = 0; f < 7; f++) begin
        if ($fscanf(file, "%d", value) != 1) $fatal(1, "short setup");
        weight[b][f] = value;
      end
    if ($fscanf(file, "%h %h %h %d %d", shifts, rate, mask, words, seed) != 5) $fatal(1, "short setup");
    $fclose(file);
    if (!$value$plusargs("log=%s", path)) $fatal(1, "no +log");
    log = $fopen(path, "w");
    if (log == 0) $fatal(1, "cannot open %s", path);

    value = $urandom(seed);
    for (int n = 0; n < 41; n++) symbol[n] = ($urandom % 2) ? 1 : -1;
    shift_word();

    #100 rst_n = 1'b0;
    #2500 rst_n = 1'b1;
    enable = 1'b1;
    for (int w = 0; w < words; w++) begin
      @(negedge clk_word);
      shift_word();
      equalise();
      valid = 1'b1;
      @(posedge clk_word);
      #1;
      $fwrite(log, "W %0d", w);
      for (int b = 0; b < 2; b++)
        for (int f = 0; f < 7; f++) $fwrite(log, " %0d", weight[b][f]);
      $fdisplay(log, " %0d", settled);
    end
    $fdisplay(log, "E %0d", words);
    $fclose(log);
    $finish;
  end

endmodule
