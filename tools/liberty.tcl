# ----------------------------------------------------------------------
# liberty.tcl  Liberty reader and table look-up
# ----------------------------------------------------------------------
#
# liberty::read FILE returns the library group as a nested structure.
# A group is a dict with the keys below, and its child groups are
# groups again.
#
#   kind        group kind, such as cell, pin or timing
#   arguments   list of the group's arguments, quotes taken off
#   attributes  simple attributes as a name and value list, in file order
#   complex     complex attributes as a name and argument-list list
#   groups      child groups, in file order
#   file line   where the group opens, for messages
#
# Every failure is an error whose message starts "liberty:" and names
# the file, and the line where the text is at fault. A quoted string
# must close on its own line, as in the kit's files, so that one left
# open is caught where it opens rather than at the next quote.

namespace eval liberty {
    # a quoted string, a comment, a line continuation, punctuation, a
    # newline, a bare word, or a lone quote that opens no whole string
    variable token_pattern {"[^"\n]*"|/\*(?:[^*]|\*+[^*/])*\*+/|\\[ \t\r]*\n|[{}();:,\n]|[^\s{}();:,"]+|"}
}

# ---------------- Reading ----------------

proc liberty::read {file} {
    if {![file isfile $file]} {
        error "liberty: $file: no such file"
    }
    set channel [open $file]
    set text [::read $channel]
    close $channel
    return [parse $text $file]
}

# read_cells: a library with only the named cells, for a large library
# such as the kit's. The text before the first cell group is kept, and
# each named cell's group is cut out by its braces. Line numbers in
# messages then count within that shortened text.
proc liberty::read_cells {file names} {
    if {![file isfile $file]} {
        error "liberty: $file: no such file"
    }
    set channel [open $file]
    set text [::read $channel]
    close $channel
    if {![regexp -indices {\n\s*cell\s*\(} $text first]} {
        error "liberty: $file: no cell group"
    }
    set kept [string range $text 0 [lindex $first 0]]
    foreach name $names {
        if {![regexp -indices "\n\\s*cell\\s*\\(\\s*\"?[string map {. \\.} $name]\"?\\s*\\)\\s*\\\{" $text found]} {
            error "liberty: $file: no cell '$name'"
        }
        set depth 0
        set end -1
        for {set k [lindex $found 1]} {$k < [string length $text]} {incr k} {
            switch -- [string index $text $k] {
                "\{" {incr depth}
                "\}" {
                    incr depth -1
                    if {$depth == 0} {
                        set end $k
                        break
                    }
                }
            }
        }
        if {$end < 0} {
            error "liberty: $file: the group of cell '$name' does not close"
        }
        append kept [string range $text [lindex $found 0] $end] "\n"
    }
    return [parse "$kept\}\n" $file]
}

proc liberty::fail {file line message} {
    return -code error -errorcode {LIBERTY} "liberty: $file:$line: $message"
}

# parse: the library group of a Liberty text
proc liberty::parse {text {file "(text)"}} {
    variable token_pattern
    set tokens [regexp -all -inline $token_pattern $text]
    set count  [llength $tokens]
    set line   1
    set depth  0
    set groups(0) {}
    set i 0
    while {$i < $count} {
        set token [lindex $tokens $i]
        incr i

        # Statement start
        switch -exact -- $token {
            "\n" {
                incr line
                continue
            }
            ";" {
                continue
            }
            "\}" {
                if {$depth == 0} {
                    fail $file $line "'\}' closes no group (unbalanced braces)"
                }
                set group [dict create kind $kind($depth) arguments $arguments($depth) \
                    attributes $attributes($depth) complex $complex($depth) \
                    groups $groups($depth) file $file line $opened($depth)]
                unset groups($depth) attributes($depth) complex($depth)
                incr depth -1
                lappend groups($depth) $group
                continue
            }
            "\"" {
                fail $file $line "unterminated string"
            }
            "\{" - "(" - ")" - ":" - "," {
                fail $file $line "expected an attribute or group name, found '$token'"
            }
        }
        switch -exact -- [string index $token 0] {
            "\"" {
                fail $file $line "expected an attribute or group name, found the string $token"
            }
            "/" {
                if {[string match {/\**\*/} $token]} {
                    incr line [regexp -all "\n" $token]
                    continue
                }
                if {[string match {/\**} $token]} {
                    fail $file $line "unterminated comment"
                }
            }
            "\\" {
                if {[string index $token end] eq "\n"} {
                    incr line
                    continue
                }
            }
        }
        set name  $token
        set start $line

        # Next token after the name, past continuations
        set next [lindex $tokens $i]
        while {[string match "\\\\*\n" $next]} {
            incr line
            incr i
            set next [lindex $tokens $i]
        }
        incr i

        if {$next eq ":"} {
            # Simple attribute, ended by a semicolon, newline or brace
            if {$depth == 0} {
                fail $file $line "attribute '$name' outside the library group"
            }
            set words {}
            while {$i < $count} {
                set token [lindex $tokens $i]
                switch -exact -- $token {
                    ";" - "\n" - "\}" {
                        break
                    }
                    "\"" {
                        fail $file $line "unterminated string"
                    }
                    "\{" - "(" - ")" - ":" - "," {
                        fail $file $line "unexpected '$token' in the value of attribute '$name'"
                    }
                }
                incr i
                switch -exact -- [string index $token 0] {
                    "\"" {
                        lappend words [string range $token 1 end-1]
                    }
                    "\\" {
                        if {[string index $token end] ne "\n"} {
                            fail $file $line "unexpected '$token' in the value of attribute '$name'"
                        }
                        incr line
                    }
                    default {
                        lappend words $token
                    }
                }
            }
            if {[llength $words] == 0} {
                fail $file $line "attribute '$name' has no value"
            }
            lappend attributes($depth) $name [join $words " "]
            if {[lindex $tokens $i] eq ";"} {
                incr i
            }
            continue
        }

        if {$next ne "("} {
            if {$next eq "\n" || $next eq ";" || $i > $count} {
                fail $file $start "'$name' has no value and no arguments"
            }
            fail $file $line "expected ':' or '(' after '$name', found '$next'"
        }

        # Arguments up to the closing parenthesis
        set values {}
        set words  {}
        set closed 0
        while {$i < $count} {
            set token [lindex $tokens $i]
            incr i
            switch -exact -- $token {
                ")" {
                    set closed 1
                    break
                }
                "," {
                    lappend values [join $words " "]
                    set words {}
                    continue
                }
                "\n" {
                    incr line
                    continue
                }
                "\"" {
                    fail $file $line "unterminated string"
                }
                "\{" - "\}" - "(" - ":" - ";" {
                    fail $file $line "unexpected '$token' in the arguments of '$name'"
                }
            }
            switch -exact -- [string index $token 0] {
                "\"" {
                    lappend words [string range $token 1 end-1]
                }
                "\\" {
                    if {[string index $token end] ne "\n"} {
                        fail $file $line "unexpected '$token' in the arguments of '$name'"
                    }
                    incr line
                }
                "/" {
                    if {![string match {/\**\*/} $token]} {
                        fail $file $line "unexpected '$token' in the arguments of '$name'"
                    }
                    incr line [regexp -all "\n" $token]
                }
                default {
                    lappend words $token
                }
            }
        }
        if {!$closed} {
            fail $file $start "the arguments of '$name' are not closed by ')'"
        }
        if {[llength $values] > 0 || [llength $words] > 0} {
            lappend values [join $words " "]
        }

        # Group or complex attribute
        set next [lindex $tokens $i]
        while {[string match "\\\\*\n" $next]} {
            incr line
            incr i
            set next [lindex $tokens $i]
        }
        if {$next eq "\{"} {
            incr i
            incr depth
            set kind($depth)       $name
            set arguments($depth)  $values
            set opened($depth)     $start
            set attributes($depth) {}
            set complex($depth)    {}
            set groups($depth)     {}
            continue
        }
        if {$depth == 0} {
            fail $file $start "attribute '$name' outside the library group"
        }
        if {$next ni {";" "\n" "\}" ""}} {
            fail $file $line "expected ';' or '\{' after '$name (...)', found '$next'"
        }
        lappend complex($depth) $name $values
    }

    if {$depth > 0} {
        fail $file $opened($depth) \
            "group $kind($depth) ([join $arguments($depth) ", "]) is not closed by the end of the file (unbalanced braces)"
    }
    set top $groups(0)
    set kinds {}
    foreach group $top {
        lappend kinds [dict get $group kind]
    }
    if {$kinds ne "library"} {
        fail $file $line "expected one library group at the top, found [expr {[llength $kinds] ? [join $kinds ", "] : "none"}]"
    }
    return [lindex $top 0]
}

# ---------------- Groups and attributes ----------------

proc liberty::kind {group} {
    dict get $group kind
}

# name: the group's first argument
proc liberty::name {group} {
    lindex [dict get $group arguments] 0
}

# where: a group's kind, name, file and line, for messages
proc liberty::where {group} {
    set text [dict get $group kind]
    if {[llength [dict get $group arguments]] > 0} {
        append text " ([join [dict get $group arguments] ", "])"
    }
    return "$text at [dict get $group file]:[dict get $group line]"
}

# attribute: a simple attribute's value, the default or an error
proc liberty::attribute {group name args} {
    set found [attributes $group $name]
    if {[llength $found] > 0} {
        return [lindex $found end]
    }
    if {[llength $args] == 1} {
        return [lindex $args 0]
    }
    error "liberty: [where $group] has no attribute '$name'"
}

# attributes: every value of a simple attribute, in file order
proc liberty::attributes {group name} {
    set found {}
    foreach {key value} [dict get $group attributes] {
        if {$key eq $name} {
            lappend found $value
        }
    }
    return $found
}

# complex: the argument list of a complex attribute's first statement
proc liberty::complex {group name} {
    foreach {key values} [dict get $group complex] {
        if {$key eq $name} {
            return $values
        }
    }
    error "liberty: [where $group] has no complex attribute '$name'"
}

proc liberty::has_complex {group name} {
    foreach {key values} [dict get $group complex] {
        if {$key eq $name} {
            return 1
        }
    }
    return 0
}

# children: child groups of a kind, and of a name if one is given
proc liberty::children {group kind args} {
    set found {}
    foreach child [dict get $group groups] {
        if {[dict get $child kind] eq $kind &&
            ([llength $args] == 0 || [lindex [dict get $child arguments] 0] eq [lindex $args 0])} {
            lappend found $child
        }
    }
    return $found
}

# child: the one child group of a kind and name
proc liberty::child {group kind name} {
    set found [children $group $kind $name]
    if {[llength $found] == 0} {
        error "liberty: [where $group] has no $kind '$name'"
    }
    if {[llength $found] > 1} {
        error "liberty: [where $group] has [llength $found] groups $kind '$name'"
    }
    return [lindex $found 0]
}

proc liberty::cell {library name} {
    child $library cell $name
}

proc liberty::pin {cell name} {
    child $cell pin $name
}

# timings: a pin's timing groups, by related pin and timing type if given;
# an empty filter matches all, and a group without timing_type is
# combinational as Liberty defines
proc liberty::timings {pin {related ""} {type ""}} {
    set found {}
    foreach timing [children $pin timing] {
        if {$related ne "" && $related ni [attribute $timing related_pin ""]} {
            continue
        }
        if {$type ne "" && [attribute $timing timing_type combinational] ne $type} {
            continue
        }
        lappend found $timing
    }
    return $found
}

# pulse_table: the one table of a kind, rise_constraint for a high pulse
# or fall_constraint for a low one, among a clock pin's min_pulse_width
# groups
proc liberty::pulse_table {clock kind} {
    set found {}
    foreach timing [timings $clock [name $clock] min_pulse_width] {
        if {[llength [children $timing $kind]]} {
            lappend found $timing
        }
    }
    if {[llength $found] != 1} {
        error "[where $clock] has [llength $found] min_pulse_width $kind tables, not one"
    }
    table [lindex $found 0] $kind
}

# ---------------- Tables ----------------

# numbers: the numbers of a comma-separated list, or an error naming it
proc liberty::numbers {text where} {
    set found {}
    foreach item [split $text ","] {
        set item [string trim $item]
        if {![string is double -strict $item]} {
            error "liberty: $where: '$item' is not a number"
        }
        lappend found [expr {double($item)}]
    }
    return $found
}

# table: a table group's indices and values as numbers; values is a
# list of rows, one row for a one-dimensional or scalar table
proc liberty::table {group kind} {
    set found [children $group $kind]
    if {[llength $found] != 1} {
        error "liberty: [where $group] has [llength $found] tables $kind, not one"
    }
    set table [lindex $found 0]
    set where [where $table]
    set result [dict create index_1 {} index_2 {} values {} where $where]
    foreach axis {index_1 index_2} {
        if {[has_complex $table $axis]} {
            dict set result $axis [numbers [join [complex $table $axis] ","] $where]
        }
    }
    set rows {}
    foreach row [complex $table values] {
        lappend rows [numbers $row $where]
    }
    dict set result values $rows

    # Shape against the indices
    set first  [llength [dict get $result index_1]]
    set second [llength [dict get $result index_2]]
    if {$second > 0} {
        if {[llength $rows] != $first} {
            error "liberty: $where: values holds [llength $rows] rows, and index_1 has $first points"
        }
        foreach row $rows {
            if {[llength $row] != $second} {
                error "liberty: $where: a row of values holds [llength $row] numbers, and index_2 has $second points"
            }
        }
    } elseif {$first > 0} {
        if {[llength $rows] != 1 || [llength [lindex $rows 0]] != $first} {
            error "liberty: $where: values holds [llength [join $rows]] numbers, and index_1 has $first points"
        }
    } elseif {[llength $rows] != 1 || [llength [lindex $rows 0]] != 1} {
        error "liberty: $where: a table without index holds [llength [join $rows]] values"
    }
    return $result
}

# middle: the 1-based middle point of an index of n points
proc liberty::middle {n} {
    expr {$n == 0 ? 1 : ($n + 1) / 2}
}

# point: a table's value at a 1-based grid point; a one-dimensional
# table takes only the first, and a scalar takes none or 1
proc liberty::point {table {first 1} {second 1}} {
    set rows [dict get $table values]
    if {[llength [dict get $table index_2]] > 0} {
        set row [lindex $rows [expr {$first - 1}]]
        set column [expr {$second - 1}]
    } else {
        set row [lindex $rows 0]
        set column [expr {$first - 1}]
        if {$second != 1} {
            error "liberty: [dict get $table where]: point $first $second of a one-dimensional table"
        }
    }
    if {$first < 1 || $second < 1 || $column >= [llength $row] || [llength $row] == 0} {
        error "liberty: [dict get $table where]: no grid point $first $second"
    }
    return [lindex $row $column]
}

# centre: a table's value at its middle grid point, with that point
proc liberty::centre {table} {
    set first  [middle [llength [dict get $table index_1]]]
    set second [middle [llength [dict get $table index_2]]]
    set x [lindex [dict get $table index_1] [expr {$first - 1}]]
    set y [lindex [dict get $table index_2] [expr {$second - 1}]]
    dict create value [point $table $first $second] first $first second $second x $x y $y
}

# bracket: the index interval around x, and the share of the way
proc liberty::bracket {index x where} {
    set n [llength $index]
    set low [lindex $index 0]
    set high [lindex $index end]
    if {$x < $low - 1e-12 || $x > $high + 1e-12} {
        error "liberty: $where: $x lies outside the index from $low to $high"
    }
    if {$n == 1} {
        return [list 0 0 0.0]
    }
    for {set k 0} {$k < $n - 2 && $x > [lindex $index [expr {$k + 1}]]} {incr k} {}
    set a [lindex $index $k]
    set b [lindex $index [expr {$k + 1}]]
    return [list $k [expr {$k + 1}] [expr {($x - $a) / ($b - $a)}]]
}

# interpolate: a table's value at x (and y), linear between grid points;
# a point outside the indices is an error, not an extrapolation
proc liberty::interpolate {table x {y ""}} {
    set where [dict get $table where]
    set rows  [dict get $table values]
    lassign [bracket [dict get $table index_1] $x $where] i1 i2 s
    if {[llength [dict get $table index_2]] == 0} {
        set row [lindex $rows 0]
        return [expr {(1 - $s) * [lindex $row $i1] + $s * [lindex $row $i2]}]
    }
    lassign [bracket [dict get $table index_2] $y $where] j1 j2 t
    set a [expr {(1 - $t) * [lindex $rows $i1 $j1] + $t * [lindex $rows $i1 $j2]}]
    set b [expr {(1 - $t) * [lindex $rows $i2 $j1] + $t * [lindex $rows $i2 $j2]}]
    return [expr {(1 - $s) * $a + $s * $b}]
}

# ---------------- Units ----------------

# unit: the library's unit of a quantity in SI units (s, F, W, V, A)
proc liberty::unit {library quantity} {
    set prefixes {f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3 "" 1.0 k 1e3}
    switch -- $quantity {
        time        { set text [attribute $library time_unit];          set base s }
        voltage     { set text [attribute $library voltage_unit];       set base V }
        current     { set text [attribute $library current_unit];       set base A }
        leakage     { set text [attribute $library leakage_power_unit]; set base W }
        capacitance {
            lassign [complex $library capacitive_load_unit] count suffix
            set text "$count[string tolower $suffix]"
            set base f
        }
        default {
            error "liberty: no unit of '$quantity'"
        }
    }
    if {![regexp -nocase "^\\s*(\[0-9.eE+-\]+)\\s*(\[fpnumk\]?)$base\\s*\$" $text -> count prefix]
        || ![string is double -strict $count]} {
        error "liberty: [where $library]: unreadable $quantity unit '$text'"
    }
    return [expr {$count * [dict get $prefixes [string tolower $prefix]]}]
}
