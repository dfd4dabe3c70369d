library (no_arcs) {
  time_unit : "1ns";
  voltage_unit : "1V";
  leakage_power_unit : "1pW";
  capacitive_load_unit (1, pf);
  cell (otr_mux2_2) {
    cell_leakage_power : 286.6;
    pin (X) {
      direction : output;
      function : "(!S&A0)|(S&A1)";
    }
  }
}
