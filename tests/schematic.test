# ----------------------------------------------------------------------
# schematic.test  Schematic against extracted netlist in ngspice
# ----------------------------------------------------------------------
#
# Each cell's deck in tests/cases/CELL_schematic.sp runs once on the
# schematic cells/CELL.spice and once on build/extracted/CELL.spice.
# The schematic's delay must be positive and the extracted delay must
# lie from 0.9 up to, not including, 2 times it.

package require tcltest
namespace import ::tcltest::*

set root    [file dirname [file dirname [file normalize [info script]]]]
set scratch [file join $root build tests schematic]
file delete -force $scratch
file mkdir $scratch

namespace eval schematic {
    variable lowest  0.9
    variable highest 2.0
}

# ---------------- Helpers ----------------

# schematic::simulate: one cell's deck on one netlist, its ngspice log
proc schematic::simulate {cell netlist folder} {
    set models [file join $::env(PDK_ROOT) $::env(PDK) libs.tech combined sky130.lib.spice]
    foreach path [list $models $netlist] {
        if {![file exists $path]} {
            error "$cell: no file $path"
        }
    }
    set channel [open [file join $::root tests cases ${cell}_schematic.sp]]
    set text [read $channel]
    close $channel
    file mkdir $folder
    set channel [open [file join $folder deck.sp] w]
    puts $channel [string map [list MODELS $models NETLIST $netlist] $text]
    close $channel
    set channel [open [file join $folder .spiceinit] w]
    puts $channel "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1"
    close $channel
    set log [file join $folder run.log]
    if {[catch {exec sh -c "cd '$folder' && exec env OMP_NUM_THREADS=1 ngspice -b deck.sp > run.log 2>&1"}]} {
        error "$cell: ngspice stopped on $netlist, see $log"
    }
    return $log
}

# schematic::delay: the one delay a log printed, in seconds
proc schematic::delay {log name} {
    if {![file exists $log]} {
        error "$name: no ngspice log $log"
    }
    set channel [open $log]
    set text [read $channel]
    close $channel
    if {[regexp -line {^Error.*$} $text error]} {
        error "$name: ngspice reported '$error'"
    }
    set found [regexp -all -inline -line {^@ delay =(.*)$} $text]
    if {[llength $found] == 0} {
        error "$name: no delay line in $log"
    }
    if {[llength $found] > 2} {
        error "$name: delay printed [expr {[llength $found] / 2}] times in $log"
    }
    # string is double takes nan and inf, so the form is matched instead.
    set value [string trim [lindex $found 1]]
    if {![regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $value]} {
        error "$name: delay '$value' is not a number"
    }
    return [expr {double($value)}]
}

# schematic::compare: the extracted delay against the schematic's
proc schematic::compare {schematic extracted} {
    variable lowest
    variable highest
    if {$schematic <= 0} {
        error "the schematic's delay of $schematic s is not positive"
    }
    set ratio [expr {$extracted / $schematic}]
    if {$ratio < $lowest || $ratio >= $highest} {
        error "the extracted delay is [format %.3f $ratio] times the schematic's,\
               outside $lowest up to $highest"
    }
}

# ---------------- Both netlists of each cell ----------------

foreach {cell path} {
    sumac_lf__latch_1    "D to Q_N"
    sumac_lf__wordgate_4 "CLK to GCLK"
    sumac_lf__readsel_1  "A to Z"
    sumac_lf__writedrv_2 "CLK to Q_N"
} {
    test schematic-delay-$cell "$cell $path, extracted within 0.9 to 2 times the schematic's" -body {
        set log [schematic::simulate $cell [file join $root cells $cell.spice] \
            [file join $scratch $cell schematic]]
        set drawn [schematic::delay $log "$cell schematic"]
        set log [schematic::simulate $cell [file join $root build extracted $cell.spice] \
            [file join $scratch $cell extracted]]
        set extracted [schematic::delay $log "$cell extracted"]
        puts [outputChannel] [format "%s %s %.2f ps on the schematic, %.2f ps extracted, %.3f times" \
            $cell $path [expr {$drawn * 1e12}] [expr {$extracted * 1e12}] [expr {$extracted / $drawn}]]
        schematic::compare $drawn $extracted
    } -result {}
}

# ---------------- Refused output ----------------

# schematic::log: a stub ngspice log in the scratch folder
proc schematic::log {name text} {
    set path [file join $::scratch $name.log]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

test schematic-parse-good "a printed delay is read in seconds" -body {
    schematic::delay [schematic::log good "noise\n@ delay = 1.07137E-10\n"] stub
} -result 1.07137e-10

test schematic-parse-missing "a log with no delay line fails" -body {
    schematic::delay [schematic::log missing "noise\nNo. of Data Rows : 3011\n"] stub
} -returnCodes error -match glob -result "stub: no delay line in *missing.log"

test schematic-parse-garbled "a delay that is not a number fails" -body {
    schematic::delay [schematic::log garbled "@ delay = 1.07.1E-10\n"] stub
} -returnCodes error -result "stub: delay '1.07.1E-10' is not a number"

test schematic-parse-empty "a delay whose measurement failed prints nothing and fails" -body {
    schematic::delay [schematic::log empty "@ delay = \n"] stub
} -returnCodes error -result "stub: delay '' is not a number"

test schematic-parse-nan "a delay of nan fails" -body {
    schematic::delay [schematic::log nan "@ delay = nan\n"] stub
} -returnCodes error -result "stub: delay 'nan' is not a number"

test schematic-parse-twice "a delay printed twice fails" -body {
    schematic::delay [schematic::log twice "@ delay = 1e-10\n@ delay = 2e-10\n"] stub
} -returnCodes error -match glob -result "stub: delay printed 2 times*"

test schematic-parse-error "an ngspice error line fails and is quoted" -body {
    schematic::delay [schematic::log error "Error on line 770 or its substitute:\n@ delay = 1e-10\n"] stub
} -returnCodes error -result "stub: ngspice reported 'Error on line 770 or its substitute:'"

test schematic-parse-absent "an absent log fails" -body {
    schematic::delay [file join $scratch absent.log] stub
} -returnCodes error -match glob -result "stub: no ngspice log *absent.log"

test schematic-nokit "a kit that is not installed has no model library" -setup {
    set saved $env(PDK)
    set env(PDK) nokit
} -body {
    schematic::simulate sumac_lf__latch_1 [file join $root cells sumac_lf__latch_1.spice] \
        [file join $scratch nokit]
} -cleanup {
    set env(PDK) $saved
} -returnCodes error -match glob -result "sumac_lf__latch_1: no file */nokit/libs.tech/combined/sky130.lib.spice"

# ---------------- Ratio limits ----------------

test schematic-ratio-inside "ratios of 0.901 and 1.999 pass" -body {
    schematic::compare 1e-10 0.901e-10
    schematic::compare 1e-10 1.999e-10
} -result {}

test schematic-ratio-high "a ratio just past 2.0 fails" -body {
    schematic::compare 1e-10 2.001e-10
} -returnCodes error -match glob -result "the extracted delay is 2.001 times the schematic's*"

test schematic-ratio-low "a ratio just past 0.9 fails" -body {
    schematic::compare 1e-10 0.899e-10
} -returnCodes error -match glob -result "the extracted delay is 0.899 times the schematic's*"

test schematic-ratio-two "a ratio of exactly 2.0 fails" -body {
    schematic::compare 1e-10 2e-10
} -returnCodes error -match glob -result "the extracted delay is 2.000 times the schematic's*"

test schematic-ratio-zero "a schematic delay of zero fails" -body {
    schematic::compare 0.0 1e-10
} -returnCodes error -result "the schematic's delay of 0.0 s is not positive"

test schematic-ratio-negative "a negative schematic delay fails" -body {
    schematic::compare -1e-10 -1.5e-10
} -returnCodes error -result "the schematic's delay of -1e-10 s is not positive"

cleanupTests
