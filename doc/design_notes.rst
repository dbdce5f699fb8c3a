Design notes
============

Each design failure met while the first closed loop was built is kept here with its cause and fix. Figures
come from the schematic unless a note says otherwise, and name the deck or script that made them.

Oscillator
----------

Replica and tank common mode apart by 40 mV
   The core foot was drawn in 3 um fingers and the replica foot as one 3 um device of half a finger, so the
   two feet ran at different current densities and the DC tank sat about 40 mV from ``vrep``. The finger widths
   of the replica now match the core's.

Tank common mode moves about twice as far as vset
   ``sizing/cm_sweep.py`` at tt showed the sensed tank common mode rising 1.8 to 2.5 times the ``vset`` step,
   because the core foot's average voltage under a large swing moves more than the replica foot's for the
   same ``vctl``. A filter capacitor on the foot and a lower current changed nothing. With the first
   ``cm_dac`` (6 mV a code, centred 60 mV above ``vtarget``) the trim point fell at code 8 and the tank ran out
   of top-source headroom above code 28, so the sweep was not monotonic there. The ``cm_dac`` resistors were
   halved (3 mV a code) and its offset device ``XMOFF`` cut to 3.8 units, which centres the code range on the
   trim point and keeps the tank within about 90 mV of ``vtarget`` over the 32 codes.

Stack headroom at ss
   At ss (1.14 V, 105 C) the DC stack from the foot to the top source sums to 1.147 V by
   ``sizing/vco_headroom.py``, 7 mV over the supply, where the plan asks for 60 mV to spare. While the tank
   oscillates the top node falls to 0.92 to 0.97 V and the top source keeps 0.17 to 0.22 V, and the vco
   bench still swings 1.07 V peak-to-peak or more at ss. A wider PMOS pair or a top source at a lower current
   density would restore the margin but moves the band plan, so this stays open in ``signoff/pending``.

Divider chain
-------------

Divide-by-2 held in its balanced state
   With 300 to 590 ohm loads the latch outputs stayed equal at every frequency, because at a 0.6 V clock
   common mode the clock pair starves the latch and its hold gain stays below one. 1.1 kohm loads and a
   16 um clock pair fixed it (``sizing/div_latch.py``), and the divider now starts with no kick.

Quadrature error from unequal buffer inputs
   A mirror-load converter connected straight to the divide-by-2 gave 0.5 to 1.5 degrees of I-to-Q error,
   because its two inputs present unequal Miller capacitance and each divider pair drives two positive inputs
   and one negative one. A pre-amplifier with equal resistor loads now comes first, and I to Q is within
   0.06 degrees at the divider outputs and 0.2 degrees at the buffer outputs in the nominal run.

Slow self-biased buffers
   AC-coupled inverters biased at their own trip point took 100 to 150 ps an edge, so that approach was
   dropped for the differential converter.

Buffer supply pushing
   Two inverters after the converter gave -162 ps/V. The converter now drives the output inverter directly,
   with its inputs swapped to keep the polarity, which gives -32 ps/V at tt. At ss it is -61 ps/V, over the
   30 ps/V budget of the output path, and the four-stage divide-by-16 pushes about 24 ps peak-to-peak for 20 mV
   of ripple at ss, well over the feedback-path budget. A retiming flip-flop clocked by the first stage was
   tried and lost its DC operating point at ff, so it is not in the cell. Both stay open until the model
   bench weighs them against the 2 ps limit.

Pump path
---------

PMOS down switch never fully on
   A transmission gate straight off the NAND3 could not drive about 50 fF of pump switch gate, so ``dnb``
   only fell to 0.55 V. The outputs are now buffered and the switches narrowed to 8 um NMOS and 16 um PMOS.

Charge stolen from vcp in lock
   At the start of a pulse the complement switched before the true output, so both switches of a pair were
   off and the source node shared about 12 fC with ``vcp`` every cycle. The dummy-side signals are now gated
   by a lighter-loaded copy of the same phase, and the up and down widths are balanced against the switch
   thresholds. The net charge at zero phase error is now -1.4 fC at tt (``sizing/cp_lock.py``), about 7 ps of
   static offset.

NMOS sink output conductance
   A plain NMOS sink spread more than 10 % over 0.3 to 0.9 V even at 3 um length, so the sink is a wide-swing
   cascode. A finger-width difference between reference and copy (about 40 %) and a drain-voltage difference
   (about 3 %) followed and were removed by matching the finger ratio and by a diode that raises the copy's
   drain.

PFD metastable at DC
   At ff the operating point put the reset loop at its midpoint and the outputs were wrong for about 6 ns.
   Every deck that holds the PFD gives ``.nodeset`` on its ``upn`` and ``dnn`` nodes at vdd.

Down pulse wide at ss
   With aligned inputs the down pulse is 226 ps at ss against the 100 to 200 ps of the plan, because it was
   widened to balance the charge and no reset resistor length brings ss under 200 ps while keeping ff at
   100 ps or more. Open in ``signoff/pending``.

Bias and references
-------------------

Comparator that always decided one way
   At 1 mV the comparator gave the same decision every cycle, because the NAND latch loaded the StrongARM
   outputs with a Miller capacitance that depends on the held state. Small inverters on both outputs and a
   NOR latch removed the hysteresis.

Bias outputs leaking in power-down
   With the gate rails left floating in power-down, the outputs leaked up to 1.7 uA at ss. A ``pd`` inverter
   and PMOS switches now pull both rails to vdd, and the outputs leak at most 1 nA.

cm_dac step and offset off
   The first DAC's step was 14 % high and its offset 6 mV high, because the unit sinks and the diode sat at
   different drain-source voltages. The resistors and the offset device were recalibrated.

Comparator offset
   The first comparator sizing gave 15.2 mV of 3-sigma offset in 30 mismatch samples at tt. An 8 um / 0.5 um
   input pair and longer latch devices bring it to 11.2 mV.

Loop
----

Behavioural loop started by a false divider edge
   The first behavioural run (``bench/behavioural/loop_behavioural.spice``) slipped cycles and railed
   ``vctrl`` at 1.1 V. The divided clock crossed mid-rail at time zero, so the PFD took it as a feedback edge
   and the pump sourced current for a whole reference period before the first reference edge. The divided
   clock now starts half a cycle in, low, and the reference leads its first edge by the step. The loop then
   settles from 340 ps to 3 ps within 1 us.

Static offset in the pump-path swap run
   With the pump path on transistors and the oscillator behavioural (``bench/behavioural/swap.py``) the loop
   settled to -33 ps at tt, over the 25 ps limit, where the pump bench had predicted about -7 ps. The
   behavioural divided clock had edges of about 100 ps, against 20 ps for the reference, so the PFD's NAND
   gates tripped on it well before the mid-rail crossing at which the error is read. With edges of about
   15 ps (``--edge 150``) the same run settles to 10.8 ps over the last 16 cycles of 0.8 us. The transistor
   divider drives the PFD from a CMOS inverter, so the full loop does not carry this offset.

Deck that included itself
   A bench deck written as ``bias.spice`` in its run folder made ngspice crash with no message, because
   ``pll.spice`` includes the cells by relative paths and ngspice searches the working folder first, so the
   deck included itself. Decks are now written with the suffix ``.cir``.

Vector element lost in an echo
   ``echo name = $&v(node)[1]`` printed the first element of the vector for every index, so a temperature
   sweep read the same current at -40, 32.5 and 105 C. Each element is now taken with ``let`` before it is
   printed, and the bias bench reads three different values.

First full loop run stopped at one hour
   The first all-transistor run at tt was ended by a one-hour limit in the project's ngspice runner, because
   the 1 us run of about 370 devices takes longer than that at 4 ps steps. The runner no longer limits run
   time, and the loop bench's own limit is signoff's ``minutes``.

Static phase offset of the first all-transistor loop
   The first full run (``signoff sim signoff/mobiq.toml loop --corner tt,ss,ff``) settled from a 339 ps step
   to -37 ps at tt and -59 ps at ss over the last 16 reference cycles, against the 25 ps limit, and to
   24.8 ps at ff. Two causes were found. The divide-by-16 drove the PFD's ``fb`` input with a 110 ps edge
   (146 ps at ss) from a 0.5 um / 1 um inverter, against the reference's 16 ps, so the PFD's input stage
   tripped well away from the mid-rail crossing at which the error is read, the same offset the pump-path
   swap run had shown with slow behavioural edges. Two tapered inverters now drive ``fb`` with a 36 ps edge at
   tt, 48 ps at ss and 27 ps at ff. Second, at the calibrated lock voltage the oscillator of the whole deck
   ran about 30 MHz faster than in the oscillator-only calibration deck, so the loop also had to slew
   ``vctrl`` by 0.1 V and undershot to -380 ps, leaving a slow tail at 1 us. The loop bench now reaches
   ``vctrl`` through the real filter in its calibration runs, and corrects the lock voltage on the whole
   deck with up to three pump-off pre-runs until the divided clock is within 2 MHz of 32 x 156.25 MHz.

With both changes the CI run of ``signoff run signoff/mobiq.toml`` settles to 11.8 ps at tt, 22.2 ps at ss
   and 8.7 ps at ff over the last 16 reference cycles. The 30 MHz difference between the two decks was the
   oscillator still settling (see the note on oscillator drift below), and the pre-runs stood in for it. In that run the bench stopped at tt and ff on its last
   line, the power average, whose window ended at the asked stop time, a hair past the last time point that
   ngspice wrote. The window now ends at the last time point, and the figures above were read again from that
   run's waveforms with the mended code (tt 8.92 mW, ff 9.98 mW); the whole CI has not been run again since.

Bench stopped on its power window
   See the note above: the loop bench's power window must end at the run's last time point.

Oscillator drift read as a difference between decks
   The whole deck seemed to run about 30 MHz faster than the oscillator-only calibration deck at the same
   ``vctrl``. The oscillator deck at tt, band 3, run for 120 ns, showed the cause: the frequency rises from
   4.976 GHz (0 to 5 ns) through 4.994 GHz (20 ns) and 5.002 GHz (40 ns) to 5.006 GHz (100 ns) while the
   top-source gate, ``vctl``, the tank common mode and the swing settle together. The calibration deck read
   the frequency at 4 to 10 ns and the vco bench at 6 to 11 ns, so both read it 20 to 30 MHz low, while the
   whole deck's pre-runs ran for over 50 ns. The benches now read frequencies only once the drift over their
   window is below 1 MHz, and print that drift.

Repairs after the first loop
----------------------------

The notes below were met while the cases of the first loop's review were mended. Figures are from the
schematic and name the bench that made them; the attempts at a missed limit are listed in order.

Oscillator references still pushing the VCO
   With ``vset``, ``vtarget`` and the varactor gate bias referred to ``vss`` and filtered, and the top-source
   gate and ``vctl`` decoupled, the VCO still pushed 366 MHz/V at tt (20 mVpp at 20 MHz on ``vdd``, band 3,
   ``vctrl`` 0.6 V through ``lf``). The replica followed ``vdd`` through its PMOS pair, and the amplifier's
   PMOS mirror tracked ``vdd`` only to within 4 %, so 0.037 V/V reached ``vctl``. The attempts, each in the
   same pushing run at tt:

   1. References to ``vss``, gate and ``vctl`` decoupled, top source 1 um long: 366 MHz/V.
   2. Replica without its PMOS pair: 142 MHz/V.
   3. Filters on the bias current inputs of ``vco_core``, ``cm_dac`` and ``cmfb``: 154 MHz/V.
   4. Replica top source cascoded, 160 uA reference diode: 120 MHz/V.
   5. Two-section reference filters: 123 MHz/V.
   6. Amplifier as a PMOS pair over an NMOS mirror: 103 MHz/V.
   7. Cascode and replica bias diodes at 40 uA, DAC re-centred: 95.7 MHz/V.
   8. A slower common-mode loop (10 pF on ``vctl``): 71 MHz/V.
   9. A 1 MHz common-mode loop with ``vrep`` filtered: 60.5 MHz/V, but start-up settling got worse, so it
      was reverted.

   The cmfb bench reads 98.8, 91.5 and 117.1 MHz/V at tt, ss and ff with the design as it stands, against
   the specification's budget of 24 MHz/V for the VCO. Holding paths ideally in the design of attempt 7
   shows the shares: the top-source gate about 33 MHz/V, ``vctl`` (which moves 0.023 V/V) most of the
   rest, the references nothing, and with all of these held 19.8 MHz/V is left to the top source's output conductance and drain capacitance. Its gds/ID is about
   30 %/V at 0.22 V across it, and its 0.5 pF drain overlap keeps its gate 2 to 3 % off ``vdd`` whatever the
   decoupling. The plan's second step, a regulated core rail, is an architecture change that needs its own
   review before it is drawn, so the row stays open.

   This note first gave ``vctl`` about 4.6 GHz/V at 20 MHz, a figure that no run reproduces. Driven alone
   at 20 MHz in the oscillator deck at band 3 (``python3 -m bench.noise driven``, working tree of branch
   ``noise``, schematic), ``vctl`` moves the tank 1.33 GHz/V at ss (cm code 22, ``vctrl`` 0.585 V) and
   1.49 GHz/V at tt (code 17, 0.639 V), and 0.63 and 0.68 GHz/V at 2 MHz.

Oscillator settling
   The tank common mode drops about 45 mV at start-up and the varactor gates and their bias recover slowly.
   A faster varactor gate bias (40 uA into 8.75 kohm with 9 pF) helps, but an 80 ns run at tt (band 3,
   code 17) still gave 5.0100 GHz at 20 ns, 5.0125 at 40, 5.0131 at 50 and 5.0139 GHz at 75 ns, so the
   oscillator comes within 1 MHz of its final frequency at about 50 ns. The vco and cmfb benches read from
   56 ns, and the loop bench reads a frequency only once it moves less than 0.15 MHz from one reference period
   to the next.

Common-mode slope low at ss
   With a 6.9 mV ``vset`` step the sensed tank common mode rose only 0.479 of the step between codes 24 and
   31 at ss (cmfb bench). A 5.2 mV step, a range of about -82 to +75 mV around ``vtarget``, gives 0.539.

Comparator offset in the trim
   At code 16 the comparator reads low with the tank 5 mV above ``vtarget``, a systematic offset of about
   +5 to +15 mV, which is most of the 10 to 20 mV of ``cm_error`` that the cmfb bench reads after trim.

Quadrature under mismatch
   The review's run gave 5.5 to 25 degrees with the first buffer. The attempts, in the div2 bench at tt with
   ten fixed seeds unless a seed is named:

   1. Long bias and tails (L of 2 to 4 um) and a cascoded 4 um / 0.25 um pair: 3.3 to 24.0 degrees over nine
      seeds.
   2. The same with an extra inverter on the converter output: 8.4 to 17.8 degrees over seeds 1 to 4.
   3. A larger converter pair with the extra inverter: 5.8 to 14.4 degrees over three seeds.
   4. AC coupling added to the cascoded design: 4.76 to 8.54 degrees, but the larger input pair stops the
      divider at a 0.2 V clock at ss and the 4 um tail leaves the converter's tail 0.05 to 0.08 V.
   5. A self-biased AC-coupled inverter in place of the converter: 6.35 degrees at seed 8.
   6. The converter at 0.25 um does not switch at 2.5 GHz; the output inverter at 0.18 um gives 17.4
      degrees and a half-size mirror 19.2 degrees at seed 8.
   7. AC coupling on the first cut's sizes, with long bias and tails: 2.62 to 6.20 degrees (the design as it
      stands).

   Switching mismatch off group by group (seed 8, attempt 4, 8.54 degrees in full) left 0.70 degrees with
   none in the buffers, 2.26 with the converter alone, 1.67 with the pre-amplifier alone and 4.46 with the
   output inverter alone. The kit draws a length error of about 2 nm (sigma) a device that does not shrink
   with area, about 1.5 % of drive at 0.13 um however wide, and it acts on a converter node that moves about
   8 mV/ps. A converter with fast rail-to-rail edges is a topology change, so the row stays open.

Output path pushing
   The first buffer with the retimed tspc16 gave 140.4 ps/V at tt (paths bench). The cascoded AC-coupled
   buffer gave 121.0 at tt and 63.7 ps/V at ff but fails at ss, as above. The design as it stands gives
   137.5, 129.6 and 97.2 ps/V at tt, ss and ff, of which the buffers are about 106, div2 about 32 and the
   bias about 6 ps/V at tt. CMOS stages on the raw supply cannot reach the 30 ps/V budget; a regulated rail
   for them is the plan's second step and needs its own review.

Retiming flip-flop output dip
   In the retimed tspc16 the second retiming stage dipped to 0.4 V on each rise of its clock, because its
   output stack was stronger than the stage discharging its internal node. A wider pull-down and a narrower
   output stack fixed it. The ss hot end then had 65 ps of slack, and a wider first stage and second
   retiming stage brought it to 92 ps (tspc16 bench).

Operating points of the divider chain
   The tspc16 bench lost its operating point at ss and -40 C, and now ramps its supply. Mismatch sample 7 of
   the div2 bench hung in the fallback operating-point search with the retimed tspc16, and a ``.nodeset`` on
   the divider's latch outputs fixed it. The div2 bench also stopped on too small a time step on the
   receivers' supply, which a 1 ohm and 2 pF decoupling removed.

Pump enable
   With ``en`` low the first pump pulled its mirror gates to the rails, so 10 ns after ``en`` its currents
   were still 98.8 % (tt) and 94.9 % (ss) away from their settled values. The mirrors now stay biased, and
   ``en`` drives pass gates between the switches and ``vcp`` while idle devices hold each switch's node at
   the dummy node. Series enable devices on the ``vcp`` side alone moved the large source and sink nodes at
   every steer, and the zero-charge phase at ss went to -16, -27 and -45 ps, so the dummy paths carry
   always-on copies of the same pass gates. A PMOS enable device twice as wide as the NMOS one kicked
   ``vctrl`` by -7.7 mV; equal widths give under 1.1 mV. The pump bench reads the dummy node within 3.9 to
   7.9 mV of ``vcp`` 10 ns after ``en`` at the three corners.

Dummy node off vcp at the window's ends
   The up and down mismatch current (3 to 5 %) flows through the dummy amplifier's output, so ``vd`` sat
   up to 50 mV from ``vcp`` at the ends of the window at ss. A four times larger tail (80 uA) brings it to
   about 30 mV. The pass gates added about 0.16 pF on ``vcp``, so C2 is drawn 0.45 pF to keep about 0.6 pF.

Static offset and the detector's gain
   The attempts at pulses of 80 to 130 ps and a gain of 1 within 5 %, in the pump bench and
   ``sizing/pfd_dev.py`` at ss unless named:

   1. Reset request split into two stacks in opposite order, stronger output NANDs, faster reset delay: ff
      pulses 93 to 96 ps, ss still 160 to 180 ps, and the offset at ss -29, -45 and -68 ps. Reverted.
   2. Output chains of three inverters, or a pass gate and two inverters: ``dnb`` stayed above 0.25 V at ss.
      Reverted.
   3. Up gating from ``upa`` and down gating from ``dnn``: ``upb`` never fell below 0.6 V, offset -71.9 ps at
      0.9 V. Reverted.
   4. Sharper final drivers and equal first stages: gain 1.45 and offset -22 ps at ss, 0.6 V. Reverted.
   5. The up driver's PMOS narrowed from 4 to 3.5 um, which centres the zero-charge phase over the window:
      worst -9.39 ps at tt, +8.35 at ss and -13.44 ps at ff (the design as it stands).

   The detector's gain stays at 1.17 to 1.35. The ratio of gate delays from ss to ff is about 1.75, so
   pulses of 80 to 130 ps at every corner need at least about 35 ps of RC and at most 90 ps of gate delay at
   ss, which the present chains cannot pass. A two-stage dummy amplifier and faster balanced output chains
   are the next step.

Loop bench calibration
   The bench now drives ngspice through a pipe, stops the run, reads the waveform and changes sources before
   it goes on. A ``stop when time = X`` never fired when no time point landed on X, and the run carried on;
   it stops on the first point past X. Windows of 5 ns gave false settled readings in the whole deck,
   because the reference modulates the tank at its own frequency, so readings span whole reference periods.
   A code change in a running oscillator took about 190 ns at ss to settle through the ``vset`` filter, so
   the oscillator restarts for each common-mode code. A quadratic through the lo, mid and hi readings missed
   the tuning curve by 2.7 MHz; one more reading at the first lock estimate brings the whole deck within
   0.6 MHz of the calibration (-0.547 MHz at tt).

Model noise inputs
   SciPy's matrix exponential ran on threaded OpenBLAS and took 8 s a call on a loaded machine; the model has
   its own series form and runs BLAS on one thread. The coil's 3.4 ohm series resistor sits between the two
   forced tank nodes in ``.noise`` and read as flicker, so the coil is run alone and counted at the carrier
   only. Step drives on the slow bias nodes were confounded by the oscillator still settling; the
   sensitivities come from sine drives at whole cycles with a drift term.

Control logic
   The half-LSB step of the common-mode trim first read a code that had already settled, and at ss kept
   code 6 (6.8 mV off) over code 7 (1.8 mV); the step now moves between the two codes from the settled one
   and reads the comparator after about 0.7 time constants. The gain target's shift field wrapped at the
   largest window and was widened. The plant's first slip added whole cycles to the phase, which the divider
   count never saw; a slip is now a burst of extra divider edges.

Benches on the merged cells
   The vco bench's reader took ngspice's warning that gmin stepping had failed, on the way to an operating
   point that source stepping then found, for a failed measure, and gave no figure at ff. It now fails only
   on errors and failed measures. The model bench's noise and coupling decks still instantiated
   ``vco_core`` and ``varactor`` with their old ports and stopped; they now pass the new bias nodes. The
   slow bias nodes, decoupled and filtered by the repairs, moved less than 1 mV under the noise run's sine
   drives (0.2 mV on ``vctl``), so the fit refused them; the drives are now 4.5 to 20 uA, a few mV on
   each node. The model bench first read every band curve point in a run of its own, each waiting for the
   oscillator to settle, and had not finished a corner after 30 minutes on a loaded machine; it now reads
   them in one running oscillator, as the loop bench's calibration does. Two benches starting together
   could read half of the shared ``.spiceinit``, so it is written aside and renamed.

Shorter loop run and the model comparison
   To save CI time the loop bench ran 0.8 us after enabling instead of 1 us. In the clean-clone CI run of
   commit bff3ecb the phase error still met its row at every corner (1.31, 4.02 ps at tt and ss), but at ss
   the loop was 2.7 ps from its final phase at the end of the run, and the model comparison, which removes
   the run's own locked offset, read 20.39 % against 20 %. With 1 us the same circuits give 19.93 % at ss
   (loop bench on commit 4e10b0d), so the run is back to 1 us.

Quadrature seed 7 hangs again
   In the clean-clone CI run of commit bff3ecb the div2 bench's mismatch seed 7 hung in the operating-point
   search until signoff's limit ended it, while the other nine seeds gave 1.38 to 7.98 degrees. The
   ``.nodeset`` on the divider's latches had fixed the same hang before the oscillator and buffer branches
   were merged. The dynamic nodes of tspc16 float at DC, and with seed 7 plain iteration, both gmin
   steppings and source stepping all failed, after which ngspice's transient operating point (100 ns steps
   over 10 us) stalled on the running oscillator. Seed 1 needed source stepping too. An operating point
   with 1 TOhm on every node converged and moved only tspc16's nodes, which confirmed the cause. The bench
   now holds every inner node of tspc16 in one state of the divider by ``.ic`` for the operating point and
   releases them at the first step. Seed 7 then finishes in 40 s and gives 3.81 degrees, and seeds 1 and 2
   give 5.160 and 3.369 degrees as before (div2 bench at tt, seeds 3 to 6 and 8 to 10 not run).

   With the nodes held, seed 6 then stopped on too small a time step at 40 ns, the last point of the run.
   The run ended on an exact multiple of its 4 ps step, its time landed 5e-24 s short of the end, and that
   last step failed. The run now goes half a step further and is read up to 40 ns, and seed 6 gives 7.978
   degrees, as the bench without the held nodes did. Seed 8 gave 7.248 degrees in both.

Readings late in a run
   A measure keeps seven digits, so an absolute crossing time past 100 ns is known to 0.1 ps. A 28-cycle
   window then reads the frequency to about 0.1 MHz and its drift to about 0.2 MHz, and readings after
   100 ns in a long run came out with a drift of exactly zero. The vco bench measures each span from a
   trigger to a target crossing, which keeps 1 fs.

   The vco bench reads all sixteen settings in one running oscillator. After a band change the drift
   falls below 0.35 MHz within 3 ns when bit 0 switches, 4 to 5 ns when bit 1 switches and 5 ns when bit 2
   turns on. A bit that turns off is slower, because its capacitor's node floats on 20 kOhm (bit 2 still
   drifted 5.7 MHz 3 ns after it), so the step to 0.9 V is made together with the one change that turns
   bit 2 off, and the bench waits 16 ns there.

Split run
   With the repairs' settling waits the whole transistor loop took 2490 to 2571 s a corner in the clean-clone
   CI run of commit bff3ecb, over the 30 minutes a corner that it may take, so the loop bench now makes the
   split run. The whole deck runs from its settled pre-run through the step and the first ten reference
   cycles with the pump on (about 150 ns), and gives the feedback count, the correction and the power. The
   settling run keeps the bias, detector, pump, filter and preset on transistors and replaces the
   oscillator and dividers by a phase integrator and a ``tanh`` feedback clock, fitted at the corner to the
   pre-run's frequency, the varactors' measured capacitance on ``vctrl`` and the feedback clock's 20 to 80 %
   rise time in the whole deck. At 10 ps steps it ran 1 us in 208 s at tt with a 30 ps feedback edge, on a
   machine shared with other runs; its first ten cycles came within 0.1 ps, and its locked phase within
   0.33 ps, of the same run at 4 ps steps. The loop bench at tt then took 805 s of CPU in all (``signoff
   sim``, shared machine), against about 2500 s for the whole run.

Settling run slower than the whole deck
   The first settling run at tt took its tuning gain from the calibration's quadratic (-330 MHz/V at the
   lock point) and removed 53 % of the step in ten cycles, against 61 % in the whole deck; the two runs'
   first ten cycles differed by 7.7 % of the step, and the model comparison read 22.19 % against 20 %. The
   whole deck's tank, read cycle by cycle against the mean ``vctrl`` over the same cycles, moves
   -384 MHz/V while the loop pulls ``vctrl`` 55 mV down, 16 % more than the settled readings give. The
   behavioural oscillator now takes the gain read in the whole deck's ten cycles and only the bend of the
   calibration's curve; the first ten cycles then agree within 1.7 ps (``split_match_pct`` 0.5 %) and the
   model comparison reads 13.85 % at tt (the loop bench at tt by ``signoff sim``, schematic), against
   13.55 % for the whole run of commit bff3ecb. Why the tank follows a moving
   ``vctrl`` more strongly than a settled one is not found, and the model bench still uses the settled
   gain.

Feedback edge and the locked phase
   A first settling run with a 30 ps feedback edge, against the 21 ps that the whole deck's divider gives,
   locked at -4.75 ps instead of -0.45 ps at tt. The phase detector's zero-charge phase moves with the
   feedback clock's slope, so the behavioural clock's sharpness is fitted to the edge measured in the whole
   deck at the same corner.

Model agreement at ss in the split run
   The split run at ss reads 20.53 % against the model (the loop bench at ss by ``signoff sim``, schematic),
   where the whole run of commit 4e10b0d read 19.93 %. The two runs' first ten cycles agree within 0.39 %
   of the step, so the settling run stands in well; the difference lies in the run's tail, which at ss is
   still 0.7 ps from settled over the last 16 cycles at 1 us. A settling run of 1.5 us at the same codes
   read 20.06 % (0.81 ps locked phase, against 2.45 ps at 1 us), so a longer run does not reach the row
   either, and the bench stays at 1 us. The largest difference lies in the first cycles, where the
   transistors lag the model by about one reference cycle; the pump is enabled 3.2 ns ahead of the first
   stepped reference edge, inside the 10 ns that the pump's enable is given to settle, which the model does
   not include. That cause is not checked by a run yet, and the row stays pending with its figure.

   Attempts on this row, in order: the whole run to 1 us (19.93 %, commit 4e10b0d), the whole run to
   0.8 us (20.39 %, CI of commit bff3ecb), the split run to 1 us (20.53 %), and its settling run to 1.5 us
   (20.06 %). Once the capacitance on ``vctrl`` was read with the comparator's reference held low (285 fF
   at ss against 239 fF), the split run to 1 us read 20.87 %, and its first ten cycles matched the whole
   deck's within 1.28 % of the step.

vctrl capacitance read through the comparator's kickback
   The capacitance deck kept the comparator clocked, and each reference edge moved 0.2 to 0.5 fC through
   vctrl, against the 2.5 fC of the 10 mV step. The reading then depended on where the step fell against the
   reference: at band 2 and 0.5625 V it gave 217.7 fF with the step at 56 ns and 326.6 fF at 150 ns. With the
   reference held low the same point gives 274.2 and 271.2 fF. The capacitance deck now holds the reference
   low. At tt the model bench then reads 403.5, 332.5 and 273.2 fF at the three targets (320.8, 260.4 and
   217.3 fF before), and the phase margin falls to 52.11 to 55.16 deg (54.06 to 56.59 deg before). At ss it
   reads 334.3, 282.9 and 254.2 fF with 52.63 to 54.98 deg of margin, and at ff 353.2, 405.8 and
   325.7 fF with 52.34 to 53.36 deg.

Model and cmfb bench time
   The model bench took 1475 CPU seconds at tt beside other runs, and the cmfb bench 697. The band curves
   are now read every band's lo and then every band's hi, since the oscillator settles in 19 to 26 ns after a
   band change and in 32 to 38 ns after a swing of vctrl, which cut the tuning run from 396.8 to 339.2 ns.
   The three capacitance readings run on in one oscillator. The output path is fitted over 1.5 ripple periods
   and the feedback edge over 2, which moved the figures by 0.2 % and 0.04 % at tt. The vco pushing run was
   kept at two periods, since 1.5 periods read 94.26 MHz/V against 99.61 MHz/V. The cmfb bench's pushing
   run goes on from the trimmed code's common-mode run when that code was the last one read. With these
   changes the model bench took 1033 and the cmfb bench 583 CPU seconds at tt, beside other runs, and every
   cmfb figure was unchanged. Both stay above the 450 and 300 CPU seconds set for them, since the band curves
   alone need 339 ns of the oscillator at about 1.2 CPU seconds a nanosecond.

CI time after the split run
   The clean-clone CI run of commit 1c25c50 passed in 4097 s and 233.7 CPU-minutes on eight cores, against
   about 110 minutes and 480 CPU-minutes before. The loop bench fell from about 2500 to 791 to 890 s of CPU a
   corner, the vco bench to about 200 s, the pump bench to about 260 s, and the div2 samples to about 45 s
   each with seed 7 finishing. The model bench still takes 1030 to 1353 s a corner, since its band curves
   alone need about 340 ns of the oscillator, and it runs six times with the filter fault. In the fault
   check its third corner started only when the first had ended, so that check took 2459 s. Both limits on
   CI stay missed, and the next cuts belong to the model bench.

Decks that read only the tank
   Every deck that reads only the tank simulated the whole clockgen: the six buffers and tspc16 on the
   divider's outputs. In the calibration deck at tt (schematic) tspc16 alone took 31 % of a 30 ns run
   (37.9 against 26.0 s, three runs side by side) and 29 % of a 90 ns run (105.0 against 74.9 s), and the
   tank ran within 2 kHz of the same deck with tspc16 replaced by its input gates (5003.140 and
   5003.139 MHz from 60 to 75 ns). The buffers' converters and inverters took about
   30 % of what was left (83.1 against 60.6 s at ff, five runs side by side), and with only their fronts
   (bias, pre-amplifier and ac coupling) on the divider the tank ran within 0.12, 0.08 and 0.06 MHz of the
   whole clockgen at tt, ss and ff, with the sensed common mode within 0.01 mV. So tspc16 now hangs on
   ``div_in`` in ``pll.spice``, ``clockgen`` is ``oscillator`` (tank, divider and common-mode loop) with the
   buffers, each buffer's front is its own subcircuit (``cml2cmos_front``), and the decks that read only
   the tank take ``oscillator`` with the six fronts (``buffer_inputs``): the loop bench's calibration, the
   model bench's tuning, capacitance, pushing and noise runs, the cmfb and vco benches and the pump bench's
   KVCO runs. The whole loop deck and the div2 bench keep the whole clockgen and tspc16. The div2 bench read
   the same quadrature to the last digit over seeds 1 to 10 (1.383 to 7.978 deg), so splitting cml2cmos
   left its mismatch samples as they were. The model bench now also runs the output and feedback paths beside
   its tuning, and its five runs at the lock point side by side, each in its own folder.

   With these changes, runs at tt by ``signoff sim`` (schematic) beside five other benches read: the model bench
   776 CPU seconds (1030 in the CI run of commit 1c25c50), with lock voltages within 0.4 mV, KVCO within
   0.11 MHz/V, margins within 0.02 deg, VCO pushing 98.89 MHz/V against 100.51 and the supply ripple's
   jitter 4.098 ps against 4.169; the loop bench 722 s (791), with 0.589 ps of phase error (0.578) and
   13.84 % against the model (14.29); the cmfb bench 344 s (554), with 12.62 mV after the trim (12.61) and
   99.84 MHz/V of pushing (99.73); the vco bench 149 s (219), with the same range and overlap within 0.05 %.
   The model bench at ss and ff read within the same margins, in 823 and 739 CPU seconds.

   The clean-clone CI run of commit 6fc974a (empty HOME, eight cores, nothing else running) then passed in
   1671 s and 162.4 CPU-minutes, against 4097 s and 233.7 CPU-minutes for commit 1c25c50, so both limits on
   CI are met. The spec check took 955 s, the fault check 708 s; the model bench took 700 to 829 s of CPU a
   corner and 340 to 544 s of wall time, and the loop bench, now the longest, 700 to 754 s of CPU.
   The clean-clone CI run of commit 584a9bf, with one wrdata reader for every bench, passed in 1620 s and
   161.6 CPU-minutes with the same value for every row at every corner.

Output path clocked by the tank
-------------------------------

Output path read with a clock unlike the tank's
   The model bench clocked the divide-by-2 with a 0.2 V sine on a fixed 0.55 V common mode at ss and read
   123.66 ps/V there (``output_path`` of commit f1a0d00 at ss, schematic). At the ss lock point the tank
   swings 0.290 V on 0.568 V, and its common mode follows ``vdd`` by 0.246 V/V at 20 MHz, so the divider's
   delay moves with the supply through its clock as well as through its own rail. With the tank's amplitude
   and moving common mode a sine clock read 207.1 ps/V, against 210.6 to 221.5 ps/V in a whole-oscillator
   run (design review, "MR4").

   The path is now read in the oscillator's pushing run rather than behind a sine clock fitted to the tank,
   because that run also carries the tank's waveform, its amplitude modulation and the divider's load on it,
   and because the output path's planned rail is to be read in the same run (design review, "RR2"). The
   deck holds the whole clockgen with the serializer's gates on the four phases and tspc16's input gates on
   ``div_in``. Each phase's rising edge at half the supply is timed from the tank's rising crossing nearest
   to it less the train's mean lag, so the tank's own movement, which the model carries as VCO pushing,
   stays out of the figure. ``ck0`` and ``ck180`` lag that crossing by 187, 156 and 144 ps at ss, tt and ff
   and ``ck90`` and ``ck270`` by 87, 56 and 44 ps (``make paths``, below). An edge may follow the falling
   crossing instead, and the tank's movement over that half period is then counted in the output path as
   well. By the model bench's VCO pushing it is at most 2.5 % of the figure (ff).

   The pushing run took 124 CPU seconds at ss with the whole buffers and the gates, against 92 s with the
   buffers' fronts (``oscillator.pushing_run`` at band 4, cm code 22 and 0.585 V, the two side by side,
   working tree of branch paths before commit 621a6aa), and the sine-clocked run, which took 44 s at ss
   beside another run (commit f1a0d00), is gone. ``make paths`` runs the same deck at the model bench's
   5.00 GHz lock point of its corner, which ``--band``, ``--cm`` and ``--vctrl`` override, and ``--tspc16``
   puts tspc16 itself on ``div_in``. The runs at the ss lock point (band 4, cm code 22, ``vctrl``
   0.5839 V, schematic) read:

   .. list-table::
      :header-rows: 1

      * - Run
        - Worst phase
      * - model bench, ``signoff sim signoff/mobiq.toml model --corner ss``, commit 621a6aa
        - 218.745 ps/V
      * - ``make paths CORNER=ss``, commit d15d108
        - 218.731 ps/V
      * - whole oscillator (common-mode loop, whole clockgen and tspc16), ``python3 -m bench.paths --tspc16`` at ss, commit d15d108
        - 218.723 ps/V
      * - sine clock, ``output_path`` of commit f1a0d00 at ss
        - 123.664 ps/V

   The first three time the edges in the same way, so they compare the decks and not the timing code.
   The corners read as follows (schematic). The tank's figures come from ``make paths`` at each corner
   (commit d15d108) and the rest from the model bench by ``signoff sim`` at each corner (commit 621a6aa),
   run one corner at a time on the shared machine.

   .. list-table::
      :header-rows: 1

      * - Figure
        - tt
        - ss
        - ff
      * - tank swing, single-ended
        - 0.317 V
        - 0.290 V
        - 0.334 V
      * - tank common mode
        - 0.552 V
        - 0.568 V
        - 0.545 V
      * - tank common mode per volt of ``vdd`` at 20 MHz
        - 0.158
        - 0.246
        - 0.157
      * - ``output_pushing_ps_per_v``
        - 155.453
        - 218.745
        - 109.715
      * - ``vco_pushing_mhz_v``
        - 98.73
        - 74.46
        - 133.69
      * - ``dj_pp_ps``
        - 4.352
        - 4.984
        - 4.811
      * - ``dj_vco_share_pct``
        - 46.9
        - 32.5
        - 62.5
      * - ``dj_output_share_pct``
        - 44.0
        - 57.3
        - 30.6
      * - ``dj_feedback_share_pct``
        - 5.5
        - 6.9
        - 3.7
      * - ``dj_vctrl_share_pct``
        - 3.5
        - 3.2
        - 3.2
      * - ``cpu_s``
        - 597
        - 769
        - 613

   The sine clock gave 137.4, 123.7 and 97.7 ps/V and 4.10, 3.59 and 4.72 ps pp in the clean-clone CI run
   of commit 6fc974a. The output path is now the largest share at ss. The feedback path's deck keeps the
   sine clock on a quiet divider, so the tank's moving common mode does not reach ``div_in`` there.

Lock detect by phase window
---------------------------

Figures in this section come from the logic bench (``signoff sim signoff/mobiq.toml logic --corner tt``,
RTL and cycle plant, plant cases made from the cells of commit 6166a01).

Two lost cycles never flagged
   With the count alone, a locked loop whose divider lost two edges slewed for 3.7 us with the feedback
   edge more than 100 ps off in 116 cycles, while the sum stayed within one count (design review, "MR5").
   A locked loop whose edges sit on the reference edge dithers by one count, so the count cannot tell the
   two apart. The logic now takes the PFD's ``late`` flag. A late cycle restarts qualification, and two
   late cycles in one window set ``lol`` once locked. In the plant two or three lost edges give 54 late
   cycles and ``lol`` 5 or 6 cycles later, at all eight positions in the window (commit 67572ca).

Plant's vctrl past the rails
   The plant clamped only ``vcp`` to the rails after each run of pump current, so ``vctrl`` and the
   filter's other nodes kept following a pump that no longer drove anything and reached -0.41 and 1.76 V.
   The pump now gives no current past the edge of its compliance (0.3 to 0.9 V, the plan's window, at
   every corner), and is stepped one substep at a time while it drives. The real pump's current falls off
   gradually outside that window, which the plant does not model.

Three divider edges in one reference cycle
   The first run of the new cases (working tree of branch ``logic`` at commit 23bb315) stopped two cases
   with three divider edges in one reference cycle, which the testbench could not carry. An added edge can
   meet two edges of a fast, jittered loop. The testbench now carries three. The logic's two-bit count of
   edges a cycle holds three, but in silicon a Gray count that moves by more than one between samples can
   be read inconsistently by the synchroniser. Simulation does not show this.

Lock kept out by a sum parked at two
   The same run then gave 41 failures (commit 729d3ee). After one added edge, and at four positions after
   three lost edges, the locked loop did not lock again within 40 windows, and two added or three lost edges
   during qualification kept lock out for the 36 windows watched. In each case the sum, cleared at ``lol`` in
   the middle of the slew or counted from closing, came to rest at one count off centre and its dither reached
   two, so no window qualified and the slip never reached three. Qualification now runs on a drift that is
   cleared at the end of every failed window before lock, while the slip since closing keeps the three-count
   rule. The same cases then gave 5 failures, and every relock came 16 to 18 windows after the last late cycle
   (commit 67572ca).

Misses left in the lock-detect cases
   One lost edge while locked gives one late cycle, and the loop regains the phase with leading edges,
   which are never late. The drift stays within one count at three of the eight positions (16, 60 and 63),
   so ``lol`` stays low. Three lost edges during qualification leave a slip of two, not three, because the
   loop regains one cycle while it slews, so ``lol`` stays low at both positions. Both cases stay in the
   bench as listed misses (``tb/listed_misses.toml``). The bench prints them apart from its failure
   count, and a listed check that no longer fails anywhere fails the bench. Counted as failures, they
   would have failed the logic row without the planted band fault, and that fault would no longer have
   been caught by a row that passes without it. With the fault applied to a copy, the bench gave 44
   failures beside the same 5 listed misses.

Noise estimate
--------------

The notes below were met while the model's jitter estimate was mended (design review, "MR1" to "MR3"
and "MR7"). Figures are from the schematic. Model bench figures come from ``signoff sim
signoff/mobiq.toml model --corner C`` on commit 4f13e32, run beside other work on the machine, and the
other runs from ``python3 -m bench.noise`` on the working tree of branch ``noise`` with the same code.

Timing noise 2 pi too high
   The estimate read 31.8 ps at ss in the clean-clone CI run of commit 6fc974a, almost all of it from the
   slow bias nodes. ``frequency_noise_to_timing`` divided the frequency noise by (f f0)^2, while the timing
   error is the integral of the fractional frequency error, so S_x = S_f / (2 pi f f0)^2. No test of the
   noise path had a known answer. The conversion now has the 2 pi, and each conversion is tested against a
   signal with a known answer: the edges of a sinusoidal FM tone (Δf / (√2 · 2 pi f_m f0) rms), the edges
   of a PM tone through ``timing_from_dbc``, a slow current tone through the tank's mean impulse
   sensitivity, white current noise accumulated over ten cycles (2 pi^2 c T for a c / f^2 spectrum), the
   filter's whole noise on ``vctrl`` against kT (1 / C3 - 1 / (C1 + C2 + C3)), and a pump current tone
   against the charge balance I / (Kd Icp fref). Each fails at a factor of 2.

Sine drives that never stopped
   The slow nodes' sine drives gave a cycle count as their seventh parameter. That parameter is
   LTspice's, and ngspice ignores it, so the drives ran on through the charge kicks that followed them. The
   drives are now PWL currents, ramped in and out over 10 ns, and the kicks come first, from 25 ns, where
   the tank's amplitude is within 1 % of its final value.

Slow-node sensitivities
   The old reading fitted one 80 ns window beside a cubic drift while the oscillator still settled, and
   gave ``vset`` 2.28 GHz/V at ss. ``vset`` was then summed beside ``vctl``, although it reaches the tank
   only through ``vctl``, whose spectrum already holds its noise, and each node's one reading was applied at
   every offset.

   Each summed node (``vctl``, the top source's gate ``vbp``, the varactor bias ``vgb`` and the varactor
   well) is now driven at four tones of its own, 2.5 MHz apart from 2.5 to 40 MHz, each a whole number of
   cycles of a 400 ns window from 70 ns. Each tone's current is sized from the node's impedance (an AC run
   at the operating point) to move it by 2 mV. With 4 mV a tone the oscillator's mean frequency moved by
   about 13 MHz at ss, and the products of the tones fell on each other's frequencies. One least-squares
   fit beside a linear drift gives every tone's phasor in the tank frequency and in each node. A quadratic
   drift is nearly collinear with the one-cycle tone, and with it ``vctl`` read 48 mV at 2.5 MHz where it
   moved 4.4 mV. The sensitivity at a tone is the frequency's phasor over the node's own, the node's whole
   effect through whatever it moves. The model interpolates it linearly in log frequency between tones
   and holds the lowest and the highest tone's value beyond them. ``vset`` is not summed.

   The bench's readings at ss (band 4, cm code 22, ``vctrl`` 0.584 V) are given below in MHz/V, with a run
   of ``vctl`` driven alone (``python3 -m bench.noise driven``) at the same point.

   ========================  ========  ========  ========  ========  ===========
   Node                      2.5 MHz   7.5 MHz   20 MHz    40 MHz    run
   ========================  ========  ========  ========  ========  ===========
   ``vctl``                  673       956       1176      1213      model bench
   ``vctl``, driven alone    605                 1224                driven run
   ========================  ========  ========  ========  ========  ===========

   The other nodes read at their own tones in the same bench run:

   ==================  =====================================================
   Node                MHz/V at the tones
   ==================  =====================================================
   top source's gate   1301 (5 MHz), 885 (12.5), 648 (25), 583 (35)
   varactor bias       73 (10 MHz), 48 (15), 60 (27.5), 58 (37.5)
   varactor well       56 (17.5 MHz), 49 (22.5), 64 (30), 105 (32.5)
   ==================  =====================================================

   The bench reads ``vctl`` 11 % above the run of ``vctl`` alone at 2.5 MHz and 4 % below it at 20 MHz.
   ``vset`` driven alone at the same point moves the tank 75 MHz/V at 2.5 MHz and 182 MHz/V at 20 MHz,
   and ``vctl`` follows it by 0.123 and 0.143 V/V.

   At band 3 (code 22, 0.585 V) the run of ``vctl`` alone reads 631 MHz/V at 2 MHz and 1327 MHz/V at
   20 MHz, against the review's 0.65 and 1.33 GHz/V.

   Each summed node was also stepped alone in a settled oscillator at the same point (``python3 -m
   bench.noise step``), held 240 ns and read over its last 20 ns, since the varactor bias takes about
   100 ns to recover after a step. The model bench takes no DC reading, and below the lowest tone the
   model keeps that tone's value. For ``vctl`` that value lies above the DC reading, so the estimate errs
   high. For the top source's gate and the varactor bias it lies 20 and 23 % below, and raising both
   nodes' whole curves by that much would take the estimate at ss to about 0.90 ps. The step runs start
   at 100 ns, while the oscillator still drifts by about 0.3 MHz every 20 ns, so their readings carry
   that drift over the hold.

   DC steps in the bench's own run were tried once. After the tones, each node was stepped in turn and
   kept (varactor bias and well held 80 ns each, then ``vctl`` 120 ns, then the top gate 80 ns, read over
   the last 20 ns of each hold), which made the run 870 ns long. The model bench at ss
   (``signoff sim signoff/mobiq.toml model --corner ss`` on the working tree after commit f2e17c9,
   schematic) then read ``vctl`` 362, the top gate 1795, the varactor bias 355 and the well 47 MHz/V at
   DC, and 0.921 ps. The varactor bias's reading is four to seven times its tones' and the step run's,
   because its 1 MHz step is read while the tones' ramp-out still settles on that node, and the bench
   took 1361 s of CPU against 956 s in the run without them, both on a machine shared with other work. The steps were taken out again, and the DC
   reading stays open.

   ==================  ===========  ====================
   Node                DC, MHz/V    step
   ==================  ===========  ====================
   ``vctl``            333          12.5 mV
   top source's gate   1631         10.3 mV
   varactor bias       95           9.9 mV
   varactor well       55           39.8 mV
   ==================  ===========  ====================

   The sensitivity run is 480 ns of the oscillator where the old one was 150 ns. The model bench read 122,
   161 and 167 s more CPU at tt, ss and ff than in the clean-clone CI run of commit 6fc974a, on a machine
   shared with other work.

Foot working as a transconductor
   The foot's comment gave 35 mV across ``XMF`` in triode at ss. In the running oscillator at band 3
   (``python3 -m bench.noise foot``, mean over 80 to 100 ns) it reads as below, so ``vctl`` moves the
   core's current as well as its common mode. No device was changed.

   ======  =======  ==========  =====================  =========================  ========
   Corner  cm code  ``vctrl``   foot (``XMF``)         replica's foot (``XRF``)   ``vctl``
   ======  =======  ==========  =====================  =========================  ========
   tt      17       0.639 V     0.202 V at 1.265 mA    0.189 V at 78.0 uA         0.661 V
   ss      22       0.585 V     0.213 V at 1.140 mA    0.221 V at 72.3 uA         0.673 V
   ff      14       0.707 V     0.201 V at 1.389 mA    0.174 V at 83.7 uA         0.642 V
   ======  =======  ==========  =====================  =========================  ========

Jitter estimate
   The estimate now meets its row at ss and stays under 1.5 ps at every corner. It misses the stretch
   row at ff only. At ss the slow nodes give 0.65 ps together, slightly over the 0.6 ps that the plan
   gives them. Each figure is in ps at the middle target (5.00 GHz), with the bench's CPU and wall time.

   ====================  =========  =========  =========
   Source                tt         ss         ff
   ====================  =========  =========  =========
   ``vctl``              0.708      0.558      0.914
   top source's gate     0.522      0.321      0.727
   pump                  0.443      0.499      0.384
   filter                0.189      0.215      0.159
   varactor bias         0.174      0.074      0.333
   tank                  0.132      0.115      0.160
   reference             0.136      0.135      0.136
   divider               0.066      0.065      0.066
   varactor well         0.020      0.009      0.031
   total                 1.038      0.867      1.303
   band, ``vctrl`` (V)   3, 0.639   4, 0.584   1, 0.713
   CPU, wall (s)         847, 504   956, 604   867, 515
   ====================  =========  =========  =========

   The model bench took 725, 795 and 700 s of CPU at tt, ss and ff in the clean-clone CI run of commit
   6fc974a. These runs shared the machine with other work, so their times read high by an unknown
   amount.


Phase window
------------

The phase detector gives the lock detector one bit a reference cycle, ``late``, for the phase-window check
of the design review ("MR5"). A light tap on ``ref`` drives an inverter into an rppd RC (18.5 kohm into
20 fF of cap_cmim) and a second inverter, and that delayed edge (``sample``) clocks a static master-slave
flip-flop whose input is high while ``up`` or ``dn`` is on. The flip-flop holds its decision until the next
sampling edge, so the logic takes ``late`` on the next ``clk_ref`` rise. The pump bench runs the five
``vctrl`` points of the offset sweep side by side, each at its own zero-charge phase, through eight
reference cycles. The first cycle carries the start-up and is skipped, and the others are locked, or carry
a reference lead of 1.2 ns, a feedback lead of 1.2 ns or a 0.8 ns slip (two lost edges of the 2.5 GHz
divider input).

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
   * - Window, ``ref`` to ``sample`` (``late_window_ps``)
     - 678.4
     - 881.2
     - 523.2
   * - Longest ``up`` or ``dn`` pulse in lock (``locked_pulse_max_ps``)
     - 177.4
     - 234.1
     - 137.1
   * - Window less that pulse (``late_margin_ps``)
     - 501.0
     - 647.1
     - 386.1
   * - Sampling edge after the detector's state ends in lock (``late_clearance_ps``)
     - 206.4
     - 236.7
     - 165.7
   * - ``late`` in the 15 locked cycles
     - 0
     - 0
     - 0
   * - ``late`` in the 5 cycles with the reference 1.2 ns ahead
     - 5
     - 5
     - 5
   * - ``late`` in the 5 cycles with the feedback 1.2 ns ahead
     - 0
     - 0
     - 0
   * - ``late`` in the 5 cycles with a 0.8 ns slip
     - 5
     - 5
     - 5
   * - Zero-charge phase, worst (``offset_ps``), before and after
     - -9.39, -9.16
     - 8.35, 8.79
     - -13.44, -13.19
   * - Detector gain, worst (``detector_gain_worst``), before and after
     - 1.233, 1.236
     - 1.347, 1.349
     - 1.168, 1.172

The figures come from ``signoff sim signoff/mobiq.toml pump --corner CORNER`` on commit d064ed9
(schematic). The figures before are those of commit 6166a01, at tt from the same bench and at ss and ff
as recorded for the pump rows. At tt the bench took 444 s of CPU against 233 s before, with two other
simulations beside it, and the window run about 90 s of that.

A reference-leading cycle sets ``late`` from errors well under the clearance above, because the sampling
latch's setup time comes off it. The 0.8 ns slip is therefore caught at
every corner, although the ss window is longer than the slip. A leading feedback edge never sets
``late``, because the reference resets ``dn`` within a reset pulse of its own edge, long before the sample.
Slips of that sign rest on the count.

``late`` changes 0.6 to 1.1 ns after the reference edge (the detector alone with one reference edge and no
feedback edge, ff to ss, 16.5 kohm, and about 50 ps more with the kept resistor), so the logic's
flip-flop on ``clk_ref`` has that long for hold.

Window sizing
   The RC and the slow-input inverter behind it make about 80 % of the window, so the window spreads over
   the corners as the reset pulse does, and the margin is smallest at ff. In a trial deck of five
   detectors with the pump-gate loads of ``sizing/pfd_dev.py`` (working tree of branch pfd), 31 kohm gave
   windows of 0.97, 1.23 and 0.77 ns at tt, ss and ff, and 15 kohm gave 0.61, 0.81 and 0.47 ns with 342 ps
   over the ff pulses. In the pump bench 16.5 kohm left 344 ps over the ff pulse and 124 ps of clearance
   (commit 8b020a5), and 18.5 kohm, the value kept, leaves 386 and 166 ps, so the plan's 0.35 ns over the
   longest locked pulse holds at every corner.

Sampled node loads the detector
   The first flip-flop input was a NAND of ``upn`` and ``dnn``. It moved the zero-charge phase to -10.18 ps
   and the detector gain to 1.315 at tt, against -9.39 ps and 1.233, because ``upn`` is far more lightly
   loaded than ``dnn``. The attempts, each from the pump bench's offset sweep at tt and ss (the whole bench,
   or its current and offset runs alone on the changed cell, working tree of branch pfd), give the worst
   offset and the worst gain:

   1. NAND of ``upn`` and ``dnn``: -10.18 ps and 1.315 at tt.
   2. NAND of ``upb`` and ``dnb``: -8.58 ps and 1.252 at tt, 9.09 ps and 1.363 at ss.
   3. AND-OR of the latch nodes ``a1``, ``l1``, ``a2`` and ``l3``, loaded alike on both sides: -9.75 ps
      and 1.249 at tt, -8.71 ps and 1.358 at ss, through the reset timing.
   4. The taps on ``ref`` and ``fb`` alone, without the sampled gate: -9.45 ps and 1.233 at tt.
   5. A minimum inverter on ``up`` and a NAND input on ``dnb``: -9.16 ps and 1.236 at tt, 8.79 ps and 1.349
      at ss. This is the design as it stands.
   6. As 5, with a second minimum inverter on ``dnb``: -9.28 ps and 1.237 at tt, 8.67 ps and 1.350 at ss.
      Not kept.

   Against the cell before, the worst gain rose by 0.002 to 0.004 and the worst offset at ss by 0.44 ps,
   while tt and ff improved by 0.23 and 0.25 ps. Both rows stay as they were (offset met at tt and ss, gain
   missed at every corner).

Slave latch undecided at the operating point
   With a full keeper the slave is bistable at DC. In the trial deck, with a ``.nodeset`` to the low state
   inside the cell, the operating point put ``late`` high at ss and low at tt and ff, and a ``.nodeset`` to
   the supply still came out low at tt, so the cell's ``.nodeset`` does not hold. An ``.ic`` inside the cell
   made the transient's operating point fail. The keeper now holds only the low state, and an off NMOS on
   the storage node out-leaks the two off PMOS above it when the detector idles, so the operating point has
   ``late`` low. A high state then lasts more than 20 us (one reference edge and a late feedback edge, then
   no more edges, at tt, ss and ff).

Master floating at the sampling edge
   With one reference edge and no feedback edge at ss, the master's storage node fell, rose over half
   supply as ``sample`` rose, and fell again, so the slave passed a glitch. The master's input NMOS was
   clocked by ``samplen``, which falls an inverter delay before ``sample`` turns the keeper's NMOS on, and
   the node floated low between them. The input NMOS now takes ``samplen_late``, an inverted copy of
   ``sample``, and the glitch is gone at tt, ss and ff.

Detector start state
   The ``.nodeset`` on ``upn`` and ``dnn`` does not always hold. In the trial deck at ff, one of five
   detectors started with ``dnn`` low and two with ``a2`` and ``dnn`` at mid-rail, and with a lead longer
   than the reset pulse a detector then pairs the wrong edges for the whole run. The window run opens with
   two locked cycles, which clear the state, and skips the first. The cell itself is not changed for this.

Whole loop's operating point at ff
   The clean-clone CI run of commit 28da1a9 stopped the loop bench at ff: the whole deck's transient
   operating point failed ("timestep too small, trouble with node ref") after the calibration had
   passed. The deck ran at tt and ss, and with the phase window's devices taken out of the cell it also
   ran at ff. The window's slave keeps its low state through leakage alone, which at -40 C leaves its
   node nearly floating in the operating point. A ``.nodeset`` on the flip-flop's nodes did not help,
   and an ``.ic`` with ``late`` low (``m1`` and ``s2`` high, ``m2`` and ``s1`` low) let the first 8 ps run
   at ff. Both loop decks now start the flip-flop so, beside the ``.nodeset`` on the reset loop. The cell
   is not changed.

Model bench's share of CI
   In the clean-clone CI run of commit 28da1a9 the model bench took 1000, 1093 and 1028 s of CPU at tt, ss
   and ff, while the loop-gain bench already reads all three targets. The model bench now trims and
   measures the loop at the middle target (5.00 GHz) alone, where it reads noise and ripple. At tt it
   then took 730 s of CPU and gave the same band, lock voltage, output pushing and ripple, and 1.0366 ps
   against 1.0359 ps (``signoff sim signoff/mobiq.toml model --corner tt``, schematic, beside one other
   bench run).

CI after the noise, ripple and lock-detect repairs
   The clean-clone CI run of commit e8dd410 (empty HOME, eight cores, nothing else running) passed with
   SIGNOFF OPEN in 2013 s and 182.1 CPU-minutes (``/usr/bin/time -v``), with three of three faults caught.
   The spec check took 1407 s and the fault check 596 s, against 955 and 708 s for commit 6fc974a. The
   loop-gain bench adds 385 to 525 s of CPU a corner to the spec check, and the filter fault now reruns it
   in place of the model bench. The model bench took 751 to 859 s a corner with the longer slow-node run and
   the output path in the oscillator's run, and the loop bench 813 to 868 s, against 700 to 754 s before
   the phase window was added to the PFD.
   The clean-clone CI run of commit 376da95, after changes to documents and one testbench helper, passed
   the same way in 1835 s and 165.9 CPU-minutes with the same figures, so the CPU total moves by about
   16 minutes between two runs of equal work on this machine.

Drawn lcvco
-----------

``layout/lcvco.py`` draws the block from the kit's PCells in four parts, stacked down from the edge where
the coil sits: the core with the replica (181.1 x 61.7 um), the bank with the common-mode sense (57.3 x
51.1 um), the divide-by-2 (30.4 x 69.6 um) and the varactors with their bias and well filters (132.8 x
170.6 um). Each part is symmetric about the tank's axis, and the tank runs over all of them in two
TopMetal1 columns 3.6 um apart. Supplies and ``vbr`` run on Metal3 tracks beside the parts. The block is
207.1 x 374.1 um (77483 um2, signoff's lvs figure). The notes below are the failures met while it was
drawn, each with its cause and fix. Figures are from the extracted layout unless a note says otherwise.

Bias decoupling above the MIM limit
   ``XCB`` (77.5 x 77.5 um, 9 pF) broke rule MIM.g, which allows 5625 um2 a MIM. It is now two caps of
   54.8 x 54.8 um in parallel (``XCB1``, ``XCB2``) in ``analog/varactor.spice`` and in the layout, with the
   same area.

Bent resistors and the two LVS decks
   A bent rppd PCell takes ``l`` as the length of each stripe. Magic counts every bend as 2 w + 0.18 um more
   (``XRD`` drawn as two stripes extracted 35.83 um against 33.65 um, ``XRW`` 395.62 um against 385 um),
   and the kit's KLayout deck reports a bent rppd as its stripe length plus w with a separate bend count.
   No single schematic length satisfies both decks. Every rppd is now straight, and the long ones
   (``XRF`` 192 um, ``XRW`` 385 um) are eight and ten straight stripes at the bent PCell's own pitch
   (0.68 um), joined end to end on Metal1. Both decks merge the stripes in series and match the schematic.

Small rules met once
   Resistor pitch of 1.2 um broke EXTB.b and Sal.b (1.4 um, or 0.68 um with the markers merged, is clean).
   Single via landings of 0.29 x 0.29 um broke Metal2 and Metal3 minimum area, and a one-finger gate's
   Metal1 bar broke M1.d; the ``Mos`` gate bar is now at least 0.35 um long, and the parts lengthen their
   single landings. Neighbouring pmos units at 1.7 um pitch left 0.02 um slivers between their pSD
   (pSD.b), so pSD is drawn across each row. A Metal4 strap on a part's edge and a MIM bottom-plate stack
   over a vss stub (vdd shorted to vss in LVS) were moved.

Tank wiring in the core
   The first core drew its drain straps as wide Metal4 bars side by side and its cross-coupled gate lines
   on Metal2 beside the other net's drains. Its extraction had 101.2 fF between ``tank_p`` and ``tank_n``
   and 102 to 114 fF from each to other nets, about 316 fF a side in the differential tank. Each drain
   now has a narrow strip over its own finger, the two tank nets' straps sit on different metals and
   their risers on different metals, and the gate lines keep clear of the other net's drains. The core
   alone then extracted 19.4 fF (signoff's pex of the part in a scratch configuration, layout) between the tank nets and 82 fF from each to all other nets. The 10 um
   pmos fingers' own Metal1 sets a floor of about 65 fF a net (one unit extracted without its drain
   wiring). Attempts that gave less than 1 fF each (a wider strap gap, straps 2 um apart, a narrower lower
   strap, one strap order in both rows) were not kept.

Divide-by-2 outputs
   With the first top cell the phases ran down Metal3 tracks to the block's lower edge and carried 76 fF
   each, and the extracted divider did not divide at tt (outputs within 70 mV of each other, a nominal run
   of the div2 bench on Magic's extraction). The phases are now pinned where they leave the divider,
   since the output buffers sit beside it. The divider's own output rails were then 0.4 um apart and
   carried 33 fF each (15 fF between ``ip`` and ``in``). They are now 1.6 um apart, with the hold units'
   jumpers turned away from the other output and the cross-coupling lines 4.4 um apart, which gives 19.9
   to 20.2 fF each (signoff's pex of the whole block), 4.0 fF between the outputs of a latch, and no net coupling from I to Q. The last 5 fF
   would need another floorplan (master and slave side by side).

Fingers in the extracted netlist
   Magic extracts every finger as its own device: 624 transistors, 76 of them shorted dummies, against the
   schematic's 40. A nominal div2 run at tt on that netlist took 142 s of CPU against 40 s on the
   schematic. A first reduction summed each transistor's parallel fingers into one device of the
   schematic's width and ng. It matched the schematic, but the kit's model gives a device of ng fingers
   less drain capacitance than the same fingers apart (an nmos of 32 fingers of 4.5 um at 5 GHz: 67.9 fF
   against 95.8 fF, with the same diffusion areas), and the oscillator ran 9.4 % fast (5.263 GHz against
   4.811 GHz on Magic's netlist, band 3, vctrl 0.6 V, tt). ``layout/fingers.py`` now folds only identical
   fingers (same model, size, gate, bulk, and the same diffusion net, area and perimeter on each side, in
   either direction) into one instance with ``m``, which the model multiplies exactly (95.80 fF for 32
   fingers either way), drops the shorted dummies and keeps every wiring capacitor. The folded netlist
   has 56 instances and gave 4.8107 GHz at the same point against 4.8106 GHz on Magic's netlist, and a
   nominal div2 run at tt took 45 s. ``make layout`` writes it, and ``signoff/lcvco.toml`` names it as the
   block's extraction, which signoff checks against the schematic and against Magic's capacitance.

The kit's KLayout LVS
   ``make lvs-klayout`` runs the kit's ``run_lvs.py --run_mode=deep``. Its reader takes the schematic's kit
   subcircuits only as M, C and R elements, so the target writes a CDL copy of lcvco's files. On the
   hierarchical GDS the deck stopped with an internal error of KLayout's netlist compare (the drawn parts
   do not follow the schematic's subcircuits), so it reads a flattened copy. It then matches (Status PASS,
   "netlists match"), and ``make test`` runs it. The script's exit code is 0 even on a mismatch, so the
   target reads its Outcome line.

Extracted oscillator against the schematic
   ``python3 -m bench.tuning --corner tt`` on the schematic and on the folded extraction (``SIGNOFF_NETLIST``
   set to it), every band at vctrl 0.2 to 1.0 V, gives the extracted oscillator 2.9 to 5.2 % below the
   schematic. Band 0 at 0.3 V falls from 5.335 to 5.058 GHz and band 7 at 0.9 V from 4.657 to 4.520 GHz,
   so at tt the highest band no longer reaches 5.10 GHz. The oscillator level still adds its 10 fF a side
   estimate in both runs. The extraction gives 166 fF of wiring a tank side (35.6 fF between the sides),
   19.9 to 20.2 fF a phase and 29.8 fF on ``vctl``, against the schematic's estimates of 10, 4 and 5 fF.
   The band plan is moved to the extracted block with the loop's benches (``signoff/pending``,
   ``extracted-loop``).

Quadrature on the extracted block
   The div2 bench on the extracted block gives 1.06 to 10.69 deg over seeds 1 to 10 at tt (``signoff run
   signoff/lcvco.toml``, the same in the clean-clone CI run of commit fdec204), and 0.59, 0.45 and 0.62 deg at tt, ss and ff
   without mismatch. The buffers stay schematic in this bench, and their spread, 1.38 to 7.98 deg on the
   schematic block, is the row's known cause. A first run on a netlist whose fingers were summed with ng
   gave 3.10 to 13.34 deg; it is not counted (see "Fingers in the extracted netlist").

CI with the drawn block
   The clean-clone CI run of commit fdec204 (empty HOME, eight cores, nothing else running) passed with
   SIGNOFF OPEN for both configurations in 1904 s and 166.8 CPU-minutes (``/usr/bin/time -v``). The lcvco
   configuration added about 2 minutes of wall time (its ten div2 runs on the folded extraction, 92 s on
   eight cores) and its fault was caught by LVS. The mobiq configuration printed the figures of commit
   e8dd410 except the quadrature, 0.83 to 5.83 deg against 1.38 to 7.98 deg, since the varactor's bias cap
   is now two MIMs and every later device draws another mismatch sample.


Extracted lcvco in the loop
---------------------------

``signoff/mobiq.toml`` names lcvco's drawn layout and its folded extraction (``make layout``), so every
bench there simulates the extracted block; the other cells stay schematics. The notes below are the
failures met while the loop's benches were moved onto it, each with its cause and fix.

A schematic copy in every deck
   ``pll.spice`` and ``clockgen.spice`` included every leaf cell's file, so a deck on the extracted block
   held the schematic lcvco as well, and only ngspice's rule of keeping a subcircuit's first definition
   chose the extracted one. The levels now define no leaf cell: ``analog/cells.spice`` lists the leaf
   files (the schematic), and ``analog/cells_drawn.spice`` the same with lcvco's folded extraction, for the
   runs outside signoff that stand for the signed-off netlist (``make plant-cases``, ``make tuning``, the
   plots). A bench includes the netlist under test, then the schematic leaves that it lacks (lcvco's own
   configuration lists lcvco alone), then the levels. Every command bench that simulates lcvco prints a
   ``netlist:`` line naming which lcvco it took and from which file, and stops unless its deck defines
   lcvco exactly once. Two failures came with the split: the vco deck lost ``cml2cmos_front`` (signoff
   supplies a deck only the cells that it instantiates, and the deck loads the divider with the buffers'
   fronts alone), so it now includes the buffers' file itself; and signoff drops subcircuits of a cell's
   file that the cell does not use, which took ``tspc16_gates`` out of every deck with the whole clockgen,
   so that load now lives in ``clockgen.spice``. The oscillator level lost its 10 fF a side tank wiring
   estimate, which the extraction replaces; the estimates on the phases, ``vset`` and ``vctl`` stay, since
   they stand for wires outside lcvco.

Inner nets of the flat block
   The noise decks reach nets inside lcvco (the top source's drain and gate, the foot, the varactors' gate
   bias and well) by their schematic paths, such as ``xclk.xvco.xcore.top``. The extraction is flat and
   names that net ``xcore_top``, and ngspice takes a misspelt inner net as a new, unconnected one without a
   word. ``Corner.net`` now resolves each schematic path in the netlist under test and raises where the net
   is missing. The decks that took lcvco's parts apart now take the whole block: the core-noise deck forces
   the tank, the top, the foot, ``vbp`` and ``vctl`` of the whole lcvco with its divider's tail off; the
   supply-to-``vctrl`` deck holds the whole block's tank at 0.5 V with its foot off, so the varactors' bias
   comes from the block's own mirror; the feedback-path deck clocks the whole block's tank with its core
   unbiased, from a 1 ohm source, since the tank's capacitance would take most of the swing from the
   100 ohm source that suited the divider alone. At ss that deck then gave only two feedback edges: its
   clock's 0.2 V a side left the extracted divider's outputs at 0.15 V, too little for the feedback
   buffer. The vco bench on the extracted block reads 1.127 V differential pp at ss (band 4, vctrl 0.3 V),
   0.28 V a side, and the deck now takes that (0.3 V at tt and ff as before); at 0.28 V the divider's
   outputs swing as at 0.3 V and the buffer toggles (scratch runs of the deck at ss). The feet's operating point (``python3 -m bench.noise
   foot``) reads device currents by their schematic names and runs on the schematic only.

Band plan on the extracted lcvco
   On the plan's 1.2 nH coil the extracted block's highest band reached 5.071 GHz at vctrl 0.3 V at tt
   (``signoff sim signoff/mobiq.toml vco --corner tt``, extracted lcvco), under the 5.10 GHz limit, and ff
   sits about 2.6 % below tt there. An AC run at 5 GHz with the tank held at 0.55 V (tt, ``vctl`` 0.45 V,
   ``vctrl`` 0.6 V, a scratch deck) gives each tank side, as single-ended capacitance: the schematic lcvco
   1439 fF, the extracted one 1617 fF, and of the schematic's the core 1152 fF, the varactors 140 fF, the
   bank with every bit off 92 fF (480 fF with every bit on), the divider's clock pairs 52 fF and the sense
   2 fF. The 178 fF that the extraction adds is twice the bank's whole off-state and more than the
   varactors, so neither the bank nor the varactors can take it back, and the core's pairs are sized for
   the headroom at ss (``vco-headroom`` in ``signoff/pending``, already 7 mV short), where a narrower pair
   needs more gate voltage. The coil, which stays a model outside the drawn block, moves instead from
   1.2 nH to 1.08 nH, with its Q of 11 at 5 GHz kept (series loss 3.085 ohm), which raises every band by
   about 5.4 %. Nothing moved in the layout. The vco bench on the extracted block then gives 4.778 to
   5.349 GHz at tt, 4.763 to 5.403 GHz at ss and 4.768 to 5.270 GHz at ff, with 54.5, 47.0 and 61.9 % band
   overlap (``signoff sim signoff/mobiq.toml vco`` at each corner). The tank's parallel resistance falls
   from about 415 to 373 ohm with it, about 5 % less swing for the same current.

Floating nets in the extraction
   Magic's extraction of lcvco holds 43 floating nets (pieces of metal and poly joined to nothing but
   through capacitance, each tied to ground by a 1e15 ohm ``Rfloat``), 43 of the folded netlist's 104
   nodes, with 338 of its 687 capacitors on them. ``layout/fingers.py`` now removes each one by the
   star-mesh transform, which is exact for a node joined only by capacitors, and sums parallel capacitors
   (483 capacitors are left). The vco deck at ff took 150 s on the folded netlist before and 125 s after
   (scratch runs of the signoff deck, started together), against 117 s with the schematic lcvco in an
   earlier batch, and every band's frequency agreed to the six digits printed. Dropping the capacitors under 0.2 fF instead, as Magic's ``cthresh`` would, saved the same time
   but moved band 0 by 4 MHz, and was not kept.

The varactor fault on the drawn block
   The fault that draws the varactors' coupling capacitors at a tenth of their side patched the schematic
   alone. With the extracted block in the loop's benches, that copy would still simulate the unpatched
   layout. The patch now carries the same slip into ``layout/lcvco.py`` (keeping each capacitor's inner
   edge, its bottom-plate tab and its top-plate sheet on the smaller plates, so that the block still
   extracts and matches), and the fault's build is ``make layout``.

The loop's figures on the extracted block
   In the clean-clone CI run of commit 652d467 every lock row holds (phase error 0.59 to 1.52 ps, ten
   feedback edges, 54 to 61 % of the offset removed), and the model now agrees with the settling run
   within 11.3 to 14.1 % at every corner, where the schematic lcvco gave 21.1 % at ss; the model's pending
   row is removed. The lock points moved to band 4 at tt and ss and band 3 at ff, with KVCO at lock -274
   to -283 MHz/V against -318 to -330 MHz/V on the schematic, so the gain trim picks pump code 8 where it
   picked 5, and bandwidth (4.61 to 5.29 MHz) and phase margin (51.0 to 55.3 deg) stay inside their rows.
   The jitter estimate falls to 0.65 to 0.93 ps, mostly through lower sensitivities to ``vctl`` and the top
   source's gate. Deterministic jitter at ss rose to 17.2 ps, from an output-path pushing of 847.6 ps/V
   there (178.5 and 132.0 ps/V at tt and ff); that rise is not traced yet. The quadrature spread under
   mismatch is 1.06 to 13.72 deg.

The logic bench on the extracted block's plant
   ``make plant-cases`` redrew the plant's cases from the extracted lcvco. Two cases that passed on the
   schematic's cases now fail: the gain trim with a KVCO 0.7 times the plant's and a count error of -1
   sets ``gain_fail`` (code 15, the pump's highest, leaves the loop gain 0.888 of its target, and the
   trim's own count misses by more than an eighth), and the cold start with the shortest count windows
   sets ``gain_fail`` too (STATUS 0x42). With the nominal code at 8 the pump's 16 codes leave less room
   for a weak KVCO. Both stay in as listed misses (``tb/listed_misses.toml``) and in ``logic-misses``; a
   wider pump range or a finer gain count is the fix to weigh, and neither was tried.

CI on the extracted block
   The clean-clone CI run of commit 679bd94 (empty HOME, eight cores, nothing else running) exited 0 in
   2443 s with both configurations SIGNOFF OPEN and three of three faults caught in mobiq's, but used 217.8
   CPU-minutes (``/usr/bin/time -v``) against the 200 that CI must keep. Against the schematic lcvco (run of
   commit e8dd410, 182.1 CPU-minutes) the loop bench rose from 818 to 868 s of CPU a corner to 985 to 1098 s
   and the loop-gain bench from 385 to 525 s to 441 to 557 s, which the filter fault spends again; the model
   bench's decks now hold the whole block where they held its parts. The run of commit 652d467, the same
   way, took 2943 s and 258 CPU-minutes for the same figures and exited 2 on the logic bench's new misses
   and a pending row that its figure had met. A later clean-clone run of the same tree (commit a0c0c2d)
   took 2696 s and 243.7 CPU-minutes, so the CPU time of like runs varies by about a tenth. Commits
   652d467, 679bd94 and a0c0c2d are not in the history; their content is part of commit da6c598. The cuts below were made against that figure.

Shared calibration, vctrl capacitance and pump runs
   The loop, loop-gain and model benches each calibrated the oscillator at their corner in their own
   running deck (240, 337 and 191 s of CPU at tt, ``signoff sim`` of commit da6c598 with other runs on
   the machine), and the loop-gain and model benches each read the vctrl capacitance and characterised
   the pump at the same lock points. ``bench/shared.py`` now makes each such run once a corner. The
   first bench to ask makes it in its own folder under a file lock, and the others wait and read its
   result, each printing a ``shared run`` line that names the folder. A result is keyed by the run's
   name and arguments, the corner's header, the netlist that the corner's decks include (comment lines
   dropped, since signoff writes the bench's name there) and the source of every bench and model
   module, so it is read back only where the same run would give it again, and a fault's patched
   netlist runs its own. The calibration is now one procedure for the three benches: the common-mode
   trim, the logic's band search for 4.90, 5.00 and 5.10 GHz at the preset's middle level, every
   chosen band's low level from the highest band down and every high level back up, then the loop's
   second reading near its lock point. The loop-gain and model benches take each target's band as the
   band search leaves it, where they took the band nearest at the middle level from a walk of their
   own; at tt the band search gives bands 6, 4 and 3. At tt the three benches then took 774 (loop), 290
   (loop-gain, which made the calibration) and 928 s (model, which made the capacitance and pump runs)
   against 1002, 509 and 1061 s before, with bandwidth 4.835 to 4.955 MHz and phase margin 53.3 to
   55.3 deg against 4.872 to 4.967 MHz and 53.25 to 55.27 deg (``signoff sim`` at tt, three benches
   started together).

The whole deck's operating point
   With the shared calibration the lock voltage at tt moved from 0.65583 to 0.65628 V, and the loop
   bench's model agreement fell to 64.8 % with 126 % of the offset removed in ten cycles. The whole
   deck had run 20.0 MHz above the calibration: its operating point with vctrl held by ``.ic`` did not
   converge (gmin and source stepping failed), and ngspice's fallback, a transient operating point,
   drops the hold and left vctrl at 0.5926 V. At 0.65583 V and at 0.65628 V rounded to five digits the
   same deck converged (scratch runs at tt). The bench now reads vctrl at the first time point and
   starts again with vctrl held 10 uV higher when the hold was dropped, four times at most, then fails,
   and prints the tries. At tt the second try held, and the run gave phase error 1.535 ps, 60.3 % of the
   offset removed, model agreement 14.15 % and a pre-run 0.889 MHz below the calibration
   (``signoff sim`` at tt, commit a412e5f).

The cmfb bench's runs
   The runs that read no frequency (the five sweep codes, the search steps other than the last and the
   half step) now take steps of up to 10 ps, against 4 ps, which moved the sensed common mode by
   0.13 mV at most over 110 ns. The sweep's codes share one deck, and a search step is simulated only
   where the decisions read so far leave it open, since the decisions rise with the code as the
   successive approximation itself assumes. The bench prints the steps that it took from that rule. The
   bench took 226 s against 421 s at tt with every figure within 0.2 mV and the same trim path and code
   (``signoff sim`` at tt on da6c598, with and without the change of commit 702f989).

The pump bench's runs
   The offset run held the twenty (vctrl, lead) cases in one deck; it is now one run a vctrl point with
   its four leads, which must share a run, since the time steps follow all four leads' edges (a run a
   lead moved the 0.3 V offset from -9.16 to -8.22 ps and the gains by 1.2 to 2 %). The lock run and the
   phase window's run at each point are one transient, the window's cycles following the lock run's
   first six, so that its two opening locked cycles are the ones that the ripple is read over, and the
   idle time before the first edges and before the enable rises is shorter. The bench took 279 to 295 s
   against 459 to 461 s at tt with the old and new code run side by side, with the offsets, detector
   gains, enable figures and late counts the same to the printed digit but for 0.01 ps at 0.45 V, the
   window figures within 0.5 ps and the ripple within -1.5 to +2.1 % (``signoff sim`` at tt on
   da6c598, with and without the change of commit b8b060b). The same runs found the bench's 10 ps step unconverged at 0.3 V: the
   zero-charge phase there reads -9.16 ps at 10 ps and -7.61 ps at 5 and 2 ps (``mobiq:spec:pump_offset``
   in ``signoff/pending``). The step was not changed.

The model bench's runs
   The feedback path's deck, which clocks the divider with an ideal sine and holds no oscillator, now
   takes steps of up to 8 ps against 4 ps, and reads the feedback edges on a cubic through the four
   samples about each crossing, since a straight line at 8 ps moved the reading by 1.2 %. Its buffers on
   the quiet supply are their front stages, all that the divider sees of them. The sensitivity run
   drives its slow-node tones from B sources in place of sources stepped every 0.25 ns, whose points
   cost about 4000 time points, and ends 1 ns after its tone window. The three runs of the model bench
   that these touch took 489 s against 573 s at tt, with the jitter estimate 0.7170 ps against 0.7141 ps,
   feedback pushing 336.26 against 336.45 ps/V and the slow nodes' sensitivities within 2.65 %
   (``signoff sim`` at tt on da6c598, with and without the change of commit 1b7e73c, other runs on the
   machine). The tone window stays
   400 ns, since 16 tones 2.5 MHz apart cannot be told apart in less (380 ns moved the sensitivities by
   -28 to +132 %), and the 70 ns before the tones stays, since the oscillator still settles before it.
   The same reading of the deck found both bias blocks' ``ib_div`` outputs tied to the divider
   (``feedback-pushing`` in ``signoff/pending``).

The quadrature runs of both configurations
   mobiq's and lcvco's configurations both run the div2 bench at ten seeds at tt, on the same extracted
   block and the same schematic cells around it, and gave the same figures to the printed digit. The
   bench now passes its deck to ``bench/shared.py``, whose key for a run of one deck holds the deck and
   the definition of every subcircuit that the deck reaches, with comments and the order of the
   definitions dropped, so the configuration that runs second reads the first one's result for each
   seed. Both configurations' netlists gave the same key at each seed (seeds 1 and 2 compared).

CI after the cuts
   The clean-clone CI run of commit 60be416 (empty HOME, eight cores, nothing else running) exited 0 in
   2102 s and used 165.4 CPU-minutes (``/usr/bin/time -v``), against 2696 s and 243.7 CPU-minutes before,
   with both configurations SIGNOFF OPEN and three of three faults caught in mobiq's. Its figures are those
   of the runs before within the changes noted above: lock phase error 1.54, 0.97 and 0.61 ps, model
   agreement 14.2, 15.4 and 11.8 %, bandwidth 4.63 to 5.29 MHz and phase margin 50.95 to 55.3 deg at tt, ss
   and ff. The loop bench made each corner's calibration and read the pump runs, the model and loop-gain
   benches shared the capacitance and pump runs, the whole deck took a second operating point at tt, and
   mobiq's div2 runs were read from lcvco's.

Tried and not kept
   A settling run on steps of up to 25 ps, against 10 ps, took 116 s against 248 s at tt but moved the
   locked phase error from 1.535 to 0.473 ps and the locked offset from 1.328 to -0.297 ps (scratch runs
   of the settling deck from the same calibration and whole-deck figures), so the settling step stays
   at 10 ps. A quadrature bench that stops at 20 ns and projects the 30 to 40 ns window from an
   exponential fit of each phase's settling matched the simulated window within 1.3 % for seeds 1 to 10
   at 46 % of the CPU time, but the row's figure would then be a projection rather than a simulation,
   and it was not kept. Those runs showed the phases still settling at 40 ns (``mobiq:spec:quadrature``
   in ``signoff/pending``). The KLU solver saved about 4 % on the oscillator decks and was not taken up.


Benches that share nothing
--------------------------

Each bench now makes every run that it reads, in its own run folder, and ``bench/shared.py`` is gone with
its store under ``build/shared``. A bench's figure then no longer depends on which bench ran first, and a
fault planted in a block reaches every bench that simulates that block. The notes below are the changes
that made this affordable, with their runs.

One calibration for the three benches
   ``bench/calibration.py`` holds the one calibration that the loop, loop-gain and model benches run,
   each for itself: the common-mode trim at ss and ff in one or two readings (tt keeps code 17, which the
   cmfb bench's search leaves there), the band's three
   successive-approximation steps at the preset's middle level for each target, the bracketing pair
   (each chosen band's low level from the highest band down, then every high level back up), and the
   lock voltage interpolated on the quadratic through a band's three readings. The loop bench alone adds
   one reading near its lock point, since the quadratic misses the curve by a few MHz. The deck holds no
   reference, so a reading now takes one reference period, checked every half period, with the drift
   limits halved to keep the same rate of drift. The model bench reads only its middle target, and the
   loop-gain bench all three. At tt the loop bench's calibration took 6 readings (172.8 ns simulated,
   132 s) where it took 12 (339 ns, 712 s) for the shared one, with band 4, code 17, pump code 8 and a
   lock voltage of 0.65576 against 0.65628 V; the loop-gain bench's took 11 readings (243.2 ns) and the
   model bench's 5 (144.0 ns) (``signoff sim`` of each bench at tt, other runs on the machine). The
   corner table moved to ``model/corners.py``, so that ``model/netlist.py`` no longer imports from
   ``bench/``.

The whole deck's pre-run
   The whole deck started its tank at the idle common mode, about 0.05 V above the one it oscillates
   about, and the step reached the varactors' gates through their coupling, so the pre-run waited
   70.4 ns for the oscillator to settle at tt. The deck now holds both tank nodes by ``.ic`` at the common
   mode that the calibration read at its lock point (0.5479 V at tt), and the pre-run settles in 32.0 ns
   with 0.28 MHz of error against the calibration (-0.89 MHz before). The vctrl capacitance and the
   pump's characterisation run beside the whole deck. At tt the whole deck took 376 s against 1425 s and
   the loop bench 614 s of wall time and 688 s of CPU (``signoff sim`` at tt, other runs on the
   machine), with phase error 1.521 ps, 61.7 % of the offset removed, ten feedback edges, 10.78 mW and
   model agreement 10.1 % (1.535 ps, 60.3 %, 10, 10.78 mW and 14.2 % before). The loop-gain bench gave
   4.843 to 4.957 MHz and 53.31 to 55.29 deg at tt in 372 s of CPU, the same as before to the printed
   digit but for 0.01 deg.

Phase levels and the pushing fit
   No bench read the phases' levels at the serializer's gates, so a 0.32 V low at ss went unseen (design
   review, ER2). The model bench's pushing run now reads each cycle's low and high at the four gates
   against their own supply and prints the level farthest from ``vss`` and from the rail as signed shares
   of the rail (own rows ``phase_low`` and ``phase_high``, within 10 % either way), and the pushing fit
   now holds the ripple's second harmonic beside its fundamental and a quadratic trend, printing its
   residual and the harmonic's share. ``make paths`` on the extracted lcvco read 178.66 ps/V with a
   0.115 ps residual and 1.91 % second harmonic at tt, a low of -1.12 % and a high of -1.82 %; at ss
   849.72 ps/V, 0.505 ps and 12.01 %, a low of 38.66 % (0.437 V, not met) and a high of -1.31 %. The
   joint fit reads 0.09 % (tt) and 0.25 % (ss) above a fit of the fundamental alone. The model bench at
   tt gave 178.58 ps/V, 0.115 ps, 1.89 %, -1.17 % and -1.87 % (``signoff sim`` at tt).

Settled quadrature reading
   The div2 bench read quadrature over 30 to 40 ns of its run while the tank's common mode was still
   falling after start-up, from 0.561 V at the operating point to 0.486 V at seed 10, with a time
   constant near 12 ns that every level of the output path followed. Seeds 6 and 10 read 11.32 and
   13.72 deg in that window against 11.69 and 14.31 deg once settled (scratch runs of the signoff deck to
   120 and 150 ns, extracted lcvco). The bench now runs to 70 ns, past five of those time constants, and
   reads the spacings over its last 10 ns. It also prints ``quad_settling_deg``, the largest change of a
   spacing from the 10 ns before, and stops with an error when that change exceeds 5 % of the figure and
   0.01 deg. The varactors' ``vgb`` still returns with 79 ns, but it moved the spacings by 0.003 deg from
   100 to 150 ns. A start with the tank's common mode, top and foot held at their settled values was
   tried and not kept, because start-up kicks the buffers' bias nodes, which left the reading 0.1 deg
   high at 30 ns. Over seeds 1 to 10 at tt the bench read 1.02 to 14.26 deg, with settling figures of
   0.006 to 0.061 deg and a standard deviation of the 40 spacings of 6.14 deg (``signoff run`` of
   ``signoff/lcvco.toml --only spec``, extracted layout), at 82 to 97 s of CPU a seed against about 49 s
   before. Seed 10 at a 2 ps step read 14.339 against 14.262 deg at 4 ps, so the 4 ps figure is about
   0.7 % low; the step was not changed. ``python3 -m bench.quadrature_spread`` prints the spread of a
   sign-off run's spacings, and ``make test`` runs it for both configurations. With the divider's spacings
   no longer passed between the two configurations, each runs its ten seeds.

Confirmed common-mode code
   A comparator stuck low from the fine trim's second decision left code 16 with no ``cm_fail``, 32 mV
   from the setpoint (design review, ER5). After the half-LSB step the trim now reads the comparator at
   the code below the kept one and then at the code above, each eight times once it has settled, and
   keeps the code only when at least five reads are low below and at least five are high above;
   otherwise it sets ``cm_fail``. A kept code at either end of the range, which has no neighbour on one
   side, sets ``cm_fail`` too. The logic bench holds the comparator stuck high and stuck low from each of
   the coarse and fine trims' steps and from the half step (22 cases, every one setting ``cm_fail`` with
   the pump off), and runs the ss trim with 2 mV of 20 MHz ripple on the sensed common mode at eight
   ripple phases, with the threshold at its own place and half-way between its two nearest codes. No
   ripple case sets ``cm_fail``. The half-LSB step still reads once, so at three ripple phases it keeps
   code 17 (2.8 mV from the threshold) over 18 (0.8 mV); those three checks stay in as listed misses.
   The confirmation adds about 1.8 us to the cold start (89.27 us against 87.5 us, logic bench).

Looser placement for the control logic
   The flow placed mobiq_ctrl at a density of 0.6 with abutting cells, whose pins' Via1 pads then sat
   on neighbouring Metal2 tracks. The detail route began with 1202 violations and took 512 s of CPU on
   one thread, with 62 s in the global route (flow bench on this machine, scratch run of the committed
   configuration). The cells are now padded by four sites in global placement and two in detail
   placement, with no density add-on, so the placer spreads them over the same core, and the global
   route keeps 80 % of Metal2 free for pin access. The detail route then began with 487 violations and
   ended with none after six iterations in 164 s, the global route took 33 s and the whole flow 249 s
   of CPU (``signoff sim signoff/mobiq.toml flow``), with setup slack 0.240 ns at the slow Liberty and
   hold slack 0.053 ns at the fast one, 3357 cells and the same die of 129586 um2 (core 104255 um2,
   44.3 % utilised). Among the configurations tried in scratch runs, a lower density alone (27.9 %
   utilised, a die of 198978 um2) still began with 1138 violations, and Metal2 kept for pin access
   alone with 848; padding with Metal2 held back gave 487 to 650.

CI with benches that share nothing
   The clean-clone CI run of commit e29095d (empty HOME, eight cores, nothing else running) exited 0 in
   2087 s with both configurations SIGNOFF OPEN and three of three faults caught in mobiq's, and used
   190.7 CPU-minutes (``/usr/bin/time -v``), against 180.7 for run P, in which the benches shared their
   runs. The loop bench took 707, 796 and 853 s of wall time at tt, ss and ff inside the parallel run,
   within the 15 minutes a corner sought, where the slower machine that the review names took 2684 and
   2644 s at tt and ss and passed the 45-minute time-out at ff. The CPU time stays over the 150 CPU-minutes sought: each of the three benches now pays for its
   own calibration at every corner (6 to 8 readings in the loop bench, 5 to 7 in the model bench and 11
   to 14 in the loop-gain bench), the filter fault's three loop-gain reruns took 1115 s, and the divider's
   settled reading doubled its seeds' cost while both configurations now run them. Its figures are those
   of run P within the changes above, but for the split run at ff, whose whole deck's pre-run settled at
   its first check, 19.2 ns after start-up and 0.995 MHz from the calibration, so the two halves now
   differ by 6.29 % where they differed by 2.00 % (``split-match-ff`` in ``signoff/pending``). The run's
   largest process was the calibration of the filter fault's loop-gain run at ff, at 7.6 GB. A scratch
   calibration at tt with only the readings' vectors saved reached the same 0.4 GB and took the same
   130.5 s of CPU as without, so the growth is not the deck's stored nodes, and its cause is not found
   (``ngspice-memory``).



Room in CI's CPU time
---------------------

Run Q stayed over the 150 CPU-minutes sought (design review, ER6). The notes below say where the time
goes, what was tried to cut it, and what was kept.

Where the CPU goes
   By run Q's per-bench figures (README), the three benches' calibrations and the filter fault's reruns
   of the loop-gain bench's took about a fifth of CI's CPU time, the div2 bench's twenty seeds a seventh,
   the loop bench's whole deck and settling run a sixth, and the model bench's sensitivity run (471 ns
   of the oscillator) a twelfth. In ngspice's own account of 20 ns of the calibration deck at tt
   (``rusage all``, scratch run, extracted lcvco) the devices' model evaluation took 11.5 of the 13.3 s,
   at 3.3 Newton iterations for each 4 ps step, and the matrix's factor and solve 1.0 s; the settling
   deck spent 1.0 ms on each iteration, at 10 ps steps, against 0.69 ms for the oscillator deck. The
   KLU solver saved 2 % of that run, ``.options bypass=1`` nothing. Each cold start of a calibration
   takes 64 to 74 ns of simulated time (one at tt, two at ss, three at ff, since the common-mode trim
   starts the oscillator again at each new code), about half of a calibration's run at ss and ff.

Calibration started at the comparator's target (tried, not kept)
   The calibration deck held both tank nodes by ``.ic`` at ``vtarget``'s operating point (0.5566 V at tt,
   against 0.5977 V idle and 0.5479 V while oscillating), as the whole deck's start at the calibrated
   common mode had cut its pre-run. The sensed common mode still rose to 0.5724 V in the first 10 ns,
   and the tank's frequency turned near 13 ns, where the first reading's two halves read no drift, so
   that reading was taken 12.7 MHz under the 5007.76 MHz that the tank reaches from the idle start,
   and band 4's lock voltage at tt moved from 0.6583 to 0.6493 V. The three-target calibration saved
   25.6 of 243.2 ns at tt and 28.8 of 387.2 ns at ff (scratch runs of ``bench/calibration.py``,
   extracted lcvco). Not kept.

Restarts that keep the old plot
   The calibration's ngspice grew to 7.6 GB at ff (``ngspice-memory``). A session that runs a transient,
   destroys its plots and starts a new one reached 7.6 GB with a stop time of 3.6 us and 1.3 GB with
   0.6 us, with or without a ``save`` of five vectors, and spent 11.5 s of system time on it; the same
   session without ``destroy all`` reached 69 MB (scratch runs of the calibration deck at tt, three 5 ns
   transients). The calibration's restart at a new common-mode code now leaves the old plot in place
   and starts a new transient, whose plot the session reads. The three-target calibration at ff gave
   the same codes, lock voltages and 387.2 ns as before and reached 0.84 GB against 7.45 GB (scratch
   runs).

The divider bench's feedback load
   The div2 deck hung the whole of tspc16 on the feedback buffer, 67 transistors behind gates that are
   all the phases see of it, where the model bench's pushing run already hangs ``tspc16_gates``. The deck
   now hangs ``tspc16_gates``, so tspc16's dynamic nodes need no ``.ic`` either. Over seeds 1 to 10 at tt
   the worst spacing moved by -0.072 to +0.056 deg (14.222 against 14.262 deg at seed 10, 0.980 against
   1.024 at seed 3), within the 4 ps step's 0.7 %, and a seed took 58 to 69 s of CPU against 76 to 89 s
   in run Q (``signoff sim signoff/mobiq.toml div2 --corner tt``, extracted lcvco, other runs on the
   machine); a 20 ns stretch of the deck took 16.5 against 21.6 s alone. tspc16 left the bench's cell
   list with it.

The pre-run judged on two checks
   At ff the whole deck's pre-run settled at its first check, 19.2 ns after start-up, while 0.995 MHz
   from the calibration, because a frequency that turns on its way shows no drift at the check where it
   turns (``split-match-ff``). The pre-run now ends at the second settled check in a row. At ff it then
   settled at 25.6 ns, 0.870 MHz from the calibration, and the split run's halves differed by 5.47 %
   against 6.29 %, with a lock phase error of 0.712 ps, 58.76 % of the offset removed and model
   agreement 6.31 % (``signoff sim signoff/mobiq.toml loop --corner ff``, extracted lcvco, other runs on
   the machine); the row stays open, since the tank is still drifting when the pump starts. At tt the
   pre-run went from 32.0 to 38.4 ns, 0.207 MHz from the calibration against 0.280 MHz, the halves
   differed by 0.30 % against 0.69 %, and the lock phase error read 1.515 ps with model agreement
   10.82 % (1.521 ps and 10.14 % in run Q; the same command at tt).

The common-mode trim's first code at each corner
   The trim at ss and ff first read code 17 and then the code that reading predicted, and each code
   read cost a cold start: at ff it read 17, 14 and then started again at 15 for the band search. It now
   reads first at the code that it left at each corner in the clean-clone CI run of commit abb9172 (22 at
   ss, 15 at ff; tt keeps 17 unread, as before), and reads a second code only when the first reading lies
   over half a code from the target, so a start code that moves with the design costs time, not the
   code. The loop-gain bench at ss gave the same codes and figures to the printed digit in 265.6 ns of
   calibration against 339.2 ns, 421 s of CPU against 463 s; at ff the same codes in 268.8 ns against
   387.2 ns, 430 s against 533 s, bandwidth 4.637 to 4.701 MHz and margin 51.91 to 52.03 deg against
   4.633 to 4.702 MHz and 51.93 to 52.02 deg, since its band-4 reading now follows a band change rather
   than a cold start (``signoff sim signoff/mobiq.toml loop_gain`` at ss and ff, extracted lcvco, the two
   runs side by side).

CI after these changes
   The clean-clone CI run of commit abb9172 (run S: empty HOME, eight cores, nothing else running) exited 0
   in 2352 s with both configurations SIGNOFF OPEN and three of three faults caught, and used 212.4
   CPU-minutes; its largest process reached 0.86 GB against 7.6 GB in run Q. The clean-clone run of commit
   e45b9dd (run T, the same conditions), with the trim's start codes, exited 0 in 2229 s and used 204.6
   CPU-minutes, with a largest process of 0.69 GB. Both stay over the 200 CPU-minutes that CI must keep.
   The benches whose runs did not change took 9 to 24 % more CPU than in run Q (190.7 CPU-minutes): the
   loop-gain bench at tt 349 s in run Q, 400 s in run S and 431 s in run T, the cmfb bench at tt 193 and
   228 s, the pump bench at tt 280 and 305 s (runs Q and T). A run of commit 06e46da, whose benches made
   the same runs as run Q, took 215.5 CPU-minutes; whether other work ran then is not recorded. The cuts
   above were smaller than what the slower runs added: the div2 seeds took 1362 s against 1643 s in run
   Q, and the loop-gain bench at ss and ff 917 s against 996 s in run S but 879 s in run Q.
   The flow's figures changed with the RTL of commit 06e46da (setup slack 0.470 ns at the slow Liberty,
   hold slack 0.071 ns at the fast one, 546 violations after the first detail-route iteration and none
   after the fourth, a die of 132350 um2 with 3461 cells), and ``doc/flow_routed.png`` was redrawn from run
   S's flow. The rows and figures of run T are in the README and the datasheet. A clean-clone run of commit
   f1c0db3 (run U), whose div2 deck only takes its feedback load line from ``bench/oscillator.py``, gave
   run T's figures to the printed digit and took 246.8 CPU-minutes in 2582 s, the pump bench at tt 420 s
   of CPU against 305 s, so the same work costs this machine up to 38 % more CPU from one run to the next.

First start after power-down
----------------------------

The start step times out after power-down
   The startup bench (``bench/startup.py``) releases ``pd`` from the settled power-down state with the codes
   and ``vctrl`` that the logic sets at the start request and no kick, and counts ``fb_clk`` edges in the
   start step's last 64 cycles. On the circuits of commit ff98ec7 it counted 6, 0 and 2 edges at tt, ss and
   ff and none at the slow-cold and fast-hot crossings, against the 32 that the logic needs, and the tank
   reached 0.4 V of swing 914 ns after ``pd`` fell at tt and never inside the step at ss (``signoff sim``
   at each corner, extracted lcvco). ``vtarget`` and ``vset`` were still moving 0.6 to 4.8 mV over the last
   microsecond of a 6 us run.

Cause
   The kick injected current into ``ngate``, whose rise shut the kick off at a few percent of the core's
   current, and the core's 5 uA then slewed about 4.6 pF of mirror gates on ``pgate`` for 300 ns. Behind the
   bias, each 100 kohm filter (``vco_core``, ``cmfb``, ``cm_dac``) started from zero with time constants of
   0.3 to 0.6 us, and ``cm_dac``'s 80-unit mirrors, about 8 pF, charged from its 10 uA reference before its
   two sections could rise. The tank's common mode follows ``vset`` through the amplifier, and the
   DC-coupled divide-by-2 divides only near its settled common mode and swing.

Kick (kept)
   The kick now pulls ``pgate`` to ``vss`` until a sense mirror of half the core (2.5 uA) beats a
   0.15/40 um sink, about a fifth of the core's current at every corner. With the bias schematic alone on
   10 kohm loads (scratch runs), ``ib_cp`` came within 1 % 376 to 549 ns after ``pd`` fell against 735 to 1098 ns
   with the old kick. A 0.15/20 um sink held the kick on at ff (``ib_cp`` 44 % high for good) and a
   0.15/30 um one 6 % high, so the longer sink is kept.

Filters bypassed while starting (kept)
   A switch across each filter resistor, closed while ``settle`` is high, lets the filters follow the bias
   at once. With a 0.6 pF timer fed from ``pgate`` alone the tank ran 222 ns after ``pd`` fell at tt and
   ``vtarget`` was 0.71 mV low at the trim's first reading (schematic lcvco, 160-cycle step). With a
   1 pF timer, on the extracted lcvco: 63, 1 and 63 edges at tt, ss and ff, 0 at slow-cold and 62 at
   fast-hot, and the references up to 3.3 mV off at the hot cases, where the timer's current was
   highest. The timer now runs on a flat current (the PTAT and CTAT shares, as the outputs), 1.3 pF.

Precharge of cm_dac's sections (third attempt kept)
   At ss the tank ran from 345 ns but ``fb_clk`` stayed still until 1.05 us, with the tank's common mode at
   0.37 V at 600 ns while ``vset`` was still 0.38 V. A divider of ``vdd`` switched onto the sections while a
   second, shorter timer ``precharge`` was high left ``vset`` up to 127 mV low at 400 ns at ss and slow-cold, since the 52 kohm
   loads and 6 kohm switches divided it, and gave 10 edges at ss (extracted lcvco). Four times the reference
   from short mirrors of ``pgate`` and ``xctat`` into a quarter of the loads left ``vset`` 70 to 140 mV low
   at 400 ns (the bench's reference run alone, schematic, scratch), because the mirrors' own current, still rising, set half of
   the level. Ten times the reference into a tenth of the loads, with 4/0.13 um switches, leaves ``vset``
   within 64 mV of its level at 400 ns over the corners and crossings and the references within 0.4 mV at the first
   reading; on the extracted lcvco, with the 15 uA core below, it gave 63, 47 and 62 edges at tt, ss and ff
   with the 160-cycle step.

Bias core at 15 uA a branch (tried, not kept)
   The core's 5 uA settles ``pgate`` with a time constant near 150 ns at ss, so its widths went up three
   times and ``XR1`` down to about a third (3 by 42.86 um, trimmed until the outputs matched the old
   operating point within 0.02 mV of ``vtarget`` at every corner and crossing). With the bias schematic alone,
   ``ib_cp`` came within 1 % 115 to 339 ns after ``pd`` fell against 401 to 618 ns. In the clean-clone CI
   run of commit f7c2402 (run V) the output path's pushing rose from 178.6, 849.6 and 132.1 ps/V to 186.4,
   873.6 and 143.8 ps/V at tt, ss and ff and ``supply_dj`` from 3.84, 17.28 and 3.92 to 3.95, 17.76 and
   3.93 ps, because the larger core hangs more of its drains' capacitance to ``vss`` on ``pgate``, which
   then follows ``vdd`` less at 20 MHz. The core went back to 5 uA a branch.

Start step of 256 cycles (kept)
   At ss the tank reaches full swing about 0.7 us after ``pd`` falls (with the 15 uA core), so with 160
   cycles the count began inside the window (47 edges). The logic's step is now 256 cycles (1.64 us) and counts over cycles 192
   to 256, and the trim's first reading moves to 384 cycles (2.46 us). ``signoff sim`` of the startup
   bench at each corner, extracted lcvco, with the 15 uA core: 63, 62 and 62 edges at tt, ss and ff, 62 at
   fast-hot, the tank at 0.4 V of swing 198 to 384 ns after ``pd`` falls, and the references within
   0.122 mV; with the core back at 5 uA a branch, 63, 63 and 62 at tt, ss and ff, 62 at fast-hot, the tank
   at 0.4 V of swing 159 to 366 ns after ``pd`` falls, and the references within 0.261 mV. The logic bench
   then found its two listed misses of ``cold_start_short_windows`` passing, so they are no longer listed,
   and the ripple phases at which the half-LSB step keeps the farther code moved to 225, 270 and 315 deg.
   The cold start grows by 0.6 us.

Slow-cold crossing: the divider at code 16
   At ss transistors, 1.14 V and -40 C the tank ran 277 ns after ``pd`` fell at 1.3 V of swing, but the
   divide-by-2 gave no edge in the window; started from its operating point with ``pd`` low and a current
   kick (scratch run of the bench's deck), it gave two ``fb_clk`` edges in 400 ns and then none. Over the
   window the tank's common mode at code 16 sat 60 mV under ``vtarget`` there (0.508 against 0.568 V),
   14 and 24 mV under it at tt and ss, and 6 and 35 mV over it at ff and fast-hot (the startup bench's start
   runs before this change, ``signoff sim`` at each corner, extracted lcvco). The divider's clock pairs take
   the tank's common mode as their gate level and their tails sit in deep triode, so with cold slow
   transistors they conduct too little: its outputs swung 80 mV against 0.28 V at ss (scratch runs of the
   bench's deck to 0.75 us). The trim moves the common mode to ``vtarget`` only after the start step, so the
   code set at the start request decides the count.

Start code (three attempts, the third kept)
   The crossing's start deck with the code held from the start request (scratch runs, extracted lcvco):
   code 24 left the common mode at 0.497 V from 0.6 to 0.75 us with no ``fb_clk`` edge; code 28 brought it to
   0.556 V from 1.1 us and gave 50 edges in the window (12 to 13 per 100 ns against 15.6); code 31 brought it
   to 0.564 to 0.566 V and gave 63. With code 31 the decks of tt, ss, ff and fast-hot gave 63, 64, 62 and 61
   edges with the tank at 0.4 V of swing at the same times as at code 16 (scratch runs of the bench's decks).
   The logic now sets the top code (``CM_START``) at the start request, and the trim starts its search from
   16 as before. ``cm_dac``'s precharge still brings ``vset`` near its code-16 level; a precharge to code
   31's (``XRP1`` 5 um, 1.35 kohm) left ``vset`` at the precharge's end only 10 mV nearer at the crossing
   (0.622 against 0.612 V, 0.703 V settled; reference runs, schematic, scratch) and was not kept.

The code's step at the trim's start (kept)
   The move from code 31 to 16 as the start step ends left ``vtarget`` 8.8 to 10.5 mV low at the trim's
   first reading 128 cycles later over the corners and crossings, and still moving 0.12 to 0.36 mV over the
   run's last microsecond (the bench's reference run with the code step, schematic, scratch). ``ibf``, which
   every reference mirror in ``cm_dac`` shares, dipped 3.4 mV at ss as four sinks were switched off. The
   trim's own steps did the same at ss: 16 to 24 left ``vtarget`` 5.6 mV high at the reading, 24 to 20
   2.5 mV low. Each unit is now steered to ``vdd`` through a switch like its own when unselected, so its sink
   stays saturated: the same steps then left ``vtarget`` within 0.33 mV, and the settled levels of
   ``vtarget`` and ``vset`` at ss and at the crossing moved under 0.1 mV. ``vset`` itself, moving 78 mV through its two sections, was
   still 0.18 to 1.26 mV off after 128 cycles, so the first reading after the code moves to 16, which can be
   twice a trial's largest move, now waits two step waits (256 cycles), at the start and in the band alike;
   both then read within 0.11 mV (scratch). In the logic bench (``signoff sim``, RTL and cycle plant) the
   cold start grows by 1.64 us to 91.52 us, and the half-LSB step under 2 mV of ripple at ss keeps the
   farther code at 0 and 315 deg of ripple phase, where it did at 225, 270 and 315 deg (9 listed misses
   against 10).

Trim range at the crossing (open)
   At code 31 the crossing's sensed common mode stayed 2 mV under ``vtarget`` (0.566 against 0.568 V, start
   deck, extracted lcvco, scratch), before the comparator's own offset, so the trim's search there may end at the top code
   and set ``cm_fail``; no run of the trim at the crossing was made. The code range was set for the corners,
   where the loop bench's trim picks codes 15 to 22. It stays open in ``signoff/pending``.

Lock at the slow-cold crossing (open)
   Symptom: at ss, 1.14 V and -40 C the PLL does not lock. Held at code 31 to 2.4 us, the tank's common
   mode settles 0.6 mV under ``vtarget`` while the comparator without mismatch trips 2.8 mV over it, so
   ``cm_hi`` reads low at every reference edge from 1.6 us on, and at every lower code: the trim ends at
   code 31 and sets ``cm_fail``, which the note above left as a risk. From code 31's operating point the
   divide-by-2 divides (2.572 GHz, 0.47 V differential) and the feedback buffer passes every edge, but
   ``div_in`` swings only 0.21 to 1.19 V (-0.02 to 1.23 V at tt), and tspc16 gives 8 and 9 ``fb_clk``
   edges of the 16 due in 100 ns at 4 and 2 ps steps; from power-down the start step counts 42 edges in
   its last 64 cycles, under ``start_edges``' 56. Scratch runs: extracted lcvco, the other cells
   schematic, the whole clockgen with each phase into 50 fF, tspc16 on ``div_in``, the comparator as the
   top level wires it. Cause: the cm code's range ends under the comparator's trip point at this crossing,
   and the feedback buffer's output stops short of vss. At the startup deck's 20 ps step and reltol 3e-3
   the same deck gives 16 of 16 with ``div_in`` down to 0.06 V, which is why the startup bench counts 64
   edges there. Fix: none yet; open in ``signoff/pending`` (``cm-range-slow-cold``). No run of the trim at
   the crossing was made.

Start after these changes
   ``signoff sim`` of the startup bench at each corner, extracted lcvco, with the start code, the steering
   and the longer first reading: 63, 64 and 61 edges at tt, ss and ff (64 at the slow-cold crossing, 62 at
   ff itself and 61 at the fast-hot crossing), the tank at 0.4 V of swing 159 to 366 ns after ``pd`` falls
   as before, and ``vtarget`` and ``vset`` within 0.103 mV of settled at the trim's first reading, now 512
   cycles after ``pd`` falls (schematic bias and cm_dac).

Bench choices
   The references' run steps the code from 31 to 16 as the start step ends, as the logic does, and holds
   the comparator's clock low: clocked at a 1 ns step, its kickback shifted
   ``vtarget``'s settled value by 16 mV at tt (556.6 mV from the operating point, 541.98 mV clocked at 1 ns,
   556.62 mV mean at 10 ps), a numerical effect. The start deck takes the output and dummy buffers by
   their fronts and runs at ``reltol=3e-3``, which moved the tank's frequency from 5.21 to 5.09 GHz at tt
   (schematic lcvco) and left the count at 65 against 66 and the start at 222 ns, and halved the run. In
   the clean-clone CI run the bench's CPU time is recorded in the README. Two faults of the bench's first
   drafts: an operating point with ``pd`` high failed (timestep too small on ``ib_buf4`` and
   ``xbias.ngate``, every bias output floating), so the deck ramps the supply with ``pd`` high from an
   all-zero start; and the noise source's times, written to four digits, repeated from 1 us on (ngspice
   warned of non-increasing PWL points), so they are written as whole picoseconds and a unit test checks
   their order.

CI after the first mend
   The clean-clone CI run of commit 4d2f06d (run W: empty HOME, eight cores, nothing else running) exited 0
   in 2469 s with both configurations SIGNOFF OPEN and three of three faults caught, and used 248.7
   CPU-minutes, of which the startup bench took 2781 s over the corners. It gave 63, 0 and 62 as
   ``start_edges`` at tt, ss and ff (63 at ss itself, 0 at the slow-cold crossing), 238.4, 365.7 and
   247.8 ns as ``start_running`` and 0.245, 0.261 and 0.227 mV as ``start_reference``, the figures of the
   ``signoff sim`` runs above. The rows that ran before kept run T's figures to within their printed last
   places but for those the README lists, among them the quadrature seeds' new draws.

CI after the start code and the steered units
   The clean-clone CI run of commit cba1166 (run X: empty HOME, eight cores, nothing else running) exited 0
   in 3294 s with both configurations SIGNOFF OPEN (mobiq 37 of 44 spec items) and three of three faults
   caught, and used 323.7 CPU-minutes. It gave the startup bench's figures of the ``signoff sim`` runs
   above to the printed digit: 63, 64 and 61 as ``start_edges``, 238.4, 365.7 and 248.1 ns as
   ``start_running`` and 0.035, 0.103 and 0.060 mV as ``start_reference`` at tt, ss and ff. The logic
   bench gave 58 cases, 660 checks, 0 failures and 9 listed misses, the cold start 91.52 us, and the
   flow 0.332 and 0.048 ns of setup and hold slack on a 127767 um2 die. The quadrature seeds drew again
   with ``cm_dac``'s added devices (0.70 to 21.32 deg, standard deviation 5.86 deg, extracted lcvco). Runs that did not
   change took more CPU than in earlier runs (the pump bench at tt 439 s against 305 s in run T), and the
   startup bench 4147 s over the corners against 2781 s in run W.

   The clean-clone CI run of commit 1ea19fa (run Y), after the review's mends to the startup bench's
   constants and the RTL's trim-entry timer, exited 0 in 3243 s with 316.1 CPU-minutes and gave run X's
   figures to the printed digit but the flow's: setup and hold slack 0.215 and 0.078 ns on a 125699 um2
   die, since the rewritten RTL synthesised to another netlist (3278 cells against 3277).
