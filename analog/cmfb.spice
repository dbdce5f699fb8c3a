.subckt cmfb vdd vss ib vrep vset vctl

* bias
XM0 ib ib vss vss sg13_lv_nmos w=2u l=1u $ takes ib_amp, 10 ua
XM5 tail ib vss vss sg13_lv_nmos w=2u l=1u $ 10 ua tail

* input pair, vrep on the diode side so that vrep above vset raises vctl
XM1 mirror vrep tail vss sg13_lv_nmos w=4u l=0.5u $ gm/id 20 at 5 ua
XM2 vctl vset tail vss sg13_lv_nmos w=4u l=0.5u $ same
XM3 mirror mirror vdd vdd sg13_lv_pmos w=2u l=0.5u $ load
XM4 vctl mirror vdd vdd sg13_lv_pmos w=2u l=0.5u $ load

.ends cmfb
