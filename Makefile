# ----------------------------------------------------------------------
# Makefile  Builds and checks the sumac_lf row-cell library
# ----------------------------------------------------------------------

CELLS    := sumac_lf__latch_1 sumac_lf__wordgate_4 sumac_lf__readsel_1 sumac_lf__writedrv_2
KIT      := sky130_fd_sc_hd__dlxtp_1 sky130_fd_sc_hd__dlclkp_4 sky130_fd_sc_hd__einvp_1 sky130_fd_sc_hd__dfxtp_2
POWERED  := sumac_lf__latch_1 sumac_lf__wordgate_4
CORNERS  := tt_025C_1v80 ss_100C_1v60
BUILD    := build
PDK_ROOT ?= /opt/pdk
PDK      ?= sky130A
RUN      ?= sources at commit $(shell git rev-parse --short HEAD 2>/dev/null || echo none), \
            $(shell ngspice -v 2>/dev/null | grep -o 'ngspice-[0-9]*' | head -1), \
            models libs.tech/combined/sky130.lib.spice, $(shell date -u +%Y-%m-%d)
export PDK_ROOT PDK

STAGE    := tclsh tools/stage.tcl

# characteriser workers: every core, or in 'make check' all but the four
# that the macro's concurrent ngspice runs take
CORES     := $(shell nproc)
CHAR_JOBS ?= $(CORES)
LAYOUT   := layout/build.tcl $(wildcard layout/lib/*.tcl)
CHAR     := $(filter-out char/power_check.tcl char/pulse_check.tcl,$(wildcard char/*.tcl char/cells/*.tcl))
LIBS     := $(CORNERS:%=$(BUILD)/lib/sumac_lf__%.lib)
KIT_LIBS := $(CORNERS:%=$(BUILD)/lib/counterparts/sumac_lf_counterparts__%.lib)

DESIGNS  := sumac_lf__rf16x1 sumac_lf__rf16x16
TILER    := layout/macro/build.tcl layout/macro/run.tcl layout/macro/tiler.tcl macro/params.tcl \
            layout/lib/sumac.tcl

.PHONY: all views extract characterise lef lib power tests signoff check clean tile \
        schematics cdl signoff-macro check-cells kit-leakage macro-netlist macro-lib pulse-check \
        read-check \
        write-check

# ---------------- Views ----------------

all: views characterise block tile

views: $(CELLS:%=$(BUILD)/gds/%.gds)

$(BUILD)/gds/%.gds: layout/cells/%.tcl $(LAYOUT)
	tclsh layout/build.tcl $(BUILD) $*

# the slice and the macro, tiled from the row cells' GDS
tile: $(DESIGNS:%=$(BUILD)/gds/%.gds)

$(BUILD)/gds/sumac_lf__rf%.gds: $(TILER) $(CELLS:%=$(BUILD)/gds/%.gds) $(CELLS:%=lef/%.lef)
	tclsh layout/macro/build.tcl $(BUILD) sumac_lf__rf$*

# the designs' schematics, committed, remade from the parameters
schematics:
	$(foreach design,sumac_lf__rf16x1 sumac_lf__rf16x16,tclsh macro/schematic.tcl $(design) macro/$(design).spice &&) true

# the library's and the designs' CDL, committed, remade from the schematics
cdl:
	tclsh cdl/cdl.tcl

# netlists that the characteriser and signoff simulate, the kit
# counterparts' from the kit's layouts
extract: $(CELLS:%=$(BUILD)/extracted/%.spice) $(KIT:%=$(BUILD)/extracted/%.spice)

# The designs' netlists, which the energy page's hand count, the
# macro's Liberty and the write check read, stay out of extract, whose cells' faults would
# tile a patched cell into them.
macro-netlist: $(BUILD)/extracted/sumac_lf__rf16x16.spice $(BUILD)/extracted/sumac_lf__rf16x1.spice

$(BUILD)/extracted/sumac_lf__rf%.spice: $(BUILD)/gds/sumac_lf__rf%.gds macro/sumac_lf__rf%.spice
	signoff extract signoff/macro.toml sumac_lf__rf$*

$(BUILD)/extracted/%.spice: $(BUILD)/gds/%.gds cells/%.spice
	signoff extract signoff/cells.toml $*

$(BUILD)/extracted/sky130_fd_sc_hd__%.spice:
	signoff extract signoff/cells.toml sky130_fd_sc_hd__$*

characterise: $(LIBS) $(KIT_LIBS)

$(LIBS) &: $(CELLS:%=$(BUILD)/extracted/%.spice) $(CHAR) $(CELLS:%=lef/%.lef)
	tclsh char/char.tcl -corners "$(CORNERS)" -cells "$(CELLS)" -netlists $(BUILD)/extracted \
	    -work $(BUILD)/char -out $(BUILD)/lib -run "$(RUN)" -jobs $(CHAR_JOBS)

# the kit counterparts on the same decks, after the cells
$(KIT_LIBS) &: $(LIBS) $(KIT:%=$(BUILD)/extracted/%.spice)
	tclsh char/char.tcl -corners "$(CORNERS)" -cells "$(CELLS)" -netlists $(BUILD)/extracted \
	    -work $(BUILD)/char/counterparts -out $(BUILD)/lib/counterparts -run "$(RUN)" -counterparts 1 \
	    -jobs $(CHAR_JOBS)

# committed views, remade from the build
lef: views tile
	cp $(CELLS:%=$(BUILD)/lef/%.lef) $(DESIGNS:%=$(BUILD)/lef/%.lef) lef/

lib: characterise
	cp $(LIBS) lib/
	mkdir -p lib/counterparts
	cp $(KIT_LIBS) lib/counterparts/

# leakage states of the kit's stand-in cells on their extracted layouts,
# committed for the leakage sum
kit-leakage:
	tclsh macro/kit_leakage.tcl $(BUILD)/kit_leakage macro/kit_leakage.csv "$(RUN)"

# the macro's Liberty at three corners, from the extracted slice with
# the macro's loads and the extracted macro, at most MACRO_JOBS ngspice
# runs at a time; it takes too long for 'make check'
MACRO_CORNERS := tt_025C_1v80 ss_100C_1v60 ff_n40C_1v95
MACRO_JOBS    ?= 4
MACRO_POINTS  ?= 5

macro-lib: views tile extract macro-netlist
	tclsh char/macro_lib.tcl -corners "$(MACRO_CORNERS)" -slice $(BUILD)/extracted/sumac_lf__rf16x1.spice \
	    -macro $(BUILD)/extracted/sumac_lf__rf16x16.spice -work $(BUILD)/macro_lib -out $(BUILD)/lib \
	    -run "$(RUN)" -jobs $(MACRO_JOBS) -points $(MACRO_POINTS)
	cp $(MACRO_CORNERS:%=$(BUILD)/lib/sumac_lf__rf16x16__%.lib) lib/

# the committed macro Liberty's CLK pulse widths at tt against decks of
# the check's own, on the slice with the macro's loads that macro-lib left
pulse-check:
	tclsh char/pulse_check.tcl lib/sumac_lf__rf16x16__tt_025C_1v80.lib \
	    $(BUILD)/macro_lib/tt_025C_1v80/sumac_lf__rf16x1.spice $(BUILD)/pulse_check

# the committed macro Liberty's WA hold, with WA0 alone and with WA0
# and WA1 apart, WA setup with the two apart, and WE setup and hold at
# each corner, each edge 20 ps inside the file's, against decks of the
# check's own on the slice with the macro's loads
write-check: extract macro-netlist
	tclsh char/write_check.tcl $(BUILD)/extracted/sumac_lf__rf16x1.spice \
	    $(BUILD)/extracted/sumac_lf__rf16x16.spice $(BUILD)/write_check lib/sumac_lf__rf16x16__*.lib

# the committed tt macro Liberty's RD delays against decks of the
# check's own on the full macro
read-check: macro-netlist
	tclsh char/read_check.tcl $(BUILD)/extracted/sumac_lf__rf16x16.spice $(BUILD)/read_check \
	    lib/sumac_lf__rf16x16__tt_025C_1v80.lib

# ---------------- Checks ----------------

# committed Liberty's leakage and input energy against decks of its own,
# for the cells that the check describes
power: extract
	tclsh char/power_check.tcl -corners "$(CORNERS)" -cells "$(POWERED)" -libs lib \
	    -netlists $(BUILD)/extracted -work $(BUILD)/power

tests: views characterise macro-netlist
	$(STAGE) tests tclsh tests/all.tcl

signoff: views characterise block tile
	$(STAGE) signoff-cells signoff run signoff/cells.toml

signoff-macro: views tile
	$(STAGE) signoff-macro signoff run signoff/macro.toml

# The macro's sign-off needs only the drawn views, so it runs beside
# the cells' characterisation, routed block, sign-off, the descriptor
# queue around the macro and the tests.
check:
	$(STAGE) build $(MAKE) --no-print-directory views extract tile macro-netlist
	$(MAKE) --no-print-directory -j2 --output-sync=recurse check-cells signoff-macro

check-cells:
	$(STAGE) characterise $(MAKE) --no-print-directory characterise \
	    CHAR_JOBS=$(shell echo $$(( $(CORES) > 5 ? $(CORES) - 4 : 1 )))
	$(STAGE) power $(MAKE) --no-print-directory power
	$(STAGE) block $(MAKE) --no-print-directory block
	$(MAKE) --no-print-directory signoff
	$(STAGE) queue $(MAKE) --no-print-directory queue
	$(MAKE) --no-print-directory signoff-queue
	$(MAKE) --no-print-directory tests

clean:
	rm -rf $(BUILD)

# ---------------- Routed block ----------------

include block/block.mk

# ---------------- Descriptor queue ----------------

include queue/queue.mk
