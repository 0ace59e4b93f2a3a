`timescale 1ns/1ps

module scan_bench;
  reg clk = 0;
  reg se = 0;
  reg d = 0;
  reg si = 0;
  wire out;
  real edge_time = 0;
  real rise_time = -1;

  scan_pair dut (.clk(clk), .se(se), .d(d), .si(si), .out(out));

  always @(posedge dut.shift) rise_time = $realtime;

  initial begin
    $sdf_annotate("scan_pair.sdf", dut);

    // load D, so launch QN falls
    #1 d = 1;
    #1 clk = 1;
    #1 clk = 0;

    // shift a low SI with D low, the state of the conditional arc
    #1 d = 0;
    se = 1;
    #1 clk = 1;
    edge_time = $realtime;
    #1 clk = 0;

    if (rise_time < edge_time)
      $display("launch QN did not rise");
    else
      $display("rise %.3f ps", (rise_time - edge_time) * 1000.0);
    $finish;
  end
endmodule
