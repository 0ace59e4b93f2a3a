HELDA leakage of $cell
.include "$model"
.option num_threads=1 seed=1 gmin=1e-15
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
