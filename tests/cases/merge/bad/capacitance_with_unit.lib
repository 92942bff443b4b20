library (asap7sc7p5t_INVBUF_RVT_TT_BUFx8_ASAP7_75t_R) {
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
  nom_temperature : 25;
  nom_voltage : 0.7;
  capacitive_load_unit (1, ff);
  voltage_map (VDD, 0.7);
  voltage_map (VSS, 0);
  voltage_map (GND, 0);
  operating_conditions (PVT_0P7V_25C) {
    process : 1;
    temperature : 25;
    voltage : 0.7;
  }
  default_operating_conditions : PVT_0P7V_25C;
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
      capacitance : 0.542055ff;
      rise_capacitance : 0.887732;
      fall_capacitance : 0.886789;
      rise_capacitance_range (0.618423, 0.887732);
      fall_capacitance_range (0.615405, 0.886789);
      receiver_capacitance () {
        receiver_capacitance1_rise (receiver_template_13) {
          index_1 ("5, 7.5, 10, 15, 20, 30, 40, 60, 80, 120, 160, 240, 320");
          values ("0.617568, 0.619057, 0.620318, 0.622518, 0.624386, 0.627636, 0.630271, 0.634271, 0.63735, 0.642096, 0.645846, 0.651771, 0.656496");
        }
        receiver_capacitance1_fall (receiver_template_13) {
          index_1 ("5, 7.5, 10, 15, 20, 30, 40, 60, 80, 120, 160, 240, 320");
          values ("0.620514, 0.622275, 0.623725, 0.62615, 0.628189, 0.631271, 0.633554, 0.63695, 0.639482, 0.643293, 0.646261, 0.650811, 0.654329");
        }
        receiver_capacitance2_rise (receiver_template_13) {
          index_1 ("5, 7.5, 10, 15, 20, 30, 40, 60, 80, 120, 160, 240, 320");
          values ("0.619275, 0.63235, 0.645382, 0.671411, 0.697464, 0.749811, 0.801511, 0.892314, 0.945418, 1.00631, 1.09835, 1.12276, 1.11897");
        }
        receiver_capacitance2_fall (receiver_template_13) {
          index_1 ("5, 7.5, 10, 15, 20, 30, 40, 60, 80, 120, 160, 240, 320");
          values ("0.610296, 0.6211, 0.631854, 0.653236, 0.674171, 0.7163, 0.758093, 0.835907, 0.889232, 0.922743, 1.01145, 1.11039, 1.11925");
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
            "21.1902, 23.5975, 27.5417, 34.3156, 46.7974, 71.0824, 119.336, 215.685", \
            "22.7192, 25.1253, 29.0668, 35.8407, 48.3232, 72.6088, 120.862, 217.212", \
            "25.8089, 28.2105, 32.1466, 38.917, 51.4027, 75.693, 123.949, 220.302", \
            "31.9893, 34.3756, 38.2976, 45.0622, 57.5565, 81.8605, 130.128, 226.487", \
            "42.7234, 45.2172, 49.2224, 56.0173, 68.496, 92.7901, 141.06, 237.423", \
            "58.0318, 60.8424, 65.1675, 72.1824, 84.7371, 109.009, 157.196, 253.518", \
            "78.8985, 82.2224, 87.2046, 94.7678, 107.5, 131.665, 179.778, 275.979" \
          );
        }
        rise_transition (delay_template_7x8_2p88) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("2.88, 5.76, 11.52, 23.04, 46.08, 92.16, 184.32, 368.64");
          values ( \
            "10.7499, 14.0823, 20.597, 33.7404, 60.5799, 115.169, 225.333, 446.321", \
            "10.7479, 14.0924, 20.607, 33.7485, 60.583, 115.169, 225.333, 446.321", \
            "10.7748, 14.1121, 20.6257, 33.7495, 60.5842, 115.17, 225.333, 446.321", \
            "10.8632, 14.205, 20.6942, 33.8013, 60.6041, 115.175, 225.334, 446.321", \
            "12.4944, 15.5957, 21.7488, 34.4717, 60.9511, 115.296, 225.354, 446.321", \
            "15.8494, 18.8586, 24.62, 36.6479, 62.3269, 115.995, 225.622, 446.383", \
            "21.244, 24.3529, 29.8729, 40.9667, 65.2832, 117.672, 226.336, 446.676" \
          );
        }
        cell_fall (delay_template_7x8_2p88) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("2.88, 5.76, 11.52, 23.04, 46.08, 92.16, 184.32, 368.64");
          values ( \
            "23.57, 25.9415, 29.7213, 35.911, 46.7441, 67.1362, 107.249, 187.206", \
            "25.1158, 27.486, 31.264, 37.4544, 48.2883, 68.6807, 108.794, 188.751", \
            "28.259, 30.625, 34.4001, 40.5896, 51.4281, 71.8236, 111.939, 191.897", \
            "34.6104, 36.9658, 40.7334, 46.9259, 57.7733, 78.1796, 118.303, 198.265", \
            "46.4106, 48.8404, 52.6745, 58.8946, 69.7549, 90.1635, 130.29, 210.255", \
            "63.6571, 66.3992, 70.6549, 77.3168, 88.465, 108.929, 148.943, 228.839", \
            "87.2475, 90.4087, 95.3085, 102.733, 114.5, 135.209, 175.203, 254.91" \
          );
        }
        fall_transition (delay_template_7x8_2p88) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("2.88, 5.76, 11.52, 23.04, 46.08, 92.16, 184.32, 368.64");
          values ( \
            "10.823, 13.5407, 18.7529, 28.9815, 49.5615, 91.4696, 176.549, 347.981", \
            "10.8326, 13.5495, 18.7585, 28.9873, 49.5653, 91.4705, 176.549, 347.981", \
            "10.8379, 13.5662, 18.7864, 28.9972, 49.5703, 91.4687, 176.549, 347.981", \
            "10.8917, 13.627, 18.8305, 29.0336, 49.5811, 91.475, 176.55, 347.981", \
            "12.3504, 14.8612, 19.7994, 29.6751, 49.9386, 91.6192, 176.589, 347.986", \
            "16.1716, 18.611, 23.3143, 32.6869, 52.1172, 92.8908, 177.126, 348.1", \
            "22.3346, 24.7388, 29.2911, 38.1634, 56.5612, 95.9425, 178.75, 348.744" \
          );
        }
      }
    }
  }
}
