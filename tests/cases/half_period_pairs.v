// registers on both edges of clk_adc, for the count of half-period paths
module half_period_pairs (clk_adc, din, dout);
  input clk_adc, din;
  output dout;
  wire n1, n2, n3, n4, n5, n6;

  DFFHQNx1_ASAP7_75t_L launch_rise (.CLK(clk_adc), .D(din), .QN(n1));
  DFFLQNx1_ASAP7_75t_L catch_fall (.CLK(clk_adc), .D(n1), .QN(n2));
  DFFHQNx1_ASAP7_75t_L catch_rise (.CLK(clk_adc), .D(n2), .QN(n3));
  DFFHQNx1_ASAP7_75t_L next_rise (.CLK(clk_adc), .D(n3), .QN(n4));
  DFFLQNx1_ASAP7_75t_L late_fall (.CLK(clk_adc), .D(n4), .QN(n5));
  DFFLQNx1_ASAP7_75t_L port_fall (.CLK(clk_adc), .D(din), .QN(n6));
  DFFLQNx1_ASAP7_75t_L next_fall (.CLK(clk_adc), .D(n6), .QN(dout));
endmodule
