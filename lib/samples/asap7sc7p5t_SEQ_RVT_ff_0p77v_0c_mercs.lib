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
  cell (ICGx2_ASAP7_75t_R) {
    area : 0.27702;
    clock_gating_integrated_cell : latch_posedge_precontrol;
    pg_pin (VDD) {
      pg_type : primary_power;
      voltage_name : "VDD";
    }
    pg_pin (VSS) {
      pg_type : primary_ground;
      voltage_name : "VSS";
    }
    latch (IQ,IQN) {
      enable : "!CLK";
      data_in : "(ENA + SE)";
    }
    pin (CLK) {
      clock_gate_clock_pin : true;
      direction : input;
      clock : true;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 2.30798;
      rise_capacitance : 2.29585;
      fall_capacitance : 2.30798;
      receiver_capacitance () {
        receiver_capacitance1_rise (receiver_capacitance_template) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          values ("1.67527, 1.7494, 1.81141, 1.86526, 1.91758, 1.97437, 2.04422");
        }
        receiver_capacitance1_fall (receiver_capacitance_template) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          values ("1.65067, 1.73605, 1.79815, 1.84135, 1.87349, 1.89908, 1.91923");
        }
        receiver_capacitance2_rise (receiver_capacitance_template) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          values ("1.82521, 2.15837, 2.60689, 2.88901, 2.92693, 2.85447, 2.7818");
        }
        receiver_capacitance2_fall (receiver_capacitance_template) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          values ("1.98325, 2.27331, 2.69833, 2.91944, 2.98358, 2.95354, 2.93258");
        }
      }
      max_transition : 320;
    }
    pin (ENA) {
      clock_gate_enable_pin : true;
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.462975;
      rise_capacitance : 0.462975;
      fall_capacitance : 0.462704;
      receiver_capacitance () {
        receiver_capacitance1_rise (receiver_capacitance_template) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          values ("0.323451, 0.334101, 0.34717, 0.360528, 0.373129, 0.386307, 0.402359");
        }
        receiver_capacitance1_fall (receiver_capacitance_template) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          values ("0.333162, 0.341064, 0.347554, 0.352456, 0.356631, 0.360564, 0.364032");
        }
        receiver_capacitance2_rise (receiver_capacitance_template) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          values ("0.38579, 0.438163, 0.526381, 0.611901, 0.609267, 0.59603, 0.578774");
        }
        receiver_capacitance2_fall (receiver_capacitance_template) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          values ("0.296754, 0.320488, 0.371356, 0.460132, 0.582437, 0.615773, 0.61396");
        }
      }
      max_transition : 320;
    }
    pin (SE) {
      clock_gate_test_pin : true;
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.456505;
      rise_capacitance : 0.455374;
      fall_capacitance : 0.456505;
      receiver_capacitance () {
        receiver_capacitance1_rise (receiver_capacitance_template) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          values ("0.356538, 0.360143, 0.365438, 0.372239, 0.38023, 0.389468, 0.400242");
        }
        receiver_capacitance1_fall (receiver_capacitance_template) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          values ("0.352596, 0.359156, 0.368674, 0.382882, 0.394853, 0.40231, 0.407256");
        }
        receiver_capacitance2_rise (receiver_capacitance_template) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          values ("0.377878, 0.414266, 0.480037, 0.555634, 0.562112, 0.555982, 0.546491");
        }
        receiver_capacitance2_fall (receiver_capacitance_template) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          values ("0.398107, 0.415891, 0.448628, 0.500821, 0.548053, 0.556072, 0.55301");
        }
      }
      max_transition : 320;
    }
    pin (GCLK) {
      clock_gate_out_pin : true;
      direction : output;
      function : "(CLK * IQ)";
      related_power_pin : VDD;
      related_ground_pin : VSS;
      max_capacitance : 46.08;
      timing () {
        related_pin : "CLK";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "9.67181, 11.0128, 13.3168, 17.4364, 25.2929, 40.7839, 71.6794", \
            "10.9545, 12.2812, 14.5876, 18.7155, 26.5853, 42.0931, 72.9923", \
            "13.2068, 14.5667, 16.8928, 21.0431, 28.9315, 44.4558, 75.3695", \
            "16.0616, 17.4425, 19.8227, 24.1142, 32.1277, 47.6626, 78.5816", \
            "19.832, 21.2826, 23.6821, 27.9392, 35.9541, 51.7073, 82.6507", \
            "24.4081, 26.063, 28.6302, 32.9114, 40.8683, 56.4985, 87.6338", \
            "29.1889, 31.1618, 34.1469, 38.7326, 46.7604, 62.372, 93.4249" \
          );
        }
        rise_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "4.98259, 7.1001, 11.3131, 19.8054, 36.9914, 71.6697, 141.3", \
            "5.01045, 7.13297, 11.3388, 19.8248, 37.0024, 71.6783, 141.339", \
            "5.36976, 7.44176, 11.5661, 19.9519, 37.0513, 71.6937, 141.342", \
            "5.82301, 7.87689, 12.0566, 20.4042, 37.4132, 71.9319, 141.37", \
            "6.79777, 8.69853, 12.5876, 20.771, 37.7681, 72.2097, 141.692", \
            "8.42333, 10.3021, 13.9112, 21.6258, 38.1469, 72.5014, 141.92", \
            "10.8421, 12.9266, 16.4719, 23.6645, 39.5019, 73.1298, 142.317" \
          );
        }
        cell_fall (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "9.42149, 10.6309, 12.6794, 16.3439, 23.3471, 37.1881, 64.8022", \
            "10.775, 11.9749, 14.0278, 17.7041, 24.7205, 38.5684, 66.185", \
            "13.4146, 14.6278, 16.6947, 20.3911, 27.4162, 41.2709, 68.8868", \
            "17.2594, 18.5661, 20.7315, 24.5511, 31.6411, 45.4978, 73.118", \
            "22.7744, 24.2159, 26.5186, 30.4093, 37.5771, 51.5441, 79.1633", \
            "30.7246, 32.371, 34.9329, 39.0306, 46.2439, 60.178, 87.9042", \
            "42.382, 44.304, 47.2736, 51.8156, 59.2987, 73.2617, 100.933" \
          );
        }
        fall_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "4.17074, 5.93574, 9.45803, 16.5865, 31.033, 60.1714, 118.772", \
            "4.19123, 5.95726, 9.47354, 16.5897, 31.0282, 60.176, 118.763", \
            "4.49696, 6.20142, 9.63665, 16.6731, 31.0642, 60.1817, 118.766", \
            "5.18224, 6.87159, 10.2663, 17.1498, 31.3692, 60.3268, 118.777", \
            "6.25836, 7.92909, 11.1692, 17.8636, 31.8847, 60.6453, 118.983", \
            "7.85206, 9.56219, 12.73, 19.1043, 32.6692, 61.1296, 119.207", \
            "10.2426, 12.0497, 15.2849, 21.4178, 34.3781, 62.1274, 119.726" \
          );
        }
        output_current_rise () {
          vector (ccs_template) {
            reference_time : 3.125;
            index_1 ("5");
            index_2 ("0.72");
            index_3 ("0.0196539, 0.13151, 0.20941, 1.19789, 3.58396, 4.75419, 6.27162, 6.35531, 6.49631, 8.04457, 8.63975, 9.15189, 10.2888, 10.905, 11.0489, 11.7325, 12.3645, 13.0005, 13.6083, 15.5182, 16.3542, 17.4168, 18.9547, 21.447");
            values ("0.00111839, 0.00648549, 0.00762604, 0.000573987, -0.00308897, -0.00884096, -0.011874, -0.0170611, -0.0175983, -0.00478147, 0.00648635, 0.0219684, 0.0742345, 0.0941581, 0.0976321, 0.108722, 0.111839, 0.108004, 0.0971527, 0.0399825, 0.0228145, 0.0108692, 0.00401998, 0.00111839");
          }
          vector (ccs_template) {
            reference_time : 3.125;
            index_1 ("5");
            index_2 ("46.08");
            index_3 ("0.0381018, 0.1595, 3.48074, 6.27444, 6.40279, 7.43172, 8.17119, 8.83195, 9.57087, 10.7065, 11.7859, 12.9284, 14.6684, 16.3712, 20.4081, 39.7494, 81.1483, 145.165, 174.798, 210.507, 252.916, 315.239");
            values ("0.00305778, 0.0118319, 0.00069243, -0.0477649, -0.05849, -0.0576695, -0.0432873, -0.00829121, 0.051899, 0.142394, 0.203712, 0.245576, 0.280227, 0.29588, 0.305778, 0.289295, 0.233291, 0.105911, 0.0606065, 0.0290146, 0.0117, 0.00305778");
          }
          vector (ccs_template) {
            reference_time : 200;
            index_1 ("320");
            index_2 ("0.72");
            index_3 ("214.482, 217.552, 220, 221.713, 225.757, 228, 229.627, 230.368, 230.806, 231.647, 232.488, 235.013, 236.082, 237.256, 239.22, 246.688");
            values ("0.000507169, 0.00255623, 0.00657589, 0.0125215, 0.0367273, 0.0460292, 0.0500309, 0.0507169, 0.0505859, 0.0485694, 0.0434084, 0.017321, 0.00961908, 0.00484202, 0.00195239, 0.000507169");
          }
          vector (ccs_template) {
            reference_time : 200;
            index_1 ("320");
            index_2 ("46.08");
            index_3 ("202.573, 214.216, 219.045, 222.713, 225.984, 233.128, 236.16, 240, 247.067, 270.413, 303.031, 368.283, 400.475, 434.779, 477.177, 536.336");
            values ("-0.00292008, -0.0022527, 0.011957, 0.041687, 0.0883758, 0.221003, 0.260516, 0.284182, 0.292008, 0.272842, 0.226879, 0.0980255, 0.0525722, 0.025919, 0.0104315, 0.00292008");
          }
        }
        output_current_fall () {
          vector (ccs_template) {
            reference_time : 3.125;
            index_1 ("5");
            index_2 ("0.72");
            index_3 ("0.0201708, 0.149732, 0.48435, 1.6303, 4.14078, 4.9451, 6.26111, 6.38235, 8.03116, 8.67547, 9.35843, 10.361, 11.0053, 11.7321, 11.897, 12.5411, 13.023, 13.4349, 14.8372, 15.4536, 16.1652, 17.3865, 19.7462");
            values ("-0.00129073, -0.00848307, -0.00790666, 0.000100, 0.0059988, 0.0115145, 0.0149646, 0.0215214, 0.00685542, -0.00998078, -0.0357755, -0.0846925, -0.107138, -0.122788, -0.125017, -0.129073, -0.124918, -0.112901, -0.0462706, -0.0265296, -0.0138957, -0.00515398, -0.00129073");
          }
          vector (ccs_template) {
            reference_time : 3.125;
            index_1 ("5");
            index_2 ("46.08");
            index_3 ("0.0373902, 0.17981, 1.3504, 3.90628, 6.26802, 6.42325, 7.73487, 8.35137, 9.04035, 10.662, 11.6858, 12.3758, 13.5874, 15.5079, 19.0753, 22.276, 57.7295, 58.8836, 80.9092, 134.042, 159.662, 186.444, 221.321, 268.025");
            values ("-0.00329395, -0.0144277, -0.0118178, 0.00405697, 0.052069, 0.0640063, 0.0547956, 0.035426, -0.01162, -0.152566, -0.217504, -0.248907, -0.285409, -0.313416, -0.32821, -0.329395, -0.303194, -0.301822, -0.262924, -0.108274, -0.0579328, -0.0289215, -0.0114772, -0.00329395");
          }
          vector (ccs_template) {
            reference_time : 200;
            index_1 ("320");
            index_2 ("0.72");
            index_3 ("228.662, 231.221, 233.62, 235.39, 239.498, 240.147, 242.567, 244.173, 244.975, 245.672, 246.585, 247.491, 248.2, 249.006, 249.945, 251.661, 258.629");
            values ("-0.000541714, -0.00320961, -0.00847778, -0.0152775, -0.0394895, -0.042572, -0.0513892, -0.0541714, -0.0529594, -0.0482111, -0.0362539, -0.0225798, -0.0141531, -0.00787644, -0.00387565, -0.00122369, -0.000541714");
          }
          vector (ccs_template) {
            reference_time : 200;
            index_1 ("320");
            index_2 ("46.08");
            index_3 ("215.816, 229.253, 233.44, 237.296, 248, 249.321, 253.546, 256.86, 264.996, 288.803, 311.071, 316.084, 364.525, 386.438, 413.928, 451.034, 502.523");
            values ("0.00317753, 0.00177377, -0.0181716, -0.0605744, -0.238137, -0.255239, -0.293166, -0.308003, -0.317753, -0.303311, -0.268531, -0.257029, -0.114853, -0.0680016, -0.0335871, -0.0125847, -0.00317753");
          }
        }
      }
    }
  }
}
