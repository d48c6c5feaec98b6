* ----------------------------------------------------------------------
* sumac_lf__latch_1_schematic.sp  D to Q_N on either netlist
* ----------------------------------------------------------------------
*
* The latch is held open and D rises with a 0.1224745 ns 20%-80% slew
* (a full ramp of 0.2041242 ns) into 4.4695 fF on Q_N. The delay is D
* rising to Q_N falling, 50% to 50%. The test fills in MODELS and
* NETLIST, once with the schematic and once with the extracted netlist.

.lib "MODELS" tt
.include "NETLIST"
.temp 25

VPWR  VPWR   0 1.8
VPB   VPB    0 1.8
VGND  VGND   0 0
VNB   VNB    0 0
VG    GATE   0 1.8
VGN   GATE_N 0 0
VD    D      0 PULSE(0 1.8 1n 0.2041242n 0.2041242n 3n 8n)
X1    D GATE GATE_N VGND VNB VPB VPWR Q_N sumac_lf__latch_1
CL    Q_N    0 4.4695f

.control
tran 1p 3n
meas tran d_rise when v(d)=0.9 rise=1
meas tran q_fall when v(q_n)=0.9 fall=1
let delay = q_fall - d_rise
echo "@ delay = $&delay"
quit
.endc
.end
