# playback.test --
#	Tests of ::clash::playback, the playback of a written Liberty file and
#	of the reported Pa, Ps, Ps/Pa figures in ngspice (gate i).  Groups:
#	  1  verdicts on made-up numbers: judge, tableVerdict, worst, Spread,
#	     each class just past its bound on each side, one item failing
#	  2  the sense verdict on made-up observations
#	  3  the constraint verdict on made-up trials; indistinct
#	  4  when expressions; the playback's own crowbar measurement on
#	     made-up inputs (components, max-flow, crowbar, integral, the
#	     hidden rows' matching, the "-" ratio) and the sign of ideff in
#	     one small ngspice run
#	  5  the checks run on the kit's Liberty, a stand-in for CLASH's own
#	     (which tests/gates-lib.test judges); measured errors are
#	     printed, the kit's misses listed in the expected results; the
#	     figures of CLASH's own power code played back
#	  6  planted faults judged against the runs of group 5, and two
#	     planted in test-side copies of the product's crowbar lines
#	  7  missing and garbled inputs
#	  9  pin capacitance rows on made-up numbers
#	The gate on CLASH's own library is in tests/gates-lib.test.
#	ngspice runs go through ::clash::sim (2 jobs, cache under
#	build/test/playback-sim): sense 1 deck, constraints 8, power 4, the
#	ideff sign 1, CLASH's own figures 4 edge and 2 hidden decks, their
#	playback 4 (2 shared with power), the two planted crowbar faults 2
#	each.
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
	set f [::clash::playback::clashFigures {{10 1.44} {160 23.04}} -hidden {10 160}]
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

# --- 4: when expressions; the playback's own crowbar measurement ----------

test playback-4.1 {whenTrue: and, or, not, xor} -body {
    set s {CLK 1 D 0 QN 1}
    lmap w {{(D * QN)} {(!D * QN)} {CLK} {!CLK} {D + QN} {D ^ QN}} {::clash::playback::whenTrue $w $s}
} -result {0 1 1 0 1 1}

test playback-4.2 {whenTrue: an undecided level is an error} -body {
    ::clash::playback::whenTrue {(D * QN)} {CLK 0 D 1 QN x}
} -returnCodes error -errorCode {CLASH PLAYBACK WHEN {(D * QN)} QN} -match glob -result *

# A made-up collapsed cell: devices {name d s} only (channelGroups reads
# nothing else).
proc ::pbtest::cell {devs} {
    return [dict create devices [lmap d $devs {
	lassign $d n dn sn
	dict create name $n d $dn s $sn
    }]]
}

test playback-4.3 {channelGroups: joined over channel nets, cut at the supplies and the input ports; a device with drain = source left out} -body {
    set c [::pbtest::cell {{A x vdd} {B x vss} {C x in} {D in y} {E y vss} {F z z} {G vdd vss}}]
    list [lmap g [::clash::playback::channelGroups $c {vdd vss in}] {dict get $g devices}] \
	[lmap g [::clash::playback::channelGroups $c {vdd vss}] {dict get $g devices}] \
	[lmap g [::clash::playback::channelGroups $c {vdd vss in}] {dict get $g nets}]
} -result {{{A B C} {D E} G} {{A B C D E} G} {x y {}}}

test playback-4.4 {channelGroups: a transmission-gate latch (tests/cases), the TGs kept in their stage's component; the same device sets as ccc::channelGroups on DFFHQNx1} -body {
    set c [::clash::netlist::collapse [::clash::netlist::findCell [::clashtest::case tg_latch.sp] TGLATx1_CASE]]
    set mine [lsort [lmap g [::clash::playback::channelGroups $c {vdd vss clk d}] {lsort [dict get $g devices]}]]
    set dff [::clash::netlist::collapse [::clash::netlist::findCell [::clashtest::kit netlist-R-extracted] DFFHQNx1_ASAP7_75t_R]]
    list $mine \
	[expr {[lsort [lmap g [::clash::playback::channelGroups $dff {vdd vss clk d}] {lsort [dict get $g devices]}]]
	       eq [lsort [lmap g [::clash::ccc::channelGroups $dff] {lsort [dict get $g devices]}]]}]
} -result {{{MN1 MP1} {MN2 MP2} {MN3 MN4 MN6 MN7 MP3 MP4 MP6 MP7} {MN5 MP5} {MN8 MP8}} 1}

test playback-4.5 {maxFlow: series (the least), parallel (the sum), each with its arcs in both orders} -body {
    list [::clash::playback::maxFlow {{vdd a 3.0} {a vss 2.0}} vdd vss] \
	[::clash::playback::maxFlow {{a vss 2.0} {vdd a 3.0}} vdd vss] \
	[::clash::playback::maxFlow {{vdd a 2.0} {a vss 3.0}} vdd vss] \
	[::clash::playback::maxFlow {{vdd a 3.0} {vdd a 1.0} {a vss 5.0}} vdd vss] \
	[::clash::playback::maxFlow {{a vss 5.0} {vdd a 1.0} {vdd a 3.0}} vdd vss]
} -result {2.0 2.0 2.0 4.0 4.0}

test playback-4.6 {maxFlow: a device shared by two paths counts once (a sum over paths would give 2); the bridge with its middle device either way} -body {
    list [::clash::playback::maxFlow {{vdd a 1.0} {a vss 1.0} {a b 1.0} {b vss 1.0}} vdd vss] \
	[::clash::playback::maxFlow {{vdd a 1.0} {vdd b 1.0} {a b 1.0} {a vss 1.0} {b vss 1.0}} vdd vss] \
	[::clash::playback::maxFlow {{vdd a 2.0} {vdd b 0.5} {a b 1.0} {a vss 0.5} {b vss 2.0}} vdd vss] \
	[::clash::playback::maxFlow {{vdd a 2.0} {vdd b 0.5} {b a 1.0} {a vss 0.5} {b vss 2.0}} vdd vss]
} -result {1.0 2.0 2.0 1.0}

test playback-4.7 {maxFlow: a device conducting backwards gives no capacity the other way; nothing from VDD is 0} -body {
    list [::clash::playback::maxFlow {{a vdd 3.0} {a vss 2.0}} vdd vss] \
	[::clash::playback::maxFlow {{vdd a 1.0} {vss a 5.0} {a vss 2.0}} vdd vss] \
	[::clash::playback::maxFlow {{vdd a 1.0} {vss a 5.0}} vdd vss] \
	[::clash::playback::maxFlow {} vdd vss]
} -result {0.0 1.0 0.0 0.0}

test playback-4.8 {maxFlow: a negative or garbled capacity is an error} -body {
    list [catch {::clash::playback::maxFlow {{vdd a -1.0} {a vss 1.0}} vdd vss} m1 o1] [dict get $o1 -errorcode] \
	[catch {::clash::playback::maxFlow {{vdd a 1.O} {a vss 1.0}} vdd vss} m2 o2] [dict get $o2 -errorcode]
} -result {1 {CLASH PLAYBACK FLOW {vdd a -1.0}} 1 {CLASH PLAYBACK FLOW {vdd a 1.O}}}

# A made-up plan and raw data: an inverter (pull-down drain on VSS, as
# M0 of DFFHQNx1) and a two-device stack on a second output.
set ::pbtest::plan {groups {{{i(pd) vss out} {i(pu) vdd out}} {{i(s1) vdd m} {i(s2) m vss}}} vectors {i(pd) i(pu) i(s1) i(s2)}}

test playback-4.9 {crowbar: ideff's sign gives each device's direction (> 0 drain to source); a device conducting backwards adds no flow; components add} -body {
    set raw [dict create time {0 1 2 3} \
	i(pu) {2e-6 2e-6 -1e-6 2e-6} i(pd) {-1e-6 1e-6 -3e-6 -5e-6} \
	i(s1) {1e-6 1e-6 1e-6 4e-6} i(s2) {2e-6 2e-6 2e-6 3e-6}]
    lmap x [::clash::playback::crowbar $::pbtest::plan $raw] {format %.3g $x}
} -result {2e-06 1e-06 1e-06 5e-06}

test playback-4.10 {crowbar: a vector missing from the raw data is an error} -body {
    ::clash::playback::crowbar $::pbtest::plan {time {0 1} i(pu) {1 1} i(pd) {1 1} i(s1) {1 1}}
} -returnCodes error -errorCode {CLASH PLAYBACK RAW i(s2)} -match glob -result *

# Points that all differ: times 0, 1, 3, 6 and values 2, 5, 1, 4.
set ::pbtest::T {0.0 1.0 3.0 6.0}
set ::pbtest::V {2.0 5.0 1.0 4.0}

test playback-4.11 {integrate: the trapezoid rule on the points, whole span and grid ends} -body {
    list [::clash::playback::integrate $::pbtest::T $::pbtest::V 0.0 6.0] \
	[::clash::playback::integrate $::pbtest::T $::pbtest::V 1.0 3.0]
} -result {17.0 6.0}

test playback-4.12 {integrate: window ends between points interpolated linearly, in the first and the last interval} -body {
    # 0.5 .. 1: value 3.5 at 0.5, trapezoid 0.5 * (3.5 + 5) / 2 = 2.125;
    # 1 .. 3: 6; 3 .. 5: value 3 at 5, 2 * (1 + 3) / 2 = 4.  4 .. 5.5,
    # both ends in the last interval: values 2 and 3.5, 1.5 * 5.5 / 2.
    list [::clash::playback::integrate $::pbtest::T $::pbtest::V 0.5 5.0] \
	[::clash::playback::integrate $::pbtest::T $::pbtest::V 4.0 5.5]
} -result {12.125 4.125}

test playback-4.13 {integrate: a window outside the points, an empty window, unequal lists or falling times are errors} -body {
    set out {}
    foreach a [list [list $::pbtest::T $::pbtest::V -0.1 2.0] [list $::pbtest::T $::pbtest::V 1.0 6.1] \
	    [list $::pbtest::T $::pbtest::V 2.0 2.0] [list $::pbtest::T {1.0 2.0} 0.0 1.0] \
	    [list {0.0 2.0 1.0 3.0} $::pbtest::V 0.0 1.0]] {
	lappend out [catch {::clash::playback::integrate {*}$a} m o] [lrange [dict get $o -errorcode] 0 2]
    }
    set out
} -result {1 {CLASH PLAYBACK INTEGRAL} 1 {CLASH PLAYBACK INTEGRAL} 1 {CLASH PLAYBACK INTEGRAL} 1 {CLASH PLAYBACK INTEGRAL} 1 {CLASH PLAYBACK INTEGRAL}}

# ::pbtest::signMap --
#	The placeholders of tests/cases/ideff_sign.sp: the corner's model.
proc ::pbtest::signMap {} {
    set c [::clash::deck::corner TT]
    return [dict create MODEL [dict get $c model] TEMP [dict get $c temp]]
}

test playback-4.14 {ideff: positive into the drain, its sign flips with the current (n and p); ids keeps the device type's sign (ngspice run)} -body {
    set deck [::clash::deck::fill [::clashtest::case ideff_sign.sp] [::pbtest::signMap]]
    ::clash::sim::run $deck -label pb-sign
    set raw [::clash::sim::readRaw [::clash::sim::rawFile $deck]]
    lmap d {nfwd nrev npfwd nprev} {
	list $d [expr {[lindex [dict get $raw "i(@$d\[ideff\])"] end] > 0 ? "+" : "-"}] \
	    [expr {[lindex [dict get $raw "i(@$d\[ids\])"] end] > 0 ? "+" : "-"}]
    }
} -result {{nfwd + +} {nrev - +} {npfwd + -} {nprev - -}}

# Made-up played events for the hidden matching (Occurs) and the ratio rule
# (FigureItem).
set ::pbtest::ev {pin CLK edge fall state {CLK 1 D 0 QN 1} outBefore 1 outAfter 1 moved 0}

test playback-4.15 {Occurs: a hidden row matches its pin, edge and when over the levels before the edge; an edge that moved the output never does} -body {
    set f {arc hidden pin CLK when {(!D * QN)} edge fall}
    list [::clash::playback::Occurs $f $::pbtest::ev] \
	[::clash::playback::Occurs [dict replace $f when {(D * QN)}] $::pbtest::ev] \
	[::clash::playback::Occurs [dict replace $f edge rise] $::pbtest::ev] \
	[::clash::playback::Occurs [dict replace $f pin D] $::pbtest::ev] \
	[::clash::playback::Occurs $f [dict replace $::pbtest::ev moved 1 outAfter 0]] \
	[::clash::playback::Occurs {arc clock_to_output edge fall} [dict replace $::pbtest::ev moved 1 outAfter 0]] \
	[::clash::playback::Occurs {arc clock_to_output edge rise} [dict replace $::pbtest::ev moved 1 outAfter 0]]
} -result {1 0 0 0 0 1 0}

test playback-4.16 {FigureItem: a ratio "-" passes only against "-" in every occurrence; a number against "-", or "-" against a number, fails} -body {
    lmap c {{- {- -}} {- {- 0.01}} {0.01 {- -}} {0.01 {0.0101 0.0099}} {- none}} {
	dict get [::clash::playback::FigureItem {*}$c ratio] ok
    }
} -result {1 0 0 1 0}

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
# hidden D power under a low clock by 1.0-3.1% at 10 ps and 2.6-7.7% at
# 160 ps, hidden clock power at 160 ps by 1.4-2.8%, clock-to-QN power by
# 1.1% at 10 ps / 1.44 fF (rise, VDD) and 1.1-2.1% at 160 ps / 23.04 fF.
test playback-5.3 {power: QN rise/fall_power and hidden power per when and pg pin} -body {
    set v [::pbtest::run power]
    ::pbtest::show playback-5.3 $v
    list [dict get $v runs] [dict size [dict get $v items]] [::pbtest::fails $v]
} -result {4 56 {{CLK fall_power VDD when {(!D * QN)} 160} {CLK fall_power VDD when {(D * QN)} 160} {CLK fall_power VSS when {(!D * QN)} 160} {CLK fall_power VSS when {(D * QN)} 160} {CLK rise_power VDD when {(!D * QN)} 160} {CLK rise_power VSS when {(!D * QN)} 160} {D fall_power VDD when {!CLK} 10} {D fall_power VDD when {!CLK} 160} {D fall_power VSS when {!CLK} 10} {D fall_power VSS when {!CLK} 160} {D rise_power VDD when {!CLK} 160} {D rise_power VSS when {!CLK} 10} {D rise_power VSS when {!CLK} 160} {QN fall_power VDD 160/23.04} {QN fall_power VSS 160/23.04} {QN rise_power VDD 10/1.44} {QN rise_power VDD 160/23.04} {QN rise_power VSS 160/23.04}}}

# CLASH's figures (product code: clashFigures) at two clock -> output
# points and every hidden edge at 10 and 160 ps, played back with the
# playback's own decks, crowbar and windows.  Every figure plays back;
# the items where a factor of 2 would still pass (noise) are the hidden
# edges at 10 ps (Ps 0.00003 to 0.00012 fJ, the Ps floor 0.00003 fJ, and
# their ratios) and the D edges under a high clock, whose occurrences
# with QN low and QN high (the when CLK does not tell them apart) spread
# over Pa -0.082 to -0.048 fJ on the rise and hold Ps near 0.00005 fJ.
test playback-5.4 {figures: CLASH's Pa, Ps, Ps/Pa of CLK -> QN and of the hidden edges played back} -body {
    lassign [::pbtest::figs] f v
    ::pbtest::show playback-5.4 $v
    puts "playback-5.4: items where a factor of 2 would pass: [dict keys [dict get $v noise]]"
    list [dict get $v runs] [dict size $f] [::pbtest::fails $v] [lsort [dict keys [dict get $v noise]]]
} -result {4 24 {} {{hidden CLK (!D * !QN) fall 10/0 Ps_noleak} {hidden CLK (!D * !QN) fall 10/0 ratio} {hidden CLK (!D * !QN) fall 10/0 ratio_noleak} {hidden CLK (!D * QN) fall 10/0 Ps_noleak} {hidden CLK (!D * QN) fall 10/0 ratio} {hidden CLK (!D * QN) fall 10/0 ratio_noleak} {hidden CLK (!D * QN) rise 10/0 Ps} {hidden CLK (!D * QN) rise 10/0 Ps_noleak} {hidden CLK (!D * QN) rise 10/0 ratio} {hidden CLK (!D * QN) rise 10/0 ratio_noleak} {hidden CLK (D * !QN) fall 10/0 Ps_noleak} {hidden CLK (D * !QN) fall 10/0 ratio} {hidden CLK (D * !QN) fall 10/0 ratio_noleak} {hidden CLK (D * !QN) rise 10/0 Ps} {hidden CLK (D * !QN) rise 10/0 Ps_noleak} {hidden CLK (D * !QN) rise 10/0 ratio} {hidden CLK (D * !QN) rise 10/0 ratio_noleak} {hidden CLK (D * QN) fall 10/0 ratio} {hidden CLK (D * QN) fall 10/0 ratio_noleak} {hidden D !CLK fall 10/0 Ps} {hidden D !CLK fall 10/0 Ps_noleak} {hidden D !CLK fall 10/0 ratio} {hidden D !CLK fall 10/0 ratio_noleak} {hidden D !CLK rise 10/0 Ps} {hidden D !CLK rise 10/0 Ps_noleak} {hidden D !CLK rise 10/0 ratio} {hidden D !CLK rise 10/0 ratio_noleak} {hidden D CLK fall 10/0 Ps} {hidden D CLK fall 10/0 Ps_noleak} {hidden D CLK fall 10/0 ratio} {hidden D CLK fall 10/0 ratio_noleak} {hidden D CLK fall 160/0 Ps_noleak} {hidden D CLK fall 160/0 ratio} {hidden D CLK fall 160/0 ratio_noleak} {hidden D CLK rise 10/0 Pa} {hidden D CLK rise 10/0 Pa_noleak} {hidden D CLK rise 10/0 Ps} {hidden D CLK rise 10/0 Ps_noleak} {hidden D CLK rise 160/0 Pa} {hidden D CLK rise 160/0 Pa_noleak} {hidden D CLK rise 160/0 Ps} {hidden D CLK rise 160/0 Ps_noleak}}}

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

# A factor of 2 in Ps (with the leakage term and without) must fail
# wherever the figure is past twice the Ps floor (tol Ps abs) from zero
# and its occurrences' range; where it passes, the item is in noise.
test playback-6.3 {figures: Ps doubled and halved fails wherever the figure is clear of the floor; the rest are in noise} -body {
    lassign [::pbtest::figs] f v
    set floor [dict get [::clash::playback::tol Ps] abs]
    set passed {}
    set clear {}
    dict for {n x} $f {
	foreach k {Ps Ps_noleak} {
	    set m [dict get $v items "$n $k" measured]
	    foreach s {2.0 0.5} {
		if {[dict get [::clash::playback::judge [expr {$s * [dict get $x $k]}] $m Ps] ok]} {
		    lappend passed "$n $k"
		}
	    }
	    if {abs([dict get $x $k]) > 4 * $floor} {lappend clear "$n $k"}
	}
    }
    set passed [lsort -unique $passed]
    set noise [lmap k [dict keys [dict get $v noise]] {expr {[string match "* Ps*" $k] ? $k : [continue]}}]
    list [expr {$passed eq [lsort $noise]}] [lmap k $passed {expr {$k in $clear ? $k : [continue]}}] \
	[expr {[llength $clear] > 0}]
} -result {1 {} 1}

# ::pbtest::edgeFigs --
#	Figures of CLASH's clock -> output edges at one point computed by a
#	power command (a planted fault: a copy of power::edgeLines' text
#	changed by the test), the same way clashFigures computes them.
proc ::pbtest::edgeFigs {cmd sl ld} {
    set flat [::clash::netlist::findCell [::clashtest::kit netlist-R-extracted] DFFHQNx1_ASAP7_75t_R]
    set plan [::clash::power::plan $flat]
    set spec [dict create cell [::clash::netlist::writeNgspice $flat] cellName DFFHQNx1_ASAP7_75t_R \
	ports [dict get $flat ports] clock CLK edge rising data D output QN invert 1 \
	corner [::clash::deck::corner TT] slews [list $sl] loads [list $ld] \
	powerCmd [list $cmd $plan]]
    set g {}
    foreach pt [::clash::measure::edgeRun $spec] {
	set r [::clash::power::results [dict get $pt meas] 0.7 {}]
	set e [expr {[dict get $pt outputRise] ? "rise" : "fall"}]
	set x [dict create arc clock_to_output edge $e slew $sl load $ld tau [expr {[dict get $r tau] * 1e12}]]
	foreach k {Pa Ps Pa_noleak Ps_noleak} {dict set x $k [expr {[dict get $r $k] * 1e15}]}
	foreach k {ratio ratio_noleak} {dict set x $k [::clash::playback::Dash [dict get $r $k]]}
	dict set g "$e $sl/$ld" $x
    }
    return $g
}

# ::pbtest::maxLines --
#	Planted fault, a test-side copy of power::edgeLines' output: each
#	component's least VDD-VSS cut reduction turned into the greatest, so
#	the crowbar is the largest cut's current.  A copy in which nothing
#	was changed is an error.
proc ::pbtest::maxLines {plan pt} {
    set r [::clash::power::edgeLines $plan $pt]
    set map {}
    foreach c [dict get $plan comps] {
	set id [dict get $c id]
	lappend map "(cbf_$id + cbcut - abs(cbf_$id - cbcut)) / 2" "(cbf_$id + cbcut + abs(cbf_$id - cbcut)) / 2"
    }
    set ctl [string map $map [dict get $r control]]
    if {$ctl eq [dict get $r control]} {error "no least-cut reduction in the power lines"}
    dict set r control $ctl
    return $r
}

# ::pbtest::magLines --
#	Planted fault, a test-side copy of power::edgeLines' output: each
#	device's current taken as |ids| from drain to source, the sign of
#	V(d) - V(s) dropped.  A copy in which nothing was changed is an
#	error.
proc ::pbtest::magLines {plan pt} {
    set r [::clash::power::edgeLines $plan $pt]
    if {![regsub -all -line {^(let cbi_\w+ = abs\([^)]*\)) \* .*$} [dict get $r control] {\1} ctl]} {
	error "no signed channel current in the power lines"
    }
    dict set r control $ctl
    return $r
}

# The greatest cut's current: about 3.25 fJ at 10 ps / 1.44 fF against
# 0.0188 (rise) and 0.0037 fJ (fall) played back.
test playback-6.4 {figures: Ps taken as the greatest cut's current (planted in a copy of the power lines) fails, with and without the leakage term} -body {
    set v [::clash::playback::figures [::pbtest::edgeFigs ::pbtest::maxLines 10 1.44]]
    lmap n [::pbtest::fails $v] {expr {[string match {* Ps*} $n] ? $n : [continue]}}
} -result {{fall 10/1.44 Ps} {fall 10/1.44 Ps_noleak} {rise 10/1.44 Ps} {rise 10/1.44 Ps_noleak}}

# Devices of DFFHQNx1 conduct from source to drain on both QN edges
# (playback raw at 10 ps / 1.44 fF, charge over the playback window: M0,
# the clock inverter's pull-down with its drain on VSS, 0.93 fC on the
# QN rise and 1.04 fC on the fall; M23, the QN pull-up, 1.29 fC on the
# rise; M13, M18, M19, M22 0.3 to 0.87 fC).  Taken as |ids| drain to
# source, the crowbar reads 0.0217 fJ on the QN rise (0.0188 played back)
# and 0.00001 fJ on the fall (0.0037).
test playback-6.5 {figures: the channel current taken as |ids| (the sign of V(d) - V(s) dropped, planted in a copy of the power lines) fails} -body {
    set v [::clash::playback::figures [::pbtest::edgeFigs ::pbtest::magLines 10 1.44]]
    lmap n [::pbtest::fails $v] {expr {[string match {* Ps*} $n] ? $n : [continue]}}
} -result {{fall 10/1.44 Ps} {fall 10/1.44 Ps_noleak} {rise 10/1.44 Ps} {rise 10/1.44 Ps_noleak}}

# ::pbtest::backwards --
#	The devices whose channel carries more than q fC from source to drain
#	(ideff < 0) over the playback window of each measured QN edge of the
#	10 ps / 1.44 fF output-power deck: dict rise|fall -> {device fC ..}.
proc ::pbtest::backwards {q} {
    set o [dict merge $::clash::playback::cellOpts {c0 0 d0 1}]
    set cell [::clash::playback::Cell $o]
    lassign [::clash::playback::powerDeck $o $cell 10 1.44] deck events
    set evs [::clash::playback::Measured $o [::clash::sim::run $deck -label pb-power] $events 0.7]
    set raw [::clash::sim::readRaw [::clash::sim::rawFile $deck]]
    set t [dict get $raw time]
    set out {}
    foreach ev [lrange $evs 0 1] {
	set e [expr {[dict get $ev outAfter] ? "rise" : "fall"}]
	dict set out $e {}
	foreach c [dict get $cell currents] {
	    lassign $c n vec
	    set neg [lmap x [dict get $raw "i($vec)"] {expr {$x < 0 ? -$x : 0.0}}]
	    set back [expr {1e15 * [::clash::playback::integrate $t $neg \
		[expr {[dict get $ev q s t] * 1e-12}] [expr {[dict get $ev q e t] * 1e-12}]]}]
	    if {$back > $q} {dict lappend out $e $n [format %.2f $back]}
	}
    }
    return $out
}

test playback-6.6 {where DFFHQNx1 conducts backwards: devices carrying over 0.3 fC from source to drain on the QN edges at 10 ps / 1.44 fF (the playback's raw file)} -body {
    ::pbtest::backwards 0.3
} -result {rise {M0 0.93 M13 0.87 M22 0.31 M23 1.29} fall {M0 1.04 M13 0.75 M18 0.75 M19 0.76}}

test playback-6.7 {figures: one figure just past its bound on either side fails while the rest pass} -body {
    lassign [::pbtest::figs] f v
    set rows [dict filter $f script {k x} {expr {[dict get $x arc] eq "clock_to_output" && [dict get $x slew] == 10}}]
    lassign [dict get $v items {rise 10/1.44 Ps} measured] lo hi
    set out {}
    foreach w [list [expr {$hi * 1.05 * 1.001}] [expr {$lo * 0.95 * 0.999}] [expr {$hi * 1.05 * 0.999}]] {
	set g [::clash::playback::figures [dict set rows {rise 10/1.44} Ps $w]]
	lappend out [dict get $g pass] [::pbtest::fails $g]
    }
    set out
} -result {0 {{rise 10/1.44 Ps}} 0 {{rise 10/1.44 Ps}} 1 {}}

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
    ::clash::playback::figures {{rise 10/1.44} {edge rise slew 10 load 1.44 tau 341.3 Pa 1.7O8 Ps 0.0188 ratio 0.011 Pa_noleak 1.7 Ps_noleak 0.0187 ratio_noleak 0.011}}
} -returnCodes error -errorCode {CLASH PLAYBACK VALUE 1.7O8} -match glob -result *

test playback-7.4.4 {figures: a hidden row without its when, or an unknown arc, fails} -body {
    set x {arc hidden pin CLK edge rise slew 10 load 0 tau 412.5 Pa 0.49 Ps 0.00003 ratio 0.00005 Pa_noleak 0.49 Ps_noleak -0.00001 ratio_noleak -0.00003}
    list [catch {::clash::playback::figures [dict create h $x]} m1 o1] [dict get $o1 -errorcode] \
	[catch {::clash::playback::figures [dict create h [dict replace $x when CLK arc nokind]]} m2 o2] [dict get $o2 -errorcode]
} -result {1 {CLASH PLAYBACK INPUT h when} 1 {CLASH PLAYBACK INPUT h arc}}

test playback-7.5 {constraints: a point off the written grid fails} -body {
    ::clash::playback::constraints [::pbtest::kitLib] -points {{12 10}}
} -returnCodes error -errorCode {CLASH PLAYBACK POINT *} -match glob -result *

# ::pbtest::report --
#	A copy of tests/cases/power_report.tsv under build/test with line n
#	(1 the header) replaced by text (none: unchanged).
proc ::pbtest::report {name {n 0} {text {}}} {
    set f [open [::clashtest::case power_report.tsv]]
    set lines [split [string trimright [read $f] \n] \n]
    close $f
    if {$n} {lset lines [expr {$n - 1}] $text}
    set p [file join [::clashtest::tmpdir pb-report-$name] power.tsv]
    set f [open $p w]
    puts $f [join $lines \n]
    close $f
    return $p
}

test playback-7.6.1 {readFigures: clock -> output rows by default, hidden rows on request, a ratio of "-" read as "-"} -body {
    set p [::pbtest::report plain]
    set h [::clash::playback::readFigures $p hidden]
    list [dict keys [::clash::playback::readFigures $p]] [dict keys $h] \
	[dict get $h {hidden D CLK rise 10/0} ratio] [dict get $h {hidden D CLK rise 10/0} when] \
	[dict size [::clash::playback::readFigures $p {clock_to_output hidden}]]
} -result {{{rise 10/1.44} {rise 10/5.76}} {{hidden D CLK rise 10/0} {hidden CLK (D * !QN) rise 10/0}} - CLK 4}

test playback-7.6.2 {readFigures: a missing report, a changed header, a short row, a garbled number, a ratio that is neither number nor "-", an unknown arc, a row given twice: each fails} -body {
    set out [list [catch {::clash::playback::readFigures [file join [::clashtest::tmpdir pb-report-none] none.tsv]}]]
    set f [open [::clashtest::case power_report.tsv]]
    set good [split [lindex [split [string trimright [read $f] \n] \n] 1] \t]
    close $f
    foreach {name n text} [list \
	    header 1 "arc\tedge\tslew_ps\tload_fF\ttau_ps\tPa_fJ\tPs_fJ" \
	    short 2 [join [lrange $good 0 end-1] \t] \
	    number 2 [join [lreplace $good 6 6 0.0188x] \t] \
	    ratio 2 [join [lreplace $good 7 7 none] \t] \
	    arc 2 [join [lreplace $good 0 0 setup_rising] \t] \
	    twice 3 [join $good \t]] {
	lappend out $name [catch {::clash::playback::readFigures [::pbtest::report $name $n $text]} m o] \
	    [lrange [dict get $o -errorcode] 0 2]
    }
    set out
} -result {1 header 1 {CLASH PLAYBACK INPUT} short 1 {CLASH PLAYBACK INPUT} number 1 {CLASH PLAYBACK INPUT} ratio 1 {CLASH PLAYBACK INPUT} arc 1 {CLASH PLAYBACK INPUT} twice 1 {CLASH PLAYBACK INPUT}}

test playback-7.6.3 {readFigures: an unknown arc word asked for fails} -body {
    ::clash::playback::readFigures [::pbtest::report plain] {hidden setup}
} -returnCodes error -errorCode {CLASH PLAYBACK INPUT arcs setup} -match glob -result *

test playback-7.7 {figures: a sequence deck with no raw file in the cache (not run) fails} -body {
    set o [dict merge $::clash::playback::cellOpts {c0 0 d0 1}]
    set cell [::clash::playback::Cell $o]
    lassign [::clash::playback::powerDeck $o $cell 12.5 1.44] deck events
    ::clash::playback::CrowbarCharges [::clash::playback::crowbarPlan $o $cell] $deck {}
} -returnCodes error -errorCode {CLASH SIM RAW MISSING *} -match glob -result *

test playback-7.8 {figures: a garbled raw file fails (a copy of the sign run's raw with its header changed)} -body {
    set deck [::clash::deck::fill [::clashtest::case ideff_sign.sp] [::pbtest::signMap]]
    ::clash::sim::run $deck -label pb-sign
    set src [::clash::sim::rawFile $deck]
    set f [open $src rb]; set t [read $f]; close $f
    set p [file join [::clashtest::tmpdir pb-raw-garbled] clash.raw]
    set f [open $p wb]; puts -nonewline $f [string map {"No. Points:" "No. Pts:"} $t]; close $f
    ::clash::sim::readRaw $p
} -returnCodes error -errorCode {CLASH SIM RAW GARBLED *} -match glob -result *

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
