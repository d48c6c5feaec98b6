# ----------------------------------------------------------------------
# sumac_lf__writedrv_2.tcl  Write-data flip-flop, twenty sites
# ----------------------------------------------------------------------
#
# From the left: one strip with the CLKB inverter and the slow delay
# inverter, whose nfet and pfet are each two gates in series; one strip
# with the second delay inverter and two latch cores, the master (open pair
# CLKB, close pair CLK) and the slave (open pair CLK, close pair CLKB),
# which share the column of the master's Q_N and the slave's D; the
# output inverter, two fingers.
# Met1 carries CLKB on y = 1.19 with a jog up to the slave's close pad,
# and CLK on y = 2.21. The cell stands in the bottom rows, and leaves
# y = 0.51 and 0.85 free for the pins.

set nfet sky130_fd_pr__nfet_01v8
set pfet sky130_fd_pr__pfet_01v8_hvt

sumac::begin sumac_lf__writedrv_2 20

# ---------------- Floorplan ----------------

# strip of the CLKB inverter and the first delay inverter
set x_clkb      0.26
set x_clock     0.47
set x_pad       0.62
set x_supply    0.68
set x_delay     1.09
set x_stack     1.55
set x_d1        1.81

# second delay inverter, then the latch cores
set x_ground    2.33
set x_second    2.54
set x_master    2.625
set x_slave     [expr {$x_master + 2.34}]

# output inverter
set x_left      7.95
set x_first     8.16
set x_q         8.37
set x_other     8.58
set x_right     8.79

# gates of the first delay inverter
set delay_length 0.25
set half         [expr {$delay_length / 2.0}]

# ---------------- Latch cores ----------------

set master [sumac::latch::core $x_master]
set slave  [sumac::latch::core $x_slave]

# ---------------- Poly ----------------

# CLK gate with its contact to the right, clear of the CLKB strap
sumac::poly        [expr {$x_clock - 0.075}] 0.105 [expr {$x_clock + 0.075}] 2.615
sumac::polycontact $x_pad 0.930 y

# first delay inverter: two full gates joined by a bar in the middle,
# with the D contact on the bar
sumac::poly [expr {$x_delay - $half}] 0.105 [expr {$x_delay + $half}] 2.615
sumac::poly [expr {$x_stack - $half}] 0.105 [expr {$x_stack + $half}] 2.615
sumac::poly [expr {$x_delay - $half}] 0.765 [expr {$x_stack + $half}] 1.095
sumac::draw polycont 1.275 0.845 1.445 1.015

# second delay gate, contact to the left
sumac::poly        [expr {$x_second - 0.075}] 0.105 [expr {$x_second + 0.075}] 2.615
sumac::polycontact [expr {$x_second - 0.13}] 1.200 y

# output gates, joined by a bar, contact to the left
foreach x [list $x_first $x_other] {
    sumac::poly [expr {$x - 0.075}] 0.105 [expr {$x + 0.075}] 2.615
}
sumac::poly        [expr {$x_first - 0.075}] 1.075 [expr {$x_other + 0.075}] 1.245
sumac::polycontact [expr {$x_first - 0.13}] 1.160 y

# ---------------- Diffusion and devices ----------------

# first strip, 0.42 um n and p
sumac::diffusion $nfet 0.135 1.935 0.235 0.655
sumac::diffusion $pfet 0.135 1.935 2.065 2.485
sumac::gate $nfet $x_clock 0.235 0.655
sumac::gate $pfet $x_clock 2.065 2.485
foreach {device x y1 y2} [list $nfet $x_delay 0.235 0.655 $pfet $x_delay 2.065 2.485 \
                               $nfet $x_stack 0.235 0.655 $pfet $x_stack 2.065 2.485] {
    set type [sumac::device $device gate]
    sumac::draw $type [expr {$x - $half}] $y1 [expr {$x + $half}] $y2
}
foreach x [list $x_clkb $x_supply $x_d1] {
    sumac::contact $nfet $x 0.430
    sumac::contact $pfet $x 2.275
}

# second delay inverter, on the cores' strip
sumac::diffusion $nfet 2.205 $x_master 0.235 0.595
sumac::diffusion $pfet 2.205 $x_master 2.065 2.485
sumac::gate $nfet $x_second 0.235 0.595
sumac::gate $pfet $x_second 2.065 2.485
sumac::contact $nfet $x_ground 0.430
sumac::contact $pfet $x_ground 2.275

# output inverter, 0.65 um n and 1.0 um p a finger
sumac::diffusion $nfet 7.825 8.915 0.235 0.885
sumac::diffusion $pfet 7.825 8.915 1.485 2.485
foreach x [list $x_first $x_other] {
    sumac::gate $nfet $x 0.235 0.885
    sumac::gate $pfet $x 1.485 2.485
}
foreach x [list $x_left $x_right] {
    sumac::contact $nfet $x 0.430
    sumac::contact $pfet $x 1.740
    sumac::contact $pfet $x 2.320
}
sumac::contact $nfet $x_q 0.430
sumac::contact $pfet $x_q 1.740
sumac::contact $pfet $x_q 2.275

# ---------------- Local interconnect ----------------

# CLKB, D1 and Q_N straps
foreach x [list $x_clkb $x_d1 $x_q] {
    sumac::li [expr {$x - 0.085}] 0.265 [expr {$x + 0.085}] 2.440
}

# supply contacts to the rails
foreach x [list $x_supply $x_ground] {
    sumac::li [expr {$x - 0.085}] -0.085 [expr {$x + 0.085}] 0.595
    sumac::li [expr {$x - 0.085}]  2.110 [expr {$x + 0.085}] 2.805
}
foreach x [list $x_left $x_right] {
    sumac::li [expr {$x - 0.085}] -0.085 [expr {$x + 0.085}] 0.595
    sumac::li [expr {$x - 0.085}]  1.575 [expr {$x + 0.085}] 2.805
}

# CLK from the gate pad to the met1 drop over the delay gate
sumac::li 0.535 0.765 0.705 1.095
sumac::li 0.535 0.925 1.105 1.095
sumac::li 0.935 0.925 1.105 2.325

# D down from its contact to the pin
sumac::li 1.275 0.425 1.445 1.095

# D1 from its strap to the second delay gate
sumac::li $x_d1 1.115 [expr {$x_second - 0.045}] 1.285
sumac::li [expr {$x_second - 0.215}] 1.035 [expr {$x_second - 0.045}] 1.365

# the slave's Q_N to the output gates
set q_slave [dict get $slave q]
sumac::li $q_slave 0.995 [expr {$x_first - 0.045}] 1.325

# CLK pads of the master's close pair and the slave's open pair, up
# to the met1 line
set close_master [dict get $master close]
set open_slave   [dict get $slave open]
set close_slave  [dict get $slave close]
sumac::li [expr {$close_master - 0.085}] 1.575 [expr {$close_master + 0.085}] 2.325
sumac::li [expr {$open_slave - 0.085}]   1.105 [expr {$open_slave + 0.085}]   2.325

# ---------------- Metal 1 ----------------

# CLKB from its strap along y = 1.19 over the master's open jumper,
# then up to the slave's close pad at y = 1.74
set jog [expr {$x_slave + 0.175}]
sumac::mcon $x_clkb 1.190
sumac::met1 [expr {$x_clkb - 0.145}] 1.120 $jog 1.260
sumac::met1 [expr {$jog - 0.14}] 1.120 $jog 1.810
sumac::mcon $close_slave 1.740
sumac::met1 [expr {$jog - 0.14}] 1.670 $close_slave 1.810

# CLK along y = 2.21
foreach x [list 1.020 $close_master $open_slave] {
    sumac::mcon $x 2.210
}
sumac::met1 0.875 2.140 [expr {$open_slave + 0.145}] 2.280

# ---------------- Pins ----------------

sumac::pin D   input  1.275 0.425 1.445 0.595
sumac::pin CLK input  0.535 0.765 0.705 0.935 clock
sumac::pin Q_N output [expr {$x_q - 0.085}] 0.425 [expr {$x_q + 0.085}] 0.595
