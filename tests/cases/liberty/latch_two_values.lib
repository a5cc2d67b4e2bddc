/* A test input composed for the tests of the datasheet timing checks. */
library (latch_case) {
  time_unit : "1ns";
  capacitive_load_unit (1,pf);
  cell (sbd_latch_1) {
    area : 11.34;
    pin (D) {
      direction : "input";
      capacitance : 0.002;
      timing () {
        related_pin : "CK";
        timing_type : setup_rising;
        rise_constraint (scalar) {
          values ("0.042");
        }
        fall_constraint (scalar) {
          values ("0.071, 0.08");
        }
      }
      timing () {
        related_pin : "CK";
        timing_type : hold_rising;
        rise_constraint (scalar) {
          values ("0.013");
        }
        fall_constraint (scalar) {
          values ("0.009");
        }
      }
    }
    pin (CK) {
      direction : "input";
      clock : true;
      capacitance : 0.003;
    }
    pin (Q) {
      direction : "output";
      function : "IQ";
      max_capacitance : 0.0648;
    }
    pin (LACK) {
      direction : "output";
      function : "CK & !(D ^ IQ)";
      max_capacitance : 0.0648;
    }
  }
}
