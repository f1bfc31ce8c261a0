/* Written by mercs from its own ngspice runs of the kit's extracted netlists, by bin/mercs chars/ci.tcl. */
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
      capacitance : 0.441899;
      rise_capacitance : 0.441652;
      fall_capacitance : 0.441899;
      max_transition : 320;
    }
    pin (D) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.519529;
      rise_capacitance : 0.519529;
      fall_capacitance : 0.517724;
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
            "73.3423, 81.4366, 94.6582, 116.72, 156.341, 233.478, 387.054", \
            "74.8391, 82.9307, 96.1585, 118.222, 157.846, 234.989, 388.547", \
            "78.0482, 86.1415, 99.3117, 121.328, 160.979, 238.117, 391.675", \
            "84.4805, 92.5761, 105.783, 127.784, 167.34, 244.497, 398.099", \
            "95.9613, 104.06, 117.284, 139.361, 178.885, 255.914, 409.51", \
            "113.387, 121.492, 134.724, 156.819, 196.393, 273.375, 426.815", \
            "138.72, 146.835, 160.067, 182.167, 221.763, 298.791, 452.037" \
          );
        }
        rise_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "29.5864, 40.9649, 61.4459, 101.007, 181.586, 346.132, 680.012", \
            "29.5989, 40.9901, 61.4447, 101.004, 181.582, 346.167, 680.014", \
            "29.5914, 40.9879, 61.4457, 101.02, 181.578, 346.141, 680.026", \
            "29.5894, 40.9872, 61.4417, 101.005, 181.587, 346.153, 680.021", \
            "29.5643, 40.9903, 61.4474, 101.011, 181.591, 346.169, 680.013", \
            "29.6154, 40.9729, 61.4453, 101.033, 181.605, 346.168, 679.995", \
            "29.6541, 41.0545, 61.4817, 101.068, 181.592, 346.179, 679.967" \
          );
        }
        cell_fall (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "74.6742, 83.6551, 97.673, 118.075, 151.587, 213.337, 334.506", \
            "76.2065, 85.1841, 99.1948, 119.601, 153.116, 214.864, 336.031", \
            "79.4329, 88.4088, 102.376, 122.717, 156.273, 218.025, 339.196", \
            "85.8871, 94.8621, 108.857, 129.184, 162.632, 224.404, 345.597", \
            "97.4273, 106.402, 120.44, 140.821, 174.257, 235.918, 357.094", \
            "115.002, 123.96, 137.997, 158.428, 191.903, 253.47, 374.548", \
            "140.613, 149.547, 163.579, 184.022, 217.57, 279.226, 400.048" \
          );
        }
        fall_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "32.7699, 42.7868, 58.6129, 86.9739, 142.851, 258.515, 497.313", \
            "32.7732, 42.8141, 58.6089, 86.9834, 142.865, 258.513, 497.323", \
            "32.7634, 42.8082, 58.5678, 86.9948, 142.867, 258.502, 497.296", \
            "32.7878, 42.8299, 58.636, 87.0044, 142.863, 258.505, 497.297", \
            "32.8301, 42.871, 58.6586, 87.0003, 142.875, 258.539, 497.264", \
            "32.9171, 42.9526, 58.7289, 87.0628, 142.889, 258.551, 497.316", \
            "32.9585, 42.9817, 58.7947, 87.0693, 142.941, 258.596, 497.261" \
          );
        }
      }
    }
  }
}
