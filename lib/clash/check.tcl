# check.tcl --
#
#	::clash::check holds two accuracy gates that compare a written Liberty,
#	as OpenSTA computes from it, with the check's own transistor-level
#	ngspice runs:
#	  unseen  (gate d) delay and transition of one arc at (slew, load)
#	          points off the characterisation grid: a flop's or a latch's
#	          clock -> output arc (the active or opening edge), or a
#	          latch's data -> output arc with the enable held at its
#	          active level (transparent);
#	  path    (gate e) the arrival time at the second flop of a flop -> flop
#	          path (tests/cases/path.v, tests/cases/path.sdc);
#	  latchPath  (gate e) the arrival time at the second flop of a flop ->
#	          transparent latch -> flop path (tests/cases/latch_path.v,
#	          tests/cases/latch_path.sdc), timed by OpenSTA through the
#	          latch's D -> Q arc.
#	The unseen points are drawn inside the arc's own grid, read from the
#	Liberty judged (libGrid, gridPoints, offGrid).
#	The verdict (verdict, pointError) is pure Tcl on numbers; the runs
#	(staUnseen, staPath, pointDeck, pathDeck) and the strict parsers of
#	OpenSTA's output (parseDcalc, parseChecks) are separate procs.
#	Times are in ps and capacitances in fF unless a name says otherwise.

namespace eval ::clash::check {
    namespace export unseen path latchPath verdict pointError parseDcalc \
	parseChecks parseLatchChecks readSdc pointDeck pathDeck latchPathDeck \
	offGrid gridPoints libGrid treeGrid libThresholds cellArcs libCells
    # The specification's bound over points the fit never saw: "the worst
    # error, not the median, is at most 5% or 2 ps, whichever is larger".
    variable unseenRel 0.05
    variable unseenAbs 2.0
    # The specification's bound over whole timed paths: 10%, no absolute
    # floor.
    variable pathRel 0.10
    variable pathAbs 0.0
    # The rule of the unseen points (gridPoints), drawn inside the grid of
    # the judged arc's tables in the Liberty judged (libGrid): one line a
    # point, {slew-interval slew-fraction load-interval load-fraction}.  An
    # interval is first, last or middle (of k intervals the one at index
    # floor(k/2)); a fraction f places the point at the geometric f-point
    # of its interval.  One point in the first interval of both axes, two
    # in the last interval of both, one mixed (the slew in the middle
    # interval, the load in the first).
    variable pointRule {
	{first 0.5 first 0.5}
	{last 0.25 last 0.25}
	{last 0.75 last 0.75}
	{middle 0.3 first 0.3}
    }
    # The table variables of the grid's axes, and the library units the
    # check works in (ps, fF).
    variable gridVariables {input_net_transition total_output_net_capacitance}
    variable gridUnits {time_unit 1ps capacitive_load_unit {1 ff}}
    # Thresholds in % of the supply: delays 50%-50%, transitions 10%-90%.
    variable thresholds {delay 50 low 10 high 90}
    # The four quantities judged at each unseen point.
    variable quantities {cell_rise cell_fall rise_transition fall_transition}
    variable staExe sta
    # The cells the checks know, by name without the _ASAP7_75t_<flavour>
    # tail: pins, the clock's active edge (a latch's: the opening edge),
    # whether the output is the inverse of the stored data, and the arcs
    # the unseen check can measure.  An arc is {pin edge levels}: the pin
    # that switches; its edge (rise or fall: a clock pin's one active
    # edge, the output switching both ways; both: the pin rises and falls
    # and the output follows); levels, the other inputs held at a level
    # (0 or 1) through the run.  A clock arc holds no pin: its data pin
    # changes while the clock is inactive.
    variable cells {
	DFFHQNx1 {clock CLK data D out QN edge rise invert 1
	    arcs {clock {pin CLK edge rise levels {}}}}
	DHLx1 {clock CLK data D out Q edge rise invert 0
	    arcs {clock {pin CLK edge rise levels {}} data {pin D edge both levels {CLK 1}}}}
	DLLx1 {clock CLK data D out Q edge fall invert 0
	    arcs {clock {pin CLK edge fall levels {}} data {pin D edge both levels {CLK 0}}}}
    }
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
	if {![::clash::isNumber $v]} {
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

# ::clash::check::CheckGrid --
#	Test a grid {slews {...} loads {...}} (input slews in ps, loads in
#	fF): each axis holds at least two numbers, all above zero, strictly
#	increasing (an axis of one value has no interval to draw a point in).
# Returns the grid; anything else is a CLASH CHECK GRID error.
proc ::clash::check::CheckGrid {grid} {
    if {[llength $grid] % 2 || [lsort [dict keys $grid]] ne {loads slews}} {
	::clash::error [list CHECK GRID $grid] "a grid is a dict {slews {...} loads {...}}: \"$grid\""
    }
    dict for {axis g} $grid {
	if {[llength $g] < 2} {
	    ::clash::error [list CHECK GRID $axis] \
		"grid $axis {$g}: fewer than two values, no interval to draw a point in"
	}
	set prev 0
	foreach v $g {
	    if {![::clash::isNumber $v] || $v <= $prev} {
		::clash::error [list CHECK GRID $axis] \
		    "grid $axis {$g}: \"$v\" is not a number above zero and above the value before it"
	    }
	    set prev $v
	}
    }
    return $grid
}

# ::clash::check::gridPoints --
#	The unseen points of a grid {slews {...} loads {...}} by one rule,
#	pointRule: on an axis a_0 < a_1 < ... < a_k (k >= 1 intervals) the
#	interval first is [a_0, a_1], last [a_k-1, a_k] and middle [a_m,
#	a_m+1] with m = floor(k/2); the point at fraction f of the interval
#	[a, b] is a * (b/a)**f (geometric), rounded to four significant
#	digits.  The four points: the first interval of both axes at 0.5 (the
#	geometric middle); the last interval of both axes at 0.25 and at 0.75;
#	the slew in the middle interval and the load in the first, both at
#	0.3.  (On a 3x3 grid the middle slew interval is the last one.)
# Returns the points {slew load} in that order; a grid CheckGrid refuses
#	is an error.  offGrid tests the rounded points.
proc ::clash::check::gridPoints {grid} {
    variable pointRule
    CheckGrid $grid
    set out {}
    foreach rule $pointRule {
	lassign $rule si sf li lf
	lappend out [list [AxisPoint [dict get $grid slews] $si $sf] \
	    [AxisPoint [dict get $grid loads] $li $lf]]
    }
    return $out
}

# ::clash::check::AxisPoint --
#	The point at geometric fraction f of one interval (first, middle or
#	last, as gridPoints says) of an axis of at least two increasing
#	values above zero, rounded to four significant digits.
proc ::clash::check::AxisPoint {axis which f} {
    set k [expr {[llength $axis] - 1}]
    set i [dict get [dict create first 0 middle [expr {$k / 2}] last [expr {$k - 1}]] $which]
    lassign [lrange $axis $i [expr {$i + 1}]] a b
    return [expr {double([format %.4g [expr {$a * (double($b) / $a) ** $f}]])}]
}

# ::clash::check::offGrid --
#	Test that each point {slew load} lies strictly inside the grid
#	{slews {...} loads {...}} (CheckGrid'ed) and on none of its slews or
#	loads.
# Returns the points; a point on or outside the grid is an error.
proc ::clash::check::offGrid {points grid} {
    CheckGrid $grid
    foreach p $points {
	if {[llength $p] != 2} {
	    ::clash::error [list CHECK POINT $p] "a point is {slew load}: \"$p\""
	}
	lassign $p slew load
	foreach {axis v} [list slews $slew loads $load] {
	    set g [dict get $grid $axis]
	    if {![::clash::isNumber $v] || $v <= [lindex $g 0] || $v >= [lindex $g end]
		    || [lsearch -exact -real $g $v] >= 0} {
		::clash::error [list CHECK POINT $p] \
		    "point {$p}: $v is not strictly inside the grid's $axis {$g} and off its lines"
	    }
	}
    }
    return $points
}

# ::clash::check::libGrid --
#	The grid of one arc in a Liberty file, read with ::clash::liberty:
#	the index_1 (input slews) and index_2 (loads) of the cell_rise,
#	cell_fall, rise_transition and fall_transition tables of every timing
#	group on the cell's pin out whose related_pin is pin (a table without
#	an index of its own takes its template's).  The library's units must
#	be gridUnits (ps, fF) and each table's lu_table_template must have the
#	variables gridVariables (slews on index_1, loads on index_2).
# Returns the grid {slews {...} loads {...}} (numbers as doubles,
#	CheckGrid'ed).  Another unit, no such timing group, a table missing
#	or given twice, a missing template or index, other variables, or axes
#	that differ between the tables are CLASH CHECK GRID errors; a file,
#	cell or index the reader can't read is its CLASH LIBERTY error.
proc ::clash::check::libGrid {lib cell out pin} {
    return [treeGrid [::clash::liberty::read $lib] $lib $cell $out $pin]
}

# ::clash::check::treeGrid --
#	libGrid on a Liberty tree already read from the file lib (named in
#	the messages), so that a check that has read it does not read it
#	again.
proc ::clash::check::treeGrid {tree lib cell out pin} {
    variable quantities
    LibUnits $tree $lib
    set groups {}
    foreach t [::clash::liberty::find [::clash::liberty::cell $tree $cell] [list [list pin $out] timing]] {
	if {[::clash::liberty::get $t related_pin {}] eq $pin} {lappend groups $t}
    }
    if {![llength $groups]} {
	::clash::error [list CHECK GRID $cell $out $pin] \
	    "$lib: cell $cell has no timing group on pin $out related to $pin"
    }
    set grid {}
    foreach t $groups {
	foreach q $quantities {
	    set what "$lib: $cell $pin -> $out $q"
	    set g [TableGrid $tree $t $q $what]
	    if {$grid eq ""} {
		lassign [list $g $q] grid first
	    } elseif {$g ne $grid} {
		::clash::error [list CHECK GRID $q] \
		    "$what: axes {$g} differ from the arc's $first axes {$grid}"
	    }
	}
    }
    return [CheckGrid $grid]
}

# ::clash::check::LibUnits --
#	Test that a Liberty tree's units are the check's (gridUnits: time
#	1ps, capacitance 1 fF), so that its axes are in the points' units.
proc ::clash::check::LibUnits {tree lib} {
    variable gridUnits
    dict for {k want} $gridUnits {
	set got [::clash::liberty::get $tree $k {}]
	if {[string tolower [join $got]] ne $want} {
	    ::clash::error [list CHECK GRID $k] "$lib: $k is \"[join $got]\", the check works in \"$want\""
	}
    }
}

# ::clash::check::TableGrid --
#	The axes {slews {...} loads {...}} of the one table group q of the
#	timing group t, from ::clash::liberty::table (the template's index
#	where the table has none); what names the table in errors.
proc ::clash::check::TableGrid {tree t q what} {
    variable gridVariables
    set grps [::clash::liberty::find $t $q]
    if {[llength $grps] != 1} {
	::clash::error [list CHECK GRID $q] "$what: [llength $grps] tables, not one"
    }
    set grp [lindex $grps 0]
    set name [lindex $grp 1 0]
    set tmpl {}
    foreach c [::clash::liberty::find $tree lu_table_template] {
	if {$name ne "" && [lindex $c 1 0] eq $name} {set tmpl $c}
    }
    if {$tmpl eq ""} {
	::clash::error [list CHECK GRID $q] "$what: no lu_table_template \"$name\""
    }
    foreach k {variable_1 variable_2} want $gridVariables {
	if {[::clash::liberty::get $tmpl $k {}] ne $want} {
	    ::clash::error [list CHECK GRID $q] "$what: template $name's $k is not $want"
	}
    }
    set tab [::clash::liberty::table $grp $tree]
    set axes {}
    foreach k {index_1 index_2} axis {slews loads} {
	if {![dict exists $tab $k]} {
	    ::clash::error [list CHECK GRID $q] "$what: no $k (neither the table's nor template $name's)"
	}
	dict set axes $axis [lmap v [dict get $tab $k] {expr {double($v)}}]
    }
    return $axes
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
    ::clash::makeDir $dir
    set sf [file join $dir $name.tcl]
    set lf [file join $dir $name.log]
    ::clash::writeFile $sf $script
    set status 0
    try {
	set out [exec -ignorestderr -- $staExe -no_init -no_splash -exit $sf 2>@1]
    } trap {CHILDSTATUS} {msg} {
	set out $msg
	set status 1
    }
    ::clash::writeFile $lf $out\n
    if {$status} {
	::clash::error [list CHECK STA $sf] "OpenSTA exited with an error on $sf (output in $lf)"
    }
    return $out
}

# ::clash::check::staUnseen --
#	Run OpenSTA's delay calculation of one arc of one cell at each point:
#	the input transition on the arc's pin, the load on the output.  o is
#	the option dict of ::clash::check::unseen (its arc: the clock arc when
#	empty or missing).
# Returns the output text (also in dir/unseen.log).
proc ::clash::check::staUnseen {lib cell points o} {
    set dir [dict get $o dir]
    ::clash::makeDir $dir
    set clk [dict get $o clock]
    set out [dict get $o out]
    set from [dict get [Arc $o] pin]
    set v [file join $dir one.v]
    ::clash::writeFile $v [join [list \
	"// One $cell for the CLASH unseen-point check (generated)." \
	"module one ($clk, [dict get $o data], $out);" \
	"  input $clk, [dict get $o data];\n  output $out;" \
	"  $cell dut (.$clk\($clk\), .[dict get $o data]\([dict get $o data]\), .$out\($out\));" \
	"endmodule" ""] \n]
    set script [FillSta unseen [dict create LIB [file normalize $lib] \
	VERILOG [file normalize $v] TOP one POINTS [join $points] \
	FROM $from OUT $out INST dut]]
    return [StaRun $script $dir unseen]
}

# ::clash::check::staPath --
#	Time the path of the Verilog and SDC with OpenSTA (templates/sta/
#	path.tcl) into the end pin and, where ld (a latch's data pin,
#	instance/pin) is given, into the latch's D as well.  o is the option
#	dict of ::clash::check::path or latchPath.
# Returns the output text (also in dir/path.log, or dir/latch_path.log).
proc ::clash::check::staPath {lib o {ld {}}} {
    foreach k {verilog sdc} {ReadFile [dict get $o $k]}
    set ends [list {} [dict get $o end]]
    if {$ld ne ""} {lappend ends borrow_ $ld}
    set script [FillSta path [dict create LIB [file normalize $lib] \
	VERILOG [file normalize [dict get $o verilog]] TOP [dict get $o top] \
	SDC [file normalize [dict get $o sdc]] ENDS $ends]]
    return [StaRun $script [dict get $o dir] [expr {$ld eq "" ? "path" : "latch_path"}]]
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
#	edge.  clock is the arc's input pin; edge its edge: ^ or v (a clock's
#	active edge, for both output edges), or a dict {rise e fall e} giving
#	the input edge of each output edge (a data arc).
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
	    set arc [expr {$te eq "^" ? "rise" : "fall"}]
	    set want [expr {[llength $edge] == 1 ? $edge : [dict get $edge $arc]}]
	    if {$p < 0 || $from ne $clock || $to ne $out || $fe ne $want} {
		{*}$bad "OpenSTA output line $n: arc \"$from $fe -> $to $te\" is not $clock $want -> $out $te"
	    }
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
#	The deck of one unseen point: slew in ps (10-90%), load in fF.  sub
#	is a CellSubckt dict; o holds clock data out (pin names) edge invert
#	and arc (see Arc).  A clock arc: templates/deck/point.sp; a data arc:
#	templates/deck/point_data.sp (DataPointDeck).
# Returns the deck text.
proc ::clash::check::pointDeck {sub corner slew load o} {
    set arc [Arc $o]
    if {[dict get $arc pin] ne [dict get $o clock]} {
	return [DataPointDeck $sub $corner $slew $load $o $arc]
    }
    set period [expr {max(2e-9, 8 * $slew * 1e-12 / 0.8)}]
    set map [DeckCommon $sub $corner $slew $period $o]
    set pins [dict create vss vss vdd vdd [string tolower [dict get $o clock]] clk \
	[string tolower [dict get $o data]] d [string tolower [dict get $o out]] out]
    dict set map PINS [Pins [dict get $sub ports] $pins]
    dict set map LOAD [Num [expr {$load * 1e-15}]]
    return [::clash::deck::fill point $map]
}

# ::clash::check::DataPointDeck --
#	The deck (templates/deck/point_data.sp) of one unseen point of a data
#	arc: the arc's pin ramps (slew in ps, 10-90%) up and down while the
#	other inputs are held at their levels, the output (load in fF)
#	follows.  o and arc as pointDeck.
# Returns the deck text.
proc ::clash::check::DataPointDeck {sub corner slew load o arc} {
    variable thresholds
    set vdd [dict get $corner vdd]
    set period [expr {max(2e-9, 8 * $slew * 1e-12 / 0.8)}]
    set ramp [expr {$slew * 1e-12 / 0.8}]
    set t0 100e-12
    # The pin starts low, rises at e2 and falls at e3; the output's edges
    # follow in the same sense (invert 0) or the other (invert 1).
    set e2 [expr {$t0 + $period}]
    set e3 [expr {$t0 + 2 * $period}]
    set pwl [lmap x [list 0 0 $e2 0 [expr {$e2 + $ramp}] $vdd $e3 $vdd [expr {$e3 + $ramp}] 0] {Num $x}]
    set inv [dict get $o invert]
    set held [lindex [dict get $arc levels] 0]
    set pct [lmap k {delay low high} {Num [expr {$vdd * [dict get $thresholds $k] / 100.0}]}]
    set pins [dict create vss vss vdd vdd [string tolower [dict get $arc pin]] in \
	[string tolower $held] hold [string tolower [dict get $o out]] out]
    return [::clash::deck::fill point_data [dict create MODEL [dict get $corner model] \
	TEMP [dict get $corner temp] SUBCKT [dict get $sub text] VDD $vdd \
	CELL_NAME [dict get $sub name] IN_PWL [join $pwl] \
	HOLD_V [Num [expr {[lindex [dict get $arc levels] 1] * $vdd}]] \
	PINS [Pins [dict get $sub ports] $pins] LOAD [Num [expr {$load * 1e-15}]] \
	T_R [Num [expr {$inv ? $e3 : $e2}]] T_F [Num [expr {$inv ? $e2 : $e3}]] \
	IN_DIR_R [expr {$inv ? "FALL" : "RISE"}] IN_DIR_F [expr {$inv ? "RISE" : "FALL"}] \
	V50 [lindex $pct 0] V10 [lindex $pct 1] V90 [lindex $pct 2] \
	T_STEP 1e-12 T_STOP [Num [expr {$e3 + $period / 2.0}]] T_MAX 1e-12]]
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
    set st [ParseLines $text [ChecksPatterns] [dict create section {} end 0 units {} res {} \
	sections {rise fall}] ::clash::check::ChecksLine]
    return [ChecksResult $st [dict create rise [list $start $end] fall [list $start $end]]]
}

# ::clash::check::ChecksPatterns --
#	The output lines report_checks and report_units write, as Classify
#	patterns.
proc ::clash::check::ChecksPatterns {} {
    return [concat [CommonPatterns] {
	startpoint {^Startpoint: (\S+)(?: .*)?$}
	endpoint {^Endpoint: (\S+)(?: .*)?$}
	group {^Path Group: \S+$}
	type {^Path Type: (\S+)$}
	head {^\s*Cap\s+Slew\s+Delay\s+Time\s+Description$}
	rule {^-+$}
	row {^\s*((?:-?\d+\.\d+\s+)+)(?:([\^v])\s+)?(\S.*)$}
    }]
}

# ::clash::check::ChecksLine --
#	Apply one classified report_checks line to the parser state (its
#	sections key lists the path sections the output may hold).  Rows
#	"time given to startpoint" and "time borrowed from endpoint" keep
#	their Delay column as given and borrowed; lines of OpenSTA's time
#	borrowing report keep their value under borrowInfo.
# Returns the new state.
proc ::clash::check::ChecksLine {st c n} {
    set rest [lassign $c kind]
    set s [dict get $st section]
    if {$kind ni {unit end section blank} && $s ni [dict get $st sections]} {
	::clash::error [list CHECK PARSE OpenSTA $n] "OpenSTA output line $n outside a path section"
    }
    switch -- $kind {
	unit {dict set st units {*}$rest}
	end {dict set st end 1}
	section {
	    set s [lindex $rest 0]
	    if {$s ni [list units {*}[dict get $st sections]] || [dict exists $st res $s]} {
		::clash::error [list CHECK PARSE OpenSTA $n] "OpenSTA output line $n: unexpected section \"$s\""
	    }
	    dict set st section $s
	    if {$s ne "units"} {dict set st res $s {pins {}}}
	}
	startpoint - endpoint - type {dict set st res $s $kind [lindex $rest 0]}
	borrowInfo {
	    lassign $rest what v
	    set k [dict get {{nominal pulse width} width {library setup time} setup
		{max time borrow} max {actual time borrow} actual} [regsub {^\S+ (nominal)} $what {\1}]]
	    if {[dict exists $st res $s borrowInfo $k]} {
		::clash::error [list CHECK PARSE OpenSTA $n] "OpenSTA output line $n: $what twice"
	    }
	    dict set st res $s borrowInfo $k $v
	}
	row {
	    lassign $rest nums edge desc
	    set key [Describe $desc]
	    if {$key in {given borrowed}} {
		if {[dict exists $st res $s $key] || [llength $nums] != 2} {
		    ::clash::error [list CHECK PARSE OpenSTA $n] "OpenSTA output line $n: $desc out of place"
		}
		dict set st res $s $key [lindex $nums 0]
	    } elseif {$key in {arrival required slack}} {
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
	{^time given to startpoint$} {return given}
	{^time borrowed from endpoint$} {return borrowed}
	{^(\S+) \([^)]+\)$} {return [lindex $m 1]}
	default {return ""}
    }
}

# ::clash::check::ChecksResult --
#	The path figures from the final parser state; specs is a dict section
#	-> {start end} (a section named *rise holds a rising path into end,
#	*fall a falling one).  A missing section, value or pin, a path that is
#	not start -> end, or a slack that is not required - arrival is an
#	error.
# Returns a dict section -> {arrival required slack met pins} and, where
#	the section has them, given, borrowed and borrowInfo.
proc ::clash::check::ChecksResult {st specs} {
    if {![dict get $st end]} {
	::clash::error {CHECK PARSE OpenSTA END} "OpenSTA output has no CLASH-END: the script stopped early"
    }
    Units [dict get $st units] OpenSTA
    set out {}
    dict for {s se} $specs {
	lassign $se start end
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
	set e [expr {[string match *rise $s] ? "^" : "v"}]
	if {![dict exists $r pins $end] || [lindex [dict get $r pins $end] 0] ne $e} {
	    ::clash::error [list CHECK PARSE OpenSTA PATH $s $end] "OpenSTA $s path does not end with $end $e"
	}
	if {![Near [expr {[dict get $r required] - [dict get $r arrival]}] [dict get $r slack] 3e-4]} {
	    ::clash::error [list CHECK PARSE OpenSTA SLACK $s] "OpenSTA $s path: required - arrival is not the slack"
	}
	dict set out $s [dict filter $r key arrival required slack met pins given borrowed borrowInfo]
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
#	Default options of a gate's cell: pin names, active clock edge (a
#	latch's opening edge), whether the output is the inverse of the
#	stored data, and the arc ("": the clock arc), from the cells table by
#	the cell's name without its _ASAP7_75t_<flavour> tail.  A cell the
#	table does not hold gets DFFHQNx1's pins (the options name others).
proc ::clash::check::CellOptions {{cell DFFHQNx1_ASAP7_75t_R}} {
    variable cells
    set base [regsub {_ASAP7_75t_(R|L|SL)$} $cell {}]
    if {![dict exists $cells $base]} {set base DFFHQNx1}
    set c [dict get $cells $base]
    return [dict create netlist {} corner TT clock [dict get $c clock] data [dict get $c data] \
	out [dict get $c out] edge [dict get $c edge] invert [dict get $c invert] arc {}]
}

# ::clash::check::cellArcs --
#	The arcs the unseen check knows for a cell (by its name without the
#	_ASAP7_75t_<flavour> tail): a dict name -> {pin edge levels}
#	(clock: the clock pin's active or opening edge; data: a latch's D ->
#	Q with the enable held active).  An unknown cell is an error.
proc ::clash::check::cellArcs {cell} {
    variable cells
    set base [regsub {_ASAP7_75t_(R|L|SL)$} $cell {}]
    if {![dict exists $cells $base]} {
	::clash::error [list CHECK CELL $cell] "cell $cell: the check knows no arcs of it (knows [dict keys $cells])"
    }
    return [dict get $cells $base arcs]
}

# ::clash::check::Arc --
#	The arc of an option dict o (keys clock data edge arc): o's arc, or
#	the clock arc {pin clock edge edge levels {}} where it is empty or
#	missing.  A clock arc's edge must be o's edge and it holds no pin; a
#	data arc (pin = o's data pin) has edge both and holds the clock pin
#	at 0 or 1.  Anything else is a CLASH CHECK ARC error.
# Returns the arc dict {pin edge levels}.
proc ::clash::check::Arc {o} {
    set clk [dict get $o clock]
    if {![dict exists $o arc] || [dict get $o arc] eq ""} {
	return [dict create pin $clk edge [dict get $o edge] levels {}]
    }
    set a [dict get $o arc]
    set bad [list ::clash::error [list CHECK ARC $a]]
    if {[llength $a] % 2 || [lsort [dict keys $a]] ne {edge levels pin}} {
	{*}$bad "an arc is a dict {pin edge levels}: \"$a\""
    }
    set pin [dict get $a pin]
    set levels [dict get $a levels]
    if {$pin eq $clk} {
	if {[dict get $a edge] ne [dict get $o edge] || [llength $levels]} {
	    {*}$bad "clock arc {$a}: its edge must be the clock's [dict get $o edge] and it holds no pin"
	}
    } elseif {$pin eq [dict get $o data]} {
	if {[dict get $a edge] ne "both" || [llength $levels] != 2 || [lindex $levels 0] ne $clk
		|| [lindex $levels 1] ni {0 1}} {
	    {*}$bad "data arc {$a}: its edge is both and it holds the clock $clk at 0 or 1"
	}
    } else {
	{*}$bad "arc {$a}: pin $pin is neither the clock $clk nor the data pin [dict get $o data]"
    }
    return $a
}

# ::clash::check::libCells --
#	Test that a Liberty file holds every named cell (a cell group of that
#	name), so that a gate on a library without them fails with a plain
#	message rather than an OpenSTA link error.
# Returns the names; a missing one is a CLASH CHECK CELL error.
proc ::clash::check::libCells {lib names} {
    set text [ReadFile $lib]
    foreach name $names {
	set re "(?:^|\n)\\s*cell\\s*\\(\\s*\"?[regsub -all {[][{}()*+?.\\^$|]} $name {\\&}]\"?\\s*\\)"
	if {![regexp $re $text]} {
	    ::clash::error [list CHECK CELL $lib $name] "$lib holds no cell $name: the gate needs it"
	}
    }
    return $names
}

# ::clash::check::unseen --
#	Gate d: at each (slew ps, load fF) point off the characterisation
#	grid, one arc's cell_rise, cell_fall, rise_transition and
#	fall_transition as OpenSTA computes them from lib, against one direct
#	ngspice run of the cell per point.  The grid is the arc's own in lib
#	(libGrid) and the points are drawn inside it by gridPoints; every
#	point must lie strictly inside the grid and off its lines (offGrid).
#	Options: -grid {slews {...} loads {...}} (default: libGrid),
#	-points {{slew load} ...} (default: gridPoints of the grid),
#	-netlist file (default: the kit's extracted netlist of the cell's
#	flavour), -corner, -dir (OpenSTA's run folder), -clock -data -out
#	(pins), -edge rise|fall, -invert 0|1 (defaults: CellOptions of the
#	cell), -arc (a name of cellArcs, such as clock or data, or a dict
#	{pin edge levels}; default the clock arc).
# Returns a dict {pass worst worstRatio limit {rel abs} arc {pin edge
#	levels} grid {slews loads} points {{slew load sta {q v ...} spice {q
#	v ...}} ...} items {row -> pointError dict}}; rows are named
#	"slew/load quantity".
proc ::clash::check::unseen {lib cell args} {
    variable unseenRel
    variable unseenAbs
    variable quantities
    set o [Opts [dict merge [CellOptions $cell] [dict create points {} grid {} \
	dir [file join [::clash::root] build check unseen]]] {*}$args]
    if {[regexp {^\w+$} [dict get $o arc]]} {
	set names [cellArcs $cell]
	if {![dict exists $names [dict get $o arc]]} {
	    ::clash::error [list CHECK ARC [dict get $o arc]] \
		"cell $cell has no arc \"[dict get $o arc]\" (has [dict keys $names])"
	}
	dict set o arc [dict get $names [dict get $o arc]]
    }
    set arc [Arc $o]
    libThresholds $lib
    libCells $lib [list $cell]
    set grid [dict get $o grid]
    if {$grid eq ""} {
	set grid [libGrid $lib $cell [dict get $o out] [dict get $arc pin]]
    }
    set pts [dict get $o points]
    if {![llength $pts]} {
	set pts [gridPoints $grid]
    }
    set pts [offGrid $pts $grid]
    set corner [::clash::deck::corner [dict get $o corner]]
    set sta [parseDcalc [staUnseen $lib $cell $pts $o] $pts [dict get $arc pin] \
	[dict get $o out] [DcalcEdge $arc [dict get $o invert]] $corner]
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
	arc $arc grid $grid points $pointList]]
}

# ::clash::check::DcalcEdge --
#	The edge argument of parseDcalc for an arc: the clock's ^ or v, or
#	for a data arc the input edge of each output edge (the same one where
#	the output is not inverted).
proc ::clash::check::DcalcEdge {arc invert} {
    switch -- [dict get $arc edge] {
	rise {return ^}
	fall {return v}
	default {
	    return [expr {$invert ? {rise v fall ^} : {rise ^ fall v}}]
	}
    }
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

# ::clash::check::parseLatchChecks --
#	Read the output of templates/sta/path.tcl strictly (as
#	parseChecks, plus the time borrowing report): sections rise and fall
#	hold the path from the latch instance to the pin end, borrow_rise and
#	borrow_fall the path from the instance launch into the latch's data
#	pin ld.  Then test that OpenSTA timed through the latch's D -> Q arc
#	(LatchThrough): ld's row followed at once by the latch's output pin
#	lq, time given to the latch equal to the time borrowed by the path
#	into it, and that borrow more than zero and at most the maximum.
# Returns the ChecksResult dict of the four sections.
proc ::clash::check::parseLatchChecks {text launch ld lq end} {
    set patterns [concat [ChecksPatterns] {
	borrowHead {^Time Borrowing Information$}
	borrowInfo {^(\S+ nominal pulse width|library setup time|max time borrow|actual time borrow)\s+%N$}
    }]
    set st [ParseLines $text $patterns [dict create section {} end 0 units {} res {} \
	sections {rise fall borrow_rise borrow_fall}] ::clash::check::ChecksLine]
    set latch [lindex [split $ld /] 0]
    set r [ChecksResult $st [dict create rise [list $latch $end] fall [list $latch $end] \
	borrow_rise [list $launch $ld] borrow_fall [list $launch $ld]]]
    foreach e {rise fall} {
	LatchThrough $r $e $ld $lq
    }
    return $r
}

# ::clash::check::LatchThrough --
#	Test, for one edge of a parseLatchChecks result, that the path into
#	the end went through the latch's D -> Q arc with the time the path
#	into D borrowed (see parseLatchChecks).  An error names what is not so.
proc ::clash::check::LatchThrough {r e ld lq} {
    set bad [list ::clash::error [list CHECK LATCH $e $ld]]
    set s [dict get $r $e]
    set b [dict get $r borrow_$e]
    set pins [dict keys [dict get $s pins]]
    set i [lsearch -exact $pins $ld]
    if {$i < 0 || [lindex $pins [expr {$i + 1}]] ne $lq} {
	{*}$bad "OpenSTA $e path does not go through $ld -> $lq (pins: $pins): not the latch's D -> Q arc"
    }
    if {![dict exists $s given] || ![dict exists $b borrowed]} {
	{*}$bad "OpenSTA $e path: no time given to the latch or borrowed by the path into $ld (the data does not arrive while the latch is open)"
    }
    if {![dict exists $b borrowInfo actual] || ![dict exists $b borrowInfo max]} {
	{*}$bad "OpenSTA $e path into $ld: no time borrowing report"
    }
    set given [dict get $s given]
    set borrowed [dict get $b borrowed]
    if {$borrowed <= 0 || ![Near $given $borrowed 1e-3]
	    || ![Near [dict get $b borrowInfo actual] $borrowed 1e-3]
	    || $borrowed > [dict get $b borrowInfo max]} {
	{*}$bad "OpenSTA $e path: time given $given, borrowed $borrowed, actual [dict get $b borrowInfo actual], max [dict get $b borrowInfo max]: not a borrow within the latch's open time"
    }
    return
}

# ::clash::check::latchPathDeck --
#	The deck (templates/deck/latch_path.sp) of the flop -> latch -> flop
#	path: sub and lsub are the flop's and the latch's CellSubckt dicts, o
#	and lo their pin options, w a dict {period transition load} (ps, ps,
#	fF) from the path's SDC.  The latch must open at the flop's active
#	edge and not invert; else a CLASH CHECK LATCH error.
# Returns the deck text.
proc ::clash::check::latchPathDeck {sub lsub corner w o lo} {
    if {[dict get $lo edge] ne [dict get $o edge] || [dict get $lo invert]} {
	::clash::error [list CHECK LATCH [dict get $lsub name]] \
	    "latch [dict get $lsub name] opens on its clock's [dict get $lo edge] edge (invert [dict get $lo invert]); the deck needs a non-inverting latch open from the flop's [dict get $o edge] edge"
    }
    set map [DeckCommon $sub $corner [dict get $w transition] \
	[expr {[dict get $w period] * 1e-12}] $o]
    set base [dict create vss vss vdd vdd [string tolower [dict get $o clock]] clk]
    set d [string tolower [dict get $o data]]
    set q [string tolower [dict get $o out]]
    set lbase [dict create vss vss vdd vdd [string tolower [dict get $lo clock]] clk]
    dict set map PINS1 [Pins [dict get $sub ports] [dict merge $base [dict create $d d $q mid]]]
    dict set map PINSL [Pins [dict get $lsub ports] [dict merge $lbase \
	[dict create [string tolower [dict get $lo data]] mid [string tolower [dict get $lo out]] mid2]]]
    dict set map PINS2 [Pins [dict get $sub ports] [dict merge $base [dict create $d mid2 $q q2]]]
    dict set map LATCH_SUBCKT [dict get $lsub text]
    dict set map LATCH_NAME [dict get $lsub name]
    dict set map LOAD [Num [expr {[dict get $w load] * 1e-15}]]
    dict set map CAP_DIR [expr {[dict get $o invert] ? "FALL" : "RISE"}]
    return [::clash::deck::fill latch_path $map]
}

# ::clash::check::latchPath --
#	Gate e through a latch: the arrival time at the second flop's data
#	pin of a flop -> transparent latch -> flop path as OpenSTA times it
#	with lib (report_checks, setup, rising and falling data; OpenSTA
#	starts that path at the latch, with the time the path into the
#	latch's D borrowed, through the latch's D -> Q arc: parseLatchChecks
#	tests that it did) against one ngspice run of the three cells.
#	Options: -verilog -sdc -top -cell (the flops) -latch (the latch's
#	cell) -start (launching instance) -inst (latch instance) -end (pin),
#	-netlist, -corner, -dir, and the flop's pin options of unseen.
# Returns a dict {pass worst worstRatio limit {rel abs} sdc {...} waves
#	{...} edges {rise {sta {...} spice {...}} fall ...} capture t items
#	{...}}: sta holds arrival required slack met slew given (the time
#	given to the latch) borrowed dq (arrival - given: the D -> Q arc and
#	the wire), spice arrival slew atLatch (ps); rows arrival_rise and
#	arrival_fall.
proc ::clash::check::latchPath {lib args} {
    variable pathRel
    variable pathAbs
    set cases [file join [::clash::root] tests cases]
    set o [Opts [dict merge [CellOptions] [dict create verilog [file join $cases latch_path.v] \
	sdc [file join $cases latch_path.sdc] top latch_path cell DFFHQNx1_ASAP7_75t_R \
	latch DHLx1_ASAP7_75t_R start ff1 inst lat end ff2/D \
	dir [file join [::clash::root] build check latch_path]]] {*}$args]
    set lo [CellOptions [dict get $o latch]]
    set ld [dict get $o inst]/[dict get $lo data]
    libThresholds $lib
    libCells $lib [list [dict get $o cell] [dict get $o latch]]
    set sdc [SdcSpec [readSdc [dict get $o sdc]] [dict get $o sdc]]
    set corner [::clash::deck::corner [dict get $o corner]]
    set sta [parseLatchChecks [staPath $lib $o $ld] [dict get $o start] $ld \
	[dict get $o inst]/[dict get $lo out] [dict get $o end]]
    set sdcT [dict get $sdc transition [dict get $sdc clock port]]
    set w [dict create period [dict get $sdc clock period] transition $sdcT \
	load [lindex [dict get $sdc load] 1]]
    set subs {}
    foreach c [list [dict get $o cell] [dict get $o latch]] {
	set net [expr {[dict get $o netlist] ne "" ? [dict get $o netlist] : [KitNetlist $c]}]
	lappend subs [CellSubckt $net $c]
    }
    set deck [latchPathDeck {*}$subs $corner $w $o $lo]
    set r [lindex [::clash::sim::runMany [list $deck] -label check-latch-path] 0]
    return [LatchPathResult $sta $r $o $sdc $w]
}

# ::clash::check::LatchPathResult --
#	The latchPath dict from the parsed OpenSTA paths and the ngspice
#	measurements r; a launch slew that is not the SDC's is an error.
proc ::clash::check::LatchPathResult {sta r o sdc w} {
    variable pathRel
    variable pathAbs
    set launch [dict get $o start]/[dict get $o clock]
    set rows {}
    set edges {}
    foreach e {rise fall} {
	set b [dict get $sta borrow_$e]
	if {![dict exists $b pins $launch] || ![Near [lindex [dict get $b pins $launch] 1] [dict get $w transition] 1e-3]} {
	    ::clash::error [list CHECK PARSE OpenSTA SLEW $launch] \
		"OpenSTA $e path: slew at $launch is not the SDC's input transition [dict get $w transition]"
	}
	set s [dict get $sta $e]
	set figs [dict create arrival [dict get $s arrival] required [dict get $s required] \
	    slack [dict get $s slack] met [dict get $s met] given [dict get $s given] \
	    borrowed [dict get $b borrowed] dq [expr {[dict get $s arrival] - [dict get $s given]}] \
	    slew [lindex [dict get $s pins [dict get $o end]] 1]]
	set spice [dict create arrival [expr {[dict get $r arrival_$e] * 1e12}] \
	    slew [expr {[dict get $r tran_$e] * 1e12}] atLatch [expr {[dict get $r at_latch_$e] * 1e12}]]
	dict set edges $e [dict create sta $figs spice $spice]
	lappend rows [list arrival_$e [dict get $figs arrival] [dict get $spice arrival]]
    }
    set v [verdict $rows $pathRel $pathAbs]
    return [dict merge $v [dict create limit [dict create rel $pathRel abs $pathAbs] \
	sdc $sdc waves $w edges $edges capture [expr {[dict get $r capture] * 1e12}]]]
}
