/* an inverter and a three-state C-element with 3 by 3 tables; every
   middle entry differs from its neighbours */
library (cases) {
  time_unit : "1ns";
  cell (case_inv) {
    area : 1.0;
    pin (A) { direction : input; capacitance : 0.001; }
    pin (Y) {
      direction : output;
      function : "!A";
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        cell_rise (t3) {
          index_1 ("0.01, 0.1, 1");
          index_2 ("0.001, 0.01, 0.1");
          values ("0.1, 0.2, 0.3", \
                  "0.4, 0.55, 0.6", \
                  "0.7, 0.8, 0.9");
        }
        cell_fall (t3) {
          index_1 ("0.01, 0.1, 1");
          index_2 ("0.001, 0.01, 0.1");
          values ("0.9, 0.8, 0.7", "0.6, 0.45, 0.4", "0.3, 0.2, 0.1");
        }
      }
    }
  }
  cell (case_c2) {
    area : 2.0;
    pin (A) { direction : input; }
    pin (B) { direction : input; }
    pin (Y) {
      direction : output;
      function : "!A";
      three_state : "A ^ B";
      timing () {
        related_pin : "A";
        cell_rise (t1) { values ("0.11"); }
        cell_fall (t1) { values ("0.12"); }
      }
      timing () {
        related_pin : "A";
        timing_type : three_state_enable;
        cell_rise (t1) { values ("0.21"); }
        cell_fall (t1) { values ("0.22"); }
      }
      timing () {
        related_pin : "A";
        timing_type : three_state_disable;
        cell_rise (t1) { values ("0.31"); }
      }
    }
  }
  cell (case_fill) {
    area : 0.5;
  }
}
