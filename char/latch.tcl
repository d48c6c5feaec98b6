# ----------------------------------------------------------------------
# latch.tcl  Experiments and Liberty groups of a level latch
# ----------------------------------------------------------------------
#
# A latch with data pin D, enable GATE and its complement GATE_N, open
# while GATE is high, and one output that is the data or its inverse.
# The pair always switches together, so one experiment serves the arcs
# of both enable pins.

namespace eval latch {
    variable start      2e-10
    variable settle     1e-9
    variable settle_per 1e5
    variable trial_step 1e-11
    variable pushout    1.1
    variable band       0.1
}

# ---------------- Names ----------------

# names: the caller's variables for the cell's pins, sense and supply
proc latch::names {cell} {
    foreach {variable key} {vdd vdd data data enable enable falls inverting} {
        upvar 1 $variable value
        set value [dict get $cell $key]
    }
    upvar 1 out out
    set out [string tolower [dict get $cell output]]
}

# ---------------- Timing of one grid point ----------------

# window: time from a ramp start until the output has settled
proc latch::window {ramp load} {
    variable settle
    variable settle_per
    return [expr {$ramp + $settle + $settle_per * $load}]
}

# ---------------- Delay and energy tables ----------------

# transparent: open latch, one full data cycle, then data rises and
# falls again for the measured edges
proc latch::transparent {cell i j slew load} {
    variable start
    names $cell
    set ramp   [expr {$slew / 0.6}]
    set span   [window $ramp $load]
    set t1     [expr {$start + 2 * $span}]
    set t2     [expr {$start + 3 * $span}]
    set stop   [expr {$start + 4 * $span}]
    set key    "data $i $j"

    set lines [list "* data to output, slew $i load $j" "alterparam cload = [deck::number $load]"]
    lappend lines {*}[deck::waveform $enable 1 $ramp {}]
    lappend lines {*}[deck::waveform $data 0 $ramp [list $start [expr {$start + $span}] $t1 $t2]]
    lappend lines {*}[deck::run $stop]
    foreach {edge t} [list first $t1 second $t2] {
        set direction [expr {($edge eq "first") == $falls ? "fall" : "rise"}]
        lappend lines {*}[edge_measures $key $edge $out $direction $t $ramp $span $vdd]
        lappend lines {*}[deck::charge "${edge}_input" V$data $t [expr {$t + $span}]]
        lappend lines [deck::report "$key $edge input_charge" ${edge}_input]
    }
    lappend lines [deck::release]
    return $lines
}

# enable: open and close the latch around data changes
proc latch::enable {cell i j slew load} {
    variable start
    names $cell
    set ramp   [expr {$slew / 0.6}]
    set span   [window $ramp $load]
    set key    "enable $i $j"

    # Starts open with data high. A close and open with no change set
    # every internal node. The latch then closes, data falls, the latch
    # opens (output change), closes, data rises and it opens (output
    # change). Windows without an output change need no time for the
    # load to settle.
    set quiet  [window $ramp 0]
    deck::times at $start [list $quiet $quiet $quiet $quiet $span $quiet $quiet $span]

    set lines [list "* enable to output, slew $i load $j" "alterparam cload = [deck::number $load]"]
    lappend lines {*}[deck::waveform $enable 1 $ramp [list $at(0) $at(1) $at(2) $at(4) $at(5) $at(7)]]
    lappend lines {*}[deck::waveform $data 1 $ramp [list $at(3) $at(6)]]
    lappend lines {*}[deck::run $at(8)]
    foreach {edge k} {open_low 4 open_high 7} {
        set direction [expr {($edge eq "open_low") == $falls ? "rise" : "fall"}]
        lappend lines {*}[edge_measures $key $edge $out $direction $at($k) $ramp $span $vdd]
    }
    lappend lines [deck::release]
    return $lines
}

# pins: input pin energies and charges with the output still, for one
# stored value. With data equal to the stored value the latch closes
# and opens three times, the last cycle measured, and then stays closed
# while data moves away and back twice, the last cycle measured.
proc latch::pins {cell i slew load stored} {
    variable start
    names $cell
    set ramp  [expr {$slew / 0.6}]
    set quiet [window $ramp 0]
    set key   "pins $i $stored"
    deck::times at $start [lrepeat 11 $quiet]
    set away [expr {$stored ? "fall" : "rise"}]
    set back [expr {$stored ? "rise" : "fall"}]

    set lines [list "* input pins, slew $i, stored $stored" "alterparam cload = [deck::number $load]"]
    lappend lines {*}[deck::waveform $enable 1 $ramp [list $at(0) $at(1) $at(2) $at(3) $at(4) $at(5) $at(6)]]
    lappend lines {*}[deck::waveform $data $stored $ramp [list $at(7) $at(8) $at(9) $at(10)]]
    lappend lines {*}[deck::run $at(11)]
    lappend lines "meas tran still_highest max v($out) from=0 to=[deck::number $at(11)]"
    lappend lines "meas tran still_lowest min v($out) from=0 to=[deck::number $at(11)]"
    lappend lines [deck::report "$key output highest" still_highest]
    lappend lines [deck::report "$key output lowest" still_lowest]
    foreach {event k pins} [list enable_fall 4 [list $enable [dict get $cell enable_n]] \
                                 enable_rise 5 [list $enable [dict get $cell enable_n]] \
                                 data_$away 9 [list $data] data_$back 10 [list $data]] {
        lappend lines {*}[deck::supply ${event}_supply $at($k) [expr {$at($k) + $quiet}]]
        lappend lines [deck::report "$key $event energy" ${event}_supply]
        foreach pin $pins {
            lappend lines {*}[deck::charge ${event}_$pin V$pin $at($k) [expr {$at($k) + $quiet}]]
            lappend lines [deck::report "$key $event $pin charge" ${event}_$pin]
        }
    }
    lappend lines [deck::release]
    return $lines
}

# edge_measures: delay, slew, settling and supply charge of one output edge
proc latch::edge_measures {key edge out direction at ramp span vdd} {
    set lines [deck::edge "$key $edge" $edge $out $direction $at $ramp $span $vdd]
    lappend lines {*}[deck::supply ${edge}_supply $at [expr {$at + $span}]]
    lappend lines [deck::report "$key $edge $direction energy" ${edge}_supply]
    return $lines
}

# ---------------- Constraints by bisection ----------------

# The control loop bisects between a passing and a failing end. Both
# ends run first, and the search runs only if they bracket the answer.
# A trial passes when the output has crossed the middle of the swing
# by pushout times its relaxed delay after the reference edge, and is
# within band of its final rail from the judging time to the end.

# trial: control lines of one trial; offset is a vector name
proc latch::trial {cell kind direction clock_ramp data_ramp load offset} {
    variable start
    variable trial_step
    variable pushout
    variable band
    names $cell
    # room before the data and clock edges for the earliest offset searched
    set base   [expr {$start + $clock_ramp + $data_ramp + 1.6e-9}]
    set rise   [expr {$direction eq "rise"}]

    # output rail after the trial's data edge, as a share of vdd
    set new_level  [expr {$rise != $falls}]
    set held_level [expr {!$new_level}]
    set lines [list "alterparam cload = [deck::number $load]"]

    switch -- $kind {
        setup {
            # open, data moves at base, closing edge offset later
            lappend lines "let clock_start = [deck::number [expr {$base + $data_ramp / 2 - $clock_ramp / 2}]] + $offset"
            lappend lines "let judge = [deck::number [expr {$base + $data_ramp / 2}]] + $offset + 2 * clock_delay"
            lappend lines "let check = [deck::number [expr {$base + $data_ramp / 2}]] + $pushout * data_delay"
            lappend lines {*}[deck::waveform $enable 1 $clock_ramp {clock_start}]
            lappend lines {*}[deck::waveform $data [expr {!$rise}] $data_ramp [list $base]]
            set level $new_level
        }
        hold {
            # held data set long before, data moves offset after the closing edge
            lappend lines "let data_start = [deck::number [expr {$base + $clock_ramp / 2 - $data_ramp / 2}]] + $offset"
            lappend lines "let judge = [deck::number $base]"
            lappend lines {*}[deck::waveform $enable 1 $clock_ramp [list $base]]
            lappend lines {*}[deck::waveform $data [expr {!$rise}] $data_ramp {data_start}]
            set level $held_level
        }
        pulse {
            # opened with the old value, closed, data moved; a pulse opens it
            set moved [expr {$start + $clock_ramp + 0.5e-9}]
            set base  [expr {$moved + $data_ramp + 0.5e-9}]
            lappend lines "let clock_stop = [deck::number $base] + $offset"
            lappend lines "let judge = [deck::number [expr {$base + $clock_ramp / 2}]] + $offset + 2 * clock_delay"
            lappend lines "let check = [deck::number [expr {$base + $clock_ramp / 2}]] + $pushout * clock_delay"
            lappend lines {*}[deck::waveform $data [expr {!$rise}] $data_ramp [list $moved]]
            lappend lines {*}[deck::waveform $enable 1 $clock_ramp [list $start]]
            lappend lines "alterparam ${enable}_pulse = 1" "alterparam ${enable}_p1 = [deck::number $base]" \
                          "alterparam ${enable}_p2 = \$&clock_stop"
            set level $new_level
        }
    }
    lappend lines "let stop = judge + [deck::number [expr {1e-9 + $clock_ramp + $data_ramp}]]"
    lappend lines reset "tran [deck::number $trial_step] \$&stop"

    # within band of the expected rail from the judging time on
    set low  [expr {$level ? (1 - $band) * $vdd : -$vdd}]
    set high [expr {$level ? $vdd * 2 : $band * $vdd}]
    lappend lines "meas tran trial_min min v($out) from=\$&judge to=\$&stop"
    lappend lines "meas tran trial_max max v($out) from=\$&judge to=\$&stop"
    lappend lines "let trial_pass = (trial_min ge $low) & (trial_max le $high)"
    if {$kind ne "hold"} {
        set compare [expr {$level ? "ge" : "le"}]
        lappend lines "meas tran trial_check find v($out) at=\$&check"
        lappend lines "let trial_pass = trial_pass & (trial_check $compare [deck::number [expr {$vdd / 2}]])"
    }
    lappend lines [deck::release]
    return $lines
}

# reference: relaxed delays from data and from the enable at one point
proc latch::reference {cell direction clock_ramp data_ramp load} {
    variable start
    names $cell
    set rise   [expr {$direction eq "rise"}]
    set output_direction [expr {$rise != $falls ? "rise" : "fall"}]

    # opened with the old value, closed, data moves, opens (enable
    # delay), closes, data returns, opens, and data moves while open
    set close_1 $start
    set data_1  [expr {$close_1 + $clock_ramp + 0.5e-9}]
    set open_1  [expr {$data_1 + $data_ramp + 0.5e-9}]
    set close_2 [expr {$open_1 + $clock_ramp + 2e-9}]
    set data_2  [expr {$close_2 + $clock_ramp + 0.5e-9}]
    set open_2  [expr {$data_2 + $data_ramp + 0.5e-9}]
    set data_3  [expr {$open_2 + $clock_ramp + 2e-9}]
    set stop    [expr {$data_3 + $data_ramp + 2e-9}]

    set lines [list "alterparam cload = [deck::number $load]"]
    lappend lines {*}[deck::waveform $enable 1 $clock_ramp [list $close_1 $open_1 $close_2 $open_2]]
    lappend lines {*}[deck::waveform $data [expr {!$rise}] $data_ramp [list $data_1 $data_2 $data_3]]
    lappend lines {*}[deck::run $stop]
    lappend lines [deck::crossing clock_cross $out 0.5 $output_direction $open_1 $vdd]
    lappend lines "let clock_delay = clock_cross - [deck::number [expr {$open_1 + $clock_ramp / 2}]]"
    lappend lines [deck::crossing data_cross $out 0.5 $output_direction $data_3 $vdd]
    lappend lines "let data_delay = data_cross - [deck::number [expr {$data_3 + $data_ramp / 2}]]"
    lappend lines [deck::release]
    return $lines
}

# constraints: setup, hold and pulse width over the constraint grid
proc latch::constraints {cell} {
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
            foreach direction {rise fall} {
                lappend lines "* relaxed delays, point $i $j $direction"
                lappend lines {*}[reference $cell $direction $clock_ramp $data_ramp $load]
                foreach {kind pass fail} [list setup [expr {$reach + 1.5e-9}] [expr {-$reach - 0.3e-9}] \
                                               hold  [expr {$reach + 0.3e-9}] [expr {-$reach - 1.5e-9}]] {
                    lappend lines {*}[deck::search "$kind $i $j $direction" \
                        [list latch::trial $cell $kind $direction $clock_ramp $data_ramp $load] $pass $fail]
                }
            }
        }
        set data_ramp [expr {[lindex $slews 0] / 0.6}]
        foreach direction {rise fall} {
            lappend lines "* relaxed delays, pulse $i $direction"
            lappend lines {*}[reference $cell $direction $clock_ramp $data_ramp $load]
            lappend lines {*}[deck::search "pulse $i $direction" \
                [list latch::trial $cell pulse $direction $clock_ramp $data_ramp $load] \
                [expr {$clock_ramp + 3e-9}] 0]
        }
    }
    return $lines
}

# ---------------- Leakage ----------------

# states: name, source settings, stored value and Liberty condition of
# each legal state; a closed state is named by its stored value, then
# data
proc latch::states {cell} {
    set data     [dict get $cell data]
    set enable   [dict get $cell enable]
    set enable_n [dict get $cell enable_n]
    set output   [dict get $cell output]
    set falls    [dict get $cell inverting]
    set states {}
    foreach {state open value stored} {
        open_0     1 0 0
        open_1     1 1 1
        closed_1_1 0 1 1
        closed_1_0 0 0 1
        closed_0_0 0 0 0
        closed_0_1 0 1 0
    } {
        set when [list [expr {$value ? "" : "!"}]$data [expr {$open ? "" : "!"}]$enable \
                       [expr {$open ? "!" : ""}]$enable_n]
        if {!$open} {
            lappend when [expr {$stored != $falls ? "" : "!"}]$output
        }
        lappend states $state [list ${enable}_v $open ${data}_v $value] $stored [join $when &]
    }
    return $states
}

# leakage: operating point of each legal state, the stored value
# chosen by the nodeset on the storage node. A transient cannot serve:
# the stack nodes of the feedback inverter settle over microseconds.
proc latch::leakage {cell} {
    names $cell
    return [deck::leakage [states $cell] [list $data $enable [dict get $cell enable_n]] $vdd \
        [dict get $cell state_node]]
}

# ---------------- The whole control loop ----------------

proc latch::control {cell} {
    set lines [deck::vectors {clock_delay data_delay pass_end fail_end middle pass_ok fail_ok bracket
                              trial_pass judge check stop clock_start data_start clock_stop}]
    set loads [dict get $cell loads]
    set i 0
    foreach slew [dict get $cell slews] {
        incr i
        foreach stored {0 1} {
            lappend lines {*}[pins $cell $i [expr {$slew * 1e-9}] [expr {[lindex $loads 0] * 1e-12}] $stored]
        }
        set j 0
        foreach load $loads {
            incr j
            lappend lines {*}[transparent $cell $i $j [expr {$slew * 1e-9}] [expr {$load * 1e-12}]]
            lappend lines {*}[enable $cell $i $j [expr {$slew * 1e-9}] [expr {$load * 1e-12}]]
        }
    }
    lappend lines {*}[constraints [deck::scaled $cell]]
    lappend lines {*}[leakage $cell]
    return $lines
}

# ---------------- Liberty from the results ----------------

# liberty: the cell group of one corner from the printed results
proc latch::liberty {name cell corner results area context} {
    variable band
    set vdd      [dict get $corner vdd]
    set slews    [dict get $cell slews]
    set loads    [dict get $cell loads]
    set data     [dict get $cell data]
    set enable   [dict get $cell enable]
    set enable_n [dict get $cell enable_n]
    set output   [dict get $cell output]
    set falls    [dict get $cell inverting]
    set get      [list deck::result $results]

    # leakage of each legal state, in nW
    lassign [deck::leakage_figures $results [states $cell] $context] leakage mean_leakage

    # Input pin energies in pJ, each in steady state and less leakage,
    # by stored value. The output must not have moved.
    set energy [list deck::energy $results]
    set i 0
    foreach slew $slews {
        incr i
        set quiet [expr {$mean_leakage * 1e-9 * [window [expr {$slew * 1e-9 / 0.6}] 0] * 1e12}]
        foreach stored {0 1} {
            set p    "pins $i $stored"
            set rail [expr {$stored != $falls}]
            foreach extreme {highest lowest} {
                deck::still "$p output $extreme" [expr {[{*}$get "$p output $extreme" $context] / $vdd}] \
                    $rail $band "with the output to stay still" $context
            }
            foreach event {enable_rise enable_fall data_rise data_fall} {
                lappend pin($event,$stored) [expr {[{*}$energy "$p $event energy" $vdd $context] - $quiet}]
            }
        }
    }

    # grid tables; arc energies in pJ, less leakage, load and pin shares
    foreach name_ {data_fall_delay data_fall_slew data_rise_delay data_rise_slew
                   enable_rise_delay enable_rise_slew enable_fall_delay enable_fall_slew
                   data_fall_energy data_rise_energy enable_rise_energy enable_fall_energy} {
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
            set d "data $i $j"
            set e "enable $i $j"

            # settled by the end of each window
            foreach {key rail} [list "$d first fall end" 0 "$d second rise end" 1 \
                                     "$e open_low rise end" 1 "$e open_high fall end" 0] {
                deck::settled $key [expr {[{*}$get $key $context] / $vdd}] $rail $context
            }
            lappend row(data_fall_delay)   [expr {[{*}$get "$d first fall delay" $context] * 1e9}]
            lappend row(data_fall_slew)    [expr {[{*}$get "$d first fall slew" $context] * 1e9}]
            lappend row(data_rise_delay)   [expr {[{*}$get "$d second rise delay" $context] * 1e9}]
            lappend row(data_rise_slew)    [expr {[{*}$get "$d second rise slew" $context] * 1e9}]
            lappend row(enable_rise_delay) [expr {[{*}$get "$e open_low rise delay" $context] * 1e9}]
            lappend row(enable_rise_slew)  [expr {[{*}$get "$e open_low rise slew" $context] * 1e9}]
            lappend row(enable_fall_delay) [expr {[{*}$get "$e open_high fall delay" $context] * 1e9}]
            lappend row(enable_fall_slew)  [expr {[{*}$get "$e open_high fall slew" $context] * 1e9}]

            # each arc less the energy of its input pin in the state it left
            lappend row(data_fall_energy)   [expr {[{*}$energy "$d first fall energy" $vdd $context] - $leak \
                                                   - [lindex $pin(data_rise,0) $k]}]
            lappend row(data_rise_energy)   [expr {[{*}$energy "$d second rise energy" $vdd $context] - $leak \
                                                   - $charge - [lindex $pin(data_fall,1) $k]}]
            lappend row(enable_rise_energy) [expr {[{*}$energy "$e open_low rise energy" $vdd $context] - $leak \
                                                   - $charge - [lindex $pin(enable_rise,0) $k]}]
            lappend row(enable_fall_energy) [expr {[{*}$energy "$e open_high fall energy" $vdd $context] - $leak \
                                                   - [lindex $pin(enable_rise,1) $k]}]
        }
        foreach name_ [array names table] {
            lappend table($name_) $row($name_)
            set row($name_) {}
        }
    }

    # capacitances at the middle slew and lightest load, worst state
    set middle [expr {([llength $slews] + 1) / 2}]
    set cap [list deck::capacitance $results]
    set c(data_rise)     [{*}$cap "data $middle 1 first input_charge" $vdd $context]
    set c(data_fall)     [{*}$cap "data $middle 1 second input_charge" $vdd $context]
    foreach name_ {enable_rise enable_fall enable_n_rise enable_n_fall} {
        set c($name_) 0.0
    }
    foreach stored {0 1} {
        set p "pins $middle $stored"
        foreach {name_ key} [list data_rise "data_rise $data" data_fall "data_fall $data" \
                                  enable_rise "enable_rise $enable" enable_fall "enable_fall $enable" \
                                  enable_n_fall "enable_rise $enable_n" enable_n_rise "enable_fall $enable_n"] {
            set c($name_) [expr {max($c($name_), [{*}$cap "$p $key charge" $vdd $context])}]
        }
    }

    # constraints, whose searches must have bracketed their answers
    set cslews [dict get $cell constraint_slews]
    array set constraint [deck::constraints $results [llength $cslews] $context]
    set pulse $constraint(pulse)

    # ---------------- Cell group ----------------

    set body [writer::leakage $area $leakage $mean_leakage]
    lappend body {*}[writer::group "latch (\"IQ\", \"IQ_N\")" \
        [list "data_in : \"$data\";" "enable : \"$enable&!$enable_n\";"]]
    lappend body {*}[writer::pg_pins]

    # data pin, its energy with the latch closed, by the stored value
    set stored_when [list 0 [expr {$falls ? "" : "!"}]$output 1 [expr {$falls ? "!" : ""}]$output]
    set powers {}
    foreach stored {0 1} {
        lappend powers [list [dict get $stored_when $stored] $pin(data_rise,$stored) $pin(data_fall,$stored)]
    }
    set pin_lines [writer::input_pin $c(data_rise) $c(data_fall) false $slews $powers]
    foreach {related setup_type hold_type} [list $enable setup_falling hold_falling $enable_n setup_rising hold_rising] {
        foreach {kind type} [list setup $setup_type hold $hold_type] {
            set timing [list "related_pin : \"$related\";" "timing_type : \"$type\";"]
            lappend timing {*}[writer::table rise_constraint constraint_3x3 $cslews $constraint($kind,rise) $cslews]
            lappend timing {*}[writer::table fall_constraint constraint_3x3 $cslews $constraint($kind,fall) $cslews]
            lappend pin_lines {*}[writer::group "timing ()" $timing]
        }
    }
    lappend body {*}[writer::group "pin (\"$data\")" $pin_lines]

    # enable pair, the energy of the switching pair booked on the true
    # pin by the data level, the complement's tables zero
    set zeros [lrepeat [llength $slews] 0.0]
    set true_powers [list [list "$data" $pin(enable_rise,1) $pin(enable_fall,1)] \
                          [list "!$data" $pin(enable_rise,0) $pin(enable_fall,0)]]
    foreach {related rise fall powers pulse_group} [list \
            $enable   $c(enable_rise)   $c(enable_fall)   $true_powers                 rise_constraint \
            $enable_n $c(enable_n_rise) $c(enable_n_fall) [list [list "" $zeros $zeros]] fall_constraint] {
        set pin_lines [writer::input_pin $rise $fall true $slews $powers]
        set timing [list "related_pin : \"$related\";" "timing_type : \"min_pulse_width\";"]
        lappend timing {*}[writer::table $pulse_group pulse_3 $cslews $pulse]
        lappend pin_lines {*}[writer::group "timing ()" $timing]
        lappend body {*}[writer::group "pin (\"$related\")" $pin_lines]
    }

    # output, with its arcs and their energies
    set index_2 $loads
    set out_lines [list "direction : \"output\";" "function : \"IQ_N\";" \
        "max_capacitance : [writer::number [lindex $loads end]];" \
        "related_power_pin : \"VPWR\";" "related_ground_pin : \"VGND\";"]
    foreach {related rise_energy fall_energy} [list $data data_rise_energy data_fall_energy \
                                                    $enable enable_rise_energy enable_fall_energy] {
        set power [list "related_pin : \"$related\";"]
        lappend power {*}[writer::table rise_power power_output_7x7 $slews $table($rise_energy) $index_2]
        lappend power {*}[writer::table fall_power power_output_7x7 $slews $table($fall_energy) $index_2]
        lappend out_lines {*}[writer::group "internal_power ()" $power]
    }
    foreach {related sense type prefix} [list $data negative_unate combinational data \
                                              $enable non_unate rising_edge enable \
                                              $enable_n non_unate falling_edge enable] {
        set timing [list "related_pin : \"$related\";" "timing_sense : \"$sense\";" "timing_type : \"$type\";"]
        lappend timing {*}[writer::table cell_rise delay_7x7 $slews $table(${prefix}_rise_delay) $index_2]
        lappend timing {*}[writer::table rise_transition delay_7x7 $slews $table(${prefix}_rise_slew) $index_2]
        lappend timing {*}[writer::table cell_fall delay_7x7 $slews $table(${prefix}_fall_delay) $index_2]
        lappend timing {*}[writer::table fall_transition delay_7x7 $slews $table(${prefix}_fall_slew) $index_2]
        lappend out_lines {*}[writer::group "timing ()" $timing]
    }
    lappend body {*}[writer::group "pin (\"$output\")" $out_lines]
    return [writer::group "cell (\"$name\")" $body]
}
