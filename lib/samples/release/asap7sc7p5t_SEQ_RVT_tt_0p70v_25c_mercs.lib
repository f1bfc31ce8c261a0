/* Written by mercs from its own ngspice runs of the kit's extracted netlists, by bin/mercs chars/release.tcl. */
library (asap7sc7p5t_SEQ_RVT_tt_0p70v_25c_mercs) {
  comment : "mercs tt_0p70v_25c: tt models at 0.7 V, 25 C";
  delay_model : table_lookup;
  capacitive_load_unit (1,ff);
  current_unit : "1mA";
  leakage_power_unit : "1pW";
  pulling_resistance_unit : "1kohm";
  time_unit : "1ps";
  voltage_unit : "1V";
  voltage_map (VDD, 0.7);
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
  nom_temperature : 25;
  nom_voltage : 0.7;
  operating_conditions (PVT_0P7V_25C) {
    process : 1;
    temperature : 25;
    voltage : 0.7;
  }
  default_operating_conditions : PVT_0P7V_25C;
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
    cell_leakage_power : 214.561;
    leakage_power () {
      when : "(!CLK * !D * !RESETN * !SETN * !QN)";
      value : 204.46;
    }
    leakage_power () {
      when : "(!CLK * !D * !RESETN * SETN * QN)";
      value : 218.052;
    }
    leakage_power () {
      when : "(!CLK * !D * RESETN * !SETN * !QN)";
      value : 205.01;
    }
    leakage_power () {
      when : "(!CLK * !D * RESETN * SETN * !QN)";
      value : 241.952;
    }
    leakage_power () {
      when : "(!CLK * !D * RESETN * SETN * QN)";
      value : 228.572;
    }
    leakage_power () {
      when : "(!CLK * D * !RESETN * !SETN * !QN)";
      value : 221.752;
    }
    leakage_power () {
      when : "(!CLK * D * !RESETN * SETN * QN)";
      value : 250.99;
    }
    leakage_power () {
      when : "(!CLK * D * RESETN * !SETN * !QN)";
      value : 204.371;
    }
    leakage_power () {
      when : "(!CLK * D * RESETN * SETN * !QN)";
      value : 221.787;
    }
    leakage_power () {
      when : "(!CLK * D * RESETN * SETN * QN)";
      value : 246.987;
    }
    leakage_power () {
      when : "(CLK * !D * !RESETN * !SETN * !QN)";
      value : 180.124;
    }
    leakage_power () {
      when : "(CLK * !D * !RESETN * SETN * QN)";
      value : 180.949;
    }
    leakage_power () {
      when : "(CLK * !D * RESETN * !SETN * !QN)";
      value : 230.002;
    }
    leakage_power () {
      when : "(CLK * !D * RESETN * SETN * !QN)";
      value : 241.104;
    }
    leakage_power () {
      when : "(CLK * !D * RESETN * SETN * QN)";
      value : 194.752;
    }
    leakage_power () {
      when : "(CLK * D * !RESETN * !SETN * !QN)";
      value : 194.807;
    }
    leakage_power () {
      when : "(CLK * D * !RESETN * SETN * QN)";
      value : 195.885;
    }
    leakage_power () {
      when : "(CLK * D * RESETN * !SETN * !QN)";
      value : 204.844;
    }
    leakage_power () {
      when : "(CLK * D * RESETN * SETN * !QN)";
      value : 216.009;
    }
    leakage_power () {
      when : "(CLK * D * RESETN * SETN * QN)";
      value : 208.804;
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
      capacitance : 0.457561;
      rise_capacitance : 0.457561;
      fall_capacitance : 0.456972;
      max_transition : 320;
    }
    pin (D) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.553356;
      rise_capacitance : 0.553356;
      fall_capacitance : 0.551162;
      max_transition : 320;
    }
    pin (RESETN) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.608406;
      rise_capacitance : 0.608406;
      fall_capacitance : 0.607329;
      max_transition : 320;
    }
    pin (SETN) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.993527;
      rise_capacitance : 0.993527;
      fall_capacitance : 0.98455;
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
            "54.2742, 59.7258, 68.6225, 83.1475, 108.093, 155.343, 248.88", \
            "55.7347, 61.1847, 70.0772, 84.6031, 109.57, 156.802, 250.311", \
            "58.7195, 64.1747, 73.0642, 87.5943, 112.546, 159.822, 253.348", \
            "64.4852, 69.9372, 78.8332, 93.3718, 118.333, 165.559, 259.099", \
            "73.6688, 79.1233, 88.0187, 102.53, 127.505, 174.754, 268.285", \
            "86.8797, 92.3346, 101.221, 115.732, 140.697, 187.923, 281.47", \
            "105.001, 110.456, 119.328, 133.86, 158.818, 206.051, 299.6" \
          );
        }
        rise_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "19.6842, 27.2148, 40.4135, 64.8201, 113.451, 212.725, 415.227", \
            "19.684, 27.2135, 40.4141, 64.8207, 113.45, 212.745, 415.17", \
            "19.6848, 27.2148, 40.4167, 64.8211, 113.451, 212.728, 415.237", \
            "19.6837, 27.2131, 40.4156, 64.821, 113.451, 212.727, 415.23", \
            "19.6836, 27.2139, 40.4184, 64.8212, 113.446, 212.73, 415.287", \
            "19.6751, 27.2065, 40.408, 64.7973, 113.441, 212.718, 415.221", \
            "19.6646, 27.196, 40.4097, 64.8031, 113.442, 212.738, 415.239" \
          );
        }
        cell_fall (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "55.9335, 62.193, 71.8567, 85.9535, 108.559, 149.277, 228.218", \
            "57.4081, 63.6677, 73.3316, 87.4212, 110.033, 150.774, 229.701", \
            "60.3803, 66.6432, 76.3055, 90.4017, 113.016, 153.755, 232.661", \
            "66.1214, 72.3812, 82.0589, 96.1615, 118.776, 159.518, 238.434", \
            "75.4229, 81.6805, 91.3629, 105.47, 128.07, 168.873, 247.809", \
            "89.031, 95.285, 104.939, 119.049, 141.654, 182.419, 261.391", \
            "107.965, 114.18, 123.791, 137.875, 160.503, 201.26, 280.276" \
          );
        }
        fall_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "22.2955, 29.1201, 39.898, 58.827, 95.4457, 170.799, 326.7", \
            "22.2975, 29.1244, 39.9007, 58.8282, 95.4448, 170.8, 326.817", \
            "22.3161, 29.1393, 39.905, 58.8413, 95.4545, 170.802, 326.796", \
            "22.3568, 29.1821, 39.9545, 58.8691, 95.4681, 170.812, 326.755", \
            "22.3511, 29.1914, 39.9754, 58.8817, 95.4768, 170.813, 326.787", \
            "22.3552, 29.2032, 40.0051, 58.9011, 95.4847, 170.818, 326.598", \
            "22.2867, 29.1279, 39.9328, 58.8415, 95.4532, 170.806, 326.647" \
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
            "64.1253, 69.0232, 76.9936, 90.486, 114.962, 162.1, 255.603", \
            "65.5724, 70.462, 78.428, 91.9226, 116.429, 163.539, 257.051", \
            "68.1081, 73.0043, 80.974, 94.465, 118.978, 166.083, 259.589", \
            "72.6384, 77.5271, 85.4813, 98.9985, 123.459, 170.603, 264.117", \
            "80.2244, 85.1326, 93.0833, 106.578, 131.024, 178.234, 271.685", \
            "91.1682, 96.0538, 103.986, 117.444, 141.921, 189.104, 282.659", \
            "105.383, 110.286, 118.223, 131.714, 156.12, 203.091, 296.671" \
          );
        }
        rise_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "18.4154, 25.0212, 37.4727, 61.805, 111.184, 211.568, 414.959", \
            "18.4181, 25.0286, 37.472, 61.8025, 111.147, 211.569, 414.957", \
            "18.4157, 25.0211, 37.4613, 61.8032, 111.19, 211.567, 414.958", \
            "18.4138, 25.0278, 37.4722, 61.7967, 111.188, 211.568, 414.959", \
            "18.4276, 25.0302, 37.4715, 61.8151, 111.186, 211.569, 414.95", \
            "18.3444, 24.9318, 37.377, 61.7182, 111.131, 211.551, 414.952", \
            "18.6451, 25.2095, 37.5708, 61.7597, 110.883, 211.268, 414.622" \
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
            "64.1253, 69.0232, 76.9936, 90.486, 114.962, 162.1, 255.603", \
            "65.5724, 70.462, 78.428, 91.9226, 116.429, 163.539, 257.051", \
            "68.1081, 73.0043, 80.974, 94.465, 118.978, 166.083, 259.589", \
            "72.6384, 77.5271, 85.4813, 98.9985, 123.459, 170.603, 264.117", \
            "80.2244, 85.1326, 93.0833, 106.578, 131.024, 178.234, 271.685", \
            "91.1682, 96.0538, 103.986, 117.444, 141.921, 189.104, 282.659", \
            "105.383, 110.286, 118.223, 131.714, 156.12, 203.091, 296.671" \
          );
        }
        rise_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "18.4154, 25.0212, 37.4727, 61.805, 111.184, 211.568, 414.959", \
            "18.4181, 25.0286, 37.472, 61.8025, 111.147, 211.569, 414.957", \
            "18.4157, 25.0211, 37.4613, 61.8032, 111.19, 211.567, 414.958", \
            "18.4138, 25.0278, 37.4722, 61.7967, 111.188, 211.568, 414.959", \
            "18.4276, 25.0302, 37.4715, 61.8151, 111.186, 211.569, 414.95", \
            "18.3444, 24.9318, 37.377, 61.7182, 111.131, 211.551, 414.952", \
            "18.6451, 25.2095, 37.5708, 61.7597, 110.883, 211.268, 414.622" \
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
            "49.8985, 54.3666, 61.7766, 74.6568, 98.6903, 145.66, 239.211", \
            "51.3477, 55.8217, 63.2252, 76.1053, 100.143, 147.113, 240.643", \
            "54.4037, 58.876, 66.2744, 79.1495, 103.18, 150.162, 243.704", \
            "60.3269, 64.7945, 72.1773, 85.0621, 109.135, 156.093, 249.637", \
            "69.8256, 74.3206, 81.6954, 94.5466, 118.615, 165.635, 259.182", \
            "84.1735, 88.6299, 95.9733, 108.752, 132.783, 179.813, 273.375", \
            "104.902, 109.381, 116.758, 129.569, 153.584, 200.504, 294.04" \
          );
        }
        rise_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "16.4185, 22.7311, 34.9354, 59.3589, 109.173, 210.231, 414.193", \
            "16.4197, 22.7311, 34.9358, 59.3539, 109.173, 210.247, 414.262", \
            "16.4208, 22.731, 34.9267, 59.3508, 109.173, 210.242, 414.237", \
            "16.424, 22.7321, 34.929, 59.3595, 109.172, 210.237, 414.242", \
            "16.427, 22.7423, 34.9439, 59.3647, 109.172, 210.262, 414.208", \
            "16.452, 22.7283, 34.9115, 59.3069, 109.073, 210.228, 414.244", \
            "16.6515, 22.9229, 35.0725, 59.3797, 109.033, 210.047, 414.063" \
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
            "37.9469, 43.2923, 51.9924, 64.9065, 86.2377, 126.063, 204.721", \
            "39.4051, 44.7398, 53.4267, 66.3261, 87.6869, 127.484, 206.14", \
            "42.3487, 47.6868, 56.3515, 69.257, 90.6239, 130.429, 209.086", \
            "48.2196, 53.5359, 62.1823, 75.0671, 96.4722, 136.327, 214.947", \
            "58.825, 64.1506, 72.7922, 85.6959, 107.02, 146.933, 225.612", \
            "75.0207, 80.5784, 89.3277, 102.279, 123.618, 163.476, 242.186", \
            "97.6677, 103.828, 113.306, 126.728, 148.352, 188.367, 267.111" \
          );
        }
        fall_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "18.1272, 24.7319, 35.2364, 54.0053, 90.8713, 167.065, 324.115", \
            "18.1143, 24.704, 35.1985, 53.9643, 90.8485, 167.054, 324.114", \
            "18.1174, 24.7062, 35.1948, 53.9526, 90.8329, 167.052, 324.127", \
            "18.1579, 24.7444, 35.2269, 53.969, 90.8721, 167.048, 324.117", \
            "18.614, 25.0678, 35.4105, 54.0416, 90.8568, 167.035, 324.098", \
            "20.4237, 26.6184, 36.5696, 54.6823, 91.1078, 167.099, 323.959", \
            "24.0478, 30.2795, 39.8833, 57.3045, 92.8159, 167.932, 324.318" \
          );
        }
      }
      timing () {
        related_pin : "SETN";
        timing_sense : positive_unate;
        timing_type : clear;
        when : "(CLK * RESETN)";
        cell_fall (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "37.9469, 43.2923, 51.9924, 64.9065, 86.2377, 126.063, 204.721", \
            "39.4051, 44.7398, 53.4267, 66.3261, 87.6869, 127.484, 206.14", \
            "42.3487, 47.6868, 56.3515, 69.257, 90.6239, 130.429, 209.086", \
            "48.2196, 53.5359, 62.1823, 75.0671, 96.4722, 136.327, 214.947", \
            "58.825, 64.1506, 72.7922, 85.6959, 107.02, 146.933, 225.612", \
            "75.0207, 80.5784, 89.3277, 102.279, 123.618, 163.476, 242.186", \
            "97.6677, 103.828, 113.306, 126.728, 148.352, 188.367, 267.111" \
          );
        }
        fall_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "18.1272, 24.7319, 35.2364, 54.0053, 90.8713, 167.065, 324.115", \
            "18.1143, 24.704, 35.1985, 53.9643, 90.8485, 167.054, 324.114", \
            "18.1174, 24.7062, 35.1948, 53.9526, 90.8329, 167.052, 324.127", \
            "18.1579, 24.7444, 35.2269, 53.969, 90.8721, 167.048, 324.117", \
            "18.614, 25.0678, 35.4105, 54.0416, 90.8568, 167.035, 324.098", \
            "20.4237, 26.6184, 36.5696, 54.6823, 91.1078, 167.099, 323.959", \
            "24.0478, 30.2795, 39.8833, 57.3045, 92.8159, 167.932, 324.318" \
          );
        }
      }
      timing () {
        related_pin : "SETN";
        timing_sense : positive_unate;
        timing_type : clear;
        when : "(CLK * !RESETN)";
        cell_fall (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "35.6383, 39.8946, 46.7171, 58.133, 78.7075, 118.283, 196.915", \
            "37.0967, 41.354, 48.1741, 59.5943, 80.1677, 119.742, 198.403", \
            "40.0556, 44.3086, 51.1351, 62.5443, 83.1459, 122.706, 201.366", \
            "45.9094, 50.1586, 56.9658, 68.3827, 89.019, 128.604, 207.227", \
            "56.3444, 60.6205, 67.4556, 78.9047, 99.5299, 139.219, 217.875", \
            "71.9152, 76.4329, 83.5697, 95.3334, 116.162, 155.893, 234.549", \
            "93.4549, 98.3729, 105.997, 118.24, 139.461, 179.479, 258.3" \
          );
        }
        fall_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "15.2418, 20.4029, 30.0977, 49.0629, 87.2806, 165.36, 323.515", \
            "15.2468, 20.4068, 30.1013, 49.0656, 87.2806, 165.367, 323.513", \
            "15.2563, 20.4183, 30.1124, 49.0693, 87.2833, 165.365, 323.512", \
            "15.3015, 20.4727, 30.1564, 49.0919, 87.2936, 165.341, 323.514", \
            "15.7523, 20.8423, 30.4197, 49.2553, 87.3644, 165.405, 323.525", \
            "17.2581, 22.3651, 31.8889, 50.4981, 88.2592, 165.881, 323.678", \
            "20.0151, 25.0744, 34.4515, 52.7206, 90.123, 167.068, 324.38" \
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
            "33.5232, 38.059, 45.2674, 56.5545, 76.7734, 116.178, 194.742", \
            "34.9787, 39.5132, 46.7177, 58.0063, 78.2333, 117.631, 196.22", \
            "37.5914, 42.1219, 49.3275, 60.6109, 80.8591, 120.26, 198.843", \
            "42.4183, 46.9385, 54.1154, 65.3851, 85.6593, 125.076, 203.657", \
            "51.3101, 55.8679, 63.0307, 74.2688, 94.4902, 134.022, 212.602", \
            "64.8043, 69.7773, 77.2447, 88.637, 108.916, 148.357, 227.01", \
            "83.6392, 89.2725, 97.0465, 108.592, 128.919, 168.451, 247.17" \
          );
        }
        fall_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "14.8937, 20.4643, 30.0168, 48.4427, 86.0366, 163.822, 322.317", \
            "14.8913, 20.4612, 30.022, 48.4435, 86.0549, 163.77, 322.314", \
            "14.8933, 20.4624, 30.021, 48.4411, 86.047, 163.774, 322.315", \
            "14.8882, 20.4602, 30.0193, 48.4275, 86.0261, 163.822, 322.317", \
            "15.5116, 20.92, 30.2664, 48.4976, 86.0199, 163.805, 322.334", \
            "17.6641, 22.929, 31.9039, 49.6023, 86.5425, 163.976, 322.333", \
            "21.4868, 26.3335, 34.6087, 51.2912, 87.3781, 164.476, 322.52" \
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
            "42.4825, 47.3776, 55.3438, 68.8482, 93.3103, 140.44, 233.963", \
            "43.4678, 48.3615, 56.3209, 69.815, 94.2785, 141.408, 234.925", \
            "45.3863, 50.2789, 58.2336, 71.7355, 96.1893, 143.338, 236.839", \
            "49.2768, 54.1599, 62.1235, 75.5939, 100.087, 147.212, 240.726", \
            "56.6939, 61.6159, 69.5655, 83.0689, 107.557, 154.727, 248.24", \
            "68.4428, 73.5667, 81.7945, 95.6107, 120.355, 167.571, 261.119", \
            "86.213, 91.6697, 100.28, 114.436, 139.457, 187.01, 280.702" \
          );
        }
        rise_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "18.3833, 24.9972, 37.4448, 61.8011, 111.179, 211.595, 415.003", \
            "18.3819, 24.9979, 37.4417, 61.8034, 111.143, 211.579, 414.976", \
            "18.3882, 25.0008, 37.4476, 61.8003, 111.203, 211.572, 414.968", \
            "18.4037, 25.0246, 37.4669, 61.8276, 111.152, 211.574, 414.961", \
            "18.813, 25.375, 37.7219, 61.9791, 111.278, 211.601, 414.966", \
            "19.8714, 26.5337, 38.9644, 63.1201, 112.093, 212.102, 415.074", \
            "21.9057, 28.5989, 40.8839, 64.8381, 113.555, 213.188, 415.779" \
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
            "42.4825, 47.3776, 55.3438, 68.8482, 93.3103, 140.44, 233.963", \
            "43.4678, 48.3615, 56.3209, 69.815, 94.2785, 141.408, 234.925", \
            "45.3863, 50.2789, 58.2336, 71.7355, 96.1893, 143.338, 236.839", \
            "49.2768, 54.1599, 62.1235, 75.5939, 100.087, 147.212, 240.726", \
            "56.6939, 61.6159, 69.5655, 83.0689, 107.557, 154.727, 248.24", \
            "68.4428, 73.5667, 81.7945, 95.6107, 120.355, 167.571, 261.119", \
            "86.213, 91.6697, 100.28, 114.436, 139.457, 187.01, 280.702" \
          );
        }
        rise_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "18.3833, 24.9972, 37.4448, 61.8011, 111.179, 211.595, 415.003", \
            "18.3819, 24.9979, 37.4417, 61.8034, 111.143, 211.579, 414.976", \
            "18.3882, 25.0008, 37.4476, 61.8003, 111.203, 211.572, 414.968", \
            "18.4037, 25.0246, 37.4669, 61.8276, 111.152, 211.574, 414.961", \
            "18.813, 25.375, 37.7219, 61.9791, 111.278, 211.601, 414.966", \
            "19.8714, 26.5337, 38.9644, 63.1201, 112.093, 212.102, 415.074", \
            "21.9057, 28.5989, 40.8839, 64.8381, 113.555, 213.188, 415.779" \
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
            "36.0765, 40.5466, 47.9518, 60.8384, 84.8473, 131.859, 225.41", \
            "37.0034, 41.4736, 48.8738, 61.7693, 85.7691, 132.781, 226.335", \
            "38.6424, 43.108, 50.5145, 63.4, 87.4065, 134.418, 227.974", \
            "41.8586, 46.3296, 53.6897, 66.5449, 90.585, 137.595, 231.172", \
            "47.833, 52.3756, 59.8109, 72.7187, 96.8142, 143.838, 237.405", \
            "57.6986, 62.4209, 70.0911, 83.2223, 107.514, 154.675, 248.294", \
            "72.9264, 78.013, 86.0542, 99.5002, 123.885, 171.183, 264.965" \
          );
        }
        rise_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "16.4207, 22.7314, 34.9329, 59.3635, 109.179, 210.232, 414.213", \
            "16.4209, 22.7313, 34.9442, 59.3642, 109.18, 210.25, 414.264", \
            "16.4202, 22.7337, 34.9402, 59.3656, 109.18, 210.235, 414.228", \
            "16.4361, 22.7537, 34.9615, 59.3784, 109.181, 210.246, 414.254", \
            "16.9938, 23.2737, 35.3977, 59.6829, 109.361, 210.337, 414.231", \
            "18.13, 24.4181, 36.4767, 60.6359, 110.067, 210.827, 414.546", \
            "20.5424, 26.7689, 38.5356, 62.2313, 111.227, 211.525, 414.989" \
          );
        }
      }
    }
  }
}
