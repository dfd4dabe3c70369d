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
  lu_table_template (delay_7x10_0) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
    index_2 ("0.001, 0.00585, 0.0234, 0.0468, 0.0936, 0.156, 0.2592, 0.432, 0.72, 1.2");
  }
  power_lut_template (energy_7x10_0) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
    index_2 ("0.001, 0.00585, 0.0234, 0.0468, 0.0936, 0.156, 0.2592, 0.432, 0.72, 1.2");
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
  lu_table_template (delay_7x7_2) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
    index_2 ("0.001, 0.1872, 0.312, 0.5184, 0.864, 1.44, 2.4");
  }
  power_lut_template (energy_7x7_2) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
    index_2 ("0.001, 0.1872, 0.312, 0.5184, 0.864, 1.44, 2.4");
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
      capacitance : 0.0159292;
      rise_capacitance : 0.0159162;
      fall_capacitance : 0.0159292;
      max_transition : 2.5074;
    }
    pin (TE_B) {
      direction : input;
      capacitance : 0.00975894;
      rise_capacitance : 0.00964657;
      fall_capacitance : 0.00975894;
      max_transition : 2.5074;
    }
    pin (Z) {
      direction : output;
      function : "!A";
      three_state : "TE_B";
      capacitance : 0.0150121;
      max_capacitance : 1.2;
      min_capacitance : 0.001;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_7x10_0) {
          values ( \
            "0.0398505, 0.051513, 0.0901818, 0.139457, 0.236884, 0.366186, 0.579691, 0.936994, 1.53237, 2.52451", \
            "0.0651641, 0.0783658, 0.116257, 0.16606, 0.264111, 0.393403, 0.607274, 0.96507, 1.56002, 2.5528", \
            "0.0810803, 0.0988072, 0.145406, 0.194519, 0.292499, 0.422222, 0.635502, 0.993033, 1.58939, 2.58186", \
            "0.102055, 0.126459, 0.19092, 0.252551, 0.351092, 0.480581, 0.694281, 1.05123, 1.64633, 2.63931", \
            "0.128565, 0.161768, 0.251457, 0.338139, 0.466508, 0.600027, 0.812969, 1.16974, 1.76408, 2.75509", \
            "0.161004, 0.205645, 0.328138, 0.449379, 0.63122, 0.815455, 1.05402, 1.40905, 2.00233, 2.99202", \
            "0.198292, 0.257974, 0.423229, 0.589176, 0.843342, 1.10501, 1.44353, 1.88353, 2.48378, 3.47044" \
          );
        }
        rise_transition (delay_7x10_0) {
          values ( \
            "0.029775, 0.043638, 0.093503, 0.159793, 0.292234, 0.468767, 0.760727, 1.2498, 2.06463, 3.42288", \
            "0.041962, 0.051193, 0.094131, 0.159787, 0.292271, 0.468785, 0.760837, 1.24985, 2.06453, 3.42231", \
            "0.057725, 0.069976, 0.105822, 0.162924, 0.292257, 0.468739, 0.760825, 1.24958, 2.06451, 3.42259", \
            "0.082225, 0.098458, 0.142465, 0.18924, 0.300736, 0.4689, 0.760901, 1.24985, 2.06457, 3.42257", \
            "0.120286, 0.142928, 0.203152, 0.261724, 0.35677, 0.49867, 0.76585, 1.24984, 2.06484, 3.42294", \
            "0.18109, 0.212, 0.29612, 0.37773, 0.49993, 0.62919, 0.8486, 1.27526, 2.06461, 3.42308", \
            "0.28274, 0.32428, 0.43913, 0.55357, 0.72571, 0.90082, 1.13231, 1.48238, 2.15765, 3.4298" \
          );
        }
        cell_fall (delay_7x10_0) {
          values ( \
            "0.0301105, 0.0377126, 0.0631555, 0.0960562, 0.16171, 0.248852, 0.392737, 0.633377, 1.03437, 1.70247", \
            "0.0565754, 0.0671339, 0.0945903, 0.127929, 0.193802, 0.280568, 0.422916, 0.661843, 1.06427, 1.73238", \
            "0.0722876, 0.0868502, 0.124299, 0.159662, 0.225477, 0.312709, 0.455886, 0.694002, 1.09296, 1.76149", \
            "0.0935696, 0.114124, 0.167365, 0.217044, 0.289741, 0.376748, 0.520423, 0.759858, 1.15684, 1.81803", \
            "0.1211, 0.150012, 0.226116, 0.297902, 0.402015, 0.50574, 0.6497, 0.889416, 1.28824, 1.95037", \
            "0.155196, 0.195424, 0.302914, 0.406189, 0.557634, 0.708018, 0.898874, 1.14938, 1.54773, 2.21187", \
            "0.195174, 0.250536, 0.400352, 0.54654, 0.764467, 0.98383, 1.26252, 1.61777, 2.06988, 2.73202" \
          );
        }
        fall_transition (delay_7x10_0) {
          values ( \
            "0.018509, 0.027724, 0.060793, 0.104646, 0.191608, 0.306949, 0.497205, 0.815677, 1.34635, 2.231", \
            "0.032451, 0.038505, 0.063553, 0.104343, 0.191458, 0.306745, 0.497128, 0.815424, 1.34585, 2.23087", \
            "0.047018, 0.055479, 0.078433, 0.111776, 0.191621, 0.306683, 0.497068, 0.815639, 1.34632, 2.23024", \
            "0.07103, 0.0831, 0.11413, 0.144535, 0.208411, 0.310739, 0.497028, 0.815528, 1.34649, 2.23", \
            "0.10927, 0.127026, 0.17203, 0.213785, 0.27683, 0.35639, 0.5149, 0.81602, 1.34615, 2.23064", \
            "0.17076, 0.19668, 0.2632, 0.32442, 0.41259, 0.50172, 0.62792, 0.87536, 1.3565, 2.2312", \
            "0.27311, 0.31027, 0.40726, 0.49802, 0.62825, 0.75612, 0.91904, 1.13731, 1.5179, 2.28066" \
          );
        }
      }
      timing () {
        related_pin : "TE_B";
        timing_sense : negative_unate;
        timing_type : three_state_enable;
        cell_rise (delay_7x10_0) {
          values ( \
            "0.0436845, 0.0532392, 0.0885677, 0.136193, 0.232858, 0.361868, 0.575118, 0.932307, 1.52766, 2.51975", \
            "0.0760812, 0.0863513, 0.121967, 0.169675, 0.266063, 0.394502, 0.608021, 0.96519, 1.56047, 2.55261", \
            "0.0974784, 0.110786, 0.150911, 0.198701, 0.295244, 0.424144, 0.636916, 0.994069, 1.58943, 2.58157", \
            "0.125052, 0.144148, 0.197988, 0.254106, 0.351943, 0.481056, 0.694202, 1.05099, 1.64645, 2.63885", \
            "0.151313, 0.181346, 0.261586, 0.338858, 0.459449, 0.593558, 0.807463, 1.16487, 1.75998, 2.75234", \
            "0.152158, 0.201775, 0.329981, 0.447424, 0.617888, 0.792973, 1.03055, 1.38994, 1.98645, 2.9791", \
            "0.0638573, 0.148239, 0.360363, 0.55054, 0.813353, 1.0683, 1.39187, 1.82348, 2.43476, 3.43004" \
          );
        }
        rise_transition (delay_7x10_0) {
          values ( \
            "0.02832, 0.041957, 0.091476, 0.158431, 0.291532, 0.468625, 0.760761, 1.24984, 2.06458, 3.42281", \
            "0.03215, 0.044424, 0.091682, 0.158377, 0.291573, 0.468676, 0.760818, 1.24984, 2.06455, 3.42279", \
            "0.042287, 0.054695, 0.097245, 0.159806, 0.291483, 0.468559, 0.760773, 1.24961, 2.06428, 3.42267", \
            "0.062158, 0.076782, 0.121117, 0.175888, 0.296614, 0.468659, 0.760893, 1.24985, 2.06455, 3.42233", \
            "0.100497, 0.119497, 0.172154, 0.230182, 0.3354, 0.48945, 0.76476, 1.24975, 2.0648, 3.4231", \
            "0.17164, 0.19831, 0.26748, 0.33667, 0.45092, 0.58786, 0.82561, 1.2698, 2.06488, 3.42307", \
            "0.30406, 0.34206, 0.44039, 0.53094, 0.66985, 0.8234, 1.0518, 1.42616, 2.13572, 3.4296" \
          );
        }
        cell_fall (delay_7x10_0) {
          values ( \
            "0.128517, 0.137921, 0.166582, 0.200683, 0.266976, 0.354375, 0.498227, 0.738781, 1.13963, 1.8078", \
            "0.162303, 0.171765, 0.200666, 0.235151, 0.301069, 0.387693, 0.531519, 0.772107, 1.173, 1.84113", \
            "0.197333, 0.206824, 0.235789, 0.27034, 0.336531, 0.423313, 0.566438, 0.806777, 1.20774, 1.87581", \
            "0.259728, 0.270052, 0.300161, 0.335029, 0.401219, 0.488086, 0.631198, 0.870799, 1.2709, 1.93983", \
            "0.34841, 0.361031, 0.395271, 0.432305, 0.499871, 0.587514, 0.731625, 0.971794, 1.37163, 2.03812", \
            "0.464618, 0.481259, 0.523255, 0.56483, 0.635439, 0.723717, 0.868176, 1.11049, 1.51026, 2.17666", \
            "0.610704, 0.633369, 0.688312, 0.738521, 0.816749, 0.908054, 1.05276, 1.2944, 1.69874, 2.36333" \
          );
        }
        fall_transition (delay_7x10_0) {
          values ( \
            "0.030305, 0.03903, 0.069345, 0.110056, 0.19375, 0.307369, 0.497102, 0.815482, 1.34635, 2.23097", \
            "0.030369, 0.039069, 0.069382, 0.110091, 0.193782, 0.307487, 0.49717, 0.815655, 1.34643, 2.2306", \
            "0.030522, 0.039172, 0.069464, 0.110152, 0.193759, 0.30754, 0.497022, 0.81535, 1.34627, 2.2299", \
            "0.034448, 0.042683, 0.071594, 0.111338, 0.194328, 0.307763, 0.497302, 0.815492, 1.34644, 2.23032", \
            "0.04514, 0.05307, 0.08039, 0.11805, 0.19816, 0.30967, 0.49794, 0.81544, 1.34624, 2.23066", \
            "0.06414, 0.0719, 0.09767, 0.13224, 0.20714, 0.31515, 0.50043, 0.81716, 1.34717, 2.2306", \
            "0.09476, 0.10264, 0.12788, 0.15988, 0.22783, 0.32838, 0.50739, 0.8203, 1.34878, 2.23258" \
          );
        }
      }
      timing () {
        related_pin : "TE_B";
        timing_sense : positive_unate;
        timing_type : three_state_disable;
        cell_rise (delay_7x10_0) {
          values ( \
            "0.0837303, 0.0837303, 0.0837303, 0.0837303, 0.0837303, 0.0837303, 0.0837303, 0.0837303, 0.0837303, 0.0837303", \
            "0.119262, 0.119262, 0.119262, 0.119262, 0.119262, 0.119262, 0.119262, 0.119262, 0.119262, 0.119262", \
            "0.153429, 0.153429, 0.153429, 0.153429, 0.153429, 0.153429, 0.153429, 0.153429, 0.153429, 0.153429", \
            "0.192577, 0.192577, 0.192577, 0.192577, 0.192577, 0.192577, 0.192577, 0.192577, 0.192577, 0.192577", \
            "0.255559, 0.255559, 0.255559, 0.255559, 0.255559, 0.255559, 0.255559, 0.255559, 0.255559, 0.255559", \
            "0.340751, 0.340751, 0.340751, 0.340751, 0.340751, 0.340751, 0.340751, 0.340751, 0.340751, 0.340751", \
            "0.446558, 0.446558, 0.446558, 0.446558, 0.446558, 0.446558, 0.446558, 0.446558, 0.446558, 0.446558" \
          );
        }
        rise_transition (delay_7x10_0) {
          values ( \
            "0.0837303, 0.0837303, 0.0837303, 0.0837303, 0.0837303, 0.0837303, 0.0837303, 0.0837303, 0.0837303, 0.0837303", \
            "0.119262, 0.119262, 0.119262, 0.119262, 0.119262, 0.119262, 0.119262, 0.119262, 0.119262, 0.119262", \
            "0.153429, 0.153429, 0.153429, 0.153429, 0.153429, 0.153429, 0.153429, 0.153429, 0.153429, 0.153429", \
            "0.192577, 0.192577, 0.192577, 0.192577, 0.192577, 0.192577, 0.192577, 0.192577, 0.192577, 0.192577", \
            "0.255559, 0.255559, 0.255559, 0.255559, 0.255559, 0.255559, 0.255559, 0.255559, 0.255559, 0.255559", \
            "0.340751, 0.340751, 0.340751, 0.340751, 0.340751, 0.340751, 0.340751, 0.340751, 0.340751, 0.340751", \
            "0.446558, 0.446558, 0.446558, 0.446558, 0.446558, 0.446558, 0.446558, 0.446558, 0.446558, 0.446558" \
          );
        }
        cell_fall (delay_7x10_0) {
          values ( \
            "0.0262979, 0.0262979, 0.0262979, 0.0262979, 0.0262979, 0.0262979, 0.0262979, 0.0262979, 0.0262979, 0.0262979", \
            "0.0312618, 0.0312618, 0.0312618, 0.0312618, 0.0312618, 0.0312618, 0.0312618, 0.0312618, 0.0312618, 0.0312618", \
            "0.0283368, 0.0283368, 0.0283368, 0.0283368, 0.0283368, 0.0283368, 0.0283368, 0.0283368, 0.0283368, 0.0283368", \
            "0.0267366, 0.0267366, 0.0267366, 0.0267366, 0.0267366, 0.0267366, 0.0267366, 0.0267366, 0.0267366, 0.0267366", \
            "0.0251647, 0.0251647, 0.0251647, 0.0251647, 0.0251647, 0.0251647, 0.0251647, 0.0251647, 0.0251647, 0.0251647", \
            "0.0225829, 0.0225829, 0.0225829, 0.0225829, 0.0225829, 0.0225829, 0.0225829, 0.0225829, 0.0225829, 0.0225829", \
            "0.0178817, 0.0178817, 0.0178817, 0.0178817, 0.0178817, 0.0178817, 0.0178817, 0.0178817, 0.0178817, 0.0178817" \
          );
        }
        fall_transition (delay_7x10_0) {
          values ( \
            "0.0262979, 0.0262979, 0.0262979, 0.0262979, 0.0262979, 0.0262979, 0.0262979, 0.0262979, 0.0262979, 0.0262979", \
            "0.0312618, 0.0312618, 0.0312618, 0.0312618, 0.0312618, 0.0312618, 0.0312618, 0.0312618, 0.0312618, 0.0312618", \
            "0.0283368, 0.0283368, 0.0283368, 0.0283368, 0.0283368, 0.0283368, 0.0283368, 0.0283368, 0.0283368, 0.0283368", \
            "0.0267366, 0.0267366, 0.0267366, 0.0267366, 0.0267366, 0.0267366, 0.0267366, 0.0267366, 0.0267366, 0.0267366", \
            "0.0251647, 0.0251647, 0.0251647, 0.0251647, 0.0251647, 0.0251647, 0.0251647, 0.0251647, 0.0251647, 0.0251647", \
            "0.0225829, 0.0225829, 0.0225829, 0.0225829, 0.0225829, 0.0225829, 0.0225829, 0.0225829, 0.0225829, 0.0225829", \
            "0.0178817, 0.0178817, 0.0178817, 0.0178817, 0.0178817, 0.0178817, 0.0178817, 0.0178817, 0.0178817, 0.0178817" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_7x10_0) {
          values ( \
            "0.0152905, 0.0157582, 0.0164212, 0.0167107, 0.0168726, 0.0169581, 0.0169893, 0.0172883, 0.017278, 0.0172627", \
            "0.0146884, 0.014847, 0.0153591, 0.0158023, 0.0162633, 0.0162981, 0.0165507, 0.0167644, 0.0167444, 0.0168306", \
            "0.0148644, 0.0149042, 0.0151344, 0.0154494, 0.0158723, 0.01615, 0.0162245, 0.0164457, 0.016659, 0.0167117", \
            "0.0155304, 0.0154333, 0.0153413, 0.0153909, 0.0156183, 0.0158604, 0.016045, 0.016088, 0.0162171, 0.0163551", \
            "0.0172775, 0.0169877, 0.0164528, 0.016161, 0.0159462, 0.0159388, 0.0160078, 0.0160088, 0.0159434, 0.0157822", \
            "0.0213734, 0.0207822, 0.0195524, 0.0187054, 0.0178462, 0.0172696, 0.0168181, 0.0165318, 0.0162201, 0.0157706", \
            "0.0304061, 0.0293958, 0.0270612, 0.025287, 0.0232715, 0.0217597, 0.020348, 0.0190109, 0.0179843, 0.0170109" \
          );
        }
        fall_power (energy_7x10_0) {
          values ( \
            "-0.001911, -0.00145572, -0.000805347, -0.000536352, -0.000366794, -0.000299608, -0.000233358, -0.000481253, -0.000467106, -0.000438152", \
            "-0.00261509, -0.00239622, -0.0017521, -0.0012611, -0.000875095, -0.000567247, -0.00038679, -0.000294364, -0.000230163, -0.000190473", \
            "-0.00247729, -0.00240195, -0.00203877, -0.00162478, -0.00113114, -0.000839612, -0.000583224, -0.000407686, -0.000267251, -0.000199884", \
            "-0.0017901, -0.0018743, -0.00190491, -0.00175222, -0.00140525, -0.00108271, -0.000798723, -0.000550241, -0.000364419, -0.000231648", \
            "5.11332e-05, -0.000229445, -0.000754023, -0.00102105, -0.00112705, -0.0010524, -0.000867263, -0.000637002, -0.000448385, -0.000296666", \
            "0.00431334, 0.00376938, 0.002562, 0.00169619, 0.00082052, 0.000294159, -3.47688e-05, -0.000180825, -0.000197453, -0.0001447", \
            "0.0135463, 0.0126754, 0.0105198, 0.00875391, 0.00667553, 0.00509402, 0.00363964, 0.00242955, 0.00155914, 0.000987382" \
          );
        }
      }
      internal_power () {
        related_pin : "TE_B";
        rise_power (energy_7x10_0) {
          values ( \
            "0.0279446, 0.0279096, 0.0277937, 0.0277988, 0.0278119, 0.0283877, 0.0283055, 0.0282622, 0.0282282, 0.0282247", \
            "0.0276859, 0.0276901, 0.0276834, 0.0276578, 0.0275115, 0.027448, 0.027462, 0.0274057, 0.0273846, 0.0273714", \
            "0.027636, 0.0276391, 0.0276305, 0.0276271, 0.0275806, 0.0275462, 0.0272945, 0.0273084, 0.0272905, 0.0272741", \
            "0.0276672, 0.0276718, 0.0276785, 0.0276675, 0.0276851, 0.0276626, 0.0275167, 0.0274064, 0.0274393, 0.0274575", \
            "0.0278881, 0.0278904, 0.0278911, 0.0278957, 0.0278705, 0.0278901, 0.0278328, 0.0277009, 0.0276398, 0.027673", \
            "0.0285491, 0.0285374, 0.0285201, 0.0285129, 0.0285241, 0.0285059, 0.0284832, 0.0284334, 0.0283712, 0.0283094", \
            "0.0302348, 0.030177, 0.0300902, 0.0300565, 0.0300312, 0.0300249, 0.0300248, 0.0299469, 0.029861, 0.0299709" \
          );
        }
        fall_power (energy_7x10_0) {
          values ( \
            "0.0217836, 0.021772, 0.0217119, 0.021641, 0.0216434, 0.0222484, 0.0222111, 0.0221989, 0.0222048, 0.0221948", \
            "0.0214998, 0.0215042, 0.0215008, 0.0214841, 0.0214294, 0.0214738, 0.0214212, 0.0214089, 0.0214046, 0.0214044", \
            "0.0214429, 0.0214483, 0.021451, 0.0214438, 0.0214111, 0.0213996, 0.021265, 0.0212529, 0.021255, 0.0212542", \
            "0.0214709, 0.0214757, 0.0214836, 0.0214851, 0.0214809, 0.0214729, 0.0213728, 0.0213092, 0.0212979, 0.0213418", \
            "0.0216851, 0.0216907, 0.0216979, 0.0216999, 0.021701, 0.0217201, 0.0216786, 0.0215643, 0.0215603, 0.0214899", \
            "0.0222965, 0.0223011, 0.0223062, 0.0223079, 0.0223191, 0.0223212, 0.022318, 0.0222716, 0.0221917, 0.0221516", \
            "0.023771, 0.0237758, 0.0237815, 0.0237888, 0.0237909, 0.0237924, 0.0237945, 0.0237933, 0.0237411, 0.0236897" \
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
      capacitance : 0.00284475;
      rise_capacitance : 0.00284405;
      fall_capacitance : 0.00284475;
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
            "0.177555, 0.290513, 0.349216, 0.443333, 0.598991, 0.855569, 1.2838", \
            "0.207817, 0.320949, 0.378912, 0.472398, 0.627276, 0.884418, 1.31313", \
            "0.238943, 0.35221, 0.410596, 0.503831, 0.658458, 0.915223, 1.34331", \
            "0.303326, 0.416455, 0.474897, 0.568433, 0.722358, 0.978393, 1.40635", \
            "0.411594, 0.533307, 0.591984, 0.685849, 0.840518, 1.09549, 1.52305", \
            "0.563759, 0.705959, 0.766256, 0.860518, 1.01674, 1.2733, 1.69697", \
            "0.774768, 0.950978, 1.01641, 1.11202, 1.26682, 1.52586, 1.95114" \
          );
        }
        rise_transition (delay_7x7_1) {
          values ( \
            "0.047335, 0.154171, 0.229694, 0.357953, 0.576617, 0.94393, 1.55662", \
            "0.047343, 0.154244, 0.2298, 0.358153, 0.576922, 0.944155, 1.55674", \
            "0.047373, 0.15435, 0.229567, 0.357968, 0.576884, 0.944195, 1.55584", \
            "0.048479, 0.154416, 0.229705, 0.358155, 0.576626, 0.94367, 1.55687", \
            "0.06433, 0.1605, 0.23335, 0.35935, 0.57754, 0.94438, 1.55699", \
            "0.09082, 0.17936, 0.24646, 0.36825, 0.58209, 0.94506, 1.55746", \
            "0.13028, 0.21897, 0.27634, 0.38773, 0.59325, 0.95315, 1.56115" \
          );
        }
        cell_fall (delay_7x7_1) {
          values ( \
            "0.172178, 0.293365, 0.352682, 0.444901, 0.595293, 0.844151, 1.25867", \
            "0.200504, 0.321923, 0.380603, 0.471354, 0.622652, 0.871283, 1.28546", \
            "0.229989, 0.351547, 0.410666, 0.502106, 0.650969, 0.900163, 1.31485", \
            "0.289379, 0.410687, 0.469965, 0.561792, 0.711069, 0.957953, 1.37285", \
            "0.379484, 0.509954, 0.570351, 0.662924, 0.812877, 1.05953, 1.47177", \
            "0.494605, 0.644553, 0.707395, 0.801709, 0.954028, 1.20329, 1.61329", \
            "0.631094, 0.813808, 0.882787, 0.980384, 1.13271, 1.38289, 1.79688" \
          );
        }
        fall_transition (delay_7x7_1) {
          values ( \
            "0.046626, 0.154251, 0.221628, 0.336442, 0.533874, 0.867794, 1.4258", \
            "0.046644, 0.154199, 0.221615, 0.336452, 0.533522, 0.867821, 1.42615", \
            "0.046666, 0.154351, 0.221804, 0.336172, 0.533864, 0.867813, 1.42607", \
            "0.049046, 0.15513, 0.222004, 0.336657, 0.533691, 0.86785, 1.42745", \
            "0.06449, 0.16414, 0.22821, 0.34027, 0.53533, 0.86843, 1.4274", \
            "0.09032, 0.18577, 0.24482, 0.35236, 0.54348, 0.87233, 1.42709", \
            "0.12921, 0.22777, 0.27877, 0.37627, 0.5575, 0.88162, 1.43356" \
          );
        }
      }
      timing () {
        related_pin : "A1";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_7x7_1) {
          values ( \
            "0.175862, 0.288607, 0.347307, 0.441383, 0.597046, 0.85401, 1.28185", \
            "0.206157, 0.319111, 0.377051, 0.470534, 0.625244, 0.882456, 1.31104", \
            "0.237494, 0.350586, 0.408929, 0.502193, 0.656657, 0.91391, 1.34095", \
            "0.302162, 0.415127, 0.473524, 0.567034, 0.720568, 0.976678, 1.40508", \
            "0.410456, 0.532066, 0.590705, 0.684558, 0.839298, 1.09415, 1.52184", \
            "0.562615, 0.704743, 0.764994, 0.859221, 1.01535, 1.27188, 1.69575", \
            "0.773539, 0.949743, 1.01515, 1.1107, 1.26547, 1.52444, 1.94927" \
          );
        }
        rise_transition (delay_7x7_1) {
          values ( \
            "0.047137, 0.154048, 0.22953, 0.35802, 0.576706, 0.944171, 1.55522", \
            "0.047171, 0.154173, 0.229718, 0.358096, 0.576888, 0.944173, 1.55664", \
            "0.047181, 0.154234, 0.229532, 0.357978, 0.576888, 0.944184, 1.55536", \
            "0.048445, 0.154282, 0.229553, 0.358068, 0.576435, 0.9432, 1.5569", \
            "0.06434, 0.16035, 0.23334, 0.35931, 0.57752, 0.94432, 1.55619", \
            "0.09081, 0.1792, 0.24648, 0.3681, 0.58189, 0.94496, 1.55742", \
            "0.13027, 0.21897, 0.27617, 0.3876, 0.59311, 0.95299, 1.55971" \
          );
        }
        cell_fall (delay_7x7_1) {
          values ( \
            "0.171071, 0.292343, 0.351597, 0.443857, 0.594257, 0.843093, 1.25751", \
            "0.199605, 0.321121, 0.379791, 0.470561, 0.621775, 0.870504, 1.28435", \
            "0.22911, 0.350806, 0.409923, 0.501333, 0.65014, 0.899371, 1.31399", \
            "0.288421, 0.40991, 0.469192, 0.560994, 0.710281, 0.957168, 1.37206", \
            "0.37842, 0.509054, 0.569421, 0.661983, 0.811881, 1.05856, 1.47078", \
            "0.493355, 0.643615, 0.706421, 0.80068, 0.952904, 1.20197, 1.61201", \
            "0.629638, 0.812764, 0.881732, 0.979293, 1.13157, 1.38163, 1.79544" \
          );
        }
        fall_transition (delay_7x7_1) {
          values ( \
            "0.046681, 0.154235, 0.221623, 0.336057, 0.533493, 0.867681, 1.42725", \
            "0.046686, 0.154209, 0.221555, 0.336307, 0.533467, 0.867883, 1.42675", \
            "0.046698, 0.154327, 0.221736, 0.336317, 0.53387, 0.867911, 1.42655", \
            "0.049121, 0.1551, 0.222018, 0.336625, 0.533529, 0.86784, 1.42752", \
            "0.06452, 0.16408, 0.22808, 0.34024, 0.53535, 0.86847, 1.42738", \
            "0.09032, 0.18563, 0.2447, 0.35219, 0.54324, 0.87216, 1.42762", \
            "0.12922, 0.2277, 0.27859, 0.37615, 0.55712, 0.88134, 1.43323" \
          );
        }
      }
      timing () {
        related_pin : "S";
        timing_sense : non_unate;
        timing_type : combinational;
        cell_rise (delay_7x7_1) {
          values ( \
            "0.233246, 0.346536, 0.404976, 0.499241, 0.654522, 0.911497, 1.33924", \
            "0.267958, 0.381432, 0.439308, 0.532887, 0.68846, 0.945784, 1.37348", \
            "0.298876, 0.412325, 0.470559, 0.563636, 0.718061, 0.975251, 1.40369", \
            "0.344671, 0.458714, 0.517321, 0.610748, 0.764497, 1.02024, 1.44882", \
            "0.407345, 0.525351, 0.584228, 0.678123, 0.833589, 1.08985, 1.51795", \
            "0.556109, 0.692499, 0.753302, 0.848102, 1.00437, 1.26146, 1.68809", \
            "0.773378, 0.9379, 1.00301, 1.09975, 1.25581, 1.51495, 1.94097" \
          );
        }
        rise_transition (delay_7x7_1) {
          values ( \
            "0.047324, 0.154154, 0.229496, 0.358035, 0.576784, 0.944036, 1.55589", \
            "0.047346, 0.154271, 0.229585, 0.357981, 0.576843, 0.944162, 1.55524", \
            "0.047377, 0.154152, 0.229764, 0.3581, 0.576866, 0.943736, 1.55672", \
            "0.047495, 0.154373, 0.229825, 0.35815, 0.576344, 0.94357, 1.55684", \
            "0.04766, 0.15952, 0.23294, 0.35954, 0.57726, 0.94427, 1.55697", \
            "0.07952, 0.17481, 0.24448, 0.36699, 0.58137, 0.9461, 1.55758", \
            "0.11352, 0.20604, 0.26865, 0.38428, 0.59195, 0.95192, 1.55914" \
          );
        }
        cell_fall (delay_7x7_1) {
          values ( \
            "0.225769, 0.340438, 0.398443, 0.489986, 0.640637, 0.889759, 1.30357", \
            "0.261407, 0.376183, 0.433427, 0.524563, 0.675194, 0.924652, 1.33906", \
            "0.294034, 0.408792, 0.466307, 0.556445, 0.706991, 0.956237, 1.3707", \
            "0.344132, 0.459508, 0.517452, 0.608628, 0.757682, 1.00497, 1.42111", \
            "0.416963, 0.532073, 0.590141, 0.681244, 0.830764, 1.07784, 1.48922", \
            "0.51962, 0.635077, 0.693538, 0.785799, 0.934878, 1.18233, 1.59436", \
            "0.663547, 0.780158, 0.8387, 0.930934, 1.08128, 1.32851, 1.73999" \
          );
        }
        fall_transition (delay_7x7_1) {
          values ( \
            "0.046667, 0.14928, 0.217985, 0.334053, 0.532955, 0.867916, 1.42764", \
            "0.0467, 0.14931, 0.218121, 0.334364, 0.533003, 0.867842, 1.4279", \
            "0.046699, 0.149373, 0.218117, 0.334297, 0.533045, 0.867523, 1.42802", \
            "0.046766, 0.149458, 0.218049, 0.334348, 0.533088, 0.86808, 1.4264", \
            "0.04677, 0.14916, 0.21776, 0.33424, 0.53319, 0.86863, 1.42759", \
            "0.04759, 0.14997, 0.2182, 0.33406, 0.53188, 0.86712, 1.42784", \
            "0.05027, 0.15181, 0.21988, 0.33558, 0.5335, 0.86757, 1.4266" \
          );
        }
      }
      internal_power () {
        related_pin : "A0";
        rise_power (energy_7x7_1) {
          values ( \
            "0.00788158, 0.00851001, 0.00874298, 0.00925756, 0.00958215, 0.0095314, 0.00949453", \
            "0.00773653, 0.00831141, 0.00856326, 0.00914585, 0.0094414, 0.00949117, 0.00943598", \
            "0.00766577, 0.00823518, 0.00852707, 0.00901686, 0.00939678, 0.0094261, 0.00941955", \
            "0.00767763, 0.00814855, 0.00843936, 0.00892736, 0.00921354, 0.00914474, 0.00914693", \
            "0.00799898, 0.00812846, 0.00824672, 0.00856707, 0.0087111, 0.00870844, 0.00880906", \
            "0.00891776, 0.00861078, 0.00873333, 0.00892894, 0.00969899, 0.00997002, 0.00995643", \
            "0.0110072, 0.00990749, 0.00991897, 0.00999675, 0.0104395, 0.0115667, 0.0111291" \
          );
        }
        fall_power (energy_7x7_1) {
          values ( \
            "0.0120171, 0.0126174, 0.0127392, 0.0128288, 0.0129391, 0.0129376, 0.0129406", \
            "0.0118801, 0.0124732, 0.0125481, 0.012555, 0.0126611, 0.0126694, 0.0126858", \
            "0.0118267, 0.01233, 0.0124516, 0.0125198, 0.0125157, 0.0125733, 0.0125997", \
            "0.0118939, 0.0122337, 0.0123768, 0.0124736, 0.0124948, 0.0124927, 0.0125782", \
            "0.0123086, 0.0123, 0.0124354, 0.0125627, 0.0126572, 0.0127003, 0.0127148", \
            "0.0133563, 0.0127726, 0.012846, 0.0129481, 0.013068, 0.0130992, 0.0131093", \
            "0.0155983, 0.0141244, 0.0140896, 0.0141189, 0.0142089, 0.0142583, 0.0143059" \
          );
        }
      }
      internal_power () {
        related_pin : "A1";
        rise_power (energy_7x7_1) {
          values ( \
            "0.00762612, 0.00820787, 0.00843121, 0.00893407, 0.00920737, 0.00924418, 0.00920363", \
            "0.00749285, 0.00802859, 0.00830134, 0.00885485, 0.0091077, 0.00916723, 0.00907271", \
            "0.00742895, 0.00795764, 0.00824772, 0.00873244, 0.00909228, 0.00917344, 0.00909406", \
            "0.00744927, 0.00787344, 0.00815464, 0.00863232, 0.00877952, 0.00882405, 0.00897261", \
            "0.00777538, 0.00785996, 0.00797026, 0.00828098, 0.00843489, 0.00842016, 0.00856772", \
            "0.00869358, 0.00834573, 0.00845974, 0.00864874, 0.00940135, 0.00967954, 0.00973544", \
            "0.0107771, 0.00964434, 0.00964741, 0.00972696, 0.010154, 0.0112825, 0.0107458" \
          );
        }
        fall_power (energy_7x7_1) {
          values ( \
            "0.0123023, 0.0129008, 0.0130302, 0.0131119, 0.0132176, 0.0132003, 0.0132088", \
            "0.0121796, 0.012769, 0.0128463, 0.0128458, 0.0129417, 0.0129484, 0.0129594", \
            "0.0121318, 0.0126353, 0.0127628, 0.0128147, 0.0128091, 0.0128549, 0.0128837", \
            "0.0122042, 0.0125385, 0.0126748, 0.0127664, 0.0127756, 0.0127719, 0.0128589", \
            "0.0126224, 0.0126139, 0.0127483, 0.0128758, 0.0129622, 0.0130039, 0.0130129", \
            "0.0136715, 0.0130885, 0.0131623, 0.0132658, 0.0133571, 0.0133955, 0.0133974", \
            "0.0159136, 0.0144415, 0.0144065, 0.0144375, 0.0145192, 0.0145654, 0.0146074" \
          );
        }
      }
      internal_power () {
        related_pin : "S";
        when : "!A0&A1";
        rise_power (energy_7x7_1) {
          values ( \
            "0.00862084, 0.00920691, 0.00947926, 0.00996873, 0.00992882, 0.0100013, 0.00996936", \
            "0.0082598, 0.00871604, 0.00906978, 0.00960331, 0.00980755, 0.00986059, 0.00987839", \
            "0.00817221, 0.00875331, 0.00899435, 0.00949169, 0.00980832, 0.00986356, 0.00983387", \
            "0.00820444, 0.00868387, 0.00892782, 0.00948661, 0.00974937, 0.00982738, 0.00982149", \
            "0.00859028, 0.00880497, 0.00897852, 0.0092928, 0.00954288, 0.00958327, 0.00967469", \
            "0.00979215, 0.0096715, 0.0098201, 0.0101277, 0.0109734, 0.011187, 0.0109654", \
            "0.0128317, 0.0120677, 0.0121132, 0.0122976, 0.0129112, 0.0138501, 0.0135188" \
          );
        }
        fall_power (energy_7x7_1) {
          values ( \
            "0.0175338, 0.0181537, 0.0183072, 0.0183608, 0.0186591, 0.0186564, 0.0186611", \
            "0.0172414, 0.0178869, 0.0179365, 0.0180331, 0.0180961, 0.0181369, 0.0181678", \
            "0.0171685, 0.0178358, 0.0179597, 0.0179989, 0.0180448, 0.0180912, 0.0181537", \
            "0.0172064, 0.0177535, 0.0178824, 0.0179909, 0.0179863, 0.0180768, 0.0181146", \
            "0.0175593, 0.0178962, 0.0180741, 0.0182141, 0.0182851, 0.0183775, 0.0184367", \
            "0.018672, 0.0186367, 0.018775, 0.0189304, 0.0190254, 0.0190427, 0.0191629", \
            "0.021571, 0.0208985, 0.0209602, 0.0210705, 0.0212182, 0.0212585, 0.0213451" \
          );
        }
      }
      internal_power () {
        related_pin : "S";
        when : "A0&!A1";
        rise_power (energy_7x7_1) {
          values ( \
            "0.0152818, 0.0158577, 0.0160436, 0.0166103, 0.0172233, 0.0172039, 0.0171174", \
            "0.0150848, 0.0157133, 0.015862, 0.0163916, 0.0167823, 0.0168342, 0.0167607", \
            "0.0150341, 0.0156238, 0.0158856, 0.0163965, 0.0166556, 0.0166968, 0.016606", \
            "0.0150484, 0.0156947, 0.0159923, 0.0165079, 0.0167575, 0.0167892, 0.0167449", \
            "0.0152295, 0.0158033, 0.0161123, 0.0165646, 0.016551, 0.0165548, 0.0164859", \
            "0.0157923, 0.0163937, 0.0167568, 0.0173737, 0.017364, 0.0174028, 0.0173006", \
            "0.0171805, 0.0178004, 0.0181997, 0.0187636, 0.0186532, 0.0188536, 0.0184323" \
          );
        }
        fall_power (energy_7x7_1) {
          values ( \
            "0.011972, 0.0126017, 0.0127305, 0.0128024, 0.0124813, 0.0125406, 0.0125683", \
            "0.0117019, 0.012274, 0.0124433, 0.0125519, 0.0124852, 0.0125563, 0.0125629", \
            "0.0116409, 0.0122897, 0.0123736, 0.0124226, 0.0124621, 0.0125087, 0.0125289", \
            "0.0116587, 0.0123276, 0.0124444, 0.0124896, 0.0124698, 0.0124926, 0.0125995", \
            "0.0118596, 0.0125305, 0.0126652, 0.0127759, 0.0128452, 0.0128578, 0.0128354", \
            "0.0124472, 0.0130607, 0.0132262, 0.0133801, 0.0133443, 0.0134166, 0.0134285", \
            "0.0138692, 0.0143641, 0.0145332, 0.0147009, 0.0147224, 0.0147736, 0.0148151" \
          );
        }
      }
      internal_power () {
        related_pin : "S";
        rise_power (energy_7x7_1) {
          values ( \
            "0.0152818, 0.0158577, 0.0160436, 0.0166103, 0.0172233, 0.0172039, 0.0171174", \
            "0.0150848, 0.0157133, 0.015862, 0.0163916, 0.0167823, 0.0168342, 0.0167607", \
            "0.0150341, 0.0156238, 0.0158856, 0.0163965, 0.0166556, 0.0166968, 0.016606", \
            "0.0150484, 0.0156947, 0.0159923, 0.0165079, 0.0167575, 0.0167892, 0.0167449", \
            "0.0152295, 0.0158033, 0.0161123, 0.0165646, 0.016551, 0.0165548, 0.0164859", \
            "0.0157923, 0.0163937, 0.0167568, 0.0173737, 0.017364, 0.0174028, 0.0173006", \
            "0.0171805, 0.0178004, 0.0181997, 0.0187636, 0.0186532, 0.0188536, 0.0184323" \
          );
        }
        fall_power (energy_7x7_1) {
          values ( \
            "0.011972, 0.0126017, 0.0127305, 0.0128024, 0.0124813, 0.0125406, 0.0125683", \
            "0.0117019, 0.012274, 0.0124433, 0.0125519, 0.0124852, 0.0125563, 0.0125629", \
            "0.0116409, 0.0122897, 0.0123736, 0.0124226, 0.0124621, 0.0125087, 0.0125289", \
            "0.0116587, 0.0123276, 0.0124444, 0.0124896, 0.0124698, 0.0124926, 0.0125995", \
            "0.0118596, 0.0125305, 0.0126652, 0.0127759, 0.0128452, 0.0128578, 0.0128354", \
            "0.0124472, 0.0130607, 0.0132262, 0.0133801, 0.0133443, 0.0134166, 0.0134285", \
            "0.0138692, 0.0143641, 0.0145332, 0.0147009, 0.0147224, 0.0147736, 0.0148151" \
          );
        }
      }
    }
  }
  cell (otr_ebufn_8) {
    area : 54.4320;
    cell_leakage_power : 2686.62;
    leakage_power () {
      when : "!A&!TE_B";
      value : 4472.01;
    }
    leakage_power () {
      when : "!A&TE_B";
      value : 2025.96;
    }
    leakage_power () {
      when : "A&!TE_B";
      value : 2368.88;
    }
    leakage_power () {
      when : "A&TE_B";
      value : 1879.62;
    }
    pin (A) {
      direction : input;
      capacitance : 0.00596545;
      rise_capacitance : 0.00596193;
      fall_capacitance : 0.00596545;
      max_transition : 2.5074;
    }
    pin (TE_B) {
      direction : input;
      capacitance : 0.017934;
      rise_capacitance : 0.0178745;
      fall_capacitance : 0.017934;
      max_transition : 2.5074;
    }
    pin (Z) {
      direction : output;
      function : "A";
      three_state : "TE_B";
      capacitance : 0.0266751;
      max_capacitance : 2.4;
      min_capacitance : 0.001;
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_7x7_2) {
          values ( \
            "0.1171, 0.334068, 0.472389, 0.70046, 1.08077, 1.71441, 2.77081", \
            "0.153155, 0.369517, 0.508127, 0.735872, 1.11676, 1.7504, 2.80659", \
            "0.189172, 0.404955, 0.543106, 0.770213, 1.15094, 1.78557, 2.84082", \
            "0.254399, 0.469232, 0.607485, 0.834782, 1.21419, 1.85008, 2.90626", \
            "0.349291, 0.568069, 0.705765, 0.933935, 1.31322, 1.9468, 3.0027", \
            "0.478293, 0.709173, 0.845474, 1.07207, 1.45237, 2.08408, 3.13557", \
            "0.647072, 0.904419, 1.03789, 1.262, 1.64089, 2.27348, 3.32587" \
          );
        }
        rise_transition (delay_7x7_2) {
          values ( \
            "0.041203, 0.316636, 0.505831, 0.818822, 1.34293, 2.21688, 3.67273", \
            "0.04122, 0.31666, 0.505914, 0.818975, 1.34314, 2.21693, 3.67301", \
            "0.041538, 0.31668, 0.505834, 0.818938, 1.34309, 2.21651, 3.67298", \
            "0.048885, 0.316735, 0.50586, 0.818944, 1.34297, 2.21694, 3.67283", \
            "0.06635, 0.31814, 0.50626, 0.81907, 1.34326, 2.217, 3.67326", \
            "0.09485, 0.32541, 0.50964, 0.8205, 1.34376, 2.2167, 3.67284", \
            "0.1399, 0.34767, 0.52088, 0.82616, 1.34683, 2.21866, 3.67366" \
          );
        }
        cell_fall (delay_7x7_2) {
          values ( \
            "0.139678, 0.2919, 0.380245, 0.524412, 0.766043, 1.16697, 1.83506", \
            "0.1744, 0.326958, 0.414351, 0.558759, 0.799705, 1.2007, 1.86887", \
            "0.209646, 0.362468, 0.45046, 0.594595, 0.834698, 1.23629, 1.90401", \
            "0.278036, 0.43055, 0.518427, 0.662085, 0.900551, 1.29927, 1.96928", \
            "0.382106, 0.542467, 0.630047, 0.77412, 1.01443, 1.41143, 2.07837", \
            "0.523471, 0.70092, 0.788459, 0.931597, 1.17151, 1.56901, 2.2298", \
            "0.70854, 0.915178, 1.00469, 1.14648, 1.38441, 1.78346, 2.44276" \
          );
        }
        fall_transition (delay_7x7_2) {
          values ( \
            "0.045548, 0.207551, 0.320807, 0.510442, 0.828947, 1.3597, 2.24359", \
            "0.045559, 0.20756, 0.320901, 0.510345, 0.828663, 1.35911, 2.24376", \
            "0.045638, 0.207591, 0.320956, 0.510413, 0.828972, 1.35941, 2.2437", \
            "0.049978, 0.207959, 0.321134, 0.510553, 0.828992, 1.35974, 2.24394", \
            "0.06928, 0.21286, 0.32325, 0.51106, 0.82889, 1.35942, 2.24339", \
            "0.10114, 0.23071, 0.33402, 0.51627, 0.83102, 1.3603, 2.24449", \
            "0.15015, 0.26868, 0.36031, 0.53187, 0.83903, 1.36468, 2.24657" \
          );
        }
      }
      timing () {
        related_pin : "TE_B";
        timing_sense : negative_unate;
        timing_type : three_state_enable;
        cell_rise (delay_7x7_2) {
          values ( \
            "0.0414832, 0.25093, 0.388405, 0.615553, 0.995772, 1.62955, 2.68563", \
            "0.0690984, 0.279614, 0.416884, 0.644236, 1.02452, 1.6582, 2.71427", \
            "0.0858542, 0.305257, 0.442872, 0.670047, 1.05032, 1.68408, 2.74025", \
            "0.106177, 0.356717, 0.494945, 0.722289, 1.10256, 1.73663, 2.7928", \
            "0.120714, 0.455592, 0.599, 0.82761, 1.20866, 1.84272, 2.89916", \
            "0.101604, 0.600912, 0.784294, 1.03556, 1.41908, 2.05476, 3.11205", \
            "-0.0216675, 0.77605, 1.03799, 1.37297, 1.82523, 2.47473, 3.53523" \
          );
        }
        rise_transition (delay_7x7_2) {
          values ( \
            "0.034856, 0.316362, 0.505922, 0.81895, 1.3432, 2.21684, 3.67312", \
            "0.035904, 0.316307, 0.505906, 0.818971, 1.34317, 2.21691, 3.67313", \
            "0.043859, 0.316143, 0.505957, 0.819009, 1.34309, 2.21675, 3.67282", \
            "0.061292, 0.320981, 0.505965, 0.818931, 1.34324, 2.21664, 3.67312", \
            "0.09774, 0.35774, 0.5256, 0.82244, 1.34321, 2.21671, 3.67323", \
            "0.16765, 0.46891, 0.61895, 0.88001, 1.36163, 2.21706, 3.67263", \
            "0.29953, 0.68378, 0.84774, 1.09667, 1.50961, 2.28315, 3.67911" \
          );
        }
        cell_fall (delay_7x7_2) {
          values ( \
            "0.130703, 0.281006, 0.369153, 0.513751, 0.754723, 1.15591, 1.82423", \
            "0.164886, 0.31523, 0.403087, 0.54759, 0.788606, 1.18977, 1.85795", \
            "0.200147, 0.350626, 0.438439, 0.582523, 0.823671, 1.22483, 1.89314", \
            "0.26286, 0.415308, 0.503257, 0.647213, 0.887858, 1.28901, 1.95727", \
            "0.352152, 0.514071, 0.603144, 0.747885, 0.988745, 1.38846, 2.05738", \
            "0.469362, 0.649953, 0.739886, 0.885793, 1.12883, 1.52888, 2.19639", \
            "0.61682, 0.832694, 0.925692, 1.07205, 1.31473, 1.71855, 2.38519" \
          );
        }
        fall_transition (delay_7x7_2) {
          values ( \
            "0.034892, 0.207058, 0.320757, 0.510334, 0.828635, 1.35934, 2.24409", \
            "0.034936, 0.207079, 0.320811, 0.510501, 0.828877, 1.35965, 2.24318", \
            "0.035063, 0.207057, 0.320822, 0.510537, 0.828964, 1.35971, 2.24401", \
            "0.037936, 0.207409, 0.321018, 0.510624, 0.828663, 1.35948, 2.2436", \
            "0.04661, 0.21101, 0.32312, 0.51138, 0.82911, 1.35981, 2.24408", \
            "0.06409, 0.21923, 0.32834, 0.51452, 0.83074, 1.36039, 2.24402", \
            "0.09409, 0.23862, 0.34099, 0.52082, 0.83402, 1.36263, 2.24584" \
          );
        }
      }
      timing () {
        related_pin : "TE_B";
        timing_sense : positive_unate;
        timing_type : three_state_disable;
        cell_rise (delay_7x7_2) {
          values ( \
            "0.0855364, 0.0855364, 0.0855364, 0.0855364, 0.0855364, 0.0855364, 0.0855364", \
            "0.121135, 0.121135, 0.121135, 0.121135, 0.121135, 0.121135, 0.121135", \
            "0.156295, 0.156295, 0.156295, 0.156295, 0.156295, 0.156295, 0.156295", \
            "0.19743, 0.19743, 0.19743, 0.19743, 0.19743, 0.19743, 0.19743", \
            "0.259407, 0.259407, 0.259407, 0.259407, 0.259407, 0.259407, 0.259407", \
            "0.345548, 0.345548, 0.345548, 0.345548, 0.345548, 0.345548, 0.345548", \
            "0.453256, 0.453256, 0.453256, 0.453256, 0.453256, 0.453256, 0.453256" \
          );
        }
        rise_transition (delay_7x7_2) {
          values ( \
            "0.0855364, 0.0855364, 0.0855364, 0.0855364, 0.0855364, 0.0855364, 0.0855364", \
            "0.121135, 0.121135, 0.121135, 0.121135, 0.121135, 0.121135, 0.121135", \
            "0.156295, 0.156295, 0.156295, 0.156295, 0.156295, 0.156295, 0.156295", \
            "0.19743, 0.19743, 0.19743, 0.19743, 0.19743, 0.19743, 0.19743", \
            "0.259407, 0.259407, 0.259407, 0.259407, 0.259407, 0.259407, 0.259407", \
            "0.345548, 0.345548, 0.345548, 0.345548, 0.345548, 0.345548, 0.345548", \
            "0.453256, 0.453256, 0.453256, 0.453256, 0.453256, 0.453256, 0.453256" \
          );
        }
        cell_fall (delay_7x7_2) {
          values ( \
            "0.0210664, 0.0210664, 0.0210664, 0.0210664, 0.0210664, 0.0210664, 0.0210664", \
            "0.0270952, 0.0270952, 0.0270952, 0.0270952, 0.0270952, 0.0270952, 0.0270952", \
            "0.0267268, 0.0267268, 0.0267268, 0.0267268, 0.0267268, 0.0267268, 0.0267268", \
            "0.0284749, 0.0284749, 0.0284749, 0.0284749, 0.0284749, 0.0284749, 0.0284749", \
            "0.032985, 0.032985, 0.032985, 0.032985, 0.032985, 0.032985, 0.032985", \
            "0.0425101, 0.0425101, 0.0425101, 0.0425101, 0.0425101, 0.0425101, 0.0425101", \
            "0.0620575, 0.0620575, 0.0620575, 0.0620575, 0.0620575, 0.0620575, 0.0620575" \
          );
        }
        fall_transition (delay_7x7_2) {
          values ( \
            "0.0210664, 0.0210664, 0.0210664, 0.0210664, 0.0210664, 0.0210664, 0.0210664", \
            "0.0270952, 0.0270952, 0.0270952, 0.0270952, 0.0270952, 0.0270952, 0.0270952", \
            "0.0267268, 0.0267268, 0.0267268, 0.0267268, 0.0267268, 0.0267268, 0.0267268", \
            "0.0284749, 0.0284749, 0.0284749, 0.0284749, 0.0284749, 0.0284749, 0.0284749", \
            "0.032985, 0.032985, 0.032985, 0.032985, 0.032985, 0.032985, 0.032985", \
            "0.0425101, 0.0425101, 0.0425101, 0.0425101, 0.0425101, 0.0425101, 0.0425101", \
            "0.0620575, 0.0620575, 0.0620575, 0.0620575, 0.0620575, 0.0620575, 0.0620575" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_7x7_2) {
          values ( \
            "0.0261531, 0.029937, 0.0305499, 0.0307324, 0.0305012, 0.0305701, 0.0305896", \
            "0.0258831, 0.0293977, 0.0302137, 0.0303476, 0.0306305, 0.0305806, 0.0306001", \
            "0.0257292, 0.028973, 0.0294995, 0.0296151, 0.0299325, 0.0302887, 0.0300274", \
            "0.0258381, 0.0281462, 0.0285345, 0.0288779, 0.0290646, 0.0298561, 0.0298756", \
            "0.0267193, 0.0280596, 0.0286791, 0.0294221, 0.0297805, 0.0302005, 0.0301659", \
            "0.0293132, 0.0288715, 0.0293333, 0.0300406, 0.0305762, 0.0310728, 0.0302391", \
            "0.0356048, 0.0318604, 0.0320705, 0.0324906, 0.0334484, 0.0338543, 0.0341546" \
          );
        }
        fall_power (energy_7x7_2) {
          values ( \
            "0.0345341, 0.0376598, 0.0379934, 0.038141, 0.0384871, 0.0385659, 0.03858", \
            "0.0342091, 0.0372923, 0.0374378, 0.037524, 0.0377753, 0.037851, 0.0379113", \
            "0.0340596, 0.0369476, 0.0372837, 0.0372715, 0.0373865, 0.0376522, 0.0376593", \
            "0.0342686, 0.0365931, 0.037106, 0.0375286, 0.0377768, 0.0377614, 0.0380646", \
            "0.0355383, 0.036499, 0.037095, 0.0376367, 0.0381863, 0.0383255, 0.0385597", \
            "0.0388224, 0.0372992, 0.0377884, 0.0383123, 0.0387869, 0.0392418, 0.0394501", \
            "0.0457862, 0.0402258, 0.0404183, 0.0407912, 0.041236, 0.0416796, 0.0421842" \
          );
        }
      }
      internal_power () {
        related_pin : "TE_B";
        rise_power (energy_7x7_2) {
          values ( \
            "0.051472, 0.0513112, 0.0525117, 0.052354, 0.0522751, 0.0522565, 0.0522112", \
            "0.0510692, 0.050745, 0.0508817, 0.0507704, 0.0506709, 0.0506362, 0.0506017", \
            "0.0509995, 0.0508646, 0.0507658, 0.0506276, 0.0505194, 0.0504847, 0.0504502", \
            "0.0511016, 0.0510757, 0.0510838, 0.0507771, 0.0505923, 0.0506893, 0.050644", \
            "0.0515801, 0.0515118, 0.0515157, 0.0513936, 0.0511624, 0.0511741, 0.0511395", \
            "0.0529829, 0.0528076, 0.0527617, 0.0527196, 0.0525801, 0.0525, 0.0525087", \
            "0.0565478, 0.0558245, 0.055797, 0.0557678, 0.0556305, 0.0554651, 0.0556358" \
          );
        }
        fall_power (energy_7x7_2) {
          values ( \
            "0.0558523, 0.055757, 0.0570265, 0.0568216, 0.056777, 0.056769, 0.0567882", \
            "0.0553525, 0.0552967, 0.0553296, 0.0552845, 0.0552498, 0.0552458, 0.0552426", \
            "0.0552841, 0.055187, 0.055175, 0.0549923, 0.0549968, 0.0549943, 0.0549932", \
            "0.0553804, 0.0553704, 0.0552969, 0.0551416, 0.0550954, 0.0551335, 0.0551695", \
            "0.0558318, 0.0558436, 0.0558306, 0.0557059, 0.0556151, 0.0554841, 0.055589", \
            "0.0570501, 0.0570778, 0.0570741, 0.0570125, 0.0568443, 0.0567757, 0.0567171", \
            "0.0599821, 0.0600056, 0.0600102, 0.0599806, 0.0599311, 0.0598046, 0.0597316" \
          );
        }
      }
    }
  }
}
