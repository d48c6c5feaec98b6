# ----------------------------------------------------------------------
# queue.mk  Places and routes the descriptor queue around the macro
# ----------------------------------------------------------------------
#
# Included by the top Makefile. 'make queue' writes build/queue/synth.v,
# final.odb and final.gds from the RTL and the macro's committed LEF and
# Liberty and built GDS. Every output of the flow stays in build/queue.

QUEUE_FOLDER := $(BUILD)/queue
QUEUE_RESULT := $(QUEUE_FOLDER)/results/sky130hd/descriptor_queue/base

# The flow's Makefile runs its steps one at a time: a parent make with
# -j would otherwise hand its job slots down and start steps too early.
# The kit's cells stream from the kit, since the platform's copy of some
# breaks licon.8a in Magic's full rules; the platform's configuration
# sets GDS_FILES, so only the command line overrides it.
QUEUE_FLOW := $(MAKE) --no-print-directory -j1 -f $(FLOW_HOME)/Makefile \
              DESIGN_CONFIG=$(CURDIR)/queue/config.mk \
              QUEUE_FOLDER=$(abspath $(QUEUE_FOLDER)) \
              GDS_FILES='$(PDK_ROOT)/$(PDK)/libs.ref/sky130_fd_sc_hd/gds/sky130_fd_sc_hd.gds \
                         $(abspath $(BUILD)/gds/sumac_lf__rf16x16.gds)'


.PHONY: queue signoff-queue

queue: $(QUEUE_FOLDER)/final.odb

# Each run starts from no earlier result.
$(QUEUE_FOLDER)/final.odb $(QUEUE_FOLDER)/final.gds $(QUEUE_FOLDER)/synth.v &: \
		queue/descriptor_queue.sv queue/config.mk queue/constraint.sdc queue/post_cts.tcl \
		queue/macro_place.tcl \
		lef/sumac_lf__rf16x16.lef lib/sumac_lf__rf16x16__tt_025C_1v80.lib \
		lib/sumac_lf__rf16x16__ss_100C_1v60.lib $(BUILD)/gds/sumac_lf__rf16x16.gds
	rm -rf $(addprefix $(QUEUE_FOLDER)/,logs objects reports results final.odb final.gds synth.v)
	$(QUEUE_FLOW) finish
	cp $(QUEUE_RESULT)/1_2_yosys.v $(QUEUE_FOLDER)/synth.v
	cp $(QUEUE_RESULT)/6_final.gds $(QUEUE_FOLDER)/final.gds
	cp $(QUEUE_RESULT)/6_final.odb $(QUEUE_FOLDER)/final.odb

signoff-queue: queue
	$(STAGE) signoff-queue signoff run signoff/queue.toml
