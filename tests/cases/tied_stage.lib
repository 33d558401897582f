/* written for tests/test_predict.py: one cell, A's timing group under B&C and a second one that
   the chain's ties do not select. Under B&C each table is a + b*slew + k*load (cell_rise 0.014,
   0.2, 5; cell_fall 0.01, 0.25, 3; rise_transition 0.002, 0.2, 1.5; fall_transition 0.001, 0.3,
   1.2), so every corner differs and bilinear interpolation is exact */
library (tied) {
  cell ("sky130_fd_sc_hd__nand3_2") {
    pin ("A") {
      direction : "input";
      rise_capacitance : 0.004;
      fall_capacitance : 0.003;
    }
    pin ("Y") {
      direction : "output";
      function : "(!A) | (!B) | (!C)";
      timing () {
        related_pin : "A";
        timing_type : combinational;
        when : "(!B&C)";
        cell_rise ("t") { index_1 ("0.01, 0.1"); index_2 ("0.001, 0.1"); values ("9, 9", "9, 9"); }
        cell_fall ("t") { index_1 ("0.01, 0.1"); index_2 ("0.001, 0.1"); values ("9, 9", "9, 9"); }
        rise_transition ("t") { index_1 ("0.01, 0.1"); index_2 ("0.001, 0.1"); values ("9, 9", "9, 9"); }
        fall_transition ("t") { index_1 ("0.01, 0.1"); index_2 ("0.001, 0.1"); values ("9, 9", "9, 9"); }
      }
      timing () {
        related_pin : "A";
        timing_type : combinational;
        when : "(B&C)";
        cell_rise ("t") { index_1 ("0.005, 0.01, 0.02"); index_2 ("0.001, 0.005, 0.01");
          values ("0.02, 0.04, 0.065", "0.021, 0.041, 0.066", "0.023, 0.043, 0.068"); }
        cell_fall ("t") { index_1 ("0.005, 0.01, 0.02"); index_2 ("0.001, 0.005, 0.01");
          values ("0.01425, 0.02625, 0.04125", "0.0155, 0.0275, 0.0425", "0.018, 0.03, 0.045"); }
        rise_transition ("t") { index_1 ("0.005, 0.01, 0.02"); index_2 ("0.001, 0.005, 0.01");
          values ("0.0045, 0.0105, 0.018", "0.0055, 0.0115, 0.019", "0.0075, 0.0135, 0.021"); }
        fall_transition ("t") { index_1 ("0.005, 0.01, 0.02"); index_2 ("0.001, 0.005, 0.01");
          values ("0.0037, 0.0085, 0.0145", "0.0052, 0.01, 0.016", "0.0082, 0.013, 0.019"); }
      }
    }
  }
}
