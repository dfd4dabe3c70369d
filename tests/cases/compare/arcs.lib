/* Hand cases of the comparison's reader: 2 x 2 tables, index_1 the input
   slew (0.1, 0.3 ns) and index_2 the load (0.01, 0.03 pF) */
library (arcs) {
  time_unit : "1ns";
  voltage_unit : "1V";
  leakage_power_unit : "1pW";
  capacitive_load_unit (1, pf);
  lu_table_template (slew_load) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.1, 0.3");
    index_2 ("0.01, 0.03");
  }
  lu_table_template (load_slew) {
    variable_1 : total_output_net_capacitance;
    variable_2 : input_net_transition;
    index_1 ("0.01, 0.03");
    index_2 ("0.1, 0.3");
  }
  power_lut_template (energy) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.1, 0.3");
    index_2 ("0.01, 0.03");
  }
  cell (grid) {
    cell_leakage_power : 12.5;
    pin (Z) {
      direction : output;
      function : "A";
      timing () {
        related_pin : "A";
        cell_rise (slew_load) {
          values ( \
            "1, 2", \
            "3, 5" \
          );
        }
        cell_fall (load_slew) {
          values ( \
            "1, 3", \
            "2, 5" \
          );
        }
        rise_transition (slew_load) {
          index_1 ("0.2, 0.4");
          values ("1, 2", "3, 5");
        }
      }
    }
  }
  cell (slow_first) {
    pin (Z) {
      direction : output;
      function : "A";
      timing () {
        related_pin : "A";
        timing_type : combinational;
        cell_rise (slew_load) { values ("2, 2", "2, 2"); }
      }
      timing () {
        related_pin : "A";
        timing_type : combinational;
        cell_rise (slew_load) { values ("1, 1", "1, 1"); }
      }
      timing () {
        related_pin : "A";
        timing_type : three_state_enable;
        cell_rise (slew_load) { values ("9, 9", "9, 9"); }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy) { values ("4, 4", "4, 4"); }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy) { values ("3, 3", "3, 3"); }
      }
      internal_power () {
        related_pin : "A";
        when : "B";
        rise_power (energy) { values ("8, 8", "8, 8"); }
      }
      internal_power () {
        related_pin : "B";
        when : "A";
        rise_power (energy) { values ("6, 6", "6, 6"); }
      }
      internal_power () {
        related_pin : "B";
        when : "!A";
        rise_power (energy) { values ("5, 5", "5, 5"); }
      }
    }
  }
  cell (slow_last) {
    pin (Z) {
      direction : output;
      function : "A";
      timing () {
        related_pin : "A";
        timing_type : three_state_enable_rise;
        cell_rise (slew_load) { values ("9, 9", "9, 9"); }
      }
      timing () {
        related_pin : "A";
        timing_type : combinational;
        cell_rise (slew_load) { values ("1, 1", "1, 1"); }
      }
      timing () {
        related_pin : "A";
        timing_type : combinational;
        cell_rise (slew_load) { values ("2, 2", "2, 2"); }
      }
      internal_power () {
        related_pin : "A";
        when : "B";
        rise_power (energy) { values ("8, 8", "8, 8"); }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy) { values ("3, 3", "3, 3"); }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy) { values ("4, 4", "4, 4"); }
      }
      internal_power () {
        related_pin : "B";
        when : "!A";
        rise_power (energy) { values ("5, 5", "5, 5"); }
      }
      internal_power () {
        related_pin : "B";
        when : "A";
        rise_power (energy) { values ("6, 6", "6, 6"); }
      }
    }
  }
  cell (tristate) {
    pin (Z) {
      direction : output;
      function : "A";
      three_state : "EN";
    }
  }
  cell (twostate) {
    pin (X) {
      direction : output;
      function : "A";
    }
  }
}
