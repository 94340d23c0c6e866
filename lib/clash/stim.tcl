# stim.tcl --
#
#	::clash::stim derives the input waveforms of every deck from a cell's
#	discovered function (::clash::func::discover), for flops and latches
#	alike:
#	  model      the cell as the function states it: the levels of its
#	             inputs and the stored bit IQ (0, 1 or X); a flop stores
#	             next_state at its clock's active edge, a latch while its
#	             enable is at the active level;
#	  goto       the shortest walk of single-pin moves from a start the
#	             walk may choose (IQ unknown) or from a given state into a
#	             state an arc needs (breadth first; the clock's moves are
#	             tried before the data pins', data pins in the function's
#	             order, so the walk is the same on every run);
#	  edgePlan, constraintPlan, pulsePlan, hiddenWalk
#	             the state, the set-up walk and the measured events of an
#	             arc, from its related pin, timing_type, timing_sense and
#	             when;
#	  schedule, pwl
#	             the walk laid out in time and written as PWL sources, one
#	             per input pin (source V<pin>, node <pin>, lower case).
#	A state is a dict {levels {pin 0|1 ...} iq 0|1|X}; pins keep the kit's
#	case.  Times are in ps.

namespace eval ::clash::stim {
    namespace export model step output outputs reachable goto edgePlan \
	constraintPlan pulsePlan hiddenWalk schedule pwl whenTrue
    # The set-up walk's timeline: the first move at first, then one every
    # gap, each a ramp of ramp (0-100%); the measured event at least lead
    # after the last move and never before edge (the flop's decks have put
    # it at 1100 ps since the first release: three moves at 100, 400, 700).
    variable timeline [dict create first 100 gap 300 ramp 25 lead 400 edge 1100]
}

# ::clash::stim::model --
#	The behavioural model of a discovered function.
# Returns a dict {kind ff|latch clock PIN active 0|1 data {PINS} pins
#	{clock data...} next EXPR outputs {PIN IQ|IQN ...}}.
proc ::clash::stim::model {func} {
    set kind [dict get $func kind]
    switch -- $kind {
	ff {set active [expr {[dict get $func edge] eq "rising"}]}
	latch {set active [expr {[dict get $func enable_level] eq "high"}]}
	default {
	    ::clash::error [list STIM KIND $kind] "no stimulus model for a cell of kind $kind"
	}
    }
    set outs {}
    dict for {pin o} [dict get $func outputs] {dict set outs $pin [dict get $o function]}
    set clk [dict get $func clock]
    return [dict create kind $kind clock $clk active $active \
	data [dict get $func inputs] pins [list $clk {*}[dict get $func inputs]] \
	next [dict get $func next_state] outputs $outs]
}

# ::clash::stim::Next --
#	next_state of a model on a state's data levels.
proc ::clash::stim::Next {m st} {
    set vals {}
    foreach p [dict get $m data] {dict set vals $p [dict get $st levels $p]}
    return [::clash::func::Eval [dict get $m next] $vals]
}

# ::clash::stim::Settle --
#	A state after its levels changed: a latch whose enable is at the
#	active level holds next_state.
proc ::clash::stim::Settle {m st} {
    if {[dict get $m kind] eq "latch"
	    && [dict get $st levels [dict get $m clock]] == [dict get $m active]} {
	dict set st iq [Next $m $st]
    }
    return $st
}

# ::clash::stim::step --
#	The state after pin moves to level (0|1).
proc ::clash::stim::step {m st pin level} {
    set old [dict get $st levels $pin]
    dict set st levels $pin $level
    if {[dict get $m kind] eq "ff" && $pin eq [dict get $m clock]
	    && $old != $level && $level == [dict get $m active]} {
	dict set st iq [Next $m $st]
    }
    return [Settle $m $st]
}

# ::clash::stim::output --
#	The value (0, 1 or X) of an output pin in a state.
proc ::clash::stim::output {m st pin} {
    set iq [dict get $st iq]
    if {$iq eq "X"} {return X}
    switch -- [dict get $m outputs $pin] {
	IQ {return $iq}
	IQN {return [expr {!$iq}]}
    }
    ::clash::error [list STIM OUTPUT $pin] "output $pin is not IQ or IQN"
}

# ::clash::stim::outputs --
#	A state's input levels and output values as one dict pin -> 0|1|X.
proc ::clash::stim::outputs {m st} {
    set vals [dict get $st levels]
    foreach pin [dict keys [dict get $m outputs]] {dict set vals $pin [output $m $st $pin]}
    return $vals
}

# ::clash::stim::whenTrue --
#	Whether a Liberty when expression ({} is always true) holds in a
#	state (inputs and outputs); an output at X makes it false.
proc ::clash::stim::whenTrue {m st when} {
    if {[string trim $when] eq ""} {return 1}
    set vals [outputs $m $st]
    if {"X" in [dict values $vals]} {return 0}
    return [::clash::arcs::Eval $when $vals]
}

# ::clash::stim::Key --
#	A state's key for the search: its levels in pin order and its iq.
proc ::clash::stim::Key {m st} {
    return [list {*}[lmap p [dict get $m pins] {dict get $st levels $p}] [dict get $st iq]]
}

# ::clash::stim::Sources --
#	Every start a walk may choose: each assignment of the inputs with IQ
#	unknown (settled), the clock's inactive level first, then the data
#	vectors counting up (first data pin most significant).
proc ::clash::stim::Sources {m} {
    set data [dict get $m data]
    set n [llength $data]
    set out {}
    foreach c [list [expr {![dict get $m active]}] [dict get $m active]] {
	for {set v 0} {$v < (1 << $n)} {incr v} {
	    set lv [dict create [dict get $m clock] $c]
	    set i 0
	    foreach p $data {
		dict set lv $p [expr {($v >> ($n - 1 - $i)) & 1}]
		incr i
	    }
	    lappend out [Settle $m [dict create levels $lv iq X]]
	}
    }
    return $out
}

# ::clash::stim::Matches --
#	Whether a state meets a target {levels {pin v ..} iq v when expr},
#	each part optional.
proc ::clash::stim::Matches {m st target} {
    if {[dict exists $target levels]} {
	dict for {p v} [dict get $target levels] {
	    if {[dict get $st levels $p] != $v} {return 0}
	}
    }
    if {[dict exists $target iq] && [dict get $st iq] ne [dict get $target iq]} {return 0}
    if {[dict exists $target when] && ![whenTrue $m $st [dict get $target when]]} {return 0}
    return 1
}

# ::clash::stim::goto --
#	The shortest walk into a state that meets target (see Matches).
#	from: a state, or {} to let the walk choose its start among Sources.
# Returns a dict {start state moves {{pin level} ..} state final}, or {}
#	when no walk reaches the target.
proc ::clash::stim::goto {m from target} {
    set starts [expr {$from eq "" ? [Sources $m] : [list $from]}]
    set queue {}
    set seen {}
    foreach s $starts {
	set k [Key $m $s]
	if {[dict exists $seen $k]} continue
	dict set seen $k 1
	lappend queue [list $s $s {}]
    }
    while {[llength $queue]} {
	set queue [lassign $queue item]
	lassign $item start st moves
	if {[Matches $m $st $target]} {
	    return [dict create start $start moves $moves state $st]
	}
	foreach p [dict get $m pins] {
	    set lv [expr {![dict get $st levels $p]}]
	    set nx [step $m $st $p $lv]
	    set k [Key $m $nx]
	    if {[dict exists $seen $k]} continue
	    dict set seen $k 1
	    lappend queue [list $start $nx [linsert $moves end [list $p $lv]]]
	}
    }
    return {}
}

# ::clash::stim::reachable --
#	Whether some walk reaches a state that meets target.
proc ::clash::stim::reachable {m target} {
    return [expr {[goto $m {} $target] ne ""}]
}

# ::clash::stim::Vectors --
#	Every assignment of 0/1 to pins (first pin most significant).
# Returns a list of dicts pin -> level.
proc ::clash::stim::Vectors {pins} {
    set n [llength $pins]
    set out {}
    for {set v 0} {$v < (1 << $n)} {incr v} {
	set d {}
	set i 0
	foreach p $pins {
	    dict set d $p [expr {($v >> ($n - 1 - $i)) & 1}]
	    incr i
	}
	lappend out $d
    }
    return $out
}

# ::clash::stim::EdgeLevel --
#	The level the related pin moves to in a timing arc's measured event:
#	the clock's edge for rising_edge / falling_edge, and for a
#	combinational arc the data edge that gives the output edge outRise by
#	the arc's sense.
proc ::clash::stim::EdgeLevel {arc outRise} {
    switch -- [dict get $arc timing_type] {
	rising_edge {return 1}
	falling_edge {return 0}
	combinational {
	    switch -- [dict get $arc timing_sense] {
		positive_unate {return $outRise}
		negative_unate {return [expr {!$outRise}]}
	    }
	}
    }
    ::clash::error [list STIM ARC [dict get $arc timing_type] [dict get $arc timing_sense]] \
	"no measured edge for a [dict get $arc timing_type] [dict get $arc timing_sense] arc"
}

# ::clash::stim::edgePlan --
#	The stimulus of a timing arc (related pin -> output pin) for the
#	output edge outRise: the first state, in the order of Vectors over the
#	other inputs and IQ 0 then 1, from which the related pin's edge makes
#	the output move to outRise, that meets the arc's when and that a walk
#	reaches; and the walk into it.
# Returns a dict {start state moves {{pin level} ..} event {pin level}
#	pre state post state}.
proc ::clash::stim::edgePlan {m arc outRise} {
    set rel [dict get $arc related_pin]
    set out [dict get $arc pin]
    set b [EdgeLevel $arc $outRise]
    set others [lsearch -all -inline -exact -not [dict get $m pins] $rel]
    set when [expr {[dict exists $arc when] ? [dict get $arc when] : ""}]
    foreach vec [Vectors $others] {
	foreach iq {0 1} {
	    set pre [dict create levels [dict merge $vec [dict create $rel [expr {!$b}]]] iq $iq]
	    set post [step $m $pre $rel $b]
	    if {[output $m $pre $out] != !$outRise || [output $m $post $out] != $outRise
		|| ![whenTrue $m $pre $when]} continue
	    set w [goto $m {} [dict create levels [dict get $pre levels] iq $iq]]
	    if {$w eq ""} continue
	    return [dict merge $w [dict create event [list $rel $b] pre $pre post $post]]
	}
    }
    ::clash::error [list STIM ARC $rel $out $outRise] \
	"no reachable state lets $rel move $out to [expr {$outRise ? "rise" : "fall"}]"
}

# ::clash::stim::constraintPlan --
#	The stimulus of a setup or hold trial: arc (pin the constrained data
#	pin, related_pin the clock, timing_type setup_<edge>|hold_<edge>),
#	dataRise 1|0 the data pin's change under test (old -> new).  The other
#	data pins take the first levels under which next_state depends on the
#	pin.  Setup: the data pin moves to new, then the clock edge; hold: the
#	clock edge, then the data pin moves to new.  IQ before the trial is
#	next_state with old (setup), or with new where a walk reaches that
#	(hold on a flop: the edge must then store old), else with old.
#	The model tells what the output does: it changes at the event called
#	trigger (the clock edge of a flop, the data change of a latch's
#	setup), or it holds (a latch's hold: trigger {}).
# Returns a dict {start moves pre events {{pin level} {pin level}}
#	trigger index|{} final 0|1 (the output's value at the end) out pin}.
proc ::clash::stim::constraintPlan {m arc dataRise} {
    set p [dict get $arc pin]
    set clk [dict get $arc related_pin]
    if {![regexp {^(setup|hold)_(rising|falling)$} [dict get $arc timing_type] -> kind edge]} {
	::clash::error [list STIM ARC [dict get $arc timing_type]] \
	    "[dict get $arc timing_type] is not a setup or hold arc"
    }
    set e [expr {$edge eq "rising"}]
    set new [expr {$dataRise ? 1 : 0}]
    set old [expr {!$new}]
    set out [lindex [dict keys [dict get $m outputs]] 0]
    set others [lsearch -all -inline -exact -not [dict get $m data] $p]
    foreach vec [Vectors $others] {
	set lv [dict merge $vec [dict create $clk [expr {!$e}] $p $old]]
	set nOld [Next $m [dict create levels $lv iq X]]
	set nNew [Next $m [dict create levels [dict replace $lv $p $new] iq X]]
	if {$nOld == $nNew} continue
	set tries [expr {$kind eq "setup" ? [list $nOld] : [list $nNew $nOld]}]
	foreach iq $tries {
	    set w [goto $m {} [dict create levels $lv iq $iq]]
	    if {$w eq ""} continue
	    set events [expr {$kind eq "setup" ? [list [list $p $new] [list $clk $e]]
			      : [list [list $clk $e] [list $p $new]]}]
	    return [dict merge $w [ConstraintOutcome $m [dict get $w state] $events $out]]
	}
    }
    ::clash::error [list STIM ARC $p $clk [dict get $arc timing_type]] \
	"no reachable state makes next_state depend on $p at the $edge edge of $clk"
}

# ::clash::stim::ConstraintOutcome --
#	What the model says a trial's events do to the output.
# Returns a dict {pre events trigger final out}.
proc ::clash::stim::ConstraintOutcome {m pre events out} {
    set st $pre
    set trigger {}
    set i 0
    foreach ev $events {
	set nx [step $m $st {*}$ev]
	if {[output $m $nx $out] != [output $m $st $out]} {
	    if {$trigger ne ""} {
		::clash::error [list STIM TRIAL $events] "the output changes twice in one trial"
	    }
	    set trigger $i
	}
	set st $nx
	incr i
    }
    return [dict create pre $pre events $events trigger $trigger \
	final [output $m $st $out] out $out]
}

# ::clash::stim::pulsePlan --
#	The stimulus of a min_pulse_width trial: a pulse of the clock to
#	level (1 high, 0 low) and back, from a state where the pulse must
#	store a new value: the clock at the other level, the data at the
#	levels vals (a dict of data pins, from the arc's when), IQ the value
#	the pulse must replace.  Empty where no walk reaches such a state
#	(a latch's pulse of its inactive level: the open latch already holds
#	the data) or where the pulse would store nothing new.
# Returns a dict {start moves pre events final out} or {}.
proc ::clash::stim::pulsePlan {m level vals} {
    set clk [dict get $m clock]
    set out [lindex [dict keys [dict get $m outputs]] 0]
    set lv [dict merge $vals [dict create $clk [expr {!$level}]]]
    set nv [Next $m [dict create levels $lv iq X]]
    set w [goto $m {} [dict create levels $lv iq [expr {!$nv}]]]
    if {$w eq ""} {return {}}
    set events [list [list $clk $level] [list $clk [expr {!$level}]]]
    set st [dict get $w state]
    foreach ev $events {set st [step $m $st {*}$ev]}
    if {[dict get $st iq] != $nv} {return {}}
    return [dict merge $w [dict create pre [dict get $w state] events $events \
	final [output $m $st $out] out $out]]
}

# ::clash::stim::hiddenWalk --
#	One walk that measures every hidden edge: targets is a list of
#	{pin edge state} (edge rise|fall; state a when expression the state
#	before the edge meets).  After a warm-up pulse of the clock from the
#	clock's inactive level with every data pin at 1, the targets are
#	taken nearest first (ties in the given order), each reached by
#	PairWalk: the measured edge follows the same pin's opposite edge in
#	the same state of the other pins and the stored bit.  A target whose
#	edge would change an output, or that no walk reaches, is an error.
# Returns {start moves}: the start levels and the moves {pin level
#	measure} (measure: the target's index, or {} for a set-up move).
proc ::clash::stim::hiddenWalk {m targets} {
    set clk [dict get $m clock]
    set lv [dict create $clk [expr {![dict get $m active]}]]
    foreach p [dict get $m data] {dict set lv $p 1}
    set st [Settle $m [dict create levels $lv iq X]]
    set start $lv
    set moves {}
    foreach level [list [dict get $m active] [expr {![dict get $m active]}]] {
	set st [step $m $st $clk $level]
	lappend moves [list $clk $level {}]
    }
    set left [lsearch -all [lrepeat [llength $targets] x] x]
    while {[llength $left]} {
	set best {}
	foreach i $left {
	    set w [PairWalk $m $st [lindex $moves end] [lindex $targets $i]]
	    if {$best eq "" || [llength [dict get $w moves]] < [llength [dict get $best w moves]]} {
		set best [dict create i $i w $w]
	    }
	}
	set i [dict get $best i]
	lassign [lindex $targets $i] pin edge when
	foreach mv [dict get $best w moves] {lappend moves [list {*}$mv {}]}
	set st [dict get $best w state]
	set nx [step $m $st $pin [expr {$edge eq "rise"}]]
	foreach o [dict keys [dict get $m outputs]] {
	    if {[output $m $nx $o] ne [output $m $st $o]} {
		::clash::error [list STIM HIDDEN $pin $edge $when] \
		    "the $edge of $pin with $when changes $o: not hidden"
	    }
	}
	lappend moves [list $pin [expr {$edge eq "rise"}] $i]
	set st $nx
	set left [lsearch -all -inline -not -exact $left $i]
    }
    return [list $start $moves]
}

# ::clash::stim::PairWalk --
#	The walk from state st (last: the walk's last move {pin level ..})
#	into the state before a hidden target {pin edge state}, such that its
#	last move is the pin's opposite edge with the rest of the state as
#	the target says: none where the walk's last move already was, else
#	the shortest walk to the pin at the edge's new level and state, then
#	the pin's opposite edge.  Where that opposite edge would leave the
#	target's state, the plain shortest walk.
# Returns a dict {moves state}.
proc ::clash::stim::PairWalk {m st last target} {
    lassign $target pin edge when
    set b [expr {$edge eq "rise"}]
    set pre [dict create levels [dict create $pin [expr {!$b}]] when $when]
    if {[lrange $last 0 1] eq [list $pin [expr {!$b}]] && [Matches $m $st $pre]} {
	return [dict create moves {} state $st]
    }
    set w [goto $m $st [dict create levels [dict create $pin $b] when $when]]
    if {$w ne ""} {
	set s2 [step $m [dict get $w state] $pin [expr {!$b}]]
	if {[Matches $m $s2 $pre]} {
	    return [dict create moves [linsert [dict get $w moves] end [list $pin [expr {!$b}]]] state $s2]
	}
    }
    set w [goto $m $st $pre]
    if {$w eq ""} {
	::clash::error [list STIM HIDDEN $pin $edge $when] \
	    "no walk reaches $pin [expr {$b ? 0 : 1}] with $when"
    }
    return [dict create moves [dict get $w moves] state [dict get $w state]]
}

# ::clash::stim::schedule --
#	A walk laid out in time (ps): the set-up moves on the timeline (first,
#	then every gap, ramp each) and the measured event at T, the later of
#	edge and the last move plus lead.
# Returns a dict {start levels edges {{t pin level ramp} ..} tEvent T}
#	where edges holds the set-up moves only.
proc ::clash::stim::schedule {start moves} {
    variable timeline
    dict with timeline {}
    set t $first
    set edges {}
    foreach mv $moves {
	lassign $mv pin level
	lappend edges [list $t $pin $level $ramp]
	set t [expr {$t + $gap}]
    }
    set last [expr {[llength $moves] ? $t - $gap : 0}]
    return [dict create start $start edges $edges tEvent [expr {max($edge, $last + $lead)}]]
}

# ::clash::stim::Sec --
#	A time in ps written in seconds for a deck.
proc ::clash::stim::Sec {ps} {
    return [format %.9e [expr {$ps * 1e-12}]]
}

# ::clash::stim::pwl --
#	The PWL source lines of a stimulus: pins in order, start levels
#	(pin -> 0|1), edges {{t pin level ramp} ..} in ps (any order).  Each
#	source is V<pin> from node <pin> (lower case) to 0; a level is 0 or
#	vdd volts; each edge holds the old level at t and reaches the new one
#	at t + ramp.  An edge that starts before the pin's previous edge has
#	ended (a pulse narrower than its ramps) must go back with the same
#	ramp: the two ramps meet at their crossing, short of the rail.
# Returns the text, one line a pin.
proc ::clash::stim::pwl {pins start edges vdd} {
    set lines {}
    foreach p $pins {
	set v [dict get $start $p]
	set pts [list 0 [expr {$v ? $vdd : 0}]]
	set prev {}
	foreach e [lsort -real -index 0 [lsearch -all -inline -index 1 -exact $edges $p]] {
	    lassign $e t - level ramp
	    if {$level == $v} {
		::clash::error [list STIM PWL $p $t] "pin $p moves to $level at $t ps where it already is"
	    }
	    if {$prev ne "" && $t < [lindex $prev 0] + [lindex $prev 3]} {
		lassign $prev t1 - - r1
		if {$ramp != $r1} {
		    ::clash::error [list STIM PWL $p $t] "pin $p moves again at $t ps before its ramp from $t1 ps has ended"
		}
		# Replace the first ramp's end by the crossing of the two.
		set tx [expr {($t1 + $t + $ramp) / 2.0}]
		set frac [expr {($tx - $t1) / $ramp}]
		set peak [expr {$v ? $frac * $vdd : (1.0 - $frac) * $vdd}]
		set pts [lreplace $pts end-1 end [Sec $tx] [format %.6g $peak]]
		lappend pts [Sec [expr {$t + $ramp}]] [expr {$level ? $vdd : 0}]
	    } else {
		# An edge that starts as the last ramp ends needs no hold point.
		if {$prev eq "" || $t > [lindex $prev 0] + [lindex $prev 3]} {
		    lappend pts [Sec $t] [expr {$v ? $vdd : 0}]
		}
		lappend pts [Sec [expr {$t + $ramp}]] [expr {$level ? $vdd : 0}]
	    }
	    set v $level
	    set prev $e
	}
	set n [string tolower $p]
	lappend lines "V$n $n 0 PWL([join $pts])"
    }
    return [join $lines \n]
}
