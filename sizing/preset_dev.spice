* preset levels, settling onto the loop filter and hold leakage
.include header.spice
.include ../../../analog/bias.spice
.include ../../../analog/preset.spice

Vdd vdd 0 {vdd}
Xbias vdd 0 0 ib_cp ib_pre ib_amp ib_dac ib_vco ib_div b0 b1 b2 b3 b4 b5 settle precharge ib_pc bias
Rcp ib_cp 0 40k
Ramp ib_amp 0 40k
Rdac ib_dac 0 40k
Rvco ib_vco 0 40k
Rdiv ib_div 0 40k
Rb0 b0 0 40k
Rb1 b1 0 40k
Rb2 b2 0 40k
Rb3 b3 0 40k
Rb4 b4 0 40k
Rb5 b5 0 40k

Vlo sel_lo 0 pwl(0 {vdd} 30u {vdd} 30.1n {vdd} 30.0001u 0)
Vhi sel_hi 0 pwl(0 0 30.01u 0 30.0101u {vdd} 60u {vdd} 60.0001u 0)
Vmid sel_mid 0 pwl(0 0 60.01u 0 60.0101u {vdd} 90u {vdd} 90.0001u 0)
Xpreset vdd 0 ib_pre vctrl sel_lo sel_mid sel_hi preset

* loop filter
C3 vctrl 0 0.2p
R3 vctrl vcp 20k
C2 vcp 0 0.6p
R1 vcp c1 9k
C1 c1 0 28p

.options method=trap
.control
tran 5n 120u
meas tran v_lo find v(vctrl) at=29.9u
meas tran v_hi find v(vctrl) at=59.9u
meas tran v_mid find v(vctrl) at=89.9u
meas tran v_end find v(vctrl) at=119.9u
meas tran v_hold0 find v(vctrl) at=95u
let level = v_hi - 1m
meas tran t_hi when v(vctrl)=$&level rise=1 from=30.01u
let level = v_mid + 1m
meas tran t_mid when v(vctrl)=$&level fall=1 from=60.01u
let settle_hi_us = (t_hi - 30.01u) * 1e6
let settle_mid_us = (t_mid - 60.01u) * 1e6
let dv = v_hi - v_lo
let mid_ratio = v_mid / v(vdd)[0]
let leak_na = (v_end - v_hold0) / 24.9u * 28.8p * 1e9
meas tran i_dd avg i(Vdd) from=80u to=89u
echo "settle_hi_us = $&settle_hi_us"
echo "settle_mid_us = $&settle_mid_us"
echo "dv = $&dv"
echo "mid_ratio = $&mid_ratio"
echo "leak_na = $&leak_na"
.endc
.end
