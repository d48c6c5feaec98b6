* ----------------------------------------------------------------------
* sumac_lf__rf16x1_standin.spice  Stand-in slice that buffers RA[0] to RD[0]
* ----------------------------------------------------------------------
*
* Stands in for the slice when a bench deck is only checked for syntax
* and for the columns its wrdata writes. Two kit inverters carry RA[0]
* to RD[0]. Every other input is left open.

.subckt sumac_lf__rf16x1 CLK WE WA[0] WA[1] WA[2] WA[3] WD[0] RA[0] RA[1] RA[2] RA[3] RD[0] VPWR VGND
Xfirst  RA[0]  VGND VGND VPWR VPWR ra0_n sky130_fd_sc_hd__inv_1
Xsecond ra0_n  VGND VGND VPWR VPWR RD[0] sky130_fd_sc_hd__inv_1
.ends
