.subckt coil p n vss

* differential inductor, series loss for q = 11 at 5 ghz
L1 p mid 1.2n
R1 mid n 3.427 $ omega l / q at 5 ghz

* substrate shunt at each end
C1 p sp 40f
R2 sp vss 200
C2 n sn 40f
R3 sn vss 200

.ends coil
