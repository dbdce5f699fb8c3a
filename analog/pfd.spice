.subckt pfd vdd vss ref fb up upb dn dnb late

* input inverters, so the state machine fires on rising edges
XMNIR refn ref vss vss sg13_lv_nmos w=1u l=0.13u $ sharp edge into the input nand
XMPIR refn ref vdd vdd sg13_lv_pmos w=2u l=0.13u $ pmos about half as strong
XMNIF fbn fb vss vss sg13_lv_nmos w=1u l=0.13u $ same as ref side
XMPIF fbn fb vdd vdd sg13_lv_pmos w=2u l=0.13u $ same as ref side

* ref side: input gate a1 = nand(refn, upn)
XMNA1A a1 refn na1 vss sg13_lv_nmos w=1u l=0.13u $ 2-stack nand
XMNA1B na1 upn vss vss sg13_lv_nmos w=1u l=0.13u $ 2-stack nand
XMPA1A a1 refn vdd vdd sg13_lv_pmos w=3u l=0.13u $ fast a1 rise, so the reset timing does not depend on arrival order
XMPA1B a1 upn vdd vdd sg13_lv_pmos w=1u l=0.13u $ matches stacked nmos

* ref side latch: l1 = nand(a1, l2), l2 = nand(l1, rst)
XMNL1A l1 a1 nl1 vss sg13_lv_nmos w=1u l=0.13u $ 2-stack nand
XMNL1B nl1 l2 vss vss sg13_lv_nmos w=1u l=0.13u $ 2-stack nand
XMPL1A l1 a1 vdd vdd sg13_lv_pmos w=1u l=0.13u $ matches stacked nmos
XMPL1B l1 l2 vdd vdd sg13_lv_pmos w=1u l=0.13u $ matches stacked nmos
XMNL2A l2 l1 nl2 vss sg13_lv_nmos w=1u l=0.13u $ 2-stack nand
XMNL2B nl2 rst vss vss sg13_lv_nmos w=1u l=0.13u $ 2-stack nand
XMPL2A l2 l1 vdd vdd sg13_lv_pmos w=1u l=0.13u $ matches stacked nmos
XMPL2B l2 rst vdd vdd sg13_lv_pmos w=1u l=0.13u $ matches stacked nmos

* ref side output: upn = nand(a1, l1, rst), low while up
XMNU1 upn a1 nu1 vss sg13_lv_nmos w=2u l=0.13u $ 3-stack, drives output stage
XMNU2 nu1 l1 nu2 vss sg13_lv_nmos w=2u l=0.13u $ 3-stack
XMNU3 nu2 rst vss vss sg13_lv_nmos w=2u l=0.13u $ 3-stack
XMPU1 upn a1 vdd vdd sg13_lv_pmos w=1u l=0.13u $ one of three in parallel
XMPU2 upn l1 vdd vdd sg13_lv_pmos w=1u l=0.13u $ one of three in parallel
XMPU3 upn rst vdd vdd sg13_lv_pmos w=2u l=0.13u $ one of three in parallel

* fb side: input gate a2 = nand(fbn, dnn)
XMNA2A a2 fbn na2 vss sg13_lv_nmos w=1u l=0.13u $ 2-stack nand
XMNA2B na2 dnn vss vss sg13_lv_nmos w=1u l=0.13u $ 2-stack nand
XMPA2A a2 fbn vdd vdd sg13_lv_pmos w=3u l=0.13u $ fast a2 rise, as on the ref side
XMPA2B a2 dnn vdd vdd sg13_lv_pmos w=1u l=0.13u $ matches stacked nmos

* fb side latch: l3 = nand(a2, l4), l4 = nand(l3, rst)
XMNL3A l3 a2 nl3 vss sg13_lv_nmos w=1u l=0.13u $ 2-stack nand
XMNL3B nl3 l4 vss vss sg13_lv_nmos w=1u l=0.13u $ 2-stack nand
XMPL3A l3 a2 vdd vdd sg13_lv_pmos w=1u l=0.13u $ matches stacked nmos
XMPL3B l3 l4 vdd vdd sg13_lv_pmos w=1u l=0.13u $ matches stacked nmos
XMNL4A l4 l3 nl4 vss sg13_lv_nmos w=1u l=0.13u $ 2-stack nand
XMNL4B nl4 rst vss vss sg13_lv_nmos w=1u l=0.13u $ 2-stack nand
XMPL4A l4 l3 vdd vdd sg13_lv_pmos w=1u l=0.13u $ matches stacked nmos
XMPL4B l4 rst vdd vdd sg13_lv_pmos w=1u l=0.13u $ matches stacked nmos

* fb side output: dnn = nand(a2, l3, rst), low while dn
XMND1 dnn a2 nd1 vss sg13_lv_nmos w=2u l=0.13u $ 3-stack, drives output stage
XMND2 nd1 l3 nd2 vss sg13_lv_nmos w=2u l=0.13u $ 3-stack
XMND3 nd2 rst vss vss sg13_lv_nmos w=2u l=0.13u $ 3-stack
XMPD1 dnn a2 vdd vdd sg13_lv_pmos w=1u l=0.13u $ one of three in parallel
XMPD2 dnn l3 vdd vdd sg13_lv_pmos w=1u l=0.13u $ one of three in parallel
XMPD3 dnn rst vdd vdd sg13_lv_pmos w=2u l=0.13u $ one of three in parallel

* reset request: rstn = nand(a1, l1, a2, l3), low once both sides are set
XMNR1 rstn a1 nr1 vss sg13_lv_nmos w=4u l=0.13u $ 4-stack
XMNR2 nr1 l1 nr2 vss sg13_lv_nmos w=4u l=0.13u $ 4-stack
XMNR3 nr2 a2 nr3 vss sg13_lv_nmos w=4u l=0.13u $ 4-stack
XMNR4 nr3 l3 vss vss sg13_lv_nmos w=4u l=0.13u $ 4-stack
XMPR1 rstn a1 vdd vdd sg13_lv_pmos w=0.5u l=0.13u $ only drives the delay
XMPR2 rstn l1 vdd vdd sg13_lv_pmos w=0.5u l=0.13u $ only drives the delay
XMPR3 rstn a2 vdd vdd sg13_lv_pmos w=0.5u l=0.13u $ only drives the delay
XMPR4 rstn l3 vdd vdd sg13_lv_pmos w=0.5u l=0.13u $ only drives the delay

* reset delay
* An RC between two inverters sets most of the delay, because its spread over the
* corners is well below that of a gate chain.
XMNDL1 rsta rstn vss vss sg13_lv_nmos w=1.5u l=0.13u $ drives the rc
XMPDL1 rsta rstn vdd vdd sg13_lv_pmos w=3u l=0.13u $ drives the rc
XRDL rsta rstc vss rppd w=0.5u l=3.5u $ about 1.9 kohm into the next gate, about 35 ps
XMNDL2 rst rstc vss vss sg13_lv_nmos w=3u l=0.13u $ fans out to six gates
XMPDL2 rst rstc vdd vdd sg13_lv_pmos w=6u l=0.13u $ fans out to six gates

* outputs
* up and dnb steer the pump current into vcp and come from plain inverter chains.
* upb and dn steer it into the dummy node and are gated with a lightly loaded copy
* of the same phase (upc, dnc), so that each pair makes before it breaks. Otherwise
* the source node moves while both switches are off and then shares its charge
* with vcp.
XMNUA upa upn vss vss sg13_lv_nmos w=1u l=0.13u $ first buffer stage
XMPUA upa upn vdd vdd sg13_lv_pmos w=2u l=0.13u $ first buffer stage
XMNUB upx upa vss vss sg13_lv_nmos w=2u l=0.13u $ second stage
XMPUB upx upa vdd vdd sg13_lv_pmos w=4u l=0.13u $ second stage
XMNUO up upx vss vss sg13_lv_nmos w=4u l=0.13u $ about 20 ff of pump switch gate, fast fall
XMPUO up upx vdd vdd sg13_lv_pmos w=3.5u l=0.13u $ slower rise, narrows up to centre the zero-charge phase over the window
XMNUE upc upx vss vss sg13_lv_nmos w=2u l=0.13u $ lighter-loaded copy of up, leads it
XMPUE upc upx vdd vdd sg13_lv_pmos w=4u l=0.13u $ lighter-loaded copy of up, leads it
XMNUC upb upc nub vss sg13_lv_nmos w=2u l=0.13u $ 2-stack, about 20 ff of pump switch gate
XMNUD nub up vss vss sg13_lv_nmos w=2u l=0.13u $ 2-stack, falls only once up is high
XMPUC upb upc vdd vdd sg13_lv_pmos w=3u l=0.13u $ rises as soon as upc falls
XMPUD upb up vdd vdd sg13_lv_pmos w=1u l=0.13u $ keeps upb high until up rises

XMNDA dna dnn vss vss sg13_lv_nmos w=3u l=0.13u $ first buffer stage
XMPDA dna dnn vdd vdd sg13_lv_pmos w=6u l=0.13u $ first buffer stage
XMNDB dnb dna vss vss sg13_lv_nmos w=6u l=0.13u $ about 40 ff of pump switch gate, fast fall
XMPDB dnb dna vdd vdd sg13_lv_pmos w=5u l=0.13u $ slower rise, widens dnb to match up
XMNDE dnc dna vss vss sg13_lv_nmos w=2.5u l=0.13u $ lighter-loaded copy of dnb, leads it
XMPDE dnc dna vdd vdd sg13_lv_pmos w=5u l=0.13u $ lighter-loaded copy of dnb, leads it
XMNDC dn dnc vss vss sg13_lv_nmos w=2u l=0.13u $ falls as soon as dnc rises
XMNDD dn dnb vss vss sg13_lv_nmos w=1u l=0.13u $ keeps dn low until dnb falls
XMPDC dn dnc ndb vdd sg13_lv_pmos w=6u l=0.13u $ 2-stack, about 40 ff of pump switch gate
XMPDD ndb dnb vdd vdd sg13_lv_pmos w=6u l=0.13u $ 2-stack, rises only once dnb is low

* phase window
* The delayed reference samples whether up or dn is still on. An RC sets most of the delay, as in
* the reset delay, so the window follows the locked pulses over the corners.
XMNLR refa ref vss vss sg13_lv_nmos w=0.3u l=0.13u $ light tap, keeps ref's edge into the detector
XMPLR refa ref vdd vdd sg13_lv_pmos w=0.6u l=0.13u $ light tap, keeps ref's edge into the detector
XMNLF fbdummy fb vss vss sg13_lv_nmos w=0.3u l=0.13u $ same load on fb, so the offset holds
XMPLF fbdummy fb vdd vdd sg13_lv_pmos w=0.6u l=0.13u $ same load on fb, so the offset holds
XMNLD refb refa vss vss sg13_lv_nmos w=0.5u l=0.13u $ drives the rc
XMPLD refb refa vdd vdd sg13_lv_pmos w=1u l=0.13u $ drives the rc
XRLW refb refc vss rppd w=0.5u l=36u $ about 18.5 kohm
XCLW refc vss cap_cmim w=3.65u l=3.65u $ 20 ff, about 0.5 ns with the resistor's own capacitance
XMNLS samplen refc vss vss sg13_lv_nmos w=0.5u l=0.13u $ slow input, threshold near half supply
XMPLS samplen refc vdd vdd sg13_lv_pmos w=1u l=0.13u $ slow input, threshold near half supply
XMNLT sample samplen vss vss sg13_lv_nmos w=1u l=0.13u $ clocks three gates and an inverter
XMPLT sample samplen vdd vdd sg13_lv_pmos w=2u l=0.13u $ clocks three gates and an inverter
XMNLV samplen_late sample vss vss sg13_lv_nmos w=0.3u l=0.13u $ one gate
XMPLV samplen_late sample vdd vdd sg13_lv_pmos w=0.6u l=0.13u $ one gate

* sampled node, high while up or dn is on
* The smallest gates hang on up and dnb, where 20 to 40 ff of pump switch gate already sit. On upn
* and dnn, whose loads differ, one gate raised the detector's gain by about 5 %, and on the latch
* nodes by about 1 %, through the reset timing.
XMNLU upq up vss vss sg13_lv_nmos w=0.15u l=0.13u $ smallest load on up
XMPLU upq up vdd vdd sg13_lv_pmos w=0.15u l=0.13u $ smallest load on up
XMNLP pulse upq nlp vss sg13_lv_nmos w=0.5u l=0.13u
XMNLQ nlp dnb vss vss sg13_lv_nmos w=0.15u l=0.13u $ smallest load on dnb
XMPLP pulse upq vdd vdd sg13_lv_pmos w=0.3u l=0.13u
XMPLQ pulse dnb vdd vdd sg13_lv_pmos w=0.15u l=0.13u $ smallest load on dnb

* master, transparent while sample is low
* The input nmos takes samplen_late, which falls after sample rises, so the keeper holds m1 low
* before the input lets go. On samplen, m1 floated low for an inverter delay, and the edge of
* sample kicked it over half supply at ss.
XMPM1 nm1 pulse vdd vdd sg13_lv_pmos w=1u l=0.13u
XMPM2 m1 sample nm1 vdd sg13_lv_pmos w=1u l=0.13u
XMNM2 m1 samplen_late nm2 vss sg13_lv_nmos w=0.5u l=0.13u
XMNM1 nm2 pulse vss vss sg13_lv_nmos w=0.5u l=0.13u
XMNM3 m2 m1 vss vss sg13_lv_nmos w=0.5u l=0.13u
XMPM3 m2 m1 vdd vdd sg13_lv_pmos w=1u l=0.13u
XMPM4 nm3 m2 vdd vdd sg13_lv_pmos w=0.5u l=0.13u $ keeper, weaker than the input stage
XMPM5 m1 samplen nm3 vdd sg13_lv_pmos w=0.5u l=0.13u
XMNM5 m1 sample nm4 vss sg13_lv_nmos w=0.3u l=0.13u
XMNM4 nm4 m2 vss vss sg13_lv_nmos w=0.3u l=0.13u $ keeper, weaker than the input stage

* slave, transparent while sample is high
* A full keeper would make the slave bistable at DC, and nothing else sets it there. The keeper
* therefore holds only a low state, and an off nmos leaks a high one away once the detector idles,
* so the operating point has late low. A high state loses about 30 mV in a reference period and
* lasts more than 20 us.
XMPS1 ns1 m1 vdd vdd sg13_lv_pmos w=1u l=0.13u
XMPS2 s1 samplen ns1 vdd sg13_lv_pmos w=1u l=0.13u
XMNS2 s1 sample ns2 vss sg13_lv_nmos w=0.5u l=0.13u
XMNS1 ns2 m1 vss vss sg13_lv_nmos w=0.5u l=0.13u
XMNS3 s2 s1 vss vss sg13_lv_nmos w=0.5u l=0.13u
XMPS3 s2 s1 vdd vdd sg13_lv_pmos w=1u l=0.13u
XMNS5 s1 samplen ns4 vss sg13_lv_nmos w=0.3u l=0.13u
XMNS4 ns4 s2 vss vss sg13_lv_nmos w=0.3u l=0.13u $ keeper for the low state
XMNSL s1 vss vss vss sg13_lv_nmos w=1u l=0.13u $ off, out-leaks the two off pmos above s1
XMNLO late s2 vss vss sg13_lv_nmos w=1u l=0.13u $ a flip-flop input and its wire
XMPLO late s2 vdd vdd sg13_lv_pmos w=2u l=0.13u $ a flip-flop input and its wire

.ends pfd
