second simulation of the D pin capacitance of DHLx1 with the latch transparent (CLK high, D up at 100 ps, down at 600 ps, up at 1100 ps)
.include "$model"
.include "$netlist"
.option num_threads=1
.temp 25

VVDD vdd 0 0.7
X1 0 vdd CLK D Q DHLx1_ASAP7_75t_R
VCLK CLK 0 0.7
* 20 ps from 10% to 90%, so 25 ps from rail to rail; each measured edge follows an earlier edge of D
VD D 0 pwl(0 0 100p 0 125p 0.7 600p 0.7 625p 0 1100p 0 1125p 0.7)

.tran 1p 1500p 0 1p uic
.meas tran q_fall integ i(VD) from=600p to=900p
.meas tran q_rise integ i(VD) from=1100p to=1400p
.meas tran q_end find v(Q) at=1450p
.end
