# ----------------------------------------------------------------------
# sumac_lf__latch_1.tcl  Characterisation plan of the storage latch bit
# ----------------------------------------------------------------------
#
# The load index is the kit's index scaled to this cell's drive: it
# ends at 40 fF, a quarter of what dlxtp_1 is tabled for, because Q_N
# is a minimum hvt pull-up meant for one read-select input.
#
# The counterpart is the kit cell beside which the datasheet sets this
# one, characterised by the same decks at the middle grid point. Its
# storage node is named as Magic extracts it from the kit's layout.

dict create \
    kind             latch \
    ports            {D GATE GATE_N VGND VNB VPB VPWR Q_N} \
    data             D \
    enable           GATE \
    enable_n         GATE_N \
    output           Q_N \
    inverting        1 \
    state_node       s \
    slews            {0.0100000 0.0230506 0.0531329 0.1224745 0.2823108 0.6507428 1.5000000} \
    loads            {0.0005000 0.0010377 0.0021536 0.0044695 0.0092760 0.0192510 0.0400000} \
    constraint_slews {0.0100000 0.5000000 1.5000000} \
    constraint_load  0.0021536 \
    counterpart      {cell sky130_fd_sc_hd__dlxtp_1 ports {D GATE VGND VNB VPB VPWR Q}
                      data D enable GATE output Q inverting 0 state_node a_560_47}
