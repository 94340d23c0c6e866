# gates-lib.test --
#	The sign-off gates on the library that the main job wrote (make test
#	sets CLASH_LIB and CLASH_OUT; without them build/ is read): OpenSTA
#	reads every Liberty written (a), Yosys maps a design onto it (b), the
#	kit median per cell and class (c), unseen points (d), a timed path (e)
#	and the independent playback of every entry type and reported figure
#	(i).  The arc set, the storage group and the kit median are judged on
#	every cell of the merged library (CELLS: the flop DFFHQNx1 and the
#	latches DHLx1 and DLLx1); the other gates are DFFHQNx1's (CELL).
#	A missing library or report fails; nothing is skipped.
source [file join [file dirname [info script]] helpers.tcl]

set OUT [expr {[info exists ::env(CLASH_OUT)] ? $::env(CLASH_OUT) : [file join $::clashTop build]}]
set LIB [expr {[info exists ::env(CLASH_LIB)] ? $::env(CLASH_LIB) : [file join $OUT clash_R_TT.lib]}]
set JOBS [expr {[info exists ::env(CLASH_JOBS)] ? $::env(CLASH_JOBS) : 2}]
set CELL DFFHQNx1_ASAP7_75t_R
set CELLS {DFFHQNx1_ASAP7_75t_R DHLx1_ASAP7_75t_R DLLx1_ASAP7_75t_R}
set CELLLIB [file join $OUT lib ${CELL}_TT.lib]
set PLAINLIB [file join $OUT plain lib ${CELL}_TT.lib]
# The main job's cache: decks that it ran are not run again.
::clashtest::simSetup gates-lib
set GATEDIR [::clashtest::tmpdir gates-lib]
set MISSES {}
namespace eval ::gateslib {}
set KIT [::clash::liberty::read [::clashtest::kit seqlib-R-TT]]

# The other flavours of the cell: clock-to-output tables (make test).
set FLAVOURS {L SL}
proc flavourLib {f} {
    return [file join $::OUT $f lib DFFHQNx1_ASAP7_75t_${f}_TT.lib]
}

# The library as measured of a cell (reports/<cell>_TT.measured.lib, or
# <flavour>/reports/ for the other flavours): every arc the run measured,
# before those that miss the kit are left out of the written library.
# The kit median and the playback judge it, so an arc that a bug makes
# miss is judged all the same, not left out of the judgement.
proc measuredLib {cell {sub {}}} {
    set f [file join $::OUT {*}$sub reports ${cell}_TT.measured.lib]
    if {![file readable $f]} {error "library as measured not written: $f (run make test first)"}
    return $f
}

proc written {} {
    set files [list $::LIB]
    foreach c $::CELLS {lappend files [file join $::OUT lib ${c}_TT.lib]}
    lappend files $::PLAINLIB
    foreach f $::FLAVOURS {lappend files [flavourLib $f]}
    foreach f $files {
	if {![file readable $f]} {error "library not written: $f (run make test first)"}
    }
    return $files
}

# ::gateslib::func --
#	The discovered function of a kit cell (R, extracted netlist, read
#	where it lies; no ngspice run), read once.
proc ::gateslib::func {cell} {
    variable funcs
    if {![info exists funcs] || ![dict exists $funcs $cell]} {
	set loaded [::clash::char::load $cell R extracted]
	dict set funcs $cell [::clash::func::discover [dict get $loaded cell]]
    }
    return [dict get $funcs $cell]
}

# ::gateslib::listed --
#	Whether an arc key {group pin related_pin type sense when} is listed
#	among a cell's measured misses against the kit (ids miss-kit-*; the
#	item is "<cell> (<flavour>, <netlist> netlist) pin <pin> <group>
#	<related_pin> <type> <when> <pg> <table>", when in ::clash::arcs::Canon
#	form, as ::clash::char::Misses writes it).
proc ::gateslib::listed {key cell misses} {
    lassign $key group pin rel type sense when
    set what "pin $pin $group [string trim [join [list $rel $type $when]]] "
    foreach m $misses {
	if {![string match miss-kit-* [dict get $m id]]} continue
	if {![regexp {^(\S+) \([^)]*\) (.+)$} [dict get $m item] -> c rest] || $c ne $cell} continue
	if {[string first $what "$rest "] == 0} {return 1}
    }
    return 0
}

# ::gateslib::arcGate --
#	The arc gate of one cell of a library tree: every arc discovered is
#	written unless listed as a measured miss, every arc written was
#	discovered, and the kit's arcs that are not written are each listed.
# Returns {unlisted writtenOnly kitOnlyUnlisted}, each a list of keys.
proc ::gateslib::arcGate {lib cell misses} {
    set found [::clash::arcs::discover [func $cell]]
    set writtenArcs [::clash::arcs::fromLiberty [::clash::liberty::cell $lib $cell]]
    set cmp [::clash::arcs::compare $found $writtenArcs]
    set unlisted {}
    foreach k [dict get $cmp onlyA] {
	if {![listed $k $cell $misses]} {lappend unlisted $k}
    }
    set kit [::clash::arcs::fromLiberty [::clash::liberty::cell $::KIT $cell]]
    set kitOnly {}
    foreach k [dict get [::clash::arcs::compare $writtenArcs $kit] onlyB] {
	if {![listed $k $cell $misses]} {lappend kitOnly $k}
    }
    return [list $unlisted [dict get $cmp onlyB] $kitOnly]
}

# ::gateslib::dropGroup --
#	A library tree without the timing and internal_power groups of a
#	cell whose arc key (::clash::arcs::key) is key.
proc ::gateslib::dropGroup {lib cell key} {
    lassign $lib n a attrs children
    set out {}
    foreach c $children {
	if {[lindex $c 0] eq "cell" && [lindex $c 1 0] eq $cell} {
	    set pins [lmap pin [lindex $c 3] {
		if {[lindex $pin 0] ne "pin"} {set pin} else {
		    lreplace $pin 3 3 [lmap g [lindex $pin 3] {
			set one [list cell {} {} [list [lreplace $pin 3 3 [list $g]]]]
			set arcs [::clash::arcs::fromLiberty $one]
			if {[llength $arcs] && [::clash::arcs::key [lindex $arcs 0]] eq $key} continue
			set g
		    }]
		}
	    }]
	    set c [lreplace $c 3 3 $pins]
	}
	lappend out $c
    }
    return [list $n $a $attrs $out]
}

test gates-lib-1.1 {make test wrote the merged library, each cell's, the plain netlist's and the L and SL flavours'} -body {
    llength [written]
} -result 7

test gates-lib-1.2 {every cell: every arc discovered is written, unless listed as a measured miss; the rest differ from the kit only by arcs on the unmet list (min_pulse_width built: no kit-only arc)} -body {
    set lib [::clash::liberty::read $LIB]
    set misses [::clash::unmet::readRun [file join $OUT reports]]
    set out {}
    foreach c $CELLS {
	lappend out $c [::gateslib::arcGate $lib $c $misses]
    }
    set out
} -result [list DFFHQNx1_ASAP7_75t_R {{} {} {}} DHLx1_ASAP7_75t_R {{} {} {}} DLLx1_ASAP7_75t_R {{} {} {}}]

# ::gateslib::storage --
#	The written storage group of a cell and its output function:
#	{kind {IQ IQN} clock-or-enable next_state-or-data_in pin function}.
proc ::gateslib::storage {cellNode} {
    set g [lindex [concat [::clash::liberty::find $cellNode ff] [::clash::liberty::find $cellNode latch]] 0]
    if {$g eq ""} {error "[lindex $cellNode 1 0]: no ff or latch group"}
    lassign [expr {[lindex $g 0] eq "ff" ? {clocked_on next_state} : {enable data_in}}] ck dk
    set out {}
    foreach p [::clash::liberty::find $cellNode pin] {
	if {[::clash::liberty::get $p direction {}] eq "output"} {
	    set out [list [lindex $p 1 0] [::clash::liberty::get $p function]]
	}
    }
    return [list [lindex $g 0] [lindex $g 1] [::clash::liberty::get $g $ck] [::clash::liberty::get $g $dk] {*}$out]
}

# ::gateslib::expected --
#	The storage group and output function of a discovered function, as
#	storage returns them (the ff's clocked_on, the latch's enable: the
#	clock, inverted for a falling edge or a low enable).
proc ::gateslib::expected {func} {
    set clk [dict get $func clock]
    if {[dict get $func kind] eq "ff"} {
	set ck [expr {[dict get $func edge] eq "rising" ? $clk : "!($clk)"}]
    } else {
	set ck [expr {[dict get $func enable_level] eq "high" ? $clk : "!$clk"}]
    }
    lassign [dict get $func outputs] pin o
    return [list [dict get $func kind] [dict get $func state] $ck [dict get $func next_state] $pin [dict get $o function]]
}

test gates-lib-1.3 {every cell: the written ff group (the latches' latch group: enable, data_in) and function are the discovered ones, proved in ngspice by the main job} -body {
    set lib [::clash::liberty::read $LIB]
    set out {}
    foreach c $CELLS {
	set st [::gateslib::storage [::clash::liberty::cell $lib $c]]
	set f [open [file join $OUT reports $c.arcs.txt]]; set rep [read $f]; close $f
	set proved [regexp {proof: (\d+) ngspice checks passed} $rep -> n]
	lappend out $c $st [expr {$st eq [::gateslib::expected [::gateslib::func $c]]}] $proved [expr {$proved && $n >= 16}]
    }
    set out
} -result {DFFHQNx1_ASAP7_75t_R {ff {IQ IQN} CLK D QN IQN} 1 1 1 DHLx1_ASAP7_75t_R {latch {IQ IQN} CLK D Q IQ} 1 1 1 DLLx1_ASAP7_75t_R {latch {IQ IQN} !CLK D Q IQ} 1 1 1}

test gates-lib-1.4 {arc gate: one latch's D -> Q arc left out of a copy of the library fails that cell alone, on the discovered and the kit side; listed as that cell's miss (with the run's own misses) it passes, listed for another cell it does not} -body {
    set key {timing Q D combinational positive_unate {}}
    set planted [::gateslib::dropGroup [::clash::liberty::read $LIB] DLLx1_ASAP7_75t_R $key]
    set miss [dict create id miss-kit-delay item "DLLx1_ASAP7_75t_R (R, extracted netlist) pin Q timing D combinational cell_rise" \
	reason planted error planted]
    set other [dict replace $miss item "DHLx1_ASAP7_75t_R (R, extracted netlist) pin Q timing D combinational cell_rise"]
    set run [::clash::unmet::readRun [file join $OUT reports]]
    set out {}
    foreach misses [list $run [linsert $run end $other] [linsert $run end $miss]] {
	lappend out [lmap c $CELLS {::gateslib::arcGate $planted $c $misses}]
    }
    set out
} -result {{{{} {} {}} {{} {} {}} {{{timing Q D combinational positive_unate {}}} {} {{timing Q D combinational positive_unate {}}}}} {{{} {} {}} {{} {} {}} {{{timing Q D combinational positive_unate {}}} {} {{timing Q D combinational positive_unate {}}}}} {{{} {} {}} {{} {} {}} {{} {} {}}}}

test gates-lib-1.5 {arc gate: an arc written that was not discovered (a min_pulse_width when turned) fails that cell alone} -body {
    set lib [::clash::liberty::read $LIB]
    set text [::clash::liberty::write $lib]
    set i [string first "cell (DHLx1_ASAP7_75t_R)" $text]
    set j [string first {when : "D";} $text $i]
    set planted [string replace $text $j [expr {$j + [string length {when : "D";}] - 1}] {when : "!D * !Q";}]
    set f [file join $GATEDIR arcs-planted.lib]
    set o [open $f w]; puts -nonewline $o $planted; close $o
    set p [::clash::liberty::read $f]
    set run [::clash::unmet::readRun [file join $OUT reports]]
    lmap c $CELLS {::gateslib::arcGate $p $c $run}
} -result {{{} {} {}} {{{timing CLK CLK min_pulse_width {} D}} {{timing CLK CLK min_pulse_width {} !D*!Q}} {{timing CLK CLK min_pulse_width {} D}}} {{} {} {}}}

# --- a: OpenSTA reads every Liberty written, no error, no warning ---------
# --- the committed lists (tests/cases/written-arcs.tsv, MISSES.tsv) -------

# The ids of the misses a characterisation measures (char::Misses,
# Check2Misses, the unbuilt arcs); the gates' and the faults' are judged
# with them by tools/unmet.tcl at the end of CI.
set CHARIDS {miss-nokit miss-kit-* miss-ps-check2 unbuilt-arc}

# ::gateslib::charRows --
#	The rows of a misses list whose id is a characterisation's.
proc ::gateslib::charRows {rows} {
    lmap r $rows {
	set ok 0
	foreach g $::CHARIDS {if {[string match $g [dict get $r id]]} {set ok 1}}
	expr {$ok ? $r : [continue]}
    }
}

test gates-lib-1.6 {every written library (R cells, plain netlist, L, SL) carries exactly the arcs of the committed list, none left out, none more} -body {
    set v [::clash::unmet::againstArcs [::clash::unmet::readArcs [file join $::clashTop tests cases written-arcs.tsv]] \
	[::clash::unmet::runArcs $OUT]]
    foreach line [::clash::unmet::verdictText {new {} gone {} changed {}} $v] {puts "gates-lib-1.6: $line"}
    list [llength [dict get $v missing]] [llength [dict get $v extra]]
} -result {0 0}

test gates-lib-1.7 {the misses every characterisation of make test measured are the committed list's (MISSES.tsv), each with its listed error: none new, none gone, none changed} -body {
    set run {}
    foreach {scope rep lib} $::clash::unmet::runs {
	lappend run {*}[::clash::unmet::readRun [file join $OUT {*}$rep]]
    }
    set v [::clash::unmet::againstMisses [::gateslib::charRows \
	[::clash::unmet::readMisses [file join $::clashTop MISSES.tsv]]] [::gateslib::charRows $run]]
    foreach line [::clash::unmet::verdictText $v {missing {} extra {}}] {puts "gates-lib-1.7: $line"}
    list [llength [dict get $v new]] [llength [dict get $v gone]] [llength [dict get $v changed]]
} -result {0 0 0}

test gates-lib-1.8 {committed lists: one arc of a cell left out of a copy of the run, or one miss more, fails that item alone} -body {
    set arcs [::clash::unmet::runArcs $OUT]
    set listed [::clash::unmet::readMisses [file join $::clashTop MISSES.tsv]]
    set extra [dict create id miss-kit-delay item "DHLx1_ASAP7_75t_R (R, extracted netlist) pin Q timing D combinational cell_rise" \
	reason "planted by the test" error "median 10.1%"]
    set v1 [::clash::unmet::againstArcs $arcs [lreplace $arcs 3 3]]
    set v2 [::clash::unmet::againstMisses $listed [linsert $listed 0 $extra]]
    list [expr {[dict get $v1 missing] eq [list [lindex $arcs 3]]}] [llength [dict get $v1 extra]] \
	[expr {[dict get $v2 new] eq [list $extra]}] [llength [dict get $v2 gone]] [llength [dict get $v2 changed]]
} -result {1 0 1 0 0}

test gates-lib-2.1 {OpenSTA reads every Liberty written (the merged library and each cell's) with no error and no warning} -body {
    set out {}
    foreach f [written] {
	set d [file join $GATEDIR sta [file tail [file dirname $f]] [file rootname [file tail $f]]]
	lappend out [file tail $f] [::clash::liberty::staRead $f -dir $d]
    }
    set out
} -result [list clash_R_TT.lib {} DFFHQNx1_ASAP7_75t_R_TT.lib {} DHLx1_ASAP7_75t_R_TT.lib {} \
    DLLx1_ASAP7_75t_R_TT.lib {} DFFHQNx1_ASAP7_75t_R_TT.lib {} \
    DFFHQNx1_ASAP7_75t_L_TT.lib {} DFFHQNx1_ASAP7_75t_SL_TT.lib {}]

# --- b: Yosys maps a small sequential design ------------------------------
test gates-lib-3.1 {Yosys maps shift4's four flops, every one onto the written flop} -body {
    set r [::clash::liberty::yosysMap $LIB [::clashtest::case shift4.v] shift4 -dir [file join $GATEDIR yosys]]
    list [dict get $r flops] [dict get $r mapped] [dict get $r cells] \
	[::clash::liberty::yosysProblems $r]
} -result [list 4 4 $CELL {}]

# --- c: kit median per class ----------------------------------------------

# ::gateslib::cellVerdicts --
#	The kit gate per cell and class on a library tree: dict cell ->
#	class -> {median n pass medErr} (::clash::char::ClassVerdicts of the
#	cell's comparison with the kit's tables).
proc ::gateslib::cellVerdicts {lib cells} {
    set out {}
    foreach c $cells {
	dict set out $c [::clash::char::ClassVerdicts [::clash::char::Compare $lib $::KIT $c] extracted]
    }
    return $out
}

# ::gateslib::cellFailing --
#	{cell class} pairs of cellVerdicts that fail.
proc ::gateslib::cellFailing {v} {
    set out {}
    dict for {c cs} $v {
	dict for {class d} $cs {
	    if {![dict get $d pass]} {lappend out [list $c $class]}
	}
    }
    return $out
}

test gates-lib-4.1 {kit median: every class of every cell within its bound on the library as measured (the arcs left out of the written library included), one verdict per cell and class} -body {
    set out {}
    set v {}
    foreach c $CELLS {
	set v [dict merge $v [::gateslib::cellVerdicts [::clash::liberty::read [measuredLib $c]] [list $c]]]
    }
    dict for {c cs} $v {
	dict for {class d} $cs {
	    puts [format "kit median %-20s %-10s %3d entries, median |error| %.4g, median/bound %.3f" \
		$c $class [dict get $d n] [dict get $d medErr] [dict get $d median]]
	    lappend out [list $c $class [dict get $d pass]]
	}
    }
    lsort $out
} -result [lsort [concat {*}[lmap c $CELLS {lmap class {constraint delay hidden power pulse transition} {list $c $class 1}}]]]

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

# ::gateslib::scaleClass --
#	A library tree whose cell's tables of one class (::clash::char::Class)
#	hold their values times (1 + k), written as CLASH writes numbers.
proc ::gateslib::scaleClass {lib cell class k} {
    lassign $lib n a attrs children
    set out {}
    foreach c $children {
	if {[lindex $c 0] eq "cell" && [lindex $c 1 0] eq $cell} {
	    set c [lreplace $c 3 3 [lmap pin [lindex $c 3] {
		if {[lindex $pin 0] ne "pin"} {set pin} else {
		    lreplace $pin 3 3 [lmap g [lindex $pin 3] {ScaleGroup [lindex $pin 1 0] $g $class $k}]
		}
	    }]]
	}
	lappend out $c
    }
    return [list $n $a $attrs $out]
}

# ::gateslib::ScaleGroup --
#	A timing or internal_power group of pin with the values of its tables
#	of class scaled by (1 + k); any other group as it is.
proc ::gateslib::ScaleGroup {pin g class k} {
    if {[lindex $g 0] ni {timing internal_power}} {return $g}
    set key [list $pin [lindex $g 0]]
    foreach at {related_pin timing_type when related_pg_pin} {
	lappend key [::clash::arcs::Canon [::clash::liberty::get $g $at {}]]
    }
    return [lreplace $g 3 3 [lmap t [lindex $g 3] {
	if {[::clash::char::Class [linsert $key end [lindex $t 0]]] ne $class} {set t} else {
	    lreplace $t 2 2 [lmap at [lindex $t 2] {
		if {[lindex $at 0] ne "values"} {set at} else {
		    lreplace $at 1 1 [lmap row [lindex $at 1] {
			lmap x $row {::clash::liberty::num [expr {$x * (1.0 + $k)}]}
		    }]
		}
	    }]
	}
    }]]
}

# ::gateslib::scaledMedian --
#	The median normalised error of a class over comparison rows
#	(::clash::char::Compare) with CLASH's values times (1 + k).
proc ::gateslib::scaledMedian {rows class k} {
    set bounds [::clash::char::Bounds extracted]
    set norm {}
    foreach r $rows {
	lassign $r key c i1 i2 v kv err
	if {$c ne $class || $err eq ""} continue
	set e [expr {$v * (1.0 + $k) - $kv}]
	if {$class ni {constraint pulse}} {set e [expr {$e / abs($kv)}]}
	lappend norm [::clash::char::Normalised $bounds $class $e $kv]
    }
    return [::clash::char::Median $norm]
}

# ::gateslib::solveScale --
#	Bisection for the scale k between 0 and far (a scale whose median is
#	past target) where the class median of rows crosses target.
# Returns {in past}: scales just inside (median <= target) and just past.
proc ::gateslib::solveScale {rows class target far} {
    set in 0.0
    set past $far
    if {[scaledMedian $rows $class $in] > $target || [scaledMedian $rows $class $past] <= $target} {
	error "no crossing of $target between scales 0 and $far"
    }
    for {set i 0} {$i < 60} {incr i} {
	set mid [expr {($in + $past) / 2.0}]
	if {[scaledMedian $rows $class $mid] > $target} {set past $mid} else {set in $mid}
    }
    return [list $in $past]
}

# ::gateslib::plantedScale --
#	The failing {cell class} pairs of copies of the written library (each
#	written to a file under GATEDIR and read back) whose cell's class is
#	scaled to a median just past its bound (1.002) and just inside it
#	(0.998), upwards and downwards, in that order.
proc ::gateslib::plantedScale {cell class} {
    set lib [::clash::liberty::read $::LIB]
    set rows [::clash::char::Compare $lib $::KIT $cell]
    set out {}
    foreach far {3.0 -0.95} {
	set past [lindex [solveScale $rows $class 1.002 $far] 1]
	set in [lindex [solveScale $rows $class 0.998 $far] 0]
	foreach k [list $past $in] {
	    set f [file join $::GATEDIR planted-$cell-$class-$k.lib]
	    set o [open $f w]
	    puts -nonewline $o [::clash::liberty::write [scaleClass $lib $cell $class $k]]
	    close $o
	    lappend out [cellFailing [cellVerdicts [::clash::liberty::read $f] $::CELLS]]
	}
    }
    return $out
}

test gates-lib-4.10 {kit median per cell: DHLx1's delay tables scaled just past the bound fail that cell and class alone, on each side; just inside passes} -body {
    ::gateslib::plantedScale DHLx1_ASAP7_75t_R delay
} -result {{{DHLx1_ASAP7_75t_R delay}} {} {{DHLx1_ASAP7_75t_R delay}} {}}

test gates-lib-4.11 {kit median per cell: DLLx1's min_pulse_width (class pulse, ps, rel 0.10 abs 2.0) scaled just past the bound fails that cell and class alone, on each side; just inside passes} -body {
    ::gateslib::plantedScale DLLx1_ASAP7_75t_R pulse
} -result {{{DLLx1_ASAP7_75t_R pulse}} {} {{DLLx1_ASAP7_75t_R pulse}} {}}

test gates-lib-4.12 {kit median: the pulse class is judged in ps against max(10% of the kit's value, 2 ps), 2 ps + eps fails on each side near zero} -body {
    list [dict get [::clash::char::Bounds extracted] pulse] \
	[dict get [::clash::char::ClassVerdicts [rows pulse {2.01 2.01 0} 15.0] extracted] pulse pass] \
	[dict get [::clash::char::ClassVerdicts [rows pulse {-2.01 -2.01 0} 15.0] extracted] pulse pass] \
	[dict get [::clash::char::ClassVerdicts [rows pulse {1.99 -1.99 0} 15.0] extracted] pulse pass] \
	[dict get [::clash::char::ClassVerdicts [rows pulse {3.1 -3.1 0} 30.0] extracted] pulse pass]
} -result {{rel 0.10 abs 2.0} 0 0 1 0}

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
test gates-lib-6.1 {playback, on the library as measured: the timing sense and type of CLK -> QN} -body {
    dict get [::clash::playback::sense [measuredLib $CELL]] pass
} -result 1

test gates-lib-6.2 {playback: setup and hold, rise and fall constraint} -body {
    set v [::clash::playback::constraints [measuredLib $CELL]]
    dict for {k it} [dict get $v items] {puts "constraint $k: $it"}
    dict get $v pass
} -result 1

test gates-lib-6.3 {playback: QN rise/fall_power and hidden power per when and pg pin} -body {
    set v [::clash::playback::power [measuredLib $CELL]]
    set bad {}
    dict for {k it} [dict get $v items] {if {![dict get $it ok]} {lappend bad $k}}
    set bad
} -result {}

test gates-lib-6.6 {playback: rise/fall_capacitance and capacitance of CLK and D} -body {
    set v [::clash::playback::pinCaps [measuredLib $CELL]]
    dict for {k it} [dict get $v items] {puts "pin cap $k: $it"}
    dict get $v pass
} -result 1

set FIGS [::clash::playback::readFigures [file join $OUT reports $CELL.power.tsv] {clock_to_output hidden}]

# The figures whose check can't tell a factor of 2 (the playback's noise)
# in the run's report (make test at the commit that wrote this list, on
# the kit's 7x7 grid): every hidden edge at 5, 10 and 20 ps whose Ps,
# Ps_noleak or ratio lies within about twice its floor (Ps 0.00003 to
# 0.00012 fJ), a few at 40 to 320 ps; the D edges under a high clock
# (when CLK), whose played occurrences with QN low and QN high spread Pa
# and hold Ps near 0.00005 fJ at every slew.  No clock -> output figure
# is in it.  6.5 lists each as unmet.
set FIGNOISE {{hidden CLK (!D * !QN) fall 10/0 Ps_noleak} {hidden CLK (!D * !QN) fall 10/0 ratio} {hidden CLK (!D * !QN) fall 10/0 ratio_noleak} {hidden CLK (!D * !QN) fall 20/0 Ps_noleak} {hidden CLK (!D * !QN) fall 20/0 ratio} {hidden CLK (!D * !QN) fall 20/0 ratio_noleak} {hidden CLK (!D * !QN) fall 5/0 Ps_noleak} {hidden CLK (!D * !QN) fall 5/0 ratio} {hidden CLK (!D * !QN) fall 5/0 ratio_noleak} {hidden CLK (!D * QN) fall 10/0 Ps_noleak} {hidden CLK (!D * QN) fall 10/0 ratio} {hidden CLK (!D * QN) fall 10/0 ratio_noleak} {hidden CLK (!D * QN) fall 20/0 Ps_noleak} {hidden CLK (!D * QN) fall 20/0 ratio} {hidden CLK (!D * QN) fall 20/0 ratio_noleak} {hidden CLK (!D * QN) fall 5/0 Ps_noleak} {hidden CLK (!D * QN) fall 5/0 ratio} {hidden CLK (!D * QN) fall 5/0 ratio_noleak} {hidden CLK (!D * QN) rise 10/0 Ps} {hidden CLK (!D * QN) rise 10/0 Ps_noleak} {hidden CLK (!D * QN) rise 10/0 ratio} {hidden CLK (!D * QN) rise 10/0 ratio_noleak} {hidden CLK (!D * QN) rise 20/0 Ps_noleak} {hidden CLK (!D * QN) rise 20/0 ratio} {hidden CLK (!D * QN) rise 20/0 ratio_noleak} {hidden CLK (!D * QN) rise 5/0 Ps} {hidden CLK (!D * QN) rise 5/0 Ps_noleak} {hidden CLK (!D * QN) rise 5/0 ratio} {hidden CLK (!D * QN) rise 5/0 ratio_noleak} {hidden CLK (D * !QN) fall 10/0 Ps} {hidden CLK (D * !QN) fall 10/0 Ps_noleak} {hidden CLK (D * !QN) fall 10/0 ratio} {hidden CLK (D * !QN) fall 10/0 ratio_noleak} {hidden CLK (D * !QN) fall 20/0 Ps_noleak} {hidden CLK (D * !QN) fall 20/0 ratio} {hidden CLK (D * !QN) fall 20/0 ratio_noleak} {hidden CLK (D * !QN) fall 5/0 Ps} {hidden CLK (D * !QN) fall 5/0 Ps_noleak} {hidden CLK (D * !QN) fall 5/0 ratio} {hidden CLK (D * !QN) fall 5/0 ratio_noleak} {hidden CLK (D * !QN) rise 10/0 Ps} {hidden CLK (D * !QN) rise 10/0 Ps_noleak} {hidden CLK (D * !QN) rise 10/0 ratio} {hidden CLK (D * !QN) rise 10/0 ratio_noleak} {hidden CLK (D * !QN) rise 20/0 Ps_noleak} {hidden CLK (D * !QN) rise 20/0 ratio} {hidden CLK (D * !QN) rise 20/0 ratio_noleak} {hidden CLK (D * !QN) rise 5/0 Ps} {hidden CLK (D * !QN) rise 5/0 Ps_noleak} {hidden CLK (D * !QN) rise 5/0 ratio} {hidden CLK (D * !QN) rise 5/0 ratio_noleak} {hidden CLK (D * QN) fall 10/0 ratio} {hidden CLK (D * QN) fall 10/0 ratio_noleak} {hidden CLK (D * QN) fall 20/0 ratio} {hidden CLK (D * QN) fall 20/0 ratio_noleak} {hidden CLK (D * QN) fall 5/0 ratio} {hidden CLK (D * QN) fall 5/0 ratio_noleak} {hidden D !CLK fall 10/0 Ps} {hidden D !CLK fall 10/0 Ps_noleak} {hidden D !CLK fall 10/0 ratio} {hidden D !CLK fall 10/0 ratio_noleak} {hidden D !CLK fall 20/0 Ps} {hidden D !CLK fall 20/0 Ps_noleak} {hidden D !CLK fall 20/0 ratio} {hidden D !CLK fall 20/0 ratio_noleak} {hidden D !CLK fall 5/0 Ps} {hidden D !CLK fall 5/0 Ps_noleak} {hidden D !CLK fall 5/0 ratio} {hidden D !CLK fall 5/0 ratio_noleak} {hidden D !CLK rise 10/0 Ps} {hidden D !CLK rise 10/0 Ps_noleak} {hidden D !CLK rise 10/0 ratio} {hidden D !CLK rise 10/0 ratio_noleak} {hidden D !CLK rise 20/0 Ps} {hidden D !CLK rise 20/0 Ps_noleak} {hidden D !CLK rise 20/0 ratio} {hidden D !CLK rise 20/0 ratio_noleak} {hidden D !CLK rise 5/0 Ps} {hidden D !CLK rise 5/0 Ps_noleak} {hidden D !CLK rise 5/0 ratio} {hidden D !CLK rise 5/0 ratio_noleak} {hidden D CLK fall 10/0 Ps} {hidden D CLK fall 10/0 Ps_noleak} {hidden D CLK fall 10/0 ratio} {hidden D CLK fall 10/0 ratio_noleak} {hidden D CLK fall 160/0 Ps} {hidden D CLK fall 160/0 Ps_noleak} {hidden D CLK fall 160/0 ratio_noleak} {hidden D CLK fall 20/0 Ps_noleak} {hidden D CLK fall 20/0 ratio_noleak} {hidden D CLK fall 320/0 Ps_noleak} {hidden D CLK fall 320/0 ratio_noleak} {hidden D CLK fall 40/0 Ps_noleak} {hidden D CLK fall 40/0 ratio_noleak} {hidden D CLK fall 5/0 Ps} {hidden D CLK fall 5/0 Ps_noleak} {hidden D CLK fall 5/0 ratio} {hidden D CLK fall 5/0 ratio_noleak} {hidden D CLK fall 80/0 Ps} {hidden D CLK fall 80/0 Ps_noleak} {hidden D CLK fall 80/0 ratio_noleak} {hidden D CLK rise 10/0 Pa} {hidden D CLK rise 10/0 Pa_noleak} {hidden D CLK rise 10/0 Ps} {hidden D CLK rise 10/0 Ps_noleak} {hidden D CLK rise 160/0 Pa} {hidden D CLK rise 160/0 Pa_noleak} {hidden D CLK rise 160/0 Ps} {hidden D CLK rise 160/0 Ps_noleak} {hidden D CLK rise 20/0 Pa} {hidden D CLK rise 20/0 Pa_noleak} {hidden D CLK rise 20/0 Ps} {hidden D CLK rise 20/0 Ps_noleak} {hidden D CLK rise 320/0 Pa} {hidden D CLK rise 320/0 Pa_noleak} {hidden D CLK rise 320/0 Ps_noleak} {hidden D CLK rise 40/0 Pa} {hidden D CLK rise 40/0 Pa_noleak} {hidden D CLK rise 40/0 Ps} {hidden D CLK rise 40/0 Ps_noleak} {hidden D CLK rise 5/0 Pa} {hidden D CLK rise 5/0 Pa_noleak} {hidden D CLK rise 5/0 Ps} {hidden D CLK rise 5/0 Ps_noleak} {hidden D CLK rise 80/0 Pa} {hidden D CLK rise 80/0 Pa_noleak} {hidden D CLK rise 80/0 Ps} {hidden D CLK rise 80/0 Ps_noleak}}

test gates-lib-6.4 {playback: Pa, Ps and Ps/Pa of CLK -> QN and of every hidden edge, leakage term included and removed; a factor of 2 fails wherever the check can tell it} -body {
    set v [::clash::playback::figures [dict filter $FIGS script {k f} {
	expr {[dict get $f arc] eq "hidden"
	      || [lsearch {{10 1.44} {160 23.04} {160 1.44}} [list [dict get $f slew] [dict get $f load]]] >= 0}
    }]]
    set ::FIGV $v
    set bad {}
    dict for {k it} [dict get $v items] {
	if {![dict get $it ok]} {lappend bad $k}
    }
    list $bad [expr {[lsort [dict keys [dict get $v noise]]] eq [lsort $::FIGNOISE]}]
} -result {{} 1}

test gates-lib-6.5 {playback: figures that fail, or whose check can't catch a factor of 2, go to the list of unmet figures} -body {
    set misses {}
    dict for {k it} [dict get $::FIGV items] {
	set item [expr {[string match "hidden *" $k] ? "$CELL $k" : "$CELL clock_to_output $k"}]
	if {![dict get $it ok]} {
	    lappend misses [dict create id miss-playback item $item \
		reason "reported figure does not play back in the independent ngspice run" \
		error "written [dict get $it written], played back [dict get $it measured]"]
	}
    }
    dict for {k nz} [dict get $::FIGV noise] {
	set item [expr {[string match "hidden *" $k] ? "$CELL $k" : "$CELL clock_to_output $k"}]
	lappend misses [dict create id miss-playback-noise item $item \
	    reason "the playback's floor or the spread of its occurrences lets a factor of 2 pass" \
	    error "written [dict get $::FIGV items $k written] fJ, played back [dict get $::FIGV items $k measured] fJ"]
    }
    ::clash::unmet::writeMisses [file join $OUT reports gates-misses.tsv] $misses
    list [expr {[llength $misses] == [llength $::FIGNOISE]}] [llength [lsearch -all -glob [lmap m $misses {dict get $m item}] "* clock_to_output *"]]
} -result {1 0}

# --- c for the other flavours: L and SL clock-to-output tables -----------

# ::gateslib::flavourVerdicts --
#	The kit gate over flavours: cmps is a dict flavour -> comparison rows
#	(char::Compare) of its written library, listed a dict flavour -> the
#	classes its product run listed as measured misses.  A class passes
#	when its median is within the bound; a class of edge tables (delay,
#	transition, power) absent from the written library passes only when
#	it is listed.  Returns dict flavour -> class -> {pass median n}.
proc ::gateslib::flavourVerdicts {cmps listed} {
    set out {}
    dict for {f cmp} $cmps {
	set v [::clash::char::ClassVerdicts $cmp extracted]
	foreach class {delay transition power} {
	    if {[dict exists $v $class]} {
		dict set out $f $class [dict create pass [dict get $v $class pass] \
		    median [dict get $v $class medErr] n [dict get $v $class n]]
	    } else {
		set ok [expr {[dict exists $listed $f] && $class in [dict get $listed $f]}]
		dict set out $f $class [dict create pass $ok median none n 0]
	    }
	}
    }
    return $out
}

# ::gateslib::failing --
#	{flavour class} pairs of flavourVerdicts that fail.
proc ::gateslib::failing {v} {
    set out {}
    dict for {f cs} $v {
	dict for {c d} $cs {
	    if {![dict get $d pass]} {lappend out [list $f $c]}
	}
    }
    return $out
}

# ::gateslib::flavourGate --
#	flavourVerdicts on the libraries as measured and the misses that make
#	test wrote for the flavours under out (out/<flavour>/reports).
proc ::gateslib::flavourGate {out flavours} {
    set cmps {}
    set listed {}
    foreach f $flavours {
	set kit [::clash::liberty::read [::clashtest::kit seqlib-$f-TT]]
	set lib [file join $out $f reports DFFHQNx1_ASAP7_75t_${f}_TT.measured.lib]
	dict set cmps $f [::clash::char::Compare [::clash::liberty::read $lib] $kit DFFHQNx1_ASAP7_75t_$f]
	dict set listed $f {}
	foreach m [::clash::unmet::readRun [file join $out $f reports]] {
	    if {[regexp {^miss-kit-(\w+)$} [dict get $m id] -> c]} {dict lappend listed $f $c}
	}
    }
    return [flavourVerdicts $cmps $listed]
}

test gates-lib-8.1 {kit median, L and SL: each class of the clock-to-output tables as measured within its bound} -body {
    set v [::gateslib::flavourGate $OUT $FLAVOURS]
    dict for {f cs} $v {
	dict for {c d} $cs {
	    puts [format "kit median %-3s %-10s %3d entries, median |error| %s" $f $c [dict get $d n] [dict get $d median]]
	}
    }
    ::gateslib::failing $v
} -result {}

# Rows {key class i1 i2 ours kit err} of one class, made up.
proc ::gateslib::rows {class errs} {
    set i 0
    lmap e $errs {list [list QN timing CLK rising_edge {} {} t[incr i]] $class 1 1 0 100.0 $e}
}

test gates-lib-8.2 {flavour gate: one flavour just past 10% on delay fails alone, on either side; a left-out class passes only when listed} -body {
    set good [concat [::gateslib::rows delay {0.05 0.05}] [::gateslib::rows transition {0.05}] [::gateslib::rows power {0.1}]]
    set high [concat [::gateslib::rows delay {0.1001 0.1001}] [::gateslib::rows transition {0.05}] [::gateslib::rows power {0.1}]]
    set low [concat [::gateslib::rows delay {-0.1001 -0.1001}] [::gateslib::rows transition {0.05}] [::gateslib::rows power {0.1}]]
    set nodelay [concat [::gateslib::rows transition {0.05}] [::gateslib::rows power {0.1}]]
    list [::gateslib::failing [::gateslib::flavourVerdicts [dict create L $good SL $high] {}]] \
	[::gateslib::failing [::gateslib::flavourVerdicts [dict create L $low SL $good] {}]] \
	[::gateslib::failing [::gateslib::flavourVerdicts [dict create L $good SL $nodelay] {}]] \
	[::gateslib::failing [::gateslib::flavourVerdicts [dict create L $good SL $nodelay] {SL delay}]]
} -result {{{SL delay}} {{L delay}} {{SL delay}} {}}

test gates-lib-8.3 {flavour gate: a flavour whose library was not written fails} -body {
    ::gateslib::flavourGate [::clashtest::tmpdir gates-flavour-none] {L}
} -returnCodes error -errorCode {CLASH *} -match glob -result *

# --- internal power unchanged by the crowbar measurement (issue 5) -------

# ::gateslib::ipValues --
#	Every internal_power table of a Liberty file's cell as a dict
#	{pin related_pin when related_pg_pin rise_power|fall_power} -> values.
proc ::gateslib::ipValues {file cellName} {
    set tree [::clash::liberty::read $file]
    set out {}
    foreach pin [::clash::liberty::find [::clash::liberty::cell $tree $cellName] pin] {
	foreach ip [::clash::liberty::find $pin internal_power] {
	    foreach k {rise_power fall_power} {
		foreach t [::clash::liberty::find $ip [list $k]] {
		    dict set out [list [lindex $pin 1 0] [::clash::liberty::get $ip related_pin {}] \
			[::clash::liberty::get $ip when {}] [::clash::liberty::get $ip related_pg_pin {}] $k] \
			[concat {*}[dict get [::clash::liberty::table $t $tree] values]]
		}
	    }
	}
    }
    return $out
}

# ::gateslib::ipSame --
#	Tables of b that differ from a's by more than 0.01% + 1e-5 fJ, or that
#	one of them lacks.  Returns a sorted list of keys.
proc ::gateslib::ipSame {a b} {
    set out {}
    foreach k [lsort -unique [concat [dict keys $a] [dict keys $b]]] {
	if {![dict exists $a $k] || ![dict exists $b $k]
		|| [llength [dict get $a $k]] != [llength [dict get $b $k]]} {
	    lappend out $k
	    continue
	}
	foreach x [dict get $a $k] y [dict get $b $k] {
	    if {abs($x - $y) > 1e-4 * abs($y) + 1e-5} {lappend out $k; break}
	}
    }
    return $out
}

# The sample was written at commit 1523f6e, when each deck's stimulus
# came to be derived from the function and the hidden walk changed
# (samples/README.md); internal power comes from the supply charges and
# the stimulus alone, so no table may move unless one of them changes.
test gates-lib-7.1 {internal power: every internal_power table as the sample in samples/ (0.01% + 1e-5 fJ)} -body {
    set sample [file join $::clashTop samples ${CELL}_TT.lib]
    set a [::gateslib::ipValues $CELLLIB $CELL]
    set b [::gateslib::ipValues $sample $CELL]
    list [dict size $a] [::gateslib::ipSame $a $b]
} -result {28 {}}

test gates-lib-7.2 {internal power comparison: one value moved by 0.02%, one table missing, each fails alone} -body {
    set b [::gateslib::ipValues [file join $::clashTop samples ${CELL}_TT.lib] $CELL]
    set k [lindex [dict keys $b] 0]
    set moved [dict replace $b $k [lreplace [dict get $b $k] 0 0 [expr {[lindex [dict get $b $k] 0] * 1.0002 + 2e-5}]]]
    set lost [dict remove $b [lindex [dict keys $b] end]]
    list [llength [::gateslib::ipSame $moved $b]] [llength [::gateslib::ipSame $b $moved]] \
	[llength [::gateslib::ipSame $lost $b]] [llength [::gateslib::ipSame $b $b]]
} -result {1 1 1 0}

# --- i: playback of the latches' entry types and of min_pulse_width --------
# On each cell's library as measured (measuredLib).

foreach {n cell} {1 DHLx1_ASAP7_75t_R 2 DLLx1_ASAP7_75t_R} {
    test gates-lib-9.$n.1 "playback, $cell: the timing sense and type of CLK -> Q and of D -> Q" -body {
	dict get [::clash::playback::latchSense [measuredLib $cell] -cell $cell] pass
    } -result 1
    test gates-lib-9.$n.2 "playback, $cell: D -> Q cell_rise, rise_transition, cell_fall, fall_transition at every table point" -body {
	dict get [::clash::playback::latchDelays [measuredLib $cell] -cell $cell] pass
    } -result 1
    test gates-lib-9.$n.3 "playback, $cell: setup and hold to the closing edge, rise and fall constraint" -body {
	dict get [::clash::playback::latchConstraints [measuredLib $cell] -cell $cell] pass
    } -result 1
    test gates-lib-9.$n.4 "playback, $cell: min_pulse_width of the enable's active level" -body {
	dict get [::clash::playback::minPulse [measuredLib $cell] -cell $cell] pass
    } -result 1
}

test gates-lib-9.3 {playback, DFFHQNx1: min_pulse_width, high and low pulse, when D and !D} -body {
    dict get [::clash::playback::minPulse [measuredLib $CELL] -cell $CELL] pass
} -result 1

# --- the searches' cost (issue 13): at most 6 ngspice runs a point ----------
# Over every table of every cell of the run (setup, hold, min_pulse_width;
# a pushout point's reference run counted): reports/<cell>.search.tsv,
# read strictly by ::clash::char::readSearch.  The limit is the issue's
# figure, six runs a point on average; a run count, never a time.
set SEARCH_LIMIT 6.0

# ::gateslib::searchCost --
#	Points, runs and runs a point over the search reports of cells in a
#	reports folder; a missing or garbled report is an error.
# Returns {points runs mean}.
proc ::gateslib::searchCost {dir cells} {
    set pts 0
    set runs 0
    foreach c $cells {
	set r [::clash::char::readSearch [file join $dir $c.search.tsv]]
	incr pts [dict get $r points]
	incr runs [dict get $r runs]
    }
    if {!$pts} {error "no searched point in the reports of $cells"}
    return [list $pts $runs [expr {double($runs) / $pts}]]
}

# ::gateslib::searchReport --
#	A made-up search report of n points in dir/<name>.search.tsv whose
#	runs are the list runs (one a point).
proc ::gateslib::searchReport {dir name runs} {
    set rows [lmap k $runs {list D setup_rising {} rise_constraint 10 10 1.500 1.000 1.500 $k}]
    ::clash::writeFile [file join $dir $name.search.tsv] [::clash::char::SearchTsv $rows]
}

test gates-lib-10.1 {the run's searches take at most 6 ngspice runs a point on average over every table of every cell} -body {
    lassign [::gateslib::searchCost [file join $OUT reports] $CELLS] pts runs mean
    puts [format "gates-lib-10.1: %d points searched, %d ngspice runs, %.2f a point (limit %.1f)" $pts $runs $mean $SEARCH_LIMIT]
    expr {$mean <= $SEARCH_LIMIT}
} -result 1

test gates-lib-10.2 {search cost: just over 6 a point fails and exactly 6 passes, over two cells, one above the limit and one below, in either order} -body {
    set d [::clashtest::tmpdir gates-lib-search]
    set out {}
    # 6 x 50 points + 1 extra run: 6.01; 6 x 100 points exactly: 6.0.
    foreach {a b} {7 5 5 7} {
	::gateslib::searchReport $d A [concat [lrepeat 49 $a] [expr {$a + 1}]]
	::gateslib::searchReport $d B [lrepeat 50 $b]
	lappend out [expr {[lindex [::gateslib::searchCost $d {A B}] 2] <= $SEARCH_LIMIT}]
	::gateslib::searchReport $d A [lrepeat 50 $a]
	lappend out [expr {[lindex [::gateslib::searchCost $d {A B}] 2] <= $SEARCH_LIMIT}]
    }
    set out
} -result {0 1 0 1}

test gates-lib-10.3 {search cost: a missing report, a garbled row and a last line that does not add up are errors} -body {
    set d [::clashtest::tmpdir gates-lib-search]
    ::gateslib::searchReport $d A {3 4}
    set text [::clash::char::SearchTsv [list {D setup_rising {} rise_constraint 10 10 1.5 1.0 1.5 3}]]
    set out {}
    foreach {name t} [list B [string map {"\t3\n" "\tx\n"} $text] \
	    C [string map {"1 points\t3 runs" "1 points\t4 runs"} $text]] {
	::clash::writeFile [file join $d $name.search.tsv] $t
    }
    foreach c {Z B C} {
	lappend out [catch {::gateslib::searchCost $d [list A $c]} m o] [lrange [dict get $o -errorcode] 0 3]
    }
    set out
} -result {1 {CLASH CHAR SEARCH MISSING} 1 {CLASH CHAR SEARCH GARBLED} 1 {CLASH CHAR SEARCH GARBLED}}

cleanupTests
