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
  /* uts_dec5to32_conv: characterized from inputs 44eeb7ae71e50c41 */
  cell (uts_dec5to32_conv) {
    area : 2420.4;
    dont_touch : true;
    dont_use : true;
    cell_leakage_power : 98049;
    pin (CLK) {
      direction : "input";
      clock : true;
      capacitance : 0.022127;
      max_transition : 0.4;
    }
    pin (SI) {
      direction : "input";
      capacitance : 0.0033667;
      max_transition : 0.4;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (scalar) {
          values ("0.00243");
        }
        fall_constraint (scalar) {
          values ("0.00243");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (scalar) {
          values ("0.13702");
        }
        fall_constraint (scalar) {
          values ("0.13702");
        }
      }
    }
    pin (SE) {
      direction : "input";
      capacitance : 0.040493;
      max_transition : 0.4;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (scalar) {
          values ("0.02704");
        }
        fall_constraint (scalar) {
          values ("0.02704");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (scalar) {
          values ("0.14053");
        }
        fall_constraint (scalar) {
          values ("0.14053");
        }
      }
    }
    pin (A0) {
      direction : "input";
      capacitance : 0.0035828;
      max_transition : 0.4;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (scalar) {
          values ("-0.01866");
        }
        fall_constraint (scalar) {
          values ("-0.01866");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (scalar) {
          values ("0.12999");
        }
        fall_constraint (scalar) {
          values ("0.12999");
        }
      }
    }
    pin (A1) {
      direction : "input";
      capacitance : 0.0038231;
      max_transition : 0.4;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (scalar) {
          values ("-0.01866");
        }
        fall_constraint (scalar) {
          values ("-0.01866");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (scalar) {
          values ("0.12999");
        }
        fall_constraint (scalar) {
          values ("0.12999");
        }
      }
    }
    pin (A2) {
      direction : "input";
      capacitance : 0.0041059;
      max_transition : 0.4;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (scalar) {
          values ("-0.01866");
        }
        fall_constraint (scalar) {
          values ("-0.01866");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (scalar) {
          values ("0.12999");
        }
        fall_constraint (scalar) {
          values ("0.12999");
        }
      }
    }
    pin (A3) {
      direction : "input";
      capacitance : 0.0049806;
      max_transition : 0.4;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (scalar) {
          values ("-0.01866");
        }
        fall_constraint (scalar) {
          values ("-0.01866");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (scalar) {
          values ("0.12999");
        }
        fall_constraint (scalar) {
          values ("0.12999");
        }
      }
    }
    pin (A4) {
      direction : "input";
      capacitance : 0.0045968;
      max_transition : 0.4;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (scalar) {
          values ("-0.01866");
        }
        fall_constraint (scalar) {
          values ("-0.01866");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (scalar) {
          values ("0.12999");
        }
        fall_constraint (scalar) {
          values ("0.12999");
        }
      }
    }
    pin (EN) {
      direction : "input";
      capacitance : 0.006632;
      max_transition : 0.4;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (scalar) {
          values ("-0.01866");
        }
        fall_constraint (scalar) {
          values ("-0.01866");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (scalar) {
          values ("0.12999");
        }
        fall_constraint (scalar) {
          values ("0.12999");
        }
      }
    }
    pin (RN) {
      direction : "input";
      capacitance : 0.040656;
      max_transition : 0.4;
      timing () {
        related_pin : "CLK";
        timing_type : recovery_rising;
        rise_constraint (scalar) {
          values ("-0.11358");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : removal_rising;
        rise_constraint (scalar) {
          values ("0.14053");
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
            "0.32101, 0.36011, 0.42324", \
            "0.36306, 0.40215, 0.4653", \
            "0.42423, 0.46329, 0.52645" \
          );
        }
        rise_transition (MDELAY) {
          index_1 ("0.04, 0.15, 0.4");
          index_2 ("0.01, 0.025, 0.05");
          values ( \
            "0.13775, 0.19447, 0.28467", \
            "0.13775, 0.19447, 0.28467", \
            "0.13777, 0.19448, 0.28484" \
          );
        }
        cell_fall (MDELAY) {
          index_1 ("0.04, 0.15, 0.4");
          index_2 ("0.01, 0.025, 0.05");
          values ( \
            "0.28406, 0.31355, 0.35985", \
            "0.32615, 0.35563, 0.4019", \
            "0.38757, 0.41704, 0.46328" \
          );
        }
        fall_transition (MDELAY) {
          index_1 ("0.04, 0.15, 0.4");
          index_2 ("0.01, 0.025, 0.05");
          values ( \
            "0.09755, 0.13584, 0.19911", \
            "0.09755, 0.13583, 0.1991", \
            "0.09749, 0.13583, 0.19909" \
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
            "0.22301, 0.23947, 0.26329", \
            "0.26506, 0.28152, 0.30534", \
            "0.32638, 0.34284, 0.36666" \
          );
        }
        rise_transition (MDELAY) {
          index_1 ("0.04, 0.15, 0.4");
          index_2 ("0.01, 0.025, 0.05");
          values ( \
            "0.02972, 0.04652, 0.07662", \
            "0.02973, 0.04652, 0.07663", \
            "0.02961, 0.04655, 0.07666" \
          );
        }
        cell_fall (MDELAY) {
          index_1 ("0.04, 0.15, 0.4");
          index_2 ("0.01, 0.025, 0.05");
          values ( \
            "0.22599, 0.24027, 0.26045", \
            "0.26804, 0.28232, 0.3025", \
            "0.32914, 0.34342, 0.36361" \
          );
        }
        fall_transition (MDELAY) {
          index_1 ("0.04, 0.15, 0.4");
          index_2 ("0.01, 0.025, 0.05");
          values ( \
            "0.02416, 0.03807, 0.06197", \
            "0.02415, 0.03806, 0.06197", \
            "0.02398, 0.03812, 0.06193" \
          );
        }
      }
    }
  }
  /* uts_dec5to32_dio: characterized from inputs 5ab95754e09a4e43 */
  cell (uts_dec5to32_dio) {
    area : 2503.9;
    dont_touch : true;
    dont_use : true;
    cell_leakage_power : 1.4951e+05;
    pin (CLK) {
      direction : "input";
      clock : true;
      capacitance : 0.019452;
      max_transition : 0.4;
    }
    pin (SI) {
      direction : "input";
      capacitance : 0.0033667;
      max_transition : 0.4;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (scalar) {
          values ("0.01144");
        }
        fall_constraint (scalar) {
          values ("0.01144");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (scalar) {
          values ("0.15262");
        }
        fall_constraint (scalar) {
          values ("0.15262");
        }
      }
    }
    pin (SE) {
      direction : "input";
      capacitance : 0.041069;
      max_transition : 0.4;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (scalar) {
          values ("0.03605");
        }
        fall_constraint (scalar) {
          values ("0.03605");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (scalar) {
          values ("0.15614");
        }
        fall_constraint (scalar) {
          values ("0.15614");
        }
      }
    }
    pin (A0) {
      direction : "input";
      capacitance : 0.0035816;
      max_transition : 0.4;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (scalar) {
          values ("-0.00614");
        }
        fall_constraint (scalar) {
          values ("-0.00614");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (scalar) {
          values ("0.14559");
        }
        fall_constraint (scalar) {
          values ("0.14559");
        }
      }
    }
    pin (A1) {
      direction : "input";
      capacitance : 0.003602;
      max_transition : 0.4;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (scalar) {
          values ("-0.00614");
        }
        fall_constraint (scalar) {
          values ("-0.00614");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (scalar) {
          values ("0.14559");
        }
        fall_constraint (scalar) {
          values ("0.14559");
        }
      }
    }
    pin (A2) {
      direction : "input";
      capacitance : 0.0041031;
      max_transition : 0.4;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (scalar) {
          values ("-0.00614");
        }
        fall_constraint (scalar) {
          values ("-0.00614");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (scalar) {
          values ("0.14559");
        }
        fall_constraint (scalar) {
          values ("0.14559");
        }
      }
    }
    pin (A3) {
      direction : "input";
      capacitance : 0.0047272;
      max_transition : 0.4;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (scalar) {
          values ("-0.00614");
        }
        fall_constraint (scalar) {
          values ("-0.00614");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (scalar) {
          values ("0.14559");
        }
        fall_constraint (scalar) {
          values ("0.14559");
        }
      }
    }
    pin (A4) {
      direction : "input";
      capacitance : 0.0045969;
      max_transition : 0.4;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (scalar) {
          values ("-0.00614");
        }
        fall_constraint (scalar) {
          values ("-0.00614");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (scalar) {
          values ("0.14559");
        }
        fall_constraint (scalar) {
          values ("0.14559");
        }
      }
    }
    pin (EN) {
      direction : "input";
      capacitance : 0.0054461;
      max_transition : 0.4;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (scalar) {
          values ("-0.00614");
        }
        fall_constraint (scalar) {
          values ("-0.00614");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (scalar) {
          values ("0.14559");
        }
        fall_constraint (scalar) {
          values ("0.14559");
        }
      }
    }
    pin (RN) {
      direction : "input";
      capacitance : 0.042151;
      max_transition : 0.4;
      timing () {
        related_pin : "CLK";
        timing_type : recovery_rising;
        rise_constraint (scalar) {
          values ("-0.10458");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : removal_rising;
        rise_constraint (scalar) {
          values ("0.15965");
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
            "0.29453, 0.33329, 0.39726", \
            "0.33665, 0.37542, 0.4394", \
            "0.39818, 0.43693, 0.50092" \
          );
        }
        rise_transition (MDELAY) {
          index_1 ("0.04, 0.15, 0.4");
          index_2 ("0.01, 0.025, 0.05");
          values ( \
            "0.12887, 0.18801, 0.28059", \
            "0.12886, 0.18801, 0.28059", \
            "0.1289, 0.18802, 0.28059" \
          );
        }
        cell_fall (MDELAY) {
          index_1 ("0.04, 0.15, 0.4");
          index_2 ("0.01, 0.025, 0.05");
          values ( \
            "0.29454, 0.32322, 0.36897", \
            "0.33676, 0.36543, 0.41118", \
            "0.39864, 0.42729, 0.47302" \
          );
        }
        fall_transition (MDELAY) {
          index_1 ("0.04, 0.15, 0.4");
          index_2 ("0.01, 0.025, 0.05");
          values ( \
            "0.09087, 0.12926, 0.19439", \
            "0.09083, 0.12925, 0.19439", \
            "0.09086, 0.12922, 0.19438" \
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
            "0.24426, 0.26412, 0.29058", \
            "0.28641, 0.30627, 0.33273", \
            "0.34814, 0.36802, 0.3945" \
          );
        }
        rise_transition (MDELAY) {
          index_1 ("0.04, 0.15, 0.4");
          index_2 ("0.01, 0.025, 0.05");
          values ( \
            "0.0396, 0.05683, 0.08584", \
            "0.03959, 0.05686, 0.08588", \
            "0.03964, 0.05688, 0.08591" \
          );
        }
        cell_fall (MDELAY) {
          index_1 ("0.04, 0.15, 0.4");
          index_2 ("0.01, 0.025, 0.05");
          values ( \
            "0.27156, 0.28591, 0.3061", \
            "0.31366, 0.32802, 0.34821", \
            "0.37532, 0.38969, 0.40988" \
          );
        }
        fall_transition (MDELAY) {
          index_1 ("0.04, 0.15, 0.4");
          index_2 ("0.01, 0.025, 0.05");
          values ( \
            "0.02507, 0.0386, 0.06222", \
            "0.02504, 0.03863, 0.06222", \
            "0.02507, 0.03863, 0.06221" \
          );
        }
      }
    }
  }
}
