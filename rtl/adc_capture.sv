`timescale 1ps/1ps

module adc_capture (
  input  logic             clk_adc,
  input  logic             rst_n,
  input  logic [14:0]      therm_a,
  input  logic [14:0]      therm_b,
  output logic             clk_word,
  output logic [15:0][3:0] codes,
  output logic             codes_valid
);

  function automatic logic [3:0] ones(input logic [14:0] therm);
    logic [3:0] count;
    count = '0;
    for (int i = 0; i < 15; i++)
      count = count + 4'(therm[i]);
    return count;
  endfunction

  // sub-adc a settles while clk_adc is high and b while it is low, so each is
  // taken on the opposite edge, in the middle of its latch's valid window
  logic [14:0] early_a;

  always_ff @(negedge clk_adc or negedge rst_n)
    if (!rst_n) early_a <= '0;
    else        early_a <= therm_a;

  // half-cycle path from early_a: the pair holds a (rising edge) and then b
  // (the falling edge after it)
  logic [14:0] raw_a, raw_b;
  logic [3:0]  code_a, code_b;

  always_ff @(posedge clk_adc or negedge rst_n)
    if (!rst_n) begin
      raw_a  <= '0;
      raw_b  <= '0;
      code_a <= '0;
      code_b <= '0;
    end else begin
      raw_a  <= early_a;
      raw_b  <= therm_b;
      code_a <= ones(raw_a);
      code_b <= ones(raw_b);
    end

  // 1:8 demux
  logic [2:0]       phase;
  logic [7:0][3:0]  shift_a, shift_b;
  logic [15:0][3:0] hold;
  logic [1:0]       loads;

  always_ff @(posedge clk_adc or negedge rst_n)
    if (!rst_n) begin
      phase   <= '0;
      shift_a <= '0;
      shift_b <= '0;
      hold    <= '0;
      loads   <= '0;
    end else begin
      phase   <= phase + 3'd1;
      shift_a <= {code_a, shift_a[7:1]};
      shift_b <= {code_b, shift_b[7:1]};
      if (phase == 3'd7) begin
        for (int j = 0; j < 8; j++) begin
          hold[2*j]   <= (j == 7) ? code_a : shift_a[j+1];
          hold[2*j+1] <= (j == 7) ? code_b : shift_b[j+1];
        end
        if (loads != 2'd3) loads <= loads + 2'd1;
      end
    end

  // clk_word rises four clk_adc cycles after hold is loaded, so hold is
  // stable for 1 ns on either side of the word clock edge
  assign clk_word = phase[2];

  always_ff @(posedge clk_word or negedge rst_n)
    if (!rst_n) begin
      codes       <= '0;
      codes_valid <= 1'b0;
    end else begin
      codes       <= hold;
      codes_valid <= (loads >= 2'd2);
    end

endmodule
