# faults.test --
#	Gate f: planted faults.  Each fault is a patch (tests/faults/<name>.patch)
#	applied to a copy of lib/, bin/ and templates/ under build/faults/<name>/;
#	the copy characterises DFFHQNx1_ASAP7_75t_R in a child tclsh with the
#	shared ngspice cache, and the gate named below runs with the unpatched
#	code of this interpreter on what the copy wrote: its comparison with
#	the kit's tables leaves a group that misses out of the written library
#	and lists it in reports/misses.tsv, which the test reads; the gates
#	judge the library as measured before that leave-out, which the product
#	writes to reports/<cell>_TT.measured.lib ("kept" below).  A fault counts as
#	caught only when the gate returns a verdict that fails on the named arc
#	with values outside their tolerance; an error anywhere (a failed ngspice
#	run, a Tcl error, a missing file) makes the test fail.  Groups:
#	  1  the runner: the fixed list, the patches' first lines, a patch that
#	     does not apply, a child that exits with an error, garbled reports
#	  2  the control (a patch that changes one comment): no table misses
#	     the kit's, and every gate the faults use passes on it
#	  3  the faults: rise_fall_swap, unit_1000 and length_doubled (gate d,
#	     ::clash::check::unseen, on CLK -> QN), wrong_sense (the playback's
#	     sense check), crowbar_max (the playback's figures check and the
#	     second Ps check on the CLK -> QN edges), ids_magnitude (the
#	     playback's figures check on the CLK -> QN edges), hidden_fall
#	     (the playback's power check on the CLK hidden groups, and the
#	     committed lists that CI judges every run by: misses not on
#	     MISSES.tsv, arcs of tests/cases/written-arcs.tsv left out),
#	     pulse_swap
#	     (the min_pulse_width entries of the product's kit comparison,
#	     each against the pulse bound, and the playback's min_pulse_width
#	     check, on the CLK min_pulse_width arc),
#	     latch_polarity (on the latch DHLx1_ASAP7_75t_R: the copy's arcs
#	     report against the kit's, the copy's characterisation ending
#	     with CLASH FUNC PROOF, and an ngspice run of the proof's steps
#	     against the function the copy discovered); the control passes
#	     each of these checks (group 2)
#	ngspice: the copies' runs and this file's gates share the cache
#	$CLASH_OUT/sim (else build/sim); CLASH_JOBS runs at once (default 2).
#	The control runs first, so a Liberty-only fault makes no new run.
source [file join [file dirname [info script]] helpers.tcl]
source [file join [file dirname [info script]] faults.tcl]
::clash::sim::configure -jobs [::clashtest::faults::jobs] -dir [::clashtest::faults::simDir]

namespace eval ::faultstest {
    variable memo {}
    # name -> {runs n seconds s}: the copies' characterisations and this
    # file's gate runs, printed at the end.
    variable tally {}
    variable start [clock milliseconds]
}

# ::faultstest::run --
#	The copy of a fault, patched and characterised: out (the product as
#	patched: its written library, from which an arc that misses the kit
#	is left out) and kept (the same run's library as measured, before
#	the leave-out, which the product writes to reports/), memoised.  Any fault first needs the control's run,
#	which fills the cache.
# Returns a dict {dir d out {characterise dict} kept {characterise dict}
#	runs n}.
proc ::faultstest::run {name} {
    variable memo
    variable tally
    if {$name ne "control"} {run control}
    if {![dict exists $memo run $name]} {
	set dir [::clashtest::faults::prepare $name]
	set tables [dict get $::clashtest::faults::list $name]
	set r [dict create dir $dir runs 0]
	set c [::clashtest::faults::characterise $dir $tables]
	dict set r out $c
	# kept: the same run's library as measured, before the leave-out
	# (reports/<cell>_TT.measured.lib, written by the product).
	dict set r kept [dict replace $c lib [dict get $c measured]]
	dict incr r runs [dict get $c runs]
	dict set tally "characterise $name" [dict filter $c key runs seconds]
	puts "faults: $name: characterise -tables {$tables}: [dict get $c runs] new ngspice runs, [format %.1f [dict get $c seconds]] s"
	foreach m [::clashtest::faults::kitMisses [file join $dir out reports]] {
	    puts "faults: $name: product's kit comparison: [join $m {: }]"
	}
	dict set memo run $name $r
    }
    return [dict get $memo run $name]
}

# ::faultstest::latch --
#	What a fault's copy does with the latch cell of the fault list
#	(::clashtest::faults::cellOf latch_polarity): its arcs report and its
#	characterisation (-tables as the fault list gives latch_polarity),
#	memoised.  The control's copy is the one run made.
# Returns a dict {dir d arcs {arcsOf dict} outcome {outcome dict}}.
proc ::faultstest::latch {name} {
    variable memo
    variable tally
    if {![dict exists $memo latch $name]} {
	set cell [::clashtest::faults::cellOf latch_polarity]
	set tables [dict get $::clashtest::faults::list latch_polarity]
	set dir [expr {$name eq "control" ? [dict get [run control] dir]
		       : [::clashtest::faults::prepare $name]}]
	set a [::clashtest::faults::arcsOf $dir $cell]
	set o [::clashtest::faults::outcome $dir $cell $tables]
	dict set tally "characterise $cell on $name" [dict filter $o key runs seconds]
	puts "faults: $name: characterise $cell -tables {$tables}: [dict get $o status] [expr {[dict get $o status] eq "ok" ? "" : [dict get $o message]}], [dict get $o runs] new ngspice runs, [format %.1f [dict get $o seconds]] s"
	dict set memo latch $name [dict create dir $dir arcs $a outcome $o]
    }
    return [dict get $memo latch $name]
}

# ::faultstest::proof --
#	The ngspice run of the proof's steps made from the function a fault's
#	copy discovered for the latch (its arcs report's function line),
#	judged against that function's claims (::clashtest::faults::
#	proofClaims), memoised.
# Returns {mismatches runs}.
proc ::faultstest::proof {name} {
    variable memo
    variable tally
    if {![dict exists $memo proof $name]} {
	set before [dict get [::clash::sim::stats] runs]
	set t0 [clock milliseconds]
	set mm [::clashtest::faults::proofClaims [::clashtest::faults::cellOf latch_polarity] \
	    [dict get [latch $name] arcs function]]
	set runs [expr {[dict get [::clash::sim::stats] runs] - $before}]
	dict set tally "proof claims on $name" [dict create runs $runs \
	    seconds [expr {([clock milliseconds] - $t0) / 1000.0}]]
	puts "faults: $name: ngspice against the discovered function: [llength $mm] mismatches[expr {[llength $mm] ? ", first: step [join [lindex $mm 0] { }]" : ""}]"
	dict set memo proof $name [list $mm $runs]
    }
    return [dict get $memo proof $name]
}

# ::faultstest::gate --
#	Run one gate (unseen, sense, power, figures, check2, pulse) with
#	this interpreter's unpatched code on what a fault's copy wrote: its
#	kept library, its power report, its kit comparison (pulse: the
#	min_pulse_width entries of reports/<cell>.kit.tsv, judged by
#	::clashtest::faults::kitPulse) (memoised).
# Returns the gate's verdict dict.
proc ::faultstest::gate {name which} {
    variable memo
    variable tally
    if {[dict exists $memo gate $name $which]} {
	return [dict get $memo gate $name $which]
    }
    set r [run $name]
    set lib [dict get $r kept lib]
    set tsv [file join [dict get $r kept reports] $::clashtest::faults::cell.power.tsv]
    set before [dict get [::clash::sim::stats] runs]
    set t0 [clock milliseconds]
    switch -- $which {
	unseen {
	    set v [::clash::check::unseen $lib $::clashtest::faults::cell \
		{*}$::clashtest::faults::arc -dir [file join [dict get $r dir] check-unseen]]
	}
	sense {set v [::clash::playback::sense $lib]}
	power {set v [::clash::playback::power $lib]}
	figures {
	    set v [::clash::playback::figures [::clashtest::faults::figuresOf $tsv \
		$::clashtest::faults::figurePoints]]
	}
	check2 {set v [::clashtest::faults::check2Of $tsv]}
	pulse {
	    set v [::clashtest::faults::kitPulse [dict get $r out reports] \
		$::clashtest::faults::cell]
	}
	minPulse {
	    set v [::clash::playback::minPulse $lib -cell $::clashtest::faults::cell]
	}
    }
    set runs [expr {[dict get [::clash::sim::stats] runs] - $before}]
    dict set tally "gate $which on $name" [dict create runs $runs \
	seconds [expr {([clock milliseconds] - $t0) / 1000.0}]]
    dict set memo gate $name $which $v
    puts [::clashtest::faults::describe "faults: $name: $which" $v 0]
    return $v
}

# ::faultstest::product --
#	What the product as patched did with a fault: the kit misses of its
#	misses.tsv ({id what}, sorted) and the groups its library lacks that
#	the kept library has.
proc ::faultstest::product {name} {
    set r [run $name]
    set misses [lmap m [::clashtest::faults::kitMisses [dict get $r out reports]] {lrange $m 0 1}]
    set have [::clashtest::faults::groups [dict get $r out lib]]
    set lost {}
    foreach g [::clashtest::faults::groups [dict get $r kept lib]] {
	if {$g ni $have} {lappend lost $g}
    }
    return [list $misses $lost]
}

# ::faultstest::listed --
#	A fault run judged by the committed lists, the path on which CI judges
#	every run (tools/unmet.tcl; gates-lib-1.6 and 1.7): the kit misses of
#	the product as patched (reports/misses.tsv) against MISSES.tsv, and
#	its written library's arcs against tests/cases/written-arcs.tsv, the
#	cell's rows alone and those the run's -tables make (without
#	constraint: no setup, hold or min_pulse_width arc, no constraint or
#	pulse miss).
# Returns {new gone missing extra}: the new and gone misses' items after
#	the cell's "(flavour, netlist) " prefix, and the missing and extra
#	arcs as {pin group related_pin timing_type when related_pg_pin}.
proc ::faultstest::listed {name} {
    set r [run $name]
    set cell $::clashtest::faults::cell
    set cons [expr {"constraint" in [dict get $::clashtest::faults::list $name]}]
    set v [::clash::unmet::againstMisses \
	[KitRows [::clash::unmet::readMisses [file join $::clashTop MISSES.tsv]] $cons] \
	[KitRows [::clash::unmet::readMisses [file join [dict get $r out reports] misses.tsv]] $cons] \
	"$cell (R, extracted netlist) *"]
    set committed [lmap row [::clash::unmet::readArcs [file join $::clashTop tests cases written-arcs.tsv]] {
	expr {[lindex $row 0] eq "R-extracted" && [lindex $row 1] eq $cell
	      && ($cons || [lindex $row 3] ne "timing" || [lindex $row 2] eq "QN") ? $row : [continue]}
    }]
    set a [::clash::unmet::againstArcs $committed \
	[::clash::unmet::arcRows R-extracted [dict get $r out lib]]]
    list [lmap m [dict get $v new] {regsub {^\S+ \([^)]*\) } [dict get $m item] {}}] \
	[lmap m [dict get $v gone] {regsub {^\S+ \([^)]*\) } [dict get $m item] {}}] \
	[lmap row [dict get $a missing] {lrange $row 2 end}] [lmap row [dict get $a extra] {lrange $row 2 end}]
}

# ::faultstest::KitRows --
#	The kit misses (ids miss-kit-*) of a misses list; without cons (a run
#	without -tables constraint) none of class constraint or pulse.
proc ::faultstest::KitRows {rows cons} {
    lmap m $rows {
	set id [dict get $m id]
	expr {[string match miss-kit-* $id] && ($cons || $id ni {miss-kit-constraint miss-kit-pulse})
	      ? $m : [continue]}
    }
}

# ::faultstest::judged --
#	A gate's verdict restricted to what this file judges: the figures
#	check's figureKinds; every item of the other gates.
proc ::faultstest::judged {which v} {
    if {$which eq "figures"} {
	return [::clashtest::faults::Subset $v \
	    [lmap k $::clashtest::faults::figureKinds {string cat "* " $k}]]
    }
    return $v
}

# ::faultstest::beyondControl --
#	A fault's kit-comparison verdict (gate pulse) with the items that
#	fail in the control's run too taken as passing: what a fault is
#	caught by is what it moved past the bound, not the control's own
#	entries outside it (faults-2.7 names those; UNMET.md lists them).
proc ::faultstest::beyondControl {v c} {
    set pass 1
    dict for {n it} [dict get $v items] {
	if {![dict get $it ok] && [dict exists $c items $n] && ![dict get $c items $n ok]} {
	    dict set v items $n ok 1
	}
	if {![dict get $v items $n ok]} {set pass 0}
    }
    dict set v pass $pass
    return $v
}

# ::faultstest::caughtBeyond --
#	caught's summary of a fault's pulse gate, the control's own failing
#	items left out (beyondControl).
proc ::faultstest::caughtBeyond {name} {
    set v [beyondControl [gate $name pulse] [gate control pulse]]
    return [list [dict get $v pass] [::clashtest::faults::NumericFail $v] \
	[::clashtest::faults::Failed $v]]
}

# ::faultstest::caught --
#	The summary a fault test compares: {pass numeric failed}, pass of the
#	judged verdict, numeric 1 where every failed item is a value outside
#	its tolerance, failed the sorted failed items.
proc ::faultstest::caught {name which} {
    set v [judged $which [gate $name $which]]
    return [list [dict get $v pass] [::clashtest::faults::NumericFail $v] \
	[::clashtest::faults::Failed $v]]
}

# ::faultstest::timingRows --
#	The timing arcs of rows {group pin related_pin timing_type ...}
#	(arcsOf's rows), each as {pin related_pin timing_type}, sorted.
proc ::faultstest::timingRows {rows} {
    return [lsort [lmap r $rows {
	expr {[lindex $r 0] eq "timing" ? [lrange $r 1 3] : [continue]}
    }]]
}

# ::faultstest::quantities --
#	The quantities (cell_rise ...) of gate d item names "slew/load q".
proc ::faultstest::quantities {names} {
    return [lsort -unique [lmap n $names {lindex $n 1}]]
}

# --- 1: the runner ---------------------------------------------------------

test faults-1.1 {the fixed list is the set of patch files under tests/faults; only latch_polarity runs another cell} -body {
    set files [lsort [lmap f [glob -directory [file join $::clashTop tests faults] *.patch] {
	file rootname [file tail $f]
    }]]
    list [expr {$files eq [lsort [dict keys $::clashtest::faults::list]]}] \
	[expr {[dict keys $::clashtest::faults::cells] eq {latch_polarity}}] \
	[dict keys $::clashtest::faults::list]
} -result {1 1 {control rise_fall_swap unit_1000 wrong_sense length_doubled crowbar_max ids_magnitude hidden_fall pulse_swap latch_polarity}}

test faults-1.2 {each fault patch starts by saying it is a deliberate test bug; the control that it is not a fault} -body {
    set out {}
    dict for {name -} $::clashtest::faults::list {
	set t [::clashtest::faults::ReadText [::clashtest::faults::patchFile $name]]
	set head [string range $t 0 [string first "\n--- a/" $t]]
	set ok [expr {$name eq "control" ? [string match "Control for tests/faults.test, not a fault*" $t]
		      : [string match "DELIBERATE TEST BUG, *build/faults/$name/*" $head]}]
	# No diff header in the leading text, and one diff after it.
	if {!$ok || [regexp -line {^(?:\+\+\+ |@@ |diff )} $head] || [string first "\n--- a/" $t] < 0} {
	    lappend out $name
	}
    }
    set out
} -result {}

test faults-1.3 {a patch whose context does not match the tree fails} -body {
    set t [::clashtest::faults::ReadText [::clashtest::faults::patchFile rise_fall_swap]]
    set bad [file join [::clashtest::tmpdir faults-garbled] garbled.patch]
    set f [open $bad w]
    puts -nonewline $f [string map {"attr timing_sense [dict get $arc timing_sense]" "attr timing_sense no_such_sense"} $t]
    close $f
    if {[::clashtest::faults::ReadText $bad] eq $t} {error "garbling changed nothing"}
    ::clashtest::faults::prepare garbled $bad [file join $::clashTop build test faults-garbled copy]
} -returnCodes error -errorCode {FAULTS PATCH APPLY garbled} -match glob -result *

test faults-1.4 {a missing patch file fails} -body {
    ::clashtest::faults::prepare no_such_fault
} -returnCodes error -errorCode {FAULTS PATCH MISSING no_such_fault} -match glob -result *

test faults-1.9 {beyondControl: an item that fails in the control's run too is not the fault's; one that fails in the fault's alone is, whichever item it is} -body {
    set F [dict create ok 0 ratio 1.5]
    set P [dict create ok 1 ratio 0.5]
    set out {}
    foreach {fx fy cx cy} [list $F $P $F $P  $F $F $F $P  $P $F $F $P  $F $P $P $F] {
	set r [::faultstest::beyondControl [dict create pass 0 items [dict create x $fx y $fy]] \
	    [dict create pass 0 items [dict create x $cx y $cy]]]
	lappend out [dict get $r pass] [::clashtest::faults::Failed $r]
    }
    set out
} -result {1 {} 0 y 0 y 0 x}

test faults-1.5 {a patch file with text and no diff fails} -body {
    set p [file join [::clashtest::tmpdir faults-nodiff] nodiff.patch]
    set f [open $p w]
    puts $f "DELIBERATE TEST BUG with no diff at all."
    close $f
    ::clashtest::faults::prepare nodiff $p [file join $::clashTop build test faults-nodiff copy]
} -returnCodes error -errorCode {FAULTS PATCH *} -match glob -result *

test faults-1.6 {a characterisation that exits with an error fails (here an unknown -tables word)} -body {
    set d [::clashtest::faults::prepare control {} [file join $::clashTop build test faults-child copy]]
    ::clashtest::faults::characterise $d {edge bogus}
} -returnCodes error -errorCode {FAULTS CHILD EXIT *} -match glob -result {*-tables "edge bogus": "bogus" is not a table kind*}

test faults-1.7 {a power report garbled (a field lost, a word for a number, no rows) fails} -body {
    set d [::clashtest::tmpdir faults-report]
    set head [join $::clashtest::faults::reportHead \t]
    set row "clock_to_output\trise\t40\t5.76\t371.6\t2.1\t0.05\t0.024\t2.0\t0.04\t0.02\t0.06"
    set out {}
    foreach {name text} [list lost "$head\n[join [lrange [split $row \t] 0 end-1] \t]\n" \
	    word "$head\n[string map {0.05 O.05} $row]\n" none "$head\n" \
	    header "[string map {Ps2_fJ Ps_2} $head]\n$row\n"] {
	set f [file join $d $name.tsv]
	set c [open $f w]
	puts -nonewline $c $text
	close $c
	try {
	    ::clashtest::faults::check2Of $f
	    lappend out $name-accepted
	} trap {CLASH PLAYBACK INPUT} {msg opts} {
	    lappend out rejected
	}
    }
    set out
} -result {rejected rejected rejected rejected}

test faults-1.8 {figures from a report that lacks a point fail; the check2 bound is ::clash::power::check2Bound} -body {
    set d [::clashtest::tmpdir faults-report2]
    set f [file join $d one.tsv]
    set c [open $f w]
    puts $c [join $::clashtest::faults::reportHead \t]
    puts $c "clock_to_output\trise\t40\t5.76\t371.6\t2.1\t0.05\t0.024\t2.0\t0.04\t0.02\t0.06"
    puts $c "clock_to_output\tfall\t40\t5.76\t371.6\t0.9\t0.002\t0.0022\t0.9\t0.001\t0.0011\t0.01"
    close $c
    try {
	::clashtest::faults::figuresOf $f {{40 5.76} {160 23.04}}
	set lacking accepted
    } trap {FAULTS REPORT POINT} {msg opts} {
	set lacking [lrange [dict get $opts -errorcode] 0 2]
    }
    list [dict get [::clashtest::faults::figuresOf $f {{40 5.76}}] {rise 40/5.76} tau] \
	$lacking [::clashtest::faults::check2Bound]
} -result {371.6 {FAULTS REPORT POINT} 0.25}

test faults-1.9 {verdict helpers: a failed item without a number, or within its bound, is no numeric fail} -body {
    set v1 {pass 0 items {a {written x measured none ok 0 class Ps}}}
    set v2 {pass 0 items {a {written 1.0 measured {1.0 1.0} err 0 bound 0.1 ratio 0.5 ok 0}}}
    set v3 {pass 0 items {a {value 110.0 ref 100.0 err 10.0 bound 5.0 ratio 2.0 ok 0} b {value 100.0 ref 100.0 err 0 bound 5.0 ratio 0.0 ok 1}}}
    set v4 {pass 1 items {a {value 100.0 ref 100.0 err 0 bound 5.0 ratio 0.0 ok 1}}}
    lmap v [list $v1 $v2 $v3 $v4] {::clashtest::faults::NumericFail $v}
} -result {0 0 1 0}

test faults-1.10 {kitPulse: entries just inside and just past the pulse bound (10% of the kit or 2 ps), one failing among passing; a word for a number and no pulse row fail} -body {
    set d [::clashtest::tmpdir faults-kitpulse]
    set head "pin\tgroup\trelated_pin\ttiming_type\twhen\trelated_pg_pin\ttable\tclass\tindex_1\tindex_2\tclash\tkit\terror"
    set row {{when tab slew clash kit} {
	format "CLK\ttiming\tCLK\tmin_pulse_width\t%s\t\t%s\tpulse\t%s\t\t%s\t%s\t%s" $when $tab $slew $clash $kit [expr {$clash - $kit}]
    }}
    set out {}
    foreach {name rows} [list \
	    edges [list [apply $row D rise_constraint 10 33.0 30.0] [apply $row D fall_constraint 10 33.01 30.0] \
		       [apply $row !D rise_constraint 10 18.0 20.0] [apply $row !D fall_constraint 10 7.99 10.0]] \
	    word [list [string map {33.0 3O.0} [apply $row D rise_constraint 10 33.0 30.0]]] \
	    none [list "D\ttiming\tCLK\tsetup_rising\t\t\trise_constraint\tconstraint\t10\t10\t1.0\t1.0\t0.0"]] {
	file mkdir [file join $d $name]
	set c [open [file join $d $name X.kit.tsv] w]
	puts $c $head
	foreach r $rows {puts $c $r}
	close $c
	try {
	    set v [::clashtest::faults::kitPulse [file join $d $name] X]
	    lappend out [dict get $v pass] [::clashtest::faults::Failed $v] [::clashtest::faults::NumericFail $v]
	} trap {FAULTS KIT} {msg opts} {
	    lappend out [lrange [dict get $opts -errorcode] 0 2]
	}
    }
    set out
} -result {0 {{CLK !D fall_constraint 10} {CLK D fall_constraint 10}} 1 {FAULTS KIT PARSE} {FAULTS KIT NOPULSE}}

# --- 2: the control ---------------------------------------------------------

test faults-2.1 {control: no table misses against the kit's, nothing left out; kept/ writes the same groups} -body {
    set r [::faultstest::run control]
    list {*}[::faultstest::product control] \
	[expr {[::clashtest::faults::groups [dict get $r out lib]] eq [::clashtest::faults::groups [dict get $r kept lib]]}]
} -result {{} {} 1}

test faults-2.12 {control: judged by the committed lists, no miss new or gone, no arc missing or extra} -body {
    ::faultstest::listed control
} -result {{} {} {} {}}

test faults-2.2 {control: gate d (unseen points, OpenSTA against ngspice) passes on CLK -> QN} -body {
    ::faultstest::caught control unseen
} -result {1 0 {}}

test faults-2.3 {control: the playback's sense check passes} -body {
    ::faultstest::caught control sense
} -result {1 0 {}}

test faults-2.4 {control: the playback's power check passes (QN edge power, CLK and D hidden power)} -body {
    ::faultstest::caught control power
} -result {1 0 {}}

test faults-2.5 {control: the figures check (Pa, Ps, Ps/Pa, with and without leakage) passes at the figure points; a factor of 2 in Ps fails there} -body {
    set v [::faultstest::gate control figures]
    list {*}[::faultstest::caught control figures] \
	[lmap n [dict keys [dict get $v noise]] {expr {[string match "* Ps" $n] ? $n : [continue]}}]
} -result {1 0 {} {}}

# The second way to Ps (power::check2) is judged on every CLK -> QN point
# against the edge-class bound of ::clash::power::check2Bound; a point past
# it would be a listed miss (build/reports/faults-misses.tsv, printed with
# the unmet list), not a pass.
test faults-2.6 {control: the second Ps check passes on every CLK -> QN point; a point past its bound would be a listed miss} -body {
    set v [::faultstest::judged check2 [::faultstest::gate control check2]]
    set misses {}
    dict for {n it} [dict get $v items] {
	if {[dict get $it ok]} continue
	lappend misses [dict create id miss-ps-check2 \
	    item "DFFHQNx1_ASAP7_75t_R clock_to_output $n Ps against the second way (supply energy minus capacitive energy)" \
	    reason "the two ways to Ps disagree past the bound ::clash::power::check2Bound states" \
	    error [format "|Ps - Ps2| %.4f fJ, bound %.4f fJ" [expr {abs([dict get $it err])}] [dict get $it bound]]]
    }
    set out [expr {[info exists ::env(CLASH_OUT)] ? $::env(CLASH_OUT) : [file join $::clashTop build]}]
    ::clash::unmet::writeMisses [file join $out reports faults-misses.tsv] $misses
    ::faultstest::caught control check2
} -result {1 0 {}}

# The control on the checks of pulse_swap and latch_polarity (group 3).

# On the kit's 7x7 grid one entry of the control lies outside the bound
# judged on its own (the class median passes): the low pulse when D at a
# 5 ps clock slew, where the kit's value equals its value at 10 ps and
# CLASH's narrower pulse at the faster clock stores (UNMET.md row
# finding-mpw-5ps).  A fault is caught by entries it moves past the bound
# (faults-3.8.2, beyondControl).
test faults-2.7 {control: the min_pulse_width entries of the product's kit comparison outside the pulse bound are the listed finding's alone (UNMET.md finding-mpw-5ps)} -body {
    ::faultstest::caught control pulse
} -result {0 1 {{CLK D fall_constraint 5}}}

test faults-2.11 {control: the playback's min_pulse_width check passes on every entry} -body {
    ::faultstest::caught control minPulse
} -result {1 0 {}}

test faults-2.8 {control: the arcs report of DHLx1_ASAP7_75t_R has every arc in both, none only in CLASH or only in the kit} -body {
    set a [dict get [::faultstest::latch control] arcs]
    list [dict get $a common] [dict get $a clash] [dict get $a kit] [dict get $a function enable_level]
} -result {11 {} {} high}

test faults-2.9 {control: characterising DHLx1_ASAP7_75t_R (-tables edge) ends without error; its latch is enabled by CLK, its timing arcs CLK -> Q rising_edge and D -> Q combinational} -body {
    set o [dict get [::faultstest::latch control] outcome]
    set lib [dict get $o lib]
    set cell [::clash::liberty::cell [::clash::liberty::read $lib] DHLx1_ASAP7_75t_R]
    set latch [lindex [::clash::liberty::find $cell latch] 0]
    list [dict get $o status] [::clash::liberty::get $latch enable {}] \
	[::faultstest::timingRows [lmap g [::clashtest::faults::groups $lib DHLx1_ASAP7_75t_R] {
	    list [lindex $g 1] [lindex $g 0] [lindex $g 2] [lindex $g 3]
	}]]
} -result {ok CLK {{Q CLK rising_edge} {Q D combinational}}}

test faults-2.10 {control: an ngspice run of the proof's steps agrees with the discovered function at every step} -body {
    lindex [::faultstest::proof control] 0
} -result {}

# --- 3: the faults ------------------------------------------------------------

# The product's own comparison with the kit's tables (median error per
# table against the class bound) already misses some faults and leaves the
# group out of the written library; x.1 lists what it did, x.2 (and on)
# judge the kept library with the named gate.

test faults-3.1.1 {rise_fall_swap: the product leaves the CLK -> QN timing group out (fall_transition misses the kit)} -body {
    ::faultstest::product rise_fall_swap
} -result {{{miss-kit-transition {pin QN timing CLK rising_edge fall_transition}}} {{QN timing CLK rising_edge {} {}}}}

test faults-3.1.2 {rise_fall_swap: caught by gate d on CLK -> QN, values outside 5% / 2 ps, both transitions at the third point (the last interval of both axes, at 0.75), no new ngspice run} -body {
    lassign [::faultstest::caught rise_fall_swap unseen] pass numeric failed
    set v [::faultstest::gate rise_fall_swap unseen]
    set p [lindex [dict get $v points] 2]
    set at [dict get $p slew]/[dict get $p load]
    list $pass $numeric [string map [list $at P2] [lsearch -all -inline -glob $failed "$at *_transition"]] \
	[string map [list $at P2] [dict get $v worst]] [dict get [::faultstest::run rise_fall_swap] runs]
} -result {0 1 {{P2 fall_transition} {P2 rise_transition}} {P2 fall_transition} 0}

test faults-3.2.1 {unit_1000: the product leaves the CLK -> QN timing group out (all four tables miss the kit)} -body {
    ::faultstest::product unit_1000
} -result {{{miss-kit-delay {pin QN timing CLK rising_edge cell_fall}} {miss-kit-delay {pin QN timing CLK rising_edge cell_rise}} {miss-kit-transition {pin QN timing CLK rising_edge fall_transition}} {miss-kit-transition {pin QN timing CLK rising_edge rise_transition}}} {{QN timing CLK rising_edge {} {}}}}

test faults-3.2.2 {unit_1000: caught by gate d on CLK -> QN, every value outside its bound, no new ngspice run} -body {
    lassign [::faultstest::caught unit_1000 unseen] pass numeric failed
    list $pass $numeric [llength $failed] [dict get [::faultstest::run unit_1000] runs]
} -result {0 1 16 0}

test faults-3.3.1 {wrong_sense: the product's comparison with the kit's tables misses nothing (it compares tables, not senses)} -body {
    ::faultstest::product wrong_sense
} -result {{} {}}

test faults-3.3.2 {wrong_sense: caught by the playback's sense check on CLK -> QN timing_sense, no new ngspice run} -body {
    set v [::faultstest::gate wrong_sense sense]
    list [dict get $v pass] [::clashtest::faults::Failed $v] [dict get $v items timing_sense written] \
	[dict get $v items timing_sense observed] [dict get [::faultstest::run wrong_sense] runs]
} -result {0 timing_sense positive_unate non_unate 0}

test faults-3.4.1 {length_doubled: the product leaves the CLK -> QN timing group out (rise tables miss the kit)} -body {
    ::faultstest::product length_doubled
} -result {{{miss-kit-delay {pin QN timing CLK rising_edge cell_rise}} {miss-kit-transition {pin QN timing CLK rising_edge rise_transition}}} {{QN timing CLK rising_edge {} {}}}}

test faults-3.4.2 {length_doubled: caught by gate d on CLK -> QN, values outside 5% / 2 ps} -body {
    lassign [::faultstest::caught length_doubled unseen] pass numeric failed
    list $pass $numeric [::faultstest::quantities $failed]
} -result {0 1 {cell_fall cell_rise rise_transition}}

test faults-3.5.1 {crowbar_max: the product's comparison with the kit's tables misses nothing (Ps is in no table)} -body {
    ::faultstest::product crowbar_max
} -result {{} {}}

test faults-3.5.2 {crowbar_max: caught by the figures check on the CLK -> QN Ps, outside its class tolerance (playback::tol Ps), with and without the leakage term} -body {
    lassign [::faultstest::caught crowbar_max figures] pass numeric failed
    list $pass $numeric [lsort -unique [lmap n $failed {lindex $n end}]]
} -result {0 1 {Ps Ps_noleak ratio ratio_noleak}}

test faults-3.5.3 {crowbar_max: caught by the second Ps check on every CLK -> QN point (both output edges at every point of the grid)} -body {
    lassign [::faultstest::caught crowbar_max check2] pass numeric failed
    set grid [::clash::check::libGrid [dict get [::faultstest::run crowbar_max] kept lib] \
	$::clashtest::faults::cell QN CLK]
    list $pass $numeric [expr {[llength $failed] == 2 * [llength [dict get $grid slews]] * [llength [dict get $grid loads]]}]
} -result {0 1 1}

test faults-3.7.1 {ids_magnitude: the product's comparison with the kit's tables misses nothing (Ps is in no table)} -body {
    ::faultstest::product ids_magnitude
} -result {{} {}}

test faults-3.7.2 {ids_magnitude: caught by the figures check on the CLK -> QN Ps, with and without the leakage term} -body {
    lassign [::faultstest::caught ids_magnitude figures] pass numeric failed
    list $pass $numeric [lsort -unique [lmap n $failed {lindex $n end}]]
} -result {0 1 {Ps Ps_noleak ratio ratio_noleak}}

test faults-3.6.1 {hidden_fall: the product leaves the CLK hidden groups out (fall_power misses the kit)} -body {
    ::faultstest::product hidden_fall
} -result {{{miss-kit-hidden {pin CLK internal_power !D*QN VDD fall_power}} {miss-kit-hidden {pin CLK internal_power !D*QN VSS fall_power}} {miss-kit-hidden {pin CLK internal_power !QN*D VDD fall_power}} {miss-kit-hidden {pin CLK internal_power !QN*D VSS fall_power}}} {{CLK internal_power {} {} {(!D * QN)} VDD} {CLK internal_power {} {} {(!D * QN)} VSS} {CLK internal_power {} {} {(D * !QN)} VDD} {CLK internal_power {} {} {(D * !QN)} VSS}}}

test faults-3.6.2 {hidden_fall: caught by the playback's power check on the CLK hidden fall_power only, no new ngspice run} -body {
    lassign [::faultstest::caught hidden_fall power] pass numeric failed
    list $pass $numeric [lsort -unique [lmap n $failed {lrange $n 0 1}]] \
	[lsort -unique [lmap n $failed {lindex $n 4}]] [dict get [::faultstest::run hidden_fall] runs]
} -result {0 1 {{CLK fall_power}} {{(!D * QN)} {(D * !QN)}} 0}

test faults-3.6.3 {hidden_fall: fails CI on the committed lists: the CLK hidden fall_power misses are not on MISSES.tsv and the CLK hidden groups of the committed arc list are left out} -body {
    ::faultstest::listed hidden_fall
} -result {{{pin CLK internal_power !D*QN VDD fall_power} {pin CLK internal_power !D*QN VSS fall_power} {pin CLK internal_power !QN*D VDD fall_power} {pin CLK internal_power !QN*D VSS fall_power}} {} {{CLK internal_power - - - !D*QN VDD} {CLK internal_power - - - !D*QN VSS} {CLK internal_power - - - !QN*D VDD} {CLK internal_power - - - !QN*D VSS}} {}}

# pulse_swap: the product's comparison with the kit judges a table by its
# median entry (::clash::char::Misses); the check here judges every
# min_pulse_width entry against the same bound (::clash::char::Bounds,
# pulse: max(10% of the kit's value, 2 ps)).

test faults-3.8.1 {pulse_swap: the product's median verdict per table misses nothing (at 40 and 160 ps the two pulses are within 1 ps)} -body {
    ::faultstest::product pulse_swap
} -result {{} {}}

test faults-3.8.2 {pulse_swap: caught on the CLK min_pulse_width arc by entries outside the pulse bound that the control has inside, no new ngspice run} -body {
    lassign [::faultstest::caughtBeyond pulse_swap] pass numeric failed
    list $pass $numeric $failed [dict get [::faultstest::run pulse_swap] runs]
} -result {0 1 {{CLK !D rise_constraint 10} {CLK !D rise_constraint 5} {CLK D fall_constraint 10} {CLK D fall_constraint 20} {CLK D rise_constraint 10} {CLK D rise_constraint 20} {CLK D rise_constraint 5}} 0}

# The playback judges trials, not a ratio: an item fails when the pulse at
# the written width plus the margin does not store, or the one at the
# width less the margin does (the written value is outside the margin).
test faults-3.8.3 {pulse_swap: caught by the playback's min_pulse_width check on the CLK arc, the written widths outside the margin} -body {
    set v [::faultstest::gate pulse_swap minPulse]
    set failed [lsort [lmap {n it} [dict get $v items] {
	expr {[dict get $it ok] ? [continue] : [list $n [dict get $it plusPass] [dict get $it otherPass]]}
    }]]
    list [dict get $v pass] $failed
} -result {0 {{{min_pulse_width when !D fall_constraint 10} 1 1} {{min_pulse_width when !D rise_constraint 10} 0 0} {{min_pulse_width when D fall_constraint 10} 1 1} {{min_pulse_width when D fall_constraint 40} 1 1} {{min_pulse_width when D rise_constraint 10} 0 0} {{min_pulse_width when D rise_constraint 40} 0 0}}}

test faults-3.9.1 {latch_polarity: the copy's arcs report names CLK -> Q falling_edge and setup/hold_rising for DHLx1, where the kit has rising_edge and setup/hold_falling} -body {
    set a [dict get [::faultstest::latch latch_polarity] arcs]
    list [dict get $a function enable_level] [::faultstest::timingRows [dict get $a clash]] \
	[::faultstest::timingRows [dict get $a kit]]
} -result {low {{D CLK hold_rising} {D CLK setup_rising} {Q CLK falling_edge}} {{D CLK hold_falling} {D CLK setup_falling} {Q CLK rising_edge}}}

test faults-3.9.2 {latch_polarity: characterising DHLx1 in the copy ends with a CLASH FUNC PROOF error naming the cell, no library, no ngspice run} -body {
    set o [dict get [::faultstest::latch latch_polarity] outcome]
    list [dict get $o status] [lrange [dict get $o code] 0 3] \
	[string match "cell DHLx1_ASAP7_75t_R: proof step *" [dict get $o message]] \
	[file exists [file join [::clashtest::faults::OutDir [dict get [::faultstest::latch latch_polarity] dir] DHLx1_ASAP7_75t_R] lib]] \
	[dict get $o runs]
} -result {clash {CLASH FUNC PROOF DHLx1_ASAP7_75t_R} 1 0 0}

test faults-3.9.3 {latch_polarity: an ngspice run of the proof's steps made from the copy's function contradicts it (12 readings; the first: step 0, Q claimed 0, 0.700 V)} -body {
    lassign [::faultstest::proof latch_polarity] mm runs
    list [llength $mm] [lindex $mm 0]
} -result {12 {0 Q 0 0.700}}

# --- the runs and the time --------------------------------------------------

set ::faultstest::total 0
dict for {what t} $::faultstest::tally {
    puts [format "faults: %-36s %4d ngspice runs %8.1f s" $what [dict get $t runs] [dict get $t seconds]]
    incr ::faultstest::total [dict get $t runs]
}
puts [format "faults: total %d ngspice runs, %.1f s (CLASH_JOBS %s)" $::faultstest::total \
    [expr {([clock milliseconds] - $::faultstest::start) / 1000.0}] [::clashtest::faults::jobs]]

cleanupTests
