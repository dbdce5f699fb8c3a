.subckt cmfb vdd vss ib vrep vset vctl settle

* bias
XM0 ib ib vss vss sg13_lv_nmos w=2u l=1u $ takes ib_amp, 10 ua
XRF ib ibf vss rppd w=0.5u l=192u $ 100 kohm
XCF ibf vss cap_cmim w=45u l=45u $ 3 pf, 530 khz against the bias output's supply ripple
XSF ib settle ibf vss sg13_lv_nmos w=0.5u l=0.13u $ bypasses xrf while settle is high
XM6 ptail ibf vss vss sg13_lv_nmos w=8u l=1u ng=4 $ 40 ua
XM7 ptail ptail vdd vdd sg13_lv_pmos w=16u l=1u ng=2 $ tail reference
XM5 tail ptail vdd vdd sg13_lv_pmos w=16u l=1u ng=2 $ 40 ua tail sets the loop's bandwidth against cd

* pmos pair over an nmos mirror, so that the mirror and vctl are referred to vss; the tail's
* supply ripple is common mode, and the pair's wells sit on the tail
XM1 mirror vrep tail tail sg13_lv_pmos w=32u l=0.5u ng=4 $ gm/id 20 at 20 ua, vrep on the diode side
XM2 vctl vset tail tail sg13_lv_pmos w=32u l=0.5u ng=4 $ same, so that vrep above vset raises vctl
XM3 mirror mirror vss vss sg13_lv_nmos w=4u l=1u $ load
XM4 vctl mirror vss vss sg13_lv_nmos w=4u l=1u $ load

* holds the foot's gate at 20 mhz
XCD vctl vss cap_cmim w=45u l=45u $ 3 pf, dominant pole of the loop

.ends cmfb
