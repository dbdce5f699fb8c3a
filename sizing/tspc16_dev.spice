* tspc16 clocked by a cml2cmos from a cml-like source, loaded by the pfd input
.include header.spice
.include ../../../analog/cml2cmos.spice
.include ../../../analog/tspc16.spice

.param fin=2.5g swing=0.45 vcm=0.9 rout=1.1k edge=30p periods=200

Vp sp 0 pulse({vcm-swing/2} {vcm+swing/2} 0 {edge} {edge} {0.5/fin-edge} {1/fin})
Vn sn 0 pulse({vcm+swing/2} {vcm-swing/2} 0 {edge} {edge} {0.5/fin-edge} {1/fin})
Rp sp inp {rout}
Rn sn inn {rout}
Cp inp 0 20f
Cn inn 0 20f

Vbuf vbuf 0 {vdd}
Vtspc vtspc 0 {vdd}
Vdd vdd 0 {vdd}
Iib vdd ib 10u

Xbuf vbuf 0 ib inp inn div_in cml2cmos
Xtspc vtspc 0 div_in fb tspc16

* 5 fF wire estimate and one pfd input gate
Cw fb 0 5f
XLN 0 fb 0 0 sg13_lv_nmos w=0.5u l=0.13u
XLP vdd fb vdd vdd sg13_lv_pmos w=1u l=0.13u

.options method=trap
.tran {1/fin/50} {periods/fin} 0 {1/fin/50}
.control
run
wrdata tspc16_dev.txt v(div_in) v(xtspc.q1) v(xtspc.q2) v(xtspc.q3) v(xtspc.q4) v(fb) i(Vtspc) i(Vbuf)
.endc
.end
