# ----------------------------------------------------------------------
# power_check.tcl  Checks Liberty leakage and input energy in ngspice
# ----------------------------------------------------------------------
#
# Usage: tclsh char/power_check.tcl -corners "C ..." -cells "CELL ..."
#            -libs FOLDER -netlists FOLDER -work FOLDER [-jobs N]
#
# For each cell and corner the check writes two decks of its own, apart
# from the characteriser's, with plain DC and PULSE sources. The leakage
# deck holds one instance of the cell for each Liberty leakage state,
# each with its own sources and a nodeset on its storage node, and
# solves one operating point at gmin 1e-15. The energy deck drives one
# input pin with a PULSE for four cycles, the outputs unloaded and
# still, and integrates VPWR and VPB over the last cycle. A leakage
# figure passes within 15% of the deck's, and an energy within 15% or
# 0.05 fJ, whichever is larger. Sourced by the tests, the file only
# defines its procedures.

namespace eval power {
    # bounds: share of the deck's figure, and the energy floor in J
    variable relative 0.15
    variable floor    5e-17

    # stored value within settled of its rail, outputs within band
    variable settled  0.02
    variable band     0.1

    # energy deck: period, cycles, first edge, window lead, steps in s
    variable period   8e-9
    variable cycles   4
    variable delay    1e-9
    variable lead     0.5e-9
    variable step     1e-12
    variable largest  1e-11

    variable jobs_limit 4
    variable supplies   {VPWR vdd VPB vdd VGND 0 VNB 0}

    # Cells: driven inputs, complement pins, the storage node, the level
    # of the enable that opens the latch, its data pin, each output as
    # an expression of the input levels and the stored bit, and the
    # input pin whose energy is checked, with the group's condition.
    variable cells {
        sumac_lf__latch_1 {
            inputs      {D GATE GATE_N}
            complements {GATE_N GATE}
            storage     s
            open        {GATE 1}
            data        D
            outputs     {Q_N {!$stored}}
            energy      {pin GATE when D}
        }
        sumac_lf__wordgate_4 {
            inputs      {CLK GATE}
            complements {}
            storage     EN
            open        {CLK 0}
            data        GATE
            outputs     {GCLK {$CLK && $stored} GCLK_N {!($CLK && $stored)}}
            energy      {pin CLK when !GATE}
        }
    }
}

# ---------------- Conditions ----------------

# literals: pin and level pairs of a Liberty condition, a product of
# pins and negated pins joined by '&' or '*'
proc power::literals {when context} {
    set text [string map {" " "" "\t" "" * &} $when]
    if {$text eq ""} {
        error "$context: the condition is empty"
    }
    set literals {}
    foreach term [split $text &] {
        if {![regexp {^(!?)([A-Za-z_][A-Za-z0-9_]*)$} $term -> negation pin]} {
            error "$context: '$term' is not a pin or a negated pin joined by '&'"
        }
        lappend literals $pin [expr {$negation eq "" ? 1 : 0}]
    }
    return $literals
}

# levels: {inputs observed} from literals, the complements filled in;
# inputs and observed outputs are pin and level dicts
proc power::levels {cell description literals context} {
    set inputs   [dict get $description inputs]
    set outputs  [dict keys [dict get $description outputs]]
    set levels   [dict create]
    set observed [dict create]
    foreach {pin level} $literals {
        if {$pin in $inputs} {
            set name levels
        } elseif {$pin in $outputs} {
            set name observed
        } else {
            error "$context: '$pin' is not an input or output of $cell"
        }
        if {[dict exists [set $name] $pin] && [dict get [set $name] $pin] != $level} {
            error "$context: sets $pin both high and low"
        }
        dict set $name $pin $level
    }
    foreach {pin true} [dict get $description complements] {
        if {[dict exists $levels $pin] && [dict exists $levels $true]} {
            if {[dict get $levels $pin] == [dict get $levels $true]} {
                error "$context: sets $pin and $true alike, and $pin is the complement of $true"
            }
        } elseif {[dict exists $levels $pin]} {
            dict set levels $true [expr {![dict get $levels $pin]}]
        } elseif {[dict exists $levels $true]} {
            dict set levels $pin [expr {![dict get $levels $true]}]
        }
    }
    return [list $levels $observed]
}

# output: an output's level for the input levels and the stored bit
proc power::output {description pin levels stored} {
    set expression [dict get $description outputs $pin]
    expr {[apply {{levels stored expression} {
        dict with levels {}
        expr $expression
    }} $levels $stored $expression] ? 1 : 0}
}

# candidates: the stored bits that agree with the open latch and with
# every observed output
proc power::candidates {cell description levels observed context} {
    foreach pin [dict get $description inputs] {
        if {![dict exists $levels $pin]} {
            error "$context: does not set input $pin"
        }
    }
    lassign [dict get $description open] enable opening
    set open [expr {[dict get $levels $enable] == $opening}]
    set found {}
    foreach stored {0 1} {
        if {$open && $stored != [dict get $levels [dict get $description data]]} {
            continue
        }
        set agrees 1
        dict for {pin level} $observed {
            if {[output $description $pin $levels $stored] != $level} {
                set agrees 0
            }
        }
        if {$agrees} {
            lappend found $stored
        }
    }
    return $found
}

# state: {levels stored} of a leakage condition, or an error naming why
# the deck cannot set it
proc power::state {cell description when} {
    set context "$cell: the deck cannot set the state '$when'"
    lassign [levels $cell $description [literals $when $context] $context] levels observed
    set found [candidates $cell $description $levels $observed $context]
    if {[llength $found] == 0} {
        error "$context: no stored value agrees with it"
    }
    if {[llength $found] > 1} {
        error "$context: it does not fix the stored value"
    }
    return [list $levels [lindex $found 0]]
}

# cycle: the two states of a pin toggled under a condition and any
# further literals, which must keep one stored value and still outputs;
# returns a dict of pin, its complement, low and high input levels,
# stored bit and output levels
proc power::cycle {cell description pin when {given {}}} {
    set context "$cell: the deck cannot toggle $pin under '$when'"
    set literals [concat [literals $when $context] $given]
    set complement ""
    foreach {other true} [dict get $description complements] {
        if {$true eq $pin} {
            set complement $other
        }
    }
    foreach {name level} $literals {
        if {$name in [list $pin $complement]} {
            error "$context: the condition sets $name, which the pulse drives"
        }
    }
    lassign [levels $cell $description $literals $context] levels observed
    set found {0 1}
    foreach level {0 1} {
        set state($level) $levels
        dict set state($level) $pin $level
        if {$complement ne ""} {
            dict set state($level) $complement [expr {!$level}]
        }
        set allowed [candidates $cell $description $state($level) $observed $context]
        set kept {}
        foreach stored $found {
            if {$stored in $allowed} {
                lappend kept $stored
            }
        }
        set found $kept
    }
    if {[llength $found] != 1} {
        error "$context: [expr {[llength $found] ? "it does not fix the stored value" : "no stored value agrees with it"}]"
    }
    set stored [lindex $found 0]
    set still [dict create]
    foreach output [dict keys [dict get $description outputs]] {
        set low  [output $description $output $state(0) $stored]
        set high [output $description $output $state(1) $stored]
        if {$low != $high} {
            error "$context: output $output follows $pin"
        }
        dict set still $output $low
    }
    dict create pin $pin complement $complement low $state(0) high $state(1) \
        stored $stored outputs $still
}

# ---------------- Netlist ----------------

# netlist: the ports and the storage node's own spelling in an extracted
# netlist; Magic may change the case of the node name
proc power::netlist {cell description path} {
    variable supplies
    if {![file exists $path]} {
        error "$cell: no extracted netlist $path (run make extract)"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    if {![regexp -line -nocase "^\\.subckt\\s+$cell\\s+(.*)$" $text -> ports]} {
        error "$cell: no subcircuit $cell in $path"
    }
    set ports [string trim $ports]
    set wanted [dict get $description storage]
    set storage ""
    foreach line [split $text "\n"] {
        if {![string match -nocase {X*} $line]} {
            continue
        }
        foreach node [lrange [regexp -all -inline {\S+} $line] 1 end] {
            if {[string equal -nocase $node $wanted]} {
                set storage $node
            }
        }
    }
    if {$storage eq ""} {
        error "$cell: storage node $wanted is on no device of $path"
    }
    set known [concat [dict keys $supplies] [dict get $description inputs] \
                      [dict keys [dict get $description outputs]]]
    foreach port $ports {
        if {$port ni $known} {
            error "$cell: port $port of $path is not a supply, input or output of the check"
        }
    }
    foreach pin $known {
        if {$pin ni $ports} {
            error "$cell: $pin is not a port of $path"
        }
    }
    dict create ports $ports storage $storage
}

# ---------------- Decks ----------------

proc power::number {value} {
    format %.6e $value
}

# preamble: title, models, netlist, temperature and gmin
proc power::preamble {title models netlist corner} {
    list "* $title" \
        ".lib \"$models\" [dict get $corner process]" \
        ".include \"$netlist\"" \
        ".temp [dict get $corner temp]" \
        ".option gmin=1e-15"
}

# supply_level: a supply's voltage
proc power::supply_level {pin vdd} {
    variable supplies
    expr {[dict get $supplies $pin] eq "vdd" ? $vdd : 0.0}
}

# leakage_deck: the operating point of one instance per state; a state
# is {levels stored}. The kit's model library takes most of a run to
# load, so the states share one deck as instances with their own
# sources rather than one deck each.
proc power::leakage_deck {cell description layout models netlist corner states} {
    variable supplies
    set vdd [dict get $corner vdd]
    set lines [preamble "$cell at [dict get $corner name], leakage, written by char/power_check.tcl" \
        $models $netlist $corner]
    set control [list .control op]
    set k 0
    foreach state $states {
        lassign $state levels stored
        incr k
        set nodes {}
        set power {}
        foreach port [dict get $layout ports] {
            lappend nodes ${port}_$k
            if {[dict exists $supplies $port]} {
                lappend lines "V${port}_$k ${port}_$k 0 [supply_level $port $vdd]"
                if {[dict get $supplies $port] eq "vdd"} {
                    lappend power "i(V${port}_$k) * [number $vdd]"
                }
            } elseif {[dict exists $levels $port]} {
                lappend lines "V${port}_$k ${port}_$k 0 [expr {[dict get $levels $port] * $vdd}]"
                lappend power "v(${port}_$k) * i(V${port}_$k)"
            }
        }
        lappend lines "X$k [join $nodes { }] $cell"
        set node "x$k.[dict get $layout storage]"
        lappend lines ".nodeset v($node)=[expr {$stored * $vdd}]"
        lappend control "let power_$k = -([join $power { + }])" \
            "let stored_$k = v($node) / [number $vdd]" \
            "echo \"@ leakage $k = \$&power_$k\"" \
            "echo \"@ stored $k = \$&stored_$k\""
    }
    lappend control quit .endc .end
    join [concat $lines $control] "\n"
}

# timing: ramp, edge and window times in s of the energy deck; the
# measured cycle is the last, after cycles - 1 whole ones
proc power::timing {slew} {
    variable period
    variable cycles
    variable delay
    variable lead
    set ramp [expr {$slew / 0.6}]
    set rise [expr {$delay + ($cycles - 1) * $period}]
    set fall [expr {$rise + $period / 2}]
    dict create ramp $ramp width [expr {$period / 2 - $ramp}] \
        rise $rise fall $fall \
        windows [list cycle [expr {$rise - $lead}] [expr {$rise - $lead + $period}] \
                      rise  [expr {$rise - $lead}] [expr {$fall - $lead}] \
                      fall  [expr {$fall - $lead}] [expr {$rise - $lead + $period}]] \
        stop [expr {$rise + $period}]
}

# energy_deck: the cycle's pin driven by a PULSE at slew (20% to 80%,
# in s), other inputs held, the supplies integrated over each window
proc power::energy_deck {cell layout models netlist corner cycle slew} {
    variable supplies
    variable period
    variable delay
    variable step
    variable largest
    set vdd    [dict get $corner vdd]
    set timing [timing $slew]
    set lines [preamble "$cell at [dict get $corner name], [dict get $cycle pin] energy, written by char/power_check.tcl" \
        $models $netlist $corner]
    set pulse [list [number [dict get $timing ramp]] [number [dict get $timing ramp]] \
                    [number [dict get $timing width]] [number $period]]
    set low [dict get $cycle low]
    foreach port [dict get $layout ports] {
        if {[dict exists $supplies $port]} {
            lappend lines "V$port $port 0 [supply_level $port $vdd]"
        } elseif {$port eq [dict get $cycle pin]} {
            lappend lines "V$port $port 0 PULSE(0 $vdd [number $delay] [join $pulse { }])"
        } elseif {$port eq [dict get $cycle complement]} {
            lappend lines "V$port $port 0 PULSE($vdd 0 [number $delay] [join $pulse { }])"
        } elseif {[dict exists $low $port]} {
            lappend lines "V$port $port 0 [expr {[dict get $low $port] * $vdd}]"
        }
    }
    lappend lines "Xdut [join [dict get $layout ports] { }] $cell"
    lappend lines ".nodeset v(xdut.[dict get $layout storage])=[expr {[dict get $cycle stored] * $vdd}]"

    lappend lines .control "tran [number $step] [number [dict get $timing stop]] 0 [number $largest]"
    foreach {window from to} [dict get $timing windows] {
        set span "from=[number $from] to=[number $to]"
        lappend lines "meas tran vpwr_$window integ i(VVPWR) $span" \
            "meas tran vpb_$window integ i(VVPB) $span" \
            "let charge_$window = -(vpwr_$window + vpb_$window)" \
            "echo \"@ charge $window = \$&charge_$window\""
    }
    lassign [lrange [dict get $timing windows] 1 2] from to
    dict for {output level} [dict get $cycle outputs] {
        set name [string tolower $output]
        lappend lines "meas tran lowest_$name min v($output) from=[number $from] to=[number $to]" \
            "meas tran highest_$name max v($output) from=[number $from] to=[number $to]" \
            "echo \"@ lowest $output = \$&lowest_$name\"" \
            "echo \"@ highest $output = \$&highest_$name\""
    }
    lappend lines quit .endc .end
    join $lines "\n"
}

# ---------------- Runs ----------------

# run: ngspice in each folder, at most count at a time; returns the
# failures, one message each
proc power::run {folders count} {
    jobs $count
    set failures {}
    dict for {folder run} [pool::run $folders $count] {
        lassign $run seconds message
        if {$message ne ""} {
            lappend failures "deck [file join $folder deck.sp]: $message"
        }
    }
    return $failures
}

# jobs: a worker count, which must be within the limit
proc power::jobs {count} {
    variable jobs_limit
    if {![string is integer -strict $count] || $count < 1 || $count > $jobs_limit} {
        error "-jobs '$count' is not a whole number from 1 to $jobs_limit"
    }
}

# ---------------- Output ----------------

# level: a node's level as a share of vdd, which must be within limit
# of its rail
proc power::level {key value vdd rail limit context} {
    set share [expr {$value / $vdd}]
    if {abs($share - $rail) > $limit} {
        error "$context: '$key' is at [format %.3f $share] of vdd, not within [expr {round($limit * 100)}]% of [expr {$rail ? "vdd" : "ground"}]"
    }
}

# ---------------- Comparison ----------------

# compare: a Liberty figure against the deck's, with the bound, the
# larger of the relative share and the floor
proc power::compare {liberty deck {floor 0.0}} {
    variable relative
    set difference [expr {$liberty - $deck}]
    set bound [expr {max($relative * abs($deck), $floor)}]
    set share [expr {$deck == 0 ? ($difference == 0 ? 0.0 : Inf) : $difference / abs($deck)}]
    dict create difference $difference relative $share bound $bound \
        inside [expr {abs($difference) <= $bound}]
}

# worst: the state and relative error of the largest error in a list
# of state and error pairs; the first wins a tie
proc power::worst {errors} {
    if {[llength $errors] == 0} {
        error "no leakage states to compare"
    }
    set pick  [lindex $errors 0]
    set error [lindex $errors 1]
    foreach {state relative} $errors {
        if {abs($relative) > abs($error)} {
            set pick  $state
            set error $relative
        }
    }
    list $pick $error
}

# ---------------- Liberty figures ----------------

# internal: slew in s and the rise and fall energies in J at the middle
# slew of a pin's one internal_power group under a condition
proc power::internal {library cell pin when} {
    set joule  [expr {[liberty::unit $library capacitance] * [liberty::unit $library voltage] ** 2}]
    set second [liberty::unit $library time]
    set found {}
    foreach power [liberty::children [liberty::pin [liberty::cell $library $cell] $pin] internal_power] {
        if {[liberty::attribute $power when ""] eq $when} {
            lappend found $power
        }
    }
    if {[llength $found] != 1} {
        error "$cell: pin $pin has [llength $found] internal_power groups with when '$when', not one"
    }
    set rise [liberty::table [lindex $found 0] rise_power]
    set fall [liberty::table [lindex $found 0] fall_power]
    set index [dict get $rise index_1]
    if {$index ne [dict get $fall index_1]} {
        error "$cell: pin $pin, when '$when': rise_power and fall_power have different slews"
    }
    set middle [liberty::middle [llength $index]]
    dict create slew [expr {[lindex $index [expr {$middle - 1}]] * $second}] \
        rise [expr {[liberty::point $rise $middle] * $joule}] \
        fall [expr {[liberty::point $fall $middle] * $joule}]
}

# figures: a cell's leakage states (condition and W) and its checked
# pin's energy (condition, slew in s and J) from one Liberty library
proc power::figures {library cell description} {
    set group [liberty::cell $library $cell]
    set watt  [liberty::unit $library leakage]
    set states {}
    foreach leakage [liberty::children $group leakage_power] {
        set value [liberty::attribute $leakage value]
        if {![string is double -strict $value]} {
            error "$cell: leakage value '$value' of [liberty::where $leakage] is not a number"
        }
        lappend states [liberty::attribute $leakage when] [expr {$value * $watt}]
    }
    if {[llength $states] == 0} {
        error "$cell: no leakage_power group in [liberty::where $group]"
    }
    set pin  [dict get $description energy pin]
    set when [dict get $description energy when]
    set internal [internal $library $cell $pin $when]
    dict create states $states pin $pin when $when slew [dict get $internal slew] \
        energy [expr {[dict get $internal rise] + [dict get $internal fall]}]
}

# ---------------- Decks of one cell and corner ----------------

# job: the leakage deck of the given states and of the cycle's two, and
# the cycle's energy deck, in folder; returns what reading them needs
proc power::job {cell description netlist models corner folder states cycle slew} {
    set layout [netlist $cell $description $netlist]
    lappend states [list [dict get $cycle low] [dict get $cycle stored]] \
                   [list [dict get $cycle high] [dict get $cycle stored]]
    pool::folder [file join $folder leakage] \
        [leakage_deck $cell $description $layout $models $netlist $corner $states]
    pool::folder [file join $folder energy] \
        [energy_deck $cell $layout $models $netlist $corner $cycle $slew]
    dict create cell $cell corner $corner folder $folder states $states cycle $cycle slew $slew
}

# prepare: the decks of one cell and corner from its Liberty
proc power::prepare {cell description library_file netlist models corner work} {
    set figures [figures [liberty::read $library_file] $cell $description]
    set states {}
    foreach {when watts} [dict get $figures states] {
        lappend states [state $cell $description $when]
    }
    set cycle [cycle $cell $description [dict get $figures pin] [dict get $figures when]]
    set job [job $cell $description $netlist $models $corner \
        [file join $work $cell [dict get $corner name]] $states $cycle [dict get $figures slew]]
    dict set job figures $figures
    return $job
}

# leakages: the deck's power of each state instance in W, each stored
# value checked against its rail
proc power::leakages {job} {
    variable settled
    set folder  [file join [dict get $job folder] leakage]
    set context "[dict get $job cell] at [dict get [dict get $job corner] name], deck [file join $folder deck.sp]"
    set results [deck::parse [file join $folder run.log] $context]
    set powers {}
    set k 0
    foreach state [dict get $job states] {
        incr k
        level "stored $k" [deck::result $results "stored $k" $context] 1.0 [lindex $state 1] $settled $context
        lappend powers [deck::result $results "leakage $k" $context]
    }
    return $powers
}

# energies: the energy deck's cycle, rise and fall windows in J, each
# less the mean leakage of the cycle's two states over its length, the
# outputs checked still
proc power::energies {job powers} {
    variable band
    set corner  [dict get $job corner]
    set vdd     [dict get $corner vdd]
    set folder  [file join [dict get $job folder] energy]
    set context "[dict get $job cell] at [dict get $corner name], deck [file join $folder deck.sp]"
    set results [deck::parse [file join $folder run.log] $context]
    dict for {output level} [dict get $job cycle outputs] {
        foreach extreme {lowest highest} {
            set key "$extreme $output"
            level $key [deck::result $results $key $context] $vdd $level $band $context
        }
    }
    set leakage [expr {([lindex $powers end-1] + [lindex $powers end]) / 2}]
    set energies [dict create]
    foreach {window from to} [dict get [timing [dict get $job slew]] windows] {
        dict set energies $window [expr {[deck::result $results "charge $window" $context] * $vdd - $leakage * ($to - $from)}]
    }
    return $energies
}

# verdict: rows, failures and worst leakage state of one cell and
# corner from its decks
proc power::verdict {job} {
    variable relative
    variable floor
    set cell    [dict get $job cell]
    set corner  [dict get [dict get $job corner] name]
    set figures [dict get $job figures]
    set powers  [leakages $job]
    set rows     {}
    set failures {}
    set errors   {}
    set k 0
    foreach {when watts} [dict get $figures states] {
        set deck [lindex $powers $k]
        incr k
        set compared [compare $watts $deck]
        lappend rows [list $cell $corner "leakage $when" nW $watts $deck $compared]
        lappend errors $when [dict get $compared relative]
        if {![dict get $compared inside]} {
            lappend failures "$cell at $corner: leakage '$when', [quantity nW $watts] in the Liberty, is [percent [dict get $compared relative]] from the deck's [quantity nW $deck], beyond [percent $relative]"
        }
    }
    set deck [dict get [energies $job $powers] cycle]
    set liberty [dict get $figures energy]
    set compared [compare $liberty $deck $floor]
    set figure "[dict get $figures pin] when [dict get $figures when] rise+fall"
    lappend rows [list $cell $corner $figure fJ $liberty $deck $compared]
    if {![dict get $compared inside]} {
        lappend failures "$cell at $corner: $figure, [quantity fJ $liberty] in the Liberty, is [quantity fJ [dict get $compared difference]] from the deck's [quantity fJ $deck], beyond the bound of [quantity fJ [dict get $compared bound]]"
    }
    dict create rows $rows failures $failures worst [worst $errors]
}

# ---------------- Printing ----------------

proc power::percent {share} {
    format %+.3f%% [expr {$share * 100}]
}

# quantity: a figure in W or J printed in nW or fJ
proc power::quantity {unit value} {
    format "%.6f %s" [expr {$value * [dict get {nW 1e9 fJ 1e15} $unit]}] $unit
}

# table: one row per figure, figures in nW or fJ
proc power::table {rows} {
    set format "%-21s %-13s %-36s %11s %11s %11s %9s  %s"
    set lines [list [format $format cell corner figure Liberty deck difference relative bound]]
    foreach row $rows {
        lassign $row cell corner figure unit liberty deck compared
        set scale [dict get {nW 1e9 fJ 1e15} $unit]
        lappend lines [format $format $cell $corner "$figure ($unit)" \
            [format %.6f [expr {$liberty * $scale}]] [format %.6f [expr {$deck * $scale}]] \
            [format %+.6f [expr {[dict get $compared difference] * $scale}]] \
            [percent [dict get $compared relative]] [expr {[dict get $compared inside] ? "inside" : "OUT"}]]
    }
    join $lines "\n"
}

# ---------------- Command line ----------------

proc power::fail {message} {
    puts stderr "power_check.tcl: $message"
    exit 1
}

proc power::main {argv} {
    variable cells
    set options [dict create -jobs 3]
    if {[llength $argv] % 2} {
        fail "usage: tclsh char/power_check.tcl -corners LIST -cells LIST -libs DIR -netlists DIR -work DIR \[-jobs N\]"
    }
    foreach {key value} $argv {
        if {$key ni {-corners -cells -libs -netlists -work -jobs}} {
            fail "unknown option $key"
        }
        dict set options $key $value
    }
    foreach key {-corners -cells -libs -netlists -work} {
        if {![dict exists $options $key] || [dict get $options $key] eq ""} {
            fail "option $key is missing"
        }
    }

    if {[catch {jobs [dict get $options -jobs]} message]} {
        fail $message
    }

    # Decks
    set work [file normalize [dict get $options -work]]
    set jobs {}
    set folders {}
    if {[catch {
        set models [corner::models]
        foreach name [dict get $options -corners] {
            set corner [corner::parse $name]
            set library [file join [dict get $options -libs] sumac_lf__$name.lib]
            foreach cell [dict get $options -cells] {
                if {![dict exists $cells $cell]} {
                    error "$cell: the power check has no description of this cell"
                }
                set netlist [file normalize [file join [dict get $options -netlists] $cell.spice]]
                set job [prepare $cell [dict get $cells $cell] $library $netlist $models $corner $work]
                lappend jobs $job
                lappend folders [file join [dict get $job folder] leakage] [file join [dict get $job folder] energy]
            }
        }
        set failures [run $folders [dict get $options -jobs]]
    } message]} {
        fail $message
    }
    if {[llength $failures]} {
        fail [join $failures "\n"]
    }

    # Figures; a deck that cannot be read stops the check after the
    # table of the others
    set rows     {}
    set failures {}
    set unread   {}
    set worst    {}
    foreach job $jobs {
        if {[catch {verdict $job} result]} {
            lappend unread $result
            continue
        }
        lappend rows {*}[dict get $result rows]
        lappend failures {*}[dict get $result failures]
        lassign [dict get $result worst] state error
        lappend worst "worst leakage state of [dict get $job cell] at [dict get [dict get $job corner] name]:\
            '$state', [percent $error] from the deck"
    }
    if {[llength $rows]} {
        puts [table $rows]
        puts [join $worst "\n"]
    }
    if {[llength $unread]} {
        fail "decks not read\n[join $unread "\n"]"
    }
    if {[llength $failures]} {
        fail "figures out of bound\n[join $failures "\n"]"
    }
    puts "power check: [llength $rows] figures within bound"
}

# ---------------- Entry ----------------

set power::here [file dirname [file normalize [info script]]]
foreach part {corners deck pool} {
    source [file join $power::here $part.tcl]
}
source [file join [file dirname $power::here] tools liberty.tcl]

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    power::main $argv
}
