# inputs from the environment
foreach v {UR_LIB UR_VERILOG UR_FROM UR_EDGE UR_TO UR_CASE UR_SLEW UR_LOAD} {
  if {![info exists ::env($v)]} { puts "Error: $v is not set"; exit 1 }
}
read_liberty $::env(UR_LIB)
read_verilog $::env(UR_VERILOG)
link_design top
set_input_transition $::env(UR_SLEW) [all_inputs]
set_load $::env(UR_LOAD) [get_ports $::env(UR_TO)]
foreach pair $::env(UR_CASE) {
  lassign [split $pair =] port value
  set_case_analysis $value [get_ports $port]
}
set paths [find_timing_paths -unconstrained -$::env(UR_EDGE)_from [get_ports $::env(UR_FROM)] \
             -to [get_ports $::env(UR_TO)]]
if {[llength $paths] != 1} { puts "Error: [llength $paths] paths from $::env(UR_FROM) to $::env(UR_TO)"; exit 1 }
set last [lindex [get_property [lindex $paths 0] points] end]
puts "UR arrival = [get_property $last arrival]"
report_checks -unconstrained -$::env(UR_EDGE)_from [get_ports $::env(UR_FROM)] \
  -to [get_ports $::env(UR_TO)] -digits 6 -fields {slew cap}
