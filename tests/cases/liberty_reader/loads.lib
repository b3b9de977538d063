/* -----------------------------------------------------------------------------
 * loads.lib                  pin loads in pF, pins and a flip-flop
 * -------------------------------------------------------------------------- */

library (reader_loads) {
  time_unit : "1ns";
  capacitive_load_unit (1, pf);
  input_threshold_pct_rise : 50;
  input_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  output_threshold_pct_fall : 50;
  slew_lower_threshold_pct_rise : 20;
  slew_lower_threshold_pct_fall : 30;
  slew_upper_threshold_pct_rise : 80;
  slew_upper_threshold_pct_fall : 70;
  slew_derate_from_library : 1;

  cell (pad) {
    pin (a) {
      direction : input;
      capacitance : 0.004;
      rise_capacitance : 0.003;
      rise_capacitance_range (0.002, 0.005);
      fall_capacitance : 0.006;
      fall_capacitance_range (0.001, 0.007);
    }
    pin (y) {
      direction : output;
    }
    pin (z) {
      direction : inout;
      capacitance : 0.01;
    }
  }
  cell (flop) {
    ff (iq, iqn) {
      clocked_on : "c";
      next_state : "d";
    }
    pin (c) {
      direction : input;
    }
    pin (d) {
      direction : input;
    }
    pin (q) {
      direction : output;
    }
  }
}
