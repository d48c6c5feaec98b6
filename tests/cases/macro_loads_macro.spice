* ----------------------------------------------------------------------
* macro_loads_macro.spice  A made-up macro of one select line
* ----------------------------------------------------------------------
*
* Three read selects hang on select_0, whose wire is 10 fF to ground
* and 2 fF of coupling to word_clock_0, 12 fF in all. word_clock_0
* has 4 fF to ground and the same coupling, 6 fF in all, and no gate.

.subckt case_macro CLK WE VPWR VGND
X0 z0 select_0 m0 VGND sky130_fd_pr__nfet_01v8 w=0.47 l=0.15
X1 z1 select_0 m1 VGND sky130_fd_pr__nfet_01v8 w=0.47 l=0.15
X2 z2 select_0 m2 VGND sky130_fd_pr__nfet_01v8 w=0.47 l=0.15
C0 select_0 VGND 10e-15
C1 select_0 word_clock_0 2e-15
C2 word_clock_0 VGND 4e-15
.ends case_macro
