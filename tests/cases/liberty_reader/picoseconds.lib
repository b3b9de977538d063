/* -----------------------------------------------------------------------------
 * picoseconds.lib            slew index in a picosecond library
 * -------------------------------------------------------------------------- */

library (sweep_picoseconds) {
  time_unit : "1ps";
  lu_table_template (slew_by_load) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("1, 2");
    index_2 ("1, 2");
  }
  cell (demo) {
    pin (a) {
      direction : input;
    }
    pin (y) {
      direction : output;
      timing () {
        related_pin : "a";
        cell_rise (slew_by_load) {
          index_1 ("100, 2000");
          index_2 ("0.001, 0.01");
          values ("1, 2", "3, 4");
        }
      }
    }
  }
}
