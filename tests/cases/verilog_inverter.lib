/* ---------------------------------------------------------------
   verilog_inverter.lib  made-up Liberty of a combinational cell
   --------------------------------------------------------------- */

library (verilog_inverter) {
  delay_model : table_lookup;
  time_unit : "1ns";
  capacitive_load_unit (1, pf);

  lu_table_template (delay_2x3) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.02, 0.2");
    index_2 ("0.001, 0.01, 0.05");
  }

  cell (lt_inverter_test) {
    area : 3.6288;
    dont_use : true;
    pin (A) {
      direction : input;
      capacitance : 0.0061;
    }
    pin (Y) {
      direction : output;
      function : "!A";
      timing () {
        related_pin : "A";
        timing_type : combinational;
        timing_sense : negative_unate;
        cell_rise (delay_2x3) {
          values ("0.021, 0.043, 0.131", "0.052, 0.077, 0.164");
        }
        cell_fall (delay_2x3) {
          values ("0.017, 0.034, 0.102", "0.046, 0.063, 0.129");
        }
      }
    }
  }
}
