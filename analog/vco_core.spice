.subckt vco_core vdd vss tank_p tank_n vctl ib vbp vbr vcas settle

* bias reference
XMB1 ib ib vss vss sg13_lv_nmos w=2u l=4u $ takes ib_vco, 10 ua, long for output resistance
XRF ib ibf vss rppd w=0.5u l=192u $ 100 kohm
XCF ibf vss cap_cmim w=45u l=45u $ 3 pf, 530 khz; the bias output carries about 70 %/v of supply ripple at 20 mhz
XSF ib settle ibf vss sg13_lv_nmos w=2u l=0.13u $ bypasses xrf while settle is high; ib sits near 0.6 v
XMB2 vbp ibf vss vss sg13_lv_nmos w=32u l=4u ng=16 $ 160 ua, so that vbp settles in 10 ns against its decoupling
XMB3 vbp vbp vdd vdd sg13_lv_pmos w=160u l=1u ng=16 $ 16 top-source fingers

* replica and varactor bias, apart from vbp
* the top source's drain overlap (about 0.5 pf) pulls vbp 3 % off vdd at 20 mhz, which would
* ripple the replica's current by about 50 %/v and, through the amplifier, vctl
XMB4 vcas ibf vss vss sg13_lv_nmos w=8u l=4u ng=4 $ 40 ua
XMB5 vcas vcas vdd vdd sg13_lv_pmos w=12u l=2u ng=4 $ vsg 0.75 v leaves the replica's top source 0.25 v
XMB6 vbr ibf vss vss sg13_lv_nmos w=8u l=4u ng=4 $ 40 ua, so that vbr follows vdd within 0.3 % at 20 mhz
XMB7 vbr vbr vdd vdd sg13_lv_pmos w=40u l=1u ng=4 $ four top-source fingers

* top source, decoupled to vdd so that its source-gate voltage holds under supply ripple
XMT top vbp vdd vdd sg13_lv_pmos w=1280u l=1u ng=128 $ 8 x mb3, 1.28 ma; l 1 um for output resistance
XCT vbp vdd cap_cmim w=58u l=58u $ 5 pf against the top source's drain overlap to the quiet top node

* cross-coupled pairs
XMP1 tank_p tank_n top top sg13_lv_pmos w=320u l=0.13u ng=32 $ 1.9 ua/um, gm/id 17, vsg 0.45 v at ss
XMP2 tank_n tank_p top top sg13_lv_pmos w=320u l=0.13u ng=32 $ bulk on source saves the body effect
XMN1 tank_p tank_n foot vss sg13_lv_nmos w=144u l=0.18u ng=32 $ l 0.18 has 50 mv less vt than 0.13
XMN2 tank_n tank_p foot vss sg13_lv_nmos w=144u l=0.18u ng=32 $ 4.2 ua/um, gm/id 16, vgs 0.43 v at ss

* common-mode foot
* the foot is a transconductor, not a triode resistor: in the running oscillator at band 3
* (bench.noise foot) it has 0.213 v across it at 1.14 ma at ss (cm code 22), 0.202 v at 1.26 ma
* at tt (code 17) and 0.201 v at 1.39 ma at ff (code 14), so vctl moves the core's current as
* well as its common mode
XMF foot vctl vss vss sg13_lv_nmos w=48u l=0.13u ng=32 $ fingers as in the replica

.ends vco_core
