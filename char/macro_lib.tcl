# ----------------------------------------------------------------------
# macro_lib.tcl  Characterises the register file macro and writes Liberty
# ----------------------------------------------------------------------
#
# Usage: tclsh char/macro_lib.tcl -corners "C ..." -slice NETLIST
#            -macro NETLIST -work FOLDER -out FOLDER [-jobs N]
#            [-points N] [-run TEXT]
#
# The extracted netlists of the row cells stand beside the slice's.
# -points takes that many points of the 7-point slew and load indexes.
#
# CLK to RD, energies and leakage come from the extracted full macro,
# and the rest of the timing and pin capacitance from the extracted
# slice with the macro's extra loads (char/loads.tcl), each deck written
# by char/register.tcl. The corners run one after
# another, each as a set of decks in a pool of at most -jobs ngspice
# processes, one thread each. Any failure stops the run with the deck
# named, and no Liberty is written for any corner.

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
foreach part {corners deck writer pool loads register} {
    source [file join $here $part.tcl]
}
source [file join $root tools liberty.tcl]
source [file join $root macro params.tcl]

proc fail {message} {
    puts stderr "macro_lib.tcl: $message"
    exit 1
}

# ---------------- Grid ----------------

# The slews are the characteriser's, and the loads the word gate's,
# which end at 80 fF and hold the 10 fF of the specification between
# their fourth and fifth points. Constraints take the fourth slew.
set grid_slews {0.0100000 0.0230506 0.0531329 0.1224745 0.2823108 0.6507428 1.5000000}
set grid_loads {0.0005000 0.0011650 0.0027144 0.0063246 0.0147361 0.0343350 0.0800000}
set constraint_slew 0.1224745
set cases_per_deck  4

# subset: count points of a 7-point index, both ends kept
proc subset {values count} {
    set last [expr {[llength $values] - 1}]
    if {$count == [llength $values]} {
        return $values
    }
    set picked {}
    for {set k 0} {$k < $count} {incr k} {
        lappend picked [lindex $values [expr {round($k * $last / double($count - 1))}]]
    }
    return $picked
}

# ---------------- Arguments ----------------

set options [dict create -jobs 4 -points 7 -run "not named"]
if {[llength $argv] % 2} {
    fail "usage: tclsh char/macro_lib.tcl -corners LIST -slice NETLIST -macro NETLIST -work DIR -out DIR \[-jobs N\] \[-points N\] \[-run TEXT\]"
}
foreach {key value} $argv {
    if {$key ni {-corners -slice -macro -work -out -jobs -points -run}} {
        fail "unknown option $key"
    }
    dict set options $key $value
}
foreach key {-corners -slice -macro -work -out} {
    if {![dict exists $options $key] || [dict get $options $key] eq ""} {
        fail "option $key is missing"
    }
}
set jobs   [dict get $options -jobs]
set points [dict get $options -points]
if {![string is integer -strict $jobs] || $jobs < 1} {
    fail "-jobs '$jobs' is not a positive whole number"
}
if {![string is integer -strict $points] || $points < 2 || $points > 7} {
    fail "-points '$points' is not a whole number from 2 to 7"
}
set slews [subset $grid_slews $points]
set loads [subset $grid_loads $points]
if {[auto_execok ngspice] eq ""} {
    fail "ngspice is not on PATH"
}
if {[catch {
    set models [corner::models]
    set corners [lmap name [dict get $options -corners] {corner::parse $name}]
} message]} {
    fail $message
}

# ---------------- Netlists and loads ----------------

set slice_name sumac_lf__rf16x1
set macro_name sumac_lf__rf16x16
set bits [macro::bits $macro_name]
if {[catch {
    set sources [loads::sources [dict get $options -slice] $slice_name [dict get $options -macro] $macro_name \
        [file join $root cells] $macro::words $macro::groups $bits $macro::drivers]
    set slice [dict get $sources slice]
    set macro [dict get $sources macro]
    if {![regexp {SIZE\s+([0-9.]+)\s+BY\s+([0-9.]+)} \
            [exec grep -m1 {^\s*SIZE} [file join $root lef $macro_name.lef]] -> width height]} {
        error "no SIZE in lef/$macro_name.lef"
    }
} message]} {
    fail $message
}
set area [expr {$width * $height}]

# wire_difference: the macro's wire on a port less the slice's, in pF,
# the worst over the bits of a bus; a bit that the slice lacks is set
# against the slice's bit 0
proc wire_difference {slice macro port} {
    set members [lsearch -all -inline -glob [dict get $macro ports] "$port\\\[*"]
    if {![llength $members]} {
        set members [list $port]
    }
    set worst ""
    foreach member $members {
        set counterpart [expr {$member in [dict get $slice ports] ? $member : "$port\[0\]"}]
        set difference [expr {([loads::wire $macro $member] - [loads::wire $slice $counterpart]) * 1e12}]
        if {$worst eq "" || $difference > $worst} {
            set worst $difference
        }
    }
    return $worst
}

# ---------------- Decks ----------------

set work [file normalize [dict get $options -work]]
file mkdir $work
set macro_flat [file join $work $macro_name.spice]
set channel [open $macro_flat w]
puts $channel [loads::flatten [dict get $options -macro] $macro_name \
    [register::names [dict get $macro ports]] {}]
close $channel

set program [register::program $register::seed]
set inputs  {CLK WE WA0 WA1 WA2 WA3 WD0 RA0 RA1 RA2 RA3}
set cases   [register::cases]
set pulses  [register::pulse_cases]

# corner_decks: write every deck of one corner, return their folders
# and the extra loads
proc corner_decks {corner} {
    global work root sources slice slice_name macro_name models inputs cases
    global slews loads constraint_slew cases_per_deck program macro_flat options pulses
    set name [dict get $corner name]
    set folder [file join $work $name]
    file mkdir $folder

    # cell Liberty of the corner, or tt's where there is none
    set library [liberty::read [file join $root lib sumac_lf__[loads::library_corner $corner].lib]]
    set extra [loads::corner_loads $sources $library]
    set netlist [file join $folder $slice_name.spice]
    set channel [open $netlist w]
    puts $channel [loads::flatten [dict get $options -slice] $slice_name \
        [register::names [dict get $slice ports]] $extra]
    close $channel

    set cell [dict create vdd [dict get $corner vdd]]
    set title "$slice_name with the macro's loads at $name, written by char/macro_lib.tcl"
    set vectors [deck::vectors {pass_end fail_end middle pass_ok fail_ok bracket trial_pass data_start
                                clock_stop}]
    set decks {}

    # the longest runs first, the full macro's energy and leakage and
    # its write-through, a deck a slew and word, the slowest slew first,
    # then the searches
    set ramp [expr {$constraint_slew * 1e-9 / 0.6}]
    set energy_folder [file join $folder energy]
    pool::folder $energy_folder [register::energy_deck "$macro_name at $name, written by char/macro_lib.tcl" \
        $models $macro_flat $corner $program $ramp]
    lappend decks $energy_folder
    set farads [lmap load $loads {expr {$load * 1e-12}}]
    for {set i [llength $slews]} {$i >= 1} {incr i -1} {
        set slew [expr {[lindex $slews [expr {$i - 1}]] * 1e-9}]
        foreach word $register::through_words {
            set through_folder [file join $folder through_${i}_$word]
            pool::folder $through_folder [register::through "$macro_name at $name, written by char/macro_lib.tcl" \
                $models $macro_flat $corner $i $word $slew $farads]
            lappend decks $through_folder
        }
    }

    # CLK pulse searches, whose trials are the longest, then setup
    # and hold searches, a few cases a deck
    set slew [expr {$constraint_slew * 1e-9}]
    foreach {items search prefix} [list $pulses register::pulse_searches pulses \
                                        $cases register::searches constraints] {
        for {set first 0} {$first < [llength $items]} {incr first $cases_per_deck} {
            set part [lrange $items $first [expr {$first + $cases_per_deck - 1}]]
            set lines $vectors
            lappend lines {*}[$search $cell $part $slew]
            lappend decks [write_deck [file join $folder ${prefix}_[expr {$first / $cases_per_deck + 1}]] \
                $title $corner $lines]
        }
    }

    # access on the slice, a deck a slew, the slowest first
    for {set i [llength $slews]} {$i >= 1} {incr i -1} {
        set slew [expr {[lindex $slews [expr {$i - 1}]] * 1e-9}]
        set lines {}
        set j 0
        foreach load $farads {
            incr j
            lappend lines {*}[register::access $cell $i $j $slew $load]
        }
        lappend decks [write_deck [file join $folder access_$i] $title $corner $lines]
    }

    # input pins
    lappend decks [write_deck [file join $folder pins] $title $corner \
        [register::capacitance $cell [expr {$constraint_slew * 1e-9}]]]
    return [list $decks $extra]
}

# write_deck: a slice deck around control lines in a fresh run folder
proc write_deck {folder title corner lines} {
    global models inputs
    set text [register::header $title $models [file join [file dirname $folder] sumac_lf__rf16x1.spice] \
        $corner $inputs RD0]
    append text "\n.control\nset noaskquit\n[join $lines "\n"]\nquit\n.endc\n.end\n"
    pool::folder $folder $text
    return $folder
}

# ---------------- Results of one corner ----------------

# figures: the Liberty figures of one corner from its runs' logs
proc figures {corner folders} {
    global slice macro area slews loads program cases pulses
    set vdd [dict get $corner vdd]
    set name [dict get $corner name]
    set results [dict create]
    set decks {}
    foreach folder $folders {
        set context "$name, deck [file join $folder deck.sp]"
        set parsed [deck::parse [file join $folder run.log] $context]
        lappend decks $context $parsed
        set results [dict merge $results $parsed]
    }
    set context "$name, decks under [file dirname [lindex $folders 0]]"
    set figures [dict create area $area]

    # energies and leakage of the full macro, its reads checked
    set energy_context "$name, deck [file join [lindex $folders 0] deck.sp]"
    foreach {cycle value} [register::expected_reads $program] {
        for {set bit 0} {$bit < 16} {incr bit} {
            set level [expr {[deck::result $results "read $cycle $bit" $energy_context] / $vdd}]
            deck::settled "read $cycle $bit" $level [expr {($value >> $bit) & 1}] $energy_context
        }
    }
    foreach kind {write read idle} {
        dict set figures energy,$kind [deck::energy $results "energy $kind" $vdd $energy_context]
    }
    set reads [dict get $program reads]
    set moved [expr {[lindex $reads 1] ^ [lindex $reads 2]}]
    dict set figures read_edges [llength [lsearch -all [split [format %b $moved] ""] 1]]
    dict set figures leakage [expr {[deck::result $results leakage $energy_context] * 1e9}]
    for {set word 0} {$word < 16} {incr word} {
        for {set bit 0} {$bit < 16} {incr bit} {
            set key "leakage stored $word $bit"
            set level [expr {[deck::result $results $key $energy_context] / $vdd}]
            deck::settled $key $level [expr {$level > 0.5}] $energy_context
        }
    }

    # pin capacitance, the worst bit and edge, with the macro's extra wire
    foreach {pin keys port} {CLK {CLK_write CLK_idle} CLK WE WE WE WA {WA0 WA1 WA2 WA3} WA
                             RA {RA0 RA1 RA2 RA3} RA WD WD0 WD} {
        set wire [wire_difference $slice $macro $port]
        set capacitance {}
        foreach direction {rise fall} {
            set worst 0.0
            foreach key $keys {
                set worst [expr {max($worst, [deck::capacitance $results "pins $key $direction" $vdd $context])}]
            }
            lappend capacitance [expr {$worst + $wire}]
        }
        dict set figures capacitance,$pin $capacitance
    }

    # constraints, the worst case of each pin and edge. A timing tool
    # checks each WA bit against its own edge, and WA0 and WA1 moving
    # apart can lose a write with each bit at its own edge's constraint,
    # so both edges of WA take the worst of all its cases.
    foreach pin {WE WA WD} {
        foreach kind {setup hold} {
            foreach direction {rise fall} {
                set directions [expr {$pin eq "WA" ? {rise fall apart} : $direction}]
                lassign [register::constraint $results $cases $pin $kind $directions $context] worst value
                dict set figures $pin,$kind,$direction $value
                dict set figures which,$pin,$kind,$direction $worst
            }
        }
    }

    # CLK pulse widths, the worst case of each, the deck of each
    # search named where it fails
    dict for {kind found} [register::pulse_widths $decks $pulses $context] {
        lassign $found worst value
        dict set figures pulse,$kind $value
        dict set figures which,pulse,$kind $worst
    }

    # RA to RD and CLK to RD
    set access [register::access_tables $results [llength $slews] $register::walk $vdd $context]
    dict set figures access [dict filter $access key *_delay *_slew]
    dict set figures through [register::through_tables $results [llength $slews] $vdd $context]
    return $figures
}

# ---------------- Liberty ----------------

# write_liberty: one corner's Liberty from its figures and extra loads
proc write_liberty {corner figures extra seconds} {
    global macro_name slice_name bits options out slews loads constraint_slew pulses cases
    set name [dict get $corner name]
    set library "${macro_name}__$name"
    set pin_source [loads::library_corner $corner]
    set largest [register::worst [lmap row $extra {list [lindex $row 0] [lindex $row 5]}]]
    set least   [lindex [lsort -real -index 5 $extra] 0]
    set energy  [lmap kind {write read idle} {format %.4f [dict get $figures energy,$kind]}]
    set note [list \
        "Remake it with 'make macro-lib'. This corner took [format %.0f $seconds] s with at most" \
        "[dict get $options -jobs] ngspice runs at a time, on a grid of [llength $slews] slews by [llength $loads] loads." \
        "" \
        "Timing other than CLK to RD, and pin capacitance, come from the" \
        "extracted slice $slice_name, flattened into each deck with a" \
        "grounded capacitor" \
        "on each net that in the macro reaches all $bits bit columns: the" \
        "read-select pair and the word clock pair of every word, and the" \
        "write clocks of groups 1 to 3. Each capacitor is the net's extracted" \
        "capacitance in the macro less that in the slice, coupling counted" \
        "as grounded, plus the input pins that the slice lacks, from" \
        "lib/sumac_lf__$pin_source.lib[expr {$pin_source ne $name ? ", since no cell Liberty at $name exists," : ""}]" \
        "less each pin's own extracted wire, which the macro's net holds." \
        "The extra loads run from [format %.1f [lindex $least 5]] fF on [lindex $least 0] to\
[format %.1f [lindex $largest 1]] fF on [lindex $largest 0]." \
        "" \
        "RA to RD is the worst at each point over a walk of RA round a Gray" \
        "cycle through every word and back, each word holding the parity of" \
        "its address. CLK to RD comes from the extracted full macro" \
        "$macro_name: writes of all 1 over all 0 and then all 0 into words" \
        "[join $register::through_words {, }], RA at WA, each RD bit carrying one of the loads in" \
        "turn, the worst word and bit at each point. Setup and" \
        "hold are searched by bisection to 2 ps at a slew of $constraint_slew ns on" \
        "CLK and the pin, over [llength $cases] cases: WE into a word of each group, each" \
        "WA bit, WA0 with WA1 and WA0 against WA1 from words of every group," \
        "and WD, the slice's one bit, into word 15. Each pin takes its worst" \
        "case, and both edges of WA the worst of all its cases. The" \
        "write driver starts at the opposite of the target's final value," \
        "and a trial is judged on every word's storage node after the" \
        "latches have closed. CLK's high and low pulse widths are searched" \
        "by bisection to 2 ps at the same slew, the worst of [llength [lsearch -all -index 1 $pulses high]] high and [llength [lsearch -all -index 1 $pulses low]] low" \
        "cases, judged in the same way. The worst high case is" \
        "'[dict get $figures which,pulse,high]' and the worst low case '[dict get $figures which,pulse,low]'." \
        "Pin capacitance is the charge over a swing, the worst bit and edge," \
        "plus the macro's extra wire on the port." \
        "" \
        "Energies and leakage come from ngspice on the extracted full macro" \
        "$macro_name with no load on RD and inputs moving 0.4 ns after the" \
        "edge, each cycle between two like it, as the supply's charge times" \
        "vdd. The write, read and idle cycles take [join $energy {, }] pJ." \
        "CLK's rise_power holds the write cycle when WE is high and the idle" \
        "cycle when it is low. Each RA edge holds the read cycle less the" \
        "idle cycle, shared by the [dict get $figures read_edges] RA edges of the measured read." \
        "Leakage is an operating point with gmin at 1e-15 S."]
    writer::write [file join $out $library.lib] $library $corner char/macro_lib.tcl \
        [dict get $options -run] "Liberty of the register file macro" $note \
        [list [register::types] [register::cell $macro_name $figures $slews $loads $constraint_slew]]
    puts "wrote [file join $out $library.lib]"
    foreach pin {WA WE WD} {
        foreach kind {setup hold} {
            foreach direction {rise fall} {
                puts [format "%s %-2s %-5s %-4s %7.4f ns, worst %s" $name $pin $kind $direction \
                    [dict get $figures $pin,$kind,$direction] [dict get $figures which,$pin,$kind,$direction]]
            }
        }
    }
    foreach kind {high low} {
        puts [format "%s CLK %-4s pulse %7.4f ns, worst %s" $name $kind \
            [dict get $figures pulse,$kind] [dict get $figures which,pulse,$kind]]
    }
    foreach kind {write read idle} value $energy {
        puts "$name energy per $kind cycle $value pJ"
    }
    puts [format "%s leakage %.3f nW" $name [dict get $figures leakage]]
}

# ---------------- Runs ----------------

# Each corner's Liberty is written as soon as its runs have passed, so
# a failure at a later corner leaves the earlier corners' files.
set out [dict get $options -out]
file mkdir $out
set timings {}
foreach corner $corners {
    set name [dict get $corner name]
    set started [clock milliseconds]
    if {[catch {corner_decks $corner} built]} {
        fail "$name: $built"
    }
    lassign $built folders extra
    set runs [pool::run $folders $jobs]
    set failures {}
    foreach folder $folders {
        lassign [dict get $runs $folder] seconds message
        puts "ngspice $name [file tail $folder]: [format %.1f $seconds] s"
        if {$message ne ""} {
            lappend failures "$name, deck [file join $folder deck.sp]: $message"
        }
    }
    if {[llength $failures]} {
        fail [join $failures "\n"]
    }
    if {[catch {figures $corner $folders} figures]} {
        fail $figures
    }
    set seconds [expr {([clock milliseconds] - $started) / 1000.0}]
    lappend timings $name $seconds
    if {[catch {write_liberty $corner $figures $extra $seconds} message]} {
        fail "$name: $message"
    }
}
foreach {name seconds} $timings {
    puts "characterisation of $name took [format %.1f $seconds] s"
}
