/* Written by mercs from its own ngspice runs of the kit's extracted netlists, by bin/mercs chars/release.tcl. */
library (asap7sc7p5t_SEQ_RVT_ff_0p77v_125c_mercs) {
  comment : "mercs ff_0p77v_125c: ff models at 0.77 V, 125 C";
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
  nom_temperature : 125;
  nom_voltage : 0.77;
  operating_conditions (PVT_0P77V_125C) {
    process : 1;
    temperature : 125;
    voltage : 0.77;
  }
  default_operating_conditions : PVT_0P77V_125C;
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
    cell_leakage_power : 19495.7;
    leakage_power () {
      when : "(!CLK * !D * !RESETN * !SETN * !QN)";
      value : 15470;
    }
    leakage_power () {
      when : "(!CLK * !D * !RESETN * SETN * QN)";
      value : 18771.4;
    }
    leakage_power () {
      when : "(!CLK * !D * RESETN * !SETN * !QN)";
      value : 17186;
    }
    leakage_power () {
      when : "(!CLK * !D * RESETN * SETN * !QN)";
      value : 23567.4;
    }
    leakage_power () {
      when : "(!CLK * !D * RESETN * SETN * QN)";
      value : 19658;
    }
    leakage_power () {
      when : "(!CLK * D * !RESETN * !SETN * !QN)";
      value : 20686.8;
    }
    leakage_power () {
      when : "(!CLK * D * !RESETN * SETN * QN)";
      value : 23442.7;
    }
    leakage_power () {
      when : "(!CLK * D * RESETN * !SETN * !QN)";
      value : 20325.3;
    }
    leakage_power () {
      when : "(!CLK * D * RESETN * SETN * !QN)";
      value : 21887.7;
    }
    leakage_power () {
      when : "(!CLK * D * RESETN * SETN * QN)";
      value : 22557.5;
    }
    leakage_power () {
      when : "(CLK * !D * !RESETN * !SETN * !QN)";
      value : 13937.1;
    }
    leakage_power () {
      when : "(CLK * !D * !RESETN * SETN * QN)";
      value : 14386.1;
    }
    leakage_power () {
      when : "(CLK * !D * RESETN * !SETN * !QN)";
      value : 24938;
    }
    leakage_power () {
      when : "(CLK * !D * RESETN * SETN * !QN)";
      value : 25925.2;
    }
    leakage_power () {
      when : "(CLK * !D * RESETN * SETN * QN)";
      value : 15562.5;
    }
    leakage_power () {
      when : "(CLK * D * !RESETN * !SETN * !QN)";
      value : 15124.7;
    }
    leakage_power () {
      when : "(CLK * D * !RESETN * SETN * QN)";
      value : 15573.2;
    }
    leakage_power () {
      when : "(CLK * D * RESETN * !SETN * !QN)";
      value : 21591.1;
    }
    leakage_power () {
      when : "(CLK * D * RESETN * SETN * !QN)";
      value : 22575;
    }
    leakage_power () {
      when : "(CLK * D * RESETN * SETN * QN)";
      value : 16748.8;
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
      capacitance : 0.503728;
      rise_capacitance : 0.503728;
      fall_capacitance : 0.50357;
      max_transition : 320;
    }
    pin (D) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.638741;
      rise_capacitance : 0.638741;
      fall_capacitance : 0.635808;
      max_transition : 320;
    }
    pin (RESETN) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.680597;
      rise_capacitance : 0.680597;
      fall_capacitance : 0.679291;
      max_transition : 320;
    }
    pin (SETN) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 1.09014;
      rise_capacitance : 1.09014;
      fall_capacitance : 1.08366;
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
            "41.1851, 45.2491, 52.0437, 63.3903, 82.6506, 118.378, 188.59", \
            "42.4229, 46.4863, 53.2774, 64.621, 83.886, 119.612, 189.824", \
            "44.9148, 48.9803, 55.7753, 67.1118, 86.3896, 122.113, 192.323", \
            "49.0997, 53.1646, 59.9602, 71.2977, 90.5801, 126.318, 196.527", \
            "54.9804, 59.0376, 65.816, 77.1528, 96.4504, 132.191, 202.385", \
            "63.0688, 67.1283, 73.9071, 85.2405, 104.502, 140.213, 210.459", \
            "73.5818, 77.628, 84.3843, 95.7403, 114.993, 150.705, 220.909" \
          );
        }
        rise_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "16.246, 22.263, 32.9536, 52.3802, 90.6067, 168.386, 327.023", \
            "16.2508, 22.263, 32.9537, 52.3802, 90.6183, 168.386, 327.023", \
            "16.2465, 22.2601, 32.9536, 52.3805, 90.6207, 168.384, 327.023", \
            "16.2472, 22.2615, 32.9532, 52.3809, 90.6208, 168.385, 327.023", \
            "16.2408, 22.2505, 32.9305, 52.3687, 90.6177, 168.383, 327.022", \
            "16.2344, 22.2453, 32.936, 52.362, 90.6052, 168.347, 327.055", \
            "16.2127, 22.2117, 32.8995, 52.3344, 90.5998, 168.356, 327.004" \
          );
        }
        cell_fall (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "41.3735, 45.9425, 53.3452, 64.655, 82.6336, 114.406, 175.295", \
            "42.6061, 47.1751, 54.5723, 65.8896, 83.8684, 115.646, 176.535", \
            "45.0703, 49.6404, 57.04, 68.3531, 86.3327, 118.121, 179.019", \
            "49.3369, 53.9012, 61.3027, 72.6098, 90.5951, 122.39, 183.303", \
            "55.4219, 59.9726, 67.3441, 78.6482, 96.64, 128.481, 189.345", \
            "63.8779, 68.3998, 75.7458, 87.0326, 105.036, 136.848, 197.779", \
            "75.1512, 79.645, 86.9634, 98.2558, 116.268, 148.113, 209.028" \
          );
        }
        fall_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "18.3147, 23.7099, 32.7154, 48.5812, 78.8047, 140.009, 266.191", \
            "18.3186, 23.7123, 32.7176, 48.5843, 78.8035, 139.991, 266.191", \
            "18.3201, 23.7184, 32.7244, 48.5906, 78.8101, 140.012, 266.194", \
            "18.3044, 23.7079, 32.7196, 48.5884, 78.8124, 140.006, 266.194", \
            "18.291, 23.6925, 32.7064, 48.572, 78.7933, 139.98, 266.191", \
            "18.2557, 23.6524, 32.6625, 48.5378, 78.781, 139.991, 266.174", \
            "18.4222, 23.7795, 32.7488, 48.5776, 78.8119, 140.008, 266.191" \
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
            "49.1573, 52.9212, 59.1761, 69.7291, 88.4965, 124.066, 194.232", \
            "50.1763, 53.9436, 60.1891, 70.7489, 89.5101, 125.097, 195.253", \
            "51.826, 55.5922, 61.8341, 72.3948, 91.1799, 126.726, 196.923", \
            "54.4883, 58.2537, 64.5, 75.0614, 93.8032, 129.401, 199.567", \
            "57.9247, 61.6993, 67.9456, 78.4877, 97.2709, 132.865, 203.045", \
            "65.0728, 68.5896, 74.4203, 84.4454, 102.723, 138.077, 208.264", \
            "82.723, 86.2505, 92.1106, 102.198, 120.53, 155.874, 225.983" \
          );
        }
        rise_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "15.4729, 20.9038, 30.927, 50.1385, 88.7476, 167.241, 326.636", \
            "15.4725, 20.9037, 30.9303, 50.1366, 88.7479, 167.247, 326.637", \
            "15.4726, 20.903, 30.9239, 50.1366, 88.7465, 167.235, 326.633", \
            "15.4771, 20.9078, 30.9291, 50.1406, 88.7487, 167.243, 326.629", \
            "15.4946, 20.9375, 30.9614, 50.1681, 88.7634, 167.244, 326.631", \
            "14.2509, 19.4029, 29.0853, 48.0769, 86.8471, 165.871, 325.768", \
            "14.4297, 19.5915, 29.2899, 48.2948, 86.9861, 165.853, 325.771" \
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
            "39.1928, 42.7241, 48.5956, 58.648, 76.9698, 112.325, 182.515", \
            "40.411, 43.9419, 49.8199, 59.8712, 78.1997, 113.56, 183.735", \
            "42.9469, 46.4784, 52.3459, 62.4012, 80.7423, 116.092, 186.271", \
            "47.3638, 50.8891, 56.7665, 66.8059, 85.1467, 120.479, 190.685", \
            "54.1402, 57.6676, 63.5234, 73.5724, 91.9136, 127.268, 197.445", \
            "65.0728, 68.5896, 74.4203, 84.4454, 102.723, 138.077, 208.264", \
            "82.723, 86.2505, 92.1106, 102.198, 120.53, 155.874, 225.983" \
          );
        }
        rise_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "14.1599, 19.3287, 29.0482, 48.1319, 86.9212, 165.943, 325.851", \
            "14.1595, 19.327, 29.0479, 48.1303, 86.9216, 165.944, 325.846", \
            "14.1588, 19.328, 29.0492, 48.1337, 86.9065, 165.945, 325.856", \
            "14.1653, 19.3329, 29.0549, 48.1334, 86.9093, 165.946, 325.842", \
            "14.1773, 19.3543, 29.0707, 48.165, 86.9191, 165.948, 325.846", \
            "14.2509, 19.4029, 29.0853, 48.0769, 86.8471, 165.871, 325.768", \
            "14.4297, 19.5915, 29.2899, 48.2948, 86.9861, 165.853, 325.771" \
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
            "49.1573, 52.9212, 59.1761, 69.7291, 88.4965, 124.066, 194.232", \
            "50.1763, 53.9436, 60.1891, 70.7489, 89.5101, 125.097, 195.253", \
            "51.826, 55.5922, 61.8341, 72.3948, 91.1799, 126.726, 196.923", \
            "54.4883, 58.2537, 64.5, 75.0614, 93.8032, 129.401, 199.567", \
            "57.9247, 61.6993, 67.9456, 78.4877, 97.2709, 132.865, 203.045", \
            "62.0104, 65.7632, 71.9738, 82.4725, 101.158, 136.681, 206.901", \
            "64.7973, 68.7157, 75.1191, 85.8028, 104.626, 140.166, 210.17" \
          );
        }
        rise_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "15.4729, 20.9038, 30.927, 50.1385, 88.7476, 167.241, 326.636", \
            "15.4725, 20.9037, 30.9303, 50.1366, 88.7479, 167.247, 326.637", \
            "15.4726, 20.903, 30.9239, 50.1366, 88.7465, 167.235, 326.633", \
            "15.4771, 20.9078, 30.9291, 50.1406, 88.7487, 167.243, 326.629", \
            "15.4946, 20.9375, 30.9614, 50.1681, 88.7634, 167.244, 326.631", \
            "15.6449, 21.0309, 30.9879, 50.0716, 88.6056, 167.094, 326.566", \
            "16.7103, 22.1311, 32.0269, 50.9853, 89.1709, 167.236, 326.454" \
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
            "28.3325, 32.3725, 39.1146, 49.4179, 66.2392, 97.1005, 157.654", \
            "29.502, 33.5353, 40.2774, 50.5784, 67.404, 98.264, 158.828", \
            "31.8874, 35.9143, 42.6378, 52.9327, 69.7858, 100.656, 161.211", \
            "36.419, 40.4303, 47.1277, 57.4246, 74.2868, 105.189, 165.736", \
            "43.5103, 47.588, 54.322, 64.5998, 81.4377, 112.33, 172.862", \
            "53.3008, 57.555, 64.4508, 74.8945, 91.8335, 122.759, 183.295", \
            "66.9801, 71.6984, 79.2251, 90.1202, 107.267, 138.258, 198.879" \
          );
        }
        fall_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "15.0954, 20.2888, 28.9608, 44.4598, 74.6602, 136.451, 263.673", \
            "15.0929, 20.2841, 28.9451, 44.4429, 74.6589, 136.444, 263.677", \
            "15.1236, 20.3149, 28.971, 44.4784, 74.6567, 136.422, 263.664", \
            "15.3121, 20.4738, 29.0894, 44.5472, 74.6853, 136.446, 263.662", \
            "16.603, 21.5623, 29.8725, 44.9841, 74.8809, 136.456, 263.694", \
            "18.7539, 23.5393, 31.5937, 46.3128, 75.7439, 136.956, 263.856", \
            "22.8206, 27.6756, 35.4243, 49.4633, 77.8768, 138.036, 264.275" \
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
            "28.3325, 32.3725, 39.1146, 49.4179, 66.2392, 97.1005, 157.654", \
            "29.502, 33.5353, 40.2774, 50.5784, 67.404, 98.264, 158.828", \
            "31.8874, 35.9143, 42.6378, 52.9327, 69.7858, 100.656, 161.211", \
            "36.419, 40.4303, 47.1277, 57.4246, 74.2868, 105.189, 165.736", \
            "43.5103, 47.588, 54.322, 64.5998, 81.4377, 112.33, 172.862", \
            "53.3008, 57.555, 64.4508, 74.8945, 91.8335, 122.759, 183.295", \
            "66.9801, 71.6984, 79.2251, 90.1202, 107.267, 138.258, 198.879" \
          );
        }
        fall_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "15.0954, 20.2888, 28.9608, 44.4598, 74.6602, 136.451, 263.673", \
            "15.0929, 20.2841, 28.9451, 44.4429, 74.6589, 136.444, 263.677", \
            "15.1236, 20.3149, 28.971, 44.4784, 74.6567, 136.422, 263.664", \
            "15.3121, 20.4738, 29.0894, 44.5472, 74.6853, 136.446, 263.662", \
            "16.603, 21.5623, 29.8725, 44.9841, 74.8809, 136.456, 263.694", \
            "18.7539, 23.5393, 31.5937, 46.3128, 75.7439, 136.956, 263.856", \
            "22.8206, 27.6756, 35.4243, 49.4633, 77.8768, 138.036, 264.275" \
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
            "26.5155, 29.8444, 35.2409, 44.2601, 60.303, 90.8573, 151.3", \
            "27.6986, 31.0259, 36.4244, 45.4444, 61.4953, 92.0488, 152.476", \
            "30.0815, 33.402, 38.8097, 47.8055, 63.8986, 94.4346, 154.897", \
            "34.5682, 37.8868, 43.2686, 52.2772, 68.4059, 98.9924, 159.448", \
            "41.3202, 44.758, 50.3053, 59.4593, 75.6368, 106.257, 166.738", \
            "50.5864, 54.2254, 60.0325, 69.5144, 85.9704, 116.808, 177.315", \
            "63.2989, 67.2969, 73.5917, 83.6085, 100.521, 131.598, 192.36" \
          );
        }
        fall_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "12.765, 16.9905, 24.93, 40.3664, 71.3652, 134.603, 262.981", \
            "12.7729, 16.9988, 24.9355, 40.3687, 71.3762, 134.647, 262.95", \
            "12.8051, 17.0317, 24.9623, 40.3895, 71.3677, 134.635, 262.968", \
            "13.0174, 17.2292, 25.1095, 40.481, 71.422, 134.656, 262.971", \
            "14.2231, 18.3781, 26.1255, 41.2572, 71.9154, 134.862, 263.064", \
            "16.1548, 20.2666, 27.9367, 42.8756, 73.2295, 135.837, 263.511", \
            "19.4896, 23.6429, 31.2254, 45.8089, 75.5995, 137.476, 264.47" \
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
            "26.3796, 29.8608, 35.4939, 44.4297, 60.1486, 90.5081, 150.915", \
            "27.4282, 30.9086, 36.538, 45.4672, 61.2096, 91.5495, 151.965", \
            "29.1793, 32.6551, 38.2869, 47.2033, 62.964, 93.3196, 153.74", \
            "32.4816, 35.9273, 41.5096, 50.4125, 66.1747, 96.5704, 156.975", \
            "37.7696, 41.3743, 47.0706, 56.0217, 71.7774, 102.158, 162.58", \
            "45.7925, 49.6309, 55.4942, 64.5378, 80.3357, 110.747, 171.156", \
            "57.941, 62.0236, 67.9864, 77.0373, 92.8087, 123.164, 183.592" \
          );
        }
        fall_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "12.817, 17.1848, 24.9342, 39.8865, 70.4428, 133.408, 261.997", \
            "12.8144, 17.1843, 24.9318, 39.8865, 70.4461, 133.411, 262.041", \
            "12.8087, 17.1803, 24.9358, 39.8836, 70.4364, 133.411, 262.018", \
            "12.9489, 17.275, 24.9794, 39.899, 70.4314, 133.409, 262.03", \
            "14.3775, 18.5587, 25.9832, 40.5344, 70.7015, 133.475, 262.04", \
            "16.6802, 20.6519, 27.7193, 41.7665, 71.419, 133.871, 262.186", \
            "20.2543, 23.852, 30.2807, 43.498, 72.2565, 134.299, 262.351" \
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
            "25.257, 28.2968, 33.288, 41.8212, 57.4758, 87.8581, 148.321", \
            "26.292, 29.3308, 34.3223, 42.8549, 58.4998, 88.9174, 149.357", \
            "27.9863, 31.025, 36.0148, 44.5359, 60.2298, 90.6105, 151.068", \
            "31.1422, 34.1679, 39.1458, 47.6739, 63.3737, 93.7673, 154.216", \
            "36.0294, 39.2177, 44.3845, 53.1142, 68.8737, 99.3364, 159.77", \
            "43.3745, 46.8119, 52.304, 61.3337, 77.3512, 107.968, 168.503", \
            "54.4689, 58.3109, 64.3611, 74.0232, 90.5726, 121.489, 182.243" \
          );
        }
        fall_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "11.3681, 15.3616, 23.0518, 38.3549, 69.642, 133.286, 262.211", \
            "11.3706, 15.3644, 23.0535, 38.3616, 69.6373, 133.26, 262.207", \
            "11.3798, 15.377, 23.0644, 38.3688, 69.6435, 133.288, 262.22", \
            "11.5816, 15.5303, 23.1691, 38.4305, 69.6487, 133.283, 262.222", \
            "12.828, 16.7671, 24.2906, 39.3323, 70.1972, 133.551, 262.288", \
            "14.8751, 18.8199, 26.2639, 41.0439, 71.4816, 134.469, 262.687", \
            "18.34, 22.3985, 29.8118, 44.2767, 74.1041, 136.292, 263.734" \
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
            "32.0566, 35.8201, 42.0681, 52.6322, 71.391, 106.973, 177.184", \
            "32.624, 36.3868, 42.631, 53.1901, 71.9494, 107.529, 177.727", \
            "33.91, 37.6705, 43.91, 54.4498, 73.212, 108.785, 178.985", \
            "36.6568, 40.4109, 46.6291, 57.172, 75.9388, 111.508, 181.719", \
            "41.3383, 45.1772, 51.5448, 62.2143, 81.0519, 116.637, 186.825", \
            "48.6654, 52.6409, 59.1969, 70.1141, 89.2355, 125.071, 195.304", \
            "59.2138, 63.4914, 70.4842, 81.9528, 101.629, 137.845, 208.393" \
          );
        }
        rise_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "15.4382, 20.874, 30.9155, 50.1543, 88.7877, 167.309, 326.72", \
            "15.437, 20.8685, 30.9091, 50.1462, 88.7748, 167.291, 326.683", \
            "15.4346, 20.8748, 30.9116, 50.1436, 88.7638, 167.277, 326.668", \
            "15.5501, 20.9797, 31.0095, 50.2069, 88.7943, 167.28, 326.676", \
            "16.3219, 21.7931, 31.7946, 50.857, 89.2412, 167.484, 326.728", \
            "17.6206, 23.1438, 33.1752, 52.2417, 90.3978, 168.324, 327.181", \
            "20.3843, 26.0545, 36.2316, 55.2675, 92.9989, 170.38, 328.396" \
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
            "32.0566, 35.8201, 42.0681, 52.6322, 71.391, 106.973, 177.184", \
            "32.624, 36.3868, 42.631, 53.1901, 71.9494, 107.529, 177.727", \
            "33.91, 37.6705, 43.91, 54.4498, 73.212, 108.785, 178.985", \
            "36.6568, 40.4109, 46.6291, 57.172, 75.9388, 111.508, 181.719", \
            "41.3383, 45.1772, 51.5448, 62.2143, 81.0519, 116.637, 186.825", \
            "48.6654, 52.6409, 59.1969, 70.1141, 89.2355, 125.071, 195.304", \
            "59.2138, 63.4914, 70.4842, 81.9528, 101.629, 137.845, 208.393" \
          );
        }
        rise_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "15.4382, 20.874, 30.9155, 50.1543, 88.7877, 167.309, 326.72", \
            "15.437, 20.8685, 30.9091, 50.1462, 88.7748, 167.291, 326.683", \
            "15.4346, 20.8748, 30.9116, 50.1436, 88.7638, 167.277, 326.668", \
            "15.5501, 20.9797, 31.0095, 50.2069, 88.7943, 167.28, 326.676", \
            "16.3219, 21.7931, 31.7946, 50.857, 89.2412, 167.484, 326.728", \
            "17.6206, 23.1438, 33.1752, 52.2417, 90.3978, 168.324, 327.181", \
            "20.3843, 26.0545, 36.2316, 55.2675, 92.9989, 170.38, 328.396" \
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
            "28.409, 31.9405, 37.8225, 47.885, 66.1905, 101.555, 171.761", \
            "28.8856, 32.4178, 38.2974, 48.3592, 66.663, 102.034, 172.247", \
            "29.747, 33.2744, 39.1351, 49.1991, 67.5127, 102.887, 173.099", \
            "31.5894, 35.1084, 40.9483, 51.0023, 69.3337, 104.7, 174.914", \
            "34.7866, 38.408, 44.4059, 54.6465, 73.0599, 108.469, 178.697", \
            "40.4234, 44.2242, 50.4618, 60.9172, 79.5656, 115.197, 185.5", \
            "48.5812, 52.7267, 59.4677, 70.5616, 89.9042, 126.062, 196.742" \
          );
        }
        rise_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "14.1578, 19.3254, 29.0495, 48.1375, 86.9121, 165.95, 325.881", \
            "14.1581, 19.3259, 29.0509, 48.1394, 86.923, 165.95, 325.856", \
            "14.1573, 19.3299, 29.0587, 48.1483, 86.9289, 165.953, 325.855", \
            "14.3554, 19.4965, 29.1895, 48.2357, 86.9612, 165.97, 325.865", \
            "15.1236, 20.3227, 30.0212, 48.9364, 87.5045, 166.258, 326.006", \
            "16.7263, 21.989, 31.6596, 50.4514, 88.7242, 167.113, 326.476", \
            "19.8461, 25.3008, 35.1553, 53.9656, 91.8493, 169.558, 328.032" \
          );
        }
      }
    }
  }
}
