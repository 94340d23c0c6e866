# ccc.test --
#	Channel-connected components, inverters, transmission gates, clocked
#	inverters, storage loops, clocks and stages: on the small netlists in
#	tests/cases and on the kit's DFFHQNx1 (extracted and plain netlists).
source [file join [file dirname [info script]] helpers.tcl]

namespace eval ::ccctest {
    variable kit {}
}

# ::ccctest::cell --
#	The collapsed cell of a case file (its only subckt) or of a kit cell:
#	cell tg_latch.sp, or cell netlist-R-extracted DFFHQNx1_ASAP7_75t_R.
#	The kit's netlists are read once per file (the extracted one takes
#	about 3 s).
proc ::ccctest::cell {what {name {}}} {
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
    return [::clash::netlist::collapse [::clash::netlist::flatten $lib $name]]
}

# ::ccctest::kinds --
#	The component kinds of a cell, sorted.
proc ::ccctest::kinds {cell} {
    return [lsort [lmap c [::clash::ccc::partition $cell] {dict get $c kind}]]
}

# ::ccctest::summary --
#	classify's result without device names: counts, loops, clocks.
proc ::ccctest::summary {cell} {
    set k [::clash::ccc::classify $cell]
    return [list [llength [dict get $k inverters]] [llength [dict get $k tgs]] \
	[llength [dict get $k clocked_inverters]] [dict get $k loops] [dict get $k clocks]]
}

set ::ccctest::dff DFFHQNx1_ASAP7_75t_R

test ccc-1.1 {inverter: one component, kind inverter, its stage} -body {
    set c [::ccctest::cell inverter.sp]
    list [::clash::ccc::partition $c] [::clash::ccc::stages $c]
} -result {{{id 0 devices {MN1 MP1} inputs a outputs y nets y kind inverter}} {{name y out y pu MP1 pd MN1}}}

test ccc-1.2 {nand2: series n stack, parallel p devices} -body {
    set c [::ccctest::cell nand2.sp]
    set p [lindex [::clash::ccc::partition $c] 0]
    list [dict get $p kind] [dict get $p inputs] [dict get $p outputs] [::clash::ccc::stages $c]
} -result {nand {a b} y {{name y out y pu {MP1 MP2} pd MN2}}}

test ccc-1.3 {port directions: inputs, outputs, none floating} -body {
    ::clash::ccc::ports [::ccctest::cell ms_flop.sp]
} -result {inputs {d clk} outputs q floating {}}

test ccc-1.4 {a port on no transistor is floating} -body {
    ::clash::ccc::ports [::ccctest::cell bad_float.sp]
} -result {inputs {clk d} outputs {} floating q}

test ccc-2.1 {TG latch: two TGs, loop x-xb-xf, clock with both phases} -body {
    ::ccctest::summary [::ccctest::cell tg_latch.sp]
} -result {6 2 0 {{x xb xf}} {clk {clk clk clkb clk clkn !clk}}}

test ccc-2.2 {TG latch: the TGs' gates and the ends they drive} -body {
    set c [::ccctest::cell tg_latch.sp]
    list [dict get [::clash::ccc::classify $c] tgs] \
	[lmap p [::clash::ccc::partition $c] {
	    if {[dict get $p kind] ne "tg"} continue
	    dict get $p outputs
	}]
} -result {{{a dn b x ngate clkb pgate clkn devices {MN4 MP4}} {a x b xf ngate clkn pgate clkb devices {MN7 MP7}}} {x x}}

test ccc-2.3 {C2MOS latch: two clocked inverters, the data and the feedback one} -body {
    set k [::clash::ccc::classify [::ccctest::cell c2mos_latch.sp]]
    list [lmap ci [dict get $k clocked_inverters] {dict remove $ci devices}] [dict get $k loops]
} -result {{{in d out x clockp clkn clockn clkb} {in xb out x clockp clkb clockn clkn}} {{x xb}}}

test ccc-2.4 {negative latch: the data port on a TG is an input and bounds the component} -body {
    set c [::ccctest::cell neg_latch.sp]
    list [dict get [::clash::ccc::ports $c] inputs] [::ccctest::summary $c] [::ccctest::kinds $c]
} -result {{clkn d} {4 1 1 {{x xb}} {clkn {ckb clkn ckn !clkn clkn clkn}}} {clocked_inverter inverter inverter inverter inverter tg}}

test ccc-2.5 {master-slave flop: three TGs, one clocked inverter, two loops} -body {
    ::ccctest::summary [::ccctest::cell ms_flop.sp]
} -result {7 3 1 {{m mb mf} {s sb}} {clk {clk clk clkb clk clkn !clk}}}

test ccc-3.1 {kit DFFHQNx1, extracted: components} -body {
    ::ccctest::kinds [::ccctest::cell netlist-R-extracted $::ccctest::dff]
} -result {clocked_inverter complex inverter inverter inverter inverter inverter tg}

test ccc-3.2 {kit DFFHQNx1, extracted: TG net7-net10, clocked inverters, loops, clocks} -body {
    set k [::clash::ccc::classify [::ccctest::cell netlist-R-extracted $::ccctest::dff]]
    list [dict get $k tgs] [lmap ci [dict get $k clocked_inverters] {dict remove $ci devices}] \
	[dict get $k loops] [dict get $k clocks]
} -result {{{a net10 b net7 ngate net6 pgate net4 devices {M7 M19}}} {{in d out net8 clockp net6 clockn net4} {in net7 out net8 clockp net4 clockn net6} {in net9 out net10 clockp net6 clockn net4}} {{net10 net9} {net7 net8}} {clk {clk clk net4 !clk net6 clk}}}

test ccc-3.3 {kit DFFHQNx1, extracted: the TG drives the slave (net10)} -body {
    lmap p [::clash::ccc::partition [::ccctest::cell netlist-R-extracted $::ccctest::dff]] {
	if {[dict get $p kind] ne "tg"} continue
	list [dict get $p devices] [dict get $p inputs] [dict get $p outputs]
    }
} -result {{{M7 M19} {net4 net6} net10}}

test ccc-3.4 {kit DFFHQNx1, plain: same structure with the named nets} -body {
    set c [::ccctest::cell netlist-R-plain $::ccctest::dff]
    list [::ccctest::kinds $c] [::ccctest::summary $c]
} -result {{clocked_inverter complex inverter inverter inverter inverter inverter tg} {5 1 3 {{mh ms} {sh ss}} {clk {clk clk clkb clk clkn !clk}}}}

test ccc-3.5 {kit DFFHQNx1, extracted: the seven stages, every device at most once} -body {
    set st [::clash::ccc::stages [::ccctest::cell netlist-R-extracted $::ccctest::dff]]
    set devs [concat {*}[lmap s $st {concat [dict get $s pu] [dict get $s pd]}]]
    list [lmap s $st {dict get $s out}] [lsearch -inline $st {name qn *}] \
	[expr {[llength $devs] == [llength [lsort -unique $devs]]}]
} -result {{net4 net6 net8 net7 net10 net9 qn} {name qn out qn pu M23 pd M11} 1}

test ccc-3.6 {kit DFFHQNx1, plain: the master stage's pull-up and pull-down} -body {
    lsearch -inline [::clash::ccc::stages [::ccctest::cell netlist-R-plain $::ccctest::dff]] {name mh *}
} -result {name mh out mh pu {MM11 MM3} pd {MM8 MM5}}

test ccc-4.1 {kit DFFLQNx1 and the latches: loops and clocks} -body {
    lmap n {DFFLQNx1 DHLx1 DLLx1} {
	set k [::clash::ccc::classify [::ccctest::cell netlist-R-plain ${n}_ASAP7_75t_R]]
	list $n [llength [dict get $k loops]] [dict keys [dict get $k clocks]]
    }
} -result {{DFFLQNx1 2 clk} {DHLx1 1 clk} {DLLx1 1 clk}}

cleanupTests
