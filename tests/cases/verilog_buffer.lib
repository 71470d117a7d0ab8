/* ---------------------------------------------------------------
   verilog_buffer.lib  made-up Liberty of a non-inverting buffer
   --------------------------------------------------------------- */

library (verilog_buffer) {
  delay_model : table_lookup;
  time_unit : "1ns";
  capacitive_load_unit (1, pf);

  lu_table_template (delay_2x3) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.02, 0.2");
    index_2 ("0.002, 0.025, 0.1");
  }

  cell (lt_buffer_test) {
    area : 7.2576;
    dont_use : true;
    pin (A) {
      direction : input;
      capacitance : 0.0026;
    }
    pin (X) {
      direction : output;
      function : "A";
      timing () {
        related_pin : "A";
        timing_type : combinational;
        timing_sense : positive_unate;
        cell_rise (delay_2x3) {
          values ("0.041, 0.063, 0.151", "0.082, 0.107, 0.194");
        }
        cell_fall (delay_2x3) {
          values ("0.047, 0.064, 0.142", "0.086, 0.113, 0.199");
        }
      }
    }
  }
}
