library (other_cell) {
  time_unit : "1ns";
  cell (nokit_latch_1) {
    area : 1.0;
    pin (D) {
      direction : "input";
      capacitance : 0.002;
    }
  }
}
