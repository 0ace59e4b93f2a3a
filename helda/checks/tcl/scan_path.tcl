# run as: sta -no_init -no_splash -exit scan_path.tcl
# with HELDA_LIBERTY, HELDA_NETLIST (designs/paths/scan_path.v), HELDA_CLOCK_SLEW (ps) and
# HELDA_EXTRA_LOAD (fF) set

foreach name {HELDA_LIBERTY HELDA_NETLIST HELDA_CLOCK_SLEW HELDA_EXTRA_LOAD} {
  if {![info exists ::env($name)] || $::env($name) eq ""} {
    puts "Error: $name is not set"
    exit 1
  }
}
read_liberty $::env(HELDA_LIBERTY)
read_verilog $::env(HELDA_NETLIST)
link_design scan_path
set_cmd_units -time ps -capacitance fF

# ideal clock, SE and D tied in the netlist
create_clock -name clk -period 1000 [get_ports clk]
set_clock_transition $::env(HELDA_CLOCK_SLEW) [get_clocks clk]
set_input_transition $::env(HELDA_CLOCK_SLEW) [get_ports clk]

source [file join [file dirname [info script]] arrivals.tcl]

# real pin loads
report_arrivals real full capture/SI

# extra load on the shift net
set_load $::env(HELDA_EXTRA_LOAD) [get_nets launch_qn]
report_arrivals loaded full capture/SI
