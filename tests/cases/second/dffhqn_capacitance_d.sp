second simulation of the D pin capacitance of DFFHQNx1 (CLK low, D up at 100 ps and down at 600 ps)
.include "$model"
.include "$netlist"
.option num_threads=1
.temp 25

VVDD vdd 0 0.7
X1 0 vdd CLK D QN DFFHQNx1_ASAP7_75t_R
VCLK CLK 0 0
* 20 ps from 10% to 90%, so 25 ps from rail to rail
VD D 0 pwl(0 0 100p 0 125p 0.7 600p 0.7 625p 0)

.tran 1p 900p 0 1p uic
.meas tran q_rise integ i(VD) from=100p to=310p
.meas tran q_fall integ i(VD) from=600p to=810p
.print tran v(QN)
.end
