/* resetcheck_detffr_below.lib  lt_detffr_1 at tt_1p20V_25C, setup_rising rise_constraint 0.165 ns at RESET_B 0.6408 ns and CLK 0.0186 ns, below the schematic's boundary of 0.174 ns */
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
        rise_constraint (constraint_2x2) {
          values ( \
            "0.1699, 0.1699", \
            "0.1650, 0.1699" \
          );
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
}
