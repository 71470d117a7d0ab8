/* resetcheck_tt.lib  RESET_B scalars and Q delays of both reset cells at tt_1p20V_25C */
library (resetcheck_case) {
  time_unit : "1ns";
  nom_voltage : 1.2;
  lu_table_template (constraint_2x2) {
    variable_1 : constrained_pin_transition;
    variable_2 : related_pin_transition;
    index_1 ("0.0186, 0.6408");
    index_2 ("0.0186, 0.6408");
  }
  lu_table_template (delay_2x2) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.6408");
    index_2 ("0.001, 0.012");
  }
  cell (lt_detffr_1) {
    pin (RESET_B) {
      direction : input;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (scalar) {
          values ("0.1699");
        }
        fall_constraint (scalar) {
          values ("0.4566");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (scalar) {
          values ("0.6337");
        }
        fall_constraint (scalar) {
          values ("0.9714");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : setup_falling;
        rise_constraint (scalar) {
          values ("0.4044");
        }
        fall_constraint (scalar) {
          values ("0.1959");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_falling;
        rise_constraint (scalar) {
          values ("0.6134");
        }
        fall_constraint (scalar) {
          values ("1.0635");
        }
      }
    }
    pin (Q) {
      direction : output;
      timing () {
        related_pin : "CLK";
        timing_type : rising_edge;
        cell_rise (delay_2x2) {
          values ( \
            "0.1547, 0.4792", \
            "0.2301, 0.5174" \
          );
        }
        cell_fall (delay_2x2) {
          values ( \
            "0.1258, 0.2701", \
            "0.2819, 0.4339" \
          );
        }
        rise_transition (delay_2x2) {
          values ( \
            "0.1771, 0.6123", \
            "0.1606, 0.5559" \
          );
        }
        fall_transition (delay_2x2) {
          values ( \
            "0.0785, 0.2660", \
            "0.0830, 0.2772" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : falling_edge;
        cell_rise (delay_2x2) {
          values ( \
            "0.1730, 0.4537", \
            "0.3156, 0.6134" \
          );
        }
        cell_fall (delay_2x2) {
          values ( \
            "0.0956, 0.2472", \
            "0.1811, 0.3251" \
          );
        }
        rise_transition (delay_2x2) {
          values ( \
            "0.1575, 0.5345", \
            "0.1681, 0.5608" \
          );
        }
        fall_transition (delay_2x2) {
          values ( \
            "0.0804, 0.2824", \
            "0.0836, 0.2698" \
          );
        }
      }
    }
  }
  cell (lt_detffkr_1) {
    pin (RESET_B) {
      direction : input;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (scalar) {
          values ("0.1604");
        }
        fall_constraint (scalar) {
          values ("0.5159");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (scalar) {
          values ("0.5469");
        }
        fall_constraint (scalar) {
          values ("0.4078");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : setup_falling;
        rise_constraint (scalar) {
          values ("0.4836");
        }
        fall_constraint (scalar) {
          values ("0.2251");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_falling;
        rise_constraint (scalar) {
          values ("0.4078");
        }
        fall_constraint (scalar) {
          values ("0.5006");
        }
      }
    }
    pin (Q) {
      direction : output;
      timing () {
        related_pin : "CLK";
        timing_type : rising_edge;
        cell_rise (delay_2x2) {
          index_2 ("0.001, 0.1");
          values ( \
            "0.3744, 0.7921", \
            "0.5345, 0.9524" \
          );
        }
        cell_fall (delay_2x2) {
          index_2 ("0.001, 0.1");
          values ( \
            "0.3683, 0.7096", \
            "0.5523, 0.8944" \
          );
        }
        rise_transition (delay_2x2) {
          index_2 ("0.001, 0.1");
          values ( \
            "0.0288, 0.6100", \
            "0.0289, 0.6100" \
          );
        }
        fall_transition (delay_2x2) {
          index_2 ("0.001, 0.1");
          values ( \
            "0.0251, 0.4647", \
            "0.0251, 0.4647" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : falling_edge;
        cell_rise (delay_2x2) {
          index_2 ("0.001, 0.1");
          values ( \
            "0.4284, 0.8450", \
            "0.5999, 1.0176" \
          );
        }
        cell_fall (delay_2x2) {
          index_2 ("0.001, 0.1");
          values ( \
            "0.3054, 0.6475", \
            "0.4758, 0.8182" \
          );
        }
        rise_transition (delay_2x2) {
          index_2 ("0.001, 0.1");
          values ( \
            "0.0287, 0.6100", \
            "0.0289, 0.6101" \
          );
        }
        fall_transition (delay_2x2) {
          index_2 ("0.001, 0.1");
          values ( \
            "0.0249, 0.4647", \
            "0.0251, 0.4648" \
          );
        }
      }
    }
  }
}
