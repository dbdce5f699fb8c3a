.subckt coil p n vss

* differential inductor, series loss for q = 11 at 5 ghz
* 1.08 nh rather than the plan's 1.2 nh: the drawn lcvco's extraction adds about 180 ff a side to a
* tank whose core alone is 1.15 pf a side, and the bank's off state (92 ff) and the varactors
* (140 ff) are too small to take it back (design notes, "Band plan on the extracted lcvco")
L1 p mid 1.08n
R1 mid n 3.085 $ omega l / q at 5 ghz

* substrate shunt at each end
C1 p sp 40f
R2 sp vss 200
C2 n sn 40f
R3 sn vss 200

.ends coil
