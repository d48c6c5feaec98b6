* ----------------------------------------------------------------------
* readback_energy.sp  Second method for the energies and the leakage
* ----------------------------------------------------------------------
*
* Each supply is 1.8 V and at 5 ns a switch of 1 kOhm connects it to its
* own capacitor, vpwr 100 fF, vdrv 50 fF and vfree 20 fF, which a second
* switch holds at ground until then. Each delivers
* C V, so over the write window, count 1, the energy is (100 + 50 - 20)
* fF times 1.8 V squared, 0.4212 pJ. The read window holds the same
* charge over a count of 2, 0.2106 pJ. 1 GOhm on vpwr draws 1.8 nA,
* 3.24 nW, which the transient's first point, the operating point with
* the switches open, gives by the macro deck's lines. clk rises once at
* 28 ns, so that the window at the pins has an edge. Halving, doubling
* or a wrong sign of one supply lands far off.

vpwr       vpwr   0      1.8
vdrv       vdrv   0      1.8
vfree      vfree  0      1.8
vshut      shut   0      pwl(0 0 5n 0 5.01n 1)
vopen      open   0      pwl(0 1 5n 1 5.01n 0)
spwr       vpwr   npwr   shut 0 switch
spwr_hold  npwr   0      open 0 switch
cpwr       npwr   0      100f
sdrv       vdrv   ndrv   shut 0 switch
sdrv_hold  ndrv   0      open 0 switch
cdrv       ndrv   0      50f
sfree      vfree  nfree  shut 0 switch
sfree_hold nfree  0      open 0 switch
cfree      nfree  0      20f
rleak      vpwr   0      1g
.model switch sw(vt=0.5 vh=0 ron=1k roff=1e15)
vclk       clk    0      pwl(0 0 28n 0 28.01n 1.8)
vwe        we     0      0
vrd0       rd0    0      0

.control
tran 10p 30n
set wr_singlescale
set wr_vecnames
wrdata readback_energy.dat v(clk) v(we) v(rd0) i(vpwr) i(vdrv) i(vfree)
let leakage_nw = -i(vpwr)[0] * v(vpwr)[0] * 1e9
print leakage_nw
quit
.endc
.end
