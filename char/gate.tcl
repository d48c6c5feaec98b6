# ----------------------------------------------------------------------
# gate.tcl  Experiments and Liberty groups of a clock gate
# ----------------------------------------------------------------------
#
# A clock gate whose enable latch is open while CLK is low and holds
# GATE on a storage node. While the stored enable is high, the output
# follows CLK and the inverse output its complement. Both outputs carry
# the grid point's load in every experiment, as in the macro, where
# each drives one wordline of a pair. The search, bracket and settling
# checks are the shared ones of char/deck.tcl.

# Time steps are powers of two, so that ngspice sums them exactly. With
# 2 ps, the rounding of some hundred steps can leave a sliver of 1e-22 s
# before the stop, which fails to converge as 'timestep too small'.
namespace eval gate {
    variable start      2e-10
    variable settle     1e-9
    variable settle_per 5e4
    variable step       [expr {pow(2, -39)}]
    variable trial_step [expr {pow(2, -36)}]
    variable pushout    1.1
    variable band       0.1
}

# ---------------- Names ----------------

# names: the caller's variables for the cell's pins, output nodes and
# supply; output_n and out_n are empty for a cell with one output
proc gate::names {cell} {
    foreach key {vdd clock enable output} {
        upvar 1 $key value
        set value [dict get $cell $key]
    }
    upvar 1 output_n output_n out out out_n out_n
    set output_n [expr {[dict exists $cell output_n] ? [dict get $cell output_n] : ""}]
    set out      [string tolower [dict get $cell output]]
    set out_n    [string tolower $output_n]
}

# window: time from a ramp start until the outputs have settled
proc gate::window {ramp load} {
    variable settle
    variable settle_per
    return [expr {$ramp + $settle + $settle_per * $load}]
}

# ---------------- Delay and energy tables ----------------

# clock: GATE high and captured, one full clock cycle, then CLK rises
# and falls again for the measured edges
proc gate::clock {cell i j slew load} {
    variable start
    variable step
    names $cell
    set ramp [expr {$slew / 0.6}]
    set span [window $ramp $load]
    set key  "clock $i $j"
    set t1   [expr {$start + 2 * $span}]
    set t2   [expr {$start + 3 * $span}]

    set lines [list "* clock to outputs, slew $i load $j" "alterparam cload = [deck::number $load]"]
    lappend lines {*}[deck::waveform $enable 1 $ramp {}]
    lappend lines {*}[deck::waveform $clock 0 $ramp [list $start [expr {$start + $span}] $t1 $t2]]
    lappend lines {*}[deck::run [expr {$start + 4 * $span}] $step]
    foreach {edge at} [list rise $t1 fall $t2] {
        set other [expr {$edge eq "rise" ? "fall" : "rise"}]
        lappend lines {*}[deck::edge "$key $edge $output" ${edge}_out $out $edge $at $ramp $span $vdd]
        if {$out_n ne ""} {
            lappend lines {*}[deck::edge "$key $edge $output_n" ${edge}_out_n $out_n $other $at $ramp $span $vdd]
        }
        lappend lines {*}[deck::supply ${edge}_supply $at [expr {$at + $span}]]
        lappend lines [deck::report "$key $edge energy" ${edge}_supply]
        lappend lines {*}[deck::charge ${edge}_clock V$clock $at [expr {$at + $span}]]
        lappend lines [deck::report "$key $edge clock_charge" ${edge}_clock]
    }
    lappend lines [deck::release]
    return $lines
}

# pins: input pin energies and charges with both outputs still, each
# the last of repeated cycles
proc gate::pins {cell i slew load} {
    variable start
    variable step
    names $cell
    set ramp  [expr {$slew / 0.6}]
    set quiet [window $ramp 0]
    set key   "pins $i"

    # Starts with CLK and GATE low. CLK rises and falls three times with
    # the gate disabled, GATE rises and falls twice through the open
    # latch, CLK rises and holds the disabled gate closed, and GATE
    # rises and falls twice more.
    deck::times at $start [lrepeat 15 $quiet]
    set lines [list "* input pins, slew $i" "alterparam cload = [deck::number $load]"]
    lappend lines {*}[deck::waveform $clock 0 $ramp [list $at(0) $at(1) $at(2) $at(3) $at(4) $at(5) $at(10)]]
    lappend lines {*}[deck::waveform $enable 0 $ramp [list $at(6) $at(7) $at(8) $at(9) $at(11) $at(12) $at(13) $at(14)]]
    lappend lines {*}[deck::run $at(15) $step]

    lappend lines "meas tran still_out max v($out) from=0 to=[deck::number $at(15)]"
    lappend lines [deck::report "$key $output highest" still_out]
    if {$out_n ne ""} {
        lappend lines "meas tran still_out_n min v($out_n) from=0 to=[deck::number $at(15)]"
        lappend lines [deck::report "$key $output_n lowest" still_out_n]
    }
    lappend lines {*}[deck::events $key $quiet [list clock_rise $at(4) $clock clock_fall $at(5) $clock \
                                           open_rise $at(8) $enable open_fall $at(9) $enable \
                                           closed_rise $at(13) $enable closed_fall $at(14) $enable]]
    lappend lines [deck::release]
    return $lines
}

# ---------------- Constraints by bisection ----------------

# The control loop bisects between a passing and a failing end, as the
# latch's does, and runs the search only if both ends bracket it. A
# trial whose gate is to pass the clock edge passes when each output
# has crossed the middle of its swing by pushout times its relaxed
# delay after the closing edge, and lies within band of its rail from
# the judging time to the end. A trial whose gate is to stay disabled
# passes only if GCLK stays within band of ground and GCLK_N within
# band of vdd at every time of the trial, so a short glitch fails it.
# A pulse trial that is to disable the gate starts enabled, so there
# the band holds from the closing edge on, and a low pulse that ends
# before GCLK has fallen fails.

# trial: control lines of one trial; offset is a vector name
proc gate::trial {cell kind direction clock_ramp data_ramp load offset} {
    variable start
    variable trial_step
    variable pushout
    variable band
    names $cell
    # room before both edges for the earliest offset searched
    set base   [expr {$start + $clock_ramp + $data_ramp + 1.6e-9}]
    set rise   [expr {$direction eq "rise"}]
    set lines  [list "alterparam cload = [deck::number $load]"]
    set from   0

    switch -- $kind {
        setup {
            # latch open, GATE moves at base, the clock edge offset later
            lappend lines "let clock_start = [deck::number [expr {$base + $data_ramp / 2 - $clock_ramp / 2}]] + $offset"
            lappend lines "let closing = [deck::number [expr {$base + $data_ramp / 2}]] + $offset"
            lappend lines {*}[deck::waveform $clock 0 $clock_ramp {clock_start}]
            lappend lines {*}[deck::waveform $enable [expr {!$rise}] $data_ramp [list $base]]
            set enabled $rise
        }
        hold {
            # GATE held since the start, moves offset after the clock edge
            lappend lines "let data_start = [deck::number [expr {$base + $clock_ramp / 2 - $data_ramp / 2}]] + $offset"
            lappend lines "let closing = [deck::number [expr {$base + $clock_ramp / 2}]]"
            lappend lines {*}[deck::waveform $clock 0 $clock_ramp [list $base]]
            lappend lines {*}[deck::waveform $enable [expr {!$rise}] $data_ramp {data_start}]
            set enabled [expr {!$rise}]
        }
        pulse {
            # old GATE captured, GATE moved, a low pulse reopens the latch
            set moved [expr {$start + $clock_ramp + 0.5e-9}]
            set base  [expr {$moved + $data_ramp + 0.5e-9}]
            lappend lines "let clock_stop = [deck::number $base] + $offset"
            lappend lines "let closing = [deck::number [expr {$base + $clock_ramp / 2}]] + $offset"
            lappend lines {*}[deck::waveform $enable [expr {!$rise}] $data_ramp [list $moved]]
            lappend lines {*}[deck::waveform $clock 0 $clock_ramp [list $start]]
            lappend lines "alterparam ${clock}_pulse = -1" "alterparam ${clock}_p1 = [deck::number $base]" \
                          "alterparam ${clock}_p2 = \$&clock_stop"
            set enabled $rise
            set from    "\$&closing"
        }
    }
    lappend lines "let judge = closing + 2 * clock_delay"
    lappend lines "let stop = judge + [deck::number [expr {1e-9 + $clock_ramp + $data_ramp}]]"
    lappend lines reset "tran [deck::exact $trial_step] \$&stop"

    set high [deck::number [expr {(1 - $band) * $vdd}]]
    set low  [deck::number [expr {$band * $vdd}]]
    set half [deck::number [expr {$vdd / 2}]]
    if {$enabled} {
        lappend lines "let check_out = closing + $pushout * out_delay"
        lappend lines "meas tran trial_out find v($out) at=\$&check_out"
        lappend lines "meas tran trial_min min v($out) from=\$&judge to=\$&stop"
        lappend lines "let trial_pass = (trial_out ge $half) & (trial_min ge $high)"
        if {$out_n ne ""} {
            lappend lines "let check_out_n = closing + $pushout * out_n_delay"
            lappend lines "meas tran trial_out_n find v($out_n) at=\$&check_out_n"
            lappend lines "meas tran trial_max max v($out_n) from=\$&judge to=\$&stop"
            lappend lines "let trial_pass = trial_pass & (trial_out_n le $half) & (trial_max le $low)"
        }
    } else {
        lappend lines "meas tran trial_max max v($out) from=$from to=\$&stop"
        lappend lines "let trial_pass = (trial_max le $low)"
        if {$out_n ne ""} {
            lappend lines "meas tran trial_min min v($out_n) from=$from to=\$&stop"
            lappend lines "let trial_pass = trial_pass & (trial_min ge $high)"
        }
    }
    lappend lines [deck::release]
    return $lines
}

# reference: relaxed delays of the outputs after a rising clock edge
# with GATE settled high, kept in out_delay, out_n_delay and the
# larger of the two, clock_delay
proc gate::reference {cell key clock_ramp load} {
    variable start
    variable step
    names $cell
    set stop [expr {$start + [window $clock_ramp $load]}]
    set lines [list "* relaxed delays, $key" "alterparam cload = [deck::number $load]"]
    lappend lines {*}[deck::waveform $enable 1 $clock_ramp {}]
    lappend lines {*}[deck::waveform $clock 0 $clock_ramp [list $start]]
    lappend lines {*}[deck::run $stop $step]
    set middle [deck::number [expr {$start + $clock_ramp / 2}]]
    lappend lines [deck::crossing out_cross $out 0.5 rise $start $vdd]
    lappend lines "let out_delay = out_cross - $middle"
    lappend lines [deck::report "$key $output delay" out_delay]
    if {$out_n ne ""} {
        lappend lines [deck::crossing out_n_cross $out_n 0.5 fall $start $vdd]
        lappend lines "let out_n_delay = out_n_cross - $middle"
        lappend lines "let clock_delay = (out_delay ge out_n_delay) * out_delay + (out_delay lt out_n_delay) * out_n_delay"
        lappend lines [deck::report "$key $output_n delay" out_n_delay]
    } else {
        lappend lines "let clock_delay = out_delay"
    }
    lappend lines [deck::release]
    return $lines
}

# constraints: setup and hold of GATE, low pulse width of CLK
proc gate::constraints {cell} {
    set slews [dict get $cell constraint_slews]
    set load  [dict get $cell constraint_load]
    set lines {}
    set i 0
    foreach clock_slew $slews {
        incr i
        set clock_ramp [expr {$clock_slew / 0.6}]
        lappend lines {*}[reference $cell "reference $i" $clock_ramp $load]
        set j 0
        foreach data_slew $slews {
            incr j
            set data_ramp [expr {$data_slew / 0.6}]
            set reach [expr {($clock_ramp + $data_ramp) / 2}]
            foreach direction {rise fall} {
                foreach {kind pass fail} [list setup [expr {$reach + 1.5e-9}] [expr {-$reach - 0.3e-9}] \
                                               hold  [expr {$reach + 0.3e-9}] [expr {-$reach - 1.5e-9}]] {
                    lappend lines {*}[deck::search "$kind $i $j $direction" \
                        [list gate::trial $cell $kind $direction $clock_ramp $data_ramp $load] $pass $fail]
                }
            }
        }
        set data_ramp [expr {[lindex $slews 0] / 0.6}]
        foreach direction {rise fall} {
            lappend lines {*}[deck::search "pulse $i $direction" \
                [list gate::trial $cell pulse $direction $clock_ramp $data_ramp $load] \
                [expr {$clock_ramp + 3e-9}] 0]
        }
    }
    return $lines
}

# ---------------- Leakage ----------------

# states: name, CLK, GATE, stored enable and Liberty condition of each
# legal state; a closed state is named by its stored enable, then GATE
proc gate::states {cell} {
    set clock  [dict get $cell clock]
    set enable [dict get $cell enable]
    set output [dict get $cell output]
    set states {}
    foreach {state level value stored} {
        open_0     0 0 0
        open_1     0 1 1
        closed_0_0 1 0 0
        closed_0_1 1 1 0
        closed_1_0 1 0 1
        closed_1_1 1 1 1
    } {
        set when [join [list [expr {$level ? "" : "!"}]$clock [expr {$value ? "" : "!"}]$enable \
                             [expr {$level && $stored ? "" : "!"}]$output] &]
        lappend states $state [list ${clock}_v $level ${clock}_pulse 0 ${enable}_v $value] $stored $when
    }
    return $states
}

# leakage: operating point of each legal state, the stored enable
# chosen by the nodeset on the storage node, as for the latch
proc gate::leakage {cell} {
    names $cell
    return [deck::leakage [states $cell] [list $clock $enable] $vdd [list [dict get $cell state_node] 0]]
}

# ---------------- The whole control loop ----------------

proc gate::control {cell} {
    set lines [deck::vectors {out_delay out_n_delay clock_delay pass_end fail_end middle pass_ok fail_ok
                              bracket trial_pass closing judge stop check_out check_out_n clock_start
                              data_start clock_stop}]
    lappend lines {*}[deck::sweep $cell gate::pins gate::clock]
    lappend lines {*}[constraints [deck::scaled $cell]]
    lappend lines {*}[leakage $cell]
    return $lines
}

# ---------------- Liberty from the results ----------------

# liberty: the cell group of one corner from the printed results
proc gate::liberty {name cell corner results area context} {
    variable band
    dict set cell vdd [dict get $corner vdd]
    names $cell
    set vdd      [dict get $corner vdd]
    set slews    [dict get $cell slews]
    set loads    [dict get $cell loads]
    set get      [list deck::result $results]

    # each output with its table prefix and its edge on a rising CLK
    set outputs [list $output out rise]
    if {$output_n ne ""} {
        lappend outputs $output_n out_n fall
    }
    set output_count [expr {[llength $outputs] / 3}]

    # leakage of each legal state, in nW
    lassign [deck::leakage_figures $results [states $cell] $context] leakage mean_leakage

    # Energies in pJ, less leakage. An enabled clock edge switches every
    # output, and the supply charges the load of each one that rises.
    # What is left after those loads is the whole internal energy of the
    # enabled edge, shared equally between the outputs' tables, so CLK's
    # own energy is booked only while GATE is low.
    set energy [list deck::energy $results]
    set table_names {rise_energy fall_energy}
    foreach {pin_ prefix on_rise} $outputs {
        lappend table_names ${prefix}_rise_delay ${prefix}_rise_slew ${prefix}_fall_delay ${prefix}_fall_slew
    }
    foreach table_name $table_names {
        set table($table_name) {}
    }
    foreach pin_name {clock_rise clock_fall open_rise open_fall closed_rise closed_fall} {
        set pin($pin_name) {}
    }
    set i 0
    foreach slew $slews {
        incr i
        set ramp  [expr {$slew * 1e-9 / 0.6}]
        set quiet [expr {$mean_leakage * 1e-9 * [window $ramp 0] * 1e12}]
        set p     "pins $i"
        foreach {pin_ prefix on_rise} $outputs {
            set extreme [expr {$on_rise eq "rise" ? "highest" : "lowest"}]
            deck::still "$p $pin_ $extreme" [expr {[{*}$get "$p $pin_ $extreme" $context] / $vdd}] \
                [expr {$on_rise ne "rise"}] $band "while the gate is disabled" $context
        }
        foreach pin_name [array names pin] {
            lappend pin($pin_name) [expr {[{*}$energy "$p $pin_name energy" $vdd $context] - $quiet}]
        }
        set j 0
        foreach load $loads {
            incr j
            set point  "clock $i $j"
            set leak   [expr {$mean_leakage * 1e-9 * [window $ramp [expr {$load * 1e-12}]] * 1e12}]
            set charge [expr {$load * $vdd * $vdd}]
            set rising {rise 0 fall 0}
            foreach {pin_ prefix on_rise} $outputs {
                foreach edge {rise fall} {
                    set direction [expr {$edge eq "rise" ? $on_rise : ($on_rise eq "rise" ? "fall" : "rise")}]
                    set key "$point $edge $pin_ $direction"
                    deck::settled "$key end" [expr {[{*}$get "$key end" $context] / $vdd}] \
                        [expr {$direction eq "rise"}] $context
                    lappend row(${prefix}_${direction}_delay) [expr {[{*}$get "$key delay" $context] * 1e9}]
                    lappend row(${prefix}_${direction}_slew)  [expr {[{*}$get "$key slew" $context] * 1e9}]
                    if {$direction eq "rise"} {
                        dict incr rising $edge
                    }
                }
            }
            foreach edge {rise fall} {
                lappend row(${edge}_energy) [expr {([{*}$energy "$point $edge energy" $vdd $context] - $leak \
                    - [dict get $rising $edge] * $charge) / $output_count}]
            }
        }
        foreach table_name [array names table] {
            lappend table($table_name) $row($table_name)
            set row($table_name) {}
        }
    }

    # capacitances at the middle slew and lightest load, worst state
    set middle [expr {([llength $slews] + 1) / 2}]
    set cap [list deck::capacitance $results]
    foreach edge {rise fall} {
        set c(clock_$edge) [expr {max([{*}$cap "pins $middle clock_$edge $clock charge" $vdd $context],
                                      [{*}$cap "clock $middle 1 $edge clock_charge" $vdd $context])}]
        set c(enable_$edge) [expr {max([{*}$cap "pins $middle open_$edge $enable charge" $vdd $context],
                                       [{*}$cap "pins $middle closed_$edge $enable charge" $vdd $context])}]
    }

    # constraints, whose searches must have bracketed their answers
    set cslews [dict get $cell constraint_slews]
    array set constraint [deck::constraints $results [llength $cslews] $context]
    set pulse $constraint(pulse)

    # ---------------- Cell group ----------------

    set body [writer::leakage $area $leakage $mean_leakage]
    lappend body "clock_gating_integrated_cell : \"latch_posedge\";"
    lappend body {*}[writer::group "latch (\"IQ\", \"IQ_N\")" \
        [list "data_in : \"$enable\";" "enable : \"!$clock\";"]]
    lappend body {*}[writer::pg_pins]

    # clock pin, its energy that of the disabled gate
    set powers [list [list "!$enable" $pin(clock_rise) $pin(clock_fall)]]
    set pin_lines [list "clock_gate_clock_pin : \"true\";" \
        {*}[writer::input_pin $c(clock_rise) $c(clock_fall) true $slews $powers]]
    set timing [list "related_pin : \"$clock\";" "timing_type : \"min_pulse_width\";"]
    lappend timing {*}[writer::table fall_constraint pulse $cslews $pulse]
    lappend pin_lines {*}[writer::group "timing ()" $timing]
    lappend body {*}[writer::group "pin (\"$clock\")" $pin_lines]

    # enable pin, its energy by the latch's state, with its setup and
    # hold to the rising clock edge
    set powers [list [list "!$clock" $pin(open_rise) $pin(open_fall)] \
                     [list "$clock" $pin(closed_rise) $pin(closed_fall)]]
    set pin_lines [list "clock_gate_enable_pin : \"true\";" \
        {*}[writer::input_pin $c(enable_rise) $c(enable_fall) false $slews $powers]]
    foreach {kind type} {setup setup_rising hold hold_rising} {
        set timing [list "related_pin : \"$clock\";" "timing_type : \"$type\";"]
        lappend timing {*}[writer::table rise_constraint constraint $cslews $constraint($kind,rise) $cslews]
        lappend timing {*}[writer::table fall_constraint constraint $cslews $constraint($kind,fall) $cslews]
        lappend pin_lines {*}[writer::group "timing ()" $timing]
    }
    lappend body {*}[writer::group "pin (\"$enable\")" $pin_lines]

    # outputs, each with its arc from the clock and its share of energy
    foreach {pin_ prefix on_rise} $outputs {
        if {$on_rise eq "rise"} {
            lassign [list "$clock&IQ" positive_unate rise_energy fall_energy] function sense rise_energy fall_energy
        } else {
            lassign [list "!($clock&IQ)" negative_unate fall_energy rise_energy] function sense rise_energy fall_energy
        }
        set out_lines [list "clock_gate_out_pin : \"true\";" "direction : \"output\";" \
            "state_function : \"$function\";" \
            "max_capacitance : [writer::number [lindex $loads end]];" \
            "related_power_pin : \"VPWR\";" "related_ground_pin : \"VGND\";"]
        lappend out_lines {*}[writer::output_power $clock $slews $loads $table($rise_energy) $table($fall_energy)]
        lappend out_lines {*}[writer::arc $clock $sense combinational $slews $loads [dict create rise_delay $table(${prefix}_rise_delay) rise_slew $table(${prefix}_rise_slew) fall_delay $table(${prefix}_fall_delay) fall_slew $table(${prefix}_fall_slew)]]
        lappend body {*}[writer::group "pin (\"$pin_\")" $out_lines]
    }
    return [writer::group "cell (\"$name\")" $body]
}

# disabled_cycle: {slew pJ} of one whole clock cycle with GATE low at
# the middle slew, the supplies' energy and the CLK driver's charge
proc gate::disabled_cycle {cell corner results context} {
    set vdd    [dict get $corner vdd]
    set slews  [dict get $cell slews]
    set middle [expr {([llength $slews] + 1) / 2}]
    set charge 0.0
    foreach key [list "pins $middle clock_rise energy" "pins $middle clock_fall energy" \
                      "pins $middle clock_rise [dict get $cell clock] charge"] {
        set charge [expr {$charge + [deck::result $results $key $context]}]
    }
    return [list [lindex $slews [expr {$middle - 1}]] [expr {$charge * $vdd * 1e12}]]
}
