second simulation of the DFFHQNx1 CLK energy with D low and QN high (CLK up at 300 ps, 2300 ps and down at 1300 ps, 3300 ps)
.include "$model"
.include "$netlist"
.option num_threads=1
.temp 25

VVDD vdd 0 0.7
X1 0 vdd CLK D QN DFFHQNx1_ASAP7_75t_R
VD D 0 0
* 20 ps from 10% to 90%, so 25 ps from rail to rail; the edge at 300 ps loads the low D and the
* edges at 2300 ps and 3300 ps are measured, each after an opposite CLK edge in the same state
VCLK CLK 0 pwl(0 0 300p 0 325p 0.7 1300p 0.7 1325p 0 2300p 0 2325p 0.7 3300p 0.7 3325p 0)

.tran 1p 4300p 0 1p uic

* supply charge over 400 ps from the start of each ramp
.meas tran q_rise integ i(VVDD) from=2300p to=2700p
.meas tran q_fall integ i(VVDD) from=3300p to=3700p

* The stack nodes in this cell drift over nanoseconds, so the quiet current is taken in the
* same run and state as each window rather than from an operating point.
.meas tran i_rise avg i(VVDD) from=2900p to=3250p
.meas tran i_fall avg i(VVDD) from=3900p to=4250p

.meas tran qn_min min v(QN) from=2300p to=4300p
.end
