/* written by tclsh tcl/characterise.tcl from ngspice runs on the extracted netlists */
library (ulrec_slow_1p08V_125C) {
  delay_model : table_lookup;
  capacitive_load_unit (1,pf);
  current_unit : "1uA";
  leakage_power_unit : "1pW";
  pulling_resistance_unit : "1kohm";
  time_unit : "1ns";
  voltage_unit : "1V";
  input_threshold_pct_rise : 50;
  output_threshold_pct_rise : 50;
  slew_lower_threshold_pct_rise : 20;
  slew_upper_threshold_pct_rise : 80;
  input_threshold_pct_fall : 50;
  output_threshold_pct_fall : 50;
  slew_lower_threshold_pct_fall : 20;
  slew_upper_threshold_pct_fall : 80;
  slew_derate_from_library : 1;
  default_max_transition : 250;
  nom_process : 1;
  nom_temperature : 125;
  nom_voltage : 1.08;
  operating_conditions (ulrec_slow_1p08V_125C) {
    process : 1;
    temperature : 125;
    voltage : 1.08;
  }
  default_operating_conditions : ulrec_slow_1p08V_125C;
  lu_table_template (delay) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.1, 1.5, 15, 60, 250");
    index_2 ("0.001, 0.008, 0.015, 0.04");
  }
  power_lut_template (energy) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.1, 1.5, 15, 60, 250");
    index_2 ("0.001, 0.008, 0.015, 0.04");
  }
  lu_table_template (constraint) {
    variable_1 : related_pin_transition;
    variable_2 : constrained_pin_transition;
    index_1 ("0.1, 1.5, 250");
    index_2 ("0.1, 1.5, 250");
  }
  cell (ulrec_pfal_inv_1) {
    area : 16.3296;
    cell_leakage_power : 1460.11;
    leakage_power () {
      value : 299.051;
      when : "!A & A_N & !PWR";
    }
    leakage_power () {
      value : 2621.17;
      when : "!A & A_N & PWR";
    }
    leakage_power () {
      value : 299.051;
      when : "A & !A_N & !PWR";
    }
    leakage_power () {
      value : 2621.17;
      when : "A & !A_N & PWR";
    }
    ff (IQ, IQN) {
      clocked_on : "PWR";
      next_state : "A_N";
    }
    pin (A) {
      direction : input;
      capacitance : 0.00412031;
      timing () {
        related_pin : "PWR";
        timing_type : setup_rising;
        rise_constraint (constraint) {
          values ( \
          "-0.024479, 0.0083985, 5.70163", \
          "0.016797, -0.175196, 2.45725", \
          "20.7703, 19.6579, 4.477" \
          );
        }
        fall_constraint (constraint) {
          values ( \
          "-0.0278644, -0.0475915, -3.46171", \
          "0.0153972, -0.192969, -2.04771", \
          "20.7703, 19.6579, 4.07" \
          );
        }
      }
      timing () {
        related_pin : "PWR";
        timing_type : hold_rising;
        rise_constraint (constraint) {
          values ( \
          "0.0588539, 0.00419925, -4.47986", \
          "0.559899, 0.228516, -2.25248", \
          "128.694, 127.57, -4.07" \
          );
        }
        fall_constraint (constraint) {
          values ( \
          "0.0635414, 0.061589, 4.68349", \
          "0.564099, 0.24375, 2.25248", \
          "128.694, 127.57, -3.663" \
          );
        }
      }
    }
    pin (A_N) {
      direction : input;
      capacitance : 0.00411803;
      timing () {
        related_pin : "PWR";
        timing_type : setup_rising;
        rise_constraint (constraint) {
          values ( \
          "-0.0278644, -0.0475915, -3.46171", \
          "0.0153972, -0.192969, -2.04771", \
          "20.7703, 19.6579, 4.07" \
          );
        }
        fall_constraint (constraint) {
          values ( \
          "-0.024479, 0.0083985, 5.70163", \
          "0.016797, -0.175196, 2.45725", \
          "20.7703, 19.6579, 4.477" \
          );
        }
      }
      timing () {
        related_pin : "PWR";
        timing_type : hold_rising;
        rise_constraint (constraint) {
          values ( \
          "0.0635414, 0.061589, 4.68349", \
          "0.564099, 0.24375, 2.25248", \
          "128.694, 127.57, -3.663" \
          );
        }
        fall_constraint (constraint) {
          values ( \
          "0.0588539, 0.00419925, -4.47986", \
          "0.559899, 0.228516, -2.25248", \
          "128.694, 127.57, -4.07" \
          );
        }
      }
    }
    pin (PWR) {
      direction : input;
      clock : true;
      capacitance : 0.0121081;
      max_transition : 250;
    }
    pin (Y) {
      direction : output;
      function : "(IQ & PWR)";
      max_capacitance : 0.04;
      timing () {
        related_pin : "PWR";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay) {
          values ( \
          "0.0308517, 0.0556777, 0.0741227, 0.138835", \
          "0.042591, 0.075207, 0.109297, 0.229397", \
          "0.04081, 0.07993, 0.11873, 0.25402", \
          "0.04082, 0.08091, 0.12011, 0.26075", \
          "0.041267, 0.081567, 0.121367, 0.263867" \
          );
        }
        rise_transition (delay) {
          values ( \
          "0.150466, 0.191734, 0.239597, 0.436591", \
          "1.54094, 1.59397, 1.64751, 1.80909", \
          "15.0381, 15.0819, 15.1264, 15.2917", \
          "60.0381, 60.0813, 60.125, 60.2823", \
          "250.038, 250.082, 250.126, 250.281" \
          );
        }
        cell_fall (delay) {
          values ( \
          "0.03444, 0.054141, 0.067832, 0.103005", \
          "0.044166, 0.096628, 0.149057, 0.305513", \
          "0.041, 0.08204, 0.1232, 0.2808", \
          "0.0408, 0.0814, 0.1218, 0.2674", \
          "0.04033, 0.08033, 0.12033, 0.26433" \
          );
        }
        fall_transition (delay) {
          values ( \
          "0.078625, 0.070631, 0.071333, 0.104273", \
          "1.46405, 1.42384, 1.38543, 1.25952", \
          "14.9626, 14.9182, 14.8769, 14.7238", \
          "59.9621, 59.9188, 59.8724, 59.7136", \
          "249.963, 249.918, 249.873, 249.721" \
          );
        }
      }
      internal_power () {
        related_pin : "PWR";
        rise_power (energy) {
          values ( \
          "0.00380682, 0.00803142, 0.0140917, 0.0442666", \
          "0.00117941, 0.00226477, 0.00445433, 0.0168165", \
          "0.000713118, 0.00115983, 0.00196258, 0.00619944", \
          "0.000918374, 0.00127817, 0.00181866, 0.00463434", \
          "0.00237401, 0.00270642, 0.00306719, 0.00508225" \
          );
        }
        fall_power (energy) {
          values ( \
          "0, 0, 0, 0", \
          "0, 0, 0, 0", \
          "0, 0, 0, 0", \
          "0, 0, 0, 0", \
          "0, 0, 0, 0" \
          );
        }
      }
    }
    pin (Y_N) {
      direction : output;
      function : "(IQN & PWR)";
      max_capacitance : 0.04;
      timing () {
        related_pin : "PWR";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay) {
          values ( \
          "0.0322277, 0.0568287, 0.0750877, 0.139822", \
          "0.044552, 0.076795, 0.110779, 0.231027", \
          "0.04216, 0.08142, 0.12034, 0.2555", \
          "0.04229, 0.08237, 0.12186, 0.26221", \
          "0.042667, 0.083167, 0.122767, 0.265367" \
          );
        }
        rise_transition (delay) {
          values ( \
          "0.154033, 0.194532, 0.242341, 0.439317", \
          "1.54269, 1.59593, 1.64977, 1.81029", \
          "15.0397, 15.0832, 15.1283, 15.293", \
          "60.0395, 60.083, 60.1262, 60.2842", \
          "250.04, 250.083, 250.127, 250.282" \
          );
        }
        cell_fall (delay) {
          values ( \
          "0.035284, 0.054737, 0.068264, 0.103407", \
          "0.045848, 0.098448, 0.150858, 0.306677", \
          "0.04247, 0.08351, 0.12514, 0.28164", \
          "0.0422, 0.0829, 0.1231, 0.269", \
          "0.04233, 0.08233, 0.12233, 0.26633" \
          );
        }
        fall_transition (delay) {
          values ( \
          "0.077825, 0.070234, 0.071221, 0.104559", \
          "1.46253, 1.42251, 1.38375, 1.25814", \
          "14.9609, 14.9167, 14.8758, 14.723", \
          "59.9607, 59.917, 59.8722, 59.7124", \
          "249.962, 249.917, 249.871, 249.718" \
          );
        }
      }
      internal_power () {
        related_pin : "PWR";
        rise_power (energy) {
          values ( \
          "0.0039443, 0.00813451, 0.0142609, 0.0446341", \
          "0.00112546, 0.0022226, 0.00444098, 0.0168803", \
          "0.000651576, 0.00109726, 0.00190581, 0.00616899", \
          "0.000860848, 0.00121537, 0.00176137, 0.00459159", \
          "0.00232408, 0.00264497, 0.00301033, 0.00503733" \
          );
        }
        fall_power (energy) {
          values ( \
          "0, 0, 0, 0", \
          "0, 0, 0, 0", \
          "0, 0, 0, 0", \
          "0, 0, 0, 0", \
          "0, 0, 0, 0" \
          );
        }
      }
    }
  }
  cell (ulrec_ipfal_inv_1) {
    area : 16.3296;
    cell_leakage_power : 2112.69;
    leakage_power () {
      value : 13.5686;
      when : "!A & A_N & PWR";
    }
    leakage_power () {
      value : 4211.81;
      when : "!A & A_N & !PWR";
    }
    leakage_power () {
      value : 13.5686;
      when : "A & !A_N & PWR";
    }
    leakage_power () {
      value : 4211.81;
      when : "A & !A_N & !PWR";
    }
    ff (IQ, IQN) {
      clocked_on : "!PWR";
      next_state : "A_N";
    }
    pin (A) {
      direction : input;
      capacitance : 0.00250896;
      timing () {
        related_pin : "PWR";
        timing_type : setup_falling;
        rise_constraint (constraint) {
          values ( \
          "0.0260415, 0.302345, 58.2379", \
          "0.083985, 0.238672, 4.70972", \
          "21.5848, 29.4868, 48.026" \
          );
        }
        fall_constraint (constraint) {
          values ( \
          "0.0231769, 0.194566, 37.2642", \
          "0.0755865, 0.225977, 0", \
          "21.7884, 29.4868, 47.619" \
          );
        }
      }
      timing () {
        related_pin : "PWR";
        timing_type : hold_falling;
        rise_constraint (constraint) {
          values ( \
          "0.0153644, -0.00699875, -7.5343", \
          "0.267352, -0.157422, -2.66202", \
          "104.665, 103.614, -47.619" \
          );
        }
        fall_constraint (constraint) {
          values ( \
          "0.0223956, 0.0937832, 7.73793", \
          "0.279949, -0.13711, 2.04771", \
          "104.665, 103.614, -47.212" \
          );
        }
      }
    }
    pin (A_N) {
      direction : input;
      capacitance : 0.00251257;
      timing () {
        related_pin : "PWR";
        timing_type : setup_falling;
        rise_constraint (constraint) {
          values ( \
          "0.0231769, 0.194566, 37.2642", \
          "0.0755865, 0.225977, 0", \
          "21.7884, 29.4868, 47.619" \
          );
        }
        fall_constraint (constraint) {
          values ( \
          "0.0260415, 0.302345, 58.2379", \
          "0.083985, 0.238672, 4.70972", \
          "21.5848, 29.4868, 48.026" \
          );
        }
      }
      timing () {
        related_pin : "PWR";
        timing_type : hold_falling;
        rise_constraint (constraint) {
          values ( \
          "0.0223956, 0.0937832, 7.73793", \
          "0.279949, -0.13711, 2.04771", \
          "104.665, 103.614, -47.212" \
          );
        }
        fall_constraint (constraint) {
          values ( \
          "0.0153644, -0.00699875, -7.5343", \
          "0.267352, -0.157422, -2.66202", \
          "104.665, 103.614, -47.619" \
          );
        }
      }
    }
    pin (PWR) {
      direction : input;
      clock : true;
      capacitance : 0.0132603;
      max_transition : 250;
    }
    pin (Y) {
      direction : output;
      function : "(IQ | PWR)";
      max_capacitance : 0.04;
      timing () {
        related_pin : "PWR";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_fall (delay) {
          values ( \
          "0.0412017, 0.0621817, 0.0766667, 0.133325", \
          "0.075599, 0.116449, 0.154495, 0.285209", \
          "0.0573, 0.10885, 0.1583, 0.32826", \
          "0.05402, 0.1023, 0.15075, 0.32415", \
          "0.054167, 0.102567, 0.150867, 0.322467" \
          );
        }
        fall_transition (delay) {
          values ( \
          "0.151096, 0.165355, 0.188352, 0.304901", \
          "1.51832, 1.53301, 1.54896, 1.6131", \
          "15.0152, 15.0253, 15.0359, 15.074", \
          "60.0151, 60.0251, 60.0353, 60.0726", \
          "250.015, 250.026, 250.036, 250.072" \
          );
        }
        cell_rise (delay) {
          values ( \
          "0.025239, 0.047591, 0.063616, 0.103008", \
          "0.044347, 0.088025, 0.130204, 0.266334", \
          "0.05141, 0.09869, 0.1465, 0.31633", \
          "0.0526, 0.1009, 0.149, 0.32", \
          "0.05233, 0.09933, 0.14733, 0.31933" \
          );
        }
        rise_transition (delay) {
          values ( \
          "0.09693, 0.09939, 0.104057, 0.142177", \
          "1.48664, 1.47841, 1.47057, 1.45176", \
          "14.9852, 14.9755, 14.9654, 14.9291", \
          "59.9853, 59.9754, 59.9651, 59.9294", \
          "249.986, 249.976, 249.966, 249.929" \
          );
        }
      }
      internal_power () {
        related_pin : "PWR";
        fall_power (energy) {
          values ( \
          "0.00416945, 0.00865445, 0.0154066, 0.0554325", \
          "0.00105193, 0.00194641, 0.00360815, 0.0131494", \
          "0.000531256, 0.000840802, 0.00131043, 0.00381088", \
          "0.000870989, 0.00109446, 0.00138237, 0.00289119", \
          "0.00279835, 0.00297504, 0.00315652, 0.00415376" \
          );
        }
        rise_power (energy) {
          values ( \
          "0, 0, 0, 0", \
          "0, 0, 0, 0", \
          "0, 0, 0, 0", \
          "0, 0, 0, 0", \
          "0, 0, 0, 0" \
          );
        }
      }
    }
    pin (Y_N) {
      direction : output;
      function : "(IQN | PWR)";
      max_capacitance : 0.04;
      timing () {
        related_pin : "PWR";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_fall (delay) {
          values ( \
          "0.0396997, 0.0611347, 0.0758647, 0.1323", \
          "0.073146, 0.1141, 0.152368, 0.283329", \
          "0.05642, 0.1078, 0.15703, 0.32692", \
          "0.05348, 0.10176, 0.15067, 0.32309", \
          "0.053667, 0.101767, 0.150167, 0.322367" \
          );
        }
        fall_transition (delay) {
          values ( \
          "0.147214, 0.163069, 0.186315, 0.302847", \
          "1.51803, 1.53245, 1.54836, 1.61214", \
          "15.0151, 15.025, 15.0356, 15.074", \
          "60.015, 60.0251, 60.0353, 60.0725", \
          "250.015, 250.025, 250.036, 250.072" \
          );
        }
        cell_rise (delay) {
          values ( \
          "0.025189, 0.047648, 0.063567, 0.102938", \
          "0.044092, 0.087911, 0.130183, 0.266528", \
          "0.05105, 0.09811, 0.14561, 0.316", \
          "0.0521, 0.1004, 0.1485, 0.3195", \
          "0.05133, 0.09933, 0.14733, 0.31933" \
          );
        }
        rise_transition (delay) {
          values ( \
          "0.097111, 0.099663, 0.104418, 0.142615", \
          "1.48679, 1.47851, 1.47065, 1.45176", \
          "14.9854, 14.9758, 14.9656, 14.9291", \
          "59.9855, 59.9756, 59.9652, 59.9295", \
          "249.986, 249.977, 249.966, 249.93" \
          );
        }
      }
      internal_power () {
        related_pin : "PWR";
        fall_power (energy) {
          values ( \
          "0.0039557, 0.00849442, 0.015285, 0.055557", \
          "0.000989237, 0.00192595, 0.00360894, 0.0131582", \
          "0.000508117, 0.000828018, 0.00131482, 0.0038339", \
          "0.000857312, 0.00108172, 0.00138387, 0.00291182", \
          "0.00278897, 0.00296086, 0.00315545, 0.00416743" \
          );
        }
        rise_power (energy) {
          values ( \
          "0, 0, 0, 0", \
          "0, 0, 0, 0", \
          "0, 0, 0, 0", \
          "0, 0, 0, 0", \
          "0, 0, 0, 0" \
          );
        }
      }
    }
  }
  cell (ulrec_mpfal_inv_1) {
    area : 14.5152;
    cell_leakage_power : 128.518;
    leakage_power () {
      value : 121.004;
      when : "!A & A_N & !PWR";
    }
    leakage_power () {
      value : 136.033;
      when : "!A & A_N & PWR";
    }
    leakage_power () {
      value : 121.004;
      when : "A & !A_N & !PWR";
    }
    leakage_power () {
      value : 136.033;
      when : "A & !A_N & PWR";
    }
    ff (IQ, IQN) {
      clocked_on : "PWR";
      next_state : "A_N";
    }
    pin (A) {
      direction : input;
      capacitance : 0.0010348;
      timing () {
        related_pin : "PWR";
        timing_type : setup_rising;
        rise_constraint (constraint) {
          values ( \
          "0.00911454, 0.208562, 42.1511", \
          "0.61029, 0.335156, 10.4432", \
          "28.1008, 29.4868, 21.164" \
          );
        }
        fall_constraint (constraint) {
          values ( \
          "0.0182291, 0.438121, 80.2299", \
          "0.771261, 0.528125, 20.0675", \
          "36.4496, 37.2681, 26.455" \
          );
        }
      }
      timing () {
        related_pin : "PWR";
        timing_type : hold_rising;
        rise_constraint (constraint) {
          values ( \
          "0.072656, 0.118979, 15.6795", \
          "0.5529, 0.043164, 3.4811", \
          "76.5645, 70.4407, -10.989" \
          );
        }
        fall_constraint (constraint) {
          values ( \
          "0.0622394, -0.0251955, -15.0687", \
          "0.411525, 0.0203125, -4.09541", \
          "67.6048, 64.7071, -13.024" \
          );
        }
      }
    }
    pin (A_N) {
      direction : input;
      capacitance : 0.000965197;
      timing () {
        related_pin : "PWR";
        timing_type : setup_rising;
        rise_constraint (constraint) {
          values ( \
          "0.0182291, 0.438121, 80.2299", \
          "0.771261, 0.528125, 20.0675", \
          "36.4496, 37.2681, 26.455" \
          );
        }
        fall_constraint (constraint) {
          values ( \
          "0.00911454, 0.208562, 42.1511", \
          "0.61029, 0.335156, 10.4432", \
          "28.1008, 29.4868, 21.164" \
          );
        }
      }
      timing () {
        related_pin : "PWR";
        timing_type : hold_rising;
        rise_constraint (constraint) {
          values ( \
          "0.0622394, -0.0251955, -15.0687", \
          "0.411525, 0.0203125, -4.09541", \
          "67.6048, 64.7071, -13.024" \
          );
        }
        fall_constraint (constraint) {
          values ( \
          "0.072656, 0.118979, 15.6795", \
          "0.5529, 0.043164, 3.4811", \
          "76.5645, 70.4407, -10.989" \
          );
        }
      }
    }
    pin (PWR) {
      direction : input;
      clock : true;
      capacitance : 0.00479753;
      max_transition : 250;
    }
    pin (Y) {
      direction : output;
      function : "(IQ & PWR)";
      max_capacitance : 0.04;
      timing () {
        related_pin : "PWR";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay) {
          values ( \
          "0.0650607, 0.120639, 0.187703, 0.691966", \
          "0.153678, 0.391666, 0.529025, 1.04827", \
          "0.19105, 0.58258, 0.91045, 2.52279", \
          "0.2047, 0.63163, 0.99854, 2.78352", \
          "0.214367, 0.668867, 1.05867, 3.04407" \
          );
        }
        rise_transition (delay) {
          values ( \
          "0.238451, 0.317467, 0.468215, 2.03931", \
          "1.77324, 1.75395, 1.83825, 2.60961", \
          "15.2262, 15.186, 15.2629, 16.8266", \
          "60.1709, 60.1821, 60.2541, 61.244", \
          "250.12, 250.186, 250.259, 251.107" \
          );
        }
        cell_fall (delay) {
          values ( \
          "0.057673, 0.098373, 0.136086, 0.268877", \
          "0.216007, 0.405615, 0.517879, 0.879793", \
          "0.16959, 0.73256, 1.10582, 2.88146", \
          "0.1294, 0.6854, 1.1247, 4.1853", \
          "0.10133, 0.60833, 1.07033, 3.50533" \
          );
        }
        fall_transition (delay) {
          values ( \
          "0.067864, 0.097332, 0.148413, 0.360243", \
          "1.40391, 1.3446, 1.3272, 0.938347", \
          "14.9405, 14.8184, 14.7481, 13.9684", \
          "59.9567, 59.8216, 59.7411, 58.9423", \
          "249.968, 249.841, 249.744, 249.011" \
          );
        }
      }
      internal_power () {
        related_pin : "PWR";
        rise_power (energy) {
          values ( \
          "0.00180266, 0.00479165, 0.00853024, 0.0209939", \
          "0.00119247, 0.00252434, 0.00417158, 0.0100978", \
          "0.000622295, 0.00266821, 0.00512158, 0.0160728", \
          "0.000605314, 0.0016749, 0.00325949, 0.0101247", \
          "0.000762561, 0.00119003, 0.0022207, 0.00651699" \
          );
        }
        fall_power (energy) {
          values ( \
          "0, 0, 0, 0", \
          "0, 0, 0, 0", \
          "0, 0, 0, 0", \
          "0, 0, 0, 0", \
          "0, 0, 0, 0" \
          );
        }
      }
    }
    pin (Y_N) {
      direction : output;
      function : "(IQN & PWR)";
      max_capacitance : 0.04;
      timing () {
        related_pin : "PWR";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay) {
          values ( \
          "0.0606337, 0.115797, 0.182221, 0.672739", \
          "0.154179, 0.373429, 0.514924, 1.03179", \
          "0.19753, 0.56834, 0.8862, 2.48821", \
          "0.21224, 0.62248, 0.9777, 2.79112", \
          "0.224267, 0.649967, 1.01827, 3.02107" \
          );
        }
        rise_transition (delay) {
          values ( \
          "0.211113, 0.303809, 0.453093, 1.95065", \
          "1.72513, 1.73301, 1.82142, 2.56838", \
          "15.1827, 15.1692, 15.2435, 16.7234", \
          "60.1506, 60.1657, 60.2381, 61.1608", \
          "250.115, 250.171, 250.241, 251.06" \
          );
        }
        cell_fall (delay) {
          values ( \
          "0.058624, 0.097769, 0.135412, 0.272523", \
          "0.226493, 0.39852, 0.511609, 0.875998", \
          "0.18784, 0.70403, 1.06723, 2.8587", \
          "0.1425, 0.6645, 1.0877, 4.138", \
          "0.11133, 0.62133, 1.04433, 3.48833" \
          );
        }
        fall_transition (delay) {
          values ( \
          "0.071377, 0.101604, 0.151433, 0.363162", \
          "1.4026, 1.36005, 1.34172, 0.962523", \
          "14.9366, 14.8362, 14.7702, 14.0353", \
          "59.9542, 59.8314, 59.761, 58.9913", \
          "249.966, 249.843, 249.764, 249.03" \
          );
        }
      }
      internal_power () {
        related_pin : "PWR";
        rise_power (energy) {
          values ( \
          "0.00185511, 0.00474675, 0.0084845, 0.0209346", \
          "0.000974827, 0.00255313, 0.00416856, 0.01007", \
          "0.000494141, 0.00253267, 0.00502079, 0.0159735", \
          "0.000477203, 0.00156078, 0.00316917, 0.0100434", \
          "0.000632236, 0.001098, 0.00213917, 0.0064587" \
          );
        }
        fall_power (energy) {
          values ( \
          "0, 0, 0, 0", \
          "0, 0, 0, 0", \
          "0, 0, 0, 0", \
          "0, 0, 0, 0", \
          "0, 0, 0, 0" \
          );
        }
      }
    }
  }
  cell (ulrec_tap_1) {
    area : 5.4432;
    cell_leakage_power : 0;
    dont_touch : true;
    dont_use : true;
    pin (PWR) {
      direction : input;
      capacitance : 0.000149691;
    }
  }
  cell (ulrec_fill_1) {
    area : 1.8144;
    cell_leakage_power : 0;
    dont_touch : true;
    dont_use : true;
    is_filler_cell : true;
    pin (PWR) {
      direction : input;
      capacitance : 5.93975e-05;
    }
  }
  cell (ulrec_fill_2) {
    area : 3.6288;
    cell_leakage_power : 0;
    dont_touch : true;
    dont_use : true;
    is_filler_cell : true;
    pin (PWR) {
      direction : input;
      capacitance : 9.80537e-05;
    }
  }
  cell (ulrec_fill_4) {
    area : 7.2576;
    cell_leakage_power : 0;
    dont_touch : true;
    dont_use : true;
    is_filler_cell : true;
    pin (PWR) {
      direction : input;
      capacitance : 0.000175344;
    }
  }
  cell (ulrec_tiehi_1) {
    area : 5.4432;
    cell_leakage_power : 3.51032;
    pin (L_HI) {
      direction : output;
      driver_type : open_drain;
      function : "1";
    }
    pin (PWR) {
      direction : input;
      capacitance : 0.000226773;
    }
  }
  cell (ulrec_tielo_1) {
    area : 5.4432;
    cell_leakage_power : 4.3113;
    pin (L_LO) {
      direction : output;
      driver_type : open_source;
      function : "0";
    }
    pin (PWR) {
      direction : input;
      capacitance : 0.000208409;
    }
  }
}
