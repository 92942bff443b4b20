library (poplin_bad) {
  time_unit : "1ps";
  /* the cells below
  cell (INVx1_POPLIN) {
    area : 0.04374;
  }
}
