/* ---------------------------------------------------------------
   verilog_tables.lib  made-up tables for the table reader
   --------------------------------------------------------------- */

library (verilog_tables) {
  delay_model : table_lookup;
  time_unit : "1ns";
  capacitive_load_unit (1, pf);

  lu_table_template (delay_2x2) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.02, 0.2");
    index_2 ("0.001, 0.01");
  }
  lu_table_template (delay_swapped) {
    variable_1 : total_output_net_capacitance;
    variable_2 : input_net_transition;
    index_1 ("0.001, 0.01");
    index_2 ("0.02, 0.2");
  }
  lu_table_template (constraint_2x2) {
    variable_1 : constrained_pin_transition;
    variable_2 : related_pin_transition;
    index_1 ("0.02, 0.2");
    index_2 ("0.03, 0.3");
  }
  lu_table_template (constraint_1x2) {
    variable_1 : constrained_pin_transition;
    variable_2 : related_pin_transition;
    index_1 ("0.02");
    index_2 ("0.03, 0.3");
  }

  cell (lt_tables) {
    pin (Z) {
      direction : output;

      /* plain 2 x 2 */
      timing () {
        related_pin : "A";
        cell_rise (delay_2x2) {
          values ("0.11, 0.12", "0.21, 0.22");
        }
      }

      /* own index overrides the template's */
      timing () {
        related_pin : "B";
        cell_rise (delay_2x2) {
          index_1 ("0.01, 0.04, 0.16");
          values ("0.11, 0.12", "0.21, 0.22", "0.31, 0.32");
        }
      }

      /* axes in the wrong order */
      timing () {
        related_pin : "C";
        cell_rise (delay_swapped) {
          values ("0.11, 0.12", "0.21, 0.22");
        }
      }

      /* one data slew, one short of the point */
      timing () {
        related_pin : "D";
        rise_constraint (constraint_1x2) {
          values ("0.05, 0.06");
        }
      }

      /* a word that is not a number */
      timing () {
        related_pin : "E";
        cell_rise (delay_2x2) {
          values ("0.11, 0.12", "0.21, ten");
        }
      }

      /* rise constraint larger at the point */
      timing () {
        related_pin : "F";
        rise_constraint (constraint_2x2) {
          values ("0.30, 0.10", "0.10, 0.09");
        }
        fall_constraint (constraint_2x2) {
          values ("0.01, 0.20", "0.20, 0.07");
        }
      }

      /* fall constraint larger at the point */
      timing () {
        related_pin : "G";
        rise_constraint (constraint_2x2) {
          values ("0.01, 0.20", "0.20, 0.07");
        }
        fall_constraint (constraint_2x2) {
          values ("0.30, 0.10", "0.10, 0.09");
        }
      }

      /* negative hold, larger of two negatives */
      timing () {
        related_pin : "H";
        rise_constraint (constraint_2x2) {
          values ("-0.01, -0.02", "-0.03, -0.05");
        }
        fall_constraint (constraint_2x2) {
          values ("-0.01, -0.02", "-0.03, -0.04");
        }
      }

      /* template that does not exist */
      timing () {
        related_pin : "J";
        cell_rise (delay_9x9) {
          values ("0.11, 0.12", "0.21, 0.22");
        }
      }
    }
  }
}
