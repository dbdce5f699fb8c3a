* four tspc toggle stages, each clocked by the inverted output of the one before
.subckt tspc16 vdd vss in out

* stage 1, clocked at 2.2 to 2.8 ghz
XP11 n1a1 q1 vdd vdd sg13_lv_pmos w=1u l=0.13u $ 2x nmos
XP21 n11 in n1a1 vdd sg13_lv_pmos w=1u l=0.13u $ 2x nmos
XN11 n11 q1 vss vss sg13_lv_nmos w=0.5u l=0.13u $ toggles at 4.1 ghz at ss, full swing
XP31 n21 in vdd vdd sg13_lv_pmos w=1u l=0.13u $ 2x nmos
XN21 n21 n11 n2a1 vss sg13_lv_nmos w=0.5u l=0.13u $ toggles at 4.1 ghz at ss, full swing
XN31 n2a1 in vss vss sg13_lv_nmos w=0.5u l=0.13u $ toggles at 4.1 ghz at ss, full swing
XP41 q1 n21 vdd vdd sg13_lv_pmos w=1u l=0.13u $ 2x nmos
XN41 q1 in n3a1 vss sg13_lv_nmos w=0.5u l=0.13u $ toggles at 4.1 ghz at ss, full swing
XN51 n3a1 n21 vss vss sg13_lv_nmos w=0.5u l=0.13u $ toggles at 4.1 ghz at ss, full swing

* stage 2
XP12 n1a2 q2 vdd vdd sg13_lv_pmos w=1u l=0.13u $ 2x nmos
XP22 n12 q1 n1a2 vdd sg13_lv_pmos w=1u l=0.13u $ 2x nmos
XN12 n12 q2 vss vss sg13_lv_nmos w=0.5u l=0.13u $ clock is half the stage before
XP32 n22 q1 vdd vdd sg13_lv_pmos w=1u l=0.13u $ 2x nmos
XN22 n22 n12 n2a2 vss sg13_lv_nmos w=0.5u l=0.13u $ clock is half the stage before
XN32 n2a2 q1 vss vss sg13_lv_nmos w=0.5u l=0.13u $ clock is half the stage before
XP42 q2 n22 vdd vdd sg13_lv_pmos w=1u l=0.13u $ 2x nmos
XN42 q2 q1 n3a2 vss sg13_lv_nmos w=0.5u l=0.13u $ clock is half the stage before
XN52 n3a2 n22 vss vss sg13_lv_nmos w=0.5u l=0.13u $ clock is half the stage before

* stage 3
XP13 n1a3 q3 vdd vdd sg13_lv_pmos w=1u l=0.13u $ 2x nmos
XP23 n13 q2 n1a3 vdd sg13_lv_pmos w=1u l=0.13u $ 2x nmos
XN13 n13 q3 vss vss sg13_lv_nmos w=0.5u l=0.13u $ clock is half the stage before
XP33 n23 q2 vdd vdd sg13_lv_pmos w=1u l=0.13u $ 2x nmos
XN23 n23 n13 n2a3 vss sg13_lv_nmos w=0.5u l=0.13u $ clock is half the stage before
XN33 n2a3 q2 vss vss sg13_lv_nmos w=0.5u l=0.13u $ clock is half the stage before
XP43 q3 n23 vdd vdd sg13_lv_pmos w=1u l=0.13u $ 2x nmos
XN43 q3 q2 n3a3 vss sg13_lv_nmos w=0.5u l=0.13u $ clock is half the stage before
XN53 n3a3 n23 vss vss sg13_lv_nmos w=0.5u l=0.13u $ clock is half the stage before

* stage 4
XP14 n1a4 q4 vdd vdd sg13_lv_pmos w=1u l=0.13u $ 2x nmos
XP24 n14 q3 n1a4 vdd sg13_lv_pmos w=1u l=0.13u $ 2x nmos
XN14 n14 q4 vss vss sg13_lv_nmos w=0.5u l=0.13u $ clock is half the stage before
XP34 n24 q3 vdd vdd sg13_lv_pmos w=1u l=0.13u $ 2x nmos
XN24 n24 n14 n2a4 vss sg13_lv_nmos w=0.5u l=0.13u $ clock is half the stage before
XN34 n2a4 q3 vss vss sg13_lv_nmos w=0.5u l=0.13u $ clock is half the stage before
XP44 q4 n24 vdd vdd sg13_lv_pmos w=1u l=0.13u $ 2x nmos
XN44 q4 q3 n3a4 vss sg13_lv_nmos w=0.5u l=0.13u $ clock is half the stage before
XN54 n3a4 n24 vss vss sg13_lv_nmos w=0.5u l=0.13u $ clock is half the stage before

* output
* a slow fb edge against a sharp reference becomes static phase offset at the pfd, so two tapered
* inverters drive its 10 ff with an edge close to the reference's
XNM mid q4 vss vss sg13_lv_nmos w=1.5u l=0.13u $ light load on q4
XPM mid q4 vdd vdd sg13_lv_pmos w=3u l=0.13u $ 2x nmos
XNO out mid vss vss sg13_lv_nmos w=5u l=0.13u ng=2 $ 6 ff wire and the pfd input inverter
XPO out mid vdd vdd sg13_lv_pmos w=10u l=0.13u ng=2 $ 2x nmos

.ends
