/* Written by mercs from its own ngspice runs of the kit's extracted netlists, by bin/mercs chars/ci.tcl. */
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
  lu_table_template (receiver_capacitance_template) {
    variable_1 : input_net_transition;
    index_1 ("5, 10, 20, 40, 80, 160, 320");
  }
  output_current_template (ccs_template) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    variable_3 : time;
  }
  cell (DFFHQNx1_ASAP7_75t_R) {
    area : 0.2916;
    pg_pin (VDD) {
      pg_type : primary_power;
      voltage_name : "VDD";
    }
    pg_pin (VSS) {
      pg_type : primary_ground;
      voltage_name : "VSS";
    }
    ff (IQN,IQNN) {
      clocked_on : "CLK";
      next_state : "!D";
    }
    pin (CLK) {
      direction : input;
      clock : true;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.511001;
      rise_capacitance : 0.511001;
      fall_capacitance : 0.510778;
      receiver_capacitance () {
        receiver_capacitance1_rise (receiver_capacitance_template) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          values ("0.36174, 0.369611, 0.378302, 0.387297, 0.396916, 0.408046, 0.421607");
        }
        receiver_capacitance1_fall (receiver_capacitance_template) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          values ("0.367673, 0.375212, 0.382217, 0.388286, 0.394007, 0.399917, 0.405804");
        }
        receiver_capacitance2_rise (receiver_capacitance_template) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          values ("0.402468, 0.451806, 0.542461, 0.648218, 0.687338, 0.678073, 0.663561");
        }
        receiver_capacitance2_fall (receiver_capacitance_template) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          values ("0.390785, 0.431003, 0.505451, 0.604708, 0.670785, 0.684689, 0.678892");
        }
      }
      max_transition : 320;
    }
    pin (D) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.614324;
      rise_capacitance : 0.614324;
      fall_capacitance : 0.61204;
      receiver_capacitance () {
        receiver_capacitance1_rise (receiver_capacitance_template) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          values ("0.481573, 0.491274, 0.504457, 0.526464, 0.562304, 0.586793, 0.601673");
        }
        receiver_capacitance1_fall (receiver_capacitance_template) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          values ("0.481694, 0.492931, 0.509224, 0.535986, 0.558135, 0.568419, 0.575306");
        }
        receiver_capacitance2_rise (receiver_capacitance_template) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          values ("0.604231, 0.643388, 0.69207, 0.722957, 0.706308, 0.688341, 0.679566");
        }
        receiver_capacitance2_fall (receiver_capacitance_template) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          values ("0.584428, 0.607863, 0.648582, 0.689386, 0.699027, 0.696462, 0.696171");
        }
      }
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
            "34.7003, 38.1337, 43.7124, 52.9867, 69.2162, 100.196, 161.599", \
            "36.0215, 39.4543, 45.0315, 54.3151, 70.5411, 101.509, 162.92", \
            "38.6291, 42.0585, 47.6336, 56.9282, 73.1542, 104.125, 165.532", \
            "42.8675, 46.301, 51.8701, 61.1695, 77.394, 108.376, 169.78", \
            "48.6899, 52.1327, 57.6949, 66.9979, 83.2476, 114.217, 175.587", \
            "56.5931, 60.0316, 65.6028, 74.8899, 91.1247, 122.109, 183.486", \
            "66.6055, 70.043, 75.6384, 84.9293, 101.168, 132.151, 193.547" \
          );
        }
        rise_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "12.8347, 17.682, 26.3106, 42.595, 75.3493, 142.13, 278.043", \
            "12.8344, 17.682, 26.3105, 42.5947, 75.3501, 142.132, 278.043", \
            "12.8349, 17.6823, 26.3105, 42.5944, 75.3511, 142.134, 278.042", \
            "12.8361, 17.6863, 26.3149, 42.5967, 75.354, 142.132, 278.044", \
            "12.8368, 17.6824, 26.3089, 42.5971, 75.3669, 142.132, 278.043", \
            "12.8422, 17.6933, 26.3229, 42.6105, 75.3482, 142.127, 278.022", \
            "12.8333, 17.6889, 26.3302, 42.6198, 75.3857, 142.13, 278.032" \
          );
        }
        cell_fall (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "33.6229, 37.3436, 43.3113, 52.423, 67.6275, 95.7585, 150.903", \
            "34.9544, 38.6747, 44.634, 53.7586, 68.957, 97.0926, 152.232", \
            "37.5993, 41.3195, 47.2802, 56.4176, 71.609, 99.7423, 154.883", \
            "42.0101, 45.7272, 51.6827, 60.8157, 76.0385, 104.161, 159.302", \
            "48.1436, 51.8621, 57.8306, 66.9584, 82.2106, 110.342, 165.462", \
            "56.5065, 60.2104, 66.1575, 75.29, 90.5119, 118.668, 173.831", \
            "67.3603, 71.0491, 77.0086, 86.1432, 101.38, 129.535, 184.699" \
          );
        }
        fall_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "13.3068, 17.8364, 25.3764, 39.1185, 66.1875, 121.619, 235.207", \
            "13.3094, 17.8377, 25.3775, 39.1155, 66.1969, 121.618, 235.207", \
            "13.3175, 17.847, 25.3853, 39.123, 66.2089, 121.619, 235.208", \
            "13.3252, 17.857, 25.3942, 39.1287, 66.2119, 121.622, 235.207", \
            "13.3676, 17.9038, 25.438, 39.1624, 66.1987, 121.634, 235.214", \
            "13.3835, 17.9123, 25.4467, 39.1629, 66.2389, 121.635, 235.203", \
            "13.4997, 18.0071, 25.5227, 39.2124, 66.2597, 121.6, 235.18" \
          );
        }
        output_current_rise () {
          vector (ccs_template) {
            reference_time : 3.125;
            index_1 ("5");
            index_2 ("0.72");
            index_3 ("0.147742, 6.53, 7.12955, 23.6415, 26.0192, 27.9728, 28.7793, 32.2623, 34.079, 35.947, 38.0138, 39.4675, 40.8242, 41.9093, 45.3115, 46.8764, 48.8285, 51.2946, 55.9449");
            values ("0.000409508, -0.000822413, -0.000198947, -0.000740967, 0.00177625, 0.00669791, 0.00982512, 0.0282933, 0.0351057, 0.0393142, 0.0409508, 0.0400569, 0.0370201, 0.0325948, 0.0141022, 0.00799399, 0.00376735, 0.00150405, 0.000409508");
          }
          vector (ccs_template) {
            reference_time : 3.125;
            index_1 ("5");
            index_2 ("46.08");
            index_3 ("5.42337, 22.2044, 25.6057, 28.1775, 35.2993, 41.891, 51.2991, 58.7559, 71.296, 105.27, 183.795, 313.726, 377.348, 446.97, 536.999, 634.037");
            values ("-0.00149085, -0.00551268, -0.00204632, 0.0109409, 0.0699522, 0.10584, 0.133157, 0.144576, 0.149085, 0.14259, 0.115304, 0.049416, 0.0261841, 0.0123098, 0.00449021, 0.00149085");
          }
          vector (ccs_template) {
            reference_time : 200;
            index_1 ("320");
            index_2 ("0.72");
            index_3 ("244.7, 251.357, 253.951, 256.081, 257.677, 261.066, 262.836, 264.726, 266.756, 268.527, 270.024, 270.51, 273.98, 275.558, 277.509, 280.426, 284.74");
            values ("-0.000408916, -0.000917072, 0.000563766, 0.00461594, 0.0103083, 0.0284926, 0.0351004, 0.0393054, 0.0408916, 0.0395945, 0.0354791, 0.0334168, 0.014701, 0.00832516, 0.00392229, 0.00132865, 0.000408916");
          }
          vector (ccs_template) {
            reference_time : 200;
            index_1 ("320");
            index_2 ("46.08");
            index_3 ("242.175, 251.505, 254.256, 256.746, 263.445, 268.568, 270.681, 279.77, 287.023, 300.382, 339.554, 413.291, 540.527, 604.132, 669.737, 747.341, 862.847");
            values ("-0.00149086, -0.00588687, -0.00255342, 0.00924133, 0.0654328, 0.095117, 0.105686, 0.132195, 0.143902, 0.149086, 0.141071, 0.115019, 0.0503331, 0.0267671, 0.0131538, 0.00552946, 0.00149086");
          }
        }
        output_current_fall () {
          vector (ccs_template) {
            reference_time : 3.125;
            index_1 ("5");
            index_2 ("0.72");
            index_3 ("0.102104, 6.32902, 13.0208, 22.2017, 24.3377, 26.8904, 31.3945, 33.1225, 35.7201, 38.4538, 39.9199, 41.0487, 41.6676, 44.3425, 45.5838, 47.1998, 49.3587, 53.0491");
            values ("0.000389026, -0.00112713, 0.00233467, -0.000149952, -0.00375454, -0.0109635, -0.027827, -0.032445, -0.03692, -0.0389026, -0.0379501, -0.0345365, -0.0312614, -0.0136738, -0.00801971, -0.00377683, -0.00139476, -0.000389026");
          }
          vector (ccs_template) {
            reference_time : 3.125;
            index_1 ("5");
            index_2 ("46.08");
            index_3 ("5.02154, 7.56295, 15.4639, 22.0967, 24.5046, 34.3824, 36.3444, 50.276, 57.1533, 66.2657, 85.9019, 95.0584, 148.202, 188.031, 278.944, 326.586, 376.7, 444.277, 545.911");
            values ("-0.00159775, -0.00200944, 0.00785845, 0.00545315, -0.00277503, -0.0644996, -0.0740512, -0.127918, -0.144178, -0.154711, -0.159775, -0.159289, -0.147405, -0.127973, -0.0591201, -0.0327249, -0.0167138, -0.00658274, -0.00159775");
          }
          vector (ccs_template) {
            reference_time : 200;
            index_1 ("320");
            index_2 ("0.72");
            index_3 ("236.641, 249.707, 252.436, 254.741, 257.338, 262.141, 264.607, 267.481, 269.396, 270.895, 271.853, 272.26, 274.996, 276.254, 277.903, 280.096, 283.732");
            values ("0.000386842, 0.000595071, -0.000274811, -0.00349937, -0.0100378, -0.0276379, -0.0337746, -0.0377899, -0.0386842, -0.0371067, -0.0336352, -0.0314457, -0.0135898, -0.00791454, -0.00367166, -0.00134172, -0.000386842");
          }
          vector (ccs_template) {
            reference_time : 200;
            index_1 ("320");
            index_2 ("46.08");
            index_3 ("236.352, 248, 252.349, 255.283, 260.963, 266.999, 281.173, 288.446, 297.066, 316.692, 364.942, 408.168, 421.58, 510.919, 553.703, 609.255, 675.777, 776.634");
            values ("0.00159743, 0.0046357, 0.00326241, -0.00535598, -0.0393978, -0.0735847, -0.128533, -0.145141, -0.154714, -0.159743, -0.151669, -0.134167, -0.126139, -0.0582223, -0.0342573, -0.0162891, -0.00650625, -0.00159743");
          }
        }
      }
    }
  }
}
