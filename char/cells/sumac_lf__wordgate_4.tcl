# ----------------------------------------------------------------------
# sumac_lf__wordgate_4.tcl  Characterisation plan of the word clock gate
# ----------------------------------------------------------------------
#
# The load index is the kit's index of dlclkp_4 scaled as the latch's
# is: it ends at 80 fF, against 0.51 pF in the kit, and its sixth point
# is the 34 fF of one wordline. Both outputs carry the load.
#
# The counterpart is the kit cell beside which the datasheet sets this
# one, characterised by the same decks at the middle grid point. Its
# storage node is named as Magic extracts it from the kit's layout.

dict create \
    kind             clock_gate \
    ports            {CLK GATE VGND VNB VPB VPWR GCLK GCLK_N} \
    clock            CLK \
    enable           GATE \
    output           GCLK \
    output_n         GCLK_N \
    state_node       EN \
    slews            {0.0100000 0.0230506 0.0531329 0.1224745 0.2823108 0.6507428 1.5000000} \
    loads            {0.0005000 0.0011650 0.0027144 0.0063246 0.0147361 0.0343350 0.0800000} \
    constraint_slews {0.0100000 0.5000000 1.5000000} \
    constraint_load  0.0027144 \
    counterpart      {cell sky130_fd_sc_hd__dlclkp_4 ports {CLK GATE VGND VNB VPB VPWR GCLK}
                      clock CLK enable GATE output GCLK state_node a_627_153}
