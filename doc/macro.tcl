# ----------------------------------------------------------------------
# macro.tcl  Writes the register file macro's datasheet
# ----------------------------------------------------------------------
#
# Usage: tclsh doc/macro.tcl VALUES LIMITS LEF OUT RUN [LIBERTY ...]
# Reads the spec/values.csv that 'signoff run signoff/macro.toml' left,
# the locked limits of its rows, the macro's LEF and its Liberty at each
# corner given, and writes doc/macro.rst. RUN names the run that made
# the values, and each Liberty names its own run. A row without its
# value, a pin that the LEF lacks or gives twice, a LEF line that does
# not parse, or a Liberty without one of the figures stops the
# generator, which then writes nothing.

set macro_here [file dirname [file normalize [info script]]]
source [file join $macro_here slice.tcl]
source [file join [file dirname $macro_here] tools liberty.tcl]

namespace eval macro_sheet {
    variable cell   sumac_lf__rf16x16
    variable corner tt_025C_1v80

    # ports in datasheet order: name, width, function
    variable ports {
        CLK  1  "Clock. A write takes place at the rising edge."
        WE   1  "Write enable, sampled at the rising edge of CLK."
        WA   4  "Write address, sampled at the rising edge of CLK."
        WD   16 "Write data, sampled at the rising edge of CLK."
        RA   4  "Read address. RD follows it without a clock."
        RD   16 "Read data, the word at RA."
        VPWR 1  "1.8 V supply."
        VGND 1  "Ground."
    }

    # figures at tt: row, title and the number format
    variable figures {
        macro_readback_errors "Read-back errors, word pass and energy reads" count
        macro_access          "Read access, RA to RD"                       ns
        write_energy          "Energy per write"                            pJ
        read_energy           "Energy per read"                             pJ
        idle_energy           "Energy per idle cycle"                       pJ
        leakage               "Leakage, all inputs held"                    nW
    }

    # corners of the timing table, and the point its delays are read at:
    # input slew in ns and RD load in pF
    variable corners {tt_025C_1v80 tt ss_100C_1v60 ss ff_n40C_1v95 ff}
    variable slew    0.1224745
    variable load    0.010

    # rows of the floorplan, bottom up
    variable floorplan {
        0        "taps"                                   "the output inverters"
        1        "the read_high predecoder"               "per group of four bits, its enable gate, group gate and data gate"
        2        "the read_low predecoder"                "the write drivers of the odd bits"
        3        "the write_low predecoder"               "the write drivers of the even bits"
        "4 to 19" "a tap, the word gate, the row driver, a tap" "the bit cells of word 0 to 15, a tap after each group of four"
    }
}

# ---------------- LEF ----------------

# read_lef: size and each pin's direction and layers of one macro
proc macro_sheet::read_lef {path name} {
    set text [text::read $path]
    set size ""
    set pins [dict create]
    set inside 0
    set pin ""
    set number 0
    foreach line [split $text "\n"] {
        incr number
        set where "$path: line $number"
        if {[regexp {^\s*MACRO\s+(\S+)} $line -> found]} {
            set inside [expr {$found eq $name}]
            continue
        }
        if {!$inside} {
            continue
        }
        if {[regexp {^\s*END\s+(\S+)\s*$} $line -> ended] && $ended eq $name} {
            set inside 0
            continue
        }
        if {[regexp {^\s*SIZE\s} $line]} {
            if {![regexp {^\s*SIZE\s+([0-9.]+)\s+BY\s+([0-9.]+)\s*;\s*$} $line -> width height]} {
                error "$where: SIZE does not parse"
            }
            set size [list $width $height]
        } elseif {[regexp {^\s*PIN\s+(\S+)\s*$} $line -> pin]} {
            if {[dict exists $pins $pin]} {
                error "$where: pin $pin appears twice"
            }
            dict set pins $pin [dict create direction "" layers {}]
        } elseif {$pin ne "" && [regexp {^\s*DIRECTION\s+(\S+)\s*;} $line -> direction]} {
            dict set pins $pin direction $direction
        } elseif {$pin ne "" && [regexp {^\s*LAYER\s+(\S+)\s*;} $line -> layer]} {
            set layers [dict get $pins $pin layers]
            if {$layer ni $layers} {
                dict set pins $pin layers [lappend layers $layer]
            }
        } elseif {$pin ne "" && [regexp {^\s*END\s+(\S+)\s*$} $line -> ended] && $ended eq $pin} {
            set pin ""
        }
    }
    if {$size eq ""} {
        error "$path: no SIZE for macro $name"
    }
    dict create size $size pins $pins
}

# port_rows: one table row a port, its bits checked against the LEF
proc macro_sheet::port_rows {lef} {
    variable ports
    set pins [dict get $lef pins]
    set rows {}
    set named {}
    foreach {port width function} $ports {
        set bits [list $port]
        if {$width > 1} {
            set bits {}
            for {set k 0} {$k < $width} {incr k} {
                lappend bits "$port\[$k\]"
            }
        }
        set directions {}
        set layers {}
        foreach bit $bits {
            if {![dict exists $pins $bit]} {
                error "the LEF has no pin $bit"
            }
            lappend named $bit
            lappend directions [string tolower [dict get $pins $bit direction]]
            lappend layers {*}[dict get $pins $bit layers]
        }
        if {[llength [lsort -unique $directions]] != 1} {
            error "the bits of $port have directions [join [lsort -unique $directions] {, }]"
        }
        set title [expr {$width == 1 ? $port : "$port\[[expr {$width - 1}]:0\]"}]
        lappend rows [list $title [lindex $directions 0] $width [join [lsort -unique $layers] ", "] $function]
    }
    foreach pin [dict keys $pins] {
        if {$pin ni $named} {
            error "the LEF has a pin $pin that the datasheet does not name"
        }
    }
    return $rows
}

# ---------------- Figures ----------------

proc macro_sheet::shown {value format} {
    switch $format {
        count {
            if {$value != round($value)} {
                error "count $value is not a whole number"
            }
            return [expr {round($value)}]
        }
        ns - pJ {
            return [format %.3f $value]
        }
        nW {
            return [format %.2f $value]
        }
        um2 {
            return [format %.1f $value]
        }
    }
    error "unknown format '$format'"
}

proc macro_sheet::limit_of {limits row} {
    if {![dict exists $limits $row max]} {
        error "the limits hold no max for row $row"
    }
    set max [dict get $limits $row max]
    expr {$max == round($max) ? round($max) : $max}
}

proc macro_sheet::figure_rows {values limits} {
    variable figures
    variable corner
    set rows {}
    foreach {row title format} $figures {
        if {![dict exists $values $row $corner]} {
            error "row $row has no value at $corner"
        }
        set value [lindex [dict get $values $row $corner] 0]
        set max [limit_of $limits $row]
        set unit [expr {$format eq "count" ? "" : $format}]
        set verdict [expr {$value <= $max ? "met" : "unmet"}]
        lappend rows [list $title [shown $value $format] [string trim "$max $unit"] $verdict]
    }
    return $rows
}

# area: the area row's value, whatever the where of the values file
proc macro_sheet::area {values} {
    if {![dict exists $values macro_area]} {
        error "row macro_area has no value"
    }
    set found [dict get $values macro_area]
    if {[dict size $found] != 1} {
        error "row macro_area has [dict size $found] values, not one"
    }
    lindex [dict values $found] 0 0
}

# ---------------- Liberty ----------------

# worst_delay: the greater of cell_rise and cell_fall of RD from a pin
proc macro_sheet::worst_delay {rd related type} {
    variable slew
    variable load
    set timings [lmap timing [liberty::timings $rd "" $type] {
        if {[lsearch -glob [liberty::attribute $timing related_pin] $related*] < 0} continue
        set timing
    }]
    if {[llength $timings] != 1} {
        error "[liberty::where $rd] has [llength $timings] $type arcs from $related, not one"
    }
    set timing [lindex $timings 0]
    tcl::mathfunc::max [liberty::interpolate [liberty::table $timing cell_rise] $slew $load] \
        [liberty::interpolate [liberty::table $timing cell_fall] $slew $load]
}

# worst_constraint: the greater of the rise and fall constraint of a pin
proc macro_sheet::worst_constraint {group type} {
    set timings [liberty::timings $group CLK $type]
    if {[llength $timings] != 1} {
        error "[liberty::where $group] has [llength $timings] $type checks, not one"
    }
    set timing [lindex $timings 0]
    tcl::mathfunc::max [dict get [liberty::centre [liberty::table $timing rise_constraint]] value] \
        [dict get [liberty::centre [liberty::table $timing fall_constraint]] value]
}

# pulse_width: CLK's least pulse of one sense, the middle of the one
# min_pulse_width table of that kind, rise_constraint for a high pulse
# and fall_constraint for a low one
proc macro_sheet::pulse_width {clock kind} {
    dict get [liberty::centre [liberty::pulse_table $clock $kind]] value
}

# timing: the corner, run and timing figures of one Liberty in ns and fF
proc macro_sheet::timing {file} {
    variable cell
    set library [liberty::read $file]
    if {[liberty::unit $library time] != 1e-9 || [liberty::unit $library capacitance] != 1e-12} {
        error "$file: the units are not ns and pF"
    }
    if {![regexp {__([a-z]+_n?[0-9]+C_[0-9]v[0-9]+)$} [liberty::name $library] -> corner]} {
        error "$file: library [liberty::name $library] names no corner"
    }
    if {![regexp -line {^\s*\*?\s*run: (.*\S)\s*$} [text::read $file] -> run]} {
        error "$file: names no run"
    }
    set macro [liberty::cell $library $cell]
    set rd [liberty::child $macro bus RD]
    set figures [dict create \
        access  [worst_delay $rd RA combinational] \
        through [worst_delay $rd CLK rising_edge]]
    foreach {name kind} {WE pin WA bus WD bus} {
        set group [liberty::child $macro $kind $name]
        dict set figures setup_$name [worst_constraint $group setup_rising]
        dict set figures hold_$name  [worst_constraint $group hold_rising]
    }
    set clock [liberty::pin $macro CLK]
    dict set figures pulse_high [pulse_width $clock rise_constraint]
    dict set figures pulse_low  [pulse_width $clock fall_constraint]
    dict set figures clock [expr {1e3 * [liberty::attribute $clock capacitance]}]
    list $corner $run $figures
}

proc macro_sheet::timing_rows {libraries} {
    variable corners
    set found [dict create]
    set runs {}
    foreach file $libraries {
        lassign [timing $file] corner run figures
        if {$corner ni $corners} {
            error "$file: corner $corner is not one of [join [dict keys $corners] {, }]"
        }
        if {[dict exists $found $corner]} {
            error "$file: a second Liberty at $corner"
        }
        dict set found $corner [dict create figures $figures run $run]
    }
    set runs {}
    foreach {corner short} $corners {
        if {[dict exists $found $corner]} {
            lappend runs $short [dict get $found $corner run]
        }
    }
    set rows {}
    foreach {key title unit} {
        access     "Read access, RA to RD"          ns
        through    "Write-through, CLK to RD"       ns
        setup_WA   "Setup of WA to CLK"             ns
        setup_WE   "Setup of WE to CLK"             ns
        setup_WD   "Setup of WD to CLK"             ns
        hold_WA    "Hold of WA after CLK"           ns
        hold_WE    "Hold of WE after CLK"           ns
        hold_WD    "Hold of WD after CLK"           ns
        pulse_high "Pulse width of CLK, high"       ns
        pulse_low  "Pulse width of CLK, low"        ns
        clock      "CLK capacitance"                fF
    } {
        set row [list $title]
        foreach {corner short} $corners {
            if {![dict exists $found $corner]} {
                lappend row "not characterised"
                continue
            }
            set value [dict get $found $corner figures $key]
            lappend row [format [expr {$unit eq "fF" ? "%.1f" : "%.3f"}] $value]
        }
        lappend row $unit
        lappend rows $row
    }
    list $rows $runs
}

# ---------------- Page ----------------

proc macro_sheet::list_table {header rows} {
    set lines [list ".. list-table::" "   :header-rows: 1" ""]
    foreach row [linsert $rows 0 $header] {
        lappend lines "   * - [lindex $row 0]"
        foreach item [lrange $row 1 end] {
            lappend lines "     - $item"
        }
    }
    return $lines
}

proc macro_sheet::heading {text mark} {
    list $text [string repeat $mark [string length $text]] ""
}

proc macro_sheet::page {values limits lef run {libraries {}}} {
    variable cell
    lassign [dict get $lef size] width height
    set area [area $values]
    set area_limit [limit_of $limits macro_area]
    set area_verdict [expr {$area <= $area_limit ? "met" : "unmet"}]
    set rule ".. [string repeat - 68]"
    set lines [list $rule ".. macro.rst  The register file macro's datasheet" $rule \
        ".." ".. Generated by doc/macro.tcl from the spec/values.csv of a run of" \
        ".. signoff/macro.toml and from lef/$cell.lef. Remake it with the" \
        ".. command in the README; do not edit it." ""]
    lappend lines {*}[heading "Register file macro $cell" =]
    lappend lines {*}[heading "1. Function" -] \
        "The macro is a 16-word by 16-bit register file with one write port" \
        "and one read port. A write takes place at the rising edge of CLK when" \
        "WE is high, and RD shows the word at RA without a clock. A read of the" \
        "word being written shows the new data within the write-through time." \
        "The latches power up in an unknown state and there is no reset." ""
    lappend lines {*}[heading "2. Ports" -] \
        "The ports below are those of the macro's LEF, where each signal pin" \
        "lies at the edge on the layer given." ""
    lappend lines {*}[list_table {Port Direction Width Layer Function} [port_rows $lef]] ""
    lappend lines {*}[heading "3. Figures" -] \
        "The figures below come from the run '$run'. Each was measured" \
        "by the macro_readback bench on the extracted layout at tt_025C_1v80" \
        "and is given against the specification's maximum. An unmet figure" \
        "has its row in signoff/pending with its cause. Each energy counts the" \
        "charge that the input pins draw from their drivers as well as the" \
        "macro's own supply, as section 7 gives." ""
    lappend lines {*}[list_table {Figure Value Maximum Verdict} [figure_rows $values $limits]] ""
    lappend lines {*}[heading "4. Timing" -]
    if {[llength $libraries] == 0} {
        lappend lines "No Liberty of the macro is given, so the timing is not tabulated." \
            "Row plan:view:macro of signoff/pending holds it." ""
    } else {
        lassign [timing_rows $libraries] rows runs
        variable slew
        variable load
        lappend lines "The table below gives the macro's timing from its Liberty at each" \
            "corner, with delays read at an input slew of [format %.3f $slew] ns and" \
            "[format %.0f [expr {$load * 1e3}]] fF on RD. Each is the worse of the rising and falling" \
            "edge and the worst bit of the bus, and a negative hold allows the" \
            "input to change before the edge. A pulse width is the least that" \
            "still writes the word and leaves the others." ""
        lappend lines {*}[list_table {Figure tt ss ff Unit} $rows] ""
        set named [lmap {short liberty_run} $runs {format "%s from '%s'" $short $liberty_run}]
        lappend lines "The Liberty files come from the runs [join $named {, }]." ""
    }
    lappend lines {*}[heading "5. Area and floorplan" -] \
        "The macro's box is [format %.2f $width] um by [format %.2f $height] um, [shown $area um2] um2 against" \
        "the specification's $area_limit um2 ($area_verdict), in the same run. Its rows, from the bottom," \
        "are listed below. The tiling note, sections 8 to 10, gives the" \
        "tracks, lines and straps." ""
    variable floorplan
    set plan {}
    foreach {row decoder bits} $floorplan {
        lappend plan [list $row $decoder $bits]
    }
    lappend lines {*}[list_table {Row "Decoder column" "Bit columns"} $plan] ""
    lappend lines {*}[heading "6. Use in a block" -] \
        "The macro drops into the stock OpenROAD flow for sky130hd with its LEF," \
        "Liberty and GDS, given as ADDITIONAL_LEFS, ADDITIONAL_LIBS and" \
        "ADDITIONAL_GDS. Its LEF is CLASS BLOCK with its ORIGIN at the layout's" \
        "lower left corner, and every piece of its metal lies under a PIN or OBS" \
        "shape. The LEF's pins and supplies are laid out for the flow as below." "" \
        "- The met3 pins lie on one grid of the platform's 0.68 um met3 pitch," \
        "  and the met2 pins on the platform's met2 tracks at 0.23 um plus a" \
        "  multiple of 0.46 um, so the macro placer puts every pin on a track." \
        "- VPWR and VGND are met4 straps over the macro's whole height. The" \
        "  platform's macro grid joins them to its met5 stripes, with no" \
        "  PDN script of the user's own and no cost in area." \
        "- The grid keeps a halo of 2 um. The platform's MACRO_PLACE_HALO of" \
        "  40 um suits large memories, and 5 um serves this macro." \
        "- The Liberty covers tt and ss. Until an ff view exists, a block" \
        "  times the fast corner with the typical view derated by 10%." "" \
        "The descriptor queue in ``queue/`` is such a block, signed off whole" \
        "by ``signoff run signoff/queue.toml``. Its floorplan places the macro" \
        "mirrored at the core's edge, so that no row beside it is too short for" \
        "a tap." ""
    lappend lines {*}[heading "7. Conditions" -] \
        "The bench drives every input through sky130_fd_sc_hd__buf_2 and loads" \
        "each RD bit with 10 fF. It writes a distinct word at every address" \
        "with the write inputs held only from 1.0 ns before to 0.4 ns after" \
        "each rising edge of CLK, reads all 16 words back, and then runs 4" \
        "idle cycles, 8 reads and 8 writes at 100 MHz, whose inputs change" \
        "0.4 ns after the edge. An energy is the charge of the macro's supply" \
        "and of the drivers' supply, less that of unloaded copies of the" \
        "drivers, times the supply voltage, over the operations of its kind." \
        "The leakage is the supply current at the operating point that starts" \
        "the run, with every input held and gmin at 1e-15 S, and with each" \
        "storage latch held at the data that the run leaves. The bench gives no" \
        "leakage when a storage node is off that data at either end of the run." \
        "Read access is the greatest delay from an RA pin to an RD bit over" \
        "every read, a read that missed its sample counted as late."
    return "[join $lines \n]\n"
}

# ---------------- Command ----------------

proc macro_sheet::main {arguments} {
    variable cell
    if {[llength $arguments] < 5} {
        error "usage: tclsh doc/macro.tcl VALUES LIMITS LEF OUT RUN \[LIBERTY ...\]"
    }
    lassign $arguments values limits lef out run
    set libraries [lrange $arguments 5 end]
    if {[string trim $run] eq ""} {
        error "the run is not named"
    }
    set text [page [slice::read_values $values] [slice::read_limits $limits] \
        [read_lef $lef $cell] $run $libraries]
    page::write $out $text
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {macro_sheet::main $argv} message]} {
        puts stderr "macro.tcl: $message"
        exit 1
    }
}
