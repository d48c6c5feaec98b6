* ----------------------------------------------------------------------
* sumac_lf__readsel_1.spice  Read select, transistor schematic
* ----------------------------------------------------------------------
*
* Three-state inverter from A to Z, on while S is high and S_N low. The
* A devices sit at the supplies and the select devices at Z. Written
* as the design source, apart from the layout.

.subckt sumac_lf__readsel_1 A S S_N VGND VNB VPB VPWR Z

* ---------------- Pull-down stack, VGND to Z ----------------
XDATAN  MIDN  A    VGND VNB  sky130_fd_pr__nfet_01v8         w=0.47  l=0.15
XSELN   Z     S    MIDN VNB  sky130_fd_pr__nfet_01v8         w=0.47  l=0.15

* ---------------- Pull-up stack, VPWR to Z ----------------
XDATAP  MIDP  A    VPWR VPB  sky130_fd_pr__pfet_01v8_hvt     w=0.575 l=0.15
XSELP   Z     S_N  MIDP VPB  sky130_fd_pr__pfet_01v8_hvt     w=0.575 l=0.15

.ends sumac_lf__readsel_1
