* ----------------------------------------------------------------------
* macro_loads_slice.spice  A made-up slice with three data gates
* ----------------------------------------------------------------------
*
* One read select hangs on select_0, whose wire is 1.5 fF. word_clock_0
* has 1 fF. equal_0 and wide_0 stand just at and just past the macro's
* 6 fF of word_clock_0. Three data gates take WE into their latch node
* and CLK into their NAND, the first labelled write_clock_0 and the
* others named by position, the one at x 65.145 listed before the one
* at x 46.285. A group gate takes another enable and is no write clock.

.subckt case_slice CLK WE VPWR VGND
X0 z0 select_0 m0 VGND sky130_fd_pr__nfet_01v8 w=0.47 l=0.15
C0 select_0 VGND 1.5e-15
C1 word_clock_0 VGND 1e-15
C2 equal_0 VGND 6e-15
C3 wide_0 VGND 6.001e-15
C4 CLK VGND 1e-15
X10 en_0 CLK WE VPWR sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
X11 gn_0 CLK VPWR VPWR sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15
X12 VPWR en_0 gn_0 VPWR sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15
X13 VPWR gn_0 write_clock_0 VPWR sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
X20 en_b CLK WE VPWR sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
X21 gn_b CLK VPWR VPWR sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15
X22 VPWR en_b gn_b VPWR sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15
X23 net_65_145_2_955 gn_b VPWR VPWR sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
X30 WE CLK en_a VPWR sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
X31 VPWR CLK gn_a VPWR sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15
X32 gn_a en_a VPWR VPWR sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15
X33 VPWR gn_a net_46_285_2_955 VPWR sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
X40 en_g CLK group_enable_0 VPWR sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
X41 gn_g CLK VPWR VPWR sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15
X42 VPWR en_g gn_g VPWR sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15
X43 VPWR gn_g group_clock_0 VPWR sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
.ends case_slice
