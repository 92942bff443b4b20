library (ccsn_short_row) {
  lu_table_template (ccsn_pnlh) {
    variable_1 : input_noise_height;
    variable_2 : input_noise_width;
    variable_3 : total_output_net_capacitance;
    variable_4 : time;
  }
  cell (NOISEx1) {
    pin (A) {
      direction : input;
      ccsn_first_stage () {
        propagated_noise_low () {
          vector (ccsn_pnlh) {
            index_1 ("0.54");
            index_2 ("5.35");
            index_3 ("0.001");
            index_4 ("2.72, 2.74, 2.78, 2.89, 3.00");
            values ("0.0146, 0.0234, 0.0292, 0.0231");
          }
        }
      }
    }
  }
}
