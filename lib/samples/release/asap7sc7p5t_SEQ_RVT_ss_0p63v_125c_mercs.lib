/* Written by mercs from its own ngspice runs of the kit's extracted netlists, by bin/mercs chars/release.tcl. */
library (asap7sc7p5t_SEQ_RVT_ss_0p63v_125c_mercs) {
  comment : "mercs ss_0p63v_125c: ss models at 0.63 V, 125 C";
  delay_model : table_lookup;
  capacitive_load_unit (1,ff);
  current_unit : "1mA";
  leakage_power_unit : "1pW";
  pulling_resistance_unit : "1kohm";
  time_unit : "1ps";
  voltage_unit : "1V";
  voltage_map (VDD, 0.63);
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
  nom_temperature : 125;
  nom_voltage : 0.63;
  operating_conditions (PVT_0P63V_125C) {
    process : 1;
    temperature : 125;
    voltage : 0.63;
  }
  default_operating_conditions : PVT_0P63V_125C;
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
    cell_leakage_power : 7487.06;
    leakage_power () {
      when : "(!CLK * !D * !RESETN * !SETN * !QN)";
      value : 5593.96;
    }
    leakage_power () {
      when : "(!CLK * !D * !RESETN * SETN * QN)";
      value : 7091.22;
    }
    leakage_power () {
      when : "(!CLK * !D * RESETN * !SETN * !QN)";
      value : 6432.75;
    }
    leakage_power () {
      when : "(!CLK * !D * RESETN * SETN * !QN)";
      value : 9020.55;
    }
    leakage_power () {
      when : "(!CLK * !D * RESETN * SETN * QN)";
      value : 7357.5;
    }
    leakage_power () {
      when : "(!CLK * D * !RESETN * !SETN * !QN)";
      value : 7984.67;
    }
    leakage_power () {
      when : "(!CLK * D * !RESETN * SETN * QN)";
      value : 9001.7;
    }
    leakage_power () {
      when : "(!CLK * D * RESETN * !SETN * !QN)";
      value : 8124.97;
    }
    leakage_power () {
      when : "(!CLK * D * RESETN * SETN * !QN)";
      value : 8588.81;
    }
    leakage_power () {
      when : "(!CLK * D * RESETN * SETN * QN)";
      value : 8657.52;
    }
    leakage_power () {
      when : "(CLK * !D * !RESETN * !SETN * !QN)";
      value : 5136.52;
    }
    leakage_power () {
      when : "(CLK * !D * !RESETN * SETN * QN)";
      value : 5499.57;
    }
    leakage_power () {
      when : "(CLK * !D * RESETN * !SETN * !QN)";
      value : 9924.14;
    }
    leakage_power () {
      when : "(CLK * !D * RESETN * SETN * !QN)";
      value : 10222.7;
    }
    leakage_power () {
      when : "(CLK * !D * RESETN * SETN * QN)";
      value : 5850.18;
    }
    leakage_power () {
      when : "(CLK * D * !RESETN * !SETN * !QN)";
      value : 5485.37;
    }
    leakage_power () {
      when : "(CLK * D * !RESETN * SETN * QN)";
      value : 5853.99;
    }
    leakage_power () {
      when : "(CLK * D * RESETN * !SETN * !QN)";
      value : 8706.54;
    }
    leakage_power () {
      when : "(CLK * D * RESETN * SETN * !QN)";
      value : 9004.55;
    }
    leakage_power () {
      when : "(CLK * D * RESETN * SETN * QN)";
      value : 6203.98;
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
      capacitance : 0.430686;
      rise_capacitance : 0.430678;
      fall_capacitance : 0.430686;
      max_transition : 320;
    }
    pin (D) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.526286;
      rise_capacitance : 0.526286;
      fall_capacitance : 0.523071;
      max_transition : 320;
    }
    pin (RESETN) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.579092;
      rise_capacitance : 0.579092;
      fall_capacitance : 0.578115;
      max_transition : 320;
    }
    pin (SETN) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.947932;
      rise_capacitance : 0.947932;
      fall_capacitance : 0.940099;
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
            "81.2912, 90.1219, 104.579, 128.346, 169.525, 248.093, 403.995", \
            "82.7694, 91.6092, 106.044, 129.823, 171.018, 249.563, 405.46", \
            "85.8435, 94.6719, 109.109, 132.884, 174.078, 252.622, 408.52", \
            "92.1373, 100.978, 115.419, 139.162, 180.398, 258.94, 414.799", \
            "103.577, 112.415, 126.832, 150.59, 191.834, 270.451, 426.277", \
            "121.375, 130.201, 144.652, 168.327, 209.539, 288.215, 444.072", \
            "146.723, 155.571, 169.997, 193.7, 234.914, 313.523, 469.403" \
          );
        }
        rise_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "32.3337, 44.7903, 66.6355, 107.403, 189.404, 356.894, 698.338", \
            "32.3396, 44.7894, 66.643, 107.416, 189.426, 356.896, 698.339", \
            "32.3421, 44.7915, 66.6364, 107.4, 189.372, 356.896, 698.339", \
            "32.3355, 44.7919, 66.6421, 107.418, 189.413, 356.896, 698.339", \
            "32.3415, 44.7901, 66.633, 107.43, 189.429, 356.898, 698.335", \
            "32.3306, 44.7837, 66.6248, 107.432, 189.435, 356.907, 698.334", \
            "32.3405, 44.7857, 66.6237, 107.387, 189.41, 356.947, 698.306" \
          );
        }
        cell_fall (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "87.4224, 97.772, 113.364, 135.787, 171.343, 234.77, 357.227", \
            "88.9138, 99.2626, 114.852, 137.283, 172.84, 236.284, 358.723", \
            "91.972, 102.314, 117.916, 140.33, 175.899, 239.349, 361.783", \
            "98.1358, 108.489, 124.09, 146.496, 182.117, 245.569, 367.999", \
            "109.448, 119.804, 135.417, 157.855, 193.457, 256.932, 379.379", \
            "127.29, 137.614, 153.211, 175.657, 211.237, 274.696, 397.241", \
            "152.995, 163.295, 178.853, 201.299, 236.894, 300.397, 422.946" \
          );
        }
        fall_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "38.6082, 49.2423, 65.8447, 94.805, 150.747, 266.447, 506.882", \
            "38.6074, 49.2424, 65.8463, 94.8037, 150.746, 266.447, 506.878", \
            "38.6277, 49.2541, 65.8589, 94.8123, 150.753, 266.45, 506.875", \
            "38.6615, 49.2896, 65.8892, 94.8425, 150.773, 266.459, 506.866", \
            "38.7255, 49.3632, 65.9575, 94.8954, 150.804, 266.476, 506.857", \
            "38.6488, 49.3051, 65.9379, 94.8771, 150.79, 266.476, 506.897", \
            "38.5243, 49.2014, 65.8632, 94.8468, 150.802, 266.478, 506.585" \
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
            "98.3943, 106.403, 119.431, 141.561, 182.064, 260.519, 416.341", \
            "99.7963, 107.826, 120.849, 142.976, 183.47, 261.923, 417.757", \
            "102.351, 110.363, 123.4, 145.512, 186.04, 264.532, 420.351", \
            "106.718, 114.739, 127.761, 149.867, 190.436, 268.884, 424.708", \
            "114.095, 122.064, 135.117, 157.262, 197.751, 276.227, 432.066", \
            "124.864, 132.853, 145.848, 168.003, 208.488, 287.047, 442.832", \
            "136.879, 144.907, 157.859, 179.914, 220.21, 298.681, 454.576" \
          );
        }
        rise_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "30.4375, 41.429, 62.0974, 102.84, 185.958, 355.261, 697.87", \
            "30.4355, 41.4237, 62.1127, 102.845, 185.958, 355.24, 697.871", \
            "30.4376, 41.4311, 62.0985, 102.832, 185.955, 355.238, 697.867", \
            "30.4376, 41.4286, 62.0858, 102.845, 185.949, 355.235, 697.862", \
            "30.4395, 41.4313, 62.0946, 102.839, 185.954, 355.228, 697.849", \
            "30.5284, 41.4903, 62.1673, 102.88, 185.971, 355.232, 697.843", \
            "30.6436, 41.538, 62.0227, 102.576, 185.643, 354.973, 697.722" \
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
            "98.3943, 106.403, 119.431, 141.561, 182.064, 260.519, 416.341", \
            "99.7963, 107.826, 120.849, 142.976, 183.47, 261.923, 417.757", \
            "102.351, 110.363, 123.4, 145.512, 186.04, 264.532, 420.351", \
            "106.718, 114.739, 127.761, 149.867, 190.436, 268.884, 424.708", \
            "114.095, 122.064, 135.117, 157.262, 197.751, 276.227, 432.066", \
            "124.864, 132.853, 145.848, 168.003, 208.488, 287.047, 442.832", \
            "136.879, 144.907, 157.859, 179.914, 220.21, 298.681, 454.576" \
          );
        }
        rise_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "30.4375, 41.429, 62.0974, 102.84, 185.958, 355.261, 697.87", \
            "30.4355, 41.4237, 62.1127, 102.845, 185.958, 355.24, 697.871", \
            "30.4376, 41.4311, 62.0985, 102.832, 185.955, 355.238, 697.867", \
            "30.4376, 41.4286, 62.0858, 102.845, 185.949, 355.235, 697.862", \
            "30.4395, 41.4313, 62.0946, 102.839, 185.954, 355.228, 697.849", \
            "30.5284, 41.4903, 62.1673, 102.88, 185.971, 355.232, 697.843", \
            "30.6436, 41.538, 62.0227, 102.576, 185.643, 354.973, 697.722" \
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
            "76.2775, 83.6623, 95.8494, 117.158, 157.067, 235.433, 391.406", \
            "77.5589, 84.9508, 97.1322, 118.433, 158.351, 236.701, 392.685", \
            "80.3547, 87.7453, 99.9311, 121.225, 161.13, 239.545, 395.467", \
            "86.2312, 93.6252, 105.811, 127.035, 167.081, 245.45, 401.363", \
            "96.708, 104.091, 116.283, 137.536, 177.632, 255.871, 411.793", \
            "112.643, 120.031, 132.141, 153.371, 193.339, 271.768, 427.757", \
            "134.884, 142.264, 154.349, 175.53, 215.408, 293.779, 449.802" \
          );
        }
        rise_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "27.6046, 38.0575, 58.3778, 99.3651, 183.151, 353.6, 697.063", \
            "27.6047, 38.0594, 58.3616, 99.3626, 183.148, 353.587, 697.063", \
            "27.612, 38.0574, 58.3643, 99.3337, 183.161, 353.584, 697.059", \
            "27.5985, 38.0611, 58.3909, 99.3395, 183.145, 353.587, 697.062", \
            "27.6126, 38.0676, 58.4036, 99.3684, 183.146, 353.582, 697.066", \
            "27.6653, 38.1279, 58.4398, 99.373, 183.161, 353.59, 697.065", \
            "27.8613, 38.2537, 58.4663, 99.2748, 182.991, 353.426, 697.006" \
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
            "60.402, 69.3188, 83.4125, 103.79, 137.19, 199.041, 321.089", \
            "61.7245, 70.6115, 84.6759, 105.027, 138.432, 200.295, 322.326", \
            "64.4594, 73.3361, 87.3666, 107.723, 141.142, 202.995, 325.014", \
            "70.0788, 78.9408, 92.9911, 113.312, 146.779, 208.681, 330.704", \
            "80.8699, 89.7046, 103.633, 123.961, 157.376, 219.42, 341.482", \
            "98.8128, 107.877, 121.892, 142.229, 175.578, 237.583, 359.648", \
            "122.602, 132.218, 146.798, 167.542, 201.193, 263.205, 385.288" \
          );
        }
        fall_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "31.1792, 41.4773, 57.5625, 86.2009, 142.447, 259.478, 501.647", \
            "31.1299, 41.4014, 57.4775, 86.1198, 142.404, 259.464, 501.65", \
            "31.1192, 41.3775, 57.4406, 86.0847, 142.391, 259.521, 501.653", \
            "31.1468, 41.4069, 57.4678, 86.0987, 142.382, 259.469, 501.656", \
            "31.3155, 41.5435, 57.5736, 86.1438, 142.4, 259.531, 501.665", \
            "33.5188, 43.3268, 58.7641, 86.719, 142.495, 259.435, 501.605", \
            "38.0981, 47.5819, 62.4467, 89.4471, 144.159, 260.248, 501.751" \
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
            "60.402, 69.3188, 83.4125, 103.79, 137.19, 199.041, 321.089", \
            "61.7245, 70.6115, 84.6759, 105.027, 138.432, 200.295, 322.326", \
            "64.4594, 73.3361, 87.3666, 107.723, 141.142, 202.995, 325.014", \
            "70.0788, 78.9408, 92.9911, 113.312, 146.779, 208.681, 330.704", \
            "80.8699, 89.7046, 103.633, 123.961, 157.376, 219.42, 341.482", \
            "98.8128, 107.877, 121.892, 142.229, 175.578, 237.583, 359.648", \
            "122.602, 132.218, 146.798, 167.542, 201.193, 263.205, 385.288" \
          );
        }
        fall_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "31.1792, 41.4773, 57.5625, 86.2009, 142.447, 259.478, 501.647", \
            "31.1299, 41.4014, 57.4775, 86.1198, 142.404, 259.464, 501.65", \
            "31.1192, 41.3775, 57.4406, 86.0847, 142.391, 259.521, 501.653", \
            "31.1468, 41.4069, 57.4678, 86.0987, 142.382, 259.469, 501.656", \
            "31.3155, 41.5435, 57.5736, 86.1438, 142.4, 259.531, 501.665", \
            "33.5188, 43.3268, 58.7641, 86.719, 142.495, 259.435, 501.605", \
            "38.0981, 47.5819, 62.4467, 89.4471, 144.159, 260.248, 501.751" \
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
            "56.2196, 63.1114, 74.0734, 92.143, 124.3, 185.765, 307.685", \
            "57.555, 64.4441, 75.4026, 93.4757, 125.638, 187.099, 309.01", \
            "60.2992, 67.1877, 78.1459, 96.2192, 128.454, 189.913, 311.753", \
            "65.9262, 72.8146, 83.7601, 101.827, 134.115, 195.57, 317.398", \
            "76.6695, 83.5453, 94.4588, 112.494, 144.811, 206.388, 328.283", \
            "93.8827, 101.017, 112.163, 130.39, 162.682, 224.294, 346.245", \
            "116.216, 123.852, 135.724, 154.816, 187.834, 249.826, 371.812" \
          );
        }
        fall_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "25.5469, 33.6369, 48.6997, 77.9061, 136.646, 256.909, 500.854", \
            "25.546, 33.647, 48.7017, 77.8952, 136.641, 256.892, 500.825", \
            "25.5539, 33.6603, 48.7124, 77.9014, 136.637, 256.882, 500.815", \
            "25.5881, 33.7001, 48.7398, 77.9123, 136.629, 256.879, 500.821", \
            "25.7989, 33.8915, 48.8875, 77.999, 136.665, 256.808, 500.809", \
            "27.7431, 35.6405, 50.3291, 78.9699, 137.229, 257.078, 500.909", \
            "31.5321, 39.494, 54.1379, 82.4783, 140.128, 258.931, 501.743" \
          );
        }
      }
      timing () {
        related_pin : "SETN";
        timing_sense : positive_unate;
        timing_type : clear;
        when : "(!CLK * D) + (!CLK * RESETN)";
        cell_fall (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "53.0674, 60.4436, 71.9238, 89.5861, 120.994, 182.158, 303.974", \
            "54.4674, 61.8443, 73.3197, 90.9843, 122.402, 183.562, 305.372", \
            "57.071, 64.4505, 75.9362, 93.6086, 125.064, 186.218, 307.988", \
            "61.6569, 69.0243, 80.4977, 98.1214, 129.656, 190.787, 312.563", \
            "69.9693, 77.2802, 88.7182, 106.307, 137.789, 199.081, 320.896", \
            "83.8375, 91.5269, 103.121, 120.741, 152.12, 213.449, 335.255", \
            "101.928, 110.368, 122.419, 140.374, 172.033, 233.303, 355.212" \
          );
        }
        fall_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "24.9871, 33.5591, 48.1271, 76.2619, 133.903, 253.746, 498.459", \
            "24.9873, 33.5652, 48.1337, 76.2559, 133.899, 253.748, 498.458", \
            "24.985, 33.5623, 48.1296, 76.2568, 133.911, 253.755, 498.457", \
            "24.9751, 33.5531, 48.1337, 76.2523, 133.907, 253.798, 498.46", \
            "25.0557, 33.6046, 48.1251, 76.2093, 133.866, 253.789, 498.453", \
            "27.7304, 35.8358, 49.7061, 77.0388, 134.096, 253.757, 498.404", \
            "32.8065, 40.4323, 53.4766, 79.6845, 135.549, 254.525, 498.714" \
          );
        }
      }
      timing () {
        related_pin : "SETN";
        timing_sense : positive_unate;
        timing_type : clear;
        when : "(!CLK * !D * !RESETN)";
        cell_fall (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "50.5238, 56.6367, 66.5699, 83.5751, 114.954, 176.217, 298.173", \
            "51.9167, 58.0245, 67.9622, 84.9645, 116.356, 177.601, 299.572", \
            "54.5244, 60.6312, 70.5613, 87.5685, 119.004, 180.219, 302.228", \
            "58.9805, 65.0884, 75.0291, 92.0063, 123.528, 184.76, 306.746", \
            "67.0936, 73.1865, 83.072, 100.103, 131.597, 192.908, 314.826", \
            "80.1344, 86.5909, 96.8909, 114.202, 145.739, 207.158, 329.168", \
            "96.6494, 103.775, 114.891, 133.008, 165.151, 226.839, 348.937" \
          );
        }
        fall_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "21.5467, 29.226, 43.9321, 73.1744, 132.661, 253.976, 498.991", \
            "21.5533, 29.2336, 43.9315, 73.2018, 132.632, 253.974, 498.99", \
            "21.5511, 29.2345, 43.9354, 73.2044, 132.657, 253.97, 498.985", \
            "21.5674, 29.2502, 43.9508, 73.1873, 132.658, 253.966, 498.987", \
            "21.7123, 29.3733, 44.0409, 73.2076, 132.657, 253.976, 499.001", \
            "24.1219, 31.6708, 45.981, 74.6288, 133.502, 254.34, 499.089", \
            "28.4251, 36.0248, 50.2078, 78.2951, 136.281, 256.091, 499.972" \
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
            "64.1425, 72.1551, 85.191, 107.392, 147.862, 226.332, 382.244", \
            "65.1843, 73.1905, 86.2249, 108.422, 148.853, 227.332, 383.233", \
            "67.157, 75.1637, 88.1816, 110.369, 150.83, 229.268, 385.155", \
            "71.2014, 79.2021, 92.2237, 114.356, 154.817, 233.238, 389.13", \
            "79.4388, 87.4211, 100.377, 122.534, 163.037, 241.487, 397.338", \
            "94.4208, 102.593, 115.766, 138.035, 178.548, 257.031, 412.87", \
            "117.963, 126.589, 140.359, 163.274, 204.384, 283.066, 438.969" \
          );
        }
        rise_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "30.3841, 41.382, 62.1003, 102.904, 186.076, 355.399, 698.08", \
            "30.3704, 41.3726, 62.0736, 102.866, 186.041, 355.354, 698.038", \
            "30.3619, 41.3588, 62.0738, 102.842, 186.006, 355.299, 697.992", \
            "30.3666, 41.366, 62.0807, 102.839, 185.983, 355.277, 697.955", \
            "30.4783, 41.4691, 62.1553, 102.891, 185.997, 355.3, 697.925", \
            "31.9481, 42.8631, 63.3139, 103.696, 186.417, 355.427, 697.913", \
            "34.6836, 45.7886, 66.2687, 106.49, 188.501, 356.725, 698.503" \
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
            "64.1425, 72.1551, 85.191, 107.392, 147.862, 226.332, 382.244", \
            "65.1843, 73.1905, 86.2249, 108.422, 148.853, 227.332, 383.233", \
            "67.157, 75.1637, 88.1816, 110.369, 150.83, 229.268, 385.155", \
            "71.2014, 79.2021, 92.2237, 114.356, 154.817, 233.238, 389.13", \
            "79.4388, 87.4211, 100.377, 122.534, 163.037, 241.487, 397.338", \
            "94.4208, 102.593, 115.766, 138.035, 178.548, 257.031, 412.87", \
            "117.963, 126.589, 140.359, 163.274, 204.384, 283.066, 438.969" \
          );
        }
        rise_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "30.3841, 41.382, 62.1003, 102.904, 186.076, 355.399, 698.08", \
            "30.3704, 41.3726, 62.0736, 102.866, 186.041, 355.354, 698.038", \
            "30.3619, 41.3588, 62.0738, 102.842, 186.006, 355.299, 697.992", \
            "30.3666, 41.366, 62.0807, 102.839, 185.983, 355.277, 697.955", \
            "30.4783, 41.4691, 62.1553, 102.891, 185.997, 355.3, 697.925", \
            "31.9481, 42.8631, 63.3139, 103.696, 186.417, 355.427, 697.913", \
            "34.6836, 45.7886, 66.2687, 106.49, 188.501, 356.725, 698.503" \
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
            "54.8469, 62.2332, 74.4474, 95.7701, 135.673, 214.062, 370.09", \
            "55.9359, 63.3314, 75.546, 96.868, 136.785, 215.176, 371.185", \
            "57.7606, 65.1519, 77.3706, 98.6855, 138.614, 216.995, 373.035", \
            "61.1146, 68.508, 80.6864, 101.993, 141.914, 220.335, 376.371", \
            "67.8796, 75.2446, 87.3609, 108.616, 148.631, 227.008, 383.087", \
            "79.9323, 87.567, 100.023, 121.537, 161.59, 240.066, 396.111", \
            "99.7913, 107.945, 120.953, 142.952, 183.36, 262.083, 418.22" \
          );
        }
        rise_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "27.6079, 38.0616, 58.4123, 99.3816, 183.182, 353.555, 697.102", \
            "27.5975, 38.0618, 58.4005, 99.3804, 183.177, 353.612, 697.1", \
            "27.5996, 38.06, 58.3913, 99.3791, 183.165, 353.618, 697.101", \
            "27.6076, 38.0677, 58.3807, 99.3881, 183.166, 353.626, 697.1", \
            "27.7924, 38.228, 58.5178, 99.4334, 183.197, 353.605, 697.107", \
            "29.4681, 39.8976, 59.9364, 100.494, 183.883, 353.938, 697.209", \
            "32.7938, 43.2382, 63.0363, 103.029, 185.751, 355.042, 697.822" \
          );
        }
      }
    }
  }
}
