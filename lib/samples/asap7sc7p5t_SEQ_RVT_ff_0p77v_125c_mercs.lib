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
      capacitance : 0.515967;
      rise_capacitance : 0.515967;
      fall_capacitance : 0.515575;
      max_transition : 320;
    }
    pin (D) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.63802;
      rise_capacitance : 0.63802;
      fall_capacitance : 0.635476;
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
            "37.0906, 40.8969, 47.2492, 57.9097, 76.4947, 111.835, 181.824", \
            "38.3327, 42.1408, 48.4772, 59.1385, 77.7269, 113.059, 183.034", \
            "40.8079, 44.6156, 50.9621, 61.6033, 80.1814, 115.52, 185.507", \
            "44.8122, 48.6206, 54.9783, 65.6219, 84.1723, 119.5, 189.481", \
            "50.3533, 54.1595, 60.5155, 71.1736, 89.7279, 125.002, 194.992", \
            "57.8863, 61.695, 68.05, 78.7199, 97.2832, 132.57, 202.476", \
            "67.7597, 71.5609, 77.9026, 88.5641, 107.132, 142.429, 212.321" \
          );
        }
        rise_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "15.2938, 20.9809, 31.0973, 50.1082, 88.2798, 166.152, 324.505", \
            "15.2998, 20.9659, 31.0987, 50.1104, 88.2695, 166.158, 324.472", \
            "15.2965, 20.9721, 31.0919, 50.1103, 88.2863, 166.13, 324.488", \
            "15.2964, 20.9763, 31.1038, 50.1149, 88.2816, 166.137, 324.474", \
            "15.2951, 20.9802, 31.0997, 50.1094, 88.2801, 166.149, 324.472", \
            "15.3103, 20.9874, 31.1183, 50.1316, 88.2996, 166.156, 324.502", \
            "15.3448, 21.0098, 31.1295, 50.1384, 88.3015, 166.144, 324.502" \
          );
        }
        cell_fall (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "36.514, 40.6225, 47.3689, 57.7292, 74.7692, 105.898, 166.604", \
            "37.7678, 41.8751, 48.6087, 58.9655, 76.0086, 107.127, 167.842", \
            "40.2565, 44.3653, 51.0986, 61.435, 78.4734, 109.605, 170.323", \
            "44.3835, 48.4859, 55.2308, 65.5692, 82.573, 113.697, 174.419", \
            "50.1029, 54.201, 60.9503, 71.318, 88.3342, 119.4, 180.108", \
            "57.9024, 61.9795, 68.7113, 79.0881, 96.1384, 127.205, 187.869", \
            "68.3143, 72.3826, 79.1147, 89.5026, 106.587, 137.692, 198.298" \
          );
        }
        fall_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "16.287, 21.3351, 29.8975, 45.4775, 75.9136, 138.124, 265.98", \
            "16.2869, 21.3422, 29.8971, 45.4719, 75.9255, 138.109, 265.992", \
            "16.2886, 21.36, 29.9116, 45.4926, 75.9212, 138.111, 266.015", \
            "16.2988, 21.3629, 29.9188, 45.4763, 75.923, 138.12, 266.012", \
            "16.3464, 21.4102, 29.9578, 45.5096, 75.9591, 138.135, 265.985", \
            "16.4094, 21.4628, 30.0092, 45.5589, 75.976, 138.141, 266.039", \
            "16.7299, 21.7405, 30.2533, 45.7475, 76.1311, 138.22, 266.045" \
          );
        }
      }
    }
  }
}
