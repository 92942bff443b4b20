library (poplin_bad) {
  time_unit : "1ps";
  lu_table_template (delay_2x2) {
    variable_1 : input_net_transition;
    index_1 ("5, 10");
  }
  cell (INVx1_POPLIN) {
    pin (Y) {
      function : "!A;
      timing () {
        related_pin : "A";
        cell_rise (delay_2x2) {
          index_1 ("5, 10");
          values ("10, 12", "11, 13");
        }
      }
    }
  }
}
