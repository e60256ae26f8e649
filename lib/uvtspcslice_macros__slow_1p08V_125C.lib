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
  /* uts_dec5to32_conv: characterized from inputs a525281384337891 */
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
            "0.75594, 0.85165, 1.0111", \
            "0.80949, 0.90607, 1.0641", \
            "0.92157, 1.0179, 1.1744" \
          );
        }
        rise_transition (MDELAY) {
          index_1 ("0.04, 0.15, 0.4");
          index_2 ("0.01, 0.025, 0.05");
          values ( \
            "0.31786, 0.46386, 0.673", \
            "0.32225, 0.4637, 0.67214", \
            "0.32087, 0.46266, 0.6696" \
          );
        }
        cell_fall (MDELAY) {
          index_1 ("0.04, 0.15, 0.4");
          index_2 ("0.01, 0.025, 0.05");
          values ( \
            "0.67241, 0.74578, 0.86213", \
            "0.72305, 0.79639, 0.91202", \
            "0.82844, 0.90147, 1.0173" \
          );
        }
        fall_transition (MDELAY) {
          index_1 ("0.04, 0.15, 0.4");
          index_2 ("0.01, 0.025, 0.05");
          values ( \
            "0.22828, 0.32039, 0.47115", \
            "0.22826, 0.31829, 0.47134", \
            "0.22703, 0.31875, 0.47237" \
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
            "0.51022, 0.54884, 0.60639", \
            "0.56067, 0.59929, 0.65684", \
            "0.66636, 0.70499, 0.76254" \
          );
        }
        rise_transition (MDELAY) {
          index_1 ("0.04, 0.15, 0.4");
          index_2 ("0.01, 0.025, 0.05");
          values ( \
            "0.06634, 0.10751, 0.18159", \
            "0.06629, 0.10752, 0.18158", \
            "0.06631, 0.10753, 0.18161" \
          );
        }
        cell_fall (MDELAY) {
          index_1 ("0.04, 0.15, 0.4");
          index_2 ("0.01, 0.025, 0.05");
          values ( \
            "0.52788, 0.56236, 0.61195", \
            "0.57838, 0.61286, 0.66245", \
            "0.68434, 0.71882, 0.76841" \
          );
        }
        fall_transition (MDELAY) {
          index_1 ("0.04, 0.15, 0.4");
          index_2 ("0.01, 0.025, 0.05");
          values ( \
            "0.05632, 0.09057, 0.14889", \
            "0.05636, 0.09056, 0.14891", \
            "0.05634, 0.09054, 0.14892" \
          );
        }
      }
    }
  }
  /* uts_dec5to32_dio: characterized from inputs be06671530dac040 */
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
            "0.69053, 0.78603, 0.94311", \
            "0.7433, 0.83905, 0.99677", \
            "0.85381, 0.95018, 1.1077" \
          );
        }
        rise_transition (MDELAY) {
          index_1 ("0.04, 0.15, 0.4");
          index_2 ("0.01, 0.025, 0.05");
          values ( \
            "0.29506, 0.43978, 0.65632", \
            "0.2958, 0.43968, 0.65532", \
            "0.29624, 0.43951, 0.65439" \
          );
        }
        cell_fall (MDELAY) {
          index_1 ("0.04, 0.15, 0.4");
          index_2 ("0.01, 0.025, 0.05");
          values ( \
            "0.68802, 0.75919, 0.87425", \
            "0.73858, 0.80973, 0.92458", \
            "0.84417, 0.91522, 1.0301" \
          );
        }
        fall_transition (MDELAY) {
          index_1 ("0.04, 0.15, 0.4");
          index_2 ("0.01, 0.025, 0.05");
          values ( \
            "0.21203, 0.30508, 0.46249", \
            "0.21198, 0.30453, 0.46251", \
            "0.21163, 0.30466, 0.46276" \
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
            "0.5677, 0.61446, 0.6774", \
            "0.61804, 0.6648, 0.72774", \
            "0.72374, 0.77052, 0.83349" \
          );
        }
        rise_transition (MDELAY) {
          index_1 ("0.04, 0.15, 0.4");
          index_2 ("0.01, 0.025, 0.05");
          values ( \
            "0.09146, 0.13185, 0.20208", \
            "0.09146, 0.13185, 0.2021", \
            "0.09155, 0.13193, 0.20216" \
          );
        }
        cell_fall (MDELAY) {
          index_1 ("0.04, 0.15, 0.4");
          index_2 ("0.01, 0.025, 0.05");
          values ( \
            "0.62897, 0.66344, 0.71287", \
            "0.6793, 0.71377, 0.7632", \
            "0.78444, 0.81891, 0.86834" \
          );
        }
        fall_transition (MDELAY) {
          index_1 ("0.04, 0.15, 0.4");
          index_2 ("0.01, 0.025, 0.05");
          values ( \
            "0.05769, 0.09119, 0.14901", \
            "0.05765, 0.0912, 0.149", \
            "0.05768, 0.09117, 0.14902" \
          );
        }
      }
    }
  }
}
