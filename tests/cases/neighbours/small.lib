library (small) {
  time_unit : "1ns";
  capacitive_load_unit (1,pf);
  /* no three-state output, so its pin capacitance is not in the index */
  cell (plain) {
    pin (A) {
      direction : "input";
      capacitance : 0.003;
    }
    pin (Z) {
      direction : "output";
      function : "A";
      rise_capacitance : 0.02;
      fall_capacitance : 0.02;
      timing () {
        related_pin : "A";
        timing_type : combinational;
        cell_rise (delay_2x2) {
          index_1 ("0.1, 0.5");
          index_2 ("0.001, 0.101");
          values ( \
            "0.1, 1.1", \
            "0.1, 1.1" \
          );
        }
        cell_fall (delay_2x2) {
          index_1 ("0.1, 0.5");
          index_2 ("0.001, 0.101");
          values ( \
            "0.1, 0.6", \
            "0.1, 0.6" \
          );
        }
      }
    }
  }
  /* three-state, its rise the slower edge */
  cell (rise_slower) {
    pin (A) {
      direction : "input";
      capacitance : 0.003;
    }
    pin (Z) {
      direction : "output";
      function : "A";
      three_state : "TE_B";
      rise_capacitance : 0.01;
      fall_capacitance : 0.03;
      timing () {
        related_pin : "A";
        timing_type : combinational;
        cell_rise (delay_2x2) {
          index_1 ("0.1, 0.5");
          index_2 ("0.011, 0.111");
          values ( \
            "0.1, 1.1", \
            "0.1, 1.1" \
          );
        }
        cell_fall (delay_2x2) {
          index_1 ("0.1, 0.5");
          index_2 ("0.031, 0.131");
          values ( \
            "0.1, 0.6", \
            "0.1, 0.6" \
          );
        }
      }
      timing () {
        related_pin : "TE_B";
        timing_type : three_state_enable;
        cell_rise (delay_2x2) {
          index_1 ("0.1, 0.5");
          index_2 ("0.011, 0.111");
          values ( \
            "8.1, 8.1", \
            "8.1, 8.1" \
          );
        }
      }
      timing () {
        related_pin : "TE_B";
        timing_type : three_state_disable;
        cell_rise (delay_2x2) {
          index_1 ("0.1, 0.5");
          index_2 ("0.011, 0.111");
          values ( \
            "9.1, 9.1", \
            "9.1, 9.1" \
          );
        }
        cell_fall (delay_2x2) {
          index_1 ("0.1, 0.5");
          index_2 ("0.031, 0.131");
          values ( \
            "9.1, 9.1", \
            "9.1, 9.1" \
          );
        }
      }
    }
  }
  /* three-state without its fall_capacitance */
  cell (no_fall_capacitance) {
    pin (A) {
      direction : "input";
      capacitance : 0.003;
    }
    pin (Z) {
      direction : "output";
      function : "A";
      three_state : "TE_B";
      rise_capacitance : 0.01;
      timing () {
        related_pin : "A";
        timing_type : combinational;
        cell_rise (delay_2x2) {
          index_1 ("0.1, 0.5");
          index_2 ("0.011, 0.111");
          values ( \
            "0.1, 1.1", \
            "0.1, 1.1" \
          );
        }
        cell_fall (delay_2x2) {
          index_1 ("0.1, 0.5");
          index_2 ("0.031, 0.131");
          values ( \
            "0.1, 0.6", \
            "0.1, 0.6" \
          );
        }
      }
    }
  }
  /* a value that is not a number */
  cell (bad_value) {
    pin (A) {
      direction : "input";
      capacitance : 0.003;
    }
    pin (Z) {
      direction : "output";
      function : "A";
      three_state : "TE_B";
      rise_capacitance : 0.01;
      fall_capacitance : 0.03;
      timing () {
        related_pin : "A";
        timing_type : combinational;
        cell_rise (delay_2x2) {
          index_1 ("0.1, 0.5");
          index_2 ("0.011, 0.111");
          values ( \
            "0.1, 1.1x", \
            "0.1, 1.1x" \
          );
        }
      }
    }
  }
  /* three-state, its fall the slower edge, last in the file */
  cell (fall_slower) {
    pin (A) {
      direction : "input";
      capacitance : 0.003;
    }
    pin (Z) {
      direction : "output";
      function : "A";
      three_state : "TE_B";
      rise_capacitance : 0.01;
      fall_capacitance : 0.03;
      timing () {
        related_pin : "TE_B";
        timing_type : three_state_disable;
        cell_rise (delay_2x2) {
          index_1 ("0.1, 0.5");
          index_2 ("0.011, 0.111");
          values ( \
            "9.1, 9.1", \
            "9.1, 9.1" \
          );
        }
        cell_fall (delay_2x2) {
          index_1 ("0.1, 0.5");
          index_2 ("0.031, 0.131");
          values ( \
            "9.1, 9.1", \
            "9.1, 9.1" \
          );
        }
      }
      timing () {
        related_pin : "A";
        timing_type : combinational;
        cell_rise (delay_2x2) {
          index_1 ("0.1, 0.5");
          index_2 ("0.011, 0.111");
          values ( \
            "0.1, 0.6", \
            "0.1, 0.6" \
          );
        }
        cell_fall (delay_2x2) {
          index_1 ("0.1, 0.5");
          index_2 ("0.031, 0.131");
          values ( \
            "0.1, 1.1", \
            "0.1, 1.1" \
          );
        }
      }
      timing () {
        related_pin : "TE_B";
        timing_type : three_state_enable;
        cell_rise (delay_2x2) {
          index_1 ("0.1, 0.5");
          index_2 ("0.011, 0.111");
          values ( \
            "8.1, 8.1", \
            "8.1, 8.1" \
          );
        }
      }
    }
  }
}
