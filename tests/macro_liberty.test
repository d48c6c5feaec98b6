# ----------------------------------------------------------------------
# macro_liberty.test  Macro Liberty loads, searches and worst picks
# ----------------------------------------------------------------------

package require tcltest
namespace import ::tcltest::*

set macro_liberty_root [file dirname [file dirname [file normalize [info script]]]]
foreach part {corners deck writer loads register} {
    source [file join $macro_liberty_root char $part.tcl]
}
source [file join $macro_liberty_root tools liberty.tcl]
set macro_liberty_cases   [file join $macro_liberty_root tests cases]
set macro_liberty_scratch [file join $macro_liberty_root build tests macro_liberty]
file delete -force $macro_liberty_scratch
file mkdir $macro_liberty_scratch

proc macro_liberty_read {name {design case_slice}} {
    loads::read [file join $::macro_liberty_cases $name] $design
}

# macro_liberty_swapped: the case slice with its two position-named
# data gates listed in the other order
proc macro_liberty_swapped {} {
    set channel [open [file join $::macro_liberty_cases macro_loads_slice.spice]]
    set text [read $channel]
    close $channel
    set path [file join $::macro_liberty_scratch swapped.spice]
    set channel [open $path w]
    puts -nonewline $channel [string map {net_65_145 net_46_285 net_46_285 net_65_145} $text]
    close $channel
    return $path
}

# one read-select S pin of 0.6 fF, one gate a pin
set macro_liberty_pins  {sumac_lf__readsel_1,S 0.0006}
set macro_liberty_gates {sumac_lf__readsel_1,S 1}

# ---------------- Load arithmetic ----------------

# The case netlists' capacitors give select_0 12 fF in the macro, 10 fF
# to ground and 2 fF of coupling, and 1.5 fF in the slice. Two lacking
# pins of 0.6 fF add 1.2 fF, so the extra load is 11.7 fF. Coupling
# counted twice would give 14 fF, and the pins doubled 12.9 fF.
test macro_liberty-load-sum "the extra load on a select line is the sum of the case netlists' capacitors" -body {
    set rows [loads::extra [macro_liberty_read macro_loads_slice.spice] \
        [macro_liberty_read macro_loads_macro.spice case_macro] \
        {{select_0 select_0 sumac_lf__readsel_1 S 2}} $macro_liberty_pins $macro_liberty_gates]
    lmap value [lrange [lindex $rows 0] 2 end] {format %.3f $value}
} -result {12.000 1.500 1.200 11.700}

test macro_liberty-load-coupling "a coupling capacitor counts on both its nets" -body {
    set macro [macro_liberty_read macro_loads_macro.spice case_macro]
    list [format %.1f [expr {[loads::wire $macro select_0] * 1e15}]] \
         [format %.1f [expr {[loads::wire $macro word_clock_0] * 1e15}]]
} -result {12.0 6.0}

test macro_liberty-load-equal "an extra load of exactly zero passes" -body {
    set rows [loads::extra [macro_liberty_read macro_loads_slice.spice] \
        [macro_liberty_read macro_loads_macro.spice case_macro] \
        {{word_clock_0 equal_0 sumac_lf__readsel_1 S 0}} $macro_liberty_pins $macro_liberty_gates]
    format %.3f [lindex $rows 0 5]
} -result 0.000

test macro_liberty-load-negative "an extra load 1 aF below zero fails" -body {
    loads::extra [macro_liberty_read macro_loads_slice.spice] \
        [macro_liberty_read macro_loads_macro.spice case_macro] \
        {{word_clock_0 wide_0 sumac_lf__readsel_1 S 0}} $macro_liberty_pins $macro_liberty_gates
} -returnCodes error -result {loads: net word_clock_0 gets a negative extra load of -0.001 fF}

test macro_liberty-load-gates-more "one lacking pin more than the netlists show fails" -body {
    loads::extra [macro_liberty_read macro_loads_slice.spice] \
        [macro_liberty_read macro_loads_macro.spice case_macro] \
        {{select_0 select_0 sumac_lf__readsel_1 S 3}} $macro_liberty_pins $macro_liberty_gates
} -returnCodes error -result {loads: net select_0 drives 2 more gates in the macro than select_0 in the slice, not the 3 of 3 sumac_lf__readsel_1 pins S}

test macro_liberty-load-gates-fewer "one lacking pin fewer than the netlists show fails" -body {
    loads::extra [macro_liberty_read macro_loads_slice.spice] \
        [macro_liberty_read macro_loads_macro.spice case_macro] \
        {{select_0 select_0 sumac_lf__readsel_1 S 1}} $macro_liberty_pins $macro_liberty_gates
} -returnCodes error -result {loads: net select_0 drives 2 more gates in the macro than select_0 in the slice, not the 1 of 1 sumac_lf__readsel_1 pins S}

test macro_liberty-load-no-net "a net that one netlist lacks fails" -body {
    loads::extra [macro_liberty_read macro_loads_slice.spice] \
        [macro_liberty_read macro_loads_macro.spice case_macro] \
        {{select_1 select_1 sumac_lf__readsel_1 S 2}} $macro_liberty_pins $macro_liberty_gates
} -returnCodes error -match glob -result {loads: *macro_loads_macro.spice has no capacitance on net select_1}

test macro_liberty-flatten "the flattened slice renames ports and carries the loads" -body {
    set text [loads::flatten [file join $macro_liberty_cases macro_loads_slice.spice] case_slice \
        {CLK CK} {{select_0 select_0 12.0 1.5 1.2 11.7}}]
    list [regexp {\nC4 CK VGND 1e-15\n} $text] [regexp {\nCmacro_select_0 select_0 0 11.7000f$} $text] \
        [regexp {\.subckt|\.ends} $text]
} -result {1 1 0}

# 0.6 fF in Liberty less 0.25 fF of the cell's own wire: 0.35 fF.
test macro_liberty-pin-share "a pin's share is its Liberty capacitance less its own wire" -body {
    format %.2f [expr {[loads::pin_share [liberty::read [file join $macro_liberty_cases macro_loads_cell.lib]] \
        sumac_lf__readsel_1 S [macro_liberty_read macro_loads_cell.spice sumac_lf__readsel_1]] * 1e3}]
} -result 0.35

test macro_liberty-pin-share-none "a pin 1 aF smaller than its own wire fails" -body {
    loads::pin_share [liberty::read [file join $macro_liberty_cases macro_loads_cell.lib]] \
        sumac_lf__readsel_1 S_N [macro_liberty_read macro_loads_cell.spice sumac_lf__readsel_1]
} -returnCodes error -result {loads: sumac_lf__readsel_1 pin S_N has no more capacitance in Liberty than its own extracted wire}

# ---------------- Refused netlists ----------------

test macro_liberty-netlist-missing "a missing netlist fails" -body {
    macro_liberty_read no_such_netlist.spice
} -returnCodes error -match glob -result {loads: no netlist *no_such_netlist.spice}

test macro_liberty-netlist-garbled "a capacitor whose value is no number fails" -body {
    macro_liberty_read macro_loads_garbled.spice
} -returnCodes error -match glob -result {loads: *macro_loads_garbled.spice:7: unparsed capacitor 'C0 select_0 VGND 1.5ef'}

test macro_liberty-netlist-open "a subcircuit with no .ends fails" -body {
    macro_liberty_read macro_loads_open.spice
} -returnCodes error -match glob -result {loads: *macro_loads_open.spice: subcircuit case_slice has no .ends}

test macro_liberty-netlist-other "a netlist without the design fails" -body {
    macro_liberty_read macro_loads_macro.spice sumac_lf__rf16x1
} -returnCodes error -match glob -result {loads: *macro_loads_macro.spice holds no subcircuit sumac_lf__rf16x1}

# ---------------- Write clocks of the slice ----------------

test macro_liberty-clocks-order "the unlabelled write clocks are taken left to right" -body {
    loads::slice_write_clocks [macro_liberty_read macro_loads_slice.spice] 3
} -result {write_clock_0 net_46_285_2_955 net_65_145_2_955}

test macro_liberty-clocks-swapped "listed in the other order they come out the same" -body {
    loads::slice_write_clocks [loads::read [macro_liberty_swapped] case_slice] 3
} -result {write_clock_0 net_46_285_2_955 net_65_145_2_955}

test macro_liberty-clocks-count "a group more than the data gates fails" -body {
    loads::slice_write_clocks [macro_liberty_read macro_loads_slice.spice] 4
} -returnCodes error -match glob -result {loads: *: 3 data gate outputs, not 4}

test macro_liberty-clocks-named "a write clock not named by its position fails" -body {
    loads::position gn_b
} -returnCodes error -result {loads: net 'gn_b' is not named by its position as net_X_XXX_Y_YYY}

# ---------------- Bisection ----------------

# The searches run from 1.5 ns to -1.0 ns. Ten halvings leave 2.44 ps,
# past the 2 ps bracket, and eleven leave 1.22 ps.
test macro_liberty-search-steps "a search of 2.5 ns halves eleven times" -body {
    set lines [deck::search "setup WD0 rise" {apply {{offset} {list "* trial at $offset"}}} 1.5e-9 -1.0e-9]
    set steps [lindex [lsearch -inline -glob $lines "repeat *"] 1]
    list $steps [expr {2.5e-9 / pow(2, $steps) <= 2e-12}] [expr {2.5e-9 / pow(2, $steps - 1) <= 2e-12}]
} -result {11 1 0}

proc macro_liberty_results {passes fails bracket} {
    dict create "setup WD0 rise pass_end_passes" $passes "setup WD0 rise fail_end_passes" $fails \
                "setup WD0 rise bracket" $bracket "setup WD0 rise value" 2.5e-10
}

test macro_liberty-bracket-at "a bracket of exactly 2 ps is kept" -body {
    deck::bracketed [macro_liberty_results 1 0 2e-12] "setup WD0 rise" case
} -result 0.25

test macro_liberty-bracket-past "a bracket of 2.01 ps fails" -body {
    deck::bracketed [macro_liberty_results 1 0 2.01e-12] "setup WD0 rise" case
} -returnCodes error -result {case: search 'setup WD0 rise' ended with a bracket of 2.010 ps, wider than 2.0 ps}

test macro_liberty-bracket-open "a search whose failing end passes fails" -body {
    deck::bracketed [macro_liberty_results 1 1 2e-12] "setup WD0 rise" case
} -returnCodes error -result {case: search 'setup WD0 rise' does not bracket its answer (passing end passes, failing end passes)}

test macro_liberty-bracket-missing "a search that printed nothing fails" -body {
    deck::bracketed {} "setup WD0 rise" case
} -returnCodes error -result {case: no measurement 'setup WD0 rise pass_end_passes'}

# ---------------- Worst picks ----------------

test macro_liberty-worst-first "the larger value wins when listed first" -body {
    register::worst {{WA1 0.30} {WA0 0.20}}
} -result {WA1 0.30}

test macro_liberty-worst-second "the larger value wins when listed second" -body {
    register::worst {{WA0 0.20} {WA1 0.30}}
} -result {WA1 0.30}

test macro_liberty-worst-empty "nothing to pick from fails" -body {
    register::worst {}
} -returnCodes error -result {register: no value to take the worst of}

proc macro_liberty_constraints {first second} {
    set results [dict create]
    foreach {pin value} [list WA0 $first WA1 $second] {
        dict set results "hold $pin fall pass_end_passes" 1
        dict set results "hold $pin fall fail_end_passes" 0
        dict set results "hold $pin fall bracket" 1e-12
        dict set results "hold $pin fall value" $value
    }
    register::constraint $results hold fall {WA0 WA1} case
}

test macro_liberty-constraint-orders "the worst bit of a bus is found in either order" -body {
    list [macro_liberty_constraints 1e-10 3e-10] [macro_liberty_constraints 3e-10 1e-10]
} -result {{WA1 0.3} {WA0 0.3}}

test macro_liberty-walk "the read walk makes every RA bit move both ways under both RD edges" -body {
    set moves [register::coverage $register::walk]
    list [llength $moves] [llength [lsort -unique $moves]]
} -result {16 16}

cleanupTests
