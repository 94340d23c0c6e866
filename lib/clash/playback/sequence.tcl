# sequence.tcl --
#
#	The playback's sequence decks (templates/deck/pb_power.sp), read by
#	the power check (power.tcl) and the figures check (figures.tcl): a
#	long run of clock and data edges in which each measured edge has its
#	own samples of the supply charge meters and of the output, and every
#	transistor's drain-terminal current is written to the run's raw file
#	(::clash::sim keeps it; crowbar.tcl reads it).
#
#	Samples of a measured edge (ps from the start of its ramp): s and e,
#	the ends of its window (the namespace's lead: 20 ps before its ramp
#	and 20 ps before the next edge's ramp), q0 and q1, the ends of its
#	quiet window (the namespace's quiet: 100 to 20 ps before its ramp).

# ::clash::playback::SeqDeck --
#	A pb_power deck.  events: list of dicts {pin clock|data level 0|1 at
#	t_ps ramp r_ps samples {name offset_ps ...}}; o: options with clock
#	data out load; cell: Cell dict.  Levels start at o's c0 and d0.
# Returns the deck text; sample k of event i is read as qvdd_<i>_<k>,
#	qvss_<i>_<k> (fC) and o_<i>_<k> (volts).
proc ::clash::playback::SeqDeck {o cell events} {
    set map [Common $o $cell]
    set vdd [dict get $map VDD]
    set ramps [dict create clock {} data {}]
    set meas {}
    set i 0
    set last 0.0
    foreach ev $events {
	dict lappend ramps [dict get $ev pin] [list [dict get $ev at] [dict get $ev ramp] [dict get $ev level]]
	foreach {name off} [dict get $ev samples] {
	    set t [expr {[dict get $ev at] + $off}]
	    set last [expr {max($last, $t)}]
	    set at [Num [expr {$t * 1e-12}]]
	    foreach m {qvdd qvss} {
		lappend meas ".meas tran ${m}_${i}_$name FIND v(pb$m) AT=$at"
	    }
	    lappend meas ".meas tran o_${i}_$name FIND v([string tolower [dict get $o out]]) AT=$at"
	}
	incr i
    }
    dict set map SAVE [join [lmap c [dict get $cell currents] {lindex $c 1}]]
    dict set map CLK [string tolower [dict get $o clock]]
    dict set map D [string tolower [dict get $o data]]
    dict set map OUT [string tolower [dict get $o out]]
    dict set map CLK_PWL [Pwl [dict get $o c0] [dict get $ramps clock] $vdd]
    dict set map D_PWL [Pwl [dict get $o d0] [dict get $ramps data] $vdd]
    dict set map LOAD [Num [expr {[dict get $o load] * 1e-15}]]
    dict set map MEAS [join $meas \n]
    dict set map T_STEP 1e-12
    dict set map T_STOP [Num [expr {($last + 20.0) * 1e-12}]]
    # Largest step 0.5 ps: the crowbar charge of a fast edge needs it (QN
    # rise at 10 ps, 1.44 fF, Ps played with tau 341.3 ps: 0.01803 fJ
    # with 2 ps, 0.01872 with 1 ps, 0.01878 with 0.5 ps, 0.01879 with
    # 0.25 ps; CLASH's report 0.01882).
    dict set map T_MAX 0.5e-12
    return [::clash::deck::fill pb_power $map]
}

# ::clash::playback::Charge --
#	Charge (fC) of meter m between samples a and b of an event result.
proc ::clash::playback::Charge {ev m a b} {
    return [expr {[dict get $ev q $b $m] - [dict get $ev q $a $m]}]
}

# ::clash::playback::Samples --
#	The samples of a measured edge whose next edge's ramp starts gap ps
#	after its own: {s -lead e gap-lead q0 .. q1 ..} (see the file
#	header).
proc ::clash::playback::Samples {gap} {
    variable lead
    variable quiet
    return [list s [expr {-$lead}] e [expr {$gap - $lead}] \
	q0 [lindex $quiet 0] q1 [lindex $quiet 1]]
}

# ::clash::playback::EdgeEvents --
#	Events of the output-power deck at one (slew ps, load fF) point:
#	five clock cycles capturing 1 0 1 0 1 (the first one sets the state,
#	the next four are measured); the clock is high for H = ramp + 600 +
#	25*load ps and low for 800 ps, the data changes halfway through the
#	low phase in 25 ps.  A measured rise has the samples of the file
#	header (its next edge is the clock fall, H ps later).
proc ::clash::playback::EdgeEvents {slew load} {
    set r [expr {$slew / 0.8}]
    set h [expr {$r + 600.0 + 25.0 * $load}]
    set p [expr {$h + 800.0}]
    set events {}
    set lv {1 0 1 0 1}
    for {set k 0} {$k < 5} {incr k} {
	set t [expr {300.0 + $k * $p}]
	set smp [expr {$k ? [Samples $h] : {}}]
	lappend events [dict create pin clock level 1 at $t ramp $r samples $smp measure [expr {$k > 0}]]
	lappend events [dict create pin clock level 0 at [expr {$t + $h}] ramp 25.0 samples {} measure 0]
	set next [lindex $lv [expr {$k + 1}]]
	if {$next ne ""} {
	    lappend events [dict create pin data level $next at [expr {$t + $h + 400.0}] \
		ramp 25.0 samples {} measure 0]
	}
    }
    return $events
}

# ::clash::playback::HiddenSeq --
#	The hidden-power sequence {pin level} from clock 0, data 1: two
#	warm-up clock edges, then every hidden clock edge under each data and
#	output level (each clock fall once after a clock rise that changed the
#	output and once after one that did not, where the levels allow), data
#	edges under a high and a low clock with the output at each level, and
#	the clock rises that do change the output (their when-groups must then
#	be written as zero).
proc ::clash::playback::HiddenSeq {} {
    return {
	{clock 1} {clock 0}
	{clock 1} {data 0} {data 1} {data 0} {clock 0} {data 1} {data 0}
	{clock 1} {clock 0} {clock 1} {data 1} {clock 0} {data 0} {data 1}
	{clock 1} {clock 0} {clock 1} {clock 0} {clock 1} {data 0} {clock 0}
	{data 1} {data 0} {clock 1} {data 1} {clock 0} {data 0} {clock 1}
	{clock 0} {data 1} {clock 1} {data 0} {clock 0} {data 1} {clock 1}
	{clock 0}
    }
}

# ::clash::playback::HiddenEvents --
#	Events of the hidden-power deck at one slew (ps): each edge of
#	HiddenSeq ramps in slew / 0.8 and the next one starts 600 ps after
#	its ramp ends; all but the two warm-up edges are measured, with the
#	samples of the file header.
proc ::clash::playback::HiddenEvents {slew} {
    set r [expr {$slew / 0.8}]
    set g [expr {$r + 600.0}]
    set events {}
    set i 0
    foreach e [HiddenSeq] {
	lassign $e pin level
	set m [expr {$i >= 2}]
	set smp [expr {$m ? [Samples $g] : {}}]
	lappend events [dict create pin $pin level $level at [expr {300.0 + $i * $g}] \
	    ramp $r samples $smp measure $m]
	incr i
    }
    return $events
}

# ::clash::playback::powerDeck --
#	The output-power deck of one point (slew ps, load fF).
# Returns {deck events}.
proc ::clash::playback::powerDeck {o cell slew load} {
    set events [EdgeEvents $slew $load]
    set o [dict merge $o [dict create c0 0 d0 1 load $load]]
    return [list [SeqDeck $o $cell $events] $events]
}

# ::clash::playback::hiddenDeck --
#	The hidden-power deck of one slew (ps); o's load (fF) on the output.
# Returns {deck events}.
proc ::clash::playback::hiddenDeck {o cell slew} {
    set events [HiddenEvents $slew]
    set o [dict merge $o [dict create c0 0 d0 1]]
    return [list [SeqDeck $o $cell $events] $events]
}

# ::clash::playback::Measured --
#	The results of the measured events of a run (those with samples).
proc ::clash::playback::Measured {o res events vdd} {
    set keep {}
    set i 0
    foreach e $events {
	if {[dict get $e measure]} {lappend keep $i}
	incr i
    }
    return [SeqResultAt $o $res $events $keep $vdd]
}

# ::clash::playback::SeqResultAt --
#	The event results (EventResult) of the event indexes in keep (levels
#	before each event still follow every event).
proc ::clash::playback::SeqResultAt {o res events keep vdd} {
    set lv [dict create clock [dict get $o c0] data [dict get $o d0]]
    set out {}
    set i 0
    foreach ev $events {
	if {$i in $keep} {
	    lappend out [EventResult $o $res $ev $i $lv $vdd]
	}
	dict set lv [dict get $ev pin] [dict get $ev level]
	incr i
    }
    return $out
}

# ::clash::playback::EventResult --
#	One measured event: {pin edge state outBefore outAfter moved q}; q
#	holds per sample {qvdd fC qvss fC o volts t ps}.
proc ::clash::playback::EventResult {o res ev i lv vdd} {
    set q {}
    foreach {name off} [dict get $ev samples] {
	foreach m {qvdd qvss o} {
	    set key ${m}_${i}_$name
	    if {![dict exists $res $key]} {
		::clash::error [list PLAYBACK MEAS $key] "playback run: measurement $key is missing"
	    }
	    dict set q $name $m [dict get $res $key]
	}
	dict set q $name t [expr {[dict get $ev at] + $off}]
    }
    set ob [Level [dict get $q s o] $vdd]
    set oa [Level [dict get $q e o] $vdd]
    set state [dict create [dict get $o clock] [dict get $lv clock] \
	[dict get $o data] [dict get $lv data] [dict get $o out] $ob]
    return [dict create pin [dict get $o [dict get $ev pin]] \
	edge [expr {[dict get $ev level] ? "rise" : "fall"}] state $state \
	outBefore $ob outAfter $oa moved [expr {$ob ne $oa}] q $q]
}
