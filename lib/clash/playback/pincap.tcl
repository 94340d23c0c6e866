# pincap.tcl --
#
#	Check 5 of ::clash::playback: the written rise_capacitance,
#	fall_capacitance and capacitance of each input pin, against a step
#	through 50 kohm into the pin (templates/deck/pb_pincap.sp) in each
#	state of the other inputs.

# ::clash::playback::pinCapDeck --
#	The deck of one input pin with the other inputs held (held: dict pin
#	-> 0|1); the clock pin gets a first pulse (o: cell options).
# Returns the deck text.
proc ::clash::playback::pinCapDeck {o cell pin held} {
    set corner [::clash::deck::corner [dict get $o corner]]
    set vdd [dict get $corner vdd]
    set p [string tolower $pin]
    set pre {}
    if {$pin eq [dict get $o clock]} {
	set pre [list [Num 100e-12] 0 [Num 110e-12] $vdd [Num 300e-12] $vdd [Num 310e-12] 0]
    }
    set step [concat [list 0 0] $pre [list [Num 1e-9] 0 [Num 1.001e-9] $vdd \
	[Num 2e-9] $vdd [Num 2.001e-9] 0]]
    set hold {}
    dict for {q v} $held {
	lappend hold "vpbhold_[string tolower $q] [string tolower $q] 0 [expr {$v ? $vdd : 0}]"
    }
    return [::clash::deck::fill pb_pincap [dict create MODEL [dict get $corner model] \
	TEMP [dict get $corner temp] CELL [dict get $cell text] VDD $vdd RES 50000 \
	STEP_PWL [join $step] PIN $p HOLD [join $hold \n] \
	T_UP [Num 1e-9] T_UP_END [Num 1.6e-9] T_DOWN [Num 2e-9] T_DOWN_END [Num 2.6e-9] \
	T_STEP [Num 1e-12] T_STOP [Num 2.7e-9] T_MAX [Num 2e-12]]]
}

# ::clash::playback::pinCaps --
#	Check 5: the written rise_capacitance, fall_capacitance and
#	capacitance of each input pin against the playback's own
#	measurement (a step through a resistor, each state of the other
#	inputs; the written value is the greatest over the states).
#	Options: the cell options and -pins {..} (default: clock and data).
# Returns the tableVerdict dict plus runs and states (pin -> {state ->
#	{rise fF fall fF}}).
proc ::clash::playback::pinCaps {lib args} {
    lassign [LibSetup $lib {pins {}} $args] o tree cellNode
    set pins [expr {[llength [dict get $o pins]] ? [dict get $o pins]
		    : [list [dict get $o clock] [dict get $o data]]}]
    set cell [Cell $o]
    set vdd [dict get [::clash::deck::corner [dict get $o corner]] vdd]
    set decks {}
    set keys {}
    foreach pin $pins {
	set others [lsearch -all -inline -not -exact $pins $pin]
	foreach v {0 1} {
	    set held {}
	    foreach q $others {dict set held $q $v}
	    lappend decks [pinCapDeck $o $cell $pin $held]
	    lappend keys [list $pin $v]
	}
    }
    set states {}
    foreach k $keys r [::clash::sim::runMany $decks -label pb-pincap] {
	dict set states {*}$k [dict create rise [expr {[dict get $r q_up] / $vdd * 1e15}] \
	    fall [expr {-[dict get $r q_down] / $vdd * 1e15}]]
    }
    return [dict merge [tableVerdict [PinCapRows $cellNode $states]] \
	[dict create runs [llength $decks] states $states]]
}

# ::clash::playback::PinCapRows --
#	Rows {name written measured pinCap} of the pin capacitance check:
#	each pin's written rise/fall_capacitance against the greatest
#	measured over the states, capacitance against the greater of those.
proc ::clash::playback::PinCapRows {cellNode states} {
    set rows {}
    dict for {pin byState} $states {
	set g [lindex [::clash::liberty::find $cellNode [list [list pin $pin]]] 0]
	if {$g eq ""} {
	    ::clash::error [list PLAYBACK PIN $pin] "the written cell has no pin $pin"
	}
	set most {}
	foreach edge {rise fall} {
	    dict set most $edge [::tcl::mathfunc::max {*}[lmap {s v} $byState {dict get $v $edge}]]
	    lappend rows [list "$pin ${edge}_capacitance" \
		[::clash::liberty::get $g ${edge}_capacitance none] [dict get $most $edge] pinCap]
	}
	lappend rows [list "$pin capacitance" [::clash::liberty::get $g capacitance none] \
	    [::tcl::mathfunc::max [dict get $most rise] [dict get $most fall]] pinCap]
    }
    return $rows
}
