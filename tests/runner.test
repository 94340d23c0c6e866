# runner.test --
#	The test runner tests/all.tcl: copies of it run in a child tclsh, each
#	in a folder under build/test beside small test files that this file
#	writes (so a copy runs those files only): a file that
#	stops with an error while it is sourced (between its tests, before
#	any, or by exiting non-zero) is named as a failure and fails the run
#	beside a file that passes; a folder of passing files passes; a failed
#	and a skipped test still count as they did.
source [file join [file dirname [info script]] helpers.tcl]

namespace eval ::runnertest {
    # The body of each test file this file writes: name -> text.
    variable files [dict create \
	pass.test {test pass-1.1 {passes} -body {expr {1 + 1}} -result 2
test pass-1.2 {passes} -body {string length abc} -result 3} \
	crash_between.test {test crash-1.1 {passes, then the file stops} -body {expr {1 + 1}} -result 2
error "deliberate error between two tests"
test crash-1.2 {never run} -body {expr {1 + 1}} -result 2} \
	crash_first.test {error "deliberate error before any test"
test first-1.1 {never run} -body {expr {1 + 1}} -result 2} \
	exit_code.test {test exit-1.1 {passes, then the file exits 3} -body {expr {1 + 1}} -result 2
exit 3} \
	fails.test {test fails-1.1 {fails} -body {expr {1 + 1}} -result 3} \
	skips.test {test skips-1.1 {skipped by a constraint no one sets} -constraints noSuchConstraint -body {expr {1}} -result 1}]
}

# ::runnertest::folder --
#	A fresh folder build/test/runner-<name> holding a copy of
#	tests/all.tcl in its tests/ and the named test files beside it, each
#	with tcltest loaded before its body and cleanupTests after it.  The
#	copy's own folder is its test folder, so it runs these files only.
# Returns the path of the copy of all.tcl.
proc ::runnertest::folder {name tests} {
    variable files
    set d [file join [::clashtest::tmpdir runner-$name] tests]
    file mkdir $d
    file copy [file join $::clashTop tests all.tcl] $d
    foreach t $tests {
	set f [open [file join $d $t] w]
	puts $f "package require tcltest 2.5\nnamespace import ::tcltest::*"
	puts $f [dict get $files $t]
	puts $f "cleanupTests"
	close $f
    }
    return [file join $d all.tcl]
}

# ::runnertest::run --
#	A copy of all.tcl (folder's) in a child tclsh with the options args.
# Returns {exit code, the lines "<file>: test file error", the last line}.
proc ::runnertest::run {all args} {
    try {
	set out [exec [info nameofexecutable] $all {*}$args 2>@1]
	set code 0
    } trap CHILDSTATUS {out opts} {
	set code [lindex [dict get $opts -errorcode] 2]
	# exec adds this line after the child's output.
	set out [regsub {\n?child process exited abnormally$} $out {}]
    }
    set named [lsearch -all -inline -regexp [split $out \n] {^\S+: test file error$}]
    return [list $code [lsort $named] [lindex [split [string trimright $out \n] \n] end]]
}

test runner-1.1 {a file that stops with an error between two tests is named as a failure beside a passing file; the run fails} -body {
    ::runnertest::run [::runnertest::folder between {pass.test crash_between.test}]
} -result {1 {{crash_between.test: test file error}} {2 passed, 1 failed}}

test runner-1.2 {a file that stops with an error before any test is named as a failure; the run fails} -body {
    ::runnertest::run [::runnertest::folder first {pass.test crash_first.test}]
} -result {1 {{crash_first.test: test file error}} {2 passed, 1 failed}}

test runner-1.3 {a file that exits non-zero without an error message is named as a failure; the run fails} -body {
    ::runnertest::run [::runnertest::folder exit {pass.test exit_code.test}]
} -result {1 {{exit_code.test: test file error}} {2 passed, 1 failed}}

test runner-1.4 {two files that stop with errors are both named, each one failure} -body {
    ::runnertest::run [::runnertest::folder two {pass.test crash_between.test crash_first.test}]
} -result {1 {{crash_between.test: test file error} {crash_first.test: test file error}} {2 passed, 2 failed}}

test runner-1.5 {a run narrowed to the file that stops (-file) names it and fails} -body {
    ::runnertest::run [::runnertest::folder narrowed {pass.test crash_between.test}] -file crash_between.test
} -result {1 {{crash_between.test: test file error}} {0 passed, 1 failed, 0 skipped}}

test runner-1.6 {control: a folder of passing files passes, no file named} -body {
    ::runnertest::run [::runnertest::folder control {pass.test}]
} -result {0 {} {2 passed, 0 failed}}

test runner-1.7 {a failed test fails the run; a skipped test fails the full run} -body {
    list [::runnertest::run [::runnertest::folder failed {pass.test fails.test}]] \
	[::runnertest::run [::runnertest::folder skipped {pass.test skips.test}]]
} -result {{1 {} {2 passed, 1 failed}} {1 {} {2 passed, 1 failed}}}

test runner-1.8 {-testdir names the folder of test files (a full run, not a narrowed one)} -body {
    set other [file dirname [::runnertest::folder other {pass.test fails.test}]]
    ::runnertest::run [::runnertest::folder own {pass.test}] -testdir $other
} -result {1 {} {2 passed, 1 failed}}

cleanupTests
