# ----------------------------------------------------------------------
# pulse_check.tcl  Checks the macro Liberty's CLK pulse widths in ngspice
# ----------------------------------------------------------------------
#
# Usage: tclsh char/pulse_check.tcl LIBERTY NETLIST WORK
#
# NETLIST is the slice with the macro's loads that 'make macro-lib'
# left for the Liberty's corner, build/macro_lib/CORNER/
# sumac_lf__rf16x1.spice. The check writes four decks of its own, apart
# from the characteriser's, with PWL sources and one transient each:
# CLK's high pulse and its low pulse 2% over the width that the Liberty
# gives and 30% short of it. A high deck writes a 1 into word 15 over a
# 0 and then points WA at word 14. A low deck writes a 0 into word 0,
# then a 1 into word 4 at the edge that ends the low pulse. Each deck
# reads the storage nodes of both words 1.5 ns after the last falling
# edge, not RD. 2% over the Liberty's width both must hold their value
# within 10% of its rail, and 30% short of it one of them must not.
# Sourced by the tests, the file only defines its procedures.
#
# The 2% holds the difference of the two decks' pulses. The PWL's
# corners are breakpoints of the transient, while the characteriser's
# behavioural pulse, which can make a runt, is sampled at the solver's
# steps, and the width at which each first writes differs by a few ps.

set pulse_check_here [file dirname [file normalize [info script]]]
foreach part {corners deck pool} {
    source [file join $pulse_check_here $part.tcl]
}
source [file join [file dirname $pulse_check_here] tools liberty.tcl]

namespace eval pulse {
    variable over     1.02
    variable short    0.7
    variable band     0.1
    variable edge     2.5e-9
    variable half     5e-9
    variable held     4e-10
    variable longest  3e-9
    variable after    1.5e-9
    variable step     [expr {pow(2, -34)}]
    variable jobs     3
    variable inputs   {CLK WE WA0 WA1 WA2 WA3 WD0 RA0 RA1 RA2 RA3}

    # each pulse: the target and its value, the victim and its value
    # at the end
    variable cases {
        high {target 15 written 1 victim 14 kept 0}
        low  {target 4  written 1 victim 0  kept 0}
    }
}

# ---------------- Liberty ----------------

# widths: CLK's high and low pulse width in s and the slew of each, the
# middle of the one rise_constraint and the one fall_constraint of the
# cell's min_pulse_width groups
proc pulse::widths {library} {
    set cells [liberty::children $library cell]
    if {[llength $cells] != 1} {
        error "[liberty::where $library] holds [llength $cells] cells, not one"
    }
    set clock [liberty::pin [lindex $cells 0] CLK]
    set widths [dict create]
    foreach {kind table} {high rise_constraint low fall_constraint} {
        set centre [liberty::centre [liberty::pulse_table $clock $table]]
        set unit [liberty::unit $library time]
        dict set widths $kind [list [expr {[dict get $centre value] * $unit}] [expr {[dict get $centre x] * $unit}]]
    }
    return $widths
}

# ---------------- Decks ----------------

# pulse: PWL points of one pulse of CLK away from its level at start,
# from the 50% point of its first ramp to that of its second; a width
# under the ramp leaves a runt whose top is that share of vdd
proc pulse::pulse {start width ramp vdd level} {
    set top [expr {$vdd * min($width, $ramp) / $ramp}]
    set peak [expr {$level ? $vdd - $top : $top}]
    set rest [expr {$level ? $vdd : 0.0}]
    list $start $rest [expr {$start + min($width, $ramp)}] $peak \
        [expr {$start + max($width, $ramp)}] $peak [expr {$start + $width + $ramp}] $rest
}

# source: a PWL source from a list of time and level
proc pulse::source {pin points} {
    return "V$pin $pin 0 PWL([join [lmap value $points {deck::number $value}] { }])"
}

# step: a pin's PWL points from a level, with one ramp at a time
proc pulse::step {level time ramp vdd next} {
    list 0 [expr {$level * $vdd}] $time [expr {$level * $vdd}] [expr {$time + $ramp}] [expr {$next * $vdd}]
}

# deck: the text of one deck, a kind's pulse at the given width
proc pulse::deck {title models netlist corner kind width ramp} {
    variable edge
    variable half
    variable held
    variable longest
    variable after
    variable step
    variable cases
    set case [dict get $cases $kind]
    dict with case {}
    set vdd   [dict get $corner vdd]
    set moved [expr {$edge + $ramp / 2 + $held}]
    set contents [lrepeat 16 [expr {!$written}]]
    if {$kind eq "high"} {
        set closed [expr {$edge + $half}]
        set clock [pulse $edge $width $ramp $vdd 0]
        set from $target
        set to $victim
        set data [step $written $moved $ramp $vdd $written]
    } else {
        set fall [expr {$edge + $half}]
        set closed [expr {$fall + $ramp + $longest + $half}]
        set clock [concat [step 0 $edge $ramp $vdd 1] [pulse $fall $width $ramp $vdd 1] \
            $closed $vdd [expr {$closed + $ramp}] 0]
        set from $victim
        set to $target
        set data [step [expr {!$written}] $moved $ramp $vdd $written]
        set contents [lrepeat 16 $written]
        lset contents $target [expr {!$written}]
    }
    set judge [expr {$closed + $ramp + $after}]
    set lines [list "* $title" ".lib \"$models\" [dict get $corner process]" ".include \"$netlist\"" \
        ".temp [dict get $corner temp]" ".options nopage" "VVPWR VPWR 0 $vdd" "VVGND VGND 0 0" \
        [source CLK $clock] "VWE WE 0 $vdd" [source WD0 $data]]
    for {set bit 0} {$bit < 4} {incr bit} {
        set level [expr {($from >> $bit) & 1}]
        lappend lines [source WA$bit [step $level $moved $ramp $vdd [expr {($to >> $bit) & 1}]]]
        lappend lines "VRA$bit RA$bit 0 [expr {(($target >> $bit) & 1) * $vdd}]"
    }
    lappend lines "CRD0 RD0 0 1e-15"
    set word 0
    foreach value $contents {
        set pair "v(stored_${word}_0)=[expr {$value * $vdd}] v(xlatch_${word}_0_s)=[expr {(1 - $value) * $vdd}]"
        lappend lines ".ic $pair" ".nodeset $pair"
        incr word
    }
    lappend lines ".control" "set noaskquit" \
        "tran [deck::exact $step] [deck::number [expr {$judge + 1e-10}]]"
    foreach {name word} [list target $target victim $victim] {
        lappend lines [deck::value_at $name stored_${word}_0 $judge] [deck::report $name $name]
    }
    lappend lines "quit" ".endc" ".end"
    join $lines "\n"
}

# ---------------- Verdict ----------------

# right: whether a stored level in V lies within band of its rail
proc pulse::right {level rail vdd} {
    variable band
    expr {$rail ? $level >= (1 - $band) * $vdd : $level <= $band * $vdd}
}

# verdict: an error unless a deck over the Liberty's width kept both
# words right and one short of it left one wrong; the line to print
proc pulse::verdict {results kind share vdd context} {
    variable cases
    set case [dict get $cases $kind]
    set target [deck::result $results target $context]
    set victim [deck::result $results victim $context]
    set right [expr {[right $target [dict get $case written] $vdd] && [right $victim [dict get $case kept] $vdd]}]
    set levels [format "word %d at %.3f V, word %d at %.3f V" [dict get $case target] $target \
        [dict get $case victim] $victim]
    if {$share >= 1 && !$right} {
        error "$context: a $kind pulse [expr {round(($share - 1) * 100)}]% over the Liberty's does not write, $levels"
    }
    if {$share < 1 && $right} {
        error "$context: a $kind pulse [expr {round((1 - $share) * 100)}]% short of the Liberty's still writes, $levels"
    }
    return "$kind pulse at [format %.0f [expr {$share * 100}]]% of the Liberty's: $levels"
}

# ---------------- Command ----------------

proc pulse::main {arguments} {
    variable over
    variable short
    variable jobs
    if {[llength $arguments] != 3} {
        error "usage: tclsh char/pulse_check.tcl LIBERTY NETLIST WORK"
    }
    lassign $arguments path netlist work
    if {![file isfile $netlist]} {
        error "no netlist $netlist"
    }
    set library [liberty::read $path]
    if {![regexp {__([a-z]{2}_n?[0-9]+C_[0-9]v[0-9]+)$} [liberty::name $library] -> name]} {
        error "$path: library [liberty::name $library] names no corner"
    }
    set corner [corner::parse $name]
    set models [corner::models]
    set widths [widths $library]
    set work [file normalize $work]
    set folders {}
    set decks {}
    foreach kind {high low} {
        lassign [dict get $widths $kind] width slew
        foreach share [list $over $short] {
            set folder [file join $work ${kind}_[format %.0f [expr {$share * 100}]]]
            pool::folder $folder [deck "$kind pulse of CLK at [format %.0f [expr {$share * 100}]]% of $path,\
                written by char/pulse_check.tcl" $models [file normalize $netlist] $corner $kind \
                [expr {$width * $share}] [expr {$slew / 0.6}]]
            lappend folders $folder
            lappend decks $folder $kind $share
        }
    }
    set runs [pool::run $folders $jobs]
    set lines {}
    foreach {folder kind share} $decks {
        set context "$name, deck [file join $folder deck.sp]"
        lassign [dict get $runs $folder] seconds message
        if {$message ne ""} {
            error "$context: $message"
        }
        lappend lines [verdict [deck::parse [file join $folder run.log] $context] $kind $share \
            [dict get $corner vdd] $context]
    }
    foreach {kind found} $widths {
        puts [format "%s %s pulse in %s: %.4f ns at a slew of %.4f ns" $name $kind $path \
            [expr {[lindex $found 0] * 1e9}] [expr {[lindex $found 1] * 1e9}]]
    }
    foreach line $lines {
        puts "$name $line"
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {pulse::main $argv} message]} {
        puts stderr "pulse_check.tcl: $message"
        exit 1
    }
}
