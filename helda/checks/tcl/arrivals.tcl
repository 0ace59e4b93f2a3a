# arrivals at the capture pin for both edges, printed as lines that helda paths reads

proc report_arrivals {case format {endpoint capture/D}} {
  foreach edge {rise fall} {
    set ends [find_timing_paths -${edge}_to [get_pins $endpoint] -path_delay max]
    if {[llength $ends] != 1} {
      puts "Error: $case $edge has [llength $ends] paths to $endpoint"
      exit 1
    }
    set points [get_property [lindex $ends 0] points]
    set last [lindex $points end]
    set pin [get_full_name [get_property $last pin]]
    if {$pin ne $endpoint} {
      puts "Error: $case $edge path ends at $pin"
      exit 1
    }
    foreach point $points {
      puts "point $case $edge [get_full_name [get_property $point pin]] [get_property $point arrival]"
    }
    puts "arrival $case $edge [get_property $last arrival]"
    report_checks -${edge}_to $endpoint -path_delay max -fields {slew cap input_pins} -format $format -digits 3
  }
}
