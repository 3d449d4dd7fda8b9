library (latch_point) {
  delay_model : table_lookup;
  time_unit : "1ns";
  capacitive_load_unit (1, pf);
  lu_table_template (delay_3x3) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.1, 0.3294, 0.9");
    index_2 ("0.0648, 0.2, 0.4");
  }
  lu_table_template (constraint_2x2) {
    variable_1 : constrained_pin_transition;
    variable_2 : related_pin_transition;
    index_1 ("0.1, 0.51636");
    index_2 ("0.51636, 1.0");
  }
  lu_table_template (width_2) {
    variable_1 : constrained_pin_transition;
    index_1 ("0.1, 0.51636");
  }
  cell (point_latch_1) {
    area : 1.0;
    pin (Q) {
      direction : output;
      function : "IQ";
      timing () {
        related_pin : "D";
        timing_type : combinational;
        cell_rise (delay_3x3) {
          index_1 ("0.1, 0.3294, 0.9");
          index_2 ("0.0648, 0.2, 0.4");
          values ("0.11, 0.12, 0.13", \
                  "0.4567891, 0.22, 0.23", \
                  "0.31, 0.32, 0.33");
        }
        cell_fall (delay_3x3) {
          index_1 ("0.1, 0.3294, 0.9");
          index_2 ("0.0648, 0.2, 0.4");
          values ("0.14, 0.15, 0.16", \
                  "0.3811, 0.25, 0.26", \
                  "0.34, 0.35, 0.36");
        }
      }
      timing () {
        related_pin : "GATE";
        timing_type : rising_edge;
        cell_rise (delay_3x3) {
          index_1 ("0.3294, 0.6, 0.9");
          index_2 ("0.01, 0.0648, 0.3");
          values ("0.41, 0.6102, 0.43", \
                  "0.51, 0.52, 0.53", \
                  "0.61, 0.62, 0.63");
        }
        cell_fall (delay_3x3) {
          index_1 ("0.3294, 0.6, 0.9");
          index_2 ("0.01, 0.0648, 0.3");
          values ("0.44, 0.5204, 0.46", \
                  "0.54, 0.55, 0.56", \
                  "0.64, 0.65, 0.66");
        }
      }
      timing () {
        related_pin : "GATE_N";
        timing_type : falling_edge;
        cell_rise (delay_3x3) {
          index_1 ("0.1, 0.2, 0.3294");
          index_2 ("0.01, 0.03, 0.0648");
          values ("0.71, 0.72, 0.73", \
                  "0.74, 0.75, 0.76", \
                  "0.77, 0.78, 0.7013");
        }
        cell_fall (delay_3x3) {
          index_1 ("0.1, 0.2, 0.3294");
          index_2 ("0.01, 0.03, 0.0648");
          values ("0.81, 0.82, 0.83", \
                  "0.84, 0.85, 0.86", \
                  "0.87, 0.88, 0.6221");
        }
      }
    }
    pin (D) {
      direction : input;
      timing () {
        related_pin : "GATE";
        timing_type : setup_falling;
        rise_constraint (constraint_2x2) {
          index_1 ("0.1, 0.51636");
          index_2 ("0.51636, 1.0");
          values ("0.91, 0.92", "0.3021, 0.94");
        }
        fall_constraint (constraint_2x2) {
          index_1 ("0.1, 0.51636");
          index_2 ("0.51636, 1.0");
          values ("0.95, 0.96", "0.2502, 0.98");
        }
      }
      timing () {
        related_pin : "GATE";
        timing_type : hold_falling;
        rise_constraint (constraint_2x2) {
          index_1 ("0.1, 0.51636");
          index_2 ("0.51636, 1.0");
          values ("0.91, 0.92", "-0.2113, 0.94");
        }
        fall_constraint (constraint_2x2) {
          index_1 ("0.1, 0.51636");
          index_2 ("0.51636, 1.0");
          values ("0.95, 0.96", "-0.1804, 0.98");
        }
      }
      timing () {
        related_pin : "GATE_N";
        timing_type : setup_rising;
        rise_constraint (constraint_2x2) {
          index_1 ("0.51636, 1.0");
          index_2 ("0.1, 0.51636");
          values ("0.91, 0.2709", "0.93, 0.94");
        }
        fall_constraint (constraint_2x2) {
          index_1 ("0.51636, 1.0");
          index_2 ("0.1, 0.51636");
          values ("0.95, 0.3157", "0.97, 0.98");
        }
      }
      timing () {
        related_pin : "GATE_N";
        timing_type : hold_rising;
        rise_constraint (constraint_2x2) {
          index_1 ("0.51636, 1.0");
          index_2 ("0.1, 0.51636");
          values ("0.91, -0.1402", "0.93, 0.94");
        }
        fall_constraint (constraint_2x2) {
          index_1 ("0.51636, 1.0");
          index_2 ("0.1, 0.51636");
          values ("0.95, -0.1655", "0.97, 0.98");
        }
      }
    }
    pin (GATE) {
      direction : input;
      clock : true;
      timing () {
        related_pin : "GATE";
        timing_type : min_pulse_width;
        rise_constraint (width_2) {
          index_1 ("0.51636, 1.0");
          values ("0.3333, 0.9");
        }
      }
    }
    pin (GATE_N) {
      direction : input;
      clock : true;
      timing () {
        related_pin : "GATE_N";
        timing_type : min_pulse_width;
        fall_constraint (width_2) {
          index_1 ("0.1, 0.51636");
          values ("0.2, 0.4449");
        }
      }
    }
    pin (VVSS) {
      direction : input;
    }
    latch (IQ, IQN) {
      enable : "GATE & !GATE_N";
      data_in : "D";
    }
  }
}
