# path.tcl -- OpenSTA script of the CLASH accuracy check (gate e, timed
# path).  Filled by ::clash::check::staPath; every placeholder is replaced.
# Times the path into @END@ for a rising and a falling data edge (setup,
# max delay) and prints each report between CLASH-SECTION markers that
# ::clash::check::parseChecks requires.  Units: ps and fF.
read_liberty {@LIB@}
read_verilog {@VERILOG@}
link_design @TOP@
set_cmd_units -time ps -capacitance fF
read_sdc {@SDC@}
puts "CLASH-SECTION units"
report_units
puts "CLASH-SECTION rise"
report_checks -rise_to [get_pins @END@] -path_delay max -format full -fields {slew cap} -digits 4
puts "CLASH-SECTION fall"
report_checks -fall_to [get_pins @END@] -path_delay max -format full -fields {slew cap} -digits 4
puts "CLASH-END"
