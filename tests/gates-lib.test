# gates-lib.test --
#	The sign-off gates on the library that the main job wrote (make test
#	sets CLASH_LIB and CLASH_OUT; without them build/ is read): OpenSTA
#	reads every Liberty written (a), Yosys maps a design onto it (b), the
#	kit median per class (c), unseen points (d), a timed path (e) and the
#	independent playback of every entry type and reported figure (i).
#	A missing library or report fails; nothing is skipped.
source [file join [file dirname [info script]] helpers.tcl]

set OUT [expr {[info exists ::env(CLASH_OUT)] ? $::env(CLASH_OUT) : [file join $::clashTop build]}]
set LIB [expr {[info exists ::env(CLASH_LIB)] ? $::env(CLASH_LIB) : [file join $OUT clash_R_TT.lib]}]
set JOBS [expr {[info exists ::env(CLASH_JOBS)] ? $::env(CLASH_JOBS) : 2}]
set CELL DFFHQNx1_ASAP7_75t_R
set CELLLIB [file join $OUT lib ${CELL}_TT.lib]
set PLAINLIB [file join $OUT plain lib ${CELL}_TT.lib]
# The main job's cache: decks that it ran are not run again.
::clashtest::simSetup gates-lib
set GATEDIR [::clashtest::tmpdir gates-lib]
set MISSES {}
set KIT [::clash::liberty::read [::clashtest::kit seqlib-R-TT]]

proc written {} {
    foreach f [list $::LIB $::CELLLIB $::PLAINLIB] {
	if {![file readable $f]} {error "library not written: $f (run make first)"}
    }
    return [list $::LIB $::CELLLIB $::PLAINLIB]
}

test gates-lib-1.1 {the main job wrote the merged library, the cell's and the plain netlist's} -body {
    llength [written]
} -result 3

test gates-lib-1.2 {every arc discovered is written, unless listed as a measured miss; the rest differ from the kit only by arcs on the unmet list} -body {
    set loaded [::clash::char::load $CELL R extracted]
    set func [::clash::func::discover [dict get $loaded cell]]
    set found [::clash::arcs::discover $func]
    set lib [::clash::liberty::read $LIB]
    set writtenArcs [::clash::arcs::fromLiberty [::clash::liberty::cell $lib $CELL]]
    set cmp [::clash::arcs::compare $found $writtenArcs]
    set listed {}
    foreach m [::clash::unmet::readMisses [file join $OUT reports misses.tsv]] {
	if {[string match miss-kit-* [dict get $m id]]} {lappend listed [dict get $m item]}
    }
    set unlisted {}
    foreach k [dict get $cmp onlyA] {
	lassign $k group pin rel type sense when
	set hit 0
	foreach item $listed {
	    if {[string match "*pin $pin $group*" $item]} {set hit 1}
	}
	if {!$hit} {lappend unlisted $k}
    }
    set kit [::clash::arcs::fromLiberty [::clash::liberty::cell $KIT $CELL]]
    set kitOnly [lsort -unique [lmap k [dict get [::clash::arcs::compare $writtenArcs $kit] onlyB] {lindex $k 3}]]
    list $unlisted [dict get $cmp onlyB] $kitOnly
} -result {{} {} min_pulse_width}

test gates-lib-1.3 {the written ff group and function are the discovered ones, proved in ngspice by the main job} -body {
    set cell [::clash::liberty::cell [::clash::liberty::read $LIB] $CELL]
    set ff [lindex [::clash::liberty::find $cell ff] 0]
    set qn [lindex [::clash::liberty::find $cell {{pin QN}}] 0]
    set f [open [file join $OUT reports $CELL.arcs.txt]]; set rep [read $f]; close $f
    list [lindex $ff 1] [::clash::liberty::get $ff clocked_on] [::clash::liberty::get $ff next_state] \
	[::clash::liberty::get $qn function] [regexp {proof: (\d+) ngspice checks passed} $rep -> n] [expr {$n >= 16}]
} -result {{IQ IQN} CLK D IQN 1 1}

# --- a: OpenSTA reads every Liberty written, no error, no warning ---------
test gates-lib-2.1 {OpenSTA reads every Liberty written with no error and no warning} -body {
    set out {}
    foreach f [written] {
	lappend out [file tail $f] [::clash::liberty::staRead $f -dir [file join $GATEDIR sta [file tail [file dirname $f]]]]
    }
    set out
} -result [list clash_R_TT.lib {} ${CELL}_TT.lib {} ${CELL}_TT.lib {}]

# --- b: Yosys maps a small sequential design ------------------------------
test gates-lib-3.1 {Yosys maps shift4's four flops, every one onto the written flop} -body {
    set r [::clash::liberty::yosysMap $LIB [::clashtest::case shift4.v] shift4 -dir [file join $GATEDIR yosys]]
    list [dict get $r flops] [dict get $r mapped] [dict get $r cells] \
	[::clash::liberty::yosysProblems $r]
} -result [list 4 4 $CELL {}]

# --- c: kit median per class ----------------------------------------------

test gates-lib-4.1 {kit median: every class of the written library within its bound} -body {
    set cmp [::clash::char::Compare [::clash::liberty::read $LIB] $KIT $CELL]
    set v [::clash::char::ClassVerdicts $cmp extracted]
    set out {}
    dict for {class d} $v {
	puts [format "kit median %-10s %3d entries, median |error| %.4g, median/bound %.3f" \
	    $class [dict get $d n] [dict get $d medErr] [dict get $d median]]
	lappend out $class [dict get $d pass]
    }
    lsort -stride 2 $out
} -result {constraint 1 delay 1 hidden 1 power 1 transition 1}

test gates-lib-4.2 {kit median: the bounds are the specification's (10% extracted, 25% plain timing)} -body {
    list [dict get [::clash::char::Bounds extracted] delay rel] [dict get [::clash::char::Bounds plain] delay rel] \
	[dict get [::clash::char::Bounds extracted] transition rel] [dict get [::clash::char::Bounds plain] transition rel]
} -result {0.10 0.25 0.10 0.25}

test gates-lib-4.3 {kit median: power bounds at most twice the specification's figure} -body {
    foreach k {extracted plain} {
	foreach c {power hidden} {
	    if {[dict get [::clash::char::Bounds $k] $c rel] > 2 * 0.25} {error "$k $c past twice 25%"}
	}
    }
    dict get [::clash::char::Bounds extracted] constraint
} -result {rel 0.10 abs 2.0}

# Rows {key class i1 i2 ours kit err} made up for the verdict.
proc rows {class errs {kit 100.0}} {
    set i 0
    lmap e $errs {list [list QN timing CLK rising_edge {} {} t[incr i]] $class 1 1 0 $kit $e}
}

test gates-lib-4.4 {kit median: just past 10% fails on each side, just inside passes (delay)} -body {
    list [dict get [::clash::char::ClassVerdicts [rows delay {0.1001 0.1001 0.0}] extracted] delay pass] \
	[dict get [::clash::char::ClassVerdicts [rows delay {-0.1001 -0.1001 0.0}] extracted] delay pass] \
	[dict get [::clash::char::ClassVerdicts [rows delay {0.0999 -0.0999 0.0}] extracted] delay pass]
} -result {0 0 1}

test gates-lib-4.5 {kit median: constraints in ps, 2 ps + eps fails on each side near zero, 10% far from it} -body {
    list [dict get [::clash::char::ClassVerdicts [rows constraint {2.01 2.01 0} 3.0] extracted] constraint pass] \
	[dict get [::clash::char::ClassVerdicts [rows constraint {-2.01 -2.01 0} 3.0] extracted] constraint pass] \
	[dict get [::clash::char::ClassVerdicts [rows constraint {4.9 4.9 0} 50.0] extracted] constraint pass] \
	[dict get [::clash::char::ClassVerdicts [rows constraint {5.1 -5.1 0} 50.0] extracted] constraint pass]
} -result {0 0 1 0}

test gates-lib-4.6 {kit median: one class failing while the others pass is a failing verdict for it alone} -body {
    set v [::clash::char::ClassVerdicts [concat [rows delay {0.2 0.2 0.2}] [rows transition {0.01 0.02 0.0}] \
	[rows power {0.01 0.3 0.0}]] extracted]
    lmap c {delay transition power} {dict get $v $c pass}
} -result {0 1 1}

test gates-lib-4.7 {median on unequal inputs in both orders (not min, not max)} -body {
    list [::clash::char::Median {1 5 3}] [::clash::char::Median {5 3 1}] [::clash::char::Median {4 1 3 2}] \
	[::clash::char::Median {2 3 1 4}]
} -result {3 3 2.5 2.5}

test gates-lib-4.8 {kit median: a garbled written library fails} -body {
    set f [file join $GATEDIR garbled.lib]
    set in [open $LIB]; set t [read $in]; close $in
    set o [open $f w]; puts $o [string range $t 0 [expr {[string length $t] / 2}]]; close $o
    ::clash::char::Compare [::clash::liberty::read $f] $KIT $CELL
} -returnCodes error -errorCode {CLASH LIBERTY PARSE *} -match glob -result *

test gates-lib-4.9 {kit median: the written library removed fails} -body {
    ::clash::liberty::read [file join $GATEDIR none.lib]
} -returnCodes error -errorCode {CLASH LIBERTY OPEN *} -match glob -result *

# --- d, e: unseen points and a timed path (OpenSTA against ngspice) -------
test gates-lib-5.1 {unseen points: worst error at most 5% or 2 ps on the written library} -body {
    set r [::clash::check::unseen $LIB $CELL -dir [file join $GATEDIR unseen]]
    dict for {row it} [dict get $r items] {puts "unseen $row: $it"}
    list [dict get $r pass] [llength [dict get $r points]]
} -result {1 4}

test gates-lib-5.2 {timed path flop -> flop: within 10% on the written library} -body {
    set r [::clash::check::path $LIB -dir [file join $GATEDIR path]]
    dict for {row it} [dict get $r items] {puts "path $row: $it"}
    dict get $r pass
} -result 1

# --- i: every entry type and reported figure played back ------------------
test gates-lib-6.1 {playback: the timing sense and type of CLK -> QN} -body {
    dict get [::clash::playback::sense $LIB] pass
} -result 1

test gates-lib-6.2 {playback: setup and hold, rise and fall constraint} -body {
    set v [::clash::playback::constraints $LIB]
    dict for {k it} [dict get $v items] {puts "constraint $k: $it"}
    dict get $v pass
} -result 1

test gates-lib-6.3 {playback: QN rise/fall_power and hidden power per when and pg pin} -body {
    set v [::clash::playback::power $LIB]
    set bad {}
    dict for {k it} [dict get $v items] {if {![dict get $it ok]} {lappend bad $k}}
    set bad
} -result {}

test gates-lib-6.6 {playback: rise/fall_capacitance and capacitance of CLK and D} -body {
    set v [::clash::playback::pinCaps $LIB]
    dict for {k it} [dict get $v items] {puts "pin cap $k: $it"}
    dict get $v pass
} -result 1

set FIGS [::clash::playback::readFigures [file join $OUT reports $CELL.power.tsv]]

test gates-lib-6.4 {playback: Pa, Ps and Ps/Pa with the leakage term included and removed; a factor of 2 in Ps fails} -body {
    set v [::clash::playback::figures [dict filter $FIGS script {k f} {
	expr {[lsearch {{10 1.44} {160 23.04} {160 1.44}} [list [dict get $f slew] [dict get $f load]]] >= 0}
    }]]
    set ::FIGV $v
    set bad {}
    dict for {k it} [dict get $v items] {
	if {![dict get $it ok]} {lappend bad $k}
    }
    list $bad [dict keys [dict get $v noise]]
} -result {{} {}}

test gates-lib-6.5 {playback: figures that fail, or whose check can't catch a factor of 2, go to the list of unmet figures} -body {
    set misses {}
    dict for {k it} [dict get $::FIGV items] {
	if {![dict get $it ok]} {
	    lappend misses [dict create id miss-playback item "$CELL clock_to_output $k" \
		reason "reported figure does not play back in the independent ngspice run" \
		error "written [dict get $it written], played back [dict get $it measured]"]
	}
    }
    dict for {k nz} [dict get $::FIGV noise] {
	lappend misses [dict create id miss-playback-noise item "$CELL clock_to_output $k" \
	    reason "the playback's spread here lets a factor of 2 pass" \
	    error "written [dict get $::FIGV items $k written] fJ, played back [dict get $::FIGV items $k measured] fJ"]
    }
    ::clash::unmet::writeMisses [file join $OUT reports gates-misses.tsv] $misses
    llength $misses
} -result 0

cleanupTests
