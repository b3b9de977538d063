# ------------------------------------------------------------------------------
# path_check.tcl             buffer delay into a pad pin
# ------------------------------------------------------------------------------
#
# Sourced by a wrapper that clampcap.path_check generates, which sets:
#   stdcell_liberty   kit stdcell Liberty of the corner
#   pad_liberty       pad Liberty under test
#   verilog           generated netlist
#   top               its top module
#   input_port        port that drives the buffer input
#   input_transition  in the stdcell library's time unit
#   driver            buffer instance name
#   loads             {port edge analysis capacitance} lists, may be empty
#   cases             {port level} lists of the held pins, may be empty
# The markers ==== frame each report for the parser.

# ---- design ------------------------------------------------------------------

read_liberty $stdcell_liberty
read_liberty $pad_liberty
read_verilog $verilog
link_design  $top

# ---- constraints -------------------------------------------------------------
# No wire load is set; the caller checks that each net load equals the pin's.

set_input_transition $input_transition [get_ports $input_port]
foreach load $loads {
  lassign $load port edge analysis capacitance
  set_load -$edge -$analysis $capacitance [get_ports $port]
}

# held pins of the state
foreach case $cases {
  lassign $case port level
  set_case_analysis $level [get_ports $port]
}

# ---- reports -----------------------------------------------------------------

puts "==== report_units"
report_units
foreach analysis {min max} {
  puts "==== report_dcalc $analysis"
  report_dcalc -from $driver/A -to $driver/X -$analysis -digits 9
}
puts "==== end"
