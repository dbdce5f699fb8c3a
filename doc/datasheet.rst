Mobiq datasheet
===============

Mobiq is a 5 GHz integer-N charge-pump PLL in IHP SG13G2 (1.2 V ``sg13_lv`` devices, rppd resistors and
cap_cmim capacitors). A complementary cross-coupled LC VCO with a fixed PMOS top source and a CMFB-driven
NMOS foot runs at 4.90 to 5.10 GHz, and a CML divide-by-2 on the tank gives four 2.5 GHz phases through
CML-to-CMOS buffers. The feedback path is a third buffer on I and a TSPC divide-by-16, so N is 32 and the
reference is 153.1 to 159.4 MHz (156.25 MHz nominal). A replica half-circuit scaled down by 8 is held at the
setpoint ``vset`` by the CMFB amplifier, whose output also drives the core's foot, and a clocked comparator
tells the logic whether the sensed tank common mode is above ``vtarget``.

Every figure below is from the schematic (no layout is drawn yet) and names the run that made it. No figure
comes from the model, which is not built yet. Random jitter and phase noise are not given, because the model
that estimates them is not built.

Top-level ports
---------------

The top level is ``pll`` in ``analog/pll.spice``.

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Meaning
   * - vdd, vss
     - supply
     - 1.2 V within 5 %
   * - ref
     - in
     - 156.25 MHz reference, rail to rail
   * - pd
     - in
     - power-down of every bias output, active high
   * - cp_en
     - in
     - pump enable
   * - b0, b1, b2
     - in
     - band code, b2 the MSB, 0 = fewest capacitors = highest band
   * - icp0 to icp3
     - in
     - pump current code, Icp = 11 uA x (code + 10) nominal
   * - c0 to c4
     - in
     - common-mode setpoint code, c4 the MSB
   * - sel_lo, sel_mid, sel_hi
     - in
     - ``vctrl`` preset to 0.526 x vdd and to that level less and plus half of ib x rppd
   * - ck0, ck90, ck180, ck270
     - out
     - four 2.5 GHz phases, rail to rail, each into 50 fF
   * - fb_clk
     - out
     - divided clock, 156.25 MHz in lock
   * - cm_hi
     - out
     - sensed tank common mode above ``vtarget``, decided on each ``ref`` rise
   * - vctrl
     - inout
     - tuning voltage, brought out for the benches

Closed loop
-----------

The loop bench (``bench/loop.py``) in the CI run of ``signoff run signoff/mobiq.toml`` picks the band, the
common-mode code, the pump code and the lock voltage at each corner, then runs the whole transistor deck
for 1 us from a reference step at 4 ps steps (50 a VCO cycle).

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - tt
     - ss
     - ff
   * - Phase error, last 16 reference cycles
     - at most 25
     - 11.8 ps
     - 22.2 ps
     - 8.7 ps
   * - Reference step
     - at least 300
     - 335.1 ps
     - 339.3 ps
     - 333.9 ps
   * - Supply power, locked
     - at most 35 at tt
     - 8.92 mW
     - 7.73 mW
     - 9.98 mW
   * - Band
     - 
     - 3
     - 3
     - 2
   * - Common-mode code
     - 
     - 15
     - 7
     - 22
   * - Pump code
     - 
     - 5
     - 5
     - 6
   * - Wall time
     - 
     - 5101 s
     - 4576 s
     - 5106 s

Oscillator
----------

Band edges at vctrl 0.3 and 0.9 V, in GHz, from the vco bench in the CI run of ``signoff run signoff/mobiq.toml``
at the tt trim code 15. The bench loads the divide-by-2 with all six buffers, 50 fF on each phase and the
divide-by-16.

.. list-table::
   :header-rows: 1

   * - Band
     - tt
     - ss
     - ff
   * - 0
     - 5.315 to 5.121
     - 5.439 to 5.234
     - 5.213 to 5.026
   * - 1
     - 5.233 to 5.046
     - 5.342 to 5.145
     - 5.144 to 4.963
   * - 2
     - 5.153 to 4.972
     - 5.247 to 5.058
     - 5.077 to 4.901
   * - 3
     - 5.077 to 4.903
     - 5.157 to 4.975
     - 5.012 to 4.842
   * - 4
     - 5.002 to 4.833
     - 5.069 to 4.893
     - 4.949 to 4.784
   * - 5
     - 4.932 to 4.769
     - 4.986 to 4.817
     - 4.889 to 4.729
   * - 6
     - 4.863 to 4.705
     - 4.905 to 4.741
     - 4.830 to 4.674
   * - 7
     - 4.797 to 4.644
     - 4.828 to 4.670
     - 4.774 to 4.622
   * - least overlap
     - 57.0 %
     - 51.2 %
     - 62.8 %

The tank swings 1.20 to 1.38 V peak-to-peak differential at tt and 1.08 to 1.34 V at ss in the same runs.
KVCO between the preset levels in the chosen band is -330 MHz/V at tt, -331 MHz/V at ss, -329 MHz/V at ff,
from the loop bench's calibration runs. The sensed tank common mode rises 7.2 mV a code (2.36 times the
3.06 mV step of ``vset``) and monotonically over all 32 codes at tt (``make cm-sweep``), and code 15 leaves
it 3.6 mV below ``vtarget``. At ss the slope is 2.06 with code 7, and at ff 1.63 with code 21. The plan asks
the stack from foot to top source to fit 1.14 V at ss with 60 mV to spare, and by ``sizing/vco_headroom.py``
it needs 1.147 V at DC, which stays open.

Control logic
-------------

``rtl/mobiq_ctrl.sv`` runs on ``clk_ref`` with an asynchronous active-low reset. A Gray-coded count of
``fb_clk`` crosses into that domain through a two-stage synchroniser. After reset and a 1 us bias and VCO
start it trims the common mode at band 3, searches the band with ``vctrl`` at ``sel_mid``, trims the common
mode again in the chosen band, trims the loop gain, closes the loop and watches lock. Each step has a
watchdog and a fail flag.

.. list-table::
   :header-rows: 1

   * - Address
     - Register
     - Fields (reset value)
   * - 0
     - CTRL
     - [0] enable, [1] start (write 1, reads 0), [2] auto-recalibrate, [3] manual band, [4] manual cm code,
       [5] manual icp code (all 0)
   * - 1
     - BAND
     - [2:0] band in use; a write sets the manual band (3)
   * - 2
     - CMCODE
     - [4:0] cm code in use; a write sets the manual code (16). [6:5] trim step wait, 32 << field reference
       cycles (2, so 128)
   * - 3
     - ICP
     - [3:0] pump code in use; a write sets the manual code (5). [5:4] preset settling wait, 256 << field
       cycles (2, so 1024)
   * - 4
     - STATUS
     - busy, done, lock, lol (cleared by writing 1), band_fail, cm_fail, gain_fail, timeout (bits 0 to 7)
   * - 5
     - LOCKCFG
     - [5:0] loop-gain target in eighths of a count at a 1024-cycle window, scaled with the window (46, so
       368); [7:6] windows to qualify lock, 4 << field (2, so 16)
   * - 6
     - WINDOWS
     - [1:0] band search count, 64 << field (256); [3:2] bracketing count, 512 << field (2048); [5:4] gain
       count, 256 << field (1024); [7:6] lock window, 16 << field (64)
   * - 7
     - ID
     - 0x51

The common-mode trim is a 5-step successive approximation on ``cm_hi`` with a final half-LSB step, each
step waiting 128 reference cycles, five time constants of the ``vset`` filter. The band search is a 3-bit
successive approximation over 256 cycles, and the two bands that bracket the target are then counted over
2048 cycles each and the nearer is kept. band_fail is set when the kept band's count misses the target by
more than half the step that the two counts measure, plus one count. The loop-gain trim counts at
``sel_lo`` and ``sel_hi`` over 1024 cycles each and keeps the ``icp`` code whose (code + 10) x difference is
nearest the target. Lock is the accumulated difference of ``fb_clk`` and reference counts staying within one
count for 16 windows of 64 cycles. Once locked, the sum leaving one count sets ``lol``; before lock, the sum
reaching three sets it. With auto-recalibrate the sequence then restarts at the band search, and without it
the sum is cleared and lock requalifies.

The logic bench (``bench/logic.py``, cocotb on Verilator around the cycle plant ``model/plant.py``) runs 22
cases with 221 checks and no failure, and the Icarus reset test finds no unknown output
(``signoff sim signoff/mobiq.toml logic --corner tt``). Cold start to lock takes 87.1 us in the plant with
the default windows, and 28.1 us with the shortest, against the 20 us stretch row.

Blocks
------

The block figures come from each cell's own testbench in ``bench/`` and sizing scripts in ``sizing/``, run
once at each corner outside CI.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
     - Run
   * - ib_cp times a 9 kohm rppd, -40 / 27 / 105 C at the corner's process
     - 90.3 / 89.8 / 90.3 mV
     - 95.6 / 94.5 / 93.7 mV
     - 85.0 / 85.4 / 87.6 mV
     - ``bench/bias_dev.spice``
   * - Pump current at code 5, up / down, vcp 0.6 V
     - 161.6 / 161.1 uA
     - 151.6 / 152.1 uA
     - 176.3 / 174.5 uA
     - ``bench/cp_dev.py``
   * - Up/down mismatch at code 5, vcp 0.3 to 0.9 V
     - 3.6 %
     - 3.4 %
     - 4.8 %
     - ``bench/cp_dev.py``
   * - Shortest up / down pulse, aligned inputs
     - 143 / 172 ps
     - 186 / 226 ps
     - 111 / 130 ps
     - ``bench/pfd_dev.py``
   * - Net pump charge a cycle at zero phase error
     - -1.44 fC
     - -1.03 fC
     - -2.37 fC
     - ``bench/cp_lock.py``
   * - Preset lo / mid / hi
     - 0.456 / 0.631 / 0.809 V
     - 0.418 / 0.598 / 0.779 V
     - 0.497 / 0.665 / 0.839 V
     - ``bench/preset_dev.spice``
   * - cm_dac step (first design, 6 mV a code)
     - 5.97 mV
     - 6.10 mV
     - 5.82 mV
     - ``bench/cm_dac_dev.spice``
   * - Comparator delay at 1 mV overdrive
     - 327 / 477 ps
     - 497 / 691 ps
     - 223 / 336 ps
     - ``bench/cm_cmp_dev.spice``
   * - Divide-by-2 supply current
     - 1.15 mA
     - 0.74 mA
     - 1.42 mA
     - ``sizing/div_bench.py``
   * - I to Q at the divider outputs, no mismatch
     - 89.94 deg
     - 89.95 deg
     - 89.96 deg
     - ``sizing/div_bench.py``
   * - Buffer delay / duty cycle into 50 fF
     - 126 ps / 50.0 %
     - 141 ps / 53.9 %
     - 117 ps / 47.3 %
     - ``sizing/div_bench.py``
   * - Buffer supply pushing, static
     - -32 ps/V
     - -61 ps/V
     - -15 ps/V
     - ``sizing/div_bench.py``

The cm_dac step was halved to 3 mV after these runs, and the comparator's 3-sigma offset is 11.2 mV in 30
mismatch samples at tt (``sizing/bias_cmp_offset.py``).
