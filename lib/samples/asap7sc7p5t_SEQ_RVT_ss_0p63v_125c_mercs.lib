/* Written by mercs from its own ngspice runs of the kit's extracted netlists, by bin/mercs chars/ci.tcl. */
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
      capacitance : 0.443178;
      rise_capacitance : 0.443178;
      fall_capacitance : 0.442948;
      max_transition : 320;
    }
    pin (D) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.524842;
      rise_capacitance : 0.524842;
      fall_capacitance : 0.521833;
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
            "73.0516, 81.2378, 94.6477, 117.067, 157.28, 235.475, 391.152", \
            "74.5142, 82.7037, 96.1049, 118.528, 158.729, 236.935, 392.593", \
            "77.6527, 85.8403, 99.198, 121.562, 161.809, 240.014, 395.675", \
            "83.9352, 92.1226, 105.513, 127.876, 167.996, 246.24, 401.917", \
            "95.0459, 103.236, 116.647, 139.076, 179.197, 257.271, 412.987", \
            "111.755, 119.952, 133.371, 155.823, 195.98, 274.046, 429.603", \
            "135.957, 144.163, 157.58, 180.037, 220.21, 298.3, 453.714" \
          );
        }
        rise_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "30.3185, 41.966, 62.8853, 103.379, 185.808, 354.164, 695.699", \
            "30.2964, 41.9697, 62.8972, 103.374, 185.817, 354.174, 695.716", \
            "30.2808, 41.9567, 62.895, 103.361, 185.79, 354.177, 695.678", \
            "30.2731, 41.9416, 62.8606, 103.384, 185.806, 354.192, 695.725", \
            "30.314, 41.9634, 62.8995, 103.392, 185.806, 354.197, 695.693", \
            "30.3142, 41.9629, 62.9069, 103.414, 185.836, 354.151, 695.694", \
            "30.3619, 42.0332, 62.9697, 103.416, 185.846, 354.203, 695.73" \
          );
        }
        cell_fall (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "74.82, 83.8781, 98.1235, 118.874, 152.86, 215.252, 337.499", \
            "76.3038, 85.3579, 99.609, 120.354, 154.339, 216.749, 338.991", \
            "79.4543, 88.5134, 102.712, 123.406, 157.43, 219.831, 342.079", \
            "85.7374, 94.7967, 109.011, 129.696, 163.609, 226.027, 348.309", \
            "96.8746, 105.931, 120.199, 140.934, 174.811, 237.142, 359.396", \
            "113.681, 122.722, 136.976, 157.768, 191.715, 253.949, 376.055", \
            "138.087, 147.097, 161.344, 182.147, 216.162, 278.452, 400.37" \
          );
        }
        fall_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "33.6595, 43.8755, 59.9845, 88.8744, 145.626, 262.941, 505.308", \
            "33.6765, 43.86, 59.9916, 88.876, 145.626, 262.957, 505.323", \
            "33.6472, 43.8912, 59.9975, 88.8834, 145.629, 262.972, 505.291", \
            "33.6763, 43.9084, 60.0123, 88.8957, 145.598, 262.946, 505.299", \
            "33.7479, 43.9552, 60.0647, 88.9337, 145.604, 262.971, 505.319", \
            "33.7883, 44.008, 60.0736, 88.9593, 145.653, 262.997, 505.334", \
            "33.8637, 44.0427, 60.1759, 89.0027, 145.692, 262.98, 505.217" \
          );
        }
      }
    }
  }
}
