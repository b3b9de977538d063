/* -----------------------------------------------------------------------------
 * template_absent.lib        table naming an undefined template
 * -------------------------------------------------------------------------- */

library (sweep_template_absent) {
  time_unit : "1ns";
  cell (demo) {
    pin (a) {
      direction : input;
    }
    pin (y) {
      direction : output;
      timing () {
        related_pin : "a";
        cell_rise (slew_by_load) {
          index_1 ("0.1, 2.0");
          index_2 ("0.001, 0.01");
          values ("1, 2", "3, 4");
        }
      }
    }
  }
}
