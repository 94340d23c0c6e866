# arcs.tcl --
#
#	::clash::arcs turns a cell's discovered function (::clash::func::discover)
#	into its timing and power arcs, each a dict:
#	  group        timing | internal_power
#	  pin          the pin the group sits on (Liberty case)
#	  related_pin  the pin whose edge starts the arc ({} for none)
#	  timing_type  rising_edge, setup_rising, hold_rising, ... (timing)
#	  timing_sense non_unate, ... (timing; {} where Liberty has none)
#	  when         a Liberty boolean expression ({} for none)
#	  measure      what the characterisation measures for it:
#	               edge, constraint, edge_power, hidden_clock, hidden_data
#	  rise, fall   for hidden power: 1 where that edge is hidden energy,
#	               0 where that edge belongs to another arc (written 0)
#	Arcs that this release does not build stand on the unmet list; see
#	::clash::arcs::unbuilt.

namespace eval ::clash::arcs {
    namespace export discover unbuilt compare key fromLiberty report
}

# ::clash::arcs::discover --
#	Arcs of a flip-flop or latch from its function dict.
# Returns a list of arc dicts.
proc ::clash::arcs::discover {func} {
    switch -- [dict get $func kind] {
	ff {return [FlopArcs $func]}
	default {
	    ::clash::error [list ARCS KIND [dict get $func kind]] \
		"arcs of a [dict get $func kind] are not built in this release"
	}
    }
}

# ::clash::arcs::FlopArcs --
#	Arcs of an edge-triggered flop: clock-to-output edge arcs with their
#	internal power, setup and hold on each data input, and the hidden
#	power of the clock (data held) and of each data input (clock held).
proc ::clash::arcs::FlopArcs {func} {
    set clk [dict get $func clock]
    set edge [dict get $func edge]
    set arcs {}
    foreach {out ofunc} [dict get $func outputs] {
	lappend arcs [dict create group timing pin $out related_pin $clk \
	    timing_type ${edge}_edge timing_sense non_unate when {} measure edge]
	lappend arcs [dict create group internal_power pin $out related_pin $clk \
	    when {} measure edge_power]
    }
    foreach d [dict get $func inputs] {
	foreach kind {setup hold} {
	    lappend arcs [dict create group timing pin $d related_pin $clk \
		timing_type ${kind}_$edge timing_sense {} when {} measure constraint]
	}
    }
    lappend arcs {*}[HiddenClock $func]
    foreach d [dict get $func inputs] {
	foreach level {1 0} {
	    set when [expr {$level ? $clk : "!$clk"}]
	    lappend arcs [dict create group internal_power pin $d related_pin {} \
		when $when measure hidden_data level $level rise 1 fall 1]
	}
    }
    return $arcs
}

# ::clash::arcs::HiddenClock --
#	Hidden power of the clock pin: one group per state of the data inputs
#	and of the first output.  The active edge is hidden only where it
#	leaves the output as it is (next state equals the present one); where
#	it changes the output its energy belongs to the output's arc and the
#	group writes 0 for that edge.  The inactive edge of a flop never
#	changes the output.
proc ::clash::arcs::HiddenClock {func} {
    set clk [dict get $func clock]
    set inputs [dict get $func inputs]
    lassign [dict get $func outputs] out ofunc
    set arcs {}
    set n [llength $inputs]
    for {set code 0} {$code < (1 << $n)} {incr code} {
	set vals {}
	for {set i 0} {$i < $n} {incr i} {
	    dict set vals [lindex $inputs $i] [expr {($code >> ($n - 1 - $i)) & 1}]
	}
	set next [::clash::arcs::Eval [dict get $func next_state] $vals]
	foreach outv {1 0} {
	    # The present state that shows outv on the output.
	    set iq [StateFor [dict get $ofunc function] $outv]
	    set terms {}
	    dict for {pin v} $vals {lappend terms [expr {$v ? $pin : "!$pin"}]}
	    lappend terms [expr {$outv ? $out : "!$out"}]
	    set when "([join $terms { * }])"
	    set active [expr {$next == $iq}]
	    set r [expr {[dict get $func edge] eq "rising" ? $active : 1}]
	    set f [expr {[dict get $func edge] eq "rising" ? 1 : $active}]
	    lappend arcs [dict create group internal_power pin $clk related_pin {} \
		when $when measure hidden_clock state $vals iq $iq rise $r fall $f]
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
    set clk [dict get $func clock]
    return [list \
	[list "$clk min_pulse_width" "min_pulse_width search is not built yet"] \
	[list "leakage_power" "state-dependent leakage tables are not built yet"]]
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
