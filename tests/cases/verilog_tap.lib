/* ---------------------------------------------------------------
   verilog_tap.lib  made-up Liberty of a tap cell with no pin
   --------------------------------------------------------------- */

library (verilog_tap) {
  delay_model : table_lookup;
  time_unit : "1ns";
  capacitive_load_unit (1, pf);

  cell (lt_tap_test) {
    area : 3.6288;
    dont_touch : true;
    dont_use : true;
    cell_leakage_power : 0;
  }
}
