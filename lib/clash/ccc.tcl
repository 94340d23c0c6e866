# ccc.tcl --
#
#	::clash::ccc splits a collapsed cell (::clash::netlist::collapse) into
#	channel-connected components and names the structures a sequential
#	cell is built from: inverters, transmission gates (TGs), clocked
#	inverters (C2MOS), storage loops and the clock ports with their phases.
#
#	Nets are lower case; the supplies are vdd and vss.  A component is the
#	set of transistors joined through source/drain over nets that are not
#	supplies and not input ports (an input port is driven from outside, so
#	it bounds a component as a supply does).  Transmission gates are split
#	off as components of their own (kind tg), so a TG between two stages
#	does not merge them.
#
#	A component dict:
#	  id       number, in the order of the component's first device
#	  devices  device names
#	  inputs   nets on the devices' gates
#	  outputs  component nets that are gates of devices, ports or TG ends
#	           (for a TG: the end it drives, or both ends if undecided)
#	  nets     all the component's source/drain nets except supplies
#	  kind     inverter | tg | clocked_inverter | nand | nor | complex

namespace eval ::clash::ccc {
    namespace export partition classify stages ports channelGroups
    variable supplies {vdd vss}
}

# ::clash::ccc::Index --
#	Look-up tables of a cell.
# Returns a dict: dev (name -> device dict), order (device names), sd (net ->
#	names of devices with source or drain on it), gate (net -> names of
#	devices gated by it).
proc ::clash::ccc::Index {cell} {
    set dev {}
    set order {}
    set sd {}
    set gate {}
    foreach d [dict get $cell devices] {
	set n [dict get $d name]
	dict set dev $n $d
	lappend order $n
	foreach t [lsort -unique [list [dict get $d d] [dict get $d s]]] {
	    dict lappend sd $t $n
	}
	dict lappend gate [dict get $d g] $n
    }
    return [dict create dev $dev order $order sd $sd gate $gate]
}

# ::clash::ccc::Other --
#	The channel terminal of device d that is not net.
proc ::clash::ccc::Other {d net} {
    if {[dict get $d d] eq $net} {return [dict get $d s]}
    return [dict get $d d]
}

# ::clash::ccc::ports --
#	Directions of a cell's ports.  A port is an output when a stack of
#	transistors (through nets that gate nothing and are not ports) ties it
#	to a supply, or when it gates nothing and a pass device joins it to an
#	inverter's output.  A port on no transistor at all is floating; every
#	other port is an input (a data input may sit on a pass gate).
# Returns a dict {inputs {nets} outputs {nets} floating {nets}} (supplies left out).
proc ::clash::ccc::ports {cell} {
    variable supplies
    set ix [Index $cell]
    set ports [dict get $cell ports]
    set res [dict create inputs {} outputs {} floating {}]
    foreach p $ports {
	if {$p in $supplies} continue
	set onSd [dict exists $ix sd $p]
	set onGate [dict exists $ix gate $p]
	if {!$onSd && !$onGate} {
	    dict lappend res floating $p
	} elseif {[StackDriven $ix $ports $p] || (!$onGate && [PassFromInverter $ix $p])} {
	    dict lappend res outputs $p
	} else {
	    dict lappend res inputs $p
	}
    }
    return $res
}

# ::clash::ccc::PassFromInverter --
#	Whether a pass device joins net to the output of an inverter.
proc ::clash::ccc::PassFromInverter {ix net} {
    set inv [InverterInputs $ix]
    foreach name [dict get $ix sd $net] {
	if {[dict exists $inv [Other [dict get $ix dev $name] $net]]} {return 1}
    }
    return 0
}

# ::clash::ccc::StackDriven --
#	Whether a net reaches a supply through channels whose inner nets gate
#	nothing and are not ports (a pull-up or pull-down stack).
proc ::clash::ccc::StackDriven {ix ports net} {
    variable supplies
    set seen [dict create $net 1]
    set todo [list $net]
    while {[llength $todo]} {
	set todo [lassign $todo n]
	if {![dict exists $ix sd $n]} continue
	foreach name [dict get $ix sd $n] {
	    set o [Other [dict get $ix dev $name] $n]
	    if {$o in $supplies} {return 1}
	    if {[dict exists $seen $o] || $o in $ports || [dict exists $ix gate $o]} continue
	    dict set seen $o 1
	    lappend todo $o
	}
    }
    return 0
}

# ::clash::ccc::Phases --
#	Follow inverter chains back to their first net.  An inverter here is
#	a net whose only supply-side devices are one gate's n devices to vss
#	and p devices to vdd (other devices on it may be pass devices).
# Returns a dict net -> {root parity}: parity 1 where the net is the
#	complement of root.  Nets driven by no inverter are their own root.
proc ::clash::ccc::Phases {cell ix} {
    set invIn [InverterInputs $ix]
    set phase {}
    foreach net [lsort -unique [concat [dict keys [dict get $ix sd]] [dict keys [dict get $ix gate]]]] {
	set root $net
	set parity 0
	set seen [dict create $net 1]
	while {[dict exists $invIn $root]} {
	    set in [dict get $invIn $root]
	    if {[dict exists $seen $in]} break
	    dict set seen $in 1
	    set root $in
	    set parity [expr {!$parity}]
	}
	dict set phase $net [list $root $parity]
    }
    return $phase
}

# ::clash::ccc::InverterInputs --
#	Nets driven as inverters, see Phases.
# Returns a dict out -> in.
proc ::clash::ccc::InverterInputs {ix} {
    variable supplies
    set res {}
    dict for {net names} [dict get $ix sd] {
	if {$net in $supplies} continue
	set gates {}
	set types {}
	set ok 1
	foreach name $names {
	    set d [dict get $ix dev $name]
	    set o [Other $d $net]
	    if {$o ni $supplies} continue
	    set want [expr {$o eq "vdd" ? "p" : "n"}]
	    if {[dict get $d type] ne $want} {set ok 0}
	    lappend gates [dict get $d g]
	    dict set types [dict get $d type] 1
	}
	if {$ok && [llength [lsort -unique $gates]] == 1 && [dict size $types] == 2} {
	    dict set res $net [lindex $gates 0]
	}
    }
    return $res
}

# ::clash::ccc::Complementary --
#	Whether two nets are complements through inverter chains.
proc ::clash::ccc::Complementary {phase a b} {
    if {![dict exists $phase $a] || ![dict exists $phase $b]} {return 0}
    lassign [dict get $phase $a] ra pa
    lassign [dict get $phase $b] rb pb
    return [expr {$ra eq $rb && $pa != $pb}]
}

# ::clash::ccc::Tgs --
#	Transmission gates: n and p devices in parallel between the same two
#	non-supply nets with gates on complementary nets.
# Returns a list of dicts {a b n {names} p {names} ngate net pgate net devices {names}}.
proc ::clash::ccc::Tgs {ix phase} {
    variable supplies
    set byPair {}
    foreach name [dict get $ix order] {
	set d [dict get $ix dev $name]
	set pair [lsort [list [dict get $d d] [dict get $d s]]]
	if {[lindex $pair 0] in $supplies || [lindex $pair 1] in $supplies} continue
	if {[lindex $pair 0] eq [lindex $pair 1]} continue
	dict lappend byPair $pair [list [dict get $d type] [dict get $d g] $name]
    }
    set res {}
    dict for {pair list} $byPair {
	set ns {}
	set ps {}
	foreach item $list {
	    lassign $item type g name
	    dict lappend [expr {$type eq "n" ? "ns" : "ps"}] $g $name
	}
	dict for {gn nnames} $ns {
	    dict for {gp pnames} $ps {
		if {![Complementary $phase $gn $gp]} continue
		lassign $pair a b
		lappend res [dict create a $a b $b n $nnames p $pnames ngate $gn pgate $gp \
		    devices [concat $nnames $pnames]]
	    }
	}
    }
    return $res
}

# ::clash::ccc::HalfStacks --
#	Two-transistor stacks of one type from a supply to an output through
#	an inner net that only they touch and that gates nothing.
# Returns a list of dicts {type out rail {device} top {device} gates {rail-side gate, output-side gate}}.
proc ::clash::ccc::HalfStacks {ix ports} {
    variable supplies
    set res {}
    dict for {m names} [dict get $ix sd] {
	if {$m in $supplies || $m in $ports || [dict exists $ix gate $m]} continue
	if {[llength $names] != 2} continue
	lassign [lmap n $names {dict get $ix dev $n}] d1 d2
	if {[dict get $d1 type] ne [dict get $d2 type]} continue
	set rail [expr {[dict get $d1 type] eq "p" ? "vdd" : "vss"}]
	foreach {x y} [list $d1 $d2 $d2 $d1] {
	    set out [Other $y $m]
	    if {[Other $x $m] eq $rail && $out ni $supplies} {
		lappend res [dict create type [dict get $x type] out $out \
		    rail [dict get $x name] top [dict get $y name] \
		    gates [list [dict get $x g] [dict get $y g]]]
	    }
	}
    }
    return $res
}

# ::clash::ccc::ClockedInverters --
#	Clocked inverters (C2MOS): a p stack and an n stack to the same output
#	sharing one data gate, their other gates complementary.
# Returns a list of dicts {in out clockp net clockn net devices {names}}.
proc ::clash::ccc::ClockedInverters {ix phase ports} {
    set halves [HalfStacks $ix $ports]
    set res {}
    set used {}
    foreach hp $halves {
	if {[dict get $hp type] ne "p"} continue
	foreach hn $halves {
	    if {[dict get $hn type] ne "n" || [dict get $hn out] ne [dict get $hp out]} continue
	    if {[dict exists $used [dict get $hn rail]]} continue
	    set ci [MatchCi $phase $hp $hn]
	    if {$ci ne ""} {
		dict set used [dict get $hn rail] 1
		lappend res $ci
		break
	    }
	}
    }
    return $res
}

# ::clash::ccc::MatchCi --
#	A clocked inverter from a p half stack and an n half stack, or "".
proc ::clash::ccc::MatchCi {phase hp hn} {
    foreach x [dict get $hp gates] {
	if {$x ni [dict get $hn gates]} continue
	set cp [lindex [lsearch -inline -all -exact -not [dict get $hp gates] $x] 0]
	set cn [lindex [lsearch -inline -all -exact -not [dict get $hn gates] $x] 0]
	if {$cp eq "" || $cn eq "" || ![Complementary $phase $cp $cn]} continue
	return [dict create in $x out [dict get $hp out] clockp $cp clockn $cn \
	    devices [list [dict get $hp rail] [dict get $hp top] [dict get $hn rail] [dict get $hn top]]]
    }
    return {}
}

# ::clash::ccc::Analyse --
#	Everything partition and classify need, computed once.
# Returns a dict {ix phase dirs tgs cis comps}.
proc ::clash::ccc::Analyse {cell} {
    set ix [Index $cell]
    set phase [Phases $cell $ix]
    set dirs [ports $cell]
    set tgs [Tgs $ix $phase]
    set cis [ClockedInverters $ix $phase [dict get $cell ports]]
    set comps [Components $cell $ix $dirs $tgs $cis]
    return [dict create ix $ix phase $phase dirs $dirs tgs $tgs cis $cis comps $comps]
}

# ::clash::ccc::Components --
#	Union the non-TG devices over shared non-supply, non-input nets; add
#	one component per TG.
# Returns the list of component dicts (see the top of the file).
proc ::clash::ccc::Components {cell ix dirs tgs cis} {
    variable supplies
    set bound [concat $supplies [dict get $dirs inputs]]
    set inTg {}
    foreach tg $tgs {foreach n [dict get $tg devices] {dict set inTg $n 1}}
    set parent {}
    set owner {}
    foreach name [dict get $ix order] {
	if {[dict exists $inTg $name]} continue
	dict set parent $name $name
	set d [dict get $ix dev $name]
	foreach t [list [dict get $d d] [dict get $d s]] {
	    if {$t in $bound} continue
	    if {[dict exists $owner $t]} {
		::clash::netlist::Union parent [dict get $owner $t] $name
	    } else {
		dict set owner $t $name
	    }
	}
    }
    set groups {}
    foreach name [dict get $ix order] {
	if {[dict exists $inTg $name]} continue
	dict lappend groups [::clash::netlist::Find parent $name] $name
    }
    set comps {}
    set firsts {}
    dict for {root names} $groups {
	lappend comps [NewComp $cell $ix $dirs $tgs $cis $names]
	lappend firsts [lsearch [dict get $ix order] [lindex $names 0]]
    }
    foreach tg $tgs {
	lappend comps [TgComp $cell $ix $dirs $comps $tg]
	lappend firsts [lsearch [dict get $ix order] [lindex [dict get $tg devices] 0]]
    }
    set res {}
    set id 0
    foreach i [lsort -integer -indices $firsts] {
	lappend res [dict replace [lindex $comps $i] id $id]
	incr id
    }
    return $res
}

# ::clash::ccc::NewComp --
#	The component dict of a group of non-TG devices.
proc ::clash::ccc::NewComp {cell ix dirs tgs cis names} {
    variable supplies
    set inputs {}
    set nets {}
    foreach n $names {
	set d [dict get $ix dev $n]
	lappend inputs [dict get $d g]
	foreach t [list [dict get $d d] [dict get $d s]] {
	    if {$t ni $supplies} {lappend nets $t}
	}
    }
    set nets [lsort -unique $nets]
    set tgEnds {}
    foreach tg $tgs {lappend tgEnds [dict get $tg a] [dict get $tg b]}
    set outputs {}
    foreach t $nets {
	if {$t in [dict get $dirs inputs]} continue
	if {[dict exists $ix gate $t] || $t in [dict get $cell ports] || $t in $tgEnds} {
	    lappend outputs $t
	}
    }
    set c [dict create id 0 devices $names inputs [lsort -unique $inputs] \
	outputs $outputs nets $nets kind complex]
    dict set c kind [Kind $ix $cis $c]
    return $c
}

# ::clash::ccc::Kind --
#	The kind of a non-TG component: inverter, clocked_inverter, nand, nor
#	or complex.
proc ::clash::ccc::Kind {ix cis c} {
    set names [dict get $c devices]
    set outs [dict get $c outputs]
    foreach ci $cis {
	if {[lsort [dict get $ci devices]] eq [lsort $names]} {return clocked_inverter}
    }
    if {[llength $outs] != 1} {return complex}
    set out [lindex $outs 0]
    # Devices by type and by whether they tie out straight to their rail.
    set direct {n {} p {}}
    set series {n {} p {}}
    foreach n $names {
	set d [dict get $ix dev $n]
	set t [dict get $d type]
	set rail [expr {$t eq "p" ? "vdd" : "vss"}]
	if {[lsort [list [dict get $d d] [dict get $d s]]] eq [lsort [list $out $rail]]} {
	    dict lappend direct $t [dict get $d g]
	} else {
	    dict lappend series $t [dict get $d g]
	}
    }
    set gates [lsort -unique [dict get $c inputs]]
    if {[llength $gates] == 1 && ![llength [concat {*}[dict values $series]]] \
	    && [llength [dict get $direct n]] && [llength [dict get $direct p]]} {
	return inverter
    }
    # nand: p devices in parallel out-vdd, n devices a chain; nor: the dual.
    foreach {par ser kind} {p n nand n p nor} {
	set pg [lsort [dict get $direct $par]]
	set chain [concat [dict get $direct $ser] [dict get $series $ser]]
	if {[llength $gates] > 1 && ![llength [dict get $series $par]] && $pg eq $gates
	    && [lsort $chain] eq $gates && [llength [dict get $direct $ser]] == 0} {
	    return $kind
	}
    }
    return complex
}

# ::clash::ccc::TgComp --
#	The component dict of a transmission gate.  It drives the end not
#	driven by a static stage (see TgScore); if both ends score alike both
#	are outputs.
proc ::clash::ccc::TgComp {cell ix dirs comps tg} {
    set a [dict get $tg a]
    set b [dict get $tg b]
    set sa [TgScore $dirs $comps $a]
    set sb [TgScore $dirs $comps $b]
    if {$sa > $sb} {
	set outs [list $b]
    } elseif {$sb > $sa} {
	set outs [list $a]
    } else {
	set outs [list $a $b]
    }
    return [dict create id 0 devices [dict get $tg devices] \
	inputs [lsort -unique [list [dict get $tg ngate] [dict get $tg pgate]]] \
	outputs $outs nets [list $a $b] kind tg]
}

# ::clash::ccc::TgScore --
#	How strongly a TG end is driven apart from TGs: 3 input port, 2 an
#	inverter, nand or nor, 1 a complex component, 0 a clocked inverter or
#	nothing.
proc ::clash::ccc::TgScore {dirs comps net} {
    if {$net in [dict get $dirs inputs]} {return 3}
    set best 0
    foreach c $comps {
	if {$net ni [dict get $c outputs]} continue
	set s [dict get {inverter 2 nand 2 nor 2 complex 1 clocked_inverter 0 tg 0} [dict get $c kind]]
	if {$s > $best} {set best $s}
    }
    return $best
}

# ::clash::ccc::partition --
#	Channel-connected components of a collapsed cell.
# Returns a list of component dicts {id devices inputs outputs nets kind}.
proc ::clash::ccc::partition {cell} {
    return [dict get [Analyse $cell] comps]
}

# ::clash::ccc::classify --
#	The structures of a cell.
# Returns a dict:
#	components         the partition
#	inverters          {in out devices} of each inverter component
#	tgs                {a b ngate pgate devices} of each transmission gate
#	clocked_inverters  {in out clockp clockn devices}
#	loops              storage loops: each a sorted list of the nets on a
#	                   cycle of the stage graph
#	clocks             dict input port -> dict net -> phase ("clk" or "!clk")
#	                   for the ports that gate TGs or clocked inverters
#	inputs, outputs    the port directions (see ports)
proc ::clash::ccc::classify {cell} {
    set a [Analyse $cell]
    set comps [dict get $a comps]
    set invs {}
    foreach c $comps {
	if {[dict get $c kind] eq "inverter"} {
	    lappend invs [dict create in [lindex [dict get $c inputs] 0] \
		out [lindex [dict get $c outputs] 0] devices [dict get $c devices]]
	}
    }
    set tgs [lmap t [dict get $a tgs] {dict remove $t n p}]
    return [dict create components $comps inverters $invs tgs $tgs \
	clocked_inverters [dict get $a cis] loops [Loops $comps] \
	clocks [Clocks $a] inputs [dict get $a dirs inputs] \
	outputs [dict get $a dirs outputs]]
}

# ::clash::ccc::Clocks --
#	Input ports that gate TGs or clocked inverters, through inverter chains.
# Returns a dict port -> dict net -> phase (port name or !port name).
proc ::clash::ccc::Clocks {a} {
    set phase [dict get $a phase]
    set gates {}
    foreach t [dict get $a tgs] {lappend gates [dict get $t ngate] [dict get $t pgate]}
    foreach c [dict get $a cis] {lappend gates [dict get $c clockp] [dict get $c clockn]}
    set res {}
    foreach g [lsort -unique $gates] {
	set root [lindex [dict get $phase $g] 0]
	if {$root ni [dict get $a dirs inputs] || [dict exists $res $root]} continue
	set nets {}
	foreach net [lsort [dict keys $phase]] {
	    lassign [dict get $phase $net] r p
	    if {$r eq $root} {
		dict set nets $net [string repeat ! $p]$root
	    }
	}
	dict set res $root $nets
    }
    return $res
}

# ::clash::ccc::Loops --
#	Cycles of the stage graph: an edge from each input to each output of a
#	component, a TG's edge from its driving end to the driven one.
# Returns a list of sorted net lists, one per strongly connected set.
proc ::clash::ccc::Loops {comps} {
    set edges {}
    foreach c $comps {
	if {[dict get $c kind] eq "tg"} {
	    lassign [dict get $c nets] a b
	    if {$b in [dict get $c outputs]} {dict lappend edges $a $b}
	    if {$a in [dict get $c outputs]} {dict lappend edges $b $a}
	    continue
	}
	foreach i [dict get $c inputs] {
	    foreach o [dict get $c outputs] {dict lappend edges $i $o}
	}
    }
    set res {}
    foreach scc [Scc $edges] {
	if {[llength $scc] > 1} {lappend res [lsort $scc]}
    }
    return [lsort $res]
}

# ::clash::ccc::Scc --
#	Strongly connected sets of a directed graph, from each node's
#	reachable set (the graphs of one cell have a few dozen nets).
# Returns a list of node lists.
proc ::clash::ccc::Scc {edges} {
    set nodes {}
    dict for {f tos} $edges {
	dict set nodes $f 1
	foreach t $tos {dict set nodes $t 1}
    }
    # Reachability closure: a and b share a set if each reaches the other.
    set reach {}
    foreach n [dict keys $nodes] {
	set seen {}
	set todo [list $n]
	while {[llength $todo]} {
	    set todo [lassign $todo x]
	    if {![dict exists $edges $x]} continue
	    foreach y [dict get $edges $x] {
		if {![dict exists $seen $y]} {
		    dict set seen $y 1
		    lappend todo $y
		}
	    }
	}
	dict set reach $n $seen
    }
    set done {}
    set res {}
    foreach n [dict keys $nodes] {
	if {[dict exists $done $n]} continue
	set set [list $n]
	dict set done $n 1
	foreach m [dict keys [dict get $reach $n]] {
	    if {$m ne $n && ![dict exists $done $m] && [dict exists $reach $m $n]} {
		lappend set $m
		dict set done $m 1
	    }
	}
	lappend res $set
    }
    return $res
}


# ::clash::ccc::stages --
#	The switching stages: every non-TG component with devices on both
#	supplies.
# Returns a list of dicts {name out pu {devices on vdd} pd {devices on vss}};
#	name and out are the component's first output net.
proc ::clash::ccc::stages {cell} {
    set ix [Index $cell]
    set res {}
    foreach c [partition $cell] {
	if {[dict get $c kind] eq "tg"} continue
	set pu {}
	set pd {}
	foreach n [dict get $c devices] {
	    set d [dict get $ix dev $n]
	    if {"vdd" in [list [dict get $d d] [dict get $d s]]} {lappend pu $n}
	    if {"vss" in [list [dict get $d d] [dict get $d s]]} {lappend pd $n}
	}
	if {![llength $pu] || ![llength $pd]} continue
	set out [lindex [concat [dict get $c outputs] [dict get $c nets]] 0]
	lappend res [dict create name $out out $out pu $pu pd $pd]
    }
    return $res
}

# ::clash::ccc::channelGroups --
#	Channel-connected components in the classic sense: the transistors
#	joined through source/drain over nets that are not supplies and not
#	input ports, transmission gates kept in (partition splits them off;
#	a direct path from VDD to VSS may run through one, as it does from a
#	feedback pull-up through a slave transmission gate into the next
#	stage's pull-down).
# Returns a list of dicts {id devices nets}: device names, and the
#	channel nets of those devices other than the supplies.
proc ::clash::ccc::channelGroups {cell} {
    set ix [Index $cell]
    return [lmap c [Components $cell $ix [ports $cell] {} {}] {
	dict create id [dict get $c id] devices [dict get $c devices] nets [dict get $c nets]
    }]
}
