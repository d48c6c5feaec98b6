* ----------------------------------------------------------------------
* sumac_lf__wordgate_4.spice  Word clock gate, transistor schematic
* ----------------------------------------------------------------------
*
* A latch open while CLK is low holds GATE on the node EN. A NAND of
* CLK and EN drives GCLK_N and an inverter drives GCLK. Written as the
* design source, apart from the layout.
* The nfets under 0.42 um are the kit's special_nfet_01v8, as Magic
* extracts them, since nfet_01v8 has no model bin that narrow.

.subckt sumac_lf__wordgate_4 CLK GATE VGND VNB VPB VPWR GCLK GCLK_N

* ---------------- Local clock inverter, CLK to CLKB ----------------
XCLKN   CLKB  CLK   VGND VNB  sky130_fd_pr__nfet_01v8         w=0.42 l=0.15
XCLKP   CLKB  CLK   VPWR VPB  sky130_fd_pr__pfet_01v8_hvt     w=0.64 l=0.15

* ---------------- Enable latch, open while CLK is low ----------------
XPASSN  GATE  CLKB  EN   VNB  sky130_fd_pr__special_nfet_01v8 w=0.36 l=0.15
XPASSP  GATE  CLK   EN   VPB  sky130_fd_pr__pfet_01v8_hvt     w=0.42 l=0.15
XINVN   ENB   EN    VGND VNB  sky130_fd_pr__special_nfet_01v8 w=0.36 l=0.15
XINVP   ENB   EN    VPWR VPB  sky130_fd_pr__pfet_01v8_hvt     w=0.42 l=0.15
XFBCN   EN    CLK   FBN  VNB  sky130_fd_pr__special_nfet_01v8 w=0.36 l=0.15
XFBDN   FBN   ENB   VGND VNB  sky130_fd_pr__special_nfet_01v8 w=0.36 l=0.15
XFBCP   EN    CLKB  FBP  VPB  sky130_fd_pr__pfet_01v8_hvt     w=0.42 l=0.15
XFBDP   FBP   ENB   VPWR VPB  sky130_fd_pr__pfet_01v8_hvt     w=0.42 l=0.15

* ---------------- NAND of CLK and EN to GCLK_N ----------------
XNANDN1 GCLK_N EN   MID  VNB  sky130_fd_pr__nfet_01v8         w=0.42 l=0.15
XNANDN2 MID    CLK  VGND VNB  sky130_fd_pr__nfet_01v8         w=0.42 l=0.15
XNANDP1 GCLK_N CLK  VPWR VPB  sky130_fd_pr__pfet_01v8_hvt     w=0.64 l=0.15
XNANDP2 GCLK_N EN   VPWR VPB  sky130_fd_pr__pfet_01v8_hvt     w=0.64 l=0.15

* ---------------- Output inverter, GCLK_N to GCLK, two fingers ----------------
XOUTN   GCLK  GCLK_N VGND VNB sky130_fd_pr__nfet_01v8         w=0.65 l=0.15 m=2
XOUTP   GCLK  GCLK_N VPWR VPB sky130_fd_pr__pfet_01v8_hvt     w=1.00 l=0.15 m=2

.ends sumac_lf__wordgate_4
