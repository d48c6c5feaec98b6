* ----------------------------------------------------------------------
* gate_delay.sp  Word gate CLK to GCLK delay against its load
* ----------------------------------------------------------------------
*
* Bench of the clock tree note. The extracted sumac_lf__wordgate_4 has
* GATE held high and CLK driven by a 0.1 ns ramp, and GCLK carries each
* load in turn while GCLK_N carries 5 fF, as in a gate of the tree whose
* inverse output drives nothing. Run from the project's root after
* 'make extract':
*
*     ngspice -b doc/gate_delay.sp
*
* It prints clk_to_gclk in seconds for loads of 10, 20, 30, 45 and 60
* fF, from CLK's to GCLK's middle crossing on the rising edge, and then
* clk_to_gclk_34 for 34 fF on GCLK with 34 fF and with 0.5 fF on GCLK_N.
* The deck
* is set for ss_100C_1v60. For tt_025C_1v80 the .lib section is tt,
* .temp 25 and vdd 1.8, and for ff_n40C_1v95 ff, -40 and 1.95.

.lib "/opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice" ss
.include "build/extracted/sumac_lf__wordgate_4.spice"
.temp 100
.param vdd=1.6

vpwr vpwr 0 {vdd}
vgate gate 0 {vdd}
vclk clk 0 pwl(0 0 2n 0 2.1n {vdd} 7n {vdd} 7.1n 0 12n 0 12.1n {vdd})
xgate clk gate 0 0 vpwr vpwr gclk gclk_n sumac_lf__wordgate_4
cgclk gclk 0 10f
cgclkn gclk_n 0 5f

.control
set num_threads=1
foreach load 10f 20f 30f 45f 60f
    alter cgclk $load
    tran 5p 15n
    let half = v(vpwr)[0] / 2
    meas tran clk_to_gclk trig v(clk) val=$&half rise=2 targ v(gclk) val=$&half rise=2
end
* both outputs at 34 fF, as the cell's Liberty loads them, then GCLK
* at 34 fF with GCLK_N at 0.5 fF
foreach other 34f 0.5f
    alter cgclk 34f
    alter cgclkn $other
    tran 5p 15n
    let half = v(vpwr)[0] / 2
    meas tran clk_to_gclk_34 trig v(clk) val=$&half rise=2 targ v(gclk) val=$&half rise=2
end
.endc
.end
