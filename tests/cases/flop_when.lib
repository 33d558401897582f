library (case_when) {
  cell ("f_when") {
    pin ("Q") {
      direction : "output";
@GROUP@
      timing () {
        related_pin : "CLK";
        timing_type : "rising_edge";
        when : "(D&!SCE)";
        cell_rise ("del_2_2") {
          index_1 ("0.01, 0.5");
          index_2 ("0.001, 0.01");
          values ("0.3, 0.1", "0.4, 0.8");
        }
      }
@GROUP@
      timing () {
        related_pin : "CLK";
        timing_type : "rising_edge";
        when : "(D&SCE&SCD)";
        cell_rise ("del_2_2") {
          index_1 ("0.01, 0.5");
          index_2 ("0.001, 0.01");
          values ("0.2, 0.2", "0.5, 0.7");
        }
      }
@GROUP@
    }
  }
}
