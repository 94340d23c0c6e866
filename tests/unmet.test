# unmet.test --
#	::clash::unmet::readRun, the measured misses of every cell
#	characterised into one reports folder (<cell>.misses.tsv each, as
#	::clash::char::Write writes them), on files written here.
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

cleanupTests
