# run as: sta -no_init -no_splash -exit tests/cases/power/flop.tcl with HELDA_LIBERTY,
# HELDA_PERIOD and HELDA_CLOCK_SLEW (ps), HELDA_DATA_SLEW (ps), HELDA_LOAD (fF),
# HELDA_DATA_ACTIVITY (toggles a clock cycle) and HELDA_DATA_DUTY set

foreach name {HELDA_LIBERTY HELDA_PERIOD HELDA_CLOCK_SLEW HELDA_DATA_SLEW HELDA_LOAD
              HELDA_DATA_ACTIVITY HELDA_DATA_DUTY} {
  if {![info exists ::env($name)] || $::env($name) eq ""} {
    puts "Error: $name is not set"
    exit 1
  }
}
set cases_dir [file dirname [file normalize [info script]]]

read_liberty $::env(HELDA_LIBERTY)
read_verilog [file join $cases_dir flop.v]
link_design power_flop
set_cmd_units -time ps -capacitance fF

# clock, data and load
create_clock -name clk -period $::env(HELDA_PERIOD) [get_ports clk]
set_clock_transition $::env(HELDA_CLOCK_SLEW) [get_clocks clk]
set_input_transition $::env(HELDA_DATA_SLEW) [get_ports d]
set_load $::env(HELDA_LOAD) [get_ports qn]
set_power_activity -input_ports [get_ports d] -activity $::env(HELDA_DATA_ACTIVITY) -duty $::env(HELDA_DATA_DUTY)

# propagated activities, then the flop's power
foreach pin {flop/CLK flop/D flop/QN} {
  puts "activity $pin [get_property [get_pins $pin] activity]"
}
report_power -instances [get_cells flop] -digits 6
