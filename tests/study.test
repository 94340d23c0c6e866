# study.test --
#	Tests of ::clash::study (Ps/Pa against input slew): the 10% crossing
#	on made-up curves, the TSV writer and reader, the SVG plot (checked
#	for well-formed XML by a small checker in this file, itself tested on
#	garbled XML), the rows taken from the run's result, the command
#	line's checks and the committed sample.  No test here runs ngspice:
#	the figures of the study come from `bin/clash pspa`.
source [file join [file dirname [info script]] helpers.tcl]

namespace eval ::studytest {
    variable slews {5 10 20 40 80 160 320}
}

# ::studytest::curve --
#	Points {slew ratio} of the seven slews with the given ratios.
proc ::studytest::curve {ratios} {
    variable slews
    return [lmap s $slews r $ratios {list $s $r}]
}

# ::studytest::logAt --
#	The slew a fraction f of the way from s0 to s1 in log slew (the
#	expected crossing, computed here on its own).
proc ::studytest::logAt {s0 s1 f} {
    return [expr {$s0 * ($s1 / double($s0)) ** $f}]
}

# ::studytest::near --
#	1 where a and b agree to 1e-9 relative.
proc ::studytest::near {a b} {
    return [expr {abs($a - $b) <= 1e-9 * abs($b)}]
}

# ::studytest::onPlot --
#	1 where a plot coordinate (written to 0.01) is b written the same way.
proc ::studytest::onPlot {a b} {
    return [expr {$a eq [format %.2f $b]}]
}

# ::studytest::rows --
#	Made-up point rows: two flavours, three curves each (the clock ->
#	output rise and fall, one hidden clock edge), every value different.
#	gap: a slew whose leakage-removed ratio is - (none by default).
proc ::studytest::rows {{gap {}}} {
    variable slews
    set rows {}
    set k 0
    foreach fl {R SL} {
	foreach {arc edge when} {clock_to_output rise - clock_to_output fall -
		{hidden CLK} rise {(D * !QN) & <x>}} {
	    incr k
	    foreach s $slews {
		set pa [expr {1.5 + 0.01 * $k + $s / 1000.0}]
		set ps [expr {$pa * (0.001 * $k + $s / 2000.0)}]
		lappend rows [dict create flavour $fl cell DFFHQNx1_ASAP7_75t_$fl arc $arc \
		    edge $edge when $when slew_ps $s load_fF [expr {$arc eq "clock_to_output" ? 5.76 : 0}] \
		    tau_ps [format %.4g [expr {400 + $s * 1.25}]] Pa_fJ [format %.4g $pa] \
		    Ps_fJ [format %.4g $ps] Ps_over_Pa [format %.4g [expr {$ps / $pa}]] \
		    Pa_noleak_fJ [format %.4g [expr {$pa - 0.01}]] \
		    Ps_noleak_fJ [format %.4g [expr {$ps - 0.001}]] \
		    Ps_over_Pa_noleak [expr {$s == $gap ? "-" : [format %.4g [expr {($ps - 0.001) / ($pa - 0.01)}]]}]]
	    }
	}
    }
    return $rows
}

# ::studytest::write --
#	Write text to a file in a fresh scratch folder; returns the path.
proc ::studytest::write {name text} {
    set f [file join [::clashtest::tmpdir study-$name] $name]
    set fh [open $f w]
    puts -nonewline $fh $text
    close $fh
    return $f
}

# ::studytest::wellFormed --
#	A small XML well-formedness check (no XML package is installed on
#	this machine): comments without "--", start, end and empty tags
#	properly nested, attributes name="value" without < and each once,
#	character data without < and with only the five named entities or
#	character references, exactly one root element and nothing but
#	comments and white space outside it.
# Returns ok or a message naming the first fault.
proc ::studytest::wellFormed {text} {
    set name {[A-Za-z_:][-A-Za-z0-9_:.]*}
    set ent {&(?:amp|lt|gt|quot|apos|#[0-9]+|#x[0-9A-Fa-f]+);}
    set stack {}
    set roots 0
    set i 0
    set n [string length $text]
    while {$i < $n} {
	set lt [string first < $text $i]
	set chunk [string range $text $i [expr {$lt < 0 ? $n - 1 : $lt - 1}]]
	if {[regsub -all $ent $chunk {} bare] >= 0 && [string first & $bare] >= 0} {
	    return "bad & in text near offset $i"
	}
	if {![llength $stack] && [string trim $chunk] ne ""} {
	    return "text outside the root near offset $i"
	}
	if {$lt < 0} break
	set rest [string range $text $lt end]
	if {[string match "<!--*" $rest]} {
	    set e [string first --> $text $lt]
	    if {$e < 0} {return "unclosed comment at $lt"}
	    if {[string first -- [string range $text [expr {$lt + 4}] [expr {$e - 1}]]] >= 0} {
		return "-- inside a comment at $lt"
	    }
	    set i [expr {$e + 3}]
	    continue
	}
	if {[regexp "^</($name)\\s*>" $rest m tag]} {
	    if {[lindex $stack end] ne $tag} {return "end tag </$tag> does not close <[lindex $stack end]>"}
	    set stack [lrange $stack 0 end-1]
	    set i [expr {$lt + [string length $m]}]
	    continue
	}
	set attr "\\s+$name\\s*=\\s*(?:\"\[^\"<\]*\"|'\[^'<\]*')"
	if {![regexp "^<($name)((?:$attr)*)\\s*(/?)>" $rest m tag attrs empty]} {
	    return "bad tag at $lt: [string range $rest 0 40]"
	}
	set seen {}
	foreach {- an av} [regexp -all -inline "($name)\\s*=\\s*(\"\[^\"\]*\"|'\[^'\]*')" $attrs] {
	    if {[dict exists $seen $an]} {return "attribute $an twice in <$tag>"}
	    dict set seen $an 1
	    if {[regsub -all $ent $av {} bare] >= 0 && [string first & $bare] >= 0} {
		return "bad & in attribute $an of <$tag>"
	    }
	}
	if {![llength $stack]} {
	    if {[incr roots] > 1} {return "a second root element <$tag>"}
	}
	if {$empty eq ""} {lappend stack $tag}
	set i [expr {$lt + [string length $m]}]
    }
    if {[llength $stack]} {return "unclosed <[lindex $stack end]>"}
    if {$roots != 1} {return "no root element"}
    return ok
}

# ::studytest::curveGroups --
#	The polyline count of each curve group of an SVG text, in order.
proc ::studytest::curveGroups {text} {
    set out {}
    foreach {- body} [regexp -all -inline {<g class="curve"[^>]*>((?:[^<]|<[^/]|</[^g])*)</g>} $text] {
	lappend out [regexp -all {<polyline } $body]
    }
    return $out
}

# --- The 10% limit --------------------------------------------------------

test study-1.1 {the limit is the paper's 10% (section 2)} -body {
    expr {$::clash::study::limit == 0.10}
} -result 1

test study-1.2 {the slews are the kit's seven and the load the middle of the kit's load index for DFFHQNx1 (bin/clash characterise's default grid)} -body {
    set kit [::clash::liberty::read [::clashtest::kit seqlib-R-TT]]
    set loads [dict get [::clash::char::KitGrid $kit DFFHQNx1_ASAP7_75t_R] loads]
    list $::clash::study::slews [expr {$::clash::study::load == [lindex $loads [expr {[llength $loads] / 2}]]}]
} -result {{5 10 20 40 80 160 320} 1}

test study-1.3 {the slews are index_1 of the kit's DFFHQNx1 R tables} -body {
    set f [open [::clashtest::kit seqlib-R-TT] r]
    set text [read $f]
    close $f
    set at [string first "cell (DFFHQNx1_ASAP7_75t_R)" $text]
    if {$at < 0} {error "no DFFHQNx1_ASAP7_75t_R in the kit's Liberty"}
    regexp {index_1 \("([^"]*)"\)} [string range $text $at end] -> idx
    expr {[lmap x [split $idx ,] {string trim $x}] eq $::clash::study::slews}
} -result 1

# --- The crossing on made-up curves ---------------------------------------

test study-2.1 {crossing inside an interval, off the grid (80..160 ps)} -body {
    set x [::clash::study::crossing [::studytest::curve {0.011 0.023 0.037 0.052 0.090 0.130 0.170}]]
    list [dict get $x status] [::studytest::near [dict get $x slew] [::studytest::logAt 80 160 0.25]] \
	[llength [dict get $x events]]
} -result {crossed 1 1}

test study-2.2 {crossing in the last interval (160..320 ps)} -body {
    set x [::clash::study::crossing [::studytest::curve {0.011 0.023 0.037 0.052 0.064 0.085 0.145}]]
    list [dict get $x status] [::studytest::near [dict get $x slew] [::studytest::logAt 160 320 0.25]]
} -result {crossed 1}

test study-2.3 {crossing exactly at a run gives that run's slew} -body {
    set x [::clash::study::crossing [::studytest::curve {0.011 0.023 0.037 0.10 0.12 0.14 0.16}]]
    list [dict get $x status] [dict get $x slew]
} -result {crossed 40}

test study-2.4 {just below 10% at the greatest slew: not crossed, stated as such} -body {
    dict get [::clash::study::crossing [::studytest::curve {0.011 0.023 0.037 0.052 0.064 0.085 0.0999999}]] status
} -result {not crossed up to 320 ps}

test study-2.5 {just above 10% at the greatest slew: crossed near 320 ps} -body {
    set x [::clash::study::crossing [::studytest::curve {0.011 0.023 0.037 0.052 0.064 0.085 0.1000001}]]
    list [dict get $x status] [expr {[dict get $x slew] > 319.99 && [dict get $x slew] < 320}]
} -result {crossed 1}

test study-2.6 {never crossed} -body {
    set x [::clash::study::crossing [::studytest::curve {0.001 0.002 0.004 0.008 0.016 0.032 0.064}]]
    list [dict get $x status] [dict get $x slew] [dict get $x events]
} -result {{not crossed up to 320 ps} {} {}}

test study-2.7 {a curve above 10% at the smallest slew says so} -body {
    set x [::clash::study::crossing [::studytest::curve {0.21 0.19 0.17 0.15 0.13 0.12 0.11}]]
    list [dict get $x status] [dict get $x slew] [dict get $x events]
} -result {{at or above 10% at the smallest slew, 5 ps} {} {}}

test study-2.8 {a curve at exactly 10% at the smallest slew is at the limit there} -body {
    dict get [::clash::study::crossing [::studytest::curve {0.10 0.09 0.08 0.07 0.06 0.05 0.04}]] status
} -result {at or above 10% at the smallest slew, 5 ps}

test study-2.9 {just below 10% at the smallest slew: crossed in the first interval} -body {
    set x [::clash::study::crossing [::studytest::curve {0.0999999 0.11 0.12 0.13 0.14 0.15 0.16}]]
    list [dict get $x status] [expr {[dict get $x slew] > 5 && [dict get $x slew] < 5.001}]
} -result {crossed 1}

test study-2.10 {a curve that crosses down again: the up crossing (the least slew) is reported, both listed} -body {
    set x [::clash::study::crossing [::studytest::curve {0.02 0.05 0.08 0.12 0.11 0.09 0.05}]]
    lassign [dict get $x events] up down
    list [dict get $x status] [::studytest::near [dict get $x slew] [::studytest::logAt 20 40 0.5]] \
	[lindex $up 0] [lindex $down 0] [::studytest::near [lindex $down 1] [::studytest::logAt 80 160 0.5]]
} -result {crossed 1 up down 1}

test study-2.11 {two up crossings: the least is reported, points given in either order} -body {
    set pts [::studytest::curve {0.02 0.14 0.06 0.07 0.08 0.12 0.13}]
    set a [::clash::study::crossing $pts]
    set b [::clash::study::crossing [lreverse $pts]]
    list [expr {$a eq $b}] [::studytest::near [dict get $a slew] [::studytest::logAt 5 10 [expr {0.08 / 0.12}]]] \
	[lmap e [dict get $a events] {lindex $e 0}]
} -result {1 1 {up down up}}

test study-2.12 {two up crossings, the first at a greater slew than in 2.11: the least is reported, either order} -body {
    set pts [::studytest::curve {0.02 0.06 0.07 0.08 0.12 0.05 0.13}]
    set a [::clash::study::crossing $pts]
    set b [::clash::study::crossing [lreverse $pts]]
    list [expr {$a eq $b}] [::studytest::near [dict get $a slew] [::studytest::logAt 40 80 0.5]]
} -result {1 1}

test study-2.13 {a run without a ratio before the crossing: not determined} -body {
    dict get [::clash::study::crossing [::studytest::curve {0.02 - 0.06 0.08 0.12 0.13 0.14}]] status
} -result {not determined: no Ps/Pa at 10 ps (Pa <= 0)}

test study-2.14 {a run without a ratio after the crossing leaves the crossing} -body {
    set x [::clash::study::crossing [::studytest::curve {0.02 0.04 0.06 0.08 0.12 - 0.14}]]
    list [dict get $x status] [::studytest::near [dict get $x slew] [::studytest::logAt 40 80 0.5]]
} -result {crossed 1}

test study-2.15 {a run without a ratio and no crossing: not determined} -body {
    dict get [::clash::study::crossing [::studytest::curve {0.02 0.03 0.04 0.05 0.06 0.07 -}]] status
} -result {not determined: no Ps/Pa at 320 ps (Pa <= 0)}

test study-2.16 {a garbled ratio is an error} -body {
    ::clash::study::crossing [::studytest::curve {0.02 0.03 x0.04 0.05 0.06 0.07 0.08}]
} -returnCodes error -errorCode {CLASH STUDY VALUE x0.04} -match glob -result {*neither a number*}

test study-2.17 {a slew given twice is an error} -body {
    ::clash::study::crossing {{5 0.01} {10 0.02} {10 0.03}}
} -returnCodes error -errorCode {CLASH STUDY POINTS 10} -match glob -result {*twice*}

test study-2.18 {no points is an error} -body {
    ::clash::study::crossing {}
} -returnCodes error -errorCode {CLASH STUDY POINTS EMPTY} -result {a curve with no points}

test study-2.19 {a zero slew (no log) is an error} -body {
    ::clash::study::crossing {{0 0.01} {10 0.2}}
} -returnCodes error -errorCode {CLASH STUDY POINTS {0 0.01}} -match glob -result {*positive slew*}

test study-2.20 {crossings: one row per curve, leakage removed and included} -body {
    set x [::clash::study::crossings [::studytest::rows]]
    list [llength $x] [lsort -unique [lmap r $x {dict get $r status_noleak}]] \
	[lsort -unique [lmap r $x {dict get $r status}]]
} -result {6 crossed crossed}

test study-2.21 {crossings: reversed rows give the same crossings, curves in reverse order} -body {
    set rows [::studytest::rows]
    expr {[::clash::study::crossings $rows] eq [lreverse [::clash::study::crossings [lreverse $rows]]]}
} -result 1

# --- TSV writer and reader ------------------------------------------------

test study-3.1 {points: written and read back, every value as written} -body {
    set rows [::studytest::rows 20]
    set f [::studytest::write pspa.tsv [::clash::study::tsvText {{made by: a test}} \
	$::clash::study::pointCols $rows]]
    set back [::clash::study::readPoints $f]
    set same 1
    foreach a $rows b $back {
	foreach k $::clash::study::pointCols {
	    set va [dict get $a $k]
	    set vb [dict get $b $k]
	    if {!($va eq $vb || ([string is double -strict $va] && $va == $vb))} {set same 0}
	}
    }
    list [llength $back] $same [lindex [lindex [::clash::study::readTsv $f] 0] 0]
} -result {42 1 {{made by: a test}}}

test study-3.2 {points read back give the same crossings} -body {
    set rows [::studytest::rows 20]
    set f [::studytest::write pspa.tsv [::clash::study::tsvText {} $::clash::study::pointCols $rows]]
    expr {[::clash::study::crossings [::clash::study::readPoints $f]] eq [::clash::study::crossings $rows]}
} -result 1

test study-3.3 {a missing file is an error} -body {
    ::clash::study::readPoints [file join [::clashtest::tmpdir study-missing] pspa.tsv]
} -returnCodes error -errorCode {CLASH STUDY FILE *} -match glob -result {can't read *}

test study-3.4 {a row with a field removed is an error} -body {
    set text [::clash::study::tsvText {} $::clash::study::pointCols [::studytest::rows]]
    set lines [split $text \n]
    lset lines 5 [join [lrange [split [lindex $lines 5] \t] 0 end-1] \t]
    ::clash::study::readPoints [::studytest::write pspa.tsv [join $lines \n]]
} -returnCodes error -errorCode {CLASH STUDY TSV *} -match glob -result {*13 fields, the header 14}

test study-3.5 {a garbled figure is an error} -body {
    set text [::clash::study::tsvText {} $::clash::study::pointCols [::studytest::rows]]
    set lines [split $text \n]
    set f [split [lindex $lines 3] \t]
    lset f 9 0.1x2
    lset lines 3 [join $f \t]
    ::clash::study::readPoints [::studytest::write pspa.tsv [join $lines \n]]
} -returnCodes error -errorCode {CLASH STUDY TSV * Ps_fJ 0.1x2} -match glob -result {*Ps_fJ is "0.1x2", not a number}

test study-3.6 {a file with other columns is an error} -body {
    set cols [lreplace $::clash::study::pointCols 8 8 Pa]
    set rows [lmap r [::studytest::rows] {dict set r Pa [dict get $r Pa_fJ]}]
    ::clash::study::readPoints [::studytest::write pspa.tsv [::clash::study::tsvText {} $cols $rows]]
} -returnCodes error -errorCode {CLASH STUDY TSV * columns} -match glob -result {*columns*}

test study-3.7 {a file of comments only (no header row) is an error} -body {
    ::clash::study::readPoints [::studytest::write pspa.tsv "# made by: a test\n"]
} -returnCodes error -errorCode {CLASH STUDY TSV * header} -match glob -result {*without a header row}

test study-3.8 {a tab inside a value is an error, not a shifted column} -body {
    ::clash::study::tsvText {} {a b} [list [dict create a "x\ty" b 1]]
} -returnCodes error -errorCode {CLASH STUDY TSV *} -match glob -result {*tab or a line break*}

test study-3.9 {two tables separated by a blank line read as two} -body {
    set text "[::clash::study::tsvText {first} {a b} [list {a 1 b 2}]]\n[::clash::study::tsvText {second} {c} [list {c x} {c y}]]"
    lmap t [::clash::study::readTsv [::studytest::write two.tsv $text]] {list [lindex $t 0] [lindex $t 1] [llength [lindex $t 2]]}
} -result {{first {a b} 1} {second c 2}}

test study-3.10 {numbers are written to 4 significant digits, text as it is} -body {
    ::clash::study::tsvText {} {a b c} [list [dict create a 0.0123456 b {hidden CLK} c -]]
} -result "a\tb\tc\n0.01235\thidden CLK\t-\n"

# --- The SVG plot --------------------------------------------------------

test study-4.1 {the XML checker passes a well-formed text and names each garbled one} -body {
    set good {<!-- c --><svg a="1"><g><line b='2'/><text>x &amp; y &#65;</text></g></svg>}
    list [::studytest::wellFormed $good] \
	[::studytest::wellFormed {<svg><g></svg>}] \
	[::studytest::wellFormed {<svg><text>a & b</text></svg>}] \
	[::studytest::wellFormed {<svg a="1" a="2"/>}] \
	[::studytest::wellFormed {<svg/><svg/>}] \
	[::studytest::wellFormed {<!-- a -- b --><svg/>}] \
	[::studytest::wellFormed {<svg x="<"/>}] \
	[::studytest::wellFormed {<svg>}] \
	[::studytest::wellFormed {text<svg/>}]
} -result {ok {end tag </svg> does not close <g>} {bad & in text near offset 11} {attribute a twice in <svg>} {a second root element <svg>} {-- inside a comment at 0} {bad tag at 0: <svg x="<"/>} {unclosed <svg>} {text outside the root near offset 0}}

test study-4.2 {the plot is well-formed XML (labels holding & and <)} -body {
    ::studytest::wellFormed [::clash::study::svg [::clash::study::PlotSpec [::studytest::rows] "bin/clash pspa -- test"]]
} -result ok

test study-4.3 {one polyline per curve, seven points each, one legend line each} -body {
    set text [::clash::study::svg [::clash::study::PlotSpec [::studytest::rows] test]]
    set pts [lmap {- p} [regexp -all -inline {<polyline [^>]*points="([^"]*)"} $text] {llength $p}]
    list [::studytest::curveGroups $text] $pts [regexp -all {<line x1="655"} $text]
} -result {{1 1 1 1 1 1} {7 7 7 7 7 7} 6}

test study-4.4 {a run without a ratio breaks its curve into two polylines} -body {
    set text [::clash::study::svg [::clash::study::PlotSpec [::studytest::rows 40] test]]
    ::studytest::curveGroups $text
} -result {2 2 2 2 2 2}

test study-4.5 {a dotted line at 10%, log slew axis with ticks at the seven slews} -body {
    set text [::clash::study::svg [::clash::study::PlotSpec [::studytest::rows] test]]
    regexp {<line class="limit" x1="[^"]*" y1="([^"]*)"[^>]*stroke-dasharray="1 4"} $text -> y
    set ticks [lmap {- t} [regexp -all -inline {<text x="[^"]*" y="538.0" text-anchor="middle">([^<]*)</text>} $text] {set t}]
    set spec [::clash::study::PlotSpec [::studytest::rows] test]
    lassign [::clash::study::yAxis [concat {*}[lmap c [dict get $spec curves] {lmap p [dict get $c points] {lindex $p 1}}]] 10.0] lo hi
    list [::studytest::onPlot $y [expr {50.0 + 470.0 * ($hi - 10.0) / ($hi - $lo)}]] $ticks \
	[regexp {>input slew[^<]*log scale\)<} $text] [regexp {>Ps/Pa, leakage term removed \(%\)<} $text]
} -result {1 {5 10 20 40 80 160 320} 1 1}

test study-4.6 {log slew axis: 40 ps in the middle, off the grid and in the last interval} -body {
    set g [dict create left 70.0 top 50.0 w 560.0 h 470.0 xlo 5 xhi 320 ylo 0.0 yhi 20.0]
    list [::clash::study::X $g 5] [::clash::study::X $g 40] [::clash::study::X $g 320] \
	[::studytest::onPlot [::clash::study::X $g 226.2741699796952] [expr {70.0 + 560.0 * 5.5 / 6}]] \
	[::studytest::onPlot [::clash::study::X $g 14.142135623730951] [expr {70.0 + 560.0 * 1.5 / 6}]]
} -result {70.00 350.00 630.00 1 1}

test study-4.7 {y axis: the greatest value is covered, values in either order} -body {
    list [::clash::study::yAxis {3.0 25.0} 10.0] [::clash::study::yAxis {25.0 3.0} 10.0]
} -result {{0.0 25.0 5.0} {0.0 25.0 5.0}}

test study-4.8 {y axis: the least (negative) value is covered, values in either order} -body {
    list [::clash::study::yAxis {-3.0 4.0} 10.0] [::clash::study::yAxis {4.0 -3.0} 10.0]
} -result {{-4.0 10.0 2.0} {-4.0 10.0 2.0}}

test study-4.9 {y axis: all values below the limit still show the 10% line} -body {
    ::clash::study::yAxis {0.5 1.0} 10.0
} -result {0.0 10.0 2.0}

test study-4.10 {a garbled value in a curve is an error, not a gap} -body {
    ::clash::study::svg [dict create made t title t xlabel x ylabel y xticks {5 320} limit 10.0 \
	curves [list [dict create label a colour #000 dash {} points {{5 1.0} {320 x}}]]]
} -returnCodes error -errorCode {CLASH STUDY VALUE x} -match glob -result {*neither a number*}

# --- Rows from the run's result ---------------------------------------------

# ::studytest::meas --
#	A made-up edge deck result (pw_* as power::measLines names them).
proc ::studytest::meas {qvdd qcb} {
    return [dict create pw_qvdd $qvdd pw_qvss 2.0e-15 pw_qcb $qcb pw_ivdd 1.0e-9 \
	pw_icb 1.0e-10 pw_t0 1.1e-9 pw_t1 1.6e-9]
}

test study-5.1 {edge rows: Pa, Ps and ratios from power::results, leakage term taken off, fJ and ps} -body {
    set m [dict create pw_ivdd 1.0e-7 pw_icb 2.0e-8]
    set res [dict create vdd 0.7 edge [list \
	[dict create outputRise 1 slew 40 load 5.76 meas [dict merge [::studytest::meas 4.0e-15 0.2e-15] $m]] \
	[dict create outputRise 0 slew 80 load 5.76 meas [dict merge [::studytest::meas 1.0e-15 0.3e-15] $m]]]]
    set rows [::clash::study::EdgeRows R {cellName C clock CLK} $res]
    lmap r $rows {concat [lmap k {flavour cell arc edge when slew_ps load_fF} {dict get $r $k}] \
	[lmap k {tau_ps Pa_fJ Ps_fJ Ps_over_Pa Pa_noleak_fJ Ps_noleak_fJ Ps_over_Pa_noleak} {
	    format %.5g [dict get $r $k]
	}]}
} -result {{R C clock_to_output rise - 40 5.76 500 2.8 0.14 0.05 2.765 0.133 0.048101} {R C clock_to_output fall - 80 5.76 500 0.7 0.21 0.3 0.665 0.203 0.30526}}

test study-5.2 {hidden rows: the clock's edges only, one row per slew, - where there is no ratio} -body {
    set e [dict create tau {rise {406.25 700}} Pa {rise {1.0 2.0}} Ps {rise {0.01 0.3}} \
	Pa_noleak {rise {0.9 1.9}} Ps_noleak {rise {0.009 0.29}} \
	ratio {rise {0.01 0.15}} ratio_noleak {rise {{} 0.1526}} Ps2 {rise {0.1 0.2}}]
    set res [dict create slews {5 240} hidden [dict create CLK [dict create {(D * !QN)} $e] \
	D [dict create {(CLK)} $e]]]
    lmap r [::clash::study::HiddenRows SL {cellName C clock CLK} $res] {
	lmap k {flavour arc edge when slew_ps load_fF Ps_over_Pa_noleak} {dict get $r $k}
    }
} -result {{SL {hidden CLK} rise {(D * !QN)} 5 0 -} {SL {hidden CLK} rise {(D * !QN)} 240 0 0.1526}}

test study-5.3 {hidden rows: no hidden entry for the clock is an error} -body {
    ::clash::study::HiddenRows R {cellName C clock CLK} [dict create slews {5} hidden [dict create D {}]]
} -returnCodes error -errorCode {CLASH STUDY HIDDEN CLK} -match glob -result {*clock pin CLK}

# --- The command line (no ngspice: each case stops before a run) ----------

# ::studytest::run --
#	Run bin/clash; returns {exit-code output}.
proc ::studytest::run {args} {
    set code 0
    try {
	set out [exec [info nameofexecutable] [file join $::clashTop bin clash] {*}$args 2>@1]
    } trap {CHILDSTATUS} {out opts} {
	set code [lindex [dict get $opts -errorcode] 2]
	regsub {\nchild process exited abnormally$} $out {} out
    }
    return [list $code $out]
}

test study-6.1 {help lists pspa and its options} -body {
    lassign [::studytest::run help] code out
    list $code [regexp {pspa:.*-cell.*-flavours.*-corner.*-out.*-jobs.*-sim} $out]
} -result {0 1}

test study-6.2 {an unknown flavour: error, nothing written} -body {
    set out [::clashtest::tmpdir study-cli-flavour]
    lassign [::studytest::run pspa -flavours {R XL} -out $out] code msg
    list $code $msg [glob -nocomplain -directory $out *]
} -result {1 {clash: pspa: -flavours "R XL": "XL" is not a flavour (R, L or SL)} {}}

test study-6.3 {no flavour: error, nothing written} -body {
    set out [::clashtest::tmpdir study-cli-none]
    lassign [::studytest::run pspa -flavours {} -out $out] code msg
    list $code $msg [glob -nocomplain -directory $out *]
} -result {1 {clash: pspa: -flavours "": names no flavour (R, L or SL)} {}}

test study-6.4 {a corner not built (the made-up nokit): error, nothing written} -body {
    set out [::clashtest::tmpdir study-cli-corner]
    lassign [::studytest::run pspa -corner nokit -out $out] code msg
    list $code [string match {*corner "nokit" is not built*} $msg] [glob -nocomplain -directory $out *]
} -result {1 1 {}}

test study-6.5 {an unknown option is an error} -body {
    ::studytest::run pspa -flavour R
} -match glob -result {1 {clash: pspa: unknown option "-flavour"*}}

# --- The committed sample ------------------------------------------------

test study-7.1 {the sample TSV: command in its first line, crossings and points read back} -body {
    set f [file join $::clashTop samples pspa_DFFHQNx1_TT.tsv]
    set fh [open $f r]
    gets $fh first
    close $fh
    lassign [::clash::study::readTsv $f] cross pts
    list [regexp {^# made by: bin/clash pspa .* at commit \S+} $first] \
	[expr {[lindex $cross 1] eq $::clash::study::crossCols}] [llength [lindex $cross 2]] \
	[expr {[lindex $pts 1] eq $::clash::study::pointCols}] \
	[lsort -unique -real [lmap r [lindex $pts 2] {dict get $r slew_ps}]]
} -result {1 1 24 1 {10 40 160}}

test study-7.2 {the sample SVG: well-formed, the command in its first line, one polyline per crossing row} -body {
    set f [open [file join $::clashTop samples pspa_DFFHQNx1_TT.svg] r]
    set text [read $f]
    close $f
    list [::studytest::wellFormed $text] [regexp {^<!-- made by: bin/clash pspa [^\n]* at commit \S+[^\n]*-->\n<svg } $text] \
	[llength [::studytest::curveGroups $text]] [lsort -unique [::studytest::curveGroups $text]]
} -result {ok 1 24 1}

cleanupTests
