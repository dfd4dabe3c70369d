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
            "0.167984, 0.290675, 0.357175, 0.465273, 0.643922, 0.940299, 1.4342", \
            "0.198841, 0.321735, 0.387513, 0.494754, 0.67304, 0.96998, 1.46392", \
            "0.230222, 0.35325, 0.419515, 0.526509, 0.704185, 1.00141, 1.49453", \
            "0.294394, 0.417274, 0.483466, 0.590504, 0.767552, 1.06327, 1.55593", \
            "0.39874, 0.530575, 0.597021, 0.70454, 0.882918, 1.17654, 1.66997", \
            "0.543348, 0.695547, 0.762996, 0.870554, 1.05012, 1.3456, 1.83466", \
            "0.739357, 0.926628, 0.998143, 1.1061, 1.28418, 1.58167, 2.07191" \
          );
        }
        rise_transition (delay_7x7_1) {
          values ( \
            "0.045203, 0.168853, 0.257113, 0.406105, 0.659301, 1.08199, 1.78692", \
            "0.045232, 0.168995, 0.25711, 0.406356, 0.659333, 1.08228, 1.78692", \
            "0.045235, 0.16907, 0.257021, 0.406337, 0.658969, 1.08268, 1.78809", \
            "0.047031, 0.169228, 0.257162, 0.406173, 0.659489, 1.08255, 1.78753", \
            "0.06257, 0.17468, 0.26027, 0.4076, 0.65979, 1.08251, 1.78819", \
            "0.08816, 0.191, 0.27135, 0.41426, 0.66287, 1.08404, 1.78839", \
            "0.12655, 0.22735, 0.2967, 0.42951, 0.67192, 1.08899, 1.78996" \
          );
        }
        cell_fall (delay_7x7_1) {
          values ( \
            "0.184628, 0.309104, 0.369617, 0.462413, 0.613244, 0.862246, 1.27635", \
            "0.212924, 0.337767, 0.397414, 0.488883, 0.640197, 0.889669, 1.30388", \
            "0.242482, 0.367502, 0.427555, 0.519818, 0.668963, 0.918581, 1.33276", \
            "0.302934, 0.427659, 0.487934, 0.58057, 0.730078, 0.977181, 1.39226", \
            "0.3999, 0.532598, 0.593729, 0.686949, 0.837123, 1.08405, 1.49662", \
            "0.526586, 0.678664, 0.742727, 0.837965, 0.990436, 1.23985, 1.6504", \
            "0.683002, 0.867802, 0.938337, 1.03733, 1.19048, 1.44103, 1.85535" \
          );
        }
        fall_transition (delay_7x7_1) {
          values ( \
            "0.049449, 0.15817, 0.224932, 0.338946, 0.53557, 0.868465, 1.42807", \
            "0.049469, 0.158177, 0.225103, 0.339133, 0.534958, 0.86857, 1.42812", \
            "0.049461, 0.158342, 0.225047, 0.339077, 0.53555, 0.868764, 1.42766", \
            "0.050733, 0.158823, 0.22521, 0.339139, 0.535098, 0.86877, 1.42805", \
            "0.06601, 0.16703, 0.23093, 0.34221, 0.53681, 0.86943, 1.42669", \
            "0.09219, 0.18945, 0.24861, 0.35499, 0.54457, 0.87263, 1.42918", \
            "0.13138, 0.23238, 0.28323, 0.37925, 0.55995, 0.88331, 1.4351" \
          );
        }
      }
      timing () {
        related_pin : "A1";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_7x7_1) {
          values ( \
            "0.168619, 0.291137, 0.357629, 0.465672, 0.644521, 0.940906, 1.43456", \
            "0.199194, 0.321906, 0.387698, 0.494911, 0.672997, 0.970123, 1.46416", \
            "0.230633, 0.353472, 0.419725, 0.526755, 0.704326, 1.00132, 1.49472", \
            "0.29496, 0.417691, 0.483881, 0.590922, 0.767937, 1.06379, 1.55671", \
            "0.399435, 0.531227, 0.597682, 0.705211, 0.883562, 1.17719, 1.67086", \
            "0.544185, 0.696331, 0.763791, 0.871409, 1.05104, 1.34642, 1.8356", \
            "0.740293, 0.927586, 0.999081, 1.10709, 1.28519, 1.58318, 2.07304" \
          );
        }
        rise_transition (delay_7x7_1) {
          values ( \
            "0.045018, 0.168851, 0.256991, 0.406307, 0.659318, 1.08236, 1.78751", \
            "0.045042, 0.168897, 0.257107, 0.406317, 0.659174, 1.08234, 1.78779", \
            "0.045062, 0.168982, 0.256987, 0.406356, 0.658913, 1.08186, 1.78812", \
            "0.046922, 0.169126, 0.257138, 0.406169, 0.659493, 1.08275, 1.78713", \
            "0.06253, 0.17466, 0.26027, 0.40761, 0.65978, 1.08244, 1.78722", \
            "0.08804, 0.19104, 0.27144, 0.41434, 0.66296, 1.08413, 1.7884", \
            "0.12643, 0.2273, 0.29671, 0.42958, 0.67209, 1.08918, 1.79011" \
          );
        }
        cell_fall (delay_7x7_1) {
          values ( \
            "0.186194, 0.31065, 0.371073, 0.463958, 0.614859, 0.863623, 1.27803", \
            "0.214354, 0.339201, 0.398856, 0.490332, 0.641772, 0.891204, 1.30539", \
            "0.243767, 0.368828, 0.428886, 0.521121, 0.670351, 0.920044, 1.33443", \
            "0.304074, 0.428898, 0.489187, 0.581783, 0.731372, 0.978509, 1.39352", \
            "0.401048, 0.533899, 0.595058, 0.688295, 0.838404, 1.08517, 1.4978", \
            "0.52775, 0.67999, 0.744105, 0.839401, 0.991895, 1.24137, 1.6521", \
            "0.684237, 0.869213, 0.939804, 1.03884, 1.19203, 1.44249, 1.85712" \
          );
        }
        fall_transition (delay_7x7_1) {
          values ( \
            "0.049549, 0.158237, 0.225129, 0.339078, 0.535539, 0.868707, 1.42696", \
            "0.049539, 0.158255, 0.225148, 0.33916, 0.535338, 0.868386, 1.42803", \
            "0.049583, 0.158399, 0.225139, 0.338779, 0.535378, 0.868773, 1.42705", \
            "0.050763, 0.158854, 0.225228, 0.339061, 0.535494, 0.86836, 1.42767", \
            "0.06601, 0.16717, 0.23103, 0.34226, 0.53675, 0.86934, 1.42714", \
            "0.09216, 0.18957, 0.24872, 0.35514, 0.54517, 0.87274, 1.42926", \
            "0.1314, 0.23243, 0.28342, 0.37935, 0.56008, 0.88344, 1.43534" \
          );
        }
      }
      timing () {
        related_pin : "S";
        timing_sense : non_unate;
        timing_type : combinational;
        cell_rise (delay_7x7_1) {
          values ( \
            "0.225328, 0.348209, 0.414623, 0.522659, 0.701214, 0.997534, 1.49102", \
            "0.259774, 0.382983, 0.448809, 0.555651, 0.734922, 1.0313, 1.5251", \
            "0.290075, 0.413282, 0.479393, 0.5862, 0.763441, 1.0609, 1.55339", \
            "0.334638, 0.458463, 0.524958, 0.632083, 0.809092, 1.10484, 1.59872", \
            "0.395125, 0.521585, 0.588195, 0.695803, 0.874905, 1.17034, 1.66353", \
            "0.535246, 0.682319, 0.750365, 0.858349, 1.03787, 1.33368, 1.82645", \
            "0.737235, 0.913946, 0.985675, 1.09481, 1.27381, 1.57229, 2.0633" \
          );
        }
        rise_transition (delay_7x7_1) {
          values ( \
            "0.045201, 0.168802, 0.257038, 0.406233, 0.658939, 1.08166, 1.78769", \
            "0.045239, 0.168989, 0.2571, 0.406325, 0.658936, 1.08177, 1.78793", \
            "0.045256, 0.169058, 0.25718, 0.406232, 0.658932, 1.0819, 1.78812", \
            "0.045404, 0.16899, 0.25713, 0.406398, 0.659365, 1.08216, 1.78822", \
            "0.04567, 0.17376, 0.25994, 0.40746, 0.65993, 1.08255, 1.78821", \
            "0.07759, 0.18753, 0.26942, 0.41358, 0.66268, 1.08368, 1.78878", \
            "0.11109, 0.21672, 0.29141, 0.42727, 0.67124, 1.08835, 1.78998" \
          );
        }
        cell_fall (delay_7x7_1) {
          values ( \
            "0.240491, 0.36052, 0.419335, 0.511425, 0.662188, 0.911545, 1.32574", \
            "0.275681, 0.395796, 0.453965, 0.545772, 0.696931, 0.946329, 1.36047", \
            "0.307625, 0.427778, 0.486208, 0.5771, 0.727598, 0.977064, 1.39143", \
            "0.356409, 0.477133, 0.535818, 0.627447, 0.777, 1.02524, 1.44054", \
            "0.427033, 0.547623, 0.606608, 0.69822, 0.848049, 1.09529, 1.50738", \
            "0.52683, 0.647712, 0.707056, 0.799989, 0.949826, 1.1985, 1.61195", \
            "0.667853, 0.811468, 0.878574, 0.975923, 1.12877, 1.37927, 1.79291" \
          );
        }
        fall_transition (delay_7x7_1) {
          values ( \
            "0.049523, 0.152773, 0.220956, 0.33649, 0.534384, 0.868884, 1.42817", \
            "0.049563, 0.152911, 0.221102, 0.336676, 0.534618, 0.869149, 1.42834", \
            "0.049569, 0.152838, 0.22107, 0.336653, 0.534599, 0.869126, 1.42857", \
            "0.049599, 0.152971, 0.221133, 0.336468, 0.5342, 0.86917, 1.42834", \
            "0.0497, 0.15281, 0.22105, 0.33665, 0.53496, 0.86888, 1.42869", \
            "0.05043, 0.15331, 0.2212, 0.33675, 0.53382, 0.87242, 1.42834", \
            "0.05311, 0.20645, 0.26459, 0.3686, 0.5547, 0.8808, 1.43334" \
          );
        }
      }
      internal_power () {
        related_pin : "A0";
        rise_power (energy_7x7_1) {
          values ( \
            "0.00726904, 0.00788257, 0.00809966, 0.00861907, 0.00872757, 0.00871096, 0.00875699", \
            "0.00716159, 0.0077254, 0.00795466, 0.00848041, 0.00867757, 0.00869667, 0.00873086", \
            "0.00710656, 0.00766858, 0.00793817, 0.0084033, 0.00854225, 0.0086651, 0.00859998", \
            "0.00712438, 0.00755296, 0.00781181, 0.00818968, 0.00821976, 0.0083514, 0.00833388", \
            "0.00740082, 0.00756337, 0.00772041, 0.00799915, 0.00816245, 0.00798543, 0.00815921", \
            "0.00819825, 0.0079787, 0.00809181, 0.00828793, 0.00897673, 0.00918243, 0.00893309", \
            "0.0100462, 0.00913158, 0.00915081, 0.0092635, 0.00966703, 0.0102482, 0.010198" \
          );
        }
        fall_power (energy_7x7_1) {
          values ( \
            "0.0109968, 0.0115029, 0.0116155, 0.0116823, 0.0117845, 0.0117735, 0.0117815", \
            "0.010878, 0.0113814, 0.0114474, 0.0114549, 0.0115343, 0.0115423, 0.0115545", \
            "0.0108355, 0.0112649, 0.0113792, 0.011425, 0.0114199, 0.0114525, 0.0114606", \
            "0.0108957, 0.0111872, 0.011314, 0.0113984, 0.0114154, 0.0113934, 0.0114601", \
            "0.0112867, 0.0112504, 0.0113661, 0.0114906, 0.0115699, 0.0115935, 0.0115982", \
            "0.012257, 0.0116758, 0.0117424, 0.0118326, 0.011922, 0.0119393, 0.0119782", \
            "0.014306, 0.0128839, 0.0128526, 0.012882, 0.0129537, 0.013008, 0.0130261" \
          );
        }
      }
      internal_power () {
        related_pin : "A1";
        rise_power (energy_7x7_1) {
          values ( \
            "0.00700051, 0.00757626, 0.00779477, 0.00826027, 0.00842022, 0.00842763, 0.00840979", \
            "0.00688404, 0.00741689, 0.00764873, 0.00817244, 0.00830221, 0.00844251, 0.00839121", \
            "0.00682466, 0.00735256, 0.00761944, 0.00810405, 0.00820041, 0.00828134, 0.00824627", \
            "0.00683756, 0.00723203, 0.00748981, 0.00786574, 0.00788122, 0.00804432, 0.0080255", \
            "0.0071082, 0.00723556, 0.00738472, 0.007656, 0.00781318, 0.0076362, 0.00785614", \
            "0.00789855, 0.00764753, 0.00775349, 0.00794189, 0.00863296, 0.00882234, 0.00858665", \
            "0.00973751, 0.00879773, 0.00880987, 0.00891577, 0.00931254, 0.00993755, 0.00984467" \
          );
        }
        fall_power (energy_7x7_1) {
          values ( \
            "0.011436, 0.0119477, 0.0120594, 0.0121249, 0.0122176, 0.0121914, 0.0122037", \
            "0.0113095, 0.0118136, 0.0118807, 0.0118816, 0.0119495, 0.0119578, 0.0119669", \
            "0.0112628, 0.0116932, 0.0118077, 0.0118457, 0.0118316, 0.0118662, 0.0118722", \
            "0.0113182, 0.0116057, 0.0117264, 0.0118047, 0.0118021, 0.0117817, 0.01185", \
            "0.0117065, 0.0116694, 0.0117853, 0.0119038, 0.0119774, 0.0119791, 0.0119971", \
            "0.0126753, 0.0120925, 0.0121584, 0.0122478, 0.0123307, 0.0123364, 0.0123782", \
            "0.0147241, 0.0132997, 0.013268, 0.0132959, 0.0133646, 0.0134077, 0.0133781" \
          );
        }
      }
      internal_power () {
        related_pin : "S";
        when : "!A0&A1";
        rise_power (energy_7x7_1) {
          values ( \
            "0.0078136, 0.00841412, 0.00868143, 0.0090995, 0.00899701, 0.00906381, 0.00903733", \
            "0.00751228, 0.00797156, 0.00829476, 0.00878811, 0.00888872, 0.00898473, 0.00891182", \
            "0.00745355, 0.00804492, 0.00826266, 0.00871432, 0.00894783, 0.00901796, 0.00892024", \
            "0.00750736, 0.00795901, 0.00818462, 0.00860235, 0.00866212, 0.00873017, 0.00875563", \
            "0.00788248, 0.00812517, 0.0083188, 0.00864732, 0.00890069, 0.008916, 0.00896749", \
            "0.00901223, 0.00895648, 0.00910869, 0.00940793, 0.0101489, 0.0102413, 0.0101115", \
            "0.0118619, 0.0112408, 0.0112953, 0.0114659, 0.0120136, 0.0127179, 0.0128457" \
          );
        }
        fall_power (energy_7x7_1) {
          values ( \
            "0.0161936, 0.0166966, 0.0168101, 0.0168954, 0.0171314, 0.0171153, 0.0171253", \
            "0.0159376, 0.0164662, 0.0165099, 0.0166059, 0.0166163, 0.0166632, 0.0166954", \
            "0.0158875, 0.0164653, 0.0165801, 0.0166078, 0.0166154, 0.0166762, 0.0166913", \
            "0.0159435, 0.016409, 0.0165141, 0.0165932, 0.0165676, 0.0166498, 0.0166902", \
            "0.016311, 0.0165833, 0.0167383, 0.0168665, 0.0169232, 0.0170166, 0.0170415", \
            "0.0174086, 0.0173261, 0.0174493, 0.0175801, 0.017683, 0.0176688, 0.0177445", \
            "0.0202123, 0.0195189, 0.0195738, 0.0196711, 0.0197953, 0.0198343, 0.0199017" \
          );
        }
      }
      internal_power () {
        related_pin : "S";
        when : "A0&!A1";
        rise_power (energy_7x7_1) {
          values ( \
            "0.0141854, 0.0147366, 0.01495, 0.0154383, 0.0158752, 0.0158197, 0.0157923", \
            "0.0139819, 0.0145986, 0.0147352, 0.0152208, 0.015432, 0.0154371, 0.01544", \
            "0.0139379, 0.0145281, 0.0147943, 0.0151858, 0.0153593, 0.0153894, 0.0153707", \
            "0.0139613, 0.0146196, 0.0148792, 0.0153383, 0.0154667, 0.0154612, 0.0154534", \
            "0.0141548, 0.0147281, 0.0150298, 0.0154437, 0.0154483, 0.0153685, 0.0154689", \
            "0.0147274, 0.0153369, 0.0156974, 0.0161818, 0.0161665, 0.0161108, 0.0161736", \
            "0.0161243, 0.0167346, 0.0170328, 0.0176758, 0.0176106, 0.0174033, 0.0173034" \
          );
        }
        fall_power (energy_7x7_1) {
          values ( \
            "0.0112869, 0.0118572, 0.0119595, 0.0120402, 0.0117552, 0.0117932, 0.0118173", \
            "0.0110138, 0.0115197, 0.0116768, 0.0117743, 0.0117221, 0.0117785, 0.0117999", \
            "0.0109578, 0.0115337, 0.0116137, 0.011674, 0.0116909, 0.0117496, 0.0117633", \
            "0.0109839, 0.0115644, 0.0116724, 0.0117261, 0.011688, 0.0117242, 0.011806", \
            "0.0111974, 0.0117773, 0.0118938, 0.0119992, 0.0120754, 0.0120827, 0.0120907", \
            "0.0117994, 0.0123277, 0.0124749, 0.0126101, 0.0125571, 0.0126161, 0.0126513", \
            "0.0132227, 0.0136566, 0.013804, 0.0139582, 0.0139831, 0.014023, 0.0140667" \
          );
        }
      }
      internal_power () {
        related_pin : "S";
        rise_power (energy_7x7_1) {
          values ( \
            "0.0141854, 0.0147366, 0.01495, 0.0154383, 0.0158752, 0.0158197, 0.0157923", \
            "0.0139819, 0.0145986, 0.0147352, 0.0152208, 0.015432, 0.0154371, 0.01544", \
            "0.0139379, 0.0145281, 0.0147943, 0.0151858, 0.0153593, 0.0153894, 0.0153707", \
            "0.0139613, 0.0146196, 0.0148792, 0.0153383, 0.0154667, 0.0154612, 0.0154534", \
            "0.0141548, 0.0147281, 0.0150298, 0.0154437, 0.0154483, 0.0153685, 0.0154689", \
            "0.0147274, 0.0153369, 0.0156974, 0.0161818, 0.0161665, 0.0161108, 0.0161736", \
            "0.0161243, 0.0167346, 0.0170328, 0.0176758, 0.0176106, 0.0174033, 0.0173034" \
          );
        }
        fall_power (energy_7x7_1) {
          values ( \
            "0.0112869, 0.0118572, 0.0119595, 0.0120402, 0.0117552, 0.0117932, 0.0118173", \
            "0.0110138, 0.0115197, 0.0116768, 0.0117743, 0.0117221, 0.0117785, 0.0117999", \
            "0.0109578, 0.0115337, 0.0116137, 0.011674, 0.0116909, 0.0117496, 0.0117633", \
            "0.0109839, 0.0115644, 0.0116724, 0.0117261, 0.011688, 0.0117242, 0.011806", \
            "0.0111974, 0.0117773, 0.0118938, 0.0119992, 0.0120754, 0.0120827, 0.0120907", \
            "0.0117994, 0.0123277, 0.0124749, 0.0126101, 0.0125571, 0.0126161, 0.0126513", \
            "0.0132227, 0.0136566, 0.013804, 0.0139582, 0.0139831, 0.014023, 0.0140667" \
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
