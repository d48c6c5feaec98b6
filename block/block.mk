# ----------------------------------------------------------------------
# block.mk  Places and routes the block with the OpenROAD flow
# ----------------------------------------------------------------------
#
# Included by the top Makefile. 'make block' writes 6_final.odb and
# 6_final.gds in build/block from the drawn views of every row cell and
# the typical Liberty LIB_TT. Every output of the flow stays in
# build/block.

FLOW_HOME    ?= /opt/orfs/flow
LIB_TT       ?= lib/sumac_lf__tt_025C_1v80.lib
BLOCK_BITS   := 16
BLOCK_FOLDER := $(BUILD)/block
BLOCK_RESULT := $(BLOCK_FOLDER)/results/sky130hd/sumac_lf_block/base

# The flow's Makefile runs its steps one at a time: a parent make with
# -j would otherwise hand its job slots down and start steps too early.
BLOCK_FLOW := $(MAKE) --no-print-directory -j1 -f $(FLOW_HOME)/Makefile \
              DESIGN_CONFIG=$(CURDIR)/block/config.mk \
              CELLS='$(CELLS)' \
              LIB_TT=$(abspath $(LIB_TT)) \
              BLOCK_FOLDER=$(abspath $(BLOCK_FOLDER))

.PHONY: block

block: $(BLOCK_FOLDER)/6_final.odb $(BLOCK_FOLDER)/6_final.gds

# ---------------- Netlist ----------------

$(BLOCK_FOLDER)/sumac_lf_block.v: block/netlist.tcl block/block.mk
	tclsh block/netlist.tcl $(BLOCK_FOLDER) $(BLOCK_BITS)

# ---------------- Flow ----------------

# Each run starts from a fresh copy of the platform and no earlier result.
# The copy follows links, as the platform's RC rules link to sky130hs.
$(BLOCK_FOLDER)/6_final.odb $(BLOCK_FOLDER)/6_final.gds &: \
		$(BLOCK_FOLDER)/sumac_lf_block.v block/config.mk block/constraint.sdc block/preserve.tcl block/release.tcl \
		$(CELLS:%=$(BUILD)/gds/%.gds) $(LIB_TT)
	rm -rf $(addprefix $(BLOCK_FOLDER)/,platform logs objects reports results 6_final.odb 6_final.gds)
	cp -rL $(FLOW_HOME)/platforms/sky130hd $(BLOCK_FOLDER)/platform
	$(BLOCK_FLOW) finish
	cp $(BLOCK_RESULT)/6_final.odb $(BLOCK_RESULT)/6_final.gds $(BLOCK_FOLDER)/
