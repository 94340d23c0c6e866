# lists.tcl --
#	Writes the committed lists from the run under OUT: MISSES.tsv (every
#	measured miss with its error, ::clash::unmet::runMisses) and
#	tests/cases/written-arcs.tsv (the arcs of every written library,
#	::clash::unmet::runArcs).  Run it after make test when a miss is
#	mended or a new one is accepted, read the difference (git diff) and
#	commit it with its reason; CI judges every later run against them
#	(tools/unmet.tcl).
#	tclsh tools/lists.tcl ?OUT?
set top [file dirname [file dirname [file normalize [info script]]]]
set out [expr {[llength $argv] ? [lindex $argv 0] : [file join $top build]}]
lappend auto_path [file join $top lib]
package require clash
try {
    set misses [::clash::unmet::runMisses $out]
    set arcs [::clash::unmet::runArcs $out]
    ::clash::unmet::writeMisses [file join $top MISSES.tsv] $misses
    ::clash::unmet::writeArcs [file join $top tests cases written-arcs.tsv] $arcs
} trap {CLASH} {msg} {
    puts stderr "lists: $msg"
    exit 1
}
puts "lists: MISSES.tsv [llength $misses] rows, tests/cases/written-arcs.tsv [llength $arcs] arcs"
exit 0
