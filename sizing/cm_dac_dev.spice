* cm_dac code table and lsb
.include header.spice
.include ../../../analog/bias.spice
.include ../../../analog/cm_dac.spice

Vdd vdd 0 {vdd}
Xbias vdd 0 0 ib_cp ib_pre ib_amp ib_dac ib_vco ib_div b0 b1 b2 b3 b4 b5 settle precharge ib_pc bias
Rcp ib_cp 0 40k
Rpre ib_pre 0 40k
Ramp ib_amp 0 40k
Rvco ib_vco 0 40k
Rdiv ib_div 0 40k
Rb0 b0 0 40k
Rb1 b1 0 40k
Rb2 b2 0 40k
Rb3 b3 0 40k
Rb4 b4 0 40k
Rb5 b5 0 40k

* binary count, one code a microsecond
V0 c0 0 pulse(0 {vdd} 1u 50p 50p 0.99995u 2u)
V1 c1 0 pulse(0 {vdd} 2u 50p 50p 1.99995u 4u)
V2 c2 0 pulse(0 {vdd} 4u 50p 50p 3.99995u 8u)
V3 c3 0 pulse(0 {vdd} 8u 50p 50p 7.99995u 16u)
V4 c4 0 pulse(0 {vdd} 16u 50p 50p 15.99995u 32u)
Xdac vdd 0 ib_dac c0 c1 c2 c3 c4 vset vtarget settle precharge ib_pc cm_dac

.options method=trap
.control
tran 2n 32u
let offset = v(vset) - v(vtarget)
let lowest = 1
let highest = -1
let previous = 0
let first = 0
let code = 0
while code < 32
  let when = code * 1u + 0.99u
  meas tran value find offset at=$&when
  let mv = value * 1000
  echo "code_$&code = $&mv"
  if code = 0
    let first = value
  else
    let step = value - previous
    if step < lowest
      let lowest = step
    end
    if step > highest
      let highest = step
    end
  end
  if code = 16
    echo "offset_at_16 = $&value"
  end
  let previous = value
  let code = code + 1
end
let lsb = (previous - first) / 31
echo "lsb = $&lsb"
echo "step_min = $&lowest"
echo "step_max = $&highest"
echo "vset_at_0 = $&first"
echo "vset_at_31 = $&previous"
meas tran vtarget find v(vtarget) at=31.99u
meas tran v16 find offset at=16.99u
let below = v16 - lsb / 10
let above = v16 + lsb / 10
meas tran t_below when offset=$&below cross=last from=16u to=16.99u
meas tran t_above when offset=$&above cross=last from=16u to=16.99u
let t_settle = max(t_below, t_above)
let settle_ns = (t_settle - 16u) * 1e9
echo "settle_15_to_16_ns = $&settle_ns"
meas tran i_dd avg i(Vdd) from=0.5u to=0.99u
.endc
.end
