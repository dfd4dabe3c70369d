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
            "0.0590142, 0.0701424, 0.108399, 0.158148, 0.256286, 0.38609, 0.600008, 0.957648, 1.55315, 2.54551", \
            "0.0901011, 0.10109, 0.139703, 0.189844, 0.288133, 0.417632, 0.631917, 0.989595, 1.5855, 2.57777", \
            "0.114706, 0.12796, 0.168165, 0.218206, 0.316797, 0.446857, 0.660635, 1.01819, 1.61413, 2.60651", \
            "0.149654, 0.167272, 0.218734, 0.27427, 0.372968, 0.503299, 0.717654, 1.07552, 1.672, 2.66422", \
            "0.194425, 0.219787, 0.291592, 0.365024, 0.482472, 0.615628, 0.830337, 1.18865, 1.785, 2.77939", \
            "0.24757, 0.284081, 0.387808, 0.492149, 0.651854, 0.82101, 1.05485, 1.41403, 2.01046, 3.00375", \
            "0.318167, 0.368111, 0.512622, 0.660762, 0.887705, 1.12189, 1.43152, 1.85451, 2.46198, 3.45555" \
          );
        }
        rise_transition (delay_7x10_0) {
          values ( \
            "0.042442, 0.056611, 0.106967, 0.17344, 0.305811, 0.482353, 0.774154, 1.26327, 2.0782, 3.43677", \
            "0.044441, 0.057574, 0.107003, 0.173498, 0.305915, 0.482295, 0.774259, 1.26324, 2.07831, 3.43652", \
            "0.055209, 0.066611, 0.110998, 0.173978, 0.305845, 0.482332, 0.774188, 1.26331, 2.07836, 3.43678", \
            "0.077017, 0.09017, 0.132508, 0.187903, 0.309601, 0.482234, 0.77426, 1.26316, 2.0784, 3.43622", \
            "0.118175, 0.134049, 0.182839, 0.239063, 0.34486, 0.50015, 0.77689, 1.26325, 2.07817, 3.43671", \
            "0.18807, 0.20921, 0.27202, 0.33947, 0.45398, 0.59184, 0.83358, 1.28116, 2.07838, 3.43692", \
            "0.29297, 0.3237, 0.41326, 0.50551, 0.65053, 0.8109, 1.04615, 1.42918, 2.14553, 3.44263" \
          );
        }
        cell_fall (delay_7x10_0) {
          values ( \
            "0.0613589, 0.0715328, 0.103338, 0.141304, 0.211429, 0.300789, 0.446068, 0.687427, 1.08905, 1.75743", \
            "0.0899829, 0.100343, 0.13305, 0.171338, 0.241141, 0.330028, 0.475473, 0.717275, 1.11848, 1.78706", \
            "0.11091, 0.122638, 0.156721, 0.195217, 0.265932, 0.355523, 0.500656, 0.742357, 1.14409, 1.8124", \
            "0.142267, 0.157116, 0.199856, 0.244587, 0.318194, 0.409344, 0.555896, 0.798314, 1.20022, 1.86947", \
            "0.185989, 0.207301, 0.267243, 0.327699, 0.42172, 0.523257, 0.672601, 0.916875, 1.32034, 1.99015", \
            "0.238875, 0.270819, 0.36048, 0.449215, 0.581974, 0.718304, 0.900325, 1.15581, 1.56136, 2.23239", \
            "0.304995, 0.35059, 0.4809, 0.612007, 0.80835, 1.00583, 1.25889, 1.59203, 2.04297, 2.71836" \
          );
        }
        fall_transition (delay_7x10_0) {
          values ( \
            "0.049553, 0.061673, 0.099313, 0.144327, 0.230213, 0.343927, 0.532912, 0.850833, 1.38188, 2.26618", \
            "0.049672, 0.061271, 0.098367, 0.143662, 0.22997, 0.343725, 0.532857, 0.85098, 1.38163, 2.26672", \
            "0.054355, 0.065156, 0.099579, 0.142821, 0.228795, 0.34341, 0.532805, 0.85103, 1.38139, 2.26677", \
            "0.065833, 0.078483, 0.114413, 0.153961, 0.233775, 0.343942, 0.532477, 0.851118, 1.38177, 2.26618", \
            "0.095436, 0.111121, 0.153816, 0.197855, 0.272, 0.36958, 0.54318, 0.85137, 1.38196, 2.2667", \
            "0.1564, 0.17751, 0.23318, 0.28715, 0.37198, 0.46852, 0.61743, 0.89152, 1.39, 2.26698", \
            "0.25718, 0.28774, 0.36844, 0.44423, 0.55526, 0.67074, 0.83345, 1.07739, 1.50426, 2.30499" \
          );
        }
      }
      timing () {
        related_pin : "TE_B";
        timing_sense : negative_unate;
        timing_type : three_state_enable;
        cell_rise (delay_7x10_0) {
          values ( \
            "0.0348658, 0.0444454, 0.0786666, 0.124581, 0.220892, 0.349954, 0.563689, 0.921369, 1.51706, 2.50944", \
            "0.0609806, 0.0734828, 0.108452, 0.154335, 0.250147, 0.378762, 0.592707, 0.950429, 1.54604, 2.53844", \
            "0.0751713, 0.0929077, 0.138102, 0.184255, 0.279774, 0.408427, 0.621589, 0.979372, 1.57502, 2.56736", \
            "0.0888838, 0.115415, 0.181233, 0.241997, 0.339188, 0.46803, 0.680884, 1.03778, 1.63329, 2.62552", \
            "0.090622, 0.131542, 0.231418, 0.321202, 0.451939, 0.587573, 0.800046, 1.15657, 1.75091, 2.743", \
            "0.0503086, 0.114935, 0.270562, 0.407769, 0.601577, 0.794912, 1.03841, 1.39469, 1.9883, 2.97846", \
            "-0.108596, -0.00281665, 0.246827, 0.46213, 0.758487, 1.04862, 1.40614, 1.85895, 2.46469, 3.45353" \
          );
        }
        rise_transition (delay_7x10_0) {
          values ( \
            "0.025472, 0.038514, 0.086594, 0.155654, 0.292563, 0.472417, 0.769227, 1.26249, 2.07828, 3.43673", \
            "0.037283, 0.046475, 0.087928, 0.155556, 0.292489, 0.472342, 0.769273, 1.26251, 2.07839, 3.43661", \
            "0.051385, 0.063938, 0.09998, 0.159429, 0.292161, 0.472037, 0.768943, 1.26246, 2.07794, 3.43665", \
            "0.077363, 0.093706, 0.136846, 0.186497, 0.301852, 0.472071, 0.767961, 1.26213, 2.07812, 3.43675", \
            "0.123214, 0.145997, 0.202917, 0.261623, 0.360708, 0.50429, 0.77325, 1.2615, 2.07847, 3.43662", \
            "0.2055, 0.23805, 0.31692, 0.39301, 0.51464, 0.64283, 0.86165, 1.29143, 2.07822, 3.43685", \
            "0.35962, 0.40602, 0.51662, 0.61842, 0.78042, 0.94496, 1.16671, 1.51231, 2.18176, 3.44554" \
          );
        }
        cell_fall (delay_7x10_0) {
          values ( \
            "0.217344, 0.233079, 0.273194, 0.313992, 0.385546, 0.474818, 0.619315, 0.86035, 1.26204, 1.93002", \
            "0.245802, 0.262401, 0.303662, 0.34521, 0.41642, 0.504955, 0.649574, 0.891384, 1.2933, 1.96154", \
            "0.28052, 0.297268, 0.33877, 0.380458, 0.451945, 0.540747, 0.684826, 0.927112, 1.32864, 1.99647", \
            "0.353683, 0.370452, 0.412061, 0.453892, 0.525636, 0.614884, 0.759387, 1.00051, 1.40138, 2.07002", \
            "0.488889, 0.507953, 0.552734, 0.595533, 0.667499, 0.756537, 0.900534, 1.14004, 1.53785, 2.20435", \
            "0.6849, 0.710626, 0.767907, 0.818158, 0.895458, 0.985849, 1.12947, 1.36875, 1.76879, 2.43065", \
            "0.958456, 0.994037, 1.07161, 1.1356, 1.22558, 1.32161, 1.46648, 1.70446, 2.10234, 2.76622" \
          );
        }
        fall_transition (delay_7x10_0) {
          values ( \
            "0.251031, 0.263724, 0.130487, 0.164322, 0.24047, 0.348681, 0.534398, 0.85064, 1.38115, 2.26608", \
            "0.254599, 0.246654, 0.130509, 0.164348, 0.240446, 0.348765, 0.534287, 0.850787, 1.38139, 2.26636", \
            "0.261508, 0.224208, 0.130522, 0.164409, 0.240378, 0.348783, 0.534387, 0.851064, 1.38117, 2.26634", \
            "0.269519, 0.126044, 0.130789, 0.16449, 0.24051, 0.348666, 0.534433, 0.85088, 1.38187, 2.26579", \
            "0.15668, 0.1324, 0.14095, 0.17129, 0.24387, 0.35039, 0.53504, 0.85117, 1.38167, 2.26678", \
            "0.17915, 0.17016, 0.17826, 0.20327, 0.26636, 0.36433, 0.54159, 0.85327, 1.38184, 2.26595", \
            "0.24395, 0.23758, 0.24481, 0.26556, 0.31765, 0.40196, 0.56521, 0.8652, 1.38666, 2.26775" \
          );
        }
      }
      timing () {
        related_pin : "TE_B";
        timing_sense : positive_unate;
        timing_type : three_state_disable;
        cell_rise (delay_7x10_0) {
          values ( \
            "0.0639853, 0.0639853, 0.0639853, 0.0639853, 0.0639853, 0.0639853, 0.0639853, 0.0639853, 0.0639853, 0.0639853", \
            "0.100145, 0.100145, 0.100145, 0.100145, 0.100145, 0.100145, 0.100145, 0.100145, 0.100145, 0.100145", \
            "0.119162, 0.119162, 0.119162, 0.119162, 0.119162, 0.119162, 0.119162, 0.119162, 0.119162, 0.119162", \
            "0.16024, 0.16024, 0.16024, 0.16024, 0.16024, 0.16024, 0.16024, 0.16024, 0.16024, 0.16024", \
            "0.213562, 0.213562, 0.213562, 0.213562, 0.213562, 0.213562, 0.213562, 0.213562, 0.213562, 0.213562", \
            "0.272249, 0.272249, 0.272249, 0.272249, 0.272249, 0.272249, 0.272249, 0.272249, 0.272249, 0.272249", \
            "0.316337, 0.316337, 0.316337, 0.316337, 0.316337, 0.316337, 0.316337, 0.316337, 0.316337, 0.316337" \
          );
        }
        rise_transition (delay_7x10_0) {
          values ( \
            "0.0639853, 0.0639853, 0.0639853, 0.0639853, 0.0639853, 0.0639853, 0.0639853, 0.0639853, 0.0639853, 0.0639853", \
            "0.100145, 0.100145, 0.100145, 0.100145, 0.100145, 0.100145, 0.100145, 0.100145, 0.100145, 0.100145", \
            "0.119162, 0.119162, 0.119162, 0.119162, 0.119162, 0.119162, 0.119162, 0.119162, 0.119162, 0.119162", \
            "0.16024, 0.16024, 0.16024, 0.16024, 0.16024, 0.16024, 0.16024, 0.16024, 0.16024, 0.16024", \
            "0.213562, 0.213562, 0.213562, 0.213562, 0.213562, 0.213562, 0.213562, 0.213562, 0.213562, 0.213562", \
            "0.272249, 0.272249, 0.272249, 0.272249, 0.272249, 0.272249, 0.272249, 0.272249, 0.272249, 0.272249", \
            "0.316337, 0.316337, 0.316337, 0.316337, 0.316337, 0.316337, 0.316337, 0.316337, 0.316337, 0.316337" \
          );
        }
        cell_fall (delay_7x10_0) {
          values ( \
            "0.0155229, 0.0155229, 0.0155229, 0.0155229, 0.0155229, 0.0155229, 0.0155229, 0.0155229, 0.0155229, 0.0155229", \
            "0.0122614, 0.0122614, 0.0122614, 0.0122614, 0.0122614, 0.0122614, 0.0122614, 0.0122614, 0.0122614, 0.0122614", \
            "0.00982289, 0.00982289, 0.00982289, 0.00982289, 0.00982289, 0.00982289, 0.00982289, 0.00982289, 0.00982289, 0.00982289", \
            "0.00660865, 0.00660865, 0.00660865, 0.00660865, 0.00660865, 0.00660865, 0.00660865, 0.00660865, 0.00660865, 0.00660865", \
            "0.0018025, 0.0018025, 0.0018025, 0.0018025, 0.0018025, 0.0018025, 0.0018025, 0.0018025, 0.0018025, 0.0018025", \
            "-0.00555921, -0.00555921, -0.00555921, -0.00555921, -0.00555921, -0.00555921, -0.00555921, -0.00555921, -0.00555921, -0.00555921", \
            "-0.0168504, -0.0168504, -0.0168504, -0.0168504, -0.0168504, -0.0168504, -0.0168504, -0.0168504, -0.0168504, -0.0168504" \
          );
        }
        fall_transition (delay_7x10_0) {
          values ( \
            "0.0155229, 0.0155229, 0.0155229, 0.0155229, 0.0155229, 0.0155229, 0.0155229, 0.0155229, 0.0155229, 0.0155229", \
            "0.0122614, 0.0122614, 0.0122614, 0.0122614, 0.0122614, 0.0122614, 0.0122614, 0.0122614, 0.0122614, 0.0122614", \
            "0.00982289, 0.00982289, 0.00982289, 0.00982289, 0.00982289, 0.00982289, 0.00982289, 0.00982289, 0.00982289, 0.00982289", \
            "0.00660865, 0.00660865, 0.00660865, 0.00660865, 0.00660865, 0.00660865, 0.00660865, 0.00660865, 0.00660865, 0.00660865", \
            "0.0018025, 0.0018025, 0.0018025, 0.0018025, 0.0018025, 0.0018025, 0.0018025, 0.0018025, 0.0018025, 0.0018025", \
            "-0.00555921, -0.00555921, -0.00555921, -0.00555921, -0.00555921, -0.00555921, -0.00555921, -0.00555921, -0.00555921, -0.00555921", \
            "-0.0168504, -0.0168504, -0.0168504, -0.0168504, -0.0168504, -0.0168504, -0.0168504, -0.0168504, -0.0168504, -0.0168504" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_7x10_0) {
          values ( \
            "0.0208704, 0.0209369, 0.0209896, 0.0210922, 0.021197, 0.0212885, 0.0213501, 0.0219283, 0.021943, 0.0219828", \
            "0.0202924, 0.02035, 0.0205401, 0.0207327, 0.0209503, 0.0209146, 0.021126, 0.0213377, 0.0214682, 0.0214856", \
            "0.0201415, 0.0201948, 0.0203601, 0.0205499, 0.0208011, 0.0209912, 0.021117, 0.0212018, 0.0213477, 0.0214312", \
            "0.0199724, 0.0200482, 0.020234, 0.020397, 0.020629, 0.0208528, 0.0210752, 0.0212377, 0.021488, 0.02156", \
            "0.0202179, 0.0202512, 0.0203542, 0.020465, 0.0206024, 0.0207663, 0.0209583, 0.0211747, 0.0214609, 0.0222281", \
            "0.0220624, 0.0219304, 0.0216389, 0.0214503, 0.021302, 0.0212242, 0.0211959, 0.0212389, 0.0213213, 0.0215555", \
            "0.0280961, 0.0276739, 0.0265612, 0.0256219, 0.0245365, 0.02377, 0.0231189, 0.0225191, 0.0221331, 0.0218411" \
          );
        }
        fall_power (energy_7x10_0) {
          values ( \
            "0.00560048, 0.0057184, 0.0058751, 0.00599611, 0.00611006, 0.0061519, 0.00619992, 0.00557485, 0.00565424, 0.00572452", \
            "0.00496956, 0.00511848, 0.00543238, 0.00564357, 0.00569754, 0.00593225, 0.00604231, 0.00598997, 0.00605437, 0.00611776", \
            "0.00486447, 0.00497806, 0.00525273, 0.00547583, 0.00571135, 0.0057799, 0.00591276, 0.00600444, 0.00609577, 0.00615986", \
            "0.00491151, 0.00498295, 0.00516957, 0.00534758, 0.00557705, 0.00574861, 0.00585137, 0.00597605, 0.00608716, 0.00618771", \
            "0.00539277, 0.00540592, 0.00544799, 0.00550684, 0.00562121, 0.00572543, 0.00585544, 0.00599254, 0.00608909, 0.00616384", \
            "0.00738157, 0.00726144, 0.00695965, 0.00672734, 0.00649487, 0.00635896, 0.00630132, 0.00628136, 0.00628354, 0.00631199", \
            "0.0134627, 0.0130917, 0.0120635, 0.0111487, 0.0100503, 0.00921985, 0.00847475, 0.00785526, 0.007403, 0.00707034" \
          );
        }
      }
      internal_power () {
        related_pin : "TE_B";
        rise_power (energy_7x10_0) {
          values ( \
            "0.0196699, 0.0198009, 0.0199484, 0.0200552, 0.0201769, 0.0206198, 0.0206779, 0.0206565, 0.0206029, 0.0206005", \
            "0.0192965, 0.0194569, 0.0196946, 0.0197977, 0.019806, 0.0198453, 0.0199841, 0.0199633, 0.0198917, 0.019909", \
            "0.0192323, 0.0193944, 0.0196233, 0.0197403, 0.0197957, 0.0197684, 0.0197191, 0.0197539, 0.0196989, 0.0196926", \
            "0.0192801, 0.0194126, 0.0196304, 0.0197303, 0.0198107, 0.0198254, 0.0196795, 0.0194961, 0.0194633, 0.0194434", \
            "0.0195798, 0.0196385, 0.0197639, 0.0198608, 0.0199296, 0.0199774, 0.0199502, 0.0197883, 0.0193918, 0.0194311", \
            "0.0204295, 0.0203278, 0.0202316, 0.0202333, 0.0202854, 0.0202987, 0.0202836, 0.0202347, 0.0199261, 0.01959", \
            "0.0222391, 0.0219113, 0.0214227, 0.0212268, 0.0211252, 0.0211036, 0.0211064, 0.0209942, 0.0208814, 0.0204479" \
          );
        }
        fall_power (energy_7x10_0) {
          values ( \
            "0.0182957, 0.0186486, 0.0188715, 0.0189974, 0.0190985, 0.0195457, 0.0196114, 0.0196413, 0.0196876, 0.0197351", \
            "0.0179338, 0.0182575, 0.0185096, 0.0186255, 0.0187153, 0.0188186, 0.0189234, 0.0189714, 0.0190192, 0.0190764", \
            "0.0178488, 0.0181443, 0.0184083, 0.0185307, 0.0186382, 0.0187282, 0.0187953, 0.0188308, 0.0188652, 0.0189304", \
            "0.0178196, 0.018069, 0.018344, 0.0184806, 0.0185984, 0.0186876, 0.0187224, 0.0187135, 0.0187805, 0.0188368", \
            "0.0178824, 0.0180817, 0.0183587, 0.0185075, 0.0186391, 0.0187346, 0.0188016, 0.0188484, 0.0189725, 0.018997", \
            "0.0180336, 0.0182272, 0.0185415, 0.0187127, 0.0188681, 0.018965, 0.019048, 0.0191353, 0.0192714, 0.0194018", \
            "0.0184921, 0.0187024, 0.0190755, 0.0192886, 0.0194723, 0.0195856, 0.0196828, 0.0197646, 0.019838, 0.0199065" \
          );
        }
      }
    }
  }
  cell (otr_mux2_2) {
    area : 21.7728;
    cell_leakage_power : 1370.77;
    leakage_power () {
      when : "!A0&!A1&!S";
      value : 1196.24;
    }
    leakage_power () {
      when : "!A0&!A1&S";
      value : 1491.78;
    }
    leakage_power () {
      when : "!A0&A1&!S";
      value : 1244.35;
    }
    leakage_power () {
      when : "!A0&A1&S";
      value : 1703.98;
    }
    leakage_power () {
      when : "A0&!A1&!S";
      value : 1408.44;
    }
    leakage_power () {
      when : "A0&!A1&S";
      value : 1539.89;
    }
    leakage_power () {
      when : "A0&A1&!S";
      value : 1042.96;
    }
    leakage_power () {
      when : "A0&A1&S";
      value : 1338.5;
    }
    pin (A0) {
      direction : input;
      capacitance : 0.00291129;
      rise_capacitance : 0.00291047;
      fall_capacitance : 0.00291129;
      max_transition : 2.5074;
    }
    pin (A1) {
      direction : input;
      capacitance : 0.00284131;
      rise_capacitance : 0.00284061;
      fall_capacitance : 0.00284131;
      max_transition : 2.5074;
    }
    pin (S) {
      direction : input;
      capacitance : 0.00614878;
      rise_capacitance : 0.00613582;
      fall_capacitance : 0.00614878;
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
            "0.181108, 0.305273, 0.372083, 0.480086, 0.659035, 0.955645, 1.44934", \
            "0.211374, 0.335702, 0.401794, 0.509195, 0.687542, 0.984225, 1.47863", \
            "0.242506, 0.366955, 0.43349, 0.540628, 0.718555, 1.01489, 1.50888", \
            "0.306898, 0.431165, 0.497713, 0.605175, 0.782792, 1.07833, 1.57152", \
            "0.41582, 0.547991, 0.61467, 0.722362, 0.90029, 1.19492, 1.68815", \
            "0.569036, 0.720957, 0.78874, 0.896633, 1.07638, 1.37193, 1.86072", \
            "0.781423, 0.967506, 1.03927, 1.14758, 1.32569, 1.62427, 2.11327" \
          );
        }
        rise_transition (delay_7x7_1) {
          values ( \
            "0.048365, 0.171667, 0.259637, 0.408418, 0.661221, 1.08472, 1.78863", \
            "0.048375, 0.171799, 0.259766, 0.408548, 0.660937, 1.08416, 1.78863", \
            "0.048392, 0.171951, 0.259594, 0.408456, 0.660984, 1.08387, 1.79001", \
            "0.049384, 0.172066, 0.259818, 0.408757, 0.661527, 1.08477, 1.78903", \
            "0.06476, 0.17711, 0.26264, 0.4096, 0.6615, 1.08473, 1.78893", \
            "0.09084, 0.19372, 0.27411, 0.41671, 0.66523, 1.08595, 1.78979", \
            "0.12962, 0.22988, 0.29975, 0.43238, 0.67429, 1.09157, 1.79388" \
          );
        }
        cell_fall (delay_7x7_1) {
          values ( \
            "0.17036, 0.291564, 0.35079, 0.443102, 0.593348, 0.842126, 1.2566", \
            "0.198679, 0.320124, 0.378739, 0.469486, 0.620789, 0.869485, 1.28371", \
            "0.228169, 0.34977, 0.408826, 0.500205, 0.649179, 0.898477, 1.3131", \
            "0.287397, 0.408838, 0.468079, 0.55985, 0.709081, 0.956545, 1.37103", \
            "0.376608, 0.5076, 0.568017, 0.660594, 0.810464, 1.05707, 1.46978", \
            "0.49023, 0.641283, 0.704204, 0.798517, 0.950804, 1.1999, 1.60971", \
            "0.624349, 0.809152, 0.878347, 0.976053, 1.12845, 1.37904, 1.79224" \
          );
        }
        fall_transition (delay_7x7_1) {
          values ( \
            "0.04623, 0.15381, 0.221211, 0.335653, 0.533135, 0.867439, 1.42574", \
            "0.046248, 0.153855, 0.22126, 0.335803, 0.532955, 0.867397, 1.42609", \
            "0.046277, 0.153931, 0.221386, 0.335842, 0.533124, 0.867452, 1.42566", \
            "0.048939, 0.154642, 0.221643, 0.336049, 0.533323, 0.86724, 1.42658", \
            "0.06452, 0.16394, 0.22792, 0.34, 0.53492, 0.86802, 1.42633", \
            "0.0905, 0.18532, 0.24458, 0.35198, 0.54304, 0.87194, 1.42691", \
            "0.12959, 0.22765, 0.2781, 0.3759, 0.5567, 0.88083, 1.43295" \
          );
        }
      }
      timing () {
        related_pin : "A1";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_7x7_1) {
          values ( \
            "0.179441, 0.303403, 0.3702, 0.478324, 0.657528, 0.953822, 1.44747", \
            "0.209741, 0.333903, 0.399975, 0.507372, 0.685589, 0.982287, 1.47656", \
            "0.241073, 0.365364, 0.431866, 0.538983, 0.716819, 1.01357, 1.50657", \
            "0.305756, 0.429864, 0.496401, 0.603817, 0.781107, 1.07623, 1.5701", \
            "0.414714, 0.546765, 0.613421, 0.721115, 0.899329, 1.1936, 1.68686", \
            "0.567914, 0.719767, 0.787504, 0.895356, 1.07503, 1.37055, 1.85937", \
            "0.780244, 0.966301, 1.03802, 1.14627, 1.3243, 1.62287, 2.11177" \
          );
        }
        rise_transition (delay_7x7_1) {
          values ( \
            "0.048176, 0.171584, 0.259494, 0.40854, 0.661335, 1.08376, 1.79014", \
            "0.048182, 0.171727, 0.259691, 0.408534, 0.661276, 1.08425, 1.79004", \
            "0.048214, 0.171832, 0.259506, 0.408343, 0.661034, 1.08382, 1.79019", \
            "0.049308, 0.171917, 0.259743, 0.408728, 0.661545, 1.08441, 1.78965", \
            "0.06476, 0.17699, 0.2626, 0.4095, 0.66152, 1.08465, 1.78906", \
            "0.09077, 0.19373, 0.27399, 0.41663, 0.66511, 1.08584, 1.78981", \
            "0.12963, 0.22982, 0.29974, 0.43229, 0.67427, 1.09141, 1.79355" \
          );
        }
        cell_fall (delay_7x7_1) {
          values ( \
            "0.169287, 0.290574, 0.349851, 0.442067, 0.592338, 0.841085, 1.25561", \
            "0.197812, 0.319347, 0.377954, 0.468643, 0.619983, 0.868741, 1.28271", \
            "0.227318, 0.349053, 0.408106, 0.499456, 0.648461, 0.897721, 1.31223", \
            "0.286468, 0.408085, 0.467328, 0.559101, 0.708331, 0.955795, 1.37036", \
            "0.37557, 0.506729, 0.567113, 0.659682, 0.809516, 1.05612, 1.46879", \
            "0.489041, 0.640357, 0.703261, 0.797516, 0.949711, 1.19859, 1.60881", \
            "0.622954, 0.808148, 0.877329, 0.974994, 1.12734, 1.37795, 1.79083" \
          );
        }
        fall_transition (delay_7x7_1) {
          values ( \
            "0.046275, 0.153841, 0.221258, 0.335907, 0.532947, 0.867352, 1.42543", \
            "0.046292, 0.153897, 0.221143, 0.335973, 0.532929, 0.867486, 1.42618", \
            "0.046325, 0.153942, 0.221355, 0.335832, 0.533083, 0.867528, 1.42614", \
            "0.048959, 0.154622, 0.221651, 0.336112, 0.533263, 0.86733, 1.42634", \
            "0.06455, 0.16384, 0.22786, 0.33995, 0.53488, 0.86805, 1.4263", \
            "0.09056, 0.18525, 0.24453, 0.3518, 0.5428, 0.87177, 1.4282", \
            "0.12966, 0.22754, 0.27801, 0.37576, 0.55657, 0.88043, 1.43263" \
          );
        }
      }
      timing () {
        related_pin : "S";
        timing_sense : non_unate;
        timing_type : combinational;
        cell_rise (delay_7x7_1) {
          values ( \
            "0.236762, 0.361264, 0.427892, 0.536026, 0.714805, 1.01114, 1.50455", \
            "0.271473, 0.396157, 0.462119, 0.569675, 0.748665, 1.04543, 1.53887", \
            "0.302382, 0.427064, 0.493375, 0.600366, 0.778381, 1.07523, 1.569", \
            "0.348162, 0.473429, 0.540131, 0.647491, 0.825021, 1.12022, 1.61411", \
            "0.410785, 0.540246, 0.607142, 0.714964, 0.893855, 1.18972, 1.68342", \
            "0.561056, 0.70787, 0.776267, 0.884629, 1.06437, 1.36041, 1.85266", \
            "0.779551, 0.954596, 1.02651, 1.13593, 1.31535, 1.61377, 2.10452" \
          );
        }
        rise_transition (delay_7x7_1) {
          values ( \
            "0.048344, 0.171758, 0.259708, 0.408583, 0.660826, 1.08377, 1.78993", \
            "0.048374, 0.171806, 0.259712, 0.408557, 0.660888, 1.08409, 1.79005", \
            "0.048406, 0.171754, 0.259729, 0.408589, 0.660976, 1.08471, 1.78889", \
            "0.048496, 0.171904, 0.259752, 0.408726, 0.66151, 1.08455, 1.79023", \
            "0.04872, 0.17641, 0.26234, 0.40954, 0.66205, 1.08471, 1.78983", \
            "0.07978, 0.19019, 0.27192, 0.41623, 0.66473, 1.08558, 1.78986", \
            "0.11341, 0.21852, 0.29347, 0.43006, 0.67368, 1.09072, 1.79334" \
          );
        }
        cell_fall (delay_7x7_1) {
          values ( \
            "0.22395, 0.338623, 0.396577, 0.488052, 0.638663, 0.887717, 1.3015", \
            "0.259565, 0.374352, 0.431522, 0.522602, 0.67321, 0.922639, 1.33701", \
            "0.292183, 0.406958, 0.464392, 0.554481, 0.704993, 0.95423, 1.36862", \
            "0.342252, 0.457643, 0.515528, 0.606625, 0.755617, 1.00299, 1.41904", \
            "0.415044, 0.530194, 0.588174, 0.679211, 0.82874, 1.07572, 1.4871", \
            "0.517623, 0.633133, 0.691522, 0.783733, 0.932705, 1.18011, 1.59201", \
            "0.661383, 0.77807, 0.836545, 0.928754, 1.07896, 1.32619, 1.73767" \
          );
        }
        fall_transition (delay_7x7_1) {
          values ( \
            "0.046264, 0.148919, 0.21751, 0.333613, 0.532542, 0.867589, 1.42723", \
            "0.04628, 0.148904, 0.217671, 0.334047, 0.532566, 0.867663, 1.42753", \
            "0.04632, 0.148901, 0.217743, 0.33394, 0.532654, 0.867096, 1.4276", \
            "0.046376, 0.14892, 0.217612, 0.333936, 0.532703, 0.86741, 1.42628", \
            "0.0464, 0.14879, 0.21743, 0.33376, 0.53303, 0.86823, 1.42737", \
            "0.0472, 0.14947, 0.21784, 0.33357, 0.53158, 0.86663, 1.42725", \
            "0.05004, 0.15152, 0.21939, 0.33521, 0.53304, 0.86724, 1.42598" \
          );
        }
      }
      internal_power () {
        related_pin : "A0";
        rise_power (energy_7x7_1) {
          values ( \
            "0.0076708, 0.00832319, 0.00853434, 0.00900702, 0.00914478, 0.00922582, 0.00923867", \
            "0.00752583, 0.00812524, 0.00835905, 0.00889208, 0.00909259, 0.00910134, 0.00917039", \
            "0.00745534, 0.00804696, 0.00831314, 0.00875229, 0.00898533, 0.00903735, 0.00909024", \
            "0.00745845, 0.00794575, 0.00819476, 0.00866926, 0.00886582, 0.00885967, 0.00883598", \
            "0.00774181, 0.00794392, 0.00808528, 0.00836514, 0.00842602, 0.00846118, 0.00864716", \
            "0.00858133, 0.00840496, 0.00852643, 0.00870325, 0.00944631, 0.00957588, 0.00932256", \
            "0.0105366, 0.00966842, 0.00969782, 0.00981427, 0.0102668, 0.0111661, 0.0105277" \
          );
        }
        fall_power (energy_7x7_1) {
          values ( \
            "0.012002, 0.0126131, 0.0127201, 0.012793, 0.0128997, 0.0128827, 0.0128826", \
            "0.0118645, 0.012469, 0.012527, 0.0125168, 0.0126195, 0.0126167, 0.0126232", \
            "0.0118094, 0.0123296, 0.0124465, 0.0124901, 0.0124906, 0.0125319, 0.0125515", \
            "0.0118662, 0.012238, 0.0123717, 0.012457, 0.012461, 0.0124508, 0.0125263", \
            "0.0122475, 0.0123025, 0.0124361, 0.0125552, 0.012638, 0.0126616, 0.0126942", \
            "0.013231, 0.01276, 0.0128413, 0.0129432, 0.0130536, 0.0130755, 0.0130722", \
            "0.0153655, 0.014076, 0.0140619, 0.0141037, 0.014197, 0.0142474, 0.0142764" \
          );
        }
      }
      internal_power () {
        related_pin : "A1";
        rise_power (energy_7x7_1) {
          values ( \
            "0.00741912, 0.00802462, 0.00822754, 0.00870189, 0.00895469, 0.00886839, 0.00884841", \
            "0.00728582, 0.00784555, 0.00809605, 0.00860108, 0.00875134, 0.00877632, 0.00881252", \
            "0.00722169, 0.00777223, 0.00803661, 0.00847111, 0.00867111, 0.0087361, 0.00873884", \
            "0.00723287, 0.00767334, 0.00794601, 0.00837855, 0.00845124, 0.00840831, 0.00867679", \
            "0.00752073, 0.00767811, 0.00780698, 0.00808445, 0.00818329, 0.00815454, 0.00832589", \
            "0.00835946, 0.00814239, 0.00825564, 0.00842521, 0.00916163, 0.0092854, 0.00903786", \
            "0.0103087, 0.00940775, 0.00942885, 0.00953691, 0.00998338, 0.010883, 0.0102167" \
          );
        }
        fall_power (energy_7x7_1) {
          values ( \
            "0.0122861, 0.0128954, 0.0130147, 0.0130748, 0.0131678, 0.0131441, 0.0131478", \
            "0.0121624, 0.0127635, 0.0128265, 0.012808, 0.0128985, 0.0128961, 0.0129068", \
            "0.0121129, 0.0126335, 0.0127474, 0.0127841, 0.0127784, 0.0128133, 0.0128334", \
            "0.0121747, 0.0125415, 0.0126687, 0.0127487, 0.0127438, 0.0127339, 0.0128089", \
            "0.0125595, 0.0126145, 0.012747, 0.0128662, 0.0129413, 0.0129615, 0.0129906", \
            "0.0135444, 0.0130739, 0.0131555, 0.0132589, 0.0133578, 0.0133673, 0.0133513", \
            "0.0156791, 0.0143911, 0.0143769, 0.0144203, 0.0145047, 0.0145555, 0.0145753" \
          );
        }
      }
      internal_power () {
        related_pin : "S";
        when : "!A0&A1";
        rise_power (energy_7x7_1) {
          values ( \
            "0.00841368, 0.00902325, 0.00927379, 0.00969771, 0.00960058, 0.00964928, 0.00964981", \
            "0.00805266, 0.00853206, 0.00886129, 0.00934093, 0.00947822, 0.00963065, 0.00951132", \
            "0.00796506, 0.00856868, 0.00878672, 0.00925091, 0.00948331, 0.0094997, 0.0094992", \
            "0.00799104, 0.00849848, 0.00874233, 0.00922639, 0.00943193, 0.00950455, 0.00952138", \
            "0.00835122, 0.0086266, 0.00879367, 0.0090963, 0.0093194, 0.00936413, 0.00945127", \
            "0.00949318, 0.00947522, 0.00962349, 0.0099258, 0.0106679, 0.0107583, 0.0106286", \
            "0.0124162, 0.0118443, 0.0118981, 0.0120708, 0.0126618, 0.0133761, 0.0131021" \
          );
        }
        fall_power (energy_7x7_1) {
          values ( \
            "0.0175264, 0.0181576, 0.0182927, 0.0183305, 0.0186167, 0.0186064, 0.0186084", \
            "0.0172332, 0.0178898, 0.0179218, 0.018002, 0.0180547, 0.0180859, 0.0181219", \
            "0.0171596, 0.0178411, 0.0179487, 0.0179718, 0.0180048, 0.0180431, 0.0180825", \
            "0.017191, 0.0177632, 0.01788, 0.0179733, 0.0179581, 0.0180373, 0.0180992", \
            "0.0175258, 0.0179065, 0.018078, 0.0182048, 0.018263, 0.018343, 0.0183924", \
            "0.0186013, 0.01864, 0.0187803, 0.0189304, 0.0190139, 0.0190187, 0.0191262", \
            "0.0214267, 0.0208815, 0.020955, 0.0210698, 0.0212146, 0.0212462, 0.0213217" \
          );
        }
      }
      internal_power () {
        related_pin : "S";
        when : "A0&!A1";
        rise_power (energy_7x7_1) {
          values ( \
            "0.0150649, 0.0156643, 0.0158496, 0.0163295, 0.0168788, 0.0168162, 0.0167708", \
            "0.0148674, 0.0155192, 0.0156157, 0.0161076, 0.0164151, 0.0165481, 0.0163753", \
            "0.0148166, 0.0154303, 0.0156649, 0.0161276, 0.016378, 0.0163696, 0.016348", \
            "0.0148309, 0.015496, 0.0157715, 0.0162304, 0.0164173, 0.0164145, 0.0164134", \
            "0.0150117, 0.0156148, 0.0158491, 0.0162784, 0.0162897, 0.0163573, 0.0162495", \
            "0.015572, 0.016188, 0.0165405, 0.0170163, 0.0170973, 0.0171825, 0.0171031", \
            "0.016951, 0.0175862, 0.017947, 0.0184407, 0.0183736, 0.0184487, 0.0182218" \
          );
        }
        fall_power (energy_7x7_1) {
          values ( \
            "0.0119594, 0.0125966, 0.0127092, 0.0127659, 0.0124345, 0.0124845, 0.0125074", \
            "0.0116877, 0.012268, 0.0124204, 0.0125137, 0.0124375, 0.0125064, 0.0125021", \
            "0.0116262, 0.0122834, 0.0123501, 0.0123827, 0.0124132, 0.0124518, 0.0124727", \
            "0.011644, 0.0123203, 0.0124214, 0.0124499, 0.0124142, 0.0124313, 0.0125371", \
            "0.0118447, 0.0125261, 0.0126451, 0.0127397, 0.0127971, 0.0128017, 0.0127744", \
            "0.0124305, 0.0130587, 0.0132098, 0.0133477, 0.0132981, 0.0133625, 0.0133685", \
            "0.0138501, 0.0143642, 0.0145225, 0.0146746, 0.0146841, 0.0147215, 0.0147747" \
          );
        }
      }
      internal_power () {
        related_pin : "S";
        rise_power (energy_7x7_1) {
          values ( \
            "0.0150649, 0.0156643, 0.0158496, 0.0163295, 0.0168788, 0.0168162, 0.0167708", \
            "0.0148674, 0.0155192, 0.0156157, 0.0161076, 0.0164151, 0.0165481, 0.0163753", \
            "0.0148166, 0.0154303, 0.0156649, 0.0161276, 0.016378, 0.0163696, 0.016348", \
            "0.0148309, 0.015496, 0.0157715, 0.0162304, 0.0164173, 0.0164145, 0.0164134", \
            "0.0150117, 0.0156148, 0.0158491, 0.0162784, 0.0162897, 0.0163573, 0.0162495", \
            "0.015572, 0.016188, 0.0165405, 0.0170163, 0.0170973, 0.0171825, 0.0171031", \
            "0.016951, 0.0175862, 0.017947, 0.0184407, 0.0183736, 0.0184487, 0.0182218" \
          );
        }
        fall_power (energy_7x7_1) {
          values ( \
            "0.0119594, 0.0125966, 0.0127092, 0.0127659, 0.0124345, 0.0124845, 0.0125074", \
            "0.0116877, 0.012268, 0.0124204, 0.0125137, 0.0124375, 0.0125064, 0.0125021", \
            "0.0116262, 0.0122834, 0.0123501, 0.0123827, 0.0124132, 0.0124518, 0.0124727", \
            "0.011644, 0.0123203, 0.0124214, 0.0124499, 0.0124142, 0.0124313, 0.0125371", \
            "0.0118447, 0.0125261, 0.0126451, 0.0127397, 0.0127971, 0.0128017, 0.0127744", \
            "0.0124305, 0.0130587, 0.0132098, 0.0133477, 0.0132981, 0.0133625, 0.0133685", \
            "0.0138501, 0.0143642, 0.0145225, 0.0146746, 0.0146841, 0.0147215, 0.0147747" \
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
