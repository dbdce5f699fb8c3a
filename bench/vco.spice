vco tuning range, every band at vctrl 0.3 and 0.9 v, read once settled
.include ../analog/pll.spice

.param code=0

* supplies and bias
vdd vdd 0 {vdd}
vpd pd 0 0
xbias vdd 0 pd ib_cp ib_pre ib_amp ib_dac ib_vco ib_div ib_buf0 ib_buf1 ib_buf2 ib_buf3 ib_buf4 ib_buf5 bias
rcp ib_cp 0 10k
rpre ib_pre 0 10k

* oscillator, common-mode loop, buffers and divider at code 16, the tt trim within a code
xclk vdd 0 vctrl b0 b1 b2 c0 c1 c2 c3 c4 ib_vco ib_amp ib_dac ib_div
+ ib_buf0 ib_buf1 ib_buf2 ib_buf3 ib_buf4 ib_buf5 ck0 ck90 ck180 ck270 fb_clk vsense vtarget clockgen
cl0 ck0 0 50f
cl1 ck90 0 50f
cl2 ck180 0 50f
cl3 ck270 0 50f
vc0 c0 0 0
vc1 c1 0 0
vc2 c2 0 0
vc3 c3 0 0
vc4 c4 0 {vdd}

* band, and vctrl stepped from 0.3 to 0.9 v once the first reading is taken
vb0 b0 0 {vdd*(code-2*floor(code/2))}
vb1 b1 0 {vdd*(floor(code/2)-2*floor(code/4))}
vb2 b2 0 {vdd*floor(code/4)}
vctrl vctrl 0 pwl(0 0.3 62.5n 0.3 62.7n 0.9 1 0.9)

* start-up kick, 10 fc into one side
ikick 0 xclk.tank_p pulse(0 200u 0.1n 10p 10p 50p 1)

* readings start 56 ns after start-up, where the tank common mode has settled and the
* frequency is within about 0.8 mhz of its final value at tt (schematic), and 13.5 ns after
* the vctrl step; each window counts 28 cycles, and the difference of its halves is the drift
.options method=trap
.control
let bands = 8
let code = 0
while code < bands
  alterparam code = $&code
  reset
  tran 4p 82.5n 0 4p
  let vd = v(xclk.tank_p) - v(xclk.tank_n)
  meas tran ta when vd=0 rise=1 td=56n
  meas tran tm when vd=0 rise=15 td=56n
  meas tran tb when vd=0 rise=29 td=56n
  meas tran dmax max vd from=56n to=62n
  meas tran dmin min vd from=56n to=62n
  let f = 28/(tb - ta)
  let drift = 14/(tb - tm) - 14/(tm - ta)
  let swing = dmax - dmin
  echo f_b{$&code}_lo = $&f
  echo drift_b{$&code}_lo = $&drift
  echo swing_b{$&code}_lo = $&swing
  meas tran tc when vd=0 rise=1 td=76n
  meas tran tn when vd=0 rise=15 td=76n
  meas tran tq when vd=0 rise=29 td=76n
  let f = 28/(tq - tc)
  let drift = 14/(tq - tn) - 14/(tn - tc)
  echo f_b{$&code}_hi = $&f
  echo drift_b{$&code}_hi = $&drift
  let code = code + 1
end
.endc
.end
