# arcs.test --
#	::clash::arcs::discover, the arcs of a flop or latch from its
#	discovered function: on the kit's DFFHQNx1, DHLx1 and DLLx1 (R,
#	extracted netlist, read where it lies; no ngspice run) against the
#	arcs of the kit's Liberty (::clash::arcs::fromLiberty, the kit's file
#	read where it lies), and the latch rules (the D -> Q sense, the
#	clock's and the data pin's hidden-power groups, the min_pulse_width
#	levels) on the kit's cells and on the latches of tests/cases.
source [file join [file dirname [info script]] helpers.tcl]

namespace eval ::arcstest {
    variable kit {}
    variable cells {DFFHQNx1_ASAP7_75t_R DHLx1_ASAP7_75t_R DLLx1_ASAP7_75t_R}
}

# ::arcstest::kitArcs --
#	The arcs of a cell in the kit's R TT Liberty (read once).
proc ::arcstest::kitArcs {cell} {
    variable kit
    if {$kit eq ""} {
	set kit [::clash::liberty::read [::clashtest::kit seqlib-R-TT]]
    }
    return [::clash::arcs::fromLiberty [::clash::liberty::cell $kit $cell]]
}

# ::arcstest::func --
#	The discovered function of a kit cell (R, extracted netlist) or of
#	a tests/cases file (its last subckt).
proc ::arcstest::func {what} {
    if {[string match *.sp $what]} {
	set lib [::clash::netlist::read [::clashtest::case $what]]
	set cell [::clash::netlist::collapse \
	    [::clash::netlist::flatten $lib [lindex [dict keys $lib] end]]]
    } else {
	set cell [dict get [::clash::char::load $what R extracted] cell]
    }
    return [::clash::func::discover $cell]
}

# ::arcstest::pick --
#	The arcs of a list whose measure is one of measures, each as the
#	values of fields.
proc ::arcstest::pick {arcs measures fields} {
    set out {}
    foreach a $arcs {
	if {[dict get $a measure] ni $measures} continue
	lappend out [lmap f $fields {dict get $a $f}]
    }
    return $out
}

# ::arcstest::rules --
#	The rules a latch's or flop's arcs follow, in short: the output's
#	clock arc {pin type sense}, data -> output arcs {related sense},
#	constraints {type}, min_pulse_width {when levels}, hidden clock
#	groups {when rise fall} and hidden data groups {when rise fall}.
proc ::arcstest::rules {arcs} {
    set clkArc {}
    set dataArcs {}
    foreach a [pick $arcs edge {pin related_pin timing_type timing_sense}] {
	lassign $a pin rel type sense
	if {$type eq "combinational"} {
	    lappend dataArcs [list $rel $sense]
	} else {
	    lappend clkArc [list $pin $rel $type $sense]
	}
    }
    return [list $clkArc $dataArcs [pick $arcs constraint timing_type] \
	[pick $arcs pulse {when levels}] [pick $arcs hidden_clock {when rise fall}] \
	[pick $arcs hidden_data {when rise fall}]]
}

# --- the kit's cells against the kit's Liberty -----------------------------

test arcs-1.1 {discover: DFFHQNx1, DHLx1 and DLLx1 give exactly the kit's arc set (min_pulse_width included)} -body {
    lmap c $::arcstest::cells {
	set cmp [::clash::arcs::compare [::clash::arcs::discover [::arcstest::func $c]] [::arcstest::kitArcs $c]]
	list [llength [dict get $cmp common]] [dict get $cmp onlyA] [dict get $cmp onlyB]
    }
} -result {{12 {} {}} {11 {} {}} {11 {} {}}}

test arcs-1.2 {compare: one kit arc left out and one sense turned are each told on their side alone} -body {
    set c DHLx1_ASAP7_75t_R
    set found [::clash::arcs::discover [::arcstest::func $c]]
    set kit [::arcstest::kitArcs $c]
    set i [lsearch -exact [lmap a $kit {::clash::arcs::key $a}] {timing CLK CLK min_pulse_width {} D}]
    set lost [lreplace $kit $i $i]
    set j [lsearch -exact [lmap a $found {::clash::arcs::key $a}] {timing Q D combinational positive_unate {}}]
    set turned [lreplace $found $j $j [dict replace [lindex $found $j] timing_sense negative_unate]]
    set a [::clash::arcs::compare $found $lost]
    set b [::clash::arcs::compare $turned $kit]
    list [dict get $a onlyA] [dict get $a onlyB] [dict get $b onlyA] [dict get $b onlyB]
} -result {{{timing CLK CLK min_pulse_width {} D}} {} {{timing Q D combinational negative_unate {}}} {{timing Q D combinational positive_unate {}}}}

test arcs-1.3 {rules, kit cells: the clock arc, the latch's D -> Q sense, constraints at the flop's active and the latch's closing edge} -body {
    lmap c $::arcstest::cells {lrange [::arcstest::rules [::clash::arcs::discover [::arcstest::func $c]]] 0 2}
} -result {{{{QN CLK rising_edge non_unate}} {} {setup_rising hold_rising}} {{{Q CLK rising_edge non_unate}} {{D positive_unate}} {setup_falling hold_falling}} {{{Q CLK falling_edge non_unate}} {{D positive_unate}} {setup_rising hold_rising}}}

test arcs-1.4 {rules, kit cells: min_pulse_width per D level, the flop's high and low pulse, a latch's active-level pulse alone} -body {
    lmap c $::arcstest::cells {lindex [::arcstest::rules [::clash::arcs::discover [::arcstest::func $c]]] 3}
} -result {{{!D {1 0}} {D {1 0}}} {{!D 1} {D 1}} {{!D 0} {D 0}}}

test arcs-1.5 {rules, kit cells: a latch's hidden clock groups are (!D * !Q) and (D * Q) only, both edges; the flop's four} -body {
    lmap c $::arcstest::cells {lindex [::arcstest::rules [::clash::arcs::discover [::arcstest::func $c]]] 4}
} -result {{{{(!D * QN)} 1 1} {{(!D * !QN)} 0 1} {{(D * QN)} 0 1} {{(D * !QN)} 1 1}} {{{(!D * !Q)} 1 1} {{(D * Q)} 1 1}} {{{(!D * !Q)} 1 1} {{(D * Q)} 1 1}}}

test arcs-1.6 {rules, kit cells: the data pin's hidden group, a latch's only with the enable inactive (!CLK for DHLx1, CLK for DLLx1)} -body {
    lmap c $::arcstest::cells {lindex [::arcstest::rules [::clash::arcs::discover [::arcstest::func $c]]] 5}
} -result {{{CLK 1 1} {!CLK 1 1}} {{!CLK 1 1}} {{CLK 1 1}}}

# --- the latch rules on function dicts written into the test --------------

namespace eval ::arcstest {
    variable high {kind latch clock CLK enable_level high next_state D state {IQ IQN} inputs D outputs {Q {function IQ}} clear {} preset {}}
}

test arcs-2.1 {Sense: next_state !D is negative_unate, D xor E non_unate on both pins, an output that follows IQN turns the sense} -body {
    set inv [dict replace $::arcstest::high next_state !D]
    set xor [dict replace $::arcstest::high next_state {(D & !E) | (!D & E)} inputs {D E}]
    set qn [dict replace $::arcstest::high outputs {QN {function IQN}}]
    list [lindex [::arcstest::rules [::clash::arcs::discover $inv]] 1] \
	[lindex [::arcstest::rules [::clash::arcs::discover $xor]] 1] \
	[lindex [::arcstest::rules [::clash::arcs::discover $qn]] 1]
} -result {{{D negative_unate}} {{D non_unate} {E non_unate}} {{D negative_unate}}}

test arcs-2.2 {Sense: a data pin next_state does not read has no D -> Q arc} -body {
    set f [dict replace $::arcstest::high next_state D inputs {D E}]
    lindex [::arcstest::rules [::clash::arcs::discover $f]] 1
} -result {{D positive_unate}}

# --- the latches of tests/cases ------------------------------------------

test arcs-3.1 {rules, tests/cases latches: TG and C2MOS (enable high) as DHLx1, neg_latch (CLKN, enable low) as DLLx1} -body {
    lmap c {tg_latch.sp c2mos_latch.sp neg_latch.sp} {::arcstest::rules [::clash::arcs::discover [::arcstest::func $c]]}
} -result [list \
    {{{Q CLK rising_edge non_unate}} {{D positive_unate}} {setup_falling hold_falling} {{!D 1} {D 1}} {{{(!D * !Q)} 1 1} {{(D * Q)} 1 1}} {{!CLK 1 1}}} \
    {{{Q CLK rising_edge non_unate}} {{D positive_unate}} {setup_falling hold_falling} {{!D 1} {D 1}} {{{(!D * !Q)} 1 1} {{(D * Q)} 1 1}} {{!CLK 1 1}}} \
    {{{Q CLKN falling_edge non_unate}} {{D positive_unate}} {setup_rising hold_rising} {{!D 0} {D 0}} {{{(!D * !Q)} 1 1} {{(D * Q)} 1 1}} {{CLKN 1 1}}}]

test arcs-3.2 {tests/cases latches: the arc set is the kit latch's of the same enable level, pin names mapped} -body {
    set hl [lsort [lmap k [lmap a [::arcstest::kitArcs DHLx1_ASAP7_75t_R] {::clash::arcs::key $a}] {set k}]]
    set ll [lsort -unique [lmap a [::arcstest::kitArcs DLLx1_ASAP7_75t_R] {
	string map {CLK CLKN} [::clash::arcs::key $a]
    }]]
    lmap {c ref} [list tg_latch.sp $hl c2mos_latch.sp $hl neg_latch.sp $ll] {
	set keys [lsort -unique [lmap a [::clash::arcs::discover [::arcstest::func $c]] {::clash::arcs::key $a}]]
	expr {$keys eq [lsort -unique $ref]}
    }
} -result {1 1 1}

cleanupTests
