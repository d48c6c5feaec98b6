# ----------------------------------------------------------------------
# readback.test  Read-back errors, delays and refused input
# ----------------------------------------------------------------------

package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root macro readback.tcl]
set readback_script  [file join $root macro readback.tcl]
set readback_cases   [file join $root tests cases]
set readback_scratch [file join $root build tests readback]
file delete -force $readback_scratch
file mkdir $readback_scratch

set readback_all {errors access_ns write_through_ns}

proc readback_case {name} {
    file join $::readback_cases $name
}

proc readback_read {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

# readback_variant: a case file with its text mapped, in the scratch folder
proc readback_variant {case name mapping} {
    set text [readback_read [readback_case $case]]
    set changed [string map $mapping $text]
    if {$changed eq $text} {
        error "readback_variant: the mapping changes nothing in $case"
    }
    set path [file join $::readback_scratch $name]
    set channel [open $path w]
    puts -nonewline $channel $changed
    close $channel
    return $path
}

# readback_run: exit status, stdout and stderr of the script
proc readback_run {samples data {figures ""} {vdd 1.8}} {
    if {$figures eq ""} {
        set figures $::readback_all
    }
    set out [file join $::readback_scratch stdout]
    set err [file join $::readback_scratch stderr]
    set status [catch {exec tclsh $::readback_script -samples $samples -data $data \
        -vdd $vdd -figures $figures >$out 2>$err}]
    list $status [string trim [readback_read $out]] [string trim [readback_read $err]]
}

# readback_measure: the figures of some samples on one case's data
proc readback_measure {samples data_file figures {vdd 1.8}} {
    set data [readback::read_data $data_file]
    readback::measure $samples data $vdd $figures
}

# readback_delay: one sample's delay of its kind, in ns to 1 ps
proc readback_delay {sample data_file} {
    set figure [expr {[dict get $sample kind] eq "read" ? "access_ns" : "write_through_ns"}]
    format %.3f [dict get [readback_measure [list $sample] $data_file $figure] $figure]
}

set readback_clean_data    [readback_case readback_clean.dat]
set readback_clean_samples [readback::read_samples [readback_case readback_clean.samples]]

# ---------------- Clean case ----------------

# The delays of readback_clean.samples are worked out in its banner.
test readback-clean-figures "the clean case prints its figures in the order asked" -body {
    readback_run [readback_case readback_clean.samples] $readback_clean_data \
        {write_through_ns errors access_ns}
} -result [list 0 "write_through_ns = 1.6200\nerrors = 0\naccess_ns = 1.7300" ""]

test readback-clean-each "each sample's delay agrees with the hand value to 1 ps" -body {
    lmap sample $readback_clean_samples {readback_delay $sample $readback_clean_data}
} -result {1.130 1.220 1.640 1.730 1.620}

test readback-reference-first-listed-second "the earlier of two RA bits is the reference when listed second" -body {
    readback_delay [lindex $readback_clean_samples 2] $readback_clean_data
} -result 1.640

test readback-reference-first-listed-first "the earlier of two RA bits is the reference when listed first" -body {
    readback_delay [lindex $readback_clean_samples 3] $readback_clean_data
} -result 1.730

test readback-last-crossing "a glitch on RD is passed over for its last crossing" -body {
    set data [readback::read_data $readback_clean_data]
    lmap {time direction} [readback::crossings [dict get $data time] [readback::column data rd0] \
        0.9 30.0 33.0] {list [format %.3f $time] $direction}
} -result {{30.900 rise} {31.200 fall} {31.700 rise}}

test readback-write-rising "a write is timed from clk's rising crossing, not its falling one" -body {
    set sample [lindex $readback_clean_samples 4]
    dict set sample reference_time 15.0
    readback_delay $sample $readback_clean_data
} -result 1.620

# ---------------- Worst delay ----------------

test readback-worst-last "the largest delays are found when they come last" -body {
    set values [readback_measure $readback_clean_samples $readback_clean_data {access_ns write_through_ns}]
    lmap {figure value} $values {format %.3f $value}
} -result {1.730 1.620}

test readback-worst-first "the largest delays are found when they come first" -body {
    set samples [readback::read_samples [readback_case readback_reversed.samples]]
    set values [readback_measure $samples $readback_clean_data {access_ns write_through_ns}]
    lmap {figure value} $values {format %.3f $value}
} -result {1.730 1.620}

# ---------------- Levels ----------------

set readback_levels_data    [readback_case readback_levels.dat]
set readback_levels_samples [readback::read_samples [readback_case readback_levels.samples]]

test readback-levels-limits "0.81 and 0.19 vdd are right, 0.79 and 0.21 vdd are errors" -body {
    lmap sample $readback_levels_samples {
        dict get [readback_measure [list $sample] $readback_levels_data errors] errors
    }
} -result {0 1 0 1 0}

test readback-levels-supply "the limits follow the supply given" -body {
    lmap sample $readback_levels_samples {
        dict get [readback_measure [list $sample] $readback_levels_data errors 1.6] errors
    }
} -result {0 0 1 1 0}

test readback-levels-bit-order "the first character of a bit string is the highest RD bit" -body {
    set sample [lindex $readback_levels_samples 4]
    dict set sample expected 01
    dict get [readback_measure [list $sample] $readback_levels_data errors] errors
} -result 2

test readback-levels-count "the errors of all samples are summed" -body {
    readback_run [readback_case readback_levels.samples] $readback_levels_data errors
} -result {0 {errors = 2} {}}

# ---------------- Stuck bit ----------------

# rd0 misses the second read, whose ra1 crosses at 40.070 ns, and next
# rises at 51.700 ns, before the end of the data: 11.630 ns late.
test readback-stuck "a bit that misses its sample is an error and is timed to its late rise" -body {
    readback_run [readback_case readback_stuck.samples] $readback_clean_data {errors access_ns}
} -result [list 0 "errors = 1\naccess_ns = 11.6300" ""]

test readback-settled "a read already on its expected side at the reference is right and not timed" -body {
    readback_run [readback_case readback_settled.samples] $readback_clean_data {errors access_ns}
} -result {0 {errors = 0
access_ns = 1.2200} {}}

test readback-stuck-alone "access with only a missed read is that read's late delay" -body {
    set samples [lrange [readback::read_samples [readback_case readback_stuck.samples]] 1 1]
    set values [readback_measure $samples $readback_clean_data {errors access_ns}]
    list [dict get $values errors] [format %.3f [dict get $values access_ns]]
} -result {1 11.630}

# rd0 of the first read crosses at 21.300 ns. Sampled 0.1 ns before it,
# at 1.2 V, the read is one error and keeps its delay of 1.220 ns.
test readback-missed-by-step "a read sampled before its crossing is an error and keeps its delay" -body {
    set sample [lindex $readback_clean_samples 1]
    dict set sample time 21.2
    set values [readback_measure [list $sample] $readback_clean_data {errors access_ns}]
    list [dict get $values errors] [format %.3f [dict get $values access_ns]]
} -result {1 1.220}

# The missed read is bounded by the next sample at 48.000 ns, before
# rd0's late rise: 48.000 - 40.070 = 7.930 ns.
test readback-missed-bound "a read that never ends right is timed to the next sample" -body {
    readback_run [readback_case readback_missed.samples] $readback_clean_data {errors access_ns}
} -result [list 0 "errors = 1\naccess_ns = 7.9300" ""]

# ---------------- Reference window ----------------

# ra0 crosses at 20.080 ns, and the window opens 0.2 ns before the
# reference's source time.
test readback-window-inside "a reference crossing 10 ps after the window opens is taken" -body {
    set sample [lindex $readback_clean_samples 1]
    dict set sample reference_time 20.27
    readback_delay $sample $readback_clean_data
} -result 1.220

test readback-window-past "a reference crossing 10 ps before the window opens is not" -body {
    set sample [lindex $readback_clean_samples 1]
    dict set sample reference_time 20.29
    list [catch {readback_delay $sample $readback_clean_data} message] $message
} -match glob -result {1 {*: line *: ra0 has no vdd/2 crossing from 20.090 to 23.000 ns}}

set readback_no_crossing [readback_variant readback_clean.samples no_crossing.samples \
    {"read    23.000   20.000        ra0 " "read    23.000   20.000        ra1 "}]

test readback-no-crossing "a reference with no crossing in its window fails" -body {
    readback_run $readback_no_crossing $readback_clean_data
} -match glob -result {1 {} {readback.tcl: *no_crossing.samples: line 20: ra1 has no vdd/2 crossing from 19.800 to 23.000 ns}}

test readback-errors-only "asked for errors alone, no reference is needed" -body {
    readback_run $readback_no_crossing $readback_clean_data errors
} -result {0 {errors = 0} {}}

test readback-no-reference "a read whose bit changes but names no reference fails" -body {
    set path [readback_variant readback_clean.samples no_reference.samples \
        {"read    23.000   20.000        ra0 " "read    23.000   20.000        -   "}]
    readback_run $path $readback_clean_data
} -match glob -result {1 {} {readback.tcl: *no_reference.samples: line 20: an RD bit changes but the sample names no reference}}

# ---------------- Refused requests ----------------

foreach {name vdd} {zero 0 negative -1.8 unit 1.8V word abc empty {} not-a-number NaN} {
    test readback-vdd-$name "a supply of '$vdd' fails" -body {
        readback_run [readback_case readback_clean.samples] $readback_clean_data errors $vdd
    } -result [list 1 {} "readback.tcl: vdd '$vdd' is not a positive number"]
}

test readback-figure-unknown "an unknown figure fails" -body {
    readback_run [readback_case readback_clean.samples] $readback_clean_data {errors read_ns}
} -result {1 {} {readback.tcl: unknown figure 'read_ns', not one of errors, access_ns, write_through_ns, setup_at_pins_ns, hold_at_pins_ns, write_pj, read_pj, idle_pj}}

test readback-figure-twice "a figure asked twice fails" -body {
    readback_run [readback_case readback_clean.samples] $readback_clean_data {errors errors}
} -result {1 {} {readback.tcl: a figure is asked twice in 'errors errors'}}

test readback-figure-none "no figure asked fails" -body {
    readback_run [readback_case readback_clean.samples] $readback_clean_data { }
} -result {1 {} {readback.tcl: no figure asked}}

test readback-option-missing "a missing option fails" -body {
    list [catch {exec tclsh $readback_script -samples [readback_case readback_clean.samples] \
        -data $readback_clean_data -figures errors} message] $message
} -result {1 {readback.tcl: option -vdd is missing}}

test readback-option-unknown "an unknown option fails" -body {
    list [catch {exec tclsh $readback_script -samples [readback_case readback_clean.samples] \
        -data $readback_clean_data -vdd 1.8 -figures errors -corner tt} message] $message
} -result {1 {readback.tcl: unknown option '-corner'}}

test readback-no-read "access with no read sample fails" -body {
    set path [readback_variant readback_clean.samples writes.samples \
        [list "read    " "# read  "]]
    readback_run $path $readback_clean_data {errors access_ns}
} -result {1 {} {readback.tcl: access_ns: no read sample has an RD bit that changes (errors = 0)}}

test readback-no-write "write-through with no write sample fails" -body {
    set path [readback_variant readback_clean.samples reads.samples \
        [list "write   " "# write "]]
    readback_run $path $readback_clean_data {errors write_through_ns}
} -result {1 {} {readback.tcl: write_through_ns: no write sample has an RD bit that changes (errors = 0)}}

# ---------------- Refused files ----------------

test readback-samples-missing "a missing sample list fails" -body {
    readback_run [file join $readback_scratch absent.samples] $readback_clean_data
} -match glob -result {1 {} {readback.tcl: *absent.samples: no such file}}

test readback-data-missing "a missing waveform file fails" -body {
    readback_run [readback_case readback_clean.samples] [file join $readback_scratch absent.dat]
} -match glob -result {1 {} {readback.tcl: *absent.dat: no such file}}

test readback-data-empty "an empty waveform file fails" -body {
    readback_run [readback_case readback_clean.samples] [readback_case readback_empty.dat]
} -match glob -result {1 {} {readback.tcl: *readback_empty.dat: the file is empty}}

test readback-samples-none "a sample list of comments alone fails" -body {
    readback_run [readback_case readback_no_samples.samples] $readback_clean_data
} -match glob -result {1 {} {readback.tcl: *readback_no_samples.samples: no samples}}

test readback-column-rd "waveforms without an RD bit asked fail" -body {
    readback_run [readback_case readback_levels.samples] $readback_clean_data errors
} -match glob -result {1 {} {readback.tcl: *readback_clean.dat: no column v(rd1)}}

test readback-column-reference "waveforms without a reference node fail" -body {
    set path [readback_variant readback_clean.samples no_column.samples \
        {"ra0,ra2" "ra0,ra4"}]
    readback_run $path $readback_clean_data
} -match glob -result {1 {} {readback.tcl: *readback_clean.dat: no column v(ra4)}}

test readback-time-end "a sample at the last time point is measured" -body {
    set path [readback_variant readback_clean.samples end.samples \
        {"write   54.000   50.000" "write   56.000   50.000"}]
    readback_run $path $readback_clean_data
} -result [list 0 "errors = 0\naccess_ns = 1.7300\nwrite_through_ns = 1.6200" ""]

test readback-time-outside "a sample 1 ps after the last time point fails" -body {
    set path [readback_variant readback_clean.samples outside.samples \
        {"write   54.000   50.000" "write   56.001   50.000"}]
    readback_run $path $readback_clean_data
} -match glob -result {1 {} {readback.tcl: *outside.samples: line 23: time 56.001 ns is outside the data, 0.000 to 56.000 ns}}

# Each sample-list variant changes the second read of the clean case,
# line 21.
set readback_line "read    33.000   30.000        ra0,ra2    4     0       1"
foreach {name line message} {
    kind       "reed 33.000 30.000 ra0,ra2 4 0 1"       "kind 'reed' is neither write nor read"
    fields     "read 33.000 30.000 ra0,ra2 0 1"         "6 fields where a sample has 7"
    fields-8   "read 33.000 30.000 ra0,ra2 4 0 1 1"     "8 fields where a sample has 7"
    time       "read 33.0.0 30.000 ra0,ra2 4 0 1"       "time_ns '33.0.0' is not a time in ns"
    time-sign  "read -33.000 30.000 ra0,ra2 4 0 1"      "time_ns '-33.000' is not a time in ns"
    time-power "read 3.3e1 30.000 ra0,ra2 4 0 1"        "time_ns '3.3e1' is not a time in ns"
    reference-time "read 33.000 x30 ra0,ra2 4 0 1"      "reference_ns 'x30' is not a time in ns"
    order      "read 33.000 33.000 ra0,ra2 4 0 1"       "reference_ns 33.000 is not before time_ns 33.000"
    nodes      "read 33.000 30.000 ra0,,ra2 4 0 1"      "reference 'ra0,,ra2' is not a list of node names"
    word       "read 33.000 30.000 ra0,ra2 16 0 1"      "word '16' is not 0 to 15"
    word-sign  "read 33.000 30.000 ra0,ra2 -4 0 1"      "word '-4' is not 0 to 15"
    expected   "read 33.000 30.000 ra0,ra2 4 0 2"       "expected '2' is not a bit string"
    before     "read 33.000 30.000 ra0,ra2 4 x 1"       "before 'x' is neither dashes nor a bit string"
    width      "read 33.000 30.000 ra0,ra2 4 0 10"      "expected has 2 bits where the list has 1"
    before-width "read 33.000 30.000 ra0,ra2 4 00 1"    "before has 2 bits where the list has 1"
    write-reference "write 33.000 30.000 ra0,ra2 4 0 1" "a write's reference is clk, not 'ra0,ra2'"
} {
    test readback-samples-$name "a sample line with a bad $name fails" -body {
        set path [readback_variant readback_clean.samples $name.samples [list $readback_line $line]]
        readback_run $path $readback_clean_data
    } -match glob -result [list 1 {} "readback.tcl: *$name.samples: line 21: $message"]
}

# Each waveform variant changes the clean case's header or one row.
set readback_row " 1.01200000e-08  1.80000000e+00"
foreach {name mapping message} {
    no-header   {" time            v(clk)" " 0.00000000e+00  0.00000000e+00"}
                "line 1 is not a wrdata header of time and v() or i() columns"
    paired      {"v(we)  " "time   "}
                "line 1: column 'time' is neither v(NODE) nor i(SOURCE)"
    named-twice {"v(we)  " "v(clk) "}
                "line 1: column 'v(clk)' appears twice"
    nan         {" 1.01200000e-08  1.80000000e+00" " 1.01200000e-08  nan"}
                "line 4 is not 13 numbers in wrdata's form"
    decimal     {" 1.01200000e-08  1.80000000e+00" " 1.01200000e-08  1.8"}
                "line 4 is not 13 numbers in wrdata's form"
    short-row   {" 1.01200000e-08  1.80000000e+00" " 1.01200000e-08"}
                "line 4 is not 13 numbers in wrdata's form"
    comma       {" 1.01200000e-08  1.80000000e+00" " 1.01200000e-08, 1.80000000e+00"}
                "line 4 is not 13 numbers in wrdata's form"
    backwards   {" 2.00300000e-08" " 1.00300000e-08"}
                "line 9: time 10.030000 ns does not rise from 15.100000 ns"
    repeated    {" 2.00300000e-08" " 1.51000000e-08"}
                "line 9: time 15.100000 ns does not rise from 15.100000 ns"
} {
    test readback-data-$name "waveforms with a bad $name fail" -body {
        set path [readback_variant readback_clean.dat $name.dat $mapping]
        readback_run [readback_case readback_clean.samples] $path
    } -match glob -result [list 1 {} "readback.tcl: *$name.dat: $message"]
}

test readback-data-one-row "waveforms of one time point fail" -body {
    set text [readback_read $readback_clean_data]
    set path [file join $readback_scratch one_row.dat]
    set channel [open $path w]
    puts $channel [join [lrange [split $text "\n"] 0 1] "\n"]
    close $channel
    readback_run [readback_case readback_clean.samples] $path
} -match glob -result {1 {} {readback.tcl: *one_row.dat: fewer than two time points}}

# ---------------- Second method ----------------

# ngspice runs readback_rc.sp, whose 50% delays are RC ln 2 behind each
# ramp. Halving or doubling a delay, or timing the wrong edge, lands far
# outside 2%.
test readback-ngspice "access and write-through agree with RC ln 2 within 2%" -body {
    set folder [file join $readback_scratch rc]
    file mkdir $folder
    file copy -force [readback_case readback_rc.sp] $folder
    set channel [open [file join $folder .spiceinit] w]
    puts $channel "set num_threads=1"
    close $channel
    exec sh -c "cd '$folder' && exec env OMP_NUM_THREADS=1 ngspice -b readback_rc.sp > run.log 2>&1"
    lassign [readback_run [readback_case readback_rc.samples] [file join $folder readback_rc.dat]] \
        status output message
    set values [dict create {*}[string map {= ""} $output]]
    set access_expected  [expr {1e3 * 1e-12 * log(2) * 1e9}]
    set through_expected [expr {2e3 * 1e-12 * log(2) * 1e9}]
    list $status $message [dict get $values errors] \
        [expr {abs([dict get $values access_ns] / $access_expected - 1) < 0.02}] \
        [expr {abs([dict get $values write_through_ns] / $through_expected - 1) < 0.02}]
} -result {0 {} 0 1 1}

# ---------------- Window at the pins ----------------

# readback_window_data: waveforms of clk rising at each edge and wd0
# toggling at each change, as 10 ps ramps, in wrdata's form
proc readback_window_data {name edges changes} {
    set events {}
    foreach edge $edges {
        lappend events [list $edge clk]
    }
    foreach change $changes {
        lappend events [list $change wd0]
    }
    set level [dict create clk 0.0 wd0 0.0]
    set rows [list [list 0.0 0.0 0.0]]
    foreach event [lsort -real -index 0 $events] {
        lassign $event time node
        set start [expr {$time - 0.005}]
        lappend rows [list $start [dict get $level clk] [dict get $level wd0]]
        if {$node eq "clk"} {
            dict set level clk 1.8
        } else {
            dict set level wd0 [expr {[dict get $level wd0] > 0.9 ? 0.0 : 1.8}]
        }
        lappend rows [list [expr {$time + 0.005}] [dict get $level clk] [dict get $level wd0]]
        if {$node eq "clk"} {
            lappend rows [list [expr {$time + 2.0}] 1.8 [dict get $level wd0]]
            dict set level clk 0.0
            lappend rows [list [expr {$time + 2.01}] 0.0 [dict get $level wd0]]
        }
    }
    lappend rows [list 100.0 [dict get $level clk] [dict get $level wd0]]
    set lines [list [format " %-16s%-16s%-16s" time v(clk) v(wd0)]]
    foreach row [lsort -real -index 0 $rows] {
        lassign $row time clk wd0
        lappend lines [format " %.8e %.8e %.8e" [expr {$time * 1e-9}] $clk $wd0]
    }
    set path [file join $::readback_scratch $name.dat]
    set channel [open $path w]
    puts $channel [join $lines \n]
    close $channel
    return $path
}

proc readback_window {path part} {
    set data [readback::read_data $path]
    format %.3f [lindex [dict get [readback::window data 1.8] $part] 0]
}

proc readback_window_check {path} {
    set data [readback::read_data $path]
    readback::check_window [readback::window data 1.8]
}

test readback-window-hold-inside "a change 0.399 ns after the clock edge keeps the hold" -body {
    readback_window_check [readback_window_data hold_inside {10.0} {10.399}]
} -result {}

test readback-window-hold-past "a change 0.403 ns after the clock edge is a looser hold and fails" -body {
    readback_window_check [readback_window_data hold_past {10.0} {10.403}]
} -returnCodes error -result "the bench kept wd0 0.403 ns from the clk edge at 10.000 ns,\
    a hold looser than the specification's 0.4 ns"

test readback-window-setup-inside "a change 0.999 ns before the clock edge keeps the setup" -body {
    readback_window_check [readback_window_data setup_inside {10.0} {9.001}]
} -result {}

test readback-window-setup-past "a change 1.003 ns before the clock edge is a looser setup and fails" -body {
    readback_window_check [readback_window_data setup_past {10.0} {8.997}]
} -returnCodes error -result "the bench kept wd0 1.003 ns from the clk edge at 10.000 ns,\
    a setup looser than the specification's 1.0 ns"

test readback-window-loosest-last "the loosest hold is found when it comes last" -body {
    readback_window [readback_window_data loosest_last {10.0 20.0} {10.20 20.35}] hold
} -result 0.350

test readback-window-loosest-first "the loosest hold is found when it comes first" -body {
    readback_window [readback_window_data loosest_first {10.0 20.0} {10.35 20.20}] hold
} -result 0.350

test readback-window-figures "the window's figures are given when asked" -body {
    set data [readback::read_data [readback_window_data printed {10.0} {9.2 10.3}]]
    readback::report [readback::measure {} data 1.8 {setup_at_pins_ns hold_at_pins_ns}]
} -result {{setup_at_pins_ns = 0.8000} {hold_at_pins_ns = 0.3000}}

test readback-window-no-clock "waveforms whose clk never rises fail" -body {
    readback_window_check [readback_window_data no_clock {} {9.2}]
} -returnCodes error -match glob -result "*clk never rises through vdd/2"

# ---------------- Energy and leakage ----------------

# readback_leakage_lines: the operating point lines of a deck's control block
proc readback_leakage_lines {deck} {
    set text [readback_read $deck]
    set start [string first "\nlet leakage_nw = " $text]
    set stop [string first "print leakage_nw\n" $text]
    if {$start < 0 || $stop < 0} {
        error "readback_leakage_lines: $deck has no leakage lines"
    }
    string range $text $start [expr {$stop + [string length "print leakage_nw\n"] - 1}]
}

proc stimulus_read_deck {} {
    readback_read [file join $::root macro benches macro_readback.sp]
}

# readback_supply_data: waveforms of the three supplies' currents at the
# given times, in wrdata's form
proc readback_supply_data {name times vpwr vdrv vfree} {
    set lines [list [format " %-16s%-16s%-16s%-16s" time i(vpwr) i(vdrv) i(vfree)]]
    foreach time $times power $vpwr driver $vdrv free $vfree {
        lappend lines [format " %.8e %.8e %.8e %.8e" [expr {$time * 1e-9}] $power $driver $free]
    }
    set path [file join $::readback_scratch $name.dat]
    set channel [open $path w]
    puts $channel [join $lines \n]
    close $channel
    return $path
}

# readback_supply: one supply figure of a window list on some data
proc readback_supply {figure window_lines data_file} {
    set samples [file join $::readback_scratch $figure.samples]
    set channel [open $samples w]
    puts $channel [join $window_lines \n]
    close $channel
    set data [readback::read_data $data_file]
    set windows [readback::read_windows $samples]
    format %.4f [readback::supply_figure $figure $windows data 1.8]
}

# The current of vpwr ramps from 0 to 1 mA over 1 ns, holds for 1 ns
# and ramps back over 1 ns. From 0.5 to 3.5 ns it carries 0.375, 1.0
# and 0.5 mA ns, 1.875 pC in all.
test readback-integral-hand "the trapezoid integral cut inside segments agrees with the hand value" -body {
    format %.6f [readback::integral {0 1 2 3 4} {0 1e-3 1e-3 0 0} 0.5 3.5]
} -result 0.001875

test readback-energy-hand "vpwr and vdrv count, vfree is taken away, and the count divides" -body {
    set path [readback_supply_data hand {0 1 2 3 4} {0 -1e-3 -1e-3 0 0} {0 -1e-3 -1e-3 0 0} \
        {0 -5e-4 -5e-4 0 0}]
    list [readback_supply write_pj {"energy write 0.5 3.5 1"} $path] \
         [readback_supply read_pj  {"energy read 0.5 3.5 3"} $path]
} -result {5.0625 1.6875}

test readback-energy-inside "a window that ends on the last time point is measured" -body {
    set path [readback_supply_data end {0 1 2} {0 -1e-3 -1e-3} {0 0 0} {0 0 0}]
    readback_supply idle_pj {"energy idle 1 2 1"} $path
} -result 1.8000

test readback-energy-outside "a window 1 ps past the last time point fails" -body {
    set path [readback_supply_data end {0 1 2} {0 -1e-3 -1e-3} {0 0 0} {0 0 0}]
    readback_supply idle_pj {"energy idle 1 2.001 1"} $path
} -returnCodes error -match glob -result "*outside the data*"

test readback-energy-zero "an energy of zero fails" -body {
    set path [readback_supply_data zero {0 1 2} {0 0 0} {0 0 0} {0 0 0}]
    readback_supply idle_pj {"energy idle 0 2 1"} $path
} -returnCodes error -match glob -result "*idle_pj comes out 0, not above zero"

test readback-energy-negative "an energy that vfree outweighs fails" -body {
    set path [readback_supply_data negative {0 1 2} {0 -1e-4 0} {0 0 0} {0 -2e-4 0}]
    readback_supply write_pj {"energy write 0 2 1"} $path
} -returnCodes error -match glob -result "*write_pj comes out -*, not above zero"

test readback-energy-no-window "an energy asked without its window fails" -body {
    set path [readback_supply_data end {0 1 2} {0 -1e-3 -1e-3} {0 0 0} {0 0 0}]
    readback_supply read_pj {"energy write 0 2 1"} $path
} -returnCodes error -result "read_pj: the sample list has no energy window 'read'"

test readback-energy-no-column "waveforms without vfree's current fail" -body {
    set path [file join $readback_scratch no_free.dat]
    set channel [open $path w]
    puts $channel " time            i(vpwr)         i(vdrv)\n 0.00000000e+00 -1.00000000e-03  0.00000000e+00\n 2.00000000e-09 -1.00000000e-03  0.00000000e+00"
    close $channel
    readback_supply write_pj {"energy write 0 2 1"} $path
} -returnCodes error -match glob -result "*no column i(vfree)"

test readback-window-garbled "window lines with a field short, times reversed, a count of 0 or an unknown name fail" -body {
    set path [readback_supply_data end {0 1 2} {0 -1e-3 -1e-3} {0 0 0} {0 0 0}]
    lmap line {"energy write 0 2" "energy write 2 1 1" "energy write 0 2 0" "energy store 0 2 1"
               "energy write 0 2 1\nenergy write 0 1 1"} {
        list [catch {readback_supply write_pj [list $line] $path} message] \
            [regexp {fields where|is not before|is not a whole number|is not one of|a second energy} $message]
    }
} -result {{1 1} {1 1} {1 1} {1 1} {1 1}}

test readback-window-in-samples "a garbled window line fails the sample list as well" -body {
    set path [readback_variant readback_energy.samples garbled_window.samples \
        {"energy   idle      15.000    20.000  1" "energy   idle      15.000    20.000"}]
    catch {readback::read_samples $path} message
    set message
} -match glob -result "*4 fields where a supply window has 5"

# ngspice runs readback_energy.sp, whose supplies each charge one
# capacitor, C V squared in all. Halving, doubling or a wrong sign of
# one supply lands far outside 1%. Its first point prints the leakage
# with the macro deck's own lines.
test readback-energy-ngspice "energies and leakage agree with C V squared and V squared over R within 1%" -body {
    set folder [file join $readback_scratch energy]
    file mkdir $folder
    file copy -force [readback_case readback_energy.sp] $folder
    set channel [open [file join $folder .spiceinit] w]
    puts $channel "set num_threads=1"
    close $channel
    exec sh -c "cd '$folder' && exec env OMP_NUM_THREADS=1 ngspice -b readback_energy.sp > run.log 2>&1"
    lassign [readback_run [readback_case readback_energy.samples] [file join $folder readback_energy.dat] \
        {errors write_pj read_pj}] status output message
    set values [dict create {*}[string map {= ""} $output]]
    set printed [regexp -line -inline {^leakage_nw = (\S+)$} [readback_read [file join $folder run.log]]]
    set deck [stimulus_read_deck]
    list $status $message [dict get $values errors] \
        [expr {abs([dict get $values write_pj] / 0.4212 - 1) < 0.01}] \
        [expr {abs([dict get $values read_pj] / 0.2106 - 1) < 0.01}] \
        [expr {abs([lindex $printed 1] / 3.24 - 1) < 0.01}] \
        [expr {[string first [readback_leakage_lines [readback_case readback_energy.sp]] $deck] >= 0}]
} -result {0 {} 0 1 1 1 1}

cleanupTests
