.subckt preset vdd vss ib vctrl sel_lo sel_mid sel_hi

* current reference
XMN0 ib ib vss vss sg13_lv_nmos w=4u l=4u $ 10 ua diode, vgs near 0.5 v
XMN1 lo ib vss vss sg13_lv_nmos w=4u l=4u $ sink under the lower half
XMN2 pref ib vss vss sg13_lv_nmos w=4u l=4u $ feeds the pmos diode
XMP0 pref pref vdd vdd sg13_lv_pmos w=16u l=4u $ 10 ua diode, low vdsat for the hi headroom
XMP1 hi pref vdd vdd sg13_lv_pmos w=16u l=4u $ source into the upper half

* mid level 0.526 x vdd
XRA vdd mid vss rppd w=1u l=132.9u $ 34.3 kohm
XRB mid vss vss rppd w=1u l=145.8u $ 37.7 kohm, 0.523 so that mid lands at 0.526 with the mirror error

* step dv = ib x 35 kohm, centred on mid
XRH hi mid vss rppd w=1u l=67.6u $ 17.5 kohm
XRL mid lo vss rppd w=1u l=67.6u $ 17.5 kohm

* pass devices onto vctrl
XSL vctrl sel_lo lo vss sg13_lv_nmos w=2u l=0.13u $ lo near 0.42 v, nmos alone
XSM vctrl sel_mid mid vss sg13_lv_nmos w=4u l=0.13u $ mid at 0.6 v still has 0.5 v of drive
XIH sel_hib sel_hi vdd vdd sg13_lv_pmos w=0.5u l=0.13u $ minimum inverter, static
XIL sel_hib sel_hi vss vss sg13_lv_nmos w=0.5u l=0.13u $ minimum inverter, static
XSH vctrl sel_hib hi vdd sg13_lv_pmos w=4u l=0.13u $ hi near 0.78 v, pmos alone

.ends preset
