library ("gate") {
    time_unit : "1ns";
    lu_table_template ("vio_2_3") {
        variable_1 : "related_pin_transition";
        variable_2 : "constrained_pin_transition";
        index_1("1, 2");
        index_2("1, 2, 3");
    }
    lu_table_template ("rev_3_2") {
        variable_1 : "constrained_pin_transition";
        variable_2 : "related_pin_transition";
        index_1("1, 2, 3");
        index_2("1, 2");
    }
    lu_table_template ("width_3") {
        variable_1 : "related_pin_transition";
        index_1("1, 2, 3");
    }
    cell ("ff_gate") {
        pin ("CLK") {
            direction : "input";
            timing () {
                related_pin : "CLK";
                timing_type : "min_pulse_width";
                rise_constraint ("width_3") {
                    index_1("0.01, 0.1, 0.5");
                    values("0.14, 0.2, 0.83");
                }
            }
        }
        pin ("D") {
            direction : "input";
            timing () {
                related_pin : "CLK";
                timing_type : "setup_rising";
                rise_constraint ("vio_2_3") {
                    index_1("0.01, 0.5");
                    index_2("0.02, 0.4, 1.5");
                    values("0.11, 0.12, 0.14", \
                        "0.21, 0.25, 0.3");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : "hold_rising";
                rise_constraint ("rev_3_2") {
                    index_1("0.02, 0.4, 1.5");
                    index_2("0.01, 0.5");
                    values("-0.11, -0.21", \
                        "-0.12, -0.25", \
                        "-0.14, -0.3");
                }
            }
        }
    }
}
