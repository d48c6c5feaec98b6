# ----------------------------------------------------------------------
# register.tcl  Experiments on the register file slice and macro
# ----------------------------------------------------------------------
#
# Decks of the slice include its flattened netlist with the macro's
# extra loads (char/loads.tcl) and drive its pins with the straight
# ramps of char/deck.tcl. Every storage latch starts from an initial
# condition on its two nodes, set by the parameters word_0 to word_15,
# and the write driver of bit 0 from one on its slave latch, set by the
# parameter driver. Trials of the setup, hold and CLK pulse searches
# write one word and judge every word's storage node after the latches
# have closed. Decks of the full macro give the energies per cycle and
# the leakage.

namespace eval register {
    variable words         16
    variable start         5e-10
    variable half          5e-9
    variable settle        4e-9
    variable settle_per    2e4
    variable through_extra 1e-9
    # the words of the write-through decks, one of each group
    variable through_words {0 5 10 15}
    variable judged        5e-10
    variable after         1.5e-9
    variable band          0.1
    variable lead          1e-9
    variable change        4e-10
    # The read-back stimulus holds each write input 0.4 ns after the
    # edge; pulse trials move WA away from the written word then.
    variable held          4e-10
    variable pulse_pass    3e-9
    variable seed          2718
    # Largest steps are powers of two, as char/gate.tcl explains.
    variable step          [expr {pow(2, -35)}]
    variable trial_step    [expr {pow(2, -34)}]
    # the RA bit of each move of a walk from word 0 round a Gray cycle
    # through every word, 0 1 3 2 6 7 5 4 12 13 15 14 10 11 9 8, and
    # back, so that every word is left and entered twice; with each
    # word holding the parity of its address every move changes RD
    variable walk          {0 1 0 2 0 1 0 3 0 1 0 2 0 1 0 3 3 0 1 0 2 0 1 0 3 0 1 0 2 0 1 0}
}

# ---------------- Pins ----------------

# node: the deck node of a port, as WA3 for WA[3]
proc register::node {port} {
    string map {[ "" ] ""} $port
}

# names: the port-to-node map of a netlist's ports
proc register::names {ports} {
    set map [dict create]
    foreach port $ports {
        if {$port ni {VPWR VGND}} {
            dict set map $port [node $port]
        }
    }
    return $map
}

# parity: the read-back pattern of the access decks, each word holding
# the parity of its address
proc register::parity {word} {
    set bits 0
    for {set value $word} {$value} {set value [expr {$value >> 1}]} {
        incr bits [expr {$value & 1}]
    }
    return [expr {$bits % 2}]
}

# visited: the words that a walk of RA from word 0 visits, word 0 first
proc register::visited {walk} {
    set address 0
    set words [list 0]
    foreach bit $walk {
        set address [expr {$address ^ (1 << $bit)}]
        lappend words $address
    }
    return $words
}

# coverage: the {bit ra_direction rd_direction} of each move of a walk
# of RA from word 0 over the parity pattern
proc register::coverage {walk} {
    set address 0
    set moves {}
    foreach bit $walk {
        set address [expr {$address ^ (1 << $bit)}]
        set ra [expr {$address & (1 << $bit) ? "rise" : "fall"}]
        set rd [expr {[parity $address] ? "rise" : "fall"}]
        lappend moves [list $bit $ra $rd]
    }
    return $moves
}

# ---------------- Deck header ----------------

# header: models, the flattened slice, supplies, one source of each
# input, the load on RD0 and an initial condition and a nodeset on both
# nodes of each latch and of the write driver's slave latch, whose
# output QS holds the driver's data. The slice's decks keep ngspice's default sparse
# solver, since under KLU the transients of the slice drawn from its
# corner stop in their first steps with a timestep too small.
proc register::header {title models netlist corner inputs output} {
    variable words
    set lines [list "* $title" \
        ".lib \"$models\" [dict get $corner process]" \
        ".include \"$netlist\"" \
        ".temp [dict get $corner temp]" \
        ".options nopage" \
        ".param vdd=[dict get $corner vdd] cload=1e-15"]
    set stored {}
    for {set word 0} {$word < $words} {incr word} {
        lappend stored word_$word=0
    }
    lappend lines ".param [join $stored { }] driver=0"
    foreach pin $inputs {
        set params [list ${pin}_v=0 ${pin}_r=1e-10 ${pin}_pulse=0 \
            ${pin}_p1=[deck::unused_time 1] ${pin}_p2=[deck::unused_time 2]]
        for {set k 1} {$k <= $deck::ramps} {incr k} {
            lappend params ${pin}_t$k=[deck::unused_time $k]
        }
        lappend lines ".param [join $params { }]"
    }
    lappend lines "VVPWR VPWR 0 {vdd}" "VVGND VGND 0 0"
    foreach pin $inputs {
        lappend lines {*}[deck::source $pin]
    }
    lappend lines "C$output $output 0 {cload}"
    # An .ic without uic holds its nodes through the gmin stepping that
    # some operating points need, which drops nodesets.
    for {set word 0} {$word < $words} {incr word} {
        set pair "v(stored_${word}_0)={word_$word*vdd} v(xlatch_${word}_0_s)={(1-word_$word)*vdd}"
        lappend lines ".ic $pair" ".nodeset $pair"
    }
    set pair "v(xwrite_0_qs)={driver*vdd} v(xwrite_0_ss)={(1-driver)*vdd}"
    lappend lines ".ic $pair" ".nodeset $pair"
    return [join $lines "\n"]
}

# contents: alterparam lines that store a value in each word
proc register::contents {values} {
    set lines {}
    set word 0
    foreach value $values {
        lappend lines "alterparam word_$word = $value"
        incr word
    }
    return $lines
}

# address: the levels of WA or RA for a word, as a dict of node and bit
proc register::address {prefix word} {
    set levels [dict create]
    for {set bit 0} {$bit < 4} {incr bit} {
        dict set levels $prefix$bit [expr {($word >> $bit) & 1}]
    }
    return $levels
}

# window: time from a ramp start until RD has settled
proc register::window {ramp load} {
    variable settle
    variable settle_per
    return [expr {$ramp + $settle + $settle_per * $load}]
}

# ---------------- Read access ----------------

# access: one grid point of RA to RD, every move of the walk measured
# as delay, slew and settled level under the key 'access I J MOVE'. The
# walk runs as two transients, round the cycle and back, each from
# word 0, so that no RA bit takes more ramps than a source holds.
proc register::access {cell i j slew load} {
    variable start
    variable walk
    set vdd   [dict get $cell vdd]
    set ramp  [expr {$slew / 0.6}]
    set span  [window $ramp $load]
    set lines [list "* RA to RD, slew $i load $j" "alterparam cload = [deck::number $load]"]
    set pattern {}
    for {set word 0} {$word < 16} {incr word} {
        lappend pattern [parity $word]
    }
    lappend lines {*}[contents $pattern]
    foreach pin {CLK WE WD0} {
        lappend lines {*}[deck::waveform $pin 0 $ramp {}]
    }
    foreach pin {WA0 WA1 WA2 WA3} {
        lappend lines {*}[deck::waveform $pin 0 $ramp {}]
    }
    set moves [coverage $walk]
    set half [expr {[llength $moves] / 2}]
    set move 0
    foreach part [list [lrange $moves 0 [expr {$half - 1}]] [lrange $moves $half end]] {
        set events [dict create RA0 {} RA1 {} RA2 {} RA3 {}]
        set at $start
        set measures {}
        foreach {bit ra rd} [concat {*}$part] {
            incr move
            dict lappend events RA$bit $at
            lappend measures {*}[deck::edge "access $i $j $move" move$move RD0 $rd $at $ramp $span $vdd]
            set at [expr {$at + $span}]
        }
        dict for {pin times} $events {
            lappend lines {*}[deck::waveform $pin 0 $ramp $times]
        }
        lappend lines {*}[deck::run $at [set register::step]]
        lappend lines {*}$measures
        lappend lines [deck::release]
    }
    return $lines
}

# ---------------- Write-through ----------------

# through: the deck of one slew's write-through into one word on the
# full macro, with RA at WA: all 1 over all 0, then all 0. Every latch
# and every write driver starts at 0. RD bit b carries the load of
# point (b + k) mod n + 1 of the n loads, k the word's place in
# through_words, so that each point is taken on other bits in each
# word's deck. Each edge of each bit is printed under 'through I WORD
# BIT rise|fall' as its delay, slew and level at the window's end.
proc register::through {title models netlist corner i word slew loads} {
    variable words
    variable start
    variable through_extra
    variable through_words
    variable trial_step
    set vdd   [dict get $corner vdd]
    set ramp  [expr {$slew / 0.6}]
    set place [lsearch -exact $through_words $word]
    if {$place < 0} {
        error "register: word $word is not one of the write-through words $through_words"
    }
    set span   [expr {[window $ramp [tcl::mathfunc::max {*}$loads]] + $through_extra}]
    set low    [expr {2 * $ramp + 2e-9}]
    set first  [expr {$start + $ramp + 1e-9}]
    set fall_1 [expr {$first + $span}]
    set second [expr {$fall_1 + $low}]
    set stop   [expr {$second + $span}]
    set lines [list "* $title" ".lib \"$models\" [dict get $corner process]" ".include \"$netlist\"" \
        ".temp [dict get $corner temp]" ".options nopage klu" "VVPWR VPWR 0 $vdd" "VVGND VGND 0 0"]
    for {set each 0} {$each < $words} {incr each} {
        for {set bit 0} {$bit < 16} {incr bit} {
            lappend lines ".ic v(stored_${each}_$bit)=0 v(xlatch_${each}_${bit}_s)=$vdd"
        }
    }
    set clock [list 0 0]
    foreach at [list $first $fall_1 $second] level {1 0 1} {
        lappend clock [deck::number $at] [expr {$level ? 0 : $vdd}] [deck::number [expr {$at + $ramp}]] \
            [expr {$level ? $vdd : 0}]
    }
    lappend lines "VCLK CLK 0 PWL([join $clock { }])" "VWE WE 0 $vdd"
    for {set bit 0} {$bit < 4} {incr bit} {
        set level [expr {($word >> $bit) & 1 ? $vdd : 0}]
        lappend lines "VWA$bit WA$bit 0 $level" "VRA$bit RA$bit 0 $level"
    }
    set data [expr {$fall_1 + $ramp + 1e-9}]
    set measures {}
    set count [llength $loads]
    for {set bit 0} {$bit < 16} {incr bit} {
        lappend lines ".ic v(xwrite_${bit}_qs)=0 v(xwrite_${bit}_ss)=$vdd" \
            "VWD$bit WD$bit 0 PWL(0 $vdd [deck::number $data] $vdd [deck::number [expr {$data + $ramp}]] 0)" \
            "CRD$bit RD$bit 0 [deck::number [lindex $loads [expr {($bit + $place) % $count}]]]"
        set prefix "through $i $word $bit"
        lappend measures {*}[deck::edge $prefix through_rise_$bit RD$bit rise $first $ramp $span $vdd]
        lappend measures {*}[deck::edge $prefix through_fall_$bit RD$bit fall $second $ramp $span $vdd]
    }
    lappend lines ".control" "set noaskquit" "tran [deck::exact $trial_step] [deck::number $stop]" \
        {*}$measures "quit" ".endc" ".end"
    join $lines "\n"
}

# ---------------- Pin capacitance ----------------

# capacitance: each input rises and falls once with the others still,
# CLK twice, with WE high and then low; the charge of each edge is
# printed under 'pins PIN rise|fall' and CLK's under 'pins CLK_write
# rise|fall' and 'pins CLK_idle rise|fall'
proc register::capacitance {cell slew} {
    variable start
    set ramp  [expr {$slew / 0.6}]
    set span  [window $ramp 0]
    set lines [list "* input pins" "alterparam cload = [deck::number 1e-15]"]
    lappend lines {*}[contents [lrepeat 16 0]]
    set at $start
    set events {}
    set measured {}
    foreach pin {WA0 WA1 WA2 WA3 RA0 RA1 RA2 RA3 WD0} {
        lappend events $pin [list $at [expr {$at + $span}]]
        lappend measured $pin $pin rise $at $pin $pin fall [expr {$at + $span}]
        set at [expr {$at + 2 * $span}]
    }
    set we_fall $at
    lappend measured WE WE fall $at WE WE rise [expr {$at + $span}]
    set at [expr {$at + 2 * $span}]
    set write $at
    lappend measured CLK_write CLK rise $at CLK_write CLK fall [expr {$at + $span}]
    set at [expr {$at + 2 * $span}]
    set idle [expr {$at + $span}]
    lappend measured CLK_idle CLK rise $idle CLK_idle CLK fall [expr {$idle + $span}]
    lappend events WE [list $we_fall [expr {$we_fall + $span}] $at]
    lappend events CLK [list $write [expr {$write + $span}] $idle [expr {$idle + $span}]]
    set stop [expr {$idle + 2 * $span}]
    foreach {pin times} $events {
        lappend lines {*}[deck::waveform $pin [expr {$pin eq "WE"}] $ramp $times]
    }
    lappend lines {*}[deck::run $stop [set register::step]]
    foreach {key pin direction at} $measured {
        lappend lines {*}[deck::charge ${key}_$direction V$pin $at [expr {$at + $span}]]
        lappend lines [deck::report "pins $key $direction" ${key}_$direction]
    }
    lappend lines [deck::release]
    return $lines
}

# ---------------- Setup and hold trials ----------------

# cases: the searched cases, each {key pin kind direction contents
# static moving levels target expected}. pin is the Liberty pin or bus
# whose constraint the case bounds. The moving pins go from their levels
# at the trial's data edge, a setup case's before the clock edge into
# the write and a hold case's after it out of the write. expected is the
# target word's value at the end, and every other word must keep its
# contents.
#
#   WD   word 15, written over the opposite value
#   WE   one word of each group, 3, 6, 9 and 12, written with a 1 over
#        a 0 where WE rises before the edge or falls after it
#   WA   each bit, and WA0 with WA1, between a target and the word that
#        differs from it in those bits alone, a 1 written over a 0:
#        WA0, WA1 and both in every group, WA2 and WA3 from each group
#        whose word has the bit at its starting level, and in every
#        group WA0 and WA1 apart, one rising and the other falling,
#        between the group's second and third words, direction apart
proc register::cases {} {
    set cases {}
    foreach kind {setup hold} {
        foreach direction {rise fall} {
            set up [expr {$direction eq "rise"}]
            # the level that a setup case moves to and a hold case from
            set into [expr {$kind eq "setup" ? $up : !$up}]
            lappend cases [list "$kind WD0 $direction word15" WD $kind $direction \
                [lrepeat 16 [expr {!$into}]] [dict merge [address WA 15] [address RA 15] {WE 1}] \
                WD0 [expr {!$up}] 15 $into]
            foreach target {3 6 9 12} {
                lappend cases [list "$kind WE $direction word$target" WE $kind $direction \
                    [lrepeat 16 0] [dict merge [address WA $target] [address RA $target] {WD0 1}] \
                    WE [expr {!$up}] $target $into]
            }
            set moves {}
            for {set group 0} {$group < 4} {incr group} {
                foreach bits {{0} {1} {0 1}} {
                    lappend moves [expr {4 * $group}] $bits
                }
            }
            foreach bit {2 3} {
                for {set group 0} {$group < 4} {incr group} {
                    set base [expr {4 * $group}]
                    if {(($base >> $bit) & 1) == 0} {
                        lappend moves $base $bit
                    }
                }
            }
            foreach {base bits} $moves {
                set mask 0
                foreach bit $bits {
                    set mask [expr {$mask | (1 << $bit)}]
                }
                set target [expr {$into ? $base | $mask : $base}]
                set static [dict merge [address WA $target] [address RA $target] {WE 1 WD0 1}]
                set moving [lmap bit $bits {set bit WA$bit}]
                foreach pin $moving {
                    dict unset static $pin
                }
                lappend cases [list "$kind [join $moving { }] $direction word$target" WA $kind $direction \
                    [lrepeat 16 0] $static $moving [lrepeat [llength $moving] [expr {!$up}]] $target 1]
            }
        }
        for {set group 0} {$group < 4} {incr group} {
            foreach low {1 2} {
                set target [expr {4 * $group + $low}]
                set other  [expr {$target ^ 3}]
                set from   [expr {$kind eq "setup" ? $other : $target}]
                set static [dict merge [address WA $target] [address RA $target] {WE 1 WD0 1}]
                dict unset static WA0
                dict unset static WA1
                set levels [list [expr {$from & 1}] [expr {($from >> 1) & 1}]]
                set names  [lmap level $levels {expr {$level ? "fall" : "rise"}}]
                lappend cases [list "$kind WA0 [lindex $names 0] WA1 [lindex $names 1] word$target" WA $kind \
                    apart [lrepeat 16 0] $static {WA0 WA1} $levels $target 1]
            }
        }
    }
    return $cases
}

# trial: control lines of one trial of a case; offset is a vector name.
# Setup is from the data edge's middle to the clock edge's middle, and
# hold the other way. The write driver starts holding the opposite of
# the target's value at the end, so that a write whose driver is not
# clocked, or a word that opens when it should not, leaves the target
# wrong. A trial passes when every word's storage node lies within band
# of its rail for the judged time after the latches have closed.
proc register::trial {cell case clock_ramp data_ramp offset} {
    variable start
    variable half
    variable judged
    variable after
    variable trial_step
    lassign $case key pin kind direction values static moving levels target expected
    set vdd    [dict get $cell vdd]
    set clock  [expr {$start + 2e-9}]
    set middle [expr {$clock + $clock_ramp / 2}]
    set closed [expr {$clock + $half}]
    set judge  [expr {$closed + $after}]
    set lines  [contents $values]
    lappend lines "alterparam driver = [expr {!$expected}]"
    if {$kind eq "setup"} {
        lappend lines "let data_start = [deck::number [expr {$middle - $data_ramp / 2}]] - $offset"
    } else {
        lappend lines "let data_start = [deck::number [expr {$middle - $data_ramp / 2}]] + $offset"
    }
    lappend lines {*}[deck::waveform CLK 0 $clock_ramp [list $clock $closed]]
    foreach pin_ $moving level $levels {
        lappend lines {*}[deck::waveform $pin_ $level $data_ramp {data_start}]
    }
    foreach {pin_ value} $static {
        lappend lines {*}[deck::waveform $pin_ $value $data_ramp {}]
    }
    lappend lines reset "tran [deck::exact $trial_step] [deck::number [expr {$judge + $judged}]]"
    lappend lines {*}[verdict $vdd $judge [lreplace $values $target $target $expected]]
    lappend lines [deck::release]
    return $lines
}

# verdict: lines that leave trial_pass at 1 where the storage node of
# every word lies within band of its value's rail for the judged time
# from the given time; values holds the value of each word
proc register::verdict {vdd from values} {
    variable judged
    variable band
    set lines [list "let trial_pass = 1"]
    set to [expr {$from + $judged}]
    set word 0
    foreach value $values {
        set node stored_${word}_0
        if {$value} {
            lappend lines "meas tran judge_$word min v($node) from=[deck::number $from] to=[deck::number $to]"
            lappend lines "let trial_pass = trial_pass & (judge_$word ge [deck::number [expr {(1 - $band) * $vdd}]])"
        } else {
            lappend lines "meas tran judge_$word max v($node) from=[deck::number $from] to=[deck::number $to]"
            lappend lines "let trial_pass = trial_pass & (judge_$word le [deck::number [expr {$band * $vdd}]])"
        }
        incr word
    }
    return $lines
}

# searches: the control lines of the setup and hold searches of the
# given cases, each from a passing end at 1.5 ns to a failing end at
# -1.0 ns
proc register::searches {cell cases slew} {
    set ramp  [expr {$slew / 0.6}]
    set lines {}
    foreach case $cases {
        lappend lines {*}[deck::search [lindex $case 0] \
            [list register::trial $cell $case $ramp $ramp] 1.5e-9 -1.0e-9]
    }
    return $lines
}

# ---------------- Clock pulse trials ----------------

# pulse_cases: the searched cases of CLK's pulse widths, each {key kind
# direction contents target written victim}. A high case writes one
# word of each group with a high pulse of CLK, over the opposite value,
# and moves WA to the victim, one WA0 step away, when the read-back
# stimulus's hold ends. A low case writes the victim, one WA bit away,
# at a first edge with long pulses, then moves WA to the target and WD
# to the opposite value when the hold ends, and writes the target at
# the edge that ends the low pulse. The direction is that of the
# written data, and in a low case also that of the WA bit from the
# victim to the target.
proc register::pulse_cases {} {
    set cases {}
    foreach target {0 5 10 15} {
        foreach direction {rise fall} {
            set written [expr {$direction eq "rise"}]
            lappend cases [list "pulse high word$target $direction" high $direction \
                [lrepeat 16 [expr {!$written}]] $target $written [expr {$target ^ 1}]]
        }
    }
    for {set bit 0} {$bit < 4} {incr bit} {
        foreach direction {rise fall} {
            set written [expr {$direction eq "rise"}]
            set target  [expr {$written ? 1 << $bit : 0}]
            set victim  [expr {$target ^ (1 << $bit)}]
            set values  [lrepeat 16 $written]
            lset values $target [expr {!$written}]
            lappend cases [list "pulse low WA$bit $direction" low $direction $values $target $written $victim]
        }
    }
    return $cases
}

# pulse_trial: control lines of one pulse trial; offset is a vector
# name. The pulse is the deck's behavioural one, from the 50% point of
# its first ramp to that of its second, and may be a runt. The write
# driver starts holding the opposite of the value that its first edge
# writes. A trial passes when the target holds the written value, the
# victim its value at the end and every other word its contents, all
# after the latches have closed.
proc register::pulse_trial {cell case ramp offset} {
    variable start
    variable half
    variable judged
    variable after
    variable held
    variable pulse_pass
    variable trial_step
    lassign $case key kind direction values target written victim
    set vdd   [dict get $cell vdd]
    set edge  [expr {$start + 2e-9}]
    set moved [expr {$edge + $ramp / 2 + $held}]
    set lines [contents $values]
    set final [lreplace $values $target $target $written]
    if {$kind eq "high"} {
        set closed [expr {$edge + $half}]
        set from   $target
        set to     $victim
        set data   $written
        set change {}
        lappend lines "alterparam driver = [expr {!$written}]"
        lappend lines "let clock_stop = [deck::number $edge] + $offset"
        lappend lines {*}[deck::waveform CLK 0 $ramp {}]
        lappend lines "alterparam CLK_pulse = 1" "alterparam CLK_p1 = [deck::number $edge]" \
                      "alterparam CLK_p2 = \$&clock_stop"
    } else {
        set fall   [expr {$edge + $half}]
        set closed [expr {$fall + $ramp + $pulse_pass + $half}]
        set from   $victim
        set to     $target
        set data   [expr {!$written}]
        set change [list $moved]
        lset final $victim [expr {!$written}]
        lappend lines "alterparam driver = $written"
        lappend lines "let clock_stop = [deck::number $fall] + $offset"
        lappend lines {*}[deck::waveform CLK 0 $ramp [list $edge $closed]]
        lappend lines "alterparam CLK_pulse = -1" "alterparam CLK_p1 = [deck::number $fall]" \
                      "alterparam CLK_p2 = \$&clock_stop"
    }
    set judge [expr {$closed + $after}]
    lappend lines {*}[deck::waveform WE 1 $ramp {}]
    lappend lines {*}[deck::waveform WD0 $data $ramp $change]
    for {set bit 0} {$bit < 4} {incr bit} {
        set level [expr {($from >> $bit) & 1}]
        set events [expr {$level != (($to >> $bit) & 1) ? [list $moved] : {}}]
        lappend lines {*}[deck::waveform WA$bit $level $ramp $events]
        lappend lines {*}[deck::waveform RA$bit [expr {($target >> $bit) & 1}] $ramp {}]
    }
    lappend lines reset "tran [deck::exact $trial_step] [deck::number [expr {$judge + $judged}]]"
    lappend lines {*}[verdict $vdd $judge $final]
    lappend lines [deck::release]
    return $lines
}

# pulse_searches: the control lines of the pulse searches of the given
# cases, each from a passing end of the ramp and pulse_pass to a
# failing end of no pulse
proc register::pulse_searches {cell cases slew} {
    variable pulse_pass
    set ramp  [expr {$slew / 0.6}]
    set lines {}
    foreach case $cases {
        lappend lines {*}[deck::search [lindex $case 0] \
            [list register::pulse_trial $cell $case $ramp] [expr {$ramp + $pulse_pass}] 0]
    }
    return $lines
}

# ---------------- Results ----------------

# worst: the largest of a list of {name value}, as {name value}
proc register::worst {items} {
    if {![llength $items]} {
        error "register: no value to take the worst of"
    }
    set best [lindex $items 0]
    foreach item [lrange $items 1 end] {
        if {[lindex $item 1] > [lindex $best 1]} {
            set best $item
        }
    }
    return $best
}

# edge_figures: the delay and slew in ns of one printed RD edge, whose
# level at the window's end must have settled at its rail
proc register::edge_figures {results key rd vdd context} {
    deck::settled "$key end" [expr {[deck::result $results "$key end" $context] / $vdd}] [expr {$rd eq "rise"}] \
        $context
    list [expr {[deck::result $results "$key delay" $context] * 1e9}] \
        [expr {[deck::result $results "$key slew" $context] * 1e9}]
}

# access_tables: the worst RD rise and fall delay and slew over the
# walk's moves at each grid point, as rows in ns, and the RA bit of the
# worst delay of each edge at each point
proc register::access_tables {results size walk vdd context} {
    set moves [coverage $walk]
    set tables [dict create]
    for {set i 1} {$i <= $size} {incr i} {
        foreach name {rise_delay rise_slew fall_delay fall_slew} {
            set row($name) {}
        }
        for {set j 1} {$j <= $size} {incr j} {
            foreach rd {rise fall} {
                set delays {}
                set slews {}
                set move 0
                foreach item $moves {
                    incr move
                    lassign $item bit ra direction
                    if {$direction ne $rd} {
                        continue
                    }
                    lassign [edge_figures $results "access $i $j $move $rd" $rd $vdd $context] delay slew
                    lappend delays [list "RA$bit $ra" $delay]
                    lappend slews  [list "RA$bit $ra" $slew]
                }
                lassign [worst $delays] which delay
                lappend row(${rd}_delay) $delay
                lappend row(${rd}_slew) [lindex [worst $slews] 1]
                dict set tables worst,$i,$j,$rd $which
            }
        }
        foreach name {rise_delay rise_slew fall_delay fall_slew} {
            dict lappend tables $name $row($name)
        }
    }
    return $tables
}

# through_tables: CLK to RD delay and slew rows in ns, each point the
# worst over the write-through words and the bits that carried its
# load (through)
proc register::through_tables {results size vdd context} {
    variable through_words
    set tables [dict create]
    for {set i 1} {$i <= $size} {incr i} {
        foreach name {rise_delay rise_slew fall_delay fall_slew} {
            set row($name) {}
        }
        for {set j 1} {$j <= $size} {incr j} {
            foreach rd {rise fall} {
                set delays {}
                set slews {}
                set place 0
                foreach word $through_words {
                    for {set bit 0} {$bit < 16} {incr bit} {
                        if {($bit + $place) % $size != $j - 1} {
                            continue
                        }
                        lassign [edge_figures $results "through $i $word $bit $rd" $rd $vdd $context] delay slew
                        lappend delays [list "word $word RD$bit" $delay]
                        lappend slews  [list "word $word RD$bit" $slew]
                    }
                    incr place
                }
                lappend row(${rd}_delay) [lindex [worst $delays] 1]
                lappend row(${rd}_slew)  [lindex [worst $slews] 1]
            }
        }
        foreach name {rise_delay rise_slew fall_delay fall_slew} {
            dict lappend tables $name $row($name)
        }
    }
    return $tables
}

# constraint: the worst bracketed value in ns of a pin's kind over its
# cases of the given directions, as {key value}
proc register::constraint {results cases pin kind directions context} {
    set items {}
    foreach case $cases {
        lassign $case key pin_ kind_ direction_
        if {$pin_ eq $pin && $kind_ eq $kind && $direction_ in $directions} {
            lappend items [list $key [deck::bracketed $results $key $context]]
        }
    }
    worst $items
}

# pulse_widths: the worst bracketed high and low pulse width in ns
# over the cases, as a dict of kind and {key value}. decks is a list of
# a context and the results of each deck, and each search is read from
# the one deck that printed it, so that a failure names that deck.
proc register::pulse_widths {decks cases context} {
    set widths [dict create high {} low {}]
    foreach case $cases {
        lassign $case key kind
        set found {}
        foreach {where results} $decks {
            if {[dict exists $results "$key pass_end_passes"]} {
                lappend found $where $results
            }
        }
        if {[llength $found] != 2} {
            error "$context: search '$key' is printed by [expr {[llength $found] / 2}] decks, not one"
        }
        dict lappend widths $kind [list $key [deck::bracketed [lindex $found 1] $key [lindex $found 0]]]
    }
    dict map {kind items} $widths {worst $items}
}

# ---------------- Full macro ----------------

# program: the energy run's cycles from a fixed seed, as a dict of the
# initial contents (16 words of 16 bits), the writes {address data},
# the read addresses and the measured cycle of each kind. Cycles 0 to
# 2 write, 3 to 5 read and 6 and 7 idle, and the middle one of each
# kind is measured, with a like cycle on either side.
proc register::program {seed} {
    expr {srand($seed)}
    set contents {}
    for {set word 0} {$word < 16} {incr word} {
        lappend contents [expr {int(rand() * 65536)}]
    }
    set writes {}
    set last -1
    for {set k 0} {$k < 3} {incr k} {
        while {[set address [expr {int(rand() * 16)}]] == $last} {}
        lappend writes [list $address [expr {int(rand() * 65536)}]]
        set last $address
    }
    set reads {}
    for {set k 0} {$k < 3} {incr k} {
        while {[set address [expr {int(rand() * 16)}]] == $last} {}
        lappend reads $address
        set last $address
    }
    return [dict create contents $contents writes $writes reads $reads \
        measured {write 1 read 4 idle 6}]
}

# energy_deck: the whole deck of the full macro's energy and leakage.
# Each input moves at most once a cycle, 0.4 ns after the rising edge;
# RD carries no load, so the supply's charge is the internal energy.
# The leakage is an operating point at the low gmin with the inputs
# where the run starts, and every latch must hold a level there.
proc register::energy_deck {title models netlist corner program ramp} {
    variable lead
    variable change
    variable half
    set vdd    [dict get $corner vdd]
    set period [expr {2 * $half}]
    set lines [list "* $title" \
        ".lib \"$models\" [dict get $corner process]" \
        ".include \"$netlist\"" \
        ".temp [dict get $corner temp]" \
        ".options nopage klu" \
        ".param vdd=$vdd" \
        "VVPWR VPWR 0 {vdd}" "VVGND VGND 0 0"]
    # Initial conditions of every latch. The macro's operating point
    # needs gmin stepping, which drops nodesets, while an .ic without
    # uic holds its nodes through it.
    set word 0
    foreach value [dict get $program contents] {
        for {set bit 0} {$bit < 16} {incr bit} {
            set level [expr {($value >> $bit) & 1}]
            set pair "v(stored_${word}_$bit)=[expr {$level * $vdd}] v(xlatch_${word}_${bit}_s)=[expr {(1 - $level) * $vdd}]"
            lappend lines ".ic $pair" ".nodeset $pair"
        }
        incr word
    }
    # levels of each input before each cycle's edge
    set cycles 8
    set writes [dict get $program writes]
    set reads  [dict get $program reads]
    for {set cycle 0} {$cycle < $cycles} {incr cycle} {
        set levels [dict create WE [expr {$cycle < 3}]]
        set write [lindex $writes [expr {min($cycle, 2)}]]
        set levels [dict merge $levels [address WA [lindex $write 0]]]
        for {set bit 0} {$bit < 16} {incr bit} {
            dict set levels WD$bit [expr {([lindex $write 1] >> $bit) & 1}]
        }
        set read [expr {$cycle < 3 ? [lindex $reads 0] : [lindex $reads [expr {min($cycle - 3, 2)}]]}]
        set levels [dict merge $levels [address RA $read]]
        lappend plan $levels
    }
    # one PWL source a pin
    set pins [dict keys [lindex $plan 0]]
    foreach pin $pins {
        set level [dict get [lindex $plan 0] $pin]
        set points [list 0 [expr {$level * $vdd}]]
        for {set cycle 1} {$cycle < $cycles} {incr cycle} {
            set next [dict get [lindex $plan $cycle] $pin]
            if {$next != $level} {
                set at [expr {$lead + ($cycle - 1) * $period + $change}]
                lappend points [deck::number $at] [expr {$level * $vdd}] \
                    [deck::number [expr {$at + $ramp}]] [expr {$next * $vdd}]
                set level $next
            }
        }
        lappend lines "V$pin $pin 0 PWL([join $points { }])"
    }
    set stop [expr {$lead + $cycles * $period}]
    lappend lines "VCLK CLK 0 PULSE(0 [deck::number $vdd] [deck::number $lead] [deck::number $ramp]\
        [deck::number $ramp] [deck::number [expr {$half - $ramp}]] [deck::number $period])"
    lappend lines ".control" "set noaskquit"
    lappend lines "tran [deck::exact [set register::trial_step]] [deck::number $stop]"
    dict for {kind cycle} [dict get $program measured] {
        set from [expr {$lead + $cycle * $period}]
        lappend lines {*}[deck::charge ${kind}_charge VVPWR $from [expr {$from + $period}]]
        lappend lines [deck::report "energy $kind" ${kind}_charge]
    }
    lappend lines {*}[energy_checks $program $vdd]
    # reset restores the netlist's options, so gmin is set after it
    lappend lines reset "option gmin=[deck::number $deck::gmin]" op
    set terms [list "[deck::number $vdd] * i(VVPWR)"]
    foreach pin [concat CLK $pins] {
        lappend terms "v($pin) * i(V$pin)"
    }
    lappend lines "let leakage_power = -([join $terms { + }])"
    lappend lines [deck::report "leakage" leakage_power]
    for {set word 0} {$word < 16} {incr word} {
        for {set bit 0} {$bit < 16} {incr bit} {
            lappend lines "let held_${word}_$bit = v(stored_${word}_$bit)"
            lappend lines [deck::report "leakage stored $word $bit" held_${word}_$bit]
        }
    }
    lappend lines "quit" ".endc" ".end"
    return [join $lines "\n"]
}

# energy_checks: the word at each read address, read on RD just before
# the edge of its cycle, one bit a line, under 'read CYCLE BIT'
proc register::energy_checks {program vdd} {
    variable lead
    variable half
    set lines {}
    set period [expr {2 * $half}]
    foreach cycle {3 4 5} {
        set at [expr {$lead + $cycle * $period - 1e-10}]
        for {set bit 0} {$bit < 16} {incr bit} {
            lappend lines [deck::value_at read_${cycle}_$bit RD$bit $at]
            lappend lines [deck::report "read $cycle $bit" read_${cycle}_$bit]
        }
    }
    return $lines
}

# expected_reads: the value that each read cycle's address holds after
# the writes, as {cycle value}
proc register::expected_reads {program} {
    set contents [dict get $program contents]
    foreach write [dict get $program writes] {
        lset contents [lindex $write 0] [lindex $write 1]
    }
    set result {}
    foreach cycle {3 4 5} read [dict get $program reads] {
        lappend result $cycle [lindex $contents $read]
    }
    return $result
}

# ---------------- Liberty ----------------

# types: the bus types of the library
proc register::types {} {
    set lines {}
    foreach width {4 16} {
        lappend lines {*}[writer::group "type (\"bus_$width\")" [list "base_type : array;" "data_type : bit;" \
            "bit_width : $width;" "bit_from : [expr {$width - 1}];" "bit_to : 0;" "downto : true;"]]
    }
    return $lines
}

# input: the lines of an input pin or bus, its capacitances in pF
# {rise fall}, its constraint groups and energies
proc register::input {head capacitance extra} {
    lassign $capacitance rise fall
    set lines [list "direction : \"input\";" \
        "capacitance : [writer::number [expr {max($rise, $fall)}]];" \
        "rise_capacitance : [writer::number $rise];" \
        "fall_capacitance : [writer::number $fall];" \
        "related_power_pin : \"VPWR\";" "related_ground_pin : \"VGND\";"]
    writer::group $head [concat $lines $extra]
}

# checks: setup and hold groups against CLK rising at one point of
# the constraint grid; values is a dict of kind,direction in ns
proc register::checks {slew values} {
    set lines {}
    foreach kind {setup hold} {
        set timing [list "related_pin : \"CLK\";" "timing_type : \"${kind}_rising\";"]
        foreach direction {rise fall} {
            lappend timing {*}[writer::table ${direction}_constraint constraint [list $slew] \
                [list [list [dict get $values $kind,$direction]]] [list $slew]]
        }
        lappend lines {*}[writer::group "timing ()" $timing]
    }
    return $lines
}

# energy: an internal_power group of one-point tables in pJ
proc register::energy {when slew rise fall} {
    set lines {}
    if {$when ne ""} {
        lappend lines "when : \"$when\";"
    }
    lappend lines {*}[writer::table rise_power power_input [list $slew] [list $rise]]
    lappend lines {*}[writer::table fall_power power_input [list $slew] [list $fall]]
    writer::group "internal_power ()" $lines
}

# cell: the macro's cell group. figures holds area, leakage, the pin
# capacitances (capacitance,PIN as {rise fall}), the constraints
# (PIN,KIND,DIRECTION), CLK's pulse widths (pulse,high and pulse,low),
# the energies per cycle, the RA edges of the measured read, and the
# access and write-through tables.
proc register::cell {name figures slews loads constraint_slew} {
    set get [list dict get $figures]
    set body [writer::leakage [{*}$get area] {} [{*}$get leakage]]
    foreach {pin type} {VGND primary_ground VPWR primary_power} {
        lappend body {*}[writer::group "pg_pin (\"$pin\")" [list "pg_type : \"$type\";" "voltage_name : \"$pin\";"]]
    }
    set write [{*}$get energy,write]
    set idle  [{*}$get energy,idle]
    set read  [expr {([{*}$get energy,read] - $idle) / [{*}$get read_edges]}]
    set pulse [list "related_pin : \"CLK\";" "timing_type : \"min_pulse_width\";"]
    foreach {group kind} {rise_constraint high fall_constraint low} {
        lappend pulse {*}[writer::table $group pulse [list $constraint_slew] [list [{*}$get pulse,$kind]]]
    }
    lappend body {*}[input "pin (\"CLK\")" [{*}$get capacitance,CLK] \
        [concat [list "clock : \"true\";"] \
            [energy WE $constraint_slew $write 0.0] [energy !WE $constraint_slew $idle 0.0] \
            [writer::group "timing ()" $pulse]]]
    foreach {pin head} {WE "pin (\"WE\")" WA "bus (\"WA\")" WD "bus (\"WD\")"} {
        set values [dict create]
        foreach kind {setup hold} {
            foreach direction {rise fall} {
                dict set values $kind,$direction [{*}$get $pin,$kind,$direction]
            }
        }
        set extra {}
        if {$pin ne "WE"} {
            lappend extra "bus_type : \"bus_[expr {$pin eq "WA" ? 4 : 16}]\";"
        }
        lappend body {*}[input $head [{*}$get capacitance,$pin] [concat $extra [checks $constraint_slew $values]]]
    }
    lappend body {*}[input "bus (\"RA\")" [{*}$get capacitance,RA] \
        [concat [list "bus_type : \"bus_4\";"] [energy "" $constraint_slew $read $read]]]
    set output [list "bus_type : \"bus_16\";" "direction : \"output\";" \
        "max_capacitance : [writer::number [lindex $loads end]];" \
        "related_power_pin : \"VPWR\";" "related_ground_pin : \"VGND\";"]
    # OpenSTA pairs a related bus of another width bit by bit, and only
    # as far as the narrower, so each RA bit is named
    lappend output {*}[writer::arc "RA\[0\] RA\[1\] RA\[2\] RA\[3\]" non_unate combinational \
        $slews $loads [{*}$get access]]
    lappend output {*}[writer::arc CLK non_unate rising_edge $slews $loads [{*}$get through]]
    lappend body {*}[writer::group "bus (\"RD\")" $output]
    writer::group "cell (\"$name\")" $body
}
