library (otr_slow_1p08V_125C) {
  comment : "otter-fold cells, written by char/char.tcl from ngspice runs on the netlists of signoff extract";
  delay_model : table_lookup;
  capacitive_load_unit (1, pf);
  current_unit : "1uA";
  leakage_power_unit : "1pW";
  pulling_resistance_unit : "1kohm";
  time_unit : "1ns";
  voltage_unit : "1V";
  input_threshold_pct_fall : 50;
  input_threshold_pct_rise : 50;
  output_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  slew_lower_threshold_pct_fall : 20;
  slew_lower_threshold_pct_rise : 20;
  slew_upper_threshold_pct_fall : 80;
  slew_upper_threshold_pct_rise : 80;
  slew_derate_from_library : 1;
  default_max_transition : 2.5074;
  default_input_pin_cap : 0;
  default_output_pin_cap : 0;
  default_inout_pin_cap : 0;
  default_fanout_load : 1;
  default_leakage_power_density : 0;
  default_cell_leakage_power : 0;
  nom_process : 1;
  nom_temperature : 125;
  nom_voltage : 1.08;
  operating_conditions (slow_1p08V_125C) {
    process : 1;
    temperature : 125;
    voltage : 1.08;
  }
  default_operating_conditions : slow_1p08V_125C;
  lu_table_template (delay_7x7_0) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
    index_2 ("0.001, 0.0936, 0.156, 0.2592, 0.432, 0.72, 1.2");
  }
  power_lut_template (energy_7x7_0) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
    index_2 ("0.001, 0.0936, 0.156, 0.2592, 0.432, 0.72, 1.2");
  }
  lu_table_template (delay_7x7_1) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
    index_2 ("0.001, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
  }
  power_lut_template (energy_7x7_1) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
    index_2 ("0.001, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
  }
  cell (otr_einvn_4) {
    area : 25.4016;
    cell_leakage_power : 1181.76;
    leakage_power () {
      when : "!A&!TE_B";
      value : 800.415;
    }
    leakage_power () {
      when : "!A&TE_B";
      value : 558.252;
    }
    leakage_power () {
      when : "A&!TE_B";
      value : 2461.02;
    }
    leakage_power () {
      when : "A&TE_B";
      value : 907.358;
    }
    pin (A) {
      direction : input;
      capacitance : 0.0159284;
      rise_capacitance : 0.0159154;
      fall_capacitance : 0.0159284;
      max_transition : 2.5074;
    }
    pin (TE_B) {
      direction : input;
      capacitance : 0.00970334;
      rise_capacitance : 0.00959094;
      fall_capacitance : 0.00970334;
      max_transition : 2.5074;
    }
    pin (Z) {
      direction : output;
      function : "!A";
      three_state : "TE_B";
      capacitance : 0.0150122;
      max_capacitance : 1.2;
      min_capacitance : 0.001;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_7x7_0) {
          values ( \
            "0.0398502, 0.236886, 0.366186, 0.579694, 0.936992, 1.53237, 2.52451", \
            "0.0651646, 0.264112, 0.393403, 0.607273, 0.965069, 1.56003, 2.5528", \
            "0.0810813, 0.292499, 0.422222, 0.635502, 0.993034, 1.58939, 2.58186", \
            "0.102057, 0.351093, 0.480581, 0.694281, 1.05123, 1.64633, 2.63931", \
            "0.128568, 0.466509, 0.600027, 0.81297, 1.16974, 1.76408, 2.75509", \
            "0.161008, 0.631221, 0.815456, 1.05402, 1.40905, 2.00233, 2.99202", \
            "0.198297, 0.843343, 1.10501, 1.44354, 1.88353, 2.48378, 3.47045" \
          );
        }
        rise_transition (delay_7x7_0) {
          values ( \
            "0.029775, 0.292244, 0.468769, 0.760716, 1.2498, 2.06464, 3.42288", \
            "0.041963, 0.292271, 0.468785, 0.760838, 1.24985, 2.06452, 3.4223", \
            "0.057725, 0.292259, 0.468739, 0.760825, 1.24958, 2.06452, 3.4226", \
            "0.082225, 0.300736, 0.4689, 0.760901, 1.24985, 2.06457, 3.42257", \
            "0.120288, 0.35677, 0.49867, 0.76585, 1.24984, 2.06484, 3.42294", \
            "0.18109, 0.49993, 0.62919, 0.8486, 1.27526, 2.06461, 3.42308", \
            "0.28275, 0.72571, 0.90082, 1.13231, 1.48238, 2.15765, 3.4298" \
          );
        }
        cell_fall (delay_7x7_0) {
          values ( \
            "0.0301101, 0.161715, 0.248857, 0.392742, 0.633381, 1.03437, 1.70247", \
            "0.0565768, 0.193806, 0.280572, 0.42292, 0.661847, 1.06427, 1.73238", \
            "0.0722895, 0.22548, 0.312712, 0.455889, 0.694005, 1.09297, 1.7615", \
            "0.093572, 0.289742, 0.37675, 0.520425, 0.75986, 1.15684, 1.81804", \
            "0.121104, 0.402017, 0.505741, 0.649702, 0.889418, 1.28825, 1.95037", \
            "0.1552, 0.557635, 0.708019, 0.898875, 1.14938, 1.54774, 2.21187", \
            "0.195179, 0.764469, 0.983831, 1.26252, 1.61777, 2.06988, 2.73202" \
          );
        }
        fall_transition (delay_7x7_0) {
          values ( \
            "0.018511, 0.191614, 0.306951, 0.497205, 0.815682, 1.34636, 2.23099", \
            "0.032453, 0.191462, 0.306747, 0.49713, 0.81542, 1.34585, 2.23087", \
            "0.04702, 0.191625, 0.306686, 0.497066, 0.815647, 1.34632, 2.23024", \
            "0.071033, 0.208414, 0.310739, 0.497027, 0.815526, 1.34649, 2.23", \
            "0.109273, 0.276829, 0.35638, 0.5149, 0.81602, 1.34615, 2.23065", \
            "0.17077, 0.41259, 0.50172, 0.62792, 0.87536, 1.3565, 2.2312", \
            "0.27311, 0.62825, 0.75612, 0.91905, 1.13731, 1.5179, 2.28066" \
          );
        }
      }
      timing () {
        related_pin : "TE_B";
        timing_sense : negative_unate;
        timing_type : three_state_enable;
        cell_rise (delay_7x7_0) {
          values ( \
            "0.0436674, 0.232861, 0.361872, 0.575134, 0.932313, 1.52768, 2.51975", \
            "0.076064, 0.266065, 0.394499, 0.608016, 0.96519, 1.56047, 2.55262", \
            "0.0974601, 0.295244, 0.424146, 0.637012, 0.994054, 1.58941, 2.58156", \
            "0.125031, 0.351943, 0.481058, 0.694226, 1.05101, 1.64644, 2.63886", \
            "0.151286, 0.459448, 0.593559, 0.807419, 1.16488, 1.75998, 2.75234", \
            "0.152126, 0.617886, 0.792974, 1.03055, 1.38995, 1.98645, 2.97912", \
            "0.063829, 0.813348, 1.0683, 1.39187, 1.82348, 2.43476, 3.43004" \
          );
        }
        rise_transition (delay_7x7_0) {
          values ( \
            "0.028327, 0.291547, 0.46867, 0.76087, 1.24984, 2.06439, 3.42276", \
            "0.032158, 0.291596, 0.468693, 0.760811, 1.24984, 2.06453, 3.42277", \
            "0.042292, 0.291493, 0.468573, 0.760836, 1.2496, 2.0643, 3.42264", \
            "0.062164, 0.296628, 0.468662, 0.760836, 1.24987, 2.06438, 3.42222", \
            "0.100505, 0.33541, 0.48946, 0.76473, 1.24975, 2.0648, 3.42309", \
            "0.17164, 0.45094, 0.58788, 0.82561, 1.26975, 2.06488, 3.4231", \
            "0.30404, 0.66987, 0.82343, 1.05181, 1.42606, 2.13571, 3.4296" \
          );
        }
        cell_fall (delay_7x7_0) {
          values ( \
            "0.127982, 0.266398, 0.353808, 0.497619, 0.738179, 1.13901, 1.80725", \
            "0.161811, 0.300568, 0.387184, 0.530983, 0.77157, 1.17246, 1.84059", \
            "0.196846, 0.335995, 0.422767, 0.565895, 0.80623, 1.20719, 1.87524", \
            "0.259148, 0.400593, 0.487467, 0.630565, 0.870156, 1.27029, 1.93922", \
            "0.347633, 0.499031, 0.58666, 0.730756, 0.971, 1.3708, 2.0373", \
            "0.463587, 0.634314, 0.722583, 0.867022, 1.10932, 1.50909, 2.17528", \
            "0.609373, 0.815267, 0.906545, 1.05123, 1.29285, 1.69718, 2.36157" \
          );
        }
        fall_transition (delay_7x7_0) {
          values ( \
            "0.030292, 0.193725, 0.307356, 0.49721, 0.81561, 1.34628, 2.23091", \
            "0.030312, 0.193731, 0.307503, 0.497139, 0.815654, 1.34643, 2.23057", \
            "0.030497, 0.193747, 0.307525, 0.497045, 0.815397, 1.34622, 2.23003", \
            "0.034457, 0.194317, 0.307756, 0.497304, 0.815525, 1.34634, 2.23025", \
            "0.04513, 0.19815, 0.30963, 0.49795, 0.81579, 1.34627, 2.23046", \
            "0.06414, 0.20713, 0.31511, 0.50035, 0.81712, 1.34716, 2.23065", \
            "0.09484, 0.22781, 0.32836, 0.50731, 0.82023, 1.34875, 2.23259" \
          );
        }
      }
      timing () {
        related_pin : "TE_B";
        timing_sense : positive_unate;
        timing_type : three_state_disable;
        cell_rise (delay_7x7_0) {
          values ( \
            "0.083422, 0.083422, 0.083422, 0.083422, 0.083422, 0.083422, 0.083422", \
            "0.118985, 0.118985, 0.118985, 0.118985, 0.118985, 0.118985, 0.118985", \
            "0.153126, 0.153126, 0.153126, 0.153126, 0.153126, 0.153126, 0.153126", \
            "0.192178, 0.192178, 0.192178, 0.192178, 0.192178, 0.192178, 0.192178", \
            "0.254947, 0.254947, 0.254947, 0.254947, 0.254947, 0.254947, 0.254947", \
            "0.339883, 0.339883, 0.339883, 0.339883, 0.339883, 0.339883, 0.339883", \
            "0.445393, 0.445393, 0.445393, 0.445393, 0.445393, 0.445393, 0.445393" \
          );
        }
        rise_transition (delay_7x7_0) {
          values ( \
            "0.083422, 0.083422, 0.083422, 0.083422, 0.083422, 0.083422, 0.083422", \
            "0.118985, 0.118985, 0.118985, 0.118985, 0.118985, 0.118985, 0.118985", \
            "0.153126, 0.153126, 0.153126, 0.153126, 0.153126, 0.153126, 0.153126", \
            "0.192178, 0.192178, 0.192178, 0.192178, 0.192178, 0.192178, 0.192178", \
            "0.254947, 0.254947, 0.254947, 0.254947, 0.254947, 0.254947, 0.254947", \
            "0.339883, 0.339883, 0.339883, 0.339883, 0.339883, 0.339883, 0.339883", \
            "0.445393, 0.445393, 0.445393, 0.445393, 0.445393, 0.445393, 0.445393" \
          );
        }
        cell_fall (delay_7x7_0) {
          values ( \
            "0.0262748, 0.0262748, 0.0262748, 0.0262748, 0.0262748, 0.0262748, 0.0262748", \
            "0.0312199, 0.0312199, 0.0312199, 0.0312199, 0.0312199, 0.0312199, 0.0312199", \
            "0.028313, 0.028313, 0.028313, 0.028313, 0.028313, 0.028313, 0.028313", \
            "0.0267192, 0.0267192, 0.0267192, 0.0267192, 0.0267192, 0.0267192, 0.0267192", \
            "0.0251474, 0.0251474, 0.0251474, 0.0251474, 0.0251474, 0.0251474, 0.0251474", \
            "0.0225632, 0.0225632, 0.0225632, 0.0225632, 0.0225632, 0.0225632, 0.0225632", \
            "0.0178562, 0.0178562, 0.0178562, 0.0178562, 0.0178562, 0.0178562, 0.0178562" \
          );
        }
        fall_transition (delay_7x7_0) {
          values ( \
            "0.0262748, 0.0262748, 0.0262748, 0.0262748, 0.0262748, 0.0262748, 0.0262748", \
            "0.0312199, 0.0312199, 0.0312199, 0.0312199, 0.0312199, 0.0312199, 0.0312199", \
            "0.028313, 0.028313, 0.028313, 0.028313, 0.028313, 0.028313, 0.028313", \
            "0.0267192, 0.0267192, 0.0267192, 0.0267192, 0.0267192, 0.0267192, 0.0267192", \
            "0.0251474, 0.0251474, 0.0251474, 0.0251474, 0.0251474, 0.0251474, 0.0251474", \
            "0.0225632, 0.0225632, 0.0225632, 0.0225632, 0.0225632, 0.0225632, 0.0225632", \
            "0.0178562, 0.0178562, 0.0178562, 0.0178562, 0.0178562, 0.0178562, 0.0178562" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_7x7_0) {
          values ( \
            "0.0152896, 0.0168715, 0.016957, 0.0169882, 0.0172883, 0.017277, 0.0172627", \
            "0.0146875, 0.0162623, 0.016297, 0.0165507, 0.0167634, 0.0167444, 0.0168306", \
            "0.0148634, 0.0158712, 0.0161489, 0.0162234, 0.0164446, 0.0166579, 0.0167117", \
            "0.0155294, 0.0156172, 0.0158593, 0.0160439, 0.016087, 0.016216, 0.0163443", \
            "0.0172766, 0.0159451, 0.0159377, 0.0160068, 0.0160077, 0.0159423, 0.0157822", \
            "0.0213723, 0.0178451, 0.0172685, 0.016817, 0.0165307, 0.0162201, 0.0157706", \
            "0.030405, 0.0232726, 0.0217618, 0.0203469, 0.0190098, 0.0179843, 0.0170109" \
          );
        }
        fall_power (energy_7x7_0) {
          values ( \
            "-0.00190946, -0.000365285, -0.000298074, -0.000231834, -0.000479802, -0.000465751, -0.000436794", \
            "-0.00261349, -0.000873534, -0.00056571, -0.000385353, -0.00029289, -0.000228845, -0.00018914", \
            "-0.0024757, -0.00112959, -0.000838052, -0.000581694, -0.000406222, -0.000265819, -0.000198548", \
            "-0.00178853, -0.00140369, -0.00108115, -0.000797164, -0.000548754, -0.000362989, -0.000230194", \
            "5.26475e-05, -0.00112548, -0.00105083, -0.000865706, -0.000635456, -0.000446862, -0.000295136", \
            "0.00431481, 0.000822084, 0.000295727, -3.3206e-05, -0.000179269, -0.000195915, -0.000143178", \
            "0.0135477, 0.00667708, 0.00509558, 0.0036412, 0.00243112, 0.00156069, 0.000988926" \
          );
        }
      }
      internal_power () {
        related_pin : "TE_B";
        rise_power (energy_7x7_0) {
          values ( \
            "0.027882, 0.0277503, 0.028324, 0.0282472, 0.0281963, 0.0281666, 0.0281599", \
            "0.0276293, 0.0274554, 0.0273897, 0.0274047, 0.0273506, 0.0273306, 0.0273066", \
            "0.0275815, 0.0275255, 0.0274911, 0.0272718, 0.0272522, 0.0272343, 0.0272201", \
            "0.0276145, 0.0276322, 0.027627, 0.0274746, 0.0273514, 0.0273918, 0.0274035", \
            "0.0278368, 0.0278186, 0.0278382, 0.0277809, 0.027649, 0.027588, 0.027619", \
            "0.0284995, 0.0284744, 0.0284552, 0.0284335, 0.0283837, 0.0283226, 0.0282554", \
            "0.0301874, 0.0299837, 0.0299774, 0.0299762, 0.0298994, 0.0298124, 0.0299169" \
          );
        }
        fall_power (energy_7x7_0) {
          values ( \
            "0.0217228, 0.0215827, 0.0221878, 0.0221561, 0.0221443, 0.0221395, 0.0221401", \
            "0.0214449, 0.0213738, 0.021414, 0.0213673, 0.021355, 0.0213508, 0.0213505", \
            "0.0213908, 0.021359, 0.0213477, 0.021213, 0.0212011, 0.0212019, 0.021201", \
            "0.0214213, 0.0214308, 0.0214262, 0.0213237, 0.0212606, 0.0212478, 0.0212928", \
            "0.0216362, 0.021652, 0.0216709, 0.021629, 0.0215254, 0.0215115, 0.0214321", \
            "0.0222491, 0.0222717, 0.0222737, 0.0222706, 0.0222236, 0.0221445, 0.0221051", \
            "0.0237254, 0.0237453, 0.0237468, 0.023749, 0.0237477, 0.023753, 0.0236432" \
          );
        }
      }
    }
  }
  cell (otr_mux2_2) {
    area : 19.9584;
    cell_leakage_power : 1450.14;
    leakage_power () {
      when : "!A0&!A1&!S";
      value : 1353.12;
    }
    leakage_power () {
      when : "!A0&!A1&S";
      value : 1648.66;
    }
    leakage_power () {
      when : "!A0&A1&!S";
      value : 1401.23;
    }
    leakage_power () {
      when : "!A0&A1&S";
      value : 1705.85;
    }
    leakage_power () {
      when : "A0&!A1&!S";
      value : 1410.31;
    }
    leakage_power () {
      when : "A0&!A1&S";
      value : 1696.77;
    }
    leakage_power () {
      when : "A0&A1&!S";
      value : 1044.83;
    }
    leakage_power () {
      when : "A0&A1&S";
      value : 1340.37;
    }
    pin (A0) {
      direction : input;
      capacitance : 0.00291808;
      rise_capacitance : 0.00291727;
      fall_capacitance : 0.00291808;
      max_transition : 2.5074;
    }
    pin (A1) {
      direction : input;
      capacitance : 0.00284474;
      rise_capacitance : 0.00284405;
      fall_capacitance : 0.00284474;
      max_transition : 2.5074;
    }
    pin (S) {
      direction : input;
      capacitance : 0.00614984;
      rise_capacitance : 0.00613688;
      fall_capacitance : 0.00614984;
      max_transition : 2.5074;
    }
    pin (X) {
      direction : output;
      function : "(!S&A0)|(S&A1)";
      max_capacitance : 0.6;
      min_capacitance : 0.001;
      timing () {
        related_pin : "A0";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_7x7_1) {
          values ( \
            "0.177117, 0.290042, 0.348729, 0.442833, 0.598436, 0.855021, 1.28329", \
            "0.207378, 0.320479, 0.378425, 0.471906, 0.626769, 0.88391, 1.31261", \
            "0.238504, 0.351741, 0.410109, 0.503341, 0.657946, 0.914693, 1.3428", \
            "0.302882, 0.415985, 0.474407, 0.56793, 0.721845, 0.977911, 1.4058", \
            "0.410996, 0.532753, 0.591418, 0.685281, 0.839981, 1.09491, 1.52242", \
            "0.562933, 0.705206, 0.765491, 0.859761, 1.01599, 1.27256, 1.6964", \
            "0.773577, 0.949914, 1.01537, 1.11096, 1.2658, 1.52484, 1.95029" \
          );
        }
        rise_transition (delay_7x7_1) {
          values ( \
            "0.047127, 0.153979, 0.229502, 0.357773, 0.576376, 0.943683, 1.55645", \
            "0.04713, 0.154059, 0.229602, 0.357942, 0.57673, 0.943995, 1.55659", \
            "0.047139, 0.15415, 0.22938, 0.357794, 0.576696, 0.94403, 1.55592", \
            "0.048294, 0.154184, 0.229442, 0.357958, 0.576474, 0.94409, 1.5567", \
            "0.06411, 0.16028, 0.23319, 0.35913, 0.57737, 0.94419, 1.55609", \
            "0.09046, 0.17905, 0.2463, 0.36803, 0.58187, 0.94485, 1.55729", \
            "0.12974, 0.21863, 0.27592, 0.38743, 0.59301, 0.95295, 1.56086" \
          );
        }
        cell_fall (delay_7x7_1) {
          values ( \
            "0.171741, 0.292887, 0.352181, 0.444377, 0.594752, 0.843603, 1.25812", \
            "0.200066, 0.321444, 0.380104, 0.470841, 0.622125, 0.870746, 1.28491", \
            "0.229552, 0.35107, 0.410169, 0.501589, 0.65042, 0.899628, 1.3143", \
            "0.288919, 0.410199, 0.469459, 0.561253, 0.71053, 0.957397, 1.37229", \
            "0.37887, 0.509364, 0.569754, 0.662318, 0.812255, 1.0589, 1.47113", \
            "0.493733, 0.643777, 0.706608, 0.800909, 0.953222, 1.20252, 1.6126", \
            "0.629871, 0.81273, 0.88172, 0.979317, 1.13165, 1.3819, 1.79579" \
          );
        }
        fall_transition (delay_7x7_1) {
          values ( \
            "0.046399, 0.154029, 0.221409, 0.336246, 0.533659, 0.867581, 1.42555", \
            "0.046403, 0.153961, 0.221404, 0.3362, 0.533353, 0.867616, 1.42595", \
            "0.04642, 0.154096, 0.221557, 0.335962, 0.533666, 0.867605, 1.42587", \
            "0.04886, 0.154888, 0.221792, 0.336397, 0.533478, 0.86767, 1.42729", \
            "0.06421, 0.16395, 0.22794, 0.34007, 0.53509, 0.86823, 1.42718", \
            "0.08993, 0.18547, 0.24456, 0.35212, 0.54323, 0.8721, 1.42781", \
            "0.1286, 0.22741, 0.27832, 0.37595, 0.55714, 0.88134, 1.43328" \
          );
        }
      }
      timing () {
        related_pin : "A1";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_7x7_1) {
          values ( \
            "0.175425, 0.288138, 0.346819, 0.4409, 0.596537, 0.853507, 1.28133", \
            "0.205719, 0.31864, 0.376565, 0.470036, 0.624701, 0.881942, 1.31053", \
            "0.237058, 0.350116, 0.408443, 0.501703, 0.656145, 0.913403, 1.34042", \
            "0.301721, 0.414656, 0.473028, 0.566516, 0.720033, 0.976295, 1.40459", \
            "0.409862, 0.531512, 0.590139, 0.683984, 0.838759, 1.09351, 1.52107", \
            "0.561775, 0.703991, 0.764243, 0.858462, 1.0146, 1.27115, 1.69501", \
            "0.772352, 0.948681, 1.0141, 1.10966, 1.26446, 1.52343, 1.94815" \
          );
        }
        rise_transition (delay_7x7_1) {
          values ( \
            "0.046922, 0.153859, 0.229333, 0.357862, 0.576535, 0.944007, 1.55501", \
            "0.046946, 0.153974, 0.229518, 0.357902, 0.576722, 0.944005, 1.55645", \
            "0.046977, 0.154021, 0.229347, 0.357802, 0.576711, 0.944021, 1.55518", \
            "0.048256, 0.154075, 0.229444, 0.357949, 0.576265, 0.94406, 1.55672", \
            "0.06411, 0.16013, 0.23316, 0.35916, 0.57736, 0.94405, 1.5556", \
            "0.09044, 0.17888, 0.2463, 0.3679, 0.58167, 0.94482, 1.55725", \
            "0.12972, 0.21861, 0.27573, 0.3873, 0.59288, 0.95279, 1.55946" \
          );
        }
        cell_fall (delay_7x7_1) {
          values ( \
            "0.170636, 0.291866, 0.351102, 0.44334, 0.593723, 0.842546, 1.25697", \
            "0.199168, 0.320642, 0.379292, 0.470045, 0.621245, 0.869969, 1.28379", \
            "0.228674, 0.35033, 0.409425, 0.500817, 0.649587, 0.898838, 1.31344", \
            "0.287963, 0.409422, 0.468686, 0.560472, 0.709743, 0.956614, 1.37149", \
            "0.377798, 0.508465, 0.568823, 0.661377, 0.811258, 1.05793, 1.47014", \
            "0.492487, 0.642838, 0.705636, 0.799879, 0.95211, 1.20119, 1.61144", \
            "0.628418, 0.811688, 0.880666, 0.978225, 1.13051, 1.38064, 1.79435" \
          );
        }
        fall_transition (delay_7x7_1) {
          values ( \
            "0.046458, 0.154019, 0.22141, 0.335832, 0.533291, 0.867477, 1.42701", \
            "0.046473, 0.154017, 0.221345, 0.336062, 0.533245, 0.867667, 1.42657", \
            "0.046488, 0.154117, 0.221518, 0.336067, 0.533614, 0.867694, 1.42638", \
            "0.048937, 0.154853, 0.221806, 0.336354, 0.533317, 0.86766, 1.42731", \
            "0.06427, 0.16388, 0.22789, 0.34004, 0.53511, 0.86826, 1.42714", \
            "0.08991, 0.18533, 0.24444, 0.35193, 0.54299, 0.87192, 1.42708", \
            "0.12867, 0.22734, 0.27813, 0.37583, 0.55673, 0.88112, 1.43296" \
          );
        }
      }
      timing () {
        related_pin : "S";
        timing_sense : non_unate;
        timing_type : combinational;
        cell_rise (delay_7x7_1) {
          values ( \
            "0.232813, 0.346069, 0.404501, 0.498756, 0.654012, 0.910983, 1.33873", \
            "0.267523, 0.380965, 0.43883, 0.532396, 0.687959, 0.945272, 1.37296", \
            "0.298441, 0.411852, 0.470076, 0.56314, 0.717564, 0.974766, 1.40318", \
            "0.344236, 0.458249, 0.51684, 0.610252, 0.763996, 1.0201, 1.44833", \
            "0.406902, 0.524813, 0.583685, 0.677559, 0.832994, 1.08929, 1.51738", \
            "0.555353, 0.6918, 0.752597, 0.847395, 1.00366, 1.26078, 1.68737", \
            "0.772285, 0.936944, 1.00205, 1.09878, 1.25485, 1.514, 1.94002" \
          );
        }
        rise_transition (delay_7x7_1) {
          values ( \
            "0.047112, 0.153946, 0.229268, 0.357852, 0.576612, 0.943862, 1.55576", \
            "0.047118, 0.154061, 0.229399, 0.357786, 0.576664, 0.944003, 1.55496", \
            "0.047173, 0.153965, 0.229561, 0.357917, 0.5767, 0.943608, 1.55656", \
            "0.047269, 0.154156, 0.229636, 0.357948, 0.57619, 0.94373, 1.55667", \
            "0.04747, 0.15936, 0.23274, 0.3594, 0.57689, 0.94411, 1.55681", \
            "0.07924, 0.17457, 0.24422, 0.36681, 0.58105, 0.94594, 1.5574", \
            "0.11314, 0.20578, 0.26835, 0.38403, 0.59173, 0.95173, 1.55889" \
          );
        }
        cell_fall (delay_7x7_1) {
          values ( \
            "0.225336, 0.339959, 0.397947, 0.489472, 0.640111, 0.889219, 1.30303", \
            "0.260971, 0.375702, 0.432922, 0.524043, 0.674666, 0.924113, 1.33852", \
            "0.293599, 0.408313, 0.465804, 0.555926, 0.706461, 0.9557, 1.37015", \
            "0.343693, 0.459027, 0.51695, 0.608105, 0.757145, 1.00443, 1.42056", \
            "0.416524, 0.531595, 0.589636, 0.680721, 0.830239, 1.07729, 1.48868", \
            "0.519185, 0.634598, 0.693036, 0.785283, 0.934337, 1.18178, 1.59381", \
            "0.663096, 0.779669, 0.838189, 0.930414, 1.08073, 1.32795, 1.73943" \
          );
        }
        fall_transition (delay_7x7_1) {
          values ( \
            "0.046439, 0.14907, 0.217741, 0.333787, 0.532723, 0.867713, 1.42742", \
            "0.046476, 0.14909, 0.217882, 0.334156, 0.532774, 0.867647, 1.42769", \
            "0.046464, 0.149131, 0.217898, 0.334084, 0.532828, 0.867316, 1.42781", \
            "0.04652, 0.149229, 0.217817, 0.33412, 0.532867, 0.86785, 1.42622", \
            "0.04657, 0.14895, 0.21756, 0.334, 0.53301, 0.86841, 1.42741", \
            "0.04736, 0.14972, 0.21798, 0.33381, 0.53169, 0.86689, 1.42765", \
            "0.04991, 0.15162, 0.21963, 0.33536, 0.53328, 0.86736, 1.42635" \
          );
        }
      }
      internal_power () {
        related_pin : "A0";
        rise_power (energy_7x7_1) {
          values ( \
            "0.00784687, 0.00847092, 0.00870367, 0.00921868, 0.00950547, 0.00948712, 0.00945025", \
            "0.00770162, 0.00827221, 0.00852395, 0.00911129, 0.00940252, 0.00944797, 0.00939494", \
            "0.0076309, 0.00819631, 0.0084884, 0.00897798, 0.00935466, 0.00938074, 0.00936771", \
            "0.00764326, 0.00811043, 0.00840016, 0.0088874, 0.00917142, 0.00905078, 0.00909185", \
            "0.00796489, 0.00809142, 0.00820892, 0.00852927, 0.00867978, 0.00867064, 0.0087367", \
            "0.00888301, 0.00857471, 0.00869629, 0.00889223, 0.00966228, 0.00993006, 0.00998991", \
            "0.0109701, 0.0098724, 0.00988322, 0.00997084, 0.0104028, 0.01153, 0.0111075" \
          );
        }
        fall_power (energy_7x7_1) {
          values ( \
            "0.0119815, 0.0125769, 0.0126976, 0.0127829, 0.0128961, 0.0128942, 0.0128971", \
            "0.0118442, 0.0124326, 0.0125062, 0.0125123, 0.0126172, 0.012626, 0.012642", \
            "0.0117909, 0.0122897, 0.0124188, 0.0124773, 0.0124736, 0.0125304, 0.0125564", \
            "0.0118587, 0.0121944, 0.0123362, 0.0124322, 0.0124521, 0.0124504, 0.012535", \
            "0.0122734, 0.012262, 0.0123962, 0.0125223, 0.0126157, 0.0126576, 0.0126723", \
            "0.0133204, 0.0127357, 0.0128081, 0.0129091, 0.0130274, 0.013058, 0.0130622", \
            "0.0155603, 0.0140886, 0.0140531, 0.0140813, 0.0141703, 0.0142188, 0.0142649" \
          );
        }
      }
      internal_power () {
        related_pin : "A1";
        rise_power (energy_7x7_1) {
          values ( \
            "0.00759134, 0.00816867, 0.00839179, 0.00889627, 0.00916525, 0.00920206, 0.00915935", \
            "0.00745792, 0.00798939, 0.00826225, 0.00881813, 0.00905478, 0.00912403, 0.00903059", \
            "0.00739404, 0.00791887, 0.00820906, 0.00869356, 0.00905016, 0.00913024, 0.00904978", \
            "0.00741487, 0.007835, 0.00811522, 0.00860964, 0.00872444, 0.00871713, 0.00894885", \
            "0.00774124, 0.00782281, 0.00793235, 0.00824102, 0.00840249, 0.00836724, 0.00844784", \
            "0.00865878, 0.00830955, 0.00842259, 0.00861202, 0.00936463, 0.0096385, 0.0096944", \
            "0.01074, 0.00960914, 0.00961167, 0.00969132, 0.0101183, 0.0112458, 0.010695" \
          );
        }
        fall_power (energy_7x7_1) {
          values ( \
            "0.0122668, 0.0128603, 0.0129886, 0.0130692, 0.0131744, 0.0131569, 0.013165", \
            "0.0121438, 0.0127284, 0.0128045, 0.0128031, 0.0128984, 0.012905, 0.0129159", \
            "0.0120961, 0.0125951, 0.0127214, 0.0127724, 0.0127673, 0.0128118, 0.0128404", \
            "0.0121691, 0.0124993, 0.0126343, 0.012725, 0.0127333, 0.0127298, 0.0128159", \
            "0.0125874, 0.0125759, 0.0127091, 0.0128354, 0.0129209, 0.0129616, 0.0129705", \
            "0.0136356, 0.0130516, 0.0131245, 0.0132268, 0.013317, 0.013354, 0.0133433", \
            "0.0158756, 0.0144054, 0.01437, 0.0144, 0.0144798, 0.0145261, 0.0145665" \
          );
        }
      }
      internal_power () {
        related_pin : "S";
        when : "!A0&A1";
        rise_power (energy_7x7_1) {
          values ( \
            "0.00858611, 0.00916803, 0.00944028, 0.00992769, 0.00988562, 0.00995698, 0.00992724", \
            "0.00822492, 0.00867695, 0.00903058, 0.00956443, 0.00976435, 0.00981739, 0.00987515", \
            "0.00813731, 0.00871432, 0.00895525, 0.00945173, 0.00976728, 0.0098182, 0.00979067", \
            "0.00816982, 0.00864521, 0.00888732, 0.00944665, 0.00970401, 0.00978202, 0.00976965", \
            "0.00855588, 0.00876728, 0.00893985, 0.009255, 0.00950292, 0.00954763, 0.00963581", \
            "0.00975761, 0.009635, 0.00978241, 0.0100953, 0.0109356, 0.01116, 0.0109244", \
            "0.0127958, 0.0120322, 0.0120797, 0.0122619, 0.0128734, 0.0138112, 0.0134789" \
          );
        }
        fall_power (energy_7x7_1) {
          values ( \
            "0.0174982, 0.0181133, 0.0182656, 0.018318, 0.0186159, 0.0186129, 0.0186178", \
            "0.0172057, 0.0178464, 0.0178947, 0.0179902, 0.0180531, 0.0180932, 0.0181244", \
            "0.0171328, 0.0177955, 0.017918, 0.0179562, 0.0180014, 0.0180479, 0.0181098", \
            "0.0171709, 0.0177139, 0.0178416, 0.0179489, 0.0179441, 0.0180342, 0.0180716", \
            "0.0175239, 0.0178575, 0.0180342, 0.0181728, 0.0182428, 0.0183344, 0.018393", \
            "0.0186364, 0.0185991, 0.0187364, 0.0188905, 0.0189844, 0.0190009, 0.0191203", \
            "0.0215337, 0.0208621, 0.0209231, 0.0210322, 0.0211788, 0.021218, 0.0212868" \
          );
        }
      }
      internal_power () {
        related_pin : "S";
        when : "A0&!A1";
        rise_power (energy_7x7_1) {
          values ( \
            "0.0152474, 0.0158189, 0.0160044, 0.0165736, 0.0171779, 0.0171575, 0.017072", \
            "0.0150503, 0.0156744, 0.0158228, 0.0163538, 0.0167412, 0.0167964, 0.0167218", \
            "0.0149995, 0.0155849, 0.0158464, 0.0163576, 0.0166145, 0.0166558, 0.0165877", \
            "0.0150137, 0.015656, 0.0159532, 0.016468, 0.0167143, 0.0167319, 0.0167028", \
            "0.0151948, 0.0157642, 0.0160695, 0.01653, 0.0165078, 0.0165203, 0.0164427", \
            "0.0157577, 0.0163556, 0.0167188, 0.017337, 0.0173218, 0.0173574, 0.0172574", \
            "0.0171466, 0.017762, 0.0181619, 0.0187247, 0.0186198, 0.0188115, 0.0183977" \
          );
        }
        fall_power (energy_7x7_1) {
          values ( \
            "0.0119369, 0.0125616, 0.0126894, 0.0127601, 0.0124385, 0.0124972, 0.0125247", \
            "0.0116665, 0.0122338, 0.0124019, 0.0125095, 0.0124423, 0.0125134, 0.0125195", \
            "0.0116054, 0.0122495, 0.0123321, 0.0123801, 0.0124192, 0.0124654, 0.0124855", \
            "0.0116231, 0.0122873, 0.0124028, 0.0124469, 0.0124268, 0.0124494, 0.0125559", \
            "0.011824, 0.0124903, 0.0126238, 0.0127334, 0.0128019, 0.0128142, 0.0127916", \
            "0.0124115, 0.0130207, 0.0131849, 0.0133377, 0.0133012, 0.0133734, 0.0133846", \
            "0.0138342, 0.0143245, 0.0144926, 0.014659, 0.014683, 0.0147303, 0.0147719" \
          );
        }
      }
      internal_power () {
        related_pin : "S";
        rise_power (energy_7x7_1) {
          values ( \
            "0.0152474, 0.0158189, 0.0160044, 0.0165736, 0.0171779, 0.0171575, 0.017072", \
            "0.0150503, 0.0156744, 0.0158228, 0.0163538, 0.0167412, 0.0167964, 0.0167218", \
            "0.0149995, 0.0155849, 0.0158464, 0.0163576, 0.0166145, 0.0166558, 0.0165877", \
            "0.0150137, 0.015656, 0.0159532, 0.016468, 0.0167143, 0.0167319, 0.0167028", \
            "0.0151948, 0.0157642, 0.0160695, 0.01653, 0.0165078, 0.0165203, 0.0164427", \
            "0.0157577, 0.0163556, 0.0167188, 0.017337, 0.0173218, 0.0173574, 0.0172574", \
            "0.0171466, 0.017762, 0.0181619, 0.0187247, 0.0186198, 0.0188115, 0.0183977" \
          );
        }
        fall_power (energy_7x7_1) {
          values ( \
            "0.0119369, 0.0125616, 0.0126894, 0.0127601, 0.0124385, 0.0124972, 0.0125247", \
            "0.0116665, 0.0122338, 0.0124019, 0.0125095, 0.0124423, 0.0125134, 0.0125195", \
            "0.0116054, 0.0122495, 0.0123321, 0.0123801, 0.0124192, 0.0124654, 0.0124855", \
            "0.0116231, 0.0122873, 0.0124028, 0.0124469, 0.0124268, 0.0124494, 0.0125559", \
            "0.011824, 0.0124903, 0.0126238, 0.0127334, 0.0128019, 0.0128142, 0.0127916", \
            "0.0124115, 0.0130207, 0.0131849, 0.0133377, 0.0133012, 0.0133734, 0.0133846", \
            "0.0138342, 0.0143245, 0.0144926, 0.014659, 0.014683, 0.0147303, 0.0147719" \
          );
        }
      }
    }
  }
}
