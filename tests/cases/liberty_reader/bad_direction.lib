/* -----------------------------------------------------------------------------
 * bad_direction.lib          a pin whose direction is no Liberty direction
 * -------------------------------------------------------------------------- */

library (reader_bad_direction) {
  capacitive_load_unit (1, ff);
  cell (pad) {
    pin (a) {
      direction : sideways;
    }
  }
}
