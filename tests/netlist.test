# netlist.test --
#	The netlist reader: the kit's plain and extracted netlists, the
#	ngspice form, and bad input naming file and line.
source [file join [file dirname [info script]] helpers.tcl]

set cellName DFFHQNx1_ASAP7_75t_R
set ext [::clash::netlist::read [::clashtest::kit netlist-R-extracted]]
set pln [::clash::netlist::read [::clashtest::kit netlist-R-plain]]

# Topology signature: for each device its type, fins and the sorted
# types of the devices sharing its gate net, independent of net names.
proc sig {cell} {
    set gates {}
    foreach d [dict get $cell devices] {dict lappend gates [dict get $d g] [dict get $d type]}
    set out {}
    foreach d [dict get $cell devices] {
	lappend out [list [dict get $d type] [dict get $d nfin] \
	    [lsort [dict get $gates [dict get $d g]]] \
	    [expr {[dict get $d s] in {vdd vss}}] [expr {[dict get $d d] in {vdd vss}}]]
    }
    # source/drain order differs between the two netlists
    return [lsort [lmap x $out {lreplace $x 3 4 [expr {[lindex $x 3] || [lindex $x 4]}]}]]
}

test netlist-1.1 {extracted netlist: cell found, kit port order, 24 transistors} {
    set flat [::clash::netlist::flatten $ext $cellName]
    list [dict get $flat ports] [llength [dict get $flat devices]] [expr {[llength [dict get $flat res]] > 100}]
} {{vss vdd clk d qn} 24 1}

test netlist-1.2 {plain netlist: same cell, its own port order} {
    set flat [::clash::netlist::flatten $pln $cellName]
    list [dict get $flat ports] [llength [dict get $flat devices]] [llength [dict get $flat res]]
} {{clk d qn vdd vss} 24 0}

test netlist-1.3 {collapsing the parasitic networks gives the plain netlist's topology} {
    set a [::clash::netlist::collapse [::clash::netlist::flatten $ext $cellName]]
    set b [::clash::netlist::collapse [::clash::netlist::flatten $pln $cellName]]
    expr {[sig $a] eq [sig $b]}
} 1

test netlist-1.4 {collapsed nets: ports keep their names, 12 internal nets like the plain netlist} {
    set a [::clash::netlist::collapse [::clash::netlist::flatten $ext $cellName]]
    set b [::clash::netlist::collapse [::clash::netlist::flatten $pln $cellName]]
    set na {}; set nb {}
    foreach d [dict get $a devices] {foreach t {d g s} {dict set na [dict get $d $t] 1}}
    foreach d [dict get $b devices] {foreach t {d g s} {dict set nb [dict get $d $t] 1}}
    list [llength [dict keys $na]] [llength [dict keys $nb]] [expr {"clk" in [dict keys $na]}]
} {17 17 1}

test netlist-2.1 {extracted-style input: repeated header, annotations, continuation} {
    set lib [::clash::netlist::read [::clashtest::case extracted_inv.sp]]
    set flat [::clash::netlist::flatten $lib INVx]
    set c [::clash::netlist::collapse $flat]
    lmap d [dict get $c devices] {list [dict get $d name] [dict get $d d] [dict get $d g]}
} {{M0 y a} {M1 y a}}

test netlist-2.2 {ngspice form: N names, no w=, 1e-05 ohm raised to 1e-3 ohm} {
    set lib [::clash::netlist::read [::clashtest::case extracted_inv.sp]]
    set text [::clash::netlist::writeNgspice [::clash::netlist::flatten $lib INVx]]
    list [regexp -line {^NM0 n_y_d a vss vss nmos_rvt l=2e-08 nfin=1$} $text] \
	[regexp -nocase {\sw=} $text] [regexp -line {^R\S+ \S+ \S+ (0.001|1e-3)$} $text] \
	[regexp -line {^R\S+ \S+ \S+ 5.5$} $text] [regexp -line {^\.subckt INVx vss vdd a y$} $text]
} {1 0 1 1 1}

test netlist-2.3 {ngspice form of the kit cell: every transistor line starts with N} {
    set text [::clash::netlist::writeNgspice [::clash::netlist::flatten $ext $cellName]]
    list [llength [regexp -all -inline -line {^N\S+ } $text]] [regexp -line {^M} $text]
} {24 0}

test netlist-3.1 {truncated file: error names file and line} -body {
    ::clash::netlist::read [::clashtest::case bad_truncated.sp]
} -returnCodes error -errorCode {CLASH NETLIST TRUNCATED *} -match glob -result {*bad_truncated.sp:2: subckt INVt has no .ends*}

test netlist-3.2 {unknown device kind: error names file and line} -body {
    ::clash::netlist::read [::clashtest::case bad_device.sp]
} -returnCodes error -errorCode {CLASH NETLIST DEVICE *} -match glob -result {*bad_device.sp:4: unknown device "Q1"}

test netlist-3.3 {unknown model: error names file and line} -body {
    ::clash::netlist::collapse [::clash::netlist::flatten \
	[::clash::netlist::read [::clashtest::case bad_model.sp]] INVm]
} -returnCodes error -errorCode {CLASH NETLIST DEVICE *} -match glob -result {*bad_model.sp:4: transistor MP1 uses unknown model "pmos_nokit"}

test netlist-3.4 {missing subckt} -body {
    ::clash::netlist::flatten $pln NOSUCHCELL_ASAP7_75t_R
} -returnCodes error -errorCode {CLASH NETLIST MISSING *} -match glob -result {*no subckt "NOSUCHCELL_ASAP7_75t_R"*}

test netlist-3.5 {missing file: the error names it} -body {
    ::clash::netlist::read [file join [::clashtest::tmpdir netlist] none.sp]
} -returnCodes error -errorCode {CLASH NETLIST OPEN *} -match glob -result {*none.sp: no such netlist file}

test netlist-3.6 {instance of an unknown subckt names file and line} -body {
    set d [::clashtest::tmpdir netlist]
    set f [open $d/x.sp w]; puts $f ".subckt A a b\nx1 a b NOPE\n.ends"; close $f
    ::clash::netlist::flatten [::clash::netlist::read $d/x.sp] A
} -returnCodes error -errorCode {CLASH NETLIST MISSING *} -match glob -result {*x.sp:2: instance x1 calls unknown subckt "nope"}

test netlist-4.1 {kit path of a flavour; a wrong flavour is an error} -body {
    list [file tail [::clash::netlist::kitPath SL extracted]] [file tail [::clash::netlist::kitPath L plain]]
} -result {asap7sc7p5t_28_SL.sp asap7sc7p5t_28_L.cdl}

test netlist-4.2 {kit path: nokit flavour} -body {
    ::clash::netlist::kitPath nokit extracted
} -returnCodes error -errorCode {CLASH KIT FLAVOUR} -result {unknown flavour "nokit" (R, L or SL)}

cleanupTests
