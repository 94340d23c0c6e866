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
	set store [lmap m $group {expr {[dict exists $g gates $m] ? $m : [continue]}}]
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
#	The original case of a cell's port names, from the .subckt line of
#	the file the cell came from (collapse keeps only lower case names).
#	Ports not found keep their lower case name.
# Returns a dict lower -> original.
proc ::clash::func::PinNames {cell} {
    set res {}
    foreach p [dict get $cell ports] {dict set res $p $p}
    if {![dict exists $cell file] || ![file readable [dict get $cell file]]} {
	return $res
    }
    set f [open [dict get $cell file] r]
    set data [read $f]
    close $f
    set name [string tolower [dict get $cell name]]
    set pat "(?ni)^\\s*\\.subckt\\s+[regsub -all {[^A-Za-z0-9_]} $name {\\\\&}]\\s+(\[^\\n\]*(?:\\n\\+\[^\\n\]*)*)"
    if {![regexp $pat $data -> rest]} {return $res}
    foreach w [regexp -all -inline {[^\s+]+} $rest] {
	if {[string first = $w] >= 0} break
	if {[dict exists $res [string tolower $w]]} {
	    dict set res [string tolower $w] $w
	}
    }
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
	::clash::error [list FUNC FLOAT $cname [dict get $dirs floating]] \
	    "cell $cname: port [join [dict get $dirs floating] {, }] is connected to no transistor (floating)"
    }
    set inputs [dict get $dirs inputs]
    set outputs [dict get $dirs outputs]
    if {![llength $outputs]} {
	::clash::error [list FUNC NOOUTPUT $cname] "cell $cname: no port is driven"
    }
    set clocks [dict keys [dict get [::clash::ccc::classify $cell] clocks]]
    set cands [concat $clocks [lmap i $inputs {expr {$i in $clocks ? [continue] : $i}}]]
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
#	A small set of primes covering every minterm (greedy, widest first).
proc ::clash::func::Cover {primes minterms} {
    set left $minterms
    set res {}
    while {[llength $left]} {
	set best {}
	set bestN 0
	foreach p $primes {
	    set k [llength [lmap m $left {expr {[Covers $p $m] ? $m : [continue]}}]]
	    if {$k > $bestN} {set best $p; set bestN $k}
	}
	lappend res $best
	set left [lmap m $left {expr {[Covers $best $m] ? [continue] : $m}}]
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
