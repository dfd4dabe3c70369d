library (otr_typ_1p20V_25C) {
  delay_model : table_lookup;
  capacitive_load_unit (1, pf);
  leakage_power_unit : "1pW";
  time_unit : "1ns";
  voltage_unit : "1V";
  nom_temperature : 25;
  nom_voltage : 1.2;
  lu_table_template (delay_7x7_0) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
    index_2 ("0.001, 0.0936, 0.156, 0.2592, 0.432, 0.72, 1.2");
  }
  cell (otr_einvn_4) {
    area : 25.4016;
    cell_leakage_power : 319.963;
    leakage_power () {
      when : "!A&!TE_B";
      value : 397.708;
    }
    pin (A) {
      direction : input;
      capacitance : 0.0164908;
    }
    pin (TE_B) {
      direction : input;
      capacitance : 0.0102784;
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
        cell_rise (delay_7x7_0) {
          values ( \
            "0.0269632, 0.152591, 0.234812, 0.3704, 0.59725, 0.975136, 1.60492", \
            "0.0466592, 0.178732, 0.260859, 0.396981, 0.624187, 1.00236, 1.63188", \
            "0.0569978, 0.206416, 0.288524, 0.423954, 0.651181, 1.02919, 1.65956", \
            "0.0708702, 0.263094, 0.345154, 0.480239, 0.706453, 1.0843, 1.71448", \
            "0.0889203, 0.349422, 0.454737, 0.595112, 0.820406, 1.19694, 1.82532", \
            "0.11116, 0.461418, 0.607492, 0.799018, 1.05151, 1.42592, 2.05236", \
            "0.136901, 0.604408, 0.803126, 1.06851, 1.42056, 1.88013, 2.51305" \
          ;
        }
      }
    }
  }
}
