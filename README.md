# sumac_lf

sumac_lf is a library of SKY130 row cells and the 16-word by 16-bit latch-array
register file tiled from them. The cells stand in 2.72 um rows on the unithd
site and abut sky130_fd_sc_hd. Every layout is drawn by the project's own Magic
Tcl procedures. The design is described in the project's architecture and its
limits are the specification's, locked in `signoff/*.limits.toml`.

## 1. Cells

The library holds the cells below. The cells still to come are listed in
`signoff/pending`.

| Cell              | Function                                              | Width   |
|-------------------|-------------------------------------------------------|---------|
| sumac_lf__latch_1 | storage latch bit, open while GATE is high and GATE_N low, output Q_N inverted | 7 sites |
| sumac_lf__wordgate_4 | word clock gate, enable latch open while CLK is low, outputs GCLK and GCLK_N | 14 sites |
| sumac_lf__readsel_1 | read select, three-state inverter on while S is high and S_N low | 3 sites |
| sumac_lf__writedrv_2 | write-data driver, flip-flop on the rising edge of CLK behind a delay stage, output Q_N inverted | 20 sites |

The register file `sumac_lf__rf16x16` is tiled from these cells by the tiler
in `layout/macro/`. Its slice `sumac_lf__rf16x1` holds the 16 words of one
bit with the whole periphery. Both are signed off by `signoff/macro.toml`
with the read-back benches of `macro/benches/`. The slice's benches run at
tt, ss and ff, and the macro's bench measures its read-back, read access,
energy per write, per read and per idle cycle, and leakage at tt. The kit's
cells stand in for the decoder gates, the output inverters and the taps
until the project's own exist.

The macro is shown in a user's block by the descriptor queue in `queue/`,
a 16-entry queue of 15-bit descriptors with a parity bit, a registered
output and a checksum around one macro, built from the kit's cells by the
stock OpenROAD flow for sky130hd with the macro's LEF, Liberty and GDS.
`signoff/queue.toml` signs it off whole, from its RTL and bench to its
routed layout.

## 2. Commands

The three commands below are the whole interface.

| Command      | Effect                                                                 |
|--------------|------------------------------------------------------------------------|
| `make`       | draws every cell, extracts and characterises it and its kit counterpart, and routes the block, all into `build/` |
| `make power` | compares the leakage states and one input energy of each cell in `lib/` with ngspice decks of its own, in `build/power` |
| `make check` | builds and tiles, then runs `signoff run signoff/macro.toml` beside the power check, `signoff run signoff/cells.toml`, the descriptor queue's flow and `signoff run signoff/queue.toml`, and the tcltest suites |

`make macro-lib` characterises the register file macro at tt, ss and ff
and writes `lib/sumac_lf__rf16x16__CORNER.lib`, as `doc/macro_liberty.rst`
describes. It runs for over half an hour a corner and is not part of
`make check`. `make pulse-check` then sets the committed tt file's CLK
pulse widths against decks of its own on the slice that the run left.
`make read-check` sets the committed tt file's RA to RD and CLK to RD
delays against the full macro, with RA walked through every word and
back and word 15 written with RA at WA. The tests run it as
`reading-committed`.
`make write-check` writes a word with WA's hold and WE's setup and hold
each 20 ps inside those of every committed corner's file, on the slice
with the macro's loads, and reads every stored word back. Two more cases
move WA0 and WA1 apart, each bit at its own edge's setup or hold. The
tests run it as `write-committed`.

`make lef` and `make lib` copy the LEF and Liberty just built over the
committed files in `lef/`, `lib/` and `lib/counterparts/`. The last holds
each cell's kit counterpart, characterised by the cell's own decks at the
middle point of its tables, and the same run compares one of its delays
with the kit's Liberty. `.ci/run` installs what CI needs and calls
`make check`, whose stages print their wall times.

`make tile` tiles the slice and the macro into `build/`, and `make
schematics` rewrites their committed schematics `macro/DESIGN.spice` from
`macro/params.tcl`. Three more generators write the benches, the slice's
page of figures and the macro's datasheet. The first writes the read-back
decks and their sample lists into `macro/benches/` from one fixed seed. The
second and third write `doc/slice.rst` and `doc/macro.rst` from the
`spec/values.csv` of a run of `signoff/macro.toml`, naming the run.

    tclsh macro/stimulus.tcl macro/benches
    tclsh doc/slice.tcl build/signoff/macro/spec/values.csv signoff/macro.limits.toml doc/slice.rst RUN
    tclsh doc/macro.tcl build/signoff/macro/spec/values.csv signoff/macro.limits.toml lef/sumac_lf__rf16x16.lef doc/macro.rst RUN lib/sumac_lf__rf16x16__*.lib

`make cdl` rewrites the committed CDL in `cdl/` from the schematics, in
the manner of the kit's own CDL. `cdl/sumac_lf.cdl` holds the four cells,
and `cdl/sumac_lf__rf16x1.cdl` and `cdl/sumac_lf__rf16x16.cdl` each hold a
design with the cells it uses. The kit's cells that a design calls are
defined in the kit's CDL, which an LVS run reads beside it.

The macro's energy has a hand count beside its bench. The first command
below extracts the macro, the second prints the switched capacitance of
each term of the energy budget from that netlist, and the third writes
`doc/energy.rst` from the count and the `spec/values.csv` of a run of
`signoff/macro.toml`, naming the run of each.

    signoff extract signoff/macro.toml sumac_lf__rf16x16
    tclsh macro/energy.tcl build/extracted/sumac_lf__rf16x16.spice
    tclsh doc/energy.tcl build/extracted/sumac_lf__rf16x16.spice NETLIST_RUN build/signoff/macro/spec/values.csv RUN doc/energy.rst

Three generators write views from the committed Liberty. The first
rewrites the specify block of a cell model, or of a design's model
`macro/DESIGN.v` from the design's Liberty, the second writes a cell's
one-page datasheet `doc/cells/CELL.rst` with a picture of its layout,
beside its counterpart on the same decks and in the kit's Liberty, and the
third writes `doc/leakage.rst`, the macro's leakage summed from the cells'
operating points and from those of the kit's stand-in cells, which
`make kit-leakage` writes into `macro/kit_leakage.csv`. Given a run's
`spec/values.csv`, the page also sets the sum beside the measured leakage.

    tclsh cells/specify.tcl lib/sumac_lf__tt_025C_1v80.lib cells/CELL.v
    tclsh cells/specify.tcl lib/sumac_lf__rf16x16__tt_025C_1v80.lib macro/sumac_lf__rf16x16.v
    tclsh doc/datasheet.tcl CELL
    tclsh doc/leakage.tcl [-values build/signoff/macro/spec/values.csv -run RUN]

## 3. Tools

The project needs the tools below on PATH, with the kit under `$PDK_ROOT`.

| Tool      | Used for                                                  |
|-----------|-----------------------------------------------------------|
| `signoff` | the project's sign-off of drawn cells, models and blocks   |
| Magic     | drawing the cells and writing GDS and LEF                  |
| tclsh     | the layout driver, the generators and the tcltest suites   |
| make      | the build                                                  |
| ngspice   | the characteriser's runs                                   |
| OpenROAD  | the routed block, through the flow in `$FLOW_HOME`         |
| KLayout   | the layout picture of each datasheet                       |
| iverilog  | compiling and running the cell and design models in the tests |

`signoff` calls Netgen, KLayout and ngspice itself. Its last line is the
verdict, and only a last line of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN`
means that everything that failed is listed in `signoff/pending`, which CI
prints at the end of every run.

## 4. Layout

The folders follow the flow from source to sign-off.

| Folder          | Contents                                                  |
|-----------------|-----------------------------------------------------------|
| `layout/lib/`   | the row-cell procedures, the Magic entry and a GDS reader  |
| `layout/cells/` | one Magic Tcl script per cell                              |
| `layout/macro/` | the tiler and its Magic entry and driver, and the count of metal under no LEF shape (`lef_cover.py`) |
| `macro/`        | the designs' parameters, the schematic generator and schematics, the designs' Verilog models, the stimulus generator, the behavioural model, the read-back measurement and the benches |
| `cells/`        | schematics, Verilog models and the specify generator       |
| `char/`         | the characteriser, its plan of each cell and its counterpart, the power check and the macro Liberty's pulse, write and read checks |
| `lib/`          | committed Liberty at tt and ss, written by the characteriser, with the counterparts' in `lib/counterparts/`, and the macro's, one a corner |
| `block/`        | the routed block's netlist generator, SDC and flow set-up  |
| `queue/`        | the descriptor queue's RTL, bench, design description, SDC and flow set-up, whose `make queue` routes it into `build/queue` |
| `runs/`         | the main figures of the last recorded `signoff run signoff/queue.toml` |
| `lef/`          | committed LEF, written by Magic                            |
| `cdl/`          | committed CDL and its generator                            |
| `signoff/`      | sign-off configuration, locked limits and the pending list |
| `tests/`        | tcltest suites and their cases                             |
| `doc/`          | tiling tracks, the design review table, the datasheets and their generator, and the clock tree note with its bench `gate_delay.sp` |
| `tools/`        | the Liberty reader, the file reader and the CI stage timer |
