* ----------------------------------------------------------------------
* sumac_lf__latch_1.spice  Storage latch bit, transistor schematic
* ----------------------------------------------------------------------
*
* Open while GATE is high and GATE_N low. Q_N is the inverse of the
* stored node S. Written as the design source, apart from the layout.
* The nfets under 0.42 um are the kit's special_nfet_01v8, as Magic
* extracts them, since nfet_01v8 has no model bin that narrow.

.subckt sumac_lf__latch_1 D GATE GATE_N VGND VNB VPB VPWR Q_N

* ---------------- Transmission gate, D to S ----------------
XPASSN  D   GATE    S    VNB  sky130_fd_pr__special_nfet_01v8 w=0.36 l=0.15
XPASSP  D   GATE_N  S    VPB  sky130_fd_pr__pfet_01v8_hvt     w=0.42 l=0.15

* ---------------- Output inverter, S to Q_N ----------------
XINVN   Q_N S       VGND VNB  sky130_fd_pr__special_nfet_01v8 w=0.36 l=0.15
XINVP   Q_N S       VPWR VPB  sky130_fd_pr__pfet_01v8_hvt     w=0.42 l=0.15

* ---------------- Clocked feedback inverter, Q_N to S ----------------
XFBCN   S   GATE_N  FBN  VNB  sky130_fd_pr__special_nfet_01v8 w=0.36 l=0.15
XFBDN   FBN Q_N     VGND VNB  sky130_fd_pr__special_nfet_01v8 w=0.36 l=0.15
XFBCP   S   GATE    FBP  VPB  sky130_fd_pr__pfet_01v8_hvt     w=0.42 l=0.15
XFBDP   FBP Q_N     VPWR VPB  sky130_fd_pr__pfet_01v8_hvt     w=0.42 l=0.15

.ends sumac_lf__latch_1
