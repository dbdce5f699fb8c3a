.subckt lf vcp vctrl vss

* r1 and c1, the zero
XR1 vcp n1 vss rppd w=1u l=34.76u $ 9 kohm, 257 ohm a um of length plus 70 ohm of contacts
XC1A n1 vss cap_cmim w=68.26u l=68.26u $ 7 pf, kit cell limit is 8 pf
XC1B n1 vss cap_cmim w=68.26u l=68.26u $ 7 pf
XC1C n1 vss cap_cmim w=68.26u l=68.26u $ 7 pf
XC1D n1 vss cap_cmim w=68.26u l=68.26u $ 7 pf

* c2
* the pump's enable pass gates put about 0.16 pf more on vcp (pump output, schematic, tt),
* so c2 is drawn that much smaller to keep 0.6 pf in all
XC2 vcp vss cap_cmim w=17.32u l=17.32u $ 0.45 pf

* r3 and c3
XR3 vcp vctrl vss rppd w=1u l=77.58u $ 20 kohm, as r1
XC3 vctrl vss cap_cmim w=11.49u l=11.49u $ 0.2 pf

.ends lf
