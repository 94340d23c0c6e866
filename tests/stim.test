# stim.test --
#	::clash::stim, the stimulus from a cell's discovered function: the
#	behavioural model and its steps, the shortest walks (goto), the plans
#	of the edge, constraint, pulse and hidden-power decks, the time line
#	and the PWL text.  The models come from the kit's DFFHQNx1, DHLx1 and
#	DLLx1 (R, extracted netlist, read where it lies, function found by
#	::clash::func::discover; no ngspice run) and from function dicts
#	written here in the form discover returns.
source [file join [file dirname [info script]] helpers.tcl]

namespace eval ::stimtest {
    # Function dicts of a rising-edge flop with an inverted output and of
    # latches open while CLK is high / low, as ::clash::func::discover
    # gives them for the kit's DFFHQNx1, DHLx1 and DLLx1.
    variable ff {kind ff clock CLK edge rising next_state D state {IQ IQN} inputs D outputs {QN {function IQN}} clear {} preset {}}
    variable high {kind latch clock CLK enable_level high next_state D state {IQ IQN} inputs D outputs {Q {function IQ}} clear {} preset {}}
    variable low {kind latch clock CLK enable_level low next_state D state {IQ IQN} inputs D outputs {Q {function IQ}} clear {} preset {}}
}

# ::stimtest::m --
#	The model of one of the function dicts above (ff, high, low).
proc ::stimtest::m {name} {
    variable $name
    return [::clash::stim::model [set $name]]
}

# ::stimtest::st --
#	A state from CLK and D levels and the stored bit.
proc ::stimtest::st {clk d iq} {
    return [dict create levels [dict create CLK $clk D $d] iq $iq]
}

# ::stimtest::brief --
#	A state as {CLK D iq}, for short results.
proc ::stimtest::brief {st} {
    return [list [dict get $st levels CLK] [dict get $st levels D] [dict get $st iq]]
}

# ::stimtest::replay --
#	Play a hiddenWalk result through the model: every measured move must
#	meet its target's pin edge and when, and leave every output as it is.
# Returns the measured target indices in the order they were made.
proc ::stimtest::replay {m targets walk} {
    lassign $walk start moves
    set st [dict create levels $start iq X]
    set done {}
    foreach mv $moves {
	lassign $mv pin level i
	set nx [::clash::stim::step $m $st $pin $level]
	if {$i ne ""} {
	    lassign [lindex $targets $i] tpin edge when
	    if {$tpin ne $pin || $level != ($edge eq "rise")
		    || ![::clash::stim::whenTrue $m $st $when]
		    || [::clash::stim::outputs $m $st] ne [dict replace [::clash::stim::outputs $m $nx] $pin [expr {!$level}]]} {
		error "move $mv does not make target [lindex $targets $i] hidden"
	    }
	    lappend done $i
	}
	set st $nx
    }
    return $done
}

# --- model and step -------------------------------------------------------

test stim-1.1 {model: the kit's DFFHQNx1, DHLx1 and DLLx1 as discovered (no ngspice)} -body {
    lmap c {DFFHQNx1_ASAP7_75t_R DHLx1_ASAP7_75t_R DLLx1_ASAP7_75t_R} {
	set loaded [::clash::char::load $c R extracted]
	::clash::stim::model [::clash::func::discover [dict get $loaded cell]]
    }
} -result {{kind ff clock CLK active 1 data D pins {CLK D} next D outputs {QN IQN}} {kind latch clock CLK active 1 data D pins {CLK D} next D outputs {Q IQ}} {kind latch clock CLK active 0 data D pins {CLK D} next D outputs {Q IQ}}}

test stim-1.2 {model: the function dicts written into the test give the kit's kinds and active levels} -body {
    lmap n {ff high low} {list [dict get [::stimtest::m $n] kind] [dict get [::stimtest::m $n] active]}
} -result {{ff 1} {latch 1} {latch 0}}

test stim-1.3 {model: a function of another kind is an error} -body {
    ::clash::stim::model [dict replace $::stimtest::ff kind clock_gate]
} -returnCodes error -errorCode {CLASH STIM KIND clock_gate} -result {no stimulus model for a cell of kind clock_gate}

test stim-2.1 {step, rising flop: stores D only at CLK's rising edge} -body {
    set m [::stimtest::m ff]
    list [::stimtest::brief [::clash::stim::step $m [::stimtest::st 0 1 0] CLK 1]] \
	[::stimtest::brief [::clash::stim::step $m [::stimtest::st 1 1 1] D 0]] \
	[::stimtest::brief [::clash::stim::step $m [::stimtest::st 1 0 1] CLK 0]] \
	[::stimtest::brief [::clash::stim::step $m [::stimtest::st 0 0 1] D 1]] \
	[::stimtest::brief [::clash::stim::step $m [::stimtest::st 1 0 1] CLK 1]]
} -result {{1 1 1} {1 0 1} {0 0 1} {0 1 1} {1 0 1}}

test stim-2.2 {step, high latch: follows next_state while CLK is high, holds while low} -body {
    set m [::stimtest::m high]
    list [::stimtest::brief [::clash::stim::step $m [::stimtest::st 0 1 0] CLK 1]] \
	[::stimtest::brief [::clash::stim::step $m [::stimtest::st 1 1 1] D 0]] \
	[::stimtest::brief [::clash::stim::step $m [::stimtest::st 1 0 0] CLK 0]] \
	[::stimtest::brief [::clash::stim::step $m [::stimtest::st 0 0 0] D 1]]
} -result {{1 1 1} {1 0 0} {0 0 0} {0 1 0}}

test stim-2.3 {step, low latch: follows next_state while CLK is low, holds while high} -body {
    set m [::stimtest::m low]
    list [::stimtest::brief [::clash::stim::step $m [::stimtest::st 1 1 0] CLK 0]] \
	[::stimtest::brief [::clash::stim::step $m [::stimtest::st 0 1 1] D 0]] \
	[::stimtest::brief [::clash::stim::step $m [::stimtest::st 0 0 0] CLK 1]] \
	[::stimtest::brief [::clash::stim::step $m [::stimtest::st 1 0 0] D 1]]
} -result {{0 1 1} {0 0 0} {1 0 0} {1 1 0}}

test stim-2.4 {output and whenTrue: IQN inverts, IQ at X makes the output X and every when false but the empty one} -body {
    set ff [::stimtest::m ff]
    set hl [::stimtest::m high]
    list [::clash::stim::output $ff [::stimtest::st 0 0 1] QN] [::clash::stim::output $hl [::stimtest::st 0 0 1] Q] \
	[::clash::stim::output $hl [::stimtest::st 0 0 X] Q] \
	[::clash::stim::whenTrue $ff [::stimtest::st 0 0 1] {(!D * !QN)}] \
	[::clash::stim::whenTrue $ff [::stimtest::st 0 0 X] !CLK] [::clash::stim::whenTrue $ff [::stimtest::st 0 0 X] {}]
} -result {0 1 X 1 0 1}

# --- goto -----------------------------------------------------------------

test stim-3.1 {goto, flop: the shortest walk into a stored 1 with CLK low is a clock pulse from D high} -body {
    set w [::clash::stim::goto [::stimtest::m ff] {} {levels {CLK 0} iq 1}]
    list [::stimtest::brief [dict get $w start]] [dict get $w moves] [::stimtest::brief [dict get $w state]]
} -result {{0 1 X} {{CLK 1} {CLK 0}} {0 1 1}}

test stim-3.2 {goto: of two walks of equal length the one whose clock moves first; a given start is kept} -body {
    set m [::stimtest::m ff]
    set a [::clash::stim::goto $m [::stimtest::st 0 0 0] {levels {CLK 1 D 1}}]
    set b [::clash::stim::goto $m [::stimtest::st 0 0 0] {iq 1}]
    list [dict get $a moves] [::stimtest::brief [dict get $a state]] \
	[dict get $b moves] [::stimtest::brief [dict get $b start]] [::stimtest::brief [dict get $b state]]
} -result {{{CLK 1} {D 1}} {1 1 0} {{D 1} {CLK 1}} {0 0 0} {1 1 1}}

test stim-3.3 {goto: a target met at the start needs no move; the latch may start open} -body {
    set w [::clash::stim::goto [::stimtest::m high] {} {levels {CLK 1 D 1}}]
    list [dict get $w moves] [::stimtest::brief [dict get $w start]]
} -result {{} {1 1 1}}

test stim-3.4 {goto: a target no walk reaches gives {} (an open latch always holds its data), from any start or a given one} -body {
    list [::clash::stim::goto [::stimtest::m high] {} {levels {CLK 1 D 1} iq 0}] \
	[::clash::stim::goto [::stimtest::m low] [::stimtest::st 1 0 1] {levels {CLK 0 D 0} iq 1}] \
	[::clash::stim::reachable [::stimtest::m high] {levels {CLK 1 D 1} iq 0}] \
	[::clash::stim::reachable [::stimtest::m high] {levels {CLK 0 D 1} iq 0}]
} -result {{} {} 0 1}

# --- edgePlan -------------------------------------------------------------

test stim-4.1 {edgePlan, flop CLK -> QN both edges: CLK up, CLK down, D to the new value, then the rising edge at 1100 ps (CLASH's stimulus since the first release)} -body {
    set m [::stimtest::m ff]
    set arc {related_pin CLK pin QN timing_type rising_edge timing_sense non_unate}
    lmap r {1 0} {
	set p [::clash::stim::edgePlan $m $arc $r]
	set s [::clash::stim::schedule [dict get $p start levels] [dict get $p moves]]
	list [::stimtest::brief [dict get $p start]] [dict get $p moves] [dict get $p event] \
	    [::stimtest::brief [dict get $p pre]] [::stimtest::brief [dict get $p post]] \
	    [dict get $s edges] [dict get $s tEvent]
    }
} -result {{{0 1 X} {{CLK 1} {CLK 0} {D 0}} {CLK 1} {0 0 1} {1 0 0} {{100 CLK 1 25} {400 CLK 0 25} {700 D 0 25}} 1100} {{0 0 X} {{CLK 1} {CLK 0} {D 1}} {CLK 1} {0 1 0} {1 1 1} {{100 CLK 1 25} {400 CLK 0 25} {700 D 1 25}} 1100}}

test stim-4.2 {edgePlan, latches CLK -> Q: the latch starts open, closes, D moves to the new value, then the opening edge} -body {
    set out {}
    foreach {n type} {high rising_edge low falling_edge} {
	foreach r {1 0} {
	    set p [::clash::stim::edgePlan [::stimtest::m $n] [list related_pin CLK pin Q timing_type $type timing_sense non_unate] $r]
	    lappend out [list [::stimtest::brief [dict get $p start]] [dict get $p moves] [dict get $p event] [::stimtest::brief [dict get $p post]]]
	}
    }
    set out
} -result {{{1 0 0} {{CLK 0} {D 1}} {CLK 1} {1 1 1}} {{1 1 1} {{CLK 0} {D 0}} {CLK 1} {1 0 0}} {{0 0 0} {{CLK 1} {D 1}} {CLK 0} {0 1 1}} {{0 1 1} {{CLK 1} {D 0}} {CLK 0} {0 0 0}}}

test stim-4.3 {edgePlan, latches D -> Q (positive_unate): no moves, the latch starts open and D makes the edge} -body {
    set out {}
    foreach n {high low} {
	foreach r {1 0} {
	    set p [::clash::stim::edgePlan [::stimtest::m $n] {related_pin D pin Q timing_type combinational timing_sense positive_unate} $r]
	    lappend out [list [::stimtest::brief [dict get $p start]] [dict get $p moves] [dict get $p event]]
	}
    }
    set out
} -result {{{1 0 0} {} {D 1}} {{1 1 1} {} {D 0}} {{0 0 0} {} {D 1}} {{0 1 1} {} {D 0}}}

test stim-4.4 {edgePlan: a negative_unate D -> Q moves D against the output} -body {
    ::clash::stim::edgePlan [::stimtest::m high] {related_pin D pin Q timing_type combinational timing_sense negative_unate} 1
} -returnCodes error -errorCode {CLASH STIM ARC D Q 1} -result {no reachable state lets D move Q to rise}

test stim-4.5 {edgePlan: the flop's falling CLK edge never moves QN, a setup arc has no measured edge} -body {
    set m [::stimtest::m ff]
    list [catch {::clash::stim::edgePlan $m {related_pin CLK pin QN timing_type falling_edge timing_sense non_unate} 1} - o] \
	[dict get $o -errorcode] \
	[catch {::clash::stim::edgePlan $m {related_pin CLK pin D timing_type setup_rising timing_sense {}} 1} - o] \
	[dict get $o -errorcode]
} -result {1 {CLASH STIM ARC CLK QN 1} 1 {CLASH STIM ARC setup_rising {}}}

# --- constraintPlan -------------------------------------------------------

# ::stimtest::cons --
#	{moves events trigger final} of a constraint plan.
proc ::stimtest::cons {n type rise} {
    set p [::clash::stim::constraintPlan [::stimtest::m $n] [list pin D related_pin CLK timing_type $type] $rise]
    return [list [dict get $p moves] [dict get $p events] [dict get $p trigger] [dict get $p final]]
}

test stim-5.1 {constraintPlan, flop: setup and hold both trigger at the clock edge (index 1 after D, index 0 before D)} -body {
    list [::stimtest::cons ff setup_rising 1] [::stimtest::cons ff setup_rising 0] \
	[::stimtest::cons ff hold_rising 1] [::stimtest::cons ff hold_rising 0]
} -result {{{{CLK 1} {CLK 0}} {{D 1} {CLK 1}} 1 0} {{{CLK 1} {CLK 0}} {{D 0} {CLK 1}} 1 1} {{{CLK 1} {CLK 0} {D 0}} {{CLK 1} {D 1}} 0 1} {{{CLK 1} {CLK 0} {D 1}} {{CLK 1} {D 0}} 0 0}}

test stim-5.2 {constraintPlan, high latch at its closing (falling) edge: setup triggers at the data change, hold has no trigger} -body {
    list [::stimtest::cons high setup_falling 1] [::stimtest::cons high setup_falling 0] \
	[::stimtest::cons high hold_falling 1] [::stimtest::cons high hold_falling 0]
} -result {{{} {{D 1} {CLK 0}} 0 1} {{} {{D 0} {CLK 0}} 0 0} {{} {{CLK 0} {D 1}} {} 0} {{} {{CLK 0} {D 0}} {} 1}}

test stim-5.3 {constraintPlan, low latch at its closing (rising) edge: setup triggers at the data change, hold has no trigger} -body {
    list [::stimtest::cons low setup_rising 1] [::stimtest::cons low hold_rising 0]
} -result {{{} {{D 1} {CLK 1}} 0 1} {{} {{CLK 1} {D 0}} {} 1}}

test stim-5.4 {constraintPlan: a timing_type that is not setup or hold is an error} -body {
    ::clash::stim::constraintPlan [::stimtest::m ff] {pin D related_pin CLK timing_type rising_edge} 1
} -returnCodes error -errorCode {CLASH STIM ARC rising_edge} -result {rising_edge is not a setup or hold arc}

test stim-5.5 {constraintPlan: a latch's hold at its opening edge changes the output twice, an error} -body {
    ::stimtest::cons high hold_rising 1
} -returnCodes error -errorCode {CLASH STIM TRIAL *} -match glob -result {the output changes twice in one trial}

# --- pulsePlan ------------------------------------------------------------

# ::stimtest::pulse --
#	{pre events final} of a pulse plan, or {} where there is none.
proc ::stimtest::pulse {n level d} {
    set p [::clash::stim::pulsePlan [::stimtest::m $n] $level [dict create D $d]]
    if {$p eq ""} {return {}}
    return [list [::stimtest::brief [dict get $p pre]] [dict get $p events] [dict get $p final]]
}

test stim-6.1 {pulsePlan, flop: a high and a low pulse each store the new D (QN shows its inverse)} -body {
    list [::stimtest::pulse ff 1 1] [::stimtest::pulse ff 1 0] [::stimtest::pulse ff 0 1]
} -result {{{0 1 0} {{CLK 1} {CLK 0}} 0} {{0 0 1} {{CLK 1} {CLK 0}} 1} {{1 1 0} {{CLK 0} {CLK 1}} 0}}

test stim-6.2 {pulsePlan, latches: the active-level pulse stores from the closed latch, the inactive-level pulse gives {}} -body {
    list [::stimtest::pulse high 1 1] [::stimtest::pulse high 0 1] [::stimtest::pulse high 0 0] \
	[::stimtest::pulse low 0 0] [::stimtest::pulse low 1 0] [::stimtest::pulse low 1 1]
} -result {{{0 1 0} {{CLK 1} {CLK 0}} 1} {} {} {{1 0 1} {{CLK 0} {CLK 1}} 0} {} {}}

# --- hiddenWalk -----------------------------------------------------------

test stim-7.1 {hiddenWalk, flop: after the warm-up pulse every target is measured once, each hidden where it is made} -body {
    set m [::stimtest::m ff]
    set targets {{CLK rise {(!D * QN)}} {D rise CLK} {D fall !CLK} {CLK fall {(D * !QN)}} {CLK fall {(!D * !QN)}}}
    set w [::clash::stim::hiddenWalk $m $targets]
    list [lindex $w 0] [lrange [lindex $w 1] 0 1] [lsort -integer [::stimtest::replay $m $targets $w]]
} -result {{CLK 0 D 1} {{CLK 1 {}} {CLK 0 {}}} {0 1 2 3 4}}

test stim-7.2 {hiddenWalk, latches: the clock groups and the data pin with the enable inactive, each once} -body {
    set out {}
    foreach {n targets} {
	high {{CLK rise {(!D * !Q)}} {CLK fall {(!D * !Q)}} {CLK rise {(D * Q)}} {CLK fall {(D * Q)}} {D rise !CLK} {D fall !CLK}}
	low {{CLK rise {(!D * !Q)}} {CLK fall {(!D * !Q)}} {CLK rise {(D * Q)}} {CLK fall {(D * Q)}} {D rise CLK} {D fall CLK}}
    } {
	set m [::stimtest::m $n]
	lappend out [lsort -integer [::stimtest::replay $m $targets [::clash::stim::hiddenWalk $m $targets]]]
    }
    set out
} -result {{0 1 2 3 4 5} {0 1 2 3 4 5}}

test stim-7.3 {hiddenWalk: a target no walk reaches (D falling on the open high latch with Q low) is an error} -body {
    ::clash::stim::hiddenWalk [::stimtest::m high] {{D rise !CLK} {D fall {(CLK * !Q)}}}
} -returnCodes error -errorCode {CLASH STIM HIDDEN D fall {(CLK * !Q)}} -result {no walk reaches D 1 with (CLK * !Q)}

test stim-7.4 {hiddenWalk: a target whose edge changes the output (D on the open latch, the flop's storing edge) is an error} -body {
    list [catch {::clash::stim::hiddenWalk [::stimtest::m high] {{D rise CLK}}} msg o] [dict get $o -errorcode] $msg \
	[catch {::clash::stim::hiddenWalk [::stimtest::m ff] {{CLK rise {(!D * !QN)}}}} msg o] [dict get $o -errorcode]
} -result {1 {CLASH STIM HIDDEN D rise CLK} {the rise of D with CLK changes Q: not hidden} 1 {CLASH STIM HIDDEN CLK rise {(!D * !QN)}}}

# --- schedule and pwl -----------------------------------------------------

test stim-8.1 {schedule: no set-up move puts the event at 1100 ps, four moves at the last plus 400 ps} -body {
    list [dict get [::clash::stim::schedule {CLK 0 D 0} {}] tEvent] \
	[dict get [::clash::stim::schedule {CLK 0 D 0} {{CLK 1} {CLK 0} {D 1} {CLK 1}}] tEvent]
} -result {1100 1400}

test stim-8.2 {pwl: one source a pin, lower-case node, edges in time order whatever the given order} -body {
    ::clash::stim::pwl {CLK D} {CLK 0 D 1} {{400 CLK 0 25} {100 CLK 1 25} {250 D 0 25}} 0.7
} -result "Vclk clk 0 PWL(0 0 1.000000000e-10 0 1.250000000e-10 0.7 4.000000000e-10 0.7 4.250000000e-10 0)\nVd d 0 PWL(0 0.7 2.500000000e-10 0.7 2.750000000e-10 0)"

test stim-8.3 {pwl: a pulse narrower than its ramps is a triangle, its peak where the ramps cross, short of the rail (up and down)} -body {
    list [::clash::stim::pwl {CLK} {CLK 0} {{100 CLK 1 25} {110 CLK 0 25}} 0.7] \
	[::clash::stim::pwl {CLK} {CLK 1} {{100 CLK 0 20} {104 CLK 1 20}} 0.7]
} -result {{Vclk clk 0 PWL(0 0 1.000000000e-10 0 1.175000000e-10 0.49 1.350000000e-10 0)} {Vclk clk 0 PWL(0 0.7 1.000000000e-10 0.7 1.120000000e-10 0.28 1.240000000e-10 0.7)}}

test stim-8.4 {pwl: a second move with another ramp before the first ended is an error (at 110 ps and just before the end, 124 ps)} -body {
    lmap t {110 124} {
	list [catch {::clash::stim::pwl {CLK} {CLK 0} [list {100 CLK 1 25} [list $t CLK 0 40]] 0.7} msg o] \
	    [dict get $o -errorcode] $msg
    }
} -result {{1 {CLASH STIM PWL CLK 110} {pin CLK moves again at 110 ps before its ramp from 100 ps has ended}} {1 {CLASH STIM PWL CLK 124} {pin CLK moves again at 124 ps before its ramp from 100 ps has ended}}}

test stim-8.5 {pwl: a second move as the first ramp ends is two plain edges with no repeated time point; a move to the level a pin is at is an error} -body {
    list [::clash::stim::pwl {CLK} {CLK 0} {{100 CLK 1 25} {125 CLK 0 40}} 0.7] \
	[catch {::clash::stim::pwl {CLK} {CLK 0} {{100 CLK 0 25}} 0.7} - o] [dict get $o -errorcode]
} -result {{Vclk clk 0 PWL(0 0 1.000000000e-10 0 1.250000000e-10 0.7 1.650000000e-10 0)} 1 {CLASH STIM PWL CLK 100}}

cleanupTests
