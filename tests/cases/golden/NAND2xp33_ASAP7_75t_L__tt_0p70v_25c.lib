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
  lu_table_template (delay_template_7x7_l0p36_23p04) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("5, 10, 20, 40, 80, 160, 320");
    index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
  }
  power_lut_template (power_template_7x7_l0p36_23p04) {
    variable_1 : input_transition_time;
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
      capacitance : 0.172704;
      rise_capacitance : 0.172704;
      fall_capacitance : 0.170127;
      max_transition : 320;
    }
    pin (B) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.173596;
      rise_capacitance : 0.173591;
      fall_capacitance : 0.173596;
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
        cell_rise (delay_template_7x7_l0p36_23p04) {
          values ( \
            "7.34395, 11.0178, 18.2802, 32.7262, 61.5751, 119.239, 234.538", \
            "8.65974, 12.3277, 19.5968, 34.0573, 62.9112, 120.576, 235.891", \
            "11.3499, 15.0677, 22.3079, 36.7593, 65.6148, 123.281, 238.601", \
            "15.4914, 20.2608, 27.8856, 42.2705, 71.083, 128.736, 244.029", \
            "21.7989, 28.0099, 37.9787, 53.5172, 82.1944, 139.737, 254.976", \
            "31.9695, 39.9465, 52.9056, 73.3476, 104.77, 162.032, 277.037", \
            "49.0732, 59.4132, 76.0714, 102.611, 144.046, 207.276, 321.722" \
          );
        }
        cell_fall (delay_template_7x7_l0p36_23p04) {
          values ( \
            "5.04501, 7.66687, 12.8684, 23.2402, 43.9675, 85.4105, 168.274", \
            "5.75554, 8.43762, 13.6503, 24.0276, 44.759, 86.2067, 169.076", \
            "6.66807, 9.79267, 15.1873, 25.5765, 46.3099, 87.7622, 170.639", \
            "7.63829, 11.5716, 17.8864, 28.6865, 49.4311, 90.8735, 173.736", \
            "8.04944, 13.3629, 21.3977, 34.0909, 55.6893, 97.1292, 179.967", \
            "6.72996, 13.9831, 24.8486, 41.0779, 66.5213, 109.681, 192.522", \
            "1.163, 11.0151, 25.8822, 47.8591, 80.4686, 131.398, 217.662" \
          );
        }
        rise_transition (delay_template_7x7_l0p36_23p04) {
          values ( \
            "10.8016, 18.8272, 34.9374, 67.1513, 131.548, 260.35, 517.908", \
            "11.3866, 19.067, 34.9401, 67.1459, 131.555, 260.337, 517.904", \
            "13.2609, 20.4782, 35.6552, 67.1964, 131.554, 260.315, 517.849", \
            "17.5986, 24.4464, 38.7189, 68.863, 131.726, 260.357, 517.908", \
            "24.3439, 32.8403, 46.8162, 75.2196, 135.269, 260.751, 517.895", \
            "34.8954, 45.7514, 63.2465, 91.5365, 148.208, 268.063, 518.776", \
            "52.4326, 66.2082, 88.474, 124.006, 180.923, 294.154, 533.646" \
          );
        }
        fall_transition (delay_template_7x7_l0p36_23p04) {
          values ( \
            "7.06203, 12.5705, 23.7744, 46.2556, 91.2243, 181.2, 361.048", \
            "7.64021, 12.9748, 23.9409, 46.2626, 91.238, 181.199, 361.101", \
            "9.39296, 14.2972, 24.8208, 46.6655, 91.2516, 181.192, 361.007", \
            "12.6252, 17.8209, 27.7007, 48.5461, 92.0963, 181.222, 361.091", \
            "18.8225, 24.412, 34.7669, 54.5208, 95.9924, 182.97, 361.151", \
            "29.7988, 36.459, 47.9102, 68.6681, 108.176, 190.965, 364.684", \
            "48.2176, 57.2058, 71.3907, 94.7845, 136.457, 215.46, 380.825" \
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_template_7x7_l0p36_23p04) {
          values ( \
            "6.37317, 10.1344, 17.4678, 31.9627, 60.8295, 118.5, 233.83", \
            "7.63295, 11.3714, 18.7263, 33.2567, 62.1572, 119.851, 235.174", \
            "10.0814, 14.0374, 21.3554, 35.8936, 64.8166, 122.53, 237.857", \
            "13.6893, 18.8924, 26.8437, 41.3156, 70.2221, 127.942, 243.269", \
            "19.2044, 26.0116, 36.519, 52.4546, 81.2358, 138.875, 254.174", \
            "27.9683, 36.8727, 50.6528, 71.7742, 103.676, 161.066, 276.174", \
            "42.2916, 54.1261, 72.1994, 99.9344, 142.285, 206.115, 320.736" \
          );
        }
        cell_fall (delay_template_7x7_l0p36_23p04) {
          values ( \
            "4.8224, 7.45591, 12.6658, 23.0441, 43.7692, 85.2168, 168.081", \
            "5.92427, 8.6042, 13.8182, 24.202, 44.938, 86.3744, 169.263", \
            "7.31743, 10.7769, 16.1671, 26.5491, 47.2746, 88.7155, 171.586", \
            "8.8565, 13.5206, 20.5004, 31.291, 52.0048, 93.4317, 176.282", \
            "10.1813, 16.475, 25.9259, 39.9543, 61.5329, 102.92, 185.737", \
            "10.4232, 18.9193, 31.7031, 50.7334, 78.8681, 122.013, 204.734", \
            "7.6497, 19.101, 36.3811, 62.1541, 100.355, 156.692, 242.994" \
          );
        }
        rise_transition (delay_template_7x7_l0p36_23p04) {
          values ( \
            "9.22938, 17.2602, 33.353, 65.5477, 129.932, 258.688, 516.192", \
            "9.88814, 17.4915, 33.3565, 65.5472, 129.917, 258.662, 516.16", \
            "11.9092, 18.9818, 34.0625, 65.5855, 129.928, 258.677, 516.214", \
            "16.24, 23.1097, 37.2131, 67.2454, 130.087, 258.68, 516.211", \
            "22.6763, 31.4861, 45.5145, 73.6977, 133.617, 259.063, 516.228", \
            "33.0255, 44.2061, 62.0162, 90.3105, 146.704, 266.414, 517.084", \
            "50.3899, 64.6592, 87.2814, 123.082, 179.899, 292.696, 531.9" \
          );
        }
        fall_transition (delay_template_7x7_l0p36_23p04) {
          values ( \
            "7.13574, 12.5717, 23.7816, 46.2673, 91.2462, 181.191, 361.102", \
            "8.10211, 13.2008, 23.9632, 46.2584, 91.2196, 181.172, 361.008", \
            "10.6286, 15.2408, 25.336, 46.744, 91.2435, 181.166, 361.094", \
            "14.2188, 19.9488, 29.5353, 49.6444, 92.2985, 181.193, 361.085", \
            "20.6499, 27.3768, 38.6542, 58.1117, 98.248, 183.438, 361.028", \
            "31.8302, 40.3041, 53.7663, 76.1711, 115.271, 195.442, 365.63", \
            "51.012, 62.4688, 79.6253, 106.575, 151.242, 229.548, 389.94" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        related_pg_pin : VDD;
        rise_power (power_template_7x7_l0p36_23p04) {
          values ( \
            "0.0971146, 0.0987982, 0.100269, 0.101383, 0.102164, 0.102631, 0.102735", \
            "0.0960902, 0.0975497, 0.099203, 0.10063, 0.101662, 0.102298, 0.102528", \
            "0.0990309, 0.0988497, 0.0994555, 0.10046, 0.101435, 0.10212, 0.102392", \
            "0.111686, 0.108208, 0.105227, 0.103589, 0.102967, 0.102833, 0.10268", \
            "0.144496, 0.136559, 0.127148, 0.118254, 0.111826, 0.107717, 0.105278", \
            "0.218418, 0.205071, 0.186736, 0.165148, 0.144218, 0.128062, 0.116831", \
            "0.375, 0.355734, 0.326545, 0.287079, 0.240955, 0.195828, 0.159994" \
          );
        }
        fall_power (power_template_7x7_l0p36_23p04) {
          values ( \
            "-0.0142725, -0.0132081, -0.0125148, -0.0121162, -0.0119065, -0.011801, -0.0117572", \
            "-0.0153134, -0.0140525, -0.0130591, -0.0124288, -0.0120733, -0.01189, -0.0118014", \
            "-0.0143002, -0.0137115, -0.0129889, -0.0124145, -0.0120685, -0.0118858, -0.0118006", \
            "-0.0061381, -0.00806426, -0.00936415, -0.0101761, -0.0107344, -0.0111315, -0.0113942", \
            "0.0206093, 0.0131821, 0.00615489, 0.000419063, -0.00390814, -0.00700155, -0.00905389", \
            "0.0887504, 0.0725211, 0.0539867, 0.0360806, 0.0209547, 0.00923005, 0.000808274", \
            "0.240026, 0.213517, 0.17803, 0.137131, 0.0971041, 0.0628328, 0.036072" \
          );
        }
      }
      internal_power () {
        related_pin : "B";
        related_pg_pin : VDD;
        rise_power (power_template_7x7_l0p36_23p04) {
          values ( \
            "0.0625274, 0.06684, 0.0702309, 0.0723465, 0.0734445, 0.0738504, 0.0736763", \
            "0.0597338, 0.0634612, 0.0674773, 0.0706014, 0.0724986, 0.0733954, 0.0735374", \
            "0.0615799, 0.0626221, 0.065372, 0.0685878, 0.0711377, 0.072611, 0.0731185", \
            "0.0735084, 0.0703785, 0.0686932, 0.0692216, 0.070759, 0.0721667, 0.0728394", \
            "0.104949, 0.0969984, 0.0882857, 0.0810021, 0.0769136, 0.0750658, 0.0741655", \
            "0.175321, 0.161782, 0.144187, 0.124268, 0.105711, 0.0924027, 0.0835937", \
            "0.324032, 0.304016, 0.275597, 0.238681, 0.19631, 0.15522, 0.123142" \
          );
        }
        fall_power (power_template_7x7_l0p36_23p04) {
          values ( \
            "-0.0154144, -0.0139206, -0.012917, -0.0123323, -0.0120188, -0.0118598, -0.011789", \
            "-0.0161799, -0.0147305, -0.0135006, -0.0126836, -0.0122102, -0.0119611, -0.0118406", \
            "-0.0140562, -0.0138829, -0.0132649, -0.0126399, -0.0122128, -0.0119677, -0.0118456", \
            "-0.00396935, -0.00709445, -0.00914361, -0.0102821, -0.0109082, -0.0112681, -0.0114808", \
            "0.0242127, 0.0153848, 0.00702261, 0.000413995, -0.00429811, -0.00743995, -0.00938279", \
            "0.0906136, 0.0737333, 0.0542646, 0.0353531, 0.0195677, 0.00768399, -0.000496888", \
            "0.235, 0.208363, 0.172926, 0.132111, 0.0920668, 0.0579006, 0.0316568" \
          );
        }
      }
    }
  }
}
