`timescale 1ns/1ps

module clock_gate_bench;
  reg clock;
  reg enable;
  reg test;
  wire gated;
  integer errors = 0;

  clock_gate gate (.CLK(clock), .ENA(enable), .SE(test), .GCLK(gated));

  task check(input [8*32-1:0] label, input wanted);
    if (gated !== wanted) begin
      $display("FAIL %0s: GCLK %b, expected %b at %0t ps", label, gated, wanted, $realtime);
      errors = errors + 1;
    end
  endtask

  task pulse(input [8*32-1:0] label, input wanted);
    begin
      clock = 1;
      #0.01 check("GCLK before the path delay", 0);
      #0.5 check(label, wanted);
      clock = 0;
      #0.5 check("GCLK low with CLK", 0);
    end
  endtask

  initial begin
    // leave X after time zero, when the model's always block already waits for its inputs
    #0.5;
    clock = 0;
    enable = 0;
    test = 0;
    #1 pulse("both low, gated off", 0);

    // enable or test set before the rising edge
    enable = 1;
    #1 pulse("ENA high, GCLK follows CLK", 1);
    enable = 0;
    test = 1;
    #1 pulse("SE high, GCLK follows CLK", 1);
    test = 0;
    #1 pulse("both low again, gated off", 0);

    // changes of ENA while CLK is high
    enable = 1;
    #1 clock = 1;
    #0.5 enable = 0;
    #0.5 check("ENA falls while CLK high", 1);
    clock = 0;
    #1 clock = 1;
    #0.5 enable = 1;
    #0.5 check("ENA rises while CLK high", 0);
    clock = 0;
    #1 pulse("ENA taken once CLK is low", 1);

    if (errors == 0) $display("PASS");
  end
endmodule
