# ----------------------------------------------------------------------
# stimulus.test  Read-back stimulus, its benches and the slice model
# ----------------------------------------------------------------------

package require tcltest
namespace import ::tcltest::*

set stimulus_root    [file dirname [file dirname [file normalize [info script]]]]
set stimulus_scratch [file join $stimulus_root build tests stimulus]
file delete -force $stimulus_scratch
file mkdir $stimulus_scratch
source [file join $stimulus_root macro stimulus.tcl]
source [file join $stimulus_root macro model.tcl]

set stimulus_slice [stimulus::bench slice_readback]
set stimulus_fault [stimulus::bench fault_readback]
set stimulus_macro [stimulus::bench macro_readback]

# ---------------- Helpers ----------------

proc stimulus_read {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

proc stimulus_run {args} {
    list [catch {exec tclsh [file join $::stimulus_root macro stimulus.tcl] {*}$args 2>@1} output] $output
}

# stimulus_expected: the level of each write input for a set of values,
# worked out apart from the generator's own procedure
proc stimulus_expected {values bits} {
    set levels [list we [dict get $values we]]
    foreach bit {0 1 2 3} {
        lappend levels wa$bit [expr {[dict get $values wa] / (1 << $bit) % 2}]
    }
    set word [dict get $values wd]
    for {set bit 0} {$bit < $bits} {incr bit} {
        lappend levels wd$bit [string index $word [expr {$bits - 1 - $bit}]]
    }
    return $levels
}

# stimulus_mismatches: nodes whose level at time differs from values
proc stimulus_mismatches {waves values bits time} {
    set wrong {}
    foreach {node level} [stimulus_expected $values $bits] {
        if {[stimulus::level $waves $node $time] != $level} {
            lappend wrong "$node at [format %.3f $time]"
        }
    }
    return $wrong
}

# stimulus_edges: mismatches 1 ps either side of one cycle's window and
# poison edges, against the poison before it; each node that changes
# does so at the edge plus its skew for the direction and part
proc stimulus_edges {waves cycle before bits} {
    set edge  [dict get $cycle edge]
    set wrong {}
    set earlier [stimulus_expected $before $bits]
    set window  [stimulus_expected [dict get $cycle window] $bits]
    set poison  [stimulus_expected [dict get $cycle poison] $bits]
    foreach {node level} $window {
        set open [expr {$edge - 1.0}]
        if {$level != [dict get $earlier $node]} {
            set open [expr {$open + [stimulus::skew $node $level window]}]
        }
        set close [expr {$edge + 0.4}]
        if {[dict get $poison $node] != $level} {
            set close [expr {$close + [stimulus::skew $node [dict get $poison $node] poison]}]
        }
        foreach {time want} [list [expr {$open - 0.001}] [dict get $earlier $node] \
                                  [expr {$open + 0.001}] $level \
                                  [expr {$close - 0.001}] $level \
                                  [expr {$close + 0.001}] [dict get $poison $node]] {
            if {[stimulus::level $waves $node $time] != $want} {
                lappend wrong "$node at [format %.3f $time]"
            }
        }
    }
    return $wrong
}

# stimulus_find: the first cycle of a kind whose poison has a mode, and
# the poison of the cycle before it
proc stimulus_find {sequence kind mode} {
    set before ""
    foreach cycle [dict get $sequence cycles] {
        if {[dict get $cycle kind] eq $kind && [dict get $cycle poison mode] eq $mode} {
            return [list $cycle $before]
        }
        set before [dict get $cycle poison]
    }
    error "no $kind cycle with poison $mode"
}

proc stimulus_ra {waves time} {
    set word 0
    foreach bit {0 1 2 3} {
        incr word [expr {[stimulus::level $waves ra$bit $time] << $bit}]
    }
    return $word
}

# stimulus_pass_reads: {word sample_time} of each read of a pass
proc stimulus_pass_reads {sequence pass} {
    set index [lsearch -exact [dict get $sequence passes] $pass]
    set reads [lmap sample [dict get $sequence samples] {
        if {[dict get $sample kind] ne "read"} continue
        list [dict get $sample word] [dict get $sample time]
    }]
    lrange $reads [expr {16 * $index}] [expr {16 * $index + 15}]
}

# ---------------- Committed files and command ----------------

test stimulus-committed "the committed decks and sample lists are the generator's output now" -body {
    set folder [file join $stimulus_scratch committed]
    stimulus::write $folder
    lmap name {slice_readback.sp slice_readback.samples fault_readback.sp fault_readback.samples
               macro_readback.sp macro_readback.samples} {
        expr {[stimulus_read [file join $folder $name]] eq
              [stimulus_read [file join $stimulus_root macro benches $name]]}
    }
} -result {1 1 1 1 1 1}

test stimulus-command "the command writes every bench's two files" -body {
    set folder [file join $stimulus_scratch command]
    lassign [stimulus_run $folder] status output
    list $status [llength [split $output \n]] [lsort [glob -tails -directory $folder *]]
} -result {0 6 {fault_readback.samples fault_readback.sp macro_readback.samples macro_readback.sp slice_readback.samples slice_readback.sp}}

test stimulus-banners "each file opens with a ruled banner naming its generator and the remake" -body {
    lmap name {slice_readback.sp slice_readback.samples fault_readback.sp fault_readback.samples
               macro_readback.sp macro_readback.samples} {
        set lines [split [stimulus_read [file join $stimulus_root macro benches $name]] \n]
        set mark  [string index [lindex $lines 0] 0]
        expr {[regexp "^\\$mark -{70}$" [lindex $lines 0]]
              && [string match "$mark $name  *" [lindex $lines 1]]
              && [lindex $lines 2] eq [lindex $lines 0]
              && [string match "*macro/stimulus.tcl*" [lindex $lines 3]]
              && [lindex $lines 4] eq "$mark remake with tclsh macro/stimulus.tcl macro/benches; do not edit"}
    }
} -result {1 1 1 1 1 1}

# ---------------- Word order ----------------

test stimulus-order-repeat "the same seed gives the same orders, another seed others" -body {
    set first  [stimulus::orders 2718 5]
    set again  [stimulus::orders 2718 5]
    set other  [stimulus::orders 2719 5]
    set words  {0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15}
    set whole  [lmap order $first {expr {[lsort -integer $order] eq $words}}]
    list [expr {$first eq $again}] [expr {$first ne $other}] [expr {[lindex $first 0] ne [lindex $other 0]}] $whole
} -result {1 1 1 {1 1 1 1 1}}

test stimulus-order-rand "Tcl's rand() plays no part in the order" -body {
    expr {srand(1)}
    set first [stimulus::orders 2718 2]
    expr {srand(99)}
    set rand [expr {rand()}]
    set second [stimulus::orders 2718 2]
    expr {$first eq $second}
} -result 1

test stimulus-order-passes "pass 0 of the fault bench has the slice bench's order" -body {
    set slice [lmap cycle [dict get $stimulus_slice cycles] {
        if {[dict get $cycle kind] ne "write" || [dict get $cycle pass] != 0} continue
        dict get $cycle target
    }]
    set fault [lmap cycle [dict get $stimulus_fault cycles] {
        if {[dict get $cycle kind] ne "write"} continue
        dict get $cycle target
    }]
    list [expr {$slice eq $fault}] [expr {$slice eq [lindex [stimulus::orders 2718 1] 0]}]
} -result {1 1}

# ---------------- Clock, cycles and samples ----------------

test stimulus-cycles "lead-in, then 16 writes and 7 reads a pass, 10 ns apart from 5 ns" -body {
    set result {}
    foreach sequence [list $stimulus_slice $stimulus_fault] {
        set kinds  [lmap cycle [dict get $sequence cycles] {dict get $cycle kind}]
        set edges  [lmap cycle [dict get $sequence cycles] {dict get $cycle edge}]
        set spaced 1
        set number 0
        foreach edge $edges {
            if {abs($edge - (5.0 + 10.0 * $number)) > 1e-9} {
                set spaced 0
            }
            incr number
        }
        set lead [lrange [dict get $sequence cycles] 0 1]
        lappend result [llength $kinds] [lsearch -all $kinds lead] $spaced \
            [lmap cycle $lead {list [dict get $cycle window we] [dict get $cycle poison mode] [dict get $cycle poison we]}] \
            [dict get $sequence stop] [lrange $kinds 2 19]
    }
    return $result
} -result {117 {0 1} 1 {{0 none 0} {0 none 0}} 1175.0 {write write write write write write write write write write write write write write write write read read}\
           25 {0 1} 1 {{0 none 0} {0 none 0}} 255.0 {write write write write write write write write write write write write write write write write read read}}

test stimulus-clock "CLK starts low, rises at each edge and falls 5 ns later" -body {
    set waves [stimulus::waves $stimulus_fault]
    set wrong {}
    foreach cycle [dict get $stimulus_fault cycles] {
        set edge [dict get $cycle edge]
        foreach {time level} [list [expr {$edge - 0.001}] 0 [expr {$edge + 0.001}] 1 \
                                   [expr {$edge + 4.999}] 1 [expr {$edge + 5.001}] 0] {
            if {[stimulus::level $waves clk $time] != $level} {
                lappend wrong $time
            }
        }
    }
    list [stimulus::level $waves clk 0] [llength [lindex [dict get $waves clk] 1]] $wrong
} -result {0 50 {}}

test stimulus-sample-count "each pass samples 16 writes through and 16 reads" -body {
    lmap sequence [list $stimulus_slice $stimulus_fault] {
        set kinds [lmap sample [dict get $sequence samples] {dict get $sample kind}]
        list [llength [lsearch -all $kinds write]] [llength [lsearch -all $kinds read]]
    }
} -result {{80 80} {16 16}}

test stimulus-samples "each sample reads the word at RA, written earlier in its pass, at its time" -body {
    set wrong {}
    foreach sequence [list $stimulus_slice $stimulus_fault] {
        set waves [stimulus::waves $sequence]
        set written {}
        foreach cycle [dict get $sequence cycles] {
            if {[dict get $cycle kind] eq "write"} {
                dict set written [dict get $cycle edge] [dict get $cycle target]
            }
        }
        foreach sample [dict get $sequence samples] {
            dict with sample {}
            if {[stimulus_ra $waves $time] != $word} {
                lappend wrong "$time RA"
            }
            if {$kind eq "write"} {
                if {abs($time - $reference_time - 4.0) > 1e-9 || $reference ne "clk"
                        || ![dict exists $written $reference_time]
                        || [dict get $written $reference_time] != $word
                        || [stimulus_ra $waves [expr {$reference_time - 1.0 + 0.001}]] != $word} {
                    lappend wrong "$time write"
                }
            } else {
                set moved [lmap bit {0 1 2 3} {
                    if {[stimulus::level $waves ra$bit [expr {$reference_time - 0.001}]]
                        == [stimulus::level $waves ra$bit [expr {$reference_time + 0.001}]]} continue
                    set bit ra$bit
                }]
                if {abs($time - $reference_time - 3.0) > 1e-9 || $reference ne [join $moved ,]} {
                    lappend wrong "$time read"
                }
            }
            if {![regexp {^[01]$} $expected] || ![regexp {^([01]|-)$} $before]} {
                lappend wrong "$time values"
            }
        }
    }
    return $wrong
} -result {}

test stimulus-before "before is the expected RD just before the reference event" -body {
    set wrong {}
    foreach sequence [list $stimulus_slice $stimulus_fault] {
        set known [dict create]
        set ra ""
        foreach sample [dict get $sequence samples] {
            dict with sample {}
            set from [expr {$kind eq "write" ? $word : $ra}]
            set want [expr {[dict exists $known $from] ? [dict get $known $from] : "-"}]
            if {$before ne $want} {
                lappend wrong $time
            }
            dict set known $word $expected
            set ra $word
        }
    }
    return $wrong
} -result {}

test stimulus-ra-apart "no RA step falls within 0.5 ns of a CLK, window or poison edge" -body {
    set near {}
    foreach sequence [list $stimulus_slice $stimulus_fault] {
        set edges {}
        foreach cycle [dict get $sequence cycles] {
            set edge [dict get $cycle edge]
            lappend edges [expr {$edge - 1.0}] $edge [expr {$edge + 0.4}] [expr {$edge + 5.0}]
        }
        foreach step [lrange [dict get $sequence steps] 1 end] {
            set time [lindex $step 0]
            foreach edge $edges {
                if {abs($time - $edge) < 0.5 - 1e-9} {
                    lappend near $time
                }
            }
        }
    }
    return $near
} -result {}

# ---------------- Window and poison ----------------

test stimulus-window-write "a write cycle's inputs 1 ps either side of its window, each poison mode" -body {
    set waves [stimulus::waves $stimulus_slice]
    lmap mode {victim hold enable} {
        lassign [stimulus_find $stimulus_slice write $mode] cycle before
        list $mode [dict get $cycle edge] [stimulus_edges $waves $cycle $before 1]
    }
} -result {{victim 55.0 {}} {hold 25.0 {}} {enable 45.0 {}}}

test stimulus-window-read "a read cycle's inputs 1 ps either side of its window, victim and none" -body {
    set waves [stimulus::waves $stimulus_slice]
    lmap mode {victim none} {
        lassign [stimulus_find $stimulus_slice read $mode] cycle before
        list $mode [dict get $cycle edge] [stimulus_edges $waves $cycle $before 1]
    }
} -result {{victim 185.0 {}} {none 245.0 {}}}

test stimulus-window-values "the window carries the write, and each poison mode its values" -body {
    lassign [stimulus_find $stimulus_slice write victim] victim
    lassign [stimulus_find $stimulus_slice write hold] hold
    lassign [stimulus_find $stimulus_slice write enable] enable
    lassign [stimulus_find $stimulus_slice read none] none
    set stored [dict create]
    foreach sample [dict get $stimulus_slice samples] {
        if {[dict get $sample kind] eq "write" && [dict get $sample reference_time] < [dict get $victim edge]} {
            dict set stored [dict get $sample word] [dict get $sample expected]
        }
    }
    set v [dict get $victim poison victim]
    list \
        [expr {[dict get $victim window] eq [dict create we 1 wa [dict get $victim target] wd [dict get $victim data]]}] \
        [list [dict get $victim poison we] [expr {[dict get $victim poison wa] == $v}] \
              [expr {[dict get $victim poison wd] ne [dict get $stored $v]}]] \
        [list [dict get $hold poison we] [expr {[dict get $hold poison wa] == [dict get $hold target]}] \
              [expr {[dict get $hold poison wd] ne [dict get $hold data]}]] \
        [list [dict get $enable poison we] [expr {[dict get $enable poison wa] == [dict get $enable target]}] \
              [expr {[dict get $enable poison wd] ne [dict get $enable data]}]] \
        [list [dict get $none window we] [dict get $none poison we] \
              [expr {[dict get $none poison wa] == [dict get $none window wa]}]]
} -result {1 {1 1 1} {1 1 1} {0 1 1} {0 0 1}}

test stimulus-window-every "every cycle of both benches, 1 ps either side of its window and poison edges" -body {
    set wrong {}
    foreach sequence [list $stimulus_slice $stimulus_fault] {
        set waves  [stimulus::waves $sequence]
        set before [dict create we 0 wa 0 wd 0]
        foreach cycle [dict get $sequence cycles] {
            lappend wrong {*}[stimulus_edges $waves $cycle $before 1]
            set before [dict get $cycle poison]
        }
    }
    return $wrong
} -result {}

test stimulus-modes "write k takes victim, hold, enable by k mod 3, hold where no victim qualifies" -body {
    set wrong {}
    set fallbacks 0
    foreach cycle [dict get $stimulus_slice cycles] {
        if {[dict get $cycle kind] ne "write"} continue
        set mode [dict get $cycle poison mode]
        set want [lindex {victim hold enable} [expr {[dict get $cycle slot] % 3}]]
        if {$want eq "victim" && $mode eq "hold"} {
            incr fallbacks
        } elseif {$mode ne $want} {
            lappend wrong [dict get $cycle index]
        }
    }
    list $wrong [expr {$fallbacks > 0}]
} -result {{} 1}

test stimulus-fallback "a fallback to hold happens only where no earlier word holds the complement" -body {
    set wrong {}
    foreach cycle [dict get $stimulus_slice cycles] {
        if {[dict get $cycle kind] ne "write"} {
            continue
        }
        if {[dict get $cycle slot] == 0} {
            set stored [dict create]
        }
        if {[dict get $cycle slot] % 3 == 0 && [dict get $cycle poison mode] eq "hold"} {
            dict for {word data} $stored {
                if {$data ne [dict get $cycle data]} {
                    lappend wrong [dict get $cycle index]
                }
            }
        }
        dict set stored [dict get $cycle target] [dict get $cycle data]
    }
    return $wrong
} -result {}

# ---------------- Victims ----------------

test stimulus-victims-write "a write's victim was written earlier in the pass with the other bit, and is read before it is rewritten" -body {
    set wrong {}
    set count 0
    foreach sequence [list $stimulus_slice $stimulus_fault] {
        set cycles [dict get $sequence cycles]
        foreach cycle $cycles {
            if {[dict get $cycle kind] ne "write"} continue
            if {[dict get $cycle slot] == 0} {
                set stored [dict create]
            }
            dict set stored [dict get $cycle target] [dict get $cycle data]
            if {[dict get $cycle poison mode] ne "victim"} continue
            incr count
            set victim [dict get $cycle poison victim]
            set pass   [dict get $cycle pass]
            if {$victim == [dict get $cycle target] || ![dict exists $stored $victim]
                    || [dict get $stored $victim] eq [dict get $cycle data]} {
                lappend wrong "[dict get $cycle index] rule"
            }
            set next_write ""
            foreach later $cycles {
                if {[dict get $later kind] eq "write" && [dict get $later edge] > [dict get $cycle edge]
                        && [dict get $later target] == $victim} {
                    set next_write [dict get $later edge]
                    break
                }
            }
            set read_at ""
            foreach read [stimulus_pass_reads $sequence $pass] {
                if {[lindex $read 0] == $victim} {
                    set read_at [lindex $read 1]
                }
            }
            if {$read_at eq "" || $read_at < [dict get $cycle edge]
                    || ($next_write ne "" && $read_at > $next_write)} {
                lappend wrong "[dict get $cycle index] read"
            }
        }
    }
    list $wrong [expr {$count > 0}]
} -result {{} 1}

test stimulus-victims-read "a read's victim is sampled 6.0 ns or more after its edge in the same read part" -body {
    set wrong {}
    set found {}
    foreach sequence [list $stimulus_slice $stimulus_fault] {
        set count 0
        foreach cycle [dict get $sequence cycles] {
            if {[dict get $cycle kind] ne "read"} continue
            set reads [stimulus_pass_reads $sequence [dict get $cycle pass]]
            set late  [lmap read $reads {
                if {[lindex $read 1] < [dict get $cycle edge] + 6.0} continue
                lindex $read 0
            }]
            set mode [dict get $cycle poison mode]
            if {$mode eq "victim"} {
                incr count
                if {[dict get $cycle poison victim] ni $late} {
                    lappend wrong [dict get $cycle index]
                }
            } elseif {$mode ne "none" || [llength $late] > 0} {
                lappend wrong [dict get $cycle index]
            }
        }
        lappend found $count
    }
    list $wrong $found
} -result {{} {30 6}}

test stimulus-victim-limit "a read sample exactly 6.0 ns after the edge qualifies, one 1 ps earlier does not" -body {
    list [stimulus::read_candidates {{3 106.0} {5 105.999} {7 110.0}} 100.0] \
         [stimulus::read_candidates {{7 110.0} {5 105.999} {3 106.0}} 100.0]
} -result {{3 7} {7 3}}

test stimulus-victim-pick "the word used least often is taken in either order, the first on a tie" -body {
    list [stimulus::pick {3 7} {3 2 7 1}] [stimulus::pick {7 3} {3 2 7 1}] \
         [stimulus::pick {3 7} {3 1 7 2}] [stimulus::pick {7 3} {3 1 7 2}] \
         [stimulus::pick {3 7} {}] [stimulus::pick {7 3} {}] [stimulus::pick {} {}]
} -result {7 7 3 3 3 7 {}}

test stimulus-pending-cases "hold and enable poisons meet both data values" -body {
    set held    {}
    set enabled {}
    set after   ""
    foreach cycle [dict get $stimulus_slice cycles] {
        if {[dict get $cycle kind] eq "write"} {
            if {$after eq "enable"} {
                lappend enabled [dict get $cycle data]
            }
            if {[dict get $cycle poison mode] eq "hold"} {
                lappend held [dict get $cycle data]
            }
        }
        set after [dict get $cycle poison mode]
    }
    list [lsort -unique $held] [lsort -unique $enabled]
} -result {{0 1} {0 1}}

# ---------------- Behavioural model ----------------

test stimulus-model-clean "the clean model reads every sample right on both benches" -body {
    list [slice_model::count $stimulus_slice clean] [slice_model::count $stimulus_fault clean]
} -result {{errors 0 unknown 0 samples 160} {errors 0 unknown 0 samples 32}}

foreach stimulus_variant {bypass swap} {
    foreach {stimulus_bench stimulus_sequence} [list slice_readback $stimulus_slice fault_readback $stimulus_fault] {
        test stimulus-model-$stimulus_variant-$stimulus_bench "the $stimulus_variant fault gives errors on $stimulus_bench" -body {
            set counts [slice_model::count $stimulus_sequence $stimulus_variant]
            puts [outputChannel] "stimulus: $stimulus_variant on $stimulus_bench, [dict get $counts errors]\
                errors and [dict get $counts unknown] unknown of [dict get $counts samples] samples"
            expr {[dict get $counts errors] > 0}
        } -result 1
    }
}

# Design review finding 5: each fault was caught for some seeds only.
test stimulus-model-seeds "both faults give errors on pass 0 alone for seeds 1 to 20" -body {
    set missed {}
    for {set seed 1} {$seed <= 20} {incr seed} {
        set sequence [stimulus::bench fault_readback $seed]
        foreach variant {bypass swap} {
            if {[dict get [slice_model::count $sequence $variant] errors] == 0} {
                lappend missed "$variant $seed"
            }
        }
    }
    return $missed
} -result {}

test stimulus-model-swap-reads "the swap model reads word 5 at address 4 and word 4 at 5" -body {
    set clean [slice_model::run $stimulus_fault clean]
    set swap  [slice_model::run $stimulus_fault swap]
    set words {}
    foreach sample [dict get $stimulus_fault samples] a $clean b $swap {
        if {[dict get $sample kind] eq "read" && $a ne $b} {
            lappend words [dict get $sample word]
        }
    }
    lsort -integer $words
} -result {4 5}

test stimulus-model-bypass-victims "the bypass model spoils each victim of pass 0 and nothing else" -body {
    set victims [lsort -integer -unique [lmap cycle [dict get $stimulus_fault cycles] {
        if {[dict get $cycle poison mode] ne "victim"} continue
        dict get $cycle poison victim
    }]]
    set spoiled {}
    foreach sample [dict get $stimulus_fault samples] value [slice_model::run $stimulus_fault bypass] {
        if {$value ne [dict get $sample expected]} {
            lappend spoiled [dict get $sample word]
        }
    }
    expr {[lsort -integer -unique $spoiled] eq $victims}
} -result 1

# ---------------- Decks ----------------

test stimulus-deck-form "the deck's supplies, drivers, slice, load, run and wrdata" -body {
    set text  [stimulus_read [file join $stimulus_root macro benches slice_readback.sp]]
    set lines [split $text \n]
    set drivers [regexp -all -inline -line {^Xdrv_(\S+)\s+in_(\S+)\s+0 0 vdrv vdrv\s+(\S+)\s+sky130_fd_sc_hd__buf_2$} $text]
    set driven  [lmap {- a b c} $drivers {expr {$a eq $b && $b eq $c ? $a : "?"}}]
    list \
        [string match "* ---*" [lindex $lines 0]] \
        $driven \
        [regexp -line {^Xslice clk we wa0 wa1 wa2 wa3 wd0 ra0 ra1 ra2 ra3 rd0 vpwr 0 sumac_lf__rf16x1$} $text] \
        [regexp -line {^Vpwr\s+vpwr\s+0 \{vdd\}$} $text] [regexp -line {^Vdrv\s+vdrv\s+0 \{vdd\}$} $text] \
        [regexp -line {^Crd0\s+rd0\s+0 10f$} $text] \
        [regexp -line {^\.tran 200p 1175\.000n 0 200p$} $text] \
        [regexp -line {^wrdata slice_readback\.dat v\(clk\) v\(we\) v\(wa0\) v\(wa1\) v\(wa2\) v\(wa3\) v\(wd0\) v\(ra0\) v\(ra1\) v\(ra2\) v\(ra3\) v\(rd0\)$} $text] \
        [regexp -line -nocase {^\s*\.(temp|option|options|lib|include|inc)\M} $text] \
        [regexp {\[} [join [lsearch -all -inline -not -regexp $lines {^\*}] \n]]
} -result {1 {clk we wa0 wa1 wa2 wa3 wd0 ra0 ra1 ra2 ra3} 1 1 1 1 1 1 0 0}

test stimulus-deck-ramps "each PWL ramps 100 ps between 0 and {vdd}, centred on the stimulus times" -body {
    set wrong {}
    foreach {name sequence} [list slice_readback $stimulus_slice fault_readback $stimulus_fault] {
        set text  [string map [list "\n+" " "] [stimulus_read [file join $stimulus_root macro benches $name.sp]]]
        set waves [stimulus::waves $sequence]
        set sources 0
        foreach {- node body} [regexp -all -inline -line {^V\S+\s+in_(\S+)\s+0 PWL\((.*)\)\s*$} $text] {
            incr sources
            set points [string map {n "" "{vdd}" vdd} $body]
            lassign [dict get $waves $node] level changes
            if {[lrange $points 0 1] ne [list 0 [expr {$level ? "vdd" : 0}]]} {
                lappend wrong "$node start"
            }
            set centres {}
            set last 0
            foreach {t1 v1 t2 v2} [lrange $points 2 end] {
                if {$t1 <= $last || abs($t2 - $t1 - 0.1) > 1e-6 || $v1 eq $v2 || $v1 ni {0 vdd} || $v2 ni {0 vdd}} {
                    lappend wrong "$node $t1"
                }
                set last $t2
                lappend centres [list [format %.3f [expr {($t1 + $t2) / 2}]] [expr {$v2 eq "vdd"}]]
            }
            set wanted [lmap change $changes {list [format %.3f [lindex $change 0]] [lindex $change 1]}]
            if {$centres ne $wanted} {
                lappend wrong "$node centres"
            }
        }
        lappend wrong $sources
    }
    return $wrong
} -result {11 11}

test stimulus-sample-list "each sample line has seven columns that read back as the sequence's samples" -body {
    set result {}
    foreach {name sequence} [list slice_readback $stimulus_slice fault_readback $stimulus_fault] {
        set rows {}
        foreach line [split [stimulus_read [file join $stimulus_root macro benches $name.samples]] \n] {
            if {[regexp {^\s*(#|$)} $line]} continue
            lappend rows $line
        }
        set same [expr {[llength $rows] == [llength [dict get $sequence samples]]}]
        foreach row $rows sample [dict get $sequence samples] {
            dict with sample {}
            if {[llength $row] != 7 || [lindex $row 0] ne $kind || abs([lindex $row 1] - $time) > 1e-6
                    || abs([lindex $row 2] - $reference_time) > 1e-6 || [lindex $row 3] ne $reference
                    || [lindex $row 4] != $word || [lindex $row 5] ne $before || [lindex $row 6] ne $expected} {
                set same 0
            }
        }
        lappend result [llength $rows] $same
    }
    return $result
} -result {160 1 32 1}

# The slice_readback deck simulates 1175 ns, so the suite runs the
# fault_readback deck from the same generator, which simulates 255 ns.
test stimulus-standin-run "the fault deck runs in ngspice on a stand-in slice and its wrdata holds the stimulus" -body {
    set folder [file join $stimulus_scratch standin]
    file mkdir $folder
    set kit_file [file join $env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd spice sky130_fd_sc_hd.spice]
    set models   [file join $env(PDK_ROOT) sky130A libs.tech combined sky130.lib.spice]
    set kit {}
    set keep 0
    foreach line [split [stimulus_read $kit_file] \n] {
        if {[regexp {^\.subckt (sky130_fd_sc_hd__buf_2|sky130_fd_sc_hd__inv_1) } $line]} {
            set keep 1
        }
        if {$keep} {
            lappend kit $line
        }
        if {$keep && [string match ".ends*" $line]} {
            set keep 0
        }
    }
    set deck  [split [stimulus_read [file join $stimulus_root macro benches fault_readback.sp]] \n]
    set channel [open [file join $folder deck.sp] w]
    puts $channel [join [list [lindex $deck 0] ".lib \"$models\" tt" [join $kit \n] \
        ".include \"[file join $stimulus_root tests cases sumac_lf__rf16x1_standin.spice]\"" \
        {*}[lrange $deck 1 end] ".param vdd=1.8"] \n]
    close $channel
    set channel [open [file join $folder .spiceinit] w]
    puts $channel "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\nset norefvalue\nset numdgt=10"
    close $channel
    set start [clock milliseconds]
    exec sh -c "cd '$folder' && exec env OMP_NUM_THREADS=1 ngspice -b deck.sp > run.log 2>&1"
    puts [outputChannel] "stimulus: fault_readback on the stand-in ran in\
        [format %.1f [expr {([clock milliseconds] - $start) / 1000.0}]] s"
    set log [stimulus_read [file join $folder run.log]]
    if {[regexp -line {^.*(Error|error:|Warning).*$} $log found]} {
        error "ngspice: $found"
    }
    set rows [split [string trimright [stimulus_read [file join $folder fault_readback.dat]]] \n]
    set header [string trimright [lindex $rows 0]]
    set names  [list time v(clk) v(we) v(wa0) v(wa1) v(wa2) v(wa3) v(wd0) v(ra0) v(ra1) v(ra2) v(ra3) v(rd0)]
    set layout [string repeat " %-17s" [llength $names]]

    # levels at each read sample and inside each window and poison
    set checks {}
    foreach sample [dict get $stimulus_fault samples] {
        if {[dict get $sample kind] eq "read"} {
            lappend checks [dict get $sample time] v(rd0) [expr {[dict get $sample word] & 1}]
        }
    }
    foreach cycle [dict get $stimulus_fault cycles] {
        foreach {offset part} {-0.3 window 2.0 poison} {
            foreach {node level} [stimulus_expected [dict get $cycle $part] 1] {
                lappend checks [expr {[dict get $cycle edge] + $offset}] v($node) $level
            }
        }
    }
    set checks [lsort -real -index 0 [lmap {time node level} $checks {list $time $node $level}]]
    set wrong {}
    set row 1
    foreach check $checks {
        lassign $check time node level
        while {[lindex $rows $row 0] * 1e9 < $time} {
            incr row
        }
        set volts [lindex $rows $row [lsearch -exact $names $node]]
        if {($volts > 0.9) != $level} {
            lappend wrong "$node at $time"
        }
    }
    list [expr {$header eq [string trimright [format $layout {*}$names]]}] \
        [expr {abs([lindex $rows end 0] - 255e-9) < 1e-12}] [llength $checks] $wrong
} -result {1 1 316 {}}

# ---------------- Refused input ----------------

test stimulus-unknown-bench "an unknown bench name fails naming the benches" -body {
    stimulus::bench rom_readback
} -returnCodes error -result "stimulus: unknown bench 'rom_readback', one of slice_readback, fault_readback, macro_readback"

test stimulus-bits-zero "bits 0 fails" -body {
    stimulus::sequence 0 {0} 2718
} -returnCodes error -result "stimulus: bits '0' is not a whole number from 1 to 16"

test stimulus-bits-past "bits 17, one past the macro's width, fails" -body {
    stimulus::sequence 17 {0} 2718
} -returnCodes error -result "stimulus: bits '17' is not a whole number from 1 to 16"

test stimulus-seed-word "a seed that is not a number fails" -body {
    stimulus::bench slice_readback seven
} -returnCodes error -result "stimulus: seed 'seven' is not a whole number from 1 to 4294967295"

test stimulus-seed-limits "seeds 0 and 2^32 fail, 1 and 2^32-1 pass" -body {
    list [catch {stimulus::orders 0 1}] [catch {stimulus::orders 4294967296 1}] \
         [catch {stimulus::orders 1 1}] [catch {stimulus::orders 4294967295 1}]
} -result {1 1 0 0}

test stimulus-passes-garbled "passes out of order, past pass 5 or empty fail" -body {
    lmap passes {{1 0} {6} {} {0 x}} {
        catch {stimulus::sequence 1 $passes 2718}
    }
} -result {1 1 1 1}

test stimulus-sequence-garbled "a deck, sample list, waves or model of no sequence fails" -body {
    list [catch {stimulus::deck slice_readback {bits 1}} one] $one \
         [catch {stimulus::sample_list fault_readback "\{"} two] $two \
         [catch {stimulus::waves {}} three] $three \
         [catch {slice_model::run {cycles {}} clean} four] $four
} -result {1 {stimulus: the sequence has no seed} 1 {stimulus: the sequence is not a dictionary} 1 {stimulus: the sequence has no bits} 1 {stimulus: the sequence has no bits}}

test stimulus-deck-bench "a deck for an unknown bench fails" -body {
    stimulus::deck nope $stimulus_fault
} -returnCodes error -result "stimulus: unknown bench 'nope', one of slice_readback, fault_readback, macro_readback"

test stimulus-model-variant "an unknown model variant fails" -body {
    slice_model::run $stimulus_fault stuck
} -returnCodes error -result "slice_model: unknown variant 'stuck', one of clean, bypass, swap"

test stimulus-folder-unwritable "a folder that cannot be made fails, as library and as command" -body {
    set blocker [file join $stimulus_scratch blocker]
    set channel [open $blocker w]
    close $channel
    list [catch {stimulus::write [file join $blocker benches]} message] [string match "stimulus: cannot make the folder*" $message] \
         {*}[lmap {status output} [stimulus_run [file join $blocker benches]] {
             list $status [string match "stimulus.tcl: cannot make the folder*" $output]
         }]
} -result {1 1 {1 1}}

test stimulus-command-usage "the command without a folder fails with its usage" -body {
    stimulus_run
} -match glob -result {1 {usage: tclsh macro/stimulus.tcl FOLDER*}}

# ---------------- Full macro's bench ----------------

test stimulus-word-pass "pass 5 words are distinct, each bit column holds eight of each value, and complements pair up" -body {
    set words [lmap address {0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15} {stimulus::data 5 $address 16}]
    set ones {}
    for {set bit 0} {$bit < 16} {incr bit} {
        lappend ones [llength [lsearch -all [lmap word $words {string index $word $bit}] 1]]
    }
    set paired [lmap address {0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15} {
        expr {[stimulus::complement [lindex $words $address]] eq [lindex $words [expr {$address ^ 15}]]}
    }]
    list [llength [lsort -unique $words]] [lsort -unique $ones] [lsort -unique $paired] [lindex $words 0] [lindex $words 6]
} -result {16 8 1 1111101001010000 1001110000110110}

# word 6 in nibbles from the top: 6^15, 6^10, 6^5, 6^0 = 9, 12, 3, 6
test stimulus-word-pass-hand "word 6 of pass 5 is 6 through the masks 15, 10, 5 and 0" -body {
    format %04X [scan [stimulus::data 5 6 16] %b]
} -result 9C36

test stimulus-energy-windows "idle 4, read 8 and write 8 windows abut, the write one holds its last fall and ends the run" -body {
    set windows [dict get $stimulus_macro windows]
    set lengths [lmap window $windows {format %.3f [expr {[lindex $window 2] - [lindex $window 1]}]}]
    set abut [expr {[lindex $windows 0 2] == [lindex $windows 1 1] && [lindex $windows 1 2] == [lindex $windows 2 1]}]
    set last [lindex [dict get $stimulus_macro cycles] end]
    list [lmap window $windows {lindex $window 0}] [lmap window $windows {lindex $window 3}] $lengths $abut \
        [format %.3f [expr {[lindex $windows 2 2] - [dict get $last edge]}]] \
        [format %.3f [expr {[dict get $stimulus_macro stop] - [lindex $windows 2 2]}]]
} -result {{idle read write} {4 8 8} {40.000 80.000 90.000} 1 10.200 0.000}

# stimulus_rises: the CLK rising edges of a sequence's waves within [from, to)
proc stimulus_rises {waves from to} {
    lmap change [lindex [dict get $waves clk] 1] {
        lassign $change time level
        if {!$level || $time < $from || $time >= $to} continue
        set time
    }
}

test stimulus-energy-edges "each energy window holds one CLK rise an operation, none after the last write" -body {
    set waves [stimulus::waves $stimulus_macro]
    set counts [lmap window [dict get $stimulus_macro windows] {
        llength [stimulus_rises $waves [lindex $window 1] [lindex $window 2]]
    }]
    set last [dict get [lindex [dict get $stimulus_macro cycles] end] edge]
    list $counts [llength [stimulus_rises $waves [expr {$last + 0.001}] 1e9]]
} -result {{4 8 8} 0}

test stimulus-energy-changes "in the energy windows every input changes 0.4 to 0.7 ns after a rising edge" -body {
    set waves [stimulus::waves $stimulus_macro]
    set windows [lrange [dict get $stimulus_macro windows] 0 2]
    set from [lindex $windows 0 1]
    set to   [lindex $windows end 2]
    set rises [stimulus_rises $waves [expr {$from - 10}] $to]
    set wrong {}
    set count 0
    dict for {node wave} $waves {
        if {$node eq "clk"} continue
        foreach change [lindex $wave 1] {
            set time [lindex $change 0]
            if {$time < $from || $time >= $to} continue
            incr count
            set last [tcl::mathfunc::max {*}[lmap rise $rises {expr {$rise <= $time ? $rise : -1e9}}]]
            set after [expr {$time - $last}]
            if {$after < 0.4 - 1e-9 || $after > 0.7} {
                lappend wrong "$node [format %.3f $time]"
            }
        }
    }
    list [expr {$count > 40}] $wrong
} -result {1 {}}

test stimulus-energy-reads "each energy read moves RA, is sampled 3.0 ns after, and expects what the word holds" -body {
    set reads [lrange [lmap sample [dict get $stimulus_macro samples] {
        if {[dict get $sample kind] ne "read"} continue
        set sample
    }] end-7 end]
    set model [lrange [slice_model::run $stimulus_macro clean] end-7 end]
    list [llength $reads] \
        [lsort -unique [lmap sample $reads {expr {[dict get $sample reference] ne "-"}}]] \
        [lsort -unique [lmap sample $reads {format %.3f [expr {[dict get $sample time] - [dict get $sample reference_time]}]}]] \
        [expr {$model eq [lmap sample $reads {dict get $sample expected}]}]
} -result {8 1 3.000 1}

test stimulus-energy-draws "the draws repeat for a seed, differ for another, and reads never repeat an address" -body {
    set first [stimulus::draws 2718 16 3]
    set again [stimulus::draws 2718 16 3]
    set other [stimulus::draws 2719 16 3]
    set previous 3
    set repeats 0
    foreach address [dict get $first reads] {
        incr repeats [expr {$address == $previous}]
        set previous $address
    }
    set widths [lsort -unique [lmap write [dict get $first writes] {string length [lindex $write 1]}]]
    list [expr {$first eq $again}] [expr {$first ne $other}] $repeats $widths \
        [llength [dict get $first reads]] [llength [dict get $first writes]]
} -result {1 1 0 16 8 8}

test stimulus-energy-writes "the energy writes carry WE high and their own address and data at their edge" -body {
    set waves [stimulus::waves $stimulus_macro]
    set wrong {}
    foreach cycle [dict get $stimulus_macro cycles] {
        if {[dict get $cycle pass] ne "energy" || [dict get $cycle kind] ne "write"} continue
        set edge [dict get $cycle edge]
        set word ""
        for {set bit 15} {$bit >= 0} {incr bit -1} {
            append word [stimulus::level $waves wd$bit $edge]
        }
        set address 0
        foreach bit {0 1 2 3} {
            incr address [expr {[stimulus::level $waves wa$bit $edge] << $bit}]
        }
        if {[stimulus::level $waves we $edge] != 1 || $address != [dict get $cycle target]
            || $word ne [dict get $cycle data]} {
            lappend wrong [dict get $cycle index]
        }
    }
    return $wrong
} -result {}

test stimulus-model-macro "the clean model reads every sample of the macro's bench right" -body {
    slice_model::count $stimulus_macro clean
} -result {errors 0 unknown 0 samples 40}

test stimulus-macro-deck "the macro's deck has the unloaded drivers, gmin, the supply currents and the checked leakage" -body {
    set text [stimulus_read [file join $stimulus_root macro benches macro_readback.sp]]
    set free [regexp -all -line {^Xfree_(\S+)\s+in_\1\s+0 0 vfree vfree free_\1\s+sky130_fd_sc_hd__buf_2$} $text]
    set drivers [regexp -all -line {^Xdrv_(\S+)\s+in_\1\s+0 0 vdrv vdrv\s+\1\s+sky130_fd_sc_hd__buf_2$} $text]
    list $free $drivers [regexp -line {^Vfree\s+vfree\s+0 \{vdd\}$} $text] \
        [regexp -line {^\.option gmin=1e-15$} $text] [regexp -line {i\(vpwr\) i\(vdrv\) i\(vfree\)$} $text] \
        [regexp {gmin} [stimulus_read [file join $stimulus_root macro benches slice_readback.sp]]] \
        [regexp {\nprint state_errors checked\nif \(state_errors eq 0\) & \(checked eq 256\)\nlet leakage_nw = -i\(vpwr\)\[0\] \* v\(vpwr\)\[0\] \* 1e9\nprint leakage_nw\nend\n\.endc} $text] \
        [regexp -line {^op$} $text] [regexp -line {^\.nodeset } $text]
} -result {26 26 1 1 1 0 1 0 0}

# Word 1 is written twice among the energy writes, last with
# 1000011110100101, so its bit 15 rests high and bit 1 low.
test stimulus-initial-state "each latch starts at its word's final data on both nodes, each wordline pair off" -body {
    set lines [stimulus::initial_state $stimulus_macro]
    list [llength $lines] [lsearch -inline $lines "*stored_1_15)*"] [lsearch -inline $lines "*stored_1_1)*"] \
        [lsearch -inline $lines "*word_clock_7)*"]
} -result {272 {.ic v(xslice.stored_1_15)={vdd} v(xslice.xlatch_1_15_s)=0} {.ic v(xslice.stored_1_1)=0 v(xslice.xlatch_1_1_s)={vdd}} {.ic v(xslice.word_clock_7)=0 v(xslice.word_clock_n_7)={vdd}}}

test stimulus-initial-state-unknown "a word left unknown at the end fails" -body {
    set sequence $stimulus_macro
    dict set sequence stored 4 [string repeat - 16]
    stimulus::initial_state $sequence
} -returnCodes error -result "stimulus: word 4 bit 0 is not known at the end"

test stimulus-state-check "a high bit counts when low and a low bit when high, at both ends" -body {
    set lines [stimulus::leakage_lines $stimulus_macro]
    list [llength $lines] [lsearch -inline $lines "*state_errors + (v(xslice.stored_1_15)*"] \
        [lsearch -inline $lines "*state_errors + (v(xslice.stored_1_1)*"] [lindex $lines end-3]
} -result {521 {let state_errors = state_errors + (v(xslice.stored_1_15)[0] lt half) + (v(xslice.stored_1_15)[last] lt half)} {let state_errors = state_errors + (v(xslice.stored_1_1)[0] gt half) + (v(xslice.stored_1_1)[last] gt half)} {if (state_errors eq 0) & (checked eq 256)}}

# stimulus_state_run: ngspice on a stand-in of the slice whose storage
# nodes sit at the levels of a one-bit sequence, words 0 to 15 from
# bit 0 of the macro's final data, with the given node moved to level,
# and the leakage lines of that sequence; a node of skip has no source
proc stimulus_state_run {moved level {skip ""}} {
    global stimulus_macro
    set sequence $stimulus_macro
    dict set sequence bits 1
    set sources {}
    foreach item [stimulus::final_data $sequence] {
        lassign $item word bit data
        if {"stored_${word}_0" eq $skip} {
            continue
        }
        set volts [expr {"stored_${word}_0" eq $moved ? $level : ($data ? 1.8 : 0)}]
        lappend sources "v$word stored_${word}_0 0 $volts"
    }
    set deck [join [list "* state check case" ".subckt standin vpwr" {*}$sources \
        "rload vpwr 0 1meg" ".ends" "vpwr vpwr 0 1.8" "xslice vpwr standin" \
        ".control" "tran 1n 2n" {*}[stimulus::leakage_lines $sequence] ".endc" ".end"] \n]
    set path [file join $::stimulus_scratch state_check.sp]
    set channel [open $path w]
    puts $channel $deck
    close $channel
    set output [exec ngspice -b $path 2>@1]
    lmap pattern {{state_errors = \S+} {checked = \S+} {leakage_nw = \S+}} {
        lindex [regexp -inline $pattern $output] 0
    }
}

# In the macro's final data bit 0 of word 1 is 1 and of word 2 is 0.
# Half the supply is 0.9 V, and each moved node lies 1 mV to one side.
test stimulus-state-check-right "every node on its side of half the supply gives the leakage" -body {
    list [lindex [stimulus::final_data $stimulus_macro] 16] [lindex [stimulus::final_data $stimulus_macro] 32] \
        [stimulus_state_run stored_1_0 0.901] [stimulus_state_run stored_2_0 0.899]
} -result {{1 0 1} {2 0 0} {{state_errors = 0.000000e+00} {checked = 1.600000e+01} {leakage_nw = 3.240000e+03}} {{state_errors = 0.000000e+00} {checked = 1.600000e+01} {leakage_nw = 3.240000e+03}}}

test stimulus-state-check-high-wrong "a high node 1 mV under half the supply withholds the leakage" -body {
    stimulus_state_run stored_1_0 0.899
} -result {{state_errors = 2.000000e+00} {checked = 1.600000e+01} {}}

test stimulus-state-check-low-wrong "a low node 1 mV over half the supply withholds the leakage" -body {
    stimulus_state_run stored_2_0 0.901
} -result {{state_errors = 2.000000e+00} {checked = 1.600000e+01} {}}

test stimulus-state-check-missing "a storage node that ngspice cannot read withholds the leakage" -body {
    stimulus_state_run "" 0 stored_5_0
} -result {{state_errors = 0.000000e+00} {checked = 1.500000e+01} {}}

cleanupTests
