library (three_axis_ragged) {
  lu_table_template (delay_2x2x3) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    variable_3 : related_out_total_output_net_capacitance;
    index_1 ("0.005, 0.02");
    index_2 ("0.001, 0.004");
    index_3 ("0.001, 0.002, 0.004");
  }
  cell (NOISEx1) {
    pin (Y) {
      direction : output;
      function : "!A";
      timing () {
        related_pin : "A";
        cell_rise (delay_2x2x3) {
          values ("10, 12, 17", "14, 19, 27", "30, 41", "36, 44, 58");
        }
      }
    }
  }
}
