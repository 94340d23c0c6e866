# func.tcl --
#
#	::clash::func finds what a sequential cell does from its transistor
#	graph: a switch-level simulator (values 0, 1 and X; charge kept on
#	undriven nets; a device conducts by its gate's value; a net with paths
#	to both values is X) drives candidate clocks and data and watches the
#	outputs.  prove then checks the result against ngspice, one deck per
#	cell, every stored state and every data value at every clock edge.
#
#	Net names are lower case as ::clash::netlist::collapse gives them; the
#	pin names in discover's result keep the case of the kit's .subckt line
#	(see PinNames).

namespace eval ::clash::func {
    namespace export simulate discover prove
}

# ::clash::func::Graph --
#	The simulator's view of a cell.
# Returns a dict: devs (list of {type gate a b}), nets (all nets), gates
#	(dict of the nets that gate a device).
proc ::clash::func::Graph {cell} {
    set devs {}
    set nets {}
    set gates {}
    foreach d [dict get $cell devices] {
	lappend devs [list [dict get $d type] [dict get $d g] [dict get $d d] [dict get $d s]]
	dict set nets [dict get $d g] 1
	dict set nets [dict get $d d] 1
	dict set nets [dict get $d s] 1
	dict set gates [dict get $d g] 1
    }
    foreach p [dict get $cell ports] {dict set nets $p 1}
    return [dict create devs $devs nets [dict keys $nets] gates $gates]
}

# ::clash::func::Tern --
#	A value as 0, 1 or X; anything else is an error.
proc ::clash::func::Tern {v} {
    switch -- [string toupper $v] {
	0 - 1 - X {return [string toupper $v]}
    }
    ::clash::error [list FUNC VALUE $v] "switch-level value must be 0, 1 or X, not \"$v\""
}

# ::clash::func::simulate --
#	Switch-level steady state of a cell.  inputs: dict net -> 0|1|X (the
#	supplies are set here); state: dict net -> value, the charge each net
#	held before (missing nets hold X).  Nets fixed by the inputs alone
#	(the clock buffers, the open paths) settle first, so complementary
#	clock phases switch together as in a skew-free clock tree; the rest
#	then settles from the held charge.
# Returns a dict net -> 0|1|X for every net of the cell.
proc ::clash::func::simulate {cell inputs {state {}}} {
    set g [Graph $cell]
    set src [dict create vdd 1 vss 0]
    dict for {k v} $inputs {dict set src [string tolower $k] [Tern $v]}
    set first [Settle $g $src {}]
    set pinned $src
    dict for {n v} $first {
	if {$v ne "X"} {dict set pinned $n $v}
    }
    set held {}
    dict for {k v} $state {dict set held [string tolower $k] [Tern $v]}
    return [Settle $g $pinned $held]
}

# ::clash::func::Settle --
#	Relax the node values until they stop changing.  Nets that still
#	change after the limit are X.
# Returns a dict net -> value.
proc ::clash::func::Settle {g src charge} {
    set vals {}
    foreach n [dict get $g nets] {
	if {[dict exists $src $n]} {
	    dict set vals $n [dict get $src $n]
	} elseif {[dict exists $charge $n]} {
	    dict set vals $n [dict get $charge $n]
	} else {
	    dict set vals $n X
	}
    }
    set limit [expr {2 * [llength [dict get $g nets]] + 10}]
    for {set i 0} {$i < $limit} {incr i} {
	set new [Step $g $src $charge $vals]
	if {$new eq $vals} {return $vals}
	set prev $vals
	set vals $new
    }
    dict for {n v} $vals {
	if {[dict get $prev $n] ne $v} {dict set vals $n X}
    }
    return $vals
}

# ::clash::func::Step --
#	One relaxation step: each net's value from the conduction that the
#	current gate values give.
proc ::clash::func::Step {g src charge vals} {
    set on {}
    set any {}
    foreach dev [dict get $g devs] {
	lassign $dev type gate a b
	set gv [dict get $vals $gate]
	if {$gv eq "X"} {
	    set c maybe
	} elseif {($type eq "n") == ($gv eq "1")} {
	    set c on
	} else {
	    continue
	}
	dict lappend any $a $b
	dict lappend any $b $a
	if {$c eq "on"} {
	    dict lappend on $a $b
	    dict lappend on $b $a
	}
    }
    # Which source values reach each net through sure and possible paths.
    set sure {}
    set maybe {}
    foreach v {0 1 X} {
	set starts [dict keys [dict filter $src value $v]]
	foreach n [Reach $on $src $starts] {dict lappend sure $n $v}
	foreach n [Reach $any $src $starts] {dict lappend maybe $n $v}
    }
    set groupCharge [ChargeGroups $g $any $src $charge]
    set new $vals
    foreach n [dict get $g nets] {
	if {[dict exists $src $n]} continue
	set possible [expr {[dict exists $maybe $n] ? [dict get $maybe $n] : {}}]
	if {![dict exists $sure $n]} {
	    lappend possible [dict get $groupCharge $n]
	}
	set possible [lsort -unique $possible]
	dict set new $n [expr {[llength $possible] == 1 ? [lindex $possible 0] : "X"}]
    }
    return $new
}

# ::clash::func::Reach --
#	Non-source nets reached from the start nets through the adjacency adj
#	(paths do not pass through other sources).
# Returns a list of nets.
proc ::clash::func::Reach {adj src starts} {
    set seen {}
    set todo $starts
    while {[llength $todo]} {
	set todo [lassign $todo n]
	if {![dict exists $adj $n]} continue
	foreach m [dict get $adj $n] {
	    if {[dict exists $src $m] || [dict exists $seen $m]} continue
	    dict set seen $m 1
	    lappend todo $m
	}
    }
    return [dict keys $seen]
}

# ::clash::func::ChargeGroups --
#	The charge each undriven net shares with the nets it may connect to:
#	the common held value of the group's gate nets (the storage nodes;
#	stack nodes between series devices are ignored unless the group has
#	no other), X where they disagree.
# Returns a dict net -> value for every non-source net.
proc ::clash::func::ChargeGroups {g any src charge} {
    set res {}
    foreach n [dict get $g nets] {
	if {[dict exists $src $n] || [dict exists $res $n]} continue
	set group [concat [list $n] [Reach $any $src [list $n]]]
	set group [lsort -unique $group]
	set store {}
	foreach m $group {
	    if {[dict exists $g gates $m]} {lappend store $m}
	}
	if {![llength $store]} {set store $group}
	set vs [lsort -unique [lmap m $store {
	    expr {[dict exists $charge $m] ? [dict get $charge $m] : "X"}
	}]]
	set v [expr {[llength $vs] == 1 ? [lindex $vs 0] : "X"}]
	foreach m $group {dict set res $m $v}
    }
    return $res
}

# ::clash::func::Run --
#	Simulate a sequence of input vectors from an unknown state.
# Returns the list of node-value dicts after each vector.
proc ::clash::func::Run {cell vectors {state {}}} {
    set res {}
    foreach v $vectors {
	set state [simulate $cell $v $state]
	lappend res $state
    }
    return $res
}

# ::clash::func::Outs --
#	The values of the output nets in a node-value dict, as a list.
proc ::clash::func::Outs {vals outputs} {
    return [lmap o $outputs {dict get $vals $o}]
}

# ::clash::func::Vectors --
#	Every assignment of 0 and 1 to the data nets, data net i being bit i
#	of the vector's index.
# Returns a list of dicts.
proc ::clash::func::Vectors {data} {
    set res {}
    for {set i 0} {$i < (1 << [llength $data])} {incr i} {
	set v {}
	set b 0
	foreach d $data {
	    dict set v $d [expr {($i >> $b) & 1}]
	    incr b
	}
	lappend res $v
    }
    return $res
}

# ::clash::func::Flip --
#	A data vector with every bit inverted.
proc ::clash::func::Flip {v} {
    dict map {k b} $v {expr {!$b}}
}

# ::clash::func::Transparent --
#	Whether the outputs follow the data while clock c holds level.
# Returns the list of output-value lists, one per data vector, or "".
proc ::clash::func::Transparent {cell c level data outputs} {
    set res {}
    foreach v [Vectors $data] {
	set vals [simulate $cell [dict merge $v [dict create $c $level]]]
	set o [Outs $vals $outputs]
	if {"X" in $o} {return {}}
	lappend res $o
    }
    if {[llength [lsort -unique $res]] < 2} {return {}}
    return $res
}

# ::clash::func::LatchHolds --
#	Whether, after the latch closes (clock to !level), changing the data
#	leaves the outputs as they were.
proc ::clash::func::LatchHolds {cell c level data outputs table} {
    set off [expr {!$level}]
    foreach v [Vectors $data] want $table {
	set seq [list [dict merge $v [dict create $c $level]] \
	    [dict merge $v [dict create $c $off]] \
	    [dict merge [Flip $v] [dict create $c $off]]]
	foreach vals [lrange [Run $cell $seq] 1 end] {
	    if {[Outs $vals $outputs] ne $want} {return 0}
	}
    }
    return 1
}

# ::clash::func::EdgeTable --
#	Whether the outputs take the data at clock c's edge from level l0 to
#	!l0, and only there: they hold while the data changes at either level
#	and at the other edge.
# Returns the list of output-value lists, one per data vector, or "".
proc ::clash::func::EdgeTable {cell c l0 data outputs} {
    set l1 [expr {!$l0}]
    set vecs [Vectors $data]
    set table {}
    foreach v $vecs {
	set vals [lindex [Run $cell [list [dict merge $v [dict create $c $l0]] \
	    [dict merge $v [dict create $c $l1]]]] end]
	set o [Outs $vals $outputs]
	if {"X" in $o} {return {}}
	lappend table $o
    }
    if {[llength [lsort -unique $table]] < 2} {return {}}
    foreach v $vecs want $table {
	set w [Flip $v]
	set seq [list [dict merge $v [dict create $c $l0]] [dict merge $v [dict create $c $l1]] \
	    [dict merge $w [dict create $c $l1]] [dict merge $w [dict create $c $l0]] \
	    [dict merge $v [dict create $c $l0]] [dict merge $w [dict create $c $l0]] \
	    [dict merge $w [dict create $c $l1]]]
	set got [lmap vals [Run $cell $seq] {Outs $vals $outputs}]
	set other [lindex $table [lsearch -exact $vecs $w]]
	if {[lrange $got 1 5] ne [lrepeat 5 $want] || [lindex $got 6] ne $other} {return {}}
    }
    return $table
}

# ::clash::func::TryClock --
#	Test input c as the clock.
# Returns {kind ff edge rising|falling table T} or {kind latch level 0|1
#	table T}, or "" when c is not a clock.
proc ::clash::func::TryClock {cell c data outputs} {
    if {![llength $data]} {return {}}
    set t0 [Transparent $cell $c 0 $data $outputs]
    set t1 [Transparent $cell $c 1 $data $outputs]
    if {[llength $t0] && [llength $t1]} {return {}}
    foreach level {0 1} t [list $t0 $t1] {
	if {[llength $t] && [LatchHolds $cell $c $level $data $outputs $t]} {
	    return [dict create kind latch level $level table $t]
	}
    }
    if {[llength $t0] || [llength $t1]} {return {}}
    foreach l0 {0 1} edge {rising falling} {
	set t [EdgeTable $cell $c $l0 $data $outputs]
	if {[llength $t]} {
	    return [dict create kind ff edge $edge table $t]
	}
    }
    return {}
}

# ::clash::func::PinNames --
#	The original case of a cell's port names (the reader keeps them as
#	portNames; the nets are lower case).  A cell without portNames keeps
#	the lower case names.
# Returns a dict lower -> original.
proc ::clash::func::PinNames {cell} {
    set res {}
    set names [expr {[dict exists $cell portNames] ? [dict get $cell portNames] : [dict get $cell ports]}]
    foreach p [dict get $cell ports] w $names {dict set res $p $w}
    return $res
}

# ::clash::func::discover --
#	Recognise a flip-flop or latch: find the clock among the inputs, its
#	active edge or level, the next state and the outputs as functions of
#	the stored bit.
# Returns a dict {kind ff|latch clock PIN edge rising|falling (ff) |
#	enable_level high|low (latch) next_state EXPR state {IQ IQN}
#	inputs {PINS} outputs {PIN {function IQ|IQN} ...} clear {} preset {}}
#	with pin names in the kit's case.
proc ::clash::func::discover {cell} {
    set cname [dict get $cell name]
    set dirs [::clash::ccc::ports $cell]
    if {[llength [dict get $dirs floating]]} {
	set pin [PinNames $cell]
	set names [lmap p [dict get $dirs floating] {dict get $pin $p}]
	::clash::error [list FUNC FLOAT $cname $names] \
	    "cell $cname: port [join $names {, }] is connected to no transistor (floating)"
    }
    set inputs [dict get $dirs inputs]
    set outputs [dict get $dirs outputs]
    if {![llength $outputs]} {
	::clash::error [list FUNC NOOUTPUT $cname] "cell $cname: no port is driven"
    }
    set clocks [dict keys [dict get [::clash::ccc::classify $cell] clocks]]
    set cands $clocks
    foreach i $inputs {
	if {$i ni $clocks} {lappend cands $i}
    }
    foreach c $cands {
	set data [lsearch -all -inline -exact -not $inputs $c]
	set r [TryClock $cell $c $data $outputs]
	if {$r ne ""} {
	    return [Describe $cell $c $data $outputs $r]
	}
    }
    ::clash::error [list FUNC NOCLOCK $cname] \
	"cell $cname: no input acts as a clock (tried [join $cands {, }]): not a flip-flop or latch"
}

# ::clash::func::Describe --
#	Turn TryClock's result into discover's dict: the stored bit IQ is the
#	first output or its complement, whichever reads with fewer negations.
proc ::clash::func::Describe {cell c data outputs r} {
    set pin [PinNames $cell]
    set names [lmap d $data {dict get $pin $d}]
    set table [dict get $r table]
    set ref [lmap row $table {lindex $row 0}]
    set pos [Sop $names $ref]
    set neg [Sop $names [lmap b $ref {expr {!$b}}]]
    set iq $ref
    set next $pos
    if {[regexp -all {!} $neg] < [regexp -all {!} $pos]} {
	set iq [lmap b $ref {expr {!$b}}]
	set next $neg
    }
    set outs {}
    set i 0
    foreach o $outputs {
	set col [lmap row $table {lindex $row $i}]
	incr i
	if {$col eq $iq} {
	    set fn IQ
	} elseif {$col eq [lmap b $iq {expr {!$b}}]} {
	    set fn IQN
	} else {
	    ::clash::error [list FUNC OUTPUT [dict get $cell name] $o] \
		"cell [dict get $cell name]: output [dict get $pin $o] is not a function of the stored bit"
	}
	dict set outs [dict get $pin $o] [dict create function $fn]
    }
    set res [dict create kind [dict get $r kind] clock [dict get $pin $c]]
    if {[dict get $r kind] eq "ff"} {
	dict set res edge [dict get $r edge]
    } else {
	dict set res enable_level [expr {[dict get $r level] ? "high" : "low"}]
    }
    return [dict merge $res [dict create next_state $next state {IQ IQN} \
	inputs $names outputs $outs clear {} preset {}]]
}

# ::clash::func::Sop --
#	A Liberty expression for a truth table (row i: bit j of i is the j-th
#	name), as a sum of prime implicants.
proc ::clash::func::Sop {names table} {
    set ones [lsearch -all -exact $table 1]
    if {![llength $ones]} {return 0}
    if {[llength $ones] == [llength $table]} {return 1}
    set n [llength $names]
    set terms [lmap m $ones {Cube $m $n}]
    set primes {}
    while {[llength $terms]} {
	set next {}
	set used {}
	foreach a $terms {
	    foreach b $terms {
		set c [Merge $a $b]
		if {$c ne ""} {
		    lappend next $c
		    dict set used $a 1
		    dict set used $b 1
		}
	    }
	}
	foreach a $terms {
	    if {![dict exists $used $a]} {lappend primes $a}
	}
	set terms [lsort -unique $next]
    }
    set cover [Cover [lsort -unique $primes] [lmap m $ones {Cube $m $n}]]
    set products [lmap cube $cover {Product $names $cube}]
    if {[llength $products] == 1} {return [lindex $products 0]}
    return [join [lmap p $products {expr {[string match *&* $p] ? "($p)" : $p}}] " | "]
}

# ::clash::func::Cube --
#	Minterm m over n variables as a string of 0/1, variable 0 first.
proc ::clash::func::Cube {m n} {
    set s {}
    for {set j 0} {$j < $n} {incr j} {append s [expr {($m >> $j) & 1}]}
    return $s
}

# ::clash::func::Merge --
#	Two cubes differing in exactly one fixed position, merged; else "".
proc ::clash::func::Merge {a b} {
    set diff -1
    for {set j 0} {$j < [string length $a]} {incr j} {
	set x [string index $a $j]
	set y [string index $b $j]
	if {$x eq $y} continue
	if {$x eq "-" || $y eq "-" || $diff >= 0} {return {}}
	set diff $j
    }
    if {$diff < 0} {return {}}
    return [string replace $a $diff $diff -]
}

# ::clash::func::Cover --
#	A small set of primes covering every minterm: the essential primes,
#	then greedily the prime covering most of the rest.
proc ::clash::func::Cover {primes minterms} {
    set res {}
    foreach m $minterms {
	set by {}
	foreach p $primes {
	    if {[Covers $p $m]} {lappend by $p}
	}
	if {[llength $by] == 1 && [lindex $by 0] ni $res} {lappend res [lindex $by 0]}
    }
    set left {}
    foreach m $minterms {
	set hit 0
	foreach p $res {incr hit [Covers $p $m]}
	if {!$hit} {lappend left $m}
    }
    while {[llength $left]} {
	set best {}
	set bestN 0
	foreach p $primes {
	    set k 0
	    foreach m $left {incr k [Covers $p $m]}
	    if {$k > $bestN} {set best $p; set bestN $k}
	}
	lappend res $best
	set rest {}
	foreach m $left {
	    if {![Covers $best $m]} {lappend rest $m}
	}
	set left $rest
    }
    return $res
}

# ::clash::func::Covers --
#	Whether cube p covers minterm cube m.
proc ::clash::func::Covers {p m} {
    return [string match [string map {- ?} $p] $m]
}

# ::clash::func::Product --
#	A cube as a Liberty product ("A&!B").
proc ::clash::func::Product {names cube} {
    set lits {}
    foreach name $names b [split $cube {}] {
	switch -- $b {
	    1 {lappend lits $name}
	    0 {lappend lits !$name}
	}
    }
    return [join $lits &]
}

# ::clash::func::Eval --
#	Value (0 or 1) of a Liberty expression of & | ! and parentheses for a
#	dict pin -> 0|1.
proc ::clash::func::Eval {expression vals} {
    set e $expression
    foreach pin [lsort -decreasing -command ::clash::func::ByLength [dict keys $vals]] {
	set e [regsub -all "\\m$pin\\M" $e [dict get $vals $pin]]
    }
    if {![regexp {^[01!&|() \t]*$} $e]} {
	::clash::error [list FUNC EXPR $expression] "can't evaluate \"$expression\""
    }
    return [expr "([string map {& && | ||} $e]) ? 1 : 0"]
}

# ::clash::func::ByLength --
#	lsort helper: compare by string length.
proc ::clash::func::ByLength {a b} {
    return [expr {[string length $a] - [string length $b]}]
}

# ::clash::func::ProofSteps --
#	The input sequence of the proof.  For each stored state s and each data
#	vector v (w its complement, u a vector that stores s):
#	  ff:    load u, active edge (stores s), inactive edge, data to v with
#	         the clock inactive, active edge (stores v), data to w with the
#	         clock active, inactive edge
#	  latch: open with u, close, data to v while closed, open (takes v),
#	         data to w (follows), back to v, close, data to w while closed
# Returns a list of {label inputs iq}: inputs a dict net -> 0|1, iq the
#	stored bit the function claims after the step (X before the first
#	store).
proc ::clash::func::ProofSteps {func} {
    set c [string tolower [dict get $func clock]]
    set data [lmap p [dict get $func inputs] {string tolower $p}]
    set vecs [Vectors $data]
    set store {}
    set nextOf {}
    foreach v $vecs {
	set named {}
	foreach p [dict get $func inputs] {dict set named $p [dict get $v [string tolower $p]]}
	set n [Eval [dict get $func next_state] $named]
	dict set nextOf $v $n
	if {![dict exists $store $n]} {dict set store $n $v}
    }
    if {[dict size $store] < 2} {
	::clash::error [list FUNC PROOF CONSTANT] "next state [dict get $func next_state] never changes"
    }
    if {[dict get $func kind] eq "ff"} {
	set on [expr {[dict get $func edge] eq "rising"}]
	set plan {
	    {u off "load"} {u on "active edge stores STATE"} {u off "inactive edge"}
	    {v off "data to DATA, clock inactive"} {v on "active edge with DATA"}
	    {w on "data toggles, clock active"} {w off "inactive edge"}
	}
    } else {
	set on [expr {[dict get $func enable_level] eq "high"}]
	set plan {
	    {u on "open"} {u off "close holding STATE"} {v off "data to DATA while closed"}
	    {v on "open with DATA"} {w on "data toggles while open"} {v on "data back"}
	    {v off "close"} {w off "data toggles while closed"}
	}
    }
    set steps {}
    set iq X
    set was off
    foreach s {0 1} {
	set u [dict get $store $s]
	foreach v $vecs {
	    set vec [dict create u $u v $v w [Flip $v]]
	    set vtext [join [lmap p [dict get $func inputs] {
		format %s=%s $p [dict get $v [string tolower $p]]}] ,]
	    foreach item $plan {
		lassign $item which level label
		set in [dict merge [dict get $vec $which] \
		    [dict create $c [expr {$level eq "on" ? $on : !$on}]]]
		if {$level eq "on" && ($was eq "off" || [dict get $func kind] eq "latch")} {
		    set iq [dict get $nextOf [dict get $vec $which]]
		}
		set was $level
		lappend steps [list "state $s, $vtext: [string map [list STATE $s DATA $vtext] $label]" \
		    $in $iq]
	    }
	}
    }
    return $steps
}

# ::clash::func::Pwl --
#	A PWL source text for one input over the steps.
proc ::clash::func::Pwl {net steps period ramp vdd} {
    set pts [list 0 [expr {[dict get [lindex $steps 0 1] $net] * $vdd}]]
    set prev [dict get [lindex $steps 0 1] $net]
    set i 0
    foreach st $steps {
	set v [dict get [lindex $st 1] $net]
	if {$v != $prev} {
	    set t [expr {$i * $period}]
	    lappend pts [Num $t] [expr {$prev * $vdd}] [Num [expr {$t + $ramp}]] [expr {$v * $vdd}]
	    set prev $v
	}
	incr i
    }
    return "V[Safe $net] [Safe $net] 0 PWL([join $pts])"
}

# ::clash::func::Num --
#	A time for a deck, in seconds, without float noise.
proc ::clash::func::Num {t} {
    return [format %.6g $t]
}

# ::clash::func::Safe --
#	A net name as ngspice writes it (see ::clash::netlist::writeNgspice).
proc ::clash::func::Safe {name} {
    return [regsub -all {[^A-Za-z0-9_]} $name _]
}

# ::clash::func::prove --
#	Prove a discovered function in ngspice: one deck runs the whole
#	sequence of ProofSteps on the flat cell (netlist::flatten result) and
#	reads every output at the end of every step; each reading must match
#	the switch-level prediction of the collapsed cell (above 0.9 VDD is 1,
#	below 0.1 VDD is 0, in between fails).  Options: -corner name (TT),
#	-vdd volts, -temp celsius, -model file (default: the corner's, see
#	::clash::deck::corner), -period s (500e-12), -ramp s (20e-12),
#	-load farad (1e-15 on each output), -label name.
# Returns a dict {checks N samples {{step label pin expected volts} ...}};
#	a mismatch raises CLASH FUNC PROOF naming the step.
proc ::clash::func::prove {cell func flatcell args} {
    set o [ProveOptions $args]
    set cname [dict get $cell name]
    set steps [ProofSteps $func]
    set outs [lmap p [dict keys [dict get $func outputs]] {string tolower $p}]
    set pred [Run $cell [lmap st $steps {lindex $st 1}]]
    CheckClaim $cname $func $steps $pred
    set deck [ProofDeck $cell $func $flatcell $steps $outs $o]
    set label [expr {[dict get $o -label] eq "" ? "prove_$cname" : [dict get $o -label]}]
    set res [::clash::sim::run $deck -label $label]
    set vdd [dict get $o -vdd]
    set samples {}
    set i 0
    foreach st $steps vals $pred {
	foreach net $outs pin [dict keys [dict get $func outputs]] {
	    set want [dict get $vals $net]
	    set volts [dict get $res [string tolower "s${i}_[Safe $net]"]]
	    if {$want eq "X"} {
		if {$i < 2} continue
		::clash::error [list FUNC PROOF $cname $i $pin] \
		    "cell $cname: proof step $i ([lindex $st 0]): the switch-level model leaves $pin unknown"
	    }
	    set got [expr {$volts > 0.9 * $vdd ? 1 : ($volts < 0.1 * $vdd ? 0 : "mid")}]
	    if {$got ne $want} {
		::clash::error [list FUNC PROOF $cname $i $pin] \
		    "cell $cname: proof step $i ([lindex $st 0]): $pin is [format %.3f $volts] V in ngspice, the switch-level model says $want"
	    }
	    lappend samples [list $i [lindex $st 0] $pin $want $volts]
	}
	incr i
    }
    return [dict create checks [llength $samples] samples $samples]
}

# ::clash::func::CheckClaim --
#	The switch-level outputs at every proof step must be what the function
#	claims (the output's function of the stored bit); steps before the
#	first store are not checked.
proc ::clash::func::CheckClaim {cname func steps pred} {
    set i 0
    foreach st $steps vals $pred {
	set iq [lindex $st 2]
	if {$iq ne "X"} {
	    dict for {pin spec} [dict get $func outputs] {
		set want [expr {[dict get $spec function] eq "IQN" ? !$iq : $iq}]
		set got [dict get $vals [string tolower $pin]]
		if {$got ne $want} {
		    ::clash::error [list FUNC PROOF $cname $i $pin] \
			"cell $cname: proof step $i ([lindex $st 0]): the function says $pin=$want, the switch-level model gives $got"
		}
	    }
	}
	incr i
    }
}

# ::clash::func::ProveOptions --
#	prove's options with their defaults.
proc ::clash::func::ProveOptions {argv} {
    set o [dict create -corner TT -vdd {} -temp {} -model {} -period 500e-12 \
	-ramp 20e-12 -load 1e-15 -label {}]
    foreach {k v} $argv {
	if {![dict exists $o $k]} {
	    ::clash::error [list FUNC OPTION $k] \
		"unknown prove option \"$k\" (one of [join [dict keys $o] {, }])"
	}
	dict set o $k $v
    }
    if {[llength $argv] % 2} {
	::clash::error [list FUNC OPTION [lindex $argv end]] "prove option [lindex $argv end] has no value"
    }
    set need {}
    foreach k {-vdd -temp -model} {
	if {[dict get $o $k] eq ""} {lappend need $k}
    }
    if {[llength $need]} {
	set corner [::clash::deck::corner [dict get $o -corner]]
	foreach k $need {dict set o $k [dict get $corner [string range $k 1 end]]}
    }
    return $o
}

# ::clash::func::ProofDeck --
#	The filled prove.sp deck.
proc ::clash::func::ProofDeck {cell func flatcell steps outs o} {
    set period [dict get $o -period]
    set ramp [dict get $o -ramp]
    set vdd [dict get $o -vdd]
    set inputs [concat [list [string tolower [dict get $func clock]]] \
	[lmap p [dict get $func inputs] {string tolower $p}]]
    set sources [lmap net $inputs {Pwl $net $steps $period $ramp $vdd}]
    set loads [lmap net $outs {format "C%s %s 0 %s" [Safe $net] [Safe $net] [dict get $o -load]}]
    set meas {}
    for {set i 0} {$i < [llength $steps]} {incr i} {
	foreach net $outs {
	    lappend meas ".meas tran s${i}_[Safe $net] FIND v([Safe $net]) AT=[Num [expr {($i + 0.9) * $period}]]"
	}
    }
    set ports [dict get $flatcell ports]
    foreach p [concat $inputs $outs vdd vss] {
	if {$p ni $ports} {
	    ::clash::error [list FUNC PROOF [dict get $cell name] PORT $p] \
		"cell [dict get $cell name]: the flat cell has no port $p"
	}
    }
    return [::clash::deck::fill prove [dict create \
	MODEL [dict get $o -model] TEMP [dict get $o -temp] VDD $vdd \
	CELL [::clash::netlist::writeNgspice $flatcell] \
	CELL_NAME [dict get $flatcell name] PINS [join [lmap p $ports {Safe $p}]] \
	SOURCES [join $sources \n] LOADS [join $loads \n] MEAS [join $meas \n] \
	T_PERIOD [Num $period] T_RAMP [Num $ramp] \
	T_STOP [Num [expr {[llength $steps] * $period}]]]]
}
