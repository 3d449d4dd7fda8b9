library (garbled) {
  cell (sg13g2_dlhq_1) {
    area : 30.8448
