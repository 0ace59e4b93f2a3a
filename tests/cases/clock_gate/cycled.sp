ICGx1 enable setup testbench with an earlier clock cycle
* SE is tied low. The first CLK cycle stores the enable level opposite to the one that ENA brings
* before the second CLK rise, which is the tested edge.
.include "$model"
.temp 25
.param vdd=0.7

$cell

VVDD vdd 0 'vdd'
X1 0 vdd ENA 0 CLK GCLK ICGx1_ASAP7_75t_R
VENA ENA 0 pwl($ena)
VCLK CLK 0 pwl($clk)
CLOAD GCLK 0 0.72f

.tran 1p $end 0 5p uic

* GCLK settles from its uic start in the first few ps, so the earlier window opens at 50 ps
.meas tran gclk_earlier max v(GCLK) from=50p to=$earlier
.meas tran clk_half when v(CLK)=0.35 rise=2
.meas tran gclk_half when v(GCLK)=0.35 rise=1 td=$clk_start
.meas tran gclk_end find v(GCLK) at=$last
.meas tran gclk_top max v(GCLK) from=$first to=$end
.end
