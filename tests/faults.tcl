# faults.tcl --
#
#	The runner of the planted faults (gate f), sourced by tests/faults.test
#	after helpers.tcl.  A fault is a patch file tests/faults/<name>.patch
#	(its first lines say that it is a deliberate test bug and what it
#	does).  For each one the runner
#	  1. copies lib/, bin/ and templates/ to build/faults/<name>/ (the
#	     working tree is never patched; the product has no fault switch);
#	  2. applies the patch there with patch -p1 --fuzz=0 (a patch that
#	     does not apply, or changes nothing, is an error);
#	  3. runs the copy's bin/clash characterise in a child tclsh with the
#	     shared ngspice cache (-sim), -tables as the fault needs and -jobs
#	     from CLASH_JOBS (out/: the product as patched, whose comparison
#	     with the kit's tables leaves a missing group out of the library,
#	     lists it in reports/misses.tsv and writes the library as measured
#	     to reports/<cell>_TT.measured.lib); a non-zero exit or a missing
#	     output is an error;
#	  4. leaves the gates to the caller, which runs them with the unpatched
#	     code of its own interpreter on the copy's measured library and
#	     reports, and reads out/'s misses.
#	A fault named in cells characterises that cell instead (its runs go
#	to out-<cell>/): latch_polarity plants its bug in the discovery of a
#	latch, so it runs DHLx1_ASAP7_75t_R, through outcome (the
#	characterisation, whose CLASH error is the verdict) and arcsOf (the
#	copy's arcs report against the kit's).
#	The verdict helpers (Failed, NumericFail, Subset) read the gates'
#	verdict dicts; a gate that can't run raises an error, so a fault
#	"caught" by a crash makes the test fail.  kitPulse judges the
#	min_pulse_width entries of a run's kit comparison one by one.
#	Units as in the gates: ps, fF, fJ.

namespace eval ::clashtest::faults {
    namespace export simDir jobs prepare characterise kitMisses groups \
	figuresOf check2Of Failed NumericFail Subset describe cellOf arcsOf \
	outcome kitPulse proofClaims
    # The cell of every fault run and its clock -> output arc.
    variable cell DFFHQNx1_ASAP7_75t_R
    variable arc {-clock CLK -out QN}
    # The fixed list: name -> the -tables the characterisation needs.  The
    # same on every run; nothing here depends on a commit or a draw.
    variable list [dict create \
	control {edge constraint hidden} \
	rise_fall_swap edge \
	unit_1000 edge \
	wrong_sense edge \
	length_doubled edge \
	crowbar_max edge \
	ids_magnitude edge \
	hidden_fall {edge hidden} \
	pulse_swap {edge constraint} \
	latch_polarity edge]
    # The faults that characterise another cell than $cell: name -> cell.
    variable cells [dict create latch_polarity DHLx1_ASAP7_75t_R]
    # The grid options of each cell's characterisation: CI's fixed sample's
    # (Makefile), so that the control's runs are the sample's: the flop on
    # the kit's grid (the default, no option), the latch on the 3x3
    # sub-grid.
    variable grids [dict create DFFHQNx1_ASAP7_75t_R {} \
	DHLx1_ASAP7_75t_R {-slews {10 40 160} -loads {1.44 5.76 23.04}}]
    # Points {slew ps, load fF} of the figures check: on the written grid,
    # the smallest and the greatest slew (Ps 0.0038 to 0.046 fJ).
    # faults-2.5 tests that a factor of 2 in Ps fails at these points.
    variable figurePoints {{10 1.44} {160 1.44} {160 23.04}}
    # Figures judged by the figures check: Pa, Ps, Ps/Pa with the leakage
    # term included and removed.
    variable figureKinds {Pa Ps ratio Pa_noleak Ps_noleak ratio_noleak}
    # The header of char.tcl's power report (reports/<cell>.power.tsv).
    variable reportHead {arc edge slew_ps load_fF tau_ps Pa_fJ Ps_fJ Ps_over_Pa
	Pa_noleak_fJ Ps_noleak_fJ Ps_over_Pa_noleak Ps2_fJ}
}

# ::clashtest::faults::Error --
#	Raise a test-runner error: errorcode {FAULTS kind ...}.
proc ::clashtest::faults::Error {code msg} {
    return -code error -level 2 -errorcode [list FAULTS {*}$code] $msg
}

# ::clashtest::faults::simDir --
#	The shared ngspice cache folder: the judged run's (::clashtest::
#	runSim: CLASH_SIM, else $CLASH_OUT/sim) where one is set, else
#	build/sim of the tree.
proc ::clashtest::faults::simDir {} {
    set d [::clashtest::runSim]
    return [expr {$d ne "" ? $d : [file join $::clashTop build sim]}]
}

# ::clashtest::faults::jobs --
#	ngspice runs at once: CLASH_JOBS where set (a whole number from 1
#	up, else an error), else 2.
proc ::clashtest::faults::jobs {} {
    if {![info exists ::env(CLASH_JOBS)] || $::env(CLASH_JOBS) eq ""} {
	return 2
    }
    set n $::env(CLASH_JOBS)
    if {![string is integer -strict $n] || $n < 1} {
	Error [list JOBS $n] "CLASH_JOBS is \"$n\", not a whole number from 1 up"
    }
    return $n
}

# ::clashtest::faults::patchFile --
#	The patch file of a fault; a missing one is an error.
proc ::clashtest::faults::patchFile {name} {
    set f [file join $::clashTop tests faults $name.patch]
    if {![file isfile $f]} {
	Error [list PATCH MISSING $name] "no patch file $f"
    }
    return $f
}

# ::clashtest::faults::prepare --
#	A fresh copy of lib/, bin/ and templates/ under build/faults/<name>/
#	(or dir where given) with the patch applied.  The patch must apply
#	exactly (no fuzz) and change each file it names.
# Returns the copy's folder.
proc ::clashtest::faults::prepare {name {patch {}} {dir {}}} {
    if {$patch eq ""} {set patch [patchFile $name]}
    if {![file isfile $patch]} {
	Error [list PATCH MISSING $name] "no patch file $patch"
    }
    if {$dir eq ""} {set dir [file join $::clashTop build faults $name]}
    file delete -force $dir
    file mkdir $dir
    foreach sub {lib bin templates} {
	file copy [file join $::clashTop $sub] [file join $dir $sub]
    }
    try {
	set out [exec patch -p1 --fuzz=0 --no-backup-if-mismatch --batch \
	    -d $dir -i [file normalize $patch] 2>@1]
    } trap {CHILDSTATUS} {msg} {
	Error [list PATCH APPLY $name] "patch $patch does not apply to a copy of the tree: $msg"
    }
    set files [regexp -all -inline -line {^patching file (\S+)$} $out]
    if {![llength $files]} {
	Error [list PATCH EMPTY $name] "patch $patch patched no file: $out"
    }
    foreach {- f} $files {
	if {[ReadText [file join $dir $f]] eq [ReadText [file join $::clashTop $f]]} {
	    Error [list PATCH EMPTY $name] "patch $patch left $f unchanged"
	}
    }
    return $dir
}

# ::clashtest::faults::ReadText --
#	The text of a file.
proc ::clashtest::faults::ReadText {file} {
    set f [open $file r]
    set t [read $f]
    close $f
    return $t
}

# ::clashtest::faults::cellOf --
#	The cell a fault's run characterises: its entry in cells, else the
#	flop $cell.
proc ::clashtest::faults::cellOf {name} {
    variable cells
    variable cell
    return [expr {[dict exists $cells $name] ? [dict get $cells $name] : $cell}]
}

# ::clashtest::faults::OutDir --
#	The output folder (and log, with .log) of a copy's run of a cell:
#	dir/out for the flop $cell, dir/out-<cell> for another.
proc ::clashtest::faults::OutDir {dir cellName} {
    variable cell
    return [file join $dir [expr {$cellName eq $cell ? "out" : "out-$cellName"}]]
}

# ::clashtest::faults::Grid --
#	The grid options of a cell's characterisation (grids); a cell with
#	none listed is an error.
proc ::clashtest::faults::Grid {cellName} {
    variable grids
    if {![dict exists $grids $cellName]} {
	Error [list GRID $cellName] "no grid listed for $cellName"
    }
    return [dict get $grids $cellName]
}

# ::clashtest::faults::characterise --
#	Run the copy's characterisation of cellName (default the flop $cell)
#	in a child tclsh: output OutDir, the shared cache, the given -tables
#	and -jobs [jobs]; its output goes to OutDir.log.  A non-zero exit, or
#	a library or report that was not written, is an error.
# Returns a dict {lib file measured file reports folder runs n seconds s
#	log file}: lib is the written library, measured the library as
#	measured before the leave-out (reports/<cell>_TT.measured.lib); runs
#	counts the new results in the cache (ngspice runs that succeeded).
proc ::clashtest::faults::characterise {dir tables {cellName {}}} {
    variable cell
    if {$cellName eq ""} {set cellName $cell}
    set out [OutDir $dir $cellName]
    set log $out.log
    set script [file join $dir bin clash]
    set cache [file join [simDir] cache]
    file mkdir $cache
    file delete -force $out
    set before [llength [glob -nocomplain -directory $cache *.meas]]
    set t0 [clock milliseconds]
    try {
	exec [info nameofexecutable] $script characterise -cell $cellName {*}[Grid $cellName] \
	    -out $out -sim [simDir] -tables $tables -jobs [jobs] >& $log
    } trap {CHILDSTATUS} {} {
	Error [list CHILD EXIT $dir] "characterise in $dir exited with an error: [ReadText $log]"
    }
    set secs [expr {([clock milliseconds] - $t0) / 1000.0}]
    set runs [expr {[llength [glob -nocomplain -directory $cache *.meas]] - $before}]
    set lib [file join $out lib ${cellName}_TT.lib]
    set rep [file join $out reports]
    set measured [file join $rep ${cellName}_TT.measured.lib]
    foreach f [list $lib $measured [file join $rep $cellName.power.tsv] [file join $rep misses.tsv]] {
	if {![file isfile $f]} {
	    Error [list CHILD OUTPUT $f] "characterise in $dir wrote no $f"
	}
    }
    return [dict create lib $lib measured $measured reports $rep runs $runs seconds $secs log $log]
}

# ::clashtest::faults::kitMisses --
#	The measured misses against the kit's tables in a run's misses.tsv
#	(ids miss-kit-*), read with ::clash::unmet::readMisses.
# Returns a sorted list of {id what error}: what is the item after the
#	cell's "(flavour, netlist) " prefix, e.g. "pin QN timing CLK
#	rising_edge cell_rise".
proc ::clashtest::faults::kitMisses {reports} {
    set out {}
    foreach m [::clash::unmet::readMisses [file join $reports misses.tsv]] {
	if {![string match miss-kit-* [dict get $m id]]} continue
	if {![regexp {^\S+ \([^)]*\) (.+)$} [dict get $m item] - what]} {
	    Error [list MISSES ITEM [dict get $m item]] "a miss whose item names no cell: [dict get $m item]"
	}
	lappend out [list [dict get $m id] $what [dict get $m error]]
    }
    return [lsort $out]
}

# ::clashtest::faults::groups --
#	The timing and internal_power groups of a library's cell (default
#	the flop $cell), each as {pin group related_pin timing_type when
#	related_pg_pin} (the place ::clash::char::TableIndex keys tables by).
proc ::clashtest::faults::groups {lib {cellName {}}} {
    variable cell
    if {$cellName eq ""} {set cellName $cell}
    set tree [::clash::liberty::read $lib]
    set out {}
    foreach pin [::clash::liberty::find [::clash::liberty::cell $tree $cellName] pin] {
	foreach grp [concat [::clash::liberty::find $pin timing] [::clash::liberty::find $pin internal_power]] {
	    set key [list [lindex $pin 1 0] [lindex $grp 0]]
	    foreach a {related_pin timing_type when related_pg_pin} {
		lappend key [::clash::liberty::get $grp $a {}]
	    }
	    lappend out $key
	}
    }
    return [lsort $out]
}

# ::clashtest::faults::PowerRows --
#	The clock -> output rows of a power report (reports/<cell>.power.tsv),
#	read strictly by ::clash::playback::readFigures (a garbled report is
#	a CLASH PLAYBACK INPUT error).
# Returns a list of dicts {edge slew load tau Pa Ps ratio Pa_noleak
#	Ps_noleak ratio_noleak Ps2} (ps, fF, fJ).
proc ::clashtest::faults::PowerRows {file} {
    return [dict values [::clash::playback::readFigures $file]]
}

# ::clashtest::faults::figuresOf --
#	The figures dict of ::clash::playback::figures from a power report at
#	the given points ({slew load}, on the written grid).  A point the
#	report lacks is an error.
# Returns dict "<edge> <slew>/<load>" -> figures.
proc ::clashtest::faults::figuresOf {file points} {
    set rows [PowerRows $file]
    set out {}
    foreach p $points {
	lassign $p sl ld
	foreach e {rise fall} {
	    set r {}
	    foreach x $rows {
		if {[dict get $x edge] eq $e && [dict get $x slew] == $sl && [dict get $x load] == $ld} {
		    set r $x
		}
	    }
	    if {$r eq ""} {
		Error [list REPORT POINT $file $e $sl $ld] "$file: no $e row at $sl ps / $ld fF"
	    }
	    dict set out "$e $sl/$ld" [dict create edge $e slew $sl load $ld {*}[dict filter $r key \
		tau Pa Ps ratio Pa_noleak Ps_noleak ratio_noleak]]
	}
    }
    return $out
}

# ::clashtest::faults::check2Bound --
#	The edge-class bound (fJ) of the second Ps check:
#	::clash::power::check2Bound, not restated here.
proc ::clashtest::faults::check2Bound {} {
    return [dict get $::clash::power::check2Bound edge]
}

# ::clashtest::faults::check2Of --
#	The second Ps check on a power report's clock -> output rows:
#	|Ps - Ps2| against the edge-class bound.
# Returns a verdict dict {pass 0|1 bound b items {name -> {written Ps
#	measured Ps2 err e bound b ratio r ok 0|1}}}; names "<edge>
#	<slew>/<load>".
proc ::clashtest::faults::check2Of {file} {
    set b [check2Bound]
    set items {}
    set pass 1
    foreach r [PowerRows $file] {
	set err [expr {[dict get $r Ps] - [dict get $r Ps2]}]
	set ok [expr {abs($err) <= $b}]
	if {!$ok} {set pass 0}
	dict set items "[dict get $r edge] [dict get $r slew]/[dict get $r load]" [dict create \
	    written [dict get $r Ps] measured [dict get $r Ps2] err $err bound $b \
	    ratio [expr {abs($err) / $b}] ok $ok]
    }
    return [dict create pass $pass bound $b items $items]
}

# ::clashtest::faults::Subset --
#	A verdict restricted to the items whose name matches one of the glob
#	patterns; pass recomputed over them.  No item left is an error.
# Returns {pass 0|1 items {...}}.
proc ::clashtest::faults::Subset {v patterns} {
    set items {}
    dict for {n it} [dict get $v items] {
	foreach p $patterns {
	    if {[string match $p $n]} {
		dict set items $n $it
		break
	    }
	}
    }
    if {![dict size $items]} {
	Error [list SUBSET EMPTY $patterns] "no item matches $patterns"
    }
    set pass 1
    dict for {n it} $items {
	if {![dict get $it ok]} {set pass 0}
    }
    return [dict create pass $pass items $items]
}

# ::clashtest::faults::Failed --
#	Names of a verdict's failed items, sorted.
proc ::clashtest::faults::Failed {v} {
    set out {}
    dict for {n it} [dict get $v items] {
	if {![dict get $it ok]} {lappend out $n}
    }
    return [lsort $out]
}

# ::clashtest::faults::NumericFail --
#	Whether every failed item of a verdict is a value outside its
#	tolerance: numbers written and measured (not "none"), and |err| over
#	the bound above 1.  gate d's items hold value/ref, the playback's
#	written/measured.
proc ::clashtest::faults::NumericFail {v} {
    set failed [Failed $v]
    if {![llength $failed]} {return 0}
    foreach n $failed {
	set it [dict get $v items $n]
	if {![dict exists $it ratio] || !([dict get $it ratio] > 1.0)} {return 0}
	foreach k {value ref written measured} {
	    if {![dict exists $it $k]} continue
	    foreach x [dict get $it $k] {
		if {![string is double -strict $x]} {return 0}
	    }
	}
    }
    return 1
}

# ::clashtest::faults::describe --
#	One line per item (failed items only where onlyFailed): name, the
#	value, its reference or measured range, the error and the bound.
proc ::clashtest::faults::describe {tag v {onlyFailed 1}} {
    set out {}
    dict for {n it} [dict get $v items] {
	if {$onlyFailed && [dict get $it ok]} continue
	if {[dict exists $it ref]} {
	    set w [dict get $it value]
	    set m [dict get $it ref]
	} elseif {[dict exists $it measured]} {
	    set w [dict get $it written]
	    set m [dict get $it measured]
	} elseif {[dict exists $it plusPass]} {
	    # a pulse-width trial pair: stores at written + margin, at the
	    # other width (written - margin, or the written floor)
	    set w [dict get $it written]
	    set m "stores at +margin [dict get $it plusPass], at the other width [dict get $it otherPass]"
	} else {
	    set w [dict get $it written]
	    set m [dict get $it observed]
	}
	set extra [expr {[dict exists $it bound] ? [format "err %.4g bound %.4g ratio %.3g" \
	    [dict get $it err] [dict get $it bound] [dict get $it ratio]] : ""}]
	lappend out "$tag: $n: written [Fmt $w] against [Fmt $m] $extra ok [dict get $it ok]"
    }
    return [join $out \n]
}

# ::clashtest::faults::Fmt --
#	Numbers at 5 significant digits, other words as they are.
proc ::clashtest::faults::Fmt {xs} {
    return [join [lmap x $xs {expr {[string is double -strict $x] ? [format %.5g $x] : $x}}]]
}

# ::clashtest::faults::arcsOf --
#	The copy's arcs report of cellName (`clash arcs -cell cellName` in a
#	child tclsh: the discovered function and arcs against the kit's
#	Liberty, no ngspice run), parsed line by line; a non-zero exit, a line
#	that does not parse or a count that does not match its rows is an
#	error.
# Returns a dict {function dict common n clash {rows} kit {rows}}: clash
#	the arcs only CLASH has, kit the arcs only the kit has, each row
#	{group pin related_pin timing_type timing_sense when} with - for none.
proc ::clashtest::faults::arcsOf {dir cellName} {
    set log [file join $dir arcs-$cellName.log]
    try {
	set text [exec [info nameofexecutable] [file join $dir bin clash] arcs \
	    -cell $cellName 2> $log]
    } trap {CHILDSTATUS} {} {
	Error [list CHILD EXIT $dir] "arcs in $dir exited with an error: [ReadText $log]"
    }
    set out [dict create clash {} kit {}]
    set into {}
    set want {}
    foreach line [split [string trimright $text \n] \n] {
	if {[regexp {^function: (.*)$} $line - f]} {
	    dict set out function $f
	} elseif {[regexp {^arcs in both: (\d+)$} $line - n]} {
	    dict set out common $n
	} elseif {[regexp {^arcs only in (CLASH|kit): (\d+)$} $line - who n]} {
	    set into [string tolower $who]
	    dict set want $into $n
	} elseif {$into ne "" && [regexp {^  (\S+)\s+pin (\S+)\s+related_pin (\S+)\s+timing_type (\S+)\s+timing_sense (\S+)\s+when (.+)$} \
		      $line - g p r t s w]} {
	    dict lappend out $into [list $g $p $r $t $s $w]
	} else {
	    Error [list ARCS PARSE $line] "arcs report of $cellName in $dir: a line that does not parse: $line"
	}
    }
    foreach k {function common} {
	if {![dict exists $out $k]} {Error [list ARCS PARSE $k] "arcs report of $cellName in $dir: no $k line"}
    }
    foreach k {clash kit} {
	if {![dict exists $want $k] || [dict get $want $k] != [llength [dict get $out $k]]} {
	    Error [list ARCS PARSE $k] "arcs report of $cellName in $dir: the arcs only in $k do not match their count"
	}
    }
    return $out
}

# ::clashtest::faults::outcome --
#	The copy's characterisation of cellName as bin/clash's main runs it
#	(::clash::char::characterise on the parsed options), in a child tclsh
#	from a driver written to dir/outcome.tcl that keeps a CLASH error's
#	errorcode (main prints only the message): output OutDir, the shared
#	cache, the given -tables, -jobs [jobs].  An error that is not a
#	CLASH one (a Tcl error, a crash) makes the child exit with an error,
#	which is an error here; so is an ok run that wrote no library.
# Returns a dict {status ok|clash code errorcode message msg runs n
#	seconds s log file} (code and message where status is clash).
proc ::clashtest::faults::outcome {dir cellName tables} {
    set out [OutDir $dir $cellName]
    set log $out.log
    set result $out.result
    set driver [file join $dir outcome.tcl]
    set f [open $driver w]
    puts $f {# Written by tests/faults.tcl: this copy's characterisation as bin/clash's
# main runs it, a CLASH error's errorcode kept.  argv: the result file,
# the word characterise, then characterise's options.
set auto_path [linsert $auto_path 0 [file join [file dirname [file normalize [info script]]] lib]]
package require clash
set argv [lassign $argv result -]
try {
    ::clash::char::characterise [::clash::Options characterise $argv]
    set r [list ok]
} trap {CLASH} {msg opts} {
    set r [list clash [dict get $opts -errorcode] $msg]
}
set f [open $result w]
puts $f $r
close $f}
    close $f
    set cache [file join [simDir] cache]
    file mkdir $cache
    file delete -force $out $result
    set before [llength [glob -nocomplain -directory $cache *.meas]]
    set t0 [clock milliseconds]
    try {
	exec [info nameofexecutable] $driver $result characterise -cell $cellName \
	    {*}[Grid $cellName] -out $out -sim [simDir] -tables $tables -jobs [jobs] >& $log
    } trap {CHILDSTATUS} {} {
	Error [list CHILD EXIT $dir] "characterise of $cellName in $dir exited with an error: [ReadText $log]"
    }
    set r [dict create runs [expr {[llength [glob -nocomplain -directory $cache *.meas]] - $before}] \
	seconds [expr {([clock milliseconds] - $t0) / 1000.0}] log $log]
    if {![file isfile $result]} {
	Error [list CHILD OUTPUT $result] "characterise of $cellName in $dir wrote no $result"
    }
    set res [string trim [ReadText $result]]
    switch -- [lindex $res 0] {
	ok {
	    set lib [file join $out lib ${cellName}_TT.lib]
	    if {![file isfile $lib]} {
		Error [list CHILD OUTPUT $lib] "characterise of $cellName in $dir wrote no $lib"
	    }
	    return [dict merge $r [dict create status ok lib $lib]]
	}
	clash {
	    return [dict merge $r [dict create status clash code [lindex $res 1] message [lindex $res 2]]]
	}
    }
    Error [list CHILD OUTPUT $result] "characterise of $cellName in $dir: result not understood: $res"
}

# ::clashtest::faults::kitPulse --
#	The min_pulse_width entries (class pulse) of a run's kit comparison,
#	reports/<cell>.kit.tsv as ::clash::char::KitTsv writes it, each
#	judged on its own against the product's pulse bound
#	(::clash::char::Bounds extracted: max(rel |kit|, abs) ps;
#	::clash::char::Normalised for the ratio).  A missing file, a header
#	that is not the product's, a row without a number or a kit value, an
#	error column that is not clash - kit, or no pulse row at all is an
#	error (the check can't run).
# Returns a verdict dict {pass 0|1 items {"<pin> <when> <table> <slew>"
#	-> {value clash ref kit err e bound b ratio r ok 0|1}}}.
proc ::clashtest::faults::kitPulse {reports cellName} {
    set file [file join $reports $cellName.kit.tsv]
    if {![file isfile $file]} {Error [list KIT MISSING $file] "no kit comparison $file"}
    set lines [split [string trimright [ReadText $file] \n] \n]
    set head {pin group related_pin timing_type when related_pg_pin table class index_1 index_2 clash kit error}
    if {[split [lindex $lines 0] \t] ne $head} {
	Error [list KIT PARSE $file 1] "$file:1: not the product's kit comparison header"
    }
    set bounds [::clash::char::Bounds extracted]
    set b [dict get $bounds pulse]
    set items {}
    set pass 1
    set n 1
    foreach line [lrange $lines 1 end] {
	incr n
	set c [split $line \t]
	if {[llength $c] != [llength $head]} {
	    Error [list KIT PARSE $file $n] "$file:$n: [llength $c] fields, not [llength $head]"
	}
	lassign $c pin group rel type when pg table class i1 i2 v kv err
	if {$class ne "pulse"} continue
	foreach x [list $i1 $v $kv $err] {
	    if {![string is double -strict $x]} {
		Error [list KIT PARSE $file $n] "$file:$n: \"$x\" is not a number"
	    }
	}
	if {abs($err - ($v - $kv)) > 1e-6} {
	    Error [list KIT PARSE $file $n] "$file:$n: error $err is not clash $v - kit $kv"
	}
	set bound [expr {max([dict get $b rel] * abs($kv), [dict get $b abs])}]
	set ratio [::clash::char::Normalised $bounds pulse $err $kv]
	set ok [expr {$ratio <= 1.0}]
	if {!$ok} {set pass 0}
	dict set items "$pin $when $table $i1" [dict create value $v ref $kv err $err \
	    bound $bound ratio $ratio ok $ok]
    }
    if {![dict size $items]} {Error [list KIT NOPULSE $file] "$file: no min_pulse_width row"}
    return [dict create pass $pass items $items]
}

# ::clashtest::faults::proofClaims --
#	An ngspice look of its own at a function claimed for cellName (R,
#	the kit's extracted netlist): the proof's steps made from func
#	(::clash::func::ProofSteps) in the proof's deck (::clash::func::
#	ProofDeck), run with this interpreter's unpatched code and the shared
#	cache; each output, read at the end of each step, against what func
#	claims there (the output's function of the stored bit the steps
#	claim; the steps before the first store are not judged).  A reading
#	between 0.1 and 0.9 VDD is a mismatch.  Where func is the cell's
#	function this is the deck the product's proof runs.
# Returns the mismatches {step pin claim volts}, in step order.
proc ::clashtest::faults::proofClaims {cellName func} {
    set loaded [::clash::char::load $cellName R extracted]
    set cell [dict get $loaded cell]
    set o [::clash::func::ProveOptions {}]
    set steps [::clash::func::ProofSteps $func]
    set outs [lmap p [dict keys [dict get $func outputs]] {string tolower $p}]
    set deck [::clash::func::ProofDeck $cell $func [dict get $loaded flat] $steps $outs $o]
    set res [::clash::sim::run $deck -label prove_[dict get $cell name]]
    set vdd [dict get $o -vdd]
    set out {}
    set i 0
    foreach st $steps {
	set iq [lindex $st 2]
	if {$iq ne "X"} {
	    foreach net $outs pin [dict keys [dict get $func outputs]] {
		set claim [expr {[dict get $func outputs $pin function] eq "IQN" ? !$iq : $iq}]
		set volts [dict get $res [string tolower "s${i}_[::clash::func::Safe $net]"]]
		set got [expr {$volts > 0.9 * $vdd ? 1 : ($volts < 0.1 * $vdd ? 0 : "mid")}]
		if {$got ne $claim} {lappend out [list $i $pin $claim [format %.3f $volts]]}
	    }
	}
	incr i
    }
    return $out
}
