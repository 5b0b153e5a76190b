library (restore_net_scalars) {
  cell (ovr_srdff_1) {
    pin (A) {
      direction : input;
      min_pulse_width_high : 0.316;
    }
    pin (RESTORE) {
      direction : input;
      timing () {
        related_pin : "A";
        timing_type : non_seq_setup_rising;
        rise_constraint (scalar) {
          values ("0.0875");
        }
      }
    }
  }
}
