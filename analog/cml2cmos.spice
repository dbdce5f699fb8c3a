* cml pre-amplifier, ac-coupled differential to single-ended converter, output inverter

* the front: bias, pre-amplifier and ac coupling, all that the divider's outputs see of the buffer
.subckt cml2cmos_front vdd vss ib inp inn g3 g4

* bias
* the mirror keeps the first cut's 1.3 ua/sq, since the converter's tail has no headroom to spare at ss
XMB ib ib vss vss sg13_lv_nmos w=8u l=1u ng=2 $ 10 ua reference, 8 um2 against tail mismatch

* pre-amplifier, equal load on inp and inn
XMT1 t1 ib vss vss sg13_lv_nmos w=160u l=1u ng=16 $ 200 ua tail, long so that its drain can follow vdd
XM1 x inp t1 vss sg13_lv_nmos w=2u l=0.13u $ 3 ff on the divider output, larger stops it at ss
XM2 y inn t1 vss sg13_lv_nmos w=2u l=0.13u $ 3 ff on the divider output, larger stops it at ss
XR1 vdd x vss rppd w=0.5u l=4u $ 2.2 kohm, 0.45 v swing at 200 ua
XR2 vdd y vss rppd w=0.5u l=4u $ 2.2 kohm, 0.45 v swing at 200 ua

* ac coupling
* the pre-amplifier's offset reached the slow converter as tens of picoseconds of skew, so only its
* swing is passed on, around the common mode of x and y
XC3 x g3 cap_cmim w=5u l=5u $ 38 ff against 5 ff of gate
XC4 y g4 cap_cmim w=5u l=5u $ 38 ff against 5 ff of gate
XRC1 x cm vss rppd w=0.5u l=38u $ 20 kohm, 160 mhz corner, so g3 and g4 follow vdd at 20 mhz
XRC2 y cm vss rppd w=0.5u l=38u $ 20 kohm
XRG3 g3 cm vss rppd w=0.5u l=38u $ 20 kohm
XRG4 g4 cm vss rppd w=0.5u l=38u $ 20 kohm
.ends cml2cmos_front

.subckt cml2cmos vdd vss ib inp inn out
xfront vdd vss ib inp inn g3 g4 cml2cmos_front

* differential to single-ended, w falls when inp rises
XMT2 t2 ib vss vss sg13_lv_nmos w=360u l=1u ng=36 $ 450 ua, long so that its drain can follow vdd
XM3 m g3 t2 vss sg13_lv_nmos w=3u l=0.13u ng=2 $ switches fully on 0.4 v
XM4 w g4 t2 vss sg13_lv_nmos w=3u l=0.13u ng=2 $ switches fully on 0.4 v
XM5 m m vdd vdd sg13_lv_pmos w=6u l=0.13u ng=3 $ 50 % duty at tt
XM6 w m vdd vdd sg13_lv_pmos w=6u l=0.13u ng=3 $ 47 to 54 % duty over corners

* output inverter, driven straight from w, since a second stage on w did not help quadrature
XN2 out w vss vss sg13_lv_nmos w=6u l=0.13u ng=3 $ 40 ps into 50 ff at ss
XP2 out w vdd vdd sg13_lv_pmos w=10u l=0.13u ng=5 $ 40 ps into 50 ff at ss

.ends
