# sim.tcl --
#
#	::clash::sim runs ngspice 45 in batch mode, one thread a run, in a run
#	folder per worker, a few runs at a time.  Results (the .meas values of
#	a deck) are cached by a hash of the deck text and of every file the
#	deck includes; a failed run is never cached and never defaulted.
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

namespace eval ::clash::sim {
    namespace export configure run runMany stats rawFile readRaw
    variable cfg [dict create jobs 2 dir {} ngspice ngspice cache 1]
    variable stats [dict create runs 0 hits 0 fails 0]
    variable fileHash {}
}

# ::clash::sim::configure --
#	Set options: -jobs N (ngspice runs at once), -dir folder (holds cache/
#	and run/), -ngspice exe, -cache 0|1.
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
#	Counts of ngspice runs, cache hits and failures in this process.
proc ::clash::sim::stats {} {
    variable stats
    return $stats
}

# ::clash::sim::Key --
#	The cache key of a deck: SHA-256 of its text and of the text of each
#	file it includes (so a changed model file or netlist misses the cache).
proc ::clash::sim::Key {deck} {
    variable fileHash
    set parts [list $deck]
    foreach {- path} [regexp -all -inline -line {^\s*\.(?:include|inc|lib)\s+"?([^"\s]+)"?} $deck] {
	if {![file readable $path]} {
	    ::clash::error [list SIM INCLUDE $path] "deck includes a missing file: $path"
	}
	# The text's hash is kept while the file's time and size stay.
	set stamp [list $path [file mtime $path] [file size $path]]
	if {![dict exists $fileHash $stamp]} {
	    dict set fileHash $stamp [Sha256 [list -- $path] {}]
	}
	lappend parts [dict get $fileHash $stamp]
    }
    return [Sha256 {} [join $parts \n]]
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
#	Options: -label text (names the run folders' decks).
# Returns the list of result dicts in the order of the decks.
proc ::clash::sim::runMany {decks args} {
    variable cfg
    variable stats
    configure
    set label run
    foreach {k v} $args {
	switch -- $k {
	    -label {set label [regsub -all {[^A-Za-z0-9_.-]} $v _]}
	    default {::clash::error [list SIM OPTION $k] "unknown runMany option \"$k\""}
	}
    }
    set cacheDir [file join [dict get $cfg dir] cache]
    file mkdir $cacheDir
    set results [lrepeat [llength $decks] {}]
    set queue {}
    set i 0
    foreach deck $decks {
	set key [Key $deck]
	set cf [file join $cacheDir $key.meas]
	set raw [expr {![WritesRaw $deck] || [file exists [file join $cacheDir $key.raw]]}]
	if {[dict get $cfg cache] && [file exists $cf] && $raw} {
	    set f [open $cf r]
	    lset results $i [read $f]
	    close $f
	    dict incr stats hits
	} else {
	    lappend queue [list $i $key $deck]
	}
	incr i
    }
    if {[llength $queue]} {
	set done [Pool $queue $label]
	dict for {idx res} $done {lset results $idx $res}
    }
    return $results
}

# ::clash::sim::Pool --
#	Run the queued decks with at most -jobs ngspice processes at once.
# Returns a dict index -> results.  The first failure is raised after the
#	running processes end.
proc ::clash::sim::Pool {queue label} {
    variable cfg
    set jobs [dict get $cfg jobs]
    set free {}
    for {set w 0} {$w < $jobs} {incr w} {lappend free $w}
    set running {}
    set done {}
    set err {}
    while {[llength $queue] || [dict size $running]} {
	while {[llength $queue] && [llength $free] && $err eq ""} {
	    set free [lassign $free w]
	    set queue [lassign $queue job]
	    dict set running [Start $w $job $label] [list $w $job]
	}
	if {![dict size $running]} break
	set chan [Wait running]
	lassign [dict get $running $chan] w job
	dict unset running $chan
	lappend free $w
	set r [Finish $chan $w $job $label]
	if {[dict get $r ok]} {
	    dict set done [lindex $job 0] [dict get $r res]
	} elseif {$err eq ""} {
	    set err $r
	}
    }
    if {$err ne ""} {
	return -code error -errorcode [dict get $err code] [dict get $err msg]
    }
    return $done
}

# ::clash::sim::Folder --
#	The run folder of worker w, with its .spiceinit (one thread, the
#	kit's OSDI model code).
proc ::clash::sim::Folder {w} {
    variable cfg
    set d [file join [dict get $cfg dir] run w$w]
    if {![file exists [file join $d .spiceinit]]} {
	if {![info exists ::env(PDK_ROOT)]} {
	    ::clash::error {SIM KIT PDK_ROOT} "PDK_ROOT is not set: bsimcmg.osdi can't be found"
	}
	set osdi [file join $::env(PDK_ROOT) asap7 models osdi bsimcmg.osdi]
	if {![file readable $osdi]} {
	    ::clash::error [list SIM KIT $osdi] "kit OSDI model missing: $osdi"
	}
	file mkdir $d
	set f [open [file join $d .spiceinit] w]
	puts $f "set num_threads=1\nosdi $osdi"
	close $f
    }
    return $d
}

# ::clash::sim::Start --
#	Write the deck into the worker's folder and start ngspice on it.
# Returns the channel of the running process.
proc ::clash::sim::Start {w job label} {
    variable cfg
    lassign $job idx key deck
    set d [Folder $w]
    set base [file join $d $label-[string range $key 0 15]]
    set f [open $base.sp w]
    puts -nonewline $f $deck
    close $f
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
#	Close an ended process, parse its log and cache a good result.
# Returns a dict {ok 1 res dict} or {ok 0 code errorcode msg text}.
proc ::clash::sim::Finish {chan w job label} {
    variable cfg
    variable stats
    lassign $job idx key deck
    set base [file join [Folder $w] $label-[string range $key 0 15]]
    fconfigure $chan -blocking 1
    dict incr stats runs
    try {
	close $chan
	if {![file exists $base.log]} {
	    ::clash::error [list SIM FAIL $base.sp $base.log] "ngspice wrote no log for $base.sp"
	}
	set res [Parse $deck $base.sp $base.log]
	if {[WritesRaw $deck]} {
	    KeepRaw [file join [Folder $w] clash.raw] $key $base
	}
    } trap {CLASH} {msg opts} {
	dict incr stats fails
	return [dict create ok 0 code [dict get $opts -errorcode] msg $msg]
    } trap {CHILDSTATUS} {msg} {
	dict incr stats fails
	return [dict create ok 0 code [list CLASH SIM FAIL $base.sp $base.log] \
	    msg "ngspice exited with an error: deck $base.sp, log $base.log"]
    }
    set f [open [file join [dict get $cfg dir] cache $key.meas] w]
    puts -nonewline $f $res
    close $f
    return [dict create ok 1 res $res]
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
proc ::clash::sim::KeepRaw {src key base} {
    variable cfg
    if {![file isfile $src]} {
	::clash::error [list SIM RAW MISSING $base.sp $base.log] \
	    "ngspice wrote no clash.raw for a deck that writes one: deck $base.sp, log $base.log"
    }
    RawHeader $src
    file rename -force $src [file join [dict get $cfg dir] cache $key.raw]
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
