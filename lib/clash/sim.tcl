# sim.tcl --
#
#	::clash::sim runs ngspice 45 in batch mode, one thread a run, in a run
#	folder per worker, a few runs at a time.  Results (the .meas values of
#	a deck) are cached by a key that covers what decides them: the deck
#	text, the text of every file the deck includes, the OSDI library the
#	run folder's .spiceinit loads and ngspice's version line.  A failed
#	run is never cached and never defaulted.
#
#	Cache entries.  cache/<key>.meas holds the line "clash-cache 1 sha256
#	<hex>", hex the SHA-256 of the lines after it: the results as name
#	value pairs on one line and, for a deck that writes clash.raw, the
#	line "raw sha256 <hex of cache/<key>.raw>".  An entry that is empty,
#	fails its checksum, or whose results are not numbers under exactly the
#	deck's measurement names is named on stderr, deleted and run again.
#
#	Run folders.  Worker folders run/w<i> are taken by a lock file
#	(run/w<i>/lock, the owner's pid) for the length of a batch, so
#	processes that share a -sim folder use different folders; a lock whose
#	process is gone is taken over.  A taken folder's .spiceinit is
#	rewritten where its text is not exactly what it should be.  Every file
#	is written whole or not at all (::clash::writeFile).
#
#	Raw output.  A deck whose .control section writes its vectors with
#	`write clash.raw <vectors>` (that fixed name, in the worker's run
#	folder) gets the file moved into the cache as cache/<key>.raw after a
#	good run, next to cache/<key>.meas; a run that leaves no readable
#	clash.raw fails and is not cached, and a cache hit for such a deck
#	needs both files.  rawFile gives the cached file of a deck that has
#	run, readRaw reads ngspice 45's binary raw format (a text header with
#	"No. Variables:", "No. Points:" and the "Variables:" list, then
#	"Binary:" and one real double a variable, point after point).
#
#	Progress.  A batch with decks to run says (through -say, on stderr by
#	default) what it runs (its label) and how many come from the cache,
#	then how many are done at each tenth of its runs (a batch of ten runs
#	or more) and at the last.  A batch all from the cache says nothing.

namespace eval ::clash::sim {
    namespace export configure run runMany stats rawFile readRaw
    variable cfg [dict create jobs 2 dir {} ngspice ngspice cache 1 osdi {} \
	say ::clash::sim::Say]
    variable stats [dict create runs 0 hits 0 fails 0 damaged 0]
    variable fileHash {}
    variable versions {}
}

# ::clash::sim::configure --
#	Set options: -jobs N (ngspice runs at once), -dir folder (holds cache/
#	and run/), -ngspice exe, -cache 0|1, -osdi file (the OSDI library
#	.spiceinit loads; empty: the kit's bsimcmg.osdi under $PDK_ROOT),
#	-say command (called with a kind, progress or damaged, and a line
#	for the user; by default Say, which writes it on stderr).
# Returns the configuration dict.
proc ::clash::sim::configure {args} {
    variable cfg
    foreach {k v} $args {
	set key [string trimleft $k -]
	if {![dict exists $cfg $key]} {
	    ::clash::error [list SIM OPTION $k] "unknown sim option \"$k\""
	}
	if {$key eq "jobs" && (![string is integer -strict $v] || $v < 1)} {
	    ::clash::error [list SIM OPTION $k] "-jobs takes a whole number from 1 up"
	}
	dict set cfg $key $v
    }
    if {[dict get $cfg dir] eq ""} {
	dict set cfg dir [file join [::clash::root] build sim]
    }
    return $cfg
}

# ::clash::sim::stats --
#	Counts of ngspice runs, cache hits, failures and damaged cache
#	entries (discarded and run again) in this process.
proc ::clash::sim::stats {} {
    variable stats
    return $stats
}

# ::clash::sim::Key --
#	The cache key of a deck: SHA-256 of its text, of the text of each
#	file it includes (so a changed model file or netlist misses the
#	cache), of the OSDI library and of ngspice's version line.  env: a
#	dict {osdi hash version line}, by default this process's (Env).
proc ::clash::sim::Key {deck {env {}}} {
    if {$env eq ""} {
	set env [Env]
    }
    set parts [list $deck]
    foreach {- path} [regexp -all -inline -line {^\s*\.(?:include|inc|lib)\s+"?([^"\s]+)"?} $deck] {
	if {![file readable $path]} {
	    ::clash::error [list SIM INCLUDE $path] "deck includes a missing file: $path"
	}
	lappend parts [FileHash $path]
    }
    lappend parts "osdi [dict get $env osdi]" "ngspice [dict get $env version]"
    return [Sha256 {} [join $parts \n]]
}

# ::clash::sim::Env --
#	What besides the deck decides a result: {osdi <SHA-256 of the OSDI
#	library> version <ngspice's version line>}.
proc ::clash::sim::Env {} {
    return [dict create osdi [FileHash [OsdiPath]] version [Version]]
}

# ::clash::sim::FileHash --
#	SHA-256 of a file's content, kept while its inode, times and size
#	stay.  The times count whole seconds, so a file changed within the
#	last two seconds is hashed afresh each time (a change in the same
#	second would not show in its stamp).
proc ::clash::sim::FileHash {path} {
    variable fileHash
    file stat $path st
    set stamp [list $path $st(ino) $st(mtime) $st(ctime) $st(size)]
    if {[dict exists $fileHash $stamp]} {
	return [dict get $fileHash $stamp]
    }
    set hash [Sha256 [list -- $path] {}]
    if {max($st(mtime), $st(ctime)) < [clock seconds] - 1} {
	dict set fileHash $stamp $hash
    }
    return $hash
}

# ::clash::sim::OsdiPath --
#	The OSDI library the run folders load: -osdi, or the kit's
#	bsimcmg.osdi.  Unset PDK_ROOT or a missing file is CLASH SIM KIT.
proc ::clash::sim::OsdiPath {} {
    variable cfg
    set osdi [dict get $cfg osdi]
    if {$osdi eq ""} {
	if {![info exists ::env(PDK_ROOT)]} {
	    ::clash::error {SIM KIT PDK_ROOT} "PDK_ROOT is not set: bsimcmg.osdi can't be found"
	}
	set osdi [file join $::env(PDK_ROOT) asap7 models osdi bsimcmg.osdi]
    }
    if {![file readable $osdi]} {
	::clash::error [list SIM KIT $osdi] "kit OSDI model missing: $osdi"
    }
    return $osdi
}

# ::clash::sim::Version --
#	The version line of `ngspice -v` (e.g. "ngspice-45 : Circuit level
#	simulation program"), read once per process and executable.  An
#	ngspice that can't be started is CLASH SIM START; one whose -v fails
#	or prints no version line is CLASH SIM VERSION (never a default).
proc ::clash::sim::Version {} {
    variable cfg
    variable versions
    set exe [dict get $cfg ngspice]
    if {[dict exists $versions $exe]} {
	return [dict get $versions $exe]
    }
    try {
	set out [exec -- $exe -v < /dev/null 2>@1]
    } trap {POSIX} {msg} {
	::clash::error [list SIM START $exe] "ngspice can't be started: $msg"
    } on error {msg} {
	# a non-zero exit, a signal: the version is not known
	::clash::error [list SIM VERSION $exe] "ngspice's version can't be read: `$exe -v` ended with an error: $msg"
    }
    if {![regexp -line {^\W*(ngspice-\S+.*?)\s*$} $out - line]} {
	::clash::error [list SIM VERSION $exe] "ngspice's version can't be read: `$exe -v` printed no ngspice-<version> line"
    }
    dict set versions $exe $line
    return $line
}

# ::clash::sim::Sha256 --
#	SHA-256 (hex) of files or of a text, by coreutils' sha256sum (the
#	pure-Tcl digest took about 0.15 s a deck, which made a fully cached
#	characterisation take over a minute).
proc ::clash::sim::Sha256 {files text} {
    if {[llength $files]} {
	set out [exec sha256sum {*}$files]
    } else {
	set out [exec sha256sum << [encoding convertto utf-8 $text]]
    }
    return [lindex $out 0]
}

# ::clash::sim::Expected --
#	Names (lower case) of the measurements of a deck: its .meas lines
#	and the meas commands of its .control section.
proc ::clash::sim::Expected {deck} {
    set names {}
    foreach {- n} [regexp -all -inline -line -nocase {^\s*\.?meas(?:ure)?\s+\w+\s+(\S+)} $deck] {
	lappend names [string tolower $n]
    }
    return $names
}

# ::clash::sim::Parse --
#	Read the .meas results from an ngspice log.
# Returns a dict name -> value, or raises CLASH SIM FAIL naming deck and log
#	where a measurement failed or is missing.
proc ::clash::sim::Parse {deck deckFile logFile} {
    set f [open $logFile r]
    set log [read $f]
    close $f
    set res {}
    foreach {- n v} [regexp -all -inline -line \
	    {^\s*(\w+)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(?:\s|$)} $log] {
	dict set res [string tolower $n] $v
    }
    set bad {}
    set out {}
    foreach n [Expected $deck] {
	if {![dict exists $res $n]} {
	    lappend bad $n
	} else {
	    dict set out $n [dict get $res $n]
	}
    }
    if {[regexp -line {^.*failed!.*$} $log line] || [llength $bad]} {
	::clash::error [list SIM FAIL $deckFile $logFile] \
	    "ngspice run failed ([string trim [expr {[llength $bad] ? "missing: [join $bad]" : $line}]]); deck $deckFile, log $logFile"
    }
    return $out
}

# ::clash::sim::run --
#	Run one deck.
# Returns the dict of its .meas results.
proc ::clash::sim::run {deck args} {
    return [lindex [runMany [list $deck] {*}$args] 0]
}

# ::clash::sim::runMany --
#	Run a list of decks, -jobs at a time, each worker in its own folder.
#	Options: -label text (names the run folders' decks and the progress
#	lines: what runs, e.g. the cell and the kind of deck).
# Returns the list of result dicts in the order of the decks.
proc ::clash::sim::runMany {decks args} {
    variable cfg
    variable stats
    configure
    set label run
    foreach {k v} $args {
	switch -- $k {
	    -label {set label $v}
	    default {::clash::error [list SIM OPTION $k] "unknown runMany option \"$k\""}
	}
    }
    set cacheDir [file join [dict get $cfg dir] cache]
    ::clash::makeDir $cacheDir
    set results [lrepeat [llength $decks] {}]
    set queue {}
    set env [Env]
    set i 0
    foreach deck $decks {
	set key [Key $deck $env]
	set hit [expr {[dict get $cfg cache] ? [CacheGet $cacheDir $key $deck] : {}}]
	if {[llength $hit]} {
	    lset results $i [lindex $hit 0]
	    dict incr stats hits
	} else {
	    lappend queue [list $i $key $deck]
	}
	incr i
    }
    if {[llength $queue]} {
	set n [llength $decks]
	set p [dict create label $label total $n cached [expr {$n - [llength $queue]}] \
	    run [llength $queue] done 0 failed 0 said 0]
	{*}[dict get $cfg say] progress \
	    "$label: $n deck[expr {$n == 1 ? "" : "s"}], [dict get $p cached] from the cache, [llength $queue] to run"
	set done [Pool $queue [regsub -all {[^A-Za-z0-9_.-]} $label _] $p]
	dict for {idx res} $done {lset results $idx $res}
    }
    return $results
}

# ::clash::sim::Say --
#	The default -say: a line for the user (kind progress, or damaged for
#	a discarded cache entry) on stderr.  Neither is an error.
proc ::clash::sim::Say {kind text} {
    puts stderr "clash: $text"
}

# ::clash::sim::Progress --
#	Count one finished run (ok 1 or 0) of a batch's progress dict p and
#	print its line where the runs done reach a new tenth of the batch's
#	runs, or the last (a batch of fewer than ten runs: the last only).
# Returns the updated dict.
proc ::clash::sim::Progress {p ok} {
    variable cfg
    dict incr p done
    if {!$ok} {
	dict incr p failed
    }
    set n [dict get $p run]
    set tenth [expr {[dict get $p done] * 10 / $n}]
    if {$tenth > [dict get $p said] && ($n >= 10 || $tenth == 10)} {
	dict set p said $tenth
	{*}[dict get $cfg say] progress [format "%s: %d/%d decks done (%d from cache, %d failed)" [dict get $p label] \
	    [expr {[dict get $p cached] + [dict get $p done]}] [dict get $p total] \
	    [dict get $p cached] [dict get $p failed]]
    }
    return $p
}

# ::clash::sim::CacheGet --
#	A deck's cached results: {res} where its entry <key>.meas is whole
#	(CacheCheck) and, for a deck that writes clash.raw, <key>.raw is
#	there and matches the entry's checksum of it; {} where it is not
#	cached.  A damaged entry is named on stderr, deleted (with its raw
#	file) and counted, and the deck runs again.
proc ::clash::sim::CacheGet {cacheDir key deck} {
    variable cfg
    variable stats
    set cf [file join $cacheDir $key.meas]
    set rf [file join $cacheDir $key.raw]
    if {![file exists $cf]} {
	return {}
    }
    set r [CacheCheck $cf $deck]
    if {[dict get $r why] eq "" && [WritesRaw $deck]} {
	if {![file exists $rf]} {
	    return {}
	}
	if {[Sha256 [list -- $rf] {}] ne [dict get $r raw]} {
	    dict set r why "the raw file $rf does not match its checksum"
	}
    }
    if {[dict get $r why] eq ""} {
	return [list [dict get $r res]]
    }
    dict incr stats damaged
    {*}[dict get $cfg say] damaged "cache entry $cf is damaged ([dict get $r why]); discarded, the deck is run again"
    file delete $cf $rf
    return {}
}

# ::clash::sim::CacheCheck --
#	Read and check a cache entry (see the file's head for its form)
#	against the deck that owns it.
# Returns a dict {why {} res dict raw hex} for a whole entry (raw empty
#	where the deck writes no clash.raw), else {why reason}.
proc ::clash::sim::CacheCheck {path deck} {
    try {
	set f [open $path rb]
	set text [read $f]
	close $f
    } trap {POSIX} {msg} {
	return [dict create why "it can't be read: $msg"]
    }
    if {$text eq ""} {
	return [dict create why "empty"]
    }
    set nl [string first \n $text]
    set body [string range $text [expr {$nl + 1}] end]
    if {$nl < 0 || ![regexp {^clash-cache 1 sha256 ([0-9a-f]{64})$} [string range $text 0 $nl-1] - sum]} {
	return [dict create why "no clash-cache header line"]
    }
    if {[Sha256 {} $body] ne $sum} {
	return [dict create why "its checksum does not match its content"]
    }
    set lines [split [string trimright $body \n] \n]
    set raw {}
    set rawLine [expr {[WritesRaw $deck] ? [lindex $lines 1] : ""}]
    if {[WritesRaw $deck] && ![regexp {^raw sha256 ([0-9a-f]{64})$} $rawLine - raw]} {
	return [dict create why "no raw sha256 line for a deck that writes clash.raw"]
    }
    if {[llength $lines] != ([WritesRaw $deck] ? 2 : 1)} {
	return [dict create why "[llength $lines] lines after the header"]
    }
    set why [CheckValues [lindex $lines 0] $deck]
    return [dict create why $why res [lindex $lines 0] raw $raw]
}

# ::clash::sim::CheckValues --
#	Check a cache entry's results line: name value pairs, each value a
#	number, the names exactly the deck's measurement names.
# Returns {} where it holds, else the reason.
proc ::clash::sim::CheckValues {vals deck} {
    if {![string is list $vals] || [llength $vals] % 2} {
	return "its results are not name value pairs"
    }
    foreach {n v} $vals {
	if {![::clash::isNumber $v]} {
	    return "the value of $n is not a number: \"$v\""
	}
    }
    set names [lmap {n v} $vals {set n}]
    if {[llength [lsort -unique $names]] != [llength $names]} {
	return "a name appears twice in its results: [join $names]"
    }
    set want [lsort -unique [Expected $deck]]
    set have [lsort $names]
    if {$have ne $want} {
	set missing [lmap n $want {expr {$n in $have ? [continue] : $n}}]
	set extra [lmap n $have {expr {$n in $want ? [continue] : $n}}]
	return "its names are not the deck's: missing {[join $missing]}, extra {[join $extra]}"
    }
    return {}
}

# ::clash::sim::CacheText --
#	The text of a cache entry for results res (a dict) and, for a deck
#	that writes clash.raw, the SHA-256 of its raw file (else empty).
proc ::clash::sim::CacheText {res rawHash} {
    set body "[list {*}$res]\n"
    if {$rawHash ne ""} {
	append body "raw sha256 $rawHash\n"
    }
    return "clash-cache 1 sha256 [Sha256 {} $body]\n$body"
}

# ::clash::sim::Pool --
#	Run the queued decks with at most -jobs ngspice processes at once,
#	each in a run folder taken for this batch (as many as it can use:
#	Take, Release); p is the
#	batch's progress dict (Progress).
# Returns a dict index -> results.  The first failure is raised after the
#	running processes end.
proc ::clash::sim::Pool {queue label p} {
    variable cfg
    set held [Take [expr {min([dict get $cfg jobs], [llength $queue])}]]
    set free $held
    set running {}
    set done {}
    set err {}
    try {
	while {[llength $queue] || [dict size $running]} {
	    while {[llength $queue] && [llength $free] && $err eq ""} {
		set free [lassign $free d]
		set queue [lassign $queue job]
		try {
		    dict set running [Start $d $job $label] [list $d $job]
		} trap {CLASH} {msg opts} {
		    set err [dict create ok 0 code [dict get $opts -errorcode] msg $msg]
		    lappend free $d
		}
	    }
	    if {![dict size $running]} break
	    set chan [Wait running]
	    lassign [dict get $running $chan] d job
	    dict unset running $chan
	    lappend free $d
	    set r [Finish $chan $d $job $label]
	    if {[dict get $r ok]} {
		dict set done [lindex $job 0] [dict get $r res]
	    } elseif {$err eq ""} {
		set err $r
	    }
	    set p [Progress $p [dict get $r ok]]
	}
    } finally {
	Release $held
    }
    if {$err ne ""} {
	return -code error -errorcode [dict get $err code] [dict get $err msg]
    }
    return $done
}

# ::clash::sim::Take --
#	Take n worker run folders run/w<i> for this process, the lowest
#	indices not held by another live process (Lock), each checked and
#	rebuilt where its files are not whole (Folder).
# Returns the list of folders (give them back with Release).
proc ::clash::sim::Take {n} {
    variable cfg
    set held {}
    set i 0
    try {
	while {[llength $held] < $n} {
	    set d [file join [dict get $cfg dir] run w$i]
	    if {[Lock $d]} {
		lappend held $d
		Folder $d
	    }
	    incr i
	}
    } on error {msg opts} {
	# give back what was taken, then raise the error as it came
	Release $held
	return -options $opts $msg
    }
    return $held
}

# ::clash::sim::Lock --
#	Take the run folder d: its lock file d/lock holds the owner's pid and
#	is made whole in one step (a hard link to a written file).  A lock
#	of this process is taken again; one whose process is gone, or that
#	holds no pid, is stale and taken over (Evict); one of a live process
#	leaves d busy.
# Returns 1 where d is now this process's, 0 where it is busy.
proc ::clash::sim::Lock {d} {
    ::clash::makeDir $d
    set lock [file join $d lock]
    set mine [::clash::writeFile [file join $d .lock-[pid]] [pid]\n]
    try {
	for {set try 0} {$try < 3} {incr try} {
	    try {
		file link -hard $lock $mine
		return 1
	    } trap {POSIX EEXIST} {} {
	    } trap {POSIX} {msg} {
		::clash::error [list IO WRITE $lock] "can't write $lock: $msg"
	    }
	    set owner [ReadLock $lock]
	    if {$owner eq "gone"} continue
	    if {$owner eq [pid]} {
		return 1
	    }
	    if {[Alive $owner] || ![Evict $lock $owner]} {
		return 0
	    }
	}
	return 0
    } finally {
	file delete $mine
    }
}

# ::clash::sim::ReadLock --
#	The pid in a lock file: the number, {} where it holds none, gone
#	where there is no such file.
proc ::clash::sim::ReadLock {lock} {
    try {
	set f [open $lock r]
	set text [read $f 64]
	close $f
    } trap {POSIX ENOENT} {} {
	return gone
    }
    set pid [string trim $text]
    return [expr {[string is digit -strict $pid] ? $pid : ""}]
}

# ::clash::sim::Alive --
#	True where process pid is running (not a zombie).
proc ::clash::sim::Alive {pid} {
    if {![string is digit -strict $pid]} {
	return 0
    }
    try {
	set f [open /proc/$pid/stat r]
	set stat [read $f]
	close $f
    } trap {POSIX} {} {
	return 0
    }
    # the state follows the command name in parentheses
    return [expr {![regexp {\)\s+Z} $stat]}]
}

# ::clash::sim::Evict --
#	Remove a stale lock of owner.  The lock is first moved aside in one
#	step, so of processes that found the same stale lock one moves it;
#	where the moved file holds another owner (a live process took the
#	folder in between) it is put back.
# Returns 1 where the folder may be locked now, 0 where it is busy.
proc ::clash::sim::Evict {lock owner} {
    set aside $lock.stale-[pid]
    try {
	file rename $lock $aside
    } trap {POSIX} {} {
	# moved or removed by another process: try to lock again
	return 1
    }
    if {[ReadLock $aside] ne $owner} {
	try {
	    file rename $aside $lock
	} trap {POSIX} {} {
	    file delete $aside
	}
	return 0
    }
    file delete $aside
    return 1
}

# ::clash::sim::Release --
#	Give back the run folders of held whose lock is still this
#	process's.
proc ::clash::sim::Release {held} {
    foreach d $held {
	set lock [file join $d lock]
	if {[ReadLock $lock] eq [pid]} {
	    try {
		file delete $lock
	    } trap {POSIX} {} {
		# left behind, it is stale once this process ends
	    }
	}
    }
}

# ::clash::sim::SpiceInit --
#	The text of a run folder's .spiceinit: one thread, the OSDI library.
proc ::clash::sim::SpiceInit {} {
    return "set num_threads=1\nosdi [OsdiPath]\n"
}

# ::clash::sim::Folder --
#	Check the run folder d of a worker and rebuild what is not whole:
#	its .spiceinit is rewritten (in one step) unless its text is exactly
#	SpiceInit's.
# Returns d.
proc ::clash::sim::Folder {d} {
    set init [file join $d .spiceinit]
    set want [SpiceInit]
    set have {}
    if {[file isfile $init]} {
	try {
	    set f [open $init r]
	    set have [read $f]
	    close $f
	} trap {POSIX} {} {
	    # unreadable: rewritten below
	}
    }
    if {$have ne $want} {
	::clash::writeFile $init $want
    }
    return $d
}

# ::clash::sim::Start --
#	Write the deck into the worker's folder d and start ngspice on it.
# Returns the channel of the running process.
proc ::clash::sim::Start {d job label} {
    variable cfg
    lassign $job idx key deck
    set base [file join $d $label-[string range $key 0 15]]
    ::clash::writeFile $base.sp $deck
    file delete $base.log [file join $d clash.raw]
    set here [pwd]
    cd $d
    try {
	set chan [open |[list [dict get $cfg ngspice] -b -o [file tail $base.log] \
	    [file tail $base.sp] 2>@1] r]
    } on error {msg} {
	::clash::error [list SIM START [dict get $cfg ngspice]] "ngspice can't be started: $msg"
    } finally {
	cd $here
    }
    fconfigure $chan -blocking 0
    return $chan
}

# ::clash::sim::Wait --
#	Wait until one running process has ended.
# Returns its channel.
proc ::clash::sim::Wait {runningVar} {
    upvar 1 $runningVar running
    variable ended {}
    foreach chan [dict keys $running] {
	fileevent $chan readable [list ::clash::sim::Readable $chan]
    }
    while {$ended eq ""} {
	vwait ::clash::sim::ended
    }
    foreach chan [dict keys $running] {
	fileevent $chan readable {}
    }
    return $ended
}

# ::clash::sim::Readable --
#	File event: drain output; mark the channel ended at end of file.
proc ::clash::sim::Readable {chan} {
    variable ended
    read $chan
    if {[eof $chan] && $ended eq ""} {
	set ended $chan
    }
}

# ::clash::sim::Finish --
#	Close an ended process (Ended), parse its log and cache a good
#	result; the worker's folder is d.
# Returns a dict {ok 1 res dict} or {ok 0 code errorcode msg text}.
proc ::clash::sim::Finish {chan d job label} {
    variable stats
    lassign $job idx key deck
    set base [file join $d $label-[string range $key 0 15]]
    fconfigure $chan -blocking 1
    dict incr stats runs
    try {
	Ended $chan $base
	if {![file exists $base.log]} {
	    ::clash::error [list SIM FAIL $base.sp $base.log] "ngspice wrote no log for $base.sp"
	}
	set res [Parse $deck $base.sp $base.log]
	set rawHash {}
	if {[WritesRaw $deck]} {
	    set rawHash [KeepRaw [file join $d clash.raw] $key $base]
	}
	CachePut $key $res $rawHash
    } trap {CLASH} {msg opts} {
	dict incr stats fails
	return [dict create ok 0 code [dict get $opts -errorcode] msg $msg]
    }
    return [dict create ok 1 res $res]
}

# ::clash::sim::Ended --
#	Close an ended ngspice process.  An abnormal end is a CLASH SIM error
#	naming the deck and log (base.sp, base.log): a non-zero exit SIM
#	FAIL, a death by a signal SIM KILLED (with the signal), any other
#	end (a stop, a failed close) SIM FAIL with the system's words.
proc ::clash::sim::Ended {chan base} {
    set where "deck $base.sp, log $base.log"
    try {
	close $chan
    } trap {CHILDSTATUS} {msg opts} {
	::clash::error [list SIM FAIL $base.sp $base.log] \
	    "ngspice exited with an error (status [lindex [dict get $opts -errorcode] 2]): $where"
    } trap {CHILDKILLED} {msg opts} {
	set sig [lindex [dict get $opts -errorcode] 2]
	::clash::error [list SIM KILLED $base.sp $base.log $sig] "ngspice was killed ($sig): $where"
    } on error {msg opts} {
	::clash::error [list SIM FAIL $base.sp $base.log] \
	    "ngspice ended abnormally ([dict get $opts -errorcode]: $msg): $where"
    }
}

# ::clash::sim::CachePut --
#	Write a good run's cache entry (CacheText) in one step.
proc ::clash::sim::CachePut {key res rawHash} {
    variable cfg
    ::clash::writeFile [file join [dict get $cfg dir] cache $key.meas] [CacheText $res $rawHash] -binary
}
# ::clash::sim::WritesRaw --
#	True where a deck writes its vectors to clash.raw (a .control line
#	`write clash.raw ...`).
proc ::clash::sim::WritesRaw {deck} {
    return [regexp -line -nocase {^\s*write\s+clash\.raw(?:\s|$)} $deck]
}

# ::clash::sim::KeepRaw --
#	Move a run's clash.raw into the cache as <key>.raw once its header
#	and size read as a whole raw file (RawHeader); missing or garbled is
#	CLASH SIM RAW (the run fails, nothing is cached).  base: the run's
#	deck and log path without extension, for the message.
# Returns the SHA-256 of the kept file (for the cache entry).
proc ::clash::sim::KeepRaw {src key base} {
    variable cfg
    if {![file isfile $src]} {
	::clash::error [list SIM RAW MISSING $base.sp $base.log] \
	    "ngspice wrote no clash.raw for a deck that writes one: deck $base.sp, log $base.log"
    }
    RawHeader $src
    set dst [file join [dict get $cfg dir] cache $key.raw]
    try {
	file rename -force $src $dst
    } trap {POSIX} {msg opts} {
	::clash::error [list IO WRITE $dst] "can't write $dst: [lindex [dict get $opts -errorcode] 2]"
    }
    return [Sha256 [list -- $dst] {}]
}

# ::clash::sim::rawFile --
#	The cached raw file of a deck that has run (runMany) and writes
#	clash.raw.  None is an error: CLASH SIM RAW MISSING.
# Returns the path.
proc ::clash::sim::rawFile {deck} {
    variable cfg
    configure
    set f [file join [dict get $cfg dir] cache [Key $deck].raw]
    if {![file isfile $f]} {
	::clash::error [list SIM RAW MISSING $f] "no raw file for this deck (not run, or it writes no clash.raw): $f"
    }
    return $f
}

# ::clash::sim::RawHeader --
#	The header of a binary raw file: dict {names {..} points n offset
#	bytes} (names as the file writes them, lower case; offset where the
#	doubles start).  A missing file is CLASH SIM RAW MISSING; a header
#	that does not read, a plot that is not real, or data shorter or
#	longer than names x points doubles is CLASH SIM RAW GARBLED or
#	TRUNCATED.
proc ::clash::sim::RawHeader {path} {
    if {![file isfile $path]} {
	::clash::error [list SIM RAW MISSING $path] "raw file missing: $path"
    }
    set f [open $path rb]
    set head [read $f 65536]
    close $f
    set at [string first "Binary:\n" $head]
    if {$at < 0} {
	::clash::error [list SIM RAW GARBLED $path] "$path: no \"Binary:\" line in the first 64 kB"
    }
    set text [string range $head 0 [expr {$at - 1}]]
    if {![regexp -line {^No\. Variables:\s*(\d+)\s*$} $text - nv]
	|| ![regexp -line {^No\. Points:\s*(\d+)\s*$} $text - np]
	|| ![regexp -line {^Flags:\s*(.*?)\s*$} $text - flags]
	|| [set vat [string first "Variables:\n" $text]] < 0} {
	::clash::error [list SIM RAW GARBLED $path] "$path: the header lacks No. Variables, No. Points, Flags or Variables"
    }
    if {[string tolower $flags] ne "real"} {
	::clash::error [list SIM RAW GARBLED $path] "$path: flags \"$flags\", only real plots are read"
    }
    set names {}
    set i 0
    foreach line [split [string trimright [string range $text [expr {$vat + 11}] end] \n] \n] {
	if {![regexp {^\s*(\d+)\s+(\S+)\s+\S+} $line - idx name] || $idx != $i} {
	    ::clash::error [list SIM RAW GARBLED $path] "$path: variable line [expr {$i + 1}] does not read: \"$line\""
	}
	lappend names [string tolower $name]
	incr i
    }
    if {$i != $nv || $nv < 1 || $np < 1} {
	::clash::error [list SIM RAW GARBLED $path] "$path: $i variables listed, the header says $nv, with $np points"
    }
    set offset [expr {$at + 8}]
    set want [expr {$offset + 8 * $nv * $np}]
    set size [file size $path]
    if {$size != $want} {
	set kind [expr {$size < $want ? "TRUNCATED" : "GARBLED"}]
	::clash::error [list SIM RAW $kind $path] \
	    "$path: $size bytes, $want for $nv variables x $np points"
    }
    return [dict create names $names points $np offset $offset]
}

# ::clash::sim::readRaw --
#	Read a binary raw file (ngspice 45, real): every vector, or those
#	named in vectors (as the file writes them, e.g. time, v(qn),
#	i(@nm0[ideff]); case does not matter).  A vector the file lacks is
#	CLASH SIM RAW VECTOR; see RawHeader for the other errors.
# Returns a dict name (lower case) -> list of values, one a point.
proc ::clash::sim::readRaw {path {vectors {}}} {
    set h [RawHeader $path]
    set names [dict get $h names]
    set want [expr {[llength $vectors] ? [lmap v $vectors {string tolower $v}] : $names}]
    set cols {}
    foreach v $want {
	set j [lsearch -exact $names $v]
	if {$j < 0} {
	    ::clash::error [list SIM RAW VECTOR $path $v] "$path: no vector \"$v\" (it has: [join $names {, }])"
	}
	dict set cols $v $j
    }
    set f [open $path rb]
    seek $f [dict get $h offset]
    set data [read $f]
    close $f
    set n [llength $names]
    if {[binary scan $data q* all] != 1 || [llength $all] != $n * [dict get $h points]} {
	::clash::error [list SIM RAW TRUNCATED $path] "$path: the data does not read as $n x [dict get $h points] doubles"
    }
    # One pass over the points, a compiled body that keeps the wanted
    # columns.
    set vars {}
    for {set k 0} {$k < $n} {incr k} {lappend vars x$k}
    set body {}
    dict for {v j} $cols {append body "lappend c$j \$x$j\n"}
    set keep [apply [list {vars all} "foreach \$vars \$all {$body}\nlmap j {[dict values $cols]} {set c\$j}"] $vars $all]
    set out {}
    foreach v [dict keys $cols] col $keep {dict set out $v $col}
    return $out
}
