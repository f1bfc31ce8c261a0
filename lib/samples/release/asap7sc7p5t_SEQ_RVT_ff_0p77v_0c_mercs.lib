/* Written by mercs from its own ngspice runs of the kit's extracted netlists, by bin/mercs chars/release.tcl. */
library (asap7sc7p5t_SEQ_RVT_ff_0p77v_0c_mercs) {
  comment : "mercs ff_0p77v_0c: ff models at 0.77 V, 0 C";
  delay_model : table_lookup;
  capacitive_load_unit (1,ff);
  current_unit : "1mA";
  leakage_power_unit : "1pW";
  pulling_resistance_unit : "1kohm";
  time_unit : "1ps";
  voltage_unit : "1V";
  voltage_map (VDD, 0.77);
  voltage_map (VSS, 0);
  input_threshold_pct_rise : 50;
  input_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  output_threshold_pct_fall : 50;
  slew_lower_threshold_pct_rise : 10;
  slew_lower_threshold_pct_fall : 10;
  slew_upper_threshold_pct_rise : 90;
  slew_upper_threshold_pct_fall : 90;
  slew_derate_from_library : 1;
  nom_process : 1;
  nom_temperature : 0;
  nom_voltage : 0.77;
  operating_conditions (PVT_0P77V_0C) {
    process : 1;
    temperature : 0;
    voltage : 0.77;
  }
  default_operating_conditions : PVT_0P77V_0C;
  lu_table_template (delay_template_7x7) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("5, 10, 20, 40, 80, 160, 320");
    index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
  }
  cell (DFFASRHQNx1_ASAP7_75t_R) {
    area : 0.37908;
    pg_pin (VDD) {
      pg_type : primary_power;
      voltage_name : "VDD";
    }
    pg_pin (VSS) {
      pg_type : primary_ground;
      voltage_name : "VSS";
    }
    cell_leakage_power : 155.8;
    leakage_power () {
      when : "(!CLK * !D * !RESETN * !SETN * !QN)";
      value : 176.146;
    }
    leakage_power () {
      when : "(!CLK * !D * !RESETN * SETN * QN)";
      value : 165.873;
    }
    leakage_power () {
      when : "(!CLK * !D * RESETN * !SETN * !QN)";
      value : 165.039;
    }
    leakage_power () {
      when : "(!CLK * !D * RESETN * SETN * !QN)";
      value : 159.265;
    }
    leakage_power () {
      when : "(!CLK * !D * RESETN * SETN * QN)";
      value : 172.469;
    }
    leakage_power () {
      when : "(!CLK * D * !RESETN * !SETN * !QN)";
      value : 156.783;
    }
    leakage_power () {
      when : "(!CLK * D * !RESETN * SETN * QN)";
      value : 176.012;
    }
    leakage_power () {
      when : "(!CLK * D * RESETN * !SETN * !QN)";
      value : 136.507;
    }
    leakage_power () {
      when : "(!CLK * D * RESETN * SETN * !QN)";
      value : 146.623;
    }
    leakage_power () {
      when : "(!CLK * D * RESETN * SETN * QN)";
      value : 176.219;
    }
    leakage_power () {
      when : "(CLK * !D * !RESETN * !SETN * !QN)";
      value : 156.178;
    }
    leakage_power () {
      when : "(CLK * !D * !RESETN * SETN * QN)";
      value : 153.392;
    }
    leakage_power () {
      when : "(CLK * !D * RESETN * !SETN * !QN)";
      value : 130.29;
    }
    leakage_power () {
      when : "(CLK * !D * RESETN * SETN * !QN)";
      value : 139.433;
    }
    leakage_power () {
      when : "(CLK * !D * RESETN * SETN * QN)";
      value : 161.655;
    }
    leakage_power () {
      when : "(CLK * D * !RESETN * !SETN * !QN)";
      value : 162.074;
    }
    leakage_power () {
      when : "(CLK * D * !RESETN * SETN * QN)";
      value : 161.095;
    }
    leakage_power () {
      when : "(CLK * D * RESETN * !SETN * !QN)";
      value : 121.672;
    }
    leakage_power () {
      when : "(CLK * D * RESETN * SETN * !QN)";
      value : 129.912;
    }
    leakage_power () {
      when : "(CLK * D * RESETN * SETN * QN)";
      value : 169.357;
    }
    ff (IQN,IQNN) {
      clear : "!SETN";
      clear_preset_var1 : L;
      clear_preset_var2 : L;
      clocked_on : "CLK";
      next_state : "!D";
      preset : "!RESETN";
    }
    pin (CLK) {
      direction : input;
      clock : true;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.498985;
      rise_capacitance : 0.498985;
      fall_capacitance : 0.498671;
      max_transition : 320;
    }
    pin (D) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.615462;
      rise_capacitance : 0.615462;
      fall_capacitance : 0.613642;
      max_transition : 320;
    }
    pin (RESETN) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.665892;
      rise_capacitance : 0.665544;
      fall_capacitance : 0.665892;
      max_transition : 320;
    }
    pin (SETN) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 1.07423;
      rise_capacitance : 1.07423;
      fall_capacitance : 1.06603;
      max_transition : 320;
    }
    pin (QN) {
      direction : output;
      function : "IQN";
      related_power_pin : VDD;
      related_ground_pin : VSS;
      max_capacitance : 46.08;
      timing () {
        related_pin : "CLK";
        timing_sense : non_unate;
        timing_type : rising_edge;
        cell_rise (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "38.419, 42.1003, 48.1086, 57.9771, 74.7469, 106.03, 167.617", \
            "39.7399, 43.4203, 49.4338, 59.3016, 76.0713, 107.353, 168.953", \
            "42.3923, 46.073, 52.0866, 61.9505, 78.7256, 110.01, 171.602", \
            "46.8441, 50.525, 56.5341, 66.3984, 83.1745, 114.433, 176.037", \
            "53.0739, 56.7503, 62.7535, 72.618, 89.3785, 120.683, 182.231", \
            "61.4934, 65.174, 71.1782, 81.042, 97.8212, 129.083, 190.686", \
            "72.2317, 75.9058, 81.8997, 91.782, 108.558, 139.822, 201.406" \
          );
        }
        rise_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "13.6407, 18.7848, 27.8659, 44.4712, 77.2433, 143.958, 280.005", \
            "13.6413, 18.7842, 27.866, 44.4638, 77.245, 143.943, 280.01", \
            "13.6415, 18.7858, 27.866, 44.4683, 77.2439, 143.948, 280.01", \
            "13.6423, 18.785, 27.8658, 44.4715, 77.2443, 143.974, 280.015", \
            "13.629, 18.7716, 27.8492, 44.4606, 77.2416, 143.945, 279.969", \
            "13.6191, 18.7715, 27.8569, 44.4586, 77.2276, 143.967, 280.001", \
            "13.5849, 18.7369, 27.833, 44.4571, 77.2413, 143.939, 279.989" \
          );
        }
        cell_fall (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "38.3626, 42.5087, 49.1258, 59.0976, 75.0578, 103.668, 158.915", \
            "39.6873, 43.8332, 50.4528, 60.4254, 76.3808, 104.989, 160.242", \
            "42.3238, 46.4721, 53.092, 63.068, 79.0276, 107.644, 162.888", \
            "46.8968, 51.0436, 57.663, 67.6422, 83.6053, 112.233, 167.474", \
            "53.4302, 57.5741, 64.1844, 74.17, 90.1358, 118.777, 174.024", \
            "62.3826, 66.5053, 73.0911, 83.0559, 99.0332, 127.678, 182.928", \
            "74.0941, 78.1905, 84.7436, 94.6943, 110.686, 139.348, 194.597" \
          );
        }
        fall_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "14.9, 19.7557, 27.7009, 41.628, 68.3979, 122.806, 234.993", \
            "14.9027, 19.7618, 27.7043, 41.6304, 68.3985, 122.802, 234.993", \
            "14.9166, 19.7735, 27.7185, 41.6428, 68.4018, 122.805, 234.993", \
            "14.9205, 19.7845, 27.7328, 41.6554, 68.4065, 122.809, 234.906", \
            "14.9372, 19.8098, 27.7509, 41.6649, 68.4205, 122.811, 234.932", \
            "14.8959, 19.7704, 27.7209, 41.643, 68.4044, 122.812, 234.976", \
            "14.9267, 19.7782, 27.7132, 41.6208, 68.3798, 122.778, 234.975" \
          );
        }
      }
      timing () {
        related_pin : "RESETN";
        timing_sense : negative_unate;
        timing_type : preset;
        cell_rise (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "45.1469, 48.4904, 53.9371, 63.0976, 79.4873, 110.652, 172.195", \
            "46.3643, 49.7091, 55.1532, 64.3178, 80.7025, 111.87, 173.421", \
            "48.4825, 51.8249, 57.2699, 66.4319, 82.8028, 113.99, 175.531", \
            "52.1297, 55.4695, 60.9174, 70.0861, 86.4504, 117.632, 179.161", \
            "57.5943, 60.932, 66.3742, 75.532, 91.889, 123.113, 184.646", \
            "65.2883, 68.613, 74.0589, 83.1525, 99.4611, 130.598, 192.211", \
            "80.7453, 83.8155, 88.8513, 97.5295, 113.523, 144.483, 205.973" \
          );
        }
        rise_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "12.859, 17.4411, 25.9434, 42.4282, 75.5989, 143.043, 279.698", \
            "12.8573, 17.441, 25.9468, 42.4283, 75.6104, 143.026, 279.699", \
            "12.8586, 17.4409, 25.9475, 42.4287, 75.5987, 143.025, 279.701", \
            "12.8611, 17.4439, 25.9555, 42.4319, 75.6246, 143.025, 279.701", \
            "12.8769, 17.4599, 25.9712, 42.444, 75.6183, 143.029, 279.705", \
            "12.8933, 17.4534, 25.9172, 42.3169, 75.4539, 142.876, 279.622", \
            "11.6945, 16.0294, 24.2841, 40.6647, 73.9979, 141.773, 278.896" \
          );
        }
      }
      timing () {
        related_pin : "RESETN";
        timing_sense : negative_unate;
        timing_type : preset;
        when : "(CLK * SETN)";
        cell_rise (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "45.1469, 48.4904, 53.9371, 63.0976, 79.4873, 110.652, 172.195", \
            "46.3643, 49.7091, 55.1532, 64.3178, 80.7025, 111.87, 173.421", \
            "48.4825, 51.8249, 57.2699, 66.4319, 82.8028, 113.99, 175.531", \
            "52.1297, 55.4695, 60.9174, 70.0861, 86.4504, 117.632, 179.161", \
            "57.5943, 60.932, 66.3742, 75.532, 91.889, 123.113, 184.646", \
            "65.2883, 68.613, 74.0589, 83.1525, 99.4611, 130.598, 192.211", \
            "74.7866, 78.1729, 83.6291, 92.823, 109.216, 140.334, 201.782" \
          );
        }
        rise_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "12.859, 17.4411, 25.9434, 42.4282, 75.5989, 143.043, 279.698", \
            "12.8573, 17.441, 25.9468, 42.4283, 75.6104, 143.026, 279.699", \
            "12.8586, 17.4409, 25.9475, 42.4287, 75.5987, 143.025, 279.701", \
            "12.8611, 17.4439, 25.9555, 42.4319, 75.6246, 143.025, 279.701", \
            "12.8769, 17.4599, 25.9712, 42.444, 75.6183, 143.029, 279.705", \
            "12.8933, 17.4534, 25.9172, 42.3169, 75.4539, 142.876, 279.622", \
            "13.303, 17.8405, 26.2684, 42.623, 75.6606, 142.838, 279.469" \
          );
        }
      }
      timing () {
        related_pin : "RESETN";
        timing_sense : negative_unate;
        timing_type : preset;
        when : "(!CLK * SETN)";
        cell_rise (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "35.7727, 38.8319, 43.8902, 52.5848, 68.5549, 99.5422, 161.104", \
            "37.1603, 40.2191, 45.2733, 53.9668, 69.9301, 100.913, 162.485", \
            "39.9829, 43.0408, 48.0932, 56.7871, 72.7644, 103.73, 165.309", \
            "44.8325, 47.8669, 52.9452, 61.6238, 77.6178, 108.602, 170.163", \
            "52.1715, 55.2326, 60.2731, 68.9413, 84.9182, 115.929, 177.515", \
            "63.4319, 66.4865, 71.513, 80.1705, 96.1301, 127.077, 188.666", \
            "80.7453, 83.8155, 88.8513, 97.5295, 113.523, 144.483, 205.973" \
          );
        }
        rise_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "11.4959, 15.8474, 24.1604, 40.5975, 74.0207, 141.904, 279.098", \
            "11.496, 15.8474, 24.1575, 40.5992, 74.0207, 141.904, 279.035", \
            "11.493, 15.8466, 24.1606, 40.5979, 74.0161, 141.905, 279.091", \
            "11.4989, 15.8503, 24.1615, 40.5992, 74.0199, 141.905, 279.081", \
            "11.4907, 15.8518, 24.1703, 40.6068, 73.9975, 141.906, 279.079", \
            "11.5596, 15.8964, 24.175, 40.5477, 73.9279, 141.79, 279.058", \
            "11.6945, 16.0294, 24.2841, 40.6647, 73.9979, 141.773, 278.896" \
          );
        }
      }
      timing () {
        related_pin : "SETN";
        timing_sense : positive_unate;
        timing_type : clear;
        cell_fall (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "25.9505, 29.5392, 35.5181, 44.6689, 59.7222, 87.6507, 142.667", \
            "27.3152, 30.8981, 36.8647, 46.0045, 61.067, 89.0026, 144.013", \
            "30.035, 33.6108, 39.578, 48.7063, 63.7974, 91.7237, 146.735", \
            "35.1812, 38.7497, 44.6939, 53.8384, 68.9367, 96.9023, 151.9", \
            "43.4667, 47.1138, 53.0985, 62.2298, 77.283, 105.283, 160.306", \
            "55.4477, 59.2842, 65.4299, 74.7161, 89.8769, 117.887, 172.915", \
            "72.3356, 76.6756, 83.5065, 93.2444, 108.602, 136.672, 191.775" \
          );
        }
        fall_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "12.3044, 16.9749, 24.6889, 38.4314, 65.2768, 120.199, 233.117", \
            "12.3036, 16.9698, 24.6729, 38.4056, 65.2644, 120.16, 233.109", \
            "12.3203, 16.9853, 24.6864, 38.4107, 65.2624, 120.183, 233.116", \
            "12.4285, 17.0825, 24.7462, 38.4365, 65.2656, 120.172, 233.124", \
            "13.2741, 17.7906, 25.2273, 38.6787, 65.3308, 120.192, 233.111", \
            "14.8039, 19.195, 26.4316, 39.59, 65.9018, 120.513, 233.201", \
            "17.8775, 22.421, 29.4593, 42.0146, 67.4637, 121.186, 233.503" \
          );
        }
      }
      timing () {
        related_pin : "SETN";
        timing_sense : positive_unate;
        timing_type : clear;
        when : "CLK";
        cell_fall (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "25.9505, 29.5392, 35.5181, 44.6689, 59.7222, 87.6507, 142.667", \
            "27.3152, 30.8981, 36.8647, 46.0045, 61.067, 89.0026, 144.013", \
            "30.035, 33.6108, 39.578, 48.7063, 63.7974, 91.7237, 146.735", \
            "35.1812, 38.7497, 44.6939, 53.8384, 68.9367, 96.9023, 151.9", \
            "43.4667, 47.1138, 53.0985, 62.2298, 77.283, 105.283, 160.306", \
            "55.4477, 59.2842, 65.4299, 74.7161, 89.8769, 117.887, 172.915", \
            "72.3356, 76.6756, 83.5065, 93.2444, 108.602, 136.672, 191.775" \
          );
        }
        fall_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "12.3044, 16.9749, 24.6889, 38.4314, 65.2768, 120.199, 233.117", \
            "12.3036, 16.9698, 24.6729, 38.4056, 65.2644, 120.16, 233.109", \
            "12.3203, 16.9853, 24.6864, 38.4107, 65.2624, 120.183, 233.116", \
            "12.4285, 17.0825, 24.7462, 38.4365, 65.2656, 120.172, 233.124", \
            "13.2741, 17.7906, 25.2273, 38.6787, 65.3308, 120.192, 233.111", \
            "14.8039, 19.195, 26.4316, 39.59, 65.9018, 120.513, 233.201", \
            "17.8775, 22.421, 29.4593, 42.0146, 67.4637, 121.186, 233.503" \
          );
        }
      }
      timing () {
        related_pin : "SETN";
        timing_sense : positive_unate;
        timing_type : clear;
        when : "!CLK";
        cell_fall (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "23.5231, 26.6288, 31.6521, 39.6421, 53.8463, 81.4226, 136.374", \
            "24.7662, 27.8704, 32.8925, 40.8818, 55.1, 82.6657, 137.617", \
            "26.9766, 30.0817, 35.1017, 43.0751, 57.3144, 84.8874, 139.853", \
            "31.1794, 34.2659, 39.2627, 47.2301, 61.4747, 89.0638, 144.013", \
            "38.0147, 41.2617, 46.3654, 54.3731, 68.6113, 96.2432, 151.2", \
            "48.1198, 51.6675, 56.9877, 65.0916, 79.3746, 107.04, 162.018", \
            "62.9363, 66.9305, 72.4511, 80.6295, 94.9369, 122.578, 177.584" \
          );
        }
        fall_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "10.4051, 14.3726, 21.3265, 34.7114, 61.9152, 117.889, 231.876", \
            "10.4037, 14.3747, 21.3289, 34.7102, 61.9069, 117.897, 231.889", \
            "10.399, 14.3704, 21.3273, 34.7092, 61.8871, 117.872, 231.889", \
            "10.4897, 14.4306, 21.3445, 34.7019, 61.8858, 117.866, 231.878", \
            "11.4688, 15.3278, 22.0424, 35.1308, 62.0737, 117.895, 231.88", \
            "13.2488, 16.9731, 23.3917, 36.0384, 62.5665, 118.162, 232.023", \
            "16.1273, 19.5668, 25.4561, 37.3587, 63.1338, 118.43, 232.151" \
          );
        }
      }
      timing () {
        related_pin : "SETN";
        timing_sense : positive_unate;
        timing_type : preset;
        cell_rise (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "29.8483, 33.186, 38.6268, 47.7882, 64.1512, 95.322, 156.875", \
            "30.6091, 33.9486, 39.3867, 48.5414, 64.9097, 96.0817, 157.632", \
            "32.1745, 35.5144, 40.9477, 50.0939, 66.4757, 97.6453, 159.173", \
            "35.3012, 38.6384, 44.0671, 53.2133, 69.6126, 100.789, 162.336", \
            "40.4605, 43.8942, 49.4481, 58.7393, 75.1888, 106.398, 167.946", \
            "48.2606, 51.8174, 57.5194, 66.9745, 83.6385, 115.057, 176.695", \
            "59.2229, 63.0671, 69.1035, 78.8753, 95.7695, 127.275, 189.139" \
          );
        }
        rise_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "12.8364, 17.4198, 25.9396, 42.426, 75.6158, 143.032, 279.71", \
            "12.8375, 17.4215, 25.9394, 42.4253, 75.6269, 143.028, 279.703", \
            "12.8429, 17.4299, 25.9416, 42.4399, 75.6181, 143.028, 279.683", \
            "12.9267, 17.5107, 26.0097, 42.4799, 75.6449, 143.037, 279.703", \
            "13.4909, 18.1241, 26.6306, 43.0101, 76.0079, 143.198, 279.766", \
            "14.3289, 18.981, 27.4865, 43.8688, 76.7754, 143.811, 280.155", \
            "16.1848, 20.9026, 29.3487, 45.4594, 77.9287, 144.705, 280.686" \
          );
        }
      }
      timing () {
        related_pin : "SETN";
        timing_sense : positive_unate;
        timing_type : preset;
        when : "(CLK * !RESETN)";
        cell_rise (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "29.8483, 33.186, 38.6268, 47.7882, 64.1512, 95.322, 156.875", \
            "30.6091, 33.9486, 39.3867, 48.5414, 64.9097, 96.0817, 157.632", \
            "32.1745, 35.5144, 40.9477, 50.0939, 66.4757, 97.6453, 159.173", \
            "35.3012, 38.6384, 44.0671, 53.2133, 69.6126, 100.789, 162.336", \
            "40.4605, 43.8942, 49.4481, 58.7393, 75.1888, 106.398, 167.946", \
            "48.2606, 51.8174, 57.5194, 66.9745, 83.6385, 115.057, 176.695", \
            "59.2229, 63.0671, 69.1035, 78.8753, 95.7695, 127.275, 189.139" \
          );
        }
        rise_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "12.8364, 17.4198, 25.9396, 42.426, 75.6158, 143.032, 279.71", \
            "12.8375, 17.4215, 25.9394, 42.4253, 75.6269, 143.028, 279.703", \
            "12.8429, 17.4299, 25.9416, 42.4399, 75.6181, 143.028, 279.683", \
            "12.9267, 17.5107, 26.0097, 42.4799, 75.6449, 143.037, 279.703", \
            "13.4909, 18.1241, 26.6306, 43.0101, 76.0079, 143.198, 279.766", \
            "14.3289, 18.981, 27.4865, 43.8688, 76.7754, 143.811, 280.155", \
            "16.1848, 20.9026, 29.3487, 45.4594, 77.9287, 144.705, 280.686" \
          );
        }
      }
      timing () {
        related_pin : "SETN";
        timing_sense : positive_unate;
        timing_type : preset;
        when : "(!CLK * !RESETN)";
        cell_rise (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "26.1835, 29.2404, 34.2952, 43.0021, 58.9618, 89.948, 151.508", \
            "26.8509, 29.9086, 34.9627, 43.6644, 59.6297, 90.6047, 152.172", \
            "28.0683, 31.1225, 36.1694, 44.8592, 60.8451, 91.8258, 153.39", \
            "30.4493, 33.5135, 38.5547, 47.2357, 63.235, 94.2323, 155.782", \
            "34.2767, 37.4268, 42.5656, 51.3906, 67.4914, 98.5178, 160.11", \
            "40.5516, 43.8401, 49.1509, 58.1008, 74.2817, 105.476, 167.139", \
            "49.5126, 53.1093, 58.7435, 67.9764, 84.3547, 115.571, 177.374" \
          );
        }
        rise_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "11.4958, 15.8477, 24.1571, 40.6051, 74.0266, 141.907, 279.099", \
            "11.4958, 15.8479, 24.1596, 40.6053, 74.0222, 141.908, 279.001", \
            "11.4964, 15.8486, 24.1638, 40.6039, 74.0268, 141.908, 279.063", \
            "11.6413, 15.9736, 24.2639, 40.6636, 74.0542, 141.922, 279.104", \
            "12.1468, 16.5269, 24.8117, 41.1669, 74.4351, 142.159, 279.218", \
            "13.1464, 17.5118, 25.7024, 41.8904, 75.0422, 142.572, 279.484", \
            "15.216, 19.6139, 27.6638, 43.5026, 76.1371, 143.284, 279.897" \
          );
        }
      }
    }
  }
}
