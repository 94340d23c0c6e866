# stepstudy.tcl --
#
#	The convergence study of the deck classes' accuracy settings
#	(::clash::deck's accuracy table): for each deck class, a fixed sample
#	of decks built by the product (the decks a characterisation runs, at
#	the table's settings) is run again at candidate settings, each deck
#	with its .option line and its transient's step (its largest time
#	step, TMAX) replaced, at TMAX = T and T/2; every figure the product
#	reads from the deck must move by less than a tenth of its bound when
#	T is halved, and again when CHGTOL is tightened tenfold at the chosen
#	T.  The chosen T of a class is the largest candidate that holds both.
#	docs/step-study.md reports the run.
#
#	  tclsh tools/stepstudy.tcl ?-sim dir? ?-jobs n? ?-out dir?
#	      ?-classes {edge ..}? ?-tmax {10 5 ..}? ?-options {opt=v ..}?
#
#	-sim the ngspice cache and run folders (default build/stepstudy-sim),
#	-jobs the ngspice runs at once (2), -out the folder of the figure
#	tables, one TSV a class (default build/stepstudy), -classes the
#	classes studied (all six), -tmax the candidate T (ps, largest first),
#	-options a list of the .option settings tried (default: each of the
#	table's).  It prints per class and settings the judgement at each T
#	(pass or fail, the worst figure and its ratio of move to limit), the
#	CHGTOL check, the CPU seconds a deck (ngspice's "Total analysis
#	time" in the run's log), the same for the settings the decks had
#	before the table, and the choice; for the constraint and pulse
#	classes also the values the product's searches find at the choice
#	and at its step halved (their own resolution is 0.5 ps, more than a
#	tenth of their bound, so the trials' figures are what is judged).
#	Sourced (tests/steps.test) it defines the procs and runs nothing.
#
#	Figures and bounds.  A figure's bound is max(rel * |value|, abs) of
#	the value at T/2 (at the chosen T for the CHGTOL check); the limit is
#	a tenth of it.  The bounds are the project's own, read where the
#	project states them (Bounds): delay and transition times the
#	specification's bound over unseen points (::clash::check, 5% or
#	2 ps); Pa, Ps, Ps/Pa, internal and hidden energies and pin
#	capacitance the playback's tolerances (::clash::playback::tol);
#	voltages that a criterion reads against 10% / 90% of the supply
#	(the trials' out_before and out_after, the hold-still excursion, the
#	proof's samples) 10% of the supply (::clash::measure's still); a
#	verdict (the proof's reading of a sample: 1, 0 or between) must not
#	change.  A constraint or pulse trial's pass or fail is not a figure
#	judged (a trial within femtoseconds of the boundary may flip on any
#	change); the study reports every flip.

set ::stepstudyTop [file dirname [file dirname [file normalize [info script]]]]
if {[lsearch -exact $::auto_path [file join $::stepstudyTop lib]] < 0} {
    lappend ::auto_path [file join $::stepstudyTop lib]
}
package require clash

namespace eval ::clash::stepstudy {
    namespace export judge bounds retune figures classDecks run study
    # The sample: cells, and the edge decks' points {slew ps load fF}.
    variable cells {DFFHQNx1_ASAP7_75t_R DHLx1_ASAP7_75t_R}
    variable edgePoints {{5 0.72} {5 46.08} {20 2.88} {320 0.72} {320 46.08}}
    # Slews (ps) of the constraint, pulse and hidden samples; the load of
    # the constraint and pulse decks (the least of the grid, as
    # char::Spec takes).
    variable slews {5 320}
    variable load 0.72
    # Candidates of T (ps), largest first, and the settings that decks had
    # before the accuracy table (for the cost's ratio): gear with
    # ngspice's default tolerances at 1 ps, the hidden decks with reltol
    # 1e-4 at 0.5 ps.
    variable tmax {10 5 2.5 1.25 0.625}
    variable before {
	edge {tmax 1 options method=gear}
	constraint {tmax 1 options method=gear}
	pulse {tmax 1 options method=gear}
	hidden {tmax 0.5 options {method=gear reltol=1e-4}}
	prove {tmax 1 options method=gear}
	pincap {tmax 1 options method=gear}
    }
    variable classes {edge constraint pulse hidden prove pincap}
    # Runs whose log (their CPU seconds) was not found, in this process.
    variable noLog 0
}

# ::clash::stepstudy::Error --
#	Raise a CLASH STEPS error.
proc ::clash::stepstudy::Error {code msg} {
    ::clash::error [list STEPS {*}$code] $msg
}

# ::clash::stepstudy::bounds --
#	The bound of each kind of figure, {rel r abs a} (bound max(r*|v|, a))
#	or {same 1} (the value must not change), read where the project
#	states it; vdd volts.
# Returns a dict kind -> bound.
proc ::clash::stepstudy::bounds {vdd} {
    set pb ::clash::playback::tol
    set still [dict get [::clash::measure::config] still]
    return [dict create \
	time [dict create rel $::clash::check::unseenRel abs $::clash::check::unseenAbs] \
	Pa [{*}$pb Pa] Ps [{*}$pb Ps] ratio [{*}$pb ratio] \
	edgeEnergy [{*}$pb edgePower] hiddenEnergy [{*}$pb hiddenPower] \
	pinCap [{*}$pb pinCap] \
	volts [dict create rel 0.0 abs [expr {$still * $vdd}]] \
	verdict [dict create same 1]]
}

# ::clash::stepstudy::judge --
#	The study's verdict on one comparison: coarse and fine are dicts
#	figure -> value (the run at T, and at T/2 or with CHGTOL tightened),
#	bounds a dict figure -> bound ({rel r abs a}: the figure must move
#	by less than a tenth of max(r * |fine|, a); {same 1}: it must not
#	change).  Every figure of either dict must have a bound and every
#	bounded figure a number in both; a missing or garbled figure fails.
# Returns a dict {pass 0|1 worst figure ratio r rows {figure {value v
#	move m bound b ratio r ok 0|1 why text}}}, ratio = |move| / (bound/10)
#	(for {same 1}: 0 unchanged, inf changed).
proc ::clash::stepstudy::judge {coarse fine bounds} {
    set rows {}
    set names [dict keys $bounds]
    foreach d [list $coarse $fine] {
	foreach n [dict keys $d] {
	    if {$n ni $names} {lappend names $n}
	}
    }
    foreach n $names {
	dict set rows $n [Row $n $coarse $fine $bounds]
    }
    set pass [expr {[dict size $rows] > 0}]
    set worst {}
    set wr -1.0
    dict for {n r} $rows {
	if {![dict get $r ok]} {set pass 0}
	set x [dict get $r ratio]
	if {$x eq "" || $x > $wr} {
	    set wr [expr {$x eq "" ? "inf" : $x}]
	    set worst $n
	    if {$x eq ""} break
	}
    }
    return [dict create pass $pass worst $worst ratio $wr rows $rows]
}

# ::clash::stepstudy::Row --
#	One figure's row of judge (see there).
proc ::clash::stepstudy::Row {n coarse fine bounds} {
    set row [dict create value {} move {} bound {} ratio {} ok 0 why {}]
    if {![dict exists $bounds $n]} {
	return [dict replace $row why "no bound"]
    }
    foreach {which d} [list coarse $coarse fine $fine] {
	if {![dict exists $d $n]} {
	    return [dict replace $row why "missing at the $which setting"]
	}
	if {![string is double -strict [dict get $d $n]]} {
	    return [dict replace $row why "not a number at the $which setting: \"[dict get $d $n]\""]
	}
    }
    set c [dict get $coarse $n]
    set f [dict get $fine $n]
    set b [dict get $bounds $n]
    dict set row value $f
    dict set row move [expr {$c - $f}]
    if {[dict exists $b same]} {
	set same [expr {$c == $f}]
	return [dict replace $row bound same ratio [expr {$same ? 0.0 : "inf"}] ok $same \
	    why [expr {$same ? "" : "changed"}]]
    }
    if {![dict exists $b rel] || ![dict exists $b abs]} {
	return [dict replace $row why "bound \"$b\" has no rel and abs"]
    }
    set bound [expr {max([dict get $b rel] * abs($f), [dict get $b abs])}]
    dict set row bound $bound
    if {!($bound > 0)} {
	return [dict replace $row why "bound $bound is not positive"]
    }
    set ratio [expr {abs($c - $f) / ($bound / 10.0)}]
    return [dict replace $row ratio $ratio ok [expr {$ratio < 1.0}] \
	why [expr {$ratio < 1.0 ? "" : "moves by a tenth of its bound or more"}]]
}

# ::clash::stepstudy::retune --
#	A product deck of template name (edge, constraint, ...) with its
#	accuracy settings (its .option line and its transient's step, as
#	the accuracy table gave them) replaced by settings {tmax ps options
#	{..}}.  Each must occur exactly once in the deck.
# Returns the deck text.
proc ::clash::stepstudy::retune {deck name settings} {
    set old [::clash::deck::accuracyMap $name [::clash::deck::accuracy $name]]
    set new [::clash::deck::accuracyMap $name $settings]
    set line [dict get $old ACCURACY]
    if {[llength [regexp -all -inline -indices -line "^[Quote $line]\$" $deck]] != 1} {
	Error [list RETUNE $name ACCURACY] "deck of $name: the line \"$line\" is not there exactly once"
    }
    set deck [regsub -line "^[Quote $line]\$" $deck [Literal [dict get $new ACCURACY]]]
    set key [lindex [dict keys [dict remove $old ACCURACY]] 0]
    set re "^(\\.?tran) [Quote [dict get $old $key]] (\\S+)\$"
    if {[llength [regexp -all -inline -line $re $deck]] != 3} {
	Error [list RETUNE $name STEP] "deck of $name: no single transient line with the step [dict get $old $key]"
    }
    return [regsub -line $re $deck "\\1 [Literal [dict get $new $key]] \\2"]
}

# ::clash::stepstudy::Literal --
#	A text as regsub's replacement that stands for itself.
proc ::clash::stepstudy::Literal {text} {
    return [string map {\\ \\\\ & \\&} $text]
}

# ::clash::stepstudy::Quote --
#	A text as a regular expression that matches it literally.
proc ::clash::stepstudy::Quote {text} {
    return [regsub -all {[][\\.*+?(){}^$|]} $text {\\&}]
}

# ::clash::stepstudy::Cell --
#	A cell's spec and discovery, as characterise makes them (char::load,
#	char::Discover, char::Spec) over the sample's grid: slews, loads.
# Returns a dict {loaded disc spec}.
proc ::clash::stepstudy::Cell {name slews loads} {
    set loaded [::clash::char::load $name R extracted]
    set disc [::clash::char::Discover $loaded TT]
    set spec [::clash::char::Spec $loaded $disc [::clash::deck::corner TT] \
	[dict create slews $slews loads $loads]]
    return [dict create loaded $loaded disc $disc spec $spec]
}

# ::clash::stepstudy::Short --
#	A cell's name without the kit's suffix.
proc ::clash::stepstudy::Short {name} {
    return [lindex [split $name _] 0]
}

# ::clash::stepstudy::TimingArcs --
#	The timing arcs of a cell that measure kind (edge, constraint,
#	pulse).
proc ::clash::stepstudy::TimingArcs {c kind} {
    set out {}
    foreach a [dict get $c disc arcs] {
	if {[dict get $a group] eq "timing" && [dict get $a measure] eq $kind} {lappend out $a}
    }
    return $out
}

# ::clash::stepstudy::Item --
#	One deck of a sample: its label, class (template name), deck text (at
#	the table's settings) and what its figures need (info dict).
proc ::clash::stepstudy::Item {label class deck info} {
    return [dict create label $label class $class deck $deck info $info]
}

# ::clash::stepstudy::EdgeItems --
#	The edge sample of a cell: every edge arc, both output edges, at the
#	sample's points.
proc ::clash::stepstudy::EdgeItems {c} {
    variable edgePoints
    set spec [dict get $c spec]
    set out {}
    foreach arc [TimingArcs $c edge] {
	foreach dir {1 0} {
	    foreach pt $edgePoints {
		lassign $pt sl ld
		set label "[Short [dict get $spec cellName]] [::clash::measure::ArcName $arc] [expr {$dir ? "rise" : "fall"}] $sl/$ld"
		lappend out [Item $label edge [::clash::measure::edgeDeck $spec $arc $dir $sl $ld] \
		    [dict create outRise $dir load $ld]]
	    }
	}
    }
    return $out
}

# ::clash::stepstudy::Get --
#	A reading of a run's .meas dict; a missing one or one that is not a
#	number is an error (CLASH STEPS MEAS).
proc ::clash::stepstudy::Get {res key} {
    if {![dict exists $res $key] || ![string is double -strict [dict get $res $key]]} {
	Error [list MEAS $key] "the run has no number \"$key\""
    }
    return [dict get $res $key]
}

# ::clash::stepstudy::EdgeFigures --
#	The figures of an edge run: delay and transition (ps), the output's
#	readings (V), Pa, Ps and Ps/Pa with and without the leakage term and
#	the internal energies of the VDD and VSS groups (fJ).
# Returns a dict figure -> {kind value}.
proc ::clash::stepstudy::EdgeFigures {res vdd info} {
    set out {}
    foreach k {delay transition} {
	dict set out $k [list time [expr {[Get $res $k] * 1e12}]]
    }
    foreach k {out_before out_after} {
	dict set out $k [list volts [Get $res $k]]
    }
    set out [dict merge $out [PowerFigures [::clash::power::results $res $vdd {} -prefix pw]]]
    set e [::clash::power::internalEnergy $res $vdd [expr {[dict get $info outRise] ? "rise" : "fall"}] \
	[expr {[dict get $info load] * 1e-15}] -prefix pw]
    foreach g {VDD VSS} {
	dict set out energy_$g [list edgeEnergy [expr {[dict get $e $g] * 1e15}]]
    }
    return $out
}

# ::clash::stepstudy::PowerFigures --
#	Pa, Ps, Ps/Pa, with and without the leakage term, of a
#	power::results dict (fJ); a ratio where Pa <= 0 (none) is left out.
proc ::clash::stepstudy::PowerFigures {r} {
    set out {}
    foreach k {Pa Ps Pa_noleak Ps_noleak} {
	dict set out $k [list [string map {_noleak {}} $k] [expr {[dict get $r $k] * 1e15}]]
    }
    foreach k {ratio ratio_noleak} {
	if {[dict get $r $k] ne ""} {dict set out $k [list ratio [dict get $r $k]]}
    }
    return $out
}

# ::clash::stepstudy::ConstraintItems --
#	The constraint sample of a cell: every constraint arc, both data
#	edges, each pair of the sample's slews, at three offsets: the
#	window's far end (the pushout's reference trial), 1 ps past the
#	boundary that the product's search finds at the table's settings
#	(passes) and 1.5 ps before it (fails; the search's bracket is
#	0.5 ps, so both lie at least 1 ps from the boundary).
proc ::clash::stepstudy::ConstraintItems {c} {
    variable slews
    set spec [dict replace [dict get $c spec] dataSlews $slews clockSlews $slews]
    lassign [::clash::measure::Window $spec] - hi
    set out {}
    foreach arc [TimingArcs $c constraint] {
	set found [::clash::measure::constraint $spec $arc]
	foreach {dir name} {1 rise_constraint 0 fall_constraint} {
	    foreach ds $slews row [dict get $found $name values] {
		foreach cs $slews b $row {
		    foreach {what t} [list far $hi pass [expr {$b + 1.0}] fail [expr {$b - 1.5}]] {
			lappend out [ConstraintItem $spec $arc $dir $ds $cs $what $t $b]
		    }
		}
	    }
	}
    }
    return $out
}

# ::clash::stepstudy::ConstraintItem --
#	One constraint trial of the sample: spec (the cell's, its slews
#	set), arc, dir (data rising 1), data and clock slews, what (far,
#	pass, fail), offset t and the boundary b it was placed by (ps).
proc ::clash::stepstudy::ConstraintItem {spec arc dir ds cs what t b} {
    set label "[Short [dict get $spec cellName]] [dict get $arc pin] [dict get $arc timing_type] [expr {$dir ? "rise" : "fall"}] $ds/$cs $what ($t ps; boundary $b)"
    return [Item $label constraint [::clash::measure::constraintDeck $spec $arc $dir $ds $cs $t] \
	[dict create plan [::clash::measure::ConstraintPlan $spec $arc $dir]]]
}

# ::clash::stepstudy::ConstraintFigures --
#	The figures of a constraint trial that its criterion reads: the
#	output before the events and at the cut (V); the pushout's delay
#	(ps), or the hold-still trial's excursion (out_min where the output
#	must stay high, out_max where low).
proc ::clash::stepstudy::ConstraintFigures {res vdd info} {
    set plan [dict get $info plan]
    set out {}
    foreach k {out_before out_after} {
	dict set out $k [list volts [Get $res $k]]
    }
    if {[dict get $plan criterion] eq "pushout"} {
	dict set out delay [list time [expr {[Get $res delay] * 1e12}]]
    } else {
	set k [expr {[dict get $plan final] ? "out_min" : "out_max"}]
	dict set out $k [list volts [Get $res $k]]
    }
    return $out
}

# ::clash::stepstudy::PulseItems --
#	The min_pulse_width sample of a cell: every pulse arc and level, at
#	the sample's slews, widths 1 ps past the boundary the product's
#	search finds (at the table's settings) and 1.5 ps before it; where
#	the narrowest pulse (the slew) passes, that width alone.
proc ::clash::stepstudy::PulseItems {c} {
    variable slews
    set spec [dict replace [dict get $c spec] clockSlews $slews]
    set out {}
    foreach arc [TimingArcs $c pulse] {
	set found [::clash::measure::pulse $spec $arc]
	foreach level [dict get $arc levels] {
	    set name [expr {$level ? "rise_constraint" : "fall_constraint"}]
	    foreach s $slews b [lindex [dict get $found $name values] 0] {
		set widths [expr {$b <= $s ? [list floor $s] : [list pass [expr {$b + 1.0}] fail [expr {$b - 1.5}]]}]
		foreach {what w} $widths {
		    lappend out [PulseItem $spec $arc $level $s $what $w $b]
		}
	    }
	}
    }
    return $out
}

# ::clash::stepstudy::PulseItem --
#	One min_pulse_width trial of the sample: spec, arc, level (1 high
#	pulse), the clock's slew s, what (floor, pass, fail), width w and
#	the boundary b it was placed by (ps).
proc ::clash::stepstudy::PulseItem {spec arc level s what w b} {
    set label "[Short [dict get $spec cellName]] mpw [::clash::measure::ArcName $arc] [expr {$level ? "high" : "low"}] $s $what ($w ps; boundary $b)"
    return [Item $label pulse [::clash::measure::pulseDeck $spec $arc $level $s $w] {}]
}

# ::clash::stepstudy::VoltFigures --
#	The named readings of a run as voltage figures.
proc ::clash::stepstudy::VoltFigures {res keys} {
    set out {}
    foreach k $keys {dict set out $k [list volts [Get $res $k]]}
    return $out
}

# ::clash::stepstudy::HiddenItems --
#	The hidden-power decks of a cell at the sample's slews.
proc ::clash::stepstudy::HiddenItems {c} {
    variable slews
    set spec [dict replace [dict get $c spec] slews $slews]
    set out {}
    foreach dk [::clash::power::hiddenDecks [::clash::char::HiddenSpec $spec]] {
	lassign $dk s deck events
	lappend out [Item "[Short [dict get $spec cellName]] hidden $s ps" hidden $deck \
	    [dict create events $events]]
    }
    return $out
}

# ::clash::stepstudy::HiddenFigures --
#	The figures of a hidden deck, per measured edge (h<i>, its pin, edge
#	and when): its internal energy (total and per group, fJ), Pa, Ps and
#	Ps/Pa.
proc ::clash::stepstudy::HiddenFigures {res vdd info} {
    set out {}
    foreach ev [dict get $info events] {
	set p [dict get $ev prefix]
	set tag "$p [dict get $ev pin] [dict get $ev edge] ([dict get $ev when])"
	set e [::clash::power::internalEnergy $res $vdd none 0 -prefix $p]
	foreach g {total VDD VSS} {
	    dict set out "$tag energy_$g" [list hiddenEnergy [expr {[dict get $e $g] * 1e15}]]
	}
	dict for {k v} [PowerFigures [::clash::power::results $res $vdd [dict get $ev window] -prefix $p]] {
	    dict set out "$tag $k" $v
	}
    }
    return $out
}

# ::clash::stepstudy::ProveItems --
#	The function proof's deck of a cell, as char::Discover runs it.
proc ::clash::stepstudy::ProveItems {c} {
    set cell [dict get $c loaded cell]
    set func [dict get $c disc func]
    set o [::clash::func::ProveOptions {}]
    set steps [::clash::func::ProofSteps $func]
    set outs [lmap p [dict keys [dict get $func outputs]] {string tolower $p}]
    set deck [::clash::func::ProofDeck $cell $func [dict get $c loaded flat] $steps $outs $o]
    return [list [Item "[Short [dict get $cell name]] proof" prove $deck {}]]
}

# ::clash::stepstudy::ProveFigures --
#	Every sample of the proof (V) and its reading against 90% / 10% of
#	the supply (1, 0 or mid) as a verdict.
proc ::clash::stepstudy::ProveFigures {res vdd info} {
    set out {}
    foreach k [dict keys $res] {
	set v [Get $res $k]
	dict set out $k [list volts $v]
	dict set out "$k verdict" [list verdict [expr {$v > 0.9 * $vdd ? 1 : ($v < 0.1 * $vdd ? 0 : 0.5)}]]
    }
    return $out
}

# ::clash::stepstudy::PincapItems --
#	The pin-capacitance decks of a cell, as char::PinCaps makes them.
proc ::clash::stepstudy::PincapItems {c} {
    set spec [dict get $c spec]
    return [lmap st [::clash::char::PinCapStates $spec] {
	lassign $st pin held
	Item "[Short [dict get $spec cellName]] pincap $pin others [lindex [dict values $held] 0]" pincap \
	    [::clash::char::PinCapDeck $spec $pin $held] {}
    }]
}

# ::clash::stepstudy::PincapFigures --
#	The rise and fall capacitance of a pin-capacitance run (fF).
proc ::clash::stepstudy::PincapFigures {res vdd info} {
    return [dict create \
	rise [list pinCap [expr {-[Get $res q_rise] / $vdd * 1e15}]] \
	fall [list pinCap [expr {[Get $res q_fall] / $vdd * 1e15}]]]
}

# ::clash::stepstudy::figures --
#	The figures of one item's run: res its .meas dict, vdd volts.
# Returns a dict figure -> {kind value}, figures named "<label>: <name>".
proc ::clash::stepstudy::figures {item res vdd} {
    set class [dict get $item class]
    set proc [dict get {edge EdgeFigures constraint ConstraintFigures pulse PulseFigures
	hidden HiddenFigures prove ProveFigures pincap PincapFigures} $class]
    set out {}
    dict for {k v} [$proc $res $vdd [dict get $item info]] {
	dict set out "[dict get $item label]: $k" $v
    }
    return $out
}

# ::clash::stepstudy::PulseFigures --
#	The readings of a pulse trial (V).
proc ::clash::stepstudy::PulseFigures {res vdd info} {
    return [VoltFigures $res {out_before out_after}]
}

# ::clash::stepstudy::classDecks --
#	The sample of a class over the cells (c: Cell dicts).
# Returns a list of Item dicts.
proc ::clash::stepstudy::classDecks {class cells} {
    set proc [dict get {edge EdgeItems constraint ConstraintItems pulse PulseItems
	hidden HiddenItems prove ProveItems pincap PincapItems} $class]
    set out {}
    foreach c $cells {lappend out {*}[$proc $c]}
    return $out
}

# ::clash::stepstudy::Cpu --
#	ngspice's CPU seconds of a deck's analysis ("Total analysis time" in
#	the log of the run that made its cache entry, in the sim folder's
#	run folders), or {} where no log of it is left.
proc ::clash::stepstudy::Cpu {deck} {
    set key [string range [::clash::sim::Key $deck] 0 15]
    set logs [glob -nocomplain [file join [dict get [::clash::sim::configure] dir] run * *-$key.log]]
    set best {}
    set at -1
    foreach l $logs {
	if {[file mtime $l] > $at} {
	    set at [file mtime $l]
	    set best $l
	}
    }
    if {$best eq ""} {return {}}
    set f [open $best r]
    set text [read $f]
    close $f
    if {![regexp -line {^Total analysis time \(seconds\) = ([0-9.eE+-]+)} $text - t]} {return {}}
    return $t
}

# ::clash::stepstudy::run --
#	Run a sample (Item dicts) at settings {tmax ps options {..}}: each
#	deck retuned, all in one runMany; where the batch has a failed run,
#	each deck alone.  A deck's figure "run" is ok, or failed (not a
#	number, so that judge fails it) with no other figure.
# Returns a dict {figures {figure {kind value}} verdicts {label 0|1}
#	cpu {seconds n missing} failed {label ..}} (cpu: the sum over the
#	decks whose log was found, their count and the count of the others).
proc ::clash::stepstudy::run {items settings vdd} {
    set decks [lmap it $items {retune [dict get $it deck] [dict get $it class] $settings}]
    set label steps-[dict get [lindex $items 0] class]-[dict get $settings tmax]
    try {
	set res [::clash::sim::runMany $decks -label $label]
    } trap {CLASH SIM} {} {
	set res [lmap d $decks {
	    try {
		::clash::sim::run $d -label $label
	    } trap {CLASH SIM} {msg} {
		string cat FAILED
	    }
	}]
    }
    set figs {}
    set cpu 0.0
    set n 0
    set miss 0
    set ok {}
    set okRes {}
    set failed {}
    foreach it $items r $res d $decks {
	if {$r eq "FAILED"} {
	    dict set figs "[dict get $it label]: run" {verdict failed}
	    lappend failed "[dict get $it label] at tmax [dict get $settings tmax] ps"
	    continue
	}
	dict set figs "[dict get $it label]: run" {verdict 1}
	set figs [dict merge $figs [figures $it $r $vdd]]
	lappend ok $it
	lappend okRes $r
	set t [Cpu $d]
	if {$t eq ""} {incr miss} else {set cpu [expr {$cpu + $t}]; incr n}
    }
    variable noLog
    incr noLog $miss
    return [dict create figures $figs verdicts [Verdicts $ok $okRes $vdd] \
	cpu [list $cpu $n $miss] failed $failed]
}

# ::clash::stepstudy::Verdicts --
#	Each constraint and pulse trial's pass (1) or fail (0) by the
#	product's criteria (a constraint trial against the far trial of its
#	point in the same run).
# Returns a dict label -> 0|1.
proc ::clash::stepstudy::Verdicts {items res vdd} {
    set out {}
    set ref {}
    foreach it $items r $res {
	if {[dict get $it class] eq "constraint" && [string match "* far (*" [dict get $it label]]} {
	    dict set ref [Point [dict get $it label]] [expr {[dict exists $r delay] ? [dict get $r delay] * 1e12 : ""}]
	}
    }
    foreach it $items r $res {
	set l [dict get $it label]
	switch -- [dict get $it class] {
	    constraint {
		set far [string match "* far (*" $l]
		if {!$far && ![dict exists $ref [Point $l]]} continue
		set rd [expr {$far ? "" : [dict get $ref [Point $l]]}]
		set t [::clash::measure::Trial [dict create corner [dict create vdd $vdd]] \
		    [dict get $it info plan] $r $rd $l]
		dict set out $l [dict get $t pass]
	    }
	    pulse {
		set old [expr {[dict get $r out_before] > 0.5 * $vdd}]
		set after [dict get $r out_after]
		dict set out $l [expr {$old ? $after < 0.1 * $vdd : $after > 0.9 * $vdd}]
	    }
	}
    }
    return $out
}

# ::clash::stepstudy::Point --
#	The point of a constraint item's label (the label before its offset).
proc ::clash::stepstudy::Point {label} {
    return [regsub { (far|pass|fail) \(.*$} $label {}]
}

# ::clash::stepstudy::Compare --
#	judge on two runs' figures, the bounds from the kinds (bounds);
#	a figure whose kind differs between the runs has no bound.
proc ::clash::stepstudy::Compare {coarse fine vdd} {
    set kb [bounds $vdd]
    set b {}
    set cv {}
    set fv {}
    dict for {n kv} [dict get $coarse figures] {dict set cv $n [lindex $kv 1]}
    dict for {n kv} [dict get $fine figures] {
	dict set fv $n [lindex $kv 1]
	set kind [lindex $kv 0]
	if {[dict exists $coarse figures $n] && [lindex [dict get $coarse figures $n] 0] ne $kind} continue
	dict set b $n [dict get $kb $kind]
    }
    return [judge $cv $fv $b]
}

# ::clash::stepstudy::Flips --
#	The trials whose verdict differs between two runs.
proc ::clash::stepstudy::Flips {a b} {
    set out {}
    dict for {l v} [dict get $a verdicts] {
	if {[dict exists $b verdicts $l] && $v != [dict get $b verdicts $l]} {lappend out "$l: [expr {$v ? "pass" : "fail"}] -> [expr {[dict get $b verdicts $l] ? "pass" : "fail"}]"}
    }
    return $out
}

# ::clash::stepstudy::Tighter --
#	Options with CHGTOL a tenth (ngspice's default, 1e-14, where none is
#	given).
proc ::clash::stepstudy::Tighter {options} {
    set out {}
    set found 0
    foreach o $options {
	if {[regexp {^chgtol=(.*)$} $o - v]} {
	    set o chgtol=[format %.3g [expr {$v / 10.0}]]
	    set found 1
	}
	lappend out $o
    }
    if {!$found} {lappend out chgtol=1e-15}
    return $out
}

# ::clash::stepstudy::Runs --
#	run, memoised per class and settings in the array named by memoVar.
proc ::clash::stepstudy::Runs {memoVar items settings vdd} {
    upvar 1 $memoVar memo
    set k [list [dict get $settings tmax] [dict get $settings options]]
    if {![info exists memo($k)]} {
	set memo($k) [run $items $settings $vdd]
    }
    return $memo($k)
}

# ::clash::stepstudy::PerDeck --
#	CPU seconds a deck of a run (its cpu triple), {} where no log was
#	found.
proc ::clash::stepstudy::PerDeck {r} {
    lassign [dict get $r cpu] s n miss
    return [expr {$n ? $s / $n : ""}]
}

# ::clash::stepstudy::study --
#	The study of one class: items its sample, optionSets the .option
#	settings tried, candidates the T tried (ps, largest first), vdd.
#	Each T is judged against T/2; the chosen T of a set is the largest
#	that passes with every smaller candidate (a larger T that passes
#	where a smaller one fails passed by chance) and that also passes
#	against CHGTOL tightened tenfold at T; the class's choice is the
#	cheapest set's.  The settings the decks had
#	before the table are judged and timed the same way.  tsv, when not
#	empty, names a file for every figure's row.
# Returns a dict {sets {{options o tries {{tmax T judge J cpu s flips
#	{..}} ..} chosen T checks {{tmax T judge J} ..}} ..} choice {tmax T options o cpu s}
#	before {settings S judge J cpu s}}.
proc ::clash::stepstudy::study {class items optionSets candidates vdd {tsv {}}} {
    variable before
    array set memo {}
    set rows {}
    set sets {}
    set choice {}
    foreach opts $optionSets {
	set tries {}
	set ts [concat $candidates [expr {[lindex $candidates end] / 2.0}]]
	for {set i 0} {$i < [llength $candidates]} {incr i} {
	    set t [lindex $ts $i]
	    set a [Runs memo $items [dict create tmax $t options $opts] $vdd]
	    set b [Runs memo $items [dict create tmax [lindex $ts $i+1] options $opts] $vdd]
	    set j [Compare $a $b $vdd]
	    lappend rows {*}[Rows $class "tmax $t vs [lindex $ts $i+1]" $opts $j]
	    lappend tries [dict create tmax $t judge [dict remove $j rows] cpu [PerDeck $a] \
		flips [Flips $a $b] failed [concat [dict get $a failed] [dict get $b failed]]]
	}
	# From the smallest T up, as long as each passes: the candidates
	# that pass with every smaller one; the largest of them whose CHGTOL
	# check passes is chosen.
	set ok {}
	foreach tr [lreverse $tries] {
	    if {![dict get $tr judge pass]} break
	    set ok [linsert $ok 0 [dict get $tr tmax]]
	}
	set chosen {}
	set checks {}
	foreach t $ok {
	    set a [Runs memo $items [dict create tmax $t options $opts] $vdd]
	    set c [Runs memo $items [dict create tmax $t options [Tighter $opts]] $vdd]
	    set jc [Compare $a $c $vdd]
	    lappend rows {*}[Rows $class "tmax $t vs chgtol/10" $opts $jc]
	    lappend checks [dict create tmax $t judge [dict remove $jc rows]]
	    if {[dict get $jc pass]} {
		set chosen $t
		set cpu [PerDeck $a]
		if {$choice eq "" || ($cpu ne "" && $cpu < [dict get $choice cpu])} {
		    set choice [dict create tmax $t options $opts cpu $cpu]
		}
		break
	    }
	}
	lappend sets [dict create options $opts tries $tries chosen $chosen checks $checks]
    }
    set bs [dict get $before $class]
    set a [Runs memo $items $bs $vdd]
    set b [Runs memo $items [dict replace $bs tmax [expr {[dict get $bs tmax] / 2.0}]] $vdd]
    set j [Compare $a $b $vdd]
    lappend rows {*}[Rows $class "before: tmax [dict get $bs tmax] vs [expr {[dict get $bs tmax] / 2.0}]" [dict get $bs options] $j]
    if {$tsv ne ""} {
	::clash::writeFile $tsv "class\tcomparison\toptions\tfigure\tvalue\tmove\tbound\tratio\tok\twhy\n[join $rows \n]\n"
    }
    return [dict create sets $sets choice $choice \
	before [dict create settings $bs judge [dict remove $j rows] cpu [PerDeck $a] flips [Flips $a $b] \
	    failed [concat [dict get $a failed] [dict get $b failed]]]]
}

# ::clash::stepstudy::Rows --
#	TSV rows of a judge result.
proc ::clash::stepstudy::Rows {class what opts j} {
    set out {}
    dict for {n r} [dict get $j rows] {
	set row [list $class $what [join $opts] $n]
	foreach k {value move bound ratio} {
	    set v [dict get $r $k]
	    lappend row [expr {[string is double -strict $v] ? [format %.6g $v] : $v}]
	}
	lappend row [dict get $r ok] [dict get $r why]
	lappend out [join $row \t]
    }
    return $out
}

# ::clash::stepstudy::Summary --
#	The lines of one class's study for the reader.
proc ::clash::stepstudy::Summary {class n s} {
    set F {apply {x {expr {[string is double -strict $x] ? [format %.3g $x] : "-"}}}}
    set lines [list "$class: $n decks"]
    foreach set [dict get $s sets] {
	lappend lines "  options [join [dict get $set options]]"
	foreach t [dict get $set tries] {
	    set j [dict get $t judge]
	    lappend lines "    tmax [dict get $t tmax] ps vs half: [expr {[dict get $j pass] ? "pass" : "FAIL"}], worst ratio [{*}$F [dict get $j ratio]] ([dict get $j worst]); cpu [{*}$F [dict get $t cpu]] s/deck"
	    foreach f [dict get $t flips] {lappend lines "      flip: $f"}
	    foreach f [dict get $t failed] {lappend lines "      failed run: $f"}
	}
	foreach c [dict get $set checks] {
	    set j [dict get $c judge]
	    lappend lines "    tmax [dict get $c tmax] ps vs chgtol/10: [expr {[dict get $j pass] ? "pass" : "FAIL"}], worst ratio [{*}$F [dict get $j ratio]] ([dict get $j worst])"
	}
	lappend lines [expr {[dict get $set chosen] ne "" ? "    chosen tmax [dict get $set chosen] ps" : "    no candidate passes"}]
    }
    set b [dict get $s before]
    set j [dict get $b judge]
    lappend lines "  before the table ([join [dict get $b settings options]], tmax [dict get $b settings tmax] ps) vs half: [expr {[dict get $j pass] ? "pass" : "FAIL"}], worst ratio [{*}$F [dict get $j ratio]] ([dict get $j worst]); cpu [{*}$F [dict get $b cpu]] s/deck"
    foreach f [dict get $b flips] {lappend lines "      flip: $f"}
    foreach f [dict get $b failed] {lappend lines "      failed run: $f"}
    set ch [dict get $s choice]
    if {$ch ne ""} {
	set r [expr {[dict get $ch cpu] ne "" && [dict get $b cpu] ne "" ? [{*}$F [expr {[dict get $b cpu] / [dict get $ch cpu]}]] : "-"}]
	lappend lines "  choice: tmax [dict get $ch tmax] ps, options [join [dict get $ch options]]; cpu [{*}$F [dict get $ch cpu]] s/deck, before/choice $r"
    }
    return [join $lines \n]
}

# ::clash::stepstudy::WithSettings --
#	Run script in the caller with the accuracy table's row of class
#	replaced by settings in this process (the product's searches build
#	their decks themselves), the table restored afterwards.
proc ::clash::stepstudy::WithSettings {class settings script} {
    set saved $::clash::deck::accuracy
    set ::clash::deck::accuracy [linsert $saved 0 [list $class] $settings]
    try {
	return [uplevel 1 $script]
    } finally {
	set ::clash::deck::accuracy $saved
    }
}

# ::clash::stepstudy::Searches --
#	The values the product's searches write (setup and hold, or
#	min_pulse_width; ps) over the sample's slews for every constraint or
#	pulse arc of the cells, at settings.
# Returns a dict {cell arc table point} -> value.
proc ::clash::stepstudy::Searches {class cells settings} {
    variable slews
    set out {}
    foreach c $cells {
	set spec [dict replace [dict get $c spec] dataSlews $slews clockSlews $slews]
	foreach arc [TimingArcs $c $class] {
	    set found [WithSettings $class $settings {
		::clash::measure::$class $spec $arc
	    }]
	    set tag [list [Short [dict get $spec cellName]] [::clash::measure::ArcName $arc] [dict get $arc timing_type]]
	    dict for {name tab} $found {
		set i 0
		foreach row [dict get $tab values] {
		    set j 0
		    foreach v $row {
			dict set out [list {*}$tag $name $i $j] $v
			incr j
		    }
		    incr i
		}
	    }
	}
    }
    return $out
}

# ::clash::stepstudy::SearchMoves --
#	The searched values at settings and at its step halved: the points,
#	the greatest |difference| (ps) and the points that differ.
# Returns a dict {points n most ps differ {{point a b} ..}}.
proc ::clash::stepstudy::SearchMoves {class cells settings} {
    set a [Searches $class $cells $settings]
    set b [Searches $class $cells [dict replace $settings tmax [expr {[dict get $settings tmax] / 2.0}]]]
    set most 0.0
    set differ {}
    dict for {k v} $a {
	set w [dict get $b $k]
	set most [expr {max($most, abs($v - $w))}]
	if {$v != $w} {lappend differ [list $k $v $w]}
    }
    return [dict create points [dict size $a] most $most differ $differ]
}

# ::clash::stepstudy::TableOptions --
#	The .option settings of the accuracy table's rows, each once.
proc ::clash::stepstudy::TableOptions {} {
    set out {}
    foreach {names settings} $::clash::deck::accuracy {
	if {[dict get $settings options] ni $out} {lappend out [dict get $settings options]}
    }
    return $out
}

# ::clash::stepstudy::main --
#	The command line (file header).
proc ::clash::stepstudy::main {argv} {
    variable cells
    variable classes
    variable tmax
    set o [::clash::options {STEPS OPTION} [dict create sim [file join $::stepstudyTop build stepstudy-sim] \
	jobs 2 out [file join $::stepstudyTop build stepstudy] classes $classes tmax $tmax \
	options [TableOptions]] $argv]
    ::clash::sim::configure -dir [dict get $o sim] -jobs [dict get $o jobs]
    file mkdir [dict get $o out]
    set vdd [dict get [::clash::deck::corner TT] vdd]
    set cs [lmap c $cells {Cell $c {5 20 320} {0.72 2.88 46.08}}]
    foreach class [dict get $o classes] {
	set items [classDecks $class $cs]
	set s [study $class $items [dict get $o options] [dict get $o tmax] $vdd \
	    [file join [dict get $o out] $class.tsv]]
	puts [Summary $class [llength $items] $s]
	if {$class in {constraint pulse} && [dict get $s choice] ne ""} {
	    set m [SearchMoves $class $cs [dict remove [dict get $s choice] cpu]]
	    puts "  the product's search at the choice and at its step halved: [dict get $m points] values, greatest difference [dict get $m most] ps (the search's resolution [dict get [::clash::measure::config] resolution] ps)"
	    foreach d [dict get $m differ] {puts "    differs: $d"}
	}
	flush stdout
    }
    variable noLog
    puts "cpu: the log of $noLog run(s) was not found (left out of the CPU figures)"
    return 0
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    try {
	exit [::clash::stepstudy::main $::argv]
    } trap {CLASH} {msg} {
	puts stderr "stepstudy: $msg"
	exit 1
    }
}
