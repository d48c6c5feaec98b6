# ----------------------------------------------------------------------
# macro_doc.test  The macro's datasheet and refused input
# ----------------------------------------------------------------------

package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root doc macro.tcl]
set macro_doc_cases   [file join $root tests cases]
set macro_doc_limits  [file join $root signoff macro.limits.toml]
set macro_doc_lef     [file join $root lef sumac_lf__rf16x16.lef]
set macro_doc_values  [file join $macro_doc_cases macro_values_clean.csv]
set macro_doc_scratch [file join $root build tests macro_doc]
file delete -force $macro_doc_scratch
file mkdir $macro_doc_scratch

proc macro_doc_read {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

# macro_doc_variant: a copy of a file with its text mapped
proc macro_doc_variant {path name mapping} {
    set text [macro_doc_read $path]
    set changed [string map $mapping $text]
    if {$changed eq $text} {
        error "macro_doc_variant: the mapping changes nothing in $path"
    }
    set out [file join $::macro_doc_scratch $name]
    set channel [open $out w]
    puts -nonewline $channel $changed
    close $channel
    return $out
}

proc macro_doc_page {{values ""} {lef ""}} {
    if {$values eq ""} {
        set values $::macro_doc_values
    }
    if {$lef eq ""} {
        set lef $::macro_doc_lef
    }
    macro_sheet::page [slice::read_values $values] [slice::read_limits $::macro_doc_limits] \
        [macro_sheet::read_lef $lef sumac_lf__rf16x16] "case run"
}

# ---------------- Figures ----------------

test macro_doc-at-limit "an access equal to the maximum is met" -body {
    regexp {Read access, RA to RD\n     - 3.000\n     - 3 ns\n     - met} [macro_doc_page]
} -result 1

test macro_doc-past-limit "a write energy just past the maximum is unmet" -body {
    regexp {Energy per write\n     - 1.500\n     - 1.5 pJ\n     - unmet} [macro_doc_page]
} -result 1

test macro_doc-area "the area is given against its limit with the LEF's box" -body {
    set page [macro_doc_page]
    list [string match "*86.86 um by 54.88 um, 4766.9 um2 against*" $page] \
         [string match "*the specification's 5000 um2 (met)*" $page]
} -result {1 1}

test macro_doc-ports "the ports come from the LEF, buses with their width and layer" -body {
    set page [macro_doc_page]
    list [regexp {WD\[15:0\]\n     - input\n     - 16\n     - met2} $page] \
         [regexp {RD\[15:0\]\n     - output\n     - 16\n     - met2} $page] \
         [regexp {RA\[3:0\]\n     - input\n     - 4\n     - met3} $page]
} -result {1 1 1}

test macro_doc-run "the page names the run" -body {
    string match "*from the run 'case run'*" [macro_doc_page]
} -result 1

# ---------------- Refused input ----------------

test macro_doc-value-missing "a row without its value fails" -body {
    macro_doc_page [macro_doc_variant $macro_doc_values no_leakage.csv {"leakage,tt_025C_1v80,9.5,nW,layout\n" ""}]
} -returnCodes error -result "row leakage has no value at tt_025C_1v80"

test macro_doc-area-missing "values without the area fail" -body {
    macro_doc_page [macro_doc_variant $macro_doc_values no_area.csv {"macro_area,sumac_lf__rf16x16,4766.9,um2,layout\n" ""}]
} -returnCodes error -result "row macro_area has no value"

test macro_doc-count "an error count that is not whole fails" -body {
    macro_doc_page [macro_doc_variant $macro_doc_values fraction.csv {"errors,tt_025C_1v80,0," "errors,tt_025C_1v80,0.5,"}]
} -returnCodes error -result "count 0.5 is not a whole number"

test macro_doc-lef-pin-missing "a LEF without one RD bit fails" -body {
    macro_doc_page "" [macro_doc_variant $macro_doc_lef no_pin.lef {"PIN RD\[7\]" "PIN RX\[7\]"}]
} -returnCodes error -result "the LEF has no pin RD\[7\]"

test macro_doc-lef-pin-twice "a LEF with a pin twice fails" -body {
    macro_doc_page "" [macro_doc_variant $macro_doc_lef twice.lef {"PIN WE\n" "PIN CLK\n"}]
} -returnCodes error -match glob -result "*pin CLK appears twice"

test macro_doc-lef-size "a LEF whose SIZE does not parse fails" -body {
    macro_doc_page "" [macro_doc_variant $macro_doc_lef size.lef {"SIZE 86.860 BY 54.880 ;" "SIZE 86.860 54.880 ;"}]
} -returnCodes error -match glob -result "*SIZE does not parse"

test macro_doc-lef-other "a LEF of another macro fails" -body {
    macro_doc_page "" [macro_doc_variant $macro_doc_lef other.lef {"MACRO sumac_lf__rf16x16" "MACRO sumac_lf__rf16x8"}]
} -returnCodes error -match glob -result "*no SIZE for macro sumac_lf__rf16x16"

test macro_doc-command "the command refuses a run left unnamed and writes nothing" -body {
    set out [file join $macro_doc_scratch unnamed.rst]
    list [catch {exec tclsh [file join $root doc macro.tcl] $macro_doc_values $macro_doc_limits \
        $macro_doc_lef $out " "} message] [string match "*the run is not named*" $message] [file exists $out]
} -result {1 1 0}

# ---------------- Timing from Liberty ----------------

# macro_doc_liberty: the case Liberty named for a corner, with a run line
proc macro_doc_liberty {name corner {mapping {}}} {
    set base [list "library (\"sumac_lf__rf16x16__case_tt\")" "library (\"sumac_lf__rf16x16__$corner\")" \
        " * A made-up Liberty" " * run: case run at $corner\n * A made-up Liberty"]
    macro_doc_variant [file join $::macro_doc_cases sumac_lf__rf16x16__case_tt.lib] $name \
        [concat $base $mapping]
}

proc macro_doc_timing {libraries} {
    lindex [macro_sheet::timing_rows $libraries] 0
}

# At a slew of 0.1224745 ns, a hair under the grid's 0.1225, and 10 fF,
# RA to RD reads the fall table's 1.244 and CLK to RD its 2.644.
test macro_doc-timing-hand "the delays are the worse edge at the table's point, the checks the worse constraint" -body {
    set rows [macro_doc_timing [list [macro_doc_liberty tt.lib tt_025C_1v80]]]
    lmap row $rows {list [lindex $row 0] [lindex $row 1] [lindex $row 2]}
} -result {{{Read access, RA to RD} 1.244 {not characterised}} {{Write-through, CLK to RD} 2.644 {not characterised}} {{Setup of WA to CLK} 0.312 {not characterised}} {{Setup of WE to CLK} 0.722 {not characterised}} {{Setup of WD to CLK} 0.422 {not characterised}} {{Hold of WA after CLK} 0.352 {not characterised}} {{Hold of WE after CLK} 0.382 {not characterised}} {{Hold of WD after CLK} 0.392 {not characterised}} {{Pulse width of CLK, high} 1.200 {not characterised}} {{Pulse width of CLK, low} 1.300 {not characterised}} {{CLK capacitance} 12.0 {not characterised}}}

test macro_doc-timing-order "the worse edge is found with the rise and fall tables in either order" -body {
    set swapped [macro_doc_liberty swapped.lib tt_025C_1v80 {cell_rise cell_held cell_fall cell_rise}]
    set swapped [macro_doc_variant $swapped swapped_again.lib {cell_held cell_fall}]
    set rows [macro_doc_timing [list $swapped]]
    list [lindex $rows 0 1] [lindex $rows 1 1]
} -result {1.244 2.644}

test macro_doc-timing-corners "three corners fill their columns in order, whatever the order given" -body {
    set rows [macro_doc_timing [list [macro_doc_liberty ff.lib ff_n40C_1v95] \
        [macro_doc_liberty tt.lib tt_025C_1v80] [macro_doc_liberty ss.lib ss_100C_1v60]]]
    lrange [lindex $rows 0] 1 end
} -result {1.244 1.244 1.244 ns}

test macro_doc-timing-twice "two Liberty files at one corner fail" -body {
    macro_doc_timing [list [macro_doc_liberty a.lib tt_025C_1v80] [macro_doc_liberty b.lib tt_025C_1v80]]
} -returnCodes error -match glob -result "*a second Liberty at tt_025C_1v80"

test macro_doc-timing-no-run "a Liberty that names no run fails" -body {
    set path [macro_doc_variant [file join $macro_doc_cases sumac_lf__rf16x16__case_tt.lib] norun.lib \
        [list "library (\"sumac_lf__rf16x16__case_tt\")" "library (\"sumac_lf__rf16x16__tt_025C_1v80\")"]]
    macro_doc_timing [list $path]
} -returnCodes error -match glob -result "*names no run"

test macro_doc-timing-no-arc "a Liberty without the write-through arc fails" -body {
    macro_doc_timing [list [macro_doc_liberty noarc.lib tt_025C_1v80 {rising_edge combinational_rise}]]
} -returnCodes error -match glob -result "*has 0 rising_edge arcs from CLK, not one"

# The case's high pulse table reads 1.1, 1.2 and 1.4 and its low one
# 1.2, 1.3 and 1.5; swapped, the rows swap too.
test macro_doc-pulse-swapped "the high pulse is the rise_constraint and the low one the fall_constraint" -body {
    set swapped [macro_doc_liberty pulse_swapped.lib tt_025C_1v80 \
        {"rise_constraint (\"pulse_3\")" "held_constraint (\"pulse_3\")"}]
    set swapped [macro_doc_variant $swapped pulse_swapped_again.lib \
        {"fall_constraint (\"pulse_3\")" "rise_constraint (\"pulse_3\")" \
         "held_constraint (\"pulse_3\")" "fall_constraint (\"pulse_3\")"}]
    set rows [macro_doc_timing [list $swapped]]
    list [lindex $rows 8 1] [lindex $rows 9 1]
} -result {1.300 1.200}

test macro_doc-pulse-missing "a Liberty without CLK's low pulse width fails" -body {
    macro_doc_timing [list [macro_doc_liberty nopulse.lib tt_025C_1v80 \
        {"fall_constraint (\"pulse_3\")" "fall_power (\"pulse_3\")"}]]
} -returnCodes error -match glob -result "pin (CLK) at *nopulse.lib:* has 0 min_pulse_width fall_constraint tables, not one"

# macro_doc_extra_pulse: the case Liberty with a second high pulse
# group on CLK ahead of its own
proc macro_doc_extra_pulse {name} {
    set group "timing () \{\n                related_pin : \"CLK\";\n                timing_type : \"min_pulse_width\";"
    set extra "timing () \{\n                related_pin : \"CLK\";\n                timing_type : \"min_pulse_width\";\n"
    append extra "                rise_constraint (\"pulse_3\") \{\n                    index_1 (\"0.1225\");\n"
    append extra "                    values (\"0.5000\");\n                \}\n            \}\n            $group"
    macro_doc_liberty $name tt_025C_1v80 [list $group $extra]
}

test macro_doc-pulse-twice "a Liberty with a second min_pulse_width group of a kind fails" -body {
    macro_doc_timing [list [macro_doc_extra_pulse twopulse.lib]]
} -returnCodes error -match glob -result "pin (CLK) at *twopulse.lib:* has 2 min_pulse_width rise_constraint tables, not one"

test macro_doc-timing-missing "a missing Liberty fails" -body {
    macro_doc_timing [list [file join $macro_doc_scratch none.lib]]
} -returnCodes error -match glob -result "*no such file"

test macro_doc-timing-page "without a Liberty the page says that the timing is not tabulated" -body {
    string match "*No Liberty of the macro is given*" [macro_doc_page]
} -result 1

# Second method for the macro's access: the Liberty at tt, from the slice
# with the macro's loads, against macro_readback on the whole extracted
# macro in the run of the fixture. The bench drives RA through buf_2 at
# about 0.08 ns and times the slowest read, so the two agree within 20%,
# and a factor of 2 or an arc read from the wrong table lands outside.
test macro_doc-access-agrees "the Liberty's RA to RD at tt agrees with macro_readback's access within 20%" -body {
    set file [file join $root lib sumac_lf__rf16x16__tt_025C_1v80.lib]
    lassign [macro_sheet::timing $file] corner run figures
    set values [slice::read_values [file join $root tests fixtures macro_values.csv]]
    set measured [lindex [dict get $values macro_access tt_025C_1v80] 0]
    set ratio [expr {[dict get $figures access] / $measured}]
    list $corner [expr {$ratio > 0.8 && $ratio < 1.25}]
} -result {tt_025C_1v80 1}

test macro_doc-committed "the committed page is the generator's on the run's values and the committed Liberty" -body {
    set committed [macro_doc_read [file join $root doc macro.rst]]
    if {![regexp {from the run '([^']+)'} $committed -> run]} {
        error "doc/macro.rst names no run"
    }
    set out [file join $macro_doc_scratch macro.rst]
    set libraries [lsort [glob -nocomplain -directory [file join $root lib] sumac_lf__rf16x16__*.lib]]
    macro_sheet::main [list [file join $root tests fixtures macro_values.csv] $macro_doc_limits \
        $macro_doc_lef $out $run {*}$libraries]
    expr {[macro_doc_read $out] eq $committed}
} -result 1

cleanupTests
