library (poplin_sta_small) {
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
  input_threshold_pct_rise : 50;
  input_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  output_threshold_pct_fall : 50;
  slew_lower_threshold_pct_rise : 10;
  slew_lower_threshold_pct_fall : 10;
  slew_upper_threshold_pct_rise : 90;
  slew_upper_threshold_pct_fall : 90;
  lu_table_template (delay_3x3) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("5, 20, 80");
    index_2 ("1, 4, 16");
  }
  cell (INVx1_SMALL) {
    area : 0.044;
    pin (A) {
      direction : input;
      capacitance : 0.6;
      rise_capacitance : 0.58;
      fall_capacitance : 0.6201;
    }
    pin (Y) {
      direction : output;
      function : "!A";
      max_capacitance : 16;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_3x3) {
          values ("10, 14, 30", "12, 17, 33", "20, 25, 41");
        }
        cell_fall (delay_3x3) {
          values ("8, 12, 26", "10, 15, 29", "18, 23, 37");
        }
        rise_transition (delay_3x3) {
          values ("6, 11, 32", "8, 13, 34", "15, 20, 40");
        }
        fall_transition (delay_3x3) {
          values ("5, 9, 27", "7, 11, 29", "13, 17, 35");
        }
      }
    }
  }
  cell (NAND2x1_SMALL) {
    area : 0.066;
    pin (A) {
      direction : input;
      capacitance : 0.7;
      rise_capacitance_range (0.61, 0.69);
      fall_capacitance_range (0.63, 0.71);
    }
    pin (B) {
      direction : input;
      capacitance : 0.75;
    }
    pin (Y) {
      direction : output;
      function : "!(A * B)";
      max_capacitance : 16;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        when : "B";
        cell_rise (delay_3x3) {
          index_1 ("4, 16, 64");
          values ("11, 15, 31", "13, 18, 34", "21, 26, 42");
        }
        cell_fall (delay_3x3) {
          index_1 ("4, 16, 64");
          values ("9, 13, 27", "11, 16, 30", "19, 24, 38");
        }
        rise_transition (delay_3x3) {
          index_1 ("4, 16, 64");
          values ("7, 12, 33", "9, 14, 35", "16, 21, 41");
        }
        fall_transition (delay_3x3) {
          index_1 ("4, 16, 64");
          values ("6, 10, 28", "8, 12, 30", "14, 18, 36");
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_3x3) {
          values ("12, 16, 32", "14, 19, 35", "22, 27, 43");
        }
        cell_fall (delay_3x3) {
          values ("10, 14, 28", "12, 17, 31", "20, 25, 39");
        }
        rise_transition (delay_3x3) {
          values ("7, 12, 33", "9, 14, 35", "16, 21, 41");
        }
        fall_transition (delay_3x3) {
          values ("6, 10, 28", "8, 12, 30", "14, 18, 36");
        }
      }
    }
  }
  cell (HAxp5_SMALL) {
    area : 0.131;
    pin (A) {
      direction : input;
      capacitance : 0.5;
    }
    pin (B) {
      direction : input;
      capacitance : 0.52;
    }
    pin (CON) {
      direction : output;
      function : "!(A * B)";
      max_capacitance : 16;
      timing () {
        related_pin : "A B";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_3x3) {
          values ("14, 18, 34", "16, 21, 37", "24, 29, 45");
        }
        cell_fall (delay_3x3) {
          values ("12, 16, 30", "14, 19, 33", "22, 27, 41");
        }
        rise_transition (delay_3x3) {
          values ("8, 13, 34", "10, 15, 36", "17, 22, 42");
        }
        fall_transition (delay_3x3) {
          values ("7, 11, 29", "9, 13, 31", "15, 19, 37");
        }
      }
    }
    pin (SN) {
      direction : output;
      function : "!(A ^ B)";
      max_capacitance : 16;
      timing () {
        related_pin : "A B";
        timing_sense : non_unate;
        timing_type : combinational;
        cell_rise (delay_3x3) {
          values ("18, 22, 38", "20, 25, 41", "28, 33, 49");
        }
        cell_fall (delay_3x3) {
          values ("16, 20, 34", "18, 23, 37", "26, 31, 45");
        }
        rise_transition (delay_3x3) {
          values ("9, 14, 35", "11, 16, 37", "18, 23, 43");
        }
        fall_transition (delay_3x3) {
          values ("8, 12, 30", "10, 14, 32", "16, 20, 38");
        }
      }
    }
  }
}
