# latch.tcl --
#
#	The cell's pins as its Liberty states them (cellPins, LibSetup: the
#	ff or latch group and the pins' directions and functions), and check
#	1 for a latch: the timing_sense and timing_type of the enable ->
#	output arc and of the data -> output arc, from one run
#	(templates/deck/pb_lsense.sp) that opens and closes the latch with
#	the data changing while it is closed and while it is open.

# ::clash::playback::Literal --
#	A pin or its negation in a Liberty expression ("CLK", "!CLK",
#	"CLK'").
# Returns {name negated}; anything else is an error.
proc ::clash::playback::Literal {text what} {
    set t [string trim $text]
    if {[regexp {^(!?)\s*([A-Za-z_][A-Za-z0-9_]*)$} $t - neg name]} {
	return [list $name [expr {$neg eq "!"}]]
    }
    if {[regexp {^([A-Za-z_][A-Za-z0-9_]*)'$} $t - name]} {
	return [list $name 1]
    }
    ::clash::error [list PLAYBACK FUNCTION $what $text] \
	"$what \"$text\" is not a pin or its negation"
}

# ::clash::playback::cellPins --
#	The pins of a sequential cell from its Liberty cell group: the one ff
#	(clocked_on, next_state) or latch (enable, data_in) group, and the
#	one output pin whose function names one of that group's variables.
# Returns {kind ff|latch clock pin active 1|0 data pin out pin invert
#	0|1}: active 1 for a rising clock or an enable active high; invert 1
#	where the output is the inverse of the stored data.  A cell without
#	exactly one such group or output is an error.
proc ::clash::playback::cellPins {cellNode} {
    set groups [concat [::clash::liberty::find $cellNode ff] [::clash::liberty::find $cellNode latch]]
    if {[llength $groups] != 1} {
	::clash::error [list PLAYBACK STATE [lindex $cellNode 1 0]] \
	    "cell [lindex $cellNode 1 0]: [llength $groups] ff or latch groups, want one"
    }
    set g [lindex $groups 0]
    set kind [lindex $g 0]
    lassign [expr {$kind eq "ff" ? {clocked_on next_state} : {enable data_in}}] ck dk
    lassign [Literal [::clash::liberty::get $g $ck] "$kind $ck"] clock cneg
    lassign [Literal [::clash::liberty::get $g $dk] "$kind $dk"] data dneg
    set vars [lindex $g 1]
    set outs {}
    foreach p [::clash::liberty::find $cellNode pin] {
	if {[::clash::liberty::get $p direction {}] ne "output"} continue
	set f [::clash::liberty::get $p function {}]
	if {$f eq ""} continue
	lassign [Literal $f "pin [lindex $p 1 0] function"] var fneg
	set i [lsearch -exact $vars $var]
	if {$i < 0} continue
	lappend outs [list [lindex $p 1 0] [expr {$dneg ^ $i ^ $fneg}]]
    }
    if {[llength $outs] != 1} {
	::clash::error [list PLAYBACK OUTPUT [lindex $cellNode 1 0]] \
	    "cell [lindex $cellNode 1 0]: [llength $outs] output pins of the $kind's variables {$vars}, want one"
    }
    lassign [lindex $outs 0] out inv
    return [dict create kind $kind clock $clock active [expr {!$cneg}] data $data \
	out $out invert $inv]
}

# ::clash::playback::LibSetup --
#	The options of a check on a Liberty file: cellOpts, the check's
#	defaults, the pins of cellPins (each unless given), then the -key
#	value list argl.  want, where given, is {kind active} the check
#	needs (e.g. {ff 1}, a rising-edge flop); another cell is an error.
# Returns {o tree cellNode}.
proc ::clash::playback::LibSetup {lib defaults argl {want {}}} {
    variable cellOpts
    set pinKeys {kind {} clock {} active {} data {} out {} invert {}}
    set o [Opts [dict merge $cellOpts $pinKeys $defaults] $argl]
    lassign [ReadLib $lib [dict get $o cell]] tree cellNode
    dict for {k v} [cellPins $cellNode] {
	if {[dict get $o $k] eq ""} {dict set o $k $v}
    }
    if {[llength $want]} {
	lassign $want kind active
	if {[dict get $o kind] ne $kind || ($active ne "" && [dict get $o active] != $active)} {
	    ::clash::error [list PLAYBACK KIND [dict get $o cell] [dict get $o kind] [dict get $o active]] \
		"cell [dict get $o cell] is a [dict get $o kind] (active [dict get $o active]); this check plays back a $kind (active $active)"
	}
    }
    return [list $o $tree $cellNode]
}

# ::clash::playback::FromGrid --
#	Option values that follow the judged library's own grid (tree, read
#	from the file lib), the one of the output's arc from pin
#	(::clash::check::treeGrid, read strictly):
#	load "least" becomes the grid's least load (the load of CLASH's
#	setup, hold and min_pulse_width searches, docs/method.md), points
#	"grid" every pair {slew load} of its axes.
# Returns o with those values resolved.
proc ::clash::playback::FromGrid {o tree lib pin} {
    set least [expr {[dict exists $o load] && [dict get $o load] eq "least"}]
    set all [expr {[dict exists $o points] && [dict get $o points] eq "grid"}]
    if {!$least && !$all} {return $o}
    set g [::clash::check::treeGrid $tree $lib [dict get $o cell] [dict get $o out] $pin]
    if {$least} {
	dict set o load [lindex [dict get $g loads] 0]
    }
    if {$all} {
	set pts {}
	foreach s [dict get $g slews] {
	    foreach l [dict get $g loads] {lappend pts [list $s $l]}
	}
	dict set o points $pts
    }
    return $o
}

# ::clash::playback::LatchSenseLevels --
#	The data level each opening of the latch sense run takes: changes
#	both ways and an equal neighbour, so the output moves both ways and
#	stays once after an opening.
proc ::clash::playback::LatchSenseLevels {} {
    return {0 1 1 0 0 1}
}

# ::clash::playback::latchSenseDeck --
#	The latch sense deck (templates/deck/pb_lsense.sp).  o: cell options
#	with period and slew (ps), active (1: the enable is active high).
#	The latch starts open with the data at the first level's inverse and
#	closes; each cycle k then: the data takes level k while closed
#	(0.10 P), the latch opens (0.25 P), the data takes the other level
#	and back while open (0.45 P, 0.60 P), the latch closes (0.75 P).
# Returns {deck samples}: samples a list of {event dataEdge t_ps}, one
#	before each event (event closedData, open, openData, close; dataEdge
#	rise|fall|- ) and a last one {end - t}.
proc ::clash::playback::latchSenseDeck {o cell} {
    set map [Common $o $cell]
    set vdd [dict get $map VDD]
    set a [dict get $o active]
    set p [dict get $o period]
    set r [expr {[dict get $o slew] / 0.8}]
    set t0 300.0
    set lv [LatchSenseLevels]
    set d [expr {![lindex $lv 0]}]
    set clk [list [list 100.0 $r [expr {!$a}]]]
    set dat {}
    set samples {}
    set k 0
    foreach x $lv {
	set t [expr {$t0 + $k * $p}]
	foreach {f ev lvl} [list 0.10 closedData $x 0.25 open {} 0.45 openData [expr {!$x}] \
		0.60 openData $x 0.75 close {}] {
	    set te [expr {$t + $f * $p}]
	    set edge -
	    if {$ev in {open close}} {
		lappend clk [list $te $r [expr {$ev eq "open" ? $a : !$a}]]
	    } else {
		if {$lvl != $d} {set edge [expr {$lvl ? "rise" : "fall"}]}
		lappend dat [list $te $r $lvl]
		set d $lvl
	    }
	    lappend samples [list $ev $edge [expr {$te - 10.0}]]
	}
	incr k
    }
    set tEnd [expr {$t0 + $k * $p}]
    lappend samples [list end - [expr {$tEnd - 10.0}]]
    set out [string tolower [dict get $o out]]
    set i 0
    set meas [lmap s $samples {
	set t [lindex $s 2]
	format ".meas tran o_%d FIND v(%s) AT=%s" [incr i] $out [Num [expr {$t * 1e-12}]]
    }]
    dict set map CLK [string tolower [dict get $o clock]]
    dict set map D [string tolower [dict get $o data]]
    dict set map OUT $out
    dict set map CLK_PWL [Pwl $a $clk $vdd]
    dict set map D_PWL [Pwl [expr {![lindex $lv 0]}] $dat $vdd]
    dict set map LOAD [Num [expr {[dict get $o load] * 1e-15}]]
    dict set map MEAS [join $meas \n]
    dict set map T_STEP 1e-12
    dict set map T_STOP [Num [expr {$tEnd * 1e-12}]]
    dict set map T_MAX 2e-12
    return [list [::clash::deck::fill pb_lsense $map] $samples]
}

# ::clash::playback::latchSenseObserve --
#	The output moves of a latch sense run: res the .meas dict, samples
#	from latchSenseDeck, vdd volts.  Interval i runs from sample i to
#	sample i+1 and holds sample i's event.
# Returns a dict {afterOpen {edges} onClose n closedData n openData
#	{{dataEdge outEdge|none} ..} undecided n}: afterOpen the sorted set
#	of output edges after an opening; openData one pair per data change
#	while open; the counts output moves after a closing and after a data
#	change while closed, and samples between 10% and 90% of vdd.
proc ::clash::playback::latchSenseObserve {res samples vdd} {
    set lv {}
    set und 0
    for {set i 1} {$i <= [llength $samples]} {incr i} {
	if {![dict exists $res o_$i]} {
	    ::clash::error [list PLAYBACK MEAS o_$i] "latch sense run: measurement o_$i is missing"
	}
	set l [Level [dict get $res o_$i] $vdd]
	if {$l eq "x"} {incr und}
	lappend lv $l
    }
    set out [dict create afterOpen {} onClose 0 closedData 0 openData {} undecided $und]
    for {set i 0} {$i + 1 < [llength $lv]} {incr i} {
	lassign [lindex $samples $i] ev edge
	set a [lindex $lv $i]
	set b [lindex $lv [expr {$i + 1}]]
	set move [expr {$a eq "x" || $b eq "x" || $a == $b ? "none" : ($b > $a ? "rise" : "fall")}]
	switch -- $ev {
	    open {
		if {$move ne "none"} {
		    dict set out afterOpen [lsort -unique [concat [dict get $out afterOpen] $move]]
		}
	    }
	    close {if {$move ne "none"} {dict incr out onClose}}
	    closedData {if {$move ne "none"} {dict incr out closedData}}
	    openData {
		if {$edge ne "-"} {dict lappend out openData [list $edge $move]}
	    }
	    default {::clash::error [list PLAYBACK EVENT $ev] "unknown sense event \"$ev\""}
	}
    }
    return $out
}

# ::clash::playback::LatchDataSense --
#	timing_sense and timing_type the data -> output moves of a latch
#	sense observation show: combinational where every data change while
#	open moved the output and none while closed did; positive_unate where
#	each move follows the data's edge, negative_unate where each is the
#	opposite, non_unate where both occur.
# Returns {sense type}.
proc ::clash::playback::LatchDataSense {observed} {
    set same 0
    set opp 0
    set still 0
    foreach pr [dict get $observed openData] {
	lassign $pr de oe
	if {$oe eq "none"} {
	    incr still
	} elseif {$oe eq $de} {
	    incr same
	} else {
	    incr opp
	}
    }
    set sense [expr {$same && $opp ? "non_unate" : ($same ? "positive_unate" : ($opp ? "negative_unate" : "none"))}]
    set cd [dict get $observed closedData]
    if {($same || $opp) && !$still && !$cd} {
	set type combinational
    } else {
	set type "data changes while open without an output move $still, output moves on data changes while closed $cd"
    }
    return [list $sense $type]
}

# ::clash::playback::latchSenseVerdict --
#	Judge a latch sense observation (latchSenseObserve) against the
#	written arcs: written {clock {timing_sense s timing_type t} data
#	{timing_sense s timing_type t}}; openEdge rise|fall, the enable's
#	opening edge (rise for an enable active high).  The enable arc:
#	sense from the output edges after openings (both: non_unate),
#	type rising_edge (falling_edge) for an opening rise (fall) where the output moves after openings and never
#	after a closing or a data change while closed.  The data arc:
#	LatchDataSense.
# Returns the Summary dict; items "clock timing_sense", "clock
#	timing_type", "data timing_sense", "data timing_type", undecided.
proc ::clash::playback::latchSenseVerdict {observed written openEdge} {
    foreach arc {clock data} {
	foreach k {timing_sense timing_type} {
	    if {![dict exists $written $arc $k]} {
		::clash::error [list PLAYBACK INPUT $arc $k] "no written $k of the $arc arc"
	    }
	}
    }
    set e [dict get $observed afterOpen]
    set csense [dict get {{} none rise positive_unate fall negative_unate {fall rise} non_unate} $e]
    set other [expr {[dict get $observed onClose] + [dict get $observed closedData]}]
    if {[llength $e] && !$other} {
	set ctype [dict get {rise rising_edge fall falling_edge} $openEdge]
    } else {
	set ctype "moves after opening {$e}, on closing [dict get $observed onClose], on data while closed [dict get $observed closedData]"
    }
    lassign [LatchDataSense $observed] dsense dtype
    set items {}
    foreach {arc k obs} [list clock timing_sense $csense clock timing_type $ctype \
	    data timing_sense $dsense data timing_type $dtype] {
	set w [dict get $written $arc $k]
	dict set items "$arc $k" [dict create written $w observed $obs ok [expr {$w eq $obs}]]
    }
    set u [dict get $observed undecided]
    dict set items undecided [dict create written 0 observed $u ok [expr {$u == 0}]]
    return [Summary $items]
}

# ::clash::playback::latchSense --
#	Check 1 for a latch: the timing_sense and timing_type written on the
#	output's timing groups related to the enable and to the data pin
#	against one run (latchSenseDeck).  Options: the cell options,
#	-period (ps, 1000), -slew (ps, 20), -load (fF, 1.44).
# Returns the latchSenseVerdict dict plus observed and written.
proc ::clash::playback::latchSense {lib args} {
    lassign [LibSetup $lib {period 1000 slew 20 load 1.44} $args {latch {}}] o tree cellNode
    set written {}
    foreach {arc pin} [list clock [dict get $o clock] data [dict get $o data]] {
	set t [ArcGroup $cellNode [dict get $o out] $pin]
	dict set written $arc [dict create timing_sense [::clash::liberty::get $t timing_sense {}] \
	    timing_type [::clash::liberty::get $t timing_type {}]]
    }
    lassign [latchSenseDeck $o [Cell $o]] deck samples
    set res [::clash::sim::run $deck -label pb-lsense]
    set vdd [dict get [::clash::deck::corner [dict get $o corner]] vdd]
    set obs [latchSenseObserve $res $samples $vdd]
    set edge [expr {[dict get $o active] ? "rise" : "fall"}]
    return [dict merge [latchSenseVerdict $obs $written $edge] [dict create observed $obs written $written]]
}
