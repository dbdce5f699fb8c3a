* mobiq top level; the leaf cells come from cells.spice or from signoff
.include clockgen.spice

.subckt pll vdd vss ref pd cp_en b0 b1 b2 icp0 icp1 icp2 icp3 c0 c1 c2 c3 c4 sel_lo sel_mid sel_hi
+ ck0 ck90 ck180 ck270 fb_clk cm_hi late vctrl
xbias vdd vss pd ib_cp ib_pre ib_amp ib_dac ib_vco ib_div ib_buf0 ib_buf1 ib_buf2 ib_buf3 ib_buf4 ib_buf5 settle precharge ib_pc bias

* pump path
xpfd vdd vss ref fb_clk up upb dn dnb late pfd
xcp vdd vss up upb dn dnb ib_cp cp_en icp0 icp1 icp2 icp3 vcp cp
xlf vcp vctrl vss lf
xpreset vdd vss ib_pre vctrl sel_lo sel_mid sel_hi preset

* oscillator, buffers and feedback divider; the divide-by-2 takes vdd until the output rail is built
xclk vdd vdd vss vctrl b0 b1 b2 c0 c1 c2 c3 c4 ib_vco ib_amp ib_dac ib_div
+ ib_buf0 ib_buf1 ib_buf2 ib_buf3 ib_buf4 ib_buf5 ck0 ck90 ck180 ck270 div_in vsense vtarget settle precharge ib_pc clockgen
xdiv vdd vss div_in fb_clk tspc16
xcmp vdd vss ref vsense vtarget cm_hi cm_cmp

* wire load estimates
cw_fb fb_clk vss 6f $ wire load estimate, divider to pfd
cw_vctrl vctrl vss 10f $ wire load estimate, filter to varactors
cw_up up vss 2f $ wire load estimate
cw_dn dn vss 2f $ wire load estimate
cw_late late vss 3f $ wire load estimate, pfd to the logic's input flip-flop
.ends pll
