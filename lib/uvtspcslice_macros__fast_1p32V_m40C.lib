/* uvtspcslice decoder macros, ff (mos_ff, 1.32 V, -40 C): timing models from ngspice runs of the
   Magic-extracted macros (uvtspcslice.macro_char; generated, do not edit).
   Input setup/hold/recovery/removal: the register flop's characterized constraints
   shifted by the clock insertion delay measured on the extracted macro. */
library (uvtspcslice_macros_fast_1p32V_m40C) {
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
  nom_temperature : -40;
  nom_voltage : 1.32;
  operating_conditions (uvtspcslice_macros_fast_1p32V_m40C) {
    process : 1;
    temperature : -40;
    voltage : 1.32;
  }
  default_operating_conditions : uvtspcslice_macros_fast_1p32V_m40C;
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
  /* uts_dec5to32_conv: characterized from inputs c01c4c0227746401 */
  cell (uts_dec5to32_conv) {
    area : 2420.4;
    dont_touch : true;
    dont_use : true;
    cell_leakage_power : 93449;
    pin (CLK) {
      direction : "input";
      clock : true;
      capacitance : 0.022066;
    }
    pin (SI) {
      direction : "input";
      capacitance : 0.0033661;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (scalar) {
          values ("0.00246");
        }
        fall_constraint (scalar) {
          values ("0.00246");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (scalar) {
          values ("0.13699");
        }
        fall_constraint (scalar) {
          values ("0.13699");
        }
      }
    }
    pin (SE) {
      direction : "input";
      capacitance : 0.040433;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (scalar) {
          values ("0.02707");
        }
        fall_constraint (scalar) {
          values ("0.02707");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (scalar) {
          values ("0.1405");
        }
        fall_constraint (scalar) {
          values ("0.1405");
        }
      }
    }
    pin (A0) {
      direction : "input";
      capacitance : 0.0035824;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (scalar) {
          values ("-0.01863");
        }
        fall_constraint (scalar) {
          values ("-0.01863");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (scalar) {
          values ("0.12996");
        }
        fall_constraint (scalar) {
          values ("0.12996");
        }
      }
    }
    pin (A1) {
      direction : "input";
      capacitance : 0.0038227;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (scalar) {
          values ("-0.01863");
        }
        fall_constraint (scalar) {
          values ("-0.01863");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (scalar) {
          values ("0.12996");
        }
        fall_constraint (scalar) {
          values ("0.12996");
        }
      }
    }
    pin (A2) {
      direction : "input";
      capacitance : 0.0040893;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (scalar) {
          values ("-0.01863");
        }
        fall_constraint (scalar) {
          values ("-0.01863");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (scalar) {
          values ("0.12996");
        }
        fall_constraint (scalar) {
          values ("0.12996");
        }
      }
    }
    pin (A3) {
      direction : "input";
      capacitance : 0.0049701;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (scalar) {
          values ("-0.01863");
        }
        fall_constraint (scalar) {
          values ("-0.01863");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (scalar) {
          values ("0.12996");
        }
        fall_constraint (scalar) {
          values ("0.12996");
        }
      }
    }
    pin (A4) {
      direction : "input";
      capacitance : 0.0045644;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (scalar) {
          values ("-0.01863");
        }
        fall_constraint (scalar) {
          values ("-0.01863");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (scalar) {
          values ("0.12996");
        }
        fall_constraint (scalar) {
          values ("0.12996");
        }
      }
    }
    pin (EN) {
      direction : "input";
      capacitance : 0.0066147;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (scalar) {
          values ("-0.01863");
        }
        fall_constraint (scalar) {
          values ("-0.01863");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (scalar) {
          values ("0.12996");
        }
        fall_constraint (scalar) {
          values ("0.12996");
        }
      }
    }
    pin (RN) {
      direction : "input";
      capacitance : 0.040608;
      timing () {
        related_pin : "CLK";
        timing_type : recovery_rising;
        rise_constraint (scalar) {
          values ("-0.11355");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : removal_rising;
        rise_constraint (scalar) {
          values ("0.1405");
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
            "0.3213, 0.3604, 0.42355", \
            "0.36335, 0.40244, 0.46561", \
            "0.4245, 0.46359, 0.52675" \
          );
        }
        rise_transition (MDELAY) {
          index_1 ("0.04, 0.15, 0.4");
          index_2 ("0.01, 0.025, 0.05");
          values ( \
            "0.13751, 0.19422, 0.28441", \
            "0.13751, 0.19421, 0.28441", \
            "0.13752, 0.19423, 0.28459" \
          );
        }
        cell_fall (MDELAY) {
          index_1 ("0.04, 0.15, 0.4");
          index_2 ("0.01, 0.025, 0.05");
          values ( \
            "0.2839, 0.3134, 0.35969", \
            "0.32599, 0.35547, 0.40174", \
            "0.38741, 0.41687, 0.46311" \
          );
        }
        fall_transition (MDELAY) {
          index_1 ("0.04, 0.15, 0.4");
          index_2 ("0.01, 0.025, 0.05");
          values ( \
            "0.09735, 0.13564, 0.19891", \
            "0.09735, 0.13563, 0.1989", \
            "0.09728, 0.13562, 0.1989" \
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
            "0.22294, 0.2394, 0.26322", \
            "0.26499, 0.28145, 0.30527", \
            "0.32631, 0.34277, 0.36659" \
          );
        }
        rise_transition (MDELAY) {
          index_1 ("0.04, 0.15, 0.4");
          index_2 ("0.01, 0.025, 0.05");
          values ( \
            "0.02971, 0.04651, 0.07661", \
            "0.02972, 0.0465, 0.07662", \
            "0.02958, 0.04654, 0.07666" \
          );
        }
        cell_fall (MDELAY) {
          index_1 ("0.04, 0.15, 0.4");
          index_2 ("0.01, 0.025, 0.05");
          values ( \
            "0.22595, 0.24023, 0.26041", \
            "0.268, 0.28227, 0.30245", \
            "0.3291, 0.34338, 0.36357" \
          );
        }
        fall_transition (MDELAY) {
          index_1 ("0.04, 0.15, 0.4");
          index_2 ("0.01, 0.025, 0.05");
          values ( \
            "0.02416, 0.03807, 0.06196", \
            "0.02415, 0.03806, 0.06197", \
            "0.02397, 0.03811, 0.06193" \
          );
        }
      }
    }
  }
  /* uts_dec5to32_dio: characterized from inputs ec4cdc6b141f462d */
  cell (uts_dec5to32_dio) {
    area : 2503.9;
    dont_touch : true;
    dont_use : true;
    cell_leakage_power : 1.4442e+05;
    pin (CLK) {
      direction : "input";
      clock : true;
      capacitance : 0.019387;
    }
    pin (SI) {
      direction : "input";
      capacitance : 0.0033661;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (scalar) {
          values ("0.00935");
        }
        fall_constraint (scalar) {
          values ("0.00935");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (scalar) {
          values ("0.15471");
        }
        fall_constraint (scalar) {
          values ("0.15471");
        }
      }
    }
    pin (SE) {
      direction : "input";
      capacitance : 0.041004;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (scalar) {
          values ("0.03396");
        }
        fall_constraint (scalar) {
          values ("0.03396");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (scalar) {
          values ("0.15823");
        }
        fall_constraint (scalar) {
          values ("0.15823");
        }
      }
    }
    pin (A0) {
      direction : "input";
      capacitance : 0.0035812;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (scalar) {
          values ("-0.00823");
        }
        fall_constraint (scalar) {
          values ("-0.00823");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (scalar) {
          values ("0.14768");
        }
        fall_constraint (scalar) {
          values ("0.14768");
        }
      }
    }
    pin (A1) {
      direction : "input";
      capacitance : 0.0036015;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (scalar) {
          values ("-0.00823");
        }
        fall_constraint (scalar) {
          values ("-0.00823");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (scalar) {
          values ("0.14768");
        }
        fall_constraint (scalar) {
          values ("0.14768");
        }
      }
    }
    pin (A2) {
      direction : "input";
      capacitance : 0.0040866;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (scalar) {
          values ("-0.00823");
        }
        fall_constraint (scalar) {
          values ("-0.00823");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (scalar) {
          values ("0.14768");
        }
        fall_constraint (scalar) {
          values ("0.14768");
        }
      }
    }
    pin (A3) {
      direction : "input";
      capacitance : 0.004715;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (scalar) {
          values ("-0.00823");
        }
        fall_constraint (scalar) {
          values ("-0.00823");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (scalar) {
          values ("0.14768");
        }
        fall_constraint (scalar) {
          values ("0.14768");
        }
      }
    }
    pin (A4) {
      direction : "input";
      capacitance : 0.0045645;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (scalar) {
          values ("-0.00823");
        }
        fall_constraint (scalar) {
          values ("-0.00823");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (scalar) {
          values ("0.14768");
        }
        fall_constraint (scalar) {
          values ("0.14768");
        }
      }
    }
    pin (EN) {
      direction : "input";
      capacitance : 0.0054219;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (scalar) {
          values ("-0.00823");
        }
        fall_constraint (scalar) {
          values ("-0.00823");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (scalar) {
          values ("0.14768");
        }
        fall_constraint (scalar) {
          values ("0.14768");
        }
      }
    }
    pin (RN) {
      direction : "input";
      capacitance : 0.042088;
      timing () {
        related_pin : "CLK";
        timing_type : recovery_rising;
        rise_constraint (scalar) {
          values ("-0.10667");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : removal_rising;
        rise_constraint (scalar) {
          values ("0.16174");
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
            "0.29866, 0.33751, 0.40152", \
            "0.34076, 0.37961, 0.44363", \
            "0.40223, 0.44106, 0.5051" \
          );
        }
        rise_transition (MDELAY) {
          index_1 ("0.04, 0.15, 0.4");
          index_2 ("0.01, 0.025, 0.05");
          values ( \
            "0.1282, 0.18737, 0.27997", \
            "0.1282, 0.18737, 0.27996", \
            "0.12819, 0.18737, 0.27997" \
          );
        }
        cell_fall (MDELAY) {
          index_1 ("0.04, 0.15, 0.4");
          index_2 ("0.01, 0.025, 0.05");
          values ( \
            "0.29846, 0.32716, 0.37292", \
            "0.34065, 0.36935, 0.4151", \
            "0.40245, 0.43112, 0.47687" \
          );
        }
        fall_transition (MDELAY) {
          index_1 ("0.04, 0.15, 0.4");
          index_2 ("0.01, 0.025, 0.05");
          values ( \
            "0.09053, 0.12888, 0.194", \
            "0.09049, 0.12885, 0.19398", \
            "0.09048, 0.12886, 0.19399" \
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
            "0.20539, 0.22201, 0.24598", \
            "0.24751, 0.26413, 0.28811", \
            "0.30908, 0.32571, 0.34969" \
          );
        }
        rise_transition (MDELAY) {
          index_1 ("0.04, 0.15, 0.4");
          index_2 ("0.01, 0.025, 0.05");
          values ( \
            "0.02946, 0.04664, 0.077", \
            "0.02943, 0.04663, 0.077", \
            "0.0295, 0.04662, 0.07703" \
          );
        }
        cell_fall (MDELAY) {
          index_1 ("0.04, 0.15, 0.4");
          index_2 ("0.01, 0.025, 0.05");
          values ( \
            "0.28587, 0.3006, 0.32106", \
            "0.32795, 0.34268, 0.36314", \
            "0.38954, 0.40428, 0.42474" \
          );
        }
        fall_transition (MDELAY) {
          index_1 ("0.04, 0.15, 0.4");
          index_2 ("0.01, 0.025, 0.05");
          values ( \
            "0.02556, 0.03906, 0.0626", \
            "0.02556, 0.03907, 0.0626", \
            "0.02547, 0.03914, 0.06261" \
          );
        }
      }
    }
  }
}
