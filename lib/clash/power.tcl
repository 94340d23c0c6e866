# power.tcl --
#
#	::clash::power measures a cell's active power Pa and its short-circuit
#	part Ps as defined in "An Investigation of the Impact of Technology
#	Scaling on Power Wasted as Short-Circuit Current in Low Voltage Static
#	CMOS Circuits", section 2: Pa is the supply current integrated over the
#	transition window tau; Ps is the direct current through the stage that
#	should be off, integrated over the same tau; both are reported with
#	the leakage term Vcc*Ileak*tau included and removed.  Figures here are
#	energies per transition (joules), not powers: Pa = Vdd * integral of
#	I(VDD) over tau.
#
#	Probes.  probedCell puts a 0-V source between every stage pull-up
#	device and VDD (vpu_<dev>) and between every pull-down device and VSS
#	(vpd_<dev>), inside the cell's subckt.  A deck that places the cell
#	as instance x1 reads them as i(v.x1.vpu_<dev>) (ngspice 45 names an
#	element inside an instance <letter>.<inst>.<element>).  Signs: a
#	positive i(vpu_*) is current from VDD into the device, a positive
#	i(vpd_*) current from the device into VSS.
#
#	Crowbar current.  Stages that share an output net are one channel-
#	connected group (a clocked inverter and the feedback that fights it);
#	for each output net the crowbar current is
#	    max(0, min(sum of its pull-up currents, sum of its pull-down currents))
#	(the smaller of the two is the direct current through the side that
#	should be off; a side that conducts backwards carries none).  Ps is the
#	sum over nets, integrated over tau, times Vdd.
#
#	Second check of Ps (check2).  Ps2 = E(VDD) + Vdd*Qin - Ecap over the
#	same window of the same run, where
#	    Ecap = Vdd * sum over output nets with Q(net) > 0 of Q(net),
#	    Q(net) = integral over tau of sum over the net's stages of
#	             (Ipu - Ipd)
#	is the charge the net's drivers leave on the wiring (the net's own
#	capacitance, its coupling capacitance, the load, and what a
#	transmission gate passes on to the next net), drawn from VDD at Vdd;
#	nets whose drivers take charge away return it to VSS and draw nothing.
#	Qin is the charge the rising inputs' sources put into the cell: a
#	rising input pushes its gate charge through the pull-up devices' gate
#	capacitance into VDD, which lowers E(VDD) though no VDD charge was
#	spent; the input's source is counted as a supply for it.  No min or
#	max of currents enters Ps2.  It differs from Ps by what it counts as
#	waste and Ps does not: charge that a switching gate moves through the
#	rail terminal of the device turning off, the part of Qin that goes to
#	VSS, contention through transmission gates and glitches; tests/
#	power.test states the measured bound per table class.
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
#
#	Energies go to Liberty in fJ: with energies in fJ the kit's values
#	match the half net energies above within about 1% at 5 and 20 ps
#	(power-3.1, power-4.1); the header's leakage_power_unit (1pW) is not
#	the unit of these tables.

namespace eval ::clash::power {
    namespace export probedCell measLines results check2 internalEnergy \
	hiddenTables hiddenDecks hiddenResults outputNets edgeLines
    variable vddNet vdd
    variable vssNet vss
    # B-source nodes carry currents as volts scaled by this (microamperes):
    # a node in amperes would sit below ngspice's voltage tolerance (vntol
    # 1 uV) and its Newton error would swamp currents of nanoamperes.
    variable scale 1e6
    # Bounds (fJ) of the second Ps check (check2), one per class: |Ps -
    # Ps2| on clock-to-output edges and on hidden edges.  Ps2 counts as
    # waste the charge a switching net's gate moves through the rail
    # terminal of the device turning off and the part of a rising input's
    # charge that does not go into VDD, which Ps leaves out; the largest
    # differences measured when the bounds were set were 0.018 fJ (edges)
    # and 0.196 fJ (hidden edges), each bound about twice that
    # (tests/power.test).  The full grid later gave 0.042 fJ at one edge
    # point, a listed miss (tests/faults.test), not a reason to widen.
    variable check2Bound [dict create edge 0.04 hidden 0.4]
}

# ::clash::power::Key --
#	Probe key of a device name: lower case, safe for ngspice.
proc ::clash::power::Key {dev} {
    return [string tolower [regsub -all {[^A-Za-z0-9_]} $dev _]]
}

# ::clash::power::DeviceIndex --
#	Map lower-case device name -> index in the flat dict's device list.
proc ::clash::power::DeviceIndex {flat} {
    set idx {}
    set i 0
    foreach d [dict get $flat devices] {
	dict set idx [string tolower [dict get $d name]] $i
	incr i
    }
    return $idx
}

# ::clash::power::probedCell --
#	A flat cell (netlist::flatten result) written for ngspice with probes
#	on the supply terminals of the stages' devices (see the file header).
#	stages: list of {name out pu {devs} pd {devs}} (ccc::stages).
# Returns the subckt text.
proc ::clash::power::probedCell {flat stages {name {}}} {
    variable vddNet
    variable vssNet
    set netOf [dict get [::clash::netlist::collapse $flat] netOf]
    set idx [DeviceIndex $flat]
    set devs [dict get $flat devices]
    set extra {}
    set done {}
    foreach st $stages {
	foreach {side rail} [list pu $vddNet pd $vssNet] {
	    foreach dn [dict get $st $side] {
		set k [Key $dn]
		if {![dict exists $idx [string tolower $dn]]} {
		    ::clash::error [list POWER DEVICE $dn] \
			"stage [dict get $st name] names device $dn, not in cell [dict get $flat name]"
		}
		if {[dict exists $done $k]} {
		    ::clash::error [list POWER DEVICE $dn] "device $dn is in two stages"
		}
		dict set done $k 1
		set i [dict get $idx [string tolower $dn]]
		set d [lindex $devs $i]
		lassign [Probe $d $side $rail $netOf $k] d line
		lset devs $i $d
		lappend extra $line
	    }
	}
    }
    dict set flat devices $devs
    set text [::clash::netlist::writeNgspice $flat $name]
    set end [string last ".ends" $text]
    return "[string range $text 0 $end-1][join $extra \n]\n[string range $text $end end]"
}

# ::clash::power::Probe --
#	Move the rail terminal of device d (drain or source on rail) to a
#	new node behind a 0-V source.
# Returns {device line}.
proc ::clash::power::Probe {d side rail netOf k} {
    set nodes [dict get $d nodes]
    foreach pos {0 2} {
	set nd [lindex $nodes $pos]
	if {[dict exists $netOf $nd] && [dict get $netOf $nd] eq $rail} {
	    lset nodes $pos p${side}_$k
	    dict set d nodes $nodes
	    set src [::clash::netlist::Safe $nd]
	    if {$side eq "pu"} {
		return [list $d "vpu_$k $src p${side}_$k 0"]
	    }
	    return [list $d "vpd_$k p${side}_$k $src 0"]
	}
    }
    ::clash::error [list POWER RAIL [dict get $d name]] \
	"device [dict get $d name] has neither drain nor source on $rail"
}

# ::clash::power::outputNets --
#	The stages' output nets, in first-seen order, as probe keys.
proc ::clash::power::outputNets {stages} {
    set nets {}
    foreach st $stages {
	set n [Key [dict get $st out]]
	if {$n ni $nets} {lappend nets $n}
    }
    return $nets
}

# ::clash::power::Currents --
#	ngspice expressions of a net's summed pull-up and pull-down currents.
# Returns {pu pd} (each a sum of i(v.<inst>.vp?_<dev>) terms).
proc ::clash::power::Currents {stages net inst} {
    set pu {}
    set pd {}
    foreach st $stages {
	if {[Key [dict get $st out]] ne $net} continue
	foreach dn [dict get $st pu] {lappend pu "i(v.$inst.vpu_[Key $dn])"}
	foreach dn [dict get $st pd] {lappend pd "i(v.$inst.vpd_[Key $dn])"}
    }
    if {![llength $pu] || ![llength $pd]} {
	::clash::error [list POWER STAGE $net] "output net $net has no pull-up or no pull-down device"
    }
    return [list [join $pu +] [join $pd +]]
}

# ::clash::power::measLines --
#	ngspice lines for a deck's @POWER@ placeholder: per output net a
#	B-source of its crowbar current (node <p>cb_<net>, in microamperes as
#	volts, see scale), their sum (node <p>cbsum) and .meas lines named
#	<p>_* (all lower case; the q* and i* of B nodes are scaled by 1e6):
#	  <p>_qvdd  <p>_qvss  charge through the VDD and VSS supplies over window
#	  <p>_qcb   integral of the summed crowbar current over window
#	  <p>_ivdd  <p>_ivss  <p>_icb  mean currents over the quiet window
#	  <p>_qn_<net>  net charge of each output net's drivers over window
#	  <p>_qin_<src>  charge each input source delivers into the cell
#	  <p>_t0 <p>_t1  the window itself (a .meas param, so results can read it)
#	stages: ccc::stages list; inst: the cell's instance name (x1);
#	window, quiet: {t0 t1} in seconds; vdd: supply voltage (unused in the
#	lines, kept so callers state it with the window).  Options: -prefix p
#	(default pw), -vddsrc name (vvdd), -vsssrc name (vvss): the deck's own
#	supply sources, VDD's from node vdd to 0, VSS's from vss to 0;
#	-inputs {src ..}: the deck's input sources (each from the pin to 0).
# Returns the lines as one text.
proc ::clash::power::measLines {stages inst window quiet vdd args} {
    set o [dict merge {-prefix pw -vddsrc vvdd -vsssrc vvss -inputs {}} $args]
    if {[dict size $o] != 4} {
	::clash::error {POWER OPTION} "measLines takes -prefix, -vddsrc, -vsssrc, -inputs only"
    }
    set p [string tolower [dict get $o -prefix]]
    lassign $window t0 t1
    lassign $quiet q0 q1
    if {!($t1 > $t0) || !($q1 > $q0)} {
	::clash::error {POWER WINDOW} "window {$window} or quiet window {$quiet} is empty"
    }
    variable scale
    set inst [string tolower $inst]
    set lines [list "* CLASH power probes and measures ($p)"]
    set cbs {}
    foreach net [outputNets $stages] {
	lassign [Currents $stages $net $inst] pu pd
	lappend lines "b${p}cb_$net ${p}cb_$net 0 v = $scale * max(0, min($pu, $pd))"
	lappend lines "b${p}qn_$net ${p}in_$net 0 v = $scale * ($pu - ($pd))"
	lappend cbs "v(${p}cb_$net)"
	lappend lines ".meas tran ${p}_qn_$net integ v(${p}in_$net) from=$t0 to=$t1"
    }
    lappend lines "b${p}cbsum ${p}cbsum 0 v = [join $cbs +]"
    set vs [dict get $o -vddsrc]
    set gs [dict get $o -vsssrc]
    lappend lines \
	".meas tran ${p}_qvdd integ par('-i($vs)') from=$t0 to=$t1" \
	".meas tran ${p}_qvss integ i($gs) from=$t0 to=$t1" \
	".meas tran ${p}_qcb integ v(${p}cbsum) from=$t0 to=$t1" \
	".meas tran ${p}_ivdd avg par('-i($vs)') from=$q0 to=$q1" \
	".meas tran ${p}_ivss avg i($gs) from=$q0 to=$q1" \
	".meas tran ${p}_icb avg v(${p}cbsum) from=$q0 to=$q1" \
	".meas tran ${p}_t0 param='${p}_icb*0+$t0'" \
	".meas tran ${p}_t1 param='${p}_icb*0+$t1'"
    foreach src [dict get $o -inputs] {
	set k [Key $src]
	lappend lines ".meas tran ${p}_qin_$k integ par('-i($src)') from=$t0 to=$t1"
    }
    return [join $lines \n]\n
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
#	               leakage that passes through the stages)
#	ratio ratio_noleak   Ps/Pa ({} where Pa <= 0)
#	Ileak Icb tau  Evss (Vdd * charge through VSS)
proc ::clash::power::results {meas vdd window args} {
    variable scale
    set p [string tolower [dict get [dict merge {-prefix pw} $args] -prefix]]
    if {![llength $window]} {
	set window [list [Get $meas ${p}_t0] [Get $meas ${p}_t1]]
    }
    lassign $window t0 t1
    set tau [expr {$t1 - $t0}]
    set pa [expr {$vdd * [Get $meas ${p}_qvdd]}]
    set ps [expr {$vdd * [Get $meas ${p}_qcb] / $scale}]
    set ileak [Get $meas ${p}_ivdd]
    set icb [expr {[Get $meas ${p}_icb] / $scale}]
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
    variable scale
    set p [string tolower [dict get [dict merge {-prefix pw} $args] -prefix]]
    set qrise 0.0
    set qin 0.0
    set n 0
    dict for {k v} $meas {
	if {[string match ${p}_qn_* $k]} {
	    incr n
	    if {$v > 0} {set qrise [expr {$qrise + $v / $scale}]}
	} elseif {[string match ${p}_qin_* $k] && $v > 0} {
	    set qin [expr {$qin + $v}]
	}
    }
    if {!$n} {
	::clash::error [list POWER MEAS ${p}_qn] "no net charge measurements with prefix $p"
    }
    set evdd [expr {$vdd * [Get $meas ${p}_qvdd]}]
    set ecap [expr {$vdd * $qrise}]
    return [dict create Ps2 [expr {$evdd + $vdd * $qin - $ecap}] Evdd $evdd Ecap $ecap Qin $qin]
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

# ::clash::power::HiddenEvents --
#	The hidden-power edge sequence of a positive-edge flop (one deck per
#	slew), starting from clock 0 and data 1.  inv: 1 where the output is
#	the inverse of the data.  Each entry is {pin level when}; pin is clock
#	or data, level the new level, when {} for an edge that is not measured
#	(the warm-up pulse that settles the stack nodes, the captures, and
#	repeats).  Data edges under a high clock are measured with the output
#	low, as are data edges under a low clock.
proc ::clash::power::HiddenEvents {c d q inv} {
    # Output expression after capturing data 1 (o1) and data 0 (o0).
    set o1 [expr {$inv ? "!$q" : $q}]
    set o0 [expr {$inv ? $q : "!$q"}]
    return [list \
	[list clock 1 {}] [list clock 0 {}] [list clock 1 {}] \
	[list data 0 $c] [list data 1 $c] \
	[list clock 0 "($d * $o1)"] [list clock 1 "($d * $o1)"] \
	[list data 0 {}] [list clock 0 "(!$d * $o1)"] \
	[list data 1 "!$c"] [list data 0 "!$c"] \
	[list clock 1 {}] [list clock 0 "(!$d * $o0)"] [list clock 1 "(!$d * $o0)"] \
	[list data 1 {}] [list clock 0 "($d * $o0)"]]
}

# ::clash::power::Pwl --
#	PWL source text: level 0 at time 0 then ramps of r seconds at the
#	given times to the given levels (0/1 times vdd).
proc ::clash::power::Pwl {name node v0 edges r vdd} {
    set pts [list 0 [expr {$v0 * $vdd}]]
    set v [expr {$v0 * $vdd}]
    foreach {t lv} $edges {
	lappend pts [format %.6g $t] $v [format %.6g [expr {$t + $r}]] [expr {$lv * $vdd}]
	set v [expr {$lv * $vdd}]
    }
    return "$name $node 0 pwl([join $pts])"
}

# ::clash::power::hiddenDecks --
#	Hidden-power decks of a positive-edge flop, one per slew.
#	spec: dict {cell flat cellName name ports {subckt ports, lower case}
#	clock pin data pin output pin corner TT slews {ps ..}} and optionally
#	stages (default ccc::stages of the collapsed cell), load (fF, default
#	0), invert (output = !data; default 1), settle (ps after each ramp,
#	default 400).
# Returns a list of {slew deck events}, events a list of dicts {pin when
#	edge prefix window} (edge rise|fall of that pin).
proc ::clash::power::hiddenDecks {spec} {
    set spec [dict merge {load 0 invert 1 settle 400} $spec]
    if {![dict exists $spec stages]} {
	dict set spec stages [::clash::ccc::stages [::clash::netlist::collapse [dict get $spec cell]]]
    }
    set corner [::clash::deck::corner [dict get $spec corner]]
    set vdd [dict get $corner vdd]
    set stages [dict get $spec stages]
    set sub [probedCell [dict get $spec cell] $stages [dict get $spec cellName]]
    lassign [lmap k {clock data output} {dict get $spec $k}] c d q
    set seq [HiddenEvents $c $d $q [dict get $spec invert]]
    set out {}
    foreach slew [dict get $spec slews] {
	# Ramp 0-100% for a 10-90% transition time of slew.
	set r [expr {$slew * 1e-12 / 0.8}]
	set gap [expr {$r + [dict get $spec settle] * 1e-12 + 100e-12}]
	lassign [HiddenDeck $spec $stages $seq $r $gap $vdd $c $d] stim power events tstop
	set deck [::clash::deck::fill hidden [dict create \
	    TITLE "[dict get $spec cellName] hidden power, slew $slew ps" \
	    MODEL [dict get $corner model] TEMP [dict get $corner temp] VDD $vdd \
	    SUBCKT $sub STIMULUS $stim PINS [join [dict get $spec ports]] \
	    CELL [dict get $spec cellName] \
	    LOAD "cload [string tolower $q] 0 [dict get $spec load]f" \
	    STEP 0.5p STOP [format %.6g $tstop] POWER $power]]
	lappend out [list $slew $deck $events]
    }
    return $out
}

# ::clash::power::HiddenDeck --
#	Stimulus, power lines and events of one hidden deck.
# Returns {stimulus powerLines events tstop}.
proc ::clash::power::HiddenDeck {spec stages seq r gap vdd c d} {
    set lvl [dict create clock 0 data 1]
    set edges [dict create clock {} data {}]
    set power {}
    set events {}
    set t $gap
    set i 0
    foreach ev $seq {
	lassign $ev pin level when
	set edge [expr {$level ? "rise" : "fall"}]
	dict lappend edges $pin $t $level
	if {$when ne ""} {
	    set w [list $t [expr {$t + $r + [dict get $spec settle] * 1e-12}]]
	    set qw [list [expr {$t - 90e-12}] [expr {$t - 5e-12}]]
	    append power [measLines $stages x1 $w $qw $vdd -prefix h$i \
		-inputs [list v[string tolower $c] v[string tolower $d]]]
	    lappend events [dict create pin [dict get $spec $pin] when $when \
		edge $edge prefix h$i window $w]
	}
	incr i
	set t [expr {$t + $gap}]
    }
    set stim [Pwl v[string tolower $c] [string tolower $c] 0 [dict get $edges clock] $r $vdd]
    append stim \n [Pwl v[string tolower $d] [string tolower $d] 1 [dict get $edges data] $r $vdd]
    return [list $stim $power $events $t]
}

# ::clash::power::hiddenResults --
#	Turn the hidden decks' results into tables.
#	decks: hiddenDecks result; results: matching .meas dicts; vdd volts.
# Returns dict pin -> when -> dict {
#	rise_power {..} fall_power {..}   internal energy, fJ, one per slew
#	                                 (VDD + VSS groups, kit convention)
#	VDD {rise_power .. fall_power ..} VSS {..}   the two groups, fJ
#	Pa {rise .. fall ..} Ps {..} ratio {..} Ps2 {..}  (fJ; ratio Ps/Pa)}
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
	    foreach {k v} [list Pa [dict get $r Pa] Ps [dict get $r Ps] Ps2 [dict get $c2 Ps2]] {
		Push out [list {*}$key $k $edge] [expr {$v * 1e15}]
	    }
	    Push out [list {*}$key ratio $edge] [dict get $r ratio]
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
#	The @POWER@ text of a clock-to-output edge deck (templates/deck/
#	edge.sp, instance Xdut, supplies VVDD and VVSS, inputs VCLK and VD),
#	for use as the measure spec's powerCmd: {::clash::power::edgeLines
#	$stages}.  pt: measure's point dict (tEdge, tStop in seconds as text).
#	The window runs from the start of the clock ramp to the end of the
#	run; the quiet window is the 150 ps before the ramp (the data edge
#	lies 400 ps before it).
# Returns measLines text with prefix pw.
proc ::clash::power::edgeLines {stages pt} {
    set t0 [expr {double([dict get $pt tEdge])}]
    set t1 [expr {double([dict get $pt tStop])}]
    return [measLines $stages xdut [list $t0 $t1] \
	[list [expr {$t0 - 150e-12}] [expr {$t0 - 5e-12}]] [dict get $pt vdd] \
	-vddsrc VVDD -vsssrc VVSS -inputs {VCLK VD}]
}
