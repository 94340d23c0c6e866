# unmet.tcl --
#	Prints the one list of unmet figures: the rows of UNMET.md and the
#	misses measured by the last runs (OUT/reports/misses.tsv for the
#	extracted netlist, OUT/plain/reports/misses.tsv for the plain one).
#	tclsh tools/unmet.tcl ?OUT?   (exit 1 if either can't be read)
set top [file dirname [file dirname [file normalize [info script]]]]
set out [expr {[llength $argv] ? [lindex $argv 0] : [file join $top build]}]
lappend auto_path [file join $top lib]
package require clash
try {
    set rows [::clash::unmet::read [file join $top UNMET.md]]
    set measured {}
    foreach run [list $out [file join $out plain]] {
	lappend measured {*}[::clash::unmet::readMisses [file join $run reports misses.tsv]]
    }
} trap {CLASH} {msg} {
    puts stderr "unmet: $msg"
    exit 1
}
puts [::clash::unmet::format [concat $rows $measured]]
exit 0
