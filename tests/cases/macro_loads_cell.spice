* ----------------------------------------------------------------------
* macro_loads_cell.spice  A made-up extracted read select
* ----------------------------------------------------------------------
*
* S carries 0.25 fF of its own wire and S_N 0.701 fF.

.subckt sumac_lf__readsel_1 A S S_N VGND VNB VPB VPWR Z
X0 Z S m0 VGND sky130_fd_pr__nfet_01v8 w=0.47 l=0.15
X1 Z S_N m1 VPWR sky130_fd_pr__pfet_01v8_hvt w=0.575 l=0.15
C0 S VGND 0.25e-15
C1 S_N VPWR 0.701e-15
.ends sumac_lf__readsel_1
