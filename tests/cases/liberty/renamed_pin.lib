/* Junction mux slices, corner typ_1p20V_25C, cut from lib/jms_typ_1p20V_25C.lib
   to two cells with small tables, then pin A1 of jms_mux2_1 renamed A2. */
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
      function : "(!S*A0)+(S*A1)";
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
            "0.0950234, 0.156866, 0.196333" \
          );
        }
        cell_fall (delay_jms_mux2_1) {
          index_1 ("0.0186, 0.0966");
          index_2 ("0.001, 0.0234, 0.039");
          values ( \
            "0.0885065, 0.142122, 0.17058", \
            "0.115384, 0.169031, 0.197516" \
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
            "0.0679606, 0.1313, 0.17055", \
            "0.0976473, 0.160182, 0.199626" \
          );
        }
        cell_fall (delay_jms_mux2_1) {
          index_1 ("0.0186, 0.0966");
          index_2 ("0.001, 0.0234, 0.039");
          values ( \
            "0.0954635, 0.148331, 0.176292", \
            "0.121474, 0.174198, 0.202601" \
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
            "0.0997855, 0.161845, 0.201126", \
            "0.129864, 0.191953, 0.231276" \
          );
        }
        cell_fall (delay_jms_mux2_1) {
          index_1 ("0.0186, 0.0966");
          index_2 ("0.001, 0.0234, 0.039");
          values ( \
            "0.118081, 0.170923, 0.198667", \
            "0.145774, 0.198587, 0.22636" \
          );
        }
      }
      internal_power () {
        related_pin : "A0";
        rise_power (power_jms_mux2_1) {
          index_1 ("0.0186, 0.0966");
          index_2 ("0.001, 0.0234, 0.039");
          values ( \
            "0.0054922, 0.00597813, 0.00606598", \
            "0.00524581, 0.00561513, 0.0057174" \
          );
        }
        fall_power (power_jms_mux2_1) {
          index_1 ("0.0186, 0.0966");
          index_2 ("0.001, 0.0234, 0.039");
          values ( \
            "0.0129585, 0.0128411, 0.0128926", \
            "0.0126904, 0.0125047, 0.0125864" \
          );
        }
      }
    }
    pin (A0) {
      direction : input;
      capacitance : 0.00371544;
      rise_capacitance : 0.0037127;
      fall_capacitance : 0.00371817;
    }
    pin (A2) {
      direction : input;
      capacitance : 0.00473483;
    }
    pin (S) {
      direction : input;
      capacitance : 0.00700995;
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
            "0.106495, 0.174658", \
            "0.136713, 0.204807", \
            "0.157464, 0.225624" \
          );
        }
        cell_fall (delay_jms_mux2_2) {
          values ( \
            "0.131285, 0.194065", \
            "0.159143, 0.221893", \
            "0.177176, 0.239887" \
          );
        }
      }
    }
    pin (A0) {
      direction : input;
      capacitance : 0.00371188;
    }
    pin (A1) {
      direction : input;
      capacitance : 0.00473061;
    }
    pin (S) {
      direction : input;
      capacitance : 0.00700821;
    }
  }
}
