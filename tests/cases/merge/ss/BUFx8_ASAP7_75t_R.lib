library (asap7sc7p5t_INVBUF_RVT_SS_BUFx8_ASAP7_75t_R) {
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
  nom_temperature : 100;
  nom_voltage : 0.63;
  capacitive_load_unit (1, ff);
  voltage_map (VDD, 0.63);
  voltage_map (VSS, 0);
  voltage_map (GND, 0);
  operating_conditions (PVT_0P63V_100C) {
    process : 1;
    temperature : 100;
    voltage : 0.63;
  }
  default_operating_conditions : PVT_0P63V_100C;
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
      capacitance : 0.830407;
      rise_capacitance : 0.830407;
      fall_capacitance : 0.818899;
      rise_capacitance_range (0.569972, 0.830407);
      fall_capacitance_range (0.565474, 0.818899);
      receiver_capacitance () {
        receiver_capacitance1_rise (receiver_template_13) {
          index_1 ("5, 7.5, 10, 15, 20, 30, 40, 60, 80, 120, 160, 240, 320");
          values ("0.570103, 0.571258, 0.572234, 0.573933, 0.575385, 0.577984, 0.580155, 0.583615, 0.586365, 0.590595, 0.593829, 0.59875, 0.602544");
        }
        receiver_capacitance1_fall (receiver_template_13) {
          index_1 ("5, 7.5, 10, 15, 20, 30, 40, 60, 80, 120, 160, 240, 320");
          values ("0.570698, 0.572127, 0.573361, 0.575504, 0.577353, 0.580274, 0.582655, 0.586433, 0.589401, 0.594012, 0.597671, 0.603444, 0.60804");
        }
        receiver_capacitance2_rise (receiver_template_13) {
          index_1 ("5, 7.5, 10, 15, 20, 30, 40, 60, 80, 120, 160, 240, 320");
          values ("0.569841, 0.578194, 0.58648, 0.602952, 0.619353, 0.652056, 0.684663, 0.748496, 0.807512, 0.888429, 0.919698, 1.02762, 1.05827");
        }
        receiver_capacitance2_fall (receiver_template_13) {
          index_1 ("5, 7.5, 10, 15, 20, 30, 40, 60, 80, 120, 160, 240, 320");
          values ("0.56025, 0.567651, 0.574929, 0.589187, 0.603349, 0.631421, 0.659214, 0.714, 0.766266, 0.842679, 0.869968, 0.950722, 1.02976");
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
            "30.0369, 33.8252, 40.0514, 50.8467, 70.963, 110.318, 188.6, 344.944", \
            "31.6571, 35.4439, 41.6689, 52.4648, 72.582, 111.937, 190.219, 346.563", \
            "34.9286, 38.7118, 44.9321, 55.7273, 75.8479, 115.207, 193.491, 349.836", \
            "41.5382, 45.3071, 51.5093, 62.3002, 82.4306, 121.803, 200.097, 356.447", \
            "54.4651, 58.2118, 64.3896, 75.163, 95.2961, 134.687, 212.999, 369.361", \
            "75.0694, 79.2105, 85.7204, 96.6494, 116.742, 156.038, 234.312, 390.662", \
            "104.474, 109.346, 116.687, 128.195, 148.451, 187.652, 265.696, 421.889" \
          );
        }
        rise_transition (delay_template_7x8_2p88) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("2.88, 5.76, 11.52, 23.04, 46.08, 92.16, 184.32, 368.64");
          values ( \
            "16.6174, 21.887, 32.2499, 53.2693, 96.2304, 183.519, 359.445, 712.05", \
            "16.6242, 21.8936, 32.251, 53.2705, 96.2307, 183.519, 359.445, 712.05", \
            "16.6333, 21.9031, 32.2685, 53.2773, 96.232, 183.52, 359.445, 712.05", \
            "16.6631, 21.9441, 32.3068, 53.3021, 96.2403, 183.521, 359.445, 712.05", \
            "17.4764, 22.5648, 32.7134, 53.5178, 96.3292, 183.545, 359.448, 712.05", \
            "21.7232, 26.4699, 35.8631, 55.5965, 97.4384, 183.973, 359.517, 712.051", \
            "28.9953, 33.7515, 42.5128, 60.8301, 100.823, 185.639, 360.153, 712.247" \
          );
        }
        cell_fall (delay_template_7x8_2p88) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("2.88, 5.76, 11.52, 23.04, 46.08, 92.16, 184.32, 368.64");
          values ( \
            "36.1383, 39.8388, 45.6993, 55.2389, 71.8544, 103.038, 164.287, 286.292", \
            "37.647, 41.3456, 47.2056, 56.7461, 73.362, 104.546, 165.795, 287.8", \
            "40.7161, 44.4104, 50.2682, 59.8106, 76.4292, 107.615, 168.865, 290.871", \
            "46.9531, 50.6384, 56.4876, 66.0312, 82.6592, 113.854, 175.11, 297.119", \
            "59.4221, 63.0821, 68.9159, 78.4645, 95.1107, 126.324, 187.595, 309.614", \
            "80.1878, 84.1621, 90.3503, 100.184, 116.908, 148.069, 209.292, 331.288", \
            "107.788, 112.352, 119.383, 130.163, 147.696, 179.165, 240.168, 361.871" \
          );
        }
        fall_transition (delay_template_7x8_2p88) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("2.88, 5.76, 11.52, 23.04, 46.08, 92.16, 184.32, 368.64");
          values ( \
            "17.4505, 21.5257, 29.3022, 44.4834, 74.9267, 136.876, 262.687, 516.244", \
            "17.4529, 21.5333, 29.3109, 44.4882, 74.9284, 136.876, 262.687, 516.244", \
            "17.4654, 21.5423, 29.3174, 44.4929, 74.9317, 136.877, 262.687, 516.244", \
            "17.4795, 21.5742, 29.35, 44.516, 74.9398, 136.879, 262.688, 516.244", \
            "17.8267, 21.8702, 29.5797, 44.6609, 75.0134, 136.906, 262.694, 516.245", \
            "22.3899, 26.0481, 33.104, 47.238, 76.6046, 137.667, 262.902, 516.267", \
            "30.6355, 34.1977, 40.9627, 54.3376, 82.1925, 141.218, 264.632, 516.81" \
          );
        }
      }
    }
  }
}
