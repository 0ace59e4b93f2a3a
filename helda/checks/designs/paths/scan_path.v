module scan_path (clk, si, out);
  input clk;
  input si;
  output out;
  wire launch_qn;

  SDFHx1_ASAP7_75t_R launch (.CLK(clk), .SE(1'b1), .D(1'b0), .SI(si), .QN(launch_qn));
  SDFHx1_ASAP7_75t_R capture (.CLK(clk), .SE(1'b1), .D(1'b0), .SI(launch_qn), .QN(out));
endmodule
