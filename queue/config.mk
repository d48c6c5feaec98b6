# ----------------------------------------------------------------------
# config.mk  OpenROAD flow settings of the descriptor queue
# ----------------------------------------------------------------------
#
# Read by the flow's Makefile when queue/queue.mk runs it with
# QUEUE_FOLDER set. The platform is the flow's own sky130hd, and the
# macro comes in with its LEF, Liberty and GDS alone, as a user of the
# library would take it.

ROOT := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))..)
KIT_LIB := $(PDK_ROOT)/$(PDK)/libs.ref/sky130_fd_sc_hd/lib

QUEUE_FOLDER ?= $(ROOT)/build/queue

# ---------------- Design ----------------

export DESIGN_NAME   = descriptor_queue
export PLATFORM      = sky130hd
export WORK_HOME     = $(QUEUE_FOLDER)
export VERILOG_FILES = $(ROOT)/queue/descriptor_queue.sv
export SDC_FILE      = $(ROOT)/queue/constraint.sdc

# ---------------- Macro ----------------

export ADDITIONAL_LEFS = $(ROOT)/lef/sumac_lf__rf16x16.lef
export ADDITIONAL_GDS  = $(ROOT)/build/gds/sumac_lf__rf16x16.gds
export ADDITIONAL_LIBS = $(ROOT)/lib/sumac_lf__rf16x16__tt_025C_1v80.lib

# ---------------- Corners ----------------

# The flow repairs the slow and the fast corner. The macro has no
# Liberty at ff_n40C_1v95 yet, so its typical view stands in there,
# derated by the SDC.
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(KIT_LIB)/sky130_fd_sc_hd__ss_100C_1v60.lib \
                        $(ROOT)/lib/sumac_lf__rf16x16__ss_100C_1v60.lib
export FAST_LIB_FILES = $(KIT_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib \
                        $(ROOT)/lib/sumac_lf__rf16x16__tt_025C_1v80.lib
export HOLD_SLACK_MARGIN = 0.1

# ---------------- Floorplan ----------------

export DIE_AREA  = 0 0 150 120
export CORE_AREA = 10 10 140 110

# The platform's halo of 40 um suits large memories. This macro's pins
# need only the router's access, and its grid has a halo of 2 um.
export MACRO_PLACE_HALO    = 5 5
export MACRO_PLACEMENT_TCL = $(ROOT)/queue/macro_place.tcl

# ---------------- Timing repair ----------------

# The port budgets count from the clock's mean arrival, so the SDC is
# read again once the tree is built, and timing is repaired then.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(ROOT)/queue/post_cts.tcl
export QUEUE_SDC              = $(ROOT)/queue/constraint.sdc

# ---------------- Run ----------------

export NUM_CORES := $(shell nproc)
export OMP_WAIT_POLICY = PASSIVE
