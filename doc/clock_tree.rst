.. --------------------------------------------------------------------
.. clock_tree.rst  Design note for the second write clock tree
.. --------------------------------------------------------------------

Write clock tree of the second macro
====================================

1. Purpose
----------

This note studies the write clock tree that is to replace the first
macro's, before any layout. It gives the tree's levels and loads, the
setup and hold budget of each write input at tt, ss and ff, and the
idle and read energy term by term, and it finds what the tree depends
on. The first macro's figures come from ``signoff run
signoff/macro.toml`` at commit 8ef7931, its hand count in
``doc/energy.rst`` at that commit, and its Liberty at commits 730a0cb
for tt and 2b08e64 for ss. The word gate's delays
come from the bench ``doc/gate_delay.sp`` on the word gate extracted at
commit 345a5ed, and the kit cells' delays from the kit's Liberty at an
input slew of 0.1 ns. A figure marked as an estimate is a sum of these,
and no bench has run the tree that it describes.

2. The first tree and its faults
--------------------------------

In the first macro CLK reaches eight wordgate_4 cells. Four data gates,
enabled by WE, each clock the four write drivers of one group of bits.
Four group gates, enabled by WE and by WA[3:2] through the kit's
and4bb_1, and3b_1 and and3_1, each clock the four word gates of one
group of words. A word gate is enabled by one of the four write_low lines
that the kit's predecoder makes from WA[1:0].

The faults of that tree are listed below.

- The CLK net is 68.1 fF in the hand count, 33.1 fF of wire and 35.0 fF
  of the gates' devices. With the eight gates' clock inverters it costs
  0.307 pJ a cycle, where the specification allows 0.2 pJ for a whole
  idle cycle.
- A word gate's enable latch closes when its group clock rises, 0.58 to
  0.67 ns after CLK at ss. At ss a write_low line that WA[1:0] starts
  to deselect 0.4 ns after CLK reaches the latch before it closes, so
  the deselecting path is shorter than 0.18 to 0.27 ns there, and the
  write is lost.
- The selecting path of the same line is slow. In a write whose
  WA[1:0] changed 1.0 ns before CLK, the line reached its middle 0.014 ns
  before CLK at ss, so that path takes about 0.99 ns.
- The macro's Liberty gives a WA setup of 1.133 ns at ss, over the
  specification's 1.0 ns.

3. Delay of a tree level
------------------------

A wordgate_4 whose GCLK drives a load and whose GCLK_N drives 5 fF rises
as the table below gives in ns. The bench drives CLK with a 0.1 ns ramp.

====  =====  =====  =====  =====  =====
Load  10 fF  20 fF  30 fF  45 fF  60 fF
====  =====  =====  =====  =====  =====
tt    0.247  0.291  0.331  0.388  0.445
ss    0.416  0.483  0.540  0.622  0.700
ff    0.173  0.210  0.246  0.298  0.349
====  =====  =====  =====  =====  =====

Each level of gating thus puts about 0.5 ns at ss between CLK and the
elements below it. Those elements capture their inputs that much after
CLK, so an input captured n levels down holds at its pin for about n
times that delay, less its own path.

GCLK's delay grows with the load on GCLK_N too, which the output
inverter's input must discharge through the NAND. With 34 fF on GCLK,
the bench gives 0.43 ns at ss with 0.5 fF on GCLK_N and 1.32 ns with
34 fF, about 26 ps for each fF on GCLK_N. Every gate of the trees below
is taken with 5 fF there. The cell's Liberty gives the arc with both
outputs equally loaded, as in the word rows. A block that uses the cell
as a plain clock gate is timed with its clock up to 0.9 ns late at ss,
which is pessimistic for the hold and optimistic for the setup of what
the gate clocks, and the other way round for what it launches. Row
``plan:figure:wordgate_single_output`` of ``signoff/pending`` holds this.

4. Idle energy and the gates on CLK
-----------------------------------

In the first macro each gate on CLK adds 4.4 fF of device and 4.1 fF of
wire to the CLK net, and a clock inverter of 0.011 pJ a cycle. The table
below gives the idle cycle of the two trees that remain possible, at tt
and 1.8 V, estimated at those rates. An idle cycle holds WE low and RA
held, and its other inputs are taken as held too.

==================================  =====  =======  =======  =========  =====
Tree                                Gates  Devices  Wire     Inverters  Idle
==================================  =====  =======  =======  =========  =====
first macro, hand count             8      35.0 fF  33.1 fF  0.087 pJ   0.307
five gates at the left of row 1     5      21.9 fF  20.7 fF  0.054 pJ   0.192
one write gate over the others      1      4.4 fF   4.1 fF   0.011 pJ   0.039
==================================  =====  =======  =======  =========  =====

The idle limit is 0.2 pJ, and the architecture's 15% margin puts the
budget at 0.17 pJ. The single write gate meets it with room. Five gates
meet the limit while their wire stays under 23.2 fF and the budget only
under 13.9 fF, less than the first macro's rate gives. The first macro's
bench read 6% above its hand count.

5. Budget of each write input
-----------------------------

A hold at a pin is the latest capture after CLK plus the capturing
element's own hold, less the input's fastest path. A setup is the
input's slowest path plus the element's own setup, less the earliest
capture. The specification's setup is 1.0 ns and its hold 0.4 ns, and a
budget keeps 0.1 ns of margin on each. Summed this way, the first
macro's WA setup through and4bb_1 is 0.64 + 0.31 - 0.05 = 0.90 ns
against the 1.133 ns of its Liberty, so every setup below that is
summed from cell delays carries 0.23 ns more at ss for the pin's slew,
wires and pin path. The estimates at ss
are below, in ns.

=======  ==============  =============  ==========  ============  =========
Input    Captured by     Five, capture  Five, hold  One, capture  One, hold
=======  ==============  =============  ==========  ============  =========
WE       gates on CLK    0.05           0.10        0.05          0.10
WA[3:2]  group gates     0.05           0.10        0.69          0.35
WA[1:0]  word gates      0.67           0.54        1.36          1.23
WD       write drivers   0.85           0.51        1.09          0.75
=======  ==============  =============  ==========  ============  =========

The figures follow from the points below.

- A gate on CLK captures as its latch closes, and WE and WA[3:2] keep
  the first macro's hold of at most 0.1 ns at ss and its WA setup of
  1.133 ns.
- The single write gate drives four group gates, two clock buffers and
  about 30 fF of wire, some 58 fF, and rises 0.69 ns after CLK at ss.
  The group gates then capture WA[3:2] behind and4bb_1, whose fastest
  arc is 0.44 ns at ss, so it holds for 0.69 + 0.05 + 0.05 - 0.44 =
  0.35 ns, and its setup falls to 0.64 + 0.31 - 0.69 + 0.23 = 0.49 ns.
- WA[1:0] is held by the deselecting path of its line, which section 2
  bounds only from above, so its holds are lower bounds. It is set up
  by its selecting path, about 0.99 ns. The group clock of the five
  gates rises 0.58 to 0.67 ns after CLK. With the word gate's GATE hold
  of about 0.05 ns and its setup of 0.31 ns, a delay d in front of the
  predecoder gives a hold of at least 0.54 - d and a setup of
  0.99 + 0.31 - 0.58 + d = 0.72 + d. A 0.1 ns margin asks d of at least
  0.24 ns for the hold and at most 0.18 ns for the setup, so no delay
  serves. The setup and hold of WA[1:0] together span at least 1.26 ns
  in either tree, which a tree only moves in time. The span is the
  predecoder's skew between selecting and deselecting, and only a
  faster selecting path shortens it.
- Sixteen drivers need 105 fF of clock pins, which one wordgate_4
  cannot drive in time, so each tree gives them two of the kit's
  clkbuf_8, one for each driver row, 0.40 ns into 97 fF at ss. Under
  five gates a data gate drives the buffers, 0.45 ns into 15 fF. The
  driver's own hold in its Liberty at ss runs from -0.34 ns at the
  fastest slews to -0.70 ns at the slowest, and the holds above take
  the largest. The first macro's four data gates, each with four
  drivers, capture at about 0.62 ns and hold WD for about 0.28 ns.

The same sums at tt and ff, with the gate delays of section 3 and the
kit's Liberty at those corners, give the holds below in ns. The deselect
path is taken as shrinking with the gates, to 0.11 ns at tt and 0.08 ns
at ff, and the captures as the middle of their ranges. The driver has no
Liberty at ff, so WD's hold there is not given.

=======  =========  =========  ========  ========
Input    Five, tt   Five, ff   One, tt   One, ff
=======  =========  =========  ========  ========
WA[3:2]  0.10       0.10       0.31      0.30
WA[1:0]  0.31       0.25       0.75      0.59
WD       0.37       none       0.54      none
=======  =========  =========  ========  ========

6. Write-through and write energy
---------------------------------

The first macro's Liberty gives a write-through of 3.785 ns at ss, from
its slice bench through the drivers, against the specification's 4.0 ns.
Under five gates the drivers capture 0.23 ns later, which takes the
write-through 0.015 ns past its limit if their path sets it. Under the single write
gate the word clocks rise 0.69 ns later as well, 4.5 ns in all. The
slice bench is what judges the write-through, and neither tree has run
on it.

The two clock buffers replace the four data gates' outputs, 141 fF and
0.548 pJ a write in the hand count, by 2 x 97 fF, the data gate's
output and the buffers' own nodes. That is about 0.70 pJ, 0.15 pJ more
a write. The single write gate adds its 58 fF, about 0.19 pJ a write.

7. Read energy
--------------

The table below gives each term of a read cycle in pJ at tt, from the
first macro's hand count, and the same cycle with the clock terms of
each tree.

==============================  ======  ==========  ==============
Term                            First   Five gates  One write gate
==============================  ======  ==========  ==============
CLK net and gate clock pins     0.220   0.138       0.028
Gate clock inverters            0.087   0.054       0.011
RA pins and predecoders         0.221   0.221       0.221
Read-select pairs               0.240   0.240       0.240
Read bitlines                   0.375   0.375       0.375
Output inverters into 10 fF     0.143   0.143       0.143
Read cycle                      1.286   1.171       1.018
==============================  ======  ==========  ==============

No tree alone brings a read under the specification's 1.0 pJ, since
the other terms come to 0.979 pJ and belong to the kit's predecoders,
row drivers and output inverters.

8. Findings
-----------

The study gives the findings below for the second macro.

- The idle budget needs the single write gate, which also brings the
  WA setup within the specification.
- In either tree WD holds past the specification's 0.4 ns at ss with the
  first macro's write drivers, whose 105 fF of clock pins need buffers,
  and the later capture takes the write-through past 4.0 ns.
- In either tree the predecoder's skew leaves WA[1:0] no delay that
  meets its setup and its hold at ss.
- The tree therefore rests on a write driver with far less clock load
  or more input delay, which is the write path's own change, and on a
  predecoder with a faster selecting path and faster read cells, which
  are the decoder and output cells. The read energy rests on the latter
  as well.
- The tree is to be built with the write path's change and after the
  decoder and output cells, with its budget taken again from their
  Liberty. Until then the first macro's tree stands, and rows
  ``macro:spec:slice_readback_errors``, ``macro:spec:idle_energy`` and
  ``macro:spec:read_energy`` of ``signoff/pending`` stay open.

9. Review
---------

One reviewer with only the specification and the first version of this
note tried to break it. The fifteen findings, and what this version
changed for each, are in the project's design review table, section 5.
