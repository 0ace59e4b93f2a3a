* two-stage buffer with parasitic networks, written for the netlist reader tests

.subckt PM_BUFt%A vss 1 2 3
c1 1 vss 0.1f
c2 3 vss 0.2f
r1 1 4 10
r2 4 2 5
r3 4 3 5
.ends

.subckt PM_BUFt%5 vss 1 2 3 4
c1 2 vss 0.05f
r1 1 2 1
r2 2 3 1
r3 2 4 1
.ends

.subckt PM_BUFt%9 vss 1 2 3
c1 1 vss 0.3f
r1 1 2 1
r2 1 3 1
.ends

.subckt BUFt VSS VDD A Y
M0 N_M0_d N_M0_g VSS VSS nmos_rvt L=2e-08 W=2.7e-08 nfin=1 $X=0.1 $Y=0.027
M1 N_M1_d N_M1_g VDD VDD pmos_rvt L=2e-08 W=2.7e-08 nfin=1 $X=0.1
+ $Y=0.216
M2 N_M2_d N_M2_g N_M2_s VSS nmos_rvt L=2e-08 W=5.4e-08 nfin=2 $X=0.2 $Y=0.027
M3 N_M3_d N_M3_g VDD VDD pmos_rvt L=2e-08 W=5.4e-08 nfin=2 $X=0.2 $Y=0.216
M4 N_M2_s VDD vss VSS nmos_rvt L=2e-08 W=5.4e-08 nfin=2 $X=0.3 $Y=0.027
x_PM_BUFt%A vss A N_M0_g N_M1_g PM_BUFt%A
x_PM_BUFt%5 vss N_M0_d N_M1_d N_M2_g N_M3_g PM_BUFt%5
x_PM_BUFt%9 vss Y N_M2_d N_M3_d PM_BUFt%9
cc_1 N_M0_g N_M2_g 0.02f
cc_2 N_M1_d n_m1_g 0.03f
cc_3 N_M3_d VDD 0.04f
cc_4 Y N_M2_d 0.5f
cc_5 vdd VSS 1f
.ends
