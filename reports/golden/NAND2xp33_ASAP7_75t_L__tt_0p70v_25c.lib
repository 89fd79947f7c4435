library (NAND2xp33_ASAP7_75t_L__tt_0p70v_25c) {
  /* ZAPEX: ngspice (ngspice-45) transients of the kit's plain CDL netlists, corner tt_0p70v_25c.
     Inputs driven by linear ramps (10-90% = index slew); the shipped library used a driver waveform. */
  /* Index grids (zapex.liberty.grid.cell_grid): load index = the shipped points of the cell, extended below by halving down to one minimum-size input (INVxp33 pin capacitance measured at the corner); slew index = the shipped points at and above the shipped nominal VDD, below it geometric (ratio <= 2) from the shipped smallest up to the cell's slowest output transition. Each template below says what was done for it. */
  delay_model : table_lookup;
  time_unit : "1ps";
  voltage_unit : "1V";
  current_unit : "1mA";
  leakage_power_unit : "1pW";
  pulling_resistance_unit : "1kohm";
  capacitive_load_unit (1, ff);
  input_threshold_pct_fall : 50;
  input_threshold_pct_rise : 50;
  output_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  slew_lower_threshold_pct_fall : 10;
  slew_lower_threshold_pct_rise : 10;
  slew_upper_threshold_pct_fall : 90;
  slew_upper_threshold_pct_rise : 90;
  slew_derate_from_library : 1;
  default_max_transition : 320;
  default_fanout_load : 1;
  default_output_pin_cap : 0;
  default_cell_leakage_power : 0;
  default_inout_pin_cap : 1;
  default_input_pin_cap : 1;
  nom_process : 1;
  nom_temperature : 25;
  nom_voltage : 0.7;
  voltage_map (VDD, 0.7);
  voltage_map (VSS, 0);
  operating_conditions (PVT_TT_0P70V_25C) {
    process : 1;
    temperature : 25;
    voltage : 0.7;
  }
  default_operating_conditions : PVT_TT_0P70V_25C;
  lu_table_template (delay_template_7x7_364022) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("5, 10, 20, 40, 80, 160, 320");
    index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
  }
  cell (NAND2xp33_ASAP7_75t_L) {
    area : 0.05832;
    pg_pin (VDD) {
      voltage_name : VDD;
      pg_type : primary_power;
      direction : input;
    }
    pg_pin (VSS) {
      voltage_name : VSS;
      pg_type : primary_ground;
      direction : input;
    }
    pin (A) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.17272;
      rise_capacitance : 0.17272;
      fall_capacitance : 0.170127;
      max_transition : 320;
    }
    pin (B) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.173594;
      rise_capacitance : 0.173587;
      fall_capacitance : 0.173594;
      max_transition : 320;
    }
    pin (Y) {
      direction : output;
      function : "!(A * B)";
      related_power_pin : VDD;
      related_ground_pin : VSS;
      max_capacitance : 23.04;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_template_7x7_364022) {
          values ( \
            "7.34258, 11.0163, 18.2743, 32.7113, 61.5176, 119.06, 234.223", \
            "8.65788, 12.3253, 19.5927, 34.0471, 62.882, 120.476, 235.551", \
            "11.349, 15.0652, 22.3032, 36.7508, 65.5963, 123.228, 238.397", \
            "15.4913, 20.2601, 27.8823, 42.2618, 71.0686, 128.696, 243.922", \
            "21.7991, 28.0098, 37.9777, 53.5107, 82.1786, 139.705, 254.897", \
            "31.9698, 39.9467, 52.9054, 73.3463, 104.762, 162.012, 276.978", \
            "49.0735, 59.4135, 76.0716, 102.611, 144.043, 207.26, 321.676" \
          );
        }
        cell_fall (delay_template_7x7_364022) {
          values ( \
            "5.04086, 7.66203, 12.8605, 23.2258, 43.9253, 85.2693, 168.051", \
            "5.75109, 8.43167, 13.6409, 24.0154, 44.7332, 86.1313, 168.833", \
            "6.66529, 9.78624, 15.1795, 25.5632, 46.2876, 87.7077, 170.5", \
            "7.6394, 11.5702, 17.876, 28.6706, 49.4002, 90.8218, 173.644", \
            "8.05104, 13.3648, 21.397, 34.0778, 55.6583, 97.0762, 179.889", \
            "6.73094, 13.9851, 24.8513, 41.0787, 66.5028, 109.642, 192.43", \
            "1.16356, 11.0163, 25.8845, 47.864, 80.4716, 131.372, 217.616" \
          );
        }
        rise_transition (delay_template_7x7_364022) {
          values ( \
            "10.7962, 18.8238, 34.9324, 67.1434, 131.547, 260.329, 517.86", \
            "11.3799, 19.0611, 34.9352, 67.1432, 131.547, 260.328, 517.859", \
            "13.2541, 20.4722, 35.6468, 67.1893, 131.547, 260.33, 517.864", \
            "17.5898, 24.4346, 38.7077, 68.844, 131.706, 260.329, 517.861", \
            "24.3333, 32.8249, 46.7964, 75.1904, 135.237, 260.718, 517.862", \
            "34.8894, 45.7406, 63.2268, 91.495, 148.149, 268.012, 518.718", \
            "52.4292, 66.1992, 88.4579, 123.974, 180.855, 294.045, 533.525" \
          );
        }
        fall_transition (delay_template_7x7_364022) {
          values ( \
            "7.0599, 12.5653, 23.7731, 46.255, 91.219, 181.148, 361.011", \
            "7.63505, 12.9676, 23.9364, 46.2554, 91.2195, 181.15, 361.01", \
            "9.38143, 14.2881, 24.8087, 46.6509, 91.2253, 181.148, 361.011", \
            "12.6131, 17.8021, 27.6704, 48.5235, 92.0712, 181.184, 361.006", \
            "18.8133, 24.3952, 34.7381, 54.4655, 95.9689, 182.906, 361.088", \
            "29.792, 36.4482, 47.8898, 68.6209, 108.055, 190.869, 364.577", \
            "48.2134, 57.1983, 71.3719, 94.749, 136.355, 215.223, 380.663" \
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_template_7x7_364022) {
          values ( \
            "6.37107, 10.1323, 17.4628, 31.9468, 60.7827, 118.348, 233.557", \
            "7.63039, 11.3683, 18.7224, 33.2471, 62.1279, 119.751, 234.853", \
            "10.0798, 14.0348, 21.3503, 35.8864, 64.8019, 122.48, 237.678", \
            "13.6892, 18.8915, 26.8406, 41.3075, 70.2064, 127.904, 243.176", \
            "19.2046, 26.0113, 36.518, 52.4499, 81.2192, 138.842, 254.106", \
            "27.9686, 36.8728, 50.6527, 71.773, 103.667, 161.04, 276.113", \
            "42.2919, 54.1264, 72.1997, 99.9341, 142.283, 206.101, 320.68" \
          );
        }
        cell_fall (delay_template_7x7_364022) {
          values ( \
            "4.81941, 7.45206, 12.6574, 23.0225, 43.7127, 85.0454, 167.8", \
            "5.92306, 8.60107, 13.8144, 24.1895, 44.899, 86.271, 168.932", \
            "7.31918, 10.7767, 16.163, 26.539, 47.2552, 88.6556, 171.39", \
            "8.85848, 13.5225, 20.5016, 31.2849, 51.9879, 93.3861, 176.168", \
            "10.1829, 16.4765, 25.9286, 39.9581, 61.5276, 102.886, 185.65", \
            "10.4243, 18.9212, 31.7056, 50.74, 78.8741, 122.012, 204.681", \
            "7.6504, 19.1023, 36.3839, 62.16, 100.362, 156.707, 242.981" \
          );
        }
        rise_transition (delay_template_7x7_364022) {
          values ( \
            "9.22607, 17.2585, 33.3522, 65.5403, 129.916, 258.666, 516.169", \
            "9.88185, 17.4862, 33.3524, 65.5404, 129.915, 258.667, 516.168", \
            "11.9043, 18.9744, 34.0528, 65.5733, 129.915, 258.666, 516.168", \
            "16.2281, 23.0986, 37.2001, 67.2246, 130.059, 258.667, 516.169", \
            "22.6681, 31.4731, 45.4893, 73.6768, 133.592, 259.039, 516.17", \
            "33.0192, 44.1975, 61.9933, 90.2686, 146.645, 266.336, 517.011", \
            "50.3853, 64.6523, 87.2658, 123.05, 179.823, 292.589, 531.84" \
          );
        }
        fall_transition (delay_template_7x7_364022) {
          values ( \
            "7.13566, 12.5662, 23.7731, 46.2552, 91.2197, 181.15, 361.008", \
            "8.0981, 13.1932, 23.9526, 46.2552, 91.2201, 181.148, 361.009", \
            "10.6161, 15.231, 25.33, 46.7257, 91.219, 181.148, 361.011", \
            "14.2048, 19.9291, 29.5081, 49.6177, 92.2742, 181.15, 361.011", \
            "20.6424, 27.3603, 38.6289, 58.0653, 98.2023, 183.374, 361.005", \
            "31.821, 40.2911, 53.7423, 76.12, 115.181, 195.375, 365.569", \
            "51.0064, 62.4577, 79.6075, 106.541, 151.143, 229.41, 389.723" \
          );
        }
      }
    }
  }
}
