behavioural loop from a 350 ps reference step
.param vdd=1.2 fref=156.25e6 step=350p phase0=16.5 tfb={(1 - phase0/32)/fref}
.include blocks.spice

vref refsrc 0 pulse(0 {vdd} {tfb - step} 20p 20p {0.5/fref - 20p} {1/fref})
rref refsrc ref 100
xpfd ref fb up dn 0 bpfd vhigh={vdd}
xcp up dn vcp 0 bcp vhigh={vdd}
xlf vcp vctrl 0 blf
xosc vctrl fb 0 bvco_div vhigh={vdd} f0=5e9 v0=0.6 phase0={phase0}
.ic v(vctrl)=0.6 v(vcp)=0.6 v(xlf.zero)=0.6

.options method=trap
.control
save v(ref) v(fb) v(vctrl)
tran 2p 1.2u 0 10p uic
wrdata loop_behavioural.txt v(ref) v(fb) v(vctrl)
.endc
.end
