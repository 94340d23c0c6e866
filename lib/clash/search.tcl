# search.tcl --
#
#	::clash::search finds, for every point of one or more tables, the
#	least offset at which a measured trial passes: a setup or hold time,
#	a min_pulse_width.  A trial fails below some offset and passes from
#	it up.  The answer is the passing end of a bracket whose two ends were
#	both simulated and lie at most the resolution apart.  The bracket
#	bookkeeping lives here alone; ::clash::measure says what a trial is
#	(its deck, and how a run passes and what it scores).
#
#	A problem is one table: a list of points, each with grid coordinates
#	{i j} (j 0 for a table of one index) and a window {lo hi} that bounds
#	its trials, and two commands: decks (called with a list of jobs
#	{point offset}, returns one deck text a job) and judge (called with
#	the jobs and their ngspice results, returns one {pass 0|1 score s} a
#	job).  A point may start with known trials (samples, e.g. a reference
#	run at the window's upper end) and may ask for its lower end to be
#	tried first (floor: where that trial passes, the lower end is the
#	value, as for a pulse no narrower than its own ramps), and may carry
#	a guess, where to start when no found neighbour gives one.
#
#	The step rule (which offsets to try next), per point:
#	  - warm start: a table's points are taken from its middle outwards.
#	    A point starts once the points one step nearer the middle are
#	    found, from a guess extrapolated from them (bilinear from the three
#	    nearer the middle, linear along the middle row or column), and
#	    with the slope of the score found there as its prior.  The middle
#	    point, and a point whose nearer points give no guess (a floor
#	    value is no guess), starts from its window: its two ends.
#	  - root search on the measured score: a trial may report a score, a
#	    measured quantity continuous in the offset, above 0 where the
#	    trial fails and at most 0 where it passes (for the pushout
#	    criterion the log of the pushout over its limit).  With scores on
#	    both sides of the bracket the estimate is their linear
#	    interpolation (regula falsi); with scores on one side the secant
#	    through the two nearest; with one score the prior slope.  Without
#	    a score: bisection of a known bracket, or steps away from the one
#	    known side, doubling from 2 ps, up to the window's end.
#	    An estimate from one side jumps at most a step that doubles from
#	    2 ps each time.
#	  - closing: with one end known, one trial 0.45 resolution past the
#	    estimate; with both, next to a known end (the estimate within a
#	    resolution of it) one trial a resolution (less 2%) away from that
#	    end, else two trials 0.45 resolution either side of the estimate,
#	    so that a good estimate closes the bracket in one round.  Every
#	    trial lies strictly inside the known bracket and the window.
#	  - safeguard: where both ends are known and the last round left the
#	    bracket wider than half of what it was, the next trial is the
#	    bracket's middle (bisection), so the bracket at least halves
#	    every two rounds whatever the scores say.
#	Errors, never a default: no crossing in the window (the upper end
#	fails or the lower end passes: CLASH SEARCH BRACKET), more trials than
#	the limit for one point (CLASH SEARCH CONVERGE), a judge that answers
#	other than one {pass score} a job (CLASH SEARCH JUDGE).
#
#	All problems advance together, one ngspice batch (::clash::sim::
#	runMany) a round, so the points of every table share the workers.

namespace eval ::clash::search {
    namespace export run config
    # resolution: the widest final bracket; probes: the most trials of one
    # point (its known samples not counted); step: the first step away
    # from one known side without a score (doubling after); close: the
    # share of a resolution a closing trial lies from a known end; pair:
    # the half-width of a closing pair, in resolutions.
    variable cfg [dict create resolution 0.5 probes 30 step 2.0 close 0.98 pair 0.45]
}

# ::clash::search::config --
#	The search settings (a dict; resolution and step in the offsets' unit).
proc ::clash::search::config {} {
    variable cfg
    return $cfg
}

# ::clash::search::run --
#	Search every point of every problem (see the file header).  Options:
#	-resolution R, -probes N (defaults: config), -label text (the
#	ngspice batches' label), -run command (runs a list of decks and
#	returns their results, with -label: ::clash::sim::runMany, or a
#	test's made-up runner).
# Returns one list a problem, one dict a point: {value v lo l hi h
#	runs n} (the final bracket {l h}, h = v, or l = h = v where a floor
#	trial passed; runs: the trials run for the point, its known samples
#	not counted).
proc ::clash::search::run {problems args} {
    variable cfg
    set o [::clash::options {SEARCH OPTION} [dict create resolution [dict get $cfg resolution] \
	probes [dict get $cfg probes] label search run ::clash::sim::runMany] $args]
    set st [Init $problems]
    while {1} {
	set jobs [Round st $problems $o]
	if {![dict size $jobs]} break
	Execute st $problems $jobs $o
    }
    return [Results $st $problems]
}

# ::clash::search::Init --
#	The state of every point: its samples, bracket and the points it
#	waits for (Deps).
# Returns a dict {p i} -> point state.
proc ::clash::search::Init {problems} {
    set st {}
    set p 0
    foreach pr $problems {
	set pts [dict get $pr points]
	set deps [Deps [lmap pt $pts {dict get $pt at}]]
	set i 0
	foreach pt $pts d $deps {
	    lassign [dict get $pt window] lo hi
	    if {!($lo < $hi)} {
		::clash::error [list SEARCH WINDOW $p $i] "point $i of [Name $pr]: window {$lo $hi} is empty"
	    }
	    set s [dict create at [dict get $pt at] lo $lo hi $hi deps $d \
		floor [expr {[dict exists $pt floor] && [dict get $pt floor]}] \
		samples {} runs 0 done 0 value {} slope {} guess {} started 0 \
		floored 0 step 0 opened 0 width {} last {} \
		start [expr {[dict exists $pt guess] ? [dict get $pt guess] : ""}]]
	    foreach smp [expr {[dict exists $pt samples] ? [dict get $pt samples] : {}}] {
		set s [Add $s {*}$smp]
	    }
	    dict set st [list $p $i] $s
	    incr i
	}
	incr p
    }
    return $st
}

# ::clash::search::Name --
#	A problem's name for messages.
proc ::clash::search::Name {pr} {
    return [expr {[dict exists $pr name] ? [dict get $pr name] : "a search"}]
}

# ::clash::search::Deps --
#	For each point of a grid (a list of {i j}), the points one step
#	nearer the middle that it waits for: (i-di, j), (i, j-dj) and
#	(i-di, j-dj), di and dj the signs of its distance from the middle
#	point, each where the grid has it.
# Returns one list of point indexes a point.
proc ::clash::search::Deps {ats} {
    set where {}
    set n 0
    foreach a $ats {dict set where $a $n; incr n}
    lassign [Middle $ats] mi mj
    set out {}
    foreach a $ats {
	lassign $a i j
	set di [Sign [expr {$i - $mi}]]
	set dj [Sign [expr {$j - $mj}]]
	set d {}
	foreach c [list [list [expr {$i - $di}] $j] [list $i [expr {$j - $dj}]] \
		[list [expr {$i - $di}] [expr {$j - $dj}]]] {
	    if {$c ne $a && [dict exists $where $c] && [dict get $where $c] ni $d} {
		lappend d [dict get $where $c]
	    }
	}
	lappend out $d
    }
    return $out
}

# ::clash::search::Middle --
#	The middle of a grid's coordinates: the median i and the median j
#	(the lower of two middles).
proc ::clash::search::Middle {ats} {
    set is [lsort -integer -unique [lmap a $ats {lindex $a 0}]]
    set js [lsort -integer -unique [lmap a $ats {lindex $a 1}]]
    return [list [lindex $is [expr {([llength $is] - 1) / 2}]] \
	[lindex $js [expr {([llength $js] - 1) / 2}]]]
}

# ::clash::search::Sign --
#	-1, 0 or 1.
proc ::clash::search::Sign {x} {
    return [expr {$x > 0 ? 1 : ($x < 0 ? -1 : 0)}]
}

# ::clash::search::Add --
#	A point state with one more trial {t pass score}: the bracket's
#	failing end F (the greatest failing offset) and passing end P (the
#	least passing one) follow the samples.
proc ::clash::search::Add {s t pass score} {
    dict lappend s samples [list $t $pass $score]
    if {$pass} {
	if {![dict exists $s P] || $t < [lindex [dict get $s P] 0]} {
	    dict set s P [list $t $score]
	}
    } elseif {![dict exists $s F] || $t > [lindex [dict get $s F] 0]} {
	dict set s F [list $t $score]
    }
    return $s
}

# ::clash::search::Round --
#	The trials of the next round: every point not done whose nearer
#	points are found proposes its offsets (Propose); a point whose
#	bracket is closed is marked done.
# Returns a dict {p i} -> list of offsets (empty when all are done).
proc ::clash::search::Round {stVar problems o} {
    upvar 1 $stVar st
    set res [dict get $o resolution]
    set jobs {}
    dict for {key s} $st {
	if {[dict get $s done]} continue
	if {![dict get $s started]} {
	    if {![Ready $st $key]} continue
	    set s [Start $st $key $s]
	}
	set s [Close $s $res]
	if {![dict get $s done]} {
	    lassign [Propose $s $res] offs s
	    if {[dict get $s runs] + [llength $offs] > [dict get $o probes]} {
		lassign $key p i
		::clash::error [list SEARCH CONVERGE $p $i] \
		    "point $i of [Name [lindex $problems $p]]: no bracket of $res after [dict get $s runs] trials ([Bracket $s])"
	    }
	    dict set jobs $key $offs
	}
	dict set st $key $s
    }
    return $jobs
}

# ::clash::search::Bracket --
#	A point's bracket for messages.
proc ::clash::search::Bracket {s} {
    set f [expr {[dict exists $s F] ? [lindex [dict get $s F] 0] : "none"}]
    set p [expr {[dict exists $s P] ? [lindex [dict get $s P] 0] : "none"}]
    return "failing end $f, passing end $p"
}

# ::clash::search::Ready --
#	True when every point that the point waits for is found.
proc ::clash::search::Ready {st key} {
    lassign $key p i
    foreach d [dict get $st $key deps] {
	if {![dict get $st [list $p $d] done]} {return 0}
    }
    return 1
}

# ::clash::search::Start --
#	A point's start: its guess and prior slope from the points it waited
#	for (Guess).
proc ::clash::search::Start {st key s} {
    lassign $key p i
    lassign [Guess $st $p $s] g slope
    if {$g eq ""} {set g [dict get $s start]}
    if {$g ne ""} {
	set g [expr {min(max($g, [dict get $s lo]), [dict get $s hi])}]
    }
    return [dict replace $s started 1 guess $g slope $slope]
}

# ::clash::search::Guess --
#	The guess of a point from the found points it waited for: with
#	a = (i-di, j), b = (i, j-dj), c = (i-di, j-dj), a + b - c where all
#	three are searched values; along the middle row or column, 2a - a'
#	(a' the point beyond a) where a' is searched, else a.  A floor value
#	is no guess (the crossing lies above it).  The prior slope is the
#	first of a's and b's.
# Returns {guess slope}, each empty where there is none.
proc ::clash::search::Guess {st p s} {
    lassign [dict get $s at] i j
    set val {}
    set slope {}
    foreach d [dict get $s deps] {
	set n [dict get $st [list $p $d]]
	if {[dict get $n floored]} continue
	dict set val [dict get $n at] [dict get $n value]
	if {$slope eq "" && [dict get $n slope] ne ""} {set slope [dict get $n slope]}
    }
    set cand {}
    foreach {ai aj} [list [expr {$i - 1}] $j [expr {$i + 1}] $j] {
	if {[dict exists $val [list $ai $aj]]} {lappend cand [list $ai $aj]}
    }
    set a [lindex $cand 0]
    set cand {}
    foreach {bi bj} [list $i [expr {$j - 1}] $i [expr {$j + 1}]] {
	if {[dict exists $val [list $bi $bj]]} {lappend cand [list $bi $bj]}
    }
    set b [lindex $cand 0]
    if {$a ne "" && $b ne ""} {
	set c [list [lindex $a 0] [lindex $b 1]]
	if {[dict exists $val $c]} {
	    return [list [expr {[dict get $val $a] + [dict get $val $b] - [dict get $val $c]}] $slope]
	}
    }
    foreach n [list $a $b] {
	if {$n eq ""} continue
	return [list [Along $st $p $s $n [dict get $val $n]] $slope]
    }
    return [list {} $slope]
}

# ::clash::search::Along --
#	The linear guess along a row or column: 2v(n) - v(n'), n' the point
#	beyond n from the point, where it is a searched value; else v(n).
proc ::clash::search::Along {st p s n vn} {
    lassign [dict get $s at] i j
    lassign $n ni nj
    set beyond [list [expr {2 * $ni - $i}] [expr {2 * $nj - $j}]]
    dict for {key x} $st {
	if {[lindex $key 0] != $p || [dict get $x at] ne $beyond} continue
	if {[dict get $x done] && ![dict get $x floored]} {
	    return [expr {2.0 * $vn - [dict get $x value]}]
	}
    }
    return $vn
}

# ::clash::search::Close --
#	Mark a point done where its bracket is closed: both ends simulated
#	and at most res apart, or its floor trial passed.
proc ::clash::search::Close {s res} {
    if {[dict get $s floored]} {
	return [dict replace $s done 1 value [dict get $s lo]]
    }
    if {[dict exists $s F] && [dict exists $s P]} {
	set f [lindex [dict get $s F] 0]
	set p [lindex [dict get $s P] 0]
	if {$p - $f <= $res + 1e-9} {
	    return [dict replace $s done 1 value $p slope [Slope $s]]
	}
    }
    return $s
}

# ::clash::search::Slope --
#	The score's slope near the crossing: through the bracket's ends
#	where both have a score, else the secant of the two nearest scored
#	samples on one side; empty where neither gives a negative slope.
proc ::clash::search::Slope {s} {
    set pts [Scored $s]
    if {[dict exists $s F] && [dict exists $s P]} {
	lassign [dict get $s F] f sf
	lassign [dict get $s P] p sp
	if {$sf ne "" && $sp ne "" && $p > $f && $sp < $sf} {
	    return [expr {($sp - $sf) / double($p - $f)}]
	}
    }
    if {[llength $pts] >= 2} {
	lassign [lindex $pts 0] t1 s1
	lassign [lindex $pts 1] t2 s2
	if {$t1 != $t2 && ($s1 - $s2) / double($t1 - $t2) < 0} {
	    return [expr {($s1 - $s2) / double($t1 - $t2)}]
	}
    }
    return {}
}

# ::clash::search::Scored --
#	A point's samples with a score, nearest the bracket first: the ends
#	F and P, then by distance from the nearer known end.
# Returns a list of {t score}.
proc ::clash::search::Scored {s} {
    set ref [expr {[dict exists $s P] ? [lindex [dict get $s P] 0]
		   : ([dict exists $s F] ? [lindex [dict get $s F] 0] : 0)}]
    set out {}
    foreach smp [dict get $s samples] {
	lassign $smp t pass score
	if {$score eq ""} continue
	lappend out [list [expr {abs($t - $ref)}] $t $score]
    }
    return [lmap x [lsort -real -index 0 $out] {lrange $x 1 2}]
}

# ::clash::search::Propose --
#	The offsets a point tries next (file header: the step rule), and its
#	state with the step's bookkeeping: its floor trial first (floor);
#	then its guess, or without one the window's ends that are not known
#	(a known failing end, such as a failed floor trial, is stepped up
#	from instead); then the estimate's closing trials, or a step without
#	a score.
# Returns {offsets state}.
proc ::clash::search::Propose {s res} {
    set lo [dict get $s lo]
    set hi [dict get $s hi]
    if {[dict get $s floor] && ![dict get $s runs]} {
	return [list [list $lo] $s]
    }
    set last [dict get $s last]
    dict set s last step
    if {![dict get $s opened]} {
	dict set s opened 1
	set g [dict get $s guess]
	if {$g ne ""} {
	    return [list [Inside [list $g] $s] $s]
	}
	if {![dict exists $s F]} {
	    return [list [expr {[dict exists $s P] ? [list $lo] : [list $lo $hi]}] $s]
	}
    }
    lassign [Ends $s] a b f p
    if {$f ne "" && $p ne ""} {
	# Safeguard: a round of estimates that did not halve the bracket is
	# followed by a bisection, so the bracket at least halves every two
	# rounds whatever the scores say.
	set w [dict get $s width]
	dict set s width [expr {$p - $f}]
	if {$last eq "estimate" && $w ne "" && $p - $f > 0.5 * $w} {
	    return [list [list [expr {($f + $p) / 2.0}]] $s]
	}
    }
    lassign [Estimate $s] x s
    if {$x ne ""} {
	dict set s last estimate
	return [list [Closing $s $x $res] $s]
    }
    lassign [Step $s] t s
    return [list [list $t] $s]
}

# ::clash::search::Estimate --
#	The estimated crossing from the scores (file header), kept strictly
#	inside the known bracket and the window: regula falsi where both
#	ends of the bracket have a score, else from the scored sample
#	nearest the bracket through the secant of the two nearest or the
#	prior slope, a jump from it of at most the step that doubles from
#	the config's step each time (the count kept in the state, as for
#	Step), so a flat stretch of the score can't throw a trial far off.
# Returns {offset state}; the offset is empty without a usable score.
proc ::clash::search::Estimate {s} {
    variable cfg
    lassign [Ends $s] a b f p
    set x {}
    set sf [expr {$f ne "" ? [lindex [dict get $s F] 1] : ""}]
    set sp [expr {$p ne "" ? [lindex [dict get $s P] 1] : ""}]
    if {$sf ne "" && $sp ne "" && $sf > $sp} {
	set x [expr {$f + ($p - $f) * $sf / double($sf - $sp)}]
    } else {
	set pts [Scored $s]
	set k [Slope $s]
	if {$k eq ""} {set k [dict get $s slope]}
	if {[llength $pts] && $k ne "" && $k < 0} {
	    lassign [lindex $pts 0] t sc
	    set h [expr {[dict get $cfg step] * 2 ** [dict get $s step]}]
	    set d [expr {-$sc / $k}]
	    if {abs($d) > $h} {
		set d [expr {$d > 0 ? $h : -$h}]
		dict incr s step
	    }
	    set x [expr {$t + $d}]
	}
    }
    if {$x eq ""} {return [list {} $s]}
    set eps [expr {1e-3 * ($b - $a)}]
    return [list [expr {min(max($x, $a + $eps), $b - $eps)}] $s]
}

# ::clash::search::Ends --
#	A point's bracket: {a b f p}, f and p its failing and passing ends
#	(empty where not known), a and b the same with the window's ends in
#	their place.
proc ::clash::search::Ends {s} {
    set f [expr {[dict exists $s F] ? [lindex [dict get $s F] 0] : ""}]
    set p [expr {[dict exists $s P] ? [lindex [dict get $s P] 0] : ""}]
    return [list [expr {$f ne "" ? $f : [dict get $s lo]}] \
	[expr {$p ne "" ? $p : [dict get $s hi]}] $f $p]
}

# ::clash::search::Closing --
#	The trials that close the bracket around an estimate x.  With both
#	ends known: one trial a resolution (less 2%) from an end the estimate
#	lies within a resolution of, else a pair 0.45 resolution either
#	side of x.  With one end known: one trial 0.45 resolution beyond x
#	from it, so that the trial likely falls on the other side.
proc ::clash::search::Closing {s x res} {
    variable cfg
    set close [expr {[dict get $cfg close] * $res}]
    set half [expr {[dict get $cfg pair] * $res}]
    lassign [Ends $s] - - f p
    if {$f eq ""} {
	set out [list [expr {$x - $half}]]
    } elseif {$p eq ""} {
	set out [list [expr {$x + $half}]]
    } elseif {$x >= $p - $res} {
	set out [list [expr {$p - $close}]]
    } elseif {$x <= $f + $res} {
	set out [list [expr {$f + $close}]]
    } else {
	set out [list [expr {$x - $half}] [expr {$x + $half}]]
    }
    return [Inside $out $s]
}

# ::clash::search::Inside --
#	Offsets kept inside the window and strictly inside the known bracket
#	(one that falls on or past a known end is moved to the bracket's
#	middle); duplicates dropped.
proc ::clash::search::Inside {offs s} {
    lassign [Ends $s] a b f p
    set out {}
    foreach t $offs {
	set t [expr {min(max($t, [dict get $s lo]), [dict get $s hi])}]
	if {($f ne "" && $t <= $f) || ($p ne "" && $t >= $p)} {
	    set t [expr {($a + $b) / 2.0}]
	}
	if {$t ni $out} {lappend out $t}
    }
    return $out
}

# ::clash::search::Step --
#	A trial without a usable score.  Beyond the side of the latest trial
#	a step that doubles from the config's step each time (the count kept
#	in the state), up to the window's end or, where the bracket's other
#	end is known and less than two steps away, the bracket's middle.
# Returns {offset state}.
proc ::clash::search::Step {s} {
    variable cfg
    lassign [Ends $s] a b f p
    set h [expr {[dict get $cfg step] * 2 ** [dict get $s step]}]
    if {$f ne "" && $p ne "" && $p - $f <= 2 * $h} {
	return [list [expr {($f + $p) / 2.0}] $s]
    }
    lassign [lindex [dict get $s samples] end] last pass
    dict incr s step
    if {$p ne "" && ($f eq "" || $pass)} {
	return [list [expr {max($p - $h, $a)}] $s]
    }
    return [list [expr {min($f + $h, $b)}] $s]
}

# ::clash::search::Execute --
#	Run one round: every problem's decks for its jobs in one ngspice
#	batch, then each problem's judge; the samples go into the state.
#	A trial at the window's upper end that fails, or at its lower end
#	that passes (unless a floor trial), is an error.
proc ::clash::search::Execute {stVar problems jobs o} {
    upvar 1 $stVar st
    set byProblem {}
    dict for {key offs} $jobs {
	lassign $key p i
	foreach t $offs {dict lappend byProblem $p [list $i $t]}
    }
    set decks {}
    set spans {}
    dict for {p js} $byProblem {
	set d [{*}[dict get [lindex $problems $p] decks] $js]
	if {[llength $d] != [llength $js]} {
	    ::clash::error [list SEARCH DECKS $p] "[Name [lindex $problems $p]]: [llength $d] decks for [llength $js] jobs"
	}
	lappend spans $p [llength $decks] [llength $d]
	lappend decks {*}$d
    }
    set res [{*}[dict get $o run] $decks -label [dict get $o label]]
    foreach {p first n} $spans {
	set js [dict get $byProblem $p]
	set verdicts [Judge [lindex $problems $p] $js [lrange $res $first [expr {$first + $n - 1}]]]
	foreach j $js v $verdicts {
	    lassign $j i t
	    lassign $v pass score
	    set key [list $p $i]
	    set s [dict get $st $key]
	    dict incr s runs
	    CheckEnds $s $t $pass $p $i [lindex $problems $p]
	    if {[dict get $s floor] && [dict get $s runs] == 1 && $t == [dict get $s lo] && $pass} {
		dict set s floored 1
	    }
	    dict set st $key [Add $s $t $pass $score]
	}
    }
}

# ::clash::search::CheckEnds --
#	A trial at the window's upper end must pass and one at its lower end
#	must fail (a floor trial excepted): else there is no crossing inside
#	the window.
proc ::clash::search::CheckEnds {s t pass p i pr} {
    set lo [dict get $s lo]
    set hi [dict get $s hi]
    set floorTrial [expr {[dict get $s floor] && $t == $lo}]
    if {($t == $hi && !$pass) || ($t == $lo && $pass && !$floorTrial)} {
	::clash::error [list SEARCH BRACKET $p $i $lo $hi] \
	    "point $i of [Name $pr]: no crossing in the window {$lo $hi} (the trial at $t [expr {$pass ? "passes" : "fails"}])"
    }
}

# ::clash::search::Judge --
#	A problem's judge on its jobs' results; one {pass score} a job, pass
#	0 or 1, score a number or empty.
proc ::clash::search::Judge {pr jobs results} {
    set v [{*}[dict get $pr judge] $jobs $results]
    if {[llength $v] != [llength $jobs]} {
	::clash::error {SEARCH JUDGE} "[Name $pr]: the judge gave [llength $v] verdicts for [llength $jobs] jobs"
    }
    foreach x $v {
	if {[llength $x] != 2 || [lindex $x 0] ni {0 1}
		|| ([lindex $x 1] ne "" && ![string is double -strict [lindex $x 1]])} {
	    ::clash::error {SEARCH JUDGE} "[Name $pr]: the judge gave \"$x\", not {pass score}"
	}
    }
    return $v
}

# ::clash::search::Results --
#	Each point's answer: {value lo hi runs}.
proc ::clash::search::Results {st problems} {
    set out {}
    set p 0
    foreach pr $problems {
	set rows {}
	for {set i 0} {$i < [llength [dict get $pr points]]} {incr i} {
	    set s [dict get $st [list $p $i]]
	    set v [dict get $s value]
	    set l [expr {[dict get $s floored] ? $v : [lindex [dict get $s F] 0]}]
	    lappend rows [dict create value $v lo $l hi $v runs [dict get $s runs]]
	}
	lappend out $rows
	incr p
    }
    return $out
}
