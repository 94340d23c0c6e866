# playback.tcl --
#
#	::clash::playback plays a written Liberty file (and the reported Pa,
#	Ps, Ps/Pa figures) back in ngspice against the cell's transistor
#	netlist, with decks of its own (templates/deck/pb_*.sp) that share no
#	template, timeline or probe with the characterisation:
#	  sense        timing_sense and timing_type of the clock -> output arc,
#	               from one run that captures 0 and 1 at successive edges;
#	  constraints  setup and hold (rise_constraint, fall_constraint) at
#	               table points: the data edge at the written value plus a
#	               margin must pass CLASH's pushout criterion, at the value
#	               minus the margin it must fail;
#	  power        rise_power / fall_power of the output related to the
#	               clock and the hidden power of the clock and data pins,
#	               per pg group and per when, from long runs in which each
#	               edge's supply charge is read off a charge meter over its
#	               own window, VDD and VSS apart;
#	  figures      Pa, Ps and Ps/Pa (with and without the leakage term)
#	               with the crowbar current probed at each stage's output-
#	               side terminals (the drain on the output net) instead of
#	               the rail side, from a stage list found here from the
#	               netlist (not ::clash::ccc's).
#	Each check is a proc that takes the Liberty path (figures: a dict of
#	figures) and returns a dict {pass 0|1 worst name items {name -> dict
#	with ok}}; the verdicts (senseVerdict, constraintVerdict, judge,
#	tableVerdict) are pure Tcl on numbers, apart from the runs.
#
#	Units: times in ps, capacitance in fF, energies in fJ, unless a name
#	says otherwise.  Liberty energies follow the kit's convention (see
#	::clash::power's header): per pg pin half of Vdd times the charge
#	through that pin over the event, the load's C*Vdd^2 taken off VDD on
#	a rising output and off VSS on a falling one.

namespace eval ::clash::playback {
    namespace export sense constraints power figures clashFigures \
	senseVerdict senseObserve constraintVerdict trialPass judge \
	tableVerdict worst branches probedText senseDeck constraintDeck \
	powerDeck hiddenDeck figuresDeck whenTrue tol
    # The cell and its pins (DFFHQNx1: rising edge, QN = !stored D).
    variable cellOpts [dict create cell DFFHQNx1_ASAP7_75t_R netlist {} \
	corner TT clock CLK data D out QN invert 1]
    # Tolerances, one per class; see tol and the test file for the
    # measured reasons.  rel is a fraction of |reference|, abs in the
    # class's unit; the bound of an item is max(rel*|ref|, abs).  Ps and
    # ratio: with Gear integration the same edge's two occurrences in one
    # playback run differ by at most 0.00006 fJ in Ps (10 ps, 1.44 fF),
    # so 0.0002 fJ keeps a factor of 2 on the smallest Ps (0.0015 fJ)
    # outside the bound; ratio's floor follows (Pa is 1 fJ or more there).
    # pinCap: the step through 50 kohm and CLASH's ideal ramp agree within
    # 1.0% on DFFHQNx1 (CLK 0.3%, D 0.3% rise and 1.0% fall).
    variable tolerances [dict create \
	constraint {abs 1.5 rel 0.0} \
	edgePower {abs 0.002 rel 0.01} \
	hiddenPower {abs 0.002 rel 0.01} \
	Pa {abs 0.002 rel 0.01} \
	Ps {abs 0.0002 rel 0.05} \
	ratio {abs 0.0001 rel 0.05} \
	pinCap {abs 0.0 rel 0.015}]
    # CLASH's pushout criterion (measure.tcl): clock-to-output delay within
    # this factor of its far-from-edge value.
    variable pushout 1.10
    # The figures' quiet window (ps from the clock ramp's start), as
    # CLASH's figures define it (power::edgeLines).
    variable quiet {-150.0 -5.0}
    # Flattened cells by {netlist, cell}.
    variable memo {}
}

# ::clash::playback::tol --
#	The tolerance {abs a rel r} of a class (constraint, edgePower,
#	hiddenPower, Pa, Ps, ratio).
proc ::clash::playback::tol {class} {
    variable tolerances
    if {![dict exists $tolerances $class]} {
	::clash::error [list PLAYBACK CLASS $class] "no tolerance class \"$class\""
    }
    return [dict get $tolerances $class]
}

# ::clash::playback::Opts --
#	Merge -key value options into a dict of defaults; an unknown key is an
#	error.
proc ::clash::playback::Opts {defaults argl} {
    return [::clash::options {PLAYBACK OPTION} $defaults $argl]
}

# ::clash::playback::Num --
#	A number for a deck (seconds, volts, farads), seven significant digits.
proc ::clash::playback::Num {x} {
    return [format %.7g $x]
}

# ::clash::playback::IsNum --
#	True for a decimal number.
proc ::clash::playback::IsNum {x} {
    return [regexp {^[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?$} $x]
}

#
# The cell: stages found from the netlist, probes on the output side
#

# ::clash::playback::Flat --
#	The flat cell of a netlist (read once per process).  An empty netlist
#	names the kit's extracted netlist of the cell's flavour.
proc ::clash::playback::Flat {netlist cell} {
    variable memo
    if {$netlist eq ""} {
	if {![regexp {_(R|L|SL)$} $cell - fl]} {
	    ::clash::error [list PLAYBACK CELL $cell] "cell $cell: no flavour in its name; give -netlist"
	}
	set netlist [::clash::netlist::kitPath $fl extracted]
    }
    if {![file isfile $netlist]} {
	::clash::error [list PLAYBACK INPUT $netlist] "netlist missing: $netlist"
    }
    set key [list [file normalize $netlist] $cell]
    if {![dict exists $memo $key]} {
	dict set memo $key [::clash::netlist::findCell $netlist $cell]
    }
    return [dict get $memo $key]
}

# ::clash::playback::branches --
#	The series paths from a signal net to a rail, found from the
#	collapsed cell (netlist::collapse): a device with a channel terminal
#	on net X whose other terminal is a rail, or an internal stack node
#	(no port, no gate, the channel of exactly two devices) that leads on
#	to a rail.  Transmission gates (both ends on signal nets) are no
#	branch.  rails: {power ground} net names (lower case).
# Returns a list of {out X rail R side up|dn devices {..} first dev term
#	d|s}: first is the device on X and term its terminal there.  Only
#	nets with a branch to each rail are kept (the switching stages).
proc ::clash::playback::branches {cell {rails {vdd vss}}} {
    lassign $rails pwr gnd
    set ports [lmap p [dict get $cell ports] {string tolower $p}]
    set chan {}
    set gates {}
    foreach d [dict get $cell devices] {
	dict lappend chan [dict get $d d] [dict get $d name]
	dict lappend chan [dict get $d s] [dict get $d name]
	dict set gates [dict get $d g] 1
	dict set dev [dict get $d name] $d
    }
    set inner {}
    dict for {n ds} $chan {
	if {$n ni $ports && $n ni $rails && ![dict exists $gates $n] && [llength $ds] == 2} {
	    dict set inner $n $ds
	}
    }
    set out {}
    dict for {x ds} $chan {
	if {$x in $rails || [dict exists $inner $x]} continue
	foreach dn $ds {
	    set b [Walk $dev $inner $rails $x $dn]
	    if {[llength $b]} {lappend out $b}
	}
    }
    set keep {}
    foreach b $out {
	set sides [lsort -unique [lmap c $out {
	    expr {[dict get $c out] eq [dict get $b out] ? [dict get $c side] : [continue]}
	}]]
	if {$sides eq {dn up}} {lappend keep $b}
    }
    return $keep
}

# ::clash::playback::Walk --
#	Follow the channel from net x through device dn to a rail.
# Returns a branch dict, or {} where the path ends on a signal net.
proc ::clash::playback::Walk {dev inner rails x dn} {
    set d [dict get $dev $dn]
    set term [expr {[dict get $d d] eq $x ? "d" : "s"}]
    set devs [list $dn]
    set at $x
    set cur $d
    for {set n 0} {$n < 8} {incr n} {
	set other [expr {[dict get $cur d] eq $at ? [dict get $cur s] : [dict get $cur d]}]
	if {$other in $rails} {
	    set side [expr {$other eq [lindex $rails 0] ? "up" : "dn"}]
	    return [dict create out $x rail $other side $side devices $devs first $dn term $term]
	}
	if {![dict exists $inner $other]} {return {}}
	set next [lsearch -inline -exact -not [dict get $inner $other] [dict get $cur name]]
	if {$next in $devs} {return {}}
	lappend devs $next
	set at $other
	set cur [dict get $dev $next]
    }
    return {}
}

# ::clash::playback::probedText --
#	The cell written for ngspice at the top level of a deck (no subckt;
#	its ports are the deck's nodes, lower case), with two 0-V sources on
#	each branch (branches): vop_<dev> between the branch's first device
#	and the output net, vrp_<dev> between its last device and the rail.
#	Both are positive for current towards the output net on a pull-up
#	branch and away from it on a pull-down branch.
# Returns {text probes}: probes a dict net -> {upo {..} dno {..} upr {..}
#	dnr {..}} of source names (o: output side, r: rail side).
proc ::clash::playback::probedText {flat brs} {
    set idx {}
    set i 0
    foreach d [dict get $flat devices] {
	dict set idx [string tolower [dict get $d name]] $i
	incr i
    }
    set devs [dict get $flat devices]
    set netOf [dict get [::clash::netlist::collapse $flat] netOf]
    set lines {}
    set probes {}
    foreach b $brs {
	set side [dict get $b side]
	set net [dict get $b out]
	foreach {end dn} [list o [dict get $b first] r [lindex [dict get $b devices] end]] {
	    set i [dict get $idx [string tolower $dn]]
	    set d [lindex $devs $i]
	    set want [expr {$end eq "o" ? $net : [dict get $b rail]}]
	    set pos [TermOn $d $netOf $want]
	    set node [lindex [dict get $d nodes] $pos]
	    set k v${end}p_[regsub -all {[^a-z0-9_]} [string tolower $dn] _]
	    set new pb$k
	    lset devs $i [dict replace $d nodes [lreplace [dict get $d nodes] $pos $pos $new]]
	    set safe [::clash::netlist::Safe $node]
	    # Positive towards the net on a pull-up, away from it on a pull-down.
	    if {($side eq "up") == ($end eq "o")} {
		lappend lines "$k $new $safe 0"
	    } else {
		lappend lines "$k $safe $new 0"
	    }
	    dict lappend probes $net $side$end $k
	}
    }
    set text [::clash::netlist::writeNgspice [dict replace $flat devices $devs] pbcell]
    set body [lrange [split [string trimright $text \n] \n] 2 end-1]
    set text "* [dict get $flat name], flattened at the top level, with probes\n"
    append text [join $body \n] \n [join $lines \n] \n
    return [list $text $probes]
}

# ::clash::playback::TermOn --
#	Position (0 drain, 2 source) in a flat device's nodes of the channel
#	terminal on net (through netOf); none is an error.
proc ::clash::playback::TermOn {d netOf net} {
    foreach pos {0 2} {
	set nd [lindex [dict get $d nodes] $pos]
	if {[dict exists $netOf $nd] && [dict get $netOf $nd] eq $net} {return $pos}
    }
    ::clash::error [list PLAYBACK PROBE [dict get $d name] $net] "device [dict get $d name] has no channel terminal on $net"
}

# ::clash::playback::Cell --
#	The deck text of the cell and its probes: dict {text probes ports}.
proc ::clash::playback::Cell {o} {
    set flat [Flat [dict get $o netlist] [dict get $o cell]]
    set brs [branches [::clash::netlist::collapse $flat]]
    if {![llength $brs]} {
	::clash::error [list PLAYBACK CELL [dict get $o cell]] "no switching stage found in [dict get $o cell]"
    }
    lassign [probedText $flat $brs] text probes
    return [dict create text $text probes $probes \
	ports [lmap p [dict get $flat ports] {string tolower $p}]]
}

# ::clash::playback::Pwl --
#	A PWL list "t v t v ..." (seconds, volts) from level v0 and a list of
#	{t_ps level} ramps of r_ps each (levels 0|1 times vdd).
proc ::clash::playback::Pwl {v0 ramps vdd} {
    set v [expr {$v0 * $vdd}]
    set out [list 0 $v]
    foreach e $ramps {
	lassign $e t r lv
	set nv [expr {$lv * $vdd}]
	lappend out [Num [expr {$t * 1e-12}]] $v [Num [expr {($t + $r) * 1e-12}]] $nv
	set v $nv
    }
    return [join $out]
}

# ::clash::playback::Common --
#	Placeholders every pb deck has: model, temperature, supply, cell.
proc ::clash::playback::Common {o cell} {
    set corner [::clash::deck::corner [dict get $o corner]]
    set missing [lsearch -all -inline -not -regexp [dict get $cell ports] \
	[format {^(vdd|vss|%s|%s|%s)$} [string tolower [dict get $o clock]] \
	    [string tolower [dict get $o data]] [string tolower [dict get $o out]]]]
    if {[llength $missing]} {
	::clash::error [list PLAYBACK PORT $missing] "ports $missing are not driven by the playback decks"
    }
    return [dict create MODEL [dict get $corner model] TEMP [dict get $corner temp] \
	VDD [dict get $corner vdd] CELL [dict get $cell text]]
}

#
# Check 1: timing_sense and timing_type of the clock -> output arc
#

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

# ::clash::playback::Level --
#	0 below 10% of vdd, 1 above 90%, x between.
proc ::clash::playback::Level {v vdd} {
    if {$v < 0.1 * $vdd} {return 0}
    if {$v > 0.9 * $vdd} {return 1}
    return x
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

# ::clash::playback::Summary --
#	pass and worst of an items dict (each item has ok, and ratio where it
#	was judged against a bound).  worst: the item with the greatest ratio
#	(worst); an item without a ratio counts 0 where it passed and Inf
#	where it failed.
proc ::clash::playback::Summary {items} {
    if {![dict size $items]} {
	::clash::error {PLAYBACK EMPTY} "nothing judged"
    }
    set pass 1
    set rows {}
    dict for {name it} $items {
	if {![dict get $it ok]} {set pass 0}
	set r [expr {[dict exists $it ratio] ? [dict get $it ratio] : ([dict get $it ok] ? 0.0 : "Inf")}]
	lappend rows [list $name $r]
    }
    lassign [worst $rows] w wr
    return [dict create pass $pass worst $w worstRatio $wr items $items]
}

# ::clash::playback::worst --
#	The row {name value} with the greatest value (the first one on a
#	tie).  An empty list is an error.
# Returns {name value}.
proc ::clash::playback::worst {rows} {
    if {![llength $rows]} {
	::clash::error {PLAYBACK EMPTY} "worst of nothing"
    }
    set best {}
    foreach row $rows {
	lassign $row n v
	if {$best eq "" || $v > [lindex $best 1]} {set best [list $n $v]}
    }
    return $best
}

# ::clash::playback::ReadLib --
#	The Liberty tree of a file and the cell group; a missing file is
#	CLASH PLAYBACK INPUT, a garbled one CLASH LIBERTY PARSE.
proc ::clash::playback::ReadLib {file cell} {
    if {![file isfile $file]} {
	::clash::error [list PLAYBACK INPUT $file] "Liberty file missing: $file"
    }
    set tree [::clash::liberty::read $file]
    return [list $tree [::clash::liberty::cell $tree $cell]]
}

# ::clash::playback::ArcGroup --
#	The one timing group of pin with related_pin rel (and, where types
#	is given, a timing_type in it).  None or several is an error.
proc ::clash::playback::ArcGroup {cellNode pin rel {types {}}} {
    set found {}
    foreach t [::clash::liberty::find $cellNode [list [list pin $pin] timing]] {
	if {[::clash::liberty::get $t related_pin {}] ne $rel} continue
	if {[llength $types] && [::clash::liberty::get $t timing_type {}] ni $types} continue
	lappend found $t
    }
    if {[llength $found] != 1} {
	::clash::error [list PLAYBACK ARC $pin $rel $types] \
	    "pin $pin: [llength $found] timing groups related to $rel[expr {[llength $types] ? " of type $types" : ""}], want one"
    }
    return [lindex $found 0]
}

# ::clash::playback::sense --
#	Check 1: the clock -> output timing_sense and timing_type written in
#	lib against one run (senseDeck).  Options: -cell -netlist -corner
#	-clock -data -out, -period (ps, 1000), -slew (ps, 20), -load (fF,
#	1.44).
# Returns the senseVerdict dict plus observed and written.
proc ::clash::playback::sense {lib args} {
    variable cellOpts
    set o [Opts [dict merge $cellOpts {period 1000 slew 20 load 1.44}] $args]
    lassign [ReadLib $lib [dict get $o cell]] tree cellNode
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

#
# Verdict on numbers: one bound per class
#

# ::clash::playback::judge --
#	Judge a written value against what the playback measured with the
#	tolerance of a class.  measured is one number or a list of them (one
#	per occurrence of the event in the run, whose history differs); the
#	written value is compared with the nearer end of their range [least,
#	greatest]: err = 0 inside it, written - greatest above it, written -
#	least below it; bound = max(rel * |that end|, abs).
# Returns {written w measured {lo hi} err e bound b ratio |e|/b ok 0|1
#	class c}.  A value that is not a number is an error.
proc ::clash::playback::judge {written measured class} {
    foreach v [concat [list $written] $measured] {
	if {![IsNum $v]} {
	    ::clash::error [list PLAYBACK VALUE $v] "not a number: \"$v\""
	}
    }
    lassign [Spread $measured] lo hi
    set t [tol $class]
    if {$written > $hi} {
	set ref $hi
    } elseif {$written < $lo} {
	set ref $lo
    } else {
	set ref $written
    }
    set bound [expr {max([dict get $t rel] * abs($ref), [dict get $t abs])}]
    set err [expr {$written - $ref}]
    set ratio [expr {abs($err) / $bound}]
    return [dict create written $written measured [list $lo $hi] err $err bound $bound \
	ratio $ratio ok [expr {$ratio <= 1.0}] class $class]
}

# ::clash::playback::tableVerdict --
#	Judge rows {name written measured class} (judge); a row whose
#	measured value is the word "none" (nothing to play it back with)
#	fails.
# Returns the Summary dict {pass worst worstRatio items}.
proc ::clash::playback::tableVerdict {rows} {
    set items {}
    foreach row $rows {
	if {[llength $row] != 4} {
	    ::clash::error [list PLAYBACK ROW $row] "a row is {name written measured class}: \"$row\""
	}
	lassign $row name w m class
	if {[dict exists $items $name]} {
	    ::clash::error [list PLAYBACK ROW $name] "row \"$name\" given twice"
	}
	if {$m eq "none"} {
	    dict set items $name [dict create written $w measured none ok 0 class $class]
	} else {
	    dict set items $name [judge $w $m $class]
	}
    }
    return [Summary $items]
}

#
# Sequence decks (templates/deck/pb_power.sp): charge meters read at the
# ends of each edge's windows
#

# ::clash::playback::SeqDeck --
#	A pb_power deck.  events: list of dicts {pin clock|data level 0|1 at
#	t_ps ramp r_ps samples {name offset_ps ...}}; o: options with clock
#	data out load; cell: Cell dict.  Levels start at o's c0 and d0.
# Returns the deck text; sample k of event i is read as qvdd_<i>_<k>,
#	qvss_<i>_<k>, qcr_<i>_<k>, qco_<i>_<k> (fC) and o_<i>_<k> (volts).
proc ::clash::playback::SeqDeck {o cell events} {
    set map [Common $o $cell]
    set vdd [dict get $map VDD]
    set ramps [dict create clock {} data {}]
    set meas {}
    set i 0
    set last 0.0
    foreach ev $events {
	dict lappend ramps [dict get $ev pin] [list [dict get $ev at] [dict get $ev ramp] [dict get $ev level]]
	foreach {name off} [dict get $ev samples] {
	    set t [expr {[dict get $ev at] + $off}]
	    set last [expr {max($last, $t)}]
	    set at [Num [expr {$t * 1e-12}]]
	    foreach m {qvdd qvss qcr qco} {
		lappend meas ".meas tran ${m}_${i}_$name FIND v(pb$m) AT=$at"
	    }
	    lappend meas ".meas tran o_${i}_$name FIND v([string tolower [dict get $o out]]) AT=$at"
	}
	incr i
    }
    set cb {}
    dict for {net g} [dict get $cell probes] {
	foreach end {r o} {
	    set up [join [lmap x [dict get $g up$end] {format i(%s) $x}] +]
	    set dn [join [lmap x [dict get $g dn$end] {format i(%s) $x}] +]
	    lappend cb "bpbc${end}_[::clash::netlist::Safe $net] 0 pbqc$end I = max(0, min($up, $dn))"
	}
    }
    dict set map CROWBAR [join $cb \n]
    dict set map CLK [string tolower [dict get $o clock]]
    dict set map D [string tolower [dict get $o data]]
    dict set map OUT [string tolower [dict get $o out]]
    dict set map CLK_PWL [Pwl [dict get $o c0] [dict get $ramps clock] $vdd]
    dict set map D_PWL [Pwl [dict get $o d0] [dict get $ramps data] $vdd]
    dict set map LOAD [Num [expr {[dict get $o load] * 1e-15}]]
    dict set map MEAS [join $meas \n]
    dict set map T_STEP 1e-12
    dict set map T_STOP [Num [expr {($last + 20.0) * 1e-12}]]
    dict set map T_MAX 2e-12
    return [::clash::deck::fill pb_power $map]
}

# ::clash::playback::Charge --
#	Charge (fC) of meter m between samples a and b of an event result.
proc ::clash::playback::Charge {ev m a b} {
    return [expr {[dict get $ev q $b $m] - [dict get $ev q $a $m]}]
}

#
# Check 3: rise_power / fall_power of the output and hidden power
#

# ::clash::playback::EdgeEvents --
#	Events of the output-power deck at one (slew ps, load fF) point:
#	five clock cycles capturing 1 0 1 0 1 (the first one sets the state,
#	the next four are measured); the clock is high for H = ramp + 600 +
#	25*load ps and low for 800 ps, the data changes halfway through the
#	low phase in 25 ps.  Samples of a measured rise: s (20 ps before the
#	ramp), e (20 ps before the fall), q0 and q1 (150 and 5 ps before the
#	ramp: the quiet window of the figures' leakage term, as the figures
#	define it), f0 (the ramp's start) and f1 ... for each tau in taus (ps
#	after f0).
proc ::clash::playback::EdgeEvents {slew load taus} {
    variable quiet
    set r [expr {$slew / 0.8}]
    set h [expr {$r + 600.0 + 25.0 * $load}]
    set p [expr {$h + 800.0}]
    set events {}
    set lv {1 0 1 0 1}
    for {set k 0} {$k < 5} {incr k} {
	set t [expr {300.0 + $k * $p}]
	set smp {}
	if {$k} {
	    set smp [list s -20.0 e [expr {$h - 20.0}] q0 [lindex $quiet 0] \
		q1 [lindex $quiet 1] f0 0.0]
	    set j 0
	    foreach tau $taus {lappend smp f[incr j] $tau}
	}
	lappend events [dict create pin clock level 1 at $t ramp $r samples $smp measure [expr {$k > 0}]]
	lappend events [dict create pin clock level 0 at [expr {$t + $h}] ramp 25.0 samples {} measure 0]
	set next [lindex $lv [expr {$k + 1}]]
	if {$next ne ""} {
	    lappend events [dict create pin data level $next at [expr {$t + $h + 400.0}] \
		ramp 25.0 samples {} measure 0]
	}
    }
    return $events
}

# ::clash::playback::HiddenSeq --
#	The hidden-power sequence {pin level} from clock 0, data 1: two
#	warm-up clock edges, then every hidden clock edge under each data and
#	output level (each clock fall once after a clock rise that changed the
#	output and once after one that did not, where the levels allow), data
#	edges under a high and a low clock with the output at each level, and
#	the clock rises that do change the output (their when-groups must then
#	be written as zero).
proc ::clash::playback::HiddenSeq {} {
    return {
	{clock 1} {clock 0}
	{clock 1} {data 0} {data 1} {data 0} {clock 0} {data 1} {data 0}
	{clock 1} {clock 0} {clock 1} {data 1} {clock 0} {data 0} {data 1}
	{clock 1} {clock 0} {clock 1} {clock 0} {clock 1} {data 0} {clock 0}
	{data 1} {data 0} {clock 1} {data 1} {clock 0} {data 0} {clock 1}
	{clock 0} {data 1} {clock 1} {data 0} {clock 0} {data 1} {clock 1}
	{clock 0}
    }
}

# ::clash::playback::HiddenEvents --
#	Events of the hidden-power deck at one slew (ps): each edge of
#	HiddenSeq ramps in slew / 0.8 and the next one starts 600 ps after
#	its ramp ends; samples s (20 ps before the ramp) and e (20 ps before
#	the next edge) on all but the two warm-up edges.
proc ::clash::playback::HiddenEvents {slew} {
    set r [expr {$slew / 0.8}]
    set g [expr {$r + 600.0}]
    set events {}
    set i 0
    foreach e [HiddenSeq] {
	lassign $e pin level
	set m [expr {$i >= 2}]
	set smp [expr {$m ? [list s -20.0 e [expr {$g - 20.0}]] : {}}]
	lappend events [dict create pin $pin level $level at [expr {300.0 + $i * $g}] \
	    ramp $r samples $smp measure $m]
	incr i
    }
    return $events
}

# ::clash::playback::powerDeck --
#	The output-power deck of one point (slew ps, load fF), with extra
#	figure windows taus (ps).
# Returns {deck events}.
proc ::clash::playback::powerDeck {o cell slew load {taus {}}} {
    set events [EdgeEvents $slew $load $taus]
    set o [dict merge $o [dict create c0 0 d0 1 load $load]]
    return [list [SeqDeck $o $cell $events] $events]
}

# ::clash::playback::hiddenDeck --
#	The hidden-power deck of one slew (ps); o's load on the output.
# Returns {deck events}.
proc ::clash::playback::hiddenDeck {o cell slew} {
    set events [HiddenEvents $slew]
    set o [dict merge $o [dict create c0 0 d0 1]]
    return [list [SeqDeck $o $cell $events] $events]
}

# ::clash::playback::Measured --
#	The results of the measured events of a run (those with samples).
proc ::clash::playback::Measured {o res events vdd} {
    set keep {}
    set i 0
    foreach e $events {
	if {[dict get $e measure]} {lappend keep $i}
	incr i
    }
    return [SeqResultAt $o $res $events $keep $vdd]
}

# ::clash::playback::SeqResultAt --
#	SeqResult restricted to the event indexes in keep (levels before each
#	event still follow every event).
proc ::clash::playback::SeqResultAt {o res events keep vdd} {
    set lv [dict create clock [dict get $o c0] data [dict get $o d0]]
    set out {}
    set i 0
    foreach ev $events {
	if {$i in $keep} {
	    lappend out [EventResult $o $res $ev $i $lv $vdd]
	}
	dict set lv [dict get $ev pin] [dict get $ev level]
	incr i
    }
    return $out
}

# ::clash::playback::EventResult --
#	One measured event: {pin edge state outBefore outAfter moved q}.
proc ::clash::playback::EventResult {o res ev i lv vdd} {
    set q {}
    foreach {name off} [dict get $ev samples] {
	foreach m {qvdd qvss qcr qco o} {
	    set key ${m}_${i}_$name
	    if {![dict exists $res $key]} {
		::clash::error [list PLAYBACK MEAS $key] "playback run: measurement $key is missing"
	    }
	    dict set q $name $m [dict get $res $key]
	}
    }
    set ob [Level [dict get $q s o] $vdd]
    set oa [Level [dict get $q e o] $vdd]
    set state [dict create [dict get $o clock] [dict get $lv clock] \
	[dict get $o data] [dict get $lv data] [dict get $o out] $ob]
    return [dict create pin [dict get $o [dict get $ev pin]] \
	edge [expr {[dict get $ev level] ? "rise" : "fall"}] state $state \
	outBefore $ob outAfter $oa moved [expr {$ob ne $oa}] q $q]
}

# ::clash::playback::whenTrue --
#	Value (0|1) of a Liberty when expression for a dict pin -> 0|1.  A
#	pin the dict lacks, or a level x (undecided), is an error.
proc ::clash::playback::whenTrue {when state} {
    return [Eval [::clash::liberty::parseExpr $when] $state $when]
}

# ::clash::playback::Eval --
#	Evaluate an expression ast (liberty::parseExpr) on state.
proc ::clash::playback::Eval {ast state text} {
    if {[llength $ast] == 1} {
	if {$ast in {0 1}} {return $ast}
	if {![dict exists $state $ast] || [dict get $state $ast] ni {0 1}} {
	    ::clash::error [list PLAYBACK WHEN $text $ast] \
		"when \"$text\": pin $ast has no level in the run ([expr {[dict exists $state $ast] ? [dict get $state $ast] : "not driven"}])"
	}
	return [dict get $state $ast]
    }
    set args [lmap a [lrange $ast 1 end] {Eval $a $state $text}]
    switch -- [lindex $ast 0] {
	not {return [expr {![lindex $args 0]}]}
	and {return [expr {[llength [lsearch -all $args 0]] == 0}]}
	or {return [expr {[llength [lsearch -all $args 1]] > 0}]}
	xor {return [expr {[lindex $args 0] != [lindex $args 1]}]}
    }
    ::clash::error [list PLAYBACK WHEN $text] "when \"$text\": unknown operator [lindex $ast 0]"
}

# ::clash::playback::TableAt --
#	The value of a Liberty table group at a grid point: x1 on index_1,
#	x2 on index_2 (or {}); a scalar table has one value for all.  A point
#	off the table's grid is an error.
proc ::clash::playback::TableAt {grp tree x1 {x2 {}}} {
    set t [::clash::liberty::table $grp $tree]
    set rows [dict get $t values]
    if {![dict exists $t index_1]} {return [lindex $rows 0 0]}
    set i [GridIndex [dict get $t index_1] $x1 [lindex $grp 0]]
    if {![dict exists $t index_2]} {return [lindex $rows 0 $i]}
    set j [GridIndex [dict get $t index_2] $x2 [lindex $grp 0]]
    return [lindex $rows $i $j]
}

# ::clash::playback::GridIndex --
#	Position of x in an index list (relative match 1e-6); none is an
#	error.
proc ::clash::playback::GridIndex {index x what} {
    set i 0
    foreach v $index {
	if {abs($v - $x) <= 1e-6 * max(abs($x), 1e-9)} {return $i}
	incr i
    }
    ::clash::error [list PLAYBACK POINT $what $x] "$what: $x is not on the table's index {$index}"
}

# ::clash::playback::Energies --
#	The kit-convention group energies (fJ) of one event: {VDD e VSS e}.
#	vdd volts; load fF on the output (its C*Vdd^2 comes off VDD on a
#	rising output, off VSS on a falling one).
proc ::clash::playback::Energies {ev vdd load} {
    set ev_ [expr {$vdd * [Charge $ev qvdd s e]}]
    set es [expr {$vdd * [Charge $ev qvss s e]}]
    set el [expr {$load * $vdd * $vdd}]
    if {[dict get $ev moved]} {
	if {[dict get $ev outAfter] eq "1"} {
	    set ev_ [expr {$ev_ - $el}]
	} else {
	    set es [expr {$es - $el}]
	}
    }
    return [dict create VDD [expr {$ev_ / 2.0}] VSS [expr {$es / 2.0}]]
}

# ::clash::playback::Spread --
#	The least and the greatest of a list of numbers: {lo hi}.
proc ::clash::playback::Spread {values} {
    if {![llength $values]} {
	::clash::error {PLAYBACK EMPTY} "no values"
    }
    set lo [lindex $values 0]
    set hi $lo
    foreach v $values {
	if {$v < $lo} {set lo $v}
	if {$v > $hi} {set hi $v}
    }
    return [list $lo $hi]
}

# ::clash::playback::PowerGroups --
#	The internal_power groups of a pin: list of {when related pg node}
#	(when and related_pin "" where absent).
proc ::clash::playback::PowerGroups {cellNode pin} {
    set out {}
    foreach ip [::clash::liberty::find $cellNode [list [list pin $pin] internal_power]] {
	lappend out [list [::clash::liberty::get $ip when {}] \
	    [::clash::liberty::get $ip related_pin {}] \
	    [::clash::liberty::get $ip related_pg_pin {}] $ip]
    }
    return $out
}

# ::clash::playback::Kind --
#	The rise_power or fall_power child of an internal_power group, or {}.
proc ::clash::playback::Kind {ip kind} {
    return [lindex [::clash::liberty::find $ip [list $kind]] 0]
}

# ::clash::playback::EdgeRows --
#	Rows (tableVerdict) of the output's internal power related to the
#	clock at one point: evs the point's measured events, slew ps, load fF.
proc ::clash::playback::EdgeRows {o tree cellNode evs slew load vdd} {
    set groups [lsearch -all -inline -index 1 -exact \
	[PowerGroups $cellNode [dict get $o out]] [dict get $o clock]]
    set rows {}
    foreach pg {VDD VSS} {
	set g [lsearch -inline -index 2 -exact $groups $pg]
	foreach kind {rise_power fall_power} lvl {1 0} {
	    set name "[dict get $o out] $kind $pg $slew/$load"
	    set node [expr {$g eq "" ? "" : [Kind [lindex $g 3] $kind]}]
	    if {$node eq ""} {
		::clash::error [list PLAYBACK MISSING $name] "no written $name (internal_power of [dict get $o out] related to [dict get $o clock], $pg)"
	    }
	    set w [TableAt $node $tree $slew $load]
	    set m {}
	    foreach ev $evs {
		if {[dict get $ev moved] && [dict get $ev outAfter] eq $lvl} {
		    lappend m [dict get [Energies $ev $vdd $load] $pg]
		}
	    }
	    lappend rows [list $name $w [expr {[llength $m] ? $m : "none"}] edgePower]
	}
    }
    return $rows
}

# ::clash::playback::HiddenRows --
#	Rows of the pin-level (no related_pin) internal power of the clock
#	and data pins at one slew: each written when group and pg pin
#	against the events of that pin, edge and state.  A group whose events
#	all change the output must be written as zero (judged against 0); a
#	group with no such event, or with events that do and do not change
#	the output, fails (measured "none").
proc ::clash::playback::HiddenRows {o tree cellNode evs slew vdd load} {
    set rows {}
    foreach pin [list [dict get $o clock] [dict get $o data]] {
	foreach g [PowerGroups $cellNode $pin] {
	    lassign $g when rel pg ip
	    if {$rel ne ""} continue
	    foreach kind {rise_power fall_power} edge {rise fall} {
		set node [Kind $ip $kind]
		if {$node eq ""} continue
		set name "$pin $kind $pg when {$when} $slew"
		set w [TableAt $node $tree $slew]
		set m {}
		set moved {}
		foreach ev $evs {
		    if {[dict get $ev pin] ne $pin || [dict get $ev edge] ne $edge} continue
		    if {$when ne "" && ![whenTrue $when [dict get $ev state]]} continue
		    lappend moved [dict get $ev moved]
		    lappend m [dict get [Energies $ev $vdd $load] $pg]
		}
		set kinds [lsort -unique $moved]
		if {$kinds eq "1"} {
		    set m 0.0
		} elseif {$kinds ne "0"} {
		    set m none
		}
		lappend rows [list $name $w $m hiddenPower]
	    }
	}
    }
    return $rows
}

# ::clash::playback::power --
#	Check 3: the output's rise_power / fall_power related to the clock
#	at grid points and the hidden power of the clock and data pins per
#	when and pg pin at grid slews, written in lib, against pb_power runs
#	(powerDeck, hiddenDeck).  Options: the cell options, -points {{slew
#	load} ..} (ps, fF; grid points of the written tables), -slews {ps
#	..} (hidden power), -load fF (output load of the hidden runs).
# Returns the tableVerdict dict plus runs (decks run).
proc ::clash::playback::power {lib args} {
    variable cellOpts
    set o [Opts [dict merge $cellOpts {points {{10 1.44} {160 23.04}} slews {10 160} load 1.44}] $args]
    lassign [ReadLib $lib [dict get $o cell]] tree cellNode
    set vdd [dict get [::clash::deck::corner [dict get $o corner]] vdd]
    set cell [Cell $o]
    set decks {}
    set jobs {}
    foreach p [dict get $o points] {
	lassign [powerDeck $o $cell {*}$p] d e
	lappend decks $d
	lappend jobs [list edge $p $e]
    }
    foreach s [dict get $o slews] {
	lassign [hiddenDeck $o $cell $s] d e
	lappend decks $d
	lappend jobs [list hidden $s $e]
    }
    set rows {}
    foreach job $jobs res [::clash::sim::runMany $decks -label pb-power] {
	lassign $job kind p events
	if {$kind eq "edge"} {
	    set evs [Measured [dict merge $o {c0 0 d0 1}] $res $events $vdd]
	    lappend rows {*}[EdgeRows $o $tree $cellNode $evs {*}$p $vdd]
	} else {
	    set evs [Measured [dict merge $o {c0 0 d0 1}] $res $events $vdd]
	    lappend rows {*}[HiddenRows $o $tree $cellNode $evs $p $vdd [dict get $o load]]
	}
    }
    return [dict merge [tableVerdict $rows] [dict create runs [llength $decks]]]
}

#
# Check 2: setup and hold (rise_constraint, fall_constraint)
#

# ::clash::playback::trialPass --
#	CLASH's pushout criterion on one trial: the output reached the
#	expected level (captured 0|1) and its delay (ps) is at most pushout
#	times the far-from-edge delay ref (ps).
proc ::clash::playback::trialPass {captured delay ref {factor {}}} {
    variable pushout
    if {$factor eq ""} {set factor $pushout}
    foreach v [list $delay $ref] {
	if {![IsNum $v]} {::clash::error [list PLAYBACK VALUE $v] "not a number: \"$v\""}
    }
    if {!($ref > 0)} {
	::clash::error [list PLAYBACK VALUE $ref] "reference delay $ref is not positive"
    }
    return [expr {$captured && $delay <= $factor * $ref}]
}

# ::clash::playback::constraintVerdict --
#	Judge constraint trials.  cases: list of {name written margin ref
#	plus {captured delay} minus {captured delay}} (ps): the trial at
#	written + margin must pass (trialPass), the one at written - margin
#	must fail.
# Returns the Summary dict; each item {written margin ref plusPass
#	minusPass ok}.
proc ::clash::playback::constraintVerdict {cases} {
    set items {}
    foreach c $cases {
	if {[llength $c] != 6} {
	    ::clash::error [list PLAYBACK ROW $c] "a case is {name written margin ref plus minus}: \"$c\""
	}
	lassign $c name w m ref plus minus
	set pp [trialPass {*}$plus $ref]
	set mp [trialPass {*}$minus $ref]
	dict set items $name [dict create written $w margin $m ref $ref \
	    plus $plus minus $minus plusPass $pp minusPass $mp ok [expr {$pp && !$mp}]]
    }
    return [Summary $items]
}

# ::clash::playback::Arc --
#	Levels of a constraint arc: kind setup|hold, dataRise 1|0, invert.
# Returns {set pre new expect}: the level the setting rise stores, the
#	data level before the edge under test, after it, and the output
#	level the trial expects (0|1).
proc ::clash::playback::Arc {kind dataRise invert} {
    set new [expr {$dataRise ? 1 : 0}]
    set old [expr {!$new}]
    if {$kind eq "setup"} {
	set take $new
	lassign [list $old $old] set pre
    } elseif {$kind eq "hold"} {
	set take $old
	lassign [list $new $old] set pre
    } else {
	::clash::error [list PLAYBACK KIND $kind] "constraint kind is setup or hold, not \"$kind\""
    }
    return [list $set $pre $new [expr {$invert ? !$take : $take}]]
}

# ::clash::playback::constraintDeck --
#	The deck of one arc at (data slew, clock slew) ps: a reference trial
#	(data edge far from the clock, o's far ps) then one trial per offset
#	(ps; setup: clock 50% - data 50%, hold: data 50% - clock 50%).
#	Period 1600 ps, clock high half of it.
# Returns {deck trials}: trials a list of {offset t_edge_ps}.
proc ::clash::playback::constraintDeck {o cell kind dataRise dSlew cSlew offsets} {
    lassign [Arc $kind $dataRise [dict get $o invert]] set pre new expect
    set map [Common $o $cell]
    set vdd [dict get $map VDD]
    set p 1600.0
    set cr [expr {$cSlew / 0.8}]
    set dr [expr {$dSlew / 0.8}]
    set clk {}
    set dat {}
    set trials {}
    set j 0
    foreach off [linsert $offsets 0 [dict get $o far]] {
	set ts [expr {700.0 + 3 * $j * $p}]
	set te [expr {$ts + $p}]
	set c50 [expr {$te + $cr / 2.0}]
	set d50 [expr {$kind eq "setup" ? $c50 - $off : $c50 + $off}]
	foreach t [list $ts $te [expr {$te + $p}]] {
	    lappend clk [list $t $cr 1] [list [expr {$t + $p / 2.0}] $cr 0]
	}
	# Setting level in the low phase before the setting rise, the level
	# before the edge under test after it, then the edge itself, then
	# the level the forcing rise takes.
	lappend dat [list [expr {$ts - $p / 4.0}] 25.0 $set]
	lappend dat [list [expr {$ts + $p / 2.0 + 100.0}] 25.0 $pre]
	lappend dat [list [expr {$d50 - $dr / 2.0}] $dr $new]
	lappend dat [list [expr {$te + 3 * $p / 4.0}] 25.0 [expr {$kind eq "setup" ? $new : $pre}]]
	lappend trials [list $off $te]
	incr j
    }
    Monotone $dat "data"
    dict set map CLK [string tolower [dict get $o clock]]
    dict set map D [string tolower [dict get $o data]]
    set out [string tolower [dict get $o out]]
    dict set map OUT $out
    dict set map CLK_PWL [Pwl 0 $clk $vdd]
    dict set map D_PWL [Pwl [expr {$kind eq "setup" ? $pre : $set}] $dat $vdd]
    dict set map LOAD [Num [expr {[dict get $o load] * 1e-15}]]
    set dir [expr {$expect ? "RISE" : "FALL"}]
    set meas {}
    set j 0
    foreach tr $trials {
	set te [lindex $tr 1]
	lappend meas [format ".meas tran d_%d TRIG v(%s) VAL=%s TD=%s RISE=1 TARG v(%s) VAL=%s TD=%s %s=1" \
	    $j [dict get $map CLK] [Num [expr {$vdd / 2.0}]] [Num [expr {($te - 1.0) * 1e-12}]] \
	    $out [Num [expr {$vdd / 2.0}]] [Num [expr {$te * 1e-12}]] $dir]
	lappend meas [format ".meas tran b_%d FIND v(%s) AT=%s" $j $out [Num [expr {($te - 20.0) * 1e-12}]]]
	lappend meas [format ".meas tran f_%d FIND v(%s) AT=%s" $j $out [Num [expr {($te + $p - 20.0) * 1e-12}]]]
	incr j
    }
    dict set map MEAS [join $meas \n]
    dict set map T_STEP 1e-12
    dict set map T_STOP [Num [expr {(700.0 + 3 * $j * $p) * 1e-12}]]
    dict set map T_MAX 2e-12
    return [list [::clash::deck::fill pb_constraint $map] [list $expect $trials]]
}

# ::clash::playback::Monotone --
#	Error unless the ramps {t r level} follow one another in time (an
#	offset too large for the timeline would reorder them).
proc ::clash::playback::Monotone {ramps what} {
    set end -1e30
    foreach r $ramps {
	lassign $r t dur
	if {$t < $end} {
	    ::clash::error [list PLAYBACK TIMELINE $what $t] "$what ramps overlap at $t ps: an offset is too large for the timeline"
	}
	set end [expr {$t + $dur}]
    }
}

# ::clash::playback::Trials --
#	The trials of a constraintDeck run: list of {captured delay_ps}, the
#	reference first.  An output not at the opposite level before its
#	trial edge is an error (the run did not set the flop up).
proc ::clash::playback::Trials {res info vdd what} {
    lassign $info expect trials
    set out {}
    set j 0
    foreach tr $trials {
	foreach k [list d_$j b_$j f_$j] {
	    if {![dict exists $res $k]} {
		::clash::error [list PLAYBACK MEAS $k] "$what: measurement $k is missing"
	    }
	}
	if {[Level [dict get $res b_$j] $vdd] ne [expr {!$expect}]} {
	    ::clash::error [list PLAYBACK STATE $what $j] \
		"$what trial $j: output at [dict get $res b_$j] V before the edge, not at the other level"
	}
	set cap [expr {[Level [dict get $res f_$j] $vdd] eq $expect}]
	lappend out [list $cap [expr {[dict get $res d_$j] * 1e12}]]
	incr j
    }
    return $out
}

# ::clash::playback::ConstraintGroups --
#	The written setup and hold groups of the data pin: dict {setup node
#	hold node} (timing_type setup_rising / hold_rising for a rising
#	clock).
proc ::clash::playback::ConstraintGroups {o cellNode} {
    set out {}
    foreach kind {setup hold} {
	dict set out $kind [ArcGroup $cellNode [dict get $o data] [dict get $o clock] ${kind}_rising]
    }
    return $out
}

# ::clash::playback::ConstraintAt --
#	A constraint table's value at (data slew, clock slew) ps; the
#	template's variable_1 says which index holds which slew (a template
#	that says neither is an error).
proc ::clash::playback::ConstraintAt {grp tree dSlew cSlew} {
    set name [lindex $grp 1 0]
    set tmpl [lindex [::clash::liberty::find $tree [list [list lu_table_template $name]]] 0]
    set v1 [expr {$tmpl eq "" ? "" : [::clash::liberty::get $tmpl variable_1 {}]}]
    switch -- $v1 {
	constrained_pin_transition {return [TableAt $grp $tree $dSlew $cSlew]}
	related_pin_transition {return [TableAt $grp $tree $cSlew $dSlew]}
	default {
	    ::clash::error [list PLAYBACK TEMPLATE $name] \
		"template $name: variable_1 \"$v1\" names neither pin's transition"
	}
    }
}

# ::clash::playback::indistinct --
#	The wrong values a margin m (ps) cannot tell from the written value
#	w: each of {name value} in others (2w, w/2, the other edge's and the
#	other kind's value) that lies within 2m of w (the check passes where
#	the true value is within m of the trial edges, so only values at
#	least 2m from w are caught in every case).
# Returns the list of names.
proc ::clash::playback::indistinct {w m others} {
    set out {}
    foreach {name v} $others {
	if {abs($v - $w) < 2.0 * $m} {lappend out $name}
    }
    return $out
}

# ::clash::playback::constraints --
#	Check 2: setup_rising and hold_rising of the data pin (rise_constraint
#	for the data rising, fall_constraint for it falling) at table points
#	{data slew, clock slew} (ps): one pb_constraint run per arc and point
#	with a reference trial, a trial at the written value plus the margin
#	(must pass) and one at it minus the margin (must fail).  Options: the
#	cell options, -points, -margin ps (default the constraint class's
#	abs), -load fF, -far ps (the reference trial's offset).
# Returns the constraintVerdict dict plus margin, runs, and indistinct
#	(item -> wrong values the margin cannot tell apart).
proc ::clash::playback::constraints {lib args} {
    variable cellOpts
    set o [Opts [dict merge $cellOpts [dict create points {{10 10} {160 40}} \
	margin [dict get [tol constraint] abs] load 1.44 far 400]] $args]
    lassign [ReadLib $lib [dict get $o cell]] tree cellNode
    set groups [ConstraintGroups $o $cellNode]
    set vdd [dict get [::clash::deck::corner [dict get $o corner]] vdd]
    set m [dict get $o margin]
    set cell [Cell $o]
    set w {}
    foreach kind {setup hold} {
	foreach tab {rise_constraint fall_constraint} {
	    set g [Kind [dict get $groups $kind] $tab]
	    if {$g eq ""} {
		::clash::error [list PLAYBACK MISSING $kind $tab] "no written ${kind}_rising $tab"
	    }
	    foreach p [dict get $o points] {
		dict set w $kind $tab $p [ConstraintAt $g $tree {*}$p]
	    }
	}
    }
    set decks {}
    set jobs {}
    dict for {kind tabs} $w {
	dict for {tab pts} $tabs {
	    dict for {p v} $pts {
		set dr [expr {$tab eq "rise_constraint"}]
		lassign [constraintDeck $o $cell $kind $dr {*}$p [list [expr {$v + $m}] [expr {$v - $m}]]] d info
		lappend decks $d
		lappend jobs [list "${kind}_rising $tab [join $p /]" $v $info]
	    }
	}
    }
    set cases {}
    foreach job $jobs res [::clash::sim::runMany $decks -label pb-constraint] {
	lassign $job name v info
	lassign [Trials $res $info $vdd $name] ref plus minus
	if {![lindex $ref 0]} {
	    ::clash::error [list PLAYBACK STATE $name] "$name: the reference trial (data far from the edge) did not capture"
	}
	lappend cases [list $name $v $m [lindex $ref 1] $plus $minus]
    }
    set out [constraintVerdict $cases]
    dict set out margin $m
    dict set out runs [llength $decks]
    dict set out indistinct [Indistinct $w $m]
    return $out
}

# ::clash::playback::Indistinct --
#	indistinct for every written value: w is kind -> table -> point ->
#	value.  Returns item name -> list of wrong-value names.
proc ::clash::playback::Indistinct {w m} {
    set out {}
    dict for {kind tabs} $w {
	set okind [expr {$kind eq "setup" ? "hold" : "setup"}]
	dict for {tab pts} $tabs {
	    set otab [expr {$tab eq "rise_constraint" ? "fall_constraint" : "rise_constraint"}]
	    dict for {p v} $pts {
		set others [list "2x" [expr {2.0 * $v}] "x/2" [expr {$v / 2.0}] \
		    "$kind $otab" [dict get $w $kind $otab $p] "$okind $tab" [dict get $w $okind $tab $p]]
		dict set out "${kind}_rising $tab [join $p /]" [indistinct $v $m $others]
	    }
	}
    }
    return $out
}

#
# Check 4: Pa, Ps, Ps/Pa with and without the leakage term
#

# ::clash::playback::FigureKeys --
#	The figures a point of the figures dict must hold.
proc ::clash::playback::FigureKeys {} {
    return {edge slew load tau Pa Ps ratio Pa_noleak Ps_noleak ratio_noleak}
}

# ::clash::playback::PlayFigures --
#	The figures of one measured clock rise of a powerDeck run whose
#	figure window is sample f<j> (tau ps): dict Pa Ps ratio Pa_noleak
#	Ps_noleak ratio_noleak PsOut (fJ; PsOut the crowbar read at the
#	output-side probes, for information).  The leakage term is Vdd times
#	the mean current over the quiet window q0..q1 times tau.
proc ::clash::playback::PlayFigures {ev j tau vdd} {
    set pa [expr {$vdd * [Charge $ev qvdd f0 f$j]}]
    set ps [expr {$vdd * [Charge $ev qcr f0 f$j]}]
    variable quiet
    set span [expr {[lindex $quiet 1] - [lindex $quiet 0]}]
    set ileak [expr {[Charge $ev qvdd q0 q1] / $span}]
    set icb [expr {[Charge $ev qcr q0 q1] / $span}]
    set pan [expr {$pa - $vdd * $ileak * $tau}]
    set psn [expr {$ps - $vdd * $icb * $tau}]
    return [dict create Pa $pa Ps $ps ratio [expr {$pa > 0 ? $ps / $pa : "none"}] \
	Pa_noleak $pan Ps_noleak $psn ratio_noleak [expr {$pan > 0 ? $psn / $pan : "none"}] \
	PsOut [expr {$vdd * [Charge $ev qco f0 f$j]}]]
}

# ::clash::playback::figures --
#	Check 4: reported Pa, Ps and Ps/Pa (each with and without the
#	leakage term) of clock -> output edges played back in pb_power runs
#	(one per slew/load point) with the crowbar read at each branch's
#	rail-side device through the playback's own stage finding, probes and
#	charge meters.  figs: dict name -> {edge rise|fall slew ps load fF
#	tau ps Pa fJ Ps fJ ratio Pa_noleak Ps_noleak ratio_noleak} (the
#	window runs from the clock ramp's start for tau; the quiet window of
#	the leakage term is 150 to 5 ps before it).  Options: the cell
#	options.
# Returns the tableVerdict dict plus runs, noise (Ps items where a factor
#	of 2 up or down would pass: name -> {up 0|1 down 0|1}) and played
#	(name -> measured figures per occurrence, PsOut included).
proc ::clash::playback::figures {figs args} {
    variable cellOpts
    set o [Opts $cellOpts $args]
    if {![dict size $figs]} {
	::clash::error {PLAYBACK INPUT figures} "no figures to play back"
    }
    set points {}
    dict for {name f} $figs {
	foreach k [FigureKeys] {
	    if {![dict exists $f $k]} {
		::clash::error [list PLAYBACK INPUT $name $k] "figures $name: no $k"
	    }
	}
	if {[dict get $f edge] ni {rise fall}} {
	    ::clash::error [list PLAYBACK INPUT $name edge] "figures $name: edge is rise or fall"
	}
	dict lappend points [list [dict get $f slew] [dict get $f load]] [dict get $f tau]
    }
    set vdd [dict get [::clash::deck::corner [dict get $o corner]] vdd]
    set cell [Cell $o]
    set decks {}
    dict for {p taus} $points {
	set taus [lsort -real -unique $taus]
	dict set points $p $taus
	lappend decks [lindex [powerDeck $o $cell {*}$p $taus] 0]
    }
    set played {}
    foreach {p taus} $points res [::clash::sim::runMany $decks -label pb-figures] {
	set events [EdgeEvents {*}$p $taus]
	set evs [Measured [dict merge $o [dict create c0 0 d0 1]] $res $events $vdd]
	dict set played $p [list $taus $evs]
    }
    return [FiguresVerdict $figs $played $vdd [llength $decks]]
}

# ::clash::playback::FiguresVerdict --
#	Rows of the figures check from the runs (played: point -> {taus
#	events}).
proc ::clash::playback::FiguresVerdict {figs played vdd runs} {
    set rows {}
    set info {}
    dict for {name f} $figs {
	lassign [dict get $played [list [dict get $f slew] [dict get $f load]]] taus evs
	set j [expr {[lsearch -real $taus [dict get $f tau]] + 1}]
	set lvl [expr {[dict get $f edge] eq "rise" ? 1 : 0}]
	set got {}
	foreach ev $evs {
	    if {[dict get $ev moved] && [dict get $ev outAfter] eq $lvl} {
		lappend got [PlayFigures $ev $j [dict get $f tau] $vdd]
	    }
	}
	dict set info $name $got
	foreach {k class} {Pa Pa Ps Ps ratio ratio Pa_noleak Pa Ps_noleak Ps ratio_noleak ratio} {
	    set m [lmap g $got {dict get $g $k}]
	    if {![llength $m] || "none" in $m} {set m none}
	    lappend rows [list "$name $k" [dict get $f $k] $m $class]
	}
    }
    set out [tableVerdict $rows]
    set noise {}
    dict for {item it} [dict get $out items] {
	if {[dict get $it class] ne "Ps" || [dict get $it measured] eq "none"} continue
	set w [dict get $it written]
	set up [dict get [judge [expr {2.0 * $w}] [dict get $it measured] Ps] ok]
	set down [dict get [judge [expr {$w / 2.0}] [dict get $it measured] Ps] ok]
	if {$up || $down} {dict set noise $item [dict create up $up down $down]}
    }
    return [dict merge $out [dict create runs $runs noise $noise played $info]]
}

# ::clash::playback::clashFigures --
#	The figures dict of CLASH's own power procs (measure::edgeRun with
#	power::edgeLines, power::results) at points {{slew load} ..}, for the
#	figures check until CLASH writes its power report.  o: cell options.
# Returns the figures dict, names "<edge> <slew>/<load>".
proc ::clash::playback::clashFigures {points args} {
    variable cellOpts
    set o [Opts $cellOpts $args]
    set flat [Flat [dict get $o netlist] [dict get $o cell]]
    set st [::clash::ccc::stages [::clash::netlist::collapse $flat]]
    set vdd [dict get [::clash::deck::corner [dict get $o corner]] vdd]
    set out {}
    foreach p $points {
	lassign $p sl ld
	set spec [dict create cell [::clash::power::probedCell $flat $st] \
	    cellName [dict get $o cell] ports [dict get $flat ports] \
	    clock [dict get $o clock] edge rising data [dict get $o data] \
	    output [dict get $o out] invert [dict get $o invert] \
	    corner [::clash::deck::corner [dict get $o corner]] slews [list $sl] \
	    loads [list $ld] powerCmd [list ::clash::power::edgeLines $st]]
	foreach pt [::clash::measure::edgeRun $spec] {
	    set r [::clash::power::results [dict get $pt meas] $vdd {}]
	    set e [expr {[dict get $pt outputRise] ? "rise" : "fall"}]
	    set f [dict create edge $e slew $sl load $ld tau [expr {[dict get $r tau] * 1e12}]]
	    foreach k {Pa Ps Pa_noleak Ps_noleak} {dict set f $k [expr {[dict get $r $k] * 1e15}]}
	    foreach k {ratio ratio_noleak} {dict set f $k [dict get $r $k]}
	    dict set out "$e $sl/$ld" $f
	}
    }
    return $out
}

# ::clash::playback::readFigures --
#	The clock -> output figures of CLASH's power report
#	(reports/<cell>.power.tsv, written by characterise) as the figures
#	dict of the figures check.  A missing file, a changed header or a row
#	that does not parse is an error.
# Returns dict name -> {edge slew load tau Pa Ps ratio Pa_noleak Ps_noleak
#	ratio_noleak Ps2}, names "<edge> <slew>/<load>" (ps, fF, fJ).
proc ::clash::playback::readFigures {file} {
    if {![file readable $file]} {
	::clash::error [list PLAYBACK INPUT $file] "power report missing: $file"
    }
    set f [open $file r]
    set lines [split [string trimright [read $f] \n] \n]
    close $f
    set head {arc edge slew_ps load_fF tau_ps Pa_fJ Ps_fJ Ps_over_Pa Pa_noleak_fJ Ps_noleak_fJ Ps_over_Pa_noleak Ps2_fJ}
    if {[split [lindex $lines 0] \t] ne $head} {
	::clash::error [list PLAYBACK INPUT $file 1] "$file:1: not CLASH's power report header"
    }
    set out {}
    set n 1
    foreach line [lrange $lines 1 end] {
	incr n
	set c [split $line \t]
	if {[llength $c] != [llength $head]} {
	    ::clash::error [list PLAYBACK INPUT $file $n] "$file:$n: [llength $c] cells, [llength $head] wanted"
	}
	if {[lindex $c 0] ne "clock_to_output"} continue
	set fig [dict create]
	foreach k {edge slew load tau Pa Ps ratio Pa_noleak Ps_noleak ratio_noleak Ps2} v [lrange $c 1 11] {
	    if {$k ne "edge" && ![string is double -strict $v]} {
		::clash::error [list PLAYBACK INPUT $file $n] "$file:$n: $k is not a number: \"$v\""
	    }
	    dict set fig $k $v
	}
	dict set out "[dict get $fig edge] [dict get $fig slew]/[dict get $fig load]" $fig
    }
    if {![dict size $out]} {
	::clash::error [list PLAYBACK INPUT $file] "$file: no clock_to_output rows"
    }
    return $out
}

# ::clash::playback::pinCapDeck --
#	The deck of one input pin with the other inputs held (held: dict pin
#	-> 0|1); the clock pin gets a first pulse (o: cell options).
# Returns the deck text.
proc ::clash::playback::pinCapDeck {o cell pin held} {
    set corner [::clash::deck::corner [dict get $o corner]]
    set vdd [dict get $corner vdd]
    set p [string tolower $pin]
    set pre {}
    if {$pin eq [dict get $o clock]} {
	set pre [list [Num 100e-12] 0 [Num 110e-12] $vdd [Num 300e-12] $vdd [Num 310e-12] 0]
    }
    set step [concat [list 0 0] $pre [list [Num 1e-9] 0 [Num 1.001e-9] $vdd \
	[Num 2e-9] $vdd [Num 2.001e-9] 0]]
    set hold {}
    dict for {q v} $held {
	lappend hold "vpbhold_[string tolower $q] [string tolower $q] 0 [expr {$v ? $vdd : 0}]"
    }
    return [::clash::deck::fill pb_pincap [dict create MODEL [dict get $corner model] \
	TEMP [dict get $corner temp] CELL [dict get $cell text] VDD $vdd RES 50000 \
	STEP_PWL [join $step] PIN $p HOLD [join $hold \n] \
	T_UP [Num 1e-9] T_UP_END [Num 1.6e-9] T_DOWN [Num 2e-9] T_DOWN_END [Num 2.6e-9] \
	T_STEP [Num 1e-12] T_STOP [Num 2.7e-9] T_MAX [Num 2e-12]]]
}

# ::clash::playback::pinCaps --
#	Check 5: the written rise_capacitance, fall_capacitance and
#	capacitance of each input pin against the playback's own
#	measurement (a step through a resistor, each state of the other
#	inputs; the written value is the greatest over the states).
#	Options: the cell options and -pins {..} (default: clock and data).
# Returns the tableVerdict dict plus runs and states (pin -> {state ->
#	{rise fF fall fF}}).
proc ::clash::playback::pinCaps {lib args} {
    variable cellOpts
    set o [Opts [dict merge $cellOpts {pins {}}] $args]
    set pins [expr {[llength [dict get $o pins]] ? [dict get $o pins]
		    : [list [dict get $o clock] [dict get $o data]]}]
    set cellNode [::clash::liberty::cell [::clash::liberty::read $lib] [dict get $o cell]]
    set cell [Cell $o]
    set vdd [dict get [::clash::deck::corner [dict get $o corner]] vdd]
    set decks {}
    set keys {}
    foreach pin $pins {
	set others [lsearch -all -inline -not -exact $pins $pin]
	foreach v {0 1} {
	    set held {}
	    foreach q $others {dict set held $q $v}
	    lappend decks [pinCapDeck $o $cell $pin $held]
	    lappend keys [list $pin $v]
	}
    }
    set states {}
    foreach k $keys r [::clash::sim::runMany $decks -label pb-pincap] {
	dict set states {*}$k [dict create rise [expr {[dict get $r q_up] / $vdd * 1e15}] \
	    fall [expr {-[dict get $r q_down] / $vdd * 1e15}]]
    }
    return [dict merge [tableVerdict [PinCapRows $cellNode $states]] \
	[dict create runs [llength $decks] states $states]]
}

# ::clash::playback::PinCapRows --
#	Rows {name written measured pinCap} of the pin capacitance check:
#	each pin's written rise/fall_capacitance against the greatest
#	measured over the states, capacitance against the greater of those.
proc ::clash::playback::PinCapRows {cellNode states} {
    set rows {}
    dict for {pin byState} $states {
	set g [lindex [::clash::liberty::find $cellNode [list [list pin $pin]]] 0]
	if {$g eq ""} {
	    ::clash::error [list PLAYBACK PIN $pin] "the written cell has no pin $pin"
	}
	set most {}
	foreach edge {rise fall} {
	    dict set most $edge [::tcl::mathfunc::max {*}[lmap {s v} $byState {dict get $v $edge}]]
	    lappend rows [list "$pin ${edge}_capacitance" \
		[::clash::liberty::get $g ${edge}_capacitance none] [dict get $most $edge] pinCap]
	}
	lappend rows [list "$pin capacitance" [::clash::liberty::get $g capacitance none] \
	    [::tcl::mathfunc::max [dict get $most rise] [dict get $most fall]] pinCap]
    }
    return $rows
}
