# gates-tools.test --
#	The two tool gates on Liberty files: OpenSTA must read a library
#	(and SPEF / SDF files) with no error or warning, and Yosys must map
#	every flop of a small design onto the library's cells.  Each gate has
#	a passing case on a small made-up library (tests/cases/dff_test.lib)
#	and cases that must fail: input removed, input garbled, a library
#	OpenSTA warns about, a tool missing, a tool that stops early or
#	prints what the gate does not understand; for Yosys a library with no
#	flop and a design whose flops only partly map.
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

cleanupTests
