# ----------------------------------------------------------------------
# stimulus.tcl  Read-back stimulus of the register file benches
# ----------------------------------------------------------------------
#
# Usage: tclsh macro/stimulus.tcl FOLDER
#
# Writes each bench's ngspice deck BENCH.sp and sample list
# BENCH.samples into FOLDER. Sourced, it is the library `stimulus` that
# the tests and the behavioural model in macro/model.tcl use.
#
# Cycles. CLK has a 10 ns period and rises at 5 + 10 c ns, so the deck
# starts with CLK low. Two lead-in cycles hold WE low with no poison.
# Each pass then has 16 write cycles, one per word in the order that
# the seed sets, and 7 read cycles. Word a holds a[0], a[1], a[2], a[3]
# and not a[0] in passes 0 to 4, in every data bit of the word. Pass 5,
# the full macro's, writes a distinct word at every address.
#
# Energy cycles. The full macro's bench follows its pass with one lead
# cycle, 4 idle cycles, 8 reads of random addresses and 8 writes of
# random words to random addresses, drawn from the seed. They carry no
# poison. Each input changes once a cycle, 0.4 ns after the edge before
# its operation's, as from a block of flip-flops, and idle and write
# cycles hold RA. CLK stops low after the last write. An operation's
# supply window runs from
# 0.2 ns after the edge before its own, so that it holds its inputs'
# change and its rising edge, and the falling edge of the cycle before.
# The write window runs on one cycle past the last write, to hold that
# write's falling edge as well, so it holds one falling edge of a read
# cycle more than its eight writes.
#
# Leakage. The transient starts from an operating point with the
# sources at their first values, CLK low and WE low, and the deck
# prints leakage_nw, the power of vpwr in nW at that point. An .ic on
# both nodes of every storage latch holds it at the data that the
# transient leaves, and one on every wordline pair holds the pair off,
# while the solver finds the point. ngspice drops a .nodeset when it
# falls back to gmin stepping, which it does on this circuit, and the
# latches then come to rest at data of the solver's choosing. The deck
# counts each storage node off its data at the start and at the end of
# the transient in state_errors, and prints leakage_nw only when none
# is, so that signoff finds no leakage figure otherwise. A write
# bitline is left free, since its driver's state is the solver's.
#
# Window and poison. WE, WA and WD carry their real value from 1.0 ns
# before an edge to 0.4 ns after it. From then on to the next window
# they carry the poison of that cycle, in one of the modes below. A read
# cycle's window holds WE low and leaves WA and WD as they were.
#
#   victim   WE high, WA a victim word, WD the complement of its word
#   hold     WE high, WA the target, WD the complement of the data
#   enable   WE low, WA the target, WD the complement of the data
#   none     WE low, WA and WD unchanged
#
# Write cycle k of a pass takes victim, hold and enable in turn (k mod
# 3), and hold where no victim qualifies. A write's victim was written
# earlier in the pass with the complement of the data just written. A
# read cycle's victim is a word whose read sample comes 6.0 ns or more
# after the edge, 1.0 ns after CLK falls, in the same read part. A read
# cycle without one has the poison none. Of the words that qualify, the one
# used least often as a victim in the pass is taken, then the one
# written or read first. The seed sets only the word order, through a
# 32-bit xorshift of our own, so Tcl's rand() plays no part.
#
# Pins. The buffers delay CLK more than most write inputs, so each
# write input changes later at its source than its window asks, by a
# skew of the table below for its pin, direction and edge: the least
# that the pin saw at any corner for a poison change, and the greatest
# for a window change. At the pins the hold is then 0.4 ns or less and
# the setup 1.0 ns or less at each corner, and macro/readback.tcl checks
# that on every run. The table holds the skews that the tiled slice of
# commit eba2c3c showed in slice_readback at tt and ss and in
# fault_readback at ff, widened by 10 ps.
#
# Read address. In a pass, RA moves to a write's target 5.5 ns before
# its edge, which is 1.0 ns before the window asks, so that RD has
# settled on the word's old content at the edge. RD is sampled 4.0 ns
# after the edge. In the read part RA steps every 4.0 ns through the
# pass's word order from 5.5 ns after the last write edge, and RD is
# sampled 3.0 ns after each step. No RA step of a pass falls within
# 0.5 ns of a CLK, window or poison edge. An energy read's RA step
# comes with its other inputs, and RD is sampled 3.0 ns after it.
#
# Deck. A sky130_fd_sc_hd__buf_2 on the supply vdrv drives every input,
# from an ideal PWL source between 0 and {vdd} whose 100 ps ramps are
# centred on the stimulus times. ngspice takes the braces inside a PWL,
# and the last .param vdd wins. The design sits on vpwr with 10 fF on
# each RD bit. The full macro's deck adds unloaded copies of the
# drivers on vfree, writes the three supplies' currents as well, and
# runs at gmin 1e-15 S for the leakage, as the cells' operating points.
# The control block writes BENCH.dat with wrdata after
# wr_singlescale and wr_vecnames. ngspice-45 writes one header line of
# the names, time first, then one row per time point. Each field is a
# space and numdgt + 7 characters, a number in %e with numdgt decimals,
# so 18 characters under the numdgt=10 that signoff sets.
#
# Sample list. One line per RD sample, columns kind, time_ns,
# reference_ns, reference, word, before and expected, as
# macro/benches/*.samples state in their header.

namespace eval stimulus {
    variable default_seed  2718

    # times in ns
    variable period        10.0
    variable first_edge    5.0
    variable clock_high    5.0
    variable setup         1.0
    variable hold          0.4

    # skews in ns by pin class, direction and edge, the CLK pin's delay
    # over the write input pin's from its buffer
    variable skews {
        we      {rise {window 0.13 poison 0.03} fall {window 0.12 poison 0.08}}
        wa_low  {rise {window 0.24 poison 0.14} fall {window 0.21 poison 0.12}}
        wa_high {rise {window 0.22 poison 0.06} fall {window 0.20 poison 0.08}}
        wd      {rise {window 0.27 poison 0.17} fall {window 0.23 poison 0.14}}
    }
    variable target_lead   5.5
    variable through       4.0
    variable read_first    5.5
    variable read_step     4.0
    variable read_sample   3.0
    variable victim_after  6.0
    variable ramp          0.1

    # cycles and words
    variable lead_in       2
    variable read_cycles   7
    variable words         16
    variable address_bits  4
    variable passes        6
    variable widest        16
    variable modes         {victim hold enable}

    # masks of the word pass, one a nibble from bit 0 up
    variable masks         {0 5 10 15}

    # energy cycles, times in ns
    variable idle_cycles   4
    variable energy_reads  8
    variable energy_writes 8
    variable change        0.4
    variable window_phase  0.2

    # deck; a largest step of 200 ps moved no RD crossing of the first
    # pass at tt by more than 40 ps from its place with 50 ps, and ran
    # 1.5 times faster
    variable max_step      200p
    variable load          10f
    variable points_a_line 4

    variable benches {
        slice_readback {bits 1  passes {0 1 2 3 4} energy 0 about "the lead-in and all five passes"}
        fault_readback {bits 1  passes {0}         energy 0 about "the lead-in and pass 0 alone"}
        macro_readback {bits 16 passes {5}         energy 1 about "the lead-in, the word pass and the energy cycles"}
    }
}

# ---------------- Input checks ----------------

proc stimulus::check_seed {seed} {
    if {![string is entier -strict $seed] || $seed < 1 || $seed > 0xFFFFFFFF} {
        error "stimulus: seed '$seed' is not a whole number from 1 to 4294967295"
    }
}

proc stimulus::check_bits {bits} {
    variable widest
    if {![string is entier -strict $bits] || $bits < 1 || $bits > $widest} {
        error "stimulus: bits '$bits' is not a whole number from 1 to $widest"
    }
}

proc stimulus::check_passes {list} {
    variable passes
    if {[catch {llength $list} count] || $count == 0} {
        error "stimulus: passes '$list' is not a list of pass numbers"
    }
    set last -1
    foreach pass $list {
        if {![string is entier -strict $pass] || $pass <= $last || $pass >= $passes} {
            error "stimulus: passes '$list' is not a rising list of numbers from 0 to [expr {$passes - 1}]"
        }
        set last $pass
    }
}

proc stimulus::check_bench {name} {
    variable benches
    if {![dict exists $benches $name]} {
        error "stimulus: unknown bench '$name', one of [join [dict keys $benches] {, }]"
    }
}

proc stimulus::check_sequence {sequence} {
    if {[catch {dict size $sequence}]} {
        error "stimulus: the sequence is not a dictionary"
    }
    foreach key {bits seed passes cycles steps samples windows stop} {
        if {![dict exists $sequence $key]} {
            error "stimulus: the sequence has no $key"
        }
    }
}

# ---------------- Word order ----------------

# xorshift: the next state of a 32-bit xorshift generator
proc stimulus::xorshift {state} {
    set state [expr {($state ^ ($state << 13)) & 0xFFFFFFFF}]
    set state [expr {$state ^ ($state >> 17)}]
    expr {($state ^ ($state << 5)) & 0xFFFFFFFF}
}

# orders: one word order for each of count passes, shuffled in turn
proc stimulus::orders {seed count} {
    variable words
    check_seed $seed
    if {![string is entier -strict $count] || $count < 1} {
        error "stimulus: order count '$count' is not a whole number above 0"
    }
    set state $seed
    set orders {}
    for {set pass 0} {$pass < $count} {incr pass} {
        set order {}
        for {set word 0} {$word < $words} {incr word} {
            lappend order $word
        }
        for {set last [expr {$words - 1}]} {$last > 0} {incr last -1} {
            set state [xorshift $state]
            set pick  [expr {$state % ($last + 1)}]
            set held  [lindex $order $last]
            lset order $last [lindex $order $pick]
            lset order $pick $held
        }
        lappend orders $order
    }
    return $orders
}

# draws: the energy cycles' read addresses and write words. The stream
# is a second xorshift whose state starts from the seed times a large
# odd number, so that it does not repeat the word order's. Each read
# address differs from the one before it, starting from first, so that
# every read moves RA.
proc stimulus::draws {seed bits first} {
    variable words
    variable energy_reads
    variable energy_writes
    check_seed $seed
    check_bits $bits
    set state [expr {($seed * 2654435761) & 0xFFFFFFFF}]
    if {$state == 0} {
        set state 1
    }
    set reads {}
    set address $first
    while {[llength $reads] < $energy_reads} {
        set state [xorshift $state]
        set next [expr {$state % $words}]
        if {$next == $address} {
            continue
        }
        lappend reads $next
        set address $next
    }
    set writes {}
    for {set count 0} {$count < $energy_writes} {incr count} {
        set state [xorshift $state]
        set address [expr {$state % $words}]
        set word ""
        for {set bit 0} {$bit < $bits} {incr bit} {
            set state [xorshift $state]
            append word [expr {($state >> 16) & 1}]
        }
        lappend writes [list $address $word]
    }
    dict create reads $reads writes $writes
}

# ---------------- Data ----------------

# data: the word written at address in pass, MSB first. Passes 0 to 4
# repeat one address bit in every data bit. Pass 5 writes the address
# into each nibble, each through its own mask, so that every word is
# distinct, every bit column holds both values, and the complement of a
# word is the word at the complement address.
proc stimulus::data {pass address bits} {
    variable masks
    if {$pass < 5} {
        set bit [expr {$pass < 4 ? ($address >> $pass) & 1 : 1 - ($address & 1)}]
        return [string repeat $bit $bits]
    }
    set word ""
    for {set bit [expr {$bits - 1}]} {$bit >= 0} {incr bit -1} {
        set mask [lindex $masks [expr {($bit / 4) % 4}]]
        append word [expr {(($address ^ $mask) >> ($bit % 4)) & 1}]
    }
    return $word
}

proc stimulus::complement {word} {
    string map {0 1 1 0} $word
}

# changed: the RA nodes that differ between two addresses, or -
proc stimulus::changed {from to} {
    variable address_bits
    set nodes {}
    for {set bit 0} {$bit < $address_bits} {incr bit} {
        if {(($from >> $bit) & 1) != (($to >> $bit) & 1)} {
            lappend nodes ra$bit
        }
    }
    expr {[llength $nodes] ? [join $nodes ,] : "-"}
}

# ---------------- Victims ----------------

# pick: the candidate used least often, the first one on a tie
proc stimulus::pick {candidates uses} {
    set best ""
    foreach word $candidates {
        set count [expr {[dict exists $uses $word] ? [dict get $uses $word] : 0}]
        if {$best eq "" || $count < $least} {
            set best  $word
            set least $count
        }
    }
    return $best
}

# write_candidates: words written before in the pass with the complement
proc stimulus::write_candidates {written stored word} {
    set wanted [complement $word]
    lmap address $written {
        if {[dict get $stored $address] ne $wanted} continue
        set address
    }
}

# read_candidates: words of the read part sampled late enough after edge
proc stimulus::read_candidates {reads edge} {
    variable victim_after
    set earliest [expr {$edge + $victim_after}]
    lmap read $reads {
        lassign $read address time
        if {$time < $earliest - 1e-9} continue
        set address
    }
}

# ---------------- Sequence ----------------

# sequence: cycles, RA steps and samples of the passes, in time order.
# A cycle is a dictionary of index, edge, kind (lead, write or read),
# pass, slot, target, data, window {we wa wd} and poison {mode we wa wd
# victim}. A step is {time word}. A sample is a dictionary of kind,
# time, reference_time, reference, word, before and expected.
proc stimulus::sequence {bits passes seed {energy 0}} {
    variable period
    variable first_edge
    variable lead_in
    variable target_lead
    variable through
    variable read_cycles
    variable read_first
    variable read_step
    variable read_sample
    variable words
    variable modes
    variable idle_cycles
    variable change
    variable window_phase
    check_bits $bits
    check_passes $passes
    check_seed $seed
    if {$energy ni {0 1}} {
        error "stimulus: energy '$energy' is neither 0 nor 1"
    }
    set orders [orders $seed [expr {[lindex $passes end] + 1}]]
    set unknown [string repeat - $bits]
    set zeros   [string repeat 0 $bits]
    set stored  [dict create]
    for {set word 0} {$word < $words} {incr word} {
        dict set stored $word $unknown
    }
    set cycles  {}
    set samples {}
    set index   0
    set rest    [dict create we 0 wa 0 wd $zeros]
    set steps   [list [list 0.0 [lindex $orders [lindex $passes 0] 0]]]
    set ra      [lindex $steps 0 1]

    # lead-in
    for {set slot 0} {$slot < $lead_in} {incr slot} {
        lappend cycles [dict create index $index edge [expr {$first_edge + $period * $index}] \
            kind lead pass - slot $slot target - data - window $rest \
            poison [dict create mode none we 0 wa 0 wd $zeros victim -]]
        incr index
    }
    set last $rest

    foreach pass $passes {
        set order   [lindex $orders $pass]
        set written {}
        set uses    [dict create]

        # write cycles
        for {set slot 0} {$slot < $words} {incr slot} {
            set edge   [expr {$first_edge + $period * $index}]
            set target [lindex $order $slot]
            set word   [data $pass $target $bits]
            lappend steps [list [expr {$edge - $target_lead}] $target]
            set ra $target
            lappend samples [dict create kind write time [expr {$edge + $through}] \
                reference_time $edge reference clk word $target \
                before [dict get $stored $target] expected $word]
            dict set stored $target $word
            set mode [lindex $modes [expr {$slot % 3}]]
            if {$mode eq "victim"} {
                set victim [pick [write_candidates $written $stored $word] $uses]
                if {$victim eq ""} {
                    set mode hold
                }
            }
            lappend written $target
            set window [dict create we 1 wa $target wd $word]
            switch $mode {
                victim {
                    dict incr uses $victim
                    set poison [dict create mode victim we 1 wa $victim \
                        wd [complement [dict get $stored $victim]] victim $victim]
                }
                hold {
                    set poison [dict create mode hold we 1 wa $target wd [complement $word] victim -]
                }
                enable {
                    set poison [dict create mode enable we 0 wa $target wd [complement $word] victim -]
                }
            }
            lappend cycles [dict create index $index edge $edge kind write pass $pass slot $slot \
                target $target data $word window $window poison $poison]
            set last $poison
            incr index
        }

        # read steps and samples
        set start [expr {$first_edge + $period * ($index - 1) + $read_first}]
        set reads {}
        foreach target $order {
            set time [expr {$start + $read_step * [llength $reads]}]
            lappend steps [list $time $target]
            lappend samples [dict create kind read time [expr {$time + $read_sample}] \
                reference_time $time reference [changed $ra $target] word $target \
                before [dict get $stored $ra] expected [dict get $stored $target]]
            lappend reads [list $target [expr {$time + $read_sample}]]
            set ra $target
        }

        # read cycles
        for {set slot 0} {$slot < $read_cycles} {incr slot} {
            set edge   [expr {$first_edge + $period * $index}]
            set window [dict create we 0 wa [dict get $last wa] wd [dict get $last wd]]
            set victim [pick [read_candidates $reads $edge] $uses]
            if {$victim eq ""} {
                set poison [dict create mode none we 0 wa [dict get $window wa] \
                    wd [dict get $window wd] victim -]
            } else {
                dict incr uses $victim
                set poison [dict create mode victim we 1 wa $victim \
                    wd [complement [dict get $stored $victim]] victim $victim]
            }
            lappend cycles [dict create index $index edge $edge kind read pass $pass slot $slot \
                target - data - window $window poison $poison]
            set last $poison
            incr index
        }
    }
    set stop    [expr {$first_edge + $period * $index}]
    set windows {}
    if {!$energy} {
        return [dict create bits $bits seed $seed passes $passes cycles $cycles steps $steps \
            samples $samples windows $windows stop $stop]
    }

    # energy operations, each with the inputs it applies
    set held [dict create we 0 wa [dict get $last wa] wd [dict get $last wd]]
    set draws [draws $seed $bits $ra]
    set operations [list [list lead - $held]]
    for {set slot 0} {$slot < $idle_cycles} {incr slot} {
        lappend operations [list idle - $held]
    }
    foreach address [dict get $draws reads] {
        lappend operations [list read $address $held]
    }
    foreach draw [dict get $draws writes] {
        lassign $draw address word
        lappend operations [list write $address [dict create we 1 wa $address wd $word]]
    }

    # energy cycles; an operation's inputs change 0.4 ns after the edge
    # before its own, which its predecessor's poison carries
    set first_index $index
    foreach operation $operations next [lrange $operations 1 end] {
        lassign $operation kind target values
        set edge [expr {$first_edge + $period * $index}]
        if {$next eq ""} {
            set poison [dict merge $values {mode none victim -}]
        } else {
            set poison [dict merge [lindex $next 2] {mode next victim -}]
        }
        if {$kind eq "read"} {
            set time [expr {$edge - $period + $change}]
            lappend steps [list $time $target]
            lappend samples [dict create kind read time [expr {$time + $read_sample}] \
                reference_time $time reference [changed $ra $target] word $target \
                before [dict get $stored $ra] expected [dict get $stored $target]]
            set ra $target
        }
        set data -
        if {$kind eq "write"} {
            set data [dict get $values wd]
            dict set stored $target $data
        }
        lappend cycles [dict create index $index edge $edge kind $kind pass energy \
            slot [expr {$index - $first_index}] target $target data $data \
            window $values poison $poison]
        incr index
    }

    # windows: a cycle runs from 0.2 ns after the edge before its own,
    # and the last write's also holds its falling clock edge
    set start [expr {$first_index + 1}]
    foreach {name count} [list idle $idle_cycles read [llength [dict get $draws reads]] \
                               write [llength [dict get $draws writes]]] {
        set from [expr {$first_edge + $period * ($start - 1) + $window_phase}]
        set to   [expr {$first_edge + $period * ($start + $count - 1) + $window_phase}]
        if {$name eq "write"} {
            set to [expr {$to + $period}]
        }
        lappend windows [list $name $from $to $count]
        incr start $count
    }
    dict create bits $bits seed $seed passes $passes cycles $cycles steps $steps \
        samples $samples windows $windows stored $stored last [dict get $values wd] \
        stop [lindex $windows end 2]
}

# bench: the sequence of a named bench
proc stimulus::bench {name {seed ""}} {
    variable benches
    variable default_seed
    check_bench $name
    if {$seed eq ""} {
        set seed $default_seed
    }
    sequence [dict get $benches $name bits] [dict get $benches $name passes] $seed \
        [dict get $benches $name energy]
}

proc stimulus::cell {bits} {
    return sumac_lf__rf16x$bits
}

# ---------------- Waves ----------------

# inputs: the nodes that the input drivers feed, in port order
proc stimulus::inputs {bits} {
    variable address_bits
    set nodes {clk we}
    for {set bit 0} {$bit < $address_bits} {incr bit} {
        lappend nodes wa$bit
    }
    for {set bit 0} {$bit < $bits} {incr bit} {
        lappend nodes wd$bit
    }
    for {set bit 0} {$bit < $address_bits} {incr bit} {
        lappend nodes ra$bit
    }
    return $nodes
}

proc stimulus::outputs {bits} {
    set nodes {}
    for {set bit 0} {$bit < $bits} {incr bit} {
        lappend nodes rd$bit
    }
    return $nodes
}

# levels: the level of every write input for one set of values
proc stimulus::levels {values bits} {
    variable address_bits
    set levels [dict create we [dict get $values we]]
    for {set bit 0} {$bit < $address_bits} {incr bit} {
        dict set levels wa$bit [expr {([dict get $values wa] >> $bit) & 1}]
    }
    set word [dict get $values wd]
    for {set bit 0} {$bit < $bits} {incr bit} {
        dict set levels wd$bit [string index $word end-$bit]
    }
    return $levels
}

# skew: the source's delay of a write input's change past its window
# edge, by the pin's class, the direction and the part that begins
proc stimulus::skew {node level part} {
    variable skews
    switch -regexp -- $node {
        {^we$}     { set class we }
        {^wa[01]$} { set class wa_low }
        {^wa[23]$} { set class wa_high }
        {^wd[0-9]+$} { set class wd }
        default    { error "stimulus: no skew for node '$node'" }
    }
    dict get $skews $class [expr {$level ? "rise" : "fall"}] $part
}

# waves: for each input node, {initial level, {time level} changes}
proc stimulus::waves {sequence} {
    variable setup
    variable hold
    variable clock_high
    variable address_bits
    check_sequence $sequence
    set bits [dict get $sequence bits]
    set waves [dict create clk [list 0 {}]]
    set first [levels [dict get [lindex [dict get $sequence cycles] 0] window] $bits]
    dict for {node level} $first {
        dict set waves $node [list $level {}]
    }
    set initial [lindex [dict get $sequence steps] 0 1]
    for {set bit 0} {$bit < $address_bits} {incr bit} {
        dict set waves ra$bit [list [expr {($initial >> $bit) & 1}] {}]
    }
    set now $first
    set events {}
    foreach cycle [dict get $sequence cycles] {
        set edge [dict get $cycle edge]
        lappend events [list $edge clk 1] [list [expr {$edge + $clock_high}] clk 0]
        foreach {offset part} [list [expr {-$setup}] window $hold poison] {
            dict for {node level} [levels [dict get $cycle $part] $bits] {
                if {$level != [dict get $now $node]} {
                    set shift [skew $node $level $part]
                    lappend events [list [expr {$edge + $offset + $shift}] $node $level]
                    dict set now $node $level
                }
            }
        }
    }
    set address $initial
    foreach step [lrange [dict get $sequence steps] 1 end] {
        lassign $step time word
        for {set bit 0} {$bit < $address_bits} {incr bit} {
            set level [expr {($word >> $bit) & 1}]
            if {$level != (($address >> $bit) & 1)} {
                lappend events [list $time ra$bit $level]
            }
        }
        set address $word
    }
    foreach event [lsort -real -index 0 $events] {
        lassign $event time node level
        set wave [dict get $waves $node]
        lset wave 1 end+1 [list $time $level]
        dict set waves $node $wave
    }
    return $waves
}

# level: a node's level at a time, counting a change at that very time
proc stimulus::level {waves node time} {
    if {![dict exists $waves $node]} {
        error "stimulus: no node '$node' in the waves"
    }
    lassign [dict get $waves $node] level changes
    foreach change $changes {
        if {[lindex $change 0] > $time} {
            break
        }
        set level [lindex $change 1]
    }
    return $level
}

# ---------------- Deck ----------------

proc stimulus::banner {file description comment} {
    set rule "$comment [string repeat - 70]"
    list $rule "$comment $file  $description" $rule
}

proc stimulus::nanoseconds {time} {
    format %.3fn $time
}

# pwl: one source's PWL text, a few points a continuation line
proc stimulus::pwl {name node wave} {
    variable ramp
    variable points_a_line
    lassign $wave level changes
    set value  [expr {$level ? "{vdd}" : "0"}]
    set points [list "0 $value"]
    foreach change $changes {
        lassign $change time level
        lappend points "[nanoseconds [expr {$time - $ramp / 2}]] $value"
        set value [expr {$level ? "{vdd}" : "0"}]
        lappend points "[nanoseconds [expr {$time + $ramp / 2}]] $value"
    }
    set lines [list [format "%-6s %-8s 0 PWL(" $name $node]]
    for {set first 0} {$first < [llength $points]} {incr first $points_a_line} {
        set row [lrange $points $first [expr {$first + $points_a_line - 1}]]
        lappend lines [string trimright "+ [join [lmap point $row {format %-19s $point}] { }]"]
    }
    lset lines end "[string trimright [lindex $lines end]] )"
    return $lines
}

# deck: the ngspice deck of a bench's sequence
proc stimulus::deck {name sequence} {
    variable max_step
    variable load
    variable benches
    check_bench $name
    check_sequence $sequence
    set bits    [dict get $sequence bits]
    set inputs  [inputs $bits]
    set outputs [outputs $bits]
    set waves   [waves $sequence]
    set stop    [dict get $sequence stop]
    set lines [banner $name.sp "Read-back bench of [cell $bits]" *]
    lappend lines \
        "* Generated by macro/stimulus.tcl from seed [dict get $sequence seed], [dict get $benches $name about]." \
        "* remake with tclsh macro/stimulus.tcl macro/benches; do not edit" \
        "*" \
        "* ngspice takes the rule above as the title. signoff adds the models, the" \
        "* cells, the temperature and the corner's vdd. The run writes $name.dat," \
        "* and $name.samples gives the time and value of each RD sample." \
        "" \
        "* ---------------- Supplies ----------------" \
        "" \
        ".param vdd=1.8" \
        [format "%-6s %-8s 0 {vdd}" Vpwr vpwr] \
        [format "%-6s %-8s 0 {vdd}" Vdrv vdrv]
    set energy [expr {[llength [dict get $sequence windows]] > 0}]
    if {$energy} {
        lappend lines [format "%-6s %-8s 0 {vdd}" Vfree vfree]
    }
    lappend lines "" "* ---------------- Input drivers ----------------" ""
    foreach node $inputs {
        lappend lines [format "%-10s %-8s 0 0 vdrv vdrv %-5s sky130_fd_sc_hd__buf_2" Xdrv_$node in_$node $node]
    }
    if {$energy} {
        lappend lines "" \
            "* Unloaded copies of the drivers on vfree. Their charge is taken from" \
            "* vdrv's, so that an energy counts what the pins draw and not the" \
            "* drivers' own switching."
        foreach node $inputs {
            lappend lines [format "%-10s %-8s 0 0 vfree vfree %-8s sky130_fd_sc_hd__buf_2" \
                Xfree_$node in_$node free_$node]
        }
    }
    lappend lines "" "* ---------------- Slice and load ----------------" "" \
        "Xslice $inputs $outputs vpwr 0 [cell $bits]"
    foreach node $outputs {
        lappend lines [format "%-6s %-8s 0 %s" C$node $node $load]
    }
    lappend lines "" "* ---------------- Stimulus ----------------" ""
    foreach node $inputs {
        lappend lines {*}[pwl V$node in_$node [dict get $waves $node]] ""
    }
    set vectors [lmap node [concat $inputs $outputs] {format v(%s) $node}]
    lappend lines "* ---------------- Run ----------------" ""
    set leakage {}
    if {$energy} {
        lappend vectors i(vpwr) i(vdrv) i(vfree)
        lappend lines "* Leakage is read at gmin 1e-15 S, as the cells' operating points are." \
            ".option gmin=1e-15" "" \
            "* Storage latches as the transient leaves them, wordline pairs off" ""
        lappend lines {*}[initial_state $sequence] ""
        set leakage [leakage_lines $sequence]
    }
    lappend lines \
        ".tran $max_step [nanoseconds $stop] 0 $max_step" \
        ".control" \
        "run" \
        "set wr_singlescale" \
        "set wr_vecnames" \
        "wrdata $name.dat $vectors" \
        {*}$leakage \
        ".endc" \
        ".end"
    return "[join $lines \n]\n"
}

# final_data: the level of each storage node as the transient leaves
# it, a list of word, bit and level; the storage node is the latch's
# Q_N, which the four inversions from WD to RD make the data itself
proc stimulus::final_data {sequence} {
    variable words
    set bits   [dict get $sequence bits]
    set stored [dict get $sequence stored]
    set found {}
    for {set word 0} {$word < $words} {incr word} {
        set data [dict get $stored $word]
        for {set bit 0} {$bit < $bits} {incr bit} {
            set level [string index $data end-$bit]
            if {$level ni {0 1}} {
                error "stimulus: word $word bit $bit is not known at the end"
            }
            lappend found [list $word $bit $level]
        }
    }
    return $found
}

# initial_state: an .ic on both nodes of each storage latch at its
# final data, and on each wordline pair, off
proc stimulus::initial_state {sequence} {
    variable words
    set lines {}
    foreach item [final_data $sequence] {
        lassign $item word bit level
        lappend lines [format ".ic v(xslice.stored_%d_%d)=%s v(xslice.xlatch_%d_%d_s)=%s" \
            $word $bit [expr {$level ? "{vdd}" : "0"}] $word $bit [expr {$level ? "0" : "{vdd}"}]]
    }
    for {set word 0} {$word < $words} {incr word} {
        lappend lines [format ".ic v(xslice.word_clock_%d)=0 v(xslice.word_clock_n_%d)={vdd}" $word $word]
    }
    return $lines
}

# leakage_lines: control lines that count in state_errors each storage
# node on the wrong side of half the supply at the first and the last
# point of the transient, and print leakage_nw at the first point only
# when there is none. A node that ngspice cannot read fails its two
# lines, so checked then falls short of the count and withholds the
# leakage too.
proc stimulus::leakage_lines {sequence} {
    set lines [list "let half = v(vpwr)\[0\] / 2" "let last = length(time) - 1" \
                    "let state_errors = 0" "let checked = 0"]
    set nodes [final_data $sequence]
    foreach item $nodes {
        lassign $item word bit level
        set node v(xslice.stored_${word}_$bit)
        set wrong [expr {$level ? "lt" : "gt"}]
        lappend lines "let state_errors = state_errors + ($node\[0\] $wrong half) + ($node\[last\] $wrong half)" \
                      "let checked = checked + 1 + 0 * $node\[0\] + 0 * $node\[last\]"
    }
    lappend lines "print state_errors checked" \
        "if (state_errors eq 0) & (checked eq [llength $nodes])" \
        "let leakage_nw = -i(vpwr)\[0\] * v(vpwr)\[0\] * 1e9" "print leakage_nw" "end"
    return $lines
}

# ---------------- Sample list ----------------

proc stimulus::sample_list {name sequence} {
    check_bench $name
    check_sequence $sequence
    set bits   [dict get $sequence bits]
    set width  [expr {max($bits, 6)}]
    set layout "%-6s %9s %14s  %-16s %4s  %-${width}s  %s"
    set lines [banner $name.samples "RD samples of the bench $name" #]
    lappend lines \
        "# Generated by macro/stimulus.tcl from seed [dict get $sequence seed] with $name.sp." \
        "# remake with tclsh macro/stimulus.tcl macro/benches; do not edit" \
        "#" \
        "# One line per RD sample. Times are source times in ns. The reference" \
        "# event is the CLK edge of a write or the RA step of a read, and the" \
        "# reference names the nodes that change at it. before is RD just" \
        "# before that event and expected is RD at time_ns, MSB first, with -" \
        "# where the word is not known." \
        "#" \
        [format "# $layout" kind time_ns reference_ns reference word before expected]
    foreach sample [dict get $sequence samples] {
        dict with sample {}
        lappend lines [format "  $layout" $kind [format %.3f $time] [format %.3f $reference_time] \
            $reference $word $before $expected]
    }
    set windows [dict get $sequence windows]
    if {[llength $windows] > 0} {
        lappend lines "#" \
            "# Supply windows, times in ns. The energy of an operation is the charge" \
            "# of vpwr and vdrv less vfree's from from_ns to to_ns, times vdd, over" \
            "# count." \
            "#" \
            [format "# %-8s %-6s %9s %9s  %s" window name from_ns to_ns count]
        foreach window $windows {
            lassign $window name from to count
            lappend lines [format "  %-8s %-6s %9.3f %9.3f  %d" energy $name $from $to $count]
        }
    }
    return "[join $lines \n]\n"
}

# ---------------- Files ----------------

proc stimulus::benches {} {
    variable benches
    dict keys $benches
}

# write: every bench's deck and sample list into folder, their paths
proc stimulus::write {folder {seed ""}} {
    variable default_seed
    if {$seed eq ""} {
        set seed $default_seed
    }
    check_seed $seed
    if {[catch {file mkdir $folder} message]} {
        error "stimulus: cannot make the folder '$folder': $message"
    }
    set written {}
    foreach name [benches] {
        set sequence [bench $name $seed]
        foreach {suffix text} [list sp [deck $name $sequence] samples [sample_list $name $sequence]] {
            set path [file join $folder $name.$suffix]
            if {[catch {
                set channel [open $path.new w]
                puts -nonewline $channel $text
                close $channel
                file rename -force $path.new $path
            } message]} {
                error "stimulus: cannot write '$path': $message"
            }
            lappend written $path
        }
    }
    return $written
}

# ---------------- Command ----------------

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[llength $::argv] != 1} {
        puts stderr "usage: tclsh macro/stimulus.tcl FOLDER"
        exit 1
    }
    if {[catch {stimulus::write [lindex $::argv 0]} message]} {
        puts stderr "stimulus.tcl: [string map {{stimulus: } {}} $message]"
        exit 1
    }
    foreach path $message {
        puts "wrote $path"
    }
}
