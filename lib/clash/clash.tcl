# clash.tcl --
#
#	Loads the CLASH modules in the order the data flows through them and
#	holds the command line (::clash::main).

package require Tcl 8.6
package provide clash 0.1.0

namespace eval ::clash {
    # ::clash::error is not exported: on namespace import ::clash::* it
    # would shadow Tcl's own error.
    namespace export main root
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
    return -code error -errorcode [list CLASH {*}$code] $msg
}

# ::clash::options --
#	Merge -name value options into a dict of defaults (keys without the
#	dash).  An odd count or an unknown name raises code (a list after
#	CLASH, e.g. {CHECK OPTION}) with the option appended.
# Returns the merged dict.
proc ::clash::options {code defaults argl} {
    if {[llength $argl] % 2} {
	::clash::error $code "options come in -name value pairs: $argl"
    }
    foreach {k v} $argl {
	set key [string range $k 1 end]
	if {[string index $k 0] ne "-" || ![dict exists $defaults $key]} {
	    ::clash::error [linsert $code end $k] \
		"unknown option \"$k\"; known: -[join [dict keys $defaults] {, -}]"
	}
	dict set defaults $key $v
    }
    return $defaults
}

# ::clash::writeFile --
#	Write text to path whole or not at all: into a temporary file
#	.<tail>.tmp-<pid> in the same folder, closed, then renamed onto path,
#	so a reader finds the old whole file or the new one, never a part.
#	-binary writes text's bytes as they are (no encoding or newline
#	translation).  Any failure (a full disk, a read-only folder, no
#	folder) deletes the temporary file and raises CLASH IO WRITE path,
#	whose message names the file and the system's reason.
# Returns path.
proc ::clash::writeFile {path text args} {
    if {$args ni {{} -binary}} {
	::clash::error [list IO OPTION $args] "writeFile takes -binary only, not \"$args\""
    }
    set tmp [file join [file dirname $path] .[file tail $path].tmp-[pid]]
    set f {}
    try {
	set f [open $tmp w]
	if {$args eq "-binary"} {
	    fconfigure $f -translation binary
	}
	puts -nonewline $f $text
	# close flushes; the channel is gone even where it fails
	set g $f
	set f {}
	close $g
	file rename -force $tmp $path
    } trap {POSIX} {msg opts} {
	if {$f ne ""} {
	    # the write already failed; this close's own error adds nothing
	    try {close $f} trap {POSIX} {} {}
	}
	file delete $tmp
	set ec [dict get $opts -errorcode]
	::clash::error [list IO WRITE $path] "can't write $path: [lindex $ec 2]"
    }
    return $path
}

# ::clash::isNumber --
#	True where text is a plain decimal number (digits, a point, an
#	exponent; no hex, Inf, NaN or spaces): the one test of a number that
#	a file or the command line gives.
proc ::clash::isNumber {text} {
    return [regexp {^[-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?$} $text]
}

# ::clash::makeDir --
#	file mkdir of each folder; a failure is CLASH IO MKDIR folder, whose
#	message names the folder and the system's reason.
proc ::clash::makeDir {args} {
    foreach d $args {
	try {
	    file mkdir $d
	} trap {POSIX} {msg opts} {
	    ::clash::error [list IO MKDIR $d] "can't make the folder $d: [lindex [dict get $opts -errorcode] 2]"
	}
    }
}

# A module is a file <module>.tcl, or a folder <module>/ whose files share
# one namespace (sourced in name order).  A module with neither, or a
# folder with no .tcl file, is an error: the package does not load.
foreach ::clash::module {netlist ccc func stim arcs deck sim search measure power liberty check playback unmet char study} {
    set ::clash::file [file join [file dirname [info script]] $::clash::module]
    set ::clash::parts [expr {[file isfile $::clash::file.tcl] ? [list $::clash::file.tcl] : {}}]
    if {[file isdirectory $::clash::file]} {
	lappend ::clash::parts {*}[lsort [glob -nocomplain -directory $::clash::file *.tcl]]
    }
    if {![llength $::clash::parts]} {
	return -code error -errorcode [list CLASH LOAD MODULE $::clash::module] \
	    "clash: module $::clash::module missing: no $::clash::file.tcl and no .tcl file in $::clash::file/"
    }
    foreach ::clash::part $::clash::parts {
	source $::clash::part
    }
}
unset ::clash::module ::clash::file ::clash::parts ::clash::part

namespace eval ::clash {
    # The command line: command -> {summary {option default help kind} ...}.
    # One table drives the parsing, the help text and the check of each
    # value (::clash::CheckValue, before any ngspice run); kind is one of
    # word (not empty), any, flavour, flavours, corner, jobs, grid, tables.
    # A row named files (no dash) lets the command take files after its
    # options; a command without one takes options only.
    variable commands {
	characterise {
	    "characterise one cell at one corner into a Liberty file"
	    {-cell DFFHQNx1_ASAP7_75t_R "cell name as in the kit's netlist" word}
	    {-flavour R "threshold flavour: R, L or SL" flavour}
	    {-corner TT "corner (TT only in this release)" corner}
	    {-netlist extracted "extracted (the kit's .sp), plain (.cdl) or a netlist path" word}
	    {-out build "output folder: lib/, reports/ and sim/ go below it" word}
	    {-jobs 2 "ngspice runs at once (one thread each)" jobs}
	    {-slews kit "input transitions in ps (10-90%), positive and increasing, or kit: the kit's index for the cell" grid}
	    {-loads kit "output loads in fF, positive and increasing, or kit: the kit's index for the cell" grid}
	    {-tables {edge constraint hidden} "what to characterise: edge (clock-to-output timing and power), constraint, hidden" tables}
	    {-sim {} "folder of the ngspice cache and run folders (default OUT/sim)" any}
	}
	arcs {
	    "discover a cell's function and arcs and compare them with the kit's Liberty"
	    {-cell DFFHQNx1_ASAP7_75t_R "cell name as in the kit's netlist" word}
	    {-flavour R "threshold flavour: R, L or SL" flavour}
	    {-netlist extracted "extracted, plain or a netlist path" word}
	}
	merge {
	    "merge per-cell Liberty files into one library"
	    {-o {} "output Liberty file" any}
	    {-name clash "library name" word}
	    {files {} "the per-cell Liberty files" any}
	}
	pspa {
	    "Ps/Pa against input slew per flavour (clock-to-output and hidden clock edges), its 10% crossings and a plot"
	    {-cell DFFHQNx1 "the cell's base name; _ASAP7_75t_<flavour> is added" word}
	    {-flavours {R L SL} "threshold flavours: R, L, SL" flavours}
	    {-corner TT "corner (TT only in this release)" corner}
	    {-out build "output folder: reports/ and sim/ go below it" word}
	    {-jobs 2 "ngspice runs at once (one thread each)" jobs}
	    {-sim {} "folder of the ngspice cache and run folders (default OUT/sim)" any}
	}
	help {
	    "print this help"
	}
    }
}

# ::clash::Usage --
#	The help text, made from the command table.
proc ::clash::Usage {} {
    variable commands
    set out "usage: clash command ?options? ?files?\n"
    dict for {cmd spec} $commands {
	append out "\n  $cmd: [lindex $spec 0]\n"
	foreach opt [lrange $spec 1 end] {
	    lassign $opt name def help
	    if {![string match -* $name]} {
		append out [format "    %-10s %s\n" $name... $help]
		continue
	    }
	    append out [format "    %-10s %s (default: %s)\n" $name $help [expr {$def eq "" ? "none" : $def}]]
	}
    }
    return $out
}

# ::clash::Options --
#	Parse a command's arguments against the table and check every value
#	(CheckValue), defaults included, before any work is done.
# Returns a dict: option (without -) -> value, and files -> the rest.
#	An unknown command or flag, a bad value, or a file given to a
#	command that takes none is an error.
proc ::clash::Options {cmd argv} {
    variable commands
    if {![dict exists $commands $cmd]} {
	::clash::error [list CLI COMMAND $cmd] "unknown command \"$cmd\"\n[Usage]"
    }
    set opts {}
    set kinds {}
    foreach opt [lrange [dict get $commands $cmd] 1 end] {
	lassign $opt name def - kind
	dict set kinds $name $kind
	if {[string match -* $name]} {
	    dict set opts [string range $name 1 end] $def
	}
    }
    set files {}
    while {[llength $argv]} {
	set argv [lassign $argv a]
	if {[string match -* $a]} {
	    set k [string range $a 1 end]
	    if {![dict exists $opts $k]} {
		::clash::error [list CLI OPTION $a] "$cmd: unknown option \"$a\"\n[Usage]"
	    }
	    if {![llength $argv]} {
		::clash::error [list CLI VALUE $a] "$cmd: option $a needs a value"
	    }
	    set argv [lassign $argv v]
	    dict set opts $k $v
	} elseif {[dict exists $kinds files]} {
	    lappend files $a
	} else {
	    ::clash::error [list CLI ARGUMENT $a] \
		"$cmd: unexpected argument \"$a\" ($cmd takes options only: -name value)"
	}
    }
    dict for {k v} $opts {
	CheckValue $cmd -$k [dict get $kinds -$k] $v
    }
    dict set opts files $files
    return $opts
}

# ::clash::CheckValue --
#	Check one option value by its kind in the command table (the values
#	that need no file; the files are checked by the command itself, still
#	before any ngspice run).  A bad value raises CLASH CLI VALUE naming
#	the command, the option, its value and the bad word.
proc ::clash::CheckValue {cmd opt kind value} {
    set bad [list ::clash::error [list CLI VALUE $opt $value]]
    set say "$cmd: $opt \"$value\""
    if {$kind in {flavours grid tables} && ![string is list $value]} {
	{*}$bad "$say: not a list of words"
    }
    switch -- $kind {
	any {}
	word {
	    if {[string trim $value] eq ""} {{*}$bad "$say: needs a value"}
	}
	flavour - flavours {
	    if {![llength $value]} {{*}$bad "$say: names no flavour (R, L or SL)"}
	    if {$kind eq "flavour" && [llength $value] != 1} {
		{*}$bad "$say: one flavour (R, L or SL)"
	    }
	    foreach w $value {
		if {$w ni {R L SL}} {{*}$bad "$say: \"$w\" is not a flavour (R, L or SL)"}
	    }
	}
	corner {
	    try {
		::clash::deck::corner $value
	    } trap {CLASH DECK CORNER} {msg} {
		{*}$bad "$say: $msg"
	    }
	}
	jobs {
	    if {![regexp {^[0-9]+$} $value] || [scan $value %d] < 1} {
		{*}$bad "$say: not a whole number from 1 up (ngspice runs at once)"
	    }
	}
	grid {
	    if {$value eq "kit"} return
	    if {![llength $value]} {{*}$bad "$say: an empty grid"}
	    set last 0
	    foreach w $value {
		if {![::clash::isNumber $w] || abs(double($w)) > 1e300} {
		    {*}$bad "$say: \"$w\" is not a number"
		}
		if {$w <= 0} {{*}$bad "$say: \"$w\" is not above 0"}
		if {$w <= $last} {
		    {*}$bad "$say: \"$w\" is not above the value before it, \"$last\" (a grid increases)"
		}
		set last $w
	    }
	}
	tables {
	    if {![llength $value]} {{*}$bad "$say: names no table kind (edge, constraint, hidden)"}
	    foreach w $value {
		if {$w ni {edge constraint hidden}} {
		    {*}$bad "$say: \"$w\" is not a table kind (edge, constraint, hidden)"
		}
	    }
	}
	default {
	    ::clash::error [list CLI KIND $opt $kind] "$cmd: $opt has an unknown kind \"$kind\" in the command table"
	}
    }
}

# ::clash::main --
#	The command line.  CLASH errors end with their message and exit 1;
#	any other error is a bug and shows its errorInfo.
# Returns the exit code.
proc ::clash::main {argv} {
    variable commands
    set cmd [lindex $argv 0]
    if {$cmd eq "" || $cmd in {help -h -help --help}} {
	puts [Usage]
	return [expr {$cmd eq "" ? 1 : 0}]
    }
    try {
	set opts [Options $cmd [lrange $argv 1 end]]
	switch -- $cmd {
	    characterise {::clash::char::characterise $opts}
	    arcs {::clash::char::arcsReport $opts}
	    merge {::clash::char::merge $opts}
	    pspa {::clash::study::pspa $opts}
	}
    } trap {CLASH} {msg} {
	puts stderr "clash: $msg"
	return 1
    }
    return 0
}
