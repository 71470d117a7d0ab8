/* Base case without the fall_constraint table of hold_falling. */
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
            "0.432393, 0.576401", \
            "0.432393, 0.474381" \
          );
        }
        fall_constraint (constraint_2x2) {
          values ( \
            "0.839487, 0.835202", \
            "0.71604, 0.744133" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : setup_falling;
        rise_constraint (constraint_2x2) {
          values ( \
            "0.0957813, 0.243672", \
            "0.295188, 0.4255" \
          );
        }
        fall_constraint (constraint_2x2) {
          values ( \
            "0.125359, 0.0662031", \
            "0.347312, 0.243063" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_falling;
        rise_constraint (constraint_2x2) {
          values ( \
            "0.4157, 0.563743", \
            "0.4157, 0.563743" \
          );
        }
      }
    }
    pin (Q) {
      direction : output;
      function : "IQ";
      max_capacitance : 0.012;
      timing () {
        related_pin : "CLK";
        timing_type : rising_edge;
        timing_sense : non_unate;
        cell_rise (delay_5x5) {
          values ( \
            "0.110703, 0.14029, 0.198983, 0.286625, 0.432393", \
            "0.135563, 0.163473, 0.218859, 0.301543, 0.439016", \
            "0.152147, 0.179842, 0.234579, 0.316293, 0.452146", \
            "0.171984, 0.198533, 0.251912, 0.332715, 0.466875", \
            "0.188375, 0.214622, 0.265628, 0.342603, 0.472523" \
          );
        }
        rise_transition (delay_5x5) {
          values ( \
            "0.0802146, 0.119733, 0.199145, 0.318497, 0.517542", \
            "0.0763999, 0.113915, 0.189246, 0.302485, 0.491323", \
            "0.0758878, 0.112971, 0.187434, 0.299304, 0.486087", \
            "0.0740676, 0.110057, 0.184129, 0.295574, 0.48075", \
            "0.0760473, 0.108936, 0.177983, 0.285605, 0.469399" \
          );
        }
        cell_fall (delay_5x5) {
          values ( \
            "0.109991, 0.124727, 0.151922, 0.190955, 0.254871", \
            "0.13968, 0.154813, 0.182882, 0.223326, 0.289773", \
            "0.164496, 0.179658, 0.207973, 0.248881, 0.316156", \
            "0.203359, 0.218454, 0.246619, 0.287277, 0.354804", \
            "0.255033, 0.270503, 0.299286, 0.340765, 0.408748" \
          );
        }
        fall_transition (delay_5x5) {
          values ( \
            "0.0427041, 0.0586784, 0.0908723, 0.140348, 0.224432", \
            "0.0435938, 0.0601822, 0.0935819, 0.144957, 0.232141", \
            "0.0431838, 0.0601611, 0.0941378, 0.146169, 0.234305", \
            "0.0434434, 0.0599901, 0.0935379, 0.145764, 0.234511", \
            "0.0447812, 0.0615409, 0.0954849, 0.147571, 0.235295" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : falling_edge;
        timing_sense : non_unate;
        cell_rise (delay_5x5) {
          values ( \
            "0.136031, 0.162134, 0.213351, 0.289436, 0.4157", \
            "0.167759, 0.19492, 0.248302, 0.327672, 0.45938", \
            "0.190285, 0.217678, 0.271569, 0.351679, 0.484576", \
            "0.222968, 0.250639, 0.304889, 0.385423, 0.518759", \
            "0.265121, 0.293168, 0.348342, 0.429952, 0.563743" \
          );
        }
        rise_transition (delay_5x5) {
          values ( \
            "0.0725661, 0.106594, 0.175493, 0.279475, 0.453082", \
            "0.0753627, 0.110842, 0.182595, 0.290832, 0.471506", \
            "0.0761154, 0.111872, 0.18412, 0.293148, 0.475178", \
            "0.0769932, 0.112765, 0.185146, 0.294151, 0.47625", \
            "0.0783261, 0.114868, 0.187975, 0.296409, 0.47655" \
          );
        }
        cell_fall (delay_5x5) {
          values ( \
            "0.0798374, 0.0947764, 0.123542, 0.165835, 0.235495", \
            "0.108504, 0.123249, 0.151573, 0.193158, 0.261914", \
            "0.126755, 0.141716, 0.170507, 0.212379, 0.281503", \
            "0.148264, 0.163194, 0.191044, 0.232003, 0.30131", \
            "0.164169, 0.180471, 0.208825, 0.248265, 0.313388" \
          );
        }
        fall_transition (delay_5x5) {
          values ( \
            "0.0418468, 0.0598471, 0.0963343, 0.151865, 0.245411", \
            "0.0414087, 0.0589596, 0.0946726, 0.149189, 0.240988", \
            "0.0421446, 0.0597949, 0.0955925, 0.150157, 0.242", \
            "0.043897, 0.0596041, 0.0935523, 0.148293, 0.241482", \
            "0.0503014, 0.0643823, 0.0940124, 0.142718, 0.230419" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (energy_5x5) {
          values ( \
            "0.00282275, 0.00283799, 0.00285574, 0.00286684, 0.0028517", \
            "0.00278138, 0.00279616, 0.00281387, 0.00282721, 0.00282733", \
            "0.00276288, 0.00277633, 0.00279365, 0.00280832, 0.00281634", \
            "0.00276415, 0.00277565, 0.00279161, 0.00280653, 0.00281994", \
            "0.00280226, 0.00280965, 0.00282153, 0.00283457, 0.00284872" \
          );
        }
        fall_power (energy_5x5) {
          values ( \
            "0.00254409, 0.00254508, 0.00254637, 0.00254802, 0.00254871", \
            "0.00249598, 0.00249853, 0.00250114, 0.00250305, 0.00250484", \
            "0.00248952, 0.00249264, 0.00249562, 0.00249783, 0.00249988", \
            "0.00250279, 0.00250618, 0.00250925, 0.00251168, 0.00251377", \
            "0.00255002, 0.00255116, 0.00255255, 0.00255387, 0.00255548" \
          );
        }
      }
    }
  }
}
