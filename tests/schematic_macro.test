# ----------------------------------------------------------------------
# schematic_macro.test  Macro schematic generator, its netlists and logic
# ----------------------------------------------------------------------
#
# The committed netlists must be the generator's output. The logic
# check reads a netlist as text, takes each cell's port order from the
# kit's SPICE and cells/*.spice, and evaluates the decoders, row
# drivers and clock gates for every read and write address. The
# storage latches and read selects are checked by their connections.
# The slice's netlist must reach an operating point in ngspice.

package require tcltest
namespace import ::tcltest::*

namespace eval schematic_macro {
    variable root      [file dirname [file dirname [file normalize [info script]]]]
    variable generator [file join $root macro schematic.tcl]
    variable scratch   [file join $root build tests schematic_macro]
    variable designs   {sumac_lf__rf16x1 1 sumac_lf__rf16x16 16}
    variable orders    {}

    # Cells evaluated, each its inputs and its outputs with their
    # functions. The word gate is taken as a write sees it, GCLK high
    # while CLK is high and the enable was high at the rising edge.
    variable functions {
        nor2     {{A B}         {Y {!($A || $B)}}}
        nor2b    {{A B_N}       {Y {!$A && $B_N}}}
        and2     {{A B}         {X {$A && $B}}}
        and3     {{A B C}       {X {$A && $B && $C}}}
        and3b    {{A_N B C}     {X {!$A_N && $B && $C}}}
        and4bb   {{A_N B_N C D} {X {!$A_N && !$B_N && $C && $D}}}
        nand2    {{A B}         {Y {!($A && $B)}}}
        inv      {{A}           {Y {!$A}}}
        wordgate {{CLK GATE}    {GCLK {$CLK && $GATE} GCLK_N {!($CLK && $GATE)}}}
    }

    # Cells checked by their connections, each its output pins, whose
    # nets the evaluation takes as unknown.
    variable connected {
        latch    {Q_N}
        readsel  {Z}
        writedrv {Q_N}
    }
}
file delete -force $schematic_macro::scratch
file mkdir $schematic_macro::scratch

# ---------------- Files ----------------

# run: the generator's status and what it printed
proc schematic_macro::run {args} {
    variable generator
    set status [catch {exec tclsh $generator {*}$args 2>@1} output]
    list $status [regsub {\nchild process exited abnormally$} $output ""]
}

proc schematic_macro::read {path} {
    set channel [open $path]
    set text [::read $channel]
    close $channel
    return $text
}

proc schematic_macro::write {name text} {
    variable scratch
    set path [file join $scratch $name]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

# generate: the generator's netlist of a design in the scratch folder
proc schematic_macro::generate {design} {
    variable scratch
    set path [file join $scratch $design.spice]
    lassign [run $design $path] status output
    if {$status != 0} {
        error "the generator failed on $design: $output"
    }
    return $path
}

# edited: a generated netlist with each line matching PATTERN rewritten
proc schematic_macro::edited {design name pattern map} {
    set lines {}
    foreach line [split [read [generate $design]] "\n"] {
        if {[regexp $pattern $line]} {
            set line [string map $map $line]
        }
        lappend lines $line
    }
    write $name [join $lines "\n"]
}

# ---------------- Netlist reader ----------------

# logical: the lines of a SPICE text with continuations joined, each
# with the number of the line it starts on
proc schematic_macro::logical {text} {
    set lines {}
    set number 0
    foreach line [split $text "\n"] {
        incr number
        if {[string match +* $line]} {
            if {[llength $lines] == 0} {
                error "line $number continues no line"
            }
            lset lines end 1 "[lindex $lines end 1] [string range $line 1 end]"
        } else {
            lappend lines [list $number $line]
        }
    }
    return $lines
}

# parse: the netlist's design, ports and instances, each instance its
# name, cell and nets; any other line fails
proc schematic_macro::parse {path} {
    if {![file exists $path]} {
        error "no netlist $path"
    }
    set design ""
    set ports {}
    set instances {}
    set ended 0
    foreach item [logical [read $path]] {
        lassign $item number line
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] == 0 || [string match {\**} $line]} {
            continue
        }
        if {$ended} {
            error "line $number follows .ends: $line"
        }
        set head [string tolower [lindex $fields 0]]
        if {$head eq ".subckt" && $design eq "" && [llength $fields] > 1} {
            set ports [lassign $fields - design]
        } elseif {$head eq ".ends" && $design ne "" && [lrange $fields 1 end] eq $design} {
            set ended 1
        } elseif {[string match x* $head] && $design ne "" && [llength $fields] > 2
                  && ![string match *=* $line]} {
            lappend instances [list [lindex $fields 0] [lindex $fields end] [lrange $fields 1 end-1]]
        } else {
            error "unparsed line $number: $line"
        }
    }
    if {!$ended} {
        error "$path has no closed .subckt"
    }
    list $design $ports $instances
}

# orders: each cell's port order from the kit's SPICE and cells/*.spice
proc schematic_macro::orders {} {
    variable orders
    variable root
    if {[dict size $orders] > 0} {
        return $orders
    }
    set kit [file join $::env(PDK_ROOT) $::env(PDK) libs.ref sky130_fd_sc_hd spice sky130_fd_sc_hd.spice]
    set files [list $kit {*}[lsort [glob -nocomplain [file join $root cells *.spice]]]]
    if {![file exists $kit] || [llength $files] < 2} {
        error "no kit SPICE $kit or no cells/*.spice"
    }
    set found {}
    foreach path $files {
        foreach item [logical [read $path]] {
            set fields [regexp -all -inline {\S+} [lindex $item 1]]
            if {[string tolower [lindex $fields 0]] eq ".subckt"} {
                dict set found [lindex $fields 1] [lrange $fields 2 end]
            }
        }
    }
    set orders $found
}

# pins: an instance's pins and their nets
proc schematic_macro::pins {instance} {
    lassign $instance name cell nets
    set orders [orders]
    if {![dict exists $orders $cell]} {
        error "$name: no port order for $cell"
    }
    set order [dict get $orders $cell]
    if {[llength $nets] != [llength $order]} {
        error "$name has [llength $nets] nets, $cell has [llength $order] ports"
    }
    set pins {}
    foreach pin $order net $nets {
        dict set pins $pin $net
    }
    return $pins
}

# kind: a cell's function without its library and drive
proc schematic_macro::kind {cell} {
    if {![regexp {^(?:sky130_fd_sc_hd|sumac_lf)__([a-z0-9]+)_[0-9]+$} $cell -> kind]} {
        error "cell $cell is of no library the check knows"
    }
    return $kind
}

# ---------------- Evaluator ----------------

# model: the evaluated instances in an order that needs one pass, each
# its name, inputs' nets, and outputs' nets and functions, then the
# nets of the cells that are not evaluated
proc schematic_macro::model {instances inputs} {
    variable functions
    variable connected
    set drivers [dict create]
    set pending {}
    foreach instance $instances {
        lassign $instance name cell
        set pins [pins $instance]
        set kind [kind $cell]
        if {[dict exists $functions $kind]} {
            lassign [dict get $functions $kind] in out
            set nets [lmap pin $in {dict get $pins $pin}]
            set outputs {}
            foreach {pin function} $out {
                lappend outputs [dict get $pins $pin] [list $in [list expr $function]]
            }
            lappend pending [list $name $nets $outputs]
        } elseif {[dict exists $connected $kind]} {
            set outputs [lmap pin [dict get $connected $kind] {list [dict get $pins $pin] {}}]
            set outputs [concat {*}$outputs]
        } else {
            error "$name: $cell is neither evaluated nor checked"
        }
        foreach {net -} $outputs {
            dict lappend drivers $net [list $name [dict exists $functions $kind]]
        }
    }
    # Several read selects share a bitline, and no evaluated output may.
    dict for {net list} $drivers {
        if {[llength $list] > 1 && [lsearch -index 1 $list 1] >= 0} {
            error "$net is driven by [join [lmap item $list {lindex $item 0}] { and }]"
        }
    }
    set unknown {}
    dict for {net list} $drivers {
        if {[lindex $list 0 1] == 0} {
            lappend unknown $net
        }
    }
    set known [concat $inputs $unknown]
    set order {}
    while {[llength $pending] > 0} {
        set waiting {}
        foreach item $pending {
            lassign $item name nets outputs
            if {[llength [lmap net $nets {if {$net in $known} continue; set net}]] > 0} {
                lappend waiting $item
                continue
            }
            lappend order $item
            foreach {net -} $outputs {
                lappend known $net
            }
        }
        if {[llength $waiting] == [llength $pending]} {
            lassign [lindex $waiting 0] name nets
            foreach net $nets {
                if {$net ni $known && ![dict exists $drivers $net]} {
                    error "$name: its input $net is driven by nothing"
                }
            }
            error "$name: its inputs are in a loop"
        }
        set pending $waiting
    }
    list $order $unknown
}

# evaluate: every net's level, 0, 1 or x, from the inputs' levels
proc schematic_macro::evaluate {order levels} {
    foreach item $order {
        lassign $item name nets outputs
        set values [lmap net $nets {dict get $levels $net}]
        foreach {net function} $outputs {
            if {"x" in $values} {
                dict set levels $net x
            } else {
                dict set levels $net [apply $function {*}$values]
            }
        }
    }
    return $levels
}

# ---------------- Logic check ----------------

# expect: a message unless instance NAME has NET on PIN
proc schematic_macro::expect {table name pin net} {
    if {![dict exists $table $name]} {
        return [list "no instance $name"]
    }
    set found [dict get $table $name $pin]
    if {$found ne $net} {
        return [list "$name $pin on $found, not $net"]
    }
    return {}
}

# high: the indices of the nets PREFIX_0 to PREFIX_3 that are high
proc schematic_macro::high {levels prefix} {
    lmap index {0 1 2 3} {
        if {[dict get $levels ${prefix}_$index] ne "1"} continue
        set index
    }
}

# level: a message unless NET is at LEVEL
proc schematic_macro::level {levels case net level} {
    set found [dict get $levels $net]
    if {$found ne $level} {
        return [list "$case: $net is $found, not $level"]
    }
    return {}
}

# check: the messages of every connection or level that is not as
# specified, none for a correct netlist
proc schematic_macro::check {path} {
    lassign [parse $path] design ports instances
    set bits [llength [lsearch -all -regexp $ports {^WD\[[0-9]+\]$}]]
    set table {}
    foreach instance $instances {
        dict set table [lindex $instance 0] [pins $instance]
    }
    set messages {}

    # supplies
    dict for {name pins} $table {
        foreach {pin net} {VGND VGND VNB VGND VPB VPWR VPWR VPWR} {
            lappend messages {*}[expect $table $name $pin $net]
        }
    }

    # rows and array
    for {set word 0} {$word < 16} {incr word} {
        lappend messages {*}[expect $table Xrow_nand_$word A read_high_[expr {$word / 4}]]
        lappend messages {*}[expect $table Xrow_nand_$word B read_low_[expr {$word % 4}]]
        for {set bit 0} {$bit < $bits} {incr bit} {
            set latch Xlatch_${word}_$bit
            set read Xread_${word}_$bit
            lappend messages {*}[expect $table $latch D write_bitline_$bit]
            lappend messages {*}[expect $table $latch GATE word_clock_$word]
            lappend messages {*}[expect $table $latch GATE_N word_clock_n_$word]
            lappend messages {*}[expect $table $latch Q_N stored_${word}_$bit]
            lappend messages {*}[expect $table $read A stored_${word}_$bit]
            lappend messages {*}[expect $table $read S select_$word]
            lappend messages {*}[expect $table $read S_N select_n_$word]
            lappend messages {*}[expect $table $read Z read_bitline_$bit]
        }
    }

    # decoders and clock gates
    set inputs {CLK WE VGND VPWR}
    for {set index 0} {$index < 4} {incr index} {
        lappend inputs WA\[$index\] RA\[$index\]
    }
    for {set bit 0} {$bit < $bits} {incr bit} {
        lappend inputs WD\[$bit\]
    }
    # RA is the complement of WA, so a decoder fed from the other port's
    # address shows.
    lassign [model $instances $inputs] order unknown
    foreach clock {0 1} {
        foreach enable {0 1} {
            for {set address 0} {$address < 16} {incr address} {
                set read [expr {15 - $address}]
                set levels [dict create CLK $clock WE $enable VGND 0 VPWR 1]
                for {set index 0} {$index < 4} {incr index} {
                    dict set levels WA\[$index\] [expr {($address >> $index) & 1}]
                    dict set levels RA\[$index\] [expr {($read >> $index) & 1}]
                }
                for {set bit 0} {$bit < $bits} {incr bit} {
                    dict set levels WD\[$bit\] 0
                }
                foreach net $unknown {
                    dict set levels $net x
                }
                set levels [evaluate $order $levels]
                set case "CLK=$clock WE=$enable WA=$address RA=$read"
                foreach {prefix wanted} [list read_low [expr {$read % 4}] read_high [expr {$read / 4}] \
                        write_low [expr {$address % 4}]] {
                    set found [high $levels $prefix]
                    if {$found ne $wanted} {
                        lappend messages "$case: ${prefix}_i high for i in {$found}, not $wanted"
                    }
                }
                for {set group 0} {$group < 4} {incr group} {
                    set on [expr {$enable && $address / 4 == $group}]
                    lappend messages {*}[level $levels $case group_enable_$group $on]
                }
                for {set group 0} {$group < 4} {incr group} {
                    lappend messages {*}[level $levels $case write_clock_$group [expr {$clock && $enable}]]
                }
                for {set word 0} {$word < 16} {incr word} {
                    set selected [expr {$read == $word}]
                    set written [expr {$clock && $enable && $address == $word}]
                    lappend messages {*}[level $levels $case select_$word $selected]
                    lappend messages {*}[level $levels $case select_n_$word [expr {!$selected}]]
                    lappend messages {*}[level $levels $case word_clock_$word $written]
                    lappend messages {*}[level $levels $case word_clock_n_$word [expr {!$written}]]
                }
            }
        }
    }
    return $messages
}

# ---------------- Committed netlists ----------------

foreach {design bits} $schematic_macro::designs {
    test schematic_macro-committed-$design "the committed $design netlist is the generator's" -body {
        set made [schematic_macro::read [schematic_macro::generate $design]]
        expr {$made eq [schematic_macro::read [file join $schematic_macro::root macro $design.spice]]}
    } -result 1
}

# ---------------- Ports and counts ----------------

proc schematic_macro::expected_ports {bits} {
    set ports {CLK WE}
    foreach {bus width} [list WA 4 WD $bits RA 4 RD $bits] {
        for {set index 0} {$index < $width} {incr index} {
            lappend ports $bus\[$index\]
        }
    }
    lappend ports VPWR VGND
}

# counts: instances of each cell, in cell order
proc schematic_macro::counts {path} {
    set counts {}
    foreach instance [lindex [parse $path] 2] {
        dict incr counts [lindex $instance 1]
    }
    lsort -stride 2 $counts
}

foreach {design bits} $schematic_macro::designs {
    test schematic_macro-ports-$design "$design has its ports in the interface's order" -body {
        lassign [schematic_macro::parse [file join $schematic_macro::root macro $design.spice]] name ports
        list $name [expr {$ports eq [schematic_macro::expected_ports $bits]}]
    } -result [list $design 1]
}

# The inverter count is the 16 row inverters and the output inverters.
test schematic_macro-counts-slice "the slice's instances of each cell" -body {
    schematic_macro::counts [file join $schematic_macro::root macro sumac_lf__rf16x1.spice]
} -result {sky130_fd_sc_hd__and2_1 3 sky130_fd_sc_hd__and3_1 1 sky130_fd_sc_hd__and3b_1 2\
    sky130_fd_sc_hd__and4bb_1 1 sky130_fd_sc_hd__inv_2 17 sky130_fd_sc_hd__nand2_2 16\
    sky130_fd_sc_hd__nor2_1 3 sky130_fd_sc_hd__nor2b_1 6 sumac_lf__latch_1 16 sumac_lf__readsel_1 16\
    sumac_lf__wordgate_4 24 sumac_lf__writedrv_2 4}

test schematic_macro-counts-macro "the macro's instances of each cell" -body {
    schematic_macro::counts [file join $schematic_macro::root macro sumac_lf__rf16x16.spice]
} -result {sky130_fd_sc_hd__and2_1 3 sky130_fd_sc_hd__and3_1 1 sky130_fd_sc_hd__and3b_1 2\
    sky130_fd_sc_hd__and4bb_1 1 sky130_fd_sc_hd__inv_2 32 sky130_fd_sc_hd__nand2_2 16\
    sky130_fd_sc_hd__nor2_1 3 sky130_fd_sc_hd__nor2b_1 6 sumac_lf__latch_1 256 sumac_lf__readsel_1 256\
    sumac_lf__wordgate_4 24 sumac_lf__writedrv_2 16}

# ---------------- Logic ----------------

foreach {design bits} $schematic_macro::designs {
    test schematic_macro-logic-$design "$design decodes, selects and clocks every address as specified" -body {
        schematic_macro::check [file join $schematic_macro::root macro $design.spice]
    } -result {}
}

test schematic_macro-logic-swapped-rows "read selects of words 4 and 5 on each other's row are caught" -body {
    schematic_macro::check [schematic_macro::edited sumac_lf__rf16x1 swapped.spice {^Xread_[45]_} \
        {select_4 select_5 select_5 select_4 select_n_4 select_n_5 select_n_5 select_n_4}]
} -result {{Xread_4_0 S on select_5, not select_4} {Xread_4_0 S_N on select_n_5, not select_n_4}\
    {Xread_5_0 S on select_4, not select_5} {Xread_5_0 S_N on select_n_4, not select_n_5}}

test schematic_macro-logic-swapped-address "a row NAND on the other predecoder's line is caught" -body {
    schematic_macro::check [schematic_macro::edited sumac_lf__rf16x1 crossed.spice {^Xrow_nand_6 } \
        {read_high_1 read_low_1 read_low_2 read_high_2}]
} -match glob -result {{Xrow_nand_6 A on read_low_1, not read_high_1}\
    {Xrow_nand_6 B on read_high_2, not read_low_2} {CLK=0 WE=0 WA=6 RA=9: select_6 is 1, not 0}*}

test schematic_macro-logic-wrong-gate "a NAND in place of a predecoder's NOR is caught" -body {
    lindex [schematic_macro::check [schematic_macro::edited sumac_lf__rf16x1 nand.spice \
        {^Xread_low_0 } {nor2_1 nand2_1}]] 0
} -result {CLK=0 WE=0 WA=1 RA=14: read_low_i high for i in {0 2}, not 2}

test schematic_macro-logic-group "a group enable without WE is caught" -body {
    lindex [schematic_macro::check [schematic_macro::edited sumac_lf__rf16x1 group.spice \
        {^Xgroup_enable_2 } {"WE " "VPWR "}]] 0
} -result {CLK=0 WE=0 WA=8 RA=7: group_enable_2 is 1, not 0}

test schematic_macro-logic-undriven "a predecoder line that nothing drives fails" -body {
    schematic_macro::check [schematic_macro::edited sumac_lf__rf16x1 undriven.spice \
        {^Xread_low_2 } {Xread_low_2 *Xread_low_2}]
} -returnCodes error -result {Xrow_nand_2: its input read_low_2 is driven by nothing}

test schematic_macro-logic-two-drivers "two predecoder outputs on one line fail" -body {
    schematic_macro::check [schematic_macro::edited sumac_lf__rf16x1 drivers.spice \
        {^Xread_low_1 } {"read_low_1  sky" "read_low_0  sky"}]
} -returnCodes error -result {read_low_0 is driven by Xread_low_0 and Xread_low_1}

test schematic_macro-logic-net-count "an instance short of one net fails" -body {
    schematic_macro::check [schematic_macro::edited sumac_lf__rf16x1 short.spice \
        {^Xlatch_3_0 } {"write_bitline_0 " ""}]
} -returnCodes error -result {Xlatch_3_0 has 7 nets, sumac_lf__latch_1 has 8 ports}

test schematic_macro-logic-unparsed "a line that is no instance fails" -body {
    schematic_macro::check [schematic_macro::edited sumac_lf__rf16x1 resistor.spice \
        {^Xoutput_0 } {Xoutput_0 "R1 RD[0] VGND 1k\nXoutput_0"}]
} -returnCodes error -match glob -result {unparsed line * R1 RD\[0\] VGND 1k}

test schematic_macro-logic-unclosed "a netlist without .ends fails" -body {
    schematic_macro::check [schematic_macro::edited sumac_lf__rf16x1 unclosed.spice \
        {^\.ends } {.ends *}]
} -returnCodes error -match glob -result {*unclosed.spice has no closed .subckt}

test schematic_macro-logic-unknown-cell "a cell of no known function fails" -body {
    schematic_macro::check [schematic_macro::edited sumac_lf__rf16x1 xor.spice \
        {^Xread_low_3 } {and2_1 xor2_1}]
} -returnCodes error -result {Xread_low_3: sky130_fd_sc_hd__xor2_1 is neither evaluated nor checked}

test schematic_macro-logic-absent "an absent netlist fails" -body {
    schematic_macro::check [file join $schematic_macro::scratch absent.spice]
} -returnCodes error -match glob -result {no netlist *absent.spice}

# ---------------- Refused input ----------------

# refused: the generator's status and message, and whether it left a file
proc schematic_macro::refused {out args} {
    lassign [run {*}$args] status output
    list $status $output [file exists $out] [file exists $out.partial]
}

test schematic_macro-refused-design "an unknown design fails and writes nothing" -body {
    set out [file join $schematic_macro::scratch sumac_lf__rf32x1.spice]
    schematic_macro::refused $out sumac_lf__rf32x1 $out
} -result {1 {schematic.tcl: unknown design 'sumac_lf__rf32x1': the designs are sumac_lf__rf16x1 and sumac_lf__rf16x16} 0 0}

test schematic_macro-refused-no-arguments "no arguments fail" -body {
    schematic_macro::run
} -result {1 {schematic.tcl: expected two arguments, a design and an output file, but got 0
usage: tclsh macro/schematic.tcl DESIGN FILE}}

test schematic_macro-refused-no-file "a design without an output file fails" -body {
    schematic_macro::run sumac_lf__rf16x1
} -result {1 {schematic.tcl: expected two arguments, a design and an output file, but got 1
usage: tclsh macro/schematic.tcl DESIGN FILE}}

test schematic_macro-refused-extra "a third argument fails and writes nothing" -body {
    set out [file join $schematic_macro::scratch extra.spice]
    schematic_macro::refused $out sumac_lf__rf16x1 $out more
} -result {1 {schematic.tcl: expected two arguments, a design and an output file, but got 3
usage: tclsh macro/schematic.tcl DESIGN FILE} 0 0}

test schematic_macro-refused-unwritable "an output under a plain file fails and writes nothing" -body {
    set plain [schematic_macro::write plain ""]
    set out [file join $plain sumac_lf__rf16x1.spice]
    set result [schematic_macro::refused $out sumac_lf__rf16x1 $out]
    lset result 1 [string match "schematic.tcl: cannot write $out: *" [lindex $result 1]]
} -result {1 1 0 0}

test schematic_macro-refused-folder "an output that is a folder fails and leaves it empty" -body {
    set out [file join $schematic_macro::scratch folder]
    file mkdir $out
    lassign [schematic_macro::run sumac_lf__rf16x1 $out] status output
    list $status $output [glob -nocomplain -directory $out *] [file exists $out.partial]
} -result [list 1 "schematic.tcl: cannot write [file join $schematic_macro::scratch folder]: it is a folder" {} 0]

# ---------------- Operating point ----------------

# operating_point: RD's level from the slice deck's ngspice log
proc schematic_macro::operating_point {log} {
    if {![file exists $log]} {
        error "no ngspice log $log"
    }
    set text [read $log]
    if {[regexp -nocase -line {^.*(error|singular|timestep too small|failed|not converge).*$} $text line]} {
        error "ngspice reported '[string trim $line]'"
    }
    set found [regexp -all -inline -line {^v\(rd\) = (.*)$} $text]
    if {[llength $found] != 2} {
        error "[expr {[llength $found] / 2}] lines of v(rd) in $log, not 1"
    }
    # string is double takes nan and inf, so the form is matched instead.
    set value [string trim [lindex $found 1]]
    if {![regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $value]} {
        error "v(rd) '$value' is not a number"
    }
    return [expr {double($value)}]
}

# simulate: the slice deck on a netlist, its ngspice log
proc schematic_macro::simulate {netlist folder} {
    variable root
    set models [file join $::env(PDK_ROOT) $::env(PDK) libs.tech combined sky130.lib.spice]
    set kit [file join $::env(PDK_ROOT) $::env(PDK) libs.ref sky130_fd_sc_hd spice sky130_fd_sc_hd.spice]
    foreach path [list $models $kit $netlist] {
        if {![file exists $path]} {
            error "no file $path"
        }
    }
    file mkdir $folder
    set text [read [file join $root tests cases schematic_macro_op.sp]]
    set channel [open [file join $folder deck.sp] w]
    puts $channel [string map [list MODELS $models KIT $kit CELLS [file join $root cells] \
        SLICE $netlist] $text]
    close $channel
    set channel [open [file join $folder .spiceinit] w]
    puts $channel "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1"
    close $channel
    set log [file join $folder run.log]
    if {[catch {exec sh -c "cd '$folder' && exec env OMP_NUM_THREADS=1 ngspice -b deck.sp > run.log 2>&1"}]} {
        error "ngspice stopped on $netlist, see $log"
    }
    return $log
}

test schematic_macro-operating-point "the slice reaches an operating point in ngspice" -body {
    set start [clock milliseconds]
    set log [schematic_macro::simulate [file join $schematic_macro::root macro sumac_lf__rf16x1.spice] \
        [file join $schematic_macro::scratch operating_point]]
    set level [schematic_macro::operating_point $log]
    puts [outputChannel] [format "slice operating point: RD at %.3f V in %.1f s" $level \
        [expr {([clock milliseconds] - $start) / 1000.0}]]
    expr {$level >= 0.0 && $level <= 1.8}
} -result 1

test schematic_macro-operating-point-error "an ngspice error line fails and is quoted" -body {
    schematic_macro::operating_point [schematic_macro::write error.log \
        "Error: unknown subckt: x1.xlatch_3_0\nv(rd) = 1.8\n"]
} -returnCodes error -result {ngspice reported 'Error: unknown subckt: x1.xlatch_3_0'}

test schematic_macro-operating-point-missing "a log without v(rd) fails" -body {
    schematic_macro::operating_point [schematic_macro::write missing.log "No. of Data Rows : 1\n"]
} -returnCodes error -match glob -result {0 lines of v(rd) in *missing.log, not 1}

test schematic_macro-operating-point-garbled "a v(rd) that is not a number fails" -body {
    schematic_macro::operating_point [schematic_macro::write garbled.log "v(rd) = 1.8.0e+00\n"]
} -returnCodes error -result {v(rd) '1.8.0e+00' is not a number}

test schematic_macro-operating-point-absent "an absent log fails" -body {
    schematic_macro::operating_point [file join $schematic_macro::scratch absent.log]
} -returnCodes error -match glob -result {no ngspice log *absent.log}

cleanupTests
