# ----------------------------------------------------------------------
# tiler.tcl  Places the register file's cells and draws their straps
# ----------------------------------------------------------------------
#
# Sourced inside Magic after layout/lib/sumac.tcl and macro/params.tcl.
# The slice and the full macro come from the one procedure tiler::build,
# which reads the bits of the design from macro/params.tcl. Coordinates
# are in um in the row frame, whose origin is the lowest rail's centre
# at the left end of the rows. Rows 0 to 3 hold the periphery and row
# 4 + w holds word w. Odd rows are flipped, so each
# row shares its lower rail with the row below. The strap tracks T1 to
# T6 and the pin positions are those of the project's tiling note.

namespace eval tiler {

    # ---------------- Rows and tracks ----------------

    variable row_height  2.72
    variable site        0.46
    variable periphery   4
    variable tracks      {T1 0.51 T2 0.85 T3 1.19 T4 1.53 T5 1.87 T6 2.21}

    # ---------------- Decoder column ----------------

    # cell origins in the word rows and the width before the first bit
    variable decoder {tap 0.00 word_gate 0.46 row_nand 6.90 row_inverter 9.20 tap_right 10.58}
    variable decoder_width 11.04
    variable bit_width     4.60
    variable group_bits    4

    # vertical met2 lines of the decoder column, at x
    variable lines_write_low  {0.72 1.18 1.64 2.10}
    variable lines_group      {2.56 3.02 3.48 3.94}
    variable lines_read_low   {5.61 6.07 6.53 6.99}
    variable lines_read_high  {7.82 8.29 8.75 9.21}

    # ---------------- Layers ----------------

    variable wire         0.14
    variable met3_wire    0.30
    variable rail         0.24

    # ---------------- Layout corner ----------------

    # The n-well overhangs the rows by 0.19 um and the lowest rail by
    # 0.24 um. Every shape is drawn shifted by this corner, so that the
    # layout starts at 0 0 and its GDS lands where a LEF placement puts it.
    variable corner       {-0.19 -0.24}

    # ---------------- Pin tracks and supply straps ----------------

    # the platform's met2 tracks in the layout, offset and pitch
    variable met2_tracks  {0.23 0.46}
    # Magic writes a pin as one rectangle grown from its label along
    # the wire, so a pin wire is as wide as the via pad it ends in
    variable pin_wire     {met2 0.26 met3 0.33}
    # met4 supply straps as wide as the platform's stripes, which takes
    # the via4 array of a met5 stripe that crosses them
    variable strap        1.60

    variable design ""
    variable bits   0
}

# ---------------- Geometry ----------------

proc tiler::row_bottom {row} {
    variable row_height
    return [expr {$row * $row_height}]
}

proc tiler::flipped {row} {
    return [expr {$row % 2 == 1}]
}

# y: a height in a row's own unflipped frame, placed in the macro
proc tiler::y {row local} {
    variable row_height
    set bottom [row_bottom $row]
    if {[flipped $row]} {
        return [expr {$bottom + $row_height - $local}]
    }
    return [expr {$bottom + $local}]
}

proc tiler::track {row name} {
    variable tracks
    if {![dict exists $tracks $name]} {
        error "unknown track '$name'"
    }
    return [y $row [dict get $tracks $name]]
}

# snap: a value on the 0.005 um grid
proc tiler::snap {value} {
    return [expr {round($value * 200.0) / 200.0}]
}

# layout_x, layout_y: a row frame coordinate in the layout, on the grid
proc tiler::layout_x {x} {
    variable corner
    return [snap [expr {$x - [lindex $corner 0]}]]
}

proc tiler::layout_y {y} {
    variable corner
    return [snap [expr {$y - [lindex $corner 1]}]]
}

proc tiler::rect {layer x1 y1 x2 y2} {
    sumac::draw $layer [layout_x [expr {min($x1, $x2)}]] [layout_y [expr {min($y1, $y2)}]] \
        [layout_x [expr {max($x1, $x2)}]] [layout_y [expr {max($y1, $y2)}]]
}

# ---------------- Wires and vias ----------------

# hline: a met1 wire on a track of a row from x1 to x2, with square ends
proc tiler::hline {row name x1 x2} {
    variable wire
    if {abs($x2 - $x1) < 0.001} {
        return
    }
    set y [track $row $name]
    set half [expr {$wire / 2.0}]
    # a short jog between two pads takes the mcon pad's height, so that
    # no notch narrower than the spacing rule opens beside it
    if {abs($x2 - $x1) <= 0.5} {
        set half 0.115
    }
    set left [expr {min($x1, $x2) - $wire / 2.0}]
    set right [expr {max($x1, $x2) + $wire / 2.0}]
    rect metal1 $left [expr {$y - $half}] $right [expr {$y + $half}]
}

# vline: a vertical wire of a layer from y1 to y2, with square ends
proc tiler::vline {layer x y1 y2} {
    variable wire
    set half [expr {$wire / 2.0}]
    set bottom [expr {min($y1, $y2) - $half}]
    set top [expr {max($y1, $y2) + $half}]
    rect $layer [expr {$x - $half}] $bottom [expr {$x + $half}] $top
}

# mcon: li1 to met1 at x on a track
proc tiler::mcon {x row name} {
    sumac::mcon [layout_x $x] [layout_y [track $row $name]]
}

# contact: a via of the tiler's own, recorded for the LEF's view
proc tiler::contact {layer x1 y1 x2 y2} {
    variable contacts
    rect $layer $x1 $y1 $x2 $y2
    lappend contacts [list $layer [layout_x $x1] [layout_y $y1] [layout_x $x2] [layout_y $y2]]
}

# via1: met1 to met2, the met1 pad long in x and the met2 pad long in y
proc tiler::via1 {x y} {
    rect metal1 [expr {$x - 0.16}] [expr {$y - 0.13}] [expr {$x + 0.16}] [expr {$y + 0.13}]
    rect metal2 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    contact via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

# via2: met2 to met3, the met2 pad long in y
proc tiler::via2 {x y} {
    rect metal2 [expr {$x - 0.14}] [expr {$y - 0.185}] [expr {$x + 0.14}] [expr {$y + 0.185}]
    rect metal3 [expr {$x - 0.165}] [expr {$y - 0.165}] [expr {$x + 0.165}] [expr {$y + 0.165}]
    contact via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}

# via3: met3 to met4 from x1 to x2 across a met3 strap at y
proc tiler::via3 {x1 x2 y} {
    contact via3 $x1 [expr {$y - 0.16}] $x2 [expr {$y + 0.16}]
}

# contacts_as_metal: each recorded via painted as its two metals.
# Magic 8.3.629 leaves contacts out of a LEF's pins and obstructions,
# so a via beside a pin would lie under neither. The LEF's shapes are
# written from this view, after the layout and its GDS are saved, and
# its antenna areas from the layout, where the vias still connect.
proc tiler::contacts_as_metal {} {
    variable contacts
    set metals {via1 {metal1 metal2} via2 {metal2 metal3} via3 {metal3 metal4}}
    foreach item $contacts {
        lassign $item layer x1 y1 x2 y2
        sumac::area $x1 $y1 $x2 $y2
        erase $layer
        foreach metal [dict get $metals $layer] {
            paint $metal
        }
    }
}

# drop: a met2 line at x from a track of a row, with its via1 there
proc tiler::drop {x row name} {
    set y [track $row $name]
    via1 $x $y
    return $y
}

# reach: extend the met2 line named KEY at x to take in height y
proc tiler::reach {key x y} {
    variable spans
    if {[info exists spans($key)]} {
        lassign $spans($key) old low high
        if {abs($old - $x) > 0.001} {
            error "line $key is at x $old, not $x"
        }
        set spans($key) [list $x [expr {min($low, $y)}] [expr {max($high, $y)}]]
    } else {
        set spans($key) [list $x $y $y]
    }
}

# reach_clock: extend a group's write clock line along a driver row to x
proc tiler::reach_clock {row group x} {
    variable clock_spans
    set key $row,$group
    if {[info exists clock_spans($key)]} {
        lassign $clock_spans($key) left right
        set clock_spans($key) [list [expr {min($left, $x)}] [expr {max($right, $x)}]]
    } else {
        set clock_spans($key) [list $x $x]
    }
}

# draw_lines: every met2 line from its lowest to its highest via, and
# every write clock line along its driver row
proc tiler::draw_lines {} {
    variable spans
    variable clock_spans
    foreach key [lsort [array names spans]] {
        lassign $spans($key) x low high
        if {$high - $low > 0.001} {
            vline metal2 $x $low $high
        }
    }
    foreach key [lsort [array names clock_spans]] {
        lassign [split $key ,] row
        lassign $clock_spans($key) left right
        hline $row T2 $left $right
    }
}

# ---------------- Instances ----------------

# place: CELL as instance NAME with its left edge at x in a row;
# mirror 1 flips it left to right
proc tiler::place {cell name x row {mirror 0}} {
    variable row_height
    set flip [flipped $row]
    set orientation [lindex {0 v h 180} [expr {$flip + 2 * $mirror}]]
    set width [cell_width $cell]
    set origin_x [expr {$mirror ? $x + $width : $x}]
    set origin_y [expr {$flip ? [row_bottom $row] + $row_height : [row_bottom $row]}]
    set ix [sumac::internal [layout_x $origin_x]]
    set iy [sumac::internal [layout_y $origin_y]]
    box values $ix $iy $ix $iy
    getcell $cell $orientation child 0 0 parent $ix $iy
    identify $name
    return $width
}

# cell_width: from the cell's LEF size, read once per cell
proc tiler::cell_width {cell} {
    variable widths
    if {![info exists widths($cell)]} {
        error "no width known for cell $cell"
    }
    return $widths($cell)
}

# pin_x: an x in a placed cell's own frame, in the macro
proc tiler::pin_x {x width local mirror} {
    return [expr {$mirror ? $x + $width - $local : $x + $local}]
}

# met2_track: the first of the platform's met2 tracks at or right of x
proc tiler::met2_track {x} {
    variable met2_tracks
    variable corner
    lassign $met2_tracks offset pitch
    set steps [expr {ceil(([layout_x $x] - $offset) / $pitch - 1e-6)}]
    return [snap [expr {$offset + $steps * $pitch + [lindex $corner 0]}]]
}

# ---------------- LEF antenna areas ----------------

# antenna_lines: each PIN's ANTENNA statements in a LEF text, by pin
proc tiler::antenna_lines {text} {
    set lines [dict create]
    set pin ""
    foreach line [split $text "\n"] {
        if {[regexp {^\s*PIN\s+(\S+)} $line -> pin]} {
            dict set lines $pin {}
        } elseif {[regexp {^\s*END\s+(\S+)} $line -> name] && $name eq $pin} {
            set pin ""
        } elseif {$pin ne "" && [regexp {^\s*ANTENNA} $line]} {
            dict lappend lines $pin $line
        }
    }
    return $lines
}

# with_antennas: a LEF text whose pins take the ANTENNA statements of
# another LEF text of the same pins, after each pin's USE line
proc tiler::with_antennas {text source} {
    set antennas [antenna_lines $source]
    set pins [antenna_lines $text]
    if {[lsort [dict keys $pins]] ne [lsort [dict keys $antennas]]} {
        error "the two LEF texts name different pins"
    }
    set out {}
    set pin ""
    foreach line [split $text "\n"] {
        if {[regexp {^\s*ANTENNA} $line]} {
            continue
        }
        if {[regexp {^\s*PIN\s+(\S+)} $line -> next]} {
            unplaced $pin $antennas
            set pin $next
        }
        lappend out $line
        if {$pin ne "" && [regexp {^\s*USE\s} $line]} {
            lappend out {*}[dict get $antennas $pin]
            set pin ""
        }
    }
    unplaced $pin $antennas
    return [join $out "\n"]
}

# unplaced: refuse a pin whose antenna statements found no USE line
proc tiler::unplaced {pin antennas} {
    if {$pin ne "" && [llength [dict get $antennas $pin]]} {
        error "pin $pin has antenna statements but no USE line"
    }
}

# ---------------- Columns ----------------

# bit_x: left edge of bit b's latch; a tap follows every group of bits
proc tiler::bit_x {bit} {
    variable decoder_width
    variable bit_width
    variable group_bits
    variable site
    return [expr {$decoder_width + $bit * $bit_width + ($bit / $group_bits) * $site}]
}

# group_taps: left edges of the taps after each group, and after a
# last group that is not full
proc tiler::group_taps {bits} {
    variable bit_width
    variable group_bits
    set taps {}
    for {set bit 0} {$bit < $bits} {incr bit} {
        if {$bit % $group_bits == $group_bits - 1 || $bit == $bits - 1} {
            lappend taps [expr {[bit_x $bit] + $bit_width}]
        }
    }
    return $taps
}

# ---------------- Word rows ----------------

proc tiler::word_row {word} {
    variable periphery
    variable decoder
    variable bits
    variable site
    variable lines_write_low
    variable lines_group
    variable lines_read_low
    variable lines_read_high
    variable group_bits
    set row [expr {$periphery + $word}]
    set low  [expr {$word % 4}]
    set high [expr {$word / 4}]
    # the read address whose select pair this row's read selects take
    set address $word
    set read_low  [expr {$address % 4}]
    set read_high [expr {$address / 4}]

    # decoder column
    place $macro::tap          tap_${row}_0          [dict get $decoder tap]          $row
    place sumac_lf__wordgate_4 word_gate_$word       [dict get $decoder word_gate]    $row
    place $macro::row_nand     row_nand_$word        [dict get $decoder row_nand]     $row
    place $macro::row_inverter row_inverter_$word    [dict get $decoder row_inverter] $row
    place $macro::tap          tap_${row}_1          [dict get $decoder tap_right]    $row

    # bits and the taps after each group
    for {set bit 0} {$bit < $bits} {incr bit} {
        place sumac_lf__latch_1   latch_${word}_$bit [bit_x $bit] $row
        place sumac_lf__readsel_1 read_${word}_$bit  [expr {[bit_x $bit] + 3.22}] $row
    }
    set index 2
    foreach x [group_taps $bits] {
        place $macro::tap tap_${row}_$index $x $row
        incr index
    }

    # word gate enable from the write predecode line, on T1
    set gate 0.72
    set line [lindex $lines_write_low $low]
    mcon $gate $row T1
    hline $row T1 $gate $line
    reach write_low_$low $line [drop $line $row T1]

    # word gate clock from the group clock line, onto the cell's T5 met1
    set line [lindex $lines_group $high]
    reach group_$high $line [drop $line $row T5]

    # row driver inputs: B down to T1 and left, A along T3 to the right
    set b_x 7.36
    set a_x 8.29
    mcon $b_x $row T3
    vline metal1 $b_x [track $row T3] [track $row T1]
    set line [lindex $lines_read_low $read_low]
    hline $row T1 $line $b_x
    reach read_low_$read_low $line [drop $line $row T1]
    mcon $a_x $row T3
    set line [lindex $lines_read_high $read_high]
    hline $row T3 $a_x $line
    reach read_high_$read_high $line [drop $line $row T3]

    # the nand's output to the inverter's input on li1
    rect locali 9.115 [y $row 1.075] 9.305 [y $row 1.325]

    # row lines from their sources to the last bit
    set last [bit_x [expr {$bits - 1}]]
    set read_last [expr {$last + 3.22}]
    mcon 5.94 $row T4
    hline $row T4 5.94 [expr {$last + 1.10}]
    hline $row T5 5.09 [expr {$last + 0.60}]
    mcon 8.42 $row T6
    hline $row T6 8.42 [expr {$read_last + 0.89}]
    mcon 9.93 $row T2
    hline $row T2 9.93 [expr {$read_last + 1.10}]

    # each bit: enable pair, storage to the read select, select pair
    for {set bit 0} {$bit < $bits} {incr bit} {
        set x [bit_x $bit]
        set read [expr {$x + 3.22}]
        rect metal1 [expr {$x + 0.90}] [y $row 1.30] [expr {$x + 1.10}] [y $row 1.47]
        mcon [expr {$x + 0.60}] $row T5
        mcon [expr {$x + 2.60}] $row T3
        mcon [expr {$x + 3.52}] $row T3
        hline $row T3 [expr {$x + 2.60}] [expr {$x + 3.52}]
        mcon [expr {$read + 1.10}] $row T2
        mcon [expr {$read + 0.89}] $row T6
        # bitline pads: the latch's D and the read select's Z
        mcon [expr {$x + 0.26}] $row T1
        reach write_bitline_$bit [expr {$x + 0.26}] [drop [expr {$x + 0.26}] $row T1]
        mcon [expr {$x + 3.86}] $row T1
        reach read_bitline_$bit [expr {$x + 3.86}] [drop [expr {$x + 3.86}] $row T1]
    }
}

# ---------------- Cell views ----------------

# read_widths: each MACRO's SIZE from LEF files, read line by line
proc tiler::read_widths {files} {
    variable widths
    foreach file $files {
        set channel [open $file]
        set name ""
        while {[gets $channel line] >= 0} {
            if {[regexp {^MACRO\s+(\S+)} $line -> found]} {
                set name $found
            } elseif {$name ne "" && [regexp {^\s*SIZE\s+([0-9.]+)\s+BY} $line -> width]} {
                set widths($name) $width
                set name ""
            }
        }
        close $channel
    }
}

# load_cells: the project's cells as their GDS, kept as read, and the
# kit's cells from its own Magic views on the search path
proc tiler::load_cells {gds_files kit_views} {
    gds readonly true
    gds rescale false
    foreach file $gds_files {
        if {![file exists $file]} {
            error "no GDS $file"
        }
        gds read $file
    }
    if {![file isdirectory $kit_views]} {
        error "no kit views in $kit_views"
    }
    addpath $kit_views
}

# ---------------- Periphery placement ----------------
#
# Row 0 holds the output inverters under their columns, row 1 the
# read_high predecoder, the group enables, the group gates and the data
# gate, row 2 the read_low predecoder and the odd bits' write drivers,
# row 3 the write_low predecoder and the even bits' drivers, mirrored.

namespace eval tiler {

    # predecoder cells by output, their x and the track that carries
    # the output to its line ("stack" puts the via over the output)
    variable predecoders {
        3 write_low  {0 0.46 T6 1 1.84 T1 2 4.14 T6 3 6.44 T5}
        2 read_low   {0 0.46 T5 2 1.84 T1 1 4.14 stack 3 6.44 T5}
        1 read_high  {0 0.46 T6 3 1.84 T5 2 4.14 T1 1 6.44 stack}
    }

    # met3 tracks of the periphery at 0.34 + 0.68 j, by input
    variable input_tracks {
        CLK 0 WE 1 WA[3] 2 WA[2] 3 RA[3] 4 RA[2] 5 RA[1] 8 RA[0] 9 WA[1] 12 WA[0] 13
    }
    # predecoder inputs and their drops at x in the decoder column
    variable predecode_inputs {
        write_low {WA[1] WA[0]} read_low {RA[1] RA[0]} read_high {RA[3] RA[2]}
    }
    variable drop_a0 9.70
    variable drop_a1 10.16

    # group clock lines on row 0's tracks, by group
    variable group_tracks {T2 T4 T5 T6}
}

proc tiler::met3_track {index} {
    return [expr {0.34 + 0.68 * $index}]
}

# riser: met2 from a via1 on a row's track up or down to a via2 on
# the met3 line of an input, whose length it records
proc tiler::riser {x row name input} {
    variable input_tracks
    variable input_ends
    set from [drop $x $row $name]
    set to [met3_track [dict get $input_tracks $input]]
    vline metal2 $x $from $to
    via2 $x $to
    if {![dict exists $input_ends $input] || [dict get $input_ends $input] < $x} {
        dict set input_ends $input $x
    }
}

# ---------------- Predecoders ----------------

# cell of each output: nor2 for 0, nor2b for 1 and 2, and2 for 3
proc tiler::predecoder {row name placements} {
    variable predecode_inputs
    variable drop_a0
    variable drop_a1
    variable input_tracks
    variable lines_write_low
    variable lines_read_low
    variable lines_read_high
    set lines [set lines_$name]
    set a0_pins {}
    set a1_pins {}
    foreach {output x route} $placements {
        set cell [lindex $macro::predecode $output]
        place $cell ${name}_$output $x $row
        set line [lindex $lines $output]
        # input pins: A0 reaches T2 and A1 reaches T4
        switch -- $output {
            0 { lappend a1_pins [list [expr {$x + 1.12}] T3]
                lappend a0_pins [list [expr {$x + 0.26}] T3]
                set out_x [expr {$x + 0.26}]; set out_low [expr {$x + 0.68}] }
            1 { lappend a1_pins [list [expr {$x + 1.14}] T3]
                lappend a0_pins [list [expr {$x + 0.21}] T2]
                set out_x [expr {$x + 1.935}]; set out_low [expr {$x + 1.40}] }
            2 { lappend a0_pins [list [expr {$x + 1.14}] T3]
                lappend a1_pins [list [expr {$x + 0.21}] T3]
                set out_x [expr {$x + 1.935}]; set out_low [expr {$x + 1.40}] }
            3 { lappend a1_pins [list [expr {$x + 0.44}] T3]
                lappend a0_pins [list [expr {$x + 1.165}] T3]
                set out_x [expr {$x + 1.985}]; set out_low "" }
        }
        # output to its line
        switch -- $route {
            stack {
                mcon $line $row T6
                set via [drop $line $row T6]
            }
            T1 {
                mcon $out_low $row T1
                hline $row T1 $out_low $line
                set via [drop $line $row T1]
            }
            T5 {
                set mid [expr {$output == 0 ? $x + 0.26 : $x + 2.09}]
                mcon $mid $row T5
                hline $row T5 $mid $line
                set via [drop $line $row T5]
            }
            T6 {
                mcon $out_x $row T6
                hline $row T6 $out_x $line
                set via [drop $line $row T6]
            }
        }
        reach ${name}_$output $line $via
    }
    # input nets along T2 and T4 out to their drops
    foreach {net track pins drop_x} [list a0 T2 $a0_pins $drop_a0 a1 T4 $a1_pins $drop_a1] {
        set first $drop_x
        foreach pin $pins {
            lassign $pin px ptrack
            mcon $px $row $ptrack
            if {$ptrack ne $track} {
                vline metal1 $px [track $row $ptrack] [track $row $track]
            }
            set first [expr {min($first, $px)}]
        }
        hline $row $track $first $drop_x
        set input [lindex [dict get $predecode_inputs $name] [expr {$net eq "a1" ? 0 : 1}]]
        riser $drop_x $row $track $input
    }
}

# ---------------- Write drivers ----------------

# drivers: one per pair of columns in rows 2 (odd bits) and 3 (even
# bits, mirrored), for every group that holds a bit; a driver past the
# design's bits is a dummy clock load with D tied to its own ground rail
proc tiler::drivers {} {
    variable bits
    variable data_pins
    foreach row {3 2} parity {0 1} {
        for {set pair 0} {$pair < [macro::driver_count $bits] / 2} {incr pair} {
            set px [bit_x [expr {2 * $pair}]]
            set driver [expr {2 * $pair + $parity}]
            set mirror [expr {$parity == 0}]
            place sumac_lf__writedrv_2 write_$driver $px $row $mirror
            set d_x  [pin_x $px 9.2 1.36 $mirror]
            set q_x  [pin_x $px 9.2 8.37 $mirror]
            set bitline [expr {[bit_x $driver] + 0.26}]
            # clock: a met2 jumper from the T2 line onto the cell's T6 CLK met1
            set jumper [expr {$mirror ? $px + 6.62 : $px + 2.0}]
            drop $jumper $row T2
            drop $jumper $row T6
            vline metal2 $jumper [track $row T2] [track $row T6]
            reach_clock $row [expr {$driver * 4 / $macro::drivers}] $jumper
            mcon $d_x $row T1
            if {$driver < $bits} {
                # the data pin's line on the met2 track right of D
                set line [met2_track $d_x]
                dict set data_pins WD\[$driver\] $line
                pin_line $line [drop $line $row T1]
                mcon $q_x $row T1
                hline $row T1 $q_x $bitline
                reach write_bitline_$driver $bitline [drop $bitline $row T1]
            } else {
                vline metal1 $d_x [y $row 0.51] [y $row 0.17]
            }
        }
    }
}

# ---------------- Output inverters ----------------

proc tiler::outputs {} {
    variable bits
    variable data_pins
    for {set bit 0} {$bit < $bits} {incr bit} {
        set x [expr {[bit_x $bit] + 3.22}]
        place $macro::output output_$bit $x 0
        set read [expr {[bit_x $bit] + 3.86}]
        mcon [expr {$x + 0.27}] 0 T3
        hline 0 T3 [expr {$x + 0.27}] $read
        reach read_bitline_$bit $read [drop $read 0 T3]
        # Y along T1 to the met2 track of the data pin's line
        set out [expr {$x + 0.69}]
        set line [met2_track $out]
        dict set data_pins RD\[$bit\] $line
        mcon $out 0 T1
        hline 0 T1 $out $line
        pin_line $line [drop $line 0 T1]
    }
}

# ---------------- Clock gates and group enables ----------------

# enable_pin: an mcon on a gate's input, jogged along its track to the
# x of its drop when one is given; returns the drop for the met3 line
proc tiler::enable_pin {row x track input {drop ""}} {
    mcon $x $row $track
    if {$drop eq ""} {
        set drop $x
    } else {
        hline $row $track $x $drop
    }
    list $drop $row $track $input
}

# group_origin: left edge of group g's four columns
proc tiler::group_origin {group} {
    return [bit_x [expr {4 * $group}]]
}

# gates: row 1 holds each group's enable gate and clock gate, and the
# data gate in group 0; every clock gate input drops from a met3 line
# of row 0 and every group clock runs back along a row 0 track
proc tiler::gates {} {
    variable input_tracks
    variable group_tracks
    variable lines_group
    set row 1
    set drops {}
    for {set group 0} {$group < 4} {incr group} {
        set origin [group_origin $group]
        set decode [lindex $macro::group_decode $group]
        if {$group == 0} {
            set decode_x $origin
            set gate_x [expr {$origin + 4.60}]
        } elseif {$group < 3} {
            set decode_x [expr {$origin + 0.92}]
            set gate_x [expr {$origin + 4.14}]
        } else {
            set decode_x [expr {$origin + 1.84}]
            set gate_x [expr {$origin + 4.14}]
        }
        place $decode group_enable_$group $decode_x $row
        place sumac_lf__wordgate_4 group_gate_$group $gate_x $row

        # enable inputs, each dropped to its met3 line
        switch -- $group {
            0 {
                # A_N WA[3] jogged left on T5, B_N WA[2] on T2, C and D WE
                # on T1; the WA drops keep two spacings from the WD[1] pin
                lappend drops [enable_pin $row [expr {$decode_x + 0.60}] T5 "WA\[3\]" \
                                   [expr {$decode_x + 0.32}]]
                lappend drops [enable_pin $row [expr {$decode_x + 0.71}] T2 "WA\[2\]"]
                mcon [expr {$decode_x + 3.45}] $row T1
                hline $row T1 [expr {$decode_x + 2.99}] [expr {$decode_x + 3.45}]
                lappend drops [enable_pin $row [expr {$decode_x + 2.99}] T1 WE [expr {$decode_x + 3.22}]]
                set enable_x [expr {$decode_x + 4.385}]
            }
            1 - 2 {
                # A_N jogged left on T4, B on T6, C jogged right on T2
                set first [expr {$group == 1 ? "WA\[3\]" : "WA\[2\]"}]
                set second [expr {$group == 1 ? "WA\[2\]" : "WA\[3\]"}]
                lappend drops [enable_pin $row [expr {$decode_x + 0.255}] T4 $first [expr {$origin + 0.70}]]
                lappend drops [enable_pin $row [expr {$decode_x + 1.93}] T6 $second]
                lappend drops [enable_pin $row [expr {$decode_x + 2.19}] T2 WE [expr {$origin + 3.45}]]
                set enable_x [expr {$decode_x + 3.005}]
            }
            3 {
                # A on T2, B on T6, C jogged right on T1
                lappend drops [enable_pin $row [expr {$decode_x + 0.36}] T2 "WA\[3\]"]
                lappend drops [enable_pin $row [expr {$decode_x + 0.95}] T6 "WA\[2\]"]
                lappend drops [enable_pin $row [expr {$decode_x + 1.255}] T1 WE [expr {$origin + 3.40}]]
                set enable_x [expr {$decode_x + 2.085}]
            }
        }
        # enable to the clock gate's GATE on T1
        mcon $enable_x $row T1
        mcon [expr {$gate_x + 0.26}] $row T1
        hline $row T1 $enable_x [expr {$gate_x + 0.26}]

        # clock from the CLK line onto the gate's T5 met1
        lappend drops [list [expr {$gate_x + 1.06}] $row T5 CLK]

        # group clock down to its row 0 track and left to its line
        set track [lindex $group_tracks $group]
        set out [expr {$gate_x + 5.48}]
        mcon $out $row T4
        drop $out $row T4
        drop $out 0 $track
        vline metal2 $out [track $row T4] [track 0 $track]
        set line [lindex $lines_group $group]
        hline 0 $track $line $out
        reach group_$group $line [drop $line 0 $track]
    }

    # a data gate a group: WE on GATE, CLK, and the write clock up to
    # the T2 lines of the group's drivers in rows 2 and 3
    for {set group 0} {$group < 4} {incr group} {
        set data_x [expr {[group_origin $group] + 11.04}]
        place sumac_lf__wordgate_4 data_gate_$group $data_x $row
        mcon [expr {$data_x + 0.26}] $row T1
        lappend drops [list [expr {$data_x + 0.26}] $row T1 WE]
        lappend drops [list [expr {$data_x + 1.50}] $row T5 CLK]
        set out [expr {$data_x + 5.48}]
        mcon $out $row T1
        drop $out $row T1
        vline metal2 $out [track $row T1] [track 3 T2]
        foreach driver_row {2 3} {
            drop $out $driver_row T2
            reach_clock $driver_row $group $out
        }
    }

    # drops from the met3 lines of row 0
    foreach item $drops {
        lassign $item x pin_row name input
        riser $x $pin_row $name $input
    }
}

# ---------------- Rows, wells and taps ----------------

# frame: rails and n-well across every row, and the periphery's taps
proc tiler::frame {periphery_width word_width} {
    variable periphery
    variable row_height
    variable rail
    set rows [expr {$periphery + $macro::words}]
    for {set row 0} {$row < $rows} {incr row} {
        set width [expr {$row < $periphery ? $periphery_width : $word_width}]
        rect nwell -0.19 [y $row 1.305] [expr {$width + 0.19}] [y $row 2.91]
    }
    for {set index 0} {$index <= $rows} {incr index} {
        set below [expr {$index - 1 < $periphery ? $periphery_width : $word_width}]
        set above [expr {$index < $periphery ? $periphery_width : $word_width}]
        set width [expr {$index == 0 ? $above : ($index == $rows ? $below : max($below, $above))}]
        set y [expr {$index * $row_height}]
        rect metal1 0 [expr {$y - $rail}] $width [expr {$y + $rail}]
    }
    for {set row 0} {$row < $periphery} {incr row} {
        place $macro::tap tap_${row}_0 0 $row
        place $macro::tap tap_${row}_1 10.58 $row
        set index 2
        foreach x [group_taps $macro::drivers] {
            place $macro::tap tap_${row}_$index $x $row
            incr index
        }
    }
}

# ---------------- Power ----------------

# rail_net: VGND on even rails, VPWR on odd ones
proc tiler::rail_net {index} {
    return [expr {$index % 2 == 0 ? "VGND" : "VPWR"}]
}

# column: a met2 supply line at x over rails first to last, joined to
# every rail of its net
proc tiler::column {x net first last} {
    variable row_height
    vline metal2 $x [expr {$first * $row_height}] [expr {$last * $row_height}]
    for {set index $first} {$index <= $last} {incr index} {
        if {[rail_net $index] eq $net} {
            via1 $x [expr {$index * $row_height}]
        }
    }
}

# power: supply columns at the taps, met3 straps over every fourth rail
# of each net from rail 4 up, and met4 straps over the whole height
# that join the met3 straps of their net and are the supply pins. A
# stock macro grid joins met5 stripes to met4 pins, never to met3.
proc tiler::power {periphery_width word_width} {
    variable periphery
    variable row_height
    variable bits
    variable site
    variable strap
    variable corner
    set rows [expr {$periphery + $macro::words}]
    set columns [list 0.23 VGND 0 $rows]
    set nets {VPWR VGND}
    set index 0
    set word_taps [group_taps $bits]
    foreach x $word_taps {
        lappend columns [expr {$x + $site / 2.0}] [lindex $nets [expr {$index % 2}]] 0 $rows
        incr index
    }
    foreach x [group_taps $macro::drivers] {
        if {$x in $word_taps} {
            continue
        }
        lappend columns [expr {$x + $site / 2.0}] [lindex $nets [expr {$index % 2}]] 0 $periphery
        incr index
    }
    foreach {x net first last} $columns {
        column $x $net $first $last
    }
    set straps {}
    for {set rail 4} {$rail <= $rows} {incr rail} {
        if {$rail % 4 > 1 && $rail != $rows} {
            continue
        }
        set net [rail_net $rail]
        set y [expr {$rail * $row_height}]
        set width [expr {$rail == $periphery ? max($periphery_width, $word_width) : $word_width}]
        rect metal3 0 [expr {$y - 0.24}] $width [expr {$y + 0.24}]
        foreach {x column_net first last} $columns {
            if {$column_net eq $net && $rail >= $first && $rail <= $last} {
                via2 $x $y
            }
        }
        dict lappend straps $net $y
    }

    # a VPWR and a VGND strap in each half of the word rows, one pair
    # in a slice, from the lower edge to the upper
    set pairs  [expr {max(1, $bits / 8)}]
    set span   [expr {$word_width / $pairs}]
    set half   [expr {$strap / 2.0}]
    set bottom [lindex $corner 1]
    set top    [expr {$rows * $row_height - $bottom}]
    for {set pair 0} {$pair < $pairs} {incr pair} {
        foreach net {VPWR VGND} quarter {1 3} {
            set x [snap [expr {($pair + $quarter / 4.0) * $span}]]
            rect metal4 [expr {$x - $half}] $bottom [expr {$x + $half}] $top
            foreach y [dict get $straps $net] {
                via3 [expr {$x - $half + 0.10}] [expr {$x + $half - 0.10}] $y
            }
            supply_pin $net [expr {$x - $half}] $bottom [expr {$x + $half}] $top
        }
    }
}

# ---------------- Pins ----------------

namespace eval tiler {
    variable port_index {}
    variable input_ends {}
    variable data_pins  {}
    variable contacts   {}
}

# pin_line: a data pin's met2 wire at x from the lower edge to the top
# of the via1 pad at y
proc tiler::pin_line {x y} {
    variable corner
    variable pin_wire
    set half [expr {[dict get $pin_wire met2] / 2.0}]
    rect metal2 [expr {$x - $half}] [lindex $corner 1] [expr {$x + $half}] [expr {$y + 0.16}]
}

# signal_pin: a port label on a layer, numbered in the order given
proc tiler::signal_pin {name layer direction x1 y1 x2 y2} {
    variable port_index
    sumac::area [layout_x $x1] [layout_y $y1] [layout_x $x2] [layout_y $y2]
    label $name FreeSans 0.2um 0 0 0 c $layer
    dict set port_index $name [expr {[dict size $port_index] + 1}]
    port make [dict get $port_index $name]
    port class $direction
    port use signal
}

# supply_pin: every met4 strap of a supply is one port
proc tiler::supply_pin {net x1 y1 x2 y2} {
    variable port_index
    sumac::area [layout_x $x1] [layout_y $y1] [layout_x $x2] [layout_y $y2]
    label $net FreeSans 0.2um 0 0 0 c metal4
    if {![dict exists $port_index $net]} {
        dict set port_index $net [expr {[dict size $port_index] + 1}]
    }
    port make [dict get $port_index $net]
    port class bidirectional
    port use [expr {$net eq "VPWR" ? "power" : "ground"}]
}

# pins: in the schematic's port order, the inputs on met3 at the left
# edge and the data on met2 at the bottom edge, each from the edge
proc tiler::pins {} {
    variable input_tracks
    variable input_ends
    variable data_pins
    variable bits
    variable corner
    variable pin_wire
    lassign $corner left bottom
    set across [expr {[dict get $pin_wire met3] / 2.0}]
    set wide   [expr {[dict get $pin_wire met2] / 2.0}]
    foreach {inputs data direction} {{CLK WE WA[0] WA[1] WA[2] WA[3]} WD input {RA[0] RA[1] RA[2] RA[3]} RD output} {
        foreach name $inputs {
            set y [met3_track [dict get $input_tracks $name]]
            rect metal3 $left [expr {$y - $across}] [expr {[dict get $input_ends $name] + $across}] \
                [expr {$y + $across}]
            signal_pin $name metal3 input $left [expr {$y - $across}] 0.6 [expr {$y + $across}]
        }
        for {set bit 0} {$bit < $bits} {incr bit} {
            set x [dict get $data_pins $data\[$bit\]]
            signal_pin $data\[$bit\] metal2 $direction [expr {$x - $wide}] $bottom [expr {$x + $wide}] 0.3
        }
    }
}

# ---------------- Build ----------------

# build: the whole design, tiled into the cell named after it
proc tiler::build {name} {
    variable design
    variable bits
    variable periphery
    variable predecoders
    variable spans
    variable clock_spans
    variable port_index
    variable input_ends
    variable data_pins
    variable contacts
    set design $name
    set bits [macro::bits $name]
    array unset spans
    array unset clock_spans
    set port_index {}
    set input_ends {}
    set data_pins  {}
    set contacts   {}
    set periphery_width [expr {[lindex [group_taps $macro::drivers] end] + 0.46}]
    set word_width [expr {[lindex [group_taps $bits] end] + 0.46}]

    load $name
    frame $periphery_width $word_width
    for {set word 0} {$word < $macro::words} {incr word} {
        word_row $word
    }
    foreach {row predecoder placements} $predecoders {
        predecoder $row $predecoder $placements
    }
    drivers
    outputs
    gates
    draw_lines
    pins
    power $periphery_width $word_width
    return [list $periphery_width [expr {($periphery + $macro::words) * 2.72}]]
}
