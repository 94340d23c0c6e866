# measure.tcl --
#
#	::clash::measure turns a flip-flop's timing arcs into ngspice decks
#	(templates/deck/edge.sp and constraint.sp) and their .meas results
#	into Liberty-shaped tables in ps:
#	  - edge tables: clock edge -> output delay (50% to 50%) and output
#	    transition (10%-90% rising, 90%-10% falling) over input slew x load;
#	  - constraint tables: setup and hold of the data pin over data slew x
#	    clock slew, found by bisection.
#	Input slews are 10%-90% times; the decks drive linear ramps whose full
#	0-100% time is slew/0.8 (the kit's slew_derate_from_library is 1).
#
#	Constraint criterion (pushout): with the data change at offset t from
#	the clock edge (t = clock 50% - data 50% for setup, data 50% - clock 50%
#	for hold), the point passes when the flop takes the intended value and
#	its clock-to-output delay is at most 1.10 times the delay with the data
#	change far from the edge (at the window's far end).  The setup (hold)
#	time is the smallest offset that passes, found by bisection over the
#	window -200..300 ps to a resolution of 0.5 ps within at most 12
#	steps (config; a spec may set window, resolution, iterations); the
#	result is the upper end of the final bracket, so it passes.  A window
#	whose far end does not pass or whose near end passes is an error, as
#	is a bracket still wider than the resolution after the steps; no
#	value is defaulted.  All points of one arc run in one runMany a step.
#
#	Spec dict keys (edge and constraint):
#	  cell       subckt text (::clash::netlist::writeNgspice)
#	  cellName   the subckt's name
#	  ports      port order of the subckt (original case)
#	  clock      clock pin, edge rising|falling
#	  data       data pin, output output pin
#	  invert     1 when the output is the inverse of the stored data (QN)
#	  corner     ::clash::deck::corner dict
#	  supplies   {power ground} pin names (default {VDD VSS})
#	  ties       optional dict pin -> 0|1 for other inputs
#	  open       optional list of other output pins left open
#	Edge only: slews {ps}, loads {fF}, outputRise 1|0 (edgeDecks),
#	  power (SPICE text for @POWER@, may hold @T_EDGE@ @T_EDGE_END@
#	  @T_STOP@ @VDD@) or powerCmd (command prefix called with the point
#	  dict, which holds nodes, the instance's nodes in port order; it
#	  returns a dict {body save control} for @POWER@, @SAVE@ and
#	  @CONTROL@); both optional.
#	Constraint only: dataSlews {ps}, clockSlews {ps}, load fF, and
#	  optional window {lo hi} ps, iterations, resolution ps.

namespace eval ::clash::measure {
    namespace export edgeDeck edgeDecks edgeRun edgeTables constraintDeck \
	constraint bisect config
    # Fixed parts of the timelines (ps) and the search settings.
    variable cfg [dict create \
	tInit 100 tBack 400 tData 700 tEdge 1100 setRamp 25 settle 300 \
	settlePerFf 20 step 1 pushout 0.10 window {-200 300} \
	iterations 12 resolution 0.5]
}

# ::clash::measure::config --
#	The fixed timeline and search settings (a dict, times in ps).
proc ::clash::measure::config {} {
    variable cfg
    return $cfg
}

# ::clash::measure::Need --
#	Raise CLASH MEASURE SPEC unless the spec has every key named.
proc ::clash::measure::Need {spec keys} {
    foreach k $keys {
	if {![dict exists $spec $k]} {
	    ::clash::error [list MEASURE SPEC $k] "measure spec lacks \"$k\""
	}
    }
}

# ::clash::measure::Sec --
#	A time in ps written in seconds for a deck.
proc ::clash::measure::Sec {ps} {
    return [format %.9e [expr {$ps * 1e-12}]]
}

# ::clash::measure::Pins --
#	Nodes of the cell instance in port order, and the tie sources.
# Returns {pins tieLines}.  A port with no role, tie or open entry is an
#	error.
proc ::clash::measure::Pins {spec} {
    lassign [expr {[dict exists $spec supplies] ? [dict get $spec supplies] : {VDD VSS}}] pwr gnd
    set role [dict create]
    foreach {pin node} [list $pwr vdd $gnd vss [dict get $spec clock] clk \
	    [dict get $spec data] d [dict get $spec output] out] {
	dict set role [string tolower $pin] $node
    }
    set ties [expr {[dict exists $spec ties] ? [dict get $spec ties] : {}}]
    set open [expr {[dict exists $spec open] ? [dict get $spec open] : {}}]
    set vdd [dict get $spec corner vdd]
    set pins {}
    set lines {}
    foreach p [dict get $spec ports] {
	set lp [string tolower $p]
	if {[dict exists $role $lp]} {
	    lappend pins [dict get $role $lp]
	    dict unset role $lp
	} elseif {[dict exists $ties $p]} {
	    lappend pins tie_$lp
	    lappend lines "Vtie_$lp tie_$lp 0 [expr {[dict get $ties $p] ? $vdd : 0}]"
	} elseif {$p in $open} {
	    lappend pins open_$lp
	} else {
	    ::clash::error [list MEASURE PORT $p] "port $p is neither a role, a tie nor open"
	}
    }
    if {[dict size $role]} {
	::clash::error [list MEASURE PORT [dict keys $role]] \
	    "pins [dict keys $role] are not ports of [dict get $spec cellName]"
    }
    if {![llength $lines]} {set lines {{* no tied pins}}}
    return [list [join $pins] [join $lines \n]]
}

# ::clash::measure::Common --
#	Placeholder values shared by the edge and constraint decks: model,
#	cell, supply, clock levels and thresholds.
# Returns a dict NAME -> text.
proc ::clash::measure::Common {spec outRise} {
    variable cfg
    Need $spec {cell cellName ports clock edge data output invert corner}
    set vdd [dict get $spec corner vdd]
    lassign [Pins $spec] pins ties
    set rise [expr {[dict get $spec edge] eq "rising"}]
    if {[dict get $spec edge] ni {rising falling}} {
	::clash::error [list MEASURE SPEC edge] "edge must be rising or falling"
    }
    return [dict create MODEL [dict get $spec corner model] \
	TEMP [dict get $spec corner temp] CELL [dict get $spec cell] \
	CELL_NAME [dict get $spec cellName] VDD $vdd PINS $pins TIES $ties \
	C0 [expr {$rise ? 0 : $vdd}] C1 [expr {$rise ? $vdd : 0}] \
	CLK_DIR [expr {$rise ? "RISE" : "FALL"}] \
	OUT_DIR [expr {$outRise ? "RISE" : "FALL"}] \
	V50 [format %.6g [expr {0.5 * $vdd}]] T_STEP [Sec [dict get $cfg step]]]
}

# ::clash::measure::EdgePoint --
#	The timeline of one edge deck (times in ps) for slew (ps) and load (fF).
# Returns a dict {slew load ramp tInit tBack tData tEdge tStop}.
proc ::clash::measure::EdgePoint {slew load} {
    variable cfg
    set ramp [expr {$slew / 0.8}]
    set tEdge [dict get $cfg tEdge]
    set tStop [expr {$tEdge + $ramp + [dict get $cfg settle] + [dict get $cfg settlePerFf] * $load}]
    return [dict create slew $slew load $load ramp $ramp tInit [dict get $cfg tInit] \
	tBack [dict get $cfg tBack] tData [dict get $cfg tData] tEdge $tEdge tStop $tStop]
}

# ::clash::measure::PowerText --
#	The power placeholders of an edge deck (@POWER@, @SAVE@, @CONTROL@):
#	from spec powerCmd (called with the point dict, times in s; it
#	returns a dict {body save control}) or spec power (.meas text for
#	@POWER@, its @T_EDGE@, @T_EDGE_END@, @T_STOP@ and @VDD@ replaced), or
#	none of them when neither is given.
# Returns a dict POWER text SAVE text CONTROL text.
proc ::clash::measure::PowerText {spec pt} {
    set out [dict create POWER "* no power measurement in this deck" SAVE {} \
	CONTROL "* no power measurement in this deck"]
    if {[dict exists $spec powerCmd] && [dict get $spec powerCmd] ne ""} {
	set r [{*}[dict get $spec powerCmd] $pt]
	foreach {k n} {body POWER save SAVE control CONTROL} {
	    if {![dict exists $r $k]} {
		::clash::error [list MEASURE SPEC powerCmd $k] "powerCmd returned no $k"
	    }
	    dict set out $n [dict get $r $k]
	}
    } elseif {[dict exists $spec power] && [dict get $spec power] ne ""} {
	dict set out POWER [string map [list @T_EDGE@ [dict get $pt tEdge] \
	    @T_EDGE_END@ [dict get $pt tEdgeEnd] @T_STOP@ [dict get $pt tStop] \
	    @VDD@ [dict get $pt vdd]] [dict get $spec power]]
    }
    return $out
}

# ::clash::measure::edgeDeck --
#	The deck of one edge point: spec (see the file header; outputRise
#	picks the output edge), slew in ps, load in fF.
# Returns the deck text.
proc ::clash::measure::edgeDeck {spec slew load} {
    variable cfg
    Need $spec {outputRise}
    set outRise [dict get $spec outputRise]
    set map [Common $spec $outRise]
    set p [EdgePoint $slew $load]
    set vdd [dict get $spec corner vdd]
    # The value stored by the measured edge gives the output edge wanted.
    set d1 [expr {$outRise != [dict get $spec invert]}]
    set r0 [dict get $cfg setRamp]
    dict with p {
	set times [dict create T_INIT $tInit T_INIT_END [expr {$tInit + $r0}] \
	    T_BACK $tBack T_BACK_END [expr {$tBack + $r0}] T_D $tData \
	    T_D_END [expr {$tData + $r0}] T_EDGE $tEdge \
	    T_EDGE_END [expr {$tEdge + $ramp}] T_READ [expr {$tStop - 10}] \
	    T_STOP $tStop]
    }
    dict for {k v} $times {dict set map $k [Sec $v]}
    dict set map V_TR_FROM [format %.6g [expr {$outRise ? 0.1 * $vdd : 0.9 * $vdd}]]
    dict set map V_TR_TO [format %.6g [expr {$outRise ? 0.9 * $vdd : 0.1 * $vdd}]]
    dict set map D0 [expr {$d1 ? 0 : $vdd}]
    dict set map D1 [expr {$d1 ? $vdd : 0}]
    dict set map LOAD [format %.6e [expr {$load * 1e-15}]]
    set pt [dict create slew $slew load $load outputRise $outRise vdd $vdd \
	tEdge [dict get $map T_EDGE] tEdgeEnd [dict get $map T_EDGE_END] \
	tStop [dict get $map T_STOP] nodes [dict get $map PINS]]
    set map [dict merge $map [PowerText $spec $pt]]
    return [::clash::deck::fill edge $map]
}

# ::clash::measure::edgeDecks --
#	The decks of a grid: every slew (outer) by every load (inner).
# Returns the list of deck texts.
proc ::clash::measure::edgeDecks {spec} {
    Need $spec {slews loads}
    set decks {}
    foreach s [dict get $spec slews] {
	foreach l [dict get $spec loads] {
	    lappend decks [edgeDeck $spec $s $l]
	}
    }
    return $decks
}

# ::clash::measure::EdgeResult --
#	Check one edge run (the output started at the other rail and ended at
#	the wanted one) and convert to ps.
# Returns {delay ps transition ps}; a flop that did not switch is an error.
proc ::clash::measure::EdgeResult {res outRise vdd what} {
    set before [dict get $res out_before]
    set after [dict get $res out_after]
    set ok [expr {$outRise ? ($before < 0.1 * $vdd && $after > 0.9 * $vdd)
		  : ($before > 0.9 * $vdd && $after < 0.1 * $vdd)}]
    if {!$ok} {
	::clash::error [list MEASURE STATE $what] \
	    "$what: output went from $before V to $after V, not the wanted edge"
    }
    return [dict create delay [format %.6g [expr {[dict get $res delay] * 1e12}]] \
	transition [format %.6g [expr {[dict get $res transition] * 1e12}]]]
}

# ::clash::measure::edgeRun --
#	Run the grid for each output edge in dirs (1 rise, 0 fall) with one
#	runMany.
# Returns a list of dicts {outputRise slew load delay transition meas}
#	(delay and transition in ps; meas is the deck's whole .meas dict).
proc ::clash::measure::edgeRun {spec {dirs {1 0}}} {
    Need $spec {slews loads cellName}
    set decks {}
    set pts {}
    foreach dir $dirs {
	set s [dict replace $spec outputRise $dir]
	lappend decks {*}[edgeDecks $s]
	foreach sl [dict get $spec slews] {
	    foreach ld [dict get $spec loads] {lappend pts [list $dir $sl $ld]}
	}
    }
    set res [::clash::sim::runMany $decks -label [dict get $spec cellName]-edge]
    set out {}
    foreach pt $pts r $res {
	lassign $pt dir sl ld
	set v [EdgeResult $r $dir [dict get $spec corner vdd] \
	    "[dict get $spec cellName] edge slew $sl ps load $ld fF"]
	lappend out [dict merge [dict create outputRise $dir slew $sl load $ld meas $r] $v]
    }
    return $out
}

# ::clash::measure::Grid --
#	Rows (over index_1) of the values of key in a list of point dicts
#	that match filter, laid out index_1 outer, index_2 inner.
# Returns {index_1 {..} index_2 {..} values {{row} ..}}.
proc ::clash::measure::Grid {points filter key i1key i2key idx1 idx2} {
    set at {}
    foreach p $points {
	if {[Matches $p $filter]} {
	    dict set at [list [dict get $p $i1key] [dict get $p $i2key]] [dict get $p $key]
	}
    }
    set rows [lmap a $idx1 {lmap b $idx2 {dict get $at [list $a $b]}}]
    return [dict create index_1 $idx1 index_2 $idx2 values $rows]
}

# ::clash::measure::Matches --
#	True when a point dict has every key/value of filter.
proc ::clash::measure::Matches {p filter} {
    dict for {k v} $filter {
	if {[dict get $p $k] != $v} {return 0}
    }
    return 1
}

# ::clash::measure::edgeTables --
#	Delay and transition tables of a clock -> output arc, both output
#	edges (for QN of a rising-edge flop, both come from the rising edge).
# Returns a dict {cell_rise T rise_transition T cell_fall T fall_transition T},
#	each T = {index_1 slews index_2 loads values rows} in ps.
proc ::clash::measure::edgeTables {spec} {
    set pts [edgeRun $spec]
    set sl [dict get $spec slews]
    set ld [dict get $spec loads]
    set out {}
    foreach {dir name} {1 rise 0 fall} {
	dict set out cell_$name [Grid $pts [list outputRise $dir] delay slew load $sl $ld]
	dict set out ${name}_transition [Grid $pts [list outputRise $dir] transition slew load $sl $ld]
    }
    return $out
}

# ::clash::measure::bisect --
#	For each point, the smallest offset that passes a test that fails
#	below some offset and passes from it up.  evalCmd is called with a
#	list of {index offset} jobs, once for the bracket check and once per
#	step (so one ngspice batch a step), and returns one 0/1 per job.
#	brackets is a list of {lo hi}, one per point.  Options: -iterations N
#	(steps after the bracket check) and -resolution R (same unit as the
#	offsets); the defaults are the config's.
# Returns the upper end of each final bracket (it passes; the lower end,
#	at most R below it, fails).  Errors: CLASH MEASURE BRACKET when a lo
#	passes or a hi fails; CLASH MEASURE CONVERGE when N steps leave a
#	bracket wider than R.
proc ::clash::measure::bisect {evalCmd brackets args} {
    variable cfg
    set iters [dict get $cfg iterations]
    set res [dict get $cfg resolution]
    foreach {k v} $args {
	switch -- $k {
	    -iterations {set iters $v}
	    -resolution {set res $v}
	    default {::clash::error [list MEASURE OPTION $k] "unknown bisect option \"$k\""}
	}
    }
    set jobs {}
    set i 0
    foreach b $brackets {
	lappend jobs [list $i [lindex $b 0]] [list $i [lindex $b 1]]
	incr i
    }
    CheckBrackets $brackets [Eval $evalCmd $jobs]
    for {set n 0} {$n < $iters} {incr n} {
	set jobs {}
	set i 0
	foreach b $brackets {
	    lassign $b lo hi
	    if {$hi - $lo > $res} {lappend jobs [list $i [expr {($lo + $hi) / 2.0}]]}
	    incr i
	}
	if {![llength $jobs]} break
	foreach job $jobs f [Eval $evalCmd $jobs] {
	    lassign $job i t
	    # A pass moves the upper end down, a failure the lower end up.
	    lset brackets $i [expr {$f ? 1 : 0}] $t
	}
    }
    set i 0
    foreach b $brackets {
	lassign $b lo hi
	if {$hi - $lo > $res} {
	    ::clash::error [list MEASURE CONVERGE $i $lo $hi] \
		"point $i: bracket {$lo $hi} still wider than $res after $iters steps"
	}
	incr i
    }
    return [lmap b $brackets {lindex $b 1}]
}

# ::clash::measure::Eval --
#	Call a bisection's evalCmd; one 0/1 per job or an error.
proc ::clash::measure::Eval {evalCmd jobs} {
    set flags [{*}$evalCmd $jobs]
    if {[llength $flags] != [llength $jobs]
	|| [llength [lsearch -all -inline -not -regexp $flags {^[01]$}]]} {
	::clash::error {MEASURE EVAL} "bisection test gave \"$flags\" for [llength $jobs] jobs"
    }
    return $flags
}

# ::clash::measure::CheckBrackets --
#	The bracket check: flags hold lo, hi pairs; lo must fail, hi pass.
proc ::clash::measure::CheckBrackets {brackets flags} {
    set i 0
    foreach b $brackets {fLo fHi} $flags {
	if {$fLo || !$fHi} {
	    ::clash::error [list MEASURE BRACKET $i {*}$b] \
		"point $i: no crossing bracketed by {$b} (lo [expr {$fLo ? "passes" : "fails"}], hi [expr {$fHi ? "passes" : "fails"}])"
	}
	incr i
    }
}

# ::clash::measure::Window --
#	The search settings of a constraint spec: {lo hi iterations resolution}.
proc ::clash::measure::Window {spec} {
    variable cfg
    set out {}
    foreach k {window iterations resolution} {
	lappend out {*}[expr {[dict exists $spec $k] ? [dict get $spec $k] : [dict get $cfg $k]}]
    }
    return $out
}

# ::clash::measure::ConstraintTimes --
#	The timeline (ps) of a constraint trial: kind setup|hold, data and
#	clock slews (ps), load (fF), offset t (ps).
# Returns a dict of placeholder -> time in ps.
proc ::clash::measure::ConstraintTimes {spec kind dSlew cSlew t} {
    variable cfg
    lassign [Window $spec] lo hi
    set reach [expr {max(abs($lo), abs($hi))}]
    set dRamp [expr {$dSlew / 0.8}]
    set cRamp [expr {$cSlew / 0.8}]
    set r0 [dict get $cfg setRamp]
    set tEdge [expr {[dict get $cfg tEdge] + $reach + $dRamp}]
    set clk50 [expr {$tEdge + $cRamp / 2.0}]
    set d50 [expr {$kind eq "setup" ? $clk50 - $t : $clk50 + $t}]
    set tCut [expr {$tEdge + $cRamp + $reach + $dRamp + [dict get $cfg settle]
		    + [dict get $cfg settlePerFf] * [dict get $spec load]}]
    set tInit [dict get $cfg tInit]
    set tBack [dict get $cfg tBack]
    set tPre [dict get $cfg tData]
    return [dict create T_INIT $tInit T_INIT_END [expr {$tInit + $r0}] \
	T_BACK $tBack T_BACK_END [expr {$tBack + $r0}] T_PRE $tPre \
	T_PRE_END [expr {$tPre + $r0}] T_D [expr {$d50 - $dRamp / 2.0}] \
	T_D_END [expr {$d50 + $dRamp / 2.0}] T_EDGE $tEdge \
	T_EDGE_END [expr {$tEdge + $cRamp}] T_CUT $tCut T_STOP [expr {$tCut + 20}]]
}

# ::clash::measure::ConstraintSense --
#	Data levels and the expected output edge of a trial.
# Returns {dInit dPre dFinal outRise} (levels 0|1).
proc ::clash::measure::ConstraintSense {spec kind dataRise} {
    set new [expr {$dataRise ? 1 : 0}]
    set old [expr {!$new}]
    if {$kind eq "setup"} {
	# The edge must take the new value; the flop holds the old one.
	lassign [list $old $old $new] dInit dPre stored
    } elseif {$kind eq "hold"} {
	# The edge must take the old value; the flop holds the new one.
	lassign [list $new $old $old] dInit dPre stored
    } else {
	::clash::error [list MEASURE SPEC $kind] "constraint kind must be setup or hold"
    }
    return [list $dInit $dPre $new [expr {$stored != [dict get $spec invert]}]]
}

# ::clash::measure::constraintDeck --
#	The deck of one constraint trial: kind setup|hold, dataRise 1|0, data
#	and clock slews in ps, offset in ps (see the file header).
# Returns the deck text.
proc ::clash::measure::constraintDeck {spec kind dataRise dSlew cSlew offset} {
    Need $spec {load}
    lassign [ConstraintSense $spec $kind $dataRise] dInit dPre dFinal outRise
    set map [Common $spec $outRise]
    set vdd [dict get $spec corner vdd]
    dict for {k v} [ConstraintTimes $spec $kind $dSlew $cSlew $offset] {
	dict set map $k [Sec $v]
    }
    foreach {k v} [list D_INIT $dInit D_PRE $dPre D_FINAL $dFinal V_EXPECT $outRise] {
	dict set map $k [expr {$v ? $vdd : 0}]
    }
    dict set map LOAD [format %.6e [expr {[dict get $spec load] * 1e-15}]]
    return [::clash::deck::fill constraint $map]
}

# ::clash::measure::Trial --
#	Judge one constraint run against the reference delay (ps; "" for the
#	reference run itself).
# Returns {delay ps pass 0|1}; an output that was not at the other rail
#	before the edge is an error (the deck did not set the flop up).
proc ::clash::measure::Trial {spec res outRise ref what} {
    variable cfg
    set vdd [dict get $spec corner vdd]
    set before [dict get $res out_before]
    set after [dict get $res out_after]
    if {$outRise ? $before > 0.1 * $vdd : $before < 0.9 * $vdd} {
	::clash::error [list MEASURE STATE $what] "$what: output at $before V before the edge"
    }
    set switched [expr {$outRise ? $after > 0.9 * $vdd : $after < 0.1 * $vdd}]
    set delay [expr {[dict get $res delay] * 1e12}]
    set pass [expr {$switched && ($ref eq "" || $delay <= (1.0 + [dict get $cfg pushout]) * $ref)}]
    return [dict create delay $delay pass $pass]
}

# ::clash::measure::ConstraintRun --
#	Run trials (one runMany): jobs {index offset}, points {dSlew cSlew}.
#	refs is the reference delay per point, or {} for the reference runs.
# Returns a list of Trial dicts.
proc ::clash::measure::ConstraintRun {spec kind dataRise points refs jobs} {
    set outRise [lindex [ConstraintSense $spec $kind $dataRise] 3]
    set decks [lmap j $jobs {
	lassign $j i t
	constraintDeck $spec $kind $dataRise {*}[lindex $points $i] $t
    }]
    set tag [dict get $spec cellName]-$kind-[expr {$dataRise ? "rise" : "fall"}]
    set out {}
    foreach j $jobs r [::clash::sim::runMany $decks -label $tag] {
	lassign $j i t
	set ref [expr {[llength $refs] ? [lindex $refs $i] : ""}]
	lappend out [Trial $spec $r $outRise $ref "$tag [lindex $points $i] offset $t ps"]
    }
    return $out
}

# ::clash::measure::ConstraintEval --
#	The bisection test of a constraint arc: 1 where the trial passes.
proc ::clash::measure::ConstraintEval {spec kind dataRise points refs jobs} {
    return [lmap r [ConstraintRun $spec $kind $dataRise $points $refs $jobs] {dict get $r pass}]
}

# ::clash::measure::ConstraintTable --
#	Search one constraint arc over data slew (rows) x clock slew (columns).
# Returns {index_1 dataSlews index_2 clockSlews values rows} in ps.
proc ::clash::measure::ConstraintTable {spec kind dataRise} {
    lassign [Window $spec] lo hi iters res
    set points {}
    foreach ds [dict get $spec dataSlews] {
	foreach cs [dict get $spec clockSlews] {lappend points [list $ds $cs]}
    }
    # Reference: the data change at the window's far end.
    set jobs {}
    for {set i 0} {$i < [llength $points]} {incr i} {lappend jobs [list $i $hi]}
    set refs {}
    foreach r [ConstraintRun $spec $kind $dataRise $points {} $jobs] {
	lappend refs [dict get $r delay]
    }
    set cmd [list ::clash::measure::ConstraintEval $spec $kind $dataRise $points $refs]
    set found [bisect $cmd [lrepeat [llength $points] [list $lo $hi]] \
	-iterations $iters -resolution $res]
    set n [llength [dict get $spec clockSlews]]
    set rows {}
    for {set i 0} {$i < [llength $found]} {incr i $n} {
	lappend rows [lmap v [lrange $found $i [expr {$i + $n - 1}]] {format %.3f $v}]
    }
    return [dict create index_1 [dict get $spec dataSlews] \
	index_2 [dict get $spec clockSlews] values $rows]
}

# ::clash::measure::constraint --
#	Setup and hold of the data pin against the clock edge, for the data
#	rising (rise_constraint) and falling (fall_constraint), by the
#	pushout criterion in the file header.
# Returns {setup_<edge> {rise_constraint T fall_constraint T}
#	hold_<edge> {...}}, T as from ConstraintTable (ps).
proc ::clash::measure::constraint {spec} {
    Need $spec {dataSlews clockSlews load edge}
    set out {}
    foreach kind {setup hold} {
	foreach {dataRise name} {1 rise_constraint 0 fall_constraint} {
	    dict set out ${kind}_[dict get $spec edge] $name \
		[ConstraintTable $spec $kind $dataRise]
	}
    }
    return $out
}
