# gates-accuracy.test --
#	Tests of the two accuracy gates of ::clash::check: unseen points (gate
#	d) and the timed flop -> flop path (gate e).  Groups:
#	  1  the verdict on made-up numbers, the unseen bound (5% or 2 ps)
#	  2  the verdict on made-up numbers, the path bound (10%)
#	  3  the limits and SDC against the specification's values; the
#	     unseen points' grid (read from the arc's tables in the Liberty)
#	     and the rule that draws the points inside it, on the kit's 7x7
#	     grid and the 3x3 sub-grid; grids and libraries it refuses
#	  4  the strict parsers of OpenSTA's output, on a real run, garbled
#	  5  the gates run on the kit's Liberty; missing and garbled inputs
#	  6  unseen points of the latches DHLx1 and DLLx1 (CLK -> Q at the
#	     opening edge; D -> Q with the enable held active) on CLASH_LIB
#	  7  the timed path flop -> transparent latch -> flop on CLASH_LIB
#	Group 5 runs OpenSTA and ngspice (5 ngspice decks, cached by deck hash
#	under build/test/check-sim, or $CLASH_OUT/sim).  Groups 6 and 7 take the library from env
#	CLASH_LIB (as gates-lib.test; else $CLASH_OUT/clash_R_TT.lib, else
#	build/clash_R_TT.lib) and run 16 + 1 ngspice decks; a CLASH_LIB without
#	the latch cells fails them with the check's message (nothing is
#	skipped).
source [file join [file dirname [info script]] helpers.tcl]
::clashtest::simSetup check

namespace eval ::clashtest::acc {}

# ::clashtest::acc::rows --
#	Rows {name value ref} with value = ref * (1 + f) for each ref.
proc ::clashtest::acc::rows {refs f} {
    set out {}
    set i 0
    foreach r $refs {
	lappend out [list p[incr i] [expr {$r * (1 + $f)}] $r]
    }
    return $out
}

# ::clashtest::acc::verdictOf --
#	pass and worst of a verdict, as a two-element list.
proc ::clashtest::acc::verdictOf {rows rel abs} {
    set v [::clash::check::verdict $rows $rel $abs]
    return [list [dict get $v pass] [dict get $v worst]]
}

set U_REL $::clash::check::unseenRel
set U_ABS $::clash::check::unseenAbs
set P_REL $::clash::check::pathRel
set P_ABS $::clash::check::pathAbs
# Sixteen made-up reference values (ps): four points x four quantities,
# all above 40 ps so the 5% term is the larger one.
set REFS {68.8 69.1 45.1 47.2 124.5 121.6 115.1 95.5 153.7 147.4 166.8 135.0 73.3 73.7 52.3 51.8}
set EPS 1e-6

# --- 1: unseen bound, made-up numbers ---------------------------------

test gates-accuracy-1.1 {rows 1% off and one 3% off pass; the worst is the 3% one} -body {
    set rows [::clashtest::acc::rows $REFS 0.01]
    lset rows 6 1 [expr {115.1 * 0.97}]
    ::clashtest::acc::verdictOf $rows $U_REL $U_ABS
} -result {1 p7}

test gates-accuracy-1.2 {one value 5% + eps too high fails, the rest pass} -body {
    set rows [::clashtest::acc::rows $REFS 0.0]
    lset rows 5 1 [expr {121.6 * (1 + $U_REL) + $EPS}]
    ::clashtest::acc::verdictOf $rows $U_REL $U_ABS
} -result {0 p6}

test gates-accuracy-1.3 {one value 5% + eps too low fails, the rest pass} -body {
    set rows [::clashtest::acc::rows $REFS 0.0]
    lset rows 9 1 [expr {147.4 * (1 - $U_REL) - $EPS}]
    ::clashtest::acc::verdictOf $rows $U_REL $U_ABS
} -result {0 p10}

test gates-accuracy-1.4 {5% - eps on either side passes} -body {
    set hi [::clashtest::acc::rows $REFS 0.0]
    lset hi 9 1 [expr {147.4 * (1 + $U_REL) - $EPS}]
    set lo [::clashtest::acc::rows $REFS 0.0]
    lset lo 9 1 [expr {147.4 * (1 - $U_REL) + $EPS}]
    list [::clashtest::acc::verdictOf $hi $U_REL $U_ABS] [::clashtest::acc::verdictOf $lo $U_REL $U_ABS]
} -result {{1 p10} {1 p10}}

test gates-accuracy-1.5 {a 20 ps value: 2 ps + eps fails on both sides, 2 ps - eps passes} -body {
    set out {}
    foreach d [list [expr {2.0 + $EPS}] [expr {-2.0 - $EPS}] [expr {2.0 - $EPS}] [expr {-2.0 + $EPS}]] {
	set rows [::clashtest::acc::rows $REFS 0.0]
	lappend rows [list small [expr {20.0 + $d}] 20.0]
	lappend out [::clashtest::acc::verdictOf $rows $U_REL $U_ABS]
    }
    set out
} -result {{0 small} {0 small} {1 small} {1 small}}

test gates-accuracy-1.6 {the bound is the larger term: 5% of 100 ps is 5 ps, not 2 ps} -body {
    list [dict get [::clash::check::pointError 104.9 100.0 $U_REL $U_ABS] ok] \
	[dict get [::clash::check::pointError 30.0 28.5 $U_REL $U_ABS] bound]
} -result {1 2.0}

test gates-accuracy-1.7 {worst of unequal rows, both orders (min and max swapped would differ)} -body {
    set a {a 103.0 100.0}
    set b {b 101.0 100.0}
    set c {c 98.0 100.0}
    list [::clashtest::acc::verdictOf [list $a $b $c] $U_REL $U_ABS] \
	[::clashtest::acc::verdictOf [list $c $b $a] $U_REL $U_ABS] \
	[::clashtest::acc::verdictOf [list $b $c] $U_REL $U_ABS] \
	[::clashtest::acc::verdictOf [list $c $b] $U_REL $U_ABS]
} -result {{1 a} {1 a} {1 c} {1 c}}

test gates-accuracy-1.8 {worst of unequal failing rows, both orders} -body {
    set a {a 110.0 100.0}
    set b {b 80.0 100.0}
    list [::clashtest::acc::verdictOf [list $a $b] $U_REL $U_ABS] \
	[::clashtest::acc::verdictOf [list $b $a] $U_REL $U_ABS]
} -result {{0 b} {0 b}}

test gates-accuracy-1.9 {nothing to judge is an error} -body {
    ::clash::check::verdict {} $U_REL $U_ABS
} -returnCodes error -errorCode {CLASH CHECK EMPTY} -match glob -result *

test gates-accuracy-1.10 {a value that is not a number is an error} -body {
    ::clash::check::verdict {{a NaN 1.0}} $U_REL $U_ABS
} -returnCodes error -errorCode {CLASH CHECK VALUE NaN} -match glob -result *

test gates-accuracy-1.11 {a reference that is not positive is an error} -body {
    ::clash::check::pointError 1.0 0.0 $U_REL $U_ABS
} -returnCodes error -errorCode {CLASH CHECK VALUE 0.0} -match glob -result *

# --- 2: path bound, made-up numbers -----------------------------------

test gates-accuracy-2.1 {path: 10% + eps too high or too low fails, one edge of two} -body {
    list [::clashtest::acc::verdictOf [list {rise 50.0 50.0} [list fall [expr {48.0 * (1 + $P_REL) + $EPS}] 48.0]] $P_REL $P_ABS] \
	[::clashtest::acc::verdictOf [list [list rise [expr {50.0 * (1 - $P_REL) - $EPS}] 50.0] {fall 48.0 48.0}] $P_REL $P_ABS]
} -result {{0 fall} {0 rise}}

test gates-accuracy-2.2 {path: 10% - eps on either side passes} -body {
    list [::clashtest::acc::verdictOf [list [list rise [expr {50.0 * (1 + $P_REL) - $EPS}] 50.0] {fall 48.0 48.0}] $P_REL $P_ABS] \
	[::clashtest::acc::verdictOf [list {rise 50.0 50.0} [list fall [expr {48.0 * (1 - $P_REL) + $EPS}] 48.0]] $P_REL $P_ABS]
} -result {{1 rise} {1 fall}}

test gates-accuracy-2.3 {path: no absolute floor, 1 ps off a 5 ps path fails} -body {
    ::clashtest::acc::verdictOf {{rise 6.0 5.0}} $P_REL $P_ABS
} -result {0 rise}

test gates-accuracy-2.4 {path: worst of unequal edges, both orders} -body {
    list [::clashtest::acc::verdictOf {{rise 52.0 50.0} {fall 49.0 50.0}} $P_REL $P_ABS] \
	[::clashtest::acc::verdictOf {{fall 49.0 50.0} {rise 52.0 50.0}} $P_REL $P_ABS]
} -result {{1 rise} {1 rise}}

# --- 3: limits, points and SDC against the specification --------------

test gates-accuracy-3.1 {limits are the specification's: 5% or 2 ps (unseen), 10% (paths)} -body {
    list $::clash::check::unseenRel $::clash::check::unseenAbs $::clash::check::pathRel $::clash::check::pathAbs
} -result {0.05 2.0 0.10 0.0}

test gates-accuracy-3.2 {the path's SDC: zero input and output delays, no derates, a propagated clock} -body {
    set s [::clash::check::readSdc [::clashtest::case path.sdc]]
    list [dict get $s clock] [dict get $s propagated] [dict get $s transition] \
	[dict get $s inputDelay] [dict get $s outputDelay] [dict get $s derates] [dict get $s load]
} -result {{name clk period 1000 port CLK} 1 {CLK 20} {D 0} {QN 0} {} {QN 1.0}}

test gates-accuracy-3.3 {an SDC with a derate, a non-zero delay or an unknown command is refused} -body {
    set d [::clashtest::tmpdir check-sdc]
    set base [::clash::check::readSdc [::clashtest::case path.sdc]]
    set out {}
    foreach {name extra} {
	derate {set_timing_derate -late 1.05}
	delay {set_input_delay 5 -clock clk [get_ports D]}
	unknown {set_max_delay 100 -to [get_ports QN]}
    } {
	set f [open [file join $d $name.sdc] w]
	puts $f "create_clock -name clk -period 1000 \[get_ports CLK\]"
	puts $f "set_propagated_clock \[get_clocks clk\]\nset_input_transition 20 \[get_ports CLK\]"
	puts $f "set_load 1.0 \[get_ports QN\]\n$extra"
	close $f
	try {
	    ::clash::check::SdcSpec [::clash::check::readSdc [file join $d $name.sdc]] $name.sdc
	    lappend out $name-accepted
	} trap {CLASH CHECK} {msg opts} {
	    lappend out [lrange [dict get $opts -errorcode] 0 2]
	}
    }
    set out
} -result {{CLASH CHECK SDC} {CLASH CHECK SDC} {CLASH CHECK PARSE}}

# The kit's Liberty (its DFFHQNx1 CLK -> QN grid is 7x7) and the 3x3
# sub-grid CI characterises some cells on (slews in ps, loads in fF).
set KITLIB [::clashtest::kit seqlib-R-TT]
set CELL DFFHQNx1_ASAP7_75t_R
set GRID3 {slews {10 40 160} loads {1.44 5.76 23.04}}

# ::clashtest::acc::place --
#	Where a point {slew load} lies in a grid: {i fs j fl}, the index of
#	the interval holding it on each axis (-1 where none) and its
#	geometric fraction there (two decimals).
proc ::clashtest::acc::place {p grid} {
    set out {}
    foreach v $p axis {slews loads} {
	set g [dict get $grid $axis]
	set i -1
	set f {}
	for {set k 0} {$k < [llength $g] - 1} {incr k} {
	    lassign [lrange $g $k $k+1] a b
	    if {$v > $a && $v < $b} {
		set i $k
		set f [format %.2f [expr {log($v / $a) / log($b / $a)}]]
	    }
	}
	lappend out $i $f
    }
    return $out
}

# ::clashtest::acc::lastBoth --
#	How many points lie in the last interval of both axes of the grid.
proc ::clashtest::acc::lastBoth {points grid} {
    set n 0
    foreach p $points {
	if {[lindex $p 0] > [lindex [dict get $grid slews] end-1]
		&& [lindex $p 1] > [lindex [dict get $grid loads] end-1]} {
	    incr n
	}
    }
    return $n
}

# ::clashtest::acc::offGridOf --
#	offGrid on each point alone: "ok" or "refused" per point.
proc ::clashtest::acc::offGridOf {points grid} {
    lmap p $points {
	try {
	    ::clash::check::offGrid [list $p] $grid
	    string cat ok
	} trap {CLASH CHECK POINT} {} {
	    string cat refused
	}
    }
}

test gates-accuracy-3.4 {the unseen points of the kit's 7x7 grid (DFFHQNx1 CLK -> QN) and of the 3x3 sub-grid: four each, off the grid in both axes, two in the last interval of both} -body {
    set out {}
    foreach g [list [::clash::check::libGrid $KITLIB $CELL QN CLK] $GRID3] {
	set pts [::clash::check::offGrid [::clash::check::gridPoints $g] $g]
	lappend out [llength $pts] [::clashtest::acc::lastBoth $pts $g]
    }
    set out
} -result {4 2 4 2}

test gates-accuracy-3.5 {a point on a grid line or outside the grid is refused, on the 3x3 and the 7x7 grid; just inside a line passes} -body {
    set g7 [::clash::check::libGrid $KITLIB $CELL QN CLK]
    list [::clashtest::acc::offGridOf {{40 3.0} {25 5.76} {200 3.0} {25 0.5} {160 3.0} {10 3.0} {25 23.04}} $GRID3] \
	[::clashtest::acc::offGridOf {{20 3.0} {25 2.88} {400 3.0} {25 0.5} {320 3.0} {5 3.0} {25 46.08}} $g7] \
	[::clashtest::acc::offGridOf {{39.999 3.0} {40.001 3.0} {25 5.7599} {25 5.7601}} $GRID3] \
	[::clashtest::acc::offGridOf {{5.001 0.7201} {319.99 46.07}} $g7]
} -result {{refused refused refused refused refused refused refused} {refused refused refused refused refused refused refused} {ok ok ok ok} {ok ok}}

test gates-accuracy-3.6 {a Liberty whose slew thresholds are not 10-90% is refused} -body {
    set d [::clashtest::tmpdir check-thr]
    set f [open [file join $d thr.lib] w]
    puts $f "library (thr) \{"
    foreach a {input_threshold_pct output_threshold_pct} {
	foreach e {rise fall} {puts $f "  ${a}_$e : 50;"}
    }
    foreach e {rise fall} {puts $f "  slew_lower_threshold_pct_$e : 20;\n  slew_upper_threshold_pct_$e : 80;"}
    puts $f "  slew_derate_from_library : 1;\n\}"
    close $f
    ::clash::check::libThresholds [file join $d thr.lib]
} -returnCodes error -errorCode {CLASH CHECK THRESHOLD *} -match glob -result *

test gates-accuracy-3.7 {the rule's points: the kit's 7x7 grid (x1 and x2 loads) and the 3x3 sub-grid} -body {
    list [::clash::check::gridPoints [::clash::check::libGrid $KITLIB $CELL QN CLK]] \
	[::clash::check::gridPoints [::clash::check::libGrid $KITLIB DFFHQNx2_ASAP7_75t_R QN CLK]] \
	[::clash::check::gridPoints $GRID3]
} -result {{{7.071 1.018} {190.3 27.4} {269.1 38.75} {49.25 0.8864}} {{7.071 2.036} {190.3 54.8} {269.1 77.5} {49.25 1.773}} {{20.0 2.88} {56.57 8.146} {113.1 16.29} {60.63 2.183}}}

test gates-accuracy-3.8 {the rule's intervals and geometric fractions: first interval of both at 0.5, last of both at 0.25 and 0.75, middle slew / first load at 0.3 (7x7: slew interval 3 of 0-5; 3x3: 1 of 0-1)} -body {
    set out {}
    foreach g [list [::clash::check::libGrid $KITLIB $CELL QN CLK] $GRID3] {
	lappend out [lmap p [::clash::check::gridPoints $g] {::clashtest::acc::place $p $g}]
    }
    set out
} -result {{{0 0.50 0 0.50} {5 0.25 5 0.25} {5 0.75 5 0.75} {3 0.30 0 0.30}} {{0 0.50 0 0.50} {1 0.25 1 0.25} {1 0.75 1 0.75} {1 0.30 0 0.30}}}

test gates-accuracy-3.9 {the grid is read from the arc's tables: the kit's DFFHQNx1 CLK -> QN and DHLx1 D -> Q, a 3x3 CLASH library's, a made-up library's template} -body {
    list [::clash::check::libGrid $KITLIB $CELL QN CLK] \
	[::clash::check::libGrid $KITLIB DHLx1_ASAP7_75t_R Q D] \
	[::clash::check::libGrid [::clashtest::case dff_test.lib] $CELL QN CLK]
} -result {{slews {5.0 10.0 20.0 40.0 80.0 160.0 320.0} loads {0.72 1.44 2.88 5.76 11.52 23.04 46.08}} {slews {5.0 10.0 20.0 40.0 80.0 160.0 320.0} loads {0.72 1.44 2.88 5.76 11.52 23.04 46.08}} {slews {10.0 40.0 160.0} loads {1.0 4.0 16.0}}}

# ::clashtest::acc::gridLib --
#	tests/cases/dff_test.lib with each {from to} of edits replaced (every
#	from must occur), written to a scratch folder as name.lib.
# Returns the file's path.
proc ::clashtest::acc::gridLib {name edits} {
    set f [open [::clashtest::case dff_test.lib] r]
    set text [read $f]
    close $f
    foreach {from to} $edits {
	if {[string first $from $text] < 0} {error "gridLib $name: \"$from\" is not in dff_test.lib"}
	set text [string map [list $from $to] $text]
    }
    set d [file join [::clashtest::tmpdir check-grid-$name]]
    set out [open [file join $d $name.lib] w]
    puts -nonewline $out $text
    close $out
    return [file join $d $name.lib]
}

# ::clashtest::acc::gridOf --
#	libGrid of DFFHQNx1 pin -> QN on a library: "ok" or the errorcode's
#	first four words.
proc ::clashtest::acc::gridOf {lib {pin CLK}} {
    try {
	::clash::check::libGrid $lib DFFHQNx1_ASAP7_75t_R QN $pin
	return ok
    } trap {CLASH} {msg opts} {
	return [lrange [dict get $opts -errorcode] 0 3]
    }
}

# The edits of dff_test.lib the grid tests use: its delay template's
# head, and the CLK -> QN tables' values cut to their first row.
set TMPL "lu_table_template (delay_3x3) \{\n    variable_1 : input_net_transition;\n    variable_2 : total_output_net_capacitance;\n"
set ROW1 {
    {values ("40, 46, 70", "44, 50, 74", "58, 64, 88");} {values ("40, 46, 70");}
    {values ("12, 20, 52", "13, 21, 53", "16, 24, 56");} {values ("12, 20, 52");}
    {values ("38, 43, 62", "42, 47, 66", "55, 60, 79");} {values ("38, 43, 62");}
    {values ("10, 16, 42", "11, 17, 43", "14, 20, 46");} {values ("10, 16, 42");}
}

test gates-accuracy-3.10 {a library whose arc tables have one slew (no interval) is an error; so are one slew in the grid given, a zero, a decreasing axis, a missing axis} -body {
    set lib [::clashtest::acc::gridLib oneslew [list "$TMPL    index_1 (\"10, 40, 160\");" "$TMPL    index_1 (\"10\");" {*}$ROW1]]
    set out [list [::clashtest::acc::gridOf $lib]]
    foreach g {{slews {10} loads {1 2}} {slews {0 10} loads {1 2}} {slews {40 10} loads {1 2}} {slews {10 40}}
	    {slews {10 40} loads {1 x}}} {
	try {
	    ::clash::check::gridPoints $g
	    lappend out accepted
	} trap {CLASH CHECK GRID} {} {
	    lappend out refused
	}
    }
    set out
} -result {{CLASH CHECK GRID slews} refused refused refused refused refused}

test gates-accuracy-3.11 {a garbled or missing index is an error, never a default: a word in the template's index_2, its index_2 removed (3x3 values), its index_2 removed with 1-D tables, a zero load} -body {
    list [::clashtest::acc::gridOf [::clashtest::acc::gridLib garbled [list "$TMPL    index_1 (\"10, 40, 160\");\n    index_2 (\"1, 4, 16\");" "$TMPL    index_1 (\"10, 40, 160\");\n    index_2 (\"1, 4, x16\");"]]] \
	[::clashtest::acc::gridOf [::clashtest::acc::gridLib noindex [list "$TMPL    index_1 (\"10, 40, 160\");\n    index_2 (\"1, 4, 16\");" "$TMPL    index_1 (\"10, 40, 160\");"]]] \
	[::clashtest::acc::gridOf [::clashtest::acc::gridLib oned [list "$TMPL    index_1 (\"10, 40, 160\");\n    index_2 (\"1, 4, 16\");" "$TMPL    index_1 (\"10, 40, 160\");" {*}$ROW1]]] \
	[::clashtest::acc::gridOf [::clashtest::acc::gridLib zero [list "$TMPL    index_1 (\"10, 40, 160\");\n    index_2 (\"1, 4, 16\");" "$TMPL    index_1 (\"10, 40, 160\");\n    index_2 (\"0, 4, 16\");"]]]
} -result {{CLASH LIBERTY TABLE NUMBER} {CLASH LIBERTY TABLE SHAPE} {CLASH CHECK GRID cell_rise} {CLASH CHECK GRID loads}}

test gates-accuracy-3.12 {the arc's tables must agree and be readable: cell_rise's own index_2 differing, a missing table, an unknown template, the axes' variables swapped, time in ns, no timing group from the pin} -body {
    list [::clashtest::acc::gridOf [::clashtest::acc::gridLib differ [list "cell_rise (delay_3x3) \{" "cell_rise (delay_3x3) \{\n          index_2 (\"1, 5, 16\");"]]] \
	[::clashtest::acc::gridOf [::clashtest::acc::gridLib notable [list "fall_transition (delay_3x3) \{\n          values (\"10, 16, 42\", \"11, 17, 43\", \"14, 20, 46\");\n        \}" ""]]] \
	[::clashtest::acc::gridOf [::clashtest::acc::gridLib notmpl [list "cell_rise (delay_3x3)" "cell_rise (delay_9x9)"]]] \
	[::clashtest::acc::gridOf [::clashtest::acc::gridLib swapped [list "variable_1 : input_net_transition;\n    variable_2 : total_output_net_capacitance;\n    index_1 (\"10, 40, 160\");\n    index_2 (\"1, 4, 16\");\n  \}\n  lu_table_template (constraint_3x3)" "variable_1 : total_output_net_capacitance;\n    variable_2 : input_net_transition;\n    index_1 (\"10, 40, 160\");\n    index_2 (\"1, 4, 16\");\n  \}\n  lu_table_template (constraint_3x3)"]]] \
	[::clashtest::acc::gridOf [::clashtest::acc::gridLib ns [list {time_unit : "1ps";} {time_unit : "1ns";}]]] \
	[::clashtest::acc::gridOf [::clashtest::case dff_test.lib] D]
} -result {{CLASH CHECK GRID cell_fall} {CLASH CHECK GRID fall_transition} {CLASH CHECK GRID cell_rise} {CLASH CHECK GRID cell_rise} {CLASH CHECK GRID time_unit} {CLASH CHECK GRID DFFHQNx1_ASAP7_75t_R}}

test gates-accuracy-3.13 {unseen: a library whose arc has one slew fails before any run; -grid and -points are checked the same way} -body {
    set lib [::clashtest::acc::gridLib oneslew-u [list "$TMPL    index_1 (\"10, 40, 160\");" "$TMPL    index_1 (\"10\");" {*}$ROW1]]
    set out {}
    foreach {l extra} [list $lib {} [::clashtest::case dff_test.lib] {-grid {slews {10} loads {1 2}}} \
	    [::clashtest::case dff_test.lib] {-points {{25 20.0}}} \
	    [::clashtest::case dff_test.lib] {-grid {slews {10 40 160} loads {1 4 32}} -points {{25 20.0} {25 40.0}}}] {
	try {
	    ::clash::check::unseen $l $CELL {*}$extra -dir [::clashtest::tmpdir check-grid-u]
	    lappend out passed
	} trap {CLASH CHECK} {msg opts} {
	    lappend out [lrange [dict get $opts -errorcode] 0 2]
	}
    }
    set out
} -result {{CLASH CHECK GRID} {CLASH CHECK GRID} {CLASH CHECK POINT} {CLASH CHECK POINT}}

# --- 4: parsers of OpenSTA's output --------------------------------------

set CORNER [::clash::deck::corner TT]
# The points of the kit's own grid for DFFHQNx1 CLK -> QN (7x7).
set PTS [::clash::check::gridPoints [::clash::check::libGrid $KITLIB $CELL QN CLK]]
set DCALC [::clash::check::staUnseen $KITLIB $CELL $PTS \
    [dict merge [::clash::check::CellOptions] [dict create dir [::clashtest::tmpdir check-sta-unseen]]]]
set CHECKS [::clash::check::staPath $KITLIB [dict create \
    verilog [::clashtest::case path.v] sdc [::clashtest::case path.sdc] top path end ff2/D \
    dir [::clashtest::tmpdir check-sta-path]]]

# ::clashtest::acc::garble --
#	Apply a regsub to text (line mode); an error if nothing changed (the
#	garbling must hit).
proc ::clashtest::acc::garble {text re sub} {
    set n [regsub -line -all -- $re $text $sub out]
    if {!$n} {error "garble pattern $re matched nothing"}
    return $out
}

# ::clashtest::acc::dcalc --
#	parseDcalc on text with the default points and the kit's corner;
#	returns "ok" or the errorcode's first four words.
proc ::clashtest::acc::dcalc {text} {
    try {
	::clash::check::parseDcalc $text $::PTS CLK QN ^ $::CORNER
	return ok
    } trap {CLASH} {msg opts} {
	return [lrange [dict get $opts -errorcode] 0 3]
    }
}

# ::clashtest::acc::checks --
#	parseChecks on text for ff1 -> ff2/D; "ok" or the errorcode's first
#	four words.
proc ::clashtest::acc::checks {text} {
    try {
	::clash::check::parseChecks $text ff1 ff2/D
	return ok
    } trap {CLASH} {msg opts} {
	return [lrange [dict get $opts -errorcode] 0 3]
    }
}

test gates-accuracy-4.1 {report_dcalc output of the kit's Liberty parses: four values at each point} -body {
    set r [::clash::check::parseDcalc $DCALC $PTS CLK QN ^ $CORNER]
    list [llength $r] [lsort [dict keys [lindex $r 0]]]
} -result {4 {cell_fall cell_rise fall_transition rise_transition}}

test gates-accuracy-4.2 {report_dcalc: an unknown line, a lost value, a lost end, another unit, a wrong slew, a wrong corner fail} -body {
    list [::clashtest::acc::dcalc [::clashtest::acc::garble $DCALC {^Delay = } "Warning: something odd\nDelay = "]] \
	[::clashtest::acc::dcalc [::clashtest::acc::garble $DCALC {^Slew = .*$} ""]] \
	[::clashtest::acc::dcalc [::clashtest::acc::garble $DCALC {^CLASH-END$} ""]] \
	[::clashtest::acc::dcalc [::clashtest::acc::garble $DCALC {^ time 1ps$} " time 1ns"]] \
	[::clashtest::acc::dcalc [::clashtest::acc::garble $DCALC "input_net_transition = [string map {. \\.} [lindex $PTS 0 0]]0*\$" "input_net_transition = [expr {[lindex $PTS 0 0] + 1}]"]] \
	[::clashtest::acc::dcalc [::clashtest::acc::garble $DCALC { V = 0\.70+ } " V = 0.800000 "]] \
	[::clashtest::acc::dcalc [::clashtest::acc::garble $DCALC {^CLK \^ -> QN v$} "CLK v -> QN v"]]
} -result {{CLASH CHECK PARSE OpenSTA} {CLASH CHECK PARSE OpenSTA} {CLASH CHECK PARSE OpenSTA} {CLASH CHECK PARSE OpenSTA} {CLASH CHECK PARSE OpenSTA} {CLASH CHECK PARSE OpenSTA} {CLASH CHECK PARSE OpenSTA}}

test gates-accuracy-4.3 {report_checks output of the kit's Liberty parses: both edges end at ff2/D} -body {
    set r [::clash::check::parseChecks $CHECKS ff1 ff2/D]
    list [lindex [dict get $r rise pins ff2/D] 0] [lindex [dict get $r fall pins ff2/D] 0] \
	[dict get $r rise met] [lindex [dict get $r rise pins ff1/CLK] 1]
} -result {^ v 1 20.0000}

test gates-accuracy-4.4 {report_checks: an unknown line, a lost slack, a lost section, a slack that does not add up fail} -body {
    list [::clashtest::acc::checks [::clashtest::acc::garble $CHECKS {^Startpoint: } "No paths found.\nStartpoint: "]] \
	[::clashtest::acc::checks [::clashtest::acc::garble $CHECKS {^.*slack \(MET\)$} ""]] \
	[::clashtest::acc::checks [::clashtest::acc::garble $CHECKS {^CLASH-SECTION fall$} ""]] \
	[::clashtest::acc::checks [::clashtest::acc::garble $CHECKS {^(\s+)9(\d\d\.\d+)(\s+slack)} {\11\2\3}]]
} -result {{CLASH CHECK PARSE OpenSTA} {CLASH CHECK PARSE OpenSTA} {CLASH CHECK PARSE OpenSTA} {CLASH CHECK PARSE OpenSTA}}

# --- 5: the gates on the kit's Liberty; missing and garbled inputs -------

# ::clashtest::acc::garbledLib --
#	A Liberty with the right thresholds and a syntax error after them
#	(written here, not taken from the kit).
proc ::clashtest::acc::garbledLib {} {
    set d [::clashtest::tmpdir check-garbled]
    set f [open [file join $d garbled.lib] w]
    puts $f "library (garbled) \{\n  time_unit : \"1ps\";"
    foreach a {input_threshold_pct output_threshold_pct} {
	foreach e {rise fall} {puts $f "  ${a}_$e : 50;"}
    }
    foreach e {rise fall} {puts $f "  slew_lower_threshold_pct_$e : 10;\n  slew_upper_threshold_pct_$e : 90;"}
    puts $f "  slew_derate_from_library : 1;\n  cell (DFFHQNx1_ASAP7_75t_R) \{\n    area : ;\n    pin (CLK \{\n"
    close $f
    return [file join $d garbled.lib]
}

test gates-accuracy-5.1 {unseen points on the kit's Liberty: every value within 10% of the check's own runs} -body {
    set r [::clash::check::unseen $KITLIB $CELL -dir [::clashtest::tmpdir check-unseen]]
    set bad {}
    dict for {name e} [dict get $r items] {
	puts [format "  unseen %-24s kit %9.3f ps  ngspice %9.3f ps  error %+6.2f%%" $name \
	    [dict get $e value] [dict get $e ref] [expr {100 * [dict get $e relErr]}]]
	if {abs([dict get $e relErr]) > 0.10} {lappend bad $name}
    }
    puts "  unseen verdict on the kit's Liberty: pass [dict get $r pass], worst [dict get $r worst] ([format %.3f [dict get $r worstRatio]] of the bound)"
    list [dict size [dict get $r items]] $bad
} -result {16 {}}

test gates-accuracy-5.2 {unseen verdict agrees with its rows (worst = greatest ratio, pass = all ok)} -body {
    set worst {}
    set max -1
    set all 1
    dict for {name e} [dict get $r items] {
	if {[dict get $e ratio] > $max} {set max [dict get $e ratio]; set worst $name}
	set all [expr {$all && [dict get $e ok]}]
    }
    expr {$worst eq [dict get $r worst] && $all == [dict get $r pass]}
} -result 1

test gates-accuracy-5.3 {one measured point just past 5% high, another just past 5% low, fail (rest at the runs' values)} -body {
    set rows {}
    foreach p [dict get $r points] {
	foreach q $::clash::check::quantities {
	    lappend rows [list "[dict get $p slew]/[dict get $p load] $q" [dict get $p spice $q] [dict get $p spice $q]]
	}
    }
    set hi $rows
    lset hi 5 1 [expr {[lindex $rows 5 2] * (1 + $U_REL) + $EPS}]
    set lo $rows
    lset lo 9 1 [expr {[lindex $rows 9 2] * (1 - $U_REL) - $EPS}]
    list [::clashtest::acc::verdictOf $rows $U_REL $U_ABS] [::clashtest::acc::verdictOf $hi $U_REL $U_ABS] \
	[::clashtest::acc::verdictOf $lo $U_REL $U_ABS]
} -result {{1 {7.071/1.018 cell_rise}} {0 {190.3/27.4 cell_fall}} {0 {269.1/38.75 cell_fall}}}

test gates-accuracy-5.4 {the rise transition at the first point (7.071 ps / 1.018 fF, under 40 ps): 2 ps + eps fails on each side, 2 ps - eps passes} -body {
    set ref [dict get [lindex [dict get $r points] 0] spice rise_transition]
    set out [list [expr {$ref * $U_REL < $U_ABS}]]
    foreach d [list [expr {$U_ABS + $EPS}] [expr {-$U_ABS - $EPS}] [expr {$U_ABS - $EPS}]] {
	set rows [list [list tr [expr {$ref + $d}] $ref] {other 100.0 100.0}]
	lappend out [::clashtest::acc::verdictOf $rows $U_REL $U_ABS]
    }
    set out
} -result {1 {0 tr} {0 tr} {1 tr}}

test gates-accuracy-5.5 {timed path on the kit's Liberty: arrival within 10%, the second flop captures} -body {
    set p [::clash::check::path $KITLIB -dir [::clashtest::tmpdir check-path]]
    foreach e {rise fall} {
	set s [dict get $p edges $e]
	puts [format "  path %s: arrival kit %.3f ps ngspice %.3f ps error %+.2f%%, slack %.3f ps, slew at ff2/D kit %.3f ps ngspice %.3f ps" \
	    $e [dict get $s sta arrival] [dict get $s spice arrival] \
	    [expr {100 * [dict get $p items arrival_$e relErr]}] [dict get $s sta slack] \
	    [dict get $s sta slew] [dict get $s spice slew]]
    }
    list [dict get $p pass] [dict size [dict get $p items]] [expr {[dict get $p capture] > 0}]
} -result {1 2 1}

test gates-accuracy-5.6 {unseen: the Liberty removed fails} -body {
    ::clash::check::unseen [file join [::clashtest::tmpdir check-missing] none.lib] $CELL
} -returnCodes error -errorCode {CLASH CHECK INPUT *} -match glob -result *

test gates-accuracy-5.7 {path: the Liberty removed fails} -body {
    ::clash::check::path [file join [::clashtest::tmpdir check-missing] none.lib]
} -returnCodes error -errorCode {CLASH CHECK INPUT *} -match glob -result *

test gates-accuracy-5.8 {unseen: a Liberty OpenSTA can't read fails (OpenSTA exits with an error; the grid given, so the check's reader does not read it)} -body {
    ::clash::check::unseen [::clashtest::acc::garbledLib] $CELL -grid $GRID3 -dir [::clashtest::tmpdir check-garbled-u]
} -returnCodes error -errorCode {CLASH CHECK STA *} -match glob -result *

test gates-accuracy-5.9 {path: a Liberty OpenSTA can't read fails (OpenSTA exits with an error)} -body {
    ::clash::check::path [::clashtest::acc::garbledLib] -dir [::clashtest::tmpdir check-garbled-p]
} -returnCodes error -errorCode {CLASH CHECK STA *} -match glob -result *

test gates-accuracy-5.10 {path: the SDC removed fails} -body {
    ::clash::check::path $KITLIB -sdc [file join [::clashtest::tmpdir check-missing] none.sdc]
} -returnCodes error -errorCode {CLASH CHECK INPUT *} -match glob -result *

test gates-accuracy-5.11 {OpenSTA missing fails} -setup {
    set saved $::clash::check::staExe
    set ::clash::check::staExe clash-no-such-sta
} -body {
    ::clash::check::unseen $KITLIB $CELL -dir [::clashtest::tmpdir check-nosta]
} -cleanup {
    set ::clash::check::staExe $saved
} -returnCodes error -errorCode {CLASH CHECK TOOL clash-no-such-sta} -match glob -result *

test gates-accuracy-5.12 {unseen: the Liberty of 5.8 without -grid fails in the check's own reader, before OpenSTA} -body {
    ::clash::check::unseen [::clashtest::acc::garbledLib] $CELL -dir [::clashtest::tmpdir check-garbled-u]
} -returnCodes error -errorCode {CLASH LIBERTY PARSE *} -match glob -result *

test gates-accuracy-5.13 {unseen on the kit's Liberty (5.1): the grid judged is the kit's own 7x7 of CLK -> QN, the points the rule's} -body {
    list [expr {[dict get $r grid] eq [::clash::check::libGrid $KITLIB $CELL QN CLK]}] \
	[lmap p [dict get $r points] {list [dict get $p slew] [dict get $p load]}]
} -result {1 {{7.071 1.018} {190.3 27.4} {269.1 38.75} {49.25 0.8864}}}

# --- 6: unseen points of the latches on CLASH_LIB ------------------------

set OUT [expr {[info exists ::env(CLASH_OUT)] ? $::env(CLASH_OUT) : [file join $::clashTop build]}]
set CLASH_LIB [expr {[info exists ::env(CLASH_LIB)] ? $::env(CLASH_LIB) : [file join $OUT clash_R_TT.lib]}]
set LATCHES {DHLx1_ASAP7_75t_R DLLx1_ASAP7_75t_R}

# ::clashtest::acc::latchUnseen --
#	::clash::check::unseen of one latch arc on CLASH_LIB (run once per
#	cell and arc in this file).
proc ::clashtest::acc::latchUnseen {cell arc} {
    variable unseenMemo
    if {![info exists unseenMemo] || ![dict exists $unseenMemo $cell $arc]} {
	dict set unseenMemo $cell $arc [::clash::check::unseen $::CLASH_LIB $cell -arc $arc \
	    -dir [::clashtest::tmpdir check-latch-$cell-$arc]]
    }
    return [dict get $unseenMemo $cell $arc]
}

# ::clashtest::acc::pointOf --
#	A row name "slew/load quantity" of an unseen result as {i quantity},
#	i the index of its point in the result's points; an error where no
#	point has that name.
proc ::clashtest::acc::pointOf {r name} {
    lassign $name at q
    set i 0
    foreach p [dict get $r points] {
	if {"[dict get $p slew]/[dict get $p load]" eq $at} {return [list $i $q]}
	incr i
    }
    error "no point $at in the result"
}

# ::clashtest::acc::spiceRows --
#	Rows {name value ref} of an unseen result with value = ref (the
#	ngspice figure) at every point.
proc ::clashtest::acc::spiceRows {r} {
    set rows {}
    foreach p [dict get $r points] {
	foreach q $::clash::check::quantities {
	    lappend rows [list "[dict get $p slew]/[dict get $p load] $q" [dict get $p spice $q] [dict get $p spice $q]]
	}
    }
    return $rows
}

test gates-accuracy-6.1 {unseen points of DHLx1 and DLLx1 on CLASH_LIB, CLK -> Q and D -> Q: worst error at most 5% or 2 ps} -body {
    set out {}
    foreach cell $LATCHES {
	foreach arc {clock data} {
	    set r [::clashtest::acc::latchUnseen $cell $arc]
	    dict for {name e} [dict get $r items] {
		puts [format "  unseen %s %s %-24s lib %9.3f ps  ngspice %9.3f ps  error %+6.2f%%" $cell $arc $name \
		    [dict get $e value] [dict get $e ref] [expr {100 * [dict get $e relErr]}]]
	    }
	    puts "  unseen $cell $arc: pass [dict get $r pass], worst [dict get $r worst] ([format %.3f [dict get $r worstRatio]] of the bound)"
	    lappend out [list $cell $arc [dict get $r pass] [dict size [dict get $r items]]]
	}
    }
    set out
} -result {{DHLx1_ASAP7_75t_R clock 1 16} {DHLx1_ASAP7_75t_R data 1 16} {DLLx1_ASAP7_75t_R clock 1 16} {DLLx1_ASAP7_75t_R data 1 16}}

test gates-accuracy-6.2 {latch unseen: the arcs run are the opening edge and D -> Q with the enable held active} -body {
    lmap cell $LATCHES {
	list [dict get [::clashtest::acc::latchUnseen $cell clock] arc] [dict get [::clashtest::acc::latchUnseen $cell data] arc]
    }
} -result {{{pin CLK edge rise levels {}} {pin D edge both levels {CLK 1}}} {{pin CLK edge fall levels {}} {pin D edge both levels {CLK 0}}}}

test gates-accuracy-6.3 {latch unseen: the verdict agrees with its rows (worst = greatest ratio, pass = all ok)} -body {
    set out {}
    foreach cell $LATCHES {
	foreach arc {clock data} {
	    set r [::clashtest::acc::latchUnseen $cell $arc]
	    set worst {}
	    set max -1
	    set all 1
	    dict for {name e} [dict get $r items] {
		if {[dict get $e ratio] > $max} {set max [dict get $e ratio]; set worst $name}
		set all [expr {$all && [dict get $e ok]}]
	    }
	    lappend out [expr {$worst eq [dict get $r worst] && $all == [dict get $r pass]}]
	}
    }
    set out
} -result {1 1 1 1}

test gates-accuracy-6.4 {latch D -> Q rows: one value just past 5% high (point 1 cell_rise), another just past 5% low (point 2 rise_transition), fail (the rest at the runs' values)} -body {
    set r [::clashtest::acc::latchUnseen DHLx1_ASAP7_75t_R data]
    set rows [::clashtest::acc::spiceRows $r]
    set hi $rows
    lset hi 4 1 [expr {[lindex $rows 4 2] * (1 + $U_REL) + $EPS}]
    set lo $rows
    lset lo 10 1 [expr {[lindex $rows 10 2] * (1 - $U_REL) - $EPS}]
    set ok $rows
    lset ok 4 1 [expr {[lindex $rows 4 2] * (1 + $U_REL) - $EPS}]
    lset ok 10 1 [expr {[lindex $rows 10 2] * (1 - $U_REL) + $EPS}]
    set out {}
    foreach v [list [::clashtest::acc::verdictOf $hi $U_REL $U_ABS] [::clashtest::acc::verdictOf $lo $U_REL $U_ABS]] {
	lappend out [list [lindex $v 0] [::clashtest::acc::pointOf $r [lindex $v 1]]]
    }
    lappend out [lindex [::clashtest::acc::verdictOf $ok $U_REL $U_ABS] 0]
} -result {{0 {1 cell_rise}} {0 {2 rise_transition}} 1}

test gates-accuracy-6.5 {latch CLK -> Q (DLLx1): the least fall transition of the four points (under 40 ps), 2 ps + eps fails on each side, 2 ps - eps passes} -body {
    set r [::clashtest::acc::latchUnseen DLLx1_ASAP7_75t_R clock]
    set ref [tcl::mathfunc::min {*}[lmap p [dict get $r points] {dict get $p spice fall_transition}]]
    set out [list [expr {$ref * $U_REL < $U_ABS}]]
    foreach d [list [expr {$U_ABS + $EPS}] [expr {-$U_ABS - $EPS}] [expr {$U_ABS - $EPS}]] {
	lappend out [::clashtest::acc::verdictOf [list [list tf [expr {$ref + $d}] $ref] {other 100.0 100.0}] $U_REL $U_ABS]
    }
    set out
} -result {1 {0 tf} {0 tf} {1 tf}}

test gates-accuracy-6.6 {latch decks: D -> Q holds the enable at its active level, CLK -> Q opens on the cell's edge; the flop's deck is the clock arc's} -body {
    set corner [::clash::deck::corner TT]
    set out {}
    foreach cell $LATCHES {
	set sub [::clash::check::CellSubckt [::clash::check::KitNetlist $cell] $cell]
	set o [::clash::check::CellOptions $cell]
	set dd [::clash::check::pointDeck $sub $corner 25 3.0 [dict replace $o arc [dict get [::clash::check::cellArcs $cell] data]]]
	set cd [::clash::check::pointDeck $sub $corner 25 3.0 $o]
	lappend out [regexp -line -inline {^VHOLD .*$} $dd] [regexp -line -inline {^Xdut .*$} $dd] \
	    [regexp {TRIG v\(clk\) VAL=0\.35 TD=2\.1e-09 (RISE|FALL)=1} $cd -> dir] $dir
    }
    set fsub [::clash::check::CellSubckt [::clash::check::KitNetlist DFFHQNx1_ASAP7_75t_R] DFFHQNx1_ASAP7_75t_R]
    set fo [::clash::check::CellOptions]
    lappend out [expr {[::clash::check::pointDeck $fsub $corner 25 3.0 $fo]
	eq [::clash::check::pointDeck $fsub $corner 25 3.0 [dict replace $fo arc {pin CLK edge rise levels {}}]]}]
} -result {{{VHOLD hold 0 0.7}} {{Xdut vss vdd hold in out DHLx1_ASAP7_75t_R}} 1 RISE {{VHOLD hold 0 0}} {{Xdut vss vdd hold in out DLLx1_ASAP7_75t_R}} 1 FALL 1}

test gates-accuracy-6.7 {arcs the check refuses: a clock arc on the wrong edge or holding a pin, a data arc without the enable held, another pin, an unknown name} -body {
    set o [::clash::check::CellOptions DHLx1_ASAP7_75t_R]
    set out {}
    foreach a {
	{pin CLK edge fall levels {}}
	{pin CLK edge rise levels {D 1}}
	{pin D edge both levels {}}
	{pin D edge rise levels {CLK 1}}
	{pin D edge both levels {CLK 2}}
	{pin Q edge both levels {CLK 1}}
	{pin D}
    } {
	try {
	    ::clash::check::Arc [dict replace $o arc $a]
	    lappend out accepted
	} trap {CLASH CHECK ARC} {} {
	    lappend out refused
	}
    }
    try {
	::clash::check::unseen $CLASH_LIB DHLx1_ASAP7_75t_R -arc nosuch -dir [::clashtest::tmpdir check-arc]
	lappend out accepted
    } trap {CLASH CHECK ARC nosuch} {} {
	lappend out refused
    }
    set out
} -result {refused refused refused refused refused refused refused refused}

test gates-accuracy-6.8 {report_dcalc of a latch D -> Q arc: the parser takes D ^ -> Q ^ and D v -> Q v, refuses a wrong sense or the clock pin} -body {
    set d [::clashtest::tmpdir check-latch-dcalc]
    set o [dict merge [::clash::check::CellOptions DHLx1_ASAP7_75t_R] [dict create dir $d arc {pin D edge both levels {CLK 1}}]]
    ::clash::check::libCells $CLASH_LIB DHLx1_ASAP7_75t_R
    set lpts [::clash::check::gridPoints [::clash::check::libGrid $CLASH_LIB DHLx1_ASAP7_75t_R Q D]]
    set text [::clash::check::staUnseen $CLASH_LIB DHLx1_ASAP7_75t_R $lpts $o]
    set edge {rise ^ fall v}
    set out [llength [::clash::check::parseDcalc $text $lpts D Q $edge $CORNER]]
    foreach {re sub} {{^D v -> Q v$} {D ^ -> Q v} {^D \^ -> Q \^$} {CLK ^ -> Q ^}} {
	try {
	    ::clash::check::parseDcalc [::clashtest::acc::garble $text $re $sub] $lpts D Q $edge $CORNER
	    lappend out accepted
	} trap {CLASH CHECK PARSE OpenSTA} {} {
	    lappend out refused
	}
    }
    set out
} -result {4 refused refused}

test gates-accuracy-6.9 {latch unseen: a library without the latch cells fails, naming the cell} -body {
    ::clash::check::unseen [::clashtest::case dff_test.lib] DHLx1_ASAP7_75t_R -arc data -dir [::clashtest::tmpdir check-nolatch]
} -returnCodes error -errorCode {CLASH CHECK CELL *} -match glob -result {*holds no cell DHLx1_ASAP7_75t_R*}

test gates-accuracy-6.10 {latch unseen: the Liberty removed fails} -body {
    ::clash::check::unseen [file join [::clashtest::tmpdir check-missing] none.lib] DLLx1_ASAP7_75t_R -arc data
} -returnCodes error -errorCode {CLASH CHECK INPUT *} -match glob -result *

test gates-accuracy-6.12 {latch unseen: the grid judged is CLASH_LIB's own for each arc (CLK -> Q, D -> Q), the points drawn inside it} -body {
    set out {}
    foreach cell $LATCHES {
	foreach {arc pin} {clock CLK data D} {
	    set r [::clashtest::acc::latchUnseen $cell $arc]
	    set g [::clash::check::libGrid $CLASH_LIB $cell Q $pin]
	    lappend out [expr {[dict get $r grid] eq $g && [lmap p [dict get $r points] {list [dict get $p slew] [dict get $p load]}]
		eq [::clash::check::gridPoints $g]}]
	}
    }
    set out
} -result {1 1 1 1}

# ::clashtest::acc::garbledLatchLib --
#	A Liberty with the right thresholds, a DHLx1 cell group and a syntax
#	error in it (written here, not taken from the kit).
proc ::clashtest::acc::garbledLatchLib {} {
    set f [::clashtest::acc::garbledLib]
    set in [open $f r]
    set text [string map {DFFHQNx1_ASAP7_75t_R DHLx1_ASAP7_75t_R} [read $in]]
    close $in
    set out [open $f w]
    puts -nonewline $out $text
    close $out
    return $f
}

test gates-accuracy-6.11 {latch unseen: a latch Liberty OpenSTA can't read fails (OpenSTA exits with an error; the grid given, so the check's reader does not read it)} -body {
    ::clash::check::unseen [::clashtest::acc::garbledLatchLib] DHLx1_ASAP7_75t_R -arc data \
	-grid $GRID3 -dir [::clashtest::tmpdir check-garbled-lu]
} -returnCodes error -errorCode {CLASH CHECK STA *} -match glob -result *

# --- 7: the timed path flop -> transparent latch -> flop on CLASH_LIB ------

# ::clashtest::acc::latchChecks --
#	OpenSTA's output of templates/sta/path.tcl on CLASH_LIB (run
#	once in this file).
proc ::clashtest::acc::latchChecks {} {
    variable latchText
    if {![info exists latchText]} {
	::clash::check::libCells $::CLASH_LIB {DFFHQNx1_ASAP7_75t_R DHLx1_ASAP7_75t_R}
	set latchText [::clash::check::staPath $::CLASH_LIB [dict create \
	    verilog [::clashtest::case latch_path.v] sdc [::clashtest::case latch_path.sdc] \
	    top latch_path end ff2/D dir [::clashtest::tmpdir check-sta-latch-path]] lat/D]
    }
    return $latchText
}

# ::clashtest::acc::latchParse --
#	parseLatchChecks on text for ff1 -> lat -> ff2/D; "ok" or the
#	errorcode's first three words.
proc ::clashtest::acc::latchParse {text} {
    try {
	::clash::check::parseLatchChecks $text ff1 lat/D lat/Q ff2/D
	return ok
    } trap {CLASH} {msg opts} {
	return [lrange [dict get $opts -errorcode] 0 2]
    }
}

test gates-accuracy-7.1 {latch path on CLASH_LIB: arrival within 10% on both edges, OpenSTA through lat D -> Q, ff2 captures} -body {
    set lp [::clash::check::latchPath $CLASH_LIB -dir [::clashtest::tmpdir check-latch-path]]
    foreach e {rise fall} {
	set s [dict get $lp edges $e]
	puts [format "  latch path %s: arrival at ff2/D lib %.3f ps ngspice %.3f ps error %+.2f%%; given to lat %.3f ps (ngspice at lat/D %.3f ps), D -> Q %.3f ps; slew at ff2/D lib %.3f ps ngspice %.3f ps" \
	    $e [dict get $s sta arrival] [dict get $s spice arrival] \
	    [expr {100 * [dict get $lp items arrival_$e relErr]}] [dict get $s sta given] \
	    [dict get $s spice atLatch] [dict get $s sta dq] [dict get $s sta slew] [dict get $s spice slew]]
    }
    list [dict get $lp pass] [dict size [dict get $lp items]] [expr {[dict get $lp capture] > 0}] \
	[expr {[dict get $lp edges rise sta borrowed] > 0 && [dict get $lp edges fall sta borrowed] > 0}]
} -result {1 2 1 1}

test gates-accuracy-7.2 {latch path: OpenSTA's output parses, each edge through lat/D then lat/Q with the borrowed time given} -body {
    set r [::clash::check::parseLatchChecks [::clashtest::acc::latchChecks] ff1 lat/D lat/Q ff2/D]
    set out {}
    foreach e {rise fall} {
	set pins [dict keys [dict get $r $e pins]]
	set i [lsearch $pins lat/D]
	lappend out [lrange $pins $i [expr {$i + 2}]] [expr {[dict get $r $e given] == [dict get $r borrow_$e borrowed]}]
    }
    set out
} -result {{lat/D lat/Q ff2/D} 1 {lat/D lat/Q ff2/D} 1}

# ::clashtest::acc::fromClock --
#	The latch path output with the rising path's lat/D row made a lat/CLK
#	row (as if OpenSTA had timed it from the enable, CLK -> Q).
proc ::clashtest::acc::fromClock {t} {
    set i [string first "CLASH-SECTION fall" $t]
    set head [::clashtest::acc::garble [string range $t 0 $i-1] {^(.* )lat/D (\(DHLx1_ASAP7_75t_R\))$} {\1lat/CLK \2}]
    return $head[string range $t $i end]
}

test gates-accuracy-7.3 {latch path parser: the rise path from the enable (CLK -> Q), a lost borrow report, a given time that is not the borrowed one, an unknown line, a lost section fail} -body {
    set t [::clashtest::acc::latchChecks]
    list [::clashtest::acc::latchParse $t] \
	[::clashtest::acc::latchParse [::clashtest::acc::fromClock $t]] \
	[::clashtest::acc::latchParse [::clashtest::acc::garble $t {^actual time borrow.*$} ""]] \
	[::clashtest::acc::latchParse [::clashtest::acc::garble $t {^(\s+)(\d+)(\.\d+\s+\d+\.\d+\s+time given to startpoint)$} {\1 1\2\3}]] \
	[::clashtest::acc::latchParse [::clashtest::acc::garble $t {^Time Borrowing Information$} "Time Borrowing Information\nsomething odd"]] \
	[::clashtest::acc::latchParse [::clashtest::acc::garble $t {^CLASH-SECTION borrow_fall$} ""]]
} -result {ok {CLASH CHECK LATCH} {CLASH CHECK LATCH} {CLASH CHECK LATCH} {CLASH CHECK PARSE} {CLASH CHECK PARSE}}

test gates-accuracy-7.4 {latch path: the latch that opens on the other edge (DLLx1: data arrives while it is shut) fails, OpenSTA times it from the enable} -body {
    set d [::clashtest::tmpdir check-latch-neg]
    set f [open [::clashtest::case latch_path.v] r]
    set text [read $f]
    close $f
    set v [file join $d neg.v]
    set f [open $v w]
    puts -nonewline $f [string map {{DHLx1_ASAP7_75t_R lat} {DLLx1_ASAP7_75t_R lat}} $text]
    close $f
    ::clash::check::latchPath $CLASH_LIB -verilog $v -latch DLLx1_ASAP7_75t_R -dir [file join $d run]
} -returnCodes error -errorCode {CLASH CHECK LATCH rise lat/D} -match glob -result {*pins: lat/CLK lat/Q*not the latch's D -> Q arc}

test gates-accuracy-7.5 {latch path: the deck refuses a latch that does not open at the flop's edge} -body {
    set sub [::clash::check::CellSubckt [::clash::check::KitNetlist DFFHQNx1_ASAP7_75t_R] DFFHQNx1_ASAP7_75t_R]
    set lsub [::clash::check::CellSubckt [::clash::check::KitNetlist DLLx1_ASAP7_75t_R] DLLx1_ASAP7_75t_R]
    ::clash::check::latchPathDeck $sub $lsub $CORNER {period 1000 transition 20 load 1.0} \
	[::clash::check::CellOptions] [::clash::check::CellOptions DLLx1_ASAP7_75t_R]
} -returnCodes error -errorCode {CLASH CHECK LATCH DLLx1_ASAP7_75t_R} -match glob -result *

test gates-accuracy-7.6 {latch path, 10% bound on the runs' values: one edge just past 10% high, the other just past 10% low, fail; just inside passes} -body {
    set lp [::clash::check::latchPath $CLASH_LIB -dir [::clashtest::tmpdir check-latch-path]]
    set r [dict get $lp edges rise spice arrival]
    set f [dict get $lp edges fall spice arrival]
    list [::clashtest::acc::verdictOf [list [list rise [expr {$r * (1 + $P_REL) + $EPS}] $r] [list fall $f $f]] $P_REL $P_ABS] \
	[::clashtest::acc::verdictOf [list [list rise $r $r] [list fall [expr {$f * (1 - $P_REL) - $EPS}] $f]] $P_REL $P_ABS] \
	[::clashtest::acc::verdictOf [list [list rise [expr {$r * (1 + $P_REL) - $EPS}] $r] [list fall [expr {$f * (1 - $P_REL) + $EPS}] $f]] $P_REL $P_ABS]
} -result {{0 rise} {0 fall} {1 fall}}

test gates-accuracy-7.7 {latch path: the SDC removed, the Verilog removed, the Liberty removed, a library without the latch: each fails} -body {
    set d [::clashtest::tmpdir check-latch-missing]
    set out {}
    foreach {lib extra} [list $CLASH_LIB [list -sdc [file join $d none.sdc]] \
	    $CLASH_LIB [list -verilog [file join $d none.v]] [file join $d none.lib] {} \
	    [::clashtest::case dff_test.lib] {}] {
	try {
	    ::clash::check::latchPath $lib {*}$extra -dir [file join $d run]
	    lappend out passed
	} trap {CLASH CHECK} {msg opts} {
	    lappend out [lrange [dict get $opts -errorcode] 0 2]
	}
    }
    set out
} -result {{CLASH CHECK INPUT} {CLASH CHECK INPUT} {CLASH CHECK INPUT} {CLASH CHECK CELL}}

cleanupTests
