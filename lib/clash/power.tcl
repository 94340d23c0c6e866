# power.tcl --
#
#	::clash::power measures a cell's active power Pa and its short-circuit
#	part Ps as defined in "An Investigation of the Impact of Technology
#	Scaling on Power Wasted as Short-Circuit Current in Low Voltage Static
#	CMOS Circuits", section 2: Pa is the supply current integrated over the
#	transition window tau; Ps is the direct current through the device
#	that should be off, integrated over the same tau; both are reported
#	with the leakage term Vcc*Ileak*tau included and removed.  Figures
#	here are energies per transition (joules), not powers: Pa = Vdd *
#	integral of I(VDD) over tau.
#
#	Channel currents.  The direct current is a channel current: a rail
#	terminal's current also carries the gate-coupling charge (Cgs dVg/dt)
#	of the device, several times the through-current at the overlap of a
#	fast edge.  Each device's channel current is read from BSIM-CMG's
#	operating-point variable ids (saved by name before the run; ngspice 45
#	otherwise writes its operating-point value for the whole run).  ids
#	carries no direction: its sign follows the device type once the model
#	has swapped source and drain, so the direction comes from the sign of
#	V(drain) - V(source) at the device's own terminals:
#	    I(dev) = |ids| * sign(V(d) - V(s)),   positive from drain to source.
#
#	Crowbar current.  Devices are grouped into channel-connected
#	components (ccc::channelGroups: joined through source and drain over
#	nets other than the supplies and the input ports, transmission gates
#	kept in).  In each component the channel currents give a directed
#	graph over its nets (an edge the way each device's current flows,
#	with that current as its capacity); the crowbar current of the
#	component is the greatest flow from VDD to VSS that the graph allows,
#	taken as its least VDD-VSS cut (max-flow min-cut): the least, over
#	every set S of the component's nets, of the current flowing from VDD
#	and S into VSS and the other nets.  For an inverter the cuts are the
#	pull-up and the pull-down current and the crowbar is the smaller, as
#	section 2 has it; through a stack it is the least device current on
#	the path; and a path from a feedback pull-up through a transmission
#	gate into the next stage's pull-down counts once.  A device that
#	conducts backwards adds no capacity the wrong way.  Ps is Vdd times
#	the integral over tau of the sum over components.  The currents, the
#	cuts and the sum are ngspice vectors computed in the deck's .control
#	section after the run (let), and integrated there (meas), so the deck
#	holds its whole measurement and the cache key covers it.
#
#	Second check of Ps (check2).  Ps2 = E(VDD) + Vdd*Qin - Ecap over the
#	same window of the same run, where
#	    Ecap = Vdd * sum over channel nets with Q(net) > 0 of Q(net),
#	    Q(net) = integral over tau of the channel currents into the net
#	is the charge the net's channels leave on it (its own capacitance,
#	its coupling capacitance and the load), drawn from VDD at Vdd; nets
#	whose channels take charge away return it to VSS and draw nothing.
#	Qin is the charge the rising inputs' sources put into the cell: a
#	rising input pushes its gate charge through the pull-up devices' gate
#	capacitance into VDD, which lowers E(VDD) though no VDD charge was
#	spent; the input's source is counted as a supply for it.  No min or
#	max of currents enters Ps2.  It differs from Ps by what it counts as
#	waste and Ps does not: the gate-coupling charge that the switching
#	nets move through the supply terminals, the part of Qin that goes to
#	VSS, and charge a net takes from VDD and gives to VSS at different
#	times within the window; tests/power.test states the measured bound
#	per table class (check2Bound).
#
#	Liberty internal energy (convention of the kit, found by runs of the
#	kit's DFFHQNx1 R TT extracted netlist; tests/power.test power-3.1 and
#	power-4.1, numbers in internalEnergy's header).  For a pg pin the energy
#	is Vdd * (charge through the pin over the event), for VSS as well as
#	VDD; the output load energy C*Vdd^2 is taken off the VDD figure of a
#	rising output; the kit's table value for each of the VDD and VSS groups
#	is half of that pin's net energy:
#	    VDD group = (Vdd*Q(VDD) - [output rises] C*Vdd^2) / 2
#	    VSS group = (Vdd*Q(VSS) - [output falls] C*Vdd^2) / 2
#	(a falling output's load charge leaves through VSS)
#	so that the two groups add up to the mean of the VDD and VSS net
#	energies.  The numbers of that run are in internalEnergy's header.
#	Internal energy comes from the supply charges alone: Ps and the
#	crowbar probes never enter it.
#
#	Energies go to Liberty in fJ: with energies in fJ the kit's values
#	match the half net energies above within about 1% at 5 and 20 ps
#	(power-3.1, power-4.1); the header's leakage_power_unit (1pW) is not
#	the unit of these tables.

namespace eval ::clash::power {
    namespace export plan probes measLines results check2 check2Summary internalEnergy \
	hiddenTables hiddenDecks hiddenResults hiddenPoints edgeLines portMap
    variable vddNet vdd
    variable vssNet vss
    # The most channel nets a component may have: its cuts are every set
    # of them (2^n vectors in the deck).
    variable maxNets 10
    # Bounds (fJ) of the second Ps check (check2), one per table class:
    # |Ps - Ps2| on clock-to-output edges and on hidden edges.  Ps2 counts
    # as waste the gate-coupling charge that the switching inputs and nets
    # move through the supply terminals (the clock's own charge Qin is
    # 0.33 fC, 0.23 fJ at 0.7 V, counted as if all of it went to VDD) and
    # the charge a transmission gate moves from a falling net to a rising
    # one; neither is direct current.  The largest |Ps - Ps2| measured on
    # DFFHQNx1 R TT extracted: 0.127 fJ on the clock-to-output grid (QN
    # rise, 10 ps, 23.04 fF) and 0.140 fJ on hidden edges (CLK rise when
    # D * !QN, 5 ps), runs of bin/clash characterise and tests/power.test;
    # each bound is about twice that.  Both are larger than Ps itself at
    # every point (0.0008 to 0.1 fJ), so this check can't resolve a factor
    # of 2 in Ps (check2Summary says so per class); the playback of the
    # figures does (::clash::playback::figures).
    variable check2Bound [dict create edge 0.25 hidden 0.3]
}

# ::clash::power::Key --
#	A name made safe for an ngspice vector or .meas name: lower case,
#	letters, digits and _.
proc ::clash::power::Key {name} {
    return [string tolower [regsub -all {[^A-Za-z0-9_]} $name _]]
}

# ::clash::power::plan --
#	The crowbar plan of a flat cell (netlist::flatten): its devices'
#	channel terminals and its channel-connected components.  Components
#	with no device on VDD or none on VSS carry no direct current and are
#	left out.
# Returns a dict {name ports devices comps}: devices dict name -> {type
#	d s dnode snode} (d, s the collapsed nets, dnode, snode the flat
#	nodes of the terminals), comps a list of {id devices nets}.
proc ::clash::power::plan {flat} {
    variable vddNet
    variable vssNet
    set cell [::clash::netlist::collapse $flat]
    set devs {}
    foreach fd [dict get $flat devices] cd [dict get $cell devices] {
	lassign [dict get $fd nodes] dn - sn
	dict set devs [dict get $cd name] [dict create type [dict get $cd type] \
	    d [dict get $cd d] s [dict get $cd s] dnode $dn snode $sn]
    }
    set comps {}
    foreach g [::clash::ccc::channelGroups $cell] {
	set rails {}
	foreach n [dict get $g devices] {
	    foreach t {d s} {dict set rails [dict get $devs $n $t] 1}
	}
	if {[dict exists $rails $vddNet] && [dict exists $rails $vssNet]} {
	    lappend comps $g
	}
    }
    return [dict create name [dict get $flat name] ports [dict get $flat ports] \
	devices $devs comps $comps]
}

# ::clash::power::portMap --
#	The deck nodes that a cell instance's ports connect to: ports in
#	order, nodes the instance line's nodes in the same order.
proc ::clash::power::portMap {ports nodes} {
    if {[llength $ports] != [llength $nodes]} {
	::clash::error [list POWER PORTS $ports] \
	    "[llength $ports] ports and [llength $nodes] instance nodes"
    }
    set m {}
    foreach p $ports n $nodes {dict set m [string tolower $p] [string tolower $n]}
    return $m
}

# ::clash::power::Node --
#	The ngspice voltage of a flat node of the instance inst: a port is
#	the deck node it connects to (ports: portMap), anything else the
#	instance's own node.
proc ::clash::power::Node {nd inst ports} {
    set k [string tolower $nd]
    if {[dict exists $ports $k]} {
	set n [dict get $ports $k]
	return [expr {$n eq "0" ? "0" : "v($n)"}]
    }
    return "v([string tolower $inst].[Key [::clash::netlist::Safe $nd]])"
}

# ::clash::power::CurrentLine --
#	The let line of a device's channel current, drain to source:
#	|ids| signed by V(d) - V(s) (the file header).
proc ::clash::power::CurrentLine {name dev inst ports} {
    set ids "@n.[string tolower $inst].n[Key $name]\[ids\]"
    set vds "([Node [dict get $dev dnode] $inst $ports] - [Node [dict get $dev snode] $inst $ports])"
    return [list $ids "let cbi_[Key $name] = abs($ids) * (($vds gt 0) - ($vds lt 0))"]
}

# ::clash::power::Cuts --
#	The VDD-VSS cuts of a component: each set of its channel nets (the
#	nets on VDD's side).
proc ::clash::power::Cuts {nets} {
    set cuts [list {}]
    foreach n $nets {
	foreach c $cuts {lappend cuts [linsert $c end $n]}
    }
    return $cuts
}

# ::clash::power::CutTerms --
#	The terms of one cut's capacity: for each device from VDD's side to
#	VSS's side, the part of its current that flows that way (cbp_: drain
#	to source, cbr_: source to drain).
proc ::clash::power::CutTerms {plan comp cut} {
    variable vddNet
    variable vssNet
    set terms {}
    foreach n [dict get $comp devices] {
	set side {}
	foreach t {d s} {
	    set net [dict get $plan devices $n $t]
	    lappend side [expr {$net eq $vddNet || $net in $cut ? "S"
				: ($net eq $vssNet || $net in [dict get $comp nets] ? "T" : "-")}]
	}
	switch -- [join $side ""] {
	    ST {lappend terms cbp_[Key $n]}
	    TS {lappend terms cbr_[Key $n]}
	}
    }
    return $terms
}

# ::clash::power::FlowLines --
#	The let lines of a component's crowbar current cbf_<id>: the least
#	capacity over its VDD-VSS cuts (the greatest VDD-to-VSS flow).
proc ::clash::power::FlowLines {plan comp} {
    variable maxNets
    set nets [dict get $comp nets]
    set id [dict get $comp id]
    if {[llength $nets] > $maxNets} {
	::clash::error [list POWER COMPONENT $id] \
	    "component $id has [llength $nets] channel nets; at most $maxNets are cut"
    }
    set lines {}
    set first 1
    foreach cut [Cuts $nets] {
	set terms [CutTerms $plan $comp $cut]
	set cap [expr {[llength $terms] ? [join $terms " + "] : "0 * time"}]
	if {$first} {
	    lappend lines "let cbf_$id = $cap"
	    set first 0
	} else {
	    lappend lines "let cbcut = $cap" \
		"let cbf_$id = (cbf_$id + cbcut - abs(cbf_$id - cbcut)) / 2"
	}
    }
    return $lines
}

# ::clash::power::probes --
#	What a deck needs before its crowbar measurements (measLines): the
#	vectors to save and the .control lines that compute, after the run,
#	each device's channel current (cbi_<dev>), its parts each way (cbp_,
#	cbr_), each component's crowbar current (cbf_<id>), their sum
#	(cbsum) and each channel net's channel current in (cbq_<net>).
#	plan: plan result; inst: the cell's instance name; ports: portMap.
# Returns a dict {save {vector names} lets {lines}}.
proc ::clash::power::probes {plan inst ports} {
    variable vddNet
    variable vssNet
    set save {}
    set lets {}
    set into {}
    foreach comp [dict get $plan comps] {
	foreach n [dict get $comp devices] {
	    set dev [dict get $plan devices $n]
	    lassign [CurrentLine $n $dev $inst $ports] vec line
	    set k [Key $n]
	    lappend save $vec
	    lappend lets $line "let cbp_$k = (cbi_$k + abs(cbi_$k)) / 2" \
		"let cbr_$k = (abs(cbi_$k) - cbi_$k) / 2"
	    if {[dict get $dev d] eq [dict get $dev s]} continue
	    dict lappend into [dict get $dev s] "+ cbi_$k"
	    dict lappend into [dict get $dev d] "- cbi_$k"
	}
    }
    set sum {}
    foreach comp [dict get $plan comps] {
	lappend lets {*}[FlowLines $plan $comp]
	lappend sum cbf_[dict get $comp id]
    }
    if {![llength $sum]} {
	::clash::error [list POWER COMPONENT [dict get $plan name]] \
	    "[dict get $plan name] has no component from VDD to VSS"
    }
    lappend lets "let cbsum = [join $sum " + "]"
    dict for {net terms} $into {
	if {$net in [list $vddNet $vssNet]} continue
	lappend lets "let cbq_[Key $net] = 0 [join $terms]"
    }
    return [dict create save $save lets $lets]
}

# ::clash::power::Nets --
#	The channel nets of a plan whose channel charge check2 reads.
proc ::clash::power::Nets {plan} {
    variable vddNet
    variable vssNet
    set nets {}
    foreach comp [dict get $plan comps] {
	foreach n [dict get $comp devices] {
	    foreach t {d s} {
		set net [dict get $plan devices $n $t]
		if {$net ni [list $vddNet $vssNet] && $net ni $nets} {lappend nets $net}
	    }
	}
    }
    return $nets
}

# ::clash::power::measLines --
#	The measurements of one window: .meas lines of the supplies (run
#	after the analysis) and .control meas lines of the crowbar vectors
#	(after probes' lets), all named <p>_* in lower case:
#	  <p>_qvdd  <p>_qvss  charge through the VDD and VSS supplies (C)
#	  <p>_qcb   charge of the summed crowbar current over the window
#	  <p>_qcc_<id>  the same per component
#	  <p>_ivdd  <p>_ivss  <p>_icb  mean currents over the quiet window (A)
#	  <p>_qn_<net>  channel charge into each channel net
#	  <p>_qin_<src>  charge through each input source in ngspice's sign
#	             (into its + node from the deck): minus the charge it
#	             delivers into the cell.  i(src), not par('-i(src)'):
#	             each par() expression adds a node to the circuit, which
#	             moves the truncation-error control's steps, so these
#	             lines would no longer leave the run as it is
#	  <p>_t0 <p>_t1  the window itself (a .meas param, so results can read it)
#	plan: plan result; window, quiet: {t0 t1} in seconds; vdd: supply
#	voltage (unused in the lines, kept so callers state it with the
#	window).  Options: -prefix p (default pw), -vddsrc name (vvdd),
#	-vsssrc name (vvss): the deck's own supply sources, VDD's from node
#	vdd to 0, VSS's from vss to 0; -inputs {src ..}: the deck's input
#	sources (each from the pin to 0).
# Returns a dict {body text control text}.
proc ::clash::power::measLines {plan window quiet vdd args} {
    set o [::clash::options {POWER OPTION} {prefix pw vddsrc vvdd vsssrc vvss inputs {}} $args]
    set p [string tolower [dict get $o prefix]]
    lassign $window t0 t1
    lassign $quiet q0 q1
    if {!($t1 > $t0) || !($q1 > $q0)} {
	::clash::error {POWER WINDOW} "window {$window} or quiet window {$quiet} is empty"
    }
    set vs [dict get $o vddsrc]
    set gs [dict get $o vsssrc]
    set body [list "* CLASH supply measures ($p)" \
	".meas tran ${p}_qvdd integ par('-i($vs)') from=$t0 to=$t1" \
	".meas tran ${p}_qvss integ i($gs) from=$t0 to=$t1" \
	".meas tran ${p}_ivdd avg par('-i($vs)') from=$q0 to=$q1" \
	".meas tran ${p}_ivss avg i($gs) from=$q0 to=$q1" \
	".meas tran ${p}_t0 param='${p}_qvdd*0+$t0'" \
	".meas tran ${p}_t1 param='${p}_qvdd*0+$t1'"]
    foreach src [dict get $o inputs] {
	lappend body ".meas tran ${p}_qin_[Key $src] integ i($src) from=$t0 to=$t1"
    }
    set ctl [list "* CLASH crowbar measures ($p)" \
	"meas tran ${p}_qcb integ cbsum from=$t0 to=$t1" \
	"meas tran ${p}_icb avg cbsum from=$q0 to=$q1"]
    foreach comp [dict get $plan comps] {
	set id [dict get $comp id]
	lappend ctl "meas tran ${p}_qcc_$id integ cbf_$id from=$t0 to=$t1"
    }
    foreach net [Nets $plan] {
	lappend ctl "meas tran ${p}_qn_[Key $net] integ cbq_[Key $net] from=$t0 to=$t1"
    }
    return [dict create body [join $body \n]\n control [join $ctl \n]\n]
}

# ::clash::power::Get --
#	A .meas value of a result dict; a missing one is an error.
proc ::clash::power::Get {meas key} {
    if {![dict exists $meas $key]} {
	::clash::error [list POWER MEAS $key] "measurement $key is missing"
    }
    return [dict get $meas $key]
}

# ::clash::power::results --
#	Pa, Ps and the leakage term of one measured edge.
#	meas: .meas dict of the deck; vdd: volts; window {t0 t1}: seconds,
#	or {} to take the window measLines wrote into the deck; option
#	-prefix p (as given to measLines).
# Returns a dict (joules, amperes, seconds):
#	Pa Ps          energies with the leakage term included
#	Pa_noleak Ps_noleak  with Vcc*Ileak*tau removed (Ileak of the supply
#	               for Pa; the quiet crowbar current Icb for Ps, the
#	               leakage that flows from VDD to VSS through the channels)
#	ratio ratio_noleak   Ps/Pa ({} where Pa <= 0)
#	Ileak Icb tau  Evss (Vdd * charge through VSS)
proc ::clash::power::results {meas vdd window args} {
    set p [string tolower [dict get [::clash::options {POWER OPTION} {prefix pw} $args] prefix]]
    if {![llength $window]} {
	set window [list [Get $meas ${p}_t0] [Get $meas ${p}_t1]]
    }
    lassign $window t0 t1
    set tau [expr {$t1 - $t0}]
    set pa [expr {$vdd * [Get $meas ${p}_qvdd]}]
    set ps [expr {$vdd * [Get $meas ${p}_qcb]}]
    set ileak [Get $meas ${p}_ivdd]
    set icb [Get $meas ${p}_icb]
    set pan [expr {$pa - $vdd * $ileak * $tau}]
    set psn [expr {$ps - $vdd * $icb * $tau}]
    return [dict create Pa $pa Ps $ps Pa_noleak $pan Ps_noleak $psn \
	ratio [Ratio $ps $pa] ratio_noleak [Ratio $psn $pan] \
	Ileak $ileak Icb $icb tau $tau Evss [expr {$vdd * [Get $meas ${p}_qvss]}]]
}

# ::clash::power::Ratio --
#	a/b; empty (no ratio) where b is not positive: an input edge whose
#	supply takes back more than it gives (a data pin's coupling) has no
#	Ps/Pa.
proc ::clash::power::Ratio {a b} {
    if {!($b > 0)} {
	return {}
    }
    return [expr {double($a) / $b}]
}

# ::clash::power::check2 --
#	Ps the second way (see the file header): E(VDD) - Ecap of the same
#	window, with the rising inputs' charge counted as supplied.
#	meas: .meas dict; vdd: volts; option -prefix p.
# Returns a dict {Ps2 Evdd Ecap Qin} in joules and coulombs.
proc ::clash::power::check2 {meas vdd args} {
    set p [string tolower [dict get [dict merge {-prefix pw} $args] -prefix]]
    set qrise 0.0
    set qin 0.0
    set n 0
    dict for {k v} $meas {
	if {[string match ${p}_qn_* $k]} {
	    incr n
	    if {$v > 0} {set qrise [expr {$qrise + $v}]}
	} elseif {[string match ${p}_qin_* $k] && -$v > 0} {
	    # measLines's charge through the source: minus what it delivers.
	    set qin [expr {$qin - $v}]
	}
    }
    if {!$n} {
	::clash::error [list POWER MEAS ${p}_qn] "no net charge measurements with prefix $p"
    }
    set evdd [expr {$vdd * [Get $meas ${p}_qvdd]}]
    set ecap [expr {$vdd * $qrise}]
    return [dict create Ps2 [expr {$evdd + $vdd * $qin - $ecap}] Evdd $evdd Ecap $ecap Qin $qin]
}

# ::clash::power::check2Summary --
#	Per table class, how the second check stands: rows is a list of
#	{class Ps Ps2} (fJ).  A point resolves a factor of 2 when both 2*Ps
#	and Ps/2 would be past the class bound from Ps2 while Ps is inside.
# Returns dict class -> {bound b points n worst |Ps - Ps2| max
#	passed n resolved n psLo least Ps psHi greatest Ps}.
proc ::clash::power::check2Summary {rows} {
    variable check2Bound
    set out {}
    foreach row $rows {
	lassign $row class ps ps2
	if {![dict exists $check2Bound $class]} {
	    ::clash::error [list POWER CLASS $class] "no second-check bound for class \"$class\""
	}
	set b [dict get $check2Bound $class]
	if {![dict exists $out $class]} {
	    dict set out $class [dict create bound $b points 0 worst 0.0 passed 0 \
		resolved 0 psLo $ps psHi $ps]
	}
	set d [expr {abs($ps - $ps2)}]
	dict with out $class {
	    incr points
	    set worst [expr {max($worst, $d)}]
	    set psLo [expr {min($psLo, $ps)}]
	    set psHi [expr {max($psHi, $ps)}]
	    if {$d <= $b} {incr passed}
	    if {$d <= $b && abs(2.0 * $ps - $ps2) > $b && abs(0.5 * $ps - $ps2) > $b} {
		incr resolved
	    }
	}
    }
    return $out
}

# ::clash::power::internalEnergy --
#	Liberty internal energy of one event by the kit's convention (file
#	header).  out: rise, fall or none (the output's edge); cload: farads
#	on the output.  Runs of DFFHQNx1 R TT extracted, clock slew 20 ps,
#	2.88 fF (tests/power.test power-3.1): rising QN, E(VDD) 2.409 fJ less
#	1.411 fJ load = 0.998, half 0.499 (kit VDD rise_power 0.505); E(VSS)
#	1.219, half 0.609 (kit VSS 0.616).  Falling QN: E(VDD) 0.959, half
#	0.480 (kit 0.481); E(VSS) 2.579 less 1.411 = 1.168, half 0.584 (kit
#	0.586).  Hidden clock edges (no load term) agree with the kit the same
#	way within 1.1% at 5 and 20 ps (power-4.1).
# Returns a dict {VDD e VSS e total e} in joules; total = VDD + VSS.
proc ::clash::power::internalEnergy {meas vdd out cload args} {
    set p [string tolower [dict get [dict merge {-prefix pw} $args] -prefix]]
    set ev [expr {$vdd * [Get $meas ${p}_qvdd]}]
    set es [expr {$vdd * [Get $meas ${p}_qvss]}]
    set el [expr {$cload * $vdd * $vdd}]
    switch -- $out {
	rise {set ev [expr {$ev - $el}]}
	fall {set es [expr {$es - $el}]}
	none {}
	default {::clash::error [list POWER EDGE $out] "output edge is rise, fall or none, not \"$out\""}
    }
    set v [expr {$ev / 2.0}]
    set s [expr {$es / 2.0}]
    return [dict create VDD $v VSS $s total [expr {$v + $s}]]
}

# ::clash::power::HiddenTargets --
#	The hidden edges to measure, from the cell's hidden-power arcs
#	(::clash::arcs, measure hidden_clock or hidden_data): {pin edge when
#	state} for each edge an arc flags as hidden, in the arcs' order; the
#	walk reaches a state where state holds.  A data pin's when leaves the
#	stored bit free; its edges are measured with the stored bit at 1
#	(one1: the output's literal that says so, Q or !QN), the state the
#	cell is in once it has taken the pin at 1.  Runs of the R TT
#	extracted netlists: with it the kit's D tables agree within 13% on
#	DFFHQNx1; with the stored bit at 0 the D rise under a holding clock
#	(the master latch of the flop, DHLx1's only latch) is 41% (DFFHQNx1)
#	and 44% (DHLx1) off the kit's.
proc ::clash::power::HiddenTargets {arcs one1} {
    set res {}
    foreach a $arcs {
	if {[dict get $a measure] ni {hidden_clock hidden_data}} continue
	set state [dict get $a when]
	if {[dict get $a measure] eq "hidden_data"} {set state "($state) * $one1"}
	foreach edge {rise fall} {
	    if {[dict get $a $edge]} {
		lappend res [list [dict get $a pin] $edge [dict get $a when] $state]
	    }
	}
    }
    return $res
}

# ::clash::power::One1 --
#	The literal of a model's first output that holds where the stored
#	bit is 1: Q for an IQ output, !QN for an IQN one.
proc ::clash::power::One1 {m} {
    set q [lindex [dict keys [dict get $m outputs]] 0]
    return [expr {[dict get $m outputs $q] eq "IQ" ? $q : "!$q"}]
}

# ::clash::power::hiddenDecks --
#	Hidden-power decks of a flop or latch, one per slew: one walk
#	(::clash::stim::hiddenWalk) from the cell's function through every
#	hidden edge of its arcs, each measured edge in its own window.
#	spec: dict {cell flat cellName name ports {subckt ports, lower case}
#	corner TT slews {ps ..}} and optionally func and arcs (default: found
#	from the cell), plan (default plan of the cell), load (fF, default
#	0), settle (ps after each ramp, default 400).
# Returns a list of {slew deck events}, events a list of dicts {pin when
#	edge prefix window} (edge rise|fall of that pin).
proc ::clash::power::hiddenDecks {spec} {
    set spec [dict merge {load 0 settle 400} $spec]
    if {![dict exists $spec plan]} {
	dict set spec plan [plan [dict get $spec cell]]
    }
    if {![dict exists $spec func]} {
	dict set spec func [::clash::func::discover [::clash::netlist::collapse [dict get $spec cell]]]
    }
    if {![dict exists $spec arcs]} {
	dict set spec arcs [::clash::arcs::discover [dict get $spec func]]
    }
    set corner [::clash::deck::corner [dict get $spec corner]]
    set vdd [dict get $corner vdd]
    set pl [dict get $spec plan]
    set sub [::clash::netlist::writeNgspice [dict get $spec cell] [dict get $spec cellName]]
    set ports [dict get $spec ports]
    set pr [probes $pl x1 [portMap [dict get $pl ports] $ports]]
    set m [::clash::stim::model [dict get $spec func]]
    set targets [HiddenTargets [dict get $spec arcs] [One1 $m]]
    set walk [::clash::stim::hiddenWalk $m [lmap t $targets {list {*}[lrange $t 0 1] [lindex $t 3]}]]
    set out {}
    foreach slew [dict get $spec slews] {
	# Ramp 0-100% for a 10-90% transition time of slew.
	set r [expr {$slew * 1e-12 / 0.8}]
	set gap [expr {$r + [dict get $spec settle] * 1e-12 + 100e-12}]
	lassign [HiddenDeck $spec $pl $m $targets $walk $r $gap $vdd] stim body ctl events tstop
	set deck [::clash::deck::fill hidden [dict create \
	    TITLE "[dict get $spec cellName] hidden power, slew $slew ps" \
	    MODEL [dict get $corner model] TEMP [dict get $corner temp] VDD $vdd \
	    SUBCKT $sub STIMULUS $stim PINS [join $ports] \
	    CELL [dict get $spec cellName] \
	    LOAD [join [lmap o [dict keys [dict get $m outputs]] {
		format "cload_%s %s 0 %sf" [string tolower $o] [string tolower $o] [dict get $spec load]
	    }] \n] \
	    STOP [format %.6g $tstop] POWER $body \
	    SAVE [join [dict get $pr save]] \
	    CONTROL "[join [dict get $pr lets] \n]\n$ctl"]]
	lappend out [list $slew $deck $events]
    }
    return $out
}

# ::clash::power::HiddenDeck --
#	Stimulus, measurement lines and events of one hidden deck: targets
#	as HiddenTargets gives them, walk {start moves} of
#	::clash::stim::hiddenWalk over them, one move every gap
#	seconds from gap on, each a ramp of r seconds.
# Returns {stimulus bodyLines controlLines events tstop}.
proc ::clash::power::HiddenDeck {spec pl m targets walk r gap vdd} {
    lassign $walk start moves
    set sources [lmap p [dict get $m pins] {string cat v [string tolower $p]}]
    set edges {}
    set body {}
    set ctl {}
    set events {}
    set t $gap
    set i 0
    foreach mv $moves {
	lassign $mv pin level idx
	lappend edges [list [expr {$t * 1e12}] $pin $level [expr {$r * 1e12}]]
	if {$idx ne ""} {
	    lassign [lindex $targets $idx] - edge when
	    set w [list $t [expr {$t + $r + [dict get $spec settle] * 1e-12}]]
	    set qw [list [expr {$t - 90e-12}] [expr {$t - 5e-12}]]
	    set ms [measLines $pl $w $qw $vdd -prefix h$i -inputs $sources]
	    append body [dict get $ms body]
	    append ctl [dict get $ms control]
	    lappend events [dict create pin $pin when $when edge $edge prefix h$i window $w]
	}
	incr i
	set t [expr {$t + $gap}]
    }
    set stim [::clash::stim::pwl [dict get $m pins] $start $edges $vdd]
    return [list $stim $body $ctl $events $t]
}

# ::clash::power::hiddenResults --
#	Turn the hidden decks' results into tables.
#	decks: hiddenDecks result; results: matching .meas dicts; vdd volts.
# Returns dict pin -> when -> dict {
#	rise_power {..} fall_power {..}   internal energy, fJ, one per slew
#	                                 (VDD + VSS groups, kit convention)
#	VDD {rise_power .. fall_power ..} VSS {..}   the two groups, fJ
#	Pa {rise .. fall ..} Ps {..} ratio {..} Pa_noleak {..} Ps_noleak {..}
#	ratio_noleak {..} Ps2 {..} tau {..}   (fJ, ps; ratio Ps/Pa)}
#	An edge that is not hidden under that when (it changes the output)
#	has no entry.
proc ::clash::power::hiddenResults {decks results vdd} {
    set out {}
    foreach dk $decks res $results {
	foreach ev [lindex $dk 2] {
	    set p [dict get $ev prefix]
	    set e [internalEnergy $res $vdd none 0 -prefix $p]
	    set r [results $res $vdd [dict get $ev window] -prefix $p]
	    set c2 [check2 $res $vdd -prefix $p]
	    set key [list [dict get $ev pin] [dict get $ev when]]
	    set edge [dict get $ev edge]
	    Push out [list {*}$key ${edge}_power] [expr {[dict get $e total] * 1e15}]
	    foreach g {VDD VSS} {
		Push out [list {*}$key $g ${edge}_power] [expr {[dict get $e $g] * 1e15}]
	    }
	    foreach k {Pa Ps Pa_noleak Ps_noleak} {
		Push out [list {*}$key $k $edge] [expr {[dict get $r $k] * 1e15}]
	    }
	    Push out [list {*}$key Ps2 $edge] [expr {[dict get $c2 Ps2] * 1e15}]
	    foreach k {ratio ratio_noleak} {
		Push out [list {*}$key $k $edge] [dict get $r $k]
	    }
	    Push out [list {*}$key tau $edge] [expr {[dict get $r tau] * 1e12}]
	}
    }
    return $out
}

# ::clash::power::hiddenPoints --
#	The hidden-power figures one point at a time: hidden is the
#	hiddenResults dict, slews the slews its lists run over (ps).
# Returns a list of dicts {pin when edge slew tau Pa Ps ratio Pa_noleak
#	Ps_noleak ratio_noleak Ps2} (ps, fJ; a ratio {} where Pa <= 0), in
#	the order pin, when, edge (rise, fall), slew.
proc ::clash::power::hiddenPoints {hidden slews} {
    set out {}
    dict for {pin byWhen} $hidden {
	dict for {when e} $byWhen {
	    foreach edge {rise fall} {
		if {![dict exists $e Pa $edge]} continue
		set i 0
		foreach s $slews {
		    set pt [dict create pin $pin when $when edge $edge slew $s]
		    foreach k {tau Pa Ps ratio Pa_noleak Ps_noleak ratio_noleak Ps2} {
			dict set pt $k [lindex [dict get $e $k $edge] $i]
		    }
		    lappend out $pt
		    incr i
		}
	    }
	}
    }
    return $out
}

# ::clash::power::Push --
#	Append a value to the list at a nested key of a dict variable.
proc ::clash::power::Push {dictVar keys value} {
    upvar 1 $dictVar d
    set cur {}
    if {[dict exists $d {*}$keys]} {set cur [dict get $d {*}$keys]}
    dict set d {*}$keys [linsert $cur end $value]
}

# ::clash::power::hiddenTables --
#	Hidden-power tables of a positive-edge flop: clock toggling with data
#	held (per data and output value) and data toggling with the clock held
#	high and low, each over that pin's slew.  spec as for hiddenDecks.
#	The decks run through ::clash::sim::runMany.
# Returns the hiddenResults dict.
proc ::clash::power::hiddenTables {spec} {
    set decks [hiddenDecks $spec]
    set res [::clash::sim::runMany [lmap dk $decks {lindex $dk 1}] \
	-label [dict get $spec cellName]-hidden]
    set vdd [dict get [::clash::deck::corner [dict get $spec corner]] vdd]
    return [hiddenResults $decks $res $vdd]
}

# ::clash::power::edgeLines --
#	The power measurements of an edge deck (templates/deck/edge.sp,
#	instance Xdut, supplies VVDD and VVSS, input sources V<pin>), for use
#	as the measure spec's powerCmd: {::clash::power::edgeLines $plan}.
#	pt: measure's point dict (tEdge, tStop in seconds as text, nodes the
#	instance line's nodes in port order, sources the input sources).
#	The window runs from the start of the related pin's ramp to the end
#	of the run; the quiet window is the 150 ps before the ramp (the last
#	set-up move lies at least 400 ps before it).
# Returns a dict {body save control} for the deck's @POWER@, @SAVE@ and
#	@CONTROL@.
proc ::clash::power::edgeLines {plan pt} {
    set t0 [expr {double([dict get $pt tEdge])}]
    set t1 [expr {double([dict get $pt tStop])}]
    set pr [probes $plan xdut [portMap [dict get $plan ports] [dict get $pt nodes]]]
    set m [measLines $plan [list $t0 $t1] \
	[list [expr {$t0 - 150e-12}] [expr {$t0 - 5e-12}]] [dict get $pt vdd] \
	-vddsrc VVDD -vsssrc VVSS -inputs [dict get $pt sources]]
    return [dict create body [dict get $m body] save [join [dict get $pr save]] \
	control "[join [dict get $pr lets] \n]\n[dict get $m control]"]
}
