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
      capacitance : 0.00301899;
      rise_capacitance : 0.00301795;
      fall_capacitance : 0.00301899;
      max_transition : 2.5074;
    }
    pin (A1) {
      direction : input;
      capacitance : 0.00294566;
      rise_capacitance : 0.00294475;
      fall_capacitance : 0.00294566;
      max_transition : 2.5074;
    }
    pin (S) {
      direction : input;
      capacitance : 0.00635462;
      rise_capacitance : 0.00633644;
      fall_capacitance : 0.00635462;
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
            "0.109039, 0.180886, 0.218855, 0.279032, 0.377813, 0.542392, 0.816423", \
            "0.138858, 0.210849, 0.248011, 0.308113, 0.406774, 0.571242, 0.845374", \
            "0.169808, 0.241781, 0.279253, 0.33854, 0.437033, 0.601516, 0.875144", \
            "0.224112, 0.299302, 0.336872, 0.396212, 0.493951, 0.658016, 0.931713", \
            "0.301206, 0.385852, 0.42434, 0.485487, 0.583146, 0.745328, 1.01955", \
            "0.408162, 0.508497, 0.548792, 0.610087, 0.710034, 0.871713, 1.14198", \
            "0.559081, 0.681896, 0.727883, 0.791797, 0.89236, 1.05654, 1.32563" \
          );
        }
        rise_transition (delay_7x7_1) {
          values ( \
            "0.028989, 0.09898, 0.148048, 0.230877, 0.373492, 0.610624, 1.00885", \
            "0.029026, 0.099112, 0.148159, 0.231176, 0.372883, 0.612042, 1.00769", \
            "0.029255, 0.099232, 0.148157, 0.231125, 0.373097, 0.612067, 1.00876", \
            "0.03654, 0.101732, 0.14913, 0.232072, 0.372916, 0.611466, 1.00969", \
            "0.04974, 0.11067, 0.15614, 0.23629, 0.37471, 0.6126, 1.00848", \
            "0.06938, 0.12868, 0.1694, 0.24524, 0.38203, 0.61516, 1.01055", \
            "0.09878, 0.16238, 0.19797, 0.26588, 0.39473, 0.62249, 1.01567" \
          );
        }
        cell_fall (delay_7x7_1) {
          values ( \
            "0.110549, 0.185404, 0.221641, 0.277236, 0.367063, 0.514609, 0.761578", \
            "0.138012, 0.213134, 0.248849, 0.303701, 0.394102, 0.541613, 0.787929", \
            "0.166455, 0.241484, 0.27747, 0.3323, 0.421009, 0.569934, 0.816323", \
            "0.212748, 0.291357, 0.327809, 0.383031, 0.471719, 0.618587, 0.865765", \
            "0.273052, 0.360819, 0.398863, 0.456192, 0.546495, 0.692224, 0.937943", \
            "0.346426, 0.449724, 0.49053, 0.549276, 0.641523, 0.788958, 1.03283", \
            "0.430275, 0.55665, 0.603634, 0.666778, 0.761257, 0.912129, 1.15355" \
          );
        }
        fall_transition (delay_7x7_1) {
          values ( \
            "0.029238, 0.095421, 0.135945, 0.204203, 0.322284, 0.522359, 0.859364", \
            "0.029267, 0.095551, 0.135863, 0.204332, 0.322197, 0.521861, 0.859226", \
            "0.029768, 0.095871, 0.135921, 0.204785, 0.322608, 0.522883, 0.859256", \
            "0.03712, 0.099647, 0.138631, 0.205762, 0.323497, 0.523056, 0.856909", \
            "0.050098, 0.11043, 0.14772, 0.2127, 0.32812, 0.52467, 0.86", \
            "0.06975, 0.13049, 0.16421, 0.22454, 0.33601, 0.52921, 0.86001", \
            "0.09965, 0.16655, 0.19615, 0.2501, 0.35384, 0.54202, 0.86646" \
          );
        }
      }
      timing () {
        related_pin : "A1";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_7x7_1) {
          values ( \
            "0.108028, 0.179793, 0.217734, 0.277832, 0.376568, 0.541268, 0.814893", \
            "0.13799, 0.209857, 0.247015, 0.307082, 0.405661, 0.570367, 0.844193", \
            "0.169084, 0.240954, 0.278392, 0.337739, 0.435857, 0.600802, 0.874078", \
            "0.223427, 0.298554, 0.336127, 0.395462, 0.493058, 0.65737, 0.93118", \
            "0.300542, 0.385131, 0.423603, 0.484714, 0.582618, 0.744507, 1.01908", \
            "0.407486, 0.507774, 0.548059, 0.609336, 0.709246, 0.870877, 1.14077", \
            "0.558369, 0.681167, 0.72715, 0.791035, 0.891603, 1.05588, 1.32479" \
          );
        }
        rise_transition (delay_7x7_1) {
          values ( \
            "0.028887, 0.098945, 0.147988, 0.230855, 0.37326, 0.611828, 1.00962", \
            "0.028888, 0.099028, 0.148095, 0.231003, 0.3727, 0.61188, 1.00817", \
            "0.029219, 0.099153, 0.148102, 0.230817, 0.373464, 0.612034, 1.00903", \
            "0.036533, 0.101696, 0.149023, 0.231894, 0.37381, 0.612066, 1.00966", \
            "0.04975, 0.11056, 0.15603, 0.23614, 0.37482, 0.61259, 1.00818", \
            "0.06936, 0.12872, 0.16939, 0.24517, 0.38194, 0.61507, 1.01051", \
            "0.0988, 0.16242, 0.198, 0.26588, 0.39474, 0.62286, 1.01535" \
          );
        }
        cell_fall (delay_7x7_1) {
          values ( \
            "0.109862, 0.184835, 0.220977, 0.276605, 0.366347, 0.514242, 0.760848", \
            "0.137439, 0.212653, 0.248366, 0.303307, 0.393644, 0.541227, 0.786884", \
            "0.165857, 0.241, 0.276969, 0.331824, 0.420567, 0.569575, 0.815705", \
            "0.212097, 0.29081, 0.32724, 0.382467, 0.471152, 0.617857, 0.864923", \
            "0.272341, 0.360274, 0.398288, 0.455564, 0.545769, 0.691487, 0.937216", \
            "0.345612, 0.449158, 0.489933, 0.548672, 0.640818, 0.788298, 1.03201", \
            "0.429466, 0.556011, 0.603004, 0.666132, 0.760656, 0.911299, 1.15247" \
          );
        }
        fall_transition (delay_7x7_1) {
          values ( \
            "0.029287, 0.09543, 0.135705, 0.204083, 0.321817, 0.522696, 0.85867", \
            "0.029317, 0.095442, 0.135902, 0.204136, 0.32244, 0.521354, 0.858161", \
            "0.029794, 0.095886, 0.136003, 0.20471, 0.322563, 0.523, 0.858183", \
            "0.03712, 0.099656, 0.138538, 0.205755, 0.323465, 0.522729, 0.857199", \
            "0.050127, 0.11032, 0.14761, 0.21251, 0.32796, 0.5245, 0.85989", \
            "0.06979, 0.13044, 0.16412, 0.22444, 0.33583, 0.52887, 0.85978", \
            "0.11374, 0.16647, 0.19615, 0.24997, 0.35388, 0.54208, 0.86677" \
          );
        }
      }
      timing () {
        related_pin : "S";
        timing_sense : non_unate;
        timing_type : combinational;
        cell_rise (delay_7x7_1) {
          values ( \
            "0.144287, 0.216472, 0.254343, 0.314316, 0.412919, 0.577422, 0.850964", \
            "0.175663, 0.247682, 0.284872, 0.34492, 0.443389, 0.608107, 0.881549", \
            "0.197853, 0.270398, 0.307747, 0.366881, 0.465744, 0.630548, 0.903616", \
            "0.22853, 0.301116, 0.338552, 0.397599, 0.495572, 0.659699, 0.933774", \
            "0.289448, 0.372006, 0.41088, 0.47195, 0.570844, 0.734649, 1.00849", \
            "0.394407, 0.489913, 0.53048, 0.592491, 0.693164, 0.856197, 1.1284", \
            "0.547955, 0.662671, 0.707524, 0.771848, 0.873903, 1.0378, 1.3101" \
          );
        }
        rise_transition (delay_7x7_1) {
          values ( \
            "0.028989, 0.09894, 0.148039, 0.231015, 0.373316, 0.61191, 1.0086", \
            "0.02905, 0.099067, 0.148013, 0.230916, 0.373042, 0.611559, 1.00852", \
            "0.029115, 0.098951, 0.148224, 0.231352, 0.373173, 0.611751, 1.00944", \
            "0.029166, 0.099028, 0.147792, 0.231642, 0.373313, 0.612107, 1.00976", \
            "0.044101, 0.10903, 0.15541, 0.23588, 0.37532, 0.6125, 1.00816", \
            "0.06076, 0.12349, 0.1666, 0.24391, 0.38049, 0.61507, 1.0111", \
            "0.0862, 0.15079, 0.18986, 0.26093, 0.39329, 0.62155, 1.01576" \
          );
        }
        cell_fall (delay_7x7_1) {
          values ( \
            "0.143257, 0.214528, 0.249822, 0.304779, 0.394322, 0.542141, 0.788361", \
            "0.176064, 0.246936, 0.281689, 0.336778, 0.426051, 0.574726, 0.820563", \
            "0.200015, 0.271434, 0.306327, 0.360861, 0.450162, 0.598238, 0.844807", \
            "0.235092, 0.306395, 0.341284, 0.395536, 0.483548, 0.631923, 0.878726", \
            "0.285011, 0.356967, 0.392459, 0.447002, 0.534453, 0.681817, 0.927428", \
            "0.355337, 0.427696, 0.463557, 0.518691, 0.60689, 0.753332, 0.998273", \
            "0.454368, 0.528515, 0.564568, 0.619818, 0.708716, 0.8549, 1.09973" \
          );
        }
        fall_transition (delay_7x7_1) {
          values ( \
            "0.029265, 0.092243, 0.133184, 0.202659, 0.321518, 0.522145, 0.8584", \
            "0.02932, 0.092268, 0.133367, 0.202557, 0.321761, 0.523034, 0.858516", \
            "0.029317, 0.09212, 0.133365, 0.202626, 0.321769, 0.522953, 0.859155", \
            "0.029268, 0.092175, 0.133244, 0.202996, 0.321598, 0.522397, 0.859274", \
            "0.02968, 0.09238, 0.13339, 0.20177, 0.32071, 0.52272, 0.85847", \
            "0.03068, 0.09368, 0.13476, 0.20299, 0.32183, 0.52098, 0.85648", \
            "0.03424, 0.09661, 0.13756, 0.20497, 0.32278, 0.52314, 0.8591" \
          );
        }
      }
      internal_power () {
        related_pin : "A0";
        rise_power (energy_7x7_1) {
          values ( \
            "0.00979809, 0.0105661, 0.0112213, 0.0115485, 0.0113337, 0.0113074, 0.0111233", \
            "0.00957596, 0.0103245, 0.0109556, 0.0112398, 0.0112999, 0.0111824, 0.0109768", \
            "0.00958299, 0.010256, 0.0108868, 0.0111687, 0.0112757, 0.0112231, 0.0109275", \
            "0.00998107, 0.0100241, 0.0102943, 0.0103965, 0.0103129, 0.0103133, 0.0101269", \
            "0.0111043, 0.0106432, 0.0109793, 0.0116988, 0.0113587, 0.011142, 0.011161", \
            "0.013613, 0.0120415, 0.0121107, 0.0127194, 0.0138727, 0.0125812, 0.0122692", \
            "0.0187929, 0.0156557, 0.015523, 0.0156311, 0.0166245, 0.0170232, 0.0164885" \
          );
        }
        fall_power (energy_7x7_1) {
          values ( \
            "0.0151687, 0.0157811, 0.0159341, 0.0160099, 0.0161764, 0.0162014, 0.0162077", \
            "0.0149689, 0.0154924, 0.0155858, 0.0156831, 0.0157909, 0.0158228, 0.0158414", \
            "0.0150449, 0.0153976, 0.0155585, 0.0156006, 0.015713, 0.01578, 0.0158326", \
            "0.0155952, 0.0154991, 0.0156456, 0.0157884, 0.0158313, 0.0158687, 0.0160276", \
            "0.0169604, 0.0160736, 0.0161778, 0.0162935, 0.016319, 0.0164722, 0.0164937", \
            "0.0197921, 0.017706, 0.0176785, 0.0177292, 0.017794, 0.0178092, 0.0178454", \
            "0.0253837, 0.0215797, 0.0213232, 0.0211932, 0.0211877, 0.0211501, 0.0212518" \
          );
        }
      }
      internal_power () {
        related_pin : "A1";
        rise_power (energy_7x7_1) {
          values ( \
            "0.00945602, 0.0102024, 0.0108405, 0.011081, 0.010938, 0.0108442, 0.0106059", \
            "0.00925246, 0.0099789, 0.0106086, 0.0109356, 0.010861, 0.0107602, 0.0106274", \
            "0.00926872, 0.00990339, 0.0105327, 0.0108646, 0.0108561, 0.0109377, 0.0106634", \
            "0.00967393, 0.00968118, 0.00994547, 0.0100267, 0.0099079, 0.0100231, 0.00968766", \
            "0.0108006, 0.0102854, 0.0106382, 0.0113497, 0.0112599, 0.0108448, 0.011011", \
            "0.013309, 0.0117042, 0.0117672, 0.0123723, 0.0134816, 0.0122243, 0.0117522", \
            "0.018485, 0.0153205, 0.0151812, 0.0152841, 0.0162762, 0.0167472, 0.0161674" \
          );
        }
        fall_power (energy_7x7_1) {
          values ( \
            "0.0155487, 0.0161661, 0.016311, 0.0163817, 0.0165272, 0.016551, 0.0165646", \
            "0.0153681, 0.0158961, 0.0159753, 0.016063, 0.0161638, 0.0161945, 0.0162222", \
            "0.0154501, 0.0157886, 0.015939, 0.0159785, 0.0160691, 0.0161563, 0.0162038", \
            "0.0160043, 0.015909, 0.0160524, 0.0161839, 0.0162245, 0.0162578, 0.0164317", \
            "0.0173714, 0.0164854, 0.0165908, 0.0166824, 0.0167085, 0.0168603, 0.0168787", \
            "0.0202031, 0.0181192, 0.0180931, 0.0181404, 0.0181953, 0.0182068, 0.0182449", \
            "0.0257941, 0.0219921, 0.0217381, 0.0216116, 0.0215893, 0.0215429, 0.0216429" \
          );
        }
      }
      internal_power () {
        related_pin : "S";
        when : "!A0&A1";
        rise_power (energy_7x7_1) {
          values ( \
            "0.0105255, 0.0113506, 0.0119481, 0.0121922, 0.0117984, 0.011743, 0.0114363", \
            "0.0101237, 0.0108105, 0.0115218, 0.011748, 0.0116662, 0.0116098, 0.0114734", \
            "0.0101601, 0.010888, 0.0114544, 0.0116686, 0.0117657, 0.0116073, 0.011465", \
            "0.0106324, 0.0108305, 0.0112066, 0.0112735, 0.0113515, 0.0113095, 0.0111517", \
            "0.012103, 0.0119336, 0.0124306, 0.0131387, 0.0131018, 0.0128223, 0.012799", \
            "0.015823, 0.0147102, 0.0149158, 0.0156511, 0.0171063, 0.0156704, 0.015502", \
            "0.0240733, 0.0216311, 0.0216, 0.0219492, 0.0232506, 0.0233369, 0.0234425" \
          );
        }
        fall_power (energy_7x7_1) {
          values ( \
            "0.0220351, 0.0227019, 0.0228427, 0.0228715, 0.0233287, 0.0233426, 0.0233569", \
            "0.0217258, 0.0224199, 0.0224778, 0.0225503, 0.0227069, 0.022793, 0.0228332", \
            "0.0217904, 0.0223356, 0.0224976, 0.0225698, 0.0226868, 0.0227266, 0.0228005", \
            "0.0222704, 0.022601, 0.0227762, 0.0229309, 0.0230527, 0.0231574, 0.0232252", \
            "0.0237153, 0.023565, 0.0237455, 0.0238335, 0.0238555, 0.0241138, 0.0242057", \
            "0.0273868, 0.0263915, 0.0264889, 0.0266356, 0.0266827, 0.0268012, 0.0269682", \
            "0.035599, 0.0332845, 0.0332418, 0.0332715, 0.0333241, 0.0333158, 0.0334752" \
          );
        }
      }
      internal_power () {
        related_pin : "S";
        when : "A0&!A1";
        rise_power (energy_7x7_1) {
          values ( \
            "0.0191105, 0.0198047, 0.0204758, 0.0207106, 0.0210226, 0.0208511, 0.0207643", \
            "0.0189099, 0.0197192, 0.0202161, 0.0205519, 0.0205616, 0.0204706, 0.0202926", \
            "0.0189483, 0.0197975, 0.0204652, 0.0205624, 0.0206106, 0.0204909, 0.0202673", \
            "0.0191839, 0.0198572, 0.0200948, 0.0203278, 0.0202719, 0.0202446, 0.0200499", \
            "0.0198885, 0.0207753, 0.0216378, 0.0213829, 0.02129, 0.021221, 0.0210396", \
            "0.0216208, 0.022541, 0.0229998, 0.0230348, 0.023348, 0.0228257, 0.0221801", \
            "0.0255558, 0.026449, 0.0268576, 0.0265791, 0.0265847, 0.0267133, 0.0274866" \
          );
        }
        fall_power (energy_7x7_1) {
          values ( \
            "0.0149381, 0.0156094, 0.0157799, 0.015796, 0.0154533, 0.0155129, 0.0155608", \
            "0.0146352, 0.0151996, 0.0154315, 0.0154981, 0.0154981, 0.0155785, 0.0156092", \
            "0.0146518, 0.015342, 0.0154182, 0.0154457, 0.015581, 0.0156127, 0.0156374", \
            "0.0148745, 0.0155802, 0.0157977, 0.015842, 0.0158717, 0.0160092, 0.0160492", \
            "0.0155576, 0.0162619, 0.0164246, 0.0164791, 0.0165609, 0.0166381, 0.016743", \
            "0.0172319, 0.0178372, 0.0180137, 0.0181391, 0.0182352, 0.0182715, 0.0183751", \
            "0.0210642, 0.0214849, 0.0217082, 0.0217752, 0.0219518, 0.0219926, 0.0220577" \
          );
        }
      }
      internal_power () {
        related_pin : "S";
        rise_power (energy_7x7_1) {
          values ( \
            "0.0191105, 0.0198047, 0.0204758, 0.0207106, 0.0210226, 0.0208511, 0.0207643", \
            "0.0189099, 0.0197192, 0.0202161, 0.0205519, 0.0205616, 0.0204706, 0.0202926", \
            "0.0189483, 0.0197975, 0.0204652, 0.0205624, 0.0206106, 0.0204909, 0.0202673", \
            "0.0191839, 0.0198572, 0.0200948, 0.0203278, 0.0202719, 0.0202446, 0.0200499", \
            "0.0198885, 0.0207753, 0.0216378, 0.0213829, 0.02129, 0.021221, 0.0210396", \
            "0.0216208, 0.022541, 0.0229998, 0.0230348, 0.023348, 0.0228257, 0.0221801", \
            "0.0255558, 0.026449, 0.0268576, 0.0265791, 0.0265847, 0.0267133, 0.0274866" \
          );
        }
        fall_power (energy_7x7_1) {
          values ( \
            "0.0149381, 0.0156094, 0.0157799, 0.015796, 0.0154533, 0.0155129, 0.0155608", \
            "0.0146352, 0.0151996, 0.0154315, 0.0154981, 0.0154981, 0.0155785, 0.0156092", \
            "0.0146518, 0.015342, 0.0154182, 0.0154457, 0.015581, 0.0156127, 0.0156374", \
            "0.0148745, 0.0155802, 0.0157977, 0.015842, 0.0158717, 0.0160092, 0.0160492", \
            "0.0155576, 0.0162619, 0.0164246, 0.0164791, 0.0165609, 0.0166381, 0.016743", \
            "0.0172319, 0.0178372, 0.0180137, 0.0181391, 0.0182352, 0.0182715, 0.0183751", \
            "0.0210642, 0.0214849, 0.0217082, 0.0217752, 0.0219518, 0.0219926, 0.0220577" \
          );
        }
      }
    }
  }
}
