* ----------------------------------------------------------------------
* sumac_lf__readsel_1_schematic.sp  A to Z on either netlist
* ----------------------------------------------------------------------
*
* The read select is enabled and A rises with a 0.1224745 ns 20%-80%
* slew (a full ramp of 0.2041242 ns) into 20 fF on Z, the read bitline
* of 16 selects and its met2. The delay is A rising to Z falling, 50%
* to 50%. The test fills in MODELS and NETLIST, once with the
* schematic and once with the extracted netlist.

.lib "MODELS" tt
.include "NETLIST"
.temp 25

VPWR  VPWR   0 1.8
VPB   VPB    0 1.8
VGND  VGND   0 0
VNB   VNB    0 0
VS    S      0 1.8
VSN   S_N    0 0
VA    A      0 PULSE(0 1.8 1n 0.2041242n 0.2041242n 3n 8n)
X1    A S S_N VGND VNB VPB VPWR Z sumac_lf__readsel_1
CL    Z      0 20f

.control
tran 1p 3n
meas tran a_rise when v(a)=0.9 rise=1
meas tran z_fall when v(z)=0.9 fall=1
let delay = z_fall - a_rise
echo "@ delay = $&delay"
quit
.endc
.end
