/* Small Liberty for tests/library/libread.test, written for the project */
library (small) {
  time_unit : "1ns" ; /* a comment after an attribute */
  capacitive_load_unit (1, pf);
  /* A comment across lines that holds what a group holds:
     cell (hidden) { pin (Y) { direction : output; } }
  */
  lu_table_template (delay_2x3) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.1, 0.5");
    index_2 ("0.01, 0.02, 0.05");
  }
  cell (small_buffer) {
    area : 3.5;
    pin (A) {
      direction : input;
      capacitance : 0.002;
    }
    pin (Y) {
      direction : output;
      function : "A";
      timing () {
        related_pin : "A";
        when : "B";
        cell_rise (delay_2x3) {
          values ("9.1, 9.2, 9.3", "9.4, 9.5, 9.6");
        }
      }
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        cell_rise (delay_2x3) {
          values ( \
            "1.1, 1.2, 1.3", \
            "2.1, 2.2, 2.3" \
          );
        }
        cell_fall (delay_2x3) {
          index_2 ("0.03, 0.06, 0.09");
          values ("3.1, 3.2, 3.3", "4.1, 4.2, 4.3");
        }
      }
    }
  }
  cell (small_short) {
    pin (Y) {
      timing () {
        related_pin : "A";
        cell_rise (delay_2x3) {
          values ("1.1, 1.2, 1.3", "2.1, 2.2");
        }
      }
    }
  }
  cell (small_ragged) {
    pin (Y) {
      timing () {
        related_pin : "A";
        cell_rise (delay_2x3) {
          values ("1.1, 1.2", "2.1, 2.2, 2.3, 2.4");
        }
      }
    }
  }
  cell (small_empty) {
    pin (Y) {
      timing () {
        related_pin : "A";
        cell_rise (delay_2x3) {
          index_1 ("0.1, 0.5");
        }
      }
    }
  }
  cell (small_twin) {
    area : 1;
  }
  cell (small_twin) {
    area : 2;
  }
}
