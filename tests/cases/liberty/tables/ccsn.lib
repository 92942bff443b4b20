library (ccsn_cases) {
  time_unit : "1ns";
  capacitive_load_unit (1, pf);
  lu_table_template (ccsn_dc) {
    variable_1 : input_voltage;
    variable_2 : output_voltage;
  }
  lu_table_template (ccsn_ovrf) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    variable_3 : time;
  }
  lu_table_template (ccsn_pnlh) {
    variable_1 : input_noise_height;
    variable_2 : input_noise_width;
    variable_3 : total_output_net_capacitance;
    variable_4 : time;
  }
  lu_table_template (delay_2x2x3) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    variable_3 : related_out_total_output_net_capacitance;
    index_1 ("0.005, 0.02");
    index_2 ("0.001, 0.004");
    index_3 ("0.001, 0.002, 0.004");
  }
  cell (NOISEx1) {
    pin (A) {
      direction : input;
      capacitance : 0.0012;
      ccsn_first_stage () {
        is_needed : true;
        stage_type : both;
        miller_cap_rise : 0.0004;
        miller_cap_fall : 0.0003;
        dc_current (ccsn_dc) {
          index_1 ("0, 0.35, 0.7");
          index_2 ("0, 0.7");
          values ("0.021, 0", "0.004, -0.006", "0, -0.032");
        }
        output_voltage_rise () {
          vector (ccsn_ovrf) {
            index_1 ("0.01");
            index_2 ("0.001");
            index_3 ("0.012, 0.022, 0.034, 0.046, 0.066");
            values ("0.07, 0.21, 0.35, 0.49, 0.63");
          }
        }
        propagated_noise_low () {
          vector (ccsn_pnlh) {
            index_1 ("0.54");
            index_2 ("5.35");
            index_3 ("0.001");
            index_4 ("2.72, 2.74, 2.78, 2.89, 3.00");
            values ("0.0146, 0.0234, 0.0292, 0.0231, 0.0142");
          }
          vector (ccsn_pnlh) {
            index_1 ("0.57");
            index_2 ("3.16");
            index_3 ("0.001");
            index_4 ("3.16, 3.23, 3.30, 3.39, 3.47");
            values ("0.0544, 0.0871, 0.1089, 0.0866, 0.0540");
          }
        }
      }
    }
    pin (Y) {
      direction : output;
      function : "!A";
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        cell_rise (delay_2x2x3) {
          values ("10, 12, 17", "14, 19, 27", "30, 33, 41", "36, 44, 58");
        }
        cell_fall (delay_2x2x3) {
          index_1 ("0.005, 0.01, 0.02");
          index_3 ("0.001, 0.003");
          values ("9, 11", "13, 18", "20, 23", "25, 31", "28, 32", "35, 43");
        }
      }
    }
  }
}
