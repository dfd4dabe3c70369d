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
    cell_leakage_power : 319.963;
    leakage_power () {
      when : "!A&!TE_B";
      value : 397.708;
    }
    leakage_power () {
      when : "!A&TE_B";
      value : 148.759;
    }
    leakage_power () {
      when : "A&!TE_B";
      value : 609.595;
    }
    leakage_power () {
      when : "A&TE_B";
      value : 123.788;
    }
    pin (A) {
      direction : input;
      capacitance : 0.01649;
      rise_capacitance : 0.016471;
      fall_capacitance : 0.01649;
      max_transition : 2.5074;
    }
    pin (TE_B) {
      direction : input;
      capacitance : 0.0102228;
      rise_capacitance : 0.00992706;
      fall_capacitance : 0.0102228;
      max_transition : 2.5074;
    }
    pin (Z) {
      direction : output;
      function : "!A";
      three_state : "TE_B";
      capacitance : 0.014978;
      max_capacitance : 1.2;
      min_capacitance : 0.001;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_7x7_0) {
          values ( \
            "0.026963, 0.152592, 0.234812, 0.370401, 0.597251, 0.97514, 1.60492", \
            "0.0466597, 0.178733, 0.260859, 0.396981, 0.624186, 1.00236, 1.63186", \
            "0.0569987, 0.206417, 0.288524, 0.423954, 0.651181, 1.02919, 1.65956", \
            "0.0708716, 0.263094, 0.345154, 0.480239, 0.706453, 1.0843, 1.71448", \
            "0.0889222, 0.349422, 0.454737, 0.595112, 0.820407, 1.19694, 1.82532", \
            "0.111163, 0.461419, 0.607493, 0.799018, 1.05151, 1.42592, 2.05236", \
            "0.136904, 0.604409, 0.803127, 1.06851, 1.42056, 1.88013, 2.51305" \
          );
        }
        rise_transition (delay_7x7_0) {
          values ( \
            "0.019152, 0.18828, 0.301921, 0.49005, 0.805321, 1.33012, 2.20552", \
            "0.034595, 0.188286, 0.301962, 0.490227, 0.805125, 1.33039, 2.20468", \
            "0.046304, 0.190992, 0.302099, 0.490125, 0.805183, 1.32972, 2.20537", \
            "0.064931, 0.214895, 0.312237, 0.490495, 0.805244, 1.33038, 2.20549", \
            "0.095139, 0.285875, 0.369593, 0.52216, 0.81098, 1.33004, 2.2051", \
            "0.14528, 0.4012, 0.50778, 0.65205, 0.89489, 1.35699, 2.20586", \
            "0.23187, 0.57338, 0.719, 0.91246, 1.17302, 1.5624, 2.29772" \
          );
        }
        cell_fall (delay_7x7_0) {
          values ( \
            "0.0210055, 0.100216, 0.152682, 0.239293, 0.384131, 0.625219, 1.02737", \
            "0.0406738, 0.131248, 0.183302, 0.268292, 0.412579, 0.654268, 1.05612", \
            "0.0509995, 0.162461, 0.214706, 0.300484, 0.442807, 0.682505, 1.08478", \
            "0.0647538, 0.219525, 0.277797, 0.36372, 0.507114, 0.744349, 1.14144", \
            "0.0821157, 0.299774, 0.38258, 0.488623, 0.634219, 0.872776, 1.26891", \
            "0.102498, 0.406354, 0.525183, 0.677457, 0.873184, 1.12742, 1.52488", \
            "0.123855, 0.544525, 0.712528, 0.93085, 1.21359, 1.57382, 2.03359" \
          );
        }
        fall_transition (delay_7x7_0) {
          values ( \
            "0.011131, 0.116288, 0.18644, 0.301717, 0.4955, 0.816888, 1.35491", \
            "0.026486, 0.116168, 0.18619, 0.301769, 0.495422, 0.817541, 1.35399", \
            "0.038069, 0.1232, 0.187484, 0.301573, 0.495568, 0.817365, 1.35529", \
            "0.056835, 0.154623, 0.206464, 0.308274, 0.494825, 0.816982, 1.35505", \
            "0.087451, 0.223227, 0.276368, 0.35714, 0.51747, 0.81911, 1.35547", \
            "0.13835, 0.33167, 0.40478, 0.49993, 0.63371, 0.88411, 1.36723", \
            "0.22572, 0.50092, 0.60563, 0.74021, 0.91527, 1.14896, 1.53877" \
          );
        }
      }
      timing () {
        related_pin : "TE_B";
        timing_sense : negative_unate;
        timing_type : three_state_enable;
        cell_rise (delay_7x7_0) {
          values ( \
            "0.0304819, 0.150573, 0.232466, 0.367776, 0.594528, 0.972399, 1.60192", \
            "0.0551491, 0.17945, 0.261163, 0.396707, 0.623424, 1.00121, 1.63102", \
            "0.0678609, 0.205595, 0.287287, 0.422543, 0.649421, 1.02721, 1.65691", \
            "0.0798107, 0.256354, 0.339246, 0.47475, 0.701501, 1.07961, 1.70914", \
            "0.0789323, 0.33391, 0.435642, 0.578084, 0.805658, 1.18378, 1.81406", \
            "0.0342334, 0.429548, 0.57095, 0.755735, 1.00986, 1.39091, 2.02238", \
            "-0.129352, 0.509936, 0.724045, 0.989397, 1.33051, 1.78588, 2.43408" \
          );
        }
        rise_transition (delay_7x7_0) {
          values ( \
            "0.018307, 0.187767, 0.301809, 0.49023, 0.80529, 1.33029, 2.20518", \
            "0.025975, 0.187796, 0.301827, 0.48999, 0.805346, 1.33017, 2.20553", \
            "0.035863, 0.189467, 0.301936, 0.49029, 0.805142, 1.33002, 2.20501", \
            "0.054895, 0.205818, 0.30925, 0.491033, 0.804945, 1.33026, 2.20458", \
            "0.089952, 0.261118, 0.351605, 0.51447, 0.81068, 1.33019, 2.20539", \
            "0.15355, 0.37033, 0.46785, 0.61603, 0.87392, 1.35254, 2.20562", \
            "0.26993, 0.56647, 0.68285, 0.84899, 1.10007, 1.5107, 2.28097" \
          );
        }
        cell_fall (delay_7x7_0) {
          values ( \
            "0.0823712, 0.167047, 0.219649, 0.306135, 0.450834, 0.691884, 1.09379", \
            "0.115364, 0.200175, 0.252482, 0.338914, 0.483627, 0.724807, 1.12668", \
            "0.145651, 0.231429, 0.283583, 0.369679, 0.514136, 0.755213, 1.15736", \
            "0.189615, 0.280845, 0.333617, 0.419975, 0.563971, 0.804794, 1.20735", \
            "0.247979, 0.34885, 0.402404, 0.489828, 0.634102, 0.874729, 1.27616", \
            "0.322525, 0.440494, 0.495338, 0.5831, 0.729026, 0.968886, 1.36946", \
            "0.416087, 0.562761, 0.62151, 0.711068, 0.85814, 1.10093, 1.5001" \
          );
        }
        fall_transition (delay_7x7_0) {
          values ( \
            "0.019114, 0.11818, 0.186895, 0.302111, 0.4954, 0.817244, 1.35408", \
            "0.019215, 0.118147, 0.186975, 0.302027, 0.495496, 0.817815, 1.35456", \
            "0.021026, 0.118319, 0.186919, 0.302041, 0.494841, 0.816905, 1.35528", \
            "0.026472, 0.120392, 0.188079, 0.302259, 0.495466, 0.817722, 1.3536", \
            "0.036038, 0.12546, 0.19141, 0.30412, 0.49626, 0.81742, 1.35514", \
            "0.05119, 0.13534, 0.19784, 0.30797, 0.49866, 0.81782, 1.35486", \
            "0.07515, 0.15596, 0.21343, 0.31725, 0.50293, 0.8221, 1.35626" \
          );
        }
      }
      timing () {
        related_pin : "TE_B";
        timing_sense : positive_unate;
        timing_type : three_state_disable;
        cell_rise (delay_7x7_0) {
          values ( \
            "0.0543278, 0.0543278, 0.0543278, 0.0543278, 0.0543278, 0.0543278, 0.0543278", \
            "0.088598, 0.088598, 0.088598, 0.088598, 0.088598, 0.088598, 0.088598", \
            "0.109409, 0.109409, 0.109409, 0.109409, 0.109409, 0.109409, 0.109409", \
            "0.141295, 0.141295, 0.141295, 0.141295, 0.141295, 0.141295, 0.141295", \
            "0.186116, 0.186116, 0.186116, 0.186116, 0.186116, 0.186116, 0.186116", \
            "0.243246, 0.243246, 0.243246, 0.243246, 0.243246, 0.243246, 0.243246", \
            "0.311676, 0.311676, 0.311676, 0.311676, 0.311676, 0.311676, 0.311676" \
          );
        }
        rise_transition (delay_7x7_0) {
          values ( \
            "0.0543278, 0.0543278, 0.0543278, 0.0543278, 0.0543278, 0.0543278, 0.0543278", \
            "0.088598, 0.088598, 0.088598, 0.088598, 0.088598, 0.088598, 0.088598", \
            "0.109409, 0.109409, 0.109409, 0.109409, 0.109409, 0.109409, 0.109409", \
            "0.141295, 0.141295, 0.141295, 0.141295, 0.141295, 0.141295, 0.141295", \
            "0.186116, 0.186116, 0.186116, 0.186116, 0.186116, 0.186116, 0.186116", \
            "0.243246, 0.243246, 0.243246, 0.243246, 0.243246, 0.243246, 0.243246", \
            "0.311676, 0.311676, 0.311676, 0.311676, 0.311676, 0.311676, 0.311676" \
          );
        }
        cell_fall (delay_7x7_0) {
          values ( \
            "0.0186278, 0.0186278, 0.0186278, 0.0186278, 0.0186278, 0.0186278, 0.0186278", \
            "0.0204727, 0.0204727, 0.0204727, 0.0204727, 0.0204727, 0.0204727, 0.0204727", \
            "0.0220063, 0.0220063, 0.0220063, 0.0220063, 0.0220063, 0.0220063, 0.0220063", \
            "0.0262056, 0.0262056, 0.0262056, 0.0262056, 0.0262056, 0.0262056, 0.0262056", \
            "0.0350463, 0.0350463, 0.0350463, 0.0350463, 0.0350463, 0.0350463, 0.0350463", \
            "0.0529717, 0.0529717, 0.0529717, 0.0529717, 0.0529717, 0.0529717, 0.0529717", \
            "0.0892706, 0.0892706, 0.0892706, 0.0892706, 0.0892706, 0.0892706, 0.0892706" \
          );
        }
        fall_transition (delay_7x7_0) {
          values ( \
            "0.0186278, 0.0186278, 0.0186278, 0.0186278, 0.0186278, 0.0186278, 0.0186278", \
            "0.0204727, 0.0204727, 0.0204727, 0.0204727, 0.0204727, 0.0204727, 0.0204727", \
            "0.0220063, 0.0220063, 0.0220063, 0.0220063, 0.0220063, 0.0220063, 0.0220063", \
            "0.0262056, 0.0262056, 0.0262056, 0.0262056, 0.0262056, 0.0262056, 0.0262056", \
            "0.0350463, 0.0350463, 0.0350463, 0.0350463, 0.0350463, 0.0350463, 0.0350463", \
            "0.0529717, 0.0529717, 0.0529717, 0.0529717, 0.0529717, 0.0529717, 0.0529717", \
            "0.0892706, 0.0892706, 0.0892706, 0.0892706, 0.0892706, 0.0892706, 0.0892706" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_7x7_0) {
          values ( \
            "0.0188134, 0.0211675, 0.0213201, 0.0213988, 0.0217873, 0.0218139, 0.0217847", \
            "0.0187685, 0.0200466, 0.0202184, 0.0206716, 0.0209928, 0.0211514, 0.0211726", \
            "0.0195835, 0.0197202, 0.0199676, 0.0201291, 0.02052, 0.020711, 0.0209326", \
            "0.0216734, 0.0200813, 0.0200599, 0.020039, 0.0200135, 0.0202213, 0.0204044", \
            "0.0265258, 0.0223742, 0.0216161, 0.021066, 0.0206133, 0.0202103, 0.0197802", \
            "0.0371166, 0.0288334, 0.0270528, 0.0252368, 0.023548, 0.0221191, 0.0207998", \
            "0.0593386, 0.044957, 0.041152, 0.0372684, 0.033458, 0.0294502, 0.026007" \
          );
        }
        fall_power (energy_7x7_0) {
          values ( \
            "-0.00317328, -0.000838333, -0.000671932, -0.000575942, -0.000867715, -0.000850627, -0.000813274", \
            "-0.00351282, -0.00172075, -0.00124487, -0.000928582, -0.000762067, -0.000631657, -0.00055309", \
            "-0.00277688, -0.00198263, -0.00159427, -0.00120421, -0.000913588, -0.000696178, -0.000599265", \
            "-0.000729216, -0.00183164, -0.00161293, -0.00133355, -0.00102034, -0.000768612, -0.000557523", \
            "0.00413989, 8.21428e-05, -0.000398096, -0.000612181, -0.000616978, -0.0005368, -0.000406696", \
            "0.0147876, 0.00632251, 0.00456649, 0.00306055, 0.00189691, 0.0011398, 0.000709565", \
            "0.037072, 0.0224575, 0.0184809, 0.0145386, 0.0108629, 0.00774194, 0.00535522" \
          );
        }
      }
      internal_power () {
        related_pin : "TE_B";
        rise_power (energy_7x7_0) {
          values ( \
            "0.0353952, 0.0351643, 0.0358089, 0.0357256, 0.0356953, 0.0356931, 0.0356087", \
            "0.0351813, 0.0349038, 0.0349076, 0.0348844, 0.0348612, 0.0348278, 0.0347926", \
            "0.0352298, 0.0351306, 0.0349748, 0.0348831, 0.0348828, 0.034847, 0.0347926", \
            "0.0355169, 0.0354869, 0.0354511, 0.0352274, 0.0352835, 0.0353317, 0.0352364", \
            "0.0363476, 0.0363302, 0.0362549, 0.0361704, 0.0360777, 0.0359963, 0.0360162", \
            "0.0384324, 0.038197, 0.0382248, 0.0381776, 0.037948, 0.0380515, 0.0384758", \
            "0.0431333, 0.0424538, 0.042412, 0.0424224, 0.0424856, 0.0421054, 0.042483" \
          );
        }
        fall_power (energy_7x7_0) {
          values ( \
            "0.0272806, 0.0271057, 0.0278574, 0.0278103, 0.0278152, 0.0278219, 0.0278271", \
            "0.0269919, 0.0268616, 0.026864, 0.0268498, 0.0268537, 0.0268619, 0.0268646", \
            "0.0270365, 0.0269566, 0.0269223, 0.0268055, 0.0268558, 0.0268656, 0.0268702", \
            "0.0273227, 0.0273458, 0.0273452, 0.0273221, 0.0272113, 0.0272792, 0.0272948", \
            "0.0280954, 0.0281127, 0.0281312, 0.0280047, 0.027918, 0.0278781, 0.0279847", \
            "0.029931, 0.0299642, 0.0299651, 0.0299558, 0.0298259, 0.0297881, 0.0297929", \
            "0.0340332, 0.0340889, 0.0340932, 0.0340979, 0.0341083, 0.034025, 0.0339507" \
          );
        }
      }
    }
  }
  cell (otr_mux2_2) {
    area : 19.9584;
    cell_leakage_power : 286.621;
    leakage_power () {
      when : "!A0&!A1&!S";
      value : 295.986;
    }
    leakage_power () {
      when : "!A0&!A1&S";
      value : 330.411;
    }
    leakage_power () {
      when : "!A0&A1&!S";
      value : 286.567;
    }
    leakage_power () {
      when : "!A0&A1&S";
      value : 289.271;
    }
    leakage_power () {
      when : "A0&!A1&!S";
      value : 254.847;
    }
    leakage_power () {
      when : "A0&!A1&S";
      value : 320.99;
    }
    leakage_power () {
      when : "A0&A1&!S";
      value : 240.237;
    }
    leakage_power () {
      when : "A0&A1&S";
      value : 274.661;
    }
    pin (A0) {
      direction : input;
      capacitance : 0.00272529;
      rise_capacitance : 0.00272424;
      fall_capacitance : 0.00272529;
      max_transition : 2.5074;
    }
    pin (A1) {
      direction : input;
      capacitance : 0.00271008;
      rise_capacitance : 0.00270916;
      fall_capacitance : 0.00271008;
      max_transition : 2.5074;
    }
    pin (S) {
      direction : input;
      capacitance : 0.0062535;
      rise_capacitance : 0.00623538;
      fall_capacitance : 0.0062535;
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
            "0.10814, 0.179868, 0.217977, 0.277893, 0.376754, 0.541272, 0.814603", \
            "0.138067, 0.209944, 0.247252, 0.307187, 0.405788, 0.570244, 0.844196", \
            "0.169053, 0.240911, 0.278356, 0.337684, 0.435876, 0.600727, 0.873975", \
            "0.223282, 0.298364, 0.335935, 0.395295, 0.492822, 0.657127, 0.931145", \
            "0.300259, 0.384756, 0.423218, 0.484321, 0.582216, 0.744297, 1.0187", \
            "0.407042, 0.507182, 0.547433, 0.608693, 0.708584, 0.870206, 1.1403", \
            "0.557714, 0.680339, 0.72627, 0.790099, 0.890669, 1.05484, 1.32381" \
          );
        }
        rise_transition (delay_7x7_1) {
          values ( \
            "0.028959, 0.098998, 0.147922, 0.231246, 0.373493, 0.612032, 1.0093", \
            "0.028951, 0.099049, 0.147864, 0.231001, 0.37289, 0.612048, 1.00848", \
            "0.029248, 0.099176, 0.148109, 0.230838, 0.373561, 0.61208, 1.00874", \
            "0.036553, 0.101685, 0.148996, 0.231697, 0.373832, 0.611169, 1.00884", \
            "0.04978, 0.11049, 0.15598, 0.2361, 0.37486, 0.6119, 1.00873", \
            "0.06937, 0.1287, 0.16936, 0.24514, 0.38192, 0.61511, 1.01053", \
            "0.09888, 0.1624, 0.19796, 0.26585, 0.39476, 0.62285, 1.01443" \
          );
        }
        cell_fall (delay_7x7_1) {
          values ( \
            "0.109596, 0.184361, 0.220587, 0.276144, 0.36594, 0.513518, 0.760439", \
            "0.137178, 0.212219, 0.247909, 0.302767, 0.393106, 0.540627, 0.786373", \
            "0.165632, 0.240578, 0.276501, 0.331352, 0.420088, 0.569111, 0.815336", \
            "0.211824, 0.290342, 0.326748, 0.38196, 0.470667, 0.617497, 0.864164", \
            "0.271998, 0.359676, 0.397668, 0.454899, 0.545194, 0.690927, 0.936623", \
            "0.345165, 0.448397, 0.489119, 0.547802, 0.64002, 0.787684, 1.03122", \
            "0.428784, 0.555034, 0.601998, 0.665089, 0.759572, 0.909875, 1.15146" \
          );
        }
        fall_transition (delay_7x7_1) {
          values ( \
            "0.029213, 0.095353, 0.135868, 0.204276, 0.3222, 0.522384, 0.859468", \
            "0.02924, 0.095522, 0.135795, 0.204372, 0.322099, 0.522012, 0.857796", \
            "0.029739, 0.095847, 0.13603, 0.204708, 0.322517, 0.52302, 0.858228", \
            "0.037091, 0.099662, 0.138457, 0.205614, 0.323461, 0.522775, 0.859062", \
            "0.050126, 0.1103, 0.14758, 0.2127, 0.328, 0.52465, 0.86001", \
            "0.0698, 0.13039, 0.16402, 0.22479, 0.33585, 0.52885, 0.85971", \
            "0.09969, 0.16638, 0.19616, 0.24992, 0.35379, 0.5409, 0.86607" \
          );
        }
      }
      timing () {
        related_pin : "A1";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_7x7_1) {
          values ( \
            "0.107697, 0.179222, 0.217282, 0.277413, 0.37606, 0.54074, 0.814652", \
            "0.137661, 0.209415, 0.246719, 0.306557, 0.405225, 0.569819, 0.843744", \
            "0.168755, 0.240511, 0.277939, 0.337265, 0.435728, 0.600233, 0.87375", \
            "0.22301, 0.298046, 0.335614, 0.394969, 0.492661, 0.656992, 0.930744", \
            "0.299986, 0.384448, 0.422906, 0.483996, 0.581868, 0.74375, 1.01841", \
            "0.406756, 0.50686, 0.547104, 0.608359, 0.708237, 0.869847, 1.13979", \
            "0.557389, 0.679991, 0.725916, 0.789738, 0.890306, 1.05447, 1.32339" \
          );
        }
        rise_transition (delay_7x7_1) {
          values ( \
            "0.028831, 0.098888, 0.147957, 0.230997, 0.373328, 0.611956, 1.00958", \
            "0.028856, 0.098964, 0.147781, 0.23092, 0.373376, 0.61202, 1.00813", \
            "0.029176, 0.099095, 0.148026, 0.230798, 0.37323, 0.612056, 1.00869", \
            "0.03652, 0.101652, 0.148936, 0.231632, 0.373398, 0.610602, 1.00942", \
            "0.04976, 0.11044, 0.15592, 0.23606, 0.37481, 0.61256, 1.00809", \
            "0.06934, 0.1287, 0.16935, 0.24513, 0.3819, 0.61509, 1.01054", \
            "0.09887, 0.16241, 0.19797, 0.26585, 0.39476, 0.62289, 1.01418" \
          );
        }
        cell_fall (delay_7x7_1) {
          values ( \
            "0.109499, 0.184384, 0.22052, 0.276137, 0.365734, 0.513728, 0.760314", \
            "0.137082, 0.212205, 0.247891, 0.302828, 0.393142, 0.540712, 0.786415", \
            "0.165492, 0.240545, 0.276469, 0.331334, 0.420036, 0.569091, 0.815137", \
            "0.211624, 0.290272, 0.32668, 0.381887, 0.47057, 0.617281, 0.863843", \
            "0.271719, 0.359571, 0.39755, 0.45479, 0.544996, 0.690699, 0.93642", \
            "0.344773, 0.448244, 0.488953, 0.547673, 0.639807, 0.787287, 1.03098", \
            "0.428452, 0.554797, 0.601764, 0.664843, 0.759325, 0.909591, 1.15117" \
          );
        }
        fall_transition (delay_7x7_1) {
          values ( \
            "0.029246, 0.095348, 0.135811, 0.2044, 0.321812, 0.522683, 0.858452", \
            "0.029271, 0.09539, 0.135843, 0.204057, 0.322396, 0.521441, 0.858236", \
            "0.029749, 0.095837, 0.135891, 0.204492, 0.322579, 0.522931, 0.857502", \
            "0.037103, 0.099652, 0.13846, 0.20567, 0.323423, 0.522698, 0.858237", \
            "0.050152, 0.11027, 0.14756, 0.2126, 0.32792, 0.52452, 0.85991", \
            "0.06982, 0.13037, 0.16398, 0.2244, 0.33579, 0.52876, 0.85967", \
            "0.11384, 0.16633, 0.19615, 0.24983, 0.3538, 0.5408, 0.86704" \
          );
        }
      }
      timing () {
        related_pin : "S";
        timing_sense : non_unate;
        timing_type : combinational;
        cell_rise (delay_7x7_1) {
          values ( \
            "0.143864, 0.215917, 0.253804, 0.313749, 0.412656, 0.576865, 0.850256", \
            "0.175242, 0.247126, 0.284335, 0.344352, 0.44283, 0.607695, 0.881174", \
            "0.197413, 0.269856, 0.307169, 0.366218, 0.465152, 0.629979, 0.903058", \
            "0.228075, 0.300547, 0.337973, 0.397007, 0.494936, 0.658863, 0.932972", \
            "0.288994, 0.371446, 0.410298, 0.471351, 0.56987, 0.734033, 1.00785", \
            "0.39378, 0.489133, 0.529663, 0.591657, 0.692299, 0.85532, 1.12757", \
            "0.547087, 0.661594, 0.706403, 0.770662, 0.87274, 1.03655, 1.30897" \
          );
        }
        rise_transition (delay_7x7_1) {
          values ( \
            "0.028945, 0.098904, 0.147995, 0.231005, 0.373341, 0.611896, 1.00881", \
            "0.028981, 0.099046, 0.147931, 0.230922, 0.37301, 0.611991, 1.00962", \
            "0.029043, 0.098886, 0.148184, 0.23142, 0.373348, 0.611761, 1.00942", \
            "0.029078, 0.098949, 0.147728, 0.231607, 0.373418, 0.612022, 1.00912", \
            "0.044134, 0.10898, 0.15539, 0.23593, 0.37532, 0.61254, 1.00812", \
            "0.06079, 0.12338, 0.16659, 0.24386, 0.38046, 0.61506, 1.01086", \
            "0.08616, 0.15059, 0.18968, 0.26106, 0.39326, 0.62133, 1.0158" \
          );
        }
        cell_fall (delay_7x7_1) {
          values ( \
            "0.142832, 0.213941, 0.249253, 0.304203, 0.393753, 0.54165, 0.787856", \
            "0.175639, 0.246394, 0.281128, 0.336181, 0.425397, 0.574133, 0.819984", \
            "0.199569, 0.270875, 0.305754, 0.360237, 0.449571, 0.597656, 0.844187", \
            "0.234632, 0.305802, 0.340665, 0.394915, 0.482879, 0.631235, 0.878071", \
            "0.284523, 0.356363, 0.391819, 0.446226, 0.53378, 0.681289, 0.926646", \
            "0.354817, 0.427055, 0.462885, 0.517985, 0.606244, 0.752605, 0.997729", \
            "0.453757, 0.527789, 0.563817, 0.619044, 0.707468, 0.854374, 1.09894" \
          );
        }
        fall_transition (delay_7x7_1) {
          values ( \
            "0.029233, 0.092134, 0.133041, 0.202624, 0.321319, 0.522404, 0.858649", \
            "0.029265, 0.092167, 0.133296, 0.202544, 0.32175, 0.52303, 0.858574", \
            "0.029259, 0.092061, 0.133298, 0.202486, 0.321758, 0.523054, 0.859154", \
            "0.029226, 0.092104, 0.133186, 0.202971, 0.321649, 0.522515, 0.859041", \
            "0.02966, 0.09232, 0.1333, 0.20172, 0.32062, 0.52263, 0.85859", \
            "0.03061, 0.09362, 0.1347, 0.20293, 0.32163, 0.52096, 0.85575", \
            "0.03422, 0.09656, 0.1375, 0.20491, 0.32191, 0.52209, 0.85902" \
          );
        }
      }
      internal_power () {
        related_pin : "A0";
        rise_power (energy_7x7_1) {
          values ( \
            "0.00981785, 0.0106129, 0.0112609, 0.0114837, 0.0113421, 0.011359, 0.0110417", \
            "0.00961135, 0.0103661, 0.0110529, 0.0113322, 0.0113227, 0.011228, 0.011038", \
            "0.00962581, 0.0102854, 0.0109264, 0.0112419, 0.0111857, 0.0113359, 0.0109455", \
            "0.0100301, 0.0100748, 0.0103459, 0.0103581, 0.0103093, 0.0103385, 0.0101089", \
            "0.0111576, 0.0106788, 0.0110393, 0.0117564, 0.0116623, 0.011238, 0.011341", \
            "0.0136699, 0.012098, 0.0121695, 0.0127806, 0.0139063, 0.012628, 0.0123064", \
            "0.0188538, 0.0157151, 0.015583, 0.0156947, 0.0166977, 0.0171348, 0.0165317" \
          );
        }
        fall_power (energy_7x7_1) {
          values ( \
            "0.0150135, 0.015627, 0.0157786, 0.0158585, 0.0160177, 0.0160434, 0.0160535", \
            "0.0148296, 0.0153526, 0.0154476, 0.0155468, 0.015651, 0.0156865, 0.0157028", \
            "0.0149127, 0.0152665, 0.0154204, 0.0154682, 0.0155771, 0.0156528, 0.0157035", \
            "0.015468, 0.015372, 0.0155215, 0.0156634, 0.0157074, 0.0157328, 0.01595", \
            "0.0168373, 0.0159504, 0.0160545, 0.0161675, 0.0161953, 0.0163491, 0.0163747", \
            "0.0196726, 0.0175852, 0.0175584, 0.017608, 0.0176726, 0.0176945, 0.0177274", \
            "0.025269, 0.0214618, 0.0212056, 0.0210767, 0.0210702, 0.021031, 0.0211381" \
          );
        }
      }
      internal_power () {
        related_pin : "A1";
        rise_power (energy_7x7_1) {
          values ( \
            "0.00945422, 0.0102117, 0.0108813, 0.0111254, 0.0109248, 0.0108394, 0.0106443", \
            "0.00925095, 0.00998226, 0.0106026, 0.0109152, 0.0108226, 0.010717, 0.010619", \
            "0.00926822, 0.00989319, 0.0105327, 0.0108586, 0.0108729, 0.0108753, 0.0105806", \
            "0.00967429, 0.00968406, 0.00995027, 0.0099595, 0.0099187, 0.00999791, 0.00968766", \
            "0.010802, 0.0102876, 0.0106442, 0.0113557, 0.0112503, 0.0108208, 0.0109462", \
            "0.0133119, 0.0117075, 0.011772, 0.0123795, 0.0135152, 0.0122183, 0.0117606", \
            "0.0184909, 0.0153252, 0.015186, 0.0152913, 0.016293, 0.0167244, 0.016105" \
          );
        }
        fall_power (energy_7x7_1) {
          values ( \
            "0.0154817, 0.0161025, 0.016248, 0.0163205, 0.016461, 0.0164871, 0.0165008", \
            "0.0153016, 0.0158322, 0.0159116, 0.0160015, 0.0161007, 0.0161323, 0.0161592", \
            "0.015385, 0.015725, 0.0158754, 0.015918, 0.016006, 0.0160931, 0.0161439", \
            "0.0159406, 0.015846, 0.0159898, 0.0161218, 0.016164, 0.0161965, 0.0163966", \
            "0.0173091, 0.0164234, 0.016529, 0.0166333, 0.0166463, 0.0168001, 0.0168191", \
            "0.0201431, 0.0180581, 0.0180324, 0.0180804, 0.0181349, 0.0181522, 0.0181858", \
            "0.0257378, 0.0219329, 0.0216793, 0.0215467, 0.0215319, 0.0214867, 0.0215871" \
          );
        }
      }
      internal_power () {
        related_pin : "S";
        when : "!A0&A1";
        rise_power (energy_7x7_1) {
          values ( \
            "0.0105206, 0.0113503, 0.0119829, 0.0121742, 0.011784, 0.0117322, 0.0114831", \
            "0.0101145, 0.0108049, 0.011511, 0.0117276, 0.011647, 0.0116482, 0.0114146", \
            "0.0101499, 0.0108805, 0.0114472, 0.0117274, 0.0117621, 0.0115869, 0.0114086", \
            "0.0106215, 0.0108231, 0.0112018, 0.0112651, 0.0113815, 0.0112963, 0.0111217", \
            "0.0120929, 0.0119253, 0.0124246, 0.0131303, 0.0128785, 0.0128079, 0.0127462", \
            "0.0158152, 0.014703, 0.0149098, 0.0156499, 0.0170787, 0.0156428, 0.0154756", \
            "0.0240681, 0.0216257, 0.0215712, 0.0219492, 0.0232506, 0.0232553, 0.0232865" \
          );
        }
        fall_power (energy_7x7_1) {
          values ( \
            "0.0219777, 0.0226484, 0.022778, 0.0228183, 0.0232765, 0.0232891, 0.0233034", \
            "0.0216641, 0.0223611, 0.0224192, 0.0224918, 0.0226433, 0.0227328, 0.022768", \
            "0.0217278, 0.022275, 0.0224368, 0.0225101, 0.0226268, 0.0226661, 0.02274", \
            "0.0222072, 0.0225394, 0.0227148, 0.0228694, 0.0229856, 0.0230938, 0.0231692", \
            "0.0236525, 0.0235036, 0.0236845, 0.0237724, 0.0237945, 0.0240525, 0.0241477", \
            "0.0273263, 0.0263315, 0.0264291, 0.0265763, 0.0266224, 0.0267419, 0.0269085", \
            "0.0355415, 0.0332264, 0.0331839, 0.0332144, 0.0332672, 0.0332605, 0.0334193" \
          );
        }
      }
      internal_power () {
        related_pin : "S";
        when : "A0&!A1";
        rise_power (energy_7x7_1) {
          values ( \
            "0.0191102, 0.0198065, 0.020483, 0.0206986, 0.0210562, 0.0208343, 0.0207559", \
            "0.0189109, 0.0197183, 0.0202197, 0.0205483, 0.0205436, 0.020521, 0.020109", \
            "0.0189493, 0.0198046, 0.0204712, 0.0205432, 0.0205998, 0.0204861, 0.0202577", \
            "0.0191845, 0.019862, 0.0201044, 0.0203074, 0.0202743, 0.0202362, 0.0200343", \
            "0.0198893, 0.0207796, 0.0216474, 0.0213589, 0.0212852, 0.021203, 0.0210228", \
            "0.0216215, 0.0225314, 0.0230058, 0.0230336, 0.0233408, 0.0228101, 0.0221585", \
            "0.0255612, 0.0264535, 0.0268552, 0.0265551, 0.0266363, 0.0268442, 0.027387" \
          );
        }
        fall_power (energy_7x7_1) {
          values ( \
            "0.0148634, 0.0155304, 0.0157069, 0.015722, 0.0153763, 0.0154371, 0.0154928", \
            "0.0145613, 0.0151281, 0.0153594, 0.0154248, 0.0154194, 0.0155088, 0.0155393", \
            "0.0145777, 0.0152701, 0.0153454, 0.0153745, 0.0155079, 0.0155422, 0.015572", \
            "0.0147997, 0.0155079, 0.0157258, 0.0157702, 0.0157998, 0.0159369, 0.0159767", \
            "0.0154831, 0.0161894, 0.0163513, 0.0163918, 0.016488, 0.0165642, 0.0166663", \
            "0.0171652, 0.0177657, 0.0179395, 0.0180665, 0.0181541, 0.0181984, 0.0182944", \
            "0.0209954, 0.0214118, 0.0215753, 0.0217016, 0.0218442, 0.0219238, 0.0219847" \
          );
        }
      }
      internal_power () {
        related_pin : "S";
        rise_power (energy_7x7_1) {
          values ( \
            "0.0191102, 0.0198065, 0.020483, 0.0206986, 0.0210562, 0.0208343, 0.0207559", \
            "0.0189109, 0.0197183, 0.0202197, 0.0205483, 0.0205436, 0.020521, 0.020109", \
            "0.0189493, 0.0198046, 0.0204712, 0.0205432, 0.0205998, 0.0204861, 0.0202577", \
            "0.0191845, 0.019862, 0.0201044, 0.0203074, 0.0202743, 0.0202362, 0.0200343", \
            "0.0198893, 0.0207796, 0.0216474, 0.0213589, 0.0212852, 0.021203, 0.0210228", \
            "0.0216215, 0.0225314, 0.0230058, 0.0230336, 0.0233408, 0.0228101, 0.0221585", \
            "0.0255612, 0.0264535, 0.0268552, 0.0265551, 0.0266363, 0.0268442, 0.027387" \
          );
        }
        fall_power (energy_7x7_1) {
          values ( \
            "0.0148634, 0.0155304, 0.0157069, 0.015722, 0.0153763, 0.0154371, 0.0154928", \
            "0.0145613, 0.0151281, 0.0153594, 0.0154248, 0.0154194, 0.0155088, 0.0155393", \
            "0.0145777, 0.0152701, 0.0153454, 0.0153745, 0.0155079, 0.0155422, 0.015572", \
            "0.0147997, 0.0155079, 0.0157258, 0.0157702, 0.0157998, 0.0159369, 0.0159767", \
            "0.0154831, 0.0161894, 0.0163513, 0.0163918, 0.016488, 0.0165642, 0.0166663", \
            "0.0171652, 0.0177657, 0.0179395, 0.0180665, 0.0181541, 0.0181984, 0.0182944", \
            "0.0209954, 0.0214118, 0.0215753, 0.0217016, 0.0218442, 0.0219238, 0.0219847" \
          );
        }
      }
    }
  }
}
