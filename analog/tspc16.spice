* four tspc toggle stages, retimed in a cascade back onto in
.subckt tspc16 vdd vss in out

* stage 1, clocked at 2.2 to 2.8 ghz
XP11 n1a1 q1 vdd vdd sg13_lv_pmos w=1u l=0.13u $ 2x nmos
XP21 n11 in n1a1 vdd sg13_lv_pmos w=1u l=0.13u $ 2x nmos
XN11 n11 q1 vss vss sg13_lv_nmos w=0.5u l=0.13u $ toggles at 4.1 ghz at ss, full swing
XP31 n21 in vdd vdd sg13_lv_pmos w=1u l=0.13u $ 2x nmos
XN21 n21 n11 n2a1 vss sg13_lv_nmos w=1u l=0.13u $ discharges n21 under the wider output stage
XN31 n2a1 in vss vss sg13_lv_nmos w=1u l=0.13u $ discharges n21 under the wider output stage
XP41 q1 n21 vdd vdd sg13_lv_pmos w=2u l=0.13u $ drives two clock inputs, stage 2 and r2
XN41 q1 in n3a1 vss sg13_lv_nmos w=1u l=0.13u $ drives two clock inputs, stage 2 and r2
XN51 n3a1 n21 vss vss sg13_lv_nmos w=1u l=0.13u $ drives two clock inputs, stage 2 and r2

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

* retiming cascade
* r3 samples q4 on q2, r2 samples r3 on q1 and r1 samples r2 on in, so each flip-flop sees its
* data two clock-to-q delays after its own clock edge and the chain's delay never reaches out
XP1R3 m1a3 q4 vdd vdd sg13_lv_pmos w=1u l=0.13u $ window is a q2 period, 1.6 ns
XP2R3 m13 q2 m1a3 vdd sg13_lv_pmos w=1u l=0.13u
XN1R3 m13 q4 vss vss sg13_lv_nmos w=0.5u l=0.13u
XP3R3 m23 q2 vdd vdd sg13_lv_pmos w=1u l=0.13u
XN2R3 m23 m13 m2a3 vss sg13_lv_nmos w=1u l=0.13u $ discharges ahead of the output stack
XN3R3 m2a3 q2 vss vss sg13_lv_nmos w=1u l=0.13u $ discharges ahead of the output stack
XP4R3 r3 m23 vdd vdd sg13_lv_pmos w=1u l=0.13u
XN4R3 r3 q2 m3a3 vss sg13_lv_nmos w=0.5u l=0.13u
XN5R3 m3a3 m23 vss vss sg13_lv_nmos w=0.5u l=0.13u

XP1R2 m1a2 r3 vdd vdd sg13_lv_pmos w=1u l=0.13u $ window is a q1 period, 800 ps
XP2R2 m12 q1 m1a2 vdd sg13_lv_pmos w=1u l=0.13u
XN1R2 m12 r3 vss vss sg13_lv_nmos w=0.5u l=0.13u
XP3R2 m22 q1 vdd vdd sg13_lv_pmos w=1u l=0.13u
XN2R2 m22 m12 m2a2 vss sg13_lv_nmos w=1.5u l=0.13u $ discharges ahead of the output stack
XN3R2 m2a2 q1 vss vss sg13_lv_nmos w=1.5u l=0.13u $ discharges ahead of the output stack
XP4R2 r2 m22 vdd vdd sg13_lv_pmos w=1u l=0.13u $ clock-to-q sets r1's slack
XN4R2 r2 q1 m3a2 vss sg13_lv_nmos w=0.5u l=0.13u $ wider dips r2 while m22 discharges
XN5R2 m3a2 m22 vss vss sg13_lv_nmos w=0.5u l=0.13u $ wider dips r2 while m22 discharges

XP1R1 m1a1 r2 vdd vdd sg13_lv_pmos w=1u l=0.13u $ window is an in period, 392 ps at 2.55 ghz
XP2R1 m11 in m1a1 vdd sg13_lv_pmos w=1u l=0.13u
XN1R1 m11 r2 vss vss sg13_lv_nmos w=0.5u l=0.13u
XP3R1 m21 in vdd vdd sg13_lv_pmos w=1.5u l=0.13u
XN2R1 m21 m11 m2a1 vss sg13_lv_nmos w=1.5u l=0.13u $ discharges ahead of the output stack
XN3R1 m2a1 in vss vss sg13_lv_nmos w=1.5u l=0.13u $ discharges ahead of the output stack
XP4R1 r1 m21 vdd vdd sg13_lv_pmos w=2u l=0.13u $ drives the output taper
XN4R1 r1 in m3a1 vss sg13_lv_nmos w=1u l=0.13u $ drives the output taper
XN5R1 m3a1 m21 vss vss sg13_lv_nmos w=1u l=0.13u $ drives the output taper

* output
* a slow fb edge against a sharp reference becomes static phase offset at the pfd, so two tapered
* inverters drive its 10 ff with an edge close to the reference's
XNM mid r1 vss vss sg13_lv_nmos w=1.5u l=0.13u $ light load on r1
XPM mid r1 vdd vdd sg13_lv_pmos w=3u l=0.13u $ 2x nmos
XNO out mid vss vss sg13_lv_nmos w=5u l=0.13u ng=2 $ 6 ff wire and the pfd input inverter
XPO out mid vdd vdd sg13_lv_pmos w=10u l=0.13u ng=2 $ 2x nmos

* wire load estimates
cw_q1 q1 vss 1f $ wire load estimate, stage 2 and r2 clocks
cw_r2 r2 vss 1f $ wire load estimate
cw_r1 r1 vss 0.5f $ wire load estimate

.ends
