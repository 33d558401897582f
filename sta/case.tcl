source [file join [file dirname [info script]] design.tcl]
ur_design {UR_FROM UR_EDGE UR_TO UR_LOAD}
set_load $::env(UR_LOAD) [get_ports $::env(UR_TO)]
set paths [find_timing_paths -unconstrained -$::env(UR_EDGE)_from [get_ports $::env(UR_FROM)] \
             -to [get_ports $::env(UR_TO)]]
if {[llength $paths] != 1} { puts "Error: [llength $paths] paths from $::env(UR_FROM) to $::env(UR_TO)"; exit 1 }
set last [lindex [get_property [lindex $paths 0] points] end]
puts "UR arrival = [get_property $last arrival]"
report_checks -unconstrained -$::env(UR_EDGE)_from [get_ports $::env(UR_FROM)] \
  -to [get_ports $::env(UR_TO)] -digits 6 -fields {slew cap}
