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

# ---------------- Clock pulse searches ----------------

set macro_liberty_cell  {vdd 1.8}
set macro_liberty_slew  0.1224745e-9
set macro_liberty_ramp  [expr {$macro_liberty_slew / 0.6}]

# macro_liberty_pulse_case: one case of register::pulse_cases by key
proc macro_liberty_pulse_case {key} {
    foreach case [register::pulse_cases] {
        if {[lindex $case 0] eq $key} {
            return $case
        }
    }
    error "no pulse case '$key'"
}

# macro_liberty_pulse_lines: the lines of one trial at offset off
# that set a parameter, start a run or judge a word, the judging lines
# of the target and victim alone, with the count of words judged
proc macro_liberty_pulse_lines {key target victim} {
    set lines [register::pulse_trial $::macro_liberty_cell [macro_liberty_pulse_case $key] \
        $::macro_liberty_ramp off]
    concat [lsearch -all -inline -regexp $lines \
        "^(let clock_stop|alterparam CLK_p\[12\]|alterparam CLK_pulse = -?1|alterparam driver|alterparam \\w+_t1 = (?!1\\.01)|tran|let trial_pass = trial_pass & \\(judge_($target|$victim) )"] \
        [llength [lsearch -all -glob $lines "meas tran judge_*"]]
}

# The pulse ranges run from the ramp of 0.204 ns and 3 ns to no pulse.
# Eleven halvings of 3.204 ns leave 1.56 ps, and ten 3.13 ps.
test macro_liberty-pulse-steps "a pulse search of 3.204 ns halves eleven times to its 2 ps bracket" -body {
    set lines [register::pulse_searches $macro_liberty_cell [list [macro_liberty_pulse_case "pulse low WA2 rise"]] \
        $macro_liberty_slew]
    list [lindex [lsearch -inline -glob $lines "repeat *"] 1] [lsearch -inline -glob $lines "let pass_end = *"] \
        [lsearch -inline -glob $lines "let fail_end = *"]
} -result {11 {let pass_end = 3.204124e-09} {let fail_end = 0.000000e+00}}

# A high pulse starts at 2.5 ns with the driver holding 0. WA moves
# from word 15 to word 14 at the hold's end, 2.5 + 0.102 + 0.4 ns;
# every word is judged from 1.5 ns after the 5 ns half period, word 15
# at 1 and word 14 at 0.
test macro_liberty-pulse-high-deck "a high trial pulses CLK from 2.5 ns and judges every word" -body {
    macro_liberty_pulse_lines "pulse high word15 rise" 15 14
} -result [list {alterparam driver = 0} {let clock_stop = 2.500000e-09 + off} {alterparam CLK_pulse = 1} \
    {alterparam CLK_p1 = 2.500000e-09} {alterparam CLK_p2 = $&clock_stop} \
    {alterparam WA0_t1 = 3.002062e-9} {tran 5.8207660913467407e-11 9.500000e-09} \
    {let trial_pass = trial_pass & (judge_14 le 1.800000e-01)} \
    {let trial_pass = trial_pass & (judge_15 ge 1.620000e+00)} 16]

# A low pulse starts at the first edge's fall, 7.5 ns, and CLK falls
# again 5 ns after the longest pulse ends, at 15.704 ns. The driver
# starts at 1, the opposite of the victim's 0 at the first edge. WA0
# moves from the victim, word 0, to the target, word 1, and WD from 0
# to 1, at the first edge's hold end.
test macro_liberty-pulse-low-deck "a low trial writes the victim, then the target at the edge that ends the pulse" -body {
    macro_liberty_pulse_lines "pulse low WA0 rise" 1 0
} -result [list {alterparam driver = 1} {let clock_stop = 7.500000e-09 + off} {alterparam CLK_t1 = 2.5e-9} \
    {alterparam CLK_pulse = -1} {alterparam CLK_p1 = 7.500000e-09} {alterparam CLK_p2 = $&clock_stop} \
    {alterparam WD0_t1 = 3.002062e-9} {alterparam WA0_t1 = 3.002062e-9} \
    {tran 5.8207660913467407e-11 1.770412e-08} \
    {let trial_pass = trial_pass & (judge_0 le 1.800000e-01)} \
    {let trial_pass = trial_pass & (judge_1 ge 1.620000e+00)} 16]

test macro_liberty-pulse-low-contents "a low trial's target holds the opposite of the write, its victim the written value" -body {
    lassign [macro_liberty_pulse_case "pulse low WA3 fall"] key kind direction values target written victim
    list $target $victim $written [lindex $values $target] [lindex $values $victim] [lsort -unique [lreplace $values 0 0]]
} -result {0 8 0 1 0 0}

test macro_liberty-pulse-cases "eight high and eight low cases, each key once" -body {
    set cases [register::pulse_cases]
    list [llength [lsearch -all -index 1 $cases high]] [llength [lsearch -all -index 1 $cases low]] \
        [llength [lsort -unique [lmap case $cases {lindex $case 0}]]]
} -result {8 8 16}

# macro_liberty_pulse_results: the printed results of a pulse search
proc macro_liberty_pulse_results {key value {bracket 1.5e-12} {passes 1} {fails 0}} {
    dict create "$key pass_end_passes" $passes "$key fail_end_passes" $fails \
        "$key bracket" $bracket "$key value" $value
}

# macro_liberty_pulse_decks: two decks, high cases in the first and low
# ones in the second, each case given as {key value}
proc macro_liberty_pulse_decks {high low} {
    set decks {}
    foreach {name items} [list pulses_1 $high pulses_2 $low] {
        set results [dict create]
        foreach item $items {
            set results [dict merge $results [macro_liberty_pulse_results {*}$item]]
        }
        lappend decks "case, deck $name" $results
    }
    return $decks
}

proc macro_liberty_pulse_pair {high low} {
    set cases [list [list "pulse high word0 rise" high] [list "pulse high word15 rise" high] \
        [list "pulse low WA0 rise" low] [list "pulse low WA3 fall" low]]
    register::pulse_widths [macro_liberty_pulse_decks $high $low] $cases case
}

test macro_liberty-pulse-orders "the worst high and low case is found in either order" -body {
    list [macro_liberty_pulse_pair {{"pulse high word0 rise" 4e-10} {"pulse high word15 rise" 5e-10}} \
                                   {{"pulse low WA0 rise" 7e-10} {"pulse low WA3 fall" 6e-10}}] \
         [macro_liberty_pulse_pair {{"pulse high word0 rise" 5e-10} {"pulse high word15 rise" 4e-10}} \
                                   {{"pulse low WA0 rise" 6e-10} {"pulse low WA3 fall" 7e-10}}]
} -result {{high {{pulse high word15 rise} 0.5} low {{pulse low WA0 rise} 0.7}} {high {{pulse high word0 rise} 0.5} low {{pulse low WA3 fall} 0.7}}}

test macro_liberty-pulse-bracket-at "a pulse bracket of exactly 2 ps is kept" -body {
    dict get [macro_liberty_pulse_pair {{"pulse high word0 rise" 4e-10 2e-12} {"pulse high word15 rise" 5e-10}} \
        {{"pulse low WA0 rise" 7e-10} {"pulse low WA3 fall" 6e-10}}] high
} -result {{pulse high word15 rise} 0.5}

test macro_liberty-pulse-bracket-past "a pulse bracket of 2.01 ps fails with its deck named" -body {
    macro_liberty_pulse_pair {{"pulse high word0 rise" 4e-10} {"pulse high word15 rise" 5e-10}} \
        {{"pulse low WA0 rise" 7e-10} {"pulse low WA3 fall" 6e-10 2.01e-12}}
} -returnCodes error -result {case, deck pulses_2: search 'pulse low WA3 fall' ended with a bracket of 2.010 ps, wider than 2.0 ps}

test macro_liberty-pulse-open "a pulse search whose passing end fails stops with its deck named" -body {
    macro_liberty_pulse_pair {{"pulse high word0 rise" 4e-10 1e-12 0 0} {"pulse high word15 rise" 5e-10}} \
        {{"pulse low WA0 rise" 7e-10} {"pulse low WA3 fall" 6e-10}}
} -returnCodes error -result {case, deck pulses_1: search 'pulse high word0 rise' does not bracket its answer (passing end fails, failing end fails)}

test macro_liberty-pulse-missing "a pulse search that no deck printed fails" -body {
    macro_liberty_pulse_pair {{"pulse high word0 rise" 4e-10}} \
        {{"pulse low WA0 rise" 7e-10} {"pulse low WA3 fall" 6e-10}}
} -returnCodes error -result {case: search 'pulse high word15 rise' is printed by 0 decks, not one}

test macro_liberty-pulse-twice "a pulse search that two decks printed fails" -body {
    macro_liberty_pulse_pair {{"pulse high word0 rise" 4e-10} {"pulse high word15 rise" 5e-10}} \
        {{"pulse low WA0 rise" 7e-10} {"pulse low WA3 fall" 6e-10} {"pulse high word0 rise" 4e-10}}
} -returnCodes error -result {case: search 'pulse high word0 rise' is printed by 2 decks, not one}

test macro_liberty-pulse-no-value "a pulse search cut off before its value fails" -body {
    set decks [macro_liberty_pulse_decks {{"pulse high word0 rise" 4e-10}} {}]
    lset decks 1 [dict remove [lindex $decks 1] "pulse high word0 rise value"]
    register::pulse_widths $decks [list [list "pulse high word0 rise" high]] case
} -returnCodes error -result {case, deck pulses_1: no measurement 'pulse high word0 rise value'}

test macro_liberty-pulse-garbled "a garbled pulse result in a log fails" -body {
    set log [file join $macro_liberty_scratch garbled.log]
    set channel [open $log w]
    puts $channel "@ pulse low WA1 rise pass_end_passes = 1\n@ pulse low WA1 rise value = 6.1e-10s"
    close $channel
    deck::parse $log case
} -returnCodes error -match glob -result {case: unparsed line '@ pulse low WA1 rise value = 6.1e-10s' in *garbled.log}

# ---------------- Pulse widths in Liberty ----------------

# macro_liberty_figures: the figures of a cell group on a grid of one
# slew and one load
proc macro_liberty_figures {high low} {
    set figures [dict create area 1.0 leakage 2.0 energy,write 3.0 energy,read 2.0 energy,idle 1.0 \
        read_edges 2 pulse,high $high pulse,low $low]
    foreach pin {CLK WE WA WD RA} {
        dict set figures capacitance,$pin {0.01 0.02}
    }
    foreach pin {WE WA WD} {
        foreach kind {setup hold} {
            foreach direction {rise fall} {
                dict set figures $pin,$kind,$direction 0.1
            }
        }
    }
    foreach kind {access through} {
        dict set figures $kind {rise_delay {{1.0}} rise_slew {{0.2}} fall_delay {{1.1}} fall_slew {{0.3}}}
    }
    return $figures
}

test macro_liberty-pulse-group "CLK carries one min_pulse_width group, high as rise_constraint, low as fall_constraint" -body {
    set lines [register::cell case_macro [macro_liberty_figures 0.61 0.73] {0.1} {0.01} 0.1224745]
    set text [join $lines \n]
    regexp {pin \("CLK"\) \{.*?\n    \}} $text clock
    regexp {timing \(\) \{.*?\n        \}} $clock group
    list [regexp -all {min_pulse_width} $text] [writer::templates [list $lines]] \
        [lmap line [split $group \n] {string trim $line}]
} -result [list 1 {delay_1x1 constraint_1x1 pulse_1 power_input_1} [list \
    "timing () \{" {related_pin : "CLK";} {timing_type : "min_pulse_width";} \
    "rise_constraint (\"pulse_1\") \{" {index_1 ("0.1224745");} {values ("0.6100000");} "\}" \
    "fall_constraint (\"pulse_1\") \{" {index_1 ("0.1224745");} {values ("0.7300000");} "\}" "\}"]]

test macro_liberty-pulse-group-read "the group reads back as CLK's high and low pulse widths" -body {
    set path [file join $macro_liberty_scratch pulse.lib]
    writer::write $path case_macro__tt_025C_1v80 [corner::parse tt_025C_1v80] case "case run" "Case" {} \
        [list [register::types] [register::cell case_macro [macro_liberty_figures 0.73 0.61] {0.1} {0.01} 0.1224745]]
    set clock [liberty::pin [liberty::cell [liberty::read $path] case_macro] CLK]
    set timing [lindex [liberty::timings $clock CLK min_pulse_width] 0]
    lmap kind {rise_constraint fall_constraint} {dict get [liberty::centre [liberty::table $timing $kind]] value}
} -result {0.73 0.61}

test macro_liberty-pulse-group-missing "a cell without a pulse width fails" -body {
    register::cell case_macro [dict remove [macro_liberty_figures 0.61 0.73] pulse,low] {0.1} {0.01} 0.1224745
} -returnCodes error -result {key "pulse,low" not known in dictionary}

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
    set cases {}
    foreach {key value} [list "hold WA0 fall word1" $first "hold WA1 fall word6" $second] {
        dict set results "$key pass_end_passes" 1
        dict set results "$key fail_end_passes" 0
        dict set results "$key bracket" 1e-12
        dict set results "$key value" $value
        lappend cases [list $key WA hold fall]
    }
    # another pin's case and another direction's, both larger, are
    # left out
    lappend cases {{hold WE fall word3} WE hold fall} {{hold WA0 rise word0} WA hold rise}
    foreach key {{hold WE fall word3} {hold WA0 rise word0}} {
        dict set results "$key value" 9e-10
    }
    register::constraint $results $cases WA hold fall case
}

test macro_liberty-constraint-orders "the worst case of a pin is found in either order" -body {
    list [macro_liberty_constraints 1e-10 3e-10] [macro_liberty_constraints 3e-10 1e-10]
} -result {{{hold WA1 fall word6} 0.3} {{hold WA0 fall word1} 0.3}}

# Both edges and the moves apart, each larger in one order, are taken
# when all three directions are asked for.
proc macro_liberty_directions {rise fall apart} {
    set results [dict create]
    set cases {}
    foreach {key direction value} [list "hold WA0 rise word0" rise $rise "hold WA0 fall word1" fall $fall \
            "hold WA0 fall WA1 rise word13" apart $apart] {
        dict set results "$key pass_end_passes" 1
        dict set results "$key fail_end_passes" 0
        dict set results "$key bracket" 1e-12
        dict set results "$key value" $value
        lappend cases [list $key WA hold $direction]
    }
    list [register::constraint $results $cases WA hold {rise fall apart} case] \
        [register::constraint $results $cases WA hold fall case]
}

test macro_liberty-constraint-directions "the worst over several directions is found wherever it lies" -body {
    list [macro_liberty_directions 3e-10 1e-10 2e-10] [macro_liberty_directions 2e-10 1e-10 3e-10] \
        [macro_liberty_directions 1e-10 3e-10 2e-10]
} -result {{{{hold WA0 rise word0} 0.3} {{hold WA0 fall word1} 0.1}} {{{hold WA0 fall WA1 rise word13} 0.3} {{hold WA0 fall word1} 0.1}} {{{hold WA0 fall word1} 0.3} {{hold WA0 fall word1} 0.3}}}

test macro_liberty-constraint-none "a pin without a case fails" -body {
    register::constraint {} {{{hold WE fall word3} WE hold fall}} WA hold fall case
} -returnCodes error -result {register: no value to take the worst of}

# ---------------- Setup and hold cases ----------------

# macro_liberty_case: one case of register::cases by key
proc macro_liberty_case {key} {
    set found [lsearch -inline -index 0 -exact [register::cases] $key]
    if {$found eq ""} {
        error "no case '$key'"
    }
    return $found
}

# macro_liberty_targets: the targets of a pin's cases of one kind and
# direction, each with its moving pins
proc macro_liberty_targets {pin kind direction} {
    set found {}
    foreach case [register::cases] {
        lassign $case key pin_ kind_ direction_ values static moving levels target
        if {$pin_ eq $pin && $kind_ eq $kind && $direction_ eq $direction} {
            lappend found [list $target $moving]
        }
    }
    return $found
}

test macro_liberty-cases-count "100 cases, each key once: WD 4, WE 16 and WA 80" -body {
    set cases [register::cases]
    list [llength $cases] [llength [lsort -unique [lmap case $cases {lindex $case 0}]]] \
        [lmap pin {WD WE WA} {llength [lsearch -all -index 1 $cases $pin]}]
} -result {100 100 {4 16 80}}

test macro_liberty-cases-we "WE writes into a word of each group" -body {
    macro_liberty_targets WE setup rise
} -result {{3 WE} {6 WE} {9 WE} {12 WE}}

# A hold case's WA rises out of the target: WA0, WA1 and both from the
# first word of each group, WA2 from groups 0 and 2, WA3 from 0 and 1.
test macro_liberty-cases-wa-hold-rise "a rising WA hold leaves words of every group" -body {
    macro_liberty_targets WA hold rise
} -result {{0 WA0} {0 WA1} {0 {WA0 WA1}} {4 WA0} {4 WA1} {4 {WA0 WA1}} {8 WA0} {8 WA1} {8 {WA0 WA1}} {12 WA0} {12 WA1} {12 {WA0 WA1}} {0 WA2} {8 WA2} {0 WA3} {4 WA3}}

# A falling hold leaves the word that has the bits set.
test macro_liberty-cases-wa-hold-fall "a falling WA hold leaves the words with the bits set" -body {
    macro_liberty_targets WA hold fall
} -result {{1 WA0} {2 WA1} {3 {WA0 WA1}} {5 WA0} {6 WA1} {7 {WA0 WA1}} {9 WA0} {10 WA1} {11 {WA0 WA1}} {13 WA0} {14 WA1} {15 {WA0 WA1}} {4 WA2} {12 WA2} {8 WA3} {12 WA3}}

# A move apart goes between the second and third words of each group,
# into the target for a setup and out of it for a hold.
test macro_liberty-cases-wa-apart "WA0 and WA1 move apart in every group, both ways, for setup and hold" -body {
    lmap kind {setup hold} {
        lmap case [lsearch -all -inline -index 3 [lsearch -all -inline -index 2 [register::cases] $kind] apart] {
            lassign $case key pin kind_ direction values static moving levels target
            list $key $moving $levels [dict exists $static WA0] [dict get $static WA2] [dict get $static WA3]
        }
    }
} -result [list \
    {{{setup WA0 rise WA1 fall word1} {WA0 WA1} {0 1} 0 0 0} {{setup WA0 fall WA1 rise word2} {WA0 WA1} {1 0} 0 0 0} {{setup WA0 rise WA1 fall word5} {WA0 WA1} {0 1} 0 1 0} {{setup WA0 fall WA1 rise word6} {WA0 WA1} {1 0} 0 1 0} {{setup WA0 rise WA1 fall word9} {WA0 WA1} {0 1} 0 0 1} {{setup WA0 fall WA1 rise word10} {WA0 WA1} {1 0} 0 0 1} {{setup WA0 rise WA1 fall word13} {WA0 WA1} {0 1} 0 1 1} {{setup WA0 fall WA1 rise word14} {WA0 WA1} {1 0} 0 1 1}} \
    {{{hold WA0 fall WA1 rise word1} {WA0 WA1} {1 0} 0 0 0} {{hold WA0 rise WA1 fall word2} {WA0 WA1} {0 1} 0 0 0} {{hold WA0 fall WA1 rise word5} {WA0 WA1} {1 0} 0 1 0} {{hold WA0 rise WA1 fall word6} {WA0 WA1} {0 1} 0 1 0} {{hold WA0 fall WA1 rise word9} {WA0 WA1} {1 0} 0 0 1} {{hold WA0 rise WA1 fall word10} {WA0 WA1} {0 1} 0 0 1} {{hold WA0 fall WA1 rise word13} {WA0 WA1} {1 0} 0 1 1} {{hold WA0 rise WA1 fall word14} {WA0 WA1} {0 1} 0 1 1}}]

# macro_liberty_trial: the lines of one trial of a case at offset off
proc macro_liberty_trial {key} {
    register::trial $::macro_liberty_cell [macro_liberty_case $key] $::macro_liberty_ramp $::macro_liberty_ramp off
}

# The driver starts at the opposite of the target's value at the end:
# 0 under a write of 1, 1 where WE stays out of the write and the
# target keeps its 0, and 1 under a write of 0.
test macro_liberty-trial-driver "the write driver starts at the opposite of the target's final value" -body {
    lmap key {{hold WE fall word3} {setup WE fall word3} {hold WD0 rise word15} {setup WA0 WA1 rise word15}} {
        lsearch -inline -glob [macro_liberty_trial $key] "alterparam driver = *"
    }
} -result {{alterparam driver = 0} {alterparam driver = 1} {alterparam driver = 1} {alterparam driver = 0}}

# Leaving word 13 for word 14, WA0 starts at 1 and WA1 at 0, and both
# move at the data edge; WA2 and WA3 stay at 1.
test macro_liberty-trial-apart "a move apart starts each low bit at its own level" -body {
    lsearch -all -inline -regexp [macro_liberty_trial {hold WA0 fall WA1 rise word13}] {^alterparam WA\d_(v|t1) }
} -result {{alterparam WA0_v = 1} {alterparam WA0_t1 = $&data_start} {alterparam WA1_v = 0} {alterparam WA1_t1 = $&data_start} {alterparam WA2_v = 1} {alterparam WA2_t1 = 1.010000e-06} {alterparam WA3_v = 1} {alterparam WA3_t1 = 1.010000e-06}}

# WA0 and WA1 rise together from word 8 at the data edge, 0.102 ns
# before the CLK edge's middle plus the offset; WA3 stays at 1 and
# WA2 at 0. Word 8 is judged at 1 and every other word at 0 from
# 1.5 ns after CLK falls at 7.5 ns.
test macro_liberty-trial-both "a move of both low bits ramps WA0 and WA1 together and judges every word" -body {
    set lines [macro_liberty_trial {hold WA0 WA1 rise word8}]
    list [lsearch -inline -glob $lines "let data_start = *"] [lsearch -all -inline -regexp $lines {^alterparam WA\d_(v|t1) }] \
        [lsearch -inline -glob $lines "tran *"] [lsearch -all -inline -glob $lines "*judge_8 *"] \
        [llength [lsearch -all -inline -glob $lines "*(judge_* le 1.800000e-01)"]]
} -result [list {let data_start = 2.500000e-09 + off} \
    {{alterparam WA0_v = 0} {alterparam WA0_t1 = $&data_start} {alterparam WA1_v = 0} {alterparam WA1_t1 = $&data_start} {alterparam WA2_v = 0} {alterparam WA2_t1 = 1.010000e-06} {alterparam WA3_v = 1} {alterparam WA3_t1 = 1.010000e-06}} \
    {tran 5.8207660913467407e-11 9.500000e-09} \
    {{meas tran judge_8 min v(stored_8_0) from=9.000000e-09 to=9.500000e-09} {let trial_pass = trial_pass & (judge_8 ge 1.620000e+00)}} 15]

test macro_liberty-header-driver "the deck header holds the driver's slave latch at the parameter driver" -body {
    lsearch -all -inline -glob [split [register::header case models.lib slice.spice [corner::parse tt_025C_1v80] \
        {CLK WE} RD0] \n] "*xwrite_0_qs*"
} -result [list {.ic v(xwrite_0_qs)={driver*vdd} v(xwrite_0_ss)={(1-driver)*vdd}} \
    {.nodeset v(xwrite_0_qs)={driver*vdd} v(xwrite_0_ss)={(1-driver)*vdd}}]

# ---------------- Write-through on the full macro ----------------

set macro_liberty_loads {0.5e-15 2.7144e-15 6.3246e-15 34.335e-15 80e-15}

# macro_liberty_through: the lines of one through deck of word 5, the
# second word, at the middle slew
proc macro_liberty_through {} {
    split [register::through case models.lib macro.spice [corner::parse tt_025C_1v80] 3 5 \
        $::macro_liberty_slew $::macro_liberty_loads] \n
}

# CLK rises 1 ns after the start and ramp, at 1.704 ns, and again after
# the window of the largest load and 1 ns, and 2.408 ns low. Word 5 is
# the second word, so RD0 takes the second load and RD4 the first.
test macro_liberty-through-deck "a through deck writes word 5 twice on the macro, each RD bit at its load" -body {
    set lines [macro_liberty_through]
    list [lsearch -inline -glob $lines "VCLK *"] [lsearch -all -inline -glob $lines "V?A\[02\] *"] \
        [lsearch -inline -glob $lines "CRD0 *"] [lsearch -inline -glob $lines "CRD4 *"] \
        [lsearch -inline -glob $lines ".ic v(xwrite_7_qs)*"] [llength [lsearch -all -glob $lines ".ic v(stored_*"]] \
        [lsearch -inline -glob $lines ".options *"] [lsearch -inline -glob $lines "meas tran through_fall_4_middle *"]
} -result [list \
    {VCLK CLK 0 PWL(0 0 1.704124e-09 0 1.908248e-09 1.8 8.508248e-09 1.8 8.712373e-09 0 1.091650e-08 0 1.112062e-08 1.8)} \
    {{VWA0 WA0 0 1.8} {VRA0 RA0 0 1.8} {VWA2 WA2 0 1.8} {VRA2 RA2 0 1.8}} \
    {CRD0 RD0 0 2.714400e-15} {CRD4 RD4 0 5.000000e-16} {.ic v(xwrite_7_qs)=0 v(xwrite_7_ss)=1.8} 256 \
    {.options nopage klu} {meas tran through_fall_4_middle when v(RD4)=9.000000e-01 fall=1 from=1.091650e-08}]

test macro_liberty-through-word "a through deck of a word outside the list fails" -body {
    register::through case models.lib macro.spice [corner::parse tt_025C_1v80] 3 6 $macro_liberty_slew \
        $macro_liberty_loads
} -returnCodes error -result {register: word 6 is not one of the write-through words 0 5 10 15}

# macro_liberty_through_results: every word and bit of a one-point
# grid settled, rising in 2 ns and falling in 2.2 ns, with changes
proc macro_liberty_through_results {changes} {
    set results [dict create]
    foreach word $register::through_words {
        for {set bit 0} {$bit < 16} {incr bit} {
            foreach {rd delay level} {rise 2e-9 1.8 fall 2.2e-9 0.0} {
                set key "through 1 $word $bit $rd"
                dict set results "$key delay" $delay
                dict set results "$key slew" 1e-10
                dict set results "$key end" $level
            }
        }
    }
    foreach {key value} $changes {
        dict set results $key $value
    }
    return $results
}

test macro_liberty-through-orders "the slowest word and bit is found in either order" -body {
    lmap changes {{{through 1 0 3 fall delay} 2.4e-9 {through 1 15 9 fall delay} 2.3e-9}
                  {{through 1 0 3 fall delay} 2.3e-9 {through 1 15 9 fall delay} 2.4e-9}} {
        dict get [register::through_tables [macro_liberty_through_results $changes] 1 1.8 case] fall_delay
    }
} -result {2.4 2.4}

test macro_liberty-through-unsettled "a bit 2.1% from its rail at the window's end fails" -body {
    register::through_tables [macro_liberty_through_results {{through 1 10 2 rise end} 1.7622}] 1 1.8 case
} -returnCodes error -result {case: 'through 1 10 2 rise end' is at 0.979 of vdd, not settled at vdd}

test macro_liberty-through-missing "a bit that no deck printed fails" -body {
    register::through_tables [dict remove [macro_liberty_through_results {}] {through 1 5 15 rise slew}] 1 1.8 case
} -returnCodes error -result {case: no measurement 'through 1 5 15 rise slew'}

test macro_liberty-walk "the read walk leaves and enters every word twice and moves every RA bit both ways under both RD edges" -body {
    set words [register::visited $register::walk]
    set moves [register::coverage $register::walk]
    set counts [lsort -unique [lmap word [lsort -unique $words] {llength [lsearch -all [lrange $words 1 end] $word]}]]
    list [llength $moves] [llength [lsort -unique $moves]] [lindex $words 0] [lindex $words end] \
        [llength [lsort -unique $words]] $counts
} -result {32 16 0 0 16 2}

cleanupTests
