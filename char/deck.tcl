# ----------------------------------------------------------------------
# deck.tcl  Writes ngspice decks whose control loop sweeps a cell
# ----------------------------------------------------------------------
#
# Every input pin is driven by a PWL source with up to eight straight
# ramps. Parameters PIN_v (starting level, 0 or 1), PIN_r (full ramp
# time) and PIN_t1 to PIN_t8 (ramp starts) set its waveform, and each
# ramp toggles the level. A behavioural source in series adds a pulse
# while PIN_pulse is 1, rising from PIN_p1 and falling from PIN_p2 at
# the same ramp. Unlike the PWL, its ramps may overlap, which makes a
# runt pulse shorter than the ramp. A complement pin mirrors another
# pin's waveform. Experiments set the parameters with alterparam and
# run one transient each. Results are printed as lines '@ KEY = VALUE'.

# Leakage operating points run at a gmin of 1e-15 S. At ngspice's default
# of 1e-12 S the gmin conductances carry more current than the devices.
namespace eval deck {
    variable ramps      8
    variable unused     1e-6
    variable step       2e-12
    variable resolution 2e-12
    variable gmin       1e-15
    variable supplies   {VPWR VPB}
    variable holder     0.01
}

# ---------------- Netlist ----------------

# source: the sources of one input pin, or of the complement of one
proc deck::source {pin {from ""}} {
    variable ramps
    set invert [expr {$from ne ""}]
    set base   [expr {$invert ? $from : $pin}]
    set level  [expr {$invert ? "(1-${base}_v)" : "${base}_v"}]
    set other  [expr {$invert ? "${base}_v" : "(1-${base}_v)"}]
    set points [list 0 "{$level*vdd}"]
    for {set k 1} {$k <= $ramps} {incr k} {
        set before [expr {$k % 2 ? $level : $other}]
        set after  [expr {$k % 2 ? $other : $level}]
        lappend points "{${base}_t$k}" "{$before*vdd}" "{${base}_t$k+${base}_r}" "{$after*vdd}"
    }
    set sign  [expr {$invert ? "-" : ""}]
    set ramp  "${base}_r"
    set pulse "${sign}${base}_pulse*vdd*(min(max((time-${base}_p1)/$ramp,0),1)-min(max((time-${base}_p2)/$ramp,0),1))"
    return [list "V$pin ${pin}_drive 0 PWL([join $points { }])" \
                 "B$pin $pin ${pin}_drive V = $pulse"]
}

# header: models, netlist, supplies, sources, device and one load on
# each output. A held output gets a holder, a conductance to the level
# of the source 'hold' from holder_from to holder_to while holder_on is
# 1, whose current Vholder carries. Each storage node, with 1 where it
# holds the inverse of the stored bit, gets a nodeset.
proc deck::header {title models netlist corner cell ports inputs complements outputs state_nodes {held ""}} {
    variable ramps
    variable holder
    set vdd [dict get $corner vdd]
    set lines [list "* $title" \
        ".lib \"$models\" [dict get $corner process]" \
        ".include \"$netlist\"" \
        ".temp [dict get $corner temp]" \
        ".option nopage" \
        ".param vdd=$vdd cload=1e-15 stored=0"]
    if {$held ne ""} {
        lappend inputs hold
        lappend lines ".param holder_on=0 holder_from=0 holder_to=0 holder_g=$holder"
    }
    foreach pin $inputs {
        set params [list ${pin}_v=0 ${pin}_r=1e-10 ${pin}_pulse=0 \
            ${pin}_p1=[unused_time 1] ${pin}_p2=[unused_time 2]]
        for {set k 1} {$k <= $ramps} {incr k} {
            lappend params ${pin}_t$k=[unused_time $k]
        }
        lappend lines ".param [join $params { }]"
    }
    foreach {supply level} {VPWR vdd VPB vdd VGND 0 VNB 0} {
        lappend lines "V$supply $supply 0 [expr {$level eq "vdd" ? "{vdd}" : 0}]"
    }
    foreach pin $inputs {
        lappend lines {*}[source $pin]
    }
    foreach {pin from} $complements {
        lappend lines {*}[source $pin $from]
    }
    lappend lines "Xdut [join $ports { }] $cell"
    foreach pin $outputs {
        lappend lines "C$pin $pin 0 {cload}"
    }
    if {$held ne ""} {
        set window "(min(max((time-holder_from)/1e-11,0),1)-min(max((time-holder_to)/1e-11,0),1))"
        lappend lines "Bholder $held holder_sense I = holder_on*holder_g*$window*(v($held)-v(hold))" \
                      "Vholder holder_sense 0 0"
    }
    foreach {node inverted} $state_nodes {
        lappend lines ".nodeset v(xdut.$node)={[expr {$inverted ? "(1-stored)" : "stored"}]*vdd}"
    }
    return [join $lines "\n"]
}

# holder: alterparam lines that hold the output at a level from t1 to
# t2; t2 at or before t1 leaves it free
proc deck::holder {level t1 t2} {
    set lines [list "alterparam holder_on = [expr {$t2 > $t1}]" "alterparam holder_from = [number $t1]" \
                    "alterparam holder_to = [number $t2]"]
    lappend lines {*}[waveform hold $level 1e-11 {}]
    return $lines
}

# unused_time: ramp k's start when unused, far past every stop and
# spaced wider than the slowest ramp
proc deck::unused_time {k} {
    variable unused
    return [expr {$unused + $k * 1e-8}]
}

# ---------------- Control commands ----------------

# vectors: lines that make the loop's shared vectors. Vectors made
# before the first transient live in the const plot and keep their
# values across runs; later ones vanish with a run.
proc deck::vectors {names} {
    lmap vector $names {set vector "let $vector = 0"}
}

# times: the caller's array of event times, from start on at the given
# lengths apart
proc deck::times {name start lengths} {
    upvar 1 $name at
    set at(0) $start
    set k 0
    foreach length $lengths {
        incr k
        set at($k) [expr {$at([expr {$k - 1}]) + $length}]
    }
}

# sweep: the experiments of a plan's grid. Each command of per_slew is
# given the cell, the slew's number, the slew and the lightest load, and
# each of per_point the cell, both numbers, the slew and the load, all
# in seconds and farads.
proc deck::sweep {cell per_slew per_point} {
    set loads [dict get $cell loads]
    set lines {}
    set i 0
    foreach slew [dict get $cell slews] {
        incr i
        set slew [expr {$slew * 1e-9}]
        foreach command $per_slew {
            lappend lines {*}[{*}$command $cell $i $slew [expr {[lindex $loads 0] * 1e-12}]]
        }
        set j 0
        foreach load $loads {
            incr j
            foreach command $per_point {
                lappend lines {*}[{*}$command $cell $i $j $slew [expr {$load * 1e-12}]]
            }
        }
    }
    return $lines
}

# scaled: the plan's constraint grid in seconds and farads
proc deck::scaled {cell} {
    dict set cell constraint_slews [lmap slew [dict get $cell constraint_slews] {expr {$slew * 1e-9}}]
    dict set cell constraint_load [expr {[dict get $cell constraint_load] * 1e-12}]
    return $cell
}

# waveform: alterparam lines for one pin; events are ramp start times,
# each a number or the name of a control vector that holds one
proc deck::waveform {pin start ramp events} {
    variable ramps
    if {[llength $events] > $ramps} {
        error "pin $pin: [llength $events] ramps, at most $ramps"
    }
    set lines [list "alterparam ${pin}_v = $start" "alterparam ${pin}_r = [number $ramp]" \
                    "alterparam ${pin}_pulse = 0"]
    for {set k 1} {$k <= $ramps} {incr k} {
        if {$k > [llength $events]} {
            set time [number [unused_time $k]]
        } else {
            set event [lindex $events [expr {$k - 1}]]
            set time  [expr {[string is double -strict $event] ? [number $event] : "\$&$event"}]
        }
        lappend lines "alterparam ${pin}_t$k = $time"
    }
    return $lines
}

proc deck::number {value} {
    format %.6e $value
}

# exact: a number printed with every digit of its double
proc deck::exact {value} {
    format %.17g $value
}

# run: reset with the new parameters and simulate to stop, with steps
# of at most largest, or of the default step
proc deck::run {stop {largest ""}} {
    variable step
    if {$largest eq ""} {
        return [list reset "tran [number $step] [number $stop]"]
    }
    return [list reset "tran [exact $largest] [number $stop]"]
}

# release: drop the runs' plots; vectors of the const plot stay
proc deck::release {} {
    return "destroy all"
}

# crossing: time at which a node passes a share of vdd
proc deck::crossing {name node share direction after vdd} {
    return "meas tran $name when v($node)=[number [expr {$share * $vdd}]] $direction=1 from=[number $after]"
}

proc deck::value_at {name node time} {
    return "meas tran $name find v($node) at=[number $time]"
}

# charge: charge delivered by a source from t1 to t2, positive out of it
proc deck::charge {name source t1 t2} {
    return [list "meas tran ${name}_raw integ i($source) from=[number $t1] to=[number $t2]" \
                 "let $name = -${name}_raw"]
}

# edge: delay, slew and level at the window's end of one output edge,
# printed under the prefix; the window opens at the input ramp's start
proc deck::edge {prefix name node direction at ramp span vdd} {
    set lines [list [crossing ${name}_middle $node 0.5 $direction $at $vdd]]
    if {$direction eq "rise"} {
        lappend lines [crossing ${name}_first $node 0.2 rise $at $vdd]
        lappend lines [crossing ${name}_last  $node 0.8 rise $at $vdd]
    } else {
        lappend lines [crossing ${name}_first $node 0.8 fall $at $vdd]
        lappend lines [crossing ${name}_last  $node 0.2 fall $at $vdd]
    }
    lappend lines "let ${name}_delay = ${name}_middle - [number [expr {$at + $ramp / 2.0}]]"
    lappend lines "let ${name}_slew = ${name}_last - ${name}_first"
    lappend lines [value_at ${name}_end $node [expr {$at + $span - 1e-11}]]
    foreach measure {delay slew end} {
        lappend lines [report "$prefix $direction $measure" ${name}_$measure]
    }
    return $lines
}

# supply: charge delivered by both supplies from t1 to t2
proc deck::supply {name t1 t2} {
    variable supplies
    set lines {}
    set terms {}
    foreach source $supplies {
        lappend lines {*}[charge ${name}_$source V$source $t1 $t2]
        lappend terms ${name}_$source
    }
    lappend lines "let $name = [join $terms { + }]"
    return $lines
}

# events: for each event, a name, its start and the pins that move,
# the supplies' charge and each pin's charge over one window from the
# start, printed as 'KEY EVENT energy' and 'KEY EVENT PIN charge'
proc deck::events {key window events} {
    set lines {}
    foreach {event start pins} $events {
        set end [expr {$start + $window}]
        lappend lines {*}[supply ${event}_supply $start $end]
        lappend lines [report "$key $event energy" ${event}_supply]
        foreach pin $pins {
            lappend lines {*}[charge ${event}_$pin V$pin $start $end]
            lappend lines [report "$key $event $pin charge" ${event}_$pin]
        }
    }
    return $lines
}

# report: print a vector under a key
proc deck::report {key vector} {
    return "echo \"@ $key = \$&$vector\""
}

# ---------------- Leakage ----------------

# leakage: operating points of legal states at the low gmin. Each state
# is {name settings stored when}, settings a list of parameter and
# value. The power is that delivered by every source, the supplies and
# each driven input, and stored is the first storage node's bit as a
# share of vdd.
proc deck::leakage {states inputs vdd state_nodes} {
    variable gmin
    variable supplies
    set terms {}
    foreach source $supplies {
        lappend terms "[number $vdd] * i(V$source)"
    }
    foreach pin $inputs {
        lappend terms "v(${pin}_drive) * i(V$pin)"
    }
    # reset restores the netlist's options, so gmin is set after it
    set lines [list "* leakage"]
    foreach {state settings stored when} $states {
        foreach {parameter value} $settings {
            lappend lines "alterparam $parameter = $value"
        }
        if {$stored ne ""} {
            lappend lines "alterparam stored = $stored"
        }
        lappend lines reset "option gmin=[number $gmin]" op
        lappend lines "let ${state}_power = -([join $terms { + }])"
        lappend lines [report "leakage $state" ${state}_power]
        if {[llength $state_nodes]} {
            lassign $state_nodes node inverted
            set share [expr {$inverted ? "(1 - v(xdut.$node) / [number $vdd])" : "v(xdut.$node) / [number $vdd]"}]
            lappend lines "let ${state}_stored = $share"
            lappend lines [report "leakage $state stored" ${state}_stored]
        }
        lappend lines [release]
    }
    return $lines
}

# leakage_figures: {figures mean} in nW from the printed operating
# points of the states, figures a list of when and power; every storage
# node must have held its value
proc deck::leakage_figures {results states context} {
    set figures {}
    set total 0.0
    foreach {state settings stored when} $states {
        if {$stored ne ""} {
            settled "leakage $state stored" [result $results "leakage $state stored" $context] $stored $context
        }
        set power [expr {[result $results "leakage $state" $context] * 1e9}]
        lappend figures $when $power
        set total [expr {$total + $power}]
    }
    return [list $figures [expr {$total / ([llength $figures] / 2)}]]
}

# ---------------- Searches ----------------

# search: both ends of a bisection, then halvings until the bracket is
# no wider than the resolution, if the ends bracket the answer. trial is
# a command prefix that, given the name of the vector that holds the
# offset, returns the control lines of one trial, which leave the vector
# trial_pass at 1 or 0. The passing end and the final bracket are printed.
proc deck::search {key trial pass fail} {
    variable resolution
    set steps 0
    for {set width [expr {abs($pass - $fail)}]} {$width > $resolution} {set width [expr {$width / 2}]} {
        incr steps
    }
    set lines [list "* $key" "let pass_end = [number $pass]" "let fail_end = [number $fail]"]
    lappend lines {*}[{*}$trial pass_end] "let pass_ok = trial_pass"
    lappend lines {*}[{*}$trial fail_end] "let fail_ok = trial_pass"
    lappend lines [report "$key pass_end_passes" pass_ok]
    lappend lines [report "$key fail_end_passes" fail_ok]
    lappend lines "if pass_ok & (fail_ok eq 0)" "repeat $steps" "let middle = (pass_end + fail_end) / 2"
    lappend lines {*}[{*}$trial middle]
    lappend lines "if trial_pass" "let pass_end = middle" "else" "let fail_end = middle" "end"
    lappend lines "end" "end"
    lappend lines "let bracket = abs(pass_end - fail_end)"
    lappend lines [report "$key value" pass_end]
    lappend lines [report "$key bracket" bracket]
    return $lines
}

# bracketed: a searched value in ns, refused unless its ends bracketed
# it and the final bracket is within the resolution
proc deck::bracketed {results key context} {
    variable resolution
    set passes [result $results "$key pass_end_passes" $context]
    set fails  [result $results "$key fail_end_passes" $context]
    if {$passes != 1 || $fails != 0} {
        error "$context: search '$key' does not bracket its answer (passing end [expr {$passes == 1 ? "passes" : "fails"}], failing end [expr {$fails == 0 ? "fails" : "passes"}])"
    }
    set bracket [result $results "$key bracket" $context]
    if {$bracket > $resolution * (1 + 1e-6)} {
        error "$context: search '$key' ended with a bracket of [format %.3f [expr {$bracket * 1e12}]] ps, wider than [format %.1f [expr {$resolution * 1e12}]] ps"
    }
    return [expr {[result $results "$key value" $context] * 1e9}]
}

# constraints: setup and hold tables of a square grid, as rows in ns, and
# the pulse width of each clock slew, the larger of its two data edges,
# for each name of a pulse search
proc deck::constraints {results size context {pulses pulse}} {
    set tables [dict create]
    foreach kind {setup hold} {
        foreach direction {rise fall} {
            set rows {}
            for {set i 1} {$i <= $size} {incr i} {
                set row {}
                for {set j 1} {$j <= $size} {incr j} {
                    lappend row [bracketed $results "$kind $i $j $direction" $context]
                }
                lappend rows $row
            }
            dict set tables $kind,$direction $rows
        }
    }
    foreach name $pulses {
        set pulse {}
        for {set i 1} {$i <= $size} {incr i} {
            lappend pulse [expr {max([bracketed $results "$name $i rise" $context],
                                     [bracketed $results "$name $i fall" $context])}]
        }
        dict set tables $name $pulse
    }
    return $tables
}

# settled: a level, as a share of vdd, within 2% of its rail
proc deck::settled {key level rail context} {
    if {abs($level - $rail) > 0.02} {
        error "$context: '$key' is at [format %.3f $level] of vdd, not settled at [expr {$rail ? "vdd" : "ground"}]"
    }
}

# still: a level, as a share of vdd, within band of its rail
proc deck::still {key level rail band why context} {
    if {$rail ? $level < 1 - $band : $level > $band} {
        error "$context: '$key' is at [format %.3f $level] of vdd, more than [expr {round($band * 100)}]% from [expr {$rail ? "vdd" : "ground"}] $why"
    }
}

# ---------------- Output ----------------

# parse: the '@' lines of a log, refusing errors and unparsed lines
proc deck::parse {log context} {
    if {![file exists $log]} {
        error "$context: no ngspice log $log"
    }
    set channel [open $log]
    set text [read $channel]
    close $channel
    set results [dict create]
    set number {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$}
    foreach line [split $text "\n"] {
        if {[regexp -nocase {^\s*error|failed!|timestep too small|aborted|singular matrix|no convergence|iteration limit} $line]} {
            error "$context: ngspice reported '[string trim $line]' in $log"
        }
        if {![string match "@*" $line]} {
            continue
        }
        if {![regexp {^@ (.*\S) = (\S+)\s*$} $line -> key value] || ![regexp $number $value]} {
            error "$context: unparsed line '$line' in $log"
        }
        if {[dict exists $results $key]} {
            error "$context: key '$key' printed twice in $log"
        }
        dict set results $key [expr {double($value)}]
    }
    return $results
}

# energy: a printed charge times vdd, in pJ
proc deck::energy {results key vdd context} {
    expr {[result $results $key $context] * $vdd * 1e12}
}

# capacitance: a printed charge over a swing of vdd, in pF
proc deck::capacitance {results key vdd context} {
    expr {abs([result $results $key $context]) / $vdd * 1e12}
}

# result: one value, which must have been printed
proc deck::result {results key context} {
    if {![dict exists $results $key]} {
        error "$context: no measurement '$key'"
    }
    return [dict get $results $key]
}
