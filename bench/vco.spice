vco tuning range, every band at vctrl 0.3 and 0.9 v, read once settled
.include ../analog/pll.spice
* the buffers' fronts alone; the cells that the deck instantiates come from signoff
.include ../analog/cml2cmos.spice

* supplies and bias
vdd vdd 0 {vdd}
vpd pd 0 0
xbias vdd 0 pd ib_cp ib_pre ib_amp ib_dac ib_vco ib_div ib_buf0 ib_buf1 ib_buf2 ib_buf3 ib_buf4 ib_buf5 settle precharge ib_pc bias
rcp ib_cp 0 10k
rpre ib_pre 0 10k

* oscillator and common-mode loop at code 16, the tt trim within a code, with the buffers' fronts
* as the divider's load (all that it sees of the buffers)
xclk vdd vdd 0 vctrl b0 b1 b2 c0 c1 c2 c3 c4 ib_vco ib_amp ib_dac ib_div ip in qp qn vsense vtarget settle precharge ib_pc oscillator
xfronts vdd 0 ib_buf0 ib_buf1 ib_buf2 ib_buf3 ib_buf4 ib_buf5 ip in qp qn buffer_inputs
vc0 c0 0 0
vc1 c1 0 0
vc2 c2 0 0
vc3 c3 0 0
vc4 c4 0 {vdd}

* band and vctrl, switched by the control section while the oscillator runs
vb0 b0 0 0
vb1 b1 0 0
vb2 b2 0 0
vctrl vctrl 0 0.3

* start-up kick, 10 fc into one side
ikick 0 xclk.tank_p pulse(0 200u 0.1n 10p 10p 50p 1)

* one running oscillator for all sixteen readings
* the bands are visited in gray order at 0.3 v and again at 0.9 v, so each change switches one bit,
* and the vctrl step is made together with the return from band 4 to band 0, the slowest change.
* a bit turned off waits longer, since its capacitor's floating node settles through 20 kohm.
* spans are measured from trig to targ, because an absolute time past 100 ns keeps only 0.1 ps in
* a measure's seven digits.
.options method=trap
.control
save v(xclk.tank_p) v(xclk.tank_n) v(vdd)
compose order values 0 1 3 2 6 7 5 4 0 1 3 2 6 7 5 4
compose settle values 56n 3n 4n 3n 5n 3n 5n 3n 16n 3n 4n 3n 5n 3n 5n 3n
let readings = 16
let k = 0
let changed = 0
while k lt readings
  let code = order[k]

  * wait, then time the last cycles before the window
  let start = changed + settle[k]
  let probe = start - 1.2n
  stop when time > $&start
  if k eq 0
    tran 4p 400n 0 4p
  else
    resume
  end
  delete all
  let vd = v(xclk.tank_p) - v(xclk.tank_n)
  meas tran before trig vd val=0 rise=1 td=$&probe targ vd val=0 rise=5 td=$&probe
  let finish = start + 29.5 * before / 4

  * reading window, stopped half a cycle after its 29th rising crossing is due
  stop when time > $&finish
  resume
  delete all
  let vd = v(xclk.tank_p) - v(xclk.tank_n)
  meas tran first trig vd val=0 rise=1 td=$&start targ vd val=0 rise=15 td=$&start
  meas tran second trig vd val=0 rise=15 td=$&start targ vd val=0 rise=29 td=$&start
  let f = 28 / (first + second)
  let drift = 14 / second - 14 / first
  if k lt readings / 2
    meas tran ta when vd=0 rise=1 td=$&start
    meas tran tb when vd=0 rise=29 td=$&start
    meas tran dmax max vd from=$&ta to=$&tb
    meas tran dmin min vd from=$&ta to=$&tb
    let swing = dmax - dmin
    echo f_b{$&code}_lo = $&f
    echo drift_b{$&code}_lo = $&drift
    echo swing_b{$&code}_lo = $&swing
  else
    echo f_b{$&code}_hi = $&f
    echo drift_b{$&code}_hi = $&drift
  end

  * next band, and vctrl to 0.9 v halfway
  let k = k + 1
  if k lt readings
    let changed = time[length(time) - 1]
    let high = v(vdd)[length(time) - 1]
    let next = order[k]
    let bit0 = high * (next - 2 * floor(next / 2))
    let bit1 = high * (floor(next / 2) - 2 * floor(next / 4))
    let bit2 = high * floor(next / 4)
    alter vb0 dc = $&bit0
    alter vb1 dc = $&bit1
    alter vb2 dc = $&bit2
    if k eq readings / 2
      alter vctrl dc = 0.9
    end
  end
end
.endc
.end
