# robust.test --
#	Bad input to `bin/clash characterise` (and arcs) ends in a CLASH
#	error before the first ngspice run: exit code 1, one line
#	"clash: <message>" naming the input (file and line where there is
#	one), no Tcl traceback, an empty sim folder afterwards (no cache
#	entry, no run folder: no ngspice run), and no output folder made
#	(robust-3.3, a read-only -sim, finds -out made and empty).
#	Each bad case runs bin/clash as a child process from the top of the
#	tree, with relative paths, so the messages are compared in full.
#	Where a check has a limit, the value just inside it passes the check
#	in this process (no ngspice run), and the value just past it fails.
#
#	robust-1.*  options: an unknown flavour (with and without -netlist),
#	            an unknown corner, non-numeric, negative and zero -slews
#	            and -loads, an empty grid, a grid that does not increase,
#	            -jobs 0 and 1.5, an unknown and an empty -tables, an
#	            extra argument to characterise and to arcs; the limits
#	            in process.
#	robust-2.*  netlists: a folder, a file with no .subckt, an empty
#	            (0-byte) file, a missing file, a missing cell, a truncated
#	            file, a missing .ends, an unknown device, an unknown model,
#	            nfin=abc, nfin=-1, l=-7e-9, nfin=0, a subckt defined
#	            twice, a negative resistor, a cell not in the kit's
#	            Liberty; the limits in process (nfin=1 passes and 1.5
#	            fails, a tiny l passes and l=0 fails, the kit's model
#	            names, R=0 passes and R=-1e-12 fails).
#	robust-3.*  the output folder: -out in a read-only folder, -out a
#	            file, -sim in a read-only folder; a writable folder passes.
#	            A read-only folder is a read-only tmpfs mounted for the
#	            test when the tests run as root (a mode of 0555 does not
#	            stop root writing), else a folder of mode 0555.  A mount
#	            that is refused fails the test.  CLASH's own check makes
#	            the folder and writes and deletes a probe file in it.
source [file join [file dirname [info script]] helpers.tcl]

namespace eval ::robust {
    variable copies 0
}

# ::robust::rel --
#	A path below the top of the tree, relative to it.
proc ::robust::rel {path} {
    set top $::clashTop/
    if {[string first $top $path] == 0} {
	return [string range $path [string length $top] end]
    }
    return $path
}

# ::robust::dirs --
#	For test name: a fresh empty sim folder and an output folder not yet
#	made, both under build/test/robust-<name>, relative to the top.
# Returns {out sim}.
proc ::robust::dirs {name} {
    set d [::clashtest::tmpdir robust-$name]
    file mkdir [file join $d sim]
    return [list [rel [file join $d out]] [rel [file join $d sim]]]
}

# ::robust::run --
#	Run bin/clash with args as a child process in the top folder.
# Returns {exit-code output} (stdout and stderr together).
proc ::robust::run {args} {
    set here [pwd]
    cd $::clashTop
    set code 0
    try {
	set out [exec [info nameofexecutable] bin/clash {*}$args 2>@1]
    } trap {CHILDSTATUS} {out opts} {
	set code [lindex [dict get $opts -errorcode] 2]
	regsub {\nchild process exited abnormally$} $out {} out
    } finally {
	cd $here
    }
    return [list $code $out]
}

# ::robust::entries --
#	Every entry of a folder (hidden ones too), or of its sub-folder sub.
# Returns a list of paths, relative to the top.
proc ::robust::entries {dir {sub {}}} {
    set d [file join $::clashTop $dir $sub]
    set r {}
    foreach f [concat [glob -nocomplain -directory $d *] [glob -nocomplain -directory $d -types hidden *]] {
	if {[file tail $f] ni {. ..}} {lappend r [rel $f]}
    }
    return [lsort $r]
}

# ::robust::problems --
#	What is wrong with a bad case's aftermath: a traceback in the output,
#	anything in the sim folder (a cache entry or run folder: an ngspice
#	run), the output folder made (made is 1 where the test expects it
#	made: then any file under it, lib/ or reports/ or a *.tmp*, is wrong).
# Returns a list of problems, empty when there is none.
proc ::robust::problems {output out sim {made 0}} {
    set p {}
    if {[string first "while executing" $output] >= 0} {lappend p traceback}
    if {[llength [split $output \n]] != 1} {lappend p "more than one line"}
    if {$sim ne "" && [llength [entries $sim]]} {
	lappend p "sim folder not empty: [entries $sim]"
    }
    if {$out ne "" && !$made && [file exists [file join $::clashTop $out]]} {
	lappend p "output folder made"
    }
    if {$out ne ""} {
	foreach sub {{} lib reports} {
	    foreach f [entries $out $sub] {lappend p "written: $f"}
	}
    }
    return $p
}

# ::robust::bad --
#	Run `bin/clash characterise` with args, a fresh -out and -sim for
#	test name.
# Returns {exit-code output problems}.
proc ::robust::bad {name args} {
    lassign [dirs $name] out sim
    lassign [run characterise {*}$args -out $out -sim $sim] code output
    return [list $code $output [problems $output $out $sim]]
}

# ::robust::readOnly --
#	Make dir read-only for whoever runs the tests: a read-only tmpfs
#	mounted on it as root, mode 0555 otherwise.  A refused mount is an
#	error (so a failing test).
# Returns the command that undoes it.
proc ::robust::readOnly {dir} {
    file mkdir $dir
    if {[exec id -u] == 0} {
	exec mount -t tmpfs -o ro,size=64k tmpfs $dir
	return [list exec umount $dir]
    }
    file attributes $dir -permissions 0555
    return [list file attributes $dir -permissions 0755]
}

# ::robust::netlistCopy --
#	A copy of a case netlist, in a folder of its own under build/test,
#	with one text replaced.
# Returns the copy's path.
proc ::robust::netlistCopy {case from to} {
    set f [open [::clashtest::case $case] r]
    set text [read $f]
    close $f
    if {[string first $from $text] < 0} {error "$case has no \"$from\""}
    variable copies
    set copy [file join [::clashtest::tmpdir robust-copy-[incr copies]] $case]
    set f [open $copy w]
    puts -nonewline $f [string map [list $from $to] $text]
    close $f
    return $copy
}

set INV tests/cases/inverter.sp
# The kit's flop from its plain netlist passes every check, so only the
# folder check stands between the robust-3.* runs and ngspice.
set GOOD {-cell DFFHQNx1_ASAP7_75t_R -netlist plain}

# --- 1. Options ----------------------------------------------------------

test robust-1.1 {-flavour nokit: an error before any ngspice run} -body {
    ::robust::bad 1.1 -flavour nokit
} -result {1 {clash: characterise: -flavour "nokit": "nokit" is not a flavour (R, L or SL)} {}}

test robust-1.2 {-flavour nokit with -netlist a path: the same error} -body {
    ::robust::bad 1.2 -flavour nokit -netlist $INV -cell INVx1_CASE
} -result {1 {clash: characterise: -flavour "nokit": "nokit" is not a flavour (R, L or SL)} {}}

test robust-1.3 {an unknown corner} -body {
    ::robust::bad 1.3 -corner XX
} -result {1 {clash: characterise: -corner "XX": corner "XX" is not built (TT only in this release)} {}}

test robust-1.4 {-slews with a word that is not a number} -body {
    ::robust::bad 1.4 -slews "10 abc 160"
} -result {1 {clash: characterise: -slews "10 abc 160": "abc" is not a number} {}}

test robust-1.5 {-slews with a negative slew} -body {
    ::robust::bad 1.5 -slews "10 -40 160"
} -result {1 {clash: characterise: -slews "10 -40 160": "-40" is not above 0} {}}

test robust-1.6 {-slews with a zero slew} -body {
    ::robust::bad 1.6 -slews "0 40 160"
} -result {1 {clash: characterise: -slews "0 40 160": "0" is not above 0} {}}

test robust-1.7 {-loads -1} -body {
    ::robust::bad 1.7 -loads -1
} -result {1 {clash: characterise: -loads "-1": "-1" is not above 0} {}}

test robust-1.8 {-loads with a word that is not a number} -body {
    ::robust::bad 1.8 -loads "1 x"
} -result {1 {clash: characterise: -loads "1 x": "x" is not a number} {}}

test robust-1.9 {an empty grid} -body {
    ::robust::bad 1.9 -slews ""
} -result {1 {clash: characterise: -slews "": an empty grid} {}}

test robust-1.10 {a grid that does not increase} -body {
    ::robust::bad 1.10 -loads "1.44 1.44 23.04"
} -result {1 {clash: characterise: -loads "1.44 1.44 23.04": "1.44" is not above the value before it, "1.44" (a grid increases)} {}}

test robust-1.11 {-jobs 0} -body {
    ::robust::bad 1.11 -jobs 0
} -result {1 {clash: characterise: -jobs "0": not a whole number from 1 up (ngspice runs at once)} {}}

test robust-1.12 {-jobs 1.5} -body {
    ::robust::bad 1.12 -jobs 1.5
} -result {1 {clash: characterise: -jobs "1.5": not a whole number from 1 up (ngspice runs at once)} {}}

test robust-1.13 {-tables foo} -body {
    ::robust::bad 1.13 -tables foo
} -result {1 {clash: characterise: -tables "foo": "foo" is not a table kind (edge, constraint, hidden)} {}}

test robust-1.14 {an empty -tables} -body {
    ::robust::bad 1.14 -tables ""
} -result {1 {clash: characterise: -tables "": names no table kind (edge, constraint, hidden)} {}}

test robust-1.15 {an extra argument to characterise is an error, not ignored} -body {
    ::robust::bad 1.15 extra
} -result {1 {clash: characterise: unexpected argument "extra" (characterise takes options only: -name value)} {}}

test robust-1.16 {an extra argument to arcs is an error, not ignored} -body {
    lassign [::robust::run arcs -cell INVx1_CASE -netlist $INV extra] code output
    list $code $output [::robust::problems $output {} {}]
} -result {1 {clash: arcs: unexpected argument "extra" (arcs takes options only: -name value)} {}}

test robust-1.17 {grid limits: 0 fails, a tiny slew passes; an equal value fails, one just above passes} -body {
    set r {}
    foreach v {0 1e-9 {10 10} {10 10.001}} {
	lappend r [catch {::clash::Options characterise [list -slews $v]}]
    }
    set r
} -result {1 0 1 0}

test robust-1.18 {-jobs limit: 0 fails, 1 passes} -body {
    list [catch {::clash::Options characterise {-jobs 0}}] [catch {::clash::Options characterise {-jobs 1}}]
} -result {1 0}

test robust-1.19 {the good values pass: flavours, the corner, each table kind alone} -body {
    set r {}
    foreach args {{-flavour R} {-flavour L} {-flavour SL} {-corner TT} {-tables edge}
	    {-tables constraint} {-tables hidden} {-tables {edge constraint hidden}}} {
	lappend r [catch {::clash::Options characterise $args}]
    }
    lappend r [catch {::clash::Options pspa {-flavours {R nokit}}} msg] $msg
} -result {0 0 0 0 0 0 0 0 1 {pspa: -flavours "R nokit": "nokit" is not a flavour (R, L or SL)}}

test robust-1.20 {merge still takes files after its options} -body {
    dict get [::clash::Options merge {-o all.lib a.lib b.lib}] files
} -result {a.lib b.lib}

test robust-1.21 {the error codes: CLASH CLI VALUE and CLASH CLI ARGUMENT} -body {
    set r {}
    foreach args {{-slews {10 abc}} {extra}} {
	try {
	    ::clash::Options characterise $args
	} trap {CLASH} {- opts} {
	    lappend r [lrange [dict get $opts -errorcode] 0 2]
	}
    }
    set r
} -result {{CLASH CLI VALUE} {CLASH CLI ARGUMENT}}

test robust-1.22 {every option in the table has a kind its default passes} -body {
    set r {}
    dict for {cmd spec} $::clash::commands {
	foreach opt [lrange $spec 1 end] {
	    lassign $opt name def - kind
	    if {![string match -* $name]} continue
	    if {[catch {::clash::CheckValue $cmd $name $kind $def} msg]} {lappend r $msg}
	}
    }
    set r
} -result {}

# --- 2. Netlists ---------------------------------------------------------

test robust-2.1 {-netlist a folder} -body {
    set d [::robust::rel [::clashtest::tmpdir robust-2.1-folder]]
    ::robust::bad 2.1 -cell INVx1_CASE -netlist $d
} -result {1 {clash: build/test/robust-2.1-folder: a folder, not a netlist file} {}}

test robust-2.2 {a netlist that holds no .subckt} -body {
    ::robust::bad 2.2 -cell INVx1_CASE -netlist tests/cases/bad_empty.sp
} -result {1 {clash: tests/cases/bad_empty.sp: no .subckt in the netlist (an empty file?)} {}}

test robust-2.3 {an empty (0-byte) netlist file} -body {
    set f [file join [::clashtest::tmpdir robust-2.3-file] empty.sp]
    close [open $f w]
    ::robust::bad 2.3 -cell INVx1_CASE -netlist [::robust::rel $f]
} -result {1 {clash: build/test/robust-2.3-file/empty.sp: no .subckt in the netlist (an empty file?)} {}}

test robust-2.4 {a missing netlist file} -body {
    ::robust::bad 2.4 -cell INVx1_CASE -netlist tests/cases/no_such_netlist.sp
} -result {1 {clash: tests/cases/no_such_netlist.sp: no such netlist file} {}}

test robust-2.5 {a cell that is not in the netlist: file and cell named} -body {
    ::robust::bad 2.5 -cell NOSUCH_CASE -netlist $INV
} -result {1 {clash: tests/cases/inverter.sp: no subckt "NOSUCH_CASE" in the netlist} {}}

test robust-2.6 {a truncated netlist} -body {
    ::robust::bad 2.6 -cell INVt -netlist tests/cases/bad_truncated.sp
} -result {1 {clash: tests/cases/bad_truncated.sp:2: subckt INVt has no .ends (file truncated?)} {}}

test robust-2.7 {a missing .ends: a second .subckt inside the first} -body {
    ::robust::bad 2.7 -cell INVx1_CASE -netlist tests/cases/bad_noends.sp
} -result {1 {clash: tests/cases/bad_noends.sp:6: subckt inside subckt INVx1_CASE (line 3) with no .ends} {}}

test robust-2.8 {an unknown device} -body {
    ::robust::bad 2.8 -cell INVd -netlist tests/cases/bad_device.sp
} -result {1 {clash: tests/cases/bad_device.sp:4: unknown device "Q1"} {}}

test robust-2.9 {an unknown model} -body {
    ::robust::bad 2.9 -cell INVm -netlist tests/cases/bad_model.sp
} -result {1 {clash: tests/cases/bad_model.sp:4: transistor MP1 uses unknown model "pmos_nokit"} {}}

test robust-2.10 {nfin=abc} -body {
    ::robust::bad 2.10 -cell INVx1_CASE -netlist tests/cases/bad_nfin_text.sp
} -result {1 {clash: tests/cases/bad_nfin_text.sp:3: transistor MN1: nfin=abc is not a number} {}}

test robust-2.11 {nfin=-1} -body {
    ::robust::bad 2.11 -cell INVx1_CASE -netlist tests/cases/bad_nfin_negative.sp
} -result {1 {clash: tests/cases/bad_nfin_negative.sp:4: transistor MP1: nfin=-1 is not above 0} {}}

test robust-2.12 {l=-7e-9} -body {
    ::robust::bad 2.12 -cell INVx1_CASE -netlist tests/cases/bad_l_negative.sp
} -result {1 {clash: tests/cases/bad_l_negative.sp:3: transistor MN1: l=-7e-9 is not above 0} {}}

test robust-2.13 {nfin=0, just past the limit} -body {
    ::robust::bad 2.13 -cell INVx1_CASE -netlist tests/cases/bad_nfin_zero.sp
} -result {1 {clash: tests/cases/bad_nfin_zero.sp:4: transistor MN1: nfin=0 is not above 0} {}}

test robust-2.14 {a subckt defined twice (names differ in case only): both lines named} -body {
    ::robust::bad 2.14 -cell INVx1_CASE -netlist tests/cases/bad_twice.sp
} -result {1 {clash: tests/cases/bad_twice.sp:7: subckt invx1_case defined again (first at line 3)} {}}

test robust-2.15 {a negative resistor} -body {
    ::robust::bad 2.15 -cell INVx1_CASE -netlist tests/cases/bad_res_negative.sp
} -result {1 {clash: tests/cases/bad_res_negative.sp:6: R1: value -5 is below 0} {}}

test robust-2.16 {transistor limits in process: nfin=1 passes, nfin=1.5 fails; l=1e-12 passes, l=0 fails} -body {
    set r {}
    foreach {case from to} {
	bad_nfin_zero.sp nfin=0 nfin=1 bad_nfin_zero.sp nfin=0 nfin=1.5
	bad_l_negative.sp l=-7e-9 l=1e-12 bad_l_negative.sp l=-7e-9 l=0
    } {
	set f [::robust::netlistCopy $case $from $to]
	if {[catch {::clash::netlist::read $f} msg]} {
	    lappend r [file tail $msg]
	} else {
	    lappend r pass
	}
    }
    set r
} -result {pass {bad_nfin_zero.sp:4: transistor MN1: nfin=1.5 is not a whole number of fins} pass {bad_l_negative.sp:3: transistor MN1: l=0 is not above 0}}

test robust-2.17 {the models the reader takes are the .model names of the kit's TT model file} -body {
    set f [open [::clashtest::kit model-TT] r]
    set pairs [regexp -all -inline -line -nocase {^\.model\s+(\S+)} [read $f]]
    close $f
    set names [lsort [lmap {- n} [string tolower $pairs] {set n}]]
    list [expr {$names eq [lsort $::clash::netlist::models]}] [llength $names]
} -result {1 8}

test robust-2.18 {a kit model passes where pmos_nokit fails (the same line)} -body {
    set f [::robust::netlistCopy bad_model.sp pmos_nokit pmos_sram]
    dict size [::clash::netlist::read $f]
} -result 1

test robust-2.19 {two subckts with different names pass; a resistor of 0 ohm passes, -1e-12 ohm fails} -body {
    set f [::robust::netlistCopy bad_twice.sp "invx1_case A" "invx2_case A"]
    set g [::robust::netlistCopy bad_res_negative.sp "R1 Yi Y -5" "R1 Yi Y 0"]
    set h [::robust::netlistCopy bad_res_negative.sp "R1 Yi Y -5" "R1 Yi Y -1e-12"]
    list [lsort [dict keys [::clash::netlist::read $f]]] [dict size [::clash::netlist::read $g]] \
	[catch {::clash::netlist::read $h} msg] [file tail $msg]
} -result {{invx1_case invx2_case} 1 1 {bad_res_negative.sp:6: R1: value -1e-12 is below 0}}

test robust-2.20 {a cell that reads well but is not in the kit's Liberty (every table is compared with it)} -body {
    ::robust::bad 2.20 -cell MSDFFx1_CASE -netlist tests/cases/ms_flop.sp
} -match glob -result {1 {clash: -cell "MSDFFx1_CASE": not in the kit's Liberty */asap7sc7p5t_SEQ_RVT_TT_nldm_220123.lib (every table is compared with the kit's)} {}}

# --- 3. The output folder ------------------------------------------------

test robust-3.1 {-out in a read-only folder: the folder named, nothing run} -setup {
    set d [::clashtest::tmpdir robust-3.1-ro]
    set undo [::robust::readOnly $d]
} -body {
    lassign [::robust::dirs 3.1] - sim
    set out [::robust::rel [file join $d out]]
    lassign [::robust::run characterise {*}$GOOD -out $out -sim $sim] code output
    list $code $output [::robust::problems $output $out $sim]
} -cleanup {
    {*}$undo
} -match glob -result {1 {clash: -out "build/test/robust-3.1-ro/out": cannot write in the folder: can't create directory "build/test/robust-3.1-ro/out": *} {}}

test robust-3.2 {-out names a file, not a folder} -body {
    lassign [::robust::dirs 3.2] - sim
    set out [::robust::rel [file join [::clashtest::tmpdir robust-3.2-file] out]]
    close [open [file join $::clashTop $out] w]
    lassign [::robust::run characterise {*}$GOOD -out $out -sim $sim] code output
    list $code $output [::robust::problems $output {} $sim] [file size [file join $::clashTop $out]]
} -result {1 {clash: -out "build/test/robust-3.2-file/out": not a folder} {} 0}

test robust-3.3 {-sim in a read-only folder: the folder named, nothing written} -setup {
    set d [::clashtest::tmpdir robust-3.3-ro]
    set undo [::robust::readOnly $d]
} -body {
    lassign [::robust::dirs 3.3] out
    set sim [::robust::rel [file join $d sim]]
    lassign [::robust::run characterise {*}$GOOD -out $out -sim $sim] code output
    list $code $output [::robust::problems $output $out {} 1]
} -cleanup {
    {*}$undo
} -match glob -result {1 {clash: -sim "build/test/robust-3.3-ro/sim": cannot write in the folder: can't create directory "build/test/robust-3.3-ro/sim": *} {}}

test robust-3.4 {a writable folder passes the checks: made, the probe deleted, no ngspice run} -body {
    lassign [::robust::dirs 3.4] out sim
    set out [file join $::clashTop $out]
    set runs [dict get [::clash::sim::stats] runs]
    set opts [::clash::Options characterise [list {*}$GOOD \
	-out $out -sim [file join $::clashTop $sim]]]
    set checked [::clash::char::Check $opts]
    list [dict get $checked loaded flat name] [file isdirectory $out] \
	[::robust::entries [::robust::rel $out]] [::robust::entries $sim] \
	[expr {[dict get [::clash::sim::stats] runs] - $runs}]
} -result {DFFHQNx1_ASAP7_75t_R 1 {} {} 0}

cleanupTests
