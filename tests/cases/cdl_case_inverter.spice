* ----------------------------------------------------------------------
* cdl_case_inverter.spice  Test case, inverter schematic for the CDL
* ----------------------------------------------------------------------
*
* Drain and source are told apart by their nets, Y at the drains and
* the rails at the sources, and the pfet has two fingers, so that a
* swapped order or a lost m shows in the CDL.

.subckt cdl_case_inverter A VGND VNB VPB VPWR Y

* ---------------- Inverter ----------------
XN  Y  A  VGND VNB  sky130_fd_pr__nfet_01v8      w=0.65 l=0.15
XP  Y  A  VPWR VPB  sky130_fd_pr__pfet_01v8_hvt  w=1.00 l=0.15 m=2

.ends cdl_case_inverter
