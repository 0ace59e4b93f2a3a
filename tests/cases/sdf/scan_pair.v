module scan_pair (clk, se, d, si, out);
  input clk;
  input se;
  input d;
  input si;
  output out;
  wire shift;

  SDFHx1_ASAP7_75t_R launch (.CLK(clk), .SE(se), .D(d), .SI(si), .QN(shift));
  SDFHx1_ASAP7_75t_R capture (.CLK(clk), .SE(se), .D(shift), .SI(si), .QN(out));
endmodule
