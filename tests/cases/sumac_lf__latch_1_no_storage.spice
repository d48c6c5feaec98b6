* ----------------------------------------------------------------------
* sumac_lf__latch_1_no_storage.spice  Latch netlist without node s
* ----------------------------------------------------------------------
*
* The latch's ports around two inverters whose inner node is named q.
* The power check must refuse it, as no device touches node s.

.subckt sumac_lf__latch_1 D GATE GATE_N VGND VNB VPB VPWR Q_N
X0 q D VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X1 q D VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15
X2 Q_N q VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X3 Q_N q VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15
.ends sumac_lf__latch_1
