* cm_cmp: 1 mv decisions each cycle, and kickback onto filtered inputs
.include header.spice
.include ../../../analog/cm_cmp.spice

.param period=6.4n
Vdd vdd 0 {vdd}
Vclk clks 0 pulse(0 {vdd} 1.01n 30p 30p 3.17n {period})
Rclk clks clk 100

* a: ideal inputs, sign flips at every clk fall
Vta ta 0 {vdd/2}
Vsa sa ta pulse(-1m 1m {1.3n+period/2} 20p 20p {period-20p} {2*period})
Xa vdd 0 clk sa ta hia cm_cmp
Cla hia 0 5f

* b: filtered inputs, sign flips every 16 cycles
Vtb tsrc 0 {vdd/2}
Rtb tsrc tb 42k
Ctb tb 0 1.5p
Vsb ssrc tsrc pulse(1m -1m {1n+period/2+16*period} 20p 20p {16*period-20p} {32*period})
Rsb ssrc sb 20k
Csb sb 0 1p
Xb vdd 0 clk sb tb hib cm_cmp
Clb hib 0 5f

.options method=trap
.control
tran 2p 420n 0 10p
let half = 3.2n
let wrong_a = 0
let cycle = 2
while cycle < 64
  let when = 1.01n + cycle * 6.4n + half
  meas tran out find v(hia) at=$&when
  let expect = 1 - (cycle % 2)
  let got = out > v(vdd)[0] / 2
  if got != expect
    let wrong_a = wrong_a + 1
  end
  let cycle = cycle + 1
end
echo "wrong_a = $&wrong_a"
let wrong_b = 0
let cycle = 12
while cycle < 64
  let phase = cycle % 32
  if phase > 11
    if phase < 16
      let when = 1.01n + cycle * 6.4n + half
      meas tran out find v(hib) at=$&when
      let got = out > v(vdd)[0] / 2
      if got != 1
        let wrong_b = wrong_b + 1
      end
    end
  end
  if phase > 27
    let when = 1.01n + cycle * 6.4n + half
    meas tran out find v(hib) at=$&when
    let got = out > v(vdd)[0] / 2
    if got != 0
      let wrong_b = wrong_b + 1
    end
  end
  let cycle = cycle + 1
end
echo "wrong_b = $&wrong_b"
let middle = v(vdd)[0] / 2
meas tran t_clk1 when v(clk)=$&middle rise=21
meas tran t_out1 when v(hia)=$&middle cross=1 from=$&t_clk1
meas tran t_clk2 when v(clk)=$&middle rise=22
meas tran t_out2 when v(hia)=$&middle cross=1 from=$&t_clk2
let delay1_ps = (t_out1 - t_clk1) * 1e12
let delay2_ps = (t_out2 - t_clk2) * 1e12
echo "delay1_ps = $&delay1_ps"
echo "delay2_ps = $&delay2_ps"
let kick = v(sb) - v(tb)
meas tran kick_pp pp kick from=60n to=100n
meas tran kick_avg avg kick from=60n to=100n
meas tran kick_avg_neg avg kick from=170n to=200n
meas tran kick_t_pp pp v(tb) from=60n to=100n
meas tran i_dd avg i(Vdd) from=100n to=400n
.endc
.end
