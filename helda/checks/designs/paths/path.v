module path (clk, d, hold, out);
  input clk;
  input d;
  input hold;
  output out;
  wire launch_qn;
  wire latch_q;

  DFFHQNx1_ASAP7_75t_R launch (.CLK(clk), .D(d), .QN(launch_qn));
  DHLx1_ASAP7_75t_R latch (.CLK(hold), .D(launch_qn), .Q(latch_q));
  DFFHQNx1_ASAP7_75t_R capture (.CLK(clk), .D(latch_q), .QN(out));
endmodule
