# measure.test --
#	Tests of ::clash::measure: the constraint trials' verdicts and
#	scores on made-up results, the deck texts, and on the kit's extracted DFFHQNx1_ASAP7_75t_R at TT the
#	edge tables (slews 10 40 160 ps x loads 1.44 5.76 23.04 fF) and the
#	setup/hold tables (data slews 10 40 160 ps at a clock slew of 40 ps,
#	load 1.44 fF) compared with the kit's shipped Liberty at the same
#	grid points.  The kit's Liberty is read for the comparison only.
#
#	Bounds: the specification's median error of at most 10% against the
#	kit's timing tables (extracted netlists) for each delay and transition
#	table.  Setup and hold: the median of the absolute differences from
#	the kit over each table's points must be at most 5 ps (a bound this
#	test sets; the specification states none for constraints in ps).
#	Every point's error is printed.

source [file join [file dirname [info script]] helpers.tcl]

namespace eval ::clashtest::measure {}

# ::clashtest::measure::KitTable --
#	One table of the kit's Liberty (read once with ::clash::liberty::read):
#	cell, pin, timing_type, table name.
# Returns {index_1 {..} index_2 {..} values {rows}}; missing is an error.
proc ::clashtest::measure::KitTable {file cell pin ttype table} {
    variable kit
    if {![info exists kit]} {set kit [::clash::liberty::read $file]}
    set c [::clash::liberty::cell $kit $cell]
    foreach t [::clash::liberty::find $c [list [list pin $pin] timing]] {
	if {[::clash::liberty::get $t timing_type {}] ne $ttype} continue
	set g [::clash::liberty::find $t [list $table]]
	if {[llength $g]} {return [::clash::liberty::table [lindex $g 0] $kit]}
    }
    error "no $ttype $table on $cell/$pin"
}

# ::clashtest::measure::At --
#	A kit table's value at grid point (a, b); off the grid is an error.
proc ::clashtest::measure::At {tab a b} {
    set i [lsearch -real [dict get $tab index_1] $a]
    set j [lsearch -real [dict get $tab index_2] $b]
    if {$i < 0 || $j < 0} {error "($a, $b) is not a grid point of the kit's table"}
    return [lindex [dict get $tab values] $i $j]
}


# ::clashtest::measure::Compare --
#	Point-by-point comparison of our table with the kit's; prints each
#	point.  mode rel: relative error; abs: difference in ps.
# Returns the median of the absolute errors.
proc ::clashtest::measure::Compare {name ours kit mode} {
    set errs {}
    foreach a [dict get $ours index_1] row [dict get $ours values] {
	foreach b [dict get $ours index_2] v $row {
	    set k [At $kit $a $b]
	    if {$mode eq "rel"} {
		set e [expr {($v - $k) / $k}]
		puts [format "  %-34s (%6s, %6s): ours %9.3f kit %9.3f error %+6.2f%%" \
		    $name $a $b $v $k [expr {100 * $e}]]
	    } else {
		set e [expr {$v - $k}]
		puts [format "  %-34s (%6s, %6s): ours %8.3f kit %8.3f diff %+7.3f ps" \
		    $name $a $b $v $k $e]
	    }
	    lappend errs [expr {abs($e)}]
	}
    }
    set m [::clash::char::Median $errs]
    puts [format "  %-34s median |error| %s" $name \
	[expr {$mode eq "rel" ? [format %.2f%% [expr {100 * $m}]] : [format "%.3f ps" $m]}]]
    return $m
}

# ::clashtest::measure::Spec --
#	The spec of the kit's extracted DFFHQNx1_ASAP7_75t_R at TT (read once).
proc ::clashtest::measure::Spec {} {
    variable spec
    if {![info exists spec]} {
	# Built as the main job builds it (the cell and its power lines), so
	# that under make test these decks are the main job's and come from
	# its cache.
	set loaded [::clash::char::load DFFHQNx1_ASAP7_75t_R R extracted]
	set cell [dict get $loaded cell]
	set func [::clash::func::discover $cell]
	set disc [dict create func $func arcs [::clash::arcs::discover $func] \
	    plan [::clash::power::plan [dict get $loaded flat]]]
	set spec [::clash::char::Spec $loaded $disc [::clash::deck::corner TT] \
	    {slews {10 40 160} loads {1.44 5.76 23.04}}]
    }
    return $spec
}

# A made-up spec for the deck-text tests (no ngspice run): a rising-edge
# flop whose output QN is the inverse of the stored bit.
set ::clashtest::measure::fake [dict create \
    cell ".subckt FAKE vss vdd clk d qn\n.ends FAKE" cellName FAKE \
    ports {VSS VDD CLK D QN} \
    func {kind ff clock CLK edge rising next_state D state {IQ IQN} inputs D
	outputs {QN {function IQN}} clear {} preset {}} \
    corner {vdd 0.7 temp 25 model /nonexistent/model.pm} \
    slews {10 40} loads {1 2} dataSlews {10} clockSlews {10} load 1.44]
set ::clashtest::measure::arc {group timing pin QN related_pin CLK
    timing_type rising_edge timing_sense non_unate when {} measure edge}
dict set ::clashtest::measure::fake arc $::clashtest::measure::arc
proc ::clashtest::measure::Carc {kind} {
    return [dict create group timing pin D related_pin CLK \
	timing_type ${kind}_rising timing_sense {} when {} measure constraint]
}

# ::clashtest::measure::Levels --
#	The levels (volts) a PWL source line of a deck steps through, and its
#	times (s): {levels times}.
proc ::clashtest::measure::Levels {deck src} {
    regexp -line "^$src \\S+ 0 PWL\\((.*)\\)\$" $deck - pts
    set lv {}
    set ts {}
    foreach {t v} $pts {
	if {![llength $lv] || [lindex $lv end] != $v} {lappend lv $v}
	lappend ts $t
    }
    return [list $lv $ts]
}

# ---------------------------------------------------------------- trial verdicts and scores
# The search itself is tested in search.test; here the constraint
# trials' verdicts and the scores the search steers by (Trial), on
# made-up results: a rising-output plan (final 1) at a 0.7 V supply.

set ::clashtest::measure::vspec [dict create corner {vdd 0.7}]
# ::clashtest::measure::res --
#	A made-up constraint run: the output before and after, its extremes
#	(V) and the delay (ps).
proc ::clashtest::measure::res {before after delay {min 0.0} {max 0.7}} {
    return [dict create out_before $before out_after $after delay [expr {$delay * 1e-12}] \
	out_min $min out_max $max]
}

test measure-1.1 {pushout: a delay just under 1.10 x the reference passes, just over fails; the score's sign follows} -body {
    set plan {final 1 criterion pushout}
    set out {}
    foreach d {50.0 54.0 54.999 55.001 70.0} {
	set v [::clash::measure::Trial $::clashtest::measure::vspec $plan \
	    [::clashtest::measure::res 0.0 0.7 $d] 50.0 t]
	set sc [dict get $v score]
	lappend out [dict get $v pass] [expr {$sc eq "" ? "none" : ($sc > 1e-9 ? "+" : ($sc < -1e-9 ? "-" : "0"))}]
    }
    set out
} -result {1 none 1 - 1 - 0 + 0 +}

test measure-1.2 {pushout: an output that did not end at the expected rail fails with no score; the reference run passes where it ends} -body {
    set plan {final 1 criterion pushout}
    set a [::clash::measure::Trial $::clashtest::measure::vspec $plan \
	[::clashtest::measure::res 0.0 0.3 52.0] 50.0 t]
    set b [::clash::measure::Trial $::clashtest::measure::vspec $plan \
	[::clashtest::measure::res 0.0 0.7 52.0] "" t]
    list [dict get $a pass] [dict get $a score] [dict get $b pass] [dict get $b score]
} -result {0 {} 1 {}}

test measure-1.3 {hold still: an excursion of 10% of the supply passes, just past fails, on each rail; the score's sign follows} -body {
    set out {}
    # Output holding low (final 0): its greatest value is the excursion.
    foreach mx {0.0 0.05 0.0699 0.0701} {
	set v [::clash::measure::Trial $::clashtest::measure::vspec {final 0 criterion still} \
	    [::clashtest::measure::res 0.0 0.0 0 0.0 $mx] "" t]
	lappend out [dict get $v pass] [expr {[dict get $v score] eq "" ? "none" : ([dict get $v score] > 1e-9 ? "+" : ([dict get $v score] < -1e-9 ? "-" : "0"))}]
    }
    # Output holding high (final 1): the supply less its least value.
    foreach mn {0.7 0.65 0.6301 0.6299} {
	set v [::clash::measure::Trial $::clashtest::measure::vspec {final 1 criterion still} \
	    [::clashtest::measure::res 0.7 0.7 0 $mn 0.7] "" t]
	lappend out [dict get $v pass] [expr {[dict get $v score] eq "" ? "none" : ([dict get $v score] > 1e-9 ? "+" : ([dict get $v score] < -1e-9 ? "-" : "0"))}]
    }
    set out
} -result {1 none 1 - 1 - 0 + 1 none 1 - 1 - 0 +}

test measure-1.4 {a trial whose output was not set up before its events is an error} -body {
    ::clash::measure::Trial $::clashtest::measure::vspec {final 1 criterion pushout} \
	[::clashtest::measure::res 0.5 0.7 52.0] 50.0 "the trial"
} -returnCodes error -errorCode {CLASH MEASURE STATE *} -match glob -result {the trial: output at 0.5 V before*}

test measure-1.5 {a searched point's runs: a pushout point counts its reference run, a hold-still or pulse point does not} -body {
    set arc [dict create pin D timing_type setup_rising when {} measure constraint]
    set parc [dict create pin CLK timing_type min_pulse_width when D measure pulse]
    set spec [dict create dataSlews {10 40} clockSlews {10} cellName X]
    set rows [lrepeat 2 [dict create value 1.0 lo 0.5 hi 1.0 runs 3]]
    set a [::clash::measure::Assemble $spec [list [list constraint $arc 1 1] [list constraint $arc 0 0] [list pulse $parc 1]] \
	[list $rows $rows [lrange $rows 0 0]]]
    lmap r [dict get $a points] {list [lindex $r 3] [lindex $r end]}
} -result {{rise_constraint 4} {rise_constraint 4} {fall_constraint 3} {fall_constraint 3} {rise_constraint 3}}

# ---------------------------------------------------------------- deck texts

test measure-2.1 {a template with an unfilled placeholder is an error} -body {
    # The shared values alone leave the edge deck's times unfilled.
    ::clash::deck::fill edge [::clash::measure::Common $::clashtest::measure::fake \
	[::clash::stim::model [dict get $::clashtest::measure::fake func]] {CLK 0 D 1} {}]
} -returnCodes error -errorCode {CLASH DECK UNFILLED edge *} -match glob -result {deck template edge: @*@ is not filled}

test measure-2.2 {power text with an unknown placeholder is left unfilled: error} -body {
    ::clash::measure::edgeDeck [dict replace $::clashtest::measure::fake \
	power "Bp p 0 V = 0\n.meas tran e INTEG i(VVDD) FROM=@T_EDGE@ TO=@T_NOPE@"] \
	$::clashtest::measure::arc 1 10 1
} -returnCodes error -errorCode {CLASH DECK UNFILLED edge @T_NOPE@} -match glob -result {deck template edge: @T_NOPE@ is not filled}

test measure-2.3 {edge deck for QN rising: the walk stores 1 (data 1, a clock pulse), data to 0, the measured clock edge} -body {
    set d [::clash::measure::edgeDeck [dict replace $::clashtest::measure::fake \
	power ".meas tran e INTEG i(VVDD) FROM=@T_EDGE@ TO=@T_STOP@"] $::clashtest::measure::arc 1 40 5.76]
    list [regexp -line {^Vd d 0 PWL\(0 0.7 7.000000000e-10 0.7 7.250000000e-10 0\)$} $d] \
	[regexp -line {^Vclk clk 0 PWL\(0 0 1.000000000e-10 0 1.250000000e-10 0.7 4.000000000e-10 0.7 4.250000000e-10 0 1.100000000e-09 0 1.150000000e-09 0.7\)$} $d] \
	[regexp -line {^Cload qn 0 5.760000e-15$} $d] \
	[regexp -line {^Xdut vss vdd clk d qn FAKE$} $d] \
	[regexp -line {^.meas tran delay TRIG v\(clk\) VAL=0.35 TD=1.100000000e-09 RISE=1 TARG v\(qn\) VAL=0.35 TD=1.100000000e-09 RISE=1$} $d] \
	[regexp -line {VAL=0.07 TD=1.100000000e-09 RISE=1 TARG v\(qn\) VAL=0.63} $d] \
	[regexp -line {^.meas tran e INTEG i\(VVDD\) FROM=1.100000000e-09 TO=\S+$} $d] \
	[regexp {@} $d]
} -result {1 1 1 1 1 1 1 0}

test measure-2.4 {edge deck for QN falling: data 0 then 1, 90%-10% transition} -body {
    set d [::clash::measure::edgeDeck $::clashtest::measure::fake $::clashtest::measure::arc 0 10 1]
    list [lindex [::clashtest::measure::Levels $d Vd] 0] \
	[regexp -line {TRIG v\(qn\) VAL=0.63 \S+ FALL=1 TARG v\(qn\) VAL=0.07} $d] \
	[regexp {no power measurement} $d]
} -result {{0 0.7} 1 1}

test measure-2.5 {edgeDecks: slews outer, loads inner} -body {
    lmap d [::clash::measure::edgeDecks $::clashtest::measure::fake 1] {
	regexp -line {^Cload qn 0 (\S+)$} $d - c
	regexp -line {^Vclk .* (\S+) 0.7\)$} $d - e
	list [format %.4g [expr {($e - 1.1e-9) * 0.8e12}]] [format %.3g [expr {$c * 1e15}]]
    }
} -result {{10 1} {10 2} {40 1} {40 2}}

test measure-2.6 {constraint decks: data levels per kind and data edge, the output's expected edge} -body {
    lmap k {{setup 1} {setup 0} {hold 1} {hold 0}} {
	lassign $k kind rise
	set d [::clash::measure::constraintDeck $::clashtest::measure::fake \
	    [::clashtest::measure::Carc $kind] $rise 10 10 5]
	regexp -line {TARG v\(qx\) \S+ \S+ (\w+)=1} $d - dir
	list [lindex [::clashtest::measure::Levels $d Vd] 0] $dir
    }
} -result {{{0 0.7} FALL} {{0.7 0} RISE} {{0.7 0 0.7} RISE} {{0 0.7 0} FALL}}

test measure-2.7 {constraint deck: data 50% at the offset before / after the clock 50%} -body {
    set out {}
    foreach kind {setup hold} {
	set d [::clash::measure::constraintDeck $::clashtest::measure::fake \
	    [::clashtest::measure::Carc $kind] 1 40 80 12]
	lassign [lrange [lindex [::clashtest::measure::Levels $d Vd] 1] end-1 end] d0 d1
	lassign [lrange [lindex [::clashtest::measure::Levels $d Vclk] 1] end-1 end] c0 c1
	lappend out [format %.3f [expr {(($c0 + $c1) - ($d0 + $d1)) / 2 * 1e12}]]
    }
    set out
} -result {12.000 -12.000}

test measure-2.8 {a port that is neither a supply nor a pin of the function is an error} -body {
    ::clash::measure::edgeDeck [dict replace $::clashtest::measure::fake \
	ports {VSS VDD CLK D QN SE}] $::clashtest::measure::arc 1 10 1
} -returnCodes error -errorCode {CLASH MEASURE PORT SE} -match glob -result {port SE of FAKE is neither a supply nor a pin of its function}

test measure-2.9 {pulse deck: a high pulse narrower than its ramps peaks short of the rail, width between the 50% points} -body {
    set arc {group timing pin CLK related_pin CLK timing_type min_pulse_width when D
	measure pulse levels {1 0} vals {D 1}}
    set d [::clash::measure::pulseDeck $::clashtest::measure::fake $arc 1 40 40]
    lassign [::clashtest::measure::Levels $d Vclk] lv ts
    # the walk: clock up and down with D 0 stores 0, D to 1; the pulse
    # from 1100 ps: 50 ps ramps meet at 1145 ps, 0.9 of the supply.
    list $lv [lrange $ts end-2 end] [regexp -line {^Vd d 0 PWL\(0 0 7.000000000e-10 0 7.250000000e-10 0.7\)$} $d]
} -result {{0 0.7 0 0.63 0} {1.100000000e-09 1.145000000e-09 1.190000000e-09} 1}

test measure-2.10 {a spec without a needed key is an error} -body {
    ::clash::measure::edgeDeck [dict remove $::clashtest::measure::fake func] \
	$::clashtest::measure::arc 1 10 1
} -returnCodes error -errorCode {CLASH MEASURE SPEC func} -match glob -result {measure spec lacks "func"}

test measure-2.11 {edge result: an output that did not change state is an error} -body {
    ::clash::measure::EdgeResult {delay 5e-11 transition 2e-11 out_before 0.7 out_after 0.7} \
	1 0.7 here
} -returnCodes error -errorCode {CLASH MEASURE STATE here} -match glob -result {here: *}

test measure-2.12 {edge result for a fall: ps out} -body {
    ::clash::measure::EdgeResult \
	{delay 5e-11 transition 2e-11 out_before 0.69 out_after 0.01} 0 0.7 here
} -result {delay 50 transition 20}

test measure-2.16 {edge result for a fall that ends short of the 10% level is an error} -body {
    ::clash::measure::EdgeResult \
	{delay 5e-11 transition 2e-11 out_before 0.69 out_after 0.2} 0 0.7 here
} -returnCodes error -errorCode {CLASH MEASURE STATE here} -match glob -result {here: *}

test measure-2.13 {pushout criterion: 10% passes, just past it fails, either order} -body {
    set s $::clashtest::measure::fake
    lmap r {
	{delay 55.0e-12 out_before 0 out_after 0.7}
	{delay 55.06e-12 out_before 0 out_after 0.7}
	{delay 45.0e-12 out_before 0 out_after 0.7}
	{delay 50.0e-12 out_before 0 out_after 0.62}
    } {dict get [::clash::measure::Trial $s {criterion pushout final 1} $r 50.0 t] pass}
} -result {1 0 1 0}

test measure-2.14 {pushout criterion for a falling output; reference run has no limit} -body {
    set s $::clashtest::measure::fake
    set p {criterion pushout final 0}
    list [dict get [::clash::measure::Trial $s $p \
	    {delay 70e-12 out_before 0.7 out_after 0.0} {} t] pass] \
	[dict get [::clash::measure::Trial $s $p \
	    {delay 70e-12 out_before 0.7 out_after 0.0} 60.0 t] pass] \
	[dict get [::clash::measure::Trial $s $p \
	    {delay 70e-12 out_before 0.7 out_after 0.06} {} t] pass]
} -result {1 0 1}

test measure-2.15 {a trial whose output is not at the other rail before the events is an error} -body {
    ::clash::measure::Trial $::clashtest::measure::fake {criterion pushout final 1} \
	{delay 50e-12 out_before 0.4 out_after 0.7} 50.0 here
} -returnCodes error -errorCode {CLASH MEASURE STATE here} -match glob -result {here: *}

test measure-2.19 {hold-still criterion: 10% of the supply from the rail, just past it fails, on each rail} -body {
    set s $::clashtest::measure::fake
    lmap x {
	{1 {out_before 0.7 out_after 0.7 out_min 0.63 out_max 0.7}}
	{1 {out_before 0.7 out_after 0.7 out_min 0.6299 out_max 0.7}}
	{0 {out_before 0 out_after 0 out_min 0 out_max 0.0699}}
	{0 {out_before 0 out_after 0 out_min 0 out_max 0.0701}}
	{0 {out_before 0 out_after 0.08 out_min 0 out_max 0.05}}
    } {
	lassign $x final r
	dict get [::clash::measure::Trial $s [dict create criterion still final $final] $r {} t] pass
    }
} -result {1 0 1 0 0}

test measure-2.20 {a hold-still trial whose output is not at its rail before the events is an error} -body {
    ::clash::measure::Trial $::clashtest::measure::fake {criterion still final 1} \
	{out_before 0.5 out_after 0.7 out_min 0.5 out_max 0.7} {} here
} -returnCodes error -errorCode {CLASH MEASURE STATE here} -match glob -result {here: *}

test measure-2.17 {powerCmd gets the point dict (times in s, the instance's nodes, the input sources) and fills @POWER@, @SAVE@, @CONTROL@} -body {
    set d [::clash::measure::edgeDeck [dict replace $::clashtest::measure::fake \
	powerCmd [list apply {{pt} {
	    return [dict create save "@n.xdut.nm1\[ids\]" control "let cbx = 0 * time" \
		body "* power [dict get $pt slew] [dict get $pt load] [dict get $pt outputRise] [dict get $pt tEdge] [dict get $pt tEdgeEnd] [dict get $pt nodes] / [dict get $pt sources]"]
	}}]] $::clashtest::measure::arc 1 40 2]
    list [regexp -line -inline {^\* power [0-9].*$} $d] [regexp -line -inline {^save all .*$} $d] \
	[regexp -line -inline {^let cbx .*$} $d]
} -result {{{* power 40 2 1 1.100000000e-09 1.150000000e-09 vss vdd clk d qn / Vclk Vd}} {{save all @n.xdut.nm1[ids]}} {{let cbx = 0 * time}}}

test measure-2.18 {a powerCmd that leaves out one of body, save, control is an error} -body {
    ::clash::measure::edgeDeck [dict replace $::clashtest::measure::fake \
	powerCmd [list apply {{pt} {return [dict create body {} save {}]}}]] \
	$::clashtest::measure::arc 1 40 2
} -returnCodes error -errorCode {CLASH MEASURE SPEC powerCmd control} -match glob -result *

# ---------------------------------------------------------------- ngspice runs

::clashtest::simSetup measure

test measure-3.1 {edge tables of DFFHQNx1 (extracted, TT) against the kit: median <= 10%} -body {
    set spec [::clashtest::measure::Spec]
    set before [dict get [::clash::sim::stats] runs]
    set t0 [clock milliseconds]
    set tabs [::clash::measure::edgeTables $spec]
    puts [format "measure-3.1: edge tables, 3x3 x 2 output edges: %d ngspice runs, %.1f s (-jobs 2)" \
	[expr {[dict get [::clash::sim::stats] runs] - $before}] \
	[expr {([clock milliseconds] - $t0) / 1000.0}]]
    set lib [::clashtest::kit seqlib-R-TT]
    set bad {}
    foreach name {cell_rise rise_transition cell_fall fall_transition} {
	set kit [::clashtest::measure::KitTable $lib DFFHQNx1_ASAP7_75t_R QN rising_edge $name]
	set m [::clashtest::measure::Compare $name [dict get $tabs $name] $kit rel]
	if {$m > 0.10} {lappend bad $name}
    }
    set bad
} -result {}

test measure-3.2 {setup and hold of DFFHQNx1 (extracted, TT) against the kit: median |diff| <= 5 ps} -body {
    # A few points: data slews 10 40 160 ps at a clock slew of 40 ps.
    set spec [dict replace [::clashtest::measure::Spec] clockSlews {40}]
    set before [dict get [::clash::sim::stats] runs]
    set t0 [clock milliseconds]
    set tabs {}
    foreach ttype {setup_rising hold_rising} {
	dict set tabs $ttype [::clash::measure::constraint $spec [::clashtest::measure::Carc [lindex [split $ttype _] 0]]]
    }
    puts [format "measure-3.2: setup/hold, 4 arcs x 3 points: %d ngspice runs, %.1f s (-jobs 2)" \
	[expr {[dict get [::clash::sim::stats] runs] - $before}] \
	[expr {([clock milliseconds] - $t0) / 1000.0}]]
    set lib [::clashtest::kit seqlib-R-TT]
    set bad {}
    foreach ttype {setup_rising hold_rising} {
	foreach name {rise_constraint fall_constraint} {
	    set kit [::clashtest::measure::KitTable $lib DFFHQNx1_ASAP7_75t_R D $ttype $name]
	    set m [::clashtest::measure::Compare "$ttype $name" \
		[dict get $tabs $ttype $name] $kit abs]
	    if {$m > 5.0} {lappend bad "$ttype $name"}
	}
    }
    set bad
} -result {}

test measure-3.3 {an output that makes the other edge fails the run, no value} -body {
    # QN taken as IQ, not IQN: the deck expects QN to rise where it falls.
    set spec [::clashtest::measure::Spec]
    set func [dict replace [dict get $spec func] outputs {QN {function IQ}}]
    set spec [dict replace $spec func $func slews {40} loads {1.44}]
    ::clash::measure::edgeRun $spec 1
} -returnCodes error -errorCode {CLASH SIM FAIL *} -match glob -result {ngspice run failed*}

cleanupTests
