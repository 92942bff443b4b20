library (poplin_small) {
  delay_model : table_lookup;
  time_unit : "1ps";
  leakage_power_unit : 1pW;
  capacitive_load_unit (1, ff);
  voltage_map (VDD, 0.7);
  nom_voltage : 0.7;
  nom_temperature : -40.0;
  default_max_transition : 3.2e+02;
  vdd_scaled : 0.7*1.0;
  input_threshold : 0.5 * VDD;
  define (drive_class, cell, string);
  library_features (report_delay_calculation);
  operating_conditions ("PVT_0P7V_25C") {
    process : 1;
    voltage : 0.7;
  }
  lu_table_template (delay_3x3) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("5, 10, 20");
    index_2 ("1, 2, 4");
  }
  type (bus4) {
    base_type : array;
    bit_width : 4;
  }
  cell (INVx1_POPLIN) {
    area : 0.04374;
    drive_class : "x1";
    leakage_power () {
      value : 12.5;
      when : "!A";
    }
    leakage_power () {
      value : 9.25;
      when : "A";
    }
    pin (A) {
      direction : input;
      capacitance : 0.55;
    }
    pin (Y) {
      direction : output;
      function : "!A";
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        cell_rise (delay_3x3) {
          index_1 ("5, 10, 20");
          index_2 ("1, 2, 4");
          values ( \
            "10, 12, 16", \
            "11, 13, 17", \
            "14, 16, 20" \
          );
        }
        rise_transition (delay_3x3) {
          index_1 ("5, 10, 20");
          values ("4, 6, 9");
        }
      }
    }
  }
  cell (BUFx2_POPLIN) {
    area : 0.05832;
    bus (D) {
      bus_type : bus4;
      pin (D[3:0]) {
        direction : input;
      }
    }
  }
}
