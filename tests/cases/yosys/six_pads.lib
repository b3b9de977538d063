/* ------------------------------------------------------------------------------
   six_pads.lib               test pad library with the six pad cells
   ------------------------------------------------------------------------------
   Test values, not measurements: every capacitance below is made up. The pin
   groups follow the pin table (direction, is_pad, function, three_state,
   related pins) and each cell carries its four pg_pin groups. */
library (clampcap_test_six_pads) {
  delay_model : table_lookup;
  capacitive_load_unit (1, pf);
  current_unit : "1uA";
  leakage_power_unit : "1pW";
  pulling_resistance_unit : "1kohm";
  time_unit : "1ns";
  voltage_unit : "1V";
  voltage_map (vdd, 1.2);
  voltage_map (iovdd, 3.3);
  voltage_map (iovss, 0);
  voltage_map (vss, 0);
  input_threshold_pct_fall : 50;
  input_threshold_pct_rise : 50;
  output_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  slew_derate_from_library : 1;
  slew_lower_threshold_pct_fall : 10;
  slew_lower_threshold_pct_rise : 10;
  slew_upper_threshold_pct_fall : 90;
  slew_upper_threshold_pct_rise : 90;
  nom_process : 1;
  nom_temperature : 25;
  nom_voltage : 1.2;
  operating_conditions (test_typ) {
    process : 1;
    temperature : 25;
    voltage : 1.2;
  }
  default_operating_conditions : test_typ;
  cell (sg13g2_IOPadIn) {
    pad_cell : true;
    dont_touch : true;
    dont_use : true;
    area : 14400;
    pg_pin (iovdd) {
      pg_type : primary_power;
      voltage_name : "iovdd";
    }
    pg_pin (iovss) {
      pg_type : primary_ground;
      voltage_name : "iovss";
    }
    pg_pin (vdd) {
      pg_type : primary_power;
      voltage_name : "vdd";
    }
    pg_pin (vss) {
      pg_type : primary_ground;
      voltage_name : "vss";
    }
    pin (p2c) {
      direction : "output";
      function : "pad";
      related_ground_pin : vss;
      related_power_pin : vdd;
    }
    pin (pad) {
      direction : "input";
      is_pad : true;
      related_ground_pin : iovss;
      related_power_pin : iovdd;
      capacitance : 0.120;
      rise_capacitance : 0.120;
      rise_capacitance_range (0.080, 0.150);
      fall_capacitance : 0.118;
      fall_capacitance_range (0.084, 0.146);
    }
  }
  cell (sg13g2_IOPadOut4mA) {
    pad_cell : true;
    dont_touch : true;
    dont_use : true;
    area : 14400;
    pg_pin (iovdd) {
      pg_type : primary_power;
      voltage_name : "iovdd";
    }
    pg_pin (iovss) {
      pg_type : primary_ground;
      voltage_name : "iovss";
    }
    pg_pin (vdd) {
      pg_type : primary_power;
      voltage_name : "vdd";
    }
    pg_pin (vss) {
      pg_type : primary_ground;
      voltage_name : "vss";
    }
    pin (c2p) {
      direction : "input";
      related_ground_pin : vss;
      related_power_pin : vdd;
      capacitance : 0.030;
      rise_capacitance : 0.030;
      rise_capacitance_range (0.020, 0.040);
      fall_capacitance : 0.028;
      fall_capacitance_range (0.022, 0.036);
    }
    pin (pad) {
      direction : "output";
      is_pad : true;
      function : "c2p";
      related_ground_pin : iovss;
      related_power_pin : iovdd;
    }
  }
  cell (sg13g2_IOPadOut30mA) {
    pad_cell : true;
    dont_touch : true;
    dont_use : true;
    area : 14400;
    pg_pin (iovdd) {
      pg_type : primary_power;
      voltage_name : "iovdd";
    }
    pg_pin (iovss) {
      pg_type : primary_ground;
      voltage_name : "iovss";
    }
    pg_pin (vdd) {
      pg_type : primary_power;
      voltage_name : "vdd";
    }
    pg_pin (vss) {
      pg_type : primary_ground;
      voltage_name : "vss";
    }
    pin (c2p) {
      direction : "input";
      related_ground_pin : vss;
      related_power_pin : vdd;
      capacitance : 0.030;
      rise_capacitance : 0.030;
      rise_capacitance_range (0.020, 0.040);
      fall_capacitance : 0.028;
      fall_capacitance_range (0.022, 0.036);
    }
    pin (pad) {
      direction : "output";
      is_pad : true;
      function : "c2p";
      related_ground_pin : iovss;
      related_power_pin : iovdd;
    }
  }
  cell (sg13g2_IOPadTriOut16mA) {
    pad_cell : true;
    dont_touch : true;
    dont_use : true;
    area : 14400;
    pg_pin (iovdd) {
      pg_type : primary_power;
      voltage_name : "iovdd";
    }
    pg_pin (iovss) {
      pg_type : primary_ground;
      voltage_name : "iovss";
    }
    pg_pin (vdd) {
      pg_type : primary_power;
      voltage_name : "vdd";
    }
    pg_pin (vss) {
      pg_type : primary_ground;
      voltage_name : "vss";
    }
    pin (c2p) {
      direction : "input";
      related_ground_pin : vss;
      related_power_pin : vdd;
      capacitance : 0.030;
      rise_capacitance : 0.030;
      rise_capacitance_range (0.020, 0.040);
      fall_capacitance : 0.028;
      fall_capacitance_range (0.022, 0.036);
    }
    pin (c2p_en) {
      direction : "input";
      related_ground_pin : vss;
      related_power_pin : vdd;
      capacitance : 0.032;
      rise_capacitance : 0.032;
      rise_capacitance_range (0.024, 0.041);
      fall_capacitance : 0.031;
      fall_capacitance_range (0.023, 0.039);
    }
    pin (pad) {
      direction : "output";
      is_pad : true;
      function : "c2p";
      three_state : "c2p_en'";
      related_ground_pin : iovss;
      related_power_pin : iovdd;
      capacitance : 0.120;
      rise_capacitance : 0.120;
      rise_capacitance_range (0.080, 0.150);
      fall_capacitance : 0.118;
      fall_capacitance_range (0.084, 0.146);
    }
  }
  cell (sg13g2_IOPadInOut4mA) {
    pad_cell : true;
    dont_touch : true;
    dont_use : true;
    area : 14400;
    pg_pin (iovdd) {
      pg_type : primary_power;
      voltage_name : "iovdd";
    }
    pg_pin (iovss) {
      pg_type : primary_ground;
      voltage_name : "iovss";
    }
    pg_pin (vdd) {
      pg_type : primary_power;
      voltage_name : "vdd";
    }
    pg_pin (vss) {
      pg_type : primary_ground;
      voltage_name : "vss";
    }
    pin (p2c) {
      direction : "output";
      function : "pad";
      related_ground_pin : vss;
      related_power_pin : vdd;
    }
    pin (c2p) {
      direction : "input";
      related_ground_pin : vss;
      related_power_pin : vdd;
      capacitance : 0.030;
      rise_capacitance : 0.030;
      rise_capacitance_range (0.020, 0.040);
      fall_capacitance : 0.028;
      fall_capacitance_range (0.022, 0.036);
    }
    pin (c2p_en) {
      direction : "input";
      related_ground_pin : vss;
      related_power_pin : vdd;
      capacitance : 0.032;
      rise_capacitance : 0.032;
      rise_capacitance_range (0.024, 0.041);
      fall_capacitance : 0.031;
      fall_capacitance_range (0.023, 0.039);
    }
    pin (pad) {
      direction : "inout";
      is_pad : true;
      function : "c2p";
      three_state : "c2p_en'";
      related_ground_pin : iovss;
      related_power_pin : iovdd;
      capacitance : 0.120;
      rise_capacitance : 0.120;
      rise_capacitance_range (0.080, 0.150);
      fall_capacitance : 0.118;
      fall_capacitance_range (0.084, 0.146);
    }
  }
  cell (sg13g2_IOPadInOut30mA) {
    pad_cell : true;
    dont_touch : true;
    dont_use : true;
    area : 14400;
    pg_pin (iovdd) {
      pg_type : primary_power;
      voltage_name : "iovdd";
    }
    pg_pin (iovss) {
      pg_type : primary_ground;
      voltage_name : "iovss";
    }
    pg_pin (vdd) {
      pg_type : primary_power;
      voltage_name : "vdd";
    }
    pg_pin (vss) {
      pg_type : primary_ground;
      voltage_name : "vss";
    }
    pin (p2c) {
      direction : "output";
      function : "pad";
      related_ground_pin : vss;
      related_power_pin : vdd;
    }
    pin (c2p) {
      direction : "input";
      related_ground_pin : vss;
      related_power_pin : vdd;
      capacitance : 0.030;
      rise_capacitance : 0.030;
      rise_capacitance_range (0.020, 0.040);
      fall_capacitance : 0.028;
      fall_capacitance_range (0.022, 0.036);
    }
    pin (c2p_en) {
      direction : "input";
      related_ground_pin : vss;
      related_power_pin : vdd;
      capacitance : 0.032;
      rise_capacitance : 0.032;
      rise_capacitance_range (0.024, 0.041);
      fall_capacitance : 0.031;
      fall_capacitance_range (0.023, 0.039);
    }
    pin (pad) {
      direction : "inout";
      is_pad : true;
      function : "c2p";
      three_state : "c2p_en'";
      related_ground_pin : iovss;
      related_power_pin : iovdd;
      capacitance : 0.120;
      rise_capacitance : 0.120;
      rise_capacitance_range (0.080, 0.150);
      fall_capacitance : 0.118;
      fall_capacitance_range (0.084, 0.146);
    }
  }
}
