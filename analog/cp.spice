.subckt cp vdd vss up upb dn dnb ib en icp0 icp1 icp2 icp3 vcp

* bias input and code dac, 1 ua a unit into the pmos reference
XMNIB ib ib vss vss sg13_lv_nmos w=4u l=1u ng=2 $ 10 ua in, 2.5 ua/um
XMNF sum ib vss vss sg13_lv_nmos w=3.6u l=1u ng=2 $ 10 units, scaled 0.9 for the drain at about 0.6 v
XMNB0 d0 ib vss vss sg13_lv_nmos w=0.36u l=1u $ 1 unit
XMNB1 d1 ib vss vss sg13_lv_nmos w=0.72u l=1u $ 2 units
XMNB2 d2 ib vss vss sg13_lv_nmos w=1.44u l=1u $ 4 units
XMNB3 d3 ib vss vss sg13_lv_nmos w=2.88u l=1u ng=2 $ 8 units
XMNS0 sum icp0 d0 vss sg13_lv_nmos w=0.5u l=0.13u $ code switch
XMNS1 sum icp1 d1 vss sg13_lv_nmos w=0.5u l=0.13u $ code switch
XMNS2 sum icp2 d2 vss sg13_lv_nmos w=0.5u l=0.13u $ code switch
XMNS3 sum icp3 d3 vss sg13_lv_nmos w=1u l=0.13u $ code switch
XMNEN pref vdd sum vss sg13_lv_nmos w=2u l=0.13u $ always on, keeps the dac's drain voltage

* mirrors, 11 times the reference into both sources
* The nmos side is cascoded because its output conductance alone gives over 10 %
* across the compliance window; the pmos side has no room for a cascode at vcp 0.9 v.
XMPREF pref pref vdd vdd sg13_lv_pmos w=40u l=1u ng=4 $ 10 to 25 ua
XMPSRC ps pref vdd vdd sg13_lv_pmos w=440u l=1u ng=44 $ 11x at the same finger width, saturated at vcp 0.9 v and vdd 1.14 v
XMPLEG nlt pref vdd vdd sg13_lv_pmos w=40u l=1u ng=4 $ reference copy for the nmos mirror
XMNLS nlt nlt nleg vss sg13_lv_nmos w=8u l=1u ng=2 $ lifts the copy's drain so its vsd matches the reference
XMPLCB ncb pref vdd vdd sg13_lv_pmos w=40u l=1u ng=4 $ reference copy for the cascode bias
XMNCB ncb ncb vss vss sg13_lv_nmos w=2u l=1u $ sets about 0.15 v under the cascodes
XMNRC nleg ncb nrs vss sg13_lv_nmos w=6u l=0.5u ng=2 $ reference cascode
XMNREF nrs nleg vss vss sg13_lv_nmos w=8.12u l=1u ng=2 $ wide-swing mirror input, 1.5 % over 1/11 centres the mismatch at code 5
XMNSNK nsc nleg vss vss sg13_lv_nmos w=88u l=1u ng=22 $ 11x at the same finger width
XMNSC ns ncb nsc vss sg13_lv_nmos w=66u l=0.5u ng=22 $ 11x cascode, weak inversion for a low gate

* steering switches
* en reaches vcp through pass gates between the switches and vcp, so that en low
* sends every pulse into the dummy node while the mirrors stay biased. The dummy
* paths carry always-on copies of the same pass gates; ns and ps then see the same
* impedance whichever way the current goes, and do not move as it is steered.
XMNUP xup up ns vss sg13_lv_nmos w=8u l=0.13u ng=4 $ keeps the sink saturated at vcp 0.3 v
XMNUX xupd upb ns vss sg13_lv_nmos w=8u l=0.13u ng=4 $ same as the vcp side
XMPDN xdn dnb ps vdd sg13_lv_pmos w=16u l=0.13u ng=4 $ about 55 mv at 275 ua and ss
XMPDX xdnd dn ps vdd sg13_lv_pmos w=16u l=0.13u ng=4 $ same as the vcp side

* enable pass gates, nmos for the low end of the window and pmos for the high end
XMNUE vcp en xup vss sg13_lv_nmos w=16u l=0.13u ng=4 $ low end
XMPUE vcp enb xup vdd sg13_lv_pmos w=16u l=0.13u ng=4 $ high end; as wide as the nmos, so that their channel charges cancel at enable
XMNDE vcp en xdn vss sg13_lv_nmos w=16u l=0.13u ng=4 $ low end
XMPDE vcp enb xdn vdd sg13_lv_pmos w=16u l=0.13u ng=4 $ high end
XMNUF vd vdd xupd vss sg13_lv_nmos w=16u l=0.13u ng=4 $ always on, copy of xmnue
XMPUF vd vss xupd vdd sg13_lv_pmos w=16u l=0.13u ng=4 $ always on, copy of xmpue
XMNDF vd vdd xdnd vss sg13_lv_nmos w=16u l=0.13u ng=4 $ always on, copy of xmnde
XMPDF vd vss xdnd vdd sg13_lv_pmos w=16u l=0.13u ng=4 $ always on, copy of xmpde

* idle paths while disabled
XMNUD vd enb xup vss sg13_lv_nmos w=2u l=0.13u $ low end
XMPUD vd en xup vdd sg13_lv_pmos w=2u l=0.13u $ high end
XMNDD vd enb xdn vss sg13_lv_nmos w=2u l=0.13u $ low end
XMPDD vd en xdn vdd sg13_lv_pmos w=2u l=0.13u $ high end

* unity-gain amplifier holding the dummy node at vcp
* Its output takes the up/down mismatch current (about 3 % of Icp at the window's
* ends at ss), so the tail runs at 80 ua: vd then stays within about 30 mv of vcp
* at ss, against 50 mv at 20 ua.
XMNTL tail ib vss vss sg13_lv_nmos w=32u l=1u ng=8 $ 80 ua
XMNIP oa vcp tail vss sg13_lv_nmos w=40u l=0.5u ng=8 $ weak inversion for a low input range
XMNIN vd vd tail vss sg13_lv_nmos w=40u l=0.5u ng=8 $ weak inversion for a low input range
XMPLA oa oa vdd vdd sg13_lv_pmos w=32u l=0.5u ng=8 $ mirror load
XMPLB vd oa vdd vdd sg13_lv_pmos w=32u l=0.5u ng=8 $ mirror load
XCVD vd vss cap_cmim w=18u l=18u $ 0.49 pf, holds vd through unbalanced pulses

* enable inverter
XMNENI enb en vss vss sg13_lv_nmos w=1u l=0.13u $ drives 60 ff of enable gates
XMPENI enb en vdd vdd sg13_lv_pmos w=2u l=0.13u $ drives 60 ff of enable gates

.ends cp
