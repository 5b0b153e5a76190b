library (sg13g2_stdcell_typ_1p20V_25C) {
  capacitive_load_unit (1,pf);
  cell (sg13g2_inv_1) {
    area : 5.4432;
    pin (Y) {
      direction : "output";
      function : "!(A)";
      max_capacitance : 0.3;
    }
    pin (A) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.00286745;
      rise_capacitance : 0.0029192;
      fall_capacitance : 0.00281571;
    }
  }
  cell (sg13g2_nand2_1) {
    area : 7.2576;
    pin (A) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.00288593;
      rise_capacitance : 0.00292764;
      fall_capacitance : 0.00284422;
    }
    pin (B) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.00297812;
      rise_capacitance : 0.00309603;
      fall_capacitance : 0.0028602;
    }
    pin (Y) {
      direction : "output";
      function : "!(A&B)";
      max_capacitance : 0.3;
    }
  }
}
