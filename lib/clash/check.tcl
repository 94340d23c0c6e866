# check.tcl --
#
#	::clash::check holds two accuracy gates that compare a written Liberty,
#	as OpenSTA computes from it, with the check's own transistor-level
#	ngspice runs:
#	  unseen  (gate d) clock -> output delay and transition at (slew, load)
#	          points off the characterisation grid;
#	  path    (gate e) the arrival time at the second flop of a flop -> flop
#	          path (tests/cases/path.v, tests/cases/path.sdc).
#	The verdict (verdict, pointError) is pure Tcl on numbers; the runs
#	(staUnseen, staPath, pointDeck, pathDeck) and the strict parsers of
#	OpenSTA's output (parseDcalc, parseChecks) are separate procs.
#	Times are in ps and capacitances in fF unless a name says otherwise.

namespace eval ::clash::check {
    namespace export unseen path verdict pointError parseDcalc parseChecks \
	readSdc pointDeck pathDeck offGrid libThresholds
    # The specification's bound over points the fit never saw: "the worst
    # error, not the median, is at most 5% or 2 ps, whichever is larger".
    variable unseenRel 0.05
    variable unseenAbs 2.0
    # The specification's bound over whole timed paths: 10%, no absolute
    # floor.
    variable pathRel 0.10
    variable pathAbs 0.0
    # The characterisation grid (input slew in ps, load in fF); the unseen
    # points must lie strictly inside it and on none of its lines.
    variable grid {slews {10 40 160} loads {1.44 5.76 23.04}}
    # The unseen points {slew load}: two in the last interval of both axes,
    # one in the first interval of both, one mixed.
    variable points {{25 3.0} {100 12.0} {130 18.0} {60 2.2}}
    # Thresholds in % of the supply: delays 50%-50%, transitions 10%-90%.
    variable thresholds {delay 50 low 10 high 90}
    # The four quantities judged at each unseen point.
    variable quantities {cell_rise cell_fall rise_transition fall_transition}
    variable staExe sta
    # Flattened ngspice subckt text by {netlist file, cell}.
    variable cellText {}
}

# ::clash::check::Opts --
#	Merge -key value options into a dict of defaults; an unknown key is an
#	error.
# Returns the merged dict (keys without the dash).
proc ::clash::check::Opts {defaults args} {
    return [::clash::options {CHECK OPTION} $defaults $args]
}

# ::clash::check::pointError --
#	Judge one value against its reference.  value and ref are numbers in
#	one unit, ref > 0; the bound is max(rel * ref, abs).
# Returns a dict {value ref err relErr bound ratio ok}: err = value - ref,
#	relErr = err / ref, ratio = |err| / bound, ok = ratio <= 1.
proc ::clash::check::pointError {value ref rel abs} {
    foreach v [list $value $ref $rel $abs] {
	if {![regexp {^[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?$} $v]} {
	    ::clash::error [list CHECK VALUE $v] "not a number: \"$v\""
	}
    }
    if {$ref <= 0} {
	::clash::error [list CHECK VALUE $ref] "reference value $ref is not positive"
    }
    set bound [expr {max($rel * $ref, $abs)}]
    if {$bound <= 0} {
	::clash::error [list CHECK LIMIT $rel $abs] "limit max($rel * ref, $abs) is not positive"
    }
    set err [expr {$value - $ref}]
    set ratio [expr {abs($err) / $bound}]
    return [dict create value $value ref $ref err $err relErr [expr {$err / $ref}] \
	bound $bound ratio $ratio ok [expr {$ratio <= 1.0}]]
}

# ::clash::check::verdict --
#	Judge a list of rows {name value ref} against one bound max(rel*ref,
#	abs).  An empty list is an error (a check with nothing judged fails).
# Returns a dict {pass 0|1 worst name worstRatio r items {name -> pointError
#	dict}}: worst is the row whose |err| / bound is the greatest (the first
#	such row on a tie); pass is 1 when that ratio is at most 1.
proc ::clash::check::verdict {rows rel abs} {
    if {![llength $rows]} {
	::clash::error {CHECK EMPTY} "nothing to judge: no rows"
    }
    set items {}
    set worst {}
    set worstRatio -1.0
    foreach row $rows {
	if {[llength $row] != 3} {
	    ::clash::error [list CHECK ROW $row] "a row is {name value ref}: \"$row\""
	}
	lassign $row name value ref
	if {[dict exists $items $name]} {
	    ::clash::error [list CHECK ROW $name] "row \"$name\" given twice"
	}
	set e [pointError $value $ref $rel $abs]
	dict set items $name $e
	if {[dict get $e ratio] > $worstRatio} {
	    set worstRatio [dict get $e ratio]
	    set worst $name
	}
    }
    return [dict create pass [expr {$worstRatio <= 1.0}] worst $worst \
	worstRatio $worstRatio items $items]
}

# ::clash::check::offGrid --
#	Test that each point {slew load} lies strictly inside the grid and on
#	none of its slews or loads.
# Returns the points; a point on or outside the grid is an error.
proc ::clash::check::offGrid {points grid} {
    foreach p $points {
	lassign $p slew load
	foreach {axis v} [list slews $slew loads $load] {
	    set g [lsort -real [dict get $grid $axis]]
	    if {![string is double -strict $v] || $v <= [lindex $g 0] || $v >= [lindex $g end]
		    || [lsearch -real $g $v] >= 0} {
		::clash::error [list CHECK POINT $p] \
		    "point {$p}: $v is not strictly inside the grid's $axis {$g} and off its lines"
	    }
	}
    }
    return $points
}

# ::clash::check::libThresholds --
#	Read a Liberty's delay and transition thresholds (its header's
#	*_threshold_pct_* and slew_derate_from_library) and test that they are
#	the check's: the decks measure at those levels.
# Returns the thresholds dict; a missing or different one is an error.
proc ::clash::check::libThresholds {lib} {
    variable thresholds
    set text [ReadFile $lib]
    set want [dict create slew_derate_from_library 1]
    foreach e {rise fall} {
	dict set want input_threshold_pct_$e [dict get $thresholds delay]
	dict set want output_threshold_pct_$e [dict get $thresholds delay]
	dict set want slew_lower_threshold_pct_$e [dict get $thresholds low]
	dict set want slew_upper_threshold_pct_$e [dict get $thresholds high]
    }
    dict for {attr v} $want {
	if {![regexp -line "^\\s*$attr\\s*:\\s*(\[-+.0-9eE\]+)\\s*;" $text - got]} {
	    ::clash::error [list CHECK THRESHOLD $lib $attr] "$lib has no $attr"
	}
	if {abs($got - $v) > 1e-9} {
	    ::clash::error [list CHECK THRESHOLD $lib $attr] "$lib: $attr is $got, the check measures at $v"
	}
    }
    return $thresholds
}

# ::clash::check::ReadFile --
#	Text of an input file; a missing file is a CLASH CHECK INPUT error.
proc ::clash::check::ReadFile {file} {
    if {![file isfile $file] || ![file readable $file]} {
	::clash::error [list CHECK INPUT $file] "input file missing or unreadable: $file"
    }
    set f [open $file r]
    set text [read $f]
    close $f
    return $text
}

# ::clash::check::FillSta --
#	Fill templates/sta/NAME.tcl with a dict KEY -> text through
#	::clash::deck::fill (an unfilled @KEY@ or an unused key is an error).
# Returns the script text.
proc ::clash::check::FillSta {name map} {
    return [::clash::deck::fill [file join [::clash::root] templates sta $name.tcl] $map]
}

# ::clash::check::StaRun --
#	Write a script to dir/name.tcl and run OpenSTA on it in batch mode;
#	its output (stdout and stderr) goes to dir/name.log.
# Returns the output text.  A missing sta or a non-zero exit is an error.
proc ::clash::check::StaRun {script dir name} {
    variable staExe
    if {[auto_execok $staExe] eq ""} {
	::clash::error [list CHECK TOOL $staExe] "OpenSTA ($staExe) is not on the PATH"
    }
    file mkdir $dir
    set sf [file join $dir $name.tcl]
    set lf [file join $dir $name.log]
    set f [open $sf w]
    puts -nonewline $f $script
    close $f
    set status 0
    try {
	set out [exec -ignorestderr -- $staExe -no_init -no_splash -exit $sf 2>@1]
    } trap {CHILDSTATUS} {msg} {
	set out $msg
	set status 1
    }
    set f [open $lf w]
    puts $f $out
    close $f
    if {$status} {
	::clash::error [list CHECK STA $sf] "OpenSTA exited with an error on $sf (output in $lf)"
    }
    return $out
}

# ::clash::check::staUnseen --
#	Run OpenSTA's delay calculation of the clock -> output arc of one cell
#	at each point.  o is the option dict of ::clash::check::unseen.
# Returns the output text (also in dir/unseen.log).
proc ::clash::check::staUnseen {lib cell points o} {
    set dir [dict get $o dir]
    file mkdir $dir
    set clk [dict get $o clock]
    set out [dict get $o out]
    set v [file join $dir one.v]
    set f [open $v w]
    puts $f "// One $cell for the CLASH unseen-point check (generated)."
    puts $f "module one ($clk, [dict get $o data], $out);"
    puts $f "  input $clk, [dict get $o data];\n  output $out;"
    puts $f "  $cell dut (.$clk\($clk\), .[dict get $o data]\([dict get $o data]\), .$out\($out\));"
    puts $f "endmodule"
    close $f
    set script [FillSta unseen [dict create LIB [file normalize $lib] \
	VERILOG [file normalize $v] TOP one POINTS [join $points] \
	CLOCK $clk OUT $out INST dut]]
    return [StaRun $script $dir unseen]
}

# ::clash::check::staPath --
#	Time the path of the Verilog and SDC with OpenSTA (templates/sta/
#	path.tcl).  o is the option dict of ::clash::check::path.
# Returns the output text (also in dir/path.log).
proc ::clash::check::staPath {lib o} {
    foreach k {verilog sdc} {ReadFile [dict get $o $k]}
    set script [FillSta path [dict create LIB [file normalize $lib] \
	VERILOG [file normalize [dict get $o verilog]] TOP [dict get $o top] \
	SDC [file normalize [dict get $o sdc]] END [dict get $o end]]]
    return [StaRun $script [dict get $o dir] path]
}

# ::clash::check::ParseLines --
#	Read OpenSTA's output line by line: each line is classified against
#	patterns (Classify; an unknown line is an error) and handed with the
#	state to step (a command prefix called with state, class, line
#	number), which returns the new state.  A line other than a blank one
#	after the state's end flag is an error.
# Returns the last state.
proc ::clash::check::ParseLines {text patterns st step} {
    set n 0
    foreach line [split $text \n] {
	incr n
	set c [Classify $line $n $patterns OpenSTA]
	if {[dict get $st end] && [lindex $c 0] ne "blank"} {
	    ::clash::error [list CHECK PARSE OpenSTA $n] "OpenSTA output line $n after CLASH-END: \"$line\""
	}
	set st [{*}$step $st $c $n]
    }
    return $st
}

# ::clash::check::Classify --
#	Match one output line against a list {kind regexp ...} (%N in a regexp
#	stands for a number).
# Returns {kind submatches...}; a line that matches none is an error
#	naming its number and text.
proc ::clash::check::Classify {line n patterns what} {
    set num {(-?\d+(?:\.\d+)?(?:[eE][-+]?\d+)?)}
    foreach {kind re} $patterns {
	set m [regexp -inline -- [string map [list %N $num] $re] $line]
	if {[llength $m]} {
	    return [list $kind {*}[lrange $m 1 end]]
	}
    }
    ::clash::error [list CHECK PARSE $what $n] "$what output line $n can't be parsed: \"$line\""
}

# ::clash::check::Near --
#	Whether two numbers agree to within tol (absolute) plus 1e-6 of their
#	size.
proc ::clash::check::Near {a b {tol 1e-6}} {
    return [expr {abs($a - $b) <= $tol + 1e-6 * max(abs($a), abs($b))}]
}

# ::clash::check::CommonPatterns --
#	Output lines both parsers read: markers, report_units, blank lines.
proc ::clash::check::CommonPatterns {} {
    return {
	section {^CLASH-SECTION (.+)$}
	end {^CLASH-END$}
	unit {^ (\w+) (\S+)$}
	blank {^\s*$}
    }
}

# ::clash::check::Units --
#	Test the units report_units printed: ps and fF (the scripts set them).
proc ::clash::check::Units {units what} {
    foreach {k v} {time 1ps capacitance 1fF} {
	if {![dict exists $units $k] || [dict get $units $k] ne $v} {
	    ::clash::error [list CHECK PARSE $what UNITS] \
		"$what output: $k unit is not $v ([expr {[dict exists $units $k] ? [dict get $units $k] : "missing"}])"
	}
    }
}

# ::clash::check::parseDcalc --
#	Read the output of templates/sta/unseen.tcl strictly: every line must
#	be one OpenSTA's report_dcalc or report_units writes, the table
#	indices it echoes must be the point's slew and load, its P, V, T the
#	corner's, and each point needs one Delay and one Slew for each output
#	edge.  edge is the clock's active edge (^ or v).
# Returns a list, one dict per point in order: {cell_rise cell_fall
#	rise_transition fall_transition} in ps.
proc ::clash::check::parseDcalc {text points clock out edge corner} {
    set patterns [concat [CommonPatterns] {
	info {^(?:Library|Cell|Arc sense|Arc type): \S.*$}
	arc {^(\S+) ([\^v]) -> (\S+) ([\^v])$}
	pvt {^P = %N V = %N T = %N$}
	index {^(?:-+ |\|\s+)(input_net_transition|total_output_net_capacitance) = %N$}
	tabHead {^\|(?:\s+%N)+$}
	tabRule {^v\s+-+$}
	tabRow {^%N \|(?:\s+%N)+$}
	other {^(?:Table value|PVT scale factor|Driver waveform slew) = %N$}
	value {^(Delay|Slew) = %N$}
	sep {^\.+$}
    }]
    set st [ParseLines $text $patterns [dict create units {} point -1 arc {} end 0 res {}] \
	[list apply {{points clock out edge corner st c n} {
	    DcalcLine $st $c $n $points $clock $out $edge $corner
	} ::clash::check} $points $clock $out $edge $corner]]
    return [DcalcResult $st $points]
}

# ::clash::check::DcalcLine --
#	Apply one classified report_dcalc line to the parser state.
# Returns the new state.
proc ::clash::check::DcalcLine {st c n points clock out edge corner} {
    set rest [lassign $c kind]
    set p [dict get $st point]
    set bad [list ::clash::error [list CHECK PARSE OpenSTA $n]]
    switch -- $kind {
	unit {dict set st units [lindex $rest 0] [lindex $rest 1]}
	end {dict set st end 1}
	section {
	    set name [lindex $rest 0]
	    if {$name eq "units"} {return $st}
	    lassign $name word s l
	    incr p
	    if {$word ne "point" || $p >= [llength $points] || ![string is double -strict $s]
		    || ![string is double -strict $l] || ![Near $s [lindex $points $p 0]]
		    || ![Near $l [lindex $points $p 1]]} {
		{*}$bad "OpenSTA output line $n: unexpected section \"$name\""
	    }
	    dict set st point $p
	    dict set st arc {}
	}
	arc {
	    lassign $rest from fe to te
	    if {$p < 0 || $from ne $clock || $to ne $out || $fe ne $edge} {
		{*}$bad "OpenSTA output line $n: arc \"$from $fe -> $to $te\" is not $clock $edge -> $out"
	    }
	    set arc [expr {$te eq "^" ? "rise" : "fall"}]
	    if {[dict exists $st res $p $arc]} {{*}$bad "OpenSTA output line $n: arc $arc twice"}
	    dict set st arc $arc
	    dict set st res $p $arc {}
	}
	pvt {
	    foreach v $rest k {process vdd temp} {
		if {![Near $v [dict get $corner $k]]} {
		    {*}$bad "OpenSTA output line $n: library $k $v is not the corner's [dict get $corner $k]"
		}
	    }
	}
	index {
	    lassign $rest axis v
	    set want [lindex $points $p [expr {$axis eq "input_net_transition" ? 0 : 1}]]
	    if {$p < 0 || ![Near $v $want]} {
		{*}$bad "OpenSTA output line $n: $axis $v is not the point's $want"
	    }
	}
	value {
	    lassign $rest what v
	    set arc [dict get $st arc]
	    if {$arc eq "" || [dict exists $st res $p $arc $what]} {
		{*}$bad "OpenSTA output line $n: $what = $v out of place"
	    }
	    dict set st res $p $arc $what $v
	}
    }
    return $st
}

# ::clash::check::DcalcResult --
#	The per-point values from the final parser state; a missing marker,
#	unit, point, edge or value is an error.
proc ::clash::check::DcalcResult {st points} {
    if {![dict get $st end]} {
	::clash::error {CHECK PARSE OpenSTA END} "OpenSTA output has no CLASH-END: the script stopped early"
    }
    Units [dict get $st units] OpenSTA
    set out {}
    set i 0
    foreach pt $points {
	set d {}
	foreach {arc what key} {rise Delay cell_rise fall Delay cell_fall
	    rise Slew rise_transition fall Slew fall_transition} {
	    if {![dict exists $st res $i $arc $what]} {
		::clash::error [list CHECK PARSE OpenSTA MISSING $pt $key] \
		    "OpenSTA output has no $key (output $arc $what) at point {$pt}"
	    }
	    dict set d $key [dict get $st res $i $arc $what]
	}
	lappend out $d
	incr i
    }
    return $out
}

# ::clash::check::CellSubckt --
#	The ngspice subckt of a cell from a kit netlist, flattened (read once
#	per netlist file and cell in a process).
# Returns a dict {text ports name}: ports lower case in the kit's order.
proc ::clash::check::CellSubckt {netlist cell} {
    variable cellText
    set key [list [file normalize $netlist] $cell]
    if {![dict exists $cellText $key]} {
	ReadFile $netlist
	set flat [::clash::netlist::flatten [::clash::netlist::read $netlist] $cell]
	dict set cellText $key [dict create name $cell ports [dict get $flat ports] \
	    text [::clash::netlist::writeNgspice $flat $cell]]
    }
    return [dict get $cellText $key]
}

# ::clash::check::KitNetlist --
#	The kit's extracted netlist for a cell, by the flavour its name ends
#	with (_R, _L, _SL).
proc ::clash::check::KitNetlist {cell} {
    if {![regexp {_(R|L|SL)$} $cell - fl]} {
	::clash::error [list CHECK CELL $cell] "cell $cell: no flavour (_R, _L, _SL) in its name; give -netlist"
    }
    return [::clash::netlist::kitPath $fl extracted]
}

# ::clash::check::Pins --
#	The node list of an instance: each port (lower case) through map
#	(port -> node); a port the map lacks is an error.
proc ::clash::check::Pins {ports map} {
    set out {}
    foreach p $ports {
	if {![dict exists $map $p]} {
	    ::clash::error [list CHECK PORT $p] "port $p is not driven by the check's deck (drives: [dict keys $map])"
	}
	lappend out [dict get $map $p]
    }
    return [join $out]
}

# ::clash::check::Num --
#	A number for a deck, six significant digits.
proc ::clash::check::Num {x} {
    return [format %.6g $x]
}

# ::clash::check::Waves --
#	Clock and data waveforms of three active edges: the clock (inactive
#	level v0, active v1) ramps in ramp s at t0, t0+period, t0+2*period and
#	returns halfway; data takes the levels dA, dB, dA, each change at
#	three quarters of a period after an edge, in a 10 ps ramp.
# Returns a dict {clk PWL d PWL e2 t e3 t stop t} (PWL as "t v t v ...").
proc ::clash::check::Waves {t0 period ramp v0 v1 dA dB} {
    set clk [list 0 $v0]
    foreach k {0 1 2} {
	set e [expr {$t0 + $k * $period}]
	set h [expr {$e + $period / 2.0}]
	lappend clk $e $v0 [expr {$e + $ramp}] $v1 $h $v1 [expr {$h + $ramp}] $v0
    }
    set d [list 0 $dA]
    foreach k {0 1} to [list $dB $dA] from [list $dA $dB] {
	set c [expr {$t0 + ($k + 0.75) * $period}]
	lappend d $c $from [expr {$c + 10e-12}] $to
    }
    return [dict create clk [join [lmap x $clk {Num $x}]] d [join [lmap x $d {Num $x}]] \
	e2 [expr {$t0 + $period}] e3 [expr {$t0 + 2 * $period}] stop [expr {$t0 + 2.5 * $period}]]
}

# ::clash::check::DeckCommon --
#	Fill values both decks share: corner, subckt, thresholds, clock edge,
#	waveforms.  o holds clock edge (rise|fall) and invert (0|1: the
#	output is the inverse of the stored data).
# Returns the map dict for ::clash::deck::fill.
proc ::clash::check::DeckCommon {sub corner slew period o} {
    variable thresholds
    set vdd [dict get $corner vdd]
    set rise [expr {[dict get $o edge] eq "rise"}]
    set v0 [expr {$rise ? 0 : $vdd}]
    # dA is stored at the first edge and leaves the output low.
    set dA [expr {[dict get $o invert] ? $vdd : 0}]
    set dB [expr {$vdd - $dA}]
    set w [Waves 100e-12 $period [expr {$slew * 1e-12 / 0.8}] $v0 [expr {$vdd - $v0}] $dA $dB]
    set pct [lmap k {delay low high} {Num [expr {$vdd * [dict get $thresholds $k] / 100.0}]}]
    return [dict create MODEL [dict get $corner model] TEMP [dict get $corner temp] \
	SUBCKT [dict get $sub text] VDD $vdd CELL_NAME [dict get $sub name] \
	CLK_PWL [dict get $w clk] D_PWL [dict get $w d] \
	T_E2 [Num [dict get $w e2]] T_E3 [Num [dict get $w e3]] \
	CLK_DIR [expr {$rise ? "RISE" : "FALL"}] \
	V50 [lindex $pct 0] V10 [lindex $pct 1] V90 [lindex $pct 2] \
	T_STEP 1e-12 T_STOP [Num [dict get $w stop]] T_MAX 1e-12]
}

# ::clash::check::pointDeck --
#	The deck (templates/deck/point.sp) of one unseen point: slew in ps
#	(10-90%), load in fF.  sub is a CellSubckt dict; o holds clock data
#	out (pin names) edge invert.
# Returns the deck text.
proc ::clash::check::pointDeck {sub corner slew load o} {
    set period [expr {max(2e-9, 8 * $slew * 1e-12 / 0.8)}]
    set map [DeckCommon $sub $corner $slew $period $o]
    set pins [dict create vss vss vdd vdd [string tolower [dict get $o clock]] clk \
	[string tolower [dict get $o data]] d [string tolower [dict get $o out]] out]
    dict set map PINS [Pins [dict get $sub ports] $pins]
    dict set map LOAD [Num [expr {$load * 1e-15}]]
    return [::clash::deck::fill point $map]
}

# ::clash::check::pathDeck --
#	The deck (templates/deck/path.sp) of the flop -> flop path: two
#	instances, the first one's output (node mid) on the second one's data
#	pin.  w is a dict {period transition load} (ps, ps, fF) taken from the
#	path's SDC.
# Returns the deck text.
proc ::clash::check::pathDeck {sub corner w o} {
    set map [DeckCommon $sub $corner [dict get $w transition] \
	[expr {[dict get $w period] * 1e-12}] $o]
    set base [dict create vss vss vdd vdd [string tolower [dict get $o clock]] clk]
    set d [string tolower [dict get $o data]]
    set q [string tolower [dict get $o out]]
    dict set map PINS1 [Pins [dict get $sub ports] [dict merge $base [dict create $d d $q mid]]]
    dict set map PINS2 [Pins [dict get $sub ports] [dict merge $base [dict create $d mid $q q2]]]
    dict set map LOAD [Num [expr {[dict get $w load] * 1e-15}]]
    dict set map CAP_DIR [expr {[dict get $o invert] ? "FALL" : "RISE"}]
    return [::clash::deck::fill path $map]
}

# ::clash::check::parseChecks --
#	Read the output of templates/sta/path.tcl strictly: every line must be
#	one report_checks (-format full -fields {slew cap}) or report_units
#	writes, both sections (rise, fall) must hold a max path from the
#	instance start to the pin end with its arrival, required time and
#	slack, and required - arrival must equal the slack.
# Returns a dict {rise {arrival required slack met pins} fall {...}} in ps;
#	pins is a dict pin -> {edge slew} of the rows of the path (slew "" on
#	rows without one).
proc ::clash::check::parseChecks {text start end} {
    set patterns [concat [CommonPatterns] {
	startpoint {^Startpoint: (\S+)(?: .*)?$}
	endpoint {^Endpoint: (\S+)(?: .*)?$}
	group {^Path Group: \S+$}
	type {^Path Type: (\S+)$}
	head {^\s*Cap\s+Slew\s+Delay\s+Time\s+Description$}
	rule {^-+$}
	row {^\s*((?:-?\d+\.\d+\s+)+)(?:([\^v])\s+)?(\S.*)$}
    }]
    set st [ParseLines $text $patterns [dict create section {} end 0 units {} res {}] \
	::clash::check::ChecksLine]
    return [ChecksResult $st $start $end]
}

# ::clash::check::ChecksLine --
#	Apply one classified report_checks line to the parser state.
# Returns the new state.
proc ::clash::check::ChecksLine {st c n} {
    set rest [lassign $c kind]
    set s [dict get $st section]
    if {$kind ni {unit end section blank} && $s ni {rise fall}} {
	::clash::error [list CHECK PARSE OpenSTA $n] "OpenSTA output line $n outside a path section"
    }
    switch -- $kind {
	unit {dict set st units {*}$rest}
	end {dict set st end 1}
	section {
	    set s [lindex $rest 0]
	    if {$s ni {units rise fall} || [dict exists $st res $s]} {
		::clash::error [list CHECK PARSE OpenSTA $n] "OpenSTA output line $n: unexpected section \"$s\""
	    }
	    dict set st section $s
	    if {$s ne "units"} {dict set st res $s {pins {}}}
	}
	startpoint - endpoint - type {dict set st res $s $kind [lindex $rest 0]}
	row {
	    lassign $rest nums edge desc
	    set key [Describe $desc]
	    if {$key in {arrival required slack}} {
		if {![dict exists $st res $s $key]} {
		    dict set st res $s $key [lindex $nums end]
		    if {$key eq "slack"} {dict set st res $s met [string match *MET* $desc]}
		}
	    } elseif {$key ne "" && ![dict exists $st res $s pins $key]} {
		set slew {}
		if {[llength $nums] >= 3} {set slew [lindex $nums end-2]}
		dict set st res $s pins $key [list $edge $slew]
	    }
	}
    }
    return $st
}

# ::clash::check::Describe --
#	What a report_checks row describes: arrival, required, slack, a pin
#	name (rows "pin (cell)") or "" (clock, latency and setup rows).
proc ::clash::check::Describe {desc} {
    switch -regexp -matchvar m -- $desc {
	{^data arrival time$} {return arrival}
	{^data required time$} {return required}
	{^slack \((MET|VIOLATED)\)$} {return slack}
	{^(\S+) \([^)]+\)$} {return [lindex $m 1]}
	default {return ""}
    }
}

# ::clash::check::ChecksResult --
#	The path figures from the final parser state; a missing section,
#	value or pin, a path that is not start -> end, or a slack that is not
#	required - arrival is an error.
proc ::clash::check::ChecksResult {st start end} {
    if {![dict get $st end]} {
	::clash::error {CHECK PARSE OpenSTA END} "OpenSTA output has no CLASH-END: the script stopped early"
    }
    Units [dict get $st units] OpenSTA
    set out {}
    foreach s {rise fall} {
	foreach k {startpoint endpoint type arrival required slack} {
	    if {![dict exists $st res $s $k]} {
		::clash::error [list CHECK PARSE OpenSTA MISSING $s $k] "OpenSTA output: no $k in the $s path"
	    }
	}
	set r [dict get $st res $s]
	set want [dict create startpoint $start endpoint [lindex [split $end /] 0] type max]
	dict for {k v} $want {
	    if {[dict get $r $k] ne $v} {
		::clash::error [list CHECK PARSE OpenSTA PATH $s $k] "OpenSTA $s path: $k is [dict get $r $k], not $v"
	    }
	}
	set e [expr {$s eq "rise" ? "^" : "v"}]
	if {![dict exists $r pins $end] || [lindex [dict get $r pins $end] 0] ne $e} {
	    ::clash::error [list CHECK PARSE OpenSTA PATH $s $end] "OpenSTA $s path does not end with $end $e"
	}
	if {![Near [expr {[dict get $r required] - [dict get $r arrival]}] [dict get $r slack] 3e-4]} {
	    ::clash::error [list CHECK PARSE OpenSTA SLACK $s] "OpenSTA $s path: required - arrival is not the slack"
	}
	dict set out $s [dict filter $r key arrival required slack met pins]
    }
    return $out
}

# ::clash::check::readSdc --
#	Read the few SDC commands the path check uses: create_clock (-name
#	-period on one port), set_propagated_clock, set_input_transition,
#	set_input_delay, set_output_delay, set_load, set_timing_derate (kept
#	so that a caller can refuse it).  Any other line is an error.
# Returns a dict {clock name period p port P propagated 0|1 transition
#	{port value} inputDelay {port value} outputDelay {port value} load
#	{port value} derates {lines}}.
proc ::clash::check::readSdc {file} {
    set patterns {
	blank {^\s*(?:#.*)?$}
	clock {^create_clock\s+-name\s+(\S+)\s+-period\s+%N\s+\[get_ports\s+(\S+)\]$}
	propagated {^set_propagated_clock\s+\[(?:get_clocks\s+\S+|all_clocks)\]$}
	transition {^set_input_transition\s+%N\s+\[get_ports\s+(\S+)\]$}
	inputDelay {^set_input_delay\s+%N\s+-clock\s+\S+\s+\[get_ports\s+(\S+)\]$}
	outputDelay {^set_output_delay\s+%N\s+-clock\s+\S+\s+\[get_ports\s+(\S+)\]$}
	load {^set_load\s+%N\s+\[get_ports\s+(\S+)\]$}
	derates {^set_timing_derate\s.*$}
    }
    set out [dict create clock {} propagated 0 transition {} inputDelay {} \
	outputDelay {} load {} derates {}]
    set n 0
    foreach line [split [ReadFile $file] \n] {
	incr n
	set rest [lassign [Classify [string trim $line] $n $patterns SDC] kind]
	switch -- $kind {
	    blank {}
	    clock {dict set out clock [dict create name [lindex $rest 0] period [lindex $rest 1] port [lindex $rest 2]]}
	    propagated {dict set out propagated 1}
	    derates {dict lappend out derates $line}
	    default {dict set out $kind [lindex $rest 1] [lindex $rest 0]}
	}
    }
    return $out
}

# ::clash::check::CellOptions --
#	Default options of a gate's cell: pin names, active clock edge, and
#	whether the output is the inverse of the stored data (DFFHQNx1).
proc ::clash::check::CellOptions {} {
    return [dict create netlist {} corner TT clock CLK data D out QN edge rise invert 1]
}

# ::clash::check::unseen --
#	Gate d: at each (slew ps, load fF) point off the characterisation
#	grid, the clock -> output cell_rise, cell_fall, rise_transition and
#	fall_transition as OpenSTA computes them from lib, against one direct
#	ngspice run of the cell per point.  Options: -points {{slew load}
#	...}, -netlist file (default: the kit's extracted netlist of the
#	cell's flavour), -corner, -dir (OpenSTA's run folder), -clock -data
#	-out (pins), -edge rise|fall, -invert 0|1.
# Returns a dict {pass worst worstRatio limit {rel abs} points {{slew load
#	sta {q v ...} spice {q v ...}} ...} items {row -> pointError dict}};
#	rows are named "slew/load quantity".
proc ::clash::check::unseen {lib cell args} {
    variable points
    variable grid
    variable unseenRel
    variable unseenAbs
    variable quantities
    set o [Opts [dict merge [CellOptions] [dict create points $points \
	dir [file join [::clash::root] build check unseen]]] {*}$args]
    libThresholds $lib
    set pts [offGrid [dict get $o points] $grid]
    set corner [::clash::deck::corner [dict get $o corner]]
    set sta [parseDcalc [staUnseen $lib $cell $pts $o] $pts [dict get $o clock] \
	[dict get $o out] [expr {[dict get $o edge] eq "rise" ? "^" : "v"}] $corner]
    set net [expr {[dict get $o netlist] ne "" ? [dict get $o netlist] : [KitNetlist $cell]}]
    set sub [CellSubckt $net $cell]
    set decks [lmap p $pts {pointDeck $sub $corner {*}$p $o}]
    set runs [::clash::sim::runMany $decks -label check-unseen]
    set rows {}
    set pointList {}
    foreach p $pts s $sta r $runs {
	set spice {}
	foreach q $quantities m {delay_rise delay_fall tran_rise tran_fall} {
	    dict set spice $q [expr {[dict get $r $m] * 1e12}]
	    lappend rows [list "[join $p /] $q" [dict get $s $q] [dict get $spice $q]]
	}
	lappend pointList [dict create slew [lindex $p 0] load [lindex $p 1] sta $s spice $spice]
    }
    set v [verdict $rows $unseenRel $unseenAbs]
    return [dict merge $v [dict create limit [dict create rel $unseenRel abs $unseenAbs] \
	points $pointList]]
}

# ::clash::check::SdcSpec --
#	Test that the path's SDC is the specification's: zero input and
#	output delays, no derates, a clock with a period, propagated, with an
#	input transition on its port.
# Returns the SDC dict; anything else is an error.
proc ::clash::check::SdcSpec {sdc file} {
    set bad [list ::clash::error [list CHECK SDC $file]]
    if {[dict get $sdc clock] eq "" || [dict get $sdc propagated] != 1} {
	{*}$bad "$file: needs one propagated clock"
    }
    set port [dict get $sdc clock port]
    if {![dict exists $sdc transition $port]} {
	{*}$bad "$file: no input transition on the clock port $port"
    }
    if {[llength [dict get $sdc derates]]} {
	{*}$bad "$file: sets a derate ([join [dict get $sdc derates] {; }])"
    }
    if {[dict size [dict get $sdc load]] != 1} {
	{*}$bad "$file: needs set_load on the one output port"
    }
    foreach k {inputDelay outputDelay} {
	dict for {p v} [dict get $sdc $k] {
	    if {$v != 0} {{*}$bad "$file: $k on $p is $v, not zero"}
	}
    }
    return $sdc
}

# ::clash::check::path --
#	Gate e: the arrival time at the second flop's data pin of a flop ->
#	flop path as OpenSTA times it with lib (report_checks, setup, for a
#	rising and a falling data edge) against one ngspice run of the same
#	two flops.  Options: -verilog -sdc -top -cell -start (instance) -end
#	(pin), -netlist, -corner, -dir, and the pin options of unseen.
# Returns a dict {pass worst worstRatio limit {rel abs} sdc {...} edges
#	{rise {sta {...} spice {...}} fall ...} items {...}}: sta holds
#	arrival required slack met slew, spice arrival slew (ps); rows are
#	named arrival_rise and arrival_fall.
proc ::clash::check::path {lib args} {
    variable pathRel
    variable pathAbs
    set cases [file join [::clash::root] tests cases]
    set o [Opts [dict merge [CellOptions] [dict create verilog [file join $cases path.v] \
	sdc [file join $cases path.sdc] top path cell DFFHQNx1_ASAP7_75t_R start ff1 \
	end ff2/D dir [file join [::clash::root] build check path]]] {*}$args]
    libThresholds $lib
    set sdc [SdcSpec [readSdc [dict get $o sdc]] [dict get $o sdc]]
    set corner [::clash::deck::corner [dict get $o corner]]
    set sta [parseChecks [staPath $lib $o] [dict get $o start] [dict get $o end]]
    set launch [dict get $o start]/[dict get $o clock]
    set sdcT [dict get $sdc transition [dict get $sdc clock port]]
    set w [dict create period [dict get $sdc clock period] transition $sdcT \
	load [lindex [dict get $sdc load] 1]]
    set cell [dict get $o cell]
    set net [expr {[dict get $o netlist] ne "" ? [dict get $o netlist] : [KitNetlist $cell]}]
    set r [lindex [::clash::sim::runMany [list [pathDeck [CellSubckt $net $cell] $corner $w $o]] \
	-label check-path] 0]
    set rows {}
    set edges {}
    foreach e {rise fall} {
	set s [dict get $sta $e]
	if {![dict exists $s pins $launch] || ![Near [lindex [dict get $s pins $launch] 1] $sdcT 1e-3]} {
	    ::clash::error [list CHECK PARSE OpenSTA SLEW $launch] \
		"OpenSTA $e path: slew at $launch is not the SDC's input transition $sdcT"
	}
	set spice [dict create arrival [expr {[dict get $r arrival_$e] * 1e12}] \
	    slew [expr {[dict get $r tran_$e] * 1e12}]]
	dict set s slew [lindex [dict get $s pins [dict get $o end]] 1]
	dict set edges $e [dict create sta [dict remove $s pins] spice $spice]
	lappend rows [list arrival_$e [dict get $s arrival] [dict get $spice arrival]]
    }
    set v [verdict $rows $pathRel $pathAbs]
    return [dict merge $v [dict create limit [dict create rel $pathRel abs $pathAbs] \
	sdc $sdc waves $w edges $edges capture [expr {[dict get $r capture] * 1e12}]]]
}
