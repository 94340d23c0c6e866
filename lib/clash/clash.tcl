# clash.tcl --
#
#	Loads the CLASH modules in the order the data flows through them and
#	holds the command line (::clash::main).

package require Tcl 8.6
package provide clash 0.1.0

namespace eval ::clash {
    namespace export main error root
    variable root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
}

# ::clash::root --
#	The top folder of the CLASH tree (bin, lib, templates).
proc ::clash::root {} {
    variable root
    return $root
}

# ::clash::error --
#	The one way CLASH raises an expected error: an errorcode that starts
#	with CLASH and the module, and a message for the user.
proc ::clash::error {code msg} {
    return -code error -level 2 -errorcode [list CLASH {*}$code] $msg
}

foreach ::clash::module {netlist ccc func arcs deck sim measure power liberty char} {
    set ::clash::file [file join [file dirname [info script]] $::clash::module.tcl]
    if {[file exists $::clash::file]} {
	source $::clash::file
    }
}
unset ::clash::module ::clash::file
