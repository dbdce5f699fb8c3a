* cml pre-amplifier, differential to single-ended converter, output inverter
.subckt cml2cmos vdd vss ib inp inn out

* bias
XMB ib ib vss vss sg13_lv_nmos w=1u l=0.13u $ 10 ua reference, 10 ua/um

* pre-amplifier, equal load on inp and inn
XMT1 t1 ib vss vss sg13_lv_nmos w=20u l=0.13u ng=10 $ 200 ua tail
XM1 x inp t1 vss sg13_lv_nmos w=2u l=0.13u $ 3 ff on the divider output
XM2 y inn t1 vss sg13_lv_nmos w=2u l=0.13u $ 3 ff on the divider output
XR1 vdd x vss rppd w=0.5u l=4u $ 2.2 kohm, 0.45 v swing at 200 ua
XR2 vdd y vss rppd w=0.5u l=4u $ 2.2 kohm, 0.45 v swing at 200 ua

* differential to single-ended, w falls when inp rises
XMT2 t2 ib vss vss sg13_lv_nmos w=45u l=0.13u ng=15 $ 450 ua ceiling, 30 um is 28 ps slower
XM3 m x t2 vss sg13_lv_nmos w=3u l=0.13u ng=2 $ switches fully on 0.45 v
XM4 w y t2 vss sg13_lv_nmos w=3u l=0.13u ng=2 $ switches fully on 0.45 v
XM5 m m vdd vdd sg13_lv_pmos w=6u l=0.13u ng=3 $ 50 % duty at tt
XM6 w m vdd vdd sg13_lv_pmos w=6u l=0.13u ng=3 $ 47 to 54 % duty over corners

* output inverter, driven straight from w to keep supply pushing low
XN2 out w vss vss sg13_lv_nmos w=6u l=0.13u ng=3 $ 40 ps into 50 ff at ss
XP2 out w vdd vdd sg13_lv_pmos w=10u l=0.13u ng=5 $ 40 ps into 50 ff at ss

.ends
