# run as: sta -no_init -no_splash -exit paths.tcl
# with HELDA_LIBERTY, HELDA_NETLIST (designs/paths/path.v), HELDA_CLOCK_SLEW (ps), HELDA_EXTRA_LOAD (fF)
# and HELDA_SDF set

foreach name {HELDA_LIBERTY HELDA_NETLIST HELDA_CLOCK_SLEW HELDA_EXTRA_LOAD HELDA_SDF} {
  if {![info exists ::env($name)] || $::env($name) eq ""} {
    puts "Error: $name is not set"
    exit 1
  }
}
read_liberty $::env(HELDA_LIBERTY)
read_verilog $::env(HELDA_NETLIST)
link_design path
set_cmd_units -time ps -capacitance fF

# ideal clock and transparent latch
create_clock -name clk -period 1000 [get_ports clk]
set_clock_transition $::env(HELDA_CLOCK_SLEW) [get_clocks clk]
set_input_transition $::env(HELDA_CLOCK_SLEW) [get_ports clk]
set_case_analysis 1 [get_ports hold]

source [file join [file dirname [info script]] arrivals.tcl]

# real pin loads
report_arrivals real full

# written before set_load to keep the extra load out of the SDF
write_sdf -no_timestamp -no_version -digits 3 $::env(HELDA_SDF)

# extra load on the middle net
set_load $::env(HELDA_EXTRA_LOAD) [get_nets launch_qn]
report_arrivals loaded full
