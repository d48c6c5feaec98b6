* ----------------------------------------------------------------------
* sumac_lf__wordgate_4_data.sp  Data gate driving the write drivers
* ----------------------------------------------------------------------
*
* CLK to GCLK of one word gate used as the data gate, its GCLK loaded
* with 45 fF for the CLK pins of 16 write drivers and their wire, the
* load of section 5.4 of the architecture. GCLK_N is unloaded, as in
* the macro. CLK has a 0.1224745 ns 20%-80% slew. Fill in MODELS,
* NETLIST, CORNER, TEMP, VDD and HALF (half of VDD) before running it
* with ngspice -b.

.lib "MODELS" CORNER
.include "NETLIST"
.temp TEMP

VPWR  VPWR   0 VDD
VPB   VPB    0 VDD
VGND  VGND   0 0
VNB   VNB    0 0
VG    GATE   0 VDD
VCLK  CLK    0 PULSE(0 VDD 5n 0.2041242n 0.2041242n 4.7958758n 10n)
X1    CLK  GATE VGND VNB VPB VPWR GCLK GCLK_N sumac_lf__wordgate_4
CW    GCLK   0  45f

.control
tran 2p 20n
meas tran clock_edge when v(clk)=HALF rise=2
meas tran gated_edge when v(gclk)=HALF rise=2
let delay = gated_edge - clock_edge
echo "@ clk_to_gclk = $&delay"
quit
.endc
.end
