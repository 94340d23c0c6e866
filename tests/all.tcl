# all.tcl --
#	Runs the CLASH test files: tclsh tests/all.tcl ?tcltest options?
#	e.g. tclsh tests/all.tcl -file netlist.test -match netlist-2.*
#	tcltest's runAllTests runs each test file in a child tclsh.  Ends with
#	the line "N passed, N failed"; in the full run a skipped test counts
#	as a failure (nothing is skipped silently).  A test file that stops
#	with an error while it is sourced (before, between or after its
#	tests; runAllTests prints "Test file error:" and lists the file under
#	"Test files exiting with errors") is named on a line
#	"<file>: test file error" and counts as one failure: the tests it ran
#	before the error are not in the totals, since its child never printed
#	them.  -testdir names another folder of test files (tests/runner.test
#	runs this file on folders it writes); the default is this file's.
package require Tcl 8.6
package require tcltest 2.5
namespace import ::tcltest::*
set top [file dirname [file dirname [file normalize [info script]]]]
file mkdir [file join $top build test]
# One output file per run, so that runs at once don't read each other's.
set outFile [file join $top build test all-[pid].out]
file delete $outFile
configure -testdir [file dirname [file normalize [info script]]] {*}$argv -outfile $outFile
set failed [runAllTests]
# runAllTests writes its list of files that stopped with an error after
# its totals; flush so that the file holds all of it.
flush [outputChannel]
set f [open $outFile r]
set text [read $f]
close $f
file delete $outFile
puts -nonewline $text

# The files listed under "Test files exiting with errors:" (one a line,
# indented, blank lines between), and the count of "Test file error:"
# lines; a file error that the list does not name still counts.
set crashed {}
set inList 0
foreach line [split $text \n] {
    if {[string match "Test files exiting with errors:*" $line]} {
	set inList 1
    } elseif {$inList && [regexp {^\s+(\S+)\s*$} $line -> name]} {
	lappend crashed $name
    } elseif {$inList && [string trim $line] ne ""} {
	set inList 0
    }
}
set errors [regexp -all -line {^Test file error:} $text]
foreach name $crashed {
    puts "$name: test file error"
}
if {$errors > [llength $crashed]} {
    puts "[expr {$errors - [llength $crashed]}] test file error(s) with no file named"
}
set ncrashed [expr {max($errors, [llength $crashed])}]

if {![regexp -line {Total\s+(\d+)\s+Passed\s+(\d+)\s+Skipped\s+(\d+)\s+Failed\s+(\d+)} $text -> total passed skipped nfailed]} {
    puts "tests: no summary line from tcltest"
    puts "0 passed, [expr {$ncrashed + 1}] failed"
    exit 1
}
# A skipped test fails the full run; a run narrowed by options (-match,
# -file ...; -testdir alone does not narrow) skips the rest by request
# and says how many.
set narrowing {}
foreach {k v} $argv {
    if {$k ne "-testdir"} {lappend narrowing $k $v}
}
if {[llength $narrowing] > 0} {
    puts "$passed passed, [expr {$nfailed + $ncrashed}] failed, $skipped skipped"
    exit [expr {$failed || $nfailed || $ncrashed || $total == $skipped}]
}
puts "$passed passed, [expr {$nfailed + $skipped + $ncrashed}] failed"
exit [expr {$failed || $nfailed || $skipped || $ncrashed || $total == 0}]
