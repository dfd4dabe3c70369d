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
    area : 23.5872;
    cell_leakage_power : 1079.82;
    leakage_power () {
      when : "!A&!TE_B";
      value : 796.282;
    }
    leakage_power () {
      when : "!A&TE_B";
      value : 554.269;
    }
    leakage_power () {
      when : "A&!TE_B";
      value : 2081.78;
    }
    leakage_power () {
      when : "A&TE_B";
      value : 886.929;
    }
    pin (A) {
      direction : input;
      capacitance : 0.0144761;
      rise_capacitance : 0.0144625;
      fall_capacitance : 0.0144761;
      max_transition : 2.5074;
    }
    pin (TE_B) {
      direction : input;
      capacitance : 0.0102034;
      rise_capacitance : 0.0100148;
      fall_capacitance : 0.0102034;
      max_transition : 2.5074;
    }
    pin (Z) {
      direction : output;
      function : "!A";
      three_state : "TE_B";
      capacitance : 0.0141031;
      max_capacitance : 0.3;
      min_capacitance : 0.001;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_7x7_0) {
          values ( \
            "0.0402583, 0.0944882, 0.130036, 0.188368, 0.285471, 0.446877, 0.715566", \
            "0.0667636, 0.121358, 0.157328, 0.216174, 0.313671, 0.474846, 0.744218", \
            "0.0840048, 0.151184, 0.186654, 0.24526, 0.342907, 0.504644, 0.773029", \
            "0.107208, 0.200942, 0.245529, 0.305803, 0.402908, 0.564614, 0.83341", \
            "0.137641, 0.268019, 0.331138, 0.414955, 0.525948, 0.686819, 0.955158", \
            "0.17742, 0.355241, 0.443892, 0.563107, 0.721189, 0.926701, 1.20173", \
            "0.228974, 0.468221, 0.589649, 0.755683, 0.979844, 1.27404, 1.65379" \
          );
        }
        rise_transition (delay_7x7_0) {
          values ( \
            "0.03034, 0.09956, 0.14762, 0.227044, 0.359956, 0.581534, 0.950708", \
            "0.041943, 0.099807, 0.147608, 0.227017, 0.359993, 0.581487, 0.950758", \
            "0.058444, 0.110277, 0.151609, 0.226985, 0.359937, 0.5815, 0.950699", \
            "0.083498, 0.14666, 0.17961, 0.24286, 0.363137, 0.581543, 0.950718", \
            "0.122128, 0.209756, 0.251989, 0.309735, 0.40733, 0.59734, 0.9508", \
            "0.18329, 0.30594, 0.36557, 0.44485, 0.55155, 0.70734, 1.00576", \
            "0.28535, 0.45243, 0.5366, 0.64986, 0.79983, 0.99607, 1.26079" \
          );
        }
        cell_fall (delay_7x7_0) {
          values ( \
            "0.0286334, 0.0611796, 0.083008, 0.119196, 0.179615, 0.280104, 0.447269", \
            "0.0544774, 0.0930122, 0.115119, 0.1515, 0.211854, 0.311583, 0.476749", \
            "0.0694037, 0.122515, 0.147143, 0.18325, 0.243794, 0.344055, 0.51003", \
            "0.089138, 0.164873, 0.199967, 0.245965, 0.308042, 0.408346, 0.575045", \
            "0.113484, 0.221879, 0.27284, 0.339538, 0.42626, 0.538165, 0.704407", \
            "0.141023, 0.294372, 0.367989, 0.465262, 0.592151, 0.754348, 0.960736", \
            "0.16752, 0.381499, 0.486192, 0.626115, 0.810952, 1.04899, 1.35103" \
          );
        }
        fall_transition (delay_7x7_0) {
          values ( \
            "0.017527, 0.059793, 0.089053, 0.137119, 0.217295, 0.350283, 0.571361", \
            "0.03189, 0.062819, 0.089454, 0.136929, 0.217132, 0.350212, 0.571244", \
            "0.04643, 0.07806, 0.099314, 0.140405, 0.216908, 0.350085, 0.571533", \
            "0.070482, 0.113876, 0.135029, 0.166659, 0.230247, 0.35185, 0.571419", \
            "0.108982, 0.172409, 0.201447, 0.240218, 0.293631, 0.39031, 0.58285", \
            "0.17117, 0.26516, 0.30801, 0.36357, 0.43613, 0.53283, 0.68201", \
            "0.27473, 0.41226, 0.47604, 0.55895, 0.66567, 0.80141, 0.97742" \
          );
        }
      }
      timing () {
        related_pin : "TE_B";
        timing_sense : negative_unate;
        timing_type : three_state_enable;
        cell_rise (delay_7x7_0) {
          values ( \
            "0.0448682, 0.0934493, 0.12764, 0.185277, 0.281946, 0.442995, 0.711604", \
            "0.0772622, 0.126718, 0.161084, 0.218502, 0.31492, 0.475684, 0.744328", \
            "0.0983576, 0.154888, 0.189275, 0.246766, 0.343438, 0.504361, 0.772434", \
            "0.125558, 0.201069, 0.241552, 0.30116, 0.398034, 0.559237, 0.827364", \
            "0.151334, 0.263838, 0.318961, 0.395375, 0.50453, 0.667427, 0.936366", \
            "0.151337, 0.331833, 0.41525, 0.524541, 0.67128, 0.870334, 1.15125", \
            "0.0613569, 0.362014, 0.497316, 0.668024, 0.886523, 1.16495, 1.52914" \
          );
        }
        rise_transition (delay_7x7_0) {
          values ( \
            "0.028664, 0.09749, 0.146056, 0.225966, 0.359556, 0.581474, 0.950794", \
            "0.03216, 0.097547, 0.146005, 0.225959, 0.359576, 0.58142, 0.95079", \
            "0.041586, 0.102455, 0.147973, 0.225894, 0.359493, 0.581444, 0.950809", \
            "0.060016, 0.124567, 0.164714, 0.235621, 0.361843, 0.581355, 0.950793", \
            "0.096231, 0.173233, 0.216311, 0.28183, 0.39234, 0.59387, 0.95144", \
            "0.16411, 0.26584, 0.31646, 0.38969, 0.49975, 0.67477, 0.99425", \
            "0.29113, 0.4353, 0.50105, 0.59158, 0.71718, 0.90333, 1.18944" \
          );
        }
        cell_fall (delay_7x7_0) {
          values ( \
            "0.127237, 0.165627, 0.188651, 0.225613, 0.286406, 0.386984, 0.554228", \
            "0.161003, 0.199694, 0.222951, 0.259823, 0.320249, 0.420345, 0.5876", \
            "0.196026, 0.234808, 0.258113, 0.295097, 0.355766, 0.455741, 0.622315", \
            "0.258267, 0.299147, 0.322731, 0.359806, 0.42039, 0.520354, 0.686834", \
            "0.346566, 0.394127, 0.419394, 0.457781, 0.519192, 0.620094, 0.78763", \
            "0.462139, 0.521884, 0.550646, 0.591908, 0.654999, 0.756251, 0.924254", \
            "0.607301, 0.6866, 0.721749, 0.769314, 0.837298, 0.940805, 1.1086" \
          );
        }
        fall_transition (delay_7x7_0) {
          values ( \
            "0.029457, 0.068485, 0.09552, 0.141061, 0.218931, 0.35056, 0.571245", \
            "0.029481, 0.068493, 0.095492, 0.141113, 0.218924, 0.350598, 0.571162", \
            "0.029624, 0.068591, 0.095575, 0.141108, 0.218859, 0.350582, 0.571479", \
            "0.033669, 0.070749, 0.096977, 0.141972, 0.219316, 0.350603, 0.571498", \
            "0.04448, 0.07964, 0.10444, 0.14723, 0.22261, 0.35232, 0.57187", \
            "0.06359, 0.09693, 0.11985, 0.15932, 0.23064, 0.3569, 0.57417", \
            "0.09435, 0.12739, 0.14884, 0.1846, 0.24923, 0.36832, 0.57969" \
          );
        }
      }
      timing () {
        related_pin : "TE_B";
        timing_sense : positive_unate;
        timing_type : three_state_disable;
        cell_rise (delay_7x7_0) {
          values ( \
            "0.0792343, 0.107993, 0.124994, 0.152777, 0.198645, 0.273923, 0.399727", \
            "0.112455, 0.14119, 0.158104, 0.184724, 0.227748, 0.302922, 0.428788", \
            "0.13585, 0.166228, 0.18349, 0.210262, 0.254021, 0.325575, 0.450449", \
            "0.17309, 0.199629, 0.218285, 0.246848, 0.290942, 0.363789, 0.482156", \
            "0.224905, 0.250002, 0.266161, 0.293663, 0.340048, 0.412957, 0.532311", \
            "0.288568, 0.315308, 0.331274, 0.356451, 0.398943, 0.472878, 0.59308", \
            "0.359011, 0.388285, 0.405975, 0.431921, 0.472883, 0.540679, 0.659624" \
          );
        }
        rise_transition (delay_7x7_0) {
          values ( \
            "0.171327, 0.481194, 0.697828, 1.056, 1.65572, 2.65494, 4.31995", \
            "0.173299, 0.484104, 0.700931, 1.05928, 1.65894, 2.65787, 4.3223", \
            "0.17505, 0.484584, 0.701493, 1.05993, 1.65965, 2.65873, 4.32317", \
            "0.183112, 0.485524, 0.70203, 1.06045, 1.66029, 2.65933, 4.32395", \
            "0.192976, 0.49084, 0.70319, 1.06014, 1.66053, 2.65995, 4.32443", \
            "0.21371, 0.49943, 0.70997, 1.06291, 1.65969, 2.65941, 4.32489", \
            "0.241, 0.51798, 0.72277, 1.07187, 1.66325, 2.65872, 4.32386" \
          );
        }
        cell_fall (delay_7x7_0) {
          values ( \
            "0.0400107, 0.0632575, 0.0784971, 0.105049, 0.150829, 0.227106, 0.353723", \
            "0.0103856, 0.0415748, 0.0607094, 0.0889709, 0.130639, 0.205956, 0.332201", \
            "-0.0144989, 0.0183504, 0.0374516, 0.0669307, 0.11365, 0.187301, 0.312561", \
            "-0.0643649, -0.0262312, -0.0044514, 0.0273709, 0.0753854, 0.150922, 0.276151", \
            "-0.16652, -0.121729, -0.0954678, -0.0571062, -0.00125793, 0.0800163, 0.204649", \
            "-0.373716, -0.322046, -0.290757, -0.243973, -0.175203, -0.0765773, 0.0646708", \
            "-0.791213, -0.733324, -0.696975, -0.641733, -0.558484, -0.436323, -0.261203" \
          );
        }
        fall_transition (delay_7x7_0) {
          values ( \
            "0.167663, 0.485601, 0.702844, 1.06165, 1.66161, 2.66101, 4.32597", \
            "0.169486, 0.480303, 0.702026, 1.06176, 1.66176, 2.66102, 4.32588", \
            "0.177266, 0.485047, 0.700756, 1.06128, 1.66185, 2.66105, 4.32581", \
            "0.195569, 0.497775, 0.708693, 1.06404, 1.66548, 2.66183, 4.32655", \
            "0.26419, 0.532049, 0.737403, 1.07968, 1.66978, 2.66969, 4.32738", \
            "0.41713, 0.62711, 0.8178, 1.14818, 1.70904, 2.68052, 4.33951", \
            "0.74557, 0.93096, 1.07486, 1.35746, 1.86877, 2.78242, 4.37601" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_7x7_0) {
          values ( \
            "0.0138373, 0.0149278, 0.0151278, 0.0152701, 0.0153666, 0.0156581, 0.0154404", \
            "0.013266, 0.0139041, 0.0142065, 0.0145194, 0.0147498, 0.014835, 0.0150839", \
            "0.0134251, 0.0136844, 0.0138931, 0.0141683, 0.0144884, 0.0146708, 0.0146961", \
            "0.0140296, 0.0138541, 0.0138805, 0.0139952, 0.0141966, 0.0144221, 0.014536", \
            "0.0156173, 0.0148485, 0.0146481, 0.014483, 0.0143927, 0.0144196, 0.0144957", \
            "0.0193463, 0.0176357, 0.0170703, 0.0164856, 0.0159276, 0.0154253, 0.015091", \
            "0.0275967, 0.0244098, 0.0232287, 0.0219272, 0.0205505, 0.0191993, 0.0178995" \
          );
        }
        fall_power (energy_7x7_0) {
          values ( \
            "-0.00132206, -0.000399314, -0.000244685, -0.000129012, -3.26095e-05, -0.000227422, 5.70514e-05", \
            "-0.00195798, -0.00117805, -0.000876366, -0.000586636, -0.000351045, -0.000217084, -3.44184e-05", \
            "-0.00183635, -0.00142836, -0.00117147, -0.000870063, -0.000611317, -0.000365564, -0.000161814", \
            "-0.00121179, -0.00132097, -0.00123182, -0.00105169, -0.000802641, -0.000540523, -0.000327072", \
            "0.000472801, -0.000305424, -0.000493485, -0.000621488, -0.00063338, -0.000533045, -0.000373066", \
            "0.00438054, 0.00267664, 0.00208334, 0.00147554, 0.000922033, 0.000498335, 0.000255561", \
            "0.012849, 0.00989938, 0.00869457, 0.00731996, 0.00585659, 0.00443144, 0.00317817" \
          );
        }
      }
      internal_power () {
        related_pin : "TE_B";
        rise_power (energy_7x7_0) {
          values ( \
            "0.0279738, 0.0278161, 0.0277512, 0.0278589, 0.0277985, 0.0283632, 0.0283302", \
            "0.0277194, 0.0277137, 0.0277046, 0.0276468, 0.0275143, 0.027498, 0.0274478", \
            "0.0276687, 0.0276684, 0.0276667, 0.0276575, 0.0276168, 0.0275022, 0.0272792", \
            "0.027699, 0.0277128, 0.0277052, 0.0277176, 0.0277214, 0.0277018, 0.0274755", \
            "0.0279192, 0.0279254, 0.0279284, 0.0279226, 0.027937, 0.0279336, 0.0278337", \
            "0.0285794, 0.0285537, 0.0285487, 0.0285465, 0.0285572, 0.0285365, 0.0285294", \
            "0.0302678, 0.0301233, 0.0300992, 0.0300772, 0.0300632, 0.030062, 0.0300463" \
          );
        }
        fall_power (energy_7x7_0) {
          values ( \
            "0.0221716, 0.0220799, 0.0220316, 0.0220622, 0.0220533, 0.0226366, 0.0225975", \
            "0.0218914, 0.0218936, 0.0218836, 0.0218565, 0.02182, 0.0218343, 0.021812", \
            "0.0218344, 0.0218442, 0.0218406, 0.0218299, 0.0217924, 0.021769, 0.0216202", \
            "0.0218629, 0.0218773, 0.0218785, 0.021879, 0.0218661, 0.0218473, 0.0217854", \
            "0.022077, 0.0220921, 0.0220941, 0.0220936, 0.0221156, 0.0221114, 0.0220445", \
            "0.0226892, 0.022701, 0.0227026, 0.0227036, 0.0227145, 0.0227164, 0.0227123", \
            "0.0241649, 0.0241776, 0.0241843, 0.0241863, 0.0241879, 0.0241896, 0.0241926" \
          );
        }
      }
    }
  }
  cell (otr_mux2_2) {
    area : 19.9584;
    cell_leakage_power : 1409.44;
    leakage_power () {
      when : "!A0&!A1&!S";
      value : 1400.47;
    }
    leakage_power () {
      when : "!A0&!A1&S";
      value : 1696.02;
    }
    leakage_power () {
      when : "!A0&A1&!S";
      value : 1475.92;
    }
    leakage_power () {
      when : "!A0&A1&S";
      value : 1531.94;
    }
    leakage_power () {
      when : "A0&!A1&!S";
      value : 1236.4;
    }
    leakage_power () {
      when : "A0&!A1&S";
      value : 1771.46;
    }
    leakage_power () {
      when : "A0&A1&!S";
      value : 933.892;
    }
    leakage_power () {
      when : "A0&A1&S";
      value : 1229.43;
    }
    pin (A0) {
      direction : input;
      capacitance : 0.0027104;
      rise_capacitance : 0.00270946;
      fall_capacitance : 0.0027104;
      max_transition : 2.5074;
    }
    pin (A1) {
      direction : input;
      capacitance : 0.00269553;
      rise_capacitance : 0.00269476;
      fall_capacitance : 0.00269553;
      max_transition : 2.5074;
    }
    pin (S) {
      direction : input;
      capacitance : 0.00607923;
      rise_capacitance : 0.00607923;
      fall_capacitance : 0.00606111;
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
            "0.135445, 0.192974, 0.224276, 0.272669, 0.350996, 0.479686, 0.693956", \
            "0.166503, 0.224461, 0.255457, 0.303384, 0.380991, 0.509933, 0.724379", \
            "0.198021, 0.255918, 0.287097, 0.335164, 0.412619, 0.540704, 0.754638", \
            "0.258549, 0.317575, 0.348331, 0.396477, 0.474322, 0.60216, 0.81493", \
            "0.346985, 0.414509, 0.446284, 0.495477, 0.573944, 0.702693, 0.914602", \
            "0.464282, 0.547926, 0.582744, 0.634338, 0.713639, 0.842774, 1.05639", \
            "0.61315, 0.720526, 0.763176, 0.821753, 0.904698, 1.03405, 1.2485" \
          );
        }
        rise_transition (delay_7x7_0) {
          values ( \
            "0.037305, 0.089547, 0.128671, 0.190817, 0.298236, 0.480792, 0.786732", \
            "0.037333, 0.089571, 0.128748, 0.19081, 0.298184, 0.480403, 0.786509", \
            "0.03734, 0.089659, 0.128842, 0.191019, 0.298119, 0.480571, 0.786391", \
            "0.042683, 0.091296, 0.130407, 0.191861, 0.298525, 0.480209, 0.786015", \
            "0.05847, 0.10231, 0.14063, 0.19845, 0.30225, 0.48189, 0.78671", \
            "0.08383, 0.126, 0.15439, 0.21483, 0.31242, 0.48748, 0.78925", \
            "0.12201, 0.16974, 0.19474, 0.25195, 0.33718, 0.50184, 0.79786" \
          );
        }
        cell_fall (delay_7x7_0) {
          values ( \
            "0.202656, 0.273753, 0.308325, 0.360647, 0.440454, 0.567477, 0.77588", \
            "0.230088, 0.301553, 0.336064, 0.387892, 0.466671, 0.592549, 0.801366", \
            "0.25944, 0.330881, 0.365568, 0.417632, 0.497048, 0.622592, 0.829474", \
            "0.320401, 0.391641, 0.426209, 0.478446, 0.558222, 0.684334, 0.890371", \
            "0.424127, 0.500572, 0.536082, 0.587854, 0.668136, 0.794913, 1.00155", \
            "0.564361, 0.653564, 0.69189, 0.745809, 0.828376, 0.956964, 1.16662", \
            "0.748054, 0.85682, 0.901514, 0.960985, 1.04804, 1.17844, 1.38819" \
          );
        }
        fall_transition (delay_7x7_0) {
          values ( \
            "0.05385, 0.106853, 0.145645, 0.200584, 0.294823, 0.456448, 0.732625", \
            "0.053859, 0.106924, 0.145675, 0.200664, 0.294828, 0.456806, 0.732787", \
            "0.05387, 0.107015, 0.145755, 0.200744, 0.294939, 0.456883, 0.732712", \
            "0.054374, 0.107392, 0.146373, 0.200981, 0.295041, 0.456815, 0.73273", \
            "0.06862, 0.11622, 0.14767, 0.20677, 0.29844, 0.45828, 0.73358", \
            "0.09481, 0.13949, 0.16793, 0.22604, 0.31313, 0.46772, 0.73817", \
            "0.13389, 0.18137, 0.20633, 0.26312, 0.34134, 0.48724, 0.75027" \
          );
        }
      }
      timing () {
        related_pin : "A1";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_7x7_0) {
          values ( \
            "0.13496, 0.192481, 0.223941, 0.272296, 0.35049, 0.479239, 0.693377", \
            "0.165926, 0.223748, 0.25493, 0.302844, 0.380436, 0.509314, 0.723722", \
            "0.197574, 0.255346, 0.286586, 0.334652, 0.412015, 0.540078, 0.7542", \
            "0.258197, 0.31716, 0.347823, 0.395954, 0.473786, 0.601598, 0.814637", \
            "0.346648, 0.414126, 0.44586, 0.494815, 0.57332, 0.70227, 0.913943", \
            "0.463918, 0.547555, 0.582351, 0.633417, 0.71266, 0.841795, 1.0554", \
            "0.612756, 0.720107, 0.76277, 0.820478, 0.903361, 1.03269, 1.24706" \
          );
        }
        rise_transition (delay_7x7_0) {
          values ( \
            "0.037123, 0.092269, 0.128529, 0.190696, 0.298087, 0.480493, 0.786664", \
            "0.037131, 0.089439, 0.128608, 0.190743, 0.298211, 0.480118, 0.786627", \
            "0.037208, 0.089558, 0.128702, 0.190765, 0.298041, 0.480098, 0.786507", \
            "0.042633, 0.091253, 0.130281, 0.191801, 0.298464, 0.48015, 0.786429", \
            "0.05841, 0.10226, 0.13583, 0.1984, 0.30212, 0.48186, 0.78673", \
            "0.08382, 0.12598, 0.15436, 0.21469, 0.31218, 0.48744, 0.78919", \
            "0.12203, 0.16972, 0.19472, 0.2518, 0.33714, 0.50174, 0.79781" \
          );
        }
        cell_fall (delay_7x7_0) {
          values ( \
            "0.202433, 0.273552, 0.308207, 0.360555, 0.440342, 0.567462, 0.77575", \
            "0.229939, 0.301448, 0.336076, 0.387907, 0.466692, 0.592604, 0.801349", \
            "0.259239, 0.33072, 0.365573, 0.417645, 0.497046, 0.622617, 0.829452", \
            "0.320078, 0.391356, 0.42617, 0.478416, 0.558192, 0.684288, 0.890351", \
            "0.423613, 0.500081, 0.535594, 0.587739, 0.668021, 0.794686, 1.0014", \
            "0.563584, 0.652811, 0.69114, 0.745613, 0.828173, 0.956739, 1.16638", \
            "0.746926, 0.855726, 0.900407, 0.960688, 1.04773, 1.17811, 1.38785" \
          );
        }
        fall_transition (delay_7x7_0) {
          values ( \
            "0.053893, 0.106874, 0.145656, 0.200581, 0.294813, 0.456345, 0.731979", \
            "0.053903, 0.106962, 0.145682, 0.200668, 0.294744, 0.456446, 0.732823", \
            "0.053919, 0.107055, 0.145769, 0.200751, 0.294928, 0.456857, 0.732799", \
            "0.0544, 0.107423, 0.146381, 0.200979, 0.295048, 0.456851, 0.73273", \
            "0.06868, 0.11627, 0.14771, 0.20676, 0.29843, 0.45829, 0.73358", \
            "0.09485, 0.13956, 0.16796, 0.22601, 0.31308, 0.4677, 0.73812", \
            "0.13393, 0.18144, 0.20645, 0.26309, 0.3413, 0.48716, 0.7503" \
          );
        }
      }
      timing () {
        related_pin : "S";
        timing_sense : non_unate;
        timing_type : combinational;
        cell_rise (delay_7x7_0) {
          values ( \
            "0.191745, 0.249497, 0.280239, 0.328141, 0.406693, 0.535828, 0.750163", \
            "0.226622, 0.284869, 0.31548, 0.362988, 0.440489, 0.56986, 0.784068", \
            "0.257681, 0.315897, 0.346555, 0.394232, 0.471972, 0.599576, 0.814252", \
            "0.303672, 0.362068, 0.392966, 0.441124, 0.519169, 0.647113, 0.859167", \
            "0.366624, 0.424988, 0.455905, 0.504069, 0.582481, 0.710712, 0.922724", \
            "0.466571, 0.544901, 0.579472, 0.62978, 0.709111, 0.838698, 1.05276", \
            "0.625925, 0.725052, 0.765822, 0.820861, 0.90218, 1.0321, 1.24683" \
          );
        }
        rise_transition (delay_7x7_0) {
          values ( \
            "0.037308, 0.089467, 0.126541, 0.189688, 0.297576, 0.480232, 0.786702", \
            "0.037356, 0.089513, 0.12661, 0.189735, 0.297714, 0.480388, 0.786671", \
            "0.037391, 0.089548, 0.126653, 0.189564, 0.297714, 0.480821, 0.786896", \
            "0.037602, 0.089716, 0.126701, 0.189834, 0.297894, 0.480847, 0.787099", \
            "0.03804, 0.08995, 0.12685, 0.18958, 0.29771, 0.48062, 0.78669", \
            "0.0721, 0.11757, 0.14908, 0.20561, 0.30821, 0.48591, 0.78888", \
            "0.10473, 0.15333, 0.18151, 0.23159, 0.32517, 0.49659, 0.79525" \
          );
        }
        cell_fall (delay_7x7_0) {
          values ( \
            "0.257058, 0.328324, 0.363143, 0.41401, 0.492865, 0.619734, 0.827719", \
            "0.292221, 0.363985, 0.398405, 0.448712, 0.52699, 0.654159, 0.862285", \
            "0.324437, 0.396107, 0.430519, 0.481001, 0.559078, 0.685117, 0.894134", \
            "0.374033, 0.445864, 0.480597, 0.531396, 0.609833, 0.735583, 0.943279", \
            "0.446368, 0.517888, 0.552477, 0.603526, 0.682102, 0.807765, 1.01487", \
            "0.548852, 0.62056, 0.656738, 0.711046, 0.792582, 0.921006, 1.1311", \
            "0.703245, 0.806185, 0.849951, 0.909027, 0.994102, 1.12409, 1.33414" \
          );
        }
        fall_transition (delay_7x7_0) {
          values ( \
            "0.053882, 0.106914, 0.140573, 0.196512, 0.292095, 0.455493, 0.732828", \
            "0.053898, 0.106973, 0.140583, 0.196417, 0.292195, 0.455676, 0.732695", \
            "0.053924, 0.106985, 0.140643, 0.196517, 0.292305, 0.455691, 0.732783", \
            "0.053973, 0.107012, 0.14071, 0.196638, 0.292028, 0.45548, 0.733", \
            "0.05386, 0.10676, 0.14026, 0.19634, 0.29194, 0.45603, 0.7335", \
            "0.05452, 0.10729, 0.16372, 0.21543, 0.30631, 0.46501, 0.73818", \
            "0.11575, 0.16601, 0.19463, 0.24242, 0.32745, 0.48046, 0.74803" \
          );
        }
      }
      internal_power () {
        related_pin : "A0";
        rise_power (energy_7x7_0) {
          values ( \
            "0.00776274, 0.00827191, 0.00789264, 0.00802584, 0.00823186, 0.00932642, 0.00928383", \
            "0.00765069, 0.00813662, 0.00772058, 0.00790109, 0.00817882, 0.00919109, 0.00925225", \
            "0.00759446, 0.00803778, 0.00758902, 0.00779297, 0.00802534, 0.00914108, 0.0082488", \
            "0.00762548, 0.00790452, 0.00743327, 0.00757177, 0.00782098, 0.00797768, 0.00782844", \
            "0.00794098, 0.00804491, 0.0075693, 0.00765618, 0.0079231, 0.0090809, 0.0082254", \
            "0.00885455, 0.00858752, 0.00863232, 0.00818054, 0.00845567, 0.00889749, 0.00916081", \
            "0.0110024, 0.0101189, 0.0100708, 0.00960282, 0.00966012, 0.010008, 0.0112023" \
          );
        }
        fall_power (energy_7x7_0) {
          values ( \
            "0.0123919, 0.0127597, 0.0124494, 0.0125966, 0.0128016, 0.0127687, 0.0128648", \
            "0.0122314, 0.0126002, 0.0122545, 0.01241, 0.0124605, 0.0125089, 0.0125513", \
            "0.0121744, 0.0125135, 0.0121614, 0.0122999, 0.0123813, 0.0123844, 0.0124299", \
            "0.0122054, 0.0124427, 0.0120724, 0.0122157, 0.0123431, 0.0124023, 0.0123727", \
            "0.0125838, 0.0125699, 0.0126743, 0.0123045, 0.012451, 0.0125625, 0.0126155", \
            "0.0135793, 0.0131383, 0.0131713, 0.0127989, 0.0128899, 0.0129999, 0.0130799", \
            "0.0157495, 0.0146401, 0.0145607, 0.01418, 0.0141868, 0.0142561, 0.014355" \
          );
        }
      }
      internal_power () {
        related_pin : "A1";
        rise_power (energy_7x7_0) {
          values ( \
            "0.00752549, 0.00771182, 0.00787274, 0.00801064, 0.00820971, 0.00841008, 0.00895654", \
            "0.00741539, 0.00787644, 0.0077067, 0.00788833, 0.00814799, 0.00829328, 0.00896925", \
            "0.00736064, 0.00777853, 0.00757921, 0.00778234, 0.00800851, 0.00815057, 0.00825124", \
            "0.00739328, 0.00764559, 0.0074223, 0.00755803, 0.00781056, 0.00796665, 0.00785025", \
            "0.0077089, 0.00778658, 0.00787266, 0.00764499, 0.00790929, 0.00879731, 0.00822114", \
            "0.0086195, 0.00832961, 0.00836764, 0.00817002, 0.00844371, 0.00888168, 0.00912384", \
            "0.0107612, 0.00986028, 0.00980614, 0.00959224, 0.00964972, 0.0100024, 0.0111809" \
          );
        }
        fall_power (energy_7x7_0) {
          values ( \
            "0.0123645, 0.0127283, 0.012761, 0.0129099, 0.0131062, 0.0130741, 0.0131727", \
            "0.0122083, 0.0125735, 0.0125701, 0.012724, 0.0127736, 0.0128143, 0.0128522", \
            "0.0121528, 0.0124881, 0.0124772, 0.0126166, 0.012694, 0.0126933, 0.0127343", \
            "0.0121846, 0.0124183, 0.0123882, 0.0125272, 0.0126482, 0.0127015, 0.0126637", \
            "0.0125645, 0.0125468, 0.0126506, 0.0126221, 0.0127683, 0.0128725, 0.0129209", \
            "0.0135611, 0.0131165, 0.0131489, 0.0131167, 0.0132085, 0.013319, 0.0133879", \
            "0.015732, 0.0146194, 0.0145393, 0.0144979, 0.0145053, 0.0145694, 0.014665" \
          );
        }
      }
      internal_power () {
        related_pin : "S";
        rise_power (energy_7x7_0) {
          values ( \
            "0.0150564, 0.0155216, 0.0156763, 0.0158811, 0.0166472, 0.016501, 0.0167825", \
            "0.0148808, 0.0153744, 0.0155179, 0.0157674, 0.0161585, 0.0162955, 0.0163675", \
            "0.0148451, 0.0153462, 0.015524, 0.0157223, 0.0162423, 0.0161979, 0.0162862", \
            "0.0148698, 0.015375, 0.0155575, 0.0158394, 0.0163451, 0.0163819, 0.0162997", \
            "0.0150604, 0.0155438, 0.0157406, 0.016015, 0.0164969, 0.0164412, 0.0164618", \
            "0.00951872, 0.00942067, 0.0094894, 0.00961188, 0.00995298, 0.0104656, 0.0107755", \
            "0.0125706, 0.0119793, 0.011971, 0.0120192, 0.0121805, 0.0126099, 0.0134638" \
          );
        }
        fall_power (energy_7x7_0) {
          values ( \
            "0.0122572, 0.0126335, 0.0128086, 0.0129598, 0.0127732, 0.0131794, 0.0128762", \
            "0.0119822, 0.0123683, 0.0125238, 0.0126099, 0.0128048, 0.012904, 0.0128612", \
            "0.0119151, 0.0123004, 0.0124212, 0.0125743, 0.012738, 0.0128179, 0.0128121", \
            "0.0119326, 0.0123111, 0.0124773, 0.0126324, 0.0127341, 0.0127818, 0.0128227", \
            "0.0121319, 0.012492, 0.0126649, 0.0128366, 0.0129619, 0.0130628, 0.0131171", \
            "0.0127266, 0.0130373, 0.0189078, 0.0190281, 0.0191788, 0.0193068, 0.0193682", \
            "0.0220973, 0.0213738, 0.0213556, 0.0213927, 0.021486, 0.0216184, 0.0217349" \
          );
        }
      }
    }
  }
}
