# ----------------------------------------------------------------------
# energy.tcl  Hand count of the macro's switched capacitance
# ----------------------------------------------------------------------
#
# Usage: tclsh macro/energy.tcl NETLIST
# Reads a C-only extracted netlist of sumac_lf__rf16x16 and prints, for
# each term of the energy budget of architecture section 5.7 and each
# of the idle, read and write cycles, the capacitance of the nets that
# switch and its energy at 1.8 V.
#
# A net's capacitance is its wire, the sum of the netlist's capacitors
# on it, each counted once on each of its two nets, plus the gate and
# junction capacitance of the devices on it from the kit's tt models.
# A capacitor between two nets that both switch counts fully on each,
# as if the other held still, which is the mean for nets that switch
# independently. Between the two lines of a complementary pair, which
# swing against each other, it counts twice on each. A net that rises
# and falls in the cycle costs C V^2 and one that changes once costs
# half of that. A net set that does not match the number of nets it
# expects, an unknown device, or a line that does not parse stops the
# count.

source [file join [file dirname [file dirname [file normalize [info script]]]] tools text.tcl]

namespace eval energy {
    variable vdd      1.8
    variable epsilon0 8.8541878e-12

    # ---------------- Device figures ----------------

    # Figures of the kit's tt models at zero bias in SI units, from
    # libs.tech/combined/continuous/models_fet.spice (nshort_model and
    # phighvt_model, equal in every bin) and, for special_nfet_01v8,
    # libs.ref/sky130_fd_pr/spice/sky130_fd_pr__special_nfet_01v8__tt.pm3.spice.
    # The pfet's junction figures are the model's times
    # sw_func_psd_nw_cj, which is 0.0007408 / 7.3802e-4 at tt.
    variable devices {
        sky130_fd_pr__nfet_01v8         nfet
        sky130_fd_pr__special_nfet_01v8 special_nfet
        sky130_fd_pr__pfet_01v8_hvt     pfet_hvt
    }
    variable figures {
        parameter  nfet            special_nfet     pfet_hvt
        epsrox     3.9             3.9              3.9
        toxe       4.148e-9        4.148e-9         4.23e-9
        cgso       2.449068e-10    2.449068e-10     5.93202e-11
        cjs        1.35e-3         1.339749237e-3   7.46100e-4
        mjs        0.44            0.44             0.34629
        pbs        0.729           0.729            0.6587
        cjsws      3.67354204e-11  3.67354204e-11   9.27832e-11
        mjsws      9e-4            9e-4             0.26859
        pbsws      0.2             0.2              0.7418
        cjswgs     2.38232788e-10  2.38232788e-10   2.47940e-10
        mjswgs     0.8             0.8              0.70393
        pbswgs     0.95578         0.95578          1.3925
    }

    # ---------------- Budget ----------------

    # Terms of architecture section 5.7 in pJ, each its name, title and
    # budget in the idle, read and write cycles, empty where none.
    variable terms {
        clock           "CLK net and gate clock pins"                    0.08  0.08  0.08
        internal        "Gate internal clock nodes"                      0.05  0.05  0.05
        write_clock     "GCLK_W and 16 driver clock pins and internals"  ""    ""    0.25
        group_clock     "One GCLK_G and four word gates"                 ""    ""    0.09
        wordline        "One wordline pair"                              ""    ""    0.23
        write_bitlines  "Write bitlines, 8 of 16 toggling"               ""    ""    0.25
        data            "Driver data nodes, storage nodes, predecode"    ""    0.06  0.16
        read_select     "Read-select pairs, old and new row"             ""    0.17  ""
        read_bitlines   "Read bitlines, 8 of 16 toggling"                ""    0.26  ""
        outputs         "Output buffers into 10 fF"                      ""    0.17  ""
    }
    variable cycles {idle read write}

    # ---------------- Net sets ----------------

    # Nets that switch, each set its cycles, term, a regular expression
    # over the net names, the nets it must match, how many of them
    # switch, its swing (cycle for a rise and a fall, once for one
    # change) and a load outside the netlist on each net in fF. Address
    # and data are random, so a 2-to-4 predecode changes 1.5 of its 4
    # lines, the read row changes with odds 15/16 and a bit with half
    # of that, and half the written bits change. The driver data nodes
    # and storage nodes change once for each bit whose data changes. The
    # midpoints of series stacks hold their level and are left out.
    variable sets {
        {idle read write}  clock           {^CLK$}                                      1    1      cycle  0
        {idle read write}  internal        {^x(data|group)_gate_\d+_clkb$}              8    8      cycle  0
        write              write_clock     {^write_clock_\d+$}                          4    4      cycle  0
        write              write_clock     {^data_gate_\d+_gclk_n$}                     4    4      cycle  0
        write              write_clock     {^xdata_gate_\d+_mid$}                       4    4      cycle  0
        write              write_clock     {^xwrite_\d+_clkb$}                          16   16     cycle  0
        write              group_clock     {^group_clock_\d+$}                          4    1      cycle  0
        write              group_clock     {^group_gate_\d+_gclk_n$}                    4    1      cycle  0
        write              group_clock     {^xgroup_gate_\d+_mid$}                      4    1      cycle  0
        write              group_clock     {^xword_gate_\d+_clkb$}                      16   4      cycle  0
        write              wordline        {^word_clock_\d+$}                           16   1      cycle  0
        write              wordline        {^word_clock_n_\d+$}                         16   1      cycle  0
        write              wordline        {^xword_gate_\d+_mid$}                       16   1      cycle  0
        write              write_bitlines  {^write_bitline_\d+$}                        16   8      once   0
        write              data            {^WD\[\d+\]$}                                16   8      once   0
        write              data            {^xwrite_\d+_(d1|di|sm|qm|ss|qs)$}           96   48     once   0
        write              data            {^xlatch_\d+_\d+_s$}                         256  8      once   0
        write              data            {^stored_\d+_\d+$}                           256  8      once   0
        write              data            {^WA\[\d+\]$}                                4    2      once   0
        write              data            {^(write_low|group_enable)_\d+$}             8    3      once   0
        write              data            {^x(write_low|group_enable)_\d+_a_\d+_\d+$}  24   9      once   0
        write              data            {^xword_gate_\d+_enb?$}                      32   12     once   0
        write              data            {^xgroup_gate_\d+_enb?$}                     8    3      once   0
        read               data            {^RA\[\d+\]$}                                4    2      once   0
        read               data            {^read_(low|high)_\d+$}                      8    3      once   0
        read               data            {^xread_(low|high)_\d+_a_\d+_\d+$}           14   5.25   once   0
        read               read_select     {^select_\d+$}                               16   1.875  once   0
        read               read_select     {^select_n_\d+$}                             16   1.875  once   0
        read               read_select     {^xrow_nand_\d+_a_\d+_\d+$}                  16   1.875  once   0
        read               read_bitlines   {^read_bitline_\d+$}                         16   7.5    once   0
        read               outputs         {^RD\[\d+\]$}                                16   7.5    once   10
    }
    variable supplies {VPWR VGND}

    # Complementary pairs, each net's name with %d for its index
    variable opposite {
        word_clock_%d   word_clock_n_%d
        write_clock_%d  data_gate_%d_gclk_n
        group_clock_%d  group_gate_%d_gclk_n
        select_%d       select_n_%d
    }
}

# ---------------- Netlist ----------------

# read_netlist: the devices and capacitors of a flat extracted netlist.
# A device is {model drain gate source width length ad as pd ps} in um,
# a capacitor {first second farads}.
proc energy::read_netlist {path} {
    variable devices
    set lines {}
    set number 0
    foreach line [split [text::read $path] "\n"] {
        incr number
        if {[string match "+*" $line] && [llength $lines]} {
            lset lines end 1 "[lindex $lines end 1] [string range $line 1 end]"
        } else {
            lappend lines [list $number $line]
        }
    }
    set found_devices {}
    set capacitors {}
    set subcircuits 0
    foreach item $lines {
        lassign $item number line
        set line [string trim $line]
        set where "$path: line $number"
        switch -regexp -- $line {
            {^$} - {^\*} - {^\.ends\M} {}
            {^\.subckt\M} {
                incr subcircuits
            }
            {^[Cc]} {
                if {[llength $line] != 4} {
                    error "$where: capacitor with [llength $line] fields, not 4"
                }
                lassign $line name first second value
                if {![string is double -strict $value] || $value < 0} {
                    error "$where: capacitor $name has value '$value', not a number of farads"
                }
                if {$first eq $second} {
                    error "$where: capacitor $name joins $first to itself"
                }
                lappend capacitors [list $first $second $value]
            }
            {^[Xx]} {
                set model [lindex $line 5]
                if {![dict exists $devices $model]} {
                    error "$where: device [lindex $line 0] is '$model', not one of [join [dict keys $devices] {, }]"
                }
                set parameters [dict create]
                foreach field [lrange $line 6 end] {
                    if {![regexp {^(\w+)=(\S+)$} $field -> key value] || ![string is double -strict $value]
                            || $key ni {w l ad as pd ps}} {
                        error "$where: device [lindex $line 0] has the field '$field'"
                    }
                    dict set parameters $key $value
                }
                set sizes {}
                foreach key {w l ad as pd ps} {
                    if {![dict exists $parameters $key]} {
                        error "$where: device [lindex $line 0] has no $key"
                    }
                    lappend sizes [dict get $parameters $key]
                }
                lappend found_devices [list $model {*}[lrange $line 1 3] {*}$sizes]
            }
            default {
                error "$where: unparsed line '$line'"
            }
        }
    }
    if {$subcircuits != 1} {
        error "$path: $subcircuits subcircuits, not one flat netlist"
    }
    if {[llength $found_devices] == 0 || [llength $capacitors] == 0} {
        error "$path: no devices or no capacitors"
    }
    return [list $found_devices $capacitors]
}

# ---------------- Capacitance ----------------

# figure: one model figure of a device kind
proc energy::figure {kind parameter} {
    variable figures
    set header [lrange $figures 0 3]
    set column [lsearch -exact $header $kind]
    set row [lsearch -exact $figures $parameter]
    if {$column < 1 || $row < 0 || $row % 4 != 0} {
        error "no figure $parameter for $kind"
    }
    return [lindex $figures [expr {$row + $column}]]
}

# swing_share: a junction's mean capacitance over a reverse bias from 0
# to vdd as a share of its zero-bias figure
proc energy::swing_share {grading potential} {
    variable vdd
    expr {$potential / ((1 - $grading) * $vdd) * (pow(1 + $vdd / $potential, 1 - $grading) - 1)}
}

# per_unit: a device kind's gate fF/um2, overlap fF/um a side, and its
# junction fF/um2, fF/um and fF/um of gate edge over the swing
proc energy::per_unit {kind} {
    variable epsilon0
    set gate [expr {[figure $kind epsrox] * $epsilon0 / [figure $kind toxe] * 1e3}]
    set overlap [expr {[figure $kind cgso] * 1e9}]
    set area [expr {[figure $kind cjs] * 1e3 * [swing_share [figure $kind mjs] [figure $kind pbs]]}]
    set side [expr {[figure $kind cjsws] * 1e9 * [swing_share [figure $kind mjsws] [figure $kind pbsws]]}]
    set edge [expr {[figure $kind cjswgs] * 1e9 * [swing_share [figure $kind mjswgs] [figure $kind pbswgs]]}]
    list $gate $overlap $area $side $edge
}

# junction: fF of one diffusion of a device over the swing. Magic's
# perimeter holds the gate edge, which the models take with their
# gate-edge figure, as permod = 1 does.
proc energy::junction {units width area perimeter} {
    lassign $units gate overlap per_area per_side per_edge
    expr {$per_area * $area + $per_side * max($perimeter - $width, 0.0) + $per_edge * $width}
}

# net_capacitance: dict of net to {wire device} in fF, and of each
# pair of nets in the key "first second", sorted, to their coupling
proc energy::net_capacitance {netlist} {
    variable devices
    lassign $netlist found capacitors
    set units [dict create]
    dict for {model kind} $devices {
        dict set units $model [per_unit $kind]
    }
    set nets [dict create]
    foreach capacitor $capacitors {
        lassign $capacitor first second farads
        foreach net [list $first $second] {
            dict set nets $net wire [expr {[dict_or_zero $nets $net wire] + $farads * 1e15}]
        }
        set key [join [lsort [list $first $second]]]
        dict set nets $key coupling [expr {[dict_or_zero $nets $key coupling] + $farads * 1e15}]
    }
    foreach device $found {
        lassign $device model drain gate source width length ad as pd ps
        set unit [dict get $units $model]
        lassign $unit per_gate per_overlap
        dict set nets $gate device [expr {[dict_or_zero $nets $gate device] \
            + $per_gate * $width * $length + 2 * $per_overlap * $width}]
        foreach net [list $drain $source] area [list $ad $as] perimeter [list $pd $ps] {
            dict set nets $net device [expr {[dict_or_zero $nets $net device] \
                + [junction $unit $width $area $perimeter]}]
        }
    }
    return $nets
}

# partner_coupling: fF between a net and the other line of its
# complementary pair, zero for a net in no pair
proc energy::partner_coupling {nets net} {
    variable opposite
    foreach {first second} $opposite {
        foreach {own other} [list $first $second $second $first] {
            set pattern "^[string map {%d (\\d+)} $own]\$"
            if {[regexp $pattern $net -> index]} {
                set key [join [lsort [list $net [format $other $index]]]]
                return [dict_or_zero $nets $key coupling]
            }
        }
    }
    return 0.0
}

# dict_or_zero: a figure of a net, zero where it has none
proc energy::dict_or_zero {nets net key} {
    if {[dict exists $nets $net $key]} {
        return [dict get $nets $net $key]
    }
    return 0.0
}

# ---------------- Count ----------------

# count: one row per net set of a cycle, each {term pattern nets
# switching swing wire pair device outside capacitance energy}, pair
# the coupling to the other line of a complementary pair counted again,
# capacitance the switching nets' mean times their number in fF and
# energy in pJ
proc energy::count {nets cycle sets} {
    variable vdd
    variable supplies
    set rows {}
    foreach {set_cycles term pattern expected switching swing extra} $sets {
        if {$cycle ni $set_cycles} {
            continue
        }
        set matched [lsearch -all -inline -regexp [dict keys $nets] $pattern]
        set matched [lsearch -all -inline -not -glob $matched "* *"]
        if {[llength $matched] != $expected} {
            error "term $term: $pattern matches [llength $matched] nets, not $expected"
        }
        foreach net $matched {
            if {$net in $supplies} {
                error "term $term: $pattern matches the supply $net"
            }
        }
        set wire 0.0
        set pair 0.0
        set device 0.0
        foreach net $matched {
            set wire [expr {$wire + [dict_or_zero $nets $net wire]}]
            set pair [expr {$pair + [partner_coupling $nets $net]}]
            set device [expr {$device + [dict_or_zero $nets $net device]}]
        }
        set share [expr {double($switching) / $expected}]
        set wire [expr {$wire * $share}]
        set pair [expr {$pair * $share}]
        set device [expr {$device * $share}]
        set outside [expr {$extra * $switching}]
        set capacitance [expr {$wire + $pair + $device + $outside}]
        switch -- $swing {
            cycle { set factor 1.0 }
            once  { set factor 0.5 }
            default { error "term $term: swing '$swing' is not cycle or once" }
        }
        set energy [expr {$capacitance * $vdd * $vdd * $factor * 1e-3}]
        lappend rows [list $term $pattern $expected $switching $swing $wire $pair $device $outside $capacitance $energy]
    }
    return $rows
}

# totals: dict of term to pJ of a cycle's rows
proc energy::totals {rows} {
    set totals [dict create]
    foreach row $rows {
        set term [lindex $row 0]
        set sum [expr {[dict exists $totals $term] ? [dict get $totals $term] : 0.0}]
        dict set totals $term [expr {$sum + [lindex $row end]}]
    }
    return $totals
}

# budget: a term's budget in a cycle, empty where it has none
proc energy::budget {term cycle} {
    variable terms
    variable cycles
    set index [lsearch -exact $terms $term]
    if {$index < 0 || $index % 5 != 0} {
        error "unknown term $term"
    }
    lindex $terms [expr {$index + 2 + [lsearch -exact $cycles $cycle]}]
}

# ---------------- Command ----------------

proc energy::main {arguments} {
    variable terms
    variable cycles
    variable sets
    if {[llength $arguments] != 1} {
        error "usage: tclsh macro/energy.tcl NETLIST"
    }
    set nets [net_capacitance [read_netlist [lindex $arguments 0]]]
    foreach cycle $cycles {
        set rows [count $nets $cycle $sets]
        puts "$cycle cycle"
        puts [format "  %-40s %10s %7s %7s %7s %7s %7s %7s" Nets Switch Wire Pair Device Outside fF pJ]
        foreach row $rows {
            lassign $row term pattern expected switching swing wire pair device outside capacitance energy
            puts [format "  %-40s %10s %7.2f %7.2f %7.2f %7.2f %7.2f %7.4f" $pattern \
                "$switching/$expected" $wire $pair $device $outside $capacitance $energy]
        }
        set totals [totals $rows]
        set sum 0.0
        puts [format "  %-45s %8s %8s" Term Budget Count]
        foreach {term title idle read write} $terms {
            if {![dict exists $totals $term]} {
                continue
            }
            set sum [expr {$sum + [dict get $totals $term]}]
            puts [format "  %-45s %8s %8.4f" $title [budget $term $cycle] [dict get $totals $term]]
        }
        puts [format "  %-45s %8s %8.4f" Total "" $sum]
        puts ""
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {energy::main $argv} message]} {
        puts stderr "energy.tcl: $message"
        exit 1
    }
}
