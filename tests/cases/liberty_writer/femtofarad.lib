/* ---------------------------------------------------------------------------
   femtofarad.lib            read-back case in femtofarad
   --------------------------------------------------------------------------- */
library (femtofarad_case) {
  capacitive_load_unit (1, ff);
  cell (case_cell) {
    pin (a) {
      direction : input;
      capacitance : 27.5;
      rise_capacitance : 27.5;
      rise_capacitance_range (25, 30);
      fall_capacitance : 22;
      fall_capacitance_range (20, 24);
    }
    pin (y) {
      direction : output;
      function : "a";
    }
  }
}
