# figures.tcl --
#
#	Check 4 of ::clash::playback: the Pa, Ps and Ps/Pa figures of CLASH's
#	power report (reports/<cell>.power.tsv), leakage term included and
#	removed, of the clock -> output edges and of the hidden edges, played
#	back in the sequence decks (sequence.tcl) with the playback's own
#	crowbar current (crowbar.tcl) and its own windows:
#	  window   each measured edge's: from 20 ps before its ramp starts
#	           to 20 ps before the next edge's ramp, so that the whole
#	           event lies inside it (W ps long);
#	  quiet    100 to 20 ps before its ramp: the mean supply current
#	           over it is the edge's Ileak, the mean crowbar current its
#	           Icb;
#	  removed  Pa_noleak = Vdd * (Q(VDD over the window) - Ileak * W) and
#	           Ps_noleak = Vdd * (Q(crowbar over the window) - Icb * W):
#	           the energy above the current before the edge, compared
#	           with the report's figures directly;
#	  included Pa = Pa_noleak + Vdd * Ileak * tau and Ps = Ps_noleak +
#	           Vdd * Icb * tau with the report's tau.  The reported tau
#	           is a definition of the figure (the transition window over
#	           which the paper's Pa and Ps are taken), not a measurement:
#	           the playback takes it as given and plays back what is
#	           measured, the charges and the quiet currents;
#	  ratio    Ps/Pa and Ps_noleak/Pa_noleak, "-" where that Pa is <= 0;
#	           a reported "-" must meet a played Pa <= 0 and a reported
#	           number a played number.
#	A clock -> output row is matched to the measured clock rises of its
#	point's deck whose output made the row's edge.  A hidden row
#	("hidden <pin> <when>") is matched to the measured edges of that pin
#	and edge in the hidden deck of its slew and load under which the
#	when expression holds over the levels before the edge (clock, data,
#	and the output 20 ps before the ramp); an edge that moved the output
#	never matches.  Every occurrence is played, and the reported figure
#	is judged against their range (judge).
#
#	The result's noise lists the items whose check cannot tell a factor
#	of 2: those where the reported value doubled or halved would still
#	pass.  The gate that reads it lists them as unmet, never as passed.

# ::clash::playback::FigureKeys --
#	The figures a row of the figures dict must hold (hidden rows also
#	arc hidden, pin and when).
proc ::clash::playback::FigureKeys {} {
    return {edge slew load tau Pa Ps ratio Pa_noleak Ps_noleak ratio_noleak}
}

# ::clash::playback::CheckFigure --
#	One row of the figures dict, checked: every key of FigureKeys, arc
#	clock_to_output (the default where it is absent) or hidden (then pin
#	and when), edge rise or fall, numbers where numbers belong (a ratio
#	may be "-").
# Returns the row with arc set.
proc ::clash::playback::CheckFigure {name f} {
    if {![dict exists $f arc]} {dict set f arc clock_to_output}
    set keys [FigureKeys]
    switch -- [dict get $f arc] {
	clock_to_output {}
	hidden {lappend keys pin when}
	default {
	    ::clash::error [list PLAYBACK INPUT $name arc] "figures $name: arc is clock_to_output or hidden"
	}
    }
    foreach k $keys {
	if {![dict exists $f $k]} {
	    ::clash::error [list PLAYBACK INPUT $name $k] "figures $name: no $k"
	}
    }
    if {[dict get $f edge] ni {rise fall}} {
	::clash::error [list PLAYBACK INPUT $name edge] "figures $name: edge is rise or fall"
    }
    foreach k {slew load tau Pa Ps ratio Pa_noleak Ps_noleak ratio_noleak} {
	set v [dict get $f $k]
	if {![::clash::isNumber $v] && !($k in {ratio ratio_noleak} && $v eq "-")} {
	    ::clash::error [list PLAYBACK VALUE $v] "figures $name: $k is not a number: \"$v\""
	}
    }
    return $f
}

# ::clash::playback::figures --
#	Check 4: reported Pa, Ps and Ps/Pa (each with and without the leakage
#	term) played back (file header): one sequence deck per clock ->
#	output point (powerDeck) and per hidden slew and load (hiddenDeck).
#	figs: dict name -> {arc clock_to_output|hidden edge rise|fall slew ps
#	load fF tau ps Pa fJ Ps fJ ratio Pa_noleak Ps_noleak ratio_noleak},
#	hidden rows with pin and when too (readFigures gives this shape; a row
#	without arc is a clock -> output one).  Options: the cell options.
# Returns the verdict dict (Summary: pass worst worstRatio items) plus
#	runs, noise (name -> {up 0|1 down 0|1}: items where the reported
#	value doubled (up) or halved (down) would pass) and played (name ->
#	the figures of each occurrence played: PlayFigures dicts).
proc ::clash::playback::figures {figs args} {
    variable cellOpts
    variable figurePins
    set o [Opts [dict merge $cellOpts $figurePins] $args]
    if {![dict size $figs]} {
	::clash::error {PLAYBACK INPUT figures} "no figures to play back"
    }
    set points {}
    dict for {name f} $figs {
	set f [CheckFigure $name $f]
	dict set figs $name $f
	dict set points [list [dict get $f arc] [dict get $f slew] [dict get $f load]] 1
    }
    set vdd [dict get [::clash::deck::corner [dict get $o corner]] vdd]
    set cell [Cell $o]
    set plan [crowbarPlan $o $cell]
    set decks {}
    set jobs {}
    foreach p [dict keys $points] {
	lassign $p arc slew load
	if {$arc eq "hidden"} {
	    lassign [hiddenDeck [dict replace $o load $load] $cell $slew] d e
	} else {
	    lassign [powerDeck $o $cell $slew $load] d e
	}
	lappend decks $d
	lappend jobs $p $e
    }
    set played {}
    foreach {p events} $jobs deck $decks res [::clash::sim::runMany $decks -label pb-figures] {
	set evs [Measured [dict merge $o {c0 0 d0 1}] $res $events $vdd]
	dict set played $p [CrowbarCharges $plan $deck $evs]
    }
    return [FiguresVerdict $figs $played $vdd [llength $decks]]
}

# ::clash::playback::CrowbarCharges --
#	The measured events of a sequence deck that has run, each sample
#	given the crowbar charge qcb (fC) integrated from the start of the
#	run (crowbar over the deck's raw file), so that Charge reads it as
#	it reads the meters.
proc ::clash::playback::CrowbarCharges {plan deck evs} {
    set raw [::clash::sim::readRaw [::clash::sim::rawFile $deck] \
	[concat time [dict get $plan vectors]]]
    set times [dict get $raw time]
    set cb [crowbar $plan $raw]
    set cum [Cumulative $times $cb]
    set out {}
    foreach ev $evs {
	dict for {name s} [dict get $ev q] {
	    set q [At $times $cb $cum [expr {[dict get $s t] * 1e-12}]]
	    dict set ev q $name qcb [expr {$q * 1e15}]
	}
	lappend out $ev
    }
    return $out
}

# ::clash::playback::PlayFigures --
#	The figures of one played event (its samples s, e, q0, q1 with
#	qvdd, qcb in fC and t in ps) with the reported tau (ps) and vdd
#	(volts), as the file header defines them.
# Returns a dict {Pa Ps ratio Pa_noleak Ps_noleak ratio_noleak} in fJ
#	(ratio "-" where its Pa <= 0) plus Ileak and Icb (nA) and window
#	(ps).
proc ::clash::playback::PlayFigures {ev tau vdd} {
    set t [lmap k {s e q0 q1} {dict get $ev q $k t}]
    lassign $t ts te q0 q1
    set w [expr {$te - $ts}]
    set span [expr {$q1 - $q0}]
    set iv [expr {[Charge $ev qvdd q0 q1] / $span}]
    set ic [expr {[Charge $ev qcb q0 q1] / $span}]
    set pan [expr {$vdd * ([Charge $ev qvdd s e] - $iv * $w)}]
    set psn [expr {$vdd * ([Charge $ev qcb s e] - $ic * $w)}]
    set pa [expr {$pan + $vdd * $iv * $tau}]
    set ps [expr {$psn + $vdd * $ic * $tau}]
    return [dict create Pa $pa Ps $ps ratio [expr {$pa > 0 ? $ps / $pa : "-"}] \
	Pa_noleak $pan Ps_noleak $psn ratio_noleak [expr {$pan > 0 ? $psn / $pan : "-"}] \
	Ileak [expr {$iv * 1e6}] Icb [expr {$ic * 1e6}] window $w]
}

# ::clash::playback::Occurs --
#	True where a played event is an occurrence of a figures row (file
#	header).
proc ::clash::playback::Occurs {f ev} {
    if {[dict get $f arc] eq "clock_to_output"} {
	set lvl [expr {[dict get $f edge] eq "rise" ? 1 : 0}]
	return [expr {[dict get $ev moved] && [dict get $ev outAfter] eq $lvl}]
    }
    if {[dict get $ev moved] || [dict get $ev pin] ne [dict get $f pin]
	|| [dict get $ev edge] ne [dict get $f edge]} {
	return 0
    }
    return [whenTrue [dict get $f when] [dict get $ev state]]
}

# ::clash::playback::FigureItem --
#	The verdict item of one figure: written w, measured m (a list, one a
#	occurrence, or none).  A ratio written or played as "-" passes only
#	where both are "-" in every occurrence; numbers go to judge.
proc ::clash::playback::FigureItem {w m class} {
    if {$m eq "none"} {
	return [dict create written $w measured none ok 0 class $class]
    }
    if {$w eq "-" || "-" in $m} {
	set ok [expr {$w eq "-" && [lsort -unique $m] eq "-"}]
	return [dict create written $w measured $m ok $ok class $class]
    }
    return [judge $w $m $class]
}

# ::clash::playback::FiguresVerdict --
#	The verdict of the figures check from the runs: played is {arc slew
#	load} -> the deck's measured events with their crowbar charges.
proc ::clash::playback::FiguresVerdict {figs played vdd runs} {
    set items {}
    set info {}
    dict for {name f} $figs {
	set evs [dict get $played [list [dict get $f arc] [dict get $f slew] [dict get $f load]]]
	set got {}
	foreach ev $evs {
	    if {[Occurs $f $ev]} {
		lappend got [PlayFigures $ev [dict get $f tau] $vdd]
	    }
	}
	dict set info $name $got
	foreach {k class} {Pa Pa Ps Ps ratio ratio Pa_noleak Pa Ps_noleak Ps ratio_noleak ratio} {
	    set m [expr {[llength $got] ? [lmap g $got {dict get $g $k}] : "none"}]
	    dict set items "$name $k" [FigureItem [dict get $f $k] $m $class]
	}
    }
    set out [Summary $items]
    return [dict merge $out [dict create runs $runs noise [Noise $items] played $info]]
}

# ::clash::playback::Noise --
#	The items whose written value doubled or halved would still pass
#	(numbers only): name -> {up 0|1 down 0|1}.
proc ::clash::playback::Noise {items} {
    set noise {}
    dict for {item it} $items {
	set w [dict get $it written]
	set m [dict get $it measured]
	if {![::clash::isNumber $w] || $m eq "none" || "-" in $m} continue
	set up [dict get [judge [expr {2.0 * $w}] $m [dict get $it class]] ok]
	set down [dict get [judge [expr {$w / 2.0}] $m [dict get $it class]] ok]
	if {$up || $down} {dict set noise $item [dict create up $up down $down]}
    }
    return $noise
}

# ::clash::playback::clashFigures --
#	The figures dict of CLASH's own power procs (product code, for the
#	tests of this check): clock -> output rows at points {{slew load} ..}
#	from measure::edgeRun with power::edgeLines on power::plan, and,
#	with option -hidden {slews}, hidden rows from power::hiddenTables
#	(load 0, as the report's).  Other options: the cell options.
# Returns the figures dict, names as readFigures gives them.
proc ::clash::playback::clashFigures {points args} {
    variable cellOpts
    variable figurePins
    set o [Opts [dict merge $cellOpts $figurePins {hidden {}}] $args]
    set flat [Flat [dict get $o netlist] [dict get $o cell]]
    set plan [::clash::power::plan $flat]
    set corner [::clash::deck::corner [dict get $o corner]]
    set vdd [dict get $corner vdd]
    set func [::clash::func::discover [::clash::netlist::collapse $flat]]
    set arc [::clash::char::EdgeArc [::clash::arcs::discover $func] [dict get $o out] [dict get $o clock]]
    set out {}
    foreach p $points {
	lassign $p sl ld
	set spec [dict create cell [::clash::netlist::writeNgspice $flat] \
	    cellName [dict get $o cell] ports [dict get $flat ports] \
	    func $func arc $arc corner $corner slews [list $sl] loads [list $ld] \
	    powerCmd [list ::clash::power::edgeLines $plan]]
	foreach pt [::clash::measure::edgeRun $spec] {
	    set r [::clash::power::results [dict get $pt meas] $vdd {}]
	    set e [expr {[dict get $pt outputRise] ? "rise" : "fall"}]
	    set f [dict create arc clock_to_output edge $e slew $sl load $ld \
		tau [expr {[dict get $r tau] * 1e12}]]
	    foreach k {Pa Ps Pa_noleak Ps_noleak} {dict set f $k [expr {[dict get $r $k] * 1e15}]}
	    foreach k {ratio ratio_noleak} {dict set f $k [Dash [dict get $r $k]]}
	    dict set out "$e $sl/$ld" $f
	}
    }
    if {[llength [dict get $o hidden]]} {
	set out [dict merge $out [ClashHidden $o $flat $plan $corner]]
    }
    return $out
}

# ::clash::playback::Dash --
#	A ratio as the report writes it: "-" for none.
proc ::clash::playback::Dash {x} {
    return [expr {$x eq "" ? "-" : $x}]
}

# ::clash::playback::ClashHidden --
#	The hidden rows of clashFigures: power::hiddenTables at o's hidden
#	slews, load 0.
proc ::clash::playback::ClashHidden {o flat plan corner} {
    set spec [dict create cell $flat cellName [dict get $o cell] \
	ports [dict get $flat ports] corner [dict get $corner name] \
	slews [dict get $o hidden] plan $plan]
    set out {}
    foreach pt [::clash::power::hiddenPoints [::clash::power::hiddenTables $spec] [dict get $o hidden]] {
	set f [dict create arc hidden load 0]
	foreach k {pin when edge slew tau Pa Ps Pa_noleak Ps_noleak} {dict set f $k [dict get $pt $k]}
	foreach k {ratio ratio_noleak} {dict set f $k [Dash [dict get $pt $k]]}
	dict set out "hidden [dict get $pt pin] [dict get $pt when] [dict get $pt edge] [dict get $pt slew]/0" $f
    }
    return $out
}

# ::clash::playback::readFigures --
#	The figures of CLASH's power report (reports/<cell>.power.tsv,
#	written by characterise) as the figures dict of the figures check.
#	arcs: which rows to return, clock_to_output (the default) and/or
#	hidden.  Every row is read: a missing file, a changed header, a row
#	that does not parse (cell count, arc, edge, a number, a ratio that
#	is neither a number nor "-", a name given twice) is an error, as is
#	a report with no row of the arcs asked for.
# Returns dict name -> {arc edge slew load tau Pa Ps ratio Pa_noleak
#	Ps_noleak ratio_noleak Ps2} (ps, fF, fJ; hidden rows also pin and
#	when), names "<edge> <slew>/<load>" for clock -> output rows and
#	"hidden <pin> <when> <edge> <slew>/<load>" for hidden rows.
proc ::clash::playback::readFigures {file {arcs clock_to_output}} {
    foreach a $arcs {
	if {$a ni {clock_to_output hidden}} {
	    ::clash::error [list PLAYBACK INPUT arcs $a] "arcs are clock_to_output and hidden, not \"$a\""
	}
    }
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
	lassign [FigureRow $file $n $line [llength $head]] name fig
	if {[dict exists $out $name]} {
	    ::clash::error [list PLAYBACK INPUT $file $n] "$file:$n: row \"$name\" given twice"
	}
	if {[dict get $fig arc] in $arcs} {dict set out $name $fig}
    }
    if {![dict size $out]} {
	::clash::error [list PLAYBACK INPUT $file] "$file: no [join $arcs { or }] rows"
    }
    return $out
}

# ::clash::playback::FigureRow --
#	One row of the power report (line n of file, ncells tab-separated
#	cells).
# Returns {name figure} (see readFigures); a row that does not parse is
#	CLASH PLAYBACK INPUT file n.
proc ::clash::playback::FigureRow {file n line ncells} {
    set c [split $line \t]
    if {[llength $c] != $ncells} {
	::clash::error [list PLAYBACK INPUT $file $n] "$file:$n: [llength $c] cells, $ncells wanted"
    }
    set arc [lindex $c 0]
    if {$arc eq "clock_to_output"} {
	set fig [dict create arc clock_to_output]
    } elseif {[regexp {^hidden (\S+) (\S.*)$} $arc - pin when]} {
	set fig [dict create arc hidden pin $pin when $when]
    } else {
	::clash::error [list PLAYBACK INPUT $file $n] "$file:$n: arc \"$arc\" is neither clock_to_output nor hidden <pin> <when>"
    }
    foreach k {edge slew load tau Pa Ps ratio Pa_noleak Ps_noleak ratio_noleak Ps2} v [lrange $c 1 end] {
	set ok [expr {$k eq "edge" ? $v in {rise fall} : [::clash::isNumber $v]
		      || ($k in {ratio ratio_noleak} && $v eq "-")}]
	if {!$ok} {
	    ::clash::error [list PLAYBACK INPUT $file $n] "$file:$n: $k does not read: \"$v\""
	}
	dict set fig $k $v
    }
    set name "[dict get $fig edge] [dict get $fig slew]/[dict get $fig load]"
    if {$arc ne "clock_to_output"} {set name "hidden $pin $when $name"}
    return [list $name $fig]
}
