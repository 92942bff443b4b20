library (poplin_sta_no_timing) {
  delay_model : table_lookup;
  time_unit : "1ps";
  voltage_unit : "1V";
  current_unit : "1mA";
  leakage_power_unit : "1pW";
  pulling_resistance_unit : "1kohm";
  capacitive_load_unit (1, ff);
  nom_process : 1;
  nom_temperature : 25;
  nom_voltage : 0.7;
  lu_table_template (delay_2x2) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("5, 80");
    index_2 ("1, 16");
  }
  cell (TIEHIx1_SMALL) {
    area : 0.044;
    pin (H) {
      direction : output;
      function : "1";
    }
  }
  cell (TAPx1_SMALL) {
    area : 0.022;
  }
}
