# liberty.tcl --
#
#	::clash::liberty holds Liberty as a generic tree, writes it, reads it
#	back, prints and parses boolean expressions, pulls the library header
#	out of the kit's ASAP7 Liberty, looks up tables the way OpenSTA does,
#	merges per-cell files and runs the two tool gates (OpenSTA reads the
#	file, Yosys maps a small design onto it).
#
#	A node is a list {name args attrs children}:
#	  name      group name (library, cell, pin, timing, cell_rise ...)
#	  args      list of the group's arguments, quotes removed
#	  attrs     list of {key value} (simple attribute) and
#	            {key {v1 v2 ...} complex} (complex attribute)
#	  children  list of nodes
#	The complex attributes index_N hold a list of numbers and values holds
#	a list of rows, each a list of numbers (a 1-D table is one row, a
#	scalar one row of one number).  Numbers stay the text they were read
#	as; the writer does not reformat them.
#
#	An expression ast is a pin name (or 0 / 1), {not X}, {and A B ...},
#	{or A B ...} or {xor A B}.

namespace eval ::clash::liberty {
    # read, expr and interp share their names with Tcl's own commands: they
    # are not exported, call them by their full names.
    namespace export group attr complex tableGroup num addChild \
	write parseExpr header headerOf cell cells find get getAll table indexes \
	merge mergeFiles staRead yosysMap yosysProblems
    # Simple attributes that hold strings or expressions; the writer
    # quotes them even where the text would pass bare.
    variable quoted {
	function when next_state clocked_on clocked_on_also clear preset
	enable enable_also data_in related_pin related_bus_pins sdf_cond
	sdf_cond_start sdf_cond_end state_function internal_node
	power_down_function comment date revision driver_waveform_rise
	driver_waveform_fall driver_waveform_name voltage_name table
	three_state x_function
    }
}

# ::clash::liberty::Error --
#	Raise a CLASH LIBERTY error: kind PARSE/OPEN carry file and line.
proc ::clash::liberty::Error {code msg} {
    ::clash::error [list LIBERTY {*}$code] $msg
}

#
# Building trees
#

# ::clash::liberty::group --
#	A node: group name, its arguments, attributes and child groups.
proc ::clash::liberty::group {name args_ {attrs {}} {children {}}} {
    return [list $name $args_ $attrs $children]
}

# ::clash::liberty::attr --
#	A simple attribute {key value}.
proc ::clash::liberty::attr {key value} {
    return [list $key $value]
}

# ::clash::liberty::complex --
#	A complex attribute {key {v1 v2 ...} complex}.
proc ::clash::liberty::complex {key values} {
    return [list $key $values complex]
}

# ::clash::liberty::num --
#	A number as CLASH writes it to Liberty: six significant digits.
proc ::clash::liberty::num {x} {
    set s [format %.6g $x]
    if {$s eq "-0"} {set s 0}
    return $s
}

# ::clash::liberty::tableGroup --
#	A table group such as cell_rise (template): index1 and index2 are
#	lists of numbers (index2 empty for a 1-D table, both empty for a
#	scalar), rows a list of rows of numbers.  Numbers go through num; the
#	row count and lengths must fit the indexes.
proc ::clash::liberty::tableGroup {name template index1 index2 rows} {
    set n1 [::expr {[llength $index1] ? [llength $index1] : 1}]
    set n2 [::expr {[llength $index2] ? [llength $index2] : 1}]
    if {[llength $index2] == 0 && [llength $index1] > 0} {
	# 1-D: one row along index_1.
	lassign [list 1 $n1] n1 n2
    }
    if {[llength $rows] != $n1} {
	Error {TABLE SHAPE} "$name: [llength $rows] rows where $n1 are needed"
    }
    set attrs {}
    foreach k {index_1 index_2} idx [list $index1 $index2] {
	if {[llength $idx]} {
	    lappend attrs [complex $k [lmap x $idx {num $x}]]
	}
    }
    set out {}
    foreach row $rows {
	if {[llength $row] != $n2} {
	    Error {TABLE SHAPE} "$name: a row of [llength $row] values where $n2 are needed"
	}
	lappend out [lmap x $row {num $x}]
    }
    lappend attrs [complex values $out]
    return [group $name [list $template] $attrs]
}

# ::clash::liberty::addChild --
#	The node with one more child group at the end.
proc ::clash::liberty::addChild {node child} {
    lassign $node name a attrs children
    lappend children $child
    return [list $name $a $attrs $children]
}

#
# Writing
#

# ::clash::liberty::write --
#	Liberty text for a tree; comment, when given, goes first as /* */.
proc ::clash::liberty::write {tree {comment {}}} {
    set out {}
    if {$comment ne ""} {
	append out "/* [string map {*/ {* /}} $comment] */\n"
    }
    WriteNode out $tree ""
    return $out
}

# ::clash::liberty::WriteNode --
#	Append one group (attributes first, then children) to the variable
#	outVar, indented by ind.
proc ::clash::liberty::WriteNode {outVar node ind} {
    upvar 1 $outVar out
    lassign $node name a attrs children
    append out "$ind$name ([join [lmap x $a {Word $x}] {, }]) \{\n"
    set in2 "$ind  "
    foreach at $attrs {
	lassign $at key value kind
	if {$kind eq "complex"} {
	    WriteComplex out $key $value $in2
	} else {
	    append out "$in2$key : [Simple $key $value];\n"
	}
    }
    foreach c $children {
	WriteNode out $c $in2
    }
    append out "$ind\}\n"
}

# ::clash::liberty::WriteComplex --
#	Append one complex attribute: index_N as one quoted list, values as
#	quoted rows with line continuations, anything else word by word.
proc ::clash::liberty::WriteComplex {outVar key value ind} {
    upvar 1 $outVar out
    if {[string match index_* $key]} {
	append out "$ind$key (\"[join $value {, }]\");\n"
    } elseif {$key eq "values"} {
	set rows [lmap row $value {string cat \" [join $row {, }] \"}]
	append out "$ind$key ( \\\n$ind  [join $rows ", \\\n$ind  "] \\\n$ind);\n"
    } else {
	append out "$ind$key ([join [lmap x $value {Word $x}] {, }]);\n"
    }
}

# ::clash::liberty::Simple --
#	A simple attribute's value as written: quoted where the key holds a
#	string or the text is not a bare word or number.
proc ::clash::liberty::Simple {key value} {
    variable quoted
    if {$key in $quoted} {
	return [Quote $value]
    }
    return [Word $value]
}

# ::clash::liberty::Word --
#	A bare word or number as is, anything else quoted.
proc ::clash::liberty::Word {value} {
    if {[regexp {^[A-Za-z_][A-Za-z0-9_.]*$} $value] || [::clash::isNumber $value]} {
	return $value
    }
    return [Quote $value]
}

# ::clash::liberty::Quote --
#	A Liberty string: double quotes, inner quotes escaped.
proc ::clash::liberty::Quote {value} {
    return "\"[string map {\" \\\"} $value]\""
}

#
# Boolean expressions
#
# Note: this namespace defines its own expr, read and interp, so the
# procs below call Tcl's as ::expr, ::read and never use interp.

# ::clash::liberty::expr --
#	Liberty function/when text for an expression ast: names bare, !X,
#	and-terms as "(A * B)", or-terms as "A + B", xor as "(A ^ B)".
proc ::clash::liberty::expr {ast} {
    if {[llength $ast] == 1} {
	if {![regexp {^[A-Za-z_0-9][A-Za-z0-9_.\[\]]*$} $ast]} {
	    Error {EXPR BAD} "not a pin name or constant: \"$ast\""
	}
	return $ast
    }
    set ops [lrange $ast 1 end]
    switch -- [lindex $ast 0] {
	not {
	    if {[llength $ops] != 1} {Error {EXPR BAD} "not takes one operand: $ast"}
	    set x [lindex $ops 0]
	    if {[lindex $x 0] eq "or" && [llength $x] > 1} {
		return "!([expr $x])"
	    }
	    return "![expr $x]"
	}
	and - xor {
	    if {[llength $ops] < 2} {Error {EXPR BAD} "[lindex $ast 0] takes two or more operands: $ast"}
	    set sep [dict get {and " * " xor " ^ "} [lindex $ast 0]]
	    set parts [lmap x $ops {
		if {[lindex $x 0] eq "or" && [llength $x] > 1} {
		    string cat ( [expr $x] )
		} else {
		    expr $x
		}
	    }]
	    return "([join $parts $sep])"
	}
	or {
	    if {[llength $ops] < 2} {Error {EXPR BAD} "or takes two or more operands: $ast"}
	    return [join [lmap x $ops {expr $x}] " + "]
	}
	default {
	    Error {EXPR BAD} "unknown operator \"[lindex $ast 0]\" in $ast"
	}
    }
}

# ::clash::liberty::parseExpr --
#	The ast of a Liberty function/when string.  Operators, tightest
#	first: ! and postfix ', then ^, then * & and juxtaposition, then + |.
#	And and or come out flattened (n-ary); double negation stays.
proc ::clash::liberty::parseExpr {text} {
    set toks [regexp -all -inline {[A-Za-z_0-9][A-Za-z0-9_.\[\]]*|[!'^*&+|()]|\S} $text]
    set pos 0
    set ast [ParseOr toks pos $text]
    if {$pos < [llength $toks]} {
	Error {EXPR PARSE} "unexpected \"[lindex $toks $pos]\" in \"$text\""
    }
    return $ast
}

# ::clash::liberty::ParseOr --
#	or-level of parseExpr; toksVar/posVar are the token list and cursor.
proc ::clash::liberty::ParseOr {toksVar posVar text} {
    upvar 1 $toksVar toks $posVar pos
    set terms [list [ParseAnd toks pos $text]]
    while {[lindex $toks $pos] in {+ |}} {
	incr pos
	lappend terms [ParseAnd toks pos $text]
    }
    return [Flat or $terms]
}

# ::clash::liberty::ParseAnd --
#	and-level: factors joined by * & or plain juxtaposition.
proc ::clash::liberty::ParseAnd {toksVar posVar text} {
    upvar 1 $toksVar toks $posVar pos
    set terms [list [ParseXor toks pos $text]]
    while {1} {
	set t [lindex $toks $pos]
	if {$t in {* &}} {
	    incr pos
	} elseif {$t eq "" || $t in {+ | ) ^ '}} {
	    break
	}
	lappend terms [ParseXor toks pos $text]
    }
    return [Flat and $terms]
}

# ::clash::liberty::ParseXor --
#	xor-level: unary factors joined by ^ (left to right, binary).
proc ::clash::liberty::ParseXor {toksVar posVar text} {
    upvar 1 $toksVar toks $posVar pos
    set left [ParseUnary toks pos $text]
    while {[lindex $toks $pos] eq "^"} {
	incr pos
	set left [list xor $left [ParseUnary toks pos $text]]
    }
    return $left
}

# ::clash::liberty::ParseUnary --
#	A name, a constant, !X, (X), each followed by any number of '.
proc ::clash::liberty::ParseUnary {toksVar posVar text} {
    upvar 1 $toksVar toks $posVar pos
    set t [lindex $toks $pos]
    incr pos
    if {$t eq "!"} {
	set x [list not [ParseUnary toks pos $text]]
	return $x
    } elseif {$t eq "("} {
	set x [ParseOr toks pos $text]
	if {[lindex $toks $pos] ne ")"} {
	    Error {EXPR PARSE} "missing \")\" in \"$text\""
	}
	incr pos
    } elseif {[regexp {^[A-Za-z_0-9]} $t]} {
	set x $t
    } elseif {$t eq ""} {
	Error {EXPR PARSE} "expression ends early: \"$text\""
    } else {
	Error {EXPR PARSE} "unexpected \"$t\" in \"$text\""
    }
    while {[lindex $toks $pos] eq "'"} {
	incr pos
	set x [list not $x]
    }
    return $x
}

# ::clash::liberty::Flat --
#	One operand as is; several as {op ...} with nested same-op terms
#	spliced in.
proc ::clash::liberty::Flat {op terms} {
    if {[llength $terms] == 1} {
	return [lindex $terms 0]
    }
    set out [list $op]
    foreach t $terms {
	if {[llength $t] > 1 && [lindex $t 0] eq $op} {
	    lappend out {*}[lrange $t 1 end]
	} else {
	    lappend out $t
	}
    }
    return $out
}

#
# Reading
#

# ::clash::liberty::read --
#	The tree of a Liberty file (the library group).  Comments, line
#	continuations, quoted strings, complex attributes and define
#	statements are handled; anything else that is not Liberty, and a
#	file that ends inside a group, is a CLASH LIBERTY PARSE error naming
#	the file and line.
proc ::clash::liberty::read {file} {
    if {![file readable $file]} {
	Error [list OPEN $file 0] "$file: cannot read Liberty file"
    }
    set f [open $file r]
    set data [::read $f]
    close $f
    return [ReadText $data $file]
}

# ::clash::liberty::ReadText --
#	The tree of Liberty text; file names the source in errors.
proc ::clash::liberty::ReadText {data file} {
    lassign [Tokens $data $file] toks lines
    set pos 0
    set n [llength $toks]
    if {$n == 0} {
	Error [list PARSE $file 1] "$file:1: no library group (empty file)"
    }
    set node [Statement toks lines pos $file]
    if {[llength $node] != 4} {
	Error [list PARSE $file [lindex $lines 0]] \
	    "$file:[lindex $lines 0]: the file must hold one library group"
    }
    if {$pos < $n} {
	set l [lindex $lines $pos]
	Error [list PARSE $file $l] "$file:$l: text after the library group: \"[lindex $toks $pos]\""
    }
    return $node
}

# ::clash::liberty::Tokens --
#	Split Liberty text into tokens.  Returns {tokens lines}: the tokens
#	(punctuation, words, quoted strings with their quotes) and the line
#	each starts on.  Comments and continuations are dropped.
proc ::clash::liberty::Tokens {data file} {
    set re {"(?:[^"\\]|\\.)*"|/\*(?:[^*]|\*+[^*/])*\*+/|\\[ \t]*\r?\n|\n|[{}();:,]|[^\s{}();:,"\\/]+|\S}
    set bad [dict create \" "an unterminated string" \
	/ "an unterminated comment or a stray /" \\ "a stray backslash"]
    set toks {}
    set lines {}
    set line 1
    foreach t [regexp -all -inline $re $data] {
	set c [string index $t 0]
	if {$c eq "\n"} {
	    incr line
	} elseif {[string length $t] == 1 && [dict exists $bad $c]} {
	    Error [list PARSE $file $line] "$file:$line: [dict get $bad $c]"
	} elseif {$c eq "/" || $c eq "\\"} {
	    # A comment or a line continuation.
	    incr line [regexp -all {\n} $t]
	} else {
	    lappend toks $t
	    lappend lines $line
	    if {$c eq "\"" && [string first \n $t] >= 0} {
		incr line [regexp -all {\n} $t]
	    }
	}
    }
    return [list $toks $lines]
}

# ::clash::liberty::Statement --
#	Parse one statement at the cursor: a simple attribute (returns
#	{key value}), a complex attribute ({key values complex}) or a group
#	(a node).  toksVar, linesVar, posVar name the caller's token list,
#	line list and cursor.
proc ::clash::liberty::Statement {toksVar linesVar posVar file} {
    upvar 1 $toksVar toks $linesVar lines $posVar pos
    set name [lindex $toks $pos]
    set line [lindex $lines $pos]
    if {![IsWord $name]} {
	Unexpected toks lines $pos $file "an attribute or group name"
    }
    incr pos
    switch -- [lindex $toks $pos] {
	: {
	    incr pos
	    return [list $name [SimpleValue toks lines pos $file $name]]
	}
	( {
	    incr pos
	    set a [Args toks lines pos $file $name]
	    if {[lindex $toks $pos] eq "\{"} {
		incr pos
		return [Body toks lines pos $file $name $a $line]
	    }
	    if {[lindex $toks $pos] eq ";"} {
		incr pos
	    }
	    if {$name eq "values" || [string match index_* $name]} {
		set a [TableArgs $a $name]
	    }
	    return [list $name $a complex]
	}
	default {
	    Unexpected toks lines $pos $file "\":\" or \"(\" after \"$name\""
	}
    }
}

# ::clash::liberty::Body --
#	The statements of a group up to its closing brace; returns the node.
proc ::clash::liberty::Body {toksVar linesVar posVar file name a line} {
    upvar 1 $toksVar toks $linesVar lines $posVar pos
    set attrs {}
    set children {}
    set n [llength $toks]
    while {1} {
	if {$pos >= $n} {
	    set l [lindex $lines end]
	    Error [list PARSE $file $l] \
		"$file:$l: the file ends inside group $name ([join $a {, }]) opened at line $line (truncated?)"
	}
	if {[lindex $toks $pos] eq "\}"} {
	    incr pos
	    if {[lindex $toks $pos] eq ";"} {
		incr pos
	    }
	    return [list $name $a $attrs $children]
	}
	set s [Statement toks lines pos $file]
	if {[llength $s] == 4} {
	    lappend children $s
	} else {
	    lappend attrs $s
	}
    }
}

# ::clash::liberty::SimpleValue --
#	The value of "key : value ;": words and strings up to the ";", the
#	closing brace or the end of the line, joined by spaces.
proc ::clash::liberty::SimpleValue {toksVar linesVar posVar file key} {
    upvar 1 $toksVar toks $linesVar lines $posVar pos
    set line [lindex $lines $pos]
    set parts {}
    while {$pos < [llength $toks] && [lindex $lines $pos] == $line} {
	set t [lindex $toks $pos]
	if {$t eq ";"} {
	    incr pos
	    break
	}
	if {$t eq "\}"} break
	if {[string index $t 0] eq "\""} {
	    lappend parts [Unquote $t]
	    # A string may run over lines; the statement goes on after it.
	    incr line [regexp -all {\n} $t]
	} elseif {[IsWord $t]} {
	    lappend parts $t
	} else {
	    Unexpected toks lines $pos $file "a value for \"$key\""
	}
	incr pos
    }
    if {![llength $parts]} {
	Unexpected toks lines $pos $file "a value for \"$key\""
    }
    return [join $parts " "]
}

# ::clash::liberty::Args --
#	The arguments between "(" and ")" (the cursor is past the "("), quotes
#	removed; leaves the cursor past the ")".
proc ::clash::liberty::Args {toksVar linesVar posVar file name} {
    upvar 1 $toksVar toks $linesVar lines $posVar pos
    set a {}
    while {1} {
	set t [lindex $toks $pos]
	if {$t eq ")"} {
	    incr pos
	    return $a
	} elseif {$t eq ","} {
	    # separator
	} elseif {[string index $t 0] eq "\""} {
	    lappend a [Unquote $t]
	} elseif {[IsWord $t]} {
	    lappend a $t
	} else {
	    Unexpected toks lines $pos $file "an argument or \")\" in $name (...)"
	}
	incr pos
    }
}

# ::clash::liberty::TableArgs --
#	index_N and values arguments as numbers: index_N one list, values a
#	list of rows.
proc ::clash::liberty::TableArgs {a name} {
    set rows [lmap x $a {
	lsearch -all -inline -not -exact [split $x ", \t\n\\"] {}
    }]
    if {$name eq "values"} {
	return $rows
    }
    return [concat {*}$rows]
}

# ::clash::liberty::Unexpected --
#	Raise the parse error for the token at pos (or the end of file).
proc ::clash::liberty::Unexpected {toksVar linesVar pos file wanted} {
    upvar 1 $toksVar toks $linesVar lines
    if {$pos >= [llength $toks]} {
	set l [lindex $lines end]
	Error [list PARSE $file $l] "$file:$l: the file ends where $wanted is expected (truncated?)"
    }
    set l [lindex $lines $pos]
    Error [list PARSE $file $l] "$file:$l: \"[lindex $toks $pos]\" where $wanted is expected"
}

# ::clash::liberty::IsWord --
#	True for a bare word token (not punctuation, not a string).
proc ::clash::liberty::IsWord {t} {
    return [::expr {$t ne "" && [string first [string index $t 0] "{}();:,\""] < 0}]
}

# ::clash::liberty::Unquote --
#	A string token's text without quotes, \" turned into ".
proc ::clash::liberty::Unquote {t} {
    return [string map {\\\" \"} [string range $t 1 end-1]]
}

#
# Looking things up
#

# ::clash::liberty::get --
#	The value of node's first attribute key (a simple value, or the list
#	of a complex one).  Without a default a missing key is an error.
proc ::clash::liberty::get {node key args} {
    foreach at [lindex $node 2] {
	if {[lindex $at 0] eq $key} {
	    return [lindex $at 1]
	}
    }
    if {[llength $args]} {
	return [lindex $args 0]
    }
    Error [list MISSING $key] "[lindex $node 0] ([join [lindex $node 1] {, }]) has no attribute $key"
}

# ::clash::liberty::getAll --
#	The values of all of node's attributes named key, in order.
proc ::clash::liberty::getAll {node key} {
    set out {}
    foreach at [lindex $node 2] {
	if {[lindex $at 0] eq $key} {
	    lappend out [lindex $at 1]
	}
    }
    return $out
}

# ::clash::liberty::find --
#	The nodes reached from node along path, a list of steps; a step is a
#	group name, or {name pattern} where pattern (glob) must match the
#	group's first argument.  E.g. find $lib {{cell DFF*} {pin QN} timing}.
proc ::clash::liberty::find {node path} {
    set level [list $node]
    foreach step $path {
	lassign $step name pattern
	set next {}
	foreach n $level {
	    foreach c [lindex $n 3] {
		if {[lindex $c 0] ne $name} continue
		if {[llength $step] > 1 && ![string match $pattern [lindex $c 1 0]]} continue
		lappend next $c
	    }
	}
	set level $next
    }
    return $level
}

# ::clash::liberty::cells --
#	The names of the library's cells, in file order.
proc ::clash::liberty::cells {tree} {
    return [lmap c [find $tree cell] {lindex $c 1 0}]
}

# ::clash::liberty::cell --
#	The cell group called name; an error where there is none.
proc ::clash::liberty::cell {tree name} {
    foreach c [find $tree cell] {
	if {[lindex $c 1 0] eq $name} {
	    return $c
	}
    }
    Error [list CELL $name] "library [lindex $tree 1 0] has no cell $name"
}

# ::clash::liberty::table --
#	The numbers of a table group: dict {index_1 {..} index_2 {..} values
#	{{row} ..}} (index_N present as the table has them).  Where the group
#	has no index_N of its own and lib is given, the template's is used.
proc ::clash::liberty::table {grp {lib {}}} {
    set t [indexes $grp $lib]
    set rows [get $grp values]
    dict set t values [lmap r $rows {Numbers $r "[lindex $grp 0] values"}]
    CheckShape $t [lindex $grp 0]
    return $t
}

# ::clash::liberty::indexes --
#	A table group's indexes alone, no value read: index_1 .. index_3 of
#	the group, or of its template in lib where the group has none.
# Returns a dict index_N -> list of numbers (only those present).
proc ::clash::liberty::indexes {grp {lib {}}} {
    set t [dict create]
    set tmpl {}
    if {$lib ne "" && [llength [lindex $grp 1]]} {
	set name [lindex $grp 1 0]
	foreach kind {lu_table_template power_lut_template} {
	    set tmpl [lindex [find $lib [list [list $kind $name]]] 0]
	    if {$tmpl ne ""} break
	}
    }
    foreach k {index_1 index_2 index_3} {
	set v [get $grp $k {}]
	if {![llength $v] && $tmpl ne ""} {
	    set v [get $tmpl $k {}]
	}
	if {[llength $v]} {
	    dict set t $k [Numbers $v "[lindex $grp 0] $k"]
	}
    }
    return $t
}

# ::clash::liberty::Numbers --
#	The list checked to hold numbers only.
proc ::clash::liberty::Numbers {list what} {
    foreach x $list {
	if {![::clash::isNumber $x]} {
	    Error [list TABLE NUMBER] "$what: \"$x\" is not a number"
	}
    }
    return $list
}

# ::clash::liberty::CheckShape --
#	Error unless the values fit the indexes: n1 rows of n2 (2-D), one row
#	of n1 (1-D), one value (scalar).
proc ::clash::liberty::CheckShape {t what} {
    set rows [dict get $t values]
    set n1 [::expr {[dict exists $t index_1] ? [llength [dict get $t index_1]] : 0}]
    set n2 [::expr {[dict exists $t index_2] ? [llength [dict get $t index_2]] : 0}]
    if {[dict exists $t index_3]} {
	Error [list TABLE SHAPE] "$what: 3-D tables are not supported"
    }
    if {$n2} {
	set want [list $n1 $n2]
    } elseif {$n1} {
	set want [list 1 $n1]
    } else {
	set want {1 1}
    }
    set got [list [llength $rows] [lsort -unique [lmap r $rows {llength $r}]]]
    if {[lindex $got 0] != [lindex $want 0] || [lindex $got 1] ne [lindex $want 1]} {
	Error [list TABLE SHAPE] "$what: values are [lindex $got 0] rows of [join [lindex $got 1] /], the indexes want [lindex $want 0] of [lindex $want 1]"
    }
}

# ::clash::liberty::interp --
#	The value of a table (as from table) at x1 (index_1 axis) and x2
#	(index_2 axis), found the way OpenSTA's table model does: on each
#	axis the interval is the one holding x, the first one below the
#	grid and the last one above it; the value is bilinear in the
#	interval, so outside the grid it extrapolates linearly.  An axis of
#	one point is constant.  1-D tables take x1 only.
proc ::clash::liberty::interp {t x1 {x2 {}}} {
    set rows [dict get $t values]
    if {![dict exists $t index_1]} {
	return [lindex $rows 0 0]
    }
    set ax1 [dict get $t index_1]
    if {![dict exists $t index_2]} {
	return [Interp1 $ax1 [lindex $rows 0] $x1]
    }
    if {$x2 eq ""} {
	Error [list TABLE ARGS] "a 2-D table needs two axis values"
    }
    set ax2 [dict get $t index_2]
    lassign [Span $ax1 $x1] i d1
    lassign [Span $ax2 $x2] j d2
    set i1 [::expr {[llength $ax1] > 1 ? $i + 1 : $i}]
    set j1 [::expr {[llength $ax2] > 1 ? $j + 1 : $j}]
    set y00 [lindex $rows $i $j]
    set y01 [lindex $rows $i $j1]
    set y10 [lindex $rows $i1 $j]
    set y11 [lindex $rows $i1 $j1]
    return [::expr {(1 - $d1) * (1 - $d2) * $y00 + $d1 * (1 - $d2) * $y10
		    + $d1 * $d2 * $y11 + (1 - $d1) * $d2 * $y01}]
}

# ::clash::liberty::Interp1 --
#	1-D lookup of x on axis ax with values ys (same rule as interp).
proc ::clash::liberty::Interp1 {ax ys x} {
    lassign [Span $ax $x] i d
    if {[llength $ax] == 1} {
	return [lindex $ys 0]
    }
    return [::expr {(1 - $d) * [lindex $ys $i] + $d * [lindex $ys $i+1]}]
}

# ::clash::liberty::Span --
#	{i d}: the interval [ax(i), ax(i+1)] used for x and the fraction d of
#	the way x is along it (below 0 or above 1 outside the grid).  An axis
#	of one point gives {0 0}.  The axis must increase.
proc ::clash::liberty::Span {ax x} {
    set n [llength $ax]
    if {$n <= 1} {
	return {0 0.0}
    }
    if {$x <= [lindex $ax 0]} {
	set i 0
    } elseif {$x >= [lindex $ax end]} {
	set i [::expr {$n - 2}]
    } else {
	set i 0
	while {$x >= [lindex $ax $i+1]} {
	    incr i
	}
    }
    set lo [lindex $ax $i]
    set hi [lindex $ax $i+1]
    if {$hi <= $lo} {
	Error [list TABLE AXIS] "axis {$ax} does not increase"
    }
    return [list $i [::expr {double($x - $lo) / ($hi - $lo)}]]
}

#
# The kit header
#

# ::clash::liberty::header --
#	What CLASH copies from a kit Liberty file's header.  Returns a dict:
#	  library    node "library (name)" holding the units, thresholds,
#	             voltage_map, nom_*, default_operating_conditions and
#	             delay_model attributes and the operating_conditions groups
#	  pg_pins    the pg_pin groups of the first cell that has them
#	  templates  dict template name -> {kind K variables {v1 ..}} (names
#	             only: CLASH writes its own index values)
#	A missing unit, threshold or operating condition is an error.
proc ::clash::liberty::header {file} {
    return [headerOf [read $file] $file]
}

# ::clash::liberty::headerOf --
#	header for a tree already read; file names it in errors.
proc ::clash::liberty::headerOf {tree file} {
    set keys {
	delay_model time_unit capacitive_load_unit voltage_unit current_unit
	leakage_power_unit pulling_resistance_unit
	input_threshold_pct_rise input_threshold_pct_fall
	output_threshold_pct_rise output_threshold_pct_fall
	slew_lower_threshold_pct_rise slew_lower_threshold_pct_fall
	slew_upper_threshold_pct_rise slew_upper_threshold_pct_fall
	slew_derate_from_library voltage_map nom_process nom_temperature
	nom_voltage default_operating_conditions
    }
    set attrs {}
    foreach at [lindex $tree 2] {
	if {[lindex $at 0] in $keys} {
	    lappend attrs $at
	}
    }
    set have [lsort -unique [lmap at $attrs {lindex $at 0}]]
    foreach k $keys {
	if {$k ni $have} {
	    Error [list HEADER MISSING $k] "$file: the library header has no $k"
	}
    }
    set opc [find $tree operating_conditions]
    set dflt [get $tree default_operating_conditions]
    if {![llength [find $tree [list [list operating_conditions $dflt]]]]} {
	Error [list HEADER MISSING operating_conditions] \
	    "$file: no operating_conditions group $dflt (the default_operating_conditions)"
    }
    set pg {}
    foreach c [find $tree cell] {
	set pg [find $c pg_pin]
	if {[llength $pg]} break
    }
    if {![llength $pg]} {
	Error [list HEADER MISSING pg_pin] "$file: no cell has pg_pin groups"
    }
    set templates [dict create]
    foreach kind {lu_table_template power_lut_template} {
	foreach g [find $tree $kind] {
	    set vars {}
	    foreach k {variable_1 variable_2 variable_3} {
		set v [get $g $k {}]
		if {$v ne ""} {lappend vars $v}
	    }
	    dict set templates [lindex $g 1 0] [dict create kind $kind variables $vars]
	}
    }
    return [dict create library [group library [lindex $tree 1] $attrs $opc] \
		pg_pins $pg templates $templates]
}

#
# Merging per-cell files
#

# ::clash::liberty::merge --
#	One library called name from several Liberty files: the first file's
#	header attributes, every file's other library-level groups (the
#	table templates, named by their size, so cells characterised on
#	different grids each keep theirs) once each, and every file's cells.
#	default_max_transition, the limit of the pins that state none, is
#	the least of the files' (the limit every cell was characterised to).
#	Errors: a cell in two files; header attributes that differ from the
#	first file's (library names and default_max_transition aside); one
#	group name with two different contents.
proc ::clash::liberty::merge {name files} {
    if {![llength $files]} {
	Error {MERGE EMPTY} "merge: no Liberty files given"
    }
    set seen [dict create]
    set cells {}
    set groups [dict create]
    set dmt {}
    foreach file $files {
	set tree [read $file]
	foreach c [lindex $tree 3] {
	    set key [lrange $c 0 1]
	    if {[lindex $c 0] ne "cell"} {
		if {[dict exists $groups $key] && [dict get $groups $key] ne $c} {
		    Error [list MERGE GROUP $key $file] \
			"merge: [join $key] in $file differs from the one of the same name before it"
		}
		dict set groups $key $c
		continue
	    }
	    set cn [lindex $c 1 0]
	    if {[dict exists $seen $cn]} {
		Error [list MERGE DUPLICATE $cn $file] \
		    "merge: cell $cn is in both [dict get $seen $cn] and $file"
	    }
	    dict set seen $cn $file
	    lappend cells $c
	}
	set attrs {}
	foreach at [lindex $tree 2] {
	    if {[lindex $at 0] eq "default_max_transition"} {
		lappend dmt [lindex $at 1]
	    } else {
		lappend attrs $at
	    }
	}
	if {$file eq [lindex $files 0]} {
	    set first $attrs
	} elseif {$attrs ne $first} {
	    Error [list MERGE HEADER $file] \
		"merge: the header of $file differs from that of [lindex $files 0]"
	}
    }
    if {[llength $dmt]} {
	if {[llength $dmt] != [llength $files]} {
	    Error {MERGE HEADER default_max_transition} \
		"merge: default_max_transition is in [llength $dmt] of the [llength $files] files"
	}
	lappend first [attr default_max_transition [num [::tcl::mathfunc::min {*}$dmt]]]
    }
    return [group library [list $name] $first [concat [dict values $groups] $cells]]
}

# ::clash::liberty::mergeFiles --
#	merge, written to the file out whole or not at all
#	(::clash::writeFile), so a failed merge leaves no partial library.
#	Returns out.
proc ::clash::liberty::mergeFiles {out name files} {
    set text [write [merge $name $files] \
	"$name: merged by CLASH from [join [lmap f $files {file tail $f}] {, }]"]
    ::clash::makeDir [file dirname $out]
    return [::clash::writeFile $out $text]
}

#
# Tool gates: OpenSTA reads the library, Yosys maps flops onto it
#

# ::clash::liberty::Options --
#	Parse "-name value" pairs against defaults (a dict name -> value);
#	an unknown or valueless option is a CLASH module ARGS error.
proc ::clash::liberty::Options {module defaults argl} {
    return [::clash::options [list $module ARGS] $defaults $argl]
}

# ::clash::liberty::Error2 --
#	Raise a CLASH error for a gate module (STA or YOSYS).
proc ::clash::liberty::Error2 {module kind msg args} {
    ::clash::error [list $module $kind {*}$args] $msg
}

# ::clash::liberty::FillTemplate --
#	The text of templates/<rel> with every @NAME@ replaced by map's value;
#	a placeholder left unfilled or a key not used is an error.
proc ::clash::liberty::FillTemplate {module rel map} {
    set path [file join [::clash::root] templates $rel]
    if {![file readable $path]} {
	Error2 $module TEMPLATE "missing template $path" $path
    }
    set keys {}
    foreach {k v} $map {dict set keys [string trim $k @] $v}
    return [::clash::deck::fill $path $keys]
}

# ::clash::liberty::Input --
#	Error unless the gate's input file is there and readable.
proc ::clash::liberty::Input {module what file} {
    if {$file eq "" || ![file isfile $file] || ![file readable $file]} {
	Error2 $module INPUT "$what file \"$file\" is missing or unreadable" $file
    }
    return [file normalize $file]
}

# ::clash::liberty::RunTool --
#	Run a tool command (a list) in dir with stdout and stderr together,
#	under a time limit where coreutils timeout is there.  Returns {code
#	output}; the output is also kept in dir/<log>.  A missing tool, a
#	time-out or a death by signal is a CLASH module TOOL / TIMEOUT / CRASH
#	error.
proc ::clash::liberty::RunTool {module cmd dir log seconds} {
    set exe [auto_execok [lindex $cmd 0]]
    if {$exe eq ""} {
	Error2 $module TOOL "[lindex $cmd 0] is not on PATH: the gate cannot run"
    }
    set full [list {*}$exe {*}[lrange $cmd 1 end]]
    set limiter [auto_execok timeout]
    if {$limiter ne ""} {
	set full [list {*}$limiter $seconds {*}$full]
    }
    set code 0
    set here [pwd]
    cd $dir
    set failed [catch {exec {*}$full 2>@1} out opts]
    cd $here
    set logfile [file join $dir $log]
    if {$failed} {
	set ec [dict get $opts -errorcode]
	switch -- [lindex $ec 0] {
	    CHILDSTATUS {
		set code [lindex $ec 2]
		# exec's own note, not the tool's output
		regsub {\n?child process exited abnormally$} $out {} out
	    }
	    CHILDKILLED {
		Error2 $module CRASH "[lindex $cmd 0] died ([lindex $ec 2]); log $logfile" $logfile
	    }
	    default {
		Error2 $module CRASH "[lindex $cmd 0] could not run: $out" $logfile
	    }
	}
    }
    ::clash::writeFile $logfile $out\n
    if {$code == 124 && $limiter ne ""} {
	Error2 $module TIMEOUT "[lindex $cmd 0] ran past $seconds s; log $logfile" $logfile
    }
    return [list $code $out]
}

# ::clash::liberty::GateDir --
#	A fresh run folder for a gate: the given one, or build/gates/<tool>/<name>.
proc ::clash::liberty::GateDir {dir tool name} {
    if {$dir eq ""} {
	set dir [file join [::clash::root] build gates $tool $name]
    }
    file delete -force $dir
    ::clash::makeDir $dir
    return [file normalize $dir]
}

# ::clash::liberty::staRead --
#	Run OpenSTA (batch: sta -no_init -no_splash -exit script) on a
#	Liberty file and return the list of problems; empty means clean.
#	Any Warning or Error line, any line the script did not print itself,
#	a failed command, a library without cells and a non-zero exit are
#	problems.  Options:
#	  -verilog f -top t   also read and link a netlist (needed by:)
#	  -spef f -sdf f      also read a SPEF / SDF file
#	  -dir d              run folder (default build/gates/sta/<lib name>)
#	  -sta cmd            the OpenSTA command (default sta)
#	  -timeout s          time limit (default 300)
#	A missing input file, a missing sta, a crash or a time-out is a CLASH
#	STA error: the check cannot pass without running.
proc ::clash::liberty::staRead {libfile args} {
    set o [Options STA {verilog {} top {} spef {} sdf {} dir {} sta sta timeout 300} $args]
    set map [dict create @LIB@ [list [Input STA Liberty $libfile]]]
    foreach k {verilog spef sdf} what {Verilog SPEF SDF} {
	set v [dict get $o $k]
	if {$v ne ""} {
	    set v [Input STA $what $v]
	}
	dict set map @[string toupper $k]@ [list $v]
    }
    if {([dict get $o spef] ne "" || [dict get $o sdf] ne "")
	&& ([dict get $o verilog] eq "" || [dict get $o top] eq "")} {
	Error2 STA ARGS "SPEF and SDF files need -verilog and -top to link a design"
    }
    dict set map @TOP@ [list [dict get $o top]]
    set dir [GateDir [dict get $o dir] sta [file rootname [file tail $libfile]]]
    set script [file join $dir read_lib.tcl]
    ::clash::writeFile $script [FillTemplate STA sta/read_lib.tcl $map]
    lassign [RunTool STA [list [dict get $o sta] -no_init -no_splash -exit $script] \
		 $dir sta.log [dict get $o timeout]] code out
    return [StaProblems $code $out [file join $dir sta.log]]
}

# ::clash::liberty::StaProblems --
#	The problems in OpenSTA's output (see staRead); a run that did not
#	reach the script's end marker is a CLASH STA CRASH error.
proc ::clash::liberty::StaProblems {code out log} {
    set problems {}
    set done 0
    set cells {}
    foreach line [split $out \n] {
	set t [string trim $line]
	if {$t eq ""} continue
	if {$t eq "CLASH-STA-DONE"} {
	    set done 1
	} elseif {[regexp {^CLASH-STA-CELLS (\d+)$} $t -> n]} {
	    set cells $n
	} elseif {[string match "CLASH-STA-OK *" $t]} {
	    # a command that ran without raising an error
	} elseif {[regexp {^CLASH-STA-FAIL (.*)$} $t -> msg]} {
	    lappend problems "failed: $msg"
	} else {
	    lappend problems "OpenSTA: $t"
	}
    }
    if {!$done} {
	Error2 STA CRASH "sta stopped before the end of its script (exit code $code); log $log" $log
    }
    if {$code != 0} {
	lappend problems "sta exited with code $code"
    }
    if {$cells eq ""} {
	lappend problems "the library was not read (no cell count)"
    } elseif {$cells == 0} {
	lappend problems "the library holds no cells"
    }
    return $problems
}

# ::clash::liberty::yosysMap --
#	Map the flops and latches of a small design (verilog, module top) onto
#	a Liberty file's cells with Yosys's dfflibmap (templates/yosys/
#	map_flops.ys, run as yosys -q -l <log> -s <script>).  Returns a dict:
#	  flops     Yosys flop and latch cells before the mapping
#	  types     dict flop or latch type -> count, before the mapping
#	  mapped    library cells after the mapping
#	  cells     names of the library cells used
#	  left      Yosys flop and latch cells left after the mapping
#	  latches   the Yosys latch cells ($_DLATCH*) among flops
#	  latchesMapped  library cells after the mapping that dfflibmap
#	            names a direct match for a latch type
#	  direct    dict Yosys type -> the library cell dfflibmap -info names
#	            a direct match for it (no inverter, no other type)
#	  counts    dict library cell -> count after the mapping
#	  expect    the -expect dict (Yosys type -> library cell)
#	  missing   cells of -expect that the library file does not hold
#	  errors    Yosys ERROR messages (a flop it cannot map, a library it
#	            cannot read); the counts after the mapping are 0 then
#	  warnings  Yosys warnings and any output line not understood
#	yosysProblems turns it into a verdict.  Options -dir, -yosys (the
#	command), -timeout as staRead; -expect {type cell ...}: each Yosys
#	type of the design named there must map onto that library cell (for
#	latches: $_DLATCH_P_ enable active high, $_DLATCH_N_ active low).  A
#	missing input file or yosys, a crash, a time-out, or a run that wrote
#	no counts before the mapping is a CLASH YOSYS error.
proc ::clash::liberty::yosysMap {libfile verilog top args} {
    set o [Options YOSYS {dir {} yosys yosys timeout 300 expect {}} $args]
    set lib [Input YOSYS Liberty $libfile]
    set v [Input YOSYS Verilog $verilog]
    foreach p [list $lib $v $top] {
	if {[regexp {[\s"#;]} $p] || $p eq ""} {
	    Error2 YOSYS ARGS "yosys script words may hold no space, quote, # or ;: \"$p\""
	}
    }
    set expect [dict get $o expect]
    if {[llength $expect] % 2} {
	Error2 YOSYS ARGS "-expect takes pairs {Yosys type, library cell}: \"$expect\""
    }
    set dir [GateDir [dict get $o dir] yosys [file rootname [file tail $libfile]]]
    set files [dict create]
    foreach k {before after info} ext {json json txt} {
	dict set files $k [file join $dir $k.$ext]
    }
    set script [file join $dir map_flops.ys]
    ::clash::writeFile $script [FillTemplate YOSYS yosys/map_flops.ys \
	[list @VERILOG@ $v @TOP@ $top @LIB@ $lib @BEFORE@ [dict get $files before] \
	     @AFTER@ [dict get $files after] @INFO@ [dict get $files info]]]
    lassign [RunTool YOSYS [list [dict get $o yosys] -q -l [file join $dir yosys.log] \
		-s $script] $dir yosys.out [dict get $o timeout]] code out
    set r [YosysResult $code $out [dict get $files before] [dict get $files after] \
	       [file join $dir yosys.log]]
    return [YosysLatches $r $lib $expect [dict get $files info]]
}

# ::clash::liberty::YosysResult --
#	The yosysMap dict (flop keys) from the run's exit code, output and
#	count files.
proc ::clash::liberty::YosysResult {code out before after log} {
    set errors {}
    set warnings {}
    foreach line [split $out \n] {
	if {[string trim $line] eq ""} continue
	if {[regexp {^ERROR: (.*)$} $line -> msg]} {
	    lappend errors $msg
	} elseif {[regexp {^\s} $line] && [llength $errors]} {
	    # the rest of a multi-line error message
	    lset errors end "[lindex $errors end] [string trim $line]"
	} elseif {[regexp {^Warning: (.*)$} $line -> msg]} {
	    lappend warnings $msg
	} else {
	    lappend warnings "unrecognised output: $line"
	}
    }
    if {$code != 0 && ![llength $errors]} {
	Error2 YOSYS CRASH "yosys exited with code $code and no ERROR line; log $log" $log
    }
    if {![file exists $before]} {
	Error2 YOSYS CRASH "yosys wrote no flop count before the mapping: [join $errors {; }] (log $log)" $log
    }
    set types [dict filter [StatCells $before] script {k n} {IsYosysFlop $k}]
    set flops 0
    dict for {k n} $types {incr flops $n}
    set mapped 0
    set cells {}
    set counts {}
    set left 0
    if {![llength $errors]} {
	if {![file exists $after]} {
	    Error2 YOSYS CRASH "yosys wrote no count after the mapping (log $log)" $log
	}
	dict for {k n} [StatCells $after] {
	    if {[IsYosysFlop $k]} {
		incr left $n
	    } elseif {![string match {$*} $k]} {
		incr mapped $n
		lappend cells $k
		dict set counts $k $n
	    }
	}
    }
    return [dict create flops $flops types $types mapped $mapped cells $cells \
		left $left counts $counts errors $errors warnings $warnings]
}

# ::clash::liberty::YosysLatches --
#	Add the latch keys of yosysMap to a YosysResult dict: the latch count,
#	dfflibmap's direct matches (read from its -info output, info), the
#	mapped latch cells, the expectation and the expected cells the
#	library file (lib) does not hold.  A run without errors whose info
#	file is missing is a CLASH YOSYS CRASH error.
# Returns the dict.
proc ::clash::liberty::YosysLatches {r lib expect info} {
    set latches 0
    dict for {k n} [dict get $r types] {
	if {[IsYosysLatch $k]} {incr latches $n}
    }
    set direct {}
    if {[file exists $info]} {
	set f [open $info r]
	foreach line [split [::read $f] \n] {
	    if {[regexp {^\s*cell (\S+) \(.*\) is a direct match for cell type (\S+)\.$} $line -> cell type]} {
		dict set direct $type $cell
	    }
	}
	close $f
    } elseif {![llength [dict get $r errors]]} {
	Error2 YOSYS CRASH "yosys wrote no dfflibmap -info output ($info)" $info
    }
    set latchesMapped 0
    dict for {type cell} $direct {
	if {[IsYosysLatch $type] && [dict exists $r counts $cell]} {
	    incr latchesMapped [dict get $r counts $cell]
	}
    }
    set f [open $lib r]
    set text [::read $f]
    close $f
    set missing {}
    foreach cell [lsort -unique [dict values $expect]] {
	if {![regexp "(?:^|\\n)\\s*cell\\s*\\(\\s*\"?[QuoteRe $cell]\"?\\s*\\)" $text]} {
	    lappend missing $cell
	}
    }
    return [dict merge $r [dict create latches $latches latchesMapped $latchesMapped \
		direct $direct expect $expect missing $missing]]
}

# ::clash::liberty::QuoteRe --
#	A string with every regexp metacharacter escaped.
proc ::clash::liberty::QuoteRe {s} {
    return [regsub -all {[][{}()*+?.\\^$|]} $s {\\&}]
}

# ::clash::liberty::StatCells --
#	dict cell type -> count of the design in a Yosys "stat -json" file.
proc ::clash::liberty::StatCells {file} {
    package require json
    set f [open $file r]
    set text [::read $f]
    close $f
    if {[catch {::json::json2dict $text} d]} {
	Error2 YOSYS PARSE "cannot parse Yosys statistics $file: $d" $file
    }
    if {![dict exists $d design num_cells_by_type]} {
	if {[dict exists $d design num_cells] && [dict get $d design num_cells] == 0} {
	    return {}
	}
	Error2 YOSYS PARSE "$file has no design cell counts" $file
    }
    return [dict get $d design num_cells_by_type]
}

# ::clash::liberty::IsYosysFlop --
#	True for Yosys's own flop and latch cell types, coarse and fine.
proc ::clash::liberty::IsYosysFlop {type} {
    return [::expr {[regexp {^\$_(DFF|DFFE|SDFF|SDFFE|SDFFCE|ALDFF|ALDFFE|DFFSR|DFFSRE|DLATCH|DLATCHSR|SR)_} $type]
	|| [regexp {^\$(dff|dffe|adff|adffe|sdff|sdffe|sdffce|aldff|aldffe|dffsr|dffsre|dlatch|adlatch|dlatchsr|sr|ff)$} $type]}]
}

# ::clash::liberty::IsYosysLatch --
#	True for Yosys's own latch cell types, coarse and fine.
proc ::clash::liberty::IsYosysLatch {type} {
    return [::expr {[regexp {^\$_(DLATCH|DLATCHSR)_} $type]
	|| [regexp {^\$(dlatch|adlatch|dlatchsr)$} $type]}]
}

# ::clash::liberty::yosysProblems --
#	The problems in a yosysMap result; empty means every flop and latch of
#	the design mapped onto a library cell, every latch onto a cell that
#	dfflibmap names a direct match for its type (same enable polarity, no
#	inverter added), and every type of -expect onto the expected cell.
proc ::clash::liberty::yosysProblems {r} {
    set problems [lmap e [dict get $r errors] {string cat "Yosys ERROR: " $e}]
    foreach w [dict get $r warnings] {
	lappend problems "Yosys: $w"
    }
    if {[dict get $r flops] == 0} {
	lappend problems "the design has no flops to map"
    }
    if {[dict get $r mapped] != [dict get $r flops]} {
	set why [::expr {[llength [dict get $r errors]] ? " (Yosys stopped with an error)" : ""}]
	lappend problems "[dict get $r mapped] of [dict get $r flops] flops mapped onto library cells$why"
    }
    if {[dict get $r left] > 0} {
	lappend problems "[dict get $r left] Yosys flops left unmapped"
    }
    if {[dict exists $r latches]} {
	lappend problems {*}[LatchProblems $r]
    }
    return $problems
}

# ::clash::liberty::LatchProblems --
#	The latch and -expect problems of a yosysMap result (see
#	yosysProblems).
proc ::clash::liberty::LatchProblems {r} {
    set problems {}
    set direct [dict get $r direct]
    dict for {type n} [dict get $r types] {
	if {[IsYosysLatch $type] && ![dict exists $direct $type]} {
	    lappend problems "$n $type latches: no library cell is a direct match for $type ([LatchWords $type])"
	}
    }
    if {[dict get $r latches] > 0 && [dict get $r latchesMapped] != [dict get $r latches]} {
	lappend problems "[dict get $r latchesMapped] of [dict get $r latches] latches mapped onto library latch cells"
    }
    set want {}
    dict for {type cell} [dict get $r expect] {
	set n [::expr {[dict exists $r types $type] ? [dict get $r types $type] : 0}]
	if {$n == 0} {
	    lappend problems "the design has no $type to map onto $cell"
	}
	if {$cell in [dict get $r missing]} {
	    lappend problems "the library has no cell $cell (expected for $type, [LatchWords $type])"
	} elseif {[dict exists $direct $type] && [dict get $direct $type] ne $cell} {
	    lappend problems "$type maps onto [dict get $direct $type], not $cell"
	}
	dict incr want $cell $n
    }
    dict for {cell n} $want {
	set got [::expr {[dict exists $r counts $cell] ? [dict get $r counts $cell] : 0}]
	if {$got != $n} {
	    lappend problems "$got $cell after the mapping, $n expected"
	}
    }
    return $problems
}

# ::clash::liberty::LatchWords --
#	A few words on a Yosys type for a message: the enable's active level.
proc ::clash::liberty::LatchWords {type} {
    switch -glob -- $type {
	{$_DLATCH_P*} {return "enable active high"}
	{$_DLATCH_N*} {return "enable active low"}
	default {return "Yosys type $type"}
    }
}
