HELDA device table of $device nfin=$nfin
.include "$model"
.option num_threads=1
.temp $temp

vd d 0 0
vg g 0 0
ndev d g 0 0 $device L=$length nfin=$nfin

.control
save i(vd) @ndev[qg] @ndev[qd] @ndev[qs]
dc vd $drain_start $drain_stop $drain_step vg $gate_start $gate_stop $gate_step
wrdata table.txt i(vd) @ndev[qg] @ndev[qd] @ndev[qs]
.endc
.end
