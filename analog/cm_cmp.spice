.subckt cm_cmp vdd vss clk vsense vtarget cm_hi

* strongarm latch, evaluates while clk is high
XMT tail clk vss vss sg13_lv_nmos w=4u l=0.13u ng=2 $ tail switch
XMI1 xl vsense tail vss sg13_lv_nmos w=8u l=0.5u ng=2 $ 4 um2, pair sigma 2.8 mv
XMI2 xr vtarget tail vss sg13_lv_nmos w=8u l=0.5u ng=2 $ matches mi1
XMN1 outl outr xl vss sg13_lv_nmos w=3u l=0.25u $ longer l, latch offset was half the total
XMN2 outr outl xr vss sg13_lv_nmos w=3u l=0.25u $ matches mn1
XMP1 outl outr vdd vdd sg13_lv_pmos w=2u l=0.2u $ latch
XMP2 outr outl vdd vdd sg13_lv_pmos w=2u l=0.2u $ latch

* reset while clk is low
XMR1 outl clk vdd vdd sg13_lv_pmos w=1u l=0.13u $ precharge within the low half
XMR2 outr clk vdd vdd sg13_lv_pmos w=1u l=0.13u $ precharge within the low half
XMR3 xl clk vdd vdd sg13_lv_pmos w=1u l=0.13u $ clears the internal nodes, no memory
XMR4 xr clk vdd vdd sg13_lv_pmos w=1u l=0.13u $ matches mr3

* buffers keep the latch's state-dependent miller load off outl and outr
XBL1 setl outl vdd vdd sg13_lv_pmos w=1u l=0.13u $ small load on outl
XBL2 setl outl vss vss sg13_lv_nmos w=0.5u l=0.13u $ small load on outl
XBR1 setr outr vdd vdd sg13_lv_pmos w=1u l=0.13u $ small load on outr
XBR2 setr outr vss vss sg13_lv_nmos w=0.5u l=0.13u $ small load on outr

* nor set-reset latch, holds the decision through reset
XNA1 na setr vdd vdd sg13_lv_pmos w=1u l=0.13u $ minimum nor, static load
XNA2 cm_hi cm_lo na vdd sg13_lv_pmos w=1u l=0.13u $ minimum nor, static load
XNA3 cm_hi setr vss vss sg13_lv_nmos w=0.5u l=0.13u $ minimum nor, static load
XNA4 cm_hi cm_lo vss vss sg13_lv_nmos w=0.5u l=0.13u $ minimum nor, static load
XNB1 nb setl vdd vdd sg13_lv_pmos w=1u l=0.13u $ minimum nor, static load
XNB2 cm_lo cm_hi nb vdd sg13_lv_pmos w=1u l=0.13u $ minimum nor, static load
XNB3 cm_lo setl vss vss sg13_lv_nmos w=0.5u l=0.13u $ minimum nor, static load
XNB4 cm_lo cm_hi vss vss sg13_lv_nmos w=0.5u l=0.13u $ minimum nor, static load

.ends cm_cmp
