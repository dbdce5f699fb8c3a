.subckt replica vdd vss vbr vcas vctl vrep

* the nmos half of the core at 1/8 of its width, 80 ua
* the core's pmos pair only sets its top node, so the replica leaves it out and cascodes its
* top source instead; the cascode keeps the top source's drain overlap on a node that follows
* vdd, so supply ripple stays out of vrep and the amplifier holds vctl still at 20 mhz
XRT rmid vbr vdd vdd sg13_lv_pmos w=80u l=1u ng=8 $ top source / 16
XRC vrep vcas rmid vdd sg13_lv_pmos w=80u l=0.5u ng=8 $ cascode, vsg 0.45 v
XRN vrep vrep rfoot vss sg13_lv_nmos w=18u l=0.18u ng=4 $ core nmos / 8
XRF rfoot vctl vss vss sg13_lv_nmos w=3u l=0.13u ng=2 $ core foot / 16, 0.221 v at 72 ua at ss, band 3, code 22

.ends replica
