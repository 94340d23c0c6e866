# unmet.test --
#	::clash::unmet::readRun, the measured misses of every cell
#	characterised into one reports folder (<cell>.misses.tsv each, as
#	::clash::char::Write writes them), on files written here; and the
#	rows of UNMET.md that README.md and docs/*.md cite, each of which
#	must be a row there.
source [file join [file dirname [info script]] helpers.tcl]

namespace eval ::unmettest {}

# ::unmettest::row --
#	A miss row dict.
proc ::unmettest::row {id item} {
    return [dict create id $id item $item reason "made up for the test" error "not measured"]
}

test unmet-1.1 {readRun: every cell's rows, cells in name order, the gates' and the one-file misses.tsv not read} -body {
    set d [::clashtest::tmpdir unmet-run]
    ::clash::unmet::writeMisses [file join $d DLLx1_ASAP7_75t_R.misses.tsv] [list [::unmettest::row miss-kit-delay "DLLx1 a"]]
    ::clash::unmet::writeMisses [file join $d DFFHQNx1_ASAP7_75t_R.misses.tsv] \
	[list [::unmettest::row miss-kit-power "DFFHQNx1 a"] [::unmettest::row unbuilt-arc "DFFHQNx1 b"]]
    ::clash::unmet::writeMisses [file join $d DHLx1_ASAP7_75t_R.misses.tsv] {}
    ::clash::unmet::writeMisses [file join $d gates-misses.tsv] [list [::unmettest::row miss-playback gate]]
    ::clash::unmet::writeMisses [file join $d misses.tsv] [list [::unmettest::row miss-kit-delay old]]
    lmap r [::clash::unmet::readRun $d] {dict get $r item}
} -result {{DFFHQNx1 a} {DFFHQNx1 b} {DLLx1 a}}

test unmet-1.2 {readRun: a folder with no <cell>.misses.tsv is an error (the run did not report)} -body {
    set d [::clashtest::tmpdir unmet-none]
    ::clash::unmet::writeMisses [file join $d misses.tsv] {}
    ::clash::unmet::readRun $d
} -returnCodes error -errorCode {CLASH UNMET MISSING *} -match glob -result {measured misses missing: no <cell>.misses.tsv in *}

test unmet-1.3 {readRun: one garbled cell file fails the whole read} -body {
    set d [::clashtest::tmpdir unmet-garbled]
    ::clash::unmet::writeMisses [file join $d A.misses.tsv] [list [::unmettest::row miss-kit-delay a]]
    set f [open [file join $d B.misses.tsv] w]; puts $f "id\titem\treason\terror\nonly two\tcells"; close $f
    ::clash::unmet::readRun $d
} -returnCodes error -errorCode {CLASH UNMET PARSE *} -match glob -result {*B.misses.tsv:2: a miss needs 4 tab-separated cells and a reason}


# --- the committed lists: a run judged against MISSES.tsv and the arcs ---

# ::unmettest::err --
#	A miss row dict with an error.
proc ::unmettest::err {id item error} {
    return [dict create id $id item $item reason "made up for the test" error $error]
}

# ::unmettest::items --
#	againstMisses' verdict as {new gone changed} lists of items.
proc ::unmettest::items {v} {
    list [lmap r [dict get $v new] {dict get $r item}] [lmap r [dict get $v gone] {dict get $r item}] \
	[lmap p [dict get $v changed] {dict get [lindex $p 1] item}]
}

set ::unmettest::listed [list [::unmettest::err miss-kit-constraint "A hold" "median 4.33 ps"] \
    [::unmettest::err miss-kit-constraint "B hold" "median 2.58 ps"] \
    [::unmettest::err unbuilt-arc "A leakage" "not measured"]]

test unmet-2.1 {againstMisses: the run measuring exactly the listed misses passes} -body {
    ::unmettest::items [::clash::unmet::againstMisses $::unmettest::listed $::unmettest::listed]
} -result {{} {} {}}

test unmet-2.2 {againstMisses: one miss not listed, the rest listed: that one alone is new} -body {
    ::unmettest::items [::clash::unmet::againstMisses $::unmettest::listed \
	[linsert $::unmettest::listed 1 [::unmettest::err miss-kit-hidden "A CLK fall_power" "median 30.1%"]]]
} -result {{{A CLK fall_power}} {} {}}

test unmet-2.3 {againstMisses: one listed miss not measured (it passes now): that one alone is gone} -body {
    ::unmettest::items [::clash::unmet::againstMisses $::unmettest::listed [lrange $::unmettest::listed 1 end]]
} -result {{} {{A hold}} {}}

test unmet-2.4 {againstMisses: one listed miss measured with another error, worse or better: that one alone is changed} -body {
    set worse [lreplace $::unmettest::listed 1 1 [::unmettest::err miss-kit-constraint "B hold" "median 2.59 ps"]]
    set better [lreplace $::unmettest::listed 0 0 [::unmettest::err miss-kit-constraint "A hold" "median 4.32 ps"]]
    list [::unmettest::items [::clash::unmet::againstMisses $::unmettest::listed $worse]] \
	[::unmettest::items [::clash::unmet::againstMisses $::unmettest::listed $better]]
} -result {{{} {} {{B hold}}} {{} {} {{A hold}}}}

test unmet-2.5 {againstMisses: the same item under another id is new and gone (matched by id and item)} -body {
    ::unmettest::items [::clash::unmet::againstMisses $::unmettest::listed \
	[lreplace $::unmettest::listed 0 0 [::unmettest::err miss-kit-delay "A hold" "median 4.33 ps"]]]
} -result {{{A hold}} {{A hold}} {}}

test unmet-2.6 {againstMisses: a scope judges only its items (one cell's run against the whole list)} -body {
    list [::unmettest::items [::clash::unmet::againstMisses $::unmettest::listed [lrange $::unmettest::listed 1 1] {B *}]] \
	[::unmettest::items [::clash::unmet::againstMisses $::unmettest::listed {} {B *}]]
} -result {{{} {} {}} {{} {{B hold}} {}}}

set ::unmettest::arcs {
    {R-extracted A CLK internal_power - - - D*QN VDD}
    {R-extracted A QN timing CLK rising_edge non_unate - -}
    {R-plain A QN timing CLK rising_edge non_unate - -}
}

test unmet-3.1 {againstArcs: the same arcs pass; one left out is missing alone; one more is extra alone} -body {
    set L $::unmettest::arcs
    list [::clash::unmet::againstArcs $L $L] \
	[::clash::unmet::againstArcs $L [lrange $L 1 end]] \
	[::clash::unmet::againstArcs [lrange $L 1 end] $L]
} -result [list {missing {} extra {}} [list missing [list [lindex $::unmettest::arcs 0]] extra {}] \
	      [list missing {} extra [list [lindex $::unmettest::arcs 0]]]]

test unmet-3.2 {arc list: written and read back the same; a row with an empty or a lost cell, or another header, is an error} -body {
    set d [::clashtest::tmpdir unmet-arcs]
    set f [file join $d arcs.tsv]
    ::clash::unmet::writeArcs $f $::unmettest::arcs
    set same [expr {[::clash::unmet::readArcs $f] eq [lsort $::unmettest::arcs]}]
    set out [list $same]
    foreach bad [list "scope\tcell\n" \
	    "[join $::clash::unmet::arcHead \t]\nR-extracted\tA\tQN\n" \
	    "[join $::clash::unmet::arcHead \t]\n[join {R A QN timing CLK {} x y z} \t]\n"] {
	set h [open $f w]; puts -nonewline $h $bad; close $h
	lappend out [catch {::clash::unmet::readArcs $f} m opts] [lrange [dict get $opts -errorcode] 0 2]
    }
    file delete $f
    lappend out [catch {::clash::unmet::readArcs $f} m opts] [lrange [dict get $opts -errorcode] 0 2]
} -result {1 1 {CLASH UNMET PARSE} 1 {CLASH UNMET PARSE} 1 {CLASH UNMET PARSE} 1 {CLASH UNMET MISSING}}

test unmet-3.3 {arcRows: every timing and internal_power group of a written library, when in canonical form, per pg pin} -body {
    set d [::clashtest::tmpdir unmet-arcrows]
    set L ::clash::liberty
    set cell [${L}::group cell {X} {} [list [${L}::group pin {QN} {} [list \
	[${L}::group timing {} [list [${L}::attr related_pin CLK] [${L}::attr timing_type rising_edge]]] \
	[${L}::group internal_power {} [list [${L}::attr when "(QN * !D)"] [${L}::attr related_pg_pin VSS]]] \
	[${L}::group internal_power {} [list [${L}::attr when "(QN * !D)"] [${L}::attr related_pg_pin VDD]]]]]]]
    set f [open [file join $d x.lib] w]
    puts -nonewline $f [${L}::write [${L}::group library {x} {} [list $cell]]]
    close $f
    ::clash::unmet::arcRows S [file join $d x.lib]
} -result {{S X QN internal_power - - - !D*QN VDD} {S X QN internal_power - - - !D*QN VSS} {S X QN timing CLK rising_edge - - -}}

# ::unmettest::fakeRun --
#	A made-up run folder for tools/unmet.tcl: every folder of runs with
#	one cell's misses (rows) and one library (the arcRows test's), and
#	the gates' and faults' misses files empty.
proc ::unmettest::fakeRun {name rows} {
    set d [::clashtest::tmpdir $name]
    set L ::clash::liberty
    set cell [${L}::group cell {X} {} [list [${L}::group pin {QN} {} [list \
	[${L}::group timing {} [list [${L}::attr related_pin CLK] [${L}::attr timing_type rising_edge]]]]]]]
    foreach {scope rep lib} $::clash::unmet::runs {
	file mkdir [file join $d {*}$rep] [file join $d {*}$lib]
	::clash::unmet::writeMisses [file join $d {*}$rep X.misses.tsv] \
	    [expr {$scope eq "R-extracted" ? $rows : {}}]
	set f [open [file join $d {*}$lib X_TT.lib] w]
	puts -nonewline $f [${L}::write [${L}::group library {x} {} [list $cell]]]
	close $f
    }
    foreach f {gates-misses.tsv faults-misses.tsv} {
	::clash::unmet::writeMisses [file join $d reports $f] {}
    }
    return $d
}

test unmet-4.1 {tools/unmet.tcl: a made-up run whose misses and arcs differ from the committed lists exits 1 and names each difference} -body {
    set d [::unmettest::fakeRun unmet-tool [list [::unmettest::err miss-kit-delay "X made-up miss" "median 99%"]]]
    set code 0
    try {
	set out [exec [info nameofexecutable] [file join $::clashTop tools unmet.tcl] $d 2>@1]
    } trap {CHILDSTATUS} {out opts} {
	set code [lindex [dict get $opts -errorcode] 2]
    }
    list $code [regexp {miss not on the committed list \(MISSES.tsv\): miss-kit-delay: X made-up miss} $out] \
	[regexp {arc written that the committed list does not carry: R-extracted X QN timing CLK} $out] \
	[regexp {listed miss not measured by this run} $out] \
	[regexp {arc on the committed list \(tests/cases/written-arcs.tsv\) left out} $out]
} -result {1 1 1 1 1}

test unmet-4.2 {tools/unmet.tcl: a run folder without the gates' misses file exits 1 (the list can't be judged)} -body {
    set d [::unmettest::fakeRun unmet-tool-nogates {}]
    file delete [file join $d reports gates-misses.tsv]
    set code 0
    try {
	exec [info nameofexecutable] [file join $::clashTop tools unmet.tcl] $d 2>@1
    } trap {CHILDSTATUS} {out opts} {
	set code [lindex [dict get $opts -errorcode] 2]
    }
    set code
} -result 1

# --- the unmet rows that README.md and docs/*.md cite ------------------

# ::unmettest::cited --
#	The unmet row ids that a text cites, and whether each is a row of ids
#	(a glob such as cell-DFFASRHQNx1-* must match one at least).  A
#	citation is a word that starts with the part before the first "-" of
#	some id (cell-, finding-, ...) and is not a test name (power-2.4), or
#	any word after "UNMET.md, ".
# Returns a list of {id 0|1}: the prefixed words in the order of the
#	text, then the words after "UNMET.md, ".
proc ::unmettest::cited {text ids} {
    set prefixes [lsort -unique [lmap i $ids {lindex [split $i -] 0}]]
    set words [regexp -all -inline "\\m(?:[join $prefixes |])-\[A-Za-z0-9*-\]*\[A-Za-z0-9*\]" $text]
    foreach {- w} [regexp -all -inline {UNMET\.md, ([A-Za-z0-9*-]+)} $text] {lappend words $w}
    set out {}
    foreach w $words {
	if {[regexp {^[a-z]+-\d+(\.\d+)*$} $w]} continue
	lappend out [list $w [expr {[llength [lsearch -all -glob $ids $w]] > 0}]]
    }
    return $out
}

# ::unmettest::ids --
#	The row ids of UNMET.md.
proc ::unmettest::ids {} {
    return [lmap r [::clash::unmet::read [file join $::clashTop UNMET.md]] {dict get $r id}]
}

test unmet-5.1 {every unmet row cited in README.md and docs/*.md is a row of UNMET.md} -body {
    set out {}
    set n 0
    foreach f [concat [list [file join $::clashTop README.md]] [lsort [glob [file join $::clashTop docs *.md]]]] {
	set c [open $f r]
	set text [read $c]
	close $c
	foreach r [::unmettest::cited $text [::unmettest::ids]] {
	    incr n
	    if {![lindex $r 1]} {lappend out [list [file tail $f] [lindex $r 0]]}
	}
    }
    puts "unmet-5.1: $n citations read"
    list [expr {$n > 0}] $out
} -result {1 {}}

test unmet-5.2 {cited: one made-up citation of no row among cited rows is found; test names and words that share no prefix are not citations} -body {
    ::unmettest::cited "as (UNMET.md, finding-hidden-history) and rows `cell-DFFASRHQNx1-*`, not finding-nosuch-row; tests/power.test power-2.4, clock-to-output, channel-connected" [::unmettest::ids]
} -result {{finding-hidden-history 1} {cell-DFFASRHQNx1-* 1} {finding-nosuch-row 0} {finding-hidden-history 1}}

cleanupTests
