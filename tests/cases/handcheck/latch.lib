/* a latch with 2 by 2 tables */
library (cases) {
  cell (case_latch) {
    pin (D) {
      direction : input;
      timing () {
        related_pin : "CLK";
        timing_type : setup_falling;
        rise_constraint (constraint_2x2) {
          values ( "0.37, 1.0", "0.97, 1.6" );
        }
        fall_constraint (constraint_2x2) {
          values ( "0.15, 0.5", "0.65, 1.1" );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_falling;
        rise_constraint (constraint_2x2) {
          values ( "-0.095, -0.6", "-0.6, -1.2" );
        }
        fall_constraint (constraint_2x2) {
          values ( "-0.078, -0.3", "-0.5, -1.0" );
        }
      }
    }
    pin (CLK) { direction : input; }
    pin (NCK) { direction : input; }
    pin (Q) {
      direction : output;
      function : "IQ";
      timing () {
        related_pin : "D";
        timing_type : combinational;
        cell_rise (delay_2x2) { values ( "0.44, 0.47", "0.45, 0.48" ); }
      }
      timing () {
        related_pin : "CLK";
        timing_type : rising_edge;
        cell_rise (delay_2x2) { values ( "0.45, 0.46", "0.47, 0.48" ); }
      }
    }
    latch (IQ, IQN) { enable : "CLK"; data_in : "D"; }
  }
}
