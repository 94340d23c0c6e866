# gates-tools.test --
#	The two tool gates on Liberty files: OpenSTA must read a library
#	(and SPEF / SDF files) with no error or warning, and Yosys must map
#	every flop of a small design onto the library's cells.  Each gate has
#	a passing case on a small made-up library (tests/cases/dff_test.lib)
#	and cases that must fail: input removed, input garbled, a library
#	OpenSTA warns about, a tool missing, a tool that stops early or
#	prints what the gate does not understand; for Yosys a library with no
#	flop and a design whose flops only partly map.
#	Group 3 maps the latches of tests/cases/latches.v (two with the enable
#	active high, one active low) onto the library under test: env CLASH_LIB
#	(as gates-lib.test; else $CLASH_OUT/clash_R_TT.lib, else
#	build/clash_R_TT.lib), which must hold DHLx1_ASAP7_75t_R and
#	DLLx1_ASAP7_75t_R.  A CLASH_LIB without them fails group 3 with the
#	gate's message; nothing is skipped.  The planted libraries of group 3
#	are CLASH_LIB with cells removed, renamed or an enable inverted,
#	written under build/test.
source [file join [file dirname [info script]] helpers.tcl]

namespace eval ::gatetest {}

# ::gatetest::put --
#	Write text to dir/name; returns the path.
proc ::gatetest::put {dir name text} {
    set file [file join $dir $name]
    set f [open $file w]
    puts -nonewline $f $text
    close $f
    return $file
}

# ::gatetest::variant --
#	The test library with string map applied, written to dir/name; the
#	map must change the text (so a variant never silently equals the
#	original).
proc ::gatetest::variant {dir name map} {
    set f [open [::clashtest::case dff_test.lib] r]
    set text [read $f]
    close $f
    set new [string map $map $text]
    if {$new eq $text} {
	error "variant $name: the map changed nothing"
    }
    return [put $dir $name $new]
}

# ::gatetest::script --
#	An executable shell script dir/name standing in for a tool.
proc ::gatetest::script {dir name body} {
    set file [put $dir $name "#!/bin/sh\n$body\n"]
    file attributes $file -permissions 0755
    return $file
}

# ::gatetest::has --
#	1 where some problem matches the glob pattern.
proc ::gatetest::has {problems pattern} {
    return [expr {[lsearch -glob $problems $pattern] >= 0}]
}

set ::gatetest::lib [::clashtest::case dff_test.lib]

#
# 1. OpenSTA reads the library
#

test gates-1.1 {OpenSTA: the small test library reads clean} {
    set d [::clashtest::tmpdir gates-1.1]
    ::clash::liberty::staRead $::gatetest::lib -dir $d
} {}

test gates-1.2 {OpenSTA: the kit's SEQ RVT TT library reads clean} {
    set d [::clashtest::tmpdir gates-1.2]
    ::clash::liberty::staRead [::clashtest::kit seqlib-R-TT] -dir $d
} {}

test gates-1.3 {OpenSTA: the library file removed is an error, not a pass} -body {
    set d [::clashtest::tmpdir gates-1.3]
    set f [::gatetest::variant $d gone.lib {0.3 0.31}]
    file delete $f
    ::clash::liberty::staRead $f -dir [file join $d run]
} -returnCodes error -errorCode {CLASH STA INPUT *} -match glob \
    -result {Liberty file "*gone.lib" is missing or unreadable}

test gates-1.4 {OpenSTA: a garbled library (a brace too many) fails with its syntax error} {
    set d [::clashtest::tmpdir gates-1.4]
    set f [::gatetest::variant $d garbled.lib [list "pin (CLK) \{" "pin (CLK) \{\{"]]
    set p [::clash::liberty::staRead $f -dir [file join $d run]]
    list [::gatetest::has $p "*syntax error*"] [::gatetest::has $p "*not read*"]
} {1 1}

test gates-1.5 {OpenSTA: a truncated library fails} {
    set d [::clashtest::tmpdir gates-1.5]
    set f [open $::gatetest::lib r]
    set lines [split [read $f] \n]
    close $f
    set f [::gatetest::put $d trunc.lib [join [lrange $lines 0 89] \n]]
    expr {[llength [::clash::liberty::staRead $f -dir [file join $d run]]] > 0}
} 1

test gates-1.6 {OpenSTA: a table row one value short makes OpenSTA warn: fails} {
    set d [::clashtest::tmpdir gates-1.6]
    set f [::gatetest::variant $d short.lib {{values ("40, 46, 70",} {values ("40, 46",}}]
    set p [::clash::liberty::staRead $f -dir [file join $d run]]
    list [llength $p] [::gatetest::has $p "OpenSTA: Warning*row has 2 columns but axis has 3*"]
} {1 1}

test gates-1.7 {OpenSTA: an unknown timing_type makes OpenSTA warn: fails} {
    set d [::clashtest::tmpdir gates-1.7]
    set f [::gatetest::variant $d ttype.lib {{timing_type : hold_rising;} {timing_type : hold_risin;}}]
    set p [::clash::liberty::staRead $f -dir [file join $d run]]
    ::gatetest::has $p "OpenSTA: Warning*unknown timing_type hold_risin*"
} 1

test gates-1.8 {OpenSTA: a related_pin that is no pin of the cell: fails} {
    set d [::clashtest::tmpdir gates-1.8]
    set f [::gatetest::variant $d rpin.lib {{related_pin : "CLK";} {related_pin : "CLKX";}}]
    set p [::clash::liberty::staRead $f -dir [file join $d run]]
    ::gatetest::has $p "OpenSTA: Warning*CLKX not found*"
} 1

test gates-1.9 {OpenSTA: a library without cells fails} {
    set d [::clashtest::tmpdir gates-1.9]
    set tree [::clash::liberty::read $::gatetest::lib]
    set empty [lreplace $tree 3 3 [lsearch -all -inline -not -index 0 [lindex $tree 3] cell]]
    set f [::gatetest::put $d empty.lib [::clash::liberty::write $empty]]
    ::clash::liberty::staRead $f -dir [file join $d run]
} {{the library holds no cells}}

test gates-1.10 {OpenSTA missing from PATH: an error, not a pass} -body {
    set d [::clashtest::tmpdir gates-1.10]
    ::clash::liberty::staRead $::gatetest::lib -dir $d -sta clash_no_such_sta
} -returnCodes error -errorCode {CLASH STA TOOL} -match glob -result {*not on PATH*}

test gates-1.11 {OpenSTA stand-in that prints nothing (stops early): a crash error} -body {
    set d [::clashtest::tmpdir gates-1.11]
    set fake [::gatetest::script $d fake_sta {exit 0}]
    ::clash::liberty::staRead $::gatetest::lib -dir [file join $d run] -sta $fake
} -returnCodes error -errorCode {CLASH STA CRASH *} -match glob \
    -result {sta stopped before the end of its script*}

test gates-1.12 {OpenSTA output line the gate does not know: a problem} {
    set d [::clashtest::tmpdir gates-1.12]
    set fake [::gatetest::script $d fake_sta {echo "something unexpected"; exec sta "$@"}]
    ::clash::liberty::staRead $::gatetest::lib -dir [file join $d run] -sta $fake
} {{OpenSTA: something unexpected}}

test gates-1.13 {OpenSTA: a non-zero exit after a clean read is a problem} {
    set d [::clashtest::tmpdir gates-1.13]
    set fake [::gatetest::script $d fake_sta {sta "$@"; exit 3}]
    ::clash::liberty::staRead $::gatetest::lib -dir [file join $d run] -sta $fake
} {{sta exited with code 3}}

test gates-1.14 {OpenSTA: an unknown option is an error} -body {
    ::clash::liberty::staRead $::gatetest::lib -nosuch 1
} -returnCodes error -errorCode {CLASH STA ARGS -nosuch} -match glob -result {unknown option "-nosuch"*}

#
# 1.2x SPEF and SDF through the same gate (netlist tests/cases/one_dff.v)
#

set ::gatetest::spef {*SPEF "IEEE 1481-1998"
*DESIGN "one_dff"
*DATE "test"
*VENDOR "clash test"
*PROGRAM "written by gates-tools.test"
*VERSION "0"
*DESIGN_FLOW "NETLIST_TYPE_VERILOG"
*DIVIDER /
*DELIMITER :
*BUS_DELIMITER [ ]
*T_UNIT 1 PS
*C_UNIT 1 FF
*R_UNIT 1 KOHM
*L_UNIT 1 HENRY

*PORTS
clk I
d I
qn O

*D_NET qn 1.5
*CONN
*P qn O
*I u1:QN O
*CAP
1 qn 0.7
2 u1:QN 0.8
*RES
1 u1:QN qn 0.1
*END
}

set ::gatetest::sdf {(DELAYFILE
  (SDFVERSION "3.0")
  (DESIGN "one_dff")
  (TIMESCALE 1ps)
  (CELL
    (CELLTYPE "DFFHQNx1_ASAP7_75t_R")
    (INSTANCE u1)
    (DELAY
      (ABSOLUTE
        (IOPATH (posedge CLK) QN (45:45:45) (42:42:42))
      )
    )
  )
)
}

test gates-1.20 {OpenSTA: netlist, SPEF and SDF read clean} {
    set d [::clashtest::tmpdir gates-1.20]
    set spef [::gatetest::put $d one.spef $::gatetest::spef]
    set sdf [::gatetest::put $d one.sdf $::gatetest::sdf]
    ::clash::liberty::staRead $::gatetest::lib -verilog [::clashtest::case one_dff.v] \
	-top one_dff -spef $spef -sdf $sdf -dir [file join $d run]
} {}

test gates-1.21 {OpenSTA: a SPEF naming an instance that is not there fails} {
    set d [::clashtest::tmpdir gates-1.21]
    set spef [::gatetest::put $d bad.spef [string map {u1:QN u9:QN} $::gatetest::spef]]
    set p [::clash::liberty::staRead $::gatetest::lib -verilog [::clashtest::case one_dff.v] \
	-top one_dff -spef $spef -dir [file join $d run]]
    ::gatetest::has $p "OpenSTA: Warning*u9*not found*"
} 1

test gates-1.22 {OpenSTA: an SDF naming a port that is not there fails} {
    set d [::clashtest::tmpdir gates-1.22]
    set sdf [::gatetest::put $d bad.sdf [string map {{posedge CLK} {posedge CLKZ}} $::gatetest::sdf]]
    set p [::clash::liberty::staRead $::gatetest::lib -verilog [::clashtest::case one_dff.v] \
	-top one_dff -sdf $sdf -dir [file join $d run]]
    ::gatetest::has $p "OpenSTA: Warning*CLKZ not found*"
} 1

test gates-1.23 {OpenSTA: a garbled SPEF fails} {
    set d [::clashtest::tmpdir gates-1.23]
    set spef [::gatetest::put $d garbled.spef [string map {*CONN *CONNX} $::gatetest::spef]]
    set p [::clash::liberty::staRead $::gatetest::lib -verilog [::clashtest::case one_dff.v] \
	-top one_dff -spef $spef -dir [file join $d run]]
    expr {[llength $p] > 0}
} 1

test gates-1.24 {OpenSTA: a SPEF file removed is an error} -body {
    set d [::clashtest::tmpdir gates-1.24]
    ::clash::liberty::staRead $::gatetest::lib -verilog [::clashtest::case one_dff.v] \
	-top one_dff -spef [file join $d none.spef] -dir [file join $d run]
} -returnCodes error -errorCode {CLASH STA INPUT *} -match glob -result {SPEF file *none.spef* is missing or unreadable}

test gates-1.25 {OpenSTA: SPEF without a netlist to link is an error} -body {
    set d [::clashtest::tmpdir gates-1.25]
    set spef [::gatetest::put $d one.spef $::gatetest::spef]
    ::clash::liberty::staRead $::gatetest::lib -spef $spef -dir [file join $d run]
} -returnCodes error -errorCode {CLASH STA ARGS} -match glob -result {SPEF and SDF files need*}

#
# 2. Yosys maps a small design's flops onto the library
#

test gates-2.1 {Yosys: shift4's four flops all map onto the test library's flop} {
    set d [::clashtest::tmpdir gates-2.1]
    set r [::clash::liberty::yosysMap $::gatetest::lib [::clashtest::case shift4.v] shift4 -dir $d]
    list [dict get $r flops] [dict get $r mapped] [dict get $r left] [dict get $r cells] \
	[::clash::liberty::yosysProblems $r]
} {4 4 0 DFFHQNx1_ASAP7_75t_R {}}

test gates-2.2 {Yosys: shift4 maps onto the kit's SEQ RVT TT library too} {
    set d [::clashtest::tmpdir gates-2.2]
    set r [::clash::liberty::yosysMap [::clashtest::kit seqlib-R-TT] [::clashtest::case shift4.v] shift4 -dir $d]
    list [dict get $r flops] [dict get $r mapped] [dict get $r left] [::clash::liberty::yosysProblems $r]
} {4 4 0 {}}

test gates-2.3 {Yosys: the library file removed is an error, not a pass} -body {
    set d [::clashtest::tmpdir gates-2.3]
    set f [::gatetest::variant $d gone.lib {0.3 0.31}]
    file delete $f
    ::clash::liberty::yosysMap $f [::clashtest::case shift4.v] shift4 -dir [file join $d run]
} -returnCodes error -errorCode {CLASH YOSYS INPUT *} -match glob \
    -result {Liberty file "*gone.lib" is missing or unreadable}

test gates-2.4 {Yosys: the design file removed is an error} -body {
    set d [::clashtest::tmpdir gates-2.4]
    ::clash::liberty::yosysMap $::gatetest::lib [file join $d none.v] shift4 -dir [file join $d run]
} -returnCodes error -errorCode {CLASH YOSYS INPUT *} -match glob \
    -result {Verilog file "*none.v" is missing or unreadable}

test gates-2.5 {Yosys: a garbled library fails the mapping check} {
    set d [::clashtest::tmpdir gates-2.5]
    set f [::gatetest::variant $d garbled.lib [list "pin (CLK) \{" "pin (CLK) \{\{"]]
    set r [::clash::liberty::yosysMap $f [::clashtest::case shift4.v] shift4 -dir [file join $d run]]
    set p [::clash::liberty::yosysProblems $r]
    list [dict get $r mapped] [::gatetest::has $p "Yosys ERROR: *yntax error in liberty file*"] \
	[::gatetest::has $p "0 of 4 flops mapped*"]
} {0 1 1}

test gates-2.6 {Yosys: a library without any flop cell fails the mapping check} {
    set d [::clashtest::tmpdir gates-2.6]
    set r [::clash::liberty::yosysMap [::clashtest::case inv_only.lib] [::clashtest::case shift4.v] shift4 -dir $d]
    set p [::clash::liberty::yosysProblems $r]
    list [dict get $r flops] [dict get $r mapped] [::gatetest::has $p "0 of 4 flops mapped*"]
} {4 0 1}

test gates-2.7 {Yosys: two kinds of flops, only the plain ones map (one reset flop does not): fails} {
    set d [::clashtest::tmpdir gates-2.7]
    set r [::clash::liberty::yosysMap $::gatetest::lib [::clashtest::case tworeset.v] tworeset -dir $d]
    set p [::clash::liberty::yosysProblems $r]
    list [dict get $r flops] [dict get $r types] [expr {[llength $p] > 0}] \
	[::gatetest::has $p {Yosys ERROR: *$_DFF_PN0_*}]
} [list 4 [dict create {$_DFF_PN0_} 1 {$_DFF_P_} 3] 1 1]

test gates-2.8 {Yosys: the same two-kind design passes on the kit library, which has the reset flop} {
    set d [::clashtest::tmpdir gates-2.8]
    set r [::clash::liberty::yosysMap [::clashtest::kit seqlib-R-TT] [::clashtest::case tworeset.v] tworeset -dir $d]
    list [dict get $r flops] [dict get $r mapped] [::clash::liberty::yosysProblems $r]
} {4 4 {}}

test gates-2.9 {yosysProblems: one flop short, one left over, none at all, a warning: each fails} {
    set ok {flops 4 types {} mapped 4 cells X left 0 errors {} warnings {}}
    list [::clash::liberty::yosysProblems $ok] \
	[::clash::liberty::yosysProblems [dict replace $ok mapped 3]] \
	[::clash::liberty::yosysProblems [dict replace $ok left 1]] \
	[::clash::liberty::yosysProblems [dict replace $ok flops 0 mapped 0]] \
	[::clash::liberty::yosysProblems [dict replace $ok warnings {{odd}}]]
} {{} {{3 of 4 flops mapped onto library cells}} {{1 Yosys flops left unmapped}} {{the design has no flops to map}} {{Yosys: odd}}}

test gates-2.10 {Yosys missing from PATH: an error, not a pass} -body {
    set d [::clashtest::tmpdir gates-2.10]
    ::clash::liberty::yosysMap $::gatetest::lib [::clashtest::case shift4.v] shift4 -dir $d -yosys clash_no_such_yosys
} -returnCodes error -errorCode {CLASH YOSYS TOOL} -match glob -result {*not on PATH*}

test gates-2.11 {Yosys stand-in that writes no counts: a crash error} -body {
    set d [::clashtest::tmpdir gates-2.11]
    set fake [::gatetest::script $d fake_yosys {exit 0}]
    ::clash::liberty::yosysMap $::gatetest::lib [::clashtest::case shift4.v] shift4 -dir [file join $d run] -yosys $fake
} -returnCodes error -errorCode {CLASH YOSYS CRASH *} -match glob -result {yosys wrote no flop count before the mapping*}

test gates-2.12 {Yosys output line the gate does not know: a problem} {
    set d [::clashtest::tmpdir gates-2.12]
    set fake [::gatetest::script $d fake_yosys {echo "something unexpected"; exec yosys "$@"}]
    set r [::clash::liberty::yosysMap $::gatetest::lib [::clashtest::case shift4.v] shift4 -dir [file join $d run] -yosys $fake]
    ::clash::liberty::yosysProblems $r
} {{Yosys: unrecognised output: something unexpected}}

test gates-2.13 {Yosys: a non-zero exit without an ERROR line is a crash error} -body {
    set d [::clashtest::tmpdir gates-2.13]
    set fake [::gatetest::script $d fake_yosys {yosys "$@"; exit 5}]
    ::clash::liberty::yosysMap $::gatetest::lib [::clashtest::case shift4.v] shift4 -dir [file join $d run] -yosys $fake
} -returnCodes error -errorCode {CLASH YOSYS CRASH *} -match glob -result {yosys exited with code 5*}

#
# 3. Yosys maps a design's latches of both enable polarities onto the
#    written latch cells (library: CLASH_LIB)
#

set ::gatetest::OUT [expr {[info exists ::env(CLASH_OUT)] ? $::env(CLASH_OUT) : [file join $::clashTop build]}]
set ::gatetest::CLASH_LIB [expr {[info exists ::env(CLASH_LIB)] ? $::env(CLASH_LIB) \
    : [file join $::gatetest::OUT clash_R_TT.lib]}]
set ::gatetest::HIGH DHLx1_ASAP7_75t_R
set ::gatetest::LOW DLLx1_ASAP7_75t_R
set ::gatetest::EXPECT [list {$_DLATCH_P_} $::gatetest::HIGH {$_DLATCH_N_} $::gatetest::LOW]

# ::gatetest::latchMap --
#	yosysMap of tests/cases/latches.v onto lib with the latch expectation
#	(or the one given); returns {result problems}.
proc ::gatetest::latchMap {lib dir {expect {}}} {
    if {$expect eq ""} {set expect $::gatetest::EXPECT}
    set r [::clash::liberty::yosysMap $lib [::clashtest::case latches.v] latches \
	-dir $dir -expect $expect]
    return [list $r [::clash::liberty::yosysProblems $r]]
}

# ::gatetest::value --
#	dict get r key sub, or "none" where there is no such entry (so that a
#	failing test shows the gate's problems, not a Tcl error).
proc ::gatetest::value {r key sub} {
    if {[dict exists $r $key $sub]} {return [dict get $r $key $sub]}
    return none
}

# ::gatetest::clashTree --
#	The tree of CLASH_LIB (read once); an error where the file is missing.
proc ::gatetest::clashTree {} {
    variable tree
    if {![info exists tree]} {
	if {![file readable $::gatetest::CLASH_LIB]} {
	    error "CLASH_LIB is missing or unreadable: $::gatetest::CLASH_LIB"
	}
	set tree [::clash::liberty::read $::gatetest::CLASH_LIB]
    }
    return $tree
}

# ::gatetest::latchVariant --
#	CLASH_LIB with each cell node passed through the command prefix cmd
#	(called with the node; it returns the node, changed or not, or "" to
#	drop it), written to dir/name.  Latch cells other than DHLx1 and
#	DLLx1 are dropped first (CLASH writes no other; a library with more,
#	such as the kit's, has other latches Yosys could pick instead).  The
#	command must change a cell (so a variant never silently equals the
#	library under test).
proc ::gatetest::latchVariant {dir name cmd} {
    set tree [clashTree]
    set kids {}
    set changed 0
    foreach n [lindex $tree 3] {
	if {[lindex $n 0] ne "cell"} {
	    lappend kids $n
	    continue
	}
	if {[lindex $n 1 0] ni [list $::gatetest::HIGH $::gatetest::LOW]
		&& [llength [::clash::liberty::find $n latch]]} {
	    continue
	}
	set m [{*}$cmd $n]
	if {$m ne $n} {set changed 1}
	if {$m ne ""} {lappend kids $m}
    }
    if {!$changed} {
	error "variant $name: no cell of CLASH_LIB ($::gatetest::CLASH_LIB) changed; the latch variants need $::gatetest::HIGH and $::gatetest::LOW in it"
    }
    return [put $dir $name [::clash::liberty::write [lreplace $tree 3 3 $kids]]]
}

# ::gatetest::drop --
#	A latchVariant command: drop the cells named in names.
proc ::gatetest::drop {names n} {
    if {[lindex $n 1 0] in $names} {return ""}
    return $n
}

# ::gatetest::rename --
#	A latchVariant command: rename cells by the dict map (old -> new).
proc ::gatetest::rename {map n} {
    if {[dict exists $map [lindex $n 1 0]]} {
	lset n 1 [list [dict get $map [lindex $n 1 0]]]
    }
    return $n
}

# ::gatetest::invertEnable --
#	A latchVariant command: in the cell named cell, the latch group's
#	enable becomes its inverse (CLK -> !CLK): the wrong polarity.
proc ::gatetest::invertEnable {cell n} {
    if {[lindex $n 1 0] ne $cell} {return $n}
    set kids {}
    foreach k [lindex $n 3] {
	if {[lindex $k 0] eq "latch"} {
	    set attrs [lmap a [lindex $k 2] {
		expr {[lindex $a 0] eq "enable" ? [list enable "!([lindex $a 1])"] : $a}
	    }]
	    lset k 2 $attrs
	}
	lappend kids $k
    }
    lset n 3 $kids
    return $n
}

test gates-3.1 {Yosys: latches.v's two high and one low latch map onto CLASH_LIB's DHLx1 and DLLx1} -body {
    set d [::clashtest::tmpdir gates-3.1]
    lassign [::gatetest::latchMap $::gatetest::CLASH_LIB $d] r p
    list $p [dict get $r latches] [dict get $r latchesMapped] [dict get $r left] \
	[::gatetest::value $r direct {$_DLATCH_P_}] [::gatetest::value $r direct {$_DLATCH_N_}] \
	[::gatetest::value $r counts $::gatetest::HIGH] [::gatetest::value $r counts $::gatetest::LOW]
} -result [list {} 3 3 0 DHLx1_ASAP7_75t_R DLLx1_ASAP7_75t_R 2 1]

test gates-3.2 {Yosys: CLASH_LIB without its latch cells fails for every latch, naming the cells} -body {
    set d [::clashtest::tmpdir gates-3.2]
    set f [::gatetest::latchVariant $d nolatch.lib [list ::gatetest::drop [list $::gatetest::HIGH $::gatetest::LOW]]]
    lassign [::gatetest::latchMap $f [file join $d run]] r p
    list [dict get $r latchesMapped] [dict get $r missing] \
	[::gatetest::has $p {0 of 3 latches mapped onto library latch cells}] \
	[::gatetest::has $p {1 $_DLATCH_N_ latches: no library cell is a direct match*}] \
	[::gatetest::has $p {2 $_DLATCH_P_ latches: no library cell is a direct match*}] \
	[::gatetest::has $p {the library has no cell DHLx1_ASAP7_75t_R (expected for $_DLATCH_P_, enable active high)}] \
	[::gatetest::has $p {the library has no cell DLLx1_ASAP7_75t_R (expected for $_DLATCH_N_, enable active low)}]
} -result {0 {DHLx1_ASAP7_75t_R DLLx1_ASAP7_75t_R} 1 1 1 1 1}

test gates-3.3 {Yosys: only the high latch in the library: the low latch fails, the two high ones map} -body {
    set d [::clashtest::tmpdir gates-3.3]
    set f [::gatetest::latchVariant $d highonly.lib [list ::gatetest::drop [list $::gatetest::LOW]]]
    lassign [::gatetest::latchMap $f [file join $d run]] r p
    list [dict get $r direct {$_DLATCH_P_}] [dict exists $r direct {$_DLATCH_N_}] $p
} -result [list DHLx1_ASAP7_75t_R 0 [list \
    {1 $_DLATCH_N_ latches: no library cell is a direct match for $_DLATCH_N_ (enable active low)} \
    {the library has no cell DLLx1_ASAP7_75t_R (expected for $_DLATCH_N_, enable active low)} \
    {3 DHLx1_ASAP7_75t_R after the mapping, 2 expected} \
    {0 DLLx1_ASAP7_75t_R after the mapping, 1 expected}]]

test gates-3.4 {Yosys: only the low latch in the library: the two high latches fail, the low one maps} -body {
    set d [::clashtest::tmpdir gates-3.4]
    set f [::gatetest::latchVariant $d lowonly.lib [list ::gatetest::drop [list $::gatetest::HIGH]]]
    lassign [::gatetest::latchMap $f [file join $d run]] r p
    list [dict exists $r direct {$_DLATCH_P_}] [dict get $r direct {$_DLATCH_N_}] $p
} -result [list 0 DLLx1_ASAP7_75t_R [list \
    {2 $_DLATCH_P_ latches: no library cell is a direct match for $_DLATCH_P_ (enable active high)} \
    {the library has no cell DHLx1_ASAP7_75t_R (expected for $_DLATCH_P_, enable active high)} \
    {0 DHLx1_ASAP7_75t_R after the mapping, 2 expected} \
    {3 DLLx1_ASAP7_75t_R after the mapping, 1 expected}]]

test gates-3.5 {Yosys: the two latch cells' names swapped: each latch maps onto the wrong cell, fails} -body {
    set d [::clashtest::tmpdir gates-3.5]
    set f [::gatetest::latchVariant $d swapped.lib [list ::gatetest::rename \
	[dict create $::gatetest::HIGH $::gatetest::LOW $::gatetest::LOW $::gatetest::HIGH]]]
    lassign [::gatetest::latchMap $f [file join $d run]] r p
    list [dict get $r latchesMapped] $p
} -result [list 3 [list \
    {$_DLATCH_P_ maps onto DLLx1_ASAP7_75t_R, not DHLx1_ASAP7_75t_R} \
    {$_DLATCH_N_ maps onto DHLx1_ASAP7_75t_R, not DLLx1_ASAP7_75t_R} \
    {1 DHLx1_ASAP7_75t_R after the mapping, 2 expected} \
    {2 DLLx1_ASAP7_75t_R after the mapping, 1 expected}]]

test gates-3.6 {Yosys: DHLx1 written with the enable inverted (wrong polarity): the high latches fail} -body {
    set d [::clashtest::tmpdir gates-3.6]
    set f [::gatetest::latchVariant $d wrongpol.lib [list ::gatetest::invertEnable $::gatetest::HIGH]]
    lassign [::gatetest::latchMap $f [file join $d run]] r p
    list [dict exists $r direct {$_DLATCH_P_}] \
	[::gatetest::has $p {2 $_DLATCH_P_ latches: no library cell is a direct match for $_DLATCH_P_ (enable active high)}]
} -result {0 1}

test gates-3.7 {Yosys: without -expect, a library with only the high latch still fails for the low latch} -body {
    set d [::clashtest::tmpdir gates-3.7]
    set f [::gatetest::latchVariant $d highonly.lib [list ::gatetest::drop [list $::gatetest::LOW]]]
    set r [::clash::liberty::yosysMap $f [::clashtest::case latches.v] latches -dir [file join $d run]]
    list [dict get $r mapped] [dict get $r flops] [::clash::liberty::yosysProblems $r]
} -result {3 3 {{1 $_DLATCH_N_ latches: no library cell is a direct match for $_DLATCH_N_ (enable active low)}}}

test gates-3.8 {yosysProblems, latch counts just past each side: one latch short, one too many, an expected cell over and under} -body {
    set ok [dict create flops 3 types [dict create {$_DLATCH_P_} 2 {$_DLATCH_N_} 1] mapped 3 cells {H L} \
	left 0 counts {H 2 L 1} errors {} warnings {} latches 3 latchesMapped 3 \
	direct [dict create {$_DLATCH_P_} H {$_DLATCH_N_} L] expect [dict create {$_DLATCH_P_} H {$_DLATCH_N_} L] missing {}]
    list [::clash::liberty::yosysProblems $ok] \
	[::clash::liberty::yosysProblems [dict replace $ok latchesMapped 2]] \
	[::clash::liberty::yosysProblems [dict replace $ok latchesMapped 4]] \
	[::clash::liberty::yosysProblems [dict replace $ok counts {H 3 L 1}]] \
	[::clash::liberty::yosysProblems [dict replace $ok counts {H 1 L 1}]]
} -result {{} {{2 of 3 latches mapped onto library latch cells}} {{4 of 3 latches mapped onto library latch cells}} {{3 H after the mapping, 2 expected}} {{1 H after the mapping, 2 expected}}}

test gates-3.9 {yosysProblems: an expected type the design lacks fails; the wrong cell on one of two types fails for that one only} -body {
    set ok [dict create flops 3 types [dict create {$_DLATCH_P_} 2 {$_DLATCH_N_} 1] mapped 3 cells {H L} \
	left 0 counts {H 2 L 1} errors {} warnings {} latches 3 latchesMapped 3 \
	direct [dict create {$_DLATCH_P_} H {$_DLATCH_N_} L] expect [dict create {$_DLATCH_P_} H {$_DLATCH_N_} L] missing {}]
    list [::clash::liberty::yosysProblems [dict replace $ok types [dict create {$_DLATCH_P_} 3] counts {H 3 L 0}]] \
	[::clash::liberty::yosysProblems [dict replace $ok direct [dict create {$_DLATCH_P_} H {$_DLATCH_N_} X]]]
} -result {{{the design has no $_DLATCH_N_ to map onto L}} {{$_DLATCH_N_ maps onto X, not L}}}

test gates-3.10 {Yosys: a flop-only design with the latch expectation fails (nothing to check the latches with)} -body {
    set d [::clashtest::tmpdir gates-3.10]
    set r [::clash::liberty::yosysMap $::gatetest::CLASH_LIB [::clashtest::case shift4.v] shift4 \
	-dir $d -expect $::gatetest::EXPECT]
    set p [::clash::liberty::yosysProblems $r]
    list [::gatetest::has $p {the design has no $_DLATCH_P_ to map onto DHLx1_ASAP7_75t_R}] \
	[::gatetest::has $p {the design has no $_DLATCH_N_ to map onto DLLx1_ASAP7_75t_R}]
} -result {1 1}

test gates-3.11 {Yosys: the latch design removed is an error} -body {
    set d [::clashtest::tmpdir gates-3.11]
    ::clash::liberty::yosysMap $::gatetest::CLASH_LIB [file join $d none.v] latches -dir [file join $d run] \
	-expect $::gatetest::EXPECT
} -returnCodes error -errorCode {CLASH YOSYS INPUT *} -match glob -result {Verilog file "*none.v" is missing or unreadable}

test gates-3.12 {Yosys: a garbled latch design (a port that is not there) fails} -body {
    set d [::clashtest::tmpdir gates-3.12]
    set f [open [::clashtest::case latches.v] r]
    set text [read $f]
    close $f
    set bad [string map {.E(enl) .E(enx)} $text]
    if {$bad eq $text} {error "garbling changed nothing"}
    set v [::gatetest::put $d bad.v $bad]
    set r [::clash::liberty::yosysMap $::gatetest::CLASH_LIB $v latches -dir [file join $d run] -expect $::gatetest::EXPECT]
    expr {[llength [::clash::liberty::yosysProblems $r]] > 0}
} -result 1

test gates-3.13 {Yosys: -expect not in pairs is an error} -body {
    ::clash::liberty::yosysMap $::gatetest::CLASH_LIB [::clashtest::case latches.v] latches \
	-dir [::clashtest::tmpdir gates-3.13] -expect {$_DLATCH_P_}
} -returnCodes error -errorCode {CLASH YOSYS ARGS} -match glob -result {-expect takes pairs*}

cleanupTests
