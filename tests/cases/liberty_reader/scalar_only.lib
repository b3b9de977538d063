/* -----------------------------------------------------------------------------
 * scalar_only.lib            pin whose only arc holds scalar tables
 * -------------------------------------------------------------------------- */

library (sweep_scalar_only) {
  time_unit : "1ns";
  cell (demo) {
    pin (a) {
      direction : input;
    }
    pin (y) {
      direction : output;
      timing () {
        related_pin : "a";
        cell_rise (scalar) {
          values ("0.1");
        }
        cell_fall (scalar) {
          values ("0.1");
        }
      }
    }
  }
}
