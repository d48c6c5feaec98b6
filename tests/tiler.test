# ----------------------------------------------------------------------
# tiler.test  Floorplan of the tiled slice and macro, refused input
# ----------------------------------------------------------------------

package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set tiler_scratch [file join $root build tests tiler]
file delete -force $tiler_scratch
file mkdir $tiler_scratch

# The tiler's geometry procedures run in tclsh; only build calls Magic.
source [file join $root macro params.tcl]
source [file join $root layout macro tiler.tcl]

# ---------------- Helpers ----------------

proc tiler_near {a b} {
    expr {abs($a - $b) < 1e-6}
}

proc tiler_build {arguments {environment {}}} {
    set saved {}
    foreach {name value} $environment {
        dict set saved $name [expr {[info exists ::env($name)] ? [list $::env($name)] : {}}]
        set ::env($name) $value
    }
    set status [catch {exec tclsh [file join $::root layout macro build.tcl] {*}$arguments 2>@1} output]
    dict for {name value} $saved {
        if {$value eq ""} {
            unset ::env($name)
        } else {
            set ::env($name) [lindex $value 0]
        }
    }
    list $status $output
}

# tiler_cells: the cell folder with the row cells' GDS that make built
proc tiler_cells {} {
    set folder [file join $::tiler_scratch cells]
    file mkdir [file join $folder gds]
    foreach cell {sumac_lf__latch_1 sumac_lf__readsel_1 sumac_lf__wordgate_4 sumac_lf__writedrv_2} {
        file copy -force [file join $::root build gds $cell.gds] [file join $folder gds]
    }
    return $folder
}

# tiler_size: the SIZE line of a LEF macro
proc tiler_size {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    if {![regexp {SIZE\s+([0-9.]+)\s+BY\s+([0-9.]+)} $text -> width height]} {
        error "no SIZE in $path"
    }
    list $width $height
}

# tiler_pin_shapes: layer and rectangle of each PIN's shapes in a LEF
proc tiler_pin_shapes {path} {
    set channel [open $path]
    set shapes {}
    set pin ""
    while {[gets $channel line] >= 0} {
        if {[regexp {^\s*PIN\s+(\S+)} $line -> pin]} {
        } elseif {[regexp {^\s*(OBS|END LIBRARY)} $line]} {
            set pin ""
        } elseif {$pin ne "" && [regexp {^\s*LAYER\s+(\S+)} $line -> layer]} {
        } elseif {$pin ne "" && [regexp {^\s*RECT\s+(\S+) (\S+) (\S+) (\S+)} $line -> x1 y1 x2 y2]} {
            lappend shapes [list $pin $layer $x1 $y1 $x2 $y2]
        }
    }
    close $channel
    return $shapes
}

# tiler_off_track: pins whose centre is off the platform's tracks of
# their layer, met2 across x and met3 across y, given as offset pitch
proc tiler_off_track {shapes layer offset pitch} {
    set off {}
    foreach shape $shapes {
        lassign $shape pin on x1 y1 x2 y2
        if {$on ne $layer} {
            continue
        }
        set centre [expr {$layer eq "met2" ? ($x1 + $x2) / 2.0 : ($y1 + $y2) / 2.0}]
        set steps [expr {($centre - $offset) / $pitch}]
        if {abs($steps - round($steps)) > 1e-6} {
            lappend off $pin
        }
    }
    return $off
}

# tiler_cover: the last line and status of the LEF cover count
proc tiler_cover {gds lef cell} {
    set status [catch {exec klayout -b -r [file join $::root layout macro lef_cover.py] \
                           -rd gds=$gds -rd lef=$lef -rd cell=$cell 2>@1} output]
    set lines [split [string trim $output] "\n"]
    if {$status} {
        # exec adds a line of its own for a non-zero exit
        set lines [lrange $lines 0 end-1]
    }
    list [expr {$status ? [lindex $::errorCode 2] : 0}] [lindex $lines end]
}

# tiler_edited: a copy of a LEF with one line's text replaced
proc tiler_edited {path from to name} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    set first [string first $from $text]
    if {$first < 0} {
        error "no '$from' in $path"
    }
    set text [string replace $text $first [expr {$first + [string length $from] - 1}] $to]
    set copy [file join $::tiler_scratch $name]
    set channel [open $copy w]
    puts -nonewline $channel $text
    close $channel
    return $copy
}

# tiler_uses: instances of each cell in a tiled .mag
proc tiler_uses {path} {
    set channel [open $path]
    set counts [dict create]
    while {[gets $channel line] >= 0} {
        if {[regexp {^use\s+(\S+)\s+(\S+)} $line -> cell name]} {
            dict incr counts $cell
        }
    }
    close $channel
    return $counts
}

# ---------------- Geometry ----------------

test tiler-track-normal "a track of an unflipped row is measured from its lower rail" -body {
    tiler_near [tiler::track 0 T1] 0.51
} -result 1

test tiler-track-flipped "a track of a flipped row is measured from its upper rail" -body {
    list [tiler_near [tiler::track 1 T1] 4.93] [tiler_near [tiler::track 1 T6] 3.23]
} -result {1 1}

test tiler-track-unknown "an unknown track name is refused" -body {
    tiler::track 0 T7
} -returnCodes error -result "unknown track 'T7'"

test tiler-bit-columns "bits are 10 sites apart with a tap after each group of four" -body {
    list [tiler_near [tiler::bit_x 0] 11.04] [tiler_near [tiler::bit_x 3] 24.84] \
         [tiler_near [tiler::bit_x 4] 29.90] [tiler_near [tiler::bit_x 15] 81.42]
} -result {1 1 1 1}

test tiler-group-taps "taps follow each group of four bits, and the last bit of a slice" -body {
    lmap x [concat [tiler::group_taps 16] [tiler::group_taps 1]] {format %.3f $x}
} -result {29.440 48.300 67.160 86.020 15.640}

test tiler-rails "even rails are ground and odd rails supply" -body {
    list [tiler::rail_net 0] [tiler::rail_net 1] [tiler::rail_net 20]
} -result {VGND VPWR VGND}

test tiler-corner "the row frame's corner lands on the layout's origin" -body {
    list [tiler::layout_x -0.19] [tiler::layout_y -0.24] [tiler::layout_x 11.04] [tiler::layout_y 2.72]
} -result {0.0 0.0 11.23 2.96}

# The platform's met2 tracks lie at 0.23 + 0.46 k in the layout, which
# is 0.04 + 0.46 k in the row frame.
test tiler-met2-track "a data pin takes the first met2 track at or right of its wire" -body {
    lmap x {0.04 0.045 7.84 1.36 3.91} {format %.3f [tiler::met2_track $x]}
} -result {0.040 0.500 7.860 1.420 4.180}

test tiler-antennas "pins take the other LEF's antenna areas after their USE line" -body {
    set shapes "  PIN A\n    USE SIGNAL ;\n    PORT\n  END A\n  PIN Y\n    USE SIGNAL ;\n  END Y"
    set source "  PIN A\n    USE SIGNAL ;\n    ANTENNAGATEAREA 0.5 ;\n  END A\n  PIN Y\n    USE SIGNAL ;\n  END Y"
    tiler::with_antennas $shapes $source
} -result "  PIN A\n    USE SIGNAL ;\n    ANTENNAGATEAREA 0.5 ;\n    PORT\n  END A\n  PIN Y\n    USE SIGNAL ;\n  END Y"

test tiler-antennas-no-use "a pin with antenna areas but no USE line is refused" -body {
    tiler::with_antennas "  PIN A\n  END A" "  PIN A\n    ANTENNAGATEAREA 0.5 ;\n  END A"
} -returnCodes error -result "pin A has antenna statements but no USE line"

test tiler-antennas-pins "two LEF texts with different pins are refused" -body {
    tiler::with_antennas "  PIN A\n  END A" "  PIN B\n  END B"
} -returnCodes error -result "the two LEF texts name different pins"

test tiler-design-unknown "a design not in the parameters is refused" -body {
    macro::bits sumac_lf__rf8x1
} -returnCodes error -result "unknown design 'sumac_lf__rf8x1': the designs are sumac_lf__rf16x1 and sumac_lf__rf16x16"

# ---------------- Refused input ----------------

test tiler-build-usage "the driver wants a folder and a design" -body {
    lassign [tiler_build [list [file join $tiler_scratch none]]] status output
    list $status [string match "*usage*" $output]
} -result {1 1}

test tiler-build-unknown "the driver refuses an unknown design and writes nothing" -body {
    set folder [file join $tiler_scratch unknown]
    lassign [tiler_build [list $folder sumac_lf__rf8x1]] status output
    list $status [string match "*unknown design*" $output] [file exists [file join $folder gds]]
} -result {1 1 0}

test tiler-build-kit "the driver refuses a kit that has no Magic set-up" -body {
    lassign [tiler_build [list [file join $tiler_scratch nokit] sumac_lf__rf16x1] {PDK nokit}] status output
    list $status [string match "*kit 'nokit' has no Magic set-up*" $output]
} -result {1 1}

test tiler-build-cells "the driver fails without the row cells' GDS and leaves no view" -body {
    set folder [file join $tiler_scratch empty]
    file mkdir [file join $folder gds]
    lassign [tiler_build [list $folder sumac_lf__rf16x1]] status output
    list $status [string match "*no GDS*" $output] [file exists [file join $folder gds sumac_lf__rf16x1.gds]]
} -result {1 1 0}

# ---------------- Tiled designs ----------------

# The periphery takes four rows of 188 sites and the words sixteen more,
# with the n-well 0.19 um and the rails 0.24 um past the edges.
test tiler-slice "the slice holds one column of 16 words and the whole periphery" -body {
    set folder [tiler_cells]
    lassign [tiler_build [list $folder sumac_lf__rf16x1]] status output
    set uses [tiler_uses [file join $folder mag sumac_lf__rf16x1.mag]]
    list $status [tiler_size [file join $folder lef sumac_lf__rf16x1.lef]] \
        [dict get $uses sumac_lf__latch_1] [dict get $uses sumac_lf__readsel_1] \
        [dict get $uses sumac_lf__wordgate_4] [dict get $uses sumac_lf__writedrv_2] \
        [dict get $uses sky130_fd_sc_hd__inv_2]
} -result {0 {86.860 54.880} 16 16 24 4 17}

test tiler-macro "the macro holds 256 bits in the slice's bounding box" -body {
    set folder [tiler_cells]
    lassign [tiler_build [list $folder sumac_lf__rf16x16]] status output
    set uses [tiler_uses [file join $folder mag sumac_lf__rf16x16.mag]]
    list $status [tiler_size [file join $folder lef sumac_lf__rf16x16.lef]] \
        [dict get $uses sumac_lf__latch_1] [dict get $uses sumac_lf__readsel_1] \
        [dict get $uses sky130_fd_sc_hd__inv_2]
} -result {0 {86.860 54.880} 256 256 32}

# ---------------- Macro LEF in a block ----------------

# Each of these reads the macro that tiler-macro built.
set tiler_lef [file join $tiler_scratch cells lef sumac_lf__rf16x16.lef]
set tiler_gds [file join $tiler_scratch cells gds sumac_lf__rf16x16.gds]

test tiler-lef-origin "the macro's LEF has its origin at the layout's corner" -body {
    set channel [open $tiler_lef]
    set text [read $channel]
    close $channel
    regexp -inline {ORIGIN \S+ \S+ ;} $text
} -result {{ORIGIN 0.000 0.000 ;}}

test tiler-lef-tracks "every signal pin lies on its layer's track of the platform" -body {
    set shapes [tiler_pin_shapes $tiler_lef]
    list [llength [lsearch -all -index 1 $shapes met2]] [tiler_off_track $shapes met2 0.23 0.46] \
        [llength [lsearch -all -index 1 $shapes met3]] [lsort -unique [lmap shape $shapes {
            if {[lindex $shape 1] ne "met3"} continue
            format %.3f [expr {fmod(([lindex $shape 3] + [lindex $shape 5]) / 2.0, 0.68)}]
        }]]
} -result {32 {} 10 0.580}

test tiler-lef-supplies "the supplies are met4 straps over the whole height" -body {
    lmap shape [tiler_pin_shapes $tiler_lef] {
        lassign $shape pin layer x1 y1 x2 y2
        if {$pin ni {VPWR VGND}} continue
        list $pin $layer [format %.2f [expr {$x2 - $x1}]] $y1 $y2
    }
} -result {{VPWR met4 1.60 0.000 54.880} {VPWR met4 1.60 0.000 54.880} {VGND met4 1.60 0.000 54.880} {VGND met4 1.60 0.000 54.880}}

test tiler-lef-cover "every piece of the macro's metal lies under a PIN or OBS" -body {
    tiler_cover $tiler_gds $tiler_lef sumac_lf__rf16x16
} -result {0 {cover sumac_lf__rf16x16: 0 uncovered pieces}}

# The strap of VPWR ends 0.005 um short, one grid step past the limit.
test tiler-lef-cover-short "a supply strap one grid step short leaves one piece bare" -body {
    set short [tiler_edited $tiler_lef "11.800 54.880 ;" "11.800 54.875 ;" short.lef]
    tiler_cover $tiler_gds $short sumac_lf__rf16x16
} -result {1 {cover sumac_lf__rf16x16: 1 uncovered pieces}}

test tiler-lef-cover-origin "an ORIGIN away from the corner moves the LEF off its metal" -body {
    set moved [tiler_edited $tiler_lef "ORIGIN 0.000 0.000 ;" "ORIGIN 0.190 0.240 ;" moved.lef]
    lassign [tiler_cover $tiler_gds $moved sumac_lf__rf16x16] code line
    list $code [regexp {: [1-9][0-9]* uncovered pieces$} $line]
} -result {1 1}

test tiler-lef-cover-garbled "a garbled RECT line stops the count" -body {
    set garbled [tiler_edited $tiler_lef "11.800 54.880 ;" "11.800 ;" garbled.lef]
    lassign [tiler_cover $tiler_gds $garbled sumac_lf__rf16x16] code line
    list $code [string match "*unread RECT line*" $line]
} -result {2 1}

test tiler-lef-cover-missing "a missing LEF or a cell it lacks stops the count" -body {
    lassign [tiler_cover $tiler_gds [file join $tiler_scratch none.lef] sumac_lf__rf16x16] code line
    lassign [tiler_cover $tiler_gds $tiler_lef sumac_lf__latch_1] other other_line
    list $code [string match "*cannot read LEF*" $line] $other [string match "*no MACRO sumac_lf__latch_1*" $other_line]
} -result {2 1 2 1}

cleanupTests
