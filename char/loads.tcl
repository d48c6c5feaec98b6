# ----------------------------------------------------------------------
# loads.tcl  The macro's extra loads on the slice's nets
# ----------------------------------------------------------------------
#
# The slice sumac_lf__rf16x1 holds every word and the whole periphery
# but one bit column. Each net that in the macro reaches all sixteen
# columns gets, in the slice's decks, a grounded capacitor equal to the
# macro's extra load: the net's extracted capacitance in the macro less
# that in the slice, plus the input pins of the cells that the slice
# lacks, less those pins' own wire, which the macro's extraction holds.
# A net's extracted capacitance is the sum of every capacitor with one
# end on it, coupling capacitors counted as if grounded.

namespace eval loads {
    variable number  {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$}
    # the cell pins that the slice lacks on the nets of the plan
    variable lacking {sumac_lf__readsel_1 S sumac_lf__readsel_1 S_N sumac_lf__latch_1 GATE
                      sumac_lf__latch_1 GATE_N sumac_lf__writedrv_2 CLK}
}

# ---------------- Netlists ----------------

# read: one subcircuit of a netlist as a dict of its ports, the summed
# capacitance of each net in farads, and its devices as {drain gate
# source bulk model}; any line that is not a comment, a subcircuit
# bound, a device or a capacitor is refused
proc loads::read {path design} {
    variable number
    if {![file isfile $path]} {
        error "loads: no netlist $path"
    }
    set channel [open $path]
    set text [::read $channel]
    close $channel
    set inside 0
    set found 0
    set ports {}
    set capacitance [dict create]
    set devices {}
    set count 0
    foreach line [split $text "\n"] {
        incr count
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "*"} {
            continue
        }
        set words [regexp -all -inline {\S+} $line]
        set head  [string tolower [lindex $words 0]]
        if {$head eq ".subckt"} {
            if {[lindex $words 1] eq $design} {
                set inside 1
                set found 1
                set ports [lrange $words 2 end]
            }
            continue
        }
        if {$head eq ".ends"} {
            if {$inside} {
                set inside 0
                set found 2
            }
            continue
        }
        if {!$inside} {
            continue
        }
        switch -glob -- $head {
            c* {
                lassign $words name first second value
                if {[llength $words] != 4 || ![regexp $number $value]} {
                    error "loads: $path:$count: unparsed capacitor '$line'"
                }
                foreach net [list $first $second] {
                    set before [expr {[dict exists $capacitance $net] ? [dict get $capacitance $net] : 0.0}]
                    dict set capacitance $net [expr {$before + $value}]
                }
            }
            x* {
                if {[llength $words] < 6} {
                    error "loads: $path:$count: unparsed device '$line'"
                }
                set multiple 1
                foreach word [lrange $words 6 end] {
                    if {[regexp -nocase {^m=([0-9]+)$} $word -> multiple]} {
                        break
                    }
                }
                for {set k 0} {$k < $multiple} {incr k} {
                    lappend devices [lrange $words 1 5]
                }
            }
            default {
                error "loads: $path:$count: unparsed line '$line'"
            }
        }
    }
    if {$found == 0} {
        error "loads: $path holds no subcircuit $design"
    }
    if {$found == 1} {
        error "loads: $path: subcircuit $design has no .ends"
    }
    if {![llength $devices]} {
        error "loads: $path: subcircuit $design holds no device"
    }
    return [dict create path $path ports $ports capacitance $capacitance devices $devices]
}

# wire: a net's summed capacitance in farads; the net must exist
proc loads::wire {netlist net} {
    set capacitance [dict get $netlist capacitance]
    if {![dict exists $capacitance $net]} {
        error "loads: [dict get $netlist path] has no capacitance on net $net"
    }
    return [dict get $capacitance $net]
}

# gated: the devices whose gate is the net
proc loads::gated {netlist net} {
    set count 0
    foreach device [dict get $netlist devices] {
        if {[lindex $device 1] eq $net} {
            incr count
        }
    }
    return $count
}

# ---------------- Write clocks of the slice ----------------

# pulled_up: nets that a pfet gated by the net pulls up from the supply
proc loads::pulled_up {netlist net supply} {
    set found {}
    foreach device [dict get $netlist devices] {
        lassign $device drain gate source bulk model
        if {$gate ne $net || ![string match *pfet* $model]} {
            continue
        }
        foreach {end other} [list $drain $source $source $drain] {
            if {$end eq $supply && $other ne $supply && $other ni $found} {
                lappend found $other
            }
        }
    }
    return $found
}

# passed: nets joined to the net through the channel of any device
proc loads::passed {netlist net} {
    set found {}
    foreach device [dict get $netlist devices] {
        lassign $device drain gate source
        if {$drain eq $net && $source ni $found} {
            lappend found $source
        }
        if {$source eq $net && $drain ni $found} {
            lappend found $drain
        }
    }
    return $found
}

# write_clocks: the GCLK nets of the data gates, the word gates whose
# latch takes the enable from the net enable and whose NAND takes the
# clock. A gate's NAND pulls GCLK_N up from the clock and from its
# latch node, and its output inverter pulls GCLK up from GCLK_N.
proc loads::write_clocks {netlist clock enable supply} {
    set latched [passed $netlist $enable]
    set found {}
    foreach gclk_n [pulled_up $netlist $clock $supply] {
        set inputs {}
        foreach device [dict get $netlist devices] {
            lassign $device drain gate source bulk model
            if {[string match *pfet* $model] && $gate ne $clock &&
                (($drain eq $gclk_n && $source eq $supply) || ($source eq $gclk_n && $drain eq $supply))} {
                lappend inputs $gate
            }
        }
        if {![llength $inputs] || [lindex $inputs 0] ni $latched} {
            continue
        }
        foreach gclk [pulled_up $netlist $gclk_n $supply] {
            if {$gclk ni $found} {
                lappend found $gclk
            }
        }
    }
    return $found
}

# position: the x of an unlabelled net that signoff extract names by
# where it lies, as net_41_615_2_955 at x 41.615
proc loads::position {net} {
    if {![regexp {^net_([0-9]+)_([0-9]+)_[0-9]+_[0-9]+$} $net -> whole fraction]} {
        error "loads: net '$net' is not named by its position as net_X_XXX_Y_YYY"
    }
    return [expr "$whole.$fraction"]
}

# slice_write_clocks: the slice's write clock net of each group, as a
# list by group. The slice labels write_clock_0 only, and the others
# are unlabelled data gate outputs taken left to right, as the tiler
# places the groups.
proc loads::slice_write_clocks {netlist groups} {
    set nets [write_clocks $netlist CLK WE VPWR]
    if {"write_clock_0" ni $nets} {
        error "loads: [dict get $netlist path]: write_clock_0 is not the output of a data gate"
    }
    set others [lsearch -all -inline -not -exact $nets write_clock_0]
    if {[llength $others] != $groups - 1} {
        error "loads: [dict get $netlist path]: [llength $nets] data gate outputs, not $groups"
    }
    set order [lsort -real -index 1 [lmap net $others {list $net [position $net]}]]
    return [list write_clock_0 {*}[lmap item $order {lindex $item 0}]]
}

# ---------------- Cells and pins ----------------

# pin_gates: the devices that a cell pin drives in its schematic
proc loads::pin_gates {schematic cell pin} {
    gated [read $schematic $cell] $pin
}

# pin_capacitance: a pin's capacitance in pF from the cell Liberty
proc loads::pin_capacitance {library cell pin} {
    set value [liberty::attribute [liberty::pin [liberty::cell $library $cell] $pin] capacitance]
    if {![string is double -strict $value] || $value <= 0} {
        error "loads: $cell pin $pin has capacitance '$value'"
    }
    return $value
}

# pin_share: the part in pF of a pin's Liberty capacitance that the
# macro's extracted net lacks. The Liberty figure is the charge into
# the pin of the extracted cell, its gates and its own wire, and the
# macro's extraction already holds that wire, so the cell's extracted
# wire on the pin is taken off.
proc loads::pin_share {library cell pin netlist} {
    set share [expr {[pin_capacitance $library $cell $pin] - [wire $netlist $pin] * 1e12}]
    if {$share <= 0} {
        error "loads: $cell pin $pin has no more capacitance in Liberty than its own extracted wire"
    }
    return $share
}

# ---------------- Extra loads ----------------

# plan: the nets that reach every column, one row each of the macro's
# net, the slice's net, the cell and pin of the loads that the slice
# lacks and how many of them it lacks
proc loads::plan {slice_clocks words groups bits drivers} {
    set rows {}
    set missing [expr {$bits - 1}]
    for {set word 0} {$word < $words} {incr word} {
        foreach {net cell pin} [list select_$word       sumac_lf__readsel_1 S \
                                     select_n_$word     sumac_lf__readsel_1 S_N \
                                     word_clock_$word   sumac_lf__latch_1   GATE \
                                     word_clock_n_$word sumac_lf__latch_1   GATE_N] {
            lappend rows [list $net $net $cell $pin $missing]
        }
    }
    set per_group [expr {$drivers / $groups}]
    for {set group 1} {$group < $groups} {incr group} {
        lappend rows [list write_clock_$group [lindex $slice_clocks $group] sumac_lf__writedrv_2 CLK $per_group]
    }
    return $rows
}

# extra: each row of the plan with the macro's and the slice's wire in
# fF, the pins' share in fF and the extra load in fF; pins holds each
# pin's share in pF (pin_share). The difference of
# the gates that the net drives in the two netlists must be the lacking
# cells' gates, and the extra load may not be negative.
proc loads::extra {slice macro rows pins gates} {
    set result {}
    foreach row $rows {
        lassign $row macro_net slice_net cell pin count
        set macro_wire [expr {[wire $macro $macro_net] * 1e15}]
        set slice_wire [expr {[wire $slice $slice_net] * 1e15}]
        set expected [expr {$count * [dict get $gates $cell,$pin]}]
        set found [expr {[gated $macro $macro_net] - [gated $slice $slice_net]}]
        if {$found != $expected} {
            error "loads: net $macro_net drives $found more gates in the macro than $slice_net in the slice, not the $expected of $count $cell pins $pin"
        }
        set pin_share [expr {$count * [dict get $pins $cell,$pin] * 1e3}]
        set load [expr {$macro_wire - $slice_wire + $pin_share}]
        if {$load < 0} {
            error "loads: net $macro_net gets a negative extra load of [format %.3f $load] fF"
        }
        lappend result [list $macro_net $slice_net $macro_wire $slice_wire $pin_share $load]
    }
    return $result
}

# ---------------- Slice with the macro's loads ----------------

# sources: what every corner's extra loads rest on, as a dict of the
# extracted slice and macro, the plan, the gates of each lacking pin in
# its cell's schematic and each cell's extracted netlist, which stands
# beside the slice's
proc loads::sources {slice_path slice_name macro_path macro_name schematics words groups bits drivers} {
    variable lacking
    set slice [read $slice_path $slice_name]
    set macro [read $macro_path $macro_name]
    set plan  [plan [slice_write_clocks $slice $groups] $words $groups $bits $drivers]
    set gates [dict create]
    set cells [dict create]
    foreach {cell pin} $lacking {
        dict set gates $cell,$pin [pin_gates [file join $schematics $cell.spice] $cell $pin]
        dict set cells $cell [read [file join [file dirname $slice_path] $cell.spice] $cell]
    }
    dict create slice $slice macro $macro plan $plan gates $gates cells $cells
}

# library_corner: the corner of the cell Liberty that a corner's loads
# take, tt's at ff, where no cell Liberty exists
proc loads::library_corner {corner} {
    expr {[dict get $corner process] eq "ff" ? "tt_025C_1v80" : [dict get $corner name]}
}

# corner_loads: the extra loads of one corner (extra) from the pin
# capacitances of a cell Liberty
proc loads::corner_loads {sources library} {
    variable lacking
    set pins [dict create]
    foreach {cell pin} $lacking {
        dict set pins $cell,$pin [pin_share $library $cell $pin [dict get $sources cells $cell]]
    }
    extra [dict get $sources slice] [dict get $sources macro] [dict get $sources plan] $pins \
        [dict get $sources gates]
}

# ---------------- Output ----------------

# flatten: the slice's subcircuit body at the top level, with the port
# nets renamed by the map and the extra loads as grounded capacitors
proc loads::flatten {path design names loads} {
    set channel [open $path]
    set text [::read $channel]
    close $channel
    set lines [list "* $design flattened, with the macro's extra loads"]
    set inside 0
    foreach line [split $text "\n"] {
        set words [regexp -all -inline {\S+} $line]
        set head  [string tolower [lindex $words 0]]
        if {$head eq ".subckt" && [lindex $words 1] eq $design} {
            set inside 1
            continue
        }
        if {$head eq ".ends"} {
            set inside 0
            continue
        }
        if {!$inside || $head eq "" || [string index $head 0] eq "*"} {
            continue
        }
        set nodes [expr {[string match c* $head] ? 2 : 4}]
        set renamed [lindex $words 0]
        foreach word [lrange $words 1 $nodes] {
            lappend renamed [expr {[dict exists $names $word] ? [dict get $names $word] : $word}]
        }
        lappend lines [join [concat $renamed [lrange $words [expr {$nodes + 1}] end]] " "]
    }
    lappend lines "* extra loads of the macro, in fF"
    foreach row $loads {
        lassign $row macro_net slice_net macro_wire slice_wire pin_share load
        lappend lines [format "Cmacro_%s %s 0 %.4ff" $macro_net $slice_net $load]
    }
    return [join $lines "\n"]
}
