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
  /* uts_dec5to32_conv: characterized from inputs 121001fdb946588b */
  cell (uts_dec5to32_conv) {
    area : 2420.4;
    dont_touch : true;
    dont_use : true;
    cell_leakage_power : 93449;
    pin (CLK) {
      direction : "input";
      clock : true;
      capacitance : 0.021287;
    }
    pin (SI) {
      direction : "input";
      capacitance : 0.0032322;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (scalar) {
          values ("0.01028");
        }
        fall_constraint (scalar) {
          values ("0.01028");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (scalar) {
          values ("0.18542");
        }
        fall_constraint (scalar) {
          values ("0.18542");
        }
      }
    }
    pin (SE) {
      direction : "input";
      capacitance : 0.039965;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (scalar) {
          values ("0.04895");
        }
        fall_constraint (scalar) {
          values ("0.04895");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (scalar) {
          values ("0.18894");
        }
        fall_constraint (scalar) {
          values ("0.18894");
        }
      }
    }
    pin (A0) {
      direction : "input";
      capacitance : 0.0033358;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (scalar) {
          values ("-0.01784");
        }
        fall_constraint (scalar) {
          values ("-0.01784");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (scalar) {
          values ("0.17136");
        }
        fall_constraint (scalar) {
          values ("0.17136");
        }
      }
    }
    pin (A1) {
      direction : "input";
      capacitance : 0.0035762;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (scalar) {
          values ("-0.01784");
        }
        fall_constraint (scalar) {
          values ("-0.01784");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (scalar) {
          values ("0.17136");
        }
        fall_constraint (scalar) {
          values ("0.17136");
        }
      }
    }
    pin (A2) {
      direction : "input";
      capacitance : 0.0038425;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (scalar) {
          values ("-0.01784");
        }
        fall_constraint (scalar) {
          values ("-0.01784");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (scalar) {
          values ("0.17136");
        }
        fall_constraint (scalar) {
          values ("0.17136");
        }
      }
    }
    pin (A3) {
      direction : "input";
      capacitance : 0.004726;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (scalar) {
          values ("-0.01784");
        }
        fall_constraint (scalar) {
          values ("-0.01784");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (scalar) {
          values ("0.17136");
        }
        fall_constraint (scalar) {
          values ("0.17136");
        }
      }
    }
    pin (A4) {
      direction : "input";
      capacitance : 0.004317;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (scalar) {
          values ("-0.01784");
        }
        fall_constraint (scalar) {
          values ("-0.01784");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (scalar) {
          values ("0.17136");
        }
        fall_constraint (scalar) {
          values ("0.17136");
        }
      }
    }
    pin (EN) {
      direction : "input";
      capacitance : 0.0063703;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (scalar) {
          values ("-0.01784");
        }
        fall_constraint (scalar) {
          values ("-0.01784");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (scalar) {
          values ("0.17136");
        }
        fall_constraint (scalar) {
          values ("0.17136");
        }
      }
    }
    pin (RN) {
      direction : "input";
      capacitance : 0.038824;
      timing () {
        related_pin : "CLK";
        timing_type : recovery_rising;
        rise_constraint (scalar) {
          values ("-0.14089");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : removal_rising;
        rise_constraint (scalar) {
          values ("0.19597");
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
            "0.4826, 0.54391, 0.64338", \
            "0.53098, 0.59229, 0.69179", \
            "0.61523, 0.67656, 0.77641" \
          );
        }
        rise_transition (MDELAY) {
          index_1 ("0.04, 0.15, 0.4");
          index_2 ("0.01, 0.025, 0.05");
          values ( \
            "0.20884, 0.29933, 0.44203", \
            "0.20882, 0.29933, 0.44362", \
            "0.20953, 0.3005, 0.44385" \
          );
        }
        cell_fall (MDELAY) {
          index_1 ("0.04, 0.15, 0.4");
          index_2 ("0.01, 0.025, 0.05");
          values ( \
            "0.42418, 0.46833, 0.53797", \
            "0.47266, 0.51678, 0.58639", \
            "0.55679, 0.6009, 0.67044" \
          );
        }
        fall_transition (MDELAY) {
          index_1 ("0.04, 0.15, 0.4");
          index_2 ("0.01, 0.025, 0.05");
          values ( \
            "0.1397, 0.19514, 0.28776", \
            "0.13968, 0.19512, 0.28776", \
            "0.13967, 0.19487, 0.28709" \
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
            "0.32918, 0.35395, 0.3907", \
            "0.3776, 0.40236, 0.43913", \
            "0.46163, 0.48639, 0.52316" \
          );
        }
        rise_transition (MDELAY) {
          index_1 ("0.04, 0.15, 0.4");
          index_2 ("0.01, 0.025, 0.05");
          values ( \
            "0.04294, 0.06946, 0.11728", \
            "0.04302, 0.06953, 0.11728", \
            "0.04301, 0.06953, 0.1173" \
          );
        }
        cell_fall (MDELAY) {
          index_1 ("0.04, 0.15, 0.4");
          index_2 ("0.01, 0.025, 0.05");
          values ( \
            "0.33814, 0.35951, 0.38972", \
            "0.38654, 0.40792, 0.43813", \
            "0.47043, 0.4918, 0.52201" \
          );
        }
        fall_transition (MDELAY) {
          index_1 ("0.04, 0.15, 0.4");
          index_2 ("0.01, 0.025, 0.05");
          values ( \
            "0.03547, 0.05622, 0.09117", \
            "0.03556, 0.0562, 0.09116", \
            "0.03559, 0.05617, 0.09115" \
          );
        }
      }
    }
  }
  /* uts_dec5to32_dio: characterized from inputs a64a2bb1fcb2fb12 */
  cell (uts_dec5to32_dio) {
    area : 2503.9;
    dont_touch : true;
    dont_use : true;
    cell_leakage_power : 1.4442e+05;
    pin (CLK) {
      direction : "input";
      clock : true;
      capacitance : 0.018608;
    }
    pin (SI) {
      direction : "input";
      capacitance : 0.0032322;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (scalar) {
          values ("0.02023");
        }
        fall_constraint (scalar) {
          values ("0.02023");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (scalar) {
          values ("0.2036");
        }
        fall_constraint (scalar) {
          values ("0.2036");
        }
      }
    }
    pin (SE) {
      direction : "input";
      capacitance : 0.040536;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (scalar) {
          values ("0.0589");
        }
        fall_constraint (scalar) {
          values ("0.0589");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (scalar) {
          values ("0.20712");
        }
        fall_constraint (scalar) {
          values ("0.20712");
        }
      }
    }
    pin (A0) {
      direction : "input";
      capacitance : 0.0033346;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (scalar) {
          values ("-0.00438");
        }
        fall_constraint (scalar) {
          values ("-0.00438");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (scalar) {
          values ("0.19306");
        }
        fall_constraint (scalar) {
          values ("0.19306");
        }
      }
    }
    pin (A1) {
      direction : "input";
      capacitance : 0.0033552;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (scalar) {
          values ("-0.00438");
        }
        fall_constraint (scalar) {
          values ("-0.00438");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (scalar) {
          values ("0.19306");
        }
        fall_constraint (scalar) {
          values ("0.19306");
        }
      }
    }
    pin (A2) {
      direction : "input";
      capacitance : 0.0038397;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (scalar) {
          values ("-0.00438");
        }
        fall_constraint (scalar) {
          values ("-0.00438");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (scalar) {
          values ("0.19306");
        }
        fall_constraint (scalar) {
          values ("0.19306");
        }
      }
    }
    pin (A3) {
      direction : "input";
      capacitance : 0.004471;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (scalar) {
          values ("-0.00438");
        }
        fall_constraint (scalar) {
          values ("-0.00438");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (scalar) {
          values ("0.19306");
        }
        fall_constraint (scalar) {
          values ("0.19306");
        }
      }
    }
    pin (A4) {
      direction : "input";
      capacitance : 0.0043172;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (scalar) {
          values ("-0.00438");
        }
        fall_constraint (scalar) {
          values ("-0.00438");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (scalar) {
          values ("0.19306");
        }
        fall_constraint (scalar) {
          values ("0.19306");
        }
      }
    }
    pin (EN) {
      direction : "input";
      capacitance : 0.0051773;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (scalar) {
          values ("-0.00438");
        }
        fall_constraint (scalar) {
          values ("-0.00438");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (scalar) {
          values ("0.19306");
        }
        fall_constraint (scalar) {
          values ("0.19306");
        }
      }
    }
    pin (RN) {
      direction : "input";
      capacitance : 0.040301;
      timing () {
        related_pin : "CLK";
        timing_type : recovery_rising;
        rise_constraint (scalar) {
          values ("-0.12392");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : removal_rising;
        rise_constraint (scalar) {
          values ("0.21767");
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
            "0.44667, 0.50775, 0.60839", \
            "0.49515, 0.55622, 0.65684", \
            "0.57957, 0.6406, 0.74129" \
          );
        }
        rise_transition (MDELAY) {
          index_1 ("0.04, 0.15, 0.4");
          index_2 ("0.01, 0.025, 0.05");
          values ( \
            "0.19368, 0.28732, 0.43492", \
            "0.19371, 0.28731, 0.43516", \
            "0.19381, 0.28758, 0.43533" \
          );
        }
        cell_fall (MDELAY) {
          index_1 ("0.04, 0.15, 0.4");
          index_2 ("0.01, 0.025, 0.05");
          values ( \
            "0.44443, 0.48742, 0.55623", \
            "0.4929, 0.5359, 0.6047", \
            "0.57733, 0.62029, 0.68906" \
          );
        }
        fall_transition (MDELAY) {
          index_1 ("0.04, 0.15, 0.4");
          index_2 ("0.01, 0.025, 0.05");
          values ( \
            "0.12944, 0.18514, 0.28017", \
            "0.12944, 0.18511, 0.28015", \
            "0.1294, 0.18502, 0.27997" \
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
            "0.30172, 0.32672, 0.36374", \
            "0.35012, 0.37513, 0.41213", \
            "0.4344, 0.45941, 0.49642" \
          );
        }
        rise_transition (MDELAY) {
          index_1 ("0.04, 0.15, 0.4");
          index_2 ("0.01, 0.025, 0.05");
          values ( \
            "0.04299, 0.06986, 0.11787", \
            "0.04297, 0.06979, 0.11787", \
            "0.04298, 0.06987, 0.1179" \
          );
        }
        cell_fall (MDELAY) {
          index_1 ("0.04, 0.15, 0.4");
          index_2 ("0.01, 0.025, 0.05");
          values ( \
            "0.42723, 0.44924, 0.47983", \
            "0.47559, 0.49761, 0.5282", \
            "0.55962, 0.58163, 0.61222" \
          );
        }
        fall_transition (MDELAY) {
          index_1 ("0.04, 0.15, 0.4");
          index_2 ("0.01, 0.025, 0.05");
          values ( \
            "0.03714, 0.05736, 0.09188", \
            "0.03716, 0.05737, 0.09187", \
            "0.03714, 0.05734, 0.09185" \
          );
        }
      }
    }
  }
}
