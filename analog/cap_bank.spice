.subckt cap_bank vss tank_p tank_n b0 b1 b2

* bit 0
XC0P tank_p x0 cap_cmim w=6.73u l=6.73u $ 68 ff unit, 72 mhz step
XC0N tank_n y0 cap_cmim w=6.73u l=6.73u
XS0 x0 b0 y0 vss sg13_lv_nmos w=24u l=0.13u ng=4 $ width scales with the unit cap
XR0X x0 vss vss rppd w=0.5u l=38u $ 20 kohm holds the off switch at vss
XR0Y y0 vss vss rppd w=0.5u l=38u

* bit 1
XC1P tank_p x1 cap_cmim w=9.52u l=9.52u $ 2 units
XC1N tank_n y1 cap_cmim w=9.52u l=9.52u
XS1 x1 b1 y1 vss sg13_lv_nmos w=48u l=0.13u ng=8 $ 2 x bit 0
XR1X x1 vss vss rppd w=0.5u l=38u
XR1Y y1 vss vss rppd w=0.5u l=38u

* bit 2
XC2P tank_p x2 cap_cmim w=13.46u l=13.46u $ 4 units
XC2N tank_n y2 cap_cmim w=13.46u l=13.46u
XS2 x2 b2 y2 vss sg13_lv_nmos w=96u l=0.13u ng=16 $ 4 x bit 0
XR2X x2 vss vss rppd w=0.5u l=38u
XR2Y y2 vss vss rppd w=0.5u l=38u

.ends cap_bank
