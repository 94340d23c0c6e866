# read_lib.tcl --
#	OpenSTA script for the CLASH Liberty gate.  ::clash::liberty::staRead
#	fills the placeholders (names between at signs) with Tcl words and runs
#	  sta -no_init -no_splash -exit <this script, filled>
#	It reads one Liberty file and, where given, a Verilog netlist (linked
#	under its top module), a SPEF and an SDF file.  Every line it prints
#	itself starts with CLASH-STA; staRead counts any other line of
#	OpenSTA's output (a warning, an error, anything it does not know) as
#	a problem, and a run that does not reach CLASH-STA-DONE as a crash.

set clash_lib @LIB@
set clash_verilog @VERILOG@
set clash_top @TOP@
set clash_spef @SPEF@
set clash_sdf @SDF@

# clash_step --
#	Run one OpenSTA command; an error it raises is printed as a
#	CLASH-STA-FAIL line (OpenSTA has printed its own Error line too) and
#	the script goes on, so the end marker is still reached.
proc clash_step {what script} {
    if {[catch {uplevel #0 $script} msg]} {
	puts "CLASH-STA-FAIL $what: $msg"
	return 0
    }
    puts "CLASH-STA-OK $what"
    return 1
}

if {[clash_step read_liberty {read_liberty $clash_lib}]} {
    puts "CLASH-STA-CELLS [llength [get_lib_cells -quiet */*]]"
}
if {$clash_verilog ne ""} {
    if {[clash_step read_verilog {read_verilog $clash_verilog}]
	&& [clash_step link_design {link_design $clash_top}]} {
	if {$clash_spef ne ""} {
	    clash_step read_spef {read_spef $clash_spef}
	}
	if {$clash_sdf ne ""} {
	    clash_step read_sdf {read_sdf $clash_sdf}
	}
    }
}
puts "CLASH-STA-DONE"
