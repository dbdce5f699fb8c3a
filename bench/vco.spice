vco tuning range, every band at vctrl 0.3 and 0.9 v
.include ../analog/pll.spice

.param code=0 vc=0.3

* supplies and bias
vdd vdd 0 {vdd}
vss vss 0 0
vpd pd 0 0
xbias vdd vss pd ib_cp ib_pre ib_amp ib_dac ib_vco ib_div ib_buf0 ib_buf1 ib_buf2 ib_buf3 ib_buf4 ib_buf5 bias
rcp ib_cp 0 10k
rpre ib_pre 0 10k

* oscillator and common-mode loop at the tt trim code, 15, from make cm-sweep
xvco vdd vss tank_p tank_n vctrl b0 b1 b2 ib_vco vctl vrep vsense ib_div ip in qp qn lcvco
xcoil tank_p tank_n vss coil
xcmfb vdd vss ib_amp vrep vset vctl cmfb
xdac vdd vss ib_dac c0 c1 c2 c3 c4 vset vtarget cm_dac
vc0 c0 0 {vdd}
vc1 c1 0 {vdd}
vc2 c2 0 {vdd}
vc3 c3 0 {vdd}
vc4 c4 0 0

* band and tuning voltage
vb0 b0 0 {vdd*(code-2*floor(code/2))}
vb1 b1 0 {vdd*(floor(code/2)-2*floor(code/4))}
vb2 b2 0 {vdd*floor(code/4)}
vctrl vctrl 0 {vc}

* output buffers with their loads
xbuf0 vdd vss ib_buf0 ip in ck0 cml2cmos
xbuf1 vdd vss ib_buf1 qp qn ck90 cml2cmos
xbuf2 vdd vss ib_buf2 in ip ck180 cml2cmos
xbuf3 vdd vss ib_buf3 qn qp ck270 cml2cmos
xbuf4 vdd vss ib_buf4 ip in div_in cml2cmos
xbuf5 vdd vss ib_buf5 qp qn dummy_out cml2cmos
xdiv vdd vss div_in fb_clk tspc16
cl0 ck0 0 50f
cl1 ck90 0 50f
cl2 ck180 0 50f
cl3 ck270 0 50f
cldummy dummy_out 0 3f

* start-up kick, 30 fc across the tank
ikick tank_p tank_n pulse(0 300u 100p 20p 20p 100p 1)

.options method=trap
.control
let bands = 8
let code = 0
while code < bands
  alterparam code = $&code
  alterparam vc = 0.3
  reset
  tran 4p 11n 0 4p
  let vd = v(tank_p) - v(tank_n)
  meas tran ta when vd=0 rise=1 td=6n
  meas tran tb when vd=0 rise=21 td=6n
  meas tran dmax max vd from=6n to=11n
  meas tran dmin min vd from=6n to=11n
  let f = 20/(tb - ta)
  let swing = dmax - dmin
  echo f_b{$&code}_lo = $&f
  echo swing_b{$&code}_lo = $&swing
  alterparam vc = 0.9
  reset
  tran 4p 11n 0 4p
  let vd = v(tank_p) - v(tank_n)
  meas tran ta when vd=0 rise=1 td=6n
  meas tran tb when vd=0 rise=21 td=6n
  meas tran dmax max vd from=6n to=11n
  meas tran dmin min vd from=6n to=11n
  let f = 20/(tb - ta)
  let swing = dmax - dmin
  echo f_b{$&code}_hi = $&f
  echo swing_b{$&code}_hi = $&swing
  let code = code + 1
end
.endc
.end
