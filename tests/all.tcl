# all.tcl --
#	Runs the CLASH test files: tclsh tests/all.tcl ?tcltest options?
#	e.g. tclsh tests/all.tcl -file netlist.test -match netlist-2.*
package require Tcl 8.6
package require tcltest 2.5
namespace import ::tcltest::*
configure {*}$argv -testdir [file dirname [file normalize [info script]]]
set ::tcltest::testSingleFile false
lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] lib]
exit [runAllTests]
