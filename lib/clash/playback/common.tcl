# common.tcl --
#
#	::clash::playback plays a written Liberty file (and the reported Pa,
#	Ps, Ps/Pa figures) back in ngspice against the cell's transistor
#	netlist, with decks of its own (templates/deck/pb_*.sp) that share no
#	template, timeline, probe or measurement code with the
#	characterisation.  The namespace is a folder, one file a thing
#	played back, sourced in name order (this file first):
#	  common.tcl       the namespace, tolerances, the cell written for the
#	                   decks, verdicts on numbers (judge, tableVerdict)
#	  constraints.tcl  setup and hold (rise_constraint, fall_constraint)
#	                   at table points: the data edge at the written value
#	                   plus a margin must pass CLASH's pushout criterion,
#	                   at the value minus the margin it must fail
#	  crowbar.tcl      the playback's own crowbar current: channel-
#	                   connected components by union-find, each device's
#	                   drain-terminal current (ideff) from the raw file,
#	                   the greatest VDD -> VSS flow by augmenting paths,
#	                   the trapezoid rule over the samples
#	  delay.tcl        a latch's transparent data -> output arc:
#	                   cell_rise, rise_transition, cell_fall,
#	                   fall_transition at table points (pb_ldelay.sp)
#	  figures.tcl      Pa, Ps and Ps/Pa (leakage term included and
#	                   removed) of the clock -> output edges and of the
#	                   hidden edges, from CLASH's power report
#	  latch.tcl        the cell's pins from its Liberty ff or latch
#	                   group (cellPins, LibSetup); a latch's timing_sense
#	                   and timing_type of the enable -> output and data ->
#	                   output arcs from one run (pb_lsense.sp)
#	  lcons.tcl        a latch's setup and hold to the closing edge at
#	                   table points (pb_lconstraint.sp): the data edge at
#	                   the written value plus a margin must pass CLASH's
#	                   latch criterion, at the value minus it must fail
#	  pincap.tcl       rise_capacitance, fall_capacitance, capacitance
#	  pulse.tcl        min_pulse_width of the clock pin (flop: high and
#	                   low pulse; latch: the enable's active pulse) per
#	                   when at table points (pb_pulse.sp): a pulse of the
#	                   written width plus a margin must store the new
#	                   value, one of the width minus the margin must not
#	                   (unless the width is the transition floor)
#	  power.tcl        rise_power / fall_power of the output related to
#	                   the clock and the hidden power of the clock and data
#	                   pins, per pg group and per when
#	  sense.tcl        timing_sense and timing_type of the clock -> output
#	                   arc, from one run that captures 0 and 1 at
#	                   successive edges
#	  sequence.tcl     the long sequence decks (templates/deck/pb_power.sp)
#	                   that power and figures read: charge meters on the
#	                   supplies read at the ends of each edge's windows,
#	                   the devices' currents written to a raw file
#	Each check is a proc that takes the Liberty path (figures: a dict of
#	figures) and returns a dict {pass 0|1 worst name items {name -> dict
#	with ok}}; the verdicts (senseVerdict, constraintVerdict, judge,
#	tableVerdict) are pure Tcl on numbers, apart from the runs.
#
#	Units: times in ps, capacitance in fF, energies in fJ, charges in fC,
#	unless a name says otherwise.  Liberty energies follow the kit's
#	convention (see ::clash::power's header): per pg pin half of Vdd
#	times the charge through that pin over the event, the load's
#	C*Vdd^2 taken off VDD on a rising output and off VSS on a falling one.

namespace eval ::clash::playback {
    namespace export sense constraints power figures clashFigures readFigures \
	pinCaps senseVerdict senseObserve constraintVerdict trialPass judge \
	tableVerdict worst senseDeck constraintDeck powerDeck hiddenDeck \
	pinCapDeck whenTrue tol indistinct channelGroups maxFlow integrate \
	crowbarPlan crowbar
    # The cell (an option of every check; the netlist empty names the
    # kit's extracted netlist).  Its pins come from the Liberty's ff or
    # latch group and pin directions (cellPins, LibSetup): kind ff|latch,
    # clock, active 1 (rising edge, or enable high) | 0, data, out, invert
    # (1 where out is the inverse of the stored data).  A check may be
    # given any of them as an option.
    variable cellOpts [dict create cell DFFHQNx1_ASAP7_75t_R netlist {} corner TT]
    # The figures check (figures.tcl) reads CLASH's power report, not a
    # Liberty file: the pins of the cell that report is made for.
    variable figurePins [dict create kind ff clock CLK active 1 data D out QN invert 1]
    # Tolerances, one per class; see tol and tests/playback.test for the
    # measured reasons.  rel is a fraction of |reference|, abs in the
    # class's unit; the bound of an item is max(rel*|ref|, abs).
    # delay, transition (delay.tcl, a latch's data -> output tables): the
    # playback's own pb_ldelay decks, DHLx1 and DLLx1 R TT at the 9 points
    # of 10, 40, 160 ps x 1.44, 5.76, 23.04 fF, run at a 1 ps largest time
    # step (CLASH's decks' step then) against the check's 0.25 ps: delays
    # differ by at most 0.07% (DLLx1 cell_rise 40/1.44, 0.022 ps),
    # transitions by 0.59% (DLLx1 fall_transition 40/1.44, 0.10 ps); at a
    # 2 ps step by 0.32% and 2.42%.  Bounds 1% and 2%: under the
    # specification's 5%, tight enough that a factor of 2 fails
    # everywhere and a swapped rise/fall wherever the two differ by more
    # (latchDelays' indistinct lists the items where they do not).
    # latchConstraint, pulse (lcons.tcl, pulse.tcl): the margin in ps.
    # CLASH's searches stop at a 0.5 ps bracket and write its passing end;
    # the playback's own boundary (sweeps of 0.125 ps) moved by at most
    # 0.125 ps between a 1 ps and a 0.25 ps step: DHLx1 setup_falling
    # rise_constraint 10/10 0.875 and 0.75 ps, 160/40 16.375 both,
    # fall_constraint 10/10 14.25 and 14.125; the high pulse when D at
    # 10 ps 18.375 both.  The margin 1.5 ps (the flop's) covers the two
    # with 0.875 ps to spare for the two timelines' other differences.
    # pinCap: the step through 50 kohm and CLASH's ideal ramp agree within
    # 1.0% on DFFHQNx1 (CLK 0.3%, D 0.3% rise and 1.0% fall).
    # The figures (figures.tcl), Pa, Ps and ratio (Ps/Pa), in fJ:
    #   rel  the specification's 5% against direct transistor-level runs
    #        for Ps and ratio, 1% for Pa.  DFFHQNx1 R TT, the power report
    #        of bin/clash characterise -tables 'edge hidden' played back at
    #        10/1.44, 160/1.44, 160/23.04 and every hidden row: past the
    #        abs floors the two differ by at most 1.04% in Ps (QN fall
    #        10 ps / 1.44 fF Ps_noleak, 0.003724 reported, 0.003686
    #        played) and 0.62% in ratio; no Pa difference passes its floor
    #        (the greatest is 0.19%, QN fall 160 ps / 23.04 fF).
    #   abs  the playback's own repeatability: the least floor under which
    #        the occurrences of one edge in one run (same pin and edge,
    #        same clock, data and output levels, after the same edge) pass
    #        against each other with the class's rel, in the hidden decks
    #        at 10, 40 and 160 ps (load 0) and the output-power decks of
    #        those points: Pa 0.0206 (CLK fall, D 0, QN 0, 40 ps, after a
    #        D fall: 1.1157, 1.1151 and 1.1468 fJ, the last with a
    #        capturing clock rise two edges before it), Ps 0.0000272 (the
    #        same edges at 10 ps: Ps_noleak 0.0000549, 0.0000550 and
    #        0.0000265 fJ), ratio 0.000255 (D fall, CLK 1, QN 0,
    #        10 ps, after a CLK rise: ratio_noleak 0.000163 and
    #        -0.000096).  Near its floor, or where its occurrences spread,
    #        a factor of 2 in a figure can pass: figures' noise lists
    #        those items.
    variable tolerances [dict create \
	constraint {abs 1.5 rel 0.0} \
	edgePower {abs 0.002 rel 0.01} \
	hiddenPower {abs 0.002 rel 0.01} \
	Pa {abs 0.021 rel 0.01} \
	Ps {abs 0.00003 rel 0.05} \
	ratio {abs 0.00026 rel 0.05} \
	pinCap {abs 0.0 rel 0.015} \
	delay {abs 0.0 rel 0.01} \
	transition {abs 0.0 rel 0.02} \
	latchConstraint {abs 1.5 rel 0.0} \
	pulse {abs 1.5 rel 0.0}]
    # CLASH's pushout criterion (measure.tcl): clock-to-output delay within
    # this factor of its far-from-edge value.
    variable pushout 1.10
    # The playback's own windows (ps from the start of each measured
    # edge's ramp): an edge's window runs from 20 ps before its ramp to
    # 20 ps before the next edge's ramp; its quiet window, whose mean
    # currents are the leakage term, from 100 to 20 ps before its ramp.
    variable lead 20.0
    variable quiet {-100.0 -20.0}
    # Flattened cells by {netlist, cell}.
    variable memo {}
}

# ::clash::playback::tol --
#	The tolerance {abs a rel r} of a class (constraint, edgePower,
#	hiddenPower, Pa, Ps, ratio).
proc ::clash::playback::tol {class} {
    variable tolerances
    if {![dict exists $tolerances $class]} {
	::clash::error [list PLAYBACK CLASS $class] "no tolerance class \"$class\""
    }
    return [dict get $tolerances $class]
}

# ::clash::playback::Opts --
#	Merge -key value options into a dict of defaults; an unknown key is an
#	error.
proc ::clash::playback::Opts {defaults argl} {
    return [::clash::options {PLAYBACK OPTION} $defaults $argl]
}

# ::clash::playback::Num --
#	A number for a deck (seconds, volts, farads), seven significant digits.
proc ::clash::playback::Num {x} {
    return [format %.7g $x]
}

# ::clash::playback::Flat --
#	The flat cell of a netlist (read once per process).  An empty netlist
#	names the kit's extracted netlist of the cell's flavour.
proc ::clash::playback::Flat {netlist cell} {
    variable memo
    if {$netlist eq ""} {
	if {![regexp {_(R|L|SL)$} $cell - fl]} {
	    ::clash::error [list PLAYBACK CELL $cell] "cell $cell: no flavour in its name; give -netlist"
	}
	set netlist [::clash::netlist::kitPath $fl extracted]
    }
    if {![file isfile $netlist]} {
	::clash::error [list PLAYBACK INPUT $netlist] "netlist missing: $netlist"
    }
    set key [list [file normalize $netlist] $cell]
    if {![dict exists $memo $key]} {
	dict set memo $key [::clash::netlist::findCell $netlist $cell]
    }
    return [dict get $memo $key]
}

# ::clash::playback::Cell --
#	The cell for the decks: its flat netlist written at the top level (no
#	subckt; its ports are the deck's nodes, lower case), and the vector
#	of each transistor's drain-terminal current as the sequence decks
#	save it: the BSIM-CMG operating-point variable ideff, positive into
#	the drain, its sign following the current's direction.
# Returns a dict {text ports flat currents}: currents a list of {device
#	vector}, vector @n<device>[ideff] (ngspice's name for the top-level
#	OSDI instance N<device>, lower case).
proc ::clash::playback::Cell {o} {
    set flat [Flat [dict get $o netlist] [dict get $o cell]]
    set text [::clash::netlist::writeNgspice $flat pbcell]
    set body [lrange [split [string trimright $text \n] \n] 2 end-1]
    set cur {}
    foreach d [dict get $flat devices] {
	set n [dict get $d name]
	lappend cur [list $n "@n[string tolower [::clash::netlist::Safe $n]]\[ideff\]"]
    }
    return [dict create text "* [dict get $flat name], flattened at the top level\n[join $body \n]\n" \
	ports [lmap p [dict get $flat ports] {string tolower $p}] flat $flat currents $cur]
}

# ::clash::playback::Pwl --
#	A PWL list "t v t v ..." (seconds, volts) from level v0 and a list of
#	{t_ps level} ramps of r_ps each (levels 0|1 times vdd).
proc ::clash::playback::Pwl {v0 ramps vdd} {
    set v [expr {$v0 * $vdd}]
    set out [list 0 $v]
    foreach e $ramps {
	lassign $e t r lv
	set nv [expr {$lv * $vdd}]
	lappend out [Num [expr {$t * 1e-12}]] $v [Num [expr {($t + $r) * 1e-12}]] $nv
	set v $nv
    }
    return [join $out]
}

# ::clash::playback::Common --
#	Placeholders every pb deck has: model, temperature, supply, cell.
proc ::clash::playback::Common {o cell} {
    set corner [::clash::deck::corner [dict get $o corner]]
    set missing [lsearch -all -inline -not -regexp [dict get $cell ports] \
	[format {^(vdd|vss|%s|%s|%s)$} [string tolower [dict get $o clock]] \
	    [string tolower [dict get $o data]] [string tolower [dict get $o out]]]]
    if {[llength $missing]} {
	::clash::error [list PLAYBACK PORT $missing] "ports $missing are not driven by the playback decks"
    }
    return [dict create MODEL [dict get $corner model] TEMP [dict get $corner temp] \
	VDD [dict get $corner vdd] CELL [dict get $cell text]]
}

# ::clash::playback::CaseRow --
#	A verdict's case checked against its fields (names for the message):
#	the field count, and its last verdicts fields 0 or 1.
# Returns the case.
proc ::clash::playback::CaseRow {c fields {verdicts 0}} {
    if {[llength $c] != [llength $fields]} {
	::clash::error [list PLAYBACK ROW $c] "a case is {$fields}: \"$c\""
    }
    if {$verdicts} {
	foreach v [lrange $c end-[expr {$verdicts - 1}] end] {
	    if {$v ni {0 1}} {::clash::error [list PLAYBACK VALUE $v] "a trial verdict is 0 or 1, not \"$v\""}
	}
    }
    return $c
}

# ::clash::playback::TrialMap --
#	The placeholders a latch-constraint or pulse trial deck shares
#	(templates/deck/pb_lconstraint.sp, pb_pulse.sp) added to map: the
#	clock, data and output nodes, their PWL texts, the load, the .meas
#	lines and the run's times; end is the last trial's end in ps (the
#	run stops 0.3 ps after it, its print step half the largest step).
proc ::clash::playback::TrialMap {map o clkPwl dPwl meas end} {
    foreach {k v} [list CLK [string tolower [dict get $o clock]] \
	    D [string tolower [dict get $o data]] OUT [string tolower [dict get $o out]] \
	    CLK_PWL $clkPwl D_PWL $dPwl LOAD [Num [expr {[dict get $o load] * 1e-15}]] \
	    MEAS [join $meas \n] T_STEP [Num [expr {[dict get $o tmax] / 2.0 * 1e-12}]] \
	    T_STOP [Num [expr {($end + 0.3) * 1e-12}]] T_MAX [Num [expr {[dict get $o tmax] * 1e-12}]]] {
	dict set map $k $v
    }
    return $map
}

# ::clash::playback::Level --
#	0 below 10% of vdd, 1 above 90%, x between.
proc ::clash::playback::Level {v vdd} {
    if {$v < 0.1 * $vdd} {return 0}
    if {$v > 0.9 * $vdd} {return 1}
    return x
}

# ::clash::playback::Summary --
#	pass and worst of an items dict (each item has ok, and ratio where it
#	was judged against a bound).  worst: the item with the greatest ratio
#	(worst); an item without a ratio counts 0 where it passed and Inf
#	where it failed.
proc ::clash::playback::Summary {items} {
    if {![dict size $items]} {
	::clash::error {PLAYBACK EMPTY} "nothing judged"
    }
    set pass 1
    set rows {}
    dict for {name it} $items {
	if {![dict get $it ok]} {set pass 0}
	set r [expr {[dict exists $it ratio] ? [dict get $it ratio] : ([dict get $it ok] ? 0.0 : "Inf")}]
	lappend rows [list $name $r]
    }
    lassign [worst $rows] w wr
    return [dict create pass $pass worst $w worstRatio $wr items $items]
}

# ::clash::playback::worst --
#	The row {name value} with the greatest value (the first one on a
#	tie).  An empty list is an error.
# Returns {name value}.
proc ::clash::playback::worst {rows} {
    if {![llength $rows]} {
	::clash::error {PLAYBACK EMPTY} "worst of nothing"
    }
    set best {}
    foreach row $rows {
	lassign $row n v
	if {$best eq "" || $v > [lindex $best 1]} {set best [list $n $v]}
    }
    return $best
}

# ::clash::playback::Spread --
#	The least and the greatest of a list of numbers: {lo hi}.
proc ::clash::playback::Spread {values} {
    if {![llength $values]} {
	::clash::error {PLAYBACK EMPTY} "no values"
    }
    set lo [lindex $values 0]
    set hi $lo
    foreach v $values {
	if {$v < $lo} {set lo $v}
	if {$v > $hi} {set hi $v}
    }
    return [list $lo $hi]
}

# ::clash::playback::ReadLib --
#	The Liberty tree of a file and the cell group; a missing file is
#	CLASH PLAYBACK INPUT, a garbled one CLASH LIBERTY PARSE.
proc ::clash::playback::ReadLib {file cell} {
    if {![file isfile $file]} {
	::clash::error [list PLAYBACK INPUT $file] "Liberty file missing: $file"
    }
    set tree [::clash::liberty::read $file]
    return [list $tree [::clash::liberty::cell $tree $cell]]
}

# ::clash::playback::ArcGroup --
#	The one timing group of pin with related_pin rel (and, where types
#	is given, a timing_type in it).  None or several is an error.
proc ::clash::playback::ArcGroup {cellNode pin rel {types {}}} {
    set found {}
    foreach t [::clash::liberty::find $cellNode [list [list pin $pin] timing]] {
	if {[::clash::liberty::get $t related_pin {}] ne $rel} continue
	if {[llength $types] && [::clash::liberty::get $t timing_type {}] ni $types} continue
	lappend found $t
    }
    if {[llength $found] != 1} {
	::clash::error [list PLAYBACK ARC $pin $rel $types] \
	    "pin $pin: [llength $found] timing groups related to $rel[expr {[llength $types] ? " of type $types" : ""}], want one"
    }
    return [lindex $found 0]
}

# ::clash::playback::judge --
#	Judge a written value against what the playback measured with the
#	tolerance of a class.  measured is one number or a list of them (one
#	per occurrence of the event in the run, whose history differs); the
#	written value is compared with the nearer end of their range [least,
#	greatest]: err = 0 inside it, written - greatest above it, written -
#	least below it; bound = max(rel * |that end|, abs).
# Returns {written w measured {lo hi} err e bound b ratio |e|/b ok 0|1
#	class c}.  A value that is not a number is an error.
proc ::clash::playback::judge {written measured class} {
    foreach v [concat [list $written] $measured] {
	if {![::clash::isNumber $v]} {
	    ::clash::error [list PLAYBACK VALUE $v] "not a number: \"$v\""
	}
    }
    lassign [Spread $measured] lo hi
    set t [tol $class]
    if {$written > $hi} {
	set ref $hi
    } elseif {$written < $lo} {
	set ref $lo
    } else {
	set ref $written
    }
    set bound [expr {max([dict get $t rel] * abs($ref), [dict get $t abs])}]
    set err [expr {$written - $ref}]
    set ratio [expr {abs($err) / $bound}]
    return [dict create written $written measured [list $lo $hi] err $err bound $bound \
	ratio $ratio ok [expr {$ratio <= 1.0}] class $class]
}

# ::clash::playback::tableVerdict --
#	Judge rows {name written measured class} (judge); a row whose
#	measured value is the word "none" (nothing to play it back with)
#	fails.
# Returns the Summary dict {pass worst worstRatio items}.
proc ::clash::playback::tableVerdict {rows} {
    set items {}
    foreach row $rows {
	if {[llength $row] != 4} {
	    ::clash::error [list PLAYBACK ROW $row] "a row is {name written measured class}: \"$row\""
	}
	lassign $row name w m class
	if {[dict exists $items $name]} {
	    ::clash::error [list PLAYBACK ROW $name] "row \"$name\" given twice"
	}
	if {$m eq "none"} {
	    dict set items $name [dict create written $w measured none ok 0 class $class]
	} else {
	    dict set items $name [judge $w $m $class]
	}
    }
    return [Summary $items]
}

# ::clash::playback::whenTrue --
#	Value (0|1) of a Liberty when expression for a dict pin -> 0|1.  A
#	pin the dict lacks, or a level x (undecided), is an error.
proc ::clash::playback::whenTrue {when state} {
    return [Eval [::clash::liberty::parseExpr $when] $state $when]
}

# ::clash::playback::Eval --
#	Evaluate an expression ast (liberty::parseExpr) on state.
proc ::clash::playback::Eval {ast state text} {
    if {[llength $ast] == 1} {
	if {$ast in {0 1}} {return $ast}
	if {![dict exists $state $ast] || [dict get $state $ast] ni {0 1}} {
	    ::clash::error [list PLAYBACK WHEN $text $ast] \
		"when \"$text\": pin $ast has no level in the run ([expr {[dict exists $state $ast] ? [dict get $state $ast] : "not driven"}])"
	}
	return [dict get $state $ast]
    }
    set args [lmap a [lrange $ast 1 end] {Eval $a $state $text}]
    switch -- [lindex $ast 0] {
	not {return [expr {![lindex $args 0]}]}
	and {return [expr {[llength [lsearch -all $args 0]] == 0}]}
	or {return [expr {[llength [lsearch -all $args 1]] > 0}]}
	xor {return [expr {[lindex $args 0] != [lindex $args 1]}]}
    }
    ::clash::error [list PLAYBACK WHEN $text] "when \"$text\": unknown operator [lindex $ast 0]"
}

# ::clash::playback::TableAt --
#	The value of a Liberty table group at a grid point: x1 on index_1,
#	x2 on index_2 (or {}); a scalar table has one value for all.  A point
#	off the table's grid is an error.
proc ::clash::playback::TableAt {grp tree x1 {x2 {}}} {
    set t [::clash::liberty::table $grp $tree]
    set rows [dict get $t values]
    if {![dict exists $t index_1]} {return [lindex $rows 0 0]}
    set i [GridIndex [dict get $t index_1] $x1 [lindex $grp 0]]
    if {![dict exists $t index_2]} {return [lindex $rows 0 $i]}
    set j [GridIndex [dict get $t index_2] $x2 [lindex $grp 0]]
    return [lindex $rows $i $j]
}

# ::clash::playback::GridIndex --
#	Position of x in an index list (relative match 1e-6); none is an
#	error.
proc ::clash::playback::GridIndex {index x what} {
    set i 0
    foreach v $index {
	if {abs($v - $x) <= 1e-6 * max(abs($x), 1e-9)} {return $i}
	incr i
    }
    ::clash::error [list PLAYBACK POINT $what $x] "$what: $x is not on the table's index {$index}"
}
