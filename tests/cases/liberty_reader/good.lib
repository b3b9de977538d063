/* -----------------------------------------------------------------------------
 * good.lib                   slew index from two template layouts
 * -------------------------------------------------------------------------- */

library (sweep_good) {
  time_unit : "1ns";
  capacitive_load_unit (1, pf);

  /* template indices differ from every table index */
  lu_table_template (slew_by_load) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("1, 2");
    index_2 ("1, 2");
  }
  lu_table_template (load_by_slew) {
    variable_1 : total_output_net_capacitance;
    variable_2 : input_transition_time;
    index_1 ("1, 2");
    index_2 ("1, 2");
  }

  cell (demo) {
    pin (a) {
      direction : input;
    }
    pin (b) {
      direction : input;
    }
    pin (idle) {
      direction : input;
    }
    pin (y) {
      direction : output;
      timing () {
        related_pin : "a";
        cell_rise (slew_by_load) {
          index_1 ("0.5, 0.1, 2.0");
          index_2 ("0.001, 0.01");
          values ("1, 2", "3, 4", "5, 6");
        }
        cell_fall (load_by_slew) {
          index_1 ("0.001, 0.01");
          index_2 ("0.05, 0.5");
          values ("1, 2", "3, 4");
        }
      }
      timing () {
        related_pin : "b";
        cell_rise (slew_by_load) {
          index_1 ("9, 10");
          index_2 ("0.001, 0.01");
          values ("1, 2", "3, 4");
        }
      }
    }
    pin (z) {
      direction : output;
      timing () {
        related_pin : "a b";
        rise_transition (slew_by_load) {
          index_1 ("0.3, 0.5");
          index_2 ("0.001, 0.01");
          values ("1, 2", "3, 4");
        }
      }
    }
  }
}
