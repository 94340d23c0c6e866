# cli.test --
#	The command line and the set-up check: help, unknown commands and
#	options, bad input that writes nothing, and tools/setup.sh refusing a
#	missing or wrong tool or kit.
source [file join [file dirname [info script]] helpers.tcl]

set CLASH [file join $::clashTop bin clash]
set SETUP [file join $::clashTop tools setup.sh]

# ::clitest::run --
#	Run a command; returns {exit-code output}.
namespace eval ::clitest {}
proc ::clitest::run {args} {
    set code 0
    try {
	set out [exec {*}$args 2>@1]
    } trap {CHILDSTATUS} {out opts} {
	set code [lindex [dict get $opts -errorcode] 2]
	regsub {\nchild process exited abnormally$} $out {} out
    }
    return [list $code $out]
}

test cli-1.1 {help lists every command and option from the one table} -body {
    lassign [::clitest::run [info nameofexecutable] $CLASH help] code out
    list $code [regexp {characterise:.*-netlist.*-tables.*arcs:.*merge:.*-o } $out]
} -result {0 1}

test cli-1.2 {an unknown command exits 1 with a message} -body {
    ::clitest::run [info nameofexecutable] $CLASH frobnicate
} -match glob -result {1 {clash: unknown command "frobnicate"*}}

test cli-1.3 {an unknown option is an error, not ignored} -body {
    ::clitest::run [info nameofexecutable] $CLASH characterise -cel X
} -match glob -result {1 {clash: characterise: unknown option "-cel"*}}

test cli-1.4 {an option without its value is an error} -body {
    ::clitest::run [info nameofexecutable] $CLASH characterise -cell
} -match glob -result {1 {clash: characterise: option -cell needs a value}}

test cli-2.1 {a truncated netlist: error with file and line, nothing written} -body {
    set out [::clashtest::tmpdir cli-bad]
    lassign [::clitest::run [info nameofexecutable] $CLASH characterise -cell INVt \
	-netlist [::clashtest::case bad_truncated.sp] -out $out] code msg
    list $code [string match "*bad_truncated.sp:2: subckt INVt has no .ends*" $msg] \
	[glob -nocomplain -directory $out *]
} -result {1 1 {}}

test cli-2.2 {a missing cell: error, nothing written} -body {
    set out [::clashtest::tmpdir cli-missing]
    lassign [::clitest::run [info nameofexecutable] $CLASH characterise -cell NOSUCH_ASAP7_75t_R \
	-netlist [::clashtest::case extracted_inv.sp] -out $out] code msg
    list $code [string match {*no subckt "NOSUCH_ASAP7_75t_R"*} $msg] [glob -nocomplain -directory $out *]
} -result {1 1 {}}

test cli-2.3 {a corner not built (the made-up nokit): error, nothing written} -body {
    set out [::clashtest::tmpdir cli-corner]
    lassign [::clitest::run [info nameofexecutable] $CLASH characterise -corner nokit -out $out] code msg
    list $code [string match {*corner "nokit" is not built*} $msg] [glob -nocomplain -directory $out *]
} -result {1 1 {}}

test cli-2.4 {merge without -o is an error} -body {
    ::clitest::run [info nameofexecutable] $CLASH merge a.lib
} -match glob -result {1 {clash: merge: -o names the output file}}

# A folder of stand-in tools that shadow the real ones for setup.sh.
proc ::clitest::fakeBin {name script} {
    set d [::clashtest::tmpdir cli-bin-$name]
    set f [open [file join $d $name] w]
    puts $f "#!/bin/sh\n$script"
    close $f
    file attributes [file join $d $name] -permissions 0755
    return $d
}

test cli-3.1 {setup passes on this machine} -body {
    lindex [::clitest::run $SETUP] 0
} -result 0

test cli-3.2 {setup refuses an ngspice of another version} -body {
    set d [::clitest::fakeBin ngspice {echo "** ngspice-44 : Circuit level simulation program"}]
    ::clitest::run env PATH=$d:$::env(PATH) $SETUP
} -match glob -result {1 {setup: ngspice is not version 45*}}

test cli-3.3 {setup refuses an sta of another version} -body {
    set d [::clitest::fakeBin sta {echo 2.6.0}]
    ::clitest::run env PATH=$d:$::env(PATH) $SETUP
} -match glob -result {1 {setup: sta is version '2.6.0', 3.1 needed}}

test cli-3.4 {setup refuses a yosys of another version} -body {
    set d [::clitest::fakeBin yosys {echo "Yosys 0.38"}]
    ::clitest::run env PATH=$d:$::env(PATH) $SETUP
} -match glob -result {1 {setup: yosys is 'Yosys 0.38', 0.69 needed}}

test cli-3.5 {setup refuses a kit that is not there} -body {
    ::clitest::run env PDK_ROOT=[::clashtest::tmpdir cli-nokit] $SETUP
} -match glob -result {1 {setup: kit file missing: $PDK_ROOT/asap7/models/osdi/bsimcmg.osdi}}

test cli-3.6 {setup refuses an unset FLOW_HOME} -body {
    ::clitest::run env -u FLOW_HOME $SETUP
} -match glob -result {1 {setup: FLOW_HOME is not set*}}

cleanupTests
