# ----------------------------------------------------------------------
# leakage.test  The array's leakage sum and refused input
# ----------------------------------------------------------------------

package require tcltest
namespace import ::tcltest::*

set root      [file dirname [file dirname [file normalize [info script]]]]
set generator [file join $root doc leakage.tcl]
set leakage_scratch [file join $root build tests leakage]
file delete -force $leakage_scratch
file mkdir $leakage_scratch

proc leakage_run {args} {
    list [catch {exec tclsh $::generator {*}$args 2>@1} output] $output
}

proc leakage_read {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

test leakage-committed "the committed page is the generator's from the committed tt Liberty" -body {
    set out [file join $leakage_scratch leakage.rst]
    lassign [leakage_run [file join $root lib sumac_lf__tt_025C_1v80.lib] $out] status
    list $status [expr {[leakage_read $out] eq [leakage_read [file join $root doc leakage.rst]]}]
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

test leakage-sum "each part counts its resting states, times its count" -body {
    set channel [open [file join $leakage_scratch case.lib] w]
    puts $channel [string map {"/* run: case run 5 */" "/*\n * run: case run 5\n */"} $case]
    close $channel
    set out [file join $leakage_scratch case.rst]
    lassign [leakage_run [file join $leakage_scratch case.lib] $out] status output
    set text [leakage_read $out]
    list $status [regexp {Total of the cells built\s+(\S+)} $text -> total] $total
} -result {0 1 1.108}

test leakage-no-resting-state "a cell with no state where it rests fails" -body {
    set channel [open [file join $leakage_scratch lacking.lib] w]
    puts $channel [string map {"!CLK&GATE&!GCLK" "CLK&!GATE&!GCLK" "/* run: case run 5 */" "/*\n * run: case run 5\n */"} $case]
    close $channel
    leakage_run [file join $leakage_scratch lacking.lib] [file join $leakage_scratch lacking.rst]
} -match glob -result {1 {leakage.tcl: sumac_lf__wordgate_4 has no state matching !CLK*}}

test leakage-missing-cell "a Liberty without one of the cells fails naming it" -body {
    leakage_run [file join $root tests cases liberty_fragment.lib] [file join $leakage_scratch fragment.rst]
} -match glob -result {1 {leakage.tcl: *}}

cleanupTests
