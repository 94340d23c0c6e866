# delay.tcl --
#
#	Check 6 of ::clash::playback: a latch's data -> output tables
#	(cell_rise, rise_transition, cell_fall, fall_transition of the
#	output's timing group related to the data pin) at table points, one
#	run (templates/deck/pb_ldelay.sp) per (input transition, load): the
#	latch held transparent, the data rising and then falling.  The
#	delay is data 50% to output 50%, the transition the output's 10-90%
#	time; which data edge an output edge belongs to is read from the run
#	(the last data edge before it), not from the written sense.

# ::clash::playback::delayDeck --
#	The deck of one point: slew ps (the data's 10-90% time), load fF.
#	The enable sits at its active level for the whole run; the data
#	rises at 300 ps and falls at 1800 ps (ramps start); o's tmax (ps) is
#	the largest time step.
# Returns {deck times}: times {rise fall} ps, the data edges' ramp starts.
proc ::clash::playback::delayDeck {o cell slew load} {
    set map [Common $o $cell]
    set vdd [dict get $map VDD]
    set r [expr {$slew / 0.8}]
    set t1 300.0
    set t2 1800.0
    set out [string tolower [dict get $o out]]
    set d [string tolower [dict get $o data]]
    set meas {}
    foreach {name node v dir} [list d_r $d 0.5 RISE d_f $d 0.5 FALL q_r $out 0.5 RISE \
	    q_f $out 0.5 FALL q_r10 $out 0.1 RISE q_r90 $out 0.9 RISE \
	    q_f90 $out 0.9 FALL q_f10 $out 0.1 FALL] {
	lappend meas [format ".meas tran %s WHEN v(%s)=%s %s=1" $name $node [Num [expr {$v * $vdd}]] $dir]
    }
    foreach {name t} [list q_0 [expr {$t1 - 10.0}] q_1 [expr {$t2 - 10.0}] q_2 [expr {2 * $t2 - $t1 - 10.0}]] {
	lappend meas [format ".meas tran %s FIND v(%s) AT=%s" $name $out [Num [expr {$t * 1e-12}]]]
    }
    dict set map CLK [string tolower [dict get $o clock]]
    dict set map D $d
    dict set map OUT $out
    dict set map CLK_PWL [Pwl [dict get $o active] {} $vdd]
    dict set map D_PWL [Pwl 0 [list [list $t1 $r 1] [list $t2 $r 0]] $vdd]
    dict set map LOAD [Num [expr {$load * 1e-15}]]
    dict set map MEAS [join $meas \n]
    dict set map T_STEP [Num [expr {[dict get $o tmax] / 2.0 * 1e-12}]]
    dict set map T_STOP [Num [expr {(2 * $t2 - $t1 + 0.3) * 1e-12}]]
    dict set map T_MAX [Num [expr {[dict get $o tmax] * 1e-12}]]
    return [list [::clash::deck::fill pb_ldelay $map] [list $t1 $t2]]
}

# ::clash::playback::DelayResult --
#	The output's edges of a delay run (res: .meas dict, in seconds and
#	volts): for each output edge, the data edge before it (the later of
#	the two data 50% crossings that precede it), the delay from it and
#	the output's 10-90% time.  The output must sit at a rail before each
#	data edge and at the end; otherwise, or with a measurement missing,
#	it is an error.
# Returns {rise {delay ps transition ps cause rise|fall} fall {..}}.
proc ::clash::playback::DelayResult {res vdd what} {
    foreach k {d_r d_f q_r q_f q_r10 q_r90 q_f90 q_f10 q_0 q_1 q_2} {
	if {![dict exists $res $k] || ![::clash::isNumber [dict get $res $k]]} {
	    ::clash::error [list PLAYBACK MEAS $k] "$what: measurement $k is missing"
	}
    }
    set l [lmap k {q_0 q_1 q_2} {Level [dict get $res $k] $vdd}]
    if {"x" in $l || [lindex $l 0] == [lindex $l 1] || [lindex $l 1] == [lindex $l 2]} {
	::clash::error [list PLAYBACK STATE $what] \
	    "$what: the output is not at a rail, or did not change, around the data edges (levels $l)"
    }
    set out {}
    foreach {e q from to} {rise q_r q_r10 q_r90 fall q_f q_f90 q_f10} {
	set tq [dict get $res $q]
	set cause {}
	foreach {de k} {rise d_r fall d_f} {
	    set td [dict get $res $k]
	    if {$td < $tq && ($cause eq "" || $td > [lindex $cause 1])} {set cause [list $de $td]}
	}
	if {$cause eq ""} {
	    ::clash::error [list PLAYBACK STATE $what $e] "$what: the output's $e comes before any data edge"
	}
	dict set out $e [dict create delay [expr {($tq - [lindex $cause 1]) * 1e12}] \
	    transition [expr {([dict get $res $to] - [dict get $res $from]) * 1e12}] \
	    cause [lindex $cause 0]]
    }
    return $out
}

# ::clash::playback::DelayAt --
#	A delay or transition table's value at (slew ps, load fF); the
#	template's variable_1 says which index holds which (a template that
#	names neither is an error).
proc ::clash::playback::DelayAt {grp tree slew load} {
    return [TemplateAt $grp $tree {input_net_transition total_output_net_capacitance} \
	$slew $load "names neither the input transition nor the load"]
}

# ::clash::playback::DelayRows --
#	Rows {name written measured class} of the delay check for one point
#	from its DelayResult: cell_rise and rise_transition against the
#	output's rise, cell_fall and fall_transition against its fall; each
#	written table missing from grp (the timing group) is an error.
proc ::clash::playback::DelayRows {grp tree slew load result} {
    set rows {}
    foreach {tab e k class} {cell_rise rise delay delay rise_transition rise transition transition
	    cell_fall fall delay delay fall_transition fall transition transition} {
	set g [Kind $grp $tab]
	if {$g eq ""} {
	    ::clash::error [list PLAYBACK MISSING $tab] "no written $tab"
	}
	lappend rows [list "$tab $slew/$load" [DelayAt $g $tree $slew $load] \
	    [dict get $result $e $k] $class]
    }
    return $rows
}

# ::clash::playback::wrongPasses --
#	The wrong values that a judged item would let through: each {name
#	value} of others that judge passes against the item's measured
#	range.  item: a judge dict.
# Returns the list of names.
proc ::clash::playback::wrongPasses {item others} {
    set out {}
    foreach {name v} $others {
	if {[dict get [judge $v [dict get $item measured] [dict get $item class]] ok]} {
	    lappend out $name
	}
    }
    return $out
}

# ::clash::playback::latchDelays --
#	Check 6: the data -> output cell_rise, rise_transition, cell_fall and
#	fall_transition written for a latch at table points {slew load} (ps,
#	fF), against one delayDeck run per point.  A factor of 2 or a table
#	swapped with its rise/fall partner fails wherever the wrong value is
#	past the class's bound from the measured one; indistinct lists the
#	items where it is not.  Options: the cell options, -points (default
#	grid: every pair of the library's own slews and loads, FromGrid),
#	-tmax ps (the largest time step, 0.25).
# Returns the tableVerdict dict plus runs, causes (point -> {rise
#	cause fall cause}: the data edge each output edge followed) and
#	indistinct (item -> wrong values it would let through).
proc ::clash::playback::latchDelays {lib args} {
    lassign [LibSetup $lib [dict create points grid tmax 0.25] $args {latch {}}] o tree cellNode
    set o [FromGrid $o $tree $lib [dict get $o data]]
    set grp [ArcGroup $cellNode [dict get $o out] [dict get $o data] {combinational}]
    set vdd [dict get [::clash::deck::corner [dict get $o corner]] vdd]
    set cell [Cell $o]
    set decks [lmap p [dict get $o points] {lindex [delayDeck $o $cell {*}$p] 0}]
    set rows {}
    set causes {}
    foreach p [dict get $o points] res [::clash::sim::runMany $decks -label pb-ldelay] {
	set r [DelayResult $res $vdd "delay [join $p /]"]
	dict set causes [join $p /] [list rise [dict get $r rise cause] fall [dict get $r fall cause]]
	lappend rows {*}[DelayRows $grp $tree {*}$p $r]
    }
    set out [tableVerdict $rows]
    dict set out runs [llength $decks]
    dict set out causes $causes
    dict set out indistinct [DelayIndistinct [dict get $out items]]
    return $out
}

# ::clash::playback::DelayIndistinct --
#	For each judged item "<table> <point>": the wrong values (2x, x/2,
#	the rise/fall partner's written value) it would let through
#	(wrongPasses).  Returns item -> names, for items with any.
proc ::clash::playback::DelayIndistinct {items} {
    set pair {cell_rise cell_fall cell_fall cell_rise rise_transition fall_transition
	fall_transition rise_transition}
    set out {}
    dict for {name it} $items {
	lassign $name tab pt
	set w [dict get $it written]
	set o [dict get $pair $tab]
	set others [list 2x [expr {2.0 * $w}] x/2 [expr {$w / 2.0}] $o [dict get $items "$o $pt" written]]
	set p [wrongPasses $it $others]
	if {[llength $p]} {dict set out $name $p}
    }
    return $out
}
