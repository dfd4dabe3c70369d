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
            "0.103704, 0.181917, 0.224714, 0.29354, 0.407206, 0.596301, 0.911798", \
            "0.133948, 0.212276, 0.254404, 0.322839, 0.436248, 0.625852, 0.941424", \
            "0.164877, 0.243051, 0.285402, 0.353212, 0.466733, 0.655955, 0.97185", \
            "0.217359, 0.299088, 0.341562, 0.409509, 0.522264, 0.711391, 1.0262", \
            "0.290744, 0.381716, 0.424887, 0.494403, 0.607078, 0.793693, 1.10882", \
            "0.390285, 0.497278, 0.541708, 0.610951, 0.725448, 0.912175, 1.22273", \
            "0.525627, 0.656602, 0.70607, 0.777284, 0.891948, 1.08034, 1.39065" \
          );
        }
        rise_transition (delay_7x7_1) {
          values ( \
            "0.027908, 0.1086, 0.165531, 0.262015, 0.426161, 0.700371, 1.15751", \
            "0.027952, 0.108677, 0.16558, 0.26226, 0.426321, 0.700135, 1.15751", \
            "0.028352, 0.108531, 0.165767, 0.262306, 0.426337, 0.700469, 1.15533", \
            "0.035688, 0.110856, 0.166591, 0.262698, 0.425624, 0.699122, 1.15764", \
            "0.048471, 0.11894, 0.17252, 0.26574, 0.42711, 0.70084, 1.1577", \
            "0.06742, 0.13515, 0.18355, 0.27371, 0.43253, 0.70238, 1.15796", \
            "0.09635, 0.16756, 0.20978, 0.29057, 0.44277, 0.70815, 1.16164" \
          );
        }
        cell_fall (delay_7x7_1) {
          values ( \
            "0.118683, 0.195504, 0.232614, 0.288791, 0.37891, 0.526924, 0.773506", \
            "0.146148, 0.22338, 0.259804, 0.31526, 0.405346, 0.554133, 0.800638", \
            "0.174902, 0.252147, 0.288851, 0.344231, 0.43336, 0.582428, 0.828621", \
            "0.224618, 0.304501, 0.341579, 0.397437, 0.486441, 0.632809, 0.880536", \
            "0.291112, 0.380111, 0.418914, 0.476828, 0.567416, 0.713806, 0.958799", \
            "0.374982, 0.479468, 0.521141, 0.580672, 0.673162, 0.821175, 1.0633", \
            "0.478267, 0.605544, 0.653662, 0.717813, 0.813001, 0.963776, 1.2064" \
          );
        }
        fall_transition (delay_7x7_1) {
          values ( \
            "0.031154, 0.098218, 0.138242, 0.206602, 0.323937, 0.52385, 0.858902", \
            "0.031198, 0.098275, 0.138403, 0.206664, 0.323703, 0.52382, 0.859274", \
            "0.03134, 0.098584, 0.138586, 0.206515, 0.323984, 0.523916, 0.857422", \
            "0.038227, 0.101688, 0.140552, 0.208012, 0.324577, 0.524083, 0.859185", \
            "0.051489, 0.11329, 0.15021, 0.21483, 0.32878, 0.52443, 0.85941", \
            "0.07145, 0.13378, 0.16708, 0.22816, 0.33851, 0.53014, 0.86274", \
            "0.10114, 0.16995, 0.19976, 0.25319, 0.35569, 0.54414, 0.86921" \
          );
        }
      }
      timing () {
        related_pin : "A1";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_7x7_1) {
          values ( \
            "0.104049, 0.18209, 0.224994, 0.293741, 0.407564, 0.596638, 0.912435", \
            "0.134216, 0.212424, 0.254544, 0.322976, 0.436476, 0.625876, 0.941471", \
            "0.165219, 0.243304, 0.285657, 0.353437, 0.466963, 0.656511, 0.971372", \
            "0.217751, 0.299462, 0.341939, 0.40988, 0.522473, 0.711774, 1.02674", \
            "0.291188, 0.38215, 0.425324, 0.494854, 0.607614, 0.794377, 1.10954", \
            "0.390789, 0.497772, 0.542209, 0.6115, 0.725966, 0.912781, 1.22367", \
            "0.526166, 0.657159, 0.706633, 0.777857, 0.892537, 1.08087, 1.39135" \
          );
        }
        rise_transition (delay_7x7_1) {
          values ( \
            "0.027789, 0.108514, 0.165522, 0.261963, 0.426018, 0.699789, 1.1553", \
            "0.027844, 0.108615, 0.165585, 0.26228, 0.426251, 0.700243, 1.15751", \
            "0.028276, 0.10843, 0.165755, 0.262263, 0.426352, 0.699313, 1.15746", \
            "0.035609, 0.110893, 0.166547, 0.262714, 0.426236, 0.699418, 1.1571", \
            "0.048412, 0.11894, 0.17258, 0.26586, 0.42721, 0.70089, 1.15773", \
            "0.0674, 0.1352, 0.18361, 0.27375, 0.43258, 0.70246, 1.15661", \
            "0.09631, 0.16756, 0.20975, 0.29058, 0.44285, 0.70764, 1.16177" \
          );
        }
        cell_fall (delay_7x7_1) {
          values ( \
            "0.119629, 0.196607, 0.233624, 0.289708, 0.379823, 0.527484, 0.773987", \
            "0.146944, 0.224195, 0.260607, 0.316063, 0.406323, 0.554916, 0.801438", \
            "0.175614, 0.252912, 0.289613, 0.345004, 0.433835, 0.583167, 0.829571", \
            "0.225312, 0.305291, 0.34239, 0.398188, 0.487231, 0.633765, 0.881308", \
            "0.291804, 0.380907, 0.419731, 0.477645, 0.568229, 0.714698, 0.959712", \
            "0.375687, 0.480272, 0.521976, 0.58154, 0.674091, 0.822029, 1.06487", \
            "0.478985, 0.606388, 0.654537, 0.718733, 0.813862, 0.964881, 1.20738" \
          );
        }
        fall_transition (delay_7x7_1) {
          values ( \
            "0.031227, 0.098206, 0.138405, 0.206252, 0.323976, 0.523347, 0.858049", \
            "0.031243, 0.098334, 0.138316, 0.206591, 0.323387, 0.523702, 0.859641", \
            "0.031384, 0.098581, 0.138537, 0.206765, 0.32338, 0.523826, 0.858414", \
            "0.038251, 0.10164, 0.140469, 0.207532, 0.324724, 0.524107, 0.857989", \
            "0.051511, 0.11335, 0.15027, 0.21507, 0.32854, 0.52445, 0.85934", \
            "0.07144, 0.13374, 0.16708, 0.22824, 0.338, 0.53049, 0.86297", \
            "0.10116, 0.16994, 0.19979, 0.25316, 0.35591, 0.54424, 0.86823" \
          );
        }
      }
      timing () {
        related_pin : "S";
        timing_sense : non_unate;
        timing_type : combinational;
        cell_rise (delay_7x7_1) {
          values ( \
            "0.139759, 0.218197, 0.260858, 0.329493, 0.443266, 0.632245, 0.947993", \
            "0.170703, 0.248978, 0.291064, 0.359589, 0.473444, 0.662864, 0.97824", \
            "0.192245, 0.271144, 0.313462, 0.381097, 0.494406, 0.684273, 0.999669", \
            "0.221816, 0.300844, 0.343318, 0.41112, 0.523924, 0.713156, 1.02837", \
            "0.278798, 0.36799, 0.411478, 0.480977, 0.59438, 0.783003, 1.09837", \
            "0.376403, 0.479204, 0.524155, 0.594259, 0.709077, 0.897401, 1.21037", \
            "0.514129, 0.637665, 0.686672, 0.75848, 0.874462, 1.06356, 1.37593" \
          );
        }
        rise_transition (delay_7x7_1) {
          values ( \
            "0.02793, 0.108531, 0.165623, 0.26218, 0.42611, 0.700125, 1.15592", \
            "0.027976, 0.108504, 0.165442, 0.262043, 0.425633, 0.700334, 1.15544", \
            "0.028037, 0.10863, 0.165767, 0.262228, 0.426345, 0.699485, 1.15602", \
            "0.028211, 0.108663, 0.165275, 0.262482, 0.426085, 0.699853, 1.15676", \
            "0.043184, 0.11745, 0.17182, 0.26566, 0.4272, 0.70091, 1.15785", \
            "0.05969, 0.13115, 0.18162, 0.27231, 0.43186, 0.70249, 1.15804", \
            "0.08462, 0.15738, 0.20292, 0.28749, 0.44121, 0.70912, 1.16103" \
          );
        }
        cell_fall (delay_7x7_1) {
          values ( \
            "0.152861, 0.227492, 0.263401, 0.31898, 0.408818, 0.556847, 0.803147", \
            "0.185051, 0.25939, 0.294614, 0.350222, 0.440143, 0.588183, 0.834965", \
            "0.208316, 0.283073, 0.318533, 0.373385, 0.463202, 0.611591, 0.857906", \
            "0.242253, 0.31696, 0.352613, 0.407194, 0.495828, 0.643702, 0.890135", \
            "0.290623, 0.365995, 0.402115, 0.457058, 0.545093, 0.691806, 0.937412", \
            "0.35923, 0.439608, 0.479551, 0.538049, 0.630238, 0.779375, 1.02419", \
            "0.457079, 0.551239, 0.595852, 0.657898, 0.752074, 0.902719, 1.14692" \
          );
        }
        fall_transition (delay_7x7_1) {
          values ( \
            "0.031222, 0.094737, 0.135709, 0.20437, 0.322902, 0.523272, 0.85773", \
            "0.031252, 0.094822, 0.135551, 0.204216, 0.322907, 0.522307, 0.860385", \
            "0.031279, 0.094574, 0.135417, 0.204491, 0.32298, 0.52329, 0.859994", \
            "0.031308, 0.094713, 0.135778, 0.204836, 0.323434, 0.523784, 0.858757", \
            "0.03158, 0.09511, 0.13578, 0.20425, 0.32258, 0.52337, 0.8605", \
            "0.0326, 0.12023, 0.15692, 0.22156, 0.33401, 0.52836, 0.86008", \
            "0.03596, 0.14704, 0.18129, 0.24143, 0.35007, 0.54069, 0.86642" \
          );
        }
      }
      internal_power () {
        related_pin : "A0";
        rise_power (energy_7x7_1) {
          values ( \
            "0.00906275, 0.00986212, 0.0105022, 0.010587, 0.0104731, 0.0104542, 0.0103017", \
            "0.00889652, 0.00968013, 0.0102282, 0.0103935, 0.0103757, 0.0103485, 0.0102032", \
            "0.00891693, 0.00958995, 0.0101305, 0.0102336, 0.0103299, 0.0101167, 0.0102703", \
            "0.00925892, 0.00938109, 0.00969536, 0.00968711, 0.00974158, 0.00971331, 0.00970015", \
            "0.010229, 0.00988866, 0.0101656, 0.0108982, 0.0106902, 0.0103729, 0.0104955", \
            "0.0124524, 0.0111483, 0.0112481, 0.011763, 0.0123091, 0.0117186, 0.0112929", \
            "0.0171272, 0.0144009, 0.0143008, 0.0144087, 0.0154643, 0.0152776, 0.0145991" \
          );
        }
        fall_power (energy_7x7_1) {
          values ( \
            "0.0139825, 0.0144553, 0.0145857, 0.0146452, 0.0147906, 0.0147981, 0.0148056", \
            "0.0138041, 0.0142167, 0.0142876, 0.014364, 0.0144396, 0.0144836, 0.0145089", \
            "0.0138599, 0.0141243, 0.0142687, 0.0143199, 0.0144041, 0.0144775, 0.014473", \
            "0.0143723, 0.0142282, 0.0143569, 0.0144648, 0.0145108, 0.0145636, 0.0146974", \
            "0.0156464, 0.0147491, 0.0148431, 0.014947, 0.0150166, 0.0151063, 0.0151225", \
            "0.018249, 0.0162143, 0.0161906, 0.0162454, 0.0162863, 0.0163318, 0.016387", \
            "0.0233341, 0.0196806, 0.0194537, 0.0193417, 0.019328, 0.0193089, 0.0193385" \
          );
        }
      }
      internal_power () {
        related_pin : "A1";
        rise_power (energy_7x7_1) {
          values ( \
            "0.00870519, 0.00945582, 0.0101339, 0.0102569, 0.010192, 0.00996653, 0.00997462", \
            "0.0085255, 0.00928888, 0.00984085, 0.00997832, 0.0099699, 0.00998806, 0.00977416", \
            "0.00853976, 0.00918806, 0.00975059, 0.00981375, 0.00990259, 0.00989198, 0.0097873", \
            "0.00887507, 0.00896683, 0.00927494, 0.00926624, 0.00933238, 0.00930143, 0.00912119", \
            "0.00983914, 0.00947053, 0.00973975, 0.0104753, 0.0102692, 0.0100848, 0.0100474", \
            "0.0120561, 0.0107261, 0.0108196, 0.0113287, 0.0118717, 0.0113142, 0.0107742", \
            "0.0167229, 0.0139757, 0.0138689, 0.0139706, 0.0150228, 0.0147789, 0.014155" \
          );
        }
        fall_power (energy_7x7_1) {
          values ( \
            "0.0145453, 0.0150264, 0.0151519, 0.0152034, 0.0153279, 0.0153359, 0.0153476", \
            "0.014353, 0.0147666, 0.0148272, 0.0148931, 0.0149649, 0.0150033, 0.0150247", \
            "0.0144021, 0.0146602, 0.0147965, 0.0148361, 0.0148368, 0.0149757, 0.0149829", \
            "0.0149106, 0.0147645, 0.0148905, 0.0149812, 0.01503, 0.0150591, 0.0151627", \
            "0.0161831, 0.015283, 0.0153735, 0.0154681, 0.0155236, 0.0156214, 0.0156328", \
            "0.0187854, 0.016747, 0.0167222, 0.016768, 0.0168008, 0.0168258, 0.0168652", \
            "0.0238703, 0.0202124, 0.019986, 0.0198748, 0.0198472, 0.0198341, 0.019845" \
          );
        }
      }
      internal_power () {
        related_pin : "S";
        when : "!A0&A1";
        rise_power (energy_7x7_1) {
          values ( \
            "0.00955314, 0.0103842, 0.0109584, 0.0111065, 0.0107297, 0.010713, 0.0106431", \
            "0.00924182, 0.00998208, 0.0106713, 0.0107068, 0.0106816, 0.0106601, 0.0104942", \
            "0.00930642, 0.0100184, 0.0104935, 0.0106022, 0.0107354, 0.0107068, 0.010607", \
            "0.00976516, 0.010082, 0.0104353, 0.0105046, 0.0105672, 0.0105675, 0.0104496", \
            "0.0111446, 0.0110688, 0.0115045, 0.0121875, 0.0119971, 0.0119267, 0.0120418", \
            "0.0146355, 0.0137326, 0.0139502, 0.0146711, 0.0153476, 0.0148504, 0.0146656", \
            "0.0224432, 0.0203308, 0.0203105, 0.0206453, 0.0219324, 0.0222626, 0.0218802" \
          );
        }
        fall_power (energy_7x7_1) {
          values ( \
            "0.0204416, 0.0209449, 0.0210676, 0.021128, 0.0214922, 0.0215028, 0.0214837", \
            "0.0201973, 0.0207651, 0.0208207, 0.0208813, 0.0210022, 0.0210307, 0.0210745", \
            "0.0202777, 0.0207136, 0.0208422, 0.0209236, 0.0209864, 0.0210482, 0.0210889", \
            "0.0207732, 0.0209935, 0.0211299, 0.0212828, 0.0213835, 0.0214632, 0.0215201", \
            "0.0222006, 0.0219635, 0.0221205, 0.0222211, 0.0222453, 0.0224352, 0.0225047", \
            "0.0257544, 0.0247118, 0.0247974, 0.0249049, 0.0249615, 0.0250345, 0.0252398", \
            "0.0336278, 0.0313325, 0.0312817, 0.0313237, 0.0313705, 0.0313751, 0.0314824" \
          );
        }
      }
      internal_power () {
        related_pin : "S";
        when : "A0&!A1";
        rise_power (energy_7x7_1) {
          values ( \
            "0.0177471, 0.0184689, 0.0190331, 0.0191431, 0.0194949, 0.0193872, 0.0192695", \
            "0.0175522, 0.0183694, 0.018873, 0.019066, 0.0190843, 0.0190331, 0.0188494", \
            "0.0176, 0.018465, 0.0190622, 0.019085, 0.0191273, 0.0190749, 0.0190341", \
            "0.0178516, 0.0185679, 0.0190075, 0.0190149, 0.0190178, 0.0189907, 0.0188912", \
            "0.0185691, 0.0194871, 0.0201377, 0.0200051, 0.0198847, 0.0198099, 0.0198064", \
            "0.0202984, 0.0212189, 0.0217362, 0.0216247, 0.0217988, 0.021429, 0.021259", \
            "0.0242296, 0.0251689, 0.0252426, 0.0251728, 0.0253392, 0.0254824, 0.0256391" \
          );
        }
        fall_power (energy_7x7_1) {
          values ( \
            "0.0141729, 0.0147243, 0.0148727, 0.0149325, 0.0146048, 0.0146708, 0.0146976", \
            "0.0138675, 0.0143315, 0.0145327, 0.0146103, 0.0145955, 0.014651, 0.0146945", \
            "0.013888, 0.0144512, 0.0145263, 0.0145477, 0.0146641, 0.0147334, 0.0147476", \
            "0.0141251, 0.0146902, 0.0148699, 0.0149156, 0.0149456, 0.015035, 0.0150811", \
            "0.0148197, 0.0153869, 0.015543, 0.0155586, 0.015657, 0.0156921, 0.0158298", \
            "0.0165157, 0.0169963, 0.0172013, 0.0172607, 0.0173512, 0.0173855, 0.0174477", \
            "0.0203384, 0.0206737, 0.0208737, 0.0209075, 0.0210545, 0.0211105, 0.0211404" \
          );
        }
      }
      internal_power () {
        related_pin : "S";
        rise_power (energy_7x7_1) {
          values ( \
            "0.0177471, 0.0184689, 0.0190331, 0.0191431, 0.0194949, 0.0193872, 0.0192695", \
            "0.0175522, 0.0183694, 0.018873, 0.019066, 0.0190843, 0.0190331, 0.0188494", \
            "0.0176, 0.018465, 0.0190622, 0.019085, 0.0191273, 0.0190749, 0.0190341", \
            "0.0178516, 0.0185679, 0.0190075, 0.0190149, 0.0190178, 0.0189907, 0.0188912", \
            "0.0185691, 0.0194871, 0.0201377, 0.0200051, 0.0198847, 0.0198099, 0.0198064", \
            "0.0202984, 0.0212189, 0.0217362, 0.0216247, 0.0217988, 0.021429, 0.021259", \
            "0.0242296, 0.0251689, 0.0252426, 0.0251728, 0.0253392, 0.0254824, 0.0256391" \
          );
        }
        fall_power (energy_7x7_1) {
          values ( \
            "0.0141729, 0.0147243, 0.0148727, 0.0149325, 0.0146048, 0.0146708, 0.0146976", \
            "0.0138675, 0.0143315, 0.0145327, 0.0146103, 0.0145955, 0.014651, 0.0146945", \
            "0.013888, 0.0144512, 0.0145263, 0.0145477, 0.0146641, 0.0147334, 0.0147476", \
            "0.0141251, 0.0146902, 0.0148699, 0.0149156, 0.0149456, 0.015035, 0.0150811", \
            "0.0148197, 0.0153869, 0.015543, 0.0155586, 0.015657, 0.0156921, 0.0158298", \
            "0.0165157, 0.0169963, 0.0172013, 0.0172607, 0.0173512, 0.0173855, 0.0174477", \
            "0.0203384, 0.0206737, 0.0208737, 0.0209075, 0.0210545, 0.0211105, 0.0211404" \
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
