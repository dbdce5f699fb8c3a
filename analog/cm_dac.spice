.subckt cm_dac vdd vss ib c0 c1 c2 c3 c4 vset vtarget settle precharge ib_pc

* unit sinks of ib / 80, l = 8u for a monotonic carry under mismatch
XMN0 ib ib vss vss sg13_lv_nmos w=40u l=8u ng=80 $ 80 units, 10 ua, temperature flat
XRF ib ibf vss rppd w=0.5u l=192u $ 100 kohm
XCF ibf vss cap_cmim w=45u l=45u $ 3 pf, 530 khz against the bias output's supply ripple
XSF ib settle ibf vss sg13_lv_nmos w=0.15u l=0.13u $ bypasses xrf while settle is high; least charge into ibf
XMR pref ibf vss vss sg13_lv_nmos w=40u l=8u ng=80 $ 80 units into the reference diode

* reference current into rppd to vss, so the levels follow vss and not vdd
XPR pref pref vdd vdd sg13_lv_pmos w=8u l=2u $ 10 ua
XPT traw pref vdd vdd sg13_lv_pmos w=8u l=2u $ 1:1 into vtarget
XPS sraw pref vdd vdd sg13_lv_pmos w=8u l=2u $ 1:1 into vset

* two rc sections: the pmos drains' junctions to vdd put about 1 % of the ripple on the first
* node, and the second section takes it out; a step settles to 1 % in 650 ns and is half-way at 115 ns

* target, 0.55 v at tt; ib x rppd holds it over corners since ib goes as 1 / rppd
XRT traw vss vss rppd w=1u l=200u $ 52 kohm
XCT1 traw vss cap_cmim w=26u l=26u $ 1 pf
XRT2 traw vtarget vss rppd w=1u l=200u $ 52 kohm, no dc current
XCT2 vtarget vss cap_cmim w=26u l=26u $ 1 pf

* setpoint, same level plus the code current
XRS sraw vss vss rppd w=1u l=200u $ 52 kohm
XCS1 sraw vss cap_cmim w=26u l=26u $ 1 pf, matches the target filter
XRS2 sraw vset vss rppd w=1u l=200u $ 52 kohm, no dc current
XCS2 vset vss cap_cmim w=26u l=26u $ 1 pf

* start-up precharge: while precharge is high ib_pc, ten times the reference, runs into a tenth of
* the sections' loads, so both sections sit near their code-16 levels whatever the mirrors' own
* current; the 80-unit mirrors and the sections alone took about 800 ns to rise from zero at ss
XRP1 ib_pc pt vss rppd w=1u l=2.2u $ 640 ohm, vset above vtarget at code 16
XRP2 pt vss vss rppd w=1u l=21.4u $ 5.6 kohm, with xrt the level that the reference gives
XPT1 traw precharge pt vss sg13_lv_nmos w=4u l=0.13u ng=2 $ precharge, 0.7 kohm against the 52 kohm loads
XPT2 vtarget precharge pt vss sg13_lv_nmos w=4u l=0.13u ng=2 $ precharge, 0.7 kohm against the 52 kohm loads
XPS1 sraw precharge ib_pc vss sg13_lv_nmos w=4u l=0.13u ng=2 $ precharge, 0.7 kohm against the 52 kohm loads
XPS2 vset precharge ib_pc vss sg13_lv_nmos w=4u l=0.13u ng=2 $ precharge, 0.7 kohm against the 52 kohm loads

* binary-weighted code sinks
XMB0 s0 ibf vss vss sg13_lv_nmos w=0.5u l=8u $ 1 unit
XMB1 s1 ibf vss vss sg13_lv_nmos w=1u l=8u ng=2 $ 2 units
XMB2 s2 ibf vss vss sg13_lv_nmos w=2u l=8u ng=4 $ 4 units
XMB3 s3 ibf vss vss sg13_lv_nmos w=4u l=8u ng=8 $ 8 units
XMB4 s4 ibf vss vss sg13_lv_nmos w=8u l=8u ng=16 $ 16 units
XSW0 sum c0 s0 vss sg13_lv_nmos w=0.5u l=0.13u $ drop under 10 mv
XSW1 sum c1 s1 vss sg13_lv_nmos w=0.5u l=0.13u $ drop under 10 mv
XSW2 sum c2 s2 vss sg13_lv_nmos w=0.5u l=0.13u $ drop under 10 mv
XSW3 sum c3 s3 vss sg13_lv_nmos w=1u l=0.13u $ drop under 10 mv
XSW4 sum c4 s4 vss sg13_lv_nmos w=2u l=0.13u $ drop under 10 mv

* steering: an unselected unit's current goes to vdd through a switch like its own, so its sink stays
* saturated; with the units switched off, ibf, which every reference mirror shares, dipped 3.4 mv as four
* went off at ss, and a trim step left vtarget 2.5 to 9.7 mv off at its reading 128 cycles later
XID0 cb0 c0 vss vss sg13_lv_nmos w=0.5u l=0.13u $ least inverter, drives one switch gate
XIP0 cb0 c0 vdd vdd sg13_lv_pmos w=0.5u l=0.13u $ least inverter, drives one switch gate
XID1 cb1 c1 vss vss sg13_lv_nmos w=0.5u l=0.13u $ least inverter, drives one switch gate
XIP1 cb1 c1 vdd vdd sg13_lv_pmos w=0.5u l=0.13u $ least inverter, drives one switch gate
XID2 cb2 c2 vss vss sg13_lv_nmos w=0.5u l=0.13u $ least inverter, drives one switch gate
XIP2 cb2 c2 vdd vdd sg13_lv_pmos w=0.5u l=0.13u $ least inverter, drives one switch gate
XID3 cb3 c3 vss vss sg13_lv_nmos w=0.5u l=0.13u $ least inverter, drives one switch gate
XIP3 cb3 c3 vdd vdd sg13_lv_pmos w=0.5u l=0.13u $ least inverter, drives one switch gate
XID4 cb4 c4 vss vss sg13_lv_nmos w=0.5u l=0.13u $ least inverter, drives one switch gate
XIP4 cb4 c4 vdd vdd sg13_lv_pmos w=0.5u l=0.13u $ least inverter, drives one switch gate
XSD0 vdd cb0 s0 vss sg13_lv_nmos w=0.5u l=0.13u $ as xsw0, steers the unit to vdd when unselected
XSD1 vdd cb1 s1 vss sg13_lv_nmos w=0.5u l=0.13u $ as xsw1, steers the unit to vdd when unselected
XSD2 vdd cb2 s2 vss sg13_lv_nmos w=0.5u l=0.13u $ as xsw2, steers the unit to vdd when unselected
XSD3 vdd cb3 s3 vss sg13_lv_nmos w=1u l=0.13u $ as xsw3, steers the unit to vdd when unselected
XSD4 vdd cb4 s4 vss sg13_lv_nmos w=2u l=0.13u $ as xsw4, steers the unit to vdd when unselected

* offset units move the code range; the cmfb bench gives the offset to centre
XMOFF sum ibf vss vss sg13_lv_nmos w=6u l=8u ng=12 $ 12 units, trim near code 17 at tt and ss

* fold into vset at 3:4, less the 12-unit centre; the tank follows vset about one for one
* near the trim, but at ss it flattens to under half of vset above +50 mv
XMP0 sum sum vdd vdd sg13_lv_pmos w=8u l=2u ng=4 $ (code + 12) units
XMP1 sraw sum vdd vdd sg13_lv_pmos w=6u l=2u ng=3 $ 3:4 into vset, 5.2 mv a code
XMC sraw ibf vss vss sg13_lv_nmos w=6u l=8u ng=12 $ 12 units, centres the code

.ends cm_dac
