library (poplin_bad) {
  cell (INVx1_POPLIN) {
    pin (Y) {
      timing () {
        cell_rise (delay_2x2) {
          index_1 ("5, 10");
          index_2 ("1, 2");
          values ( \
            "10, 12, \
            "11, 13" \
          );
        }
        rise_transition (delay_2x2) {
          index_1 ("5, 10");
          index_2 ("1, 2");
          values ("4, 6", "5, 7");
        }
      }
    }
  }
}
