library (peer_base) {
  delay_model : table_lookup;
  time_unit : "1ps";
  revision : 1.0;
  nom_voltage : 0.7;
  capacitive_load_unit (1, ff);
  voltage_map (VDD, 0.7);
  voltage_map (VSS, 0);
  define (drive_class, cell, string);
  lu_table_template (delay_template_2x2) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("5, 10");
    index_2 ("0.72, 1.44");
  }
  input_voltage (default_input) {
    vil : 0;
    vih : 0.5 * VDD;
  }
  cell (INVx1_ASAP7_75t_R) {
    area : 0.04374;
    drive_class : "x1";
    pin (A) {
      direction : input;
      capacitance : 0.5;
    }
    pin (Y) {
      direction : output;
      function : "(!A)";
      timing () {
        related_pin : A;
        timing_sense : negative_unate;
        cell_rise (delay_template_2x2) {
          index_1 ("5, 10");
          index_2 ("0.72, 1.44");
          values ( \
            "11.1, 12.2", \
            "13.3, 14.4" \
          );
        }
      }
    }
  }
}
