`timescale 1ns/1ps

module testbench;
  reg clock;
  reg data;
  wire flop_out;
  wire latch_out;
  integer errors;

  DFFHQNx1_ASAP7_75t_R flop (.CLK(clock), .D(data), .QN(flop_out));
  DHLx1_ASAP7_75t_R latch (.CLK(clock), .D(data), .Q(latch_out));

  task check(input [8*24-1:0] label, input actual, input wanted);
    if (actual !== wanted) begin
      $display("FAIL %0s: %b, expected %b at %0t ps", label, actual, wanted, $realtime * 1000);
      errors = errors + 1;
    end
  endtask

  initial begin
    errors = 0;
    clock = 0;
    data = 1;
    #1;
    check("latch closed at start", latch_out, 1'bx);

    // capture 1 on the rising edge, latch opens
    clock = 1;
    #0.02;
    check("QN before clock delay", flop_out, 1'bx);
    #1;
    check("QN after capturing 1", flop_out, 0);
    check("Q transparent", latch_out, 1);

    // data falls while the clock is high
    data = 0;
    #1;
    check("QN holds while CLK high", flop_out, 0);
    check("Q follows D", latch_out, 0);

    // latch closes on the falling edge
    clock = 0;
    #1;
    data = 1;
    #1;
    check("Q holds while CLK low", latch_out, 0);
    check("QN holds while CLK low", flop_out, 0);

    // capture 0 on the next rising edge
    data = 0;
    #1;
    clock = 1;
    #0.02;
    check("QN before clock delay", flop_out, 0);
    #1;
    check("QN after capturing 0", flop_out, 1);
    check("Q transparent again", latch_out, 0);

    data = 1;
    #0.02;
    check("Q before data delay", latch_out, 0);
    #1;
    check("Q after data delay", latch_out, 1);
    check("QN ignores D while CLK high", flop_out, 1);

    if (errors == 0)
      $display("PASS");
    $finish;
  end
endmodule
