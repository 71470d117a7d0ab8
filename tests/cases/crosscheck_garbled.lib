/* Base case cut off inside pin D, so its groups never close. */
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
  cell (lt_detff_1) {
    area : 25.4016;
    dont_use : true;
    cell_leakage_power : 63.2258;
    leakage_power () {
      when : "!CLK&!D&!Q";
      value : 40.3404;
    }
    leakage_power () {
      when : "!CLK&!D&Q";
      value : 40.3432;
    }
    leakage_power () {
      when : "!CLK&D&!Q";
      value : 64.9366;
    }
    leakage_power () {
      when : "!CLK&D&Q";
      value : 64.9365;
    }
    leakage_power () {
      when : "CLK&!D&!Q";
      value : 61.4105;
    }
    leakage_power () {
      when : "CLK&!D&Q";
      value : 61.4093;
    }
    leakage_power () {
      when : "CLK&D&!Q";
      value : 86.2149;
    }
    leakage_power () {
      when : "CLK&D&Q";
      value : 86.215;
    }
    ff (IQ, IQN) {
      next_state : "D";
      clocked_on : "CLK";
      clocked_on_also : "!CLK";
    }
    pin (CLK) {
      direction : input;
      clock : true;
      capacitance : 0.00403334;
      rise_capacitance : 0.00397886;
      fall_capacitance : 0.00403334;
      max_transition : 0.6408;
      internal_power () {
        rise_power (energy_5) {
          values ( \
            "-0.000349517, -0.000597279, -0.000589894, -0.000468558, -0.000112623" \
          );
        }
        fall_power (energy_5) {
          values ( \
            "0.00520511, 0.00515561, 0.00518833, 0.00530656, 0.00563559" \
          );
        }
      }
    }
    pin (D) {
      direction : input;
      capacitance : 0.00177345;
      rise_capacitance : 0.00177345;
      fall_capacitance : 0.00173441;
      max_transition : 0.6408;
      internal_power () {
        rise_power (energy_5) {
          values ( \
            "0.00241981, 0.00234889, 0.0023305, 0.00233599, 0.0024339" \
          );
        }
        fall_power (energy_5) {
          values ( \
            "0.00545784, 0.00540703, 0.00539684, 0.00541447, 0.00553662" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (constraint_2x2) {
          values ( \
            "0.0957813, 0.0267656", \
            "0.347312, 0.217" \
          );
        }
        fall_constraint (constraint_2x2) {
          values ( \
            "0.135219, 0.302828", \
            "0.32125, 0.451563" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (constraint_2x2) {
          values ( \
