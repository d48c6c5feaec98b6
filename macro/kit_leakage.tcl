# ----------------------------------------------------------------------
# kit_leakage.tcl  Leakage of the macro's kit stand-ins in ngspice
# ----------------------------------------------------------------------
#
# Usage: tclsh macro/kit_leakage.tcl WORK OUT RUN
# Extracts the layout of every kit cell that macro/params.tcl places in
# the macro into WORK/netlists with 'signoff extract signoff/cells.toml',
# runs one ngspice operating point at tt, 25 C and 1.80 V with gmin at
# 1e-15 S for every input state of each in WORK/deck, and writes each
# state's leakage to OUT, naming the run RUN. A state's leakage is the
# power of every source, the supplies and the driven inputs. A failed
# extraction, a missing netlist, an ngspice error or a state without
# its figure stops the run, which then writes nothing.

set kit_leakage_root [file dirname [file dirname [file normalize [info script]]]]
source [file join $kit_leakage_root macro params.tcl]
source [file join $kit_leakage_root char corners.tcl]
source [file join $kit_leakage_root char deck.tcl]
source [file join $kit_leakage_root char pool.tcl]

namespace eval kit_leakage {
    variable root     $::kit_leakage_root
    variable corner   tt_025C_1v80
    variable gmin     1e-15
    variable supplies {VPWR vdd VPB vdd VGND 0 VNB 0}
    variable outputs  {X Y}
}

# cells: the kit cells that the macro places, each once
proc kit_leakage::cells {} {
    lsort -unique [list $macro::tap $macro::row_nand $macro::row_inverter $macro::output \
        {*}$macro::predecode {*}$macro::group_decode]
}

# ports: a cell's port order from the .subckt line of its netlist
proc kit_leakage::ports {path cell} {
    if {![file isfile $path]} {
        error "$path: no such file; extract the kit's $cell with signoff first"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    if {![regexp -line "^\\.subckt\\s+$cell\\s+(.*)$" $text -> ports]} {
        error "$path: no subcircuit $cell"
    }
    return $ports
}

# inputs: the ports that are neither supplies nor outputs
proc kit_leakage::inputs {ports} {
    variable supplies
    variable outputs
    lmap port $ports {
        if {[dict exists $supplies $port] || $port in $outputs} continue
        set port
    }
}

# states: every level of the inputs, each a list of pin and level
proc kit_leakage::states {inputs} {
    set states [list {}]
    foreach pin $inputs {
        set grown {}
        foreach state $states {
            lappend grown [concat $state [list $pin 0]] [concat $state [list $pin 1]]
        }
        set states $grown
    }
    return $states
}

# state_name: a state as its pins and levels, 'none' without inputs
proc kit_leakage::state_name {state} {
    if {[llength $state] == 0} {
        return none
    }
    join [lmap {pin level} $state {string cat $pin = $level}] " "
}

# ---------------- Deck ----------------

# deck: one instance with its own sources for each state of each cell,
# and the list of {cell state} in instance order
proc kit_leakage::deck {netlists} {
    variable corner
    variable gmin
    variable supplies
    set condition [corner::parse $corner]
    set vdd [dict get $condition vdd]
    set lines [list "* Kit stand-ins at $corner, leakage, written by macro/kit_leakage.tcl" \
        ".lib \"[corner::models]\" [dict get $condition process]"]
    foreach cell [cells] {
        lappend lines ".include \"[file normalize [file join $netlists $cell.spice]]\""
    }
    lappend lines ".temp [dict get $condition temp]" ".option gmin=$gmin"
    set control [list .control op]
    set order {}
    set k 0
    foreach cell [cells] {
        set ports [ports [file join $netlists $cell.spice] $cell]
        foreach state [states [inputs $ports]] {
            incr k
            set nodes {}
            set power {}
            foreach port $ports {
                lappend nodes ${port}_$k
                if {[dict exists $supplies $port]} {
                    set level [expr {[dict get $supplies $port] eq "vdd" ? $vdd : 0}]
                    lappend lines "V${port}_$k ${port}_$k 0 $level"
                    lappend power "v(${port}_$k) * i(V${port}_$k)"
                } elseif {[dict exists $state $port]} {
                    lappend lines "V${port}_$k ${port}_$k 0 [expr {[dict get $state $port] * $vdd}]"
                    lappend power "v(${port}_$k) * i(V${port}_$k)"
                }
            }
            lappend lines "X$k [join $nodes] $cell"
            lappend control "let power_$k = -([join $power { + }])" [deck::report "leakage $k" power_$k]
            lappend order [list $cell [state_name $state]]
        }
    }
    lappend control quit .endc .end
    list [join [concat $lines $control] \n] $order
}

# ---------------- Figures ----------------

# figures: rows {cell state pW} from the run's log
proc kit_leakage::figures {log order} {
    set results [deck::parse $log "kit stand-ins"]
    set rows {}
    set k 0
    foreach item $order {
        incr k
        lassign $item cell state
        set watts [deck::result $results "leakage $k" "kit stand-ins, $cell $state"]
        lappend rows [list $cell $state [format %.4f [expr {$watts * 1e12}]]]
    }
    return $rows
}

# text: the figures file, a banner and one line a state
proc kit_leakage::text {rows run} {
    set rule "# [string repeat - 70]"
    set lines [list $rule "# kit_leakage.csv  Leakage states of the macro's kit stand-ins" $rule \
        "#" "# Generated by macro/kit_leakage.tcl from the kit's extracted layouts." \
        "# Remake it with the command in the README. Do not edit it." \
        "#" "# run: $run" "cell,state,leakage_pw"]
    foreach row $rows {
        lappend lines [join $row ,]
    }
    return "[join $lines \n]\n"
}

# ---------------- Command ----------------

proc kit_leakage::main {arguments} {
    variable root
    if {[llength $arguments] != 3} {
        error "usage: tclsh macro/kit_leakage.tcl WORK OUT RUN"
    }
    lassign $arguments work out run
    if {[string trim $run] eq ""} {
        error "the run is not named"
    }
    set netlists [file normalize [file join $work netlists]]
    set folder [file normalize [file join $work deck]]
    file mkdir $netlists
    # signoff reads its configuration's paths from the project's root
    set here [pwd]
    cd $root
    set failed [catch {exec signoff extract signoff/cells.toml {*}[cells] --to $netlists >@ stdout 2>@ stderr} message]
    cd $here
    if {$failed} {
        error "signoff extract: $message"
    }
    lassign [deck $netlists] text order
    pool::folder $folder $text
    set outcome [dict get [pool::run [list $folder] 1] $folder]
    if {[lindex $outcome 1] ne ""} {
        error "ngspice in $folder: [lindex $outcome 1]"
    }
    set rows [figures [file join $folder run.log] $order]
    set partial $out.partial
    set channel [open $partial w]
    puts -nonewline $channel [text $rows $run]
    close $channel
    file rename -force $partial $out
    puts "wrote $out"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {kit_leakage::main $argv} message]} {
        puts stderr "kit_leakage.tcl: $message"
        exit 1
    }
}
