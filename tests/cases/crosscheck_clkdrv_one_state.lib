/* Buffer case with the leakage_power group of state A left out. */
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
  lu_table_template (delay_5x5_lt_clkdrv_4) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408");
    index_2 ("0.002, 0.008, 0.025, 0.05, 0.1");
  }
  power_lut_template (energy_5x5_lt_clkdrv_4) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408");
    index_2 ("0.002, 0.008, 0.025, 0.05, 0.1");
  }
  cell (lt_clkdrv_4) {
    area : 9.072;
    dont_use : true;
    cell_leakage_power : 169.032;
    leakage_power () {
      when : "!A";
      value : 192.938;
    }
    pin (A) {
      direction : input;
      capacitance : 0.00296881;
      rise_capacitance : 0.00296881;
      fall_capacitance : 0.00296317;
      max_transition : 0.6408;
    }
    pin (X) {
      direction : output;
      function : "A";
      max_capacitance : 0.1;
      timing () {
        related_pin : "A";
        timing_type : combinational;
        timing_sense : positive_unate;
        cell_rise (delay_5x5_lt_clkdrv_4) {
          values ( \
            "0.0569906, 0.0678561, 0.0913465, 0.123127, 0.18574", \
            "0.0915184, 0.102274, 0.125651, 0.157477, 0.220187", \
            "0.120298, 0.132295, 0.156167, 0.187855, 0.250477", \
            "0.16208, 0.176589, 0.202567, 0.234538, 0.296971", \
            "0.220679, 0.238822, 0.269397, 0.302492, 0.364604" \
          );
        }
        rise_transition (delay_5x5_lt_clkdrv_4) {
          values ( \
            "0.0171164, 0.0265763, 0.0551672, 0.0995199, 0.189645", \
            "0.0177745, 0.0270167, 0.0553227, 0.099533, 0.18964", \
            "0.0223752, 0.0303821, 0.0566417, 0.0999087, 0.189672", \
            "0.0303432, 0.03837, 0.0616678, 0.102481, 0.190551", \
            "0.0425095, 0.0514472, 0.072322, 0.108748, 0.193403" \
          );
        }
        cell_fall (delay_5x5_lt_clkdrv_4) {
          values ( \
            "0.0576002, 0.0689174, 0.0930733, 0.125076, 0.187549", \
            "0.0902689, 0.101432, 0.1256, 0.157704, 0.220321", \
            "0.115397, 0.127551, 0.152405, 0.18453, 0.247088", \
            "0.149575, 0.163573, 0.189912, 0.222561, 0.285422", \
            "0.192164, 0.20923, 0.238848, 0.27234, 0.334942" \
          );
        }
        fall_transition (delay_5x5_lt_clkdrv_4) {
          values ( \
            "0.0165686, 0.0260176, 0.0530752, 0.0941403, 0.177699", \
            "0.0171417, 0.0265066, 0.0532372, 0.0941617, 0.177698", \
            "0.0213314, 0.0296804, 0.0549271, 0.0948201, 0.177774", \
            "0.0283074, 0.0363491, 0.0595259, 0.0978594, 0.179259", \
            "0.0398286, 0.0479557, 0.0684228, 0.103463, 0.18243" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_5x5_lt_clkdrv_4) {
          values ( \
            "0.00681753, 0.00714469, 0.00754026, 0.00770481, 0.00778982", \
            "0.00651739, 0.0067153, 0.00703924, 0.00725094, 0.0074142", \
            "0.00660333, 0.006701, 0.00696025, 0.00716824, 0.00735537", \
            "0.00697916, 0.00695367, 0.00710996, 0.00728231, 0.00747291", \
            "0.00802885, 0.00776573, 0.00775762, 0.00786349, 0.008026" \
          );
        }
        fall_power (energy_5x5_lt_clkdrv_4) {
          values ( \
            "0.0104151, 0.0108459, 0.011307, 0.011489, 0.0115902", \
            "0.0101479, 0.0104202, 0.010841, 0.0110978, 0.0112848", \
            "0.0102095, 0.0103761, 0.0107362, 0.0110039, 0.0112311", \
            "0.0105581, 0.0105933, 0.0108423, 0.0110872, 0.0113361", \
            "0.0115705, 0.011375, 0.0114534, 0.0116321, 0.0118652" \
          );
        }
      }
    }
  }
}
