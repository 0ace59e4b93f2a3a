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

proc report_arrivals {case} {
  foreach edge {rise fall} {
    set ends [find_timing_paths -${edge}_to [get_pins capture/D] -path_delay max]
    if {[llength $ends] != 1} {
      puts "Error: $case $edge has [llength $ends] paths to capture/D"
      exit 1
    }
    set points [get_property [lindex $ends 0] points]
    set last [lindex $points end]
    set pin [get_full_name [get_property $last pin]]
    if {$pin ne "capture/D"} {
      puts "Error: $case $edge path ends at $pin"
      exit 1
    }
    foreach point $points {
      puts "point $case $edge [get_full_name [get_property $point pin]] [get_property $point arrival]"
    }
    puts "arrival $case $edge [get_property $last arrival]"
    report_checks -${edge}_to capture/D -path_delay max -fields {slew cap input_pins} -format full -digits 3
  }
}

# real pin loads
report_arrivals real

# written before set_load to keep the extra load out of the SDF
write_sdf -no_timestamp -no_version -digits 3 $::env(HELDA_SDF)

# extra load on the middle net
set_load $::env(HELDA_EXTRA_LOAD) [get_nets launch_qn]
report_arrivals loaded
