# char.tcl --
#
#	::clash::char is the main job: plan, run, assemble for one cell at
#	one corner.  netlist -> components -> function (proved in ngspice) ->
#	arcs -> edge, constraint, hidden-power and pin-capacitance runs ->
#	Liberty (one file per cell) and short reports:
#	  OUT/lib/<cell>_<corner>.lib      the cell's Liberty
#	  OUT/reports/<cell>.arcs.txt      discovered arcs against the kit's
#	  OUT/reports/<cell>.power.tsv     Pa, Ps, Ps/Pa per arc and point
#	  OUT/reports/<cell>.kit.tsv       each table against the kit's
#	  OUT/reports/<cell>.search.tsv    each searched point (setup, hold,
#	                                   min_pulse_width): value, bracket,
#	                                   ngspice runs
#	  OUT/reports/<cell>.misses.tsv    the cell's measured misses (the
#	                                   unmet list; readers take every
#	                                   cell's, ::clash::unmet::readRun)
#	  OUT/reports/misses.tsv           every <cell>.misses.tsv of the
#	                                   folder together, rewritten by each
#	                                   run (for readers of one file)

namespace eval ::clash::char {
    namespace export characterise arcsReport merge load kitLibrary readSearch
}

# ::clash::char::kitLibrary --
#	The kit's shipped sequential Liberty of a flavour and corner, read
#	where it lies (for its header and as the reference to compare with).
proc ::clash::char::kitLibrary {flavour corner} {
    if {![info exists ::env(FLOW_HOME)]} {
	::clash::error {CHAR KIT FLOW_HOME} "FLOW_HOME is not set: the kit's Liberty can't be found"
    }
    set vt [dict get {R RVT L LVT SL SLVT} $flavour]
    set f [file join $::env(FLOW_HOME) platforms asap7 lib NLDM \
	asap7sc7p5t_SEQ_${vt}_${corner}_nldm_220123.lib]
    if {![file readable $f]} {
	::clash::error [list CHAR KIT $f] "kit Liberty missing: $f"
    }
    return $f
}

# ::clash::char::load --
#	Read and flatten a cell: netlist is extracted, plain or a path.  The
#	cell is written in ngspice's form here, once, so that a fault of that
#	form is raised before any ngspice run.
# Returns a dict {file flat cell ngspice} (cell = the collapsed netlist,
#	ngspice = ::clash::netlist::writeNgspice's subckt text).
proc ::clash::char::load {cellName flavour netlist} {
    if {$netlist in {extracted plain}} {
	set file [::clash::netlist::kitPath $flavour $netlist]
    } else {
	set file $netlist
    }
    set flat [::clash::netlist::flatten [::clash::netlist::read $file] $cellName]
    return [dict create file $file flat $flat cell [::clash::netlist::collapse $flat] \
	ngspice [::clash::netlist::writeNgspice $flat]]
}

# ::clash::char::Discover --
#	Function and arcs of a loaded cell; the function is proved by an
#	exhaustive ngspice sensitisation before any arc is planned.
# Returns a dict {func arcs plan proof} (plan: power::plan, the crowbar
#	probes' devices and components).
proc ::clash::char::Discover {loaded corner} {
    set cell [dict get $loaded cell]
    set func [::clash::func::discover $cell]
    set proof [::clash::func::prove $cell $func [dict get $loaded flat] -corner $corner]
    return [dict create func $func arcs [::clash::arcs::discover $func] \
	plan [::clash::power::plan [dict get $loaded flat]] proof $proof]
}

# ::clash::char::Spec --
#	The measure/power spec of a flop or latch from its function; arc is
#	its first output's clock arc (the one the study and the figures run).
proc ::clash::char::Spec {loaded disc cornerDict opts} {
    set func [dict get $disc func]
    set flat [dict get $loaded flat]
    set ports [dict values [::clash::func::PinNames [dict get $loaded cell]]]
    lassign [dict get $func outputs] out ofunc
    if {[llength [dict get $func outputs]] != 2} {
	::clash::error [list CHAR SHAPE [dict get $flat name]] \
	    "[dict get $flat name]: only cells with one output are characterised in this release"
    }
    return [dict create cell [dict get $loaded ngspice] \
	cellName [dict get $flat name] ports $ports flat $flat func $func \
	arc [EdgeArc [dict get $disc arcs] $out [dict get $func clock]] \
	clock [dict get $func clock] data [dict get $func inputs] output $out \
	corner $cornerDict cornerName [dict get $cornerDict name] \
	slews [dict get $opts slews] loads [dict get $opts loads] \
	dataSlews [dict get $opts slews] clockSlews [dict get $opts slews] \
	load [Least [dict get $opts loads]] \
	plan [dict get $disc plan] arcs [dict get $disc arcs] \
	powerCmd [list ::clash::power::edgeLines [dict get $disc plan]]]
}

# ::clash::char::characterise --
#	The command line's main job (options as in clash.tcl's table, their
#	values checked by ::clash::Options).  Check runs every other check of
#	the inputs before the first ngspice run.
proc ::clash::char::characterise {opts} {
    set checked [Check $opts]
    set corner [::clash::deck::corner [dict get $opts corner]]
    set out [dict get $opts out]
    ::clash::sim::configure -jobs [dict get $opts jobs] -dir [dict get $checked sim]
    set name [dict get $opts cell]
    set opts [dict merge $opts [Grid $opts [dict get $checked kit]]]
    set loaded [dict get $checked loaded]
    set disc [Discover $loaded [dict get $opts corner]]
    set spec [Spec $loaded $disc $corner $opts]
    set kitFile [dict get $checked kitFile]
    set res [Run $spec [dict get $opts tables]]
    dict set res netlistFile [dict get $loaded file]
    set kit [dict get $checked kit]
    set lib [Assemble $spec $disc $res $kit $kitFile]
    set cmp [Compare $lib $kit $name]
    set misses [Misses $cmp $name [dict get $opts flavour] [dict get $opts netlist]]
    set written [LeaveOut $lib $misses]
    Write $out $name [dict get $opts corner] $written $disc $res $cmp $kit $misses
    # The library as measured, the arcs that missed included: a report
    # for reading the misses, not for use.
    WriteFile [file join $out reports ${name}_[dict get $opts corner].measured.lib] \
	[::clash::liberty::write $lib "$name as measured by CLASH, before the arcs that miss their bound against the kit are left out: a report, not a library for use"]
    puts [Outcome $name [dict get $opts corner] $out $misses]
    return $written
}

# ::clash::char::Grid --
#	The characterisation's grid: -slews and -loads as given, or where
#	one is kit, the kit's index for the cell (KitGrid).
# Returns a dict {slews loads}.
proc ::clash::char::Grid {opts kit} {
    set out [dict create slews [dict get $opts slews] loads [dict get $opts loads]]
    if {"kit" in [dict values $out]} {
	set k [KitGrid $kit [dict get $opts cell]]
	foreach axis {slews loads} {
	    if {[dict get $out $axis] eq "kit"} {dict set out $axis [dict get $k $axis]}
	}
    }
    return $out
}

# ::clash::char::KitGrid --
#	The kit's index for a cell, as its Liberty plans it (no table value is
#	read): the input transitions and loads of its output pins' delay
#	tables.  The constraint tables (both indexes) and min_pulse_width
#	tables must be on the same input transitions, as CLASH writes them;
#	an index that differs between tables of one kind, or from the input
#	transitions, is an error.
# Returns a dict {slews loads}.
proc ::clash::char::KitGrid {kit cellName} {
    set L ::clash::liberty
    set idx {}
    dict for {key grp} [TableIndex [${L}::cell $kit $cellName]] {
	set t [${L}::indexes $grp $kit]
	set class [Class $key]
	set axes [expr {$class eq "delay" ? {index_1 index_2}
			: ($class eq "constraint" ? {index_1 index_2}
			   : ($class eq "pulse" ? {index_1} : {}))}]
	foreach ax $axes {
	    set v [lmap x [dict get $t $ax] {expr {double($x)}}]
	    set k [expr {$class eq "delay" && $ax eq "index_2" ? "loads" : "slews"}]
	    if {[dict exists $idx $k] && [dict get $idx $k] ne $v} {
		::clash::error [list CHAR KIT GRID $cellName $k] \
		    "$cellName: the kit's tables are on more than one index of $k ([dict get $idx $k]; [join $key] $ax: $v)"
	    }
	    dict set idx $k $v
	}
    }
    foreach k {slews loads} {
	if {![dict exists $idx $k]} {
	    ::clash::error [list CHAR KIT GRID $cellName $k] "$cellName: the kit's Liberty has no delay table to read the $k index from"
	}
    }
    return [dict map {k v} $idx {lmap x $v {::clash::liberty::num $x}}]
}

# ::clash::char::Outcome --
#	What a characterisation wrote and left out, for the user: the
#	library and reports written, the ngspice runs (run, from the cache,
#	failed), and each group left out of the library (an arc, per pg pin
#	for power) with every table of it that missed and its measured error.
# Returns the text (lines).
proc ::clash::char::Outcome {name corner out misses} {
    set s [::clash::sim::stats]
    set lines [list "clash: $name at $corner: wrote [file join $out lib ${name}_$corner.lib] and reports in [file join $out reports] (ngspice: [dict get $s runs] run, [dict get $s hits] from the cache, [dict get $s fails] failed)"]
    set left {}
    foreach m $misses {
	if {![string match miss-kit-* [dict get $m id]]} continue
	lassign [dict get $m key] pin group rel type when pg table
	dict lappend left [string trim [regsub -all { +} "pin $pin $group $rel $type $when $pg" " "]] \
	    "$table [dict get $m error]"
    }
    if {![dict size $left]} {
	lappend lines "clash: $name: every arc measured is written (none misses its bound against the kit)"
    } else {
	set n [dict size $left]
	lappend lines "clash: $name: $n group[expr {$n == 1 ? "" : "s"}] left out of the library (their tables miss the bound against the kit; listed in [file join $out reports $name.misses.tsv]):"
	dict for {g tabs} $left {
	    lappend lines "  $g: [join $tabs {; }]"
	}
    }
    return [join $lines \n]
}

# ::clash::char::Check --
#	characterise's checks of its inputs that read files, all before the
#	first ngspice run (the option values are checked by ::clash::Options):
#	the netlist read, the cell flattened, collapsed and written in
#	ngspice's form (load; a fault names file and line), the kit's Liberty read
#	and the cell in it (every table is compared with the kit's), and
#	last, so that bad input leaves no folder behind, the output and sim
#	folders writable: each is made and a probe file is written in it and
#	deleted (a mode check alone would pass for root).
# Returns a dict {loaded (char::load's dict) kitFile (the kit's Liberty
#	file) kit (its tree) sim (the sim folder)}.
proc ::clash::char::Check {opts} {
    set loaded [load [dict get $opts cell] [dict get $opts flavour] [dict get $opts netlist]]
    set kitFile [kitLibrary [dict get $opts flavour] [dict get $opts corner]]
    set kit [::clash::liberty::read $kitFile]
    try {
	::clash::liberty::cell $kit [dict get $opts cell]
    } trap {CLASH LIBERTY CELL} {} {
	::clash::error [list CHAR KIT CELL [dict get $opts cell]] "-cell \"[dict get $opts cell]\":\
	    not in the kit's Liberty $kitFile (every table is compared with the kit's)"
    }
    set out [dict get $opts out]
    set sim [expr {[dict get $opts sim] ne "" ? [dict get $opts sim] : [file join $out sim]}]
    foreach {opt dir} [list -out $out -sim $sim] {
	if {[file exists $dir] && ![file isdirectory $dir]} {
	    ::clash::error [list CHAR FOLDER $opt $dir] "$opt \"$dir\": not a folder"
	}
	set probe [file join $dir .clash-probe-[pid]]
	try {
	    file mkdir $dir
	    close [open $probe w]
	    file delete $probe
	} trap {POSIX} {msg} {
	    ::clash::error [list CHAR FOLDER $opt $dir] "$opt \"$dir\": cannot write in the folder: $msg"
	}
    }
    return [dict create loaded $loaded kitFile $kitFile kit $kit sim $sim]
}

# ::clash::char::Run --
#	All the ngspice work of a cell, arc by arc: each timing arc's edge
#	tables with their power, the constraint searches (setup, hold and
#	min_pulse_width, every table searched together), hidden power and pin
#	capacitance.
#	tables: which of edge, constraint, hidden to run, checked by
#	::clash::Options (pin capacitance and the edge tables are always
#	run: every library needs them).
# Returns a dict {edge points arcs {{arc points} ..} constraint {{pin
#	timing_type} tables} pulse {when tables} search {rows} hidden caps
#	vdd slews}; edge is the first output's clock arc's points, search
#	the searched points (::clash::measure::searchTables).
proc ::clash::char::Run {spec tables} {
    set arcs {}
    set searched {}
    foreach arc [dict get $spec arcs] {
	if {[dict get $arc group] ne "timing"} continue
	switch -- [dict get $arc measure] {
	    edge {
		lappend arcs [list $arc [::clash::measure::edgeRun [dict replace $spec arc $arc]]]
	    }
	    constraint - pulse {
		if {"constraint" in $tables} {lappend searched $arc}
	    }
	}
    }
    set found [dict create constraint {} pulse {} points {}]
    if {[llength $searched]} {
	set found [::clash::measure::searchTables $spec $searched]
    }
    set edge [lindex [lsearch -inline -index 0 -exact $arcs [dict get $spec arc]] 1]
    return [dict create edge $edge arcs $arcs constraint [dict get $found constraint] \
	pulse [dict get $found pulse] search [dict get $found points] \
	hidden [expr {"hidden" in $tables ? [::clash::power::hiddenTables [HiddenSpec $spec]] : {}}] \
	caps [PinCaps $spec] vdd [dict get $spec corner vdd] slews [dict get $spec slews]]
}

# ::clash::char::HiddenSpec --
#	The power::hiddenTables spec of a cell's measure spec (Spec).
proc ::clash::char::HiddenSpec {spec} {
    return [dict create cell [dict get $spec flat] cellName [dict get $spec cellName] \
	ports [string tolower [dict get $spec ports]] func [dict get $spec func] \
	arcs [dict get $spec arcs] corner [dict get $spec cornerName] \
	slews [dict get $spec slews] plan [dict get $spec plan]]
}

# ::clash::char::Templates --
#	The library's table templates over CLASH's own grid.
proc ::clash::char::Templates {slews loads} {
    set L ::clash::liberty
    set n [llength $slews]
    set m [llength $loads]
    set sl [${L}::complex index_1 [lmap x $slews {${L}::num $x}]]
    set ld [${L}::complex index_2 [lmap x $loads {${L}::num $x}]]
    set cs [${L}::complex index_2 [lmap x $slews {${L}::num $x}]]
    return [list \
	[${L}::group lu_table_template [list delay_template_${n}x$m] [list \
	    [${L}::attr variable_1 input_net_transition] \
	    [${L}::attr variable_2 total_output_net_capacitance] $sl $ld]] \
	[${L}::group lu_table_template [list constraint_template_${n}x$n] [list \
	    [${L}::attr variable_1 constrained_pin_transition] \
	    [${L}::attr variable_2 related_pin_transition] $sl $cs]] \
	[${L}::group power_lut_template [list power_template_${n}x$m] [list \
	    [${L}::attr variable_1 input_transition_time] \
	    [${L}::attr variable_2 total_output_net_capacitance] $sl $ld]] \
	[${L}::group lu_table_template [list mpw_constraint_template_${n}x1] [list \
	    [${L}::attr variable_1 constrained_pin_transition] $sl]] \
	[${L}::group power_lut_template [list passive_power_template_${n}x1] [list \
	    [${L}::attr variable_1 input_transition_time] $sl]]]
}

# ::clash::char::TemplateNames --
#	Names of the templates Templates makes.
proc ::clash::char::TemplateNames {slews loads} {
    set n [llength $slews]
    set m [llength $loads]
    return [dict create delay delay_template_${n}x$m constraint constraint_template_${n}x$n \
	power power_template_${n}x$m passive passive_power_template_${n}x1 \
	pulse mpw_constraint_template_${n}x1]
}

# ::clash::char::Table --
#	A table group from a grid dict {index_1 index_2 values}.
proc ::clash::char::Table {name template grid} {
    return [::clash::liberty::tableGroup $name $template \
	[dict get $grid index_1] [dict get $grid index_2] [dict get $grid values]]
}

# ::clash::char::EdgePower --
#	Internal-energy grids (fJ) of the clock -> output arc per pg pin and
#	output edge, from the edge runs (kit convention, power.tcl).
# Returns dict pg -> {rise_power grid fall_power grid}.
proc ::clash::char::EdgePower {spec edge} {
    set vdd [dict get $spec corner vdd]
    set pts {}
    foreach p $edge {
	set dir [expr {[dict get $p outputRise] ? "rise" : "fall"}]
	set e [::clash::power::internalEnergy [dict get $p meas] $vdd $dir \
	    [expr {[dict get $p load] * 1e-15}] -prefix pw]
	foreach g {VDD VSS} {
	    lappend pts [dict merge $p [dict create pg $g energy [expr {[dict get $e $g] * 1e15}]]]
	}
    }
    set out {}
    foreach g {VDD VSS} {
	foreach {dir name} {1 rise_power 0 fall_power} {
	    dict set out $g $name [::clash::measure::Grid $pts [list pg $g outputRise $dir] \
		energy slew load [dict get $spec slews] [dict get $spec loads]]
	}
    }
    return $out
}

# ::clash::char::EdgeArc --
#	The discovered clock -> output edge arc of an output pin.
proc ::clash::char::EdgeArc {arcs out clock} {
    foreach a $arcs {
	if {[dict get $a group] eq "timing" && [dict get $a pin] eq $out
		&& [dict get $a measure] eq "edge" && [dict get $a related_pin] eq $clock} {
	    return $a
	}
    }
    ::clash::error [list CHAR ARC $out] "no clock -> output arc was discovered for $out"
}

# ::clash::char::OutputPin --
#	The output pin group: function, each timing arc that ends on it
#	(res arcs) with its tables, and each arc's internal power per pg pin.
proc ::clash::char::OutputPin {spec func res tn} {
    set L ::clash::liberty
    lassign [dict get $func outputs] out ofunc
    set timing {}
    set power {}
    foreach ap [dict get $res arcs] {
	lassign $ap arc pts
	if {[dict get $arc pin] ne $out} continue
	set t [EdgeGrids $spec $pts]
	set rel [dict get $arc related_pin]
	lappend timing [${L}::group timing {} [list [${L}::attr related_pin $rel] \
	    [${L}::attr timing_sense [dict get $arc timing_sense]] \
	    [${L}::attr timing_type [dict get $arc timing_type]]] \
	    [lmap k {cell_rise rise_transition cell_fall fall_transition} {
		Table $k [dict get $tn delay] [dict get $t $k]
	    }]]
	dict for {g tabs} [EdgePower $spec $pts] {
	    lappend power [${L}::group internal_power {} [list \
		[${L}::attr related_pin $rel] [${L}::attr related_pg_pin $g]] \
		[lmap k {rise_power fall_power} {Table $k [dict get $tn power] [dict get $tabs $k]}]]
	}
    }
    return [${L}::group pin [list $out] [list [${L}::attr direction output] \
	[${L}::attr function [dict get $ofunc function]] \
	[${L}::attr related_power_pin VDD] [${L}::attr related_ground_pin VSS] \
	[${L}::attr max_capacitance [${L}::num [Greatest [dict get $spec loads]]]]] \
	[concat $timing $power]]
}

# ::clash::char::HiddenGroups --
#	internal_power groups (one per pg pin) of a hidden-power arc; an edge
#	that belongs to another arc (flag 0) is written as scalar 0, like the
#	kit.  hidden: power::hiddenTables' dict.
proc ::clash::char::HiddenGroups {arc hidden tn} {
    set L ::clash::liberty
    set pin [dict get $arc pin]
    set entry {}
    foreach {w e} [expr {[dict exists $hidden $pin] ? [dict get $hidden $pin] : {}}] {
	if {[::clash::arcs::Canon $w] eq [::clash::arcs::Canon [dict get $arc when]]} {
	    set entry $e
	}
    }
    set groups {}
    foreach g {VDD VSS} {
	set tabs {}
	foreach edge {rise fall} {
	    if {![dict get $arc $edge]} {
		lappend tabs [${L}::tableGroup ${edge}_power scalar {} {} {{0}}]
		continue
	    }
	    if {$entry eq "" || ![dict exists $entry $g ${edge}_power]} {
		::clash::error [list CHAR HIDDEN $pin [dict get $arc when] $edge] \
		    "no hidden $edge energy measured for pin $pin when [dict get $arc when]"
	    }
	    lappend tabs [${L}::tableGroup ${edge}_power [dict get $tn passive] \
		[dict get $tn slews] {} [list [dict get $entry $g ${edge}_power]]]
	}
	lappend groups [${L}::group internal_power {} [list \
	    [${L}::attr when [dict get $arc when]] [${L}::attr related_pg_pin $g]] $tabs]
    }
    return $groups
}

# ::clash::char::InputPin --
#	An input pin group: capacitance, clock flag, constraint arcs and hidden
#	power.
proc ::clash::char::InputPin {pin spec arcs res tn} {
    set L ::clash::liberty
    set cap [CapSummary [dict get $res caps $pin]]
    set attrs [list [${L}::attr direction input]]
    if {$pin eq [dict get $spec clock]} {
	lappend attrs [${L}::attr clock true]
    }
    lappend attrs [${L}::attr related_power_pin VDD] [${L}::attr related_ground_pin VSS] \
	[${L}::attr max_transition [${L}::num [Greatest [dict get $spec slews]]]] \
	[${L}::attr capacitance [${L}::num [dict get $cap capacitance]]] \
	[${L}::attr rise_capacitance [${L}::num [dict get $cap rise]]] \
	[${L}::attr fall_capacitance [${L}::num [dict get $cap fall]]]
    set children {}
    foreach arc $arcs {
	if {[dict get $arc pin] ne $pin} continue
	switch -- [dict get $arc measure] {
	    constraint {
		set type [dict get $arc timing_type]
		# Left out where -tables did not ask for constraints.
		if {![dict exists $res constraint [list $pin $type]]} continue
		set c [dict get $res constraint [list $pin $type]]
		lappend children [${L}::group timing {} [list \
		    [${L}::attr related_pin [dict get $arc related_pin]] \
		    [${L}::attr timing_type $type]] \
		    [lmap k {rise_constraint fall_constraint} {
			Table $k [dict get $tn constraint] [dict get $c $k]
		    }]]
	    }
	    pulse {
		set when [dict get $arc when]
		if {![dict exists $res pulse $when]} continue
		set c [dict get $res pulse $when]
		lappend children [${L}::group timing {} [list \
		    [${L}::attr related_pin [dict get $arc related_pin]] \
		    [${L}::attr timing_type min_pulse_width] [${L}::attr when $when]] \
		    [lmap k [dict keys $c] {
			${L}::tableGroup $k [dict get $tn pulse] [dict get $c $k index_1] {} \
			    [dict get $c $k values]
		    }]]
	    }
	    hidden_clock - hidden_data {
		if {![dict size [dict get $res hidden]]} continue
		lappend children {*}[HiddenGroups $arc [dict get $res hidden] $tn]
	    }
	}
    }
    return [${L}::group pin [list $pin] $attrs $children]
}

# ::clash::char::Assemble --
#	The cell's Liberty tree: the kit's header (units, thresholds, pg pins,
#	voltage map, operating conditions; no tables) from the kit's tree
#	(read once, from kitFile), CLASH's templates and the cell group.
proc ::clash::char::Assemble {spec disc res kit kitFile} {
    set L ::clash::liberty
    set func [dict get $disc func]
    set arcs [dict get $disc arcs]
    set head [${L}::headerOf $kit $kitFile]
    set tn [TemplateNames [dict get $spec slews] [dict get $spec loads]]
    dict set tn slews [dict get $spec slews]
    set children [dict get $head pg_pins]
    lappend children [Storage $func]
    lappend children [OutputPin $spec $func $res $tn]
    foreach pin [list [dict get $func clock] {*}[dict get $func inputs]] {
	lappend children [InputPin $pin $spec $arcs $res $tn]
    }
    set cell [${L}::group cell [list [dict get $spec cellName]] {} $children]
    lassign [dict get $head library] - - attrs hchildren
    # The limit of pins that state none: the grid's greatest slew, as the
    # kit writes its own grid's.
    lappend attrs [${L}::attr default_max_transition [${L}::num [Greatest [dict get $spec slews]]]]
    set libName clash_[dict get $spec cellName]_[dict get $spec cornerName]
    return [${L}::group library [list $libName] $attrs \
	[concat $hchildren [Templates [dict get $spec slews] [dict get $spec loads]] [list $cell]]]
}

# ::clash::char::Storage --
#	The ff or latch group of a discovered function.
proc ::clash::char::Storage {func} {
    set L ::clash::liberty
    set clk [dict get $func clock]
    lassign [dict get $func state] iq iqn
    switch -- [dict get $func kind] {
	ff {
	    return [${L}::group ff [list $iq $iqn] [list \
		[${L}::attr clocked_on [expr {[dict get $func edge] eq "rising" ? $clk : "!($clk)"}]] \
		[${L}::attr next_state [dict get $func next_state]]]]
	}
	latch {
	    return [${L}::group latch [list $iq $iqn] [list \
		[${L}::attr enable [expr {[dict get $func enable_level] eq "high" ? $clk : "!$clk"}]] \
		[${L}::attr data_in [dict get $func next_state]]]]
	}
    }
    ::clash::error [list CHAR KIND [dict get $func kind]] "no storage group for a [dict get $func kind]"
}

# ::clash::char::EdgeGrids --
#	Delay and transition grids (ps) of the clock -> output arc from the
#	edge runs' points.
proc ::clash::char::EdgeGrids {spec edge} {
    set out {}
    foreach {dir name} {1 rise 0 fall} {
	dict set out cell_$name [::clash::measure::Grid $edge [list outputRise $dir] \
	    delay slew load [dict get $spec slews] [dict get $spec loads]]
	dict set out ${name}_transition [::clash::measure::Grid $edge [list outputRise $dir] \
	    transition slew load [dict get $spec slews] [dict get $spec loads]]
    }
    return $out
}

# ::clash::char::TableIndex --
#	Every table group of a cell, keyed by where it sits.
# Returns a dict {pin group related_pin timing_type when related_pg_pin
#	table} -> table group node.
proc ::clash::char::TableIndex {cellNode} {
    set L ::clash::liberty
    set out {}
    foreach pin [${L}::find $cellNode pin] {
	foreach grp [concat [${L}::find $pin timing] [${L}::find $pin internal_power]] {
	    set key [list [lindex $pin 1 0] [lindex $grp 0]]
	    foreach a {related_pin timing_type when related_pg_pin} {
		lappend key [::clash::arcs::Canon [${L}::get $grp $a {}]]
	    }
	    foreach t [lindex $grp 3] {
		if {[lindex $t 1 0] eq "scalar"} continue
		dict set out [linsert $key end [lindex $t 0]] $t
	    }
	}
    }
    return $out
}

# ::clash::char::Class --
#	The comparison class of a table: delay, transition, constraint,
#	pulse (min_pulse_width), power (an arc's internal power) or hidden
#	(pin-level power).
proc ::clash::char::Class {key} {
    lassign $key pin group rel type when pg table
    if {$type eq "min_pulse_width"} {return pulse}
    switch -glob -- $table {
	cell_* {return delay}
	*_transition {return transition}
	*_constraint {return constraint}
	*_power {return [expr {$rel eq "" ? "hidden" : "power"}]}
    }
    return other
}

# ::clash::char::Compare --
#	Each of the cell's table entries against the kit's table of the same
#	place, read at the same index values (the kit's own tables,
#	interpolated by ::clash::liberty::interp where CLASH's grid is not
#	on the kit's).  Errors: relative for delay, transition and power,
#	in ps for constraints (a percentage means nothing near zero).
# Returns a list of rows {key class i1 i2 ours kit err}; a table CLASH
#	writes and the kit lacks is a row with kit and err empty.
proc ::clash::char::Compare {lib kit cellName} {
    set L ::clash::liberty
    set ours [TableIndex [${L}::cell $lib $cellName]]
    set theirs [TableIndex [${L}::cell $kit $cellName]]
    set rows {}
    dict for {key grp} $ours {
	set class [Class $key]
	set t [${L}::table $grp $lib]
	if {![dict exists $theirs $key]} {
	    lappend rows [list $key $class {} {} {} {} {}]
	    continue
	}
	set k [${L}::table [dict get $theirs $key] $kit]
	foreach {x1 x2 v} [Points $t] {
		set kv [${L}::interp $k $x1 {*}$x2]
		set err [expr {$class in {constraint pulse} ? $v - $kv
			       : ($kv == 0 ? "inf" : ($v - $kv) / abs($kv))}]
		lappend rows [list $key $class $x1 $x2 $v $kv $err]
	}
    }
    return $rows
}

# ::clash::char::Points --
#	The entries of a table dict as a flat list x1 x2 value (x2 empty for
#	a 1-D table, whose values are one row along index_1).
proc ::clash::char::Points {t} {
    set out {}
    if {![dict exists $t index_2]} {
	foreach x1 [dict get $t index_1] v [lindex [dict get $t values] 0] {
	    lappend out $x1 {} $v
	}
	return $out
    }
    foreach x1 [dict get $t index_1] row [dict get $t values] {
	foreach x2 [dict get $t index_2] v $row {
	    lappend out $x1 $x2 $v
	}
    }
    return $out
}

namespace eval ::clash::char {
    # Class bounds against the kit's shipped tables, by netlist kind.  An
    # entry's normalised error is |error| / bound; a table (and the class,
    # in the kit gate) passes when the median normalised error is at most 1.
    #   delay, transition: the specification's median bound against the
    #     kit's timing tables, 10% (extracted) or 25% (plain).
    #   power, hidden: the specification names the plain-netlist figure
    #     (25%) for internal power against the shipped tables, wider for
    #     power; the plain netlist is given twice that (50%), the most the
    #     specification allows, because it carries no parasitics.
    #   constraint: in ps (a percentage means nothing near zero): 10% of
    #     the kit's value or 2 ps, whichever is larger, the specification's
    #     terms for timing points.
    #   pulse (min_pulse_width): in ps on the same terms, not widened.  The
    #     kit's widths sit at the slew (40.28 at 40 ps, 161.13 at 160) where
    #     the narrowest pulse that crosses its own thresholds stores, as
    #     CLASH's do (40, 160); at 10 ps, the one slew where the cell itself
    #     sets the width, CLASH lies 0.01 to 1.96 ps below the kit on
    #     DFFHQNx1, DHLx1 and DLLx1 (runs of bin/clash characterise).
    variable bounds {
	extracted {delay {rel 0.10} transition {rel 0.10} power {rel 0.25}
	           hidden {rel 0.25} constraint {rel 0.10 abs 2.0}
	           pulse {rel 0.10 abs 2.0}}
	plain     {delay {rel 0.25} transition {rel 0.25} power {rel 0.50}
	           hidden {rel 0.50} constraint {rel 0.10 abs 2.0}
	           pulse {rel 0.10 abs 2.0}}
    }
}

# ::clash::char::Bounds --
#	The class bounds for a netlist kind (extracted, plain, or a path,
#	which is judged as extracted).
proc ::clash::char::Bounds {netlist} {
    variable bounds
    return [dict get $bounds [expr {$netlist eq "plain" ? "plain" : "extracted"}]]
}

# ::clash::char::Normalised --
#	An entry's error over its bound: class and the comparison's error
#	(relative, or ps for constraints), kit the kit's value.
proc ::clash::char::Normalised {bounds class err kit} {
    set b [dict get $bounds $class]
    if {$class in {constraint pulse}} {
	set lim [expr {max([dict get $b rel] * abs($kit), [dict get $b abs])}]
	return [expr {abs($err) / $lim}]
    }
    if {$err eq "inf"} {return inf}
    return [expr {abs($err) / [dict get $b rel]}]
}

# ::clash::char::Median --
#	The median of a list of numbers (mean of the middle two for an even
#	count).
proc ::clash::char::Median {xs} {
    set s [lsort -real $xs]
    set n [llength $s]
    if {!$n} {
	::clash::error {CHAR MEDIAN EMPTY} "median of no values"
    }
    set m [expr {$n / 2}]
    return [expr {$n % 2 ? [lindex $s $m] : ([lindex $s $m-1] + [lindex $s $m]) / 2.0}]
}

# ::clash::char::TableVerdicts --
#	Per table of a comparison: its class, the median normalised error and
#	the median error as measured.
# Returns a dict key -> {class med medErr compared 0|1}.
proc ::clash::char::TableVerdicts {cmp netlist} {
    set bounds [Bounds $netlist]
    set byTable {}
    foreach r $cmp {
	dict lappend byTable [lindex $r 0] $r
    }
    set out {}
    dict for {key rows} $byTable {
	set class [lindex $rows 0 1]
	if {[lindex $rows 0 6] eq "" || ![dict exists $bounds $class]} {
	    dict set out $key [dict create class $class compared 0]
	    continue
	}
	set norm [lmap r $rows {Normalised $bounds $class [lindex $r 6] [lindex $r 5]}]
	dict set out $key [dict create class $class compared 1 med [Median $norm] \
	    medErr [Median [lmap r $rows {expr {abs([lindex $r 6])}}]]]
    }
    return $out
}

# ::clash::char::Misses --
#	Measured misses of a comparison: every table CLASH writes that the kit
#	lacks, and every table whose median error is past its class bound.
# Returns a list of unmet row dicts, each with the table's key.
proc ::clash::char::Misses {cmp cellName flavour netlist} {
    set out {}
    dict for {key v} [TableVerdicts $cmp $netlist] {
	lassign $key pin group rel type when pg table
	set what "$cellName ($flavour, $netlist netlist) pin $pin $group [string trim "$rel $type $when $pg"] $table"
	set class [dict get $v class]
	if {![dict get $v compared]} {
	    lappend out [dict create id miss-nokit item $what key $key \
		reason "the kit's Liberty has no such table to compare with" error "not compared"]
	} elseif {[dict get $v med] > 1} {
	    set unit [expr {$class in {constraint pulse} ? "ps" : "%"}]
	    set e [dict get $v medErr]
	    lappend out [dict create id miss-kit-$class item $what key $key \
		reason "median error against the kit's table past the $class bound ([dict get [Bounds $netlist] $class]); left out of the written library" \
		error [expr {$unit eq "ps" ? [format "median %.2f ps" $e] : [format "median %.1f%%" [expr {100 * $e}]]}]]
	}
    }
    return $out
}

# ::clash::char::LeaveOut --
#	The library without the groups (arcs) of the tables that miss: a
#	timing or internal_power group goes as a whole when any of its
#	tables misses its class bound against the kit.
proc ::clash::char::LeaveOut {lib misses} {
    set drop {}
    foreach m $misses {
	if {[dict get $m id] eq "miss-nokit"} continue
	dict set drop [lrange [dict get $m key] 0 5] 1
    }
    if {![dict size $drop]} {return $lib}
    lassign $lib name a attrs children
    set out {}
    foreach c $children {
	if {[lindex $c 0] eq "cell"} {set c [DropGroups $c $drop]}
	lappend out $c
    }
    return [list $name $a $attrs $out]
}

# ::clash::char::DropGroups --
#	A cell group without the pin subgroups whose place is in drop.
proc ::clash::char::DropGroups {cellNode drop} {
    set L ::clash::liberty
    lassign $cellNode name a attrs children
    set pins {}
    foreach pin $children {
	if {[lindex $pin 0] ne "pin"} {lappend pins $pin; continue}
	lassign $pin pn pa pattrs pchildren
	set keep {}
	foreach grp $pchildren {
	    set key [list [lindex $pa 0] [lindex $grp 0]]
	    foreach k {related_pin timing_type when related_pg_pin} {
		lappend key [::clash::arcs::Canon [${L}::get $grp $k {}]]
	    }
	    if {![dict exists $drop $key]} {lappend keep $grp}
	}
	lappend pins [list $pn $pa $pattrs $keep]
    }
    return [list $name $a $attrs $pins]
}

# ::clash::char::Write --
#	Write the cell's Liberty and its reports under out.
proc ::clash::char::Write {out name corner lib disc res cmp kit misses} {
    ::clash::makeDir [file join $out lib] [file join $out reports]
    set libFile [file join $out lib ${name}_$corner.lib]
    WriteFile $libFile [::clash::liberty::write $lib \
	"$name at $corner, characterised by CLASH [package present clash] with ngspice 45 from [file tail [dict get $res netlistFile]]; every table from CLASH's own runs"]
    set kitArcs [::clash::arcs::fromLiberty [::clash::liberty::cell $kit $name]]
    WriteFile [file join $out reports $name.arcs.txt] \
	"function: [dict get $disc func]\nproof: [dict get $disc proof checks] ngspice checks passed\n\n[::clash::arcs::report [::clash::arcs::compare [dict get $disc arcs] $kitArcs] CLASH kit]"
    WriteFile [file join $out reports $name.kit.tsv] [KitTsv $cmp]
    WriteFile [file join $out reports $name.power.tsv] [PowerTsv $res]
    WriteFile [file join $out reports $name.search.tsv] [SearchTsv [dict get $res search]]
    set c2 [Check2Rows $res]
    WriteFile [file join $out reports $name.check2.tsv] [Check2Tsv $c2]
    lappend misses {*}[Check2Misses $name $c2]
    foreach u [::clash::arcs::unbuilt [dict get $disc func]] {
	lassign $u what why
	lappend misses [dict create id unbuilt-arc item "$name $what" reason $why error "not measured"]
    }
    ::clash::unmet::writeMisses [file join $out reports $name.misses.tsv] $misses
    ::clash::unmet::writeMisses [file join $out reports misses.tsv] \
	[::clash::unmet::readRun [file join $out reports]]
    return $libFile
}

# ::clash::char::WriteFile --
#	Write text to a file, whole or not at all (::clash::writeFile: a
#	failed write is CLASH IO WRITE naming the file and the reason).
proc ::clash::char::WriteFile {file text} {
    ::clash::writeFile $file $text
}

# ::clash::char::KitTsv --
#	The comparison rows as tab-separated text.
proc ::clash::char::KitTsv {cmp} {
    set out "pin\tgroup\trelated_pin\ttiming_type\twhen\trelated_pg_pin\ttable\tclass\tindex_1\tindex_2\tclash\tkit\terror\n"
    foreach r $cmp {
	lassign $r key class i1 i2 v kv err
	append out [join [concat $key [list $class $i1 $i2 $v $kv $err]] \t]\n
    }
    return $out
}

# ::clash::char::SearchTsv --
#	The searched points (setup, hold, min_pulse_width) with their final
#	bracket and ngspice runs (a reference run included), and a last
#	line with the count of points, of runs and the runs a point.
proc ::clash::char::SearchTsv {rows} {
    set out "pin\ttiming_type\twhen\ttable\tindex_1\tindex_2\tvalue_ps\tbracket_lo_ps\tbracket_hi_ps\truns\n"
    set runs 0
    foreach r $rows {
	append out [join $r \t]\n
	incr runs [lindex $r end]
    }
    set n [llength $rows]
    append out "all\t\t\t\t\t\t\t\t$n points\t$runs runs, [expr {$n ? [format %.2f [expr {double($runs) / $n}]] : "-"}] a point\n"
    return $out
}

# ::clash::char::readSearch --
#	Read a search report (SearchTsv) strictly: the header as written,
#	each point's row of ten fields with its runs a whole number from 1
#	up, and the last line's counts equal to the rows'.  A missing file, a
#	garbled line or counts that do not add up are CLASH CHAR SEARCH
#	errors naming the file and line.
# Returns a dict {points n runs n rows {{field ...} ...}}.
proc ::clash::char::readSearch {file} {
    if {![file readable $file]} {
	::clash::error [list CHAR SEARCH MISSING $file] "search report $file is missing"
    }
    set f [open $file r]
    set lines [split [string trimright [read $f] \n] \n]
    close $f
    set head [lindex [split [SearchTsv {}] \n] 0]
    if {[lindex $lines 0] ne $head} {
	::clash::error [list CHAR SEARCH GARBLED $file 1] "$file:1: not the search report's header"
    }
    set rows {}
    set runs 0
    set n 1
    foreach line [lrange $lines 1 end-1] {
	incr n
	set r [split $line \t]
	set k [lindex $r end]
	if {[llength $r] != 10 || ![regexp {^[1-9][0-9]*$} $k]
		|| ![::clash::isNumber [lindex $r 6]]} {
	    ::clash::error [list CHAR SEARCH GARBLED $file $n] "$file:$n: not a searched point's row: \"$line\""
	}
	lappend rows $r
	incr runs $k
    }
    incr n
    set last [lindex $lines end]
    if {![regexp {^all\t+([0-9]+) points\t([0-9]+) runs, } $last - np nr]
	    || $np != [llength $rows] || $nr != $runs} {
	::clash::error [list CHAR SEARCH GARBLED $file $n] \
	    "$file:$n: the last line does not count the rows' [llength $rows] points and $runs runs: \"$last\""
    }
    return [dict create points [llength $rows] runs $runs rows $rows]
}

# ::clash::char::ArcPoints --
#	Every edge point of every timing arc of a run, each with its arc's
#	label in the reports: clock_to_output for a clock arc (related_pin
#	the clock: its edge starts it), <pin>_to_output for a data pin's
#	transparent arc.
# Returns a flat list label point ...
proc ::clash::char::ArcPoints {res} {
    set out {}
    foreach ap [dict get $res arcs] {
	lassign $ap arc pts
	set label [expr {[dict get $arc timing_type] eq "combinational"
			 ? "[dict get $arc related_pin]_to_output" : "clock_to_output"}]
	foreach p $pts {lappend out $label $p}
    }
    return $out
}

# ::clash::char::PowerTsv --
#	Pa, Ps (leakage term included and removed), Ps/Pa and the second Ps
#	figure per point of the clock -> output arc and per hidden edge (fJ,
#	ps; a hidden edge's load is 0).
proc ::clash::char::PowerTsv {res} {
    set out "arc\tedge\tslew_ps\tload_fF\ttau_ps\tPa_fJ\tPs_fJ\tPs_over_Pa\tPa_noleak_fJ\tPs_noleak_fJ\tPs_over_Pa_noleak\tPs2_fJ\n"
    set vdd [dict get $res vdd]
    foreach {label p} [ArcPoints $res] {
	set m [dict get $p meas]
	set r [::clash::power::results $m $vdd {} -prefix pw]
	set c [::clash::power::check2 $m $vdd -prefix pw]
	append out [join [list $label [expr {[dict get $p outputRise] ? "rise" : "fall"}] \
	    [dict get $p slew] [dict get $p load] [F [expr {[dict get $r tau] * 1e12}]] \
	    [F [expr {[dict get $r Pa] * 1e15}]] [F [expr {[dict get $r Ps] * 1e15}]] [F [dict get $r ratio]] \
	    [F [expr {[dict get $r Pa_noleak] * 1e15}]] [F [expr {[dict get $r Ps_noleak] * 1e15}]] \
	    [F [dict get $r ratio_noleak]] [F [expr {[dict get $c Ps2] * 1e15}]]] \t]\n
    }
    foreach pt [::clash::power::hiddenPoints [dict get $res hidden] [dict get $res slews]] {
	set row [list "hidden [dict get $pt pin] [dict get $pt when]" [dict get $pt edge] [dict get $pt slew] 0]
	foreach k {tau Pa Ps ratio Pa_noleak Ps_noleak ratio_noleak Ps2} {
	    lappend row [F [dict get $pt $k]]
	}
	append out [join $row \t]\n
    }
    return $out
}

# ::clash::char::Check2Rows --
#	The second Ps check's rows of a characterisation: {class Ps Ps2 what}
#	(fJ) per clock -> output point (class edge) and hidden edge (class
#	hidden).
proc ::clash::char::Check2Rows {res} {
    set vdd [dict get $res vdd]
    set rows {}
    foreach {label p} [ArcPoints $res] {
	set m [dict get $p meas]
	set e [expr {[dict get $p outputRise] ? "rise" : "fall"}]
	lappend rows [list edge [expr {[dict get [::clash::power::results $m $vdd {}] Ps] * 1e15}] \
	    [expr {[dict get [::clash::power::check2 $m $vdd] Ps2] * 1e15}] \
	    "$label $e [dict get $p slew] ps [dict get $p load] fF"]
    }
    foreach pt [::clash::power::hiddenPoints [dict get $res hidden] [dict get $res slews]] {
	dict with pt {
	    lappend rows [list hidden $Ps $Ps2 "hidden $pin $when $edge $slew ps"]
	}
    }
    return $rows
}

# ::clash::char::Check2Tsv --
#	The second Ps check per table class (power::check2Summary): its bound,
#	the worst |Ps - Ps2|, the range of Ps, and at how many points the
#	check could tell a factor of 2 in Ps.
proc ::clash::char::Check2Tsv {rows} {
    set out "class\tbound_fJ\tpoints\twithin_bound\tworst_fJ\tPs_least_fJ\tPs_greatest_fJ\tfactor_of_2\n"
    dict for {class v} [::clash::power::check2Summary [lmap r $rows {lrange $r 0 2}]] {
	dict with v {
	    set f [expr {$resolved == $points ? "resolved at every point"
		: ($resolved ? "resolved at $resolved of $points points"
		   : "not resolved at any point: the bound is wider than Ps; the figures playback checks Ps")}]
	    append out [join [list $class $bound $points $passed [F $worst] [F $psLo] [F $psHi] $f] \t]\n
	}
    }
    return $out
}

# ::clash::char::Check2Misses --
#	A measured miss for each point whose two ways to Ps disagree past the
#	class bound.
proc ::clash::char::Check2Misses {name rows} {
    set out {}
    foreach r $rows {
	lassign $r class ps ps2 what
	set b [dict get $::clash::power::check2Bound $class]
	if {abs($ps - $ps2) <= $b} continue
	lappend out [dict create id miss-ps-check2 item "$name $what Ps against the second way" \
	    reason "the two ways to Ps (channel currents; supply energy minus capacitive energy) disagree past the $class bound ::clash::power::check2Bound states" \
	    error [format "|Ps - Ps2| %.4f fJ, bound %.4f fJ" [expr {abs($ps - $ps2)}] $b]]
    }
    return $out
}

# ::clash::char::F --
#	A figure for a report: 4 significant digits, or - for none.
proc ::clash::char::F {x} {
    return [expr {$x eq "" ? "-" : [format %.4g $x]}]
}

# ::clash::char::arcsReport --
#	The command line's arcs job: function and arcs of a cell (no ngspice
#	run) against the kit's Liberty.
proc ::clash::char::arcsReport {opts} {
    set loaded [load [dict get $opts cell] [dict get $opts flavour] [dict get $opts netlist]]
    set func [::clash::func::discover [dict get $loaded cell]]
    set arcs [::clash::arcs::discover $func]
    set kit [::clash::liberty::read [kitLibrary [dict get $opts flavour] TT]]
    set kitArcs [::clash::arcs::fromLiberty [::clash::liberty::cell $kit [dict get $opts cell]]]
    puts "function: $func"
    puts -nonewline [::clash::arcs::report [::clash::arcs::compare $arcs $kitArcs] CLASH kit]
}

# ::clash::char::merge --
#	The command line's merge job.
proc ::clash::char::merge {opts} {
    if {[dict get $opts o] eq ""} {
	::clash::error {CLI VALUE -o} "merge: -o names the output file"
    }
    ::clash::liberty::mergeFiles [dict get $opts o] [dict get $opts name] [dict get $opts files]
}

# ::clash::char::PinCapDeck --
#	The deck of one input pin's capacitance with the other inputs held.
#	held: dict pin -> 0|1 of the other inputs.  A clock pin gets a first
#	pulse, so the state is the held data's before the measured edges.
proc ::clash::char::PinCapDeck {spec pin held} {
    set vdd [dict get $spec corner vdd]
    set r 25e-12
    set lines {}
    set pwl [list 0 0]
    if {$pin eq [dict get $spec clock]} {
	lappend pwl 50e-12 0 [expr {50e-12 + $r}] $vdd 200e-12 $vdd [expr {200e-12 + $r}] 0
    }
    lappend pwl 400e-12 0 [expr {400e-12 + $r}] $vdd 800e-12 $vdd [expr {800e-12 + $r}] 0
    lappend lines "VPIN [string tolower $pin] 0 PWL([join $pwl])"
    dict for {p v} $held {
	lappend lines "V[string tolower $p] [string tolower $p] 0 [expr {$v ? $vdd : 0}]"
    }
    return [::clash::deck::fill pincap [dict create MODEL [dict get $spec corner model] \
	TEMP [dict get $spec corner temp] CELL [dict get $spec cell] VDD $vdd \
	SOURCES [join $lines \n] PINS [string tolower [join [dict get $spec ports]]] \
	CELL_NAME [dict get $spec cellName] OUT [string tolower [dict get $spec output]] \
	T_RISE 400e-12 T_RISE_END [expr {400e-12 + $r + 100e-12}] \
	T_FALL 800e-12 T_FALL_END [expr {800e-12 + $r + 100e-12}] \
	T_STOP 1000e-12]]
}

# ::clash::char::PinCaps --
#	Input pin capacitances (fF): for each input pin, each value of each
#	other input (CapSummary takes the greatest over those states, as a
#	library engineer reads the worst case).
# Returns dict pin -> list of {rise fall} pairs, one per state.
proc ::clash::char::PinCaps {spec} {
    set decks {}
    set keys {}
    foreach st [PinCapStates $spec] {
	lassign $st pin held
	lappend decks [PinCapDeck $spec $pin $held]
	lappend keys $pin
    }
    set res [::clash::sim::runMany $decks -label [dict get $spec cellName]-pincap]
    set vdd [dict get $spec corner vdd]
    set out {}
    foreach pin $keys r $res {
	dict lappend out $pin [list [expr {-[dict get $r q_rise] / $vdd * 1e15}] \
	    [expr {[dict get $r q_fall] / $vdd * 1e15}]]
    }
    return $out
}

# ::clash::char::PinCapStates --
#	The states a pin capacitance is measured in: each input pin with
#	every other input held at 0, then at 1.
# Returns a list of {pin held}, held a dict pin -> 0|1.
proc ::clash::char::PinCapStates {spec} {
    set inputs [list [dict get $spec clock] {*}[dict get $spec data]]
    set out {}
    foreach pin $inputs {
	set others [lsearch -all -inline -not -exact $inputs $pin]
	foreach v {0 1} {
	    set held {}
	    foreach o $others {dict set held $o $v}
	    lappend out [list $pin $held]
	}
    }
    return $out
}

# ::clash::char::CapSummary --
#	A pin's capacitances from its states' {rise fall} pairs (fF): rise
#	and fall are each the greatest over the states, capacitance the
#	greater of the two.
# Returns dict {rise fall capacitance}.
proc ::clash::char::CapSummary {pairs} {
    set r [Greatest [lmap p $pairs {lindex $p 0}]]
    set f [Greatest [lmap p $pairs {lindex $p 1}]]
    return [dict create rise $r fall $f capacitance [Greatest [list $r $f]]]
}

# ::clash::char::Least --
#	The least of a list of numbers; an empty list is an error.
proc ::clash::char::Least {xs} {
    if {![llength $xs]} {
	::clash::error {CHAR LEAST EMPTY} "least of no values"
    }
    return [::tcl::mathfunc::min {*}$xs]
}

# ::clash::char::Greatest --
#	The greatest of a list of numbers; an empty list is an error.
proc ::clash::char::Greatest {xs} {
    if {![llength $xs]} {
	::clash::error {CHAR GREATEST EMPTY} "greatest of no values"
    }
    return [::tcl::mathfunc::max {*}$xs]
}

# ::clash::char::ClassVerdicts --
#	The kit gate's verdict per class: the median normalised error over
#	every compared entry of the class (all its tables together).
# Returns dict class -> {median n pass medErr}; medErr is the median
#	|error| as measured (relative, or ps for constraints).
proc ::clash::char::ClassVerdicts {cmp netlist} {
    set bounds [Bounds $netlist]
    set by {}
    foreach r $cmp {
	lassign $r key class i1 i2 v kv err
	if {$err eq "" || ![dict exists $bounds $class]} continue
	dict lappend by $class [list [Normalised $bounds $class $err $kv] [expr {abs($err)}]]
    }
    set out {}
    dict for {class xs} $by {
	set med [Median [lmap x $xs {lindex $x 0}]]
	dict set out $class [dict create median $med n [llength $xs] \
	    pass [expr {$med <= 1}] medErr [Median [lmap x $xs {lindex $x 1}]]]
    }
    return $out
}
