# ----------------------------------------------------------------------
# run.tcl  Magic batch entry that tiles one register file design
# ----------------------------------------------------------------------
#
# Run by layout/macro/build.tcl with SUMAC_DESIGN, SUMAC_ROOT, SUMAC_CELLS
# and SUMAC_OUT set. Any error ends Magic with status 1, so the caller
# writes nothing for the design.

if {[catch {
    set root $env(SUMAC_ROOT)
    foreach part {layout/lib/sumac.tcl macro/params.tcl layout/macro/tiler.tcl} {
        source [file join $root $part]
    }
    set kit [file join $env(PDK_ROOT) $env(PDK) libs.ref $macro::kit]
    set lefs [list [file join $kit lef $macro::kit.lef]]
    set gds {}
    foreach cell {sumac_lf__latch_1 sumac_lf__readsel_1 sumac_lf__wordgate_4 sumac_lf__writedrv_2} {
        lappend lefs [file join $root lef $cell.lef]
        lappend gds [file join $env(SUMAC_CELLS) $cell.gds]
    }
    tiler::read_widths $lefs
    tiler::load_cells $gds [file join $kit mag]
    snap internal
    drc off
    set design $env(SUMAC_DESIGN)
    tiler::build $design
    property LEFclass BLOCK
    select top cell

    # Magic names the cell and the LEF macro after the file written,
    # so each view is written from inside its own folder. The LEF is
    # written twice, for its antenna areas from the layout and for its
    # shapes from a view with the tiler's vias painted as metal, which
    # is never saved.
    set start [pwd]
    foreach {sub command} [list mag [list save $design] gds [list gds write $design] \
                               antenna [list lef write $design -hide] \
                               lef [list lef write $design -hide]] {
        if {$sub eq "lef"} {
            tiler::contacts_as_metal
        }
        file mkdir [file join $env(SUMAC_OUT) $sub]
        cd [file join $env(SUMAC_OUT) $sub]
        {*}$command
        cd $start
    }
    set texts {}
    foreach sub {antenna lef} {
        set channel [open [file join $env(SUMAC_OUT) $sub $design.lef]]
        dict set texts $sub [read $channel]
        close $channel
    }
    set channel [open [file join $env(SUMAC_OUT) lef $design.lef] w]
    puts -nonewline $channel [tiler::with_antennas [dict get $texts lef] [dict get $texts antenna]]
    close $channel
} message]} {
    puts stderr "tiler error: $message\n$::errorInfo"
    exit 1
}
quit -noprompt
