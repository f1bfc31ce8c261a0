/* Written by mercs from its own ngspice runs of the kit's extracted netlists, by bin/mercs chars/ci.tcl. */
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
      capacitance : 0.515597;
      rise_capacitance : 0.515597;
      fall_capacitance : 0.515333;
      receiver_capacitance () {
        receiver_capacitance1_rise (receiver_capacitance_template) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          values ("0.364907, 0.374029, 0.385242, 0.398179, 0.412325, 0.427707, 0.444371");
        }
        receiver_capacitance1_fall (receiver_capacitance_template) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          values ("0.372901, 0.382583, 0.39277, 0.402674, 0.412292, 0.421904, 0.431589");
        }
        receiver_capacitance2_rise (receiver_capacitance_template) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          values ("0.408889, 0.453325, 0.533697, 0.639006, 0.678046, 0.671952, 0.654484");
        }
        receiver_capacitance2_fall (receiver_capacitance_template) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          values ("0.394741, 0.4344, 0.505168, 0.595869, 0.661027, 0.676804, 0.6668");
        }
      }
      max_transition : 320;
    }
    pin (D) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.636756;
      rise_capacitance : 0.636756;
      fall_capacitance : 0.634599;
      receiver_capacitance () {
        receiver_capacitance1_rise (receiver_capacitance_template) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          values ("0.48881, 0.505388, 0.530409, 0.570921, 0.605944, 0.623477, 0.634519");
        }
        receiver_capacitance1_fall (receiver_capacitance_template) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          values ("0.497949, 0.522384, 0.557419, 0.582367, 0.595333, 0.603246, 0.608653");
        }
        receiver_capacitance2_rise (receiver_capacitance_template) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          values ("0.626169, 0.666262, 0.703527, 0.729177, 0.716519, 0.705028, 0.696907");
        }
        receiver_capacitance2_fall (receiver_capacitance_template) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          values ("0.598578, 0.613682, 0.638586, 0.687598, 0.711845, 0.711052, 0.709848");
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
            "37.0716, 40.8852, 47.2232, 57.894, 76.4806, 111.848, 181.808", \
            "38.3044, 42.1134, 48.4661, 59.1302, 77.7197, 113.077, 183.039", \
            "40.7615, 44.5719, 50.9094, 61.5979, 80.179, 115.532, 185.495", \
            "44.7437, 48.554, 54.8827, 65.5924, 84.1763, 119.511, 189.465", \
            "50.2438, 54.0531, 60.3782, 71.1206, 89.7156, 125.049, 195.001", \
            "57.8706, 61.6858, 68.0107, 78.687, 97.2955, 132.652, 202.637", \
            "67.7066, 71.5083, 77.8563, 88.5287, 107.122, 142.475, 212.437" \
          );
        }
        rise_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "15.2622, 20.958, 31.0943, 50.1321, 88.3359, 166.258, 324.712", \
            "15.2624, 20.9581, 31.0935, 50.1374, 88.3452, 166.25, 324.711", \
            "15.2629, 20.958, 31.0936, 50.1297, 88.3357, 166.244, 324.712", \
            "15.2676, 20.9624, 31.098, 50.1353, 88.3412, 166.246, 324.712", \
            "15.2799, 20.9637, 31.0996, 50.1364, 88.341, 166.26, 324.713", \
            "15.2865, 20.977, 31.1181, 50.1326, 88.3617, 166.25, 324.751", \
            "15.3084, 20.9914, 31.1249, 50.1653, 88.364, 166.236, 324.737" \
          );
        }
        cell_fall (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "36.5049, 40.6113, 47.3638, 57.7127, 74.7398, 105.875, 166.591", \
            "37.747, 41.851, 48.5958, 58.9488, 75.9731, 107.109, 167.826", \
            "40.2118, 44.3171, 51.0593, 61.4324, 78.4535, 109.583, 170.291", \
            "44.2992, 48.4008, 55.1464, 65.5342, 82.5757, 113.697, 174.394", \
            "49.9739, 54.0768, 60.8273, 71.2335, 88.2986, 119.421, 180.123", \
            "57.8795, 61.9583, 68.6808, 79.042, 96.1038, 127.265, 188", \
            "68.2761, 72.3437, 79.082, 89.4541, 106.532, 137.706, 198.421" \
          );
        }
        fall_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "16.2471, 21.3182, 29.8897, 45.453, 75.9478, 138.17, 266.09", \
            "16.2505, 21.3246, 29.8891, 45.4754, 75.9553, 138.167, 266.091", \
            "16.2551, 21.3274, 29.8971, 45.4789, 75.9511, 138.171, 266.09", \
            "16.2548, 21.3333, 29.9071, 45.4775, 75.9654, 138.172, 266.092", \
            "16.3074, 21.3881, 29.9523, 45.509, 75.9646, 138.225, 266.078", \
            "16.3704, 21.4418, 29.9939, 45.5343, 76.0102, 138.232, 266.104", \
            "16.6784, 21.7162, 30.2304, 45.738, 76.1356, 138.315, 266.115" \
          );
        }
        output_current_rise () {
          vector (ccs_template) {
            reference_time : 3.125;
            index_1 ("5");
            index_2 ("0.72");
            index_3 ("0.0978878, 6.32414, 7.24901, 22.984, 26.0597, 28.6673, 30.8789, 34.7808, 36.7729, 38.8654, 40.3183, 40.488, 42.4327, 44.0376, 49.1732, 51.2797, 53.7585, 57.08, 62.3908");
            values ("0.000355003, -0.00088333, -0.000249687, -0.000261259, 0.00183801, 0.00600491, 0.0117673, 0.0267352, 0.0320534, 0.0349549, 0.0355003, 0.0354926, 0.0338516, 0.0301477, 0.0112346, 0.00610652, 0.0028857, 0.0011106, 0.000355003");
          }
          vector (ccs_template) {
            reference_time : 3.125;
            index_1 ("5");
            index_2 ("46.08");
            index_3 ("5.18045, 22.8527, 25.7998, 28.8809, 38.0206, 44.8786, 56.9345, 64.0192, 77.7988, 98.696, 187.258, 357.686, 433.476, 509.808, 606.917, 740.824");
            values ("-0.00131007, -0.00311153, 0.000436945, 0.0118373, 0.0643965, 0.0926771, 0.118411, 0.126372, 0.131007, 0.128842, 0.106025, 0.0420534, 0.0224089, 0.0113106, 0.00460608, 0.00131007");
          }
          vector (ccs_template) {
            reference_time : 200;
            index_1 ("320");
            index_2 ("0.72");
            index_3 ("244.166, 249.637, 253.213, 255.997, 258.234, 262.373, 263.427, 265.546, 267.759, 269.479, 271.196, 271.551, 276.627, 278.746, 281.239, 284.473, 289.931");
            values ("-0.000354105, -0.000401627, 0.00166057, 0.00570496, 0.0112536, 0.0269314, 0.0300228, 0.0340243, 0.0354105, 0.0344237, 0.0311195, 0.0301093, 0.0114649, 0.00621284, 0.00292101, 0.00114844, 0.000354105");
          }
          vector (ccs_template) {
            reference_time : 200;
            index_1 ("320");
            index_2 ("46.08");
            index_3 ("242.109, 250.087, 253.605, 256.76, 265.553, 272.414, 284.158, 291.47, 305.089, 326.371, 414.172, 585.788, 660.859, 736.698, 834.233, 968.531");
            values ("-0.0013093, -0.00331914, 0.00155599, 0.0139097, 0.0644988, 0.0927546, 0.117826, 0.126268, 0.13093, 0.128789, 0.106215, 0.0418574, 0.0224337, 0.0113742, 0.00461329, 0.0013093");
          }
        }
        output_current_fall () {
          vector (ccs_template) {
            reference_time : 3.125;
            index_1 ("5");
            index_2 ("0.72");
            index_3 ("0.0755512, 6.56368, 8.62101, 14.3618, 21.0365, 23.6366, 29.0086, 35.1648, 35.9608, 39.0842, 41.6032, 42.1573, 43.6237, 44.4514, 48.4546, 49.8224, 51.5803, 53.6034, 56.5084, 61.2176");
            values ("0.000332826, -0.00113096, 0.000268989, 0.00198706, 0.000323335, -0.00212891, -0.0120309, -0.026356, -0.0278483, -0.0319851, -0.0332826, -0.0331564, -0.0313295, -0.0289617, -0.011773, -0.00760908, -0.00424, -0.00218824, -0.000932965, -0.000332826");
          }
          vector (ccs_template) {
            reference_time : 3.125;
            index_1 ("5");
            index_2 ("46.08");
            index_3 ("4.98988, 6.25, 15.7129, 21.4063, 24.0086, 35.0427, 43.3279, 58.0656, 66.1267, 75.1575, 96.5201, 103.439, 156.383, 194.872, 312.678, 362.704, 422.399, 506.012, 620.981");
            values ("-0.00144833, -0.00208576, 0.00647925, 0.00558086, -0.000018, -0.0503254, -0.0781797, -0.11961, -0.132699, -0.140177, -0.144833, -0.144601, -0.134587, -0.11981, -0.0505405, -0.0296601, -0.015038, -0.00564828, -0.00144833");
          }
          vector (ccs_template) {
            reference_time : 200;
            index_1 ("320");
            index_2 ("0.72");
            index_3 ("235.347, 246.238, 250.209, 253.558, 257.962, 264.266, 264.628, 267.624, 270.206, 270.775, 272.273, 273.357, 276.642, 278.239, 280.072, 282.397, 285.285, 290.099");
            values ("0.000329038, 0.000383856, -0.000872823, -0.00442654, -0.0119383, -0.0265691, -0.0272288, -0.0313687, -0.0329038, -0.0328311, -0.0311474, -0.028006, -0.0137484, -0.0083811, -0.00458786, -0.00214939, -0.000930543, -0.000329038");
          }
          vector (ccs_template) {
            reference_time : 200;
            index_1 ("320");
            index_2 ("46.08");
            index_3 ("234.407, 248.642, 252.988, 267.274, 278.822, 286.725, 294.908, 304.024, 325.281, 367.385, 376.231, 424.229, 539.983, 593.795, 658.924, 739.61, 849.831");
            values ("0.00144727, 0.00279239, -0.0047973, -0.0628094, -0.0974421, -0.119191, -0.132503, -0.140025, -0.144727, -0.139163, -0.136995, -0.119495, -0.0512343, -0.028882, -0.0137279, -0.00533012, -0.00144727");
          }
        }
      }
    }
  }
}
