library (NAND2xp33_ASAP7_75t_L__tt_0p70v_25c) {
  /* ZAPEX: ngspice (ngspice-45) transients of the kit's plain CDL netlists (devices only, no parasitics), corner tt_0p70v_25c.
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
      capacitance : 0.172694;
      rise_capacitance : 0.172694;
      fall_capacitance : 0.170129;
      max_transition : 320;
    }
    pin (B) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.173596;
      rise_capacitance : 0.173581;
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
            "11.3499, 15.0676, 22.3084, 36.7596, 65.6148, 123.281, 238.601", \
            "15.4914, 20.2608, 27.8862, 42.2707, 71.083, 128.736, 244.029", \
            "21.7989, 28.0099, 37.9787, 53.5171, 82.1944, 139.737, 254.976", \
            "31.9695, 39.9465, 52.9054, 73.3481, 104.77, 162.031, 277.037", \
            "49.0727, 59.4131, 76.0713, 102.612, 144.046, 207.276, 321.729" \
          );
        }
        cell_fall (delay_template_7x7_l0p36_23p04) {
          values ( \
            "5.04501, 7.66687, 12.8684, 23.2402, 43.9675, 85.4105, 168.274", \
            "5.75619, 8.43762, 13.6503, 24.0276, 44.759, 86.2067, 169.076", \
            "6.66802, 9.79283, 15.1873, 25.5767, 46.3097, 87.7623, 170.639", \
            "7.63823, 11.5716, 17.8859, 28.6868, 49.4311, 90.8734, 173.735", \
            "8.04944, 13.3627, 21.3973, 34.0902, 55.6886, 97.1296, 179.966", \
            "6.72996, 13.9831, 24.848, 41.078, 66.5209, 109.685, 192.522", \
            "1.16183, 11.0147, 25.882, 47.86, 80.469, 131.4, 217.661" \
          );
        }
        rise_transition (delay_template_7x7_l0p36_23p04) {
          values ( \
            "10.8016, 18.8272, 34.9374, 67.1513, 131.548, 260.349, 517.908", \
            "11.3866, 19.0671, 34.9401, 67.1459, 131.555, 260.336, 517.904", \
            "13.2621, 20.4786, 35.6579, 67.2011, 131.554, 260.314, 517.849", \
            "17.5986, 24.4458, 38.7235, 68.8617, 131.726, 260.357, 517.908", \
            "24.3439, 32.8405, 46.815, 75.2115, 135.269, 260.751, 517.895", \
            "34.8954, 45.7514, 63.249, 91.5367, 148.208, 268.052, 518.776", \
            "52.4374, 66.2069, 88.4734, 124.007, 180.933, 294.153, 533.67" \
          );
        }
        fall_transition (delay_template_7x7_l0p36_23p04) {
          values ( \
            "7.06203, 12.5705, 23.7743, 46.2555, 91.2243, 181.2, 361.048", \
            "7.63994, 12.9748, 23.941, 46.2626, 91.238, 181.199, 361.101", \
            "9.39181, 14.3003, 24.8209, 46.6651, 91.2517, 181.192, 361.007", \
            "12.6262, 17.8214, 27.7019, 48.5465, 92.0963, 181.222, 361.091", \
            "18.8225, 24.4113, 34.7617, 54.5257, 95.9939, 182.97, 361.151", \
            "29.7988, 36.459, 47.9157, 68.666, 108.177, 190.974, 364.684", \
            "48.2259, 57.2082, 71.3912, 94.7766, 136.452, 215.415, 380.911" \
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
            "7.63295, 11.3712, 18.7263, 33.2567, 62.1572, 119.851, 235.174", \
            "10.0814, 14.0384, 21.3554, 35.8936, 64.8166, 122.53, 237.857", \
            "13.6893, 18.8924, 26.8437, 41.3154, 70.2221, 127.942, 243.269", \
            "19.2045, 26.0116, 36.519, 52.4546, 81.2358, 138.868, 254.174", \
            "27.9684, 36.8727, 50.6527, 71.7743, 103.676, 161.066, 276.174", \
            "42.2915, 54.126, 72.1994, 99.934, 142.286, 206.116, 320.738" \
          );
        }
        cell_fall (delay_template_7x7_l0p36_23p04) {
          values ( \
            "4.8224, 7.45591, 12.6658, 23.0441, 43.7692, 85.2168, 168.081", \
            "5.92427, 8.60405, 13.8182, 24.202, 44.938, 86.3744, 169.263", \
            "7.3176, 10.777, 16.1651, 26.5491, 47.2746, 88.7155, 171.586", \
            "8.85648, 13.5207, 20.5006, 31.2892, 52.0048, 93.4317, 176.282", \
            "10.1812, 16.4748, 25.9246, 39.9543, 61.5328, 102.915, 185.738", \
            "10.4231, 18.9193, 31.7029, 50.7345, 78.8674, 122.013, 204.734", \
            "7.64881, 19.101, 36.3812, 62.1543, 100.354, 156.692, 242.994" \
          );
        }
        rise_transition (delay_template_7x7_l0p36_23p04) {
          values ( \
            "9.22938, 17.2602, 33.353, 65.5477, 129.932, 258.688, 516.192", \
            "9.88814, 17.4928, 33.3565, 65.5472, 129.917, 258.662, 516.16", \
            "11.913, 18.9816, 34.0629, 65.5855, 129.928, 258.677, 516.214", \
            "16.2403, 23.1097, 37.2131, 67.2419, 130.087, 258.68, 516.211", \
            "22.6778, 31.486, 45.5147, 73.6977, 133.616, 259.08, 516.228", \
            "33.0251, 44.2061, 62.014, 90.3084, 146.704, 266.414, 517.084", \
            "50.3944, 64.6612, 87.2814, 123.084, 179.905, 292.673, 531.96" \
          );
        }
        fall_transition (delay_template_7x7_l0p36_23p04) {
          values ( \
            "7.13574, 12.5717, 23.7816, 46.2673, 91.2462, 181.191, 361.102", \
            "8.10211, 13.2, 23.9632, 46.2584, 91.2196, 181.172, 361.008", \
            "10.6276, 15.2423, 25.3441, 46.744, 91.2435, 181.166, 361.094", \
            "14.2197, 19.9485, 29.5379, 49.6297, 92.2985, 181.193, 361.085", \
            "20.6511, 27.3774, 38.6624, 58.1111, 98.2485, 183.403, 361.028", \
            "31.8295, 40.3041, 53.7685, 76.1701, 115.265, 195.437, 365.63", \
            "51.0207, 62.4678, 79.6224, 106.572, 151.24, 229.548, 389.918" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        related_pg_pin : VDD;
        rise_power (power_template_7x7_l0p36_23p04) {
          values ( \
            "0.0971139, 0.0987982, 0.100269, 0.101383, 0.102164, 0.102631, 0.102735", \
            "0.0960888, 0.0975497, 0.099203, 0.100623, 0.101662, 0.102291, 0.102528", \
            "0.099033, 0.0988469, 0.0994485, 0.10046, 0.101442, 0.10212, 0.102322", \
            "0.111686, 0.108212, 0.105227, 0.103596, 0.102974, 0.10284, 0.10268", \
            "0.144496, 0.13656, 0.127155, 0.118261, 0.111826, 0.107717, 0.105279", \
            "0.218418, 0.205071, 0.186736, 0.165148, 0.144218, 0.127992, 0.116831", \
            "0.375002, 0.355734, 0.326545, 0.287086, 0.240934, 0.195849, 0.159854" \
          );
        }
        fall_power (power_template_7x7_l0p36_23p04) {
          values ( \
            "-0.0142725, -0.0132081, -0.0125148, -0.0121162, -0.0119064, -0.0118016, -0.0117572", \
            "-0.0153145, -0.0140509, -0.0130599, -0.0124289, -0.0120733, -0.0118877, -0.0118011", \
            "-0.0143013, -0.0137101, -0.0129857, -0.0124146, -0.0120687, -0.0118858, -0.011801", \
            "-0.00613751, -0.00806262, -0.0093664, -0.0101786, -0.0107345, -0.0111311, -0.0113943", \
            "0.0206086, 0.0131822, 0.00615632, 0.000417711, -0.00390934, -0.0069996, -0.00905167", \
            "0.0887503, 0.072521, 0.0539859, 0.0360794, 0.0209543, 0.00923127, 0.000808262", \
            "0.240029, 0.213517, 0.178031, 0.137131, 0.0971031, 0.0628335, 0.0360693" \
          );
        }
      }
      internal_power () {
        related_pin : "B";
        related_pg_pin : VDD;
        rise_power (power_template_7x7_l0p36_23p04) {
          values ( \
            "0.0625267, 0.06684, 0.0702309, 0.0723465, 0.0734445, 0.0738504, 0.0736764", \
            "0.0597373, 0.0634612, 0.0674773, 0.0706014, 0.0724986, 0.0733954, 0.0735374", \
            "0.0615792, 0.0626214, 0.065372, 0.0685878, 0.0711447, 0.072611, 0.0731185", \
            "0.0735084, 0.0703785, 0.0686932, 0.0692146, 0.070766, 0.0721667, 0.0728393", \
            "0.104949, 0.0969984, 0.0882858, 0.0810021, 0.0769136, 0.0750728, 0.0741655", \
            "0.175321, 0.161782, 0.144187, 0.124261, 0.105711, 0.0924029, 0.0835937", \
            "0.324034, 0.304017, 0.275597, 0.238682, 0.196303, 0.155234, 0.123282" \
          );
        }
        fall_power (power_template_7x7_l0p36_23p04) {
          values ( \
            "-0.0154144, -0.0139206, -0.012917, -0.0123323, -0.0120188, -0.0118597, -0.0117883", \
            "-0.0161798, -0.0147308, -0.0135005, -0.0126836, -0.0122102, -0.0119611, -0.0118407", \
            "-0.0140593, -0.0138828, -0.0132621, -0.0126399, -0.0122128, -0.0119678, -0.0118456", \
            "-0.00396794, -0.00709305, -0.00914263, -0.0102797, -0.0109082, -0.0112681, -0.0114815", \
            "0.0242119, 0.0153847, 0.00702244, 0.00041415, -0.00429857, -0.00743845, -0.00938187", \
            "0.0906135, 0.0737333, 0.0542634, 0.0353539, 0.0195694, 0.00768392, -0.000496944", \
            "0.235002, 0.208365, 0.172926, 0.132112, 0.0920661, 0.0578988, 0.031669" \
          );
        }
      }
    }
  }
}
