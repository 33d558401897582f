source [file join [file dirname [info script]] design.tcl]
ur_design {UR_NET UR_FROM UR_THROUGH UR_TO}
report_net -digits 6 $::env(UR_NET)
set paths [find_timing_paths -unconstrained -rise_from [get_ports $::env(UR_FROM)] -to [get_ports $::env(UR_TO)]]
if {[llength $paths] != 1} { puts "Error: [llength $paths] paths from $::env(UR_FROM) to $::env(UR_TO)"; exit 1 }
foreach point [get_property [lindex $paths 0] points] {
  set pin [get_property $point pin]
  if {[get_full_name $pin] eq $::env(UR_THROUGH)} {
    puts "UR through = [get_property $point arrival]"
  }
}
set last [lindex [get_property [lindex $paths 0] points] end]
puts "UR arrival = [get_property $last arrival]"
report_checks -unconstrained -rise_from [get_ports $::env(UR_FROM)] -to [get_ports $::env(UR_TO)] \
  -digits 6 -fields {slew cap}
