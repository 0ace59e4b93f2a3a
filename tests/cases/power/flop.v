module power_flop (clk, d, qn);
  input clk;
  input d;
  output qn;

  DFFHQNx1_ASAP7_75t_R flop (.CLK(clk), .D(d), .QN(qn));
endmodule
