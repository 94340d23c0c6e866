# func.test --
#	The switch-level simulator, flip-flop and latch discovery and the
#	ngspice proof: on the small netlists in tests/cases and on the kit's
#	DFFHQNx1, DFFLQNx1, DHLx1 and DLLx1 (R flavour).  The proofs run
#	ngspice through ::clash::sim in a fresh folder (no cache from earlier
#	runs).
source [file join [file dirname [info script]] helpers.tcl]

namespace eval ::functest {
    variable kit {}
}
::clash::sim::configure -jobs 2 -dir [::clashtest::tmpdir func-sim]

# ::functest::flat --
#	The flat cell of a case file (its only subckt) or of a kit cell:
#	flat ms_flop.sp, or flat netlist-R-extracted DFFHQNx1_ASAP7_75t_R.
#	The kit's netlists are read once (the extracted one takes about 3 s).
proc ::functest::flat {what {name {}}} {
    variable kit
    if {$name eq ""} {
	set lib [::clash::netlist::read [::clashtest::case $what]]
	set name [lindex [dict keys $lib] end]
    } else {
	if {![dict exists $kit $what]} {
	    dict set kit $what [::clash::netlist::read [::clashtest::kit $what]]
	}
	set lib [dict get $kit $what]
    }
    return [::clash::netlist::flatten $lib $name]
}

# ::functest::cell --
#	The collapsed cell, as flat.
proc ::functest::cell {args} {
    return [::clash::netlist::collapse [flat {*}$args]]
}

# ::functest::outs --
#	Chosen nets of a simulate result, in order.
proc ::functest::outs {vals nets} {
    return [lmap n $nets {dict get $vals $n}]
}

set ::functest::dffExpect {kind ff clock CLK edge rising next_state D state {IQ IQN} inputs D outputs {QN {function IQN}} clear {} preset {}}

test func-1.1 {simulate: inverter, 0 1 and X} -body {
    set c [::functest::cell inverter.sp]
    lmap a {0 1 X} {dict get [::clash::func::simulate $c [list a $a]] y}
} -result {1 0 X}

test func-1.2 {simulate: nand2 with one input X} -body {
    set c [::functest::cell nand2.sp]
    lmap v {{a 0 b X} {a 1 b X} {a 1 b 1}} {dict get [::clash::func::simulate $c $v] y}
} -result {1 X 0}

test func-1.3 {simulate: TG latch follows D while open, keeps its charge while closed} -body {
    set c [::functest::cell tg_latch.sp]
    set s [::clash::func::simulate $c {clk 1 d 1}]
    set a [dict get $s q]
    set s [::clash::func::simulate $c {clk 0 d 1} $s]
    set s [::clash::func::simulate $c {clk 0 d 0} $s]
    list $a [dict get $s q] [dict get [::clash::func::simulate $c {clk 0 d 0}] q]
} -result {1 1 X}

test func-1.4 {simulate: master-slave flop takes D at the rising edge only} -body {
    set c [::functest::cell ms_flop.sp]
    set r {}
    set s {}
    foreach v {{clk 0 d 1} {clk 1 d 1} {clk 1 d 0} {clk 0 d 0} {clk 1 d 0}} {
	set s [::clash::func::simulate $c $v $s]
	lappend r [dict get $s q]
    }
    set r
} -result {X 1 1 1 0}

test func-1.5 {simulate: a value other than 0, 1, X is an error} -body {
    ::clash::func::simulate [::functest::cell inverter.sp] {a 2}
} -returnCodes error -errorCode {CLASH FUNC VALUE 2} -result {switch-level value must be 0, 1 or X, not "2"}

test func-1.6 {simulate: kit DFFHQNx1 extracted, the stored bit survives the inactive edge} -body {
    set c [::functest::cell netlist-R-extracted DFFHQNx1_ASAP7_75t_R]
    set r {}
    set s {}
    foreach v {{clk 0 d 1} {clk 1 d 1} {clk 1 d 0} {clk 0 d 0}} {
	set s [::clash::func::simulate $c $v $s]
	lappend r [::functest::outs $s {net8 net10 qn}]
    }
    set r
} -result {{0 X X} {0 1 0} {0 1 0} {1 1 0}}

test func-2.1 {discover: TG latch, high enable} -body {
    ::clash::func::discover [::functest::cell tg_latch.sp]
} -result {kind latch clock CLK enable_level high next_state D state {IQ IQN} inputs D outputs {Q {function IQ}} clear {} preset {}}

test func-2.2 {discover: C2MOS latch, high enable} -body {
    ::clash::func::discover [::functest::cell c2mos_latch.sp]
} -result {kind latch clock CLK enable_level high next_state D state {IQ IQN} inputs D outputs {Q {function IQ}} clear {} preset {}}

test func-2.3 {discover: latch open while CLKN is low, data port on a TG} -body {
    ::clash::func::discover [::functest::cell neg_latch.sp]
} -result {kind latch clock CLKN enable_level low next_state D state {IQ IQN} inputs D outputs {Q {function IQ}} clear {} preset {}}

test func-2.4 {discover: master-slave flop, rising edge, Q = IQ} -body {
    ::clash::func::discover [::functest::cell ms_flop.sp]
} -result {kind ff clock CLK edge rising next_state D state {IQ IQN} inputs D outputs {Q {function IQ}} clear {} preset {}}

test func-3.1 {discover: kit DFFHQNx1, extracted netlist} -body {
    ::clash::func::discover [::functest::cell netlist-R-extracted DFFHQNx1_ASAP7_75t_R]
} -result $::functest::dffExpect

test func-3.2 {discover: kit DFFHQNx1, plain netlist} -body {
    ::clash::func::discover [::functest::cell netlist-R-plain DFFHQNx1_ASAP7_75t_R]
} -result $::functest::dffExpect

test func-3.3 {discover: kit DFFLQNx1 (falling edge), both netlists} -body {
    lmap w {netlist-R-extracted netlist-R-plain} {
	::clash::func::discover [::functest::cell $w DFFLQNx1_ASAP7_75t_R]
    }
} -result [lrepeat 2 [dict replace $::functest::dffExpect edge falling]]

test func-3.4 {discover: kit DHLx1 (latch, high enable), both netlists} -body {
    lmap w {netlist-R-extracted netlist-R-plain} {
	::clash::func::discover [::functest::cell $w DHLx1_ASAP7_75t_R]
    }
} -result [lrepeat 2 {kind latch clock CLK enable_level high next_state D state {IQ IQN} inputs D outputs {Q {function IQ}} clear {} preset {}}]

test func-3.5 {discover: kit DLLx1 (latch, low enable), both netlists} -body {
    lmap w {netlist-R-extracted netlist-R-plain} {
	::clash::func::discover [::functest::cell $w DLLx1_ASAP7_75t_R]
    }
} -result [lrepeat 2 {kind latch clock CLK enable_level low next_state D state {IQ IQN} inputs D outputs {Q {function IQ}} clear {} preset {}}]

test func-3.6 {discover: pin names keep the kit's case (the .subckt line)} -body {
    ::clash::func::PinNames [::functest::cell netlist-R-extracted DFFHQNx1_ASAP7_75t_R]
} -result {vss VSS vdd VDD clk CLK d D qn QN}

test func-3.7 {Liberty expressions from truth tables} -body {
    list [::clash::func::Sop {SE D SI} {0 0 0 1 1 0 1 1}] [::clash::func::Sop {A B} {0 1 1 0}] \
	[::clash::func::Sop {D} {0 1}] [::clash::func::Sop {D} {1 0}]
} -result {{(SE&D) | (!SE&SI)} {(A&!B) | (!A&B)} D !D}

test func-4.1 {discover: an inverter has no clock} -body {
    ::clash::func::discover [::functest::cell inverter.sp]
} -returnCodes error -errorCode {CLASH FUNC NOCLOCK *} -match glob -result {cell INVx1_CASE: no input acts as a clock*}

test func-4.2 {discover: a NAND has no clock} -body {
    ::clash::func::discover [::functest::cell nand2.sp]
} -returnCodes error -errorCode {CLASH FUNC NOCLOCK *} -match glob -result {cell NAND2x1_CASE: no input acts as a clock (tried a, b)*}

test func-4.3 {discover: a floating output port} -body {
    ::clash::func::discover [::functest::cell bad_float.sp]
} -returnCodes error -errorCode {CLASH FUNC FLOAT FLOATLATx1_CASE Q} -result {cell FLOATLATx1_CASE: port Q is connected to no transistor (floating)}

test func-5.1 {prove: kit DFFHQNx1, extracted netlist, in ngspice (TT 0.7 V 25 C)} -body {
    set f [::functest::flat netlist-R-extracted DFFHQNx1_ASAP7_75t_R]
    set c [::clash::netlist::collapse $f]
    set r [::clash::func::prove $c [::clash::func::discover $c] $f -vdd 0.7 -temp 25]
    set bad [lmap s [dict get $r samples] {
	lassign $s step label pin want volts
	if {($want && $volts > 0.63) || (!$want && $volts < 0.07)} continue
	set s
    }]
    list [dict get $r checks] $bad [lindex [dict get $r samples] 3 1]
} -result {27 {} {state 0, D=0: active edge with D=0}}

test func-5.2 {prove: master-slave flop and the TG latch} -body {
    lmap n {ms_flop.sp tg_latch.sp} {
	set f [::functest::flat $n]
	set c [::clash::netlist::collapse $f]
	dict get [::clash::func::prove $c [::clash::func::discover $c] $f] checks
    }
} -result {27 32}

test func-5.3 {prove: a wrong claim (falling edge) fails before ngspice, naming the step} -body {
    set f [::functest::flat ms_flop.sp]
    set c [::clash::netlist::collapse $f]
    ::clash::func::prove $c [dict replace [::clash::func::discover $c] edge falling] $f
} -returnCodes error -errorCode {CLASH FUNC PROOF MSDFFx1_CASE 1 Q} -match glob -result {*step 1 (state 0, D=0: active edge stores 0): the function says Q=0, the switch-level model gives X}

test func-5.4 {prove: ngspice disagreeing with the switch-level model is a failure} -body {
    # The transistor netlist handed to ngspice has its output inverter
    # driven from s instead of sb: Q is inverted there.
    set f [::functest::flat ms_flop.sp]
    set c [::clash::netlist::collapse $f]
    set devs [lmap d [dict get $f devices] {
	if {[dict get $d name] in {MN13 MP13}} {
	    dict set d nodes [lreplace [dict get $d nodes] 1 1 s]
	}
	set d
    }]
    ::clash::func::prove $c [::clash::func::discover $c] [dict replace $f devices $devs]
} -returnCodes error -errorCode {CLASH FUNC PROOF MSDFFx1_CASE 1 Q} -match glob -result {*step 1 (*): Q is 0.700 V in ngspice, the switch-level model says 0}

test func-5.5 {prove: an unknown option is an error} -body {
    set f [::functest::flat ms_flop.sp]
    set c [::clash::netlist::collapse $f]
    ::clash::func::prove $c [::clash::func::discover $c] $f -supply 0.7
} -returnCodes error -errorCode {CLASH FUNC OPTION -supply} -match glob -result {unknown prove option "-supply"*}

cleanupTests
