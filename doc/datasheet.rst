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

LOOP_TABLE

Oscillator
----------

VCO_TABLE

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
