* oscillator, its common-mode loop, the output and feedback buffers and the feedback divider
.include lcvco.spice
.include coil.spice
.include cmfb.spice
.include cm_dac.spice
.include cml2cmos.spice
.include tspc16.spice

.subckt clockgen vdd vss vctrl b0 b1 b2 c0 c1 c2 c3 c4 ib_vco ib_amp ib_dac ib_div
+ ib_buf0 ib_buf1 ib_buf2 ib_buf3 ib_buf4 ib_buf5 ck0 ck90 ck180 ck270 fb_clk vsense vtarget

* oscillator and common mode
xvco vdd vss tank_p tank_n vctrl b0 b1 b2 ib_vco vctl vrep vsense ib_div ip in qp qn lcvco
xcoil tank_p tank_n vss coil
xcmfb vdd vss ib_amp vrep vset vctl cmfb
xdac vdd vss ib_dac c0 c1 c2 c3 c4 vset vtarget cm_dac

* output phases, feedback and dummy buffers
xbuf0 vdd vss ib_buf0 ip in ck0 cml2cmos
xbuf1 vdd vss ib_buf1 qp qn ck90 cml2cmos
xbuf2 vdd vss ib_buf2 in ip ck180 cml2cmos
xbuf3 vdd vss ib_buf3 qn qp ck270 cml2cmos
xbuf4 vdd vss ib_buf4 ip in div_in cml2cmos
xbuf5 vdd vss ib_buf5 qp qn dummy_out cml2cmos
xdiv vdd vss div_in fb_clk tspc16

* the dummy buffer sees the gate load of a tspc16 input
xloadn vss dummy_out vss vss sg13_lv_nmos w=4.5u l=0.13u $ the nmos gates on tspc16 in, stage 1 and the last retiming stage
xloadp vdd dummy_out vdd vdd sg13_lv_pmos w=4.5u l=0.13u $ the pmos gates on tspc16 in

* wire load estimates
cw_ip ip vss 4f $ wire load estimate, divider to three buffers
cw_in in vss 4f $ wire load estimate
cw_qp qp vss 4f $ wire load estimate
cw_qn qn vss 4f $ wire load estimate
cw_div div_in vss 3f $ wire load estimate
cw_vset vset vss 5f $ wire load estimate
cw_vctl vctl vss 5f $ wire load estimate
.ends clockgen
