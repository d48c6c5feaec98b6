# ----------------------------------------------------------------------
# params.tcl  Shared parameters of the register file and its slice
# ----------------------------------------------------------------------
#
# Sourced by the tiler inside Magic and by the schematic generator in
# tclsh, so that the layout and the schematic are built from the same
# numbers. The cells that stand in for the project's own decoder,
# output-buffer and tap cells are the kit's until those cells exist.

namespace eval macro {

    # ---------------- Array ----------------

    variable words       16
    variable groups       4
    variable drivers     16
    variable designs     {sumac_lf__rf16x1 1 sumac_lf__rf16x16 16}

    # ---------------- Kit stand-ins ----------------

    variable kit         sky130_fd_sc_hd
    variable tap         sky130_fd_sc_hd__tapvpwrvgnd_1
    variable row_nand    sky130_fd_sc_hd__nand2_2
    variable row_inverter sky130_fd_sc_hd__inv_2
    variable output      sky130_fd_sc_hd__inv_2
    variable predecode   {sky130_fd_sc_hd__nor2_1 sky130_fd_sc_hd__nor2b_1
                          sky130_fd_sc_hd__nor2b_1 sky130_fd_sc_hd__and2_1}
    variable group_decode {sky130_fd_sc_hd__and4bb_1 sky130_fd_sc_hd__and3b_1
                          sky130_fd_sc_hd__and3b_1 sky130_fd_sc_hd__and3_1}
}

# bits: the data width of a design named in macro::designs
proc macro::bits {design} {
    variable designs
    if {![dict exists $designs $design]} {
        error "unknown design '$design': the designs are [join [dict keys $designs] { and }]"
    }
    return [dict get $designs $design]
}

# driver_count: the write drivers of a design. A data gate clocks the
# four drivers of its group, so a design holds every driver of each
# group that holds one of its bits, and the ones past its bits are the
# dummy clock loads that make its write clock the macro's.
proc macro::driver_count {bits} {
    variable drivers
    variable groups
    set span [expr {$drivers / $groups}]
    return [expr {min($drivers, (($bits + $span - 1) / $span) * $span)}]
}
