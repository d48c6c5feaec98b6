# ----------------------------------------------------------------------
# char.tcl  Characterises row cells in ngspice and writes Liberty
# ----------------------------------------------------------------------
#
# Usage: tclsh char/char.tcl -corners "C ..." -cells "CELL ..."
#            -netlists FOLDER -work FOLDER -out FOLDER [-jobs N] [-run TEXT]
#            [-counterparts 1]
#
# Each cell and corner is one ngspice process that loads the models once
# and sweeps every table of the cell in its control loop. A pool runs the
# processes, one a core, each in its own run folder with one thread. Any
# failure stops the run with the cell, corner and deck named, and no
# Liberty is written. With -counterparts 1 the run characterises each
# cell's kit counterpart instead, at the middle grid point of the cell's
# tables, and compares one delay of each with the kit's Liberty.

set here [file dirname [file normalize [info script]]]
foreach part {corners deck writer latch gate tristate flop pool counterpart} {
    source [file join $here $part.tcl]
}
source [file join [file dirname $here] tools liberty.tcl]

# kinds: namespace of the experiments, and the plan keys that name the
# driven inputs, the complement and true pin of each pair, and outputs
set kinds {
    latch       {space latch    inputs {data enable}  complements {enable_n enable} outputs {output}          held {}}
    clock_gate  {space gate     inputs {clock enable} complements {}                outputs {output output_n} held {}}
    three_state {space tristate inputs {data enable}  complements {enable_n enable} outputs {output}          held {output}}
    flip_flop   {space flop     inputs {clock data}   complements {}                outputs {output}          held {}}
}

# pins: the pin names of a plan under a list of its keys, leaving out
# a key that the plan lacks
proc pins {plan keys} {
    set names {}
    foreach key $keys {
        if {[dict exists $plan $key]} {
            lappend names [dict get $plan $key]
        }
    }
    return $names
}

# pairs: the complement and true pin of each pair whose complement the
# plan names
proc pairs {plan keys} {
    set names {}
    foreach {complement true} $keys {
        if {[dict exists $plan $complement]} {
            lappend names [dict get $plan $complement] [dict get $plan $true]
        }
    }
    return $names
}

# state_nodes: each storage node of a plan with 1 where it holds the
# inverse of the stored bit
proc state_nodes {plan} {
    if {[dict exists $plan state_nodes]} {
        return [dict get $plan state_nodes]
    }
    if {[dict exists $plan state_node]} {
        return [list [dict get $plan state_node] 0]
    }
    return {}
}

proc fail {message} {
    puts stderr "char.tcl: $message"
    exit 1
}

# ---------------- Arguments ----------------

set options [dict create -jobs "" -run "not named" -counterparts 0]
if {[llength $argv] % 2} {
    fail "usage: tclsh char/char.tcl -corners LIST -cells LIST -netlists DIR -work DIR -out DIR \[-jobs N\] \[-run TEXT\] \[-counterparts 1\]"
}
foreach {key value} $argv {
    if {$key ni {-corners -cells -netlists -work -out -jobs -run -counterparts}} {
        fail "unknown option $key"
    }
    dict set options $key $value
}
foreach key {-corners -cells -netlists -work -out} {
    if {![dict exists $options $key] || [dict get $options $key] eq ""} {
        fail "option $key is missing"
    }
}
set jobs [dict get $options -jobs]
if {$jobs eq ""} {
    set jobs [exec nproc]
}
if {![string is integer -strict $jobs] || $jobs < 1} {
    fail "-jobs '$jobs' is not a positive whole number"
}
set counterparts [dict get $options -counterparts]
if {$counterparts ni {0 1}} {
    fail "-counterparts '$counterparts' is not 0 or 1"
}
if {[auto_execok ngspice] eq ""} {
    fail "ngspice is not on PATH"
}

if {[catch {
    set models [corner::models]
    set corners {}
    foreach name [dict get $options -corners] {
        lappend corners [corner::parse $name]
    }
} message]} {
    fail $message
}

# ---------------- Cells ----------------

set root [file dirname $here]
set plans [dict create]
foreach cell [dict get $options -cells] {
    set plan_file [file join $here cells $cell.tcl]
    if {![file exists $plan_file]} {
        fail "$cell: no characterisation plan $plan_file"
    }
    set plan [source $plan_file]
    if {![dict exists $kinds [dict get $plan kind]]} {
        fail "$cell: kind '[dict get $plan kind]' has no experiments yet"
    }
    set name $cell
    if {$counterparts} {
        if {[catch {
            lassign [counterpart::plan $cell $plan] name plan
            lassign [counterpart::size $name] width height
        } message]} {
            fail "$cell: $message"
        }
    } else {
        set lef [file join $root lef $cell.lef]
        if {![file exists $lef] || [catch {exec grep -m1 {^\s*SIZE} $lef} size_line] ||
            ![regexp {SIZE\s+([0-9.]+)\s+BY\s+([0-9.]+)} $size_line -> width height]} {
            fail "$cell: no SIZE in $lef"
        }
    }
    set netlist [file normalize [file join [dict get $options -netlists] $name.spice]]
    if {![file exists $netlist]} {
        fail "$name: no extracted netlist $netlist (run signoff extract)"
    }
    dict set plan netlist $netlist
    dict set plan area [expr {$width * $height}]
    dict set plans $name $plan
}

# ---------------- Decks ----------------

set work [file normalize [dict get $options -work]]
set queue {}
dict for {cell plan} $plans {
    foreach corner $corners {
        set folder [file join $work $cell [dict get $corner name]]
        set scaled $plan
        dict set scaled vdd [dict get $corner vdd]
        set kind  [dict get $kinds [dict get $plan kind]]
        set title "$cell at [dict get $corner name], written by char/char.tcl"
        set text [deck::header $title $models [dict get $plan netlist] $corner $cell \
            [dict get $plan ports] [pins $plan [dict get $kind inputs]] \
            [pairs $plan [dict get $kind complements]] [pins $plan [dict get $kind outputs]] \
            [state_nodes $plan] \
            [string tolower [pins $plan [dict get $kind held]]]]
        append text "\n.control\nset noaskquit\n"
        append text [join [[dict get $kind space]::control $scaled] "\n"]
        append text "\nquit\n.endc\n.end\n"
        pool::folder $folder $text
        lappend queue [list $cell $corner $folder]
    }
}

# ---------------- Runs ----------------

set start [clock milliseconds]
set runs [pool::run [lmap job $queue {lindex $job 2}] $jobs]
set failures {}
foreach job $queue {
    lassign $job cell corner folder
    lassign [dict get $runs $folder] seconds message
    puts "ngspice $cell [dict get $corner name]: [format %.1f $seconds] s"
    if {$message ne ""} {
        lappend failures "$cell at [dict get $corner name], deck [file join $folder deck.sp]: $message"
    }
}
if {[llength $failures]} {
    fail [join $failures "\n"]
}

# ---------------- Liberty ----------------

set out [dict get $options -out]
file mkdir $out
set libraries {}
set cycles {}
foreach corner $corners {
    set groups {}
    dict for {cell plan} $plans {
        set folder [file join $work $cell [dict get $corner name]]
        set context "$cell at [dict get $corner name], deck [file join $folder deck.sp]"
        set space [dict get $kinds [dict get $plan kind] space]
        if {[catch {
            set results [deck::parse [file join $folder run.log] $context]
            lappend groups [${space}::liberty $cell $plan $corner $results [dict get $plan area] $context]
            if {$space eq "gate"} {
                lassign [gate::disabled_cycle $plan $corner $results $context] slew energy
                lappend cycles "$cell at [dict get $corner name]: one clock cycle with the gate disabled\
                    takes [format %.4f $energy] pJ at slew $slew ns"
            }
        } message]} {
            fail $message
        }
    }
    lappend libraries [dict get $corner name] $groups
}
foreach line $cycles {
    puts $line
}
if {$counterparts} {
    set prefix sumac_lf_counterparts
    set title  "Kit counterparts on the sumac_lf decks"
    set note {
        "Remake it with 'make lib'."
        ""
        "Each kit cell is characterised by the decks of the sumac_lf cell"
        "that names it as its counterpart, on the same models, at the middle"
        "grid point of that cell's tables only. Its figures are defined as"
        "those of sumac_lf__tt_025C_1v80.lib."
    }
} else {
    set prefix sumac_lf
    set title  "Liberty of the sumac_lf row cells"
    set note {
        "Remake it with 'make lib'."
        ""
        "Leakage is the power of every source, the supplies and the driven"
        "inputs, at operating points with gmin at 1e-15 S. Internal energy"
        "comes from VPWR and VPB, each input edge measured after at least"
        "one whole cycle of its pin. A rising input returns charge to the"
        "supplies through its gate capacitance, so some rise entries are"
        "negative and rise plus fall is the cost of one cycle. The energy of"
        "the complementary pair GATE and GATE_N is booked on GATE, by the"
        "level of D, and GATE_N's tables are zero. The word gate's CLK"
        "energy is booked while GATE is low, and an enabled edge's internal"
        "energy lies in the tables of GCLK and GCLK_N."
    }
}
foreach {name groups} $libraries {
    set corner [corner::parse $name]
    set library "${prefix}__$name"
    writer::write [file join $out $library.lib] $library $corner char/char.tcl [dict get $options -run] \
        $title $note $groups
    puts "wrote [file join $out $library.lib]"
}

# ---------------- Counterparts against the kit's Liberty ----------------

if {$counterparts} {
    foreach corner $corners {
        set name [dict get $corner name]
        set ours [liberty::read [file join $out ${prefix}__$name.lib]]
        dict for {cell plan} $plans {
            lassign [counterpart::library $cell] library folder
            set path [file join $folder lib ${library}__$name.lib]
            if {![file isfile $path]} {
                fail "$cell: the kit has no Liberty $path"
            }
            if {[catch {
                set kit [liberty::read_cells $path [list $cell]]
                puts [join [counterpart::check $cell $plan $ours $kit "$cell at $name"] "\n"]
            } message]} {
                fail $message
            }
        }
    }
}
puts "characterisation took [format %.1f [expr {([clock milliseconds] - $start) / 1000.0}]] s"
