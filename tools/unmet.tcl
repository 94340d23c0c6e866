# unmet.tcl --
#	Prints the one list of unmet figures: the rows of UNMET.md and the
#	misses measured by the last runs, every cell's (each
#	<cell>.misses.tsv in OUT/reports for the extracted netlist, in
#	OUT/plain/reports for the plain one, in OUT/L/reports and
#	OUT/SL/reports for the other flavours' clock-to-output tables) and by
#	the gates
#	(OUT/reports/gates-misses.tsv and faults-misses.tsv, from
#	tests/gates-lib.test and tests/faults.test).
#	tclsh tools/unmet.tcl ?OUT?   (exit 1 if either can't be read)
set top [file dirname [file dirname [file normalize [info script]]]]
set out [expr {[llength $argv] ? [lindex $argv 0] : [file join $top build]}]
lappend auto_path [file join $top lib]
package require clash
try {
    set rows [::clash::unmet::read [file join $top UNMET.md]]
    set measured {}
    foreach d [list reports [file join plain reports] [file join L reports] \
	    [file join SL reports]] {
	lappend measured {*}[::clash::unmet::readRun [file join $out $d]]
    }
    foreach f [list [file join $out reports gates-misses.tsv] \
	    [file join $out reports faults-misses.tsv]] {
	lappend measured {*}[::clash::unmet::readMisses $f]
    }
} trap {CLASH} {msg} {
    puts stderr "unmet: $msg"
    exit 1
}
puts [::clash::unmet::format [concat $rows $measured]]
exit 0
