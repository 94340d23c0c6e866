# helpers.tcl --
#	Shared set-up for the CLASH tests: loads the package and names the
#	kit's files.  A kit file that is missing makes the test that needs it
#	fail (it is never skipped).
package require tcltest 2.5
namespace import -force ::tcltest::*
set ::clashTop [file dirname [file dirname [file normalize [info script]]]]
if {[lsearch -exact $::auto_path [file join $::clashTop lib]] < 0} {
    lappend ::auto_path [file join $::clashTop lib]
}
package require clash

namespace eval ::clashtest {
    variable said {}
}

# ::clashtest::say --
#	The tests' -say for ::clash::sim.  tcltest counts a test file that
#	writes on stderr as failed, so the sim layer's lines (progress, a
#	damaged cache entry) are kept in ::clashtest::said as {kind text}
#	for the tests to read; a damaged entry's line is also printed on
#	stdout, where the test log shows it.
proc ::clashtest::say {kind text} {
    variable said
    lappend said [list $kind $text]
    if {$kind ne "progress"} {
	puts "clash: $text"
    }
}
::clash::sim::configure -say ::clashtest::say

# ::clashtest::kit --
#	Path of a kit file; an error (so a failing test) where it is missing.
#	what: netlist-R-extracted, netlist-R-plain, model-TT, osdi, seqlib-R-TT
proc ::clashtest::kit {what} {
    foreach v {PDK_ROOT FLOW_HOME} {
	if {![info exists ::env($v)]} {error "$v is not set"}
    }
    set p [switch -glob -- $what {
	netlist-*-extracted {file join $::env(PDK_ROOT) asap7 netlist asap7sc7p5t_28_[lindex [split $what -] 1].sp}
	netlist-*-plain {file join $::env(PDK_ROOT) asap7 netlist asap7sc7p5t_28_[lindex [split $what -] 1].cdl}
	model-* {file join $::env(PDK_ROOT) asap7 models ngspice 7nm_[lindex [split $what -] 1].pm}
	osdi {file join $::env(PDK_ROOT) asap7 models osdi bsimcmg.osdi}
	seqlib-*-* {file join $::env(FLOW_HOME) platforms asap7 lib NLDM \
	    asap7sc7p5t_SEQ_[dict get {R RVT L LVT SL SLVT} [lindex [split $what -] 1]]_[lindex [split $what -] 2]_nldm_220123.lib}
	default {error "unknown kit file \"$what\""}
    }]
    if {![file readable $p]} {error "kit file missing: $p"}
    return $p
}

# ::clashtest::case --
#	Path of a file in tests/cases.
proc ::clashtest::case {name} {
    return [file join $::clashTop tests cases $name]
}

# ::clashtest::tmpdir --
#	A fresh scratch folder under build/test.
proc ::clashtest::tmpdir {name} {
    set d [file join $::clashTop build test $name]
    file delete -force $d
    file mkdir $d
    return $d
}

# ::clashtest::runSim --
#	The ngspice cache folder of the run the tests judge: env CLASH_SIM
#	(make test sets it), else $CLASH_OUT/sim where CLASH_OUT is set,
#	else empty.
proc ::clashtest::runSim {} {
    foreach {v tail} {CLASH_SIM {} CLASH_OUT sim} {
	if {[info exists ::env($v)] && $::env($v) ne ""} {
	    return [file normalize [file join $::env($v) {*}$tail]]
	}
    }
    return {}
}

# ::clashtest::simSetup --
#	Point ::clash::sim at the cache of the run the tests judge when make
#	test runs (runSim), so decks the characterisation ran are not run
#	again; else at a folder of the test's own under build/test.  Jobs:
#	env CLASH_JOBS or 2.
proc ::clashtest::simSetup {name} {
    set dir [runSim]
    if {$dir eq ""} {
	set dir [file join $::clashTop build test $name-sim]
    }
    set jobs [expr {[info exists ::env(CLASH_JOBS)] ? $::env(CLASH_JOBS) : 2}]
    ::clash::sim::configure -jobs $jobs -dir $dir
    return $dir
}
