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
``doc/energy.rst`` and its Liberty in ``lib/``. The word gate's delays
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

- The CLK net is 61.6 fF, of which 33 fF is wire, and with the eight
  gates' clock inverters it costs 0.307 pJ a cycle by the hand count,
  where the specification allows 0.2 pJ for a whole idle cycle.
- A word gate's enable latch closes when its group clock rises, 0.58 to
  0.67 ns after CLK at ss. At ss a write_low line that WA[1:0] starts
  to deselect 0.4 ns after CLK reaches the latch before it closes, so
  the deselecting path is shorter than 0.18 to 0.27 ns there, and the
  write is lost.
- The selecting path of the same line is slow. In a write whose
  WA[1:0] changed 1.0 ns before CLK, the line reached its middle 0.014 ns
  before CLK at ss, so that path takes about 0.99 ns.

3. Delay of a tree level
------------------------

A wordgate_4 whose GCLK drives a load, with GCLK_N lightly loaded,
rises as the table below gives in ns. The bench drives CLK with a 0.1 ns
ramp and loads GCLK_N with 5 fF.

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

The cell's Liberty gives this arc with GCLK_N carrying GCLK's load, as
in the word rows. With 34 fF on each output the bench gives 1.32 ns at
ss, and with 34 fF on GCLK alone 0.43 ns. A block that uses the cell as
a plain clock gate is therefore timed with its clock about 0.9 ns late
at ss, which is optimistic for hold. Row
``plan:figure:wordgate_single_output`` of ``signoff/pending`` holds this.

4. Idle energy and the gates on CLK
-----------------------------------

Each gate on CLK adds 4.4 fF of device to the CLK net, its share of the
net's wire and a clock inverter of 0.011 pJ a cycle, in the first
macro's hand count. The table below gives the estimated idle cycle for
the trees that remain possible, at tt and 1.8 V, counted the same way.

==================================  =====  =======  ======  ===========  =====
Tree                                Gates  Devices  Wire    Inverters    Idle
==================================  =====  =======  ======  ===========  =====
first macro, hand count             8      35.0 fF  33 fF   0.087 pJ     0.307
five gates at the left of row 1     5      21.9 fF  15 fF   0.054 pJ     0.174
one write gate over the others      1      4.4 fF   6 fF    0.011 pJ     0.045
==================================  =====  =======  ======  ===========  =====

The idle limit is 0.2 pJ, and the architecture's 15% margin puts the
budget at 0.17 pJ. The single write gate meets it with room. Five gates
miss it by 2% and meet the limit itself only while the CLK wire stays
under 15 fF.

5. Budget of each write input
-----------------------------

A hold at a pin is the capture time after CLK plus the capturing
element's own hold, less the input's fastest path. A setup is the
input's slowest path plus the element's own setup, less the capture
time. The specification's setup is 1.0 ns and its hold 0.4 ns. The
estimates at ss for five gates on CLK and for one write gate are below,
in ns after CLK.

=======  ==============  =============  ==========  ============  =========
Input    Captured by     Five, capture  Five, hold  One, capture  One, hold
=======  ==============  =============  ==========  ============  =========
WE       gates on CLK    0.05           0.1         0.05          0.1
WA[3:2]  group gates     0.05           0.1         0.69          0.29
WA[1:0]  word gates      0.60           0.45        1.29          1.14
WD       write drivers   0.85           0.51        1.09          0.75
=======  ==============  =============  ==========  ============  =========

The figures follow from the points below.

- A gate on CLK captures as its latch closes, and WE and WA[3:2] keep
  the first macro's hold of at most 0.1 ns at ss. Their setup is that
  macro's too, 1.133 ns at ss for WA through and4bb_1, whose slowest arc
  is 0.64 ns at ss, over the specification's 1.0 ns.
- The single write gate drives four group gates, two clock buffers and
  about 30 fF of wire, some 58 fF, and rises 0.69 ns after CLK at ss.
  The group gates then capture WA[3:2] behind and4bb_1, whose fastest
  arc is 0.44 ns at ss, so it holds for 0.69 + 0.05 - 0.45 = 0.29 ns
  and its setup falls to 0.64 + 0.31 - 0.69 = 0.26 ns.
- WA[1:0] is held by the deselecting path of its line, under 0.2 ns,
  and set up by its selecting path, about 0.99 ns. A group clock that
  drives four word gates and its line, some 40 fF, rises 0.60 ns after
  its own clock at ss. With the word gate's GATE hold of about 0.05 ns
  and its setup of 0.31 ns, a delay d in front of the predecoder gives a
  hold of 0.45 - d and a setup of 0.70 + d under five gates. Both keep
  0.1 ns of margin only for d from 0.15 to 0.20 ns, too narrow a window
  to hold across corners. Under the single write gate no delay serves.
- Sixteen drivers need 105 fF of clock pins, which one wordgate_4
  cannot drive in time, so each tree gives them two of the kit's
  clkbuf_8, one for each driver row, 0.40 ns into 97 fF at ss. Under
  five gates a data gate drives the buffers, 0.45 ns into 15 fF. The
  driver's own hold in its Liberty is -0.34 ns at ss at the fastest
  slews. The first macro's four data gates, each with four drivers,
  capture at about 0.62 ns and hold WD for about 0.28 ns.

The same sums at tt and ff, with the gate delays of section 3 and the
kit's Liberty at those corners, give the holds below in ns. The deselect
path is taken as shrinking with the gates, to 0.12 ns at tt and 0.08 ns
at ff. The driver has no Liberty at ff, so WD's hold there is not given.

=======  =========  =========  ========  ========
Input    Five, tt   Five, ff   One, tt   One, ff
=======  =========  =========  ========  ========
WA[3:2]  0.1        0.1        0.25      0.22
WA[1:0]  0.28       0.22       0.72      0.56
WD       0.37       none       0.54      none
=======  =========  =========  ========  ========

ss binds every budget, and the single write gate misses the hold of
WA[1:0] at every corner.

6. Read energy
--------------

The table below gives each term of a read cycle in pJ at tt, from the
first macro's hand count, and the same cycle with the clock terms of
each tree.

==============================  ======  ==========  ==============
Term                            First   Five gates  One write gate
==============================  ======  ==========  ==============
CLK net and gate clock pins     0.220   0.120       0.034
Gate clock inverters            0.087   0.054       0.011
RA pins and predecoders         0.221   0.221       0.221
Read-select pairs               0.240   0.240       0.240
Read bitlines                   0.375   0.375       0.375
Output inverters into 10 fF     0.143   0.143       0.143
Read cycle                      1.286   1.153       1.024
==============================  ======  ==========  ==============

The first macro's bench read 6% above its hand count. No tree alone
brings a read under the specification's 1.0 pJ, since the other terms
belong to the kit's predecoders, row drivers and output inverters.

7. Findings
-----------

The study gives the findings below for the second macro.

- The idle budget needs the single write gate. With the first macro's
  write drivers and predecoder, that tree holds WD for about 0.75 ns
  and WA[1:0] for about 1.14 ns at ss, both past the specification's
  0.4 ns, and it delays the word clocks by 0.69 ns at ss, which takes
  the write-through, 3.785 ns at ss in the first macro's Liberty, past
  its 4.0 ns.
- Five gates on CLK keep WE and WA[3:2] but miss the idle budget, and
  they too hold WD for about 0.51 ns, since the drivers' 105 fF of clock
  pins need buffers.
- Either tree therefore rests on three changes outside it. The write
  drivers need far less clock load or more input delay, which is the
  write path's own change. WA[1:0] needs a predecoder with a faster
  selecting path, and the read energy and the write-through need faster
  and lighter read cells, which are the decoder and output cells.
- The tree is to be built with the write path's change and after the
  decoder and output cells, with its budget taken again from their
  Liberty. Until then the first macro's tree stands, and rows
  ``macro:spec:slice_readback_errors``, ``macro:spec:idle_energy`` and
  ``macro:spec:read_energy`` of ``signoff/pending`` stay open.
