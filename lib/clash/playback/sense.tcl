# sense.tcl --
#
#	Check 1 of ::clash::playback: the timing_sense and timing_type of the
#	clock -> output arc written in a Liberty file, against one run
#	(templates/deck/pb_sense.sp) that captures 0 and 1 at successive
#	clock rises and samples the output between every two edges.

# ::clash::playback::SenseLevels --
#	The data level present at each clock rise of the sense run: equal and
#	different neighbours, both levels, both changes.
proc ::clash::playback::SenseLevels {} {
    return {0 0 1 1 0 1 0 0 1}
}

# ::clash::playback::senseDeck --
#	The sense deck (templates/deck/pb_sense.sp).  o: cell options (see
#	cellOpts) with period and slew (ps).  cell: the Cell dict.
# Returns {deck samples}: samples a list of {k phase t_ps}.
proc ::clash::playback::senseDeck {o cell} {
    set map [Common $o $cell]
    set vdd [dict get $map VDD]
    set p [dict get $o period]
    set r [expr {[dict get $o slew] / 0.8}]
    set t0 200.0
    set lv [SenseLevels]
    set clk {}
    set dat {}
    set samples {}
    set k 0
    foreach d $lv {
	set t [expr {$t0 + $k * $p}]
	lappend clk [list $t $r 1] [list [expr {$t + $p / 2.0}] $r 0]
	lappend dat [list [expr {$t + $p / 4.0}] $r [expr {!$d}]]
	set next [lindex $lv [expr {$k + 1}]]
	if {$next eq ""} {set next $d}
	lappend dat [list [expr {$t + 3 * $p / 4.0}] $r $next]
	foreach {ph f} {pre 0.0 hi1 0.25 hi2 0.5 lo1 0.75} {
	    lappend samples [list $k $ph [expr {$t + $f * $p - 10.0}]]
	}
	incr k
    }
    set tEnd [expr {$t0 + $k * $p}]
    lappend samples [list $k pre [expr {$tEnd - 10.0}]]
    set out [string tolower [dict get $o out]]
    set meas [lmap s $samples {
	lassign $s k ph t
	format ".meas tran o_%d_%s FIND v(%s) AT=%s" $k $ph $out [Num [expr {$t * 1e-12}]]
    }]
    dict set map CLK [string tolower [dict get $o clock]]
    dict set map D [string tolower [dict get $o data]]
    dict set map OUT $out
    dict set map CLK_PWL [Pwl 0 $clk $vdd]
    dict set map D_PWL [Pwl [lindex $lv 0] $dat $vdd]
    dict set map LOAD [Num [expr {[dict get $o load] * 1e-15}]]
    dict set map MEAS [join $meas \n]
    dict set map T_STEP 1e-12
    dict set map T_STOP [Num [expr {($tEnd + 10.0) * 1e-12}]]
    dict set map T_MAX 2e-12
    return [list [::clash::deck::fill pb_sense $map] $samples]
}

# ::clash::playback::senseObserve --
#	The output moves of a sense run: res the .meas dict, samples from
#	senseDeck, vdd volts.
# Returns a dict {afterRise {edges} onFall n highData n lowData n
#	undecided n levels {..}}: afterRise is the sorted set of output edges
#	(rise, fall) between a clock rise and the following data change; the
#	counts are output moves in the other three intervals and samples
#	between 10% and 90% of vdd.
proc ::clash::playback::senseObserve {res samples vdd} {
    set lv {}
    set und 0
    foreach s $samples {
	lassign $s k ph
	set key [format o_%d_%s $k $ph]
	if {![dict exists $res $key]} {
	    ::clash::error [list PLAYBACK MEAS $key] "sense run: measurement $key is missing"
	}
	set l [Level [dict get $res $key] $vdd]
	if {$l eq "x"} {incr und}
	lappend lv $l
    }
    set out [dict create afterRise {} onFall 0 highData 0 lowData 0 undecided $und levels $lv]
    set phases {afterRise highData onFall lowData}
    for {set i 0} {$i + 1 < [llength $lv]} {incr i} {
	set a [lindex $lv $i]
	set b [lindex $lv [expr {$i + 1}]]
	if {$a eq "x" || $b eq "x" || $a == $b} continue
	set ph [lindex $phases [expr {$i % 4}]]
	if {$ph eq "afterRise"} {
	    dict set out afterRise [lsort -unique [concat [dict get $out afterRise] \
		[expr {$b > $a ? "rise" : "fall"}]]]
	} else {
	    dict incr out $ph
	}
    }
    return $out
}

# ::clash::playback::senseVerdict --
#	Judge the observed moves (senseObserve) against the written
#	timing_sense and timing_type (dict {timing_sense s timing_type t}).
#	Both output edges after rises: non_unate; only rises: positive_unate;
#	only falls: negative_unate; none: no arc (fails).  rising_edge needs
#	moves after clock rises and none on a clock fall or a data change.
# Returns {pass 0|1 worst name items {timing_sense {written w observed o
#	ok b} timing_type {...} undecided {...}}}.
proc ::clash::playback::senseVerdict {observed written} {
    foreach k {timing_sense timing_type} {
	if {![dict exists $written $k]} {
	    ::clash::error [list PLAYBACK INPUT $k] "no written $k"
	}
    }
    set e [dict get $observed afterRise]
    set sense [dict get {{} none rise positive_unate fall negative_unate {fall rise} non_unate} \
	[lsort -unique $e]]
    set other [expr {[dict get $observed onFall] + [dict get $observed highData] + [dict get $observed lowData]}]
    if {[llength $e] && !$other} {
	set type rising_edge
    } elseif {![llength $e] && [dict get $observed onFall] && ![dict get $observed highData] \
	    && ![dict get $observed lowData]} {
	set type falling_edge
    } else {
	set type "moves after rise {$e}, on fall [dict get $observed onFall], on data [expr {[dict get $observed highData] + [dict get $observed lowData]}]"
    }
    set items {}
    foreach {k obs} [list timing_sense $sense timing_type $type] {
	set w [dict get $written $k]
	dict set items $k [dict create written $w observed $obs ok [expr {$w eq $obs}]]
    }
    set u [dict get $observed undecided]
    dict set items undecided [dict create written 0 observed $u ok [expr {$u == 0}]]
    return [Summary $items]
}

# ::clash::playback::sense --
#	Check 1: the clock -> output timing_sense and timing_type written in
#	lib against one run (senseDeck).  Options: -cell -netlist -corner
#	-clock -data -out, -period (ps, 1000), -slew (ps, 20), -load (fF,
#	1.44).
# Returns the senseVerdict dict plus observed and written.
proc ::clash::playback::sense {lib args} {
    lassign [LibSetup $lib {period 1000 slew 20 load 1.44} $args {ff 1}] o tree cellNode
    set t [ArcGroup $cellNode [dict get $o out] [dict get $o clock]]
    set written [dict create timing_sense [::clash::liberty::get $t timing_sense {}] \
	timing_type [::clash::liberty::get $t timing_type {}]]
    set cell [Cell $o]
    lassign [senseDeck $o $cell] deck samples
    set res [::clash::sim::run $deck -label pb-sense]
    set vdd [dict get [::clash::deck::corner [dict get $o corner]] vdd]
    set obs [senseObserve $res $samples $vdd]
    return [dict merge [senseVerdict $obs $written] [dict create observed $obs written $written]]
}
