* ----------------------------------------------------------------------
* sumac_lf__wordgate_4_schematic.sp  CLK to GCLK on either netlist
* ----------------------------------------------------------------------
*
* GATE is held high and CLK rises with a 0.1224745 ns 20%-80% slew (a
* full ramp of 0.2041242 ns), each of GCLK and GCLK_N loaded with
* 6.3246 fF. The delay is CLK rising to GCLK rising, 50% to 50%. The
* test fills in MODELS and NETLIST, once with the schematic and once
* with the extracted netlist.

.lib "MODELS" tt
.include "NETLIST"
.temp 25

VPWR  VPWR   0 1.8
VPB   VPB    0 1.8
VGND  VGND   0 0
VNB   VNB    0 0
VG    GATE   0 1.8
VCLK  CLK    0 PULSE(0 1.8 1n 0.2041242n 0.2041242n 3n 8n)
X1    CLK GATE VGND VNB VPB VPWR GCLK GCLK_N sumac_lf__wordgate_4
CG    GCLK   0 6.3246f
CGN   GCLK_N 0 6.3246f

.control
tran 1p 3n
meas tran clock_rise when v(clk)=0.9 rise=1
meas tran gated_rise when v(gclk)=0.9 rise=1
let delay = gated_rise - clock_rise
echo "@ delay = $&delay"
quit
.endc
.end
