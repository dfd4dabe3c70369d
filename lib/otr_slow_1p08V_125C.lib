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
    index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
  }
  power_lut_template (energy_7x7_0) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
    index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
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
      capacitance : 0.0158521;
      rise_capacitance : 0.0158395;
      fall_capacitance : 0.0158521;
      max_transition : 2.5074;
    }
    pin (TE_B) {
      direction : input;
      capacitance : 0.0101983;
      rise_capacitance : 0.0100145;
      fall_capacitance : 0.0101983;
      max_transition : 2.5074;
    }
    pin (Z) {
      direction : output;
      function : "!A";
      three_state : "TE_B";
      capacitance : 0.0154228;
      max_capacitance : 0.3;
      min_capacitance : 0.001;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_7x7_0) {
          values ( \
            "0.0398433, 0.0901708, 0.123071, 0.177008, 0.266742, 0.415864, 0.664066", \
            "0.0651937, 0.116236, 0.14952, 0.203939, 0.294021, 0.442926, 0.691863", \
            "0.0811755, 0.145388, 0.178103, 0.23227, 0.322504, 0.471924, 0.7199", \
            "0.102229, 0.190963, 0.233801, 0.291321, 0.38095, 0.530344, 0.778569", \
            "0.128823, 0.25157, 0.311869, 0.392409, 0.4996, 0.649456, 0.897161", \
            "0.161364, 0.328328, 0.41245, 0.526227, 0.678067, 0.876457, 1.13771", \
            "0.198785, 0.423509, 0.538348, 0.69589, 0.909681, 1.19187, 1.55812" \
          );
        }
        rise_transition (delay_7x7_0) {
          values ( \
            "0.029966, 0.093726, 0.137898, 0.210942, 0.333173, 0.536886, 0.876343", \
            "0.042043, 0.09433, 0.137883, 0.210978, 0.333159, 0.536995, 0.876549", \
            "0.057817, 0.105965, 0.143165, 0.211443, 0.33325, 0.536994, 0.876481", \
            "0.082359, 0.142563, 0.173207, 0.229898, 0.338306, 0.537034, 0.876597", \
            "0.120482, 0.203261, 0.243763, 0.299842, 0.3877, 0.55826, 0.87774", \
            "0.18135, 0.29626, 0.35307, 0.4291, 0.53203, 0.67702, 0.94422", \
            "0.28309, 0.43935, 0.51864, 0.6263, 0.77013, 0.95928, 1.21346" \
          );
        }
        cell_fall (delay_7x7_0) {
          values ( \
            "0.0301747, 0.0632087, 0.0851411, 0.121423, 0.18188, 0.282427, 0.449611", \
            "0.0566817, 0.0946581, 0.116917, 0.153449, 0.213965, 0.313822, 0.479082", \
            "0.0724289, 0.124381, 0.148783, 0.185048, 0.245734, 0.346168, 0.512282", \
            "0.0937602, 0.167475, 0.202167, 0.247842, 0.309831, 0.410289, 0.577151", \
            "0.12136, 0.226266, 0.276373, 0.34233, 0.428512, 0.540052, 0.706407", \
            "0.155543, 0.303113, 0.375025, 0.470656, 0.596229, 0.757325, 0.963083", \
            "0.195644, 0.400631, 0.502228, 0.638834, 0.820515, 1.05585, 1.35579" \
          );
        }
        fall_transition (delay_7x7_0) {
          values ( \
            "0.018582, 0.060833, 0.090093, 0.138232, 0.218216, 0.351175, 0.572362", \
            "0.032503, 0.063605, 0.090323, 0.137994, 0.218121, 0.351261, 0.572291", \
            "0.047076, 0.078471, 0.09994, 0.141279, 0.217881, 0.351144, 0.572503", \
            "0.07112, 0.114172, 0.135287, 0.167031, 0.230933, 0.352656, 0.572435", \
            "0.109404, 0.172095, 0.20116, 0.240067, 0.293616, 0.39072, 0.58363", \
            "0.17098, 0.26331, 0.30615, 0.36199, 0.43509, 0.5323, 0.68192", \
            "0.2734, 0.4074, 0.4708, 0.5537, 0.66104, 0.79784, 0.97518" \
          );
        }
      }
      timing () {
        related_pin : "TE_B";
        timing_sense : negative_unate;
        timing_type : three_state_enable;
        cell_rise (delay_7x7_0) {
          values ( \
            "0.0453933, 0.0903324, 0.121923, 0.17514, 0.264416, 0.413107, 0.661317", \
            "0.0784622, 0.124221, 0.155963, 0.20896, 0.297951, 0.446435, 0.694584", \
            "0.100548, 0.153404, 0.185218, 0.238263, 0.327539, 0.476037, 0.723649", \
            "0.129267, 0.201074, 0.2393, 0.294935, 0.384382, 0.533286, 0.780977", \
            "0.157444, 0.265643, 0.318748, 0.391802, 0.494923, 0.646063, 0.894492", \
            "0.161452, 0.33579, 0.417086, 0.523548, 0.665367, 0.855326, 1.11862", \
            "0.0784247, 0.368939, 0.501484, 0.669168, 0.883626, 1.15511, 1.50566" \
          );
        }
        rise_transition (delay_7x7_0) {
          values ( \
            "0.028611, 0.091815, 0.136432, 0.209909, 0.332754, 0.536922, 0.876531", \
            "0.031981, 0.091969, 0.136443, 0.209939, 0.33274, 0.536854, 0.876503", \
            "0.041804, 0.097148, 0.138623, 0.209899, 0.332686, 0.536922, 0.876564", \
            "0.061064, 0.12032, 0.156602, 0.220771, 0.335656, 0.536877, 0.876394", \
            "0.098449, 0.170527, 0.210338, 0.270063, 0.36902, 0.55146, 0.8776", \
            "0.16806, 0.2647, 0.31267, 0.38101, 0.48206, 0.63921, 0.92615", \
            "0.29757, 0.43568, 0.49931, 0.58605, 0.7046, 0.87679, 1.1365" \
          );
        }
        cell_fall (delay_7x7_0) {
          values ( \
            "0.128376, 0.166438, 0.189416, 0.226322, 0.287101, 0.387653, 0.554777", \
            "0.162146, 0.200504, 0.223719, 0.260564, 0.320972, 0.420963, 0.588272", \
            "0.197172, 0.23562, 0.258878, 0.295838, 0.356497, 0.456448, 0.622981", \
            "0.259537, 0.299965, 0.323496, 0.360541, 0.421108, 0.521076, 0.687567", \
            "0.348129, 0.395005, 0.420172, 0.458503, 0.519891, 0.620792, 0.788327", \
            "0.464233, 0.522878, 0.55147, 0.592627, 0.655671, 0.756913, 0.924912", \
            "0.610175, 0.687796, 0.722696, 0.77007, 0.837942, 0.94141, 1.1092" \
          );
        }
        fall_transition (delay_7x7_0) {
          values ( \
            "0.030407, 0.069415, 0.09647, 0.142041, 0.219937, 0.351599, 0.572388", \
            "0.030472, 0.06945, 0.096453, 0.142077, 0.219877, 0.351503, 0.572171", \
            "0.030637, 0.069533, 0.096548, 0.142085, 0.219891, 0.351549, 0.572468", \
            "0.03459, 0.07168, 0.097951, 0.142886, 0.220336, 0.351589, 0.572318", \
            "0.04529, 0.08046, 0.10523, 0.14816, 0.2236, 0.35329, 0.57285", \
            "0.06433, 0.09774, 0.12064, 0.1601, 0.23151, 0.35784, 0.57517", \
            "0.09504, 0.12796, 0.14944, 0.18536, 0.24999, 0.36921, 0.58069" \
          );
        }
      }
      timing () {
        related_pin : "TE_B";
        timing_sense : positive_unate;
        timing_type : three_state_disable;
        cell_rise (delay_7x7_0) {
          values ( \
            "0.0801174, 0.108591, 0.125538, 0.153296, 0.199521, 0.274536, 0.401009", \
            "0.113189, 0.141692, 0.15857, 0.185199, 0.22817, 0.303396, 0.429081", \
            "0.136507, 0.166719, 0.183936, 0.210685, 0.254439, 0.326027, 0.451094", \
            "0.173675, 0.200151, 0.218783, 0.247273, 0.291335, 0.364175, 0.482465", \
            "0.225477, 0.250476, 0.266609, 0.294119, 0.340463, 0.413334, 0.532671", \
            "0.289222, 0.3158, 0.331709, 0.35685, 0.399352, 0.473279, 0.593453", \
            "0.359668, 0.388764, 0.406425, 0.43231, 0.473237, 0.541044, 0.659996" \
          );
        }
        rise_transition (delay_7x7_0) {
          values ( \
            "0.178964, 0.488639, 0.705114, 1.06305, 1.66249, 2.66135, 4.32618", \
            "0.180932, 0.49181, 0.708609, 1.06688, 1.66642, 2.66517, 4.3294", \
            "0.182558, 0.492283, 0.70917, 1.06759, 1.66725, 2.66619, 4.33043", \
            "0.190352, 0.493165, 0.709692, 1.06809, 1.66788, 2.66691, 4.33128", \
            "0.199783, 0.49823, 0.71072, 1.06779, 1.66819, 2.6675, 4.33192", \
            "0.22026, 0.50663, 0.71737, 1.07041, 1.66725, 2.66698, 4.33238", \
            "0.24782, 0.52502, 0.73013, 1.07929, 1.67076, 2.66626, 4.33125" \
          );
        }
        cell_fall (delay_7x7_0) {
          values ( \
            "0.0414123, 0.0645187, 0.0798352, 0.106528, 0.152334, 0.228611, 0.355233", \
            "0.0119588, 0.0425479, 0.0615931, 0.0896647, 0.131461, 0.206791, 0.333011", \
            "-0.0128368, 0.0189648, 0.0378295, 0.0671444, 0.113801, 0.187418, 0.312692", \
            "-0.0624403, -0.0258232, -0.00455085, 0.0268291, 0.0745159, 0.149857, 0.274646", \
            "-0.164151, -0.121358, -0.0959449, -0.0584646, -0.00341496, 0.0771686, 0.201341", \
            "-0.37074, -0.321427, -0.291328, -0.246089, -0.179028, -0.0820831, 0.0581651", \
            "-0.787356, -0.73208, -0.697191, -0.643943, -0.563306, -0.444314, -0.272495" \
          );
        }
        fall_transition (delay_7x7_0) {
          values ( \
            "0.182262, 0.50006, 0.717481, 1.07651, 1.67678, 2.67639, 4.34166", \
            "0.183146, 0.495176, 0.716827, 1.07667, 1.67687, 2.67648, 4.34169", \
            "0.191468, 0.49928, 0.715384, 1.07623, 1.67698, 2.67647, 4.34168", \
            "0.204139, 0.511396, 0.722957, 1.07887, 1.68053, 2.67731, 4.34267", \
            "0.271467, 0.545665, 0.750748, 1.09401, 1.68481, 2.685, 4.34313", \
            "0.42173, 0.63758, 0.83009, 1.16135, 1.7236, 2.69587, 4.35516", \
            "0.74739, 0.93745, 1.08437, 1.36898, 1.8823, 2.79754, 4.39194" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_7x7_0) {
          values ( \
            "0.0153539, 0.0164842, 0.0167185, 0.0168709, 0.0169725, 0.0173223, 0.017055", \
            "0.0147468, 0.0154185, 0.0157384, 0.0160708, 0.016318, 0.0164129, 0.0166877", \
            "0.0149215, 0.0151931, 0.0154115, 0.0157046, 0.0160457, 0.0162432, 0.0162707", \
            "0.0155864, 0.0153985, 0.0154199, 0.015536, 0.0157453, 0.0159827, 0.0161074", \
            "0.0173319, 0.0165091, 0.0162883, 0.0161104, 0.0159943, 0.0160115, 0.0160854", \
            "0.021425, 0.0196077, 0.0189916, 0.0183493, 0.0177377, 0.0171749, 0.0167898", \
            "0.0304543, 0.0271145, 0.0258361, 0.0244153, 0.0229049, 0.0214144, 0.0199968" \
          );
        }
        fall_power (energy_7x7_0) {
          values ( \
            "-0.00192492, -0.000816468, -0.000617879, -0.000470438, -0.000350197, -0.000581051, -0.000241157", \
            "-0.0026264, -0.00176392, -0.00140525, -0.00104858, -0.000750076, -0.000574098, -0.000350313", \
            "-0.00248987, -0.00205051, -0.0017588, -0.00140133, -0.00108037, -0.000768679, -0.000509814", \
            "-0.00180443, -0.00191763, -0.00182355, -0.00162206, -0.00132791, -0.00100372, -0.000729017", \
            "3.4989e-05, -0.000768016, -0.000974106, -0.00112166, -0.00113915, -0.00101914, -0.000815574", \
            "0.00429492, 0.00254647, 0.00191756, 0.00126005, 0.000646511, 0.000166292, -0.000107955", \
            "0.0135253, 0.0105027, 0.00924335, 0.00778734, 0.0062125, 0.00464938, 0.00324766" \
          );
        }
      }
      internal_power () {
        related_pin : "TE_B";
        rise_power (energy_7x7_0) {
          values ( \
            "0.029041, 0.0288854, 0.0288346, 0.0289155, 0.0289001, 0.0294345, 0.0293702", \
            "0.0287844, 0.0287839, 0.0287606, 0.0287127, 0.0285673, 0.0285391, 0.0284726", \
            "0.0287339, 0.0287298, 0.0287299, 0.0287111, 0.0286795, 0.0285314, 0.0283116", \
            "0.0287643, 0.028777, 0.0287672, 0.0287737, 0.0287733, 0.0287505, 0.0285371", \
            "0.0289836, 0.0289896, 0.028993, 0.0289878, 0.0289954, 0.028992, 0.0288823", \
            "0.0296388, 0.0296163, 0.0296118, 0.0296103, 0.0296231, 0.029597, 0.0295802", \
            "0.0313102, 0.0311817, 0.0311597, 0.0311393, 0.0311269, 0.0311246, 0.03111" \
          );
        }
        fall_power (energy_7x7_0) {
          values ( \
            "0.0223344, 0.0222458, 0.0221967, 0.0222005, 0.0221958, 0.0228406, 0.022756", \
            "0.0220535, 0.0220548, 0.0220447, 0.022018, 0.0219767, 0.0219339, 0.0219598", \
            "0.0219961, 0.0220052, 0.0220015, 0.021991, 0.0219535, 0.0219287, 0.0217833", \
            "0.0220248, 0.0220381, 0.0220392, 0.0220396, 0.0220265, 0.0220083, 0.0219388", \
            "0.0222384, 0.0222526, 0.0222547, 0.0222541, 0.0222762, 0.022272, 0.0222049", \
            "0.0228503, 0.0228614, 0.022863, 0.0228639, 0.0228748, 0.0228767, 0.0228726", \
            "0.0243257, 0.0243373, 0.0243444, 0.0243464, 0.0243479, 0.0243495, 0.0243526" \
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
      max_capacitance : 0.3;
      min_capacitance : 0.001;
      timing () {
        related_pin : "A0";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_7x7_0) {
          values ( \
            "0.175572, 0.240432, 0.272774, 0.322422, 0.401681, 0.531983, 0.746467", \
            "0.205979, 0.271356, 0.303721, 0.352687, 0.430941, 0.561167, 0.776121", \
            "0.237194, 0.302561, 0.335012, 0.384195, 0.462991, 0.592135, 0.806275", \
            "0.301629, 0.366853, 0.399295, 0.448542, 0.52751, 0.656624, 0.869873", \
            "0.409555, 0.482241, 0.515646, 0.565345, 0.644444, 0.774284, 0.987144", \
            "0.561199, 0.650127, 0.686908, 0.738663, 0.818544, 0.948789, 1.16349", \
            "0.77147, 0.883859, 0.928565, 0.986571, 1.06927, 1.19879, 1.41414" \
          );
        }
        rise_transition (delay_7x7_0) {
          values ( \
            "0.047025, 0.099317, 0.135372, 0.197109, 0.303783, 0.485079, 0.790786", \
            "0.047055, 0.099331, 0.135524, 0.197293, 0.30368, 0.484952, 0.790933", \
            "0.047068, 0.099495, 0.13564, 0.197217, 0.303593, 0.484899, 0.790785", \
            "0.048283, 0.099941, 0.135771, 0.197373, 0.303632, 0.485208, 0.7909", \
            "0.06413, 0.10961, 0.14276, 0.20184, 0.30588, 0.48583, 0.7912", \
            "0.09045, 0.13469, 0.16361, 0.21688, 0.31637, 0.49205, 0.79341", \
            "0.12976, 0.17976, 0.20514, 0.25065, 0.33908, 0.50554, 0.80214" \
          );
        }
        cell_fall (delay_7x7_0) {
          values ( \
            "0.170184, 0.241012, 0.275259, 0.325969, 0.404446, 0.530472, 0.738582", \
            "0.19866, 0.269732, 0.304142, 0.354352, 0.431851, 0.557026, 0.765188", \
            "0.228221, 0.299246, 0.333769, 0.384275, 0.462324, 0.586934, 0.793871", \
            "0.287572, 0.35822, 0.392831, 0.443488, 0.521837, 0.64712, 0.852618", \
            "0.377303, 0.455115, 0.491263, 0.543198, 0.622274, 0.748422, 0.954345", \
            "0.491853, 0.58432, 0.624251, 0.678946, 0.760018, 0.887592, 1.09658", \
            "0.6276, 0.742386, 0.79016, 0.851714, 0.937161, 1.0661, 1.27489" \
          );
        }
        fall_transition (delay_7x7_0) {
          values ( \
            "0.046319, 0.104453, 0.13733, 0.192467, 0.287711, 0.450915, 0.728013", \
            "0.046338, 0.104582, 0.137428, 0.19259, 0.28774, 0.45081, 0.727776", \
            "0.046362, 0.104689, 0.137608, 0.192624, 0.287722, 0.450768, 0.728008", \
            "0.048887, 0.105951, 0.138382, 0.19306, 0.287966, 0.450926, 0.727619", \
            "0.06426, 0.11875, 0.14839, 0.20027, 0.29245, 0.45265, 0.7286", \
            "0.08992, 0.14583, 0.17159, 0.21894, 0.30592, 0.4622, 0.73306", \
            "0.12869, 0.19286, 0.21565, 0.2557, 0.33335, 0.47906, 0.74507" \
          );
        }
      }
      timing () {
        related_pin : "A1";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_7x7_0) {
          values ( \
            "0.174853, 0.239586, 0.27194, 0.321495, 0.400714, 0.531247, 0.745513", \
            "0.20515, 0.270391, 0.302727, 0.351663, 0.42992, 0.560191, 0.775013", \
            "0.236498, 0.301731, 0.33415, 0.383315, 0.462091, 0.591175, 0.805215", \
            "0.301156, 0.366259, 0.398671, 0.447882, 0.526828, 0.655918, 0.86911", \
            "0.409116, 0.481746, 0.515129, 0.56481, 0.643907, 0.773719, 0.986592", \
            "0.560746, 0.64965, 0.686393, 0.738135, 0.818006, 0.948237, 1.1629", \
            "0.770955, 0.883343, 0.928037, 0.986009, 1.0687, 1.1982, 1.41353" \
          );
        }
        rise_transition (delay_7x7_0) {
          values ( \
            "0.046837, 0.099161, 0.135291, 0.197128, 0.303465, 0.485041, 0.790901", \
            "0.046828, 0.099232, 0.135416, 0.197188, 0.3036, 0.485081, 0.790682", \
            "0.046888, 0.099336, 0.135498, 0.197132, 0.303545, 0.484833, 0.790803", \
            "0.048197, 0.099822, 0.135651, 0.197318, 0.303549, 0.485172, 0.790917", \
            "0.06408, 0.10954, 0.14275, 0.2018, 0.30584, 0.48577, 0.79119", \
            "0.09041, 0.13464, 0.16356, 0.21688, 0.31634, 0.49202, 0.79339", \
            "0.12972, 0.17974, 0.20506, 0.25061, 0.33905, 0.50552, 0.80211" \
          );
        }
        cell_fall (delay_7x7_0) {
          values ( \
            "0.170048, 0.240916, 0.275179, 0.325868, 0.40446, 0.530301, 0.738446", \
            "0.198583, 0.269734, 0.304149, 0.354359, 0.431844, 0.557148, 0.765287", \
            "0.228094, 0.299237, 0.333766, 0.384276, 0.462319, 0.586929, 0.79388", \
            "0.28735, 0.358162, 0.392781, 0.44344, 0.521777, 0.647063, 0.852557", \
            "0.376958, 0.45499, 0.491136, 0.543068, 0.622139, 0.748272, 0.954199", \
            "0.491342, 0.584116, 0.62404, 0.678734, 0.759795, 0.887353, 1.09625", \
            "0.626874, 0.742068, 0.789834, 0.851389, 0.93682, 1.06572, 1.27449" \
          );
        }
        fall_transition (delay_7x7_0) {
          values ( \
            "0.046373, 0.104472, 0.137358, 0.192505, 0.287703, 0.450939, 0.72801", \
            "0.046393, 0.104597, 0.137434, 0.192592, 0.287747, 0.450649, 0.727545", \
            "0.046414, 0.104701, 0.137614, 0.192618, 0.287632, 0.450755, 0.727527", \
            "0.048911, 0.105952, 0.138384, 0.193058, 0.287956, 0.450916, 0.72767", \
            "0.0643, 0.1187, 0.14836, 0.20026, 0.29245, 0.45265, 0.72864", \
            "0.08998, 0.14579, 0.17154, 0.2189, 0.30588, 0.4622, 0.73307", \
            "0.12878, 0.19279, 0.21559, 0.25568, 0.33328, 0.47918, 0.74502" \
          );
        }
      }
      timing () {
        related_pin : "S";
        timing_sense : non_unate;
        timing_type : combinational;
        cell_rise (delay_7x7_0) {
          values ( \
            "0.232095, 0.297228, 0.329801, 0.379025, 0.45859, 0.58886, 0.803149", \
            "0.266829, 0.332483, 0.364887, 0.413807, 0.492326, 0.622878, 0.837128", \
            "0.297727, 0.363324, 0.395776, 0.444864, 0.523299, 0.652517, 0.866785", \
            "0.343476, 0.409238, 0.441964, 0.491499, 0.570608, 0.699355, 0.911244", \
            "0.406111, 0.475011, 0.508528, 0.55843, 0.637827, 0.767646, 0.981929", \
            "0.55449, 0.637953, 0.674345, 0.726447, 0.806991, 0.93757, 1.15338", \
            "0.771053, 0.874475, 0.917103, 0.974152, 1.05746, 1.18848, 1.40465" \
          );
        }
        rise_transition (delay_7x7_0) {
          values ( \
            "0.047007, 0.09935, 0.135441, 0.197042, 0.303732, 0.485095, 0.790687", \
            "0.047051, 0.099327, 0.135505, 0.19718, 0.303704, 0.485094, 0.790721", \
            "0.047081, 0.099418, 0.135588, 0.197245, 0.303801, 0.485106, 0.790405", \
            "0.047156, 0.09954, 0.135494, 0.197317, 0.303815, 0.485063, 0.79015", \
            "0.04738, 0.10748, 0.14166, 0.20105, 0.30579, 0.48572, 0.79131", \
            "0.07921, 0.1264, 0.158, 0.21384, 0.31502, 0.49119, 0.79351", \
            "0.11327, 0.16261, 0.19091, 0.241, 0.3344, 0.50374, 0.80011" \
          );
        }
        cell_fall (delay_7x7_0) {
          values ( \
            "0.224644, 0.290626, 0.323845, 0.373025, 0.450522, 0.57674, 0.784332", \
            "0.260294, 0.326931, 0.359635, 0.408303, 0.484571, 0.611376, 0.819124", \
            "0.292908, 0.359438, 0.3922, 0.441026, 0.517678, 0.642835, 0.851277", \
            "0.342955, 0.40967, 0.442787, 0.492025, 0.569277, 0.693743, 0.901242", \
            "0.415756, 0.482217, 0.515216, 0.564566, 0.641911, 0.767139, 0.973028", \
            "0.518374, 0.585018, 0.618149, 0.667685, 0.745746, 0.871813, 1.07753", \
            "0.662187, 0.729742, 0.76308, 0.81278, 0.891065, 1.01764, 1.22384" \
          );
        }
        fall_transition (delay_7x7_0) {
          values ( \
            "0.046352, 0.098311, 0.132025, 0.188413, 0.284989, 0.449414, 0.728003", \
            "0.046379, 0.098352, 0.132044, 0.188391, 0.285191, 0.449384, 0.728176", \
            "0.046401, 0.098379, 0.132118, 0.18857, 0.284961, 0.449316, 0.728173", \
            "0.046438, 0.098471, 0.132198, 0.188443, 0.28506, 0.449542, 0.72822", \
            "0.04648, 0.09825, 0.1319, 0.18822, 0.28472, 0.44994, 0.72838", \
            "0.04722, 0.0992, 0.1325, 0.1887, 0.28496, 0.44827, 0.72734", \
            "0.04987, 0.10112, 0.13459, 0.19022, 0.28621, 0.45023, 0.72754" \
          );
        }
      }
      internal_power () {
        related_pin : "A0";
        rise_power (energy_7x7_0) {
          values ( \
            "0.00786163, 0.00824213, 0.00841865, 0.00859351, 0.00892358, 0.00964605, 0.00949193", \
            "0.00772663, 0.00810304, 0.0082617, 0.00842978, 0.00888958, 0.00946962, 0.0094398", \
            "0.00766126, 0.00801206, 0.00815456, 0.00838475, 0.00880805, 0.0094606, 0.00944383", \
            "0.00767972, 0.00792908, 0.00806963, 0.00829558, 0.00869575, 0.00941878, 0.0091851", \
            "0.00800591, 0.0080136, 0.00809429, 0.0082087, 0.0084206, 0.00884817, 0.00874656", \
            "0.00892709, 0.0085639, 0.00859544, 0.00868484, 0.00887395, 0.00928612, 0.00992593", \
            "0.0110166, 0.0099958, 0.00992834, 0.00991642, 0.00996725, 0.0102423, 0.0113549" \
          );
        }
        fall_power (energy_7x7_0) {
          values ( \
            "0.0119702, 0.0122383, 0.0124057, 0.0125405, 0.0127354, 0.0126703, 0.0127667", \
            "0.011848, 0.0120974, 0.0122453, 0.0123882, 0.0124088, 0.0124544, 0.0125026", \
            "0.0117951, 0.0119874, 0.0121383, 0.0122645, 0.0123427, 0.0123267, 0.0123979", \
            "0.0118362, 0.0119117, 0.0120369, 0.0121772, 0.0122987, 0.0123386, 0.0123118", \
            "0.0121788, 0.0120403, 0.0121211, 0.0122393, 0.0123753, 0.012494, 0.0125455", \
            "0.0130977, 0.0126221, 0.0126222, 0.0126775, 0.0127751, 0.0128805, 0.0129353", \
            "0.0151491, 0.0141527, 0.0140211, 0.0139606, 0.0139684, 0.0140347, 0.0141261" \
          );
        }
      }
      internal_power () {
        related_pin : "A1";
        rise_power (energy_7x7_0) {
          values ( \
            "0.00759054, 0.00793577, 0.00810103, 0.00827317, 0.00861376, 0.00927669, 0.00914814", \
            "0.00745713, 0.00780495, 0.0079557, 0.00811766, 0.00857556, 0.00911976, 0.00912626", \
            "0.00739369, 0.00771411, 0.00784968, 0.00807468, 0.00849523, 0.00914103, 0.0091033", \
            "0.00741502, 0.00763124, 0.0077634, 0.00798064, 0.00837345, 0.0090896, 0.00881761", \
            "0.00774196, 0.0077174, 0.00778934, 0.00789557, 0.00810085, 0.00852133, 0.00841583", \
            "0.00866023, 0.00826803, 0.00829136, 0.0083724, 0.00855375, 0.00895955, 0.00958766", \
            "0.0107427, 0.00969929, 0.00962442, 0.00960462, 0.00964685, 0.00991503, 0.0110231" \
          );
        }
        fall_power (energy_7x7_0) {
          values ( \
            "0.0119544, 0.0126007, 0.0127643, 0.0129007, 0.0130909, 0.0130294, 0.0131137", \
            "0.0118357, 0.0124605, 0.0126085, 0.0127506, 0.0127676, 0.0128058, 0.0128488", \
            "0.0117838, 0.0123521, 0.0125034, 0.0126335, 0.0127026, 0.0126825, 0.0127469", \
            "0.0118258, 0.0122753, 0.0123989, 0.0125358, 0.0126498, 0.0126858, 0.0126506", \
            "0.0121697, 0.0124058, 0.0124866, 0.0126048, 0.0127431, 0.0128515, 0.0128993", \
            "0.0130896, 0.0129875, 0.0129879, 0.0130431, 0.0131402, 0.0132427, 0.0132831", \
            "0.0151418, 0.0145173, 0.0143863, 0.0143262, 0.0143348, 0.0143964, 0.0144872" \
          );
        }
      }
      internal_power () {
        related_pin : "S";
        rise_power (energy_7x7_0) {
          values ( \
            "0.015248, 0.0156033, 0.0157589, 0.0159186, 0.016637, 0.0170388, 0.0171882", \
            "0.015052, 0.0154265, 0.0155748, 0.0157704, 0.0160986, 0.0167316, 0.0167375", \
            "0.0150013, 0.0153898, 0.0155717, 0.015744, 0.0160905, 0.016687, 0.016627", \
            "0.0150153, 0.0154114, 0.0155895, 0.0158356, 0.0162914, 0.0167942, 0.0166967", \
            "0.015196, 0.00863031, 0.00871632, 0.00885236, 0.00913099, 0.00956667, 0.00953357", \
            "0.00974963, 0.00954494, 0.00959827, 0.00970055, 0.00998938, 0.0105165, 0.0111933", \
            "0.0127896, 0.0120515, 0.0120224, 0.0120415, 0.0121587, 0.0125467, 0.0138249" \
          );
        }
        fall_power (energy_7x7_0) {
          values ( \
            "0.0118775, 0.0122889, 0.0124468, 0.012591, 0.012333, 0.0127103, 0.0123873", \
            "0.0116081, 0.0120454, 0.012189, 0.0122492, 0.0123802, 0.0124765, 0.0124054", \
            "0.0115467, 0.0119919, 0.0121005, 0.0122299, 0.0123701, 0.0123925, 0.0123876", \
            "0.011564, 0.012015, 0.0121745, 0.0123091, 0.0123773, 0.0123473, 0.0124259", \
            "0.0117645, 0.012195, 0.0123643, 0.0125326, 0.0126295, 0.0126805, 0.0127515", \
            "0.0123517, 0.0127332, 0.0128973, 0.0130628, 0.0132221, 0.0132382, 0.0132949", \
            "0.013776, 0.0140543, 0.0142022, 0.0143705, 0.0145263, 0.0145936, 0.014656" \
          );
        }
      }
    }
  }
}
