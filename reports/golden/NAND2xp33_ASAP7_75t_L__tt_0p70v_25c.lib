library (NAND2xp33_ASAP7_75t_L__tt_0p70v_25c) {
  /* ZAPEX: ngspice (ngspice-45) transients of the kit's plain CDL netlists, corner tt_0p70v_25c.
     Inputs driven by linear ramps (10-90% = index slew); the shipped library used a driver waveform. */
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
  lu_table_template (delay_template_7x7_l0p36) {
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
      capacitance : 0.172711;
      rise_capacitance : 0.172711;
      fall_capacitance : 0.170116;
      max_transition : 320;
    }
    pin (B) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.1736;
      rise_capacitance : 0.173581;
      fall_capacitance : 0.1736;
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
        cell_rise (delay_template_7x7_l0p36) {
          values ( \
            "7.34162, 11.0134, 18.2652, 32.71, 61.5501, 119.202, 234.49", \
            "8.65782, 12.3244, 19.5886, 34.03, 62.876, 120.534, 235.825", \
            "11.3492, 15.0653, 22.3024, 36.7449, 65.5675, 123.214, 238.506", \
            "15.4913, 20.2603, 27.8829, 42.2606, 71.0587, 128.643, 243.893", \
            "21.7991, 28.0098, 37.9779, 53.512, 82.1762, 139.686, 254.792", \
            "31.9697, 39.9467, 52.9054, 73.3467, 104.764, 162.009, 276.942", \
            "49.0733, 59.4135, 76.0716, 102.611, 144.044, 207.264, 321.67" \
          );
        }
        cell_fall (delay_template_7x7_l0p36) {
          values ( \
            "5.04179, 7.6627, 12.8597, 23.2252, 43.9407, 85.3629, 168.203", \
            "5.75202, 8.43284, 13.6421, 24.0139, 44.7318, 86.1556, 168.996", \
            "6.66544, 9.78696, 15.1803, 25.564, 46.2836, 87.7039, 170.544", \
            "7.63921, 11.5703, 17.877, 28.6731, 49.4011, 90.8141, 173.634", \
            "8.05074, 13.3644, 21.3969, 34.079, 55.6616, 97.0784, 179.87", \
            "6.7307, 13.9847, 24.8508, 41.0785, 66.5052, 109.647, 192.436", \
            "1.16323, 11.016, 25.884, 47.8629, 80.4713, 131.377, 217.63" \
          );
        }
        rise_transition (delay_template_7x7_l0p36) {
          values ( \
            "10.7976, 18.8243, 34.9321, 67.1433, 131.547, 260.328, 517.861", \
            "11.3823, 19.0631, 34.9352, 67.1429, 131.547, 260.328, 517.861", \
            "13.2563, 20.4747, 35.6517, 67.1956, 131.547, 260.329, 517.861", \
            "17.5923, 24.4371, 38.7112, 68.8514, 131.717, 260.334, 517.865", \
            "24.3355, 32.8282, 46.8019, 75.1985, 135.254, 260.728, 517.867", \
            "34.8905, 45.743, 63.2311, 91.5022, 148.165, 268.022, 518.753", \
            "52.4316, 66.2011, 88.4615, 123.981, 180.867, 294.064, 533.59" \
          );
        }
        fall_transition (delay_template_7x7_l0p36) {
          values ( \
            "7.06175, 12.5664, 23.772, 46.255, 91.2188, 181.147, 361.005", \
            "7.63774, 12.9697, 23.9409, 46.2545, 91.2203, 181.148, 361.006", \
            "9.38379, 14.2924, 24.816, 46.6618, 91.2297, 181.151, 361.005", \
            "12.615, 17.8066, 27.6766, 48.5313, 92.0826, 181.203, 361.012", \
            "18.8155, 24.3985, 34.7444, 54.4768, 95.9962, 182.946, 361.131", \
            "29.7933, 36.4508, 47.894, 68.629, 108.08, 190.913, 364.671", \
            "48.2149, 57.1997, 71.376, 94.7581, 136.373, 215.274, 380.753" \
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_template_7x7_l0p36) {
          values ( \
            "6.37089, 10.1301, 17.4554, 31.9455, 60.8111, 118.476, 233.771", \
            "7.63055, 11.3681, 18.7192, 33.2322, 62.1224, 119.805, 235.111", \
            "10.0801, 14.0353, 21.3496, 35.8811, 64.7736, 122.465, 237.782", \
            "13.6893, 18.8917, 26.8409, 41.3069, 70.1958, 127.854, 243.147", \
            "19.2045, 26.0113, 36.5182, 52.451, 81.217, 138.823, 254.003", \
            "27.9686, 36.8728, 50.6528, 71.7733, 103.669, 161.035, 276.075", \
            "42.2917, 54.1264, 72.1996, 99.9343, 142.284, 206.106, 320.672" \
          );
        }
        cell_fall (delay_template_7x7_l0p36) {
          values ( \
            "4.81906, 7.44978, 12.65, 23.0212, 43.7395, 85.163, 168.004", \
            "5.92348, 8.60044, 13.8111, 24.1761, 44.8942, 86.3195, 169.161", \
            "7.31886, 10.7768, 16.1628, 26.5345, 47.2315, 88.6437, 171.483", \
            "8.85826, 13.5221, 20.5014, 31.2837, 51.9789, 93.342, 176.142", \
            "10.1825, 16.4761, 25.9279, 39.9575, 61.5267, 102.867, 185.558", \
            "10.4241, 18.9209, 31.705, 50.7389, 78.873, 122.011, 204.652", \
            "7.65016, 19.1021, 36.3834, 62.159, 100.361, 156.705, 242.98" \
          );
        }
        rise_transition (delay_template_7x7_l0p36) {
          values ( \
            "9.22647, 17.2591, 33.3534, 65.5403, 129.915, 258.666, 516.167", \
            "9.88379, 17.4877, 33.3535, 65.5418, 129.916, 258.666, 516.167", \
            "11.9069, 18.9768, 34.0572, 65.5793, 129.916, 258.666, 516.168", \
            "16.2309, 23.1019, 37.2039, 67.2308, 130.068, 258.668, 516.167", \
            "22.67, 31.4749, 45.4924, 73.6842, 133.599, 259.051, 516.174", \
            "33.0204, 44.2, 61.998, 90.2761, 146.66, 266.364, 517.059", \
            "50.3873, 64.6537, 87.2689, 123.056, 179.838, 292.613, 531.892" \
          );
        }
        fall_transition (delay_template_7x7_l0p36) {
          values ( \
            "7.13749, 12.568, 23.7747, 46.2552, 91.219, 181.148, 361.005", \
            "8.10027, 13.196, 23.9569, 46.2578, 91.2205, 181.148, 361.006", \
            "10.6189, 15.235, 25.3363, 46.7349, 91.2245, 181.15, 361.007", \
            "14.2078, 19.9333, 29.5132, 49.6272, 92.2894, 181.151, 361.014", \
            "20.6447, 27.3629, 38.6357, 58.0756, 98.2155, 183.41, 361.03", \
            "31.823, 40.2942, 53.7469, 76.127, 115.203, 195.413, 365.639", \
            "51.0082, 62.4593, 79.6102, 106.547, 151.161, 229.451, 389.774" \
          );
        }
      }
    }
  }
}
