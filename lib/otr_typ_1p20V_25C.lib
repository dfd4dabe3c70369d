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
      capacitance : 0.016414;
      rise_capacitance : 0.0163943;
      fall_capacitance : 0.016414;
      max_transition : 2.5074;
    }
    pin (TE_B) {
      direction : input;
      capacitance : 0.0107611;
      rise_capacitance : 0.0103568;
      fall_capacitance : 0.0107611;
      max_transition : 2.5074;
    }
    pin (Z) {
      direction : output;
      function : "!A";
      three_state : "TE_B";
      capacitance : 0.0154048;
      max_capacitance : 0.3;
      min_capacitance : 0.001;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_7x7_0) {
          values ( \
            "0.0269478, 0.0589735, 0.0800586, 0.114491, 0.171592, 0.266337, 0.42398", \
            "0.0467052, 0.0853491, 0.106191, 0.140571, 0.1977, 0.292407, 0.450702", \
            "0.0570841, 0.10837, 0.133589, 0.168408, 0.225369, 0.319973, 0.477566", \
            "0.0710058, 0.139441, 0.173721, 0.220036, 0.282362, 0.376555, 0.533599", \
            "0.0891095, 0.179898, 0.226398, 0.290064, 0.37605, 0.489879, 0.648221", \
            "0.11142, 0.232019, 0.294092, 0.380046, 0.498279, 0.656356, 0.864376", \
            "0.137259, 0.297591, 0.380381, 0.495254, 0.65418, 0.870464, 1.15981" \
          );
        }
        rise_transition (delay_7x7_0) {
          values ( \
            "0.019281, 0.060365, 0.088874, 0.135931, 0.214653, 0.346008, 0.564614", \
            "0.034661, 0.066265, 0.091091, 0.135927, 0.214726, 0.345884, 0.56459", \
            "0.046391, 0.084267, 0.104741, 0.143504, 0.215904, 0.346056, 0.56481", \
            "0.065049, 0.114937, 0.140219, 0.175329, 0.236443, 0.352363, 0.564715", \
            "0.095284, 0.161623, 0.195578, 0.241989, 0.305999, 0.40327, 0.58764", \
            "0.14549, 0.23338, 0.27876, 0.34186, 0.42807, 0.54397, 0.70653", \
            "0.23212, 0.34882, 0.40933, 0.4933, 0.60997, 0.76822, 0.97925" \
          );
        }
        cell_fall (delay_7x7_0) {
          values ( \
            "0.0210467, 0.0409133, 0.0540763, 0.0759265, 0.112388, 0.172928, 0.273537", \
            "0.0407581, 0.0710426, 0.0853085, 0.107109, 0.143379, 0.203165, 0.30193", \
            "0.0511077, 0.0924153, 0.11204, 0.138056, 0.174595, 0.234728, 0.334225", \
            "0.0648918, 0.122065, 0.149675, 0.186244, 0.234399, 0.297807, 0.397722", \
            "0.0823027, 0.161346, 0.200167, 0.252189, 0.320928, 0.409887, 0.524601", \
            "0.10275, 0.211708, 0.265739, 0.338782, 0.436632, 0.564431, 0.728738", \
            "0.124182, 0.273306, 0.348177, 0.449886, 0.5871, 0.768496, 1.00477" \
          );
        }
        fall_transition (delay_7x7_0) {
          values ( \
            "0.011179, 0.03681, 0.054571, 0.083828, 0.132532, 0.213358, 0.347781", \
            "0.026521, 0.045824, 0.059403, 0.085262, 0.132178, 0.213287, 0.347665", \
            "0.038117, 0.0636, 0.076353, 0.096732, 0.137439, 0.213616, 0.347758", \
            "0.056908, 0.092367, 0.109401, 0.132533, 0.165532, 0.228866, 0.350572", \
            "0.087557, 0.137837, 0.161888, 0.193827, 0.236583, 0.29419, 0.39247", \
            "0.1385, 0.21007, 0.24425, 0.28991, 0.35023, 0.42903, 0.53374", \
            "0.22592, 0.32719, 0.37611, 0.44125, 0.52768, 0.64025, 0.78578" \
          );
        }
      }
      timing () {
        related_pin : "TE_B";
        timing_sense : negative_unate;
        timing_type : three_state_enable;
        cell_rise (delay_7x7_0) {
          values ( \
            "0.0316241, 0.0601298, 0.0803166, 0.114006, 0.170661, 0.265121, 0.422539", \
            "0.0570211, 0.0895939, 0.109761, 0.143369, 0.199769, 0.294131, 0.451765", \
            "0.0702991, 0.112253, 0.135234, 0.169503, 0.2261, 0.320376, 0.477805", \
            "0.083192, 0.143218, 0.173532, 0.21616, 0.277712, 0.372454, 0.529953", \
            "0.0838406, 0.17685, 0.221236, 0.280444, 0.361239, 0.47254, 0.633706", \
            "0.0415923, 0.191521, 0.261498, 0.351252, 0.468199, 0.620008, 0.821983", \
            "-0.117897, 0.130821, 0.243486, 0.387553, 0.568794, 0.795782, 1.08047" \
          );
        }
        rise_transition (delay_7x7_0) {
          values ( \
            "0.018515, 0.05914, 0.087867, 0.135245, 0.214329, 0.34575, 0.564801", \
            "0.025746, 0.061767, 0.088843, 0.135134, 0.214292, 0.345928, 0.564539", \
            "0.035341, 0.072612, 0.096727, 0.139542, 0.215064, 0.345886, 0.564833", \
            "0.053934, 0.097633, 0.122852, 0.161269, 0.228854, 0.35055, 0.564835", \
            "0.088336, 0.144625, 0.173808, 0.216665, 0.281741, 0.38751, 0.58233", \
            "0.15077, 0.22905, 0.26642, 0.31864, 0.39241, 0.50272, 0.67301", \
            "0.26525, 0.37857, 0.4303, 0.49958, 0.59365, 0.72197, 0.90893" \
          );
        }
        cell_fall (delay_7x7_0) {
          values ( \
            "0.0826004, 0.106103, 0.120235, 0.142776, 0.179488, 0.240037, 0.340539", \
            "0.115563, 0.139372, 0.153643, 0.176067, 0.212531, 0.272723, 0.373493", \
            "0.14588, 0.170483, 0.184811, 0.207289, 0.243715, 0.303891, 0.40428", \
            "0.189896, 0.217849, 0.23306, 0.256295, 0.293441, 0.354082, 0.454358", \
            "0.248328, 0.282207, 0.299056, 0.323678, 0.361784, 0.423252, 0.52467", \
            "0.322947, 0.366218, 0.386171, 0.41373, 0.453951, 0.516226, 0.618174", \
            "0.416593, 0.473952, 0.499202, 0.532351, 0.577609, 0.643355, 0.746399" \
          );
        }
        fall_transition (delay_7x7_0) {
          values ( \
            "0.019205, 0.042995, 0.059424, 0.086973, 0.133923, 0.213765, 0.34778", \
            "0.019301, 0.043106, 0.059436, 0.087023, 0.133901, 0.213788, 0.347813", \
            "0.02111, 0.043878, 0.06008, 0.087411, 0.134239, 0.213716, 0.347752", \
            "0.026573, 0.048471, 0.063838, 0.090165, 0.135928, 0.21469, 0.348029", \
            "0.036154, 0.057092, 0.071514, 0.09625, 0.14046, 0.21712, 0.34946", \
            "0.05129, 0.07198, 0.08532, 0.10804, 0.14912, 0.22326, 0.35269", \
            "0.07533, 0.09627, 0.10934, 0.13111, 0.16874, 0.23675, 0.36086" \
          );
        }
      }
      timing () {
        related_pin : "TE_B";
        timing_sense : positive_unate;
        timing_type : three_state_disable;
        cell_rise (delay_7x7_0) {
          values ( \
            "0.0702947, 0.0961538, 0.113291, 0.141107, 0.186073, 0.261548, 0.387451", \
            "0.0997414, 0.124663, 0.141063, 0.167354, 0.211875, 0.287346, 0.414317", \
            "0.117441, 0.144137, 0.160542, 0.187093, 0.231296, 0.305703, 0.432576", \
            "0.143722, 0.171085, 0.188506, 0.214903, 0.257917, 0.330854, 0.45459", \
            "0.182445, 0.205814, 0.222677, 0.250736, 0.294693, 0.366185, 0.48404", \
            "0.230934, 0.253489, 0.268309, 0.293424, 0.33762, 0.409717, 0.52814", \
            "0.285172, 0.309047, 0.323883, 0.347408, 0.386965, 0.45703, 0.575188" \
          );
        }
        rise_transition (delay_7x7_0) {
          values ( \
            "0.180577, 0.491781, 0.70824, 1.0662, 1.66562, 2.66441, 4.32879", \
            "0.182257, 0.494597, 0.711478, 1.06983, 1.66937, 2.66814, 4.33229", \
            "0.183018, 0.494905, 0.711892, 1.07032, 1.66999, 2.66892, 4.33321", \
            "0.185728, 0.494616, 0.711999, 1.07066, 1.67044, 2.66949, 4.33385", \
            "0.193218, 0.494752, 0.71081, 1.06972, 1.67025, 2.66988, 4.33434", \
            "0.20478, 0.50131, 0.71186, 1.0686, 1.66895, 2.66894, 4.33434", \
            "0.22367, 0.51149, 0.72244, 1.07395, 1.66756, 2.66771, 4.33312" \
          );
        }
        cell_fall (delay_7x7_0) {
          values ( \
            "0.0373227, 0.0601157, 0.0768223, 0.104594, 0.150571, 0.226769, 0.353324", \
            "0.0182348, 0.0455244, 0.062943, 0.0890375, 0.133204, 0.208799, 0.335424", \
            "0.00434141, 0.0315339, 0.0484391, 0.0753381, 0.118823, 0.194602, 0.319808", \
            "-0.0232359, 0.00722028, 0.0254311, 0.0529545, 0.096225, 0.166052, 0.292861", \
            "-0.080537, -0.0451542, -0.0239059, 0.00771314, 0.0552137, 0.127304, 0.241606", \
            "-0.198187, -0.157256, -0.132165, -0.0943911, -0.0381902, 0.045004, 0.168272", \
            "-0.43673, -0.390437, -0.36132, -0.316802, -0.249618, -0.150098, -0.00388425" \
          );
        }
        fall_transition (delay_7x7_0) {
          values ( \
            "0.188471, 0.502275, 0.719504, 1.07817, 1.67818, 2.6775, 4.3423", \
            "0.187616, 0.501722, 0.719602, 1.07815, 1.67809, 2.6773, 4.34181", \
            "0.196117, 0.503813, 0.72207, 1.07863, 1.67887, 2.67792, 4.343", \
            "0.203881, 0.511438, 0.72558, 1.08489, 1.68126, 2.67863, 4.3434", \
            "0.235309, 0.539147, 0.744173, 1.09222, 1.68962, 2.68506, 4.34376", \
            "0.35398, 0.60929, 0.80359, 1.13944, 1.71139, 2.69651, 4.35364", \
            "0.61354, 0.84064, 1.00272, 1.2923, 1.82398, 2.75961, 4.3793" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_7x7_0) {
          values ( \
            "0.0188918, 0.0203766, 0.0207858, 0.0210801, 0.021292, 0.0217853, 0.0215002", \
            "0.018841, 0.0191778, 0.0194568, 0.019811, 0.0201112, 0.0203908, 0.0208509", \
            "0.0196544, 0.0194297, 0.0194637, 0.0196228, 0.0199059, 0.0200824, 0.0203385", \
            "0.0217426, 0.0207672, 0.0205142, 0.0202664, 0.0201386, 0.0201363, 0.0200852", \
            "0.0265922, 0.0244656, 0.0237332, 0.0229886, 0.0222456, 0.0215161, 0.020991", \
            "0.037179, 0.0333661, 0.0318746, 0.0301959, 0.0283964, 0.0266373, 0.0247753", \
            "0.0593959, 0.053439, 0.0507781, 0.0475963, 0.0439884, 0.0401304, 0.0362441" \
          );
        }
        fall_power (energy_7x7_0) {
          values ( \
            "-0.00319046, -0.00164307, -0.00129178, -0.00101773, -0.000800514, -0.00103269, -0.000560631", \
            "-0.00352977, -0.00286605, -0.00246051, -0.00198884, -0.00153837, -0.00123137, -0.00085783", \
            "-0.00279587, -0.00280674, -0.0026216, -0.00229158, -0.00192134, -0.00149457, -0.0010983", \
            "-0.000750671, -0.00165413, -0.00183384, -0.00190161, -0.00179972, -0.00154724, -0.00125189", \
            "0.00411529, 0.00195406, 0.00123056, 0.000504745, -9.9779e-05, -0.000502181, -0.000648971", \
            "0.0147596, 0.0109118, 0.00935142, 0.00760935, 0.00580049, 0.00409243, 0.00266345", \
            "0.0370395, 0.0312005, 0.0284846, 0.0251461, 0.0213338, 0.0173339, 0.0134223" \
          );
        }
      }
      internal_power () {
        related_pin : "TE_B";
        rise_power (energy_7x7_0) {
          values ( \
            "0.0368367, 0.0366153, 0.036695, 0.0366659, 0.036604, 0.0372425, 0.0372154", \
            "0.0366186, 0.0366026, 0.0365834, 0.0365051, 0.0362488, 0.0362296, 0.0363117", \
            "0.0366651, 0.0366801, 0.0366741, 0.0366526, 0.0365043, 0.0363484, 0.0363189", \
            "0.0369486, 0.0369572, 0.036976, 0.0369549, 0.0369242, 0.0368175, 0.0366872", \
            "0.0377699, 0.0377406, 0.037737, 0.0377515, 0.0377952, 0.0376657, 0.0375942", \
            "0.0398349, 0.0396791, 0.0396469, 0.0396279, 0.0396308, 0.0396681, 0.0395677", \
            "0.0445302, 0.0441038, 0.0440084, 0.0439267, 0.0438696, 0.0438408, 0.0438797" \
          );
        }
        fall_power (energy_7x7_0) {
          values ( \
            "0.0280321, 0.0279473, 0.0279124, 0.0278823, 0.0278311, 0.0285984, 0.0286227", \
            "0.0277386, 0.0277412, 0.0277334, 0.0276775, 0.0275605, 0.0275216, 0.0276189", \
            "0.0277813, 0.0277957, 0.027793, 0.0277592, 0.0276876, 0.0275937, 0.0276153", \
            "0.0280659, 0.028085, 0.0280823, 0.0280885, 0.0280901, 0.0280644, 0.0280102", \
            "0.0288374, 0.0288508, 0.028853, 0.0288555, 0.0288848, 0.028867, 0.0287396", \
            "0.030672, 0.0306902, 0.0306935, 0.0306929, 0.0307092, 0.030712, 0.0306882", \
            "0.0347733, 0.0348034, 0.034822, 0.0348327, 0.0348301, 0.0348365, 0.0348399" \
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
      max_capacitance : 0.3;
      min_capacitance : 0.001;
      timing () {
        related_pin : "A0";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_7x7_0) {
          values ( \
            "0.10814, 0.149037, 0.169966, 0.202109, 0.253051, 0.335723, 0.472562", \
            "0.138067, 0.179432, 0.200222, 0.2317, 0.282097, 0.364509, 0.502087", \
            "0.169053, 0.210345, 0.231136, 0.262767, 0.313147, 0.395084, 0.532108", \
            "0.223282, 0.267452, 0.288505, 0.320275, 0.370727, 0.451936, 0.589002", \
            "0.300259, 0.351901, 0.3745, 0.407292, 0.458946, 0.541576, 0.676223", \
            "0.407042, 0.469819, 0.495897, 0.531018, 0.583367, 0.667334, 0.802537", \
            "0.557714, 0.634196, 0.666694, 0.708085, 0.764288, 0.84902, 0.987094" \
          );
        }
        rise_transition (delay_7x7_0) {
          values ( \
            "0.028959, 0.063432, 0.08696, 0.127012, 0.195894, 0.313497, 0.512222", \
            "0.028951, 0.063562, 0.087, 0.127117, 0.196341, 0.313625, 0.51221", \
            "0.029248, 0.063644, 0.087194, 0.127207, 0.196225, 0.3136, 0.511857", \
            "0.036553, 0.067751, 0.089937, 0.129006, 0.196974, 0.31454, 0.511848", \
            "0.04978, 0.07986, 0.09963, 0.13624, 0.20199, 0.31689, 0.51336", \
            "0.06937, 0.10153, 0.11908, 0.15151, 0.21243, 0.32375, 0.51608", \
            "0.09888, 0.13574, 0.15396, 0.18228, 0.23534, 0.33844, 0.52722" \
          );
        }
        cell_fall (delay_7x7_0) {
          values ( \
            "0.109596, 0.153328, 0.174585, 0.205664, 0.253288, 0.328684, 0.452353", \
            "0.137178, 0.181215, 0.202504, 0.233273, 0.279841, 0.355507, 0.479245", \
            "0.165632, 0.209449, 0.230844, 0.261776, 0.308774, 0.383196, 0.506151", \
            "0.211824, 0.258381, 0.280435, 0.311816, 0.359297, 0.433685, 0.556544", \
            "0.271998, 0.325329, 0.349174, 0.38215, 0.431333, 0.508029, 0.629866", \
            "0.345165, 0.409245, 0.436658, 0.472771, 0.523839, 0.601937, 0.72652", \
            "0.428784, 0.507309, 0.540879, 0.583504, 0.639863, 0.720939, 0.848019" \
          );
        }
        fall_transition (delay_7x7_0) {
          values ( \
            "0.029213, 0.065365, 0.085276, 0.118627, 0.175461, 0.272985, 0.438497", \
            "0.02924, 0.065444, 0.085462, 0.11849, 0.175588, 0.273079, 0.438671", \
            "0.029739, 0.065984, 0.085626, 0.118851, 0.175381, 0.272311, 0.438669", \
            "0.037091, 0.071451, 0.089922, 0.1221, 0.176885, 0.273921, 0.439503", \
            "0.050126, 0.08497, 0.10177, 0.13169, 0.18555, 0.27957, 0.44177", \
            "0.0698, 0.10775, 0.1227, 0.1493, 0.19896, 0.28883, 0.44965", \
            "0.09969, 0.14327, 0.15857, 0.18299, 0.22637, 0.30936, 0.4624" \
          );
        }
      }
      timing () {
        related_pin : "A1";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_7x7_0) {
          values ( \
            "0.107697, 0.148513, 0.169483, 0.201527, 0.252324, 0.335122, 0.472177", \
            "0.137661, 0.17894, 0.199708, 0.231164, 0.281553, 0.363947, 0.501581", \
            "0.168755, 0.209971, 0.230735, 0.262358, 0.312748, 0.394546, 0.531424", \
            "0.22301, 0.267147, 0.288195, 0.319949, 0.370394, 0.451635, 0.588627", \
            "0.299986, 0.351608, 0.374195, 0.406982, 0.458625, 0.541242, 0.675883", \
            "0.406756, 0.469502, 0.495584, 0.530694, 0.583037, 0.667005, 0.802225", \
            "0.557389, 0.633857, 0.666346, 0.707729, 0.763928, 0.848642, 0.98672" \
          );
        }
        rise_transition (delay_7x7_0) {
          values ( \
            "0.028831, 0.06331, 0.086738, 0.12699, 0.196222, 0.313927, 0.511707", \
            "0.028856, 0.063448, 0.086922, 0.127, 0.196274, 0.313502, 0.511912", \
            "0.029176, 0.063564, 0.087105, 0.127124, 0.196105, 0.314066, 0.512179", \
            "0.03652, 0.067732, 0.089921, 0.128986, 0.19696, 0.314477, 0.511378", \
            "0.04976, 0.07984, 0.09956, 0.13621, 0.20199, 0.31678, 0.51335", \
            "0.06934, 0.10151, 0.11901, 0.15149, 0.2124, 0.32377, 0.51609", \
            "0.09887, 0.13568, 0.1539, 0.18223, 0.23536, 0.33851, 0.5272" \
          );
        }
        cell_fall (delay_7x7_0) {
          values ( \
            "0.109499, 0.153293, 0.174546, 0.205622, 0.253158, 0.328513, 0.452339", \
            "0.137082, 0.1812, 0.20249, 0.233258, 0.279787, 0.355502, 0.479218", \
            "0.165492, 0.209415, 0.230812, 0.261713, 0.30874, 0.38313, 0.506089", \
            "0.211624, 0.258312, 0.280365, 0.311739, 0.359135, 0.433615, 0.556568", \
            "0.271719, 0.325228, 0.349068, 0.382041, 0.431227, 0.507729, 0.629704", \
            "0.344773, 0.409089, 0.436505, 0.472607, 0.52367, 0.60175, 0.726189", \
            "0.428452, 0.507088, 0.540651, 0.583267, 0.63962, 0.720683, 0.847779" \
          );
        }
        fall_transition (delay_7x7_0) {
          values ( \
            "0.029246, 0.06533, 0.085324, 0.118358, 0.175447, 0.272663, 0.439071", \
            "0.029271, 0.06545, 0.085477, 0.118444, 0.175478, 0.273032, 0.437912", \
            "0.029749, 0.065989, 0.085628, 0.118817, 0.175596, 0.272498, 0.438594", \
            "0.037103, 0.071435, 0.089906, 0.122062, 0.177181, 0.273886, 0.439586", \
            "0.050152, 0.08494, 0.10175, 0.13165, 0.18543, 0.27942, 0.44177", \
            "0.06982, 0.10771, 0.12265, 0.14925, 0.19891, 0.28881, 0.44942", \
            "0.11384, 0.14322, 0.15854, 0.18297, 0.22634, 0.30929, 0.46227" \
          );
        }
      }
      timing () {
        related_pin : "S";
        timing_sense : non_unate;
        timing_type : combinational;
        cell_rise (delay_7x7_0) {
          values ( \
            "0.143864, 0.185188, 0.20607, 0.238005, 0.28888, 0.371274, 0.508551", \
            "0.175242, 0.216679, 0.237432, 0.268742, 0.319231, 0.402181, 0.539357", \
            "0.197413, 0.239146, 0.260075, 0.291672, 0.341869, 0.423586, 0.560729", \
            "0.228075, 0.269746, 0.290646, 0.322449, 0.372594, 0.454402, 0.590367", \
            "0.288994, 0.338487, 0.361084, 0.394195, 0.44602, 0.529315, 0.665603", \
            "0.39378, 0.452574, 0.477971, 0.513089, 0.565984, 0.650749, 0.786709", \
            "0.547087, 0.618007, 0.648527, 0.688431, 0.744565, 0.83049, 0.969879" \
          );
        }
        rise_transition (delay_7x7_0) {
          values ( \
            "0.028945, 0.06343, 0.08707, 0.127044, 0.196257, 0.313906, 0.512459", \
            "0.028981, 0.063474, 0.087016, 0.127075, 0.196337, 0.31369, 0.511349", \
            "0.029043, 0.063512, 0.087015, 0.12701, 0.195959, 0.313519, 0.512453", \
            "0.029078, 0.063365, 0.086805, 0.127048, 0.195884, 0.31418, 0.512233", \
            "0.044134, 0.0763, 0.0975, 0.13528, 0.20168, 0.31692, 0.5128", \
            "0.06079, 0.09361, 0.11327, 0.14761, 0.2105, 0.32341, 0.51585", \
            "0.08616, 0.1223, 0.14076, 0.17258, 0.22939, 0.33721, 0.52644" \
          );
        }
        cell_fall (delay_7x7_0) {
          values ( \
            "0.142832, 0.184199, 0.204574, 0.234707, 0.281537, 0.356628, 0.48015", \
            "0.175639, 0.217061, 0.237167, 0.266729, 0.31338, 0.38857, 0.512185", \
            "0.199569, 0.24129, 0.26158, 0.29134, 0.337451, 0.412335, 0.536341", \
            "0.234632, 0.276212, 0.296556, 0.326242, 0.372418, 0.446159, 0.570058", \
            "0.284523, 0.326233, 0.346818, 0.377347, 0.423895, 0.497596, 0.61967", \
            "0.354817, 0.396823, 0.417479, 0.448114, 0.495576, 0.569572, 0.691463", \
            "0.453757, 0.497044, 0.518075, 0.54902, 0.59653, 0.670778, 0.793318" \
          );
        }
        fall_transition (delay_7x7_0) {
          values ( \
            "0.029233, 0.061354, 0.081882, 0.11582, 0.173396, 0.271763, 0.438929", \
            "0.029265, 0.061445, 0.081806, 0.115626, 0.173556, 0.271344, 0.438669", \
            "0.029259, 0.061471, 0.082011, 0.115776, 0.173452, 0.271508, 0.437958", \
            "0.029226, 0.061453, 0.081875, 0.115683, 0.173531, 0.272354, 0.438269", \
            "0.02966, 0.06182, 0.0822, 0.11594, 0.1732, 0.27088, 0.43856", \
            "0.03061, 0.06313, 0.08344, 0.11726, 0.17435, 0.27134, 0.43768", \
            "0.03422, 0.06691, 0.08671, 0.1199, 0.17602, 0.27236, 0.4396" \
          );
        }
      }
      internal_power () {
        related_pin : "A0";
        rise_power (energy_7x7_0) {
          values ( \
            "0.00981785, 0.0101705, 0.010448, 0.0110231, 0.0113447, 0.0114782, 0.0113143", \
            "0.00961135, 0.0099543, 0.0102521, 0.0107141, 0.0112352, 0.0111996, 0.0112134", \
            "0.00962581, 0.00989201, 0.0101505, 0.0106528, 0.0111652, 0.0112198, 0.0111136", \
            "0.0100301, 0.00988774, 0.00999605, 0.0102476, 0.0103642, 0.0102377, 0.0103826", \
            "0.0111576, 0.0105609, 0.0106103, 0.0109148, 0.0113818, 0.0115762, 0.0114885", \
            "0.0136699, 0.0122196, 0.0121168, 0.0121167, 0.0124226, 0.0138812, 0.0129263", \
            "0.0188538, 0.0161226, 0.0158003, 0.0156196, 0.0156292, 0.0161935, 0.0167118" \
          );
        }
        fall_power (energy_7x7_0) {
          values ( \
            "0.015121, 0.015369, 0.0155737, 0.0157308, 0.015947, 0.01588, 0.0160404", \
            "0.0149411, 0.0151154, 0.0152756, 0.0154384, 0.0154613, 0.0155939, 0.015683", \
            "0.0149864, 0.0150447, 0.0152285, 0.0153724, 0.015451, 0.0154934, 0.0156428", \
            "0.0154348, 0.0152059, 0.0153163, 0.015478, 0.0156131, 0.0156787, 0.0157314", \
            "0.0166181, 0.015923, 0.0159303, 0.0160097, 0.0161146, 0.0162057, 0.0162826", \
            "0.0191994, 0.0177786, 0.0176182, 0.0175574, 0.0175827, 0.0176716, 0.0176571", \
            "0.0244806, 0.0220242, 0.021583, 0.0212846, 0.0211136, 0.0210587, 0.0210838" \
          );
        }
      }
      internal_power () {
        related_pin : "A1";
        rise_power (energy_7x7_0) {
          values ( \
            "0.00945422, 0.0097859, 0.0100537, 0.0106102, 0.0112013, 0.0111534, 0.0109557", \
            "0.00925095, 0.00957199, 0.00986866, 0.0103158, 0.0108387, 0.0108472, 0.01082", \
            "0.00926822, 0.00950882, 0.00976201, 0.01026, 0.0108049, 0.0108975, 0.0106543", \
            "0.00967429, 0.00950492, 0.00960774, 0.00985411, 0.00996812, 0.00981964, 0.00995454", \
            "0.010802, 0.010179, 0.0102212, 0.0105207, 0.0109827, 0.011174, 0.0110762", \
            "0.0133119, 0.0118382, 0.0117286, 0.0117219, 0.0120219, 0.0134796, 0.01253", \
            "0.0184909, 0.0157413, 0.0154126, 0.0152253, 0.0152287, 0.0157892, 0.0162993" \
          );
        }
        fall_power (energy_7x7_0) {
          values ( \
            "0.0151041, 0.0158383, 0.0160447, 0.0162042, 0.0164144, 0.0163307, 0.0164844", \
            "0.0149286, 0.0155884, 0.0157515, 0.01591, 0.0159176, 0.0160551, 0.0161355", \
            "0.0149749, 0.0155128, 0.0156895, 0.0158274, 0.0158994, 0.0159353, 0.0160768", \
            "0.0154248, 0.0156793, 0.0157909, 0.0159456, 0.0160755, 0.0161368, 0.0161883", \
            "0.0166096, 0.0163961, 0.016404, 0.0164831, 0.016585, 0.0166554, 0.0167338", \
            "0.0191922, 0.0182509, 0.0180915, 0.0180299, 0.0180582, 0.0181404, 0.0181086", \
            "0.0257378, 0.0224942, 0.0220535, 0.0217574, 0.0215895, 0.0215288, 0.0215441" \
          );
        }
      }
      internal_power () {
        related_pin : "S";
        rise_power (energy_7x7_0) {
          values ( \
            "0.0191102, 0.0194407, 0.0196897, 0.0202062, 0.0212616, 0.0207172, 0.0210285", \
            "0.0189109, 0.0192447, 0.0194858, 0.0200507, 0.0204536, 0.0205489, 0.0205736", \
            "0.0189493, 0.0193267, 0.0196865, 0.0202106, 0.0205817, 0.0205343, 0.0205194", \
            "0.0191845, 0.0194813, 0.0197175, 0.0200984, 0.0202739, 0.0202927, 0.0202708", \
            "0.0120929, 0.0117153, 0.0118072, 0.0122264, 0.0128196, 0.013101, 0.0129241", \
            "0.0158152, 0.0147387, 0.0146958, 0.0147757, 0.0152873, 0.016911, 0.0159617", \
            "0.0240681, 0.021887, 0.0216664, 0.0215615, 0.0216977, 0.0226146, 0.0233904" \
          );
        }
        fall_power (energy_7x7_0) {
          values ( \
            "0.0148634, 0.0152822, 0.0154571, 0.0156554, 0.0153222, 0.0158059, 0.0154161", \
            "0.0145613, 0.0149562, 0.0151549, 0.0152331, 0.0154555, 0.0154998, 0.0154802", \
            "0.0145777, 0.0150036, 0.0151577, 0.0152983, 0.0153886, 0.015526, 0.0155173", \
            "0.0147997, 0.0152364, 0.0154405, 0.0156205, 0.0157288, 0.0157949, 0.015935", \
            "0.0154831, 0.0158897, 0.0161033, 0.0163262, 0.0163529, 0.0164455, 0.016556", \
            "0.0171652, 0.0174894, 0.0176906, 0.0179209, 0.0180275, 0.0181221, 0.0181998", \
            "0.0209954, 0.021185, 0.0213358, 0.0215543, 0.0216474, 0.0218442, 0.0218474" \
          );
        }
      }
    }
  }
}
