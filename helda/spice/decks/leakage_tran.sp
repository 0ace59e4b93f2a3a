HELDA quiescent transient of $cell in one state
.include "$model"
* KLU because the sparse solver fails the operating point of held states with the clock at 0 V;
* a run that stops with a time step too small is rerun with the sparse solver
.option num_threads=1 seed=1 gmin=1e-15 {matrix}
.temp $temp
.param vdd=$vdd

$subckt

VVDD vdd 0 'vdd'
$instance

$sources

* .ic on the loop nets picks the stored state, or .nodeset on every net from such a held run;
* the end value of each output is checked against the state
$hold

.tran 1p 20p 0 {max_step}

* the supply current that a transient draws in this state at the default tolerances, as the energy
* runs do: their windows subtract it; its operating point at these tolerances is read for the report
.meas tran quiescent_current avg i(vvdd) from=5p to=15p
.meas tran default_current find i(vvdd) at=0
$measures
.end
