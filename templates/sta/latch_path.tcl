# latch_path.tcl -- OpenSTA script of the CLASH accuracy check (gate e,
# timed path through a transparent latch).  Filled by
# ::clash::check::staLatchPath; every placeholder is replaced.  OpenSTA
# splits a path at a latch: the path into the latch's D ends there and
# borrows time from the latch (data arriving after the enable opened), and
# the path on to the end starts at the latch with that time given to it
# and goes through the latch's D -> Q arc.  For a rising and a falling
# data edge the script prints the path into the end pin (sections rise,
# fall) and the path into the latch's D (sections borrow_rise,
# borrow_fall, with OpenSTA's time borrowing report), between
# CLASH-SECTION markers that ::clash::check::parseLatchChecks requires.
# Units: ps and fF.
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
puts "CLASH-SECTION borrow_rise"
report_checks -rise_to [get_pins @LATCH_D@] -path_delay max -format full -fields {slew cap} -digits 4
puts "CLASH-SECTION borrow_fall"
report_checks -fall_to [get_pins @LATCH_D@] -path_delay max -format full -fields {slew cap} -digits 4
puts "CLASH-END"
