* ----------------------------------------------------------------------
* sumac_lf__readsel_1_disable.sp  Second simulation of a disabling edge
* ----------------------------------------------------------------------
*
* Written apart from the characteriser: plain sources, Z held at
* mid-rail by an ideal source, A low so that the pull-up stack drives.
* S falls and S_N rises with a 0.1224745 ns 20%-80% slew (full ramps of
* 0.2041242 ns). The delay runs from the ramps' middle until the
* current from VPWR falls to a tenth of its value before the edge. The
* test fills in MODELS and NETLIST.

.lib "MODELS" tt
.include "NETLIST"
.temp 25

VPWR  VPWR  0 1.8
VPB   VPB   0 1.8
VGND  VGND  0 0
VNB   VNB   0 0
VA    A     0 0
VS    S     0 PWL(0 1.8 1n 1.8 1.2041242n 0)
VSN   S_N   0 PWL(0 0 1n 0 1.2041242n 1.8)
VZ    Z     0 0.9
X1    A S S_N VGND VNB VPB VPWR Z sumac_lf__readsel_1

.control
tran 0.5p 3n
meas tran driven find i(VPWR) at=0.99n
let off = 0.1 * driven
meas tran cut when i(VPWR)=off cross=1 from=0.995n
let delay = cut - 1.1020621n
echo "@ disable_delay = $&delay"
quit
.endc
.end
