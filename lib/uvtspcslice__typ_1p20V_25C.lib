/* uvtspcslice, tt (mos_tt, 1.20 V, 25 C): characterized with ngspice on Magic-extracted layouts
   by uvtspcslice.characterize (generated; do not edit). */
library (uvtspcslice_typ_1p20V_25C) {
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
  nom_temperature : 25;
  nom_voltage : 1.2;
  operating_conditions (uvtspcslice_typ_1p20V_25C) {
    process : 1;
    temperature : 25;
    voltage : 1.2;
  }
  default_operating_conditions : uvtspcslice_typ_1p20V_25C;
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
    cell_leakage_power : 7.3259;
    pin (HI) {
      direction : "output";
      function : "1";
    }
  }
  cell (uts_tielo) {
    area : 5.4432;
    cell_leakage_power : 12.146;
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
    cell_leakage_power : 62.776;
    leakage_power () {
      value : 87.018;
      when : "!CLK&!A&!B&!X";
    }
    leakage_power () {
      value : 59.346;
      when : "!CLK&!A&B&X";
    }
    leakage_power () {
      value : 59.346;
      when : "!CLK&A&!B&X";
    }
    leakage_power () {
      value : 73.008;
      when : "!CLK&A&B&X";
    }
    leakage_power () {
      value : 40.538;
      when : "CLK&!A&!B&!X";
    }
    leakage_power () {
      value : 60.983;
      when : "CLK&!A&B&X";
    }
    leakage_power () {
      value : 60.983;
      when : "CLK&A&!B&X";
    }
    leakage_power () {
      value : 60.983;
      when : "CLK&A&B&X";
    }
    ff (IQ,IQN) {
      clocked_on : "CLK";
      next_state : "(A|B)";
    }
    pin (CLK) {
      direction : "input";
      clock : true;
      capacitance : 0.006266;
      rise_capacitance : 0.0066334;
      fall_capacitance : 0.0058985;
      max_transition : 1;
      internal_power () {
        when : "!A&!B";
        rise_power (PASSIVE_5) {
          index_1 ("0.01, 0.04, 0.15, 0.4, 1");
          values ("-0.0013097, -0.0014193, -0.0015928, -0.0016952, -0.0017541");
        }
        fall_power (PASSIVE_5) {
          index_1 ("0.01, 0.04, 0.15, 0.4, 1");
          values ("0.0015956, 0.001528, 0.0016223, 0.0016901, 0.0017422");
        }
      }
      internal_power () {
        when : "!(!A&!B)";
        rise_power (PASSIVE_5) {
          index_1 ("0.01, 0.04, 0.15, 0.4, 1");
          values ("0.0061659, 0.0057778, 0.0051034, 0.0053772, 0.0067585");
        }
        fall_power (PASSIVE_5) {
          index_1 ("0.01, 0.04, 0.15, 0.4, 1");
          values ("0.011278, 0.010884, 0.010648, 0.010806, 0.011838");
        }
      }
    }
    pin (A) {
      direction : "input";
      nextstate_type : "data";
      capacitance : 0.0014552;
      rise_capacitance : 0.0014014;
      fall_capacitance : 0.0015089;
      max_transition : 1;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (CONSTRAINT_3x3) {
          index_1 ("0.01, 0.1, 1");
          index_2 ("0.01, 0.1, 1");
          values ( \
            "-0.009375, -0.0375, -0.026953", \
            "0.036328, -0.0023437, -0.023438", \
            "0.62695, 0.52148, 0.27187" \
          );
        }
        fall_constraint (CONSTRAINT_3x3) {
          index_1 ("0.01, 0.1, 1");
          index_2 ("0.01, 0.1, 1");
          values ( \
            "-0.019922, -0.044531, -0.090234", \
            "-0.062109, -0.083203, -0.13945", \
            "-0.1043, -0.11133, -0.16406" \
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
            "0.053125, 0.0875, 0.18438", \
            "0.10312, 0.13125, 0.2125", \
            "0.69687, 0.66562, 0.55625" \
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
            "-0.035937, -0.055469, -0.14141", \
            "-0.067187, -0.082812, -0.14922", \
            "-0.12969, -0.10625, -0.16484" \
          );
        }
      }
    }
    pin (B) {
      direction : "input";
      nextstate_type : "data";
      capacitance : 0.0014392;
      rise_capacitance : 0.0013809;
      fall_capacitance : 0.0014974;
      max_transition : 1;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (CONSTRAINT_3x3) {
          index_1 ("0.01, 0.1, 1");
          index_2 ("0.01, 0.1, 1");
          values ( \
            "-0.009375, -0.0375, -0.019922", \
            "0.036328, -0.0023437, -0.019922", \
            "0.62695, 0.51797, 0.27187" \
          );
        }
        fall_constraint (CONSTRAINT_3x3) {
          index_1 ("0.01, 0.1, 1");
          index_2 ("0.01, 0.1, 1");
          values ( \
            "-0.019922, -0.044531, -0.083203", \
            "-0.062109, -0.083203, -0.13594", \
            "-0.097266, -0.10781, -0.15703" \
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
            "0.053125, 0.084375, 0.18125", \
            "0.1, 0.13125, 0.20937", \
            "0.69687, 0.66562, 0.55313" \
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
            "-0.035937, -0.055469, -0.14531", \
            "-0.071094, -0.082812, -0.15312", \
            "-0.13359, -0.11016, -0.16875" \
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
            "0.07548, 0.08892, 0.12181, 0.21325, 0.46893", \
            "0.08665, 0.0999, 0.13257, 0.22422, 0.48034", \
            "0.11922, 0.1331, 0.16605, 0.25788, 0.51476", \
            "0.16566, 0.18162, 0.21607, 0.30813, 0.56499", \
            "0.2174, 0.2389, 0.2783, 0.3714, 0.6285" \
          );
        }
        rise_transition (DELAY_5x5) {
          index_1 ("0.01, 0.04, 0.15, 0.4, 1");
          index_2 ("0.001, 0.004, 0.012, 0.035, 0.1");
          values ( \
            "0.02643, 0.04297, 0.08765, 0.21823, 0.58803", \
            "0.02647, 0.04303, 0.08772, 0.21822, 0.58802", \
            "0.02786, 0.04407, 0.08827, 0.21824, 0.58803", \
            "0.03119, 0.04628, 0.08814, 0.21743, 0.58787", \
            "0.0443, 0.0593, 0.096, 0.2178, 0.5865" \
          );
        }
        cell_fall (DELAY_5x5) {
          index_1 ("0.01, 0.04, 0.15, 0.4, 1");
          index_2 ("0.001, 0.004, 0.012, 0.035, 0.1");
          values ( \
            "0.020283, 0.030893, 0.057813, 0.1343, 0.34485", \
            "0.033013, 0.043813, 0.071153, 0.1487, 0.36417", \
            "0.057, 0.0794, 0.1173, 0.1973, 0.4208", \
            "0.068133, 0.11223, 0.18353, 0.30073, 0.53043", \
            "0.032133, 0.11763, 0.25093, 0.46023, 0.78073" \
          );
        }
        fall_transition (DELAY_5x5) {
          index_1 ("0.01, 0.04, 0.15, 0.4, 1");
          index_2 ("0.001, 0.004, 0.012, 0.035, 0.1");
          values ( \
            "0.01383, 0.02734, 0.06385, 0.16875, 0.46508", \
            "0.01601, 0.0281, 0.06473, 0.17106, 0.47143", \
            "0.0351, 0.0498, 0.0778, 0.1751, 0.4816", \
            "0.0721, 0.0961, 0.1362, 0.2142, 0.489", \
            "0.1491, 0.1891, 0.2518, 0.3601, 0.5775" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (POWER_5x5) {
          index_1 ("0.01, 0.04, 0.15, 0.4, 1");
          index_2 ("0.001, 0.004, 0.012, 0.035, 0.1");
          values ( \
            "-0.000795, -0.00092652, -0.00097764, -0.0011098, -0.004308", \
            "-0.00065316, -0.00084324, -0.00093924, -0.0010128, -0.0031424", \
            "-0.00079068, -0.0009654, -0.0010248, -0.00095844, -0.0013486", \
            "-0.0013302, -0.0016069, -0.0017035, -0.00163, -0.0014827", \
            "-0.0020363, -0.0026302, -0.0028907, -0.0029048, -0.0027563" \
          );
        }
        fall_power (POWER_5x5) {
          index_1 ("0.01, 0.04, 0.15, 0.4, 1");
          index_2 ("0.001, 0.004, 0.012, 0.035, 0.1");
          values ( \
            "0.0024541, 0.0023051, 0.0021802, 0.0021126, 0.0020711", \
            "0.0023989, 0.0022883, 0.0021924, 0.0021327, 0.0020972", \
            "0.0023757, 0.0022752, 0.0022075, 0.0021668, 0.0021441", \
            "0.0023039, 0.0022266, 0.0021775, 0.0021496, 0.002135", \
            "0.0022729, 0.0022148, 0.0021765, 0.0021549, 0.0021441" \
          );
        }
      }
    }
  }
  cell (uts_or2_dio_x1) {
    area : 19.958;
    cell_footprint : "uts_or2_dio";
    cell_leakage_power : 56.434;
    leakage_power () {
      value : 82.532;
      when : "!CLK&!A&!B&!X";
    }
    leakage_power () {
      value : 48.87;
      when : "!CLK&!A&B&X";
    }
    leakage_power () {
      value : 48.87;
      when : "!CLK&A&!B&X";
    }
    leakage_power () {
      value : 47.639;
      when : "!CLK&A&B&X";
    }
    leakage_power () {
      value : 40.555;
      when : "CLK&!A&!B&!X";
    }
    leakage_power () {
      value : 61.001;
      when : "CLK&!A&B&X";
    }
    leakage_power () {
      value : 61.001;
      when : "CLK&A&!B&X";
    }
    leakage_power () {
      value : 61.001;
      when : "CLK&A&B&X";
    }
    ff (IQ,IQN) {
      clocked_on : "CLK";
      next_state : "(A|B)";
    }
    pin (CLK) {
      direction : "input";
      clock : true;
      capacitance : 0.0073449;
      rise_capacitance : 0.0077855;
      fall_capacitance : 0.0069043;
      max_transition : 1;
      internal_power () {
        when : "!A&!B";
        rise_power (PASSIVE_5) {
          index_1 ("0.01, 0.04, 0.15, 0.4, 1");
          values ("-0.0016008, -0.0017003, -0.0018768, -0.0019783, -0.0020324");
        }
        fall_power (PASSIVE_5) {
          index_1 ("0.01, 0.04, 0.15, 0.4, 1");
          values ("0.0038696, 0.0035568, 0.0034535, 0.0034665, 0.0035195");
        }
      }
      internal_power () {
        when : "!(!A&!B)";
        rise_power (PASSIVE_5) {
          index_1 ("0.01, 0.04, 0.15, 0.4, 1");
          values ("0.0075958, 0.0074319, 0.0070114, 0.0066037, 0.0069048");
        }
        fall_power (PASSIVE_5) {
          index_1 ("0.01, 0.04, 0.15, 0.4, 1");
          values ("0.01423, 0.013725, 0.01321, 0.013107, 0.013764");
        }
      }
    }
    pin (A) {
      direction : "input";
      nextstate_type : "data";
      capacitance : 0.001386;
      rise_capacitance : 0.0012619;
      fall_capacitance : 0.0015102;
      max_transition : 1;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (CONSTRAINT_3x3) {
          index_1 ("0.01, 0.1, 1");
          index_2 ("0.01, 0.1, 1");
          values ( \
            "-0.026953, -0.072656, -0.19219", \
            "0.0082031, -0.033984, -0.18516", \
            "0.58125, 0.47578, 0.032813" \
          );
        }
        fall_constraint (CONSTRAINT_3x3) {
          index_1 ("0.01, 0.1, 1");
          index_2 ("0.01, 0.1, 1");
          values ( \
            "-0.055078, -0.09375, -0.24141", \
            "-0.090234, -0.12539, -0.28359", \
            "-0.16406, -0.18867, -0.34687" \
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
            "0.0875, 0.125, 0.30312", \
            "0.13125, 0.16875, 0.34687", \
            "0.71875, 0.71875, 0.725" \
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
            "-0.04375, -0.063281, -0.18047", \
            "-0.078906, -0.086719, -0.18437", \
            "-0.16484, -0.13359, -0.23125" \
          );
        }
      }
    }
    pin (B) {
      direction : "input";
      nextstate_type : "data";
      capacitance : 0.0014105;
      rise_capacitance : 0.001322;
      fall_capacitance : 0.001499;
      max_transition : 1;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (CONSTRAINT_3x3) {
          index_1 ("0.01, 0.1, 1");
          index_2 ("0.01, 0.1, 1");
          values ( \
            "-0.026953, -0.072656, -0.19922", \
            "0.0082031, -0.033984, -0.18867", \
            "0.57773, 0.47227, 0.025781" \
          );
        }
        fall_constraint (CONSTRAINT_3x3) {
          index_1 ("0.01, 0.1, 1");
          index_2 ("0.01, 0.1, 1");
          values ( \
            "-0.055078, -0.09375, -0.23789", \
            "-0.090234, -0.12539, -0.28008", \
            "-0.16406, -0.18516, -0.34687" \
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
            "0.084375, 0.12187, 0.29688", \
            "0.13125, 0.16875, 0.34687", \
            "0.72188, 0.72188, 0.73125" \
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
            "-0.04375, -0.063281, -0.17266", \
            "-0.078906, -0.086719, -0.18047", \
            "-0.16484, -0.1375, -0.23125" \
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
            "0.11211, 0.12737, 0.16224, 0.25453, 0.51049", \
            "0.12505, 0.14044, 0.17522, 0.26743, 0.52366", \
            "0.16998, 0.18519, 0.21976, 0.3118, 0.56853", \
            "0.24564, 0.26361, 0.30106, 0.39455, 0.65132", \
            "0.3468, 0.3717, 0.4172, 0.5155, 0.7738" \
          );
        }
        rise_transition (DELAY_5x5) {
          index_1 ("0.01, 0.04, 0.15, 0.4, 1");
          index_2 ("0.001, 0.004, 0.012, 0.035, 0.1");
          values ( \
            "0.03146, 0.0481, 0.09156, 0.22002, 0.58922", \
            "0.03145, 0.04813, 0.09162, 0.22003, 0.58921", \
            "0.0321, 0.04867, 0.09193, 0.22009, 0.58922", \
            "0.03727, 0.05385, 0.09598, 0.22151, 0.58926", \
            "0.052, 0.07, 0.1086, 0.2261, 0.5905" \
          );
        }
        cell_fall (DELAY_5x5) {
          index_1 ("0.01, 0.04, 0.15, 0.4, 1");
          index_2 ("0.001, 0.004, 0.012, 0.035, 0.1");
          values ( \
            "0.019983, 0.030543, 0.057663, 0.13426, 0.34403", \
            "0.032723, 0.043503, 0.071033, 0.14878, 0.3639", \
            "0.0568, 0.0793, 0.1174, 0.1976, 0.4216", \
            "0.068033, 0.11213, 0.18353, 0.30103, 0.53133", \
            "0.031733, 0.11723, 0.25073, 0.46023, 0.78093" \
          );
        }
        fall_transition (DELAY_5x5) {
          index_1 ("0.01, 0.04, 0.15, 0.4, 1");
          index_2 ("0.001, 0.004, 0.012, 0.035, 0.1");
          values ( \
            "0.01371, 0.02727, 0.06378, 0.16861, 0.46468", \
            "0.01598, 0.02808, 0.0647, 0.17106, 0.47142", \
            "0.035, 0.0498, 0.0779, 0.1753, 0.4823", \
            "0.072, 0.0962, 0.1365, 0.2145, 0.4896", \
            "0.1491, 0.1894, 0.2525, 0.3604, 0.5768" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (POWER_5x5) {
          index_1 ("0.01, 0.04, 0.15, 0.4, 1");
          index_2 ("0.001, 0.004, 0.012, 0.035, 0.1");
          values ( \
            "-0.00047304, -0.0030872, -0.0039727, -0.0043768, -0.00803", \
            "-0.00062712, -0.0032962, -0.0042578, -0.00468, -0.0072061", \
            "-0.00083208, -0.0034958, -0.0044708, -0.0048739, -0.0055523", \
            "-0.0010201, -0.0040216, -0.0049982, -0.0053579, -0.0054312", \
            "-0.0011915, -0.0046894, -0.0060505, -0.0065368, -0.0066194" \
          );
        }
        fall_power (POWER_5x5) {
          index_1 ("0.01, 0.04, 0.15, 0.4, 1");
          index_2 ("0.001, 0.004, 0.012, 0.035, 0.1");
          values ( \
            "0.0029936, 0.0028526, 0.0027365, 0.00267, 0.0026271", \
            "0.0029967, 0.0028934, 0.0028045, 0.0027457, 0.0027089", \
            "0.0030066, 0.0029074, 0.0028399, 0.0027991, 0.002776", \
            "0.0029289, 0.0028512, 0.0028021, 0.0027746, 0.0027602", \
            "0.0029053, 0.002847, 0.0028091, 0.002788, 0.0027776" \
          );
        }
      }
    }
  }
}
