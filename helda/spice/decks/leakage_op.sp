HELDA leakage of $cell in one state: its DC operating point
.include "$model"
* KLU first and the sparse solver on a rerun after a time step too small. The supply current of a state
* is a few hundred pA: at the default abstol of 1e-12 A the operating point of some SDFHx1 states stops
* up to 14% from the one at 1e-15 A, so the flow asks for $abstol A and loosens it only where none is found
.option num_threads=1 seed=1 gmin=1e-15 abstol=$abstol {matrix}
.temp $temp
.param vdd=$vdd

$subckt

VVDD vdd 0 'vdd'
$instance

$sources

* .nodeset on every net from the run that held the state
$hold

* a transient of 1 fs, whose first point is the operating point, so that .meas reads it
.tran 1f 1f 0 {max_step}

.meas tran supply_current find i(vvdd) at=0
$measures
.end
