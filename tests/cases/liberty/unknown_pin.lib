library (unknown_pin) {
  cell (gated_1) {
    pin (Q) {
      direction : output;
      function : "IQ & EN";
    }
    pin (D) {
      direction : input;
    }
    pin (GATE) {
      direction : input;
    }
    latch (IQ, IQN) {
      enable : "GATE";
      data_in : "D";
    }
  }
}
