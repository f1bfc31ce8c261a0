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
}
