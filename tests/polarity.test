# ----------------------------------------------------------------------
# polarity.test  Four inversions from WD to RD, from the Liberty
# ----------------------------------------------------------------------
#
# Architecture section 5.1 counts four inversions from WD to RD: the
# write driver, the storage latch, the read select and the output
# buffer, which is not built yet and stands here as an inverter. Each
# stage's function is read from the tt Liberty and applied in turn to
# both levels of WD, which must come back unchanged (design review
# finding 1).

package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tools liberty.tcl]
set polarity_scratch [file join $root build tests polarity]
file delete -force $polarity_scratch
file mkdir $polarity_scratch

# ---------------- A Liberty function on given pin levels ----------------

namespace eval polarity {}

# evaluate: a function of '!', '&', '|', parentheses and pin names, on
# a dictionary of pin levels; a name it lacks is an error
proc polarity::evaluate {function levels} {
    set text [string map {" " "" "*" "&" "+" "|"} $function]
    if {![regexp {^[A-Za-z0-9_!&|()]+$} $text]} {
        error "function '$function' holds a character this reader does not take"
    }
    set expression ""
    foreach token [regexp -all -inline {[A-Za-z_][A-Za-z0-9_]*|[!&|()]} $text] {
        if {[regexp {^[A-Za-z_]} $token]} {
            if {![dict exists $levels $token]} {
                error "function names '$token', which has no level"
            }
            append expression [dict get $levels $token]
        } else {
            append expression [string map {& " && " | " || "} $token]
        }
    }
    expr "($expression) ? 1 : 0"
}

# stage: the output level of one cell's output pin for its input's
# level, a storage cell's internal state taken to be its data
proc polarity::stage {library cell output input level} {
    set group [liberty::cell $library $cell]
    set levels [dict create $input $level]
    foreach kind {latch ff} {
        foreach storage [liberty::children $group $kind] {
            set data [liberty::attribute $storage [expr {$kind eq "ff" ? "next_state" : "data_in"}]]
            set stored [evaluate $data $levels]
            lassign [dict get $storage arguments] state inverse
            dict set levels $state $stored
            dict set levels $inverse [expr {!$stored}]
        }
    }
    evaluate [liberty::attribute [liberty::pin $group $output] function] $levels
}

# chain: RD for WD through the three cells and the output inverter
proc polarity::chain {library level} {
    set bitline [stage $library sumac_lf__writedrv_2 Q_N D $level]
    set stored  [stage $library sumac_lf__latch_1 Q_N D $bitline]
    set read    [stage $library sumac_lf__readsel_1 Z A $stored]
    expr {!$read}
}

# ---------------- The committed Liberty ----------------

set polarity_file [file join $root lib sumac_lf__tt_025C_1v80.lib]
set polarity_text [read [set channel [open $polarity_file]]]
close $channel

test polarity-chain "WD comes back as RD through four inversions, both levels" -body {
    set library [liberty::read $polarity_file]
    list [polarity::chain $library 0] [polarity::chain $library 1]
} -result {0 1}

# ---------------- One function inverted must fail ----------------

# inverted: the committed text with one cell's output function swapped
proc polarity::inverted {text cell from to} {
    set start [string first "cell (\"$cell\")" $text]
    set at [string first "function : \"$from\";" $text $start]
    if {$start < 0 || $at < 0} {
        error "no function '$from' in $cell"
    }
    string replace $text $at [expr {$at + [string length "function : \"$from\";"] - 1}] "function : \"$to\";"
}

foreach {cell from to} {
    sumac_lf__writedrv_2 IQ_N IQ
    sumac_lf__latch_1    IQ_N IQ
    sumac_lf__readsel_1  !A   A
} {
    test polarity-inverted-$cell "the chain breaks when $cell's function is inverted" -body {
        set library [liberty::parse [polarity::inverted $polarity_text $cell $from $to]]
        list [polarity::chain $library 0] [polarity::chain $library 1]
    } -result {1 0}
}

# ---------------- The function reader ----------------

test polarity-evaluate "negation, and, or and parentheses" -body {
    list [polarity::evaluate "!(A&B)|C" {A 1 B 1 C 0}] [polarity::evaluate "A*B+!C" {A 0 B 1 C 0}]
} -result {0 1}

test polarity-unknown-pin "a function naming a pin with no level fails" -body {
    polarity::evaluate "!X" {A 1}
} -returnCodes error -result "function names 'X', which has no level"

test polarity-garbled "a function with a character the reader does not take fails" -body {
    polarity::evaluate "A ^ B" {A 1 B 0}
} -returnCodes error -match glob -result "function 'A ^ B' holds a character*"

cleanupTests
