# ----------------------------------------------------------------------
# schematic.tcl  Writes the SPICE schematic of the register file
# ----------------------------------------------------------------------
#
# Usage: tclsh macro/schematic.tcl DESIGN FILE
# Writes the schematic of DESIGN, sumac_lf__rf16x1 or sumac_lf__rf16x16,
# to FILE as the LVS reference of the tiled layout. It is built from
# macro/params.tcl and the logical connections of architecture
# sections 5 and 6, never from the layout. Each block of the netlist is
# one procedure in the table at the end of the connections, and each
# instance names its pins, so a connection is changed on one line.
# A failure writes no file.

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root macro params.tcl]

proc fail {message} {
    puts stderr "schematic.tcl: $message"
    exit 1
}

# ---------------- Port orders ----------------

# Port orders from the kit's SPICE and the project's cells/*.spice.
# The supply pins are filled in by instance.
set port_orders {
    sky130_fd_sc_hd__nor2_1    {A B VGND VNB VPB VPWR Y}
    sky130_fd_sc_hd__nor2b_1   {A B_N VGND VNB VPB VPWR Y}
    sky130_fd_sc_hd__and2_1    {A B VGND VNB VPB VPWR X}
    sky130_fd_sc_hd__and3_1    {A B C VGND VNB VPB VPWR X}
    sky130_fd_sc_hd__and3b_1   {A_N B C VGND VNB VPB VPWR X}
    sky130_fd_sc_hd__and4bb_1  {A_N B_N C D VGND VNB VPB VPWR X}
    sky130_fd_sc_hd__nand2_2   {A B VGND VNB VPB VPWR Y}
    sky130_fd_sc_hd__inv_2     {A VGND VNB VPB VPWR Y}
    sumac_lf__latch_1          {D GATE GATE_N VGND VNB VPB VPWR Q_N}
    sumac_lf__wordgate_4       {CLK GATE VGND VNB VPB VPWR GCLK GCLK_N}
    sumac_lf__readsel_1        {A S S_N VGND VNB VPB VPWR Z}
    sumac_lf__writedrv_2       {D CLK VGND VNB VPB VPWR Q_N}
}
set supplies {VGND VGND VNB VGND VPB VPWR VPWR VPWR}

# ---------------- Netlist model ----------------

# Instances of the current section, each its name, cell, the nets
# before its supplies and the nets from its supplies on.
set section {}

# instance: PINS alternates the signal pins and their nets
proc instance {name cell pins} {
    global port_orders supplies section
    if {![dict exists $port_orders $cell]} {
        error "X$name: no port order for cell $cell"
    }
    set connected [dict merge $supplies $pins]
    set order [dict get $port_orders $cell]
    foreach pin [dict keys $connected] {
        if {$pin ni $order} {
            error "X$name: $cell has no pin $pin"
        }
    }
    set nets {}
    foreach pin $order {
        if {![dict exists $connected $pin]} {
            error "X$name: pin $pin of $cell is not connected"
        }
        lappend nets [dict get $connected $pin]
    }
    set split [lsearch -exact $order VGND]
    lappend section [list X$name $cell [lrange $nets 0 $split-1] [lrange $nets $split end]]
}

# ---------------- Connections ----------------

namespace eval block {}

# predecoder: a 2-to-4 decoder of the address pair HIGH, LOW into
# NAME_0 to NAME_3, NAME_i high when the pair is i
proc block::predecoder {name high low} {
    lassign $macro::predecode zero one two three
    instance ${name}_0 $zero  [list A $high B   $low  Y ${name}_0]
    instance ${name}_1 $one   [list A $high B_N $low  Y ${name}_1]
    instance ${name}_2 $two   [list A $low  B_N $high Y ${name}_2]
    instance ${name}_3 $three [list A $high B   $low  X ${name}_3]
}

proc block::predecoders {bits} {
    predecoder read_low   RA\[1\] RA\[0\]
    predecoder read_high  RA\[3\] RA\[2\]
    predecoder write_low  WA\[1\] WA\[0\]
}

# group_decode: group_enable_g is WE and WA[3:2] = g
proc block::group_decode {bits} {
    lassign $macro::group_decode zero one two three
    instance group_enable_0 $zero  {A_N WA[3] B_N WA[2] C WE D WE X group_enable_0}
    instance group_enable_1 $one   {A_N WA[3] B   WA[2] C WE      X group_enable_1}
    instance group_enable_2 $two   {A_N WA[2] B   WA[3] C WE      X group_enable_2}
    instance group_enable_3 $three {A   WA[3] B   WA[2] C WE      X group_enable_3}
}

# data_gates: one a group, each clocking the four drivers under it, so
# that the write clock's load keeps the write data's hold short
proc block::data_gates {bits} {
    for {set group 0} {$group < $macro::groups} {incr group} {
        instance data_gate_$group sumac_lf__wordgate_4 [list CLK CLK GATE WE \
            GCLK write_clock_$group GCLK_N data_gate_${group}_gclk_n]
    }
}

proc block::group_gates {bits} {
    for {set group 0} {$group < $macro::groups} {incr group} {
        instance group_gate_$group sumac_lf__wordgate_4 [list CLK CLK GATE group_enable_$group \
            GCLK group_clock_$group GCLK_N group_gate_${group}_gclk_n]
    }
}

proc block::word_gates {bits} {
    set span [expr {$macro::words / $macro::groups}]
    for {set word 0} {$word < $macro::words} {incr word} {
        instance word_gate_$word sumac_lf__wordgate_4 [list CLK group_clock_[expr {$word / $span}] \
            GATE write_low_[expr {$word % $span}] GCLK word_clock_$word GCLK_N word_clock_n_$word]
    }
}

proc block::row_nands {bits} {
    set span [expr {$macro::words / $macro::groups}]
    for {set word 0} {$word < $macro::words} {incr word} {
        instance row_nand_$word $macro::row_nand [list A read_high_[expr {$word / $span}] \
            B read_low_[expr {$word % $span}] Y select_n_$word]
    }
}

proc block::row_inverters {bits} {
    for {set word 0} {$word < $macro::words} {incr word} {
        instance row_inverter_$word $macro::row_inverter [list A select_n_$word Y select_$word]
    }
}

proc block::latches {bits} {
    for {set word 0} {$word < $macro::words} {incr word} {
        for {set bit 0} {$bit < $bits} {incr bit} {
            instance latch_${word}_$bit sumac_lf__latch_1 [list D write_bitline_$bit \
                GATE word_clock_$word GATE_N word_clock_n_$word Q_N stored_${word}_$bit]
        }
    }
}

proc block::read_selects {bits} {
    for {set word 0} {$word < $macro::words} {incr word} {
        # row of the select pair
        set row $word
        for {set bit 0} {$bit < $bits} {incr bit} {
            instance read_${word}_$bit sumac_lf__readsel_1 [list A stored_${word}_$bit \
                S select_$row S_N select_n_$row Z read_bitline_$bit]
        }
    }
}

# write_drivers: the drivers past the data width are the slice's dummy
# clock loads, so that its write clock is loaded as the macro's
proc block::write_drivers {bits} {
    for {set driver 0} {$driver < [macro::driver_count $bits]} {incr driver} {
        if {$driver < $bits} {
            set pins [list D WD\[$driver\] Q_N write_bitline_$driver]
        } else {
            set pins [list D VGND Q_N write_${driver}_q_n]
        }
        set group [expr {$driver * $macro::groups / $macro::drivers}]
        instance write_$driver sumac_lf__writedrv_2 [list CLK write_clock_$group {*}$pins]
    }
}

proc block::outputs {bits} {
    for {set bit 0} {$bit < $bits} {incr bit} {
        instance output_$bit $macro::output [list A read_bitline_$bit Y RD\[$bit\]]
    }
}

# Sections of the netlist in order, each a title and its procedure,
# which is called with the data width.
set blocks {
    "Predecoders"              predecoders
    "Group decode"             group_decode
    "Data gates"               data_gates
    "Group gates"              group_gates
    "Word gates"               word_gates
    "Row NANDs"                row_nands
    "Row inverters"            row_inverters
    "Storage latches"          latches
    "Read selects"             read_selects
    "Write drivers"            write_drivers
    "Output inverters"         outputs
}

# ---------------- SPICE ----------------

# ports: the subcircuit's ports, one bus a line
proc ports {bits} {
    set lines [list "CLK WE"]
    foreach {bus width} [list WA 4 WD $bits RA 4 RD $bits] {
        set names {}
        for {set index 0} {$index < $width} {incr index} {
            lappend names $bus\[$index\]
        }
        lappend lines [join $names]
    }
    lappend lines "VPWR VGND"
}

# widths: the widest field at each position of a list of rows
proc widths {rows} {
    set widths {}
    foreach row $rows {
        set index 0
        foreach field $row {
            set width [string length $field]
            if {$index >= [llength $widths]} {
                lappend widths $width
            } elseif {$width > [lindex $widths $index]} {
                lset widths $index $width
            }
            incr index
        }
    }
    return $widths
}

# aligned: each row's fields padded to the widths, one string a row
proc aligned {rows} {
    set widths [widths $rows]
    set lines {}
    foreach row $rows {
        set fields {}
        foreach width $widths field $row {
            lappend fields [format %-*s $width $field]
        }
        lappend lines [join $fields]
    }
    return $lines
}

# columns: one section's instance lines, the inputs of cells with
# fewer inputs padded so that the supplies, outputs and cells align
proc columns {instances} {
    set rows {}
    foreach item $instances {
        lassign $item name cell inputs rest
        lappend rows [list $name {*}$inputs]
    }
    set heads [aligned $rows]
    set rows {}
    foreach item $instances head $heads {
        lassign $item name cell inputs rest
        lappend rows [list $head {*}$rest $cell]
    }
    return [lmap line [aligned $rows] {string trimright $line}]
}

proc spice {design path} {
    global blocks section
    set bits [macro::bits $design]
    set rule "* [string repeat - 70]"
    set remake "tclsh macro/schematic.tcl $design macro/$design.spice"
    set lines [list $rule \
        "* [file tail $path]  Register file of $macro::words words by $bits bit[expr {$bits > 1 ? "s" : ""}], schematic" \
        $rule "*" \
        "* Generated by macro/schematic.tcl from macro/params.tcl. Do not edit" \
        "* it, but remake it with the command below." "*" \
        "*     $remake" "" ".subckt $design"]
    foreach line [ports $bits] {
        lappend lines "+ $line"
    }
    foreach {title name} $blocks {
        set section {}
        block::$name $bits
        lappend lines "" "* ---------------- $title ----------------" {*}[columns $section]
    }
    lappend lines "" ".ends $design"
    return "[join $lines \n]\n"
}

# ---------------- Main ----------------

set usage "usage: tclsh macro/schematic.tcl DESIGN FILE"
if {[llength $argv] != 2} {
    fail "expected two arguments, a design and an output file, but got [llength $argv]\n$usage"
}
lassign $argv design path
if {[catch {macro::bits $design} message]} {
    fail $message
}
if {$macro::words != 16 || $macro::groups != 4} {
    fail "the decoders are 2-to-4, so the words must be 16 and the groups 4"
}
if {[file isdirectory $path]} {
    fail "cannot write $path: it is a folder"
}
if {[catch {spice $design $path} text]} {
    fail $text
}
set partial $path.partial
if {[catch {
    set channel [open $partial w]
    puts -nonewline $channel $text
    close $channel
    file rename -force $partial $path
} message]} {
    if {[file exists $partial]} {
        file delete $partial
    }
    fail "cannot write $path: $message"
}
puts "wrote $path"
