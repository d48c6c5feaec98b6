# ----------------------------------------------------------------------
# counterpart.test  Kit counterparts, their plans and their check
# ----------------------------------------------------------------------

package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
foreach part {corners deck writer latch gate counterpart} {
    source [file join $root char $part.tcl]
}
source [file join $root tools liberty.tcl]

set latch_plan  [source [file join $root char cells sumac_lf__latch_1.tcl]]
set gate_plan   [source [file join $root char cells sumac_lf__wordgate_4.tcl]]
set kit_corner  [corner::parse tt_025C_1v80]

# ---------------- Plans ----------------

test plan-latch "the latch's counterpart takes its pins and the middle grid point" -body {
    lassign [counterpart::plan sumac_lf__latch_1 $latch_plan] name plan
    list $name [dict get $plan ports] [dict exists $plan enable_n] [dict get $plan inverting] \
         [dict get $plan slews] [dict get $plan loads] [dict get $plan constraint_slews]
} -result {sky130_fd_sc_hd__dlxtp_1 {D GATE VGND VNB VPB VPWR Q} 0 0 0.1224745 0.0044695 0.5000000}

test plan-gate "the word gate's counterpart has one output" -body {
    lassign [counterpart::plan sumac_lf__wordgate_4 $gate_plan] name plan
    list $name [dict get $plan output] [dict exists $plan output_n] [dict get $plan loads]
} -result {sky130_fd_sc_hd__dlclkp_4 GCLK 0 0.0063246}

test plan-nokit "a counterpart in a library the kit lacks fails, naming it" -body {
    set plan $latch_plan
    dict set plan counterpart cell nokit__latch_1
    counterpart::plan sumac_lf__latch_1 $plan
} -returnCodes error -result "counterpart 'nokit__latch_1': the kit $env(PDK) has no library 'nokit'"

test plan-no-cell "a counterpart that the kit's library lacks fails, naming it" -body {
    set plan $latch_plan
    dict set plan counterpart cell sky130_fd_sc_hd__nokit_1
    counterpart::plan sumac_lf__latch_1 $plan
} -returnCodes error -result "counterpart 'sky130_fd_sc_hd__nokit_1': the kit's library sky130_fd_sc_hd has no such cell"

test plan-none "a plan without a counterpart fails" -body {
    counterpart::plan sumac_lf__latch_1 [dict remove $latch_plan counterpart]
} -returnCodes error -result "sumac_lf__latch_1: the plan names no counterpart"

test size-kit "the counterpart's size is the kit's LEF's" -body {
    counterpart::size sky130_fd_sc_hd__dlxtp_1
} -result {5.520 2.720}

# ---------------- The bound ----------------

foreach {name ours kit expected} {
    inside-above 1.349 1.0 1
    past-above   1.351 1.0 0
    inside-below 0.651 1.0 1
    past-below   0.649 1.0 0
} {
    test compare-$name "a delay within 35% of the kit's passes, and one past it fails" -body {
        lindex [counterpart::compare $ours $kit] 1
    } -result $expected
}

test compare-kit-zero "a kit delay that is not positive fails" -body {
    counterpart::compare 0.2 0.0
} -returnCodes error -result "the kit's delay 0.0 is not positive"

# ---------------- The check on case Liberty ----------------

# kit_case: a kit library with one D to Q arc on a 2 by 2 grid
proc kit_case {rise fall} {
    liberty::parse [subst {library (kit) \{
        cell ("sky130_fd_sc_hd__dlxtp_1") \{
            pin ("Q") \{
                timing () \{
                    related_pin : "D";
                    cell_rise ("t") \{ index_1 ("0.1, 0.2"); index_2 ("0.004, 0.005"); values ("$rise, $rise", "$rise, $rise"); \}
                    cell_fall ("t") \{ index_1 ("0.1, 0.2"); index_2 ("0.004, 0.005"); values ("$fall, $fall", "$fall, $fall"); \}
                \}
            \}
        \}
    \}}]
}

# ours_case: the counterpart's one-point Liberty
proc ours_case {rise fall} {
    liberty::parse [subst {library (ours) \{
        cell ("sky130_fd_sc_hd__dlxtp_1") \{
            pin ("Q") \{
                timing () \{
                    related_pin : "D";
                    timing_type : "combinational";
                    cell_rise ("delay_1x1") \{ index_1 ("0.1224745"); index_2 ("0.0044695"); values ("$rise"); \}
                    cell_fall ("delay_1x1") \{ index_1 ("0.1224745"); index_2 ("0.0044695"); values ("$fall"); \}
                \}
            \}
        \}
    \}}]
}

set kit_plan [lindex [counterpart::plan sumac_lf__latch_1 $latch_plan] 1]

test check-agrees "both edges within the bound give one line each" -body {
    llength [counterpart::check sky130_fd_sc_hd__dlxtp_1 $kit_plan [ours_case 0.37 0.28] [kit_case 0.355 0.265] stub]
} -result 2

test check-swapped "a rise and fall swapped on edges 34% apart fails" -body {
    counterpart::check sky130_fd_sc_hd__dlxtp_1 $kit_plan [ours_case 0.28 0.37] [kit_case 0.355 0.265] stub
} -returnCodes error -match glob -result "stub: *cell_fall*0.3700 ns on the sumac_lf decks, 0.2650 ns in the kit's Liberty, +39.6%, beyond 35%"

test check-double "a delay twice the kit's fails" -body {
    counterpart::check sky130_fd_sc_hd__dlxtp_1 $kit_plan [ours_case 0.71 0.28] [kit_case 0.355 0.265] stub
} -returnCodes error -match glob -result "stub: *cell_rise*+100.0%, beyond 35%"

test check-no-kit-arc "a kit Liberty without the arc fails" -body {
    set kit [liberty::parse {library (kit) { cell ("sky130_fd_sc_hd__dlxtp_1") { pin ("Q") { } } }}]
    counterpart::check sky130_fd_sc_hd__dlxtp_1 $kit_plan [ours_case 0.37 0.28] $kit stub
} -returnCodes error -result "stub: the kit's Liberty has 0 combinational arcs from D to Q, not one"

# ---------------- Kinds without a complement or second output ----------------

# stub_of: every key a control loop prints, with stub values
proc stub_of {lines levels} {
    set results [dict create]
    foreach line $lines {
        if {![regexp {^echo "@ (.+) = \$&} $line -> key]} {
            continue
        }
        set value 1e-10
        foreach {pattern level} $levels {
            if {[string match $pattern $key]} {
                set value $level
                break
            }
        }
        dict set results $key $value
    }
    return $results
}

set latch_levels {
    "* fall end" 0.0 "* rise end" 1.8 "*pass_end_passes" 1 "*fail_end_passes" 0 "* bracket" 1e-12
    "pins * 0 output *" 0.0 "pins * 1 output *" 1.8
    "leakage open_1 stored" 1.0 "leakage closed_1_* stored" 1.0 "leakage * stored" 0.0 "leakage *" 2e-11
}

test latch-single-enable "a latch with one enable and a true output writes no complement" -body {
    dict set kit_plan vdd 1.8
    set results [stub_of [latch::control $kit_plan] $latch_levels]
    set lines [latch::liberty sky130_fd_sc_hd__dlxtp_1 $kit_plan $kit_corner $results 15.0144 stub]
    set cell [liberty::cell [liberty::parse "library (stub) \{\n[join $lines \n]\n\}"] sky130_fd_sc_hd__dlxtp_1]
    set q [liberty::pin $cell Q]
    list [lmap pin [liberty::children $cell pin] {liberty::name $pin}] \
         [liberty::attribute $q function] \
         [liberty::attribute [lindex [liberty::timings $q D combinational] 0] timing_sense] \
         [liberty::attribute [lindex [liberty::children $cell latch] 0] enable]
} -result {{D GATE Q} IQ positive_unate GATE}

set gate_levels {
    "* fall end" 0.0 "* rise end" 1.8 "* highest" 0.0 "*pass_end_passes" 1 "*fail_end_passes" 0
    "* bracket" 1e-12 "leakage open_1 stored" 1.0 "leakage closed_1_* stored" 1.0
    "leakage * stored" 0.0 "leakage *" 0.0
}

test gate-single-output "a clock gate with one output books all the enabled edge's energy on it" -body {
    set plan [lindex [counterpart::plan sumac_lf__wordgate_4 $gate_plan] 1]
    dict set plan vdd 1.8
    set results [stub_of [gate::control $plan] $gate_levels]
    dict set results "clock 1 1 rise energy" 6e-14
    set lines [gate::liberty sky130_fd_sc_hd__dlclkp_4 $plan $kit_corner $results 21.27 stub]
    set cell [liberty::cell [liberty::parse "library (stub) \{\n[join $lines \n]\n\}"] sky130_fd_sc_hd__dlclkp_4]
    set power [lindex [liberty::children [liberty::pin $cell GCLK] internal_power] 0]
    list [lmap pin [liberty::children $cell pin] {liberty::name $pin}] \
         [format %.4f [liberty::point [liberty::table $power rise_power] 1 1]]
} -result {{CLK GATE GCLK} 0.0875}

cleanupTests
