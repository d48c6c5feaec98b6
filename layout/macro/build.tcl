# ----------------------------------------------------------------------
# build.tcl  Tiles the register file's slice or macro with Magic
# ----------------------------------------------------------------------
#
# Usage: tclsh layout/macro/build.tcl FOLDER DESIGN
# Reads the row cells' GDS from FOLDER/gds and writes FOLDER/mag,
# FOLDER/gds and FOLDER/lef for DESIGN, a design of macro/params.tcl.
# A design whose tiling fails leaves no view behind.

set here [file dirname [file normalize [info script]]]
set root [file dirname [file dirname $here]]

proc fail {message} {
    puts stderr "build.tcl: $message"
    exit 1
}

# ---------------- Arguments and kit ----------------

if {[llength $argv] != 2} {
    fail "usage: tclsh layout/macro/build.tcl FOLDER DESIGN"
}
lassign $argv folder design
set folder [file normalize $folder]
source [file join $root macro params.tcl]
if {[catch {macro::bits $design} message]} {
    fail $message
}
source [file join $root layout lib magicrc.tcl]
if {[catch {magicrc} found]} {
    fail $found
}
lassign $found kit rc

# ---------------- Tile ----------------

foreach {sub ext} {mag mag gds gds lef lef} {
    file delete [file join $folder $sub $design.$ext]
}
set scratch [file join $folder scratch $design]
file delete -force $scratch
file mkdir $scratch
set env(PDK)          $kit
set env(SUMAC_DESIGN) $design
set env(SUMAC_ROOT)   $root
set env(SUMAC_CELLS)  [file join $folder gds]
set env(SUMAC_OUT)    $scratch
set log [file join $scratch magic.log]
if {[catch {
    exec magic -dnull -noconsole -rcfile $rc [file join $here run.tcl] </dev/null >& $log
} message]} {
    set text [expr {[file exists $log] ? [exec tail -n 30 $log] : $message}]
    file delete -force $scratch
    fail "$design: Magic failed\n$text"
}
foreach {sub ext} {mag mag gds gds lef lef} {
    set made [file join $scratch $sub $design.$ext]
    if {![file exists $made]} {
        file delete -force $scratch
        fail "$design: Magic wrote no $ext view"
    }
}
foreach {sub ext} {mag mag gds gds lef lef} {
    file mkdir [file join $folder $sub]
    file rename -force [file join $scratch $sub $design.$ext] [file join $folder $sub $design.$ext]
}
file mkdir [file join $folder log]
file rename -force $log [file join $folder log $design.magic.log]
file delete -force $scratch
puts "tiled $design"
