module gated_path (clk, ena, d, out);
  input clk;
  input ena;
  input d;
  output out;
  wire gclk;
  wire launch_qn;

  ICGx1_ASAP7_75t_R gate (.CLK(clk), .ENA(ena), .SE(1'b0), .GCLK(gclk));
  DFFHQNx1_ASAP7_75t_R launch (.CLK(gclk), .D(d), .QN(launch_qn));
  DFFHQNx1_ASAP7_75t_R capture (.CLK(clk), .D(launch_qn), .QN(out));
endmodule
