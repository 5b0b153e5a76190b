library (broken) {
  lu_table_template (grid_2x2) {
    variable_1 : constrained_pin_transition;
    variable_2 : related_pin_transition;
    index_1 ("0.1, 0.5");
    index_2 ("0.2, 0.6");
  }
  cell (read_c) {
    pin (D) {
      timing () {
        related_pin : "CK";
        timing_type : setup_rising;
        rise_constraint (grid_2x2) {
          index_1 ("0.1, 0.4");
          values ("1.0, 2.0", \
            "3.0, 5.0");
        }
      }
    }
  }
}
