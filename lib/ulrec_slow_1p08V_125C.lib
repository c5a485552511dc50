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
    cell_leakage_power : 1251.27;
    leakage_power () {
      value : 540.449;
      when : "!A & A_N & !PWR";
    }
    leakage_power () {
      value : 1962.09;
      when : "!A & A_N & PWR";
    }
    leakage_power () {
      value : 540.449;
      when : "A & !A_N & !PWR";
    }
    leakage_power () {
      value : 1962.09;
      when : "A & !A_N & PWR";
    }
    ff (IQ, IQN) {
      clocked_on : "PWR";
      next_state : "A_N";
    }
    pin (A) {
      direction : input;
      capacitance : 0.00755871;
      timing () {
        related_pin : "PWR";
        timing_type : setup_rising;
        rise_constraint (constraint) {
          values ( \
          "-0.0333332, -0.022396, 3.25808", \
          "-0.11198, -0.1625, 3.27633", \
          "0, 0, 19.536" \
          );
        }
        fall_constraint (constraint) {
          values ( \
          "-0.0374998, -0.044792, 0", \
          "-0.11198, -0.1625, 0", \
          "0, 0, 19.536" \
          );
        }
      }
      timing () {
        related_pin : "PWR";
        timing_type : hold_rising;
        rise_constraint (constraint) {
          values ( \
          "0.0666665, 0.044792, 0", \
          "0.627086, 0.203125, 0", \
          "136.839, 134.328, -13.024" \
          );
        }
        fall_constraint (constraint) {
          values ( \
          "0.0708332, 0.067188, 3.25808", \
          "0.627086, 0.24375, 3.27633", \
          "136.839, 134.328, -13.024" \
          );
        }
      }
    }
    pin (A_N) {
      direction : input;
      capacitance : 0.00755533;
      timing () {
        related_pin : "PWR";
        timing_type : setup_rising;
        rise_constraint (constraint) {
          values ( \
          "-0.0374998, -0.044792, 0", \
          "-0.11198, -0.1625, 0", \
          "0, 0, 19.536" \
          );
        }
        fall_constraint (constraint) {
          values ( \
          "-0.0333332, -0.022396, 3.25808", \
          "-0.11198, -0.1625, 3.27633", \
          "0, 0, 19.536" \
          );
        }
      }
      timing () {
        related_pin : "PWR";
        timing_type : hold_rising;
        rise_constraint (constraint) {
          values ( \
          "0.0708332, 0.067188, 3.25808", \
          "0.627086, 0.24375, 3.27633", \
          "136.839, 134.328, -13.024" \
          );
        }
        fall_constraint (constraint) {
          values ( \
          "0.0666665, 0.044792, 0", \
          "0.627086, 0.203125, 0", \
          "136.839, 134.328, -13.024" \
          );
        }
      }
    }
    pin (PWR) {
      direction : input;
      clock : true;
      capacitance : 0.0251697;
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
          "0.0305087, 0.0387047, 0.0543457, 0.0818037", \
          "0.052033, 0.064397, 0.096289, 0.174408", \
          "0.0525, 0.06848, 0.10829, 0.20499", \
          "0.05288, 0.07001, 0.11119, 0.2119", \
          "0.053667, 0.072267, 0.113567, 0.214767" \
          );
        }
        rise_transition (delay) {
          values ( \
          "0.155819, 0.16839, 0.201665, 0.293053", \
          "1.54542, 1.56195, 1.60599, 1.71448", \
          "15.0425, 15.0561, 15.0906, 15.1773", \
          "60.0423, 60.0568, 60.0913, 60.1757", \
          "250.043, 250.057, 250.091, 250.176" \
          );
        }
        cell_fall (delay) {
          values ( \
          "0.032872, 0.038419, 0.048981, 0.066567", \
          "0.062667, 0.083889, 0.132269, 0.22728", \
          "0.05434, 0.07128, 0.11603, 0.23579", \
          "0.0532, 0.0712, 0.114, 0.2199", \
          "0.05333, 0.06933, 0.11133, 0.21933" \
          );
        }
        fall_transition (delay) {
          values ( \
          "0.07335, 0.068114, 0.059932, 0.056347", \
          "1.45956, 1.44714, 1.41593, 1.341", \
          "14.9575, 14.9432, 14.9102, 14.8275", \
          "59.9575, 59.9437, 59.9093, 59.8267", \
          "249.959, 249.943, 249.911, 249.821" \
          );
        }
      }
      internal_power () {
        related_pin : "PWR";
        rise_power (energy) {
          values ( \
          "0.012592, 0.00762655, 0.0141479, 0.0411187", \
          "0.00325666, 0.00243073, 0.00487008, 0.016779", \
          "0.00172677, 0.00129526, 0.00285135, 0.00963401", \
          "0.00155782, 0.00132343, 0.00281508, 0.00848267", \
          "0.00252622, 0.00245386, 0.0038573, 0.00863302" \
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
          "0.0312557, 0.0393967, 0.0548947, 0.0822007", \
          "0.053318, 0.065604, 0.097403, 0.175477", \
          "0.05395, 0.0698, 0.10945, 0.20611", \
          "0.05426, 0.07053, 0.11203, 0.2137", \
          "0.054867, 0.073467, 0.114067, 0.217767" \
          );
        }
        rise_transition (delay) {
          values ( \
          "0.157627, 0.170027, 0.203128, 0.294466", \
          "1.54646, 1.56302, 1.60716, 1.71566", \
          "15.0433, 15.057, 15.091, 15.1779", \
          "60.0432, 60.0576, 60.0925, 60.1755", \
          "250.044, 250.058, 250.093, 250.176" \
          );
        }
        cell_fall (delay) {
          values ( \
          "0.033293, 0.038753, 0.049229, 0.06674", \
          "0.064076, 0.085271, 0.13347, 0.228125", \
          "0.05556, 0.07249, 0.11748, 0.23727", \
          "0.0544, 0.0729, 0.1154, 0.2209", \
          "0.05533, 0.07033, 0.11233, 0.21933" \
          );
        }
        fall_transition (delay) {
          values ( \
          "0.072837, 0.067679, 0.059723, 0.056351", \
          "1.45873, 1.44627, 1.4151, 1.34012", \
          "14.9565, 14.9422, 14.9092, 14.8265", \
          "59.9566, 59.9426, 59.9082, 59.8246", \
          "249.958, 249.942, 249.91, 249.82" \
          );
        }
      }
      internal_power () {
        related_pin : "PWR";
        rise_power (energy) {
          values ( \
          "0.0126722, 0.00752174, 0.0140735, 0.0409868", \
          "0.00318061, 0.00235161, 0.00480217, 0.016737", \
          "0.00164335, 0.00121533, 0.00277746, 0.00956351", \
          "0.0014892, 0.00124808, 0.00274425, 0.00840761", \
          "0.00245148, 0.00239292, 0.00379092, 0.0085677" \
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
    cell_leakage_power : 2693.49;
    leakage_power () {
      value : 37.6282;
      when : "!A & A_N & PWR";
    }
    leakage_power () {
      value : 5349.36;
      when : "!A & A_N & !PWR";
    }
    leakage_power () {
      value : 37.6283;
      when : "A & !A_N & PWR";
    }
    leakage_power () {
      value : 5349.36;
      when : "A & !A_N & !PWR";
    }
    ff (IQ, IQN) {
      clocked_on : "!PWR";
      next_state : "A_N";
    }
    pin (A) {
      direction : input;
      capacitance : 0.00702261;
      timing () {
        related_pin : "PWR";
        timing_type : setup_falling;
        rise_constraint (constraint) {
          values ( \
          "-0.0124999, 0.022396, 9.77423", \
          "-0.11198, -0.08125, 3.27633", \
          "0, 0, 19.536" \
          );
        }
        fall_constraint (constraint) {
          values ( \
          "-0.0166666, -0.067188, -3.25808", \
          "-0.11198, -0.08125, 0", \
          "0, 0, 13.024" \
          );
        }
      }
      timing () {
        related_pin : "PWR";
        timing_type : hold_falling;
        rise_constraint (constraint) {
          values ( \
          "0.0416665, 0.022396, -3.25808", \
          "0.515107, 0.121875, 0", \
          "153.129, 150.709, -13.024" \
          );
        }
        fall_constraint (constraint) {
          values ( \
          "0.0458331, 0.089584, 6.51615", \
          "0.537503, 0.1625, 3.27633", \
          "153.129, 150.709, -6.512" \
          );
        }
      }
    }
    pin (A_N) {
      direction : input;
      capacitance : 0.00702989;
      timing () {
        related_pin : "PWR";
        timing_type : setup_falling;
        rise_constraint (constraint) {
          values ( \
          "-0.0166666, -0.067188, -3.25808", \
          "-0.11198, -0.08125, 0", \
          "0, 0, 13.024" \
          );
        }
        fall_constraint (constraint) {
          values ( \
          "-0.0124999, 0.022396, 9.77423", \
          "-0.11198, -0.08125, 3.27633", \
          "0, 0, 19.536" \
          );
        }
      }
      timing () {
        related_pin : "PWR";
        timing_type : hold_falling;
        rise_constraint (constraint) {
          values ( \
          "0.0458331, 0.089584, 6.51615", \
          "0.537503, 0.1625, 3.27633", \
          "153.129, 150.709, -6.512" \
          );
        }
        fall_constraint (constraint) {
          values ( \
          "0.0416665, 0.022396, -3.25808", \
          "0.515107, 0.121875, 0", \
          "153.129, 150.709, -13.024" \
          );
        }
      }
    }
    pin (PWR) {
      direction : input;
      clock : true;
      capacitance : 0.0242698;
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
          "0.0318357, 0.0399407, 0.0533637, 0.0763027", \
          "0.053299, 0.067291, 0.101723, 0.181236", \
          "0.05091, 0.06802, 0.11034, 0.21186", \
          "0.0508, 0.06733, 0.10991, 0.21588", \
          "0.051767, 0.068367, 0.111367, 0.218167" \
          );
        }
        fall_transition (delay) {
          values ( \
          "0.132662, 0.135394, 0.145061, 0.179959", \
          "1.50965, 1.51324, 1.52319, 1.55692", \
          "15.0089, 15.012, 15.0192, 15.0385", \
          "60.0089, 60.0121, 60.0192, 60.0392", \
          "250.009, 250.012, 250.02, 250.039" \
          );
        }
        cell_rise (delay) {
          values ( \
          "0.023772, 0.030792, 0.044057, 0.065705", \
          "0.047184, 0.064, 0.104107, 0.190798", \
          "0.0498, 0.06704, 0.1108, 0.22188", \
          "0.05, 0.067, 0.1101, 0.2176", \
          "0.04933, 0.06633, 0.10833, 0.21533" \
          );
        }
        rise_transition (delay) {
          values ( \
          "0.097892, 0.097902, 0.097547, 0.095283", \
          "1.49201, 1.48939, 1.48301, 1.46712", \
          "14.9916, 14.9887, 14.9804, 14.9617", \
          "59.9915, 59.988, 59.9809, 59.9609", \
          "249.992, 249.988, 249.982, 249.963" \
          );
        }
      }
      internal_power () {
        related_pin : "PWR";
        fall_power (energy) {
          values ( \
          "0.0062742, 0.00692287, 0.0150501, 0.0487294", \
          "0.00254302, 0.00195334, 0.00422045, 0.0155463", \
          "0.00155046, 0.00123631, 0.00285192, 0.00951221", \
          "0.00185378, 0.00168974, 0.00320023, 0.00867296", \
          "0.00441472, 0.00443833, 0.00575405, 0.0102244" \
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
          "0.0307117, 0.0387897, 0.0523587, 0.0755587", \
          "0.051768, 0.06584, 0.100215, 0.179338", \
          "0.05035, 0.06745, 0.10962, 0.21121", \
          "0.05031, 0.06695, 0.10945, 0.21442", \
          "0.051267, 0.067967, 0.110567, 0.216767" \
          );
        }
        fall_transition (delay) {
          values ( \
          "0.130002, 0.133152, 0.143215, 0.178359", \
          "1.5096, 1.51303, 1.52307, 1.55627", \
          "15.0087, 15.0117, 15.0193, 15.0383", \
          "60.0089, 60.012, 60.0189, 60.0381", \
          "250.009, 250.012, 250.02, 250.04" \
          );
        }
        cell_rise (delay) {
          values ( \
          "0.023833, 0.030853, 0.044124, 0.065655", \
          "0.047239, 0.064126, 0.10418, 0.190872", \
          "0.04942, 0.06666, 0.11008, 0.22148", \
          "0.0496, 0.0667, 0.1096, 0.2179", \
          "0.04833, 0.06533, 0.10733, 0.21433" \
          );
        }
        rise_transition (delay) {
          values ( \
          "0.097988, 0.098026, 0.097693, 0.095515", \
          "1.49212, 1.48949, 1.48296, 1.46708", \
          "14.9917, 14.9885, 14.9804, 14.962", \
          "59.9916, 59.9881, 59.9811, 59.9608", \
          "249.992, 249.988, 249.982, 249.963" \
          );
        }
      }
      internal_power () {
        related_pin : "PWR";
        fall_power (energy) {
          values ( \
          "0.00642205, 0.00681152, 0.0148757, 0.0485936", \
          "0.00241219, 0.0019037, 0.00422208, 0.0155873", \
          "0.00150358, 0.00122456, 0.00287235, 0.0095455", \
          "0.00182341, 0.00168576, 0.00321615, 0.00869879", \
          "0.00440424, 0.00443975, 0.00576577, 0.0102416" \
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
      capacitance : 0.00103441;
      timing () {
        related_pin : "PWR";
        timing_type : setup_rising;
        rise_constraint (constraint) {
          values ( \
          "0, 0.067188, 16.2904", \
          "0.403127, 0.1625, 6.55265", \
          "13.0323, 13.1053, 19.536" \
          );
        }
        fall_constraint (constraint) {
          values ( \
          "0.00416665, 0.268751, 52.129", \
          "0.559899, 0.24375, 13.1053", \
          "19.5484, 19.6579, 19.536" \
          );
        }
      }
      timing () {
        related_pin : "PWR";
        timing_type : hold_rising;
        rise_constraint (constraint) {
          values ( \
          "0.0749999, 0.134376, 16.2904", \
          "0.559899, 0.08125, 6.55265", \
          "78.1935, 72.0789, -6.512" \
          );
        }
        fall_constraint (constraint) {
          values ( \
          "0.0624998, -0.022396, -13.0323", \
          "0.425523, 0.040625, -3.27633", \
          "68.4193, 65.5262, -13.024" \
          );
        }
      }
    }
    pin (A_N) {
      direction : input;
      capacitance : 0.000964723;
      timing () {
        related_pin : "PWR";
        timing_type : setup_rising;
        rise_constraint (constraint) {
          values ( \
          "0.00416665, 0.268751, 52.129", \
          "0.559899, 0.24375, 13.1053", \
          "19.5484, 19.6579, 19.536" \
          );
        }
        fall_constraint (constraint) {
          values ( \
          "0, 0.067188, 16.2904", \
          "0.403127, 0.1625, 6.55265", \
          "13.0323, 13.1053, 19.536" \
          );
        }
      }
      timing () {
        related_pin : "PWR";
        timing_type : hold_rising;
        rise_constraint (constraint) {
          values ( \
          "0.0624998, -0.022396, -13.0323", \
          "0.425523, 0.040625, -3.27633", \
          "68.4193, 65.5262, -13.024" \
          );
        }
        fall_constraint (constraint) {
          values ( \
          "0.0749999, 0.134376, 16.2904", \
          "0.559899, 0.08125, 6.55265", \
          "78.1935, 72.0789, -6.512" \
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
          "0.0650607, 0.0958867, 0.1877, 0.692364", \
          "0.153677, 0.315147, 0.529025, 1.04827", \
          "0.19105, 0.43367, 0.91045, 2.52279", \
          "0.2047, 0.46479, 0.99854, 2.78352", \
          "0.214367, 0.499067, 1.05867, 3.04407" \
          );
        }
        rise_transition (delay) {
          values ( \
          "0.238451, 0.26455, 0.468206, 2.04131", \
          "1.77289, 1.72565, 1.83825, 2.60961", \
          "15.2262, 15.1661, 15.2629, 16.8266", \
          "60.1709, 60.1627, 60.2541, 61.244", \
          "250.12, 250.159, 250.259, 251.107" \
          );
        }
        cell_fall (delay) {
          values ( \
          "0.057673, 0.08351, 0.13609, 0.268822", \
          "0.216332, 0.349273, 0.517879, 0.879793", \
          "0.16959, 0.55226, 1.10582, 2.88146", \
          "0.1294, 0.468, 1.1247, 4.1853", \
          "0.10133, 0.39033, 1.07033, 3.50533" \
          );
        }
        fall_transition (delay) {
          values ( \
          "0.067864, 0.078898, 0.148477, 0.360175", \
          "1.40243, 1.35612, 1.3272, 0.938347", \
          "14.9405, 14.8513, 14.7481, 13.9684", \
          "59.9567, 59.8646, 59.7411, 58.9423", \
          "249.968, 249.894, 249.744, 249.011" \
          );
        }
      }
      internal_power () {
        related_pin : "PWR";
        rise_power (energy) {
          values ( \
          "0.00059056, 0.00278835, 0.00533859, 0.00692177", \
          "0.00119247, 0.00291606, 0.0104282, 0.0361769", \
          "0.000622295, 0.00173944, 0.00584319, 0.0190278", \
          "0.000605314, 0.00171988, 0.00586494, 0.017646", \
          "0.000762561, 0.00196689, 0.00622592, 0.0180032" \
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
          "0.0606337, 0.0910787, 0.182221, 0.673274", \
          "0.154182, 0.298661, 0.514924, 1.03179", \
          "0.19753, 0.42621, 0.8862, 2.48821", \
          "0.21224, 0.45832, 0.9777, 2.79112", \
          "0.224267, 0.481667, 1.01827, 3.02107" \
          );
        }
        rise_transition (delay) {
          values ( \
          "0.211113, 0.249963, 0.453082, 1.95327", \
          "1.72538, 1.70067, 1.82142, 2.56838", \
          "15.1827, 15.1468, 15.2435, 16.7234", \
          "60.1506, 60.1461, 60.2381, 61.1608", \
          "250.115, 250.146, 250.241, 251.06" \
          );
        }
        cell_fall (delay) {
          values ( \
          "0.058624, 0.082975, 0.13536, 0.272415", \
          "0.226198, 0.34248, 0.511609, 0.875998", \
          "0.18784, 0.53895, 1.06723, 2.8587", \
          "0.1425, 0.4731, 1.0877, 4.138", \
          "0.11133, 0.40833, 1.04433, 3.48833" \
          );
        }
        fall_transition (delay) {
          values ( \
          "0.071377, 0.083768, 0.151372, 0.36318", \
          "1.40145, 1.37252, 1.34172, 0.962523", \
          "14.9366, 14.8604, 14.7702, 14.0353", \
          "59.9542, 59.8662, 59.761, 58.9913", \
          "249.966, 249.889, 249.764, 249.03" \
          );
        }
      }
      internal_power () {
        related_pin : "PWR";
        rise_power (energy) {
          values ( \
          "0.000577332, 0.00277068, 0.00537086, 0.00692452", \
          "0.000974827, 0.0028195, 0.0103786, 0.036208", \
          "0.000494141, 0.00169368, 0.00591088, 0.0191443", \
          "0.000477203, 0.00172535, 0.00602662, 0.0179274", \
          "0.000632236, 0.00197574, 0.00633454, 0.0182157" \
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
