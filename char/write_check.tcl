# ----------------------------------------------------------------------
# write_check.tcl  Checks the macro Liberty's write setup and hold in ngspice
# ----------------------------------------------------------------------
#
# Usage: tclsh char/write_check.tcl SLICE MACRO WORK LIBERTY ...
#
# SLICE and MACRO are the extracted sumac_lf__rf16x1 and
# sumac_lf__rf16x16, with the row cells' extracted netlists beside
# SLICE. For each Liberty the check gives the slice the macro's extra
# loads at the Liberty's corner (char/loads.tcl) and writes five decks
# of its own, apart from the characteriser's, with PWL sources and one
# transient each. Each deck writes a 1 over a 0 with each moving input
# 20 ps inside what the Liberty allows for its own edge, at the slews of
# its table.
#
#   WA hold        WA0 rises after CLK, taking WA from word 8 to word 9
#   WA hold apart  WA0 falls and WA1 rises after CLK, taking WA from
#                  word 13 to word 14
#   WA setup apart WA0 rises and WA1 falls before CLK, taking WA from
#                  word 14 to word 13
#   WE setup       WE rises before CLK, writing word 3
#   WE hold        WE falls after CLK, writing word 3
#
# Every word holds 0 and the write driver holds 0 when the run starts,
# so a write whose driver is not clocked leaves the target at 0. Each
# deck reads the storage node of every word 1.5 ns after CLK falls. The
# target must hold 1 and every other word 0, each within 10% of its
# rail. Sourced by the tests, the file only defines its procedures.

set write_check_here [file dirname [file normalize [info script]]]
foreach part {loads register pulse_check} {
    source [file join $write_check_here $part.tcl]
}
source [file join [file dirname $write_check_here] macro params.tcl]

namespace eval write {
    variable margin   2e-11
    variable start    2.5e-9
    variable half     5e-9
    variable after    1.5e-9
    variable load     1e-14
    variable step     [expr {pow(2, -34)}]
    variable jobs     4
    variable words    16
    variable slice    sumac_lf__rf16x1
    variable macro    sumac_lf__rf16x16

    # each case: the pin, its timing type, the target and the other
    # word, which WA leaves for the target in a setup and for which it
    # leaves the target in a hold
    variable cases {
        {WA hold}        {pin WA table hold_rising  target 8  other 9}
        {WA hold apart}  {pin WA table hold_rising  target 13 other 14}
        {WA setup apart} {pin WA table setup_rising target 13 other 14}
        {WE setup}       {pin WE table setup_rising target 3  other 3}
        {WE hold}        {pin WE table hold_rising  target 3  other 3}
    }
}

# ---------------- Cases ----------------

# moves: the moving inputs of a case, each {input direction}. WE rises
# into a setup and falls out of a hold, and each WA bit that differs
# between the target and the other word moves between them.
proc write::moves {name} {
    variable cases
    set case [dict get $cases $name]
    dict with case {}
    set setup [expr {$table eq "setup_rising"}]
    if {$pin eq "WE"} {
        return [list [list WE [expr {$setup ? "rise" : "fall"}]]]
    }
    set moves {}
    for {set bit 0} {$bit < 4} {incr bit} {
        set level [expr {($target >> $bit) & 1}]
        if {$level != (($other >> $bit) & 1)} {
            lappend moves [list WA$bit [expr {$level == $setup ? "rise" : "fall"}]]
        }
    }
    return $moves
}

# described: the moving inputs of a case with their offsets in ns, from
# a dict of direction and {offset ramp}
proc write::described {name timing} {
    join [lmap move [moves $name] {
        lassign $move input direction
        format "%s %s %.4f ns" $input $direction [expr {[lindex [dict get $timing $direction] 0] * 1e9}]
    }] ", "
}

# ---------------- Liberty ----------------

# constraint: one constraint of the cell's pin or bus against CLK, as
# {value clock_slew pin_slew} in s at the middle of its table
proc write::constraint {library pin type edge} {
    set cells [liberty::children $library cell]
    if {[llength $cells] != 1} {
        error "[liberty::where $library] holds [llength $cells] cells, not one"
    }
    set cell [lindex $cells 0]
    set groups [concat [liberty::children $cell pin $pin] [liberty::children $cell bus $pin]]
    if {[llength $groups] != 1} {
        error "[liberty::where $cell] has [llength $groups] pins or buses '$pin', not one"
    }
    set timings [liberty::timings [lindex $groups 0] CLK $type]
    if {[llength $timings] != 1} {
        error "[liberty::where [lindex $groups 0]] has [llength $timings] $type groups against CLK, not one"
    }
    set centre [liberty::centre [liberty::table [lindex $timings 0] $edge]]
    foreach axis {x y} {
        if {[dict get $centre $axis] eq ""} {
            error "[liberty::where [lindex $timings 0]]: $edge has no index of both slews"
        }
    }
    set unit [liberty::unit $library time]
    lmap key {value x y} {expr {[dict get $centre $key] * $unit}}
}

# timing: the {offset ramp} in s of each moving direction of a case,
# each edge's constraint and margin, and CLK's ramp, as {timing ramp};
# CLK must take one slew in every edge's table
proc write::timing {library name} {
    variable cases
    variable margin
    set fields [dict get $cases $name]
    set timing [dict create]
    set clock_slews {}
    foreach move [moves $name] {
        set direction [lindex $move 1]
        lassign [constraint $library [dict get $fields pin] [dict get $fields table] ${direction}_constraint] \
            value clock_slew pin_slew
        dict set timing $direction [list [expr {$value + $margin}] [expr {$pin_slew / 0.6}]]
        lappend clock_slews $clock_slew
    }
    if {[llength [lsort -unique -real $clock_slews]] != 1} {
        error "[liberty::where $library]: the edges of case '$name' take CLK at slews [join $clock_slews { and }] s"
    }
    list $timing [expr {[lindex $clock_slews 0] / 0.6}]
}

# ---------------- Decks ----------------

# deck: the text of one case's deck. timing holds {offset ramp} of each
# moving direction, the offset in s after CLK's middle for a hold and
# before it for a setup.
proc write::deck {title models netlist corner name timing clock_ramp} {
    variable cases
    variable start
    variable half
    variable after
    variable load
    variable step
    variable words
    set case [dict get $cases $name]
    dict with case {}
    set vdd    [dict get $corner vdd]
    set middle [expr {$start + $clock_ramp / 2}]
    set fall   [expr {$start + $half}]
    set judge  [expr {$fall + $clock_ramp + $after}]
    set lines [list "* $title" ".lib \"$models\" [dict get $corner process]" ".include \"$netlist\"" \
        ".temp [dict get $corner temp]" ".options nopage" "VVPWR VPWR 0 $vdd" "VVGND VGND 0 0" \
        [pulse::source CLK [concat [pulse::step 0 $start $clock_ramp $vdd 1] \
            $fall $vdd [expr {$fall + $clock_ramp}] 0]] \
        "VWD0 WD0 0 $vdd"]
    set moved [dict create]
    foreach move [moves $name] {
        lassign $move input direction
        lassign [dict get $timing $direction] offset ramp
        set at [expr {($table eq "hold_rising" ? $middle + $offset : $middle - $offset) - $ramp / 2}]
        set rising [expr {$direction eq "rise"}]
        dict set moved $input [pulse::source $input [pulse::step [expr {!$rising}] $at $ramp $vdd $rising]]
    }
    lappend lines [expr {[dict exists $moved WE] ? [dict get $moved WE] : "VWE WE 0 $vdd"}]
    for {set bit 0} {$bit < 4} {incr bit} {
        set level [expr {($target >> $bit) & 1}]
        if {[dict exists $moved WA$bit]} {
            lappend lines [dict get $moved WA$bit]
        } else {
            lappend lines "VWA$bit WA$bit 0 [expr {$level ? $vdd : 0}]"
        }
        lappend lines "VRA$bit RA$bit 0 [expr {$level ? $vdd : 0}]"
    }
    lappend lines "CRD0 RD0 0 [deck::number $load]"
    for {set word 0} {$word < $words} {incr word} {
        lappend lines ".ic v(stored_${word}_0)=0 v(xlatch_${word}_0_s)=$vdd"
    }
    lappend lines ".ic v(xwrite_0_qs)=0 v(xwrite_0_ss)=$vdd"
    lappend lines ".control" "set noaskquit" \
        "tran [deck::exact $step] [deck::number [expr {$judge + 1e-10}]]"
    for {set word 0} {$word < $words} {incr word} {
        lappend lines [deck::value_at word_$word stored_${word}_0 $judge] [deck::report "word $word" word_$word]
    }
    lappend lines "quit" ".endc" ".end"
    join $lines "\n"
}

# ---------------- Verdict ----------------

# verdict: the line to print for one case's results, or an error that
# names every word off its expected rail
proc write::verdict {results name timing vdd context} {
    variable cases
    variable words
    set target [dict get $cases $name target]
    set wrong {}
    for {set word 0} {$word < $words} {incr word} {
        set level [deck::result $results "word $word" $context]
        set rail [expr {$word == $target}]
        if {![pulse::right $level $rail $vdd]} {
            lappend wrong [format "word %d at %.3f V" $word $level]
        }
    }
    set moved "$name, [described $name $timing]"
    if {[llength $wrong]} {
        error "$context: $moved, the Liberty's with 20 ps to spare, loses the write of word $target: [join $wrong {, }]"
    }
    return "$moved writes word $target and leaves every other word"
}

# ---------------- Command ----------------

# run: the check of the given Liberty files; the lines to print, or an
# error that holds every failing case
proc write::run {slice_path macro_path work paths} {
    variable cases
    variable jobs
    variable slice
    variable macro
    if {![llength $paths]} {
        error "usage: tclsh char/write_check.tcl SLICE MACRO WORK LIBERTY ..."
    }
    set root   [file dirname $::write_check_here]
    set models [corner::models]
    set sources [loads::sources $slice_path $slice $macro_path $macro [file join $root cells] \
        $macro::words $macro::groups [macro::bits $macro] $macro::drivers]
    set names [register::names [dict get $sources slice ports]]
    set work [file normalize $work]
    set folders {}
    set decks {}
    foreach path $paths {
        set library [liberty::read $path]
        if {![regexp {__([a-z]{2}_n?[0-9]+C_[0-9]v[0-9]+)$} [liberty::name $library] -> name]} {
            error "$path: library [liberty::name $library] names no corner"
        }
        set corner [corner::parse $name]
        set cell_library [liberty::read [file join $root lib sumac_lf__[loads::library_corner $corner].lib]]
        set netlist [file join $work $name $slice.spice]
        file mkdir [file dirname $netlist]
        set channel [open $netlist w]
        puts $channel [loads::flatten $slice_path $slice $names [loads::corner_loads $sources $cell_library]]
        close $channel
        foreach case [dict keys $cases] {
            lassign [timing $library $case] timing clock_ramp
            set folder [file join $work $name [string map {" " _} $case]]
            pool::folder $folder [deck "$case, [described $case $timing], from $path,\
                written by char/write_check.tcl" $models $netlist $corner $case $timing $clock_ramp]
            lappend folders $folder
            lappend decks $folder $name $case $timing [dict get $corner vdd]
        }
    }
    set runs [pool::run $folders $jobs]
    set lines {}
    set failures {}
    foreach {folder name case timing vdd} $decks {
        set context "$name, deck [file join $folder deck.sp]"
        lassign [dict get $runs $folder] seconds message
        if {$message ne ""} {
            lappend failures "$context: $message"
        } elseif {[catch {verdict [deck::parse [file join $folder run.log] $context] $case $timing $vdd \
                $context} line]} {
            lappend failures $line
        } else {
            lappend lines "$name $line"
        }
    }
    if {[llength $failures]} {
        error [join [concat $lines $failures] "\n"]
    }
    return $lines
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] < 4} {
        puts stderr "write_check.tcl: usage: tclsh char/write_check.tcl SLICE MACRO WORK LIBERTY ..."
        exit 1
    }
    if {[catch {write::run {*}[lrange $argv 0 2] [lrange $argv 3 end]} result]} {
        puts stderr "write_check.tcl: $result"
        exit 1
    }
    puts [join $result "\n"]
}
