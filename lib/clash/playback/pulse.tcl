# pulse.tcl --
#
#	Check 8 of ::clash::playback: min_pulse_width of the clock pin (the
#	timing groups of the clock related to itself, one per when) at table
#	points, one run (templates/deck/pb_pulse.sp) per when, table and
#	clock transition.  rise_constraint is the high pulse, fall_constraint
#	the low pulse: a flop has both, a latch the pulse of its enable's
#	active level only (a table written for the other level fails).
#	CLASH's criterion, applied with the playback's own timeline: from a
#	state where the pulse should store a new value (a wide pulse with the
#	data at the old level stored it, then the data took the new level
#	with the clock at its base level), a pulse of width w (50% to 50%)
#	with both ramps of the clock's transition passes when the output
#	read late (400 ps after the pulse's last ramp) shows the new value.
#	when "D" means the data at 1 during the pulse (the new value 1), "!D"
#	at 0.  The search starts at w = the transition (the narrowest pulse
#	whose ramps reach the 10% and 90% thresholds); a written value at
#	that floor must pass there and at it plus the margin; any other
#	value must pass at value + margin and fail at value - margin; a
#	value below the floor fails.  A factor of 2 is caught where the
#	value is at least 2 margins from the floor's other side (x2: the
#	trial at 2v - m stores; x/2: below the floor, or v/2 + m does not
#	store), the high pulse written for the low one (swapped edge) or one
#	when's table for the other's where they differ by 2 margins;
#	indistinct names the rest.

# ::clash::playback::pulseFloor --
#	1 where a written width (ps) is the transition floor (the transition
#	itself, to the written number's rounding: 0.0005 ps + 1e-6 of it).
proc ::clash::playback::pulseFloor {written transition} {
    foreach v [list $written $transition] {
	if {![::clash::isNumber $v]} {::clash::error [list PLAYBACK VALUE $v] "not a number: \"$v\""}
    }
    return [expr {abs($written - $transition) <= 0.0005 + 1e-6 * abs($transition)}]
}

# ::clash::playback::pulseWidths --
#	The two trial widths (ps) of a written width: {plus other}, plus =
#	written + margin (must store); other = written at the floor (must
#	store), else written - margin (must not).
proc ::clash::playback::pulseWidths {written transition margin} {
    set other [expr {[pulseFloor $written $transition] ? $written : $written - $margin}]
    return [list [expr {$written + $margin}] $other]
}

# ::clash::playback::pulseVerdict --
#	Judge pulse trials.  cases: list of {name written transition margin
#	plusPass otherPass} (the trials at pulseWidths): at the floor both
#	must pass; above it plus must pass and other fail; below it the item
#	fails.
# Returns the Summary dict; each item {written transition margin floor
#	plusPass otherPass ok}.
proc ::clash::playback::pulseVerdict {cases} {
    set items {}
    foreach c $cases {
	lassign [CaseRow $c {name written transition margin plusPass otherPass} 2] name w tr m pp op
	set floor [pulseFloor $w $tr]
	if {$floor} {
	    set ok [expr {$pp && $op}]
	} elseif {$w < $tr} {
	    set ok 0
	} else {
	    set ok [expr {$pp && !$op}]
	}
	dict set items $name [dict create written $w transition $tr margin $m floor $floor \
	    plusPass $pp otherPass $op ok $ok]
    }
    return [Summary $items]
}

# ::clash::playback::PulseLevel --
#	The data level (0|1) a min_pulse_width group's when holds at: the
#	when must be true for exactly one level of the data pin.
proc ::clash::playback::PulseLevel {when data} {
    set t [lmap v {0 1} {whenTrue $when [dict create $data $v]}]
    if {[lsort $t] ne {0 1}} {
	::clash::error [list PLAYBACK WHEN $when] \
	    "min_pulse_width when \"$when\" does not name one level of $data"
    }
    return [lsearch $t 1]
}

# ::clash::playback::PulsePwl --
#	PWL points "t v ..." (seconds, volts) of a clock at base level b
#	(0|1) with pulses {t50 w r} (ps: first ramp's 50% time, width 50% to
#	50%, ramp 0-100% time) to the other level; a pulse narrower than its
#	ramp is a triangle whose peak is where the two ramps meet.
proc ::clash::playback::PulsePwl {b pulses vdd} {
    set lo [expr {$b * $vdd}]
    set hi [expr {(1 - $b) * $vdd}]
    set out [list 0 $lo]
    foreach p $pulses {
	lassign $p t50 w r
	set s [expr {$t50 - $r / 2.0}]
	set e [expr {$t50 + $w + $r / 2.0}]
	lappend out [Num [expr {$s * 1e-12}]] $lo
	if {$w >= $r} {
	    lappend out [Num [expr {($s + $r) * 1e-12}]] $hi [Num [expr {($e - $r) * 1e-12}]] $hi
	} else {
	    set f [expr {0.5 + $w / (2.0 * $r)}]
	    lappend out [Num [expr {($t50 + $w / 2.0) * 1e-12}]] [Num [expr {$lo + $f * ($hi - $lo)}]]
	}
	lappend out [Num [expr {$e * 1e-12}]] $lo
    }
    return [join $out]
}

# ::clash::playback::pulseDeck --
#	The deck of one pulse table point: level 1 (high pulse) or 0 (low),
#	new the data level during the pulse (the value it should store),
#	trans ps the clock's transition, widths ps the trials.  Each trial:
#	the data takes the old level, a 400 ps pulse stores it, the data
#	takes the new level, the trial pulse; b_<j> reads the output before
#	the trial pulse, f_<j> late after it.  o: cell options (invert,
#	load, tmax).
# Returns {deck info}: info {expect old widths}, the output's levels.
proc ::clash::playback::pulseDeck {o cell level new trans widths} {
    set map [Common $o $cell]
    set vdd [dict get $map VDD]
    set inv [dict get $o invert]
    set old [expr {!$new}]
    set r [expr {$trans / 0.8}]
    set len [expr {2000.0 + 2 * $r + [::tcl::mathfunc::max {*}$widths]}]
    set out [string tolower [dict get $o out]]
    set pulses {}
    set dat {}
    set meas {}
    set j 0
    foreach w $widths {
	if {!($w > 0)} {
	    ::clash::error [list PLAYBACK VALUE $w] "pulse width $w ps is not positive"
	}
	set t0 [expr {300.0 + $j * $len}]
	lappend dat [list $t0 25.0 $old]
	lappend pulses [list [expr {$t0 + 200.0 + $r / 2.0}] 400.0 $r]
	lappend dat [list [expr {$t0 + 800.0 + $r}] 25.0 $new]
	set t50 [expr {$t0 + 1200.0 + $r / 2.0}]
	lappend pulses [list $t50 $w $r]
	set tl [expr {$t50 + $w + $r / 2.0 + 400.0}]
	lappend meas [format ".meas tran b_%d FIND v(%s) AT=%s" $j $out [Num [expr {($t50 - $r / 2.0 - 20.0) * 1e-12}]]]
	lappend meas [format ".meas tran f_%d FIND v(%s) AT=%s" $j $out [Num [expr {$tl * 1e-12}]]]
	incr j
    }
    set map [TrialMap $map $o [PulsePwl [expr {!$level}] $pulses $vdd] [Pwl $new $dat $vdd] $meas \
	[expr {300.0 + $j * $len}]]
    return [list [::clash::deck::fill pb_pulse $map] [list [expr {$new ^ $inv}] [expr {$old ^ $inv}] $widths]]
}

# ::clash::playback::PulseTrials --
#	One 0|1 per trial of a pulseDeck run (res: .meas dict): the output
#	read late at the new level.  An output not at its old level before
#	the trial pulse, or a measurement missing, is an error.
proc ::clash::playback::PulseTrials {res info vdd what} {
    lassign $info expect old widths
    set out {}
    set j 0
    foreach w $widths {
	foreach k [list b_$j f_$j] {
	    if {![dict exists $res $k] || ![::clash::isNumber [dict get $res $k]]} {
		::clash::error [list PLAYBACK MEAS $k] "$what: measurement $k is missing"
	    }
	}
	if {[Level [dict get $res b_$j] $vdd] ne $old} {
	    ::clash::error [list PLAYBACK STATE $what $j] \
		"$what trial $j: output at [dict get $res b_$j] V before the pulse, not at its old level"
	}
	lappend out [expr {[Level [dict get $res f_$j] $vdd] eq $expect}]
	incr j
    }
    return $out
}

# ::clash::playback::PulseTables --
#	The written min_pulse_width tables of the clock pin: a list of {when
#	table group level} (level 1 for rise_constraint, the high pulse).
#	Each group must have the tables its cell has (flop: both; latch: its
#	enable's active level); a missing one is an error, an extra one is
#	listed in extra ({when table}).
# Returns {tables extra}.
proc ::clash::playback::PulseTables {o cellNode} {
    set clk [dict get $o clock]
    set want [expr {[dict get $o kind] eq "ff" ? {1 0} : [list [dict get $o active]]}]
    set tables {}
    set extra {}
    set n 0
    foreach t [::clash::liberty::find $cellNode [list [list pin $clk] timing]] {
	if {[::clash::liberty::get $t related_pin {}] ne $clk} continue
	if {[::clash::liberty::get $t timing_type {}] ne "min_pulse_width"} continue
	incr n
	set when [::clash::liberty::get $t when {}]
	foreach {tab lv} {rise_constraint 1 fall_constraint 0} {
	    set g [Kind $t $tab]
	    if {$g ne "" && $lv in $want} {
		lappend tables [list $when $tab $g $lv]
	    } elseif {$g ne ""} {
		lappend extra [list $when $tab]
	    } elseif {$lv in $want} {
		::clash::error [list PLAYBACK MISSING min_pulse_width $when $tab] \
		    "no written min_pulse_width $tab when \"$when\""
	    }
	}
    }
    if {!$n} {
	::clash::error [list PLAYBACK MISSING min_pulse_width] "pin $clk: no min_pulse_width group"
    }
    return [list $tables $extra]
}

# ::clash::playback::minPulse --
#	Check 8: min_pulse_width (file header) at the clock transitions
#	-points (ps; default 10 40 160): one pulseDeck run per when, table
#	and point.  Options: the cell options, -points, -margin ps (default
#	the pulse class's abs), -load fF (default least: the library's
#	grid's least load, FromGrid), -tmax ps (1).
# Returns the pulseVerdict dict (plus an item "<when> <table>" failing
#	for each table the cell should not have) plus margin, runs and
#	indistinct (item -> wrong values nearer than twice the margin).
proc ::clash::playback::minPulse {lib args} {
    lassign [LibSetup $lib [dict create points {10 40 160} \
	margin [dict get [tol pulse] abs] load least tmax 1.0] $args] o tree cellNode
    set o [FromGrid $o $tree $lib [dict get $o clock]]
    lassign [PulseTables $o $cellNode] tables extra
    set vdd [dict get [::clash::deck::corner [dict get $o corner]] vdd]
    set m [dict get $o margin]
    set cell [Cell $o]
    set decks {}
    set jobs {}
    set w {}
    foreach tb $tables {
	lassign $tb when tab g lv
	set new [PulseLevel $when [dict get $o data]]
	foreach p [dict get $o points] {
	    set v [TableAt $g $tree $p]
	    dict set w "when $when $tab" $p $v
	    lassign [pulseDeck $o $cell $lv $new $p [pulseWidths $v $p $m]] d info
	    lappend decks $d
	    lappend jobs [list "min_pulse_width when $when $tab $p" $v $p $info]
	}
    }
    set cases {}
    foreach job $jobs res [::clash::sim::runMany $decks -label pb-pulse] {
	lassign $job name v p info
	lappend cases [list $name $v $p $m {*}[PulseTrials $res $info $vdd $name]]
    }
    set out [pulseVerdict $cases]
    foreach x $extra {
	dict set out items "min_pulse_width when [lindex $x 0] [lindex $x 1]" \
	    [dict create written table expected none ok 0]
    }
    set out [dict merge $out [Summary [dict get $out items]]]
    return [Finish $out $m [llength $decks] [PulseIndistinct $w $m]]
}

# ::clash::playback::PulseIndistinct --
#	The wrong values a pulse item cannot tell from its written value: w
#	is "when <w> <table>" -> point -> value; the wrong values are 2x,
#	x/2, the other table's and the other when's value at the point.  A
#	wrong value below the floor is always caught; two values both at the
#	floor are the same; otherwise a wrong value within 2 margins is
#	indistinct.  Returns item -> names.
proc ::clash::playback::PulseIndistinct {w m} {
    set out {}
    dict for {key pts} $w {
	dict for {p v} $pts {
	    set others [list 2x [expr {2.0 * $v}] x/2 [expr {$v / 2.0}]]
	    dict for {k2 pts2} $w {
		if {$k2 ne $key} {lappend others $k2 [dict get $pts2 $p]}
	    }
	    set names {}
	    foreach {n x} $others {
		if {$x < $p && ![pulseFloor $x $p]} continue
		if {[pulseFloor $x $p] && [pulseFloor $v $p]} {lappend names $n; continue}
		if {abs($x - $v) < 2.0 * $m} {lappend names $n}
	    }
	    dict set out "min_pulse_width $key $p" $names
	}
    }
    return $out
}
