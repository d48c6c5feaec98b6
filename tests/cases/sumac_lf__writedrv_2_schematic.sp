* ----------------------------------------------------------------------
* sumac_lf__writedrv_2_schematic.sp  CLK to Q_N on either netlist
* ----------------------------------------------------------------------
*
* D is held high, so the edge at 1 ns stores it and Q_N falls. CLK has
* a 0.1224745 ns 20%-80% slew (a full ramp of 0.2041242 ns) and Q_N
* carries 20 fF, the write bitline. Q_N starts high from an edge at
* 0.2 ns with D low until 0.5 ns. The delay is the CLK rise at 1.5 ns to
* Q_N falling, 50% to 50%. The test fills in MODELS and NETLIST, once
* with the schematic and once with the extracted netlist.

.lib "MODELS" tt
.include "NETLIST"
.temp 25

VPWR  VPWR   0 1.8
VPB   VPB    0 1.8
VGND  VGND   0 0
VNB   VNB    0 0
VD    D      0 PWL(0 0 0.5n 0 0.7041242n 1.8)
VCLK  CLK    0 PWL(0 0 0.1n 0 0.3041242n 1.8 0.6n 1.8 0.8041242n 0
+                  1.4n 0 1.6041242n 1.8 3n 1.8)
X1    D CLK VGND VNB VPB VPWR Q_N sumac_lf__writedrv_2
CL    Q_N    0 20f

.control
tran 1p 3n
meas tran clock_rise when v(clk)=0.9 rise=1 td=1n
meas tran output_fall when v(q_n)=0.9 fall=1 td=1n
let delay = output_fall - clock_rise
echo "@ delay = $&delay"
quit
.endc
.end
