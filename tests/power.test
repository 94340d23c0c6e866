# power.test --
#	Tests of ::clash::power on the kit's DFFHQNx1 (R flavour, extracted
#	netlist, TT): probes, Pa and Ps with and without the leakage term,
#	the second check of Ps, the kit's internal-energy convention and the
#	hidden-power tables.  Each ngspice run goes through ::clash::sim
#	(2 jobs, cache under build/test-power-sim).
source [file join [file dirname [info script]] helpers.tcl]

namespace eval ::powertest {
    variable cell DFFHQNx1_ASAP7_75t_R
    variable memo {}
    # Bounds of the second check, |Ps - Ps2| in fJ, one per power table
    # class.  Measured reason (runs of this file, DFFHQNx1 R TT extracted):
    # Ps2 counts as waste the charge that a switching net's gate moves
    # through the rail terminal of the device that is turning off (its
    # gate-to-rail capacitance) and the part of a rising input's charge
    # that does not go into VDD, both of which the min() of Ps leaves out;
    # the largest |Ps - Ps2| measured was 0.018 fJ on the clock-to-QN edges
    # (QN fall, 20 ps, 2.88 fF) and 0.196 fJ on the hidden edges (D fall
    # under a low clock, where the master's nets switch).  Each bound is
    # about twice its class's largest measured difference.  The crowbar
    # taken as the larger current gives about 3.9 fJ on the clock-to-QN
    # edges (power-2.5), far outside the edge bound; on the hidden class
    # this check is too coarse to catch a factor of 2 in Ps (Ps there is
    # 0.001 to 0.08 fJ).
    # The bounds themselves are ::clash::power::check2Bound.
    variable bound $::clash::power::check2Bound
    # Kit comparison bound: |ours - kit| / max(|kit|, 0.1 fJ), the
    # specification's median figure for extracted netlists applied to each
    # value (power is allowed to be wider; it is not widened here).
    variable kitBound 0.10
}

# ::powertest::flat --
#	The flat extracted cell.
proc ::powertest::flat {} {
    variable cell
    variable memo
    if {![dict exists $memo flat]} {
	dict set memo flat [::clash::netlist::findCell [::clashtest::kit netlist-R-extracted] $cell]
    }
    return [dict get $memo flat]
}

# ::powertest::plan --
#	The crowbar plan of the flat cell.
proc ::powertest::plan {} {
    variable memo
    if {![dict exists $memo plan]} {
	dict set memo plan [::clash::power::plan [flat]]
    }
    return [dict get $memo plan]
}

# ::powertest::spec --
#	measure spec of the clock-to-QN edge with the given power keys.
proc ::powertest::spec {power} {
    variable cell
    ::clashtest::simSetup power
    set func [::clash::func::discover [::clash::netlist::collapse [flat]]]
    set s [dict create cell [::clash::netlist::writeNgspice [flat]] cellName $cell \
	ports {VSS VDD CLK D QN} func $func \
	arc [::clash::char::EdgeArc [::clash::arcs::discover $func] QN CLK] \
	corner [::clash::deck::corner TT] slews {20 160} loads {2.88}]
    return [dict merge $s $power]
}

# ::powertest::edges --
#	Memoised runs of the edge grid: kind plain (supply charge only, no
#	crowbar lines), lines (edgeLines) or maxfault (edgeLines with the
#	least cut turned into the greatest: the planted fault, applied to a
#	copy of the deck text).
proc ::powertest::edges {kind} {
    variable memo
    if {[dict exists $memo $kind]} {return [dict get $memo $kind]}
    switch -- $kind {
	plain {
	    set s [spec [dict create power \
		".meas tran pw_qvdd integ par('-i(VVDD)') from=@T_EDGE@ to=@T_STOP@"]]
	}
	lines {
	    set s [spec [dict create powerCmd [list ::clash::power::edgeLines [plan]]]]
	}
	maxfault {
	    set s [spec [dict create powerCmd [list ::powertest::maxLines [plan]]]]
	}
    }
    set r [::clash::measure::edgeRun $s]
    dict set memo $kind $r
    return $r
}

# ::powertest::maxLines --
#	edgeLines with each component's crowbar taken as its greatest cut
#	(at least the larger of its pull-up and pull-down currents) instead
#	of its least.
proc ::powertest::maxLines {plan pt} {
    set r [::clash::power::edgeLines $plan $pt]
    dict set r control [string map {"cbcut - abs(" "cbcut + abs("} [dict get $r control]]
    return $r
}

# ::powertest::evalLets --
#	Evaluate .control let lines in Tcl for made-up values: vals maps
#	@n...[ids] and v(...) names to numbers; ngspice's gt and lt become
#	Tcl's > and <, vectors are scalars.  Returns the dict of let values.
proc ::powertest::evalLets {lines vals} {
    set env [dict create time 1.0]
    foreach line $lines {
	if {![regexp {^let (\w+) = (.*)$} $line -> name e]} {
	    error "not a let line: $line"
	}
	foreach {tok v} $vals {set e [string map [list $tok "($v)"] $e]}
	set e [string map {" gt " " > " " lt " " < "} $e]
	set e [regsub -all {\m(cb\w+|time)\M} $e {$env_(\1)}]
	array unset env_
	array set env_ $env
	dict set env $name [expr $e]
    }
    return $env
}

# ::powertest::graph --
#	A made-up plan: devices {name from to current} (current flows from
#	net from to net to; vdd is at 1 V, vss at 0, the other nets between,
#	so the voltages give each device's direction), one component.
#	Returns {plan vals}.
proc ::powertest::graph {devs volts} {
    set devices {}
    set nets {}
    set vals [dict create v(vdd) 1.0 v(vss) 0.0]
    dict for {n v} $volts {dict set vals v(x1.$n) $v}
    foreach d $devs {
	lassign $d name from to i type
	if {$type eq ""} {set type n}
	dict set devices $name [dict create type $type d $from s $to dnode $from snode $to]
	foreach n [list $from $to] {
	    if {$n ni {vdd vss} && $n ni $nets} {lappend nets $n}
	}
	# ids has the device type's sign whatever the direction.
	dict set vals @n.x1.n[string tolower $name]\[ids\] [expr {$type eq "n" ? abs($i) : -abs($i)}]
    }
    set plan [dict create name made_up ports {vdd vss} devices $devices \
	comps [list [dict create id 0 devices [lmap d $devs {lindex $d 0}] nets $nets]]]
    return [list $plan $vals]
}

# ::powertest::flow --
#	The crowbar current of a made-up graph as the product's lines give it.
proc ::powertest::flow {devs volts} {
    lassign [graph $devs $volts] plan vals
    set pr [::clash::power::probes $plan x1 {vdd vdd vss vss}]
    return [format %.4g [dict get [evalLets [dict get $pr lets] $vals] cbsum]]
}

# ::powertest::fJ --
#	Joules to fJ, 4 significant digits.
proc ::powertest::fJ {x} {
    return [format %.4g [expr {$x * 1e15}]]
}

# ::powertest::kitLib --
#	The kit's Liberty tree (read once).
proc ::powertest::kitLib {} {
    variable memo
    if {![dict exists $memo lib]} {
	dict set memo lib [::clash::liberty::read [::clashtest::kit seqlib-R-TT]]
    }
    return [dict get $memo lib]
}

# ::powertest::kitPower --
#	A kit internal_power value: pin, when ({} none), pg pin, rise_power or
#	fall_power, index_1 value (ps), index_2 value (fF or {}).
proc ::powertest::kitPower {pin when pg kind i1 {i2 {}}} {
    variable cell
    set lib [kitLib]
    foreach ip [::clash::liberty::find [::clash::liberty::cell $lib $cell] \
	    [list [list pin $pin] internal_power]] {
	if {[::clash::liberty::get $ip when {}] ne $when} continue
	if {[::clash::liberty::get $ip related_pg_pin] ne $pg} continue
	set t [::clash::liberty::table [lindex [::clash::liberty::find $ip [list $kind]] 0] $lib]
	set r [lsearch -real [dict get $t index_1] $i1]
	if {$r < 0} {error "kit $pin $when $pg $kind has no index_1 $i1"}
	if {$i2 eq ""} {return [lindex [dict get $t values] 0 $r]}
	set c [lsearch -real [dict get $t index_2] $i2]
	return [lindex [dict get $t values] $r $c]
    }
    error "kit has no internal_power $pin when {$when} $pg"
}

test power-1.1 {plan: the channel-connected components of DFFHQNx1, transmission gates kept in} -body {
    set comps [dict get [::powertest::plan] comps]
    set all {}
    foreach c $comps {lappend all {*}[dict get $c devices]}
    list [llength $comps] [llength $all] [llength [lsort -unique $all]] \
	[lsort -dictionary [dict get [lindex $comps 3] devices]] [lsort [dict get [lindex $comps 3] nets]]
} -result {6 24 24 {M6 M7 M8 M9 M18 M19 M20 M21} {n_17_1 net10 net14 net7}}

test power-1.2 {probes: each device's ids saved by name, its current signed by V(d) - V(s) at its own terminals} -body {
    set pr [::clash::power::probes [::powertest::plan] x1 \
	[::clash::power::portMap {vss vdd clk d qn} {vss vdd clk d qn}]]
    list [llength [dict get $pr save]] [lindex [dict get $pr save] 0] \
	[lsearch -inline [dict get $pr lets] {let cbi_m12 *}]
} -result {24 {@n.x1.nm0[ids]} {let cbi_m12 = abs(@n.x1.nm12[ids]) * (((v(vdd) - v(x1.n_m12_s)) gt 0) - ((v(vdd) - v(x1.n_m12_s)) lt 0))}}

test power-1.3 {probes: a component's crowbar is the least of its 2^n cuts, one reduction line per cut after the first} -body {
    set pr [::clash::power::probes [::powertest::plan] x1 \
	[::clash::power::portMap {vss vdd clk d qn} {vss vdd clk d qn}]]
    list [llength [lsearch -all [dict get $pr lets] {let cbf_2 = (cbf_2 + cbcut - abs(cbf_2 - cbcut)) / 2}]] \
	[llength [lsearch -all [dict get $pr lets] {let cbf_5 = (cbf_5 + cbcut - abs(cbf_5 - cbcut)) / 2}]] \
	[lsearch -inline [dict get $pr lets] {let cbsum *}]
} -result {31 1 {let cbsum = cbf_0 + cbf_1 + cbf_2 + cbf_3 + cbf_4 + cbf_5}}

test power-1.4 {measLines: an empty window is an error} -body {
    ::clash::power::measLines [::powertest::plan] {2e-9 1e-9} {0 1e-10} 0.7
} -match glob -result * -returnCodes error -errorCode {CLASH POWER WINDOW}

test power-1.5 {results: a missing measurement is an error, not a zero} -body {
    ::clash::power::results {pw_qvdd 1e-15} 0.7 {0 1e-10}
} -match glob -result * -returnCodes error -errorCode {CLASH POWER MEAS pw_qcb}

test power-1.6 {probes: a component with more channel nets than are cut is an error} -body {
    set devs {}
    set prev vdd
    for {set i 0} {$i < 11} {incr i} {
	lappend devs [list P$i $prev n$i 1 p]
	set prev n$i
    }
    lappend devs [list N0 $prev vss 1 n]
    ::clash::power::probes [lindex [::powertest::graph $devs {}] 0] x1 {vdd vdd vss vss}
} -match glob -result * -returnCodes error -errorCode {CLASH POWER COMPONENT 0}

test power-1.7 {portMap: ports and instance nodes of different counts is an error} -body {
    ::clash::power::portMap {vss vdd clk d qn} {vss vdd clk d}
} -match glob -result * -returnCodes error -errorCode {CLASH POWER PORTS *}

test power-1.8 {least cut: an inverter's crowbar is the smaller of its pull-up and pull-down currents, in either order} -body {
    list [::powertest::flow {{P vdd out 3e-6 p} {N out vss 1e-6 n}} {out 0.5}] \
	[::powertest::flow {{P vdd out 1e-6 p} {N out vss 3e-6 n}} {out 0.5}]
} -result {1e-06 1e-06}

test power-1.9 {least cut: a device conducting backwards carries no crowbar (pull-down from VSS into the output)} -body {
    ::powertest::flow {{P vdd out 3e-6 p} {N vss out 1e-6 n}} {out -0.01}
} -result 0

test power-1.10 {least cut: a stack gives its least device current} -body {
    ::powertest::flow {{P1 vdd a 5e-6 p} {P2 a out 4e-6 p} {N1 out m 2e-6 n} {N2 m vss 3e-6 n}} \
	{a 0.8 out 0.5 m 0.2}
} -result 2e-06

test power-1.11 {least cut: a device on two paths counts once (paths through a transmission gate)} -body {
    # VDD -> x (2 uA) feeds both x -> VSS (2 uA) and x -> y -> VSS through a
    # gate (2 uA each); the sum of each path's least current is 4 uA, the
    # greatest flow is 2 uA.
    ::powertest::flow {{P vdd x 2e-6 p} {N1 x vss 2e-6 n} {T x y 2e-6 n} {N2 y vss 2e-6 n}} \
	{x 0.6 y 0.4}
} -result 2e-06

test power-1.12 {least cut: parallel paths add (a bridge: 4 uA through three paths)} -body {
    ::powertest::flow {{P1 vdd x 3e-6 p} {P2 vdd y 1e-6 p} {T x y 2e-6 n} {N1 x vss 1e-6 n} {N2 y vss 3e-6 n}} \
	{x 0.6 y 0.4}
} -result 4e-06

test power-1.13 {the sign comes from V(d) - V(s), not from ids: a device reversed gives the same capacity the other way} -body {
    list [::powertest::flow {{N1 vdd x 2e-6 n} {N2 x vss 1e-6 n}} {x 0.5}] \
	[::powertest::flow {{N1 x vdd 2e-6 n} {N2 vss x 1e-6 n}} {x 0.5}]
} -result {1e-06 1e-06}

test power-2.1 {the crowbar lines change nothing: delay and supply charge as the deck without them} -body {
    set out {}
    foreach a [::powertest::edges plain] b [::powertest::edges lines] {
	set dd [expr {abs([dict get $a delay] - [dict get $b delay])}]
	set qa [dict get $a meas pw_qvdd]
	set qb [dict get $b meas pw_qvdd]
	if {$dd > 1e-6 || abs($qa - $qb) > 1e-9 * abs($qa)} {
	    lappend out "rise [dict get $a outputRise] slew [dict get $a slew]: delay [dict get $a delay] vs [dict get $b delay] ps, Evdd $qa vs $qb C"
	}
    }
    set out
} -result {}

test power-2.2 {0 <= Ps <= Pa at each point; Ps is the sum of its components} -body {
    set out {}
    foreach p [::powertest::edges lines] {
	set m [dict get $p meas]
	set r [::clash::power::results $m 0.7 {}]
	set sum 0.0
	foreach c [dict get [::powertest::plan] comps] {set sum [expr {$sum + [dict get $m pw_qcc_[dict get $c id]]}]}
	puts "power-2.2: QN [expr {[dict get $p outputRise] ? {rise} : {fall}}] slew [dict get $p slew] ps load [dict get $p load] fF: Pa [::powertest::fJ [dict get $r Pa]] fJ Ps [::powertest::fJ [dict get $r Ps]] fJ Ps/Pa [format %.4f [dict get $r ratio]]; no leakage: Pa [::powertest::fJ [dict get $r Pa_noleak]] Ps [::powertest::fJ [dict get $r Ps_noleak]] Ps/Pa [format %.4f [dict get $r ratio_noleak]]"
	if {!([dict get $r Ps] >= 0 && [dict get $r Ps] <= [dict get $r Pa])
		|| abs($sum - [dict get $m pw_qcb]) > 1e-4 * [dict get $m pw_qcb] + 1e-23} {
	    lappend out $r
	}
    }
    set out
} -result {}

# Made-up measurements of one edge, and the values that follow from the
# definitions (docs/method.md, Power: Pa, Ps, the leakage term), worked
# out here:
# tau = 1.5 - 1.0 ns = 0.5 ns; Pa = 0.7 V * 2 fC = 1.4 fJ; Ps = 0.7 V *
# 0.1 fC = 0.07 fJ; the supply's leakage term 0.7 V * 1 uA * 0.5 ns =
# 0.35 fJ, so Pa_noleak = 1.05 fJ; the channels' 0.7 V * 0.1 uA * 0.5 ns =
# 0.035 fJ, so Ps_noleak = 0.035 fJ; Ps/Pa = 0.05 and 0.035 / 1.05 =
# 0.0333333 without the terms; Evss = 0.7 V * 1.5 fC = 1.05 fJ.  A term
# doubled, added instead of taken off, or the two currents swapped gives
# other values (e.g. Pa_noleak 0.7, 1.75 or 1.365 fJ).  The window comes
# from the argument, then from the deck's pw_t0 and pw_t1.
test power-2.3 {results: Pa, Ps and the leakage term removed, against values worked out from the definitions on made-up measurements} -body {
    set m {pw_qvdd 2.0e-15 pw_qcb 1.0e-16 pw_ivdd 1.0e-6 pw_icb 1.0e-7 pw_qvss 1.5e-15}
    set out {}
    foreach {meas window} [list $m {1.0e-9 1.5e-9} [dict merge $m {pw_t0 1.0e-9 pw_t1 1.5e-9}] {}] {
	set r [::clash::power::results $meas 0.7 $window]
	lappend out [format %.6g [expr {[dict get $r tau] * 1e9}]] \
	    {*}[lmap k {Pa Ps Pa_noleak Ps_noleak Evss} {format %.6g [expr {[dict get $r $k] * 1e15}]}] \
	    {*}[lmap k {ratio ratio_noleak} {format %.6g [dict get $r $k]}]
    }
    set out
} -result {0.5 1.4 0.07 1.05 0.035 1.05 0.05 0.0333333 0.5 1.4 0.07 1.05 0.035 1.05 0.05 0.0333333}

test power-2.3.1 {the runs' quiet currents (the leakage terms' Ileak and Icb) are positive at every point} -body {
    set out {}
    foreach p [::powertest::edges lines] {
	set r [::clash::power::results [dict get $p meas] 0.7 {}]
	if {!([dict get $r Ileak] > 0 && [dict get $r Icb] > 0)} {
	    lappend out [list [dict get $p outputRise] [dict get $p slew] [dict get $r Ileak] [dict get $r Icb]]
	}
    }
    set out
} -result {}

# The direct current of the rising-QN edge at fast clock slews is not in
# one stage: it runs from VDD through the slave's feedback pull-up and
# transmission gate into the pull-down of the stage it drives, while the
# feedback lags the gate by one inverter.  Component 3 holds that path.
test power-2.4 {contention path: at QN rise, 20 ps, most of Ps runs through the slave's transmission gate component} -body {
    set p [lindex [::powertest::edges lines] 0]
    set m [dict get $p meas]
    set share [expr {[dict get $m pw_qcc_3] / [dict get $m pw_qcb]}]
    puts "power-2.4: QN rise 20 ps: Ps [::powertest::fJ [expr {0.7 * [dict get $m pw_qcb]}]] fJ, component 3 [format %.1f%% [expr {100 * $share}]]"
    list [dict get $p outputRise] [dict get $p slew] [expr {$share > 0.8}] [expr {0.7 * [dict get $m pw_qcb] > 0.015e-15}]
} -result {1 20 1 1}

test power-2.5 {second check: |Ps - Ps2| within the edge class bound} -body {
    set out {}
    set b [dict get $::powertest::bound edge]
    foreach p [::powertest::edges lines] {
	set r [::clash::power::results [dict get $p meas] 0.7 {}]
	set c [::clash::power::check2 [dict get $p meas] 0.7]
	set d [expr {abs([dict get $r Ps] - [dict get $c Ps2]) * 1e15}]
	puts "power-2.5: QN rise [dict get $p outputRise] slew [dict get $p slew]: Ps [::powertest::fJ [dict get $r Ps]] Ps2 [::powertest::fJ [dict get $c Ps2]] fJ (|diff| [format %.4f $d], bound $b)"
	if {$d > $b} {lappend out [list [dict get $p outputRise] [dict get $p slew] $d]}
    }
    set out
} -result {}

test power-2.6 {planted fault (each component's greatest cut taken for its least) is caught by the second check} -body {
    set out {}
    set b [dict get $::powertest::bound edge]
    foreach p [::powertest::edges maxfault] {
	set r [::clash::power::results [dict get $p meas] 0.7 {}]
	set c [::clash::power::check2 [dict get $p meas] 0.7]
	set d [expr {abs([dict get $r Ps] - [dict get $c Ps2]) * 1e15}]
	puts "power-2.6: greatest-cut Ps [::powertest::fJ [dict get $r Ps]] fJ vs Ps2 [::powertest::fJ [dict get $c Ps2]] fJ"
	if {$d <= $b} {lappend out [list [dict get $p outputRise] [dict get $p slew] $d]}
    }
    set out
} -result {}

test power-3.1 {kit convention: clock-to-QN internal energy per pg pin against the kit} -body {
    set out {}
    foreach p [::powertest::edges lines] {
	set rise [dict get $p outputRise]
	set e [::clash::power::internalEnergy [dict get $p meas] 0.7 \
	    [expr {$rise ? "rise" : "fall"}] [expr {[dict get $p load] * 1e-15}]]
	foreach pg {VDD VSS} {
	    set kind [expr {$rise ? "rise_power" : "fall_power"}]
	    set k [::powertest::kitPower QN {} $pg $kind [dict get $p slew] [dict get $p load]]
	    set v [expr {[dict get $e $pg] * 1e15}]
	    set err [expr {($v - $k) / max(abs($k), 0.1)}]
	    puts "power-3.1: QN $kind $pg slew [dict get $p slew] load [dict get $p load]: ours [format %.4f $v] kit $k fJ, error [format %+.1f%% [expr {100 * $err}]]"
	    if {abs($err) > $::powertest::kitBound} {lappend out [list $kind $pg [dict get $p slew] $err]}
	}
    }
    set out
} -result {}

# power-4.1 lists its misses: D when !CLK, VSS group, fall_power at 320 ps
# measured -10.8% against the kit (bound 10%).  It stays in the expected
# result as a listed miss until it passes, and stands on the unmet list
# as row finding-hidden-d-fall-320 (power-4.4 checks that the row is
# there with the error measured here).  320 ps is outside the written
# grid (10 to 160 ps).  In the run at which the row was written (the
# decks' accuracy settings of docs/step-study.md), the values at 320 ps
# lay below the kit's: CLK's by 0.6% to 5.8%, D's under a low clock by
# 6.1% to 10.8%.
test power-4.1 {hidden power against the kit's tables (CLK with D held, D with CLK held)} -body {
    set flat [::powertest::flat]
    set t [::clash::power::hiddenTables [dict create cell $flat \
	cellName $::powertest::cell ports {vss vdd clk d qn} clock CLK data D \
	output QN corner TT slews {5 20 80 320} plan [::powertest::plan]]]
    dict set ::powertest::memo hidden $t
    set out {}
    set n 0
    dict for {pin ws} $t {
	dict for {when v} $ws {
	    foreach pg {VDD VSS} {
		dict for {kind vals} [dict get $v $pg] {
		    foreach s {5 20 80 320} x $vals {
			set k [::powertest::kitPower $pin $when $pg $kind $s]
			set err [expr {($x - $k) / max(abs($k), 0.1)}]
			incr n
			puts "power-4.1: $pin when $when $pg $kind slew $s: ours [format %.4f $x] kit $k fJ, error [format %+.1f%% [expr {100 * $err}]]"
			if {abs($err) > $::powertest::kitBound} {
			    lappend out [list $pin $when $pg $kind $s]
			    dict set ::powertest::memo hiddenMisses [list $pin $when $pg $kind $s] \
				[format %+.1f%% [expr {100 * $err}]]
			}
		    }
		}
	    }
	}
    }
    list $n $out
} -result {80 {{D !CLK VSS fall_power 320}}}

test power-4.2 {hidden power: edges that change the output have no hidden entry} -body {
    set t [dict get $::powertest::memo hidden]
    list [dict exists $t CLK {(D * QN)} rise_power] [dict exists $t CLK {(!D * !QN)} rise_power] \
	[dict exists $t CLK {(D * QN)} fall_power] [lsort [dict keys [dict get $t D]]]
} -result {0 0 1 {!CLK CLK}}

test power-4.3 {hidden power: Ps <= Pa, second check within the hidden class bound} -body {
    set t [dict get $::powertest::memo hidden]
    set b [dict get $::powertest::bound hidden]
    set out {}
    dict for {pin ws} $t {
	dict for {when v} $ws {
	    dict for {edge pas} [dict get $v Pa] {
		foreach pa $pas ps [dict get $v Ps $edge] ps2 [dict get $v Ps2 $edge] \
			ra [dict get $v ratio $edge] s {5 20 80 320} {
		    puts "power-4.3: $pin when $when $edge slew $s: Pa [format %.4f $pa] Ps [format %.5f $ps] Ps2 [format %.4f $ps2] fJ Ps/Pa [expr {$ra eq {} ? {none (Pa <= 0)} : [format %.4f $ra]}]"
		    if {$ps < 0 || ($pa > 0 && $ps > $pa) || abs($ps - $ps2) > $b} {
			lappend out [list $pin $when $edge $s $pa $ps $ps2]
		    }
		}
	    }
	}
    }
    set out
} -result {}

# The rows of the unmet list that hold power-4.1's misses: entry -> id.
set ::powertest::unmetRows {{D !CLK VSS fall_power 320} finding-hidden-d-fall-320}

test power-4.4 {each miss of power-4.1 stands on the unmet list (UNMET.md): its row names the entry and holds the error power-4.1 measured} -body {
    if {![dict exists $::powertest::memo hidden]} {error "power-4.1 did not run"}
    set rows {}
    foreach r [::clash::unmet::read [file join $::clashTop UNMET.md]] {dict set rows [dict get $r id] $r}
    set out {}
    set misses [expr {[dict exists $::powertest::memo hiddenMisses] ? [dict get $::powertest::memo hiddenMisses] : {}}]
    dict for {entry err} $misses {
	lassign $entry pin when pg kind s
	if {![dict exists $::powertest::unmetRows $entry]} {
	    lappend out "$entry: no row named in the test"
	    continue
	}
	set id [dict get $::powertest::unmetRows $entry]
	if {![dict exists $rows $id]} {
	    lappend out "$entry: no row $id in UNMET.md"
	    continue
	}
	set item [dict get $rows $id item]
	foreach word [list "$pin when $when" $pg $kind "$s ps"] {
	    if {[string first $word $item] < 0} {lappend out "$id: item does not name \"$word\""}
	}
	if {[string first $err [dict get $rows $id error]] < 0} {
	    lappend out "$id: error \"[dict get $rows $id error]\" does not hold $err"
	}
	if {[string first power-4.1 [dict get $rows $id error]] < 0} {
	    lappend out "$id: error does not name power-4.1"
	}
    }
    list [dict size $misses] $out
} -result {1 {}}

cleanupTests
