/* A hand-written CCS library of trapezoids of current into the load, for the replay tests. */
library (ccs_small) {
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
  lu_table_template (delay_template_2x2) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("160, 320");
    index_2 ("23.04, 46.08");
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
      capacitance : 0.5;
      max_transition : 320;
    }
    pin (D) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.5;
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
        cell_rise (delay_template_2x2) {
          index_1 ("160, 320");
          index_2 ("23.04, 46.08");
          values ( \
            "130, 230", \
            "150, 250" \
          );
        }
        rise_transition (delay_template_2x2) {
          index_1 ("160, 320");
          index_2 ("23.04, 46.08");
          values ( \
            "160, 320", \
            "160, 320" \
          );
        }
        cell_fall (delay_template_2x2) {
          index_1 ("160, 320");
          index_2 ("23.04, 46.08");
          values ( \
            "100, 180", \
            "120, 200" \
          );
        }
        fall_transition (delay_template_2x2) {
          index_1 ("160, 320");
          index_2 ("23.04, 46.08");
          values ( \
            "128, 256", \
            "128, 256" \
          );
        }
        output_current_rise () {
          vector (ccs_template) {
            reference_time : 100;
            index_1 ("160");
            index_2 ("23.04");
            index_3 ("120, 140, 320, 340");
            values ("0, 0.072576, 0.072576, 0");
          }
          vector (ccs_template) {
            reference_time : 100;
            index_1 ("160");
            index_2 ("46.08");
            index_3 ("120, 140, 520, 540");
            values ("0, 0.072576, 0.072576, 0");
          }
          vector (ccs_template) {
            reference_time : 200;
            index_1 ("320");
            index_2 ("23.04");
            index_3 ("240, 260, 440, 460");
            values ("0, 0.072576, 0.072576, 0");
          }
          vector (ccs_template) {
            reference_time : 200;
            index_1 ("320");
            index_2 ("46.08");
            index_3 ("240, 260, 640, 660");
            values ("0, 0.072576, 0.072576, 0");
          }
        }
        output_current_fall () {
          vector (ccs_template) {
            reference_time : 100;
            index_1 ("160");
            index_2 ("23.04");
            index_3 ("110, 130, 270, 290");
            values ("0, -0.09072, -0.09072, 0");
          }
          vector (ccs_template) {
            reference_time : 100;
            index_1 ("160");
            index_2 ("46.08");
            index_3 ("110, 130, 430, 450");
            values ("0, -0.09072, -0.09072, 0");
          }
          vector (ccs_template) {
            reference_time : 200;
            index_1 ("320");
            index_2 ("23.04");
            index_3 ("230, 250, 390, 410");
            values ("0, -0.09072, -0.09072, 0");
          }
          vector (ccs_template) {
            reference_time : 200;
            index_1 ("320");
            index_2 ("46.08");
            index_3 ("230, 250, 550, 570");
            values ("0, -0.09072, -0.09072, 0");
          }
        }
      }
    }
  }
}
