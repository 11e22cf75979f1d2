library (pulse_case) {
  lu_table_template ("pulse_case") {
    variable_1 : related_pin_transition;
    index_1 ("0.01, 0.05, 0.15");
  }
  cell ("shd_buf_x8") {
    area : 85.0;
    pin ("A") {
      direction : input;
      capacitance : 0.006;
      timing () {
        related_pin : "A";
        timing_type : min_pulse_width;
        rise_constraint ("pulse_case") {
          index_1 ("0.01, 0.05, 0.15");
          values ("2.23, 2.29, 2.25");
        }
        fall_constraint ("pulse_case") {
          index_1 ("0.01, 0.05, 0.15");
          values ("1.95, 1.90, 1.93");
        }
      }
    }
    pin ("Y") {
      direction : output;
      function : "A";
    }
  }
}
