library (no_paren) {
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
  cell (grid) {
    pin (Z) {
      direction : output;
      timing () {
        related_pin : "A";
        cell_rise (slew_load) { values ("1, 2", "3, 5"; }
      }
    }
  }
}
