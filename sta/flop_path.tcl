# rtl/flop_pipe.v as umber_ring/flop_path.py maps it, timed from the launch flop's clock through each
# edge of its Q to the capture flop's D. Each path's report prints between UMBER markers beside its deck.
source [file join [file dirname [info script]] design.tcl]
ur_design {UR_PERIOD UR_LOAD UR_SPICE UR_SUBCKTS UR_MODELS}
create_clock -name clk -period $::env(UR_PERIOD) [get_ports clk]
# propagated, so that both clock pins take the input transition of clk (an ideal clock has none)
set_propagated_clock [all_clocks]
set_load $::env(UR_LOAD) [get_ports q]

foreach edge {rise fall} {
  set path [list -from launch/CLK -${edge}_through launch/Q -to capture/D]
  puts "UMBER-CHECKS $edge"
  report_checks {*}$path -path_delay max -format full_clock_expanded -digits 7 -fields {slew cap input_pins}
  puts "UMBER-END $edge"
  write_path_spice -path_args $path -spice_file $::env(UR_SPICE).$edge -lib_subckt_file $::env(UR_SUBCKTS) \
    -model_file $::env(UR_MODELS) -power VPWR -ground VGND -simulator ngspice
}
