# ----------------------------------------------------------------------
# flop.tcl  Experiments and Liberty groups of a rising-edge flip-flop
# ----------------------------------------------------------------------
#
# A master-slave flip-flop that takes its data pin at the rising edge of
# its clock, with one output that is the stored bit or its inverse
# (inverting). The plan's state_nodes list each storage node with 1
# where it holds the inverse of the stored bit; the first is the
# slave's, whose level the leakage states check. The search, bracket
# and settling checks are the shared ones of char/deck.tcl.

namespace eval flop {
    variable start      2e-10
    variable settle     1e-9
    variable settle_per 1e5
    variable step       [expr {pow(2, -39)}]
    variable trial_step [expr {pow(2, -36)}]
    variable pushout    1.1
    variable band       0.1
}

# ---------------- Names ----------------

# names: the caller's variables for the cell's pins, sense and supply
proc flop::names {cell} {
    foreach {variable key} {vdd vdd data data clock clock falls inverting} {
        upvar 1 $variable value
        set value [dict get $cell $key]
    }
    upvar 1 out out
    set out [string tolower [dict get $cell output]]
}

# window: time from a ramp start until the output has settled
proc flop::window {ramp load} {
    variable settle
    variable settle_per
    return [expr {$ramp + $settle + $settle_per * $load}]
}

# level: the output's rail for a stored bit
proc flop::level {cell stored} {
    expr {$stored != [dict get $cell inverting]}
}

# ---------------- Delay and energy tables ----------------

# clock: one clock cycle with no change, then data rises and a rising
# clock edge takes it, then data falls and the next edge takes that
proc flop::clock {cell i j slew load} {
    variable start
    variable step
    names $cell
    set ramp  [expr {$slew / 0.6}]
    set span  [window $ramp $load]
    set quiet [window $ramp 0]
    set key   "clock $i $j"
    deck::times at $start [list $quiet $quiet $quiet $span $quiet $quiet $span]

    set lines [list "* clock to output, slew $i load $j" "alterparam cload = [deck::number $load]" \
                    "alterparam stored = 0"]
    lappend lines {*}[deck::waveform $clock 0 $ramp [list $at(0) $at(1) $at(3) $at(4) $at(6)]]
    lappend lines {*}[deck::waveform $data 0 $ramp [list $at(2) $at(5)]]
    lappend lines {*}[deck::run $at(7) $step]
    foreach {edge k stored} {take_1 3 1 take_0 6 0} {
        set direction [expr {[level $cell $stored] ? "rise" : "fall"}]
        lappend lines {*}[deck::edge "$key $edge" $edge $out $direction $at($k) $ramp $span $vdd]
        lappend lines {*}[deck::supply ${edge}_supply $at($k) [expr {$at($k) + $span}]]
        lappend lines [deck::report "$key $edge $direction energy" ${edge}_supply]
        lappend lines {*}[deck::charge ${edge}_clock V$clock $at($k) [expr {$at($k) + $span}]]
        lappend lines [deck::report "$key $edge clock_charge" ${edge}_clock]
    }
    lappend lines [deck::release]
    return $lines
}

# pins: input pin energies and charges with the output still, for one
# stored bit. With data equal to it the clock rises and falls three
# times, the last cycle measured; data then moves away and back twice
# with the clock low and twice with it high, each last cycle measured.
proc flop::pins {stored cell i slew load} {
    variable start
    variable step
    names $cell
    set ramp  [expr {$slew / 0.6}]
    set quiet [window $ramp 0]
    set key   "pins $i $stored"
    deck::times at $start [lrepeat 15 $quiet]
    set away [expr {$stored ? "fall" : "rise"}]
    set back [expr {$stored ? "rise" : "fall"}]

    set lines [list "* input pins, slew $i, stored $stored" "alterparam cload = [deck::number $load]" \
                    "alterparam stored = $stored"]
    lappend lines {*}[deck::waveform $clock 0 $ramp [list $at(0) $at(1) $at(2) $at(3) $at(4) $at(5) $at(10)]]
    lappend lines {*}[deck::waveform $data $stored $ramp [list $at(6) $at(7) $at(8) $at(9) \
                                                             $at(11) $at(12) $at(13) $at(14)]]
    lappend lines {*}[deck::run $at(15) $step]
    lappend lines "meas tran still_highest max v($out) from=0 to=[deck::number $at(15)]"
    lappend lines "meas tran still_lowest min v($out) from=0 to=[deck::number $at(15)]"
    lappend lines [deck::report "$key output highest" still_highest]
    lappend lines [deck::report "$key output lowest" still_lowest]
    lappend lines {*}[deck::events $key $quiet [list clock_rise $at(4) $clock clock_fall $at(5) $clock \
                                           low_$away $at(8) $data low_$back $at(9) $data \
                                           high_$away $at(13) $data high_$back $at(14) $data]]
    lappend lines [deck::release]
    return $lines
}

# ---------------- Constraints by bisection ----------------

# A trial starts with the clock low and the other bit stored, and
# passes when a rising clock edge has taken its bit: the output crosses
# the middle of its swing by pushout times its relaxed delay after the
# edge, and lies within band of that bit's rail from the judging time
# on. A trial's direction is that of the data edge. Setup moves data
# offset before the clock edge, which is to take the new bit. Hold
# moves data offset after the clock edge, which is to take the bit that
# data leaves. A high pulse of width offset takes data set long before,
# and a low pulse of width offset lets the master take data that moved
# while the clock was high.

# trial: control lines of one trial; offset is a vector name
proc flop::trial {cell kind direction clock_ramp data_ramp load offset} {
    variable start
    variable trial_step
    variable pushout
    variable band
    names $cell
    set base  [expr {$start + $clock_ramp + $data_ramp + 1.6e-9}]
    set rise  [expr {$direction eq "rise"}]
    set old   [expr {!$rise}]

    # The edge is to take the bit that data moves to, except in a hold
    # trial, where it is to take the bit that data leaves; the other
    # bit is stored at the start, so that the output changes.
    set taken [expr {$kind eq "hold" ? $old : $rise}]
    set level [level $cell $taken]
    set lines [list "alterparam cload = [deck::number $load]" "alterparam stored = [expr {!$taken}]"]

    switch -- $kind {
        setup {
            lappend lines "let clock_start = [deck::number [expr {$base + $data_ramp / 2 - $clock_ramp / 2}]] + $offset"
            lappend lines "let closing = [deck::number [expr {$base + $data_ramp / 2}]] + $offset"
            lappend lines {*}[deck::waveform $clock 0 $clock_ramp {clock_start}]
            lappend lines {*}[deck::waveform $data $old $data_ramp [list $base]]
        }
        hold {
            lappend lines "let data_start = [deck::number [expr {$base + $clock_ramp / 2 - $data_ramp / 2}]] + $offset"
            lappend lines "let closing = [deck::number [expr {$base + $clock_ramp / 2}]]"
            lappend lines {*}[deck::waveform $clock 0 $clock_ramp [list $base]]
            lappend lines {*}[deck::waveform $data $old $data_ramp {data_start}]
        }
        high {
            set moved [expr {$start + $data_ramp}]
            lappend lines "let clock_stop = [deck::number $base] + $offset"
            lappend lines "let closing = [deck::number [expr {$base + $clock_ramp / 2}]]"
            lappend lines {*}[deck::waveform $data $old $data_ramp [list $moved]]
            lappend lines {*}[deck::waveform $clock 0 $clock_ramp {}]
            lappend lines "alterparam ${clock}_pulse = 1" "alterparam ${clock}_p1 = [deck::number $base]" \
                          "alterparam ${clock}_p2 = \$&clock_stop"
        }
        low {
            set moved [expr {$start + $clock_ramp + 0.5e-9}]
            set fall  [expr {$moved + $data_ramp + 0.5e-9}]
            lappend lines "let clock_stop = [deck::number $fall] + $offset"
            lappend lines "let closing = [deck::number [expr {$fall + $clock_ramp / 2}]] + $offset"
            lappend lines {*}[deck::waveform $data $old $data_ramp [list $moved]]
            lappend lines {*}[deck::waveform $clock 0 $clock_ramp [list $start]]
            lappend lines "alterparam ${clock}_pulse = -1" "alterparam ${clock}_p1 = [deck::number $fall]" \
                          "alterparam ${clock}_p2 = \$&clock_stop"
        }
    }
    lappend lines "let judge = closing + 2 * clock_delay"
    lappend lines "let check = closing + $pushout * clock_delay"
    lappend lines "let stop = judge + [deck::number [expr {1e-9 + $clock_ramp + $data_ramp}]]"
    lappend lines reset "tran [deck::exact $trial_step] \$&stop"

    set low     [expr {$level ? (1 - $band) * $vdd : -$vdd}]
    set high    [expr {$level ? $vdd * 2 : $band * $vdd}]
    set compare [expr {$level ? "ge" : "le"}]
    lappend lines "meas tran trial_min min v($out) from=\$&judge to=\$&stop"
    lappend lines "meas tran trial_max max v($out) from=\$&judge to=\$&stop"
    lappend lines "meas tran trial_check find v($out) at=\$&check"
    lappend lines "let trial_pass = (trial_min ge [deck::number $low]) & (trial_max le [deck::number $high])\
        & (trial_check $compare [deck::number [expr {$vdd / 2}]])"
    lappend lines [deck::release]
    return $lines
}

# reference: the relaxed delay from a rising clock edge that takes data
# set long before, kept in clock_delay
proc flop::reference {cell direction clock_ramp data_ramp load} {
    variable start
    variable step
    names $cell
    set rise  [expr {$direction eq "rise"}]
    set moved [expr {$start + $data_ramp}]
    set edge  [expr {$moved + $data_ramp + 1e-9}]
    set stop  [expr {$edge + [window $clock_ramp $load]}]
    set lines [list "alterparam cload = [deck::number $load]" "alterparam stored = [expr {!$rise}]"]
    lappend lines {*}[deck::waveform $data [expr {!$rise}] $data_ramp [list $moved]]
    lappend lines {*}[deck::waveform $clock 0 $clock_ramp [list $edge]]
    lappend lines {*}[deck::run $stop $step]
    set output_direction [expr {[level $cell $rise] ? "rise" : "fall"}]
    lappend lines [deck::crossing clock_cross $out 0.5 $output_direction $edge $vdd]
    lappend lines "let clock_delay = clock_cross - [deck::number [expr {$edge + $clock_ramp / 2}]]"
    lappend lines [deck::release]
    return $lines
}

# constraints: setup and hold of data over the constraint grid, and the
# high and low pulse widths of the clock
proc flop::constraints {cell} {
    set slews [dict get $cell constraint_slews]
    set load  [dict get $cell constraint_load]
    set lines {}
    set i 0
    foreach clock_slew $slews {
        incr i
        set clock_ramp [expr {$clock_slew / 0.6}]
        set j 0
        foreach data_slew $slews {
            incr j
            set data_ramp [expr {$data_slew / 0.6}]
            set reach [expr {($clock_ramp + $data_ramp) / 2}]
            # a hold trial takes the bit that data leaves, so its
            # relaxed delay is that of the other data direction
            foreach direction {rise fall} other {fall rise} {
                foreach {kind taken pass fail} [list \
                        setup $direction [expr {$reach + 1.5e-9}] [expr {-$reach - 0.3e-9}] \
                        hold  $other     [expr {$reach + 0.3e-9}] [expr {-$reach - 1.5e-9}]] {
                    lappend lines "* relaxed delay, point $i $j $kind $direction"
                    lappend lines {*}[reference $cell $taken $clock_ramp $data_ramp $load]
                    lappend lines {*}[deck::search "$kind $i $j $direction" \
                        [list flop::trial $cell $kind $direction $clock_ramp $data_ramp $load] $pass $fail]
                }
            }
        }
        set data_ramp [expr {[lindex $slews 0] / 0.6}]
        foreach direction {rise fall} {
            lappend lines "* relaxed delay, pulses $i $direction"
            lappend lines {*}[reference $cell $direction $clock_ramp $data_ramp $load]
            foreach kind {high low} {
                lappend lines {*}[deck::search "pulse $kind $i $direction" \
                    [list flop::trial $cell $kind $direction $clock_ramp $data_ramp $load] \
                    [expr {$clock_ramp + 3e-9}] 0]
            }
        }
    }
    return $lines
}

# ---------------- Leakage ----------------

# states: name, source settings, stored bit and Liberty condition of
# each state; the clock low leaves the master open to data
proc flop::states {cell} {
    names $cell
    set output [dict get $cell output]
    set states {}
    foreach level {0 1} {
        foreach value {0 1} {
            foreach stored {0 1} {
                set when [list [expr {$level ? "" : "!"}]$clock [expr {$value ? "" : "!"}]$data \
                               [expr {[flop::level $cell $stored] ? "" : "!"}]$output]
                lappend states "state_${level}_${value}_$stored" \
                    [list ${clock}_v $level ${clock}_pulse 0 ${data}_v $value] $stored [join $when &]
            }
        }
    }
    return $states
}

proc flop::leakage {cell} {
    names $cell
    return [deck::leakage [states $cell] [list $clock $data] $vdd [dict get $cell state_nodes]]
}

# ---------------- The whole control loop ----------------

proc flop::control {cell} {
    set lines [deck::vectors {clock_delay pass_end fail_end middle pass_ok fail_ok bracket trial_pass
                              closing judge check stop clock_start data_start clock_stop}]
    lappend lines {*}[deck::sweep $cell {{flop::pins 0} {flop::pins 1}} flop::clock]
    lappend lines {*}[constraints [deck::scaled $cell]]
    lappend lines {*}[leakage $cell]
    return $lines
}

# ---------------- Liberty from the results ----------------

# liberty: the cell group of one corner from the printed results
proc flop::liberty {name cell corner results area context} {
    variable band
    dict set cell vdd [dict get $corner vdd]
    names $cell
    set slews  [dict get $cell slews]
    set loads  [dict get $cell loads]
    set output [dict get $cell output]
    set get    [list deck::result $results]
    set energy [list deck::energy $results]

    # leakage of each state, in nW
    lassign [deck::leakage_figures $results [states $cell] $context] leakage mean_leakage

    # input pin energies in pJ, in steady state and less leakage, by
    # the stored bit; the output must not have moved
    set i 0
    foreach slew $slews {
        incr i
        set quiet [expr {$mean_leakage * 1e-9 * [window [expr {$slew * 1e-9 / 0.6}] 0] * 1e12}]
        foreach stored {0 1} {
            set p "pins $i $stored"
            foreach extreme {highest lowest} {
                deck::still "$p output $extreme" [expr {[{*}$get "$p output $extreme" $context] / $vdd}] \
                    [level $cell $stored] $band "with the output to stay still" $context
            }
            foreach event {clock_rise clock_fall low_rise low_fall high_rise high_fall} {
                lappend pin($event,$stored) [expr {[{*}$energy "$p $event energy" $vdd $context] - $quiet}]
            }
        }
    }

    # Grid tables. Each edge's energy is less leakage, the load's CV2
    # where the output rises, and the clock pin's rising energy with
    # data at the level being taken.
    foreach name_ {rise_delay rise_slew fall_delay fall_slew rise_energy fall_energy} {
        set table($name_) {}
    }
    set i 0
    foreach slew $slews {
        incr i
        set k    [expr {$i - 1}]
        set ramp [expr {$slew * 1e-9 / 0.6}]
        set j 0
        foreach load $loads {
            incr j
            set leak   [expr {$mean_leakage * 1e-9 * [window $ramp [expr {$load * 1e-12}]] * 1e12}]
            set charge [expr {$load * $vdd * $vdd}]
            foreach {edge stored} {take_1 1 take_0 0} {
                set direction [expr {[level $cell $stored] ? "rise" : "fall"}]
                set key "clock $i $j $edge $direction"
                deck::settled "$key end" [expr {[{*}$get "$key end" $context] / $vdd}] \
                    [expr {$direction eq "rise"}] $context
                lappend row(${direction}_delay) [expr {[{*}$get "$key delay" $context] * 1e9}]
                lappend row(${direction}_slew)  [expr {[{*}$get "$key slew" $context] * 1e9}]
                lappend row(${direction}_energy) [expr {[{*}$energy "$key energy" $vdd $context] - $leak \
                    - ($direction eq "rise" ? $charge : 0) - [lindex $pin(clock_rise,$stored) $k]}]
            }
        }
        foreach name_ [array names table] {
            lappend table($name_) $row($name_)
            set row($name_) {}
        }
    }

    # capacitances at the middle slew and lightest load, worst state
    set middle [expr {([llength $slews] + 1) / 2}]
    set cap [list deck::capacitance $results]
    foreach edge {rise fall} {
        set c(clock_$edge) [{*}$cap "clock $middle 1 take_1 clock_charge" $vdd $context]
        set c(data_$edge) 0.0
        foreach stored {0 1} {
            set c(clock_$edge) [expr {max($c(clock_$edge), [{*}$cap "pins $middle $stored clock_$edge $clock charge" $vdd $context])}]
            foreach phase {low high} {
                set key "pins $middle $stored ${phase}_$edge $data charge"
                set c(data_$edge) [expr {max($c(data_$edge), [{*}$cap $key $vdd $context])}]
            }
        }
    }

    # constraints, whose searches must have bracketed their answers
    set cslews [dict get $cell constraint_slews]
    array set constraint [deck::constraints $results [llength $cslews] $context {"pulse high" "pulse low"}]

    # ---------------- Cell group ----------------

    set body [writer::leakage $area $leakage $mean_leakage]
    lappend body {*}[writer::group "ff (\"IQ\", \"IQ_N\")" [list "next_state : \"$data\";" "clocked_on : \"$clock\";"]]
    lappend body {*}[writer::pg_pins]

    # clock pin, its energy with data at the stored bit
    set powers [list [list "$data" $pin(clock_rise,1) $pin(clock_fall,1)] \
                     [list "!$data" $pin(clock_rise,0) $pin(clock_fall,0)]]
    set pin_lines [writer::input_pin $c(clock_rise) $c(clock_fall) true $slews $powers]
    foreach {kind group} {high rise_constraint low fall_constraint} {
        set timing [list "related_pin : \"$clock\";" "timing_type : \"min_pulse_width\";"]
        lappend timing {*}[writer::table $group pulse $cslews $constraint(pulse $kind)]
        lappend pin_lines {*}[writer::group "timing ()" $timing]
    }
    lappend body {*}[writer::group "pin (\"$clock\")" $pin_lines]

    # data pin, its energy by the clock's level, the mean of both stored
    # bits, with setup and hold to the rising clock edge
    foreach phase {low high} {
        foreach edge {rise fall} {
            set values {}
            foreach a $pin(${phase}_$edge,0) b $pin(${phase}_$edge,1) {
                lappend values [expr {($a + $b) / 2}]
            }
            set data_energy($phase,$edge) $values
        }
    }
    set powers [list [list "!$clock" $data_energy(low,rise) $data_energy(low,fall)] \
                     [list "$clock" $data_energy(high,rise) $data_energy(high,fall)]]
    set pin_lines [writer::input_pin $c(data_rise) $c(data_fall) false $slews $powers]
    foreach {kind type} {setup setup_rising hold hold_rising} {
        set timing [list "related_pin : \"$clock\";" "timing_type : \"$type\";"]
        lappend timing {*}[writer::table rise_constraint constraint $cslews $constraint($kind,rise) $cslews]
        lappend timing {*}[writer::table fall_constraint constraint $cslews $constraint($kind,fall) $cslews]
        lappend pin_lines {*}[writer::group "timing ()" $timing]
    }
    lappend body {*}[writer::group "pin (\"$data\")" $pin_lines]

    # output, with its arc from the clock and its energy
    set out_lines [list "direction : \"output\";" "function : \"[expr {$falls ? "IQ_N" : "IQ"}]\";" \
        "max_capacitance : [writer::number [lindex $loads end]];" \
        "related_power_pin : \"VPWR\";" "related_ground_pin : \"VGND\";"]
    lappend out_lines {*}[writer::output_power $clock $slews $loads $table(rise_energy) $table(fall_energy)]
    lappend out_lines {*}[writer::arc $clock non_unate rising_edge $slews $loads \
        [dict create rise_delay $table(rise_delay) rise_slew $table(rise_slew) \
                     fall_delay $table(fall_delay) fall_slew $table(fall_slew)]]
    lappend body {*}[writer::group "pin (\"$output\")" $out_lines]
    return [writer::group "cell (\"$name\")" $body]
}
