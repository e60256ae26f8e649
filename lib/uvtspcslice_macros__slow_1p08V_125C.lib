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
  /* uts_dec5to32_conv: characterized from inputs 2083d938f4977cbc */
  cell (uts_dec5to32_conv) {
    area : 2420.4;
    dont_touch : true;
    dont_use : true;
    cell_leakage_power : 1.3782e+05;
    pin (CLK) {
      direction : "input";
      clock : true;
      capacitance : 0.02057;
    }
    pin (SI) {
      direction : "input";
      capacitance : 0.0031095;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (scalar) {
          values ("0.01875");
        }
        fall_constraint (scalar) {
          values ("0.01875");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (scalar) {
          values ("0.24726");
        }
        fall_constraint (scalar) {
          values ("0.24726");
        }
      }
    }
    pin (SE) {
      direction : "input";
      capacitance : 0.039036;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (scalar) {
          values ("0.08555");
        }
        fall_constraint (scalar) {
          values ("0.08555");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (scalar) {
          values ("0.2543");
        }
        fall_constraint (scalar) {
          values ("0.2543");
        }
      }
    }
    pin (A0) {
      direction : "input";
      capacitance : 0.0031737;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (scalar) {
          values ("-0.01992");
        }
        fall_constraint (scalar) {
          values ("-0.01992");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (scalar) {
          values ("0.22617");
        }
        fall_constraint (scalar) {
          values ("0.22617");
        }
      }
    }
    pin (A1) {
      direction : "input";
      capacitance : 0.0034141;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (scalar) {
          values ("-0.01992");
        }
        fall_constraint (scalar) {
          values ("-0.01992");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (scalar) {
          values ("0.22617");
        }
        fall_constraint (scalar) {
          values ("0.22617");
        }
      }
    }
    pin (A2) {
      direction : "input";
      capacitance : 0.0036802;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (scalar) {
          values ("-0.01992");
        }
        fall_constraint (scalar) {
          values ("-0.01992");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (scalar) {
          values ("0.22617");
        }
        fall_constraint (scalar) {
          values ("0.22617");
        }
      }
    }
    pin (A3) {
      direction : "input";
      capacitance : 0.0045647;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (scalar) {
          values ("-0.01992");
        }
        fall_constraint (scalar) {
          values ("-0.01992");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (scalar) {
          values ("0.22617");
        }
        fall_constraint (scalar) {
          values ("0.22617");
        }
      }
    }
    pin (A4) {
      direction : "input";
      capacitance : 0.0041545;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (scalar) {
          values ("-0.01992");
        }
        fall_constraint (scalar) {
          values ("-0.01992");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (scalar) {
          values ("0.22617");
        }
        fall_constraint (scalar) {
          values ("0.22617");
        }
      }
    }
    pin (EN) {
      direction : "input";
      capacitance : 0.006209;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (scalar) {
          values ("-0.01992");
        }
        fall_constraint (scalar) {
          values ("-0.01992");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (scalar) {
          values ("0.22617");
        }
        fall_constraint (scalar) {
          values ("0.22617");
        }
      }
    }
    pin (RN) {
      direction : "input";
      capacitance : 0.037668;
      timing () {
        related_pin : "CLK";
        timing_type : recovery_rising;
        rise_constraint (scalar) {
          values ("-0.18164");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : removal_rising;
        rise_constraint (scalar) {
          values ("0.27187");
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
            "0.7565, 0.85223, 1.0118", \
            "0.81089, 0.90754, 1.0656", \
            "0.91856, 1.0149, 1.1714" \
          );
        }
        rise_transition (MDELAY) {
          index_1 ("0.04, 0.15, 0.4");
          index_2 ("0.01, 0.025, 0.05");
          values ( \
            "0.31729, 0.46324, 0.67226", \
            "0.32176, 0.46313, 0.67126", \
            "0.32002, 0.46176, 0.66949" \
          );
        }
        cell_fall (MDELAY) {
          index_1 ("0.04, 0.15, 0.4");
          index_2 ("0.01, 0.025, 0.05");
          values ( \
            "0.67201, 0.74537, 0.86172", \
            "0.72263, 0.79598, 0.91161", \
            "0.82801, 0.90104, 1.0168" \
          );
        }
        fall_transition (MDELAY) {
          index_1 ("0.04, 0.15, 0.4");
          index_2 ("0.01, 0.025, 0.05");
          values ( \
            "0.22779, 0.31989, 0.47067", \
            "0.22777, 0.3178, 0.47086", \
            "0.22655, 0.31826, 0.4719" \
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
            "0.51, 0.54862, 0.60616", \
            "0.56044, 0.59906, 0.65661", \
            "0.6661, 0.70472, 0.76227" \
          );
        }
        rise_transition (MDELAY) {
          index_1 ("0.04, 0.15, 0.4");
          index_2 ("0.01, 0.025, 0.05");
          values ( \
            "0.06631, 0.10748, 0.18158", \
            "0.06626, 0.1075, 0.18157", \
            "0.06626, 0.10751, 0.18158" \
          );
        }
        cell_fall (MDELAY) {
          index_1 ("0.04, 0.15, 0.4");
          index_2 ("0.01, 0.025, 0.05");
          values ( \
            "0.52768, 0.56217, 0.61175", \
            "0.57818, 0.61267, 0.66225", \
            "0.68415, 0.71863, 0.76821" \
          );
        }
        fall_transition (MDELAY) {
          index_1 ("0.04, 0.15, 0.4");
          index_2 ("0.01, 0.025, 0.05");
          values ( \
            "0.05631, 0.09055, 0.14889", \
            "0.05635, 0.09054, 0.1489", \
            "0.05633, 0.09052, 0.1489" \
          );
        }
      }
    }
  }
  /* uts_dec5to32_dio: characterized from inputs e98ccf6c21194b63 */
  cell (uts_dec5to32_dio) {
    area : 2503.9;
    dont_touch : true;
    dont_use : true;
    cell_leakage_power : 1.8051e+05;
    pin (CLK) {
      direction : "input";
      clock : true;
      capacitance : 0.01789;
    }
    pin (SI) {
      direction : "input";
      capacitance : 0.0031095;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (scalar) {
          values ("0.03342");
        }
        fall_constraint (scalar) {
          values ("0.03342");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (scalar) {
          values ("0.26776");
        }
        fall_constraint (scalar) {
          values ("0.26776");
        }
      }
    }
    pin (SE) {
      direction : "input";
      capacitance : 0.039607;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (scalar) {
          values ("0.10021");
        }
        fall_constraint (scalar) {
          values ("0.10021");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (scalar) {
          values ("0.27479");
        }
        fall_constraint (scalar) {
          values ("0.27479");
        }
      }
    }
    pin (A0) {
      direction : "input";
      capacitance : 0.0031725;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (scalar) {
          values ("-0.00526");
        }
        fall_constraint (scalar) {
          values ("-0.00526");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (scalar) {
          values ("0.25018");
        }
        fall_constraint (scalar) {
          values ("0.25018");
        }
      }
    }
    pin (A1) {
      direction : "input";
      capacitance : 0.0031931;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (scalar) {
          values ("-0.00526");
        }
        fall_constraint (scalar) {
          values ("-0.00526");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (scalar) {
          values ("0.25018");
        }
        fall_constraint (scalar) {
          values ("0.25018");
        }
      }
    }
    pin (A2) {
      direction : "input";
      capacitance : 0.0036775;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (scalar) {
          values ("-0.00526");
        }
        fall_constraint (scalar) {
          values ("-0.00526");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (scalar) {
          values ("0.25018");
        }
        fall_constraint (scalar) {
          values ("0.25018");
        }
      }
    }
    pin (A3) {
      direction : "input";
      capacitance : 0.0043097;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (scalar) {
          values ("-0.00526");
        }
        fall_constraint (scalar) {
          values ("-0.00526");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (scalar) {
          values ("0.25018");
        }
        fall_constraint (scalar) {
          values ("0.25018");
        }
      }
    }
    pin (A4) {
      direction : "input";
      capacitance : 0.0041547;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (scalar) {
          values ("-0.00526");
        }
        fall_constraint (scalar) {
          values ("-0.00526");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (scalar) {
          values ("0.25018");
        }
        fall_constraint (scalar) {
          values ("0.25018");
        }
      }
    }
    pin (EN) {
      direction : "input";
      capacitance : 0.0050159;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (scalar) {
          values ("-0.00526");
        }
        fall_constraint (scalar) {
          values ("-0.00526");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (scalar) {
          values ("0.25018");
        }
        fall_constraint (scalar) {
          values ("0.25018");
        }
      }
    }
    pin (RN) {
      direction : "input";
      capacitance : 0.039156;
      timing () {
        related_pin : "CLK";
        timing_type : recovery_rising;
        rise_constraint (scalar) {
          values ("-0.15291");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : removal_rising;
        rise_constraint (scalar) {
          values ("0.29588");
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
            "0.70077, 0.79655, 0.95379", \
            "0.75437, 0.8505, 1.0084", \
            "0.85979, 0.95611, 1.1137" \
          );
        }
        rise_transition (MDELAY) {
          index_1 ("0.04, 0.15, 0.4");
          index_2 ("0.01, 0.025, 0.05");
          values ( \
            "0.29349, 0.43806, 0.65319", \
            "0.29438, 0.43823, 0.65194", \
            "0.29419, 0.43757, 0.65241" \
          );
        }
        cell_fall (MDELAY) {
          index_1 ("0.04, 0.15, 0.4");
          index_2 ("0.01, 0.025, 0.05");
          values ( \
            "0.69846, 0.76971, 0.88482", \
            "0.74899, 0.82023, 0.93509", \
            "0.85443, 0.92557, 1.0405" \
          );
        }
        fall_transition (MDELAY) {
          index_1 ("0.04, 0.15, 0.4");
          index_2 ("0.01, 0.025, 0.05");
          values ( \
            "0.21092, 0.30401, 0.46128", \
            "0.21088, 0.30344, 0.46131", \
            "0.21054, 0.3036, 0.4616" \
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
            "0.46587, 0.50485, 0.56272", \
            "0.5162, 0.55519, 0.61305", \
            "0.62172, 0.66071, 0.71858" \
          );
        }
        rise_transition (MDELAY) {
          index_1 ("0.04, 0.15, 0.4");
          index_2 ("0.01, 0.025, 0.05");
          values ( \
            "0.06637, 0.10814, 0.18259", \
            "0.06635, 0.10812, 0.18258", \
            "0.06634, 0.10811, 0.18258" \
          );
        }
        cell_fall (MDELAY) {
          index_1 ("0.04, 0.15, 0.4");
          index_2 ("0.01, 0.025, 0.05");
          values ( \
            "0.66226, 0.69773, 0.74783", \
            "0.71259, 0.74805, 0.79815", \
            "0.81762, 0.85308, 0.90317" \
          );
        }
        fall_transition (MDELAY) {
          index_1 ("0.04, 0.15, 0.4");
          index_2 ("0.01, 0.025, 0.05");
          values ( \
            "0.05868, 0.09218, 0.14982", \
            "0.05869, 0.09218, 0.14982", \
            "0.05874, 0.09218, 0.14984" \
          );
        }
      }
    }
  }
}
