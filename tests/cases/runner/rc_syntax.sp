rc with an unknown element
v1 in 0 pwl(0 0 10p 0 11p 1)
r1 in out 1k
c1 out 0 100f
q1 out
.tran 1p 1n 0 {max_step}
.meas tran tdel trig v(in) val=0.5 rise=1 targ v(out) val=0.5 rise=1
.end
