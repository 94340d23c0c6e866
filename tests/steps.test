# steps.test --
#	Tests of the deck classes' accuracy settings (::clash::deck's
#	accuracy table; the study behind them is tools/stepstudy.tcl, its run
#	in docs/step-study.md):
#	  1  the study's judge on made-up figures: a move just inside and just
#	     past a tenth of the bound, up and down, on the relative and on
#	     the absolute part of the bound; a verdict that must not change;
#	     one figure of several past its limit; a missing, garbled or
#	     unbounded figure; the worst figure on unequal ratios in both
#	     orders
#	  2  deck::fill and the table: the six templates take their step and
#	     .option line from the table and from nowhere else; a template
#	     of another name keeps its own; the study's retune
#	  3  each deck class, a small fixed sample of the study's (the kit's
#	     extracted DFFHQNx1_ASAP7_75t_R and DHLx1_ASAP7_75t_R, R, TT) at
#	     the table's settings against its step halved: every figure moves
#	     by less than a tenth of its bound
#	  4  a planted coarse case: an edge deck run by the study at the
#	     settings the decks had before the table (gear, ngspice's default
#	     tolerances) at a 4 ps step against 2 ps must fail

source [file join [file dirname [info script]] helpers.tcl]
source [file join $::clashTop tools stepstudy.tcl]

namespace eval ::clashtest::steps {}

# ::clashtest::steps::verdict --
#	judge's pass and the figures that failed, for one comparison.
proc ::clashtest::steps::verdict {coarse fine bounds} {
    set j [::clash::stepstudy::judge $coarse $fine $bounds]
    set bad {}
    dict for {n r} [dict get $j rows] {
	if {![dict get $r ok]} {lappend bad $n}
    }
    return [list [dict get $j pass] $bad]
}

set ::clashtest::steps::rel {x {rel 0.05 abs 2.0}}
set ::clashtest::steps::abs {x {rel 0.05 abs 2.0}}

# The relative part: 5% of 100 is 5 (above the 2 of the absolute part),
# a tenth 0.5.
test steps-1.1 {judge, relative part: a move of 0.49 up passes, 0.51 up fails} -body {
    list [::clashtest::steps::verdict {x 100.49} {x 100} $::clashtest::steps::rel] \
	[::clashtest::steps::verdict {x 100.51} {x 100} $::clashtest::steps::rel]
} -result {{1 {}} {0 x}}

test steps-1.2 {judge, relative part: a move of 0.49 down passes, 0.51 down fails} -body {
    list [::clashtest::steps::verdict {x 99.51} {x 100} $::clashtest::steps::rel] \
	[::clashtest::steps::verdict {x 99.49} {x 100} $::clashtest::steps::rel]
} -result {{1 {}} {0 x}}

test steps-1.3 {judge, relative part of a negative value: its magnitude (5% of 100)} -body {
    list [::clashtest::steps::verdict {x -100.49} {x -100} $::clashtest::steps::rel] \
	[::clashtest::steps::verdict {x -99.49} {x -100} $::clashtest::steps::rel]
} -result {{1 {}} {0 x}}

# The absolute part: 5% of 10 is 0.5, under the 2 of the absolute part,
# a tenth 0.2.
test steps-1.4 {judge, absolute part: a move of 0.19 up passes, 0.21 up fails} -body {
    list [::clashtest::steps::verdict {x 10.19} {x 10} $::clashtest::steps::abs] \
	[::clashtest::steps::verdict {x 10.21} {x 10} $::clashtest::steps::abs]
} -result {{1 {}} {0 x}}

test steps-1.5 {judge, absolute part: a move of 0.19 down passes, 0.21 down fails} -body {
    list [::clashtest::steps::verdict {x 9.81} {x 10} $::clashtest::steps::abs] \
	[::clashtest::steps::verdict {x 9.79} {x 10} $::clashtest::steps::abs]
} -result {{1 {}} {0 x}}

test steps-1.6 {judge: a move of exactly a tenth of the bound fails (less than a tenth passes)} -body {
    ::clashtest::steps::verdict {x 12.5} {x 10} {x {rel 0.0 abs 25.0}}
} -result {0 x}

test steps-1.7 {judge, a verdict (same): unchanged passes, changed fails either way} -body {
    list [::clashtest::steps::verdict {v 1} {v 1} {v {same 1}}] \
	[::clashtest::steps::verdict {v 1} {v 0} {v {same 1}}] \
	[::clashtest::steps::verdict {v 0} {v 1} {v {same 1}}]
} -result {{1 {}} {0 v} {0 v}}

test steps-1.8 {judge: one figure of several past its limit (relative part, up) fails the comparison, the rest pass} -body {
    ::clashtest::steps::verdict {a 100.2 b 100.51 c 10.1} {a 100 b 100 c 10} \
	{a {rel 0.05 abs 2.0} b {rel 0.05 abs 2.0} c {rel 0.05 abs 2.0}}
} -result {0 b}

test steps-1.9 {judge: one figure of several past its limit (absolute part, down) fails the comparison, the rest pass} -body {
    ::clashtest::steps::verdict {a 100.2 b 100.4 c 9.79} {a 100 b 100 c 10} \
	{a {rel 0.05 abs 2.0} b {rel 0.05 abs 2.0} c {rel 0.05 abs 2.0}}
} -result {0 c}

test steps-1.10 {judge: a figure missing at either setting fails} -body {
    list [::clashtest::steps::verdict {a 1} {a 1 b 1} {a {rel 0 abs 1} b {rel 0 abs 1}}] \
	[::clashtest::steps::verdict {a 1 b 1} {a 1} {a {rel 0 abs 1} b {rel 0 abs 1}}]
} -result {{0 b} {0 b}}

test steps-1.11 {judge: a garbled figure (not a number, empty, a run that failed) fails} -body {
    list [::clashtest::steps::verdict {a 1 b 1x} {a 1 b 1} {a {rel 0 abs 1} b {rel 0 abs 1}}] \
	[::clashtest::steps::verdict {a 1 b 1} {a 1 b {}} {a {rel 0 abs 1} b {rel 0 abs 1}}] \
	[::clashtest::steps::verdict {a 1 run failed} {a 1 run failed} {a {rel 0 abs 1} run {same 1}}]
} -result {{0 b} {0 b} {0 run}}

test steps-1.12 {judge: a figure with no bound, a bound without both parts, and no figure at all fail} -body {
    list [::clashtest::steps::verdict {a 1 b 1} {a 1 b 1} {a {rel 0 abs 1}}] \
	[::clashtest::steps::verdict {a 1} {a 1} {a {rel 0.05}}] \
	[::clashtest::steps::verdict {} {} {}]
} -result {{0 b} {0 a} {0 {}}}

test steps-1.13 {judge: the worst figure is the one of greater ratio, in either order} -body {
    set b {a {rel 0 abs 1} b {rel 0 abs 1}}
    set one [::clash::stepstudy::judge {a 1.03 b 1.06} {a 1 b 1} $b]
    set two [::clash::stepstudy::judge {b 1.03 a 1.06} {b 1 a 1} $b]
    list [dict get $one worst] [format %.2f [dict get $one ratio]] \
	[dict get $two worst] [format %.2f [dict get $two ratio]]
} -result {b 0.60 a 0.60}

test steps-1.14 {judge: a failing figure is the worst, whatever its place} -body {
    set b {a {rel 0 abs 1} b {same 1}}
    list [dict get [::clash::stepstudy::judge {a 1.05 b 0} {a 1 b 1} $b] worst] \
	[dict get [::clash::stepstudy::judge {b 0 a 1.05} {b 1 a 1} $b] worst]
} -result {b b}

test steps-1.15 {bounds: the project's own, read where they are stated} -body {
    set b [::clash::stepstudy::bounds 0.7]
    list [dict get $b time] [dict get $b Pa] [dict get $b Ps] [dict get $b ratio] \
	[dict get $b edgeEnergy] [dict get $b hiddenEnergy] [dict get $b pinCap] \
	[format %.3f [dict get $b volts abs]]
} -result {{rel 0.05 abs 2.0} {abs 0.021 rel 0.01} {abs 0.00003 rel 0.05} {abs 0.00026 rel 0.05} {abs 0.002 rel 0.01} {abs 0.002 rel 0.01} {abs 0.0 rel 0.015} 0.070}

test steps-1.16 {figures: a run's result without a reading the class needs is an error, not a pass} -body {
    ::clash::stepstudy::figures [::clash::stepstudy::Item "x pincap" pincap {} {}] {q_rise -1e-16} 0.7
} -returnCodes error -errorCode {CLASH STEPS MEAS q_fall} -result * -match glob

test steps-1.17 {figures: a garbled reading is an error, not a pass} -body {
    ::clash::stepstudy::figures [::clash::stepstudy::Item "x pulse" pulse {} {}] {out_before 0.7 out_after 0.0.1} 0.7
} -returnCodes error -errorCode {CLASH STEPS MEAS out_after} -result * -match glob

test steps-1.18 {figures: a pin-capacitance run's figures, named by the deck's label} -body {
    set f [::clash::stepstudy::figures [::clash::stepstudy::Item "x pincap" pincap {} {}] {q_rise -7e-17 q_fall 7e-17} 0.7]
    list [dict keys $f] [lmap k [dict keys $f] {list [lindex [dict get $f $k] 0] [format %.4f [lindex [dict get $f $k] 1]]}]
} -result {{{x pincap: rise} {x pincap: fall}} {{pinCap 0.1000} {pinCap 0.1000}}}

# ::clashtest::steps::template --
#	Write a template file name (in a scratch folder) with text.
proc ::clashtest::steps::template {name text} {
    set d [::clashtest::tmpdir steps-templates]
    set p [file join $d $name]
    set f [open $p w]
    puts -nonewline $f $text
    close $f
    return $p
}

test steps-2.1 {the table: the six templates each have settings, gear among their options; another template has none, nor a file of a class's name with an extension or a folder (a tool script)} -body {
    set out {}
    foreach n {edge constraint pulse hidden prove pincap} {
	set a [::clash::deck::accuracy $n]
	lappend out [expr {[dict get $a tmax] > 0 && "method=gear" in [dict get $a options]}]
    }
    lappend out [::clash::deck::accuracy point] [::clash::deck::accuracy pb_power] \
	[::clash::deck::accuracy edge.tcl] [::clash::deck::accuracy [file join templates sta edge]]
} -result {1 1 1 1 1 1 {} {} {} {}}

test steps-2.2 {fill: a template named edge gets the table's .option line and step} -body {
    set p [::clashtest::steps::template edge.sp "* t\n@ACCURACY@\n.tran @T_STEP@ @T_STOP@\n"]
    set a [::clash::deck::accuracy edge]
    expr {[::clash::deck::fill $p {T_STOP 1e-9}] eq "* t\n.option [join [dict get $a options]]\n.tran [format %.6g [expr {[dict get $a tmax] * 1e-12}]] 1e-9\n"}
} -result 1

test steps-2.3 {fill: hidden's step is @STEP@} -body {
    set p [::clashtest::steps::template hidden.sp "@ACCURACY@\ntran @STEP@ @STOP@\n"]
    set a [::clash::deck::accuracy hidden]
    expr {[::clash::deck::fill $p {STOP 1e-9}] eq ".option [join [dict get $a options]]\ntran [format %.6g [expr {[dict get $a tmax] * 1e-12}]] 1e-9\n"}
} -result 1

test steps-2.4 {fill: a caller that gives a class template's step is an error} -body {
    set p [::clashtest::steps::template constraint.sp "@ACCURACY@\n.tran @T_STEP@ @T_STOP@\n"]
    ::clash::deck::fill $p {T_STOP 1e-9 T_STEP 1e-12}
} -returnCodes error -errorCode {CLASH DECK ACCURACY *} -match glob -result {*takes @T_STEP@ from the accuracy table*}

test steps-2.5 {fill: a caller that gives a class template's .option line is an error} -body {
    set p [::clashtest::steps::template pulse.sp "@ACCURACY@\n.tran @T_STEP@ @T_STOP@\n"]
    ::clash::deck::fill $p {T_STOP 1e-9 ACCURACY {.option method=trap}}
} -returnCodes error -errorCode {CLASH DECK ACCURACY *} -match glob -result {*takes @ACCURACY@ from the accuracy table*}

test steps-2.6 {fill: a class template without @ACCURACY@ is an error (the table's key is unused)} -body {
    set p [::clashtest::steps::template pincap.sp ".option method=gear\n.tran @T_STEP@ @T_STOP@\n"]
    ::clash::deck::fill $p {T_STOP 1e-9}
} -returnCodes error -errorCode {CLASH DECK UNUSED * ACCURACY} -result * -match glob

test steps-2.7 {fill: a class template without its step is an error} -body {
    set p [::clashtest::steps::template prove.sp "@ACCURACY@\n.tran 1p @T_STOP@\n"]
    ::clash::deck::fill $p {T_STOP 1e-9}
} -returnCodes error -errorCode {CLASH DECK UNUSED * T_STEP} -result * -match glob

test steps-2.8 {fill: a template of another name keeps its own step and options, and gets none} -body {
    set p [::clashtest::steps::template other.sp ".option method=gear\n.tran @T_STEP@ @T_STOP@\n"]
    ::clash::deck::fill $p {T_STOP 1e-9 T_STEP 1e-12}
} -result ".option method=gear\n.tran 1e-12 1e-9\n"

test steps-2.9 {fill: a template of another name whose caller gives no step is left unfilled (an error)} -body {
    set p [::clashtest::steps::template other.sp ".option method=gear\n.tran @T_STEP@ @T_STOP@\n"]
    ::clash::deck::fill $p {T_STOP 1e-9}
} -returnCodes error -errorCode {CLASH DECK UNFILLED * @T_STEP@} -result * -match glob

test steps-2.10 {the six templates: one @ACCURACY@ line, the step in the transient line, gear stated only by the table, the comment on gear kept} -body {
    set out {}
    foreach {n key} {edge T_STEP constraint T_STEP pulse T_STEP hidden STEP prove T_STEP pincap T_STEP} {
	set f [open [::clash::deck::template $n] r]
	set t [read $f]
	close $f
	lappend out [list $n [llength [regexp -all -inline -line {^@ACCURACY@$} $t]] \
	    [regexp -line "^\\.?tran @$key@ @T?_?STOP@\$" $t] \
	    [regexp -line {^\.option.*(method|reltol|chgtol|trtol)} $t] \
	    [string match "*Gear integration: the trapezoidal default rings*" $t]]
    }
    set out
} -result {{edge 1 1 0 1} {constraint 1 1 0 1} {pulse 1 1 0 1} {hidden 1 1 0 1} {prove 1 1 0 1} {pincap 1 1 0 1}}

test steps-2.11 {retune: the study's settings replace the .option line and the step, nothing else} -body {
    set p [::clashtest::steps::template edge.sp "* t\n@ACCURACY@\n.meas tran x FIND v(a) AT=1n\ntran @T_STEP@ @T_STOP@\n"]
    set d [::clash::deck::fill $p {T_STOP 1e-9}]
    ::clash::stepstudy::retune $d edge {tmax 4 options {method=gear}}
} -result "* t\n.option method=gear\n.meas tran x FIND v(a) AT=1n\ntran 4e-12 1e-9\n"

test steps-2.12 {retune: a deck without the table's .option line is an error} -body {
    ::clash::stepstudy::retune "* t\n.option method=trap\ntran 5e-12 1e-9\n" edge {tmax 4 options {method=gear}}
} -returnCodes error -errorCode {CLASH STEPS RETUNE edge ACCURACY} -result * -match glob

test steps-2.13 {retune: a deck whose transient line has another step is an error} -body {
    set a [::clash::deck::accuracy edge]
    ::clash::stepstudy::retune ".option [join [dict get $a options]]\ntran 7e-12 1e-9\n" edge {tmax 4 options {method=gear}}
} -returnCodes error -errorCode {CLASH STEPS RETUNE edge STEP} -result * -match glob

# Section 3: the sample.  Cells as characterise makes them; the runs share
# the test's ngspice cache (::clashtest::simSetup).
::clashtest::simSetup steps

namespace eval ::clashtest::steps {
    variable cells {}
}

# ::clashtest::steps::cell --
#	The study's Cell dict of a kit cell (made once).
proc ::clashtest::steps::cell {name} {
    variable cells
    if {![dict exists $cells $name]} {
	dict set cells $name [::clash::stepstudy::Cell $name {5 20 320} {0.72 2.88 46.08}]
    }
    return [dict get $cells $name]
}

# ::clashtest::steps::pick --
#	The items of a list whose labels are in labels, in that order; a
#	label that matches none is an error.
proc ::clashtest::steps::pick {items labels} {
    set out {}
    foreach l $labels {
	set i [lsearch -exact [lmap it $items {dict get $it label}] $l]
	if {$i < 0} {error "no item \"$l\" in the sample"}
	lappend out [lindex $items $i]
    }
    return $out
}

# ::clashtest::steps::halved --
#	Run items at settings and at its step halved; the failing rows
#	(figure, value, move, bound, ratio) and the count of figures judged.
proc ::clashtest::steps::halved {items settings} {
    set vdd [dict get [::clash::deck::corner TT] vdd]
    set a [::clash::stepstudy::run $items $settings $vdd]
    set b [::clash::stepstudy::run $items [dict replace $settings tmax [expr {[dict get $settings tmax] / 2.0}]] $vdd]
    set j [::clash::stepstudy::Compare $a $b $vdd]
    set bad {}
    dict for {n r} [dict get $j rows] {
	if {![dict get $r ok]} {lappend bad [list $n [dict get $r value] [dict get $r move] [dict get $r bound] [dict get $r ratio] [dict get $r why]]}
    }
    puts "steps: [llength $items] deck(s), [dict size [dict get $j rows]] figures, worst ratio [dict get $j ratio] ([dict get $j worst])"
    return [list [dict get $j pass] [expr {[dict size [dict get $j rows]] > 0}] $bad]
}

# ::clashtest::steps::atTable --
#	The study's sample items of a class picked by label, run at the
#	table's settings against the step halved (halved).
proc ::clashtest::steps::atTable {class cellNames items} {
    return [halved $items [::clash::deck::accuracy $class]]
}

# ::clashtest::steps::arc --
#	The timing arc of a cell (the study's Cell dict) of kind (edge,
#	constraint, pulse) named name (measure::ArcName; empty: any) and of
#	timing type ttype (empty: any); none is an error.
proc ::clashtest::steps::arc {c kind name {ttype {}}} {
    foreach a [::clash::stepstudy::TimingArcs $c $kind] {
	if {($name eq "" || [::clash::measure::ArcName $a] eq $name)
	    && ($ttype eq "" || [dict get $a timing_type] eq $ttype)} {
	    return $a
	}
    }
    error "no $kind arc $name $ttype"
}

# ::clashtest::steps::edgeItem --
#	An edge deck of the study's sample: cell, arc name, output edge (1
#	rise), slew ps, load fF.
proc ::clashtest::steps::edgeItem {cell name dir slew load} {
    set c [cell $cell]
    set spec [dict get $c spec]
    set a [arc $c edge $name]
    return [::clash::stepstudy::Item "$cell $name $dir $slew/$load" edge \
	[::clash::measure::edgeDeck $spec $a $dir $slew $load] [dict create outRise $dir load $load]]
}

# The decks of section 3 are of the study's sample (docs/step-study.md):
# among them the decks of the edge and constraint classes' worst figures
# at the table's settings (edge: DHLx1 D -> Q falling, 20 ps, 2.88 fF;
# constraint: DHLx1 setup_falling, data rising, 320/5 ps, 1.5 ps short of
# the boundary), and the fast and slow ends of the grid.  The constraint
# and pulse offsets are the study's, placed 1 ps past and 1.5 ps short of
# the boundary its searches found at the table's settings.
test steps-3.1 {edge decks at the table's settings, step halved: every figure moves by less than a tenth of its bound} -body {
    ::clashtest::steps::halved [list \
	[::clashtest::steps::edgeItem DFFHQNx1_ASAP7_75t_R CLK-QN 1 5 0.72] \
	[::clashtest::steps::edgeItem DFFHQNx1_ASAP7_75t_R CLK-QN 0 320 46.08] \
	[::clashtest::steps::edgeItem DHLx1_ASAP7_75t_R D-Q 0 20 2.88] \
	[::clashtest::steps::edgeItem DHLx1_ASAP7_75t_R CLK-Q 0 5 0.72]] [::clash::deck::accuracy edge]
} -result {1 1 {}}

test steps-3.2 {constraint trials at the table's settings, step halved: every figure moves by less than a tenth of its bound} -body {
    set ff [::clashtest::steps::cell DFFHQNx1_ASAP7_75t_R]
    set la [::clashtest::steps::cell DHLx1_ASAP7_75t_R]
    set su [::clashtest::steps::arc $ff constraint {} setup_rising]
    set sl [::clashtest::steps::arc $la constraint {} setup_falling]
    set hl [::clashtest::steps::arc $la constraint {} hold_falling]
    set items {}
    foreach {c a dir ds cs what t b} [list \
	    $ff $su 1 5 5 far 300 10.938 $ff $su 1 5 5 pass 11.938 10.938 $ff $su 1 5 5 fail 9.438 10.938 \
	    $la $sl 1 320 5 fail 39.711 41.211 \
	    $la $hl 0 5 5 pass -7.105 -8.105 $la $hl 0 5 5 fail -9.605 -8.105] {
	lappend items [::clash::stepstudy::ConstraintItem [dict get $c spec] $a $dir $ds $cs $what $t $b]
    }
    ::clashtest::steps::halved $items [::clash::deck::accuracy constraint]
} -result {1 1 {}}

test steps-3.3 {min_pulse_width trials at the table's settings, step halved: every figure moves by less than a tenth of its bound} -body {
    set ff [::clashtest::steps::cell DFFHQNx1_ASAP7_75t_R]
    set la [::clashtest::steps::cell DHLx1_ASAP7_75t_R]
    set items {}
    foreach {c level s what w b} {ff 1 5 pass 37.25 36.25 ff 1 5 fail 34.75 36.25 la 1 5 fail 16.195 17.695} {
	set c [set $c]
	lappend items [::clash::stepstudy::PulseItem [dict get $c spec] \
	    [::clashtest::steps::arc $c pulse CLK-CLK-D] $level $s $what $w $b]
    }
    ::clashtest::steps::halved $items [::clash::deck::accuracy pulse]
} -result {1 1 {}}

test steps-3.4 {a hidden-power deck (DFFHQNx1, 5 ps) at the table's settings, step halved: every figure moves by less than a tenth of its bound} -body {
    set items [::clash::stepstudy::HiddenItems [::clashtest::steps::cell DFFHQNx1_ASAP7_75t_R]]
    ::clashtest::steps::halved [::clashtest::steps::pick $items {{DFFHQNx1 hidden 5 ps}}] \
	[::clash::deck::accuracy hidden]
} -result {1 1 {}}

test steps-3.5 {the proof deck (DFFHQNx1) at the table's settings, step halved: every sample moves by less than a tenth of its bound, no reading changes} -body {
    ::clashtest::steps::halved [::clash::stepstudy::ProveItems [::clashtest::steps::cell DFFHQNx1_ASAP7_75t_R]] \
	[::clash::deck::accuracy prove]
} -result {1 1 {}}

test steps-3.6 {pin-capacitance decks (DFFHQNx1 CLK, D) at the table's settings, step halved: every figure moves by less than a tenth of its bound} -body {
    set items [::clash::stepstudy::PincapItems [::clashtest::steps::cell DFFHQNx1_ASAP7_75t_R]]
    ::clashtest::steps::halved [::clashtest::steps::pick $items \
	{{DFFHQNx1 pincap CLK others 0} {DFFHQNx1 pincap D others 0}}] [::clash::deck::accuracy pincap]
} -result {1 1 {}}

# Section 4: the settings the decks had before the table (gear, ngspice's
# default tolerances: the truncation-error control never acts) at a
# 4 ps step against 2 ps, given to the study, not to the product.  In the
# study's run these settings at 1 ps against 0.5 ps moved this deck's Ps
# by 29 times the limit.
test steps-4.1 {planted coarse case: an edge deck at 5 ps at the settings before the table, 4 ps against 2 ps, fails on its Ps} -body {
    lassign [::clashtest::steps::halved [list \
	[::clashtest::steps::edgeItem DHLx1_ASAP7_75t_R CLK-Q 1 5 46.08]] {tmax 4 options method=gear}] pass any bad
    set names [lmap r $bad {lindex [split [lindex $r 0] :] end}]
    list $pass $any [expr {" Ps" in $names}] [expr {" run" in $names}]
} -result {0 1 1 0}

cleanupTests
