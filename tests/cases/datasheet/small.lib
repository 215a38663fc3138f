/* A small Liberty file written for tests/test_datasheet.py: one cell, a 2 by 3 table whose load
   index has no 23.4 fF point, three leakage states, and an internal energy of Y from A. */
library (small) {
  cell (cell_x) {
    area : 10.0;
    cell_footprint : "x";
    cell_leakage_power : 2.0;
    leakage_power () {
      value : 3.0;
      when : "!A";
    }
    leakage_power () {
      value : 1.0;
      when : "A";
    }
    pin (A) {
      direction : "input";
      capacitance : 0.002;
      rise_capacitance : 0.002;
      fall_capacitance : 0.0015;
    }
    pin (Y) {
      direction : "output";
      function : "!A";
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        cell_rise (t) {
          index_1 ("0.0186, 0.0966");
          index_2 ("0.001, 0.0468, 0.078");
          values ("0.05, 0.2, 0.3", "0.1, 0.5, 0.7");
        }
        cell_fall (t) {
          index_1 ("0.0186, 0.0966");
          index_2 ("0.001, 0.0234, 0.078");
          values ("0.04, 0.1, 0.2", "0.08, 0.25, 0.6");
        }
        rise_transition (t) {
          index_1 ("0.0186, 0.0966");
          index_2 ("0.001, 0.0234, 0.078");
          values ("0.01, 0.02, 0.03", "0.04, 0.05, 0.06");
        }
        fall_transition (t) {
          index_1 ("0.0186, 0.0966");
          index_2 ("0.001, 0.0234, 0.078");
          values ("0.01, 0.02, 0.03", "0.04, 0.07, 0.09");
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (e) {
          index_1 ("0.0186, 0.0966");
          index_2 ("0.001, 0.0468, 0.078");
          values ("0.001, 0.002, 0.003", "0.004, 0.006, 0.009");
        }
        fall_power (e) {
          index_1 ("0.0186, 0.0966");
          index_2 ("0.001, 0.0234, 0.078");
          values ("0.001, 0.002, 0.003", "0.005, 0.007, 0.009");
        }
      }
    }
  }
}
