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
    cell_leakage_power : 303.156;
    leakage_power () {
      when : "!A&!TE_B";
      value : 383.367;
    }
    leakage_power () {
      when : "!A&TE_B";
      value : 144.012;
    }
    leakage_power () {
      when : "A&!TE_B";
      value : 563.601;
    }
    leakage_power () {
      when : "A&TE_B";
      value : 121.646;
    }
    pin (A) {
      direction : input;
      capacitance : 0.0149918;
      rise_capacitance : 0.0149837;
      fall_capacitance : 0.0149918;
      max_transition : 2.5074;
    }
    pin (TE_B) {
      direction : input;
      capacitance : 0.0107023;
      rise_capacitance : 0.0103588;
      fall_capacitance : 0.0107023;
      max_transition : 2.5074;
    }
    pin (Z) {
      direction : output;
      function : "!A";
      three_state : "TE_B";
      capacitance : 0.0140707;
      max_capacitance : 0.3;
      min_capacitance : 0.001;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_7x7_0) {
          values ( \
            "0.0272533, 0.0617688, 0.0845317, 0.121774, 0.183574, 0.286131, 0.456875", \
            "0.0482239, 0.0888572, 0.111433, 0.148638, 0.210506, 0.313011, 0.484317", \
            "0.0596448, 0.113848, 0.140125, 0.177207, 0.238903, 0.341373, 0.511976", \
            "0.0754369, 0.148162, 0.184105, 0.232326, 0.29733, 0.399421, 0.569489", \
            "0.0971635, 0.193822, 0.242892, 0.309658, 0.399288, 0.517338, 0.687106", \
            "0.126575, 0.254814, 0.320429, 0.411118, 0.535245, 0.700249, 0.916117", \
            "0.166419, 0.336682, 0.424122, 0.545251, 0.71281, 0.940137, 1.24254" \
          );
        }
        rise_transition (delay_7x7_0) {
          values ( \
            "0.019464, 0.064098, 0.095062, 0.146232, 0.231919, 0.374718, 0.612566", \
            "0.035003, 0.069168, 0.09661, 0.146217, 0.231866, 0.37454, 0.612696", \
            "0.046993, 0.086415, 0.109103, 0.152215, 0.232493, 0.374739, 0.612728", \
            "0.06581, 0.118763, 0.145101, 0.182119, 0.250267, 0.378968, 0.612731", \
            "0.096097, 0.167022, 0.20281, 0.251287, 0.317643, 0.42486, 0.6299", \
            "0.14634, 0.24032, 0.28866, 0.35535, 0.44545, 0.56618, 0.74044", \
            "0.23307, 0.35732, 0.42157, 0.51081, 0.63434, 0.80061, 1.02014" \
          );
        }
        cell_fall (delay_7x7_0) {
          values ( \
            "0.0201361, 0.0397075, 0.0527739, 0.0745401, 0.110973, 0.171469, 0.272084", \
            "0.038948, 0.0698769, 0.084269, 0.105966, 0.142134, 0.201843, 0.300542", \
            "0.0485048, 0.0909242, 0.110743, 0.136921, 0.173444, 0.233492, 0.33289", \
            "0.0606566, 0.119655, 0.147715, 0.184687, 0.233102, 0.296608, 0.396439", \
            "0.0746895, 0.156785, 0.196465, 0.249295, 0.318746, 0.408244, 0.523247", \
            "0.0882477, 0.201918, 0.25757, 0.332288, 0.431807, 0.560963, 0.726288", \
            "0.09581, 0.251872, 0.329312, 0.434042, 0.574573, 0.759261, 0.998338" \
          );
        }
        fall_transition (delay_7x7_0) {
          values ( \
            "0.010626, 0.036082, 0.053921, 0.083158, 0.131738, 0.21248, 0.347166", \
            "0.026112, 0.045707, 0.059049, 0.084792, 0.131532, 0.212678, 0.347127", \
            "0.037724, 0.063454, 0.076233, 0.096524, 0.137065, 0.213033, 0.34712", \
            "0.056644, 0.092488, 0.109362, 0.132496, 0.165584, 0.228591, 0.350315", \
            "0.087615, 0.138725, 0.162712, 0.194541, 0.236988, 0.29457, 0.39237", \
            "0.13904, 0.21239, 0.24675, 0.29233, 0.35244, 0.43074, 0.53466", \
            "0.22728, 0.33194, 0.38165, 0.44724, 0.53369, 0.64549, 0.78991" \
          );
        }
      }
      timing () {
        related_pin : "TE_B";
        timing_sense : negative_unate;
        timing_type : three_state_enable;
        cell_rise (delay_7x7_0) {
          values ( \
            "0.0312718, 0.0620905, 0.0839322, 0.120422, 0.181798, 0.284077, 0.454609", \
            "0.0557325, 0.0906545, 0.112476, 0.148908, 0.210073, 0.312179, 0.482931", \
            "0.0682148, 0.112491, 0.136947, 0.173868, 0.235243, 0.337264, 0.507737", \
            "0.0798606, 0.142399, 0.174018, 0.218879, 0.284414, 0.387048, 0.557459", \
            "0.0784856, 0.174817, 0.22047, 0.28152, 0.365644, 0.483114, 0.656478", \
            "0.0328298, 0.187928, 0.259466, 0.350958, 0.470487, 0.627119, 0.838492", \
            "-0.132626, 0.124901, 0.239731, 0.386067, 0.56983, 0.800471, 1.09205" \
          );
        }
        rise_transition (delay_7x7_0) {
          values ( \
            "0.018501, 0.062791, 0.094031, 0.145487, 0.23163, 0.374666, 0.612655", \
            "0.025583, 0.065176, 0.094811, 0.14544, 0.231485, 0.374674, 0.612627", \
            "0.034673, 0.075406, 0.102177, 0.149304, 0.232006, 0.374462, 0.612556", \
            "0.052606, 0.099512, 0.126952, 0.169407, 0.244428, 0.378517, 0.612762", \
            "0.086021, 0.145453, 0.176523, 0.222785, 0.294009, 0.41211, 0.62773", \
            "0.14705, 0.22893, 0.26776, 0.32264, 0.40155, 0.5212, 0.71088", \
            "0.2591, 0.37715, 0.43034, 0.50166, 0.59954, 0.73546, 0.93767" \
          );
        }
        cell_fall (delay_7x7_0) {
          values ( \
            "0.0818852, 0.105603, 0.119787, 0.142337, 0.179135, 0.239648, 0.340148", \
            "0.114848, 0.138874, 0.153174, 0.175615, 0.212043, 0.272359, 0.373128", \
            "0.145108, 0.169983, 0.184346, 0.206844, 0.243276, 0.303422, 0.403892", \
            "0.188969, 0.217319, 0.232586, 0.255855, 0.293019, 0.353654, 0.453981", \
            "0.247133, 0.281607, 0.298555, 0.323237, 0.361374, 0.42285, 0.524265", \
            "0.321339, 0.365525, 0.385614, 0.413276, 0.45355, 0.51585, 0.617797", \
            "0.414355, 0.473058, 0.498512, 0.531845, 0.577207, 0.643001, 0.746059" \
          );
        }
        fall_transition (delay_7x7_0) {
          values ( \
            "0.018563, 0.042399, 0.058825, 0.086416, 0.13337, 0.213182, 0.346925", \
            "0.018673, 0.042562, 0.05883, 0.086423, 0.133492, 0.213193, 0.347202", \
            "0.020541, 0.043379, 0.059477, 0.086818, 0.13363, 0.213299, 0.347159", \
            "0.025991, 0.048005, 0.063353, 0.089593, 0.135395, 0.214116, 0.347451", \
            "0.035605, 0.056682, 0.071062, 0.09577, 0.13992, 0.21654, 0.34889", \
            "0.05095, 0.07158, 0.08495, 0.10763, 0.14858, 0.22271, 0.35211", \
            "0.07485, 0.09587, 0.10902, 0.13067, 0.16834, 0.23628, 0.3603" \
          );
        }
      }
      timing () {
        related_pin : "TE_B";
        timing_sense : positive_unate;
        timing_type : three_state_disable;
        cell_rise (delay_7x7_0) {
          values ( \
            "0.0695941, 0.0955739, 0.112725, 0.140595, 0.18545, 0.260957, 0.387224", \
            "0.0991696, 0.124202, 0.140602, 0.166919, 0.211378, 0.287612, 0.413332", \
            "0.116766, 0.143701, 0.160119, 0.186677, 0.230887, 0.305338, 0.432222", \
            "0.143171, 0.170579, 0.188055, 0.2145, 0.257525, 0.33047, 0.454079", \
            "0.181943, 0.205342, 0.222196, 0.25029, 0.294289, 0.365793, 0.483703", \
            "0.230448, 0.253068, 0.267898, 0.292995, 0.337189, 0.409319, 0.527746", \
            "0.284621, 0.308629, 0.323484, 0.347025, 0.386581, 0.456632, 0.574806" \
          );
        }
        rise_transition (delay_7x7_0) {
          values ( \
            "0.172769, 0.484232, 0.700836, 1.05899, 1.65864, 2.65767, 4.32231", \
            "0.174505, 0.486867, 0.70374, 1.06209, 1.66171, 2.66057, 4.32482", \
            "0.175323, 0.487184, 0.704171, 1.06262, 1.66232, 2.66124, 4.32567", \
            "0.178396, 0.486957, 0.70432, 1.06295, 1.66273, 2.66185, 4.32633", \
            "0.186123, 0.487256, 0.70321, 1.06208, 1.66262, 2.66223, 4.32676", \
            "0.19786, 0.49399, 0.70456, 1.06107, 1.66139, 2.66136, 4.32671", \
            "0.21666, 0.50412, 0.71496, 1.06648, 1.65999, 2.66011, 4.32557" \
          );
        }
        cell_fall (delay_7x7_0) {
          values ( \
            "0.0358367, 0.0584544, 0.0750249, 0.102789, 0.148772, 0.224957, 0.351553", \
            "0.0166853, 0.0443899, 0.0619166, 0.0881378, 0.132174, 0.207724, 0.334408", \
            "0.0027492, 0.0307052, 0.0477893, 0.0748321, 0.11837, 0.194213, 0.319503", \
            "-0.0249817, 0.00651155, 0.0250666, 0.0529699, 0.0965584, 0.166633, 0.293709", \
            "-0.0825496, -0.0458526, -0.0240726, 0.00817979, 0.0563577, 0.12911, 0.244012", \
            "-0.200366, -0.157975, -0.132169, -0.0935078, -0.0362075, 0.0481241, 0.172772", \
            "-0.43901, -0.391121, -0.361149, -0.315473, -0.246738, -0.145162, 0.00294917" \
          );
        }
        fall_transition (delay_7x7_0) {
          values ( \
            "0.173664, 0.487476, 0.704523, 1.06305, 1.66284, 2.66194, 4.32647", \
            "0.173675, 0.486685, 0.704643, 1.06298, 1.66278, 2.66175, 4.32608", \
            "0.182817, 0.489023, 0.707068, 1.06346, 1.6635, 2.66235, 4.32708", \
            "0.187007, 0.49723, 0.710732, 1.06973, 1.66605, 2.66308, 4.32766", \
            "0.226457, 0.525872, 0.730221, 1.07741, 1.67432, 2.66964, 4.32804", \
            "0.34784, 0.59759, 0.79057, 1.12573, 1.69651, 2.68117, 4.33793", \
            "0.60919, 0.8317, 0.99231, 1.2801, 1.81012, 2.7445, 4.3636" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_7x7_0) {
          values ( \
            "0.0169784, 0.0183935, 0.0187631, 0.0190456, 0.0192437, 0.0196698, 0.0194352", \
            "0.016925, 0.0172465, 0.0175113, 0.0178463, 0.0181288, 0.0183749, 0.0188135", \
            "0.0176687, 0.0174516, 0.0174981, 0.0176529, 0.0179176, 0.0180857, 0.0182831", \
            "0.0195773, 0.0186632, 0.0184265, 0.0181993, 0.0181023, 0.0181084, 0.018055", \
            "0.0240143, 0.0220082, 0.021333, 0.0206513, 0.0199489, 0.0193166, 0.0188468", \
            "0.0337289, 0.0300792, 0.0286979, 0.0271528, 0.0255081, 0.0238858, 0.0221884", \
            "0.0541621, 0.04836, 0.04585, 0.0428972, 0.0395845, 0.0360554, 0.03251" \
          );
        }
        fall_power (energy_7x7_0) {
          values ( \
            "-0.00236216, -0.00104402, -0.000765528, -0.000548287, -0.000376587, -0.000578485, -0.000183689", \
            "-0.00267287, -0.00206392, -0.00171198, -0.00131855, -0.000955651, -0.000718768, -0.000418869", \
            "-0.00199831, -0.00201762, -0.00184887, -0.00156163, -0.00125561, -0.000913238, -0.000603437", \
            "-0.000111807, -0.000997849, -0.00116175, -0.00121953, -0.0011312, -0.000925907, -0.000696593", \
            "0.0043749, 0.00225753, 0.00157274, 0.000902419, 0.000357646, -1.51455e-06, -0.000142599", \
            "0.0141812, 0.0104184, 0.00892193, 0.00727334, 0.00559222, 0.00403743, 0.00275872", \
            "0.0347068, 0.0289948, 0.0263748, 0.0231808, 0.019572, 0.0158399, 0.012255" \
          );
        }
      }
      internal_power () {
        related_pin : "TE_B";
        rise_power (energy_7x7_0) {
          values ( \
            "0.0354446, 0.0352085, 0.0352782, 0.0352392, 0.0351761, 0.035811, 0.0357912", \
            "0.0352306, 0.0352166, 0.0351985, 0.0351383, 0.0348736, 0.0349049, 0.0349163", \
            "0.0352769, 0.0352963, 0.0352933, 0.0352751, 0.0351676, 0.0349133, 0.0349211", \
            "0.0355614, 0.0355713, 0.0355857, 0.0355714, 0.0355503, 0.0354736, 0.0352426", \
            "0.0363891, 0.0363555, 0.0363511, 0.036368, 0.0364021, 0.0363002, 0.0362156", \
            "0.038475, 0.0382995, 0.0382648, 0.0382396, 0.0382509, 0.0382858, 0.038182", \
            "0.0431905, 0.0427299, 0.0426292, 0.0425444, 0.0424849, 0.0424574, 0.0424904" \
          );
        }
        fall_power (energy_7x7_0) {
          values ( \
            "0.0278426, 0.0277657, 0.0277435, 0.0277212, 0.0276961, 0.0284313, 0.0284093", \
            "0.0275471, 0.0275508, 0.0275429, 0.0274863, 0.0273607, 0.0273329, 0.0274345", \
            "0.0275891, 0.0276058, 0.0276032, 0.0275693, 0.0274993, 0.027398, 0.0274262", \
            "0.0278747, 0.0278947, 0.0278923, 0.0278984, 0.0279001, 0.0278736, 0.0278185", \
            "0.0286462, 0.0286606, 0.0286628, 0.0286655, 0.0286942, 0.0286766, 0.0285493", \
            "0.0304807, 0.0304999, 0.0305033, 0.0305027, 0.030519, 0.0305217, 0.0304976", \
            "0.0345797, 0.0346108, 0.0346306, 0.0346414, 0.0346396, 0.0346459, 0.034649" \
          );
        }
      }
    }
  }
  cell (otr_mux2_2) {
    area : 19.9584;
    cell_leakage_power : 292.699;
    leakage_power () {
      when : "!A0&!A1&!S";
      value : 300.573;
    }
    leakage_power () {
      when : "!A0&!A1&S";
      value : 334.997;
    }
    leakage_power () {
      when : "!A0&A1&!S";
      value : 298.239;
    }
    leakage_power () {
      when : "!A0&A1&S";
      value : 287.567;
    }
    leakage_power () {
      when : "A0&!A1&!S";
      value : 253.142;
    }
    leakage_power () {
      when : "A0&!A1&S";
      value : 332.662;
    }
    leakage_power () {
      when : "A0&A1&!S";
      value : 249.992;
    }
    leakage_power () {
      when : "A0&A1&S";
      value : 284.417;
    }
    pin (A0) {
      direction : input;
      capacitance : 0.0028155;
      rise_capacitance : 0.002814;
      fall_capacitance : 0.0028155;
      max_transition : 2.5074;
    }
    pin (A1) {
      direction : input;
      capacitance : 0.00280061;
      rise_capacitance : 0.00279927;
      fall_capacitance : 0.00280061;
      max_transition : 2.5074;
    }
    pin (S) {
      direction : input;
      capacitance : 0.00628204;
      rise_capacitance : 0.00628204;
      fall_capacitance : 0.00627172;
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
            "0.0847596, 0.121364, 0.141514, 0.172511, 0.222838, 0.304971, 0.442278", \
            "0.115316, 0.152354, 0.172125, 0.202668, 0.252101, 0.334545, 0.471667", \
            "0.145129, 0.182298, 0.201932, 0.232654, 0.282095, 0.364335, 0.501303", \
            "0.19008, 0.231128, 0.251351, 0.28257, 0.332506, 0.413713, 0.550081", \
            "0.250546, 0.298979, 0.320384, 0.352671, 0.403351, 0.485355, 0.620281", \
            "0.328069, 0.387834, 0.412555, 0.447593, 0.499857, 0.583113, 0.717629", \
            "0.423623, 0.497636, 0.529007, 0.570781, 0.627996, 0.713216, 0.85028" \
          );
        }
        rise_transition (delay_7x7_0) {
          values ( \
            "0.023339, 0.05757, 0.08294, 0.123454, 0.192794, 0.311527, 0.509244", \
            "0.02335, 0.057654, 0.083043, 0.122608, 0.192718, 0.310604, 0.510262", \
            "0.025395, 0.058297, 0.082202, 0.12391, 0.192978, 0.311077, 0.510164", \
            "0.033173, 0.063478, 0.085894, 0.125262, 0.194054, 0.311008, 0.510244", \
            "0.045747, 0.074602, 0.09451, 0.13452, 0.20023, 0.31449, 0.5111", \
            "0.06483, 0.09554, 0.113, 0.15115, 0.21071, 0.32147, 0.51463", \
            "0.09417, 0.13011, 0.1476, 0.18576, 0.23731, 0.33925, 0.52494" \
          );
        }
        cell_fall (delay_7x7_0) {
          values ( \
            "0.130117, 0.174364, 0.195587, 0.227377, 0.27605, 0.352321, 0.476282", \
            "0.157034, 0.201607, 0.222879, 0.254328, 0.301873, 0.378207, 0.501485", \
            "0.185898, 0.23045, 0.251836, 0.283459, 0.331515, 0.406778, 0.530475", \
            "0.238798, 0.285022, 0.306601, 0.337867, 0.386136, 0.461772, 0.58456", \
            "0.312376, 0.364438, 0.387547, 0.420101, 0.469869, 0.547309, 0.670058", \
            "0.410194, 0.471408, 0.497349, 0.532235, 0.584092, 0.663082, 0.788499", \
            "0.542433, 0.615412, 0.646725, 0.687037, 0.74418, 0.826119, 0.954067" \
          );
        }
        fall_transition (delay_7x7_0) {
          values ( \
            "0.033907, 0.066913, 0.08744, 0.123835, 0.180157, 0.276946, 0.442288", \
            "0.03393, 0.06695, 0.087369, 0.123986, 0.180259, 0.276759, 0.441489", \
            "0.033992, 0.067151, 0.087472, 0.124135, 0.180358, 0.277298, 0.442069", \
            "0.039915, 0.070394, 0.090125, 0.122696, 0.181729, 0.277752, 0.441641", \
            "0.05324, 0.08209, 0.10011, 0.13146, 0.18923, 0.28322, 0.44517", \
            "0.07305, 0.10245, 0.1186, 0.14681, 0.20374, 0.29353, 0.45224", \
            "0.10244, 0.1347, 0.15109, 0.18676, 0.2304, 0.31362, 0.46589" \
          );
        }
      }
      timing () {
        related_pin : "A1";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_7x7_0) {
          values ( \
            "0.0844656, 0.121002, 0.141284, 0.172315, 0.222553, 0.304609, 0.441901", \
            "0.115055, 0.152009, 0.171833, 0.202291, 0.25188, 0.334089, 0.471126", \
            "0.144913, 0.182041, 0.201648, 0.232321, 0.281761, 0.363963, 0.501034", \
            "0.189873, 0.230896, 0.251111, 0.282322, 0.332258, 0.413452, 0.54977", \
            "0.250332, 0.298751, 0.32015, 0.352185, 0.402931, 0.485074, 0.619916", \
            "0.327845, 0.387599, 0.41231, 0.44691, 0.499152, 0.582408, 0.716849", \
            "0.423371, 0.49737, 0.528732, 0.569856, 0.627014, 0.712224, 0.84921" \
          );
        }
        rise_transition (delay_7x7_0) {
          values ( \
            "0.023202, 0.057468, 0.082775, 0.123403, 0.192818, 0.311372, 0.509825", \
            "0.023234, 0.057546, 0.083033, 0.123517, 0.193011, 0.31103, 0.51014", \
            "0.025357, 0.058259, 0.08216, 0.123833, 0.193051, 0.311198, 0.510067", \
            "0.033158, 0.063434, 0.08586, 0.12523, 0.194027, 0.310969, 0.510283", \
            "0.045719, 0.074573, 0.09448, 0.13449, 0.19975, 0.31459, 0.51107", \
            "0.06483, 0.09555, 0.11299, 0.15105, 0.21064, 0.32155, 0.51472", \
            "0.09415, 0.1301, 0.14758, 0.18563, 0.23707, 0.33916, 0.52487" \
          );
        }
        cell_fall (delay_7x7_0) {
          values ( \
            "0.129956, 0.174237, 0.195459, 0.227343, 0.275987, 0.352237, 0.475972", \
            "0.156881, 0.201477, 0.222756, 0.254319, 0.301845, 0.378175, 0.50143", \
            "0.185695, 0.230267, 0.251657, 0.283434, 0.331492, 0.406663, 0.530595", \
            "0.238499, 0.284732, 0.306317, 0.337736, 0.386059, 0.461702, 0.584549", \
            "0.31194, 0.364011, 0.387124, 0.419675, 0.469755, 0.547124, 0.669947", \
            "0.409591, 0.470821, 0.496759, 0.531811, 0.583937, 0.662899, 0.788326", \
            "0.541626, 0.614611, 0.645922, 0.686824, 0.743963, 0.825894, 0.953827" \
          );
        }
        fall_transition (delay_7x7_0) {
          values ( \
            "0.033933, 0.06682, 0.087269, 0.12394, 0.180177, 0.276874, 0.441574", \
            "0.033945, 0.066978, 0.087384, 0.12399, 0.180226, 0.276923, 0.441645", \
            "0.03401, 0.06717, 0.087481, 0.124168, 0.180389, 0.276768, 0.442366", \
            "0.039922, 0.070424, 0.090133, 0.12608, 0.181678, 0.277802, 0.442227", \
            "0.05327, 0.08215, 0.10017, 0.13148, 0.18921, 0.2831, 0.44513", \
            "0.07306, 0.10251, 0.11861, 0.1542, 0.20374, 0.29323, 0.45225", \
            "0.10246, 0.13472, 0.15119, 0.18671, 0.23037, 0.31358, 0.46581" \
          );
        }
      }
      timing () {
        related_pin : "S";
        timing_sense : non_unate;
        timing_type : combinational;
        cell_rise (delay_7x7_0) {
          values ( \
            "0.120393, 0.15737, 0.177215, 0.208154, 0.258235, 0.34053, 0.477752", \
            "0.151943, 0.189117, 0.208796, 0.239126, 0.288883, 0.371468, 0.508539", \
            "0.174268, 0.211783, 0.231678, 0.262297, 0.31155, 0.39328, 0.530908", \
            "0.205145, 0.242633, 0.262628, 0.293348, 0.34266, 0.423915, 0.560714", \
            "0.245506, 0.290509, 0.31204, 0.344098, 0.394961, 0.477429, 0.613809", \
            "0.322271, 0.378423, 0.402651, 0.436512, 0.488529, 0.57124, 0.707148", \
            "0.424079, 0.492949, 0.522477, 0.561203, 0.616063, 0.700865, 0.836584" \
          );
        }
        rise_transition (delay_7x7_0) {
          values ( \
            "0.02332, 0.057579, 0.081535, 0.122524, 0.19255, 0.310969, 0.508974", \
            "0.023406, 0.057647, 0.08178, 0.122669, 0.192636, 0.311154, 0.51026", \
            "0.023532, 0.057588, 0.081773, 0.122668, 0.192633, 0.311275, 0.509323", \
            "0.023675, 0.057724, 0.081698, 0.122428, 0.192184, 0.311109, 0.510368", \
            "0.02446, 0.070971, 0.09239, 0.1303, 0.19767, 0.31381, 0.51086", \
            "0.05604, 0.08809, 0.1076, 0.14236, 0.2056, 0.31914, 0.51327", \
            "0.08037, 0.11695, 0.13533, 0.1665, 0.2241, 0.332, 0.52132" \
          );
        }
        cell_fall (delay_7x7_0) {
          values ( \
            "0.163428, 0.208075, 0.229551, 0.260759, 0.308559, 0.384242, 0.508261", \
            "0.195742, 0.240303, 0.261499, 0.292379, 0.340165, 0.415857, 0.539773", \
            "0.219431, 0.264279, 0.285588, 0.316374, 0.363993, 0.439069, 0.563471", \
            "0.254171, 0.298876, 0.320336, 0.351166, 0.398184, 0.47362, 0.59638", \
            "0.304014, 0.348881, 0.370496, 0.402018, 0.449516, 0.523852, 0.646864", \
            "0.375419, 0.433971, 0.459626, 0.494748, 0.545822, 0.624529, 0.750561", \
            "0.496682, 0.565332, 0.595375, 0.634729, 0.68945, 0.770249, 0.898132" \
          );
        }
        fall_transition (delay_7x7_0) {
          values ( \
            "0.033949, 0.066822, 0.087344, 0.120767, 0.178239, 0.275424, 0.44136", \
            "0.033942, 0.066966, 0.087381, 0.121171, 0.178239, 0.275498, 0.441953", \
            "0.033993, 0.06705, 0.087371, 0.120985, 0.178355, 0.275588, 0.441297", \
            "0.033844, 0.066831, 0.087428, 0.121056, 0.178576, 0.276268, 0.442037", \
            "0.03414, 0.0673, 0.08768, 0.12137, 0.17767, 0.2746, 0.44455", \
            "0.06305, 0.0949, 0.11312, 0.14353, 0.1966, 0.28903, 0.44991", \
            "0.08723, 0.12107, 0.13898, 0.16716, 0.21701, 0.30499, 0.46263" \
          );
        }
      }
      internal_power () {
        related_pin : "A0";
        rise_power (energy_7x7_0) {
          values ( \
            "0.00966173, 0.010219, 0.0098768, 0.010185, 0.0102725, 0.0113365, 0.0111474", \
            "0.00949524, 0.0100564, 0.00953286, 0.010902, 0.0110899, 0.0100337, 0.0109517", \
            "0.00954338, 0.00983569, 0.0100657, 0.00974554, 0.00989928, 0.0100037, 0.00995979", \
            "0.00992168, 0.00998808, 0.0100505, 0.0105012, 0.0107015, 0.0107309, 0.0107162", \
            "0.0110062, 0.0105742, 0.0106378, 0.0103346, 0.0109071, 0.0107104, 0.0106532", \
            "0.0135498, 0.0123169, 0.0122459, 0.0117619, 0.0122041, 0.013109, 0.012747", \
            "0.0189853, 0.0164773, 0.0162035, 0.0156814, 0.0157485, 0.0165393, 0.0168866" \
          );
        }
        fall_power (energy_7x7_0) {
          values ( \
            "0.0157104, 0.0159753, 0.0161898, 0.0157628, 0.0160233, 0.0159325, 0.0161196", \
            "0.0154795, 0.0157269, 0.0159157, 0.0154558, 0.0154921, 0.0155969, 0.0156827", \
            "0.0154962, 0.0156553, 0.0158394, 0.0153819, 0.015494, 0.0155102, 0.0156426", \
            "0.0159723, 0.0158176, 0.0159465, 0.016129, 0.015647, 0.0156902, 0.015765", \
            "0.0172487, 0.01651, 0.0165501, 0.0166603, 0.0162291, 0.0163488, 0.0163949", \
            "0.0199577, 0.0183041, 0.0182047, 0.0181992, 0.0177931, 0.0178596, 0.0178583", \
            "0.0254072, 0.0224546, 0.0221203, 0.0216785, 0.0215066, 0.0214642, 0.0214658" \
          );
        }
      }
      internal_power () {
        related_pin : "A1";
        rise_power (energy_7x7_0) {
          values ( \
            "0.0093455, 0.00988254, 0.0098377, 0.0101853, 0.0102474, 0.010335, 0.0101147", \
            "0.00918287, 0.00972501, 0.00951907, 0.0098303, 0.00994254, 0.0106497, 0.0099191", \
            "0.00923214, 0.00950357, 0.00972787, 0.0097278, 0.00988131, 0.00998818, 0.00991548", \
            "0.00961148, 0.00965663, 0.00971308, 0.0101584, 0.0103563, 0.0103806, 0.0103656", \
            "0.010696, 0.0102425, 0.0103004, 0.0103196, 0.010888, 0.0107248, 0.0107337", \
            "0.0132374, 0.0119857, 0.0119089, 0.011746, 0.0121934, 0.0130754, 0.0128071", \
            "0.0186685, 0.0161457, 0.0158668, 0.0156633, 0.0157305, 0.0165178, 0.0168627" \
          );
        }
        fall_power (energy_7x7_0) {
          values ( \
            "0.015678, 0.0159412, 0.0161569, 0.0161666, 0.016415, 0.0163351, 0.0164937", \
            "0.0154526, 0.0156968, 0.0158851, 0.0158596, 0.0158902, 0.0159883, 0.0160726", \
            "0.0154705, 0.0156262, 0.0158088, 0.0157855, 0.0158908, 0.0158996, 0.0160378", \
            "0.0159479, 0.0157901, 0.0159183, 0.0159196, 0.0160512, 0.0160879, 0.016159", \
            "0.017226, 0.0164836, 0.0165232, 0.0166332, 0.0166348, 0.016742, 0.0167901", \
            "0.0199363, 0.0182791, 0.0181793, 0.0181755, 0.0182045, 0.0182597, 0.0182464", \
            "0.025388, 0.0224312, 0.0220967, 0.0220876, 0.0219198, 0.0218731, 0.0218657" \
          );
        }
      }
      internal_power () {
        related_pin : "S";
        rise_power (energy_7x7_0) {
          values ( \
            "0.0188372, 0.0193516, 0.0196507, 0.0202327, 0.0206748, 0.0203067, 0.0206325", \
            "0.0186754, 0.0192217, 0.019524, 0.0201748, 0.020114, 0.0201744, 0.0201115", \
            "0.0187332, 0.019382, 0.0198041, 0.0203862, 0.0203009, 0.0202991, 0.0203454", \
            "0.0189822, 0.0195464, 0.0198636, 0.0203463, 0.020292, 0.0202567, 0.0201687", \
            "0.0196971, 0.011553, 0.0116942, 0.0121599, 0.0127615, 0.0127609, 0.0126032", \
            "0.0154611, 0.0146108, 0.0146078, 0.0147766, 0.0153675, 0.0161462, 0.0159157", \
            "0.0238389, 0.0219268, 0.0217588, 0.0217214, 0.0219645, 0.0230081, 0.0226066" \
          );
        }
        fall_power (energy_7x7_0) {
          values ( \
            "0.0154344, 0.0156962, 0.015887, 0.0160949, 0.0158603, 0.0163069, 0.015984", \
            "0.0150976, 0.0153357, 0.0155419, 0.015654, 0.01592, 0.0159724, 0.0159687", \
            "0.0150987, 0.0153604, 0.0155203, 0.0156986, 0.0158963, 0.0159313, 0.0159852", \
            "0.0153004, 0.0155856, 0.0157834, 0.0159913, 0.0160805, 0.0161996, 0.0162891", \
            "0.0159887, 0.0162503, 0.0164602, 0.0166636, 0.0167855, 0.0168658, 0.0244904", \
            "0.0281201, 0.0269831, 0.0269597, 0.0270215, 0.0271518, 0.0272655, 0.0273191", \
            "0.0365833, 0.0343901, 0.034187, 0.0340928, 0.0340956, 0.0341577, 0.034205" \
          );
        }
      }
    }
  }
}
