# measure.tcl --
#
#	::clash::measure turns a cell's timing arcs (::clash::arcs) into
#	ngspice decks (templates/deck/edge.sp, constraint.sp, pulse.sp) whose
#	input waveforms come from the cell's discovered function
#	(::clash::stim), and their .meas results into Liberty-shaped tables
#	in ps:
#	  - edge tables: related pin edge -> output delay (50% to 50%) and
#	    output transition (10%-90% rising, 90%-10% falling) over input
#	    slew x load, for a flop's or latch's clock arc and a latch's
#	    transparent data -> output arc alike;
#	  - constraint tables: setup and hold of a data pin over data slew x
#	    clock slew, found by bisection;
#	  - min_pulse_width of the clock over its slew, found by bisection.
#	Input slews are 10%-90% times; the decks drive linear ramps whose full
#	0-100% time is slew/0.8 (the kit's slew_derate_from_library is 1).
#
#	Constraint criteria.  With the data change at offset t from the clock
#	edge (t = clock 50% - data 50% for setup, data 50% - clock 50% for
#	hold), the cell's function says where the output changes
#	(::clash::stim::constraintPlan):
#	  - pushout, where the output changes in the trial (a flop's setup and
#	    hold at its active edge, a latch's setup to its closing edge: the
#	    output follows the data while the latch is open): the trial
#	    passes when the output ends at the expected rail and the delay
#	    from the event that changes it (the clock edge; a latch's data
#	    change) is at most 1.10 times the delay with the data change far
#	    from the edge (at the window's far end);
#	  - hold still, where the output must keep its value (a latch's hold
#	    to its closing edge): the trial passes when the output stays
#	    within 10% of the supply of its rail from the first event to the
#	    read time.
#	The setup (hold) time is the smallest offset that passes, within the
#	window -200..300 ps, to a resolution of 0.5 ps (config; a spec may set
#	window and resolution): the passing end of a bracket no wider than
#	the resolution whose two ends were both simulated (::clash::search:
#	a warm start from the table's neighbouring points and a root search
#	on the criterion's measured quantity, its score).  The pushout
#	criterion's reference runs (the data change at the window's upper
#	end) are each point's known passing trial there.  A window whose
#	upper end does not pass or whose lower end passes is an error, as is
#	a point that needs more trials than the search's limit; no value is
#	defaulted.  Every table of a cell is searched together, one ngspice
#	batch a round.
#
#	min_pulse_width criterion.  From a state where a pulse of the clock
#	must store a new value (::clash::stim::pulsePlan: the data at the
#	levels of the arc's when), a pulse of width w between its 50% points,
#	both ramps of the clock's slew: the trial passes when the output,
#	read 300 ps (plus 20 ps a fF of load) after the pulse, is past 90%
#	(below 10%) of the supply at the new value.  The narrowest pulse
#	tried is the slew itself, the narrowest whose ramps cross the 10% and
#	90% thresholds (a pulse of width w < slew/0.8 is a triangle that
#	peaks at (slew/0.8 + w) / (2 slew/0.8) of the supply); where it
#	passes, the slew is the value.  Otherwise the search over slew ..
#	slew + 250 ps to 0.5 ps, as for constraints (a pulse's trial has no
#	score: the output settles on one rail or the other).
#	rise_constraint is the high pulse, fall_constraint the low one.
#
#	Spec dict keys:
#	  cell       subckt text (::clash::netlist::writeNgspice)
#	  cellName   the subckt's name
#	  ports      port order of the subckt (original case); each port's
#	             node is its lower-case name, the supplies vdd and vss
#	  func       the discovered function (::clash::func::discover)
#	  arc        the timing arc edgeRun runs (an ::clash::arcs dict)
#	  corner     ::clash::deck::corner dict
#	Edge: slews {ps}, loads {fF}, and optionally power (SPICE text for
#	  @POWER@, may hold @T_EDGE@ @T_EDGE_END@ @T_STOP@ @VDD@) or powerCmd
#	  (command prefix called with the point dict, which holds nodes, the
#	  instance's nodes in port order, and sources, the input sources; it
#	  returns a dict {body save control} for @POWER@, @SAVE@ and
#	  @CONTROL@).
#	Constraint and pulse: dataSlews {ps}, clockSlews {ps}, load fF, and
#	  optional window {lo hi} ps, resolution ps.

namespace eval ::clash::measure {
    namespace export edgeDeck edgeDecks edgeRun edgeTables constraintDeck \
	constraint pulseDeck pulse searchTables config
    # Fixed parts of the timelines (ps) and the search settings; the
    # set-up walk's timeline is ::clash::stim's.
    variable cfg [dict create setRamp 25 settle 300 \
	settlePerFf 20 pushout 0.10 window {-200 300} \
	resolution 0.5 still 0.10 pulseReach 250]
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
#	A time in ps written in seconds for a deck: the stimulus's own
#	(::clash::stim::Sec), so every time in a deck reads alike.
interp alias {} ::clash::measure::Sec {} ::clash::stim::Sec

# ::clash::measure::Model --
#	The behavioural model of a spec's function.
proc ::clash::measure::Model {spec} {
    Need $spec {func}
    return [::clash::stim::model [dict get $spec func]]
}

# ::clash::measure::Common --
#	Placeholder values every deck shares: model, cell, supply, the
#	instance's nodes and the stimulus.  start, edges: the stimulus
#	(::clash::stim::pwl).
# Returns a dict NAME -> text.
proc ::clash::measure::Common {spec m start edges} {
    Need $spec {cell cellName ports corner}
    set known [concat VDD VSS [dict get $m pins] [dict keys [dict get $m outputs]]]
    foreach p [dict get $spec ports] {
	if {[string toupper $p] ni [string toupper $known]} {
	    ::clash::error [list MEASURE PORT $p] \
		"port $p of [dict get $spec cellName] is neither a supply nor a pin of its function"
	}
    }
    set vdd [dict get $spec corner vdd]
    return [dict create MODEL [dict get $spec corner model] \
	TEMP [dict get $spec corner temp] CELL [dict get $spec cell] \
	CELL_NAME [dict get $spec cellName] VDD $vdd \
	PINS [string tolower [join [dict get $spec ports]]] \
	STIMULUS [::clash::stim::pwl [dict get $m pins] $start $edges $vdd] \
	V50 [format %.6g [expr {0.5 * $vdd}]]]
}

# ::clash::measure::Dir --
#	RISE or FALL for a level moved to.
proc ::clash::measure::Dir {level} {
    return [expr {$level ? "RISE" : "FALL"}]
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
#	The deck of one point of a timing arc: spec (file header), arc (a
#	timing arc with measure edge), outRise 1|0 the output edge, slew in
#	ps, load in fF.
# Returns the deck text.
proc ::clash::measure::edgeDeck {spec arc outRise slew load} {
    variable cfg
    set m [Model $spec]
    set plan [::clash::stim::edgePlan $m $arc $outRise]
    set sch [::clash::stim::schedule [dict get $plan start levels] [dict get $plan moves]]
    set tEdge [dict get $sch tEvent]
    set ramp [expr {$slew / 0.8}]
    set tStop [expr {$tEdge + $ramp + [dict get $cfg settle] + [dict get $cfg settlePerFf] * $load}]
    lassign [dict get $plan event] rel level
    set edges [linsert [dict get $sch edges] end [list $tEdge $rel $level $ramp]]
    set map [Common $spec $m [dict get $sch start] $edges]
    set vdd [dict get $spec corner vdd]
    foreach {k v} [list T_EDGE $tEdge T_READ [expr {$tStop - 10}] T_STOP $tStop] {
	dict set map $k [Sec $v]
    }
    dict set map REL [string tolower $rel]
    dict set map OUT [string tolower [dict get $arc pin]]
    dict set map REL_DIR [Dir $level]
    dict set map OUT_DIR [Dir $outRise]
    dict set map V_TR_FROM [format %.6g [expr {$outRise ? 0.1 * $vdd : 0.9 * $vdd}]]
    dict set map V_TR_TO [format %.6g [expr {$outRise ? 0.9 * $vdd : 0.1 * $vdd}]]
    dict set map LOAD [format %.6e [expr {$load * 1e-15}]]
    set pt [dict create slew $slew load $load outputRise $outRise vdd $vdd \
	tEdge [dict get $map T_EDGE] tEdgeEnd [Sec [expr {$tEdge + $ramp}]] \
	tStop [dict get $map T_STOP] nodes [dict get $map PINS] \
	sources [lmap p [dict get $m pins] {string cat V [string tolower $p]}]]
    set map [dict merge $map [PowerText $spec $pt]]
    return [::clash::deck::fill edge $map]
}

# ::clash::measure::edgeDecks --
#	The decks of the spec's arc over the grid for output edge outRise:
#	every slew (outer) by every load (inner).
# Returns the list of deck texts.
proc ::clash::measure::edgeDecks {spec outRise} {
    Need $spec {slews loads arc}
    set decks {}
    foreach s [dict get $spec slews] {
	foreach l [dict get $spec loads] {
	    lappend decks [edgeDeck $spec [dict get $spec arc] $outRise $s $l]
	}
    }
    return $decks
}

# ::clash::measure::EdgeResult --
#	Check one edge run (the output started at the other rail and ended at
#	the wanted one) and convert to ps.
# Returns {delay ps transition ps}; an output that did not make the edge
#	is an error.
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

# ::clash::measure::ArcName --
#	A short name of an arc for labels and messages.
proc ::clash::measure::ArcName {arc} {
    set n "[dict get $arc related_pin]-[dict get $arc pin]"
    if {[dict exists $arc when] && [dict get $arc when] ne ""} {
	append n "-[regsub -all {[^A-Za-z0-9!]} [dict get $arc when] {}]"
    }
    return $n
}

# ::clash::measure::edgeRun --
#	Run the grid of the spec's arc for each output edge in dirs (1 rise,
#	0 fall) with one runMany.
# Returns a list of dicts {outputRise slew load delay transition meas}
#	(delay and transition in ps; meas is the deck's whole .meas dict).
proc ::clash::measure::edgeRun {spec {dirs {1 0}}} {
    Need $spec {slews loads cellName arc}
    set decks {}
    set pts {}
    foreach dir $dirs {
	lappend decks {*}[edgeDecks $spec $dir]
	foreach sl [dict get $spec slews] {
	    foreach ld [dict get $spec loads] {lappend pts [list $dir $sl $ld]}
	}
    }
    set name "[dict get $spec cellName] [ArcName [dict get $spec arc]]"
    set res [::clash::sim::runMany $decks -label [string map {" " -} $name]-edge]
    set out {}
    foreach pt $pts r $res {
	lassign $pt dir sl ld
	set v [EdgeResult $r $dir [dict get $spec corner vdd] "$name edge slew $sl ps load $ld fF"]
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
#	Delay and transition tables of the spec's arc, both output edges.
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

# ::clash::measure::Window --
#	The search settings of a constraint spec: {lo hi resolution}.
proc ::clash::measure::Window {spec} {
    variable cfg
    set out {}
    foreach k {window resolution} {
	lappend out {*}[expr {[dict exists $spec $k] ? [dict get $spec $k] : [dict get $cfg $k]}]
    }
    return $out
}

# ::clash::measure::ConstraintPlan --
#	The stimulus plan of a constraint arc's trials (::clash::stim::
#	constraintPlan) with its kind (setup|hold) and criterion (pushout
#	where the output changes in the trial, still where it must hold).
proc ::clash::measure::ConstraintPlan {spec arc dataRise} {
    set plan [::clash::stim::constraintPlan [Model $spec] $arc $dataRise]
    dict set plan kind [lindex [split [dict get $arc timing_type] _] 0]
    dict set plan criterion [expr {[dict get $plan trigger] eq "" ? "still" : "pushout"}]
    return $plan
}

# ::clash::measure::ConstraintTimes --
#	The timeline (ps) of a constraint trial: plan (ConstraintPlan), data
#	and clock slews (ps), offset t (ps).
# Returns a dict {sch tData tEdge tCut tStop dRamp cRamp}.
proc ::clash::measure::ConstraintTimes {spec plan dSlew cSlew t} {
    variable cfg
    lassign [Window $spec] lo hi
    set reach [expr {max(abs($lo), abs($hi))}]
    set dRamp [expr {$dSlew / 0.8}]
    set cRamp [expr {$cSlew / 0.8}]
    set sch [::clash::stim::schedule [dict get $plan start levels] [dict get $plan moves]]
    set tEdge [expr {[dict get $sch tEvent] + $reach + $dRamp}]
    set clk50 [expr {$tEdge + $cRamp / 2.0}]
    set d50 [expr {[dict get $plan kind] eq "setup" ? $clk50 - $t : $clk50 + $t}]
    set tCut [expr {$tEdge + $cRamp + $reach + $dRamp + [dict get $cfg settle]
		    + [dict get $cfg settlePerFf] * [dict get $spec load]}]
    return [dict create sch $sch tData [expr {$d50 - $dRamp / 2.0}] tEdge $tEdge \
	tCut $tCut tStop [expr {$tCut + 20}] dRamp $dRamp cRamp $cRamp]
}

# ::clash::measure::constraintDeck --
#	The deck of one constraint trial: arc (measure constraint), dataRise
#	1|0, data and clock slews in ps, offset in ps (see the file header).
# Returns the deck text.
proc ::clash::measure::constraintDeck {spec arc dataRise dSlew cSlew offset} {
    Need $spec {load}
    set m [Model $spec]
    set plan [ConstraintPlan $spec $arc $dataRise]
    set tm [ConstraintTimes $spec $plan $dSlew $cSlew $offset]
    set vdd [dict get $spec corner vdd]
    set edges [dict get $tm sch edges]
    set at {}
    foreach ev [dict get $plan events] {
	lassign $ev pin level
	set isClock [expr {$pin eq [dict get $arc related_pin]}]
	set t [dict get $tm [expr {$isClock ? "tEdge" : "tData"}]]
	lappend at $t
	lappend edges [list $t $pin $level [dict get $tm [expr {$isClock ? "cRamp" : "dRamp"}]]]
    }
    set map [Common $spec $m [dict get $tm sch start] $edges]
    set final [dict get $plan final]
    set out [string tolower [dict get $plan out]]
    set first [::tcl::mathfunc::min {*}$at]
    if {[dict get $plan criterion] eq "pushout"} {
	lassign [lindex [dict get $plan events] [dict get $plan trigger]] tpin tlevel
	set tt [Sec [lindex $at [dict get $plan trigger]]]
	dict set map DELAY ".meas tran delay TRIG v([string tolower $tpin]) VAL=[dict get $map V50] TD=$tt [Dir $tlevel]=1 TARG v(qx) VAL=[dict get $map V50] TD=$tt [Dir $final]=1"
    } else {
	dict set map DELAY "* the output must hold in this trial: no delay is measured"
    }
    dict unset map V50
    foreach {k v} [list T_BEFORE $first T_FIRST $first T_CUT [dict get $tm tCut] \
	    T_STOP [dict get $tm tStop]] {
	dict set map $k [Sec $v]
    }
    dict set map OUT $out
    dict set map V_EXPECT [expr {$final ? $vdd : 0}]
    dict set map LOAD [format %.6e [expr {[dict get $spec load] * 1e-15}]]
    return [::clash::deck::fill constraint $map]
}

# ::clash::measure::Trial --
#	Judge one constraint run (plan: ConstraintPlan) against the
#	reference delay (ps; "" for the reference run itself).  The score is
#	the measured quantity the criterion bounds, as a log of its ratio to
#	the limit (above 0 fails, at most 0 passes): the pushout
#	delay / reference - 1 over the pushout limit, or the output's
#	excursion from its rail over the hold-still limit; empty where the
#	output did not end at the expected rail, or where the quantity is not
#	above 0 (no log).
# Returns {delay ps|{} pass 0|1 score s|{}}; an output that was not where
#	the plan puts it before the first event is an error (the deck did not
#	set the cell up).
proc ::clash::measure::Trial {spec plan res ref what} {
    variable cfg
    set vdd [dict get $spec corner vdd]
    set final [dict get $plan final]
    set start [expr {[dict get $plan criterion] eq "still" ? $final : !$final}]
    set before [dict get $res out_before]
    if {$start ? $before < 0.9 * $vdd : $before > 0.1 * $vdd} {
	::clash::error [list MEASURE STATE $what] "$what: output at $before V before the trial's events"
    }
    set after [dict get $res out_after]
    set ends [expr {$final ? $after > 0.9 * $vdd : $after < 0.1 * $vdd}]
    if {[dict get $plan criterion] eq "still"} {
	set lim [dict get $cfg still]
	set kept [expr {$final ? [dict get $res out_min] >= (1.0 - $lim) * $vdd
			: [dict get $res out_max] <= $lim * $vdd}]
	set exc [expr {$final ? $vdd - [dict get $res out_min] : [dict get $res out_max]}]
	return [dict create delay {} pass [expr {$ends && $kept}] \
	    score [expr {$ends && $exc > 0 ? log($exc / ($lim * $vdd)) : ""}]]
    }
    set delay [expr {[dict get $res delay] * 1e12}]
    if {$ref eq ""} {
	return [dict create delay $delay pass $ends score {}]
    }
    set lim [dict get $cfg pushout]
    set r [expr {$delay / $ref - 1.0}]
    return [dict create delay $delay pass [expr {$ends && $delay <= (1.0 + $lim) * $ref}] \
	score [expr {$ends && $r > 0 ? log($r / $lim) : ""}]]
}

# ::clash::measure::Points --
#	The points of a constraint table: {dSlew cSlew} over data slew (rows,
#	index i) x clock slew (columns, index j), and their grid coordinates.
# Returns {points ats}.
proc ::clash::measure::Points {spec} {
    set points {}
    set ats {}
    set i 0
    foreach ds [dict get $spec dataSlews] {
	set j 0
	foreach cs [dict get $spec clockSlews] {
	    lappend points [list $ds $cs]
	    lappend ats [list $i $j]
	    incr j
	}
	incr i
    }
    return [list $points $ats]
}

# ::clash::measure::ConstraintLabel --
#	The label of a constraint table's runs.
proc ::clash::measure::ConstraintLabel {spec arc dataRise} {
    return [dict get $spec cellName]-[dict get $arc pin]-[dict get $arc timing_type]-[expr {$dataRise ? "rise" : "fall"}]
}

# ::clash::measure::ConstraintDecks --
#	The search's decks command of a constraint table: jobs {index offset}.
proc ::clash::measure::ConstraintDecks {spec arc dataRise points jobs} {
    return [lmap j $jobs {
	lassign $j i t
	constraintDeck $spec $arc $dataRise {*}[lindex $points $i] $t
    }]
}

# ::clash::measure::ConstraintJudge --
#	The search's judge of a constraint table: {pass score} a job (Trial),
#	refs the reference delay a point (empty for the hold-still criterion).
proc ::clash::measure::ConstraintJudge {spec arc dataRise points refs jobs results} {
    set plan [ConstraintPlan $spec $arc $dataRise]
    set tag [ConstraintLabel $spec $arc $dataRise]
    return [lmap j $jobs r $results {
	lassign $j i t
	set ref [expr {[llength $refs] ? [lindex $refs $i] : ""}]
	set v [Trial $spec $plan $r $ref "$tag [lindex $points $i] offset $t ps"]
	list [dict get $v pass] [dict get $v score]
    }]
}

# ::clash::measure::ConstraintProblems --
#	The search problems of the constraint arcs (file header): one a
#	table (arc, data edge).  The pushout criterion's reference runs (the
#	data change at the window's upper end) run first, all in one batch;
#	each is its point's known passing trial at that end.  The search
#	starts the table's middle point from an offset of 0 ps.
# Returns a list of {problem {arc dataRise}}.
proc ::clash::measure::ConstraintProblems {spec arcs} {
    lassign [Window $spec] lo hi
    lassign [Points $spec] points ats
    set tables {}
    set refDecks {}
    foreach arc $arcs {
	foreach dataRise {1 0} {
	    set push [expr {[dict get [ConstraintPlan $spec $arc $dataRise] criterion] eq "pushout"}]
	    lappend tables [list $arc $dataRise $push]
	    if {$push} {
		set i -1
		lappend refDecks {*}[ConstraintDecks $spec $arc $dataRise $points \
		    [lmap p $points {list [incr i] $hi}]]
	    }
	}
    }
    set refRes [::clash::sim::runMany $refDecks -label [dict get $spec cellName]-constraint-reference]
    set out {}
    set k 0
    foreach tb $tables {
	lassign $tb arc dataRise push
	set refs {}
	set known {}
	if {$push} {
	    set plan [ConstraintPlan $spec $arc $dataRise]
	    foreach p $points {
		set r [Trial $spec $plan [lindex $refRes $k] "" \
		    "[ConstraintLabel $spec $arc $dataRise] $p reference at $hi ps"]
		if {![dict get $r pass]} {
		    ::clash::error [list MEASURE BRACKET [ConstraintLabel $spec $arc $dataRise] $p] \
			"[ConstraintLabel $spec $arc $dataRise] $p: the data change at the window's end ($hi ps) is not stored: no crossing in the window"
		}
		lappend refs [dict get $r delay]
		incr k
	    }
	    set known [list [list $hi 1 {}]]
	}
	set pts [lmap at $ats {
	    dict create at $at window [list $lo $hi] guess 0 samples $known
	}]
	lappend out [list [dict create name [ConstraintLabel $spec $arc $dataRise] points $pts \
	    decks [list ::clash::measure::ConstraintDecks $spec $arc $dataRise $points] \
	    judge [list ::clash::measure::ConstraintJudge $spec $arc $dataRise $points $refs]] \
	    [list $arc $dataRise $push]]
    }
    return $out
}

# ::clash::measure::searchTables --
#	Every constraint (setup/hold) and min_pulse_width table of a list of
#	arcs (measure constraint or pulse), all searched together
#	(::clash::search::run) by the criteria in the file header.
# Returns a dict {constraint {{pin timing_type} {rise_constraint T
#	fall_constraint T}} pulse {when {rise_constraint|fall_constraint T}}
#	points {rows}}: T as Rows gives it (ps); each row of points
#	{pin timing_type when table index_1 index_2 value lo hi runs} is one
#	point searched, with its final bracket and its ngspice runs (a
#	reference run included).
proc ::clash::measure::searchTables {spec arcs} {
    set cons {}
    set puls {}
    foreach a $arcs {
	switch -- [dict get $a measure] {
	    constraint {lappend cons $a}
	    pulse {lappend puls $a}
	}
    }
    set probs {}
    set what {}
    if {[llength $cons]} {
	Need $spec {dataSlews clockSlews load}
	foreach pw [ConstraintProblems $spec $cons] {
	    lassign $pw pr w
	    lappend probs $pr
	    lappend what [linsert $w 0 constraint]
	}
    }
    foreach a $puls {
	foreach pw [PulseProblems $spec $a] {
	    lassign $pw pr w
	    lappend probs $pr
	    lappend what [linsert $w 0 pulse]
	}
    }
    set res [::clash::search::run $probs -resolution [lindex [Window $spec] 2] \
	-label [dict get $spec cellName]-search]
    return [Assemble $spec $what $res]
}

# ::clash::measure::Assemble --
#	searchTables' result from the search's answers: res one list a
#	problem, what {constraint arc dataRise push} or {pulse arc level}.
proc ::clash::measure::Assemble {spec what res} {
    set out [dict create constraint {} pulse {} points {}]
    foreach w $what rows $res {
	set arc [lindex $w 1]
	set vals [lmap r $rows {dict get $r value}]
	if {[lindex $w 0] eq "constraint"} {
	    lassign $w - - dataRise push
	    set name [expr {$dataRise ? "rise_constraint" : "fall_constraint"}]
	    dict set out constraint [list [dict get $arc pin] [dict get $arc timing_type]] $name \
		[Rows $vals [dict get $spec dataSlews] [dict get $spec clockSlews]]
	    set idx [lmap p [lindex [Points $spec] 0] {lrange $p 0 1}]
	} else {
	    lassign $w - - level
	    set name [PulseTable $level]
	    set slews [dict get $spec clockSlews]
	    dict set out pulse [dict get $arc when] $name \
		[dict create index_1 $slews values [list [lmap v $vals {format %.3f $v}]]]
	    set idx [lmap s $slews {list $s {}}]
	    set push 0
	}
	foreach r $rows x $idx {
	    dict lappend out points [list [dict get $arc pin] [dict get $arc timing_type] \
		[dict get $arc when] $name {*}$x [format %.3f [dict get $r value]] \
		[format %.3f [dict get $r lo]] [format %.3f [dict get $r hi]] \
		[expr {[dict get $r runs] + $push}]]
	}
    }
    return $out
}

# ::clash::measure::Rows --
#	A table dict of values found point by point (index_1 outer).
proc ::clash::measure::Rows {found idx1 idx2} {
    set n [llength $idx2]
    set rows {}
    for {set i 0} {$i < [llength $found]} {incr i $n} {
	lappend rows [lmap v [lrange $found $i [expr {$i + $n - 1}]] {format %.3f $v}]
    }
    return [dict create index_1 $idx1 index_2 $idx2 values $rows]
}

# ::clash::measure::constraint --
#	Setup or hold of one constraint arc (measure constraint: pin the data
#	pin, related_pin the clock, timing_type), for the data rising
#	(rise_constraint) and falling (fall_constraint) (searchTables).
# Returns {rise_constraint T fall_constraint T}.
proc ::clash::measure::constraint {spec arc} {
    set r [searchTables $spec [list $arc]]
    return [dict get $r constraint [list [dict get $arc pin] [dict get $arc timing_type]]]
}

# ::clash::measure::pulseDeck --
#	The deck of one min_pulse_width trial: arc (measure pulse; its vals
#	are the data levels), level 1 (high pulse) or 0 (low), the clock's
#	slew and the pulse's width w in ps.
# Returns the deck text.
proc ::clash::measure::pulseDeck {spec arc level slew w} {
    variable cfg
    Need $spec {load}
    set m [Model $spec]
    set plan [::clash::stim::pulsePlan $m $level [dict get $arc vals]]
    if {$plan eq ""} {
	::clash::error [list MEASURE PULSE [dict get $arc when] $level] \
	    "no state lets a [expr {$level ? "high" : "low"}] pulse store a new value when [dict get $arc when]"
    }
    set sch [::clash::stim::schedule [dict get $plan start levels] [dict get $plan moves]]
    set t0 [dict get $sch tEvent]
    set ramp [expr {$slew / 0.8}]
    set clk [dict get $m clock]
    set edges [dict get $sch edges]
    lappend edges [list $t0 $clk $level $ramp] [list [expr {$t0 + $w}] $clk [expr {!$level}] $ramp]
    set map [dict remove [Common $spec $m [dict get $sch start] $edges] V50]
    set tRead [expr {$t0 + $w + $ramp + [dict get $cfg settle] + [dict get $cfg settlePerFf] * [dict get $spec load]}]
    foreach {k v} [list T_EDGE $t0 T_READ $tRead T_STOP [expr {$tRead + 10}]] {
	dict set map $k [Sec $v]
    }
    dict set map OUT [string tolower [dict get $plan out]]
    dict set map LOAD [format %.6e [expr {[dict get $spec load] * 1e-15}]]
    return [::clash::deck::fill pulse $map]
}

# ::clash::measure::PulseTable --
#	The min_pulse_width table of a pulse level: rise_constraint for the
#	high pulse (level 1), fall_constraint for the low one.
proc ::clash::measure::PulseTable {level} {
    return [expr {$level ? "rise_constraint" : "fall_constraint"}]
}

# ::clash::measure::PulseDecks --
#	The search's decks command of a pulse table: jobs {index width}.
proc ::clash::measure::PulseDecks {spec arc level slews jobs} {
    return [lmap j $jobs {
	lassign $j i w
	pulseDeck $spec $arc $level [lindex $slews $i] $w
    }]
}

# ::clash::measure::PulseJudge --
#	The search's judge of a pulse table: {pass {}} a job, pass where the
#	output ends at the new value (no score: the output settles on one
#	rail or the other); an output not at the old value as the pulse
#	starts is an error.
proc ::clash::measure::PulseJudge {spec arc level slews jobs results} {
    set plan [::clash::stim::pulsePlan [Model $spec] $level [dict get $arc vals]]
    set final [dict get $plan final]
    set vdd [dict get $spec corner vdd]
    set tag [dict get $spec cellName]-mpw-[expr {$level ? "high" : "low"}]-[ArcName $arc]
    return [lmap j $jobs r $results {
	lassign $j i w
	set before [dict get $r out_before]
	if {$final ? $before > 0.1 * $vdd : $before < 0.9 * $vdd} {
	    ::clash::error [list MEASURE STATE $tag $w] \
		"$tag slew [lindex $slews $i] ps width $w ps: output at $before V as the pulse starts"
	}
	set after [dict get $r out_after]
	list [expr {$final ? $after > 0.9 * $vdd : $after < 0.1 * $vdd}] {}
    }]
}

# ::clash::measure::PulseProblems --
#	The search problems of a pulse arc (measure pulse): one a pulse level
#	of the arc, a point a clock slew, its window slew .. slew + the
#	config's pulseReach, its floor trial the slew itself (file header).
# Returns a list of {problem {arc level}}.
proc ::clash::measure::PulseProblems {spec arc} {
    variable cfg
    Need $spec {clockSlews}
    set slews [dict get $spec clockSlews]
    set out {}
    foreach level [dict get $arc levels] {
	set pts {}
	set i 0
	foreach s $slews {
	    lappend pts [dict create at [list $i 0] floor 1 \
		window [list $s [expr {$s + [dict get $cfg pulseReach]}]]]
	    incr i
	}
	lappend out [list [dict create \
	    name "[dict get $spec cellName] min_pulse_width [expr {$level ? "high" : "low"}] [ArcName $arc]" \
	    points $pts decks [list ::clash::measure::PulseDecks $spec $arc $level $slews] \
	    judge [list ::clash::measure::PulseJudge $spec $arc $level $slews]] \
	    [list $arc $level]]
    }
    return $out
}

# ::clash::measure::pulse --
#	min_pulse_width of one pulse arc (measure pulse) over the clock
#	slews, for each pulse level of the arc (searchTables).
# Returns a dict rise_constraint|fall_constraint -> {index_1 slews values
#	{row}} in ps (a 1-D table: one row along index_1).
proc ::clash::measure::pulse {spec arc} {
    return [dict get [searchTables $spec [list $arc]] pulse [dict get $arc when]]
}
