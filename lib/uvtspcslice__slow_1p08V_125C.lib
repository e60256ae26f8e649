/* uvtspcslice, ss (mos_ss, 1.08 V, 125 C): characterized with ngspice on Magic-extracted layouts
   by uvtspcslice.characterize (generated; do not edit). */
library (uvtspcslice_slow_1p08V_125C) {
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
  nom_temperature : 125;
  nom_voltage : 1.08;
  operating_conditions (uvtspcslice_slow_1p08V_125C) {
    process : 1;
    temperature : 125;
    voltage : 1.08;
  }
  default_operating_conditions : uvtspcslice_slow_1p08V_125C;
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
    cell_leakage_power : 2.4364;
    pin (HI) {
      direction : "output";
      function : "1";
    }
  }
  cell (uts_tielo) {
    area : 5.4432;
    cell_leakage_power : 2.4481;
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
    cell_leakage_power : 291.9;
    leakage_power () {
      value : 404.84;
      when : "!CLK&!A&!B&!X";
    }
    leakage_power () {
      value : 168.53;
      when : "!CLK&!A&B&X";
    }
    leakage_power () {
      value : 168.51;
      when : "!CLK&A&!B&X";
    }
    leakage_power () {
      value : 260.56;
      when : "!CLK&A&B&X";
    }
    leakage_power () {
      value : 328.06;
      when : "CLK&!A&!B&!X";
    }
    leakage_power () {
      value : 334.91;
      when : "CLK&!A&B&X";
    }
    leakage_power () {
      value : 334.91;
      when : "CLK&A&!B&X";
    }
    leakage_power () {
      value : 334.91;
      when : "CLK&A&B&X";
    }
    ff (IQ,IQN) {
      clocked_on : "CLK";
      next_state : "(A|B)";
    }
    pin (CLK) {
      direction : "input";
      clock : true;
      capacitance : 0.0060271;
      rise_capacitance : 0.0063784;
      fall_capacitance : 0.0056757;
      max_transition : 1;
      internal_power () {
        when : "!A&!B";
        rise_power (PASSIVE_5) {
          index_1 ("0.01, 0.04, 0.15, 0.4, 1");
          values ("-0.0010141, -0.0010725, -0.001194, -0.0012877, -0.0013469");
        }
        fall_power (PASSIVE_5) {
          index_1 ("0.01, 0.04, 0.15, 0.4, 1");
          values ("0.0013201, 0.0012126, 0.0012604, 0.0013274, 0.0013834");
        }
      }
      internal_power () {
        when : "!(!A&!B)";
        rise_power (PASSIVE_5) {
          index_1 ("0.01, 0.04, 0.15, 0.4, 1");
          values ("0.0048399, 0.0047118, 0.0041799, 0.0041267, 0.0045667");
        }
        fall_power (PASSIVE_5) {
          index_1 ("0.01, 0.04, 0.15, 0.4, 1");
          values ("0.0089889, 0.008711, 0.0084619, 0.0083906, 0.0086593");
        }
      }
    }
    pin (A) {
      direction : "input";
      nextstate_type : "data";
      capacitance : 0.0014488;
      rise_capacitance : 0.0013968;
      fall_capacitance : 0.0015008;
      max_transition : 1;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (CONSTRAINT_3x3) {
          index_1 ("0.01, 0.1, 1");
          index_2 ("0.01, 0.1, 1");
          values ( \
            "-0.016406, -0.055078, -0.1043", \
            "0.025781, -0.016406, -0.10078", \
            "0.62344, 0.53906, 0.20508" \
          );
        }
        fall_constraint (CONSTRAINT_3x3) {
          index_1 ("0.01, 0.1, 1");
          index_2 ("0.01, 0.1, 1");
          values ( \
            "-0.023438, -0.058594, -0.14648", \
            "-0.065625, -0.10078, -0.18867", \
            "-0.19219, -0.21328, -0.29414" \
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
            "0.084375, 0.11875, 0.2875", \
            "0.13125, 0.16562, 0.32187", \
            "0.72812, 0.72812, 0.69063" \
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
            "-0.055469, -0.078906, -0.21172", \
            "-0.090625, -0.11016, -0.22344", \
            "-0.23125, -0.21562, -0.27812" \
          );
        }
      }
    }
    pin (B) {
      direction : "input";
      nextstate_type : "data";
      capacitance : 0.0014331;
      rise_capacitance : 0.0013766;
      fall_capacitance : 0.0014896;
      max_transition : 1;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (CONSTRAINT_3x3) {
          index_1 ("0.01, 0.1, 1");
          index_2 ("0.01, 0.1, 1");
          values ( \
            "-0.016406, -0.051562, -0.097266", \
            "0.025781, -0.016406, -0.09375", \
            "0.62344, 0.53906, 0.20859" \
          );
        }
        fall_constraint (CONSTRAINT_3x3) {
          index_1 ("0.01, 0.1, 1");
          index_2 ("0.01, 0.1, 1");
          values ( \
            "-0.023438, -0.055078, -0.13594", \
            "-0.065625, -0.10078, -0.18164", \
            "-0.18867, -0.20625, -0.28711" \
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
            "0.08125, 0.11562, 0.28437", \
            "0.12812, 0.1625, 0.31875", \
            "0.72812, 0.72812, 0.68437" \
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
            "-0.055469, -0.078906, -0.21562", \
            "-0.094531, -0.11406, -0.22734", \
            "-0.23516, -0.21953, -0.28594" \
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
            "0.11864, 0.13962, 0.191, 0.33392, 0.71579", \
            "0.13114, 0.15201, 0.20327, 0.34648, 0.73268", \
            "0.17039, 0.19116, 0.24228, 0.38588, 0.78178", \
            "0.23946, 0.26232, 0.31475, 0.45846, 0.85984", \
            "0.3351, 0.3635, 0.4201, 0.5647, 0.9668" \
          );
        }
        rise_transition (DELAY_5x5) {
          index_1 ("0.01, 0.04, 0.15, 0.4, 1");
          index_2 ("0.001, 0.004, 0.012, 0.035, 0.1");
          values ( \
            "0.04025, 0.06594, 0.13519, 0.33707, 0.90874", \
            "0.0403, 0.06602, 0.13522, 0.33707, 0.90875", \
            "0.04127, 0.06658, 0.13537, 0.33708, 0.90875", \
            "0.04397, 0.06841, 0.13607, 0.33706, 0.90874", \
            "0.0574, 0.0798, 0.1406, 0.3361, 0.9077" \
          );
        }
        cell_fall (DELAY_5x5) {
          index_1 ("0.01, 0.04, 0.15, 0.4, 1");
          index_2 ("0.001, 0.004, 0.012, 0.035, 0.1");
          values ( \
            "0.030333, 0.047703, 0.091583, 0.21643, 0.48187", \
            "0.043493, 0.061023, 0.1055, 0.23171, 0.5195", \
            "0.0802, 0.1066, 0.1544, 0.2836, 0.6219", \
            "0.11383, 0.16483, 0.24863, 0.39413, 0.76303", \
            "0.11933, 0.21773, 0.37323, 0.62103, 1.0294" \
          );
        }
        fall_transition (DELAY_5x5) {
          index_1 ("0.01, 0.04, 0.15, 0.4, 1");
          index_2 ("0.001, 0.004, 0.012, 0.035, 0.1");
          values ( \
            "0.02222, 0.04452, 0.10378, 0.27418, 0.75203", \
            "0.02261, 0.04506, 0.10495, 0.2772, 0.76084", \
            "0.042, 0.06, 0.1105, 0.2833, 0.7792", \
            "0.0842, 0.1136, 0.164, 0.3011, 0.7935", \
            "0.1728, 0.2213, 0.2988, 0.4355, 0.8306" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (POWER_5x5) {
          index_1 ("0.01, 0.04, 0.15, 0.4, 1");
          index_2 ("0.001, 0.004, 0.012, 0.035, 0.1");
          values ( \
            "-0.00053503, -0.00058763, -0.00062111, -0.00075751, -0.022526", \
            "-0.00054248, -0.0006466, -0.00070081, -0.00079985, -0.017805", \
            "-0.00047833, -0.00061366, -0.00067273, -0.00067003, -0.0071366", \
            "-0.00081454, -0.00099986, -0.0010698, -0.0010174, -0.001615", \
            "-0.0012584, -0.0015832, -0.0017335, -0.0017169, -0.0016029" \
          );
        }
        fall_power (POWER_5x5) {
          index_1 ("0.01, 0.04, 0.15, 0.4, 1");
          index_2 ("0.001, 0.004, 0.012, 0.035, 0.1");
          values ( \
            "0.0020265, 0.0018958, 0.0017915, 0.001737, 0.0015786", \
            "0.0019931, 0.0018955, 0.0018092, 0.0017581, 0.0016259", \
            "0.0019761, 0.0018918, 0.0018289, 0.0017895, 0.0017245", \
            "0.0019156, 0.0018485, 0.0018035, 0.0017768, 0.0017574", \
            "0.0018862, 0.0018331, 0.0017984, 0.001779, 0.0017688" \
          );
        }
      }
    }
  }
  cell (uts_or2_dio_x1) {
    area : 19.958;
    cell_footprint : "uts_or2_dio";
    cell_leakage_power : 291.38;
    leakage_power () {
      value : 393.7;
      when : "!CLK&!A&!B&!X";
    }
    leakage_power () {
      value : 91.33;
      when : "!CLK&!A&B&X";
    }
    leakage_power () {
      value : 91.33;
      when : "!CLK&A&!B&X";
    }
    leakage_power () {
      value : 91.802;
      when : "!CLK&A&B&X";
    }
    leakage_power () {
      value : 410.59;
      when : "CLK&!A&!B&!X";
    }
    leakage_power () {
      value : 417.43;
      when : "CLK&!A&B&X";
    }
    leakage_power () {
      value : 417.43;
      when : "CLK&A&!B&X";
    }
    leakage_power () {
      value : 417.43;
      when : "CLK&A&B&X";
    }
    ff (IQ,IQN) {
      clocked_on : "CLK";
      next_state : "(A|B)";
    }
    pin (CLK) {
      direction : "input";
      clock : true;
      capacitance : 0.0071635;
      rise_capacitance : 0.007707;
      fall_capacitance : 0.0066201;
      max_transition : 1;
      internal_power () {
        when : "!A&!B";
        rise_power (PASSIVE_5) {
          index_1 ("0.01, 0.04, 0.15, 0.4, 1");
          values ("-0.0012553, -0.0013008, -0.0014213, -0.0015152, -0.0015724");
        }
        fall_power (PASSIVE_5) {
          index_1 ("0.01, 0.04, 0.15, 0.4, 1");
          values ("0.00306, 0.0028378, 0.0027241, 0.002744, 0.0028078");
        }
      }
      internal_power () {
        when : "!(!A&!B)";
        rise_power (PASSIVE_5) {
          index_1 ("0.01, 0.04, 0.15, 0.4, 1");
          values ("0.0061514, 0.0060552, 0.0058706, 0.0054956, 0.0053701");
        }
        fall_power (PASSIVE_5) {
          index_1 ("0.01, 0.04, 0.15, 0.4, 1");
          values ("0.011308, 0.010999, 0.010603, 0.010385, 0.010488");
        }
      }
    }
    pin (A) {
      direction : "input";
      nextstate_type : "data";
      capacitance : 0.0014763;
      rise_capacitance : 0.0014514;
      fall_capacitance : 0.0015013;
      max_transition : 1;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (CONSTRAINT_3x3) {
          index_1 ("0.01, 0.1, 1");
          index_2 ("0.01, 0.1, 1");
          values ( \
            "-0.044531, -0.09375, -0.32227", \
            "-0.012891, -0.055078, -0.3082", \
            "0.54961, 0.47227, -0.041016" \
          );
        }
        fall_constraint (CONSTRAINT_3x3) {
          index_1 ("0.01, 0.1, 1");
          index_2 ("0.01, 0.1, 1");
          values ( \
            "-0.086719, -0.12891, -0.36094", \
            "-0.12539, -0.16406, -0.40313", \
            "-0.28008, -0.3082, -0.52617" \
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
            "0.1375, 0.17812, 0.45", \
            "0.18438, 0.22187, 0.49688", \
            "0.76875, 0.78438, 0.89062" \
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
            "-0.075, -0.086719, -0.25078", \
            "-0.10625, -0.11797, -0.25469", \
            "-0.27422, -0.24687, -0.34062" \
          );
        }
      }
    }
    pin (B) {
      direction : "input";
      nextstate_type : "data";
      capacitance : 0.0014574;
      rise_capacitance : 0.0014286;
      fall_capacitance : 0.0014862;
      max_transition : 1;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (CONSTRAINT_3x3) {
          index_1 ("0.01, 0.1, 1");
          index_2 ("0.01, 0.1, 1");
          values ( \
            "-0.044531, -0.09375, -0.33281", \
            "-0.012891, -0.055078, -0.31172", \
            "0.54961, 0.46875, -0.051562" \
          );
        }
        fall_constraint (CONSTRAINT_3x3) {
          index_1 ("0.01, 0.1, 1");
          index_2 ("0.01, 0.1, 1");
          values ( \
            "-0.086719, -0.12539, -0.35391", \
            "-0.12539, -0.16406, -0.39961", \
            "-0.27656, -0.30469, -0.52617" \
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
            "0.13437, 0.175, 0.44375", \
            "0.18438, 0.22187, 0.49375", \
            "0.76875, 0.7875, 0.89375" \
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
            "-0.071094, -0.086719, -0.23906", \
            "-0.10625, -0.11797, -0.25078", \
            "-0.27812, -0.25078, -0.34062" \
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
            "0.17921, 0.20303, 0.25756, 0.40185, 0.78682", \
            "0.1925, 0.21656, 0.27106, 0.41539, 0.804", \
            "0.24221, 0.26619, 0.32032, 0.46432, 0.86102", \
            "0.34287, 0.36794, 0.42289, 0.56706, 0.96838", \
            "0.5084, 0.5404, 0.6033, 0.7522, 1.1546" \
          );
        }
        rise_transition (DELAY_5x5) {
          index_1 ("0.01, 0.04, 0.15, 0.4, 1");
          index_2 ("0.001, 0.004, 0.012, 0.035, 0.1");
          values ( \
            "0.04839, 0.07419, 0.14137, 0.33997, 0.91072", \
            "0.04837, 0.0742, 0.1414, 0.33999, 0.91072", \
            "0.0485, 0.07434, 0.14157, 0.34002, 0.91072", \
            "0.05322, 0.07827, 0.14334, 0.34029, 0.91072", \
            "0.0662, 0.092, 0.1543, 0.3454, 0.9115" \
          );
        }
        cell_fall (DELAY_5x5) {
          index_1 ("0.01, 0.04, 0.15, 0.4, 1");
          index_2 ("0.001, 0.004, 0.012, 0.035, 0.1");
          values ( \
            "0.029823, 0.047103, 0.091283, 0.21624, 0.46921", \
            "0.043013, 0.060443, 0.10522, 0.23167, 0.50975", \
            "0.0796, 0.1062, 0.1543, 0.2839, 0.6185", \
            "0.11373, 0.16463, 0.24863, 0.39463, 0.76423", \
            "0.11903, 0.21733, 0.37313, 0.62153, 1.0309" \
          );
        }
        fall_transition (DELAY_5x5) {
          index_1 ("0.01, 0.04, 0.15, 0.4, 1");
          index_2 ("0.001, 0.004, 0.012, 0.035, 0.1");
          values ( \
            "0.022, 0.04431, 0.10358, 0.27376, 0.7508", \
            "0.02237, 0.04486, 0.1048, 0.27695, 0.76005", \
            "0.0421, 0.0601, 0.1105, 0.2834, 0.7795", \
            "0.0838, 0.1136, 0.1644, 0.3017, 0.7949", \
            "0.1726, 0.2215, 0.2996, 0.4361, 0.8313" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (POWER_5x5) {
          index_1 ("0.01, 0.04, 0.15, 0.4, 1");
          index_2 ("0.001, 0.004, 0.012, 0.035, 0.1");
          values ( \
            "-0.00051926, -0.0024701, -0.0030851, -0.0034281, -0.027493", \
            "-0.0006223, -0.0026142, -0.0032632, -0.0036, -0.022466", \
            "-0.00079078, -0.0028755, -0.0036569, -0.0040151, -0.011427", \
            "-0.00087005, -0.0031561, -0.0039651, -0.0042953, -0.0051949", \
            "-0.00095926, -0.0036529, -0.0047045, -0.0051119, -0.0052064" \
          );
        }
        fall_power (POWER_5x5) {
          index_1 ("0.01, 0.04, 0.15, 0.4, 1");
          index_2 ("0.001, 0.004, 0.012, 0.035, 0.1");
          values ( \
            "0.002499, 0.0023748, 0.0022773, 0.0022237, 0.0020559", \
            "0.0024919, 0.0024, 0.0023201, 0.0022699, 0.0021296", \
            "0.0025014, 0.0024222, 0.0023623, 0.0023234, 0.0022543", \
            "0.0024488, 0.0023807, 0.0023353, 0.0023088, 0.0022888", \
            "0.0024272, 0.0023741, 0.0023396, 0.0023204, 0.0023105" \
          );
        }
      }
    }
  }
}
