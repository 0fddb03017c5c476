`timescale 1ps/1ps

module adc_capture (
  input  logic             clk_adc,
  input  logic             adc_rst_n,
  input  logic             word_rst_n,
  input  logic             divide,
  input  logic [14:0]      therm_a,
  input  logic [14:0]      therm_b,
  input  logic             run,
  input  logic             run_next,
  input  logic [14:0]      cal_sel,
  output logic             clk_word,
  output logic [3:0]       word_load,
  output logic [15:0][3:0] codes,
  output logic             codes_valid,
  output logic [7:0]       cal_word_a,
  output logic [7:0]       cal_word_b
);

  function automatic logic [1:0] full_add(input logic x, input logic y, input logic z);
    return {(x & y) | (x & z) | (y & z), x ^ y ^ z};
  endfunction

  // a tree of full adders, five deep, in place of a chain of 15 adders
  function automatic logic [3:0] ones(input logic [14:0] therm);
    logic [1:0] group [5];
    logic [1:0] first, second, third, fourth, fifth, last;
    for (int g = 0; g < 5; g++)
      group[g] = full_add(therm[3*g], therm[3*g+1], therm[3*g+2]);

    // units
    first  = full_add(group[0][0], group[1][0], group[2][0]);
    second = full_add(group[3][0], group[4][0], first[0]);

    // twos
    third  = full_add(group[0][1], group[1][1], group[2][1]);
    fourth = full_add(group[3][1], group[4][1], first[1]);
    fifth  = full_add(third[0], fourth[0], second[1]);

    // fours and eights
    last = full_add(third[1], fourth[1], fifth[1]);
    return {last[1], last[0], fifth[0], second[0]};
  endfunction

  // divider and its registered phase decodes. The divider stands still while divide is low,
  // which holds every clk_adc register at its reset value while adc_rst_n spreads. hold_load
  // takes the run enable, which changes only at the word edge, so hold needs no other gate.
  logic [2:0] phase;
  logic       hold_load, running;

  always_ff @(posedge clk_adc or negedge adc_rst_n)
    if (!adc_rst_n) begin
      phase     <= '0;
      hold_load <= 1'b0;
    end else begin
      if (divide) phase <= phase + 3'd1;
      hold_load <= phase == 3'd6 && running;
    end

  // The word load is decoded an edge early and copied four times for the interpolator registers
  // and once for the run enable, so that no copy enables more than 20 registers within a period.
  logic word_early, run_load;

  always_ff @(posedge clk_adc or negedge adc_rst_n)
    if (!adc_rst_n) word_early <= 1'b0;
    else            word_early <= phase == 3'd1;

  for (genvar j = 0; j < 4; j++) begin : g_word_load
    (* keep *) always_ff @(posedge clk_adc or negedge adc_rst_n)
      if (!adc_rst_n) word_load[j] <= 1'b0;
      else            word_load[j] <= word_early;
  end

  (* keep *) always_ff @(posedge clk_adc or negedge adc_rst_n)
    if (!adc_rst_n) run_load <= 1'b0;
    else            run_load <= word_early;

  // The hold decode is made an edge early and copied once for each word of each sub-adc, so that
  // no register enables more than 15 hold registers within a clk_adc period and the copies' inputs
  // come straight from a register. keep stops synthesis merging the copies.
  logic       hold_early;
  logic [7:0] hold_word_a, hold_word_b;

  (* keep *) always_ff @(posedge clk_adc or negedge adc_rst_n)
    if (!adc_rst_n) hold_early <= 1'b0;
    else            hold_early <= phase == 3'd5 && running;

  for (genvar j = 0; j < 8; j++) begin : g_hold_load_b
    (* keep *) always_ff @(posedge clk_adc or negedge adc_rst_n)
      if (!adc_rst_n) hold_word_b[j] <= 1'b0;
      else            hold_word_b[j] <= hold_early;
  end

  // hold_phase_a is the one register that takes a rising-edge signal on the falling edge. Its
  // only input is hold_early_a, whose only load it is, and the SDC times that pair with clk_adc
  // high for 45 % of its period. Every load of a's falling-edge registers fans out from it over
  // whole periods, so their parity against the divider is fixed whichever edge released them.
  // Neither has a reset, since both follow phase and running, which reset holds at zero, and a
  // flip-flop with a reset is slower and has no true output, which would put an inverter between
  // them. keep stops synthesis merging hold_early_a with hold_early.
  logic hold_early_a, hold_phase_a;

  (* keep *) always_ff @(posedge clk_adc)
    hold_early_a <= phase == 3'd5 && running;

  (* keep *) always_ff @(negedge clk_adc)
    hold_phase_a <= hold_early_a;

  for (genvar j = 0; j < 8; j++) begin : g_hold_load_a
    (* keep *) always_ff @(negedge clk_adc or negedge adc_rst_n)
      if (!adc_rst_n) hold_word_a[j] <= 1'b0;
      else            hold_word_a[j] <= hold_phase_a;
  end

  // clk_word rises at the edge that ends phase 3, four edges after b's hold is loaded and three and
  // a half after a's, so hold is stable for at least 875 ps on either side of it
  assign clk_word = phase[2];

  // run enable of the datapath. It is loaded on the edge that coincides with the rising
  // clk_word edge, from the level that run takes at that edge, so it changes with run and
  // the crossing from clk_word has a whole word.
  always_ff @(posedge clk_adc or negedge adc_rst_n)
    if (!adc_rst_n)    running <= 1'b0;
    else if (run_load) running <= run_next;

  // Sub-adc a settles while clk_adc is high and b while it is low, so each is taken on the
  // opposite edge, in the middle of its latch's valid window. a then stays on the falling edge
  // through its demux and hold, each stage half a period after b's, so the two hold words carry
  // the same samples as a single edge would give and no data path crosses between the edges.
  logic [14:0]       early_a, raw_a, raw_b, late_a, late_b;
  logic [7:0][14:0]  shift_a, shift_b;
  logic [7:0][14:0]  hold_a, hold_b;
  logic [1:0]        loads;

  // the words that shift and hold take at the next edge
  logic [7:0][14:0] next_a, next_b;

  assign next_a = {late_a, shift_a[7:1]};
  assign next_b = {late_b, shift_b[7:1]};

  // The raw words shift on every edge, with neither reset nor enable, so no run enable or reset
  // fans out to them within a clk_adc period. Only hold and the load count wait for running,
  // and no valid word is built from samples taken before the second load after a hold.
  always_ff @(negedge clk_adc) begin
    early_a <= therm_a;
    raw_a   <= early_a;
    late_a  <= raw_a;
    shift_a <= next_a;
  end

  always_ff @(posedge clk_adc) begin
    raw_b   <= therm_b;
    late_b  <= raw_b;
    shift_b <= next_b;
  end

  always_ff @(posedge clk_adc or negedge adc_rst_n)
    if (!adc_rst_n)                        loads <= '0;
    else if (!running)                     loads <= '0;
    else if (hold_load && loads != 2'd3)   loads <= loads + 2'd1;

  for (genvar j = 0; j < 8; j++) begin : g_hold
    always_ff @(negedge clk_adc or negedge adc_rst_n)
      if (!adc_rst_n)          hold_a[j] <= '0;
      else if (hold_word_a[j]) hold_a[j] <= next_a[j];

    always_ff @(posedge clk_adc or negedge adc_rst_n)
      if (!adc_rst_n)          hold_b[j] <= '0;
      else if (hold_word_b[j]) hold_b[j] <= next_b[j];
  end

  // Samples 0 to 4 of a word left late_a and late_b before the last clk_word edge, so they
  // read the comparator that cal_sel named before that edge. The readback then matches a tap
  // taken sample by sample at clk_adc.
  logic [14:0] cal_sel_last;

  always_ff @(posedge clk_word or negedge word_rst_n)
    if (!word_rst_n) begin
      codes        <= '0;
      codes_valid  <= 1'b0;
      cal_word_a   <= '0;
      cal_word_b   <= '0;
      cal_sel_last <= '0;
    end else begin
      for (int j = 0; j < 8; j++) begin
        codes[2*j]    <= ones(hold_a[j]);
        codes[2*j+1]  <= ones(hold_b[j]);
        cal_word_a[j] <= |(hold_a[j] & ((j < 5) ? cal_sel_last : cal_sel));
        cal_word_b[j] <= |(hold_b[j] & ((j < 5) ? cal_sel_last : cal_sel));
      end
      codes_valid  <= run && (loads >= 2'd2);
      cal_sel_last <= cal_sel;
    end

endmodule
