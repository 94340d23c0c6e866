# deck.tcl --
#
#	::clash::deck fills the SPICE deck templates in templates/deck/.  A
#	template is a file with @NAME@ placeholders; every placeholder must be
#	given and every given key must be used.

namespace eval ::clash::deck {
    namespace export fill template corner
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

# ::clash::deck::fill --
#	Fill a template with a dict of NAME -> text (keys without the @ signs).
# Returns the deck text.  An unfilled placeholder or an unused key is an
#	error.
proc ::clash::deck::fill {name map} {
    set f [open [template $name] r]
    set text [read $f]
    close $f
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
