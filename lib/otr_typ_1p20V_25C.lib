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
      capacitance : 0.0164908;
      rise_capacitance : 0.0164718;
      fall_capacitance : 0.0164908;
      max_transition : 2.5074;
    }
    pin (TE_B) {
      direction : input;
      capacitance : 0.0102784;
      rise_capacitance : 0.00998269;
      fall_capacitance : 0.0102784;
      max_transition : 2.5074;
    }
    pin (Z) {
      direction : output;
      function : "!A";
      three_state : "TE_B";
      capacitance : 0.0149779;
      max_capacitance : 1.2;
      min_capacitance : 0.001;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_7x10_0) {
          values ( \
            "0.0269632, 0.0342583, 0.05899, 0.0905217, 0.152591, 0.234812, 0.3704, 0.59725, 0.975136, 1.60492", \
            "0.0466592, 0.0572886, 0.0853694, 0.116608, 0.178732, 0.260859, 0.396981, 0.624187, 1.00236, 1.63188", \
            "0.0569978, 0.070939, 0.108358, 0.144736, 0.206416, 0.288524, 0.423954, 0.651181, 1.02919, 1.65956", \
            "0.0708702, 0.0891645, 0.13939, 0.18877, 0.263094, 0.345154, 0.480239, 0.706453, 1.0843, 1.71448", \
            "0.0889203, 0.113047, 0.179804, 0.246992, 0.349422, 0.454737, 0.595112, 0.820406, 1.19694, 1.82532", \
            "0.11116, 0.143164, 0.231876, 0.321698, 0.461418, 0.607492, 0.799018, 1.05151, 1.42592, 2.05236", \
            "0.136901, 0.179201, 0.297387, 0.417257, 0.604408, 0.803126, 1.06851, 1.42056, 1.88013, 2.51305" \
          );
        }
        rise_transition (delay_7x10_0) {
          values ( \
            "0.019151, 0.028134, 0.060237, 0.102945, 0.18828, 0.301916, 0.490052, 0.805322, 1.33011, 2.20552", \
            "0.034596, 0.042731, 0.06616, 0.104071, 0.188286, 0.301962, 0.490228, 0.805135, 1.33039, 2.20463", \
            "0.046303, 0.05647, 0.084195, 0.115808, 0.190992, 0.302099, 0.490125, 0.805182, 1.32975, 2.20537", \
            "0.064929, 0.078282, 0.114861, 0.151532, 0.214895, 0.312236, 0.490495, 0.805244, 1.33038, 2.20549", \
            "0.095137, 0.112645, 0.161531, 0.210503, 0.285875, 0.369594, 0.52216, 0.81098, 1.33004, 2.2051", \
            "0.14528, 0.16856, 0.23326, 0.29912, 0.4012, 0.50778, 0.65206, 0.89489, 1.35699, 2.20586", \
            "0.23186, 0.26243, 0.34866, 0.43621, 0.57338, 0.719, 0.91246, 1.17302, 1.5624, 2.29772" \
          );
        }
        cell_fall (delay_7x10_0) {
          values ( \
            "0.0210056, 0.0255457, 0.0408781, 0.0606565, 0.100213, 0.152678, 0.23929, 0.384129, 0.625213, 1.02737", \
            "0.0406728, 0.0491274, 0.0710018, 0.0918551, 0.131247, 0.183299, 0.26829, 0.412571, 0.654269, 1.05612", \
            "0.0509982, 0.062446, 0.0923528, 0.120503, 0.16246, 0.214704, 0.300482, 0.442805, 0.682502, 1.08478", \
            "0.0647522, 0.0804188, 0.12198, 0.161588, 0.219524, 0.277797, 0.363719, 0.507113, 0.744347, 1.14143", \
            "0.0821135, 0.103631, 0.161235, 0.217064, 0.299773, 0.382579, 0.488623, 0.634218, 0.872775, 1.26891", \
            "0.102495, 0.131955, 0.211559, 0.289415, 0.406353, 0.525182, 0.677457, 0.873183, 1.12742, 1.52487", \
            "0.123851, 0.163765, 0.273107, 0.381076, 0.544523, 0.712527, 0.930849, 1.21359, 1.57382, 2.03359" \
          );
        }
        fall_transition (delay_7x10_0) {
          values ( \
            "0.01113, 0.016665, 0.036772, 0.063314, 0.116285, 0.186438, 0.301715, 0.495503, 0.816859, 1.3549", \
            "0.026486, 0.031692, 0.045798, 0.066789, 0.116165, 0.186186, 0.301765, 0.495419, 0.817561, 1.35399", \
            "0.038068, 0.045096, 0.063579, 0.082071, 0.123198, 0.187481, 0.301574, 0.495569, 0.817358, 1.3553", \
            "0.056833, 0.066718, 0.092334, 0.116776, 0.154623, 0.206463, 0.308274, 0.494826, 0.816983, 1.35505", \
            "0.087451, 0.101427, 0.137784, 0.172307, 0.223227, 0.276368, 0.35713, 0.51747, 0.81911, 1.35547", \
            "0.13834, 0.15818, 0.20999, 0.2591, 0.33167, 0.40477, 0.49993, 0.63371, 0.88411, 1.36723", \
            "0.22572, 0.25323, 0.32706, 0.39736, 0.50091, 0.60562, 0.74021, 0.91527, 1.14896, 1.53877" \
          );
        }
      }
      timing () {
        related_pin : "TE_B";
        timing_sense : negative_unate;
        timing_type : three_state_enable;
        cell_rise (delay_7x10_0) {
          values ( \
            "0.0304919, 0.0365688, 0.0589603, 0.0892896, 0.150572, 0.232465, 0.367762, 0.594531, 0.972404, 1.60202", \
            "0.05516, 0.0632451, 0.0880187, 0.11831, 0.179447, 0.261161, 0.396714, 0.623405, 1.00117, 1.63101", \
            "0.0678731, 0.0788179, 0.110396, 0.1442, 0.205599, 0.28731, 0.422606, 0.649423, 1.02713, 1.65703", \
            "0.0798252, 0.0962146, 0.140889, 0.185145, 0.256354, 0.339267, 0.474762, 0.701513, 1.07961, 1.70917", \
            "0.0789484, 0.105059, 0.173665, 0.237966, 0.333912, 0.435641, 0.578079, 0.805782, 1.18376, 1.81404", \
            "0.0342473, 0.0771897, 0.187001, 0.287607, 0.429552, 0.570952, 0.755735, 1.00986, 1.39091, 2.02245", \
            "-0.129346, -0.0570614, 0.12423, 0.286557, 0.509948, 0.724041, 0.989397, 1.33051, 1.78588, 2.43413" \
          );
        }
        rise_transition (delay_7x10_0) {
          values ( \
            "0.0183, 0.027098, 0.058998, 0.10201, 0.187752, 0.301847, 0.49019, 0.805312, 1.33032, 2.20541", \
            "0.025969, 0.033882, 0.061788, 0.102622, 0.187776, 0.301801, 0.490088, 0.805319, 1.33004, 2.2055", \
            "0.035857, 0.044875, 0.07294, 0.109569, 0.189451, 0.301942, 0.490005, 0.805296, 1.32996, 2.20557", \
            "0.054891, 0.06615, 0.098417, 0.135371, 0.205822, 0.309316, 0.490998, 0.805038, 1.33029, 2.20468", \
            "0.089952, 0.105155, 0.145901, 0.188425, 0.26111, 0.351593, 0.51445, 0.81022, 1.33036, 2.20559", \
            "0.15356, 0.17489, 0.23128, 0.28492, 0.37032, 0.46786, 0.61603, 0.8739, 1.35252, 2.20546", \
            "0.26995, 0.30116, 0.38202, 0.45542, 0.56645, 0.68283, 0.84898, 1.10009, 1.51075, 2.28091" \
          );
        }
        cell_fall (delay_7x10_0) {
          values ( \
            "0.0826907, 0.0885503, 0.106201, 0.12725, 0.167412, 0.220029, 0.306433, 0.451094, 0.69225, 1.09436", \
            "0.115662, 0.121585, 0.139473, 0.160638, 0.200508, 0.25282, 0.33925, 0.483961, 0.725158, 1.12692", \
            "0.145999, 0.152281, 0.170595, 0.191812, 0.231805, 0.283963, 0.370066, 0.514527, 0.75562, 1.15773", \
            "0.190052, 0.19752, 0.218, 0.240396, 0.281326, 0.334108, 0.420439, 0.564429, 0.805271, 1.20781", \
            "0.248534, 0.258031, 0.282415, 0.306996, 0.349455, 0.403035, 0.490449, 0.634728, 0.875359, 1.27685", \
            "0.323223, 0.335738, 0.36649, 0.395278, 0.441274, 0.496136, 0.5839, 0.72983, 0.969736, 1.37031", \
            "0.416965, 0.433884, 0.474324, 0.510365, 0.563737, 0.622519, 0.712094, 0.859187, 1.10193, 1.50115" \
          );
        }
        fall_transition (delay_7x10_0) {
          values ( \
            "0.019132, 0.024459, 0.04296, 0.067675, 0.118143, 0.186798, 0.3019, 0.494972, 0.817281, 1.35512", \
            "0.019225, 0.024561, 0.043063, 0.067672, 0.118162, 0.186821, 0.302099, 0.495521, 0.817919, 1.35405", \
            "0.021014, 0.026088, 0.043826, 0.068191, 0.118407, 0.186987, 0.302027, 0.494984, 0.816959, 1.35526", \
            "0.026473, 0.031392, 0.048414, 0.071548, 0.120456, 0.188062, 0.302281, 0.495418, 0.817745, 1.35507", \
            "0.036046, 0.040771, 0.057024, 0.07883, 0.1255, 0.19143, 0.30419, 0.49629, 0.81747, 1.35541", \
            "0.05112, 0.05605, 0.07192, 0.09234, 0.13542, 0.19793, 0.30801, 0.49869, 0.8179, 1.35484", \
            "0.0752, 0.07973, 0.09622, 0.1162, 0.15602, 0.21351, 0.31732, 0.50291, 0.82185, 1.35626" \
          );
        }
      }
      timing () {
        related_pin : "TE_B";
        timing_sense : positive_unate;
        timing_type : three_state_disable;
        cell_rise (delay_7x10_0) {
          values ( \
            "0.054511, 0.054511, 0.054511, 0.054511, 0.054511, 0.054511, 0.054511, 0.054511, 0.054511, 0.054511", \
            "0.0887716, 0.0887716, 0.0887716, 0.0887716, 0.0887716, 0.0887716, 0.0887716, 0.0887716, 0.0887716, 0.0887716", \
            "0.109622, 0.109622, 0.109622, 0.109622, 0.109622, 0.109622, 0.109622, 0.109622, 0.109622, 0.109622", \
            "0.141603, 0.141603, 0.141603, 0.141603, 0.141603, 0.141603, 0.141603, 0.141603, 0.141603, 0.141603", \
            "0.186544, 0.186544, 0.186544, 0.186544, 0.186544, 0.186544, 0.186544, 0.186544, 0.186544, 0.186544", \
            "0.243806, 0.243806, 0.243806, 0.243806, 0.243806, 0.243806, 0.243806, 0.243806, 0.243806, 0.243806", \
            "0.312461, 0.312461, 0.312461, 0.312461, 0.312461, 0.312461, 0.312461, 0.312461, 0.312461, 0.312461" \
          );
        }
        rise_transition (delay_7x10_0) {
          values ( \
            "0.054511, 0.054511, 0.054511, 0.054511, 0.054511, 0.054511, 0.054511, 0.054511, 0.054511, 0.054511", \
            "0.0887716, 0.0887716, 0.0887716, 0.0887716, 0.0887716, 0.0887716, 0.0887716, 0.0887716, 0.0887716, 0.0887716", \
            "0.109622, 0.109622, 0.109622, 0.109622, 0.109622, 0.109622, 0.109622, 0.109622, 0.109622, 0.109622", \
            "0.141603, 0.141603, 0.141603, 0.141603, 0.141603, 0.141603, 0.141603, 0.141603, 0.141603, 0.141603", \
            "0.186544, 0.186544, 0.186544, 0.186544, 0.186544, 0.186544, 0.186544, 0.186544, 0.186544, 0.186544", \
            "0.243806, 0.243806, 0.243806, 0.243806, 0.243806, 0.243806, 0.243806, 0.243806, 0.243806, 0.243806", \
            "0.312461, 0.312461, 0.312461, 0.312461, 0.312461, 0.312461, 0.312461, 0.312461, 0.312461, 0.312461" \
          );
        }
        cell_fall (delay_7x10_0) {
          values ( \
            "0.0186433, 0.0186433, 0.0186433, 0.0186433, 0.0186433, 0.0186433, 0.0186433, 0.0186433, 0.0186433, 0.0186433", \
            "0.0204893, 0.0204893, 0.0204893, 0.0204893, 0.0204893, 0.0204893, 0.0204893, 0.0204893, 0.0204893, 0.0204893", \
            "0.0220192, 0.0220192, 0.0220192, 0.0220192, 0.0220192, 0.0220192, 0.0220192, 0.0220192, 0.0220192, 0.0220192", \
            "0.0262186, 0.0262186, 0.0262186, 0.0262186, 0.0262186, 0.0262186, 0.0262186, 0.0262186, 0.0262186, 0.0262186", \
            "0.0350621, 0.0350621, 0.0350621, 0.0350621, 0.0350621, 0.0350621, 0.0350621, 0.0350621, 0.0350621, 0.0350621", \
            "0.0529932, 0.0529932, 0.0529932, 0.0529932, 0.0529932, 0.0529932, 0.0529932, 0.0529932, 0.0529932, 0.0529932", \
            "0.089302, 0.089302, 0.089302, 0.089302, 0.089302, 0.089302, 0.089302, 0.089302, 0.089302, 0.089302" \
          );
        }
        fall_transition (delay_7x10_0) {
          values ( \
            "0.0186433, 0.0186433, 0.0186433, 0.0186433, 0.0186433, 0.0186433, 0.0186433, 0.0186433, 0.0186433, 0.0186433", \
            "0.0204893, 0.0204893, 0.0204893, 0.0204893, 0.0204893, 0.0204893, 0.0204893, 0.0204893, 0.0204893, 0.0204893", \
            "0.0220192, 0.0220192, 0.0220192, 0.0220192, 0.0220192, 0.0220192, 0.0220192, 0.0220192, 0.0220192, 0.0220192", \
            "0.0262186, 0.0262186, 0.0262186, 0.0262186, 0.0262186, 0.0262186, 0.0262186, 0.0262186, 0.0262186, 0.0262186", \
            "0.0350621, 0.0350621, 0.0350621, 0.0350621, 0.0350621, 0.0350621, 0.0350621, 0.0350621, 0.0350621, 0.0350621", \
            "0.0529932, 0.0529932, 0.0529932, 0.0529932, 0.0529932, 0.0529932, 0.0529932, 0.0529932, 0.0529932, 0.0529932", \
            "0.089302, 0.089302, 0.089302, 0.089302, 0.089302, 0.089302, 0.089302, 0.089302, 0.089302, 0.089302" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_7x10_0) {
          values ( \
            "0.0188146, 0.0193414, 0.0202983, 0.0208069, 0.0211687, 0.0213213, 0.0214, 0.0217885, 0.0218139, 0.0217847", \
            "0.0187697, 0.0188143, 0.0191054, 0.0195102, 0.0200478, 0.0202196, 0.0206728, 0.020994, 0.0211526, 0.0211726", \
            "0.0195847, 0.019468, 0.0193585, 0.0194295, 0.0197214, 0.0199688, 0.0201303, 0.0205212, 0.0207122, 0.0209326", \
            "0.0216748, 0.0213309, 0.020697, 0.020354, 0.0200825, 0.0200611, 0.0200402, 0.0200147, 0.0202225, 0.0204044", \
            "0.026527, 0.0258423, 0.0243968, 0.0233899, 0.0223754, 0.0216173, 0.0210672, 0.0206145, 0.0202115, 0.0197802", \
            "0.0371178, 0.0359824, 0.0332993, 0.0312217, 0.0288346, 0.027054, 0.025238, 0.0235492, 0.0221203, 0.0207998", \
            "0.0593399, 0.0576819, 0.0533753, 0.0496274, 0.0449582, 0.0411568, 0.0372696, 0.0334592, 0.0294514, 0.026007" \
          );
        }
        fall_power (energy_7x10_0) {
          values ( \
            "-0.00317521, -0.00259647, -0.00162681, -0.00115378, -0.000840229, -0.000673798, -0.000577791, -0.00086939, -0.000852268, -0.000814922", \
            "-0.00351478, -0.00338904, -0.00285137, -0.00227982, -0.00172267, -0.00124674, -0.000930277, -0.000763794, -0.000633348, -0.000554746", \
            "-0.0027788, -0.0028558, -0.00279149, -0.00250569, -0.00198455, -0.00159619, -0.00120609, -0.000915418, -0.000697722, -0.000600799", \
            "-0.000731071, -0.0010666, -0.00163739, -0.00185812, -0.00183357, -0.00161485, -0.00133548, -0.00102216, -0.000770339, -0.000559011", \
            "0.00413811, 0.00344737, 0.00197275, 0.000986107, 8.02155e-05, -0.00040002, -0.000614101, -0.000618884, -0.000538694, -0.000408612", \
            "0.0147858, 0.0136679, 0.0109328, 0.00876097, 0.0063206, 0.00456457, 0.00305863, 0.00189499, 0.0011379, 0.000707681", \
            "0.0370703, 0.0354793, 0.0312248, 0.0273716, 0.0224557, 0.018479, 0.0145367, 0.010861, 0.00774003, 0.00535331" \
          );
        }
      }
      internal_power () {
        related_pin : "TE_B";
        rise_power (energy_7x10_0) {
          values ( \
            "0.03547, 0.0354083, 0.0352249, 0.0352822, 0.0352387, 0.0358821, 0.0357976, 0.0357685, 0.0357687, 0.0356927", \
            "0.0352484, 0.0352413, 0.0352224, 0.0351958, 0.034971, 0.0349724, 0.03496, 0.0349272, 0.0348926, 0.0348526", \
            "0.0352949, 0.0353043, 0.0353125, 0.0352903, 0.0351978, 0.0350372, 0.0349467, 0.03495, 0.0349022, 0.0348526", \
            "0.0355801, 0.0355812, 0.0355849, 0.0356084, 0.0355493, 0.0355195, 0.0352898, 0.0353483, 0.0353953, 0.0352964", \
            "0.0364089, 0.0363938, 0.0363707, 0.0363661, 0.0363914, 0.0363137, 0.0362304, 0.0361281, 0.0360635, 0.0360882", \
            "0.0384913, 0.0384205, 0.0383154, 0.0382695, 0.038257, 0.0382836, 0.0382364, 0.0380068, 0.0381067, 0.0385358", \
            "0.0431888, 0.0430253, 0.0427427, 0.042609, 0.0425102, 0.0424684, 0.0424788, 0.042542, 0.0421606, 0.042555" \
          );
        }
        fall_power (energy_7x10_0) {
          values ( \
            "0.0273525, 0.027341, 0.0272516, 0.027278, 0.0271768, 0.0279257, 0.0278787, 0.0278815, 0.0278943, 0.0278958", \
            "0.0270559, 0.0270625, 0.027058, 0.0270355, 0.0269255, 0.0269312, 0.0269136, 0.0269173, 0.0269261, 0.0269286", \
            "0.0270989, 0.0271101, 0.0271118, 0.0270981, 0.0270168, 0.0269813, 0.0268652, 0.0269113, 0.0269213, 0.026926", \
            "0.0273829, 0.0273896, 0.0274005, 0.027398, 0.0274067, 0.0274052, 0.0273825, 0.0272709, 0.0273377, 0.0273325", \
            "0.0281538, 0.0281589, 0.0281655, 0.0281686, 0.0281736, 0.0281896, 0.028072, 0.0279766, 0.0279354, 0.0280493", \
            "0.0299872, 0.029995, 0.030004, 0.0300063, 0.0300205, 0.0300216, 0.0300121, 0.0298824, 0.0298444, 0.0298475", \
            "0.0340873, 0.0341048, 0.0341161, 0.0341402, 0.0341424, 0.0341466, 0.0341512, 0.0341617, 0.0340773, 0.0340031" \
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
            "0.1093, 0.181163, 0.219153, 0.279331, 0.378035, 0.542792, 0.816729", \
            "0.139119, 0.211129, 0.248297, 0.308455, 0.407073, 0.571551, 0.845674", \
            "0.170067, 0.24206, 0.279547, 0.338871, 0.43733, 0.601812, 0.875325", \
            "0.224437, 0.299614, 0.337185, 0.396515, 0.494272, 0.658368, 0.932049", \
            "0.30165, 0.386264, 0.424752, 0.485901, 0.583553, 0.7457, 1.01981", \
            "0.408777, 0.509062, 0.549352, 0.610639, 0.710545, 0.8718, 1.1425", \
            "0.559958, 0.682658, 0.728639, 0.792549, 0.893091, 1.05726, 1.32625" \
          );
        }
        rise_transition (delay_7x7_1) {
          values ( \
            "0.029118, 0.099096, 0.148147, 0.231005, 0.373622, 0.611356, 1.00896", \
            "0.029168, 0.099228, 0.148275, 0.231103, 0.373005, 0.612137, 1.00782", \
            "0.029362, 0.099358, 0.148267, 0.231021, 0.373233, 0.612171, 1.00955", \
            "0.036657, 0.101834, 0.149269, 0.232241, 0.373282, 0.611529, 1.00977", \
            "0.0499, 0.11084, 0.15628, 0.23642, 0.37482, 0.61274, 1.00992", \
            "0.06968, 0.12881, 0.16954, 0.24539, 0.38211, 0.6152, 1.01064", \
            "0.09916, 0.16275, 0.19819, 0.2661, 0.39488, 0.6225, 1.01587" \
          );
        }
        cell_fall (delay_7x7_1) {
          values ( \
            "0.110821, 0.1857, 0.221949, 0.277609, 0.367396, 0.51495, 0.76192", \
            "0.138283, 0.213429, 0.249157, 0.304025, 0.394435, 0.541952, 0.788269", \
            "0.166732, 0.24178, 0.277787, 0.332622, 0.421336, 0.570259, 0.816666", \
            "0.213104, 0.291695, 0.328155, 0.38339, 0.47208, 0.618941, 0.866121", \
            "0.273528, 0.361254, 0.399304, 0.456708, 0.546921, 0.692656, 0.938385", \
            "0.347081, 0.450301, 0.491112, 0.549857, 0.641864, 0.789417, 1.03337", \
            "0.431191, 0.557452, 0.60441, 0.667545, 0.762035, 0.912769, 1.15431" \
          );
        }
        fall_transition (delay_7x7_1) {
          values ( \
            "0.029392, 0.095559, 0.136091, 0.204317, 0.322412, 0.522497, 0.859523", \
            "0.029414, 0.095671, 0.136017, 0.204452, 0.322352, 0.521982, 0.85952", \
            "0.029894, 0.09599, 0.136118, 0.204932, 0.322755, 0.52298, 0.859433", \
            "0.037265, 0.099736, 0.138802, 0.205932, 0.323631, 0.523178, 0.85734", \
            "0.050308, 0.11064, 0.14787, 0.21299, 0.32825, 0.52477, 0.86012", \
            "0.07002, 0.13068, 0.16443, 0.22471, 0.33615, 0.52942, 0.86021", \
            "0.1001, 0.16687, 0.19635, 0.25035, 0.35408, 0.54225, 0.8669" \
          );
        }
      }
      timing () {
        related_pin : "A1";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_7x7_1) {
          values ( \
            "0.108287, 0.18007, 0.218028, 0.27812, 0.376855, 0.541596, 0.815174", \
            "0.138249, 0.210136, 0.247297, 0.307382, 0.405967, 0.570684, 0.84449", \
            "0.169345, 0.24123, 0.278679, 0.338037, 0.43635, 0.601123, 0.87446", \
            "0.22376, 0.298866, 0.336441, 0.395767, 0.49328, 0.657824, 0.931477", \
            "0.300985, 0.385542, 0.424015, 0.485128, 0.582831, 0.744903, 1.01954", \
            "0.4081, 0.508338, 0.548619, 0.609888, 0.709758, 0.871392, 1.14133", \
            "0.559244, 0.681928, 0.727905, 0.791795, 0.892335, 1.05665, 1.32543" \
          );
        }
        rise_transition (delay_7x7_1) {
          values ( \
            "0.029014, 0.099069, 0.148096, 0.231016, 0.373388, 0.611843, 1.00971", \
            "0.029011, 0.099148, 0.148214, 0.231108, 0.373541, 0.611949, 1.00829", \
            "0.02934, 0.09928, 0.14823, 0.230938, 0.37331, 0.612136, 1.00904", \
            "0.036661, 0.101803, 0.149167, 0.232107, 0.373877, 0.610713, 1.0098", \
            "0.04993, 0.11073, 0.15616, 0.23629, 0.37465, 0.6127, 1.00865", \
            "0.06966, 0.12886, 0.16953, 0.24533, 0.38202, 0.61517, 1.01059", \
            "0.0992, 0.16266, 0.19821, 0.26607, 0.39487, 0.62298, 1.01561" \
          );
        }
        cell_fall (delay_7x7_1) {
          values ( \
            "0.110133, 0.185131, 0.221289, 0.276943, 0.366697, 0.514584, 0.761193", \
            "0.13771, 0.212947, 0.248673, 0.303627, 0.393975, 0.541575, 0.787228", \
            "0.166133, 0.241297, 0.277282, 0.332144, 0.420891, 0.569848, 0.81607", \
            "0.212451, 0.291148, 0.327586, 0.382825, 0.471538, 0.618225, 0.865355", \
            "0.272815, 0.360708, 0.39873, 0.456012, 0.546218, 0.691928, 0.937699", \
            "0.346276, 0.449734, 0.490524, 0.549254, 0.641396, 0.788839, 1.03255", \
            "0.430419, 0.556811, 0.603779, 0.666899, 0.761419, 0.911957, 1.15329" \
          );
        }
        fall_transition (delay_7x7_1) {
          values ( \
            "0.029418, 0.095575, 0.135885, 0.204312, 0.322066, 0.52282, 0.858845", \
            "0.029451, 0.09556, 0.136048, 0.204301, 0.322587, 0.521576, 0.858297", \
            "0.029929, 0.096005, 0.136199, 0.204882, 0.322726, 0.523139, 0.858546", \
            "0.037273, 0.099751, 0.138712, 0.205921, 0.323597, 0.523089, 0.857144", \
            "0.050333, 0.1105, 0.14777, 0.21267, 0.3281, 0.52461, 0.86002", \
            "0.07009, 0.13063, 0.16434, 0.22463, 0.33598, 0.52891, 0.85998", \
            "0.11412, 0.1668, 0.19636, 0.25024, 0.35409, 0.54227, 0.86702" \
          );
        }
      }
      timing () {
        related_pin : "S";
        timing_sense : non_unate;
        timing_type : combinational;
        cell_rise (delay_7x7_1) {
          values ( \
            "0.144544, 0.216748, 0.25463, 0.314612, 0.413224, 0.577802, 0.851304", \
            "0.175919, 0.247892, 0.285155, 0.345217, 0.443692, 0.608419, 0.881831", \
            "0.198112, 0.270673, 0.308038, 0.36718, 0.466008, 0.630852, 0.903944", \
            "0.228788, 0.301392, 0.338832, 0.397893, 0.495889, 0.659938, 0.934541", \
            "0.289861, 0.372387, 0.411267, 0.472346, 0.571266, 0.735166, 1.00885", \
            "0.394969, 0.490424, 0.530993, 0.593005, 0.693685, 0.85667, 1.12882", \
            "0.54873, 0.663381, 0.708229, 0.772553, 0.874591, 1.0384, 1.31075" \
          );
        }
        rise_transition (delay_7x7_1) {
          values ( \
            "0.029114, 0.099048, 0.148153, 0.231111, 0.37341, 0.611865, 1.00863", \
            "0.029185, 0.099229, 0.148144, 0.231014, 0.373145, 0.611648, 1.00967", \
            "0.02925, 0.099082, 0.148339, 0.231459, 0.373508, 0.611866, 1.00956", \
            "0.029316, 0.099158, 0.147919, 0.231758, 0.373339, 0.612205, 1.00815", \
            "0.04426, 0.10917, 0.15553, 0.23596, 0.37541, 0.61206, 1.00825", \
            "0.06106, 0.12368, 0.16673, 0.24405, 0.38061, 0.6152, 1.01034", \
            "0.08661, 0.1511, 0.19011, 0.26099, 0.39345, 0.62177, 1.01588" \
          );
        }
        cell_fall (delay_7x7_1) {
          values ( \
            "0.143525, 0.214822, 0.250133, 0.305095, 0.39465, 0.54247, 0.7887", \
            "0.176332, 0.247233, 0.281997, 0.337107, 0.426385, 0.575101, 0.820899", \
            "0.200284, 0.271729, 0.306633, 0.361186, 0.45049, 0.598579, 0.845156", \
            "0.235359, 0.306695, 0.3416, 0.395854, 0.48389, 0.632278, 0.87907", \
            "0.285286, 0.357261, 0.392772, 0.447326, 0.534786, 0.682133, 0.927803", \
            "0.35561, 0.427992, 0.463868, 0.519018, 0.607226, 0.753638, 0.998605", \
            "0.454674, 0.528826, 0.564886, 0.620157, 0.709062, 0.855254, 1.10017" \
          );
        }
        fall_transition (delay_7x7_1) {
          values ( \
            "0.029407, 0.092377, 0.133358, 0.20278, 0.32165, 0.522256, 0.858514", \
            "0.02946, 0.092423, 0.133511, 0.202675, 0.321897, 0.523071, 0.85863", \
            "0.029477, 0.092248, 0.133506, 0.202778, 0.321902, 0.523089, 0.859343", \
            "0.029417, 0.092306, 0.133377, 0.203122, 0.321695, 0.522476, 0.85948", \
            "0.0298, 0.09249, 0.13353, 0.20192, 0.32087, 0.52283, 0.85851", \
            "0.03087, 0.09379, 0.13489, 0.20311, 0.32196, 0.52119, 0.85662", \
            "0.03435, 0.09674, 0.13768, 0.20513, 0.32291, 0.52327, 0.85932" \
          );
        }
      }
      internal_power () {
        related_pin : "A0";
        rise_power (energy_7x7_1) {
          values ( \
            "0.00984101, 0.010613, 0.0112657, 0.0116001, 0.0113625, 0.0113194, 0.0111773", \
            "0.00961904, 0.0103708, 0.0110024, 0.0113538, 0.0113527, 0.0112352, 0.0110308", \
            "0.00962552, 0.0103029, 0.0109336, 0.0112419, 0.0113225, 0.0112759, 0.0109527", \
            "0.0100233, 0.0100698, 0.0103411, 0.0104517, 0.0103513, 0.0103613, 0.0101881", \
            "0.0111475, 0.0106878, 0.0110213, 0.0117432, 0.0113815, 0.0111924, 0.0113866", \
            "0.0136593, 0.0120848, 0.0121539, 0.0127638, 0.0138955, 0.0123568, 0.0122896", \
            "0.0188446, 0.0156981, 0.015565, 0.0156743, 0.0166665, 0.0170592, 0.0167153" \
          );
        }
        fall_power (energy_7x7_1) {
          values ( \
            "0.0152135, 0.0158309, 0.0159857, 0.016061, 0.0162293, 0.0162549, 0.0162618", \
            "0.0150136, 0.0155419, 0.0156369, 0.0157351, 0.0158438, 0.0158761, 0.0158948", \
            "0.0150889, 0.0154461, 0.0156091, 0.0156518, 0.0157657, 0.0158328, 0.0158855", \
            "0.0156389, 0.0155462, 0.0156942, 0.0158382, 0.0158822, 0.0159203, 0.016085", \
            "0.0170053, 0.0161193, 0.0162247, 0.0163309, 0.0163678, 0.0165252, 0.0165445", \
            "0.0198401, 0.0177505, 0.0177239, 0.0177758, 0.0178428, 0.0178561, 0.0178969", \
            "0.0254364, 0.0216232, 0.0213671, 0.0212378, 0.0212336, 0.0211956, 0.0213002" \
          );
        }
      }
      internal_power () {
        related_pin : "A1";
        rise_power (energy_7x7_1) {
          values ( \
            "0.00949914, 0.010249, 0.0108873, 0.011129, 0.0109896, 0.0108946, 0.0106599", \
            "0.00929556, 0.0100252, 0.0106554, 0.010986, 0.0108706, 0.0108118, 0.0106814", \
            "0.00931126, 0.00995043, 0.0105807, 0.010915, 0.0109545, 0.0109917, 0.0107198", \
            "0.00971621, 0.0097269, 0.00999227, 0.0100831, 0.0099643, 0.0100159, 0.00973926", \
            "0.0108439, 0.01033, 0.0106802, 0.0113941, 0.0111471, 0.0108784, 0.0109834", \
            "0.0133554, 0.0117477, 0.0118116, 0.0124167, 0.0135104, 0.0122651, 0.0118242", \
            "0.0185369, 0.0153629, 0.0152232, 0.0153261, 0.0163182, 0.0168072, 0.016255" \
          );
        }
        fall_power (energy_7x7_1) {
          values ( \
            "0.0155934, 0.0162159, 0.0163624, 0.0164336, 0.0165801, 0.0166043, 0.0166183", \
            "0.0154129, 0.0159457, 0.0160263, 0.016115, 0.0162167, 0.0162476, 0.0162758", \
            "0.015494, 0.0158369, 0.0159893, 0.0160291, 0.0161216, 0.016207, 0.0162566", \
            "0.016048, 0.015956, 0.0161007, 0.0162337, 0.016274, 0.0163128, 0.0164818", \
            "0.0174162, 0.0165312, 0.0166378, 0.0167308, 0.0167586, 0.0169123, 0.016929", \
            "0.020251, 0.0181636, 0.0181385, 0.018187, 0.0182438, 0.0182566, 0.0182966", \
            "0.0258468, 0.0220357, 0.0217819, 0.0216561, 0.0216355, 0.0215881, 0.021691" \
          );
        }
      }
      internal_power () {
        related_pin : "S";
        when : "!A0&A1";
        rise_power (energy_7x7_1) {
          values ( \
            "0.0105684, 0.0113976, 0.0119949, 0.0122438, 0.0118512, 0.0117958, 0.0114903", \
            "0.0101668, 0.0108582, 0.0115674, 0.0118008, 0.0117178, 0.011665, 0.0115298", \
            "0.0102028, 0.0109351, 0.0115024, 0.0117286, 0.0117717, 0.0116601, 0.0115298", \
            "0.0106749, 0.010876, 0.0112534, 0.0113227, 0.0114055, 0.0113635, 0.0112045", \
            "0.0121459, 0.0119785, 0.012475, 0.0131855, 0.0131642, 0.0128859, 0.012823", \
            "0.0158678, 0.014754, 0.0149602, 0.0156955, 0.0171579, 0.015728, 0.01558", \
            "0.0241231, 0.021674, 0.0216432, 0.0219924, 0.0232998, 0.0233609, 0.0234713" \
          );
        }
        fall_power (energy_7x7_1) {
          values ( \
            "0.0220795, 0.0227517, 0.0228942, 0.0229241, 0.0233815, 0.0233963, 0.0234107", \
            "0.0217702, 0.0224697, 0.022529, 0.0226027, 0.0227601, 0.0228469, 0.0228873", \
            "0.0218344, 0.0223846, 0.0225483, 0.0226092, 0.0227396, 0.0227799, 0.0228544", \
            "0.0223145, 0.022649, 0.0228259, 0.0229819, 0.0231047, 0.0232104, 0.0232788", \
            "0.02376, 0.0236117, 0.0237935, 0.023883, 0.0239066, 0.0241656, 0.0242579", \
            "0.0274334, 0.0264368, 0.0265353, 0.0266833, 0.0267318, 0.0268519, 0.0270204", \
            "0.0356505, 0.0333284, 0.0332867, 0.0333174, 0.0333714, 0.0333638, 0.0335245" \
          );
        }
      }
      internal_power () {
        related_pin : "S";
        when : "A0&!A1";
        rise_power (energy_7x7_1) {
          values ( \
            "0.0191531, 0.0198514, 0.0205202, 0.0207634, 0.0210766, 0.0209351, 0.0208183", \
            "0.0189527, 0.0197454, 0.0202641, 0.0206035, 0.0206168, 0.0205234, 0.0202062", \
            "0.0189911, 0.0198434, 0.020512, 0.020614, 0.0206478, 0.0205437, 0.0203201", \
            "0.0192269, 0.0199044, 0.0201428, 0.0203722, 0.0203235, 0.0202794, 0.0201099", \
            "0.0199312, 0.020821, 0.021681, 0.0214405, 0.0213428, 0.0212702, 0.0211128", \
            "0.0216633, 0.0225866, 0.0230454, 0.023084, 0.0234188, 0.0228269, 0.0222521", \
            "0.0255953, 0.0264927, 0.0269032, 0.0266367, 0.0266375, 0.0267241, 0.0275418" \
          );
        }
        fall_power (energy_7x7_1) {
          values ( \
            "0.0149822, 0.0156587, 0.0158306, 0.0158482, 0.0155061, 0.0155662, 0.0156135", \
            "0.0146795, 0.0152489, 0.0154827, 0.0155506, 0.0155511, 0.0156256, 0.0156621", \
            "0.0146962, 0.0153916, 0.0154695, 0.0154979, 0.0156339, 0.0156659, 0.0156908", \
            "0.0149188, 0.0156296, 0.0158485, 0.0158939, 0.0159244, 0.0160624, 0.016103", \
            "0.0156018, 0.0163116, 0.0164758, 0.0165314, 0.0166137, 0.0166918, 0.0167972", \
            "0.0172755, 0.0178862, 0.0180645, 0.0181908, 0.0182883, 0.0183326, 0.0184289", \
            "0.0211066, 0.0215335, 0.0217577, 0.0218268, 0.022004, 0.0220458, 0.0221177" \
          );
        }
      }
      internal_power () {
        related_pin : "S";
        rise_power (energy_7x7_1) {
          values ( \
            "0.0191531, 0.0198514, 0.0205202, 0.0207634, 0.0210766, 0.0209351, 0.0208183", \
            "0.0189527, 0.0197454, 0.0202641, 0.0206035, 0.0206168, 0.0205234, 0.0202062", \
            "0.0189911, 0.0198434, 0.020512, 0.020614, 0.0206478, 0.0205437, 0.0203201", \
            "0.0192269, 0.0199044, 0.0201428, 0.0203722, 0.0203235, 0.0202794, 0.0201099", \
            "0.0199312, 0.020821, 0.021681, 0.0214405, 0.0213428, 0.0212702, 0.0211128", \
            "0.0216633, 0.0225866, 0.0230454, 0.023084, 0.0234188, 0.0228269, 0.0222521", \
            "0.0255953, 0.0264927, 0.0269032, 0.0266367, 0.0266375, 0.0267241, 0.0275418" \
          );
        }
        fall_power (energy_7x7_1) {
          values ( \
            "0.0149822, 0.0156587, 0.0158306, 0.0158482, 0.0155061, 0.0155662, 0.0156135", \
            "0.0146795, 0.0152489, 0.0154827, 0.0155506, 0.0155511, 0.0156256, 0.0156621", \
            "0.0146962, 0.0153916, 0.0154695, 0.0154979, 0.0156339, 0.0156659, 0.0156908", \
            "0.0149188, 0.0156296, 0.0158485, 0.0158939, 0.0159244, 0.0160624, 0.016103", \
            "0.0156018, 0.0163116, 0.0164758, 0.0165314, 0.0166137, 0.0166918, 0.0167972", \
            "0.0172755, 0.0178862, 0.0180645, 0.0181908, 0.0182883, 0.0183326, 0.0184289", \
            "0.0211066, 0.0215335, 0.0217577, 0.0218268, 0.022004, 0.0220458, 0.0221177" \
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
