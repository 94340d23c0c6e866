# study.tcl --
#
#	::clash::study holds the studies of the paper "An Investigation of the
#	Impact of Technology Scaling on Power Wasted as Short-Circuit Current
#	in Low Voltage Static CMOS Circuits" run with CLASH's own measurements.
#	The first is Ps/Pa against input slew per threshold flavour (the
#	paper's Fig. 11 plots Ps/Pa with the leakage component subtracted):
#	the clock -> output arc (both output edges) at one load and the
#	hidden clock edges (output held, no load), over the kit's seven
#	slews.  Every figure comes from the product's own decks and
#	measurements: char::load, char::Discover (the function proved in
#	ngspice), char::Spec, measure::edgeRun, power::hiddenTables and
#	power::results.  Outputs, under OUT/reports:
#	  pspa.tsv            one row per flavour, arc and slew
#	  pspa_crossings.tsv  one row per flavour and arc: the 10% crossing
#	  pspa_sample.tsv     the crossings and the points at 10, 40, 160 ps
#	  pspa.svg            Ps/Pa (leakage removed) against log slew
#	Procs that only turn numbers into numbers or text (crossing, the TSV
#	writer and reader, svg) run no ngspice.

namespace eval ::clash::study {
    namespace export pspa crossing curves tsvText readTsv svg
    # The paper's figure for Ps/Pa (its section 2): the short-circuit part
    # is taken to matter once it reaches 10% of the active energy.
    variable limit 0.10
    # The kit's seven input slews (ps): index_1 of the DFFHQNx1 tables in
    # the kit's sequential Liberty.
    variable slews {5 10 20 40 80 160 320}
    # The clock -> output load (fF): the middle of the characterisation's
    # load grid (characterise's -loads, 1.44 5.76 23.04).
    variable load 5.76
    # Slews of the short sample's points (ps).
    variable sampleSlews {10 40 160}
    # Columns of pspa.tsv and pspa_crossings.tsv.
    variable pointCols [list flavour cell arc edge when slew_ps load_fF tau_ps Pa_fJ Ps_fJ \
	Ps_over_Pa Pa_noleak_fJ Ps_noleak_fJ Ps_over_Pa_noleak]
    variable crossCols [list flavour cell arc edge when crossing_noleak_ps status_noleak \
	events_noleak crossing_ps status events]
}

# ::clash::study::pspa --
#	The command line's pspa job (options as in clash.tcl's table): run
#	each flavour, write the reports and print the crossings.
# Returns the list of files written.
proc ::clash::study::pspa {opts} {
    variable crossCols
    set flavours [dict get $opts flavours]
    if {![llength $flavours]} {
	::clash::error {CLI VALUE -flavours} "pspa: -flavours names at least one of R, L, SL"
    }
    foreach fl $flavours {
	if {$fl ni {R L SL}} {
	    ::clash::error [list CLI VALUE -flavours $fl] "pspa: flavour \"$fl\" is not R, L or SL"
	}
    }
    set corner [::clash::deck::corner [dict get $opts corner]]
    set out [dict get $opts out]
    set simDir [expr {[dict get $opts sim] ne "" ? [dict get $opts sim] : [file join $out sim]}]
    ::clash::sim::configure -jobs [dict get $opts jobs] -dir $simDir
    set rows {}
    foreach fl $flavours {
	lappend rows {*}[Flavour [dict get $opts cell] $fl $corner]
    }
    set files [Write $out $rows [Made $opts]]
    puts -nonewline [tsvText {} $crossCols [crossings $rows]]
    puts "ngspice: [::clash::sim::stats]"
    puts "written: [join $files {, }]"
    return $files
}

# ::clash::study::Made --
#	The command that makes the reports, as written in their first line
#	(the options that change a figure; no folder of this machine).
proc ::clash::study::Made {opts} {
    return "bin/clash pspa -cell [dict get $opts cell] -flavours {[dict get $opts flavours]} -corner [dict get $opts corner]"
}

# ::clash::study::Flavour --
#	Run one flavour of a cell: the clock -> output edge decks at the
#	study's slews and load, and the hidden-power decks at the same slews,
#	as the characterisation runs them (measure::edgeRun, power::
#	hiddenTables; no pin capacitance, which the study does not use).
#	base: the cell's base name (DFFHQNx1); the kit's _ASAP7_75t_<flavour>
#	is added.  corner: deck::corner dict.
# Returns the list of point rows (dicts keyed by pointCols).
proc ::clash::study::Flavour {base flavour corner} {
    variable slews
    variable load
    set loaded [::clash::char::load ${base}_ASAP7_75t_$flavour $flavour extracted]
    set disc [::clash::char::Discover $loaded [dict get $corner name]]
    set spec [::clash::char::Spec $loaded $disc $corner \
	[dict create slews $slews loads [list $load]]]
    set res [dict create edge [::clash::measure::edgeRun $spec] \
	hidden [::clash::power::hiddenTables [::clash::char::HiddenSpec $spec]] \
	vdd [dict get $corner vdd] slews $slews]
    return [concat [EdgeRows $flavour $spec $res] [HiddenRows $flavour $spec $res]]
}

# ::clash::study::EdgeRows --
#	Rows of the clock -> output points of the run: Pa, Ps and
#	the ratios from power::results over the window the deck holds.
proc ::clash::study::EdgeRows {flavour spec res} {
    set vdd [dict get $res vdd]
    set rows {}
    foreach p [dict get $res edge] {
	set r [::clash::power::results [dict get $p meas] $vdd {} -prefix pw]
	set row [dict create flavour $flavour cell [dict get $spec cellName] \
	    arc clock_to_output edge [expr {[dict get $p outputRise] ? "rise" : "fall"}] \
	    when - slew_ps [dict get $p slew] load_fF [dict get $p load] \
	    tau_ps [expr {[dict get $r tau] * 1e12}]]
	foreach {k col} {Pa Pa_fJ Ps Ps_fJ Pa_noleak Pa_noleak_fJ Ps_noleak Ps_noleak_fJ} {
	    dict set row $col [expr {[dict get $r $k] * 1e15}]
	}
	dict set row Ps_over_Pa [Ratio [dict get $r ratio]]
	dict set row Ps_over_Pa_noleak [Ratio [dict get $r ratio_noleak]]
	lappend rows $row
    }
    return $rows
}

# ::clash::study::HiddenRows --
#	Rows of the hidden clock edges (power::hiddenPoints of the run's
#	hidden tables: fJ, ps), one row set per when and clock edge; the data
#	pin's hidden edges are not part of the study.
proc ::clash::study::HiddenRows {flavour spec res} {
    set clock [dict get $spec clock]
    if {![dict exists $res hidden $clock]} {
	::clash::error [list STUDY HIDDEN $clock] "no hidden power measured for the clock pin $clock"
    }
    set rows {}
    foreach pt [::clash::power::hiddenPoints [dict get $res hidden] [dict get $res slews]] {
	if {[dict get $pt pin] ne $clock} continue
	set row [dict create flavour $flavour cell [dict get $spec cellName] \
	    arc "hidden $clock" edge [dict get $pt edge] when [dict get $pt when] \
	    slew_ps [dict get $pt slew] load_fF 0]
	foreach {k col} {tau tau_ps Pa Pa_fJ Ps Ps_fJ Pa_noleak Pa_noleak_fJ Ps_noleak Ps_noleak_fJ} {
	    dict set row $col [dict get $pt $k]
	}
	dict set row Ps_over_Pa [Ratio [dict get $pt ratio]]
	dict set row Ps_over_Pa_noleak [Ratio [dict get $pt ratio_noleak]]
	lappend rows $row
    }
    return $rows
}

# ::clash::study::Ratio --
#	A ratio as power::results gives it, or - where it gives none (Pa <= 0).
proc ::clash::study::Ratio {x} {
    return [expr {$x eq "" ? "-" : $x}]
}

# ::clash::study::IsNone --
#	1 where a ratio is absent (- or empty: Pa <= 0), 0 for a number; a
#	value that is neither is an error.
proc ::clash::study::IsNone {x} {
    if {$x in {- {}}} {return 1}
    if {![string is double -strict $x]} {
	::clash::error [list STUDY VALUE $x] "\"$x\" is neither a number nor - (no ratio)"
    }
    return 0
}

# ::clash::study::curves --
#	The curves of a list of point rows: one per flavour and arc (arc,
#	edge, when), in the rows' order.
# Returns a list of dicts {flavour cell arc edge when points noleak},
#	points and noleak lists of {slew ratio} (Ps/Pa included, removed).
proc ::clash::study::curves {rows} {
    set by {}
    foreach r $rows {
	set key [lmap k {flavour cell arc edge when} {dict get $r $k}]
	dict lappend by $key [list [dict get $r slew_ps] [dict get $r Ps_over_Pa] \
	    [dict get $r Ps_over_Pa_noleak]]
    }
    set out {}
    dict for {key pts} $by {
	lassign $key fl cell arc edge when
	lappend out [dict create flavour $fl cell $cell arc $arc edge $edge when $when \
	    points [lmap p $pts {lrange $p 0 1}] noleak [lmap p $pts {lreplace $p 1 1}]]
    }
    return $out
}

# ::clash::study::crossing --
#	Where a curve of Ps/Pa against slew reaches the limit (default the
#	paper's 10%).  points: list of {slew ratio}, in any order (sorted by
#	slew here; slews positive and distinct), ratio - where there is none
#	(Pa <= 0).  A crossing is found by linear interpolation in log slew
#	between the two runs that bracket the limit (Log); a run at exactly
#	the limit is a crossing at that run.  The slew reported is the first
#	(least) one at which the ratio reaches the limit from below: the
#	slew from which the short-circuit part is the limit or more, which
#	is what a slew limit has to stay below; every crossing, up and down,
#	is listed in events.
# Returns a dict {status slew events}: status crossed (slew the crossing),
#	"not crossed up to <greatest slew> ps", "at or above 10% at the
#	smallest slew, <s> ps" or "not determined: no Ps/Pa at <s> ps
#	(Pa <= 0)" (slew empty for those); events a list of {up|down slew}.
proc ::clash::study::crossing {points {lim {}}} {
    variable limit
    if {$lim eq ""} {set lim $limit}
    set pts [SortPoints $points]
    set events {}
    set gap {}
    set prev {}
    foreach p $pts {
	lassign $p s r
	if {[IsNone $r]} {
	    if {$gap eq ""} {set gap $s}
	    set prev {}
	    continue
	}
	if {$prev ne ""} {
	    lassign $prev s0 r0
	    if {$r0 < $lim && $r >= $lim} {
		lappend events [list up [Log $s0 $r0 $s $r $lim] $gap]
	    } elseif {$r0 >= $lim && $r < $lim} {
		lappend events [list down [Log $s0 $r0 $s $r $lim] $gap]
	    }
	}
	set prev $p
    }
    return [Verdict $pts $events $lim]
}

# ::clash::study::Verdict --
#	crossing's result from the sorted points and the events found (each
#	{dir slew gapBefore}, gapBefore the first slew without a ratio before
#	it, or empty).
proc ::clash::study::Verdict {pts events lim} {
    set ev [lmap e $events {lrange $e 0 1}]
    lassign [lindex $pts 0] s0 r0
    set pct [format %g [expr {100.0 * $lim}]]
    if {[IsNone $r0]} {
	return [dict create status "not determined: no Ps/Pa at $s0 ps (Pa <= 0)" slew {} events $ev]
    }
    if {$r0 >= $lim} {
	return [dict create status "at or above $pct% at the smallest slew, $s0 ps" slew {} events $ev]
    }
    set firstUp [lsearch -index 0 -inline $events up]
    set gap {}
    foreach p $pts {
	if {[IsNone [lindex $p 1]]} {set gap [lindex $p 0]; break}
    }
    if {$firstUp ne "" && [lindex $firstUp 2] eq ""} {
	return [dict create status crossed slew [lindex $firstUp 1] events $ev]
    }
    if {$gap ne ""} {
	return [dict create status "not determined: no Ps/Pa at $gap ps (Pa <= 0)" slew {} events $ev]
    }
    return [dict create status "not crossed up to [lindex $pts end 0] ps" slew {} events $ev]
}

# ::clash::study::SortPoints --
#	Points {slew ratio} sorted by slew; at least one point, slews positive
#	numbers, no slew twice, each ratio a number or -.
proc ::clash::study::SortPoints {points} {
    if {![llength $points]} {
	::clash::error {STUDY POINTS EMPTY} "a curve with no points"
    }
    foreach p $points {
	if {[llength $p] != 2 || ![string is double -strict [lindex $p 0]]
		|| !([lindex $p 0] > 0)} {
	    ::clash::error [list STUDY POINTS $p] "point \"$p\" is not {slew ratio} with a positive slew"
	}
	IsNone [lindex $p 1]
    }
    set pts [lsort -real -index 0 $points]
    set i 0
    foreach p [lrange $pts 1 end] {
	if {[lindex $p 0] == [lindex $pts $i 0]} {
	    ::clash::error [list STUDY POINTS [lindex $p 0]] "slew [lindex $p 0] ps appears twice in a curve"
	}
	incr i
    }
    return $pts
}

# ::clash::study::Log --
#	The slew at which the ratio reaches lim between runs (s0, r0) and
#	(s1, r1), r0 != r1, by linear interpolation in log slew.  The kit's
#	slews double from run to run, so each interval is one equal step in
#	log slew, and the plot's straight segments are in log slew: the
#	figure is where the plotted curve meets the 10% line.  A run at
#	exactly lim gives that run's slew.
proc ::clash::study::Log {s0 r0 s1 r1 lim} {
    if {$r1 == $lim} {return $s1}
    if {$r0 == $lim} {return $s0}
    set f [expr {($lim - $r0) / double($r1 - $r0)}]
    return [expr {exp(log($s0) + $f * (log($s1) - log($s0)))}]
}

# ::clash::study::crossings --
#	The crossing rows of a list of point rows: one per curve, the
#	leakage-removed ratio's crossing and the included one's.
# Returns a list of dicts keyed by crossCols.
proc ::clash::study::crossings {rows} {
    set out {}
    foreach c [curves $rows] {
	set row [dict filter $c key flavour cell arc edge when]
	foreach {pts sfx} [list [dict get $c noleak] _noleak [dict get $c points] {}] {
	    set x [crossing $pts]
	    dict set row crossing${sfx}_ps [expr {[dict get $x slew] eq "" ? "-" : [dict get $x slew]}]
	    dict set row status$sfx [dict get $x status]
	    set ev [lmap e [dict get $x events] {format "%s %.4g" {*}$e}]
	    dict set row events$sfx [expr {[llength $ev] ? [join $ev "; "] : "none"}]
	}
	lappend out $row
    }
    return $out
}

# ::clash::study::Cell --
#	A value as written in a TSV cell: a number to 4 significant digits,
#	anything else as it is; a tab or line break in it is an error.
proc ::clash::study::Cell {v} {
    if {[regexp {[\t\n\r]} $v]} {
	::clash::error [list STUDY TSV $v] "a TSV value holds a tab or a line break: \"$v\""
    }
    if {[string is double -strict $v]} {
	return [format %.4g $v]
    }
    return $v
}

# ::clash::study::tsvText --
#	Tab-separated text of one table: comment lines (each written after
#	"# "), a header row of the columns, then one line per row dict.
proc ::clash::study::tsvText {comments cols rows} {
    set out ""
    foreach c $comments {
	append out "# $c\n"
    }
    append out [join $cols \t]\n
    foreach r $rows {
	append out [join [lmap k $cols {Cell [dict get $r $k]}] \t]\n
    }
    return $out
}

# ::clash::study::readTsv --
#	Read a file of one or more tables as tsvText writes them, tables
#	separated by a blank line.
# Returns a list of tables {comments cols rows}, rows as dicts.  A missing
#	file, a table without a header row or a row whose field count is not
#	the header's is an error.
proc ::clash::study::readTsv {file} {
    if {![file readable $file]} {
	::clash::error [list STUDY FILE $file] "can't read $file"
    }
    set f [open $file r]
    set text [read $f]
    close $f
    set tables {}
    foreach block [split [regsub -all {\n[ \t]*\n} [string trim $text \n] \x01] \x01] {
	lappend tables [ParseTable $block $file]
    }
    return $tables
}

# ::clash::study::ParseTable --
#	One table of readTsv from its lines (file names it in errors).
proc ::clash::study::ParseTable {block file} {
    set comments {}
    set cols {}
    set rows {}
    foreach line [split $block \n] {
	if {[string match "#*" $line]} {
	    lappend comments [regsub {^# ?} $line {}]
	    continue
	}
	set fields [split $line \t]
	if {![llength $cols]} {
	    set cols $fields
	    continue
	}
	if {[llength $fields] != [llength $cols]} {
	    ::clash::error [list STUDY TSV $file $line] \
		"$file: \"$line\" has [llength $fields] fields, the header [llength $cols]"
	}
	set r {}
	foreach k $cols v $fields {dict set r $k $v}
	lappend rows $r
    }
    if {![llength $cols]} {
	::clash::error [list STUDY TSV $file header] "$file: a table without a header row"
    }
    return [list $comments $cols $rows]
}

# ::clash::study::readPoints --
#	The point rows of a pspa.tsv: its first table, whose columns must be
#	pointCols and whose figures must be numbers (a ratio may be -).
# Returns the list of row dicts.
proc ::clash::study::readPoints {file} {
    variable pointCols
    lassign [lindex [readTsv $file] 0] comments cols rows
    if {$cols ne $pointCols} {
	::clash::error [list STUDY TSV $file columns] "$file: columns \"$cols\", not \"$pointCols\""
    }
    foreach r $rows {
	foreach k [lrange $pointCols 5 end] {
	    set v [dict get $r $k]
	    if {[string match Ps_over_Pa* $k] && $v eq "-"} continue
	    if {![string is double -strict $v]} {
		::clash::error [list STUDY TSV $file $k $v] "$file: $k is \"$v\", not a number"
	    }
	}
    }
    return $rows
}

# ::clash::study::Comments --
#	The header comments of the study's tables (made: Made's text).
# Returns a dict points -> lines, crossings -> lines.
proc ::clash::study::Comments {made} {
    variable limit
    variable load
    set pct [format %g [expr {100.0 * $limit}]]
    return [dict create points [list "made by: $made" \
	"Pa, Ps (fJ) and Ps/Pa as in \"An Investigation of the Impact of Technology Scaling on Power Wasted as Short-Circuit Current in Low Voltage Static CMOS Circuits\", section 2, from CLASH's ngspice 45 runs of the kit's extracted netlists (power::results)." \
	"Ps/Pa with the leakage term Vdd*Ileak*tau included, and removed (_noleak; Ps's leakage is the quiet crowbar current); - where Pa <= 0." \
	"clock_to_output: edge is the output's edge, load $load fF, tau from the clock ramp's start to the end of the run; hidden <clock>: the clock's edge with the output held (when), no load, tau the ramp and 400 ps."] \
	crossings [list "made by: $made" \
	"The input slew (ps) at which Ps/Pa reaches $pct%, the paper's figure (section 2), with the leakage term removed (_noleak, as the paper's Fig. 11) and included." \
	"Found by linear interpolation in log slew between the two runs that bracket $pct%: the runs double in slew, so each interval is one equal step of log slew, and the plot's segments are straight in log slew; a run at exactly $pct% is a crossing there." \
	"crossing: the least slew at which Ps/Pa reaches $pct% from below; events lists every crossing, up and down, in slew order."]]
}

# ::clash::study::SampleRows --
#	The rows of the short sample: the points at the sample slews.
proc ::clash::study::SampleRows {rows} {
    variable sampleSlews
    set out {}
    foreach r $rows {
	if {[lsearch -real $sampleSlews [dict get $r slew_ps]] >= 0} {lappend out $r}
    }
    return $out
}

# ::clash::study::Write --
#	Write the study's reports under out/reports (made: Made's text).
# Returns the list of files written.
proc ::clash::study::Write {out rows made} {
    variable pointCols
    variable crossCols
    variable sampleSlews
    variable slews
    set dir [file join $out reports]
    ::clash::makeDir $dir
    set cm [Comments $made]
    set cross [crossings $rows]
    set files {}
    foreach {name text} [list \
	    pspa.tsv [tsvText [dict get $cm points] $pointCols $rows] \
	    pspa_crossings.tsv [tsvText [dict get $cm crossings] $crossCols $cross] \
	    pspa_sample.tsv "[tsvText [dict get $cm crossings] $crossCols $cross]\n[tsvText \
		[list "The points at [join $sampleSlews {, }] ps, [llength $sampleSlews] of the [llength $slews] slews run (all of them in pspa.tsv)." \
		    {*}[lrange [dict get $cm points] 1 end]] $pointCols [SampleRows $rows]]" \
	    pspa.svg [svg [PlotSpec $rows $made]]] {
	lappend files [::clash::writeFile [file join $dir $name] $text]
    }
    return $files
}

namespace eval ::clash::study {
    # Plot styles: a colour per arc (arc, edge, when), a dash pattern per
    # flavour (the 10% line is dotted, so no flavour is).
    variable colours {#1b9e77 #d95f02 #7570b3 #e7298a #66a61e #e6ab02 #a6761d
	#1f78b4 #666666 #b15928}
    variable dashes {R {} L {8 4} SL {12 3 3 3}}
}

# ::clash::study::PlotSpec --
#	What svg draws for a list of point rows: one curve per flavour and
#	arc, Ps/Pa with the leakage term removed, in %.
proc ::clash::study::PlotSpec {rows made} {
    variable colours
    variable dashes
    variable slews
    variable limit
    set arcs {}
    set cells {}
    set curves {}
    foreach c [curves $rows] {
	set arc [list [dict get $c arc] [dict get $c edge] [dict get $c when]]
	if {$arc ni $arcs} {lappend arcs $arc}
	if {[dict get $c cell] ni $cells} {lappend cells [dict get $c cell]}
	set fl [dict get $c flavour]
	set label "$fl [dict get $c arc] [dict get $c edge]"
	if {[dict get $c when] ne "-"} {append label " when [dict get $c when]"}
	lappend curves [dict create label $label \
	    colour [lindex $colours [expr {[lsearch -exact $arcs $arc] % [llength $colours]}]] \
	    dash [expr {[dict exists $dashes $fl] ? [dict get $dashes $fl] : {2 2 8 2}}] \
	    points [lmap p [dict get $c noleak] {
		expr {[IsNone [lindex $p 1]] ? [list [lindex $p 0] -]
		      : [list [lindex $p 0] [expr {100.0 * [lindex $p 1]}]]}
	    }]]
    }
    return [dict create made $made xticks $slews limit [expr {100.0 * $limit}] \
	title "Ps/Pa against input slew, leakage term removed: [join $cells {, }]" \
	xlabel "input slew, 10-90% (ps, log scale)" \
	ylabel "Ps/Pa, leakage term removed (%)" curves $curves]
}

# ::clash::study::Esc --
#	Text made safe for XML character data and attribute values.
proc ::clash::study::Esc {s} {
    return [string map {& &amp; < &lt; > &gt; \" &quot; ' &apos;} $s]
}

# ::clash::study::yAxis --
#	A y axis over values: from the least of 0 and the values to the
#	greatest of lim and the values, widened to whole steps of 1, 2, 2.5
#	or 5 times a power of ten, at most 8 steps.
# Returns {lo hi step}.
proc ::clash::study::yAxis {values lim} {
    set lo [::tcl::mathfunc::min 0.0 {*}$values]
    set hi [::tcl::mathfunc::max $lim {*}$values]
    set span [expr {$hi - $lo > 0 ? $hi - $lo : 1.0}]
    set e [expr {10.0 ** floor(log10($span / 8.0))}]
    foreach m {1 2 2.5 5 10} {
	set step [expr {$m * $e}]
	if {$span / $step <= 8.0} break
    }
    return [list [expr {floor($lo / $step) * $step}] [expr {ceil($hi / $step) * $step}] $step]
}

# ::clash::study::svg --
#	An SVG plot (text, no external files): log x axis over spec xticks,
#	linear y axis, a dotted line at spec limit, one polyline per curve
#	(one per run of points that have a value: a - breaks the line), a
#	marker at each point and a legend.  spec: dict {made title xlabel
#	ylabel xticks limit curves}, curves a list of {label colour dash
#	points}, points {x y} with y a number or -.
proc ::clash::study::svg {spec} {
    set g [dict create left 70.0 top 50.0 w 560.0 h 470.0]
    set ys {}
    foreach c [dict get $spec curves] {
	foreach p [dict get $c points] {
	    if {![IsNone [lindex $p 1]]} {lappend ys [lindex $p 1]}
	}
    }
    set xt [dict get $spec xticks]
    dict set g xlo [::tcl::mathfunc::min {*}$xt]
    dict set g xhi [::tcl::mathfunc::max {*}$xt]
    lassign [yAxis $ys [dict get $spec limit]] ylo yhi ystep
    dict set g ylo $ylo
    dict set g yhi $yhi
    set height [expr {max(600, 90 + 19 * [llength [dict get $spec curves]])}]
    set out "<!-- made by: [string map {-- - } [dict get $spec made]] -->\n"
    append out "<svg xmlns=\"http://www.w3.org/2000/svg\" width=\"1000\" height=\"$height\"\
	viewBox=\"0 0 1000 $height\" font-family=\"sans-serif\" font-size=\"12\">\n"
    append out "<rect x=\"0\" y=\"0\" width=\"1000\" height=\"$height\" fill=\"white\"/>\n"
    append out "<text x=\"500\" y=\"25\" text-anchor=\"middle\" font-size=\"15\">[Esc [dict get $spec title]]</text>\n"
    append out [Axes $g $spec $ystep]
    append out [Curves $g [dict get $spec curves]]
    append out [Legend [dict get $spec curves]]
    append out "</svg>\n"
    return $out
}

# ::clash::study::X --
#	Plot x of a slew (log scale); g: svg's geometry dict.
proc ::clash::study::X {g s} {
    dict with g {
	return [format %.2f [expr {$left + $w * (log($s) - log($xlo)) / (log($xhi) - log($xlo))}]]
    }
}

# ::clash::study::Y --
#	Plot y of a value; g: svg's geometry dict.
proc ::clash::study::Y {g v} {
    dict with g {
	return [format %.2f [expr {$top + $h * ($yhi - $v) / ($yhi - $ylo)}]]
    }
}

# ::clash::study::Axes --
#	The frame, ticks, grid, axis labels and the dotted limit line.
proc ::clash::study::Axes {g spec ystep} {
    set l [dict get $g left]
    set t [dict get $g top]
    set r [expr {$l + [dict get $g w]}]
    set b [expr {$t + [dict get $g h]}]
    set out "<rect x=\"$l\" y=\"$t\" width=\"[dict get $g w]\" height=\"[dict get $g h]\" fill=\"none\" stroke=\"black\"/>\n"
    foreach s [dict get $spec xticks] {
	set x [X $g $s]
	append out "<line x1=\"$x\" y1=\"$t\" x2=\"$x\" y2=\"$b\" stroke=\"#dddddd\"/>\n" \
	    "<line x1=\"$x\" y1=\"$b\" x2=\"$x\" y2=\"[expr {$b + 5}]\" stroke=\"black\"/>\n" \
	    "<text x=\"$x\" y=\"[expr {$b + 18}]\" text-anchor=\"middle\">[Esc $s]</text>\n"
    }
    set n [expr {round(([dict get $g yhi] - [dict get $g ylo]) / $ystep)}]
    for {set i 0} {$i <= $n} {incr i} {
	set v [expr {[dict get $g ylo] + $i * $ystep}]
	set y [Y $g $v]
	append out "<line x1=\"$l\" y1=\"$y\" x2=\"$r\" y2=\"$y\" stroke=\"#dddddd\"/>\n" \
	    "<line x1=\"[expr {$l - 5}]\" y1=\"$y\" x2=\"$l\" y2=\"$y\" stroke=\"black\"/>\n" \
	    "<text x=\"[expr {$l - 8}]\" y=\"[expr {$y + 4}]\" text-anchor=\"end\">[format %g $v]</text>\n"
    }
    set y [Y $g [dict get $spec limit]]
    append out "<line class=\"limit\" x1=\"$l\" y1=\"$y\" x2=\"$r\" y2=\"$y\" stroke=\"black\" stroke-width=\"1.5\" stroke-dasharray=\"1 4\"/>\n" \
	"<text x=\"[expr {$l + 6}]\" y=\"[expr {$y - 5}]\" text-anchor=\"start\">[format %g [dict get $spec limit]]% (the paper, section 2)</text>\n" \
	"<text x=\"[expr {$l + [dict get $g w] / 2}]\" y=\"[expr {$b + 40}]\" text-anchor=\"middle\">[Esc [dict get $spec xlabel]]</text>\n" \
	"<text x=\"20\" y=\"[expr {$t + [dict get $g h] / 2}]\" text-anchor=\"middle\" transform=\"rotate(-90 20 [expr {$t + [dict get $g h] / 2}])\">[Esc [dict get $spec ylabel]]</text>\n"
    return $out
}

# ::clash::study::Curves --
#	Each curve as a group: its polylines and point markers.
proc ::clash::study::Curves {g curves} {
    set out ""
    foreach c $curves {
	set dash [expr {[llength [dict get $c dash]] ? " stroke-dasharray=\"[dict get $c dash]\"" : ""}]
	append out "<g class=\"curve\">\n<title>[Esc [dict get $c label]]</title>\n"
	set run {}
	foreach p [concat [lsort -real -index 0 [dict get $c points]] {{{} -}}] {
	    lassign $p s v
	    if {![IsNone $v]} {
		lappend run "[X $g $s],[Y $g $v]"
		append out "<circle cx=\"[X $g $s]\" cy=\"[Y $g $v]\" r=\"2.5\" fill=\"[dict get $c colour]\"/>\n"
		continue
	    }
	    if {[llength $run]} {
		append out "<polyline fill=\"none\" stroke=\"[dict get $c colour]\" stroke-width=\"1.6\"$dash points=\"[join $run]\"/>\n"
	    }
	    set run {}
	}
	append out "</g>\n"
    }
    return $out
}

# ::clash::study::Legend --
#	One legend line per curve, right of the plot.
proc ::clash::study::Legend {curves} {
    set out ""
    set y 60
    foreach c $curves {
	set dash [expr {[llength [dict get $c dash]] ? " stroke-dasharray=\"[dict get $c dash]\"" : ""}]
	append out "<line x1=\"655\" y1=\"$y\" x2=\"695\" y2=\"$y\" stroke=\"[dict get $c colour]\" stroke-width=\"1.6\"$dash/>\n" \
	    "<text x=\"702\" y=\"[expr {$y + 4}]\">[Esc [dict get $c label]]</text>\n"
	incr y 19
    }
    return $out
}
