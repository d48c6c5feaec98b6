# ----------------------------------------------------------------------
# cdl.tcl  Writes the library and design CDL from the schematics
# ----------------------------------------------------------------------
#
# Usage: tclsh cdl/cdl.tcl [-out DIR] [-cells FILES] [-designs FILES] [-kit FILE]
#
# Writes DIR/sumac_lf.cdl with every cell of the -cells schematics, and
# DIR/DESIGN.cdl for each -designs schematic with the project's cells
# that it uses. The defaults are cdl/, cells/*.spice, the slice's and
# the macro's schematics in macro/, and the kit's sky130_fd_sc_hd.cdl
# under $PDK_ROOT. A failure writes no file.
#
# The CDL follows the kit's own. A transistor is an M line in drain,
# gate, source and bulk order, its model named without the
# sky130_fd_pr__ prefix, with m, w, l and mult and its sizes in
# micrometres. A subcircuit call ends with '/ CELL'. Each subcircuit
# carries a *.PININFO line whose directions come from the Verilog model
# beside its schematic, CELL.v.
#
# The schematics give sizes as plain numbers of micrometres, which the
# kit's ngspice library scales by its 'scale' option. A size with a
# unit suffix would be scaled twice, so it is refused.

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tools text.tcl]

proc fail {message} {
    puts stderr "cdl.tcl: $message"
    exit 1
}

# ---------------- Kit conventions ----------------

# Transistor models of the schematics and their names in the kit's CDL
set device_models {
    sky130_fd_pr__nfet_01v8          nfet_01v8
    sky130_fd_pr__special_nfet_01v8  special_nfet_01v8
    sky130_fd_pr__pfet_01v8_hvt      pfet_01v8_hvt
}

# The kit's CDL marks its supply and bias pins as inputs.
set supply_pins {VPWR VGND VPB VNB}

set directions {input I output O inout B}

set library_name sumac_lf

# shown: a path as the banner names it, from the project root
proc shown {file} {
    set path [file normalize $file]
    if {[string first "$::root/" $path] == 0} {
        return [string range $path [string length "$::root/"] end]
    }
    return $file
}

# statements: a SPICE text's statements, each its first line number and
# text, with '+' lines joined; a section title is a statement with no
# text and the title, and other comments and blank lines are dropped
proc statements {text file} {
    set found {}
    set number 0
    foreach line [split $text "\n"] {
        incr number
        set line [string trim $line]
        if {[regexp {^\*\s*-{4,}\s+(.*?)\s+-{4,}$} $line -> title]} {
            lappend found [list $number "" $title]
            continue
        }
        if {$line eq "" || [string index $line 0] eq "*"} {
            continue
        }
        if {[string index $line 0] eq "+"} {
            if {[llength $found] == 0 || [lindex $found end 1] eq ""} {
                error "$file:$number: a continuation line with no statement before it"
            }
            lset found end 1 "[lindex $found end 1] [string range $line 1 end]"
            continue
        }
        lappend found [list $number $line]
    }
    return $found
}

# size: a plain positive number of micrometres, or an error
proc size {text where} {
    if {![regexp {^(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?$} $text] || ![string is double -strict $text]} {
        error "$where: '$text' is not a plain number of micrometres"
    }
    if {$text <= 0} {
        error "$where: '$text' is not a positive size"
    }
    return $text
}

# schematic: the subcircuits of a SPICE schematic, each a dict of its
# pins, its statements and where it opens
proc schematic {file} {
    set text [text::read $file]
    set circuits [dict create]
    set open ""
    set section ""
    foreach statement [statements $text $file] {
        lassign $statement number line title
        set where "$file:$number"
        if {$line eq ""} {
            set section $title
            continue
        }
        set words [regexp -all -inline {\S+} $line]
        set head [string tolower [lindex $words 0]]
        switch -glob -- $head {
            .subckt {
                if {$open ne ""} {
                    error "$where: .subckt inside subcircuit $open"
                }
                set open [lindex $words 1]
                if {$open eq "" || [dict exists $circuits $open]} {
                    error "$where: a .subckt without a name or with a second name '$open'"
                }
                set pins [lrange $words 2 end]
                if {[llength $pins] == 0 || [llength [lsort -unique $pins]] != [llength $pins]} {
                    error "$where: subcircuit $open has no pins or a pin twice"
                }
                dict set circuits $open [dict create pins $pins instances {} where $where]
                set section ""
            }
            .ends {
                if {$open eq "" || ([llength $words] > 1 && [lindex $words 1] ne $open)} {
                    error "$where: '$line' closes no open subcircuit"
                }
                set open ""
            }
            x* {
                if {$open eq ""} {
                    error "$where: an instance outside any subcircuit"
                }
                set nodes {}
                set parameters {}
                foreach word [lrange $words 1 end] {
                    if {[regexp {^([A-Za-z]\w*)=(.*)$} $word -> key value]} {
                        if {$value eq "" || [dict exists $parameters [string tolower $key]]} {
                            error "$where: parameter '$word' is empty or given twice"
                        }
                        dict set parameters [string tolower $key] $value
                    } elseif {[dict size $parameters] > 0 || [string first = $word] >= 0} {
                        error "$where: unparsed word '$word' in an instance"
                    } else {
                        lappend nodes $word
                    }
                }
                if {[llength $nodes] < 2} {
                    error "$where: instance [lindex $words 0] has no nodes and model"
                }
                set instances [dict get $circuits $open instances]
                lappend instances [dict create name [lindex $words 0] nodes [lrange $nodes 0 end-1] \
                    model [lindex $nodes end] parameters $parameters where $where section $section]
                dict set circuits $open instances $instances
            }
            default {
                error "$where: unparsed line '$line'"
            }
        }
    }
    if {$open ne ""} {
        error "$file: subcircuit $open has no .ends"
    }
    if {[dict size $circuits] == 0} {
        error "$file: no subcircuit"
    }
    return $circuits
}

# ports: the directions of a Verilog model's ports, bus ports by bit
proc ports {file} {
    set text [text::read $file]
    if {![regexp {\ymodule\s+(\w+)\s*\((.*?)\);} $text -> module header]} {
        error "$file: no module header"
    }
    set found [dict create]
    foreach {- direction from to name} [regexp -all -inline \
            {\y(input|output|inout)\s+(?:wire\s+|reg\s+)?(?:\[\s*(\d+)\s*:\s*(\d+)\s*\]\s*)?(\w+)} $header] {
        if {$from eq ""} {
            dict set found $name $direction
            continue
        }
        for {set bit [expr {min($from, $to)}]} {$bit <= max($from, $to)} {incr bit} {
            dict set found "$name\[$bit\]" $direction
        }
    }
    if {[dict size $found] == 0} {
        error "$file: module $module declares no ports"
    }
    return [list $module $found]
}

# kit_cells: the pins of every subcircuit of the kit's CDL
proc kit_cells {file} {
    set found [dict create]
    foreach {- name pins} [regexp -all -inline -line {^\.SUBCKT\s+(\S+)\s+(.*)$} [text::read $file]] {
        dict set found $name [regexp -all -inline {\S+} $pins]
    }
    if {[dict size $found] == 0} {
        error "$file: no .SUBCKT line"
    }
    return $found
}

# ---------------- Writing ----------------

# micrometres: a size as the kit writes it, 1.0 rather than 1
proc micrometres {value} {
    set text [format %.6g $value]
    if {![regexp {[.e]} $text]} {
        append text .0
    }
    return $text
}

# pininfo: the *.PININFO line of a subcircuit from its model's ports
proc pininfo {name pins model} {
    global supply_pins directions
    lassign [ports $model] module found
    if {$module ne $name} {
        error "$model: module $module, not $name"
    }
    set fields {}
    foreach pin $pins {
        if {$pin in $supply_pins} {
            lappend fields $pin:I
        } elseif {[dict exists $found $pin]} {
            lappend fields $pin:[dict get $directions [dict get $found $pin]]
        } else {
            error "$model: no port $pin of subcircuit $name"
        }
    }
    foreach port [dict keys $found] {
        if {$port ni $pins && $port ni $supply_pins} {
            error "$model: port $port is no pin of subcircuit $name"
        }
    }
    return "*.PININFO [join $fields " "]"
}

# line: one statement of a subcircuit in CDL
proc line {instance known kit} {
    global device_models
    dict with instance {}
    if {[dict exists $device_models $model]} {
        if {[llength $nodes] != 4} {
            error "$where: transistor $name has [llength $nodes] nodes, not drain, gate, source and bulk"
        }
        foreach key [dict keys $parameters] {
            if {$key ni {w l m}} {
                error "$where: transistor parameter '$key' is not w, l or m"
            }
        }
        foreach key {w l} {
            if {![dict exists $parameters $key]} {
                error "$where: transistor $name has no $key"
            }
        }
        set count [expr {[dict exists $parameters m] ? [dict get $parameters m] : 1}]
        if {![regexp {^[1-9]\d*$} $count]} {
            error "$where: m=$count is not a whole number of devices"
        }
        set width  [micrometres [size [dict get $parameters w] "$where: w"]]
        set length [micrometres [size [dict get $parameters l] "$where: l"]]
        return "M[string range $name 1 end] [join $nodes " "] [dict get $device_models $model] m=$count w=$width l=$length mult=1"
    }
    if {[dict exists $known $model]} {
        set pins [dict get $known $model pins]
    } elseif {[dict exists $kit $model]} {
        set pins [dict get $kit $model]
    } else {
        error "$where: model $model is no transistor of the kit's CDL, no cell of the schematics and no kit cell"
    }
    if {[dict size $parameters] > 0} {
        error "$where: instance $name of $model has parameters"
    }
    if {[llength $pins] != [llength $nodes]} {
        error "$where: instance $name has [llength $nodes] nodes, and $model has [llength $pins] pins"
    }
    return "$name [join $nodes " "] / $model"
}

# align: statements with the words of each column padded to one width,
# among the statements of the same kind and word count
proc align {statements} {
    set widths [dict create]
    foreach statement $statements {
        set words [regexp -all -inline {\S+} $statement]
        set key [list [string index $statement 0] [llength $words]]
        set column 0
        foreach word $words {
            dict set widths $key $column [expr {max([string length $word], \
                [dict exists $widths $key $column] ? [dict get $widths $key $column] : 0)}]
            incr column
        }
    }
    set aligned {}
    foreach statement $statements {
        set words [regexp -all -inline {\S+} $statement]
        set key [list [string index $statement 0] [llength $words]]
        set padded {}
        set column 0
        foreach word [lrange $words 0 end-1] {
            lappend padded [format %-*s [dict get $widths $key $column] $word]
            incr column
        }
        lappend padded [lindex $words end]
        lappend aligned [join $padded " "]
    }
    return $aligned
}

# header: the .SUBCKT line, a long one continued by bus on '+' lines
proc header {name pins} {
    if {[string length ".SUBCKT $name [join $pins " "]"] <= 80} {
        return [list ".SUBCKT $name [join $pins " "]"]
    }
    set lines [list ".SUBCKT $name"]
    set group {}
    set previous ""
    set previous_bus 0
    foreach pin $pins {
        set base [regsub {\[\d+\]$} $pin ""]
        set bus [expr {$base ne $pin}]
        if {$group ne "" && $base ne $previous && ($bus || $previous_bus)} {
            lappend lines "+ [join $group " "]"
            set group {}
        }
        lappend group $pin
        set previous $base
        set previous_bus $bus
    }
    lappend lines "+ [join $group " "]"
    return $lines
}

# subcircuit: the CDL text of one subcircuit
proc subcircuit {name circuit known kit model} {
    set pins [dict get $circuit pins]
    set text [concat [header $name $pins] [list [pininfo $name $pins $model]]]
    set rule [string repeat - 16]
    set statements {}
    set section ""
    foreach instance [concat [dict get $circuit instances] [list {}]] {
        if {$instance eq "" || [dict get $instance section] ne $section} {
            lappend text {*}[align $statements]
            set statements {}
            if {$instance eq ""} {
                break
            }
            set section [dict get $instance section]
            lappend text "" "* $rule $section $rule"
        }
        lappend statements [line $instance $known $kit]
    }
    lappend text ".ENDS $name" ""
    return [join $text "\n"]
}

# used: the subcircuits of KNOWN that NAME calls, callees first
proc used {name known {found {}}} {
    foreach instance [dict get $known $name instances] {
        set model [dict get $instance model]
        if {[dict exists $known $model] && $model ni $found} {
            set found [used $model $known $found]
            lappend found $model
        }
    }
    return $found
}

# banner: a written file's banner, naming the generator and its sources
proc banner {file description sources notes} {
    set rule "* [string repeat - 70]"
    set text [list $rule "* [file tail $file]  $description" $rule "*"]
    foreach line [wrap "Generated by cdl/cdl.tcl from [join $sources ", "]. Do not edit\
            it, but remake it with the command below."] {
        lappend text "* $line"
    }
    lappend text "*" "*     make cdl" "*"
    foreach note $notes {
        lappend text [string trimright "* $note"]
    }
    lappend text "" ""
    return [join $text "\n"]
}

# wrap: a note's sentences as comment lines of at most 70 characters
proc wrap {text} {
    set lines {}
    set current ""
    foreach word [split $text " "] {
        if {$current ne "" && [string length "$current $word"] > 70} {
            lappend lines $current
            set current $word
        } else {
            set current [string trim "$current $word"]
        }
    }
    lappend lines $current
    return $lines
}

# ---------------- Main ----------------

set options [dict create \
    -out     [file join $root cdl] \
    -cells   [lsort [glob -nocomplain [file join $root cells *.spice]]] \
    -designs [list [file join $root macro sumac_lf__rf16x1.spice] [file join $root macro sumac_lf__rf16x16.spice]] \
    -kit     ""]
if {[info exists env(PDK_ROOT)] && [info exists env(PDK)]} {
    dict set options -kit [file join $env(PDK_ROOT) $env(PDK) libs.ref sky130_fd_sc_hd cdl sky130_fd_sc_hd.cdl]
}
if {[llength $argv] % 2 != 0} {
    fail "usage: tclsh cdl/cdl.tcl \[-out DIR\] \[-cells FILES\] \[-designs FILES\] \[-kit FILE\]"
}
foreach {key value} $argv {
    if {![dict exists $options $key]} {
        fail "unknown option '$key'; the options are [join [dict keys $options] ", "]"
    }
    dict set options $key $value
}

if {[catch {
    set out          [dict get $options -out]
    set cell_files   [dict get $options -cells]
    set design_files [dict get $options -designs]
    if {[dict get $options -kit] eq ""} {
        error "no kit CDL: set PDK_ROOT and PDK or give -kit"
    }
    if {[llength $cell_files] == 0} {
        error "no cell schematics"
    }
    set kit [kit_cells [dict get $options -kit]]
    set known [dict create]
    set models [dict create]
    set outputs {}

    # Cells
    set cell_names {}
    foreach file $cell_files {
        dict for {name circuit} [schematic $file] {
            if {[dict exists $known $name]} {
                error "$file: subcircuit $name is defined twice"
            }
            dict set known $name $circuit
            dict set models $name [file rootname $file].v
            lappend cell_names $name
        }
    }
    set text [banner sumac_lf.cdl "CDL of the sumac_lf row cells" \
        [lmap file $cell_files {shown $file}] \
        [wrap "Sizes are in micrometres, as in the kit's CDL."]]
    foreach name $cell_names {
        append text [subcircuit $name [dict get $known $name] $known $kit [dict get $models $name]] "\n"
    }
    lappend outputs $library_name.cdl $text

    # Designs
    foreach file $design_files {
        set circuits [schematic $file]
        if {[dict size $circuits] != 1} {
            error "$file holds [dict size $circuits] subcircuits, not one design"
        }
        set design [lindex [dict keys $circuits] 0]
        set all [dict merge $known $circuits]
        set cells [used $design $all]
        set kit_used {}
        foreach name [concat $cells $design] {
            foreach instance [dict get $all $name instances] {
                set model [dict get $instance model]
                if {![dict exists $all $model] && [dict exists $kit $model] && $model ni $kit_used} {
                    lappend kit_used $model
                }
            }
        }
        set notes [wrap "Sizes are in micrometres, as in the kit's CDL."]
        if {[llength $kit_used] > 0} {
            lappend notes ""
            lappend notes {*}[wrap "The kit's cells below are called but not defined here.\
                An LVS run reads them from the kit's CDL,\
                libs.ref/sky130_fd_sc_hd/cdl/sky130_fd_sc_hd.cdl under the kit's root."]
            lappend notes ""
            foreach model [lsort $kit_used] {
                lappend notes "    $model"
            }
        }
        set folders [lsort -unique [lmap cell $cell_files {string cat [shown [file dirname $cell]] /}]]
        set text [banner $design.cdl "CDL of $design and the cells it uses" \
            [list "[shown $file] and the cells' schematics in [join $folders ", "]"] $notes]
        foreach name $cells {
            append text [subcircuit $name [dict get $all $name] $all $kit [dict get $models $name]] "\n"
        }
        append text [subcircuit $design [dict get $circuits $design] $all $kit [file rootname $file].v]
        lappend outputs $design.cdl $text
    }

    # Write only once every file is made
    file mkdir $out
    foreach {name text} $outputs {
        set target [file join $out $name]
        set channel [open $target.new w]
        puts -nonewline $channel $text
        close $channel
        file rename -force $target.new $target
        puts "wrote [shown $target]"
    }
} message]} {
    fail $message
}
