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
  /* uts_dec5to32_conv: characterized from inputs 2a4f7caddfa12c03 */
  cell (uts_dec5to32_conv) {
    area : 2420.4;
    dont_touch : true;
    dont_use : true;
    cell_leakage_power : 1.3343e+05;
    pin (CLK) {
      direction : "input";
      clock : true;
      capacitance : 0.020631;
      max_transition : 0.4;
    }
    pin (SI) {
      direction : "input";
      capacitance : 0.00311;
      max_transition : 0.4;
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
      max_transition : 0.4;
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
      max_transition : 0.4;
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
      max_transition : 0.4;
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
      max_transition : 0.4;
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
      max_transition : 0.4;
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
      max_transition : 0.4;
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
      max_transition : 0.4;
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
      max_transition : 0.4;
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
      max_capacitance : 0.05;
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
  /* uts_dec5to32_dio: characterized from inputs 77829286fa885632 */
  cell (uts_dec5to32_dio) {
    area : 2503.9;
    dont_touch : true;
    dont_use : true;
    cell_leakage_power : 1.7527e+05;
    pin (CLK) {
      direction : "input";
      clock : true;
      capacitance : 0.017955;
      max_transition : 0.4;
    }
    pin (SI) {
      direction : "input";
      capacitance : 0.00311;
      max_transition : 0.4;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (scalar) {
          values ("0.03795");
        }
        fall_constraint (scalar) {
          values ("0.03795");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (scalar) {
          values ("0.26323");
        }
        fall_constraint (scalar) {
          values ("0.26323");
        }
      }
    }
    pin (SE) {
      direction : "input";
      capacitance : 0.039671;
      max_transition : 0.4;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (scalar) {
          values ("0.10474");
        }
        fall_constraint (scalar) {
          values ("0.10474");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (scalar) {
          values ("0.27026");
        }
        fall_constraint (scalar) {
          values ("0.27026");
        }
      }
    }
    pin (A0) {
      direction : "input";
      capacitance : 0.0031729;
      max_transition : 0.4;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (scalar) {
          values ("-0.00073");
        }
        fall_constraint (scalar) {
          values ("-0.00073");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (scalar) {
          values ("0.24565");
        }
        fall_constraint (scalar) {
          values ("0.24565");
        }
      }
    }
    pin (A1) {
      direction : "input";
      capacitance : 0.0031936;
      max_transition : 0.4;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (scalar) {
          values ("-0.00073");
        }
        fall_constraint (scalar) {
          values ("-0.00073");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (scalar) {
          values ("0.24565");
        }
        fall_constraint (scalar) {
          values ("0.24565");
        }
      }
    }
    pin (A2) {
      direction : "input";
      capacitance : 0.003694;
      max_transition : 0.4;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (scalar) {
          values ("-0.00073");
        }
        fall_constraint (scalar) {
          values ("-0.00073");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (scalar) {
          values ("0.24565");
        }
        fall_constraint (scalar) {
          values ("0.24565");
        }
      }
    }
    pin (A3) {
      direction : "input";
      capacitance : 0.0043219;
      max_transition : 0.4;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (scalar) {
          values ("-0.00073");
        }
        fall_constraint (scalar) {
          values ("-0.00073");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (scalar) {
          values ("0.24565");
        }
        fall_constraint (scalar) {
          values ("0.24565");
        }
      }
    }
    pin (A4) {
      direction : "input";
      capacitance : 0.0041871;
      max_transition : 0.4;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (scalar) {
          values ("-0.00073");
        }
        fall_constraint (scalar) {
          values ("-0.00073");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (scalar) {
          values ("0.24565");
        }
        fall_constraint (scalar) {
          values ("0.24565");
        }
      }
    }
    pin (EN) {
      direction : "input";
      capacitance : 0.0050402;
      max_transition : 0.4;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (scalar) {
          values ("-0.00073");
        }
        fall_constraint (scalar) {
          values ("-0.00073");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (scalar) {
          values ("0.24565");
        }
        fall_constraint (scalar) {
          values ("0.24565");
        }
      }
    }
    pin (RN) {
      direction : "input";
      capacitance : 0.03922;
      max_transition : 0.4;
      timing () {
        related_pin : "CLK";
        timing_type : recovery_rising;
        rise_constraint (scalar) {
          values ("-0.14838");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : removal_rising;
        rise_constraint (scalar) {
          values ("0.29135");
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
            "0.6916, 0.78719, 0.94429", \
            "0.74501, 0.84092, 0.99868", \
            "0.85156, 0.94776, 1.1052" \
          );
        }
        rise_transition (MDELAY) {
          index_1 ("0.04, 0.15, 0.4");
          index_2 ("0.01, 0.025, 0.05");
          values ( \
            "0.29515, 0.43984, 0.65602", \
            "0.29596, 0.43983, 0.65483", \
            "0.29594, 0.43926, 0.65497" \
          );
        }
        cell_fall (MDELAY) {
          index_1 ("0.04, 0.15, 0.4");
          index_2 ("0.01, 0.025, 0.05");
          values ( \
            "0.68814, 0.7593, 0.87436", \
            "0.73867, 0.80982, 0.92467", \
            "0.84424, 0.91529, 1.0302" \
          );
        }
        fall_transition (MDELAY) {
          index_1 ("0.04, 0.15, 0.4");
          index_2 ("0.01, 0.025, 0.05");
          values ( \
            "0.21201, 0.30506, 0.46247", \
            "0.21196, 0.30452, 0.46249", \
            "0.21161, 0.30465, 0.46276" \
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
            "0.56768, 0.61444, 0.67739", \
            "0.61803, 0.66478, 0.72773", \
            "0.72369, 0.77047, 0.83344" \
          );
        }
        rise_transition (MDELAY) {
          index_1 ("0.04, 0.15, 0.4");
          index_2 ("0.01, 0.025, 0.05");
          values ( \
            "0.09146, 0.13184, 0.20208", \
            "0.09146, 0.13186, 0.2021", \
            "0.09154, 0.13193, 0.20215" \
          );
        }
        cell_fall (MDELAY) {
          index_1 ("0.04, 0.15, 0.4");
          index_2 ("0.01, 0.025, 0.05");
          values ( \
            "0.62897, 0.66344, 0.71288", \
            "0.6793, 0.71377, 0.7632", \
            "0.78444, 0.81891, 0.86834" \
          );
        }
        fall_transition (MDELAY) {
          index_1 ("0.04, 0.15, 0.4");
          index_2 ("0.01, 0.025, 0.05");
          values ( \
            "0.05769, 0.09118, 0.14902", \
            "0.05765, 0.0912, 0.149", \
            "0.05768, 0.09117, 0.14902" \
          );
        }
      }
    }
  }
}
