Second simulation of DFFHQNx1 leakage at its DC operating point, CLK and D low and QN high
.include "$model"
.include "$netlist"
.option num_threads=1 gmin=1e-15 klu
.temp 25

VVDD vdd 0 0.7
X1 0 vdd CLK D QN DFFHQNx1_ASAP7_75t_R
VD D 0 0
VCLK CLK 0 0

* the master loop follows D low and the slave loop holds QN high, so that the operating point is that state
.nodeset v(X1.N_M5_g)=0 v(X1.N_M3_d)=0.7 v(X1.N_M7_d)=0 v(X1.N_M9_g)=0.7

.control
op
print i(vvdd) i(vd) i(vclk) v(qn)
.endc
.end
