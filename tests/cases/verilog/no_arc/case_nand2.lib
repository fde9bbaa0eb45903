library (case_nand2_tt) {
  time_unit : "1ns";
  capacitive_load_unit (1, pf);
  lu_table_template (delay_5x6) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.01, 0.1, 0.3, 0.6, 1.2");
    index_2 ("0.001, 0.01, 0.03, 0.06, 0.1, 0.2");
  }
  cell (case_nand2) {
    area : 1.8144;
    pin (A) {
      direction : input;
      capacitance : 0.002;
    }
    pin (B) {
      direction : input;
      capacitance : 0.002;
    }
    pin (Y) {
      direction : output;
      function : "!(A&B)";
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        when : "B";
        cell_rise (delay_5x6) {
          index_1 ("0.01, 0.1, 0.3, 0.6, 1.2");
          index_2 ("0.001, 0.01, 0.03, 0.06, 0.1, 0.2");
          values ( \
            "1.00, 1.01, 1.02, 1.03, 1.04, 1.05", \
            "1.10, 1.11, 1.12, 1.13, 1.14, 1.15", \
            "1.20, 1.21, 1.22, 1.23, 1.24, 1.25", \
            "1.30, 1.31, 1.32, 1.33, 1.34, 1.35", \
            "1.40, 1.41, 1.42, 1.43, 1.44, 1.45" \
          );
        }
        rise_transition (delay_5x6) {
          index_1 ("0.01, 0.1, 0.3, 0.6, 1.2");
          index_2 ("0.001, 0.01, 0.03, 0.06, 0.1, 0.2");
          values ( \
            "2.00, 2.01, 2.02, 2.03, 2.04, 2.05", \
            "2.10, 2.11, 2.12, 2.13, 2.14, 2.15", \
            "2.20, 2.21, 2.22, 2.23, 2.24, 2.25", \
            "2.30, 2.31, 2.32, 2.33, 2.34, 2.35", \
            "2.40, 2.41, 2.42, 2.43, 2.44, 2.45" \
          );
        }
        cell_fall (delay_5x6) {
          index_1 ("0.01, 0.1, 0.3, 0.6, 1.2");
          index_2 ("0.001, 0.01, 0.03, 0.06, 0.1, 0.2");
          values ( \
            "3.00, 3.01, 3.02, 3.03, 3.04, 3.05", \
            "3.10, 3.11, 3.12, 3.13, 3.14, 3.15", \
            "3.20, 3.21, 3.22, 3.23, 3.24, 3.25", \
            "3.30, 3.31, 3.32, 3.33, 3.34, 3.35", \
            "3.40, 3.41, 3.42, 3.43, 3.44, 3.45" \
          );
        }
        fall_transition (delay_5x6) {
          index_1 ("0.01, 0.1, 0.3, 0.6, 1.2");
          index_2 ("0.001, 0.01, 0.03, 0.06, 0.1, 0.2");
          values ( \
            "4.00, 4.01, 4.02, 4.03, 4.04, 4.05", \
            "4.10, 4.11, 4.12, 4.13, 4.14, 4.15", \
            "4.20, 4.21, 4.22, 4.23, 4.24, 4.25", \
            "4.30, 4.31, 4.32, 4.33, 4.34, 4.35", \
            "4.40, 4.41, 4.42, 4.43, 4.44, 4.45" \
          );
        }
      }
      /* no timing group from B */
    }
  }
}
