# unmet.tcl --
#
#	::clash::unmet reads and writes the list of unmet figures: UNMET.md
#	(what is not built, kept with the issues) and the misses
#	that a characterisation run measured (reports/<cell>.misses.tsv, one
#	file a cell).  A row is a dict {id item reason error}.

namespace eval ::clash::unmet {
    namespace export read readMisses readRun writeMisses format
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
    if {![file readable $file]} {
	::clash::error [list UNMET MISSING $file] "measured misses missing: $file (did the characterisation run?)"
    }
    set f [open $file r]
    set lines [split [string trimright [::read $f] \n] \n]
    close $f
    if {[lindex $lines 0] ne "id\titem\treason\terror"} {
	::clash::error [list UNMET PARSE $file 1] "$file:1: not a misses file (header)"
    }
    set rows {}
    set n 1
    foreach line [lrange $lines 1 end] {
	incr n
	set cells [split $line \t]
	if {[llength $cells] != 4 || [lindex $cells 2] eq ""} {
	    ::clash::error [list UNMET PARSE $file $n] "$file:$n: a miss needs 4 tab-separated cells and a reason"
	}
	lassign $cells id item reason error
	lappend rows [dict create id $id item $item reason $reason error $error]
    }
    return $rows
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
