# search.test --
#	Tests of ::clash::search, the root finder of the setup, hold and
#	min_pulse_width searches, on made-up trials (no ngspice run): a
#	made-up runner returns each "deck" (a job's point and offset) as its
#	result, and a made-up judge passes a trial from its point's crossing
#	up, with or without a score.  Each test records every offset tried,
#	so that the answer can be checked to be the passing end of a bracket
#	whose two ends were both tried.

source [file join [file dirname [info script]] helpers.tcl]

namespace eval ::searchtest {
    # Every trial run: {problem-name point offset}.
    variable tried {}
}

# ::searchtest::decks --
#	A made-up decks command: each job {point offset} as its own "deck".
proc ::searchtest::decks {name jobs} {
    return [lmap j $jobs {list $name {*}$j}]
}

# ::searchtest::run --
#	A made-up runner: each deck is its own result; every trial is kept.
proc ::searchtest::run {decks args} {
    variable tried
    lappend tried {*}$decks
    return $decks
}

# ::searchtest::judge --
#	A made-up judge: a trial passes from its point's crossing up.  kind
#	step gives no score; log gives the score -(t - crossing) / tau
#	(above 0 below the crossing), blind gives a score only where the
#	trial passes or lies within 3 of the crossing (a capture that fails
#	gives none), flat gives a score that stays near -0.6 from 1 to 20
#	above the crossing (a plateau) and rises steeply below it.
proc ::searchtest::judge {crossings kind jobs results} {
    return [lmap r $results {
	lassign $r - i t
	set c [lindex $crossings $i]
	set pass [expr {$t >= $c ? 1 : 0}]
	switch -- $kind {
	    step {list $pass {}}
	    log {list $pass [expr {-($t - $c) / 3.0}]}
	    blind {list $pass [expr {$t >= $c - 3 ? -($t - $c) / 3.0 : ""}]}
	    flat {
		set d [expr {$t - $c}]
		list $pass [expr {$d >= 1 ? -0.6 - 0.001 * $d : -0.6 * $d}]
	    }
	}
    }]
}

# ::searchtest::table --
#	A problem of n x m points {at {i j} window {lo hi} ...} whose
#	crossings are f(i, j) (a lambda), judged by kind; extra: more keys of
#	each point (samples, guess, floor).
# Returns {problem crossings}.
proc ::searchtest::table {name n m f kind {window {-200 300}} {extra {}}} {
    set pts {}
    set cs {}
    for {set i 0} {$i < $n} {incr i} {
	for {set j 0} {$j < $m} {incr j} {
	    lappend pts [dict merge [dict create at [list $i $j] window $window] $extra]
	    lappend cs [apply $f $i $j]
	}
    }
    return [list [dict create name $name points $pts \
	decks [list ::searchtest::decks $name] judge [list ::searchtest::judge $cs $kind]] $cs]
}

# ::searchtest::search --
#	Run problems with the made-up runner; the trials tried start afresh.
proc ::searchtest::search {problems args} {
    variable tried {}
    return [::clash::search::run $problems -run ::searchtest::run {*}$args]
}

# ::searchtest::checked --
#	For each point of a problem's answer: "ok" when its value passes
#	(at or above the crossing), its bracket's lower end fails, both ends
#	were tried, and the bracket is at most res wide; else what is wrong.
proc ::searchtest::checked {name rows crossings {res 0.5}} {
    variable tried
    set out {}
    foreach r $rows c $crossings i [::searchtest::iota [llength $rows]] {
	set t [lmap x [lsearch -all -inline -index 1 -exact [lsearch -all -inline -index 0 -exact $tried $name] $i] {lindex $x 2}]
	set lo [dict get $r lo]
	set hi [dict get $r value]
	set bad {}
	if {$hi < $c} {lappend bad "value $hi below the crossing $c"}
	if {$lo >= $c} {lappend bad "lower end $lo passes (crossing $c)"}
	if {$hi - $lo > $res + 1e-9} {lappend bad "bracket {$lo $hi} wider than $res"}
	if {$hi ni $t || $lo ni $t} {lappend bad "an end of {$lo $hi} was not tried"}
	lappend out [expr {[llength $bad] ? $bad : "ok"}]
    }
    return [lsort -unique $out]
}

# ::searchtest::iota --
#	0 .. n-1.
proc ::searchtest::iota {n} {
    set out {}
    for {set i 0} {$i < $n} {incr i} {lappend out $i}
    return $out
}

# ::searchtest::mean --
#	The mean trials a point of an answer.
proc ::searchtest::mean {rows} {
    set n 0
    foreach r $rows {incr n [dict get $r runs]}
    return [expr {double($n) / [llength $rows]}]
}

# ---------------------------------------------------------------- answers

test search-1.1 {every point's answer passes, its lower end fails, both were tried, at most 0.5 apart (no score)} -body {
    lassign [::searchtest::table a 3 3 {{i j} {expr {-7.3 + 4.1 * $i - 2.9 * $j}}} step] pr cs
    set r [lindex [::searchtest::search [list $pr]] 0]
    ::searchtest::checked a $r $cs
} -result ok

test search-1.2 {the same with scores, and with scores only near the crossing} -body {
    set out {}
    foreach kind {log blind} {
	lassign [::searchtest::table $kind 3 3 {{i j} {expr {12.0 + 3.3 * $i * $i - 2.1 * $j}}} $kind] pr cs
	lappend out [::searchtest::checked $kind [lindex [::searchtest::search [list $pr]] 0] $cs]
    }
    set out
} -result {ok ok}

test search-1.3 {a crossing off any round value, found from above and from below (a guess either side)} -body {
    set out {}
    foreach g {40.0 -40.0} {
	lassign [::searchtest::table g 1 1 {{i j} {expr {-0.26}}} step {-200 300} [dict create guess $g]] pr cs
	set r [lindex [::searchtest::search [list $pr]] 0]
	lappend out [::searchtest::checked g $r $cs]
    }
    set out
} -result {ok ok}

test search-1.4 {a finer resolution is met} -body {
    lassign [::searchtest::table f 2 2 {{i j} {expr {1.234 + $i - $j}}} log] pr cs
    ::searchtest::checked f [lindex [::searchtest::search [list $pr] -resolution 0.05] 0] $cs 0.05
} -result ok

test search-1.5 {a known passing trial at the window's end (a reference run) is the bracket's first passing end; it is not counted as a run} -body {
    lassign [::searchtest::table k 1 1 {{i j} {expr {150.0}}} step {-200 300} \
	[dict create samples {{300 1 {}}}]] pr cs
    set r [lindex [::searchtest::search [list $pr]] 0]
    list [::searchtest::checked k $r $cs] [expr {[lsearch -exact [lmap x $::searchtest::tried {lindex $x 2}] 300] < 0}] \
	[expr {[dict get [lindex $r 0] runs] == [llength $::searchtest::tried]}]
} -result {ok 1 1}

test search-1.6 {two problems advance together: one batch a round holds trials of both} -body {
    lassign [::searchtest::table p 2 2 {{i j} {expr {5.0 + $i}}} log] p1 c1
    lassign [::searchtest::table q 2 2 {{i j} {expr {-9.0 + $j}}} step] p2 c2
    set ::searchtest::tried {}
    set ::batches {}
    set r [::clash::search::run [list $p1 $p2] -run [list apply {{decks args} {
	lappend ::batches [lsort -unique [lmap d $decks {lindex $d 0}]]
	::searchtest::run $decks
    }}]]
    list [lindex $::batches 0] [::searchtest::checked p [lindex $r 0] $c1] [::searchtest::checked q [lindex $r 1] $c2]
} -result {{p q} ok ok}

# ---------------------------------------------------------------- warm start and scores

test search-2.1 {warm start: a 7x7 table of a smooth crossing takes at most 3 trials a point on average with scores, 5 without} -body {
    set f {{i j} {expr {10.0 + 3.0 * $i - 2.0 * $j + 0.3 * $i * $j}}}
    set out {}
    foreach kind {log step} limit {3.0 5.0} {
	lassign [::searchtest::table w 7 7 $f $kind {-200 300} [dict create guess 0]] pr cs
	set r [lindex [::searchtest::search [list $pr]] 0]
	lappend out [::searchtest::checked w $r $cs] [expr {[::searchtest::mean $r] <= $limit}]
    }
    set out
} -result {ok 1 ok 1}

test search-2.2 {warm start: the table's middle point starts alone; its neighbours wait for it} -body {
    lassign [::searchtest::table m 3 3 {{i j} {expr {4.0 * $i + $j}}} log {-200 300} [dict create guess 0]] pr cs
    ::searchtest::search [list $pr]
    # The first trial is the middle point's (index 4 of 3 x 3).
    lsort -unique [lmap x [lrange $::searchtest::tried 0 0] {lindex $x 1}]
} -result 4

test search-2.3 {Deps: a point waits for the points one step nearer the middle} -body {
    set ats {}
    foreach i {0 1 2} {foreach j {0 1 2} {lappend ats [list $i $j]}}
    ::clash::search::Deps $ats
} -result {{3 1 4} 4 {5 1 4} 4 {} 4 {3 7 4} 4 {5 7 4}}

test search-2.4 {scores: a table found in fewer trials with scores than without} -body {
    set f {{i j} {expr {-3.0 + 5.5 * $i - 1.5 * $j}}}
    set n {}
    foreach kind {log step} {
	lassign [::searchtest::table s 4 4 $f $kind {-200 300} [dict create guess 0]] pr cs
	lappend n [::searchtest::mean [lindex [::searchtest::search [list $pr]] 0]]
    }
    expr {[lindex $n 0] < [lindex $n 1]}
} -result 1

test search-2.5 {a flat stretch of the score does not throw a trial far off: every trial within the window, the answer right} -body {
    lassign [::searchtest::table flat 1 3 {{i j} {expr {-23.1 + 0.4 * $j}}} flat {-200 300} \
	[dict create guess 0 samples {{300 1 -0.9}}]] pr cs
    set r [lindex [::searchtest::search [list $pr]] 0]
    list [::searchtest::checked flat $r $cs] \
	[expr {[::tcl::mathfunc::min {*}[lmap x $::searchtest::tried {lindex $x 2}]] >= -200}]
} -result {ok 1}

# ---------------------------------------------------------------- floor (min_pulse_width)

test search-3.1 {floor: a point whose floor trial passes takes the floor with one run; one whose floor fails is searched above it} -body {
    lassign [::searchtest::table fl 1 3 {{i j} {expr {$j == 0 ? 27.3 : ($j == 1 ? 20.0 : 10.0)}}} step {0 0} \
	[dict create floor 1]] pr cs
    # windows: slew .. slew + 250 (slews 10, 40, 160)
    set pts {}
    foreach p [dict get $pr points] s {10 40 160} {
	lappend pts [dict replace $p window [list $s [expr {$s + 250}]]]
    }
    dict set pr points $pts
    set r [lindex [::searchtest::search [list $pr]] 0]
    list [lmap x $r {dict get $x value}] [lmap x $r {dict get $x runs}] \
	[::searchtest::checked fl [lrange $r 0 0] [lrange $cs 0 0]]
} -match glob -result {{27.* 40 160} {* 1 1} ok}

# ---------------------------------------------------------------- errors

test search-4.1 {a crossing below the window: its lower end passes, an error} -body {
    lassign [::searchtest::table e 1 1 {{i j} {expr {-250.0}}} step] pr cs
    ::searchtest::search [list $pr]
} -returnCodes error -errorCode {CLASH SEARCH BRACKET *} -match glob -result {*no crossing in the window {-200 300}*}

test search-4.2 {a crossing above the window: its upper end fails, an error} -body {
    lassign [::searchtest::table e 1 1 {{i j} {expr {301.0}}} step] pr cs
    ::searchtest::search [list $pr]
} -returnCodes error -errorCode {CLASH SEARCH BRACKET *} -match glob -result {*no crossing in the window {-200 300}*}

test search-4.3 {a crossing above the window found by steps from a guess: an error, not the window's end} -body {
    lassign [::searchtest::table e 1 1 {{i j} {expr {320.0}}} log {-200 300} [dict create guess 0]] pr cs
    ::searchtest::search [list $pr]
} -returnCodes error -errorCode {CLASH SEARCH BRACKET *} -match glob -result *

test search-4.4 {too few trials allowed: an error, no default} -body {
    lassign [::searchtest::table e 1 1 {{i j} {expr {3.3}}} step] pr cs
    ::searchtest::search [list $pr] -probes 5
} -returnCodes error -errorCode {CLASH SEARCH CONVERGE *} -match glob -result {*no bracket of 0.5 after*}

test search-4.5 {a judge that answers other than {pass score} is an error} -body {
    lassign [::searchtest::table e 1 1 {{i j} {expr {1.0}}} step] pr cs
    dict set pr judge [list apply {{jobs results} {lmap j $jobs {list maybe {}}}}]
    ::searchtest::search [list $pr]
} -returnCodes error -errorCode {CLASH SEARCH JUDGE} -match glob -result {*gave "maybe {}", not {pass score}}

test search-4.6 {a judge with a score that is not a number, or one verdict short, is an error} -body {
    lassign [::searchtest::table e 1 1 {{i j} {expr {1.0}}} step] pr cs
    set out {}
    foreach j {{lmap j $jobs {list 1 abc}} {lrange [lmap j $jobs {list 1 {}}] 1 end}} {
	dict set pr judge [list apply [list {jobs results} $j]]
	lappend out [catch {::searchtest::search [list $pr]} m o] [dict get $o -errorcode]
    }
    set out
} -result {1 {CLASH SEARCH JUDGE} 1 {CLASH SEARCH JUDGE}}

test search-4.7 {a decks command that gives another count of decks is an error} -body {
    lassign [::searchtest::table e 1 1 {{i j} {expr {1.0}}} step] pr cs
    dict set pr decks [list apply {{jobs} {list}}]
    ::searchtest::search [list $pr]
} -returnCodes error -errorCode {CLASH SEARCH DECKS *} -match glob -result {*0 decks for 2 jobs}

test search-4.8 {an empty window is an error} -body {
    lassign [::searchtest::table e 1 1 {{i j} {expr {1.0}}} step {5 5}] pr cs
    ::searchtest::search [list $pr]
} -returnCodes error -errorCode {CLASH SEARCH WINDOW *} -match glob -result {*window {5 5} is empty}

test search-4.9 {an unknown option is an error} -body {
    ::clash::search::run {} -iterations 3
} -returnCodes error -errorCode {CLASH SEARCH OPTION -iterations} -match glob -result *

# ---------------------------------------------------------------- least, not greatest

test search-5.1 {the answer is the least passing offset, from either side: swapped bracket ends would fail checked} -body {
    set out {}
    foreach g {-50.0 50.0} {
	lassign [::searchtest::table l 1 2 {{i j} {expr {$j ? 7.7 : -7.7}}} log {-200 300} [dict create guess $g]] pr cs
	set r [lindex [::searchtest::search [list $pr]] 0]
	lappend out [::searchtest::checked l $r $cs] [lmap x $r {expr {[dict get $x value] - [dict get $x lo] <= 0.5 && [dict get $x value] > [dict get $x lo]}}]
    }
    set out
} -result {ok {1 1} ok {1 1}}

cleanupTests
