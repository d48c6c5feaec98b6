# ----------------------------------------------------------------------
# char.test  Characteriser parts, limits and refused input
# ----------------------------------------------------------------------

package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
foreach part {corners deck writer latch} {
    source [file join $root char $part.tcl]
}
source [file join $root tools liberty.tcl]
set scratch [file join $root build tests char]
file delete -force $scratch
file mkdir $scratch

proc write_file {name text} {
    set path [file join $::scratch $name]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

# ---------------- Corners ----------------

test corner-typical "a typical corner name gives its section and conditions" -body {
    corner::parse tt_025C_1v80
} -result {name tt_025C_1v80 process tt temp 25 vdd 1.8}

test corner-cold "n40C is minus 40 C" -body {
    dict get [corner::parse ff_n40C_1v95] temp
} -result -40

test corner-nokit "a corner name of the wrong form fails" -body {
    corner::parse nokit
} -returnCodes error -result "corner 'nokit' is not named PROCESS_TEMPC_VOLTS, as tt_025C_1v80"

test corner-section "a well-formed name with no such model section fails" -body {
    corner::parse xx_025C_1v80
} -returnCodes error -match glob -result "*process 'xx' is not one of the kit's sections*"

test corner-models-nokit "a kit that is not installed has no model library" -setup {
    set saved $env(PDK)
    set env(PDK) nokit
} -body {
    corner::models
} -cleanup {
    set env(PDK) $saved
} -returnCodes error -match glob -result "kit 'nokit' has no combined model library*"

# run_char: the characteriser's command line, into the scratch folder
proc run_char {args} {
    set out [file join $::scratch out]
    file delete -force $out
    set status [catch {
        exec tclsh [file join $::root char char.tcl] -netlists [file join $::root build extracted] \
            -work [file join $::scratch work] -out $out {*}$args 2>@1
    } output]
    list $status $output [llength [glob -nocomplain -directory $out *.lib]]
}

test command-nokit "a run at the corner nokit fails and writes no Liberty" -body {
    lassign [run_char -corners nokit -cells sumac_lf__latch_1] status output written
    list $status [string match "*corner 'nokit' is not named*" $output] $written
} -result {1 1 0}

test command-no-plan "a cell without a characterisation plan fails" -body {
    lassign [run_char -corners tt_025C_1v80 -cells sumac_lf__nothing] status output written
    list $status [string match "*sumac_lf__nothing: no characterisation plan*" $output] $written
} -result {1 1 0}

test command-jobs "a worker count that is not a whole number fails" -body {
    lassign [run_char -corners tt_025C_1v80 -cells sumac_lf__latch_1 -jobs two] status output written
    list $status [string match "*-jobs 'two' is not a positive whole number*" $output] $written
} -result {1 1 0}

# ---------------- Parsing ngspice output ----------------

test parse-good "printed figures are read as numbers" -body {
    deck::parse [write_file good.log "noise\n@ data 1 1 first fall delay = 6.8837E-11\n@ leakage open_0 = 1e-11\n"] stub
} -result {{data 1 1 first fall delay} 6.8837e-11 {leakage open_0} 1e-11}

test parse-missing "a missing log fails" -body {
    deck::parse [file join $scratch absent.log] stub
} -returnCodes error -match glob -result "stub: no ngspice log *absent.log"

test parse-error "an ngspice error line fails and is quoted" -body {
    deck::parse [write_file error.log "@ a = 1\nError: measure  first_end  find(AT) : out of interval\n"] stub
} -returnCodes error -match glob -result "*ngspice reported 'Error: measure  first_end*"

test parse-failed-measure "a failed measurement fails" -body {
    deck::parse [write_file failed.log " meas tran x when v(q_n)=5 fall=1 failed!\n"] stub
} -returnCodes error -match glob -result "*ngspice reported*failed!*"

test parse-empty-value "a vector that was never made prints nothing and fails" -body {
    deck::parse [write_file empty.log "@ setup 1 1 rise value = \n"] stub
} -returnCodes error -match glob -result "*unparsed line '@ setup 1 1 rise value = '*"

test parse-garbled "a figure that is not a number fails" -body {
    deck::parse [write_file garbled.log "@ leakage open_0 = 1.2.3\n"] stub
} -returnCodes error -match glob -result "*unparsed line*"

test parse-twice "a key printed twice fails" -body {
    deck::parse [write_file twice.log "@ a = 1\n@ a = 2\n"] stub
} -returnCodes error -match glob -result "*key 'a' printed twice*"

test result-absent "a figure that was not printed fails and is named" -body {
    deck::result {a 1} "leakage open_0" stub
} -returnCodes error -result "stub: no measurement 'leakage open_0'"

# stub_trial: a trial that always passes or always fails
proc stub_trial {verdict offset} {
    return [list "tran 1e-11 1e-10" "let trial_pass = $verdict" "destroy all"]
}

# ---------------- Limits ----------------

test settled-inside "2% short of a rail, less 1 mV, is settled" -body {
    deck::settled key 0.0195 0 stub
    deck::settled key 0.9805 1 stub
} -result {}

test settled-low-past "just past 2% above ground fails" -body {
    deck::settled key 0.0205 0 stub
} -returnCodes error -match glob -result "*'key' is at 0.021 of vdd, not settled at ground"

test settled-high-past "just past 2% below vdd fails" -body {
    deck::settled key 0.9795 1 stub
} -returnCodes error -match glob -result "*not settled at vdd"

test bracket-good "a search whose ends bracket it gives its value in ns" -body {
    deck::bracketed {{k pass_end_passes} 1 {k fail_end_passes} 0 {k value} 1.25e-10 {k bracket} 1.8e-12} k stub
} -result 0.125

test bracket-all-pass "a search whose failing end passes stops" -body {
    deck::bracketed {{k pass_end_passes} 1 {k fail_end_passes} 1 {k value} 1e-10 {k bracket} 1e-12} k stub
} -returnCodes error -match glob -result "*search 'k' does not bracket*failing end passes*"

test bracket-all-fail "a search whose passing end fails stops" -body {
    deck::bracketed {{k pass_end_passes} 0 {k fail_end_passes} 0 {k value} 1e-10 {k bracket} 1e-12} k stub
} -returnCodes error -match glob -result "*search 'k' does not bracket*passing end fails*"

test bracket-width-inside "a final bracket of 2 ps is fine" -body {
    deck::bracketed {{k pass_end_passes} 1 {k fail_end_passes} 0 {k value} 1e-10 {k bracket} 2.0e-12} k stub
} -result 0.1

test bracket-width-past "a final bracket of 2.02 ps stops" -body {
    deck::bracketed {{k pass_end_passes} 1 {k fail_end_passes} 0 {k value} 1e-10 {k bracket} 2.02e-12} k stub
} -returnCodes error -match glob -result "*search 'k' ended with a bracket of 2.020 ps, wider than 2.0 ps"

test bracket-width-missing "a search that printed no bracket stops" -body {
    deck::bracketed {{k pass_end_passes} 1 {k fail_end_passes} 0 {k value} 1e-10} k stub
} -returnCodes error -result "stub: no measurement 'k bracket'"

# halvings: the repeat count that a search of a given range writes
proc halvings {pass fail} {
    set lines [deck::search k [list stub_trial 1] $pass $fail]
    regexp {repeat ([0-9]+)} [join $lines \n] -> count
    return $count
}

test search-halvings "each range is halved until it is 2 ps or less, and no more" -body {
    list [halvings 1.5e-9 -0.3e-9] [halvings 2.04e-9 0] [halvings 2.06e-9 0] [halvings 0 -6.8e-9] [halvings 0 1e-12]
} -result {10 10 11 12 0}

test liberty-number "a Liberty value that is not a number fails" -body {
    writer::number nan
} -returnCodes error -result "Liberty value 'nan' is not a number"

test liberty-table-shape "a table whose rows do not fit its index fails" -body {
    writer::table cell_rise delay {1 2} {{1 2} {3}} {1 2}
} -returnCodes error -match glob -result "*a row of 1 values for 2 index points"

# ---------------- Leakage operating points ----------------

# reset restores the netlist's options, so gmin must follow every reset
test leakage-gmin-after-reset "each operating point runs at gmin 1e-15, set after its reset" -body {
    set lines [deck::leakage {one {D_v 1} 1 {} two {D_v 0} 0 {}} {D GATE} 1.8 {s 0}]
    set found {}
    foreach index [lsearch -all -exact $lines reset] {
        lappend found [lrange $lines $index [expr {$index + 2}]]
    }
    set found
} -result {{reset {option gmin=1.000000e-15} op} {reset {option gmin=1.000000e-15} op}}

test leakage-every-source "leakage counts both supplies and every driven input" -body {
    set lines [deck::leakage {one {D_v 1} 1 {}} {D GATE} 1.8 {s 0}]
    lindex $lines [lsearch -glob $lines "let one_power *"]
} -result {let one_power = -(1.800000e+00 * i(VVPWR) + 1.800000e+00 * i(VVPB) + v(D_drive) * i(VD) + v(GATE_drive) * i(VGATE))}

# ---------------- The cell group from a stub set of results ----------------

set plan [source [file join $root char cells sumac_lf__latch_1.tcl]]
dict set plan vdd 1.8
set corner [corner::parse tt_025C_1v80]

# stub_results: every key the latch's control loop prints, with stub values
proc stub_results {plan} {
    set results [dict create]
    foreach line [latch::control $plan] {
        if {![regexp {^echo "@ (.+) = \$&} $line -> key]} {
            continue
        }
        switch -glob -- $key {
            "* fall end"         {set value 0.0}
            "* rise end"         {set value 1.8}
            "*pass_end_passes"   {set value 1}
            "*fail_end_passes"   {set value 0}
            "* bracket"          {set value 1e-12}
            "pins * 0 output *"  {set value 1.8}
            "pins * 1 output *"  {set value 0.0}
            "leakage open_1 stored" -
            "leakage closed_1_* stored" {set value 1.0}
            "leakage * stored"   {set value 0.0}
            "leakage *"          {set value 2e-11}
            default              {set value 1e-10}
        }
        dict set results $key $value
    }
    return $results
}

proc pin_value {text pin attribute} {
    regexp "pin \\(\"$pin\"\\) \{.*?$attribute : (\[0-9.\]+);" $text -> value
    return $value
}

set stub [stub_results $plan]

test stub-keys "the stub holds a figure for every printed key" -body {
    expr {[dict size $stub] > 1000}
} -result 1

foreach {name open closed expected} {
    open-larger   3.6e-15 1.8e-15 0.0020000
    closed-larger 1.8e-15 3.6e-15 0.0020000
} {
    test capacitance-$name "D's rise capacitance is the larger of its open and closed charge" -body {
        set results $stub
        foreach key [dict keys $results "pins 4 * D charge"] {
            dict set results $key 0.0
        }
        dict set results "data 4 1 first input_charge" $open
        dict set results "pins 4 1 data_rise D charge" $closed
        set text [join [latch::liberty cell $plan $corner $results 8.7584 stub] "\n"]
        pin_value $text D rise_capacitance
    } -result $expected
}

foreach {name first second expected} {
    rise-larger 2e-10 1e-10 0.2000000
    fall-larger 1e-10 2e-10 0.2000000
} {
    test pulse-$name "the pulse width is the larger of its two data directions" -body {
        set results $stub
        dict set results "pulse 1 rise value" $first
        dict set results "pulse 1 fall value" $second
        set text [join [latch::liberty cell $plan $corner $results 8.7584 stub] "\n"]
        regexp {rise_constraint \("pulse_3"\) \{\s+index_1 \([^)]*\);\s+values \("([0-9.]+),} $text -> value
        set value
    } -result $expected
}

# when_powers: each internal_power group of a pin as its condition and
# its rise and fall at the middle slew, in fJ
proc when_powers {results pin} {
    set lines [latch::liberty cell $::plan $::corner $results 8.7584 stub]
    set library [liberty::parse "library (stub) \{\n[join $lines \n]\n\}"]
    set found {}
    foreach power [liberty::children [liberty::pin [liberty::cell $library cell] $pin] internal_power] {
        set when [liberty::attribute $power when -]
        lappend found $when
        foreach table {rise_power fall_power} {
            lappend found [format %.2f [expr {[liberty::point [liberty::table $power $table] 4] * 1000}]]
        }
    }
    return $found
}

foreach {name high low expected} {
    high-larger 2e-16 1e-16 {D 0.36 0.00 !D 0.18 0.00}
    low-larger  1e-16 2e-16 {D 0.18 0.00 !D 0.36 0.00}
} {
    test enable-when-$name "the enable pair's energy is booked on GATE by the data level, GATE_N's zero" -body {
        set results $stub
        foreach key [concat [dict keys $results "pins 4 * energy"] [dict keys $results "leakage *"]] {
            if {![string match "* stored" $key]} {
                dict set results $key 0.0
            }
        }
        dict set results "pins 4 1 enable_rise energy" $high
        dict set results "pins 4 0 enable_rise energy" $low
        list [when_powers $results GATE] [when_powers $results GATE_N]
    } -result [list $expected {- 0.00 0.00}]
}

test data-when "D's energy with the latch closed is booked by the stored bit" -body {
    set results $stub
    foreach key [concat [dict keys $results "pins 4 * energy"] [dict keys $results "leakage *"]] {
        if {![string match "* stored" $key]} {
            dict set results $key 0.0
        }
    }
    dict set results "pins 4 0 data_rise energy" -5e-16
    dict set results "pins 4 1 data_fall energy" 6e-16
    when_powers $results D
} -result {Q_N -0.90 0.00 !Q_N 0.00 1.08}

test stub-leakage-mean "the cell's leakage is the mean of unequal states" -body {
    set results $stub
    dict set results "leakage open_0" 8e-11
    set text [join [latch::liberty cell $plan $corner $results 8.7584 stub] "\n"]
    regexp {cell_leakage_power : ([0-9.]+);} $text -> value
    set value
} -result 0.0300000

test stub-unsettled "an output short of its rail at a window's end stops" -body {
    set results $stub
    dict set results "data 3 5 second rise end" 1.7
    latch::liberty cell $plan $corner $results 8.7584 stub
} -returnCodes error -match glob -result "*'data 3 5 second rise end' is at 0.944 of vdd*"

test stub-lost-state "a leakage state whose operating point lost its value stops" -body {
    set results $stub
    dict set results "leakage closed_1_0 stored" 0.0
    latch::liberty cell $plan $corner $results 8.7584 stub
} -returnCodes error -match glob -result "*'leakage closed_1_0 stored' is at 0.000 of vdd, not settled at vdd"

# ---------------- Stub decks through ngspice ----------------

# The search is run in ngspice with a stub trial, one that always passes
# and one that always fails. Both must stop.

foreach {name verdict expected} {
    all-pass 1 "failing end passes"
    all-fail 0 "passing end fails"
} {
    test stub-deck-$name "a search whose trials all [expr {$verdict ? "pass" : "fail"}] stops" -body {
        set lines {}
        foreach vector {pass_end fail_end middle pass_ok fail_ok bracket trial_pass} {
            lappend lines "let $vector = 0"
        }
        lappend lines {*}[deck::search "setup 1 1 rise" [list stub_trial $verdict] 1e-9 -1e-9]
        set folder [file join $scratch stub_$name]
        file mkdir $folder
        set channel [open [file join $folder deck.sp] w]
        puts $channel "* stub search deck\nV1 a 0 1\nR1 a 0 1k\n.control\n[join $lines \n]\nquit\n.endc\n.end"
        close $channel
        exec sh -c "cd '$folder' && ngspice -b deck.sp > run.log 2>&1"
        deck::bracketed [deck::parse [file join $folder run.log] stub] "setup 1 1 rise" stub
    } -returnCodes error -match glob -result "*does not bracket its answer*$expected*"
}

# ---------------- A second simulation of one delay ----------------

# tests/cases/sumac_lf__latch_1_delay.sp measures D to Q_N at grid point
# (4, 4) with its own sources and measures. Both edges must agree with
# the committed tt Liberty within 3%, and the two edges must differ by
# more than that, so that a factor of two or a swapped edge shows.

test second-simulation "D to Q_N at (4, 4) agrees with an independent deck" -body {
    set channel [open [file join $root tests cases sumac_lf__latch_1_delay.sp]]
    set text [read $channel]
    close $channel
    set models  [file join $env(PDK_ROOT) $env(PDK) libs.tech combined sky130.lib.spice]
    set netlist [file join $root build extracted sumac_lf__latch_1.spice]
    set text [string map [list MODELS $models NETLIST $netlist] $text]
    set folder [file join $scratch second]
    file mkdir $folder
    set channel [open [file join $folder deck.sp] w]
    puts $channel $text
    close $channel
    set channel [open [file join $folder .spiceinit] w]
    puts $channel "set ngbehavior=hsa\nset ng_nomodcheck"
    close $channel
    exec sh -c "cd '$folder' && ngspice -b deck.sp > run.log 2>&1"
    set channel [open [file join $folder run.log]]
    set log [read $channel]
    close $channel
    foreach edge {fall rise} {
        if {![regexp "@ ${edge}_delay = (\\S+)" $log -> simulated($edge)] ||
            ![string is double -strict $simulated($edge)]} {
            error "the second simulation printed no $edge delay"
        }
    }

    set library [liberty::read [file join $root lib sumac_lf__tt_025C_1v80.lib]]
    set arc [liberty::timings [liberty::pin [liberty::cell $library sumac_lf__latch_1] Q_N] D combinational]
    set tabled(fall) [liberty::point [liberty::table [lindex $arc 0] cell_fall] 4 4]
    set tabled(rise) [liberty::point [liberty::table [lindex $arc 0] cell_rise] 4 4]

    set result {}
    foreach edge {fall rise} {
        set ratio [expr {$tabled($edge) / ($simulated($edge) * 1e9)}]
        lappend result $edge [expr {abs($ratio - 1) < 0.03}]
    }
    lappend result apart [expr {abs($tabled(fall) / $tabled(rise) - 1) > 0.06}]
} -result {fall 1 rise 1 apart 1}

# The word gate's disabled cycle: tests/cases/sumac_lf__wordgate_4_idle.sp
# integrates the supplies and the clock source over one cycle with GATE
# low. The Liberty's figure for the same cycle is the CLK pin's rise and
# fall energy at the same slew plus its capacitance times vdd squared.
# They must agree within 10%.
test second-simulation-idle "the word gate's disabled cycle agrees with an independent deck" -body {
    set channel [open [file join $root tests cases sumac_lf__wordgate_4_idle.sp]]
    set text [read $channel]
    close $channel
    set models  [file join $env(PDK_ROOT) $env(PDK) libs.tech combined sky130.lib.spice]
    set netlist [file join $root build extracted sumac_lf__wordgate_4.spice]
    set folder [file join $scratch idle]
    file mkdir $folder
    set channel [open [file join $folder deck.sp] w]
    puts $channel [string map [list MODELS $models NETLIST $netlist] $text]
    close $channel
    set channel [open [file join $folder .spiceinit] w]
    puts $channel "set ngbehavior=hsa\nset ng_nomodcheck"
    close $channel
    exec sh -c "cd '$folder' && ngspice -b deck.sp > run.log 2>&1"
    set channel [open [file join $folder run.log]]
    set log [read $channel]
    close $channel
    if {![regexp {@ cycle_energy = (\S+)} $log -> idle_simulated] || ![string is double -strict $idle_simulated]} {
        error "the idle deck printed no cycle energy"
    }

    set library [liberty::read [file join $root lib sumac_lf__tt_025C_1v80.lib]]
    set clock [liberty::pin [liberty::cell $library sumac_lf__wordgate_4] CLK]
    set power [lindex [liberty::children $clock internal_power] 0]
    set internal [expr {[liberty::point [liberty::table $power rise_power] 4] +
                        [liberty::point [liberty::table $power fall_power] 4]}]
    set capacitance [liberty::attribute $clock capacitance]
    set idle_tabled [expr {$internal + $capacitance * 1.8 * 1.8}]
    list [expr {abs($idle_tabled / ($idle_simulated * 1e12) - 1) < 0.10}] [expr {$idle_tabled > 0.01}]
} -result {1 1}

cleanupTests
