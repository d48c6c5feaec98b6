# ----------------------------------------------------------------------
# read_check.test  Macro read check tables, walk, decks, verdicts, runs
# ----------------------------------------------------------------------

package require tcltest
namespace import ::tcltest::*

set reading_root [file dirname [file dirname [file normalize [info script]]]]
source [file join $reading_root char read_check.tcl]
set reading_cases   [file join $reading_root tests cases]
set reading_scratch [file join $reading_root build tests read_check]
file delete -force $reading_scratch
file mkdir $reading_scratch

set reading_case_lib [file join $reading_cases sumac_lf__rf16x16__case_tt.lib]

# reading_variant: the case Liberty with its text mapped
proc reading_variant {name mapping} {
    set channel [open $::reading_case_lib]
    set text [read $channel]
    close $channel
    set changed [string map $mapping $text]
    if {$changed eq $text} {
        error "reading_variant: the mapping changes nothing"
    }
    set path [file join $::reading_scratch $name]
    set channel [open $path w]
    puts -nonewline $channel $changed
    close $channel
    return $path
}

# reading_expected: each arc's delay in ns at the tables' middle slew
# and 10 fF
proc reading_expected {path} {
    set library [liberty::read $path]
    set tables [reading::arcs $library]
    set slew [reading::slew $library $tables]
    list [format %.4f [expr {$slew * 1e9}]] \
        [dict map {key value} [reading::expected $library $tables $slew] {format %.4f [expr {$value * 1e9}]}]
}

# ---------------- Tables from Liberty ----------------

# The case's middle slew is 0.1225 ns and 10 fF its fourth load, where
# RA to RD reads 1.144 and 1.244 ns and CLK to RD 2.544 and 2.644 ns.
test reading-expected "each arc and edge reads its own table at the middle slew and 10 fF" -body {
    reading_expected $reading_case_lib
} -result {0.1225 {access,rise 1.1440 access,fall 1.2440 through,rise 2.5440 through,fall 2.6440}}

# With loads of 8 and 12 fF around it, 10 fF lies halfway between the
# fourth and fifth columns.
test reading-expected-between "10 fF between two loads is interpolated" -body {
    lindex [reading_expected [reading_variant between.lib {"0.0046, 0.0100, 0.0215" "0.0046, 0.0080, 0.0120"}]] 1
} -result {access,rise 1.1445 access,fall 1.2445 through,rise 2.5445 through,fall 2.6445}

test reading-arcs-no-clock "a Liberty without the CLK to RD arc fails" -body {
    reading_expected [reading_variant noclock.lib {{timing_type : "rising_edge";} {timing_type : "falling_edge";}}]
} -returnCodes error -match glob -result {bus (RD) at *noclock.lib:* has 0 CLK to RD arcs, not one}

test reading-arcs-other-pin "an RD arc related to another pin is no RA to RD arc" -body {
    reading_expected [reading_variant other.lib {{related_pin : "RA";} {related_pin : "WA";}}]
} -returnCodes error -match glob -result {bus (RD) at *other.lib:* has 0 RA to RD arcs, not one}

test reading-slews-unequal "tables whose middle slews differ fail" -body {
    set channel [open $reading_case_lib]
    set text [read $channel]
    close $channel
    set at [string first "0.0531, 0.1225, 0.2823" $text]
    set path [file join $reading_scratch slews.lib]
    set channel [open $path w]
    puts -nonewline $channel [string replace $text $at [expr {$at + 21}] "0.0531, 0.1300, 0.2823"]
    close $channel
    reading_expected $path
} -returnCodes error -match glob -result {*slews.lib*: the RD tables' middle slews are '0.1225, 0.13', not one}

test reading-table-garbled "a delay that is no number fails" -body {
    reading_expected [reading_variant garbled.lib {"1.141, 1.142, 1.143, 1.144" "1.141, 1.142, 1.143, 1.1x4"}]
} -returnCodes error -match glob -result {liberty: *garbled.lib*'1.1x4' is not a number}

# ---------------- Walk ----------------

test reading-walk "the walk makes 32 one-bit moves, each once, and leaves and enters every word twice" -body {
    set moves {}
    foreach segment [reading::segments] {
        foreach from [lrange $segment 0 end-1] to [lrange $segment 1 end] {
            lappend moves [list $from $to]
        }
    }
    set single [llength [lmap move $moves {
        set moved [expr {[lindex $move 0] ^ [lindex $move 1]}]
        if {$moved & ($moved - 1)} continue
        set move
    }]]
    set counts {}
    for {set word 0} {$word < 16} {incr word} {
        lappend counts [llength [lsearch -all -index 0 $moves $word]] [llength [lsearch -all -index 1 $moves $word]]
    }
    list [llength $moves] [llength [lsort -unique $moves]] $single [lsort -unique $counts]
} -result {32 32 32 2}

test reading-walk-cases "the walk holds the moves of the failing cases, 7 to 6, 8 to 9, 1 to 0 and 3 to 2" -body {
    set keys [lmap {key arc edge} [reading::moves] {set key}]
    lmap key {{walk 7 6} {walk 8 9} {walk 1 0} {walk 3 2}} {expr {$key in $keys}}
} -result {1 1 1 1}

# ---------------- Decks ----------------

set reading_ramp [expr {0.1224745e-9 / 0.6}]
set reading_corner [corner::parse tt_025C_1v80]

# The first segment runs 0 1 3 2 6 7 5 4 12. With steps of 3.5 ns, RA3
# rises for the eighth move, 1 + 7 x 3.5 ns after the start; RA0 rises for the first and
# fifth moves and falls for the third and seventh.
test reading-walk-deck "a walk deck ramps each RA bit at its moves and measures all sixteen bits" -body {
    set lines [split [reading::walk_deck case models.lib macro.spice $reading_corner [lindex [reading::segments] 0] \
        $reading_ramp 3.5e-9] \n]
    list [lsearch -inline -glob $lines "VRA3 *"] [lsearch -inline -glob $lines "VRA0 *"] \
        [lsearch -inline -glob $lines ".ic v(stored_7_4)*"] [lsearch -inline -glob $lines ".ic v(stored_6_4)*"] \
        [llength [lsearch -all -glob $lines "meas tran walk_*_middle *"]] \
        [lsearch -inline -glob $lines "meas tran walk_7_5_4_middle *"] [lsearch -inline -glob $lines "tran *"]
} -result [list \
    {VRA3 RA3 0 PWL(0.000000e+00 0.000000e+00 2.550000e-08 0.000000e+00 2.570412e-08 1.800000e+00)} \
    {VRA0 RA0 0 PWL(0.000000e+00 0.000000e+00 1.000000e-09 0.000000e+00 1.204124e-09 1.800000e+00 8.000000e-09 1.800000e+00 8.204124e-09 0.000000e+00 1.500000e-08 0.000000e+00 1.520412e-08 1.800000e+00 2.200000e-08 1.800000e+00 2.220412e-08 0.000000e+00)} \
    {.ic v(stored_7_4)=1.8 v(xlatch_7_4_s)=0} {.ic v(stored_6_4)=0 v(xlatch_6_4_s)=1.8} 128 \
    {meas tran walk_7_5_4_middle when v(RD4)=9.000000e-01 fall=1 from=1.850000e-08} \
    {tran 2e-11 2.900000e-08 0 1.000000e-10}]

# CLK rises at 1 ns and 11 ns; WD falls 1 ns after the first fall's
# ramp, at 7.204 ns; RD is measured rising after the first edge and
# falling after the second, and read 10 ps before 3.5 ns after each.
test reading-through-deck "the through deck writes word 15 twice with RA at WA" -body {
    set lines [split [reading::through_deck case models.lib macro.spice $reading_corner $reading_ramp 3.5e-9] \n]
    list [lsearch -inline -glob $lines "VCLK *"] [lsearch -inline -glob $lines "VWD9 *"] \
        [lsearch -all -inline -glob $lines "V?A3 *"] [lsearch -inline -glob $lines ".ic v(xwrite_9_qs)*"] \
        [lsearch -inline -glob $lines "meas tran through_fall_9_* when *"] \
        [lsearch -inline -glob $lines "meas tran through_rise_9_end *"]
} -result [list \
    {VCLK CLK 0 PWL(0.000000e+00 0.000000e+00 1.000000e-09 0.000000e+00 1.204124e-09 1.800000e+00 6.000000e-09 1.800000e+00 6.204124e-09 0.000000e+00 1.100000e-08 0.000000e+00 1.120412e-08 1.800000e+00)} \
    {VWD9 WD9 0 PWL(0.000000e+00 1.800000e+00 7.204124e-09 1.800000e+00 7.408248e-09 0.000000e+00)} \
    {{VWA3 WA3 0 1.8} {VRA3 RA3 0 1.8}} {.ic v(xwrite_9_qs)=0 v(xwrite_9_ss)=1.8} \
    {meas tran through_fall_9_middle when v(RD9)=9.000000e-01 fall=1 from=1.100000e-08} \
    {meas tran through_rise_9_end find v(RD9) at=4.490000e-09}]

# A ramp of 0.204 ns and 1.5 times the slowest delay, 2.2 ns.
test reading-span "a step lasts the ramp and 1.5 times the slowest expected delay" -body {
    format %.6e [reading::span $reading_ramp {access,rise 1.8e-9 access,fall 2.2e-9 through,rise 2e-9 through,fall 2.1e-9}]
} -result 3.504124e-09

# ---------------- Worst delays ----------------

# reading_results: every bit of two moves settled, each bit's delay
# the first move's or the second's, with changes given as key and value
proc reading_results {first second {changes {}}} {
    set results [dict create]
    foreach {key delay level} [list "walk 7 6" $first 0.0 "walk 6 7" 1e-9 1.8 "walk 1 0" $second 0.0] {
        for {set bit 0} {$bit < 16} {incr bit} {
            dict set results "$key $bit delay" $delay
            dict set results "$key $bit end" $level
        }
    }
    foreach {key value} $changes {
        dict set results $key $value
    }
    return $results
}

set reading_moves {{walk 7 6} access fall {walk 6 7} access rise {walk 1 0} access fall}

test reading-worst-orders "the slowest move and bit is found in either order" -body {
    list [dict get [reading::worst [reading_results 2.0e-9 2.1e-9 {{walk 1 0 5 delay} 2.2e-9}] $reading_moves 1.8 case] \
            access,fall] \
         [dict get [reading::worst [reading_results 2.1e-9 2.0e-9 {{walk 7 6 5 delay} 2.2e-9}] $reading_moves 1.8 case] \
            access,fall]
} -result {{{walk 1 0} 5 2.2e-9} {{walk 7 6} 5 2.2e-9}}

# deck::settled allows 2% of vdd, 36 mV at 1.8 V.
test reading-worst-settled-edge "a bit 36 mV from its rail at the step's end passes" -body {
    dict get [reading::worst [reading_results 2e-9 2e-9 {{walk 7 6 3 end} 0.036}] $reading_moves 1.8 case] access,rise
} -result {{walk 6 7} 0 1e-9}

test reading-worst-unsettled "a bit 37 mV from its rail at the step's end fails" -body {
    reading::worst [reading_results 2e-9 2e-9 {{walk 7 6 3 end} 0.037}] $reading_moves 1.8 case
} -returnCodes error -result {case: 'walk 7 6 3 end' is at 0.021 of vdd, not settled at ground}

test reading-worst-missing "a bit that the deck did not print fails" -body {
    reading::worst [dict remove [reading_results 2e-9 2e-9] {walk 1 0 15 delay}] $reading_moves 1.8 case
} -returnCodes error -result {case: no measurement 'walk 1 0 15 delay'}

# ---------------- Verdicts ----------------

# reading_verdict: the verdict with the access fall delay at a share of
# its Liberty value of 2 ns and the other three equal to theirs
proc reading_verdict {share} {
    set expected [dict create access,rise 1.8e-9 access,fall 2e-9 through,rise 2e-9 through,fall 2.2e-9]
    set worst [dict map {key value} $expected {list "walk 7 6" 4 $value}]
    dict set worst access,fall [list "walk 7 6" 4 [expr {2e-9 * $share}]]
    reading::verdict $worst $expected tt
}

test reading-verdict-edge "a delay 5.0% over the Liberty's passes" -body {
    lindex [reading_verdict 1.05] 1
} -result {}

test reading-verdict-over "a delay 5.01% over the Liberty's fails" -body {
    lindex [reading_verdict 1.0501] 1
} -result {{tt RA to RD fall 2.1002 ns at walk 7 6 RD4, Liberty 2.0000 ns, +5.0%, more than 5% off}}

test reading-verdict-under "a delay 5.01% under the Liberty's fails" -body {
    lindex [reading_verdict 0.9499] 1
} -result {{tt RA to RD fall 1.8998 ns at walk 7 6 RD4, Liberty 2.0000 ns, -5.0%, more than 5% off}}

test reading-verdict-lines "a line for each arc and edge" -body {
    lindex [reading_verdict 1.0] 0
} -result {{tt RA to RD rise 1.8000 ns at walk 7 6 RD4, Liberty 1.8000 ns, +0.0%} {tt RA to RD fall 2.0000 ns at walk 7 6 RD4, Liberty 2.0000 ns, +0.0%} {tt CLK to RD rise 2.0000 ns at walk 7 6 RD4, Liberty 2.0000 ns, +0.0%} {tt CLK to RD fall 2.2000 ns at walk 7 6 RD4, Liberty 2.2000 ns, +0.0%}}

# ---------------- Inputs of a run ----------------

test reading-run-no-netlist "a missing macro netlist fails" -body {
    reading::run [file join $reading_scratch none.spice] $reading_scratch [list $reading_case_lib]
} -returnCodes error -match glob -result {loads: no netlist *none.spice}

test reading-run-no-liberty "a run without a Liberty fails" -body {
    reading::run a.spice $reading_scratch {}
} -returnCodes error -result {usage: tclsh char/read_check.tcl MACRO WORK LIBERTY ...}

test reading-run-no-corner "a Liberty whose name gives no corner fails" -body {
    reading::run [file join $reading_root build extracted sumac_lf__rf16x16.spice] $reading_scratch \
        [list $reading_case_lib]
} -returnCodes error -match glob -result {*case_tt.lib: library sumac_lf__rf16x16__case_tt names no corner}

# ---------------- Committed Liberty ----------------

# The committed tt Liberty on the extracted full macro; five ngspice
# runs side by side.
test reading-committed "the committed tt Liberty's RD delays lie within 5% of the full macro's" -body {
    reading::run [file join $reading_root build extracted sumac_lf__rf16x16.spice] \
        [file join $reading_scratch committed] [list [file join $reading_root lib sumac_lf__rf16x16__tt_025C_1v80.lib]]
    llength [glob [file join $reading_scratch committed tt_025C_1v80 * run.log]]
} -result 5

cleanupTests
