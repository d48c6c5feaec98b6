# ----------------------------------------------------------------------
# tristate.test  Three-state kind, its holder and its cell group
# ----------------------------------------------------------------------

package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
foreach part {corners deck writer tristate} {
    source [file join $root char $part.tcl]
}
source [file join $root tools liberty.tcl]
set tristate_scratch [file join $root build tests tristate]
file delete -force $tristate_scratch
file mkdir $tristate_scratch

set tristate_plan [source [file join $root char cells sumac_lf__readsel_1.tcl]]
dict set tristate_plan vdd 1.8
set tristate_corner [corner::parse tt_025C_1v80]

# ---------------- Plan ----------------

test tristate-plan-ports "the plan's ports are the schematic's, in its order" -body {
    set channel [open [file join $root cells sumac_lf__readsel_1.spice]]
    regexp -line {^\.subckt sumac_lf__readsel_1 (.*)$} [read $channel] -> ports
    close $channel
    expr {[string trim $ports] eq [dict get $tristate_plan ports]}
} -result 1

test tristate-states "each state names the data and the enable pair, and nothing is stored" -body {
    lmap {state settings stored when} [tristate::states $tristate_plan] {list $state $stored $when}
} -result {{on_0 {} !A&S&!S_N} {on_1 {} A&S&!S_N} {off_0 {} !A&!S&S_N} {off_1 {} A&!S&S_N}}

# ---------------- Holder ----------------

test holder-on "a holder from t1 to a later t2 is on" -body {
    lrange [deck::holder 1 1e-9 2e-9] 0 2
} -result {{alterparam holder_on = 1} {alterparam holder_from = 1.000000e-09} {alterparam holder_to = 2.000000e-09}}

test holder-off "a holder whose end is not after its start is off" -body {
    lindex [deck::holder 1 2e-9 2e-9] 0
} -result {alterparam holder_on = 0}

# A stub cell whose output only has a leak to ground: the holder must
# hold it at vdd inside its window and leave it to fall outside it.
test holder-deck "the holder holds the output inside its window and lets go after it" -body {
    set netlist [file join $tristate_scratch stub.spice]
    set channel [open $netlist w]
    puts $channel ".subckt stub A S VGND VNB VPB VPWR Z\nRleak Z VGND 100k\n.ends stub"
    close $channel
    set text [deck::header "stub holder" unused $netlist $tristate_corner stub \
        {A S VGND VNB VPB VPWR Z} {A S} {} {Z} "" z]
    regsub -line {^\.lib .*$} $text "" text
    set lines [list "alterparam cload = 1e-15"]
    lappend lines {*}[deck::holder 1 1e-9 3e-9] {*}[deck::run 6e-9]
    lappend lines [deck::value_at before z 0.5e-9] [deck::value_at held z 2.9e-9] [deck::value_at after z 5.9e-9]
    foreach name {before held after} {
        lappend lines [deck::report $name $name]
    }
    set folder [file join $tristate_scratch holder]
    file mkdir $folder
    set channel [open [file join $folder deck.sp] w]
    puts $channel "$text\n.control\n[join $lines \n]\nquit\n.endc\n.end"
    close $channel
    exec sh -c "cd '$folder' && OMP_NUM_THREADS=1 ngspice -b deck.sp > run.log 2>&1"
    set found [deck::parse [file join $folder run.log] "holder deck"]
    list [expr {[dict get $found before] < 0.01}] [expr {abs([dict get $found held] - 1.8) < 0.01}] \
         [expr {[dict get $found after] < 0.1}]
} -result {1 1 1}

# ---------------- Enabling history ----------------

# tristate_ramps: a pin's starting level, full ramp and the ramp starts
# that it uses, from the alterparam lines of an experiment
proc tristate_ramps {lines pin} {
    set starts {}
    foreach line $lines {
        regexp "^alterparam ${pin}_v = (\\S+)\$" $line -> level
        regexp "^alterparam ${pin}_r = (\\S+)\$" $line -> ramp
        if {[regexp "^alterparam ${pin}_t\\d = (\\S+)\$" $line -> time] && $time < $deck::unused} {
            lappend starts $time
        }
    }
    list $level $ramp $starts
}

# tristate_setting: the value of one alterparam line
proc tristate_setting {lines parameter} {
    regexp -line "^alterparam $parameter = (\\S+)\$" [join $lines \n] -> value
    return $value
}

# The enabling edge is timed after A has changed to its level while S
# was off, at the tables' fastest slew of 10 ps, with the output held
# at the other rail through at least 10 ns of rest.
foreach {level direction held} {0 rise 0 1 fall 1} {
    test tristate-enable-history-$direction "the Z $direction deck changes A while S is off, long before the timed S edge" -body {
        set lines [tristate::enable $level $tristate_plan 4 4 1.224745e-10 6.3246e-15]
        lassign [tristate_ramps $lines A] a_level a_ramp a_starts
        lassign [tristate_ramps $lines S] s_level s_ramp s_starts
        lassign $s_starts on off enable
        set change [lindex $a_starts 0]
        regexp {from=(\S+)} [lsearch -inline $lines "meas tran enable_middle *"] -> timed
        list $a_level [llength $a_starts] [format %.1f [expr {$a_ramp * 0.6e12}]] $s_level [llength $s_starts] \
            [expr {$change >= $off + $s_ramp}] [expr {$enable - ($change + $a_ramp) >= 1e-8}] \
            [expr {$timed == $enable}] [tristate_setting $lines hold_v] \
            [expr {[tristate_setting $lines holder_from] <= $change && [tristate_setting $lines holder_to] < $enable}]
    } -result [list [expr {!$level}] 1 10.0 0 3 1 1 1 $held 1]
}

# tristate_trial: the enable experiment at tt, slew 4 and load 4, run
# on the extracted read select, with the inner nodes of both stacks and
# Z printed at the start of the timed S edge
proc tristate_trial {level} {
    set netlist [file join $::root build extracted sumac_lf__readsel_1.spice]
    set text [deck::header "enabling trial" [corner::models] $netlist $::tristate_corner sumac_lf__readsel_1 \
        [dict get $::tristate_plan ports] {A S} {S_N S} {Z} {} z]
    set lines [tristate::enable $level $::tristate_plan 4 4 1.224745e-10 6.3246e-15]
    lassign [tristate_ramps $lines S] - - starts
    foreach node {xdut.midn xdut.midp z} {
        set name [string map {xdut. ""} $node]
        lappend probes [deck::value_at start_$name $node [lindex $starts 2]] [deck::report "$name at start" start_$name]
    }
    set folder [file join $::tristate_scratch trial_$level]
    file mkdir $folder
    set channel [open [file join $folder deck.sp] w]
    puts $channel "$text\n.control\n[join [linsert $lines end-1 {*}$probes] \n]\nquit\n.endc\n.end"
    close $channel
    exec sh -c "cd '$folder' && OMP_NUM_THREADS=1 ngspice -b deck.sp > run.log 2>&1"
    deck::parse [file join $folder run.log] "enabling trial"
}

# The trial must start from the stack's inner node past its rail, to
# -0.22 V or 2.10 V at least, and the committed Liberty's S to Z delay
# at the same point must be the trial's within 0.5 ps.
set tristate_library [liberty::read [file join $root lib sumac_lf__tt_025C_1v80.lib]]
set tristate_enabling [lindex [liberty::timings [liberty::pin [liberty::cell $tristate_library sumac_lf__readsel_1] Z] \
    S three_state_enable] 0]
foreach {level direction node limit} {0 rise midn -0.22 1 fall midp 2.10} {
    test tristate-enable-trial-$direction "the Z $direction trial starts with $node past its rail, as the Liberty's delay does" -body {
        set found [tristate_trial $level]
        set volts [dict get $found "$node at start"]
        set delay [dict get $found "enable 4 4 $level $direction delay"]
        set table [liberty::point [liberty::table $tristate_enabling cell_$direction] 4 4]
        list [expr {$level ? $volts > $limit : $volts < $limit}] \
            [expr {abs([dict get $found "z at start"] - 1.8 * $level) < 0.01}] [expr {abs($delay * 1e9 - $table) < 5e-4}]
    } -result {1 1 1}
}

# ---------------- The cell group from a stub set of results ----------------

# tristate_stub: every key the kind's control loop prints, with stub values
proc tristate_stub {plan} {
    set results [dict create]
    foreach line [tristate::control $plan] {
        if {![regexp {^echo "@ (.+) = \$&} $line -> key]} {
            continue
        }
        switch -glob -- $key {
            "* fall end"        {set value 0.0}
            "* rise end"        {set value 1.8}
            "disable * driven"  {set value 2e-5}
            "leakage *"         {set value 2e-11}
            default       {set value 1e-10}
        }
        dict set results $key $value
    }
    return $results
}

proc tristate_cell {results} {
    set lines [tristate::liberty cell $::tristate_plan $::tristate_corner $results 3.7536 stub]
    liberty::cell [liberty::parse "library (stub) \{\n[join $lines \n]\n\}"] cell
}

set tristate_results [tristate_stub $tristate_plan]

test tristate-group "Z is the inverse of A, off while S is low and S_N high, enabled from both" -body {
    set z [liberty::pin [tristate_cell $tristate_results] Z]
    list [liberty::attribute $z function] [liberty::attribute $z three_state] \
         [llength [liberty::timings $z A combinational]] [llength [liberty::timings $z S three_state_enable]] \
         [llength [liberty::timings $z S_N three_state_enable]]
} -result {!A !S&S_N 1 1 1}

foreach {name rise fall expected} {
    rise-larger 9.0e-15 5.4e-15 0.0050000
    fall-larger 5.4e-15 9.0e-15 0.0050000
} {
    test tristate-output-capacitance-$name "Z's capacitance is the larger of the disabled output's charges" -body {
        set results $tristate_results
        dict set results "output 4 rise charge" $rise
        dict set results "output 4 fall charge" [expr {-$fall}]
        liberty::attribute [liberty::pin [tristate_cell $results] Z] capacitance
    } -result $expected
}

test tristate-enable-energy "an enabling edge's energy is less the rising load's CV2 and the enable pin's" -body {
    set results $tristate_results
    foreach key [dict keys $results "leakage *"] {
        dict set results $key 0.0
    }
    dict set results "enable 4 4 0 rise energy" 6e-14
    dict set results "pins 4 enable_rise energy" 1e-14
    set power [lindex [liberty::children [liberty::pin [tristate_cell $results] Z] internal_power] 1]
    list [liberty::attribute $power related_pin] [liberty::point [liberty::table $power rise_power] 4 4]
} -result {S 0.0695083}

foreach {name current expected} {
    inside   -1.01e-9 ok
    past     -0.99e-9 "*the enabled output draws -9.9e-10 A at mid-rail at slew 2 with data 1*"
} {
    test tristate-driven-$name "a driven current of 1 nA, more or less 1%, times the disabling edge or stops" -body {
        set results $tristate_results
        dict set results "disable 2 1 driven" $current
        if {[catch {tristate_cell $results} message]} {
            set message
        } else {
            set ok ok
        }
    } -match glob -result $expected
}

test tristate-disable-edges "a driven low output goes to Z as cell_rise, a driven high one as cell_fall" -body {
    set results $tristate_results
    dict set results "disable 4 1 delay" 1e-11
    dict set results "disable 4 0 delay" 3e-11
    set z [liberty::pin [tristate_cell $results] Z]
    set timing [lindex [liberty::timings $z S three_state_disable] 0]
    list [liberty::point [liberty::table $timing cell_rise] 4 4] [liberty::point [liberty::table $timing cell_fall] 4 4]
} -result {0.01 0.03}

test tristate-unsettled "an enabled output short of its rail at a window's end stops" -body {
    set results $tristate_results
    dict set results "enable 3 5 1 fall end" 0.05
    tristate_cell $results
} -returnCodes error -match glob -result "*'enable 3 5 1 fall end' is at 0.028 of vdd, not settled at ground"

test tristate-missing "a figure that ngspice did not print stops the cell" -body {
    set results $tristate_results
    dict unset results "output 4 rise charge"
    tristate_cell $results
} -returnCodes error -result "stub: no measurement 'output 4 rise charge'"

# ---------------- A second simulation of one disabling edge ----------------

# tests/cases/sumac_lf__readsel_1_disable.sp cuts off the pull-up stack
# with its own sources and measures. The Liberty's cell_fall of the
# disabling arc at slew 4 must agree within 2 ps, and its cell_rise
# must differ from it by more than that, so that a swapped edge shows.
test tristate-second-simulation "the disabling delay agrees with an independent deck" -body {
    set channel [open [file join $root tests cases sumac_lf__readsel_1_disable.sp]]
    set text [read $channel]
    close $channel
    set models  [file join $env(PDK_ROOT) $env(PDK) libs.tech combined sky130.lib.spice]
    set netlist [file join $root build extracted sumac_lf__readsel_1.spice]
    set folder [file join $tristate_scratch second]
    file mkdir $folder
    set channel [open [file join $folder deck.sp] w]
    puts $channel [string map [list MODELS $models NETLIST $netlist] $text]
    close $channel
    set channel [open [file join $folder .spiceinit] w]
    puts $channel "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1"
    close $channel
    exec sh -c "cd '$folder' && ngspice -b deck.sp > run.log 2>&1"
    set disable_simulated [dict get [deck::parse [file join $folder run.log] "disable deck"] disable_delay]

    set library [liberty::read [file join $root lib sumac_lf__tt_025C_1v80.lib]]
    set z [liberty::pin [liberty::cell $library sumac_lf__readsel_1] Z]
    set timing [lindex [liberty::timings $z S three_state_disable] 0]
    set fall [liberty::point [liberty::table $timing cell_fall] 4 4]
    set rise [liberty::point [liberty::table $timing cell_rise] 4 4]
    list [expr {abs($fall - $disable_simulated * 1e9) < 0.002}] [expr {abs($rise - $fall) > 0.002}]
} -result {1 1}

cleanupTests
