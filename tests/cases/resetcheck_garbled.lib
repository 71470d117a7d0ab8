/* resetcheck_garbled.lib  lt_detffr_1 cut off inside a RESET_B constraint */
library (resetcheck_case) {
  time_unit : "1ns";
  nom_voltage : 1.2;
  cell (lt_detffr_1) {
    pin (RESET_B) {
      direction : input;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (scalar) {
          values ("0.1699"
