# run as: sta -no_init -no_splash -exit gated_path.tcl
# with HELDA_LIBERTY, HELDA_NETLIST (designs/paths/gated_path.v), HELDA_CLOCK_SLEW and HELDA_DATA_SLEW (ps)
# and HELDA_EXTRA_LOAD (fF) set

foreach name {HELDA_LIBERTY HELDA_NETLIST HELDA_CLOCK_SLEW HELDA_DATA_SLEW HELDA_EXTRA_LOAD} {
  if {![info exists ::env($name)] || $::env($name) eq ""} {
    puts "Error: $name is not set"
    exit 1
  }
}
read_liberty $::env(HELDA_LIBERTY)
read_verilog $::env(HELDA_NETLIST)
link_design gated_path
set_cmd_units -time ps -capacitance fF

# The clock is propagated so that the launch clock arrives through the gate's CLK to GCLK arc.
create_clock -name clk -period 1000 [get_ports clk]
set_clock_transition $::env(HELDA_CLOCK_SLEW) [get_clocks clk]
set_input_transition $::env(HELDA_CLOCK_SLEW) [get_ports clk]
set_propagated_clock [get_clocks clk]

# enable and data from ports on the clock edge
set_input_delay 0 -clock clk [get_ports {ena d}]
set_input_transition $::env(HELDA_DATA_SLEW) [get_ports {ena d}]

source [file join [file dirname [info script]] arrivals.tcl]

# Only OpenSTA's endpoint line says whether it took the ENA check as a clock-gating check,
# so the report of each check is kept and searched.
proc report_gating {} {
  foreach {role delay} {setup max hold min} {
    foreach edge {rise fall} {
      set ends [find_timing_paths -${edge}_to [get_pins gate/ENA] -path_delay $delay]
      if {[llength $ends] != 1} {
        puts "gating $role $edge none"
        continue
      }
      set end [lindex $ends 0]
      if {![$end is_check] || [$end check_role] ne $role} {
        puts "gating $role $edge none"
        continue
      }
      set margin [sta::format_time [$end margin] 3]

      # report_checks frees the path ends found above, so $end is not used after it. The body
      # runs in with_output_to_variable's own frame and is built with the values in it.
      with_output_to_variable text [list report_checks -${edge}_to gate/ENA -path_delay $delay \
                                      -format full_clock_expanded -digits 3]
      puts $text
      set kind [expr {[string match "*clock gating-check end-point*" $text] ? "clock_gate" : "other"}]
      puts "gating $role $edge $kind $margin"
    }
  }
}

# real pin loads
report_arrivals real full_clock_expanded
report_gating

# extra load on the gated clock
set_load $::env(HELDA_EXTRA_LOAD) [get_nets gclk]
report_arrivals loaded full_clock_expanded
