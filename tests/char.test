# char.test --
#	The main job's own logic on made-up inputs: the greatest and least
#	values it writes, the kit comparison's verdicts, and leaving out an
#	arc that misses (one table missing its bound while the rest pass).
source [file join [file dirname [info script]] helpers.tcl]

test char-1.1 {Greatest on unequal inputs, both orders} -body {
    list [::clash::char::Greatest {1.5 0.2 0.9}] [::clash::char::Greatest {0.9 0.2 1.5}] \
	[::clash::char::Greatest {-3 -1 -2}]
} -result {1.5 1.5 -1}

test char-1.1.1 {Least on unequal inputs, both orders (the constraint load is the grid's least)} -body {
    list [::clash::char::Least {5.76 1.44 23.04}] [::clash::char::Least {23.04 5.76 1.44}] \
	[::clash::char::Least {1.44 23.04 5.76}]
} -result {1.44 1.44 1.44}

test char-1.2 {Greatest of nothing is an error} -body {
    ::clash::char::Greatest {}
} -returnCodes error -errorCode {CLASH CHAR GREATEST EMPTY} -result {greatest of no values}

test char-1.3 {pin capacitance: rise and fall each the greatest state, capacitance the greater} -body {
    list [::clash::char::CapSummary {{0.40 0.47} {0.45 0.35}}] [::clash::char::CapSummary {{0.45 0.35} {0.40 0.47}}]
} -result {{rise 0.45 fall 0.47 capacitance 0.47} {rise 0.45 fall 0.47 capacitance 0.47}}

# The written library (as tests/gates-lib.test: env CLASH_LIB, else
# $CLASH_OUT/clash_R_TT.lib, else build/clash_R_TT.lib); a missing file
# makes char-1.4 fail.
set OUT [expr {[info exists ::env(CLASH_OUT)] ? $::env(CLASH_OUT) : [file join $::clashTop build]}]
set LIB [expr {[info exists ::env(CLASH_LIB)] ? $::env(CLASH_LIB) : [file join $OUT clash_R_TT.lib]}]

# ::chartest::gridOf --
#	The slews and loads of a written cell's grid: the index values of its
#	output pins' cell_rise tables, the axis of each named by its template's
#	variable_1 and variable_2.  Returns {slews loads}, each sorted.
namespace eval ::chartest {}
proc ::chartest::gridOf {tree cellNode} {
    set slews {}
    set loads {}
    foreach g [::clash::liberty::find $cellNode {pin timing cell_rise}] {
	set tmpl [lindex [::clash::liberty::find $tree [list [list lu_table_template [lindex $g 1 0]]]] 0]
	set t [::clash::liberty::table $g $tree]
	foreach v {variable_1 variable_2} i {index_1 index_2} {
	    switch -- [::clash::liberty::get $tmpl $v] {
		input_net_transition {lappend slews {*}[dict get $t $i]}
		total_output_net_capacitance {lappend loads {*}[dict get $t $i]}
	    }
	}
    }
    return [list [lsort -real -unique $slews] [lsort -real -unique $loads]]
}

# The run's grids are CI's sample's (Makefile): DFFHQNx1 on the kit's
# 7x7 grid (bin/clash characterise's default: slews 5 to 320 ps, loads
# 0.72 to 46.08 fF), the latches on the 3x3 sub-grid (slews 10, 40,
# 160 ps, loads 1.44, 5.76, 23.04 fF).  Each pin's row: name, attribute,
# the written value (%g), and whether it equals the greatest of the
# cell's own cell_rise index values.
test char-1.4 {the written max_capacitance (outputs) and max_transition (inputs) of every cell in CLASH_LIB are the greatest load and slew of the run's grid, as its cell_rise tables give it} -body {
    set tree [::clash::liberty::read $LIB]
    set out {}
    foreach name [::clash::liberty::cells $tree] {
	set c [::clash::liberty::cell $tree $name]
	lassign [::chartest::gridOf $tree $c] slews loads
	set row [list $name [lmap x $slews {format %g $x}] [lmap x $loads {format %g $x}]]
	foreach p [lsort -index 1 [::clash::liberty::find $c pin]] {
	    set out_ [expr {[::clash::liberty::get $p direction] eq "output"}]
	    set attr [expr {$out_ ? "max_capacitance" : "max_transition"}]
	    set w [::clash::liberty::get $p $attr]
	    set top [lindex [expr {$out_ ? $loads : $slews}] end]
	    lappend row [list [lindex $p 1 0] $attr [format %g $w] [expr {$w == $top}]]
	}
	lappend out $row
    }
    set out
} -result {{DFFHQNx1_ASAP7_75t_R {5 10 20 40 80 160 320} {0.72 1.44 2.88 5.76 11.52 23.04 46.08} {CLK max_transition 320 1} {D max_transition 320 1} {QN max_capacitance 46.08 1}} {DHLx1_ASAP7_75t_R {10 40 160} {1.44 5.76 23.04} {CLK max_transition 160 1} {D max_transition 160 1} {Q max_capacitance 23.04 1}} {DLLx1_ASAP7_75t_R {10 40 160} {1.44 5.76 23.04} {CLK max_transition 160 1} {D max_transition 160 1} {Q max_capacitance 23.04 1}}}

test char-1.5 {default_max_transition: each cell's own library writes its grid's greatest slew; the merged library the least of them} -body {
    set out {}
    set tree [::clash::liberty::read $LIB]
    foreach name [::clash::liberty::cells $tree] {
	set own [::clash::liberty::read [file join $OUT lib ${name}_TT.lib]]
	lassign [::chartest::gridOf $own [::clash::liberty::cell $own $name]] slews
	lappend out [expr {[::clash::liberty::get $own default_max_transition] == [lindex $slews end]}]
	lappend tops [lindex $slews end]
    }
    lappend out [format %g [::clash::liberty::get $tree default_max_transition]] [format %g [::tcl::mathfunc::min {*}$tops]]
} -result {1 1 1 160 160}

# A two-table library of one cell for the leave-out test.
proc minilib {} {
    set L ::clash::liberty
    set tab [${L}::tableGroup cell_rise delay_template_2x2 {10 40} {1 2} {{1 2} {3 4}}]
    set tabf [${L}::tableGroup cell_fall delay_template_2x2 {10 40} {1 2} {{1 2} {3 4}}]
    set t1 [${L}::group timing {} [list [${L}::attr related_pin CLK] [${L}::attr timing_type rising_edge]] [list $tab $tabf]]
    set p1 [${L}::group internal_power {} [list [${L}::attr related_pin CLK] [${L}::attr related_pg_pin VDD]] \
	[list [${L}::tableGroup rise_power power_template_2x2 {10 40} {1 2} {{1 2} {3 4}}]]]
    set pin [${L}::group pin QN {{direction output}} [list $t1 $p1]]
    return [${L}::group library x {} [list [${L}::group cell C {} [list $pin]]]]
}

proc cmprows {delayErr powerErr} {
    set out {}
    foreach e $delayErr {lappend out [list {QN timing CLK rising_edge {} {} cell_rise} delay 10 1 1 1 $e]}
    foreach e $powerErr {lappend out [list {QN internal_power CLK {} {} VDD rise_power} power 10 1 1 1 $e]}
    return $out
}

test char-2.1 {a table past its bound (on either side) is a miss; one within is not} -body {
    set hi [::clash::char::Misses [cmprows {0.2 0.2 0.0} {0.01 0.0 0.0}] C R extracted]
    set lo [::clash::char::Misses [cmprows {-0.2 -0.2 0.0} {0.01 0.0 0.0}] C R extracted]
    set ok [::clash::char::Misses [cmprows {0.05 -0.05 0.0} {0.01 0.0 0.0}] C R extracted]
    list [lmap m $hi {dict get $m id}] [lmap m $lo {dict get $m id}] [llength $ok] [dict get [lindex $hi 0] error]
} -result {miss-kit-delay miss-kit-delay 0 {median 20.0%}}

test char-2.2 {the missing arc is left out of the library; the other stays} -body {
    set m [::clash::char::Misses [cmprows {0.2 0.2 0.0} {0.01 0.0 0.0}] C R extracted]
    set lib [::clash::char::LeaveOut [minilib] $m]
    set pin [lindex [::clash::liberty::find $lib {cell {pin QN}}] 0]
    list [llength [::clash::liberty::find $pin timing]] [llength [::clash::liberty::find $pin internal_power]]
} -result {0 1}

test char-2.3 {the plain netlist's bound is 25%: 20% passes there} -body {
    llength [::clash::char::Misses [cmprows {0.2 0.2 0.0} {0.01 0.0 0.0}] C R plain]
} -result 0

test char-2.4 {a table the kit lacks is listed, not judged, and stays} -body {
    set rows [list [list {QN timing CLK rising_edge {} {} cell_rise} delay {} {} {} {} {}]]
    set m [::clash::char::Misses $rows C R extracted]
    list [dict get [lindex $m 0] id] [llength [::clash::liberty::find [::clash::char::LeaveOut [minilib] $m] {cell {pin QN} timing}]]
} -result {miss-nokit 1}

test char-3.1 {Normalised: constraints take 10% or 2 ps, whichever is larger} -body {
    set b [::clash::char::Bounds extracted]
    list [::clash::char::Normalised $b constraint 1.0 5.0] [::clash::char::Normalised $b constraint -3.0 30.0] \
	[::clash::char::Normalised $b delay -0.05 50]
} -result {0.5 1.0 0.5}

test char-3.2 {Compare reads the kit's table at CLASH's index values, off the kit's grid too} -body {
    set L ::clash::liberty
    set kit [${L}::group library k {} [list [${L}::group cell C {} [list [${L}::group pin QN {} [list \
	[${L}::group timing {} [list [${L}::attr related_pin CLK] [${L}::attr timing_type rising_edge]] \
	    [list [${L}::tableGroup cell_rise t {10 40} {1 2} {{10 20} {30 44}}]]]]]]]]]
    set ours [${L}::group library o {} [list [${L}::group cell C {} [list [${L}::group pin QN {} [list \
	[${L}::group timing {} [list [${L}::attr related_pin CLK] [${L}::attr timing_type rising_edge]] \
	    [list [${L}::tableGroup cell_rise t {25} {1.5} {{28.5}}]]]]]]]]]
    lmap r [::clash::char::Compare $ours $kit C] {lrange $r 4 6}
} -result {{28.5 26.0 0.09615384615384616}}

test char-4.1 {Outcome: what was written and, per group left out, each table that missed with its measured error; misses of other kinds are not left-out groups} -body {
    set m1 [dict create id miss-kit-constraint key {D timing CLK hold_falling {} {} rise_constraint} error "median 4.33 ps"]
    set m2 [dict create id miss-kit-constraint key {D timing CLK hold_falling {} {} fall_constraint} error "median 2.10 ps"]
    set m3 [dict create id miss-nokit key {D timing CLK min_pulse_width D {} rise_constraint} error "not compared"]
    set lines [split [::clash::char::Outcome C TT out [list $m1 $m3 $m2]] \n]
    list [llength $lines] [string match "clash: C at TT: wrote out/lib/C_TT.lib and reports in out/reports (ngspice: * run, * from the cache, * failed)" [lindex $lines 0]] \
	[lindex $lines 1] [lindex $lines 2]
} -result {3 1 {clash: C: 1 group left out of the library (their tables miss the bound against the kit; listed in out/reports/C.misses.tsv):} {  pin D timing CLK hold_falling: rise_constraint median 4.33 ps; fall_constraint median 2.10 ps}}

test char-4.2 {Outcome: nothing left out says so} -body {
    lindex [split [::clash::char::Outcome C TT out {}] \n] 1
} -result {clash: C: every arc measured is written (none misses its bound against the kit)}

# --- the grid: the kit's index by default ----------------------------------

test char-5.1 {KitGrid: the kit's index for a cell, as the issue states it: slews 5 to 320 ps; loads 0.72 to 46.08 fF (x1), 1.44 to 92.16 fF (x3)} -body {
    set kit [::clash::liberty::read [::clashtest::kit seqlib-R-TT]]
    lmap c {DFFHQNx1_ASAP7_75t_R DHLx1_ASAP7_75t_R DLLx1_ASAP7_75t_R DFFHQNx3_ASAP7_75t_R} {
	::clash::char::KitGrid $kit $c
    }
} -result {{slews {5 10 20 40 80 160 320} loads {0.72 1.44 2.88 5.76 11.52 23.04 46.08}} {slews {5 10 20 40 80 160 320} loads {0.72 1.44 2.88 5.76 11.52 23.04 46.08}} {slews {5 10 20 40 80 160 320} loads {0.72 1.44 2.88 5.76 11.52 23.04 46.08}} {slews {5 10 20 40 80 160 320} loads {1.44 2.88 5.76 11.52 23.04 46.08 92.16}}}

# ::chartest::kitCase --
#	The made-up test library (tests/cases/dff_test.lib) with text
#	replaced (a string map), read.
proc ::chartest::kitCase {map} {
    set f [open [::clashtest::case dff_test.lib] r]
    set text [string map $map [read $f]]
    close $f
    set d [::clashtest::tmpdir char-5]
    set p [file join $d kit.lib]
    ::clash::writeFile $p $text
    return [::clash::liberty::read $p]
}

test char-5.2 {KitGrid on a made-up library: its own index; a constraint index off the input transitions, or no delay table, is an error} -body {
    set out [list [::clash::char::KitGrid [::chartest::kitCase {}] DFFHQNx1_ASAP7_75t_R]]
    set bad [::chartest::kitCase [list "variable_2 : related_pin_transition;\n    index_1 (\"10, 40, 160\");\n    index_2 (\"10, 40, 160\");" \
	"variable_2 : related_pin_transition;\n    index_1 (\"10, 40, 160\");\n    index_2 (\"10, 40, 80\");"]]
    lappend out [catch {::clash::char::KitGrid $bad DFFHQNx1_ASAP7_75t_R} m o] [lrange [dict get $o -errorcode] 0 3]
    set none [::chartest::kitCase {cell_rise xrise cell_fall xfall}]
    lappend out [catch {::clash::char::KitGrid $none DFFHQNx1_ASAP7_75t_R} m o] [lrange [dict get $o -errorcode] 0 3]
} -result {{slews {10 40 160} loads {1 4 16}} 1 {CLASH CHAR KIT GRID} 1 {CLASH CHAR KIT GRID}}

test char-5.3 {Grid: kit takes the kit's index, a given grid is kept, each axis on its own} -body {
    set kit [::clash::liberty::read [::clashtest::kit seqlib-R-TT]]
    set o [dict create cell DFFHQNx1_ASAP7_75t_R]
    list [::clash::char::Grid [dict merge $o {slews kit loads kit}] $kit] \
	[::clash::char::Grid [dict merge $o {slews {10 40} loads kit}] $kit] \
	[::clash::char::Grid [dict merge $o {slews kit loads {1 2}}] $kit]
} -result {{slews {5 10 20 40 80 160 320} loads {0.72 1.44 2.88 5.76 11.52 23.04 46.08}} {slews {10 40} loads {0.72 1.44 2.88 5.76 11.52 23.04 46.08}} {slews {5 10 20 40 80 160 320} loads {1 2}}}

test char-5.4 {the command line's default grid is the kit's} -body {
    set c [lrange [dict get $::clash::commands characterise] 1 end]
    list [lindex [lsearch -inline -index 0 $c -slews] 1] [lindex [lsearch -inline -index 0 $c -loads] 1] \
	[dict get [::clash::Options characterise {}] slews]
} -result {kit kit kit}

cleanupTests
