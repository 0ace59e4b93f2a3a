Second simulation of DHLx1 leakage at its DC operating point, closed (CLK low) with D and Q low
.include "$model"
.include "$netlist"
.option num_threads=1 gmin=1e-15 klu
.temp 25

VVDD vdd 0 0.7
X1 0 vdd CLK D Q DHLx1_ASAP7_75t_R
VD D 0 0
VCLK CLK 0 0

* every internal net near its level with Q low, from the held run of this state in helda characterise
* (the two storage-loop nets alone let the operating point fall to Q high), so that it is the stored one
.nodeset v(X1.N_M5_g)=0 v(X1.N_M3_d)=0.7 v(X1.N_M1_d)=0 v(X1.N_M7_d)=0 v(X1.N_M0_s)=0.7
.nodeset v(X1.N_M10_d)=0.7 v(X1.N_M12_d)=0.7 v(X1.N_M4_d)=0.666 v(X1.N_M2_d)=0.0265

.control
op
print i(vvdd) i(vd) i(vclk) v(q)
.endc
.end
