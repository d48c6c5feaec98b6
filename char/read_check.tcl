# ----------------------------------------------------------------------
# read_check.tcl  Checks the macro Liberty's RD delays on the full macro
# ----------------------------------------------------------------------
#
# Usage: tclsh char/read_check.tcl MACRO WORK LIBERTY ...
#
# MACRO is the extracted sumac_lf__rf16x16. For each Liberty the check
# writes five decks of the full macro of its own, apart from the
# characteriser's, with PWL sources at the slew of the tables' middle
# point and 10 fF on every RD bit. Every word holds the parity of its
# address in all sixteen bits, so that each one-bit move of RA changes
# every RD bit. Four decks take RA on the characteriser's walk round a
# Gray cycle through all sixteen words and back, eight moves a deck. The
# fifth writes word 15 with RA at WA, all 1 over all 0 and then all 0,
# with the write drivers starting at 0. Each step lasts the ramp and 1.5
# times the Liberty's slowest RD delay, and every RD bit must have
# settled within 2% of its rail at its end. The worst delay over the
# moves and bits of each arc and RD edge must lie within 5% of the
# Liberty's table at that slew and load, interpolated. Sourced by the
# tests, the file only defines its procedures.

set read_check_here [file dirname [file normalize [info script]]]
foreach part {corners deck pool loads register pulse_check} {
    source [file join $read_check_here $part.tcl]
}

namespace eval reading {
    variable tolerance 0.05
    variable load      1e-14
    variable bits      16
    variable words     16
    variable lead      1e-9
    # each step lasts the ramp and this many times the Liberty's
    # slowest RD delay
    variable settle    1.5
    variable period    1e-8
    variable step      1e-10
    variable jobs      5
    variable design    sumac_lf__rf16x16
    variable target    15
    variable moves     8
}

# ---------------- Walk ----------------

# segments: the characteriser's walk of RA round a Gray cycle through
# every word and back (char/register.tcl), as lists of the words
# visited, eight moves each
proc reading::segments {} {
    variable moves
    set words [register::visited $register::walk]
    set segments {}
    for {set first 0} {$first < [llength $words] - 1} {incr first $moves} {
        lappend segments [lrange $words $first [expr {$first + $moves}]]
    }
    return $segments
}

# ---------------- Liberty ----------------

# arcs: the RD delay tables of the cell, as a dict of access,rise,
# access,fall, through,rise and through,fall; the RA arc is the one
# related to RA or its bits, and the CLK arc the rising_edge one
proc reading::arcs {library} {
    set cells [liberty::children $library cell]
    if {[llength $cells] != 1} {
        error "[liberty::where $library] holds [llength $cells] cells, not one"
    }
    set cell [lindex $cells 0]
    set groups [concat [liberty::children $cell bus RD] [liberty::children $cell pin RD]]
    if {[llength $groups] != 1} {
        error "[liberty::where $cell] has [llength $groups] pins or buses 'RD', not one"
    }
    set output [lindex $groups 0]
    set found [dict create access {} through {}]
    foreach timing [liberty::timings $output] {
        set related [liberty::attribute $timing related_pin ""]
        set type [liberty::attribute $timing timing_type combinational]
        if {[llength [lsearch -all -regexp $related {^RA(\[[0-3]\])?$}]] == [llength $related] && [llength $related]} {
            dict lappend found access $timing
        } elseif {$related eq "CLK" && $type eq "rising_edge"} {
            dict lappend found through $timing
        }
    }
    set tables [dict create]
    foreach {arc name} {access "RA to RD" through "CLK to RD"} {
        if {[llength [dict get $found $arc]] != 1} {
            error "[liberty::where $output] has [llength [dict get $found $arc]] $name arcs, not one"
        }
        foreach {edge table} {rise cell_rise fall cell_fall} {
            dict set tables $arc,$edge [liberty::table [lindex [dict get $found $arc] 0] $table]
        }
    }
    return $tables
}

# slew: the slew of the tables' middle point in s, which must be the
# same in every table
proc reading::slew {library tables} {
    set unit [liberty::unit $library time]
    set slews [lsort -unique [lmap {key table} $tables {dict get [liberty::centre $table] x}]]
    if {[llength $slews] != 1 || $slews eq "{}"} {
        error "[liberty::where $library]: the RD tables' middle slews are '[join $slews {, }]', not one"
    }
    expr {$slews * $unit}
}

# expected: each table's delay in s at a slew in s and the load
proc reading::expected {library tables slew} {
    variable load
    set time [liberty::unit $library time]
    set capacitance [liberty::unit $library capacitance]
    dict map {key table} $tables {
        expr {[liberty::interpolate $table [expr {$slew / $time}] [expr {$load / $capacitance}]] * $time}
    }
}

# ---------------- Decks ----------------

# span: the length of each step in s, the ramp and settle times the
# slowest of the expected delays
proc reading::span {ramp expected} {
    variable settle
    expr {$ramp + $settle * [tcl::mathfunc::max {*}[dict values $expected]]}
}

# header: the lines that every deck of the full macro starts with:
# models, netlist, supplies, the contents, the write drivers at 0 and
# the loads on RD
proc reading::header {title models netlist corner} {
    variable bits
    variable words
    variable load
    set vdd [dict get $corner vdd]
    set lines [list "* $title" ".lib \"$models\" [dict get $corner process]" ".include \"$netlist\"" \
        ".temp [dict get $corner temp]" ".options nopage klu" "VVPWR VPWR 0 $vdd" "VVGND VGND 0 0"]
    for {set word 0} {$word < $words} {incr word} {
        set level [register::parity $word]
        for {set bit 0} {$bit < $bits} {incr bit} {
            lappend lines ".ic v(stored_${word}_$bit)=[expr {$level ? $vdd : 0}] v(xlatch_${word}_${bit}_s)=[expr {$level ? 0 : $vdd}]"
        }
    }
    for {set bit 0} {$bit < $bits} {incr bit} {
        lappend lines ".ic v(xwrite_${bit}_qs)=0 v(xwrite_${bit}_ss)=$vdd" "CRD$bit RD$bit 0 [deck::number $load]"
    }
    return $lines
}

# edges: the control lines that measure every RD bit's edge in one
# direction after an input ramp that starts at, as KEY BIT delay and
# KEY BIT end, the level 10 ps before the step's end, which may be the
# run's last point
proc reading::edges {key direction at ramp stop vdd} {
    variable bits
    set lines {}
    for {set bit 0} {$bit < $bits} {incr bit} {
        set name [string map {" " _} $key]_$bit
        lappend lines [deck::crossing ${name}_middle RD$bit 0.5 $direction $at $vdd] \
            "let ${name}_delay = ${name}_middle - [deck::number [expr {$at + $ramp / 2}]]" \
            [deck::value_at ${name}_end RD$bit [expr {$stop - 1e-11}]] \
            [deck::report "$key $bit delay" ${name}_delay] [deck::report "$key $bit end" ${name}_end]
    }
    return $lines
}

# walk_deck: one segment of the walk; each move is KEY walk W1 W2
proc reading::walk_deck {title models netlist corner words ramp span} {
    variable lead
    variable step
    set vdd [dict get $corner vdd]
    set lines [header $title $models $netlist $corner]
    foreach pin {CLK WE WA0 WA1 WA2 WA3} {
        lappend lines "V$pin $pin 0 0"
    }
    for {set bit 0} {$bit < 16} {incr bit} {
        lappend lines "VWD$bit WD$bit 0 0"
    }
    set measures {}
    set points [dict create]
    set first [lindex $words 0]
    for {set bit 0} {$bit < 4} {incr bit} {
        set level [expr {($first >> $bit) & 1}]
        dict set points $bit [list 0 [expr {$level ? $vdd : 0}]]
    }
    set at $lead
    foreach from [lrange $words 0 end-1] to [lrange $words 1 end] {
        set moved [expr {$from ^ $to}]
        set bit [expr {round(log($moved) / log(2))}]
        if {$moved != (1 << $bit)} {
            error "reading: the walk's move from word $from to word $to changes more than one RA bit"
        }
        set rising [expr {($to >> $bit) & 1}]
        dict lappend points $bit {*}[pulse::step [expr {!$rising}] $at $ramp $vdd $rising]
        set direction [expr {[register::parity $to] ? "rise" : "fall"}]
        lappend measures {*}[edges "walk $from $to" $direction $at $ramp [expr {$at + $span}] $vdd]
        set at [expr {$at + $span}]
    }
    for {set bit 0} {$bit < 4} {incr bit} {
        set trace [lrange [dict get $points $bit] 0 1]
        foreach {time value} [lrange [dict get $points $bit] 2 end] {
            # pulse::step repeats the start level at time 0
            if {$time > 0} {
                lappend trace $time $value
            }
        }
        lappend lines [pulse::source RA$bit $trace]
    }
    lappend lines ".control" "set noaskquit" "tran 2e-11 [deck::number $at] 0 [deck::number $step]" \
        {*}$measures "quit" ".endc" ".end"
    join $lines "\n"
}

# through_deck: word 15 written with all 1 over all 0, then all 0, RA
# at WA; the writes are KEY through rise and through fall
proc reading::through_deck {title models netlist corner ramp span} {
    variable lead
    variable period
    variable step
    variable target
    set vdd [dict get $corner vdd]
    set lines [header $title $models $netlist $corner]
    set second [expr {$lead + $period}]
    set data [expr {$lead + $period / 2 + $ramp + 1e-9}]
    lappend lines [pulse::source CLK [list 0 0 $lead 0 [expr {$lead + $ramp}] $vdd \
        [expr {$lead + $period / 2}] $vdd [expr {$lead + $period / 2 + $ramp}] 0 $second 0 \
        [expr {$second + $ramp}] $vdd]] "VWE WE 0 $vdd"
    for {set bit 0} {$bit < 4} {incr bit} {
        set level [expr {($target >> $bit) & 1 ? $vdd : 0}]
        lappend lines "VWA$bit WA$bit 0 $level" "VRA$bit RA$bit 0 $level"
    }
    for {set bit 0} {$bit < 16} {incr bit} {
        lappend lines [pulse::source WD$bit [pulse::step 1 $data $ramp $vdd 0]]
    }
    set stop [expr {$second + $span}]
    lappend lines ".control" "set noaskquit" "tran 2e-11 [deck::number $stop] 0 [deck::number $step]" \
        {*}[edges "through rise" rise $lead $ramp [expr {$lead + $span}] $vdd] \
        {*}[edges "through fall" fall $second $ramp $stop $vdd] "quit" ".endc" ".end"
    join $lines "\n"
}

# ---------------- Verdict ----------------

# worst: the slowest delay in s of each arc and edge over the printed
# moves and bits, as a dict of ARC,EDGE and {key bit delay}; every bit
# must have settled at the end of its step
proc reading::worst {results moves vdd context} {
    variable bits
    set worst [dict create]
    foreach {key arc direction} $moves {
        for {set bit 0} {$bit < $bits} {incr bit} {
            set level [expr {[deck::result $results "$key $bit end" $context] / $vdd}]
            deck::settled "$key $bit end" $level [expr {$direction eq "rise"}] $context
            set delay [deck::result $results "$key $bit delay" $context]
            if {![dict exists $worst $arc,$direction] || $delay > [lindex [dict get $worst $arc,$direction] 2]} {
                dict set worst $arc,$direction [list $key $bit $delay]
            }
        }
    }
    return $worst
}

# moves: the keys of every printed move, each with its arc and RD edge
proc reading::moves {} {
    variable target
    set moves [list "through rise" through rise "through fall" through fall]
    foreach segment [segments] {
        foreach from [lrange $segment 0 end-1] to [lrange $segment 1 end] {
            lappend moves "walk $from $to" access [expr {[register::parity $to] ? "rise" : "fall"}]
        }
    }
    return $moves
}

# verdict: a line for each arc and edge, and the lines of those whose
# worst delay lies more than the tolerance from the Liberty's
proc reading::verdict {worst expected name} {
    variable tolerance
    set lines {}
    set failures {}
    foreach {arc label} {access "RA to RD" through "CLK to RD"} {
        foreach edge {rise fall} {
            lassign [dict get $worst $arc,$edge] key bit delay
            set table [dict get $expected $arc,$edge]
            set error [expr {$delay / $table - 1}]
            set line [format "%s %s %s %.4f ns at %s RD%d, Liberty %.4f ns, %+.1f%%" $name $label $edge \
                [expr {$delay * 1e9}] $key $bit [expr {$table * 1e9}] [expr {$error * 100}]]
            lappend lines $line
            if {abs($error) > $tolerance + 1e-9} {
                lappend failures "$line, more than [expr {round($tolerance * 100)}]% off"
            }
        }
    }
    list $lines $failures
}

# ---------------- Command ----------------

# run: the check of the given Liberty files; the lines to print, or an
# error that holds every line and each failure
proc reading::run {macro_path work paths} {
    variable design
    variable jobs
    if {![llength $paths]} {
        error "usage: tclsh char/read_check.tcl MACRO WORK LIBERTY ..."
    }
    set models [corner::models]
    set macro [loads::read $macro_path $design]
    set work [file normalize $work]
    set netlist [file join $work $design.spice]
    file mkdir $work
    set channel [open $netlist w]
    puts $channel [loads::flatten $macro_path $design [register::names [dict get $macro ports]] {}]
    close $channel
    set folders {}
    set corners {}
    foreach path $paths {
        set library [liberty::read $path]
        if {![regexp {__([a-z]{2}_n?[0-9]+C_[0-9]v[0-9]+)$} [liberty::name $library] -> name]} {
            error "$path: library [liberty::name $library] names no corner"
        }
        set corner [corner::parse $name]
        set tables [arcs $library]
        set slew [slew $library $tables]
        set ramp [expr {$slew / 0.6}]
        set expected [expected $library $tables $slew]
        set span [span $ramp $expected]
        set title "$design at $name, written by char/read_check.tcl for $path"
        set decks {}
        set k 0
        foreach segment [segments] {
            set folder [file join $work $name walk_[incr k]]
            pool::folder $folder [walk_deck $title $models $netlist $corner $segment $ramp $span]
            lappend decks $folder
        }
        set folder [file join $work $name through]
        pool::folder $folder [through_deck $title $models $netlist $corner $ramp $span]
        lappend decks $folder
        lappend folders {*}$decks
        lappend corners $name $corner $decks $expected
    }
    set runs [pool::run $folders $jobs]
    set lines {}
    set failures {}
    foreach {name corner decks expected} $corners {
        set results [dict create]
        foreach folder $decks {
            set context "$name, deck [file join $folder deck.sp]"
            lassign [dict get $runs $folder] seconds message
            if {$message ne ""} {
                error "$context: $message"
            }
            set results [dict merge $results [deck::parse [file join $folder run.log] $context]]
        }
        set worst [worst $results [moves] [dict get $corner vdd] "$name, decks under [file join $work $name]"]
        lassign [verdict $worst $expected $name] found failed
        lappend lines {*}$found
        lappend failures {*}$failed
    }
    if {[llength $failures]} {
        error [join [concat $lines $failures] "\n"]
    }
    return $lines
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] < 3} {
        puts stderr "read_check.tcl: usage: tclsh char/read_check.tcl MACRO WORK LIBERTY ..."
        exit 1
    }
    if {[catch {reading::run [lindex $argv 0] [lindex $argv 1] [lrange $argv 2 end]} result]} {
        puts stderr "read_check.tcl: $result"
        exit 1
    }
    puts [join $result "\n"]
}
