library (poplin_bad) {
  time_unit : "1ps";
  voltage_unit : "1V";
  nom_temperature : 25;
  cell (INVx1_POPLIN) {
    area : 0.04374;
    comment : "characterised at 25°C, grün corner";
    pin (A) {
      direction : input;
    }
  }
}
