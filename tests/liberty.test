# liberty.test --
#	The Liberty tree: writer and reader round trip, the expression
#	printer and parser, the kit's SEQ RVT TT library and its header,
#	table look-up (against values worked out apart from the code and written
#	into the tests), bad input, merging (also of cells on two grids).
source [file join [file dirname [info script]] helpers.tcl]

namespace eval ::libtest {}

# ::libtest::put --
#	Write text to a file; returns the file.
proc ::libtest::put {file text} {
    set f [open $file w]
    puts -nonewline $f $text
    close $f
    return $file
}

# ::libtest::slurp --
#	A file's text.
proc ::libtest::slurp {file} {
    set f [open $file r]
    set t [read $f]
    close $f
    return $t
}

# ::libtest::sample --
#	A small tree built with the constructors: every kind of attribute, a
#	2-D, a 1-D and a scalar table, a group without arguments, a string
#	holding a quote and a multi-argument group.
proc ::libtest::sample {{cellName CELLA}} {
    namespace eval ::libtest {}
    set L ::clash::liberty
    set t2 [${L}::tableGroup cell_rise tmpl2 {10 20 40} {1 3} {{1 2} {3 4.5} {6 7}}]
    set t1 [${L}::tableGroup rise_power tmpl1 {10 20 40} {} {{0.1 0.2 0.3}}]
    set t0 [${L}::tableGroup fall_power scalar {} {} {{0}}]
    set timing [${L}::group timing {} [list [${L}::attr related_pin CLK] \
	[${L}::attr timing_type rising_edge]] [list $t2]]
    set pin [${L}::group pin Q [list [${L}::attr direction output] \
	[${L}::attr function IQ]] [list $timing \
	[${L}::group internal_power {} {} [list $t1 $t0]]]]
    set ff [${L}::group ff {IQ IQN} [list [${L}::attr clocked_on CLK] \
	[${L}::attr next_state D]]]
    set cell [${L}::group cell [list $cellName] [list [${L}::attr area 0.25]] \
	[list $ff $pin]]
    set st [${L}::group statetable {{CLK ENA} IQ} [list [${L}::attr table {L L : - : L}]]]
    return [${L}::group library lib1 [list \
	[${L}::complex define {my_attr cell string}] \
	[${L}::attr time_unit 1ps] \
	[${L}::attr comment {a "quoted" word}] \
	[${L}::attr delay_model table_lookup] \
	[${L}::complex capacitive_load_unit {1 ff}] \
	[${L}::complex voltage_map {VDD 0.7}]] \
	[list $st $cell]]
}

#
# 1. Writer and reader
#

test liberty-1.1 {round trip: read (write tree) gives the tree back} {
    set d [::clashtest::tmpdir liberty-1]
    set tree [::libtest::sample]
    set file [::libtest::put [file join $d sample.lib] [::clash::liberty::write $tree "test"]]
    expr {[::clash::liberty::read $file] eq $tree}
} 1

test liberty-1.2 {writer: index as one quoted list, values as rows with continuations} {
    set text [::clash::liberty::write [::libtest::sample]]
    list [regexp {\n *index_1 \("10, 20, 40"\);\n} $text] \
	[regexp {\n( *)values \( \\\n\1  "1, 2", \\\n\1  "3, 4.5", \\\n\1  "6, 7" \\\n\1\);\n} $text] \
	[regexp {time_unit : "1ps";} $text] \
	[regexp {delay_model : table_lookup;} $text] \
	[regexp {comment : "a \\"quoted\\" word";} $text] \
	[regexp {function : "IQ";} $text] \
	[regexp {statetable \("CLK ENA", IQ\)} $text] \
	[regexp {capacitive_load_unit \(1, ff\);} $text]
} {1 1 1 1 1 1 1 1}

test liberty-1.3 {tableGroup: rows that do not fit the indexes are an error} -body {
    ::clash::liberty::tableGroup cell_rise t {1 2} {1 2 3} {{1 2 3} {4 5}}
} -returnCodes error -errorCode {CLASH LIBERTY TABLE SHAPE} -match glob \
    -result {cell_rise: a row of 2 values where 3 are needed}

test liberty-1.4 {reader: comments, continuations, define, a string over lines, no semicolon} {
    set d [::clashtest::tmpdir liberty-1]
    # CONT stands for a backslash (each ends its line: a continuation).
    set text {/* a comment
   over two lines */
library ( forms ) { /* another */
  define (my_attr, cell, string);
  time_unit : "1ps"
  capacitive_load_unit (1,ff);
  cell (C1) {
    my_attr : "x";
    statetable ("A B", "Q") { CONT
      table : "L L : - : L, CONT
               H H : - : H" ; }
    pin (Z) {
      timing () {
        cell_rise (t) {
          index_1 ("1, 2");
          values ( CONT
            "3, 4" CONT
          );
        }
      }
    }
  }
}
}
    set file [::libtest::put [file join $d forms.lib] [string map [list CONT \\] $text]]
    set tree [::clash::liberty::read $file]
    set c [::clash::liberty::cell $tree C1]
    set tab [lindex [::clash::liberty::find $c {pin timing cell_rise}] 0]
    set st [lindex [::clash::liberty::find $c statetable] 0]
    list [::clash::liberty::get $tree time_unit] \
	[::clash::liberty::get $tree define] \
	[::clash::liberty::get $tree capacitive_load_unit] \
	[::clash::liberty::get $c my_attr] [lindex $st 1] \
	[string map [list \\\n |] [::clash::liberty::get $st table]] \
	[::clash::liberty::table $tab]
} {1ps {my_attr cell string} {1 ff} x {{A B} Q} {L L : - : L, |               H H : - : H} {index_1 {1 2} values {{3 4}}}}

test liberty-1.5 {accessors: find by name and argument pattern, cells, missing cell and attribute} -body {
    set tree [::libtest::sample]
    list [::clash::liberty::cells $tree] \
	[llength [::clash::liberty::find $tree {{cell CEL*} {pin Q} timing}]] \
	[llength [::clash::liberty::find $tree {{cell X*} pin}]] \
	[catch {::clash::liberty::cell $tree NOPE} m o] [dict get $o -errorcode] \
	[catch {::clash::liberty::get $tree nothing} m o] [dict get $o -errorcode] \
	[::clash::liberty::get $tree nothing dflt]
} -result {CELLA 1 0 1 {CLASH LIBERTY CELL NOPE} 1 {CLASH LIBERTY MISSING nothing} dflt}

#
# 2. Expressions
#

test liberty-2.1 {expression printer: ast to Liberty strings} {
    lmap a {
	IQN
	{not D}
	{and CLK D {not QN}}
	{or {and {not D} {not SE}} {and SE {not SI}}}
	{and A {or B C}}
	{not {or A B}}
	{not {and A B}}
	{xor A {not B}}
	{or A {xor B C}}
    } {::clash::liberty::expr $a}
} {IQN !D {(CLK * D * !QN)} {(!D * !SE) + (SE * !SI)} {(A * (B + C))} {!(A + B)} {!(A * B)} {(A ^ !B)} {A + (B ^ C)}}

test liberty-2.2 {expression parser: Liberty strings (the kit's forms and others) to ast} {
    lmap s {
	{(CLK * D * !QN)}
	IQN
	!D
	{(!D * !SE) + (!D * !SI) + (SE * !SI)}
	{(!VDD) + (VSS)}
	{CLK & IQ}
	{A B + C'}
	{A | B ^ C}
	{!(A + B)}
	{((A))}
    } {::clash::liberty::parseExpr $s}
} {{and CLK D {not QN}} IQN {not D} {or {and {not D} {not SE}} {and {not D} {not SI}} {and SE {not SI}}} {or {not VDD} VSS} {and CLK IQ} {or {and A B} {not C}} {or A {xor B C}} {not {or A B}} A}

test liberty-2.3 {expressions both ways: parse (print ast) = ast, print (parse s) = s} {
    set asts {
	{and CLK D {not QN}} {or {and {not D} {not SE}} {and SE {not SI}}}
	{and {xor A B} {not {or C D}}} {not {not A}} {or A B C D}
	{and {or A B} {or C {and D E}}}
    }
    set strs {{(CLK * !D)} {(A * B) + !C} {!(A + B)} {((A ^ B) * C)} IQN}
    list [lmap a $asts {expr {[::clash::liberty::parseExpr [::clash::liberty::expr $a]] eq $a}}] \
	[lmap s $strs {expr {[::clash::liberty::expr [::clash::liberty::parseExpr $s]] eq $s}}]
} {{1 1 1 1 1 1} {1 1 1 1 1}}

test liberty-2.4 {expression parser: bad strings are errors} {
    lmap s {{(A * B} {A +} {A ) B} {} {A * # B}} {
	list [catch {::clash::liberty::parseExpr $s} m o] [lrange [dict get $o -errorcode] 0 3]
    }
} [lrepeat 5 {1 {CLASH LIBERTY EXPR PARSE}}]

test liberty-2.5 {expression printer: unknown operator and bad operand count are errors} {
    lmap a {{nand A B} {and A} {not A B} {or A}} {
	list [catch {::clash::liberty::expr $a} m o] [lrange [dict get $o -errorcode] 0 3]
    }
} [lrepeat 4 {1 {CLASH LIBERTY EXPR BAD}}]

#
# 3. The kit's SEQ RVT TT library
#

test liberty-3.1 {kit SEQ RVT TT: read in a few seconds, 33 cells, DFFHQNx1 present} {
    set t0 [clock milliseconds]
    set ::libtest::kit [::clash::liberty::read [::clashtest::kit seqlib-R-TT]]
    set ms [expr {[clock milliseconds] - $t0}]
    list [expr {$ms < 5000}] [llength [::clash::liberty::cells $::libtest::kit]] \
	[expr {"DFFHQNx1_ASAP7_75t_R" in [::clash::liberty::cells $::libtest::kit]}]
} {1 33 1}

test liberty-3.2 {kit header: units, voltage, temperature, process, thresholds as the file says} {
    set h [::clash::liberty::header [::clashtest::kit seqlib-R-TT]]
    set lib [dict get $h library]
    set oc [lindex [::clash::liberty::find $lib operating_conditions] 0]
    set thr {}
    foreach k {input_threshold_pct_rise input_threshold_pct_fall
	output_threshold_pct_rise output_threshold_pct_fall
	slew_lower_threshold_pct_rise slew_lower_threshold_pct_fall
	slew_upper_threshold_pct_rise slew_upper_threshold_pct_fall} {
	lappend thr [::clash::liberty::get $lib $k]
    }
    list [::clash::liberty::get $lib time_unit] \
	[::clash::liberty::get $lib capacitive_load_unit] \
	[::clash::liberty::get $lib voltage_unit] \
	[::clash::liberty::get $lib current_unit] \
	[::clash::liberty::get $lib leakage_power_unit] \
	[::clash::liberty::get $lib pulling_resistance_unit] \
	[::clash::liberty::get $lib nom_voltage] \
	[::clash::liberty::get $lib nom_temperature] \
	[::clash::liberty::get $lib nom_process] \
	[::clash::liberty::getAll $lib voltage_map] \
	[lindex $oc 1] [::clash::liberty::get $oc voltage] \
	[::clash::liberty::get $oc temperature] [::clash::liberty::get $oc process] \
	[::clash::liberty::get $lib default_operating_conditions] \
	[::clash::liberty::get $lib delay_model] $thr \
	[::clash::liberty::get $lib slew_derate_from_library] \
	[lmap p [dict get $h pg_pins] {list [lindex $p 1] [::clash::liberty::get $p pg_type]}] \
	[dict get $h templates delay_template_7x7 variables] \
	[llength [::clash::liberty::find $lib lu_table_template]]
} {1ps {1 ff} 1V 1mA 1pW 1kohm 0.7 25 1 {{VDD 0.7} {VSS 0} {GND 0}} PVT_0P7V_25C 0.7 25 1 PVT_0P7V_25C table_lookup {50 50 50 50 10 10 90 90} 1 {{VDD primary_power} {VSS primary_ground}} {input_net_transition total_output_net_capacitance} 0}

test liberty-3.3 {kit header: the same values found in the raw text by pattern} {
    set raw [::libtest::slurp [::clashtest::kit seqlib-R-TT]]
    set h [dict get [::clash::liberty::header [::clashtest::kit seqlib-R-TT]] library]
    set out {}
    foreach k {time_unit nom_voltage nom_temperature nom_process
	input_threshold_pct_rise slew_lower_threshold_pct_fall slew_upper_threshold_pct_rise} {
	regexp "\n *$k : \"?(\[^\";\]+)\"?;" $raw -> v
	lappend out [expr {$v eq [::clash::liberty::get $h $k]}]
    }
    regexp {capacitive_load_unit \(([^)]*)\)} $raw -> clu
    lappend out [expr {[string map {, " "} $clu] eq [::clash::liberty::get $h capacitive_load_unit]}]
} {1 1 1 1 1 1 1 1}

test liberty-3.4 {kit DFFHQNx1: ff group, output function, a 7x7 table read as numbers} {
    set c [::clash::liberty::cell $::libtest::kit DFFHQNx1_ASAP7_75t_R]
    set ff [lindex [::clash::liberty::find $c ff] 0]
    set qn [lindex [::clash::liberty::find $c {{pin QN}}] 0]
    set rise [lindex [::clash::liberty::find $qn {timing cell_rise}] 0]
    set t [::clash::liberty::table $rise $::libtest::kit]
    list [lindex $ff 1] [::clash::liberty::parseExpr [::clash::liberty::get $ff clocked_on]] \
	[::clash::liberty::parseExpr [::clash::liberty::get $ff next_state]] \
	[::clash::liberty::get $qn function] \
	[llength [dict get $t index_1]] [llength [dict get $t index_2]] \
	[llength [dict get $t values]] \
	[expr {[::clash::liberty::interp $t [lindex [dict get $t index_1] 2] [lindex [dict get $t index_2] 3]] == [lindex [dict get $t values] 2 3]}]
} {{IQN IQNN} CLK {not D} IQN 7 7 7 1}

test liberty-3.5 {kit library written again reads back equal} {
    set d [::clashtest::tmpdir liberty-3]
    set f [::libtest::put [file join $d kit-rewritten.lib] [::clash::liberty::write $::libtest::kit]]
    expr {[::clash::liberty::read $f] eq $::libtest::kit}
} 1

test liberty-3.6 {kit library as the writer writes it: OpenSTA reads it without a problem} {
    ::clash::liberty::staRead [file join $::clashTop build test liberty-3 kit-rewritten.lib] \
	-dir [file join $::clashTop build test liberty-3 sta]
} {}

test liberty-3.7 {a scalar table without a template index, from the kit} {
    set c [::clash::liberty::cell $::libtest::kit DFFHQNx1_ASAP7_75t_R]
    set g [lindex [::clash::liberty::find $c {{pin CLK} internal_power rise_power}] 0]
    list [lindex $g 1] [::clash::liberty::table $g $::libtest::kit]
} {scalar {values 0}}

#
# 4. Table look-up, the way OpenSTA does it
#
# Table: index_1 {10 20 40}, index_2 {1 3 7}, rows
#   10: 1 2 4
#   20: 3 7 8
#   40: 6 9 15
# Every corner of every cell differs.  Values below are worked out from:
# v = (1-a)(1-b) y00 + a(1-b) y10 + a b y11 + (1-a) b y01, with a, b the
# fractions along index_1 and index_2 (below 0 or above 1 outside).

set ::libtest::t {index_1 {10 20 40} index_2 {1 3 7} values {{1 2 4} {3 7 8} {6 9 15}}}

test liberty-4.1 {interp: on grid points the table's own values} {
    lmap p {{10 1} {20 3} {40 7} {10 7} {40 1}} {::clash::liberty::interp $::libtest::t {*}$p}
} {1.0 7.0 15.0 4.0 6.0}

test liberty-4.2 {interp: off the grid in both axes, first cell (a=0.5 b=0.5 -> 3.25; a=0.2 b=0.25 -> 1.8)} {
    lmap p {{15 2} {12 1.5}} {format %.6f [::clash::liberty::interp $::libtest::t {*}$p]}
} {3.250000 1.800000}

test liberty-4.3 {interp: last interval in both axes (a=0.5 b=0.5 -> 9.75; a=0.25 b=0.75 -> 9.1875)} {
    lmap p {{30 5} {25 6}} {format %.6f [::clash::liberty::interp $::libtest::t {*}$p]}
} {9.750000 9.187500}

test liberty-4.4 {interp: the axes are not interchangeable (x1=6 below, x2=25 above)} {
    # i=0 a=-0.4, j=1 b=5.5: 1.4*-4.5*2 + -0.4*-4.5*7 + -0.4*5.5*8 + 1.4*5.5*4
    #   = -12.6 + 12.6 - 17.6 + 30.8 = 13.2; with the axes swapped (25, 6)
    #   the value would be 9.1875 (liberty-4.3)
    format %.6f [::clash::liberty::interp $::libtest::t 6 25]
} 13.200000

test liberty-4.5 {interp: linear extrapolation above, below and mixed} {
    # above both: i=1 a=2, j=1 b=1.5 -> 3.5 - 9 + 45 - 12 = 27.5
    # below both: i=0 a=-0.5, j=0 b=-0.5 -> 2.25 - 2.25 + 1.75 - 1.5 = 0.25
    # below 1, above 2: i=0 a=-0.5, j=1 b=1.5 -> -1.5 + 1.75 - 6 + 9 = 3.25
    lmap p {{60 9} {5 0} {5 9}} {format %.6f [::clash::liberty::interp $::libtest::t {*}$p]}
} {27.500000 0.250000 3.250000}

test liberty-4.6 {interp: 1-D table inside, last interval, above and below} {
    set t1 {index_1 {10 20 40} values {{2 5 6}}}
    lmap x {15 30 50 0} {format %.6f [::clash::liberty::interp $t1 $x]}
} {3.500000 5.500000 6.500000 -1.000000}

test liberty-4.7 {interp: a one-point axis is constant, a scalar table its value} {
    set t1 {index_1 10 index_2 {1 3 7} values {{1 2 4}}}
    list [format %.6f [::clash::liberty::interp $t1 99 5]] \
	[::clash::liberty::interp {values {{42}}} 1 2]
} {3.000000 42}

test liberty-4.8 {table: values that do not fit the indexes are an error} -body {
    ::clash::liberty::table [::clash::liberty::group cell_rise t \
	{{index_1 {1 2} complex} {index_2 {1 2} complex} {values {{1 2} {3}} complex}}]
} -returnCodes error -errorCode {CLASH LIBERTY TABLE SHAPE} -match glob \
    -result {cell_rise: values are 2 rows of 1/2, the indexes want 2 of 2}

#
# 5. Bad input
#

test liberty-5.1 {garbled file: a PARSE error naming file and line} -body {
    set d [::clashtest::tmpdir liberty-5]
    set text [::libtest::slurp [::clashtest::case dff_test.lib]]
    # line 57 of the test library is "    area : 0.3;"; make it "area 0.3;"
    set file [::libtest::put [file join $d garbled.lib] [string map {{area : 0.3;} {area 0.3;}} $text]]
    list [catch {::clash::liberty::read $file} m o] [dict get $o -errorcode] \
	[string match "$file:*: \"0.3\" where*" $m]
} -result [list 1 [list CLASH LIBERTY PARSE [file join $::clashTop build test liberty-5 garbled.lib] 57] 1]

test liberty-5.2 {truncated file (the test library cut in the middle) is an error} -body {
    set d [::clashtest::tmpdir liberty-5]
    set lines [split [::libtest::slurp [::clashtest::case dff_test.lib]] \n]
    set file [::libtest::put [file join $d trunc.lib] [join [lrange $lines 0 99] \n]]
    list [catch {::clash::liberty::read $file} m o] [lrange [dict get $o -errorcode] 0 2] \
	[string match "*truncated*" $m]
} -result {1 {CLASH LIBERTY PARSE} 1}

test liberty-5.3 {kit file cut at a line end, and in the middle of a string: errors} -body {
    set d [::clashtest::tmpdir liberty-5]
    set raw [::libtest::slurp [::clashtest::kit seqlib-R-TT]]
    set lines [split $raw \n]
    set f1 [::libtest::put [file join $d kit-trunc1.lib] [join [lrange $lines 0 19999] \n]]
    set f2 [::libtest::put [file join $d kit-trunc2.lib] [string range $raw 0 [expr {[string length $raw] / 2}]]]
    list [catch {::clash::liberty::read $f1} m1 o1] [lrange [dict get $o1 -errorcode] 0 2] \
	[string match "*the file ends inside group *truncated*" $m1] \
	[catch {::clash::liberty::read $f2} m2 o2] [lrange [dict get $o2 -errorcode] 0 2] \
	[string match "*unterminated string*" $m2]
} -result {1 {CLASH LIBERTY PARSE} 1 1 {CLASH LIBERTY PARSE} 1}

test liberty-5.4 {unterminated string, stray character, text after the library, empty file} {
    set d [::clashtest::tmpdir liberty-5]
    set out {}
    foreach {name text} {
	str {library (a) {
  time_unit : "1ps;
}
}
	stray {library (a) {
  time_unit : 1ps; /
}
}
	after {library (a) {
}
library (b) {
}
}
	empty {}
    } {
	set f [::libtest::put [file join $d $name.lib] $text]
	catch {::clash::liberty::read $f} m o
	lappend out [lrange [dict get $o -errorcode] 0 3]
    }
    set out
} [list [list CLASH LIBERTY PARSE [file join $::clashTop build test liberty-5 str.lib]] \
       [list CLASH LIBERTY PARSE [file join $::clashTop build test liberty-5 stray.lib]] \
       [list CLASH LIBERTY PARSE [file join $::clashTop build test liberty-5 after.lib]] \
       [list CLASH LIBERTY PARSE [file join $::clashTop build test liberty-5 empty.lib]]]

test liberty-5.5 {missing file: an OPEN error} -body {
    ::clash::liberty::read [file join $::clashTop build test liberty-5 no-such.lib]
} -returnCodes error -errorCode {CLASH LIBERTY OPEN *} -match glob \
    -result {*no-such.lib: cannot read Liberty file}

test liberty-5.6 {header of a library without units is an error} -body {
    set d [::clashtest::tmpdir liberty-5]
    set f [::libtest::put [file join $d nohead.lib] [::clash::liberty::write [::libtest::sample]]]
    ::clash::liberty::header $f
} -returnCodes error -errorCode {CLASH LIBERTY HEADER MISSING *} -match glob \
    -result {*nohead.lib: the library header has no *}

#
# 6. Merging
#

# ::libtest::second --
#	The test library with its cell renamed, written to dir/name.lib.
proc ::libtest::second {dir name cellName {map {}}} {
    set text [::libtest::slurp [::clashtest::case dff_test.lib]]
    set text [string map [list DFFHQNx1_ASAP7_75t_R $cellName {*}$map] $text]
    return [::libtest::put [file join $dir $name.lib] $text]
}

test liberty-6.1 {merge two small libraries: first header, both cells; OpenSTA reads the result} {
    set d [::clashtest::tmpdir liberty-6]
    set a [::clashtest::case dff_test.lib]
    set b [::libtest::second $d b DFFHQNx2_TEST {library\ (clash_dff_test) {library (other_name)}}]
    set out [::clash::liberty::mergeFiles [file join $d merged.lib] merged_lib [list $a $b]]
    set m [::clash::liberty::read $out]
    set ta [::clash::liberty::read $a]
    list [lindex $m 1] [::clash::liberty::cells $m] \
	[expr {[lindex $m 2] eq [lindex $ta 2]}] \
	[expr {[::clash::liberty::cell $m DFFHQNx2_TEST] eq [::clash::liberty::cell [::clash::liberty::read $b] DFFHQNx2_TEST]}] \
	[llength [::clash::liberty::find $m lu_table_template]] \
	[::clash::liberty::staRead $out -dir [file join $d sta]]
} {merged_lib {DFFHQNx1_ASAP7_75t_R DFFHQNx2_TEST} 1 1 2 {}}

test liberty-6.2 {merge: a cell in two files is an error, and no output is written} -body {
    set d [::clashtest::tmpdir liberty-6]
    set b [::libtest::second $d b DFFHQNx1_ASAP7_75t_R]
    list [catch {::clash::liberty::mergeFiles [file join $d m.lib] m [list [::clashtest::case dff_test.lib] $b]} m o] \
	[lrange [dict get $o -errorcode] 0 4] [file exists [file join $d m.lib]]
} -result {1 {CLASH LIBERTY MERGE DUPLICATE DFFHQNx1_ASAP7_75t_R} 0}

test liberty-6.3 {merge: a header that differs is an error} -body {
    set d [::clashtest::tmpdir liberty-6]
    set b [::libtest::second $d b OTHER {{time_unit : "1ps"} {time_unit : "1ns"}}]
    ::clash::liberty::merge m [list [::clashtest::case dff_test.lib] $b]
} -returnCodes error -errorCode {CLASH LIBERTY MERGE HEADER *} -match glob \
    -result {merge: the header of *b.lib differs from that of *dff_test.lib}

# ::libtest::gridded --
#	The test library with its cell renamed, a default_max_transition of
#	dmt (none where empty), and where given its delay template delay_3x3
#	renamed (tmpl: the new name, used by the cell's tables too) or given
#	another index_2 (idx2: "1, 4, 8" for "1, 4, 16").
proc ::libtest::gridded {dir name cellName dmt {tmpl {}} {idx2 {}}} {
    set map [list DFFHQNx1_ASAP7_75t_R $cellName]
    if {$dmt ne ""} {
	lappend map {  slew_derate_from_library : 1;} "  slew_derate_from_library : 1;\n  default_max_transition : $dmt;"
    }
    if {$tmpl ne ""} {lappend map delay_3x3 $tmpl}
    set text [string map $map [::libtest::slurp [::clashtest::case dff_test.lib]]]
    if {$idx2 ne ""} {
	set at [string first "lu_table_template (delay_3x3)" $text]
	set i [string first {index_2 ("1, 4, 16")} $text $at]
	set text [string replace $text $i [expr {$i + 19}] "index_2 (\"$idx2\")"]
    }
    return [::libtest::put [file join $dir $name.lib] $text]
}

test liberty-6.5 {merge: cells on two grids keep both templates; default_max_transition is the least of the files', in either order} -body {
    set d [::clashtest::tmpdir liberty-6]
    set a [::libtest::gridded $d a A_TEST 320]
    set b [::libtest::gridded $d b B_TEST 160 delay_other]
    set out {}
    foreach files [list [list $a $b] [list $b $a]] {
	set m [::clash::liberty::merge m $files]
	lappend out [::clash::liberty::get $m default_max_transition] \
	    [lsort [lmap g [::clash::liberty::find $m lu_table_template] {lindex $g 1 0}]]
    }
    set f [::clash::liberty::mergeFiles [file join $d ab.lib] m [list $a $b]]
    lappend out [::clash::liberty::staRead $f -dir [file join $d sta]]
} -result {160 {constraint_3x3 delay_3x3 delay_other} 160 {constraint_3x3 delay_3x3 delay_other} {}}

test liberty-6.6 {merge: one template name with two contents is an error} -body {
    set d [::clashtest::tmpdir liberty-6]
    set a [::libtest::gridded $d a A_TEST 320]
    set b [::libtest::gridded $d b B_TEST 320 {} "1, 4, 8"]
    ::clash::liberty::merge m [list $a $b]
} -returnCodes error -errorCode {CLASH LIBERTY MERGE GROUP *} -match glob \
    -result {merge: lu_table_template delay_3x3 in *b.lib differs from the one of the same name before it}

test liberty-6.7 {merge: default_max_transition in some files and not others is an error} -body {
    set d [::clashtest::tmpdir liberty-6]
    set a [::libtest::gridded $d a A_TEST 320]
    set b [::libtest::gridded $d b B_TEST {}]
    ::clash::liberty::merge m [list $a $b]
} -returnCodes error -errorCode {CLASH LIBERTY MERGE HEADER default_max_transition} -match glob \
    -result {merge: default_max_transition is in 1 of the 2 files}

test liberty-6.4 {merge: no files is an error} -body {
    ::clash::liberty::merge m {}
} -returnCodes error -errorCode {CLASH LIBERTY MERGE EMPTY} -match glob \
    -result {merge: no Liberty files given}

#
# 7. A library built with the constructors on the kit's header
#

# Yosys's dfflibmap finds a flop's outputs only where the function names
# a state variable of the ff group as it stands (IQN, not "!IQ"); with
# "!IQ" this case fails the Yosys gate.
test liberty-7.1 {kit header + own template + a cell from the constructors: OpenSTA and Yosys take it} {
    set L ::clash::liberty
    set d [::clashtest::tmpdir liberty-7]
    set h [${L}::header [::clashtest::kit seqlib-R-TT]]
    set tmpl [${L}::group lu_table_template clash_delay_2x2 [list \
	[${L}::attr variable_1 input_net_transition] \
	[${L}::attr variable_2 total_output_net_capacitance] \
	[${L}::complex index_1 {10 80}] [${L}::complex index_2 {1 8}]]]
    set tab {}
    foreach {name rows} {cell_rise {{40 60} {55 75}} rise_transition {{12 40} {14 42}}
			 cell_fall {{38 55} {50 67}} fall_transition {{10 33} {12 35}}} {
	lappend tab [${L}::tableGroup $name clash_delay_2x2 {10 80} {1 8} $rows]
    }
    set timing [${L}::group timing {} [list [${L}::attr related_pin CLK] \
	[${L}::attr timing_type rising_edge] [${L}::attr timing_sense non_unate]] $tab]
    set pins [list \
	[${L}::group pin CLK [list [${L}::attr direction input] [${L}::attr clock true] \
	    [${L}::attr capacitance 0.5]]] \
	[${L}::group pin D [list [${L}::attr direction input] [${L}::attr capacitance 0.6]]] \
	[${L}::group pin QN [list [${L}::attr direction output] \
	    [${L}::attr function [${L}::expr IQN]]] [list $timing]]]
    set ff [${L}::group ff {IQ IQN} [list [${L}::attr clocked_on [${L}::expr CLK]] \
	[${L}::attr next_state [${L}::expr D]]]]
    set cell [${L}::group cell TESTFF_CLASH [list [${L}::attr area 0.3]] \
	[concat [dict get $h pg_pins] [list $ff] $pins]]
    set lib [${L}::addChild [${L}::addChild [dict get $h library] $tmpl] $cell]
    set lib [lreplace $lib 1 1 clash_built]
    set f [::libtest::put [file join $d built.lib] [${L}::write $lib "built by liberty-7.1"]]
    set r [${L}::yosysMap $f [::clashtest::case shift4.v] shift4 -dir [file join $d yosys]]
    list [${L}::staRead $f -dir [file join $d sta]] [dict get $r mapped] [${L}::yosysProblems $r] \
	[expr {[${L}::read $f] eq $lib}]
} {{} 4 {} 1}

cleanupTests
