library (cases) {
  cell (gentle_c2_1) {
    pin (Y) {
      direction : output;
      capacitance : 0.003;
      timing () {
        related_pin : "A";
        timing_type : three_state_enable;
        cell_rise (t) { values ("0.1"); }
      }
    }
  }
}
