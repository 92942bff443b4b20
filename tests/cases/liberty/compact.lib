library (poplin_spread) {
  delay_model : table_lookup;
  time_unit : "1ps";
  voltage_map (VDD, 0.7);
  nom_voltage : 0.7;
  note : a b;
  input_switching_condition (rise, fall);
  cell ("INVx1") {
    leakage_power () {
      value : 1.5;
      when : "!A";
    }
    pin (A) {
      direction : input;
    }
    pin (Y) {
      timing () {
        cell_rise (delay_3x3) {
          index_1 ("5, 10, 20");
          values ("1, 2, 3", "4, 5, 6", "7, 8, 9");
        }
      }
    }
  }
}
