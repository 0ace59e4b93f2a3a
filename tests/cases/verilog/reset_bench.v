`timescale 1ns/1ps

module reset_bench;
  reg clock = 0;
  reg data = 1;
  reg reset = 1;
  wire out;

  reset_flop flop (.CLK(clock), .D(data), .RN(reset), .Q(out));

  initial begin
    #1 clock = 1;
    #1 if (out !== 1) $display("FAIL capture");

    reset = 0;
    #1 if (out !== 0) $display("FAIL clear");

    reset = 1;
    clock = 0;
    #1 clock = 1;
    #1 if (out !== 1) $display("FAIL capture after clear");

    $display("DONE");
  end
endmodule
