* oscillator, its common-mode loop and the output and feedback buffers; the feedback divider hangs on
* div_in outside, in pll.spice. Decks that read only the tank take the oscillator alone, loaded by the
* buffers' fronts (buffer_inputs): the fronts are all that the divider sees of a buffer, and the rest of
* the buffers costs about 30 % of such a run. The leaf cells come from cells.spice or from signoff

* the tank, its divide-by-2 and its common-mode loop
.subckt oscillator vdd vdd_div vss vctrl b0 b1 b2 c0 c1 c2 c3 c4 ib_vco ib_amp ib_dac ib_div ip in qp qn
+ vsense vtarget settle precharge ib_pc
xvco vdd vdd_div vss tank_p tank_n vctrl b0 b1 b2 ib_vco vctl vrep vsense ib_div ip in qp qn settle lcvco
xcoil tank_p tank_n vss coil

xcmfb vdd vss ib_amp vrep vset vctl settle cmfb
xdac vdd vss ib_dac c0 c1 c2 c3 c4 vset vtarget settle precharge ib_pc cm_dac

cw_ip ip vss 4f $ wire load estimate, lcvco's phase pins to three buffers
cw_in in vss 4f $ wire load estimate
cw_qp qp vss 4f $ wire load estimate
cw_qn qn vss 4f $ wire load estimate
cw_vset vset vss 5f $ wire load estimate
cw_vctl vctl vss 5f $ wire load estimate
.ends oscillator

* the divider's load in decks that read only the tank: each buffer's front on the phases it takes
.subckt buffer_inputs vdd vss ib_buf0 ib_buf1 ib_buf2 ib_buf3 ib_buf4 ib_buf5 ip in qp qn
xfront0 vdd vss ib_buf0 ip in g30 g40 cml2cmos_front
xfront1 vdd vss ib_buf1 qp qn g31 g41 cml2cmos_front
xfront2 vdd vss ib_buf2 in ip g32 g42 cml2cmos_front
xfront3 vdd vss ib_buf3 qn qp g33 g43 cml2cmos_front
xfront4 vdd vss ib_buf4 ip in g34 g44 cml2cmos_front
xfront5 vdd vss ib_buf5 qp qn g35 g45 cml2cmos_front
.ends buffer_inputs

* the gates that in drives in tspc16, for a buffer whose output drives no divider (the dummy buffer,
* and the feedback buffer in decks that read only the output phases); a load of this level, kept here
* since signoff gives a deck only the leaf cells and the subcircuits that they use
.subckt tspc16_gates vdd vss in
XN vss in vss vss sg13_lv_nmos w=4.5u l=0.13u $ XN31 1u, XN41 1u, XN3R1 1.5u and XN4R1 1u
XP vdd in vdd vdd sg13_lv_pmos w=4.5u l=0.13u $ XP21 1u, XP31 1u, XP2R1 1u and XP3R1 1.5u
.ends

.subckt clockgen vdd vdd_div vss vctrl b0 b1 b2 c0 c1 c2 c3 c4 ib_vco ib_amp ib_dac ib_div
+ ib_buf0 ib_buf1 ib_buf2 ib_buf3 ib_buf4 ib_buf5 ck0 ck90 ck180 ck270 div_in vsense vtarget settle precharge ib_pc

xosc vdd vdd_div vss vctrl b0 b1 b2 c0 c1 c2 c3 c4 ib_vco ib_amp ib_dac ib_div ip in qp qn vsense vtarget settle precharge ib_pc oscillator

* output phases, feedback and dummy buffers
xbuf0 vdd vss ib_buf0 ip in ck0 cml2cmos
xbuf1 vdd vss ib_buf1 qp qn ck90 cml2cmos
xbuf2 vdd vss ib_buf2 in ip ck180 cml2cmos
xbuf3 vdd vss ib_buf3 qn qp ck270 cml2cmos
xbuf4 vdd vss ib_buf4 ip in div_in cml2cmos
xbuf5 vdd vss ib_buf5 qp qn dummy_out cml2cmos

xdummy vdd vss dummy_out tspc16_gates $ the dummy buffer sees what the feedback buffer sees

cw_div div_in vss 3f $ wire load estimate
.ends clockgen
