* cml master-slave divide-by-2 clocked by the tank
.subckt div2 vdd vss clkp clkn ib ip in qp qn

* bias
XMB ib ib vss vss sg13_lv_nmos w=1u l=0.13u $ 10 ua reference, 10 ua/um

* master latch, tracks while clkp is high
XMT1 t1 ib vss vss sg13_lv_nmos w=100u l=0.13u ng=50 $ 1 ma ceiling, triode near clock crossings
XMC1 a1 clkp t1 vss sg13_lv_nmos w=16u l=0.13u ng=8 $ 8 um fails to divide at 0.4 vpp, ss
XMH1 b1 clkn t1 vss sg13_lv_nmos w=16u l=0.13u ng=8 $ 8 um fails to divide at 0.4 vpp, ss
XMD1 in qn a1 vss sg13_lv_nmos w=4u l=0.13u ng=2 $ tracks in half a 2.8 ghz period
XMD2 ip qp a1 vss sg13_lv_nmos w=4u l=0.13u ng=2 $ tracks in half a 2.8 ghz period
XML1 in ip b1 vss sg13_lv_nmos w=4u l=0.13u ng=2 $ hold gain above 1 at ss
XML2 ip in b1 vss sg13_lv_nmos w=4u l=0.13u ng=2 $ hold gain above 1 at ss
XR1 vdd ip vss rppd w=1u l=4u $ 1.1 kohm, 590 ohm loses hold gain at ss
XR2 vdd in vss rppd w=1u l=4u $ 1.1 kohm, 590 ohm loses hold gain at ss

* slave latch, tracks while clkn is high
XMT2 t2 ib vss vss sg13_lv_nmos w=100u l=0.13u ng=50 $ 1 ma ceiling, triode near clock crossings
XMC2 a2 clkn t2 vss sg13_lv_nmos w=16u l=0.13u ng=8 $ 8 um fails to divide at 0.4 vpp, ss
XMH2 b2 clkp t2 vss sg13_lv_nmos w=16u l=0.13u ng=8 $ 8 um fails to divide at 0.4 vpp, ss
XMD3 qn ip a2 vss sg13_lv_nmos w=4u l=0.13u ng=2 $ tracks in half a 2.8 ghz period
XMD4 qp in a2 vss sg13_lv_nmos w=4u l=0.13u ng=2 $ tracks in half a 2.8 ghz period
XML3 qn qp b2 vss sg13_lv_nmos w=4u l=0.13u ng=2 $ hold gain above 1 at ss
XML4 qp qn b2 vss sg13_lv_nmos w=4u l=0.13u ng=2 $ hold gain above 1 at ss
XR3 vdd qp vss rppd w=1u l=4u $ 1.1 kohm, 590 ohm loses hold gain at ss
XR4 vdd qn vss rppd w=1u l=4u $ 1.1 kohm, 590 ohm loses hold gain at ss

.ends
