# crowbar.tcl --
#
#	The playback's own crowbar current, the direct current from VDD to
#	VSS through the channels that "An Investigation of the Impact of
#	Technology Scaling on Power Wasted as Short-Circuit Current in Low
#	Voltage Static CMOS Circuits" (section 2) integrates into Ps.  It
#	shares no code with ::clash::power or ::clash::ccc (the netlist
#	reader, its collapse of resistor networks and its union-find are
#	shared) and reads no probe of theirs:
#	  components  transistors joined through source and drain over nets
#	              that are neither supplies nor input ports, by union-find
#	              over the collapsed netlist (channelGroups); a
#	              transmission gate stays in the component it joins, so a
#	              path from one stage's pull-up through it into the next
#	              stage's pull-down is one component's flow;
#	  currents    each transistor's drain-terminal DC current, BSIM-CMG's
#	              operating-point variable ideff, written by the sequence
#	              deck to its raw file: positive into the drain, and its
#	              sign flips when the current does, so ideff > 0 flows
#	              drain to source through the channel and ideff < 0
#	              source to drain (CLASH's product reads ids, which keeps
#	              the device type's sign, and signs it by V(d) - V(s));
#	  flow        at each time point of the raw file, each component's
#	              greatest flow from VDD to VSS (maxFlow: augmenting
#	              paths, shortest first, as Edmonds and Karp), each
#	              device an arc the way its current flows with |ideff| as
#	              capacity and none the other way (CLASH's product takes
#	              the least VDD-VSS cut in ngspice);
#	  sum         the crowbar current is the sum over the components;
#	  integral    the trapezoid rule over the raw file's own time points,
#	              a window end between two points interpolated linearly
#	              (integrate, Cumulative, At).
#	Units here are the raw file's: seconds, amperes, coulombs.

# ::clash::playback::channelGroups --
#	Channel-connected components of a collapsed cell
#	(::clash::netlist::collapse): devices joined through a drain or
#	source net that is not in cut (the supplies and the input ports,
#	lower case).  A device whose drain and source are one net carries no
#	channel current and is left out.
# Returns a list of dicts {devices {names} nets {channel nets not in
#	cut}}, in the order of each component's first device.
proc ::clash::playback::channelGroups {cell cut} {
    set parent {}
    set first {}
    foreach d [dict get $cell devices] {
	set n [dict get $d name]
	if {[dict get $d d] eq [dict get $d s]} continue
	dict set parent $n $n
	foreach t {d s} {
	    set net [string tolower [dict get $d $t]]
	    if {$net in $cut} continue
	    if {[dict exists $first $net]} {
		::clash::netlist::Union parent $n [dict get $first $net]
	    } else {
		dict set first $net $n
	    }
	}
    }
    set groups {}
    dict for {n -} $parent {
	dict lappend groups [::clash::netlist::Find parent $n] $n
    }
    set out {}
    dict for {root devs} $groups {
	set nets {}
	foreach d [dict get $cell devices] {
	    if {[dict get $d name] ni $devs} continue
	    foreach t {d s} {
		set net [string tolower [dict get $d $t]]
		if {$net ni $cut && $net ni $nets} {lappend nets $net}
	    }
	}
	lappend out [dict create devices $devs nets $nets]
    }
    return $out
}

# ::clash::playback::crowbarPlan --
#	The crowbar plan of a cell: its components (channelGroups, cut at
#	the supplies vdd, vss and the input ports clock and data of o) that
#	have a device on each supply, each as a list of {vector d s} (the
#	device's current vector in the raw file, as readRaw names it, and
#	its drain and source nets).  cell: the Cell dict.  A cell with no
#	such component is an error.
# Returns a dict {groups {{{vector d s} ..} ..} vectors {..}}.
proc ::clash::playback::crowbarPlan {o cell} {
    set c [::clash::netlist::collapse [dict get $cell flat]]
    set cut [list vdd vss [string tolower [dict get $o clock]] [string tolower [dict get $o data]]]
    set vec {}
    foreach x [dict get $cell currents] {
	dict set vec [lindex $x 0] "i([lindex $x 1])"
    }
    set byName {}
    foreach d [dict get $c devices] {dict set byName [dict get $d name] $d}
    set groups {}
    set vectors {}
    foreach g [channelGroups $c $cut] {
	set arcs {}
	set rails {}
	foreach n [dict get $g devices] {
	    set d [dict get $byName $n]
	    set dn [string tolower [dict get $d d]]
	    set sn [string tolower [dict get $d s]]
	    lappend arcs [list [dict get $vec $n] $dn $sn]
	    lappend vectors [dict get $vec $n]
	    foreach r [list $dn $sn] {dict set rails $r 1}
	}
	if {[dict exists $rails vdd] && [dict exists $rails vss]} {
	    lappend groups $arcs
	}
    }
    if {![llength $groups]} {
	::clash::error [list PLAYBACK CELL [dict get $c name]] \
	    "[dict get $c name]: no channel-connected component from VDD to VSS"
    }
    return [dict create groups $groups vectors $vectors]
}

# ::clash::playback::maxFlow --
#	The greatest flow from source to sink over arcs {from to capacity}
#	(parallel arcs add up; an arc gives no capacity the other way),
#	found by augmenting along shortest paths (Edmonds-Karp).  A path is
#	taken while its least residual capacity exceeds 1e-12 of the
#	greatest arc's, so rounding leaves no endless trickle.  A capacity
#	that is negative or not a number is an error.
# Returns the flow (the capacities' unit).
proc ::clash::playback::maxFlow {arcs source sink} {
    set cap [dict create $source {} $sink {}]
    set most 0.0
    foreach a $arcs {
	lassign $a u v c
	if {![string is double -strict $c] || !($c >= 0)} {
	    ::clash::error [list PLAYBACK FLOW $a] "arc {$a}: capacity is not a number >= 0"
	}
	if {$u eq $v} continue
	set old [expr {[dict exists $cap $u $v] ? [dict get $cap $u $v] : 0.0}]
	dict set cap $u $v [expr {$old + $c}]
	if {![dict exists $cap $v $u]} {dict set cap $v $u 0.0}
	if {$c > $most} {set most $c}
    }
    set eps [expr {1e-12 * $most}]
    set flow 0.0
    while {[set path [Augmenting $cap $source $sink $eps]] ne ""} {
	set b Inf
	foreach {u v} $path {
	    set r [dict get $cap $u $v]
	    if {$r < $b} {set b $r}
	}
	foreach {u v} $path {
	    dict set cap $u $v [expr {[dict get $cap $u $v] - $b}]
	    dict set cap $v $u [expr {[dict get $cap $v $u] + $b}]
	}
	set flow [expr {$flow + $b}]
    }
    return $flow
}

# ::clash::playback::Augmenting --
#	A shortest path (fewest arcs, breadth first) from source to sink
#	over residual capacities above eps (cap: dict u -> v -> residual).
# Returns the path as a flat list {u1 v1 u2 v2 ..} of its arcs, or {}.
proc ::clash::playback::Augmenting {cap source sink eps} {
    set prev [dict create $source {}]
    set queue [list $source]
    while {[llength $queue]} {
	set queue [lassign $queue u]
	dict for {v r} [dict get $cap $u] {
	    if {$r <= $eps || [dict exists $prev $v]} continue
	    dict set prev $v $u
	    if {$v eq $sink} {
		set path {}
		while {$v ne $source} {
		    set u [dict get $prev $v]
		    set path [linsert $path 0 $u $v]
		    set v $u
		}
		return $path
	    }
	    lappend queue $v
	}
    }
    return {}
}

# ::clash::playback::crowbar --
#	The crowbar current at each time point of a raw file's vectors (raw:
#	readRaw's dict, holding time and the plan's vectors): the sum over
#	the plan's components of their greatest VDD -> VSS flow, each device
#	an arc from drain to source carrying ideff where ideff > 0, from
#	source to drain carrying -ideff where it is negative.
# Returns the list of currents (A), one a time point.
proc ::clash::playback::crowbar {plan raw} {
    foreach v [concat time [dict get $plan vectors]] {
	if {![dict exists $raw $v]} {
	    ::clash::error [list PLAYBACK RAW $v] "the raw data has no vector $v"
	}
    }
    set n [llength [dict get $raw time]]
    set sum [lrepeat $n 0.0]
    foreach g [dict get $plan groups] {
	set cols [lmap a $g {dict get $raw [lindex $a 0]}]
	for {set k 0} {$k < $n} {incr k} {
	    set arcs {}
	    foreach a $g col $cols {
		set i [lindex $col $k]
		if {$i >= 0} {
		    lappend arcs [list [lindex $a 1] [lindex $a 2] $i]
		} else {
		    lappend arcs [list [lindex $a 2] [lindex $a 1] [expr {-$i}]]
		}
	    }
	    lset sum $k [expr {[lindex $sum $k] + [maxFlow $arcs vdd vss]}]
	}
    }
    return $sum
}

# ::clash::playback::Cumulative --
#	The running trapezoid integral of values over times, from the first
#	point: one value a point.  Times must rise; lists of unequal length,
#	fewer than two points or a time that does not rise are errors.
proc ::clash::playback::Cumulative {times values} {
    if {[llength $times] != [llength $values] || [llength $times] < 2} {
	::clash::error {PLAYBACK INTEGRAL} \
	    "[llength $times] times and [llength $values] values: two or more of each, as many of one as of the other"
    }
    set out [list 0.0]
    set acc 0.0
    set t0 [lindex $times 0]
    set v0 [lindex $values 0]
    foreach t [lrange $times 1 end] v [lrange $values 1 end] {
	if {!($t > $t0)} {
	    ::clash::error [list PLAYBACK INTEGRAL $t] "time $t does not follow $t0"
	}
	set acc [expr {$acc + ($t - $t0) * ($v + $v0) / 2.0}]
	lappend out $acc
	set t0 $t
	set v0 $v
    }
    return $out
}

# ::clash::playback::At --
#	The running integral (Cumulative's cum) at time t: the trapezoid up
#	to the last point at or before t, then the part of the next interval
#	up to t with the value interpolated linearly.  t outside the points'
#	span is an error.
proc ::clash::playback::At {times values cum t} {
    if {$t < [lindex $times 0] || $t > [lindex $times end]} {
	::clash::error [list PLAYBACK INTEGRAL $t] \
	    "time $t is outside the run ([lindex $times 0] .. [lindex $times end])"
    }
    set i [lsearch -sorted -real -bisect $times $t]
    if {$i == [llength $times] - 1} {return [lindex $cum end]}
    set ta [lindex $times $i]
    set tb [lindex $times $i+1]
    set va [lindex $values $i]
    set vt [expr {$va + ([lindex $values $i+1] - $va) * ($t - $ta) / ($tb - $ta)}]
    return [expr {[lindex $cum $i] + ($t - $ta) * ($va + $vt) / 2.0}]
}

# ::clash::playback::integrate --
#	The integral of values over times from t0 to t1 (t1 > t0, both within
#	the points' span) by the trapezoid rule, the ends interpolated
#	linearly between the points around them.
# Returns the integral (value unit x time unit).
proc ::clash::playback::integrate {times values t0 t1} {
    if {!($t1 > $t0)} {
	::clash::error [list PLAYBACK INTEGRAL $t0 $t1] "window $t0 .. $t1 is empty"
    }
    set cum [Cumulative $times $values]
    return [expr {[At $times $values $cum $t1] - [At $times $values $cum $t0]}]
}
