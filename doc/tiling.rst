.. --------------------------------------------------------------------
.. tiling.rst  Strap tracks and pin positions of the array cells
.. --------------------------------------------------------------------

Tiling tracks of the array cells
================================

1. Purpose
----------

This note fixes where the tiler straps the array cells of the register file.
Every array cell keeps its pins under these tracks and its own metal off them.
It refines section 6 of the architecture, whose layers and directions it keeps.

2. Tracks
---------

The tracks are horizontal met1 lines, 0.14 um wide, on the 0.34 um met1 grid
of sky130_fd_sc_hd. They lie between the rails of every word row and are given
by the y of their centre above the row's lower rail. The mcon pads that the
tiler drops on a pin are 0.23 um tall, which leaves 0.155 um to the next track.

.. list-table::
   :header-rows: 1
   :widths: 8 10 50 32

   * - Track
     - y (um)
     - Net
     - Span
   * - T1
     - 0.51
     - via pads of the write bitline on the latch's D and of the read
       bitline on the read select's Z
     - one pad a bitline in each row
   * - T2
     - 0.85
     - S of word w
     - whole row
   * - T3
     - 1.19
     - the latch's own GATE jumper, and the jumper from the latch's Q_N to
       the read select's A
     - inside one bit
   * - T4
     - 1.53
     - GCLK of word w, to the latch's GATE
     - whole row
   * - T5
     - 1.87
     - GCLK_N of word w, to the latch's GATE_N
     - whole row
   * - T6
     - 2.21
     - S_N of word w
     - whole row

3. Latch pins
-------------

The pins of sumac_lf__latch_1 are on li1 at the positions below, measured
from the cell's lower left corner. Each pin reaches the y of its track.

.. list-table::
   :header-rows: 1
   :widths: 12 34 20 34

   * - Pin
     - li1 shape (um)
     - Track
     - Strap
   * - D
     - x 0.175 to 0.345, y 0.265 to 2.440
     - T1
     - mcon, met1 pad and via1 at x 0.26 to the write bitline
   * - GATE
     - x 1.195 to 1.365, y 1.105 to 1.905
     - T4
     - mcon at x 1.28
   * - GATE_N
     - x 0.515 to 0.685, y 1.575 to 1.955
     - T5
     - mcon at x 0.60
   * - Q_N
     - x 2.515 to 2.685, y 0.265 to 2.440
     - T3
     - mcon at x 2.60, jumper to the right into the read select

The latch's own met1 is the GATE jumper on T3 from x 0.455 to 1.425. Its
GATE pin is a second li1 piece at x 0.515 to 0.685, joined by that jumper, so
the tiler may strap either piece. The tiler draws nothing on T3 over the latch
left of x 1.565, which keeps 0.14 um to the jumper.

4. Word gate pins
-----------------

A word row holds, from the left, a tap, the word gate, the read row
driver, a tap and the bit cells. The word gate stands before the row
driver, so that no line of the row crosses it: its own met1 fills every
track. GCLK and GCLK_N start at the word gate and cross the row driver,
which keeps T4 and T5 free of its own metal. The pins of
sumac_lf__wordgate_4 are below.

.. list-table::
   :header-rows: 1
   :widths: 12 34 20 34

   * - Pin
     - Shape (um)
     - Track
     - Strap
   * - GATE
     - li1, x 0.175 to 0.345, y 0.265 to 2.440
     - T1
     - mcon, met1 pad and via1 at x 0.26 from the predecode line
   * - CLK
     - li1, x 3.585 to 3.755, y 0.995 to 1.955, and the cell's met1 on T5
       from x 0.455 to 3.815
     - T5
     - via1 on the cell's met1 from the group clock line
   * - GCLK
     - li1, x 5.395 to 5.565, y 0.265 to 2.440
     - T4
     - mcon at x 5.48, the row's GCLK line to the right
   * - GCLK_N
     - li1 lane at y 0.995 to 1.325 and the cell's met1 column, x 4.63
       to 4.77, y 0.395 to 2.325
     - T5
     - the row's GCLK_N line, joined to the column at x 4.70

The word gate's own met1 is CLK on T5 and CLKB on T3, each from the
left, EN on T2 from x 2.035 to 4.445, and the GCLK_N column with its
arm on T6 from x 3.945 to 4.77.

5. Rules for the later array cells
----------------------------------

The read select, the write driver and the word gate follow the rules below.

- Whole-row tracks T2, T4, T5 and T6 carry no met1 of any cell.
- Inner met1 of a cell lies on T3 only, and the cell's table in this note
  gives its x range.
- A pin that the tiler straps is an li1 shape at least 0.17 um by 0.17 um
  centred on its track's y.
- The bitlines are vertical met2 over their pins, and no array cell draws
  met2.

6. Read select pins
-------------------

The read select stands to the right of its bit's latch. The pins of
sumac_lf__readsel_1 are on li1 at the positions below, measured from the
cell's lower left corner.

.. list-table::
   :header-rows: 1
   :widths: 12 34 20 34

   * - Pin
     - li1 shape (um)
     - Track
     - Strap
   * - A
     - x 0.215 to 0.385, y 0.995 to 1.325
     - T3
     - mcon at x 0.30, the latch's Q_N jumper from the left
   * - S
     - x 0.895 to 1.185, y 0.765 to 0.935, and its contact pad at
       x 0.895 to 1.065 up to y 1.145
     - T2
     - mcon at x 1.10
   * - S_N
     - x 0.725 to 1.055, y 2.125 to 2.465
     - T6
     - mcon at x 0.89
   * - Z
     - x 0.555 to 1.185, y 0.425 to 0.595, with a column at x 0.555
       to 0.725 up to a second lane at y 1.465 to 1.795
     - T1
     - mcon, met1 pad and via1 at x 0.64 to the read bitline

The read select draws no met1 of its own besides the rails, so its inner
met1 range is empty and the Q_N jumper may cross the cell as far as A.
S is strapped at x 1.10 and Z at x 0.64, which keeps the mcon pad on T2
and the via pad on T1 more than 0.14 um of met1 apart, and their mcons
more than 0.19 um apart.

7. Write driver pins
--------------------

The write drivers stand in the two bottom rows, each under a pair of
columns, where no word line runs. GCLK_W runs on T2 across the row and
each bit's WD and write bitline come down on met2. The pins of
sumac_lf__writedrv_2 are on li1 at the positions below, measured from
the cell's lower left corner.

.. list-table::
   :header-rows: 1
   :widths: 12 34 20 34

   * - Pin
     - li1 shape (um)
     - Track
     - Strap
   * - D
     - x 1.275 to 1.445, y 0.425 to 1.095
     - T1
     - mcon, met1 pad and via1 at x 1.36 from the WD line
   * - CLK
     - x 0.535 to 0.705, y 0.765 to 0.935, part of the CLK net
     - T2
     - mcon at x 0.62 from the GCLK_W line
   * - Q_N
     - x 8.285 to 8.455, y 0.265 to 2.440
     - T1
     - mcon, met1 pad and via1 at x 8.37 to the write bitline

The driver's own met1 does not keep to T3. CLKB runs on T3 from x 0.115
to 5.14 and jogs up to the slave latch's close pad, which takes x 5.00
to 5.575 up to y 1.855. CLK runs on T6 from x 0.875 to 6.255 and on T3
from x 5.285 to 6.255. The two latch cores each hold their open pair on
T3, so the second clock phase needs a second track. T1 and T2 are free
over the whole cell, and T4 and T5 are free outside the jog.

8. Tiled array
--------------

The tiler in ``layout/macro/`` places the cells by name and draws the
straps below. The slice and the macro come from the same procedure, and
the schematic generator ``macro/schematic.tcl`` writes the same circuit
from the same parameters. Rows 0 to 3 hold the periphery and row 4 + w
holds word w. Odd rows are flipped, so rail k is ground when k is even
and supply when k is odd.

The rows of the tiled array are listed below.

.. list-table::
   :header-rows: 1
   :widths: 10 40 50

   * - Row
     - Decoder column, x 0 to 11.04
     - Bit columns, from x 11.04
   * - 0
     - taps only
     - the output inverters, one under each column at the column's
       x + 3.22
   * - 1
     - the read_high predecoder
     - per group of four columns, its enable gate, its group gate and
       its data gate
   * - 2
     - the read_low predecoder
     - the write drivers of the odd bits, each under a pair of columns
   * - 3
     - the write_low predecoder
     - the write drivers of the even bits, mirrored
   * - 4 to 19
     - a tap, the word gate, the row NAND and inverter, a tap
     - the bit cells, with a tap after each group of four

The bit columns are 10 sites wide, and a group of four takes 41 sites
with its tap, so a pair of columns is exactly one write driver wide. The
periphery rows are always 188 sites wide. A slice holds the drivers of
the groups that hold its bits, and the drivers past its bits are its
dummy clock loads.

9. Decoder column lines
-----------------------

Sixteen vertical met2 lines run in the decoder column, at the x given
below from the rows' left end. Each one ends at its source in the
periphery and at the highest word row that uses it.

.. list-table::
   :header-rows: 1
   :widths: 22 34 44

   * - Lines
     - x (um)
     - Word row strap
   * - write_low 0 to 3
     - 0.72, 1.18, 1.64, 2.10
     - the word gate's GATE, mcon at x 0.72 and met1 on T1
   * - group_clock 0 to 3
     - 2.56, 3.02, 3.48, 3.94
     - via1 on the word gate's own CLK met1 on T5
   * - read_low 0 to 3
     - 5.61, 6.07, 6.53, 6.99
     - the row NAND's B, mcon at x 7.36 on T3, met1 down to T1
   * - read_high 0 to 3
     - 7.82, 8.29, 8.75, 9.21
     - the row NAND's A, mcon at x 8.29 and met1 on T3

The row NAND drives S_N on T6 from x 8.42 and, through an li1 bridge at
x 9.115 to 9.305, the row inverter, which drives S on T2 from x 9.93.
GCLK starts on T4 at the word gate's x 5.94 and GCLK_N on T5 at its
column, x 5.09. The latch's GATE is strapped by a met1 bridge from the
T4 line down to the latch's own GATE jumper, at the latch's x 0.90 to
1.10, which keeps every mcon of the T4 line clear of the jumper.

10. Periphery
-------------

Each predecoder carries its inputs on T2 and T4 and its outputs to their
lines on T1, T5 and T6. Its inputs come down at x 9.70 and 10.16 from
met3 lines at y 0.34 + 0.68 j, which also carry CLK, WE, WA[3] and
WA[2] to row 1. The group clocks return to the decoder column on row
0's tracks T2, T4, T5 and T6.

A data gate clocks the four drivers of its group, through a met1 line on
T2 of each driver row and a met2 jumper at each driver onto the cell's
own CLK met1 on T6. Each data gate carries four drivers' clock pins,
about 26 fF at 6.54 fF a pin. A single data gate for all sixteen
carried about 105 fF, and its slower write clock captured data changed
0.4 ns after CLK, as the design review's finding 4 foresaw.

The supply straps are met3 over rails 4, 5, 8, 9, 12, 13, 16, 17 and
the top rail, and join met2 supply columns at the taps.

11. Pins and supply straps
--------------------------

The pins are drawn for a block that places the macro with its LEF alone.
The inputs are met3 pins at the left edge, on the met3 lines at y 0.34 +
0.68 j. Each input's line is 0.33 um wide from the edge to its last via,
as wide as the via2 landing. WD and RD are met2 pins at the bottom edge.
Each is a wire 0.26 um wide, as wide as a via1 pad, from the edge to the
top of its via1. It stands on the first of the platform's met2 tracks
right of the write driver's D or of the output inverter's Y, and the Y
reaches it along T1.

Four met4 straps 1.60 um wide run over the whole height of the macro.
Each joins the met3 straps of its net through via3, VPWR at a quarter
and VGND at three quarters of each half of the word rows' width. The
straps are the supply pins, which the platform's macro grid joins to its
met5 stripes. The slice has one pair.

Magic writes a pin as one rectangle grown from its label along the wire
and leaves contacts out of pins and obstructions. The tiler therefore
draws every pin as a single rectangle and writes the LEF twice, its
shapes from a view with the tiler's vias painted as their two metals and
its antenna areas from the layout itself.

12. Frame
---------

The coordinates of this note are in the row frame, whose origin is the
lowest rail's centre at the left end of the rows. The n-well overhangs
the rows by 0.19 um and the lowest rail reaches 0.24 um below them. The
tiler draws every shape shifted by that corner, so that the layout's
lower left corner, the GDS origin and the LEF ORIGIN all stand at 0 0.
