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
      capacitance : 0.00756876;
      timing () {
        related_pin : "PWR";
        timing_type : setup_rising;
        rise_constraint (constraint) {
          values ( \
          "-0.0359374, -0.0251955, 2.85082", \
          "-0.130177, -0.16504, 1.4334", \
          "0, -1.22863, 17.094" \
          );
        }
        fall_constraint (constraint) {
          values ( \
          "-0.0374998, -0.0587895, -2.64719", \
          "-0.130177, -0.172657, -1.02386", \
          "0, -1.22863, 17.094" \
          );
        }
      }
      timing () {
        related_pin : "PWR";
        timing_type : hold_rising;
        rise_constraint (constraint) {
          values ( \
          "0.0661456, 0.0293947, -2.64719", \
          "0.613089, 0.200586, -1.22863", \
          "136.024, 134.124, -16.687" \
          );
        }
        fall_constraint (constraint) {
          values ( \
          "0.0684893, 0.0643885, 2.85082", \
          "0.614488, 0.208203, 1.22863", \
          "136.024, 134.124, -16.687" \
          );
        }
      }
    }
    pin (A_N) {
      direction : input;
      capacitance : 0.0075656;
      timing () {
        related_pin : "PWR";
        timing_type : setup_rising;
        rise_constraint (constraint) {
          values ( \
          "-0.0374998, -0.0587895, -2.64719", \
          "-0.130177, -0.172657, -1.02386", \
          "0, -1.22863, 17.094" \
          );
        }
        fall_constraint (constraint) {
          values ( \
          "-0.0359374, -0.0251955, 2.85082", \
          "-0.130177, -0.16504, 1.4334", \
          "0, -1.22863, 17.094" \
          );
        }
      }
      timing () {
        related_pin : "PWR";
        timing_type : hold_rising;
        rise_constraint (constraint) {
          values ( \
          "0.0684893, 0.0643885, 2.85082", \
          "0.614488, 0.208203, 1.22863", \
          "136.024, 134.124, -16.687" \
          );
        }
        fall_constraint (constraint) {
          values ( \
          "0.0661456, 0.0293947, -2.64719", \
          "0.613089, 0.200586, -1.22863", \
          "136.024, 134.124, -16.687" \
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
          "0.0305087, 0.0439717, 0.0543457, 0.0818037", \
          "0.052047, 0.073922, 0.096289, 0.174408", \
          "0.0525, 0.08062, 0.10829, 0.20499", \
          "0.05288, 0.08185, 0.11119, 0.2119", \
          "0.053667, 0.084567, 0.113567, 0.214767" \
          );
        }
        rise_transition (delay) {
          values ( \
          "0.155819, 0.178084, 0.201666, 0.293054", \
          "1.54542, 1.57493, 1.60599, 1.71448", \
          "15.0425, 15.0665, 15.0906, 15.1773", \
          "60.0423, 60.066, 60.0913, 60.1757", \
          "250.043, 250.068, 250.091, 250.176" \
          );
        }
        cell_fall (delay) {
          values ( \
          "0.032872, 0.041975, 0.04897, 0.066566", \
          "0.062667, 0.099124, 0.132269, 0.22728", \
          "0.05434, 0.08525, 0.11603, 0.23579", \
          "0.0532, 0.0835, 0.114, 0.2199", \
          "0.05333, 0.08233, 0.11133, 0.21933" \
          );
        }
        fall_transition (delay) {
          values ( \
          "0.07335, 0.064941, 0.059963, 0.056392", \
          "1.45981, 1.43788, 1.41593, 1.341", \
          "14.9575, 14.9334, 14.9102, 14.8275", \
          "59.9575, 59.9334, 59.9093, 59.8267", \
          "249.959, 249.933, 249.911, 249.821" \
          );
        }
      }
      internal_power () {
        related_pin : "PWR";
        rise_power (energy) {
          values ( \
          "0.0105264, 0.010104, 0.014977, 0.0375231", \
          "0.00325666, 0.00287444, 0.00455021, 0.0139533", \
          "0.00172677, 0.00154516, 0.00211992, 0.00539114", \
          "0.00155782, 0.00156908, 0.00192923, 0.00410364", \
          "0.00252622, 0.00272624, 0.0029283, 0.00444342" \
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
          "0.0312557, 0.0446067, 0.0548947, 0.0822007", \
          "0.053318, 0.075061, 0.097403, 0.175477", \
          "0.05395, 0.08161, 0.10945, 0.20611", \
          "0.05426, 0.08348, 0.11203, 0.2137", \
          "0.054867, 0.083867, 0.114067, 0.217767" \
          );
        }
        rise_transition (delay) {
          values ( \
          "0.157627, 0.179635, 0.203128, 0.294463", \
          "1.54636, 1.57586, 1.60716, 1.71566", \
          "15.0433, 15.0675, 15.091, 15.1779", \
          "60.0432, 60.0678, 60.0925, 60.1755", \
          "250.044, 250.068, 250.093, 250.176" \
          );
        }
        cell_fall (delay) {
          values ( \
          "0.033293, 0.042265, 0.04921, 0.066746", \
          "0.064096, 0.100421, 0.13347, 0.228125", \
          "0.05556, 0.08647, 0.11748, 0.23727", \
          "0.0544, 0.0846, 0.1154, 0.2209", \
          "0.05533, 0.08333, 0.11233, 0.21933" \
          );
        }
        fall_transition (delay) {
          values ( \
          "0.072837, 0.064574, 0.059753, 0.056259", \
          "1.45894, 1.43703, 1.4151, 1.34012", \
          "14.9565, 14.9325, 14.9092, 14.8265", \
          "59.9566, 59.9324, 59.9082, 59.8246", \
          "249.958, 249.932, 249.91, 249.82" \
          );
        }
      }
      internal_power () {
        related_pin : "PWR";
        rise_power (energy) {
          values ( \
          "0.0108671, 0.0101412, 0.0150837, 0.0378921", \
          "0.00318061, 0.00280437, 0.00452238, 0.0140386", \
          "0.00164335, 0.00145136, 0.00204537, 0.00536585", \
          "0.0014892, 0.00147711, 0.0018503, 0.00406026", \
          "0.00245148, 0.00263125, 0.00284768, 0.00440094" \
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
      capacitance : 0.00703247;
      timing () {
        related_pin : "PWR";
        timing_type : setup_falling;
        rise_constraint (constraint) {
          values ( \
          "-0.0161457, 0.0027995, 7.12704", \
          "-0.128777, -0.0888674, 3.07156", \
          "0, -1.22863, 13.431" \
          );
        }
        fall_constraint (constraint) {
          values ( \
          "-0.0182291, -0.0699875, -4.47986", \
          "-0.128777, -0.101563, -2.45725", \
          "0, -1.22863, 13.024" \
          );
        }
      }
      timing () {
        related_pin : "PWR";
        timing_type : hold_falling;
        rise_constraint (constraint) {
          values ( \
          "0.0390623, 0.011198, -5.70163", \
          "0.515107, 0.119336, -2.86679", \
          "151.093, 150.095, -13.024" \
          );
        }
        fall_constraint (constraint) {
          values ( \
          "0.044531, 0.0881842, 6.10889", \
          "0.522105, 0.134571, 2.66202", \
          "151.093, 150.095, -12.617" \
          );
        }
      }
    }
    pin (A_N) {
      direction : input;
      capacitance : 0.00703978;
      timing () {
        related_pin : "PWR";
        timing_type : setup_falling;
        rise_constraint (constraint) {
          values ( \
          "-0.0182291, -0.0699875, -4.47986", \
          "-0.128777, -0.101563, -2.45725", \
          "0, -1.22863, 13.024" \
          );
        }
        fall_constraint (constraint) {
          values ( \
          "-0.0161457, 0.0027995, 7.12704", \
          "-0.128777, -0.0888674, 3.07156", \
          "0, -1.22863, 13.431" \
          );
        }
      }
      timing () {
        related_pin : "PWR";
        timing_type : hold_falling;
        rise_constraint (constraint) {
          values ( \
          "0.044531, 0.0881842, 6.10889", \
          "0.522105, 0.134571, 2.66202", \
          "151.093, 150.095, -12.617" \
          );
        }
        fall_constraint (constraint) {
          values ( \
          "0.0390623, 0.011198, -5.70163", \
          "0.515107, 0.119336, -2.86679", \
          "151.093, 150.095, -13.024" \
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
          "0.0318357, 0.0446227, 0.0533647, 0.0763027", \
          "0.053299, 0.077768, 0.101723, 0.181236", \
          "0.05091, 0.08085, 0.11034, 0.21186", \
          "0.0508, 0.08063, 0.10991, 0.21588", \
          "0.051767, 0.081267, 0.111367, 0.218167" \
          );
        }
        fall_transition (delay) {
          values ( \
          "0.132662, 0.137847, 0.145062, 0.179959", \
          "1.50971, 1.5159, 1.52319, 1.55692", \
          "15.0089, 15.0142, 15.0192, 15.0385", \
          "60.0089, 60.0143, 60.0192, 60.0392", \
          "250.009, 250.015, 250.02, 250.039" \
          );
        }
        cell_rise (delay) {
          values ( \
          "0.023772, 0.03526, 0.04407, 0.065753", \
          "0.04746, 0.076332, 0.104107, 0.190798", \
          "0.0498, 0.07995, 0.1108, 0.22188", \
          "0.05, 0.0802, 0.1101, 0.2176", \
          "0.04933, 0.07833, 0.10833, 0.21533" \
          );
        }
        rise_transition (delay) {
          values ( \
          "0.097892, 0.097897, 0.097526, 0.095239", \
          "1.49216, 1.48737, 1.48301, 1.46712", \
          "14.9916, 14.9855, 14.9804, 14.9617", \
          "59.9915, 59.9862, 59.9809, 59.9609", \
          "249.992, 249.986, 249.982, 249.963" \
          );
        }
      }
      internal_power () {
        related_pin : "PWR";
        fall_power (energy) {
          values ( \
          "0.00794735, 0.00845987, 0.0126937, 0.0342949", \
          "0.00254302, 0.00232527, 0.00359779, 0.0110405", \
          "0.00155046, 0.00146518, 0.00197321, 0.00475818", \
          "0.00185378, 0.00190907, 0.00225146, 0.00426162", \
          "0.00441472, 0.00466221, 0.0048611, 0.00633746" \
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
          "0.0307117, 0.0435257, 0.0523587, 0.0755577", \
          "0.051767, 0.076357, 0.100215, 0.179338", \
          "0.05035, 0.08001, 0.10962, 0.21121", \
          "0.05031, 0.07999, 0.10945, 0.21442", \
          "0.051267, 0.081167, 0.110567, 0.216767" \
          );
        }
        fall_transition (delay) {
          values ( \
          "0.130002, 0.135888, 0.143213, 0.178358", \
          "1.50969, 1.5158, 1.52307, 1.55627", \
          "15.0087, 15.014, 15.0193, 15.0383", \
          "60.0089, 60.0139, 60.0189, 60.0381", \
          "250.009, 250.015, 250.02, 250.04" \
          );
        }
        cell_rise (delay) {
          values ( \
          "0.023833, 0.03532, 0.044123, 0.065718", \
          "0.047181, 0.076352, 0.10418, 0.190872", \
          "0.04942, 0.0797, 0.11008, 0.22148", \
          "0.0496, 0.0798, 0.1096, 0.2179", \
          "0.04833, 0.07833, 0.10733, 0.21433" \
          );
        }
        rise_transition (delay) {
          values ( \
          "0.097988, 0.098041, 0.097692, 0.09559", \
          "1.49225, 1.48748, 1.48296, 1.46708", \
          "14.9917, 14.9857, 14.9804, 14.962", \
          "59.9916, 59.9859, 59.9811, 59.9608", \
          "249.992, 249.986, 249.982, 249.963" \
          );
        }
      }
      internal_power () {
        related_pin : "PWR";
        fall_power (energy) {
          values ( \
          "0.00685578, 0.00819288, 0.0124753, 0.0341448", \
          "0.00241219, 0.00229078, 0.0035967, 0.0110915", \
          "0.00150358, 0.001442, 0.00197886, 0.00481793", \
          "0.00182341, 0.00188077, 0.00225377, 0.00431053", \
          "0.00440424, 0.00462576, 0.00485426, 0.00637358" \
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
          "-0.0033854, 0.0629887, 15.2723", \
          "0.396128, 0.149805, 3.89064", \
          "10.1815, 10.8528, 14.245" \
          );
        }
        fall_constraint (constraint) {
          values ( \
          "0.00390623, 0.251955, 49.6854", \
          "0.5571, 0.24375, 12.0815", \
          "17.1049, 17.4055, 17.501" \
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
          "0.00390623, 0.251955, 49.6854", \
          "0.5571, 0.24375, 12.0815", \
          "17.1049, 17.4055, 17.501" \
          );
        }
        fall_constraint (constraint) {
          values ( \
          "-0.0033854, 0.0629887, 15.2723", \
          "0.396128, 0.149805, 3.89064", \
          "10.1815, 10.8528, 14.245" \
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
