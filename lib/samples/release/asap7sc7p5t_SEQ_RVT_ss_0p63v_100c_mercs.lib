/* Written by mercs from its own ngspice runs of the kit's extracted netlists, by bin/mercs chars/release.tcl. */
library (asap7sc7p5t_SEQ_RVT_ss_0p63v_100c_mercs) {
  comment : "mercs ss_0p63v_100c: ss models at 0.63 V, 100 C";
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
  nom_temperature : 100;
  nom_voltage : 0.63;
  operating_conditions (PVT_0P63V_100C) {
    process : 1;
    temperature : 100;
    voltage : 0.63;
  }
  default_operating_conditions : PVT_0P63V_100C;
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
    cell_leakage_power : 3081.63;
    leakage_power () {
      when : "(!CLK * !D * !RESETN * !SETN * !QN)";
      value : 2352.63;
    }
    leakage_power () {
      when : "(!CLK * !D * !RESETN * SETN * QN)";
      value : 2935.94;
    }
    leakage_power () {
      when : "(!CLK * !D * RESETN * !SETN * !QN)";
      value : 2670.13;
    }
    leakage_power () {
      when : "(!CLK * !D * RESETN * SETN * !QN)";
      value : 3703.68;
    }
    leakage_power () {
      when : "(!CLK * !D * RESETN * SETN * QN)";
      value : 3053.44;
    }
    leakage_power () {
      when : "(!CLK * D * !RESETN * !SETN * !QN)";
      value : 3275.6;
    }
    leakage_power () {
      when : "(!CLK * D * !RESETN * SETN * QN)";
      value : 3702.67;
    }
    leakage_power () {
      when : "(!CLK * D * RESETN * !SETN * !QN)";
      value : 3302.13;
    }
    leakage_power () {
      when : "(!CLK * D * RESETN * SETN * !QN)";
      value : 3508.06;
    }
    leakage_power () {
      when : "(!CLK * D * RESETN * SETN * QN)";
      value : 3568.65;
    }
    leakage_power () {
      when : "(CLK * !D * !RESETN * !SETN * !QN)";
      value : 2146.91;
    }
    leakage_power () {
      when : "(CLK * !D * !RESETN * SETN * QN)";
      value : 2278.52;
    }
    leakage_power () {
      when : "(CLK * !D * RESETN * !SETN * !QN)";
      value : 4025.59;
    }
    leakage_power () {
      when : "(CLK * !D * RESETN * SETN * !QN)";
      value : 4156.22;
    }
    leakage_power () {
      when : "(CLK * !D * RESETN * SETN * QN)";
      value : 2433.25;
    }
    leakage_power () {
      when : "(CLK * D * !RESETN * !SETN * !QN)";
      value : 2304.02;
    }
    leakage_power () {
      when : "(CLK * D * !RESETN * SETN * QN)";
      value : 2435.47;
    }
    leakage_power () {
      when : "(CLK * D * RESETN * !SETN * !QN)";
      value : 3529.34;
    }
    leakage_power () {
      when : "(CLK * D * RESETN * SETN * !QN)";
      value : 3660.02;
    }
    leakage_power () {
      when : "(CLK * D * RESETN * SETN * QN)";
      value : 2590.37;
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
      capacitance : 0.429252;
      rise_capacitance : 0.42919;
      fall_capacitance : 0.429252;
      max_transition : 320;
    }
    pin (D) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.520701;
      rise_capacitance : 0.520701;
      fall_capacitance : 0.517846;
      max_transition : 320;
    }
    pin (RESETN) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.575185;
      rise_capacitance : 0.575185;
      fall_capacitance : 0.572853;
      max_transition : 320;
    }
    pin (SETN) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.943834;
      rise_capacitance : 0.943834;
      fall_capacitance : 0.935612;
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
            "81.6185, 90.3468, 104.626, 127.978, 168.51, 246.006, 399.754", \
            "83.1208, 91.8661, 106.124, 129.513, 170.033, 247.522, 401.261", \
            "86.2686, 95.0062, 109.264, 132.625, 173.152, 250.654, 404.423", \
            "92.7131, 101.451, 115.72, 139.08, 179.625, 257.097, 410.839", \
            "104.511, 113.264, 127.523, 150.854, 191.415, 268.983, 422.728", \
            "123.058, 131.791, 146.052, 169.338, 209.934, 287.462, 441.197", \
            "149.56, 158.307, 172.568, 195.889, 236.503, 313.926, 467.721" \
          );
        }
        rise_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "31.5922, 43.7664, 65.0842, 104.939, 185.035, 348.763, 682.451", \
            "31.5958, 43.7665, 65.0797, 104.929, 185.043, 348.76, 682.449", \
            "31.5942, 43.7656, 65.0769, 104.957, 185.029, 348.764, 682.426", \
            "31.6007, 43.7649, 65.0764, 104.878, 185.045, 348.764, 682.452", \
            "31.5975, 43.7649, 65.0729, 104.943, 185.056, 348.753, 682.423", \
            "31.5901, 43.7588, 65.0921, 104.922, 185.037, 348.765, 682.45", \
            "31.5892, 43.7626, 65.0765, 104.919, 185.059, 348.732, 682.458" \
          );
        }
        cell_fall (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "87.5871, 97.8594, 113.226, 135.24, 170.267, 232.961, 354.303", \
            "89.1159, 99.386, 114.76, 136.782, 171.812, 234.502, 355.846", \
            "92.2471, 102.513, 117.895, 139.914, 174.945, 237.653, 358.973", \
            "98.5955, 108.869, 124.257, 146.277, 181.318, 244.029, 365.37", \
            "110.227, 120.544, 135.937, 157.976, 193.004, 255.799, 377.083", \
            "128.878, 139.127, 154.505, 176.551, 211.567, 274.29, 395.718", \
            "155.783, 166.009, 181.355, 203.402, 238.469, 301.272, 422.725" \
          );
        }
        fall_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "37.5203, 47.9877, 64.2492, 92.6651, 147.695, 261.768, 498.49", \
            "37.525, 47.9831, 64.2508, 92.664, 147.693, 261.768, 498.49", \
            "37.5346, 47.9946, 64.257, 92.674, 147.698, 261.77, 498.492", \
            "37.5802, 48.0462, 64.2989, 92.7021, 147.716, 261.779, 498.505", \
            "37.6567, 48.1214, 64.3848, 92.7589, 147.75, 261.796, 498.503", \
            "37.6012, 48.0968, 64.3609, 92.7392, 147.747, 261.796, 498.509", \
            "37.5033, 48.0254, 64.3328, 92.7385, 147.765, 261.817, 498.564" \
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
            "98.3759, 106.261, 119.054, 140.81, 180.701, 258.08, 411.803", \
            "99.8636, 107.74, 120.537, 142.29, 182.17, 259.566, 413.278", \
            "102.575, 110.449, 123.227, 144.989, 184.916, 262.338, 416.073", \
            "107.261, 115.136, 127.934, 149.704, 189.624, 266.975, 420.729", \
            "115.356, 123.153, 135.989, 157.798, 197.625, 275.062, 428.768", \
            "127.72, 135.574, 148.332, 170.078, 209.974, 287.437, 441.133", \
            "142.539, 150.371, 163.118, 184.79, 224.556, 301.913, 455.784" \
          );
        }
        rise_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "29.6057, 40.2964, 60.497, 100.343, 181.662, 347.166, 682.032", \
            "29.607, 40.2945, 60.4972, 100.342, 181.662, 347.17, 682.031", \
            "29.6182, 40.2941, 60.4974, 100.344, 181.66, 347.157, 682.03", \
            "29.623, 40.293, 60.4971, 100.342, 181.66, 347.132, 682.024", \
            "29.6206, 40.2944, 60.4917, 100.344, 181.662, 347.092, 682.017", \
            "29.6765, 40.3419, 60.5313, 100.373, 181.669, 347.128, 682.014", \
            "29.746, 40.3387, 60.3867, 100.08, 181.303, 346.893, 681.938" \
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
            "98.3759, 106.261, 119.054, 140.81, 180.701, 258.08, 411.803", \
            "99.8636, 107.74, 120.537, 142.29, 182.17, 259.566, 413.278", \
            "102.575, 110.449, 123.227, 144.989, 184.916, 262.338, 416.073", \
            "107.261, 115.136, 127.934, 149.704, 189.624, 266.975, 420.729", \
            "115.356, 123.153, 135.989, 157.798, 197.625, 275.062, 428.768", \
            "127.72, 135.574, 148.332, 170.078, 209.974, 287.437, 441.133", \
            "142.539, 150.371, 163.118, 184.79, 224.556, 301.913, 455.784" \
          );
        }
        rise_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "29.6057, 40.2964, 60.497, 100.343, 181.662, 347.166, 682.032", \
            "29.607, 40.2945, 60.4972, 100.342, 181.662, 347.17, 682.031", \
            "29.6182, 40.2941, 60.4974, 100.344, 181.66, 347.157, 682.03", \
            "29.623, 40.293, 60.4971, 100.342, 181.66, 347.132, 682.024", \
            "29.6206, 40.2944, 60.4917, 100.344, 181.662, 347.092, 682.017", \
            "29.6765, 40.3419, 60.5313, 100.373, 181.669, 347.128, 682.014", \
            "29.746, 40.3387, 60.3867, 100.08, 181.303, 346.893, 681.938" \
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
            "76.0505, 83.2765, 95.2307, 116.153, 155.483, 232.759, 386.649", \
            "77.3907, 84.6288, 96.5746, 117.505, 156.834, 234.117, 387.988", \
            "80.2936, 87.5272, 99.4791, 120.399, 159.79, 237.103, 390.866", \
            "86.3842, 93.6214, 105.559, 126.505, 165.859, 243.131, 396.921", \
            "97.2554, 104.479, 116.513, 137.435, 176.94, 254.132, 407.959", \
            "114.183, 121.424, 133.304, 154.179, 193.548, 270.851, 424.742", \
            "137.693, 144.924, 156.778, 177.563, 216.888, 294.144, 448.05" \
          );
        }
        rise_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "26.6787, 36.8781, 56.7566, 96.8963, 178.893, 345.509, 681.262", \
            "26.6878, 36.8813, 56.7745, 96.8733, 178.894, 345.504, 681.262", \
            "26.6889, 36.8782, 56.7733, 96.8796, 178.886, 345.517, 681.296", \
            "26.691, 36.8797, 56.7782, 96.8897, 178.894, 345.537, 681.258", \
            "26.6824, 36.8872, 56.7805, 96.8907, 178.876, 345.504, 681.26", \
            "26.7523, 36.942, 56.8183, 96.906, 178.892, 345.505, 681.264", \
            "26.9104, 37.0497, 56.8241, 96.7925, 178.705, 345.367, 681.184" \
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
            "60.2742, 69.0704, 82.9701, 103.03, 135.97, 197.261, 318.22", \
            "61.6729, 70.4421, 84.3048, 104.329, 137.284, 198.575, 319.526", \
            "64.5349, 73.2875, 87.1254, 107.154, 140.138, 201.413, 322.361", \
            "70.3936, 79.1324, 92.9552, 113.024, 146.031, 207.316, 328.259", \
            "81.6405, 90.3547, 104.137, 124.155, 157.096, 218.567, 339.543", \
            "100.765, 109.678, 123.493, 143.51, 176.433, 237.839, 358.833", \
            "126.799, 136.298, 150.653, 171.065, 204.268, 265.648, 386.662" \
          );
        }
        fall_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "30.248, 40.4369, 56.2705, 84.4405, 139.861, 255.255, 493.804", \
            "30.2097, 40.3591, 56.1801, 84.3668, 139.82, 255.241, 493.802", \
            "30.1924, 40.3324, 56.1271, 84.3256, 139.804, 255.234, 493.8", \
            "30.2165, 40.3606, 56.159, 84.3171, 139.768, 255.237, 493.801", \
            "30.3524, 40.477, 56.2424, 84.3452, 139.801, 255.24, 493.808", \
            "32.2435, 41.9767, 57.2328, 84.7949, 139.852, 255.153, 493.717", \
            "36.5618, 45.9973, 60.66, 87.3005, 141.29, 255.751, 493.895" \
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
            "60.2742, 69.0704, 82.9701, 103.03, 135.97, 197.261, 318.22", \
            "61.6729, 70.4421, 84.3048, 104.329, 137.284, 198.575, 319.526", \
            "64.5349, 73.2875, 87.1254, 107.154, 140.138, 201.413, 322.361", \
            "70.3936, 79.1324, 92.9552, 113.024, 146.031, 207.316, 328.259", \
            "81.6405, 90.3547, 104.137, 124.155, 157.096, 218.567, 339.543", \
            "100.765, 109.678, 123.493, 143.51, 176.433, 237.839, 358.833", \
            "126.799, 136.298, 150.653, 171.065, 204.268, 265.648, 386.662" \
          );
        }
        fall_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "30.248, 40.4369, 56.2705, 84.4405, 139.861, 255.255, 493.804", \
            "30.2097, 40.3591, 56.1801, 84.3668, 139.82, 255.241, 493.802", \
            "30.1924, 40.3324, 56.1271, 84.3256, 139.804, 255.234, 493.8", \
            "30.2165, 40.3606, 56.159, 84.3171, 139.768, 255.237, 493.801", \
            "30.3524, 40.477, 56.2424, 84.3452, 139.801, 255.24, 493.808", \
            "32.2435, 41.9767, 57.2328, 84.7949, 139.852, 255.153, 493.717", \
            "36.5618, 45.9973, 60.66, 87.3005, 141.29, 255.751, 493.895" \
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
            "56.2085, 62.9812, 73.7484, 91.5444, 123.318, 184.223, 305.029", \
            "57.5946, 64.3771, 75.1542, 92.9505, 124.708, 185.616, 306.408", \
            "60.4857, 67.2559, 78.0261, 95.815, 127.655, 188.572, 309.31", \
            "66.3631, 73.1269, 83.8813, 101.656, 133.586, 194.481, 315.185", \
            "77.5916, 84.3282, 95.0667, 112.835, 144.773, 205.767, 326.593", \
            "96.001, 102.983, 113.908, 131.862, 163.738, 224.788, 345.623", \
            "120.61, 128.095, 139.726, 158.47, 191.046, 252.379, 373.314" \
          );
        }
        fall_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "24.8019, 32.7496, 47.5529, 76.306, 134.216, 252.723, 493.042", \
            "24.8022, 32.7439, 47.5433, 76.3014, 134.212, 252.697, 493.026", \
            "24.8105, 32.7613, 47.5648, 76.3015, 134.21, 252.71, 493.021", \
            "24.8384, 32.7882, 47.6011, 76.3058, 134.221, 252.707, 493.015", \
            "25.0013, 32.9627, 47.7265, 76.3814, 134.247, 252.721, 493.022", \
            "26.6616, 34.4341, 48.9078, 77.2131, 134.684, 252.84, 493.095", \
            "30.1498, 38.0075, 52.4481, 80.4345, 137.357, 254.477, 493.821" \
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
            "52.5756, 59.8652, 71.1744, 88.6046, 119.695, 180.314, 301.055", \
            "54.0426, 61.3255, 72.6454, 90.0661, 121.159, 181.776, 302.523", \
            "56.8102, 64.0906, 75.4121, 92.8406, 123.983, 184.614, 305.31", \
            "61.705, 68.9737, 80.2918, 97.7015, 128.89, 189.497, 310.209", \
            "70.6448, 77.8602, 89.1628, 106.525, 137.635, 198.419, 319.196", \
            "85.9225, 93.503, 104.91, 122.306, 153.346, 214.13, 334.912", \
            "106.236, 114.622, 126.532, 144.271, 175.57, 236.28, 357.209" \
          );
        }
        fall_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "24.2487, 32.7369, 47.111, 74.8462, 131.641, 249.804, 490.742", \
            "24.2486, 32.7376, 47.1088, 74.846, 131.645, 249.793, 490.762", \
            "24.2487, 32.7397, 47.1162, 74.8414, 131.644, 249.749, 490.74", \
            "24.2446, 32.7417, 47.1144, 74.8414, 131.643, 249.732, 490.743", \
            "24.2955, 32.7663, 47.1075, 74.7954, 131.619, 249.759, 490.569", \
            "26.696, 34.7536, 48.4552, 75.4714, 131.773, 249.77, 490.572", \
            "31.6258, 39.205, 52.1148, 78.0081, 133.122, 250.437, 490.982" \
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
            "64.4215, 72.2977, 85.1041, 106.928, 146.784, 224.164, 377.959", \
            "65.5371, 73.414, 86.2118, 108.023, 147.877, 225.217, 379.011", \
            "67.6384, 75.5044, 88.2961, 110.109, 149.954, 227.296, 381.067", \
            "71.8964, 79.7602, 92.5442, 114.319, 154.143, 231.521, 385.274", \
            "80.5058, 88.3372, 101.095, 122.842, 162.761, 240.097, 393.849", \
            "96.2023, 104.271, 117.179, 139.031, 178.955, 256.386, 410.108", \
            "120.967, 129.447, 142.938, 165.43, 205.927, 283.494, 437.253" \
          );
        }
        rise_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "29.569, 40.257, 60.4733, 100.397, 181.763, 347.288, 682.24", \
            "29.5431, 40.2404, 60.4608, 100.367, 181.726, 347.218, 682.186", \
            "29.5546, 40.231, 60.4409, 100.348, 181.696, 347.221, 682.134", \
            "29.5425, 40.2398, 60.4621, 100.345, 181.679, 347.168, 682.096", \
            "29.6508, 40.3233, 60.502, 100.379, 181.686, 347.154, 682.07", \
            "30.9784, 41.5699, 61.5469, 101.072, 182.003, 347.317, 682.08", \
            "33.5271, 44.2769, 64.2621, 103.641, 183.959, 348.508, 682.6" \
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
            "64.4215, 72.2977, 85.1041, 106.928, 146.784, 224.164, 377.959", \
            "65.5371, 73.414, 86.2118, 108.023, 147.877, 225.217, 379.011", \
            "67.6384, 75.5044, 88.2961, 110.109, 149.954, 227.296, 381.067", \
            "71.8964, 79.7602, 92.5442, 114.319, 154.143, 231.521, 385.274", \
            "80.5058, 88.3372, 101.095, 122.842, 162.761, 240.097, 393.849", \
            "96.2023, 104.271, 117.179, 139.031, 178.955, 256.386, 410.108", \
            "120.967, 129.447, 142.938, 165.43, 205.927, 283.494, 437.253" \
          );
        }
        rise_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "29.569, 40.257, 60.4733, 100.397, 181.763, 347.288, 682.24", \
            "29.5431, 40.2404, 60.4608, 100.367, 181.726, 347.218, 682.186", \
            "29.5546, 40.231, 60.4409, 100.348, 181.696, 347.221, 682.134", \
            "29.5425, 40.2398, 60.4621, 100.345, 181.679, 347.168, 682.096", \
            "29.6508, 40.3233, 60.502, 100.379, 181.686, 347.154, 682.07", \
            "30.9784, 41.5699, 61.5469, 101.072, 182.003, 347.317, 682.08", \
            "33.5271, 44.2769, 64.2621, 103.641, 183.959, 348.508, 682.6" \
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
            "54.7221, 61.9545, 73.9313, 94.8918, 134.21, 211.496, 365.416", \
            "55.8707, 63.1149, 75.0846, 96.0362, 135.372, 212.636, 366.578", \
            "57.8271, 65.05, 77.0288, 97.9692, 137.307, 214.576, 368.523", \
            "61.4238, 68.6431, 80.5927, 101.537, 140.861, 218.185, 372.09", \
            "68.6261, 75.8296, 87.6976, 108.614, 148.019, 225.318, 379.278", \
            "81.5025, 88.9737, 101.156, 122.269, 161.74, 239.122, 393.036", \
            "102.658, 110.602, 123.3, 144.868, 184.661, 262.289, 416.255" \
          );
        }
        rise_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "26.6894, 36.8814, 56.7848, 96.8888, 178.911, 345.496, 681.276", \
            "26.6914, 36.8821, 56.7816, 96.9005, 178.908, 345.488, 681.276", \
            "26.6845, 36.8837, 56.7881, 96.8895, 178.906, 345.493, 681.277", \
            "26.6889, 36.8869, 56.7959, 96.9009, 178.91, 345.524, 681.312", \
            "26.8312, 37.0172, 56.8809, 96.9676, 178.917, 345.496, 681.28", \
            "28.3863, 38.5344, 58.1785, 97.8983, 179.52, 345.828, 681.377", \
            "31.4876, 41.5734, 60.9277, 100.125, 181.118, 346.804, 681.946" \
          );
        }
      }
    }
  }
}
