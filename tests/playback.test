# playback.test --
#	Tests of ::clash::playback, the playback of a written Liberty file and
#	of the reported Pa, Ps, Ps/Pa figures in ngspice (gate i).  Groups:
#	  1  verdicts on made-up numbers: judge, tableVerdict, worst, Spread,
#	     each class just past its bound on each side, one item failing
#	  2  the sense verdict on made-up observations
#	  3  the constraint verdict on made-up trials; indistinct
#	  4  when expressions; the stages found from the netlist
#	  5  the checks run on the kit's Liberty, a stand-in for CLASH's own
#	     (which tests/gates-lib.test judges); measured errors are
#	     printed, the kit's misses listed in the expected results
#	  6  planted faults judged against the runs of group 5
#	  7  missing and garbled inputs
#	The gate on CLASH's own library is in tests/gates-lib.test.
#	ngspice runs go through ::clash::sim (2 jobs, cache under
#	build/test/playback-sim): sense 1 deck, constraints 8, power 4, figures
#	2 + 4 for CLASH's own figures + 2 for the planted max-crowbar fault.
source [file join [file dirname [info script]] helpers.tcl]
::clashtest::simSetup playback

namespace eval ::pbtest {
    variable memo {}
}

# ::pbtest::kitLib --
#	The kit's R TT sequential Liberty (read in place).
proc ::pbtest::kitLib {} {
    return [::clashtest::kit seqlib-R-TT]
}

# ::pbtest::run --
#	Memoised check runs on the kit's Liberty: sense, constraints, power.
proc ::pbtest::run {what} {
    variable memo
    if {![dict exists $memo $what]} {
	dict set memo $what [::clash::playback::$what [kitLib]]
    }
    return [dict get $memo $what]
}

# ::pbtest::figs --
#	Memoised CLASH figures at two points and their playback.
proc ::pbtest::figs {} {
    variable memo
    if {![dict exists $memo figs]} {
	set f [::clash::playback::clashFigures {{10 1.44} {160 23.04}}]
	dict set memo figs [list $f [::clash::playback::figures $f]]
    }
    return [dict get $memo figs]
}

# ::pbtest::fails --
#	Names of the failed items of a verdict, sorted.
proc ::pbtest::fails {v} {
    set out {}
    dict for {n it} [dict get $v items] {
	if {![dict get $it ok]} {lappend out $n}
    }
    return [lsort $out]
}

# ::pbtest::show --
#	Print the items of a verdict (written, measured, ratio).
proc ::pbtest::show {tag v} {
    dict for {n it} [dict get $v items] {
	set r [expr {[dict exists $it ratio] ? [format %.3f [dict get $it ratio]] : "-"}]
	puts "$tag: $n: written [dict get $it written] measured [dict get $it measured] ratio $r ok [dict get $it ok]"
    }
}

# --- 1: verdicts on made-up numbers -------------------------------------

set EPS 1e-9

test playback-1.1 {judge: inside the measured range is no error} -body {
    set j [::clash::playback::judge 0.5 {0.49 0.51} edgePower]
    list [dict get $j err] [dict get $j ok]
} -result {0.0 1}

foreach class {edgePower hiddenPower Pa Ps ratio} n {2 3 4 5 6} {
    set t [::clash::playback::tol $class]
    # A reference large enough that the rel term is the bound, and one so
    # small that the abs term is.
    foreach ref [list 1.0 [expr {0.1 * [dict get $t abs]}]] sub {1 2} {
	set b [expr {max([dict get $t rel] * $ref, [dict get $t abs])}]
	test playback-1.$n.$sub "judge $class, ref $ref: just inside passes, just past fails, high and low" -body {
	    list [dict get [::clash::playback::judge [expr {$ref + $b - $EPS}] $ref $class] ok] \
		[dict get [::clash::playback::judge [expr {$ref + $b + $EPS}] $ref $class] ok] \
		[dict get [::clash::playback::judge [expr {$ref - $b + $EPS}] $ref $class] ok] \
		[dict get [::clash::playback::judge [expr {$ref - $b - $EPS}] $ref $class] ok]
	} -result {1 0 1 0}
    }
}

test playback-1.7 {judge on a range: the bound is taken at the nearer end, both sides} -body {
    set t [::clash::playback::tol hiddenPower]
    set lo 0.3
    set hi 0.4
    list [dict get [::clash::playback::judge [expr {$hi * (1 + [dict get $t rel]) + $EPS}] [list $lo $hi] hiddenPower] ok] \
	[dict get [::clash::playback::judge [expr {$hi * (1 + [dict get $t rel]) - $EPS}] [list $lo $hi] hiddenPower] ok] \
	[dict get [::clash::playback::judge [expr {$lo * (1 - [dict get $t rel]) - $EPS}] [list $lo $hi] hiddenPower] ok] \
	[dict get [::clash::playback::judge [expr {$lo * (1 - [dict get $t rel]) + $EPS}] [list $lo $hi] hiddenPower] ok]
} -result {0 1 0 1}

test playback-1.8 {Spread: least and greatest on unequal inputs, both orders} -body {
    list [::clash::playback::Spread {0.2 0.7 -0.1}] [::clash::playback::Spread {-0.1 0.7 0.2}] \
	[::clash::playback::Spread {0.7 -0.1}]
} -result {{-0.1 0.7} {-0.1 0.7} {-0.1 0.7}}

test playback-1.9 {judge: a measured list in either order gives one range} -body {
    list [dict get [::clash::playback::judge 0.45 {0.3 0.4} hiddenPower] measured] \
	[dict get [::clash::playback::judge 0.45 {0.4 0.3} hiddenPower] measured] \
	[dict get [::clash::playback::judge 0.45 {0.4 0.3} hiddenPower] err] \
	[dict get [::clash::playback::judge 0.25 {0.4 0.3} hiddenPower] err]
} -result {{0.3 0.4} {0.3 0.4} 0.04999999999999999 -0.04999999999999999}

test playback-1.10 {worst: the greatest on unequal inputs, both orders} -body {
    list [::clash::playback::worst {{a 0.2} {b 1.5} {c 0.9}}] \
	[::clash::playback::worst {{c 0.9} {b 1.5} {a 0.2}}] \
	[::clash::playback::worst {{a 0.2} {b 0.1}}] [::clash::playback::worst {{b 0.1} {a 0.2}}]
} -result {{b 1.5} {b 1.5} {a 0.2} {a 0.2}}

test playback-1.11 {tableVerdict: one item just past its bound fails, the rest pass; it is the worst} -body {
    set rows {}
    foreach n {1 2 3 4 5 6} v {0.50 0.61 0.48 0.58 0.24 0.35} {
	lappend rows [list p$n $v [list $v] edgePower]
    }
    lset rows 3 1 [expr {0.58 * 1.01 + $EPS}]
    set v [::clash::playback::tableVerdict $rows]
    list [dict get $v pass] [dict get $v worst] [::pbtest::fails $v]
} -result {0 p4 p4}

test playback-1.12 {tableVerdict: a row with nothing to play it back with fails} -body {
    set v [::clash::playback::tableVerdict {{a 0.5 0.5 edgePower} {b 0.5 none hiddenPower}}]
    list [dict get $v pass] [::pbtest::fails $v] [dict get $v worst]
} -result {0 b b}

test playback-1.13 {tableVerdict: a garbled number is an error, not a pass} -body {
    ::clash::playback::tableVerdict {{a 0.5x 0.5 edgePower}}
} -returnCodes error -errorCode {CLASH PLAYBACK VALUE 0.5x} -match glob -result *

test playback-1.14 {tableVerdict: nothing to judge is an error} -body {
    ::clash::playback::tableVerdict {}
} -returnCodes error -errorCode {CLASH PLAYBACK EMPTY} -match glob -result *

test playback-1.15 {tol: an unknown class is an error} -body {
    ::clash::playback::tol nokind
} -returnCodes error -errorCode {CLASH PLAYBACK CLASS nokind} -match glob -result *

# --- 2: sense verdict ---------------------------------------------------

set OBS {afterRise {fall rise} onFall 0 highData 0 lowData 0 undecided 0}
set WR {timing_sense non_unate timing_type rising_edge}

test playback-2.1 {sense: both edges after rises, nothing else: non_unate rising_edge} -body {
    dict get [::clash::playback::senseVerdict $OBS $WR] pass
} -result 1

test playback-2.2 {sense: a wrong written sense fails, the type still passes} -body {
    set out {}
    foreach s {positive_unate negative_unate} {
	set v [::clash::playback::senseVerdict $OBS [dict replace $WR timing_sense $s]]
	lappend out [dict get $v pass] [::pbtest::fails $v]
    }
    set out
} -result {0 timing_sense 0 timing_sense}

test playback-2.3 {sense: one output edge kind gives a unate sense} -body {
    list [dict get [::clash::playback::senseVerdict [dict replace $OBS afterRise rise] \
	    [dict replace $WR timing_sense positive_unate]] pass] \
	[dict get [::clash::playback::senseVerdict [dict replace $OBS afterRise fall] \
	    [dict replace $WR timing_sense negative_unate]] pass] \
	[::pbtest::fails [::clash::playback::senseVerdict [dict replace $OBS afterRise fall] $WR]]
} -result {1 1 timing_sense}

test playback-2.4 {sense: a move on a clock fall or a data change fails rising_edge} -body {
    set out {}
    foreach k {onFall highData lowData} {
	lappend out [::pbtest::fails [::clash::playback::senseVerdict [dict replace $OBS $k 1] $WR]]
    }
    set out
} -result {timing_type timing_type timing_type}

test playback-2.5 {sense: moves only on clock falls read as falling_edge} -body {
    set o [dict replace $OBS afterRise {} onFall 2]
    list [::pbtest::fails [::clash::playback::senseVerdict $o $WR]] \
	[dict get [::clash::playback::senseVerdict $o {timing_sense none timing_type falling_edge}] pass]
} -result {{timing_sense timing_type} 1}

test playback-2.6 {sense: an undecided output sample fails} -body {
    ::pbtest::fails [::clash::playback::senseVerdict [dict replace $OBS undecided 1] $WR]
} -result undecided

test playback-2.7 {senseObserve: moves sorted into the four intervals} -body {
    # levels pre hi1 hi2 lo1 per cycle, then the last pre: a rise after
    # the first clock rise, a fall on the second one's fall.
    set samples {}
    set res {}
    foreach k {0 1} lv {{0 1 1 1} {1 1 1 0}} {
	foreach ph {pre hi1 hi2 lo1} l $lv {
	    lappend samples [list $k $ph 0]
	    dict set res o_${k}_$ph [expr {$l * 0.7}]
	}
    }
    lappend samples {2 pre 0}
    dict set res o_2_pre 0.0
    set o [::clash::playback::senseObserve $res $samples 0.7]
    list [dict get $o afterRise] [dict get $o onFall] [dict get $o highData] [dict get $o lowData]
} -result {rise 1 0 0}

# --- 3: constraint verdict ----------------------------------------------

test playback-3.1 {trialPass: the pushout limit 1.10 just inside and just past} -body {
    list [::clash::playback::trialPass 1 [expr {55.0 * 1.10 - $EPS}] 55.0] \
	[::clash::playback::trialPass 1 [expr {55.0 * 1.10 + $EPS}] 55.0] \
	[::clash::playback::trialPass 0 50.0 55.0]
} -result {1 0 0}

test playback-3.2 {trialPass: the criterion is measure.tcl's stated 1.10} -body {
    list $::clash::playback::pushout [expr {1.0 + [dict get [::clash::measure::config] pushout]}]
} -result {1.10 1.1}

test playback-3.3 {constraintVerdict: plus must pass and minus fail; one case failing on each side} -body {
    set good {{1 58.0} {0 1650.0}}
    set cases [list [list a 10.0 1.5 55.0 {*}$good] [list b 2.0 1.5 55.0 {*}$good] \
	[list c -4.0 1.5 55.0 {1 70.0} {0 1650.0}] [list d 11.0 1.5 55.0 {1 58.0} {1 59.0}]]
    set v [::clash::playback::constraintVerdict $cases]
    list [dict get $v pass] [::pbtest::fails $v] \
	[dict get [::clash::playback::constraintVerdict [lrange $cases 0 1]] pass]
} -result {0 {c d} 1}

test playback-3.4 {indistinct: wrong values within twice the margin} -body {
    list [::clash::playback::indistinct 2.0 1.5 {2x 4.0 x/2 1.0 other 10.0}] \
	[::clash::playback::indistinct 10.0 1.5 {2x 20.0 x/2 5.0 other 8.0}]
} -result {{2x x/2} other}

test playback-3.5 {Arc: levels of each setup and hold trial (QN inverts)} -body {
    lmap k {{setup 1} {setup 0} {hold 1} {hold 0}} {::clash::playback::Arc {*}$k 1}
} -result {{0 0 1 0} {1 1 0 1} {1 0 1 1} {0 1 0 0}}

# --- 4: when expressions, stages ------------------------------------------

test playback-4.1 {whenTrue: and, or, not, xor} -body {
    set s {CLK 1 D 0 QN 1}
    lmap w {{(D * QN)} {(!D * QN)} {CLK} {!CLK} {D + QN} {D ^ QN}} {::clash::playback::whenTrue $w $s}
} -result {0 1 1 0 1 1}

test playback-4.2 {whenTrue: an undecided level is an error} -body {
    ::clash::playback::whenTrue {(D * QN)} {CLK 0 D 1 QN x}
} -returnCodes error -errorCode {CLASH PLAYBACK WHEN {(D * QN)} QN} -match glob -result *

test playback-4.3 {branches: the stage nets found from the netlist, as ccc's stage outputs} -body {
    set flat [::clash::netlist::findCell [::clashtest::kit netlist-R-extracted] DFFHQNx1_ASAP7_75t_R]
    set c [::clash::netlist::collapse $flat]
    set br [::clash::playback::branches $c]
    list [lsort -unique [lmap b $br {dict get $b out}]] \
	[lsort [lmap s [::clash::ccc::stages $c] {dict get $s out}]] [llength $br]
} -result {{net10 net4 net6 net7 net8 net9 qn} {net10 net4 net6 net7 net8 net9 qn} 16}

# --- 5: the checks run on the kit's Liberty (stand-in) ------------------

test playback-5.1 {sense: CLK -> QN non_unate rising_edge, played back} -body {
    set v [::pbtest::run sense]
    puts "playback-5.1: observed [dict get $v observed]"
    list [dict get $v pass] [dict get $v written]
} -result {1 {timing_sense non_unate timing_type rising_edge}}

# Misses against the kit's values (a stand-in: its constraints were not
# measured with CLASH's criterion): setup rise at 160/40 (the trial at
# 18.70 + 1.5 ps does not pass) and hold rise at both points (the trial at
# the value - 1.5 ps still passes; CLASH's own search gives -4.20 ps at
# 10/10, the kit -2.59).
test playback-5.2 {constraints at 10/10 and 160/40 ps, margin 1.5 ps} -body {
    set v [::pbtest::run constraints]
    dict for {n it} [dict get $v items] {
	puts "playback-5.2: $n: written [dict get $it written] ref [format %.2f [dict get $it ref]] ps; +margin [dict get $it plus] pass [dict get $it plusPass]; -margin [dict get $it minus] pass [dict get $it minusPass]"
    }
    puts "playback-5.2: indistinct with the margin: [dict get $v indistinct]"
    list [dict get $v runs] [::pbtest::fails $v]
} -result {8 {{hold_rising rise_constraint 10/10} {hold_rising rise_constraint 160/40} {setup_rising rise_constraint 160/40}}}

# Misses against the kit's values (a stand-in; the bounds are 1% or
# 0.002 fJ): 18 of 56 items, all with the kit above the playback: the
# hidden D power under a low clock by 1.1-2.4% at 10 ps and 3-9.7% at
# 160 ps, hidden clock power at 160 ps by 1.5-3.2%, clock-to-QN power by
# 1.1% at 10 ps / 1.44 fF and 1.1-2.1% at 160 ps / 23.04 fF.
test playback-5.3 {power: QN rise/fall_power and hidden power per when and pg pin} -body {
    set v [::pbtest::run power]
    ::pbtest::show playback-5.3 $v
    list [dict get $v runs] [dict size [dict get $v items]] [::pbtest::fails $v]
} -result {4 56 {{CLK fall_power VDD when {(!D * QN)} 160} {CLK fall_power VDD when {(D * QN)} 160} {CLK fall_power VSS when {(!D * QN)} 160} {CLK fall_power VSS when {(D * QN)} 160} {CLK rise_power VDD when {(!D * QN)} 160} {CLK rise_power VSS when {(!D * QN)} 160} {D fall_power VDD when {!CLK} 10} {D fall_power VDD when {!CLK} 160} {D fall_power VSS when {!CLK} 10} {D fall_power VSS when {!CLK} 160} {D rise_power VDD when {!CLK} 160} {D rise_power VSS when {!CLK} 10} {D rise_power VSS when {!CLK} 160} {QN fall_power VDD 160/23.04} {QN fall_power VSS 160/23.04} {QN rise_power VDD 10/1.44} {QN rise_power VDD 160/23.04} {QN rise_power VSS 10/1.44} {QN rise_power VSS 160/23.04}}}

# Every figure plays back, the leakage-removed ones too: with Gear
# integration in every deck the quiet-window crowbar current is the
# cell's (0.09 nA), no longer the trapezoidal rule's ringing (10 nA).
test playback-5.4 {figures: CLASH's Pa, Ps, Ps/Pa at two points played back} -body {
    lassign [::pbtest::figs] f v
    ::pbtest::show playback-5.4 $v
    dict for {n g} [dict get $v played] {
	foreach x $g {puts "playback-5.4: $n: crowbar at the output-side probes [format %.5f [dict get $x PsOut]] fJ, rail side [format %.5f [dict get $x Ps]] fJ"}
    }
    puts "playback-5.4: Ps items where a factor of 2 stays inside the noise: [dict get $v noise]"
    list [dict get $v runs] [::pbtest::fails $v]
} -result {2 {}}

# --- 6: planted faults judged against the runs ---------------------------

test playback-6.1 {power: each value swapped for its rise/fall or VDD/VSS partner fails} -body {
    set items [dict get [::pbtest::run power] items]
    set passed {}
    dict for {n it} $items {
	foreach {a b} {rise_power fall_power fall_power rise_power VDD VSS VSS VDD} {
	    set p [string map [list $a $b] $n]
	    if {$p eq $n || ![dict exists $items $p]} continue
	    set m [dict get $items $p measured]
	    # Both groups of a clock edge that changes the output are zero.
	    if {$m eq "none" || $m eq {0.0 0.0}} continue
	    set j [::clash::playback::judge [lindex [dict get $items $n measured] 0] $m [dict get $it class]]
	    if {[dict get $j ok]} {lappend passed "$n as $p"}
	}
    }
    set passed
} -result {}

test playback-6.2 {power: each measured value doubled or halved fails} -body {
    set passed {}
    dict for {n it} [dict get [::pbtest::run power] items] {
	set m [dict get $it measured]
	if {$m eq "none" || [lindex $m 0] == 0} continue
	foreach f {2.0 0.5} {
	    if {[dict get [::clash::playback::judge [expr {$f * [lindex $m 0]}] $m [dict get $it class]] ok]} {
		lappend passed "$n x$f"
	    }
	}
    }
    set passed
} -result {}

# At 10 ps / 1.44 fF Ps is 0.0015 fJ (rise) and 0.0021 fJ (fall); the
# playback's two occurrences of an edge in one run differ by at most
# 0.00006 fJ, so a factor of 2 up or down fails at every point.
test playback-6.3 {figures: Ps doubled and halved fails except where listed as noise} -body {
    lassign [::pbtest::figs] f v
    set passed {}
    dict for {n x} $f {
	set m [dict get $v items "$n Ps" measured]
	foreach k {2.0 0.5} {
	    if {[dict get [::clash::playback::judge [expr {$k * [dict get $x Ps]}] $m Ps] ok]} {
		lappend passed "$n Ps x$k"
	    }
	}
    }
    list $passed [dict keys [dict get $v noise]]
} -result {{} {}}

# ::pbtest::maxLines --
#	A copy of power::edgeLines' text with min turned into max: the
#	planted fault (the crowbar taken as the larger current).
proc ::pbtest::maxLines {stages pt} {
    return [string map {"max(0, min(" "max(0, max("} [::clash::power::edgeLines $stages $pt]]
}

test playback-6.4 {figures: Ps taken as the larger current (planted in a copy of the power lines) fails} -body {
    set flat [::clash::netlist::findCell [::clashtest::kit netlist-R-extracted] DFFHQNx1_ASAP7_75t_R]
    set st [::clash::ccc::stages [::clash::netlist::collapse $flat]]
    set spec [dict create cell [::clash::power::probedCell $flat $st] cellName DFFHQNx1_ASAP7_75t_R \
	ports {VSS VDD CLK D QN} clock CLK edge rising data D output QN invert 1 \
	corner [::clash::deck::corner TT] slews {10} loads {1.44} \
	powerCmd [list ::pbtest::maxLines $st]]
    set g {}
    foreach pt [::clash::measure::edgeRun $spec] {
	set r [::clash::power::results [dict get $pt meas] 0.7 {}]
	set e [expr {[dict get $pt outputRise] ? "rise" : "fall"}]
	set x [dict create edge $e slew 10 load 1.44 tau [expr {[dict get $r tau] * 1e12}]]
	foreach k {Pa Ps Pa_noleak Ps_noleak} {dict set x $k [expr {[dict get $r $k] * 1e15}]}
	foreach k {ratio ratio_noleak} {dict set x $k [dict get $r $k]}
	dict set g "$e 10/1.44" $x
    }
    set v [::clash::playback::figures $g]
    lmap n [::pbtest::fails $v] {expr {[string match *Ps $n] ? $n : [continue]}}
} -result {{fall 10/1.44 Ps} {rise 10/1.44 Ps}}

# --- 7: missing and garbled inputs ---------------------------------------

foreach check {sense constraints power} n {1 2 3} {
    test playback-7.$n.1 "$check: a missing Liberty file fails" -body {
	::clash::playback::$check [file join [::clashtest::tmpdir pb-missing] none.lib]
    } -returnCodes error -errorCode {CLASH PLAYBACK INPUT *} -match glob -result *

    test playback-7.$n.2 "$check: a garbled (truncated) Liberty file fails" -body {
	set f [file join [::clashtest::tmpdir pb-garbled-$check] bad.lib]
	set c [open $f w]
	puts $c "library (bad) \{\n  cell (DFFHQNx1_ASAP7_75t_R) \{\n    pin (QN) \{\n      timing () \{\n        related_pin : \"CLK\";\n        timing_sense : non_unate;"
	close $c
	::clash::playback::$check $f
    } -returnCodes error -errorCode {CLASH LIBERTY PARSE *} -match glob -result *

    test playback-7.$n.3 "$check: a Liberty file without the cell's groups fails" -body {
	set f [file join [::clashtest::tmpdir pb-empty-$check] empty.lib]
	set c [open $f w]
	puts $c "library (empty) {\n  cell (DFFHQNx1_ASAP7_75t_R) {\n    area : 1;\n  }\n}"
	close $c
	::clash::playback::$check $f
    } -returnCodes error -errorCode {CLASH PLAYBACK *} -match glob -result *
}

test playback-7.4.1 {figures: an empty figures dict fails} -body {
    ::clash::playback::figures {}
} -returnCodes error -errorCode {CLASH PLAYBACK INPUT figures} -match glob -result *

test playback-7.4.2 {figures: a figure without Ps fails} -body {
    ::clash::playback::figures {{rise 10/1.44} {edge rise slew 10 load 1.44 tau 341.3 Pa 1.7 ratio 0.003 Pa_noleak 1.7 Ps_noleak 0.002 ratio_noleak 0.001}}
} -returnCodes error -errorCode {CLASH PLAYBACK INPUT {rise 10/1.44} Ps} -match glob -result *

test playback-7.4.3 {figures: a garbled figure value fails} -body {
    lassign [::pbtest::figs] f v
    set x [dict get $f {rise 10/1.44}]
    ::clash::playback::figures [dict create {rise 10/1.44} [dict replace $x Pa 1.7O8]]
} -returnCodes error -errorCode {CLASH PLAYBACK VALUE 1.7O8} -match glob -result *

test playback-7.5 {constraints: a point off the written grid fails} -body {
    ::clash::playback::constraints [::pbtest::kitLib] -points {{12 10}}
} -returnCodes error -errorCode {CLASH PLAYBACK POINT *} -match glob -result *

# --- 9: pin capacitance ------------------------------------------------------

# A made-up cell node with written capacitances, and made-up states.
proc ::pbtest::capCell {cr cf c} {
    set L ::clash::liberty
    return [${L}::group cell X {} [list [${L}::group pin D [list \
	[${L}::attr rise_capacitance $cr] [${L}::attr fall_capacitance $cf] [${L}::attr capacitance $c]]]]]
}
set ::pbtest::capStates {D {0 {rise 0.56 fall 0.55} 1 {rise 0.45 fall 0.44}}}

test playback-9.1 {pinCaps rows: the greatest state is the reference, in either state order} -body {
    set a [::clash::playback::tableVerdict [::clash::playback::PinCapRows [::pbtest::capCell 0.56 0.55 0.56] $::pbtest::capStates]]
    set b [::clash::playback::tableVerdict [::clash::playback::PinCapRows [::pbtest::capCell 0.56 0.55 0.56] \
	{D {1 {rise 0.45 fall 0.44} 0 {rise 0.56 fall 0.55}}}]]
    list [dict get $a pass] [dict get $b pass]
} -result {1 1}

test playback-9.2 {pinCaps rows: the least state written (min for max), a factor of 2, rise and fall swapped: each fails} -body {
    set out {}
    foreach w {{0.45 0.44 0.45} {1.12 1.10 1.12} {0.28 0.275 0.28} {0.55 0.56 0.56}} {
	lappend out [dict get [::clash::playback::tableVerdict \
	    [::clash::playback::PinCapRows [::pbtest::capCell {*}$w] $::pbtest::capStates]] pass]
    }
    set out
} -result {0 0 0 0}

test playback-9.3 {pinCaps rows: just past 1.5% high and low on one item fails, the rest pass} -body {
    set hi [::clash::playback::tableVerdict [::clash::playback::PinCapRows [::pbtest::capCell [expr {0.56 * 1.0151}] 0.55 0.56] $::pbtest::capStates]]
    set lo [::clash::playback::tableVerdict [::clash::playback::PinCapRows [::pbtest::capCell 0.56 [expr {0.55 * 0.9849}] 0.56] $::pbtest::capStates]]
    set in [::clash::playback::tableVerdict [::clash::playback::PinCapRows [::pbtest::capCell [expr {0.56 * 1.0149}] [expr {0.55 * 0.9851}] 0.56] $::pbtest::capStates]]
    list [dict get $hi pass] [::pbtest::fails $hi] [dict get $lo pass] [::pbtest::fails $lo] [dict get $in pass]
} -result {0 {{D rise_capacitance}} 0 {{D fall_capacitance}} 1}

test playback-9.4 {pinCaps rows: a pin the written cell lacks, or a capacitance it lacks, is an error, not a pass} -body {
    set L ::clash::liberty
    set noCap [${L}::group cell X {} [list [${L}::group pin D [list [${L}::attr capacitance 0.56]]]]]
    list [catch {::clash::playback::PinCapRows [::pbtest::capCell 1 1 1] {Q {0 {rise 1 fall 1}}}}] \
	[catch {::clash::playback::tableVerdict [::clash::playback::PinCapRows $noCap $::pbtest::capStates]}]
} -result {1 1}

cleanupTests
