# ----------------------------------------------------------------------
# readback.tcl  Read-back errors and delays from a bench's waveforms
# ----------------------------------------------------------------------
#
# Usage: tclsh macro/readback.tcl -samples FILE -data FILE -vdd VOLTS
#            -figures "errors access_ns write_through_ns write_pj ..."
#
# signoff runs it as the post command of the read-back benches. It reads
# the stimulus generator's sample list and the waveforms that the deck's
# wrdata wrote with wr_singlescale and wr_vecnames, and prints each
# asked figure as "name = number" in the order asked. An input it cannot
# measure from stops it with a message on stderr and exit status 1, and
# nothing on stdout. Sourced by the tests, the file only defines its
# procedures in the namespace readback.
#
# An RD bit is right when it lies above 0.8 vdd for a 1 or below 0.2 vdd
# for a 0 at the sample time. A delay runs from the first vdd/2 crossing
# of a reference node, at or after 0.2 ns before the reference's source
# time, to the RD bit's last vdd/2 crossing at or before the sample
# time. Every bit that changes from before to expected is timed. A bit
# that misses its sample is late and is never left out: it is timed to
# its first vdd/2 crossing the right way after the sample and before the
# next sample, or to the next sample, or to the end of the data, when it
# has none, so its delay is at least the sample's own. A read is timed
# from any crossing of its RA bits and a write from the rising crossing
# of clk.
#
# An energy is the charge that vpwr and vdrv deliver less vfree's, over
# its window in the sample list, times vdd and divided by the window's
# count of operations. vfree feeds unloaded copies of the input drivers,
# so the difference is what the pins draw. Each is integrated by the
# trapezoid rule over the simulator's own time points, and an energy
# that comes out zero or negative stops the run. The deck itself prints
# the leakage from an operating point.
#
# The benches drive the pins through buffers whose delays differ, so the
# window that the inputs keep at the pins is checked as well. A write
# input that changes at its pin more than the specification's 1.0 ns
# before a rising clk crossing, within 1.5 ns, or more than its 0.4 ns
# after it, within 1.0 ns, makes the bench looser than the specification
# and stops the run.

namespace eval readback {
    variable figure_names {errors access_ns write_through_ns setup_at_pins_ns hold_at_pins_ns
                           write_pj read_pj idle_pj}
    variable delay_figure {read access_ns write write_through_ns}
    variable supply_figure {write_pj write read_pj read idle_pj idle}

    # supplies and the sign of their charge in an energy
    variable supplies {vpwr 1 vdrv 1 vfree -1}

    # shares of vdd, and the reference window's lead in ns
    variable high_share   0.8
    variable low_share    0.2
    variable middle_share 0.5
    variable lead_ns      0.2

    # words of the register file
    variable words 16

    # the specification's setup and hold at the pins, the spans searched
    # around each clock edge, and the tolerance of the check, in ns
    variable setup_limit  1.0
    variable hold_limit   0.4
    variable setup_span   1.5
    variable hold_span    1.0
    variable window_slack 0.002

    # one number as wrdata prints it, and one sample-list time
    variable number_pattern {-?[0-9]\.[0-9]+e[-+][0-9]+}
    variable time_pattern   {^[0-9]+(\.[0-9]+)?$}
}

# ---------------- Files ----------------

proc readback::read_text {path} {
    if {![file isfile $path]} {
        error "$path: no such file"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    if {[string trim $text] eq ""} {
        error "$path: the file is empty"
    }
    return $text
}

# read_data: the time column in ns and each v() column's rows
proc readback::read_data {path} {
    variable number_pattern
    set lines [split [string trimright [read_text $path] "\n"] "\n"]

    # header
    set header [regexp -all -inline {\S+} [lindex $lines 0]]
    if {[lindex $header 0] ne "time" || [llength $header] < 2} {
        error "$path: line 1 is not a wrdata header of time and v() or i() columns"
    }
    set index [dict create]
    foreach title [lrange $header 1 end] {
        if {[regexp {^v\(([^()]+)\)$} $title -> name]} {
        } elseif {[regexp {^i\([^()]+\)$} $title]} {
            set name $title
        } else {
            error "$path: line 1: column '$title' is neither v(NODE) nor i(SOURCE)"
        }
        if {[dict exists $index $name]} {
            error "$path: line 1: column '$title' appears twice"
        }
        dict set index $name [expr {[dict size $index] + 1}]
    }

    # rows
    set count [llength $header]
    set row_pattern "^\\s*${number_pattern}(?:\\s+$number_pattern)*\\s*\$"
    set times {}
    set rows {}
    set previous -Inf
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        if {![regexp $row_pattern $line] || [llength $line] != $count} {
            error "$path: line $number is not $count numbers in wrdata's form"
        }
        set time [expr {[lindex $line 0] * 1e9}]
        if {$time <= $previous} {
            error "$path: line $number: time [format %.6f $time] ns does not rise\
                from [format %.6f $previous] ns"
        }
        set previous $time
        lappend times $time
        lappend rows $line
    }
    if {[llength $times] < 2} {
        error "$path: fewer than two time points"
    }
    dict create file $path index $index time $times rows $rows columns {}
}

# column: one node's volts, taken from the rows once
proc readback::column {dataName name} {
    upvar 1 $dataName data
    if {[dict exists $data columns $name]} {
        return [dict get $data columns $name]
    }
    if {![dict exists $data index $name]} {
        set title [expr {[string match i(*) $name] ? $name : "v($name)"}]
        error "[dict get $data file]: no column $title"
    }
    set k [dict get $data index $name]
    set values [lmap row [dict get $data rows] {lindex $row $k}]
    dict set data columns $name $values
    return $values
}

# read_samples: one dict a sample, with its place for messages
proc readback::read_samples {path} {
    variable time_pattern
    variable words
    set samples {}
    set width 0
    set number 0
    foreach line [split [read_text $path] "\n"] {
        incr number
        if {[regexp {^\s*(#|$)} $line]} {
            continue
        }
        set where "$path: line $number"
        set fields [regexp -all -inline {\S+} $line]
        if {[lindex $fields 0] eq "energy"} {
            supply_window $fields $where
            continue
        }
        if {[llength $fields] != 7} {
            error "$where: [llength $fields] fields where a sample has 7"
        }
        lassign $fields kind time reference_time reference word before expected

        # kind and times
        if {$kind ni {write read}} {
            error "$where: kind '$kind' is neither write nor read"
        }
        foreach {label value} [list time_ns $time reference_ns $reference_time] {
            if {![regexp $time_pattern $value]} {
                error "$where: $label '$value' is not a time in ns"
            }
        }
        if {[scan $reference_time %f] >= [scan $time %f]} {
            error "$where: reference_ns $reference_time is not before time_ns $time"
        }

        # reference nodes
        set nodes {}
        if {$reference ne "-"} {
            set nodes [split $reference ,]
            foreach node $nodes {
                if {![regexp {^[^\s,()]+$} $node]} {
                    error "$where: reference '$reference' is not a list of node names"
                }
            }
        }
        if {$kind eq "write" && $nodes ni {{} clk}} {
            error "$where: a write's reference is clk, not '$reference'"
        }

        # word and bits
        if {![regexp {^[0-9]+$} $word] || [scan $word %d] >= $words} {
            error "$where: word '$word' is not 0 to [expr {$words - 1}]"
        }
        if {![regexp {^[01]+$} $expected]} {
            error "$where: expected '$expected' is not a bit string"
        }
        if {[regexp {^-+$} $before]} {
            set before -
        } elseif {![regexp {^[01]+$} $before]} {
            error "$where: before '$before' is neither dashes nor a bit string"
        }
        if {$width == 0} {
            set width [string length $expected]
        }
        foreach {label value} [list expected $expected before $before] {
            if {$value ne "-" && [string length $value] != $width} {
                error "$where: $label has [string length $value] bits where the list has $width"
            }
        }
        lappend samples [dict create where $where kind $kind time [scan $time %f] \
            reference_time [scan $reference_time %f] nodes $nodes word [scan $word %d] \
            before $before expected $expected]
    }
    if {[llength $samples] == 0} {
        error "$path: no samples"
    }
    return $samples
}

# supply_window: one energy line as {name from to count}
proc readback::supply_window {fields where} {
    variable time_pattern
    if {[llength $fields] != 5} {
        error "$where: [llength $fields] fields where a supply window has 5"
    }
    lassign $fields - name from to count
    if {$name ni {write read idle}} {
        error "$where: energy window '$name' is not one of write, read, idle"
    }
    foreach {label value} [list from_ns $from to_ns $to] {
        if {![regexp $time_pattern $value]} {
            error "$where: $label '$value' is not a time in ns"
        }
    }
    if {[scan $from %f] >= [scan $to %f]} {
        error "$where: from_ns $from is not before to_ns $to"
    }
    if {![regexp {^[1-9][0-9]*$} $count]} {
        error "$where: count '$count' is not a whole number above 0"
    }
    list $name [scan $from %f] [scan $to %f] [scan $count %d]
}

# read_windows: the supply windows of a sample list, keyed by name
proc readback::read_windows {path} {
    set windows [dict create]
    set number 0
    foreach line [split [read_text $path] "\n"] {
        incr number
        set fields [regexp -all -inline {\S+} $line]
        if {[lindex $fields 0] ne "energy"} {
            continue
        }
        set where "$path: line $number"
        lassign [supply_window $fields $where] name from to count
        if {[dict exists $windows $name]} {
            error "$where: a second energy window '$name'"
        }
        dict set windows $name [list $from $to $count $where]
    }
    return $windows
}

# ---------------- Waveform arithmetic ----------------

# segment: the index k of the segment from time k to k+1 holding t
proc readback::segment {times t} {
    set low 0
    set high [expr {[llength $times] - 1}]
    while {$high - $low > 1} {
        set middle [expr {($low + $high) / 2}]
        if {[lindex $times $middle] <= $t} {
            set low $middle
        } else {
            set high $middle
        }
    }
    return $low
}

# value_at: a node's volts at t by linear interpolation
proc readback::value_at {times values t} {
    set k [segment $times $t]
    set t0 [lindex $times $k]
    set t1 [lindex $times $k+1]
    set v0 [lindex $values $k]
    set v1 [lindex $values $k+1]
    expr {$v0 + ($v1 - $v0) * ($t - $t0) / ($t1 - $t0)}
}

# crossings: time and direction of each pass through level in [start, stop]
proc readback::crossings {times values level start stop} {
    set found {}
    set last [expr {[llength $times] - 1}]
    for {set k [segment $times $start]} {$k < $last} {incr k} {
        set t0 [lindex $times $k]
        if {$t0 > $stop} {
            break
        }
        set v0 [lindex $values $k]
        set v1 [lindex $values $k+1]
        if {($v0 < $level) == ($v1 < $level)} {
            continue
        }
        set t1 [lindex $times $k+1]
        set t [expr {$t0 + ($level - $v0) * ($t1 - $t0) / ($v1 - $v0)}]
        if {$t >= $start && $t <= $stop} {
            lappend found $t [expr {$v1 > $v0 ? "rise" : "fall"}]
        }
    }
    return $found
}

# integral: the trapezoid integral of values over [start, stop]
proc readback::integral {times values start stop} {
    set first [lindex $times 0]
    set last  [lindex $times end]
    if {$start < $first || $stop > $last} {
        error "the window [format %.3f $start] to [format %.3f $stop] ns is outside\
            the data, [format %.3f $first] to [format %.3f $last] ns"
    }
    set sum 0.0
    set k [segment $times $start]
    set t0 $start
    set v0 [value_at $times $values $start]
    while {$k + 1 < [llength $times] && [lindex $times $k+1] < $stop} {
        set t1 [lindex $times $k+1]
        set v1 [lindex $values $k+1]
        set sum [expr {$sum + ($v0 + $v1) * ($t1 - $t0) / 2.0}]
        set t0 $t1
        set v0 $v1
        incr k
    }
    set v1 [value_at $times $values $stop]
    expr {$sum + ($v0 + $v1) * ($stop - $t0) / 2.0}
}

# supply_figure: an energy in pJ over its window
proc readback::supply_figure {figure windows dataName vdd} {
    variable supply_figure
    variable supplies
    upvar 1 $dataName data
    set name [dict get $supply_figure $figure]
    if {![dict exists $windows $name]} {
        error "$figure: the sample list has no energy window '$name'"
    }
    lassign [dict get $windows $name] from to count where
    set times [dict get $data time]

    # charge in A ns is nC, times V is nJ, times 1e3 is pJ
    set charge 0.0
    dict for {source sign} $supplies {
        set charge [expr {$charge - $sign * [integral $times [column data i($source)] $from $to]}]
    }
    set value [expr {$charge * $vdd * 1e3 / $count}]
    if {$value <= 0} {
        error "$where: $figure comes out [format %.6g $value], not above zero"
    }
    return $value
}

# ---------------- Figures ----------------

# check_request: refuses a supply or a figure list it cannot measure
proc readback::check_request {vdd figures} {
    variable figure_names
    if {![regexp {^([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $vdd] || [scan $vdd %f] <= 0} {
        error "vdd '$vdd' is not a positive number"
    }
    if {[llength $figures] == 0} {
        error "no figure asked"
    }
    foreach figure $figures {
        if {$figure ni $figure_names} {
            error "unknown figure '$figure', not one of [join $figure_names {, }]"
        }
    }
    if {[llength [lsort -unique $figures]] != [llength $figures]} {
        error "a figure is asked twice in '$figures'"
    }
}

# ---------------- Window at the pins ----------------

# window: the loosest setup and hold that the write inputs keep at their
# pins, each with its pin and clock edge
proc readback::window {dataName vdd} {
    variable middle_share
    variable setup_span
    variable hold_span
    upvar 1 $dataName data
    set level [expr {$middle_share * [scan $vdd %f]}]
    set times [dict get $data time]
    set first [lindex $times 0]
    set last [lindex $times end]
    set inputs [lsort [lsearch -all -inline -regexp [dict keys [dict get $data index]] {^(we|wa[0-9]+|wd[0-9]+)$}]]
    if {[llength $inputs] == 0} {
        error "[dict get $data file]: no write input (we, wa, wd) to check the window on"
    }
    set edges {}
    foreach {t direction} [crossings $times [column data clk] $level $first $last] {
        if {$direction eq "rise"} {
            lappend edges $t
        }
    }
    if {[llength $edges] == 0} {
        error "[dict get $data file]: clk never rises through vdd/2"
    }
    set setup [list -Inf - -]
    set hold  [list -Inf - -]
    foreach node $inputs {
        set changes [crossings $times [column data $node] $level $first $last]
        foreach edge $edges {
            set before ""
            set after ""
            foreach {t -} $changes {
                if {$t <= $edge && $t > $edge - $setup_span} {
                    set before $t
                } elseif {$t > $edge && $t < $edge + $hold_span && $after eq ""} {
                    set after $t
                }
            }
            if {$before ne "" && $edge - $before > [lindex $setup 0]} {
                set setup [list [expr {$edge - $before}] $node $edge]
            }
            if {$after ne "" && $after - $edge > [lindex $hold 0]} {
                set hold [list [expr {$after - $edge}] $node $edge]
            }
        }
    }
    dict create setup $setup hold $hold
}

# check_window: refuses a bench whose window is looser than the limits
proc readback::check_window {window} {
    variable setup_limit
    variable hold_limit
    variable window_slack
    foreach {part limit} [list setup $setup_limit hold $hold_limit] {
        lassign [dict get $window $part] value node edge
        if {$node ne "-" && $value > $limit + $window_slack} {
            error "the bench kept $node [format %.3f $value] ns from the clk edge at\
                [format %.3f $edge] ns, a $part looser than the specification's $limit ns"
        }
    }
}

# reference_instant: the first crossing of the sample's reference nodes
proc readback::reference_instant {sample dataName level} {
    variable lead_ns
    upvar 1 $dataName data
    set where [dict get $sample where]
    set start [expr {[dict get $sample reference_time] - $lead_ns}]
    set stop [dict get $sample time]
    set nodes [dict get $sample nodes]
    if {[llength $nodes] == 0} {
        error "$where: an RD bit changes but the sample names no reference"
    }
    set instant Inf
    foreach node $nodes {
        set first ""
        foreach {t direction} [crossings [dict get $data time] [column data $node] $level $start $stop] {
            if {[dict get $sample kind] eq "read" || $direction eq "rise"} {
                set first $t
                break
            }
        }
        if {$first eq ""} {
            set edge [expr {[dict get $sample kind] eq "write" ? "rising " : ""}]
            error "$where: $node has no ${edge}vdd/2 crossing from\
                [format %.3f $start] to [format %.3f $stop] ns"
        }
        set instant [expr {min($instant, $first)}]
    }
    return $instant
}

# measure: each asked figure's value from the samples and waveforms
proc readback::measure {samples dataName vdd figures {windows {}}} {
    variable high_share
    variable low_share
    variable middle_share
    variable delay_figure
    variable supply_figure
    upvar 1 $dataName data
    check_request $vdd $figures
    set vdd   [scan $vdd %f]
    set high  [expr {$high_share * $vdd}]
    set low   [expr {$low_share * $vdd}]
    set level [expr {$middle_share * $vdd}]
    set times [dict get $data time]
    set first [lindex $times 0]
    set last  [lindex $times end]

    set errors 0
    set delays [dict create access_ns {} write_through_ns {}]
    set count [llength $samples]
    for {set index 0} {$index < $count} {incr index} {
        set sample [lindex $samples $index]
        set bound [expr {$index + 1 < $count ? [dict get [lindex $samples $index+1] time] : $last}]
        set where [dict get $sample where]
        set time [dict get $sample time]
        if {$time < $first || $time > $last} {
            error "$where: time [format %.3f $time] ns is outside the data,\
                [format %.3f $first] to [format %.3f $last] ns"
        }

        # levels at the sample time
        set expected [dict get $sample expected]
        set width [string length $expected]
        set before [dict get $sample before]
        set timed {}
        set late {}
        for {set k 0} {$k < $width} {incr k} {
            set node rd[expr {$width - 1 - $k}]
            set bit [string index $expected $k]
            set volts [value_at $times [column data $node] $time]
            set right [expr {$bit ? $volts > $high : $volts < $low}]
            if {!$right} {
                incr errors
            }
            if {$before ne "-" && [string index $before $k] ne $bit} {
                lappend [expr {$right ? "timed" : "late"}] $node
            }
        }

        # delays of the bits that changed
        set figure [dict get $delay_figure [dict get $sample kind]]
        if {$figure ni $figures || [llength $timed] + [llength $late] == 0} {
            continue
        }
        set instant [reference_instant $sample data $level]
        foreach node $timed {
            # A bit already on its expected side at the reference, after
            # an earlier sample went wrong, has no transition to time.
            set start [value_at $times [column data $node] $instant]
            set bit [string index $expected [expr {$width - 1 - [string range $node 2 end]}]]
            if {$bit ? $start > $level : $start < $level} {
                continue
            }
            set passes [crossings $times [column data $node] $level $instant $time]
            if {[llength $passes] == 0} {
                error "$where: $node has no vdd/2 crossing from its reference at\
                    [format %.3f $instant] ns to the sample"
            }
            dict lappend delays $figure [expr {[lindex $passes end-1] - $instant}]
        }
        foreach node $late {
            set bit [string index $expected [expr {$width - 1 - [string range $node 2 end]}]]
            set arrival $bound
            foreach {t direction} [crossings $times [column data $node] $level $time $bound] {
                if {$direction eq ($bit ? "rise" : "fall")} {
                    set arrival $t
                    break
                }
            }
            dict lappend delays $figure [expr {$arrival - $instant}]
        }
    }

    # figures in the order asked
    set values [dict create]
    foreach figure $figures {
        if {$figure eq "errors"} {
            dict set values errors $errors
            continue
        }
        if {[dict exists $supply_figure $figure]} {
            dict set values $figure [supply_figure $figure $windows data $vdd]
            continue
        }
        if {$figure in {setup_at_pins_ns hold_at_pins_ns}} {
            set part [lindex [split $figure _] 0]
            lassign [dict get [window data $vdd] $part] value node
            if {$node eq "-"} {
                error "$figure: no write input changes near a clock edge"
            }
            dict set values $figure $value
            continue
        }
        set found [dict get $delays $figure]
        if {[llength $found] == 0} {
            set kind [expr {$figure eq "access_ns" ? "read" : "write"}]
            error "$figure: no $kind sample has an RD bit that changes (errors = $errors)"
        }
        dict set values $figure [tcl::mathfunc::max {*}$found]
    }
    return $values
}

# report: the lines that signoff reads
proc readback::report {values} {
    lmap {figure value} $values {
        if {$figure eq "errors"} {
            format "%s = %d" $figure $value
        } else {
            format "%s = %.4f" $figure $value
        }
    }
}

# ---------------- Entry ----------------

proc readback::main {arguments} {
    if {[catch {
        set options [dict create]
        if {[llength $arguments] % 2} {
            error "options come in pairs: [join $arguments]"
        }
        foreach {option value} $arguments {
            if {$option ni {-samples -data -vdd -figures}} {
                error "unknown option '$option'"
            }
            dict set options $option $value
        }
        foreach option {-samples -data -vdd -figures} {
            if {![dict exists $options $option]} {
                error "option $option is missing"
            }
        }
        set vdd [dict get $options -vdd]
        set figures [dict get $options -figures]
        check_request $vdd $figures
        set samples [read_samples [dict get $options -samples]]
        set windows [read_windows [dict get $options -samples]]
        set data [read_data [dict get $options -data]]
        check_window [window data $vdd]
        set lines [report [measure $samples data $vdd $figures $windows]]
    } message]} {
        puts stderr "readback.tcl: $message"
        exit 1
    }
    puts [join $lines "\n"]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    readback::main $argv
}
