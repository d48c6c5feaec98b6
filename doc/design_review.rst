.. --------------------------------------------------------------------
.. design_review.rst  Review findings and the tests that cover them
.. --------------------------------------------------------------------

Design review table
===================

1. Findings of the first review
-------------------------------

The plan was reviewed once before design work began. The table below gives
each finding of that review with its severity, the fix taken into the plan
and the test or run that covers it. A finding whose covering test is not
built yet names the issue that builds it and has a ``plan:review:N`` row in
``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 4 24 10 28 34

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covering test or run
   * - 1
     - Three inversions from WD to RD return every bit inverted.
     - blocker
     - Four inversions, tabulated in section 5.1 of the architecture, with
       each Liberty function and Verilog model written from the transistors.
     - ``signoff run signoff/cells.toml`` logic passes on the latch, the
       word gate, the read select and the write driver at tt and ss.
       ``tests/polarity.test`` takes WD through the Liberty functions of the
       write driver, the latch and the read select and an inverter in place
       of the output buffer, and fails when any one function is inverted.
       slice_readback reads every word back right at tt and ff through four
       inversions, with the kit's inverter standing in for the output
       buffer (``.ci/run`` at commit 7a859f3, ``doc/slice.rst``). Its errors
       at ss are hold and read-time misses, listed in ``signoff/pending``.
   * - 2
     - The whole CI run took about 108 minutes on eight cores.
     - blocker
     - OpenSTA energy for the baseline with ngspice and signoff power as
       second methods, one merged full-macro run, setup and hold applied by
       the stimulus, the fault screen on the slice, stage times printed.
     - ``.ci/run`` prints each stage's wall time. At commit 20948a1 it took
       3.5 minutes on eight cores and 5.5 minutes on two (taskset), with
       the characterisation of two cells the longest stage. At commit
       7a859f3 the macro's sign-off took 45.1 minutes beside the cells'
       stages, its ff slice run alone 40 minutes of ngspice. With the full
       macro's bench and the KLU solver, ``signoff run signoff/macro.toml``
       at commit 8ef7931 took 27.6 minutes, with macro_readback 24.5
       minutes and the ff slice run 20.5 minutes of ngspice, still over
       the 25 minutes of stage 4. At commit e322c03 ``.ci/run`` took 16.8
       minutes on eight cores, the macro's sign-off 13.9 of them. At
       commit 6a46c86 it took 43.1 minutes on two cores (taskset, with
       the other six running ngspice), the macro's sign-off 23.8 minutes
       beside the cells' stages and the tests 12.0 minutes after them.
   * - 3
     - One gated clock for 16 word gates and 16 drivers costs about 2.3 pJ
       a write.
     - blocker
     - Three-level gating tree, minimum clocked devices, energy table closed
       with 15% margin.
     - macro_readback gives 2.915 pJ a write at tt (``signoff run
       signoff/macro.toml`` at commit 8ef7931), over the limit, and the
       hand count of ``macro/energy.tcl`` on the extracted macro gives
       2.74 pJ. ``doc/energy.rst`` sets them side by side, term by term
       against the table. CLK now reaches eight gates, four data gates and
       four group gates, and every write clocks all four write clocks and
       sixteen drivers. The row ``macro:spec:write_energy`` holds the
       miss. Of the table's terms, a word gate's disabled clock cycle
       measures 0.0274 pJ at tt in
       ``tests/cases/sumac_lf__wordgate_4_idle.sp`` on the extracted
       netlist, and the characteriser gives 0.0275 pJ.
   * - 4
     - WD hold exceeds 0.4 ns at ss on the macro's load while the slice
       passes.
     - major
     - Input delay in the write driver, a separate data gate, the hold table
       for every input and dummy loads on the slice.
     - The driver's CLK pin is 6.54 fF, so one data gate for 16 drivers
       carries about 105 fF. On the first tiled slice a probe deck, run
       outside the repository on its extracted netlist, found GCLK_W rising
       0.63 ns after the CLK pin at tt and 0.90 ns at ss, and the driver
       took a WD change made 0.4 ns after the edge, so fault_readback gave
       22 errors at tt. The slice now has four data gates, one a group with
       its four drivers, and the driver's first delay inverter has two
       nfets in series as well as two pfets. The same probe then found
       GCLK_W at 0.32 ns at tt and 0.54 ns at ss, and fault_readback gives
       0 errors at tt (``signoff run signoff/macro.toml`` at commit
       eba2c3c). The macro's Liberty, characterised on the slice with the
       macro's loads, gives the hold of WA, WE and WD at most 0.066 ns at
       tt and 0.094 ns at ss (``make macro-lib``, ``doc/macro.rst``),
       within the 0.4 ns of the specification.
   * - 5
     - Random single-bit data lets both planted faults escape for some seeds.
     - major
     - Address-bit data passes, poisoned inputs outside the window, victims
       read back before rewriting.
     - ``tests/stimulus.test`` runs the sequences of both benches through
       the behavioural model in ``macro/model.tcl``. The clean model reports
       no error, the bypassed enable latch 55 on slice_readback and 11 on
       fault_readback, and the exchanged read selects 10 and 3. Seeds 1 to
       20 each catch both faults on the first pass. fault_readback under
       each planted fault is a ``[[fault]]`` of ``signoff/macro.toml``.
   * - 6
     - 12-site bits, one driver row and sparse taps give about 5,400 um2.
     - major
     - Complementary row lines for an eight-transistor latch, two driver rows
       under pairs of columns, taps after every fourth bit.
     - The latch is 7 sites (8.76 um2, the lvs figure of ``signoff run
       signoff/cells.toml``). ``tests/tiler.test`` tiles the slice and the
       macro and finds both 86.86 by 54.88 um. macro_area is 4,766.9 um2
       in ``signoff run signoff/macro.toml`` at commit 8ef7931, where the
       macro passes drc in both decks and lvs. The kit's stand-in gates
       need a fourth periphery row.
   * - 7
     - Implants drawn from the devices stop short of the cell side and break
       spacing beside kit cells.
     - major
     - Full-width MASKHINTS_HVTP, MASKHINTS_PSDM and MASKHINTS_NSDM at the
       kit's y ranges on every cell.
     - signoff abutment with three kit cells in every flip passes for the
       latch, and ``tests/layout.test`` reads each built GDS and finds hvtp,
       psdm and nsdm spanning the cell at the kit's ranges.
   * - 8
     - A fixed 1 ns pass window fails every slow setup trial, and an
       unbracketed bisection reports one end of its range.
     - major
     - Trials judged after the element has closed plus twice its delay, both
       ends run first, a search that does not bracket stops.
     - ``tests/char.test`` runs the search in ngspice with stub trials that
       all pass and all fail, and both stop. signoff arcs finds the latch
       working at each setup, hold and pulse width and disturbed 30% short
       of it, at tt and ss.
   * - 9
     - Yosys's check refuses the read bitlines' several three-state drivers.
     - major
     - The structural netlist enters the flow as SYNTH_NETLIST_FILES.
     - ``make block`` routes a 16-latch block from its structural netlist,
       and signoff routed passes its DRC and LVS.
   * - 10
     - Ten-transistor latches and six-transistor read selects leak about
       8.5 nW and the periphery 3.3 nW, over the 10 nW limit.
     - major
     - Eight- and four-transistor bit cells, leakage budgeted from ngspice
       operating points, the row kept pending if it does not close.
     - ``doc/leakage.rst`` sums the resting states of the four cells of
       the array from the tt Liberty and of the kit's stand-ins from
       operating points of their extracted layouts, written by
       ``doc/leakage.tcl``, to 2.31 nW. macro_readback gives 3.44 nW at an
       operating point of the whole extracted macro (``signoff run
       signoff/macro.toml`` at commit 8ef7931), within the limit. The sum
       leaves out the off read selects with their bitline held at a rail,
       which is row ``plan:figure:leakage_held_bitline``.

2. Cases of the second review
-----------------------------

A second reading of the plan and the specification raised the four cases
below. Each holds for the plan as written, and its rule is carried here into
the description of the part it concerns. Case 4 concerns a part that is not
built yet and was not simulated, and has a ``plan:case`` row in
``signoff/pending`` until its part exists and a run shows it.

.. list-table::
   :header-rows: 1
   :widths: 4 32 32 32

   * - No.
     - Case
     - Rule for the part
     - Status
   * - 1
     - In a write cycle the poisoned WD equals the bit just written, so WD
       never changes after the hold window and no row tests its hold.
     - The read-back stimulus drives WD, from 0.4 ns after a write edge, to
       the complement of the bit just written, and to the complement of the
       next written bit before the next window opens. The write driver's
       flip-flop has captured the bit by then, so the victim check of a
       bypassed enable latch is kept.
     - Built. In a third of the write cycles, and in those that find no
       victim, the stimulus holds WD at the complement of the bit just
       written from 0.4 ns after the edge until the next window. ``tests/stimulus.test`` finds such cycles for both
       data values, and slice_readback runs them at tt, ss and ff.
   * - 2
     - WE is high around every write, so its setup and hold for a write are
       never tested, nor in the energy cycles.
     - The read-back stimulus adds write cycles, with both data values and
       at every corner, in which WE is low outside the window, rises 1.0 ns
       before the edge and falls 0.4 ns after it.
     - Built. In one write cycle in three the stimulus holds WE low after
       the window, so that it rises 1.0 ns before the next write's edge.
       ``tests/stimulus.test`` finds writes of both data values after such
       a cycle, and slice_readback runs them at tt, ss and ff.
   * - 3
     - A setup or hold trial passes on an output up to twice its nominal
       delay late, and a single sample misses a short clock-gate pulse.
     - The characteriser also fails a trial whose clock-to-output exceeds
       its value with relaxed data by more than 10%, and a disabled clock
       gate's trial whose output leaves its idle rail by more than 10% of
       the supply at any time of the trial.
     - Fixed. A setup or pulse trial fails unless the output crosses its
       middle by 1.1 times the relaxed delay, and a hold trial fails if the
       output leaves 10% of its rail. A trial of the word gate that is to
       stay disabled fails if GCLK leaves ground, or GCLK_N leaves vdd, by
       more than 10% of the supply at any time. ``tests/char.test`` and
       ``tests/gate.test`` hold cases just inside and past each band.
   * - 4
     - CLK has no buffer in the macro, and a bench that integrates only the
       macro's supply leaves out the charge of the CLK net.
     - Each energy figure is the macro's supply energy plus the input
       drivers' supply energy, less the energy of the same drivers switching
       with no load, over the same cycles.
     - Not built yet. Row ``plan:case:input_driver_energy``.

3. Findings on the first two cells' figures
-------------------------------------------

A measurement of the first two cells at commit 230c02a, made outside the
project, found the four faults below in the Liberty and the schematics.
The table gives each with its fix and the test that covers it.

.. list-table::
   :header-rows: 1
   :widths: 4 32 32 32

   * - No.
     - Failing case
     - Fix
     - Covering test or run
   * - 1
     - Leakage came from operating points at ngspice's default gmin of
       1e-12 S, about 3.4 times the physical figure, and left out the
       current of the driven inputs.
     - Each operating point runs at a gmin of 1e-15 S, set after the
       ``reset`` that would restore the netlist's option, and counts the
       power of both supplies and every driven input.
     - ``tests/char.test`` holds the order of reset, gmin and operating
       point and the sum of every source. ``char/power_check.tcl`` compares
       every state of both cells at tt and ss with its own deck.
   * - 2
     - The enable pair's energy came from the first cycle after the
       operating point, which recharges the floating feedback node, had no
       ``when`` and showed negative entries without a reason.
     - Each input edge is measured after at least one whole cycle of its
       pin, from VPWR and VPB. GATE's energy is given by the level of D,
       D's by the stored bit, the word gate's GATE by the level of CLK, and
       CLK's while GATE is low. The Liberty's header says where the pair's
       energy is booked and why rise entries can be negative.
     - ``tests/char.test`` and ``tests/gate.test`` check each ``when`` table
       against its state in both orders. ``char/power_check.tcl`` compares
       GATE's and CLK's cycle with its own deck, and ``tests/power.test``
       shows a negative D entry against its deck.
   * - 3
     - The word gate's disable-side setup and hold lay within 0.6 to 2.7 ps
       of the first glitch past 10% of the supply, while the search's last
       bracket was about 13.5 ps wide.
     - Every search halves its range until the bracket is 2 ps or less,
       prints the bracket, and the Liberty writer refuses a wider one.
     - ``tests/char.test`` counts the halvings of several ranges and
       refuses a bracket of 2.02 ps.
   * - 4
     - The schematics named sky130_fd_pr__nfet_01v8 at 0.36 um, which has no
       model bin, so ngspice could not simulate them. LVS did not catch it.
     - The narrow nfets are sky130_fd_pr__special_nfet_01v8, as Magic
       extracts them and as the kit's hd netlists name them.
     - ``tests/schematic.test`` simulates each schematic at tt and compares
       one delay with the extracted netlist.

4. Faults found integrating the macro in a block
------------------------------------------------

The macro of commit 58565c6 was put into a descriptor queue and run
through the stock OpenROAD flow for sky130hd outside the project. The
table below gives the five faults that kept that block from sign-off,
with the fix and the test or run that covers each.

.. list-table::
   :header-rows: 1
   :widths: 4 32 32 32

   * - No.
     - Failing case
     - Fix
     - Covering test or run
   * - 1
     - The LEF's ORIGIN was 0.19 0.24 while the stream-out placed the GDS
       by its own origin, so the routed block broke met2 and met3 spacing
       in Magic and KLayout and LVS left the RD nets unmatched.
     - The tiler draws every shape shifted by the layout's corner, the
       n-well's and the lowest rail's overhang, so the layout, the GDS
       origin and the LEF ORIGIN all stand at 0 0.
     - ``tests/tiler.test`` reads ORIGIN 0 0 in the built LEF, and the
       cover count fails a LEF moved back to 0.19 0.24.
       ``signoff run signoff/queue.toml`` passes drc in KLayout and Magic
       and lvs, and its fault macro_origin, the old corner planted back,
       must fail its drc.
   * - 2
     - 43 pieces of pin metal lay under no PIN or OBS shape, 33 on met2 and
       10 on met3, and signoff's lef check passed the LEF.
     - Each pin is one rectangle as wide as the via it ends in, the LEF's
       shapes come from a view with the tiler's vias painted as metal,
       since Magic 8.3.629 leaves contacts out of LEF shapes, and two
       address drops keep two spacings from the WD[1] pin.
     - ``layout/macro/lef_cover.py`` counts 43 pieces on the LEF and GDS of
       commit 58565c6 with the LEF's ORIGIN taken as 0 0, and 131 with it
       applied as a placement applies it, and none on the built macro and
       slice.
       ``tests/tiler.test`` holds the count at none, and at one for a
       supply strap 0.005 um short, and refuses a garbled, missing or
       foreign LEF. The lef check's tolerance is row
       ``plan:tool:lef_cover`` of ``signoff/pending``.
   * - 3
     - The supply pins lay on met3, which the platform's macro grid does
       not reach, so the flow's final report stopped with PSM-0069 on VDD
       and VSS.
     - Four met4 straps 1.60 um wide over the macro's whole height join the
       met3 straps of their net and are the supply pins. They cost no
       area.
     - ``tests/tiler.test`` finds VPWR and VGND as two met4 straps each
       over the whole height. In the queue's flow the macro grid is
       inserted over the macro and PSM-0040 finds every shape of VDD and
       VSS connected, and signoff's grid, ir and lvs pass.
   * - 4
     - The met2 pin centres lay at three offsets from the platform's met2
       tracks, so the placer aligned 16 of 32 pins and the router could
       not reach up to 16 WD pins on a track.
     - Each data pin stands on the first met2 track at or right of its
       wire, and the met3 pins keep one offset on their 0.68 um pitch.
     - ``tests/tiler.test`` finds every met2 pin centre on the platform's
       tracks and every met3 pin centre at one offset. A run of the
       queue's flow in which the macro placer placed the macro gave no
       MPL-0002, and the committed flow, which places it by
       ``queue/macro_place.tcl``, gives no DRT-0419.
   * - 5
     - The macro's Liberty had no min_pulse_width on CLK, so no tool
       checked the clock's pulse at the macro.
     - The macro's characteriser searches the high and the low pulse of
       CLK on the slice with the macro's loads, each trial judged on the
       storage node of every word. The macro's datasheet gives the
       widths in its section 4.
     - ``tests/macro_liberty.test`` holds the search's decks and
       refusals. ``make pulse-check`` runs decks of its own, in which a
       pulse 2% over the Liberty's width writes and one 30% short does
       not, and ``tests/pulse_check.test`` holds its method. The queue's
       sign-off times the pulse widths at CLK.

5. Findings on the clock tree note
----------------------------------

One reviewer, who had no part in the clock tree note and read only the
specification and the note's first version, tried to break it. The
table gives each finding with its severity, the failing case and what
the note's present version does about it. The tree itself is not built,
so no finding has a covering run yet.

.. list-table::
   :header-rows: 1
   :widths: 4 10 36 50

   * - No.
     - Severity
     - Failing case
     - Fix
   * - 1
     - minor
     - The CLK net was 61.6 fF in one place and 68 fF in the energy.
     - The note takes the hand count's 68.1 fF throughout.
   * - 2
     - minor
     - Five gates were said to meet the idle limit only under 15 fF of
       wire, where they meet it under 23.2 fF and the budget under 13.9.
     - The note gives both bounds.
   * - 3
     - minor
     - The wire of the new trees was a guess, and the first macro's rate
       of 4.1 fF a gate puts five gates at 0.192 pJ.
     - The note counts the wire at that rate.
   * - 4
     - major
     - The WA[1:0] holds used the upper bound of the deselecting path and
       the middle of the capture, so they were not bounds, and the delay
       window of 0.05 ns did not exist.
     - The holds take the latest capture and are stated as lower bounds,
       and the note finds that no delay serves.
   * - 5
     - major
     - The note said no delay serves the single write gate, but the
       aperture is the same in both trees.
     - The note states the span of at least 1.26 ns in either tree, set
       by the predecoder's skew.
   * - 6
     - major
     - The five-gate tree keeps the first macro's WA setup of 1.133 ns,
       and the single gate's gain there was left out.
     - The fault is listed for the first tree, and the findings credit
       the single write gate.
   * - 7
     - major
     - Summed from cell delays, the first macro's WA setup is 0.23 ns
       below its Liberty's.
     - Every setup summed from cell delays carries the 0.23 ns.
   * - 8
     - minor
     - The capture offset and and4bb_1's fastest arc were used unevenly.
     - WA[3:2]'s hold under the single gate is 0.35 ns with both.
   * - 9
     - major
     - A clock modelled late is pessimistic for the hold of what it
       clocks, not optimistic, and the tree delays rest on an unstated
       GCLK_N load.
     - The note gives both directions, the 26 ps a fF of GCLK_N and the
       5 fF taken in every tree gate.
   * - 10
     - major
     - The write-through under five gates was not checked.
     - Section 6 finds it 0.015 ns past the limit if the drivers' path
       sets it. No bench has run it.
   * - 11
     - major
     - The write energy of the buffers was missing.
     - Section 6 estimates 0.15 pJ more a write, and 0.19 pJ more under
       the single write gate.
   * - 12
     - minor
     - The idle stimulus was assumed.
     - The note says that the other inputs are taken as held.
   * - 13
     - minor
     - A claim that ss binds every budget included WD at ff, which the
       note cannot give, and the driver's hold was taken at one slew.
     - The claim is gone, and the note says that it takes the driver's
       largest hold.
   * - 14
     - minor
     - Estimates read as results in the findings.
     - The findings state the direction of each budget without new
       numbers, and section 1 marks the sums as estimates.
   * - 15
     - minor
     - The wording "hand count" was read as a claim of work done by hand.
     - The note keeps the project's name for the count of switched
       capacitance from the extracted netlist, ``macro/energy.tcl``.

6. Faults found in the macro's Liberty
--------------------------------------

The table below gives each fault that a second simulation found in the
macro's Liberty, with the fix and the test that covers each.

.. list-table::
   :header-rows: 1
   :widths: 4 32 32 32

   * - No.
     - Failing case
     - Fix
     - Covering test or run
   * - 1
     - Writes were lost 20 ps inside the WA hold, the WE setup, and the
       WE hold at ss.
     - Cases in every group, the write driver started opposite, every
       stored word judged.
     - ``write-committed`` in ``tests/write_check.test``.
   * - 2
     - The Liberty's falling RA to RD and CLK to RD were 5.9% and 5.1%
       under the full macro's.
     - RA walked through every word and back, and CLK to RD taken on the
       full macro.
     - ``reading-committed`` in ``tests/read_check.test``.
   * - 3
     - A write was lost at ss with WA0 and WA1 moving apart, each 20 ps
       past its own edge's hold.
     - Moves apart searched in every group, both WA edges given the
       worst case.
     - ``write-committed`` in ``tests/write_check.test``.
