.subckt cmfb vdd vss ib vrep vset vctl

* bias
XM0 ib ib vss vss sg13_lv_nmos w=2u l=1u $ takes ib_amp, 10 ua
XM5 tail ib vss vss sg13_lv_nmos w=8u l=1u ng=4 $ 40 ua tail sets the loop's bandwidth against cd

* input pair, vrep on the diode side so that vrep above vset raises vctl
XM1 mirror vrep tail vss sg13_lv_nmos w=16u l=0.5u ng=2 $ gm/id 20 at 20 ua
XM2 vctl vset tail vss sg13_lv_nmos w=16u l=0.5u ng=2 $ same
XM3 mirror mirror vdd vdd sg13_lv_pmos w=8u l=0.5u ng=2 $ load
XM4 vctl mirror vdd vdd sg13_lv_pmos w=8u l=0.5u ng=2 $ load

* the pmos loads carry vdd onto vctl; this cap to vss holds the foot's gate instead
XCD vctl vss cap_cmim w=45u l=45u $ 3 pf, dominant pole of the loop

.ends cmfb
