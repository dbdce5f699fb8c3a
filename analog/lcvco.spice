.include vco_core.spice
.include varactor.spice
.include cap_bank.spice
.include replica.spice
.include cm_sense.spice
.include div2.spice

.subckt lcvco vdd vdd_div vss tank_p tank_n vctrl b0 b1 b2 ib_vco vctl vrep vsense ib_div ip in qp qn settle
xcore vdd vss tank_p tank_n vctl ib_vco vbp vbr vcas settle vco_core
xvar vdd vss tank_p tank_n vctrl vbr varactor
xbank vss tank_p tank_n b0 b1 b2 cap_bank
xrep vdd vss vbr vcas vctl vrep replica
xsense vss tank_p tank_n vsense cm_sense
xdiv vdd_div vss tank_p tank_n ib_div ip in qp qn div2
.ends lcvco
