.subckt bias vdd vss pd ib_cp ib_pre ib_amp ib_dac ib_vco ib_div ib_buf0 ib_buf1 ib_buf2 ib_buf3 ib_buf4 ib_buf5 settle precharge ib_pc

* beta multiplier core, 5 ua a branch
XMN1 ngate ngate vss vss sg13_lv_nmos w=40u l=2u ng=4 $ weak inversion, 0.25 ua/sq
XMN2 pgate ngate nr vss sg13_lv_nmos w=160u l=2u ng=16 $ k = 4
XR1 nr vss vss rppd w=1u l=43.2u $ n vt ln4 / 5 ua
XMP1 ngate pgate vdd vdd sg13_lv_pmos w=10u l=2u $ long l for output resistance
XMP2 pgate pgate vdd vdd sg13_lv_pmos w=10u l=2u $ matches mp1

* start-up
* the kick pulls pgate down until the core carries about a fifth of its current; a kick into
* ngate shuts itself off at a few percent, long before the mirror gates have slewed
XMS1 kickb pgate vdd vdd sg13_lv_pmos w=5u l=2u $ half of mp2, 2.5 ua running
XMS2 kickb pdb vss vss sg13_lv_nmos w=0.15u l=40u $ 0.3 to 0.8 ua over the corners; 20 um held the kick on at ff
XMK1 kick kickb vdd vdd sg13_lv_pmos w=0.5u l=0.13u $ minimum inverter
XMK2 kick kickb vss vss sg13_lv_nmos w=0.5u l=0.13u $ minimum inverter
XMS3 pgate kick vss vss sg13_lv_nmos w=1u l=0.5u $ pgate to its level in about 20 ns

* power-down
XMI1 pdb pd vdd vdd sg13_lv_pmos w=0.5u l=0.13u $ minimum inverter, static
XMI2 pdb pd vss vss sg13_lv_nmos w=0.5u l=0.13u $ minimum inverter, static
XMD1 pgate pdb vdd vdd sg13_lv_pmos w=1u l=0.13u $ rails to vdd, mn2 leaks microamps at ss
XMD2 xctat pdb vdd vdd sg13_lv_pmos w=1u l=0.13u $ ctat rail to vdd
XMD3 kickb pdb vdd vdd sg13_lv_pmos w=0.5u l=0.13u $ holds the kick off
XMD4 dctat pd vss vss sg13_lv_nmos w=1u l=0.13u $ keeps m8 off

* gate-source voltage across rppd
XMPC dctat pgate vdd vdd sg13_lv_pmos w=5u l=2u $ 2.5 ua into m7
XM7 dctat gctat vss vss sg13_lv_nmos w=40u l=2u ng=4 $ mn1 geometry, weak inversion
XM8 xctat dctat gctat vss sg13_lv_nmos w=5u l=1u $ follower
XR2 gctat vss vss rppd w=0.5u l=130u $ vgs / 2.5 ua
XMP8 xctat xctat vdd vdd sg13_lv_pmos w=5u l=2u $ 2.5 ua reference

* temperature-flat outputs
XOCP1 ib_cp pgate vdd vdd sg13_lv_pmos w=11u l=2u $ ptat share
XOCP2 ib_cp xctat vdd vdd sg13_lv_pmos w=9.4u l=2u $ ctat share
XOPR1 ib_pre pgate vdd vdd sg13_lv_pmos w=11u l=2u $ ptat share
XOPR2 ib_pre xctat vdd vdd sg13_lv_pmos w=9.4u l=2u $ ctat share
XODC1 ib_dac pgate vdd vdd sg13_lv_pmos w=11u l=2u $ ptat share, keeps the trim lsb flat
XODC2 ib_dac xctat vdd vdd sg13_lv_pmos w=9.4u l=2u $ ctat share

* plain outputs, 2 x core
XOAMP ib_amp pgate vdd vdd sg13_lv_pmos w=20u l=2u ng=2 $ 10 ua
XOVC1 ib_vco pgate vdd vdd sg13_lv_pmos w=11u l=2u $ ptat share, vco current and varactor bias flat
XOVC2 ib_vco xctat vdd vdd sg13_lv_pmos w=9.4u l=2u $ ctat share
XODIV ib_div pgate vdd vdd sg13_lv_pmos w=20u l=2u ng=2 $ 10 ua
XOB0 ib_buf0 pgate vdd vdd sg13_lv_pmos w=20u l=2u ng=2 $ 10 ua
XOB1 ib_buf1 pgate vdd vdd sg13_lv_pmos w=20u l=2u ng=2 $ 10 ua
XOB2 ib_buf2 pgate vdd vdd sg13_lv_pmos w=20u l=2u ng=2 $ 10 ua
XOB3 ib_buf3 pgate vdd vdd sg13_lv_pmos w=20u l=2u ng=2 $ 10 ua
XOB4 ib_buf4 pgate vdd vdd sg13_lv_pmos w=20u l=2u ng=2 $ 10 ua
XOB5 ib_buf5 pgate vdd vdd sg13_lv_pmos w=20u l=2u ng=2 $ 10 ua

* fast-settle timers: settle and precharge are high from power-down until a flat 0.5 ua has charged
* their capacitor, so each ends a fixed time after the core starts
XMT1 tcap pgate vdd vdd sg13_lv_pmos w=0.55u l=2u $ ptat share of 0.5 ua
XMT9 tcap xctat vdd vdd sg13_lv_pmos w=0.47u l=2u $ ctat share, so the time holds over temperature
XCT tcap vss cap_cmim w=29.4u l=29.4u $ 1.3 pf, about 1.1 us at tt
XMT2 tcap pd vss vss sg13_lv_nmos w=0.5u l=0.13u $ empties tcap in power-down
XMT3 tdet tcap vdd vdd sg13_lv_pmos w=0.5u l=1u $ long, little crowbar current on the slow ramp
XMT4 tdet tcap vss vss sg13_lv_nmos w=0.5u l=1u $ long, little crowbar current on the slow ramp
XMT5 settleb tdet vdd vdd sg13_lv_pmos w=0.5u l=0.13u $ minimum inverter
XMT6 settleb tdet vss vss sg13_lv_nmos w=0.5u l=0.13u $ minimum inverter
XMT7 settle settleb vdd vdd sg13_lv_pmos w=2u l=0.13u $ drives the bypass gates
XMT8 settle settleb vss vss sg13_lv_nmos w=1u l=0.13u $ drives the bypass gates

XMQ1 qcap pgate vdd vdd sg13_lv_pmos w=0.55u l=2u $ ptat share of 0.5 ua
XMQ9 qcap xctat vdd vdd sg13_lv_pmos w=0.47u l=2u $ ctat share
XCQ qcap vss cap_cmim w=18.8u l=18.8u $ 0.53 pf, about 0.45 us at tt
XMQ2 qcap pd vss vss sg13_lv_nmos w=0.5u l=0.13u $ empties qcap in power-down
XMQ3 qdet qcap vdd vdd sg13_lv_pmos w=0.5u l=1u $ long, little crowbar current on the slow ramp
XMQ4 qdet qcap vss vss sg13_lv_nmos w=0.5u l=1u $ long, little crowbar current on the slow ramp
XMQ5 prechargeb qdet vdd vdd sg13_lv_pmos w=0.5u l=0.13u $ minimum inverter
XMQ6 prechargeb qdet vss vss sg13_lv_nmos w=0.5u l=0.13u $ minimum inverter
XMQ7 precharge prechargeb vdd vdd sg13_lv_pmos w=1u l=0.13u $ drives the precharge gates
XMQ8 precharge prechargeb vss vss sg13_lv_nmos w=0.5u l=0.13u $ drives the precharge gates

* precharge current for cm_dac's sections, ten times its reference; short devices keep their gate
* area off pgate, and their error only sets where the sections start
XSPC pctop prechargeb vdd vdd sg13_lv_pmos w=16u l=0.13u ng=4 $ on while precharge is high
XOPC1 ib_pc pgate pctop vdd sg13_lv_pmos w=44u l=0.5u ng=4 $ ptat share
XOPC2 ib_pc xctat pctop vdd sg13_lv_pmos w=38u l=0.5u ng=4 $ ctat share

.ends bias
