* ----------------------------------------------------------------------
* sumac_lf__writedrv_2_setup.sp  Setup of D at CLK by bisection
* ----------------------------------------------------------------------
*
* An edge at 1 ns stores OLD, and D goes to NEW DELTA before the edge
* at 6 ns, both times at their 50% points. CLK and D have a 0.1224745
* ns 20%-80% slew (a full ramp of 0.2041242 ns) and Q_N carries 20 fF.
* Q_N is judged at 10.4 ns, 4.4 ns after the edge and before CLK falls.
* Both ends of the search run first and must disagree, then ten
* halvings of the 1.5 ns range leave 1.5 ps. The setup is the least
* DELTA at which Q_N shows NEW. Fill in MODELS, NETLIST, CORNER, TEMP,
* VDD, OLD, NEW and TAKEN (Q_N when NEW is captured) before running
* ngspice -b.

.lib "MODELS" CORNER
.include "NETLIST"
.temp TEMP

.param delta = 0
.param ramp  = 0.2041242n
.param edge  = 6n

VPWR  VPWR   0 VDD
VPB   VPB    0 VDD
VGND  VGND   0 0
VNB   VNB    0 0
VCLK  CLK    0 PWL(0 0 1n 0 {1n+ramp} VDD 3n VDD {3n+ramp} 0 {edge-ramp/2} 0
+                  {edge+ramp/2} VDD 11n VDD)
VD    D      0 PWL(0 OLD 4n OLD {edge-delta-ramp/2} OLD {edge-delta+ramp/2} NEW)
X1    D CLK VGND VNB VPB VPWR Q_N sumac_lf__writedrv_2
CL    Q_N    0 20f

.control
set early = 1.2e-9
set late  = -0.3e-9

* ends of the search
alterparam delta = $early
reset
tran 2p 10.5n
meas tran q_early find v(q_n) at=10.4n
set taken_early = "$&q_early"
alterparam delta = $late
reset
tran 2p 10.5n
meas tran q_late find v(q_n) at=10.4n
let missed = abs(q_late - TAKEN) gt (VDD / 2)
let taken  = abs($taken_early - TAKEN) lt (VDD / 2)
if (missed and taken)
  echo "@ bracket = yes"
else
  echo "@ bracket = no"
  quit
end

* halvings
repeat 10
  let middle = ($early + $late) / 2
  set trial = "$&middle"
  alterparam delta = $trial
  reset
  tran 2p 10.5n
  meas tran q_trial find v(q_n) at=10.4n
  if (abs(q_trial - TAKEN) lt (VDD / 2))
    set early = "$trial"
  else
    set late = "$trial"
  end
end
echo "@ setup = $early"
quit
.endc
.end
