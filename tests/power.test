# ----------------------------------------------------------------------
# power.test  Power check bounds, states, refused input and runs
# ----------------------------------------------------------------------

package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root char power_check.tcl]
set power_scratch [file join $root build tests power]
file delete -force $power_scratch
file mkdir $power_scratch

set latch_description [dict get $power::cells sumac_lf__latch_1]
set gate_description  [dict get $power::cells sumac_lf__wordgate_4]

proc power_file {name text} {
    set path [file join $::power_scratch $name]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

# ---------------- Bounds ----------------

foreach {name liberty deck floor inside} {
    relative-inside-above  1.149e-11  1e-11    0      1
    relative-past-above    1.151e-11  1e-11    0      0
    relative-inside-below  0.851e-11  1e-11    0      1
    relative-past-below    0.849e-11  1e-11    0      0
    negative-inside       -1.149e-15 -1e-15    5e-17  1
    negative-past         -1.151e-15 -1e-15    5e-17  0
    floor-inside-above     1.49e-16   1e-16    5e-17  1
    floor-past-above       1.51e-16   1e-16    5e-17  0
    floor-inside-below     0.51e-16   1e-16    5e-17  1
    floor-past-below       0.49e-16   1e-16    5e-17  0
    leakage-no-floor       1.2e-20    1e-20    0      0
} {
    test power-bound-$name "Liberty $liberty against the deck's $deck, floor $floor" -body {
        dict get [power::compare $liberty $deck $floor] inside
    } -result $inside
}

test power-bound-floor-value "the energy floor is 0.05 fJ and the share 15%" -body {
    list $power::floor $power::relative
} -result {5e-17 0.15}

test power-relative-sign "the relative error is signed and taken against the deck" -body {
    format %.3f [dict get [power::compare -0.8e-15 -1e-15] relative]
} -result 0.200

# ---------------- Worst leakage state ----------------

test power-worst-second "the larger error wins when it comes second" -body {
    power::worst {A&B 0.05 !A&B -0.10}
} -result {!A&B -0.10}

test power-worst-first "the larger error wins when it comes first" -body {
    power::worst {!A&B -0.10 A&B 0.05}
} -result {!A&B -0.10}

test power-worst-none "no states to pick from fails" -body {
    power::worst {}
} -returnCodes error -result "no leakage states to compare"

# ---------------- Deck output ----------------

test power-parse-good "printed figures are read as numbers" -body {
    deck::parse [power_file good.log "Note: noise\n@ leakage 1 = 4.12967E-12\n@ stored 1 = 1\n"] stub
} -result {{leakage 1} 4.12967e-12 {stored 1} 1.0}

test power-parse-missing "a missing deck output fails and is named" -body {
    deck::parse [file join $power_scratch absent.log] stub
} -returnCodes error -match glob -result "stub: no ngspice log *absent.log"

test power-parse-garbled "a garbled value fails" -body {
    deck::parse [power_file garbled.log "@ charge cycle = 1.2.3E-16\n"] stub
} -returnCodes error -match glob -result "stub: unparsed line '@ charge cycle = 1.2.3E-16'*"

test power-parse-empty "a vector that was never made prints nothing and fails" -body {
    deck::parse [power_file empty.log "@ charge rise = \n"] stub
} -returnCodes error -match glob -result "stub: unparsed line '@ charge rise = '*"

test power-parse-twice "a figure printed twice fails" -body {
    deck::parse [power_file twice.log "@ leakage 1 = 1e-12\n@ leakage 1 = 2e-12\n"] stub
} -returnCodes error -match glob -result "stub: key 'leakage 1' printed twice*"

foreach {name line} {
    timestep    "doAnalyses: TRAN:  Timestep too small; time = 2.5e-08, timestep = 1.25e-21: trouble with node \"xdut.s\""
    singular    "Warning: singular matrix:  check node xdut.fbn"
    convergence "Error: no convergence in operating point"
    aborted     "tran simulation(s) aborted"
} {
    test power-parse-$name "a deck whose log reports '$name' fails and quotes it" -body {
        deck::parse [power_file $name.log "@ leakage 1 = 1e-12\n$line\n@ stored 1 = 1\n"] stub
    } -returnCodes error -match glob -result "stub: ngspice reported '*' in *$name.log"
}

test power-value-missing "a measurement that was not printed fails and is named" -body {
    deck::result {{charge cycle} 1e-16} {charge rise} stub
} -returnCodes error -result "stub: no measurement 'charge rise'"

test power-level-lost "a stored value off its rail fails" -body {
    power::level "stored 3" 0.5 1.0 1 $power::settled stub
} -returnCodes error -result "stub: 'stored 3' is at 0.500 of vdd, not within 2% of vdd"

test power-level-output "an output that moves more than 10% fails" -body {
    power::level "highest GCLK" 0.2 1.8 0 $power::band stub
} -returnCodes error -result "stub: 'highest GCLK' is at 0.111 of vdd, not within 10% of ground"

# ---------------- States from conditions ----------------

foreach {when expected} {
    !D&GATE&!GATE_N          {{D 0 GATE 1 GATE_N 0} 0}
    D&!GATE&GATE_N&!Q_N      {{D 1 GATE 0 GATE_N 1} 1}
    !D&!GATE&GATE_N&Q_N      {{D 0 GATE 0 GATE_N 1} 0}
} {
    test power-latch-state-$when "the latch's state '$when'" -body {
        power::state sumac_lf__latch_1 $latch_description $when
    } -result $expected
}

foreach {when expected} {
    !CLK&GATE&!GCLK   {{CLK 0 GATE 1} 1}
    CLK&GATE&!GCLK    {{CLK 1 GATE 1} 0}
    CLK&!GATE&GCLK    {{CLK 1 GATE 0} 1}
} {
    test power-gate-state-$when "the word gate's state '$when'" -body {
        power::state sumac_lf__wordgate_4 $gate_description $when
    } -result $expected
}

foreach {name when cause} {
    contradiction  D&GATE&GATE_N            "sets GATE_N and GATE alike*"
    unfixed        D&!GATE&GATE_N           "it does not fix the stored value"
    disagrees      D&GATE&!GATE_N&Q_N       "no stored value agrees with it"
    missing-input  D&!Q_N                   "does not set input GATE"
    unknown-pin    D&GATE&!GATE_N&nokit     "'nokit' is not an input or output of sumac_lf__latch_1"
    operator       D|GATE                   "'D|GATE' is not a pin or a negated pin joined by '&'"
    both-levels    D&!D&GATE                "sets D both high and low"
} {
    test power-state-$name "a condition the deck cannot set fails: $name" -body {
        power::state sumac_lf__latch_1 $latch_description $when
    } -returnCodes error -match glob -result "*$cause"
}

test power-gate-closed-high "a gated clock high with the clock low is no state" -body {
    power::state sumac_lf__wordgate_4 $gate_description !CLK&GATE&GCLK
} -returnCodes error -match glob -result "*cannot set the state '!CLK&GATE&GCLK': no stored value agrees with it"

test power-cycle-latch "GATE toggled with D high keeps 1 stored and Q_N low" -body {
    set cycle [power::cycle sumac_lf__latch_1 $latch_description GATE D]
    dict with cycle {list $complement $low $high $stored $outputs}
} -result {GATE_N {D 1 GATE 0 GATE_N 1} {D 1 GATE 1 GATE_N 0} 1 {Q_N 0}}

test power-cycle-gate "CLK toggled with GATE low keeps 0 stored and the outputs still" -body {
    set cycle [power::cycle sumac_lf__wordgate_4 $gate_description CLK !GATE]
    dict with cycle {list $low $high $stored $outputs}
} -result {{GATE 0 CLK 0} {GATE 0 CLK 1} 0 {GCLK 0 GCLK_N 1}}

test power-cycle-moving "CLK toggled with GATE high moves the outputs and is refused" -body {
    power::cycle sumac_lf__wordgate_4 $gate_description CLK GATE
} -returnCodes error -match glob -result "*cannot toggle CLK under 'GATE': output GCLK follows CLK"

test power-cycle-unfixed "D toggled with nothing else set leaves GATE unset" -body {
    power::cycle sumac_lf__latch_1 $latch_description D Q_N
} -returnCodes error -match glob -result "*cannot toggle D under 'Q_N': does not set input GATE"

test power-cycle-pulsed "a condition that sets the pulsed pin's complement is refused" -body {
    power::cycle sumac_lf__latch_1 $latch_description GATE D&GATE_N
} -returnCodes error -match glob -result "*the condition sets GATE_N, which the pulse drives"

# ---------------- Netlists ----------------

test power-netlist-storage "the word gate's storage node EN is found as Magic spells it" -body {
    dict get [power::netlist sumac_lf__wordgate_4 $gate_description \
        [file join $root build extracted sumac_lf__wordgate_4.spice]] storage
} -result en

test power-netlist-no-storage "a netlist without the storage node fails" -body {
    power::netlist sumac_lf__latch_1 $latch_description \
        [file join $root tests cases sumac_lf__latch_1_no_storage.spice]
} -returnCodes error -match glob -result "sumac_lf__latch_1: storage node s is on no device of *"

test power-netlist-missing "a missing netlist fails and is named" -body {
    power::netlist sumac_lf__latch_1 $latch_description [file join $power_scratch absent.spice]
} -returnCodes error -match glob -result "sumac_lf__latch_1: no extracted netlist *absent.spice*"

# ---------------- The command ----------------

# run_power: the check's command line, its status and output
proc run_power {args} {
    set status [catch {
        exec tclsh [file join $::root char power_check.tcl] -netlists [file join $::root build extracted] \
            -work [file join $::power_scratch work] {*}$args 2>@1
    } output]
    list $status $output
}

test power-command-no-lib "a corner without a Liberty file fails and names it" -body {
    lassign [run_power -corners tt_025C_1v80 -cells sumac_lf__latch_1 -libs [file join $root tests cases]] status output
    list $status [string match "*liberty: *sumac_lf__tt_025C_1v80.lib: no such file*" $output]
} -result {1 1}

test power-command-nokit "a corner named nokit fails" -body {
    lassign [run_power -corners nokit -cells sumac_lf__latch_1 -libs [file join $root lib]] status output
    list $status [string match "*corner 'nokit' is not named*" $output]
} -result {1 1}

test power-command-jobs "more than four workers are refused" -body {
    lassign [run_power -corners tt_025C_1v80 -cells sumac_lf__latch_1 -libs [file join $root lib] -jobs 5] status output
    list $status [string match "*-jobs '5' is not a whole number from 1 to 4*" $output]
} -result {1 1}

test power-command-cell "a cell the check does not describe fails" -body {
    lassign [run_power -corners tt_025C_1v80 -cells sumac_lf__nothing -libs [file join $root lib]] status output
    list $status [string match "*sumac_lf__nothing: the power check has no description of this cell*" $output]
} -result {1 1}

# The whole check on the committed Liberty at tt and ss: 12 leakage
# states and 2 energies a corner, all within bound.
test power-command-lib "the committed Liberty agrees with the decks at tt and ss" -body {
    lassign [run_power -corners "tt_025C_1v80 ss_100C_1v60" \
        -cells "sumac_lf__latch_1 sumac_lf__wordgate_4" -libs [file join $root lib]] status output
    if {$status} {
        error $output
    }
    list [regexp -all -line {^sumac_lf__\S+\s+\S+_\S+C_\S+\s.*inside$} $output] \
         [regexp -all -line {^worst leakage state of } $output] \
         [string match "*power check: 28 figures within bound*" $output]
} -result {28 4 1}

# ---------------- A negative entry against its deck ----------------

# The latch's D rise_power under 'Q_N' at the middle slew is negative:
# with the latch closed and storing 0, D's capacitance to VPWR and VPB
# returns charge to them as D rises and takes it back as D falls. The
# deck pulses D with GATE low and integrates the supplies over the
# half period after each edge.
test power-negative-rise "VPWR and VPB take charge back as D rises, and give it as D falls" -body {
    set library [liberty::read [file join $root lib sumac_lf__tt_025C_1v80.lib]]
    set internal [power::internal $library sumac_lf__latch_1 D Q_N]
    set cycle [power::cycle sumac_lf__latch_1 $latch_description D Q_N {GATE 0}]
    set folder [file join $power_scratch negative]
    set job [power::job sumac_lf__latch_1 $latch_description \
        [file join $root build extracted sumac_lf__latch_1.spice] [corner::models] \
        [corner::parse tt_025C_1v80] $folder {} $cycle [dict get $internal slew]]
    set failures [power::run [list [file join $folder leakage] [file join $folder energy]] 2]
    if {[llength $failures]} {
        error [join $failures "\n"]
    }
    set energies [power::energies $job [power::leakages $job]]
    set results [deck::parse [file join $folder energy run.log] negative]
    set rise [dict get $energies rise]
    list stored [dict get $cycle stored] \
        liberty_negative [expr {[dict get $internal rise] < 0}] \
        charge_rise_negative [expr {[deck::result $results "charge rise" negative] < 0}] \
        charge_fall_positive [expr {[deck::result $results "charge fall" negative] > 0}] \
        within [dict get [power::compare [dict get $internal rise] $rise $power::floor] inside]
} -result {stored 0 liberty_negative 1 charge_rise_negative 1 charge_fall_positive 1 within 1}

cleanupTests
