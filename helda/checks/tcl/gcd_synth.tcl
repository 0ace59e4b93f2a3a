# run as: yosys -c gcd_synth.tcl, with FLOW_HOME set and HELDA_POWER_DIR naming the output folder
# (helda power also sets TMPDIR, TERM, COLUMNS and INPUTRC for abc, as helda/checks/mapping.py does)

foreach name {FLOW_HOME HELDA_POWER_DIR} {
  if {![info exists ::env($name)] || $::env($name) eq ""} {
    puts "ERROR: $name is not set"
    exit 1
  }
}
set platform [file join $::env(FLOW_HOME) platforms asap7]
set lib_dir [file join $platform lib NLDM]
set out_dir [file normalize $::env(HELDA_POWER_DIR)]
file mkdir $out_dir

set flop_cell DFFHQNx1_ASAP7_75t_R
set seq_lib [file join $lib_dir asap7sc7p5t_SEQ_RVT_TT_nldm_220123.lib]
set gate_libs {}
foreach name {asap7sc7p5t_AO_RVT_TT_nldm_211120.lib.gz asap7sc7p5t_INVBUF_RVT_TT_nldm_220122.lib.gz
              asap7sc7p5t_OA_RVT_TT_nldm_211120.lib.gz asap7sc7p5t_SIMPLE_RVT_TT_nldm_211120.lib.gz} {
  lappend gate_libs [file join $lib_dir $name]
}
foreach path [concat [list $seq_lib] $gate_libs] {
  if {![file isfile $path]} {
    puts "ERROR: library not found: $path"
    exit 1
  }
}

# every sequential cell of the kit but the flop is kept out of dfflibmap
set stream [open $seq_lib]
set seq_cells [lmap {whole cell} [regexp -all -inline {cell\s*\(\s*"?([^\s")]+)"?\s*\)} [read $stream]] {set cell}]
close $stream
if {[lsearch -exact $seq_cells $flop_cell] < 0} {
  puts "ERROR: $flop_cell is not in $seq_lib"
  exit 1
}
set flop_dont_use {}
foreach cell $seq_cells {
  if {$cell ne $flop_cell} {
    lappend flop_dont_use -dont_use $cell
  }
}

# DONT_USE_CELLS of the asap7 platform that abc can pick
set gate_dont_use {-dont_use *x1p*_ASAP7* -dont_use *xp*_ASAP7*}

# generic synthesis
yosys read_liberty -lib $seq_lib
foreach path $gate_libs {
  yosys read_liberty -lib $path
}
yosys read_verilog [file join $::env(FLOW_HOME) designs src gcd gcd.v]
yosys synth -top gcd -flatten
yosys opt_clean -purge
yosys write_json -noscopeinfo [file join $out_dir gcd_generic.json]

# flip-flops
yosys dfflibmap -liberty $seq_lib {*}$flop_dont_use

# gates
# The default &nf mapper of this yosys-abc crashes on the ASAP7 gate libraries, so the classic mapper is used.
set abc_libs {}
foreach path $gate_libs {
  lappend abc_libs -liberty $path
}
yosys abc {*}$abc_libs {*}$gate_dont_use -script "+strash;dch,-f;map;topo"
yosys opt_clean -purge

# constants and assigns as cells, since OpenSTA links a plain netlist
yosys setundef -zero
yosys hilomap -singleton -hicell TIEHIx1_ASAP7_75t_R H -locell TIELOx1_ASAP7_75t_R L
yosys insbuf -buf BUFx2_ASAP7_75t_R A Y
yosys splitnets -ports
yosys opt_clean -purge

yosys tee -o [file join $out_dir synth_stat.txt] stat -liberty $seq_lib {*}$abc_libs
yosys write_json -noscopeinfo [file join $out_dir gcd_mapped.json]
yosys write_verilog -noattr -noexpr -nohex -nodec [file join $out_dir gcd.v]
