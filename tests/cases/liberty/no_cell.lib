library (no_cell) {
  delay_model : table_lookup;
  time_unit : "1ns";
}
