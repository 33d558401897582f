library ("umber_hdll_plain_tt") {
  comment : "umber-ring: hdll cells, plain netlist, corner tt_025C_1v80. Tables and capacitances from the project's own ngspice runs; header values and starting index grids read from the kit's shipped Liberty of the same library and corner.";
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
  slew_derate_from_library : 0.75;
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
  voltage_map ("VPWR", 1.8);
  voltage_map ("VGND", 0);
  voltage_map ("VNB", 0);
  voltage_map ("VPB", 1.8);
  lu_table_template ("del_1_7_7") {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("1, 2, 3, 4, 5, 6, 7");
    index_2 ("1, 2, 3, 4, 5, 6, 7");
  }
  lu_table_template ("del_1_8_8") {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("1, 2, 3, 4, 5, 6, 7, 8");
    index_2 ("1, 2, 3, 4, 5, 6, 7, 8");
  }
  lu_table_template ("del_1_9_10") {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("1, 2, 3, 4, 5, 6, 7, 8, 9");
    index_2 ("1, 2, 3, 4, 5, 6, 7, 8, 9, 10");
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
  lu_table_template ("del_1_11_13") {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("1, 2, 3, 4, 5, 6, 7, 8, 9, 10, 11");
    index_2 ("1, 2, 3, 4, 5, 6, 7, 8, 9, 10, 11, 12, 13");
  }
  lu_table_template ("del_1_12_13") {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("1, 2, 3, 4, 5, 6, 7, 8, 9, 10, 11, 12");
    index_2 ("1, 2, 3, 4, 5, 6, 7, 8, 9, 10, 11, 12, 13");
  }
  cell ("sky130_fd_sc_hdll__inv_8") {
    area : 12.512;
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
      capacitance : 0.01625256;
      rise_capacitance : 0.01720967;
      fall_capacitance : 0.01529546;
      max_transition : 1.5;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
    }
    pin ("Y") {
      direction : "output";
      function : "(!A)";
      max_capacitance : 0.711374;
      max_transition : 1.5;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise ("del_1_11_11") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.08780345, 0.122474, 0.2023925, 0.282311, 0.466527, 0.650743, 1.075371, 1.5");
          index_2 ("0.0005, 0.0016768, 0.0036502, 0.0056236, 0.01224165, 0.0188597, 0.04105445, 0.0632492, 0.1376836, 0.212118, 0.711374");
          values ("0.0123155, 0.0136746, 0.0158565, 0.0179408, 0.0244805, 0.0306475, 0.0504336, 0.0698023, 0.134185, 0.19837, 0.62838", \
            "0.0168705, 0.0180779, 0.0200691, 0.0220204, 0.0283692, 0.0345225, 0.0544789, 0.0739926, 0.138603, 0.202877, 0.633021", \
            "0.0255957, 0.0274515, 0.030139, 0.0324707, 0.0386561, 0.0446488, 0.0644858, 0.0840612, 0.148914, 0.213327, 0.643723", \
            "0.0326641, 0.0351741, 0.0388084, 0.0419319, 0.0503623, 0.0569165, 0.0765513, 0.0960651, 0.160964, 0.225459, 0.65607", \
            "0.0384611, 0.0415457, 0.0459787, 0.0498202, 0.0601147, 0.0681887, 0.088852, 0.108286, 0.173138, 0.237666, 0.668429", \
            "0.0491791, 0.0533757, 0.0594501, 0.0646856, 0.0786855, 0.0896304, 0.116597, 0.136844, 0.201504, 0.26601, 0.696957", \
            "0.0580323, 0.0631296, 0.0705554, 0.0769477, 0.0941105, 0.107529, 0.140442, 0.164719, 0.230111, 0.294552, 0.725547", \
            "0.0751462, 0.0817968, 0.0915626, 0.100086, 0.123213, 0.141429, 0.186109, 0.218846, 0.296423, 0.360735, 0.791588", \
            "0.0900676, 0.0978465, 0.109372, 0.119516, 0.147347, 0.169467, 0.224105, 0.264188, 0.358515, 0.427167, 0.857788", \
            "0.120833, 0.130549, 0.145026, 0.157887, 0.193813, 0.222919, 0.296185, 0.350481, 0.47808, 0.569359, 1.01078", \
            "0.14902, 0.160173, 0.176852, 0.191759, 0.233723, 0.268124, 0.356096, 0.422112, 0.578116, 0.689513, 1.1641");
        }
        rise_transition ("del_1_11_13") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.08780345, 0.122474, 0.2023925, 0.282311, 0.466527, 0.650743, 1.075371, 1.5");
          index_2 ("0.0005, 0.0010884, 0.0016768, 0.0036502, 0.0056236, 0.01224165, 0.0188597, 0.04105445, 0.0632492, 0.1376836, 0.212118, 0.461746, 0.711374");
          values ("0.008943907, 0.009905987, 0.01086669, 0.01408573, 0.01730547, 0.02809453, 0.038876, 0.0750124, 0.1111371, 0.2322707, 0.3533973, 0.759608, 1.16582", \
            "0.009008307, 0.009919107, 0.01087365, 0.0140884, 0.01730573, 0.02809493, 0.03887667, 0.07501173, 0.1111372, 0.2322707, 0.3533973, 0.7596093, 1.16582", \
            "0.01559173, 0.01644613, 0.01685333, 0.0186076, 0.020728, 0.0293552, 0.03910893, 0.07502013, 0.1111424, 0.2322707, 0.3533987, 0.7596133, 1.165823", \
            "0.02017213, 0.0213588, 0.02239253, 0.02563907, 0.02850093, 0.0354268, 0.04341493, 0.07545733, 0.1111448, 0.232276, 0.3534027, 0.7596133, 1.165825", \
            "0.02463333, 0.02614147, 0.02730333, 0.03096533, 0.03431893, 0.04337893, 0.0501428, 0.07861147, 0.1117781, 0.232284, 0.3534013, 0.759616, 1.165825", \
            "0.0338432, 0.03602347, 0.03729507, 0.04254013, 0.04646133, 0.05802707, 0.06720133, 0.09178547, 0.1200508, 0.2323413, 0.353424, 0.75962, 1.165831", \
            "0.04171133, 0.04386973, 0.0461516, 0.05216347, 0.05705347, 0.07085827, 0.08158653, 0.10921, 0.1336307, 0.236264, 0.3534147, 0.759624, 1.165825", \
            "0.05644067, 0.05952093, 0.06223707, 0.07056147, 0.07763693, 0.0963704, 0.1107021, 0.1460347, 0.1732827, 0.2594067, 0.3632933, 0.7596227, 1.165829", \
            "0.0688692, 0.0725136, 0.07583467, 0.08606067, 0.09473547, 0.1179133, 0.1356787, 0.178384, 0.2101787, 0.2937413, 0.3864067, 0.760164, 1.165832", \
            "0.09382893, 0.09833587, 0.1026307, 0.1157551, 0.1273456, 0.1588667, 0.1834667, 0.2421347, 0.284276, 0.385756, 0.4660227, 0.7897387, 1.168887", \
            "0.1163976, 0.1215252, 0.1264609, 0.1416093, 0.1551627, 0.1929373, 0.2230187, 0.295932, 0.3479293, 0.4691787, 0.5596013, 0.8485187, 1.197253");
        }
        cell_fall ("del_1_11_12") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.08780345, 0.122474, 0.2023925, 0.282311, 0.466527, 0.650743, 1.075371, 1.5");
          index_2 ("0.0005, 0.0016768, 0.0036502, 0.0056236, 0.01224165, 0.0188597, 0.04105445, 0.0632492, 0.1376836, 0.212118, 0.461746, 0.711374");
          values ("0.00836546, 0.00903538, 0.0101129, 0.0111405, 0.0143531, 0.01738, 0.0271185, 0.0366838, 0.0685524, 0.100354, 0.206938, 0.3135", \
            "0.0112548, 0.0121423, 0.0134589, 0.0145984, 0.0178241, 0.0209039, 0.0307754, 0.0404053, 0.0723516, 0.104179, 0.21079, 0.31736", \
            "0.0147964, 0.0161865, 0.0182461, 0.0200576, 0.0250449, 0.0290356, 0.0394046, 0.0490929, 0.0811439, 0.113014, 0.219672, 0.326258", \
            "0.0170983, 0.0189437, 0.0216431, 0.0240237, 0.030581, 0.0358441, 0.0491288, 0.0592733, 0.0913411, 0.123234, 0.229924, 0.336522", \
            "0.0184969, 0.0207186, 0.02398, 0.0268445, 0.0347191, 0.0410348, 0.0569794, 0.0690522, 0.101604, 0.133492, 0.240193, 0.346797", \
            "0.019972, 0.0229026, 0.0272431, 0.0310699, 0.0414573, 0.0497673, 0.070814, 0.0866844, 0.12545, 0.157284, 0.263924, 0.37052", \
            "0.0200926, 0.02363, 0.0288563, 0.0334273, 0.0459978, 0.0560193, 0.0812851, 0.100341, 0.146723, 0.181257, 0.287746, 0.394302", \
            "0.0176857, 0.0224088, 0.0293336, 0.0354128, 0.0520015, 0.0652741, 0.0986784, 0.123841, 0.184837, 0.22993, 0.342944, 0.449309", \
            "0.0132424, 0.0189363, 0.0272838, 0.034584, 0.0545589, 0.0705381, 0.11076, 0.141024, 0.214255, 0.268243, 0.398393, 0.504571", \
            "-0.000670508, 0.00680413, 0.0177679, 0.0273711, 0.0536852, 0.074754, 0.127881, 0.167902, 0.264619, 0.335689, 0.505982, 0.631481", \
            "-0.0172565, -0.00838241, 0.00468497, 0.0161324, 0.0475865, 0.0728193, 0.136603, 0.184724, 0.301056, 0.386454, 0.590486, 0.740223");
        }
        fall_transition ("del_1_12_13") {
          index_1 ("0.01, 0.0230506, 0.03809175, 0.0531329, 0.08780345, 0.122474, 0.2023925, 0.282311, 0.466527, 0.650743, 1.075371, 1.5");
          index_2 ("0.0005, 0.0016768, 0.0036502, 0.0056236, 0.01224165, 0.0188597, 0.04105445, 0.0632492, 0.1004664, 0.1376836, 0.212118, 0.461746, 0.711374");
          values ("0.003709133, 0.004574693, 0.00605, 0.00752692, 0.01246492, 0.01741213, 0.0340088, 0.05060347, 0.078434, 0.1062641, 0.161924, 0.348588, 0.535252", \
            "0.005490907, 0.0062528, 0.007246067, 0.00836696, 0.01266104, 0.0174104, 0.03400973, 0.0506048, 0.07843413, 0.1062641, 0.161924, 0.348588, 0.5352533", \
            "0.007453733, 0.00844016, 0.009967987, 0.01130745, 0.01491067, 0.01886747, 0.0340876, 0.05060907, 0.07843787, 0.1062665, 0.1619267, 0.3485893, 0.5352533", \
            "0.009282173, 0.01053479, 0.01228809, 0.013824, 0.01815093, 0.02163787, 0.0353236, 0.0508076, 0.07844173, 0.1062704, 0.161928, 0.3485893, 0.5352547", \
            "0.01325689, 0.01485067, 0.0170188, 0.01907987, 0.02454533, 0.02904347, 0.0411628, 0.05444227, 0.079456, 0.1063221, 0.1619333, 0.3485933, 0.535256", \
            "0.0168016, 0.018704, 0.02140413, 0.02368773, 0.03024973, 0.03544587, 0.04917653, 0.06071373, 0.08334707, 0.108288, 0.161948, 0.3486013, 0.53526", \
            "0.02396507, 0.02654187, 0.03026573, 0.03340613, 0.04177413, 0.04845987, 0.06579413, 0.079246, 0.09845747, 0.1195589, 0.16722, 0.348608, 0.535264", \
            "0.0299676, 0.03313987, 0.03771813, 0.0415064, 0.05183613, 0.05972853, 0.080168, 0.09578907, 0.1173647, 0.1361933, 0.1786707, 0.34924, 0.5352653", \
            "0.0428332, 0.0471252, 0.05314493, 0.0582, 0.0718788, 0.08252733, 0.1090004, 0.1290023, 0.1562013, 0.1790627, 0.2178213, 0.3652573, 0.5378053", \
            "0.05449507, 0.0596956, 0.0669736, 0.07320453, 0.08965653, 0.1024851, 0.1341973, 0.158, 0.189996, 0.2166853, 0.2615133, 0.394848, 0.5535187", \
            "0.07916667, 0.08585387, 0.09550947, 0.1037428, 0.1256047, 0.1426747, 0.1846093, 0.2157867, 0.2573173, 0.291552, 0.34842, 0.490492, 0.6223507", \
            "0.1017209, 0.1097109, 0.121192, 0.1311057, 0.157544, 0.178156, 0.22876, 0.2662533, 0.3159187, 0.3566413, 0.4238027, 0.589528, 0.717536");
        }
      }
    }
  }
  cell ("sky130_fd_sc_hdll__nand3_2") {
    area : 11.2608;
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
      capacitance : 0.003776394;
      rise_capacitance : 0.003768251;
      fall_capacitance : 0.003784537;
      max_transition : 1.5;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
    }
    pin ("B") {
      direction : "input";
      capacitance : 0.003856625;
      rise_capacitance : 0.003966762;
      fall_capacitance : 0.003746487;
      max_transition : 1.5;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
    }
    pin ("C") {
      direction : "input";
      capacitance : 0.003951275;
      rise_capacitance : 0.0041723;
      fall_capacitance : 0.003730249;
      max_transition : 1.5;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
    }
    pin ("Y") {
      direction : "output";
      function : "(!A) | (!B) | (!C)";
      max_capacitance : 0.193644;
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
          index_2 ("0.0005, 0.0013499, 0.00249725, 0.0036446, 0.0067422, 0.0098398, 0.0182029, 0.026566, 0.04914505, 0.0717241, 0.193644");
          values ("0.0186772, 0.0223162, 0.0268958, 0.0312484, 0.0424898, 0.0534367, 0.082571, 0.111512, 0.189423, 0.267245, 0.687241", \
            "0.0226883, 0.0262122, 0.0307867, 0.0352028, 0.0466526, 0.057751, 0.087103, 0.116151, 0.194188, 0.272061, 0.692131", \
            "0.0330065, 0.0363403, 0.0407319, 0.0450694, 0.0565287, 0.0677355, 0.0973491, 0.126558, 0.204808, 0.282779, 0.702997", \
            "0.0503737, 0.0560901, 0.0626001, 0.0681907, 0.0805341, 0.0916468, 0.121315, 0.150668, 0.229204, 0.307333, 0.727837", \
            "0.0652276, 0.0729676, 0.0817723, 0.0892937, 0.105951, 0.11939, 0.149472, 0.178807, 0.257456, 0.335691, 0.756438", \
            "0.0774385, 0.0869316, 0.0976834, 0.106912, 0.127216, 0.143564, 0.17794, 0.207223, 0.285858, 0.364139, 0.785064", \
            "0.100432, 0.113158, 0.127702, 0.14021, 0.167756, 0.189897, 0.236104, 0.271963, 0.351704, 0.42998, 0.851106", \
            "0.119589, 0.134897, 0.152487, 0.16769, 0.20136, 0.22845, 0.284934, 0.328566, 0.417856, 0.496085, 0.917235", \
            "0.156985, 0.176765, 0.199774, 0.219862, 0.264871, 0.301442, 0.378005, 0.43709, 0.55686, 0.648174, 1.06995", \
            "0.189519, 0.212707, 0.239858, 0.263702, 0.317636, 0.361882, 0.455222, 0.527504, 0.67385, 0.784797, 1.22297");
        }
        rise_transition ("del_1_11_12") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.08780345, 0.122474, 0.2023925, 0.282311, 0.466527, 0.650743, 1.075371, 1.5");
          index_2 ("0.0005, 0.0013499, 0.00249725, 0.0036446, 0.0067422, 0.0098398, 0.0182029, 0.026566, 0.04914505, 0.0717241, 0.132684, 0.193644");
          values ("0.01804413, 0.02357933, 0.03105493, 0.038528, 0.05869907, 0.0788676, 0.133312, 0.187752, 0.3347227, 0.4816907, 0.8784827, 1.275276", \
            "0.01804693, 0.0235828, 0.03105413, 0.03852613, 0.0587004, 0.07886853, 0.1333125, 0.187752, 0.334724, 0.481692, 0.878484, 1.275276", \
            "0.02105307, 0.0252772, 0.03170187, 0.0385896, 0.05870813, 0.07887107, 0.1333156, 0.1877533, 0.3347253, 0.481696, 0.878488, 1.27528", \
            "0.02886267, 0.03216387, 0.0370208, 0.0426796, 0.0599776, 0.07896813, 0.1333231, 0.1877573, 0.334728, 0.4816947, 0.8784893, 1.275283", \
            "0.034828, 0.0395948, 0.04473453, 0.04937827, 0.06435013, 0.0815848, 0.133336, 0.187764, 0.334732, 0.4817013, 0.8784907, 1.275284", \
            "0.04742933, 0.05336067, 0.06045347, 0.06654453, 0.08015787, 0.09391907, 0.1385987, 0.188844, 0.3347427, 0.4817107, 0.8784947, 1.275289", \
            "0.05859853, 0.06575907, 0.0739432, 0.08109573, 0.09735173, 0.1110187, 0.1498173, 0.1955253, 0.334748, 0.481704, 0.8785, 1.275287", \
            "0.08006493, 0.08991373, 0.1009047, 0.1104813, 0.1315219, 0.1489107, 0.18714, 0.2244453, 0.34596, 0.4833173, 0.8784973, 1.275289", \
            "0.09815533, 0.11034, 0.1241517, 0.135844, 0.1614947, 0.1821733, 0.226724, 0.2633253, 0.3704907, 0.4965267, 0.878492, 1.275289", \
            "0.132966, 0.1495093, 0.1684627, 0.1846827, 0.2200613, 0.2481187, 0.3064827, 0.3525293, 0.4530427, 0.5578747, 0.8965053, 1.275957", \
            "0.1629333, 0.1826533, 0.2056307, 0.2255427, 0.2693813, 0.3042067, 0.375704, 0.4308147, 0.5465893, 0.642984, 0.9452987, 1.297068");
        }
        cell_fall ("del_1_10_11") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.2023925, 0.282311, 0.466527, 0.650743, 1.075371, 1.5");
          index_2 ("0.0005, 0.0013499, 0.00249725, 0.0036446, 0.0067422, 0.0098398, 0.0182029, 0.026566, 0.04914505, 0.0717241, 0.193644");
          values ("0.0217662, 0.0257357, 0.0308651, 0.0358322, 0.0488573, 0.0616473, 0.0958401, 0.129885, 0.221633, 0.313312, 0.80819", \
            "0.0237646, 0.0278176, 0.033085, 0.0381825, 0.0514683, 0.0644179, 0.0988226, 0.132961, 0.224813, 0.316532, 0.811468", \
            "0.0305452, 0.0345683, 0.0396627, 0.0447539, 0.0581938, 0.0713091, 0.106012, 0.140311, 0.232355, 0.324158, 0.819219", \
            "0.0410465, 0.0470889, 0.0542451, 0.0606165, 0.0753808, 0.0883843, 0.123215, 0.15767, 0.249982, 0.34192, 0.837205", \
            "0.0482348, 0.0560509, 0.0652052, 0.0733234, 0.0920603, 0.107868, 0.143707, 0.178128, 0.270514, 0.362529, 0.857985", \
            "0.0529931, 0.062221, 0.0730741, 0.0826917, 0.104767, 0.123326, 0.16429, 0.198947, 0.291241, 0.383264, 0.878807", \
            "0.0591904, 0.071116, 0.0851385, 0.0975502, 0.126017, 0.149848, 0.202067, 0.244597, 0.339619, 0.43147, 0.926935", \
            "0.0618462, 0.0759196, 0.0924932, 0.107192, 0.140895, 0.169103, 0.230764, 0.280738, 0.388294, 0.480177, 0.975238", \
            "0.0614877, 0.0794579, 0.10069, 0.119524, 0.162836, 0.199203, 0.278658, 0.34286, 0.479849, 0.589659, 1.08722", \
            "0.0563805, 0.0774462, 0.102346, 0.124469, 0.175419, 0.218298, 0.312225, 0.388169, 0.549806, 0.67864, 1.20002");
        }
        fall_transition ("del_1_11_12") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.08780345, 0.122474, 0.2023925, 0.282311, 0.466527, 0.650743, 1.075371, 1.5");
          index_2 ("0.0005, 0.0013499, 0.00249725, 0.0036446, 0.0067422, 0.0098398, 0.0182029, 0.026566, 0.04914505, 0.0717241, 0.132684, 0.193644");
          values ("0.0229012, 0.02912947, 0.0375, 0.04584653, 0.068322, 0.09076147, 0.1512813, 0.2117787, 0.3750733, 0.5383507, 0.97916, 1.41996", \
            "0.0226816, 0.02901427, 0.03744867, 0.04582187, 0.06831867, 0.09076133, 0.151284, 0.2117773, 0.3750733, 0.538352, 0.9791587, 1.41996", \
            "0.02496013, 0.030264, 0.03785053, 0.04576413, 0.06820533, 0.09074227, 0.1512907, 0.211784, 0.3750747, 0.5383507, 0.9791613, 1.41996", \
            "0.03053293, 0.03661787, 0.04296493, 0.04977947, 0.06965627, 0.09093493, 0.1512893, 0.2117907, 0.3750813, 0.538356, 0.9791613, 1.41996", \
            "0.03480973, 0.04148253, 0.04969413, 0.0564608, 0.07434827, 0.09389053, 0.151336, 0.211796, 0.3750867, 0.53836, 0.9791627, 1.41996", \
            "0.0456024, 0.05305787, 0.06189773, 0.0702864, 0.09038027, 0.1073759, 0.158028, 0.2137947, 0.3750947, 0.5383667, 0.9791733, 1.419973", \
            "0.05473, 0.06357027, 0.07375427, 0.0827828, 0.1045181, 0.1239431, 0.1707813, 0.2221067, 0.3756013, 0.53836, 0.9791733, 1.419973", \
            "0.07392187, 0.0849824, 0.097824, 0.1090569, 0.1349053, 0.1572613, 0.209136, 0.254908, 0.3910427, 0.54236, 0.9791693, 1.419973", \
            "0.0903464, 0.1035285, 0.11872, 0.1319403, 0.1620547, 0.1873213, 0.244792, 0.294424, 0.4200587, 0.5600813, 0.9793947, 1.419973", \
            "0.1231261, 0.140176, 0.159908, 0.1770587, 0.2157027, 0.2476827, 0.3177813, 0.3760507, 0.5094613, 0.632124, 1.007977, 1.424187", \
            "0.1518987, 0.172048, 0.19536, 0.2157173, 0.2616, 0.299472, 0.381456, 0.4482093, 0.5964973, 0.7241373, 1.067997, 1.456373");
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        timing_type : combinational;
        when : "(A&C)";
        sdf_cond : "A==1'b1&&C==1'b1";
        cell_rise ("del_1_9_10") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.466527, 0.650743, 1.075371, 1.5");
          index_2 ("0.0005, 0.0013499, 0.0036446, 0.0067422, 0.0098398, 0.0182029, 0.026566, 0.04914505, 0.0717241, 0.193644");
          values ("0.027214, 0.0304528, 0.0388543, 0.0498689, 0.0607372, 0.0898211, 0.118765, 0.19671, 0.27456, 0.694617", \
            "0.0310819, 0.0343972, 0.0429672, 0.0541272, 0.0650862, 0.0942976, 0.123302, 0.201315, 0.279196, 0.699294", \
            "0.0409872, 0.0442961, 0.0529209, 0.0641978, 0.0752612, 0.104663, 0.133777, 0.211932, 0.289872, 0.710072", \
            "0.0633201, 0.0674767, 0.0771331, 0.0883262, 0.0993963, 0.128905, 0.158131, 0.236486, 0.314534, 0.73492", \
            "0.0997264, 0.106607, 0.122231, 0.139433, 0.153942, 0.185813, 0.215015, 0.293455, 0.371609, 0.792268", \
            "0.131145, 0.140307, 0.161463, 0.184709, 0.204266, 0.246735, 0.280684, 0.359523, 0.43767, 0.858449", \
            "0.156973, 0.168111, 0.193909, 0.22235, 0.24629, 0.298103, 0.339335, 0.425817, 0.503926, 0.924699", \
            "0.206349, 0.221071, 0.255419, 0.293628, 0.325986, 0.396212, 0.451959, 0.567362, 0.656616, 1.07764", \
            "0.248093, 0.265586, 0.306614, 0.352741, 0.392009, 0.477712, 0.545914, 0.686841, 0.795207, 1.23082");
        }
        rise_transition ("del_1_11_12") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.08780345, 0.122474, 0.2023925, 0.282311, 0.466527, 0.650743, 1.075371, 1.5");
          index_2 ("0.0005, 0.0013499, 0.00249725, 0.0036446, 0.0067422, 0.0098398, 0.0182029, 0.026566, 0.04914505, 0.0717241, 0.132684, 0.193644");
          values ("0.02592693, 0.03148627, 0.0389836, 0.046482, 0.06670827, 0.08692387, 0.1414707, 0.195988, 0.343104, 0.4901667, 0.887112, 1.283997", \
            "0.0259288, 0.03148787, 0.03898653, 0.0464804, 0.0667076, 0.08692387, 0.1414707, 0.195988, 0.3431013, 0.4901667, 0.887112, 1.283997", \
            "0.02630493, 0.0315328, 0.03899507, 0.04649333, 0.06671227, 0.08692907, 0.1414747, 0.1959907, 0.3431027, 0.4901653, 0.887112, 1.284001", \
            "0.03104, 0.03542267, 0.04165373, 0.04824293, 0.06705493, 0.086948, 0.141484, 0.195992, 0.343104, 0.4901667, 0.8871133, 1.283999", \
            "0.03784773, 0.04180733, 0.04724987, 0.05302733, 0.06995947, 0.08831733, 0.1414973, 0.196004, 0.343112, 0.490172, 0.8871133, 1.284001", \
            "0.05092333, 0.05626573, 0.06297493, 0.06901173, 0.08288587, 0.0983348, 0.1452333, 0.1965947, 0.343116, 0.4901707, 0.8871227, 1.284003", \
            "0.062212, 0.0686988, 0.07661187, 0.08354293, 0.09963067, 0.1134264, 0.1549933, 0.2022, 0.3431333, 0.490184, 0.8871213, 1.284001", \
            "0.0853684, 0.09396253, 0.1042957, 0.1133596, 0.1337827, 0.151092, 0.189552, 0.228764, 0.3529093, 0.4913933, 0.8871227, 1.284003", \
            "0.1050016, 0.1158661, 0.1284835, 0.1394547, 0.1641227, 0.1844707, 0.22888, 0.265796, 0.376044, 0.503596, 0.88712, 1.284005", \
            "0.142724, 0.1576827, 0.1751187, 0.1902307, 0.223896, 0.2511627, 0.3087587, 0.3546587, 0.4559667, 0.5627987, 0.9040107, 1.284516", \
            "0.1740253, 0.1924333, 0.2139333, 0.232716, 0.274512, 0.308172, 0.3783707, 0.433132, 0.5488053, 0.646132, 0.9515733, 1.304772");
        }
        cell_fall ("del_1_10_10") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.466527, 0.650743, 0.863057, 1.075371, 1.5");
          index_2 ("0.0005, 0.0013499, 0.0036446, 0.0067422, 0.0098398, 0.0182029, 0.026566, 0.04914505, 0.0717241, 0.193644");
          values ("0.0288294, 0.0327107, 0.0426273, 0.055539, 0.0682754, 0.102409, 0.13643, 0.228155, 0.319825, 0.814692", \
            "0.031313, 0.0353074, 0.045493, 0.0586261, 0.0714905, 0.10579, 0.139885, 0.231691, 0.323393, 0.818304", \
            "0.0376547, 0.0416824, 0.0519731, 0.0652957, 0.0783161, 0.112871, 0.147096, 0.239056, 0.330824, 0.825836", \
            "0.0488614, 0.0540256, 0.0662589, 0.0807633, 0.0939569, 0.128809, 0.163236, 0.255483, 0.347387, 0.842612", \
            "0.0640534, 0.0718971, 0.0895591, 0.10899, 0.125767, 0.165147, 0.200466, 0.293247, 0.385432, 0.881162", \
            "0.0728722, 0.0832621, 0.106557, 0.131771, 0.15301, 0.200312, 0.240555, 0.336615, 0.429147, 0.925511", \
            "0.0772987, 0.0898646, 0.117967, 0.148233, 0.173579, 0.229124, 0.274804, 0.378998, 0.472675, 0.969775", \
            "0.0793719, 0.0941502, 0.127079, 0.162479, 0.192035, 0.256395, 0.308553, 0.423223, 0.522264, 1.02068", \
            "0.0794209, 0.09616, 0.133379, 0.173344, 0.206686, 0.279087, 0.337407, 0.463114, 0.568498, 1.07146", \
            "0.0760062, 0.0960683, 0.140664, 0.188552, 0.228503, 0.315145, 0.384631, 0.532114, 0.651237, 1.17263");
        }
        fall_transition ("del_1_8_8") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.075371, 1.5");
          index_2 ("0.0005, 0.0013499, 0.0036446, 0.0067422, 0.0098398, 0.026566, 0.0717241, 0.193644");
          values ("0.02300413, 0.029186, 0.0458588, 0.06832467, 0.09076133, 0.2117787, 0.5383507, 1.41996", \
            "0.0230244, 0.02919907, 0.045862, 0.06832587, 0.090762, 0.2117773, 0.538352, 1.41996", \
            "0.0242956, 0.02997093, 0.0460252, 0.0683572, 0.090772, 0.211784, 0.5383507, 1.41996", \
            "0.03255213, 0.03832387, 0.0524468, 0.07226307, 0.09307107, 0.2118027, 0.5383573, 1.41996", \
            "0.05110773, 0.0578, 0.0740592, 0.0940712, 0.1131629, 0.2186787, 0.5383747, 1.419973", \
            "0.08755653, 0.096858, 0.1184968, 0.1433227, 0.1653453, 0.2686573, 0.552652, 1.419973", \
            "0.1232393, 0.1347893, 0.161768, 0.192172, 0.2185747, 0.3335373, 0.600388, 1.423747", \
            "0.1551147, 0.1684013, 0.1997653, 0.2351493, 0.2656427, 0.3940027, 0.6665133, 1.443973");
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
          index_2 ("0.0005, 0.0013499, 0.0036446, 0.0067422, 0.0098398, 0.0182029, 0.026566, 0.04914505, 0.0717241, 0.193644");
          values ("0.0316441, 0.0350532, 0.0438137, 0.0551614, 0.0662623, 0.0957322, 0.1249, 0.203176, 0.281196, 0.701602", \
            "0.0357822, 0.0392314, 0.0480671, 0.0594701, 0.0706044, 0.10012, 0.12931, 0.207609, 0.285642, 0.706064", \
            "0.0459294, 0.0494045, 0.0583196, 0.0698086, 0.081001, 0.110614, 0.139856, 0.218216, 0.296276, 0.716753", \
            "0.0702702, 0.0739938, 0.0827827, 0.0942356, 0.105463, 0.135161, 0.164469, 0.242934, 0.321047, 0.741609", \
            "0.112917, 0.118803, 0.132656, 0.148286, 0.161768, 0.192403, 0.221711, 0.300227, 0.37839, 0.799078", \
            "0.150086, 0.157884, 0.176449, 0.197388, 0.215426, 0.255405, 0.287958, 0.366525, 0.444676, 0.865398", \
            "0.180912, 0.190369, 0.2128, 0.238349, 0.260345, 0.309005, 0.348463, 0.432958, 0.511089, 0.93177", \
            "0.239294, 0.251829, 0.281802, 0.31613, 0.345779, 0.411569, 0.464806, 0.57671, 0.664236, 1.08493", \
            "0.288257, 0.303221, 0.339194, 0.380662, 0.416655, 0.496918, 0.561979, 0.698513, 0.804686, 1.23827");
        }
        rise_transition ("del_1_11_12") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.08780345, 0.122474, 0.2023925, 0.282311, 0.466527, 0.650743, 1.075371, 1.5");
          index_2 ("0.0005, 0.0013499, 0.00249725, 0.0036446, 0.0067422, 0.0098398, 0.0182029, 0.026566, 0.04914505, 0.0717241, 0.132684, 0.193644");
          values ("0.03380693, 0.0394036, 0.04691693, 0.0544084, 0.074592, 0.09476667, 0.149256, 0.2037613, 0.3509227, 0.4980413, 0.89512, 1.292104", \
            "0.03379853, 0.03939867, 0.04691493, 0.05440747, 0.07459213, 0.0947676, 0.149256, 0.2037613, 0.3509227, 0.4980427, 0.8951213, 1.292104", \
            "0.03336947, 0.03917067, 0.0468232, 0.05436093, 0.07459, 0.0947736, 0.1492573, 0.2037653, 0.350916, 0.4980373, 0.8951253, 1.292109", \
            "0.03593027, 0.0409144, 0.04784493, 0.05485453, 0.0744548, 0.0947456, 0.1492653, 0.203772, 0.3509213, 0.49804, 0.8951187, 1.292107", \
            "0.04121573, 0.0455992, 0.0517676, 0.05817827, 0.07630947, 0.09532027, 0.1492747, 0.20378, 0.350924, 0.4980387, 0.8951213, 1.292104", \
            "0.0548536, 0.05979013, 0.06639173, 0.07178093, 0.08691707, 0.1033932, 0.1518293, 0.2040813, 0.3509467, 0.4980573, 0.8951267, 1.292108", \
            "0.06623133, 0.07257267, 0.079974, 0.08666773, 0.1021893, 0.1166477, 0.16034, 0.2086467, 0.3509467, 0.4980547, 0.8951213, 1.292111", \
            "0.0901644, 0.098322, 0.1078501, 0.1165535, 0.1364907, 0.1534907, 0.192252, 0.2330507, 0.3594387, 0.4989533, 0.8951267, 1.292108", \
            "0.110968, 0.1207563, 0.1325804, 0.142972, 0.166784, 0.1867507, 0.230984, 0.2682987, 0.381272, 0.5101867, 0.8951293, 1.292105", \
            "0.15122, 0.1648627, 0.1809427, 0.195144, 0.2272893, 0.25382, 0.3107373, 0.3565347, 0.4586187, 0.5672987, 0.9109467, 1.292503", \
            "0.1847387, 0.201552, 0.2214613, 0.2390573, 0.2788733, 0.3114947, 0.380548, 0.43496, 0.5506307, 0.648908, 0.9573133, 1.311899");
        }
        cell_fall ("del_1_9_10") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.466527, 0.650743, 1.075371, 1.5");
          index_2 ("0.0005, 0.0013499, 0.0036446, 0.0067422, 0.0098398, 0.0182029, 0.026566, 0.04914505, 0.0717241, 0.193644");
          values ("0.0318122, 0.0356985, 0.0456183, 0.058531, 0.0712677, 0.105402, 0.139423, 0.231148, 0.322818, 0.817685", \
            "0.0343838, 0.0383797, 0.0485674, 0.0617024, 0.0745675, 0.108869, 0.142963, 0.234771, 0.326472, 0.821384", \
            "0.0402822, 0.0442676, 0.0545495, 0.0678791, 0.0809055, 0.115468, 0.149698, 0.241663, 0.333433, 0.828449", \
            "0.0509336, 0.0554769, 0.0667535, 0.0807025, 0.0938366, 0.128642, 0.163052, 0.255283, 0.347181, 0.842399", \
            "0.0664444, 0.0726782, 0.087154, 0.103965, 0.119283, 0.157158, 0.192358, 0.284954, 0.37707, 0.872703", \
            "0.0761479, 0.0844068, 0.103211, 0.124047, 0.142135, 0.184808, 0.223347, 0.318896, 0.411225, 0.907304", \
            "0.0812906, 0.0913831, 0.114185, 0.139123, 0.160314, 0.208315, 0.250161, 0.35151, 0.445285, 0.941821", \
            "0.0839196, 0.0977241, 0.128639, 0.162037, 0.190012, 0.251229, 0.301542, 0.416385, 0.518758, 1.02119", \
            "0.0795473, 0.0966049, 0.134537, 0.175263, 0.209191, 0.282765, 0.342063, 0.471507, 0.582482, 1.10031");
        }
        fall_transition ("del_1_7_7") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.0013499, 0.0036446, 0.0098398, 0.026566, 0.0717241, 0.193644");
          values ("0.0230056, 0.0291868, 0.04585893, 0.09076133, 0.2117787, 0.5383507, 1.41996", \
            "0.0230252, 0.02919667, 0.0458628, 0.09076227, 0.2117787, 0.538352, 1.41996", \
            "0.02348173, 0.0294596, 0.04592907, 0.0907688, 0.211784, 0.5383507, 1.41996", \
            "0.02894053, 0.03467187, 0.0497048, 0.09215947, 0.2118013, 0.538356, 1.41996", \
            "0.0432864, 0.04913747, 0.0646904, 0.1053663, 0.217012, 0.5383707, 1.419973", \
            "0.07600587, 0.0833992, 0.1015772, 0.1443013, 0.2516013, 0.550668, 1.419973", \
            "0.143004, 0.153016, 0.1775213, 0.2315173, 0.3473507, 0.6319253, 1.443227");
        }
      }
    }
  }
}
