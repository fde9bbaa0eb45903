library (small) {
  time_unit : "1ns";
  capacitive_load_unit (1,pf);
  lu_table_template (delay_2x2) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.1, 0.5");
    index_2 ("0.01, 0.11");
  }
  /* both edges, beside combinational and enable groups */
  cell (two_edges) {
    pin (A) {
      direction : "input";
      capacitance : 0.003;
    }
    pin (TE_B) {
      direction : "input";
      capacitance : 0.004;
    }
    pin (Z) {
      direction : "output";
      function : "A";
      three_state : "TE_B";
      capacitance : 0.015;
      rise_capacitance : 0.01;
      fall_capacitance : 0.02;
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_2x2) {
          index_1 ("0.1, 0.5");
          index_2 ("0.01, 0.11");
          values ( \
            "9.1, 9.2", \
            "9.3, 9.4" \
          );
        }
        cell_fall (delay_2x2) {
          index_1 ("0.1, 0.5");
          index_2 ("0.01, 0.11");
          values ( \
            "9.5, 9.6", \
            "9.7, 9.8" \
          );
        }
      }
      timing () {
        related_pin : "TE_B";
        timing_sense : negative_unate;
        timing_type : three_state_enable;
        cell_rise (delay_2x2) {
          index_1 ("0.1, 0.5");
          index_2 ("0.01, 0.11");
          values ( \
            "8.1, 8.2", \
            "8.3, 8.4" \
          );
        }
        cell_fall (delay_2x2) {
          index_1 ("0.1, 0.5");
          index_2 ("0.01, 0.11");
          values ( \
            "8.5, 8.6", \
            "8.7, 8.8" \
          );
        }
      }
      timing () {
        related_pin : "TE_B";
        timing_sense : positive_unate;
        timing_type : three_state_disable;
        rise_transition (delay_2x2) {
          index_1 ("0.1, 0.5");
          index_2 ("0.01, 0.11");
          values ( \
            "7.1, 7.2", \
            "7.3, 7.4" \
          );
        }
        cell_rise (delay_2x2) {
          index_1 ("0.1, 0.5");
          index_2 ("0.01, 0.11");
          values ( \
            "0.1, 0.2", \
            "0.3, 0.4" \
          );
        }
        cell_fall (delay_2x2) {
          index_1 ("0.1, 0.5");
          index_2 ("0.02, 0.12");
          values ( \
            "0.05, 0.06", \
            "0.07, 0.08" \
          );
        }
      }
    }
  }
  /* one edge only */
  cell (rise_only) {
    pin (Z) {
      direction : "output";
      function : "!A";
      three_state : "TE_B";
      rise_capacitance : 0.01;
      fall_capacitance : 0.02;
      timing () {
        related_pin : "TE_B";
        timing_sense : positive_unate;
        timing_type : three_state_disable_rise;
        cell_rise (delay_2x2) {
          index_1 ("0.1, 0.5");
          index_2 ("0.01, 0.11");
          values ( \
            "0.1, 0.2", \
            "0.3, 0.4" \
          );
        }
      }
    }
  }
  /* no disable group */
  cell (no_disable) {
    pin (Z) {
      direction : "output";
      function : "A";
      three_state : "TE_B";
      rise_capacitance : 0.01;
      fall_capacitance : 0.02;
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_2x2) {
          index_1 ("0.1, 0.5");
          index_2 ("0.01, 0.11");
          values ( \
            "9.1, 9.2", \
            "9.3, 9.4" \
          );
        }
      }
    }
  }
  /* one row short */
  cell (short_row) {
    pin (Z) {
      direction : "output";
      function : "A";
      three_state : "TE_B";
      rise_capacitance : 0.01;
      fall_capacitance : 0.02;
      timing () {
        related_pin : "TE_B";
        timing_sense : positive_unate;
        timing_type : three_state_disable;
        cell_rise (delay_2x2) {
          index_1 ("0.1, 0.5");
          index_2 ("0.01, 0.11");
          values ( \
            "0.1, 0.2", \
            "0.3" \
          );
        }
      }
    }
  }
  /* a value that is not a number */
  cell (bad_value) {
    pin (Z) {
      direction : "output";
      function : "A";
      three_state : "TE_B";
      rise_capacitance : 0.01;
      fall_capacitance : 0.02;
      timing () {
        related_pin : "TE_B";
        timing_sense : positive_unate;
        timing_type : three_state_disable;
        cell_fall (delay_2x2) {
          index_1 ("0.1, 0.5");
          index_2 ("0.01, 0.11");
          values ( \
            "0.1, 0.2", \
            "0.3, 0.4x" \
          );
        }
      }
    }
  }
  /* no fall_capacitance on the output */
  cell (no_capacitance) {
    pin (Z) {
      direction : "output";
      function : "A";
      three_state : "TE_B";
      rise_capacitance : 0.01;
      timing () {
        related_pin : "TE_B";
        timing_sense : positive_unate;
        timing_type : three_state_disable;
        cell_rise (delay_2x2) {
          index_1 ("0.1, 0.5");
          index_2 ("0.01, 0.11");
          values ( \
            "0.1, 0.2", \
            "0.3, 0.4" \
          );
        }
      }
    }
  }
  /* cut off inside its disable table */
  cell (cut_off) {
    pin (Z) {
      direction : "output";
      function : "A";
      three_state : "TE_B";
      rise_capacitance : 0.01;
      fall_capacitance : 0.02;
      timing () {
        related_pin : "TE_B";
        timing_type : three_state_disable;
        cell_rise (delay_2x2) {
          index_1 ("0.1, 0.5");
          index_2 ("0.01, 0.11");
          values ( \
            "0.1, 0.2", \
