* ----------------------------------------------------------------------
* readback_rc.sp  Second method for the read-back delays, two RC nets
* ----------------------------------------------------------------------
*
* rd0 follows ra0 through 1 kOhm into 1 pF and rd1 follows clk through
* 2 kOhm into 1 pF. Behind a 10 ps ramp the 50% delays are RC ln 2,
* 0.6931 ns and 1.3863 ns. The deck writes readback_rc.dat as the
* read-back benches write their waveforms, with WE held low so that the
* window of the write inputs has a column to be checked on.

vra0 ra0 0 pwl(0 0 5n 0 5.01n 1.8 15n 1.8 15.01n 0)
vclk clk 0 pwl(0 0 25n 0 25.01n 1.8)
vwe  we  0 0
rra0 ra0 rd0 1k
crd0 rd0 0   1p
rclk clk rd1 2k
crd1 rd1 0   1p

.control
tran 10p 32n
set wr_singlescale
set wr_vecnames
wrdata readback_rc.dat v(clk) v(ra0) v(rd0) v(rd1) v(we)
quit
.endc
.end
