# unmet.tcl --
#	Prints the one list of unmet figures: the rows of UNMET.md (what is
#	not built) and the misses measured by the run under OUT, every
#	cell's (each <cell>.misses.tsv in OUT/reports for the extracted
#	netlist, in OUT/plain/reports for the plain one, in OUT/L/reports and
#	OUT/SL/reports for the other flavours' clock-to-output tables) and the
#	gates' (OUT/reports/gates-misses.tsv and faults-misses.tsv, from
#	tests/gates-lib.test and tests/faults.test).  Then judges the run
#	against the committed lists (::clash::unmet::againstMisses,
#	againstArcs): a measured miss that MISSES.tsv does not list, a listed
#	miss the run did not measure or measured with another error, an arc
#	of tests/cases/written-arcs.tsv left out of a written library, or an
#	arc written that it does not carry, is printed and fails.
#	tclsh tools/unmet.tcl ?OUT?   (exit 1 on any of those, or where a
#	list or report can't be read)
set top [file dirname [file dirname [file normalize [info script]]]]
set out [expr {[llength $argv] ? [lindex $argv 0] : [file join $top build]}]
lappend auto_path [file join $top lib]
package require clash
try {
    set rows [::clash::unmet::read [file join $top UNMET.md]]
    set measured [::clash::unmet::runMisses $out]
    set misses [::clash::unmet::againstMisses \
	[::clash::unmet::readMisses [file join $top MISSES.tsv]] $measured]
    set arcs [::clash::unmet::againstArcs \
	[::clash::unmet::readArcs [file join $top tests cases written-arcs.tsv]] \
	[::clash::unmet::runArcs $out]]
} trap {CLASH} {msg} {
    puts stderr "unmet: $msg"
    exit 1
}
puts [::clash::unmet::format [concat $rows $measured]]
set bad [::clash::unmet::verdictText $misses $arcs]
foreach line $bad {
    puts "unmet: $line"
}
if {[llength $bad]} {
    puts "unmet: the run differs from the committed lists in [llength $bad] rows"
    exit 1
}
puts "unmet: the run's measured misses are the committed list's ([llength $measured] rows) and every written library carries the committed arcs"
exit 0
