second simulation of the DHLx1 D energy with the latch closed and Q high (CLK down at 300 ps, D down at 1000 ps and 3000 ps, up at 2000 ps)
.include "$model"
.include "$netlist"
.option num_threads=1
.temp 25

VVDD vdd 0 0.7
X1 0 vdd CLK D Q DHLx1_ASAP7_75t_R
* Q is loaded high while CLK is high and then held with CLK low
VCLK CLK 0 pwl(0 0.7 300p 0.7 325p 0)
* 20 ps from 10% to 90%, so 25 ps from rail to rail; the edges at 2000 ps and 3000 ps are
* measured, each after an opposite D edge with the latch closed
VD D 0 pwl(0 0.7 1000p 0.7 1025p 0 2000p 0 2025p 0.7 3000p 0.7 3025p 0)

* These energies are near 0.08 fJ and moved by up to 3% with a 5 ps step, so the step is held to 1 ps.
.tran 1p 4000p 0 1p uic

* supply charge over 400 ps from the start of each ramp
.meas tran q_rise integ i(VVDD) from=2000p to=2400p
.meas tran q_fall integ i(VVDD) from=3000p to=3400p

* quiet current in the state after each edge
.meas tran i_rise avg i(VVDD) from=2600p to=2950p
.meas tran i_fall avg i(VVDD) from=3600p to=3950p

.meas tran q_min min v(Q) from=2000p to=4000p
.end
