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
    index_2 ("0.001, 0.005, 0.015, 0.04");
  }
  power_lut_template (energy) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.1, 1.5, 15, 60, 250");
    index_2 ("0.001, 0.005, 0.015, 0.04");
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
      capacitance : 0.00796294;
      timing () {
        related_pin : "PWR";
        timing_type : setup_rising;
        rise_constraint (constraint) {
          values ( \
          "-0.0249999, 0.022396, 3.25808", \
          "-0.089584, -0.08125, 3.27633", \
          "0, 0, 19.536" \
          );
        }
        fall_constraint (constraint) {
          values ( \
          "-0.0249999, -0.022396, 0", \
          "-0.089584, -0.121875, 0", \
          "0, 0, 19.536" \
          );
        }
      }
      timing () {
        related_pin : "PWR";
        timing_type : hold_rising;
        rise_constraint (constraint) {
          values ( \
          "0.0458331, 0, 0", \
          "0.627086, 0.1625, 0", \
          "140.097, 137.604, -13.024" \
          );
        }
        fall_constraint (constraint) {
          values ( \
          "0.0499998, 0.044792, 3.25808", \
          "0.627086, 0.1625, 3.27633", \
          "140.097, 137.604, -13.024" \
          );
        }
      }
    }
    pin (A_N) {
      direction : input;
      capacitance : 0.00795931;
      timing () {
        related_pin : "PWR";
        timing_type : setup_rising;
        rise_constraint (constraint) {
          values ( \
          "-0.0249999, -0.022396, 0", \
          "-0.089584, -0.121875, 0", \
          "0, 0, 19.536" \
          );
        }
        fall_constraint (constraint) {
          values ( \
          "-0.0249999, 0.022396, 3.25808", \
          "-0.089584, -0.08125, 3.27633", \
          "0, 0, 19.536" \
          );
        }
      }
      timing () {
        related_pin : "PWR";
        timing_type : hold_rising;
        rise_constraint (constraint) {
          values ( \
          "0.0499998, 0.044792, 3.25808", \
          "0.627086, 0.1625, 3.27633", \
          "140.097, 137.604, -13.024" \
          );
        }
        fall_constraint (constraint) {
          values ( \
          "0.0458331, 0, 0", \
          "0.627086, 0.1625, 0", \
          "140.097, 137.604, -13.024" \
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
          "0.0173877, 0.0226587, 0.0340697, 0.0559137", \
          "0.023655, 0.029925, 0.045261, 0.082753", \
          "0.02364, 0.0305, 0.04773, 0.09038", \
          "0.02344, 0.0309, 0.04858, 0.09191", \
          "0.023667, 0.030867, 0.048767, 0.092667" \
          );
        }
        rise_transition (delay) {
          values ( \
          "0.132429, 0.140112, 0.160292, 0.214832", \
          "1.52767, 1.53703, 1.56165, 1.62744", \
          "15.027, 15.0359, 15.0579, 15.1122", \
          "60.0269, 60.0358, 60.0573, 60.1123", \
          "250.027, 250.036, 250.058, 250.112" \
          );
        }
        cell_fall (delay) {
          values ( \
          "0.022798, 0.027463, 0.036438, 0.051644", \
          "0.025793, 0.034994, 0.059909, 0.122086", \
          "0.02355, 0.03106, 0.0489, 0.0959", \
          "0.0234, 0.0306, 0.0495, 0.0935", \
          "0.02333, 0.03133, 0.04833, 0.09433" \
          );
        }
        fall_transition (delay) {
          values ( \
          "0.079438, 0.074093, 0.064266, 0.055671", \
          "1.47384, 1.46548, 1.44529, 1.39511", \
          "14.9731, 14.9646, 14.9432, 14.8889", \
          "59.9731, 59.9638, 59.9431, 59.8882", \
          "249.973, 249.964, 249.942, 249.887" \
          );
        }
      }
      internal_power () {
        related_pin : "PWR";
        rise_power (energy) {
          values ( \
          "0.0181327, 0.00856428, 0.0148624, 0.0446485", \
          "0.00340397, 0.00231855, 0.00490152, 0.0174493", \
          "0.00199895, 0.00130509, 0.00311214, 0.0108843", \
          "0.00153958, 0.00109824, 0.0028617, 0.00959024", \
          "0.00134087, 0.00110525, 0.00283285, 0.00873682" \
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
          "0.0178437, 0.0230867, 0.0344657, 0.0562017", \
          "0.024145, 0.030443, 0.045697, 0.083206", \
          "0.02413, 0.03075, 0.04828, 0.09086", \
          "0.02393, 0.03161, 0.04918, 0.09264", \
          "0.024067, 0.031667, 0.049967, 0.094167" \
          );
        }
        rise_transition (delay) {
          values ( \
          "0.133278, 0.140962, 0.161068, 0.215524", \
          "1.52825, 1.53767, 1.56233, 1.62817", \
          "15.0276, 15.0365, 15.0584, 15.1129", \
          "60.0275, 60.036, 60.058, 60.1125", \
          "250.028, 250.037, 250.058, 250.113" \
          );
        }
        cell_fall (delay) {
          values ( \
          "0.023111, 0.027714, 0.036649, 0.05178", \
          "0.026372, 0.035616, 0.060612, 0.122701", \
          "0.0241, 0.03157, 0.04934, 0.09643", \
          "0.0239, 0.0312, 0.05, 0.0939", \
          "0.02433, 0.03133, 0.04933, 0.09433" \
          );
        }
        fall_transition (delay) {
          values ( \
          "0.079001, 0.073691, 0.064004, 0.05558", \
          "1.47319, 1.46489, 1.44472, 1.39456", \
          "14.9722, 14.964, 14.9426, 14.8883", \
          "59.9725, 59.9633, 59.9424, 59.8877", \
          "249.973, 249.963, 249.942, 249.886" \
          );
        }
      }
      internal_power () {
        related_pin : "PWR";
        rise_power (energy) {
          values ( \
          "0.0183574, 0.00852243, 0.0147994, 0.0445332", \
          "0.00330775, 0.00221773, 0.00481346, 0.0173887", \
          "0.00189269, 0.00120705, 0.00302147, 0.0107931", \
          "0.00144049, 0.00100538, 0.00277442, 0.00949738", \
          "0.00125656, 0.00102138, 0.00274924, 0.00865103" \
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
      capacitance : 0.00736538;
      timing () {
        related_pin : "PWR";
        timing_type : setup_falling;
        rise_constraint (constraint) {
          values ( \
          "-0.0083333, 0.044792, 6.51615", \
          "-0.089584, -0.040625, 3.27633", \
          "0, 0, 19.536" \
          );
        }
        fall_constraint (constraint) {
          values ( \
          "-0.0124999, -0.022396, -3.25808", \
          "-0.089584, -0.040625, 0", \
          "0, 0, 19.536" \
          );
        }
      }
      timing () {
        related_pin : "PWR";
        timing_type : hold_falling;
        rise_constraint (constraint) {
          values ( \
          "0.0291665, 0, -3.25808", \
          "0.604691, 0.08125, 0", \
          "159.646, 157.262, -13.024" \
          );
        }
        fall_constraint (constraint) {
          values ( \
          "0.0333332, 0.044792, 6.51615", \
          "0.627086, 0.121875, 3.27633", \
          "159.646, 157.262, -13.024" \
          );
        }
      }
    }
    pin (A_N) {
      direction : input;
      capacitance : 0.00737223;
      timing () {
        related_pin : "PWR";
        timing_type : setup_falling;
        rise_constraint (constraint) {
          values ( \
          "-0.0124999, -0.022396, -3.25808", \
          "-0.089584, -0.040625, 0", \
          "0, 0, 19.536" \
          );
        }
        fall_constraint (constraint) {
          values ( \
          "-0.0083333, 0.044792, 6.51615", \
          "-0.089584, -0.040625, 3.27633", \
          "0, 0, 19.536" \
          );
        }
      }
      timing () {
        related_pin : "PWR";
        timing_type : hold_falling;
        rise_constraint (constraint) {
          values ( \
          "0.0333332, 0.044792, 6.51615", \
          "0.627086, 0.121875, 3.27633", \
          "159.646, 157.262, -13.024" \
          );
        }
        fall_constraint (constraint) {
          values ( \
          "0.0291665, 0, -3.25808", \
          "0.604691, 0.08125, 0", \
          "159.646, 157.262, -13.024" \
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
          "0.0194087, 0.0252827, 0.0360467, 0.0545707", \
          "0.027828, 0.034873, 0.052594, 0.095532", \
          "0.02435, 0.03238, 0.05247, 0.10228", \
          "0.02424, 0.03223, 0.05242, 0.10269", \
          "0.024367, 0.032467, 0.052567, 0.102867" \
          );
        }
        fall_transition (delay) {
          values ( \
          "0.119039, 0.120769, 0.125223, 0.141465", \
          "1.50523, 1.50681, 1.51153, 1.52466", \
          "15.0049, 15.0066, 15.0109, 15.0214", \
          "60.0049, 60.0067, 60.0108, 60.0216", \
          "250.005, 250.007, 250.011, 250.022" \
          );
        }
        cell_rise (delay) {
          values ( \
          "0.015247, 0.020231, 0.030578, 0.048771", \
          "0.023336, 0.031569, 0.052366, 0.10311", \
          "0.02408, 0.03222, 0.05257, 0.10381", \
          "0.0241, 0.0323, 0.0525, 0.1031", \
          "0.02433, 0.03233, 0.05233, 0.10233" \
          );
        }
        rise_transition (delay) {
          values ( \
          "0.097636, 0.097169, 0.096727, 0.095666", \
          "1.49538, 1.49388, 1.49007, 1.48055", \
          "14.9949, 14.9932, 14.989, 14.9777", \
          "59.9952, 59.9933, 59.9887, 59.978", \
          "249.995, 249.994, 249.989, 249.978" \
          );
        }
      }
      internal_power () {
        related_pin : "PWR";
        fall_power (energy) {
          values ( \
          "0.0114307, 0.00674908, 0.0144148, 0.0513235", \
          "0.00247711, 0.00183289, 0.0043466, 0.0163555", \
          "0.00151259, 0.00109677, 0.00303556, 0.0107311", \
          "0.00123575, 0.000958135, 0.00280934, 0.0094087", \
          "0.00122284, 0.00108698, 0.00280743, 0.00849063" \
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
          "0.0188047, 0.0245887, 0.0353557, 0.0540157", \
          "0.026968, 0.034091, 0.051827, 0.094703", \
          "0.02408, 0.03216, 0.05219, 0.10201", \
          "0.02401, 0.032, 0.05204, 0.1022", \
          "0.024167, 0.032267, 0.052267, 0.102567" \
          );
        }
        fall_transition (delay) {
          values ( \
          "0.117591, 0.119616, 0.124334, 0.140764", \
          "1.50503, 1.50678, 1.51152, 1.52459", \
          "15.0049, 15.0065, 15.0107, 15.0218", \
          "60.0049, 60.0066, 60.0108, 60.0215", \
          "250.005, 250.007, 250.011, 250.022" \
          );
        }
        cell_rise (delay) {
          values ( \
          "0.015293, 0.020277, 0.03064, 0.048811", \
          "0.023202, 0.031469, 0.052365, 0.103264", \
          "0.02392, 0.032, 0.05235, 0.10362", \
          "0.0239, 0.032, 0.0523, 0.1029", \
          "0.02333, 0.03233, 0.05233, 0.10233" \
          );
        }
        rise_transition (delay) {
          values ( \
          "0.097674, 0.097214, 0.096801, 0.09579", \
          "1.49541, 1.49391, 1.49009, 1.48061", \
          "14.995, 14.9932, 14.989, 14.9778", \
          "59.9953, 59.9934, 59.9888, 59.9781", \
          "249.995, 249.994, 249.989, 249.978" \
          );
        }
      }
      internal_power () {
        related_pin : "PWR";
        fall_power (energy) {
          values ( \
          "0.00903731, 0.0065047, 0.014271, 0.0512119", \
          "0.00236278, 0.00179613, 0.00435865, 0.0164064", \
          "0.00145641, 0.0010859, 0.00306137, 0.0107719", \
          "0.00119311, 0.000958488, 0.0028356, 0.00943836", \
          "0.00120087, 0.00108952, 0.00282386, 0.00851566" \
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
      capacitance : 0.00106393;
      timing () {
        related_pin : "PWR";
        timing_type : setup_rising;
        rise_constraint (constraint) {
          values ( \
          "0.0083333, 0.089584, 13.0323", \
          "0.425523, 0.203125, 3.27633", \
          "16.2904, 19.6579, 19.536" \
          );
        }
        fall_constraint (constraint) {
          values ( \
          "0.0124999, 0.201564, 32.5806", \
          "0.582295, 0.284375, 9.82898", \
          "22.8065, 26.2105, 19.536" \
          );
        }
      }
      timing () {
        related_pin : "PWR";
        timing_type : hold_rising;
        rise_constraint (constraint) {
          values ( \
          "0.0333332, 0.067188, 9.77423", \
          "0.335939, 0.040625, 3.27633", \
          "74.9355, 68.8025, -6.512" \
          );
        }
        fall_constraint (constraint) {
          values ( \
          "0.0249999, -0.022396, -6.51615", \
          "0.156772, 0, -3.27633", \
          "68.4193, 65.5262, -6.512" \
          );
        }
      }
    }
    pin (A_N) {
      direction : input;
      capacitance : 0.000995335;
      timing () {
        related_pin : "PWR";
        timing_type : setup_rising;
        rise_constraint (constraint) {
          values ( \
          "0.0124999, 0.201564, 32.5806", \
          "0.582295, 0.284375, 9.82898", \
          "22.8065, 26.2105, 19.536" \
          );
        }
        fall_constraint (constraint) {
          values ( \
          "0.0083333, 0.089584, 13.0323", \
          "0.425523, 0.203125, 3.27633", \
          "16.2904, 19.6579, 19.536" \
          );
        }
      }
      timing () {
        related_pin : "PWR";
        timing_type : hold_rising;
        rise_constraint (constraint) {
          values ( \
          "0.0249999, -0.022396, -6.51615", \
          "0.156772, 0, -3.27633", \
          "68.4193, 65.5262, -6.512" \
          );
        }
        fall_constraint (constraint) {
          values ( \
          "0.0333332, 0.067188, 9.77423", \
          "0.335939, 0.040625, 3.27633", \
          "74.9355, 68.8025, -6.512" \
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
          "0.0441417, 0.0691207, 0.113982, 0.286535", \
          "0.070183, 0.157099, 0.308826, 0.620428", \
          "0.07898, 0.18305, 0.38946, 0.98082", \
          "0.08159, 0.19147, 0.40581, 1.06512", \
          "0.082667, 0.193667, 0.416367, 1.10267" \
          );
        }
        rise_transition (delay) {
          values ( \
          "0.178106, 0.190782, 0.295122, 0.735597", \
          "1.65971, 1.61813, 1.6962, 1.95135", \
          "15.1033, 15.0911, 15.1472, 15.4087", \
          "60.0879, 60.0906, 60.1455, 60.3772", \
          "250.068, 250.092, 250.147, 250.377" \
          );
        }
        cell_fall (delay) {
          values ( \
          "0.04243, 0.064644, 0.09574, 0.182463", \
          "0.100286, 0.209332, 0.336789, 0.594511", \
          "0.06569, 0.20719, 0.45393, 1.2437", \
          "0.0551, 0.189, 0.4275, 1.2299", \
          "0.04633, 0.17133, 0.41633, 1.14233" \
          );
        }
        fall_transition (delay) {
          values ( \
          "0.075116, 0.070227, 0.098909, 0.213365", \
          "1.4538, 1.41685, 1.37244, 1.26627", \
          "14.9676, 14.9138, 14.854, 14.6377", \
          "59.9736, 59.9185, 59.8519, 59.6231", \
          "249.979, 249.931, 249.852, 249.612" \
          );
        }
      }
      internal_power () {
        related_pin : "PWR";
        rise_power (energy) {
          values ( \
          "0.000992695, 0.00548834, 0.0111106, 0.01604", \
          "0.00111678, 0.00279217, 0.0102643, 0.038507", \
          "0.000695484, 0.00197986, 0.00647588, 0.0206246", \
          "0.000684391, 0.00194328, 0.00657442, 0.0198721", \
          "0.000717452, 0.0020718, 0.00681252, 0.0199799" \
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
          "0.0419317, 0.0662217, 0.111585, 0.28226", \
          "0.07094, 0.152807, 0.300975, 0.612885", \
          "0.08318, 0.18092, 0.38072, 0.96879", \
          "0.08528, 0.19167, 0.40034, 1.04588", \
          "0.086367, 0.194767, 0.407067, 1.09227" \
          );
        }
        rise_transition (delay) {
          values ( \
          "0.165995, 0.183997, 0.289073, 0.722277", \
          "1.62746, 1.60479, 1.6861, 1.94055", \
          "15.0892, 15.0821, 15.1388, 15.3945", \
          "60.0794, 60.0821, 60.1382, 60.3627", \
          "250.066, 250.084, 250.14, 250.369" \
          );
        }
        cell_fall (delay) {
          values ( \
          "0.043655, 0.064255, 0.095302, 0.181948", \
          "0.109493, 0.203659, 0.331391, 0.591872", \
          "0.07213, 0.20506, 0.44071, 1.22538", \
          "0.0603, 0.1896, 0.4183, 1.2091", \
          "0.05133, 0.17633, 0.41033, 1.13133" \
          );
        }
        fall_transition (delay) {
          values ( \
          "0.076543, 0.074358, 0.101536, 0.215062", \
          "1.45136, 1.42405, 1.37935, 1.2768", \
          "14.9653, 14.9174, 14.8638, 14.6499", \
          "59.9719, 59.9206, 59.8619, 59.6269", \
          "249.977, 249.928, 249.861, 249.621" \
          );
        }
      }
      internal_power () {
        related_pin : "PWR";
        rise_power (energy) {
          values ( \
          "0.000968459, 0.00554621, 0.0110222, 0.0160896", \
          "0.0009287, 0.00270361, 0.0102552, 0.0384997", \
          "0.000547592, 0.0019095, 0.00660397, 0.0209318", \
          "0.000527053, 0.00193672, 0.00674312, 0.0201798", \
          "0.000556322, 0.00207777, 0.00693291, 0.0202256" \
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
