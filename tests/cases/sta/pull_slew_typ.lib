/* otr_einvn_4 at typ_1p20V_25C as char/char.tcl wrote it in lib/otr_typ_1p20V_25C.lib of commit 24c3ad8, cut to this cell. Its disable arcs carry the slew of a 10 kOhm test pull. */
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
}
