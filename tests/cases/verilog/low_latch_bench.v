`timescale 1ns/1ps

module low_latch_bench;
  reg clock;
  reg data;
  wire out;
  integer errors = 0;

  low_latch latch (.CLK(clock), .D(data), .Q(out));

  task check(input [8*32-1:0] label, input wanted);
    if (out !== wanted) begin
      $display("FAIL %0s: Q %b, expected %b at %0t ps", label, out, wanted, $realtime);
      errors = errors + 1;
    end
  endtask

  initial begin
    #0.5;
    clock = 0;
    data = 1;
    #1 check("transparent while CLK low", 1);
    data = 0;
    #1 check("Q follows D while CLK low", 0);

    clock = 1;
    #0.5 data = 1;
    #1 check("Q holds while CLK high", 0);

    clock = 0;
    #0.01 check("Q before the CLK path delay", 0);
    #1 check("Q takes D when CLK falls", 1);

    if (errors == 0) $display("PASS");
  end
endmodule
