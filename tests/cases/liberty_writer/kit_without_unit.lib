/* ---------------------------------------------------------------------------
   kit_without_unit.lib      kit header lacking capacitive_load_unit
   --------------------------------------------------------------------------- */
library (kit_without_unit) {
  delay_model : table_lookup;
  current_unit : "1uA";
  leakage_power_unit : "1pW";
  pulling_resistance_unit : "1kohm";
  time_unit : "1ns";
  voltage_unit : "1V";
  voltage_map (vdd, 1.2);
  voltage_map (iovdd, 3.3);
  input_threshold_pct_fall : 50;
  input_threshold_pct_rise : 50;
  nom_process : 1;
  nom_temperature : 25;
  nom_voltage : 1.2;
  output_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  slew_derate_from_library : 1;
  slew_lower_threshold_pct_fall : 10;
  slew_lower_threshold_pct_rise : 10;
  slew_upper_threshold_pct_fall : 90;
  slew_upper_threshold_pct_rise : 90;
  operating_conditions (case) {
    process : 1;
    temperature : 25;
    voltage : 1.2;
  }
  default_operating_conditions : case;
}
