load for the mapping test: an rc ladder under a fast sine, kept only for its last microsecond
vin in 0 sin(0 0.7 10g)
r1 in n1 1k
c1 n1 0 1f
r2 n1 n2 1k
c2 n2 0 1f
r3 n2 n3 1k
c3 n3 0 1f
.tran 1p 1 0.999999
.print tran v(n3)
.end
