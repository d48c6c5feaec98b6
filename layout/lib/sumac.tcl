# ----------------------------------------------------------------------
# sumac.tcl  Magic procedures that draw sumac_lf row cells
# ----------------------------------------------------------------------
#
# Sourced inside Magic with the kit's sky130A.magicrc. All coordinates
# are in um from the cell's lower left corner and must lie on the
# 0.005 um manufacturing grid. The row rules are those of the
# architecture, section 4.

namespace eval sumac {

    # ---------------- Row and site ----------------

    variable site_width    0.46
    variable row_height    2.72
    variable grid          0.005

    # ---------------- Rails ----------------

    variable rail_met1     0.24
    variable rail_li1      0.085
    variable rail_mcon_x   0.145

    # ---------------- Wells and implant hints ----------------

    variable nwell_bottom  1.305
    variable nwell_top     2.910
    variable nwell_margin  0.19
    variable hvtp_range    {1.250 2.720}
    variable psdm_range    {1.355 2.910}
    variable nsdm_range    {-0.190 1.015}

    # ---------------- Devices ----------------

    variable gate_length   0.15
    variable endcap        0.13
    variable cut           0.17
    variable devices {
        sky130_fd_pr__nfet_01v8     {diffusion ndiff contact ndiffc gate scnmos}
        sky130_fd_pr__pfet_01v8_hvt {diffusion pdiff contact pdiffc gate scpmoshvt}
    }

    # ---------------- Enclosures ----------------

    variable poly_enclosure   {0.05 0.08}
    variable met1_enclosure   {0.03 0.06}

    variable cell        ""
    variable port_count  0
}

# ---------------- Units ----------------

# internal: um to Magic internal units (0.005 um), refusing off-grid values
proc sumac::internal {value} {
    variable grid
    if {![string is double -strict $value]} {
        error "coordinate '$value' is not a number"
    }
    set steps [expr {$value / $grid}]
    set whole [expr {round($steps)}]
    if {abs($steps - $whole) > 1e-6} {
        error "coordinate $value um is off the $grid um grid"
    }
    return $whole
}

# area: set Magic's box to a rectangle in um
proc sumac::area {x1 y1 x2 y2} {
    if {$x2 <= $x1 || $y2 <= $y1} {
        error "empty rectangle $x1 $y1 $x2 $y2"
    }
    box values [internal $x1] [internal $y1] [internal $x2] [internal $y2]
}

proc sumac::draw {layer x1 y1 x2 y2} {
    area $x1 $y1 $x2 $y2
    paint $layer
}

proc sumac::device {name key} {
    variable devices
    if {![dict exists $devices $name]} {
        error "unknown device '$name': row cells use [join [dict keys $devices] { and }]"
    }
    return [dict get $devices $name $key]
}

# ---------------- Cell frame ----------------

# begin: new cell of a whole number of unithd sites, with rails, wells and hints
proc sumac::begin {name sites} {
    variable site_width
    variable row_height
    variable rail_met1
    variable rail_li1
    variable rail_mcon_x
    variable cut
    variable nwell_bottom
    variable nwell_top
    variable nwell_margin
    variable hvtp_range
    variable psdm_range
    variable nsdm_range
    variable cell

    if {![string is integer -strict $sites] || $sites < 1} {
        error "cell $name: width '$sites' is not a whole number of unithd sites"
    }
    if {[tech name] ne "sky130A"} {
        error "cell $name: the procedures draw for sky130A, not '[tech name]'"
    }
    tech unlock scnmos
    tech unlock scpmoshvt
    drc off
    snap internal
    load $name
    set cell  $name
    set w     [expr {$sites * $site_width}]
    set h     $row_height

    # rails on li1 and met1, joined by mcon at every site
    draw locali  0 [expr {-$rail_li1}] $w $rail_li1
    draw locali  0 [expr {$h - $rail_li1}] $w [expr {$h + $rail_li1}]
    draw metal1  0 [expr {-$rail_met1}] $w $rail_met1
    draw metal1  0 [expr {$h - $rail_met1}] $w [expr {$h + $rail_met1}]
    for {set site 0} {$site < $sites} {incr site} {
        set x [expr {$site * $site_width + $rail_mcon_x}]
        draw viali $x [expr {-$rail_li1}] [expr {$x + $cut}] $rail_li1
        draw viali $x [expr {$h - $rail_li1}] [expr {$x + $cut}] [expr {$h + $rail_li1}]
    }

    # wells
    draw nwell [expr {-$nwell_margin}] $nwell_bottom [expr {$w + $nwell_margin}] $nwell_top
    draw pwell $rail_mcon_x [expr {-$rail_li1}] [expr {$rail_mcon_x + $cut}] $rail_li1

    # boundary, LEF view and full-width implant hints
    set right [internal $w]
    property FIXED_BBOX     "0 0 $right [internal $h]"
    property LEFclass       CORE
    property LEFsite        unithd
    property LEFsymmetry    "X Y"
    property MASKHINTS_HVTP "0 [internal [lindex $hvtp_range 0]] $right [internal [lindex $hvtp_range 1]]"
    property MASKHINTS_PSDM "0 [internal [lindex $psdm_range 0]] $right [internal [lindex $psdm_range 1]]"
    property MASKHINTS_NSDM "0 [internal [lindex $nsdm_range 0]] $right [internal [lindex $nsdm_range 1]]"

    # supply pins
    label_port VPWR metal1 0 [expr {$h - $rail_met1}] $w [expr {$h + $rail_met1}] inout power abutment
    label_port VGND metal1 0 [expr {-$rail_met1}] $w $rail_met1 inout ground abutment
    label_port VPB  nwell  $rail_mcon_x [expr {$h - $rail_li1}] [expr {$rail_mcon_x + $cut}] [expr {$h + $rail_li1}] inout power
    label_port VNB  pwell  $rail_mcon_x [expr {-$rail_li1}] [expr {$rail_mcon_x + $cut}] $rail_li1 inout ground
}

# npc_band: a full-width nitride poly cut hint from y1 to y2
#
# Magic grows the cut 0.1 um around each poly contact, and one that
# ends short of a side lies closer than 0.27 um to the full-width cut
# band of a kit cell beside it. A band across the cell merges with the
# neighbour's instead.
proc sumac::npc_band {y1 y2} {
    variable cell
    if {$cell eq ""} {
        error "npc_band called before begin"
    }
    set bbox [property FIXED_BBOX]
    property MASKHINTS_NPC "0 [internal $y1] [lindex $bbox 2] [internal $y2]"
}

# ---------------- Pins ----------------

proc sumac::label_port {name layer x1 y1 x2 y2 direction use {shape ""}} {
    variable port_count
    area $x1 $y1 $x2 $y2
    label $name FreeSans 0.2um 0 0 0 c $layer
    port make [incr port_count]
    port class [dict get {input input output output inout bidirectional} $direction]
    port use $use
    if {$shape ne ""} {
        port shape $shape
    }
}

# pin: a signal pin labelled on li1
proc sumac::pin {name direction x1 y1 x2 y2 {use signal}} {
    if {$direction ni {input output inout}} {
        error "pin $name: direction '$direction' is not input, output or inout"
    }
    label_port $name locali $x1 $y1 $x2 $y2 $direction $use
}

# ---------------- Devices ----------------

# diffusion: the strip of one device type
proc sumac::diffusion {device x1 x2 y1 y2} {
    draw [device $device diffusion] $x1 $y1 $x2 $y2
}

# gate: one transistor across a strip, with poly end caps
proc sumac::gate {device xc y1 y2} {
    variable gate_length
    variable endcap
    set type [device $device gate]
    set x1 [expr {$xc - $gate_length / 2.0}]
    set x2 [expr {$xc + $gate_length / 2.0}]
    draw poly $x1 [expr {$y1 - $endcap}] $x2 $y1
    draw poly $x1 $y2 $x2 [expr {$y2 + $endcap}]
    draw $type $x1 $y1 $x2 $y2
}

# contact: a diffusion contact cut centred at xc yc
proc sumac::contact {device xc yc} {
    variable cut
    set half [expr {$cut / 2.0}]
    draw [device $device contact] \
        [expr {$xc - $half}] [expr {$yc - $half}] [expr {$xc + $half}] [expr {$yc + $half}]
}

# polycontact: cut with its poly pad, the wider enclosure along 'long' (x or y)
proc sumac::polycontact {xc yc long} {
    variable cut
    variable poly_enclosure
    lassign $poly_enclosure narrow wide
    switch -- $long {
        x {set ex $wide;   set ey $narrow}
        y {set ex $narrow; set ey $wide}
        default {error "poly contact at $xc $yc: enclosure direction '$long' is not x or y"}
    }
    set half [expr {$cut / 2.0}]
    draw poly [expr {$xc - $half - $ex}] [expr {$yc - $half - $ey}] \
               [expr {$xc + $half + $ex}] [expr {$yc + $half + $ey}]
    draw polycont [expr {$xc - $half}] [expr {$yc - $half}] [expr {$xc + $half}] [expr {$yc + $half}]
}

# mcon: li1 to met1 cut with its met1 pad, the wider enclosure along x
proc sumac::mcon {xc yc} {
    variable cut
    variable met1_enclosure
    lassign $met1_enclosure narrow wide
    set half [expr {$cut / 2.0}]
    draw metal1 [expr {$xc - $half - $wide}] [expr {$yc - $half - $narrow}] \
                 [expr {$xc + $half + $wide}] [expr {$yc + $half + $narrow}]
    draw viali [expr {$xc - $half}] [expr {$yc - $half}] [expr {$xc + $half}] [expr {$yc + $half}]
}

# ---------------- Wires ----------------

proc sumac::poly {x1 y1 x2 y2} { draw poly   $x1 $y1 $x2 $y2 }
proc sumac::li   {x1 y1 x2 y2} { draw locali $x1 $y1 $x2 $y2 }
proc sumac::met1 {x1 y1 x2 y2} { draw metal1 $x1 $y1 $x2 $y2 }

# ---------------- Output ----------------

# finish: write .mag, GDS and LEF into a folder
proc sumac::finish {folder} {
    variable cell
    if {$cell eq ""} {
        error "finish called before begin"
    }
    select top cell
    set start [pwd]

    # Magic names the cell and the LEF macro after the file written,
    # so each view is written from inside its own folder.
    foreach {sub command} {mag save gds {gds write} lef {lef write}} {
        file mkdir [file join $folder $sub]
        cd [file join $folder $sub]
        {*}$command $cell
        cd $start
    }
}
