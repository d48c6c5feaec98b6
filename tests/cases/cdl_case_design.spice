* ----------------------------------------------------------------------
* cdl_case_design.spice  Test case, design schematic for the CDL
* ----------------------------------------------------------------------
*
* Two bits of a bus through the case inverter and a kit inverter.

.subckt cdl_case_design
+ A[0] A[1]
+ Y[0] Y[1]
+ VPWR VGND

* ---------------- Inverters ----------------
Xfirst  A[0] VGND VGND VPWR VPWR Y[0] cdl_case_inverter
Xsecond A[1] VGND VGND VPWR VPWR Y[1] sky130_fd_sc_hd__inv_2

.ends cdl_case_design
