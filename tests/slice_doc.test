# ----------------------------------------------------------------------
# slice_doc.test  The slice's page of figures and refused input
# ----------------------------------------------------------------------

package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root doc slice.tcl]
set slice_doc_cases   [file join $root tests cases]
set slice_doc_limits  [file join $root signoff macro.limits.toml]
set slice_doc_scratch [file join $root build tests slice_doc]
file delete -force $slice_doc_scratch
file mkdir $slice_doc_scratch

# slice_doc_case: a values file from lines, in the scratch folder
proc slice_doc_case {name lines} {
    set path [file join $::slice_doc_scratch $name.csv]
    set channel [open $path w]
    puts -nonewline $channel "[join $lines \n]\n"
    close $channel
    return $path
}

proc slice_doc_clean {} {
    set channel [open [file join $::slice_doc_cases slice_values_clean.csv]]
    set lines [split [string trimright [read $channel] \n] \n]
    close $channel
    return $lines
}

proc slice_doc_page {values} {
    slice::page [slice::read_values $values] [slice::read_limits $::slice_doc_limits] "case run"
}

# ---------------- Figures ----------------

test slice_doc-limits "the locked limits give each row its maximum and corners" -body {
    set limits [slice::read_limits $slice_doc_limits]
    list [dict get $limits slice_access max] [dict get $limits slice_write_through max] \
        [dict get $limits fault_readback_errors corners]
} -result {3.0 4.0 tt_025C_1v80}

test slice_doc-at-limit "a value equal to the maximum is met" -body {
    string match "*- 3.0000 (met)*" [slice_doc_page [file join $slice_doc_cases slice_values_clean.csv]]
} -result 1

test slice_doc-past-limit "a value just past the maximum is unmet" -body {
    string match "*- 4.0005 (unmet)*" [slice_doc_page [file join $slice_doc_cases slice_values_clean.csv]]
} -result 1

test slice_doc-count "an error count that is not whole fails" -body {
    set lines [lreplace [slice_doc_clean] 1 1 slice_readback_errors,tt_025C_1v80,0.5,,layout]
    slice_doc_page [slice_doc_case fraction $lines]
} -returnCodes error -result "count 0.5 is not a whole number"

test slice_doc-corners "the first-pass row is given at tt alone" -body {
    set page [slice_doc_page [file join $slice_doc_cases slice_values_clean.csv]]
    regexp {Read-back errors, first pass\n     - 0 \(met\)\n     - not specified\n     - not specified} $page
} -result 1

test slice_doc-run "the page names its run" -body {
    string match "*from the run\n'case run'.*" [slice_doc_page [file join $slice_doc_cases slice_values_clean.csv]]
} -result 1

test slice_doc-committed "the committed page is the generator's on the run's values" -body {
    set channel [open [file join $root doc slice.rst]]
    set committed [read $channel]
    close $channel
    if {![regexp {from the run\n'([^']+)'} $committed -> run]} {
        error "doc/slice.rst names no run"
    }
    set out [file join $slice_doc_scratch slice.rst]
    slice::main [list [file join $root tests fixtures macro_values.csv] $slice_doc_limits $out $run]
    set channel [open $out]
    set made [read $channel]
    close $channel
    expr {$made eq $committed}
} -result 1

# ---------------- Refused input ----------------

test slice_doc-missing-corner "a row without a value at one of its corners fails" -body {
    slice_doc_page [slice_doc_case missing [lsearch -all -inline -not [slice_doc_clean] slice_access,ff*]]
} -returnCodes error -result "row slice_access has no value at ff_n40C_1v95"

test slice_doc-garbled "a value that is not a number fails" -body {
    set lines [lreplace [slice_doc_clean] 4 4 slice_access,tt_025C_1v80,1.2.5,ns,layout]
    slice_doc_page [slice_doc_case garbled $lines]
} -returnCodes error -match glob -result "*line 5: value '1.2.5' is not a number"

test slice_doc-fields "a line of the wrong length fails" -body {
    set lines [lreplace [slice_doc_clean] 4 4 slice_access,tt_025C_1v80,1.25,ns]
    slice_doc_page [slice_doc_case short $lines]
} -returnCodes error -match glob -result "*line 5 has 4 fields, not 5"

test slice_doc-schematic "a value measured on a schematic fails" -body {
    set lines [lreplace [slice_doc_clean] 4 4 slice_access,tt_025C_1v80,1.25,ns,schematic]
    slice_doc_page [slice_doc_case schematic $lines]
} -returnCodes error -match glob -result "*measured on the schematic, not the layout"

test slice_doc-twice "a row given twice at one corner fails" -body {
    slice_doc_page [slice_doc_case twice [linsert [slice_doc_clean] 5 slice_access,tt_025C_1v80,1.3,ns,layout]]
} -returnCodes error -match glob -result "*slice_access at tt_025C_1v80 appears twice"

test slice_doc-header "a file without the header fails" -body {
    slice_doc_page [slice_doc_case header [lrange [slice_doc_clean] 1 end]]
} -returnCodes error -match glob -result "*line 1 is not the header*"

test slice_doc-absent "a missing file fails" -body {
    slice_doc_page [file join $slice_doc_scratch absent.csv]
} -returnCodes error -match glob -result "*absent.csv: no such file"

test slice_doc-unnamed "a run without a name is refused and writes nothing" -body {
    set out [file join $slice_doc_scratch unnamed.rst]
    list [catch {slice::main [list [file join $slice_doc_cases slice_values_clean.csv] \
        $slice_doc_limits $out " "]} message] $message [file exists $out]
} -result {1 {the run is not named} 0}

cleanupTests
