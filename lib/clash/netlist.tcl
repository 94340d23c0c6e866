# netlist.tcl --
#
#	::clash::netlist reads the kit's SPICE/CDL cell netlists into plain dicts,
#	flattens one cell, collapses its parasitic resistor networks into nets and
#	writes the cell again in the form ngspice 45 with bsimcmg.osdi accepts.
#
#	A library is a dict: subckt name (lower case) -> dict with keys
#	  name     the name as written
#	  ports    list of port nodes (lower case)
#	  portNames the ports as written (the kit's case)
#	  elements list of element dicts {kind name nodes model params value line}
#	  file, line
#	kind is M (transistor), R, C or X (subckt instance).  Node names are lower
#	case: SPICE is case-insensitive and the kit writes both VSS and vss.
#
#	Bad input is a CLASH NETLIST error naming the file, and the line where
#	there is one: a missing, empty or unreadable file or a folder, a
#	.subckt with no .ends, a subckt defined twice, an unknown device kind,
#	a transistor model the kit's model files don't define, a transistor
#	l, nfin or w that is not a number above 0 (nfin a whole number), a
#	negative R or C value, a cell not in the file.

namespace eval ::clash::netlist {
    namespace export read flatten collapse writeNgspice findCell kitPath
    # Resistances below this are raised to it when the cell is written for
    # ngspice: the extracted netlists hold 1e-05 ohm shorts that make the
    # operating point fail.  1e-3 ohm is far below any wire resistance of
    # the cell (the smallest real one is about 0.03 ohm), so no delay moves.
    variable rmin 1e-3
    # The transistor models the reader takes: the .model names of the
    # kit's ngspice model files (models/ngspice/7nm_<corner>.pm), which
    # every deck includes.  Any other name is an error at read time.
    variable models {nmos_lvt nmos_rvt nmos_slvt nmos_sram
	pmos_lvt pmos_rvt pmos_slvt pmos_sram}
}

# ::clash::netlist::Error --
#	Raise a CLASH NETLIST error naming the file and line (the file alone
#	where line is 0: a fault of the whole file).
proc ::clash::netlist::Error {kind file line msg} {
    set where [expr {$line > 0 ? "$file:$line: " : ($file ne "" ? "$file: " : "")}]
    ::clash::error [list NETLIST $kind $file $line] $where$msg
}

# ::clash::netlist::Lines --
#	Read a file and join continuation lines; strip comments and the
#	extractor's $-annotations.
# Returns a list of {lineNumber text} pairs, one per logical line.
proc ::clash::netlist::Lines {file} {
    if {![file exists $file]} {
	Error OPEN $file 0 "no such netlist file"
    }
    if {[file isdirectory $file]} {
	Error OPEN $file 0 "a folder, not a netlist file"
    }
    if {![file readable $file]} {
	Error OPEN $file 0 "cannot read netlist"
    }
    set f [open $file r]
    set data [::read $f]
    close $f
    set out {}
    set n 0
    foreach raw [split $data \n] {
	incr n
	set t [string trim $raw]
	if {$t eq "" || [string index $t 0] eq "*"} continue
	# Extractor annotations start at the first $ and run to the line's end.
	set dollar [string first "\$" $t]
	if {$dollar >= 0} {
	    set t [string trimright [string range $t 0 [expr {$dollar - 1}]]]
	}
	if {[string index $t 0] eq "+"} {
	    if {![llength $out]} {
		Error PARSE $file $n "continuation line with nothing to continue"
	    }
	    lset out end 1 "[lindex $out end 1] [string range $t 1 end]"
	    continue
	}
	if {$t eq ""} continue
	lappend out [list $n $t]
    }
    return $out
}

# ::clash::netlist::Params --
#	Split "key=value" words into a dict (keys lower case).
proc ::clash::netlist::Params {words file line} {
    set p {}
    foreach w $words {
	if {![regexp {^([A-Za-z_][A-Za-z0-9_]*)=(\S+)$} $w -> k v]} {
	    Error PARSE $file $line "expected key=value, found \"$w\""
	}
	dict set p [string tolower $k] $v
    }
    return $p
}

# ::clash::netlist::Element --
#	Parse one element line.
# Returns an element dict.
proc ::clash::netlist::Element {text file line} {
    set words [regexp -all -inline {\S+} $text]
    set name [lindex $words 0]
    set kind [string toupper [string index $name 0]]
    # Everything after the first key=value word is a parameter.
    set pos [lsearch -regexp $words {=}]
    if {$pos < 0} {set pos [llength $words]}
    set pos_words [lrange $words 1 [expr {$pos - 1}]]
    set params [Params [lrange $words $pos end] $file $line]
    set e [dict create kind $kind name $name line $line params $params model {} value {}]
    switch -- $kind {
	M {
	    if {[llength $pos_words] != 5} {
		Error PARSE $file $line "transistor $name needs 4 nodes and a model"
	    }
	    dict set e nodes [string tolower [lrange $pos_words 0 3]]
	    dict set e model [string tolower [lindex $pos_words 4]]
	    Transistor $e $file $line
	}
	R - C {
	    if {[llength $pos_words] != 3} {
		Error PARSE $file $line "$name needs 2 nodes and a value"
	    }
	    dict set e nodes [string tolower [lrange $pos_words 0 1]]
	    dict set e value [Value [lindex $pos_words 2] $file $line]
	    if {[dict get $e value] < 0} {
		Error PARAM $file $line "$name: value [lindex $pos_words 2] is below 0"
	    }
	}
	X {
	    if {[llength $pos_words] < 1} {
		Error PARSE $file $line "instance $name names no subckt"
	    }
	    dict set e nodes [string tolower [lrange $pos_words 0 end-1]]
	    dict set e model [string tolower [lindex $pos_words end]]
	}
	default {
	    Error DEVICE $file $line "unknown device \"$name\""
	}
    }
    return $e
}

# ::clash::netlist::Transistor --
#	Check a transistor element dict: a model of the kit's (models), and
#	l and nfin (and w where given) numbers above 0, nfin a whole number.
#	A fault raises CLASH NETLIST DEVICE (the model) or PARAM naming file
#	and line.
proc ::clash::netlist::Transistor {e file line} {
    variable models
    set name [dict get $e name]
    if {[dict get $e model] ni $models} {
	Error DEVICE $file $line "transistor $name uses unknown model \"[dict get $e model]\""
    }
    set p [dict get $e params]
    foreach k {l nfin w} {
	if {![dict exists $p $k]} {
	    if {$k eq "w"} continue
	    Error PARAM $file $line "transistor $name has no $k"
	}
	set word [dict get $p $k]
	try {
	    set v [Value $word $file $line]
	} trap {CLASH NETLIST PARSE} {} {
	    Error PARAM $file $line "transistor $name: $k=$word is not a number"
	}
	if {$v <= 0} {
	    Error PARAM $file $line "transistor $name: $k=$word is not above 0"
	}
	if {$k eq "nfin" && $v != floor($v)} {
	    Error PARAM $file $line "transistor $name: nfin=$word is not a whole number of fins"
	}
    }
}

# ::clash::netlist::Value --
#	Turn a SPICE number with an optional scale suffix into a double.
proc ::clash::netlist::Value {word file line} {
    set scale {t 1e12 g 1e9 meg 1e6 k 1e3 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15 a 1e-18}
    if {![regexp -nocase {^([-+]?[0-9]*\.?[0-9]+(?:[eE][-+]?[0-9]+)?)([a-z]*)$} \
	    $word -> num suf]} {
	Error PARSE $file $line "not a number: \"$word\""
    }
    set suf [string tolower $suf]
    foreach {s m} $scale {
	if {[string match $s* $suf]} {
	    return [expr {$num * $m}]
	}
    }
    return [expr {double($num)}]
}

# ::clash::netlist::Header --
#	Parse a .subckt line of file at line n; a subckt already in lib (a
#	second definition) is an error naming both lines.
# Returns {key subckt}: the lower-case name and the subckt dict with no
#	elements yet.
proc ::clash::netlist::Header {lib text file n} {
    set words [regexp -all -inline {\S+} $text]
    if {[llength $words] < 2} {
	Error PARSE $file $n ".subckt with no name"
    }
    set name [lindex $words 1]
    set key [string tolower $name]
    if {[dict exists $lib $key]} {
	Error DUPLICATE $file $n "subckt $name defined again (first at line [dict get $lib $key line])"
    }
    set ports {}
    set portNames {}
    foreach w [lrange $words 2 end] {
	if {[string first = $w] >= 0} break
	lappend ports [string tolower $w]
	lappend portNames $w
    }
    return [list $key [dict create name $name ports $ports portNames $portNames \
	elements {} file $file line $n]]
}

# ::clash::netlist::read --
#	Read a SPICE or CDL netlist.
# Returns the library dict described at the top of this file.
proc ::clash::netlist::read {file} {
    set lib {}
    set cur {}
    set curLine 0
    set header {}
    foreach item [Lines $file] {
	lassign $item n text
	set lower [string tolower $text]
	set word [lindex [regexp -all -inline {\S+} $lower] 0]
	switch -glob -- $word {
	    .subckt {
		if {$cur ne ""} {
		    # The kit's extracted netlist repeats a cell's header line;
		    # an identical header before any element is that repeat.
		    if {$lower eq $header && ![llength [dict get $lib $cur elements]]} {
			continue
		    }
		    Error PARSE $file $n "subckt inside subckt [dict get $lib $cur name] (line $curLine) with no .ends"
		}
		lassign [Header $lib $text $file $n] cur sub
		dict set lib $cur $sub
		set curLine $n
		set header $lower
	    }
	    .ends {
		if {$cur eq ""} {
		    Error PARSE $file $n ".ends outside a subckt"
		}
		set cur {}
	    }
	    .* {
		# Other control lines (.include, .param, .end) carry no cell data.
		if {$cur ne "" && $word ni {.param}} {
		    Error PARSE $file $n "control line \"$word\" inside subckt $cur"
		}
	    }
	    default {
		if {$cur eq ""} {
		    Error PARSE $file $n "element outside any subckt"
		}
		dict with lib $cur {
		    lappend elements [Element $text $file $n]
		}
	    }
	}
    }
    if {$cur ne ""} {
	Error TRUNCATED $file $curLine "subckt [dict get $lib $cur name] has no .ends (file truncated?)"
    }
    if {![dict size $lib]} {
	Error EMPTY $file 0 "no .subckt in the netlist (an empty file?)"
    }
    return $lib
}

# ::clash::netlist::flatten --
#	Flatten one cell of a library.  Instances are expanded with their
#	internal nodes prefixed by the instance name and a slash.
# Returns a dict: name ports portNames devices res caps file line, where devices
#	holds the M elements and res/caps the R and C elements, all with
#	flat node names.
proc ::clash::netlist::flatten {lib cell} {
    set key [string tolower $cell]
    if {![dict exists $lib $key]} {
	set file [lsort -unique [lmap s [dict values $lib] {dict get $s file}]]
	Error MISSING [join $file {, }] 0 "no subckt \"$cell\" in the netlist"
    }
    set sub [dict get $lib $key]
    set flat [dict create name [dict get $sub name] ports [dict get $sub ports] \
	portNames [dict get $sub portNames] \
	devices {} res {} caps {} file [dict get $sub file] line [dict get $sub line]]
    set map {}
    foreach p [dict get $sub ports] {dict set map $p $p}
    Expand $lib $key {} $map flat 0
    return $flat
}

# ::clash::netlist::Expand --
#	Add the elements of subckt key to the flat dict, mapping port nodes
#	through map and prefixing internal nodes.
proc ::clash::netlist::Expand {lib key prefix map flatVar depth} {
    upvar 1 $flatVar flat
    set sub [dict get $lib $key]
    set file [dict get $sub file]
    if {$depth > 20} {
	Error PARSE $file [dict get $sub line] "subckt nesting deeper than 20 at $key"
    }
    foreach e [dict get $sub elements] {
	set nodes {}
	foreach nd [dict get $e nodes] {
	    if {[dict exists $map $nd]} {
		lappend nodes [dict get $map $nd]
	    } elseif {$nd in {0 gnd}} {
		lappend nodes 0
	    } else {
		lappend nodes $prefix$nd
	    }
	}
	dict set e nodes $nodes
	dict set e name $prefix[dict get $e name]
	switch -- [dict get $e kind] {
	    M {dict lappend flat devices $e}
	    R {dict lappend flat res $e}
	    C {dict lappend flat caps $e}
	    X {
		set child [dict get $e model]
		if {![dict exists $lib $child]} {
		    Error MISSING $file [dict get $e line] \
			"instance [dict get $e name] calls unknown subckt \"$child\""
		}
		set cports [dict get $lib $child ports]
		if {[llength $cports] != [llength $nodes]} {
		    Error PARSE $file [dict get $e line] \
			"instance [dict get $e name] has [llength $nodes] nodes, $child has [llength $cports] ports"
		}
		set cmap {}
		foreach p $cports nd $nodes {dict set cmap $p $nd}
		Expand $lib $child "[dict get $e name]/" $cmap flat [expr {$depth + 1}]
	    }
	}
    }
}

# ::clash::netlist::collapse --
#	Merge the nodes joined by resistors into nets (the extracted netlist's
#	parasitic networks) and describe each transistor by its nets.
# Returns a dict: name ports portNames devices netOf file, where devices is a list of
#	dicts {name type model d g s b l nfin line}; type is n or p.
proc ::clash::netlist::collapse {flat} {
    set parent {}
    foreach r [dict get $flat res] {
	lassign [dict get $r nodes] a b
	Union parent $a $b
    }
    # Name each net: a port if it holds one, else the extractor's net name
    # (the part after % in the PM_ instance), else its smallest node.
    set members {}
    foreach d [dict get $flat devices] {
	foreach nd [dict get $d nodes] {dict set members [Find parent $nd] $nd 1}
    }
    foreach r [dict get $flat res] {
	foreach nd [dict get $r nodes] {dict set members [Find parent $nd] $nd 1}
    }
    foreach p [dict get $flat ports] {dict set members [Find parent $p] $p 1}
    set netOf {}
    set used {}
    dict for {root set} $members {
	set nodes [lsort [dict keys $set]]
	set name {}
	foreach p [dict get $flat ports] {
	    if {$p in $nodes} {set name $p; break}
	}
	if {$name eq ""} {
	    foreach nd $nodes {
		if {[regexp {%([^/]+)/} $nd -> sfx]} {set name net$sfx; break}
	    }
	}
	if {$name eq "" || [dict exists $used $name]} {set name [lindex $nodes 0]}
	dict set used $name 1
	foreach nd $nodes {dict set netOf $nd $name}
    }
    set devices {}
    foreach d [dict get $flat devices] {
	set model [dict get $d model]
	if {![regexp {^([np])mos_(rvt|lvt|slvt|sram)$} $model -> type]} {
	    Error DEVICE [dict get $flat file] [dict get $d line] \
		"transistor [dict get $d name] uses unknown model \"$model\""
	}
	lassign [dict get $d nodes] dn gn sn bn
	set p [dict get $d params]
	foreach k {l nfin} {
	    if {![dict exists $p $k]} {
		Error PARSE [dict get $flat file] [dict get $d line] \
		    "transistor [dict get $d name] has no $k"
	    }
	}
	lappend devices [dict create name [dict get $d name] type $type model $model \
	    d [dict get $netOf $dn] g [dict get $netOf $gn] s [dict get $netOf $sn] \
	    b [dict get $netOf $bn] l [dict get $p l] nfin [dict get $p nfin] \
	    line [dict get $d line]]
    }
    return [dict create name [dict get $flat name] ports [dict get $flat ports] \
	portNames [dict get $flat portNames] \
	devices $devices netOf $netOf file [dict get $flat file]]
}

# ::clash::netlist::Find --
#	Union-find root of a node.
proc ::clash::netlist::Find {parentVar x} {
    upvar 1 $parentVar parent
    while {[dict exists $parent $x] && [dict get $parent $x] ne $x} {
	set x [dict get $parent $x]
    }
    return $x
}

# ::clash::netlist::Union --
#	Join the sets of two nodes.
proc ::clash::netlist::Union {parentVar a b} {
    upvar 1 $parentVar parent
    set ra [Find parent $a]
    set rb [Find parent $b]
    if {$ra ne $rb} {dict set parent $rb $ra}
    if {![dict exists $parent $ra]} {dict set parent $ra $ra}
}

# ::clash::netlist::Safe --
#	A node or element name that ngspice reads as one token.
proc ::clash::netlist::Safe {name} {
    return [regsub -all {[^A-Za-z0-9_]} $name _]
}

# ::clash::netlist::writeNgspice --
#	Write a flat cell as one ngspice subckt: transistor names start with N
#	(the OSDI device prefix), w= is dropped (the model takes nfin), and
#	resistors below rmin are raised to it.
# Returns the subckt text; ports keep the kit's order.
proc ::clash::netlist::writeNgspice {flat {name {}}} {
    variable rmin
    if {$name eq ""} {set name [dict get $flat name]}
    set seen {}
    set lines [list "* [dict get $flat name] flattened for ngspice 45 + bsimcmg.osdi by CLASH" \
	".subckt $name [join [dict get $flat ports]]"]
    foreach d [dict get $flat devices] {
	set p [dict get $d params]
	set nodes [lmap nd [dict get $d nodes] {SafeNode seen $nd}]
	lappend lines "N[Safe [dict get $d name]] [join $nodes] [dict get $d model] l=[dict get $p l] nfin=[dict get $p nfin]"
    }
    foreach r [dict get $flat res] {
	set v [dict get $r value]
	if {$v < $rmin} {set v $rmin}
	set nodes [lmap nd [dict get $r nodes] {SafeNode seen $nd}]
	lappend lines "R[Safe [dict get $r name]] [join $nodes] $v"
    }
    foreach c [dict get $flat caps] {
	set nodes [lmap nd [dict get $c nodes] {SafeNode seen $nd}]
	lappend lines "C[Safe [dict get $c name]] [join $nodes] [dict get $c value]"
    }
    lappend lines ".ends $name"
    return [join $lines \n]\n
}

# ::clash::netlist::SafeNode --
#	Safe node name; two nodes that would share a safe name are an error.
proc ::clash::netlist::SafeNode {seenVar nd} {
    upvar 1 $seenVar seen
    set s [Safe $nd]
    if {[dict exists $seen $s] && [dict get $seen $s] ne $nd} {
	Error PARSE {} 0 "nodes \"$nd\" and \"[dict get $seen $s]\" both map to \"$s\""
    }
    dict set seen $s $nd
    return $s
}

# ::clash::netlist::kitPath --
#	The kit's netlist of a flavour: kind is extracted (.sp) or plain (.cdl).
proc ::clash::netlist::kitPath {flavour kind} {
    if {![info exists ::env(PDK_ROOT)]} {
	return -code error -errorcode {CLASH KIT PDK_ROOT} "PDK_ROOT is not set"
    }
    if {$flavour ni {R L SL}} {
	return -code error -errorcode {CLASH KIT FLAVOUR} "unknown flavour \"$flavour\" (R, L or SL)"
    }
    set ext [dict get {extracted sp plain cdl} $kind]
    return [file join $::env(PDK_ROOT) asap7 netlist asap7sc7p5t_28_$flavour.$ext]
}

# ::clash::netlist::findCell --
#	Read a netlist and flatten one cell.
# Returns the flat dict.
proc ::clash::netlist::findCell {file cell} {
    return [flatten [read $file] $cell]
}
