# ----------------------------------------------------------------------
# gate.test  Clock gate experiments, limits and refused input
# ----------------------------------------------------------------------

package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
foreach part {corners deck writer latch gate} {
    source [file join $root char $part.tcl]
}
source [file join $root tools liberty.tcl]
set gate_scratch [file join $root build tests gate]
file delete -force $gate_scratch
file mkdir $gate_scratch

set gate_plan [source [file join $root char cells sumac_lf__wordgate_4.tcl]]
dict set gate_plan vdd 1.8
set gate_corner [corner::parse tt_025C_1v80]

# ---------------- Plan ----------------

test gate-plan-ports "the plan's ports are the schematic's, in its order" -body {
    set channel [open [file join $root cells sumac_lf__wordgate_4.spice]]
    regexp -line {^\.subckt sumac_lf__wordgate_4 (.*)$} [read $channel] -> ports
    close $channel
    expr {[string trim $ports] eq [dict get $gate_plan ports]}
} -result 1

test gate-plan-loads "the load index ends at 80 fF and holds the 34 fF of a wordline" -body {
    set loads [dict get $gate_plan loads]
    list [lindex $loads end] [lindex $loads 5]
} -result {0.0800000 0.0343350}

test gate-states "every legal state of CLK, GATE and the stored enable has its condition" -body {
    lmap {state settings stored when} [gate::states $gate_plan] {list $state $when}
} -result {{open_0 !CLK&!GATE&!GCLK} {open_1 !CLK&GATE&!GCLK} {closed_0_0 CLK&!GATE&!GCLK} {closed_0_1 CLK&GATE&!GCLK} {closed_1_0 CLK&!GATE&GCLK} {closed_1_1 CLK&GATE&GCLK}}

# ---------------- The cell group from a stub set of results ----------------

# gate_stub: every key the gate's control loop prints, with stub values
proc gate_stub {plan} {
    set results [dict create]
    foreach line [gate::control $plan] {
        if {![regexp {^echo "@ (.+) = \$&} $line -> key]} {
            continue
        }
        switch -glob -- $key {
            "* fall end"              {set value 0.0}
            "* rise end"              {set value 1.8}
            "* highest"               {set value 0.0}
            "* lowest"                {set value 1.8}
            "*pass_end_passes"        {set value 1}
            "*fail_end_passes"        {set value 0}
            "* bracket"               {set value 1e-12}
            "leakage open_1 stored"   -
            "leakage closed_1_* stored" {set value 1.0}
            "leakage * stored"        {set value 0.0}
            "leakage *"               {set value 2e-11}
            default                   {set value 1e-10}
        }
        dict set results $key $value
    }
    return $results
}

# gate_cell: the parsed cell group written from a set of results
proc gate_cell {results} {
    set lines [gate::liberty cell $::gate_plan $::gate_corner $results 17.5168 stub]
    set library [liberty::parse "library (stub) \{\n[join $lines \n]\n\}"]
    liberty::cell $library cell
}

proc gate_pin {results pin attribute} {
    liberty::attribute [liberty::pin [gate_cell $results] $pin] $attribute
}

set gate_results [gate_stub $gate_plan]

test gate-stub-keys "the stub holds a figure for every printed key" -body {
    expr {[dict size $gate_results] > 1000}
} -result 1

test gate-group "the cell is a latch_posedge clock gate with both outputs on CLK and the latch" -body {
    set cell [gate_cell $gate_results]
    list [liberty::attribute $cell clock_gating_integrated_cell] \
         [liberty::attribute [liberty::pin $cell CLK] clock_gate_clock_pin] \
         [liberty::attribute [liberty::pin $cell GATE] clock_gate_enable_pin] \
         [liberty::attribute [liberty::pin $cell GCLK] state_function] \
         [liberty::attribute [liberty::pin $cell GCLK_N] state_function] \
         [liberty::attribute [liberty::pin $cell GCLK_N] clock_gate_out_pin]
} -result {latch_posedge true true CLK&IQ !(CLK&IQ) true}

foreach {name disabled enabled expected} {
    disabled-larger 9.0e-15 5.4e-15 0.0050000
    enabled-larger  5.4e-15 9.0e-15 0.0050000
} {
    test gate-clock-capacitance-$name "CLK's rise capacitance is the larger of the disabled and enabled charge" -body {
        set results $gate_results
        dict set results "pins 4 clock_rise CLK charge" $disabled
        dict set results "clock 4 1 rise clock_charge" $enabled
        gate_pin $results CLK rise_capacitance
    } -result $expected
}

foreach {name open closed expected} {
    open-larger   -9.0e-15 -5.4e-15 0.0050000
    closed-larger -5.4e-15 -9.0e-15 0.0050000
} {
    test gate-enable-capacitance-$name "GATE's fall capacitance is the larger of the open and closed charge" -body {
        set results $gate_results
        dict set results "pins 4 open_fall GATE charge" $open
        dict set results "pins 4 closed_fall GATE charge" $closed
        gate_pin $results GATE fall_capacitance
    } -result $expected
}

foreach {name rise fall} {
    rise-larger 2e-10 1e-10
    fall-larger 1e-10 2e-10
} {
    test gate-pulse-$name "CLK's low pulse width is the larger of the two GATE directions" -body {
        set results $gate_results
        dict set results "pulse 2 rise value" $rise
        dict set results "pulse 2 fall value" $fall
        set timing [lindex [liberty::timings [liberty::pin [gate_cell $results] CLK] CLK min_pulse_width] 0]
        lindex [dict get [liberty::table $timing fall_constraint] values] 0 1
    } -result 0.2
}

# The clock pin's energy is booked only while GATE is low, so an enabled
# edge's energy less the rising load's CV2 is all the outputs'.
test gate-energy-share "an enabled edge's energy less the rising load's CV2 is shared by both outputs" -body {
    set results $gate_results
    foreach key [dict keys $results "leakage *"] {
        if {![string match "* stored" $key]} {
            dict set results $key 0.0
        }
    }
    dict set results "clock 4 4 rise energy" 6e-14
    dict set results "pins 4 clock_rise energy" 1e-14
    set cell [gate_cell $results]
    set out   [liberty::table [lindex [liberty::children [liberty::pin $cell GCLK] internal_power] 0] rise_power]
    set out_n [liberty::table [lindex [liberty::children [liberty::pin $cell GCLK_N] internal_power] 0] fall_power]
    list [liberty::point $out 4 4] [liberty::point $out_n 4 4]
} -result {0.0437541 0.0437541}

test gate-clock-when "CLK's energy is the disabled gate's, booked while GATE is low" -body {
    set results $gate_results
    dict set results "pins 4 clock_rise energy" 1e-14
    set power [liberty::children [liberty::pin [gate_cell $results] CLK] internal_power]
    list [llength $power] [liberty::attribute [lindex $power 0] when] \
         [format %.4f [liberty::point [liberty::table [lindex $power 0] rise_power] 4]]
} -result {1 !GATE 0.0180}

foreach {name open closed expected} {
    open-larger   2e-14 1e-14 {!CLK 0.0360 CLK 0.0180}
    closed-larger 1e-14 2e-14 {!CLK 0.0180 CLK 0.0360}
} {
    test gate-enable-when-$name "GATE's energy is the open latch's while CLK is low and the closed one's while it is high" -body {
        set results $gate_results
        dict set results "pins 4 open_rise energy" $open
        dict set results "pins 4 closed_rise energy" $closed
        set found {}
        foreach power [liberty::children [liberty::pin [gate_cell $results] GATE] internal_power] {
            lappend found [liberty::attribute $power when] \
                [format %.4f [liberty::point [liberty::table $power rise_power] 4]]
        }
        set found
    } -result $expected
}

test gate-disabled-cycle "a disabled cycle is the supply's energy of both edges and the CLK driver's charge" -body {
    set results $gate_results
    dict set results "pins 4 clock_rise energy" -2e-15
    dict set results "pins 4 clock_fall energy" 4e-15
    dict set results "pins 4 clock_rise CLK charge" 6e-15
    lassign [gate::disabled_cycle $gate_plan $gate_corner $results stub] slew energy
    list $slew [format %.4f $energy]
} -result {0.1224745 0.0144}

# ---------------- Limits ----------------

foreach {name key value expected} {
    out-inside   "pins 3 GCLK highest"  0.1782 ok
    out-past     "pins 3 GCLK highest"  0.1818 "*'pins 3 GCLK highest' is at 0.101 of vdd, more than 10% from ground*"
    out_n-inside "pins 3 GCLK_N lowest" 1.6218 ok
    out_n-past   "pins 3 GCLK_N lowest" 1.6182 "*'pins 3 GCLK_N lowest' is at 0.899 of vdd, more than 10% from vdd*"
} {
    test gate-still-$name "a disabled output 10% from its rail, less or more 1% of that, is still or stops" -body {
        set results $gate_results
        dict set results $key $value
        if {[catch {gate_cell $results} message]} {
            set message
        } else {
            set ok ok
        }
    } -match glob -result $expected
}

test gate-still-direct "the band is judged on a share of vdd on each side" -body {
    list [deck::still k 0.0999 0 0.1 why stub] [deck::still k 0.9001 1 0.1 why stub] \
         [catch {deck::still k 0.1001 0 0.1 why stub}] [catch {deck::still k 0.8999 1 0.1 why stub}]
} -result {{} {} 1 1}

foreach {name key value expected} {
    out-inside   "clock 2 6 rise GCLK rise end"   1.7658 ok
    out-past     "clock 2 6 rise GCLK rise end"   1.7622 "*'clock 2 6 rise GCLK rise end' is at 0.979 of vdd, not settled at vdd"
    out_n-inside "clock 2 6 rise GCLK_N fall end" 0.0342 ok
    out_n-past   "clock 2 6 rise GCLK_N fall end" 0.0378 "*'clock 2 6 rise GCLK_N fall end' is at 0.021 of vdd, not settled at ground"
    fall-past    "clock 5 7 fall GCLK fall end"   0.0378 "*'clock 5 7 fall GCLK fall end' is at 0.021 of vdd*"
    rise-past    "clock 5 7 fall GCLK_N rise end" 1.7622 "*'clock 5 7 fall GCLK_N rise end' is at 0.979 of vdd*"
} {
    test gate-settled-$name "an output 2% short of its rail at a window's end, less or more 0.1%, passes or stops" -body {
        set results $gate_results
        dict set results $key $value
        if {[catch {gate_cell $results} message]} {
            set message
        } else {
            set ok ok
        }
    } -match glob -result $expected
}

test gate-lost-state "a leakage state whose operating point lost its enable stops" -body {
    set results $gate_results
    dict set results "leakage closed_1_0 stored" 0.0
    gate_cell $results
} -returnCodes error -match glob -result "*'leakage closed_1_0 stored' is at 0.000 of vdd, not settled at vdd"

test gate-bracket "a setup search whose ends do not bracket it stops" -body {
    set results $gate_results
    dict set results "setup 3 2 fall fail_end_passes" 1
    gate_cell $results
} -returnCodes error -match glob -result "*search 'setup 3 2 fall' does not bracket its answer*"

# ---------------- Missing and garbled output ----------------

test gate-missing-key "a figure that ngspice did not print stops the cell" -body {
    set results $gate_results
    dict unset results "clock 7 7 fall GCLK_N rise slew"
    gate_cell $results
} -returnCodes error -result "stub: no measurement 'clock 7 7 fall GCLK_N rise slew'"

test gate-missing-cycle "a disabled cycle without its clock charge stops" -body {
    set results $gate_results
    dict unset results "pins 4 clock_rise CLK charge"
    gate::disabled_cycle $gate_plan $gate_corner $results stub
} -returnCodes error -result "stub: no measurement 'pins 4 clock_rise CLK charge'"

test gate-missing-log "a run that left no log fails" -body {
    deck::parse [file join $gate_scratch absent.log] stub
} -returnCodes error -match glob -result "stub: no ngspice log *absent.log"

test gate-garbled-log "a garbled figure in the log fails" -body {
    set path [file join $gate_scratch garbled.log]
    set channel [open $path w]
    puts $channel "@ clock 4 4 rise GCLK rise delay = 1.2e-10\n@ pins 4 GCLK highest = 0.0x1"
    close $channel
    deck::parse $path stub
} -returnCodes error -match glob -result "*unparsed line '@ pins 4 GCLK highest = 0.0x1'*"

# ---------------- Trials in ngspice on a stub cell ----------------

# The stub cell has no transistors. Its outputs are sources whose level
# moves once at out_t1 and makes an excursion at out_t2, so each trial
# can be given an output just inside or just past each limit.

set gate_stub_netlist [file join $gate_scratch stub_gate.spice]
set channel [open $gate_stub_netlist w]
puts $channel [join {
    "* stub clock gate, outputs from sources"
    ".param out_0=0 out_1=0 out_2=0 out_t1=3e-10 out_t2=5e-10"
    ".param inv_0=1 inv_1=1 inv_2=1 inv_t1=3e-10 inv_t2=5e-10"
    ".subckt stub_gate CLK GATE VGND VNB VPB VPWR GCLK GCLK_N"
    "REN EN 0 1k"
    "VOUT GCLK 0 PWL(0 {out_0*vdd} {out_t1-1e-11} {out_0*vdd} {out_t1+1e-11} {out_1*vdd} {out_t2-1e-11} {out_1*vdd} {out_t2+1e-11} {out_2*vdd} {out_t2+5e-11} {out_2*vdd} {out_t2+7e-11} {out_1*vdd})"
    "VINV GCLK_N 0 PWL(0 {inv_0*vdd} {inv_t1-1e-11} {inv_0*vdd} {inv_t1+1e-11} {inv_1*vdd} {inv_t2-1e-11} {inv_1*vdd} {inv_t2+1e-11} {inv_2*vdd} {inv_t2+5e-11} {inv_2*vdd} {inv_t2+7e-11} {inv_1*vdd})"
    ".ends stub_gate"
} \n]
close $channel

# gate_stub_deck: one deck of cases, each output levels and times and a
# trial; prints '@ case NAME = 1' for a trial that passes
proc gate_stub_deck {name cases} {
    set plan $::gate_plan
    set text [deck::header "stub cases $name" unused $::gate_stub_netlist $::gate_corner stub_gate \
        [dict get $plan ports] {CLK GATE} {} {GCLK GCLK_N} {EN 0}]
    regsub -line {^\.lib .*$} $text "" text
    set lines {}
    foreach vector {out_delay out_n_delay clock_delay pass_end fail_end middle pass_ok fail_ok
                    trial_pass closing judge stop check_out check_out_n clock_start data_start clock_stop offset} {
        lappend lines "let $vector = 0"
    }
    foreach {case levels trial} $cases {
        foreach {param value} $levels {
            lappend lines "alterparam $param = $value"
        }
        lappend lines {*}$trial
        lappend lines [deck::report "case $case" trial_pass]
    }
    set folder [file join $::gate_scratch $name]
    file mkdir $folder
    set channel [open [file join $folder deck.sp] w]
    puts $channel "$text\n.control\nset noaskquit\n[join $lines \n]\nquit\n.endc\n.end"
    close $channel
    exec sh -c "cd '$folder' && OMP_NUM_THREADS=1 ngspice -b deck.sp > run.log 2>&1"
    deck::parse [file join $folder run.log] "stub deck $name"
}

# gate_trial: the lines of one trial at a fixed offset and relaxed delay
proc gate_trial {kind direction offset delay} {
    set lines [list "let offset = $offset" "let out_delay = $delay" "let out_n_delay = $delay" "let clock_delay = $delay"]
    lappend lines {*}[gate::trial $::gate_plan $kind $direction 1e-11 1e-11 1e-15 offset]
}

# A disabled gate's outputs: a glitch at 0.5 ns, before the clock edge.
set gate_disabled {}
foreach {case out inv} {
    out_inside   0.095 1 out_past     0.105 1
    inv_inside   0     0.905 inv_past     0     0.895
} {
    foreach {kind direction} {setup fall hold rise} {
        lappend gate_disabled "${kind}_$case" [list out_0 0 out_1 0 out_2 $out inv_0 1 inv_1 1 inv_2 $inv] \
            [gate_trial $kind $direction 0 1e-10]
    }
}

test gate-glitch-band "a disabled gate's glitch of 9.5% passes and of 10.5% fails, on both outputs, at any time" -body {
    set found [gate_stub_deck disabled $gate_disabled]
    lmap key [dict keys $found] {list [lindex $key 1] [expr {int([dict get $found $key])}]}
} -result {{setup_out_inside 1} {hold_out_inside 1} {setup_out_past 0} {hold_out_past 0} {setup_inv_inside 1} {hold_inv_inside 1} {setup_inv_past 0} {hold_inv_past 0}}

# An enabled gate, setup rising: the closing edge is at 1.825 ns, the
# push-out checks at 1.935 ns and the judging time at 2.025 ns.
set gate_enabled {}
foreach {case out_t1 out_2 inv_t1 inv_2} {
    in_time       1.930e-9 1    1.930e-9 0
    out_late      1.940e-9 1    1.930e-9 0
    inv_late      1.930e-9 1    1.940e-9 0
    out_sags      1.930e-9 0.895 1.930e-9 0
    out_sags_less 1.930e-9 0.905 1.930e-9 0
    inv_rises     1.930e-9 1    1.930e-9 0.105
} {
    lappend gate_enabled $case [list out_0 0 out_1 1 out_2 $out_2 out_t1 $out_t1 out_t2 2.3e-9 \
                                     inv_0 1 inv_1 0 inv_2 $inv_2 inv_t1 $inv_t1 inv_t2 2.3e-9] \
        [gate_trial setup rise 0 1e-10]
}

test gate-pushout-band "an enabled gate passes only by 1.1 times its delay and within 10% of the rail after judging" -body {
    set found [gate_stub_deck enabled $gate_enabled]
    lmap key [dict keys $found] {list [lindex $key 1] [expr {int([dict get $found $key])}]}
} -result {{in_time 1} {out_late 0} {inv_late 0} {out_sags 0} {out_sags_less 1} {inv_rises 0}}

# A low pulse on CLK with GATE low: the gate was enabled before the
# pulse, whose rising edge is at 1.525 ns with an offset of 0.3 ns.
set gate_pulse {}
foreach {case out_t1} {
    fallen_before 1.50e-9
    falling_after 1.55e-9
} {
    lappend gate_pulse $case [list out_0 1 out_1 0 out_2 0 out_t1 $out_t1 out_t2 2.5e-9 \
                                   inv_0 0 inv_1 1 inv_2 1 inv_t1 $out_t1 inv_t2 2.5e-9] \
        [gate_trial pulse fall 3e-10 1e-10]
}

test gate-pulse-closing "a disabled gate after a low pulse is judged from the closing edge" -body {
    set found [gate_stub_deck pulse $gate_pulse]
    lmap key [dict keys $found] {list [lindex $key 1] [expr {int([dict get $found $key])}]}
} -result {{fallen_before 1} {falling_after 0}}

# The relaxed delay that sets the judging time is the larger of the two.
set gate_delays {}
foreach {case out_t1 inv_t1} {
    out_slower 4.0e-10 3.0e-10
    inv_slower 3.0e-10 4.0e-10
} {
    set lines [gate::reference $gate_plan "reference $case" 1e-11 1e-15]
    lappend lines "let trial_pass = clock_delay"
    lappend gate_delays $case [list out_0 0 out_1 1 out_2 1 out_t1 $out_t1 out_t2 1e-9 \
                                    inv_0 1 inv_1 0 inv_2 0 inv_t1 $inv_t1 inv_t2 1e-9] $lines
}

test gate-clock-delay "the judging delay is the larger of unequal output delays, in either order" -body {
    set found [gate_stub_deck delays $gate_delays]
    list [format %.0f [expr {[dict get $found "case out_slower"] * 1e12}]] \
         [format %.0f [expr {[dict get $found "case inv_slower"] * 1e12}]]
} -result {195 195}

cleanupTests
