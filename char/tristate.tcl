# ----------------------------------------------------------------------
# tristate.tcl  Experiments and Liberty groups of a three-state inverter
# ----------------------------------------------------------------------
#
# A three-state output driven from a data pin while its enable is high
# and, if the plan names one (enable_n), its complement low. The output
# is the data inverted (inverting 1) or not. A holder in the deck
# pulls the output to a level while the cell is disabled, so that an
# enabling edge starts from the other rail. The disabled output is
# measured with the holder off, floating on its load. The pull-up is
# weak, so each window allows 250 ps a femtofarad for the output to
# settle. Time steps are powers of two, as in the clock gate kind, so
# that no sliver of a step is left before a run's stop.
#
# An enabling edge is timed from its slowest history. The data pin
# changes while the cell is off, at the tables' fastest slew, and the
# cell stays off for a long rest. Through its gate the change pushes
# the inner node of the stack that stays off past its rail, below
# ground or above vdd. The node does not recover within the rest, and
# the enabled output must charge it as well as its load.

namespace eval tristate {
    variable start       2e-10
    variable settle      1e-9
    variable settle_per  2.5e5
    variable step        [expr {pow(2, -39)}]
    variable change_slew 1e-11
    variable rest        1e-8
}

# ---------------- Names ----------------

# names: the caller's variables for the cell's pins, sense and supply
proc tristate::names {cell} {
    foreach {variable key} {vdd vdd data data enable enable falls inverting} {
        upvar 1 $variable value
        set value [dict get $cell $key]
    }
    upvar 1 out out enables enables
    set out [string tolower [dict get $cell output]]
    set enables [list [dict get $cell enable]]
    if {[dict exists $cell enable_n]} {
        lappend enables [dict get $cell enable_n]
    }
}

# window: time from a ramp start until the output has settled
proc tristate::window {ramp load} {
    variable settle
    variable settle_per
    return [expr {$ramp + $settle + $settle_per * $load}]
}

# driven: the output's rail for a data level, while enabled
proc tristate::driven {cell level} {
    expr {$level != [dict get $cell inverting]}
}

# ---------------- Delay and energy tables ----------------

# data: enabled, one full data cycle, then data rises and falls again
# for the measured edges
proc tristate::data {cell i j slew load} {
    variable start
    variable step
    names $cell
    set ramp [expr {$slew / 0.6}]
    set span [window $ramp $load]
    set t1   [expr {$start + 2 * $span}]
    set t2   [expr {$start + 3 * $span}]
    set key  "data $i $j"

    set lines [list "* data to output, slew $i load $j" "alterparam cload = [deck::number $load]"]
    lappend lines {*}[deck::holder 0 0 0]
    lappend lines {*}[deck::waveform $enable 1 $ramp {}]
    lappend lines {*}[deck::waveform $data 0 $ramp [list $start [expr {$start + $span}] $t1 $t2]]
    lappend lines {*}[deck::run [expr {$start + 4 * $span}] $step]
    foreach {edge t} [list first $t1 second $t2] {
        set direction [expr {[driven $cell [expr {$edge eq "first"}]] ? "rise" : "fall"}]
        lappend lines {*}[deck::edge "$key $edge" $edge $out $direction $t $ramp $span $vdd]
        lappend lines {*}[deck::supply ${edge}_supply $t [expr {$t + $span}]]
        lappend lines [deck::report "$key $edge $direction energy" ${edge}_supply]
        lappend lines {*}[deck::charge ${edge}_input V$data $t [expr {$t + $span}]]
        lappend lines [deck::report "$key $edge input_charge" ${edge}_input]
    }
    lappend lines [deck::release]
    return $lines
}

# enable: for one data level, the cell enabled with the other data
# level drives the other rail and is disabled. The data pin changes
# while the cell is off, the holder keeps the output at the other rail
# through the rest and lets go, and the measured enable follows.
proc tristate::enable {level cell i j slew load} {
    variable start
    variable step
    variable change_slew
    variable rest
    names $cell
    set ramp  [expr {$slew / 0.6}]
    set span  [window $ramp $load]
    set quiet [window $ramp 0]
    set key   "enable $i $j $level"
    set rail  [driven $cell $level]

    # enable with the other data level, disable, change the data, rest
    # with the other rail held, release it, then the measured enable
    deck::times at $start [list $span $quiet $rest $quiet $span]
    set lines [list "* enable to output, slew $i load $j, data $level" "alterparam cload = [deck::number $load]"]
    lappend lines {*}[deck::holder [expr {!$rail}] $at(1) $at(3)]
    lappend lines {*}[deck::waveform $data [expr {!$level}] [expr {$change_slew / 0.6}] [list $at(2)]]
    lappend lines {*}[deck::waveform $enable 0 $ramp [list $at(0) $at(1) $at(4)]]
    lappend lines {*}[deck::run $at(5) $step]
    set direction [expr {$rail ? "rise" : "fall"}]
    lappend lines {*}[deck::edge $key enable $out $direction $at(4) $ramp $span $vdd]
    lappend lines {*}[deck::supply enable_supply $at(4) [expr {$at(4) + $span}]]
    lappend lines [deck::report "$key $direction energy" enable_supply]
    lappend lines [deck::release]
    return $lines
}

# disable: for one data level, the output held at mid-rail by the
# holder, the driving stack's current from its supply is cut off by a
# disabling edge after one full enable cycle. The delay runs from the
# edge's middle until the current has fallen to a tenth of its value
# before the edge, when the stack is off, and the transition from 80%
# to 20% of it, as for a voltage. Neither depends on the load. The
# supply side is measured, because the select devices couple the
# enable's edge into the output itself.
proc tristate::disable {level cell i slew load} {
    variable start
    variable step
    names $cell
    set ramp   [expr {$slew / 0.6}]
    set quiet  [window $ramp 0]
    set key    "disable $i $level"
    set supply [expr {[driven $cell $level] ? "VVPWR" : "VVGND"}]
    deck::times at $start [list $quiet $quiet $quiet]
    set lines [list "* disable, slew $i, data $level" "alterparam cload = [deck::number 0]"]
    lappend lines {*}[deck::holder 0.5 0 [expr {$at(3) + 1e-9}]]
    lappend lines {*}[deck::waveform $data $level $ramp {}]
    lappend lines {*}[deck::waveform $enable 1 $ramp [list $at(0) $at(1) $at(2)]]
    lappend lines {*}[deck::run $at(3) $step]
    lappend lines "meas tran driven find i($supply) at=[deck::number [expr {$at(2) - 1e-11}]]"
    set from [deck::number [expr {$at(2) - 5e-12}]]
    foreach {name share} {off 0.1 first 0.8 last 0.2} {
        lappend lines "let ${name}_level = $share * driven"
        lappend lines "meas tran cut_$name when i($supply)=\$&${name}_level cross=1 from=$from"
    }
    lappend lines "let cut_delay = cut_off - [deck::number [expr {$at(2) + $ramp / 2}]]"
    lappend lines "let cut_slew = cut_last - cut_first"
    lappend lines [deck::report "$key driven" driven]
    lappend lines [deck::report "$key delay" cut_delay]
    lappend lines [deck::report "$key slew" cut_slew]
    lappend lines [deck::release]
    return $lines
}

# pins: input pin energies and charges with the output still. The data
# pin moves while the cell is disabled and its output held, and the
# enable pair moves while the holder keeps the output at the level the
# cell drives. Each last cycle of two is measured.
proc tristate::pins {cell i slew load} {
    variable start
    variable step
    names $cell
    set ramp  [expr {$slew / 0.6}]
    set quiet [window $ramp 0]
    set key   "pins $i"
    deck::times at $start [lrepeat 8 $quiet]

    set lines [list "* input pins, slew $i" "alterparam cload = [deck::number $load]"]
    lappend lines {*}[deck::holder [driven $cell 0] 0 [expr {$at(8) + 1e-9}]]
    lappend lines {*}[deck::waveform $data 0 $ramp [list $at(0) $at(1) $at(2) $at(3)]]
    lappend lines {*}[deck::waveform $enable 0 $ramp [list $at(4) $at(5) $at(6) $at(7)]]
    lappend lines {*}[deck::run $at(8) $step]
    lappend lines {*}[deck::events $key $quiet [list data_rise $at(2) [list $data] data_fall $at(3) [list $data] \
                                           enable_rise $at(6) $enables enable_fall $at(7) $enables]]
    lappend lines [deck::release]
    return $lines
}

# output: the disabled output's capacitance, from the charge that the
# holder gives the output while its level rises and falls
proc tristate::output {cell i slew load} {
    variable start
    variable step
    names $cell
    set ramp  [expr {$slew / 0.6}]
    set quiet [window $ramp 0]
    set stop  [expr {$start + 2 * $quiet}]
    set lines [list "* disabled output, slew $i" "alterparam cload = [deck::number 0]"]
    lappend lines {*}[deck::holder 0 0 [expr {$stop + 1e-9}]]
    lappend lines {*}[deck::waveform hold 0 $ramp [list $start [expr {$start + $quiet}]]]
    lappend lines {*}[deck::waveform $enable 0 $ramp {}]
    lappend lines {*}[deck::waveform $data 0 $ramp {}]
    lappend lines {*}[deck::run $stop $step]
    foreach {event t} [list rise $start fall [expr {$start + $quiet}]] {
        lappend lines {*}[deck::charge output_$event Vholder $t [expr {$t + $quiet}]]
        lappend lines [deck::report "output $i $event charge" output_$event]
    }
    lappend lines [deck::release]
    return $lines
}

# ---------------- Leakage ----------------

# states: name, source settings, stored value and Liberty condition of
# each state; the disabled output floats, so nothing is stored
proc tristate::states {cell} {
    names $cell
    set states {}
    foreach {state on value} {
        on_0  1 0
        on_1  1 1
        off_0 0 0
        off_1 0 1
    } {
        set when [list [expr {$value ? "" : "!"}]$data [expr {$on ? "" : "!"}]$enable]
        foreach pin [lrange $enables 1 end] {
            lappend when [expr {$on ? "!" : ""}]$pin
        }
        lappend states $state [list ${enable}_v $on ${data}_v $value holder_on 0] "" [join $when &]
    }
    return $states
}

proc tristate::leakage {cell} {
    names $cell
    return [deck::leakage [states $cell] [list $data {*}$enables] $vdd {}]
}

# ---------------- The whole control loop ----------------

proc tristate::control {cell} {
    set lines [deck::vectors {}]
    lappend lines {*}[deck::sweep $cell {tristate::pins tristate::output {tristate::disable 0} {tristate::disable 1}} \
                                        {tristate::data {tristate::enable 0} {tristate::enable 1}}]
    lappend lines {*}[leakage $cell]
    return $lines
}

# ---------------- Liberty from the results ----------------

# liberty: the cell group of one corner from the printed results
proc tristate::liberty {name cell corner results area context} {
    dict set cell vdd [dict get $corner vdd]
    names $cell
    set slews    [dict get $cell slews]
    set loads    [dict get $cell loads]
    set output   [dict get $cell output]
    set enable_n [lindex $enables 1]
    set get      [list deck::result $results]
    set energy   [list deck::energy $results]

    # leakage of each state, in nW
    lassign [deck::leakage_figures $results [states $cell] $context] leakage mean_leakage

    # input pin energies in pJ, less leakage
    foreach event {data_rise data_fall enable_rise enable_fall} {
        set pin($event) {}
    }
    set i 0
    foreach slew $slews {
        incr i
        set quiet [expr {$mean_leakage * 1e-9 * [window [expr {$slew * 1e-9 / 0.6}] 0] * 1e12}]
        foreach event [array names pin] {
            lappend pin($event) [expr {[{*}$energy "pins $i $event energy" $vdd $context] - $quiet}]
        }
    }

    # Grid tables. Each arc's energy is less leakage, the load's CV2
    # where the output rises, and the energy of its input pin's edge.
    set first  [expr {[driven $cell 1] ? "rise" : "fall"}]
    set second [expr {$first eq "rise" ? "fall" : "rise"}]
    foreach name_ {data_rise_delay data_rise_slew data_fall_delay data_fall_slew data_rise_energy data_fall_energy
                   enable_rise_delay enable_rise_slew enable_fall_delay enable_fall_slew
                   enable_rise_energy enable_fall_energy} {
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
            set arcs [list data "data $i $j first $first" $first [lindex $pin(data_rise) $k] \
                           data "data $i $j second $second" $second [lindex $pin(data_fall) $k]]
            foreach level {0 1} {
                set direction [expr {[driven $cell $level] ? "rise" : "fall"}]
                lappend arcs enable "enable $i $j $level $direction" $direction [lindex $pin(enable_rise) $k]
            }
            foreach {prefix key direction pin_energy} $arcs {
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

    # Disabling delays, the same at every load. A driven low output
    # goes to Z as cell_rise, a driven high one as cell_fall.
    foreach edge {rise fall} {
        set table(disable_${edge}_delay) {}
        set table(disable_${edge}_slew) {}
    }
    set i 0
    foreach slew $slews {
        incr i
        foreach level {0 1} {
            set edge [expr {[driven $cell $level] ? "fall" : "rise"}]
            set driven_current [{*}$get "disable $i $level driven" $context]
            if {abs($driven_current) < 1e-9} {
                error "$context: the enabled output draws [format %.3g $driven_current] A at mid-rail\
                    at slew $i with data $level, too little to time its disabling"
            }
            foreach measure {delay slew} {
                set value [expr {[{*}$get "disable $i $level $measure" $context] * 1e9}]
                lappend table(disable_${edge}_$measure) [lrepeat [llength $loads] $value]
            }
        }
    }

    # capacitances at the middle slew, the larger of the states seen
    set middle [expr {([llength $slews] + 1) / 2}]
    set cap [list deck::capacitance $results]
    set c(data,rise) [expr {max([{*}$cap "pins $middle data_rise $data charge" $vdd $context],
                                [{*}$cap "data $middle 1 first input_charge" $vdd $context])}]
    set c(data,fall) [expr {max([{*}$cap "pins $middle data_fall $data charge" $vdd $context],
                                [{*}$cap "data $middle 1 second input_charge" $vdd $context])}]
    set c($enable,rise) [{*}$cap "pins $middle enable_rise $enable charge" $vdd $context]
    set c($enable,fall) [{*}$cap "pins $middle enable_fall $enable charge" $vdd $context]
    if {$enable_n ne ""} {
        set c($enable_n,fall) [{*}$cap "pins $middle enable_rise $enable_n charge" $vdd $context]
        set c($enable_n,rise) [{*}$cap "pins $middle enable_fall $enable_n charge" $vdd $context]
    }
    set c(output,rise) [{*}$cap "output $middle rise charge" $vdd $context]
    set c(output,fall) [{*}$cap "output $middle fall charge" $vdd $context]

    # ---------------- Cell group ----------------

    set body [writer::leakage $area $leakage $mean_leakage]
    lappend body {*}[writer::pg_pins]
    set zeros [lrepeat [llength $slews] 0.0]
    lappend body {*}[writer::group "pin (\"$data\")" \
        [writer::input_pin $c(data,rise) $c(data,fall) false $slews [list [list "" $pin(data_rise) $pin(data_fall)]]]]
    lappend body {*}[writer::group "pin (\"$enable\")" \
        [writer::input_pin $c($enable,rise) $c($enable,fall) false $slews \
            [list [list "" $pin(enable_rise) $pin(enable_fall)]]]]
    if {$enable_n ne ""} {
        lappend body {*}[writer::group "pin (\"$enable_n\")" \
            [writer::input_pin $c($enable_n,rise) $c($enable_n,fall) false $slews [list [list "" $zeros $zeros]]]]
    }

    # output, with its capacitance while disabled, arcs and energies
    set off [expr {$enable_n eq "" ? "!$enable" : "!$enable&$enable_n"}]
    set out_lines [list "direction : \"output\";" \
        "function : \"[expr {$falls ? "!$data" : $data}]\";" "three_state : \"$off\";" \
        "capacitance : [writer::number [expr {max($c(output,rise), $c(output,fall))}]];" \
        "rise_capacitance : [writer::number $c(output,rise)];" \
        "fall_capacitance : [writer::number $c(output,fall)];" \
        "max_capacitance : [writer::number [lindex $loads end]];" \
        "related_power_pin : \"VPWR\";" "related_ground_pin : \"VGND\";"]
    foreach {related prefix} [list $data data $enable enable] {
        lappend out_lines {*}[writer::output_power $related $slews $loads \
            $table(${prefix}_rise_energy) $table(${prefix}_fall_energy)]
    }
    set arcs [list $data [expr {$falls ? "negative_unate" : "positive_unate"}] combinational data \
                   $enable positive_unate three_state_enable enable]
    if {$enable_n ne ""} {
        lappend arcs $enable_n negative_unate three_state_enable enable
    }
    foreach {related sense type prefix} $arcs {
        lappend out_lines {*}[writer::arc $related $sense $type $slews $loads [dict create rise_delay $table(${prefix}_rise_delay) rise_slew $table(${prefix}_rise_slew) fall_delay $table(${prefix}_fall_delay) fall_slew $table(${prefix}_fall_slew)]]
    }
    set disables [list $enable negative_unate]
    if {$enable_n ne ""} {
        lappend disables $enable_n positive_unate
    }
    foreach {related sense} $disables {
        lappend out_lines {*}[writer::arc $related $sense three_state_disable $slews $loads [dict create rise_delay $table(disable_rise_delay) rise_slew $table(disable_rise_slew) fall_delay $table(disable_fall_delay) fall_slew $table(disable_fall_slew)]]
    }
    lappend body {*}[writer::group "pin (\"$output\")" $out_lines]
    return [writer::group "cell (\"$name\")" $body]
}
