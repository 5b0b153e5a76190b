library (liberty_read_tables) {
  time_unit : "1ns";
  lu_table_template (constraint_3x2) {
    variable_1 : constrained_pin_transition;
    variable_2 : related_pin_transition;
    index_1 ("0.1, 0.5, 1.0");
    index_2 ("0.2, 0.6");
  }
  lu_table_template (constraint_3x2_swapped) {
    variable_1 : related_pin_transition;
    variable_2 : constrained_pin_transition;
    index_1 ("0.1, 0.5, 1.0");
    index_2 ("0.2, 0.6");
  }
  lu_table_template (pulse_3) {
    variable_1 : related_pin_transition;
    index_1 ("0.9, 1.9, 2.9");
  }
  cell ("read_b") {
    pin (D) {
      direction : input;
      timing () {
        related_pin : "CK";
        timing_type : setup_rising;
        rise_constraint (scalar) {
          values ("0.75");
        }
      }
    }
  }
  cell (read_a) {
    pin (CK) {
      direction : input;
      clock : true;
      timing () {
        related_pin : "CK";
        timing_type : min_pulse_width;
        rise_constraint (pulse_3) {
          index_1 ("0.1, 0.4, 1.0");
          values ("0.2, 0.35, 0.9");
        }
      }
    }
    pin (D) {
      direction : input;
      timing () {
        related_pin : "SE";
        timing_type : setup_rising;
        rise_constraint (scalar) {
          values ("0.125");
        }
      }
      timing () {
        related_pin : "CK";
        timing_type : setup_rising;
        rise_constraint (constraint_3x2) {
          values ("1.0, 2.0", \
            "3.0, 5.0", \
            "4.0, 8.0");
        }
        fall_constraint (constraint_3x2_swapped) {
          values ("1.0, \
            2.0", "3.0, 5.0", "4.0, 8.0");
        }
      }
      timing () {
        related_pin : "CK";
        timing_type : hold_rising;
        rise_constraint (scalar) {
          values ("-0.25");
        }
      }
    }
  }
}
