# lcons.tcl --
#
#	Check 7 of ::clash::playback: a latch's setup and hold to the
#	closing edge of its enable (setup_falling / hold_falling for an
#	enable active high, setup_rising / hold_rising for one active low;
#	rise_constraint for the data rising, fall_constraint for it
#	falling) at table points, one run (templates/deck/pb_lconstraint.sp)
#	per arc and point, each trial in a window of its own.  CLASH's latch
#	criteria, applied here with the playback's own timeline:
#	  setup  the latch open long before with the data at the old level
#	         (output old); the data changes to the new level with its
#	         50% point at offset t before the closing edge's 50% point.
#	         Passes when the output read late (700 ps after the closing
#	         edge, at least 300 ps after the last input edge) is at the
#	         new level and the data -> output delay (50% to 50%) is at
#	         most 1.10 times the delay of the reference trial, whose data
#	         change is 300 ps before the closing edge.
#	  hold   the latch open long before, data and output old; the data
#	         changes to the new level with its 50% point at offset t
#	         after the closing edge's 50% point.  Passes when, from the
#	         closing edge's 50% point to the late read, the output never
#	         leaves its old rail by more than 10% of vdd.
#	At each point the trial at the written value plus the margin must
#	pass and the one at the value minus the margin must fail.  A wrong
#	value is caught when it lies at least twice the margin from the true
#	one (indistinct names the wrong values nearer than that): a factor of
#	2 (x2, x/2) where the value is at least 2 margins from 0 (x2) or 4
#	margins (x/2); the rise_constraint written for the fall_constraint
#	(swapped edge) or setup for hold where they differ by 2 margins; a
#	table taken at the other point (min for max over the slews) where the
#	points' values differ by 2 margins.

# ::clash::playback::latchSetupPass --
#	CLASH's latch setup criterion on one trial: level (0|1|x) the output
#	read late, expect the new output level, delay ps data 50% -> output
#	50%, ref ps the reference trial's delay.
proc ::clash::playback::latchSetupPass {level expect delay ref} {
    variable pushout
    foreach v [list $delay $ref] {
	if {![::clash::isNumber $v]} {::clash::error [list PLAYBACK VALUE $v] "not a number: \"$v\""}
    }
    if {!($ref > 0)} {
	::clash::error [list PLAYBACK VALUE $ref] "reference delay $ref is not positive"
    }
    return [expr {$level eq $expect && $delay <= $pushout * $ref}]
}

# ::clash::playback::latchHoldPass --
#	CLASH's latch hold criterion on one trial: lo and hi (volts) the
#	least and greatest output from the closing edge to the late read,
#	old the output's old level (0|1), vdd volts.  Passes when the output
#	never left its old rail by more than 10% of vdd.
proc ::clash::playback::latchHoldPass {lo hi old vdd} {
    foreach v [list $lo $hi $vdd] {
	if {![::clash::isNumber $v]} {::clash::error [list PLAYBACK VALUE $v] "not a number: \"$v\""}
    }
    if {$old} {
	return [expr {$lo >= 0.9 * $vdd}]
    }
    return [expr {$hi <= 0.1 * $vdd}]
}

# ::clash::playback::latchConstraintVerdict --
#	Judge latch constraint trials.  cases: list of {name written margin
#	plusPass minusPass} (the trials' verdicts from latchSetupPass or
#	latchHoldPass): the trial at written + margin must pass, the one at
#	written - margin must fail.
# Returns the Summary dict; each item {written margin plusPass minusPass
#	ok}.
proc ::clash::playback::latchConstraintVerdict {cases} {
    set items {}
    foreach c $cases {
	lassign [CaseRow $c {name written margin plusPass minusPass} 2] name w m pp mp
	dict set items $name [dict create written $w margin $m plusPass $pp minusPass $mp \
	    ok [expr {$pp && !$mp}]]
    }
    return [Summary $items]
}

# ::clash::playback::LatchWindow --
#	The fixed parts of a latch constraint trial (ps): its length, the
#	open time before the closing ramp, the late read after the closing
#	edge's 50% point, the forcing opening after the read and its length.
proc ::clash::playback::LatchWindow {} {
    return {length 3000.0 open 1000.0 read 700.0 force 50.0 forceOpen 400.0 quiet 300.0}
}

# ::clash::playback::latchConstraintDeck --
#	The deck of one latch arc at (data slew, clock slew) ps: kind
#	setup|hold, dataRise 1|0, offsets ps (setup: closing 50% - data 50%,
#	hold: data 50% - closing 50%); setup runs a reference trial (offset
#	300 ps) first.  A setup trial ends with a forcing opening that takes
#	the new level, so the output's edge is always measured (a late one
#	reads as a long delay).  o: cell options with active, invert, load,
#	tmax.
# Returns {deck info}: info {kind expect old trials}, trials a list of
#	{offset close50_ps}.
proc ::clash::playback::latchConstraintDeck {o cell kind dataRise dSlew cSlew offsets} {
    if {$kind ni {setup hold}} {
	::clash::error [list PLAYBACK KIND $kind] "constraint kind is setup or hold, not \"$kind\""
    }
    set map [Common $o $cell]
    set vdd [dict get $map VDD]
    set a [dict get $o active]
    set inv [dict get $o invert]
    set new [expr {$dataRise ? 1 : 0}]
    set old [expr {!$new}]
    set w [LatchWindow]
    set cr [expr {$cSlew / 0.8}]
    set dr [expr {$dSlew / 0.8}]
    if {$kind eq "setup"} {set offsets [linsert $offsets 0 300.0]}
    set clk {}
    set dat {}
    set trials {}
    set meas {}
    set out [string tolower [dict get $o out]]
    set d [string tolower [dict get $o data]]
    set v50 [Num [expr {$vdd / 2.0}]]
    set j 0
    foreach off $offsets {
	set ts [expr {300.0 + $j * [dict get $w length]}]
	set tc [expr {$ts + [dict get $w open]}]
	set c50 [expr {$tc + $cr / 2.0}]
	set d50 [expr {$kind eq "setup" ? $c50 - $off : $c50 + $off}]
	set tl [expr {$c50 + [dict get $w read]}]
	if {$d50 + $dr / 2.0 + [dict get $w quiet] > $tl || $d50 - $dr / 2.0 < $ts + $cr + 100.0} {
	    ::clash::error [list PLAYBACK TIMELINE $kind $off] \
		"$kind offset $off ps does not fit the trial's window"
	}
	lappend clk [list $ts $cr $a] [list $tc $cr [expr {!$a}]]
	lappend dat [list [expr {$d50 - $dr / 2.0}] $dr $new]
	set tb [expr {min($d50 - $dr / 2.0, $tc) - 20.0}]
	set back [expr {$tl + 100.0}]
	if {$kind eq "setup"} {
	    set tf [expr {$tl + [dict get $w force]}]
	    lappend clk [list $tf $cr $a] [list [expr {$tf + [dict get $w forceOpen]}] $cr [expr {!$a}]]
	    set back [expr {$tf + [dict get $w forceOpen] + $cr + 100.0}]
	}
	lappend meas {*}[LatchMeas $kind $j $d $out $v50 $new [expr {$new ^ $inv}] $tb $c50 $tl]
	lappend dat [list $back 25.0 $old]
	lappend trials [list $off $c50]
	incr j
    }
    Monotone $dat data
    Monotone $clk clock
    set map [TrialMap $map $o [Pwl [expr {!$a}] $clk $vdd] [Pwl $old $dat $vdd] $meas \
	[expr {300.0 + $j * [dict get $w length]}]]
    return [list [::clash::deck::fill pb_lconstraint $map] \
	[list $kind [expr {$new ^ $inv}] [expr {$old ^ $inv}] $trials]]
}

# ::clash::playback::LatchMeas --
#	The .meas lines of latch constraint trial j: data node d, output
#	node out, v50 volts, new data level and the output's new level qnew,
#	times (ps) tb (the read before the data edge, and where the setup
#	delay's search starts), c50 (closing edge 50%), tl (late read).
proc ::clash::playback::LatchMeas {kind j d out v50 new qnew tb c50 tl} {
    set meas {}
    if {$kind eq "setup"} {
	lappend meas [format ".meas tran dq_%d TRIG v(%s) VAL=%s TD=%s %s=1 TARG v(%s) VAL=%s TD=%s %s=1" \
	    $j $d $v50 [Num [expr {($tb) * 1e-12}]] [expr {$new ? "RISE" : "FALL"}] \
	    $out $v50 [Num [expr {($tb) * 1e-12}]] [expr {$qnew ? "RISE" : "FALL"}]]
	lappend meas [format ".meas tran f_%d FIND v(%s) AT=%s" $j $out [Num [expr {$tl * 1e-12}]]]
    } else {
	foreach {k f} {hx MAX hn MIN} {
	    lappend meas [format ".meas tran %s_%d %s v(%s) FROM=%s TO=%s" $k $j $f $out \
		[Num [expr {$c50 * 1e-12}]] [Num [expr {$tl * 1e-12}]]]
	}
    }
    lappend meas [format ".meas tran b_%d FIND v(%s) AT=%s" $j $out [Num [expr {$tb * 1e-12}]]]
    return $meas
}

# ::clash::playback::LatchTrials --
#	The trial verdicts of a latchConstraintDeck run (res: .meas dict,
#	info from the deck): one 0|1 per trial in order, the setup reference
#	left out; for setup also the reference delay (ps).  An output not
#	at its old level before its trial's data edge (the run did not set
#	the latch up), a reference that does not pass its own level, or a
#	measurement missing, is an error.
# Returns {verdicts ref trials}: trials a list of dicts of what was read.
proc ::clash::playback::LatchTrials {res info vdd what} {
    lassign $info kind expect old trials
    set got {}
    set j 0
    foreach tr $trials {
	set keys [expr {$kind eq "setup" ? [list dq_$j f_$j b_$j] : [list hx_$j hn_$j b_$j]}]
	foreach k $keys {
	    if {![dict exists $res $k] || ![::clash::isNumber [dict get $res $k]]} {
		::clash::error [list PLAYBACK MEAS $k] "$what: measurement $k is missing"
	    }
	}
	if {[Level [dict get $res b_$j] $vdd] ne $old} {
	    ::clash::error [list PLAYBACK STATE $what $j] \
		"$what trial $j: output at [dict get $res b_$j] V before the data edge, not at its old level"
	}
	if {$kind eq "setup"} {
	    lappend got [dict create offset [lindex $tr 0] level [Level [dict get $res f_$j] $vdd] \
		delay [expr {[dict get $res dq_$j] * 1e12}]]
	} else {
	    lappend got [dict create offset [lindex $tr 0] lo [dict get $res hn_$j] hi [dict get $res hx_$j]]
	}
	incr j
    }
    if {$kind eq "hold"} {
	return [list [lmap g $got {latchHoldPass [dict get $g lo] [dict get $g hi] $old $vdd}] {} $got]
    }
    set r [lindex $got 0]
    if {[dict get $r level] ne $expect} {
	::clash::error [list PLAYBACK STATE $what ref] "$what: the reference trial (data 300 ps before the closing edge) did not take the new level"
    }
    set ref [dict get $r delay]
    set got [lrange $got 1 end]
    return [list [lmap g $got {latchSetupPass [dict get $g level] $expect [dict get $g delay] $ref}] $ref $got]
}

# ::clash::playback::latchConstraints --
#	Check 7: a latch's setup and hold to the closing edge (file header)
#	at table points {data slew, clock slew} (ps): one run per arc and
#	point with the trial at the written value plus the margin (must
#	pass) and at it minus the margin (must fail).  Options: the cell
#	options, -points (default {10 10} {160 40} {40 160}), -margin ps
#	(default the latchConstraint class's abs), -load fF (default least:
#	the library's grid's least load, FromGrid), -tmax ps (largest time
#	step, 1).
# Returns the latchConstraintVerdict dict plus margin, runs, trials
#	(item -> what each trial read) and indistinct (item -> wrong values
#	nearer than twice the margin).
proc ::clash::playback::latchConstraints {lib args} {
    lassign [LibSetup $lib [dict create points {{10 10} {160 40} {40 160}} \
	margin [dict get [tol latchConstraint] abs] load least tmax 1.0] $args {latch {}}] o tree cellNode
    set o [FromGrid $o $tree $lib [dict get $o clock]]
    set close [expr {[dict get $o active] ? "falling" : "rising"}]
    set vdd [dict get [::clash::deck::corner [dict get $o corner]] vdd]
    set m [dict get $o margin]
    set cell [Cell $o]
    set w [WrittenConstraints $o $tree $cellNode $close]
    set decks {}
    set jobs {}
    dict for {kind tabs} $w {
	dict for {tab pts} $tabs {
	    dict for {p v} $pts {
		lassign [latchConstraintDeck $o $cell $kind [expr {$tab eq "rise_constraint"}] {*}$p \
		    [list [expr {$v + $m}] [expr {$v - $m}]]] d info
		lappend decks $d
		lappend jobs [list "${kind}_$close $tab [join $p /]" $v $info]
	    }
	}
    }
    set cases {}
    set read {}
    foreach job $jobs res [::clash::sim::runMany $decks -label pb-lconstraint] {
	lassign $job name v info
	lassign [LatchTrials $res $info $vdd $name] verdicts ref got
	lappend cases [list $name $v $m {*}$verdicts]
	dict set read $name [dict create ref $ref trials $got]
    }
    set out [Finish [latchConstraintVerdict $cases] $m [llength $decks] [Indistinct $w $m $close 1]]
    dict set out trials $read
    return $out
}

