# ----------------------------------------------------------------------
# energy.test  Hand count of switched capacitance and its page
# ----------------------------------------------------------------------
#
# The case netlist tests/cases/energy_case.spice has a hand result at
# 1.8 V, worked out below from its capacitors and from the nfet's gate
# of 8.32481 fF/um2 times 0.15 um2 plus an overlap of 0.2449068 fF/um on
# each side, 1.73853 fF in all.
#
#   CLK, rise and fall     (10 + 1.73853) fF x 3.24 V2        0.038033 pJ
#   A, one change          (4 + 2) fF x 3.24 V2 / 2           0.009720 pJ
#   B, one change          (2 + 6) fF x 3.24 V2 / 2           0.012960 pJ
#   wordline pair, each    (3 + 5 + 3) fF x 3.24 V2           0.035640 pJ

package require tcltest
namespace import ::tcltest::*

set energy_root [file dirname [file dirname [file normalize [info script]]]]
source [file join $energy_root doc energy.tcl]
set energy_cases   [file join $energy_root tests cases]
set energy_scratch [file join $energy_root build tests energy]
file delete -force $energy_scratch
file mkdir $energy_scratch

set energy_sets {
    {idle read write} clock    {^CLK$}                 1 1 cycle 0
    write             data     {^A$}                   1 1 once  0
    write             data     {^B$}                   1 1 once  0
    write             wordline {^word_clock_\d+$}      1 1 cycle 0
    write             wordline {^word_clock_n_\d+$}    1 1 cycle 0
    read              data     {^(A|B)$}               2 1 once  10
}

# energy_case: a netlist made from the case by a string map
proc energy_case {name map} {
    set text [text::read [file join $::energy_cases energy_case.spice]]
    set path [file join $::energy_scratch $name.spice]
    set channel [open $path w]
    puts -nonewline $channel [string map $map $text]
    close $channel
    return $path
}

proc energy_nets {path} {
    energy::net_capacitance [energy::read_netlist $path]
}

# energy_rows: each row of a cycle as {pattern capacitance energy}
proc energy_rows {cycle {path ""}} {
    if {$path eq ""} {
        set path [file join $::energy_cases energy_case.spice]
    }
    lmap row [energy::count [energy_nets $path] $cycle $::energy_sets] {
        list [lindex $row 1] [format %.4f [lindex $row end-1]] [format %.6f [lindex $row end]]
    }
}

proc energy_values {name lines} {
    set path [file join $::energy_scratch $name.csv]
    set channel [open $path w]
    puts -nonewline $channel "[join $lines \n]\n"
    close $channel
    return $path
}

proc energy_clean_values {} {
    split [string trimright [text::read [file join $::energy_cases energy_values.csv]] \n] \n
}

# ---------------- Hand result ----------------

test energy-hand "the case netlist gives the hand result" -body {
    energy_rows write
} -result {{{^CLK$} 11.7385 0.038033} {{^A$} 6.0000 0.009720} {{^B$} 8.0000 0.012960}\
{{^word_clock_\d+$} 11.0000 0.035640} {{^word_clock_n_\d+$} 11.0000 0.035640}}

test energy-totals "a term's energy is the sum of its net sets" -body {
    set totals [energy::totals [energy::count [energy_nets [file join $energy_cases energy_case.spice]] write $energy_sets]]
    lmap {term value} $totals {list $term [format %.6f $value]}
} -result {{clock 0.038033} {data 0.022680} {wordline 0.071280}}

test energy-coupling-once "a coupling capacitor counts once on each of its nets" -body {
    set nets [energy_nets [file join $energy_cases energy_case.spice]]
    list [dict get $nets A wire] [dict get $nets B wire]
} -result {6.0 8.0}

test energy-pair "the coupling within a complementary pair is counted again" -body {
    set nets [energy_nets [file join $energy_cases energy_case.spice]]
    list [energy::partner_coupling $nets word_clock_0] [energy::partner_coupling $nets word_clock_n_0] \
        [energy::partner_coupling $nets A]
} -result {3.0 3.0 0.0}

test energy-share "a set's switching share and outside load" -body {
    energy_rows read
} -result {{{^CLK$} 11.7385 0.038033} {{^(A|B)$} 17.0000 0.027540}}

test energy-swing-share "a junction's mean capacitance over the swing" -body {
    format %.5f [energy::swing_share 0.5 1.0]
} -result 0.74813

test energy-junction "a diffusion's area, sidewall less the gate edge, and gate edge" -body {
    format %.4f [energy::junction {0 0 1.0 0.1 0.2} 1.0 0.26 2.52]
} -result 0.6120

test energy-junction-short "a perimeter shorter than the gate edge adds no sidewall" -body {
    format %.4f [energy::junction {0 0 1.0 0.1 0.2} 1.0 0.13 0.9]
} -result 0.3300

# ---------------- Kit figures ----------------

# energy_kit_values: every value of a parameter in a file's lines from
# first to last, each its leading number or its expression
proc energy_kit_values {path first last parameter} {
    set lines [lrange [split [text::read $path] \n] $first-1 $last-1]
    set found {}
    foreach line $lines {
        foreach {- value} [regexp -all -inline "\\m$parameter\\s*=\\s*(\\S+)" $line] {
            lappend found [string trim $value "{}"]
        }
    }
    lsort -unique $found
}

# energy_kit_range: the line numbers of a subcircuit in a file
proc energy_kit_range {path name} {
    set number 0
    set first 0
    foreach line [split [text::read $path] \n] {
        incr number
        if {[regexp "^\\.subckt\\s+$name\\s" $line]} {
            set first $number
        } elseif {$first && [regexp "^\\.ends\\s+$name\\M" $line]} {
            return [list $first $number]
        }
    }
    error "$path: no subcircuit $name"
}

test energy-kit-figures "the count's device figures are the kit's tt models'" -body {
    set kit [file join $::env(PDK_ROOT) sky130A]
    set fets [file join $kit libs.tech combined continuous models_fet.spice]
    set special [file join $kit libs.ref sky130_fd_pr spice sky130_fd_pr__special_nfet_01v8__tt.pm3.spice]
    set corner [text::read [file join $kit libs.tech combined continuous parameters_fet_tt.spice]]
    foreach name {sw_nsd_pw_cj sw_psd_nw_cj} {
        if {![regexp "$name = \\x7b(\[0-9.eE-\]+)" $corner -> tt($name)]} {
            error "parameters_fet_tt.spice holds no $name"
        }
    }
    set pfet_factor [expr {$tt(sw_psd_nw_cj) / 7.3802e-4}]
    set wrong {}
    foreach {kind path name factor} [list nfet $fets sky130_fd_pr__nfet_01v8 1.0 \
            pfet_hvt $fets sky130_fd_pr__pfet_01v8_hvt $pfet_factor \
            special_nfet $special sky130_fd_pr__special_nfet_01v8 1.0] {
        lassign [energy_kit_range $path $name] first last
        foreach parameter {epsrox toxe cgso cjs mjs pbs cjsws mjsws pbsws cjswgs mjswgs pbswgs} {
            set values [energy_kit_values $path $first $last $parameter]
            if {[llength $values] != 1} {
                lappend wrong "$kind $parameter: [llength $values] distinct values"
                continue
            }
            set value [lindex $values 0]
            if {$value eq "sw_nsd_pw_cj"} {
                set value $tt(sw_nsd_pw_cj)
            } elseif {![regexp {^[0-9.]+([eE][-+]?[0-9]+)?} $value value]} {
                lappend wrong "$kind $parameter: '$value'"
                continue
            }
            if {$parameter in {cjs cjsws cjswgs}} {
                set value [expr {$value * $factor}]
            }
            set ours [energy::figure $kind $parameter]
            if {abs($ours - $value) > 1e-5 * abs($value)} {
                lappend wrong "$kind $parameter: $ours, not $value"
            }
        }
    }
    set wrong
} -result {}

# ---------------- Refused input ----------------

test energy-missing-net "a net set that matches no net fails" -body {
    energy::count [energy_nets [file join $energy_cases energy_case.spice]] write \
        {write data {^D$} 1 1 once 0}
} -returnCodes error -result {term data: ^D$ matches 0 nets, not 1}

test energy-extra-net "a net set that matches more nets than it expects fails" -body {
    energy::count [energy_nets [file join $energy_cases energy_case.spice]] write \
        {write data {^(A|B)$} 1 1 once 0}
} -returnCodes error -result {term data: ^(A|B)$ matches 2 nets, not 1}

test energy-supply "a net set that matches a supply fails" -body {
    energy::count [energy_nets [file join $energy_cases energy_case.spice]] write \
        {write data {^VPWR$} 1 1 once 0}
} -returnCodes error -result {term data: ^VPWR$ matches the supply VPWR}

test energy-swing "a swing other than cycle or once fails" -body {
    energy::count [energy_nets [file join $energy_cases energy_case.spice]] write \
        {write data {^A$} 1 1 twice 0}
} -returnCodes error -result {term data: swing 'twice' is not cycle or once}

test energy-garbled-value "a capacitor whose value is not a number fails" -body {
    energy_nets [energy_case garbled_value {"C2 A B 2e-15" "C2 A B 2f"}]
} -returnCodes error -match glob -result {*line 12: capacitor C2 has value '2f', not a number of farads}

test energy-garbled-fields "a capacitor line of the wrong length fails" -body {
    energy_nets [energy_case garbled_fields {"C2 A B 2e-15" "C2 A 2e-15"}]
} -returnCodes error -match glob -result {*line 12: capacitor with 3 fields, not 4}

test energy-device-multiplier "a device field other than its sizes fails" -body {
    energy_nets [energy_case multiplier {" w=1 " " w=1 m=2 "}]
} -returnCodes error -match glob -result {*line 9: device X0 has the field 'm=2'}

test energy-self-capacitor "a capacitor from a net to itself fails" -body {
    energy_nets [energy_case self {"C2 A B" "C2 A A"}]
} -returnCodes error -match glob -result {*line 12: capacitor C2 joins A to itself}

test energy-unknown-device "a device of an unknown model fails" -body {
    energy_nets [energy_case unknown_device {sky130_fd_pr__nfet_01v8 sky130_fd_pr__nfet_g5v0d10v5}]
} -returnCodes error -match glob -result {*line 9: device X0 is 'sky130_fd_pr__nfet_g5v0d10v5', not one of *}

test energy-device-size "a device without a size fails" -body {
    energy_nets [energy_case no_width {" w=1 " " "}]
} -returnCodes error -match glob -result {*line 9: device X0 has no w}

test energy-unparsed "a line of another kind fails" -body {
    energy_nets [energy_case resistor {"C6 word_clock_n_0" "R6 word_clock_n_0"}]
} -returnCodes error -match glob -result {*line 16: unparsed line 'R6 *'}

test energy-absent "a missing netlist fails" -body {
    energy_nets [file join $energy_scratch absent.spice]
} -returnCodes error -match glob -result {*absent.spice: no such file}

# ---------------- Page ----------------

proc energy_page {values} {
    set nets [energy_nets [file join $::energy_cases energy_case.spice]]
    set counts [dict create]
    foreach cycle $energy::cycles {
        dict set counts $cycle [energy::count $nets $cycle $::energy_sets]
    }
    energy_doc::page $counts [energy_doc::measured $values] case.spice "case count" "case run"
}

test energy-page "the page sets the count beside the budget and the measured figure" -body {
    set page [energy_page [file join $energy_cases energy_values.csv]]
    list [regexp {\nwrite  0.47    0.132       1.400     1.50\n} $page] \
        [regexp {\nidle   0.08    0.038       0.150     0.20\n} $page] \
        [string match "*from the run 'case count'.*from the run 'case run'.*" $page]
} -result {1 1 1}

test energy-page-missing-row "a values file without a cycle's row fails" -body {
    energy_page [energy_values no_read [lsearch -all -inline -not [energy_clean_values] read_energy*]]
} -returnCodes error -match glob -result {*row read_energy has no value at tt_025C_1v80}

test energy-page-unit "a figure in another unit fails" -body {
    energy_page [energy_values unit [string map {,pJ, ,nJ,} [energy_clean_values]]]
} -returnCodes error -match glob -result {*row idle_energy is in 'nJ', not pJ}

test energy-page-garbled "a garbled values file fails" -body {
    energy_page [energy_values garbled [lreplace [energy_clean_values] 1 1 idle_energy,tt_025C_1v80,0.1.5,pJ,layout]]
} -returnCodes error -match glob -result {*line 2: value '0.1.5' is not a number}

test energy-page-absent "a missing values file fails" -body {
    energy_page [file join $energy_scratch absent.csv]
} -returnCodes error -match glob -result {*absent.csv: no such file}

test energy-page-unnamed "a run without a name is refused and writes nothing" -body {
    set out [file join $energy_scratch unnamed.rst]
    list [catch {energy_doc::main [list [file join $energy_cases energy_case.spice] "case count" \
        [file join $energy_cases energy_values.csv] " " $out]} message] $message [file exists $out]
} -result {1 {a run is not named} 0}

# The page's netlist is the one that make extract writes from the tiled
# macro, the same layout as the run that the page names.
test energy-committed "the committed page is the generator's on the extracted macro and the run's values" -body {
    set channel [open [file join $energy_root doc energy.rst]]
    set committed [read $channel]
    close $channel
    if {![regexp {sumac_lf__rf16x16.spice from the run '([^']+)'} $committed -> netlist_run]
        || ![regexp {The measured figures come from the run '([^']+)'} $committed -> values_run]} {
        error "doc/energy.rst does not name its two runs"
    }
    set out [file join $energy_scratch energy.rst]
    energy_doc::main [list [file join $energy_root build extracted sumac_lf__rf16x16.spice] $netlist_run \
        [file join $energy_root tests fixtures macro_values.csv] $values_run $out]
    set channel [open $out]
    set made [read $channel]
    close $channel
    expr {$made eq $committed}
} -result 1

cleanupTests
