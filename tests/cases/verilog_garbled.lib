/* ---------------------------------------------------------------
   verilog_garbled.lib  DET flip-flop Liberty cut off inside a table
   --------------------------------------------------------------- */

library (verilog_detff) {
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

  cell (lt_detff_1) {
    area : 25.4016;
    dont_use : true;
    cell_leakage_power : 112.4;
    ff (IQ, IQN) {
      next_state : "D";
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
            