# library, netlist, input slew and case analysis from the environment
proc ur_design {needed} {
  foreach v [concat {UR_LIB UR_VERILOG UR_CASE UR_SLEW} $needed] {
    if {![info exists ::env($v)]} { puts "Error: $v is not set"; exit 1 }
  }
  read_liberty $::env(UR_LIB)
  read_verilog $::env(UR_VERILOG)
  link_design top
  set_input_transition $::env(UR_SLEW) [all_inputs]
  foreach pair $::env(UR_CASE) {
    lassign [split $pair =] port value
    set_case_analysis $value [get_ports $port]
  }
}
