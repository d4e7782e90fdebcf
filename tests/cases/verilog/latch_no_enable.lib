/* a latch group without its enable */
library (cases) {
  time_unit : "1ns";
  cell (case_latch) {
    area : 3.0;
    pin (D) {
      direction : input;
      timing () {
        related_pin : "G";
        timing_type : setup_falling;
        rise_constraint (c2) { values ("0.31, 0.33", "0.32, 0.34"); }
        fall_constraint (c2) { values ("0.21, 0.22", "0.23, 0.24"); }
      }
      timing () {
        related_pin : "G";
        timing_type : hold_falling;
        rise_constraint (c2) { values ("-0.05, -0.04", "-0.03, -0.06"); }
        fall_constraint (c2) { values ("-0.02, -0.07", "-0.08, -0.09"); }
      }
    }
    pin (G) { direction : input; clock : true; }
    pin (Q) {
      direction : output;
      function : "IQ";
      timing () {
        related_pin : "D";
        timing_sense : positive_unate;
        cell_rise (t1) { values ("0.41"); }
        cell_fall (t1) { values ("0.42"); }
      }
      timing () {
        related_pin : "G";
        timing_sense : non_unate;
        timing_type : rising_edge;
        cell_rise (t3) { values ("0.1, 0.2, 0.3", "0.4, 0.51, 0.6", "0.7, 0.8, 0.9"); }
        cell_fall (t3) { values ("0.9, 0.8, 0.7", "0.6, 0.52, 0.4", "0.3, 0.2, 0.1"); }
      }
    }
    latch (IQ, IQN) {
      data_in : "D";
    }
  }
}
