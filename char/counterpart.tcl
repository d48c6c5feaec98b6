# ----------------------------------------------------------------------
# counterpart.tcl  Kit counterparts of the cells, on the same decks
# ----------------------------------------------------------------------
#
# A cell's plan names its kit counterpart under the key counterpart,
# with the counterpart's ports, its pin of each role of the kind, and
# its storage node. The counterpart is characterised by the same decks
# as the cell, at the middle grid point of the cell's tables only, so
# that the datasheet can set the two side by side on one model set.
#
# One delay of each counterpart is compared with the kit's Liberty at
# the same point. The kit's Liberty comes from the kit's own models and
# method, so the two differ by the model sets as well as by any fault.
# The bound of 35% allows for that difference and still catches a
# factor of two, or a rise and fall swapped on a cell whose two edges
# differ by more than the bound. The kit's two ngspice model files
# alone differ by 10 to 18% in delay, and einvp_1's A to Z rise at tt
# and 122.5 ps, 6.32 fF is 185 ps on the combined models and 173 ps on
# libs.tech/ngspice in plain decks of the kit's own netlist, against
# 142 ps in the kit's Liberty.

namespace eval counterpart {
    variable bound 0.35
}

# ---------------- Plans ----------------

# library: the kit library of a counterpart's name, LIBRARY__CELL, which
# the kit must hold
proc counterpart::library {name} {
    global env
    if {![regexp {^([a-z0-9_]+?)__[a-z0-9_]+$} $name -> library]} {
        error "counterpart '$name' is not named LIBRARY__CELL"
    }
    set folder [file join $env(PDK_ROOT) $env(PDK) libs.ref $library]
    if {![file isdirectory $folder]} {
        error "counterpart '$name': the kit $env(PDK) has no library '$library'"
    }
    return [list $library $folder]
}

# size: the width and height of a counterpart from the kit's LEF
proc counterpart::size {name} {
    lassign [library $name] library folder
    set lef [file join $folder lef $library.lef]
    if {![file isfile $lef]} {
        error "counterpart '$name': no LEF $lef"
    }
    set channel [open $lef]
    set text [read $channel]
    close $channel
    if {![regexp -indices -line "^\\s*MACRO\\s+$name\\s*\$" $text found]} {
        error "counterpart '$name': the kit's library $library has no such cell"
    }
    if {![regexp -start [lindex $found 1] {\n\s*SIZE\s+([0-9.]+)\s+BY\s+([0-9.]+)} $text -> width height]} {
        error "counterpart '$name': the kit's LEF gives no SIZE"
    }
    return [list $width $height]
}

# middle: the middle point of an index, as a list of one
proc counterpart::middle {index} {
    list [lindex $index [expr {([llength $index] - 1) / 2}]]
}

# plan: the counterpart's name and plan from a cell's plan
proc counterpart::plan {cell plan} {
    if {![dict exists $plan counterpart]} {
        error "$cell: the plan names no counterpart"
    }
    set given [dict get $plan counterpart]
    if {![dict exists $given cell]} {
        error "$cell: the plan's counterpart has no cell"
    }
    set name [dict get $given cell]
    size $name
    set result [dict create kind [dict get $plan kind]]
    dict for {key value} $given {
        if {$key ne "cell"} {
            dict set result $key $value
        }
    }
    foreach key {slews loads constraint_slews} {
        if {[dict exists $plan $key]} {
            dict set result $key [middle [dict get $plan $key]]
        }
    }
    if {[dict exists $plan constraint_load]} {
        dict set result constraint_load [dict get $plan constraint_load]
    }
    return [list $name $result]
}

# ---------------- Check against the kit's Liberty ----------------

# arc: the pins of the delay compared for a kind, related and output
proc counterpart::arc {plan} {
    switch -- [dict get $plan kind] {
        latch      {return [list [dict get $plan data] [dict get $plan output] combinational]}
        clock_gate {return [list [dict get $plan clock] [dict get $plan output] combinational]}
        three_state {return [list [dict get $plan data] [dict get $plan output] combinational]}
        flip_flop   {return [list [dict get $plan clock] [dict get $plan output] rising_edge]}
    }
    error "kind '[dict get $plan kind]' has no compared arc"
}

# compare: {relative within} of a delay against the kit's figure
proc counterpart::compare {ours kit} {
    variable bound
    if {$kit <= 0} {
        error "the kit's delay $kit is not positive"
    }
    set relative [expr {$ours / $kit - 1}]
    list $relative [expr {abs($relative) <= $bound}]
}

# check: rise and fall of the compared arc at our single grid point,
# against the kit's tables read at the same slew and load; returns the
# lines of a report, and fails naming any edge beyond the bound
proc counterpart::check {name plan ours kit context} {
    variable bound
    lassign [arc $plan] related output type
    set mine  [lindex [liberty::timings [liberty::pin [liberty::cell $ours $name] $output] $related $type] 0]
    set found [liberty::timings [liberty::pin [liberty::cell $kit $name] $output] $related $type]
    if {[llength $found] != 1} {
        error "$context: the kit's Liberty has [llength $found] $type arcs from $related to $output, not one"
    }
    set theirs [lindex $found 0]
    set lines {}
    set failures {}
    foreach table {cell_rise cell_fall} {
        set point  [liberty::centre [liberty::table $mine $table]]
        set value  [dict get $point value]
        set other  [liberty::interpolate [liberty::table $theirs $table] [dict get $point x] [dict get $point y]]
        lassign [compare $value $other] relative within
        set text "$name $related to $output $table at [dict get $point x] ns, [dict get $point y] pF:\
            [format %.4f $value] ns on the sumac_lf decks, [format %.4f $other] ns in the kit's Liberty,\
            [format %+.1f [expr {$relative * 100}]]%"
        lappend lines $text
        if {!$within} {
            lappend failures "$text, beyond [format %.0f [expr {$bound * 100}]]%"
        }
    }
    if {[llength $failures]} {
        error "$context: [join $failures "\n"]"
    }
    return $lines
}
