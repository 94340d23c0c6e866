# spec.test --
#	Gate g: the limits in the code, the corner's conditions and the timed
#	path's SDC against the specification's values and the kit's Liberty
#	header.  The specification's figures are written here once, with the
#	place each comes from.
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

test spec-3.2 {the SDC's clock period leaves the flop -> flop path positive slack (the specification sets no period)} -body {
    set s [::clash::check::readSdc [::clashtest::case path.sdc]]
    # The slowest clock-to-output delay in CLASH's grid is under 200 ps.
    expr {[dict get $s clock period] > 200}
} -result 1

test spec-4.1 {the planted-fault list is the specification's and the issues' nine and a control with no fault, fixed (not drawn)} -body {
    lsort [lmap f [glob -directory [file join $::clashTop tests faults] -tails *.patch] {file rootname $f}]
} -result {control crowbar_max hidden_fall ids_magnitude latch_polarity length_doubled pulse_swap rise_fall_swap unit_1000 wrong_sense}

cleanupTests
