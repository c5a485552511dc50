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
    area : 38.1024;
    cell_leakage_power : 280.644;
    leakage_power () {
      value : 197.141;
      when : "!A & A_N & !PWR";
    }
    leakage_power () {
      value : 364.147;
      when : "!A & A_N & PWR";
    }
    leakage_power () {
      value : 197.141;
      when : "A & !A_N & !PWR";
    }
    leakage_power () {
      value : 364.147;
      when : "A & !A_N & PWR";
    }
    ff (IQ, IQN) {
      clocked_on : "PWR";
      next_state : "A_N";
    }
    pin (A) {
      direction : input;
      capacitance : 0.00797363;
      timing () {
        related_pin : "PWR";
        timing_type : setup_rising;
        rise_constraint (constraint) {
          values ( \
          "-0.0260415, 0.00139975, 2.23993", \
          "-0.104981, -0.116797, 1.4334", \
          "0, -1.22863, 19.129" \
          );
        }
        fall_constraint (constraint) {
          values ( \
          "-0.0270832, -0.0251955, -2.0363", \
          "-0.106381, -0.121875, -0.819085", \
          "0, -1.22863, 18.722" \
          );
        }
      }
      timing () {
        related_pin : "PWR";
        timing_type : hold_rising;
        rise_constraint (constraint) {
          values ( \
          "0.0458331, 0, -2.0363", \
          "0.620088, 0.139649, -1.22863", \
          "138.061, 136.785, -18.722" \
          );
        }
        fall_constraint (constraint) {
          values ( \
          "0.047656, 0.0265953, 2.23993", \
          "0.620088, 0.144727, 1.02386", \
          "138.061, 136.785, -18.315" \
          );
        }
      }
    }
    pin (A_N) {
      direction : input;
      capacitance : 0.00797022;
      timing () {
        related_pin : "PWR";
        timing_type : setup_rising;
        rise_constraint (constraint) {
          values ( \
          "-0.0270832, -0.0251955, -2.0363", \
          "-0.106381, -0.121875, -0.819085", \
          "0, -1.22863, 18.722" \
          );
        }
        fall_constraint (constraint) {
          values ( \
          "-0.0260415, 0.00139975, 2.23993", \
          "-0.104981, -0.116797, 1.4334", \
          "0, -1.22863, 19.129" \
          );
        }
      }
      timing () {
        related_pin : "PWR";
        timing_type : hold_rising;
        rise_constraint (constraint) {
          values ( \
          "0.047656, 0.0265953, 2.23993", \
          "0.620088, 0.144727, 1.02386", \
          "138.061, 136.785, -18.315" \
          );
        }
        fall_constraint (constraint) {
          values ( \
          "0.0458331, 0, -2.0363", \
          "0.620088, 0.139649, -1.22863", \
          "138.061, 136.785, -18.722" \
          );
        }
      }
    }
    pin (PWR) {
      direction : input;
      clock : true;
      capacitance : 0.0250548;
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
          "0.0173877, 0.0263077, 0.0340697, 0.0559137", \
          "0.023655, 0.03457, 0.045261, 0.082753", \
          "0.02364, 0.03554, 0.04773, 0.09038", \
          "0.02344, 0.0364, 0.04858, 0.09191", \
          "0.023667, 0.036967, 0.048767, 0.092667" \
          );
        }
        rise_transition (delay) {
          values ( \
          "0.132429, 0.146049, 0.16029, 0.214832", \
          "1.52771, 1.54411, 1.56165, 1.62744", \
          "15.027, 15.042, 15.0579, 15.1122", \
          "60.0269, 60.0421, 60.0573, 60.1123", \
          "250.027, 250.043, 250.058, 250.112" \
          );
        }
        cell_fall (delay) {
          values ( \
          "0.022798, 0.030443, 0.036444, 0.051637", \
          "0.025808, 0.04227, 0.059909, 0.122086", \
          "0.02355, 0.03639, 0.0489, 0.0959", \
          "0.0234, 0.0362, 0.0495, 0.0935", \
          "0.02333, 0.03633, 0.04833, 0.09433" \
          );
        }
        fall_transition (delay) {
          values ( \
          "0.079438, 0.070616, 0.064255, 0.055664", \
          "1.4739, 1.4593, 1.44529, 1.39511", \
          "14.9731, 14.9573, 14.9432, 14.8889", \
          "59.9731, 59.9576, 59.9431, 59.8882", \
          "249.973, 249.958, 249.942, 249.887" \
          );
        }
      }
      internal_power () {
        related_pin : "PWR";
        rise_power (energy) {
          values ( \
          "0.00932814, 0.0105189, 0.0157009, 0.0391694", \
          "0.00340397, 0.00278137, 0.00419404, 0.0123582", \
          "0.00199895, 0.00161636, 0.00213817, 0.00534802", \
          "0.00153958, 0.00141192, 0.00175249, 0.00401022", \
          "0.00134087, 0.00145324, 0.00165719, 0.00333098" \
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
          "0.0178437, 0.0267287, 0.0344657, 0.0562017", \
          "0.024145, 0.035065, 0.045697, 0.083206", \
          "0.02413, 0.03597, 0.04828, 0.09086", \
          "0.02393, 0.03688, 0.04918, 0.09264", \
          "0.024067, 0.037267, 0.049967, 0.094167" \
          );
        }
        rise_transition (delay) {
          values ( \
          "0.133278, 0.146864, 0.161088, 0.215524", \
          "1.52834, 1.54485, 1.56233, 1.62817", \
          "15.0276, 15.0427, 15.0584, 15.1129", \
          "60.0275, 60.0427, 60.058, 60.1125", \
          "250.028, 250.043, 250.058, 250.113" \
          );
        }
        cell_fall (delay) {
          values ( \
          "0.023111, 0.030696, 0.036655, 0.051762", \
          "0.026347, 0.042958, 0.060612, 0.122701", \
          "0.0241, 0.03704, 0.04934, 0.09643", \
          "0.0239, 0.0368, 0.05, 0.0939", \
          "0.02433, 0.03633, 0.04933, 0.09433" \
          );
        }
        fall_transition (delay) {
          values ( \
          "0.079001, 0.070259, 0.063987, 0.055498", \
          "1.47333, 1.45872, 1.44472, 1.39456", \
          "14.9722, 14.9567, 14.9426, 14.8883", \
          "59.9725, 59.9569, 59.9424, 59.8877", \
          "249.973, 249.957, 249.942, 249.886" \
          );
        }
      }
      internal_power () {
        related_pin : "PWR";
        rise_power (energy) {
          values ( \
          "0.00946524, 0.0105399, 0.0157831, 0.0394415", \
          "0.00330775, 0.00267309, 0.0041227, 0.0123857", \
          "0.00189269, 0.00149525, 0.00203508, 0.00530213", \
          "0.00144049, 0.00129083, 0.00165129, 0.00394944", \
          "0.00125656, 0.00133313, 0.00156165, 0.00326657" \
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
    area : 38.1024;
    cell_leakage_power : 317.269;
    leakage_power () {
      value : 118.456;
      when : "!A & A_N & PWR";
    }
    leakage_power () {
      value : 516.082;
      when : "!A & A_N & !PWR";
    }
    leakage_power () {
      value : 118.456;
      when : "A & !A_N & PWR";
    }
    leakage_power () {
      value : 516.082;
      when : "A & !A_N & !PWR";
    }
    ff (IQ, IQN) {
      clocked_on : "!PWR";
      next_state : "A_N";
    }
    pin (A) {
      direction : input;
      capacitance : 0.00737638;
      timing () {
        related_pin : "PWR";
        timing_type : setup_falling;
        rise_constraint (constraint) {
          values ( \
          "-0.011979, 0.0237958, 5.498", \
          "-0.106381, -0.0533202, 2.86679", \
          "0, -1.22863, 18.315" \
          );
        }
        fall_constraint (constraint) {
          values ( \
          "-0.0135415, -0.0321942, -3.25808", \
          "-0.106381, -0.0634765, -2.25248", \
          "0, -1.22863, 17.501" \
          );
        }
      }
      timing () {
        related_pin : "PWR";
        timing_type : hold_falling;
        rise_constraint (constraint) {
          values ( \
          "0.027604, -0.0139975, -4.27623", \
          "0.604691, 0.0736328, -2.66202", \
          "157.813, 156.648, -17.908" \
          );
        }
        fall_constraint (constraint) {
          values ( \
          "0.0315102, 0.0419925, 4.47986", \
          "0.61029, 0.0863282, 2.45725", \
          "157.813, 156.648, -17.094" \
          );
        }
      }
    }
    pin (A_N) {
      direction : input;
      capacitance : 0.00738332;
      timing () {
        related_pin : "PWR";
        timing_type : setup_falling;
        rise_constraint (constraint) {
          values ( \
          "-0.0135415, -0.0321942, -3.25808", \
          "-0.106381, -0.0634765, -2.25248", \
          "0, -1.22863, 17.501" \
          );
        }
        fall_constraint (constraint) {
          values ( \
          "-0.011979, 0.0237958, 5.498", \
          "-0.106381, -0.0533202, 2.86679", \
          "0, -1.22863, 18.315" \
          );
        }
      }
      timing () {
        related_pin : "PWR";
        timing_type : hold_falling;
        rise_constraint (constraint) {
          values ( \
          "0.0315102, 0.0419925, 4.47986", \
          "0.61029, 0.0863282, 2.45725", \
          "157.813, 156.648, -17.094" \
          );
        }
        fall_constraint (constraint) {
          values ( \
          "0.027604, -0.0139975, -4.27623", \
          "0.604691, 0.0736328, -2.66202", \
          "157.813, 156.648, -17.908" \
          );
        }
      }
    }
    pin (PWR) {
      direction : input;
      clock : true;
      capacitance : 0.0239719;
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
          "0.0194087, 0.0289827, 0.0360467, 0.0545697", \
          "0.027814, 0.040224, 0.052594, 0.095532", \
          "0.02435, 0.03842, 0.05247, 0.10228", \
          "0.02424, 0.03827, 0.05242, 0.10269", \
          "0.024367, 0.038467, 0.052567, 0.102867" \
          );
        }
        fall_transition (delay) {
          values ( \
          "0.119039, 0.122104, 0.125223, 0.141464", \
          "1.50516, 1.50824, 1.51153, 1.52466", \
          "15.0049, 15.0078, 15.0109, 15.0214", \
          "60.0049, 60.0077, 60.0108, 60.0216", \
          "250.005, 250.008, 250.011, 250.022" \
          );
        }
        cell_rise (delay) {
          values ( \
          "0.015247, 0.023623, 0.030586, 0.048782", \
          "0.023362, 0.037749, 0.052366, 0.10311", \
          "0.02408, 0.03828, 0.05257, 0.10381", \
          "0.0241, 0.0383, 0.0525, 0.1031", \
          "0.02433, 0.03833, 0.05233, 0.10233" \
          );
        }
        rise_transition (delay) {
          values ( \
          "0.097636, 0.09694, 0.096727, 0.095673", \
          "1.49543, 1.49267, 1.49007, 1.48055", \
          "14.9949, 14.9923, 14.989, 14.9777", \
          "59.9952, 59.9919, 59.9887, 59.978", \
          "249.995, 249.992, 249.989, 249.978" \
          );
        }
      }
      internal_power () {
        related_pin : "PWR";
        fall_power (energy) {
          values ( \
          "0.00732705, 0.00817785, 0.0123012, 0.0335497", \
          "0.00247711, 0.00223787, 0.00326392, 0.00948634", \
          "0.00151259, 0.00138787, 0.00184395, 0.00458977", \
          "0.00123575, 0.00124268, 0.00156185, 0.0036289", \
          "0.00122284, 0.00138783, 0.00158872, 0.00319221" \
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
          "0.0188047, 0.0282437, 0.0353557, 0.0540157", \
          "0.026967, 0.039472, 0.051827, 0.094703", \
          "0.02408, 0.03813, 0.05219, 0.10201", \
          "0.02401, 0.03815, 0.05204, 0.1022", \
          "0.024167, 0.038267, 0.052267, 0.102567" \
          );
        }
        fall_transition (delay) {
          values ( \
          "0.117591, 0.121076, 0.124334, 0.140766", \
          "1.50503, 1.5081, 1.51152, 1.52459", \
          "15.0049, 15.0078, 15.0107, 15.0218", \
          "60.0049, 60.0078, 60.0108, 60.0215", \
          "250.005, 250.008, 250.011, 250.022" \
          );
        }
        cell_rise (delay) {
          values ( \
          "0.015293, 0.023668, 0.030628, 0.048773", \
          "0.023225, 0.037746, 0.052365, 0.103264", \
          "0.02392, 0.0381, 0.05235, 0.10362", \
          "0.0239, 0.0381, 0.0523, 0.1029", \
          "0.02333, 0.03833, 0.05233, 0.10233" \
          );
        }
        rise_transition (delay) {
          values ( \
          "0.097674, 0.096996, 0.096793, 0.095768", \
          "1.49546, 1.49278, 1.49009, 1.48061", \
          "14.995, 14.992, 14.989, 14.9778", \
          "59.9953, 59.9919, 59.9888, 59.9781", \
          "249.995, 249.992, 249.989, 249.978" \
          );
        }
      }
      internal_power () {
        related_pin : "PWR";
        fall_power (energy) {
          values ( \
          "0.0066922, 0.00791682, 0.0120802, 0.0334252", \
          "0.00236278, 0.00219448, 0.00325584, 0.00954643", \
          "0.00145641, 0.0013564, 0.00184584, 0.00465167", \
          "0.00119311, 0.0012089, 0.00156048, 0.00368093", \
          "0.00120087, 0.00134475, 0.00158058, 0.00323483" \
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
          "0.00807288, 0.072787, 10.9961", \
          "0.414325, 0.180274, 1.63817", \
          "14.8651, 17.4055, 13.838" \
          );
        }
        fall_constraint (constraint) {
          values ( \
          "0.0124999, 0.187567, 32.5806", \
          "0.564099, 0.281836, 9.62421", \
          "21.992, 23.9581, 17.094" \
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
          "0.0124999, 0.187567, 32.5806", \
          "0.564099, 0.281836, 9.62421", \
          "21.992, 23.9581, 17.094" \
          );
        }
        fall_constraint (constraint) {
          values ( \
          "0.00807288, 0.072787, 10.9961", \
          "0.414325, 0.180274, 1.63817", \
          "14.8651, 17.4055, 13.838" \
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
