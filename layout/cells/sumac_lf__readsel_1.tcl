# ----------------------------------------------------------------------
# sumac_lf__readsel_1.tcl  Read select, three-state inverter, three sites
# ----------------------------------------------------------------------
#
# One n strip and one p strip, each a stack from its supply contact on
# the left through the A gate and the select gate to the Z contact on
# the right. A and S are contacted between the strips, and S_N above
# the p strip, because three contacts do not fit between the strips in
# three sites. A poly contact keeps 0.235 um from p diffusion, so the
# S_N contact caps the p strip at 0.575 um. Z crosses between the
# strips in a column left of the S pad, which keeps that pad 0.21 um
# of poly space from the A gate. The S pin lies right of Z's, so that
# the tiler's pads on T2 and T1 keep their met1 space.

set nfet sky130_fd_pr__nfet_01v8
set pfet sky130_fd_pr__pfet_01v8_hvt

sumac::begin sumac_lf__readsel_1 3

# ---------------- Floorplan ----------------

# columns
set x_supply  0.26
set x_data    0.47
set x_select  0.89
set x_output  1.10

# strips
set n_bottom  0.235
set n_top     0.705
set p_bottom  1.485
set p_top     2.060
set left      0.135
set right     1.225

# ---------------- Poly ----------------

# Routing poly goes in first, so that the gates painted later over the
# diffusion become standard-cell devices.

# A: one column through both strips, contact to its left
sumac::poly        [expr {$x_data - 0.075}] [expr {$n_top + 0.13}] \
                   [expr {$x_data + 0.075}] [expr {$p_bottom - 0.13}]
sumac::polycontact 0.300 1.160 y

# S: contact above the n strip, its pad flush with the column's left
sumac::poly        [expr {$x_select - 0.075}] 0.815 1.115 1.145
sumac::polycontact 0.980 0.980 y

# S_N: contact above the p strip
sumac::poly        [expr {$x_select - 0.075}] [expr {$p_top + 0.13}] \
                   [expr {$x_select + 0.075}] 2.295
sumac::polycontact $x_select 2.380 y

# one nitride cut band over the A and S contacts, as the kit draws it
sumac::npc_band 0.795 1.345

# ---------------- Diffusion and devices ----------------

sumac::diffusion $nfet $left $right $n_bottom $n_top
sumac::diffusion $pfet $left $right $p_bottom $p_top
foreach x [list $x_data $x_select] {
    sumac::gate $nfet $x $n_bottom $n_top
    sumac::gate $pfet $x $p_bottom $p_top
}

# one contact at each end of each strip, 0.06 um inside the strip's
# edge across it
sumac::contact $nfet $x_supply 0.430
sumac::contact $nfet $x_output 0.430
sumac::contact $pfet $x_supply 1.915
sumac::contact $pfet $x_output 1.630

# ---------------- Local interconnect ----------------

# supply contacts to the rails
sumac::li [expr {$x_supply - 0.085}] -0.085 [expr {$x_supply + 0.085}] 0.595
sumac::li [expr {$x_supply - 0.085}]  1.750 [expr {$x_supply + 0.085}] 2.805

# A pad, reaching up to the A track
sumac::li 0.215 0.995 0.385 1.325

# Z: n contact, lane over the n strip, column, lane over the p strip
sumac::li [expr {$x_output - 0.085}] 0.265 [expr {$x_output + 0.085}] 0.595
sumac::li 0.555 0.425 [expr {$x_output + 0.085}] 0.595
sumac::li 0.555 0.425 0.725 1.795
sumac::li 0.555 1.465 [expr {$x_output + 0.085}] 1.795

# S pad, reaching down to the S track and right to the S pin
sumac::li 0.895 0.765 1.065 1.145
sumac::li 0.895 0.765 1.185 0.935

# S_N pad, reaching down over the S_N track
sumac::li 0.725 2.125 1.055 2.465

# ---------------- Pins ----------------

sumac::pin A   input  0.215 1.105 0.385 1.275
sumac::pin S   input  1.015 0.765 1.185 0.935
sumac::pin S_N input  [expr {$x_select - 0.085}] 2.125 [expr {$x_select + 0.085}] 2.295
sumac::pin Z   output 0.555 0.425 0.725 0.595
