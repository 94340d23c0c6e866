# spec.test --
#	Gate g: the limits in the code, the corner's conditions and the timed
#	paths' SDC against the specification's values and the kit's Liberty
#	header; the SDCs' clock periods, for which the specification gives no
#	value, against the written library (CLASH_LIB); the planted-fault list
#	against the faults the specification names.  The specification's
#	figures are written here once, with the place each comes from.
source [file join [file dirname [info script]] helpers.tcl]

# The specification (the CLASH request), its check paragraph:
#   median error against the kit's timing tables at most 10% (extracted
#   netlists) or 25% (plain); against direct transistor-level runs the
#   worst error at most 5% or 2 ps, whichever is larger, over points the
#   fit never saw, and 10% over whole timed paths; a wider bound is one
#   figure for a class of arcs, at most twice the brief's.
set SPEC {kitExtracted 0.10 kitPlain 0.25 unseenRel 0.05 unseenAbs 2.0 pathRel 0.10}

set HEAD [::clash::liberty::header [::clashtest::kit seqlib-R-TT]]
proc headAttr {key} {
    foreach a [lindex [dict get $::HEAD library] 2] {
	if {[lindex $a 0] eq $key} {return [lindex $a 1]}
    }
    error "kit header has no $key"
}

test spec-1.1 {unseen-point and timed-path limits are the specification's} -body {
    list [expr {$::clash::check::unseenRel == [dict get $SPEC unseenRel]}] \
	[expr {$::clash::check::unseenAbs == [dict get $SPEC unseenAbs]}] \
	[expr {$::clash::check::pathRel == [dict get $SPEC pathRel]}] \
	[expr {$::clash::check::pathAbs == 0}]
} -result {1 1 1 1}

test spec-1.2 {kit-median bounds: timing at the specification's figures, others at most twice} -body {
    set e [::clash::char::Bounds extracted]
    set p [::clash::char::Bounds plain]
    list [expr {[dict get $e delay rel] == [dict get $SPEC kitExtracted]}] \
	[expr {[dict get $e transition rel] == [dict get $SPEC kitExtracted]}] \
	[expr {[dict get $p delay rel] == [dict get $SPEC kitPlain]}] \
	[expr {[dict get $p transition rel] == [dict get $SPEC kitPlain]}] \
	[expr {[dict get $e power rel] <= 2 * [dict get $SPEC kitPlain]}] \
	[expr {[dict get $p power rel] <= 2 * [dict get $SPEC kitPlain]}] \
	[expr {[dict get $e constraint abs] == [dict get $SPEC unseenAbs]}]
} -result {1 1 1 1 1 1 1}

test spec-2.1 {the TT corner's conditions are the kit header's nominal and operating conditions} -body {
    set c [::clash::deck::corner TT]
    set opc [lindex [dict get $HEAD library] 3 0]
    set oc {}
    foreach a [lindex $opc 2] {dict set oc [lindex $a 0] [lindex $a 1]}
    list [expr {[dict get $c vdd] == [headAttr nom_voltage]}] \
	[expr {[dict get $c temp] == [headAttr nom_temperature]}] \
	[expr {[dict get $c process] == [headAttr nom_process]}] \
	[expr {[dict get $c vdd] == [dict get $oc voltage]}] \
	[expr {[dict get $c temp] == [dict get $oc temperature]}] \
	[file tail [dict get $c model]] [lindex $opc 1 0] [headAttr default_operating_conditions]
} -result {1 1 1 1 1 7nm_TT.pm PVT_0P7V_25C PVT_0P7V_25C}

test spec-2.2 {the thresholds CLASH measures at are the kit header's: 50% delay, 10-90% slew, derate 1} -body {
    list [headAttr input_threshold_pct_rise] [headAttr output_threshold_pct_fall] \
	[headAttr slew_lower_threshold_pct_rise] [headAttr slew_upper_threshold_pct_fall] \
	[headAttr slew_derate_from_library] \
	[regexp {V_TR_FROM.*0\.1 \* \$vdd : 0\.9 \* \$vdd} [info body ::clash::measure::edgeDeck]] \
	[regexp {0\.5 \* \$vdd} [info body ::clash::measure::Common]]
} -result {50 50 10 90 1 1 1}

test spec-2.3 {a corner that is not built, or the made-up kit nokit, is refused} -body {
    list [catch {::clash::deck::corner FF}] [catch {::clash::deck::corner nokit}] \
	[catch {::clash::netlist::kitPath nokit extracted}]
} -result {1 1 1}

test spec-3.1 {the timed path's SDC: zero input and output delays, no derates, one clock} -body {
    set s [::clash::check::readSdc [::clashtest::case path.sdc]]
    list [dict values [dict get $s inputDelay]] [dict values [dict get $s outputDelay]] \
	[dict get $s derates] [dict get $s clock period] [dict get $s propagated]
} -result {0 0 {} 1000 1}

# The written library (as tests/gates-lib.test: env CLASH_LIB, else
# $CLASH_OUT/clash_R_TT.lib, else build/clash_R_TT.lib).
set OUT [expr {[info exists ::env(CLASH_OUT)] ? $::env(CLASH_OUT) : [file join $::clashTop build]}]
set LIB [expr {[info exists ::env(CLASH_LIB)] ? $::env(CLASH_LIB) : [file join $OUT clash_R_TT.lib]}]

# ::spectest::greatest --
#	The greatest value of the named tables (e.g. cell_rise cell_fall) of
#	a cell's timing groups on pin with the given timing_type in a Liberty
#	tree.  No such table is an error.
namespace eval ::spectest {}
proc ::spectest::greatest {tree cell pin type tables} {
    set vals {}
    foreach t [::clash::liberty::find [::clash::liberty::cell $tree $cell] [list [list pin $pin] timing]] {
	if {[::clash::liberty::get $t timing_type {}] ne $type} continue
	foreach name $tables {
	    foreach g [::clash::liberty::find $t [list $name]] {
		foreach row [dict get [::clash::liberty::table $g $tree] values] {lappend vals {*}$row}
	    }
	}
    }
    if {![llength $vals]} {error "$cell pin $pin: no $type tables $tables"}
    return [lindex [lsort -real $vals] end]
}

# The specification (the CLASH request) sets no clock period: its CI
# paragraph has SDC compared with the specification's values and gives
# none for a period.  So the SDCs' periods are checked against the
# written library: the slowest clock-to-output delay of the launching
# flop plus the greatest setup of the capturing one (flop -> flop); for
# the path through the transparent latch, the same with the latch's
# slowest D -> Q delay between them, and the latch's greatest setup to
# its closing edge (half the period, the enable being the clock) after
# the launching flop's delay.
test spec-3.2 {the SDCs' clock periods leave both timed paths positive slack on the written library's slowest delays and greatest setups} -body {
    set tree [::clash::liberty::read $LIB]
    set ff DFFHQNx1_ASAP7_75t_R
    set lat DHLx1_ASAP7_75t_R
    set cq [::spectest::greatest $tree $ff QN rising_edge {cell_rise cell_fall}]
    set su [::spectest::greatest $tree $ff D setup_rising {rise_constraint fall_constraint}]
    set dq [::spectest::greatest $tree $lat Q combinational {cell_rise cell_fall}]
    set lsu [::spectest::greatest $tree $lat D setup_falling {rise_constraint fall_constraint}]
    set p [dict get [::clash::check::readSdc [::clashtest::case path.sdc]] clock period]
    set lp [dict get [::clash::check::readSdc [::clashtest::case latch_path.sdc]] clock period]
    puts "spec-3.2: periods $p and $lp ps; flop CLK -> QN at most $cq ps, setup at most $su ps; latch D -> Q at most $dq ps, setup at most $lsu ps"
    list [expr {$p > $cq + $su}] [expr {$lp > $cq + $dq + $su}] [expr {$lp / 2.0 > $cq + $lsu}]
} -result {1 1 1}

# The specification (the CLASH request) names seven planted faults: in its
# Proof list the crowbar current taken as the larger current
# (crowbar_max), the latch enable polarity inverted in discovery
# (latch_polarity) and hidden clock power written to fall_power
# (hidden_fall); in its CI paragraph rise and fall swapped
# (rise_fall_swap), a unit off by 1000 (unit_1000), a wrong timing sense
# (wrong_sense) and one transistor's length doubled (length_doubled).  The
# issues add two (ids_magnitude, pulse_swap); control changes no code.
test spec-4.1 {the planted-fault list is the specification's seven, the issues' two and a control with no fault, fixed (not drawn)} -body {
    set all [lsort [lmap f [glob -directory [file join $::clashTop tests faults] -tails *.patch] {file rootname $f}]]
    set spec {crowbar_max latch_polarity hidden_fall rise_fall_swap unit_1000 wrong_sense length_doubled}
    list [llength $spec] [lmap f $spec {expr {$f in $all}}] \
	[lmap f $all {expr {$f in $spec ? [continue] : $f}}]
} -result {7 {1 1 1 1 1 1 1} {control ids_magnitude pulse_swap}}

cleanupTests
