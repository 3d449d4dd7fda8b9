library (garbled) {
  cell (broken_1) {
    pin (A) {
      direction input;
    }
  }
}
