# ----------------------------------------------------------------------
# page.tcl  Page limits and simple tables of the generated pages
# ----------------------------------------------------------------------
#
# A datasheet fits one page when, after its generated-file banner, it
# has at most 66 source lines of at most 100 characters. The banner is
# the block of comment lines that opens the file. An image directive
# stands for its picture and counts as 20 lines, its option lines
# included.

namespace eval page {
    variable most_lines 66
    variable widest     100
    variable picture    20
}

# measure: {lines widest} of a datasheet's text after its banner
proc page::measure {text} {
    variable picture
    set lines [split [string trimright $text "\n"] "\n"]
    set start 0
    while {$start < [llength $lines] && [string match "..*" [lindex $lines $start]]} {
        incr start
    }
    if {$start == 0} {
        error "the page has no generated-file banner"
    }
    set count 0
    set widest 0
    set in_image 0
    foreach line [lrange $lines $start end] {
        set widest [expr {max($widest, [string length $line])}]
        if {[string match ".. image::*" $line]} {
            incr count $picture
            set in_image 1
            continue
        }
        if {$in_image && [regexp {^\s+:} $line]} {
            continue
        }
        set in_image 0
        incr count
    }
    return [list $count $widest]
}

# check: the page's measure, or an error naming the limit it passes
proc page::check {text name} {
    variable most_lines
    variable widest
    lassign [measure $text] count longest
    if {$count > $most_lines} {
        error "$name runs to $count lines after its banner, over the page's $most_lines"
    }
    if {$longest > $widest} {
        error "$name has a line of $longest characters, over the page's $widest"
    }
    return [list $count $longest]
}

# table: an rst simple table of a header row and rows
proc page::table {header rows} {
    set widths {}
    foreach cell $header {
        lappend widths [string length $cell]
    }
    foreach row $rows {
        set index 0
        foreach cell $row {
            lset widths $index [expr {max([lindex $widths $index], [string length $cell])}]
            incr index
        }
    }
    set rule [join [lmap width $widths {string repeat = $width}] "  "]
    set lines {}
    foreach row [concat [list $header] $rows] {
        set cells {}
        foreach cell $row width $widths {
            lappend cells [format %-*s $width $cell]
        }
        lappend lines [string trimright [join $cells "  "]]
    }
    return [join [concat [list $rule [lindex $lines 0] $rule] [lrange $lines 1 end] [list $rule]] "\n"]
}

# write: a generated page written whole or not at all
proc page::write {out text} {
    set partial $out.partial
    set channel [open $partial w]
    puts -nonewline $channel $text
    close $channel
    file rename -force $partial $out
}
