* divide-by-2 on a tank-like clock, with the six buffers and the tspc16 as loads
.include header.spice
.include ../../../analog/div2.spice
.include ../../../analog/cml2cmos.spice
.include ../../../analog/tspc16.spice

.param fclk=5g amp=0.3 rsrc=50 periods=60

* clock: two antiphase sines at vdd/2 behind the source resistance
Vp sp 0 sin({vdd/2} {amp} {fclk} 0 0 0)
Vn sn 0 sin({vdd/2} {amp} {fclk} 0 0 180)
Rp sp clkp {rsrc}
Rn sn clkn {rsrc}

* separate supplies for the current of each group
Vdiv vdiv 0 {vdd}
Vbuf vbuf 0 {vdd}
Vtspc vtspc 0 {vdd}
Vdd vdd 0 {vdd}

* 10 ua bias currents, as the bias cell sources them
Iib vdd ib 10u
Ib0 vdd ib0 10u
Ib1 vdd ib1 10u
Ib2 vdd ib2 10u
Ib3 vdd ib3 10u
Ib4 vdd ib4 10u
Ib5 vdd ib5 10u

Xdiv vdiv 0 clkp clkn ib ip in qp qn div2

Xbuf0 vbuf 0 ib0 ip in ck0 cml2cmos
Xbuf1 vbuf 0 ib1 qp qn ck90 cml2cmos
Xbuf2 vbuf 0 ib2 in ip ck180 cml2cmos
Xbuf3 vbuf 0 ib3 qn qp ck270 cml2cmos
Xbuf4 vbuf 0 ib4 ip in div_in cml2cmos
Xbuf5 vbuf 0 ib5 qp qn dummy_out cml2cmos
C0 ck0 0 50f
C1 ck90 0 50f
C2 ck180 0 50f
C3 ck270 0 50f

* feedback divider, and a dummy load equal to its input gates
Xtspc vtspc 0 div_in fb tspc16
Cfb fb 0 7f
XLN 0 dummy_out 0 0 sg13_lv_nmos w=1u l=0.13u
XLP vdd dummy_out vdd vdd sg13_lv_pmos w=2u l=0.13u

.options method=trap
.tran {1/fclk/50} {periods/fclk} 0 {1/fclk/50}
.control
run
wrdata div2_dev.txt v(clkp) v(clkn) i(Vp) i(Vn) v(ip) v(in) v(qp) v(qn) v(ck0) v(ck90) v(ck180) v(ck270) v(fb) i(Vdiv) i(Vbuf) i(Vtspc) v(div_in)
.endc
.end
