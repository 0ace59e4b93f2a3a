HELDA pulse width probe of $cell
.include "$model"
* KLU, because the sparse solver took 24 times longer on a SDFHx1 delay deck for the same delay and
* ran a SDFHx1 energy deck past the 15-minute guard that KLU finishes in 12 s
.option num_threads=1 seed=1 klu
.temp $temp
.param vdd=$vdd

$subckt

VVDD vdd 0 'vdd'
$instance

$sources
$load

.tran 1p $end 0 {max_step} uic

$measures
.end
