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

test deck-1.4 {a value of several lines for a placeholder on a comment line is an error} -body {
    ::clash::deck::fill $tpl [dict create TITLE "rc\nVbad x 0 1" VDD 0.7 R 1k HALF 0.35]
} -returnCodes error -errorCode {CLASH DECK COMMENT *} -match glob -result {*comment line*}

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

# --- raw output: decks that write clash.raw ---------------------------------

proc rcRaw {r {write "write clash.raw time v(in) v(out)"}} {
    ::clash::deck::fill [::clashtest::case rc_raw_template.sp] [dict create R $r WRITE $write]
}

test sim-2.1 {a deck that writes clash.raw: the raw file goes to the cache; readRaw gives time and the vectors, in the file's order of points} -body {
    set deck [rcRaw 10k]
    set res [::clash::sim::run $deck]
    set raw [::clash::sim::readRaw [::clash::sim::rawFile $deck]]
    set t [dict get $raw time]
    set out [dict get $raw v(out)]
    list [dict keys $raw] [expr {[llength $t] > 10}] [expr {[llength $out] == [llength $t]}] \
	[lindex $t 0] [expr {[lindex $t end] >= 200e-12 - 1e-15}] [expr {abs([lindex $out end] - 0.7) < 0.01}] \
	[expr {abs([dict get $res tout] - 10.5e-12 - log(2) * 10e3 * 1e-15) < 0.05 * log(2) * 10e3 * 1e-15}] \
	[file tail [file dirname [::clash::sim::rawFile $deck]]]
} -result {{time v(in) v(out)} 1 1 0.0 1 1 1 cache}

test sim-2.2 {readRaw: the vectors asked for only (any case); a vector the file lacks is an error} -body {
    set p [::clash::sim::rawFile [rcRaw 10k]]
    list [dict keys [::clash::sim::readRaw $p {V(OUT) time}]] \
	[catch {::clash::sim::readRaw $p {time v(nowhere)}} m o] [dict get $o -errorcode]
} -result [list {v(out) time} 1 [list CLASH SIM RAW VECTOR [::clash::sim::rawFile [rcRaw 10k]] v(nowhere)]]

test sim-2.3 {a cache hit needs the .meas and the .raw file: with the raw file removed the deck runs again and the raw file is back} -body {
    set deck [rcRaw 10k]
    ::clash::sim::run $deck
    set runs [dict get [::clash::sim::stats] runs]
    ::clash::sim::run $deck
    set hit [expr {[dict get [::clash::sim::stats] runs] - $runs}]
    file delete [::clash::sim::rawFile $deck]
    ::clash::sim::run $deck
    list $hit [expr {[dict get [::clash::sim::stats] runs] - $runs}] [file exists [::clash::sim::rawFile $deck]]
} -result {0 1 1}

test sim-2.4 {a run that writes no clash.raw though its deck says so fails, is not cached, and has no raw file} -body {
    set deck [rcRaw 12k "if 0\nwrite clash.raw time v(out)\nend"]
    set runs [dict get [::clash::sim::stats] runs]
    set e1 [catch {::clash::sim::run $deck} m1 o1]
    set e2 [catch {::clash::sim::run $deck} m2 o2]
    list $e1 $e2 [lrange [dict get $o1 -errorcode] 0 3] [expr {[dict get [::clash::sim::stats] runs] - $runs}] \
	[catch {::clash::sim::rawFile $deck} m3 o3] [lrange [dict get $o3 -errorcode] 0 3]
} -result {1 1 {CLASH SIM RAW MISSING} 2 1 {CLASH SIM RAW MISSING}}

test sim-2.5 {rawFile of a deck that never ran is an error} -body {
    ::clash::sim::rawFile [rcRaw 13k]
} -returnCodes error -errorCode {CLASH SIM RAW MISSING *} -match glob -result *

# ::rawCopy --
#	A copy of the 10k deck's raw file under the test folder, its bytes
#	changed by a command prefix called with the text (binary).
proc rawCopy {name change} {
    set f [open [::clash::sim::rawFile [rcRaw 10k]] rb]
    set t [read $f]
    close $f
    set p [file join $::dir $name.raw]
    set f [open $p wb]
    puts -nonewline $f [{*}$change $t]
    close $f
    return $p
}

test sim-2.6 {readRaw: a truncated raw file (the last double cut short, or half the data gone) is an error} -body {
    set out {}
    foreach {name cut} {short 3 half 0} {
	set p [rawCopy $name [list apply {{cut t} {
	    if {$cut} {return [string range $t 0 end-$cut]}
	    set at [expr {[string first "Binary:\n" $t] + 8}]
	    return [string range $t 0 [expr {$at + ([string length $t] - $at) / 2}]]
	}} $cut]]
	lappend out [catch {::clash::sim::readRaw $p} m o] [lrange [dict get $o -errorcode] 0 3]
    }
    set out
} -result {1 {CLASH SIM RAW TRUNCATED} 1 {CLASH SIM RAW TRUNCATED}}

test sim-2.7 {readRaw: a garbled header (no point count, a complex plot, a variable line changed, no Binary line, bytes past the data) is an error} -body {
    set out {}
    foreach {name from to} [list points "No. Points:" "No. Pts:" complex "Flags: real" "Flags: complex" \
	    variable "\t1\tv(in)" "\tx\tv(in)" binary "Binary:" "Values:" tail "" ""] {
	set p [rawCopy $name [list apply {{from to t} {
	    if {$from eq ""} {return "$t\0\0\0\0\0\0\0\0"}
	    return [string map [list $from $to] $t]
	}} $from $to]]
	lappend out $name [catch {::clash::sim::readRaw $p} m o] [lrange [dict get $o -errorcode] 0 3]
    }
    set out
} -result {points 1 {CLASH SIM RAW GARBLED} complex 1 {CLASH SIM RAW GARBLED} variable 1 {CLASH SIM RAW GARBLED} binary 1 {CLASH SIM RAW GARBLED} tail 1 {CLASH SIM RAW GARBLED}}

test sim-2.8 {readRaw: a missing file is an error} -body {
    ::clash::sim::readRaw [file join $dir none.raw]
} -returnCodes error -errorCode [list CLASH SIM RAW MISSING [file join $dir none.raw]] -match glob -result *

cleanupTests
