SDFHx1 scan enable setup testbench for an independent bisection
* SI is tied low and D rises early. The first CLK rise stores the level that SE is about to deselect,
* and SE then moves before the second CLK rise, which is the tested edge.
.include "$model"
.temp 25
.param vdd=0.7

$cell

VVDD vdd 0 'vdd'
X1 0 vdd CLK SE D SI QN SDFHx1_ASAP7_75t_R
VCLK CLK 0 pwl($clk)
VSE SE 0 pwl($se)
VD D 0 pwl($data)
VSI SI 0 0
CLOAD QN 0 0.72f

.tran 1p $end 0 5p uic

* QN must hold the first stored level through the SE edge until the tested CLK rise
.meas tran qn_held_min min v(QN) from=$held to=$clk_start
.meas tran qn_held_max max v(QN) from=$held to=$clk_start
.meas tran clk_half when v(CLK)=0.35 rise=2
.meas tran qn_half when v(QN)=0.35 $edge=1 td=$clk_start
.meas tran qn_last when v(QN)=0.35 cross=last td=$clk_start
.meas tran qn_end find v(QN) at=$last
.end
