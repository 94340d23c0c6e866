# sim.tcl --
#
#	::clash::sim runs ngspice 45 in batch mode, one thread a run, in a run
#	folder per worker, a few runs at a time.  Results (the .meas values of
#	a deck) are cached by a hash of the deck text and of every file the
#	deck includes; a failed run is never cached and never defaulted.

namespace eval ::clash::sim {
    namespace export configure run runMany stats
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
#	Names (lower case) of the .meas lines of a deck.
proc ::clash::sim::Expected {deck} {
    set names {}
    foreach {- n} [regexp -all -inline -line -nocase {^\s*\.meas(?:ure)?\s+\w+\s+(\S+)} $deck] {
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
	if {[dict get $cfg cache] && [file exists $cf]} {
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
    file delete $base.log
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
