ICGx1 enable testbench for an independent bisection
* SE is tied low and ENA makes one rising edge against one rising edge of CLK.
* N_M5_g is the stored node of the enable latch (net 8), low while the gate is enabled.
.include "$model"
.temp 25
.param vdd=0.7

$cell

VVDD vdd 0 'vdd'
X1 0 vdd ENA 0 CLK GCLK ICGx1_ASAP7_75t_R
VENA ENA 0 pwl(0 0 $ena_start 0 $ena_stop 0.7)
VCLK CLK 0 pwl(0 0 $clk_start 0 $clk_stop 0.7)
CLOAD GCLK 0 0.72f

.tran 1p $end 0 5p uic

.meas tran clk_half when v(CLK)=0.35 rise=1
.meas tran gclk_half when v(GCLK)=0.35 rise=1 td=$clk_start
.meas tran gclk_end find v(GCLK) at=$last
.meas tran gclk_top max v(GCLK) from=$first to=$end
.meas tran stored_low min v(x1.N_M5_g) from=$clk_half to=$end
.meas tran stored_high max v(x1.N_M5_g) from=$clk_half to=$end
* max and min skip the window's opening instant, where the node can still be moving
.meas tran stored_at_clock find v(x1.N_M5_g) at=$clk_half
.end
