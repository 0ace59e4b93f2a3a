# run as: sta -no_init -no_splash -exit power.tcl, with FLOW_HOME set,
# HELDA_SEQ_LIBERTY naming the one sequential library, HELDA_NETLIST the gcd netlist of
# gcd_synth.tcl and HELDA_POWER_DIR the folder of the reports

foreach name {FLOW_HOME HELDA_SEQ_LIBERTY HELDA_NETLIST HELDA_POWER_DIR} {
  if {![info exists ::env($name)] || $::env($name) eq ""} {
    puts "Error: $name is not set"
    exit 1
  }
}
set lib_dir [file join $::env(FLOW_HOME) platforms asap7 lib NLDM]
set out_dir [file normalize $::env(HELDA_POWER_DIR)]
set flop_cell DFFHQNx1_ASAP7_75t_R
set transition_ps 20

# gate libraries first, so their units (ps, fF) are the command units
foreach name {asap7sc7p5t_AO_RVT_TT_nldm_211120.lib.gz asap7sc7p5t_INVBUF_RVT_TT_nldm_220122.lib.gz
              asap7sc7p5t_OA_RVT_TT_nldm_211120.lib.gz asap7sc7p5t_SIMPLE_RVT_TT_nldm_211120.lib.gz} {
  read_liberty [file join $lib_dir $name]
}
puts "begin sequential library $::env(HELDA_SEQ_LIBERTY)"
read_liberty $::env(HELDA_SEQ_LIBERTY)
puts "end sequential library"

if {[llength [get_lib_cells -quiet */$flop_cell]] == 0} {
  puts "Error: $flop_cell is in none of the libraries read"
  exit 1
}

read_verilog $::env(HELDA_NETLIST)
link_design gcd
read_sdc [file join $::env(FLOW_HOME) designs asap7 gcd constraint.sdc]
set_clock_transition $transition_ps [get_clocks core_clock]
set_input_transition $transition_ps [all_inputs]

# the linked flops and their library
set flops [get_cells -filter "ref_name == $flop_cell"]
set flop_lib ""
if {[llength $flops] > 0} {
  set flop_lib [get_name [get_property [get_property [lindex $flops 0] liberty_cell] library]]
}
puts "flops $flop_cell [llength $flops] $flop_lib"
puts "instances [llength [get_cells *]]"

# default activities
report_activity_annotation -report_unannotated > [file join $out_dir activity.rpt]
report_power -digits 4 > [file join $out_dir power.rpt]
report_power -digits 4 -instances $flops > [file join $out_dir flops.rpt]

# activity seeds as used above (density per second, duty, origin)
set data_port [lindex [all_inputs -no_clocks] 0]
puts "activity input [get_full_name $data_port] [get_property $data_port activity]"
puts "activity clock clk [get_property [get_ports clk] activity]"
