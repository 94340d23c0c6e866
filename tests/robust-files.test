# robust-files.test --
#	Files written whole or not at all (a full and a read-only output
#	folder), run folders that are rebuilt and shared by two processes,
#	cache entries checked against their checksum and their deck, a cache
#	key that covers the included files, the OSDI library and ngspice's
#	version, abnormal ngspice ends, and the progress lines.  The full and
#	read-only folders are tmpfs mounts the test makes (it runs as root); a
#	mount that is refused fails the test, it is never skipped.  The
#	characterisations run the default cell with -tables edge -slews 10
#	-loads 1.44 (seven ngspice runs) against a cache the file fills once.
source [file join [file dirname [info script]] helpers.tcl]

namespace eval ::rbtest {
    variable clash [file join $::clashTop bin clash]
    variable top [file join $::clashTop build test robust-files]
    variable cell DFFHQNx1_ASAP7_75t_R
    variable small {-tables edge -slews 10 -loads 1.44}
    variable ref {}
}

# ::rbtest::unmountUnder --
#	Unmount every mount below dir (left by a run that stopped midway).
proc ::rbtest::unmountUnder {dir} {
    set f [open /proc/mounts r]
    set lines [split [read $f] \n]
    close $f
    foreach line $lines {
	set at [lindex $line 1]
	if {[string match $dir/* $at]} {
	    exec umount $at
	}
    }
}
::rbtest::unmountUnder $::rbtest::top
::clashtest::tmpdir robust-files
set ::rbtest::shared [::clashtest::tmpdir robust-files-sim]
set ::rbtest::unit [::clashtest::tmpdir robust-files-unit]

# ::rbtest::mount --
#	Mount a tmpfs of kb kilobytes on dir (made if missing).  A refused
#	mount is an error that names what the test needs.
proc ::rbtest::mount {dir kb} {
    file mkdir $dir
    try {
	exec mount -t tmpfs -o size=${kb}k tmpfs $dir
    } on error {msg} {
	error "can't mount a $kb kB tmpfs on $dir (this test needs root and tmpfs; it is not skipped): $msg"
    }
    return $dir
}

# ::rbtest::remount --
#	Remount the tmpfs on dir with options (e.g. ro, or size=1m).
proc ::rbtest::remount {dir opts} {
    exec mount -o remount,$opts $dir
}

# ::rbtest::umount --
#	Unmount dir where a mount is there.
proc ::rbtest::umount {dir} {
    ::rbtest::unmountUnder [file dirname $dir]
}

# ::rbtest::bytes --
#	A file's bytes.
proc ::rbtest::bytes {path} {
    set f [open $path rb]
    set b [read $f]
    close $f
    return $b
}

# ::rbtest::put --
#	Write bytes to a file (plainly, for planting test inputs).
proc ::rbtest::put {path bytes} {
    set f [open $path wb]
    puts -nonewline $f $bytes
    close $f
    return $path
}

# ::rbtest::fill --
#	Fill the tmpfs on dir with dir/filler so that keep bytes stay free.
proc ::rbtest::fill {dir keep} {
    set avail [lindex [exec df -B1 --output=avail $dir] end]
    set n [expr {$avail - $keep}]
    exec dd if=/dev/zero of=[file join $dir filler] bs=$n count=1 2>@1
    set left [lindex [exec df -B1 --output=avail $dir] end]
    if {$left != $keep} {
        error "filled $dir to $left bytes free, not $keep"
    }
}

# ::rbtest::clash --
#	Run bin/clash with args in a child tclsh.
# Returns {exit-code stderr} (stderr without its last newline).
proc ::rbtest::clash {args} {
    variable clash
    variable top
    set err [file join $top stderr-[clock microseconds].txt]
    set code 0
    try {
	exec [info nameofexecutable] $clash {*}$args > [file join $top stdout.txt] 2> $err
    } trap {CHILDSTATUS} {- opts} {
	set code [lindex [dict get $opts -errorcode] 2]
    }
    set text [string trimright [bytes $err] \n]
    file delete $err
    return [list $code $text]
}

# ::rbtest::reference --
#	The small characterisation run once into top/ref against the shared
#	cache (which it fills); an error where it does not exit 0.
# Returns the folder.
proc ::rbtest::reference {} {
    variable ref
    variable top
    variable cell
    variable small
    variable shared
    if {$ref eq ""} {
	set out [file join $top ref]
	lassign [clash characterise -cell $cell {*}$small -out $out -sim $shared -jobs 2] code err
	if {$code != 0} {
	    error "the reference characterisation exited $code: $err"
	}
	set ref $out
    }
    return $ref
}

# ::rbtest::partial --
#	The files (hidden ones too) under out/lib and out/reports that are
#	not byte for byte the reference run's file of that name.
proc ::rbtest::partial {out} {
    set bad {}
    foreach sub {lib reports} {
	foreach f [lsort [glob -nocomplain -types f -directory [file join $out $sub] * .*]] {
	    set r [file join [reference] $sub [file tail $f]]
	    if {![file isfile $r] || [bytes $f] ne [bytes $r]} {
		lappend bad [file join $sub [file tail $f]]
	    }
	}
    }
    return $bad
}

# ::rbtest::written --
#	The reference run's files under lib and reports that out holds.
proc ::rbtest::written {out} {
    set have {}
    foreach sub {lib reports} {
	foreach r [lsort [glob -nocomplain -types f -directory [file join [reference] $sub] *]] {
	    if {[file exists [file join $out $sub [file tail $r]]]} {
		lappend have [file join $sub [file tail $r]]
	    }
	}
    }
    return $have
}

# ::rbtest::all --
#	The reference run's files under lib and reports.
proc ::rbtest::all {} {
    return [written [reference]]
}

# ::rbtest::rc --
#	The RC step deck of tests/cases/rc_template.sp with resistance r.
proc ::rbtest::rc {r} {
    ::clash::deck::fill [::clashtest::case rc_template.sp] [dict create TITLE "rc $r" VDD 0.7 R $r HALF 0.35]
}

# ::rbtest::unitSim --
#	Point ::clash::sim at the file's unit folder (own cache and run
#	folders), the real ngspice, the kit's OSDI library.
proc ::rbtest::unitSim {{dir {}}} {
    variable unit
    ::clash::sim::configure -dir [expr {$dir eq "" ? $unit : $dir}] -jobs 2 -ngspice ngspice \
	-cache 1 -osdi {}
}
::rbtest::unitSim

# ::rbtest::entry --
#	The cache entry file of a deck in the configured folder.
proc ::rbtest::entry {deck} {
    return [file join [dict get [::clash::sim::configure] dir] cache [::clash::sim::Key $deck].meas]
}

# ::rbtest::said --
#	The sim layer's lines of a kind since index from of ::clashtest::said.
proc ::rbtest::said {from kind} {
    set out {}
    foreach s [lrange $::clashtest::said $from end] {
	if {[lindex $s 0] eq $kind} {
	    lappend out [lindex $s 1]
	}
    }
    return $out
}

# ::rbtest::fake --
#	A stand-in ngspice written to top/fakes/name: `-v` prints a version
#	line, any other call runs body (sh; $3 is the log file, $4 the deck).
proc ::rbtest::fake {name body} {
    variable top
    file mkdir [file join $top fakes]
    set p [file join $top fakes $name]
    put $p "#!/bin/sh\nif \[ \"\$1\" = -v \]; then echo '** ngspice-45 : Circuit level simulation program (a stand-in for a test)'; exit 0; fi\n$body\n"
    file attributes $p -permissions 0755
    return $p
}

# ::rbtest::damage --
#	Run deck once (its right result), change its cache entry's bytes by
#	the command prefix change, run it again.
# Returns {damaged-lines result-before result-after runs-between whole}:
#	the damaged lines said on the second run, the runs it made, and
#	whether the entry is whole after it (the same bytes as before).
proc ::rbtest::damage {deck change} {
    set before [::clash::sim::run $deck]
    set e [entry $deck]
    set good [bytes $e]
    put $e [{*}$change $good]
    set n [llength $::clashtest::said]
    set runs [dict get [::clash::sim::stats] runs]
    set after [::clash::sim::run $deck]
    list [said $n damaged] $before $after [expr {[dict get [::clash::sim::stats] runs] - $runs}] \
	[expr {[bytes $e] eq $good}]
}

# ::rbtest::crafted --
#	A cache entry with a right checksum over body.
proc ::rbtest::crafted {body} {
    return "clash-cache 1 sha256 [::clash::sim::Sha256 {} $body]\n$body"
}

# --- robust-4: files written whole or not at all --------------------------

test robust-4.1 {a full output folder: exit 1 naming the file and "no space left on device"; the files written before it are whole, the rest absent, no temporary file} -setup {
    ::rbtest::reference
    set out [::rbtest::mount [file join $::rbtest::top full] 16]
} -body {
    lassign [::rbtest::clash characterise -cell $::rbtest::cell {*}$::rbtest::small -out $out \
	-sim $::rbtest::shared -jobs 2] code err
    list $code $err [::rbtest::partial $out] [::rbtest::written $out]
} -cleanup {
    ::rbtest::umount $out
} -result [list 1 "clash: can't write [file join $::rbtest::top full reports DFFHQNx1_ASAP7_75t_R.power.tsv]: no space left on device" \
	       {} {lib/DFFHQNx1_ASAP7_75t_R_TT.lib reports/DFFHQNx1_ASAP7_75t_R.arcs.txt reports/DFFHQNx1_ASAP7_75t_R.kit.tsv}]

test robust-4.2 {after a full output folder, a rerun with space writes every file whole} -setup {
    set out [::rbtest::mount [file join $::rbtest::top refill] 16]
} -body {
    lassign [::rbtest::clash characterise -cell $::rbtest::cell {*}$::rbtest::small -out $out \
	-sim $::rbtest::shared -jobs 2] code1 err1
    ::rbtest::remount $out size=1m
    lassign [::rbtest::clash characterise -cell $::rbtest::cell {*}$::rbtest::small -out $out \
	-sim $::rbtest::shared -jobs 2] code2 err2
    list $code1 [string match "*no space left on device" $err1] $code2 $err2 [::rbtest::partial $out] \
	[expr {[::rbtest::written $out] eq [::rbtest::all]}]
} -cleanup {
    ::rbtest::umount $out
} -result {1 1 0 {} {} 1}

test robust-4.3 {a read-only output folder: exit 1 naming the library and "read-only file system"; the old library stays whole, nothing else is written} -setup {
    set out [::rbtest::mount [file join $::rbtest::top ro] 1024]
    file mkdir [file join $out lib] [file join $out reports]
    set lib [file join $out lib DFFHQNx1_ASAP7_75t_R_TT.lib]
    set old "/* an older library */\n[::rbtest::bytes [file join [::rbtest::reference] lib DFFHQNx1_ASAP7_75t_R_TT.lib]]"
    ::rbtest::put $lib $old
    ::rbtest::remount $out ro
} -body {
    lassign [::rbtest::clash characterise -cell $::rbtest::cell {*}$::rbtest::small -out $out \
	-sim $::rbtest::shared -jobs 2] code err
    list $code $err [expr {[::rbtest::bytes $lib] eq $old}] \
	[glob -nocomplain -tails -directory $out -types f lib/* lib/.* reports/* reports/.*]
} -cleanup {
    ::rbtest::umount $out
} -result [list 1 "clash: can't write [file join $::rbtest::top ro lib DFFHQNx1_ASAP7_75t_R_TT.lib]: read-only file system" \
	       1 lib/DFFHQNx1_ASAP7_75t_R_TT.lib]

test robust-4.4 {writeFile on a full folder: CLASH IO WRITE naming the file and the reason; the old file stays whole; no temporary file} -setup {
    set d [::rbtest::mount [file join $::rbtest::top wf] 16]
    set p [file join $d report.tsv]
    ::rbtest::put $p "old\twhole\n"
    ::rbtest::fill $d 0
} -body {
    set e [catch {::clash::writeFile $p [string repeat "new line of a report\n" 1000]} msg o]
    list $e [dict get $o -errorcode] $msg [::rbtest::bytes $p] [lsort [glob -nocomplain -tails -types f -directory $d * .*]]
} -cleanup {
    ::rbtest::umount $d
} -result [list 1 [list CLASH IO WRITE [file join $::rbtest::top wf report.tsv]] \
	       "can't write [file join $::rbtest::top wf report.tsv]: no space left on device" "old\twhole\n" {filler report.tsv}]

test robust-4.5 {writeFile and makeDir on a read-only folder: CLASH IO WRITE and CLASH IO MKDIR naming the path and the reason; the old file stays} -setup {
    set d [::rbtest::mount [file join $::rbtest::top rof] 64]
    set p [file join $d a.lib]
    ::rbtest::put $p "old\n"
    ::rbtest::remount $d ro
} -body {
    set e1 [catch {::clash::writeFile $p new} m1 o1]
    set e2 [catch {::clash::makeDir [file join $d reports]} m2 o2]
    list $e1 [dict get $o1 -errorcode] $m1 $e2 [dict get $o2 -errorcode] $m2 [::rbtest::bytes $p]
} -cleanup {
    ::rbtest::umount $d
} -result [list 1 [list CLASH IO WRITE [file join $::rbtest::top rof a.lib]] \
	       "can't write [file join $::rbtest::top rof a.lib]: read-only file system" \
	       1 [list CLASH IO MKDIR [file join $::rbtest::top rof reports]] \
	       "can't make the folder [file join $::rbtest::top rof reports]: read-only file system" "old\n"]

test robust-4.6 {clash merge into a full folder: exit 1 naming the library; the old merged library stays whole} -setup {
    set d [::rbtest::mount [file join $::rbtest::top merge] 16]
    set p [file join $d merged.lib]
    ::rbtest::put $p "/* an older merged library */\n"
    ::rbtest::fill $d 0
} -body {
    lassign [::rbtest::clash merge -o $p [file join [::rbtest::reference] lib DFFHQNx1_ASAP7_75t_R_TT.lib]] code err
    list $code $err [::rbtest::bytes $p] [lsort [glob -nocomplain -tails -types f -directory $d * .*]]
} -cleanup {
    ::rbtest::umount $d
} -result [list 1 "clash: can't write [file join $::rbtest::top merge merged.lib]: no space left on device" \
	       "/* an older merged library */\n" {filler merged.lib}]

test robust-4.7 {a writeFile that works: the text, and -binary bytes as they are; an unknown option is an error} -body {
    set p [file join $::rbtest::top plain.txt]
    ::clash::writeFile $p "a\nb"
    set t [::rbtest::bytes $p]
    ::clash::writeFile $p "\x00\xff\r\n" -binary
    list $t [::rbtest::bytes $p] [catch {::clash::writeFile $p x -append} m o] [dict get $o -errorcode]
} -result [list "a\nb" "\x00\xff\r\n" 1 {CLASH IO OPTION -append}]

# --- robust-5: run folders, cache entries, keys, ngspice ends, progress ----

test robust-5.1 {a full sim folder: the run fails naming .spiceinit and "no space left on device", none is left (not even empty); with space the next run works and gives the right value} -setup {
    ::rbtest::unitSim
    set right [dict get [::clash::sim::run [::rbtest::rc 17k]] tout]
    set d [::rbtest::mount [file join $::rbtest::top simfull] 64]
    file mkdir [file join $d cache] [file join $d run w0] [file join $d run w1]
    ::rbtest::fill $d 4096
    ::rbtest::unitSim $d
} -body {
    set e [catch {::clash::sim::run [::rbtest::rc 17k]} msg o]
    set left [lsort [glob -nocomplain -tails -types f -directory [file join $d run w0] * .*]]
    file delete [file join $d filler]
    set again [dict get [::clash::sim::run [::rbtest::rc 17k]] tout]
    list $e [dict get $o -errorcode] $msg $left [expr {$again eq $right}] \
	[::rbtest::bytes [file join $d run w0 .spiceinit]]
} -cleanup {
    ::rbtest::unitSim
    ::rbtest::umount $d
} -result [list 1 [list CLASH IO WRITE [file join $::rbtest::top simfull run w0 .spiceinit]] \
	       "can't write [file join $::rbtest::top simfull run w0 .spiceinit]: no space left on device" {} 1 \
	       "set num_threads=1\nosdi [::clashtest::kit osdi]\n"]

test robust-5.2 {an empty or garbled .spiceinit left in a run folder is rebuilt and the runs work} -setup {
    ::rbtest::unitSim
    set right [dict get [::clash::sim::run [::rbtest::rc 18k]] tout]
    set init [file join $::rbtest::unit run w0 .spiceinit]
} -body {
    set out {}
    foreach bad [list {} "set num_thr" "set num_threads=1\nosdi /nowhere/bsimcmg.osdi\n"] {
	::rbtest::put $init $bad
	::clash::sim::configure -cache 0
	lappend out [expr {[dict get [::clash::sim::run [::rbtest::rc 18k]] tout] eq $right}] \
	    [expr {[::rbtest::bytes $init] eq "set num_threads=1\nosdi [::clashtest::kit osdi]\n"}]
    }
    set out
} -cleanup {
    ::rbtest::unitSim
} -result {1 1 1 1 1 1}

test robust-5.3 {cache entry: a value multiplied by 10 fails the checksum: named, discarded, run again to the right value} -setup {
    ::rbtest::unitSim
    set deck [::rbtest::rc 21k]
} -body {
    lassign [::rbtest::damage $deck {apply {{t} {
	regexp {tout (\S+)} $t - v
	string map [list "tout $v" "tout [expr {$v * 10}]"] $t
    }}}] said before after runs whole
    list $said [expr {$after eq $before}] $runs $whole
} -result [list [list "cache entry [::rbtest::entry [::rbtest::rc 21k]] is damaged (its checksum does not match its content); discarded, the deck is run again"] 1 1 1]

test robust-5.4 {cache entry: truncated (cut in its results, cut in its header), empty: each named, discarded, run again to the right value} -setup {
    ::rbtest::unitSim
    set deck [::rbtest::rc 22k]
} -body {
    set out {}
    foreach cut {body head empty} {
	lassign [::rbtest::damage $deck [list apply {{cut t} {
	    switch -- $cut {
		body {string range $t 0 end-5}
		head {string range $t 0 30}
		empty {return {}}
	    }
	}} $cut]] said before after runs whole
	lappend out $cut [regsub {^cache entry \S+ } [lindex $said 0] {}] [llength $said] \
	    [expr {$after eq $before}] $runs $whole
    }
    set out
} -result [list \
	body "is damaged (its checksum does not match its content); discarded, the deck is run again" 1 1 1 1 \
	head "is damaged (no clash-cache header line); discarded, the deck is run again" 1 1 1 1 \
	empty "is damaged (empty); discarded, the deck is run again" 1 1 1 1]

test robust-5.5 {cache entry with a right checksum but garbled results (not pairs, a word for a number, an expected name missing, a name too many, an old entry without header): each named, discarded, run again} -setup {
    ::rbtest::unitSim
    set deck [::rbtest::rc 23k]
} -body {
    set out {}
    foreach body [list "tout \{\n" "tout 1e-11 x\n" "tout abc\n" "delay 1.5e-11\n" \
		      "tout 1e-11 delay 1.5e-11\n" "tout 1e-11 tout 2e-11\n" "@RAW@"] {
	lassign [::rbtest::damage $deck [list apply {{body t} {
	    if {$body eq "@RAW@"} {
		return [lindex [split $t \n] 1]\n
	    }
	    ::rbtest::crafted $body
	}} $body]] said before after runs whole
	lappend out [regsub {^cache entry \S+ is damaged } [lindex $said 0] {}] [expr {$after eq $before}] $runs $whole
    }
    set out
} -result [list \
	{(its results are not name value pairs); discarded, the deck is run again} 1 1 1 \
	{(its results are not name value pairs); discarded, the deck is run again} 1 1 1 \
	{(the value of tout is not a number: "abc"); discarded, the deck is run again} 1 1 1 \
	{(its names are not the deck's: missing {tout}, extra {delay}); discarded, the deck is run again} 1 1 1 \
	{(its names are not the deck's: missing {}, extra {delay}); discarded, the deck is run again} 1 1 1 \
	{(a name appears twice in its results: tout tout); discarded, the deck is run again} 1 1 1 \
	{(no clash-cache header line); discarded, the deck is run again} 1 1 1]

test robust-5.6 {a raw file changed under its cache entry: named, both discarded, run again; a raw line missing for a deck that writes clash.raw is damage too} -setup {
    ::rbtest::unitSim
    set deck [::clash::deck::fill [::clashtest::case rc_raw_template.sp] \
	[dict create R 24k WRITE "write clash.raw time v(in) v(out)"]]
} -body {
    set before [::clash::sim::run $deck]
    set raw [::clash::sim::rawFile $deck]
    set e [::rbtest::entry $deck]
    set good [::rbtest::bytes $raw]
    ::rbtest::put $raw "[string range $good 0 end-8][string repeat \x01 8]"
    set n [llength $::clashtest::said]
    set after [::clash::sim::run $deck]
    set s1 [::rbtest::said $n damaged]
    ::rbtest::put $e [::rbtest::crafted "[lindex [split [::rbtest::bytes $e] \n] 1]\n"]
    set n [llength $::clashtest::said]
    set again [::clash::sim::run $deck]
    list [expr {$s1 eq [list "cache entry $e is damaged (the raw file $raw does not match its checksum); discarded, the deck is run again"]}] \
	[expr {$after eq $before && $again eq $before}] \
	[regsub {^cache entry \S+ } [lindex [::rbtest::said $n damaged] 0] {}] \
	[dict keys [::clash::sim::readRaw $raw]]
} -result [list 1 1 "is damaged (no raw sha256 line for a deck that writes clash.raw); discarded, the deck is run again" {time v(in) v(out)}]

test robust-5.7 {a whole cache entry: the header and its checksum, the results, read back as a hit; the damaged count in stats} -setup {
    ::rbtest::unitSim
    set deck [::rbtest::rc 25k]
} -body {
    set r [::clash::sim::run $deck]
    set lines [split [::rbtest::bytes [::rbtest::entry $deck]] \n]
    set hits [dict get [::clash::sim::stats] hits]
    ::clash::sim::run $deck
    list [regexp {^clash-cache 1 sha256 [0-9a-f]{64}$} [lindex $lines 0]] \
	[expr {[lindex $lines 1] eq "tout [dict get $r tout]"}] [lrange $lines 2 end] \
	[expr {[dict get [::clash::sim::stats] hits] - $hits}] [lsort [dict keys [::clash::sim::stats]]]
} -result {1 1 {{}} 1 {damaged fails hits runs}}

test robust-5.8 {bin/clash with a cached delay multiplied by 10: the entries named on stderr, run again; the library is the right one} -setup {
    ::rbtest::reference
    set out [file join $::rbtest::top x10]
    set hit {}
    foreach e [glob -directory [file join $::rbtest::shared cache] *.meas] {
	set t [::rbtest::bytes $e]
	if {[regexp {\ndelay (\S+)} $t - v]} {
	    ::rbtest::put $e [string map [list "delay $v" "delay [expr {$v * 10}]"] $t]
	    lappend hit $e
	}
    }
} -body {
    lassign [::rbtest::clash characterise -cell $::rbtest::cell {*}$::rbtest::small -out $out \
	-sim $::rbtest::shared -jobs 2] code err
    set lines [split $err \n]
    list $code [llength $hit] [lsort [lsearch -all -inline -glob $lines "clash: cache entry *"]] \
	[llength [lsearch -all -inline -regexp $lines {^clash: \S+: (\d+ decks?, \d+ from the cache, \d+ to run|\d+/\d+ decks done \(\d+ from cache, \d+ failed\))$}]] \
	[llength $lines] [::rbtest::partial $out] [expr {[::rbtest::written $out] eq [::rbtest::all]}]
} -result [list 0 2 [lsort [lmap e [glob -nocomplain -directory [file join $::rbtest::shared cache] *.meas] {
    if {![regexp {\ndelay } [::rbtest::bytes $e]]} continue
    set e "clash: cache entry $e is damaged (its checksum does not match its content); discarded, the deck is run again"
}]] 2 4 {} 1]

test robust-5.9 {the cache key changes with an included file's content, and the run uses the new content} -setup {
    ::rbtest::unitSim
    set d [file join $::rbtest::top include]
    file mkdir $d
    set inc [file join $d rc.inc]
    set deck [::clash::deck::fill [::clashtest::case rc_include_template.sp] [dict create INCLUDE $inc]]
} -body {
    ::rbtest::put $inc ".subckt rcsub a b\nR1 a b 10k\nC1 b 0 1f\n.ends\n"
    set k1 [::clash::sim::Key $deck]
    set t1 [expr {[dict get [::clash::sim::run $deck] tout] - 10.5e-12}]
    ::rbtest::put $inc ".subckt rcsub a b\nR1 a b 20k\nC1 b 0 1f\n.ends\n"
    set k2 [::clash::sim::Key $deck]
    set t2 [expr {[dict get [::clash::sim::run $deck] tout] - 10.5e-12}]
    list [expr {$k1 ne $k2}] [expr {abs($t2 / $t1 - 2) < 0.05}]
} -result {1 1}

test robust-5.10 {the cache key covers the OSDI library's content (not its path) and ngspice's version line} -setup {
    ::rbtest::unitSim
    set d [file join $::rbtest::top osdi]
    file mkdir $d
} -body {
    set deck [::rbtest::rc 26k]
    set k0 [::clash::sim::Key $deck]
    set e0 [::clash::sim::Env]
    set inject [list [::clash::sim::Key $deck $e0] \
	[::clash::sim::Key $deck [dict replace $e0 osdi [string repeat 0 64]]] \
	[::clash::sim::Key $deck [dict replace $e0 version "ngspice-46 : Circuit level simulation program"]]]
    set a [::rbtest::put [file join $d a.osdi] "one library"]
    set b [::rbtest::put [file join $d b.osdi] "another library"]
    set c [::rbtest::put [file join $d c.osdi] "one library"]
    set byOsdi {}
    foreach f [list $a $b $c] {
	::clash::sim::configure -osdi $f
	lappend byOsdi [::clash::sim::Key $deck]
    }
    ::clash::sim::configure -osdi {} -ngspice [::rbtest::fake other-version {exit 0}]
    set byVersion [::clash::sim::Key $deck]
    list [expr {[lindex $inject 0] eq $k0}] [llength [lsort -unique [concat $k0 [lrange $inject 1 end]]]] \
	[expr {[lindex $byOsdi 0] eq [lindex $byOsdi 2]}] [expr {[lindex $byOsdi 0] ne [lindex $byOsdi 1]}] \
	[expr {$k0 ni $byOsdi}] [expr {$byVersion ne $k0}] [dict get $e0 version]
} -cleanup {
    ::rbtest::unitSim
} -result {1 3 1 1 1 1 {ngspice-45 : Circuit level simulation program}}

test robust-5.11 {an ngspice whose version can't be read is an error, never a default: no version line, -v failing, no such program} -setup {
    ::rbtest::unitSim
    file mkdir [file join $::rbtest::top fakes]
} -body {
    set out {}
    foreach exe [list [::rbtest::put [file join $::rbtest::top fakes noversion] "#!/bin/sh\necho 'a simulator'\n"] \
		     [::rbtest::put [file join $::rbtest::top fakes vfails] "#!/bin/sh\nexit 2\n"] \
		     [file join $::rbtest::top fakes none]] {
	if {[file exists $exe]} {file attributes $exe -permissions 0755}
	::clash::sim::configure -ngspice $exe
	lappend out [catch {::clash::sim::run [::rbtest::rc 27k]} m o] [lrange [dict get $o -errorcode] 0 2] \
	    [lindex [split $m :] 0]
    }
    set out
} -cleanup {
    ::rbtest::unitSim
} -result [list \
	1 {CLASH SIM VERSION} "ngspice's version can't be read" \
	1 {CLASH SIM VERSION} "ngspice's version can't be read" \
	1 {CLASH SIM START} "ngspice can't be started"]

test robust-5.12 {ngspice killed by SIGKILL: CLASH SIM KILLED naming the deck, the log and the signal; nothing cached} -setup {
    ::rbtest::unitSim
    ::clash::sim::configure -ngspice [::rbtest::fake killed {kill -9 $$}]
} -body {
    set deck [::rbtest::rc 28k]
    set e [catch {::clash::sim::run $deck -label killed} msg o]
    lassign [dict get $o -errorcode] - - - sp log sig
    list $e [lrange [dict get $o -errorcode] 0 2] $sig \
	[expr {$msg eq "ngspice was killed (SIGKILL): deck $sp, log $log"}] \
	[string match [file join $::rbtest::unit run w*]/killed-*.sp $sp] [file exists $sp] \
	[file exists [::rbtest::entry $deck]]
} -cleanup {
    ::rbtest::unitSim
} -result {1 {CLASH SIM KILLED} SIGKILL 1 1 1 0}

test robust-5.13 {ngspice that exits 0 without a log, that writes a garbled log, that exits 3: each a CLASH SIM FAIL naming the deck (and log); nothing cached} -setup {
    ::rbtest::unitSim
} -body {
    set out {}
    foreach {name body} {
	nolog {exit 0}
	garbled {printf 'tout = 1.2.3e-x\n%%%% not a log\n' > "$3"; exit 0}
	status3 {echo some output; exit 3}
    } {
	::clash::sim::configure -ngspice [::rbtest::fake $name $body]
	set deck [::rbtest::rc 29k]
	set e [catch {::clash::sim::run $deck -label $name} msg o]
	set sp [lindex [dict get $o -errorcode] 3]
	set log [lindex [dict get $o -errorcode] 4]
	lappend out $name $e [lrange [dict get $o -errorcode] 0 2] \
	    [string map [list $sp DECK $log LOG] $msg] [file exists [::rbtest::entry $deck]]
    }
    set out
} -cleanup {
    ::rbtest::unitSim
} -result {nolog 1 {CLASH SIM FAIL} {ngspice wrote no log for DECK} 0 garbled 1 {CLASH SIM FAIL} {ngspice run failed (missing: tout); deck DECK, log LOG} 0 status3 1 {CLASH SIM FAIL} {ngspice exited with an error (status 3): deck DECK, log LOG} 0}

test robust-5.14 {two bin/clash characterise of one cell at once into one fresh output folder (its sim folder shared): both exit 0, the library and reports whole and right, two run folders used, no lock left} -setup {
    ::rbtest::reference
    set out [::clashtest::tmpdir robust-files-side]
    set sim [file join $out sim]
} -body {
    set chans {}
    foreach i {1 2} {
	lappend chans [open |[list [info nameofexecutable] $::rbtest::clash characterise -cell $::rbtest::cell \
	    {*}$::rbtest::small -out $out -jobs 1 2>@1] r]
    }
    set res {}
    foreach c $chans {
	set text [read $c]
	set code 0
	try {
	    close $c
	} trap {CHILDSTATUS} {- o} {
	    set code [lindex [dict get $o -errorcode] 2]
	}
	lappend res $code
    }
    lappend res [::rbtest::partial $out] [expr {[::rbtest::written $out] eq [::rbtest::all]}]
    set used [lmap w [lsort [glob -tails -directory [file join $sim run] w*]] {
	expr {[llength [glob -nocomplain -directory [file join $sim run $w] *.sp]] ? $w : [continue]}
    }]
    lappend res $used [glob -nocomplain -directory [file join $sim run] */lock */.lock-*]
} -result {0 0 {} 1 {w0 w1} {}}

test robust-5.15 {a run folder locked by a live process is left alone (the next one is used); a stale lock (a gone process, or no pid) is taken over and released} -setup {
    set sim [::clashtest::tmpdir robust-files-lock-sim]
    ::rbtest::unitSim $sim
    ::clash::sim::configure -jobs 1
    file mkdir [file join $sim run w0]
    set dead 0
    for {set p [expr {[::rbtest::bytes /proc/sys/kernel/pid_max] - 1}]} {$p > 1} {incr p -1} {
	if {![file exists /proc/$p]} {set dead $p; break}
    }
} -body {
    set lock [file join $sim run w0 lock]
    ::rbtest::put $lock "1\n"
    ::clash::sim::run [::rbtest::rc 31k] -label live
    set live [list [::rbtest::bytes $lock] [llength [glob -nocomplain -directory [file join $sim run w0] live-*.sp]] \
	[llength [glob -nocomplain -directory [file join $sim run w1] live-*.sp]]]
    set out {}
    foreach {name pid} [list gone $dead nopid {}] {
	::rbtest::put $lock "$pid\n"
	::clash::sim::run [::rbtest::rc [expr {$pid eq "" ? "32k" : "33k"}]] -label $name
	lappend out $name [llength [glob -nocomplain -directory [file join $sim run w0] $name-*.sp]] \
	    [file exists $lock] [glob -nocomplain -directory [file join $sim run w0] lock.*]
    }
    list [expr {$dead > 1}] $live $out
} -cleanup {
    ::rbtest::unitSim
} -result {1 {{1
} 0 1} {gone 1 0 {} nopid 1 0 {}}}

test robust-5.16 {progress: a batch of 20 runs says its start and each tenth, 2 from the cache; a batch of 3 says its start and its end; a batch all from the cache says nothing} -setup {
    ::rbtest::unitSim
    set decks [lmap r {41 42 43 44 45 46 47 48 49 50 51 52 53 54 55 56 57 58 59 60} {::rbtest::rc ${r}k}]
    ::clash::sim::runMany [lrange $decks 0 1]
} -body {
    set n [llength $::clashtest::said]
    ::clash::sim::runMany $decks -label "rc batch"
    set big [::rbtest::said $n progress]
    set n [llength $::clashtest::said]
    ::clash::sim::runMany [lmap r {61 62 63} {::rbtest::rc ${r}k}] -label "rc small"
    set small [::rbtest::said $n progress]
    set n [llength $::clashtest::said]
    ::clash::sim::runMany $decks -label "rc cached"
    list $big $small [::rbtest::said $n progress]
} -result [list [list "rc batch: 20 decks, 2 from the cache, 18 to run" \
	{*}[lmap d {4 6 8 10 11 13 15 17 19 20} {set d "rc batch: $d/20 decks done (2 from cache, 0 failed)"}]] \
	[list "rc small: 3 decks, 0 from the cache, 3 to run" "rc small: 3/3 decks done (0 from cache, 0 failed)"] {}]

test robust-5.17 {bin/clash prints its progress on stderr and exits 0: every stderr line is a progress line, the cell and kind in each label} -setup {
    set sim [::clashtest::tmpdir robust-files-progress-sim]
    foreach e [glob -directory [file join $::rbtest::shared cache] *] {
	file mkdir [file join $sim cache]
	file copy $e [file join $sim cache]
    }
    set pin [lindex [glob -directory [file join $sim cache] *.meas] 0]
    file delete $pin
} -body {
    lassign [::rbtest::clash characterise -cell $::rbtest::cell {*}$::rbtest::small \
	-out [file join $::rbtest::top progress] -sim $sim -jobs 2] code err
    set lines [split $err \n]
    list $code [llength $lines] \
	[llength [lsearch -all -inline -regexp $lines {^clash: \S*DFFHQNx1_ASAP7_75t_R\S*: (\d+ decks?, \d+ from the cache, 1 to run|\d+/\d+ decks done \(\d+ from cache, 0 failed\))$}]]
} -result {0 2 2}

::rbtest::unmountUnder $::rbtest::top
cleanupTests
