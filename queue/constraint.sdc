# ----------------------------------------------------------------------
# constraint.sdc  Clock and port budgets of the descriptor queue
# ----------------------------------------------------------------------
#
# Read by the flow and by signoff. The limits are the specification's
# (signoff/queue.limits.toml). The port budgets count from the clock's
# mean arrival at the registers, which signoff's own procedure gives.

current_design descriptor_queue

# ---------------- Clock ----------------

set period 10.0
create_clock -name CLK -period $period [get_ports CLK]
set_clock_uncertainty -setup 0.20 [get_clocks CLK]
set_clock_uncertainty -hold  0.05 [get_clocks CLK]
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_propagated_clock [get_clocks CLK]
}

# ---------------- Drivers and loads ----------------

set inputs [all_inputs -no_clocks]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_4 [all_inputs]
set_load 0.010 [all_outputs]

# ---------------- Derates ----------------

set_timing_derate -early 0.95
set_timing_derate -late  1.05
# The macro has a typical view only at the fast corner, so it takes
# 10% each way at every corner.
set_timing_derate -early -cell_delay 0.90 [get_lib_cells */sumac_lf__rf16x16]
set_timing_derate -late  -cell_delay 1.10 [get_lib_cells */sumac_lf__rf16x16]

# ---------------- Ports ----------------

source /opt/signoff/sdc.tcl
set outside [at_mean_arrival CLK]
set_input_delay  {*}$outside -max 2.0 $inputs
set_input_delay  {*}$outside -min 0.4 $inputs
set_output_delay {*}$outside -max 2.0 [all_outputs]
set_output_delay {*}$outside -min 0.0 [all_outputs]
