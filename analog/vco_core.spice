.subckt vco_core vdd vss tank_p tank_n vctl ib vbp

* bias reference
XMB1 ib ib vss vss sg13_lv_nmos w=2u l=4u $ takes ib_vco, 10 ua, long for output resistance
XMB2 vbp ib vss vss sg13_lv_nmos w=32u l=4u ng=16 $ 160 ua, so that vbp settles in 10 ns against its decoupling
XMB3 vbp vbp vdd vdd sg13_lv_pmos w=160u l=1u ng=16 $ 16 top-source fingers

* top source, decoupled to vdd so that its source-gate voltage holds under supply ripple
XMT top vbp vdd vdd sg13_lv_pmos w=1280u l=1u ng=128 $ 8 x mb3, 1.28 ma; l 1 um for output resistance
XCT vbp vdd cap_cmim w=58u l=58u $ 5 pf against the drain sinks' capacitance to vss

* cross-coupled pairs
XMP1 tank_p tank_n top top sg13_lv_pmos w=320u l=0.13u ng=32 $ 1.9 ua/um, gm/id 17, vsg 0.45 v at ss
XMP2 tank_n tank_p top top sg13_lv_pmos w=320u l=0.13u ng=32 $ bulk on source saves the body effect
XMN1 tank_p tank_n foot vss sg13_lv_nmos w=144u l=0.18u ng=32 $ l 0.18 has 50 mv less vt than 0.13
XMN2 tank_n tank_p foot vss sg13_lv_nmos w=144u l=0.18u ng=32 $ 4.2 ua/um, gm/id 16, vgs 0.43 v at ss

* common-mode foot
XMF foot vctl vss vss sg13_lv_nmos w=48u l=0.13u ng=32 $ triode, 35 mv at 1.28 ma and ss, fingers as in the replica

.ends vco_core
