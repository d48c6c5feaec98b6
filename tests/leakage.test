# ----------------------------------------------------------------------
# leakage.test  The macro's leakage sum and refused input
# ----------------------------------------------------------------------
#
# The case Liberty below and tests/cases/leakage_kit.csv, summed over
# the parts of the committed schematic, give this hand result in pW.
#
#   Latches              256 x 1                              256
#   Read selects, off    240 x 2                              480
#   Read selects, on     16 x 10                              160
#   Gates                24 x 4                                96
#   Write drivers        16 x 8                               128
#   Row NANDs            16 x 16 / 16, both inputs high         16
#   Row inverters        16 x 16 / 16, input low               16
#   Output inverters     16 x 16 / 2, input low                128
#   Predecoders          3 x 4 + 6 x 2 + 3 x 1                  27
#   Group enables        8 + 2 x 4 + 2, WE low                 18
#   Total                                                    1325

package require tcltest
namespace import ::tcltest::*

set root      [file dirname [file dirname [file normalize [info script]]]]
set generator [file join $root doc leakage.tcl]
set leakage_cases   [file join $root tests cases]
set leakage_scratch [file join $root build tests leakage]
file delete -force $leakage_scratch
file mkdir $leakage_scratch

proc leakage_run {args} {
    set status [catch {exec tclsh $::generator {*}$args 2>@1} output]
    regsub {\nchild process exited abnormally$} $output "" output
    list $status $output
}

proc leakage_read {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

proc leakage_write {name text} {
    set path [file join $::leakage_scratch $name]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

test leakage-committed "the committed page is the generator's from the committed inputs and the run's values" -body {
    set committed [leakage_read [file join $root doc leakage.rst]]
    if {![regexp {The measured figure comes from the run '([^']+)'} $committed -> run]} {
        error "doc/leakage.rst names no measured run"
    }
    set out [file join $leakage_scratch leakage.rst]
    lassign [leakage_run -values [file join $root tests fixtures macro_values.csv] -run $run -out $out] status
    list $status [expr {[leakage_read $out] eq $committed}]
} -result {0 1}

# A case Liberty of the four cells with one state each where they rest
# and one where they do not: the sum counts only the resting ones.
set case {library (case) {
    leakage_power_unit : "1nW";
    /* run: case run 5 */
    cell (sumac_lf__latch_1)    { leakage_power () { value : 0.001; when : "D&!GATE&GATE_N&!Q_N"; }
                                  leakage_power () { value : 0.100; when : "D&GATE&!GATE_N"; } }
    cell (sumac_lf__readsel_1)  { leakage_power () { value : 0.002; when : "A&!S&S_N"; }
                                  leakage_power () { value : 0.010; when : "A&S&!S_N"; } }
    cell (sumac_lf__wordgate_4) { leakage_power () { value : 0.004; when : "!CLK&GATE&!GCLK"; }
                                  leakage_power () { value : 0.200; when : "CLK&GATE&GCLK"; } }
    cell (sumac_lf__writedrv_2) { leakage_power () { value : 0.008; when : "!CLK&D&Q_N"; }
                                  leakage_power () { value : 0.300; when : "CLK&D&Q_N"; } }
}}
set leakage_liberty [leakage_write case.lib \
    [string map {"/* run: case run 5 */" "/*\n * run: case run 5\n */"} $case]]
set leakage_kit [file join $leakage_cases leakage_kit.csv]

# leakage_case: the generator on the case Liberty and the given kit
# figures, with more options
proc leakage_case {name kit args} {
    set out [file join $::leakage_scratch $name.rst]
    lassign [leakage_run -liberty $::leakage_liberty -kit $kit -out $out {*}$args] status output
    if {$status} {
        return [list $status $output]
    }
    list $status [leakage_read $out]
}

# leakage_kit_case: the case kit figures changed by a string map
proc leakage_kit_case {name map} {
    leakage_write $name.csv [string map $map [leakage_read $::leakage_kit]]
}

# ---------------- Sum ----------------

test leakage-sum "each part counts its resting states, times its count" -body {
    lassign [leakage_case sum $leakage_kit] status text
    list $status [regexp {\nTotal\s+(\S+)} $text -> total] $total
} -result {0 1 1.325}

test leakage-parts "each periphery part weighs its states by the odds at rest" -body {
    lassign [leakage_case parts $leakage_kit] status text
    lmap label {"Row NANDs" "Row inverters" "Output inverters" "Group enables, and4bb_1" "Group enables, and3b_1"} {
        regexp "\n$label\\s+(\\d+)\\s+(\\S+)" $text -> count each
        list $count $each
    }
} -result {{16 1.00} {16 1.00} {16 8.00} {1 8.00} {2 4.00}}

test leakage-gates "the gates are counted in the schematic, data, group and word" -body {
    lassign [leakage_case gates $leakage_kit] status text
    regexp {\nData, group and word gates, clock low\s+(\d+)} $text -> count
    set count
} -result 24

test leakage-runs "the page names the runs of both sets of figures" -body {
    lassign [leakage_case runs $leakage_kit] status text
    string match "*from the run 'case run 5' and the stand-ins' from the run 'case kit run'.*" $text
} -result 1

test leakage-measured "a run's measured leakage is set beside the total" -body {
    lassign [leakage_case measured $leakage_kit -values [file join $leakage_cases energy_values.csv] \
        -run "case values"] status text
    list $status [regexp {\nMeasured\s+8.500\n} $text] [regexp {\nMeasured less the total\s+7.175\n} $text] \
        [string match "*comes from the run 'case values'.*" $text]
} -result {0 1 1 1}

# ---------------- Refused input ----------------

test leakage-no-resting-state "a cell with no state where it rests fails" -body {
    set lacking [leakage_write lacking.lib [string map {"!CLK&GATE&!GCLK" "CLK&!GATE&!GCLK" \
        "/* run: case run 5 */" "/*\n * run: case run 5\n */"} $case]]
    leakage_run -liberty $lacking -kit $leakage_kit -out [file join $leakage_scratch lacking.rst]
} -match glob -result {1 {leakage.tcl: sumac_lf__wordgate_4 has no state matching !CLK*}}

test leakage-missing-cell "a Liberty without one of the cells fails naming it" -body {
    leakage_run -liberty [file join $root tests cases liberty_fragment.lib] -kit $leakage_kit \
        -out [file join $leakage_scratch fragment.rst]
} -match glob -result {1 {leakage.tcl: *}}

test leakage-kit-state "kit figures without a state at rest fail" -body {
    leakage_case state [leakage_kit_case state {"sky130_fd_sc_hd__nand2_2,A=0 B=1,0\n" ""}]
} -result {1 {leakage.tcl: sky130_fd_sc_hd__nand2_2: the states at rest cover 0.8125 of the odds, not all}}

test leakage-kit-cell "kit figures without a stand-in fail naming it" -body {
    leakage_case cell [leakage_kit_case cell {sky130_fd_sc_hd__nor2b_1 sky130_fd_sc_hd__nor2b_2}]
} -result {1 {leakage.tcl: the kit figures hold no sky130_fd_sc_hd__nor2b_1}}

test leakage-kit-garbled "a kit figure that is not a number fails" -body {
    leakage_case garbled [leakage_kit_case garbled {"sky130_fd_sc_hd__inv_2,A=1,0" "sky130_fd_sc_hd__inv_2,A=1,0.1.2"}]
} -match glob -result {1 {leakage.tcl: *line 47: leakage '0.1.2' is not a number}}

test leakage-kit-fields "a kit line of the wrong length fails" -body {
    leakage_case fields [leakage_kit_case fields {"sky130_fd_sc_hd__inv_2,A=1,0" "sky130_fd_sc_hd__inv_2,0"}]
} -match glob -result {1 {leakage.tcl: *line 47 has 2 fields, not 3}}

test leakage-kit-state-name "a kit state that does not set its inputs fails" -body {
    leakage_case name [leakage_kit_case name {"sky130_fd_sc_hd__inv_2,A=1,0" "sky130_fd_sc_hd__inv_2,A=high,0"}]
} -result {1 {leakage.tcl: sky130_fd_sc_hd__inv_2: state 'A=high' is not a list of PIN=LEVEL}}

test leakage-kit-run "kit figures that name no run fail" -body {
    leakage_case run [leakage_kit_case run {"# run: case kit run" "#"}]
} -match glob -result {1 {leakage.tcl: *names no run}}

test leakage-kit-absent "missing kit figures fail" -body {
    leakage_case absent [file join $leakage_scratch absent.csv]
} -match glob -result {1 {leakage.tcl: *absent.csv: no such file}}

test leakage-values-absent "a missing values file fails" -body {
    leakage_case values_absent $leakage_kit -values [file join $leakage_scratch absent.csv] -run "case values"
} -match glob -result {1 {leakage.tcl: *absent.csv: no such file}}

test leakage-values-garbled "a garbled values file fails" -body {
    set values [leakage_write garbled.csv [string map {8.5 8.x5} [leakage_read [file join $leakage_cases energy_values.csv]]]]
    leakage_case values_garbled $leakage_kit -values $values -run "case values"
} -match glob -result {1 {leakage.tcl: *line 5: value '8.x5' is not a number}}

test leakage-values-row "a values file without the leakage row fails" -body {
    set values [leakage_write no_row.csv [string map {leakage, energy,} [leakage_read [file join $leakage_cases energy_values.csv]]]]
    leakage_case values_row $leakage_kit -values $values -run "case values"
} -match glob -result {1 {leakage.tcl: *row leakage has no value at tt_025C_1v80}}

test leakage-values-run "a values file without a run's name is refused and writes nothing" -body {
    set out [file join $leakage_scratch values_run.rst]
    list {*}[leakage_run -liberty $leakage_liberty -kit $leakage_kit -out $out \
        -values [file join $leakage_cases energy_values.csv]] [file exists $out]
} -result {1 {leakage.tcl: -values and -run go together} 0}

cleanupTests
