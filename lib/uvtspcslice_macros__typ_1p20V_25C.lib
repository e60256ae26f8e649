/* uvtspcslice decoder macros, tt (mos_tt, 1.20 V, 25 C): timing models from ngspice runs of the
   Magic-extracted macros (uvtspcslice.macro_char; generated, do not edit).
   Input setup/hold/recovery/removal: the register flop's characterized constraints
   shifted by the clock insertion delay measured on the extracted macro. */
library (uvtspcslice_macros_typ_1p20V_25C) {
  delay_model : table_lookup;
  capacitive_load_unit (1,pf);
  current_unit : "1uA";
  leakage_power_unit : "1pW";
  time_unit : "1ns";
  voltage_unit : "1V";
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
  operating_conditions (uvtspcslice_macros_typ_1p20V_25C) {
    process : 1;
    temperature : 25;
    voltage : 1.2;
  }
  default_operating_conditions : uvtspcslice_macros_typ_1p20V_25C;
  lu_table_template (MDELAY) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.04, 0.15, 0.4");
    index_2 ("0.01, 0.025, 0.05");
  }
  type (uts_dec5to32_conv_WL) {
    base_type : array;
    data_type : bit;
    bit_width : 32;
    bit_from : 31;
    bit_to : 0;
    downto : true;
  }
  type (uts_dec5to32_dio_WL) {
    base_type : array;
    data_type : bit;
    bit_width : 32;
    bit_from : 31;
    bit_to : 0;
    downto : true;
  }
  /* uts_dec5to32_conv: characterized from inputs e45df739e0ed253e */
  cell (uts_dec5to32_conv) {
    area : 2420.4;
    dont_touch : true;
    dont_use : true;
    cell_leakage_power : 93849;
    pin (CLK) {
      direction : "input";
      clock : true;
      capacitance : 0.021348;
      max_transition : 0.4;
    }
    pin (SI) {
      direction : "input";
      capacitance : 0.0032327;
      max_transition : 0.4;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (scalar) {
          values ("0.01023");
        }
        fall_constraint (scalar) {
          values ("0.01023");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (scalar) {
          values ("0.18547");
        }
        fall_constraint (scalar) {
          values ("0.18547");
        }
      }
    }
    pin (SE) {
      direction : "input";
      capacitance : 0.040024;
      max_transition : 0.4;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (scalar) {
          values ("0.0489");
        }
        fall_constraint (scalar) {
          values ("0.0489");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (scalar) {
          values ("0.18899");
        }
        fall_constraint (scalar) {
          values ("0.18899");
        }
      }
    }
    pin (A0) {
      direction : "input";
      capacitance : 0.0033362;
      max_transition : 0.4;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (scalar) {
          values ("-0.01789");
        }
        fall_constraint (scalar) {
          values ("-0.01789");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (scalar) {
          values ("0.17141");
        }
        fall_constraint (scalar) {
          values ("0.17141");
        }
      }
    }
    pin (A1) {
      direction : "input";
      capacitance : 0.0035766;
      max_transition : 0.4;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (scalar) {
          values ("-0.01789");
        }
        fall_constraint (scalar) {
          values ("-0.01789");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (scalar) {
          values ("0.17141");
        }
        fall_constraint (scalar) {
          values ("0.17141");
        }
      }
    }
    pin (A2) {
      direction : "input";
      capacitance : 0.003859;
      max_transition : 0.4;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (scalar) {
          values ("-0.01789");
        }
        fall_constraint (scalar) {
          values ("-0.01789");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (scalar) {
          values ("0.17141");
        }
        fall_constraint (scalar) {
          values ("0.17141");
        }
      }
    }
    pin (A3) {
      direction : "input";
      capacitance : 0.0047365;
      max_transition : 0.4;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (scalar) {
          values ("-0.01789");
        }
        fall_constraint (scalar) {
          values ("-0.01789");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (scalar) {
          values ("0.17141");
        }
        fall_constraint (scalar) {
          values ("0.17141");
        }
      }
    }
    pin (A4) {
      direction : "input";
      capacitance : 0.0043494;
      max_transition : 0.4;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (scalar) {
          values ("-0.01789");
        }
        fall_constraint (scalar) {
          values ("-0.01789");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (scalar) {
          values ("0.17141");
        }
        fall_constraint (scalar) {
          values ("0.17141");
        }
      }
    }
    pin (EN) {
      direction : "input";
      capacitance : 0.0063877;
      max_transition : 0.4;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (scalar) {
          values ("-0.01789");
        }
        fall_constraint (scalar) {
          values ("-0.01789");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (scalar) {
          values ("0.17141");
        }
        fall_constraint (scalar) {
          values ("0.17141");
        }
      }
    }
    pin (RN) {
      direction : "input";
      capacitance : 0.038872;
      max_transition : 0.4;
      timing () {
        related_pin : "CLK";
        timing_type : recovery_rising;
        rise_constraint (scalar) {
          values ("-0.14094");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : removal_rising;
        rise_constraint (scalar) {
          values ("0.19602");
        }
      }
    }
    pin (SO) {
      direction : "output";
      max_capacitance : 0.05;
      timing () {
        related_pin : "CLK";
        timing_sense : non_unate;
        timing_type : rising_edge;
        cell_rise (MDELAY) {
          index_1 ("0.04, 0.15, 0.4");
          index_2 ("0.01, 0.025, 0.05");
          values ( \
            "0.48236, 0.54365, 0.64311", \
            "0.53074, 0.59204, 0.69152", \
            "0.61488, 0.67621, 0.77605" \
          );
        }
        rise_transition (MDELAY) {
          index_1 ("0.04, 0.15, 0.4");
          index_2 ("0.01, 0.025, 0.05");
          values ( \
            "0.20923, 0.29973, 0.44243", \
            "0.20921, 0.29974, 0.44402", \
            "0.20991, 0.30091, 0.44425" \
          );
        }
        cell_fall (MDELAY) {
          index_1 ("0.04, 0.15, 0.4");
          index_2 ("0.01, 0.025, 0.05");
          values ( \
            "0.42441, 0.46856, 0.5382", \
            "0.47289, 0.51702, 0.58662", \
            "0.55703, 0.60114, 0.67068" \
          );
        }
        fall_transition (MDELAY) {
          index_1 ("0.04, 0.15, 0.4");
          index_2 ("0.01, 0.025, 0.05");
          values ( \
            "0.13999, 0.19544, 0.28806", \
            "0.13997, 0.19542, 0.28805", \
            "0.13996, 0.19517, 0.28739" \
          );
        }
      }
    }
    bus (WL) {
      bus_type : uts_dec5to32_conv_WL;
      direction : "output";
      max_capacitance : 0.05;
      timing () {
        related_pin : "CLK";
        timing_sense : non_unate;
        timing_type : rising_edge;
        cell_rise (MDELAY) {
          index_1 ("0.04, 0.15, 0.4");
          index_2 ("0.01, 0.025, 0.05");
          values ( \
            "0.3293, 0.35407, 0.39082", \
            "0.37772, 0.40248, 0.43926", \
            "0.46175, 0.48651, 0.52328" \
          );
        }
        rise_transition (MDELAY) {
          index_1 ("0.04, 0.15, 0.4");
          index_2 ("0.01, 0.025, 0.05");
          values ( \
            "0.04295, 0.06949, 0.11729", \
            "0.04303, 0.06954, 0.1173", \
            "0.04303, 0.06954, 0.11731" \
          );
        }
        cell_fall (MDELAY) {
          index_1 ("0.04, 0.15, 0.4");
          index_2 ("0.01, 0.025, 0.05");
          values ( \
            "0.3382, 0.35958, 0.38979", \
            "0.38661, 0.40799, 0.4382", \
            "0.47049, 0.49187, 0.52208" \
          );
        }
        fall_transition (MDELAY) {
          index_1 ("0.04, 0.15, 0.4");
          index_2 ("0.01, 0.025, 0.05");
          values ( \
            "0.03548, 0.05623, 0.09118", \
            "0.03558, 0.0562, 0.09117", \
            "0.0356, 0.05618, 0.09116" \
          );
        }
      }
    }
  }
  /* uts_dec5to32_dio: characterized from inputs 73defe06f1dccec3 */
  cell (uts_dec5to32_dio) {
    area : 2503.9;
    dont_touch : true;
    dont_use : true;
    cell_leakage_power : 1.4544e+05;
    pin (CLK) {
      direction : "input";
      clock : true;
      capacitance : 0.018671;
      max_transition : 0.4;
    }
    pin (SI) {
      direction : "input";
      capacitance : 0.0032327;
      max_transition : 0.4;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (scalar) {
          values ("0.02338");
        }
        fall_constraint (scalar) {
          values ("0.02338");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (scalar) {
          values ("0.20045");
        }
        fall_constraint (scalar) {
          values ("0.20045");
        }
      }
    }
    pin (SE) {
      direction : "input";
      capacitance : 0.0406;
      max_transition : 0.4;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (scalar) {
          values ("0.06205");
        }
        fall_constraint (scalar) {
          values ("0.06205");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (scalar) {
          values ("0.20397");
        }
        fall_constraint (scalar) {
          values ("0.20397");
        }
      }
    }
    pin (A0) {
      direction : "input";
      capacitance : 0.0033351;
      max_transition : 0.4;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (scalar) {
          values ("-0.00123");
        }
        fall_constraint (scalar) {
          values ("-0.00123");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (scalar) {
          values ("0.18991");
        }
        fall_constraint (scalar) {
          values ("0.18991");
        }
      }
    }
    pin (A1) {
      direction : "input";
      capacitance : 0.0033557;
      max_transition : 0.4;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (scalar) {
          values ("-0.00123");
        }
        fall_constraint (scalar) {
          values ("-0.00123");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (scalar) {
          values ("0.18991");
        }
        fall_constraint (scalar) {
          values ("0.18991");
        }
      }
    }
    pin (A2) {
      direction : "input";
      capacitance : 0.0038563;
      max_transition : 0.4;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (scalar) {
          values ("-0.00123");
        }
        fall_constraint (scalar) {
          values ("-0.00123");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (scalar) {
          values ("0.18991");
        }
        fall_constraint (scalar) {
          values ("0.18991");
        }
      }
    }
    pin (A3) {
      direction : "input";
      capacitance : 0.0044831;
      max_transition : 0.4;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (scalar) {
          values ("-0.00123");
        }
        fall_constraint (scalar) {
          values ("-0.00123");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (scalar) {
          values ("0.18991");
        }
        fall_constraint (scalar) {
          values ("0.18991");
        }
      }
    }
    pin (A4) {
      direction : "input";
      capacitance : 0.0043496;
      max_transition : 0.4;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (scalar) {
          values ("-0.00123");
        }
        fall_constraint (scalar) {
          values ("-0.00123");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (scalar) {
          values ("0.18991");
        }
        fall_constraint (scalar) {
          values ("0.18991");
        }
      }
    }
    pin (EN) {
      direction : "input";
      capacitance : 0.0052016;
      max_transition : 0.4;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (scalar) {
          values ("-0.00123");
        }
        fall_constraint (scalar) {
          values ("-0.00123");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (scalar) {
          values ("0.18991");
        }
        fall_constraint (scalar) {
          values ("0.18991");
        }
      }
    }
    pin (RN) {
      direction : "input";
      capacitance : 0.040376;
      max_transition : 0.4;
      timing () {
        related_pin : "CLK";
        timing_type : recovery_rising;
        rise_constraint (scalar) {
          values ("-0.12077");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : removal_rising;
        rise_constraint (scalar) {
          values ("0.21452");
        }
      }
    }
    pin (SO) {
      direction : "output";
      max_capacitance : 0.05;
      timing () {
        related_pin : "CLK";
        timing_sense : non_unate;
        timing_type : rising_edge;
        cell_rise (MDELAY) {
          index_1 ("0.04, 0.15, 0.4");
          index_2 ("0.01, 0.025, 0.05");
          values ( \
            "0.44019, 0.50112, 0.60169", \
            "0.48865, 0.54958, 0.65013", \
            "0.57315, 0.63404, 0.73464" \
          );
        }
        rise_transition (MDELAY) {
          index_1 ("0.04, 0.15, 0.4");
          index_2 ("0.01, 0.025, 0.05");
          values ( \
            "0.19473, 0.28831, 0.43589", \
            "0.19473, 0.28832, 0.43608", \
            "0.19486, 0.28858, 0.43628" \
          );
        }
        cell_fall (MDELAY) {
          index_1 ("0.04, 0.15, 0.4");
          index_2 ("0.01, 0.025, 0.05");
          values ( \
            "0.43784, 0.48078, 0.54957", \
            "0.48633, 0.52927, 0.59805", \
            "0.57086, 0.61378, 0.68253" \
          );
        }
        fall_transition (MDELAY) {
          index_1 ("0.04, 0.15, 0.4");
          index_2 ("0.01, 0.025, 0.05");
          values ( \
            "0.1301, 0.18576, 0.28076", \
            "0.13004, 0.18574, 0.28076", \
            "0.13, 0.18563, 0.28059" \
          );
        }
      }
    }
    bus (WL) {
      bus_type : uts_dec5to32_dio_WL;
      direction : "output";
      max_capacitance : 0.05;
      timing () {
        related_pin : "CLK";
        timing_sense : non_unate;
        timing_type : rising_edge;
        cell_rise (MDELAY) {
          index_1 ("0.04, 0.15, 0.4");
          index_2 ("0.01, 0.025, 0.05");
          values ( \
            "0.36181, 0.39148, 0.43158", \
            "0.41021, 0.43989, 0.47999", \
            "0.49466, 0.52436, 0.56447" \
          );
        }
        rise_transition (MDELAY) {
          index_1 ("0.04, 0.15, 0.4");
          index_2 ("0.01, 0.025, 0.05");
          values ( \
            "0.05788, 0.08406, 0.12953", \
            "0.0579, 0.08406, 0.12956", \
            "0.05795, 0.08415, 0.12959" \
          );
        }
        cell_fall (MDELAY) {
          index_1 ("0.04, 0.15, 0.4");
          index_2 ("0.01, 0.025, 0.05");
          values ( \
            "0.40573, 0.42712, 0.45729", \
            "0.4541, 0.47549, 0.50566", \
            "0.53822, 0.55962, 0.58978" \
          );
        }
        fall_transition (MDELAY) {
          index_1 ("0.04, 0.15, 0.4");
          index_2 ("0.01, 0.025, 0.05");
          values ( \
            "0.03651, 0.05666, 0.09129", \
            "0.03647, 0.05669, 0.0913", \
            "0.03643, 0.05671, 0.09131" \
          );
        }
      }
    }
  }
}
