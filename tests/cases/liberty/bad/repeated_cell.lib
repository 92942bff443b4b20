library (poplin_bad) {
  time_unit : "1ps";
  cell (INVx1_POPLIN) {
    area : 0.04374;
    pin (A) {
      direction : input;
    }
  }
  cell (BUFx2_POPLIN) {
    area : 0.05832;
  }
  cell (INVx1_POPLIN) {
    area : 0.04374;
    pin (A) {
      direction : input;
    }
  }
}
