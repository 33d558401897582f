library ("umber_hd_plain_tt") {
  comment : "umber-ring: hd cells, plain netlist, corner tt_025C_1v80. Tables and capacitances from the project's own ngspice runs; header values and starting index grids read from the kit's shipped Liberty of the same library and corner.";
  technology ("cmos");
  delay_model : "table_lookup";
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1mA";
  pulling_resistance_unit : "1kohm";
  leakage_power_unit : "1nW";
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
  default_max_transition : 1.5;
  operating_conditions ("tt_025C_1v80") {
    voltage : 1.8;
    process : 1;
    temperature : 25;
    tree_type : "balanced_tree";
  }
  default_operating_conditions : "tt_025C_1v80";
  voltage_map ("VSS", 0);
  voltage_map ("KAPWR", 1.8);
  voltage_map ("LOWLVPWR", 1.8);
  voltage_map ("VGND", 0);
  voltage_map ("VNB", 0);
  voltage_map ("VPB", 1.8);
  voltage_map ("VPWR", 1.8);
  voltage_map ("VPWRIN", 1.8);
  lu_table_template ("driver_waveform_template") {
    variable_1 : input_net_transition;
    variable_2 : normalized_voltage;
    index_1 ("1, 2, 3, 4, 5, 6, 7, 8");
    index_2 ("1, 2, 3");
  }
  normalized_driver_waveform ("driver_waveform_template") {
    driver_waveform_name : "ramp";
    index_1 ("0.01, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.5, 0.6507428, 1.5");
    index_2 ("0, 0.5, 1");
    values ("0, 0.008333333, 0.01666667", \
      "0, 0.01920882, 0.03841763", \
      "0, 0.04427744, 0.08855488", \
      "0, 0.1020621, 0.2041242", \
      "0, 0.235259, 0.470518", \
      "0, 0.4166667, 0.8333333", \
      "0, 0.5422857, 1.084571", \
      "0, 1.25, 2.5");
  }
  lu_table_template ("del_1_7_7") {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("1, 2, 3, 4, 5, 6, 7");
    index_2 ("1, 2, 3, 4, 5, 6, 7");
  }
  lu_table_template ("del_1_9_10") {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("1, 2, 3, 4, 5, 6, 7, 8, 9");
    index_2 ("1, 2, 3, 4, 5, 6, 7, 8, 9, 10");
  }
  lu_table_template ("del_1_9_11") {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("1, 2, 3, 4, 5, 6, 7, 8, 9");
    index_2 ("1, 2, 3, 4, 5, 6, 7, 8, 9, 10, 11");
  }
  lu_table_template ("del_1_10_10") {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("1, 2, 3, 4, 5, 6, 7, 8, 9, 10");
    index_2 ("1, 2, 3, 4, 5, 6, 7, 8, 9, 10");
  }
  lu_table_template ("del_1_10_11") {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("1, 2, 3, 4, 5, 6, 7, 8, 9, 10");
    index_2 ("1, 2, 3, 4, 5, 6, 7, 8, 9, 10, 11");
  }
  lu_table_template ("del_1_10_12") {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("1, 2, 3, 4, 5, 6, 7, 8, 9, 10");
    index_2 ("1, 2, 3, 4, 5, 6, 7, 8, 9, 10, 11, 12");
  }
  lu_table_template ("del_1_11_11") {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("1, 2, 3, 4, 5, 6, 7, 8, 9, 10, 11");
    index_2 ("1, 2, 3, 4, 5, 6, 7, 8, 9, 10, 11");
  }
  lu_table_template ("del_1_11_12") {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("1, 2, 3, 4, 5, 6, 7, 8, 9, 10, 11");
    index_2 ("1, 2, 3, 4, 5, 6, 7, 8, 9, 10, 11, 12");
  }
  lu_table_template ("del_1_12_13") {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("1, 2, 3, 4, 5, 6, 7, 8, 9, 10, 11, 12");
    index_2 ("1, 2, 3, 4, 5, 6, 7, 8, 9, 10, 11, 12, 13");
  }
  lu_table_template ("del_1_13_13") {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("1, 2, 3, 4, 5, 6, 7, 8, 9, 10, 11, 12, 13");
    index_2 ("1, 2, 3, 4, 5, 6, 7, 8, 9, 10, 11, 12, 13");
  }
  cell ("sky130_fd_sc_hd__inv_8") {
    area : 11.2608;
    driver_waveform_rise : "ramp";
    driver_waveform_fall : "ramp";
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
      capacitance : 0.01530694;
      rise_capacitance : 0.01618201;
      fall_capacitance : 0.01443187;
      max_transition : 1.5;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
    }
    pin ("Y") {
      direction : "output";
      function : "(!A)";
      max_capacitance : 1.03547;
      max_transition : 1.5;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise ("del_1_11_11") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.08780345, 0.122474, 0.2023925, 0.282311, 0.466527, 0.650743, 1.075371, 1.5");
          index_2 ("0.0005, 0.00178511, 0.00407917, 0.00637323, 0.01456352, 0.0227538, 0.0519949, 0.081236, 0.185633, 0.29003, 1.03547");
          values ("0.0132928, 0.0147642, 0.0173134, 0.0197842, 0.0281944, 0.0362405, 0.0639358, 0.091135, 0.187511, 0.283645, 0.969466", \
            "0.019394, 0.0207136, 0.0230411, 0.0253554, 0.033489, 0.0414722, 0.0693016, 0.0966538, 0.193294, 0.289529, 0.975502", \
            "0.0289357, 0.0313654, 0.0350727, 0.0382591, 0.0471666, 0.05493, 0.0825174, 0.109896, 0.206781, 0.303168, 0.989424", \
            "0.037325, 0.0405601, 0.0455003, 0.0496973, 0.0615873, 0.0708922, 0.0983792, 0.125649, 0.222532, 0.318997, 1.00548", \
            "0.0443588, 0.0482876, 0.054268, 0.0593823, 0.0737064, 0.0848539, 0.114526, 0.141664, 0.238434, 0.334919, 1.02156", \
            "0.0581018, 0.0632874, 0.0712192, 0.0780384, 0.0971864, 0.111983, 0.150392, 0.179061, 0.27547, 0.371882, 1.05867", \
            "0.0700653, 0.0762207, 0.0856971, 0.0938743, 0.117013, 0.134916, 0.181218, 0.215284, 0.312815, 0.409095, 1.09585", \
            "0.0948114, 0.102594, 0.114674, 0.125226, 0.155559, 0.17934, 0.240976, 0.286011, 0.399497, 0.495422, 1.18173", \
            "0.117597, 0.126542, 0.14058, 0.152917, 0.188748, 0.217189, 0.291545, 0.345959, 0.481936, 0.582199, 1.26784", \
            "0.166608, 0.17759, 0.194927, 0.210277, 0.255535, 0.292101, 0.389718, 0.46204, 0.642371, 0.771807, 1.46695", \
            "0.213196, 0.22564, 0.245442, 0.263062, 0.315379, 0.358061, 0.473723, 0.560558, 0.778321, 0.934151, 1.6667");
        }
        rise_transition ("del_1_10_12") {
          index_1 ("0.01, 0.0230506, 0.03809175, 0.0531329, 0.122474, 0.2023925, 0.282311, 0.466527, 0.650743, 1.5");
          index_2 ("0.0005, 0.00178511, 0.00407917, 0.00637323, 0.01456352, 0.0227538, 0.0519949, 0.081236, 0.185633, 0.29003, 0.66275, 1.03547");
          values ("0.00669666, 0.00838356, 0.0113929, 0.0144087, 0.0251591, 0.0359039, 0.0742491, 0.112589, 0.24946, 0.386329, 0.874977, 1.36363", \
            "0.00799477, 0.00922293, 0.0117127, 0.014428, 0.0251585, 0.035905, 0.0742508, 0.11259, 0.249461, 0.386329, 0.874978, 1.36363", \
            "0.0115571, 0.012631, 0.0144334, 0.0166044, 0.025693, 0.0359129, 0.0742538, 0.11259, 0.249462, 0.386331, 0.874979, 1.36363", \
            "0.0136708, 0.0153886, 0.018029, 0.0197936, 0.0276679, 0.036929, 0.0742539, 0.112595, 0.249463, 0.386331, 0.874979, 1.36363", \
            "0.0226646, 0.0252374, 0.0289788, 0.0323929, 0.0418714, 0.0492073, 0.0788826, 0.113683, 0.249475, 0.386334, 0.874983, 1.36363", \
            "0.030864, 0.0344698, 0.0395943, 0.0437871, 0.0558522, 0.0654444, 0.0924715, 0.122443, 0.249542, 0.386341, 0.874985, 1.36363", \
            "0.0377621, 0.0420019, 0.0482253, 0.0535632, 0.068178, 0.0795072, 0.10977, 0.136057, 0.253303, 0.386339, 0.874985, 1.36363", \
            "0.0512967, 0.0567309, 0.0651202, 0.0722577, 0.0921966, 0.107255, 0.14591, 0.175214, 0.275214, 0.394973, 0.874982, 1.36363", \
            "0.0632998, 0.0695629, 0.0794189, 0.0879964, 0.112282, 0.130801, 0.177457, 0.211687, 0.307907, 0.416235, 0.874986, 1.36363", \
            "0.11281, 0.121024, 0.134521, 0.146785, 0.183656, 0.21348, 0.290998, 0.346307, 0.482172, 0.583158, 0.947711, 1.38376");
        }
        cell_fall ("del_1_13_13") {
          index_1 ("0.01, 0.0230506, 0.03809175, 0.0531329, 0.08780345, 0.122474, 0.2023925, 0.282311, 0.466527, 0.650743, 0.863057, 1.075371, 1.5");
          index_2 ("0.0005, 0.00178511, 0.00637323, 0.01046838, 0.01456352, 0.0227538, 0.03737435, 0.0519949, 0.081236, 0.185633, 0.29003, 0.66275, 1.03547");
          values ("0.00851127, 0.00917274, 0.0113913, 0.0132438, 0.0150262, 0.0184816, 0.0244947, 0.0304342, 0.0422407, 0.0842175, 0.126142, 0.27577, 0.425381", \
            "0.0110259, 0.0121661, 0.0154448, 0.0177597, 0.0197132, 0.0231981, 0.0292679, 0.0352471, 0.0471002, 0.0891346, 0.131078, 0.280724, 0.43034", \
            "0.0126011, 0.0140976, 0.0184089, 0.0214557, 0.0240719, 0.028498, 0.0348779, 0.0408674, 0.0527416, 0.0948155, 0.136773, 0.286435, 0.436057", \
            "0.0135488, 0.0153452, 0.0205079, 0.0241676, 0.027312, 0.0326274, 0.0402606, 0.0465567, 0.0584265, 0.100513, 0.142478, 0.292151, 0.441777", \
            "0.0144326, 0.0168194, 0.0236236, 0.0284591, 0.0325988, 0.0396285, 0.0496813, 0.0579643, 0.0716172, 0.113703, 0.155665, 0.305341, 0.454969", \
            "0.0143507, 0.0171795, 0.0253905, 0.0312145, 0.0361847, 0.044617, 0.0567172, 0.0666641, 0.0829927, 0.126971, 0.168899, 0.318552, 0.468175", \
            "0.0121075, 0.015882, 0.0267882, 0.0344663, 0.0410722, 0.0522474, 0.0682193, 0.0813233, 0.102818, 0.157336, 0.199588, 0.349086, 0.49867", \
            "0.00834732, 0.0129446, 0.0260373, 0.0353049, 0.0432718, 0.0567051, 0.0759364, 0.0917125, 0.117528, 0.182748, 0.230407, 0.379723, 0.529232", \
            "-0.00323055, 0.00285034, 0.0201468, 0.0324285, 0.0429388, 0.0607094, 0.0861869, 0.10706, 0.141154, 0.226967, 0.289244, 0.45071, 0.599917", \
            "-0.016912, -0.00965673, 0.0110554, 0.0257559, 0.0383913, 0.0597636, 0.0904243, 0.115552, 0.15661, 0.25971, 0.33429, 0.521732, 0.670928", \
            "-0.0340885, -0.025722, -0.00166818, 0.0154186, 0.0301346, 0.0550842, 0.0909221, 0.120321, 0.168384, 0.28897, 0.376003, 0.593853, 0.753156", \
            "-0.052193, -0.0428798, -0.015984, 0.00322909, 0.0197647, 0.0478701, 0.0882887, 0.121489, 0.175803, 0.312095, 0.410328, 0.655551, 0.833466", \
            "-0.0901488, -0.0792626, -0.047554, -0.0247909, -0.00509858, 0.0284371, 0.0768301, 0.11667, 0.181964, 0.345998, 0.464119, 0.757975, 0.970183");
        }
        fall_transition ("del_1_12_13") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.08780345, 0.122474, 0.2023925, 0.282311, 0.374419, 0.466527, 0.650743, 1.075371, 1.5");
          index_2 ("0.0005, 0.00178511, 0.00637323, 0.01456352, 0.0227538, 0.0519949, 0.081236, 0.1334345, 0.185633, 0.29003, 0.47639, 0.66275, 1.03547");
          values ("0.00294868, 0.00348197, 0.00572519, 0.0100486, 0.0143729, 0.0298114, 0.0452506, 0.072812, 0.100374, 0.155496, 0.253897, 0.352298, 0.549099", \
            "0.00502476, 0.00576985, 0.00794221, 0.0111196, 0.0148518, 0.0298132, 0.0452526, 0.0728127, 0.100374, 0.155497, 0.253897, 0.352298, 0.549099", \
            "0.00885365, 0.00993162, 0.013141, 0.0174518, 0.0209473, 0.0325439, 0.0461804, 0.0728229, 0.100381, 0.1555, 0.2539, 0.3523, 0.549101", \
            "0.0125545, 0.0140763, 0.0182249, 0.0236744, 0.0280409, 0.0399418, 0.0513426, 0.0749787, 0.100822, 0.155503, 0.253906, 0.352301, 0.549101", \
            "0.0157368, 0.0176652, 0.0227388, 0.0292303, 0.0342917, 0.0481097, 0.0589554, 0.0799704, 0.103823, 0.155768, 0.253914, 0.35231, 0.549102", \
            "0.0223102, 0.0248026, 0.0316608, 0.0402105, 0.0467881, 0.0643718, 0.0777342, 0.0972703, 0.117148, 0.162887, 0.25456, 0.352312, 0.549106", \
            "0.0283799, 0.0313891, 0.0395113, 0.0498553, 0.0577348, 0.0784451, 0.0941271, 0.116706, 0.135654, 0.176053, 0.260602, 0.353335, 0.549106", \
            "0.0349542, 0.0383869, 0.047892, 0.0599598, 0.0691955, 0.0931706, 0.111138, 0.136838, 0.158272, 0.195852, 0.273027, 0.360041, 0.549152", \
            "0.0410788, 0.0449644, 0.0556715, 0.0692884, 0.0797597, 0.106742, 0.126816, 0.155356, 0.17902, 0.21877, 0.289463, 0.371263, 0.552172", \
            "0.0528493, 0.0574476, 0.0702334, 0.0865784, 0.0990992, 0.131467, 0.155311, 0.188963, 0.216626, 0.262724, 0.330488, 0.402908, 0.56907", \
            "0.0780861, 0.0838533, 0.100398, 0.12187, 0.138446, 0.181085, 0.212323, 0.255958, 0.291474, 0.34998, 0.433427, 0.503031, 0.641275", \
            "0.102032, 0.108605, 0.127944, 0.153553, 0.173451, 0.224741, 0.26223, 0.314383, 0.356608, 0.425711, 0.523394, 0.604146, 0.740238");
        }
      }
    }
  }
  cell ("sky130_fd_sc_hd__nand3_2") {
    area : 10.0096;
    driver_waveform_rise : "ramp";
    driver_waveform_fall : "ramp";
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
      capacitance : 0.003521428;
      rise_capacitance : 0.003481435;
      fall_capacitance : 0.00356142;
      max_transition : 1.5;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
    }
    pin ("B") {
      direction : "input";
      capacitance : 0.003563636;
      rise_capacitance : 0.003627045;
      fall_capacitance : 0.003500228;
      max_transition : 1.5;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
    }
    pin ("C") {
      direction : "input";
      capacitance : 0.003650434;
      rise_capacitance : 0.003829752;
      fall_capacitance : 0.003471117;
      max_transition : 1.5;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
    }
    pin ("Y") {
      direction : "output";
      function : "(!A) | (!B) | (!C)";
      max_capacitance : 0.26002;
      max_transition : 1.5;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        when : "(B&C)";
        sdf_cond : "B==1'b1&&C==1'b1";
        cell_rise ("del_1_10_11") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.2023925, 0.282311, 0.466527, 0.650743, 1.075371, 1.5");
          index_2 ("0.0005, 0.00141789, 0.00271936, 0.00402083, 0.007711515, 0.0114022, 0.02186815, 0.0323341, 0.06201325, 0.0916924, 0.26002");
          values ("0.0198188, 0.0239257, 0.0294266, 0.0346873, 0.0489891, 0.0629175, 0.10185, 0.140528, 0.249908, 0.359174, 0.978599", \
            "0.0252577, 0.0291788, 0.0345992, 0.0398815, 0.0543711, 0.0684664, 0.107663, 0.146471, 0.256008, 0.365335, 0.984849", \
            "0.0378279, 0.0424734, 0.047862, 0.0529824, 0.0673564, 0.0815148, 0.120977, 0.159969, 0.269765, 0.37921, 0.998904", \
            "0.0582984, 0.0655886, 0.0742419, 0.0816448, 0.0988113, 0.11297, 0.15232, 0.191414, 0.301501, 0.41112, 1.03114", \
            "0.0763615, 0.0860698, 0.0975878, 0.107395, 0.12995, 0.148125, 0.189243, 0.228215, 0.338322, 0.448031, 1.06831", \
            "0.0916775, 0.103378, 0.117283, 0.129131, 0.15638, 0.178212, 0.22619, 0.265404, 0.375365, 0.48508, 1.1055", \
            "0.121867, 0.137149, 0.15546, 0.171197, 0.207479, 0.236502, 0.29981, 0.348902, 0.461353, 0.570906, 1.19135", \
            "0.148365, 0.166396, 0.188177, 0.207001, 0.250671, 0.285761, 0.36224, 0.421234, 0.547893, 0.657188, 1.27736", \
            "0.202817, 0.225667, 0.25351, 0.277792, 0.334831, 0.381203, 0.482945, 0.56139, 0.7282, 0.855774, 1.47613", \
            "0.252395, 0.278968, 0.311483, 0.339959, 0.407367, 0.462651, 0.585034, 0.679856, 0.8812, 1.03418, 1.67552");
        }
        rise_transition ("del_1_11_12") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.08780345, 0.122474, 0.2023925, 0.282311, 0.466527, 0.650743, 1.075371, 1.5");
          index_2 ("0.0005, 0.00141789, 0.00271936, 0.00402083, 0.007711515, 0.0114022, 0.02186815, 0.0323341, 0.06201325, 0.0916924, 0.1758562, 0.26002");
          values ("0.0140154, 0.0188282, 0.0256574, 0.0324846, 0.0518442, 0.0712015, 0.126091, 0.180977, 0.336618, 0.49226, 0.933626, 1.37499", \
            "0.0140245, 0.0188287, 0.0256557, 0.0324852, 0.0518443, 0.0712029, 0.126091, 0.180978, 0.33662, 0.492261, 0.933626, 1.37499", \
            "0.019355, 0.0224746, 0.0277584, 0.0335986, 0.0518563, 0.0712105, 0.126094, 0.18098, 0.336621, 0.492264, 0.933628, 1.37499", \
            "0.0262155, 0.0300973, 0.034534, 0.0391598, 0.0546891, 0.0721705, 0.126104, 0.180987, 0.336622, 0.492266, 0.93363, 1.37499", \
            "0.0320416, 0.0364469, 0.0420471, 0.0467703, 0.0601057, 0.0758662, 0.126465, 0.180998, 0.336624, 0.492268, 0.933631, 1.375", \
            "0.0435281, 0.0494396, 0.0563605, 0.0624813, 0.0771342, 0.089823, 0.133422, 0.183156, 0.336637, 0.492267, 0.933634, 1.375", \
            "0.0534434, 0.0606188, 0.0690102, 0.0761728, 0.0931459, 0.107332, 0.14574, 0.191041, 0.336885, 0.492263, 0.933634, 1.375", \
            "0.0726843, 0.0823546, 0.0937222, 0.103383, 0.125477, 0.14333, 0.184177, 0.221462, 0.349581, 0.494553, 0.933633, 1.375", \
            "0.0891038, 0.100759, 0.114706, 0.126521, 0.153452, 0.17483, 0.222302, 0.260949, 0.374624, 0.508443, 0.933634, 1.375", \
            "0.121861, 0.1369, 0.155238, 0.171142, 0.207694, 0.236607, 0.298876, 0.347322, 0.456859, 0.569452, 0.950691, 1.37539", \
            "0.151177, 0.16861, 0.190206, 0.209143, 0.253432, 0.288851, 0.364832, 0.422789, 0.548997, 0.653309, 0.997046, 1.39414");
        }
        cell_fall ("del_1_11_12") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.08780345, 0.122474, 0.2023925, 0.282311, 0.466527, 0.650743, 1.075371, 1.5");
          index_2 ("0.0005, 0.000958945, 0.00141789, 0.00271936, 0.00402083, 0.007711515, 0.0114022, 0.02186815, 0.0323341, 0.06201325, 0.0916924, 0.26002");
          values ("0.0198731, 0.021891, 0.0238599, 0.0292544, 0.0344763, 0.0488832, 0.0630619, 0.102946, 0.142695, 0.255261, 0.367767, 1.00572", \
            "0.0232153, 0.0251957, 0.0271611, 0.0326259, 0.0379452, 0.0525734, 0.0668883, 0.106956, 0.146784, 0.259438, 0.371979, 1.00998", \
            "0.0307645, 0.0333215, 0.0357102, 0.0418024, 0.0471064, 0.0617421, 0.0761707, 0.116472, 0.156426, 0.269237, 0.381841, 1.01994", \
            "0.0359372, 0.0392059, 0.0422497, 0.0499623, 0.0567572, 0.0729943, 0.0873073, 0.127658, 0.167682, 0.280608, 0.393268, 1.03145", \
            "0.0393325, 0.043195, 0.0467878, 0.0558789, 0.0638625, 0.082863, 0.0987188, 0.139022, 0.179052, 0.292031, 0.404728, 1.04298", \
            "0.0435546, 0.048545, 0.053192, 0.064928, 0.0752026, 0.0995566, 0.119717, 0.165701, 0.205617, 0.318544, 0.431258, 1.06959", \
            "0.0449997, 0.0509256, 0.0564361, 0.0703703, 0.0825739, 0.111381, 0.135164, 0.189058, 0.232578, 0.345275, 0.457933, 1.09625", \
            "0.0431767, 0.0507824, 0.0578877, 0.0758606, 0.0916073, 0.128861, 0.159553, 0.228703, 0.28395, 0.407602, 0.519916, 1.15785", \
            "0.0375314, 0.0464757, 0.0548148, 0.0760169, 0.0946047, 0.138705, 0.175075, 0.256927, 0.322085, 0.466313, 0.582511, 1.21968", \
            "0.0175896, 0.0289401, 0.0395329, 0.0665007, 0.0902097, 0.146722, 0.19355, 0.299196, 0.383196, 0.567827, 0.713295, 1.36301", \
            "-0.00741742, 0.00582233, 0.0181847, 0.0496718, 0.0774146, 0.143681, 0.198799, 0.323643, 0.423112, 0.641438, 0.812641, 1.5074");
        }
        fall_transition ("del_1_10_12") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.2023925, 0.282311, 0.466527, 0.650743, 1.075371, 1.5");
          index_2 ("0.0005, 0.00141789, 0.00271936, 0.00402083, 0.007711515, 0.0114022, 0.02186815, 0.0323341, 0.06201325, 0.0916924, 0.1758562, 0.26002");
          values ("0.0163201, 0.0210907, 0.0278011, 0.0344795, 0.0533539, 0.0721938, 0.125571, 0.178934, 0.330231, 0.481517, 0.910526, 1.33953", \
            "0.0162288, 0.0208052, 0.0276569, 0.0344106, 0.0533467, 0.0721938, 0.125575, 0.178933, 0.330232, 0.481518, 0.910525, 1.33953", \
            "0.0213173, 0.0251681, 0.0304958, 0.0361812, 0.0535891, 0.0720738, 0.125579, 0.178939, 0.330233, 0.481519, 0.910527, 1.33953", \
            "0.0304257, 0.0357672, 0.0428172, 0.0491986, 0.0647027, 0.0796627, 0.127288, 0.17895, 0.330245, 0.481528, 0.91053, 1.33953", \
            "0.0403421, 0.0470145, 0.0552257, 0.0624338, 0.0805083, 0.0965672, 0.138199, 0.184749, 0.33022, 0.481526, 0.910534, 1.33954", \
            "0.0490102, 0.0569018, 0.0663537, 0.0746381, 0.0946598, 0.112028, 0.154421, 0.196796, 0.333162, 0.48152, 0.910534, 1.33954", \
            "0.0664997, 0.0766494, 0.0887729, 0.0992253, 0.123816, 0.144445, 0.193389, 0.235771, 0.355666, 0.490874, 0.910534, 1.33953", \
            "0.0817986, 0.093761, 0.108129, 0.1205, 0.149414, 0.173218, 0.228229, 0.274672, 0.390793, 0.514788, 0.912714, 1.33954", \
            "0.112973, 0.128193, 0.146608, 0.162535, 0.199822, 0.230239, 0.29866, 0.3542, 0.484496, 0.59867, 0.952254, 1.34918", \
            "0.141034, 0.158804, 0.180355, 0.199101, 0.243168, 0.279213, 0.359715, 0.423943, 0.570247, 0.693712, 1.02264, 1.39089");
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        timing_type : combinational;
        when : "(A&C)";
        sdf_cond : "A==1'b1&&C==1'b1";
        cell_rise ("del_1_10_10") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.2023925, 0.282311, 0.466527, 0.650743, 1.075371, 1.5");
          index_2 ("0.0005, 0.00141789, 0.00402083, 0.007711515, 0.0114022, 0.02186815, 0.0323341, 0.06201325, 0.0916924, 0.26002");
          values ("0.0290897, 0.0328353, 0.0430271, 0.0570321, 0.0708441, 0.10967, 0.148324, 0.257704, 0.366977, 0.986424", \
            "0.03423, 0.0380283, 0.0483767, 0.0625539, 0.0764794, 0.115475, 0.154209, 0.263681, 0.372994, 0.992496", \
            "0.0474968, 0.0512158, 0.0615171, 0.075755, 0.0897714, 0.128975, 0.167836, 0.277481, 0.386868, 1.00649", \
            "0.0742462, 0.0796948, 0.0925822, 0.107526, 0.121447, 0.160643, 0.199587, 0.309429, 0.41893, 1.03876", \
            "0.098094, 0.105111, 0.122177, 0.141657, 0.158073, 0.19774, 0.236606, 0.346457, 0.456012, 1.076", \
            "0.118212, 0.126747, 0.147241, 0.170657, 0.190311, 0.235154, 0.273923, 0.38366, 0.493208, 1.11327", \
            "0.157286, 0.168492, 0.195653, 0.226832, 0.252888, 0.311836, 0.35877, 0.469883, 0.579282, 1.19928", \
            "0.190644, 0.204081, 0.236708, 0.27429, 0.305777, 0.376907, 0.433238, 0.556545, 0.665719, 1.28543", \
            "0.257422, 0.274652, 0.317039, 0.366465, 0.408182, 0.502794, 0.577608, 0.739606, 0.86499, 1.48445", \
            "0.316605, 0.336841, 0.386727, 0.445428, 0.495326, 0.609267, 0.699679, 0.895108, 1.04537, 1.68401");
        }
        rise_transition ("del_1_11_12") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.08780345, 0.122474, 0.2023925, 0.282311, 0.466527, 0.650743, 1.075371, 1.5");
          index_2 ("0.0005, 0.00141789, 0.00271936, 0.00402083, 0.007711515, 0.0114022, 0.02186815, 0.0323341, 0.06201325, 0.0916924, 0.1758562, 0.26002");
          values ("0.0206411, 0.0254939, 0.0323608, 0.0392192, 0.0586469, 0.0780561, 0.133052, 0.188013, 0.343791, 0.499515, 0.941015, 1.38246", \
            "0.0206457, 0.0254973, 0.0323647, 0.0392208, 0.058648, 0.0780563, 0.133052, 0.188013, 0.343789, 0.499515, 0.941017, 1.38246", \
            "0.0225289, 0.0267555, 0.0329736, 0.0394352, 0.0586496, 0.0780598, 0.133057, 0.188014, 0.34379, 0.499514, 0.941017, 1.38246", \
            "0.0288554, 0.0322875, 0.0375091, 0.0430923, 0.0601841, 0.0784223, 0.133056, 0.188019, 0.343793, 0.499516, 0.941017, 1.38246", \
            "0.0348136, 0.0390822, 0.0442746, 0.049183, 0.0644271, 0.0812123, 0.133163, 0.188023, 0.343798, 0.49952, 0.941019, 1.38246", \
            "0.0470774, 0.0524073, 0.0589772, 0.0649595, 0.0791628, 0.0931665, 0.138892, 0.1896, 0.343804, 0.499519, 0.941021, 1.38247", \
            "0.0576752, 0.064035, 0.0719321, 0.0788605, 0.095455, 0.109501, 0.150055, 0.196601, 0.343924, 0.499515, 0.94102, 1.38247", \
            "0.078489, 0.0871409, 0.0976378, 0.106729, 0.128113, 0.145729, 0.18635, 0.225186, 0.35553, 0.501418, 0.94102, 1.38246", \
            "0.0960737, 0.106672, 0.119519, 0.130673, 0.156528, 0.177479, 0.224624, 0.263171, 0.379516, 0.514567, 0.941019, 1.38247", \
            "0.129816, 0.144159, 0.161644, 0.176818, 0.211953, 0.240075, 0.30149, 0.349722, 0.459667, 0.573934, 0.957257, 1.38277", \
            "0.15848, 0.175786, 0.196989, 0.215472, 0.258544, 0.293103, 0.367876, 0.425406, 0.551389, 0.656386, 1.00271, 1.4009");
        }
        cell_fall ("del_1_11_12") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.2023925, 0.282311, 0.466527, 0.650743, 0.863057, 1.075371, 1.5");
          index_2 ("0.0005, 0.000958945, 0.00141789, 0.00271936, 0.00402083, 0.007711515, 0.0114022, 0.02186815, 0.0323341, 0.06201325, 0.0916924, 0.26002");
          values ("0.0267787, 0.0287445, 0.0306634, 0.0359448, 0.0410903, 0.0553854, 0.0695141, 0.109342, 0.149071, 0.261616, 0.374114, 1.01206", \
            "0.0303006, 0.0322995, 0.0342536, 0.0396415, 0.0448817, 0.0593614, 0.0735963, 0.113565, 0.153353, 0.265964, 0.37849, 1.01647", \
            "0.0375116, 0.0398265, 0.0420623, 0.0479206, 0.0532749, 0.0679161, 0.0822798, 0.122469, 0.162366, 0.275109, 0.387687, 1.02574", \
            "0.0480634, 0.0512283, 0.0542232, 0.0619697, 0.0689368, 0.0863897, 0.102092, 0.14277, 0.182872, 0.295896, 0.408599, 1.04685", \
            "0.0544025, 0.0585844, 0.0624779, 0.0725275, 0.0813933, 0.102793, 0.121045, 0.165876, 0.2064, 0.319768, 0.432626, 1.07113", \
            "0.0574241, 0.0625038, 0.0672443, 0.0793356, 0.0899528, 0.115298, 0.136477, 0.186258, 0.229575, 0.343546, 0.456583, 1.09538", \
            "0.0581257, 0.0649142, 0.0712148, 0.0872735, 0.101352, 0.134687, 0.162183, 0.224443, 0.275316, 0.397953, 0.511525, 1.15116", \
            "0.0539772, 0.0621347, 0.0698008, 0.0891907, 0.106162, 0.14628, 0.179237, 0.253225, 0.312347, 0.448151, 0.566037, 1.20679", \
            "0.0459826, 0.0555739, 0.0645133, 0.0871892, 0.10705, 0.153954, 0.192444, 0.278518, 0.346722, 0.498807, 0.625693, 1.2707", \
            "0.0359888, 0.0467719, 0.0568372, 0.0823916, 0.104772, 0.157643, 0.201038, 0.298, 0.374556, 0.543067, 0.679564, 1.33439", \
            "0.0126172, 0.0254516, 0.0373631, 0.0677236, 0.0943484, 0.157405, 0.209282, 0.325308, 0.416765, 0.616161, 0.773148, 1.46108");
        }
        fall_transition ("del_1_9_11") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.466527, 0.650743, 1.075371, 1.5");
          index_2 ("0.0005, 0.00141789, 0.00402083, 0.007711515, 0.0114022, 0.02186815, 0.0323341, 0.06201325, 0.0916924, 0.1758562, 0.26002");
          values ("0.0164839, 0.0211803, 0.034499, 0.0533567, 0.0721941, 0.125571, 0.178934, 0.330231, 0.481517, 0.910526, 1.33953", \
            "0.0165824, 0.0212329, 0.0345093, 0.0533593, 0.0721953, 0.125575, 0.178933, 0.330232, 0.481518, 0.910525, 1.33953", \
            "0.0197385, 0.0236712, 0.0357231, 0.0536356, 0.072233, 0.125578, 0.178938, 0.330234, 0.481518, 0.910527, 1.33953", \
            "0.0283318, 0.0328289, 0.0448759, 0.0606533, 0.0770666, 0.127017, 0.179067, 0.330245, 0.481528, 0.910529, 1.33953", \
            "0.0466175, 0.0524118, 0.0666738, 0.0843997, 0.100749, 0.144697, 0.19056, 0.332602, 0.481547, 0.910534, 1.33953", \
            "0.0649381, 0.072022, 0.0892642, 0.109752, 0.12789, 0.174089, 0.217766, 0.346811, 0.488008, 0.910531, 1.33954", \
            "0.0816134, 0.0897197, 0.109471, 0.132703, 0.152913, 0.202579, 0.247519, 0.370437, 0.503181, 0.912686, 1.33953", \
            "0.116162, 0.126026, 0.150523, 0.179378, 0.204045, 0.262567, 0.312766, 0.439715, 0.560946, 0.937682, 1.3468", \
            "0.147034, 0.158228, 0.186543, 0.220177, 0.248933, 0.31602, 0.372113, 0.507965, 0.631645, 0.984312, 1.37296");
        }
      }
      timing () {
        related_pin : "C";
        timing_sense : negative_unate;
        timing_type : combinational;
        when : "(A&B)";
        sdf_cond : "A==1'b1&&B==1'b1";
        cell_rise ("del_1_9_10") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.466527, 0.650743, 1.075371, 1.5");
          index_2 ("0.0005, 0.00141789, 0.00402083, 0.007711515, 0.0114022, 0.02186815, 0.0323341, 0.06201325, 0.0916924, 0.26002");
          values ("0.0343762, 0.0382653, 0.0487679, 0.0630763, 0.0770983, 0.116283, 0.155142, 0.26482, 0.374241, 0.99398", \
            "0.0398157, 0.0437506, 0.0543504, 0.0687393, 0.08281, 0.122065, 0.160954, 0.270671, 0.380111, 0.999872", \
            "0.0532157, 0.0571565, 0.0678031, 0.0822678, 0.0963984, 0.135764, 0.174715, 0.284509, 0.393982, 1.01381", \
            "0.0836081, 0.0883049, 0.0999985, 0.114296, 0.128406, 0.167791, 0.206787, 0.316673, 0.426198, 1.04611", \
            "0.134676, 0.14211, 0.160155, 0.181574, 0.199886, 0.242639, 0.2815, 0.391279, 0.500798, 1.12077", \
            "0.180189, 0.189825, 0.213716, 0.241987, 0.266138, 0.322051, 0.367357, 0.477738, 0.587117, 1.20694", \
            "0.218921, 0.230409, 0.259041, 0.293079, 0.322218, 0.389508, 0.443787, 0.564524, 0.673713, 1.29323", \
            "0.295248, 0.310096, 0.347433, 0.392193, 0.430748, 0.520118, 0.592066, 0.750061, 0.873544, 1.49249", \
            "0.362101, 0.379489, 0.423553, 0.476844, 0.523027, 0.630634, 0.717515, 0.907951, 1.05582, 1.69222");
        }
        rise_transition ("del_1_11_12") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.08780345, 0.122474, 0.2023925, 0.282311, 0.466527, 0.650743, 1.075371, 1.5");
          index_2 ("0.0005, 0.00141789, 0.00271936, 0.00402083, 0.007711515, 0.0114022, 0.02186815, 0.0323341, 0.06201325, 0.0916924, 0.1758562, 0.26002");
          values ("0.0271244, 0.0320368, 0.0389415, 0.0458119, 0.0652316, 0.0846281, 0.139616, 0.194598, 0.350453, 0.506246, 0.947886, 1.38942", \
            "0.0271137, 0.0320336, 0.0389404, 0.0458116, 0.0652335, 0.0846284, 0.139616, 0.194595, 0.350453, 0.506247, 0.947888, 1.38943", \
            "0.0275415, 0.0322138, 0.0389003, 0.0457049, 0.0652279, 0.0846307, 0.139621, 0.194597, 0.350449, 0.506242, 0.947891, 1.38943", \
            "0.0319484, 0.0359812, 0.0418837, 0.0479583, 0.0659305, 0.0846676, 0.139621, 0.194602, 0.350452, 0.506245, 0.947886, 1.38943", \
            "0.0382842, 0.0419875, 0.0472781, 0.052743, 0.069173, 0.0866671, 0.139626, 0.194604, 0.350458, 0.506247, 0.947887, 1.38943", \
            "0.0506271, 0.0555146, 0.0619772, 0.0677337, 0.0819633, 0.0969504, 0.144258, 0.195717, 0.350461, 0.506251, 0.94789, 1.38942", \
            "0.061647, 0.067568, 0.0750552, 0.0816572, 0.0979314, 0.111841, 0.154295, 0.201902, 0.350505, 0.506248, 0.94789, 1.38943", \
            "0.0835282, 0.0915255, 0.101323, 0.110014, 0.13069, 0.14802, 0.188563, 0.228734, 0.361065, 0.507825, 0.947886, 1.38943", \
            "0.102338, 0.112035, 0.124025, 0.134522, 0.159416, 0.17994, 0.226715, 0.265328, 0.384038, 0.520234, 0.947889, 1.38943", \
            "0.13831, 0.151458, 0.167733, 0.182029, 0.215718, 0.243085, 0.303701, 0.351739, 0.46218, 0.578, 0.963339, 1.38966", \
            "0.168383, 0.184367, 0.204249, 0.221756, 0.263138, 0.296752, 0.370371, 0.427546, 0.553381, 0.659081, 1.0079, 1.40717");
        }
        cell_fall ("del_1_11_11") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.2023925, 0.282311, 0.466527, 0.650743, 0.863057, 1.075371, 1.5");
          index_2 ("0.0005, 0.00141789, 0.00271936, 0.00402083, 0.007711515, 0.0114022, 0.02186815, 0.0323341, 0.06201325, 0.0916924, 0.26002");
          values ("0.0297256, 0.0336118, 0.0388944, 0.0440401, 0.0583353, 0.0724642, 0.112293, 0.152021, 0.264566, 0.377065, 1.01501", \
            "0.0331365, 0.0370892, 0.0424803, 0.0477239, 0.0622089, 0.0764463, 0.116419, 0.156209, 0.268822, 0.381348, 1.01933", \
            "0.0399704, 0.0441844, 0.0497262, 0.0550216, 0.0696436, 0.0840043, 0.124193, 0.164091, 0.276834, 0.389413, 1.02747", \
            "0.0501431, 0.0552449, 0.0618614, 0.0680517, 0.0843152, 0.0995061, 0.14006, 0.180113, 0.293085, 0.405769, 1.04399", \
            "0.0570028, 0.0634726, 0.0715485, 0.0788939, 0.0974073, 0.114177, 0.157589, 0.19807, 0.311257, 0.424054, 1.06247", \
            "0.0607476, 0.0684969, 0.0781607, 0.086781, 0.107936, 0.126414, 0.172936, 0.215484, 0.329318, 0.442226, 1.08085", \
            "0.0625477, 0.0730503, 0.0860233, 0.0974986, 0.124979, 0.148012, 0.202311, 0.249664, 0.370496, 0.48393, 1.12308", \
            "0.059062, 0.0718974, 0.0878085, 0.101808, 0.135111, 0.162685, 0.225628, 0.278082, 0.407496, 0.52526, 1.1652", \
            "0.0510658, 0.0664441, 0.0853927, 0.102007, 0.141377, 0.173768, 0.246677, 0.305557, 0.445095, 0.569082, 1.21363", \
            "0.0404667, 0.0581267, 0.0798414, 0.0988414, 0.143726, 0.180535, 0.262861, 0.328374, 0.478586, 0.608749, 1.26194", \
            "0.014591, 0.0362948, 0.0628582, 0.0860761, 0.140747, 0.185442, 0.284849, 0.363063, 0.535922, 0.678759, 1.3582");
        }
        fall_transition ("del_1_7_7") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.00141789, 0.00402083, 0.0114022, 0.0323341, 0.0916924, 0.26002");
          values ("0.016486, 0.0211815, 0.0344987, 0.072194, 0.178934, 0.481517, 1.33953", \
            "0.0165311, 0.0212071, 0.0345062, 0.0721944, 0.178933, 0.481518, 1.33953", \
            "0.0181815, 0.0224491, 0.0350694, 0.0722129, 0.178938, 0.481519, 1.33953", \
            "0.0244078, 0.0286037, 0.0409523, 0.0753393, 0.179089, 0.481527, 1.33953", \
            "0.039845, 0.0445691, 0.0573546, 0.0913916, 0.187522, 0.481728, 1.33954", \
            "0.0724976, 0.078829, 0.094924, 0.132839, 0.22747, 0.499219, 1.33953", \
            "0.140239, 0.148205, 0.169455, 0.2193, 0.326917, 0.590735, 1.37012");
        }
      }
    }
  }
}
