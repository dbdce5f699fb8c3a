.subckt cm_dac vdd vss ib c0 c1 c2 c3 c4 vset vtarget

* unit sinks of ib / 80, l = 8u for a monotonic carry under mismatch
XMN0 ib ib vss vss sg13_lv_nmos w=40u l=8u ng=80 $ 80 units, 10 ua, temperature flat
XMR pref ib vss vss sg13_lv_nmos w=40u l=8u ng=80 $ 80 units into the reference diode

* reference current into rppd to vss, so the levels follow vss and not vdd
XPR pref pref vdd vdd sg13_lv_pmos w=8u l=2u $ 10 ua
XPT vtarget pref vdd vdd sg13_lv_pmos w=8u l=2u $ 1:1 into vtarget
XPS vset pref vdd vdd sg13_lv_pmos w=8u l=2u $ 1:1 into vset

* target, 0.52 v at tt; ib x rppd holds it over corners since ib goes as 1 / rppd
XRT vtarget vss vss rppd w=1u l=200u $ 52 kohm
XCT vtarget vss cap_cmim w=45u l=45u $ 3 pf, 1 mhz pole against the mirror's supply ripple

* setpoint, same level plus the code current
XRS vset vss vss rppd w=1u l=200u $ 52 kohm
XCS vset vss cap_cmim w=45u l=45u $ 3 pf, matches the target filter; trim steps wait 5 x 160 ns

* binary-weighted code sinks
XMB0 s0 ib vss vss sg13_lv_nmos w=0.5u l=8u $ 1 unit
XMB1 s1 ib vss vss sg13_lv_nmos w=1u l=8u ng=2 $ 2 units
XMB2 s2 ib vss vss sg13_lv_nmos w=2u l=8u ng=4 $ 4 units
XMB3 s3 ib vss vss sg13_lv_nmos w=4u l=8u ng=8 $ 8 units
XMB4 s4 ib vss vss sg13_lv_nmos w=8u l=8u ng=16 $ 16 units
XSW0 sum c0 s0 vss sg13_lv_nmos w=0.5u l=0.13u $ drop under 10 mv
XSW1 sum c1 s1 vss sg13_lv_nmos w=0.5u l=0.13u $ drop under 10 mv
XSW2 sum c2 s2 vss sg13_lv_nmos w=0.5u l=0.13u $ drop under 10 mv
XSW3 sum c3 s3 vss sg13_lv_nmos w=1u l=0.13u $ drop under 10 mv
XSW4 sum c4 s4 vss sg13_lv_nmos w=2u l=0.13u $ drop under 10 mv

* offset units move the code range; the cmfb bench gives the offset to centre
XMOFF sum ib vss vss sg13_lv_nmos w=5u l=8u ng=10 $ 10 units

* fold into vset at half scale, less the 8-unit centre
* the tank moves about twice as far as vset, so a 3.3 mv step gives the plan's 6 to 7 mv lsb
XMP0 sum sum vdd vdd sg13_lv_pmos w=8u l=2u $ (code + 10) units
XMP1 vset sum vdd vdd sg13_lv_pmos w=4u l=2u $ 1:2 into vset, 3.3 mv a code
XMC vset ib vss vss sg13_lv_nmos w=4u l=8u ng=8 $ 8 units, centres the code

.ends cm_dac
