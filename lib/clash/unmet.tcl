# unmet.tcl --
#
#	::clash::unmet reads and writes the list of unmet figures: UNMET.md
#	(what is not built, kept with the issues) and the misses
#	that a characterisation run measured (reports/<cell>.misses.tsv, one
#	file a cell).  A row is a dict {id item reason error}.
#
#	The committed lists.  MISSES.tsv (beside UNMET.md) holds the measured
#	misses that a run of make test is expected to give, each with its
#	error; tests/cases/written-arcs.tsv holds the arcs that every written
#	library carries.  A run is judged against both (againstMisses,
#	againstArcs): a miss or an arc that is not listed, a listed one that
#	the run did not give, or a listed error that the run measured
#	otherwise, fails CI until the list is written again from the run
#	(tools/lists.tcl) and committed with its reason.

namespace eval ::clash::unmet {
    namespace export read readMisses readRun writeMisses format \
	runMisses arcRows runArcs readArcs writeArcs againstMisses againstArcs
    # A run's folders of characterisation reports, below its output
    # folder, and the scope of each library they hold: the R flavour's
    # cells (extracted netlist), the plain netlist's and the L and SL
    # flavours' clock-to-output tables.
    variable runs {
	R-extracted reports lib
	R-plain {plain reports} {plain lib}
	L-extracted {L reports} {L lib}
	SL-extracted {SL reports} {SL lib}
    }
}

# ::clash::unmet::read --
#	Parse the table of UNMET.md.  Every table line must have four cells
#	and a reason; any other line inside the table is an error.
# Returns a list of row dicts.
proc ::clash::unmet::read {file} {
    if {![file readable $file]} {
	::clash::error [list UNMET MISSING $file] "unmet list missing: $file"
    }
    set f [open $file r]
    set lines [split [::read $f] \n]
    close $f
    set rows {}
    set inTable 0
    set n 0
    foreach line $lines {
	incr n
	if {![string match |* $line]} {
	    if {$inTable && [string trim $line] ne ""} {
		::clash::error [list UNMET PARSE $file $n] "$file:$n: line inside the table is not a row"
	    }
	    set inTable [expr {$inTable && [string trim $line] eq "" ? 0 : $inTable}]
	    continue
	}
	set cells [lmap c [lrange [split $line |] 1 end-1] {string trim $c}]
	if {[llength $cells] != 4} {
	    ::clash::error [list UNMET PARSE $file $n] "$file:$n: a row needs 4 cells, it has [llength $cells]"
	}
	if {[lindex $cells 0] eq "id" || [string match ---* [lindex $cells 0]]} {
	    set inTable 1
	    continue
	}
	lassign $cells id item reason error
	if {$id eq "" || $item eq "" || $reason eq "" || $error eq ""} {
	    ::clash::error [list UNMET PARSE $file $n] "$file:$n: a row needs an id, an item, a reason and an error (or 'not measured')"
	}
	lappend rows [dict create id $id item $item reason $reason error $error]
    }
    if {![llength $rows]} {
	::clash::error [list UNMET PARSE $file 0] "$file: no rows found"
    }
    return $rows
}

# ::clash::unmet::readMisses --
#	Read the measured misses of a run (tab-separated id item reason error,
#	one header line).  A missing file is an error: the run did not report.
# Returns a list of row dicts.
proc ::clash::unmet::readMisses {file} {
    set rows {}
    foreach {n cells} [ReadTsv $file {id item reason error} \
	    "measured misses missing: $file (did the characterisation run?)" "a misses file"] {
	if {[llength $cells] != 4 || [lindex $cells 2] eq ""} {
	    ::clash::error [list UNMET PARSE $file $n] "$file:$n: a miss needs 4 tab-separated cells and a reason"
	}
	lassign $cells id item reason error
	lappend rows [dict create id $id item $item reason $reason error $error]
    }
    return $rows
}

# ::clash::unmet::ReadTsv --
#	The rows of a tab-separated list whose first line is head (a list of
#	column names): a flat list of line number and cells.  A file that
#	can't be read is CLASH UNMET MISSING with message missing; another
#	first line is CLASH UNMET PARSE, "not <what> (header)".
proc ::clash::unmet::ReadTsv {file head missing what} {
    if {![file readable $file]} {
	::clash::error [list UNMET MISSING $file] $missing
    }
    set f [open $file r]
    set lines [split [string trimright [::read $f] \n] \n]
    close $f
    if {[lindex $lines 0] ne [join $head \t]} {
	::clash::error [list UNMET PARSE $file 1] "$file:1: not $what (header)"
    }
    set out {}
    set n 1
    foreach line [lrange $lines 1 end] {
	lappend out [incr n] [split $line \t]
    }
    return $out
}

# ::clash::unmet::readRun --
#	Read the measured misses of every cell characterised into a reports
#	folder: each <cell>.misses.tsv there, cells in name order.  A folder
#	with none is an error: no characterisation reported there.
# Returns a list of row dicts.
proc ::clash::unmet::readRun {dir} {
    set files [lsort [glob -nocomplain -types f -directory $dir *.misses.tsv]]
    if {![llength $files]} {
	::clash::error [list UNMET MISSING $dir] "measured misses missing: no <cell>.misses.tsv in $dir (did the characterisation run?)"
    }
    set rows {}
    foreach f $files {
	lappend rows {*}[readMisses $f]
    }
    return $rows
}

# ::clash::unmet::writeMisses --
#	Write measured misses (row dicts) for readMisses, whole or not at all
#	(::clash::writeFile).
proc ::clash::unmet::writeMisses {file rows} {
    ::clash::makeDir [file dirname $file]
    set text "id\titem\treason\terror\n"
    foreach r $rows {
	append text [join [lmap k {id item reason error} {
	    string map {\t " " \n " "} [dict get $r $k]
	}] \t] \n
    }
    ::clash::writeFile $file $text
}

# ::clash::unmet::format --
#	The printed list.
proc ::clash::unmet::format {rows} {
    set out "UNMET LIST: [llength $rows] rows (no release while it holds a row)\n"
    foreach r $rows {
	append out [::format "- %s: %s\n    reason: %s\n    measured error: %s\n" \
	    [dict get $r id] [dict get $r item] [dict get $r reason] [dict get $r error]]
    }
    return $out
}

# ::clash::unmet::runMisses --
#	Every measured miss of a run under out: each characterisation's
#	<cell>.misses.tsv (every folder of runs) and the gates' and the
#	faults' (reports/gates-misses.tsv, reports/faults-misses.tsv).  A
#	folder or file missing is an error.
# Returns a list of row dicts.
proc ::clash::unmet::runMisses {out} {
    variable runs
    set rows {}
    foreach {scope rep lib} $runs {
	lappend rows {*}[readRun [file join $out {*}$rep]]
    }
    foreach f {gates-misses.tsv faults-misses.tsv} {
	lappend rows {*}[readMisses [file join $out reports $f]]
    }
    return $rows
}

# ::clash::unmet::arcRows --
#	The arcs a written Liberty file carries: one row per timing and
#	internal_power group of each cell, {scope cell pin group related_pin
#	timing_type timing_sense when related_pg_pin} (when in
#	::clash::arcs::Canon form, a missing attribute as -).
# Returns the rows, sorted.
proc ::clash::unmet::arcRows {scope file} {
    set L ::clash::liberty
    set lib [${L}::read $file]
    set rows {}
    foreach c [${L}::find $lib cell] {
	foreach pin [${L}::find $c pin] {
	    foreach g [lindex $pin 3] {
		if {[lindex $g 0] ni {timing internal_power}} continue
		set row [list $scope [lindex $c 1 0] [lindex $pin 1 0] [lindex $g 0]]
		foreach a {related_pin timing_type timing_sense when related_pg_pin} {
		    set v [::clash::arcs::Canon [${L}::get $g $a {}]]
		    lappend row [expr {$v eq "" ? "-" : $v}]
		}
		lappend rows $row
	    }
	}
    }
    return [lsort $rows]
}

# ::clash::unmet::runArcs --
#	The arcs of every library a run wrote under out (each folder of runs,
#	OUT/<...>/lib/*.lib).  A folder with no library is an error.
# Returns the rows, sorted.
proc ::clash::unmet::runArcs {out} {
    variable runs
    set rows {}
    foreach {scope rep lib} $runs {
	set files [lsort [glob -nocomplain -types f -directory [file join $out {*}$lib] *.lib]]
	if {![llength $files]} {
	    ::clash::error [list UNMET MISSING [file join $out {*}$lib]] \
		"no library written in [file join $out {*}$lib] (did make test run?)"
	}
	foreach f $files {
	    lappend rows {*}[arcRows $scope $f]
	}
    }
    return [lsort $rows]
}

# ::clash::unmet::readArcs --
#	Read the committed arc list (tab-separated, the header line of
#	writeArcs, nine cells a row).
# Returns the rows, sorted.
proc ::clash::unmet::readArcs {file} {
    variable arcHead
    set rows {}
    foreach {n cells} [ReadTsv $file $arcHead "committed arc list missing: $file" "an arc list"] {
	if {[llength $cells] != [llength $arcHead] || "" in $cells} {
	    ::clash::error [list UNMET PARSE $file $n] "$file:$n: an arc needs [llength $arcHead] tab-separated cells, none empty"
	}
	lappend rows $cells
    }
    return [lsort $rows]
}

namespace eval ::clash::unmet {
    variable arcHead {scope cell pin group related_pin timing_type timing_sense when related_pg_pin}
}

# ::clash::unmet::writeArcs --
#	Write an arc list for readArcs.
proc ::clash::unmet::writeArcs {file rows} {
    variable arcHead
    set text [join $arcHead \t]\n
    foreach r [lsort $rows] {
	append text [join $r \t]\n
    }
    ::clash::writeFile $file $text
}

# ::clash::unmet::againstArcs --
#	A run's arcs against the committed list.
# Returns dict {missing rows extra rows}: missing, listed and not
#	written (an arc left out); extra, written and not listed.
proc ::clash::unmet::againstArcs {listed run} {
    set have {}
    foreach r $run {dict set have $r 1}
    set want {}
    foreach r $listed {dict set want $r 1}
    set missing [lmap r $listed {expr {[dict exists $have $r] ? [continue] : $r}}]
    set extra [lmap r $run {expr {[dict exists $want $r] ? [continue] : $r}}]
    return [dict create missing $missing extra $extra]
}

# ::clash::unmet::againstMisses --
#	A run's measured misses against the committed list, matched by id
#	and item.  scope: where given, a glob on the item; rows outside it
#	are not judged (a run of one cell against the whole list).
# Returns dict {new rows gone rows changed {{listed run} ..}}: new,
#	measured and not listed; gone, listed and not measured (the miss now
#	passes, or is no longer measured); changed, listed with another
#	error than the run measured.
proc ::clash::unmet::againstMisses {listed run {scope *}} {
    set have {}
    foreach r $run {
	if {[string match $scope [dict get $r item]]} {
	    dict set have [list [dict get $r id] [dict get $r item]] $r
	}
    }
    set want {}
    foreach r $listed {
	if {[string match $scope [dict get $r item]]} {
	    dict set want [list [dict get $r id] [dict get $r item]] $r
	}
    }
    set new {}
    set gone {}
    set changed {}
    dict for {k r} $have {
	if {![dict exists $want $k]} {
	    lappend new $r
	} elseif {[dict get $want $k error] ne [dict get $r error]} {
	    lappend changed [list [dict get $want $k] $r]
	}
    }
    dict for {k r} $want {
	if {![dict exists $have $k]} {lappend gone $r}
    }
    return [dict create new $new gone $gone changed $changed]
}

# ::clash::unmet::verdictText --
#	The lines of againstMisses' and againstArcs' verdicts (empty where
#	both hold nothing): what fails and what to do.
proc ::clash::unmet::verdictText {misses arcs} {
    set out {}
    foreach r [dict get $misses new] {
	lappend out "miss not on the committed list (MISSES.tsv): [dict get $r id]: [dict get $r item] ([dict get $r error])"
    }
    foreach r [dict get $misses gone] {
	lappend out "listed miss not measured by this run (it passes now, or no longer runs): [dict get $r id]: [dict get $r item]; write the list again (tools/lists.tcl) and commit it with its reason"
    }
    foreach p [dict get $misses changed] {
	lassign $p a b
	lappend out "listed miss measured with another error: [dict get $a id]: [dict get $a item]: listed [dict get $a error], measured [dict get $b error]; write the list again (tools/lists.tcl) and commit it with its reason"
    }
    foreach r [dict get $arcs missing] {
	lappend out "arc on the committed list (tests/cases/written-arcs.tsv) left out of the written library: [join $r { }]"
    }
    foreach r [dict get $arcs extra] {
	lappend out "arc written that the committed list does not carry: [join $r { }]; write the list again (tools/lists.tcl) and commit it"
    }
    return $out
}
