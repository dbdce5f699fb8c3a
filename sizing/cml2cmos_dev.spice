* one cml2cmos on a cml-like differential source, 50 fF load, optional supply ripple
.include header.spice
.include ../../../analog/cml2cmos.spice

.param fin=2.5g swing=0.45 vcm=0.9 rout=1.1k edge=30p ripple=0 periods=40

* cml source: square wave behind the divider's load resistance
Vp sp 0 pulse({vcm-swing/2} {vcm+swing/2} 0 {edge} {edge} {0.5/fin-edge} {1/fin})
Vn sn 0 pulse({vcm+swing/2} {vcm-swing/2} 0 {edge} {edge} {0.5/fin-edge} {1/fin})
Rp sp inp {rout}
Rn sn inn {rout}
Cp inp 0 20f
Cn inn 0 20f

Vbuf vbuf 0 sin({vdd} {ripple/2} 20meg 0 0 0)
Vdd vdd 0 {vdd}
Iib vdd ib 10u

Xbuf vbuf 0 ib inp inn out cml2cmos
Cl out 0 50f

.options method=trap
.tran {1/fin/100} {periods/fin} 0 {1/fin/100}
.control
run
wrdata cml2cmos_dev.txt v(inp) v(inn) v(out) i(Vbuf)
.endc
.end
