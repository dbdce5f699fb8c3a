* behavioural stand-ins for the split run and for bring-up; never part of analog/

* oscillator, divide-by-2 and divide-by-16 in one
* the excess phase (in vco cycles) is integrated apart from the nominal ramp, so that its
* accuracy does not fall as the total phase grows
* kvco2 bends the tuning curve, in Hz/V^2 about v0
.subckt bvco_div vctrl fb vss params: fnom=5e9 f0=5e9 kvco=-330e6 kvco2=0 v0=0.6 n=32 vhigh=1.2 edge=20 phase0=0
cexcess excess vss 1
rexcess excess vss 1e12
bexcess vss excess i={f0 - fnom} + {kvco}*(v(vctrl) - {v0}) + {kvco2}*(v(vctrl) - {v0})*(v(vctrl) - {v0})
bfb fb vss v={vhigh}/2*(1 + tanh({edge}*sin(2*pi*(({fnom}/{n})*time + (v(excess) + {phase0})/{n}))))
.ic v(excess)=0
.ends bvco_div

* tri-state pfd from two reset flip-flops, reset delayed by tdel
.subckt bpfd ref fb up dn vss params: vhigh=1.2 tdel=150p tedge=20p
aref [ref fb] [refd fbd] tobits
ahigh high pullup
aup high refd null rst upd nupd flop
adn high fbd null rst dnd ndnd flop
arst [upd dnd] rst both
aout [upd dnd] [up dn] toanalog
.model tobits adc_bridge(in_low={vhigh/2} in_high={vhigh/2} rise_delay=1e-13 fall_delay=1e-13)
.model pullup d_pullup(load=0)
.model flop d_dff(clk_delay=1e-12 set_delay=1e-12 reset_delay=1e-12 ic=0 rise_delay=1e-12 fall_delay=1e-12)
.model both d_and(rise_delay={tdel} fall_delay=1e-12)
.model toanalog dac_bridge(out_low=0 out_high={vhigh} t_rise={tedge} t_fall={tedge})
.ends bpfd

* pump: up sinks icp from vcp, dn sources it
.subckt bcp up dn vcp vss params: icp=165u vhigh=1.2
bpump vcp vss i={icp}*(v(up) - v(dn))/{vhigh}
.ends bcp

* third-order filter with ideal parts
.subckt blf vcp vctrl vss params: r1=9k c1=28p c2=0.6p r3=20k c3=0.2p
r1 vcp zero {r1}
c1 zero vss {c1}
c2 vcp vss {c2}
r3 vcp vctrl {r3}
c3 vctrl vss {c3}
.ends blf
