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
    area : 27.2160;
    cell_leakage_power : 1141.13;
    leakage_power () {
      when : "!A&!TE_B";
      value : 718.127;
    }
    leakage_power () {
      when : "!A&TE_B";
      value : 312.61;
    }
    leakage_power () {
      when : "A&!TE_B";
      value : 2848.85;
    }
    leakage_power () {
      when : "A&TE_B";
      value : 684.92;
    }
    pin (A) {
      direction : input;
      capacitance : 0.0140253;
      rise_capacitance : 0.0140253;
      fall_capacitance : 0.0140058;
      max_transition : 2.5074;
    }
    pin (TE_B) {
      direction : input;
      capacitance : 0.0109032;
      rise_capacitance : 0.0109032;
      fall_capacitance : 0.0106608;
      max_transition : 2.5074;
    }
    pin (Z) {
      direction : output;
      function : "!A";
      three_state : "TE_B";
      capacitance : 0.00882559;
      max_capacitance : 1.2;
      min_capacitance : 0.001;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_7x10_0) {
          values ( \
            "0.0590557, 0.0701945, 0.108488, 0.158119, 0.256296, 0.385996, 0.600061, 0.957601, 1.5532, 2.5456", \
            "0.0900884, 0.101084, 0.139708, 0.189864, 0.288244, 0.417711, 0.631914, 0.98977, 1.58539, 2.5778", \
            "0.114705, 0.127958, 0.168167, 0.218211, 0.316822, 0.446933, 0.660473, 1.01827, 1.61422, 2.60658", \
            "0.149668, 0.167282, 0.218742, 0.274271, 0.372979, 0.503278, 0.717654, 1.07553, 1.67188, 2.66409", \
            "0.19446, 0.219827, 0.291625, 0.365053, 0.482477, 0.615624, 0.830342, 1.18865, 1.78487, 2.77923", \
            "0.247633, 0.284155, 0.387901, 0.492196, 0.651913, 0.821057, 1.05484, 1.41401, 2.01039, 3.00346", \
            "0.318313, 0.368231, 0.512791, 0.660899, 0.887777, 1.12199, 1.43163, 1.85454, 2.46201, 3.45562" \
          );
        }
        rise_transition (delay_7x10_0) {
          values ( \
            "0.042436, 0.056593, 0.106958, 0.173413, 0.305838, 0.482267, 0.774136, 1.26326, 2.07811, 3.43646", \
            "0.044422, 0.057555, 0.107001, 0.17348, 0.305889, 0.482349, 0.77412, 1.26308, 2.07793, 3.43608", \
            "0.055131, 0.066546, 0.110931, 0.173928, 0.30579, 0.48232, 0.774281, 1.26325, 2.07832, 3.43636", \
            "0.076929, 0.090079, 0.132418, 0.187797, 0.309436, 0.482152, 0.774244, 1.26321, 2.07831, 3.43632", \
            "0.118021, 0.133886, 0.182682, 0.238844, 0.34468, 0.49996, 0.77689, 1.26313, 2.07832, 3.43669", \
            "0.18784, 0.20895, 0.2717, 0.33917, 0.4537, 0.59147, 0.83309, 1.28067, 2.07828, 3.43667", \
            "0.29256, 0.32322, 0.41282, 0.50501, 0.6501, 0.81035, 1.04556, 1.42874, 2.14503, 3.4425" \
          );
        }
        cell_fall (delay_7x10_0) {
          values ( \
            "0.0614042, 0.0716091, 0.103503, 0.141412, 0.211531, 0.300701, 0.445944, 0.687492, 1.08906, 1.75742", \
            "0.0899739, 0.100339, 0.133056, 0.171349, 0.241273, 0.330051, 0.475309, 0.717225, 1.11837, 1.78706", \
            "0.110902, 0.122635, 0.156716, 0.195218, 0.265952, 0.35558, 0.500657, 0.742421, 1.14425, 1.81259", \
            "0.142293, 0.157134, 0.199871, 0.244585, 0.318209, 0.409364, 0.555885, 0.798277, 1.20044, 1.86945", \
            "0.186081, 0.207348, 0.267293, 0.327756, 0.421759, 0.523284, 0.672641, 0.916848, 1.32036, 1.99011", \
            "0.239001, 0.270939, 0.360604, 0.449313, 0.582086, 0.718368, 0.900369, 1.15583, 1.56137, 2.23238", \
            "0.305288, 0.350838, 0.481127, 0.612171, 0.808525, 1.00596, 1.25909, 1.59223, 2.04307, 2.71841" \
          );
        }
        fall_transition (delay_7x10_0) {
          values ( \
            "0.049564, 0.061711, 0.099344, 0.144321, 0.230293, 0.344007, 0.532998, 0.850932, 1.38182, 2.26592", \
            "0.049657, 0.061242, 0.098369, 0.143655, 0.229864, 0.343782, 0.532969, 0.850775, 1.38176, 2.2667", \
            "0.054306, 0.065133, 0.099523, 0.14279, 0.228715, 0.343294, 0.532783, 0.850878, 1.38178, 2.2667", \
            "0.065702, 0.078348, 0.114275, 0.153926, 0.233624, 0.343703, 0.532626, 0.850932, 1.38171, 2.26626", \
            "0.09525, 0.110913, 0.153622, 0.197675, 0.27173, 0.36945, 0.54281, 0.85155, 1.3816, 2.26613", \
            "0.15616, 0.17727, 0.23289, 0.28682, 0.37165, 0.468, 0.6169, 0.89049, 1.38935, 2.26666", \
            "0.25677, 0.28738, 0.36804, 0.44374, 0.55472, 0.67022, 0.83241, 1.07659, 1.50317, 2.30378" \
          );
        }
      }
      timing () {
        related_pin : "TE_B";
        timing_sense : negative_unate;
        timing_type : three_state_enable;
        cell_rise (delay_7x10_0) {
          values ( \
            "0.0349003, 0.0444912, 0.0787446, 0.124568, 0.22089, 0.349949, 0.56366, 0.921401, 1.51709, 2.5094", \
            "0.0609926, 0.0734916, 0.10847, 0.154391, 0.250238, 0.378773, 0.592691, 0.950414, 1.54608, 2.53847", \
            "0.0751943, 0.0929284, 0.13812, 0.184274, 0.279831, 0.408515, 0.621617, 0.979356, 1.57495, 2.56728", \
            "0.0889105, 0.115433, 0.181262, 0.242026, 0.33922, 0.468089, 0.680987, 1.03781, 1.63324, 2.62554", \
            "0.0906541, 0.131571, 0.231461, 0.321233, 0.45197, 0.587609, 0.800133, 1.15671, 1.75085, 2.74286", \
            "0.050348, 0.114982, 0.27062, 0.407831, 0.601617, 0.794983, 1.03849, 1.39479, 1.98852, 2.97865", \
            "-0.108517, -0.002734, 0.246925, 0.462245, 0.758558, 1.04878, 1.40626, 1.8591, 2.46494, 3.45374" \
          );
        }
        rise_transition (delay_7x10_0) {
          values ( \
            "0.025428, 0.038477, 0.086555, 0.155665, 0.292533, 0.472385, 0.769309, 1.26238, 2.07793, 3.43677", \
            "0.037193, 0.046403, 0.087895, 0.155496, 0.292485, 0.472234, 0.76921, 1.26247, 2.07797, 3.43609", \
            "0.051287, 0.063838, 0.099881, 0.159384, 0.292097, 0.472016, 0.768871, 1.26241, 2.07838, 3.43674", \
            "0.077275, 0.093597, 0.136724, 0.186377, 0.301804, 0.471944, 0.767978, 1.262, 2.07831, 3.43638", \
            "0.123108, 0.145895, 0.202757, 0.261387, 0.36053, 0.50405, 0.77328, 1.26142, 2.07834, 3.43607", \
            "0.20538, 0.2379, 0.31672, 0.39283, 0.51435, 0.64264, 0.8614, 1.29119, 2.07793, 3.43637", \
            "0.35942, 0.40582, 0.51636, 0.61803, 0.77998, 0.94437, 1.16595, 1.51206, 2.18099, 3.44531" \
          );
        }
        cell_fall (delay_7x10_0) {
          values ( \
            "0.217377, 0.233126, 0.273259, 0.314115, 0.385519, 0.474817, 0.619289, 0.860352, 1.26168, 1.92998", \
            "0.245871, 0.262444, 0.30371, 0.345261, 0.416507, 0.505102, 0.64957, 0.891358, 1.29333, 1.96155", \
            "0.28055, 0.297304, 0.338806, 0.380506, 0.452005, 0.540833, 0.684877, 0.926934, 1.32868, 1.99641", \
            "0.353692, 0.370466, 0.412071, 0.45391, 0.525635, 0.61488, 0.759405, 1.00031, 1.40081, 2.07007", \
            "0.488894, 0.50797, 0.55275, 0.595518, 0.667476, 0.756555, 0.900612, 1.14041, 1.53846, 2.20461", \
            "0.684884, 0.710592, 0.767882, 0.818179, 0.895421, 0.985708, 1.12932, 1.3686, 1.7687, 2.43169", \
            "0.958428, 0.99398, 1.07163, 1.13568, 1.22562, 1.32146, 1.46615, 1.70406, 2.10194, 2.76728" \
          );
        }
        fall_transition (delay_7x10_0) {
          values ( \
            "0.251038, 0.263746, 0.130449, 0.164281, 0.24042, 0.348605, 0.534438, 0.851003, 1.38139, 2.2657", \
            "0.254574, 0.246616, 0.130462, 0.164282, 0.240413, 0.348631, 0.534257, 0.851013, 1.38173, 2.26661", \
            "0.26147, 0.224095, 0.130412, 0.164302, 0.240332, 0.348669, 0.534265, 0.850879, 1.38173, 2.26559", \
            "0.269592, 0.12571, 0.13061, 0.164374, 0.240348, 0.348604, 0.534394, 0.85086, 1.38158, 2.26659", \
            "0.15641, 0.13211, 0.14066, 0.17093, 0.24364, 0.35012, 0.53491, 0.85114, 1.38133, 2.26594", \
            "0.17876, 0.1698, 0.17786, 0.20266, 0.26567, 0.36376, 0.5411, 0.853, 1.38199, 2.26626", \
            "0.24324, 0.23698, 0.24417, 0.26478, 0.31641, 0.40076, 0.56386, 0.86425, 1.38587, 2.26704" \
          );
        }
      }
      timing () {
        related_pin : "TE_B";
        timing_sense : positive_unate;
        timing_type : three_state_disable;
        cell_rise (delay_7x10_0) {
          values ( \
            "0.0640356, 0.0640356, 0.0640356, 0.0640356, 0.0640356, 0.0640356, 0.0640356, 0.0640356, 0.0640356, 0.0640356", \
            "0.100162, 0.100162, 0.100162, 0.100162, 0.100162, 0.100162, 0.100162, 0.100162, 0.100162, 0.100162", \
            "0.119109, 0.119109, 0.119109, 0.119109, 0.119109, 0.119109, 0.119109, 0.119109, 0.119109, 0.119109", \
            "0.160197, 0.160197, 0.160197, 0.160197, 0.160197, 0.160197, 0.160197, 0.160197, 0.160197, 0.160197", \
            "0.213523, 0.213523, 0.213523, 0.213523, 0.213523, 0.213523, 0.213523, 0.213523, 0.213523, 0.213523", \
            "0.272262, 0.272262, 0.272262, 0.272262, 0.272262, 0.272262, 0.272262, 0.272262, 0.272262, 0.272262", \
            "0.31639, 0.31639, 0.31639, 0.31639, 0.31639, 0.31639, 0.31639, 0.31639, 0.31639, 0.31639" \
          );
        }
        rise_transition (delay_7x10_0) {
          values ( \
            "0.0640356, 0.0640356, 0.0640356, 0.0640356, 0.0640356, 0.0640356, 0.0640356, 0.0640356, 0.0640356, 0.0640356", \
            "0.100162, 0.100162, 0.100162, 0.100162, 0.100162, 0.100162, 0.100162, 0.100162, 0.100162, 0.100162", \
            "0.119109, 0.119109, 0.119109, 0.119109, 0.119109, 0.119109, 0.119109, 0.119109, 0.119109, 0.119109", \
            "0.160197, 0.160197, 0.160197, 0.160197, 0.160197, 0.160197, 0.160197, 0.160197, 0.160197, 0.160197", \
            "0.213523, 0.213523, 0.213523, 0.213523, 0.213523, 0.213523, 0.213523, 0.213523, 0.213523, 0.213523", \
            "0.272262, 0.272262, 0.272262, 0.272262, 0.272262, 0.272262, 0.272262, 0.272262, 0.272262, 0.272262", \
            "0.31639, 0.31639, 0.31639, 0.31639, 0.31639, 0.31639, 0.31639, 0.31639, 0.31639, 0.31639" \
          );
        }
        cell_fall (delay_7x10_0) {
          values ( \
            "0.015517, 0.015517, 0.015517, 0.015517, 0.015517, 0.015517, 0.015517, 0.015517, 0.015517, 0.015517", \
            "0.012259, 0.012259, 0.012259, 0.012259, 0.012259, 0.012259, 0.012259, 0.012259, 0.012259, 0.012259", \
            "0.00981479, 0.00981479, 0.00981479, 0.00981479, 0.00981479, 0.00981479, 0.00981479, 0.00981479, 0.00981479, 0.00981479", \
            "0.00660381, 0.00660381, 0.00660381, 0.00660381, 0.00660381, 0.00660381, 0.00660381, 0.00660381, 0.00660381, 0.00660381", \
            "0.00179498, 0.00179498, 0.00179498, 0.00179498, 0.00179498, 0.00179498, 0.00179498, 0.00179498, 0.00179498, 0.00179498", \
            "-0.00557329, -0.00557329, -0.00557329, -0.00557329, -0.00557329, -0.00557329, -0.00557329, -0.00557329, -0.00557329, -0.00557329", \
            "-0.0168709, -0.0168709, -0.0168709, -0.0168709, -0.0168709, -0.0168709, -0.0168709, -0.0168709, -0.0168709, -0.0168709" \
          );
        }
        fall_transition (delay_7x10_0) {
          values ( \
            "0.015517, 0.015517, 0.015517, 0.015517, 0.015517, 0.015517, 0.015517, 0.015517, 0.015517, 0.015517", \
            "0.012259, 0.012259, 0.012259, 0.012259, 0.012259, 0.012259, 0.012259, 0.012259, 0.012259, 0.012259", \
            "0.00981479, 0.00981479, 0.00981479, 0.00981479, 0.00981479, 0.00981479, 0.00981479, 0.00981479, 0.00981479, 0.00981479", \
            "0.00660381, 0.00660381, 0.00660381, 0.00660381, 0.00660381, 0.00660381, 0.00660381, 0.00660381, 0.00660381, 0.00660381", \
            "0.00179498, 0.00179498, 0.00179498, 0.00179498, 0.00179498, 0.00179498, 0.00179498, 0.00179498, 0.00179498, 0.00179498", \
            "-0.00557329, -0.00557329, -0.00557329, -0.00557329, -0.00557329, -0.00557329, -0.00557329, -0.00557329, -0.00557329, -0.00557329", \
            "-0.0168709, -0.0168709, -0.0168709, -0.0168709, -0.0168709, -0.0168709, -0.0168709, -0.0168709, -0.0168709, -0.0168709" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_7x10_0) {
          values ( \
            "0.0208891, 0.0209556, 0.0210174, 0.021082, 0.0212078, 0.0217745, 0.0213652, 0.0219197, 0.0219548, 0.0219828", \
            "0.0202945, 0.0203533, 0.0205489, 0.0207408, 0.0208931, 0.0210323, 0.0211303, 0.0213571, 0.0214261, 0.0214856", \
            "0.0201414, 0.0201979, 0.0203647, 0.0205566, 0.0208215, 0.0210484, 0.0210025, 0.0212212, 0.0213899, 0.0214312", \
            "0.0199721, 0.0200473, 0.0202372, 0.0204026, 0.0206376, 0.0208733, 0.0210709, 0.0213241, 0.021487, 0.0215168", \
            "0.0202181, 0.0202504, 0.0203531, 0.0204615, 0.0206088, 0.020776, 0.0209486, 0.0211898, 0.0214112, 0.0221525", \
            "0.0220633, 0.0219308, 0.0216389, 0.0214475, 0.0212933, 0.0212263, 0.021198, 0.0212378, 0.0213364, 0.0215123", \
            "0.0280899, 0.0276717, 0.0265608, 0.0256173, 0.0245322, 0.0237667, 0.0231027, 0.0225449, 0.0221439, 0.0218303" \
          );
        }
        fall_power (energy_7x10_0) {
          values ( \
            "0.00559907, 0.00572322, 0.005891, 0.00600168, 0.00609846, 0.0055009, 0.00619843, 0.00557416, 0.00565696, 0.00572502", \
            "0.00497111, 0.00511962, 0.00543273, 0.00564564, 0.00583097, 0.00581944, 0.00604629, 0.00599222, 0.00605556, 0.00611837", \
            "0.00486528, 0.00497898, 0.00525384, 0.00547663, 0.00571323, 0.00578435, 0.00597539, 0.00600927, 0.00610313, 0.00616443", \
            "0.00491205, 0.00498326, 0.00516985, 0.00534762, 0.00557726, 0.00571694, 0.005897, 0.00597502, 0.00608771, 0.00618716", \
            "0.00539422, 0.005407, 0.00544758, 0.00550588, 0.00562057, 0.00572482, 0.00588223, 0.00597803, 0.00609841, 0.00616329", \
            "0.00738227, 0.00726201, 0.00695947, 0.00672588, 0.00649394, 0.00635671, 0.00630136, 0.00627792, 0.00628574, 0.00631607", \
            "0.0134681, 0.0130916, 0.0120631, 0.0111517, 0.0100468, 0.00921093, 0.00846779, 0.00784906, 0.00739496, 0.00707356" \
          );
        }
      }
      internal_power () {
        related_pin : "TE_B";
        rise_power (energy_7x10_0) {
          values ( \
            "0.0196777, 0.01981, 0.0199762, 0.020066, 0.0201758, 0.0206209, 0.0206789, 0.0206608, 0.0205943, 0.0206005", \
            "0.0192985, 0.0194636, 0.0197038, 0.0198104, 0.0198254, 0.0198528, 0.0199819, 0.0199697, 0.0198971, 0.019909", \
            "0.0192332, 0.0193951, 0.0196313, 0.0197522, 0.0198151, 0.0198041, 0.0197375, 0.0197582, 0.0197053, 0.0196926", \
            "0.0192804, 0.019414, 0.0196297, 0.0197422, 0.0198279, 0.0198556, 0.019727, 0.0195101, 0.0194795, 0.0194434", \
            "0.0195806, 0.0196391, 0.0197642, 0.0198572, 0.0199415, 0.0199946, 0.0199782, 0.0197905, 0.0194447, 0.0194311", \
            "0.0204308, 0.0203286, 0.0202326, 0.020234, 0.0202756, 0.0203095, 0.0203138, 0.0202768, 0.0200449, 0.0196548", \
            "0.0222402, 0.0219124, 0.0214235, 0.0212242, 0.0211218, 0.0210992, 0.0210988, 0.0210503, 0.020957, 0.0205235" \
          );
        }
        fall_power (energy_7x10_0) {
          values ( \
            "0.018289, 0.0186477, 0.0188641, 0.0189856, 0.019098, 0.019546, 0.019612, 0.0196423, 0.019676, 0.0197351", \
            "0.0179358, 0.0182594, 0.0185111, 0.0186281, 0.0187198, 0.0188328, 0.0189241, 0.0189732, 0.0190194, 0.0190764", \
            "0.0178494, 0.0181453, 0.018409, 0.0185357, 0.0186415, 0.0187386, 0.0187879, 0.0188342, 0.0188655, 0.0189305", \
            "0.0178185, 0.0180692, 0.0183442, 0.0184818, 0.0186003, 0.0186923, 0.01873, 0.0187162, 0.0187783, 0.0188365", \
            "0.0178828, 0.018082, 0.0183599, 0.0185086, 0.0186416, 0.018737, 0.0188019, 0.0188405, 0.0189552, 0.0189964", \
            "0.0180324, 0.0182259, 0.0185404, 0.0187123, 0.0188633, 0.0189645, 0.0190473, 0.0191291, 0.0192323, 0.0193644", \
            "0.0184914, 0.018702, 0.0190752, 0.0192855, 0.0194693, 0.019585, 0.0196803, 0.0197641, 0.0198391, 0.0199444" \
          );
        }
      }
    }
  }
  cell (otr_mux2_2) {
    area : 19.9584;
    cell_leakage_power : 1296.85;
    leakage_power () {
      when : "!A0&!A1&!S";
      value : 1193.45;
    }
    leakage_power () {
      when : "!A0&!A1&S";
      value : 1488.99;
    }
    leakage_power () {
      when : "!A0&A1&!S";
      value : 1242.48;
    }
    leakage_power () {
      when : "!A0&A1&S";
      value : 1527.6;
    }
    leakage_power () {
      when : "A0&!A1&!S";
      value : 1232.06;
    }
    leakage_power () {
      when : "A0&!A1&S";
      value : 1538.03;
    }
    leakage_power () {
      when : "A0&A1&!S";
      value : 928.318;
    }
    leakage_power () {
      when : "A0&A1&S";
      value : 1223.86;
    }
    pin (A0) {
      direction : input;
      capacitance : 0.00263814;
      rise_capacitance : 0.00263735;
      fall_capacitance : 0.00263814;
      max_transition : 2.5074;
    }
    pin (A1) {
      direction : input;
      capacitance : 0.00279106;
      rise_capacitance : 0.00279042;
      fall_capacitance : 0.00279106;
      max_transition : 2.5074;
    }
    pin (S) {
      direction : input;
      capacitance : 0.00550961;
      rise_capacitance : 0.00550769;
      fall_capacitance : 0.00550961;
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
            "0.168032, 0.290612, 0.357253, 0.465073, 0.644296, 0.940266, 1.43417", \
            "0.198841, 0.321753, 0.387583, 0.49455, 0.67397, 0.969688, 1.46396", \
            "0.23022, 0.353225, 0.419437, 0.526562, 0.704191, 1.00134, 1.49466", \
            "0.294388, 0.417241, 0.483413, 0.590637, 0.767807, 1.06313, 1.55619", \
            "0.398746, 0.530449, 0.596837, 0.704328, 0.883028, 1.17731, 1.66994", \
            "0.543395, 0.695375, 0.762739, 0.870091, 1.04943, 1.34544, 1.83421", \
            "0.739349, 0.926624, 0.997784, 1.10546, 1.28306, 1.58093, 2.07258" \
          );
        }
        rise_transition (delay_7x7_1) {
          values ( \
            "0.045182, 0.168891, 0.256914, 0.406354, 0.659259, 1.08205, 1.7866", \
            "0.045181, 0.168937, 0.25702, 0.406347, 0.65933, 1.08256, 1.7867", \
            "0.045172, 0.168962, 0.257088, 0.406027, 0.65928, 1.08252, 1.78798", \
            "0.046885, 0.169148, 0.257143, 0.406162, 0.658977, 1.08242, 1.78762", \
            "0.0624, 0.17427, 0.25998, 0.40711, 0.65964, 1.08257, 1.78793", \
            "0.08789, 0.19024, 0.27042, 0.41382, 0.66261, 1.08348, 1.78789", \
            "0.12607, 0.22558, 0.29504, 0.42824, 0.67032, 1.08806, 1.79094" \
          );
        }
        cell_fall (delay_7x7_1) {
          values ( \
            "0.184676, 0.309173, 0.369612, 0.462573, 0.613491, 0.862243, 1.27637", \
            "0.212942, 0.337819, 0.397511, 0.489068, 0.639482, 0.88936, 1.30393", \
            "0.242489, 0.367515, 0.427572, 0.51993, 0.669039, 0.918506, 1.333", \
            "0.302938, 0.427633, 0.4879, 0.58057, 0.73032, 0.977377, 1.39214", \
            "0.399907, 0.532522, 0.593637, 0.686859, 0.837336, 1.08445, 1.49628", \
            "0.526592, 0.678613, 0.742551, 0.837685, 0.989949, 1.23964, 1.65005", \
            "0.683011, 0.867878, 0.938281, 1.03695, 1.18969, 1.43955, 1.85557" \
          );
        }
        fall_transition (delay_7x7_1) {
          values ( \
            "0.049424, 0.158062, 0.225077, 0.338745, 0.535229, 0.868225, 1.42802", \
            "0.04943, 0.158081, 0.224874, 0.338966, 0.53528, 0.86868, 1.428", \
            "0.049436, 0.158193, 0.225005, 0.338821, 0.53523, 0.868743, 1.42779", \
            "0.050661, 0.158601, 0.225281, 0.339099, 0.535235, 0.86794, 1.42739", \
            "0.06588, 0.16659, 0.23044, 0.34188, 0.53677, 0.86861, 1.42767", \
            "0.09195, 0.18864, 0.24756, 0.35427, 0.54443, 0.87273, 1.42809", \
            "0.13105, 0.23107, 0.28171, 0.37818, 0.55921, 0.88245, 1.4331" \
          );
        }
      }
      timing () {
        related_pin : "A1";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_7x7_1) {
          values ( \
            "0.168667, 0.291082, 0.357711, 0.46554, 0.644554, 0.940902, 1.43455", \
            "0.199197, 0.321917, 0.387738, 0.494646, 0.673841, 0.969531, 1.46413", \
            "0.230635, 0.353447, 0.41964, 0.526758, 0.704374, 1.00123, 1.49484", \
            "0.294963, 0.417658, 0.483816, 0.591053, 0.768205, 1.06347, 1.55688", \
            "0.399439, 0.531101, 0.597505, 0.704994, 0.883691, 1.17805, 1.67061", \
            "0.544218, 0.69616, 0.763539, 0.870928, 1.05034, 1.34632, 1.8352", \
            "0.740309, 0.927553, 0.998742, 1.10644, 1.28407, 1.58202, 2.07377" \
          );
        }
        rise_transition (delay_7x7_1) {
          values ( \
            "0.044991, 0.168799, 0.256899, 0.406316, 0.658932, 1.08256, 1.78719", \
            "0.044986, 0.168839, 0.25698, 0.406325, 0.659268, 1.08222, 1.78707", \
            "0.044988, 0.168868, 0.257049, 0.406006, 0.659316, 1.08251, 1.78797", \
            "0.046786, 0.169074, 0.257115, 0.406128, 0.659092, 1.08258, 1.78804", \
            "0.06233, 0.17428, 0.26, 0.40716, 0.65964, 1.08258, 1.78751", \
            "0.08781, 0.19022, 0.27051, 0.41398, 0.66286, 1.08354, 1.78802", \
            "0.126, 0.2256, 0.29502, 0.42827, 0.67031, 1.08822, 1.79108" \
          );
        }
        cell_fall (delay_7x7_1) {
          values ( \
            "0.186234, 0.310741, 0.371153, 0.464057, 0.614983, 0.863619, 1.278", \
            "0.214364, 0.339252, 0.398961, 0.490498, 0.641036, 0.891055, 1.30543", \
            "0.243765, 0.36884, 0.428916, 0.521248, 0.670385, 0.919968, 1.33437", \
            "0.304068, 0.428873, 0.489159, 0.581843, 0.731593, 0.978794, 1.39334", \
            "0.401053, 0.533825, 0.594971, 0.688214, 0.838689, 1.08576, 1.49754", \
            "0.527755, 0.679955, 0.743928, 0.839118, 0.991483, 1.24106, 1.65182", \
            "0.684225, 0.86932, 0.939748, 1.03846, 1.19124, 1.44107, 1.85748" \
          );
        }
        fall_transition (delay_7x7_1) {
          values ( \
            "0.049518, 0.158117, 0.225102, 0.338969, 0.535122, 0.868739, 1.42722", \
            "0.049518, 0.158145, 0.224902, 0.338857, 0.535019, 0.868149, 1.4278", \
            "0.049528, 0.158236, 0.224979, 0.338902, 0.535042, 0.868462, 1.42767", \
            "0.050672, 0.15869, 0.225265, 0.339128, 0.535322, 0.86844, 1.42684", \
            "0.06588, 0.1666, 0.23042, 0.3419, 0.53661, 0.86842, 1.42775", \
            "0.09195, 0.18875, 0.24768, 0.35452, 0.54409, 0.8729, 1.42804", \
            "0.13103, 0.23117, 0.28175, 0.37827, 0.55927, 0.88271, 1.43324" \
          );
        }
      }
      timing () {
        related_pin : "S";
        timing_sense : non_unate;
        timing_type : combinational;
        cell_rise (delay_7x7_1) {
          values ( \
            "0.225367, 0.348303, 0.414583, 0.522446, 0.701214, 0.997446, 1.49111", \
            "0.259754, 0.383004, 0.448783, 0.555873, 0.734987, 1.03134, 1.52503", \
            "0.29004, 0.413363, 0.479407, 0.58636, 0.763449, 1.06078, 1.55412", \
            "0.334586, 0.458338, 0.524933, 0.63216, 0.809231, 1.10413, 1.59888", \
            "0.39504, 0.521447, 0.588056, 0.695686, 0.874705, 1.1707, 1.66298", \
            "0.535272, 0.682128, 0.750037, 0.85793, 1.03732, 1.3338, 1.8269", \
            "0.737269, 0.913836, 0.985293, 1.09417, 1.27276, 1.5711, 2.06378" \
          );
        }
        rise_transition (delay_7x7_1) {
          values ( \
            "0.045165, 0.168839, 0.257061, 0.406241, 0.659164, 1.08212, 1.78704", \
            "0.045181, 0.168897, 0.257115, 0.406311, 0.659299, 1.08221, 1.78785", \
            "0.045184, 0.168894, 0.257039, 0.406227, 0.659274, 1.08215, 1.78787", \
            "0.045259, 0.168862, 0.25702, 0.40616, 0.659325, 1.0818, 1.78785", \
            "0.0454, 0.17348, 0.25955, 0.40745, 0.65964, 1.08195, 1.78762", \
            "0.07723, 0.18671, 0.26895, 0.41299, 0.66227, 1.08362, 1.78783", \
            "0.11055, 0.21524, 0.28945, 0.42605, 0.66942, 1.08779, 1.79067" \
          );
        }
        cell_fall (delay_7x7_1) {
          values ( \
            "0.240528, 0.360488, 0.419363, 0.511394, 0.662313, 0.911325, 1.3257", \
            "0.275662, 0.395853, 0.454052, 0.545643, 0.696877, 0.946195, 1.36057", \
            "0.307597, 0.427837, 0.486264, 0.577321, 0.72745, 0.97735, 1.39143", \
            "0.356362, 0.477089, 0.535821, 0.627524, 0.777005, 1.02493, 1.44046", \
            "0.426946, 0.547379, 0.606495, 0.698519, 0.848343, 1.09457, 1.50579", \
            "0.526646, 0.647262, 0.706452, 0.799185, 0.950102, 1.19848, 1.61198", \
            "0.667581, 0.811458, 0.878357, 0.975467, 1.12819, 1.37842, 1.79476" \
          );
        }
        fall_transition (delay_7x7_1) {
          values ( \
            "0.049513, 0.152768, 0.220973, 0.336454, 0.534439, 0.868747, 1.42831", \
            "0.049518, 0.152706, 0.220935, 0.336481, 0.53447, 0.868822, 1.42839", \
            "0.049516, 0.152697, 0.221066, 0.336406, 0.534487, 0.86882, 1.42871", \
            "0.049537, 0.152799, 0.221022, 0.336518, 0.53452, 0.86826, 1.42869", \
            "0.04953, 0.15257, 0.22092, 0.33641, 0.53454, 0.86913, 1.42874", \
            "0.04988, 0.15284, 0.22096, 0.33632, 0.5339, 0.87142, 1.42967", \
            "0.05145, 0.20506, 0.26299, 0.3667, 0.55357, 0.87947, 1.43371" \
          );
        }
      }
      internal_power () {
        related_pin : "A0";
        rise_power (energy_7x7_1) {
          values ( \
            "0.00726899, 0.00788569, 0.00798971, 0.00860071, 0.00880857, 0.0086764, 0.00875915", \
            "0.00716075, 0.0077457, 0.00792117, 0.00847069, 0.00874453, 0.00870747, 0.00876002", \
            "0.0071056, 0.00766231, 0.00790123, 0.0083655, 0.00856601, 0.00868022, 0.00860106", \
            "0.00712353, 0.00754853, 0.00776796, 0.00821667, 0.00826728, 0.0082272, 0.00837276", \
            "0.00739835, 0.0075721, 0.00769146, 0.00795594, 0.00814624, 0.0082241, 0.00821644", \
            "0.00819609, 0.00797145, 0.00807096, 0.00821879, 0.00877044, 0.00904311, 0.00892985", \
            "0.0100431, 0.00912356, 0.00913977, 0.00920732, 0.00945425, 0.0104339, 0.0102898" \
          );
        }
        fall_power (energy_7x7_1) {
          values ( \
            "0.0109962, 0.0115022, 0.0117098, 0.0116841, 0.0117844, 0.0117738, 0.0117815", \
            "0.0108776, 0.0113644, 0.0114746, 0.0114642, 0.0115193, 0.0115362, 0.011555", \
            "0.010835, 0.0112672, 0.0113836, 0.0114163, 0.0113968, 0.0114538, 0.0114628", \
            "0.0108945, 0.0111856, 0.0113193, 0.0114033, 0.0114111, 0.0113897, 0.0114585", \
            "0.0112851, 0.0112476, 0.011364, 0.0114834, 0.0115723, 0.0115742, 0.0115995", \
            "0.0122551, 0.0116712, 0.0117364, 0.0118277, 0.0119353, 0.011962, 0.0120082", \
            "0.0143037, 0.0128751, 0.0128454, 0.0128723, 0.0129385, 0.0130227, 0.0130031" \
          );
        }
      }
      internal_power () {
        related_pin : "A1";
        rise_power (energy_7x7_1) {
          values ( \
            "0.00700085, 0.00757237, 0.00768018, 0.00823542, 0.00839322, 0.00849027, 0.00841087", \
            "0.00688364, 0.00743643, 0.00760715, 0.00812707, 0.0083843, 0.00829671, 0.00839121", \
            "0.00682397, 0.0073464, 0.00758131, 0.0080468, 0.00823065, 0.00829646, 0.00825491", \
            "0.00683682, 0.00722695, 0.00744153, 0.00789058, 0.00793738, 0.00788556, 0.00803414", \
            "0.00710563, 0.00724441, 0.0073454, 0.00761279, 0.0077959, 0.00789216, 0.00786262", \
            "0.00789656, 0.00764039, 0.00773263, 0.00787276, 0.00842127, 0.00867545, 0.00858773", \
            "0.009735, 0.00878973, 0.00879895, 0.00885852, 0.00909976, 0.0100736, 0.00992351" \
          );
        }
        fall_power (energy_7x7_1) {
          values ( \
            "0.0114358, 0.0119466, 0.0121503, 0.0121281, 0.0122165, 0.012192, 0.0122039", \
            "0.0113093, 0.0117972, 0.011906, 0.0118916, 0.011939, 0.0119567, 0.0119675", \
            "0.0112624, 0.0116953, 0.0118116, 0.0118416, 0.0118097, 0.0118662, 0.0118696", \
            "0.0113173, 0.0116053, 0.0117332, 0.0118099, 0.0118174, 0.0117851, 0.0118481", \
            "0.0117049, 0.0116665, 0.0117825, 0.0119042, 0.0119829, 0.0119756, 0.0119972", \
            "0.0126732, 0.0120879, 0.0121527, 0.0122435, 0.0123438, 0.0123584, 0.0123987", \
            "0.0147217, 0.0132908, 0.0132606, 0.0132873, 0.0133541, 0.0134314, 0.0133969" \
          );
        }
      }
      internal_power () {
        related_pin : "S";
        when : "!A0&A1";
        rise_power (energy_7x7_1) {
          values ( \
            "0.00781409, 0.00840494, 0.00835829, 0.0090887, 0.00905209, 0.00906489, 0.00903841", \
            "0.00751361, 0.00803182, 0.00821894, 0.00874598, 0.00890708, 0.00898149, 0.00900471", \
            "0.00745235, 0.00803487, 0.00823285, 0.00872835, 0.00891111, 0.00904604, 0.00899368", \
            "0.0075067, 0.00795652, 0.00813602, 0.00864231, 0.00868804, 0.00873341, 0.00875887", \
            "0.00787991, 0.00813315, 0.0082621, 0.00862356, 0.00883697, 0.00896784, 0.00890052", \
            "0.00900873, 0.00894891, 0.0090603, 0.00925564, 0.00990485, 0.010224, 0.0105046", \
            "0.0118575, 0.0112321, 0.0112717, 0.0113601, 0.0117047, 0.0128357, 0.0128619" \
          );
        }
        fall_power (energy_7x7_1) {
          values ( \
            "0.0162035, 0.0167039, 0.0170733, 0.0169007, 0.0171311, 0.0171123, 0.0171253", \
            "0.0159406, 0.0164433, 0.0165539, 0.0165882, 0.0166351, 0.0166624, 0.0166957", \
            "0.0158879, 0.0164636, 0.016584, 0.0165868, 0.0166149, 0.0166771, 0.0167087", \
            "0.0159437, 0.0164095, 0.0165484, 0.016595, 0.0165852, 0.0166462, 0.0166852", \
            "0.0163096, 0.0165806, 0.0167349, 0.0168444, 0.0169286, 0.0169828, 0.0170411", \
            "0.0174061, 0.0173201, 0.0174425, 0.017574, 0.0176834, 0.0176849, 0.0177874", \
            "0.0202081, 0.019508, 0.0195654, 0.0196605, 0.0197862, 0.0198695, 0.0198781" \
          );
        }
      }
      internal_power () {
        related_pin : "S";
        when : "A0&!A1";
        rise_power (energy_7x7_1) {
          values ( \
            "0.0141904, 0.0147463, 0.0151923, 0.0153897, 0.0158676, 0.0158499, 0.0158366", \
            "0.0139835, 0.0145563, 0.014765, 0.0151829, 0.0154903, 0.0154674, 0.0154314", \
            "0.0139376, 0.0145325, 0.0147371, 0.0151501, 0.0153647, 0.0153786, 0.0153696", \
            "0.0139603, 0.0145915, 0.0148427, 0.0152616, 0.0154527, 0.0154224, 0.0154632", \
            "0.0141522, 0.0147211, 0.0149333, 0.015326, 0.0154775, 0.0155413, 0.0154278", \
            "0.0147209, 0.015246, 0.0154931, 0.0159798, 0.0161794, 0.0162091, 0.0161833", \
            "0.0161074, 0.0165415, 0.0167431, 0.017165, 0.0175166, 0.0177197, 0.0173499" \
          );
        }
        fall_power (energy_7x7_1) {
          values ( \
            "0.0112895, 0.0118538, 0.0116562, 0.0120419, 0.0117554, 0.0117984, 0.0118178", \
            "0.0110147, 0.011587, 0.0116205, 0.0117812, 0.0117476, 0.0117712, 0.0117962", \
            "0.0109572, 0.0115381, 0.0116172, 0.0117227, 0.0116958, 0.0117432, 0.0117654", \
            "0.0109838, 0.0115732, 0.0116585, 0.011761, 0.0116851, 0.0117125, 0.0118032", \
            "0.0111972, 0.0117747, 0.0118989, 0.0120162, 0.0120637, 0.01205, 0.0120535", \
            "0.0117947, 0.0123241, 0.0124629, 0.0125894, 0.0125841, 0.0126211, 0.0126127", \
            "0.0132023, 0.0136431, 0.013786, 0.0139133, 0.0140251, 0.0140222, 0.0140523" \
          );
        }
      }
      internal_power () {
        related_pin : "S";
        rise_power (energy_7x7_1) {
          values ( \
            "0.0141904, 0.0147463, 0.0151923, 0.0153897, 0.0158676, 0.0158499, 0.0158366", \
            "0.0139835, 0.0145563, 0.014765, 0.0151829, 0.0154903, 0.0154674, 0.0154314", \
            "0.0139376, 0.0145325, 0.0147371, 0.0151501, 0.0153647, 0.0153786, 0.0153696", \
            "0.0139603, 0.0145915, 0.0148427, 0.0152616, 0.0154527, 0.0154224, 0.0154632", \
            "0.0141522, 0.0147211, 0.0149333, 0.015326, 0.0154775, 0.0155413, 0.0154278", \
            "0.0147209, 0.015246, 0.0154931, 0.0159798, 0.0161794, 0.0162091, 0.0161833", \
            "0.0161074, 0.0165415, 0.0167431, 0.017165, 0.0175166, 0.0177197, 0.0173499" \
          );
        }
        fall_power (energy_7x7_1) {
          values ( \
            "0.0112895, 0.0118538, 0.0116562, 0.0120419, 0.0117554, 0.0117984, 0.0118178", \
            "0.0110147, 0.011587, 0.0116205, 0.0117812, 0.0117476, 0.0117712, 0.0117962", \
            "0.0109572, 0.0115381, 0.0116172, 0.0117227, 0.0116958, 0.0117432, 0.0117654", \
            "0.0109838, 0.0115732, 0.0116585, 0.011761, 0.0116851, 0.0117125, 0.0118032", \
            "0.0111972, 0.0117747, 0.0118989, 0.0120162, 0.0120637, 0.01205, 0.0120535", \
            "0.0117947, 0.0123241, 0.0124629, 0.0125894, 0.0125841, 0.0126211, 0.0126127", \
            "0.0132023, 0.0136431, 0.013786, 0.0139133, 0.0140251, 0.0140222, 0.0140523" \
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
            "0.117146, 0.334048, 0.472408, 0.699945, 1.08075, 1.71461, 2.77102", \
            "0.153156, 0.369529, 0.508188, 0.735826, 1.11643, 1.75032, 2.8066", \
            "0.189157, 0.404973, 0.543167, 0.770061, 1.15146, 1.78457, 2.84096", \
            "0.25439, 0.469258, 0.607506, 0.834735, 1.21503, 1.84991, 2.90533", \
            "0.349303, 0.568001, 0.70571, 0.933569, 1.31327, 1.94636, 3.00227", \
            "0.478305, 0.709028, 0.845298, 1.07187, 1.4527, 2.08405, 3.13719", \
            "0.647123, 0.904127, 1.03759, 1.26166, 1.63999, 2.27364, 3.3249" \
          );
        }
        rise_transition (delay_7x7_2) {
          values ( \
            "0.041163, 0.31659, 0.505907, 0.818959, 1.34292, 2.21683, 3.67313", \
            "0.041174, 0.316647, 0.505822, 0.818909, 1.34316, 2.21684, 3.67261", \
            "0.04147, 0.31664, 0.50591, 0.818943, 1.34316, 2.21671, 3.67248", \
            "0.04874, 0.316662, 0.505891, 0.81895, 1.34318, 2.21676, 3.67306", \
            "0.06614, 0.31799, 0.50614, 0.81895, 1.34316, 2.21655, 3.67257", \
            "0.09461, 0.32497, 0.5094, 0.82035, 1.34354, 2.21686, 3.67313", \
            "0.13947, 0.34662, 0.51997, 0.82576, 1.34659, 2.21831, 3.67357" \
          );
        }
        cell_fall (delay_7x7_2) {
          values ( \
            "0.139727, 0.291965, 0.380263, 0.524718, 0.765755, 1.16687, 1.83508", \
            "0.174408, 0.327038, 0.414446, 0.558769, 0.799487, 1.20072, 1.86888", \
            "0.209641, 0.362472, 0.450474, 0.594698, 0.834317, 1.23643, 1.90397", \
            "0.278035, 0.43057, 0.518498, 0.66227, 0.901027, 1.30014, 1.96896", \
            "0.382116, 0.542383, 0.629946, 0.774037, 1.01485, 1.41172, 2.0781", \
            "0.523454, 0.700795, 0.788282, 0.931393, 1.1713, 1.57046, 2.23075", \
            "0.708543, 0.915109, 1.00442, 1.14609, 1.38401, 1.78317, 2.44456" \
          );
        }
        fall_transition (delay_7x7_2) {
          values ( \
            "0.045528, 0.207487, 0.320941, 0.510467, 0.828941, 1.35965, 2.24387", \
            "0.045537, 0.207532, 0.320917, 0.51042, 0.828933, 1.35939, 2.24339", \
            "0.0456, 0.20751, 0.320945, 0.510441, 0.828788, 1.35952, 2.24411", \
            "0.049878, 0.207816, 0.320966, 0.510464, 0.828743, 1.35914, 2.24402", \
            "0.06914, 0.21279, 0.32303, 0.51089, 0.82883, 1.35917, 2.24427", \
            "0.10096, 0.23002, 0.33353, 0.51591, 0.83061, 1.36019, 2.24396", \
            "0.15002, 0.2675, 0.35868, 0.53089, 0.83882, 1.36408, 2.24616" \
          );
        }
      }
      timing () {
        related_pin : "TE_B";
        timing_sense : negative_unate;
        timing_type : three_state_enable;
        cell_rise (delay_7x7_2) {
          values ( \
            "0.0415275, 0.250965, 0.388373, 0.615536, 0.995801, 1.62948, 2.6856", \
            "0.0690833, 0.279673, 0.416883, 0.644216, 1.02452, 1.65816, 2.71426", \
            "0.0858466, 0.305276, 0.442894, 0.670017, 1.05026, 1.68407, 2.74021", \
            "0.106193, 0.356725, 0.494963, 0.722355, 1.10251, 1.73661, 2.79287", \
            "0.120742, 0.455601, 0.599005, 0.827608, 1.20865, 1.84276, 2.89907", \
            "0.101639, 0.600952, 0.784333, 1.03555, 1.41906, 2.0546, 3.11219", \
            "-0.0216149, 0.776167, 1.0381, 1.37305, 1.82519, 2.47473, 3.53483" \
          );
        }
        rise_transition (delay_7x7_2) {
          values ( \
            "0.034862, 0.316378, 0.505913, 0.818951, 1.34294, 2.2169, 3.67311", \
            "0.035815, 0.316286, 0.505934, 0.818926, 1.34316, 2.21674, 3.67276", \
            "0.043775, 0.316093, 0.505925, 0.818916, 1.34313, 2.2169, 3.67314", \
            "0.061168, 0.320888, 0.505905, 0.818825, 1.34317, 2.21655, 3.67294", \
            "0.097616, 0.35759, 0.52545, 0.82246, 1.34312, 2.2169, 3.67279", \
            "0.16752, 0.4686, 0.6187, 0.87982, 1.36127, 2.21683, 3.67308", \
            "0.29935, 0.68318, 0.84707, 1.09596, 1.50908, 2.28267, 3.67831" \
          );
        }
        cell_fall (delay_7x7_2) {
          values ( \
            "0.130733, 0.280801, 0.36917, 0.513755, 0.754747, 1.15589, 1.82423", \
            "0.164877, 0.315237, 0.403068, 0.547464, 0.788591, 1.18975, 1.85799", \
            "0.200121, 0.350645, 0.43852, 0.582532, 0.823607, 1.22478, 1.89314", \
            "0.262814, 0.415311, 0.503346, 0.647332, 0.887528, 1.28892, 1.95734", \
            "0.352117, 0.513952, 0.602954, 0.747908, 0.988825, 1.3891, 2.05722", \
            "0.469414, 0.649844, 0.73971, 0.885381, 1.12842, 1.52942, 2.19476", \
            "0.616934, 0.832652, 0.925444, 1.07153, 1.31381, 1.71856, 2.3865" \
          );
        }
        fall_transition (delay_7x7_2) {
          values ( \
            "0.034855, 0.207048, 0.32083, 0.510522, 0.828738, 1.3594, 2.24421", \
            "0.034887, 0.206991, 0.320759, 0.51028, 0.828874, 1.35967, 2.24361", \
            "0.034974, 0.207037, 0.320888, 0.510448, 0.828533, 1.3593, 2.24426", \
            "0.037794, 0.20731, 0.320882, 0.510283, 0.8289, 1.35963, 2.24383", \
            "0.04639, 0.21076, 0.3229, 0.5112, 0.82883, 1.35917, 2.24383", \
            "0.06365, 0.21856, 0.3278, 0.51425, 0.8307, 1.36022, 2.24329", \
            "0.0933, 0.23739, 0.33939, 0.51974, 0.83323, 1.36243, 2.24531" \
          );
        }
      }
      timing () {
        related_pin : "TE_B";
        timing_sense : positive_unate;
        timing_type : three_state_disable;
        cell_rise (delay_7x7_2) {
          values ( \
            "0.0855848, 0.0855848, 0.0855848, 0.0855848, 0.0855848, 0.0855848, 0.0855848", \
            "0.121155, 0.121155, 0.121155, 0.121155, 0.121155, 0.121155, 0.121155", \
            "0.15629, 0.15629, 0.15629, 0.15629, 0.15629, 0.15629, 0.15629", \
            "0.197348, 0.197348, 0.197348, 0.197348, 0.197348, 0.197348, 0.197348", \
            "0.259308, 0.259308, 0.259308, 0.259308, 0.259308, 0.259308, 0.259308", \
            "0.345556, 0.345556, 0.345556, 0.345556, 0.345556, 0.345556, 0.345556", \
            "0.453254, 0.453254, 0.453254, 0.453254, 0.453254, 0.453254, 0.453254" \
          );
        }
        rise_transition (delay_7x7_2) {
          values ( \
            "0.0855848, 0.0855848, 0.0855848, 0.0855848, 0.0855848, 0.0855848, 0.0855848", \
            "0.121155, 0.121155, 0.121155, 0.121155, 0.121155, 0.121155, 0.121155", \
            "0.15629, 0.15629, 0.15629, 0.15629, 0.15629, 0.15629, 0.15629", \
            "0.197348, 0.197348, 0.197348, 0.197348, 0.197348, 0.197348, 0.197348", \
            "0.259308, 0.259308, 0.259308, 0.259308, 0.259308, 0.259308, 0.259308", \
            "0.345556, 0.345556, 0.345556, 0.345556, 0.345556, 0.345556, 0.345556", \
            "0.453254, 0.453254, 0.453254, 0.453254, 0.453254, 0.453254, 0.453254" \
          );
        }
        cell_fall (delay_7x7_2) {
          values ( \
            "0.0210044, 0.0210044, 0.0210044, 0.0210044, 0.0210044, 0.0210044, 0.0210044", \
            "0.0270719, 0.0270719, 0.0270719, 0.0270719, 0.0270719, 0.0270719, 0.0270719", \
            "0.0266997, 0.0266997, 0.0266997, 0.0266997, 0.0266997, 0.0266997, 0.0266997", \
            "0.0284685, 0.0284685, 0.0284685, 0.0284685, 0.0284685, 0.0284685, 0.0284685", \
            "0.0330149, 0.0330149, 0.0330149, 0.0330149, 0.0330149, 0.0330149, 0.0330149", \
            "0.0425469, 0.0425469, 0.0425469, 0.0425469, 0.0425469, 0.0425469, 0.0425469", \
            "0.0620272, 0.0620272, 0.0620272, 0.0620272, 0.0620272, 0.0620272, 0.0620272" \
          );
        }
        fall_transition (delay_7x7_2) {
          values ( \
            "0.0210044, 0.0210044, 0.0210044, 0.0210044, 0.0210044, 0.0210044, 0.0210044", \
            "0.0270719, 0.0270719, 0.0270719, 0.0270719, 0.0270719, 0.0270719, 0.0270719", \
            "0.0266997, 0.0266997, 0.0266997, 0.0266997, 0.0266997, 0.0266997, 0.0266997", \
            "0.0284685, 0.0284685, 0.0284685, 0.0284685, 0.0284685, 0.0284685, 0.0284685", \
            "0.0330149, 0.0330149, 0.0330149, 0.0330149, 0.0330149, 0.0330149, 0.0330149", \
            "0.0425469, 0.0425469, 0.0425469, 0.0425469, 0.0425469, 0.0425469, 0.0425469", \
            "0.0620272, 0.0620272, 0.0620272, 0.0620272, 0.0620272, 0.0620272, 0.0620272" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_7x7_2) {
          values ( \
            "0.0261538, 0.0299251, 0.0302626, 0.0306341, 0.0305044, 0.0306457, 0.030676", \
            "0.0258816, 0.0294291, 0.0302072, 0.0303746, 0.0304339, 0.030559, 0.0306001", \
            "0.0257248, 0.0289255, 0.0294866, 0.0295902, 0.0300794, 0.0299863, 0.0300598", \
            "0.0258391, 0.0281861, 0.0286123, 0.0289848, 0.0293768, 0.0298021, 0.0296056", \
            "0.0267117, 0.0280532, 0.0286704, 0.0295776, 0.0297438, 0.0300169, 0.0301011", \
            "0.0293041, 0.0288434, 0.0293235, 0.0299067, 0.0311929, 0.0309324, 0.0308223", \
            "0.035597, 0.0318323, 0.0320338, 0.0324398, 0.0330078, 0.0341891, 0.0336038" \
          );
        }
        fall_power (energy_7x7_2) {
          values ( \
            "0.0345477, 0.0376747, 0.0382174, 0.0381649, 0.0385555, 0.03858, 0.0385799", \
            "0.0342109, 0.0372657, 0.0375104, 0.0375317, 0.0377553, 0.0378495, 0.0379136", \
            "0.0340586, 0.0369637, 0.0373109, 0.0372726, 0.0373815, 0.037655, 0.0376562", \
            "0.0342664, 0.0365949, 0.0371244, 0.0374905, 0.0376794, 0.0378317, 0.0380183", \
            "0.035533, 0.0364897, 0.037084, 0.0376145, 0.0381688, 0.0386291, 0.0385696", \
            "0.0388144, 0.0372799, 0.0377728, 0.0382943, 0.0387823, 0.0393711, 0.0395802", \
            "0.045776, 0.0401946, 0.0403886, 0.0407611, 0.0412076, 0.0416402, 0.0420615" \
          );
        }
      }
      internal_power () {
        related_pin : "TE_B";
        rise_power (energy_7x7_2) {
          values ( \
            "0.0515228, 0.0513102, 0.0525128, 0.0523637, 0.0522772, 0.0522349, 0.0522112", \
            "0.0510768, 0.0508627, 0.0508946, 0.0507834, 0.0506753, 0.0506362, 0.0506017", \
            "0.0510026, 0.0508894, 0.0508879, 0.0506459, 0.0505238, 0.0504847, 0.0504502", \
            "0.051098, 0.0510843, 0.0511, 0.05083, 0.0506085, 0.0506893, 0.050644", \
            "0.0515773, 0.0515259, 0.0515427, 0.0514206, 0.0512099, 0.0511741, 0.0511719", \
            "0.0529814, 0.0527806, 0.0527736, 0.0527347, 0.0526233, 0.0524244, 0.0525195", \
            "0.0565473, 0.0558137, 0.0557884, 0.0557592, 0.055677, 0.0555947, 0.0555062" \
          );
        }
        fall_power (energy_7x7_2) {
          values ( \
            "0.05586, 0.0557396, 0.057042, 0.0568263, 0.0567775, 0.0567916, 0.0567882", \
            "0.0553564, 0.055279, 0.0553529, 0.0552615, 0.0552515, 0.0552459, 0.0552426", \
            "0.0552919, 0.0552088, 0.0551942, 0.0549661, 0.0549965, 0.0549944, 0.0549931", \
            "0.0553821, 0.0553992, 0.0553383, 0.0551888, 0.0550601, 0.0551152, 0.0551693", \
            "0.0558278, 0.055841, 0.0558801, 0.0557565, 0.0556245, 0.0555523, 0.0555793", \
            "0.0570478, 0.0570553, 0.0570774, 0.0570427, 0.0569321, 0.0567567, 0.0566458", \
            "0.0599807, 0.0599929, 0.0600058, 0.0600052, 0.0599709, 0.0598859, 0.0598017" \
          );
        }
      }
    }
  }
}
