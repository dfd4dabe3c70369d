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
      capacitance : 0.00262436;
      rise_capacitance : 0.00262354;
      fall_capacitance : 0.00262436;
      max_transition : 2.5074;
    }
    pin (A1) {
      direction : input;
      capacitance : 0.00260917;
      rise_capacitance : 0.00260846;
      fall_capacitance : 0.00260917;
      max_transition : 2.5074;
    }
    pin (S) {
      direction : input;
      capacitance : 0.00604874;
      rise_capacitance : 0.00603584;
      fall_capacitance : 0.00604874;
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
            "0.175572, 0.288249, 0.346902, 0.441121, 0.596675, 0.853771, 1.2816", \
            "0.205979, 0.318898, 0.376822, 0.470252, 0.625054, 0.882256, 1.31081", \
            "0.237194, 0.350246, 0.408573, 0.501843, 0.656328, 0.913417, 1.34094", \
            "0.301629, 0.414543, 0.472913, 0.566397, 0.71991, 0.976149, 1.40358", \
            "0.409555, 0.531119, 0.589732, 0.683576, 0.838373, 1.09307, 1.52071", \
            "0.561199, 0.703258, 0.763482, 0.857682, 1.01382, 1.27034, 1.69423", \
            "0.77147, 0.947505, 1.0129, 1.10843, 1.26321, 1.52216, 1.94675" \
          );
        }
        rise_transition (delay_7x7_1) {
          values ( \
            "0.047025, 0.153819, 0.229198, 0.357748, 0.576578, 0.943682, 1.55652", \
            "0.047055, 0.153997, 0.229372, 0.357715, 0.576703, 0.943988, 1.55524", \
            "0.047068, 0.154047, 0.229367, 0.35783, 0.576728, 0.944081, 1.55503", \
            "0.048283, 0.154091, 0.229456, 0.357998, 0.576235, 0.94307, 1.55628", \
            "0.06413, 0.16011, 0.23316, 0.35918, 0.57737, 0.94399, 1.55577", \
            "0.09045, 0.17879, 0.24629, 0.36788, 0.58166, 0.94489, 1.55726", \
            "0.12976, 0.2185, 0.27549, 0.38719, 0.59287, 0.95282, 1.55942" \
          );
        }
        cell_fall (delay_7x7_1) {
          values ( \
            "0.170184, 0.29119, 0.350435, 0.442607, 0.592987, 0.841854, 1.25635", \
            "0.19866, 0.319905, 0.378527, 0.469285, 0.620494, 0.869189, 1.28334", \
            "0.228221, 0.349607, 0.408666, 0.500064, 0.648915, 0.898229, 1.31273", \
            "0.287572, 0.408718, 0.467947, 0.559736, 0.708996, 0.955807, 1.37066", \
            "0.377303, 0.507643, 0.567974, 0.660524, 0.810414, 1.05704, 1.46931", \
            "0.491853, 0.641762, 0.704528, 0.798732, 0.950943, 1.2002, 1.60994", \
            "0.6276, 0.810307, 0.879223, 0.976726, 1.12899, 1.37934, 1.79283" \
          );
        }
        fall_transition (delay_7x7_1) {
          values ( \
            "0.046319, 0.153884, 0.221316, 0.336002, 0.533447, 0.867647, 1.42558", \
            "0.046338, 0.153942, 0.221344, 0.335909, 0.533099, 0.867641, 1.42608", \
            "0.046362, 0.154011, 0.221472, 0.335966, 0.53331, 0.867685, 1.42625", \
            "0.048887, 0.154706, 0.221722, 0.336153, 0.533447, 0.86776, 1.42721", \
            "0.06426, 0.16385, 0.22787, 0.34002, 0.53503, 0.86817, 1.42707", \
            "0.08992, 0.18519, 0.24442, 0.35189, 0.54297, 0.87191, 1.42699", \
            "0.12869, 0.22728, 0.27789, 0.37575, 0.55666, 0.88116, 1.43292" \
          );
        }
      }
      timing () {
        related_pin : "A1";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_7x7_1) {
          values ( \
            "0.174853, 0.287274, 0.345997, 0.440201, 0.595723, 0.852686, 1.28054", \
            "0.20515, 0.317891, 0.375795, 0.469023, 0.623947, 0.881151, 1.30972", \
            "0.236498, 0.349372, 0.407677, 0.500937, 0.655359, 0.912616, 1.3396", \
            "0.301156, 0.413907, 0.472238, 0.565707, 0.719157, 0.975374, 1.40377", \
            "0.409116, 0.530596, 0.589191, 0.683027, 0.83784, 1.09243, 1.52015", \
            "0.560746, 0.702743, 0.762956, 0.857136, 1.01327, 1.26976, 1.69366", \
            "0.770955, 0.946955, 1.01233, 1.10785, 1.26261, 1.52155, 1.94604" \
          );
        }
        rise_transition (delay_7x7_1) {
          values ( \
            "0.046837, 0.15376, 0.22943, 0.357616, 0.576619, 0.944007, 1.5551", \
            "0.046828, 0.15388, 0.229269, 0.357625, 0.576686, 0.944029, 1.55639", \
            "0.046888, 0.153908, 0.229303, 0.357788, 0.576706, 0.944029, 1.55505", \
            "0.048197, 0.154042, 0.229467, 0.357658, 0.576196, 0.94328, 1.55666", \
            "0.06408, 0.16007, 0.23314, 0.35919, 0.57735, 0.9438, 1.55572", \
            "0.09041, 0.17877, 0.24628, 0.36785, 0.58161, 0.9449, 1.55725", \
            "0.12972, 0.21846, 0.27543, 0.38713, 0.59283, 0.9528, 1.55935" \
          );
        }
        cell_fall (delay_7x7_1) {
          values ( \
            "0.170048, 0.291135, 0.350343, 0.442566, 0.592913, 0.841722, 1.2562", \
            "0.198583, 0.319913, 0.378526, 0.469252, 0.620464, 0.869195, 1.283", \
            "0.228094, 0.349607, 0.408666, 0.500032, 0.648903, 0.898093, 1.31263", \
            "0.28735, 0.408668, 0.4679, 0.559673, 0.708929, 0.955836, 1.37062", \
            "0.376958, 0.507515, 0.567844, 0.660385, 0.810192, 1.05687, 1.46915", \
            "0.491342, 0.641548, 0.704312, 0.798504, 0.950703, 1.19978, 1.60964", \
            "0.626874, 0.809982, 0.878894, 0.976382, 1.12863, 1.3789, 1.79236" \
          );
        }
        fall_transition (delay_7x7_1) {
          values ( \
            "0.046373, 0.153914, 0.221343, 0.336097, 0.533279, 0.867513, 1.42672", \
            "0.046393, 0.153944, 0.221265, 0.335981, 0.533196, 0.867671, 1.42662", \
            "0.046414, 0.154016, 0.221431, 0.335976, 0.533299, 0.867697, 1.42651", \
            "0.048911, 0.154702, 0.221729, 0.3362, 0.533304, 0.86753, 1.42723", \
            "0.0643, 0.16382, 0.22786, 0.34001, 0.53475, 0.8682, 1.42709", \
            "0.08998, 0.18513, 0.2444, 0.35184, 0.54292, 0.87189, 1.427", \
            "0.12878, 0.22721, 0.27781, 0.3757, 0.55649, 0.88116, 1.43286" \
          );
        }
      }
      timing () {
        related_pin : "S";
        timing_sense : non_unate;
        timing_type : combinational;
        cell_rise (delay_7x7_1) {
          values ( \
            "0.232095, 0.345146, 0.403619, 0.497832, 0.653062, 0.909975, 1.33777", \
            "0.266829, 0.380082, 0.437931, 0.531475, 0.687016, 0.944341, 1.37199", \
            "0.297727, 0.410953, 0.469123, 0.562201, 0.71663, 0.973854, 1.40221", \
            "0.343476, 0.457322, 0.515889, 0.609269, 0.763074, 1.01916, 1.44703", \
            "0.406111, 0.524076, 0.582935, 0.676848, 0.832172, 1.08852, 1.51666", \
            "0.55449, 0.690751, 0.751515, 0.846311, 1.00256, 1.25973, 1.68622", \
            "0.771053, 0.935469, 1.00051, 1.09719, 1.25326, 1.51239, 1.93846" \
          );
        }
        rise_transition (delay_7x7_1) {
          values ( \
            "0.047007, 0.153848, 0.229368, 0.357821, 0.576609, 0.94385, 1.55587", \
            "0.047051, 0.153951, 0.229351, 0.35775, 0.576646, 0.943972, 1.55481", \
            "0.047081, 0.153887, 0.229408, 0.357878, 0.576713, 0.943673, 1.55651", \
            "0.047156, 0.154043, 0.229565, 0.357919, 0.576295, 0.94382, 1.55658", \
            "0.04738, 0.15933, 0.2327, 0.35937, 0.57702, 0.94413, 1.55672", \
            "0.07921, 0.17448, 0.2441, 0.36687, 0.58095, 0.94577, 1.55741", \
            "0.11327, 0.20569, 0.26819, 0.38399, 0.59173, 0.95178, 1.55885" \
          );
        }
        cell_fall (delay_7x7_1) {
          values ( \
            "0.224644, 0.339085, 0.397057, 0.488552, 0.639184, 0.888271, 1.30209", \
            "0.260294, 0.374841, 0.432025, 0.523129, 0.673763, 0.923188, 1.33759", \
            "0.292908, 0.407441, 0.464897, 0.555006, 0.705533, 0.954778, 1.3692", \
            "0.342955, 0.458103, 0.516006, 0.607132, 0.756151, 1.00353, 1.41958", \
            "0.415756, 0.530636, 0.588632, 0.679693, 0.829231, 1.07626, 1.48765", \
            "0.518374, 0.633594, 0.691992, 0.784219, 0.933223, 1.18064, 1.5926", \
            "0.662187, 0.778563, 0.837038, 0.929259, 1.0795, 1.32675, 1.73823" \
          );
        }
        fall_transition (delay_7x7_1) {
          values ( \
            "0.046352, 0.14899, 0.217618, 0.333718, 0.532707, 0.867734, 1.42742", \
            "0.046379, 0.148989, 0.217776, 0.33418, 0.532716, 0.867944, 1.4277", \
            "0.046401, 0.149005, 0.217831, 0.334057, 0.532809, 0.86731, 1.42772", \
            "0.046438, 0.148994, 0.217711, 0.334066, 0.532851, 0.86767, 1.42628", \
            "0.04648, 0.14885, 0.21749, 0.33389, 0.53309, 0.86841, 1.42752", \
            "0.04722, 0.14956, 0.2179, 0.33368, 0.53167, 0.86679, 1.42752", \
            "0.04987, 0.15157, 0.21948, 0.3353, 0.53317, 0.86729, 1.42636" \
          );
        }
      }
      internal_power () {
        related_pin : "A0";
        rise_power (energy_7x7_1) {
          values ( \
            "0.00786163, 0.00848843, 0.00871685, 0.00927052, 0.00948171, 0.00954221, 0.00950209", \
            "0.00772663, 0.00829814, 0.00858562, 0.00910698, 0.00940792, 0.00945445, 0.00943598", \
            "0.00766126, 0.00822807, 0.00852265, 0.00900931, 0.00937518, 0.00941854, 0.00941955", \
            "0.00767972, 0.00814446, 0.00843245, 0.0089414, 0.00904506, 0.00912098, 0.00902597", \
            "0.00800591, 0.00813248, 0.00825094, 0.00856816, 0.00874027, 0.00869332, 0.00886091", \
            "0.00892709, 0.00861869, 0.00875688, 0.00893867, 0.00970008, 0.00996462, 0.0100245", \
            "0.0110166, 0.00991864, 0.00992968, 0.0100184, 0.0104536, 0.0115904, 0.0110157" \
          );
        }
        fall_power (energy_7x7_1) {
          values ( \
            "0.0118542, 0.0124496, 0.0125707, 0.0126596, 0.0127699, 0.0127693, 0.0127673", \
            "0.0117273, 0.0123143, 0.0123879, 0.0123947, 0.0125003, 0.0125089, 0.0125246", \
            "0.0116789, 0.0121771, 0.0123059, 0.0123637, 0.0123674, 0.0124214, 0.0124458", \
            "0.0117521, 0.0120869, 0.0122281, 0.0123253, 0.0123435, 0.0123475, 0.0124287", \
            "0.0121708, 0.0121592, 0.0122934, 0.0124195, 0.0125138, 0.0125511, 0.0125723", \
            "0.0132209, 0.0126358, 0.0127085, 0.0128096, 0.0129259, 0.0129595, 0.0129679", \
            "0.0154639, 0.0139907, 0.0139556, 0.0139844, 0.0140732, 0.0141241, 0.0141677" \
          );
        }
      }
      internal_power () {
        related_pin : "A1";
        rise_power (energy_7x7_1) {
          values ( \
            "0.00759054, 0.00817127, 0.00838617, 0.00895027, 0.00914581, 0.00918262, 0.00914099", \
            "0.00745713, 0.00799026, 0.00827305, 0.00877062, 0.0090591, 0.00911215, 0.00902411", \
            "0.00739369, 0.00792017, 0.00821209, 0.00869572, 0.00904584, 0.00912376, 0.00903898", \
            "0.00741502, 0.00783511, 0.00811512, 0.00858588, 0.00869528, 0.00880245, 0.00893697", \
            "0.00774196, 0.00782443, 0.00793494, 0.00824318, 0.00841545, 0.00834888, 0.00845324", \
            "0.00866023, 0.00831161, 0.00844171, 0.00861634, 0.00937219, 0.0096331, 0.00968684", \
            "0.0107427, 0.00961185, 0.0096147, 0.00969456, 0.0101248, 0.0112577, 0.0106723" \
          );
        }
        fall_power (energy_7x7_1) {
          values ( \
            "0.0122136, 0.0128089, 0.0129392, 0.0130169, 0.0131106, 0.013105, 0.013113", \
            "0.0120903, 0.0126767, 0.0127525, 0.012751, 0.0128469, 0.0128537, 0.0128649", \
            "0.012043, 0.0125432, 0.0126695, 0.0127204, 0.0127202, 0.0127618, 0.0127902", \
            "0.0121168, 0.0124478, 0.0125827, 0.0126738, 0.0126819, 0.0126804, 0.0127664", \
            "0.0125359, 0.012525, 0.0126583, 0.0127846, 0.0128707, 0.0129062, 0.012922", \
            "0.0135854, 0.0130013, 0.0130745, 0.013177, 0.0132827, 0.0133038, 0.0133116", \
            "0.0158272, 0.0143561, 0.014321, 0.0143514, 0.0144314, 0.0144789, 0.0145178" \
          );
        }
      }
      internal_power () {
        related_pin : "S";
        when : "!A0&A1";
        rise_power (energy_7x7_1) {
          values ( \
            "0.00858367, 0.00916393, 0.00944028, 0.00992769, 0.00987482, 0.00994618, 0.0099348", \
            "0.00821916, 0.00867328, 0.00902723, 0.00957955, 0.00976759, 0.00984115, 0.00975419", \
            "0.00813025, 0.00870957, 0.00895104, 0.00944849, 0.00975216, 0.00983008, 0.00986627", \
            "0.00816178, 0.00863797, 0.00889099, 0.00943801, 0.00968889, 0.00976366, 0.00977937", \
            "0.00854733, 0.00876026, 0.00893326, 0.00926148, 0.00950833, 0.00954655, 0.00964445", \
            "0.00974963, 0.00962787, 0.00977528, 0.0100931, 0.0109324, 0.0111427, 0.0109006", \
            "0.0127896, 0.0120264, 0.0120715, 0.0122576, 0.0128723, 0.0138026, 0.0134735" \
          );
        }
        fall_power (energy_7x7_1) {
          values ( \
            "0.0174536, 0.0180708, 0.018223, 0.0182747, 0.0185737, 0.0185705, 0.0185755", \
            "0.017158, 0.0178012, 0.0178493, 0.0179441, 0.0180079, 0.0180471, 0.018087", \
            "0.0170838, 0.0177483, 0.0178708, 0.0179086, 0.0179537, 0.018, 0.0180437", \
            "0.0171209, 0.0176653, 0.0177927, 0.0179002, 0.0178963, 0.0179875, 0.018056", \
            "0.0174732, 0.0178079, 0.0179847, 0.0181233, 0.0181906, 0.0182843, 0.0183431", \
            "0.018586, 0.0185497, 0.0186871, 0.0188414, 0.0189349, 0.0189513, 0.0190711", \
            "0.0214849, 0.0208133, 0.0208749, 0.0209842, 0.021131, 0.0211703, 0.0212565" \
          );
        }
      }
      internal_power () {
        related_pin : "S";
        when : "A0&!A1";
        rise_power (energy_7x7_1) {
          values ( \
            "0.015248, 0.015821, 0.0160245, 0.0165811, 0.0171704, 0.0171305, 0.0170558", \
            "0.015052, 0.015678, 0.0158266, 0.0163592, 0.0167337, 0.0167889, 0.0167143", \
            "0.0150013, 0.0155883, 0.0158423, 0.0163598, 0.0166113, 0.0166504, 0.0165564", \
            "0.0150153, 0.0156605, 0.0159582, 0.0164734, 0.0167121, 0.0167373, 0.0166985", \
            "0.015196, 0.0157666, 0.0160768, 0.0165376, 0.0165132, 0.0165505, 0.0164459", \
            "0.0157587, 0.0163584, 0.0167235, 0.0173446, 0.0173175, 0.0173542, 0.017251", \
            "0.0171492, 0.017777, 0.0181425, 0.0187009, 0.0186165, 0.0187996, 0.0183934" \
          );
        }
        fall_power (energy_7x7_1) {
          values ( \
            "0.0118775, 0.0125031, 0.0126305, 0.0127008, 0.0123782, 0.0124364, 0.0124641", \
            "0.0116081, 0.0121759, 0.0123434, 0.0124509, 0.0123844, 0.0124594, 0.0124608", \
            "0.0115467, 0.0121921, 0.0122741, 0.012321, 0.012361, 0.0124069, 0.0124322", \
            "0.011564, 0.0122281, 0.0123444, 0.0123874, 0.0123681, 0.012387, 0.0124975", \
            "0.0117645, 0.012432, 0.0125654, 0.0126744, 0.0127422, 0.0127544, 0.012732", \
            "0.0123517, 0.0129622, 0.0131263, 0.0132783, 0.0132418, 0.0133147, 0.0133251", \
            "0.013776, 0.0142659, 0.014434, 0.0145992, 0.0146254, 0.014671, 0.0147246" \
          );
        }
      }
      internal_power () {
        related_pin : "S";
        rise_power (energy_7x7_1) {
          values ( \
            "0.015248, 0.015821, 0.0160245, 0.0165811, 0.0171704, 0.0171305, 0.0170558", \
            "0.015052, 0.015678, 0.0158266, 0.0163592, 0.0167337, 0.0167889, 0.0167143", \
            "0.0150013, 0.0155883, 0.0158423, 0.0163598, 0.0166113, 0.0166504, 0.0165564", \
            "0.0150153, 0.0156605, 0.0159582, 0.0164734, 0.0167121, 0.0167373, 0.0166985", \
            "0.015196, 0.0157666, 0.0160768, 0.0165376, 0.0165132, 0.0165505, 0.0164459", \
            "0.0157587, 0.0163584, 0.0167235, 0.0173446, 0.0173175, 0.0173542, 0.017251", \
            "0.0171492, 0.017777, 0.0181425, 0.0187009, 0.0186165, 0.0187996, 0.0183934" \
          );
        }
        fall_power (energy_7x7_1) {
          values ( \
            "0.0118775, 0.0125031, 0.0126305, 0.0127008, 0.0123782, 0.0124364, 0.0124641", \
            "0.0116081, 0.0121759, 0.0123434, 0.0124509, 0.0123844, 0.0124594, 0.0124608", \
            "0.0115467, 0.0121921, 0.0122741, 0.012321, 0.012361, 0.0124069, 0.0124322", \
            "0.011564, 0.0122281, 0.0123444, 0.0123874, 0.0123681, 0.012387, 0.0124975", \
            "0.0117645, 0.012432, 0.0125654, 0.0126744, 0.0127422, 0.0127544, 0.012732", \
            "0.0123517, 0.0129622, 0.0131263, 0.0132783, 0.0132418, 0.0133147, 0.0133251", \
            "0.013776, 0.0142659, 0.014434, 0.0145992, 0.0146254, 0.014671, 0.0147246" \
          );
        }
      }
    }
  }
}
