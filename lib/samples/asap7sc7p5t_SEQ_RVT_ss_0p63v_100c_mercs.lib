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
      capacitance : 0.441104;
      rise_capacitance : 0.441092;
      fall_capacitance : 0.441104;
      receiver_capacitance () {
        receiver_capacitance1_rise (receiver_capacitance_template) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          values ("0.299354, 0.303632, 0.308753, 0.314681, 0.320952, 0.327256, 0.33395");
        }
        receiver_capacitance1_fall (receiver_capacitance_template) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          values ("0.300974, 0.306139, 0.312085, 0.31816, 0.32431, 0.331161, 0.339396");
        }
        receiver_capacitance2_rise (receiver_capacitance_template) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          values ("0.314179, 0.333533, 0.370164, 0.440642, 0.55518, 0.602148, 0.610113");
        }
        receiver_capacitance2_fall (receiver_capacitance_template) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          values ("0.307172, 0.324957, 0.357914, 0.419547, 0.518375, 0.574111, 0.603648");
        }
      }
      max_transition : 320;
    }
    pin (D) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.519305;
      rise_capacitance : 0.519305;
      fall_capacitance : 0.516679;
      receiver_capacitance () {
        receiver_capacitance1_rise (receiver_capacitance_template) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          values ("0.386821, 0.393176, 0.399303, 0.40738, 0.420689, 0.445028, 0.485118");
        }
        receiver_capacitance1_fall (receiver_capacitance_template) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          values ("0.383521, 0.392303, 0.40394, 0.422859, 0.453898, 0.476183, 0.4866");
        }
        receiver_capacitance2_rise (receiver_capacitance_template) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          values ("0.442849, 0.501863, 0.550314, 0.591212, 0.636677, 0.635491, 0.60417");
        }
        receiver_capacitance2_fall (receiver_capacitance_template) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          values ("0.448623, 0.49505, 0.515931, 0.54581, 0.577363, 0.587095, 0.585462");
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
            "73.3328, 81.429, 94.6203, 116.672, 156.313, 233.444, 387.022", \
            "74.8311, 82.9243, 96.1673, 118.179, 157.819, 235.03, 388.519", \
            "77.9511, 86.0807, 99.2841, 121.355, 160.997, 238.185, 391.666", \
            "84.3641, 92.4726, 105.648, 127.754, 167.405, 244.532, 398.053", \
            "95.8238, 103.89, 117.039, 139.24, 178.894, 255.929, 409.47", \
            "113.408, 121.538, 134.641, 156.71, 196.424, 273.569, 427.134", \
            "138.707, 146.829, 159.968, 182.052, 221.711, 298.916, 452.472" \
          );
        }
        rise_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "29.5126, 40.9237, 61.424, 101.066, 181.662, 346.277, 680.103", \
            "29.5149, 40.9234, 61.4408, 101.023, 181.679, 346.282, 680.104", \
            "29.5101, 40.9255, 61.4252, 101.065, 181.724, 346.282, 680.101", \
            "29.5114, 40.9213, 61.413, 101.058, 181.661, 346.281, 680.106", \
            "29.5131, 40.9229, 61.4293, 101.054, 181.665, 346.284, 680.106", \
            "29.5255, 40.9386, 61.4564, 101.077, 181.696, 346.291, 680.103", \
            "29.5673, 40.9891, 61.4907, 101.087, 181.728, 346.282, 680.101" \
          );
        }
        cell_fall (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "74.6834, 83.6539, 97.6566, 118.057, 151.502, 213.28, 334.423", \
            "76.2117, 85.1754, 99.1791, 119.593, 153.025, 214.815, 335.987", \
            "79.3547, 88.3391, 102.333, 122.759, 156.225, 217.955, 339.161", \
            "85.7392, 94.7407, 108.753, 129.202, 162.663, 224.378, 345.535", \
            "97.2468, 106.196, 120.166, 140.618, 174.202, 235.951, 357.076", \
            "114.972, 123.96, 137.911, 158.339, 191.865, 253.671, 374.834", \
            "140.578, 149.528, 163.456, 183.922, 217.486, 279.307, 400.509" \
          );
        }
        fall_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "32.6688, 42.7421, 58.5269, 86.9255, 142.856, 258.476, 497.303", \
            "32.6698, 42.7512, 58.5347, 86.9257, 142.855, 258.547, 497.26", \
            "32.6733, 42.7393, 58.5474, 86.928, 142.857, 258.556, 497.296", \
            "32.6978, 42.7698, 58.5681, 86.9255, 142.864, 258.549, 497.3", \
            "32.7513, 42.8216, 58.6247, 86.9794, 142.88, 258.537, 497.285", \
            "32.8119, 42.8773, 58.6464, 86.9776, 142.888, 258.517, 497.304", \
            "32.8533, 42.9403, 58.7282, 87.0553, 142.938, 258.606, 497.281" \
          );
        }
        output_current_rise () {
          vector (ccs_template) {
            reference_time : 3.125;
            index_1 ("5");
            index_2 ("0.72");
            index_3 ("0.0495324, 0.3358, 6.25, 6.39523, 8.64391, 45.5347, 50.1078, 53.8028, 54.6809, 63.7584, 67.8339, 72.1443, 76.647, 80.2097, 83.3815, 85.873, 93.6897, 97.3132, 100.577, 106.247, 117.842");
            values ("0.000146954, 0.000372705, -0.000455837, -0.000776515, -0.000076, -0.000220474, 0.000557385, 0.00215202, 0.00270493, 0.0100606, 0.0125422, 0.0141331, 0.0146954, 0.014269, 0.0130428, 0.0114399, 0.00506043, 0.00292154, 0.00173545, 0.000696871, 0.000146954");
          }
          vector (ccs_template) {
            reference_time : 3.125;
            index_1 ("5");
            index_2 ("46.08");
            index_3 ("0.212595, 6.28816, 46.416, 52.39, 57.09, 69.4116, 72.0044, 86.3743, 108.629, 122.064, 145.595, 264.942, 440.828, 806.525, 964.411, 1172.26, 1519.14");
            values ("0.000490384, -0.000955394, -0.001175, 0.00166927, 0.00657667, 0.0228258, 0.0255174, 0.0366458, 0.0455622, 0.048069, 0.0490384, 0.0459091, 0.0382387, 0.013603, 0.00687743, 0.00261178, 0.000490384");
          }
          vector (ccs_template) {
            reference_time : 200;
            index_1 ("320");
            index_2 ("0.72");
            index_3 ("295.092, 304.134, 309.083, 313.024, 316.434, 320.906, 326.621, 330.216, 334.717, 338.822, 342.904, 346.392, 347.487, 355.577, 359.166, 363.669, 370.546, 380.164");
            values ("-0.000146566, -0.000327721, -0.000062, 0.000813386, 0.00243876, 0.00590292, 0.0104888, 0.0125823, 0.0141731, 0.0146566, 0.0141267, 0.0125963, 0.0118869, 0.00535625, 0.00312413, 0.00151632, 0.000509776, 0.000146566");
          }
          vector (ccs_template) {
            reference_time : 200;
            index_1 ("320");
            index_2 ("46.08");
            index_3 ("281.842, 306.184, 312.511, 317.105, 330.438, 335.566, 348.635, 369.318, 381.805, 407.726, 527.468, 703.327, 1068.95, 1226.81, 1434.62, 1781.46");
            values ("-0.000490406, -0.0015178, 0.000249752, 0.00399979, 0.0213515, 0.0266433, 0.0365705, 0.0450458, 0.0477289, 0.0490406, 0.0459023, 0.0382291, 0.0135974, 0.00687512, 0.00261131, 0.000490406");
          }
        }
        output_current_fall () {
          vector (ccs_template) {
            reference_time : 3.125;
            index_1 ("5");
            index_2 ("0.72");
            index_3 ("0.0517965, 0.29678, 6.25, 6.4148, 8.64551, 23.2694, 40.6446, 46.0215, 51.4784, 65.3274, 70.6489, 77.9664, 82.8943, 85.6214, 88.4213, 91.5846, 96.5306, 99.6217, 103.359, 108.243, 115.896");
            values ("0.000129553, 0.000420587, -0.000592547, -0.000948729, -0.000213187, 0.000853587, 0.000062, -0.000875382, -0.00279043, -0.00947072, -0.0112361, -0.0126312, -0.0129553, -0.0127015, -0.0116187, -0.00914776, -0.00460342, -0.0026148, -0.00122756, -0.000452099, -0.000129553");
          }
          vector (ccs_template) {
            reference_time : 3.125;
            index_1 ("5");
            index_2 ("46.08");
            index_3 ("5.3796, 6.96477, 28.9496, 43.1125, 50.8046, 68.2122, 108.626, 122.451, 145.09, 189.28, 316.292, 407.634, 445.305, 617.659, 709, 806.013, 942.696, 1132.59");
            values ("-0.000590773, -0.00123644, 0.00262346, 0.0010163, -0.00329023, -0.0190187, -0.0464515, -0.0524852, -0.0572702, -0.0590773, -0.055771, -0.0497336, -0.0457547, -0.0215341, -0.0120784, -0.00619545, -0.00233577, -0.000590773");
          }
          vector (ccs_template) {
            reference_time : 200;
            index_1 ("320");
            index_2 ("0.72");
            index_3 ("272.003, 295.477, 304.527, 309.786, 314.882, 328.07, 333.166, 340.361, 345.783, 349.138, 351.427, 352.612, 358.921, 362.002, 365.677, 370.773, 378.724");
            values ("0.000129279, 0.000332264, -0.000073, -0.0011186, -0.00296716, -0.00938755, -0.0111126, -0.012544, -0.0129279, -0.0124959, -0.0114607, -0.0106418, -0.00492854, -0.00283578, -0.00135716, -0.000479109, -0.000129279");
          }
          vector (ccs_template) {
            reference_time : 200;
            index_1 ("320");
            index_2 ("46.08");
            index_3 ("274.631, 295.327, 307.381, 315.573, 334.489, 352.66, 372.394, 381.103, 400, 435.127, 452.2, 579.263, 670.639, 708.327, 880.766, 972.141, 1069.2, 1205.96, 1395.61");
            values ("0.000590539, 0.00179646, 0.000218609, -0.00479999, -0.0216027, -0.0330209, -0.0468794, -0.0509234, -0.0560161, -0.0588332, -0.0590539, -0.0557702, -0.0497294, -0.0457474, -0.0215156, -0.0120639, -0.0061854, -0.00233074, -0.000590539");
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
      capacitance : 1.98129;
      rise_capacitance : 1.97314;
      fall_capacitance : 1.98129;
      receiver_capacitance () {
        receiver_capacitance1_rise (receiver_capacitance_template) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          values ("1.334, 1.39565, 1.45305, 1.50307, 1.54478, 1.58147, 1.61635");
        }
        receiver_capacitance1_fall (receiver_capacitance_template) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          values ("1.32287, 1.39568, 1.45625, 1.50495, 1.54607, 1.58438, 1.62245");
        }
        receiver_capacitance2_rise (receiver_capacitance_template) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          values ("1.41437, 1.5569, 1.83088, 2.28613, 2.52806, 2.61068, 2.55696");
        }
        receiver_capacitance2_fall (receiver_capacitance_template) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          values ("1.4695, 1.60849, 1.86069, 2.26883, 2.49199, 2.60267, 2.56232");
        }
      }
      max_transition : 320;
    }
    pin (ENA) {
      clock_gate_enable_pin : true;
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.393542;
      rise_capacitance : 0.393226;
      fall_capacitance : 0.393542;
      receiver_capacitance () {
        receiver_capacitance1_rise (receiver_capacitance_template) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          values ("0.262172, 0.267825, 0.275124, 0.284187, 0.293294, 0.3013, 0.308995");
        }
        receiver_capacitance1_fall (receiver_capacitance_template) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          values ("0.267253, 0.273432, 0.2794, 0.284913, 0.290012, 0.295439, 0.30155");
        }
        receiver_capacitance2_rise (receiver_capacitance_template) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          values ("0.292696, 0.314297, 0.357316, 0.437062, 0.527487, 0.538099, 0.531379");
        }
        receiver_capacitance2_fall (receiver_capacitance_template) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          values ("0.245735, 0.25552, 0.277037, 0.321131, 0.401988, 0.501469, 0.533327");
        }
      }
      max_transition : 320;
    }
    pin (SE) {
      clock_gate_test_pin : true;
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.390495;
      rise_capacitance : 0.388676;
      fall_capacitance : 0.390495;
      receiver_capacitance () {
        receiver_capacitance1_rise (receiver_capacitance_template) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          values ("0.294951, 0.296966, 0.299613, 0.303474, 0.30817, 0.313268, 0.318684");
        }
        receiver_capacitance1_fall (receiver_capacitance_template) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          values ("0.289419, 0.293247, 0.299561, 0.309923, 0.325992, 0.338799, 0.346358");
        }
        receiver_capacitance2_rise (receiver_capacitance_template) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          values ("0.301068, 0.315462, 0.345311, 0.401797, 0.47453, 0.493179, 0.491679");
        }
        receiver_capacitance2_fall (receiver_capacitance_template) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          values ("0.317246, 0.340021, 0.355531, 0.380983, 0.424389, 0.469351, 0.478584");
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
            "18.9891, 22.1111, 27.5556, 37.5422, 56.9508, 95.4819, 172.402", \
            "20.4099, 23.5261, 28.996, 38.9968, 58.4175, 96.9575, 173.877", \
            "23.3932, 26.4972, 31.9723, 42.0028, 61.4551, 100.012, 176.941", \
            "29.0473, 32.1572, 37.6676, 47.7289, 67.2199, 105.798, 182.759", \
            "37.0872, 40.3365, 46.0545, 56.4107, 75.9367, 114.526, 191.504", \
            "48.5202, 52.0089, 57.7572, 68.0486, 87.8469, 126.669, 203.623", \
            "63.7947, 67.8866, 74.114, 84.5488, 104.222, 143.075, 220.398" \
          );
        }
        rise_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "11.2087, 16.2913, 26.5308, 47.2552, 89.1065, 173.41, 342.356", \
            "11.2425, 16.3283, 26.5625, 47.2818, 89.1236, 173.422, 342.363", \
            "11.3148, 16.4115, 26.6255, 47.3219, 89.1491, 173.438, 342.372", \
            "11.8717, 16.8303, 26.8725, 47.4421, 89.1962, 173.439, 342.38", \
            "13.3288, 18.2111, 28.0854, 48.3263, 89.7262, 173.63, 342.37", \
            "15.9437, 20.3631, 29.6865, 49.5702, 90.6175, 174.303, 342.826", \
            "20.5128, 24.7269, 33.1898, 51.835, 91.9736, 175.158, 343.446" \
          );
        }
        cell_fall (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "19.7888, 22.4904, 27.0354, 35.0937, 50.4042, 80.6321, 141.036", \
            "21.0853, 23.7793, 28.3468, 36.4077, 51.7229, 81.9399, 142.353", \
            "23.9592, 26.6349, 31.2381, 39.3296, 54.6636, 84.902, 145.285", \
            "29.9299, 32.6043, 37.1728, 45.3344, 60.6845, 90.9321, 151.36", \
            "39.0904, 42.0388, 46.8269, 55.0579, 70.4018, 100.666, 161.116", \
            "51.5173, 54.8136, 59.7979, 67.9671, 83.3318, 113.711, 174.138", \
            "67.7851, 71.2049, 76.1035, 84.1584, 99.4664, 129.847, 190.448" \
          );
        }
        fall_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "9.29162, 13.0436, 20.3925, 35.0629, 64.9711, 125.561, 247.467", \
            "9.2986, 13.0607, 20.411, 35.077, 64.9957, 125.575, 247.476", \
            "9.33793, 13.1052, 20.4382, 35.1049, 64.9996, 125.586, 247.476", \
            "9.70098, 13.3453, 20.5691, 35.1432, 64.9857, 125.59, 247.475", \
            "11.7579, 15.1993, 21.9303, 35.9605, 65.3293, 125.55, 247.452", \
            "14.8173, 17.8199, 23.8832, 37.2364, 66.0048, 125.911, 247.716", \
            "18.2574, 20.5467, 25.7241, 38.1194, 66.3196, 126.189, 248.007" \
          );
        }
        output_current_rise () {
          vector (ccs_template) {
            reference_time : 3.125;
            index_1 ("5");
            index_2 ("0.72");
            index_3 ("0.00852926, 0.06229, 0.1361, 0.2134, 0.74065, 1.59426, 3.27851, 6.25, 6.31173, 6.38391, 6.45576, 7.32506, 8.38747, 10.5097, 11.8298, 12.5956, 13.4583, 16.0897, 17.2298, 18.6887, 19.5455, 20.9255, 22.4622, 24.0388, 28.4465, 30.3125, 32.7019, 36.1517, 40.5615");
            values ("0.00040335, 0.00334516, 0.00589943, 0.00644455, 0.00361675, 0.00135729, -0.00023932, -0.00659028, -0.00983393, -0.0120674, -0.0123941, -0.00741529, -0.00462501, -0.00395027, -0.00265735, -0.000189567, 0.00471809, 0.0254081, 0.0320332, 0.0374887, 0.0392967, 0.040335, 0.0389152, 0.0345257, 0.0142189, 0.00817792, 0.00385762, 0.0013422, 0.00040335");
          }
          vector (ccs_template) {
            reference_time : 3.125;
            index_1 ("5");
            index_2 ("46.08");
            index_3 ("0.0175905, 0.11418, 0.1827, 3.68078, 5.02666, 6.25, 6.38489, 6.57642, 9.32981, 11.387, 12.7472, 17.2445, 19.3836, 21.894, 24.1622, 29.1549, 38.4565, 149.355, 201.973, 364.626, 438.753, 517.68, 610.606, 745.092");
            values ("0.00100202, 0.00763468, 0.00942616, 0.00485718, -0.00307987, -0.0130806, -0.0216851, -0.023368, -0.0212431, -0.0162149, -0.00607145, 0.0502336, 0.0696864, 0.0839892, 0.0914434, 0.0983886, 0.100202, 0.0861367, 0.0759193, 0.0316347, 0.0171973, 0.00848679, 0.00357505, 0.00100202");
          }
          vector (ccs_template) {
            reference_time : 200;
            index_1 ("320");
            index_2 ("0.72");
            index_3 ("238.24, 242.86, 246.26, 249.502, 259.243, 259.863, 263.579, 265.56, 266.881, 268.833, 269.438, 274.265, 276.481, 279.092, 283.259, 292.171");
            values ("0.000224575, 0.00114623, 0.00276612, 0.00562988, 0.0180347, 0.0187066, 0.0218111, 0.0224575, 0.022151, 0.0201909, 0.0191875, 0.00858016, 0.00503039, 0.0026299, 0.00104508, 0.000224575");
          }
          vector (ccs_template) {
            reference_time : 200;
            index_1 ("320");
            index_2 ("46.08");
            index_3 ("211.438, 236.265, 245.04, 250.994, 255.906, 268.108, 273.066, 278.606, 289.908, 290.869, 304.327, 398.354, 448.89, 602.41, 671.224, 747.237, 845.922, 992.906");
            values ("-0.000971821, -0.0012429, 0.00364969, 0.0134511, 0.0273243, 0.0739324, 0.0864408, 0.0935191, 0.0971689, 0.0971821, 0.0966221, 0.0848499, 0.0754658, 0.0333643, 0.0191461, 0.00975947, 0.00391017, 0.000971821");
          }
        }
        output_current_fall () {
          vector (ccs_template) {
            reference_time : 3.125;
            index_1 ("5");
            index_2 ("0.72");
            index_3 ("0.0115977, 0.09985, 0.29954, 1.36882, 4.70796, 6.25812, 6.30685, 6.36775, 6.4314, 6.71036, 7.43377, 8.53796, 12.1353, 13.3215, 14.5924, 18.0588, 18.2825, 19.8311, 21.5524, 22.9272, 24.1064, 25.2117, 25.7161, 28.0926, 29.4024, 30.9048, 33.1948, 37.5384");
            values ("-0.000457574, -0.00393945, -0.00727194, -0.00320964, 0.00353792, 0.00779817, 0.0108433, 0.0132526, 0.0138398, 0.0120621, 0.00860315, 0.00591471, 0.00340311, 0.000191077, -0.00646208, -0.0314334, -0.0327777, -0.0400635, -0.0445721, -0.0457574, -0.0445308, -0.040158, -0.0368712, -0.0175933, -0.00989836, -0.00496727, -0.00189037, -0.000457574");
          }
          vector (ccs_template) {
            reference_time : 3.125;
            index_1 ("5");
            index_2 ("46.08");
            index_3 ("0.0191094, 0.10697, 0.27747, 4.18988, 6.25, 6.3938, 6.49909, 12.0366, 12.8187, 13.8645, 15.0672, 17.5943, 19.9404, 21.6235, 23.6646, 25.5933, 29.9687, 39.0776, 51.3729, 125.233, 172.839, 189.89, 284.653, 331.113, 381.971, 447.895, 544.363");
            values ("-0.00121168, -0.00789173, -0.0112424, -0.00264761, 0.0120659, 0.0205622, 0.022425, 0.0158398, 0.0127454, 0.0054187, -0.00766113, -0.0424968, -0.0707294, -0.0857261, -0.0985777, -0.106514, -0.115376, -0.119654, -0.121168, -0.114131, -0.102114, -0.09523, -0.0424778, -0.0237454, -0.0119371, -0.00475114, -0.00121168");
          }
          vector (ccs_template) {
            reference_time : 200;
            index_1 ("320");
            index_2 ("0.72");
            index_3 ("241.911, 246.641, 250.867, 254.93, 264.759, 270.537, 271.551, 272.249, 273.158, 275.912, 277.319, 279.009, 281.54, 287.514");
            values ("-0.000284987, -0.00151594, -0.00380601, -0.00745982, -0.0193169, -0.0282141, -0.0284987, -0.0276006, -0.0249341, -0.011563, -0.00668718, -0.00346617, -0.00145687, -0.000284987");
          }
          vector (ccs_template) {
            reference_time : 200;
            index_1 ("320");
            index_2 ("46.08");
            index_3 ("213.331, 238.215, 248, 255.192, 260.835, 266.204, 273.057, 277.104, 278.786, 284.784, 298.1, 371.692, 400.751, 439.318, 524.42, 571.798, 624.678, 693.289, 791.142");
            values ("0.00120401, 0.00181784, -0.00313063, -0.0156215, -0.032195, -0.0547102, -0.0923681, -0.107997, -0.111911, -0.118528, -0.120401, -0.113611, -0.107526, -0.0938016, -0.0457813, -0.0255452, -0.0125371, -0.0048117, -0.00120401");
          }
        }
      }
    }
  }
}
