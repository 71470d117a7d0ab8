/* crosscheck_detffr_reset_scalar.lib  crosscheck_detffr_tt.lib with a scalar RESET_B hold */
library (lt_tt_1p20V_25C) {
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1uA";
  leakage_power_unit : "1pW";
  capacitive_load_unit (1, pf);
  pulling_resistance_unit : "1kohm";
  nom_process : 1;
  nom_temperature : 25;
  nom_voltage : 1.2;
  input_threshold_pct_rise : 50;
  input_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  output_threshold_pct_fall : 50;
  slew_lower_threshold_pct_rise : 20;
  slew_lower_threshold_pct_fall : 20;
  slew_upper_threshold_pct_rise : 80;
  slew_upper_threshold_pct_fall : 80;
  slew_derate_from_library : 1;
  default_max_transition : 0.6408;
  default_fanout_load : 1;
  default_input_pin_cap : 0.002;
  default_output_pin_cap : 0;
  default_inout_pin_cap : 0.002;
  default_leakage_power_density : 0;
  default_cell_leakage_power : 0;
  operating_conditions (tt_1p20V_25C) {
    process : 1;
    temperature : 25;
    voltage : 1.2;
  }
  default_operating_conditions : tt_1p20V_25C;
  lu_table_template (delay_5x5) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408");
    index_2 ("0.001, 0.002, 0.004, 0.007, 0.012");
  }
  lu_table_template (constraint_2x2) {
    variable_1 : constrained_pin_transition;
    variable_2 : related_pin_transition;
    index_1 ("0.0186, 0.6408");
    index_2 ("0.0186, 0.6408");
  }
  power_lut_template (energy_5x5) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408");
    index_2 ("0.001, 0.002, 0.004, 0.007, 0.012");
  }
  power_lut_template (energy_5) {
    variable_1 : input_transition_time;
    index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408");
  }
  cell (lt_detffr_1) {
    area : 30;
    dont_use : true;
    cell_leakage_power : 104.122;
    leakage_power () {
      when : "!CLK&!D&!RESET_B&!Q";
      value : 66.2669;
    }
    leakage_power () {
      when : "!CLK&!D&!RESET_B&Q";
      value : 66.2705;
    }
    leakage_power () {
      when : "!CLK&!D&RESET_B&!Q";
      value : 85.9238;
    }
    leakage_power () {
      when : "!CLK&!D&RESET_B&Q";
      value : 85.9275;
    }
    leakage_power () {
      when : "!CLK&D&!RESET_B&!Q";
      value : 67.2235;
    }
    leakage_power () {
      when : "!CLK&D&!RESET_B&Q";
      value : 67.227;
    }
    leakage_power () {
      when : "!CLK&D&RESET_B&!Q";
      value : 156.646;
    }
    leakage_power () {
      when : "!CLK&D&RESET_B&Q";
      value : 156.646;
    }
    leakage_power () {
      when : "CLK&!D&!RESET_B&!Q";
      value : 86.3931;
    }
    leakage_power () {
      when : "CLK&!D&!RESET_B&Q";
      value : 86.3904;
    }
    leakage_power () {
      when : "CLK&!D&RESET_B&!Q";
      value : 106.05;
    }
    leakage_power () {
      when : "CLK&!D&RESET_B&Q";
      value : 106.046;
    }
    leakage_power () {
      when : "CLK&D&!RESET_B&!Q";
      value : 87.3497;
    }
    leakage_power () {
      when : "CLK&D&!RESET_B&Q";
      value : 87.347;
    }
    leakage_power () {
      when : "CLK&D&RESET_B&!Q";
      value : 177.123;
    }
    leakage_power () {
      when : "CLK&D&RESET_B&Q";
      value : 177.123;
    }
    /* Reset is synchronous: RESET_B is ANDed into D, so it acts at the next
       clock edge of either polarity, and it is timed as data against both edges. */
    ff (IQ, IQN) {
      next_state : "(D&RESET_B)";
      clocked_on : "CLK";
      clocked_on_also : "!CLK";
    }
    pin (CLK) {
      direction : input;
      clock : true;
      capacitance : 0.00341763;
      rise_capacitance : 0.00334758;
      fall_capacitance : 0.00341763;
      max_transition : 0.6408;
      internal_power () {
        rise_power (energy_5) {
          values ( \
            "-0.000509919, -0.000700811, -0.000671059, -0.00052481, -0.000143226" \
          );
        }
        fall_power (energy_5) {
          values ( \
            "0.00450383, 0.00450322, 0.00454136, 0.00466894, 0.00501067" \
          );
        }
      }
    }
    pin (D) {
      direction : input;
      capacitance : 0.0020795;
      rise_capacitance : 0.0020795;
      fall_capacitance : 0.00200631;
      max_transition : 0.6408;
      internal_power () {
        rise_power (energy_5) {
          values ( \
            "0.00156056, 0.00145204, 0.00142391, 0.00143136, 0.00159479" \
          );
        }
        fall_power (energy_5) {
          values ( \
            "0.0058252, 0.00563695, 0.00560255, 0.00561877, 0.00581315" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (constraint_2x2) {
          values ( \
            "0.0613438, 0.0613438", \
            "0.222, 0.143813" \
          );
        }
        fall_constraint (constraint_2x2) {
          values ( \
            "0.130359, 0.307828", \
            "0.32625, 0.456563" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (constraint_2x2) {
          values ( \
            "0.404646, 0.572483", \
            "0.375725, 0.519055" \
          );
        }
        fall_constraint (constraint_2x2) {
          values ( \
            "0.773659, 0.799886", \
            "0.668862, 0.697569" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : setup_falling;
        rise_constraint (constraint_2x2) {
          values ( \
            "0.100781, 0.238813", \
            "0.248063, 0.352312" \
          );
        }
        fall_constraint (constraint_2x2) {
          values ( \
            "0.100781, 0.169797", \
            "0.300188, 0.352312" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_falling;
        rise_constraint (constraint_2x2) {
          values ( \
            "0.418021, 0.555288", \
            "0.418021, 0.555288" \
          );
        }
        fall_constraint (constraint_2x2) {
          values ( \
            "0.819786, 0.970437", \
            "0.708128, 0.876082" \
          );
        }
      }
    }
    pin (RESET_B) {
      direction : input;
      capacitance : 0.0020455;
      rise_capacitance : 0.0020455;
      fall_capacitance : 0.0019536;
      max_transition : 0.6408;
      internal_power () {
        rise_power (energy_5) {
          values ( \
            "0.0014401, 0.00134343, 0.00132117, 0.00132354, 0.00145536" \
          );
        }
        fall_power (energy_5) {
          values ( \
            "0.0071043, 0.00700394, 0.00699031, 0.00701769, 0.00719779" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (constraint_2x2) {
          values ( \
            "0.0712031, 0.0613438", \
            "0.222, 0.169875" \
          );
        }
        fall_constraint (constraint_2x2) {
          values ( \
            "0.140219, 0.307828", \
            "0.300188, 0.456563" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (scalar) {
          values ( \
            "0.572791" \
          );
        }
        fall_constraint (constraint_2x2) {
          values ( \
            "0.772237, 0.800285", \
            "0.668117, 0.697797" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : setup_falling;
        rise_constraint (constraint_2x2) {
          values ( \
            "0.1205, 0.248672", \
            "0.274125, 0.378375" \
          );
        }
        fall_constraint (constraint_2x2) {
          values ( \
            "0.0909219, 0.150078", \
            "0.274125, 0.300188" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_falling;
        rise_constraint (constraint_2x2) {
          values ( \
            "0.417154, 0.55558", \
            "0.417154, 0.55558" \
          );
        }
        fall_constraint (constraint_2x2) {
          values ( \
            "0.818296, 0.970905", \
            "0.746582, 0.876356" \
          );
        }
      }
    }
    pin (Q) {
      direction : output;
      function : "IQ";
      max_capacitance : 0.012;
      timing () {
        related_pin : "CLK";
        timing_type : rising_edge;
        timing_sense : non_unate;
        cell_rise (delay_5x5) {
          values ( \
            "0.105405, 0.130559, 0.180082, 0.25366, 0.375725", \
            "0.131346, 0.15716, 0.207979, 0.283447, 0.40853", \
            "0.142092, 0.168195, 0.219096, 0.294588, 0.419669", \
            "0.15198, 0.176011, 0.224407, 0.298534, 0.421801", \
            "0.153783, 0.178387, 0.224339, 0.292925, 0.409466" \
          );
        }
        rise_transition (delay_5x5) {
          values ( \
            "0.113816, 0.147226, 0.214869, 0.317154, 0.48845", \
            "0.116086, 0.150213, 0.219313, 0.323714, 0.498427", \
            "0.115632, 0.150125, 0.219523, 0.323648, 0.498221", \
            "0.110781, 0.143596, 0.212391, 0.317041, 0.49109", \
            "0.112496, 0.142032, 0.20355, 0.301201, 0.473808" \
          );
        }
        cell_fall (delay_5x5) {
          values ( \
            "0.0918681, 0.106063, 0.13305, 0.172501, 0.237545", \
            "0.125067, 0.140057, 0.168903, 0.211351, 0.281555", \
            "0.148995, 0.164052, 0.193187, 0.23617, 0.307302", \
            "0.182817, 0.198517, 0.228357, 0.271393, 0.342061", \
            "0.22551, 0.241611, 0.272431, 0.317103, 0.389584" \
          );
        }
        fall_transition (delay_5x5) {
          values ( \
            "0.0626053, 0.0794707, 0.112694, 0.163227, 0.248758", \
            "0.0660214, 0.0840314, 0.120048, 0.174875, 0.267444", \
            "0.0661932, 0.0844004, 0.120956, 0.176708, 0.270605", \
            "0.0689392, 0.0869214, 0.122343, 0.176844, 0.269454", \
            "0.0708055, 0.0894784, 0.126445, 0.181532, 0.271711" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : falling_edge;
        timing_sense : non_unate;
        cell_rise (delay_5x5) {
          values ( \
            "0.127273, 0.15456, 0.207964, 0.287076, 0.418021", \
            "0.160624, 0.189396, 0.245938, 0.329735, 0.468461", \
            "0.181988, 0.210893, 0.267711, 0.351996, 0.491513", \
            "0.211721, 0.240841, 0.297153, 0.380749, 0.519157", \
            "0.245921, 0.275779, 0.333882, 0.418596, 0.555288" \
          );
        }
        rise_transition (delay_5x5) {
          values ( \
            "0.120665, 0.155674, 0.226767, 0.334269, 0.514168", \
            "0.126965, 0.164182, 0.23962, 0.353547, 0.54406", \
            "0.127256, 0.164777, 0.240627, 0.355175, 0.54668", \
            "0.128778, 0.16524, 0.239396, 0.352136, 0.541856", \
            "0.131945, 0.1694, 0.243314, 0.352203, 0.534885" \
          );
        }
        cell_fall (delay_5x5) {
          values ( \
            "0.0703737, 0.0833438, 0.108813, 0.146555, 0.209137", \
            "0.0947114, 0.108107, 0.134355, 0.173186, 0.237576", \
            "0.105488, 0.118712, 0.145118, 0.184656, 0.249585", \
            "0.116495, 0.129643, 0.154444, 0.191571, 0.255305", \
            "0.116203, 0.130085, 0.155668, 0.191479, 0.250422" \
          );
        }
        fall_transition (delay_5x5) {
          values ( \
            "0.0570699, 0.0742439, 0.107761, 0.1581, 0.242727", \
            "0.0593287, 0.0766879, 0.110909, 0.162683, 0.249842", \
            "0.0590118, 0.0767483, 0.111498, 0.164146, 0.252047", \
            "0.0587942, 0.0743863, 0.106639, 0.158622, 0.248274", \
            "0.0642928, 0.0783244, 0.106604, 0.151658, 0.232784" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (energy_5x5) {
          values ( \
            "0.00299862, 0.00303584, 0.00312288, 0.00326871, 0.00352544", \
            "0.00294231, 0.00298391, 0.0030776, 0.00323105, 0.00350055", \
            "0.0029416, 0.00298246, 0.00307716, 0.00323142, 0.00350189", \
            "0.00296252, 0.00299996, 0.00309178, 0.00324568, 0.00351231", \
            "0.00302864, 0.00305838, 0.00313799, 0.00327812, 0.00353549" \
          );
        }
        fall_power (energy_5x5) {
          values ( \
            "0.00337449, 0.00338584, 0.00341707, 0.00347563, 0.0035871", \
            "0.00326783, 0.0032822, 0.00331887, 0.00338335, 0.0035035", \
            "0.0032756, 0.00328772, 0.00332404, 0.00338975, 0.00351095", \
            "0.00331841, 0.00332803, 0.00335943, 0.00342255, 0.00354605", \
            "0.00341731, 0.00341849, 0.00344045, 0.00349142, 0.00360007" \
          );
        }
      }
    }
    pin (Q_N) {
      direction : output;
      function : "IQN";
      max_capacitance : 0.012;
      timing () {
        related_pin : "CLK";
        timing_type : rising_edge;
        timing_sense : non_unate;
        cell_rise (delay_5x5) {
          values ( \
            "0.108859, 0.116474, 0.130001, 0.149014, 0.179921", \
            "0.142107, 0.149946, 0.163699, 0.182906, 0.213998", \
            "0.166118, 0.173981, 0.187769, 0.207026, 0.238151", \
            "0.199885, 0.207816, 0.221721, 0.241024, 0.272164", \
            "0.242563, 0.250559, 0.264485, 0.283805, 0.314976" \
          );
        }
        rise_transition (delay_5x5) {
          values ( \
            "0.0230918, 0.0308482, 0.0473177, 0.0727534, 0.116044", \
            "0.0237048, 0.0315187, 0.0478088, 0.0731305, 0.116359", \
            "0.0236707, 0.0315637, 0.0478538, 0.0731657, 0.116404", \
            "0.0240891, 0.0319992, 0.0481392, 0.0733803, 0.116494", \
            "0.0244991, 0.0322333, 0.0484392, 0.073623, 0.116697" \
          );
        }
        cell_fall (delay_5x5) {
          values ( \
            "0.122217, 0.131323, 0.146336, 0.165715, 0.195185", \
            "0.14786, 0.157011, 0.172106, 0.191576, 0.221138", \
            "0.158727, 0.167915, 0.183029, 0.202502, 0.232066", \
            "0.169138, 0.178134, 0.193042, 0.212377, 0.241833", \
            "0.169943, 0.178977, 0.193921, 0.213273, 0.242714" \
          );
        }
        fall_transition (delay_5x5) {
          values ( \
            "0.030275, 0.0376829, 0.0518536, 0.0731076, 0.109031", \
            "0.0305235, 0.0379556, 0.0521394, 0.0733336, 0.109215", \
            "0.0306484, 0.0379991, 0.0522115, 0.0733498, 0.109228", \
            "0.0296635, 0.0370983, 0.0513437, 0.0726258, 0.108648", \
            "0.0302896, 0.0375531, 0.051617, 0.0726567, 0.108452" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : falling_edge;
        timing_sense : non_unate;
        cell_rise (delay_5x5) {
          values ( \
            "0.0880419, 0.0957458, 0.109349, 0.128437, 0.159452", \
            "0.112179, 0.119893, 0.133509, 0.152633, 0.183662", \
            "0.122917, 0.130581, 0.144155, 0.163292, 0.194344", \
            "0.133808, 0.14145, 0.155033, 0.174118, 0.205114", \
            "0.134144, 0.141895, 0.155578, 0.174757, 0.205837" \
          );
        }
        rise_transition (delay_5x5) {
          values ( \
            "0.0224417, 0.0304051, 0.0469792, 0.0725501, 0.115955", \
            "0.0226883, 0.0306625, 0.0471139, 0.0726243, 0.116022", \
            "0.0225614, 0.0304269, 0.0470713, 0.0726524, 0.116059", \
            "0.0227052, 0.0305035, 0.0470055, 0.0724677, 0.115798", \
            "0.0235616, 0.0311754, 0.047479, 0.0727856, 0.115932" \
          );
        }
        cell_fall (delay_5x5) {
          values ( \
            "0.142667, 0.151753, 0.166748, 0.18613, 0.215594", \
            "0.175819, 0.185168, 0.200513, 0.220221, 0.25", \
            "0.197311, 0.20669, 0.222082, 0.241839, 0.271675", \
            "0.227002, 0.236467, 0.251958, 0.271789, 0.301638", \
            "0.261091, 0.270635, 0.28623, 0.306159, 0.336135" \
          );
        }
        fall_transition (delay_5x5) {
          values ( \
            "0.0310675, 0.0384617, 0.0525707, 0.0736931, 0.109472", \
            "0.0322101, 0.0396187, 0.0536812, 0.0747864, 0.110462", \
            "0.0322637, 0.0396296, 0.0538334, 0.0748859, 0.110572", \
            "0.0327173, 0.0401384, 0.0541874, 0.0751196, 0.110649", \
            "0.0331622, 0.0406111, 0.0546537, 0.0756752, 0.111196" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (energy_5x5) {
          values ( \
            "0.00344073, 0.00348915, 0.00354802, 0.00359364, 0.00362848", \
            "0.00332929, 0.00337742, 0.00343726, 0.00348425, 0.00352064", \
            "0.00333191, 0.00337598, 0.00343432, 0.00348165, 0.00351863", \
            "0.00337555, 0.00341893, 0.00347602, 0.00352315, 0.00356199", \
            "0.00348738, 0.00352829, 0.00358317, 0.00363114, 0.00367253" \
          );
        }
        fall_power (energy_5x5) {
          values ( \
            "0.00301922, 0.00306581, 0.00313336, 0.0031924, 0.00323882", \
            "0.00295392, 0.00299927, 0.00306724, 0.00312699, 0.00317594", \
            "0.00295324, 0.00299837, 0.00306579, 0.00312534, 0.00317425", \
            "0.0029777, 0.00302108, 0.00308633, 0.00314552, 0.00319554", \
            "0.00305077, 0.00309167, 0.00315441, 0.00321278, 0.00326422" \
          );
        }
      }
    }
  }
}
