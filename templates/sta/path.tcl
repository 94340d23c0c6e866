# path.tcl -- OpenSTA script of the CLASH accuracy check (gate e, timed
# paths).  Filled by ::clash::check::staPath; every placeholder is replaced.
# @ENDS@ is a list of {prefix pin}: for each, the path into that pin is
# timed for a rising and a falling data edge (setup, max delay) and each
# report is printed between CLASH-SECTION markers named <prefix>rise and
# <prefix>fall, which ::clash::check::parseChecks (flop -> flop, the end
# pin with prefix {}) and ::clash::check::parseLatchChecks (through a
# transparent latch: the end pin, whose path starts at the latch with the
# time it borrowed and runs through its D -> Q arc, and the latch's D with
# prefix borrow_, where OpenSTA reports the borrowing) require.  Units: ps
# and fF.
read_liberty {@LIB@}
read_verilog {@VERILOG@}
link_design @TOP@
set_cmd_units -time ps -capacitance fF
read_sdc {@SDC@}
puts "CLASH-SECTION units"
report_units
foreach {prefix pin} {@ENDS@} {
    foreach edge {rise fall} {
	puts "CLASH-SECTION $prefix$edge"
	report_checks -${edge}_to [get_pins $pin] -path_delay max -format full -fields {slew cap} -digits 4
    }
}
puts "CLASH-END"
