library (output_no_function) {
  cell (switch_1) {
    pin (SLEEP) {
      direction : input;
    }
    pin (DROWSY) {
      direction : input;
    }
    pin (VGND) {
      direction : output;
    }
  }
}
