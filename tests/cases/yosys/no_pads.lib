/* ------------------------------------------------------------------------------
   no_pads.lib                test pad library that holds no cell
   ------------------------------------------------------------------------------
   Test input: a library header without any cell group. */
library (clampcap_test_no_pads) {
  delay_model : table_lookup;
  capacitive_load_unit (1, pf);
  time_unit : "1ns";
  voltage_unit : "1V";
  nom_process : 1;
  nom_temperature : 25;
  nom_voltage : 1.2;
}
