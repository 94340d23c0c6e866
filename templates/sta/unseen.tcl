# unseen.tcl -- OpenSTA script of the CLASH accuracy check (gate d, unseen
# points).  Filled by ::clash::check::staUnseen; every placeholder is replaced.
# For each (input slew, load) point it drives the arc's input pin (a clock
# pin, or a latch's data pin) with that transition, loads the output port
# and prints OpenSTA's delay calculation of the arc from that pin to the
# output, between CLASH-SECTION markers that ::clash::check::parseDcalc
# requires.  No clock is created: an ideal clock
# would not take the input transition.  Units: ps and fF.
read_liberty {@LIB@}
read_verilog {@VERILOG@}
link_design @TOP@
set_cmd_units -time ps -capacitance fF
puts "CLASH-SECTION units"
report_units
foreach {slew load} {@POINTS@} {
    puts "CLASH-SECTION point $slew $load"
    set_input_transition $slew [get_ports @FROM@]
    set_load $load [get_ports @OUT@]
    report_dcalc -from [get_pins @INST@/@FROM@] -to [get_pins @INST@/@OUT@] -digits 6
}
puts "CLASH-END"
