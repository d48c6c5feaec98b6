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

cleanupTests
