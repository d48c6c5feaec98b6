# ----------------------------------------------------------------------
# sumac_lf__readsel_1.tcl  Characterisation plan of the read select
# ----------------------------------------------------------------------
#
# The load index is the kit's index of einvp_1 scaled as the latch's
# is: it ends at 80 fF, and its fifth point is near the 20 fF of one
# read bitline.

dict create \
    kind             three_state \
    ports            {A S S_N VGND VNB VPB VPWR Z} \
    data             A \
    enable           S \
    enable_n         S_N \
    output           Z \
    inverting        1 \
    slews            {0.0100000 0.0230506 0.0531329 0.1224745 0.2823108 0.6507428 1.5000000} \
    loads            {0.0005000 0.0011650 0.0027144 0.0063246 0.0147361 0.0343350 0.0800000} \
    counterpart      {cell sky130_fd_sc_hd__einvp_1 ports {A TE VGND VNB VPB VPWR Z}
                      data A enable TE output Z inverting 1}
