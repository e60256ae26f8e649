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
  /* uts_dec5to32_conv: characterized from inputs 09ec09b49a16b254 */
  cell (uts_dec5to32_conv) {
    area : 2420.4;
    dont_touch : true;
    dont_use : true;
    cell_leakage_power : 94485;
    pin (CLK) {
      direction : "input";
      clock : true;
      capacitance : 0.022167;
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
          values ("-0.00069");
        }
        fall_constraint (scalar) {
          values ("-0.00069");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (scalar) {
          values ("0.17178");
        }
        fall_constraint (scalar) {
          values ("0.17178");
        }
      }
    }
    pin (SE) {
      direction : "input";
      capacitance : 0.040492;
      max_transition : 0.4;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (scalar) {
          values ("0.02392");
        }
        fall_constraint (scalar) {
          values ("0.02392");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (scalar) {
          values ("0.17881");
        }
        fall_constraint (scalar) {
          values ("0.17881");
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
          values ("-0.02178");
        }
        fall_constraint (scalar) {
          values ("-0.02178");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (scalar) {
          values ("0.16826");
        }
        fall_constraint (scalar) {
          values ("0.16826");
        }
      }
    }
    pin (A1) {
      direction : "input";
      capacitance : 0.0036001;
      max_transition : 0.4;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (scalar) {
          values ("-0.02178");
        }
        fall_constraint (scalar) {
          values ("-0.02178");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (scalar) {
          values ("0.16826");
        }
        fall_constraint (scalar) {
          values ("0.16826");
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
          values ("-0.02178");
        }
        fall_constraint (scalar) {
          values ("-0.02178");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (scalar) {
          values ("0.16826");
        }
        fall_constraint (scalar) {
          values ("0.16826");
        }
      }
    }
    pin (A3) {
      direction : "input";
      capacitance : 0.0047753;
      max_transition : 0.4;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (scalar) {
          values ("-0.02178");
        }
        fall_constraint (scalar) {
          values ("-0.02178");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (scalar) {
          values ("0.16826");
        }
        fall_constraint (scalar) {
          values ("0.16826");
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
          values ("-0.02178");
        }
        fall_constraint (scalar) {
          values ("-0.02178");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (scalar) {
          values ("0.16826");
        }
        fall_constraint (scalar) {
          values ("0.16826");
        }
      }
    }
    pin (EN) {
      direction : "input";
      capacitance : 0.00552;
      max_transition : 0.4;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (scalar) {
          values ("-0.02178");
        }
        fall_constraint (scalar) {
          values ("-0.02178");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (scalar) {
          values ("0.16826");
        }
        fall_constraint (scalar) {
          values ("0.16826");
        }
      }
    }
    pin (RN) {
      direction : "input";
      capacitance : 0.041051;
      max_transition : 0.4;
      timing () {
        related_pin : "CLK";
        timing_type : recovery_rising;
        rise_constraint (scalar) {
          values ("-0.1167");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : removal_rising;
        rise_constraint (scalar) {
          values ("0.14365");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        fall_constraint (scalar) {
          values ("0.17188");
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
            "0.3257, 0.36481, 0.42843", \
            "0.36772, 0.40683, 0.47047", \
            "0.42878, 0.46785, 0.53147" \
          );
        }
        rise_transition (MDELAY) {
          index_1 ("0.04, 0.15, 0.4");
          index_2 ("0.01, 0.025, 0.05");
          values ( \
            "0.13505, 0.19087, 0.28076", \
            "0.13506, 0.19087, 0.28076", \
            "0.13509, 0.19089, 0.28099" \
          );
        }
        cell_fall (MDELAY) {
          index_1 ("0.04, 0.15, 0.4");
          index_2 ("0.01, 0.025, 0.05");
          values ( \
            "0.28656, 0.3141, 0.36003", \
            "0.32863, 0.35615, 0.40205", \
            "0.38997, 0.41749, 0.46336" \
          );
        }
        fall_transition (MDELAY) {
          index_1 ("0.04, 0.15, 0.4");
          index_2 ("0.01, 0.025, 0.05");
          values ( \
            "0.08817, 0.12786, 0.19383", \
            "0.08819, 0.12786, 0.19384", \
            "0.08815, 0.12783, 0.19383" \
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
            "0.14163, 0.16959, 0.21597", \
            "0.18305, 0.21107, 0.25747", \
            "0.23837, 0.26642, 0.31286" \
          );
        }
        fall_transition (MDELAY) {
          index_1 ("0.04, 0.15, 0.4");
          index_2 ("0.01, 0.025, 0.05");
          values ( \
            "0.09439, 0.13357, 0.19884", \
            "0.09476, 0.13371, 0.19889", \
            "0.10062, 0.13768, 0.20104" \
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
            "0.22807, 0.24464, 0.26851", \
            "0.2701, 0.28667, 0.31053", \
            "0.33132, 0.34789, 0.37175" \
          );
        }
        rise_transition (MDELAY) {
          index_1 ("0.04, 0.15, 0.4");
          index_2 ("0.01, 0.025, 0.05");
          values ( \
            "0.03025, 0.04688, 0.07685", \
            "0.03026, 0.04687, 0.07686", \
            "0.03015, 0.04692, 0.0769" \
          );
        }
        cell_fall (MDELAY) {
          index_1 ("0.04, 0.15, 0.4");
          index_2 ("0.01, 0.025, 0.05");
          values ( \
            "0.22945, 0.24374, 0.26393", \
            "0.27148, 0.28577, 0.30595", \
            "0.33249, 0.34677, 0.36695" \
          );
        }
        fall_transition (MDELAY) {
          index_1 ("0.04, 0.15, 0.4");
          index_2 ("0.01, 0.025, 0.05");
          values ( \
            "0.02404, 0.0381, 0.06195", \
            "0.02409, 0.03808, 0.06195", \
            "0.02405, 0.03805, 0.06193" \
          );
        }
      }
    }
  }
  /* uts_dec5to32_dio: characterized from inputs 9dc7256a198ec8d1 */
  cell (uts_dec5to32_dio) {
    area : 2612.7;
    dont_touch : true;
    dont_use : true;
    cell_leakage_power : 1.4767e+05;
    pin (CLK) {
      direction : "input";
      clock : true;
      capacitance : 0.019116;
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
          values ("0.00758");
        }
        fall_constraint (scalar) {
          values ("0.00758");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (scalar) {
          values ("0.18812");
        }
        fall_constraint (scalar) {
          values ("0.18812");
        }
      }
    }
    pin (SE) {
      direction : "input";
      capacitance : 0.041029;
      max_transition : 0.4;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (scalar) {
          values ("0.03219");
        }
        fall_constraint (scalar) {
          values ("0.03219");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (scalar) {
          values ("0.19515");
        }
        fall_constraint (scalar) {
          values ("0.19515");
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
          values ("0.18812");
        }
        fall_constraint (scalar) {
          values ("0.18812");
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
          values ("0.18812");
        }
        fall_constraint (scalar) {
          values ("0.18812");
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
          values ("0.18812");
        }
        fall_constraint (scalar) {
          values ("0.18812");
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
          values ("0.18812");
        }
        fall_constraint (scalar) {
          values ("0.18812");
        }
      }
    }
    pin (A4) {
      direction : "input";
      capacitance : 0.004597;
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
          values ("0.18812");
        }
        fall_constraint (scalar) {
          values ("0.18812");
        }
      }
    }
    pin (EN) {
      direction : "input";
      capacitance : 0.0054452;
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
          values ("0.18812");
        }
        fall_constraint (scalar) {
          values ("0.18812");
        }
      }
    }
    pin (RN) {
      direction : "input";
      capacitance : 0.042131;
      max_transition : 0.4;
      timing () {
        related_pin : "CLK";
        timing_type : recovery_rising;
        rise_constraint (scalar) {
          values ("-0.10844");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : removal_rising;
        rise_constraint (scalar) {
          values ("0.16351");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        fall_constraint (scalar) {
          values ("0.25");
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
            "0.30331, 0.34305, 0.40713", \
            "0.34539, 0.38512, 0.44921", \
            "0.40681, 0.44655, 0.51064" \
          );
        }
        rise_transition (MDELAY) {
          index_1 ("0.04, 0.15, 0.4");
          index_2 ("0.01, 0.025, 0.05");
          values ( \
            "0.13667, 0.19404, 0.28484", \
            "0.13668, 0.19404, 0.28484", \
            "0.13671, 0.19405, 0.28484" \
          );
        }
        cell_fall (MDELAY) {
          index_1 ("0.04, 0.15, 0.4");
          index_2 ("0.01, 0.025, 0.05");
          values ( \
            "0.30485, 0.33236, 0.37803", \
            "0.34701, 0.37452, 0.42019", \
            "0.40869, 0.43618, 0.48186" \
          );
        }
        fall_transition (MDELAY) {
          index_1 ("0.04, 0.15, 0.4");
          index_2 ("0.01, 0.025, 0.05");
          values ( \
            "0.08796, 0.12849, 0.19551", \
            "0.08798, 0.1285, 0.19552", \
            "0.088, 0.12847, 0.19551" \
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
            "0.14443, 0.17237, 0.21869", \
            "0.187, 0.21505, 0.26143", \
            "0.24629, 0.27434, 0.32079" \
          );
        }
        fall_transition (MDELAY) {
          index_1 ("0.04, 0.15, 0.4");
          index_2 ("0.01, 0.025, 0.05");
          values ( \
            "0.09418, 0.13374, 0.19973", \
            "0.0946, 0.1339, 0.19977", \
            "0.1004, 0.13779, 0.20191" \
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
            "0.25295, 0.27293, 0.29949", \
            "0.29504, 0.31502, 0.34158", \
            "0.35663, 0.37661, 0.40318" \
          );
        }
        rise_transition (MDELAY) {
          index_1 ("0.04, 0.15, 0.4");
          index_2 ("0.01, 0.025, 0.05");
          values ( \
            "0.04008, 0.05731, 0.08628", \
            "0.0401, 0.05732, 0.08627", \
            "0.04, 0.05734, 0.08636" \
          );
        }
        cell_fall (MDELAY) {
          index_1 ("0.04, 0.15, 0.4");
          index_2 ("0.01, 0.025, 0.05");
          values ( \
            "0.27942, 0.29375, 0.31393", \
            "0.32148, 0.33581, 0.35599", \
            "0.38301, 0.39734, 0.41752" \
          );
        }
        fall_transition (MDELAY) {
          index_1 ("0.04, 0.15, 0.4");
          index_2 ("0.01, 0.025, 0.05");
          values ( \
            "0.02484, 0.03858, 0.06214", \
            "0.02489, 0.03854, 0.06214", \
            "0.02477, 0.03859, 0.0621" \
          );
        }
      }
    }
  }
}
