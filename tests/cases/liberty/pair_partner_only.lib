/* jms_csmux_2 with small tables, arcs from S_N and none from S */
library (probe) {
  lu_table_template (delay_2x2) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.0966");
    index_2 ("0.001, 0.0234");
  }
  cell (jms_csmux_2) {
    pin (XN) {
      direction : output;
      timing () {
        related_pin : "A0";
        timing_sense : negative_unate;
        cell_rise (delay_2x2) {
          values ("0.0652533, 0.127432", "0.0950178, 0.156867");
        }
        cell_fall (delay_2x2) {
          values ("0.0885053, 0.14077", "0.115379, 0.167788");
        }
      }
      timing () {
        related_pin : "A1";
        timing_sense : negative_unate;
        cell_rise (delay_2x2) {
          values ("0.0652533, 0.127432", "0.0950178, 0.156867");
        }
        cell_fall (delay_2x2) {
          values ("0.0885053, 0.14077", "0.115379, 0.167788");
        }
      }
      timing () {
        related_pin : "S_N";
        timing_sense : non_unate;
        cell_rise (delay_2x2) {
          values ("0.0652533, 0.127432", "0.0950178, 0.156867");
        }
        cell_fall (delay_2x2) {
          values ("0.0885053, 0.14077", "0.115379, 0.167788");
        }
      }
    }
    pin (A0) {
      direction : input;
      capacitance : 0.00371576;
    }
    pin (A1) {
      direction : input;
      capacitance : 0.00371576;
    }
    pin (S) {
      direction : input;
      capacitance : 0.00371576;
    }
    pin (S_N) {
      direction : input;
      capacitance : 0.00371576;
    }
  }
}
