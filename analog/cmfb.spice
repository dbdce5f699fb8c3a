.subckt cmfb vdd vss ib vrep vset vctl

* bias
XM0 ib ib vss vss sg13_lv_nmos w=2u l=1u $ takes ib_amp, 10 ua
XRF ib ibf vss rppd w=0.5u l=192u $ 100 kohm
XCF ibf vss cap_cmim w=45u l=45u $ 3 pf, 530 khz against the bias output's supply ripple
XM6 ptail ibf vss vss sg13_lv_nmos w=1u l=1u $ 5 ua
XM7 ptail ptail vdd vdd sg13_lv_pmos w=4u l=1u $ tail reference
XM5 tail ptail vdd vdd sg13_lv_pmos w=4u l=1u $ 5 ua tail

* the replica's current follows supply ripple by about 50 %/v at 20 mhz, so vrep is
* filtered before the pair; its pole sits well above the loop's 1 mhz crossover
XRR vrep vrepf vss rppd w=1u l=100u $ 26 kohm, no dc current
XCR vrepf vss cap_cmim w=26u l=26u $ 1 pf, 6 mhz

* pmos pair over an nmos mirror, so that the mirror and vctl are referred to vss; the tail's
* supply ripple is common mode, and the pair's wells sit on the tail
XM1 mirror vrepf tail tail sg13_lv_pmos w=8u l=0.5u $ gm/id 20 at 2.5 ua, vrep on the diode side
XM2 vctl vset tail tail sg13_lv_pmos w=8u l=0.5u $ same, so that vrep above vset raises vctl
XM3 mirror mirror vss vss sg13_lv_nmos w=1u l=1u $ load
XM4 vctl mirror vss vss sg13_lv_nmos w=1u l=1u $ load

* the loop only holds the replica, which does not oscillate, so it can be slow; a 1 mhz
* crossover keeps the amplifier's own supply ripple and that of vset off the foot's gate at
* 20 mhz, where 1 mv on vctl moves the tank by about 4 mhz
XCD vctl vss cap_cmim w=115u l=115u $ 20 pf, dominant pole of the loop

.ends cmfb
