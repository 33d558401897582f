/* written for tests/test_paths.py: a library holding hd inv_8 alone, so that mapping any other
   chain onto it fails */
library (one_cell) {
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  capacitive_load_unit (1, pf);
  cell ("sky130_fd_sc_hd__inv_8") {
    area : 16.2656;
    pin ("A") { direction : input; capacitance : 0.016; }
    pin ("Y") { direction : output; function : "(!A)"; }
  }
}
