# ----------------------------------------------------------------------
# model.tcl  Behavioural model of the slice under the read-back stimulus
# ----------------------------------------------------------------------
#
# Runs a sequence from stimulus::sequence through a cycle-level model
# of the slice and returns RD at each sample. The words power up
# unknown, written x. Three variants are modelled.
#
#   clean    always @(posedge CLK) if (WE) mem[WA] <= WD, RD = mem[RA]
#   bypass   the word gate's enable latch removed, as below
#   swap     the read selects of words 4 and 5 taken from each other's row
#
# With the enable latch removed, each gate's clock output follows CLK
# AND GATE, for the data gate, the group gates and the word gates. In
# the poisoned part of the CLK-high phase, from 0.4 ns after the edge
# to the falling edge, a poison with WE high opens the word at the
# poisoned WA, which takes the write bitline. The bitline keeps the
# word written at the edge if WE was high in the window, since the
# data gate's clock was high already. Otherwise the data gate's clock
# rises with WE and the write drivers capture the poisoned WD.

namespace eval slice_model {
    variable variants {clean bypass swap}
    variable swapped  {4 5 5 4}
}

# address: the word that a read of RA reaches in a variant
proc slice_model::address {variant ra} {
    variable swapped
    if {$variant eq "swap" && [dict exists $swapped $ra]} {
        return [dict get $swapped $ra]
    }
    return $ra
}

# ra: the read address at a time, from the sequence's steps
proc slice_model::ra {steps time} {
    set word ""
    foreach step $steps {
        if {[lindex $step 0] > $time} {
            break
        }
        set word [lindex $step 1]
    }
    if {$word eq ""} {
        error "slice_model: no read address at $time ns"
    }
    return $word
}

# run: RD at each sample of the sequence, MSB first, x where unknown
proc slice_model::run {sequence variant} {
    variable variants
    if {$variant ni $variants} {
        error "slice_model: unknown variant '$variant', one of [join $variants {, }]"
    }
    stimulus::check_sequence $sequence
    set hold  $::stimulus::hold
    set steps [dict get $sequence steps]
    set mem   [dict create]
    for {set word 0} {$word < $::stimulus::words} {incr word} {
        dict set mem $word [string repeat x [dict get $sequence bits]]
    }

    # events in time order, writes at an edge before its poison
    set events {}
    foreach cycle [dict get $sequence cycles] {
        set edge [dict get $cycle edge]
        lappend events [list $edge 0 edge $cycle]
        if {$variant eq "bypass"} {
            lappend events [list [expr {$edge + $hold}] 1 poison $cycle]
        }
    }
    foreach sample [dict get $sequence samples] {
        lappend events [list [dict get $sample time] 2 sample $sample]
    }
    set events [lsort -real -index 0 [lsort -integer -index 1 $events]]

    set read {}
    foreach event $events {
        lassign $event time order kind item
        switch $kind {
            edge {
                set window [dict get $item window]
                if {[dict get $window we]} {
                    dict set mem [dict get $window wa] [dict get $window wd]
                }
            }
            poison {
                set window [dict get $item window]
                set poison [dict get $item poison]
                if {[dict get $poison we]} {
                    set bitline [expr {[dict get $window we] ? [dict get $window wd] : [dict get $poison wd]}]
                    dict set mem [dict get $poison wa] $bitline
                }
            }
            sample {
                lappend read [dict get $mem [address $variant [ra $steps $time]]]
            }
        }
    }
    return $read
}

# count: errors (known bits that differ), unknown bits and samples
proc slice_model::count {sequence variant} {
    set errors  0
    set unknown 0
    foreach sample [dict get $sequence samples] value [run $sequence $variant] {
        set expected [dict get $sample expected]
        foreach got [split $value ""] want [split $expected ""] {
            if {$got eq "x"} {
                incr unknown
            } elseif {$got ne $want} {
                incr errors
            }
        }
    }
    dict create errors $errors unknown $unknown samples [llength [dict get $sequence samples]]
}
