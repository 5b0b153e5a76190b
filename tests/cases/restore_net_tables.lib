library (restore_net_tables) {
  lu_table_template (constraint_2x2) {
    variable_1 : constrained_pin_transition;
    variable_2 : related_pin_transition;
    index_1 ("0.1, 1.1");
    index_2 ("0.1, 0.5");
  }
  lu_table_template (width_2) {
    variable_1 : related_pin_transition;
    index_1 ("0.1, 0.5");
  }
  cell (ovr_srdff_1) {
    pin (A) {
      direction : input;
      timing () {
        related_pin : "A";
        timing_type : min_pulse_width;
        rise_constraint (width_2) {
          values ("0.4, 0.8");
        }
      }
    }
    pin (RESTORE) {
      direction : input;
      timing () {
        related_pin : "A";
        timing_type : non_seq_setup_rising;
        rise_constraint (constraint_2x2) {
          values ("0.1, 0.3", \
            "1.1, 0.7");
        }
      }
    }
  }
}
