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
the timing takes, so the timing comes from the slice with the macro's
loads added.

.. list-table::
   :header-rows: 1
   :widths: 34 66

   * - Netlist
     - Figures
   * - ``sumac_lf__rf16x1``, with the macro's extra loads
     - RA to RD delay and slew, CLK to RD delay and slew, setup and hold
       of WA, WE and WD, pin capacitance
   * - ``sumac_lf__rf16x16``
     - energy per write, read and idle cycle, leakage

Both come from ``signoff extract signoff/macro.toml DESIGN``. Every deck
uses the kit's combined models at the corner's section, one ngspice
thread, ``.options klu`` and straight input ramps. The thresholds are the
kit's, delay at 50% and slew from 20% to 80%.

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
     - 17.8 to 18.1
     - 23.2 to 23.4
   * - select_n_W, each word
     - read select S_N
     - 15
     - 20.5 to 20.8
     - 29.5 to 29.8
   * - word_clock_W, each word
     - latch GATE
     - 15
     - 26.0 to 26.4
     - 38.3 to 38.6
   * - word_clock_n_W, each word
     - latch GATE_N
     - 15
     - 25.7 to 26.0
     - 37.7 to 38.0
   * - write_clock_G, groups 1 to 3
     - write driver CLK
     - 4
     - 18.3
     - 32.3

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

RA to RD is measured over a walk of sixteen RA moves from word 0, with
each word holding the parity of its address, so that every move changes
RD. The walk makes each RA bit rise and fall under both RD edges, and
each table entry is the worst of the eight moves with that RD edge. CLK
to RD is a write of word 15 with RA equal to WA, a 1 over a stored 0 for
the rising table and a 0 for the falling one.

Setup and hold are searched at a slew of 0.122 ns on CLK and the pin, by
bisection from a passing offset of 1.5 ns to a failing one of -1.0 ns
until the bracket is 2 ps or less. The two ends run first, and a search
whose ends do not bracket its answer stops the run. A trial writes a
word, closes its latches at the falling edge 5 ns later, and passes when
RD shows the written value within 10% of its rail 1.5 ns after the
close. A WA trial then moves RA to the victim word, which must still
show its old value 5 ns later. The latches start from initial
conditions, which hold through the gmin stepping that some operating
points at ss need, where nodesets alone are dropped. The cases are
listed below.

.. list-table::
   :header-rows: 1
   :widths: 14 86

   * - Pin
     - Cases
   * - WD
     - WD0, the slice's one bit, written over the opposite stored value
   * - WE
     - rising before the edge and falling after it must write, the other
       two must not
   * - WA
     - each bit between a target word and the victim that differs in
       that bit alone, the worst bit kept

Pin capacitance is the charge into the pin over one swing, the larger of
the two edges and the worst bit of a bus, with CLK taken in a write
cycle and in an idle one. The macro's extra wire on the port is added,
at most 1.8 fF on CLK.

5. Energy and leakage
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

6. Figures
----------

The figures of the runs are listed below for the two committed corners.
The run at ff_n40C_1v95 takes about twice as long as the one at tt, and
its file is not yet committed.
The delays are the worst of the rising and falling tables at an input
slew of 0.122 ns and 10 fF on RD, interpolated in the tables, and each
setup and hold is the worse of its rising and falling constraint. The
tt file comes from the sources at commit 730a0cb, before the slice's
initial conditions and the later victim read of section 4. No slice
deck at tt needed gmin stepping, so every latch there kept its nodeset.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Figure
     - tt_025C_1v80
     - ss_100C_1v60
   * - RA to RD (ns)
     - 1.941
     - 3.089
   * - CLK to RD (ns)
     - 2.225
     - 3.785
   * - WA setup (ns)
     - 0.560
     - 1.133
   * - WA hold (ns)
     - 0.066
     - 0.094
   * - WE setup (ns)
     - 0.294
     - 0.541
   * - WE hold (ns)
     - -0.066
     - -0.399
   * - WD setup (ns)
     - 0.047
     - 0.157
   * - WD hold (ns)
     - -0.028
     - -0.111
   * - CLK capacitance (fF)
     - 62.3
     - 61.3
   * - WE capacitance (fF)
     - 56.1
     - 55.7
   * - WA capacitance (fF)
     - 24.4
     - 24.2
   * - WD capacitance (fF)
     - 5.8
     - 5.7
   * - RA capacitance (fF)
     - 12.4
     - 12.3
   * - CLK energy, WE high (pJ)
     - 2.662
     - 2.083
   * - CLK energy, WE low (pJ)
     - 0.091
     - 0.069
   * - RA energy a edge (pJ)
     - 0.280
     - 0.223
   * - Leakage (nW)
     - 3.50
     - 4.51

7. Limits
---------

Three figures are over the specification. The write cycle at tt is over
its 1.5 pJ, even without the input drivers and the 10 fF on RD of the
specification's bench. At ss, RA to RD is over its 3.0 ns of read access
and the setup of WA over the 1.0 ns that the read-back stimulus applies.

WD is measured on the slice's one bit, and the other fifteen bits of the
macro are taken to be alike. CLK to RD is measured on word 15 alone, and
the RA walk reaches 8 of the 16 words, 0, 1, 2, 3, 4, 6, 8 and 12. The
delay tables have 5 points a side, not the characteriser's 7. Setup and
hold hold one point, at one slew of CLK and the pin. RD carries no
capacitance attribute. Leakage is given for one state, the inputs and
contents where the energy run starts.

The order of the slice's unlabelled write clocks rests on the names that
``signoff extract`` gives them. If it named them otherwise, the run would
stop at that net rather than load the wrong one.
