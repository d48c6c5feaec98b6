# ----------------------------------------------------------------------
# slice.tcl  Writes the slice's figures at three corners
# ----------------------------------------------------------------------
#
# Usage: tclsh doc/slice.tcl VALUES LIMITS OUT RUN
# Reads the spec/values.csv that 'signoff run signoff/macro.toml' left,
# and the locked limits of its rows, and writes doc/slice.rst with the
# slice's rows side by side at tt, ss and ff. RUN names the run. A row
# without a value at one of its corners, a line that does not parse or
# a value measured on a schematic stops the generator, which then
# writes nothing.

source [file join [file dirname [file normalize [info script]]] page.tcl]

namespace eval slice {
    variable corners {tt_025C_1v80 tt ss_100C_1v60 ss ff_n40C_1v95 ff}
    variable rows {
        slice_readback_errors "Read-back errors, five passes"
        slice_access          "Read access, RA to RD"
        slice_write_through   "Write-through, CLK to RD"
        fault_readback_errors "Read-back errors, first pass"
    }
    variable header {row where value unit netlist}
}

proc slice::read_text {path} {
    if {![file isfile $path]} {
        error "$path: no such file"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

# ---------------- Values ----------------

# read_values: dict of row, then corner, to value and unit
proc slice::read_values {path} {
    variable header
    set lines [split [string trimright [read_text $path] "\n"] "\n"]
    if {[split [string trimright [lindex $lines 0] "\r"] ,] ne $header} {
        error "$path: line 1 is not the header '[join $header ,]'"
    }
    set values [dict create]
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        set fields [split [string trimright $line "\r"] ,]
        if {[llength $fields] != 5} {
            error "$path: line $number has [llength $fields] fields, not 5"
        }
        lassign $fields row where value unit netlist
        if {![string is double -strict $value]} {
            error "$path: line $number: value '$value' is not a number"
        }
        if {$netlist ne "layout"} {
            error "$path: line $number: $row at $where was measured on the $netlist, not the layout"
        }
        if {[dict exists $values $row $where]} {
            error "$path: line $number: $row at $where appears twice"
        }
        dict set values $row $where [list $value $unit]
    }
    return $values
}

# ---------------- Limits ----------------

# read_limits: dict of row to its max and corners, from the locked file
proc slice::read_limits {path} {
    set limits [dict create]
    set name ""
    foreach line [split [read_text $path] "\n"] {
        if {[regexp {^\s*\[\[spec\]\]} $line]} {
            set name ""
        } elseif {[regexp {^\s*name\s*=\s*"([^"]+)"} $line -> found]} {
            set name $found
            dict set limits $name corners {}
        } elseif {$name ne "" && [regexp {^\s*max\s*=\s*(\S+)} $line -> max]} {
            if {![string is double -strict $max]} {
                error "$path: row $name: max '$max' is not a number"
            }
            dict set limits $name max $max
        } elseif {$name ne "" && [regexp {^\s*corners\s*=\s*\[(.*)\]} $line -> list]} {
            dict set limits $name corners [regexp -all -inline {[A-Za-z0-9_]+} $list]
        }
    }
    return $limits
}

# ---------------- Page ----------------

# cell: one value with its verdict against the row's max, a count as a
# whole number and a time to 0.1 ps
proc slice::cell {value unit max} {
    set verdict [expr {$value <= $max ? "met" : "unmet"}]
    if {$unit eq ""} {
        if {$value != round($value)} {
            error "count $value is not a whole number"
        }
        return "[expr {round($value)}] ($verdict)"
    }
    return "[format %.4f $value] ($verdict)"
}

proc slice::page {values limits run} {
    variable corners
    variable rows
    set table {}
    foreach {row title} $rows {
        if {![dict exists $limits $row max]} {
            error "the limits hold no max for row $row"
        }
        set max [dict get $limits $row max]
        set wanted [dict get $limits $row corners]
        set unit ""
        set line [list $title]
        foreach {corner short} $corners {
            if {[llength $wanted] && $corner ni $wanted} {
                lappend line "not specified"
                continue
            }
            if {![dict exists $values $row $corner]} {
                error "row $row has no value at $corner"
            }
            lassign [dict get $values $row $corner] value unit
            lappend line [cell $value $unit $max]
        }
        lappend line [string trim "[expr {$max == round($max) ? round($max) : $max}] $unit"]
        lappend table $line
    }
    set rule ".. [string repeat - 68]"
    set lines [list $rule ".. slice.rst  The slice's figures at three corners" $rule \
        ".." ".. Generated by doc/slice.tcl from the spec/values.csv of a run of" \
        ".. signoff/macro.toml. Remake it with the command in the README; do" \
        ".. not edit it." "" \
        "Register file slice sumac_lf__rf16x1" \
        "=====================================" "" \
        "1. Figures" "-----------" "" \
        "The table below gives the slice's figures from the run" "'$run'." \
        "Each is the worst of its bench at the corner, on the extracted" \
        "layout, against the specification's maximum. An unmet figure has its" \
        "row in signoff/pending with its cause." "" \
        ".. list-table::" "   :header-rows: 1" "" \
        "   * - Figure" "     - tt" "     - ss" "     - ff" "     - Maximum"]
    foreach line $table {
        lappend lines "   * - [lindex $line 0]"
        foreach item [lrange $line 1 end] {
            lappend lines "     - $item"
        }
    }
    lappend lines "" "2. Conditions" "-------------" "" \
        "The corners are tt_025C_1v80, ss_100C_1v60 and ff_n40C_1v95. The benches" \
        "drive every input through sky130_fd_sc_hd__buf_2 and load RD with 10 fF." \
        "The five passes of slice_readback and the first pass of fault_readback" \
        "come from macro/stimulus.tcl. Its write inputs hold their values from" \
        "1.0 ns before to 0.4 ns after each rising edge of CLK at the pins, where" \
        "each source is moved by the skew of its buffer against the CLK buffer." \
        "The measurement in macro/readback.tcl refuses a run whose inputs kept a" \
        "looser window at the pins. The read-back error rows count the samples" \
        "whose RD is not within 20% of the expected rail. Read access is the" \
        "greatest delay among the reads that ended right, so a read still moving" \
        "at its sample counts as an error and not as a delay."
    return "[join $lines \n]\n"
}

# ---------------- Command ----------------

proc slice::main {arguments} {
    if {[llength $arguments] != 4} {
        error "usage: tclsh doc/slice.tcl VALUES LIMITS OUT RUN"
    }
    lassign $arguments values limits out run
    if {[string trim $run] eq ""} {
        error "the run is not named"
    }
    set text [page [read_values $values] [read_limits $limits] $run]
    page::write $out $text
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {slice::main $argv} message]} {
        puts stderr "slice.tcl: $message"
        exit 1
    }
}
