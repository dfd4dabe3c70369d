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
            "0.039585, 0.0466923, 0.0711304, 0.102967, 0.165448, 0.247974, 0.383794, 0.610814, 0.988915, 1.61872", \
            "0.0654992, 0.0737173, 0.0988462, 0.130669, 0.193321, 0.275748, 0.411963, 0.638963, 1.01728, 1.6471", \
            "0.0816616, 0.0920167, 0.122778, 0.156487, 0.219153, 0.301916, 0.437959, 0.66512, 1.04355, 1.67368", \
            "0.102957, 0.117109, 0.157827, 0.200484, 0.270517, 0.353561, 0.489877, 0.717756, 1.09698, 1.72678", \
            "0.129759, 0.149285, 0.205405, 0.263049, 0.353758, 0.452613, 0.593559, 0.821382, 1.20055, 1.83247", \
            "0.167548, 0.193512, 0.269263, 0.347948, 0.471165, 0.601743, 0.779216, 1.02883, 1.40833, 2.03912", \
            "0.221193, 0.255822, 0.357584, 0.463928, 0.631536, 0.80931, 1.04738, 1.37036, 1.81443, 2.45668" \
          );
        }
        rise_transition (delay_7x10_0) {
          values ( \
            "0.0278, 0.036965, 0.069559, 0.112445, 0.197604, 0.31136, 0.499386, 0.814337, 1.33926, 2.21414", \
            "0.034751, 0.042235, 0.071486, 0.112483, 0.197709, 0.311387, 0.499359, 0.814058, 1.33932, 2.21462", \
            "0.045986, 0.054296, 0.081385, 0.118643, 0.198806, 0.311234, 0.499385, 0.814379, 1.33941, 2.21469", \
            "0.066777, 0.076323, 0.106587, 0.142542, 0.213621, 0.317443, 0.499523, 0.814391, 1.33949, 2.21377", \
            "0.102108, 0.113979, 0.150821, 0.19234, 0.265112, 0.35651, 0.52088, 0.81893, 1.33958, 2.21481", \
            "0.15475, 0.17122, 0.22076, 0.27424, 0.36231, 0.4635, 0.61512, 0.87793, 1.35992, 2.21503", \
            "0.23236, 0.25571, 0.32547, 0.39901, 0.51603, 0.64344, 0.82246, 1.08695, 1.50937, 2.28484" \
          );
        }
        cell_fall (delay_7x10_0) {
          values ( \
            "0.0404724, 0.0467695, 0.0665397, 0.0899627, 0.132816, 0.186975, 0.274612, 0.42002, 0.661717, 1.0638", \
            "0.0630019, 0.0701166, 0.0908123, 0.114322, 0.156986, 0.211226, 0.299168, 0.444828, 0.68635, 1.08834", \
            "0.0770509, 0.0855773, 0.110328, 0.136471, 0.180396, 0.235177, 0.32354, 0.469708, 0.711574, 1.11363", \
            "0.0970442, 0.108548, 0.141341, 0.175011, 0.228415, 0.287196, 0.376898, 0.524154, 0.767, 1.16946", \
            "0.12176, 0.138451, 0.185644, 0.232969, 0.30522, 0.381029, 0.484537, 0.635207, 0.879936, 1.28398", \
            "0.152142, 0.175717, 0.243126, 0.3114, 0.414809, 0.520515, 0.658831, 0.845084, 1.10428, 1.51032", \
            "0.191841, 0.224152, 0.31741, 0.413387, 0.561222, 0.713123, 0.909743, 1.16603, 1.50229, 1.96035" \
          );
        }
        fall_transition (delay_7x10_0) {
          values ( \
            "0.030754, 0.038267, 0.061559, 0.089236, 0.14162, 0.210623, 0.324862, 0.517586, 0.840583, 1.37788", \
            "0.033421, 0.040025, 0.061479, 0.088121, 0.140619, 0.210176, 0.324808, 0.517516, 0.840586, 1.37697", \
            "0.038367, 0.046014, 0.067836, 0.092556, 0.142173, 0.209856, 0.324868, 0.518147, 0.840208, 1.37647", \
            "0.051468, 0.060504, 0.085698, 0.11247, 0.158322, 0.220411, 0.328496, 0.518181, 0.840742, 1.37642", \
            "0.080862, 0.092384, 0.123665, 0.155094, 0.206166, 0.26565, 0.3605, 0.53406, 0.84324, 1.37645", \
            "0.13238, 0.14837, 0.19106, 0.23238, 0.29548, 0.36411, 0.46296, 0.61491, 0.8891, 1.38981", \
            "0.2105, 0.2338, 0.29686, 0.35723, 0.44595, 0.53617, 0.65631, 0.82772, 1.08399, 1.51509" \
          );
        }
      }
      timing () {
        related_pin : "TE_B";
        timing_sense : negative_unate;
        timing_type : three_state_enable;
        cell_rise (delay_7x10_0) {
          values ( \
            "0.0242051, 0.0302611, 0.051892, 0.0811101, 0.142186, 0.223763, 0.359354, 0.5864, 0.96449, 1.59432", \
            "0.0425496, 0.0532211, 0.08062, 0.109603, 0.170127, 0.25157, 0.387193, 0.614175, 0.992271, 1.62209", \
            "0.0486564, 0.0638706, 0.102004, 0.137745, 0.198319, 0.279549, 0.414718, 0.641873, 1.01985, 1.64958", \
            "0.0488047, 0.0714216, 0.127287, 0.178237, 0.253997, 0.336349, 0.471031, 0.697584, 1.07544, 1.705", \
            "0.0281276, 0.0627062, 0.147155, 0.222902, 0.332015, 0.441986, 0.584447, 0.810432, 1.18753, 1.8175", \
            "-0.0502411, 0.00436581, 0.135748, 0.251432, 0.413732, 0.575485, 0.776914, 1.03652, 1.41327, 2.0417", \
            "-0.274279, -0.185194, 0.0262434, 0.208427, 0.457562, 0.69875, 0.999282, 1.37694, 1.85274, 2.49302" \
          );
        }
        rise_transition (delay_7x10_0) {
          values ( \
            "0.016307, 0.024708, 0.055785, 0.100362, 0.188516, 0.304351, 0.495785, 0.813508, 1.33908, 2.21371", \
            "0.030716, 0.038814, 0.062435, 0.101877, 0.188322, 0.304106, 0.495602, 0.813273, 1.33918, 2.21381", \
            "0.043508, 0.05353, 0.080869, 0.114065, 0.191458, 0.303859, 0.49537, 0.813356, 1.33947, 2.21435", \
            "0.06624, 0.079726, 0.11428, 0.15142, 0.21732, 0.315516, 0.495423, 0.812801, 1.33961, 2.21393", \
            "0.106554, 0.12541, 0.17198, 0.218566, 0.293833, 0.377086, 0.53012, 0.82038, 1.33913, 2.21453", \
            "0.17965, 0.20658, 0.27151, 0.33229, 0.43039, 0.53144, 0.67095, 0.91234, 1.36992, 2.21467", \
            "0.31102, 0.35158, 0.44612, 0.52954, 0.65842, 0.79382, 0.97079, 1.21674, 1.59602, 2.3176" \
          );
        }
        cell_fall (delay_7x10_0) {
          values ( \
            "0.134441, 0.144797, 0.170348, 0.195959, 0.240133, 0.29447, 0.38186, 0.52731, 0.768763, 1.17086", \
            "0.164654, 0.175463, 0.201705, 0.227663, 0.271524, 0.325786, 0.413788, 0.559073, 0.80042, 1.2024", \
            "0.199258, 0.210087, 0.236404, 0.262517, 0.306689, 0.361017, 0.44871, 0.594262, 0.835664, 1.23776", \
            "0.265255, 0.277061, 0.30453, 0.330951, 0.375256, 0.429367, 0.516, 0.659698, 0.901377, 1.30321", \
            "0.363263, 0.378453, 0.412186, 0.442294, 0.489129, 0.544099, 0.631137, 0.775563, 1.01466, 1.4174", \
            "0.499294, 0.51959, 0.563912, 0.600993, 0.654085, 0.711892, 0.799933, 0.944106, 1.18346, 1.58028", \
            "0.697841, 0.725131, 0.784011, 0.831412, 0.895358, 0.959608, 1.05059, 1.19464, 1.43394, 1.82989" \
          );
        }
        fall_transition (delay_7x10_0) {
          values ( \
            "0.154809, 0.161235, 0.082594, 0.103005, 0.148922, 0.214217, 0.326331, 0.518197, 0.840595, 1.37792", \
            "0.162722, 0.148541, 0.08268, 0.103034, 0.149083, 0.214076, 0.326268, 0.517813, 0.8402, 1.37649", \
            "0.172483, 0.11426, 0.082749, 0.103099, 0.148961, 0.214329, 0.326298, 0.518205, 0.840439, 1.37803", \
            "0.172325, 0.083743, 0.086761, 0.105837, 0.150494, 0.215144, 0.326748, 0.518162, 0.839881, 1.37662", \
            "0.10878, 0.09956, 0.10432, 0.12068, 0.16073, 0.22178, 0.33035, 0.51954, 0.83986, 1.37776", \
            "0.13623, 0.13133, 0.13635, 0.15055, 0.18522, 0.2397, 0.3414, 0.52507, 0.8433, 1.37883", \
            "0.18383, 0.18005, 0.18506, 0.19837, 0.22878, 0.27517, 0.36649, 0.54032, 0.8515, 1.38134" \
          );
        }
      }
      timing () {
        related_pin : "TE_B";
        timing_sense : positive_unate;
        timing_type : three_state_disable;
        cell_rise (delay_7x10_0) {
          values ( \
            "0.0419522, 0.0419522, 0.0419522, 0.0419522, 0.0419522, 0.0419522, 0.0419522, 0.0419522, 0.0419522, 0.0419522", \
            "0.0688253, 0.0688253, 0.0688253, 0.0688253, 0.0688253, 0.0688253, 0.0688253, 0.0688253, 0.0688253, 0.0688253", \
            "0.089615, 0.089615, 0.089615, 0.089615, 0.089615, 0.089615, 0.089615, 0.089615, 0.089615, 0.089615", \
            "0.117277, 0.117277, 0.117277, 0.117277, 0.117277, 0.117277, 0.117277, 0.117277, 0.117277, 0.117277", \
            "0.148929, 0.148929, 0.148929, 0.148929, 0.148929, 0.148929, 0.148929, 0.148929, 0.148929, 0.148929", \
            "0.175258, 0.175258, 0.175258, 0.175258, 0.175258, 0.175258, 0.175258, 0.175258, 0.175258, 0.175258", \
            "0.17409, 0.17409, 0.17409, 0.17409, 0.17409, 0.17409, 0.17409, 0.17409, 0.17409, 0.17409" \
          );
        }
        rise_transition (delay_7x10_0) {
          values ( \
            "0.0419522, 0.0419522, 0.0419522, 0.0419522, 0.0419522, 0.0419522, 0.0419522, 0.0419522, 0.0419522, 0.0419522", \
            "0.0688253, 0.0688253, 0.0688253, 0.0688253, 0.0688253, 0.0688253, 0.0688253, 0.0688253, 0.0688253, 0.0688253", \
            "0.089615, 0.089615, 0.089615, 0.089615, 0.089615, 0.089615, 0.089615, 0.089615, 0.089615, 0.089615", \
            "0.117277, 0.117277, 0.117277, 0.117277, 0.117277, 0.117277, 0.117277, 0.117277, 0.117277, 0.117277", \
            "0.148929, 0.148929, 0.148929, 0.148929, 0.148929, 0.148929, 0.148929, 0.148929, 0.148929, 0.148929", \
            "0.175258, 0.175258, 0.175258, 0.175258, 0.175258, 0.175258, 0.175258, 0.175258, 0.175258, 0.175258", \
            "0.17409, 0.17409, 0.17409, 0.17409, 0.17409, 0.17409, 0.17409, 0.17409, 0.17409, 0.17409" \
          );
        }
        cell_fall (delay_7x10_0) {
          values ( \
            "0.0101744, 0.0101744, 0.0101744, 0.0101744, 0.0101744, 0.0101744, 0.0101744, 0.0101744, 0.0101744, 0.0101744", \
            "0.00821781, 0.00821781, 0.00821781, 0.00821781, 0.00821781, 0.00821781, 0.00821781, 0.00821781, 0.00821781, 0.00821781", \
            "0.0082868, 0.0082868, 0.0082868, 0.0082868, 0.0082868, 0.0082868, 0.0082868, 0.0082868, 0.0082868, 0.0082868", \
            "0.00937214, 0.00937214, 0.00937214, 0.00937214, 0.00937214, 0.00937214, 0.00937214, 0.00937214, 0.00937214, 0.00937214", \
            "0.013332, 0.013332, 0.013332, 0.013332, 0.013332, 0.013332, 0.013332, 0.013332, 0.013332, 0.013332", \
            "0.0238604, 0.0238604, 0.0238604, 0.0238604, 0.0238604, 0.0238604, 0.0238604, 0.0238604, 0.0238604, 0.0238604", \
            "0.0460377, 0.0460377, 0.0460377, 0.0460377, 0.0460377, 0.0460377, 0.0460377, 0.0460377, 0.0460377, 0.0460377" \
          );
        }
        fall_transition (delay_7x10_0) {
          values ( \
            "0.0101744, 0.0101744, 0.0101744, 0.0101744, 0.0101744, 0.0101744, 0.0101744, 0.0101744, 0.0101744, 0.0101744", \
            "0.00821781, 0.00821781, 0.00821781, 0.00821781, 0.00821781, 0.00821781, 0.00821781, 0.00821781, 0.00821781, 0.00821781", \
            "0.0082868, 0.0082868, 0.0082868, 0.0082868, 0.0082868, 0.0082868, 0.0082868, 0.0082868, 0.0082868, 0.0082868", \
            "0.00937214, 0.00937214, 0.00937214, 0.00937214, 0.00937214, 0.00937214, 0.00937214, 0.00937214, 0.00937214, 0.00937214", \
            "0.013332, 0.013332, 0.013332, 0.013332, 0.013332, 0.013332, 0.013332, 0.013332, 0.013332, 0.013332", \
            "0.0238604, 0.0238604, 0.0238604, 0.0238604, 0.0238604, 0.0238604, 0.0238604, 0.0238604, 0.0238604, 0.0238604", \
            "0.0460377, 0.0460377, 0.0460377, 0.0460377, 0.0460377, 0.0460377, 0.0460377, 0.0460377, 0.0460377, 0.0460377" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_7x10_0) {
          values ( \
            "0.0261365, 0.0262441, 0.0263426, 0.026566, 0.0267368, 0.0268355, 0.0269094, 0.0275629, 0.0275953, 0.0275672", \
            "0.0255709, 0.0256237, 0.0258114, 0.0260525, 0.02646, 0.0264063, 0.0266897, 0.0269165, 0.0270836, 0.0270508", \
            "0.0254289, 0.0255068, 0.0256786, 0.0258664, 0.0261798, 0.0265015, 0.0266537, 0.0268306, 0.0270327, 0.0271585", \
            "0.0258025, 0.0258106, 0.025883, 0.0259776, 0.026127, 0.0263321, 0.0265852, 0.0271974, 0.0273737, 0.0274939", \
            "0.0282409, 0.028025, 0.0275594, 0.0272673, 0.0270503, 0.0268713, 0.0268636, 0.0270048, 0.027505, 0.0286927", \
            "0.0358274, 0.0352721, 0.0337794, 0.0325211, 0.0311059, 0.030149, 0.0292385, 0.0284677, 0.0280245, 0.0279703", \
            "0.0530437, 0.0522064, 0.049717, 0.0472144, 0.0437463, 0.0408301, 0.0379491, 0.0353416, 0.0326934, 0.0308096" \
          );
        }
        fall_power (energy_7x10_0) {
          values ( \
            "0.00649237, 0.00662977, 0.00688965, 0.00705708, 0.0071663, 0.00721333, 0.00724477, 0.00645245, 0.00652356, 0.00660644", \
            "0.00584001, 0.00595876, 0.00627204, 0.00652012, 0.00659083, 0.00691527, 0.00705153, 0.0069989, 0.00706703, 0.0071399", \
            "0.00589208, 0.00595846, 0.00615969, 0.00636942, 0.00662751, 0.00669616, 0.00687437, 0.00701143, 0.00712054, 0.00719299", \
            "0.0064466, 0.00643772, 0.00645004, 0.00651073, 0.00665539, 0.00677795, 0.00686123, 0.00701008, 0.00711427, 0.00720579", \
            "0.00878452, 0.00860113, 0.00816736, 0.00785998, 0.00758586, 0.00742473, 0.00735489, 0.00732826, 0.00736535, 0.0073839", \
            "0.0160688, 0.0155522, 0.0141649, 0.0129748, 0.011592, 0.0105956, 0.0097606, 0.00908184, 0.00854765, 0.0082077", \
            "0.0332301, 0.0323874, 0.0298613, 0.0273346, 0.0238928, 0.0209925, 0.0181346, 0.0155365, 0.0133562, 0.0116256" \
          );
        }
      }
      internal_power () {
        related_pin : "TE_B";
        rise_power (energy_7x10_0) {
          values ( \
            "0.024431, 0.0245656, 0.0246613, 0.0248008, 0.0248977, 0.0254067, 0.0254277, 0.0252784, 0.025211, 0.0251912", \
            "0.0241011, 0.0242566, 0.0244267, 0.0244915, 0.0243796, 0.0245239, 0.0245193, 0.0244088, 0.0243417, 0.0243389", \
            "0.024192, 0.0243075, 0.0244813, 0.0245104, 0.0244865, 0.0243599, 0.0242324, 0.0241704, 0.0241372, 0.0241106", \
            "0.0245997, 0.0246204, 0.0246856, 0.0247541, 0.0247219, 0.0246763, 0.0244447, 0.024158, 0.0240271, 0.02399", \
            "0.0256502, 0.0254856, 0.0252863, 0.0252381, 0.025254, 0.0251615, 0.0250505, 0.0248833, 0.0246299, 0.0246608", \
            "0.0278469, 0.0274184, 0.0267637, 0.0264807, 0.0263223, 0.0262885, 0.0261666, 0.0258252, 0.0253244, 0.0250783", \
            "0.031393, 0.0310084, 0.0299429, 0.0293173, 0.0288231, 0.0285909, 0.0284691, 0.0284203, 0.0277421, 0.0269935" \
          );
        }
        fall_power (energy_7x10_0) {
          values ( \
            "0.0228257, 0.0229736, 0.0231632, 0.0232746, 0.0233538, 0.0238699, 0.0239051, 0.0239001, 0.023976, 0.0240169", \
            "0.022304, 0.0224925, 0.0227358, 0.0228457, 0.0229167, 0.02309, 0.0231089, 0.0231186, 0.0231822, 0.0232489", \
            "0.0222244, 0.0224176, 0.022677, 0.0228002, 0.0228956, 0.0230007, 0.0229797, 0.0230105, 0.02307, 0.0231324", \
            "0.0222641, 0.0224514, 0.0227194, 0.0228563, 0.022968, 0.0230479, 0.0230546, 0.0231933, 0.0232309, 0.0232634", \
            "0.0225194, 0.0227106, 0.0229996, 0.0231514, 0.023288, 0.0233833, 0.0234856, 0.0236625, 0.023792, 0.0238355", \
            "0.0232312, 0.023435, 0.0237702, 0.0239505, 0.0241123, 0.0242103, 0.0242854, 0.024369, 0.0244593, 0.0245745", \
            "0.0249986, 0.0252326, 0.0256363, 0.0258592, 0.0260456, 0.0261578, 0.0262506, 0.0263371, 0.0264007, 0.0265167" \
          );
        }
      }
    }
  }
  cell (otr_mux2_2) {
    area : 21.7728;
    cell_leakage_power : 275.475;
    leakage_power () {
      when : "!A0&!A1&!S";
      value : 280.191;
    }
    leakage_power () {
      when : "!A0&!A1&S";
      value : 314.615;
    }
    leakage_power () {
      when : "!A0&A1&!S";
      value : 270.771;
    }
    leakage_power () {
      when : "!A0&A1&S";
      value : 282.775;
    }
    leakage_power () {
      when : "A0&!A1&!S";
      value : 248.35;
    }
    leakage_power () {
      when : "A0&!A1&S";
      value : 305.194;
    }
    leakage_power () {
      when : "A0&A1&!S";
      value : 233.741;
    }
    leakage_power () {
      when : "A0&A1&S";
      value : 268.165;
    }
    pin (A0) {
      direction : input;
      capacitance : 0.00301219;
      rise_capacitance : 0.00301115;
      fall_capacitance : 0.00301219;
      max_transition : 2.5074;
    }
    pin (A1) {
      direction : input;
      capacitance : 0.0029422;
      rise_capacitance : 0.00294131;
      fall_capacitance : 0.0029422;
      max_transition : 2.5074;
    }
    pin (S) {
      direction : input;
      capacitance : 0.00635355;
      rise_capacitance : 0.00633537;
      fall_capacitance : 0.00635355;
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
            "0.111418, 0.190403, 0.233513, 0.302349, 0.416272, 0.605544, 0.920996", \
            "0.141239, 0.220339, 0.262677, 0.331477, 0.444996, 0.63442, 0.950038", \
            "0.172187, 0.251295, 0.293819, 0.361759, 0.475369, 0.664795, 0.980518", \
            "0.226797, 0.308743, 0.351472, 0.419573, 0.532114, 0.721358, 1.03651", \
            "0.304474, 0.395496, 0.438928, 0.508534, 0.621489, 0.808384, 1.12427", \
            "0.412232, 0.51879, 0.56344, 0.63292, 0.747169, 0.933924, 1.24603", \
            "0.564275, 0.694205, 0.74361, 0.814966, 0.929913, 1.11779, 1.42914" \
          );
        }
        rise_transition (delay_7x7_1) {
          values ( \
            "0.029799, 0.110277, 0.16712, 0.263549, 0.427117, 0.701363, 1.15854", \
            "0.029848, 0.110288, 0.167097, 0.263618, 0.427535, 0.701066, 1.15869", \
            "0.030057, 0.110538, 0.167014, 0.26372, 0.42756, 0.701208, 1.15781", \
            "0.037051, 0.11244, 0.168274, 0.263844, 0.427388, 0.701805, 1.15823", \
            "0.05005, 0.12061, 0.17395, 0.26769, 0.42899, 0.70076, 1.15737", \
            "0.06933, 0.13702, 0.18495, 0.27491, 0.4337, 0.70287, 1.15937", \
            "0.09815, 0.16879, 0.21096, 0.29238, 0.44369, 0.71044, 1.16143" \
          );
        }
        cell_fall (delay_7x7_1) {
          values ( \
            "0.109498, 0.184449, 0.220645, 0.276176, 0.365906, 0.51365, 0.760397", \
            "0.136967, 0.212117, 0.247799, 0.302781, 0.393011, 0.540639, 0.78651", \
            "0.165362, 0.240443, 0.276365, 0.331208, 0.419874, 0.568599, 0.81526", \
            "0.211212, 0.290094, 0.326531, 0.381748, 0.470452, 0.616842, 0.864487", \
            "0.270774, 0.359095, 0.397162, 0.454436, 0.54476, 0.690607, 0.93641", \
            "0.342909, 0.44733, 0.488172, 0.546984, 0.639246, 0.786789, 1.02994", \
            "0.424883, 0.55316, 0.600441, 0.663738, 0.758364, 0.908385, 1.15015" \
          );
        }
        fall_transition (delay_7x7_1) {
          values ( \
            "0.029149, 0.095289, 0.135523, 0.20412, 0.321987, 0.521331, 0.85937", \
            "0.029178, 0.09546, 0.135742, 0.204278, 0.322064, 0.521786, 0.858859", \
            "0.029723, 0.095795, 0.135989, 0.204641, 0.322054, 0.521771, 0.857904", \
            "0.037245, 0.099716, 0.138482, 0.205566, 0.323379, 0.521558, 0.856914", \
            "0.050396, 0.11038, 0.14765, 0.21284, 0.32802, 0.52478, 0.85993", \
            "0.07017, 0.13066, 0.16407, 0.22488, 0.33588, 0.5289, 0.85954", \
            "0.09982, 0.16669, 0.19656, 0.25005, 0.35388, 0.54084, 0.8674" \
          );
        }
      }
      timing () {
        related_pin : "A1";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_7x7_1) {
          values ( \
            "0.110423, 0.189305, 0.232415, 0.301231, 0.414954, 0.604223, 0.919678", \
            "0.140384, 0.219384, 0.2617, 0.330391, 0.443974, 0.633607, 0.948989", \
            "0.171478, 0.250479, 0.292997, 0.360911, 0.474233, 0.663914, 0.979413", \
            "0.226125, 0.308033, 0.350735, 0.418826, 0.531303, 0.720504, 1.03544", \
            "0.303812, 0.394791, 0.438197, 0.507763, 0.620292, 0.808028, 1.1238", \
            "0.411559, 0.518093, 0.562729, 0.632187, 0.746398, 0.933039, 1.2449", \
            "0.563591, 0.693503, 0.742888, 0.814231, 0.929156, 1.11709, 1.42859" \
          );
        }
        rise_transition (delay_7x7_1) {
          values ( \
            "0.029708, 0.110279, 0.167075, 0.263564, 0.427425, 0.701723, 1.15804", \
            "0.02971, 0.11026, 0.167059, 0.263594, 0.427512, 0.700593, 1.15865", \
            "0.029994, 0.110418, 0.166921, 0.263688, 0.42751, 0.701104, 1.15859", \
            "0.037012, 0.112405, 0.168231, 0.264, 0.4276, 0.701781, 1.15886", \
            "0.05003, 0.12053, 0.17388, 0.26768, 0.42896, 0.70168, 1.15866", \
            "0.06933, 0.13698, 0.18489, 0.27481, 0.4336, 0.70269, 1.15927", \
            "0.09813, 0.1688, 0.21098, 0.29235, 0.4437, 0.71053, 1.16131" \
          );
        }
        cell_fall (delay_7x7_1) {
          values ( \
            "0.108839, 0.183853, 0.220033, 0.275665, 0.365358, 0.51318, 0.759758", \
            "0.136417, 0.211649, 0.247327, 0.302388, 0.392575, 0.540284, 0.785787", \
            "0.164788, 0.239975, 0.275895, 0.330738, 0.419735, 0.568433, 0.814512", \
            "0.210591, 0.289564, 0.325976, 0.381253, 0.469894, 0.616411, 0.863508", \
            "0.270076, 0.358567, 0.396602, 0.453836, 0.544097, 0.689845, 0.935792", \
            "0.342138, 0.446786, 0.487596, 0.54639, 0.638575, 0.785896, 1.02918", \
            "0.424007, 0.552549, 0.599831, 0.663111, 0.757711, 0.907646, 1.14935" \
          );
        }
        fall_transition (delay_7x7_1) {
          values ( \
            "0.029178, 0.095289, 0.135803, 0.20415, 0.322298, 0.52209, 0.858796", \
            "0.029197, 0.095359, 0.135787, 0.203933, 0.32228, 0.521243, 0.857989", \
            "0.029729, 0.095804, 0.136018, 0.204365, 0.322505, 0.522364, 0.856959", \
            "0.037256, 0.099706, 0.138479, 0.205593, 0.323294, 0.522073, 0.857763", \
            "0.050399, 0.11031, 0.14757, 0.21271, 0.32786, 0.52464, 0.85986", \
            "0.07019, 0.13068, 0.16396, 0.22483, 0.3357, 0.52889, 0.85931", \
            "0.09983, 0.16657, 0.19654, 0.25009, 0.35384, 0.54091, 0.86697" \
          );
        }
      }
      timing () {
        related_pin : "S";
        timing_sense : non_unate;
        timing_type : combinational;
        cell_rise (delay_7x7_1) {
          values ( \
            "0.14664, 0.225916, 0.268995, 0.337602, 0.451387, 0.640678, 0.955964", \
            "0.178013, 0.25712, 0.299476, 0.368193, 0.4817, 0.671554, 0.986738", \
            "0.200196, 0.279862, 0.322317, 0.390166, 0.503845, 0.693797, 1.00908", \
            "0.230858, 0.310634, 0.353211, 0.421158, 0.533792, 0.723053, 1.03891", \
            "0.292559, 0.381829, 0.425573, 0.495157, 0.608698, 0.797745, 1.11295", \
            "0.39824, 0.5004, 0.545525, 0.615713, 0.730879, 0.918958, 1.23347", \
            "0.552652, 0.674556, 0.723457, 0.795446, 0.911638, 1.10033, 1.41358" \
          );
        }
        rise_transition (delay_7x7_1) {
          values ( \
            "0.029792, 0.11034, 0.167166, 0.263665, 0.427322, 0.700557, 1.15867", \
            "0.029849, 0.110367, 0.167262, 0.263624, 0.427552, 0.701188, 1.15698", \
            "0.029903, 0.110357, 0.166956, 0.263636, 0.427562, 0.700901, 1.15658", \
            "0.02997, 0.110147, 0.167213, 0.263944, 0.427663, 0.701824, 1.15725", \
            "0.04463, 0.11912, 0.17349, 0.26691, 0.42851, 0.70229, 1.15911", \
            "0.06102, 0.13266, 0.18315, 0.27414, 0.43373, 0.70325, 1.15986", \
            "0.08581, 0.15837, 0.20381, 0.28878, 0.44343, 0.71003, 1.16151" \
          );
        }
        cell_fall (delay_7x7_1) {
          values ( \
            "0.142211, 0.213442, 0.248736, 0.303633, 0.393218, 0.541056, 0.787268", \
            "0.175001, 0.245883, 0.280612, 0.335631, 0.424854, 0.57357, 0.819547", \
            "0.198944, 0.270383, 0.305255, 0.35972, 0.449044, 0.597092, 0.843584", \
            "0.234002, 0.305318, 0.340169, 0.39441, 0.482325, 0.630684, 0.877472", \
            "0.283876, 0.355865, 0.391304, 0.445705, 0.533262, 0.680712, 0.925974", \
            "0.354145, 0.426542, 0.462364, 0.517443, 0.605681, 0.752038, 0.997181", \
            "0.452961, 0.527218, 0.563251, 0.618464, 0.706885, 0.853776, 1.09835" \
          );
        }
        fall_transition (delay_7x7_1) {
          values ( \
            "0.02918, 0.092092, 0.132948, 0.202383, 0.321458, 0.522225, 0.8585", \
            "0.029179, 0.092069, 0.133224, 0.202513, 0.321666, 0.522922, 0.858763", \
            "0.029232, 0.092005, 0.133227, 0.202453, 0.321673, 0.522943, 0.858333", \
            "0.029206, 0.092054, 0.133136, 0.202923, 0.321641, 0.522521, 0.858506", \
            "0.02963, 0.09229, 0.13326, 0.20169, 0.32052, 0.52262, 0.85884", \
            "0.03067, 0.09359, 0.13467, 0.2029, 0.32157, 0.5209, 0.85566", \
            "0.03426, 0.09653, 0.13746, 0.20487, 0.3218, 0.52194, 0.859" \
          );
        }
      }
      internal_power () {
        related_pin : "A0";
        rise_power (energy_7x7_1) {
          values ( \
            "0.00953224, 0.0103354, 0.010925, 0.0111597, 0.0110854, 0.0111407, 0.0109988", \
            "0.00931069, 0.010081, 0.0106617, 0.0109375, 0.0109112, 0.0108586, 0.0107803", \
            "0.00930909, 0.0100062, 0.0106264, 0.0106911, 0.0109866, 0.0109461, 0.010815", \
            "0.00965409, 0.00977455, 0.0100832, 0.0101674, 0.0101258, 0.0101838, 0.0100613", \
            "0.0106678, 0.0103877, 0.0106433, 0.0111264, 0.0111428, 0.0110762, 0.0113665", \
            "0.0130065, 0.0117595, 0.0118648, 0.0124483, 0.0129704, 0.0121974, 0.0122179", \
            "0.017946, 0.0152891, 0.0151943, 0.015324, 0.0162766, 0.0163515, 0.0158192" \
          );
        }
        fall_power (energy_7x7_1) {
          values ( \
            "0.0151876, 0.0158418, 0.0159857, 0.0160313, 0.0161891, 0.0161823, 0.0162018", \
            "0.0149869, 0.0155513, 0.0156286, 0.0157206, 0.0158029, 0.0158309, 0.0158445", \
            "0.0150534, 0.0154642, 0.0156057, 0.0156348, 0.0157589, 0.0158382, 0.0158343", \
            "0.0155592, 0.01556, 0.0157073, 0.0158358, 0.0158629, 0.0159319, 0.0160271", \
            "0.0168395, 0.0161158, 0.0162283, 0.0163386, 0.0163537, 0.016522, 0.0165099", \
            "0.0195357, 0.0177035, 0.0177019, 0.0177661, 0.0178298, 0.0178524, 0.0178714", \
            "0.0249238, 0.0214909, 0.0212834, 0.0211923, 0.0212067, 0.0211741, 0.0212719" \
          );
        }
      }
      internal_power () {
        related_pin : "A1";
        rise_power (energy_7x7_1) {
          values ( \
            "0.00919539, 0.00997308, 0.0105477, 0.0107198, 0.0106465, 0.0106692, 0.010449", \
            "0.00899158, 0.00973798, 0.010317, 0.0105337, 0.0105996, 0.0104627, 0.0103338", \
            "0.00899858, 0.00965971, 0.0102712, 0.0103583, 0.0104794, 0.0105947, 0.0104645", \
            "0.00935029, 0.00947554, 0.00973792, 0.00981318, 0.00969682, 0.00976771, 0.00964718", \
            "0.0103671, 0.0100506, 0.0103047, 0.0107834, 0.0106948, 0.0106926, 0.0109562", \
            "0.0127054, 0.0114256, 0.0115249, 0.0121036, 0.0126225, 0.0117961, 0.0116853", \
            "0.0176411, 0.014957, 0.0148561, 0.0149806, 0.0159319, 0.0160142, 0.0155929" \
          );
        }
        fall_power (energy_7x7_1) {
          values ( \
            "0.015566, 0.016219, 0.0163513, 0.0163924, 0.0165392, 0.0165277, 0.0165537", \
            "0.0153841, 0.0159543, 0.0160159, 0.0160996, 0.0161746, 0.0162019, 0.0162175", \
            "0.0154562, 0.0158524, 0.0159868, 0.0160154, 0.016102, 0.0161795, 0.0162043", \
            "0.015966, 0.0159681, 0.0161089, 0.016224, 0.0162546, 0.0163111, 0.0164546", \
            "0.0172482, 0.0165251, 0.0166388, 0.01674, 0.0167421, 0.0169039, 0.0168896", \
            "0.0199447, 0.0181143, 0.0181138, 0.0181752, 0.0182236, 0.0182473, 0.0182543", \
            "0.0253321, 0.0219011, 0.0216961, 0.0216013, 0.0216066, 0.0215705, 0.0216616" \
          );
        }
      }
      internal_power () {
        related_pin : "S";
        when : "!A0&A1";
        rise_power (energy_7x7_1) {
          values ( \
            "0.0102644, 0.0111135, 0.0116734, 0.0119175, 0.0115345, 0.0115345, 0.0112771", \
            "0.00986286, 0.0105788, 0.0112267, 0.0114061, 0.011358, 0.011346, 0.0112278", \
            "0.00989205, 0.0106436, 0.011212, 0.0112871, 0.0114371, 0.0114707, 0.0113669", \
            "0.0103285, 0.0105896, 0.0109859, 0.0110564, 0.0111644, 0.0111789, 0.0110644", \
            "0.011718, 0.0116988, 0.0120791, 0.0126708, 0.0126531, 0.0125598, 0.0125281", \
            "0.0152905, 0.0144584, 0.0146555, 0.0153824, 0.01612, 0.0152374, 0.0154688", \
            "0.0233225, 0.0212932, 0.0212941, 0.0216397, 0.0228655, 0.0227935, 0.0223137" \
          );
        }
        fall_power (energy_7x7_1) {
          values ( \
            "0.0220683, 0.0227677, 0.0228771, 0.0228979, 0.0233413, 0.0233439, 0.0233524", \
            "0.0217582, 0.0224866, 0.022526, 0.0225802, 0.0227159, 0.0227946, 0.0228307", \
            "0.0218164, 0.0224068, 0.0225516, 0.0226072, 0.0227075, 0.0227343, 0.0228005", \
            "0.0222724, 0.0226723, 0.0228374, 0.022978, 0.0230784, 0.0231736, 0.0232375", \
            "0.0236689, 0.0236279, 0.0238103, 0.0238895, 0.0239522, 0.0241422, 0.0242208", \
            "0.0272495, 0.0264309, 0.0265411, 0.0266911, 0.0267342, 0.0268379, 0.0270039", \
            "0.0353076, 0.0332753, 0.0332603, 0.0333105, 0.0333714, 0.0333623, 0.0335126" \
          );
        }
      }
      internal_power () {
        related_pin : "S";
        when : "A0&!A1";
        rise_power (energy_7x7_1) {
          values ( \
            "0.0188362, 0.0195625, 0.0201554, 0.0203591, 0.0207144, 0.0205729, 0.0205774", \
            "0.0186356, 0.0194109, 0.0199125, 0.0201512, 0.0201849, 0.020256, 0.0200145", \
            "0.0186738, 0.0195338, 0.0201689, 0.0202121, 0.0202772, 0.0202139, 0.0201116", \
            "0.0189103, 0.0196329, 0.0198549, 0.0200615, 0.0200668, 0.020066, 0.0199471", \
            "0.0196107, 0.0205351, 0.0212047, 0.0209966, 0.0210129, 0.0210724, 0.0209883", \
            "0.021333, 0.022259, 0.0229027, 0.022778, 0.0229881, 0.0224719, 0.0222957", \
            "0.0252397, 0.0262048, 0.0263104, 0.0262779, 0.0264312, 0.026368, 0.0267981" \
          );
        }
        fall_power (energy_7x7_1) {
          values ( \
            "0.0149646, 0.0156582, 0.015814, 0.0158071, 0.015458, 0.015508, 0.0155553", \
            "0.0146599, 0.0152547, 0.0154639, 0.0155121, 0.015491, 0.0155759, 0.0156058", \
            "0.0146766, 0.0153964, 0.0154516, 0.015462, 0.0155829, 0.0156065, 0.015626", \
            "0.0148995, 0.015636, 0.0158328, 0.0158619, 0.0158775, 0.0160046, 0.0160374", \
            "0.0155818, 0.0163203, 0.016461, 0.0164844, 0.0165669, 0.0166327, 0.0167293", \
            "0.0172574, 0.0178986, 0.0180572, 0.0181636, 0.0182371, 0.0182695, 0.0183575", \
            "0.0210766, 0.021545, 0.021697, 0.0218037, 0.0219278, 0.0219977, 0.0220535" \
          );
        }
      }
      internal_power () {
        related_pin : "S";
        rise_power (energy_7x7_1) {
          values ( \
            "0.0188362, 0.0195625, 0.0201554, 0.0203591, 0.0207144, 0.0205729, 0.0205774", \
            "0.0186356, 0.0194109, 0.0199125, 0.0201512, 0.0201849, 0.020256, 0.0200145", \
            "0.0186738, 0.0195338, 0.0201689, 0.0202121, 0.0202772, 0.0202139, 0.0201116", \
            "0.0189103, 0.0196329, 0.0198549, 0.0200615, 0.0200668, 0.020066, 0.0199471", \
            "0.0196107, 0.0205351, 0.0212047, 0.0209966, 0.0210129, 0.0210724, 0.0209883", \
            "0.021333, 0.022259, 0.0229027, 0.022778, 0.0229881, 0.0224719, 0.0222957", \
            "0.0252397, 0.0262048, 0.0263104, 0.0262779, 0.0264312, 0.026368, 0.0267981" \
          );
        }
        fall_power (energy_7x7_1) {
          values ( \
            "0.0149646, 0.0156582, 0.015814, 0.0158071, 0.015458, 0.015508, 0.0155553", \
            "0.0146599, 0.0152547, 0.0154639, 0.0155121, 0.015491, 0.0155759, 0.0156058", \
            "0.0146766, 0.0153964, 0.0154516, 0.015462, 0.0155829, 0.0156065, 0.015626", \
            "0.0148995, 0.015636, 0.0158328, 0.0158619, 0.0158775, 0.0160046, 0.0160374", \
            "0.0155818, 0.0163203, 0.016461, 0.0164844, 0.0165669, 0.0166327, 0.0167293", \
            "0.0172574, 0.0178986, 0.0180572, 0.0181636, 0.0182371, 0.0182695, 0.0183575", \
            "0.0210766, 0.021545, 0.021697, 0.0218037, 0.0219278, 0.0219977, 0.0220535" \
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
            "0.0749746, 0.213344, 0.300881, 0.445415, 0.686663, 1.0884, 1.75781", \
            "0.110171, 0.247476, 0.334985, 0.479647, 0.720386, 1.12226, 1.79179", \
            "0.142344, 0.278732, 0.36603, 0.51055, 0.752105, 1.15425, 1.82283", \
            "0.190323, 0.328508, 0.415888, 0.559681, 0.800913, 1.20313, 1.87296", \
            "0.256469, 0.399455, 0.48656, 0.630279, 0.869771, 1.2714, 1.94119", \
            "0.343904, 0.497564, 0.583015, 0.72649, 0.966249, 1.36509, 2.03224", \
            "0.456283, 0.630061, 0.71457, 0.855554, 1.09514, 1.49337, 2.15914" \
          );
        }
        rise_transition (delay_7x7_2) {
          values ( \
            "0.026229, 0.203896, 0.325916, 0.527571, 0.865312, 1.429, 2.36761", \
            "0.026369, 0.203908, 0.325837, 0.527742, 0.865712, 1.42901, 2.36782", \
            "0.029471, 0.203953, 0.325935, 0.527501, 0.865423, 1.42901, 2.36686", \
            "0.037966, 0.20444, 0.326036, 0.527637, 0.865769, 1.42904, 2.36721", \
            "0.0516, 0.20754, 0.32724, 0.52834, 0.86592, 1.42914, 2.36731", \
            "0.0734, 0.2164, 0.33179, 0.53033, 0.86716, 1.42968, 2.36763", \
            "0.10814, 0.24063, 0.34551, 0.53764, 0.8706, 1.43135, 2.36827" \
          );
        }
        cell_fall (delay_7x7_2) {
          values ( \
            "0.0917141, 0.185952, 0.239287, 0.326322, 0.47158, 0.712902, 1.1148", \
            "0.12511, 0.219614, 0.272631, 0.359584, 0.504686, 0.745953, 1.14837", \
            "0.158106, 0.252364, 0.305224, 0.390991, 0.535195, 0.777356, 1.17952", \
            "0.211069, 0.308652, 0.3617, 0.448305, 0.591616, 0.83143, 1.2346", \
            "0.283746, 0.389648, 0.442967, 0.529657, 0.673126, 0.909555, 1.31113", \
            "0.379735, 0.499297, 0.553494, 0.639739, 0.783668, 1.01987, 1.41709", \
            "0.505663, 0.645551, 0.703732, 0.790787, 0.93367, 1.17239, 1.56585" \
          );
        }
        fall_transition (delay_7x7_2) {
          values ( \
            "0.028902, 0.127383, 0.196041, 0.310602, 0.504248, 0.826282, 1.36347", \
            "0.028947, 0.127513, 0.195853, 0.310967, 0.504308, 0.826443, 1.36394", \
            "0.030159, 0.127575, 0.195984, 0.311006, 0.50444, 0.826405, 1.3639", \
            "0.039588, 0.130075, 0.197051, 0.311423, 0.504082, 0.82604, 1.36419", \
            "0.055712, 0.13898, 0.20242, 0.31393, 0.50493, 0.82631, 1.36328", \
            "0.08043, 0.15694, 0.21541, 0.32218, 0.50907, 0.82863, 1.36477", \
            "0.11731, 0.19169, 0.24293, 0.33977, 0.52056, 0.8357, 1.36693" \
          );
        }
      }
      timing () {
        related_pin : "TE_B";
        timing_sense : negative_unate;
        timing_type : three_state_enable;
        cell_rise (delay_7x7_2) {
          values ( \
            "0.0284098, 0.161495, 0.248647, 0.392641, 0.633636, 1.03525, 1.70475", \
            "0.0481516, 0.185909, 0.273187, 0.417308, 0.658343, 1.06006, 1.72938", \
            "0.0571274, 0.20927, 0.296603, 0.440829, 0.682036, 1.08373, 1.75302", \
            "0.0631513, 0.25541, 0.34418, 0.488746, 0.730173, 1.13214, 1.80145", \
            "0.0524231, 0.325863, 0.432856, 0.584127, 0.826699, 1.22918, 1.89922", \
            "-0.00908401, 0.410795, 0.556517, 0.748637, 1.01611, 1.42167, 2.09324", \
            "-0.202055, 0.474157, 0.691427, 0.962284, 1.3138, 1.78944, 2.47674" \
          );
        }
        rise_transition (delay_7x7_2) {
          values ( \
            "0.021915, 0.203709, 0.325917, 0.527608, 0.865703, 1.42842, 2.3678", \
            "0.026903, 0.203576, 0.325817, 0.527502, 0.865472, 1.42881, 2.36689", \
            "0.035194, 0.205094, 0.325745, 0.52765, 0.865345, 1.42902, 2.36703", \
            "0.05286, 0.220372, 0.332753, 0.52846, 0.865526, 1.42876, 2.36761", \
            "0.08687, 0.273194, 0.372654, 0.5503, 0.87033, 1.42889, 2.36687", \
            "0.14944, 0.3792, 0.48419, 0.64628, 0.93011, 1.44949, 2.36801", \
            "0.26386, 0.57177, 0.694, 0.87163, 1.14508, 1.59824, 2.43629" \
          );
        }
        cell_fall (delay_7x7_2) {
          values ( \
            "0.0839071, 0.176786, 0.230103, 0.317151, 0.462238, 0.703597, 1.10569", \
            "0.117274, 0.209897, 0.263141, 0.35017, 0.495267, 0.736695, 1.13862", \
            "0.147863, 0.241157, 0.294305, 0.381195, 0.526306, 0.767781, 1.16978", \
            "0.192301, 0.290775, 0.344357, 0.431391, 0.576294, 0.817594, 1.22005", \
            "0.251415, 0.358885, 0.413534, 0.501863, 0.646692, 0.887694, 1.28946", \
            "0.32687, 0.451151, 0.507185, 0.595952, 0.743462, 0.983502, 1.38518", \
            "0.421423, 0.574623, 0.634589, 0.725344, 0.873191, 1.11571, 1.51457" \
          );
        }
        fall_transition (delay_7x7_2) {
          values ( \
            "0.021718, 0.12699, 0.195898, 0.310988, 0.504369, 0.826596, 1.36346", \
            "0.021795, 0.127045, 0.195864, 0.310992, 0.504315, 0.826785, 1.36282", \
            "0.023045, 0.127199, 0.196083, 0.311023, 0.50411, 0.826707, 1.36355", \
            "0.027447, 0.128923, 0.196976, 0.311106, 0.503967, 0.826103, 1.36415", \
            "0.035984, 0.13329, 0.20032, 0.31295, 0.50507, 0.82697, 1.36297", \
            "0.05066, 0.14254, 0.20569, 0.31701, 0.50737, 0.82827, 1.36528", \
            "0.07456, 0.16221, 0.22049, 0.32588, 0.51279, 0.83099, 1.36545" \
          );
        }
      }
      timing () {
        related_pin : "TE_B";
        timing_sense : positive_unate;
        timing_type : three_state_disable;
        cell_rise (delay_7x7_2) {
          values ( \
            "0.0558543, 0.0558543, 0.0558543, 0.0558543, 0.0558543, 0.0558543, 0.0558543", \
            "0.0905028, 0.0905028, 0.0905028, 0.0905028, 0.0905028, 0.0905028, 0.0905028", \
            "0.112853, 0.112853, 0.112853, 0.112853, 0.112853, 0.112853, 0.112853", \
            "0.144003, 0.144003, 0.144003, 0.144003, 0.144003, 0.144003, 0.144003", \
            "0.189334, 0.189334, 0.189334, 0.189334, 0.189334, 0.189334, 0.189334", \
            "0.247692, 0.247692, 0.247692, 0.247692, 0.247692, 0.247692, 0.247692", \
            "0.317485, 0.317485, 0.317485, 0.317485, 0.317485, 0.317485, 0.317485" \
          );
        }
        rise_transition (delay_7x7_2) {
          values ( \
            "0.0558543, 0.0558543, 0.0558543, 0.0558543, 0.0558543, 0.0558543, 0.0558543", \
            "0.0905028, 0.0905028, 0.0905028, 0.0905028, 0.0905028, 0.0905028, 0.0905028", \
            "0.112853, 0.112853, 0.112853, 0.112853, 0.112853, 0.112853, 0.112853", \
            "0.144003, 0.144003, 0.144003, 0.144003, 0.144003, 0.144003, 0.144003", \
            "0.189334, 0.189334, 0.189334, 0.189334, 0.189334, 0.189334, 0.189334", \
            "0.247692, 0.247692, 0.247692, 0.247692, 0.247692, 0.247692, 0.247692", \
            "0.317485, 0.317485, 0.317485, 0.317485, 0.317485, 0.317485, 0.317485" \
          );
        }
        cell_fall (delay_7x7_2) {
          values ( \
            "0.0156337, 0.0156337, 0.0156337, 0.0156337, 0.0156337, 0.0156337, 0.0156337", \
            "0.0191814, 0.0191814, 0.0191814, 0.0191814, 0.0191814, 0.0191814, 0.0191814", \
            "0.0223709, 0.0223709, 0.0223709, 0.0223709, 0.0223709, 0.0223709, 0.0223709", \
            "0.0294983, 0.0294983, 0.0294983, 0.0294983, 0.0294983, 0.0294983, 0.0294983", \
            "0.0440637, 0.0440637, 0.0440637, 0.0440637, 0.0440637, 0.0440637, 0.0440637", \
            "0.073433, 0.073433, 0.073433, 0.073433, 0.073433, 0.073433, 0.073433", \
            "0.132777, 0.132777, 0.132777, 0.132777, 0.132777, 0.132777, 0.132777" \
          );
        }
        fall_transition (delay_7x7_2) {
          values ( \
            "0.0156337, 0.0156337, 0.0156337, 0.0156337, 0.0156337, 0.0156337, 0.0156337", \
            "0.0191814, 0.0191814, 0.0191814, 0.0191814, 0.0191814, 0.0191814, 0.0191814", \
            "0.0223709, 0.0223709, 0.0223709, 0.0223709, 0.0223709, 0.0223709, 0.0223709", \
            "0.0294983, 0.0294983, 0.0294983, 0.0294983, 0.0294983, 0.0294983, 0.0294983", \
            "0.0440637, 0.0440637, 0.0440637, 0.0440637, 0.0440637, 0.0440637, 0.0440637", \
            "0.073433, 0.073433, 0.073433, 0.073433, 0.073433, 0.073433, 0.073433", \
            "0.132777, 0.132777, 0.132777, 0.132777, 0.132777, 0.132777, 0.132777" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_7x7_2) {
          values ( \
            "0.0326497, 0.0379353, 0.0382019, 0.0385294, 0.03842, 0.0384337, 0.0384526", \
            "0.0322799, 0.0365252, 0.0370965, 0.0377433, 0.0375559, 0.0376776, 0.0377325", \
            "0.0324335, 0.0353155, 0.0359432, 0.0366967, 0.0370278, 0.0374615, 0.0369284", \
            "0.0334639, 0.0354688, 0.0361014, 0.0369593, 0.0374475, 0.0379533, 0.0381881", \
            "0.0364526, 0.0362244, 0.0372733, 0.0377736, 0.0380231, 0.0388888, 0.0392317", \
            "0.0437572, 0.0395462, 0.0399988, 0.0416115, 0.0413222, 0.0416239, 0.0415227", \
            "0.0593141, 0.0484652, 0.0482506, 0.0487365, 0.0498643, 0.049314, 0.0498729" \
          );
        }
        fall_power (energy_7x7_2) {
          values ( \
            "0.0435952, 0.047429, 0.0478129, 0.0480949, 0.0485354, 0.0486041, 0.0486705", \
            "0.0431558, 0.0466692, 0.046848, 0.0473402, 0.0476185, 0.0476671, 0.04783", \
            "0.0434001, 0.0463212, 0.0468966, 0.0473436, 0.0477363, 0.0479432, 0.0479894", \
            "0.0450229, 0.0464011, 0.0472179, 0.0480714, 0.0485964, 0.0487969, 0.0489235", \
            "0.0491703, 0.047358, 0.0480266, 0.048727, 0.0493632, 0.0499153, 0.0500129", \
            "0.0577477, 0.0508344, 0.0512234, 0.0518082, 0.0525595, 0.0532659, 0.0532635", \
            "0.0741128, 0.0598084, 0.0595465, 0.0597158, 0.0601519, 0.0607979, 0.0611289" \
          );
        }
      }
      internal_power () {
        related_pin : "TE_B";
        rise_power (energy_7x7_2) {
          values ( \
            "0.0654505, 0.0651297, 0.0665759, 0.0663946, 0.066308, 0.0662497, 0.0661726", \
            "0.0651205, 0.0646064, 0.0647613, 0.0645873, 0.0645199, 0.0644496, 0.0643605", \
            "0.0652648, 0.0650251, 0.0648224, 0.0646339, 0.0646278, 0.0645575, 0.0644324", \
            "0.0658885, 0.0657424, 0.0656562, 0.0653861, 0.0653715, 0.0654213, 0.0652481", \
            "0.0676518, 0.0674316, 0.0672913, 0.0671316, 0.0669671, 0.0669448, 0.0668557", \
            "0.0720546, 0.0711782, 0.0712012, 0.0710943, 0.0707342, 0.0709159, 0.0716307", \
            "0.0816157, 0.0797024, 0.0795838, 0.0795645, 0.0796483, 0.079062, 0.0799449" \
          );
        }
        fall_power (energy_7x7_2) {
          values ( \
            "0.0708364, 0.0706601, 0.0721572, 0.0721365, 0.072116, 0.0721241, 0.072142", \
            "0.0703673, 0.0700746, 0.0701659, 0.0701873, 0.0701821, 0.0701899, 0.0701966", \
            "0.0705066, 0.0702863, 0.0702057, 0.0701149, 0.070198, 0.0702085, 0.070217", \
            "0.0711036, 0.0710621, 0.0710619, 0.0709729, 0.070986, 0.0709975, 0.0709886", \
            "0.0726448, 0.072644, 0.0725888, 0.0723726, 0.0722754, 0.0722594, 0.0722284", \
            "0.0762914, 0.0763331, 0.0762953, 0.0762669, 0.0760302, 0.0759819, 0.0760581", \
            "0.0844485, 0.0845483, 0.0845126, 0.0845078, 0.0844895, 0.0843988, 0.0842079" \
          );
        }
      }
    }
  }
}
