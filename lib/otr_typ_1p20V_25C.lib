library (otr_typ_1p20V_25C) {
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
  nom_temperature : 25;
  nom_voltage : 1.2;
  operating_conditions (typ_1p20V_25C) {
    process : 1;
    temperature : 25;
    voltage : 1.2;
  }
  default_operating_conditions : typ_1p20V_25C;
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
    area : 27.2160;
    cell_leakage_power : 264.156;
    leakage_power () {
      when : "!A&!TE_B";
      value : 262.758;
    }
    leakage_power () {
      when : "!A&TE_B";
      value : 136.561;
    }
    leakage_power () {
      when : "A&!TE_B";
      value : 445.76;
    }
    leakage_power () {
      when : "A&TE_B";
      value : 211.544;
    }
    pin (A) {
      direction : input;
      capacitance : 0.0146015;
      rise_capacitance : 0.0145902;
      fall_capacitance : 0.0146015;
      max_transition : 2.5074;
    }
    pin (TE_B) {
      direction : input;
      capacitance : 0.0112923;
      rise_capacitance : 0.0112923;
      fall_capacitance : 0.0109993;
      max_transition : 2.5074;
    }
    pin (Z) {
      direction : output;
      function : "!A";
      three_state : "TE_B";
      capacitance : 0.00861767;
      max_capacitance : 1.2;
      min_capacitance : 0.001;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_7x10_0) {
          values ( \
            "0.0396115, 0.0467335, 0.0711945, 0.102967, 0.165471, 0.24794, 0.383812, 0.61073, 0.98885, 1.61858", \
            "0.0654926, 0.0737098, 0.0988365, 0.130663, 0.193265, 0.27581, 0.411979, 0.63904, 1.01719, 1.64712", \
            "0.0816648, 0.0920191, 0.122776, 0.156492, 0.219119, 0.301883, 0.438012, 0.665459, 1.04347, 1.67352", \
            "0.102962, 0.117121, 0.15784, 0.200481, 0.270498, 0.353515, 0.48991, 0.71748, 1.09701, 1.72691", \
            "0.129794, 0.149311, 0.20543, 0.263077, 0.35377, 0.452606, 0.593561, 0.821286, 1.20039, 1.83226", \
            "0.167617, 0.193594, 0.269334, 0.348027, 0.471211, 0.601779, 0.779264, 1.02878, 1.40831, 2.03885", \
            "0.221307, 0.255954, 0.357691, 0.464087, 0.631687, 0.80948, 1.04753, 1.37039, 1.81444, 2.45658" \
          );
        }
        rise_transition (delay_7x10_0) {
          values ( \
            "0.027776, 0.03697, 0.069561, 0.112373, 0.197695, 0.311319, 0.499276, 0.813975, 1.33871, 2.21365", \
            "0.034698, 0.042165, 0.071435, 0.112398, 0.197635, 0.311233, 0.499356, 0.81434, 1.33918, 2.21468", \
            "0.04591, 0.05419, 0.081282, 0.118522, 0.198733, 0.311185, 0.499238, 0.814346, 1.33942, 2.21397", \
            "0.066672, 0.076189, 0.106466, 0.142381, 0.213421, 0.317267, 0.499573, 0.814292, 1.33938, 2.21442", \
            "0.101935, 0.1138, 0.150605, 0.192079, 0.264928, 0.35626, 0.52098, 0.81852, 1.33905, 2.21413", \
            "0.15442, 0.17089, 0.2205, 0.27386, 0.36192, 0.46299, 0.61488, 0.8778, 1.35948, 2.21428", \
            "0.23184, 0.25517, 0.32489, 0.39838, 0.51529, 0.64251, 0.82145, 1.08578, 1.50793, 2.28447" \
          );
        }
        cell_fall (delay_7x10_0) {
          values ( \
            "0.0405515, 0.0468816, 0.0665601, 0.0900218, 0.132798, 0.18682, 0.274575, 0.420037, 0.661697, 1.06383", \
            "0.0629947, 0.0701066, 0.0908077, 0.114343, 0.157079, 0.211203, 0.298834, 0.444813, 0.686313, 1.08839", \
            "0.077053, 0.0855845, 0.110325, 0.136485, 0.180395, 0.235248, 0.32353, 0.469572, 0.711582, 1.11362", \
            "0.0970962, 0.108589, 0.141384, 0.175045, 0.228416, 0.287185, 0.376842, 0.524177, 0.76711, 1.16946", \
            "0.121827, 0.138521, 0.185717, 0.233052, 0.305296, 0.381135, 0.48456, 0.635141, 0.879611, 1.28408", \
            "0.152295, 0.175826, 0.243289, 0.311542, 0.414959, 0.520647, 0.658949, 0.845213, 1.10423, 1.51019", \
            "0.192136, 0.224323, 0.317645, 0.413633, 0.56136, 0.713376, 0.910074, 1.16609, 1.5025, 1.96046" \
          );
        }
        fall_transition (delay_7x10_0) {
          values ( \
            "0.030769, 0.038293, 0.061553, 0.089168, 0.14162, 0.210515, 0.325077, 0.517635, 0.840451, 1.378", \
            "0.033353, 0.039973, 0.061401, 0.088127, 0.140615, 0.21011, 0.325115, 0.517952, 0.839991, 1.37734", \
            "0.038255, 0.045868, 0.067724, 0.092462, 0.142117, 0.209717, 0.32454, 0.51807, 0.840328, 1.37646", \
            "0.051285, 0.060326, 0.085567, 0.112284, 0.158147, 0.220245, 0.328327, 0.518155, 0.840323, 1.3764", \
            "0.080639, 0.092181, 0.123381, 0.15484, 0.205902, 0.265183, 0.35999, 0.53343, 0.84285, 1.37631", \
            "0.13207, 0.14805, 0.1907, 0.23198, 0.29503, 0.36352, 0.46233, 0.61446, 0.88956, 1.38993", \
            "0.20996, 0.23334, 0.29647, 0.35681, 0.44528, 0.53525, 0.65548, 0.82612, 1.08221, 1.51396" \
          );
        }
      }
      timing () {
        related_pin : "TE_B";
        timing_sense : negative_unate;
        timing_type : three_state_enable;
        cell_rise (delay_7x10_0) {
          values ( \
            "0.0242443, 0.0303141, 0.0519521, 0.0810909, 0.14217, 0.223742, 0.359341, 0.586426, 0.964536, 1.59428", \
            "0.04257, 0.0532395, 0.0806358, 0.109633, 0.170184, 0.251548, 0.387177, 0.614222, 0.992215, 1.62203", \
            "0.0486723, 0.0638972, 0.102035, 0.137765, 0.198404, 0.279616, 0.414738, 0.64189, 1.01985, 1.64964", \
            "0.0488256, 0.0714444, 0.127319, 0.178273, 0.254019, 0.33638, 0.471106, 0.697588, 1.07528, 1.70493", \
            "0.028155, 0.0627268, 0.147204, 0.222968, 0.332072, 0.442038, 0.584528, 0.810505, 1.18762, 1.81717", \
            "-0.0501919, 0.00441237, 0.135812, 0.251502, 0.413786, 0.575578, 0.776971, 1.03661, 1.41334, 2.04158", \
            "-0.274204, -0.185098, 0.0263537, 0.20855, 0.457703, 0.698849, 0.999489, 1.37711, 1.85287, 2.49326" \
          );
        }
        rise_transition (delay_7x10_0) {
          values ( \
            "0.016255, 0.024647, 0.055769, 0.100333, 0.188397, 0.30427, 0.495741, 0.813698, 1.33951, 2.21364", \
            "0.030603, 0.038678, 0.062385, 0.101853, 0.188219, 0.304138, 0.495522, 0.813644, 1.33901, 2.2138", \
            "0.043433, 0.053438, 0.080777, 0.113979, 0.191524, 0.303734, 0.495226, 0.813481, 1.33945, 2.21466", \
            "0.066153, 0.079605, 0.114116, 0.151198, 0.217121, 0.315345, 0.495349, 0.813089, 1.3392, 2.21437", \
            "0.106454, 0.125289, 0.171802, 0.218349, 0.293674, 0.376947, 0.52993, 0.81999, 1.33912, 2.21358", \
            "0.17949, 0.20643, 0.27133, 0.33198, 0.43005, 0.53114, 0.67049, 0.91187, 1.37052, 2.21394", \
            "0.31082, 0.35139, 0.44585, 0.52918, 0.65807, 0.79333, 0.96996, 1.21546, 1.59547, 2.31646" \
          );
        }
        cell_fall (delay_7x10_0) {
          values ( \
            "0.134492, 0.144852, 0.170418, 0.196027, 0.240167, 0.294471, 0.381806, 0.527307, 0.768723, 1.17086", \
            "0.164681, 0.175498, 0.201743, 0.227713, 0.271574, 0.325745, 0.413655, 0.559074, 0.800452, 1.20234", \
            "0.199294, 0.210102, 0.23642, 0.262515, 0.306689, 0.360955, 0.44861, 0.594172, 0.835635, 1.23774", \
            "0.265295, 0.277081, 0.30455, 0.330963, 0.375256, 0.429408, 0.516083, 0.660064, 0.900756, 1.30328", \
            "0.363282, 0.378471, 0.41226, 0.442285, 0.489068, 0.544005, 0.63102, 0.775449, 1.01447, 1.41741", \
            "0.499289, 0.519604, 0.563953, 0.601021, 0.654054, 0.711762, 0.799672, 0.943863, 1.18416, 1.58086", \
            "0.697795, 0.725125, 0.78408, 0.831449, 0.895458, 0.959571, 1.05026, 1.19405, 1.43331, 1.83056" \
          );
        }
        fall_transition (delay_7x10_0) {
          values ( \
            "0.15482, 0.16124, 0.082547, 0.102878, 0.148992, 0.214178, 0.32634, 0.518013, 0.83977, 1.37775", \
            "0.162704, 0.148546, 0.082541, 0.102924, 0.148973, 0.214163, 0.326438, 0.518126, 0.84044, 1.37704", \
            "0.17239, 0.114232, 0.082582, 0.102922, 0.148938, 0.214168, 0.326357, 0.517723, 0.839919, 1.37766", \
            "0.172385, 0.083489, 0.086553, 0.105582, 0.150041, 0.214824, 0.326599, 0.518165, 0.840327, 1.37752", \
            "0.10848, 0.09929, 0.10392, 0.1202, 0.1604, 0.22119, 0.32996, 0.51903, 0.84071, 1.37801", \
            "0.13575, 0.13091, 0.13584, 0.1499, 0.18438, 0.23882, 0.34081, 0.525, 0.84276, 1.37661", \
            "0.18317, 0.17925, 0.18428, 0.19737, 0.22743, 0.2738, 0.36467, 0.53809, 0.84968, 1.38152" \
          );
        }
      }
      timing () {
        related_pin : "TE_B";
        timing_sense : positive_unate;
        timing_type : three_state_disable;
        cell_rise (delay_7x10_0) {
          values ( \
            "0.0420169, 0.0420169, 0.0420169, 0.0420169, 0.0420169, 0.0420169, 0.0420169, 0.0420169, 0.0420169, 0.0420169", \
            "0.0687257, 0.0687257, 0.0687257, 0.0687257, 0.0687257, 0.0687257, 0.0687257, 0.0687257, 0.0687257, 0.0687257", \
            "0.0895546, 0.0895546, 0.0895546, 0.0895546, 0.0895546, 0.0895546, 0.0895546, 0.0895546, 0.0895546, 0.0895546", \
            "0.117246, 0.117246, 0.117246, 0.117246, 0.117246, 0.117246, 0.117246, 0.117246, 0.117246, 0.117246", \
            "0.148902, 0.148902, 0.148902, 0.148902, 0.148902, 0.148902, 0.148902, 0.148902, 0.148902, 0.148902", \
            "0.175197, 0.175197, 0.175197, 0.175197, 0.175197, 0.175197, 0.175197, 0.175197, 0.175197, 0.175197", \
            "0.173975, 0.173975, 0.173975, 0.173975, 0.173975, 0.173975, 0.173975, 0.173975, 0.173975, 0.173975" \
          );
        }
        rise_transition (delay_7x10_0) {
          values ( \
            "0.0420169, 0.0420169, 0.0420169, 0.0420169, 0.0420169, 0.0420169, 0.0420169, 0.0420169, 0.0420169, 0.0420169", \
            "0.0687257, 0.0687257, 0.0687257, 0.0687257, 0.0687257, 0.0687257, 0.0687257, 0.0687257, 0.0687257, 0.0687257", \
            "0.0895546, 0.0895546, 0.0895546, 0.0895546, 0.0895546, 0.0895546, 0.0895546, 0.0895546, 0.0895546, 0.0895546", \
            "0.117246, 0.117246, 0.117246, 0.117246, 0.117246, 0.117246, 0.117246, 0.117246, 0.117246, 0.117246", \
            "0.148902, 0.148902, 0.148902, 0.148902, 0.148902, 0.148902, 0.148902, 0.148902, 0.148902, 0.148902", \
            "0.175197, 0.175197, 0.175197, 0.175197, 0.175197, 0.175197, 0.175197, 0.175197, 0.175197, 0.175197", \
            "0.173975, 0.173975, 0.173975, 0.173975, 0.173975, 0.173975, 0.173975, 0.173975, 0.173975, 0.173975" \
          );
        }
        cell_fall (delay_7x10_0) {
          values ( \
            "0.0102032, 0.0102032, 0.0102032, 0.0102032, 0.0102032, 0.0102032, 0.0102032, 0.0102032, 0.0102032, 0.0102032", \
            "0.00820842, 0.00820842, 0.00820842, 0.00820842, 0.00820842, 0.00820842, 0.00820842, 0.00820842, 0.00820842, 0.00820842", \
            "0.00828166, 0.00828166, 0.00828166, 0.00828166, 0.00828166, 0.00828166, 0.00828166, 0.00828166, 0.00828166, 0.00828166", \
            "0.00936521, 0.00936521, 0.00936521, 0.00936521, 0.00936521, 0.00936521, 0.00936521, 0.00936521, 0.00936521, 0.00936521", \
            "0.0133233, 0.0133233, 0.0133233, 0.0133233, 0.0133233, 0.0133233, 0.0133233, 0.0133233, 0.0133233, 0.0133233", \
            "0.0238423, 0.0238423, 0.0238423, 0.0238423, 0.0238423, 0.0238423, 0.0238423, 0.0238423, 0.0238423, 0.0238423", \
            "0.0460994, 0.0460994, 0.0460994, 0.0460994, 0.0460994, 0.0460994, 0.0460994, 0.0460994, 0.0460994, 0.0460994" \
          );
        }
        fall_transition (delay_7x10_0) {
          values ( \
            "0.0102032, 0.0102032, 0.0102032, 0.0102032, 0.0102032, 0.0102032, 0.0102032, 0.0102032, 0.0102032, 0.0102032", \
            "0.00820842, 0.00820842, 0.00820842, 0.00820842, 0.00820842, 0.00820842, 0.00820842, 0.00820842, 0.00820842, 0.00820842", \
            "0.00828166, 0.00828166, 0.00828166, 0.00828166, 0.00828166, 0.00828166, 0.00828166, 0.00828166, 0.00828166, 0.00828166", \
            "0.00936521, 0.00936521, 0.00936521, 0.00936521, 0.00936521, 0.00936521, 0.00936521, 0.00936521, 0.00936521, 0.00936521", \
            "0.0133233, 0.0133233, 0.0133233, 0.0133233, 0.0133233, 0.0133233, 0.0133233, 0.0133233, 0.0133233, 0.0133233", \
            "0.0238423, 0.0238423, 0.0238423, 0.0238423, 0.0238423, 0.0238423, 0.0238423, 0.0238423, 0.0238423, 0.0238423", \
            "0.0460994, 0.0460994, 0.0460994, 0.0460994, 0.0460994, 0.0460994, 0.0460994, 0.0460994, 0.0460994, 0.0460994" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_7x10_0) {
          values ( \
            "0.02617, 0.0262769, 0.0263871, 0.0265809, 0.0267655, 0.0274547, 0.0269046, 0.0275653, 0.0275929, 0.0275552", \
            "0.0255733, 0.0256313, 0.0258185, 0.0260504, 0.02628, 0.0265706, 0.0267173, 0.0269165, 0.0270116, 0.0270628", \
            "0.0254271, 0.0255026, 0.0256861, 0.0258691, 0.0261558, 0.0264871, 0.0265972, 0.026971, 0.0270003, 0.0271225", \
            "0.0257993, 0.0258073, 0.0258768, 0.0259723, 0.0261281, 0.0263356, 0.0266068, 0.0270402, 0.0274517, 0.0275539", \
            "0.0282404, 0.0280236, 0.027556, 0.0272612, 0.0270286, 0.0268952, 0.026848, 0.0269976, 0.0274462, 0.0286087", \
            "0.0358273, 0.0352719, 0.0337765, 0.032516, 0.0310914, 0.0301189, 0.0292324, 0.0284712, 0.0280148, 0.0280063", \
            "0.0530323, 0.0522001, 0.0497118, 0.0472023, 0.0437355, 0.0408145, 0.0379107, 0.035278, 0.0327726, 0.0308816" \
          );
        }
        fall_power (energy_7x10_0) {
          values ( \
            "0.00651327, 0.00665604, 0.00687061, 0.00704215, 0.00716249, 0.00640119, 0.00724115, 0.00645475, 0.00652383, 0.00660722", \
            "0.00584201, 0.00596008, 0.00627229, 0.00652861, 0.00675968, 0.00675652, 0.00705174, 0.00698851, 0.00707591, 0.00714106", \
            "0.00589234, 0.00595832, 0.00616084, 0.00636877, 0.0066233, 0.00670672, 0.00695408, 0.00701789, 0.00712892, 0.00719756", \
            "0.00644571, 0.00643643, 0.0064477, 0.0065089, 0.00665148, 0.00673244, 0.00692335, 0.00700099, 0.00712, 0.00722312", \
            "0.00878441, 0.00860061, 0.0081646, 0.00785576, 0.00757983, 0.00741975, 0.00738524, 0.00732347, 0.00735438, 0.00737319", \
            "0.0160689, 0.015552, 0.0141627, 0.0129705, 0.0115857, 0.0105855, 0.00975262, 0.00905825, 0.00855188, 0.00819324", \
            "0.0332323, 0.0323823, 0.0298563, 0.0273347, 0.0238825, 0.0209731, 0.0181164, 0.0155113, 0.0133376, 0.0116067" \
          );
        }
      }
      internal_power () {
        related_pin : "TE_B";
        rise_power (energy_7x10_0) {
          values ( \
            "0.0244493, 0.0245869, 0.0247042, 0.0248097, 0.0249001, 0.0254115, 0.0254325, 0.0252844, 0.025211, 0.0251912", \
            "0.0241013, 0.024256, 0.024448, 0.0245178, 0.0244312, 0.0245347, 0.0245241, 0.0244196, 0.0243453, 0.0243389", \
            "0.0241946, 0.0243091, 0.0244838, 0.0245428, 0.0245285, 0.0244151, 0.0242624, 0.0241968, 0.0241336, 0.0241106", \
            "0.024601, 0.0246221, 0.0246845, 0.0247483, 0.0247494, 0.024723, 0.0244579, 0.0242228, 0.0240415, 0.02399", \
            "0.0256518, 0.0254875, 0.0252879, 0.0252375, 0.0252455, 0.0251962, 0.0251021, 0.0249553, 0.0246203, 0.0246128", \
            "0.0278483, 0.0274196, 0.0267652, 0.0264812, 0.0263137, 0.026274, 0.0261954, 0.0259415, 0.025418, 0.0249823", \
            "0.0313937, 0.03101, 0.0299443, 0.0293141, 0.0288182, 0.0285908, 0.0284534, 0.0284023, 0.027892, 0.0271734" \
          );
        }
        fall_power (energy_7x10_0) {
          values ( \
            "0.0228293, 0.0229729, 0.0231536, 0.0232624, 0.0233618, 0.0238707, 0.0239023, 0.0238999, 0.0239598, 0.024017", \
            "0.0223055, 0.0224942, 0.0227387, 0.0228507, 0.0229191, 0.0231017, 0.0231149, 0.023119, 0.0231824, 0.023249", \
            "0.0222255, 0.022418, 0.0226769, 0.0228037, 0.0228999, 0.022969, 0.0229988, 0.0230136, 0.02307, 0.0231326", \
            "0.0222644, 0.0224534, 0.0227214, 0.022859, 0.022973, 0.0230561, 0.0230694, 0.0232272, 0.0232221, 0.023262", \
            "0.0225183, 0.0227099, 0.0229996, 0.023152, 0.0232873, 0.0233835, 0.0234789, 0.0236308, 0.0237857, 0.0238414", \
            "0.0232308, 0.0234348, 0.0237703, 0.0239502, 0.0241038, 0.024207, 0.024285, 0.0243662, 0.0244573, 0.0245536", \
            "0.0249974, 0.0252302, 0.0256359, 0.0258553, 0.0260414, 0.0261561, 0.0262479, 0.0263316, 0.0264031, 0.0265176" \
          );
        }
      }
    }
  }
  cell (otr_mux2_2) {
    area : 19.9584;
    cell_leakage_power : 264.239;
    leakage_power () {
      when : "!A0&!A1&!S";
      value : 270.467;
    }
    leakage_power () {
      when : "!A0&!A1&S";
      value : 304.891;
    }
    leakage_power () {
      when : "!A0&A1&!S";
      value : 264.288;
    }
    leakage_power () {
      when : "!A0&A1&S";
      value : 266.355;
    }
    leakage_power () {
      when : "A0&!A1&!S";
      value : 231.93;
    }
    leakage_power () {
      when : "A0&!A1&S";
      value : 298.712;
    }
    leakage_power () {
      when : "A0&A1&!S";
      value : 221.422;
    }
    leakage_power () {
      when : "A0&A1&S";
      value : 255.846;
    }
    pin (A0) {
      direction : input;
      capacitance : 0.00272938;
      rise_capacitance : 0.00272832;
      fall_capacitance : 0.00272938;
      max_transition : 2.5074;
    }
    pin (A1) {
      direction : input;
      capacitance : 0.00288232;
      rise_capacitance : 0.00288137;
      fall_capacitance : 0.00288232;
      max_transition : 2.5074;
    }
    pin (S) {
      direction : input;
      capacitance : 0.00570361;
      rise_capacitance : 0.00569567;
      fall_capacitance : 0.00570361;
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
            "0.10375, 0.181921, 0.224698, 0.293374, 0.407302, 0.596271, 0.911831", \
            "0.133946, 0.212232, 0.25449, 0.32253, 0.436608, 0.625929, 0.941294", \
            "0.164874, 0.243002, 0.285289, 0.353257, 0.466814, 0.6561, 0.971492", \
            "0.217358, 0.298959, 0.341547, 0.409729, 0.522054, 0.711282, 1.02668", \
            "0.290735, 0.38157, 0.424517, 0.4939, 0.607468, 0.794345, 1.10841", \
            "0.390276, 0.497196, 0.541384, 0.610324, 0.725443, 0.912311, 1.22308", \
            "0.525611, 0.656759, 0.705932, 0.776429, 0.890351, 1.08012, 1.39043" \
          );
        }
        rise_transition (delay_7x7_1) {
          values ( \
            "0.027865, 0.108527, 0.165448, 0.261894, 0.425908, 0.700423, 1.1574", \
            "0.02786, 0.108335, 0.165432, 0.261837, 0.426018, 0.699498, 1.15751", \
            "0.028233, 0.108644, 0.165658, 0.26202, 0.42623, 0.699953, 1.15612", \
            "0.035529, 0.110754, 0.166561, 0.262525, 0.425776, 0.700187, 1.1568", \
            "0.048229, 0.11831, 0.17211, 0.26593, 0.42752, 0.70037, 1.15747", \
            "0.06721, 0.13391, 0.18256, 0.27238, 0.43154, 0.70236, 1.15825", \
            "0.09585, 0.1658, 0.20697, 0.2881, 0.44097, 0.70681, 1.16087" \
          );
        }
        cell_fall (delay_7x7_1) {
          values ( \
            "0.118717, 0.19568, 0.232638, 0.28876, 0.378984, 0.526899, 0.773508", \
            "0.146147, 0.223383, 0.259886, 0.315171, 0.405264, 0.553973, 0.800664", \
            "0.174888, 0.252137, 0.288863, 0.344246, 0.433091, 0.582377, 0.828723", \
            "0.22461, 0.304498, 0.341571, 0.397414, 0.486398, 0.633162, 0.880458", \
            "0.291102, 0.38008, 0.418801, 0.47645, 0.567537, 0.713544, 0.958958", \
            "0.374991, 0.479491, 0.521065, 0.580315, 0.672948, 0.821585, 1.06328", \
            "0.478283, 0.605693, 0.653866, 0.717685, 0.811881, 0.963104, 1.20746" \
          );
        }
        fall_transition (delay_7x7_1) {
          values ( \
            "0.031126, 0.098167, 0.138342, 0.206336, 0.323876, 0.523801, 0.859072", \
            "0.031133, 0.09818, 0.138252, 0.20634, 0.323355, 0.523053, 0.859475", \
            "0.031287, 0.098231, 0.138073, 0.20642, 0.323567, 0.523772, 0.860081", \
            "0.038095, 0.101305, 0.140459, 0.207289, 0.324679, 0.52346, 0.859718", \
            "0.051347, 0.11252, 0.14954, 0.21453, 0.3285, 0.52529, 0.85819", \
            "0.07116, 0.1327, 0.1657, 0.22609, 0.33744, 0.53079, 0.86277", \
            "0.10067, 0.16811, 0.19722, 0.25067, 0.35413, 0.54163, 0.8694" \
          );
        }
      }
      timing () {
        related_pin : "A1";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_7x7_1) {
          values ( \
            "0.104096, 0.182113, 0.224909, 0.293556, 0.407574, 0.59688, 0.912409", \
            "0.134214, 0.212381, 0.254608, 0.322551, 0.436681, 0.625782, 0.941518", \
            "0.165215, 0.243243, 0.285525, 0.353357, 0.467019, 0.656638, 0.971685", \
            "0.217759, 0.299328, 0.34192, 0.410158, 0.522293, 0.711939, 1.02663", \
            "0.29119, 0.382004, 0.425017, 0.494384, 0.607987, 0.794876, 1.10995", \
            "0.390801, 0.497685, 0.541885, 0.610847, 0.725997, 0.9129, 1.22364", \
            "0.526198, 0.657317, 0.706486, 0.777008, 0.890937, 1.08074, 1.39164" \
          );
        }
        rise_transition (delay_7x7_1) {
          values ( \
            "0.027748, 0.108538, 0.165559, 0.262226, 0.425739, 0.700233, 1.15517", \
            "0.027738, 0.108407, 0.165441, 0.262093, 0.425989, 0.700438, 1.15728", \
            "0.028165, 0.108596, 0.165624, 0.262201, 0.426225, 0.699914, 1.15622", \
            "0.035474, 0.11075, 0.166525, 0.262498, 0.426183, 0.700306, 1.15754", \
            "0.04818, 0.11831, 0.17213, 0.26599, 0.42756, 0.70038, 1.15725", \
            "0.06717, 0.13389, 0.18259, 0.27243, 0.43161, 0.70235, 1.15837", \
            "0.09578, 0.1658, 0.2069, 0.28812, 0.44103, 0.70698, 1.16064" \
          );
        }
        cell_fall (delay_7x7_1) {
          values ( \
            "0.119665, 0.196669, 0.233507, 0.289763, 0.379909, 0.52794, 0.774006", \
            "0.146937, 0.224201, 0.260691, 0.315955, 0.405891, 0.55475, 0.801449", \
            "0.175593, 0.252901, 0.289625, 0.34501, 0.433911, 0.583047, 0.829508", \
            "0.225306, 0.305282, 0.34236, 0.39823, 0.48717, 0.633978, 0.881388", \
            "0.291797, 0.380876, 0.419622, 0.477396, 0.568351, 0.714471, 0.959827", \
            "0.375673, 0.48031, 0.521904, 0.581187, 0.673715, 0.822859, 1.06452", \
            "0.478962, 0.606564, 0.654768, 0.7186, 0.812861, 0.96392, 1.20828" \
          );
        }
        fall_transition (delay_7x7_1) {
          values ( \
            "0.031189, 0.097984, 0.138459, 0.206436, 0.323781, 0.523776, 0.857769", \
            "0.031182, 0.098249, 0.138009, 0.206239, 0.323206, 0.522563, 0.859759", \
            "0.03132, 0.098145, 0.138216, 0.206375, 0.323165, 0.523507, 0.858545", \
            "0.038112, 0.10134, 0.140408, 0.207274, 0.324656, 0.523236, 0.857991", \
            "0.051333, 0.11259, 0.14957, 0.21471, 0.32834, 0.52524, 0.85796", \
            "0.07116, 0.13274, 0.1658, 0.22624, 0.33712, 0.53097, 0.86291", \
            "0.10067, 0.16814, 0.19727, 0.25078, 0.35388, 0.54162, 0.86888" \
          );
        }
      }
      timing () {
        related_pin : "S";
        timing_sense : non_unate;
        timing_type : combinational;
        cell_rise (delay_7x7_1) {
          values ( \
            "0.139788, 0.218088, 0.26075, 0.329478, 0.443274, 0.632186, 0.947926", \
            "0.170676, 0.248993, 0.291073, 0.359531, 0.473382, 0.662879, 0.978152", \
            "0.192192, 0.271061, 0.313378, 0.381094, 0.494636, 0.684239, 0.999227", \
            "0.221744, 0.300638, 0.343324, 0.411323, 0.52369, 0.713105, 1.02836", \
            "0.27881, 0.367843, 0.411183, 0.480718, 0.594355, 0.782985, 1.09861", \
            "0.376384, 0.479064, 0.523698, 0.593385, 0.70878, 0.896976, 1.21122", \
            "0.514151, 0.637764, 0.686337, 0.757534, 0.872663, 1.06271, 1.37562" \
          );
        }
        rise_transition (delay_7x7_1) {
          values ( \
            "0.027869, 0.108585, 0.165546, 0.261809, 0.426037, 0.700245, 1.15539", \
            "0.027869, 0.108481, 0.165466, 0.262165, 0.42602, 0.699953, 1.15537", \
            "0.027897, 0.108334, 0.165614, 0.261832, 0.426071, 0.699979, 1.15683", \
            "0.027981, 0.108536, 0.165262, 0.262051, 0.426198, 0.699077, 1.15735", \
            "0.042892, 0.11689, 0.17114, 0.26507, 0.4272, 0.70075, 1.15742", \
            "0.05921, 0.12994, 0.18061, 0.27156, 0.43148, 0.70168, 1.15765", \
            "0.0838, 0.15542, 0.2004, 0.28489, 0.43986, 0.70683, 1.16129" \
          );
        }
        cell_fall (delay_7x7_1) {
          values ( \
            "0.152881, 0.227489, 0.263349, 0.318992, 0.408679, 0.556968, 0.803174", \
            "0.185029, 0.259437, 0.294829, 0.350131, 0.440147, 0.588307, 0.834891", \
            "0.208261, 0.283114, 0.318628, 0.373571, 0.463379, 0.611631, 0.857769", \
            "0.242176, 0.317127, 0.352631, 0.407474, 0.495975, 0.643449, 0.890165", \
            "0.290489, 0.365669, 0.40199, 0.457347, 0.545666, 0.692619, 0.938849", \
            "0.359025, 0.439585, 0.479411, 0.537729, 0.629594, 0.779157, 1.02379", \
            "0.456886, 0.55141, 0.595797, 0.657538, 0.75129, 0.90212, 1.14655" \
          );
        }
        fall_transition (delay_7x7_1) {
          values ( \
            "0.031179, 0.094465, 0.135269, 0.204575, 0.32288, 0.523184, 0.858082", \
            "0.031189, 0.094516, 0.135211, 0.20427, 0.32286, 0.522803, 0.860178", \
            "0.031187, 0.094539, 0.135253, 0.204333, 0.322791, 0.523723, 0.858626", \
            "0.031142, 0.094417, 0.135602, 0.204759, 0.322822, 0.523649, 0.857729", \
            "0.03128, 0.09454, 0.13556, 0.20395, 0.32179, 0.52291, 0.85936", \
            "0.03179, 0.11918, 0.15607, 0.22005, 0.33355, 0.52833, 0.86094", \
            "0.03385, 0.14531, 0.17874, 0.23807, 0.34724, 0.53934, 0.86646" \
          );
        }
      }
      internal_power () {
        related_pin : "A0";
        rise_power (energy_7x7_1) {
          values ( \
            "0.0090627, 0.00985047, 0.010291, 0.0106002, 0.0104887, 0.0104674, 0.0103077", \
            "0.00889489, 0.00965528, 0.0102054, 0.0104499, 0.0103913, 0.0103557, 0.0102092", \
            "0.00891511, 0.00952502, 0.0100681, 0.01023, 0.0103623, 0.0101563, 0.0101707", \
            "0.0092545, 0.00935792, 0.00962575, 0.0096847, 0.00965278, 0.00992691, 0.00974815", \
            "0.0102244, 0.00984208, 0.010024, 0.0107074, 0.0107826, 0.0107053, 0.0103599", \
            "0.0124476, 0.011136, 0.0111545, 0.0114954, 0.0123895, 0.0116754, 0.0112629", \
            "0.0171232, 0.0143708, 0.01423, 0.0142202, 0.0146879, 0.0152139, 0.0145979" \
          );
        }
        fall_power (energy_7x7_1) {
          values ( \
            "0.0139815, 0.0144654, 0.0147086, 0.0146428, 0.0147851, 0.0147978, 0.0148056", \
            "0.0138029, 0.0142087, 0.0143292, 0.0143468, 0.0144331, 0.0144717, 0.0145103", \
            "0.0138584, 0.0141262, 0.0142722, 0.0143058, 0.014341, 0.0144766, 0.0144711", \
            "0.0143693, 0.0142206, 0.0143698, 0.0144586, 0.0145251, 0.0145388, 0.0146987", \
            "0.0156438, 0.0147395, 0.0148335, 0.0149495, 0.0150301, 0.0150569, 0.0151339", \
            "0.0182474, 0.0161933, 0.0161688, 0.0162177, 0.0163059, 0.0162751, 0.0163419", \
            "0.0233338, 0.0196457, 0.0194153, 0.0193109, 0.019307, 0.0193369, 0.0193652" \
          );
        }
      }
      internal_power () {
        related_pin : "A1";
        rise_power (energy_7x7_1) {
          values ( \
            "0.00870553, 0.00943182, 0.0099491, 0.0102449, 0.0101536, 0.0101261, 0.00997942", \
            "0.00852373, 0.00926643, 0.00981805, 0.0100011, 0.0099771, 0.00995926, 0.00978256", \
            "0.00853785, 0.00912253, 0.00967259, 0.00983895, 0.00997099, 0.00994838, 0.0097705", \
            "0.00887057, 0.00894607, 0.00924014, 0.00927464, 0.00921477, 0.00948143, 0.00919319", \
            "0.00983449, 0.00942348, 0.00962694, 0.0102785, 0.0103664, 0.0102696, 0.0101794", \
            "0.0120525, 0.0107138, 0.0107199, 0.0110611, 0.0119533, 0.0112254, 0.0108114", \
            "0.0167204, 0.0139457, 0.0137993, 0.0137821, 0.014244, 0.0147716, 0.0146842" \
          );
        }
        fall_power (energy_7x7_1) {
          values ( \
            "0.0145444, 0.0150307, 0.0152618, 0.0152013, 0.0153278, 0.0153309, 0.0153476", \
            "0.0143517, 0.0147564, 0.0148679, 0.0148787, 0.0149391, 0.0149958, 0.0150253", \
            "0.0144005, 0.0146635, 0.0148009, 0.0148245, 0.0148452, 0.0149802, 0.0149793", \
            "0.0149075, 0.0147571, 0.0149043, 0.0149837, 0.0150362, 0.0150446, 0.0151623", \
            "0.0161802, 0.0152727, 0.0153652, 0.0154746, 0.0155405, 0.0155636, 0.0156428", \
            "0.0187844, 0.0167259, 0.0167007, 0.0167506, 0.0168205, 0.0167842, 0.016844", \
            "0.0238703, 0.0201784, 0.0199469, 0.0198402, 0.0198324, 0.0198529, 0.0198732" \
          );
        }
      }
      internal_power () {
        related_pin : "S";
        when : "!A0&A1";
        rise_power (energy_7x7_1) {
          values ( \
            "0.00955979, 0.0103527, 0.0105324, 0.0110897, 0.0107525, 0.0107358, 0.0106479", \
            "0.00923831, 0.0100171, 0.0104709, 0.010732, 0.0107056, 0.0106697, 0.0105038", \
            "0.00930527, 0.00989407, 0.0104262, 0.010715, 0.0107222, 0.0107236, 0.0106154", \
            "0.00976057, 0.0100006, 0.0103393, 0.0105178, 0.0105456, 0.0106407, 0.0104604", \
            "0.011139, 0.0109832, 0.0113101, 0.0120195, 0.0121123, 0.0119651, 0.012199", \
            "0.0146276, 0.0137056, 0.0137642, 0.0142703, 0.0158972, 0.0148576, 0.0147688", \
            "0.0224311, 0.0202872, 0.0202073, 0.0202817, 0.0210492, 0.0217081, 0.0218778" \
          );
        }
        fall_power (energy_7x7_1) {
          values ( \
            "0.0204528, 0.0209462, 0.0213871, 0.0211063, 0.0214925, 0.0215016, 0.0214838", \
            "0.0201954, 0.0207079, 0.0208391, 0.0208691, 0.0209915, 0.021039, 0.0210706", \
            "0.020276, 0.0207236, 0.0208686, 0.0208512, 0.0209944, 0.0210485, 0.0210889", \
            "0.0207708, 0.0210023, 0.0211579, 0.0212704, 0.0213689, 0.0214752, 0.0215063", \
            "0.0221961, 0.0219509, 0.0221175, 0.0222247, 0.0222617, 0.0224324, 0.0225222", \
            "0.0257478, 0.0246859, 0.0247716, 0.0249093, 0.0249786, 0.0250369, 0.025212", \
            "0.0336179, 0.0312858, 0.0312395, 0.0312772, 0.0313889, 0.0313956, 0.0314802" \
          );
        }
      }
      internal_power () {
        related_pin : "S";
        when : "A0&!A1";
        rise_power (energy_7x7_1) {
          values ( \
            "0.0177539, 0.0184273, 0.0193223, 0.0191755, 0.0194793, 0.0193908, 0.0192551", \
            "0.0175513, 0.0182519, 0.0188886, 0.0190216, 0.0190735, 0.0190247, 0.0188662", \
            "0.0175975, 0.0184007, 0.0189854, 0.0190694, 0.0191369, 0.0190905, 0.0189573", \
            "0.0178467, 0.0185406, 0.0189054, 0.0190173, 0.0190058, 0.0190135, 0.0188984", \
            "0.0185599, 0.0192753, 0.0199061, 0.0200639, 0.0200875, 0.0199083, 0.019834", \
            "0.0202818, 0.0208701, 0.0214038, 0.0216763, 0.02189, 0.0214482, 0.0211558", \
            "0.0241286, 0.0245135, 0.0250122, 0.0254499, 0.0253152, 0.0255352, 0.0255167" \
          );
        }
        fall_power (energy_7x7_1) {
          values ( \
            "0.0141828, 0.0147246, 0.0144865, 0.0149385, 0.0145916, 0.0146563, 0.0146982", \
            "0.0138669, 0.0144164, 0.0144711, 0.0146075, 0.0145948, 0.0146589, 0.014691", \
            "0.013886, 0.0144497, 0.014544, 0.0146105, 0.0146616, 0.0146968, 0.0147439", \
            "0.0141174, 0.0146984, 0.0148291, 0.0149433, 0.0149613, 0.0150382, 0.0150871", \
            "0.0148115, 0.015377, 0.0155575, 0.0156021, 0.0156726, 0.0157241, 0.0158363", \
            "0.0164818, 0.0169636, 0.0171583, 0.0173111, 0.017361, 0.0174189, 0.0174725", \
            "0.0202841, 0.0206011, 0.020783, 0.0209876, 0.0210609, 0.0211251, 0.0211536" \
          );
        }
      }
      internal_power () {
        related_pin : "S";
        rise_power (energy_7x7_1) {
          values ( \
            "0.0177539, 0.0184273, 0.0193223, 0.0191755, 0.0194793, 0.0193908, 0.0192551", \
            "0.0175513, 0.0182519, 0.0188886, 0.0190216, 0.0190735, 0.0190247, 0.0188662", \
            "0.0175975, 0.0184007, 0.0189854, 0.0190694, 0.0191369, 0.0190905, 0.0189573", \
            "0.0178467, 0.0185406, 0.0189054, 0.0190173, 0.0190058, 0.0190135, 0.0188984", \
            "0.0185599, 0.0192753, 0.0199061, 0.0200639, 0.0200875, 0.0199083, 0.019834", \
            "0.0202818, 0.0208701, 0.0214038, 0.0216763, 0.02189, 0.0214482, 0.0211558", \
            "0.0241286, 0.0245135, 0.0250122, 0.0254499, 0.0253152, 0.0255352, 0.0255167" \
          );
        }
        fall_power (energy_7x7_1) {
          values ( \
            "0.0141828, 0.0147246, 0.0144865, 0.0149385, 0.0145916, 0.0146563, 0.0146982", \
            "0.0138669, 0.0144164, 0.0144711, 0.0146075, 0.0145948, 0.0146589, 0.014691", \
            "0.013886, 0.0144497, 0.014544, 0.0146105, 0.0146616, 0.0146968, 0.0147439", \
            "0.0141174, 0.0146984, 0.0148291, 0.0149433, 0.0149613, 0.0150382, 0.0150871", \
            "0.0148115, 0.015377, 0.0155575, 0.0156021, 0.0156726, 0.0157241, 0.0158363", \
            "0.0164818, 0.0169636, 0.0171583, 0.0173111, 0.017361, 0.0174189, 0.0174725", \
            "0.0202841, 0.0206011, 0.020783, 0.0209876, 0.0210609, 0.0211251, 0.0211536" \
          );
        }
      }
    }
  }
  cell (otr_ebufn_8) {
    area : 54.4320;
    cell_leakage_power : 702.289;
    leakage_power () {
      when : "!A&!TE_B";
      value : 1153.31;
    }
    leakage_power () {
      when : "!A&TE_B";
      value : 299.953;
    }
    leakage_power () {
      when : "A&!TE_B";
      value : 939.64;
    }
    leakage_power () {
      when : "A&TE_B";
      value : 416.253;
    }
    pin (A) {
      direction : input;
      capacitance : 0.00617504;
      rise_capacitance : 0.00617005;
      fall_capacitance : 0.00617504;
      max_transition : 2.5074;
    }
    pin (TE_B) {
      direction : input;
      capacitance : 0.0190046;
      rise_capacitance : 0.0185566;
      fall_capacitance : 0.0190046;
      max_transition : 2.5074;
    }
    pin (Z) {
      direction : output;
      function : "A";
      three_state : "TE_B";
      capacitance : 0.0267002;
      max_capacitance : 2.4;
      min_capacitance : 0.001;
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_7x7_2) {
          values ( \
            "0.0750127, 0.213274, 0.300952, 0.44523, 0.686606, 1.08826, 1.75796", \
            "0.110151, 0.247531, 0.334938, 0.479489, 0.72102, 1.12225, 1.792", \
            "0.142329, 0.278761, 0.36608, 0.510557, 0.751928, 1.15327, 1.82306", \
            "0.190323, 0.328439, 0.416157, 0.559771, 0.800136, 1.20317, 1.87312", \
            "0.256462, 0.399354, 0.486282, 0.630404, 0.870256, 1.27188, 1.94094", \
            "0.343943, 0.49731, 0.582779, 0.725932, 0.966751, 1.36524, 2.03169", \
            "0.456335, 0.629816, 0.714053, 0.854867, 1.09439, 1.49466, 2.15939" \
          );
        }
        rise_transition (delay_7x7_2) {
          values ( \
            "0.026152, 0.203861, 0.325863, 0.527719, 0.865596, 1.42825, 2.36774", \
            "0.02629, 0.203805, 0.325773, 0.527725, 0.865704, 1.42881, 2.3673", \
            "0.029338, 0.20389, 0.32584, 0.527725, 0.865697, 1.42825, 2.36712", \
            "0.037748, 0.204338, 0.325959, 0.527711, 0.865698, 1.42854, 2.36772", \
            "0.051415, 0.20712, 0.32716, 0.52809, 0.86557, 1.42866, 2.36771", \
            "0.07317, 0.21551, 0.33121, 0.53033, 0.86692, 1.42935, 2.36787", \
            "0.10763, 0.23897, 0.34414, 0.53637, 0.87034, 1.43153, 2.36773" \
          );
        }
        cell_fall (delay_7x7_2) {
          values ( \
            "0.0917559, 0.186028, 0.239361, 0.32641, 0.471642, 0.712872, 1.11477", \
            "0.125109, 0.219634, 0.27265, 0.359327, 0.504483, 0.746047, 1.14831", \
            "0.158099, 0.252386, 0.305276, 0.391113, 0.535207, 0.777305, 1.17897", \
            "0.211066, 0.3086, 0.361698, 0.448267, 0.591617, 0.83136, 1.23472", \
            "0.283744, 0.389534, 0.442812, 0.529511, 0.673434, 0.911049, 1.31218", \
            "0.379742, 0.499216, 0.553273, 0.639405, 0.783547, 1.02145, 1.41771", \
            "0.505659, 0.645557, 0.703538, 0.790289, 0.933028, 1.1723, 1.56586" \
          );
        }
        fall_transition (delay_7x7_2) {
          values ( \
            "0.028873, 0.127474, 0.195777, 0.31082, 0.504347, 0.825837, 1.36317", \
            "0.028893, 0.127399, 0.19577, 0.31093, 0.503935, 0.826726, 1.36321", \
            "0.030079, 0.127603, 0.195866, 0.310953, 0.503907, 0.826693, 1.36273", \
            "0.039493, 0.129735, 0.196859, 0.311049, 0.504231, 0.826461, 1.36348", \
            "0.055579, 0.13826, 0.20216, 0.31369, 0.50494, 0.82635, 1.36367", \
            "0.08022, 0.15602, 0.21435, 0.32122, 0.50873, 0.8281, 1.3645", \
            "0.11707, 0.19041, 0.24084, 0.33782, 0.51891, 0.83413, 1.36722" \
          );
        }
      }
      timing () {
        related_pin : "TE_B";
        timing_sense : negative_unate;
        timing_type : three_state_enable;
        cell_rise (delay_7x7_2) {
          values ( \
            "0.0284503, 0.161507, 0.248659, 0.392646, 0.633596, 1.03518, 1.70474", \
            "0.0481449, 0.185981, 0.273202, 0.417269, 0.658365, 1.06006, 1.72942", \
            "0.0571326, 0.209321, 0.296665, 0.440825, 0.681955, 1.08363, 1.75312", \
            "0.0631709, 0.255398, 0.344179, 0.488777, 0.730086, 1.13218, 1.80147", \
            "0.0524488, 0.325881, 0.432843, 0.584082, 0.826612, 1.22905, 1.8992", \
            "-0.00906784, 0.410894, 0.55656, 0.748611, 1.01602, 1.42148, 2.09313", \
            "-0.202094, 0.474297, 0.691612, 0.962431, 1.31384, 1.7893, 2.47644" \
          );
        }
        rise_transition (delay_7x7_2) {
          values ( \
            "0.021908, 0.203709, 0.32581, 0.527703, 0.865534, 1.42855, 2.36786", \
            "0.026785, 0.203479, 0.325884, 0.527711, 0.865635, 1.42901, 2.36743", \
            "0.035094, 0.204921, 0.325856, 0.527693, 0.865565, 1.42858, 2.36712", \
            "0.052762, 0.220333, 0.332704, 0.528245, 0.865334, 1.42899, 2.36681", \
            "0.086766, 0.272885, 0.372433, 0.55023, 0.87006, 1.42835, 2.36784", \
            "0.14929, 0.37882, 0.4838, 0.64601, 0.92931, 1.44897, 2.36692", \
            "0.26359, 0.57116, 0.69331, 0.87088, 1.14438, 1.59715, 2.43616" \
          );
        }
        cell_fall (delay_7x7_2) {
          values ( \
            "0.0839349, 0.176735, 0.230073, 0.317137, 0.462231, 0.703595, 1.10567", \
            "0.117253, 0.209963, 0.263148, 0.350126, 0.495238, 0.736689, 1.13857", \
            "0.147834, 0.241173, 0.294351, 0.381081, 0.526254, 0.76774, 1.16982", \
            "0.192285, 0.290693, 0.344393, 0.431377, 0.576352, 0.817696, 1.22", \
            "0.251429, 0.358757, 0.41328, 0.501712, 0.646851, 0.887643, 1.28949", \
            "0.326934, 0.451099, 0.506811, 0.595367, 0.74236, 0.983569, 1.3854", \
            "0.421587, 0.574835, 0.634441, 0.724475, 0.871719, 1.11624, 1.5158" \
          );
        }
        fall_transition (delay_7x7_2) {
          values ( \
            "0.021654, 0.126995, 0.195835, 0.310788, 0.504263, 0.826667, 1.36317", \
            "0.021733, 0.126933, 0.195898, 0.310556, 0.503925, 0.826697, 1.3622", \
            "0.02294, 0.12702, 0.195951, 0.310716, 0.50397, 0.826191, 1.36392", \
            "0.027216, 0.128842, 0.196844, 0.311191, 0.504213, 0.826462, 1.36358", \
            "0.03563, 0.13267, 0.19982, 0.31307, 0.50514, 0.82606, 1.36367", \
            "0.05006, 0.14146, 0.20483, 0.3158, 0.50682, 0.82771, 1.3649", \
            "0.07357, 0.15999, 0.21882, 0.32431, 0.51077, 0.8301, 1.36456" \
          );
        }
      }
      timing () {
        related_pin : "TE_B";
        timing_sense : positive_unate;
        timing_type : three_state_disable;
        cell_rise (delay_7x7_2) {
          values ( \
            "0.0559095, 0.0559095, 0.0559095, 0.0559095, 0.0559095, 0.0559095, 0.0559095", \
            "0.0904892, 0.0904892, 0.0904892, 0.0904892, 0.0904892, 0.0904892, 0.0904892", \
            "0.11283, 0.11283, 0.11283, 0.11283, 0.11283, 0.11283, 0.11283", \
            "0.143891, 0.143891, 0.143891, 0.143891, 0.143891, 0.143891, 0.143891", \
            "0.189238, 0.189238, 0.189238, 0.189238, 0.189238, 0.189238, 0.189238", \
            "0.247554, 0.247554, 0.247554, 0.247554, 0.247554, 0.247554, 0.247554", \
            "0.317426, 0.317426, 0.317426, 0.317426, 0.317426, 0.317426, 0.317426" \
          );
        }
        rise_transition (delay_7x7_2) {
          values ( \
            "0.0559095, 0.0559095, 0.0559095, 0.0559095, 0.0559095, 0.0559095, 0.0559095", \
            "0.0904892, 0.0904892, 0.0904892, 0.0904892, 0.0904892, 0.0904892, 0.0904892", \
            "0.11283, 0.11283, 0.11283, 0.11283, 0.11283, 0.11283, 0.11283", \
            "0.143891, 0.143891, 0.143891, 0.143891, 0.143891, 0.143891, 0.143891", \
            "0.189238, 0.189238, 0.189238, 0.189238, 0.189238, 0.189238, 0.189238", \
            "0.247554, 0.247554, 0.247554, 0.247554, 0.247554, 0.247554, 0.247554", \
            "0.317426, 0.317426, 0.317426, 0.317426, 0.317426, 0.317426, 0.317426" \
          );
        }
        cell_fall (delay_7x7_2) {
          values ( \
            "0.0155996, 0.0155996, 0.0155996, 0.0155996, 0.0155996, 0.0155996, 0.0155996", \
            "0.0191649, 0.0191649, 0.0191649, 0.0191649, 0.0191649, 0.0191649, 0.0191649", \
            "0.0223612, 0.0223612, 0.0223612, 0.0223612, 0.0223612, 0.0223612, 0.0223612", \
            "0.0294827, 0.0294827, 0.0294827, 0.0294827, 0.0294827, 0.0294827, 0.0294827", \
            "0.0440504, 0.0440504, 0.0440504, 0.0440504, 0.0440504, 0.0440504, 0.0440504", \
            "0.073412, 0.073412, 0.073412, 0.073412, 0.073412, 0.073412, 0.073412", \
            "0.132753, 0.132753, 0.132753, 0.132753, 0.132753, 0.132753, 0.132753" \
          );
        }
        fall_transition (delay_7x7_2) {
          values ( \
            "0.0155996, 0.0155996, 0.0155996, 0.0155996, 0.0155996, 0.0155996, 0.0155996", \
            "0.0191649, 0.0191649, 0.0191649, 0.0191649, 0.0191649, 0.0191649, 0.0191649", \
            "0.0223612, 0.0223612, 0.0223612, 0.0223612, 0.0223612, 0.0223612, 0.0223612", \
            "0.0294827, 0.0294827, 0.0294827, 0.0294827, 0.0294827, 0.0294827, 0.0294827", \
            "0.0440504, 0.0440504, 0.0440504, 0.0440504, 0.0440504, 0.0440504, 0.0440504", \
            "0.073412, 0.073412, 0.073412, 0.073412, 0.073412, 0.073412, 0.073412", \
            "0.132753, 0.132753, 0.132753, 0.132753, 0.132753, 0.132753, 0.132753" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_7x7_2) {
          values ( \
            "0.0326512, 0.0378777, 0.0378755, 0.0385102, 0.038372, 0.0384577, 0.0384406", \
            "0.0322663, 0.036662, 0.0370641, 0.0375621, 0.0379519, 0.0377016, 0.0379365", \
            "0.0324323, 0.0353071, 0.03599, 0.0367111, 0.0370158, 0.0368375, 0.0371324", \
            "0.0334483, 0.0353968, 0.0363774, 0.0369857, 0.0370035, 0.0379773, 0.0382841", \
            "0.0364359, 0.0361812, 0.0368377, 0.0378936, 0.0383351, 0.0390328, 0.0391477", \
            "0.0437461, 0.0394922, 0.039874, 0.0408507, 0.0414902, 0.0414919, 0.0413907", \
            "0.0593106, 0.0483716, 0.0481162, 0.0482709, 0.0496843, 0.049902, 0.0496809" \
          );
        }
        fall_power (energy_7x7_2) {
          values ( \
            "0.0436122, 0.0474452, 0.0481082, 0.0480858, 0.0485441, 0.0486012, 0.0486706", \
            "0.0431524, 0.0466556, 0.0468986, 0.0472057, 0.0475215, 0.04773, 0.047817", \
            "0.0433944, 0.0463512, 0.046889, 0.0473727, 0.0477459, 0.0479653, 0.0479899", \
            "0.0450124, 0.0463763, 0.0471947, 0.048012, 0.0485382, 0.0487889, 0.0489873", \
            "0.0491618, 0.0473263, 0.0480039, 0.0486893, 0.0494877, 0.0497827, 0.0499319", \
            "0.0577417, 0.0507793, 0.0511716, 0.051749, 0.0523815, 0.0531507, 0.0533483", \
            "0.0741012, 0.0597132, 0.0594504, 0.0596098, 0.0600381, 0.0606719, 0.0613704" \
          );
        }
      }
      internal_power () {
        related_pin : "TE_B";
        rise_power (energy_7x7_2) {
          values ( \
            "0.0655183, 0.0651861, 0.0665495, 0.0664006, 0.06632, 0.0662497, 0.0661726", \
            "0.0651285, 0.064658, 0.0648333, 0.0646029, 0.0645319, 0.0644616, 0.0643605", \
            "0.065271, 0.0650755, 0.0647912, 0.0647119, 0.0646278, 0.0645575, 0.0644324", \
            "0.065886, 0.0657736, 0.0657162, 0.0654785, 0.0653715, 0.0654453, 0.0652481", \
            "0.0676488, 0.067404, 0.0673561, 0.0671808, 0.0670271, 0.0669088, 0.0668797", \
            "0.0720534, 0.071147, 0.0711484, 0.0711171, 0.0708062, 0.0707599, 0.0714747", \
            "0.0816149, 0.079688, 0.0795742, 0.0795069, 0.0795643, 0.07917, 0.0796449" \
          );
        }
        fall_power (energy_7x7_2) {
          values ( \
            "0.07084, 0.0706729, 0.0721346, 0.0721383, 0.0721161, 0.072124, 0.072142", \
            "0.0703746, 0.0700946, 0.0701862, 0.0701876, 0.0701823, 0.0701899, 0.0701966", \
            "0.0705135, 0.0703254, 0.0702483, 0.0701487, 0.0701985, 0.0702085, 0.070217", \
            "0.0710972, 0.0710772, 0.0710533, 0.0710068, 0.0709347, 0.0709531, 0.0709887", \
            "0.0726394, 0.0726611, 0.0726366, 0.0724452, 0.0723045, 0.0722728, 0.0722481", \
            "0.0762902, 0.0763066, 0.0763166, 0.0762548, 0.0760801, 0.0760019, 0.0760606", \
            "0.0844506, 0.0845213, 0.0845455, 0.0845384, 0.0844935, 0.0843927, 0.084308" \
          );
        }
      }
    }
  }
}
