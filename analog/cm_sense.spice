.subckt cm_sense vss tank_p tank_n vsense
XRP tank_p vsense vss rppd w=0.5u l=38u $ 20 kohm, 1 % of tank loss
XRN tank_n vsense vss rppd w=0.5u l=38u $ same
XCF vsense vss cap_cmim w=13u l=13u $ 250 ff, 2.5 ns with 10 kohm, 2f0 ripple below 1 mv
.ends cm_sense
