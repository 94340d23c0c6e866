# deck.tcl --
#
#	::clash::deck fills the SPICE deck templates in templates/deck/.  A
#	template is a file with @NAME@ placeholders; every placeholder must be
#	given and every given key must be used.
#
#	Accuracy.  The templates of the product's deck classes take their
#	largest time step and their ngspice .option settings from one table
#	(accuracy below), filled by fill itself: @T_STEP@ (hidden.sp: @STEP@)
#	and @ACCURACY@.  Their callers give neither.

namespace eval ::clash::deck {
    namespace export fill template corner accuracy accuracyMap
    # The accuracy settings of each deck class: the templates of the class
    # (by name), the largest time step tmax in ps (the transient's TSTEP;
    # ngspice takes the smaller of TSTEP and a 50th of the run, and every
    # run is longer than 50 tmax) and the .option settings.  Gear
    # integration (the templates say why).  CHGTOL is the charge below
    # which ngspice's truncation-error control no longer scales its
    # tolerance with a node's charge: at its default, 1e-14 C, far above
    # the femtocoulomb charges of this kit's nodes, the control never
    # shortens a step, every step is tmax and the small figures (Ps, of
    # about 4e-19 C of crowbar charge) do not converge as tmax shrinks;
    # at 1e-19 C with TRTOL 1 (default 7) the control sets the step where
    # the nodes move, and tmax only where they rest.  TRTOL 0.1 tightens
    # the control tenfold more where Ps and the energies need it (edge and
    # hidden decks).  The edge decks' internal energy, a difference of
    # the supply's charge and the load's, moves with the largest step
    # taken on the output's tail, hence their small tmax.  Each row is the
    # cheapest of the settings studied at which every figure of the
    # study's sample moves by less than a tenth of its bound when tmax is
    # halved (at that tmax and every smaller candidate) and when CHGTOL
    # is tightened tenfold: tools/stepstudy.tcl, its run and figures in
    # docs/step-study.md.
    variable accuracy {
	{edge}               {tmax 0.625 options {method=gear chgtol=1e-19 trtol=0.1}}
	{hidden}             {tmax 10 options {method=gear chgtol=1e-19 trtol=0.1}}
	{constraint}         {tmax 2.5 options {method=gear chgtol=1e-19 trtol=1}}
	{pulse prove pincap} {tmax 10 options {method=gear chgtol=1e-19 trtol=1}}
    }
}

# ::clash::deck::template --
#	Path of a template: a name (templates/deck/NAME.sp) or the path of any
#	template file (a name with an extension, such as an OpenSTA script).
proc ::clash::deck::template {name} {
    if {[file extension $name] ne ""} {
	set p $name
    } else {
	set p [file join [::clash::root] templates deck $name.sp]
    }
    if {![file readable $p]} {
	::clash::error [list DECK TEMPLATE $name] "no deck template \"$name\" ($p)"
    }
    return $p
}

# ::clash::deck::accuracy --
#	The accuracy settings of a template name (edge, constraint, pulse,
#	hidden, prove, pincap: a templates/deck name, or a .sp file's path
#	whose name without folder or extension is one of them).
# Returns the dict {tmax ps options {name=value ..}}, or {} for a template
#	that is not in the table (its own deck sets its step and options).
proc ::clash::deck::accuracy {name} {
    variable accuracy
    # Only a SPICE deck template: a templates/deck name, or the path of
    # a .sp file; another file filled by fill (an OpenSTA or Yosys
    # script) is never a deck class, whatever its name.
    set ext [file extension $name]
    if {($ext eq "" && [file tail $name] ne $name) || ($ext ne "" && $ext ne ".sp")} {
	return {}
    }
    set n [file rootname [file tail $name]]
    foreach {names settings} $accuracy {
	if {$n in $names} {
	    return $settings
	}
    }
    return {}
}

# ::clash::deck::accuracyMap --
#	The placeholders that an accuracy dict (accuracy's) fills in template
#	name: its step (T_STEP; STEP in hidden.sp) in seconds and ACCURACY,
#	the .option line.
# Returns a dict of the two.
proc ::clash::deck::accuracyMap {name settings} {
    set key [expr {[file rootname [file tail $name]] eq "hidden" ? "STEP" : "T_STEP"}]
    return [dict create $key [format %.6g [expr {[dict get $settings tmax] * 1e-12}]] \
	ACCURACY ".option [join [dict get $settings options]]"]
}

# ::clash::deck::fill --
#	Fill a template with a dict of NAME -> text (keys without the @ signs).
#	A template of the accuracy table gets its step and @ACCURACY@ from
#	the table; a caller that gives either is an error (CLASH DECK
#	ACCURACY), as is such a template without both placeholders (the
#	unused key).
# Returns the deck text.  An unfilled placeholder or an unused key is an
#	error.
proc ::clash::deck::fill {name map} {
    set f [open [template $name] r]
    set text [read $f]
    close $f
    set acc [accuracy $name]
    if {[llength $acc]} {
	dict for {k v} [accuracyMap $name $acc] {
	    if {[dict exists $map $k]} {
		::clash::error [list DECK ACCURACY $name $k] \
		    "deck template $name takes @$k@ from the accuracy table, not from its caller"
	    }
	    dict set map $k $v
	}
    }
    set pairs {}
    dict for {k v} $map {
	if {[string first @$k@ $text] < 0} {
	    ::clash::error [list DECK UNUSED $name $k] "deck template $name has no @$k@"
	}
	# A value of several lines on a comment line would put all but its
	# first line into the deck as SPICE.
	if {[string first \n $v] >= 0 && [regexp -line "^\\*.*@$k@" $text]} {
	    ::clash::error [list DECK COMMENT $name $k] \
		"deck template $name names @$k@ on a comment line, and its value has several lines"
	}
	lappend pairs @$k@ $v
    }
    set out [string map $pairs $text]
    # Placeholders are upper-case words between @ signs; ngspice's own
    # syntax never writes such a word.
    if {[regexp {@[A-Z][A-Z0-9_]*@} $out left]} {
	::clash::error [list DECK UNFILLED $name $left] "deck template $name: $left is not filled"
    }
    return $out
}

# ::clash::deck::corner --
#	The corner's conditions: process, supply and temperature as the kit's
#	Liberty header for that corner states them, and the model file.
# Returns a dict {name vdd temp process model}.
proc ::clash::deck::corner {name} {
    set table {
	TT {vdd 0.7 temp 25 process 1}
    }
    if {![dict exists $table $name]} {
	::clash::error [list DECK CORNER $name] \
	    "corner \"$name\" is not built (TT only in this release)"
    }
    if {![info exists ::env(PDK_ROOT)]} {
	::clash::error {DECK KIT PDK_ROOT} "PDK_ROOT is not set: the kit's models can't be found"
    }
    set model [file join $::env(PDK_ROOT) asap7 models ngspice 7nm_$name.pm]
    if {![file readable $model]} {
	::clash::error [list DECK KIT $model] "kit model file missing: $model"
    }
    return [dict merge [dict get $table $name] [dict create name $name model $model]]
}
