/* written by tclsh tcl/characterise.tcl from ngspice runs on the extracted netlists */
library (ulrec_typ_1p20V_25C) {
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
  nom_temperature : 25;
  nom_voltage : 1.2;
  operating_conditions (ulrec_typ_1p20V_25C) {
    process : 1;
    temperature : 25;
    voltage : 1.2;
  }
  default_operating_conditions : ulrec_typ_1p20V_25C;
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
    cell_leakage_power : 253.985;
    leakage_power () {
      value : 220.355;
      when : "!A & A_N & !PWR";
    }
    leakage_power () {
      value : 287.614;
      when : "!A & A_N & PWR";
    }
    leakage_power () {
      value : 220.355;
      when : "A & !A_N & !PWR";
    }
    leakage_power () {
      value : 287.614;
      when : "A & !A_N & PWR";
    }
    ff (IQ, IQN) {
      clocked_on : "PWR";
      next_state : "A_N";
    }
    pin (A) {
      direction : input;
      capacitance : 0.00439792;
      timing () {
        related_pin : "PWR";
        timing_type : setup_rising;
        rise_constraint (constraint) {
          values ( \
          "-0.0166666, 0.022396, 4.88712", \
          "0.027995, -0.126954, 2.25248", \
          "20.7703, 20.8865, 9.768" \
          );
        }
        fall_constraint (constraint) {
          values ( \
          "-0.0190103, -0.0237958, -2.64719", \
          "0.027995, -0.142188, -1.63817", \
          "20.7703, 20.6817, 9.361" \
          );
        }
      }
      timing () {
        related_pin : "PWR";
        timing_type : hold_rising;
        rise_constraint (constraint) {
          values ( \
          "0.041406, -0.0125977, -3.66534", \
          "0.569698, 0.157422, -2.04771", \
          "130.934, 129.822, -9.361" \
          );
        }
        fall_constraint (constraint) {
          values ( \
          "0.044531, 0.033594, 3.86897", \
          "0.572496, 0.170118, 1.84294", \
          "130.934, 129.822, -8.954" \
          );
        }
      }
    }
    pin (A_N) {
      direction : input;
      capacitance : 0.00439539;
      timing () {
        related_pin : "PWR";
        timing_type : setup_rising;
        rise_constraint (constraint) {
          values ( \
          "-0.0190103, -0.0237958, -2.64719", \
          "0.027995, -0.142188, -1.63817", \
          "20.7703, 20.6817, 9.361" \
          );
        }
        fall_constraint (constraint) {
          values ( \
          "-0.0166666, 0.022396, 4.88712", \
          "0.027995, -0.126954, 2.25248", \
          "20.7703, 20.8865, 9.768" \
          );
        }
      }
      timing () {
        related_pin : "PWR";
        timing_type : hold_rising;
        rise_constraint (constraint) {
          values ( \
          "0.044531, 0.033594, 3.86897", \
          "0.572496, 0.170118, 1.84294", \
          "130.934, 129.822, -8.954" \
          );
        }
        fall_constraint (constraint) {
          values ( \
          "0.041406, -0.0125977, -3.66534", \
          "0.569698, 0.157422, -2.04771", \
          "130.934, 129.822, -9.361" \
          );
        }
      }
    }
    pin (PWR) {
      direction : input;
      clock : true;
      capacitance : 0.0122065;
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
          "0.0177297, 0.0338927, 0.0478077, 0.0862527", \
          "0.02181, 0.039542, 0.057038, 0.119151", \
          "0.02091, 0.04039, 0.05971, 0.12799", \
          "0.02092, 0.04073, 0.0602, 0.12996", \
          "0.021067, 0.041067, 0.060567, 0.131167" \
          );
        }
        rise_transition (delay) {
          values ( \
          "0.129777, 0.154498, 0.182312, 0.296842", \
          "1.52541, 1.55676, 1.59006, 1.70347", \
          "15.0246, 15.053, 15.0816, 15.1853", \
          "60.0247, 60.0528, 60.0811, 60.1828", \
          "250.025, 250.053, 250.081, 250.182" \
          );
        }
        cell_fall (delay) {
          values ( \
          "0.022818, 0.038544, 0.049841, 0.076939", \
          "0.021603, 0.04497, 0.071921, 0.172477", \
          "0.02105, 0.04082, 0.06101, 0.1337", \
          "0.0209, 0.0408, 0.0605, 0.131", \
          "0.02133, 0.04033, 0.06033, 0.13033" \
          );
        }
        fall_transition (delay) {
          values ( \
          "0.081721, 0.070528, 0.067024, 0.074988", \
          "1.47614, 1.44927, 1.42301, 1.33376", \
          "14.9755, 14.947, 14.9184, 14.8164", \
          "59.9753, 59.9471, 59.9174, 59.8193", \
          "249.975, 249.946, 249.917, 249.818" \
          );
        }
      }
      internal_power () {
        related_pin : "PWR";
        rise_power (energy) {
          values ( \
          "0.00372697, 0.00828252, 0.0145753, 0.0444842", \
          "0.001154, 0.00212489, 0.00403994, 0.0152445", \
          "0.000660561, 0.00111119, 0.00187559, 0.00607805", \
          "0.000553084, 0.000931957, 0.00147581, 0.00442366", \
          "0.000601147, 0.000949687, 0.00135067, 0.00358432" \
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
          "0.0184747, 0.0346477, 0.0484907, 0.0868067", \
          "0.022678, 0.040325, 0.05782, 0.11995", \
          "0.02167, 0.04111, 0.06043, 0.12867", \
          "0.02162, 0.0415, 0.06099, 0.13034", \
          "0.021867, 0.041967, 0.060967, 0.131867" \
          );
        }
        rise_transition (delay) {
          values ( \
          "0.13137, 0.155951, 0.183804, 0.298359", \
          "1.52653, 1.5581, 1.59128, 1.70422", \
          "15.0257, 15.054, 15.0826, 15.1863", \
          "60.0256, 60.0538, 60.0821, 60.1838", \
          "250.026, 250.054, 250.082, 250.183" \
          );
        }
        cell_fall (delay) {
          values ( \
          "0.023454, 0.038986, 0.050172, 0.077163", \
          "0.022306, 0.045913, 0.07287, 0.17336", \
          "0.02178, 0.04154, 0.06172, 0.13407", \
          "0.0216, 0.0416, 0.0612, 0.1316", \
          "0.02133, 0.04133, 0.06133, 0.13033" \
          );
        }
        fall_transition (delay) {
          values ( \
          "0.08097, 0.07013, 0.066863, 0.07497", \
          "1.47514, 1.44849, 1.4219, 1.33289", \
          "14.9744, 14.9462, 14.9175, 14.8153", \
          "59.9744, 59.9459, 59.9172, 59.8178", \
          "249.975, 249.946, 249.916, 249.818" \
          );
        }
      }
      internal_power () {
        related_pin : "PWR";
        rise_power (energy) {
          values ( \
          "0.00382942, 0.0083769, 0.0147244, 0.0448173", \
          "0.00107785, 0.0020567, 0.0039968, 0.0152806", \
          "0.000584962, 0.0010282, 0.00180123, 0.00603142", \
          "0.000479684, 0.00085099, 0.00140169, 0.00436871", \
          "0.000532517, 0.000872065, 0.00127569, 0.00352829" \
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
    cell_leakage_power : 296.15;
    leakage_power () {
      value : 39.4851;
      when : "!A & A_N & PWR";
    }
    leakage_power () {
      value : 552.814;
      when : "!A & A_N & !PWR";
    }
    leakage_power () {
      value : 39.4851;
      when : "A & !A_N & PWR";
    }
    leakage_power () {
      value : 552.814;
      when : "A & !A_N & !PWR";
    }
    ff (IQ, IQN) {
      clocked_on : "!PWR";
      next_state : "A_N";
    }
    pin (A) {
      direction : input;
      capacitance : 0.00262842;
      timing () {
        related_pin : "PWR";
        timing_type : setup_falling;
        rise_constraint (constraint) {
          values ( \
          "0.0242186, 0.22396, 39.0968", \
          "0.095183, 0.208203, 3.07156", \
          "24.0283, 30.9202, 46.398" \
          );
        }
        fall_constraint (constraint) {
          values ( \
          "0.0218748, 0.152573, 24.8427", \
          "0.0881842, 0.198047, -1.4334", \
          "24.0283, 31.1249, 45.991" \
          );
        }
      }
      timing () {
        related_pin : "PWR";
        timing_type : hold_falling;
        rise_constraint (constraint) {
          values ( \
          "0.00494789, -0.0307945, -5.09075", \
          "0.296746, -0.16504, -2.66202", \
          "112.607, 111.598, -45.991" \
          );
        }
        fall_constraint (constraint) {
          values ( \
          "0.00937495, 0.033594, 5.29437", \
          "0.302345, -0.152344, 2.04771", \
          "112.607, 111.598, -45.584" \
          );
        }
      }
    }
    pin (A_N) {
      direction : input;
      capacitance : 0.00263189;
      timing () {
        related_pin : "PWR";
        timing_type : setup_falling;
        rise_constraint (constraint) {
          values ( \
          "0.0218748, 0.152573, 24.8427", \
          "0.0881842, 0.198047, -1.4334", \
          "24.0283, 31.1249, 45.991" \
          );
        }
        fall_constraint (constraint) {
          values ( \
          "0.0242186, 0.22396, 39.0968", \
          "0.095183, 0.208203, 3.07156", \
          "24.0283, 30.9202, 46.398" \
          );
        }
      }
      timing () {
        related_pin : "PWR";
        timing_type : hold_falling;
        rise_constraint (constraint) {
          values ( \
          "0.00937495, 0.033594, 5.29437", \
          "0.302345, -0.152344, 2.04771", \
          "112.607, 111.598, -45.584" \
          );
        }
        fall_constraint (constraint) {
          values ( \
          "0.00494789, -0.0307945, -5.09075", \
          "0.296746, -0.16504, -2.66202", \
          "112.607, 111.598, -45.991" \
          );
        }
      }
    }
    pin (PWR) {
      direction : input;
      clock : true;
      capacitance : 0.013144;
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
          "0.0265837, 0.0426237, 0.0534817, 0.0842567", \
          "0.042244, 0.062208, 0.082892, 0.157153", \
          "0.02766, 0.05202, 0.07652, 0.16273", \
          "0.02715, 0.05093, 0.07512, 0.15999", \
          "0.027167, 0.050967, 0.074867, 0.160167" \
          );
        }
        fall_transition (delay) {
          values ( \
          "0.125186, 0.129516, 0.137947, 0.18662", \
          "1.50779, 1.51228, 1.51767, 1.54104", \
          "15.0073, 15.0111, 15.0152, 15.0308", \
          "60.0072, 60.0111, 60.0153, 60.03", \
          "250.007, 250.011, 250.015, 250.03" \
          );
        }
        cell_rise (delay) {
          values ( \
          "0.015108, 0.030303, 0.043248, 0.074719", \
          "0.023715, 0.046309, 0.068578, 0.146787", \
          "0.02645, 0.05012, 0.07376, 0.15895", \
          "0.0268, 0.0507, 0.0745, 0.1598", \
          "0.02633, 0.05033, 0.07433, 0.16033" \
          );
        }
        rise_transition (delay) {
          values ( \
          "0.097409, 0.098973, 0.100936, 0.11635", \
          "1.49345, 1.48998, 1.48663, 1.47621", \
          "14.993, 14.989, 14.9848, 14.97", \
          "59.9929, 59.9888, 59.985, 59.9699", \
          "249.993, 249.99, 249.985, 249.97" \
          );
        }
      }
      internal_power () {
        related_pin : "PWR";
        fall_power (energy) {
          values ( \
          "0.00420453, 0.00804445, 0.0143376, 0.0474505", \
          "0.000972497, 0.00170617, 0.00304541, 0.0108515", \
          "0.000433012, 0.000750026, 0.00122407, 0.00369127", \
          "0.000371059, 0.000620274, 0.00094653, 0.0026333", \
          "0.000537456, 0.00074744, 0.000986096, 0.00223199" \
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
          "0.0255977, 0.0418107, 0.0528207, 0.0837407", \
          "0.040727, 0.061192, 0.082065, 0.156105", \
          "0.02737, 0.05169, 0.07614, 0.16223", \
          "0.02686, 0.05062, 0.07465, 0.15971", \
          "0.026867, 0.050867, 0.074667, 0.159867" \
          );
        }
        fall_transition (delay) {
          values ( \
          "0.123655, 0.128448, 0.137032, 0.1858", \
          "1.50766, 1.51233, 1.51761, 1.54061", \
          "15.0072, 15.011, 15.0152, 15.0305", \
          "60.0071, 60.0109, 60.0152, 60.0301", \
          "250.007, 250.011, 250.015, 250.03" \
          );
        }
        cell_rise (delay) {
          values ( \
          "0.015074, 0.03033, 0.04323, 0.074683", \
          "0.023511, 0.046091, 0.068607, 0.146726", \
          "0.02622, 0.04989, 0.07374, 0.15887", \
          "0.0266, 0.0504, 0.0743, 0.1595", \
          "0.02633, 0.05033, 0.07433, 0.15933" \
          );
        }
        rise_transition (delay) {
          values ( \
          "0.097481, 0.099108, 0.101081, 0.116604", \
          "1.49351, 1.49003, 1.48667, 1.47628", \
          "14.993, 14.989, 14.9849, 14.97", \
          "59.993, 59.9888, 59.9851, 59.9699", \
          "249.993, 249.99, 249.985, 249.97" \
          );
        }
      }
      internal_power () {
        related_pin : "PWR";
        fall_power (energy) {
          values ( \
          "0.00398188, 0.00787454, 0.0142187, 0.0472379", \
          "0.000915279, 0.00168093, 0.0030434, 0.0108653", \
          "0.000407787, 0.000736015, 0.00122979, 0.00371725", \
          "0.000356416, 0.000608957, 0.000950854, 0.00265765", \
          "0.000529347, 0.000736957, 0.000988084, 0.00225195" \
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
    cell_leakage_power : 19.271;
    leakage_power () {
      value : 11.9495;
      when : "!A & A_N & !PWR";
    }
    leakage_power () {
      value : 26.5925;
      when : "!A & A_N & PWR";
    }
    leakage_power () {
      value : 11.9495;
      when : "A & !A_N & !PWR";
    }
    leakage_power () {
      value : 26.5926;
      when : "A & !A_N & PWR";
    }
    ff (IQ, IQN) {
      clocked_on : "PWR";
      next_state : "A_N";
    }
    pin (A) {
      direction : input;
      capacitance : 0.00106428;
      timing () {
        related_pin : "PWR";
        timing_type : setup_rising;
        rise_constraint (constraint) {
          values ( \
          "0.0177083, 0.160972, 27.0826", \
          "0.613089, 0.385938, 6.55265", \
          "34.2097, 38.292, 21.978" \
          );
        }
        fall_constraint (constraint) {
          values ( \
          "0.0249999, 0.319142, 57.6271", \
          "0.760063, 0.571289, 15.9721", \
          "42.5585, 45.254, 27.676" \
          );
        }
      }
      timing () {
        related_pin : "PWR";
        timing_type : hold_rising;
        rise_constraint (constraint) {
          values ( \
          "0.0294269, 0.0573897, 8.14519", \
          "0.319142, 0.0152343, 3.27633", \
          "74.9355, 67.9834, -9.768" \
          );
        }
        fall_constraint (constraint) {
          values ( \
          "0.0249999, -0.039193, -7.94156", \
          "0.135776, -0.0050781, -4.09541", \
          "65.9758, 62.4547, -12.21" \
          );
        }
      }
    }
    pin (A_N) {
      direction : input;
      capacitance : 0.000995728;
      timing () {
        related_pin : "PWR";
        timing_type : setup_rising;
        rise_constraint (constraint) {
          values ( \
          "0.0249999, 0.319142, 57.6271", \
          "0.760063, 0.571289, 15.9721", \
          "42.5585, 45.254, 27.676" \
          );
        }
        fall_constraint (constraint) {
          values ( \
          "0.0177083, 0.160972, 27.0826", \
          "0.613089, 0.385938, 6.55265", \
          "34.2097, 38.292, 21.978" \
          );
        }
      }
      timing () {
        related_pin : "PWR";
        timing_type : hold_rising;
        rise_constraint (constraint) {
          values ( \
          "0.0249999, -0.039193, -7.94156", \
          "0.135776, -0.0050781, -4.09541", \
          "65.9758, 62.4547, -12.21" \
          );
        }
        fall_constraint (constraint) {
          values ( \
          "0.0294269, 0.0573897, 8.14519", \
          "0.319142, 0.0152343, 3.27633", \
          "74.9355, 67.9834, -9.768" \
          );
        }
      }
    }
    pin (PWR) {
      direction : input;
      clock : true;
      capacitance : 0.00472515;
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
          "0.0441417, 0.0817517, 0.113982, 0.286481", \
          "0.070186, 0.208971, 0.308826, 0.620428", \
          "0.07898, 0.24786, 0.38946, 0.98082", \
          "0.08159, 0.25714, 0.40581, 1.06512", \
          "0.082667, 0.266967, 0.416367, 1.10267" \
          );
        }
        rise_transition (delay) {
          values ( \
          "0.178106, 0.218542, 0.295125, 0.735402", \
          "1.65945, 1.63788, 1.6962, 1.95135", \
          "15.1033, 15.1055, 15.1472, 15.4087", \
          "60.0879, 60.1056, 60.1455, 60.3772", \
          "250.068, 250.106, 250.147, 250.377" \
          );
        }
        cell_fall (delay) {
          values ( \
          "0.04243, 0.074959, 0.095732, 0.182403", \
          "0.100335, 0.251939, 0.336789, 0.594511", \
          "0.06569, 0.28742, 0.45393, 1.2437", \
          "0.0551, 0.2675, 0.4275, 1.2299", \
          "0.04633, 0.25733, 0.41633, 1.14233" \
          );
        }
        fall_transition (delay) {
          values ( \
          "0.075116, 0.076672, 0.098999, 0.213312", \
          "1.45434, 1.40458, 1.37244, 1.26627", \
          "14.9676, 14.8956, 14.854, 14.6377", \
          "59.9736, 59.8983, 59.8519, 59.6231", \
          "249.979, 249.9, 249.852, 249.612" \
          );
        }
      }
      internal_power () {
        related_pin : "PWR";
        rise_power (energy) {
          values ( \
          "0.00242545, 0.0057959, 0.0101952, 0.0272556", \
          "0.00111678, 0.00540345, 0.00912003, 0.013736", \
          "0.000695484, 0.00265068, 0.00488403, 0.015001", \
          "0.000684391, 0.00182685, 0.00333858, 0.00970121", \
          "0.000717452, 0.0012995, 0.00242949, 0.00674486" \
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
          "0.0419317, 0.0793377, 0.111585, 0.282222", \
          "0.070943, 0.202617, 0.300975, 0.612885", \
          "0.08318, 0.24472, 0.38072, 0.96879", \
          "0.08528, 0.25283, 0.40034, 1.04588", \
          "0.086367, 0.256067, 0.407067, 1.09227" \
          );
        }
        rise_transition (delay) {
          values ( \
          "0.165995, 0.212263, 0.289076, 0.722141", \
          "1.62712, 1.62644, 1.6861, 1.94055", \
          "15.0892, 15.0979, 15.1388, 15.3945", \
          "60.0794, 60.0966, 60.1382, 60.3627", \
          "250.066, 250.097, 250.14, 250.369" \
          );
        }
        cell_fall (delay) {
          values ( \
          "0.043655, 0.074483, 0.095307, 0.181908", \
          "0.109533, 0.246102, 0.331391, 0.591872", \
          "0.07213, 0.27891, 0.44071, 1.22538", \
          "0.0603, 0.2627, 0.4183, 1.2091", \
          "0.05133, 0.25433, 0.41033, 1.13133" \
          );
        }
        fall_transition (delay) {
          values ( \
          "0.076543, 0.080199, 0.10153, 0.215043", \
          "1.45205, 1.41137, 1.37935, 1.2768", \
          "14.9653, 14.9026, 14.8638, 14.6499", \
          "59.9719, 59.901, 59.8619, 59.6269", \
          "249.977, 249.904, 249.861, 249.621" \
          );
        }
      }
      internal_power () {
        related_pin : "PWR";
        rise_power (energy) {
          values ( \
          "0.00208717, 0.00569533, 0.0101431, 0.0272022", \
          "0.0009287, 0.00513535, 0.00941232, 0.0138617", \
          "0.000547592, 0.00251263, 0.00476975, 0.0149056", \
          "0.000527053, 0.00170831, 0.0032519, 0.00962256", \
          "0.000556322, 0.00119469, 0.00235513, 0.00668678" \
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
      capacitance : 0.000149731;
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
      capacitance : 5.94136e-05;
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
      capacitance : 9.80803e-05;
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
      capacitance : 0.000175392;
    }
  }
  cell (ulrec_tiehi_1) {
    area : 5.4432;
    cell_leakage_power : 10.1545;
    pin (L_HI) {
      direction : output;
      driver_type : open_drain;
      function : "1";
    }
    pin (PWR) {
      direction : input;
      capacitance : 0.000226851;
    }
  }
  cell (ulrec_tielo_1) {
    area : 5.4432;
    cell_leakage_power : 19.0959;
    pin (L_LO) {
      direction : output;
      driver_type : open_source;
      function : "0";
    }
    pin (PWR) {
      direction : input;
      capacitance : 0.000208483;
    }
  }
}
