HELDA timed path $name
.include "$model"
.option num_threads=1 seed=1
.temp $temp
.param vdd=$vdd

$subckt

VVDD vdd 0 'vdd'
$ties
$instances

$sources
$load

.tran 1p $end 0 {max_step} uic

$measures
.end
