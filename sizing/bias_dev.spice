* bias cell: dc currents over temperature and supply, start-up from a supply ramp and from pd
.include header.spice
.include ../../../analog/bias.spice

Vdd vdd 0 {vdd}
Vpd pd 0 0
Xbias vdd 0 pd cp pre amp dac vco div b0 b1 b2 b3 b4 b5 settle precharge ib_pc bias

Vcp cp 0 0.45
Vpre pre 0 0.45
Vamp amp 0 0.45
Vdac dac 0 0.45
Vvco vco 0 0.45
Vdiv div 0 0.45
Vb0 b0 0 0.45
Vb1 b1 0 0.45
Vb2 b2 0 0.45
Vb3 b3 0 0.45
Vb4 b4 0 0.45
Vb5 b5 0 0.45

* i x r against a 9 kohm rppd
Vr rtop 0 0.1
XRref rtop 0 0 rppd w=1u l=34.7u

* start-up: fast supply ramp then pd toggle, and a slow supply ramp
.subckt load in vss
XMN in in vss vss sg13_lv_nmos w=2u l=1u
.ends load

Vdd1 vdd1 0 pwl(0 0 1u {vdd})
Vpd1 pd1 0 pwl(0 0 20u 0 20.1u {vdd} 30u {vdd} 30.1u 0)
Xb1 vdd1 0 pd1 cp1 pre1 amp1 dac1 vco1 div1 b10 b11 b12 b13 b14 b15 settle1 precharge1 ib_pc1 bias
Vmcp1 cp1 cpl1 0
Vmamp1 amp1 ampl1 0
Xl1 cpl1 0 load
Xl2 pre1 0 load
Xl3 ampl1 0 load
Xl4 dac1 0 load
Xl5 vco1 0 load
Xl6 div1 0 load
Xl7 b10 0 load
Xl8 b11 0 load
Xl9 b12 0 load
Xl10 b13 0 load
Xl11 b14 0 load
Xl12 b15 0 load

Vdd2 vdd2 0 pwl(0 0 50u {vdd})
Xb2 vdd2 0 0 cp2 pre2 amp2 dac2 vco2 div2 b20 b21 b22 b23 b24 b25 settle2 precharge2 ib_pc2 bias
Vmcp2 cp2 cpl2 0
Vmamp2 amp2 ampl2 0
Xm1 cpl2 0 load
Xm2 pre2 0 load
Xm3 ampl2 0 load
Xm4 dac2 0 load
Xm5 vco2 0 load
Xm6 div2 0 load
Xm7 b20 0 load
Xm8 b21 0 load
Xm9 b22 0 load
Xm10 b23 0 load
Xm11 b24 0 load
Xm12 b25 0 load

.options method=trap
.control
foreach t -40 27 105
  option temp=$t
  op
  let rref = 0.1 / (-i(Vr))
  echo "temp = $t"
  echo "i_cp = $&i(Vcp)"
  echo "i_pre = $&i(Vpre)"
  echo "i_amp = $&i(Vamp)"
  echo "i_b5 = $&i(Vb5)"
  let irc = i(Vcp) * rref
  let ira = i(Vamp) * rref
  echo "ir_cp = $&irc"
  echo "ir_amp = $&ira"
  echo "i_dd = $&i(Vdd)"
  echo "v_ngate = $&v(xbias.ngate)"
  echo "v_pgate = $&v(xbias.pgate)"
  echo "v_g = $&v(xbias.gctat)"
  echo "v_d = $&v(xbias.dctat)"
  echo "v_x = $&v(xbias.xctat)"
  echo "v_kick = $&v(xbias.kick)"
end
option temp=27
dc Vcp 0.35 0.6 0.25
let a = i(Vcp)
let a0 = a[0]
let a1 = a[1]
echo "i_cp_at_035 = $&a0"
echo "i_cp_at_060 = $&a1"
dc Vamp 0.35 0.6 0.25
let a = i(Vamp)
let a0 = a[0]
let a1 = a[1]
echo "i_amp_at_035 = $&a0"
echo "i_amp_at_060 = $&a1"
dc Vdd 1.14 1.26 0.12
let a = i(Vcp)
let b = i(Vamp)
let a0 = a[0]
let a1 = a[1]
let b0 = b[0]
let b1 = b[1]
echo "i_cp_at_114 = $&a0"
echo "i_cp_at_126 = $&a1"
echo "i_amp_at_114 = $&b0"
echo "i_amp_at_126 = $&b1"
option temp=27
tran 10n 60u
meas tran i_cp_fast avg i(Vmcp1) from=18u to=20u
meas tran i_amp_fast avg i(Vmamp1) from=18u to=20u
meas tran i_cp_pd avg i(Vmcp1) from=28u to=30u
meas tran i_amp_pd avg i(Vmamp1) from=28u to=30u
meas tran i_cp_pdfall avg i(Vmcp1) from=55u to=60u
meas tran i_amp_pdfall avg i(Vmamp1) from=55u to=60u
meas tran t_pdfall_start when i(Vmcp1)=8.5u rise=1 from=30u
meas tran i_cp_slow avg i(Vmcp2) from=55u to=60u
meas tran i_amp_slow avg i(Vmamp2) from=55u to=60u
meas tran v_cp_load avg v(cp1) from=18u to=20u
meas tran i_dd_pd avg i(Vdd1) from=28u to=30u
.endc
.end
