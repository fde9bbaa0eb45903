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
        /* three rows of values for five index_1 points */
        cell_fall (delay_5x6) {
          index_1 ("0.01, 0.1, 0.3, 0.6, 1.2");
          index_2 ("0.001, 0.01, 0.03, 0.06, 0.1, 0.2");
          values ( \
            "3.00, 3.01, 3.02, 3.03, 3.04, 3.05", \
            "3.10, 3.11, 3.12, 3.13, 3.14, 3.15", \
            "3.20, 3.21, 3.22, 3.23, 3.24, 3.25" \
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
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        timing_type : combinational;
        when : "A";
        cell_rise (delay_5x6) {
          index_1 ("0.01, 0.1, 0.3, 0.6, 1.2");
          index_2 ("0.001, 0.01, 0.03, 0.06, 0.1, 0.2");
          values ( \
            "5.00, 5.01, 5.02, 5.03, 5.04, 5.05", \
            "5.10, 5.11, 5.12, 5.13, 5.14, 5.15", \
            "5.20, 5.21, 5.22, 5.23, 5.24, 5.25", \
            "5.30, 5.31, 5.32, 5.33, 5.34, 5.35", \
            "5.40, 5.41, 5.42, 5.43, 5.44, 5.45" \
          );
        }
        rise_transition (delay_5x6) {
          index_1 ("0.01, 0.1, 0.3, 0.6, 1.2");
          index_2 ("0.001, 0.01, 0.03, 0.06, 0.1, 0.2");
          values ( \
            "6.00, 6.01, 6.02, 6.03, 6.04, 6.05", \
            "6.10, 6.11, 6.12, 6.13, 6.14, 6.15", \
            "6.20, 6.21, 6.22, 6.23, 6.24, 6.25", \
            "6.30, 6.31, 6.32, 6.33, 6.34, 6.35", \
            "6.40, 6.41, 6.42, 6.43, 6.44, 6.45" \
          );
        }
        cell_fall (delay_5x6) {
          index_1 ("0.01, 0.1, 0.3, 0.6, 1.2");
          index_2 ("0.001, 0.01, 0.03, 0.06, 0.1, 0.2");
          values ( \
            "7.00, 7.01, 7.02, 7.03, 7.04, 7.05", \
            "7.10, 7.11, 7.12, 7.13, 7.14, 7.15", \
            "7.20, 7.21, 7.22, 7.23, 7.24, 7.25", \
            "7.30, 7.31, 7.32, 7.33, 7.34, 7.35", \
            "7.40, 7.41, 7.42, 7.43, 7.44, 7.45" \
          );
        }
        fall_transition (delay_5x6) {
          index_1 ("0.01, 0.1, 0.3, 0.6, 1.2");
          index_2 ("0.001, 0.01, 0.03, 0.06, 0.1, 0.2");
          values ( \
            "8.00, 8.01, 8.02, 8.03, 8.04, 8.05", \
            "8.10, 8.11, 8.12, 8.13, 8.14, 8.15", \
            "8.20, 8.21, 8.22, 8.23, 8.24, 8.25", \
            "8.30, 8.31, 8.32, 8.33, 8.34, 8.35", \
            "8.40, 8.41, 8.42, 8.43, 8.44, 8.45" \
          );
        }
      }
    }
  }
}
