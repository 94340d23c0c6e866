# package.test --
#	Loading the clash package: every module file is there or the package
#	does not load (no module is skipped silently), and what the package
#	exports leaves Tcl's own commands alone.
source [file join [file dirname [info script]] helpers.tcl]

# ::packagetest::load --
#	Load the clash package of a copy of lib/ in a child tclsh.
# Returns {exit-code output}.
namespace eval ::packagetest {}
proc ::packagetest::load {lib} {
    set script [file join [file dirname $lib] load.tcl]
    set f [open $script w]
    puts $f [list lappend auto_path $lib]
    puts $f {puts [package require clash]}
    close $f
    set code 0
    try {
	set out [exec [info nameofexecutable] $script 2>@1]
    } trap {CHILDSTATUS} {out opts} {
	set code [lindex [dict get $opts -errorcode] 2]
    }
    return [list $code $out]
}

test package-1.1 {the package loads from a whole copy of lib/} -body {
    set d [::clashtest::tmpdir package-whole]
    file copy [file join $::clashTop lib] [file join $d lib]
    lindex [::packagetest::load [file join $d lib]] 0
} -result 0

test package-1.2 {a module file missing (unmet.tcl) stops the load with an error naming the module} -body {
    set d [::clashtest::tmpdir package-missing]
    file copy [file join $::clashTop lib] [file join $d lib]
    file delete [file join $d lib clash unmet.tcl]
    lassign [::packagetest::load [file join $d lib]] code out
    list $code [regexp {module unmet missing} $out]
} -result {1 1}

test package-1.3 {a module folder with no .tcl file (playback/ emptied) stops the load} -body {
    set d [::clashtest::tmpdir package-empty]
    file copy [file join $::clashTop lib] [file join $d lib]
    foreach f [glob -directory [file join $d lib clash playback] *.tcl] {file delete $f}
    lassign [::packagetest::load [file join $d lib]] code out
    list $code [regexp {module playback missing} $out]
} -result {1 1}

test package-2.1 {namespace import ::clash::* leaves Tcl's error alone (::clash::error is not exported)} -body {
    set i [interp create]
    try {
	$i eval [list lappend auto_path [file join $::clashTop lib]]
	$i eval {package require clash; namespace import ::clash::*}
	list [$i eval {namespace origin error}] [$i eval {catch {error boom} m; set m}]
    } finally {
	interp delete $i
    }
} -result {::error boom}

cleanupTests
