# ----------------------------------------------------------------------
# datasheet.tcl  Writes a cell's one-page datasheet beside its counterpart
# ----------------------------------------------------------------------
#
# Usage: tclsh doc/datasheet.tcl [OPTION VALUE ...] CELL
#
#   --tt, --ss          the project's Liberty, lib/sumac_lf__CORNER.lib
#   --same-tt, --same-ss
#                       the kit counterpart on the project's decks,
#                       lib/counterparts/sumac_lf_counterparts__CORNER.lib
#   --kit-tt, --kit-ss  the kit's Liberty, found under PDK_ROOT and PDK
#   --plan              the cell's characterisation plan, char/cells/CELL.tcl
#   --lef, --gds        the committed LEF and the built layout
#   --out               the folder of CELL.rst and CELL.png, doc/cells
#
# The plan names the cell's kind and its kit counterpart with the
# counterpart's pin of each role, so that every figure of the page is
# read from the same table of all three Liberty files. Each figure is
# the value at the middle grid point of the project's table; the
# counterpart was characterised at that point only, and the kit's
# table is read there, linear between its grid points.

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tools liberty.tcl]
source [file join $root doc page.tcl]

proc fail {message} {
    puts stderr "datasheet.tcl: $message"
    exit 1
}

# ---------------- Cells ----------------

# the sentence that opens each cell's page
set summaries {
    sumac_lf__latch_1    "The cell is the storage latch bit of the register file. It is open while GATE is high and GATE_N low, and Q_N gives the stored bit inverted."
    sumac_lf__wordgate_4 "The cell is the word clock gate of the register file. A latch open while CLK is low holds GATE, GCLK is CLK gated by it, and GCLK_N is its inverse."
    sumac_lf__writedrv_2 "The cell is the write-data driver of the register file. A master-slave flip-flop behind a delay stage takes D at the rising edge of CLK, and Q_N drives the write bitline with its inverse."
    sumac_lf__readsel_1  "The cell is the read select of the register file, a three-state inverter. Z is the inverse of A while S is high and S_N low, and floats while S is low and S_N high."
}

# Rows of each kind: label, unit, figure. A figure names pins by their
# role in the plan: delay RELATED OUTPUT TYPE TABLE, constraint DATA
# CLOCK TYPE TABLE, pulse PIN TABLE, capacitance PIN, energy PIN WHEN
# (rise plus fall, the condition in roles), and leakage.
set rows {
    latch {
        "{data} to {output} rise"       ps  {delay data output combinational cell_rise}
        "{data} to {output} fall"       ps  {delay data output combinational cell_fall}
        "{enable} to {output} rise"     ps  {delay enable output rising_edge cell_rise}
        "{enable} to {output} fall"     ps  {delay enable output rising_edge cell_fall}
        "Setup of {data} rise"          ps  {constraint data enable setup_falling rise_constraint}
        "Setup of {data} fall"          ps  {constraint data enable setup_falling fall_constraint}
        "Hold of {data} rise"           ps  {constraint data enable hold_falling rise_constraint}
        "Hold of {data} fall"           ps  {constraint data enable hold_falling fall_constraint}
        "{enable} high pulse"           ps  {pulse enable rise_constraint}
        "{data} capacitance"            fF  {capacitance data}
        "{enable} capacitance"          fF  {capacitance enable}
        "{enable} cycle, {data} high"   fJ  {energy enable data}
        "{enable} cycle, {data} low"    fJ  {energy enable !data}
        "Cell leakage"                  pW  {leakage}
    }
    clock_gate {
        "{clock} to {output} rise"      ps  {delay clock output combinational cell_rise}
        "{clock} to {output} fall"      ps  {delay clock output combinational cell_fall}
        "{clock} to {output_n} rise"    ps  {delay clock output_n combinational cell_rise}
        "{clock} to {output_n} fall"    ps  {delay clock output_n combinational cell_fall}
        "Setup of {enable} rise"        ps  {constraint enable clock setup_rising rise_constraint}
        "Setup of {enable} fall"        ps  {constraint enable clock setup_rising fall_constraint}
        "Hold of {enable} rise"         ps  {constraint enable clock hold_rising rise_constraint}
        "Hold of {enable} fall"         ps  {constraint enable clock hold_rising fall_constraint}
        "{clock} low pulse"             ps  {pulse clock fall_constraint}
        "{clock} capacitance"           fF  {capacitance clock}
        "{enable} capacitance"          fF  {capacitance enable}
        "{clock} cycle, {enable} low"   fJ  {energy clock !enable}
        "{enable} cycle, {clock} low"   fJ  {energy enable !clock}
        "Cell leakage"                  pW  {leakage}
    }
    flip_flop {
        "{clock} to {output} rise"      ps  {delay clock output rising_edge cell_rise}
        "{clock} to {output} fall"      ps  {delay clock output rising_edge cell_fall}
        "Setup of {data} rise"          ps  {constraint data clock setup_rising rise_constraint}
        "Setup of {data} fall"          ps  {constraint data clock setup_rising fall_constraint}
        "Hold of {data} rise"           ps  {constraint data clock hold_rising rise_constraint}
        "Hold of {data} fall"           ps  {constraint data clock hold_rising fall_constraint}
        "{clock} high pulse"            ps  {pulse clock rise_constraint}
        "{clock} low pulse"             ps  {pulse clock fall_constraint}
        "{data} capacitance"            fF  {capacitance data}
        "{clock} capacitance"           fF  {capacitance clock}
        "{clock} cycle, {data} high"    fJ  {energy clock data}
        "{clock} cycle, {data} low"     fJ  {energy clock !data}
        "Cell leakage"                  pW  {leakage}
    }
    three_state {
        "{data} to {output} rise"       ps  {delay data output combinational cell_rise}
        "{data} to {output} fall"       ps  {delay data output combinational cell_fall}
        "{enable} enabling {output} rise" ps {delay enable output three_state_enable cell_rise}
        "{enable} enabling {output} fall" ps {delay enable output three_state_enable cell_fall}
        "{data} capacitance"            fF  {capacitance data}
        "{enable} capacitance"          fF  {capacitance enable}
        "{enable_n} capacitance"        fF  {capacitance enable_n}
        "{output} capacitance, off"     fF  {capacitance output}
        "{data} cycle, off"             fJ  {energy data {}}
        "{enable} cycle"                fJ  {energy enable {}}
        "Cell leakage"                  pW  {leakage}
    }
}

set corners         {tt tt_025C_1v80 ss ss_100C_1v60}
set kit_name        sky130_fd_sc_hd
set picture         doc/layout_picture.py
set largest_picture 61440            ;# bytes, 60 KB

# ---------------- Arguments ----------------

proc arguments {argv} {
    global root corners kit_name env
    set usage "usage: tclsh doc/datasheet.tcl \[OPTION VALUE ...\] CELL"
    set options [dict create]
    set cell ""
    set rest $argv
    while {[llength $rest] > 0} {
        set rest [lassign $rest word]
        if {[string match --* $word]} {
            if {[llength $rest] == 0} {
                fail "option $word has no value"
            }
            set rest [lassign $rest value]
            dict set options [string range $word 2 end] $value
        } elseif {$cell eq ""} {
            set cell $word
        } else {
            fail $usage
        }
    }
    if {$cell eq ""} {
        fail $usage
    }
    foreach key [dict keys $options] {
        if {$key ni {tt ss same-tt same-ss kit-tt kit-ss plan lef gds out}} {
            fail "unknown option --$key"
        }
    }
    foreach {corner name} $corners {
        foreach {key default} [list $corner [file join $root lib sumac_lf__$name.lib] \
                                    same-$corner [file join $root lib counterparts sumac_lf_counterparts__$name.lib]] {
            if {![dict exists $options $key]} {
                dict set options $key $default
            }
        }
    }
    foreach {key default} [list plan [file join $root char cells $cell.tcl] \
                                lef  [file join $root lef $cell.lef] \
                                gds  [file join $root build gds $cell.gds] \
                                out  [file join $root doc cells]] {
        if {![dict exists $options $key]} {
            dict set options $key $default
        }
    }

    # Kit files
    if {![info exists env(PDK_ROOT)]} {
        fail "PDK_ROOT is not set"
    }
    set kit [expr {[info exists env(PDK)] ? $env(PDK) : "sky130A"}]
    set base [file join $env(PDK_ROOT) $kit libs.ref $kit_name]
    if {![file isdirectory $base]} {
        fail "kit '$kit' has no $kit_name under $env(PDK_ROOT)"
    }
    foreach {corner name} $corners {
        if {![dict exists $options kit-$corner]} {
            dict set options kit-$corner [file join $base lib ${kit_name}__$name.lib]
        }
    }
    dict set options kit-lef  [file join $base lef $kit_name.lef]
    dict set options tlef     [file join $base techlef ${kit_name}__nom.tlef]
    dict set options lyp      [file join $env(PDK_ROOT) $kit libs.tech klayout tech $kit.lyp]
    dict set options nodeinfo [file join $env(PDK_ROOT) $kit .config nodeinfo.json]
    dict set options kit      $kit
    dict set options cell     $cell
    return $options
}

# ---------------- Files ----------------

proc slurp {file} {
    if {![file isfile $file]} {
        error "$file: no such file"
    }
    set channel [open $file]
    set text [read $channel]
    close $channel
    return $text
}

# macro: a LEF macro's size, site and pins with direction and use
proc macro {file name} {
    set text [slurp $file]
    if {![regexp -indices -line "^\\s*MACRO\\s+$name\\s*\$" $text found]} {
        error "$file has no MACRO $name"
    }
    set start [lindex $found 0]
    if {![regexp -indices -start $start -line "^\\s*END\\s+$name\\s*\$" $text closing]} {
        error "$file: MACRO $name has no END $name"
    }
    set body [string range $text $start [lindex $closing 1]]
    if {![regexp {SIZE\s+([0-9.]+)\s+BY\s+([0-9.]+)\s*;} $body -> width height]} {
        error "$file: MACRO $name has no SIZE"
    }
    if {![regexp {\n\s*SITE\s+(\S+)\s*;} $body -> site]} {
        error "$file: MACRO $name has no SITE"
    }
    set pins {}
    foreach {- pin block} [regexp -all -inline {\n\s*PIN\s+(\S+)(.*?)\n\s*END\s+\1\M} $body] {
        set direction [expr {[regexp {DIRECTION\s+(\w+)} $block -> found] ? [string tolower $found] : "none"}]
        set use [expr {[regexp {USE\s+(\w+)} $block -> found] ? [string tolower $found] : "signal"}]
        lappend pins $pin [list $direction $use]
    }
    return [dict create width $width height $height site $site pins $pins]
}

# site_width: a site's width from the kit's technology LEF
proc site_width {file site} {
    set text [slurp $file]
    if {![regexp "\\nSITE\\s+$site\\s*\\n.*?SIZE\\s+(\[0-9.\]+)\\s+BY" $text -> width]} {
        error "$file has no SITE $site with a SIZE"
    }
    return $width
}

# run_of: the run that a Liberty file's header names
proc run_of {file} {
    if {![regexp -line {^\s*\*?\s*run: (.*\S)\s*$} [slurp $file] -> run]} {
        error "$file names no run in its header"
    }
    return $run
}

# kit_commit: the kit library's commit from the kit's node record
proc kit_commit {file library} {
    if {![regexp "\"$library\"\\s*:\\s*\"(\[0-9a-f\]{7,40})\"" [slurp $file] -> commit]} {
        error "$file gives no commit of $library"
    }
    return [string range $commit 0 6]
}

# ---------------- Figures ----------------

# pins_of: role to pin for our cell and for its counterpart
proc pins_of {plan} {
    set ours [dict create]
    set theirs [dict create]
    foreach role {data enable enable_n output output_n clock} {
        if {[dict exists $plan $role]} {
            dict set ours $role [dict get $plan $role]
        }
        if {[dict exists $plan counterpart $role]} {
            dict set theirs $role [dict get $plan counterpart $role]
        }
    }
    list $ours $theirs
}

# only: the one group of a list, or an error naming what was sought
proc only {groups where what} {
    if {[llength $groups] != 1} {
        error "$where has [llength $groups] $what, not one"
    }
    lindex $groups 0
}

# table_of: the table group that a figure reads from one cell, or none
# where the cell lacks a pin of the figure
proc table_of {cell pins figure} {
    set args [lassign $figure kind]
    switch -- $kind {
        delay - constraint {
            lassign $args first second type table
            if {![dict exists $pins $first] || ![dict exists $pins $second]} {
                return none
            }
            if {$kind eq "delay"} {
                set pin [liberty::pin $cell [dict get $pins $second]]
                set related [dict get $pins $first]
            } else {
                set pin [liberty::pin $cell [dict get $pins $first]]
                set related [dict get $pins $second]
            }
            set timing [only [liberty::timings $pin $related $type] [liberty::where $pin] "$type arcs from $related"]
            return [liberty::table $timing $table]
        }
        pulse {
            lassign $args role table
            if {![dict exists $pins $role]} {
                return none
            }
            set pin [liberty::pin $cell [dict get $pins $role]]
            set timings {}
            foreach timing [liberty::timings $pin [dict get $pins $role] min_pulse_width] {
                if {[llength [liberty::children $timing $table]] > 0} {
                    lappend timings $timing
                }
            }
            if {[llength $timings] == 0} {
                return none
            }
            return [liberty::table [only $timings [liberty::where $pin] "min_pulse_width arcs with a $table"] $table]
        }
    }
    error "figure kind '$kind' has no table"
}

# energy_group: an input's internal_power group for a condition in
# roles, or none where the pin has no group; a cell whose groups have
# no condition, or no condition asked, gives its only one
proc energy_group {cell pins role when} {
    set pin [liberty::pin $cell [dict get $pins $role]]
    set groups [liberty::children $pin internal_power]
    if {[llength $groups] == 0} {
        return none
    }
    if {$when eq ""} {
        return [only $groups [liberty::where $pin] "internal_power groups"]
    }
    set conditional [lmap group $groups {
        expr {[liberty::attribute $group when ""] eq "" ? [continue] : $group}
    }]
    if {[llength $conditional] == 0} {
        return [only $groups [liberty::where $pin] "internal_power groups"]
    }
    set other [string trimleft $when !]
    if {![dict exists $pins $other]} {
        error "$when names no pin of [liberty::where $cell]"
    }
    set wanted [expr {[string match !* $when] ? "!" : ""}][dict get $pins $other]
    set found [lmap group $conditional {
        expr {[liberty::attribute $group when] eq $wanted ? $group : [continue]}
    }]
    return [only $found [liberty::where $pin] "internal_power groups when '$wanted'"]
}

# value: one figure of one cell, in the unit's scale, at the point x y
# of our table, or none; a table of one point must lie at x y
proc value {cell pins figure scale x y} {
    set kind [lindex $figure 0]
    switch -- $kind {
        capacitance {
            set role [lindex $figure 1]
            if {![dict exists $pins $role]} {
                return none
            }
            return [expr {[liberty::attribute [liberty::pin $cell [dict get $pins $role]] capacitance] * $scale}]
        }
        leakage {
            return [expr {[liberty::attribute $cell cell_leakage_power] * $scale}]
        }
        energy {
            lassign $figure - role when
            if {![dict exists $pins $role]} {
                return none
            }
            set group [energy_group $cell $pins $role $when]
            if {$group eq "none"} {
                return none
            }
            set total 0.0
            foreach table {rise_power fall_power} {
                set total [expr {$total + [read_at [liberty::table $group $table] $x ""]}]
            }
            return [expr {$total * $scale}]
        }
    }
    set table [table_of $cell $pins $figure]
    if {$table eq "none"} {
        return none
    }
    expr {[read_at $table $x $y] * $scale}
}

# read_at: a table at x (and y), refusing a one-point table elsewhere
proc read_at {table x y} {
    set index_1 [dict get $table index_1]
    set index_2 [dict get $table index_2]
    if {[llength $index_1] == 1 && abs([lindex $index_1 0] - $x) > 1e-9 ||
        [llength $index_2] == 1 && abs([lindex $index_2 0] - $y) > 1e-9} {
        error "[dict get $table where]: its one point lies at $index_1 $index_2, not at $x $y"
    }
    if {[llength $index_2] == 0} {
        return [liberty::interpolate $table $x]
    }
    liberty::interpolate $table $x $y
}

# point: the middle grid point of our figure's table, as x and y
proc point {cell pins figure} {
    switch -- [lindex $figure 0] {
        capacitance - leakage {
            return {{} {}}
        }
        energy {
            lassign $figure - role when
            set centre [liberty::centre [liberty::table [energy_group $cell $pins $role $when] rise_power]]
        }
        default {
            set centre [liberty::centre [table_of $cell $pins $figure]]
        }
    }
    list [dict get $centre x] [dict get $centre y]
}

# show: a figure with the decimals of its unit
proc show {value unit} {
    if {$value eq "none"} {
        return none
    }
    format %.[dict get {ps 1 fF 2 fJ 2 pW 1} $unit]f $value
}

# ---------------- Text ----------------

proc section {number title} {
    set text "$number. $title"
    return "$text\n[string repeat - [string length $text]]"
}

# wrap: a paragraph broken into lines of at most the page's width
proc wrap {text} {
    set lines {}
    set line ""
    foreach word [split [regsub -all {\s+} [string trim $text] " "] " "] {
        if {$line ne "" && [string length "$line $word"] > $page::widest} {
            lappend lines $line
            set line $word
        } else {
            set line [expr {$line eq "" ? $word : "$line $word"}]
        }
    }
    lappend lines $line
    join $lines "\n"
}

proc shown_path {path} {
    global root
    set path [file normalize $path]
    if {[string first "$root/" $path] == 0} {
        return [string range $path [string length "$root/"] end]
    }
    return [file tail $path]
}

# ---------------- Main ----------------

set options [arguments $argv]
set cell    [dict get $options cell]

if {[catch {
    if {![dict exists $summaries $cell]} {
        error "$cell has no summary in doc/datasheet.tcl"
    }
    set plan [source [dict get $options plan]]
    if {![dict exists $plan counterpart cell]} {
        error "the plan [dict get $options plan] names no counterpart"
    }
    set kit [dict get $plan counterpart cell]
    set kind [dict get $plan kind]
    if {![dict exists $rows $kind]} {
        error "kind '$kind' has no rows in doc/datasheet.tcl"
    }
    lassign [pins_of $plan] own_pins kit_pins

    # Liberty of both corners, ours first so that a fault shows early
    foreach corner {tt ss} {
        foreach {which option name} [list ours $corner $cell same same-$corner $kit theirs kit-$corner $kit] {
            if {$which eq "theirs"} {
                set library($which,$corner) [liberty::read_cells [dict get $options $option] [list $name]]
            } else {
                set library($which,$corner) [liberty::read [dict get $options $option]]
            }
            set group($which,$corner) [liberty::cell $library($which,$corner) $name]
        }
    }
    foreach quantity {time capacitance leakage voltage} {
        foreach key [array names library] {
            if {[liberty::unit $library($key) $quantity] != [liberty::unit $library(ours,tt) $quantity]} {
                error "[liberty::where $library($key)] has another $quantity unit than [dict get $options tt]"
            }
        }
    }
    set scales [dict create \
        ps [expr {[liberty::unit $library(ours,tt) time] * 1e12}] \
        fF [expr {[liberty::unit $library(ours,tt) capacitance] * 1e15}] \
        pW [expr {[liberty::unit $library(ours,tt) leakage] * 1e12}] \
        fJ [expr {[liberty::unit $library(ours,tt) capacitance] * 1e15 * [liberty::unit $library(ours,tt) voltage] ** 2}]]

    # Figures at tt and ss: ours, the counterpart on our decks, the kit
    set figure_rows {}
    foreach {label unit figure} [dict get $rows $kind] {
        set scale [dict get $scales $unit]
        set name [string map [concat {*}[lmap {role pin} $own_pins {list "{$role}" $pin}]] $label]
        if {[string match "*\{*" $name]} {
            continue
        }
        set cells [list $name $unit]
        foreach corner {tt ss} {
            lassign [point $group(ours,$corner) $own_pins $figure] x y
            if {$corner eq "tt" && ![info exists points([lindex $figure 0])]} {
                set points([lindex $figure 0]) [list $x $y]
            }
            lappend cells [show [value $group(ours,$corner) $own_pins $figure $scale $x $y] $unit]
            foreach which {same theirs} {
                lappend cells [show [value $group($which,$corner) $kit_pins $figure $scale $x $y] $unit]
            }
        }
        lappend figure_rows $cells
    }

    # the middle points that the text gives
    if {![info exists points(delay)]} {
        error "the page of kind '$kind' shows no delay"
    }
    set where "[format %.1f [expr {[lindex $points(delay) 0] * [dict get $scales ps]}]] ps,\
        [format %.2f [expr {[lindex $points(delay) 1] * [dict get $scales fF]}]] fF"
    if {[info exists points(constraint)]} {
        append where ", and [format %.0f [expr {[lindex $points(constraint) 0] * [dict get $scales ps]}]] ps for\
            constraints"
    }

    # Pins and size
    set macro [macro [dict get $options lef] $cell]
    set kit_macro [macro [dict get $options kit-lef] $kit]
    set site [site_width [dict get $options tlef] [dict get $macro site]]
    set role_of [dict create]
    dict for {role pin} $own_pins {
        dict set role_of $pin $role
    }
    set pin_rows {}
    foreach pin [liberty::children $group(ours,tt) pin] {
        set name [liberty::name $pin]
        if {![dict exists [dict get $macro pins] $name]} {
            error "[dict get $options lef] has no pin $name"
        }
        lassign [dict get $macro pins $name] direction use
        set kit_pin none
        if {[dict exists $role_of $name] && [dict exists $kit_pins [dict get $role_of $name]]} {
            set kit_pin [dict get $kit_pins [dict get $role_of $name]]
        }
        set function [liberty::attribute $pin function [liberty::attribute $pin state_function ""]]
        lappend pin_rows [list $name $direction $use $function $kit_pin]
    }
    foreach which [list $macro $kit_macro] {
        set sites [expr {[dict get $which width] / $site}]
        if {abs($sites - round($sites)) > 1e-6} {
            error "a width of $sites sites is not a whole number"
        }
    }
    set sites     [expr {round([dict get $macro width] / $site)}]
    set kit_sites [expr {round([dict get $kit_macro width] / $site)}]
    set area      [format %.2f [expr {[dict get $macro width] * [dict get $macro height]}]]
    set kit_area  [format %.2f [expr {[dict get $kit_macro width] * [dict get $kit_macro height]}]]

    # Runs of the three columns
    set own_run  [run_of [dict get $options tt]]
    set same_run [run_of [dict get $options same-tt]]
    foreach corner {ss} {
        if {[run_of [dict get $options $corner]] ne $own_run} {
            error "[dict get $options $corner] names another run than [dict get $options tt]"
        }
        if {[run_of [dict get $options same-$corner]] ne $same_run} {
            error "[dict get $options same-$corner] names another run than [dict get $options same-tt]"
        }
    }
    set kit_run "$kit_name at commit [kit_commit [dict get $options nodeinfo] $kit_name]"
    if {$own_run eq $same_run} {
        set runs "Both come from the run ``$own_run``."
    } else {
        set runs "The runs are ``$own_run`` and ``$same_run`` (same)."
    }

    # Picture
    set out [file normalize [dict get $options out]]
    if {![file isfile [dict get $options gds]]} {
        error "[dict get $options gds]: no such file, run make first"
    }
    if {[auto_execok klayout] eq ""} {
        error "klayout is not on PATH"
    }
    file mkdir $out
    set png [file join $out $cell.png]
    exec klayout -zz -r [file join $root $picture] -rd gds=[dict get $options gds] -rd cell=$cell \
        -rd lyp=[dict get $options lyp] -rd out=$png.new 2>@1
    set bytes [file size $png.new]
    if {$bytes > $largest_picture} {
        file delete $png.new
        error "the picture of $cell is $bytes bytes, over $largest_picture"
    }
} message]} {
    fail $message
}

# ---------------- Page ----------------

set rule ".. [string repeat - 70]"
set page [list \
    $rule \
    ".. $cell.rst  Datasheet of $cell" \
    $rule \
    ".. Generated by doc/datasheet.tcl from [shown_path [dict get $options tt]], its ss twin," \
    ".. the counterparts' Liberty in lib/counterparts, the kit's Liberty, the LEF and the built" \
    ".. layout, with the picture drawn by $picture. Remake it with" \
    ".. 'tclsh doc/datasheet.tcl $cell'. Do not edit it." \
    "" \
    $cell \
    [string repeat = [string length $cell]] \
    "" \
    [section 1 "Function and size"] \
    [wrap "[dict get $summaries $cell] It is $sites sites wide ($area um2) against $kit_sites\
        ($kit_area um2) for $kit. Its signal pins are below, its supplies VPWR, VGND, VPB and VNB."] \
    "" \
    ".. image:: $cell.png" \
    "" \
    [page::table {Pin Direction Use Function Counterpart} $pin_rows] \
    "" \
    [section 2 Figures] \
    [wrap "Each figure is at its table's middle point ($where), beside $kit on the same decks\
        (same) and in the kit's Liberty (kit).\
        $runs The kit's Liberty is $kit_run, whose simulator, models and date the kit does not\
        give."] \
    "" \
    [page::table {Figure Unit tt "tt same" "tt kit" ss "ss same" "ss kit"} $figure_rows]]

set text [join $page "\n"]
if {[catch {page::check $text "the datasheet of $cell"} message]} {
    file delete $png.new
    fail $message
}
set rst [file join $out $cell.rst]
set channel [open $rst.new w]
puts $channel $text
close $channel
file rename -force $png.new $png
file rename -force $rst.new $rst
puts "wrote $rst and $png"
