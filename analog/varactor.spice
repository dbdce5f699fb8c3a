.subckt varactor vdd vss tank_p tank_n vctrl vbr

* inversion-mode pmos, channel on vctrl; two halves with gate biases 0.35 v apart flatten kvco
XMV1 vctrl gate_p0 vctrl well sg13_lv_pmos w=22u l=0.5u ng=4 $ steepest near vctrl 0.45 v
XMV2 vctrl gate_n0 vctrl well sg13_lv_pmos w=22u l=0.5u ng=4 $ same, other side
XMV3 vctrl gate_p1 vctrl well sg13_lv_pmos w=22u l=0.5u ng=4 $ steepest near vctrl 0.8 v
XMV4 vctrl gate_n1 vctrl well sg13_lv_pmos w=22u l=0.5u ng=4 $ same, other side

* coupling to the tank
XCC1 tank_p gate_p0 cap_cmim w=22u l=22u $ 730 ff, 5 x half varactor maximum
XCC2 tank_n gate_n0 cap_cmim w=22u l=22u
XCC3 tank_p gate_p1 cap_cmim w=22u l=22u
XCC4 tank_n gate_n1 cap_cmim w=22u l=22u

* gate bias
XRG1 gate_p0 vss vss rppd w=0.5u l=19u $ 10 kohm, 2 % of tank loss; the gates recover from start-up in 12 ns
XRG2 gate_n0 vss vss rppd w=0.5u l=19u
XRG3 gate_p1 vgb vss rppd w=0.5u l=19u
XRG4 gate_n1 vgb vss rppd w=0.5u l=19u
* vgb takes the gates' charge when the tank's common mode drops at start-up, so it is kept
* at 8.75 kohm and 2 mhz rather than a slower, higher-impedance filter
XMG vgb vbr vdd vdd sg13_lv_pmos w=40u l=1u ng=4 $ four top-source fingers, 40 ua of the flat vco current
XRD vgb vss vss rppd w=1u l=33.65u $ 8.75 kohm to vss, vgb 0.35 v
* the 9 pf is split in two because one mim may not exceed 5625 um2 (rule MIM.g)
XCB1 vgb vss cap_cmim w=54.8u l=54.8u $ 9 pf together, 2 mhz pole against supply ripple
XCB2 vgb vss cap_cmim w=54.8u l=54.8u

* filtered well
XRW vdd well vss rppd w=0.5u l=385u $ 200 kohm, well leakage only
XCW well vss cap_cmim w=58u l=58u $ 5 pf, 160 khz pole

.ends varactor
