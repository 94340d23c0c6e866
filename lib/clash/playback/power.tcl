# power.tcl --
#
#	Check 3 of ::clash::playback: the output's rise_power / fall_power
#	related to the clock, and the hidden power of the clock and data
#	pins per when and pg pin, written in a Liberty file, against the
#	supply charges of the sequence decks (sequence.tcl) read over each
#	edge's own window.

# ::clash::playback::Energies --
#	The kit-convention group energies (fJ) of one event: {VDD e VSS e}.
#	vdd volts; load fF on the output (its C*Vdd^2 comes off VDD on a
#	rising output, off VSS on a falling one).
proc ::clash::playback::Energies {ev vdd load} {
    set ev_ [expr {$vdd * [Charge $ev qvdd s e]}]
    set es [expr {$vdd * [Charge $ev qvss s e]}]
    set el [expr {$load * $vdd * $vdd}]
    if {[dict get $ev moved]} {
	if {[dict get $ev outAfter] eq "1"} {
	    set ev_ [expr {$ev_ - $el}]
	} else {
	    set es [expr {$es - $el}]
	}
    }
    return [dict create VDD [expr {$ev_ / 2.0}] VSS [expr {$es / 2.0}]]
}

# ::clash::playback::PowerGroups --
#	The internal_power groups of a pin: list of {when related pg node}
#	(when and related_pin "" where absent).
proc ::clash::playback::PowerGroups {cellNode pin} {
    set out {}
    foreach ip [::clash::liberty::find $cellNode [list [list pin $pin] internal_power]] {
	lappend out [list [::clash::liberty::get $ip when {}] \
	    [::clash::liberty::get $ip related_pin {}] \
	    [::clash::liberty::get $ip related_pg_pin {}] $ip]
    }
    return $out
}

# ::clash::playback::Kind --
#	The rise_power or fall_power child of an internal_power group, or {}.
proc ::clash::playback::Kind {ip kind} {
    return [lindex [::clash::liberty::find $ip [list $kind]] 0]
}

# ::clash::playback::EdgeRows --
#	Rows (tableVerdict) of the output's internal power related to the
#	clock at one point: evs the point's measured events, slew ps, load fF.
proc ::clash::playback::EdgeRows {o tree cellNode evs slew load vdd} {
    set groups [lsearch -all -inline -index 1 -exact \
	[PowerGroups $cellNode [dict get $o out]] [dict get $o clock]]
    set rows {}
    foreach pg {VDD VSS} {
	set g [lsearch -inline -index 2 -exact $groups $pg]
	foreach kind {rise_power fall_power} lvl {1 0} {
	    set name "[dict get $o out] $kind $pg $slew/$load"
	    set node [expr {$g eq "" ? "" : [Kind [lindex $g 3] $kind]}]
	    if {$node eq ""} {
		::clash::error [list PLAYBACK MISSING $name] "no written $name (internal_power of [dict get $o out] related to [dict get $o clock], $pg)"
	    }
	    set w [TableAt $node $tree $slew $load]
	    set m {}
	    foreach ev $evs {
		if {[dict get $ev moved] && [dict get $ev outAfter] eq $lvl} {
		    lappend m [dict get [Energies $ev $vdd $load] $pg]
		}
	    }
	    lappend rows [list $name $w [expr {[llength $m] ? $m : "none"}] edgePower]
	}
    }
    return $rows
}

# ::clash::playback::HiddenRows --
#	Rows of the pin-level (no related_pin) internal power of the clock
#	and data pins at one slew: each written when group and pg pin
#	against the events of that pin, edge and state.  A group whose events
#	all change the output must be written as zero (judged against 0); a
#	group with no such event, or with events that do and do not change
#	the output, fails (measured "none").
proc ::clash::playback::HiddenRows {o tree cellNode evs slew vdd load} {
    set rows {}
    foreach pin [list [dict get $o clock] [dict get $o data]] {
	foreach g [PowerGroups $cellNode $pin] {
	    lassign $g when rel pg ip
	    if {$rel ne ""} continue
	    foreach kind {rise_power fall_power} edge {rise fall} {
		set node [Kind $ip $kind]
		if {$node eq ""} continue
		set name "$pin $kind $pg when {$when} $slew"
		set w [TableAt $node $tree $slew]
		set m {}
		set moved {}
		foreach ev $evs {
		    if {[dict get $ev pin] ne $pin || [dict get $ev edge] ne $edge} continue
		    if {$when ne "" && ![whenTrue $when [dict get $ev state]]} continue
		    lappend moved [dict get $ev moved]
		    lappend m [dict get [Energies $ev $vdd $load] $pg]
		}
		set kinds [lsort -unique $moved]
		if {$kinds eq "1"} {
		    set m 0.0
		} elseif {$kinds ne "0"} {
		    set m none
		}
		lappend rows [list $name $w $m hiddenPower]
	    }
	}
    }
    return $rows
}

# ::clash::playback::power --
#	Check 3: the output's rise_power / fall_power related to the clock
#	at grid points and the hidden power of the clock and data pins per
#	when and pg pin at grid slews, written in lib, against pb_power runs
#	(powerDeck, hiddenDeck).  Options: the cell options, -points {{slew
#	load} ..} (ps, fF; grid points of the written tables), -slews {ps
#	..} (hidden power), -load fF (output load of the hidden runs; 0 by
#	default, as CLASH's hidden-power decks run them, so that the figures
#	check's hidden decks are these same runs).
# Returns the tableVerdict dict plus runs (decks run).
proc ::clash::playback::power {lib args} {
    lassign [LibSetup $lib {points {{10 1.44} {160 23.04}} slews {10 160} load 0} $args {ff 1}] o tree cellNode
    set vdd [dict get [::clash::deck::corner [dict get $o corner]] vdd]
    set cell [Cell $o]
    set decks {}
    set jobs {}
    foreach p [dict get $o points] {
	lassign [powerDeck $o $cell {*}$p] d e
	lappend decks $d
	lappend jobs [list edge $p $e]
    }
    foreach s [dict get $o slews] {
	lassign [hiddenDeck $o $cell $s] d e
	lappend decks $d
	lappend jobs [list hidden $s $e]
    }
    set rows {}
    foreach job $jobs res [::clash::sim::runMany $decks -label pb-power] {
	lassign $job kind p events
	if {$kind eq "edge"} {
	    set evs [Measured [dict merge $o {c0 0 d0 1}] $res $events $vdd]
	    lappend rows {*}[EdgeRows $o $tree $cellNode $evs {*}$p $vdd]
	} else {
	    set evs [Measured [dict merge $o {c0 0 d0 1}] $res $events $vdd]
	    lappend rows {*}[HiddenRows $o $tree $cellNode $evs $p $vdd [dict get $o load]]
	}
    }
    return [dict merge [tableVerdict $rows] [dict create runs [llength $decks]]]
}
