/* ---------------------------------------------------------------
   verilog_detffr.lib  made-up DET flip-flop Liberty with RESET_B, Q and Q_N
   --------------------------------------------------------------- */

library (verilog_detffr) {
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1uA";
  leakage_power_unit : "1pW";
  capacitive_load_unit (1, pf);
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
  operating_conditions (tt_1p20V_25C) {
    process : 1;
    temperature : 25;
    voltage : 1.2;
  }
  default_operating_conditions : tt_1p20V_25C;

  lu_table_template (delay_5x5) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.02, 0.05, 0.1, 0.2, 0.5");
    index_2 ("0.001, 0.005, 0.01, 0.02, 0.05");
  }
  lu_table_template (constraint_2x2) {
    variable_1 : constrained_pin_transition;
    variable_2 : related_pin_transition;
    index_1 ("0.02, 0.2");
    index_2 ("0.03, 0.3");
  }

  cell (lt_detffr_1) {
    area : 25.4016;
    dont_use : true;
    cell_leakage_power : 112.4;
    ff (IQ, IQN) {
      next_state : "(D&RESET_B)";
      clocked_on : "CLK";
      clocked_on_also : "!CLK";
    }
    pin (D) {
      direction : input;
      capacitance : 0.00142;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (constraint_2x2) {
          values ("0.071, 0.064", "0.093, 0.088");
        }
        fall_constraint (constraint_2x2) {
          values ("0.079, 0.069", "0.101, 0.082");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (constraint_2x2) {
          values ("0.182, 0.205", "0.176, 0.199");
        }
        fall_constraint (constraint_2x2) {
          values ("0.188, 0.212", "0.181, 0.207");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : setup_falling;
        rise_constraint (constraint_2x2) {
          values ("0.075, 0.066", "0.097, 0.086");
        }
        fall_constraint (constraint_2x2) {
          values ("0.073, 0.068", "0.095, 0.091");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_falling;
        rise_constraint (constraint_2x2) {
          values ("0.185, 0.209", "0.179, 0.214");
        }
        fall_constraint (constraint_2x2) {
          values ("0.184, 0.208", "0.178, 0.203");
        }
      }
    }
    pin (RESET_B) {
      direction : input;
      capacitance : 0.00148;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (scalar) {
          values ("0.112");
        }
        fall_constraint (scalar) {
          values ("0.127");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (scalar) {
          values ("0.224");
        }
        fall_constraint (scalar) {
          values ("0.219");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : setup_falling;
        rise_constraint (scalar) {
          values ("0.108");
        }
        fall_constraint (scalar) {
          values ("0.104");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_falling;
        rise_constraint (scalar) {
          values ("0.228");
        }
        fall_constraint (scalar) {
          values ("0.231");
        }
      }
    }
    pin (CLK) {
      direction : input;
      clock : true;
      capacitance : 0.00231;
    }
    pin (Q) {
      direction : output;
      function : "IQ";
      max_capacitance : 0.05;
      timing () {
        related_pin : "CLK";
        timing_type : rising_edge;
        timing_sense : non_unate;
        cell_rise (delay_5x5) {
          values ( \
            "0.1512, 0.1803, 0.2161, 0.2874, 0.5018", \
            "0.1596, 0.1889, 0.2247, 0.2961, 0.5103", \
            "0.1718, 0.2011, 0.2370, 0.3083, 0.5226", \
            "0.1925, 0.2219, 0.2577, 0.3290, 0.5434", \
            "0.2407, 0.2702, 0.3061, 0.3773, 0.5918" \
          );
        }
        rise_transition (delay_5x5) {
          values ( \
            "0.0182, 0.0541, 0.0993, 0.1898, 0.4612", \
            "0.0185, 0.0543, 0.0994, 0.1899, 0.4613", \
            "0.0191, 0.0546, 0.0996, 0.1900, 0.4614", \
            "0.0203, 0.0552, 0.1001, 0.1903, 0.4616", \
            "0.0236, 0.0571, 0.1013, 0.1911, 0.4620" \
          );
        }
        cell_fall (delay_5x5) {
          values ( \
            "0.1384, 0.1621, 0.1912, 0.2491, 0.4229", \
            "0.1467, 0.1705, 0.1996, 0.2575, 0.4313", \
            "0.1589, 0.1827, 0.2118, 0.2697, 0.4436", \
            "0.1793, 0.2031, 0.2322, 0.2901, 0.4640", \
            "0.2262, 0.2501, 0.2792, 0.3371, 0.5110" \
          );
        }
        fall_transition (delay_5x5) {
          values ( \
            "0.0151, 0.0432, 0.0787, 0.1497, 0.3627", \
            "0.0153, 0.0433, 0.0788, 0.1498, 0.3628", \
            "0.0158, 0.0436, 0.0790, 0.1499, 0.3629", \
            "0.0167, 0.0441, 0.0793, 0.1501, 0.3630", \
            "0.0193, 0.0457, 0.0802, 0.1507, 0.3634" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : falling_edge;
        timing_sense : non_unate;
        cell_rise (delay_5x5) {
          values ( \
            "0.1437, 0.1729, 0.2088, 0.2801, 0.4944", \
            "0.1532, 0.1824, 0.2183, 0.2896, 0.5040", \
            "0.1668, 0.1960, 0.2319, 0.3032, 0.5176", \
            "0.1889, 0.2182, 0.2541, 0.3254, 0.5398", \
            "0.2394, 0.2688, 0.3047, 0.3760, 0.5904" \
          );
        }
        rise_transition (delay_5x5) {
          values ( \
            "0.0181, 0.0540, 0.0992, 0.1897, 0.4611", \
            "0.0184, 0.0542, 0.0993, 0.1898, 0.4612", \
            "0.0190, 0.0545, 0.0995, 0.1899, 0.4613", \
            "0.0202, 0.0551, 0.1000, 0.1902, 0.4615", \
            "0.0235, 0.0570, 0.1012, 0.1910, 0.4619" \
          );
        }
        cell_fall (delay_5x5) {
          values ( \
            "0.1456, 0.1694, 0.1985, 0.2564, 0.4302", \
            "0.1541, 0.1779, 0.2070, 0.2649, 0.4387", \
            "0.1662, 0.1900, 0.2191, 0.2770, 0.4509", \
            "0.1866, 0.2104, 0.2395, 0.2974, 0.4713", \
            "0.2336, 0.2574, 0.2865, 0.3444, 0.5183" \
          );
        }
        fall_transition (delay_5x5) {
          values ( \
            "0.0150, 0.0431, 0.0786, 0.1496, 0.3626", \
            "0.0152, 0.0432, 0.0787, 0.1497, 0.3627", \
            "0.0157, 0.0435, 0.0789, 0.1498, 0.3628", \
            "0.0166, 0.0440, 0.0792, 0.1500, 0.3629", \
            "0.0192, 0.0456, 0.0801, 0.1506, 0.3633" \
          );
        }
      }
    }
    pin (Q_N) {
      direction : output;
      function : "IQN";
      max_capacitance : 0.05;
      timing () {
        related_pin : "CLK";
        timing_type : rising_edge;
        timing_sense : non_unate;
        cell_rise (delay_5x5) {
          values ( \
            "0.1512, 0.1803, 0.2161, 0.2874, 0.5018", \
            "0.1596, 0.2034, 0.2247, 0.2961, 0.5103", \
            "0.1718, 0.2011, 0.2370, 0.3083, 0.5226", \
            "0.1925, 0.2219, 0.2577, 0.3290, 0.5434", \
            "0.2407, 0.2702, 0.3061, 0.3773, 0.5918" \
          );
        }
        rise_transition (delay_5x5) {
          values ( \
            "0.0182, 0.0541, 0.0993, 0.1898, 0.4612", \
            "0.0185, 0.0543, 0.0994, 0.1899, 0.4613", \
            "0.0191, 0.0546, 0.0996, 0.1900, 0.4614", \
            "0.0203, 0.0552, 0.1001, 0.1903, 0.4616", \
            "0.0236, 0.0571, 0.1013, 0.1911, 0.4620" \
          );
        }
        cell_fall (delay_5x5) {
          values ( \
            "0.1384, 0.1621, 0.1912, 0.2491, 0.4229", \
            "0.1467, 0.1917, 0.1996, 0.2575, 0.4313", \
            "0.1589, 0.1827, 0.2118, 0.2697, 0.4436", \
            "0.1793, 0.2031, 0.2322, 0.2901, 0.4640", \
            "0.2262, 0.2501, 0.2792, 0.3371, 0.5110" \
          );
        }
        fall_transition (delay_5x5) {
          values ( \
            "0.0151, 0.0432, 0.0787, 0.1497, 0.3627", \
            "0.0153, 0.0433, 0.0788, 0.1498, 0.3628", \
            "0.0158, 0.0436, 0.0790, 0.1499, 0.3629", \
            "0.0167, 0.0441, 0.0793, 0.1501, 0.3630", \
            "0.0193, 0.0457, 0.0802, 0.1507, 0.3634" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : falling_edge;
        timing_sense : non_unate;
        cell_rise (delay_5x5) {
          values ( \
            "0.1437, 0.1729, 0.2088, 0.2801, 0.4944", \
            "0.1532, 0.1968, 0.2183, 0.2896, 0.5040", \
            "0.1668, 0.1960, 0.2319, 0.3032, 0.5176", \
            "0.2034, 0.2182, 0.2541, 0.3254, 0.5398", \
            "0.2394, 0.2688, 0.3047, 0.3760, 0.5904" \
          );
        }
        rise_transition (delay_5x5) {
          values ( \
            "0.0181, 0.0540, 0.0992, 0.1897, 0.4611", \
            "0.0184, 0.0542, 0.0993, 0.1898, 0.4612", \
            "0.0190, 0.0545, 0.0995, 0.1899, 0.4613", \
            "0.0202, 0.0551, 0.1000, 0.1902, 0.4615", \
            "0.0235, 0.0570, 0.1012, 0.1910, 0.4619" \
          );
        }
        cell_fall (delay_5x5) {
          values ( \
            "0.1456, 0.1694, 0.1985, 0.2564, 0.4302", \
            "0.1541, 0.1902, 0.2070, 0.2649, 0.4387", \
            "0.1662, 0.1900, 0.2191, 0.2770, 0.4509", \
            "0.1866, 0.2104, 0.2395, 0.2974, 0.4713", \
            "0.2336, 0.2574, 0.2865, 0.3444, 0.5183" \
          );
        }
        fall_transition (delay_5x5) {
          values ( \
            "0.0150, 0.0431, 0.0786, 0.1496, 0.3626", \
            "0.0152, 0.0432, 0.0787, 0.1497, 0.3627", \
            "0.0157, 0.0435, 0.0789, 0.1498, 0.3628", \
            "0.0166, 0.0440, 0.0792, 0.1500, 0.3629", \
            "0.0192, 0.0456, 0.0801, 0.1506, 0.3633" \
          );
        }
      }
    }
  }
}
