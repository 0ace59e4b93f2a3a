rc step response
.param vdd=1
v1 in 0 pwl(0 0 10p 0 11p {vdd})
r1 in out 1k
c1 out 0 100f
.tran 1p 1n 0 {max_step}
.meas tran tdel trig v(in) val='vdd/2' rise=1 targ v(out) val='vdd/2' rise=1
.meas tran vtau find v(out) at=110.5p
.meas tran vend find v(out) at=1n
.meas tran never trig v(in) val='vdd/2' rise=1 targ v(out) val='2*vdd' rise=1
.end
