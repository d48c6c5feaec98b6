# ----------------------------------------------------------------------
# pulse_check.test  Macro pulse check widths, decks, verdicts and input
# ----------------------------------------------------------------------

package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root char pulse_check.tcl]
set pulse_cases   [file join $root tests cases]
set pulse_scratch [file join $root build tests pulse_check]
file delete -force $pulse_scratch
file mkdir $pulse_scratch

set pulse_case_lib [file join $pulse_cases sumac_lf__rf16x16__case_tt.lib]
set pulse_ramp     [expr {0.1224745e-9 / 0.6}]

# pulse_variant: the case Liberty with its text mapped
proc pulse_variant {name mapping} {
    set channel [open $::pulse_case_lib]
    set text [read $channel]
    close $channel
    set changed [string map $mapping $text]
    if {$changed eq $text} {
        error "pulse_variant: the mapping changes nothing"
    }
    set path [file join $::pulse_scratch $name]
    set channel [open $path w]
    puts -nonewline $channel $changed
    close $channel
    return $path
}

proc pulse_widths {path} {
    lmap {kind found} [pulse::widths [liberty::read $path]] {
        list $kind [format %.4f [expr {[lindex $found 0] * 1e9}]] [format %.4f [expr {[lindex $found 1] * 1e9}]]
    }
}

# ---------------- Widths from Liberty ----------------

# The case's high table reads 1.1, 1.2 and 1.4 ns and its low one 1.2,
# 1.3 and 1.5 ns over slews of 0.01, 0.1225 and 1.5 ns.
test pulse-widths "the high pulse is the rise_constraint's middle, the low the fall_constraint's" -body {
    pulse_widths $pulse_case_lib
} -result {{high 1.2000 0.1225} {low 1.3000 0.1225}}

test pulse-widths-swapped "tables swapped swap the widths" -body {
    set path [pulse_variant swapped.lib {"rise_constraint (\"pulse_3\")" "fall_constraint (\"pulse_3\")"
                                         "fall_constraint (\"pulse_3\")" "rise_constraint (\"pulse_3\")"}]
    pulse_widths $path
} -result {{high 1.3000 0.1225} {low 1.2000 0.1225}}

test pulse-widths-missing "a Liberty without a low pulse table fails" -body {
    pulse_widths [pulse_variant nolow.lib {"fall_constraint (\"pulse_3\")" "fall_power (\"pulse_3\")"}]
} -returnCodes error -match glob -result {pin (CLK) at *nolow.lib:* has 0 min_pulse_width fall_constraint tables, not one}

test pulse-widths-garbled "a pulse table that is no number fails" -body {
    pulse_widths [pulse_variant garbled.lib {"values (\"1.1000, 1.2000, 1.4000\")" "values (\"1.1000, 1.2x00, 1.4000\")"}]
} -returnCodes error -match glob -result {liberty: *garbled.lib*}

# ---------------- Decks ----------------

# A pulse of 0.35 ns from 7.5 ns at a ramp of 0.204 ns reaches vdd at
# 7.704 ns and leaves it at 7.85 ns; one of 0.1 ns, half the ramp, tops
# out at half of vdd from 7.6 to 7.704 ns.
test pulse-shape "a pulse holds its width between 50% points and a runt tops out at its share of the ramp" -body {
    list [lmap value [pulse::pulse 7.5e-9 0.35e-9 $pulse_ramp 1.8 0] {format %.4g $value}] \
         [lmap value [pulse::pulse 7.5e-9 0.1e-9 $pulse_ramp 1.8 1] {format %.4g $value}]
} -result {{7.5e-09 0 7.704e-09 1.8 7.85e-09 1.8 8.054e-09 0} {7.5e-09 1.8 7.6e-09 0.9182 7.704e-09 0.9182 7.804e-09 1.8}}

proc pulse_deck {kind width} {
    pulse::deck case models.lib slice.spice [corner::parse tt_025C_1v80] $kind $width $::pulse_ramp
}

test pulse-deck-low "a low deck writes word 0 with a 0, then word 4 with a 1, and reads both stored nodes" -body {
    set lines [split [pulse_deck low 0.35e-9] \n]
    list [lsearch -inline -glob $lines "VCLK *"] [lsearch -inline -glob $lines "VWA2 *"] \
        [lsearch -inline -glob $lines "VWD0 *"] [lsearch -inline -glob $lines ".ic v(stored_4_0)*"] \
        [lsearch -inline -glob $lines ".ic v(stored_0_0)*"] [lsearch -all -inline -glob $lines "meas *"]
} -result [list \
    {VCLK CLK 0 PWL(0.000000e+00 0.000000e+00 2.500000e-09 0.000000e+00 2.704124e-09 1.800000e+00 7.500000e-09 1.800000e+00 7.704124e-09 0.000000e+00 7.850000e-09 0.000000e+00 8.054124e-09 1.800000e+00 1.570412e-08 1.800000e+00 1.590825e-08 0.000000e+00)} \
    {VWA2 WA2 0 PWL(0.000000e+00 0.000000e+00 3.002062e-09 0.000000e+00 3.206186e-09 1.800000e+00)} \
    {VWD0 WD0 0 PWL(0.000000e+00 0.000000e+00 3.002062e-09 0.000000e+00 3.206186e-09 1.800000e+00)} \
    {.ic v(stored_4_0)=0.0 v(xlatch_4_0_s)=1.8} {.ic v(stored_0_0)=1.8 v(xlatch_0_0_s)=0.0} \
    {{meas tran target find v(stored_4_0) at=1.740825e-08} {meas tran victim find v(stored_0_0) at=1.740825e-08}}]

test pulse-deck-high "a high deck pulses CLK once, writes word 15 and then points WA at word 14" -body {
    set lines [split [pulse_deck high 0.9e-9] \n]
    list [lsearch -inline -glob $lines "VCLK *"] [lsearch -inline -glob $lines "VWA0 *"] \
        [lsearch -inline -glob $lines ".ic v(stored_15_0)*"] [lsearch -inline -glob $lines "tran *"]
} -result [list \
    {VCLK CLK 0 PWL(2.500000e-09 0.000000e+00 2.704124e-09 1.800000e+00 3.400000e-09 1.800000e+00 3.604124e-09 0.000000e+00)} \
    {VWA0 WA0 0 PWL(0.000000e+00 1.800000e+00 3.002062e-09 1.800000e+00 3.206186e-09 0.000000e+00)} \
    {.ic v(stored_15_0)=0.0 v(xlatch_15_0_s)=1.8} {tran 5.8207660913467407e-11 9.304124e-09}]

# ---------------- Verdicts ----------------

proc pulse_verdict {kind share target victim} {
    pulse::verdict [dict create target $target victim $victim] $kind $share 1.8 case
}

# The band is 10% of 1.8 V: a 1 from 1.62 V and a 0 up to 0.18 V.
test pulse-verdict-right "2% over the Liberty's width both words at the band's edge pass" -body {
    pulse_verdict low 1.02 1.62 0.18
} -result {low pulse at 102% of the Liberty's: word 4 at 1.620 V, word 0 at 0.180 V}

test pulse-verdict-target "2% over the Liberty's width a target 1 mV under the band fails" -body {
    pulse_verdict low 1.02 1.619 0.0
} -returnCodes error -result {case: a low pulse 2% over the Liberty's does not write, word 4 at 1.619 V, word 0 at 0.000 V}

test pulse-verdict-victim "2% over the Liberty's width a victim 1 mV over the band fails" -body {
    pulse_verdict high 1.02 1.8 0.181
} -returnCodes error -result {case: a high pulse 2% over the Liberty's does not write, word 15 at 1.800 V, word 14 at 0.181 V}

test pulse-verdict-short "30% short, a target 1 mV under the band is disturbed" -body {
    pulse_verdict high 0.7 1.619 0.0
} -result {high pulse at 70% of the Liberty's: word 15 at 1.619 V, word 14 at 0.000 V}

test pulse-verdict-short-victim "30% short, a victim 1 mV over the band is disturbed" -body {
    pulse_verdict low 0.7 1.8 0.181
} -result {low pulse at 70% of the Liberty's: word 4 at 1.800 V, word 0 at 0.181 V}

test pulse-verdict-undisturbed "30% short, both words right fails" -body {
    pulse_verdict high 0.7 1.62 0.18
} -returnCodes error -result {case: a high pulse 30% short of the Liberty's still writes, word 15 at 1.620 V, word 14 at 0.180 V}

test pulse-verdict-missing "a deck that printed no victim fails" -body {
    pulse::verdict [dict create target 1.8] low 1.02 1.8 case
} -returnCodes error -result {case: no measurement 'victim'}

test pulse-verdict-garbled "a garbled level in a log fails" -body {
    set log [file join $pulse_scratch garbled.log]
    set channel [open $log w]
    puts $channel "@ target = 1.8\n@ victim = 0.0V"
    close $channel
    deck::parse $log case
} -returnCodes error -match glob -result {case: unparsed line '@ victim = 0.0V' in *garbled.log}

# ---------------- Command ----------------

test pulse-command-netlist "the command refuses a missing netlist and writes no deck" -body {
    set work [file join $pulse_scratch none]
    list [catch {exec tclsh [file join $root char pulse_check.tcl] $pulse_case_lib \
        [file join $pulse_scratch none.spice] $work} message] [string match "*no netlist*" $message] [file exists $work]
} -result {1 1 0}

test pulse-command-corner "a Liberty that names no corner fails" -body {
    set netlist [file join $pulse_scratch slice.spice]
    close [open $netlist w]
    list [catch {exec tclsh [file join $root char pulse_check.tcl] $pulse_case_lib $netlist \
        [file join $pulse_scratch corner]} message] [string match "*names no corner*" $message]
} -result {1 1}

cleanupTests
