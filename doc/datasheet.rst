Mobiq datasheet
===============

Mobiq is a 5 GHz integer-N charge-pump PLL in IHP SG13G2 (1.2 V ``sg13_lv`` devices, rppd resistors and
cap_cmim capacitors). A complementary cross-coupled LC VCO with a fixed PMOS top source and a CMFB-driven
NMOS foot runs at 4.90 to 5.10 GHz, and a CML divide-by-2 on the tank gives four 2.5 GHz phases through
CML-to-CMOS buffers. The feedback path is a third buffer on I and a TSPC divide-by-16, so N is 32 and the
reference is 153.1 to 159.4 MHz (156.25 MHz nominal). A replica half-circuit scaled down by 8 is held at the
setpoint ``vset`` by the CMFB amplifier, whose output also drives the core's foot, and a clocked comparator
tells the logic whether the sensed tank common mode is above ``vtarget``.

The loop's benches simulate lcvco as its drawn block's extraction (``make layout``) and every other cell as
its schematic. A figure from those benches says "extracted lcvco"; one from the model says so and was fed
by such runs; the figures of the Blocks section come from the cells' schematics. Each figure names the
run that made it. Random jitter is always an estimate from the model. The coil, a pi model outside the
drawn block, is 1.08 nH with a Q of 11 at 5 GHz, not the plan's 1.2 nH, so that the band plan covers
4.90 to 5.10 GHz at every corner with the extracted tank (design notes, "Band plan on the extracted
lcvco").

Block diagram
-------------

::

   ref ──► pfd ──► cp ──► lf ──vctrl──► lcvco ─────────────────────────► 4 × cml2cmos ──► ck0 ck90 ck180 ck270
             ▲                 ▲           │ tank ─ coil
             │               preset        │ i±, q± ─► cml2cmos (feedback) + cml2cmos (dummy on q±)
             └───────── tspc16 ◄───────────┘
     bias ──► currents to cp, preset, cmfb, cm_dac, lcvco, buffers
     cm_dac ─vset─► cmfb ─vctl─► lcvco foot        lcvco ─vsense─► cm_cmp ─cm_hi─► logic
     pfd ─late─► logic (up or dn still high at the end of the phase window)

Start-up sequence
-----------------

After ``rst_n`` rises and CTRL's enable and start bits are written together, the logic runs these steps on
``clk_ref``, each with its own watchdog; a manual band, cm code or pump code skips its trim. A failed step sets its flag in STATUS and stops with the preset at ``sel_mid`` and the
pump off. The cycle counts are the register defaults.

.. list-table::
   :header-rows: 1

   * - Step (state)
     - Action
     - Reference cycles
   * - start (S_START)
     - ``pd`` released at the top cm code (31), bias and oscillator start with the bias filters bypassed,
       pump off; a time-out unless 32 ``fb_clk`` edges arrive in its last 64 cycles
     - 256 (1.64 us)
   * - common-mode trim (S_CM)
     - 5-step successive approximation of the cm code on ``cm_hi`` at band 3, from code 16
     - 256 for the first step, 128 a step after
   * - preset (S_PRESET)
     - ``vctrl`` preset to ``sel_mid`` settles onto the filter
     - 1024
   * - band search (S_BAND_SA, S_BAND_PAIR)
     - 3-bit successive approximation on the ``fb_clk`` count, then the two bracketing bands counted and the
       nearer kept
     - 256 a step, 2048 a band
   * - common-mode trim in the band (S_FINE, S_CM, S_CM_HALF, S_CM_CONFIRM)
     - the cm trim again in the chosen band, then the half-LSB step, then the kept code confirmed at the
       code below (at least five of eight reads low) and the code above (at least five of eight high)
     - 256 for the first step, 128 a step after, 18 for the half step, 136 a neighbour
   * - loop-gain trim (S_GAIN, S_GAIN_COUNT, S_GAIN_PICK)
     - counts at ``sel_lo`` and ``sel_hi``, each after the preset's settling, and the ``icp`` code by the
       (code + 10) rule
     - 1024 a level
   * - close (S_RETURN)
     - back to ``sel_mid``, then the preset off and ``cp_en`` high
     - preset settling
   * - lock (S_LOCK)
     - lock qualifies over 16 windows of 64 cycles and is then watched; ``lol`` as below
     - 1024 to qualify

Start from power-down
~~~~~~~~~~~~~~~~~~~~~

While ``pd`` is high every bias output is off. When the logic releases it, a kick in ``bias`` pulls the
mirror gates down until a sense mirror sees about a fifth of the core's current, and the core settles the
rest, within 1 % about 0.4 to 0.6 us after ``pd`` falls. Two timers in ``bias``, each a flat 0.5 uA
charging a capacitor from power-down, drive ``settle`` (about 1.1 us at tt) and ``precharge`` (about 0.5 us).
While ``settle`` is high a switch bypasses the 100 kohm resistor of each bias filter in ``vco_core``,
``cmfb`` and ``cm_dac``, so the filters follow the bias at once and keep their full filtering once running.
While ``precharge`` is high ``ib_pc`` carries ten times ``cm_dac``'s reference into a tenth of its sections'
loads, so ``vtarget`` and ``vset`` sit near their code-16 levels before the 80-unit mirrors have charged;
``vset`` then rises to the start code's level inside the step. Both signals are low in every running deck,
where none of these devices conducts.

The start runs at the top cm code because the DC-coupled divide-by-2 takes the tank's common mode as its
clock pairs' gate level: at code 16 that level sits 60 mV under ``vtarget`` at ss and -40 C, and the
divider does not divide there, while at code 31 it sits above ``vtarget``, or 2 mV under it at that
crossing (the startup bench's start runs at each corner before the change, and scratch runs of its deck
at code 31, extracted lcvco), until the trim moves it; at that crossing tspc16 still misses cycles
(below). The trim then starts from code 16 ("Control logic").

The startup bench (``bench/startup.py``) ramps the supply with ``pd`` high, releases ``pd`` with band 3, cm
code 31 and ``vctrl`` at the preset's middle level, starts the tank from a seeded white noise current of
1 uA rms, counts ``fb_clk`` edges in the start step's last 64 cycles and, in a run of the bias and
``cm_dac`` alone with the code stepping to 16 as the start step ends, reads ``vtarget`` and ``vset`` at the
common-mode trim's first reading, 512 cycles after ``pd`` falls, against their settled values. At ss and ff it also runs the crossing with the other temperature. The
figures below come from the clean-clone CI run of commit cba1166 (run X), the edges and the start on the
extracted lcvco and the references from the bias and cm_dac schematics alone; the start step is the
logic's 256 cycles.

.. list-table::
   :header-rows: 1

   * - Case
     - ``fb_clk`` edges in the last 64 cycles
     - Tank at 0.4 V of swing after ``pd`` falls
     - ``vtarget``, ``vset`` from settled at the first trim reading
   * - tt, 1.2 V, 27 C
     - 63
     - 238 ns
     - +0.033, +0.035 mV
   * - ss, 1.14 V, 105 C
     - 64
     - 366 ns
     - +0.079, +0.103 mV
   * - ss, 1.14 V, -40 C (crossing)
     - fails: tspc16 misses cycles, which the deck's 20 ps step does not show
     - 278 ns
     - +0.029, +0.058 mV
   * - ff, 1.26 V, -40 C
     - 62
     - 159 ns
     - +0.057, +0.060 mV
   * - ff, 1.26 V, 105 C (crossing)
     - 61
     - 248 ns
     - -0.006, -0.006 mV

At the slow-cold crossing the PLL does not lock. The sensed common mode at code 31 stays under the
comparator's trip point, so the trim ends at the top code and sets ``cm_fail``, and tspc16 misses cycles
even with the common mode at ``vtarget``, because the feedback buffer's output stops short of vss
(scratch runs on the extracted lcvco with the other cells' schematics; design notes, "Lock at the
slow-cold crossing"). That is open in ``signoff/pending`` (``cm-range-slow-cold``).

Specification
-------------

Every row of mobiq's sign-off (``signoff/mobiq.toml`` and the locked limits it includes) with its figure at
each corner, where it comes from and whether it is met. Where a corner holds several values (the three
lock points of the loop model, the ten mismatch seeds), the table gives their range. The table is
written by ``doc/spec_table.py`` from a sign-off run's ``values.csv`` and names that run; rows that the run
did not print read "not run". The sections below give each block's figures and the runs that made them.

.. include:: spec_table.rst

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
   * - late
     - out
     - ``up`` or ``dn`` still high at the end of the phase window after a ``ref`` rise, held to the next
       window's end
   * - vctrl
     - inout
     - tuning voltage, brought out for the benches

Closed loop
-----------

The loop bench (``bench/loop.py``) picks the band, the common-mode code, the pump code and the lock voltage
at each corner in one running oscillator of its own (three band steps, the bracketing pair and one reading
near the lock point, after the common-mode trim at ss and ff), then makes the split run, since the whole transistor loop takes
over 30 minutes a corner. The whole deck starts with the pump off at the lock voltage and its tank at the common mode that the
calibration read, and once its
oscillator has settled the reference is moved to lead the feedback edge by the step and the pump is
enabled. It runs on at 4 ps steps (50 a VCO cycle) for the first ten reference cycles, which give the
feedback count, the correction and the power. The settling run repeats the step with the bias, detector,
pump, filter and preset on transistors and the oscillator and dividers behavioural: a phase integrator
with the tuning gain read in the whole deck's ten cycles and the bend of the calibration's curve, anchored
at the whole deck's pre-run frequency, with the varactors' measured capacitance on ``vctrl`` and a feedback
clock with the whole deck's 20 to 80 % rise time. It runs 1 us after enabling at 10 ps steps and gives the
phase error, the step, the locked phase and the model comparison. The loop model's phase-error trajectory
for the same step, from the pump, oscillator and filter measured at the corner, is compared with the
settling run. The figures below are from the clean-clone CI run of commit e45b9dd (extracted lcvco, the
other cells schematic).

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - tt
     - ss
     - ff
   * - Phase error, last 16 reference cycles (settling run)
     - at most 25 ps
     - 1.52 ps
     - 1.01 ps
     - 0.716 ps
   * - Reference step (settling run)
     - at least 300 ps
     - 339.3 ps
     - 340.0 ps
     - 338.2 ps
   * - Feedback edges in the first ten cycles (whole deck)
     - exactly 10
     - 10
     - 10
     - 10
   * - Phase offset removed in the first ten cycles (whole deck)
     - at least 20 %
     - 61.7 %
     - 54.0 %
     - 58.7 %
   * - Model against transistors, step response (settling run)
     - at most 20 %
     - 10.8 %
     - 14.8 %
     - 6.4 %
   * - Settling run against the whole deck, first ten cycles
     -
     - 0.30 %
     - 1.49 %
     - 5.48 %
   * - Locked phase offset (settling run)
     -
     - 1.28 ps
     - -0.61 ps
     - 0.60 ps
   * - Supply power, locked (whole deck)
     - at most 35 mW at tt
     - 10.8 mW
     - 8.39 mW
     - 12.4 mW
   * - Band, common-mode code, pump code
     -
     - 4, 17, 8
     - 4, 22, 8
     - 3, 15, 8
   * - Lock vctrl, KVCO at lock from settled readings
     -
     - 0.656 V, -283 MHz/V
     - 0.691 V, -273 MHz/V
     - 0.719 V, -274 MHz/V
   * - KVCO in the running loop (whole deck)
     -
     - -329 MHz/V
     - -308 MHz/V
     - -323 MHz/V
   * - Feedback clock rise, 20 to 80 % (whole deck)
     -
     - 21.8 ps
     - 29.6 ps
     - 16.6 ps
   * - Loop bench wall time in CI's parallel run, and CPU time
     - 15 minutes sought
     - 902 s, 817 s
     - 912 s, 820 s
     - 910 s, 810 s

The pump's enable now steers both currents into the dummy branch with every mirror biased, so the first
correction after enabling has the right sign at every corner.

Oscillator
----------

The vco bench reads every band at ``vctrl`` 0.3 and 0.9 V once the oscillator has settled, with the six
buffers' fronts (bias, pre-amplifier and AC coupling) as the divider's load, on the extracted lcvco with the
1.08 nH coil. It reads all sixteen settings in one running oscillator, from 56 ns after start-up and 3 to
16 ns after each change. The table is from the clean-clone CI run of commit 60be416 (extracted lcvco).

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - tt
     - ss
     - ff
   * - Lowest frequency, band 7 at 0.9 V
     - at most 4.90 GHz
     - 4.778 GHz
     - 4.763 GHz
     - 4.768 GHz
   * - Highest frequency, band 0 at 0.3 V
     - at least 5.10 GHz
     - 5.349 GHz
     - 5.403 GHz
     - 5.270 GHz
   * - Least overlap of neighbouring bands
     - at least 20 %
     - 54.5 %
     - 47.0 %
     - 61.9 %
   * - Largest drift across a reading window
     - at most 1 MHz
     - 0.36 MHz
     - 0.35 MHz
     - 0.23 MHz

``vtarget`` and ``vset`` are the bias's temperature-flat current through rppd to ``vss``, each filtered by
two RC sections, and ``vset`` rises 5.2 mV a code. An unselected code unit is steered to ``vdd``, so that
a code step leaves ``vtarget`` within 0.33 mV at the trim's next reading, where switching the units off
and on left it 2.5 to 9.7 mV off at ss (scratch runs of the startup bench's reference deck, schematic). The cmfb bench senses the oscillating tank at codes 0, 8,
16, 24 and 31, then runs the logic's trim search through the comparator. On the extracted lcvco the sensed
common mode rises at least 0.82, 0.55 and 0.93 of the ``vset`` step at tt, ss and ff, and the trim leaves
10.5, 8.3 and 17.9 mV from ``vtarget`` at codes 17, 19 and 15, most of it the comparator's systematic
offset. With 20 mVpp at 20 MHz on ``vdd`` the VCO pushes 82.4, 57.4 and 106.4 MHz/V, against the 24 MHz/V
of the plan's budget, and the tank common mode moves 0.11 to 0.15 V per volt (cmfb bench in the
clean-clone CI run of commit 60be416, extracted lcvco). The stack from foot to top source
needs 1.133 V at ss
by ``sizing/vco_headroom.py``, 7 mV under the supply, where the plan keeps 60 mV.

Output and feedback paths
-------------------------

tspc16 is retimed in a cascade back onto its input, so the feedback edge comes one clock-to-Q after a
``div_in`` edge. Its least setup or hold slack from -40 to 105 C is 87.7, 92.1 and 64.4 ps at tt, ss and
ff, and its first stage divides 3.1 GHz at every corner (tspc16 bench). The buffers have long bias and tail
devices and an AC-coupled converter input. Under the kit's mismatch, fixed seeds 1 to 10 at tt give
0.98 to 14.22 degrees of quadrature error at the serializer gates' threshold on the extracted lcvco, read
over 60 to 70 ns once the output path has settled, with a standard deviation of 6.13 degrees over the 40
spacings (div2 bench and ``make quadrature-spread`` in the clean-clone CI run of commit e45b9dd), against
2 degrees. The output path
pushes 178.6, 849.6 and 132.1 ps/V at tt, ss and ff (fit residual 0.115, 0.510 and 0.085 ps, second
harmonic 1.9, 12.0 and 1.1 % of the fundamental), each phase timed from the tank's own crossing in the
oscillator's pushing run with the whole clockgen, and the feedback edge 336, 472 and 229 ps/V (model bench
in the same run, extracted lcvco; the feedback deck's doubled divider bias is an open item). In the same
pushing run the phases' lowest level at the serializer's gates is -1.2, 38.6 and -1.0 % of their rail
above ``vss`` and their highest -1.9, -1.4 and -1.4 % below it, so at ss the phases stop 0.437 V above
``vss`` (own row ``phase_low``, not met), with the drawn phases' wiring and the divider's tails in deep
triode as causes (design review, ER2). The feedback path's deck clocks the
whole lcvco's tank, its core off, with a sine on a fixed common mode, from a quiet supply.

Pump path
---------

The pump bench runs the PFD, pump and filter at lock over ``vctrl`` 0.3 to 0.9 V, the pump enable with the
PFD idle, the phase window, and the spur with KVCO from a short oscillator run on the extracted lcvco
(clean-clone CI run of commit 60be416; its other decks hold no lcvco). At each of five ``vctrl`` points one run holds the detector at its
zero-charge phase for 6 locked reference cycles and then the phase window's 8 cycles, whose first two
are locked, and the ripple is read over those two. Over the five points the window's cycles hold 15
locked cycles, 5 with the reference 1.2 ns ahead, 5 with the feedback 1.2 ns ahead and 5 with a 0.8 ns
slip, and the late cycles are counted in each.

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - tt
     - ss
     - ff
   * - Zero-charge phase, worst over the window
     - within 10 ps
     - -9.16 ps
     - 8.79 ps
     - -13.19 ps
   * - Detector gain, worst over the window
     - 0.95 to 1.05
     - 1.236
     - 1.349
     - 1.172
   * - Dummy node from vcp 10 ns after enabling
     - at most 20 mV
     - 6.04 mV
     - 3.85 mV
     - 7.89 mV
   * - Pump current at code 5
     -
     - 161.3 uA
     - 142.7 uA
     - 184.7 uA
   * - Reference spur
     - at most -42 dBc at ss
     - -86.5 dBc
     - -87.6 dBc
     - -85.5 dBc
   * - Phase window, reference edge to sample
     -
     - 678 ps
     - 881 ps
     - 523 ps
   * - Window over the longest locked pulse
     - at least 250 ps
     - 500 ps
     - 647 ps
     - 386 ps
   * - Late cycles: locked, reference ahead, feedback ahead, slip
     - 0, 5, none required, 5
     - 0, 5, 0, 5
     - 0, 5, 0, 5
     - 0, 5, 0, 5

Loop model
----------

The loop-gain bench (``bench/loop_gain.py``) applies the logic's band, common-mode and pump-gain rules at
the corner in one running oscillator, measures the pump at the chosen code and the varactors' capacitance on
``vctrl`` at each lock point, and gives the closed loop's bandwidth and phase margin at 4.90, 5.00 and
5.10 GHz. The model bench (``bench/model.py``) runs the same calibration, capacitance and pump runs for
5.00 GHz alone in its own folder, and adds the noise and supply-ripple runs there; no bench reads another's
runs. The figures are from the model fed by runs on the extracted lcvco in the clean-clone CI run of
commit e45b9dd. The jitter is an estimate.

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - tt
     - ss
     - ff
   * - Closed-loop bandwidth, 4.90 to 5.10 GHz
     - 2.5 to 6 MHz
     - 4.84 to 4.96 MHz
     - 4.99 to 5.30 MHz
     - 4.64 to 4.70 MHz
   * - Phase margin, 4.90 to 5.10 GHz
     - at least 50 deg
     - 53.3 to 55.3 deg
     - 50.9 to 53.9 deg
     - 51.9 to 52.0 deg
   * - Integrated random jitter, 10 kHz to 40 MHz (estimate)
     - at most 1.5 ps at ss
     - 0.72 ps
     - 0.65 ps
     - 0.93 ps
   * - Share of ``vctl``, top source's gate and pump in the jitter's power
     -
     - 38, 16, 32 %
     - 21, 6, 53 %
     - 48, 24, 14 %
   * - Deterministic jitter, 20 mVpp at 20 MHz on ``vdd``
     - at most 2 ps pp
     - 3.84 ps
     - 17.28 ps
     - 3.92 ps
   * - VCO pushing at the lock point, oscillator's pushing run
     -
     - 73.9 MHz/V
     - 46.2 MHz/V
     - 108.3 MHz/V
   * - Output-path pushing, worst phase
     - at most 30 ps/V
     - 178.6 ps/V
     - 849.6 ps/V
     - 132.1 ps/V

The slow bias nodes (``vctl``, the top source's gate, the varactors' gate bias and their well) are each
driven at four tones of their own from 2.5 to 40 MHz in one oscillator run once it has settled, and the
model interpolates each node's sensitivity in log frequency and holds the end values beyond the tones. No
DC reading is taken in the bench. Each node is counted once, with its whole ``.noise`` spectrum, and
``vset`` is not summed because it acts only through ``vctl``.

Control logic
-------------

``rtl/mobiq_ctrl.sv`` runs on ``clk_ref`` with an asynchronous active-low reset. A Gray-coded count of
``fb_clk`` crosses into that domain through a two-stage synchroniser. After reset and a 256-cycle (1.64 us)
bias and VCO start at the top cm code it trims the common mode at band 3, searches the band with ``vctrl`` at ``sel_mid``, trims the common
mode again in the chosen band, trims the loop gain, closes the loop and watches lock. Each step has a
watchdog and a fail flag.

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Width
     - Meaning
   * - clk_ref, rst_n
     - in
     - 1
     - reference clock, asynchronous active-low reset
   * - fb_clk
     - in
     - 1
     - divider output
   * - cm_hi
     - in
     - 1
     - comparator decision (sensed tank above ``vtarget``), sampled on ``clk_ref``
   * - late
     - in
     - 1
     - the PFD's phase-window decision for the last reference cycle, sampled on ``clk_ref``
   * - reg_addr, reg_wdata, reg_we
     - in
     - 3, 8, 1
     - register write port on ``clk_ref``
   * - reg_rdata
     - out
     - 8
     - register read data
   * - pd, cp_en
     - out
     - 1
     - analog power-down, pump enable
   * - band
     - out
     - 3
     - bank code, 0 is the highest band
   * - cm_code
     - out
     - 5
     - common-mode setpoint code
   * - icp
     - out
     - 4
     - pump current code
   * - sel_lo, sel_mid, sel_hi
     - out
     - 1
     - ``vctrl`` preset
   * - lock, lol
     - out
     - 1
     - lock, sticky loss of lock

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

The common-mode trim is a 5-step successive approximation on ``cm_hi`` from code 16, each step waiting 128
reference cycles, five time constants of the ``vset`` filter, and the first step 256, since the move to code
16 from the start code or from the last trim can be twice a trial's largest. In the chosen band it runs again and ends with a
half-LSB step, read 18 cycles after moving between the two nearest codes. The kept code is then confirmed:
the comparator is read on eight reference edges at the code below, once that code has settled, and at
least five reads must be low, then likewise at the code above, where at least five must be high. A
failed confirmation, or a kept code at either end of the range, sets cm_fail and stops the sequence
with the pump off, so a comparator stuck from any step of the trim is flagged, while 2 mV of 20 MHz
ripple on the sensed common mode is not. The band search is a 3-bit
successive approximation over 256 cycles, and the two bands that bracket the target are then counted over
2048 cycles each and the nearer is kept. band_fail is set when the kept band's count misses the target by
more than half the step that the two counts measure, plus one count. The loop-gain trim counts at
``sel_lo`` and ``sel_hi`` over 1024 cycles each and keeps the ``icp`` code whose (code + 10) x difference is
nearest the target.

Lock detect starts when the loop closes. Two sums of the difference of ``fb_clk`` and reference counts
give the phase slip in divider cycles: the slip counts from closing or from the last ``lol``, and the drift
from the start of the current run of qualifying windows. ``late`` marks each reference cycle in which the
PFD still held ``up`` or ``dn`` at the end of its phase window, 0.52 to 0.88 ns after the reference edge
over the corners (pump bench). Lock is the drift staying within one
count with no late cycle for 16 windows of 64 cycles. A window that fails restarts qualification and, before
lock, re-centres the drift. Once locked, the drift leaving one count or two late cycles in one window set
``lol``. Before lock, the slip reaching three sets it. With auto-recalibrate the sequence then restarts at
the band search, and without it both sums are cleared and lock requalifies over 16 windows.

In the circuit a lagging feedback edge is late from lags well under the window's clearance over the
locked pulse (166 to 237 ps over the corners, pump bench in the clean-clone CI run of commit e8dd410,
schematic), because the sampling latch's setup time comes off that clearance, while the cycle plant flags
lags over 0.5 ns. A leading feedback edge is never
late, because the reference edge resets the PFD 80 to 130 ps after it arrives, so cycles that the loop
regains with leading edges are seen by the count alone. The PFD changes ``late`` 0.6 to 1.1 ns after the
reference edge and holds it to the next window's end, so its hold time at the logic rests on the clock's insertion
delay staying under that. The flow times ``late`` with a minimum input delay of 0.2 ns, under the PFD's
0.6 ns, and meets hold at both Liberty corners (flow bench).

The logic bench (``bench/logic.py``, cocotb on Verilator around the cycle plant ``model/plant.py``) runs 58
cases with 660 checks, and the Icarus reset test finds no unknown output (clean-clone CI run of commit
cba1166, run X, RTL and cycle plant). One case follows the start step's codes: code 31 for its 256
cycles, then code 16 for two step waits, then one step wait for the next trial. On the plant's cases from
the extracted lcvco (``make plant-cases``), nine checks fail and stay in as listed misses
(``tb/listed_misses.toml``): the bench prints them apart from its failure count, which is 0, and fails if
a listed check no longer fails anywhere. Two of them are the nearest-code checks of the common-mode trim at
ss with 2 mV of 20 MHz ripple on the sensed common mode, where the half-LSB step, which reads once, keeps
code 17 (2.8 mV from the threshold) over 18 (0.8 mV) at two of eight ripple phases (0 and 315 deg); no
ripple case sets ``cm_fail``, and the comparator stuck high or low from any step of the trim sets it in
every case. Two are the gain trim's, which sets ``gain_fail`` for a KVCO 0.7 times the plant's with a
count error of -1, since the nominal pump code at tt is now 8 and the pump's 16 codes leave less room, and
five are lock-detect checks below. Cold start to lock takes 91.52 us in the plant with the default
windows and 32.55 us with the shortest, against the 20 us stretch row.

The plant models the PFD's window from its own edge times. In the lock-detect cases the divider loses or
gains one, two or three edges in consecutive reference cycles, either 4 windows after lock, at eight
positions in the lock window (cycles 0, 16, 32, 48 and 60 to 63), or 6 to 8 windows after closing, at
window cycles 8 and 63. Locked, ``lol`` must rise within two windows with ``lock`` low, and lock must
return 16 to 18 windows after the last late cycle. While qualifying, lock must assert 16 to 18 windows
after the last late cycle, ``lol`` must stay low for one edge and must rise within two windows for three.

.. list-table::
   :header-rows: 1

   * - Case
     - Result
     - Plant and logic
   * - locked_swallowed_1
     - miss at 3 of 8 positions (16, 60, 63)
     - one late cycle, and the loop regains the phase with leading edges while the drift stays within one count
   * - locked_swallowed_2, locked_swallowed_3
     - pass
     - 54 late cycles, ``lol`` 5 or 6 cycles after the first lost edge
   * - locked_added_1 to locked_added_3
     - pass
     - 39 late cycles, ``lol`` 6 cycles after the first added edge
   * - qualifying_swallowed_1, qualifying_swallowed_2
     - pass
     - lock 1080 to 1144 cycles after the first lost edge, no ``lol``
   * - qualifying_swallowed_3
     - miss at both positions
     - the loop regains one of the three cycles while it slews, so the slip reaches only two and ``lol`` stays low
   * - qualifying_added_1 to qualifying_added_3
     - pass
     - lock 1144 to 1160 cycles after the first added edge, ``lol`` 8 cycles after the first of three

The logic is placed and routed by the kit's stock OpenROAD flow for ihp-sg13g2 (``flow/``, ``python3 -m
flow.bench``), timed at the slow (1.08 V, 125 C) and fast (1.32 V, -40 C) Liberty with a 5 % derate.
``clk_ref`` and ``fb_clk`` are constrained at 159.4 MHz, the top of the reference range. The only crossing
from ``fb_clk`` is the Gray count into the synchroniser's first stage, held to one period with no hold
check, ``cm_hi`` is asynchronous and read by its sampling register alone, and ``late`` is a ``clk_ref``
input, since the PFD holds it to the next reference edge.

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - Slow
     - Fast
   * - Setup slack after routing
     - at least 0 ns
     - 0.215 ns
     - 1.531 ns
   * - Hold slack after routing
     - at least 0 ns
     - 0.158 ns
     - 0.078 ns
   * - Violations left by the router
     - 0
     - 0
     -
   * - Die, core and standard-cell utilisation
     -
     - 125699 um2, 101352 um2, 45.1 %, 3278 cells
     -
   * - Detail route, first and last iteration
     -
     - 514 violations after the first, none after the fourth
     -

The cells are padded by four sites in global placement and two in detail placement, and the global route
keeps 80 % of Metal2 for pin access, so the detail route converges in a few iterations (design notes,
"Looser placement for the control logic"). The figures are from the flow bench in the clean-clone CI run
of commit 1ea19fa (run Y), where the flow bench took 300 s of CPU. ``doc/flow_routed.png`` shows the block
routed in that run.

Drawn lcvco
-----------

``lcvco`` (VCO core, varactors, switched bank, replica, common-mode sense and the divide-by-2) is the
drawn block, made by ``make layout`` from ``layout/lcvco.py`` on the kit's device PCells. The coil stays a
model outside it, and its two tank ports sit on the block's upper edge for the coil. The sign-off
configuration ``signoff/lcvco.toml`` checks it alone: DRC in the kit's KLayout deck, LVS by Magic and
netgen, the extraction that the benches simulate, and the div2 bench on the extracted block.

.. image:: lcvco_layout.png

.. list-table::
   :header-rows: 1

   * - Part, from the coil's edge down
     - Size (drawn, from the layout script)
     - Content
   * - core
     - 181.1 x 61.7 um
     - cross-coupled pairs and foot in interdigitated rows with dummies, the replica's units in the same rows, the top source with its mirror and gate decoupling as one group at the right, bias and filter below
   * - bank
     - 57.3 x 51.1 um
     - each bit's caps mirrored about the tank's axis with the switch between them, sense resistors meeting at ``vsense`` on the axis
   * - divide-by-2
     - 30.4 x 69.6 um
     - master and slave latches as mirror images, clock pairs in ABBABAAB with dummies, tails common-centroid about the bias device, on its own supply ``vdd_div``
   * - varactors
     - 132.8 x 170.6 um
     - the four halves in one interdigitated row in their own well, coupling caps mirrored, bias and well filters below
   * - whole block
     - 207.1 x 374.1 um, 77483 um2
     - tank in two TopMetal1 columns over the parts, supplies and ``vbr`` on Metal3 tracks at the sides

The ports are labelled on metal in the top cell: the tank on TopMetal1 at the upper edge, ``vss`` and
``vdd`` on Metal3 at the lower edge of the left tracks, ``vdd_div`` on its track beside the divider, the
phases ``ip``, ``in``, ``qp`` and ``qn`` on Metal4 where they leave the divider (the output buffers sit
beside it), and the other ports on Metal4 at the block's left and right edges.

.. list-table::
   :header-rows: 1

   * - Check or figure
     - Result
     - Run
   * - DRC, kit's KLayout deck
     - no violation
     - clean-clone CI run of commit fdec204
   * - LVS, Magic and netgen
     - 76 devices and 19 ports match
     - clean-clone CI run of commit 4d2f06d
   * - LVS, kit's KLayout deck on a flattened copy
     - netlists match
     - ``make lvs-klayout`` in the clean-clone CI run of commit fdec204
   * - Wiring capacitance, whole block
     - 2016 fF
     - extraction of commit fdec204 (``make layout``)
   * - ``tank_p``, ``tank_n`` wiring
     - 166.4, 166.1 fF, of which 35.6 fF between them
     - extraction
   * - ``ip``, ``in``, ``qp``, ``qn`` wiring
     - 19.9 to 20.2 fF, 4.0 fF between the outputs of a latch
     - extraction
   * - ``vctl``, ``vctrl`` wiring
     - 29.8, 22.1 fF
     - extraction
   * - Quadrature error, seeds 1 to 10 at tt
     - 1.06 to 10.69 deg with the 1.2 nH coil (read at 30 to 40 ns), 0.98 to 14.22 deg with the 1.08 nH coil
       read once settled, standard deviation 6.13 deg; not met (at most 2 deg)
     - div2 bench, extracted block, buffers from the schematic, clean-clone CI runs of commits fdec204 and e45b9dd
   * - Quadrature error without mismatch, tt / ss / ff
     - 0.590 / 0.452 / 0.616 deg
     - div2 bench, extracted block of commit fdec204's layout, one run a corner
   * - Oscillator frequency against the schematic at tt, every band, vctrl 0.2 to 1.0 V
     - 2.9 to 5.2 % lower (highest band at vctrl 0.3 V: 5.058 GHz against 5.335 GHz)
     - ``python3 -m bench.tuning --corner tt`` on the schematic and on the extraction of commit fdec204's layout

The extracted block's tank carries its wiring and the transistors' extracted diffusions, so the
oscillator runs below the schematic one. The rows of this table come from the plan's 1.2 nH coil; the
coil is now 1.08 nH, and the sections above give the loop's figures on the extracted block with it.

Blocks
------

The block figures below come from each cell's own testbench in ``bench/`` and sizing scripts in
``sizing/``, run once at each corner outside CI on the first cut of the cells. The pump, PFD, cm_dac and
buffer rows describe cells that have since been repaired and no longer hold; the sections above give their
present figures, and the bias, preset, comparator and divide-by-2 rows still stand.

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
     - ``sizing/bias_dev.spice``
   * - Pump current at code 5, up / down, vcp 0.6 V
     - 161.6 / 161.1 uA
     - 151.6 / 152.1 uA
     - 176.3 / 174.5 uA
     - ``sizing/cp_dev.py``
   * - Up/down mismatch at code 5, vcp 0.3 to 0.9 V
     - 3.6 %
     - 3.4 %
     - 4.8 %
     - ``sizing/cp_dev.py``
   * - Shortest up / down pulse, aligned inputs
     - 143 / 172 ps
     - 186 / 226 ps
     - 111 / 130 ps
     - ``sizing/pfd_dev.py``
   * - Net pump charge a cycle at zero phase error
     - -1.44 fC
     - -1.03 fC
     - -2.37 fC
     - ``sizing/cp_lock.py``
   * - Preset lo / mid / hi
     - 0.456 / 0.631 / 0.809 V
     - 0.418 / 0.598 / 0.779 V
     - 0.497 / 0.665 / 0.839 V
     - ``sizing/preset_dev.spice``
   * - cm_dac step (first design, 6 mV a code)
     - 5.97 mV
     - 6.10 mV
     - 5.82 mV
     - ``sizing/cm_dac_dev.spice``
   * - Comparator delay at 1 mV overdrive
     - 327 / 477 ps
     - 497 / 691 ps
     - 223 / 336 ps
     - ``sizing/cm_cmp_dev.spice``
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

Plots
-----

Each plot is drawn by a committed script from the run that its footer names.

.. list-table::
   :header-rows: 1

   * - Plot
     - Shows
     - Script and run
   * - ``doc/tuning.png``
     - every band's tuning curve at tt, ss and ff, vctrl 0.2 to 1.0 V, cm code 16, extracted lcvco
     - ``bench/plots.py tuning`` from ``make tuning`` (``python3 -m bench.tuning`` at each corner with
       ``analog/cells_drawn.spice``), run on the trees of commits 5532aa3 (tt), a943531 (ss) and 1937426 (ff),
       which hold the same tuning code, cells and extraction
   * - ``doc/lock_tt.png``
     - the split run at tt after the pump is enabled: the settling run's phase error and ``vctrl`` over 1 us,
       and the whole transistor deck's phase error over its first ten cycles, extracted lcvco
     - ``bench/plots.py lock`` from the loop bench's folder at tt in the clean-clone CI run of commit 648ef26
   * - ``doc/phase_noise_ss.png``
     - single-sideband phase noise at the oscillator's carrier at ss, by source and in all, an estimate from
       the loop model fed by extracted-lcvco runs
     - ``bench/plots.py noise`` from the model bench's ``phase_noise.txt`` at ss in the clean-clone CI run of commit 648ef26
   * - ``doc/lcvco_layout.png``
     - the drawn lcvco (diffusion, poly, the metals and the MIM plates)
     - ``make layout-plot``
   * - ``doc/flow_routed.png``
     - the control logic's routed block
     - ``flow/plot.py`` (as ``make flow-plot`` calls it) from the flow bench's GDS in the clean-clone CI run of commit 1ea19fa
