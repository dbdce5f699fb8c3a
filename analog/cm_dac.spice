.subckt cm_dac vdd vss ib c0 c1 c2 c3 c4 vset vtarget

* target, vdd / 2 filtered
XRT1 vdd vtarget vss rppd w=1u l=176.3u $ 45.5 kohm
XRT2 vtarget vss vss rppd w=1u l=176.3u $ 45.5 kohm
XCT vtarget vss cap_cmim w=32u l=32u $ 1.5 pf, 34 ns with 22.7 kohm

* setpoint divider, same 22.7 kohm node
XRS1 vdd vset vss rppd w=1u l=176.3u $ 45.5 kohm
XRS2 vset vss vss rppd w=1u l=176.3u $ 45.5 kohm
XCS vset vss cap_cmim w=32u l=32u $ matches the target filter

* unit sinks of ib / 80, 3 mv each into 22.7 kohm, l = 8u for a monotonic carry under mismatch
XMN0 ib ib vss vss sg13_lv_nmos w=40u l=8u ng=80 $ 80 units, 10 ua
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

* offset, change ng and w here to move the code range, about 3 mv a unit
* the tank common mode moves about twice as far as vset, so the trim point sits only 11 mv above vtarget
XMOFF sum ib vss vss sg13_lv_nmos w=1.9u l=8u ng=4 $ 3.8 units give 11 mv with the mirror gain

* fold into vset, less the 16-unit centre
XMP0 sum sum vdd vdd sg13_lv_pmos w=8u l=2u $ (code + 9) units
XMP1 vset sum vdd vdd sg13_lv_pmos w=8u l=2u $ 1:1 into vset
XMC vset ib vss vss sg13_lv_nmos w=8u l=8u ng=16 $ 16 units, centres the code

.ends cm_dac
