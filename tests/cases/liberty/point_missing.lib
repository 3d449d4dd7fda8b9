library (point_missing) {
  delay_model : table_lookup;
  lu_table_template (delay_2x2) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.1, 0.3294");
    index_2 ("0.0648, 0.2");
  }
  cell (buffer_1) {
    pin (Y) {
      direction : output;
      function : "A";
      timing () {
        related_pin : "A";
        timing_type : combinational;
        cell_rise (delay_2x2) {
          index_1 ("0.1, 0.33");
          index_2 ("0.0648, 0.2");
          values ("0.1, 0.2", "0.3, 0.4");
        }
        cell_fall (delay_2x2) {
          index_1 ("0.1, 0.3294");
          index_2 ("0.0648, 0.2");
          values ("0.1, 0.2", "0.3, 0.4");
        }
      }
    }
    pin (A) {
      direction : input;
    }
  }
}
