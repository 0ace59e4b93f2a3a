* on-current of one fin per device type, gate and drain at the supply
.include "$model"
.temp $temp
.param vdd=$vdd
.option num_threads=1
vdn dn 0 {vdd}
vgn gn 0 {vdd}
nmn dn gn 0 0 nmos_rvt L=2e-08 nfin=1
vdp dp 0 0
vgp gp 0 0
vsp sp 0 {vdd}
nmp dp gp sp sp pmos_rvt L=2e-08 nfin=1
.tran 1p 10p 0 {max_step}
.meas tran ion_n find i(vdn) at=5p
.meas tran ion_p find i(vdp) at=5p
.end
