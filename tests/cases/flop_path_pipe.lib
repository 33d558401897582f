library ("flop_path_pipe") {
  delay_model : "table_lookup";
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1mA";
  pulling_resistance_unit : "1kohm";
  capacitive_load_unit (1, "pf");
  input_threshold_pct_rise : 50;
  input_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  output_threshold_pct_fall : 50;
  slew_lower_threshold_pct_rise : 20;
  slew_lower_threshold_pct_fall : 20;
  slew_upper_threshold_pct_rise : 80;
  slew_upper_threshold_pct_fall : 80;
  slew_derate_from_library : 1;
  nom_process : 1;
  nom_voltage : 1.8;
  nom_temperature : 25;
  operating_conditions ("tt_025C_1v80") {
    voltage : 1.8;
    process : 1;
    temperature : 25;
  }
  default_operating_conditions : "tt_025C_1v80";
  voltage_map ("VGND", 0);
  voltage_map ("VNB", 0);
  voltage_map ("VPB", 1.8);
  voltage_map ("VPWR", 1.8);
  lu_table_template ("del_2_3") {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("1, 2");
    index_2 ("1, 2, 3");
  }
  lu_table_template ("load_first_3_2") {
    variable_1 : total_output_net_capacitance;
    variable_2 : input_net_transition;
    index_1 ("1, 2, 3");
    index_2 ("1, 2");
  }
  lu_table_template ("vio_3_3") {
    variable_1 : related_pin_transition;
    variable_2 : constrained_pin_transition;
    index_1 ("1, 2, 3");
    index_2 ("1, 2, 3");
  }
  lu_table_template ("vio_constrained_first_3_3") {
    variable_1 : constrained_pin_transition;
    variable_2 : related_pin_transition;
    index_1 ("1, 2, 3");
    index_2 ("1, 2, 3");
  }
  cell ("sky130_fd_sc_hd__inv_8") {
    area : 16.2656;
    pg_pin ("VGND") {
      pg_type : "primary_ground";
      voltage_name : "VGND";
    }
    pg_pin ("VNB") {
      pg_type : "pwell";
      voltage_name : "VNB";
    }
    pg_pin ("VPB") {
      pg_type : "nwell";
      voltage_name : "VPB";
    }
    pg_pin ("VPWR") {
      pg_type : "primary_power";
      voltage_name : "VPWR";
    }
    pin ("A") {
      direction : "input";
      capacitance : 0.016;
      rise_capacitance : 0.016;
      fall_capacitance : 0.015;
    }
    pin ("Y") {
      direction : "output";
      function : "(!A)";
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise ("del_2_3") {
          index_1 ("0.01, 1.5");
          index_2 ("0.0005, 0.02, 0.2");
          values ("0.02, 0.04, 0.3", \
            "0.06, 0.08, 0.34");
        }
        rise_transition ("del_2_3") {
          index_1 ("0.01, 1.5");
          index_2 ("0.0005, 0.02, 0.2");
          values ("0.2, 0.2, 0.2", \
            "0.2, 0.2, 0.2");
        }
        cell_fall ("del_2_3") {
          index_1 ("0.01, 1.5");
          index_2 ("0.0005, 0.02, 0.2");
          values ("0.015, 0.03, 0.2", \
            "0.05, 0.065, 0.235");
        }
        fall_transition ("del_2_3") {
          index_1 ("0.01, 1.5");
          index_2 ("0.0005, 0.02, 0.2");
          values ("0.2, 0.2, 0.2", \
            "0.2, 0.2, 0.2");
        }
      }
    }
  }
  cell ("sky130_fd_sc_hd__sdfrtp_1") {
    area : 31.28;
    pg_pin ("VGND") {
      pg_type : "primary_ground";
      voltage_name : "VGND";
    }
    pg_pin ("VNB") {
      pg_type : "pwell";
      voltage_name : "VNB";
    }
    pg_pin ("VPB") {
      pg_type : "nwell";
      voltage_name : "VPB";
    }
    pg_pin ("VPWR") {
      pg_type : "primary_power";
      voltage_name : "VPWR";
    }
    ff ("IQ", "IQ_N") {
      clear : "!RESET_B";
      clocked_on : "CLK";
      next_state : "(D&!SCE) | (SCD&SCE)";
    }
    pin ("CLK") {
      direction : "input";
      capacitance : 0.0019;
      clock : true;
    }
    pin ("D") {
      direction : "input";
      capacitance : 0.001;
      nextstate_type : data;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint ("vio_3_3") {
          index_1 ("0.01, 0.1, 0.5");
          index_2 ("0.02, 0.1, 0.3");
          values ("0.1, 0.11, 0.14", \
            "0.12, 0.135, 0.17", \
            "0.19, 0.21, 0.26");
        }
        fall_constraint ("vio_constrained_first_3_3") {
          index_1 ("0.02, 0.1, 0.3");
          index_2 ("0.01, 0.1, 0.5");
          values ("0.1, 0.12, 0.19", \
            "0.11, 0.135, 0.21", \
            "0.14, 0.17, 0.26");
        }
      }
    }
    pin ("RESET_B") {
      direction : "input";
      capacitance : 0.0019;
    }
    pin ("SCD") {
      direction : "input";
      capacitance : 0.0012;
      nextstate_type : scan_in;
    }
    pin ("SCE") {
      direction : "input";
      capacitance : 0.0022;
      nextstate_type : scan_enable;
    }
    pin ("Q") {
      direction : "output";
      function : "IQ";
      timing () {
        related_pin : "CLK";
        timing_sense : non_unate;
        timing_type : rising_edge;
        cell_rise ("del_2_3") {
          index_1 ("0.01, 1.5");
          index_2 ("0.0005, 0.01, 0.2");
          values ("0.15, 0.22, 1.5", \
            "0.24, 0.33, 1.6");
        }
        rise_transition ("del_2_3") {
          index_1 ("0.01, 1.5");
          index_2 ("0.0005, 0.01, 0.2");
          values ("0.02, 0.1, 1.9", \
            "0.02, 0.1, 1.9");
        }
        cell_fall ("load_first_3_2") {
          index_1 ("0.0005, 0.01, 0.2");
          index_2 ("0.01, 1.5");
          values ("0.16, 0.25", \
            "0.2, 0.3", \
            "0.7, 0.82");
        }
        fall_transition ("load_first_3_2") {
          index_1 ("0.0005, 0.01, 0.2");
          index_2 ("0.01, 1.5");
          values ("0.02, 0.02", \
            "0.06, 0.06", \
            "0.78, 0.78");
        }
      }
    }
  }
}
