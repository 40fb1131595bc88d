/* Junction mux slices, corner typ_1p20V_25C, cut from lib/jms_typ_1p20V_25C.lib
   to two cells with small tables for the Liberty reader's tests. */
library (jms_typ_1p20V_25C) {
  delay_model : table_lookup;
  capacitive_load_unit (1,pf);
  leakage_power_unit : "1pW";
  time_unit : "1ns";
  voltage_unit : "1V";
  nom_temperature : 25;
  nom_voltage : 1.2;
  lu_table_template (delay_jms_mux2_1) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.0966");
    index_2 ("0.001, 0.0234, 0.039");
  }
  power_lut_template (power_jms_mux2_1) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.0966");
    index_2 ("0.001, 0.0234, 0.039");
  }
  lu_table_template (delay_jms_mux2_2) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.0966, 0.174");
    index_2 ("0.001, 0.0468");
  }
  cell (jms_mux2_1) {
    area : 16.3296;
    cell_leakage_power : 241.239;
    leakage_power () {
      value : 266.717;
      when : "!A0&!A1&!S";
    }
    pin (X) {
      direction : output;
      function : "(!S*A0)+(S*A0)";
      max_capacitance : 0.039;
      min_capacitance : 0.001;
      timing () {
        related_pin : "A0";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_jms_mux2_1) {
          index_1 ("0.0186, 0.0966");
          index_2 ("0.001, 0.0234, 0.039");
          values ( \
            "0.0652533, 0.127432, 0.166786", \
            "0.0950178, 0.156867, 0.196336" \
          );
        }
        cell_fall (delay_jms_mux2_1) {
          index_1 ("0.0186, 0.0966");
          index_2 ("0.001, 0.0234, 0.039");
          values ( \
            "0.0885053, 0.14077, 0.168198", \
            "0.115379, 0.167788, 0.195444" \
          );
        }
      }
      timing () {
        related_pin : "A1";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_jms_mux2_1) {
          index_1 ("0.0186, 0.0966");
          index_2 ("0.001, 0.0234, 0.039");
          values ( \
            "0.0679582, 0.1313, 0.170536", \
            "0.0976533, 0.159248, 0.198812" \
          );
        }
        cell_fall (delay_jms_mux2_1) {
          index_1 ("0.0186, 0.0966");
          index_2 ("0.001, 0.0234, 0.039");
          values ( \
            "0.095454, 0.148054, 0.175605", \
            "0.121472, 0.174169, 0.201885" \
          );
        }
      }
      timing () {
        related_pin : "S";
        timing_sense : non_unate;
        timing_type : combinational;
        cell_rise (delay_jms_mux2_1) {
          index_1 ("0.0186, 0.0966");
          index_2 ("0.001, 0.0234, 0.039");
          values ( \
            "0.0978952, 0.160069, 0.199627", \
            "0.127983, 0.19018, 0.229664" \
          );
        }
        cell_fall (delay_jms_mux2_1) {
          index_1 ("0.0186, 0.0966");
          index_2 ("0.001, 0.0234, 0.039");
          values ( \
            "0.118081, 0.170923, 0.198667", \
            "0.144223, 0.197101, 0.224873" \
          );
        }
      }
      internal_power () {
        related_pin : "A0";
        rise_power (power_jms_mux2_1) {
          index_1 ("0.0186, 0.0966");
          index_2 ("0.001, 0.0234, 0.039");
          values ( \
            "0.00548962, 0.00594974, 0.00604824", \
            "0.00524909, 0.00562145, 0.00571222" \
          );
        }
        fall_power (power_jms_mux2_1) {
          index_1 ("0.0186, 0.0966");
          index_2 ("0.001, 0.0234, 0.039");
          values ( \
            "0.0129527, 0.0136538, 0.0137943", \
            "0.0126852, 0.0131911, 0.0134205" \
          );
        }
      }
    }
    pin (A0) {
      direction : input;
      capacitance : 0.00371576;
      rise_capacitance : 0.00371267;
      fall_capacitance : 0.00371885;
    }
    pin (A1) {
      direction : input;
      capacitance : 0.00473451;
    }
    pin (S) {
      direction : input;
      capacitance : 0.00700953;
    }
  }
  cell (jms_mux2_2) {
    area : 18.144;
    pin (X) {
      direction : output;
      function : "(!S*A0)+(S*A1)";
      timing () {
        related_pin : "S";
        timing_sense : non_unate;
        timing_type : combinational;
        cell_rise (delay_jms_mux2_2) {
          values ( \
            "0.104488, 0.172796", \
            "0.134799, 0.202968", \
            "0.155385, 0.223657" \
          );
        }
        cell_fall (delay_jms_mux2_2) {
          values ( \
            "0.131285, 0.194065", \
            "0.157553, 0.220408", \
            "0.175408, 0.238213" \
          );
        }
      }
    }
    pin (A0) {
      direction : input;
      capacitance : 0.00371171;
    }
    pin (A1) {
      direction : input;
      capacitance : 0.00472521;
    }
    pin (S) {
      direction : input;
      capacitance : 0.00700821;
    }
  }
}
