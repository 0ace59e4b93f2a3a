second simulation of DFFHQNx1 leakage with CLK and D high and QN low
.include "$model"
.include "$netlist"
.option num_threads=1 gmin=1e-15
.temp 25

VVDD vdd 0 0.7
X1 0 vdd CLK D QN DFFHQNx1_ASAP7_75t_R
VD D 0 0.7
VCLK CLK 0 0.7

* the four storage-loop nets at their levels in this state, so that the operating point is the stored one
.nodeset v(X1.N_M7_d)=0.7 v(X1.N_M3_d)=0 v(X1.N_M5_g)=0.7 v(X1.N_M9_g)=0

.control
op
print i(vvdd) i(vd) i(vclk) v(qn)
.endc
.end
