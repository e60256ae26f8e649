/* uvtspcslice decoder macros, ss (mos_ss, 1.08 V, 125 C): timing models from ngspice runs of the
   Magic-extracted macros (uvtspcslice.macro_char; generated, do not edit).
   Input setup/hold/recovery/removal: the register flop's characterized constraints
   shifted by the clock insertion delay measured on the extracted macro. */
library (uvtspcslice_macros_slow_1p08V_125C) {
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
  nom_temperature : 125;
  nom_voltage : 1.08;
  operating_conditions (uvtspcslice_macros_slow_1p08V_125C) {
    process : 1;
    temperature : 125;
    voltage : 1.08;
  }
  default_operating_conditions : uvtspcslice_macros_slow_1p08V_125C;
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
  /* uts_dec5to32_conv: characterized from inputs 7b209a1fcf6604dd */
  cell (uts_dec5to32_conv) {
    area : 2420.4;
    dont_touch : true;
    dont_use : true;
    cell_leakage_power : 1.3799e+05;
    pin (CLK) {
      direction : "input";
      clock : true;
      capacitance : 0.020631;
    }
    pin (SI) {
      direction : "input";
      capacitance : 0.00311;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (scalar) {
          values ("0.01863");
        }
        fall_constraint (scalar) {
          values ("0.01863");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (scalar) {
          values ("0.24738");
        }
        fall_constraint (scalar) {
          values ("0.24738");
        }
      }
    }
    pin (SE) {
      direction : "input";
      capacitance : 0.039095;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (scalar) {
          values ("0.08543");
        }
        fall_constraint (scalar) {
          values ("0.08543");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (scalar) {
          values ("0.25442");
        }
        fall_constraint (scalar) {
          values ("0.25442");
        }
      }
    }
    pin (A0) {
      direction : "input";
      capacitance : 0.0031741;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (scalar) {
          values ("-0.02004");
        }
        fall_constraint (scalar) {
          values ("-0.02004");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (scalar) {
          values ("0.22629");
        }
        fall_constraint (scalar) {
          values ("0.22629");
        }
      }
    }
    pin (A1) {
      direction : "input";
      capacitance : 0.0034145;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (scalar) {
          values ("-0.02004");
        }
        fall_constraint (scalar) {
          values ("-0.02004");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (scalar) {
          values ("0.22629");
        }
        fall_constraint (scalar) {
          values ("0.22629");
        }
      }
    }
    pin (A2) {
      direction : "input";
      capacitance : 0.0036967;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (scalar) {
          values ("-0.02004");
        }
        fall_constraint (scalar) {
          values ("-0.02004");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (scalar) {
          values ("0.22629");
        }
        fall_constraint (scalar) {
          values ("0.22629");
        }
      }
    }
    pin (A3) {
      direction : "input";
      capacitance : 0.0045752;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (scalar) {
          values ("-0.02004");
        }
        fall_constraint (scalar) {
          values ("-0.02004");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (scalar) {
          values ("0.22629");
        }
        fall_constraint (scalar) {
          values ("0.22629");
        }
      }
    }
    pin (A4) {
      direction : "input";
      capacitance : 0.0041869;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (scalar) {
          values ("-0.02004");
        }
        fall_constraint (scalar) {
          values ("-0.02004");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (scalar) {
          values ("0.22629");
        }
        fall_constraint (scalar) {
          values ("0.22629");
        }
      }
    }
    pin (EN) {
      direction : "input";
      capacitance : 0.0062263;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (scalar) {
          values ("-0.02004");
        }
        fall_constraint (scalar) {
          values ("-0.02004");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (scalar) {
          values ("0.22629");
        }
        fall_constraint (scalar) {
          values ("0.22629");
        }
      }
    }
    pin (RN) {
      direction : "input";
      capacitance : 0.037715;
      timing () {
        related_pin : "CLK";
        timing_type : recovery_rising;
        rise_constraint (scalar) {
          values ("-0.18176");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : removal_rising;
        rise_constraint (scalar) {
          values ("0.27199");
        }
      }
    }
    pin (SO) {
      direction : "output";
      timing () {
        related_pin : "CLK";
        timing_sense : non_unate;
        timing_type : rising_edge;
        cell_rise (MDELAY) {
          index_1 ("0.04, 0.15, 0.4");
          index_2 ("0.01, 0.025, 0.05");
          values ( \
            "0.75714, 0.85286, 1.0124", \
            "0.81155, 0.9082, 1.0663", \
            "0.91916, 1.0155, 1.1719" \
          );
        }
        rise_transition (MDELAY) {
          index_1 ("0.04, 0.15, 0.4");
          index_2 ("0.01, 0.025, 0.05");
          values ( \
            "0.31795, 0.46395, 0.6728", \
            "0.32246, 0.46385, 0.67178", \
            "0.32068, 0.46247, 0.67008" \
          );
        }
        cell_fall (MDELAY) {
          index_1 ("0.04, 0.15, 0.4");
          index_2 ("0.01, 0.025, 0.05");
          values ( \
            "0.67248, 0.74585, 0.8622", \
            "0.72311, 0.79645, 0.91208", \
            "0.82848, 0.90152, 1.0173" \
          );
        }
        fall_transition (MDELAY) {
          index_1 ("0.04, 0.15, 0.4");
          index_2 ("0.01, 0.025, 0.05");
          values ( \
            "0.22827, 0.32039, 0.47114", \
            "0.22825, 0.31828, 0.47133", \
            "0.22703, 0.31874, 0.47237" \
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
            "0.51021, 0.54883, 0.60638", \
            "0.56065, 0.59928, 0.65682", \
            "0.66631, 0.70493, 0.76248" \
          );
        }
        rise_transition (MDELAY) {
          index_1 ("0.04, 0.15, 0.4");
          index_2 ("0.01, 0.025, 0.05");
          values ( \
            "0.06635, 0.10751, 0.18159", \
            "0.0663, 0.10752, 0.18158", \
            "0.0663, 0.10753, 0.18161" \
          );
        }
        cell_fall (MDELAY) {
          index_1 ("0.04, 0.15, 0.4");
          index_2 ("0.01, 0.025, 0.05");
          values ( \
            "0.52788, 0.56237, 0.61195", \
            "0.57838, 0.61287, 0.66245", \
            "0.68434, 0.71883, 0.76841" \
          );
        }
        fall_transition (MDELAY) {
          index_1 ("0.04, 0.15, 0.4");
          index_2 ("0.01, 0.025, 0.05");
          values ( \
            "0.05631, 0.09056, 0.1489", \
            "0.05636, 0.09056, 0.14891", \
            "0.05634, 0.09055, 0.14892" \
          );
        }
      }
    }
  }
  /* uts_dec5to32_dio: characterized from inputs 1d13c1f5d8303021 */
  cell (uts_dec5to32_dio) {
    area : 2503.9;
    dont_touch : true;
    dont_use : true;
    cell_leakage_power : 1.8059e+05;
    pin (CLK) {
      direction : "input";
      clock : true;
      capacitance : 0.017954;
    }
    pin (SI) {
      direction : "input";
      capacitance : 0.00311;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (scalar) {
          values ("0.03327");
        }
        fall_constraint (scalar) {
          values ("0.03327");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (scalar) {
          values ("0.26791");
        }
        fall_constraint (scalar) {
          values ("0.26791");
        }
      }
    }
    pin (SE) {
      direction : "input";
      capacitance : 0.039671;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (scalar) {
          values ("0.10006");
        }
        fall_constraint (scalar) {
          values ("0.10006");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (scalar) {
          values ("0.27494");
        }
        fall_constraint (scalar) {
          values ("0.27494");
        }
      }
    }
    pin (A0) {
      direction : "input";
      capacitance : 0.0031729;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (scalar) {
          values ("-0.00541");
        }
        fall_constraint (scalar) {
          values ("-0.00541");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (scalar) {
          values ("0.25033");
        }
        fall_constraint (scalar) {
          values ("0.25033");
        }
      }
    }
    pin (A1) {
      direction : "input";
      capacitance : 0.0031936;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (scalar) {
          values ("-0.00541");
        }
        fall_constraint (scalar) {
          values ("-0.00541");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (scalar) {
          values ("0.25033");
        }
        fall_constraint (scalar) {
          values ("0.25033");
        }
      }
    }
    pin (A2) {
      direction : "input";
      capacitance : 0.003694;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (scalar) {
          values ("-0.00541");
        }
        fall_constraint (scalar) {
          values ("-0.00541");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (scalar) {
          values ("0.25033");
        }
        fall_constraint (scalar) {
          values ("0.25033");
        }
      }
    }
    pin (A3) {
      direction : "input";
      capacitance : 0.0043219;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (scalar) {
          values ("-0.00541");
        }
        fall_constraint (scalar) {
          values ("-0.00541");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (scalar) {
          values ("0.25033");
        }
        fall_constraint (scalar) {
          values ("0.25033");
        }
      }
    }
    pin (A4) {
      direction : "input";
      capacitance : 0.0041871;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (scalar) {
          values ("-0.00541");
        }
        fall_constraint (scalar) {
          values ("-0.00541");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (scalar) {
          values ("0.25033");
        }
        fall_constraint (scalar) {
          values ("0.25033");
        }
      }
    }
    pin (EN) {
      direction : "input";
      capacitance : 0.0050402;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (scalar) {
          values ("-0.00541");
        }
        fall_constraint (scalar) {
          values ("-0.00541");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (scalar) {
          values ("0.25033");
        }
        fall_constraint (scalar) {
          values ("0.25033");
        }
      }
    }
    pin (RN) {
      direction : "input";
      capacitance : 0.03922;
      timing () {
        related_pin : "CLK";
        timing_type : recovery_rising;
        rise_constraint (scalar) {
          values ("-0.15306");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : removal_rising;
        rise_constraint (scalar) {
          values ("0.29603");
        }
      }
    }
    pin (SO) {
      direction : "output";
      timing () {
        related_pin : "CLK";
        timing_sense : non_unate;
        timing_type : rising_edge;
        cell_rise (MDELAY) {
          index_1 ("0.04, 0.15, 0.4");
          index_2 ("0.01, 0.025, 0.05");
          values ( \
            "0.702, 0.79776, 0.95498", \
            "0.75562, 0.85173, 1.0097", \
            "0.86098, 0.95729, 1.1149" \
          );
        }
        rise_transition (MDELAY) {
          index_1 ("0.04, 0.15, 0.4");
          index_2 ("0.01, 0.025, 0.05");
          values ( \
            "0.29492, 0.43943, 0.65419", \
            "0.29584, 0.43965, 0.65294", \
            "0.2956, 0.43899, 0.65342" \
          );
        }
        cell_fall (MDELAY) {
          index_1 ("0.04, 0.15, 0.4");
          index_2 ("0.01, 0.025, 0.05");
          values ( \
            "0.69936, 0.77061, 0.88573", \
            "0.74989, 0.82113, 0.936", \
            "0.85534, 0.92648, 1.0415" \
          );
        }
        fall_transition (MDELAY) {
          index_1 ("0.04, 0.15, 0.4");
          index_2 ("0.01, 0.025, 0.05");
          values ( \
            "0.212, 0.30509, 0.4623", \
            "0.21196, 0.3045, 0.46232", \
            "0.21163, 0.30466, 0.4626" \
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
            "0.46612, 0.50511, 0.56297", \
            "0.51645, 0.55545, 0.61331", \
            "0.62197, 0.66096, 0.71883" \
          );
        }
        rise_transition (MDELAY) {
          index_1 ("0.04, 0.15, 0.4");
          index_2 ("0.01, 0.025, 0.05");
          values ( \
            "0.06638, 0.10816, 0.1826", \
            "0.06639, 0.10814, 0.18261", \
            "0.06635, 0.10812, 0.1826" \
          );
        }
        cell_fall (MDELAY) {
          index_1 ("0.04, 0.15, 0.4");
          index_2 ("0.01, 0.025, 0.05");
          values ( \
            "0.66253, 0.69799, 0.74809", \
            "0.71286, 0.74832, 0.79842", \
            "0.81789, 0.85335, 0.90345" \
          );
        }
        fall_transition (MDELAY) {
          index_1 ("0.04, 0.15, 0.4");
          index_2 ("0.01, 0.025, 0.05");
          values ( \
            "0.05872, 0.0922, 0.14985", \
            "0.0587, 0.0922, 0.14983", \
            "0.05876, 0.0922, 0.14985" \
          );
        }
      }
    }
  }
}
