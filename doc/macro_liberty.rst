.. --------------------------------------------------------------------
.. macro_liberty.rst  Method and figures of the macro's Liberty
.. --------------------------------------------------------------------

Liberty of the register file macro
==================================

1. Purpose
----------

This note gives how the Liberty of the macro ``sumac_lf__rf16x16`` is made
and what it holds. The files are ``lib/sumac_lf__rf16x16__CORNER.lib``,
written by ``char/macro_lib.tcl``. ``make macro-lib`` makes them at
tt_025C_1v80, ss_100C_1v60 and ff_n40C_1v95, and the files at tt and ss
are committed. The run takes too long for ``make check``, which does not
call it.

2. Sources
----------

Each figure comes from one of the two extracted netlists below. The full
macro holds about 4,300 devices, too many for the thousands of runs that
the searches take, so the searches, RA to RD and the pin capacitance
come from the slice with the macro's loads added. The slice's loads do
not reproduce the macro's write-through, whose word clock pair carries
sixteen latches that switch together, so CLK to RD comes from twenty
runs of the full macro.

.. list-table::
   :header-rows: 1
   :widths: 34 66

   * - Netlist
     - Figures
   * - ``sumac_lf__rf16x1``, with the macro's extra loads
     - RA to RD delay and slew, setup and hold of WA, WE and WD, pulse
       width of CLK, pin capacitance
   * - ``sumac_lf__rf16x16``
     - CLK to RD delay and slew, energy per write, read and idle cycle,
       leakage

Both come from ``signoff extract signoff/macro.toml DESIGN``. Every deck
uses the kit's combined models at the corner's section, one ngspice
thread and straight input ramps. The thresholds are the kit's, delay at
50% and slew from 20% to 80%. The full macro's decks use ``.options
klu``, and the slice's decks use ngspice's default sparse solver. Under
KLU the transients of the slice drawn from its corner stop in their
first steps with a timestep too small. On the slice of commit 58565c6,
which runs under both, the RA to RD deck of the fastest slew at tt
printed the same figures under both.

3. Extra loads
--------------

The slice holds every word, the decoder column, the clock tree and the
four write drivers of group 0, and only one of the sixteen bit columns. Each net that in the
macro reaches all sixteen columns gets a grounded capacitor in the
slice's decks, and the slice's netlist is flattened into the deck so that
the capacitor reaches the net. The capacitor is the macro's extra load.

    extra load = C(macro net) - C(slice net) + n x (C(pin) - C(pin wire))

C of a net is the sum of every extracted capacitor with one end on it,
coupling capacitors counted as grounded. n is the number of pins that
the slice lacks on the net. C(pin) is the pin's capacitance in the cell
Liberty ``lib/sumac_lf__CORNER.lib``, and at ff, where no cell Liberty
exists, the tt figure. C(pin wire) is the pin's own wire in the cell's
extracted netlist. The macro's extraction already holds that wire, and
adding the whole pin capacitance would count it twice. The wire is
0.25 fF of the read select's 0.61 fF on S and 3.04 fF of the write
driver's 6.54 fF on CLK at tt. The gates that each net drives in the
macro, less those in the slice, must equal n times the pin's gates in
the cell's schematic, or the run stops.

The nets and their extra loads at tt are listed below.

.. list-table::
   :header-rows: 1
   :widths: 26 20 14 20 20

   * - Nets
     - Lacking pins
     - n
     - Wire added (fF)
     - Extra load (fF)
   * - select_W, each word
     - read select S
     - 15
     - 17.9 to 18.1
     - 23.2 to 23.5
   * - select_n_W, each word
     - read select S_N
     - 15
     - 20.6 to 20.8
     - 29.6 to 29.8
   * - word_clock_W, each word
     - latch GATE
     - 15
     - 26.1 to 26.4
     - 38.3 to 38.7
   * - word_clock_n_W, each word
     - latch GATE_N
     - 15
     - 25.7 to 26.0
     - 37.7 to 38.0
   * - write_clock_G, groups 1 to 3
     - write driver CLK
     - 4
     - 18.5
     - 32.5

The slice labels write_clock_0 only. Its other data gate outputs are
found by their circuit, a gate whose latch takes WE and whose NAND takes
CLK, and are taken left to right by the position that ``signoff
extract`` puts in an unlabelled net's name. write_clock_0 drives the
same four drivers in both netlists and gets no load.

4. Timing
---------

The delay tables take 5 of the 7 points of the characteriser's slew
index, from 0.01 ns to 1.5 ns, and of the word gate's load index, from
0.5 fF to 80 fF, which about halves the run time of the tables.
``make macro-lib MACRO_POINTS=7`` makes the full 7 by 7 tables.

RA to RD is measured over a walk of RA from word 0 round the Gray cycle
0, 1, 3, 2, 6, 7, 5, 4, 12, 13, 15, 14, 10, 11, 9, 8 and back, 32 moves
that leave and enter every word twice. Each word holds the parity of its
address, so that every move changes RD. The walk makes each RA bit rise
and fall under both RD edges, and each table entry is the worst of the
sixteen moves with that RD edge. The walk runs as two transients, round
the cycle and back.

CLK to RD comes from the full macro, one deck for each slew and for each
of words 0, 5, 10 and 15, one in each group. Each deck writes all 1 over
all 0 for the rising table and then all 0 for the falling one, with RA
equal to WA and the write drivers starting at 0. RD bit b carries load
point (b + k) mod n, counted from 0, where n is the number of loads and
k the word's place in that list, so that each deck holds every load and
each load is taken on other bits in each deck. Each table entry is the
worst of the words and of the bits that carried its load.

Setup and hold are searched at a slew of 0.122 ns on CLK and the pin,
by bisection from a passing offset of 1.5 ns to a failing one of -1.0 ns
until the bracket is 2 ps or less. The two ends run first, and a search
whose ends do not bracket its answer stops the run. A trial writes a
word, whose latches close at the falling edge of CLK 5 ns later. It
passes when the storage node of every word lies within 10% of its rail
from 1.5 ns to 2 ns after the close, the target at its final value and
every other word at its contents. The latches start from initial
conditions, which hold through the gmin stepping that some operating
points at ss need, where nodesets alone are dropped. The write driver
of the slice's bit starts in the same way from the opposite of the
target's final value. A write whose driver is not clocked then leaves
the target wrong, and so does a word that opens when it should not.
The cases are listed below, and each pin's constraint is the worst of
its cases. A timing tool checks each WA bit against the constraint of
its own edge, so both edges of WA take the worst of all its cases.
With the moves of each bit alone, a move apart searched with both bits
at one offset then bounds every pair of edges that each keep that
constraint. An edge of either bit further from CLK only moves each
decode's change further from it, and the word that the address passes
between the two edges is reached as in a move of one bit alone.

.. list-table::
   :header-rows: 1
   :widths: 14 86

   * - Pin
     - Cases
   * - WD
     - WD0, the slice's one bit, written into word 15 over the opposite
       stored value
   * - WE
     - words 3, 6, 9 and 12, one in each group, where a 1 is written
       over a 0 when WE rises before the edge or falls after it, and
       the 0 stays in the other two cases
   * - WA
     - WA0, WA1 and both together moving between a target and the word
       that differs from it in those bits alone, from a word of each
       group, and WA2 and WA3 from words of two groups each way, so that
       every group is a target of each bit. WA0 and WA1 also move apart,
       one rising and the other falling at the same offset, between the
       second and third words of every group in both directions. A 1 is
       written over a 0.

Pin capacitance is the charge into the pin over one swing, the larger of
the two edges and the worst bit of a bus, with CLK taken in a write
cycle and in an idle one. The macro's extra wire on the port is added,
at most 2.5 fF on WE.

5. Pulse width of CLK
---------------------

The least high and low pulse of CLK are searched at the slew of section
4, by bisection from a passing width of 3.204 ns, the ramp and 3 ns, to
a failing width of no pulse, until the bracket is 2 ps or less. The two
ends run first, and a search whose ends do not bracket its answer stops
the run with its deck named. A width runs from the 50% point of one
edge of CLK to that of the next, and a width shorter than the ramp
leaves a runt pulse. The high pulse is the worst of its cases, and so is
the low. The Liberty gives them as the rise_constraint and
fall_constraint of one min_pulse_width group on CLK.

A trial is judged as the setup and hold trials are, on the storage
node of every word from 1.5 ns after the last falling edge of CLK, and
its write driver starts from the opposite of the value that its first
edge writes. WE stays high. WA and WD move to their next values 0.4 ns
after a rising edge, where the read-back stimulus ends their hold.

A high trial holds CLK low but for the searched pulse, whose rising edge
writes the target over the opposite value. WA then moves to the victim,
the word that differs from the target in WA0 and holds the target's old
value. A low trial writes the victim at a first edge, with CLK high for
5 ns. WA then moves to the target and WD to the opposite value, and the
edge that ends the searched low pulse writes the target. The victim then
holds the opposite of the target's new value, as in the read-back
stimulus. The cases and what each exercises are listed below.

.. list-table::
   :header-rows: 1
   :widths: 10 40 50

   * - Pulse
     - Cases
     - Exercised
   * - high
     - words 0, 5, 10 and 15, one in each group, each written with a 1
       and with a 0
     - the gated clocks of the group and of the word, whose pulse must
       open the target's latches, and the write driver, a flip-flop on
       the rising edge of its gated clock, whose new data the open
       latches must take before the word's clock falls
   * - low
     - each WA bit between a target and a victim that differ in that
       bit alone, from word 0, the bit and the data rising together and
       falling together
     - the enable latches of the group gates for WA2 and WA3 and of the
       word gates for WA0 and WA1, open while their clock is low, which
       must take the new address, the victim's latches, open while its
       word clock is high, which must close before the new data reaches
       the bitline, and the write driver's first latch, open while its
       gated clock is low, which must take the new WD

6. Energy and leakage
---------------------

The energies come from one ngspice run of the extracted full macro. Its
latches start from a fixed random content, and each input moves at most
once a cycle, 0.4 ns after the rising edge of a 10 ns clock. Three writes
to random words with random data, three reads of random words with WE
low and two idle cycles follow one another, and the middle cycle of each
kind is measured, so that a like cycle stands on both sides of it. RD
carries no load, and each figure is the charge of the supply over the
cycle times vdd. The run reads each read address back on RD, and a
wrong bit stops it.

The Liberty books the write cycle on CLK's rise_power when WE is high
and the idle cycle when WE is low. Each RA edge holds the read cycle
less the idle cycle, shared by the RA bits that the measured read moves.
Leakage is an operating point at a gmin of 1e-15 S with the inputs where
the run starts, and every latch must hold a level within 2% of a rail
there.

7. Figures
----------

The figures of the committed corners are listed below. Both files come
from the sources at commit ce0e256, each from a run of ``make
macro-lib`` at its corner beside the other. The run at tt took 4319 s
and the run at ss 4082 s, each with at most four ngspice runs at a time.
No run at ff_n40C_1v95 was made on these sources, and no file of it is
committed. The delays are the worst of the rising and falling tables at
an input slew of 0.122 ns and 10 fF on RD, interpolated in the tables,
and each setup and hold is the worse of its rising and falling
constraint. Every slice deck solved its operating points without gmin
stepping, so every latch kept its nodeset. Every deck of the full macro
stepped gmin, through which its initial conditions hold, but the five
write-through decks of word 0 at ss, which solved without it.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Figure
     - tt_025C_1v80
     - ss_100C_1v60
   * - RA to RD (ns)
     - 2.043
     - 3.251
   * - CLK to RD (ns)
     - 2.342
     - 3.979
   * - WA setup (ns)
     - 0.602
     - 1.211
   * - WA hold (ns)
     - 0.199
     - 0.300
   * - WE setup (ns)
     - 0.371
     - 0.661
   * - WE hold (ns)
     - -0.066
     - -0.084
   * - WD setup (ns)
     - 0.047
     - 0.158
   * - WD hold (ns)
     - 0.014
     - -0.113
   * - CLK high pulse (ns)
     - 0.918
     - 1.696
   * - CLK low pulse (ns)
     - 0.355
     - 0.415
   * - CLK capacitance (fF)
     - 63.6
     - 62.6
   * - WE capacitance (fF)
     - 57.7
     - 57.4
   * - WA capacitance (fF)
     - 25.7
     - 25.5
   * - WD capacitance (fF)
     - 6.1
     - 6.0
   * - RA capacitance (fF)
     - 12.6
     - 12.5
   * - CLK energy, WE high (pJ)
     - 2.667
     - 2.086
   * - CLK energy, WE low (pJ)
     - 0.092
     - 0.069
   * - RA energy a edge (pJ)
     - 0.281
     - 0.223
   * - Leakage (nW)
     - 3.50
     - 4.51

The worst WA setup is that of WA0 falling and WA1 rising into word 2,
and the worst WA hold that of WA0 and WA1 rising together from word 12,
at both corners. Of the moves apart, the slowest hold is that of WA0
falling and WA1 rising from word 13, 0.130 ns at tt and 0.208 ns at ss.
The worst WE setup is that of WE rising into word 3,
whose group enable is the kit's and4bb_1. The worst high pulse is that
of word 15 written with a 1 at both corners, and the worst low pulse
that of WA2 rising at tt and WA0 falling at ss. The least of the cases
is 0.763 ns high and 0.280 ns low at tt, and 1.441 ns high and 0.402 ns
low at ss.

``make read-check`` on the tt file made at commit 89741bf, whose RD
tables this run's files repeat to the last digit, and the same check run
once on its ss file, gave the delays below on the full macro at 0.122 ns
and 10 fF, each the worst over the moves and bits with the amount by
which it exceeds the Liberty's table. The slowest bit is RD13 in each
arc and edge but CLK to RD rising, where it is RD3, and the slowest
moves are word 3 to word 2 rising and word 7 to word 6 falling. All
eight lie within the 5% that the check allows.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Delay on the full macro (ns)
     - tt_025C_1v80
     - ss_100C_1v60
   * - RA to RD, RD rising
     - 1.717, +1.8%
     - 2.714, +2.5%
   * - RA to RD, RD falling
     - 2.069, +1.2%
     - 3.301, +1.5%
   * - CLK to RD, RD rising
     - 2.001, +0.6%
     - 3.486, +0.6%
   * - CLK to RD, RD falling
     - 2.351, +0.4%
     - 4.088, +2.7%

``make write-check`` on this run's files writes a word with WA's hold
and WE's setup and hold each 20 ps inside those of each file, on the
slice with the macro's loads. Two more cases move WA0 and WA1 apart,
from word 13 to word 14 after CLK at each bit's own hold and from word
14 to word 13 before CLK at each bit's own setup, both with 20 ps to
spare. At both corners the target is written and every other word keeps
its value in all five cases. ``make pulse-check`` set the widths of
this run's tt file against decks of its own, with PWL sources and the
storage nodes read. A high pulse 2% over the file's writes a 1 into word
15 and leaves word 14, and one 30% short leaves word 15 unwritten. A low
pulse 2% over the file's writes word 4 after word 0 and leaves word 0,
and one 30% short leaves word 4 unwritten. The 2% covers the few
picoseconds by which the check's PWL pulse and the characteriser's
behavioural pulse differ.

8. Limits
---------

Three figures are over the specification. The write cycle at tt is over
its 1.5 pJ, even without the input drivers and the 10 fF on RD of the
specification's bench. At ss, RA to RD is over its 3.0 ns of read access
and the setup of WA over the 1.0 ns that the read-back stimulus applies.
CLK to RD at ss is under the 4.0 ns of write-through in the Liberty, but
the full macro's slowest bit in the read check is over it.

Both pulse widths lie inside the 5 ns high and low of the
specification's 10 ns clock at a 50% duty cycle.

WD is measured on the slice's one bit into word 15, and the other
fifteen bits of the macro are taken to be alike. WE is searched into one
word of each group. WA0 and WA1 each move from a word whose other low
bit is 0, together from words whose low bits are equal, and apart
between the second and third words of a group, so a move with the other
low bit at 1, such as word 2 to word 3, is not searched. WA2 and WA3
move from the first word of a group only, and no move of a low bit
together with WA2 or WA3 is searched. Giving both edges of WA the worst
of its cases makes the falling hold 0.171 ns longer at tt and 0.267 ns
longer at ss than the worst case in which every moving bit falls. The
high pulse is searched on one word of each group, and the low pulse on
words one WA bit away from word 0. Setup, hold and the pulse widths hold
one point, at one slew of CLK and the pin.

RA to RD is measured on the slice's one bit, and CLK to RD into one word
of each group, where each load point falls on 12 or 13 of the 16 bits.
At the read check's one point both lie under the full macro's slowest
bit, by the amounts of section 7. A run of the slice with the macro's
loads outside the repository, on the sources at commit e322c03 at tt
with 0.122 ns and 10 fF, wrote a 0 over a 1 into each word. The first
word of each group wrote through slowest, word 12 in 2.273 ns against
2.264 ns in word 15, and the spread within each other group was smaller.
Words 5, 10 and 15, which the table takes, were up to 0.4% faster than
their groups' first words there.

The delay tables have 5 points a side, not the characteriser's 7. RD
carries no capacitance attribute. Leakage is given for one state, the
inputs and contents where the energy run starts.

The order of the slice's unlabelled write clocks rests on the names that
``signoff extract`` gives them. If it named them otherwise, the run would
stop at that net rather than load the wrong one.
