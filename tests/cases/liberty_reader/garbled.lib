/* -----------------------------------------------------------------------------
 * garbled.lib                library cut off inside a table
 * -------------------------------------------------------------------------- */

library (sweep_garbled) {
  time_unit : "1ns";
  cell (demo) {
    pin (y) {
      timing () {
        related_pin : "a";
        cell_rise (slew_by_load) {
          index_1 ("0.1, 
