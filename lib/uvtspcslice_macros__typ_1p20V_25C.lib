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
  /* uts_dec5to32_conv: characterized from inputs 1c49e752e9e1ddab */
  cell (uts_dec5to32_conv) {
    area : 2420.4;
    dont_touch : true;
    dont_use : true;
    cell_leakage_power : 89771;
    pin (CLK) {
      direction : "input";
      clock : true;
      capacitance : 0.021387;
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
          values ("0.00567");
        }
        fall_constraint (scalar) {
          values ("0.00567");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (scalar) {
          values ("0.2287");
        }
        fall_constraint (scalar) {
          values ("0.2287");
        }
      }
    }
    pin (SE) {
      direction : "input";
      capacitance : 0.040023;
      max_transition : 0.4;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (scalar) {
          values ("0.04434");
        }
        fall_constraint (scalar) {
          values ("0.04434");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (scalar) {
          values ("0.23925");
        }
        fall_constraint (scalar) {
          values ("0.23925");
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
          values ("-0.02245");
        }
        fall_constraint (scalar) {
          values ("-0.02245");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (scalar) {
          values ("0.22519");
        }
        fall_constraint (scalar) {
          values ("0.22519");
        }
      }
    }
    pin (A1) {
      direction : "input";
      capacitance : 0.0033538;
      max_transition : 0.4;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (scalar) {
          values ("-0.02245");
        }
        fall_constraint (scalar) {
          values ("-0.02245");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (scalar) {
          values ("0.22519");
        }
        fall_constraint (scalar) {
          values ("0.22519");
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
          values ("-0.02245");
        }
        fall_constraint (scalar) {
          values ("-0.02245");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (scalar) {
          values ("0.22519");
        }
        fall_constraint (scalar) {
          values ("0.22519");
        }
      }
    }
    pin (A3) {
      direction : "input";
      capacitance : 0.0045313;
      max_transition : 0.4;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (scalar) {
          values ("-0.02245");
        }
        fall_constraint (scalar) {
          values ("-0.02245");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (scalar) {
          values ("0.22519");
        }
        fall_constraint (scalar) {
          values ("0.22519");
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
          values ("-0.02245");
        }
        fall_constraint (scalar) {
          values ("-0.02245");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (scalar) {
          values ("0.22519");
        }
        fall_constraint (scalar) {
          values ("0.22519");
        }
      }
    }
    pin (EN) {
      direction : "input";
      capacitance : 0.0052755;
      max_transition : 0.4;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (scalar) {
          values ("-0.02245");
        }
        fall_constraint (scalar) {
          values ("-0.02245");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (scalar) {
          values ("0.22519");
        }
        fall_constraint (scalar) {
          values ("0.22519");
        }
      }
    }
    pin (RN) {
      direction : "input";
      capacitance : 0.039264;
      max_transition : 0.4;
      timing () {
        related_pin : "CLK";
        timing_type : recovery_rising;
        rise_constraint (scalar) {
          values ("-0.1455");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : removal_rising;
        rise_constraint (scalar) {
          values ("0.20058");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        fall_constraint (scalar) {
          values ("0.32812");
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
            "0.48919, 0.55056, 0.65077", \
            "0.53758, 0.59897, 0.69919", \
            "0.62147, 0.68294, 0.78364" \
          );
        }
        rise_transition (MDELAY) {
          index_1 ("0.04, 0.15, 0.4");
          index_2 ("0.01, 0.025, 0.05");
          values ( \
            "0.205, 0.29396, 0.4364", \
            "0.20502, 0.29396, 0.43842", \
            "0.20581, 0.29543, 0.43869" \
          );
        }
        cell_fall (MDELAY) {
          index_1 ("0.04, 0.15, 0.4");
          index_2 ("0.01, 0.025, 0.05");
          values ( \
            "0.42843, 0.46983, 0.53891", \
            "0.4769, 0.51827, 0.58732", \
            "0.56088, 0.60227, 0.67124" \
          );
        }
        fall_transition (MDELAY) {
          index_1 ("0.04, 0.15, 0.4");
          index_2 ("0.01, 0.025, 0.05");
          values ( \
            "0.12674, 0.18436, 0.28104", \
            "0.1267, 0.18434, 0.28104", \
            "0.12671, 0.18408, 0.28025" \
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
            "0.21067, 0.25329, 0.32354", \
            "0.25786, 0.30042, 0.37066", \
            "0.34191, 0.38436, 0.45453" \
          );
        }
        fall_transition (MDELAY) {
          index_1 ("0.04, 0.15, 0.4");
          index_2 ("0.01, 0.025, 0.05");
          values ( \
            "0.13582, 0.19299, 0.28936", \
            "0.1359, 0.19301, 0.29145", \
            "0.13906, 0.19653, 0.29266" \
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
            "0.33724, 0.36216, 0.39897", \
            "0.38566, 0.41058, 0.44738", \
            "0.46955, 0.49447, 0.53128" \
          );
        }
        rise_transition (MDELAY) {
          index_1 ("0.04, 0.15, 0.4");
          index_2 ("0.01, 0.025, 0.05");
          values ( \
            "0.04382, 0.07005, 0.1176", \
            "0.04375, 0.07, 0.11758", \
            "0.04382, 0.07005, 0.1176" \
          );
        }
        cell_fall (MDELAY) {
          index_1 ("0.04, 0.15, 0.4");
          index_2 ("0.01, 0.025, 0.05");
          values ( \
            "0.34369, 0.36506, 0.39527", \
            "0.3921, 0.41347, 0.44368", \
            "0.47584, 0.49721, 0.52742" \
          );
        }
        fall_transition (MDELAY) {
          index_1 ("0.04, 0.15, 0.4");
          index_2 ("0.01, 0.025, 0.05");
          values ( \
            "0.03547, 0.05623, 0.09117", \
            "0.0356, 0.05617, 0.09116", \
            "0.0356, 0.05616, 0.09114" \
          );
        }
      }
    }
  }
  /* uts_dec5to32_dio: characterized from inputs 96517c643781a0e2 */
  cell (uts_dec5to32_dio) {
    area : 2612.7;
    dont_touch : true;
    dont_use : true;
    cell_leakage_power : 1.4391e+05;
    pin (CLK) {
      direction : "input";
      clock : true;
      capacitance : 0.018338;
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
          values ("0.01755");
        }
        fall_constraint (scalar) {
          values ("0.01755");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (scalar) {
          values ("0.24495");
        }
        fall_constraint (scalar) {
          values ("0.24495");
        }
      }
    }
    pin (SE) {
      direction : "input";
      capacitance : 0.04056;
      max_transition : 0.4;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (scalar) {
          values ("0.05622");
        }
        fall_constraint (scalar) {
          values ("0.05622");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (scalar) {
          values ("0.25199");
        }
        fall_constraint (scalar) {
          values ("0.25199");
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
          values ("-0.00706");
        }
        fall_constraint (scalar) {
          values ("-0.00706");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (scalar) {
          values ("0.24144");
        }
        fall_constraint (scalar) {
          values ("0.24144");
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
          values ("-0.00706");
        }
        fall_constraint (scalar) {
          values ("-0.00706");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (scalar) {
          values ("0.24144");
        }
        fall_constraint (scalar) {
          values ("0.24144");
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
          values ("-0.00706");
        }
        fall_constraint (scalar) {
          values ("-0.00706");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (scalar) {
          values ("0.24144");
        }
        fall_constraint (scalar) {
          values ("0.24144");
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
          values ("-0.00706");
        }
        fall_constraint (scalar) {
          values ("-0.00706");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (scalar) {
          values ("0.24144");
        }
        fall_constraint (scalar) {
          values ("0.24144");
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
          values ("-0.00706");
        }
        fall_constraint (scalar) {
          values ("-0.00706");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (scalar) {
          values ("0.24144");
        }
        fall_constraint (scalar) {
          values ("0.24144");
        }
      }
    }
    pin (EN) {
      direction : "input";
      capacitance : 0.0052007;
      max_transition : 0.4;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (scalar) {
          values ("-0.00706");
        }
        fall_constraint (scalar) {
          values ("-0.00706");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (scalar) {
          values ("0.24144");
        }
        fall_constraint (scalar) {
          values ("0.24144");
        }
      }
    }
    pin (RN) {
      direction : "input";
      capacitance : 0.040344;
      max_transition : 0.4;
      timing () {
        related_pin : "CLK";
        timing_type : recovery_rising;
        rise_constraint (scalar) {
          values ("-0.1266");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : removal_rising;
        rise_constraint (scalar) {
          values ("0.22035");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        fall_constraint (scalar) {
          values ("0.45312");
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
            "0.45428, 0.51657, 0.61741", \
            "0.50265, 0.56494, 0.66578", \
            "0.58705, 0.64931, 0.75012" \
          );
        }
        rise_transition (MDELAY) {
          index_1 ("0.04, 0.15, 0.4");
          index_2 ("0.01, 0.025, 0.05");
          values ( \
            "0.20692, 0.29779, 0.44245", \
            "0.20691, 0.29779, 0.44246", \
            "0.20695, 0.2978, 0.44244" \
          );
        }
        cell_fall (MDELAY) {
          index_1 ("0.04, 0.15, 0.4");
          index_2 ("0.01, 0.025, 0.05");
          values ( \
            "0.45457, 0.49583, 0.56442", \
            "0.50306, 0.54433, 0.61292", \
            "0.5874, 0.62866, 0.69724" \
          );
        }
        fall_transition (MDELAY) {
          index_1 ("0.04, 0.15, 0.4");
          index_2 ("0.01, 0.025, 0.05");
          values ( \
            "0.12628, 0.18491, 0.28264", \
            "0.12632, 0.18493, 0.28263", \
            "0.12632, 0.18492, 0.28263" \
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
            "0.21511, 0.2576, 0.32759", \
            "0.26249, 0.30497, 0.37501", \
            "0.35109, 0.39356, 0.46362" \
          );
        }
        fall_transition (MDELAY) {
          index_1 ("0.04, 0.15, 0.4");
          index_2 ("0.01, 0.025, 0.05");
          values ( \
            "0.13534, 0.19285, 0.28924", \
            "0.13539, 0.19286, 0.2892", \
            "0.13861, 0.19471, 0.29118" \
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
            "0.37548, 0.40533, 0.44556", \
            "0.42388, 0.45373, 0.49396", \
            "0.50809, 0.53796, 0.57821" \
          );
        }
        rise_transition (MDELAY) {
          index_1 ("0.04, 0.15, 0.4");
          index_2 ("0.01, 0.025, 0.05");
          values ( \
            "0.05862, 0.08476, 0.13007", \
            "0.05857, 0.08469, 0.1301", \
            "0.05865, 0.08474, 0.13015" \
          );
        }
        cell_fall (MDELAY) {
          index_1 ("0.04, 0.15, 0.4");
          index_2 ("0.01, 0.025, 0.05");
          values ( \
            "0.41864, 0.43998, 0.47013", \
            "0.46702, 0.48837, 0.51851", \
            "0.55102, 0.57236, 0.6025" \
          );
        }
        fall_transition (MDELAY) {
          index_1 ("0.04, 0.15, 0.4");
          index_2 ("0.01, 0.025, 0.05");
          values ( \
            "0.03626, 0.05658, 0.09123", \
            "0.03633, 0.05654, 0.09121", \
            "0.03634, 0.05653, 0.0912" \
          );
        }
      }
    }
  }
}
