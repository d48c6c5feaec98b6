* ----------------------------------------------------------------------
* energy_case.spice  Made-up extracted netlist of the energy tests
* ----------------------------------------------------------------------
*
* CLK carries 10 fF to VGND and the gate of one nfet, W 1 um and L
* 0.15 um, whose diffusions sit on VGND. A and B share a coupling
* capacitor of 2 fF. The wordline pair shares 3 fF.
.subckt energy_case CLK A B word_clock_0 word_clock_n_0 VPWR VGND
X0 VGND CLK VGND VGND sky130_fd_pr__nfet_01v8 ad=0.26 pd=2.52 as=0.26 ps=2.52 w=1 l=0.15
C0 CLK VGND 10e-15
C1 A VGND 4e-15
C2 A B 2e-15
C3 B VPWR 6e-15
C4 word_clock_0 word_clock_n_0 3e-15
C5 word_clock_0 VGND 5e-15
C6 word_clock_n_0 VGND 5e-15
.ends energy_case
