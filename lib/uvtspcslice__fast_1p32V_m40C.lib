/* uvtspcslice, ff (mos_ff, 1.32 V, -40 C): characterized with ngspice on Magic-extracted layouts
   by uvtspcslice.characterize (generated; do not edit). */
library (uvtspcslice_fast_1p32V_m40C) {
  delay_model : table_lookup;
  capacitive_load_unit (1,pf);
  current_unit : "1uA";
  leakage_power_unit : "1pW";
  pulling_resistance_unit : "1kohm";
  time_unit : "1ns";
  voltage_unit : "1V";
  default_fanout_load : 1;
  default_inout_pin_cap : 0.002;
  default_input_pin_cap : 0.002;
  default_output_pin_cap : 0;
  default_max_transition : 1;
  input_threshold_pct_fall : 50;
  input_threshold_pct_rise : 50;
  output_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  slew_derate_from_library : 1;
  slew_lower_threshold_pct_fall : 20;
  slew_lower_threshold_pct_rise : 20;
  slew_upper_threshold_pct_fall : 80;
  slew_upper_threshold_pct_rise : 80;
  nom_process : 1;
  nom_temperature : -40;
  nom_voltage : 1.32;
  operating_conditions (uvtspcslice_fast_1p32V_m40C) {
    process : 1;
    temperature : -40;
    voltage : 1.32;
  }
  default_operating_conditions : uvtspcslice_fast_1p32V_m40C;
  lu_table_template (DELAY_5x5) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.01, 0.04, 0.15, 0.4, 1");
    index_2 ("0.001, 0.004, 0.012, 0.035, 0.1");
  }
  power_lut_template (POWER_5x5) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.01, 0.04, 0.15, 0.4, 1");
    index_2 ("0.001, 0.004, 0.012, 0.035, 0.1");
  }
  power_lut_template (PASSIVE_5) {
    variable_1 : input_transition_time;
    index_1 ("0.01, 0.04, 0.15, 0.4, 1");
  }
  lu_table_template (CONSTRAINT_3x3) {
    variable_1 : constrained_pin_transition;
    variable_2 : related_pin_transition;
    index_1 ("0.01, 0.1, 1");
    index_2 ("0.01, 0.1, 1");
  }
  cell (uts_tap) {
    area : 3.6288;
    cell_leakage_power : 0;
    dont_use : true;
  }
  cell (uts_tiehi) {
    area : 5.4432;
    cell_leakage_power : 19.92;
    pin (HI) {
      direction : "output";
      function : "1";
    }
  }
  cell (uts_tielo) {
    area : 5.4432;
    cell_leakage_power : 46.882;
    pin (LO) {
      direction : "output";
      function : "0";
    }
  }
  cell (uts_fill1) {
    area : 1.8144;
    cell_leakage_power : 0;
    dont_use : true;
  }
  cell (uts_fill2) {
    area : 3.6288;
    cell_leakage_power : 0;
    dont_use : true;
  }
  cell (uts_fill4) {
    area : 7.2576;
    cell_leakage_power : 0;
    dont_use : true;
  }
  cell (uts_fill8) {
    area : 14.515;
    cell_leakage_power : 0;
    dont_use : true;
  }
  cell (uts_or2_conv_x1) {
    area : 14.515;
    cell_footprint : "uts_or2_conv";
    cell_leakage_power : 119;
    leakage_power () {
      value : 196.1;
      when : "!CLK&!A&!B&!X";
    }
    leakage_power () {
      value : 172.34;
      when : "!CLK&!A&B&X";
    }
    leakage_power () {
      value : 172.34;
      when : "!CLK&A&!B&X";
    }
    leakage_power () {
      value : 174.67;
      when : "!CLK&A&B&X";
    }
    leakage_power () {
      value : 23.934;
      when : "CLK&!A&!B&!X";
    }
    leakage_power () {
      value : 70.886;
      when : "CLK&!A&B&X";
    }
    leakage_power () {
      value : 70.886;
      when : "CLK&A&!B&X";
    }
    leakage_power () {
      value : 70.886;
      when : "CLK&A&B&X";
    }
    ff (IQ,IQN) {
      clocked_on : "CLK";
      next_state : "(A|B)";
    }
    pin (CLK) {
      direction : "input";
      clock : true;
      capacitance : 0.0068627;
      rise_capacitance : 0.0070397;
      fall_capacitance : 0.0066857;
      max_transition : 1;
      internal_power () {
        when : "!A&!B";
        rise_power (PASSIVE_5) {
          index_1 ("0.01, 0.04, 0.15, 0.4, 1");
          values ("-0.0016884, -0.00188, -0.002091, -0.0021919, -0.0022476");
        }
        fall_power (PASSIVE_5) {
          index_1 ("0.01, 0.04, 0.15, 0.4, 1");
          values ("0.0019916, 0.0019883, 0.0021027, 0.0021631, 0.0022131");
        }
      }
      internal_power () {
        when : "!(!A&!B)";
        rise_power (PASSIVE_5) {
          index_1 ("0.01, 0.04, 0.15, 0.4, 1");
          values ("0.0077606, 0.0069136, 0.0065504, 0.0081462, 0.012659");
        }
        fall_power (PASSIVE_5) {
          index_1 ("0.01, 0.04, 0.15, 0.4, 1");
          values ("0.013966, 0.013492, 0.013535, 0.014759, 0.018821");
        }
      }
    }
    pin (A) {
      direction : "input";
      nextstate_type : "data";
      capacitance : 0.0014572;
      rise_capacitance : 0.0013974;
      fall_capacitance : 0.001517;
      max_transition : 1;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (CONSTRAINT_3x3) {
          index_1 ("0.01, 0.1, 1");
          index_2 ("0.01, 0.1, 1");
          values ( \
            "-0.0058594, -0.023438, 0.036328", \
            "0.043359, 0.0082031, 0.039844", \
            "0.62344, 0.48281, 0.39141" \
          );
        }
        fall_constraint (CONSTRAINT_3x3) {
          index_1 ("0.01, 0.1, 1");
          index_2 ("0.01, 0.1, 1");
          values ( \
            "-0.023438, -0.033984, -0.097266", \
            "-0.048047, -0.062109, -0.10781", \
            "-0.0058594, -0.0023437, -0.083203" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        fall_constraint (CONSTRAINT_3x3) {
          index_1 ("0.01, 0.1, 1");
          index_2 ("0.01, 0.1, 1");
          values ( \
            "0.040625, 0.0625, 0.17188", \
            "0.090625, 0.10625, 0.18438", \
            "0.675, 0.59688, 0.49375" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_falling;
        rise_constraint (CONSTRAINT_3x3) {
          index_1 ("0.01, 0.1, 1");
          index_2 ("0.01, 0.1, 1");
          values ( \
            "-0.024219, -0.039844, -0.078906", \
            "-0.047656, -0.055469, -0.086719", \
            "-0.020312, 0.0070313, -0.071094" \
          );
        }
      }
    }
    pin (B) {
      direction : "input";
      nextstate_type : "data";
      capacitance : 0.0014409;
      rise_capacitance : 0.0013766;
      fall_capacitance : 0.0015051;
      max_transition : 1;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (CONSTRAINT_3x3) {
          index_1 ("0.01, 0.1, 1");
          index_2 ("0.01, 0.1, 1");
          values ( \
            "-0.0058594, -0.023438, 0.039844", \
            "0.043359, 0.0082031, 0.043359", \
            "0.62344, 0.48281, 0.39492" \
          );
        }
        fall_constraint (CONSTRAINT_3x3) {
          index_1 ("0.01, 0.1, 1");
          index_2 ("0.01, 0.1, 1");
          values ( \
            "-0.019922, -0.030469, -0.09375", \
            "-0.044531, -0.058594, -0.10781", \
            "-0.0023437, 0.0011719, -0.079687" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        fall_constraint (CONSTRAINT_3x3) {
          index_1 ("0.01, 0.1, 1");
          index_2 ("0.01, 0.1, 1");
          values ( \
            "0.0375, 0.0625, 0.16875", \
            "0.0875, 0.10625, 0.18125", \
            "0.675, 0.59688, 0.49062" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_falling;
        rise_constraint (CONSTRAINT_3x3) {
          index_1 ("0.01, 0.1, 1");
          index_2 ("0.01, 0.1, 1");
          values ( \
            "-0.024219, -0.039844, -0.082812", \
            "-0.051562, -0.055469, -0.090625", \
            "-0.020312, 0.003125, -0.071094" \
          );
        }
      }
    }
    pin (X) {
      direction : "output";
      function : "IQ";
      max_capacitance : 0.1;
      timing () {
        related_pin : "CLK";
        timing_sense : non_unate;
        timing_type : rising_edge;
        cell_rise (DELAY_5x5) {
          index_1 ("0.01, 0.04, 0.15, 0.4, 1");
          index_2 ("0.001, 0.004, 0.012, 0.035, 0.1");
          values ( \
            "0.05225, 0.06103, 0.0821, 0.14019, 0.30247", \
            "0.06137, 0.07, 0.09091, 0.1492, 0.31183", \
            "0.08413, 0.09377, 0.1153, 0.17368, 0.33667", \
            "0.10882, 0.1207, 0.14423, 0.20311, 0.36583", \
            "0.1261, 0.1427, 0.172, 0.2338, 0.3974" \
          );
        }
        rise_transition (DELAY_5x5) {
          index_1 ("0.01, 0.04, 0.15, 0.4, 1");
          index_2 ("0.001, 0.004, 0.012, 0.035, 0.1");
          values ( \
            "0.01827, 0.02883, 0.05707, 0.14039, 0.37701", \
            "0.01853, 0.02901, 0.05718, 0.14039, 0.377", \
            "0.01953, 0.02966, 0.05746, 0.14039, 0.37701", \
            "0.02451, 0.03413, 0.05928, 0.13958, 0.37627", \
            "0.0358, 0.0466, 0.0699, 0.1438, 0.3764" \
          );
        }
        cell_fall (DELAY_5x5) {
          index_1 ("0.01, 0.04, 0.15, 0.4, 1");
          index_2 ("0.001, 0.004, 0.012, 0.035, 0.1");
          values ( \
            "0.015263, 0.022743, 0.041633, 0.095233, 0.24724", \
            "0.025593, 0.034663, 0.053923, 0.1084, 0.26271", \
            "0.0363, 0.0569, 0.0914, 0.1526, 0.3098", \
            "0.023233, 0.063633, 0.12843, 0.23373, 0.40873", \
            "-0.072667, 0.0084333, 0.13163, 0.32173, 0.60903" \
          );
        }
        fall_transition (DELAY_5x5) {
          index_1 ("0.01, 0.04, 0.15, 0.4, 1");
          index_2 ("0.001, 0.004, 0.012, 0.035, 0.1");
          values ( \
            "0.00997, 0.01963, 0.04573, 0.12065, 0.33253", \
            "0.0145, 0.02208, 0.04644, 0.12253, 0.33765", \
            "0.0321, 0.0449, 0.068, 0.1295, 0.3438", \
            "0.0659, 0.087, 0.122, 0.1861, 0.3601", \
            "0.1457, 0.1777, 0.2301, 0.323, 0.494" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (POWER_5x5) {
          index_1 ("0.01, 0.04, 0.15, 0.4, 1");
          index_2 ("0.001, 0.004, 0.012, 0.035, 0.1");
          values ( \
            "-0.0011334, -0.0014404, -0.0015598, -0.001697, -0.0019815", \
            "-0.00076732, -0.0010662, -0.0011891, -0.0011925, -0.0012772", \
            "-0.0013166, -0.001581, -0.0016591, -0.0015251, -0.001327", \
            "-0.0022419, -0.0027802, -0.0029744, -0.0029212, -0.0026824", \
            "-0.0029965, -0.0051518, -0.005841, -0.0060647, -0.0059722" \
          );
        }
        fall_power (POWER_5x5) {
          index_1 ("0.01, 0.04, 0.15, 0.4, 1");
          index_2 ("0.001, 0.004, 0.012, 0.035, 0.1");
          values ( \
            "0.0029084, 0.0027546, 0.0026123, 0.0025174, 0.0024861", \
            "0.0028434, 0.0027135, 0.0026116, 0.0025444, 0.0025149", \
            "0.0027991, 0.0026918, 0.002623, 0.0025822, 0.0025604", \
            "0.0027241, 0.0026436, 0.002591, 0.002561, 0.0025456", \
            "0.0025971, 0.0025833, 0.0025709, 0.0025603, 0.0025531" \
          );
        }
      }
    }
  }
  cell (uts_or2_dio_x1) {
    area : 19.958;
    cell_footprint : "uts_or2_dio";
    cell_leakage_power : 117.71;
    leakage_power () {
      value : 194.41;
      when : "!CLK&!A&!B&!X";
    }
    leakage_power () {
      value : 171.6;
      when : "!CLK&!A&B&X";
    }
    leakage_power () {
      value : 171.6;
      when : "!CLK&A&!B&X";
    }
    leakage_power () {
      value : 167.51;
      when : "!CLK&A&B&X";
    }
    leakage_power () {
      value : 23.934;
      when : "CLK&!A&!B&!X";
    }
    leakage_power () {
      value : 70.886;
      when : "CLK&!A&B&X";
    }
    leakage_power () {
      value : 70.886;
      when : "CLK&A&!B&X";
    }
    leakage_power () {
      value : 70.886;
      when : "CLK&A&B&X";
    }
    ff (IQ,IQN) {
      clocked_on : "CLK";
      next_state : "(A|B)";
    }
    pin (CLK) {
      direction : "input";
      clock : true;
      capacitance : 0.0079817;
      rise_capacitance : 0.0082268;
      fall_capacitance : 0.0077366;
      max_transition : 1;
      internal_power () {
        when : "!A&!B";
        rise_power (PASSIVE_5) {
          index_1 ("0.01, 0.04, 0.15, 0.4, 1");
          values ("-0.0020252, -0.0022151, -0.0024366, -0.0025317, -0.002578");
        }
        fall_power (PASSIVE_5) {
          index_1 ("0.01, 0.04, 0.15, 0.4, 1");
          values ("0.0049153, 0.0045405, 0.0044257, 0.0044162, 0.0044563");
        }
      }
      internal_power () {
        when : "!(!A&!B)";
        rise_power (PASSIVE_5) {
          index_1 ("0.01, 0.04, 0.15, 0.4, 1");
          values ("0.0093122, 0.0090499, 0.0083597, 0.0086113, 0.011346");
        }
        fall_power (PASSIVE_5) {
          index_1 ("0.01, 0.04, 0.15, 0.4, 1");
          values ("0.017722, 0.016998, 0.016548, 0.017208, 0.020166");
        }
      }
    }
    pin (A) {
      direction : "input";
      nextstate_type : "data";
      capacitance : 0.0013803;
      rise_capacitance : 0.0012414;
      fall_capacitance : 0.0015192;
      max_transition : 1;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (CONSTRAINT_3x3) {
          index_1 ("0.01, 0.1, 1");
          index_2 ("0.01, 0.1, 1");
          values ( \
            "-0.019922, -0.055078, -0.076172", \
            "0.022266, -0.019922, -0.069141", \
            "0.58477, 0.46875, 0.28945" \
          );
        }
        fall_constraint (CONSTRAINT_3x3) {
          index_1 ("0.01, 0.1, 1");
          index_2 ("0.01, 0.1, 1");
          values ( \
            "-0.041016, -0.072656, -0.17109", \
            "-0.069141, -0.097266, -0.19922", \
            "-0.055078, -0.069141, -0.20625" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        fall_constraint (CONSTRAINT_3x3) {
          index_1 ("0.01, 0.1, 1");
          index_2 ("0.01, 0.1, 1");
          values ( \
            "0.0625, 0.09375, 0.27188", \
            "0.10625, 0.1375, 0.28437", \
            "0.69063, 0.67188, 0.70937" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_falling;
        rise_constraint (CONSTRAINT_3x3) {
          index_1 ("0.01, 0.1, 1");
          index_2 ("0.01, 0.1, 1");
          values ( \
            "-0.028125, -0.04375, -0.11797", \
            "-0.055469, -0.059375, -0.12578", \
            "-0.047656, -0.016406, -0.1375" \
          );
        }
      }
    }
    pin (B) {
      direction : "input";
      nextstate_type : "data";
      capacitance : 0.001413;
      rise_capacitance : 0.0013146;
      fall_capacitance : 0.0015115;
      max_transition : 1;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (CONSTRAINT_3x3) {
          index_1 ("0.01, 0.1, 1");
          index_2 ("0.01, 0.1, 1");
          values ( \
            "-0.019922, -0.055078, -0.086719", \
            "0.01875, -0.019922, -0.076172", \
            "0.58477, 0.46523, 0.26836" \
          );
        }
        fall_constraint (CONSTRAINT_3x3) {
          index_1 ("0.01, 0.1, 1");
          index_2 ("0.01, 0.1, 1");
          values ( \
            "-0.041016, -0.069141, -0.16758", \
            "-0.069141, -0.097266, -0.19922", \
            "-0.055078, -0.069141, -0.20625" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        fall_constraint (CONSTRAINT_3x3) {
          index_1 ("0.01, 0.1, 1");
          index_2 ("0.01, 0.1, 1");
          values ( \
            "0.0625, 0.09375, 0.26875", \
            "0.10937, 0.1375, 0.28437", \
            "0.69063, 0.675, 0.71562" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_falling;
        rise_constraint (CONSTRAINT_3x3) {
          index_1 ("0.01, 0.1, 1");
          index_2 ("0.01, 0.1, 1");
          values ( \
            "-0.028125, -0.04375, -0.11406", \
            "-0.055469, -0.059375, -0.12187", \
            "-0.047656, -0.020312, -0.14141" \
          );
        }
      }
    }
    pin (X) {
      direction : "output";
      function : "IQ";
      max_capacitance : 0.1;
      timing () {
        related_pin : "CLK";
        timing_sense : non_unate;
        timing_type : rising_edge;
        cell_rise (DELAY_5x5) {
          index_1 ("0.01, 0.04, 0.15, 0.4, 1");
          index_2 ("0.001, 0.004, 0.012, 0.035, 0.1");
          values ( \
            "0.07746, 0.08766, 0.11045, 0.16943, 0.33192", \
            "0.08911, 0.09938, 0.12203, 0.18092, 0.34359", \
            "0.12445, 0.13535, 0.15853, 0.21754, 0.3805", \
            "0.16971, 0.18348, 0.21033, 0.27185, 0.43534", \
            "0.2158, 0.2357, 0.2714, 0.3399, 0.5048" \
          );
        }
        rise_transition (DELAY_5x5) {
          index_1 ("0.01, 0.04, 0.15, 0.4, 1");
          index_2 ("0.001, 0.004, 0.012, 0.035, 0.1");
          values ( \
            "0.02216, 0.03288, 0.0605, 0.14206, 0.37792", \
            "0.02207, 0.03285, 0.0606, 0.1421, 0.37791", \
            "0.02453, 0.03513, 0.06195, 0.14237, 0.37793", \
            "0.02959, 0.0409, 0.06686, 0.14506, 0.37851", \
            "0.0438, 0.0579, 0.084, 0.1536, 0.3798" \
          );
        }
        cell_fall (DELAY_5x5) {
          index_1 ("0.01, 0.04, 0.15, 0.4, 1");
          index_2 ("0.001, 0.004, 0.012, 0.035, 0.1");
          values ( \
            "0.015093, 0.022483, 0.041543, 0.095253, 0.24731", \
            "0.025373, 0.034493, 0.053873, 0.10852, 0.26309", \
            "0.0363, 0.0569, 0.0914, 0.1527, 0.3104", \
            "0.022933, 0.063433, 0.12833, 0.23373, 0.40873", \
            "-0.072867, 0.0080333, 0.13133, 0.32143, 0.60853" \
          );
        }
        fall_transition (DELAY_5x5) {
          index_1 ("0.01, 0.04, 0.15, 0.4, 1");
          index_2 ("0.001, 0.004, 0.012, 0.035, 0.1");
          values ( \
            "0.01002, 0.01961, 0.04569, 0.12063, 0.33251", \
            "0.01454, 0.02213, 0.04646, 0.12265, 0.33797", \
            "0.032, 0.0449, 0.0681, 0.1297, 0.3442", \
            "0.0659, 0.0872, 0.1223, 0.1862, 0.3597", \
            "0.1455, 0.1779, 0.2306, 0.3231, 0.493" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (POWER_5x5) {
          index_1 ("0.01, 0.04, 0.15, 0.4, 1");
          index_2 ("0.001, 0.004, 0.012, 0.035, 0.1");
          values ( \
            "-0.00042451, -0.003835, -0.0052168, -0.0057391, -0.0062194", \
            "-0.00057631, -0.0039634, -0.0054197, -0.0059634, -0.0063112", \
            "-0.00088466, -0.0041885, -0.0052995, -0.0056868, -0.0057421", \
            "-0.0011975, -0.0049645, -0.0061693, -0.0065744, -0.0065751", \
            "-0.0013838, -0.0060828, -0.0086049, -0.0094131, -0.0096147" \
          );
        }
        fall_power (POWER_5x5) {
          index_1 ("0.01, 0.04, 0.15, 0.4, 1");
          index_2 ("0.001, 0.004, 0.012, 0.035, 0.1");
          values ( \
            "0.0035435, 0.0033988, 0.0032675, 0.0031875, 0.0031558", \
            "0.0035604, 0.0034375, 0.0033426, 0.0032764, 0.0032466", \
            "0.0035672, 0.0034578, 0.0033885, 0.0033479, 0.0033261", \
            "0.0034755, 0.0033952, 0.0033435, 0.0033145, 0.0032997", \
            "0.0033554, 0.0033401, 0.0033275, 0.0033177, 0.003311" \
          );
        }
      }
    }
  }
}
