library (asap7sc7p5t_INVBUF_RVT_FF_BUFx8_ASAP7_75t_R) {
  delay_model : table_lookup;
  time_unit : "1ps";
  voltage_unit : "1V";
  current_unit : "1mA";
  pulling_resistance_unit : "1kohm";
  leakage_power_unit : "1pW";
  default_fanout_load : 1;
  default_max_transition : 320;
  default_output_pin_cap : 0;
  input_threshold_pct_fall : 50;
  input_threshold_pct_rise : 50;
  output_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  slew_derate_from_library : 1;
  slew_lower_threshold_pct_fall : 10;
  slew_lower_threshold_pct_rise : 10;
  slew_upper_threshold_pct_fall : 90;
  slew_upper_threshold_pct_rise : 90;
  nom_process : 1;
  nom_temperature : 0;
  nom_voltage : 0.77;
  capacitive_load_unit (1, ff);
  voltage_map (VDD, 0.77);
  voltage_map (VSS, 0);
  voltage_map (GND, 0);
  operating_conditions (PVT_0P77V_0C) {
    process : 1;
    temperature : 0;
    voltage : 0.77;
  }
  default_operating_conditions : PVT_0P77V_0C;
  define (miller_rise_capacitance, pin, float);
  define (miller_fall_capacitance, pin, float);
  lu_table_template (delay_template_7x8_2p88) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("5, 10, 20, 40, 80, 160, 320");
    index_2 ("2.88, 5.76, 11.52, 23.04, 46.08, 92.16, 184.32, 368.64");
  }
  lu_table_template (receiver_template_13) {
    variable_1 : input_net_transition;
    index_1 ("5, 7.5, 10, 15, 20, 30, 40, 60, 80, 120, 160, 240, 320");
  }
  cell (BUFx8_ASAP7_75t_R) {
    area : 0.17496;
    pg_pin (VDD) {
      voltage_name : "VDD";
      pg_type : primary_power;
    }
    pg_pin (VSS) {
      voltage_name : "VSS";
      pg_type : primary_ground;
    }
    pin (A) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.974232;
      rise_capacitance : 0.974232;
      fall_capacitance : 0.973985;
      rise_capacitance_range (0.698976, 0.974232);
      fall_capacitance_range (0.694994, 0.973985);
      receiver_capacitance () {
        receiver_capacitance1_rise (receiver_template_13) {
          index_1 ("5, 7.5, 10, 15, 20, 30, 40, 60, 80, 120, 160, 240, 320");
          values ("0.69211, 0.69449, 0.696519, 0.700006, 0.702964, 0.708013, 0.712016, 0.718218, 0.723117, 0.730903, 0.737081, 0.746828, 0.754497");
        }
        receiver_capacitance1_fall (receiver_template_13) {
          index_1 ("5, 7.5, 10, 15, 20, 30, 40, 60, 80, 120, 160, 240, 320");
          values ("0.698701, 0.701234, 0.703282, 0.706643, 0.709432, 0.713487, 0.716471, 0.720857, 0.724104, 0.728984, 0.732581, 0.737864, 0.741731");
        }
        receiver_capacitance2_rise (receiver_template_13) {
          index_1 ("5, 7.5, 10, 15, 20, 30, 40, 60, 80, 120, 160, 240, 320");
          values ("0.705841, 0.725198, 0.744536, 0.783269, 0.822133, 0.89624, 0.957468, 1.02096, 1.07506, 1.1964, 1.20919, 1.20164, 1.19391");
        }
        receiver_capacitance2_fall (receiver_template_13) {
          index_1 ("5, 7.5, 10, 15, 20, 30, 40, 60, 80, 120, 160, 240, 320");
          values ("0.691282, 0.707231, 0.723231, 0.755117, 0.786782, 0.84899, 0.903256, 0.96688, 0.987497, 1.13633, 1.19716, 1.20942, 1.20624");
        }
      }
    }
    pin (Y) {
      direction : output;
      function : "A";
      related_power_pin : VDD;
      related_ground_pin : VSS;
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_template_7x8_2p88) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("2.88, 5.76, 11.52, 23.04, 46.08, 92.16, 184.32, 368.64");
          values ( \
            "15.9964, 17.6695, 20.4183, 25.0971, 33.59, 49.9602, 82.417, 147.207", \
            "17.3739, 19.0462, 21.7937, 26.4696, 34.9636, 51.334, 83.7915, 148.581", \
            "20.1573, 21.8247, 24.5654, 29.2396, 37.7343, 54.1103, 86.5728, 151.365", \
            "25.4535, 27.1221, 29.8527, 34.5212, 43.018, 59.4, 91.8688, 156.666", \
            "33.2453, 35.0369, 37.9005, 42.6592, 51.1974, 67.5677, 100.018, 164.808", \
            "43.6125, 45.61, 48.7467, 53.723, 62.3272, 78.6794, 111.119, 175.859", \
            "56.7897, 59.044, 62.6392, 68.1305, 77.0068, 93.3163, 125.612, 190.322" \
          );
        }
        rise_transition (delay_template_7x8_2p88) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("2.88, 5.76, 11.52, 23.04, 46.08, 92.16, 184.32, 368.64");
          values ( \
            "7.755, 10.1352, 14.7313, 23.9355, 42.7063, 80.9367, 158.221, 313.449", \
            "7.76873, 10.1554, 14.7446, 23.9427, 42.709, 80.9375, 158.221, 313.45", \
            "7.7944, 10.1534, 14.7673, 23.9667, 42.719, 80.9394, 158.221, 313.45", \
            "8.24833, 10.5497, 15.048, 24.1272, 42.7976, 80.9695, 158.226, 313.45", \
            "9.80411, 12.0504, 16.3733, 25.1403, 43.4197, 81.2837, 158.341, 313.461", \
            "12.4696, 14.7122, 18.8584, 27.1431, 44.7916, 82.0483, 158.681, 313.611", \
            "16.5743, 18.8582, 23.0327, 30.8974, 47.5384, 83.6803, 159.443, 313.892" \
          );
        }
        cell_fall (delay_template_7x8_2p88) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("2.88, 5.76, 11.52, 23.04, 46.08, 92.16, 184.32, 368.64");
          values ( \
            "16.8928, 18.5621, 21.2539, 25.6829, 33.4109, 47.8853, 76.2952, 132.921", \
            "18.3404, 20.0072, 22.6991, 27.1277, 34.8576, 49.3328, 77.7417, 134.368", \
            "21.2839, 22.9479, 25.636, 30.0647, 37.7978, 52.2774, 80.6901, 137.317", \
            "27.0927, 28.7443, 31.4248, 35.8537, 43.5953, 58.0834, 86.5023, 143.132", \
            "36.2956, 38.0868, 40.9396, 45.5317, 53.373, 67.8635, 96.2595, 152.877", \
            "49.2049, 51.191, 54.3549, 59.3078, 67.4324, 82.0546, 110.447, 166.984", \
            "67.0667, 69.2754, 72.8637, 78.406, 87.0944, 101.969, 130.311, 186.798" \
          );
        }
        fall_transition (delay_template_7x8_2p88) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("2.88, 5.76, 11.52, 23.04, 46.08, 92.16, 184.32, 368.64");
          values ( \
            "7.63928, 9.64927, 13.53, 21.1727, 36.5407, 67.8123, 131.289, 259.253", \
            "7.65371, 9.65862, 13.5536, 21.1882, 36.5478, 67.8154, 131.289, 259.253", \
            "7.67188, 9.69431, 13.5688, 21.198, 36.5518, 67.818, 131.289, 259.253", \
            "8.03789, 9.97913, 13.7742, 21.3332, 36.6202, 67.8474, 131.298, 259.255", \
            "9.85351, 11.718, 15.351, 22.5904, 37.4731, 68.3101, 131.472, 259.281", \
            "12.8716, 14.6804, 18.2238, 25.1846, 39.5097, 69.6523, 132.167, 259.543", \
            "17.5258, 19.252, 22.7274, 29.4625, 43.1119, 72.1808, 133.613, 260.148" \
          );
        }
      }
    }
  }
}
