# constraints.tcl --
#
#	Check 2 of ::clash::playback: setup_rising and hold_rising of the
#	data pin (rise_constraint, fall_constraint) at table points, one run
#	(templates/deck/pb_constraint.sp) per arc and point: a reference
#	trial with the data far from the clock edge, a trial at the written
#	value plus a margin that must pass CLASH's pushout criterion, and one
#	at the value minus the margin that must fail.

# ::clash::playback::trialPass --
#	CLASH's pushout criterion on one trial: the output reached the
#	expected level (captured 0|1) and its delay (ps) is at most pushout
#	times the far-from-edge delay ref (ps).
proc ::clash::playback::trialPass {captured delay ref {factor {}}} {
    variable pushout
    if {$factor eq ""} {set factor $pushout}
    foreach v [list $delay $ref] {
	if {![::clash::isNumber $v]} {::clash::error [list PLAYBACK VALUE $v] "not a number: \"$v\""}
    }
    if {!($ref > 0)} {
	::clash::error [list PLAYBACK VALUE $ref] "reference delay $ref is not positive"
    }
    return [expr {$captured && $delay <= $factor * $ref}]
}

# ::clash::playback::constraintVerdict --
#	Judge constraint trials.  cases: list of {name written margin ref
#	plus {captured delay} minus {captured delay}} (ps): the trial at
#	written + margin must pass (trialPass), the one at written - margin
#	must fail.
# Returns the Summary dict; each item {written margin ref plusPass
#	minusPass ok}.
proc ::clash::playback::constraintVerdict {cases} {
    set items {}
    foreach c $cases {
	lassign [CaseRow $c {name written margin ref plus minus}] name w m ref plus minus
	set pp [trialPass {*}$plus $ref]
	set mp [trialPass {*}$minus $ref]
	dict set items $name [dict create written $w margin $m ref $ref \
	    plus $plus minus $minus plusPass $pp minusPass $mp ok [expr {$pp && !$mp}]]
    }
    return [Summary $items]
}

# ::clash::playback::Arc --
#	Levels of a constraint arc: kind setup|hold, dataRise 1|0, invert.
# Returns {set pre new expect}: the level the setting rise stores, the
#	data level before the edge under test, after it, and the output
#	level the trial expects (0|1).
proc ::clash::playback::Arc {kind dataRise invert} {
    set new [expr {$dataRise ? 1 : 0}]
    set old [expr {!$new}]
    if {$kind eq "setup"} {
	set take $new
	lassign [list $old $old] set pre
    } elseif {$kind eq "hold"} {
	set take $old
	lassign [list $new $old] set pre
    } else {
	::clash::error [list PLAYBACK KIND $kind] "constraint kind is setup or hold, not \"$kind\""
    }
    return [list $set $pre $new [expr {$invert ? !$take : $take}]]
}

# ::clash::playback::constraintDeck --
#	The deck of one arc at (data slew, clock slew) ps: a reference trial
#	(data edge far from the clock, o's far ps) then one trial per offset
#	(ps; setup: clock 50% - data 50%, hold: data 50% - clock 50%).
#	Period 1600 ps, clock high half of it.
# Returns {deck trials}: trials a list of {offset t_edge_ps}.
proc ::clash::playback::constraintDeck {o cell kind dataRise dSlew cSlew offsets} {
    lassign [Arc $kind $dataRise [dict get $o invert]] set pre new expect
    set map [Common $o $cell]
    set vdd [dict get $map VDD]
    set p 1600.0
    set cr [expr {$cSlew / 0.8}]
    set dr [expr {$dSlew / 0.8}]
    set clk {}
    set dat {}
    set trials {}
    set j 0
    foreach off [linsert $offsets 0 [dict get $o far]] {
	set ts [expr {700.0 + 3 * $j * $p}]
	set te [expr {$ts + $p}]
	set c50 [expr {$te + $cr / 2.0}]
	set d50 [expr {$kind eq "setup" ? $c50 - $off : $c50 + $off}]
	foreach t [list $ts $te [expr {$te + $p}]] {
	    lappend clk [list $t $cr 1] [list [expr {$t + $p / 2.0}] $cr 0]
	}
	# Setting level in the low phase before the setting rise, the level
	# before the edge under test after it, then the edge itself, then
	# the level the forcing rise takes.
	lappend dat [list [expr {$ts - $p / 4.0}] 25.0 $set]
	lappend dat [list [expr {$ts + $p / 2.0 + 100.0}] 25.0 $pre]
	lappend dat [list [expr {$d50 - $dr / 2.0}] $dr $new]
	lappend dat [list [expr {$te + 3 * $p / 4.0}] 25.0 [expr {$kind eq "setup" ? $new : $pre}]]
	lappend trials [list $off $te]
	incr j
    }
    Monotone $dat "data"
    dict set map CLK [string tolower [dict get $o clock]]
    dict set map D [string tolower [dict get $o data]]
    set out [string tolower [dict get $o out]]
    dict set map OUT $out
    dict set map CLK_PWL [Pwl 0 $clk $vdd]
    dict set map D_PWL [Pwl [expr {$kind eq "setup" ? $pre : $set}] $dat $vdd]
    dict set map LOAD [Num [expr {[dict get $o load] * 1e-15}]]
    set dir [expr {$expect ? "RISE" : "FALL"}]
    set meas {}
    set j 0
    foreach tr $trials {
	set te [lindex $tr 1]
	lappend meas [format ".meas tran d_%d TRIG v(%s) VAL=%s TD=%s RISE=1 TARG v(%s) VAL=%s TD=%s %s=1" \
	    $j [dict get $map CLK] [Num [expr {$vdd / 2.0}]] [Num [expr {($te - 1.0) * 1e-12}]] \
	    $out [Num [expr {$vdd / 2.0}]] [Num [expr {$te * 1e-12}]] $dir]
	lappend meas [format ".meas tran b_%d FIND v(%s) AT=%s" $j $out [Num [expr {($te - 20.0) * 1e-12}]]]
	lappend meas [format ".meas tran f_%d FIND v(%s) AT=%s" $j $out [Num [expr {($te + $p - 20.0) * 1e-12}]]]
	incr j
    }
    dict set map MEAS [join $meas \n]
    dict set map T_STEP 1e-12
    dict set map T_STOP [Num [expr {(700.0 + 3 * $j * $p) * 1e-12}]]
    dict set map T_MAX 2e-12
    return [list [::clash::deck::fill pb_constraint $map] [list $expect $trials]]
}

# ::clash::playback::Monotone --
#	Error unless the ramps {t r level} follow one another in time (an
#	offset too large for the timeline would reorder them).
proc ::clash::playback::Monotone {ramps what} {
    set end -1e30
    foreach r $ramps {
	lassign $r t dur
	if {$t < $end} {
	    ::clash::error [list PLAYBACK TIMELINE $what $t] "$what ramps overlap at $t ps: an offset is too large for the timeline"
	}
	set end [expr {$t + $dur}]
    }
}

# ::clash::playback::Trials --
#	The trials of a constraintDeck run: list of {captured delay_ps}, the
#	reference first.  An output not at the opposite level before its
#	trial edge is an error (the run did not set the flop up).
proc ::clash::playback::Trials {res info vdd what} {
    lassign $info expect trials
    set out {}
    set j 0
    foreach tr $trials {
	foreach k [list d_$j b_$j f_$j] {
	    if {![dict exists $res $k]} {
		::clash::error [list PLAYBACK MEAS $k] "$what: measurement $k is missing"
	    }
	}
	if {[Level [dict get $res b_$j] $vdd] ne [expr {!$expect}]} {
	    ::clash::error [list PLAYBACK STATE $what $j] \
		"$what trial $j: output at [dict get $res b_$j] V before the edge, not at the other level"
	}
	set cap [expr {[Level [dict get $res f_$j] $vdd] eq $expect}]
	lappend out [list $cap [expr {[dict get $res d_$j] * 1e12}]]
	incr j
    }
    return $out
}

# ::clash::playback::ConstraintAt --
#	A constraint table's value at (data slew, clock slew) ps
#	(TemplateAt: the template's variable_1 says which index is which).
proc ::clash::playback::ConstraintAt {grp tree dSlew cSlew} {
    return [TemplateAt $grp $tree {constrained_pin_transition related_pin_transition} \
	$dSlew $cSlew "names neither pin's transition"]
}

# ::clash::playback::TemplateAt --
#	A 2-D table's value at (a, b), where names {va vb} are the template
#	variables that a and b are values of: the template's variable_1 says
#	which index holds which; one that names neither is an error (what:
#	the message's end).
proc ::clash::playback::TemplateAt {grp tree names a b what} {
    set name [lindex $grp 1 0]
    set tmpl [lindex [::clash::liberty::find $tree [list [list lu_table_template $name]]] 0]
    set v1 [expr {$tmpl eq "" ? "" : [::clash::liberty::get $tmpl variable_1 {}]}]
    lassign $names va vb
    if {$v1 eq $va} {return [TableAt $grp $tree $a $b]}
    if {$v1 eq $vb} {return [TableAt $grp $tree $b $a]}
    ::clash::error [list PLAYBACK TEMPLATE $name] "template $name: variable_1 \"$v1\" $what"
}

# ::clash::playback::WrittenConstraints --
#	The written setup and hold values of the data pin to the clock's
#	edge (rising|falling) at o's points: kind -> table -> point -> value
#	(a missing group or table is an error).
proc ::clash::playback::WrittenConstraints {o tree cellNode edge} {
    set w {}
    foreach kind {setup hold} {
	set g [ArcGroup $cellNode [dict get $o data] [dict get $o clock] ${kind}_$edge]
	foreach tab {rise_constraint fall_constraint} {
	    set tg [Kind $g $tab]
	    if {$tg eq ""} {
		::clash::error [list PLAYBACK MISSING $kind $tab] "no written ${kind}_$edge $tab"
	    }
	    foreach p [dict get $o points] {
		dict set w $kind $tab $p [ConstraintAt $tg $tree {*}$p]
	    }
	}
    }
    return $w
}

# ::clash::playback::Finish --
#	A check's verdict with its margin, run count and indistinct items.
proc ::clash::playback::Finish {out m runs indistinct} {
    dict set out margin $m
    dict set out runs $runs
    dict set out indistinct $indistinct
    return $out
}

# ::clash::playback::indistinct --
#	The wrong values a margin m (ps) cannot tell from the written value
#	w: each of {name value} in others (2w, w/2, the other edge's and the
#	other kind's value) that lies within 2m of w (the check passes where
#	the true value is within m of the trial edges, so only values at
#	least 2m from w are caught in every case).
# Returns the list of names.
proc ::clash::playback::indistinct {w m others} {
    set out {}
    foreach {name v} $others {
	if {abs($v - $w) < 2.0 * $m} {lappend out $name}
    }
    return $out
}

# ::clash::playback::constraints --
#	Check 2: setup_rising and hold_rising of the data pin (rise_constraint
#	for the data rising, fall_constraint for it falling) at table points
#	{data slew, clock slew} (ps): one pb_constraint run per arc and point
#	with a reference trial, a trial at the written value plus the margin
#	(must pass) and one at it minus the margin (must fail).  Options: the
#	cell options, -points, -margin ps (default the constraint class's
#	abs), -load fF (default least: the library's grid's least load,
#	FromGrid), -far ps (the reference trial's offset).
# Returns the constraintVerdict dict plus margin, runs, and indistinct
#	(item -> wrong values the margin cannot tell apart).
proc ::clash::playback::constraints {lib args} {
    lassign [LibSetup $lib [dict create points {{10 10} {160 40}} \
	margin [dict get [tol constraint] abs] load least far 400] $args {ff 1}] o tree cellNode
    set o [FromGrid $o $tree $lib [dict get $o clock]]
    set vdd [dict get [::clash::deck::corner [dict get $o corner]] vdd]
    set m [dict get $o margin]
    set cell [Cell $o]
    set w [WrittenConstraints $o $tree $cellNode rising]
    set decks {}
    set jobs {}
    dict for {kind tabs} $w {
	dict for {tab pts} $tabs {
	    dict for {p v} $pts {
		set dr [expr {$tab eq "rise_constraint"}]
		lassign [constraintDeck $o $cell $kind $dr {*}$p [list [expr {$v + $m}] [expr {$v - $m}]]] d info
		lappend decks $d
		lappend jobs [list "${kind}_rising $tab [join $p /]" $v $info]
	    }
	}
    }
    set cases {}
    foreach job $jobs res [::clash::sim::runMany $decks -label pb-constraint] {
	lassign $job name v info
	lassign [Trials $res $info $vdd $name] ref plus minus
	if {![lindex $ref 0]} {
	    ::clash::error [list PLAYBACK STATE $name] "$name: the reference trial (data far from the edge) did not capture"
	}
	lappend cases [list $name $v $m [lindex $ref 1] $plus $minus]
    }
    return [Finish [constraintVerdict $cases] $m [llength $decks] [Indistinct $w $m]]
}

# ::clash::playback::Indistinct --
#	indistinct for every written value: w is kind -> table -> point ->
#	value, edge the clock edge the items are named by (rising|falling).
#	The wrong values are 2x, x/2, the other table's value at the point
#	(swapped edge) and the other kind's (setup for hold); with across 1
#	also the other points' values (min for max over the slews).
#	Returns item name -> list of wrong-value names.
proc ::clash::playback::Indistinct {w m {edge rising} {across 0}} {
    set out {}
    dict for {kind tabs} $w {
	set okind [expr {$kind eq "setup" ? "hold" : "setup"}]
	dict for {tab pts} $tabs {
	    set otab [expr {$tab eq "rise_constraint" ? "fall_constraint" : "rise_constraint"}]
	    dict for {p v} $pts {
		set others [list 2x [expr {2.0 * $v}] x/2 [expr {$v / 2.0}] \
		    "$kind $otab" [dict get $w $kind $otab $p] "$okind $tab" [dict get $w $okind $tab $p]]
		if {$across} {
		    dict for {q x} $pts {
			if {$q ne $p} {lappend others "point [join $q /]" $x}
		    }
		}
		dict set out "${kind}_$edge $tab [join $p /]" [indistinct $v $m $others]
	    }
	}
    }
    return $out
}
