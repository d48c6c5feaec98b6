# ----------------------------------------------------------------------
# write_check.test  Macro write check constraints, decks, verdicts, runs
# ----------------------------------------------------------------------

package require tcltest
namespace import ::tcltest::*

set write_root [file dirname [file dirname [file normalize [info script]]]]
source [file join $write_root char write_check.tcl]
set write_cases   [file join $write_root tests cases]
set write_scratch [file join $write_root build tests write_check]
file delete -force $write_scratch
file mkdir $write_scratch

set write_case_lib [file join $write_cases sumac_lf__rf16x16__case_write.lib]

# write_variant: the case Liberty with its text mapped
proc write_variant {name mapping} {
    set channel [open $::write_case_lib]
    set text [read $channel]
    close $channel
    set changed [string map $mapping $text]
    if {$changed eq $text} {
        error "write_variant: the mapping changes nothing"
    }
    set path [file join $::write_scratch $name]
    set channel [open $path w]
    puts -nonewline $channel $changed
    close $channel
    return $path
}

proc write_constraint {path pin type edge} {
    lmap value [write::constraint [liberty::read $path] $pin $type $edge] {format %.4f [expr {$value * 1e9}]}
}

# ---------------- Constraints from Liberty ----------------

# The case reads 0.3ab: a the group, b 1 for rise and 2 for fall. CLK's
# slew is 0.1225 ns and the pin's 0.2823 ns.
test write-constraints "each case's moving inputs read their own group and edge, with CLK's slew and the pin's" -body {
    dict map {name fields} $write::cases {
        lmap move [write::moves $name] {
            list {*}$move {*}[write_constraint $write_case_lib [dict get $fields pin] [dict get $fields table] \
                [lindex $move 1]_constraint]
        }
    }
} -result {{WA hold} {{WA0 rise 0.3410 0.1225 0.2823}} {WA hold apart} {{WA0 fall 0.3420 0.1225 0.2823} {WA1 rise 0.3410 0.1225 0.2823}} {WA setup apart} {{WA0 rise 0.3310 0.1225 0.2823} {WA1 fall 0.3320 0.1225 0.2823}} {WE setup} {{WE rise 0.3110 0.1225 0.2823}} {WE hold} {{WE fall 0.3220 0.1225 0.2823}}}

# Each edge's constraint plus 20 ps, and the pin's and CLK's slews over
# 0.6 as ramps.
test write-timing "a move apart takes each direction's constraint and margin, with CLK's ramp" -body {
    lassign [write::timing [liberty::read $write_case_lib] {WA hold apart}] timing ramp
    list [dict map {direction pair} $timing {lmap value $pair {format %.4f [expr {$value * 1e9}]}}] \
        [format %.4f [expr {$ramp * 1e9}]]
} -result {{fall {0.3620 0.4705} rise {0.3610 0.4705}} 0.2041}

test write-timing-slews "edges whose tables take CLK at unequal slews fail" -body {
    write::timing [liberty::read [write_variant slews.lib [list \
        "index_1 (\"0.1224745\");\n                    index_2 (\"0.2823108\");\n                    values (\"0.3420000\");" \
        "index_1 (\"0.2823108\");\n                    index_2 (\"0.2823108\");\n                    values (\"0.3420000\");"]]] \
        {WA hold apart}
} -returnCodes error -match glob -result {library (sumac_lf__rf16x16__case_write) at *slews.lib:*: the edges of case 'WA hold apart' take CLK at slews 2.823108e-10 and 1.224745e-10 s}

test write-constraint-missing "a pin without a hold group fails" -body {
    write_constraint [write_variant nohold.lib {"hold_rising" "recovery_rising"}] WE hold_rising fall_constraint
} -returnCodes error -match glob -result {pin (WE) at *nohold.lib:* has 0 hold_rising groups against CLK, not one}

test write-constraint-no-pin "a Liberty without the bus fails" -body {
    write_constraint [write_variant nobus.lib {{bus ("WA")} {bus ("WX")}}] WA hold_rising rise_constraint
} -returnCodes error -match glob -result {cell (sumac_lf__rf16x16) at *nobus.lib:* has 0 pins or buses 'WA', not one}

test write-constraint-no-index "a constraint without both slews fails" -body {
    write_constraint [write_variant noindex.lib {{index_2 ("0.2823108");} {}}] WE setup_rising rise_constraint
} -returnCodes error -match glob -result {timing at *noindex.lib:*: rise_constraint has no index of both slews}

test write-constraint-garbled "a constraint that is no number fails" -body {
    write_constraint [write_variant garbled.lib {{values ("0.3410000");} {values ("0.34x0000");}}] \
        WA hold_rising rise_constraint
} -returnCodes error -match glob -result {liberty: *garbled.lib*'0.34x0000' is not a number}

# ---------------- Decks ----------------

set write_ramp [expr {0.1224745e-9 / 0.6}]

# write_deck: the lines of one case's deck with a rise and a fall
# offset in s
proc write_deck {name rise {fall 0}} {
    split [write::deck case models.lib slice.spice [corner::parse tt_025C_1v80] $name \
        [dict create rise [list $rise $::write_ramp] fall [list $fall $::write_ramp]] $::write_ramp] \n
}

# CLK's middle is 2.5 + 0.102 ns. WA0 leaves word 8 for word 9 with its
# middle 0.1 ns later, and its ramp starts 0.102 ns before that, at
# 2.6 ns. CLK falls from 7.5 ns and every word is read 1.5 ns after
# its ramp, at 9.204 ns.
test write-deck-hold "a WA hold deck moves WA0 after CLK's middle and reads every word" -body {
    set lines [write_deck {WA hold} 1e-10]
    list [lsearch -inline -glob $lines "VCLK *"] [lsearch -inline -glob $lines "VWA0 *"] \
        [lsearch -all -inline -glob $lines "VWA\[123\] *"] [lsearch -inline -glob $lines "VWE *"] \
        [lsearch -inline -glob $lines "CRD0 *"] [lsearch -inline -glob $lines ".ic v(xwrite*"] \
        [llength [lsearch -all -glob $lines ".ic v(stored_*_0)=0 v(xlatch_*_0_s)=1.8"]] \
        [lsearch -inline -glob $lines "meas tran word_8 *"]
} -result [list \
    {VCLK CLK 0 PWL(0.000000e+00 0.000000e+00 2.500000e-09 0.000000e+00 2.704124e-09 1.800000e+00 7.500000e-09 1.800000e+00 7.704124e-09 0.000000e+00)} \
    {VWA0 WA0 0 PWL(0.000000e+00 0.000000e+00 2.600000e-09 0.000000e+00 2.804124e-09 1.800000e+00)} \
    {{VWA1 WA1 0 0} {VWA2 WA2 0 0} {VWA3 WA3 0 1.8}} {VWE WE 0 1.8} {CRD0 RD0 0 1.000000e-14} \
    {.ic v(xwrite_0_qs)=0 v(xwrite_0_ss)=1.8} 16 {meas tran word_8 find v(stored_8_0) at=9.204124e-09}]

# Leaving word 13 for word 14, WA0 falls with its middle 0.05 ns after
# CLK's, from 2.55 ns, and WA1 rises with its middle 0.3 ns after, from
# 2.8 ns. WA2 and WA3 stay at 1.
test write-deck-apart "a WA hold apart deck moves each low bit at its own edge's offset" -body {
    set lines [write_deck {WA hold apart} 3e-10 5e-11]
    list [lsearch -all -inline -glob $lines "VWA* *"] [lsearch -inline -glob $lines "meas tran word_13 *"]
} -result [list [list \
    {VWA0 WA0 0 PWL(0.000000e+00 1.800000e+00 2.550000e-09 1.800000e+00 2.754124e-09 0.000000e+00)} \
    {VWA1 WA1 0 PWL(0.000000e+00 0.000000e+00 2.800000e-09 0.000000e+00 3.004124e-09 1.800000e+00)} \
    {VWA2 WA2 0 1.8} {VWA3 WA3 0 1.8}] {meas tran word_13 find v(stored_13_0) at=9.204124e-09}]

# Into word 13 from word 14, WA0 rises with its middle 0.3 ns before
# CLK's, from 2.2 ns, and WA1 falls with its middle 0.05 ns before,
# from 2.45 ns.
test write-deck-setup-apart "a WA setup apart deck moves each low bit before CLK at its own edge's offset" -body {
    lsearch -all -inline -glob [write_deck {WA setup apart} 3e-10 5e-11] "VWA\[01\] *"
} -result [list \
    {VWA0 WA0 0 PWL(0.000000e+00 0.000000e+00 2.200000e-09 0.000000e+00 2.404124e-09 1.800000e+00)} \
    {VWA1 WA1 0 PWL(0.000000e+00 1.800000e+00 2.450000e-09 1.800000e+00 2.654124e-09 0.000000e+00)}]

# WE's middle is 0.3 ns before CLK's, so its ramp starts at 2.2 ns.
test write-deck-setup "a WE setup deck raises WE before CLK's middle" -body {
    set lines [write_deck {WE setup} 3e-10]
    list [lsearch -inline -glob $lines "VWE *"] [lsearch -all -inline -glob $lines "VWA* *"]
} -result [list {VWE WE 0 PWL(0.000000e+00 0.000000e+00 2.200000e-09 0.000000e+00 2.404124e-09 1.800000e+00)} \
    {{VWA0 WA0 0 1.8} {VWA1 WA1 0 1.8} {VWA2 WA2 0 0} {VWA3 WA3 0 0}}]

# A hold of -0.3 ns lets WE fall with its middle 0.3 ns before CLK's.
test write-deck-hold-negative "a WE hold deck of a negative hold lowers WE before CLK's middle" -body {
    lsearch -inline -glob [write_deck {WE hold} 0 -3e-10] "VWE *"
} -result {VWE WE 0 PWL(0.000000e+00 1.800000e+00 2.200000e-09 1.800000e+00 2.404124e-09 0.000000e+00)}

# ---------------- Verdicts ----------------

# write_levels: results of one deck, every word at low but the target
# at high, with changes given as word and level
proc write_levels {target high low {changes {}}} {
    set results [dict create]
    for {set word 0} {$word < 16} {incr word} {
        dict set results "word $word" [expr {$word == $target ? $high : $low}]
    }
    foreach {word level} $changes {
        dict set results "word $word" $level
    }
    return $results
}

# The band is 10% of 1.8 V: a 1 from 1.62 V and a 0 up to 0.18 V.
# write_timing: a timing dict of one offset in s for both directions
proc write_timing {offset} {
    dict create rise [list $offset 0] fall [list $offset 0]
}

test write-verdict-edge "a target at 1.62 V and every other word at 0.18 V pass" -body {
    write::verdict [write_levels 8 1.62 0.18] {WA hold} [write_timing 0.0857e-9] 1.8 case
} -result {WA hold, WA0 rise 0.0857 ns writes word 8 and leaves every other word}

test write-verdict-apart "a lost write of a move apart names each bit at its own offset" -body {
    write::verdict [write_levels 13 0.0 0.0] {WA hold apart} {rise {0.3205e-9 0} fall {0.0527e-9 0}} 1.8 case
} -returnCodes error -result {case: WA hold apart, WA0 fall 0.0527 ns, WA1 rise 0.3205 ns, the Liberty's with 20 ps to spare, loses the write of word 13: word 13 at 0.000 V}

test write-verdict-target "a target 1 mV under the band fails" -body {
    write::verdict [write_levels 3 1.619 0.0] {WE setup} [write_timing 0.314e-9] 1.8 case
} -returnCodes error -result {case: WE setup, WE rise 0.3140 ns, the Liberty's with 20 ps to spare, loses the write of word 3: word 3 at 1.619 V}

test write-verdict-moved "the word that WA moved to, 1 mV over the band, fails" -body {
    write::verdict [write_levels 8 1.8 0.0 {9 0.181}] {WA hold} [write_timing 0.0857e-9] 1.8 case
} -returnCodes error -result {case: WA hold, WA0 rise 0.0857 ns, the Liberty's with 20 ps to spare, loses the write of word 8: word 9 at 0.181 V}

test write-verdict-other "any other word 1 mV over the band fails, each named" -body {
    write::verdict [write_levels 3 1.8 0.0 {0 0.181 15 0.9}] {WE hold} [write_timing -0.3794e-9] 1.8 case
} -returnCodes error -result {case: WE hold, WE fall -0.3794 ns, the Liberty's with 20 ps to spare, loses the write of word 3: word 0 at 0.181 V, word 15 at 0.900 V}

test write-verdict-missing "a word that the deck did not print fails" -body {
    write::verdict [dict remove [write_levels 8 1.8 0.0] "word 12"] {WA hold} [write_timing 0.0857e-9] 1.8 case
} -returnCodes error -result {case: no measurement 'word 12'}

# ---------------- Inputs of a run ----------------

test write-run-no-netlist "a missing slice netlist fails" -body {
    write::run [file join $write_scratch none.spice] [file join $write_root build extracted sumac_lf__rf16x16.spice] \
        $write_scratch [list [file join $write_root lib sumac_lf__rf16x16__tt_025C_1v80.lib]]
} -returnCodes error -match glob -result {loads: no netlist *none.spice}

test write-run-no-liberty "a run without a Liberty fails" -body {
    write::run a.spice b.spice $write_scratch {}
} -returnCodes error -result {usage: tclsh char/write_check.tcl SLICE MACRO WORK LIBERTY ...}

test write-run-no-corner "a Liberty whose name gives no corner fails" -body {
    write::run [file join $write_root build extracted sumac_lf__rf16x1.spice] \
        [file join $write_root build extracted sumac_lf__rf16x16.spice] $write_scratch [list $write_case_lib]
} -returnCodes error -match glob -result {*case_write.lib: library sumac_lf__rf16x16__case_write names no corner}

# ---------------- Committed Liberty ----------------

# The committed macro Liberty at tt and ss on the extracted slice with
# the macro's loads; ten ngspice runs, four at a time.
test write-committed "each committed corner's WA hold, WA setup and hold apart and WE setup and hold write with 20 ps to spare" -body {
    write::run [file join $write_root build extracted sumac_lf__rf16x1.spice] \
        [file join $write_root build extracted sumac_lf__rf16x16.spice] [file join $write_scratch committed] \
        [glob [file join $write_root lib sumac_lf__rf16x16__*.lib]]
    llength [glob [file join $write_scratch committed * * run.log]]
} -result 10

cleanupTests
