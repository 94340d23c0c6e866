# sim.test --
#	Deck templates and the ngspice runner: placeholders, the cache by deck
#	hash, failed runs (never cached), a missing simulator or include.
source [file join [file dirname [info script]] helpers.tcl]

set tpl [::clashtest::case rc_template.sp]
set dir [::clashtest::tmpdir sim]
::clash::sim::configure -dir $dir -jobs 2 -ngspice ngspice -cache 1

proc rc {r {half 0.35}} {
    ::clash::deck::fill $::tpl [dict create TITLE "rc $r" VDD 0.7 R $r HALF $half]
}

test deck-1.1 {an unfilled placeholder is an error} -body {
    ::clash::deck::fill $tpl {TITLE x VDD 0.7 R 1k}
} -returnCodes error -errorCode {CLASH DECK UNFILLED *} -match glob -result {*@HALF@ is not filled}

test deck-1.2 {an unused key is an error} -body {
    ::clash::deck::fill $tpl {TITLE x VDD 0.7 R 1k HALF 0.35 EXTRA 1}
} -returnCodes error -errorCode {CLASH DECK UNUSED *} -match glob -result {*has no @EXTRA@}

test deck-1.3 {a missing template is an error} -body {
    ::clash::deck::fill nosuchtemplate {}
} -returnCodes error -errorCode {CLASH DECK TEMPLATE *} -match glob -result {no deck template*}

test deck-2.1 {the corner's conditions; a corner not built is an error} -body {
    set c [::clash::deck::corner TT]
    list [dict get $c vdd] [dict get $c temp] [file tail [dict get $c model]]
} -result {0.7 25 7nm_TT.pm}

test deck-2.2 {corner nokit is an error} -body {
    ::clash::deck::corner nokit
} -returnCodes error -errorCode {CLASH DECK CORNER nokit} -match glob -result {*not built*}

test sim-1.1 {an RC delay: ln 2 RC, run in parallel, then from the cache} -body {
    set before [dict get [::clash::sim::stats] runs]
    set r [::clash::sim::runMany [list [rc 10k] [rc 20k]]]
    set t1 [expr {[dict get [lindex $r 0] tout] - 10.5e-12}]
    set t2 [expr {[dict get [lindex $r 1] tout] - 10.5e-12}]
    set runs [expr {[dict get [::clash::sim::stats] runs] - $before}]
    set hits [dict get [::clash::sim::stats] hits]
    ::clash::sim::run [rc 10k]
    list [expr {abs($t1 / (log(2) * 10e3 * 1e-15) - 1) < 0.05}] \
	[expr {abs($t2 / $t1 - 2) < 0.05}] $runs \
	[expr {[dict get [::clash::sim::stats] hits] - $hits}]
} -result {1 1 2 1}

test sim-1.2 {a failed measurement is an error naming deck and log, and is not cached} -body {
    set bad [rc 10k 0.9]
    set runs [dict get [::clash::sim::stats] runs]
    set e1 [catch {::clash::sim::run $bad} m1 o1]
    set e2 [catch {::clash::sim::run $bad} m2 o2]
    list $e1 $e2 [lrange [dict get $o1 -errorcode] 0 2] \
	[expr {[dict get [::clash::sim::stats] runs] - $runs}] \
	[regexp {deck .*\.sp, log .*\.log} $m1]
} -result {1 1 {CLASH SIM FAIL} 2 1}

test sim-1.3 {a deck ngspice rejects is an error} -body {
    ::clash::sim::run "* broken\nR1 a\n.tran 1p 1n\n.meas tran x find v(a) at=1p\n.end\n"
} -returnCodes error -errorCode {CLASH SIM FAIL *} -match glob -result {ngspice*}

test sim-1.4 {a deck that includes a missing file is an error} -body {
    ::clash::sim::run "* t\n.include [file join $dir none.pm]\n.end\n"
} -returnCodes error -errorCode {CLASH SIM INCLUDE *} -match glob -result {*missing file*}

test sim-1.5 {no simulator is an error, not an empty result} -body {
    ::clash::sim::configure -ngspice [file join $dir no-ngspice] -cache 0
    ::clash::sim::run [rc 33k]
} -cleanup {
    ::clash::sim::configure -ngspice ngspice -cache 1
} -returnCodes error -errorCode {CLASH SIM START *} -match glob -result {ngspice can't be started*}

test sim-1.6 {the cache key changes with an included file's text} -body {
    set inc [file join $dir inc.sp]
    set f [open $inc w]; puts $f "* a"; close $f
    set k1 [::clash::sim::Key "x\n.include $inc\n"]
    set f [open $inc w]; puts $f "* bb"; close $f
    set k2 [::clash::sim::Key "x\n.include $inc\n"]
    expr {$k1 ne $k2}
} -result 1

test sim-1.7 {an unknown option is an error} -body {
    ::clash::sim::configure -threads 2
} -returnCodes error -errorCode {CLASH SIM OPTION -threads} -result {unknown sim option "-threads"}

cleanupTests
