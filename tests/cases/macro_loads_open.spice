* ----------------------------------------------------------------------
* macro_loads_open.spice  A made-up slice whose subcircuit never ends
* ----------------------------------------------------------------------

.subckt case_slice CLK WE VPWR VGND
X0 z0 select_0 m0 VGND sky130_fd_pr__nfet_01v8 w=0.47 l=0.15
C0 select_0 VGND 1.5e-15
