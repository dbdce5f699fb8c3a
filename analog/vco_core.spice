.subckt vco_core vdd vss tank_p tank_n vctl ib vbp

* bias reference
XMB1 ib ib vss vss sg13_lv_nmos w=2u l=1u $ takes ib_vco, 10 ua
XMB2 vbp ib vss vss sg13_lv_nmos w=3.6u l=1u ng=2 $ 18 ua into the pmos diode, 1.2 ma oscillating
XMB3 vbp vbp vdd vdd sg13_lv_pmos w=10u l=0.5u $ one top-source finger

* top source
XMT top vbp vdd vdd sg13_lv_pmos w=640u l=0.5u ng=64 $ 64 x mb3, 1.2 ma at 0.15 v, weak inversion

* cross-coupled pairs
XMP1 tank_p tank_n top top sg13_lv_pmos w=320u l=0.13u ng=32 $ 1.9 ua/um, gm/id 17, vsg 0.45 v at ss
XMP2 tank_n tank_p top top sg13_lv_pmos w=320u l=0.13u ng=32 $ bulk on source saves the body effect
XMN1 tank_p tank_n foot vss sg13_lv_nmos w=144u l=0.18u ng=32 $ l 0.18 has 50 mv less vt than 0.13
XMN2 tank_n tank_p foot vss sg13_lv_nmos w=144u l=0.18u ng=32 $ 4.2 ua/um, gm/id 16, vgs 0.43 v at ss

* common-mode foot
XMF foot vctl vss vss sg13_lv_nmos w=24u l=0.13u ng=16 $ triode at vctl 0.75 v, fingers as in the replica

.ends vco_core
