/* crosscheck_static_tt.lib  lt_detffk_1 and lt_detffkr_1 characterised by tally.char on their schematics at tt_1p20V_25C, area 50 for both, lt_detffkr_1's RESET_B 2 x 2 constraint tables from a later run */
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
  lu_table_template (delay_5x5_lt_detffk_1) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408");
    index_2 ("0.001, 0.005, 0.02, 0.05, 0.1");
  }
  power_lut_template (energy_5x5_lt_detffk_1) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408");
    index_2 ("0.001, 0.005, 0.02, 0.05, 0.1");
  }
  lu_table_template (delay_5x5_lt_detffkr_1) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408");
    index_2 ("0.001, 0.005, 0.02, 0.05, 0.1");
  }
  power_lut_template (energy_5x5_lt_detffkr_1) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408");
    index_2 ("0.001, 0.005, 0.02, 0.05, 0.1");
  }
  cell (lt_detffk_1) {
    area : 50;
    dont_use : true;
    cell_leakage_power : 223.664;
    leakage_power () {
      when : "!CLK&!D&!Q";
      value : 171.137;
    }
    leakage_power () {
      when : "!CLK&!D&Q";
      value : 237.877;
    }
    leakage_power () {
      when : "!CLK&D&!Q";
      value : 241.162;
    }
    leakage_power () {
      when : "!CLK&D&Q";
      value : 204.332;
    }
    leakage_power () {
      when : "CLK&!D&!Q";
      value : 191.305;
    }
    leakage_power () {
      when : "CLK&!D&Q";
      value : 251.033;
    }
    leakage_power () {
      when : "CLK&D&!Q";
      value : 267.969;
    }
    leakage_power () {
      when : "CLK&D&Q";
      value : 224.5;
    }
    /* Hold is written as searched, with no floor at the cell's own CLK to Q delay. */
    ff (IQ, IQN) {
      next_state : "D";
      clocked_on : "CLK";
      clocked_on_also : "!CLK";
    }
    pin (CLK) {
      direction : input;
      clock : true;
      capacitance : 0.00371702;
      rise_capacitance : 0.0036831;
      fall_capacitance : 0.00371702;
      max_transition : 0.6408;
      internal_power () {
        rise_power (energy_5) {
          values ( \
            "-0.000309105, -0.000422285, -0.000379287, -0.000238459, 0.000109037" \
          );
        }
        fall_power (energy_5) {
          values ( \
            "0.00501987, 0.00493624, 0.00498275, 0.00512649, 0.0054863" \
          );
        }
      }
    }
    pin (D) {
      direction : input;
      capacitance : 0.00142058;
      rise_capacitance : 0.00142058;
      fall_capacitance : 0.00139235;
      max_transition : 0.6408;
      internal_power () {
        rise_power (energy_5) {
          values ( \
            "0.00319388, 0.00310407, 0.00307245, 0.00307692, 0.00320044" \
          );
        }
        fall_power (energy_5) {
          values ( \
            "0.00710325, 0.0070415, 0.00702756, 0.00704536, 0.00718028" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (constraint_2x2) {
          values ( \
            "0.0712031, 0.0317656", \
            "0.274125, 0.195938" \
          );
        }
        fall_constraint (constraint_2x2) {
          values ( \
            "0.100781, 0.27825", \
            "0.274125, 0.4305" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (constraint_2x2) {
          values ( \
            "0.170925, 0.316829", \
            "0.26601, 0.413639" \
          );
        }
        fall_constraint (constraint_2x2) {
          values ( \
            "0.170925, 0.268083", \
            "0.230548, 0.291911" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : setup_falling;
        rise_constraint (constraint_2x2) {
          values ( \
            "0.0909219, 0.238813", \
            "0.274125, 0.404438" \
          );
        }
        fall_constraint (constraint_2x2) {
          values ( \
            "0.0810625, 0.0514844", \
            "0.248063, 0.169875" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_falling;
        rise_constraint (constraint_2x2) {
          values ( \
            "0.132407, 0.24371", \
            "0.195086, 0.251335" \
          );
        }
        fall_constraint (constraint_2x2) {
          values ( \
            "0.209443, 0.316829", \
            "0.301473, 0.413639" \
          );
        }
      }
    }
    pin (Q) {
      direction : output;
      function : "IQ";
      max_capacitance : 0.1;
      timing () {
        related_pin : "CLK";
        timing_type : rising_edge;
        timing_sense : non_unate;
        cell_rise (delay_5x5_lt_detffk_1) {
          values ( \
            "0.300715, 0.321225, 0.384644, 0.509403, 0.716785", \
            "0.325949, 0.346749, 0.410141, 0.53487, 0.742243", \
            "0.34384, 0.364755, 0.428093, 0.55284, 0.760185", \
            "0.367802, 0.388617, 0.451999, 0.576716, 0.784054", \
            "0.394599, 0.415452, 0.478744, 0.603435, 0.810731" \
          );
        }
        rise_transition (delay_5x5_lt_detffk_1) {
          values ( \
            "0.0249762, 0.0442398, 0.12958, 0.308588, 0.607726", \
            "0.0249181, 0.0442971, 0.129562, 0.308589, 0.607768", \
            "0.0251949, 0.0443763, 0.129547, 0.308564, 0.607784", \
            "0.0252859, 0.0443858, 0.129617, 0.308579, 0.607764", \
            "0.0253313, 0.0444506, 0.1296, 0.308543, 0.607775" \
          );
        }
        cell_fall (delay_5x5_lt_detffk_1) {
          values ( \
            "0.272924, 0.291548, 0.344481, 0.4449, 0.611499", \
            "0.30789, 0.326798, 0.379763, 0.480229, 0.646884", \
            "0.332536, 0.351531, 0.404517, 0.505019, 0.671717", \
            "0.367158, 0.386146, 0.439146, 0.539695, 0.706458", \
            "0.418067, 0.437038, 0.490043, 0.590603, 0.757364" \
          );
        }
        fall_transition (delay_5x5_lt_detffk_1) {
          values ( \
            "0.0211297, 0.0375573, 0.101727, 0.236795, 0.463353", \
            "0.0211408, 0.0376186, 0.101713, 0.236797, 0.463454", \
            "0.0211565, 0.0376817, 0.101699, 0.236799, 0.46345", \
            "0.0211785, 0.0379776, 0.101821, 0.236744, 0.463437", \
            "0.0211952, 0.0380403, 0.101748, 0.236757, 0.463453" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : falling_edge;
        timing_sense : non_unate;
        cell_rise (delay_5x5_lt_detffk_1) {
          values ( \
            "0.320636, 0.34106, 0.404279, 0.528718, 0.735721", \
            "0.354616, 0.375351, 0.438594, 0.563052, 0.770057", \
            "0.377964, 0.398715, 0.461936, 0.586406, 0.793412", \
            "0.409607, 0.430443, 0.493663, 0.618119, 0.825139", \
            "0.451543, 0.472374, 0.53556, 0.660091, 0.867161" \
          );
        }
        rise_transition (delay_5x5_lt_detffk_1) {
          values ( \
            "0.0249966, 0.0442537, 0.12959, 0.308586, 0.607694", \
            "0.0251704, 0.0443235, 0.129605, 0.308582, 0.607703", \
            "0.0252451, 0.0443524, 0.129619, 0.308571, 0.607726", \
            "0.0250265, 0.044278, 0.12958, 0.308588, 0.60775", \
            "0.02491, 0.0443088, 0.129479, 0.308579, 0.607764" \
          );
        }
        cell_fall (delay_5x5_lt_detffk_1) {
          values ( \
            "0.239853, 0.258508, 0.311664, 0.412424, 0.579418", \
            "0.266861, 0.285826, 0.338969, 0.439701, 0.60668", \
            "0.28908, 0.308065, 0.361198, 0.461929, 0.628899", \
            "0.319224, 0.338206, 0.391356, 0.492075, 0.659041", \
            "0.358222, 0.377166, 0.43027, 0.530963, 0.697914" \
          );
        }
        fall_transition (delay_5x5_lt_detffk_1) {
          values ( \
            "0.0213243, 0.0377557, 0.101821, 0.236763, 0.463347", \
            "0.0212969, 0.0376168, 0.101757, 0.236795, 0.463465", \
            "0.0213176, 0.0377568, 0.101823, 0.236763, 0.463456", \
            "0.0214913, 0.0377346, 0.101828, 0.236777, 0.463464", \
            "0.0213821, 0.0381672, 0.101844, 0.236765, 0.463456" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (energy_5x5_lt_detffk_1) {
          values ( \
            "0.0125176, 0.0125991, 0.0127529, 0.0128604, 0.012915", \
            "0.0125378, 0.0126168, 0.0127703, 0.0128786, 0.0129379", \
            "0.0125692, 0.012624, 0.012773, 0.0128802, 0.0129403", \
            "0.0126755, 0.0127374, 0.0128875, 0.0129937, 0.0130535", \
            "0.0129506, 0.013042, 0.0131673, 0.0132718, 0.0133284" \
          );
        }
        fall_power (energy_5x5_lt_detffk_1) {
          values ( \
            "0.0135368, 0.0136968, 0.0138852, 0.0139751, 0.0140218", \
            "0.0135997, 0.0137355, 0.0139233, 0.0140129, 0.0140599", \
            "0.0136782, 0.0138166, 0.0140254, 0.0140895, 0.0141342", \
            "0.0138918, 0.0140485, 0.0142323, 0.0143201, 0.0143648", \
            "0.0143467, 0.014475, 0.0146546, 0.0147396, 0.0147812" \
          );
        }
      }
    }
    pin (Q_N) {
      direction : output;
      function : "IQN";
      max_capacitance : 0.1;
      timing () {
        related_pin : "CLK";
        timing_type : rising_edge;
        timing_sense : non_unate;
        cell_rise (delay_5x5_lt_detffk_1) {
          values ( \
            "0.202777, 0.232579, 0.302507, 0.426879, 0.633621", \
            "0.237651, 0.26779, 0.337775, 0.462189, 0.66899", \
            "0.262234, 0.292492, 0.362518, 0.486968, 0.69381", \
            "0.296838, 0.327076, 0.397151, 0.521639, 0.728531", \
            "0.347576, 0.377936, 0.448028, 0.572508, 0.779409" \
          );
        }
        rise_transition (delay_5x5_lt_detffk_1) {
          values ( \
            "0.0350873, 0.0575277, 0.134303, 0.30899, 0.607578", \
            "0.0351607, 0.0576471, 0.134325, 0.308997, 0.607656", \
            "0.0352278, 0.0577323, 0.134338, 0.309002, 0.607661", \
            "0.0351352, 0.057821, 0.134313, 0.308998, 0.607707", \
            "0.0354003, 0.0580849, 0.134296, 0.308953, 0.607688" \
          );
        }
        cell_fall (delay_5x5_lt_detffk_1) {
          values ( \
            "0.221819, 0.258777, 0.328279, 0.430564, 0.597447", \
            "0.247036, 0.28425, 0.353693, 0.455947, 0.622803", \
            "0.264885, 0.302191, 0.37163, 0.473874, 0.640699", \
            "0.288135, 0.325838, 0.395371, 0.497582, 0.66439", \
            "0.314772, 0.352518, 0.422112, 0.524318, 0.691138" \
          );
        }
        fall_transition (delay_5x5_lt_detffk_1) {
          values ( \
            "0.048677, 0.0694778, 0.118065, 0.24101, 0.464988", \
            "0.0487097, 0.0694554, 0.118041, 0.240993, 0.46501", \
            "0.0487003, 0.0698079, 0.117917, 0.241058, 0.46501", \
            "0.0495671, 0.0703982, 0.118224, 0.241041, 0.464971", \
            "0.0495835, 0.0706362, 0.118223, 0.241178, 0.46505" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : falling_edge;
        timing_sense : non_unate;
        cell_rise (delay_5x5_lt_detffk_1) {
          values ( \
            "0.16916, 0.199337, 0.269669, 0.394375, 0.601461", \
            "0.196098, 0.226622, 0.296942, 0.42163, 0.628712", \
            "0.21811, 0.248767, 0.31911, 0.44381, 0.650886", \
            "0.246904, 0.278221, 0.34889, 0.473572, 0.680639", \
            "0.285439, 0.317022, 0.387776, 0.51245, 0.719572" \
          );
        }
        rise_transition (delay_5x5_lt_detffk_1) {
          values ( \
            "0.0354275, 0.0579292, 0.134357, 0.309004, 0.607637", \
            "0.0353602, 0.0578717, 0.134374, 0.309035, 0.607702", \
            "0.0357739, 0.0582258, 0.134407, 0.309002, 0.607717", \
            "0.0365755, 0.0593922, 0.134715, 0.30903, 0.607718", \
            "0.0369748, 0.0600334, 0.134837, 0.309144, 0.607784" \
          );
        }
        cell_fall (delay_5x5_lt_detffk_1) {
          values ( \
            "0.241682, 0.278508, 0.347687, 0.449621, 0.616113", \
            "0.275633, 0.312804, 0.382017, 0.483967, 0.650467", \
            "0.298932, 0.33613, 0.405369, 0.507322, 0.673818", \
            "0.330416, 0.367788, 0.43704, 0.538996, 0.705507", \
            "0.372491, 0.409783, 0.478995, 0.580964, 0.747521" \
          );
        }
        fall_transition (delay_5x5_lt_detffk_1) {
          values ( \
            "0.0487555, 0.0695831, 0.118136, 0.240999, 0.464898", \
            "0.0487215, 0.0696707, 0.118148, 0.24102, 0.464899", \
            "0.0487691, 0.0698101, 0.118149, 0.241047, 0.464963", \
            "0.048969, 0.0697489, 0.11818, 0.240999, 0.464941", \
            "0.048979, 0.0696037, 0.117968, 0.240989, 0.464965" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (energy_5x5_lt_detffk_1) {
          values ( \
            "0.0135068, 0.0136124, 0.013807, 0.0139098, 0.0139616", \
            "0.0135641, 0.0136602, 0.0138387, 0.0139426, 0.013992", \
            "0.0136398, 0.013731, 0.0139197, 0.0139951, 0.0140473", \
            "0.0138608, 0.0139684, 0.0141413, 0.0142403, 0.0142883", \
            "0.014305, 0.0143633, 0.0145362, 0.0146374, 0.0146874" \
          );
        }
        fall_power (energy_5x5_lt_detffk_1) {
          values ( \
            "0.0124391, 0.0124311, 0.0125839, 0.0126842, 0.0127287", \
            "0.0124571, 0.0124452, 0.012593, 0.0126947, 0.0127443", \
            "0.0124886, 0.0124627, 0.0126159, 0.0127166, 0.0127669", \
            "0.0125948, 0.0125671, 0.0127096, 0.0128073, 0.0128566", \
            "0.0128699, 0.0128604, 0.0130035, 0.0131044, 0.0131533" \
          );
        }
      }
    }
  }
  cell (lt_detffkr_1) {
    area : 50;
    dont_use : true;
    cell_leakage_power : 249.323;
    leakage_power () {
      when : "!CLK&!D&!RESET_B&!Q";
      value : 185.697;
    }
    leakage_power () {
      when : "!CLK&!D&!RESET_B&Q";
      value : 252.488;
    }
    leakage_power () {
      when : "!CLK&!D&RESET_B&!Q";
      value : 201.211;
    }
    leakage_power () {
      when : "!CLK&!D&RESET_B&Q";
      value : 267.831;
    }
    leakage_power () {
      when : "!CLK&D&!RESET_B&!Q";
      value : 182.511;
    }
    leakage_power () {
      when : "!CLK&D&!RESET_B&Q";
      value : 249.225;
    }
    leakage_power () {
      when : "!CLK&D&RESET_B&!Q";
      value : 309.192;
    }
    leakage_power () {
      when : "!CLK&D&RESET_B&Q";
      value : 272.953;
    }
    leakage_power () {
      when : "CLK&!D&!RESET_B&!Q";
      value : 205.866;
    }
    leakage_power () {
      when : "CLK&!D&!RESET_B&Q";
      value : 265.645;
    }
    leakage_power () {
      when : "CLK&!D&RESET_B&!Q";
      value : 221.379;
    }
    leakage_power () {
      when : "CLK&!D&RESET_B&Q";
      value : 280.987;
    }
    leakage_power () {
      when : "CLK&D&!RESET_B&!Q";
      value : 202.679;
    }
    leakage_power () {
      when : "CLK&D&!RESET_B&Q";
      value : 262.382;
    }
    leakage_power () {
      when : "CLK&D&RESET_B&!Q";
      value : 336;
    }
    leakage_power () {
      when : "CLK&D&RESET_B&Q";
      value : 293.121;
    }
    /* Reset is synchronous: RESET_B is ANDed into D, so it acts at the next
       clock edge of either polarity, and it is timed as data against both edges. */
    /* Hold is written as searched, with no floor at the cell's own CLK to Q delay. */
    ff (IQ, IQN) {
      next_state : "(D&RESET_B)";
      clocked_on : "CLK";
      clocked_on_also : "!CLK";
    }
    pin (CLK) {
      direction : input;
      clock : true;
      capacitance : 0.00371453;
      rise_capacitance : 0.00368112;
      fall_capacitance : 0.00371453;
      max_transition : 0.6408;
      internal_power () {
        rise_power (energy_5) {
          values ( \
            "-0.000295812, -0.000409646, -0.000366559, -0.000229872, 0.000115346" \
          );
        }
        fall_power (energy_5) {
          values ( \
            "0.00503475, 0.0049515, 0.00499407, 0.00513575, 0.00549363" \
          );
        }
      }
    }
    pin (D) {
      direction : input;
      capacitance : 0.00232515;
      rise_capacitance : 0.00230912;
      fall_capacitance : 0.00232515;
      max_transition : 0.6408;
      internal_power () {
        rise_power (energy_5) {
          values ( \
            "0.00319297, 0.00305536, 0.00301683, 0.00303728, 0.0032827" \
          );
        }
        fall_power (energy_5) {
          values ( \
            "0.00845662, 0.00827585, 0.0082272, 0.0082445, 0.008494" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (constraint_2x2) {
          values ( \
            "0.0810625, 0.041625", \
            "0.248063, 0.143813" \
          );
        }
        fall_constraint (constraint_2x2) {
          values ( \
            "0.100781, 0.27825", \
            "0.248063, 0.404438" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (constraint_2x2) {
          values ( \
            "0.149454, 0.290491", \
            "0.229074, 0.371687" \
          );
        }
        fall_constraint (constraint_2x2) {
          values ( \
            "0.168591, 0.266216", \
            "0.193734, 0.250254" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : setup_falling;
        rise_constraint (constraint_2x2) {
          values ( \
            "0.100781, 0.258531", \
            "0.248063, 0.378375" \
          );
        }
        fall_constraint (constraint_2x2) {
          values ( \
            "0.0810625, 0.0613438", \
            "0.248063, 0.169875" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_falling;
        rise_constraint (constraint_2x2) {
          values ( \
            "0.111182, 0.241942", \
            "0.158395, 0.250254" \
          );
        }
        fall_constraint (constraint_2x2) {
          values ( \
            "0.206863, 0.314765", \
            "0.264413, 0.371687" \
          );
        }
      }
    }
    pin (RESET_B) {
      direction : input;
      capacitance : 0.00236013;
      rise_capacitance : 0.00236013;
      fall_capacitance : 0.00229218;
      max_transition : 0.6408;
      internal_power () {
        rise_power (energy_5) {
          values ( \
            "0.00320898, 0.00305765, 0.00300608, 0.00299201, 0.00314453" \
          );
        }
        fall_power (energy_5) {
          values ( \
            "0.0100484, 0.00993356, 0.00990158, 0.0099026, 0.0100875" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (constraint_2x2) {
          values ( \
            "0.0788594, 0.0466406", \
            "0.225062, 0.160437" \
          );
        }
        fall_constraint (constraint_2x2) {
          values ( \
            "0.111078, 0.304391", \
            "0.289687, 0.45125" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (constraint_2x2) {
          values ( \
            "0.144277, 0.28457", \
            "0.225622, 0.367543" \
          );
        }
        fall_constraint (constraint_2x2) {
          values ( \
            "0.163125, 0.28457", \
            "0.155518, 0.246998" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : setup_falling;
        rise_constraint (constraint_2x2) {
          values ( \
            "0.111078, 0.272172", \
            "0.257375, 0.418938" \
          );
        }
        fall_constraint (constraint_2x2) {
          values ( \
            "0.0949688, 0.06275", \
            "0.257375, 0.160437" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_falling;
        rise_constraint (constraint_2x2) {
          values ( \
            "0.106579, 0.236613", \
            "0.155518, 0.246998" \
          );
        }
        fall_constraint (constraint_2x2) {
          values ( \
            "0.200823, 0.308548", \
            "0.225622, 0.327361" \
          );
        }
      }
    }
    pin (Q) {
      direction : output;
      function : "IQ";
      max_capacitance : 0.1;
      timing () {
        related_pin : "CLK";
        timing_type : rising_edge;
        timing_sense : non_unate;
        cell_rise (delay_5x5_lt_detffkr_1) {
          values ( \
            "0.299615, 0.320099, 0.383542, 0.508311, 0.715698", \
            "0.325356, 0.346149, 0.409552, 0.534285, 0.741658", \
            "0.343434, 0.364344, 0.427684, 0.552423, 0.759772", \
            "0.367531, 0.388346, 0.451722, 0.576442, 0.78378", \
            "0.394448, 0.4153, 0.478595, 0.60328, 0.810577" \
          );
        }
        rise_transition (delay_5x5_lt_detffkr_1) {
          values ( \
            "0.0251682, 0.0443409, 0.129607, 0.308584, 0.607749", \
            "0.0250488, 0.0442405, 0.129582, 0.308588, 0.607777", \
            "0.0252259, 0.044396, 0.129529, 0.30857, 0.607787", \
            "0.0252949, 0.0443864, 0.12962, 0.308577, 0.607763", \
            "0.0253414, 0.0444569, 0.129597, 0.308539, 0.607778" \
          );
        }
        cell_fall (delay_5x5_lt_detffkr_1) {
          values ( \
            "0.260556, 0.27918, 0.332122, 0.432543, 0.599143", \
            "0.296027, 0.314914, 0.36788, 0.468328, 0.634955", \
            "0.321369, 0.340343, 0.393321, 0.493792, 0.660447", \
            "0.356862, 0.375853, 0.428841, 0.529365, 0.696099", \
            "0.408257, 0.427212, 0.480212, 0.580764, 0.747511" \
          );
        }
        fall_transition (delay_5x5_lt_detffkr_1) {
          values ( \
            "0.0212894, 0.0376189, 0.101806, 0.236763, 0.46334", \
            "0.0212905, 0.0376128, 0.101789, 0.236777, 0.463457", \
            "0.0212429, 0.0375848, 0.101756, 0.23679, 0.463461", \
            "0.0211312, 0.0379942, 0.101814, 0.236751, 0.463432", \
            "0.0211479, 0.0380108, 0.101662, 0.236759, 0.463456" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : falling_edge;
        timing_sense : non_unate;
        cell_rise (delay_5x5_lt_detffkr_1) {
          values ( \
            "0.317491, 0.337887, 0.401024, 0.525448, 0.732371", \
            "0.351748, 0.372516, 0.435657, 0.560107, 0.767054", \
            "0.375422, 0.396251, 0.459394, 0.583843, 0.790798", \
            "0.407205, 0.427987, 0.491191, 0.615644, 0.822625", \
            "0.449028, 0.46979, 0.532988, 0.657476, 0.864489" \
          );
        }
        rise_transition (delay_5x5_lt_detffkr_1) {
          values ( \
            "0.0252023, 0.0442442, 0.129613, 0.308549, 0.607716", \
            "0.0250877, 0.0441836, 0.129608, 0.308542, 0.60776", \
            "0.0249513, 0.0442499, 0.129592, 0.308542, 0.607769", \
            "0.0252895, 0.0443721, 0.129622, 0.308568, 0.607747", \
            "0.0252679, 0.0443672, 0.129582, 0.308587, 0.60776" \
          );
        }
        cell_fall (delay_5x5_lt_detffkr_1) {
          values ( \
            "0.231839, 0.250536, 0.303693, 0.404439, 0.571424", \
            "0.260071, 0.27904, 0.332163, 0.432885, 0.599866", \
            "0.282162, 0.301176, 0.354297, 0.455011, 0.621979", \
            "0.311548, 0.33056, 0.383695, 0.484403, 0.651367", \
            "0.349155, 0.368097, 0.421197, 0.521896, 0.688836" \
          );
        }
        fall_transition (delay_5x5_lt_detffkr_1) {
          values ( \
            "0.021274, 0.037612, 0.101765, 0.236792, 0.463355", \
            "0.0213191, 0.0380305, 0.101725, 0.236795, 0.463454", \
            "0.0212039, 0.0376028, 0.101714, 0.2368, 0.463466", \
            "0.0213432, 0.037629, 0.101734, 0.236801, 0.463467", \
            "0.0213878, 0.0380267, 0.101846, 0.236779, 0.463462" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (energy_5x5_lt_detffkr_1) {
          values ( \
            "0.0125089, 0.0125808, 0.0127368, 0.0128452, 0.0129025", \
            "0.0125292, 0.0126039, 0.012757, 0.0128658, 0.0129261", \
            "0.0125657, 0.0126218, 0.0127728, 0.0128813, 0.0129424", \
            "0.0126773, 0.0127371, 0.0128881, 0.0129953, 0.0130557", \
            "0.0129498, 0.0130355, 0.0131642, 0.0132696, 0.0133269" \
          );
        }
        fall_power (energy_5x5_lt_detffkr_1) {
          values ( \
            "0.0135436, 0.0136801, 0.0138705, 0.0139599, 0.0140066", \
            "0.0136011, 0.0137363, 0.0139213, 0.0140108, 0.0140561", \
            "0.0136913, 0.0137967, 0.0140009, 0.0140679, 0.0141142", \
            "0.0138909, 0.0140175, 0.0142013, 0.0142886, 0.014333", \
            "0.0143529, 0.0145104, 0.0146945, 0.0147806, 0.0148228" \
          );
        }
      }
    }
    pin (Q_N) {
      direction : output;
      function : "IQN";
      max_capacitance : 0.1;
      timing () {
        related_pin : "CLK";
        timing_type : rising_edge;
        timing_sense : non_unate;
        cell_rise (delay_5x5_lt_detffkr_1) {
          values ( \
            "0.190749, 0.220411, 0.290247, 0.414629, 0.621356", \
            "0.226123, 0.256099, 0.325984, 0.45039, 0.657156", \
            "0.2514, 0.28148, 0.351412, 0.475835, 0.682633", \
            "0.286874, 0.316909, 0.38691, 0.511367, 0.718232", \
            "0.338049, 0.368244, 0.438274, 0.562745, 0.769631" \
          );
        }
        rise_transition (delay_5x5_lt_detffkr_1) {
          values ( \
            "0.0346482, 0.0572261, 0.134187, 0.308936, 0.607598", \
            "0.0347021, 0.0572984, 0.1342, 0.308953, 0.607686", \
            "0.0347664, 0.0573224, 0.134246, 0.308974, 0.607678", \
            "0.0348067, 0.0574972, 0.134233, 0.308991, 0.607707", \
            "0.0351314, 0.0577825, 0.134237, 0.308941, 0.60769" \
          );
        }
        cell_fall (delay_5x5_lt_detffkr_1) {
          values ( \
            "0.220696, 0.257649, 0.327175, 0.429465, 0.596349", \
            "0.246427, 0.283648, 0.353103, 0.455355, 0.622215", \
            "0.264465, 0.301783, 0.371219, 0.473461, 0.640288", \
            "0.287847, 0.325551, 0.395093, 0.497304, 0.664112", \
            "0.314613, 0.352364, 0.421955, 0.52416, 0.69098" \
          );
        }
        fall_transition (delay_5x5_lt_detffkr_1) {
          values ( \
            "0.0486291, 0.0696065, 0.118098, 0.241047, 0.465027", \
            "0.048699, 0.0695136, 0.118069, 0.240994, 0.465012", \
            "0.0487096, 0.0697955, 0.117919, 0.241053, 0.465015", \
            "0.0495825, 0.0704269, 0.118226, 0.241049, 0.464978", \
            "0.0495973, 0.0706303, 0.118223, 0.241178, 0.465054" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : falling_edge;
        timing_sense : non_unate;
        cell_rise (delay_5x5_lt_detffkr_1) {
          values ( \
            "0.161397, 0.191474, 0.261731, 0.386413, 0.593495", \
            "0.189552, 0.219901, 0.290189, 0.414832, 0.621921", \
            "0.211387, 0.241944, 0.312238, 0.43691, 0.64399", \
            "0.239598, 0.270715, 0.341258, 0.465922, 0.67299", \
            "0.276844, 0.308149, 0.378779, 0.503459, 0.710572" \
          );
        }
        rise_transition (delay_5x5_lt_detffkr_1) {
          values ( \
            "0.0349889, 0.0575898, 0.134299, 0.309028, 0.607617", \
            "0.035243, 0.0579651, 0.134313, 0.309052, 0.607725", \
            "0.0354477, 0.0579006, 0.134372, 0.309037, 0.6077", \
            "0.0362832, 0.0586167, 0.13461, 0.309066, 0.607695", \
            "0.0365813, 0.0595481, 0.134764, 0.309117, 0.607776" \
          );
        }
        cell_fall (delay_5x5_lt_detffkr_1) {
          values ( \
            "0.238443, 0.275241, 0.34444, 0.446325, 0.612738", \
            "0.272699, 0.309866, 0.37909, 0.480995, 0.64743", \
            "0.296314, 0.333575, 0.402812, 0.504727, 0.671168", \
            "0.327775, 0.365208, 0.434524, 0.536461, 0.702928", \
            "0.369762, 0.40709, 0.476363, 0.578289, 0.744806" \
          );
        }
        fall_transition (delay_5x5_lt_detffkr_1) {
          values ( \
            "0.0488529, 0.0699332, 0.118111, 0.241069, 0.464934", \
            "0.0488929, 0.0699588, 0.118091, 0.241071, 0.464982", \
            "0.0489613, 0.0700251, 0.118041, 0.241071, 0.464987", \
            "0.049192, 0.0702037, 0.118247, 0.24108, 0.464983", \
            "0.0490994, 0.0700445, 0.118067, 0.241016, 0.46496" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (energy_5x5_lt_detffkr_1) {
          values ( \
            "0.0135082, 0.0136201, 0.0137903, 0.0138837, 0.0139321", \
            "0.013569, 0.0136669, 0.0138324, 0.0139245, 0.0139704", \
            "0.0136599, 0.0137073, 0.0139163, 0.0139947, 0.0140378", \
            "0.0138535, 0.0139304, 0.0141048, 0.014204, 0.0142536", \
            "0.0143206, 0.0144346, 0.0146102, 0.0147085, 0.0147551" \
          );
        }
        fall_power (energy_5x5_lt_detffkr_1) {
          values ( \
            "0.0124307, 0.0124127, 0.0125705, 0.0126726, 0.0127194", \
            "0.0124494, 0.0124295, 0.0125791, 0.0126832, 0.0127343", \
            "0.0124856, 0.0124675, 0.0126218, 0.0127228, 0.0127739", \
            "0.0125956, 0.0125621, 0.012708, 0.0128073, 0.0128595", \
            "0.0128683, 0.0128536, 0.0129995, 0.0131005, 0.0131501" \
          );
        }
      }
    }
  }
}
