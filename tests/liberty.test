# ----------------------------------------------------------------------
# liberty.test  Liberty reader on the kit, fragments and garbled files
# ----------------------------------------------------------------------

package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tools liberty.tcl]

set cases [file join $root tests cases]
if {![info exists env(PDK_ROOT)]} {
    error "liberty.test: PDK_ROOT is not set"
}
set kit_file [file join $env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd lib sky130_fd_sc_hd__tt_025C_1v80.lib]

proc case {name} {
    liberty::read [file join $::cases $name]
}

proc near {a b} {
    expr {abs($a - $b) < 1e-9}
}

# ---------------- The kit's whole tt Liberty ----------------

set kit_start [clock milliseconds]
set kit [liberty::read $kit_file]
set kit_seconds [expr {([clock milliseconds] - $kit_start) / 1000.0}]
set latch [liberty::cell $kit sky130_fd_sc_hd__dlxtp_1]

test kit-time "the kit's tt Liberty reads in under 20 s" -body {
    expr {$kit_seconds < 20}
} -result 1

test kit-cells "every one of the kit's 428 cells is read" -body {
    llength [liberty::children $kit cell]
} -result 428

test kit-area "dlxtp_1 has its area of 15.0144 um2" -body {
    near [liberty::attribute $latch area] 15.0144
} -result 1

test kit-units "the kit's units are 1 ns, 1 pF and 1 nW" -body {
    list [near [liberty::unit $kit time] 1e-9] [near [liberty::unit $kit capacitance] 1e-12] \
         [near [liberty::unit $kit leakage] 1e-9]
} -result {1 1 1}

test kit-arcs "Q of dlxtp_1 has one arc from D and one rising edge from GATE" -body {
    set q [liberty::pin $latch Q]
    list [llength [liberty::timings $q D combinational]] [llength [liberty::timings $q GATE rising_edge]] \
         [llength [liberty::timings $q GATE combinational]]
} -result {1 1 0}

# ---------------- One cell of the kit's Liberty ----------------

test read-cells-same "one cell read alone equals the same cell read with the whole library" -body {
    set alone [liberty::read_cells $kit_file {sky130_fd_sc_hd__dlxtp_1 sky130_fd_sc_hd__dlclkp_4}]
    set cells [liberty::children $alone cell]
    set table [liberty::table [lindex [liberty::timings [liberty::pin [lindex $cells 0] Q] GATE rising_edge] 0] cell_rise]
    list [lmap cell $cells {liberty::name $cell}] [liberty::point $table 4 4] \
         [near [liberty::unit $alone time] 1e-9] [near [liberty::attribute [lindex $cells 1] area] 21.2704]
} -result {{sky130_fd_sc_hd__dlxtp_1 sky130_fd_sc_hd__dlclkp_4} 0.3710149 1 1}

test read-cells-nokit "a cell the library lacks fails, naming it" -body {
    liberty::read_cells $kit_file nokit__latch_1
} -returnCodes error -match glob -result "liberty: *sky130_fd_sc_hd__tt_025C_1v80.lib: no cell 'nokit__latch_1'"

test read-cells-unclosed "a cell group that does not close fails" -body {
    liberty::read_cells [file join $cases liberty_open_cell.lib] open
} -returnCodes error -match glob -result "liberty: *liberty_open_cell.lib: the group of cell 'open' does not close"

test kit-delay "GATE to Q cell_rise at point 4 4 is 0.3710149 ns at 0.122474 ns and 0.0089506 pF" -body {
    set table [liberty::table [lindex [liberty::timings [liberty::pin $latch Q] GATE rising_edge] 0] cell_rise]
    set centre [liberty::centre $table]
    list [liberty::point $table 4 4] [dict get $centre value] [dict get $centre x] [dict get $centre y]
} -result {0.3710149 0.3710149 0.122474 0.00895062}

test kit-corner "cell_rise at point 7 1 differs from point 1 7, rows are slews" -body {
    set table [liberty::table [lindex [liberty::timings [liberty::pin $latch Q] D] 0] cell_rise]
    list [liberty::point $table 7 1] [liberty::point $table 1 7]
} -result {0.4078935 1.3282956}

test kit-setup "D's setup to GATE falling, rise_constraint at point 2 2, is 0.1899883 ns" -body {
    set timing [lindex [liberty::timings [liberty::pin $latch D] GATE setup_falling] 0]
    liberty::point [liberty::table $timing rise_constraint] 2 2
} -result 0.1899883

test kit-width "GATE's one-dimensional pulse width at point 2 is 0.8333333 ns" -body {
    set timing [lindex [liberty::timings [liberty::pin $latch GATE] GATE min_pulse_width] 0]
    liberty::point [liberty::table $timing rise_constraint] 2
} -result 0.8333333

# ---------------- Forms the reader must take ----------------

set fragment [case liberty_fragment.lib]
set tables   [liberty::cell $fragment tables]
set output   [liberty::pin $tables Y]
set arc      [lindex [liberty::timings $output A] 0]

test fragment-string "a string keeps the comment and braces inside it" -body {
    liberty::attribute $fragment comment
} -result "a /* comment */ and { brace } inside a string"

test fragment-unquoted "an unquoted value ended by a newline is read" -body {
    liberty::attribute $fragment default_wire_load_mode
} -result top

test fragment-units "units of 1ps, 1 ff, 1pW and 1uA are read" -body {
    list [near [liberty::unit $fragment time] 1e-12] [near [liberty::unit $fragment capacitance] 1e-15] \
         [near [liberty::unit $fragment leakage] 1e-12] [near [liberty::unit $fragment current] 1e-6]
} -result {1 1 1 1}

test fragment-complex "a repeated complex attribute gives its first statement" -body {
    liberty::complex $fragment voltage_map
} -result {VPWR 1.8}

test fragment-one-line "a cell written on one line has its pin" -body {
    liberty::attribute [liberty::pin [liberty::cell $fragment one_line] A] capacitance
} -result 0.002

test fragment-no-arguments "a group with empty parentheses has no arguments" -body {
    dict get $arc arguments
} -result {}

test fragment-related "an arc related to 'A B' is found from B, and C's from C alone" -body {
    list [llength [liberty::timings $output B]] [llength [liberty::timings $output C]] \
         [llength [liberty::timings $output D]]
} -result {1 1 0}

test fragment-default-type "an arc without timing_type is combinational" -body {
    list [llength [liberty::timings $output "" combinational]] \
         [llength [liberty::timings $output "" three_state_enable]]
} -result {1 1}

test fragment-scalar "a scalar table has its one value" -body {
    liberty::point [liberty::table $arc cell_rise]
} -result 0.25

test fragment-one-axis "a one-dimensional table reads along index_1" -body {
    set table [liberty::table $arc cell_fall]
    list [liberty::point $table 1] [liberty::point $table 3] [dict get $table index_1]
} -result {1.0 3.0 {0.1 0.2 0.4}}

test fragment-continued "a table continued over two lines has two rows" -body {
    set table [liberty::table $arc rise_transition]
    list [liberty::point $table 2 3] [liberty::point $table 1 2] [dict get [liberty::centre $table] value]
} -result {23.0 12.0 12.0}

test fragment-point-beyond "a grid point one past the last row or column is an error" -body {
    set table [liberty::table $arc rise_transition]
    list [catch {liberty::point $table 3 1} one] [catch {liberty::point $table 1 4} two] \
         [string match "*no grid point 3 1" $one] [string match "*no grid point 1 4" $two]
} -result {1 1 1 1}

test interpolate-grid "a point on the grid reads its value" -body {
    liberty::interpolate [liberty::table $arc rise_transition] 0.2 0.02
} -result 22.0

test interpolate-between "a point between rows and columns is linear in both" -body {
    near [liberty::interpolate [liberty::table $arc rise_transition] 0.15 0.025] 17.5
} -result 1

test interpolate-edge "the last index point reads, and one just past it fails" -body {
    set table [liberty::table $arc cell_fall]
    list [liberty::interpolate $table 0.4] [catch {liberty::interpolate $table 0.401} message] \
         [string match "*0.401 lies outside the index from 0.1 to 0.4" $message] \
         [catch {liberty::interpolate $table 0.099}]
} -result {3.0 1 1 1}

test middle-points "the middle point of 7, 3, 2 and 1 points is 4, 2, 1 and 1" -body {
    lmap n {7 3 2 1} {liberty::middle $n}
} -result {4 2 1 1}

test unit-garbled "a time unit that is no unit fails naming it" -body {
    liberty::unit [liberty::parse "library (x) \{\n  time_unit : \"1 parsec\";\n\}\n" text.lib] time
} -returnCodes error -result "liberty: library (x) at text.lib:1: unreadable time unit '1 parsec'"

# ---------------- Look-ups that find nothing ----------------

test missing-cell "an absent cell is an error naming it and the file" -body {
    liberty::cell $fragment nothere
} -returnCodes error -match glob -result "liberty: library (fragment) at *liberty_fragment.lib:9 has no cell 'nothere'"

test missing-pin "an absent pin is an error naming the cell" -body {
    liberty::pin $tables Q
} -returnCodes error -match glob -result "*cell (tables) at *:21 has no pin 'Q'"

test missing-attribute "an absent attribute is an error, or its default" -body {
    list [catch {liberty::attribute $tables leakage} message] [string match "*has no attribute 'leakage'" $message] \
         [liberty::attribute $tables leakage 0]
} -result {1 1 0}

test missing-table "an arc without the table is an error" -body {
    liberty::table $arc fall_transition
} -returnCodes error -match glob -result "*has 0 tables fall_transition, not one"

# ---------------- Garbled input ----------------

foreach {name file expected} {
    unclosed     liberty_unclosed.lib      "liberty_unclosed.lib:4: group library (unclosed) is not closed by the end of the file (unbalanced braces)"
    extra-brace  liberty_extra_brace.lib   "liberty_extra_brace.lib:9: '\}' closes no group (unbalanced braces)"
    open-string  liberty_open_string.lib   "liberty_open_string.lib:7: unterminated string"
    no-value     liberty_no_value.lib      "liberty_no_value.lib:7: attribute 'area' has no value"
    open-comment liberty_open_comment.lib  "liberty_open_comment.lib:5: unterminated comment"
} {
    test garbled-$name "a garbled file fails naming the file, line and cause" -body {
        list [catch {case $file} message] [string match "liberty: *$expected" $message]
    } -result {1 1}
}

test garbled-missing-file "a missing file fails naming it" -body {
    liberty::read [file join $cases nothere.lib]
} -returnCodes error -match glob -result "liberty: *nothere.lib: no such file"

test garbled-not-library "a file whose top group is not a library fails" -body {
    liberty::parse "cell (x) \{\n  area : 1;\n\}\n" text.lib
} -returnCodes error -result "liberty: text.lib:4: expected one library group at the top, found cell"

test garbled-no-parenthesis "arguments left open fail at the first token that cannot be one" -body {
    liberty::parse "library (x) \{\n  index_1 (\"1, 2\"\n  area : 1;\n\}\n" text.lib
} -returnCodes error -result "liberty: text.lib:3: unexpected ':' in the arguments of 'index_1'"

set bad [liberty::cell [case liberty_bad_table.lib] tables]
set bad_arc [lindex [liberty::timings [liberty::pin $bad Y] A] 0]

test garbled-number "a table entry that is no number fails naming the table" -body {
    liberty::table $bad_arc cell_rise
} -returnCodes error -match glob -result "liberty: cell_rise (word) at *liberty_bad_table.lib:9: 'x' is not a number"

test garbled-shape "a table with fewer rows than index_1 fails" -body {
    liberty::table $bad_arc cell_fall
} -returnCodes error -match glob -result "*liberty_bad_table.lib:13: values holds 1 rows, and index_1 has 2 points"

cleanupTests
