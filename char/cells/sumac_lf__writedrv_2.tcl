# ----------------------------------------------------------------------
# sumac_lf__writedrv_2.tcl  Characterisation plan of the write driver
# ----------------------------------------------------------------------
#
# The load index is the word gate's: it ends at 80 fF, and its fifth
# and sixth points bracket the 20 fF of one write bitline. The slave's
# storage node ss holds the inverse of the stored bit and the master's
# sm the bit itself, as Magic extracts them.
#
# The counterpart is the kit cell beside which the datasheet sets this
# one, characterised by the same decks at the middle grid point. Its
# storage nodes are named as Magic extracts them from the kit's layout.

dict create \
    kind             flip_flop \
    ports            {D CLK VGND VNB VPB VPWR Q_N} \
    data             D \
    clock            CLK \
    output           Q_N \
    inverting        1 \
    state_nodes      {ss 1 sm 0} \
    slews            {0.0100000 0.0230506 0.0531329 0.1224745 0.2823108 0.6507428 1.5000000} \
    loads            {0.0005000 0.0011650 0.0027144 0.0063246 0.0147361 0.0343350 0.0800000} \
    constraint_slews {0.0100000 0.5000000 1.5000000} \
    constraint_load  0.0027144 \
    counterpart      {cell sky130_fd_sc_hd__dfxtp_2 ports {CLK D VGND VNB VPB VPWR Q}
                      data D clock CLK output Q inverting 0 state_nodes {a_891_413 0 a_466_413 1}}
