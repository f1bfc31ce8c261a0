/* Written by mercs from its own ngspice runs of the kit's extracted netlists, by bin/mercs chars/ci.tcl. */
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
      capacitance : 0.469002;
      rise_capacitance : 0.469002;
      fall_capacitance : 0.468895;
      receiver_capacitance () {
        receiver_capacitance1_rise (receiver_capacitance_template) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          values ("0.323283, 0.328898, 0.335245, 0.341907, 0.348531, 0.355738, 0.364217");
        }
        receiver_capacitance1_fall (receiver_capacitance_template) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          values ("0.327129, 0.33313, 0.339121, 0.344406, 0.349371, 0.354776, 0.360836");
        }
        receiver_capacitance2_rise (receiver_capacitance_template) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          values ("0.347146, 0.379147, 0.441084, 0.549551, 0.628454, 0.644354, 0.63485");
        }
        receiver_capacitance2_fall (receiver_capacitance_template) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          values ("0.339095, 0.365523, 0.415284, 0.504744, 0.590195, 0.641011, 0.637347");
        }
      }
      max_transition : 320;
    }
    pin (D) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.552694;
      rise_capacitance : 0.552694;
      fall_capacitance : 0.550312;
      receiver_capacitance () {
        receiver_capacitance1_rise (receiver_capacitance_template) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          values ("0.423537, 0.429907, 0.436962, 0.447337, 0.46553, 0.498278, 0.52838");
        }
        receiver_capacitance1_fall (receiver_capacitance_template) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          values ("0.421116, 0.428988, 0.439309, 0.456327, 0.484795, 0.504449, 0.514036");
        }
        receiver_capacitance2_rise (receiver_capacitance_template) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          values ("0.512372, 0.566799, 0.605281, 0.658476, 0.669615, 0.648899, 0.626198");
        }
        receiver_capacitance2_fall (receiver_capacitance_template) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          values ("0.510472, 0.539745, 0.567449, 0.615838, 0.631597, 0.630048, 0.628426");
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
            "48.9158, 53.9856, 62.2109, 75.8976, 100.194, 147.14, 240.496", \
            "50.3605, 55.4304, 63.6539, 77.3453, 101.652, 148.591, 241.943", \
            "53.3428, 58.4176, 66.6298, 80.3434, 104.638, 151.574, 244.925", \
            "58.9736, 64.0418, 72.251, 85.9927, 110.269, 157.203, 250.571", \
            "67.6721, 72.762, 80.9553, 94.6835, 119.022, 165.973, 259.311", \
            "80.1642, 85.2426, 93.4376, 107.13, 131.431, 178.417, 271.786", \
            "97.2848, 102.37, 110.574, 124.275, 148.597, 195.564, 288.925" \
          );
        }
        rise_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "18.4558, 25.5364, 38.1461, 62.2726, 111.085, 210.757, 413.238", \
            "18.4559, 25.5362, 38.1504, 62.2723, 111.081, 210.757, 413.238", \
            "18.4563, 25.536, 38.145, 62.2691, 111.088, 210.757, 413.238", \
            "18.4584, 25.5374, 38.1499, 62.2746, 111.087, 210.759, 413.241", \
            "18.4643, 25.5448, 38.1469, 62.2826, 111.074, 210.76, 413.239", \
            "18.4771, 25.5575, 38.1554, 62.2644, 111.066, 210.753, 413.246", \
            "18.4944, 25.5753, 38.1869, 62.3187, 111.08, 210.742, 413.241" \
          );
        }
        cell_fall (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "48.162, 53.6871, 62.3908, 75.3825, 96.9881, 137.06, 215.894", \
            "49.6284, 55.1556, 63.8551, 76.8543, 98.45, 138.544, 217.356", \
            "52.6309, 58.1597, 66.8487, 79.8622, 101.466, 141.547, 220.38", \
            "58.3434, 63.8683, 72.5603, 85.569, 107.204, 147.252, 226.104", \
            "67.2597, 72.791, 81.4709, 94.477, 116.168, 156.22, 235.038", \
            "80.1053, 85.6201, 94.2818, 107.318, 128.954, 169.063, 247.927", \
            "97.9491, 103.44, 112.102, 125.113, 146.768, 186.899, 265.756" \
          );
        }
        fall_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "19.6387, 26.0508, 36.4218, 55.2373, 92.4336, 169.013, 326.544", \
            "19.6388, 26.0583, 36.4223, 55.2367, 92.4303, 169.002, 326.618", \
            "19.6503, 26.0655, 36.4293, 55.2409, 92.4204, 169.02, 326.642", \
            "19.6766, 26.0921, 36.451, 55.2523, 92.4397, 169.023, 326.618", \
            "19.6883, 26.1055, 36.4628, 55.2628, 92.435, 169.022, 326.549", \
            "19.7465, 26.1692, 36.5239, 55.3347, 92.4888, 169.028, 326.543", \
            "19.8029, 26.2157, 36.5562, 55.3254, 92.4725, 169.045, 326.549" \
          );
        }
        output_current_rise () {
          vector (ccs_template) {
            reference_time : 3.125;
            index_1 ("5");
            index_2 ("0.72");
            index_3 ("0.0932231, 6.29513, 9.34121, 32.0854, 34.9403, 37.2253, 39.107, 43.7663, 46.4481, 49.2149, 52.2126, 54.2966, 56.4664, 57.871, 63.4895, 65.3294, 67.8598, 72.3245, 77.8105");
            values ("0.000257889, -0.00065224, 0.000112505, -0.000591388, 0.000562037, 0.00299147, 0.00650883, 0.0175139, 0.0220033, 0.0247735, 0.0257889, 0.0252204, 0.0231155, 0.0206709, 0.00770332, 0.0048213, 0.00244932, 0.000775293, 0.000257889");
          }
          vector (ccs_template) {
            reference_time : 3.125;
            index_1 ("5");
            index_2 ("46.08");
            index_3 ("5.2521, 31.1021, 34.8204, 37.5453, 48.0643, 55.8697, 57.677, 63.9495, 74.7194, 88.2782, 95.705, 155.514, 163.514, 277.699, 502.523, 597.162, 723.348, 929.222");
            values ("-0.000893293, -0.00334753, -0.00113512, 0.00442891, 0.042624, 0.060772, 0.0645134, 0.0727435, 0.083901, 0.0887903, 0.0893293, 0.0850185, 0.0842098, 0.0691727, 0.0240029, 0.0121329, 0.00458097, 0.000893293");
          }
          vector (ccs_template) {
            reference_time : 200;
            index_1 ("320");
            index_2 ("0.72");
            index_3 ("267.393, 274.8, 278.567, 281.258, 283.388, 289.075, 291.608, 294.526, 297.481, 300.013, 301.784, 302.786, 308.512, 310.917, 313.429, 317.191, 323.102");
            values ("-0.000257077, -0.000691773, -0.000213078, 0.00153917, 0.00458672, 0.0176668, 0.0218642, 0.0247454, 0.0257077, 0.0248595, 0.0229664, 0.0212948, 0.00817883, 0.00442153, 0.0022556, 0.000851393, 0.000257077");
          }
          vector (ccs_template) {
            reference_time : 200;
            index_1 ("320");
            index_2 ("46.08");
            index_3 ("261.551, 276.322, 280.184, 283.786, 292.071, 295.111, 305.027, 309.251, 319.961, 333.628, 341.018, 406.158, 521.044, 523.044, 747.85, 842.482, 968.657, 1174.54");
            values ("-0.000893174, -0.00346478, -0.000976976, 0.00740432, 0.0386389, 0.0474036, 0.0679191, 0.0726566, 0.0837854, 0.0887732, 0.0893174, 0.0844918, 0.0694938, 0.0691659, 0.0239991, 0.0121314, 0.00458077, 0.000893174");
          }
        }
        output_current_fall () {
          vector (ccs_template) {
            reference_time : 3.125;
            index_1 ("5");
            index_2 ("0.72");
            index_3 ("0.0588736, 0.17222, 6.65772, 8.23031, 10.2041, 16.656, 29.7531, 32.2548, 35.5417, 42.814, 46.6529, 50.6263, 54.3552, 56.2502, 57.705, 59.4858, 61.9963, 63.8072, 65.9311, 68.8814, 74.5824");
            values ("0.000237543, 0.000509766, -0.00092807, -0.000095, 0.000137762, 0.00149682, 0, -0.00147848, -0.00516338, -0.016488, -0.0205369, -0.0229347, -0.0237543, -0.0231312, -0.0213909, -0.0171943, -0.00990501, -0.00585627, -0.00293915, -0.00109297, -0.000237543");
          }
          vector (ccs_template) {
            reference_time : 3.125;
            index_1 ("5");
            index_2 ("46.08");
            index_3 ("5.19488, 5.54493, 9.70199, 18.0617, 25.5878, 30.7686, 35.111, 47.7393, 71.635, 82.7728, 98.812, 121.161, 145.982, 226.33, 280.85, 402.705, 464.334, 530.658, 618.85, 748.078");
            values ("-0.00101392, -0.00119235, -0.00097409, 0.00428377, 0.00432482, 0.00189552, -0.00590988, -0.0397982, -0.082481, -0.0933518, -0.0997186, -0.101392, -0.100473, -0.0921496, -0.0798559, -0.0362556, -0.0202078, -0.0102417, -0.00403251, -0.00101392");
          }
          vector (ccs_template) {
            reference_time : 200;
            index_1 ("320");
            index_2 ("0.72");
            index_3 ("253.53, 271.681, 276.283, 279.564, 283.043, 289.212, 292.295, 296.508, 296.825, 300.836, 302.175, 303.942, 305.466, 308.755, 310.808, 313.029, 316.278, 321.311");
            values ("0.000236858, 0.000476988, -0.000071, -0.0020693, -0.00615598, -0.0158976, -0.0194529, -0.0224606, -0.0226118, -0.0236858, -0.0234776, -0.0220498, -0.0190433, -0.00971111, -0.00530471, -0.00255435, -0.000869348, -0.000236858");
          }
          vector (ccs_template) {
            reference_time : 200;
            index_1 ("320");
            index_2 ("46.08");
            index_3 ("254.443, 271.341, 278.058, 282.8, 294.6, 318.459, 329.738, 345.661, 368.026, 451.496, 467.162, 521.433, 667.433, 728.136, 793.516, 876.634, 994.822");
            values ("0.00101379, 0.00303066, 0.000389073, -0.00845471, -0.0398868, -0.0825624, -0.0934619, -0.0997121, -0.101379, -0.0952317, -0.0930849, -0.0815646, -0.0307814, -0.0170167, -0.00864844, -0.00358543, -0.00101379");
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
      capacitance : 2.10904;
      rise_capacitance : 2.10164;
      fall_capacitance : 2.10904;
      receiver_capacitance () {
        receiver_capacitance1_rise (receiver_capacitance_template) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          values ("1.47676, 1.54093, 1.59604, 1.64158, 1.6815, 1.72157, 1.76441");
        }
        receiver_capacitance1_fall (receiver_capacitance_template) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          values ("1.46033, 1.53409, 1.58989, 1.63013, 1.66144, 1.68881, 1.71261");
        }
        receiver_capacitance2_rise (receiver_capacitance_template) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          values ("1.57068, 1.79321, 2.21516, 2.54455, 2.76047, 2.70941, 2.65734");
        }
        receiver_capacitance2_fall (receiver_capacitance_template) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          values ("1.66712, 1.86883, 2.22737, 2.58715, 2.77233, 2.75465, 2.7296");
        }
      }
      max_transition : 320;
    }
    pin (ENA) {
      clock_gate_enable_pin : true;
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.421164;
      rise_capacitance : 0.421164;
      fall_capacitance : 0.420896;
      receiver_capacitance () {
        receiver_capacitance1_rise (receiver_capacitance_template) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          values ("0.286739, 0.29397, 0.30317, 0.313087, 0.321987, 0.330383, 0.339577");
        }
        receiver_capacitance1_fall (receiver_capacitance_template) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          values ("0.294383, 0.300995, 0.306837, 0.311428, 0.315434, 0.319604, 0.323834");
        }
        receiver_capacitance2_rise (receiver_capacitance_template) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          values ("0.327477, 0.361913, 0.431218, 0.530546, 0.571339, 0.565112, 0.555544");
        }
        receiver_capacitance2_fall (receiver_capacitance_template) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          values ("0.265779, 0.281111, 0.314175, 0.381464, 0.48752, 0.562347, 0.567871");
        }
      }
      max_transition : 320;
    }
    pin (SE) {
      clock_gate_test_pin : true;
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.41497;
      rise_capacitance : 0.413857;
      fall_capacitance : 0.41497;
      receiver_capacitance () {
        receiver_capacitance1_rise (receiver_capacitance_template) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          values ("0.318906, 0.321271, 0.324741, 0.329315, 0.334511, 0.340365, 0.347178");
        }
        receiver_capacitance1_fall (receiver_capacitance_template) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          values ("0.313373, 0.317581, 0.323655, 0.333055, 0.347756, 0.358927, 0.365489");
        }
        receiver_capacitance2_rise (receiver_capacitance_template) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          values ("0.329252, 0.353015, 0.401225, 0.475068, 0.519388, 0.518809, 0.51414");
        }
        receiver_capacitance2_fall (receiver_capacitance_template) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          values ("0.352049, 0.369641, 0.391219, 0.433632, 0.48819, 0.511466, 0.509815");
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
            "13.0642, 15.0198, 18.4097, 24.5566, 36.4096, 59.8854, 106.739", \
            "14.454, 16.4006, 19.7954, 25.9515, 37.8189, 61.3084, 108.167", \
            "17.2695, 19.2057, 22.6099, 28.7878, 40.6785, 64.1875, 111.056", \
            "21.5557, 23.5712, 27.1243, 33.3766, 45.2912, 68.8162, 115.702", \
            "27.3851, 29.4558, 32.9772, 39.369, 51.536, 75.1155, 121.987", \
            "35.183, 37.4771, 41.1138, 47.4464, 59.4796, 83.2346, 130.294", \
            "44.6916, 47.454, 51.5521, 58.0706, 70.0427, 93.6521, 140.726" \
          );
        }
        rise_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "7.05583, 10.1762, 16.4148, 29.0243, 54.5046, 105.857, 208.86", \
            "7.08373, 10.2066, 16.4382, 29.0482, 54.5171, 105.869, 208.872", \
            "7.19337, 10.3002, 16.5095, 29.0869, 54.5379, 105.883, 208.901", \
            "7.93756, 11.0022, 17.0649, 29.4769, 54.7364, 105.923, 208.87", \
            "8.96813, 11.8302, 17.7674, 30.1528, 55.2788, 106.34, 209.083", \
            "11.0456, 13.6667, 19.1182, 30.893, 55.8114, 106.737, 209.462", \
            "14.3364, 17.0294, 22.0071, 32.8982, 56.8304, 107.235, 209.816" \
          );
        }
        cell_fall (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "13.1272, 14.8655, 17.8135, 23.066, 33.0513, 52.758, 92.117", \
            "14.5296, 16.2575, 19.2159, 24.4791, 34.4734, 54.1783, 93.5367", \
            "17.5398, 19.2568, 22.2231, 27.5186, 37.5266, 57.2479, 96.6071", \
            "22.852, 24.6731, 27.7112, 33.0332, 43.0378, 62.7817, 102.156", \
            "30.4314, 32.4455, 35.6493, 41.023, 51.0921, 70.8077, 110.186", \
            "41.1854, 43.4709, 46.7729, 52.0409, 62.0129, 81.8011, 121.24", \
            "56.0343, 58.2173, 61.3272, 66.5086, 76.4501, 96.2189, 135.667" \
          );
        }
        fall_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "5.91416, 8.39842, 13.272, 23.0186, 42.8441, 82.9457, 163.593", \
            "5.9264, 8.4145, 13.2932, 23.0309, 42.8468, 82.9252, 163.558", \
            "5.99125, 8.47117, 13.325, 23.0463, 42.8521, 82.9196, 163.536", \
            "6.85366, 9.1945, 13.8212, 23.3045, 42.9262, 82.8979, 163.573", \
            "8.37504, 10.6097, 14.9084, 24.0458, 43.3178, 83.0442, 163.572", \
            "10.7002, 12.5395, 16.2822, 24.8246, 43.6239, 83.2006, 163.755", \
            "12.6418, 13.987, 17.1559, 25.0657, 43.5971, 83.2095, 163.841" \
          );
        }
        output_current_rise () {
          vector (ccs_template) {
            reference_time : 3.125;
            index_1 ("5");
            index_2 ("0.72");
            index_3 ("0.0141435, 0.16553, 0.26818, 0.84527, 1.60125, 3.43019, 5.18001, 6.26034, 6.35337, 6.4453, 7.44706, 9.1227, 9.75591, 10.2785, 10.8173, 12.0834, 12.9528, 13.552, 14.5561, 15.5616, 16.4706, 17.4406, 17.641, 20.123, 21.2443, 22.5885, 24.443, 27.9952");
            values ("0.000707902, 0.0063384, 0.00677225, 0.00258566, 0.000444021, -0.00107305, -0.00728456, -0.00914802, -0.0142434, -0.0147532, -0.00793629, -0.00621879, -0.00346375, 0.00173306, 0.0107623, 0.0393124, 0.054356, 0.0616058, 0.0688617, 0.0707902, 0.0682817, 0.0607367, 0.0585375, 0.0255363, 0.0149497, 0.00758988, 0.00306439, 0.000707902");
          }
          vector (ccs_template) {
            reference_time : 3.125;
            index_1 ("5");
            index_2 ("46.08");
            index_3 ("0.0261441, 0.17285, 3.53993, 5.04124, 6.26632, 6.42687, 8.7882, 9.67888, 10.5788, 12.8883, 14.2423, 15.7158, 17.8842, 18.8472, 21.3253, 27.6267, 94.9405, 126, 237.662, 287.46, 353.685, 457.768");
            values ("0.00182802, 0.0106401, 0.0041056, -0.0121196, -0.0281277, -0.0383814, -0.0344335, -0.0247833, -0.00124135, 0.0823216, 0.118703, 0.144945, 0.166338, 0.17173, 0.179297, 0.182802, 0.156107, 0.137936, 0.0491739, 0.0244926, 0.00907567, 0.00182802");
          }
          vector (ccs_template) {
            reference_time : 200;
            index_1 ("320");
            index_2 ("0.72");
            index_3 ("226.792, 230.12, 232.429, 234.605, 240.317, 243.497, 245.78, 246.141, 246.622, 247.972, 248.94, 252.471, 254.034, 255.823, 258.911, 265.672");
            values ("0.000350674, 0.00190623, 0.00445032, 0.0089601, 0.0255107, 0.0322955, 0.034953, 0.0350674, 0.0350294, 0.0332604, 0.0300314, 0.0116423, 0.00627096, 0.00311283, 0.00130606, 0.000350674");
          }
          vector (ccs_template) {
            reference_time : 200;
            index_1 ("320");
            index_2 ("46.08");
            index_3 ("207.245, 225.863, 231.693, 236, 240, 244.595, 249.523, 253.199, 257.48, 265.572, 308.864, 356.875, 468.899, 516.909, 580.923, 690.907");
            values ("-0.00177007, -0.00205609, 0.00641141, 0.0242899, 0.0530965, 0.0966228, 0.141327, 0.161865, 0.172953, 0.177007, 0.163035, 0.137315, 0.0491248, 0.0251043, 0.00962865, 0.00177007");
          }
        }
        output_current_fall () {
          vector (ccs_template) {
            reference_time : 3.125;
            index_1 ("5");
            index_2 ("0.72");
            index_3 ("0.0136189, 0.09394, 0.17523, 0.40352, 1.57704, 3.5368, 6.26492, 6.35446, 6.41916, 7.32637, 9.68507, 10.3894, 11.3277, 12.8436, 13.8279, 14.8887, 16.0096, 16.244, 16.5215, 17.2622, 17.9295, 19.6512, 20.4844, 21.4284, 22.9809, 26.0505");
            values ("-0.000806194, -0.0055173, -0.00793655, -0.007808, -0.00113841, 0.00189419, 0.0117488, 0.0167534, 0.0177954, 0.0106319, 0.00558853, -0.00125166, -0.0170134, -0.0498629, -0.06543, -0.075749, -0.080498, -0.0806194, -0.0803199, -0.075918, -0.0655822, -0.0281462, -0.0159519, -0.00828014, -0.00318891, -0.000806194");
          }
          vector (ccs_template) {
            reference_time : 3.125;
            index_1 ("5");
            index_2 ("46.08");
            index_3 ("0.0269582, 0.15759, 0.75568, 4.19908, 6.25, 6.37923, 6.58775, 9.1525, 10.0945, 10.769, 12.1547, 13.8421, 14.8915, 15.9589, 17.1249, 18.3993, 19.6806, 23.2165, 34.8178, 81.44, 113.219, 121.624, 190.533, 221.47, 256.727, 300.885, 363.652");
            values ("-0.00207203, -0.0115652, -0.0125835, 0.000447011, 0.0274328, 0.0369166, 0.0397861, 0.0319782, 0.0216396, 0.00490474, -0.0470896, -0.107912, -0.136409, -0.157968, -0.17449, -0.186361, -0.193835, -0.202076, -0.207203, -0.194779, -0.172835, -0.16405, -0.0678334, -0.0379753, -0.0187872, -0.00759891, -0.00207203");
          }
          vector (ccs_template) {
            reference_time : 200;
            index_1 ("320");
            index_2 ("0.72");
            index_3 ("237.715, 242.266, 245.949, 252.442, 254.552, 257.851, 258.227, 258.814, 259.448, 260.261, 261.085, 261.882, 262.84, 264.165, 265.904, 269.159");
            values ("-0.000500653, -0.00372586, -0.00964074, -0.0252387, -0.0322361, -0.0493504, -0.0500653, -0.0487859, -0.0434602, -0.0327829, -0.0215246, -0.0134762, -0.00763259, -0.00380578, -0.00179385, -0.000500653");
          }
          vector (ccs_template) {
            reference_time : 200;
            index_1 ("320");
            index_2 ("46.08");
            index_3 ("217.523, 233.996, 240.619, 245.913, 251.274, 254.386, 259.629, 261.678, 264.117, 265.308, 274.008, 294.766, 336.649, 364.173, 424.189, 454.615, 490.519, 536.355, 604.356");
            values ("0.00206459, 0.00308055, -0.00247355, -0.019809, -0.0519288, -0.081992, -0.162136, -0.184168, -0.197935, -0.201374, -0.206459, -0.203238, -0.18611, -0.161401, -0.0763055, -0.0437927, -0.0215108, -0.00842457, -0.00206459");
          }
        }
      }
    }
  }
}
