* ----------------------------------------------------------------------
* sumac_lf__writedrv_2.spice  Write-data flip-flop, transistor schematic
* ----------------------------------------------------------------------
*
* A rising-edge master-slave flip-flop. D passes two inverters to DI,
* a master latch open while CLK is low and a slave latch open while CLK
* is high, and an inverting output stage drives the write bitline, so
* Q_N is the inverse of D at the rising edge. Written as the design
* source, apart from the layout.
* The first delay inverter has L = 0.25 um and two nfets and two pfets
* in series, so that both edges of D take the delay of several minimum
* stages, at a length where the kit's ss models follow its tt models.
* The WD hold at the macro's pin is the data gate's CLK to GCLK less
* this delay, and the tiled slice's read-back applies it at 0.4 ns.
* The nfets under 0.42 um are the kit's special_nfet_01v8, as Magic
* extracts them, since nfet_01v8 has no model bin that narrow.

.subckt sumac_lf__writedrv_2 D CLK VGND VNB VPB VPWR Q_N

* ---------------- Local clock inverter, CLK to CLKB ----------------
XCLKN   CLKB  CLK   VGND VNB  sky130_fd_pr__nfet_01v8         w=0.42 l=0.15
XCLKP   CLKB  CLK   VPWR VPB  sky130_fd_pr__pfet_01v8_hvt     w=0.42 l=0.15

* ---------------- Input delay, D to DI ----------------
XDL1NA  D1    D     DN   VNB  sky130_fd_pr__nfet_01v8         w=0.42 l=0.25
XDL1NB  DN    D     VGND VNB  sky130_fd_pr__nfet_01v8         w=0.42 l=0.25
XDL1PA  D1    D     DM   VPB  sky130_fd_pr__pfet_01v8_hvt     w=0.42 l=0.25
XDL1PB  DM    D     VPWR VPB  sky130_fd_pr__pfet_01v8_hvt     w=0.42 l=0.25
XDL2N   DI    D1    VGND VNB  sky130_fd_pr__special_nfet_01v8 w=0.36 l=0.15
XDL2P   DI    D1    VPWR VPB  sky130_fd_pr__pfet_01v8_hvt     w=0.42 l=0.15

* ---------------- Master latch, open while CLK is low ----------------
XMPASSN DI    CLKB  SM   VNB  sky130_fd_pr__special_nfet_01v8 w=0.36 l=0.15
XMPASSP DI    CLK   SM   VPB  sky130_fd_pr__pfet_01v8_hvt     w=0.42 l=0.15
XMINVN  QM    SM    VGND VNB  sky130_fd_pr__special_nfet_01v8 w=0.36 l=0.15
XMINVP  QM    SM    VPWR VPB  sky130_fd_pr__pfet_01v8_hvt     w=0.42 l=0.15
XMFBCN  SM    CLK   MFN  VNB  sky130_fd_pr__special_nfet_01v8 w=0.36 l=0.15
XMFBDN  MFN   QM    VGND VNB  sky130_fd_pr__special_nfet_01v8 w=0.36 l=0.15
XMFBCP  SM    CLKB  MFP  VPB  sky130_fd_pr__pfet_01v8_hvt     w=0.42 l=0.15
XMFBDP  MFP   QM    VPWR VPB  sky130_fd_pr__pfet_01v8_hvt     w=0.42 l=0.15

* ---------------- Slave latch, open while CLK is high ----------------
XSPASSN QM    CLK   SS   VNB  sky130_fd_pr__special_nfet_01v8 w=0.36 l=0.15
XSPASSP QM    CLKB  SS   VPB  sky130_fd_pr__pfet_01v8_hvt     w=0.42 l=0.15
XSINVN  QS    SS    VGND VNB  sky130_fd_pr__special_nfet_01v8 w=0.36 l=0.15
XSINVP  QS    SS    VPWR VPB  sky130_fd_pr__pfet_01v8_hvt     w=0.42 l=0.15
XSFBCN  SS    CLKB  SFN  VNB  sky130_fd_pr__special_nfet_01v8 w=0.36 l=0.15
XSFBDN  SFN   QS    VGND VNB  sky130_fd_pr__special_nfet_01v8 w=0.36 l=0.15
XSFBCP  SS    CLK   SFP  VPB  sky130_fd_pr__pfet_01v8_hvt     w=0.42 l=0.15
XSFBDP  SFP   QS    VPWR VPB  sky130_fd_pr__pfet_01v8_hvt     w=0.42 l=0.15

* ---------------- Output stage, QS to Q_N, two fingers ----------------
XOUTN   Q_N   QS    VGND VNB  sky130_fd_pr__nfet_01v8         w=0.65 l=0.15 m=2
XOUTP   Q_N   QS    VPWR VPB  sky130_fd_pr__pfet_01v8_hvt     w=1.00 l=0.15 m=2

.ends sumac_lf__writedrv_2
