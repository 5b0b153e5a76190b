library (liberty_read_pulse) {
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1uA";
  capacitive_load_unit (1,pf);
  input_threshold_pct_rise : 50;
  input_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  output_threshold_pct_fall : 50;
  slew_lower_threshold_pct_rise : 20;
  slew_lower_threshold_pct_fall : 20;
  slew_upper_threshold_pct_rise : 80;
  slew_upper_threshold_pct_fall : 80;
  nom_voltage : 1.2;
  lu_table_template (pulse_3) {
    variable_1 : related_pin_transition;
    index_1 ("0.1, 0.4, 1.0");
  }
  cell (pulse_cell) {
    area : 1;
    ff (IQ, IQN) {
      clocked_on : "CK";
      next_state : "D";
    }
    pin (CK) {
      direction : input;
      clock : true;
      capacitance : 0.002;
      timing () {
        related_pin : "CK";
        timing_type : min_pulse_width;
        rise_constraint (pulse_3) {
          values ("0.2, 0.35, 0.9");
        }
        fall_constraint (pulse_3) {
          values ("0.3, 0.6, 0.8");
        }
      }
    }
    pin (D) {
      direction : input;
      capacitance : 0.002;
      timing () {
        related_pin : "CK";
        timing_type : setup_rising;
        rise_constraint (scalar) {
          values ("0.1");
        }
        fall_constraint (scalar) {
          values ("0.1");
        }
      }
    }
    pin (Q) {
      direction : output;
      function : "IQ";
    }
  }
}
