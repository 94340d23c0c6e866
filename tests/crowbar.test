# crowbar.test --
#	Known-answer cases of CLASH's crowbar measurement (::clash::power, Ps
#	as section 2 of "An Investigation of the Impact of Technology Scaling
#	on Power Wasted as Short-Circuit Current in Low Voltage Static CMOS
#	Circuits" defines it): (a) the kit's INVx1 R under slow input ramps
#	and a small load, (b) the kit's NAND2xp33 R with the ramped device at
#	the rail end and at the output end of its series stack, (c) a
#	transmission gate fighting a feedback inverter loop
#	(tests/cases/crowbar_tgfight.sp).  CLASH's side is the product's own
#	deck lines (power::plan, probes, measLines) read by power::results;
#	the expected crowbar is computed here from supply-terminal charges of
#	the same run (the reference, below), never from CLASH's crowbar lines.
#	The decks are made from tests/cases/crowbar_deck.sp and run through
#	::clash::sim (2 jobs, cache under build/test/crowbar-sim); the four
#	decks of the cases (one per case, each with both edges) are the only
#	ngspice runs of this file.
#
#	The reference, from first principles of a static stage.  While a
#	stage's output only rises, its pull-down is the device that should be
#	off, and all the current through it runs from VDD to VSS: the output
#	node is being charged, so none of that current is the output's own
#	charge going to ground.  That current leaves through the stage's VSS
#	terminal.  While the output only falls, the same holds for the
#	pull-up and the VDD terminal.  So the crowbar charge of a window is
#	the charge through the rail terminal of the device that should be
#	off, less what else that terminal carries:
#	  - the wiring capacitance of the extracted netlist to that rail: a
#	    capacitor C from node k to VSS passes C * (V(k, t1) - V(k, t0))
#	    out through VSS (and a capacitor to VDD the negative of it in
#	    through VDD).  This is taken off exactly, from the netlist's
#	    capacitors and the run's node voltages at the window's ends.
#	  - coupling: the switching input's and output's charge that reaches
#	    the rail without being a direct current from VDD to VSS.  It stays
#	    in the reference as its error, kept small by slow ramps, and two
#	    parts of it are measured in the same run and printed with each
#	    figure (crowbar-2.1): the terminal part, the change over the
#	    window of BSIM-CMG's terminal charges (operating-point variables
#	    qd qg qs qb) of the device terminals on the rail (the Cgs dVg/dt
#	    of the switching gate into the rail and the drain-body charge),
#	    and the reverse part, the rail's charge over the times when the
#	    far terminal of the rail's device lies beyond the rail (below VSS
#	    for a pull-down, above VDD for a pull-up): the switching input's
#	    coupling pushes the output or a stack node past the rail, and the
#	    device that holds it returns that charge to the rail backwards,
#	    when no direct current can pass it.  The two parts overlap
#	    (terminal charge that moves while the device conducts backwards
#	    is in both), so their sum overstates the coupling.  As measured
#	    here both are negative or zero (they make the reference smaller
#	    than the direct current), and neither grows with the ramp's
#	    duration (runs at 1000 to 8000 ps), while the crowbar of a slow
#	    ramp does.
#	Charge times Vdd is the crowbar energy.  Where several stages switch
#	(case c) the reference is the sum of such rail charges, one per stage,
#	each stage's rail being its own (a 1e-3 ohm resistor to VDD or VSS).
source [file join [file dirname [info script]] helpers.tcl]

namespace eval ::crowbartest {
    variable memo {}
    # Agreement bound, |Ps - E| / E, one figure for every known-answer
    # window (E = Vdd times the reference charge).  Measured reason (runs
    # of this file, figures printed by crowbar-2.1): CLASH's Ps lay above
    # the reference by 0.20% to 5.15%, the largest on the inverter's
    # 2000 ps falling input (Ps 1.098 fJ, E 1.045 fJ, 0.054 fJ apart); the
    # coupling measured in that window is -0.031 fJ (terminal part) and
    # -0.052 fJ (reverse part), together more than the difference, as in
    # every window: the disagreement is the reference's known coupling
    # error.  The bound is about twice the largest measured disagreement.
    # It is tight enough for the faults: a factor of 2 is -50% or +100%;
    # CLASH's Ps lay 50% to 272% off the other edge's reference; the
    # greatest cut taken for the least lay +28% to +164% off, |ids| taken
    # as a magnitude -100% where the crowbar path conducts from source to
    # drain as written (crowbar-2.2 to 2.5).
    variable bound 0.10
    # Settle time after each measured ramp (ps): the window runs from the
    # ramp's start to its end plus this; the next edge comes 200 ps
    # later.  The quiet window is 150 to 5 ps before the ramp, as in the
    # product's edge decks.
    variable settle 200
    # Input slews (10-90%, ps) of each case's two measured edges, the
    # output-rising edge first.  Slow enough that the coupling is a few
    # percent of the crowbar (NAND2xp33's crowbar is the smallest, so its
    # ramps are the slowest: at 1000 and 2000 ps its Ps lay up to 22%
    # above the reference, no more than the two measured coupling parts
    # together),
    # and fast enough that the output's own charge keeps the greatest cut
    # well away from the least (the inverter at 4000 ps: +28%; at 8000 ps
    # it was +13%).  The two edges of a case have different slews or
    # different crowbars, so that a swapped edge is seen.
    variable slews {inv {2000 4000} nand {4000 8000} tg {2000 1000}}
}

# ::crowbartest::get --
#	A measurement of a result dict; a missing one is an error.
proc ::crowbartest::get {meas key} {
    if {![dict exists $meas $key]} {
	::clash::error [list TEST MEAS $key] "measurement $key is missing"
    }
    return [dict get $meas $key]
}

# ::crowbartest::kitCell --
#	The flat cell of the kit's R extracted netlist (the netlist read once).
proc ::crowbartest::kitCell {cell} {
    variable memo
    if {![dict exists $memo lib]} {
	dict set memo lib [::clash::netlist::read [::clashtest::kit netlist-R-extracted]]
    }
    return [::clash::netlist::flatten [dict get $memo lib] $cell]
}

# ::crowbartest::kitRails --
#	The two rails of a single kit cell, whose terminals are the deck's own
#	supply sources.
# Returns a dict name -> {vec kind nodes}: vec the rail's current (into
#	the cell for kind vdd, out of it for kind vss), nodes the flat nodes
#	of the rail's net.
proc ::crowbartest::kitRails {flat} {
    set netOf [dict get [::clash::netlist::collapse $flat] netOf]
    set out {}
    foreach {r vec} {VDD {-i(vvdd)} VSS {i(vvss)}} {
	set kind [string tolower $r]
	dict set out $r [dict create vec $vec kind $kind \
	    nodes [dict keys [dict filter $netOf value $kind]]]
    }
    return $out
}

# ::crowbartest::stageRails --
#	The rails of the inverters of tests/cases/crowbar_tgfight.sp: each is
#	a node of its own joined to VDD or VSS by a resistor, whose current
#	ngspice gives as @r.x1.<name>[i], positive from the resistor's first
#	node to its second (RVD VDD vddd: into the driver; RSD vssd VSS: out
#	of it).  writeNgspice writes the element RVD as rrvd (the element
#	letter R before the name); a name that is not in the deck makes the
#	run's measurement fail, never read as zero.
# Returns a dict as kitRails: D driver, K keeper, F forward inverter.
proc ::crowbartest::stageRails {} {
    set out {}
    foreach {r res kind node} {
	DVDD rrvd vdd vddd  DVSS rrsd vss vssd
	KVDD rrvk vdd vddk  KVSS rrsk vss vssk
	FVDD rrvf vdd vddf  FVSS rrsf vss vssf
    } {
	dict set out $r [dict create vec "@r.x1.$res\[i\]" kind $kind nodes [list $node]]
    }
    return $out
}

# ::crowbartest::slow --
#	A measured event: pins ramp to levels with a 10-90% slew of slew ps
#	(0-100% ramp slew / 0.8, as the product's decks), window prefix p,
#	label text, edge the output's edge (rise or fall), ref the rails
#	whose charge is the expected crowbar.
proc ::crowbartest::slow {pins levels slew p label edge ref} {
    variable settle
    set w [dict create prefix $p label $label slew $slew edge $edge ref $ref]
    return [list $pins $levels [expr {$slew / 0.8}] [expr {$settle + 200}] $w]
}

# ::crowbartest::fast --
#	A set-up event (not measured): a 50 ps ramp, then hold ps.
proc ::crowbartest::fast {pins levels hold} {
    return [list $pins $levels 50 $hold {}]
}

# ::crowbartest::cases --
#	The known-answer cases: dict name -> {title flat nodes init out load
#	rails events}.  nodes: the deck nodes of the cell's ports in order;
#	init: pin -> level at time 0 (0 or 1); out: the deck node whose edge
#	each window makes; events: {pins levels ramp_ps hold_ps window}
#	(slow, fast), run one after the other from 200 ps.
proc ::crowbartest::cases {} {
    variable memo
    variable slews
    if {[dict exists $memo cases]} {return [dict get $memo cases]}
    set inv [kitCell INVx1_ASAP7_75t_R]
    set nand [kitCell NAND2xp33_ASAP7_75t_R]
    set tg [::clash::netlist::findCell [::clashtest::case crowbar_tgfight.sp] CROWBAR_TGFIGHT]
    # (a) Input falling (Y rises: the pull-down M0 should be off, VSS),
    # then rising (Y falls: the pull-up M1, VDD).
    lassign [dict get $slews inv] sf sr
    dict set c inv [dict create title "INVx1_ASAP7_75t_R, 0.72 fF" flat $inv \
	nodes {vss vdd a y} init {a 1} out y load "cload y 0 0.72f" \
	rails [kitRails $inv] events [list \
	    [slow a 0 $sf iaf "A fall $sf ps (Y rise)" rise VSS] \
	    [slow a 1 $sr iar "A rise $sr ps (Y fall)" fall VDD]]]
    # (b) NAND2xp33: M0 (gate A) is the stack's device at VSS, M1 (gate
    # B) the one at the output; the other input is held high so that the
    # stack conducts.  A falling input turns its stack device off while
    # its pull-up turns on and Y rises: the direct current runs through
    # the pull-up, the whole stack and VSS.  A rising input: Y falls, the
    # direct current leaves through the turning-off pull-up's VDD.
    lassign [dict get $slews nand] sf sr
    foreach pin {a b} where {{rail end} {output end}} {
	set P [string toupper $pin]
	dict set c nand_$pin [dict create \
	    title "NAND2xp33_ASAP7_75t_R, $P ramped ($where of the stack), 0.72 fF" \
	    flat $nand nodes {vss vdd a b y} init {a 1 b 1} out y load "cload y 0 0.72f" \
	    rails [kitRails $nand] events [list \
		[slow $pin 0 $sf n${pin}f "$P fall $sf ps (Y rise)" rise VSS] \
		[slow $pin 1 $sr n${pin}r "$P rise $sr ps (Y fall)" fall VDD]]]
    }
    # (c) Start with A high and the gate on (n1 and x low, XB high), close
    # the gate, set A low (n1 high), then open the gate slowly (EN rises,
    # ENB falls): the driver's pull-up pulls x up through the gate against
    # the keeper's pull-down, x rises slowly until the forward inverter
    # flips XB low and the keeper lets go.  Stages and their rails in that
    # window: the keeper (output x, rising) passes direct current only
    # through its pull-down (KVSS): the fight's current from the driver
    # through the gate, and its own when XB falls; the forward inverter
    # (output XB, falling) only through its pull-up (FVDD); the driver's
    # output n1 should stay high (it sags during the fight), so its
    # pull-down should be off (DVSS, leakage).  The gate has no rail: the
    # fight's current crosses it once and is counted once, at KVSS.
    # Expected: Vdd * (Q(KVSS) + Q(FVDD) + Q(DVSS)).  Then the same with A
    # high: x falls against the keeper's pull-up, XB rises, n1 should stay
    # low: Vdd * (Q(KVDD) + Q(FVSS) + Q(DVDD)).
    lassign [dict get $slews tg] sf sr
    dict set c tg [dict create title "transmission gate against a keeper, 0.72 fF on XB" \
	flat $tg nodes {a en enb xb vdd vss} init {a 1 en 1 enb 0} out xb \
	load "cload xb 0 0.72f" rails [stageRails] events [list \
	    [fast {en enb} {0 1} 100] [fast a 0 300] \
	    [slow {en enb} {1 0} $sf tgr "EN rise $sf ps, x rise" fall {KVSS FVDD DVSS}] \
	    [fast {en enb} {0 1} 100] [fast a 1 300] \
	    [slow {en enb} {1 0} $sr tgf "EN rise $sr ps, x fall" rise {KVDD FVSS DVDD}]]]
    dict set memo cases $c
    return $c
}

# ::crowbartest::timeline --
#	Times of a case's events.
# Returns a dict {pwl windows stop}: pwl pin -> list of {t level ramp}
#	(seconds); windows the measured events' dicts with window {t0 t1} and
#	quiet {q0 q1} added (seconds); stop the end of the run.
proc ::crowbartest::timeline {case} {
    variable settle
    set t 200.0
    set pwl {}
    set windows {}
    foreach ev [dict get $case events] {
	lassign $ev pins levels ramp hold w
	foreach p $pins l $levels {
	    dict lappend pwl $p [list [expr {$t * 1e-12}] $l [expr {$ramp * 1e-12}]]
	}
	if {[llength $w]} {
	    dict set w window [list [expr {$t * 1e-12}] [expr {($t + $ramp + $settle) * 1e-12}]]
	    dict set w quiet [list [expr {($t - 150) * 1e-12}] [expr {($t - 5) * 1e-12}]]
	    lappend windows $w
	}
	set t [expr {$t + $ramp + $hold}]
    }
    return [dict create pwl $pwl windows $windows stop [expr {$t * 1e-12}]]
}

# ::crowbartest::stimulus --
#	The input sources v<pin> (pin to 0) of a case: PWL where the pin
#	moves, DC where it is held.
proc ::crowbartest::stimulus {case tl vdd} {
    set lines {}
    dict for {pin l0} [dict get $case init] {
	set v [expr {$l0 * $vdd}]
	if {![dict exists $tl pwl $pin]} {
	    lappend lines "v$pin $pin 0 $v"
	    continue
	}
	set pts [list 0 $v]
	foreach e [dict get $tl pwl $pin] {
	    lassign $e t l r
	    lappend pts [format %.6g $t] $v
	    set v [expr {$l * $vdd}]
	    lappend pts [format %.6g [expr {$t + $r}]] $v
	}
	lappend lines "v$pin $pin 0 pwl([join $pts])"
    }
    return [join $lines \n]
}

# ::crowbartest::clashLines --
#	CLASH's crowbar lines of a case, as the product builds them.
# Returns a dict {save body control}.
proc ::crowbartest::clashLines {plan case tl vdd} {
    set pr [::clash::power::probes $plan x1 \
	[::clash::power::portMap [dict get $plan ports] [dict get $case nodes]]]
    set body {}
    set ctl "[join [dict get $pr lets] \n]\n"
    foreach w [dict get $tl windows] {
	set m [::clash::power::measLines $plan [dict get $w window] [dict get $w quiet] \
	    $vdd -prefix [dict get $w prefix]]
	append body [dict get $m body]
	append ctl [dict get $m control]
    }
    return [dict create save [dict get $pr save] body $body control $ctl]
}

# ::crowbartest::faultCopy --
#	A test-side copy of CLASH's crowbar lines with a planted fault, for
#	the same deck.  The copy only post-processes the run, after the
#	product's own lines, so adding it to the deck gives what a copy of
#	the deck with the lines changed would give, in the same run; the
#	product's lines stay as they are.  kind mx: the least-cut reduction
#	(a + b - |a - b|) / 2 turned into the greatest, (a + b + |a - b|) / 2;
#	kind mg: each device's channel current taken as |ids|, the sign
#	factor of V(d) - V(s) dropped.  Vectors cb* are renamed <kind>*,
#	measurements <p>_* <kind>_<p>_*.
# Returns {text changed}: the copy and the number of lines the fault
#	changed.
proc ::crowbartest::faultCopy {plan control kind} {
    switch -- $kind {
	mx {
	    set map {}
	    foreach comp [dict get $plan comps] {
		set id [dict get $comp id]
		lappend map "(cbf_$id + cbcut - abs(cbf_$id - cbcut)) / 2" \
		    "(cbf_$id + cbcut + abs(cbf_$id - cbcut)) / 2"
	    }
	    set new [string map $map $control]
	}
	mg {
	    set new [regsub -all -line {^(let cbi_\w+ = abs\(@\S+\)) \* .*$} $control {\1}]
	}
	default {::clash::error [list TEST FAULT $kind] "no fault \"$kind\""}
    }
    set changed 0
    foreach a [split $control \n] b [split $new \n] {
	if {$a ne $b} {incr changed}
    }
    set new [regsub -all {\mcb(i_|p_|r_|f_|q_|cut\M|sum\M)} $new "$kind\\1"]
    set new [regsub -all -line {^meas tran } $new "meas tran ${kind}_"]
    return [list $new $changed]
}

# ::crowbartest::volt --
#	The deck's voltage of a flat node of instance x1 ({} for ground).
proc ::crowbartest::volt {nd ports} {
    if {$nd eq "0"} {return {}}
    if {[dict exists $ports $nd]} {return "v([dict get $ports $nd])"}
    return "v(x1.[string tolower [::clash::netlist::Safe $nd]])"
}

# ::crowbartest::railLines --
#	The reference vectors of one rail r: rfi_<r> its current; rfc_<r>
#	the sum of C * V(other node) over the wiring capacitors to it; rfd_<r>
#	the sum of the terminal charges of the device terminals on it; rfw_<r>
#	its current while the far channel terminal of one of its devices
#	lies beyond it (the reverse part of the coupling, file header).
# Returns {save lines}.
proc ::crowbartest::railLines {flat r rail ports} {
    set k [string tolower $r]
    set nodes [dict get $rail nodes]
    set save {}
    if {[string match @* [dict get $rail vec]]} {lappend save [dict get $rail vec]}
    set lines [list "let rfi_$k = [dict get $rail vec]" "let rfc_$k = 0 * time" \
	"let rfd_$k = 0 * time" "let rfm_$k = 0 * time"]
    foreach c [dict get $flat caps] {
	lassign [dict get $c nodes] a b
	if {($a in $nodes) == ($b in $nodes)} continue
	set v [volt [expr {$a in $nodes ? $b : $a}] $ports]
	if {$v ne ""} {lappend lines "let rfc_$k = rfc_$k + [dict get $c value] * $v"}
    }
    set op [expr {[dict get $rail kind] eq "vss" ? "lt" : "gt"}]
    foreach d [dict get $flat devices] {
	set dev "@n.x1.n[string tolower [::clash::netlist::Safe [dict get $d name]]]"
	foreach t {d g s b} nd [dict get $d nodes] {
	    if {$nd ni $nodes} continue
	    lappend save "$dev\[q$t\]"
	    lappend lines "let rfd_$k = rfd_$k + $dev\[q$t\]"
	}
	lassign [dict get $d nodes] dn - sn
	if {($dn in $nodes) == ($sn in $nodes)} continue
	lassign [expr {$dn in $nodes ? [list $dn $sn] : [list $sn $dn]}] rn fn
	lappend lines "let rfm_$k = rfm_$k + (([volt $fn $ports] - [volt $rn $ports]) $op 0)"
    }
    lappend lines "let rfw_$k = rfi_$k * (rfm_$k gt 0)"
    return [list $save $lines]
}

# ::crowbartest::refLines --
#	The test's own measurements of a run, per window p: each rail r's
#	charge (rf_<p>_q_<r>) and reverse part (rf_<p>_w_<r>), its wiring
#	and terminal charges at the window's ends (rf_<p>_c0_<r>, _c1_, _d0_,
#	_d1_), the supply's charge over the window and mean current over the
#	quiet window (rf_<p>_qvdd, rf_<p>_ivdd), each input's charge
#	(rf_<p>_qin_<pin>) and the output at the window's ends (rf_<p>_o0,
#	rf_<p>_o1).
# Returns a dict {save {vectors} text lines}.
proc ::crowbartest::refLines {case tl} {
    set flat [dict get $case flat]
    set ports {}
    foreach p [dict get $flat ports] n [dict get $case nodes] {dict set ports $p $n}
    set save {}
    set lines [list "* test reference measures" "let rf_vdd = -i(vvdd)"]
    foreach pin [dict keys [dict get $case init]] {
	lappend lines "let rfin_$pin = -i(v$pin)"
    }
    dict for {r rail} [dict get $case rails] {
	lassign [railLines $flat $r $rail $ports] s l
	lappend save {*}$s
	lappend lines {*}$l
    }
    foreach w [dict get $tl windows] {
	set p [dict get $w prefix]
	lassign [lmap x [dict get $w window] {format %.6g $x}] t0 t1
	lassign [lmap x [dict get $w quiet] {format %.6g $x}] q0 q1
	lappend lines "meas tran rf_${p}_qvdd integ rf_vdd from=$t0 to=$t1" \
	    "meas tran rf_${p}_ivdd avg rf_vdd from=$q0 to=$q1" \
	    "meas tran rf_${p}_o0 find v([dict get $case out]) at=$t0" \
	    "meas tran rf_${p}_o1 find v([dict get $case out]) at=$t1"
	foreach pin [dict keys [dict get $case init]] {
	    lappend lines "meas tran rf_${p}_qin_$pin integ rfin_$pin from=$t0 to=$t1"
	}
	foreach r [dict keys [dict get $case rails]] {
	    set k [string tolower $r]
	    lappend lines "meas tran rf_${p}_q_$k integ rfi_$k from=$t0 to=$t1" \
		"meas tran rf_${p}_w_$k integ rfw_$k from=$t0 to=$t1"
	    foreach {v c} {c rfc d rfd} {
		lappend lines "meas tran rf_${p}_${v}0_$k find ${c}_$k at=$t0" \
		    "meas tran rf_${p}_${v}1_$k find ${c}_$k at=$t1"
	    }
	}
    }
    return [dict create save [lsort -unique $save] text [join $lines \n]]
}

# ::crowbartest::deck --
#	The deck of one case: CLASH's lines, the two fault copies and the
#	reference lines.
# Returns a dict {text plan tl vdd changed}; changed: kind -> lines the
#	fault changed.
proc ::crowbartest::deck {name} {
    set case [dict get [cases] $name]
    set corner [::clash::deck::corner TT]
    set vdd [dict get $corner vdd]
    set tl [timeline $case]
    set plan [::clash::power::plan [dict get $case flat]]
    set cl [clashLines $plan $case $tl $vdd]
    set ref [refLines $case $tl]
    set faults {}
    set changed {}
    foreach kind {mx mg} {
	lassign [faultCopy $plan [dict get $cl control] $kind] text n
	append faults "* test fault copy $kind\n$text"
	dict set changed $kind $n
    }
    set text [::clash::deck::fill [::clashtest::case crowbar_deck.sp] [dict create \
	MODEL [dict get $corner model] \
	TEMP [dict get $corner temp] VDD $vdd \
	SUBCKT [::clash::netlist::writeNgspice [dict get $case flat]] \
	STIMULUS [stimulus $case $tl $vdd] PINS [join [dict get $case nodes]] \
	CELL [dict get $case flat name] LOAD [dict get $case load] \
	POWER [dict get $cl body] SAVE [join [concat [dict get $cl save] [dict get $ref save]]] \
	STEP 1p STOP [format %.6g [dict get $tl stop]] CONTROL [dict get $cl control] \
	FAULTS $faults REFERENCE [dict get $ref text]]]
    return [dict create text $text plan $plan tl $tl vdd $vdd changed $changed]
}

# ::crowbartest::runs --
#	The four decks, run once through ::clash::sim.
# Returns a dict name -> deck dict with meas (the run's results) added.
proc ::crowbartest::runs {} {
    variable memo
    if {![dict exists $memo runs]} {
	::clashtest::simSetup crowbar
	set names [dict keys [cases]]
	set decks [lmap n $names {deck $n}]
	set res [::clash::sim::runMany [lmap d $decks {dict get $d text}] -label crowbar]
	set runs {}
	foreach n $names d $decks r $res {
	    dict set runs $n [dict replace $d meas $r]
	}
	dict set memo runs $runs
    }
    return [dict get $memo runs]
}

# ::crowbartest::expected --
#	The reference crowbar energy of window p over the given rails (file
#	header): the rails' charge less the wiring capacitors' charge to
#	them, times Vdd.  case: the case dict (its rails' kinds).
# Returns a dict {E terminal reverse wire} (joules): E the reference;
#	terminal and reverse the two measured parts of the coupling left in
#	E; wire the wiring capacitors' part taken off; each times Vdd.
proc ::crowbartest::expected {meas case p rails vdd} {
    set q 0.0
    set term 0.0
    set rev 0.0
    set wire 0.0
    foreach r $rails {
	set k [string tolower $r]
	# Out of the cell through a VSS rail, into it through a VDD rail.
	set s [expr {[dict get $case rails $r kind] eq "vss" ? 1.0 : -1.0}]
	set dc [expr {$s * ([get $meas rf_${p}_c1_$k] - [get $meas rf_${p}_c0_$k])}]
	set dd [expr {-$s * ([get $meas rf_${p}_d1_$k] - [get $meas rf_${p}_d0_$k])}]
	set q [expr {$q + [get $meas rf_${p}_q_$k] - $dc}]
	set rev [expr {$rev + [get $meas rf_${p}_w_$k]}]
	set wire [expr {$wire + $dc}]
	set term [expr {$term + $dd}]
    }
    return [dict create E [expr {$vdd * $q}] terminal [expr {$vdd * $term}] \
	reverse [expr {$vdd * $rev}] wire [expr {$vdd * $wire}]]
}

# ::crowbartest::figures --
#	The measured figures of every window.
# Returns a list of dicts {case label p edge Ps E other terminal reverse
#	wire mx mg res sup ileak o0 o1 vdd} (joules, amperes, volts): Ps
#	CLASH's, E the reference, other the other edge's reference, mx and
#	mg the fault copies' Ps, res the power::results dict, sup Vdd times
#	the test's own supply charge over the window and ileak its own quiet
#	supply current, o0 o1 the output at the window's ends.
proc ::crowbartest::figures {} {
    variable memo
    if {[dict exists $memo figures]} {return [dict get $memo figures]}
    set out {}
    dict for {name run} [runs] {
	set case [dict get [cases] $name]
	set meas [dict get $run meas]
	set vdd [dict get $run vdd]
	set ws [dict get $run tl windows]
	if {[llength $ws] != 2} {
	    ::clash::error [list TEST CASE $name] "case $name has [llength $ws] measured edges, not 2"
	}
	foreach w $ws o [lreverse $ws] {
	    set p [dict get $w prefix]
	    set r [::clash::power::results $meas $vdd [dict get $w window] -prefix $p]
	    set e [expected $meas $case $p [dict get $w ref] $vdd]
	    set eo [expected $meas $case [dict get $o prefix] [dict get $o ref] $vdd]
	    lappend out [dict merge $e [dict create case $name label [dict get $w label] \
		p $p edge [dict get $w edge] Ps [dict get $r Ps] other [dict get $eo E] \
		mx [expr {$vdd * [get $meas mx_${p}_qcb]}] \
		mg [expr {$vdd * [get $meas mg_${p}_qcb]}] res $r \
		sup [expr {$vdd * [get $meas rf_${p}_qvdd]}] \
		ileak [get $meas rf_${p}_ivdd] vdd $vdd \
		o0 [get $meas rf_${p}_o0] o1 [get $meas rf_${p}_o1]]]
	}
    }
    dict set memo figures $out
    return $out
}

# ::crowbartest::fJ --
#	Joules as fJ, 4 significant digits.
proc ::crowbartest::fJ {x} {
    return [format %.4g [expr {$x * 1e15}]]
}

# ::crowbartest::pct --
#	(a - b) / b in percent, signed, 2 decimals.
proc ::crowbartest::pct {a b} {
    return [format %+.2f%% [expr {100.0 * ($a - $b) / $b}]]
}

# ::crowbartest::agrees --
#	Whether a measured energy is within the bound of a reference:
#	|ps - ref| <= bound * ref.  A reference that is not positive can't
#	judge anything: an error.
proc ::crowbartest::agrees {ps ref} {
    variable bound
    if {!($ref > 0)} {
	::clash::error [list TEST REF $ref] "reference $ref is not positive"
    }
    return [expr {abs($ps - $ref) <= $bound * $ref}]
}

# ::crowbartest::judge --
#	The rows whose value (key) agrees with their reference (refKey) or
#	does not, as want says (miss: list the rows that do not agree; hit:
#	list the rows that do).
# Returns a list of "case p: key .. fJ vs refKey .. fJ" texts.
proc ::crowbartest::judge {rows key refKey want} {
    set out {}
    foreach f $rows {
	set a [agrees [dict get $f $key] [dict get $f $refKey]]
	if {($want eq "miss" && !$a) || ($want eq "hit" && $a)} {
	    lappend out "[dict get $f case] [dict get $f p]: $key [fJ [dict get $f $key]] fJ vs $refKey [fJ [dict get $f $refKey]] fJ"
	}
    }
    return $out
}

# ::crowbartest::select --
#	The figures of the given cases.
proc ::crowbartest::select {cases} {
    return [lmap f [figures] {expr {[dict get $f case] in $cases ? $f : [continue]}}]
}

# ::crowbartest::near --
#	Whether a is within rel * |b| of b (two ngspice results of one
#	quantity).
proc ::crowbartest::near {a b rel} {
    return [expr {abs($a - $b) <= $rel * abs($b)}]
}

# ::crowbartest::edgeMade --
#	Whether an output went rail to rail (within 10% of vdd) the way edge
#	says, from o0 to o1.
proc ::crowbartest::edgeMade {edge o0 o1 vdd} {
    set lo [expr {0.1 * $vdd}]
    set hi [expr {0.9 * $vdd}]
    switch -- $edge {
	rise {return [expr {$o0 < $lo && $o1 > $hi}]}
	fall {return [expr {$o0 > $hi && $o1 < $lo}]}
    }
    ::clash::error [list TEST EDGE $edge] "edge is rise or fall, not \"$edge\""
}

# ::crowbartest::leakFaults --
#	What is wrong with a window's leakage term (crowbar-2.7): res the
#	power::results dict, ileak the test's own quiet supply current, vdd.
# Returns a list of texts, empty where nothing is.
proc ::crowbartest::leakFaults {res ileak vdd} {
    set out {}
    foreach k {Ps Ps_noleak Icb Ileak tau} {set $k [get $res $k]}
    set term [expr {$Ps - $Ps_noleak}]
    set want [expr {$vdd * $Icb * $tau}]
    # Ileak and the test's own figure: one integral of one vector, each
    # printed to 7 significant digits (measured: equal in every window).
    if {![near $Ileak $ileak 1e-5]} {lappend out "Ileak $Ileak vs own $ileak"}
    # Icb <= Ileak within the deck's reltol (crowbar-2.7's comment).
    if {!($Icb > 0 && $Icb <= $Ileak * (1 + 1e-4))} {lappend out "Icb $Icb vs Ileak $Ileak"}
    if {!($term > 0 && [near $term $want 1e-9])} {lappend out "term $term vs Vdd*Icb*tau $want"}
    return $out
}

# ::crowbartest::largeShare --
#	Whether Ps/Pa is at least half (a missing ratio, where Pa <= 0, is
#	not).
proc ::crowbartest::largeShare {ratio} {
    return [expr {$ratio ne "" && $ratio >= 0.5}]
}

# ::crowbartest::timelineFaults --
#	Windows of a timeline (timeline's result) with a ramp ending in their
#	quiet window or between it and the window, whose quiet window does
#	not end before the window, or that overlap the previous window or
#	run past the stop.
# Returns their prefixes.
proc ::crowbartest::timelineFaults {tl} {
    set ends {}
    dict for {pin es} [dict get $tl pwl] {
	foreach e $es {lappend ends [expr {[lindex $e 0] + [lindex $e 2]}]}
    }
    set out {}
    set prev 0
    foreach w [dict get $tl windows] {
	lassign [dict get $w window] t0 t1
	lassign [dict get $w quiet] q0 q1
	set bad [expr {!($q1 < $t0 && $t0 >= $prev && $t1 < [dict get $tl stop])}]
	foreach e $ends {
	    if {$e >= $q0 && $e < $t0} {set bad 1}
	}
	if {$bad} {lappend out [dict get $w prefix]}
	set prev $t1
    }
    return $out
}

test crowbar-1.1 {the transmission-gate case's plan: driver, gate and keeper in one component, the forward inverter in another; stage rails merged into vdd and vss} -body {
    set pl [::clash::power::plan [dict get [::crowbartest::cases] tg flat]]
    list [lmap c [dict get $pl comps] {list [dict get $c devices] [dict get $c nets]}] \
	[lsort -unique [concat {*}[lmap {n d} [dict get $pl devices] {list [dict get $d d] [dict get $d s]}]]]
} -result {{{{MND MPD MNT MPT MNK MPK} {n1 x}} {{MNF MPF} xb}} {n1 vdd vss x xb}}

test crowbar-1.2 {fault copies: the greatest replaces every least-cut line, |ids| every current line; every vector renamed} -body {
    set out {}
    foreach n [dict keys [::crowbartest::cases]] {
	set d [::crowbartest::deck $n]
	set cuts 0
	set devs 0
	foreach c [dict get $d plan comps] {
	    incr cuts [expr {(1 << [llength [dict get $c nets]]) - 1}]
	    incr devs [llength [dict get $c devices]]
	}
	set t [dict get $d text]
	set fault [string range $t [string first "* test fault copy" $t] [string first "* test reference" $t]]
	lappend out [expr {[dict get $d changed mx] == $cuts && [dict get $d changed mg] == $devs
	    && ![regexp {\mcb(i_|p_|r_|f_|q_|cut\M|sum\M)} $fault]}]
    }
    set out
} -result {1 1 1 1}

test crowbar-1.3 {fault copy: an unknown fault is an error} -body {
    ::crowbartest::faultCopy {comps {}} {} nosuch
} -returnCodes error -errorCode {CLASH TEST FAULT nosuch} -match glob -result *

test crowbar-1.4 {reference: a missing rail measurement is an error, not a zero} -body {
    set case [dict get [::crowbartest::cases] inv]
    ::crowbartest::expected {rf_iaf_q_vss 1e-15 rf_iaf_w_vss 0 rf_iaf_c0_vss 0 rf_iaf_c1_vss 0
	rf_iaf_d0_vss 0} $case iaf VSS 0.7
} -returnCodes error -errorCode {CLASH TEST MEAS rf_iaf_d1_vss} -match glob -result *

test crowbar-1.5 {reference: wiring charge taken off with the rail's sign, terminal charge change signed as the rail's current} -body {
    # VSS: 1.0 fC out, the wiring capacitors' C*V rises by 0.1 fC (their
    # charge left through VSS: taken off), the terminal charge falls by
    # 0.05 fC (it came out of the terminals: coupling +0.05).  VDD: the
    # same numbers, into the cell: wiring -0.1 taken off, coupling -0.05.
    set m {rf_x_q_vss 1e-15 rf_x_w_vss -2e-17 rf_x_c0_vss 0 rf_x_c1_vss 1e-16 rf_x_d0_vss 5e-17
	rf_x_d1_vss 0 rf_x_q_vdd 1e-15 rf_x_w_vdd -3e-17 rf_x_c0_vdd 0 rf_x_c1_vdd 1e-16
	rf_x_d0_vdd 5e-17 rf_x_d1_vdd 0}
    set case {rails {VSS {kind vss} VDD {kind vdd}}}
    lmap r {VSS VDD} {
	lmap {k v} [::crowbartest::expected $m $case x $r 1.0] {format %s=%.3g $k [expr {$v * 1e15}]}
    }
} -result {{E=0.9 terminal=0.05 reverse=-0.02 wire=0.1} {E=1.1 terminal=-0.05 reverse=-0.03 wire=-0.1}}

test crowbar-1.6 {agreement: just inside the bound on each side agrees, just past it on each side does not} -body {
    set b $::crowbartest::bound
    list [::crowbartest::agrees [expr {1e-15 * (1 + 0.999 * $b)}] 1e-15] \
	[::crowbartest::agrees [expr {1e-15 * (1 - 0.999 * $b)}] 1e-15] \
	[::crowbartest::agrees [expr {1e-15 * (1 + 1.001 * $b)}] 1e-15] \
	[::crowbartest::agrees [expr {1e-15 * (1 - 1.001 * $b)}] 1e-15]
} -result {1 1 0 0}

test crowbar-1.7 {agreement: a reference that is not positive is an error} -body {
    ::crowbartest::agrees 1e-15 0.0
} -returnCodes error -errorCode {CLASH TEST REF 0.0} -match glob -result *

test crowbar-1.8 {judge: one window out of the bound among windows within it is listed alone; and the other way round} -body {
    set rows [list {case a p x Ps 1.0e-15 E 1.0e-15} {case b p y Ps 1.5e-15 E 1.0e-15} \
	{case c p z Ps 0.95e-15 E 1.0e-15}]
    list [::crowbartest::judge $rows Ps E miss] \
	[::crowbartest::judge [list {case a p x Ps 2e-15 E 1e-15} {case b p y Ps 1.02e-15 E 1e-15} \
	    {case c p z Ps 0.4e-15 E 1e-15}] Ps E hit]
} -result {{{b y: Ps 1.5 fJ vs E 1 fJ}} {{b y: Ps 1.02 fJ vs E 1 fJ}}}

test crowbar-1.9 {timeline: the cases' quiet windows lie after the previous ramp's end and before their windows; windows do not overlap} -body {
    set out {}
    dict for {n case} [::crowbartest::cases] {
	lappend out {*}[::crowbartest::timelineFaults [::crowbartest::timeline $case]]
    }
    set out
} -result {}

test crowbar-1.10 {timeline check: a ramp ending inside the quiet window, a window overlapping the previous one, a window past the stop are each listed} -body {
    set w1 {prefix a window {1e-9 2e-9} quiet {0.85e-9 0.995e-9}}
    set w2 {prefix b window {3e-9 4e-9} quiet {2.85e-9 2.995e-9}}
    set pwl {x {{0.7e-9 1 0.1e-9} {1e-9 0 1e-9} {3e-9 1 1e-9}}}
    set good [dict create pwl $pwl windows [list $w1 $w2] stop 5e-9]
    list [::crowbartest::timelineFaults $good] \
	[::crowbartest::timelineFaults [dict replace $good pwl {x {{0.8e-9 1 0.06e-9} {1e-9 0 1e-9} {3e-9 1 1e-9}}}]] \
	[::crowbartest::timelineFaults [dict replace $good windows [list $w1 [dict replace $w2 window {1.9e-9 4e-9} quiet {1.75e-9 1.895e-9}]]]] \
	[::crowbartest::timelineFaults [dict replace $good stop 3.9e-9]]
} -result {{} a b b}

test crowbar-1.11 {edge check: rail to rail each way passes; 10% short of a rail at either end, or the wrong way, fails} -body {
    list [::crowbartest::edgeMade rise 0.01 0.69 0.7] [::crowbartest::edgeMade fall 0.69 0.01 0.7] \
	[::crowbartest::edgeMade rise 0.071 0.69 0.7] [::crowbartest::edgeMade rise 0.01 0.629 0.7] \
	[::crowbartest::edgeMade fall 0.629 0.01 0.7] [::crowbartest::edgeMade fall 0.69 0.071 0.7] \
	[::crowbartest::edgeMade rise 0.69 0.01 0.7]
} -result {1 1 0 0 0 0 0}

test crowbar-1.12 {edge check: an unknown edge is an error} -body {
    ::crowbartest::edgeMade up 0 0.7 0.7
} -returnCodes error -errorCode {CLASH TEST EDGE up} -match glob -result *

test crowbar-1.13 {near: just inside the relative tolerance on each side passes, just past it fails} -body {
    list [::crowbartest::near 1.0000099 1.0 1e-5] [::crowbartest::near 0.9999901 1.0 1e-5] \
	[::crowbartest::near 1.0000101 1.0 1e-5] [::crowbartest::near 0.9999899 1.0 1e-5]
} -result {1 1 0 0}

test crowbar-1.14 {leakage check: a good window passes; Ileak off its own figure, Icb zero or just past Ileak, a term of the wrong size or sign each fail; Icb just under the limit passes} -body {
    # Vdd * tau = 1e-8 s V, so the term is Icb * 1e-8 J.
    set good {Ps 1e-15 Ps_noleak 0.9999e-15 Icb 1e-11 Ileak 1.1e-11 tau 1.4285714285714286e-8}
    set out [list [::crowbartest::leakFaults $good 1.1e-11 0.7]]
    foreach {k v own} {Ileak 1.1e-11 1.1002e-11  Icb 0.0 1.1e-11  Icb 1.10012e-11 1.1e-11
	    Icb 1.10010e-11 1.1e-11  Ps_noleak 0.99995e-15 1.1e-11  Ps_noleak 1.0001e-15 1.1e-11} {
	set r [dict replace $good $k $v]
	if {$k eq "Icb"} {dict set r Ps_noleak [expr {1e-15 - $v * 1e-8}]}
	lappend out [expr {[llength [::crowbartest::leakFaults $r $own 0.7]] > 0}]
    }
    set out
} -result {{} 1 1 1 0 1 1}

test crowbar-1.15 {leakage check: a missing field is an error, not a pass} -body {
    ::crowbartest::leakFaults {Ps 1e-15 Ps_noleak 0.9999e-15 Icb 1e-11 Ileak 1.1e-11} 1.1e-11 0.7
} -returnCodes error -errorCode {CLASH TEST MEAS tau} -match glob -result *

test crowbar-1.16 {share check: half passes, just under half fails, no ratio fails} -body {
    list [::crowbartest::largeShare 0.5] [::crowbartest::largeShare 0.499] [::crowbartest::largeShare {}]
} -result {1 0 0}

test crowbar-2.0 {each window's output makes its edge, rail to rail (within 10% of Vdd)} -body {
    set out {}
    foreach f [::crowbartest::figures] {
	dict with f {
	    if {![::crowbartest::edgeMade $edge $o0 $o1 $vdd]} {lappend out "$case $p: $edge from $o0 to $o1 V"}
	}
    }
    set out
} -result {}

# Bound: ::crowbartest::bound, measured reason written there.  The
# product's least cut meets unequal inputs in both orders here: in the
# inverter its first cut is the pull-up, its second the pull-down, and
# while Y moves the least is the second on the rising output (the
# pull-up also charges Y) and the first on the falling one.
test crowbar-2.1 {CLASH's Ps agrees with the first-principles crowbar within the bound: every case, both edges} -body {
    foreach f [::crowbartest::figures] {
	dict with f {
	    puts "crowbar-2.1: [dict get [::crowbartest::cases] $case title]: $label: Ps [::crowbartest::fJ $Ps] fJ, reference [::crowbartest::fJ $E] fJ ([::crowbartest::pct $Ps $E]); coupling left in the reference: terminal [::crowbartest::fJ $terminal] fJ, reverse [::crowbartest::fJ $reverse] fJ; wiring taken off [::crowbartest::fJ $wire] fJ; Pa [::crowbartest::fJ [dict get $res Pa]] fJ, Ps/Pa [format %.3f [dict get $res ratio]]"
	}
    }
    ::crowbartest::judge [::crowbartest::figures] Ps E miss
} -result {}

test crowbar-2.2 {swapped edge: each window's Ps is out of the bound of the other edge's reference} -body {
    foreach f [::crowbartest::figures] {
	dict with f {
	    puts "crowbar-2.2: $case $label: Ps [::crowbartest::fJ $Ps] fJ vs the other edge's reference [::crowbartest::fJ $other] fJ ([::crowbartest::pct $Ps $other])"
	}
    }
    ::crowbartest::judge [::crowbartest::figures] Ps other hit
} -result {}

test crowbar-2.3 {a factor of 2: twice and half of CLASH's Ps are out of the bound of the reference} -body {
    set rows [concat [lmap f [::crowbartest::figures] {dict replace $f Ps [expr {2.0 * [dict get $f Ps]}]}] \
	[lmap f [::crowbartest::figures] {dict replace $f Ps [expr {0.5 * [dict get $f Ps]}]}]]
    ::crowbartest::judge $rows Ps E hit
} -result {}

test crowbar-2.4 {the larger current taken for the smaller (the fault copy's greatest cut) is out of the bound: every case, both edges} -body {
    foreach f [::crowbartest::figures] {
	dict with f {
	    puts "crowbar-2.4: $case $label: greatest cut [::crowbartest::fJ $mx] fJ vs reference [::crowbartest::fJ $E] fJ ([::crowbartest::pct $mx $E])"
	}
    }
    ::crowbartest::judge [::crowbartest::figures] mx E hit
} -result {}

# The |ids| copy sends each device's current from drain to source as
# written.  Where a device carrying the crowbar conducts from its source
# to its drain as written (the kit's INVx1 M1 and NAND2xp33 M2, pull-ups
# with the source at VDD; in the gate case the driver's and the keeper's
# pull-ups, and the gate's devices when x falls), the copy sends its
# current the wrong way and the crowbar vanishes: out of the bound.  In
# the NAND2xp33 case with B ramped the crowbar runs through M3 (written
# with its drain at VDD), M1 and M0, each from drain to source as
# written.  The stack's devices do conduct backwards there (the falling
# B couples Y and the stack node below VSS, and M0 and M1 bring them
# back), but at the ramp's start, while M3 is still nearly off, and at
# its end, while M1 is off, so hardly any cut passes that current and
# the copy leaves Ps within 0.3% (measured: 0.9388 against 0.9365 fJ,
# 1.956 against 1.955 fJ): this case has no reverse conduction on its
# crowbar path, and the test asserts that the copy agrees.
test crowbar-2.5 {ids taken as a magnitude (the fault copy) is out of the bound where the crowbar path conducts source to drain as written; within it where it does not (NAND2xp33, B ramped)} -body {
    foreach f [::crowbartest::figures] {
	dict with f {
	    puts "crowbar-2.5: $case $label: |ids| [::crowbartest::fJ $mg] fJ vs reference [::crowbartest::fJ $E] fJ"
	}
    }
    list [::crowbartest::judge [::crowbartest::select {inv nand_a tg}] mg E hit] \
	[::crowbartest::judge [::crowbartest::select nand_b] mg E miss]
} -result {{} {}}

test crowbar-2.6 {Pa is Vdd times the supply's charge over the window (the test's own integral of the same run)} -body {
    set out {}
    foreach f [::crowbartest::figures] {
	dict with f {
	    set pa [dict get $res Pa]
	    # Both are ngspice integrals of one vector, each printed to 6
	    # significant digits (measured: equal in every window).
	    if {![::crowbartest::near $pa $sup 1e-5]} {
		lappend out "$case $p: Pa $pa vs $sup J"
	    }
	}
    }
    set out
} -result {}

# The leakage term: CLASH's Ileak is the supply's mean current over the
# quiet window, Icb the crowbar current's, and Ps_noleak = Ps - Vdd * Icb
# * tau.  The channels' direct current at rest cannot exceed what the
# supply gives (the rest of the supply's quiet current leaks through the
# junctions, or, before the NAND2xp33's A rises, charges the stack node
# through M1 in subthreshold: 2.7 nA against 0.018 nA of crowbar current;
# with that edge moved 0.8 and 2.8 ns later it was 1.2 and 0.53 nA).  Measured Icb / Ileak 0.007 to
# 1.000; the leakage term is 1.4e-5 to 1.4e-4 of Ps.  Where all of the
# quiet current crosses one channel (the inverter with its output low)
# Icb came out 1.3e-6 of Ileak above it: two ngspice results of one
# quantity (a device's ids, a source's current), each solved to the
# deck's reltol, 1e-4; that is the tolerance of Icb <= Ileak here.
test crowbar-2.7 {leakage term: Ileak is the test's own quiet supply current, 0 < Icb <= Ileak, and Ps - Ps_noleak = Vdd * Icb * tau > 0} -body {
    set out {}
    foreach f [::crowbartest::figures] {
	dict with f {
	    set t [expr {[dict get $res Ps] - [dict get $res Ps_noleak]}]
	    puts "crowbar-2.7: $case $label: Ileak [format %.4g [dict get $res Ileak]] A (own [format %.4g $ileak] A), Icb [format %.4g [dict get $res Icb]] A, Ps - Ps_noleak [format %.4g $t] J ([format %.2g [expr {$t / [dict get $res Ps]}]] of Ps)"
	    foreach e [::crowbartest::leakFaults $res $ileak $vdd] {lappend out "$case $p: $e"}
	}
    }
    set out
} -result {}

# Case (a) is meant to show Ps as a large share of Pa: at least half.
# Measured 0.650 (A falling, 2000 ps) and 1.025 (A rising, 4000 ps: Y
# falls, so the supply gives only the direct current, less the coupling
# that the pull-up returns to VDD; Ps leaves that coupling out and is the
# larger).
test crowbar-2.8 {the inverter case: Ps is at least half of Pa on both edges} -body {
    lmap f [::crowbartest::select inv] {::crowbartest::largeShare [dict get $f res ratio]}
} -result {1 1}

cleanupTests
