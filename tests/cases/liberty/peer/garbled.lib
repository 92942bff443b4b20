library (peer_garbled) {
  delay_model : table_lookup;
  cell (INVx1_ASAP7_75t_R)) {
    area : 0.04374;
  }
  }
}
