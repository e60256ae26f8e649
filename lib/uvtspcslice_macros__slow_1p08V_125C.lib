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
  /* uts_dec5to32_conv: characterized from inputs 2dd9b9c4c6124115 */
  cell (uts_dec5to32_conv) {
    area : 2420.4;
    dont_touch : true;
    dont_use : true;
    cell_leakage_power : 1.308e+05;
    pin (CLK) {
      direction : "input";
      clock : true;
      capacitance : 0.02067;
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
          values ("0.01153");
        }
        fall_constraint (scalar) {
          values ("0.01153");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (scalar) {
          values ("0.31425");
        }
        fall_constraint (scalar) {
          values ("0.31425");
        }
      }
    }
    pin (SE) {
      direction : "input";
      capacitance : 0.039094;
      max_transition : 0.4;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (scalar) {
          values ("0.07833");
        }
        fall_constraint (scalar) {
          values ("0.07833");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (scalar) {
          values ("0.3248");
        }
        fall_constraint (scalar) {
          values ("0.3248");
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
          values ("-0.02714");
        }
        fall_constraint (scalar) {
          values ("-0.02714");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (scalar) {
          values ("0.30722");
        }
        fall_constraint (scalar) {
          values ("0.30722");
        }
      }
    }
    pin (A1) {
      direction : "input";
      capacitance : 0.0031917;
      max_transition : 0.4;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (scalar) {
          values ("-0.02714");
        }
        fall_constraint (scalar) {
          values ("-0.02714");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (scalar) {
          values ("0.30722");
        }
        fall_constraint (scalar) {
          values ("0.30722");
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
          values ("-0.02714");
        }
        fall_constraint (scalar) {
          values ("-0.02714");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (scalar) {
          values ("0.30722");
        }
        fall_constraint (scalar) {
          values ("0.30722");
        }
      }
    }
    pin (A3) {
      direction : "input";
      capacitance : 0.00437;
      max_transition : 0.4;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (scalar) {
          values ("-0.02714");
        }
        fall_constraint (scalar) {
          values ("-0.02714");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (scalar) {
          values ("0.30722");
        }
        fall_constraint (scalar) {
          values ("0.30722");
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
          values ("-0.02714");
        }
        fall_constraint (scalar) {
          values ("-0.02714");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (scalar) {
          values ("0.30722");
        }
        fall_constraint (scalar) {
          values ("0.30722");
        }
      }
    }
    pin (EN) {
      direction : "input";
      capacitance : 0.0051141;
      max_transition : 0.4;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (scalar) {
          values ("-0.02714");
        }
        fall_constraint (scalar) {
          values ("-0.02714");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (scalar) {
          values ("0.30722");
        }
        fall_constraint (scalar) {
          values ("0.30722");
        }
      }
    }
    pin (RN) {
      direction : "input";
      capacitance : 0.038117;
      max_transition : 0.4;
      timing () {
        related_pin : "CLK";
        timing_type : recovery_rising;
        rise_constraint (scalar) {
          values ("-0.18886");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : removal_rising;
        rise_constraint (scalar) {
          values ("0.27909");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        fall_constraint (scalar) {
          values ("0.70312");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        fall_constraint (scalar) {
          values ("0.015625");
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
            "0.76707, 0.86301, 1.0254", \
            "0.82112, 0.91833, 1.0783", \
            "0.93027, 1.0271, 1.1851" \
          );
        }
        rise_transition (MDELAY) {
          index_1 ("0.04, 0.15, 0.4");
          index_2 ("0.01, 0.025, 0.05");
          values ( \
            "0.3109, 0.45572, 0.64202", \
            "0.31605, 0.45526, 0.64083", \
            "0.31378, 0.45331, 0.63866" \
          );
        }
        cell_fall (MDELAY) {
          index_1 ("0.04, 0.15, 0.4");
          index_2 ("0.01, 0.025, 0.05");
          values ( \
            "0.6762, 0.74555, 0.86148", \
            "0.7268, 0.79612, 0.91124", \
            "0.83165, 0.90057, 1.0158" \
          );
        }
        fall_transition (MDELAY) {
          index_1 ("0.04, 0.15, 0.4");
          index_2 ("0.01, 0.025, 0.05");
          values ( \
            "0.20791, 0.30396, 0.46036", \
            "0.20789, 0.30161, 0.46063", \
            "0.20651, 0.30198, 0.46207" \
          );
        }
      }
      timing () {
        related_pin : "RN";
        timing_sense : positive_unate;
        timing_type : clear;
        cell_fall (MDELAY) {
          index_1 ("0.04, 0.15, 0.4");
          index_2 ("0.01, 0.025, 0.05");
          values ( \
            "0.33635, 0.40686, 0.51739", \
            "0.38324, 0.45444, 0.56532", \
            "0.48663, 0.55617, 0.67189" \
          );
        }
        fall_transition (MDELAY) {
          index_1 ("0.04, 0.15, 0.4");
          index_2 ("0.01, 0.025, 0.05");
          values ( \
            "0.22186, 0.32289, 0.48585", \
            "0.22471, 0.32138, 0.48371", \
            "0.22596, 0.32212, 0.47886" \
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
            "0.52158, 0.5604, 0.61802", \
            "0.57206, 0.61088, 0.66851", \
            "0.67774, 0.71657, 0.77419" \
          );
        }
        rise_transition (MDELAY) {
          index_1 ("0.04, 0.15, 0.4");
          index_2 ("0.01, 0.025, 0.05");
          values ( \
            "0.06744, 0.10822, 0.18196", \
            "0.06745, 0.10821, 0.18195", \
            "0.06747, 0.10817, 0.18196" \
          );
        }
        cell_fall (MDELAY) {
          index_1 ("0.04, 0.15, 0.4");
          index_2 ("0.01, 0.025, 0.05");
          values ( \
            "0.53409, 0.56857, 0.61816", \
            "0.58456, 0.61904, 0.66863", \
            "0.69012, 0.7246, 0.77419" \
          );
        }
        fall_transition (MDELAY) {
          index_1 ("0.04, 0.15, 0.4");
          index_2 ("0.01, 0.025, 0.05");
          values ( \
            "0.05631, 0.09054, 0.14891", \
            "0.05631, 0.09055, 0.14889", \
            "0.05633, 0.09055, 0.1489" \
          );
        }
      }
    }
  }
  /* uts_dec5to32_dio: characterized from inputs 59dd3b12ec3e6f5f */
  cell (uts_dec5to32_dio) {
    area : 2612.7;
    dont_touch : true;
    dont_use : true;
    cell_leakage_power : 1.7431e+05;
    pin (CLK) {
      direction : "input";
      clock : true;
      capacitance : 0.017622;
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
          values ("0.02868");
        }
        fall_constraint (scalar) {
          values ("0.02868");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (scalar) {
          values ("0.33929");
        }
        fall_constraint (scalar) {
          values ("0.33929");
        }
      }
    }
    pin (SE) {
      direction : "input";
      capacitance : 0.039632;
      max_transition : 0.4;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (scalar) {
          values ("0.09547");
        }
        fall_constraint (scalar) {
          values ("0.09547");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (scalar) {
          values ("0.34984");
        }
        fall_constraint (scalar) {
          values ("0.34984");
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
          values ("-0.01");
        }
        fall_constraint (scalar) {
          values ("-0.01");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (scalar) {
          values ("0.33578");
        }
        fall_constraint (scalar) {
          values ("0.33578");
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
          values ("-0.01");
        }
        fall_constraint (scalar) {
          values ("-0.01");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (scalar) {
          values ("0.33578");
        }
        fall_constraint (scalar) {
          values ("0.33578");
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
          values ("-0.01");
        }
        fall_constraint (scalar) {
          values ("-0.01");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (scalar) {
          values ("0.33578");
        }
        fall_constraint (scalar) {
          values ("0.33578");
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
          values ("-0.01");
        }
        fall_constraint (scalar) {
          values ("-0.01");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (scalar) {
          values ("0.33578");
        }
        fall_constraint (scalar) {
          values ("0.33578");
        }
      }
    }
    pin (A4) {
      direction : "input";
      capacitance : 0.0041872;
      max_transition : 0.4;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (scalar) {
          values ("-0.01");
        }
        fall_constraint (scalar) {
          values ("-0.01");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (scalar) {
          values ("0.33578");
        }
        fall_constraint (scalar) {
          values ("0.33578");
        }
      }
    }
    pin (EN) {
      direction : "input";
      capacitance : 0.0050393;
      max_transition : 0.4;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (scalar) {
          values ("-0.01");
        }
        fall_constraint (scalar) {
          values ("-0.01");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (scalar) {
          values ("0.33578");
        }
        fall_constraint (scalar) {
          values ("0.33578");
        }
      }
    }
    pin (RN) {
      direction : "input";
      capacitance : 0.039199;
      max_transition : 0.4;
      timing () {
        related_pin : "CLK";
        timing_type : recovery_rising;
        rise_constraint (scalar) {
          values ("-0.15765");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : removal_rising;
        rise_constraint (scalar) {
          values ("0.30062");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        fall_constraint (scalar) {
          values ("0.82812");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        fall_constraint (scalar) {
          values ("0.015625");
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
            "0.71453, 0.81169, 0.9693", \
            "0.76799, 0.86525, 1.023", \
            "0.87441, 0.97189, 1.1299" \
          );
        }
        rise_transition (MDELAY) {
          index_1 ("0.04, 0.15, 0.4");
          index_2 ("0.01, 0.025, 0.05");
          values ( \
            "0.31332, 0.45208, 0.64696", \
            "0.31345, 0.45218, 0.64511", \
            "0.31331, 0.45237, 0.6455" \
          );
        }
        cell_fall (MDELAY) {
          index_1 ("0.04, 0.15, 0.4");
          index_2 ("0.01, 0.025, 0.05");
          values ( \
            "0.71598, 0.78516, 0.90012", \
            "0.76652, 0.8357, 0.95063", \
            "0.87194, 0.94113, 1.0561" \
          );
        }
        fall_transition (MDELAY) {
          index_1 ("0.04, 0.15, 0.4");
          index_2 ("0.01, 0.025, 0.05");
          values ( \
            "0.20754, 0.30509, 0.46629", \
            "0.2075, 0.30503, 0.46626", \
            "0.20751, 0.30511, 0.46639" \
          );
        }
      }
      timing () {
        related_pin : "RN";
        timing_sense : positive_unate;
        timing_type : clear;
        cell_fall (MDELAY) {
          index_1 ("0.04, 0.15, 0.4");
          index_2 ("0.01, 0.025, 0.05");
          values ( \
            "0.34333, 0.41361, 0.52725", \
            "0.39027, 0.46133, 0.57615", \
            "0.49798, 0.56981, 0.68478" \
          );
        }
        fall_transition (MDELAY) {
          index_1 ("0.04, 0.15, 0.4");
          index_2 ("0.01, 0.025, 0.05");
          values ( \
            "0.22136, 0.31699, 0.48125", \
            "0.22128, 0.31717, 0.4883", \
            "0.22175, 0.31848, 0.4798" \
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
            "0.58801, 0.63493, 0.69803", \
            "0.63838, 0.6853, 0.7484", \
            "0.74384, 0.79078, 0.8539" \
          );
        }
        rise_transition (MDELAY) {
          index_1 ("0.04, 0.15, 0.4");
          index_2 ("0.01, 0.025, 0.05");
          values ( \
            "0.0922, 0.1325, 0.20264", \
            "0.09219, 0.13248, 0.20265", \
            "0.09225, 0.13256, 0.20271" \
          );
        }
        cell_fall (MDELAY) {
          index_1 ("0.04, 0.15, 0.4");
          index_2 ("0.01, 0.025, 0.05");
          values ( \
            "0.65166, 0.68606, 0.73548", \
            "0.702, 0.73639, 0.78581", \
            "0.80688, 0.84128, 0.8907" \
          );
        }
        fall_transition (MDELAY) {
          index_1 ("0.04, 0.15, 0.4");
          index_2 ("0.01, 0.025, 0.05");
          values ( \
            "0.05738, 0.09097, 0.14889", \
            "0.05737, 0.09094, 0.1489", \
            "0.05738, 0.09098, 0.14888" \
          );
        }
      }
    }
  }
}
