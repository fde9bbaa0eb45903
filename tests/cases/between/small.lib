library (small) {
  delay_model : table_lookup;
  capacitive_load_unit (1, pf);
  time_unit : "1ns";
  cell (small_einv) {
    area : 1;
    pin (A) {
      direction : input;
      capacitance : 0.002;
    }
    pin (TE_B) {
      direction : input;
      capacitance : 0.003;
    }
    pin (Z) {
      direction : output;
      function : "!A";
      three_state : "TE_B";
      capacitance : 0.004;
      rise_capacitance : 0.004;
      fall_capacitance : 0.0035;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        when : "!TE_B";
        cell_rise (t) {
          index_1 ("0.1, 0.3");
          index_2 ("0.001, 0.011, 0.031");
          values ("0.010, 0.020, 0.060", "0.030, 0.050, 0.090");
        }
        rise_transition (t) {
          index_1 ("0.1, 0.3");
          index_2 ("0.001, 0.011, 0.031");
          values ("0.011, 0.021, 0.061", "0.031, 0.051, 0.091");
        }
        cell_fall (t) {
          index_1 ("0.1, 0.3");
          index_2 ("0.001, 0.011, 0.031");
          values ("0.012, 0.022, 0.062", "0.032, 0.052, 0.092");
        }
        fall_transition (t) {
          index_1 ("0.1, 0.3");
          index_2 ("0.001, 0.011, 0.031");
          values ("0.013, 0.023, 0.063", "0.033, 0.053, 0.093");
        }
      }
      timing () {
        related_pin : "TE_B";
        timing_sense : positive_unate;
        timing_type : three_state_disable;
        cell_rise (t) {
          index_1 ("0.1, 0.3");
          index_2 ("0.001, 0.011, 0.031");
          values ("0.01, 0.02, 0.06", "0.03, 0.05, 0.09");
        }
      }
    }
  }
  cell (small_inv) {
    area : 1;
    pin (A) {
      direction : input;
      capacitance : 0.002;
    }
    pin (Y) {
      direction : output;
      function : "!A";
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (t) {
          index_1 ("0.1, 0.3");
          index_2 ("0.001, 0.011, 0.031");
          values ("0.010, 0.020, 0.060", "0.030, 0.050, 0.090");
        }
        rise_transition (t) {
          index_1 ("0.1, 0.3");
          index_2 ("0.001, 0.011, 0.031");
          values ("0.011, 0.021, 0.061", "0.031, 0.051, 0.091");
        }
        cell_fall (t) {
          index_1 ("0.1, 0.3");
          index_2 ("0.001, 0.011, 0.031");
          values ("0.012, 0.022, 0.062", "0.032, 0.052, 0.092");
        }
      }
    }
  }
}
