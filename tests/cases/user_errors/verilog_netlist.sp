* a netlist of cells in Verilog, given by mistake
module DFFHQNx1 (CLK, D, QN);
endmodule
