# all.tcl --
#	Runs the CLASH test files: tclsh tests/all.tcl ?tcltest options?
#	e.g. tclsh tests/all.tcl -file netlist.test -match netlist-2.*
#	Ends with the line "N passed, N failed"; in the full run a skipped
#	test counts as a failure (nothing is skipped silently).
package require Tcl 8.6
package require tcltest 2.5
namespace import ::tcltest::*
set top [file dirname [file dirname [file normalize [info script]]]]
file mkdir [file join $top build test]
# One output file per run, so that runs at once don't read each other's.
set outFile [file join $top build test all-[pid].out]
file delete $outFile
configure {*}$argv -testdir [file dirname [file normalize [info script]]] -outfile $outFile
set failed [runAllTests]
set f [open $outFile r]
set text [read $f]
close $f
file delete $outFile
puts -nonewline $text
if {![regexp -line {Total\s+(\d+)\s+Passed\s+(\d+)\s+Skipped\s+(\d+)\s+Failed\s+(\d+)} $text -> total passed skipped nfailed]} {
    puts "tests: no summary line from tcltest"
    puts "0 passed, 1 failed"
    exit 1
}
# A skipped test fails the full run; a run narrowed by options (-match,
# -file ...) skips the rest by request and says how many.
set narrowed [expr {[llength $argv] > 0}]
if {$narrowed} {
    puts "$passed passed, $nfailed failed, $skipped skipped"
    exit [expr {$failed || $nfailed || $total == $skipped}]
}
puts "$passed passed, [expr {$nfailed + $skipped}] failed"
exit [expr {$failed || $nfailed || $skipped || $total == 0}]
