`timescale 1ps/1ps

module adc_capture_reference (
  input  logic             clk_adc,
  input  logic             rst_n,
  input  logic [14:0]      therm_a,
  input  logic [14:0]      therm_b,
  input  logic             run,
  input  logic [14:0]      cal_sel,
  output logic             clk_word,
  output logic [15:0][3:0] codes,
  output logic             codes_valid,
  output logic [7:0]       cal_word_a,
  output logic [7:0]       cal_word_b
);

  function automatic logic [1:0] full_add(input logic x, input logic y, input logic z);
    return {(x & y) | (x & z) | (y & z), x ^ y ^ z};
  endfunction

  // a tree of full adders, five deep, in place of a chain of 15 adders, which
  // missed the 250 ps cycle at the slow corner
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

  // sub-adc a settles while clk_adc is high and b while it is low, so each is
  // taken on the opposite edge, in the middle of its latch's valid window
  logic [14:0] early_a;

  always_ff @(negedge clk_adc or negedge rst_n)
    if (!rst_n)   early_a <= '0;
    else if (run) early_a <= therm_a;

  // half-cycle path from early_a: the pair holds a (rising edge) and then b
  // (the falling edge after it). In cal the output of comparator k is kept
  // beside the ones count, since a wrong neighbour hides it in the count.
  logic [14:0] raw_a, raw_b;
  logic [3:0]  code_a, code_b;
  logic        tap_a, tap_b;

  always_ff @(posedge clk_adc or negedge rst_n)
    if (!rst_n) begin
      raw_a  <= '0;
      raw_b  <= '0;
      code_a <= '0;
      code_b <= '0;
      tap_a  <= 1'b0;
      tap_b  <= 1'b0;
    end else if (run) begin
      raw_a  <= early_a;
      raw_b  <= therm_b;
      code_a <= ones(raw_a);
      code_b <= ones(raw_b);
      tap_a  <= |(raw_a & cal_sel);
      tap_b  <= |(raw_b & cal_sel);
    end

  // 1:8 demux. The divider keeps running while the datapath is held, and the
  // valid count starts again, so no valid word mixes samples from both sides of a hold.
  logic [2:0]       phase;
  logic [7:0][3:0]  shift_a, shift_b;
  logic [7:0]       tap_shift_a, tap_shift_b;
  logic [15:0][3:0] hold;
  logic [7:0]       tap_hold_a, tap_hold_b;
  logic [1:0]       loads;

  always_ff @(posedge clk_adc or negedge rst_n)
    if (!rst_n) begin
      phase       <= '0;
      shift_a     <= '0;
      shift_b     <= '0;
      tap_shift_a <= '0;
      tap_shift_b <= '0;
      hold        <= '0;
      tap_hold_a  <= '0;
      tap_hold_b  <= '0;
      loads       <= '0;
    end else begin
      phase <= phase + 3'd1;
      if (!run) begin
        loads <= '0;
      end else begin
        shift_a     <= {code_a, shift_a[7:1]};
        shift_b     <= {code_b, shift_b[7:1]};
        tap_shift_a <= {tap_a, tap_shift_a[7:1]};
        tap_shift_b <= {tap_b, tap_shift_b[7:1]};
        if (phase == 3'd7) begin
          for (int j = 0; j < 8; j++) begin
            hold[2*j]     <= (j == 7) ? code_a : shift_a[j+1];
            hold[2*j+1]   <= (j == 7) ? code_b : shift_b[j+1];
            tap_hold_a[j] <= (j == 7) ? tap_a : tap_shift_a[j+1];
            tap_hold_b[j] <= (j == 7) ? tap_b : tap_shift_b[j+1];
          end
          if (loads != 2'd3) loads <= loads + 2'd1;
        end
      end
    end

  // clk_word rises four clk_adc cycles after hold is loaded, so hold is
  // stable for 1 ns on either side of the word clock edge
  assign clk_word = phase[2];

  always_ff @(posedge clk_word or negedge rst_n)
    if (!rst_n) begin
      codes       <= '0;
      codes_valid <= 1'b0;
      cal_word_a  <= '0;
      cal_word_b  <= '0;
    end else begin
      codes       <= hold;
      codes_valid <= run && (loads >= 2'd2);
      cal_word_a  <= tap_hold_a;
      cal_word_b  <= tap_hold_b;
    end

endmodule
