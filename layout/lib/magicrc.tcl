# ----------------------------------------------------------------------
# magicrc.tcl  Finds the kit's Magic set-up for the layout drivers
# ----------------------------------------------------------------------
#
# Sourced in tclsh by layout/build.tcl and layout/macro/build.tcl.

# magicrc: the kit named by PDK under PDK_ROOT and its Magic set-up,
# with magic on PATH
proc magicrc {} {
    global env
    if {![info exists env(PDK_ROOT)]} {
        error "PDK_ROOT is not set"
    }
    set kit [expr {[info exists env(PDK)] ? $env(PDK) : "sky130A"}]
    set rc  [file join $env(PDK_ROOT) $kit libs.tech magic $kit.magicrc]
    if {![file exists $rc]} {
        error "kit '$kit' has no Magic set-up under $env(PDK_ROOT)"
    }
    if {[auto_execok magic] eq ""} {
        error "magic is not on PATH"
    }
    list $kit $rc
}
