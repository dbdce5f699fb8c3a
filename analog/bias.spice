.subckt bias vdd vss pd ib_cp ib_pre ib_amp ib_dac ib_vco ib_div ib_buf0 ib_buf1 ib_buf2 ib_buf3 ib_buf4 ib_buf5

* beta multiplier core, 5 ua a branch
XMN1 ngate ngate vss vss sg13_lv_nmos w=40u l=2u ng=4 $ weak inversion, 0.25 ua/sq
XMN2 pgate ngate nr vss sg13_lv_nmos w=160u l=2u ng=16 $ k = 4
XR1 nr vss vss rppd w=1u l=43.2u $ n vt ln4 / 5 ua
XMP1 ngate pgate vdd vdd sg13_lv_pmos w=10u l=2u $ long l for output resistance
XMP2 pgate pgate vdd vdd sg13_lv_pmos w=10u l=2u $ matches mp1

* start-up
XMS1 kick pd vdd vdd sg13_lv_pmos w=0.15u l=20u $ weak pull-up, well under ms2
XMS2 kick ngate vss vss sg13_lv_nmos w=10u l=2u $ quarter of mn1 when running
XMS3 pgate kick ngate vss sg13_lv_nmos w=1u l=1u $ kicks both rails

* power-down
XMI1 pdb pd vdd vdd sg13_lv_pmos w=0.5u l=0.13u $ minimum inverter, static
XMI2 pdb pd vss vss sg13_lv_nmos w=0.5u l=0.13u $ minimum inverter, static
XMD1 pgate pdb vdd vdd sg13_lv_pmos w=1u l=0.13u $ rails to vdd, mn2 leaks microamps at ss
XMD2 xctat pdb vdd vdd sg13_lv_pmos w=1u l=0.13u $ ctat rail to vdd
XMD3 kick pd vss vss sg13_lv_nmos w=1u l=0.13u $ holds the kick off, beats ms1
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

.ends bias
