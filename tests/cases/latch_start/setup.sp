Latch data setup testbench for an independent bisection
* D rises first, two clock cycles each store 1, and D falls in the open phase before the tested closing edge.
.include "$model"
.temp 25
.param vdd=0.7

$cell

VVDD vdd 0 'vdd'
X1 0 vdd CLK D Q $name
VCLK CLK 0 pwl($clock)
VD D 0 pwl($data)
CLOAD Q 0 0.72f

.tran 1p $end 0 5p uic

.meas tran d_half when v(D)=0.35 fall=1
.meas tran q_half when v(Q)=0.35 fall=1 td=$data_start
.meas tran q_end find v(Q) at=$last
.end
