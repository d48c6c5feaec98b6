# ----------------------------------------------------------------------
# leakage.tcl  Writes the macro's leakage sum from operating points
# ----------------------------------------------------------------------
#
# Usage: tclsh doc/leakage.tcl [-liberty FILE] [-kit FILE] [-schematic FILE]
#                              [-limits FILE] [-values FILE -run RUN] [-out FILE]
#
# The four array cells' leakage states come from the tt Liberty, whose
# states are ngspice operating points at gmin 1e-15 S, and those of the
# kit's stand-in cells from macro/kit_leakage.csv, operating points of
# the kit's extracted layouts at the same gmin. The sum follows
# architecture section 5.7: each part's instances counted in the macro's
# schematic, in the states they rest in, against the specification's
# maximum. With a run's spec/values.csv and its name, the page also sets
# the sum beside macro_readback's measured leakage_nw. A missing figure,
# state or row, or a line that does not parse, stops the generator.

set leakage_root [file dirname [file dirname [file normalize [info script]]]]
source [file join $leakage_root tools liberty.tcl]
source [file join $leakage_root doc page.tcl]
source [file join $leakage_root doc slice.tcl]

namespace eval leakage {
    variable root    $::leakage_root
    variable corner  tt_025C_1v80
    variable options [dict create \
        -liberty   [file join $root lib sumac_lf__tt_025C_1v80.lib] \
        -kit       [file join $root macro kit_leakage.csv] \
        -schematic [file join $root macro sumac_lf__rf16x16.spice] \
        -limits    [file join $root signoff macro.limits.toml] \
        -out       [file join $root doc leakage.rst] \
        -values    "" \
        -run       ""]

    # Array parts: label, instance names, cell, the share of those
    # instances in the part, and the states they rest in, each a glob
    # on the Liberty state's condition; the part's figure is their mean.
    variable array {
        "Storage latches, closed"                {^Xlatch_}    sumac_lf__latch_1     1       {"*!GATE&GATE_N*"}
        "Read selects, off"                      {^Xread_\d}   sumac_lf__readsel_1   0.9375  {"*!S&S_N*"}
        "Read selects, on"                       {^Xread_\d}   sumac_lf__readsel_1   0.0625  {"*&S&!S_N*"}
        "Data, group and word gates, clock low"  {_gate_}      sumac_lf__wordgate_4  1       {"!CLK*"}
        "Write drivers, clock low"               {^Xwrite_\d}  sumac_lf__writedrv_2  1       {"!CLK*"}
    }

    # Periphery parts: label, instance names, kit cell, and the odds that
    # each input rests high. At rest CLK and WE are low and the addresses
    # and data are random, so one read row of 16 is selected, a row NAND
    # sees each of its predecoded inputs high with odds 1/4, and a read
    # bitline is high with odds 1/2.
    variable periphery {
        "Row NANDs"                {^Xrow_nand_}                 sky130_fd_sc_hd__nand2_2   {A 0.25 B 0.25}
        "Row inverters"            {^Xrow_inverter_}             sky130_fd_sc_hd__inv_2     {A 0.9375}
        "Output inverters"         {^Xoutput_}                   sky130_fd_sc_hd__inv_2     {A 0.5}
        "Predecoders, nor2_1"      {^X(read|write)_(low|high)_}  sky130_fd_sc_hd__nor2_1    {A 0.5 B 0.5}
        "Predecoders, nor2b_1"     {^X(read|write)_(low|high)_}  sky130_fd_sc_hd__nor2b_1   {A 0.5 B_N 0.5}
        "Predecoders, and2_1"      {^X(read|write)_(low|high)_}  sky130_fd_sc_hd__and2_1    {A 0.5 B 0.5}
        "Group enables, and4bb_1"  {^Xgroup_enable_}             sky130_fd_sc_hd__and4bb_1  {A_N 0.5 B_N 0.5 C 0 D 0}
        "Group enables, and3b_1"   {^Xgroup_enable_}             sky130_fd_sc_hd__and3b_1   {A_N 0.5 B 0.5 C 0}
        "Group enables, and3_1"    {^Xgroup_enable_}             sky130_fd_sc_hd__and3_1    {A 0.5 B 0.5 C 0}
    }
    variable tap sky130_fd_sc_hd__tapvpwrvgnd_1
}

# ---------------- Inputs ----------------

# instances: dict of instance name to cell from a schematic's lines
proc leakage::instances {path} {
    set found [dict create]
    foreach line [split [text::read $path] \n] {
        if {[string match X* $line]} {
            dict set found [lindex $line 0] [lindex $line end]
        }
    }
    if {[dict size $found] == 0} {
        error "$path: no instances"
    }
    return $found
}

# instance_count: the instances of a cell whose names match a pattern
proc leakage::instance_count {instances pattern cell} {
    set count 0
    dict for {name found} $instances {
        if {$found eq $cell && [regexp $pattern $name]} {
            incr count
        }
    }
    if {$count == 0} {
        error "the schematic holds no $cell named like $pattern"
    }
    return $count
}

# read_kit: {run states}, states a dict of cell, then state, to pW
proc leakage::read_kit {path} {
    set run ""
    set states [dict create]
    set header 0
    set number 0
    foreach line [split [text::read $path] \n] {
        incr number
        if {[regexp {^#\s*run:\s*(.*\S)\s*$} $line -> run]} {
            continue
        }
        if {[regexp {^\s*(#|$)} $line]} {
            continue
        }
        if {!$header} {
            if {$line ne "cell,state,leakage_pw"} {
                error "$path: line $number is not the header 'cell,state,leakage_pw'"
            }
            set header 1
            continue
        }
        set fields [split $line ,]
        if {[llength $fields] != 3} {
            error "$path: line $number has [llength $fields] fields, not 3"
        }
        lassign $fields cell state value
        if {![string is double -strict $value]} {
            error "$path: line $number: leakage '$value' is not a number"
        }
        if {[dict exists $states $cell $state]} {
            error "$path: line $number: $cell in state '$state' appears twice"
        }
        dict set states $cell $state $value
    }
    if {$run eq ""} {
        error "$path names no run"
    }
    if {[dict size $states] == 0} {
        error "$path holds no states"
    }
    return [list $run $states]
}

# liberty_states: when and pW of each leakage state of a cell
proc leakage::liberty_states {library cell scale} {
    set found {}
    foreach group [liberty::children [liberty::cell $library $cell] leakage_power] {
        lappend found [liberty::attribute $group when] [expr {[liberty::attribute $group value] * $scale}]
    }
    if {[llength $found] == 0} {
        error "$cell has no leakage states"
    }
    return $found
}

# ---------------- Sums ----------------

# resting: the mean of the Liberty states whose condition matches
proc leakage::resting {states patterns cell} {
    set total 0.0
    set count 0
    foreach {when value} $states {
        foreach pattern $patterns {
            if {[string match $pattern $when]} {
                set total [expr {$total + $value}]
                incr count
                break
            }
        }
    }
    if {$count == 0} {
        error "$cell has no state matching [join $patterns { or }]"
    }
    expr {$total / $count}
}

# expected: a kit cell's pW over its states, each weighted by the odds
# of its input levels
proc leakage::expected {states cell odds} {
    if {![dict exists $states $cell]} {
        error "the kit figures hold no $cell"
    }
    set total 0.0
    set weights 0.0
    dict for {state value} [dict get $states $cell] {
        set weight 1.0
        set pins {}
        foreach item [split $state " "] {
            if {![regexp {^(\w+)=([01])$} $item -> pin level]} {
                error "$cell: state '$state' is not a list of PIN=LEVEL"
            }
            if {![dict exists $odds $pin]} {
                error "$cell: input $pin of state '$state' has no odds at rest"
            }
            lappend pins $pin
            set high [dict get $odds $pin]
            set weight [expr {$weight * ($level ? $high : 1 - $high)}]
        }
        if {[lsort $pins] ne [lsort [dict keys $odds]]} {
            error "$cell: state '$state' does not set the inputs [join [dict keys $odds]]"
        }
        set total [expr {$total + $weight * $value}]
        set weights [expr {$weights + $weight}]
    }
    if {abs($weights - 1.0) > 1e-9} {
        error "$cell: the states at rest cover [format %.4f $weights] of the odds, not all"
    }
    return $total
}

# measured: {nW max} of macro_readback's leakage at tt from a values file
proc leakage::measured {path limits} {
    variable corner
    set values [slice::read_values $path]
    if {![dict exists $values leakage $corner]} {
        error "$path: row leakage has no value at $corner"
    }
    lassign [dict get $values leakage $corner] value unit
    if {$unit ne "nW"} {
        error "$path: row leakage is in '$unit', not nW"
    }
    list $value [maximum $limits]
}

proc leakage::maximum {limits} {
    set locked [slice::read_limits $limits]
    if {![dict exists $locked leakage max]} {
        error "$limits holds no max for row leakage"
    }
    dict get $locked leakage max
}

# ---------------- Page ----------------

proc leakage::page {settings} {
    variable array
    variable periphery
    variable tap
    set library_file [dict get $settings -liberty]
    set library [liberty::read $library_file]
    set scale [expr {[liberty::unit $library leakage] * 1e12}]
    if {![regexp -line {^\s*\*?\s*run: (.*\S)\s*$} [text::read $library_file] -> liberty_run]} {
        error "$library_file names no run in its header"
    }
    lassign [read_kit [dict get $settings -kit]] kit_run kit_states
    set instances [instances [dict get $settings -schematic]]
    set limit [maximum [dict get $settings -limits]]

    # states of each cell
    set state_rows {}
    set cells {}
    foreach {label pattern cell share patterns} $array {
        if {$cell ni $cells} {
            lappend cells $cell
            foreach {when value} [liberty_states $library $cell $scale] {
                lappend state_rows [list $cell $when [format %.2f $value]]
            }
        }
    }
    set kit_rows {}
    foreach {label pattern cell odds} $periphery {
        if {$cell ni $cells} {
            lappend cells $cell
            if {![dict exists $kit_states $cell]} {
                error "the kit figures hold no $cell"
            }
            dict for {state value} [dict get $kit_states $cell] {
                lappend kit_rows [list $cell $state [format %.2f $value]]
            }
        }
    }
    if {![dict exists $kit_states $tap none]} {
        error "the kit figures hold no $tap"
    }

    # parts and their sum
    set sum_rows {}
    set total 0.0
    foreach {label pattern cell share patterns} $array {
        set count [expr {round([instance_count $instances $pattern $cell] * $share)}]
        set each [resting [liberty_states $library $cell $scale] $patterns $cell]
        set part [expr {$each * $count}]
        set total [expr {$total + $part}]
        lappend sum_rows [list $label $count [format %.2f $each] [format %.3f [expr {$part / 1000}]]]
    }
    foreach {label pattern cell odds} $periphery {
        set count [instance_count $instances $pattern $cell]
        set each [expected $kit_states $cell $odds]
        set part [expr {$each * $count}]
        set total [expr {$total + $part}]
        lappend sum_rows [list $label $count [format %.2f $each] [format %.3f [expr {$part / 1000}]]]
    }
    lappend sum_rows [list "Total" "" "" [format %.3f [expr {$total / 1000}]]]

    set rule ".. [string repeat - 70]"
    set lines [list $rule ".. leakage.rst  Leakage of the macro from operating points" $rule \
        ".. Generated by doc/leakage.tcl from the tt Liberty, macro/kit_leakage.csv and the" \
        ".. macro's schematic. Remake it with the command in the README. Do not edit it." "" \
        "Leakage of the register file" "============================" "" \
        "1. States of the array cells" "----------------------------" "" \
        "Each state's leakage is the power of every source at an ngspice operating point with gmin at\
1e-15 S, at tt, 25 C and 1.80 V, as the Liberty gives it in pW." "" \
        [page::table {Cell State pW} $state_rows] "" \
        "2. States of the kit's stand-ins" "--------------------------------" "" \
        "The kit's cells that stand in for the periphery leak as below in pW, each state an operating\
point of the kit's extracted layout at the same gmin and condition. The kit's Liberty is not\
used, as architecture section 5.7 says." "" \
        [page::table {Cell State pW} $kit_rows] "" \
        "3. The macro" "------------" "" \
        "The macro rests with CLK and WE low and its addresses and data held at random levels. Its\
latches are closed, one word's read selects are on and the rest off, and its gates and write\
drivers see the clock low. The table gives each part's count in the macro's schematic, its\
mean leakage in pW over the states it rests in, and its share in nW." "" \
        [page::table {Part Count "Each (pW)" "Part (nW)"} $sum_rows] "" \
        "The total stands against the specification's maximum of [format %g $limit] nW. The kit's tap holds no device in its extracted layout and leaks\
[format %.2f [dict get $kit_states $tap none]] pW there, so the taps are left out." "" \
        "An off read select's Liberty states leave its output floating on its own leakage. In the\
macro the selected read select holds the shared bitline at a rail, where an off one leaks more,\
and that held state has no operating point here yet, so the read selects' share is low."]
    if {[dict get $settings -values] ne ""} {
        lassign [measured [dict get $settings -values] [dict get $settings -limits]] value
        set gap [expr {$value - $total / 1000}]
        lappend lines "" "4. Measured leakage" "-------------------" "" \
            "The table below sets the leakage_nw of the macro_readback bench at tt beside the total of\
section 3." "" \
            [page::table {Figure nW} [list \
                [list "Measured" [format %.3f $value]] \
                [list "Measured less the total" [format %.3f $gap]]]] "" \
            "The measured figure comes from the run '[dict get $settings -run]'."
    }
    lappend lines "" "The array cells' figures come from the run '$liberty_run' and the stand-ins' from the run\
'$kit_run'."
    return "[join $lines \n]\n"
}

# ---------------- Command ----------------

proc leakage::main {arguments} {
    variable options
    set settings $options
    if {[llength $arguments] % 2} {
        error "usage: tclsh doc/leakage.tcl [join [lmap key [dict keys $options] {string cat "\[$key VALUE\]"}]]"
    }
    foreach {key value} $arguments {
        if {![dict exists $options $key]} {
            error "unknown option $key; the options are [join [dict keys $options] {, }]"
        }
        dict set settings $key $value
    }
    if {([dict get $settings -values] eq "") != ([string trim [dict get $settings -run]] eq "")} {
        error "-values and -run go together"
    }
    set text [page $settings]
    set out [dict get $settings -out]
    page::write $out $text
    puts "wrote $out"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {leakage::main $argv} message]} {
        puts stderr "leakage.tcl: $message"
        exit 1
    }
}
