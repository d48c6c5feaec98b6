# ----------------------------------------------------------------------
# latch.tcl  Experiments and Liberty groups of a level latch
# ----------------------------------------------------------------------
#
# A latch with a data pin, an enable open while high and, if the plan
# names one (enable_n), its complement, and one output that is the data
# or its inverse (inverting). A pair always switches together, so one
# experiment serves the arcs of both enable pins.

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
    upvar 1 out out enables enables
    set out [string tolower [dict get $cell output]]
    set enables [enables $cell]
}

# enables: the enable pin and its complement, where the cell has one
proc latch::enables {cell} {
    set pins [list [dict get $cell enable]]
    if {[dict exists $cell enable_n]} {
        lappend pins [dict get $cell enable_n]
    }
    return $pins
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
proc latch::pins {stored cell i slew load} {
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
    lappend lines {*}[deck::events $key $quiet [list enable_fall $at(4) $enables enable_rise $at(5) $enables \
                                           data_$away $at(9) [list $data] data_$back $at(10) [list $data]]]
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
    names $cell
    set output [dict get $cell output]
    set states {}
    foreach {state open value stored} {
        open_0     1 0 0
        open_1     1 1 1
        closed_1_1 0 1 1
        closed_1_0 0 0 1
        closed_0_0 0 0 0
        closed_0_1 0 1 0
    } {
        set when [list [expr {$value ? "" : "!"}]$data [expr {$open ? "" : "!"}]$enable]
        foreach pin [lrange $enables 1 end] {
            lappend when [expr {$open ? "!" : ""}]$pin
        }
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
    return [deck::leakage [states $cell] [list $data {*}$enables] $vdd [list [dict get $cell state_node] 0]]
}

# ---------------- The whole control loop ----------------

proc latch::control {cell} {
    set lines [deck::vectors {clock_delay data_delay pass_end fail_end middle pass_ok fail_ok bracket
                              trial_pass judge check stop clock_start data_start clock_stop}]
    lappend lines {*}[deck::sweep $cell {{latch::pins 0} {latch::pins 1}} {latch::transparent latch::enable}]
    lappend lines {*}[constraints [deck::scaled $cell]]
    lappend lines {*}[leakage $cell]
    return $lines
}

# ---------------- Liberty from the results ----------------

# liberty: the cell group of one corner from the printed results
proc latch::liberty {name cell corner results area context} {
    variable band
    dict set cell vdd [dict get $corner vdd]
    names $cell
    set vdd      [dict get $corner vdd]
    set slews    [dict get $cell slews]
    set loads    [dict get $cell loads]
    set output   [dict get $cell output]
    set enable_n [lindex $enables 1]
    set get      [list deck::result $results]

    # output edge of each measured input edge
    set first    [expr {$falls ? "fall" : "rise"}]
    set second   [expr {$falls ? "rise" : "fall"}]
    set open_low $second
    set open_high $first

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

    # Grid tables. Each arc's energy in pJ is less leakage, the load's
    # CV2 where the output rises, and the energy of its input pin in the
    # state that the edge left: data rises from a stored 0 and falls
    # from a stored 1, and the latch opens with data at either level.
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
            foreach {prefix point edge direction pin_energy} [list \
                    data   "data $i $j"   first     $first     [lindex $pin(data_rise,0) $k] \
                    data   "data $i $j"   second    $second    [lindex $pin(data_fall,1) $k] \
                    enable "enable $i $j" open_low  $open_low  [lindex $pin(enable_rise,0) $k] \
                    enable "enable $i $j" open_high $open_high [lindex $pin(enable_rise,1) $k]] {
                set key "$point $edge $direction"
                deck::settled "$key end" [expr {[{*}$get "$key end" $context] / $vdd}] \
                    [expr {$direction eq "rise"}] $context
                lappend row(${prefix}_${direction}_delay) [expr {[{*}$get "$key delay" $context] * 1e9}]
                lappend row(${prefix}_${direction}_slew)  [expr {[{*}$get "$key slew" $context] * 1e9}]
                lappend row(${prefix}_${direction}_energy) [expr {[{*}$energy "$key energy" $vdd $context] \
                    - $leak - ($direction eq "rise" ? $charge : 0) - $pin_energy}]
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
    set c(data_rise) [{*}$cap "data $middle 1 first input_charge" $vdd $context]
    set c(data_fall) [{*}$cap "data $middle 1 second input_charge" $vdd $context]
    foreach pin_ $enables {
        set c($pin_,rise) 0.0
        set c($pin_,fall) 0.0
    }
    foreach stored {0 1} {
        set p "pins $middle $stored"
        set measured [list data_rise "data_rise $data" data_fall "data_fall $data" \
                           $enable,rise "enable_rise $enable" $enable,fall "enable_fall $enable"]
        if {$enable_n ne ""} {
            lappend measured $enable_n,fall "enable_rise $enable_n" $enable_n,rise "enable_fall $enable_n"
        }
        foreach {name_ key} $measured {
            set c($name_) [expr {max($c($name_), [{*}$cap "$p $key charge" $vdd $context])}]
        }
    }

    # constraints, whose searches must have bracketed their answers
    set cslews [dict get $cell constraint_slews]
    array set constraint [deck::constraints $results [llength $cslews] $context]
    set pulse $constraint(pulse)

    # ---------------- Cell group ----------------

    set body [writer::leakage $area $leakage $mean_leakage]
    set opens [expr {$enable_n eq "" ? $enable : "$enable&!$enable_n"}]
    lappend body {*}[writer::group "latch (\"IQ\", \"IQ_N\")" [list "data_in : \"$data\";" "enable : \"$opens\";"]]
    lappend body {*}[writer::pg_pins]

    # data pin, its energy with the latch closed, by the stored value
    set stored_when [list 0 [expr {$falls ? "" : "!"}]$output 1 [expr {$falls ? "!" : ""}]$output]
    set powers {}
    foreach stored {0 1} {
        lappend powers [list [dict get $stored_when $stored] $pin(data_rise,$stored) $pin(data_fall,$stored)]
    }
    set pin_lines [writer::input_pin $c(data_rise) $c(data_fall) false $slews $powers]
    set closing [list $enable setup_falling hold_falling]
    if {$enable_n ne ""} {
        lappend closing $enable_n setup_rising hold_rising
    }
    foreach {related setup_type hold_type} $closing {
        foreach {kind type} [list setup $setup_type hold $hold_type] {
            set timing [list "related_pin : \"$related\";" "timing_type : \"$type\";"]
            lappend timing {*}[writer::table rise_constraint constraint $cslews $constraint($kind,rise) $cslews]
            lappend timing {*}[writer::table fall_constraint constraint $cslews $constraint($kind,fall) $cslews]
            lappend pin_lines {*}[writer::group "timing ()" $timing]
        }
    }
    lappend body {*}[writer::group "pin (\"$data\")" $pin_lines]

    # enable pins, the energy of a switching pair booked on the true
    # pin by the data level, the complement's tables zero
    set zeros [lrepeat [llength $slews] 0.0]
    set enable_pins [list $enable [list [list "$data" $pin(enable_rise,1) $pin(enable_fall,1)] \
                                        [list "!$data" $pin(enable_rise,0) $pin(enable_fall,0)]] rise_constraint]
    if {$enable_n ne ""} {
        lappend enable_pins $enable_n [list [list "" $zeros $zeros]] fall_constraint
    }
    foreach {related powers pulse_group} $enable_pins {
        set pin_lines [writer::input_pin $c($related,rise) $c($related,fall) true $slews $powers]
        set timing [list "related_pin : \"$related\";" "timing_type : \"min_pulse_width\";"]
        lappend timing {*}[writer::table $pulse_group pulse $cslews $pulse]
        lappend pin_lines {*}[writer::group "timing ()" $timing]
        lappend body {*}[writer::group "pin (\"$related\")" $pin_lines]
    }

    # output, with its arcs and their energies
    set index_2 $loads
    set out_lines [list "direction : \"output\";" "function : \"[expr {$falls ? "IQ_N" : "IQ"}]\";" \
        "max_capacitance : [writer::number [lindex $loads end]];" \
        "related_power_pin : \"VPWR\";" "related_ground_pin : \"VGND\";"]
    foreach {related prefix} [list $data data $enable enable] {
        lappend out_lines {*}[writer::output_power $related $slews $index_2 \
            $table(${prefix}_rise_energy) $table(${prefix}_fall_energy)]
    }
    set arcs [list $data [expr {$falls ? "negative_unate" : "positive_unate"}] combinational data \
                   $enable non_unate rising_edge enable]
    if {$enable_n ne ""} {
        lappend arcs $enable_n non_unate falling_edge enable
    }
    foreach {related sense type prefix} $arcs {
        lappend out_lines {*}[writer::arc $related $sense $type $slews $index_2 [dict create rise_delay $table(${prefix}_rise_delay) rise_slew $table(${prefix}_rise_slew) fall_delay $table(${prefix}_fall_delay) fall_slew $table(${prefix}_fall_slew)]]
    }
    lappend body {*}[writer::group "pin (\"$output\")" $out_lines]
    return [writer::group "cell (\"$name\")" $body]
}
