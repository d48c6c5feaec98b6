# ----------------------------------------------------------------------
# flop.test  Flip-flop kind, its states and its cell group
# ----------------------------------------------------------------------

package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
foreach part {corners deck writer flop} {
    source [file join $root char $part.tcl]
}
source [file join $root tools liberty.tcl]

set flop_plan [source [file join $root char cells sumac_lf__writedrv_2.tcl]]
dict set flop_plan vdd 1.8
set flop_corner [corner::parse tt_025C_1v80]

# ---------------- Plan ----------------

test flop-plan-ports "the plan's ports are the schematic's, in its order" -body {
    set channel [open [file join $root cells sumac_lf__writedrv_2.spice]]
    regexp -line {^\.subckt sumac_lf__writedrv_2 (.*)$} [read $channel] -> ports
    close $channel
    expr {[string trim $ports] eq [dict get $flop_plan ports]}
} -result 1

test flop-states "eight states of clock, data and stored bit, the output the stored bit's inverse" -body {
    lmap {state settings stored when} [flop::states $flop_plan] {list $stored $when}
} -result {{0 !CLK&!D&Q_N} {1 !CLK&!D&!Q_N} {0 !CLK&D&Q_N} {1 !CLK&D&!Q_N} {0 CLK&!D&Q_N} {1 CLK&!D&!Q_N} {0 CLK&D&Q_N} {1 CLK&D&!Q_N}}

test flop-nodesets "the slave's node holds the inverse of the bit and the master's the bit" -body {
    set text [deck::header stub unused stub.spice $flop_corner stub [dict get $flop_plan ports] {CLK D} {} {Q_N} \
        [dict get $flop_plan state_nodes]]
    regexp -all -inline -line {^\.nodeset .*$} $text
} -result {{.nodeset v(xdut.ss)={(1-stored)*vdd}} {.nodeset v(xdut.sm)={stored*vdd}}}

test flop-stored-share "the leakage check reads the slave's inverted node as the bit" -body {
    set lines [deck::leakage [lrange [flop::states $flop_plan] 0 3] {CLK D} 1.8 [dict get $flop_plan state_nodes]]
    lindex $lines [lsearch -glob $lines "let * = (1 - v(xdut.ss)*"]
} -result {let state_0_0_0_stored = (1 - v(xdut.ss) / 1.800000e+00)}

# ---------------- The cell group from a stub set of results ----------------

# flop_stub: every key the kind's control loop prints, with stub values
proc flop_stub {plan} {
    set results [dict create]
    foreach line [flop::control $plan] {
        if {![regexp {^echo "@ (.+) = \$&} $line -> key]} {
            continue
        }
        switch -glob -- $key {
            "* fall end"                    {set value 0.0}
            "* rise end"                    {set value 1.8}
            "*pass_end_passes"              {set value 1}
            "*fail_end_passes"              {set value 0}
            "* bracket"                     {set value 1e-12}
            "pins * 0 output *"             {set value 1.8}
            "pins * 1 output *"             {set value 0.0}
            "leakage state_0_* stored" -
            "leakage state_1_* stored"      {set value [string index $key end-7]}
            "leakage *"                     {set value 2e-11}
            default                         {set value 1e-10}
        }
        dict set results $key $value
    }
    return $results
}

proc flop_cell {results} {
    set lines [flop::liberty cell $::flop_plan $::flop_corner $results 25.024 stub]
    liberty::cell [liberty::parse "library (stub) \{\n[join $lines \n]\n\}"] cell
}

set flop_results [flop_stub $flop_plan]

test flop-group "Q_N is IQ_N of a flip-flop taking D at CLK's rise, timed from that edge" -body {
    set cell [flop_cell $flop_results]
    set ff [lindex [liberty::children $cell ff] 0]
    set q [liberty::pin $cell Q_N]
    list [liberty::attribute $ff next_state] [liberty::attribute $ff clocked_on] \
         [liberty::attribute $q function] [llength [liberty::timings $q CLK rising_edge]] \
         [llength [liberty::timings [liberty::pin $cell D] CLK setup_rising]] \
         [llength [liberty::timings [liberty::pin $cell CLK] CLK min_pulse_width]]
} -result {D CLK IQ_N 1 1 2}

foreach {name high low} {
    high-larger 2e-10 1e-10
    low-larger  1e-10 2e-10
} {
    test flop-pulses-$name "the high and low pulse widths come from their own searches" -body {
        set results $flop_results
        dict set results "pulse high 2 rise value" $high
        dict set results "pulse low 2 fall value" $low
        set found {}
        foreach timing [liberty::timings [liberty::pin [flop_cell $results] CLK] CLK min_pulse_width] {
            foreach group {rise_constraint fall_constraint} {
                if {[llength [liberty::children $timing $group]] > 0} {
                    lappend found $group [liberty::point [liberty::table $timing $group] 2]
                }
            }
        }
        set found
    } -result [list rise_constraint [expr {$high * 1e9}] fall_constraint [expr {$low * 1e9}]]
}

test flop-clock-energy "a clock edge's energy is less the rising load's CV2 and the clock pin's, by the bit taken" -body {
    set results $flop_results
    foreach key [dict keys $results "leakage *"] {
        if {![string match "* stored" $key]} {
            dict set results $key 0.0
        }
    }
    dict set results "clock 4 4 take_0 rise energy" 6e-14
    dict set results "pins 4 0 clock_rise energy" 1e-14
    set power [lindex [liberty::children [liberty::pin [flop_cell $results] Q_N] internal_power] 0]
    liberty::point [liberty::table $power rise_power] 4 4
} -result 0.0695083

test flop-lost-state "a leakage state whose slave lost its bit stops" -body {
    set results $flop_results
    dict set results "leakage state_1_0_1 stored" 0.0
    flop_cell $results
} -returnCodes error -match glob -result "*'leakage state_1_0_1 stored' is at 0.000 of vdd, not settled at vdd"

test flop-bracket "a hold search whose ends do not bracket it stops" -body {
    set results $flop_results
    dict set results "hold 3 1 fall fail_end_passes" 1
    flop_cell $results
} -returnCodes error -match glob -result "*search 'hold 3 1 fall' does not bracket its answer*"

cleanupTests
