# arcs.tcl --
#
#	::clash::arcs turns a cell's discovered function (::clash::func::discover)
#	into its timing and power arcs, each a dict:
#	  group        timing | internal_power
#	  pin          the pin the group sits on (Liberty case)
#	  related_pin  the pin whose edge starts the arc ({} for none)
#	  timing_type  rising_edge, combinational, setup_rising, hold_falling,
#	               min_pulse_width, ... (timing)
#	  timing_sense non_unate, positive_unate, ... (timing; {} where Liberty
#	               has none)
#	  when         a Liberty boolean expression ({} for none)
#	  measure      what the characterisation measures for it:
#	               edge, constraint, pulse, edge_power, hidden_clock,
#	               hidden_data
#	  rise, fall   for hidden power: 1 where that edge is hidden energy,
#	               0 where that edge belongs to another arc or never
#	               happens in that state (written 0)
#	  levels, vals for min_pulse_width: the pulses measured (1 high,
#	               0 low) and the data levels of its when
#	The rules are the cell's behavioural model's (::clash::stim): the
#	same rules give a flop's and a latch's arcs.
#	Arcs that this release does not build stand on the unmet list; see
#	::clash::arcs::unbuilt.

namespace eval ::clash::arcs {
    namespace export discover unbuilt compare key fromLiberty report
}

# ::clash::arcs::discover --
#	Arcs of a flip-flop or latch from its function dict, by the rules of
#	its behavioural model (::clash::stim::model): which edges change the
#	output, which states a walk reaches.
# Returns a list of arc dicts.
proc ::clash::arcs::discover {func} {
    set m [::clash::stim::model $func]
    set clk [dict get $func clock]
    set arcs {}
    foreach {out ofunc} [dict get $func outputs] {
	lappend arcs {*}[OutputArcs $m $func $out]
    }
    set cedge [ConstrainedEdge $m]
    foreach d [dict get $func inputs] {
	foreach kind {setup hold} {
	    lappend arcs [dict create group timing pin $d related_pin $clk \
		timing_type ${kind}_$cedge timing_sense {} when {} measure constraint]
	}
    }
    lappend arcs {*}[PulseArcs $m]
    lappend arcs {*}[HiddenClock $m $func]
    lappend arcs {*}[HiddenData $m]
    return $arcs
}

# ::clash::arcs::OutputArcs --
#	The timing arcs of an output and their internal power: the clock's
#	edge that changes it (a flop's active edge, a latch's opening edge;
#	non_unate, as either output edge follows it) and, for a latch, each
#	data pin -> output while the latch is transparent (combinational,
#	its sense from next_state).
proc ::clash::arcs::OutputArcs {m func out} {
    set clk [dict get $m clock]
    set edge [expr {[dict get $m active] ? "rising" : "falling"}]
    set arcs [list [dict create group timing pin $out related_pin $clk \
	timing_type ${edge}_edge timing_sense non_unate when {} measure edge] \
	[dict create group internal_power pin $out related_pin $clk when {} measure edge_power]]
    if {[dict get $m kind] ne "latch"} {return $arcs}
    foreach d [dict get $m data] {
	set sense [Sense $m $d $out]
	if {$sense eq ""} continue
	lappend arcs [dict create group timing pin $out related_pin $d \
	    timing_type combinational timing_sense $sense when {} measure edge] \
	    [dict create group internal_power pin $out related_pin $d when {} measure edge_power]
    }
    return $arcs
}

# ::clash::arcs::Sense --
#	The sense of a transparent latch's data pin -> output: over every
#	level of the other data pins, how the output follows the pin with
#	the stored bit = next_state.
# Returns positive_unate, negative_unate, non_unate, or {} where the
#	output never depends on the pin.
proc ::clash::arcs::Sense {m pin out} {
    set up 0
    set down 0
    set others [lsearch -all -inline -exact -not [dict get $m data] $pin]
    set clk [dict get $m clock]
    foreach vec [::clash::stim::Vectors $others] {
	set o {}
	foreach v {0 1} {
	    set lv [dict merge $vec [dict create $pin $v $clk [dict get $m active]]]
	    set st [::clash::stim::step $m [dict create levels $lv iq X] $clk [dict get $m active]]
	    lappend o [::clash::stim::output $m $st $out]
	}
	lassign $o o0 o1
	if {$o1 > $o0} {set up 1}
	if {$o1 < $o0} {set down 1}
    }
    if {$up && $down} {return non_unate}
    if {$up} {return positive_unate}
    if {$down} {return negative_unate}
    return {}
}

# ::clash::arcs::ConstrainedEdge --
#	The clock edge setup and hold refer to: a flop's active edge, a
#	latch's closing edge.
proc ::clash::arcs::ConstrainedEdge {m} {
    set a [dict get $m active]
    if {[dict get $m kind] eq "latch"} {set a [expr {!$a}]}
    return [expr {$a ? "rising" : "falling"}]
}

# ::clash::arcs::PulseArcs --
#	min_pulse_width of the clock, one group per level of the data pins
#	(its when): rise_constraint for the high pulse and fall_constraint
#	for the low one, each where a pulse of that level can store a new
#	value (::clash::stim::pulsePlan; a latch's inactive level can't).
#	levels lists the pulses measured, vals the data levels.
proc ::clash::arcs::PulseArcs {m} {
    set clk [dict get $m clock]
    set arcs {}
    foreach vals [::clash::stim::Vectors [dict get $m data]] {
	set levels {}
	foreach level {1 0} {
	    if {[::clash::stim::pulsePlan $m $level $vals] ne ""} {lappend levels $level}
	}
	if {![llength $levels]} continue
	set terms {}
	dict for {p v} $vals {lappend terms [expr {$v ? $p : "!$p"}]}
	set when [join $terms { * }]
	if {[llength $terms] > 1} {set when "($when)"}
	lappend arcs [dict create group timing pin $clk related_pin $clk \
	    timing_type min_pulse_width timing_sense {} when $when measure pulse \
	    levels $levels vals $vals]
    }
    return $arcs
}

# ::clash::arcs::Hidden --
#	Whether the edge (rise|fall) of pin is hidden energy in the state of
#	levels (a dict of pins) and stored bit iq ({} for any): some walk
#	reaches that state with the pin before its edge, and the edge leaves
#	every output as it is.
proc ::clash::arcs::Hidden {m pin edge levels iq} {
    set b [expr {$edge eq "rise"}]
    set target [dict create levels [dict merge $levels [dict create $pin [expr {!$b}]]]]
    foreach q [expr {$iq eq "" ? {0 1} : [list $iq]}] {
	dict set target iq $q
	set w [::clash::stim::goto $m {} $target]
	if {$w eq ""} continue
	set st [dict get $w state]
	set nx [::clash::stim::step $m $st $pin $b]
	set same 1
	foreach o [dict keys [dict get $m outputs]] {
	    if {[::clash::stim::output $m $nx $o] ne [::clash::stim::output $m $st $o]} {set same 0}
	}
	if {$same} {return 1}
    }
    return 0
}

# ::clash::arcs::HiddenClock --
#	Hidden power of the clock pin: one group per state of the data inputs
#	and of the first output.  An edge is hidden where a walk reaches that
#	state and the edge leaves the output as it is; where it changes the
#	output its energy belongs to the output's arc, and where no walk
#	reaches the state before it (an open latch always shows its data)
#	there is none: both write 0.  A group with neither edge hidden is
#	not written.
proc ::clash::arcs::HiddenClock {m func} {
    set clk [dict get $func clock]
    set inputs [dict get $func inputs]
    lassign [dict get $func outputs] out ofunc
    set arcs {}
    foreach vals [::clash::stim::Vectors $inputs] {
	foreach outv {1 0} {
	    set iq [StateFor [dict get $ofunc function] $outv]
	    set terms {}
	    dict for {pin v} $vals {lappend terms [expr {$v ? $pin : "!$pin"}]}
	    lappend terms [expr {$outv ? $out : "!$out"}]
	    set r [Hidden $m $clk rise $vals $iq]
	    set f [Hidden $m $clk fall $vals $iq]
	    if {!$r && !$f} continue
	    lappend arcs [dict create group internal_power pin $clk related_pin {} \
		when "([join $terms { * }])" measure hidden_clock state $vals iq $iq rise $r fall $f]
	}
    }
    return $arcs
}

# ::clash::arcs::HiddenData --
#	Hidden power of each data pin with the clock held at each level: a
#	group where one of the pin's edges is hidden in some state a walk
#	reaches with the clock at that level (an open latch's data edges
#	change its output and have none).
proc ::clash::arcs::HiddenData {m} {
    set clk [dict get $m clock]
    set arcs {}
    foreach d [dict get $m data] {
	foreach level {1 0} {
	    set lv [dict create $clk $level]
	    set r [Hidden $m $d rise $lv {}]
	    set f [Hidden $m $d fall $lv {}]
	    if {!$r && !$f} continue
	    lappend arcs [dict create group internal_power pin $d related_pin {} \
		when [expr {$level ? $clk : "!$clk"}] measure hidden_data level $level rise $r fall $f]
	}
    }
    return $arcs
}

# ::clash::arcs::StateFor --
#	The value of IQ that makes an output function (IQ or IQN) show v.
proc ::clash::arcs::StateFor {function v} {
    switch -- [string trim $function] {
	IQ {return $v}
	IQN - !IQ {return [expr {!$v}]}
	default {
	    ::clash::error [list ARCS FUNCTION $function] \
		"output function \"$function\" is not a plain state output"
	}
    }
}

# ::clash::arcs::Eval --
#	Evaluate a Liberty expression of pin names (!, *, &, +, |, ^, brackets)
#	on a dict pin -> 0|1.
proc ::clash::arcs::Eval {expression vals} {
    set e $expression
    foreach pin [lsort -decreasing -command ::clash::arcs::ByLength [dict keys $vals]] {
	set e [regsub -all "\\m$pin\\M" $e [dict get $vals $pin]]
    }
    set e [string map {* && & && + || | || ^ != ' {}} $e]
    if {![regexp {^[01!&|=() \t]*$} $e]} {
	::clash::error [list ARCS EXPR $expression] "can't evaluate \"$expression\""
    }
    return [expr "($e) ? 1 : 0"]
}

# ::clash::arcs::ByLength --
#	lsort helper: compare by string length.
proc ::clash::arcs::ByLength {a b} {
    return [expr {[string length $a] - [string length $b]}]
}

# ::clash::arcs::key --
#	The comparison key of an arc: group, pin, related pin, type, sense and
#	when in a canonical form.
proc ::clash::arcs::key {arc} {
    set k [list [dict get $arc group] [dict get $arc pin]]
    foreach f {related_pin timing_type timing_sense when} {
	lappend k [expr {[dict exists $arc $f] ? [Canon [dict get $arc $f]] : {}}]
    }
    return $k
}

# ::clash::arcs::Canon --
#	Canonical form of a when string: no brackets or spaces, terms sorted.
proc ::clash::arcs::Canon {s} {
    set s [string map {( {} ) {} " " {} \" {}} $s]
    return [join [lsort [split $s *&]] *]
}

# ::clash::arcs::compare --
#	Compare two arc lists as sets of keys.
# Returns a dict {common {keys} onlyA {keys} onlyB {keys}}.
proc ::clash::arcs::compare {a b} {
    set ka [lsort -unique [lmap x $a {key $x}]]
    set kb [lsort -unique [lmap x $b {key $x}]]
    set common {}
    set onlyA {}
    set onlyB {}
    foreach k $ka {
	if {$k in $kb} {lappend common $k} else {lappend onlyA $k}
    }
    foreach k $kb {
	if {$k ni $ka} {lappend onlyB $k}
    }
    return [dict create common $common onlyA $onlyA onlyB $onlyB]
}

# ::clash::arcs::unbuilt --
#	Arc kinds that a library engineer expects of this function and that
#	this release does not build; they stand on the unmet list.
# Returns a list of {what reason} pairs.
proc ::clash::arcs::unbuilt {func} {
    return [list [list "leakage_power" "state-dependent leakage tables are not built yet"]]
}

# ::clash::arcs::fromLiberty --
#	The arcs a Liberty cell group holds, in the form discover returns
#	(timing and internal_power groups; the kit's per-pg-pin duplicates
#	give the same key).
# Returns a list of arc dicts {group pin related_pin timing_type
#	timing_sense when}.
proc ::clash::arcs::fromLiberty {cellNode} {
    set arcs {}
    foreach pin [::clash::liberty::find $cellNode pin] {
	set name [lindex $pin 1 0]
	foreach g [::clash::liberty::find $pin timing] {
	    lappend arcs [dict create group timing pin $name \
		related_pin [::clash::liberty::get $g related_pin {}] \
		timing_type [::clash::liberty::get $g timing_type combinational] \
		timing_sense [::clash::liberty::get $g timing_sense {}] \
		when [::clash::liberty::get $g when {}]]
	}
	foreach g [::clash::liberty::find $pin internal_power] {
	    lappend arcs [dict create group internal_power pin $name \
		related_pin [::clash::liberty::get $g related_pin {}] \
		when [::clash::liberty::get $g when {}]]
	}
    }
    return $arcs
}

# ::clash::arcs::report --
#	Text of an arc-set comparison (compare's dict), every difference on
#	its own line; nameA and nameB label the two sides.
proc ::clash::arcs::report {cmp nameA nameB} {
    set out "arcs in both: [llength [dict get $cmp common]]\n"
    foreach {k label} [list onlyA "only in $nameA" onlyB "only in $nameB"] {
	append out "arcs $label: [llength [dict get $cmp $k]]\n"
	foreach key [dict get $cmp $k] {
	    lassign $key group pin rel type sense when
	    append out [format "  %-14s pin %-4s related_pin %-4s timing_type %-14s timing_sense %-10s when %s\n" \
		$group $pin [Dash $rel] [Dash $type] [Dash $sense] [Dash $when]]
	}
    }
    return $out
}

# ::clash::arcs::Dash --
#	A value or - for an empty one.
proc ::clash::arcs::Dash {v} {
    return [expr {$v eq "" ? "-" : $v}]
}
