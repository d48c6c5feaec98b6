# ----------------------------------------------------------------------
# macro_model.test  Register file models and their bus specify blocks
# ----------------------------------------------------------------------
#
# The committed models are compiled and run through the bench
# tests/cases/macro_bench.v. Their specify blocks come from a case
# Liberty in the macro's shape, tests/cases/sumac_lf__rf16x16__case_tt.lib,
# written into scratch copies of the models.

package require tcltest
namespace import ::tcltest::*

namespace eval macro_model {
    variable root      [file dirname [file dirname [file normalize [info script]]]]
    variable generator [file join $root cells specify.tcl]
    variable cases     [file join $root tests cases]
    variable scratch   [file join $root build tests macro_model]
    variable case_tt   [file join $cases sumac_lf__rf16x16__case_tt.lib]
    variable macro     [file join $root macro sumac_lf__rf16x16.v]
    variable slice     [file join $root macro sumac_lf__rf16x1.v]
}
file delete -force $macro_model::scratch
file mkdir $macro_model::scratch

if {[auto_execok iverilog] eq "" || [auto_execok vvp] eq ""} {
    error "macro_model.test: iverilog and vvp must be on PATH"
}

# ---------------- Helpers ----------------

proc macro_model::slurp {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

proc macro_model::spit {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

# generate: run the specify generator, its status and output
proc macro_model::generate {liberty args} {
    variable generator
    list [catch {exec tclsh $generator $liberty {*}$args 2>@1} output] $output
}

# model: a fresh copy of a model in the scratch folder
proc macro_model::model {source name} {
    variable scratch
    set target [file join $scratch $name]
    file copy -force $source $target
    return $target
}

# derived: the case Liberty with text replaced, in the scratch folder
proc macro_model::derived {name mapping} {
    variable scratch
    variable case_tt
    spit [file join $scratch $name] [string map $mapping [slurp $case_tt]]
}

# statements: the specify statements of a model, comments and spacing dropped
proc macro_model::statements {path} {
    set found {}
    set inside 0
    foreach line [split [slurp $path] "\n"] {
        set code [string trim [regsub {//.*$} $line ""]]
        if {$code eq "specify"} {
            set inside 1
        } elseif {$code eq "endspecify"} {
            set inside 0
        } elseif {$inside && $code ne ""} {
            lappend found [regsub -all {\s+} $code " "]
        }
    }
    return $found
}

# compile: iverilog's status and whether it printed an error
proc macro_model::compile {target args} {
    set status [catch {exec iverilog -gspecify -o $target {*}$args 2>@1} output]
    list $status [regexp -nocase {error} $output]
}

# bench: the bench's result lines on a model of a design and width;
# iverilog's notes on vector path delays are dropped
proc macro_model::bench {model design bits} {
    variable scratch
    variable cases
    set vvp [file join $scratch $design.vvp]
    exec iverilog -gspecify -DDESIGN=$design -DBITS=$bits -o $vvp $model [file join $cases macro_bench.v] 2>@1
    set found {}
    foreach line [split [exec vvp -n $vvp 2>@1] "\n"] {
        if {[regexp {^(unknown|errors|read|write) } $line]} {
            lappend found $line
        }
    }
    return $found
}

# fails: the generator's status, whether its message matches, and
# whether the model stayed as it was
proc macro_model::fails {liberty model expected} {
    set before [slurp $model]
    lassign [generate $liberty $model] status output
    list $status [expr {[string first $expected $output] >= 0}] [expr {[slurp $model] eq $before}]
}

# ---------------- Committed models ----------------

test macro-model-compiles "both committed models compile, with and without power pins" -body {
    set results {}
    foreach model [list $macro_model::macro $macro_model::slice] {
        set target [file join $macro_model::scratch [file rootname [file tail $model]].vvp]
        lappend results [macro_model::compile $target $model] [macro_model::compile $target -DUSE_POWER_PINS $model]
    }
    return $results
} -result {{0 0} {0 0} {0 0} {0 0}}

# Words power up unknown, every written word reads back and the cycle
# with WE low writes nothing. RD follows RA and CLK by the delays of the
# committed block, the tt Liberty's cell_rise at its middle grid point,
# 1.6654 ns from RA and 1.9678 ns from CLK.
test macro-model-behaves "the macro writes and reads back all 16 words with its Liberty's delays" -body {
    macro_model::bench $macro_model::macro sumac_lf__rf16x16 16
} -result {{unknown 1} {errors 0} {read 1.665} {write 1.968}}

test macro-model-slice-behaves "the slice writes and reads back all 16 words of its bit" -body {
    macro_model::bench $macro_model::slice sumac_lf__rf16x1 1
} -result {{unknown 1} {errors 0} {read 0.000} {write 0.000}}

# ---------------- Specify block from the case Liberty ----------------

set macro_model::generated [macro_model::model $macro_model::macro sumac_lf__rf16x16.v]
lassign [macro_model::generate $macro_model::case_tt $macro_model::generated] \
    macro_model::status macro_model::output

# The WE setup's fall constraint is the greater, the WD setup's rise
# constraint, the WA hold's rise and the WD hold's fall.
test macro-specify-statements "bus paths, the write-through path and the bus checks" -body {
    list $macro_model::status [macro_model::statements $macro_model::generated]
} -result [list 0 [list \
    {(RA *> RD) = (1.1440, 1.2440);} \
    {(posedge CLK *> (RD : WD)) = (2.5440, 2.6440);} \
    {$setuphold(posedge CLK, WE, 0.7220, 0.3820);} \
    {$setuphold(posedge CLK, WA, 0.3120, 0.3520);} \
    {$setuphold(posedge CLK, WD, 0.4220, 0.3920);} \
    {$width(posedge CLK, 1.2000);} \
    {$width(negedge CLK, 1.3000);}]]

# iverilog takes the delay of bit 0 for every bit of a vector path, so
# the bench times events whose bit 0 rises, which take cell_rise.
test macro-specify-delays "RD follows RA after 1.144 ns and CLK after 2.544 ns" -body {
    macro_model::bench $macro_model::generated sumac_lf__rf16x16 16
} -result {{unknown 1} {errors 0} {read 1.144} {write 2.544}}

test macro-specify-again "a second run replaces the block and changes nothing" -body {
    set before [macro_model::slurp $macro_model::generated]
    lassign [macro_model::generate $macro_model::case_tt $macro_model::generated] status
    list $status [expr {[macro_model::slurp $macro_model::generated] eq $before}]
} -result {0 1}

# The slice's WD is as wide as WE, and the bus is taken before the pin.
test macro-specify-slice "the slice's write-through takes its one-bit bus WD as data" -body {
    set liberty [macro_model::derived slice.lib {
        {cell ("sumac_lf__rf16x16")} {cell ("sumac_lf__rf16x1")}
        {bit_width : 16} {bit_width : 1} {bit_from : 15} {bit_from : 0}}]
    set model [macro_model::model $macro_model::slice sumac_lf__rf16x1.v]
    lassign [macro_model::generate $liberty $model] status
    list $status [lrange [macro_model::statements $model] 0 1] [macro_model::bench $model sumac_lf__rf16x1 1]
} -result {0 {{(RA *> RD) = (1.1440, 1.2440);} {(posedge CLK => (RD : WD)) = (2.5440, 2.6440);}} {{unknown 1} {errors 0} {read 1.144} {write 2.544}}}

test macro-specify-parallel "an arc between buses of one width is parallel, from related_bus_pins full" -body {
    set parallel [macro_model::derived parallel.lib {{related_pin : "RA"} {related_pin : "WD"}}]
    set full [macro_model::derived full.lib {{related_pin : "RA"} {related_bus_pins : "WD"}}]
    set results {}
    foreach liberty [list $parallel $full] {
        set model [macro_model::model $macro_model::macro [file rootname [file tail $liberty]].v]
        lassign [macro_model::generate $liberty $model] status
        lappend results $status [lindex [macro_model::statements $model] 0]
    }
    return $results
} -result {0 {(WD => RD) = (1.1440, 1.2440);} 0 {(WD *> RD) = (1.1440, 1.2440);}}

test macro-specify-bit "a pin group of one bit in a bus gives its own path from the same bit of WD" -body {
    set liberty [macro_model::derived bit.lib [list \
        "            timing () \{\n                related_pin : \"CLK\";\n                timing_type : \"rising_edge\";" \
        "            pin (\"RD\[15\]\") \{\n            timing () \{\n                related_pin : \"CLK\";\n                timing_type : \"rising_edge\";" \
        "        \}\n    \}\n\}" "        \}\n        \}\n    \}\n\}"]]
    set model [macro_model::model $macro_model::macro bit.v]
    lassign [macro_model::generate $liberty $model] status output
    list $status [lindex [macro_model::statements $model] 1]
} -result {0 {(posedge CLK => (RD[15] : WD[15])) = (2.5440, 2.6440);}}

# ---------------- Input that must fail ----------------

test macro-fail-missing-liberty "a missing Liberty fails and leaves the model alone" -body {
    macro_model::fails [file join $macro_model::cases nothere.lib] \
        [macro_model::model $macro_model::macro missing.v] "nothere.lib: no such file"
} -result {1 1 1}

test macro-fail-garbled-liberty "a Liberty whose group does not close fails" -body {
    set liberty [macro_model::spit [file join $macro_model::scratch garbled.lib] \
        [string range [macro_model::slurp $macro_model::case_tt] 0 end-3]]
    macro_model::fails $liberty [macro_model::model $macro_model::macro garbled.v] "is not closed by the end of the file"
} -result {1 1 1}

test macro-fail-bus-type "a bus whose type the library lacks fails" -body {
    macro_model::fails [macro_model::derived type.lib {{bus_type : "address_4";} {bus_type : "address_5";}}] \
        [macro_model::model $macro_model::macro type.v] "bus_type 'address_5' has 0 type groups in the library"
} -result {1 1 1}

test macro-fail-bit-width "a bit_width one past the bits it spans fails" -body {
    macro_model::fails [macro_model::derived width.lib {{bit_width : 16} {bit_width : 17}}] \
        [macro_model::model $macro_model::macro width.v] "bit_width 17 does not span bit 15 to bit 0"
} -result {1 1 1}

test macro-fail-bit-range "a pin group one bit past its bus fails" -body {
    set liberty [macro_model::derived range.lib [list \
        "            timing () \{\n                related_pin : \"CLK\";\n                timing_type : \"rising_edge\";" \
        "            pin (\"RD\[16\]\") \{\n            timing () \{\n                related_pin : \"CLK\";\n                timing_type : \"rising_edge\";" \
        "        \}\n    \}\n\}" "        \}\n        \}\n    \}\n\}"]]
    macro_model::fails $liberty [macro_model::model $macro_model::macro range.v] \
        "bit 16 of 'RD\[16\]' lies outside bus RD, bits 0 to 15"
} -result {1 1 1}

test macro-fail-related "a related pin that is no pin or bus of the cell fails" -body {
    macro_model::fails [macro_model::derived related.lib {{related_pin : "RA"} {related_pin : "RB"}}] \
        [macro_model::model $macro_model::macro related.v] "related pin 'RB' is no pin or bus of the cell"
} -result {1 1 1}

test macro-fail-no-data "a write-through arc with no checked input of RD's width fails" -body {
    macro_model::fails [macro_model::derived nodata.lib {{bus_type : "data_16";
            direction : "input";} {bus_type : "address_4";
            direction : "input";}}] \
        [macro_model::model $macro_model::macro nodata.v] "0 inputs of RD's width have a check to the rising edge of CLK (none)"
} -result {1 1 1}

# With WD a pin, as wide as WE, the write-through's data is undecided.
test macro-fail-two-data "a write-through arc with two checked pins of RD's width fails" -body {
    set liberty [macro_model::derived pins.lib {
        {cell ("sumac_lf__rf16x16")} {cell ("sumac_lf__rf16x1")}
        {bus ("WD")} {pin ("WD")} {bit_width : 16} {bit_width : 1} {bit_from : 15} {bit_from : 0}}]
    macro_model::fails $liberty [macro_model::model $macro_model::slice sumac_lf__rf16x1.v] \
        "2 inputs of RD's width have a check to the rising edge of CLK (WE, WD)"
} -result {1 1 1}

cleanupTests
