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
  /* uts_dec5to32_conv: characterized from inputs 88f90de919701be7 */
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
            "0.48299, 0.54429, 0.64376", \
            "0.53136, 0.59268, 0.69217", \
            "0.61562, 0.67695, 0.7768" \
          );
        }
        rise_transition (MDELAY) {
          index_1 ("0.04, 0.15, 0.4");
          index_2 ("0.01, 0.025, 0.05");
          values ( \
            "0.20927, 0.29976, 0.44244", \
            "0.20926, 0.29977, 0.44405", \
            "0.20997, 0.30093, 0.44427" \
          );
        }
        cell_fall (MDELAY) {
          index_1 ("0.04, 0.15, 0.4");
          index_2 ("0.01, 0.025, 0.05");
          values ( \
            "0.42445, 0.4686, 0.53823", \
            "0.47292, 0.51705, 0.58665", \
            "0.55706, 0.60117, 0.67071" \
          );
        }
        fall_transition (MDELAY) {
          index_1 ("0.04, 0.15, 0.4");
          index_2 ("0.01, 0.025, 0.05");
          values ( \
            "0.13998, 0.19544, 0.28805", \
            "0.13997, 0.19541, 0.28805", \
            "0.13996, 0.19516, 0.28739" \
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
            "0.3293, 0.35406, 0.39082", \
            "0.37772, 0.40247, 0.43925", \
            "0.46174, 0.48651, 0.52328" \
          );
        }
        rise_transition (MDELAY) {
          index_1 ("0.04, 0.15, 0.4");
          index_2 ("0.01, 0.025, 0.05");
          values ( \
            "0.04295, 0.06948, 0.11729", \
            "0.04304, 0.06954, 0.1173", \
            "0.04303, 0.06954, 0.11732" \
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
  /* uts_dec5to32_dio: characterized from inputs 3627a8e6c5cc5a02 */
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
            "0.44081, 0.50178, 0.60236", \
            "0.48929, 0.55026, 0.65081", \
            "0.57379, 0.63473, 0.73534" \
          );
        }
        rise_transition (MDELAY) {
          index_1 ("0.04, 0.15, 0.4");
          index_2 ("0.01, 0.025, 0.05");
          values ( \
            "0.19477, 0.28837, 0.43589", \
            "0.19481, 0.28837, 0.43609", \
            "0.19491, 0.28863, 0.43629" \
          );
        }
        cell_fall (MDELAY) {
          index_1 ("0.04, 0.15, 0.4");
          index_2 ("0.01, 0.025, 0.05");
          values ( \
            "0.43789, 0.48083, 0.54963", \
            "0.48638, 0.52931, 0.5981", \
            "0.5709, 0.61382, 0.68257" \
          );
        }
        fall_transition (MDELAY) {
          index_1 ("0.04, 0.15, 0.4");
          index_2 ("0.01, 0.025, 0.05");
          values ( \
            "0.13009, 0.18576, 0.28076", \
            "0.13003, 0.18573, 0.28077", \
            "0.13, 0.18562, 0.28058" \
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
            "0.3618, 0.39148, 0.43157", \
            "0.41021, 0.43989, 0.47999", \
            "0.49466, 0.52436, 0.56447" \
          );
        }
        rise_transition (MDELAY) {
          index_1 ("0.04, 0.15, 0.4");
          index_2 ("0.01, 0.025, 0.05");
          values ( \
            "0.05787, 0.08407, 0.12952", \
            "0.05789, 0.08406, 0.12956", \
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
            "0.03643, 0.05672, 0.09132" \
          );
        }
      }
    }
  }
}
