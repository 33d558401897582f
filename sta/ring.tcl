# A chain of rtl/chain.v, mapped by yosys/map.ys, timed from its input to stage N's output.
# Set ahead of it (path_sta.py): lib verilog top sides slew_rise slew_fall stages pin output spice
# subckts models. report_checks and report_dcalc print between UMBER markers for path_sta.py.
read_liberty $lib
read_verilog $verilog
link_design $top
foreach side $sides {
  set_case_analysis [lindex $side 1] [get_ports [lindex $side 0]]
}
set_input_transition -rise $slew_rise [get_ports in]
set_input_transition -fall $slew_fall [get_ports in]
# the path ends at the port out, on stage N's output net with the last load and the fan-out stages
foreach edge {rise fall} {
  puts "UMBER-CHECKS $edge"
  report_checks -${edge}_from [get_ports in] -to [get_ports out] -unconstrained -format full \
    -digits 5 -fields {slew cap input_pins}
  puts "UMBER-END $edge"
}
for {set k 1} {$k <= $stages} {incr k} {
  set inst "s\\\[$k\\\].st"
  puts "UMBER-DCALC s$k"
  report_dcalc -from [get_pins $inst/$pin] -to [get_pins $inst/$output] -digits 5
  puts "UMBER-END s$k"
}
if {$spice ne ""} {
  foreach edge {rise fall} {
    write_path_spice -path_args [list -${edge}_from in -to out -unconstrained] -spice_file $spice.$edge \
      -lib_subckt_file $subckts -model_file $models -power VPWR -ground VGND -simulator ngspice
  }
}
