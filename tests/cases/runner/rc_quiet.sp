rc input held low
.param vdd=1
v1 in 0 0
r1 in out 1k
c1 out 0 100f
.tran 1p 1n 0 {max_step}
.meas tran tdel trig v(in) val='vdd/2' rise=1 targ v(out) val='vdd/2' rise=1
.meas tran vend find v(out) at=1n
.end
