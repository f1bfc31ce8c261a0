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
      capacitance : 0.511224;
      rise_capacitance : 0.510988;
      fall_capacitance : 0.511224;
      max_transition : 320;
    }
    pin (D) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.614425;
      rise_capacitance : 0.614425;
      fall_capacitance : 0.612689;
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
            "34.7061, 38.1376, 43.7312, 53.0091, 69.2322, 100.195, 161.599", \
            "36.0324, 39.462, 45.0516, 54.3302, 70.5542, 101.516, 162.918", \
            "38.6592, 42.0908, 47.679, 56.9406, 73.1464, 104.126, 165.526", \
            "42.912, 46.3446, 51.9397, 61.2058, 77.3937, 108.358, 169.763", \
            "48.7742, 52.2058, 57.799, 67.0733, 83.266, 114.184, 175.588", \
            "56.6049, 60.041, 65.6392, 74.9185, 91.1218, 122.053, 183.383", \
            "66.6535, 70.0889, 75.6852, 84.9654, 101.177, 132.124, 193.424" \
          );
        }
        rise_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "12.8636, 17.7031, 26.3166, 42.5678, 75.3008, 142.053, 277.845", \
            "12.8657, 17.7035, 26.3155, 42.5668, 75.2958, 142.062, 277.846", \
            "12.8617, 17.7032, 26.314, 42.5679, 75.3039, 142.052, 277.843", \
            "12.8645, 17.7076, 26.32, 42.5722, 75.3066, 142.052, 277.845", \
            "12.8626, 17.709, 26.3109, 42.573, 75.3047, 142.082, 277.817", \
            "12.8724, 17.7187, 26.3301, 42.5954, 75.3147, 142.075, 277.838", \
            "12.8714, 17.7158, 26.3404, 42.6032, 75.3163, 142.096, 277.842" \
          );
        }
        cell_fall (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "33.6239, 37.3433, 43.3207, 52.442, 67.6546, 95.7813, 150.934", \
            "34.9585, 38.6776, 44.6472, 53.7753, 68.9832, 97.1103, 152.262", \
            "37.6255, 41.3456, 47.3122, 56.4202, 71.6263, 99.7539, 154.903", \
            "42.0579, 45.7752, 51.7444, 60.8596, 76.0346, 104.16, 159.326", \
            "48.227, 51.942, 57.927, 67.0575, 82.2498, 110.317, 165.492", \
            "56.5163, 60.2186, 66.1875, 75.3293, 90.5377, 118.626, 173.722", \
            "67.3987, 71.0885, 77.047, 86.1873, 101.422, 129.522, 184.589" \
          );
        }
        fall_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "13.3413, 17.8588, 25.3918, 39.1277, 66.1651, 121.539, 235.1", \
            "13.357, 17.8687, 25.4003, 39.1302, 66.1647, 121.539, 235.09", \
            "13.3623, 17.8641, 25.4106, 39.136, 66.1737, 121.538, 235.123", \
            "13.3721, 17.8778, 25.4129, 39.1424, 66.17, 121.539, 235.097", \
            "13.4015, 17.9286, 25.4506, 39.1834, 66.2101, 121.536, 235.134", \
            "13.4303, 17.9409, 25.4663, 39.1778, 66.1837, 121.548, 235.155", \
            "13.5411, 18.0427, 25.5403, 39.2317, 66.2146, 121.542, 235.138" \
          );
        }
      }
    }
  }
}
