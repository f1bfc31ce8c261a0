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
      capacitance : 0.469774;
      rise_capacitance : 0.469774;
      fall_capacitance : 0.469478;
      max_transition : 320;
    }
    pin (D) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.552983;
      rise_capacitance : 0.552983;
      fall_capacitance : 0.550686;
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
            "48.9268, 53.9921, 62.2427, 75.9184, 100.215, 147.165, 240.516", \
            "50.3736, 55.4388, 63.6845, 77.3688, 101.652, 148.601, 241.961", \
            "53.3976, 58.4632, 66.701, 80.3535, 104.636, 151.59, 244.953", \
            "59.049, 64.1162, 72.362, 86.0195, 110.25, 157.195, 250.573", \
            "67.8036, 72.8738, 81.1319, 94.8126, 119.053, 165.913, 259.265", \
            "80.1685, 85.2428, 93.5009, 107.183, 131.445, 178.306, 271.563", \
            "97.3046, 102.384, 110.64, 124.333, 148.6, 195.491, 288.708" \
          );
        }
        rise_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "18.5012, 25.5749, 38.1556, 62.2341, 111.024, 210.637, 413.078", \
            "18.5078, 25.5729, 38.1537, 62.227, 111.004, 210.671, 413.078", \
            "18.4999, 25.5648, 38.1631, 62.2299, 111.023, 210.679, 413.08", \
            "18.4985, 25.5558, 38.1627, 62.2336, 111.023, 210.652, 413.055", \
            "18.5126, 25.5831, 38.1725, 62.2425, 111.027, 210.681, 413.085", \
            "18.523, 25.5935, 38.1786, 62.2366, 111.013, 210.653, 413.031", \
            "18.5461, 25.6125, 38.2032, 62.2742, 111.032, 210.663, 413.04" \
          );
        }
        cell_fall (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "48.1615, 53.6836, 62.4021, 75.4031, 97.0198, 137.111, 215.93", \
            "49.627, 55.1543, 63.8643, 76.8641, 98.4898, 138.578, 217.397", \
            "52.6715, 58.1958, 66.8998, 79.8657, 101.482, 141.57, 220.406", \
            "58.4123, 63.9389, 72.6457, 85.6165, 107.185, 147.278, 226.132", \
            "67.3834, 72.9018, 81.6283, 94.6338, 116.212, 156.221, 235.061", \
            "80.1103, 85.6246, 94.35, 107.374, 128.991, 169.007, 247.719", \
            "97.9538, 103.446, 112.155, 125.177, 146.821, 186.861, 265.54" \
          );
        }
        fall_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "19.6954, 26.1, 36.4527, 55.2654, 92.4003, 168.968, 326.472", \
            "19.695, 26.0971, 36.4516, 55.2628, 92.4259, 168.967, 326.477", \
            "19.7082, 26.1118, 36.4596, 55.2892, 92.402, 168.973, 326.397", \
            "19.723, 26.1383, 36.4787, 55.3028, 92.4113, 168.962, 326.481", \
            "19.7429, 26.1378, 36.4911, 55.2886, 92.4086, 168.957, 326.434", \
            "19.8084, 26.2157, 36.5535, 55.3454, 92.4625, 168.976, 326.476", \
            "19.858, 26.2561, 36.5883, 55.3696, 92.4403, 168.965, 326.482" \
          );
        }
      }
    }
  }
}
