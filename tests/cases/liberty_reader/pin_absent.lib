/* -----------------------------------------------------------------------------
 * pin_absent.lib             cell without the pin asked for
 * -------------------------------------------------------------------------- */

library (sweep_pin_absent) {
  time_unit : "1ns";
  lu_table_template (slew_by_load) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("1, 2");
    index_2 ("1, 2");
  }
  cell (demo) {
    pin (b) {
      direction : input;
    }
    pin (y) {
      direction : output;
      timing () {
        related_pin : "b";
        cell_rise (slew_by_load) {
          index_1 ("0.1, 2.0");
          index_2 ("0.001, 0.01");
          values ("1, 2", "3, 4");
        }
      }
    }
  }
}
