Design review
=============

Each fault below was found in the plan before any circuit was designed, and was shown with a failing case.
A second reading of the plan added cases R1 to R5, each of which held for the plan. Severity is high where a
binding row fails, medium where a row fails only at a corner or with the allowed trim error, and low where no
row fails.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - DR1
     - C3 of 1 pF above C2 of 0.8 pF loads the second pole, so the margin falls to 48 degrees and the
       bandwidth reaches 6.85 MHz at 1.54 times the loop gain.
     - high
     - R1 9 kohm, C1 28 pF, C2 0.6 pF, R3 20 kohm, C3 0.2 pF, drawn in ``lf`` in rppd and cap_cmim.
     - ``lf`` values; model filter-root test and model bench at 4.90, 5.00 and 5.10 GHz (pending).
   * - DR2
     - The loop-gain trim ignored Icp x R1 and was too coarse, so the bandwidth reached 6.5 to 7.2 MHz at ss and
       2.0 to 2.4 MHz at ff.
     - high
     - Preset step made as a bias current through rppd, so the count difference measures KVCO x Ib x R. Four-bit
       pump code of 11 uA steps from 110 uA, 1024-cycle counts.
     - ``cp`` code range and ``preset`` step; model bench with the logic's rule and logic cases at both ends of
       the KVCO range (pending).
   * - DR3
     - A 100 MHz band step against a band width of at most 120 MHz gives at most 17 % overlap and too little room
       for drift.
     - high
     - About 70 MHz step, a band width of at least 140 MHz at the weakest corner, range about 4.66 to 5.34 GHz
       at tt.
     - ``vco`` bench at every corner (range_low, range_high, band_overlap); crossing runs outside CI (pending).
   * - DR4
     - With a current-controlled tail the oscillating tank's common mode stays flat or falls while the
       replica's rises, so the trim walks to the end of its code.
     - high
     - Fixed top PMOS source and an NMOS foot driven by the CMFB amplifier, with a scaled foot under the
       replica, so the tank follows the replica one for one.
     - ``make cm-sweep`` at tt (slope and monotonicity over 32 codes); cmfb bench at every corner (pending).
   * - DR5
     - Three compare-with-target decisions always end on one side, leaving 10 MHz of range for 29 MHz of drift.
     - medium
     - After the successive approximation, count the two bracketing bands over 512 cycles and keep the nearer.
     - Logic-bench sweep of the reference from 153.1 to 159.4 MHz (pending).
   * - DR6
     - A 64-cycle window with a tolerance of one count reads a loop railed 0.2 to 1 % off target as locked.
     - high
     - Accumulate the count difference from closing. Lock is the sum within one count for 16 windows, loss of
       lock the sum reaching three.
     - Logic-bench cases railed 0.2 % and 1 % off and a 10,000-window locked run (pending).
   * - DR7
     - The supply-ripple budget fills the 2 ps limit before the feedback path is counted.
     - medium
     - VCO pushing at most 24 MHz/V, output path 30 ps/V, feedback path and vctrl 0.2 ps each, with the loop's
       transfer applied in the model.
     - Model bench dj_pp_ps at every corner with pushing from transistor runs (pending).
   * - DR8
     - About 400 devices in the loop deck make the transistor run about 34 minutes a corner.
     - low
     - A current DAC for ``vset`` in place of a decoded string, lean cells, loop rows first, faults on short
       benches, and the split run where a corner exceeds 30 minutes.
     - Wall time printed by the loop bench and recorded in the README.

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R1
     - A weak-inversion beta multiplier makes Icp x R1 proportional to absolute temperature. Trimmed at
       -40 C and warmed to 105 C while locked, the loop gain rises 1.6 times and leaves the bandwidth window.
     - medium
     - ``ib_cp`` and ``ib_pre`` are a sum of a PTAT and a CTAT current, both defined across rppd, so their
       product with rppd is flat over temperature.
     - Row ``pump_bias_temperature`` of the bias bench at every corner (0.7 % at tt, 2.4 % at ss, 2.7 % at
       ff over -40 to 105 C); model runs holding codes trimmed at one end of the range at the other (pending).
   * - R2
     - After one cycle slip and a proper recovery the accumulated sum reads 1 or 2 for ever, so lock is never
       asserted again and loss of lock is never flagged.
     - medium
     - When the sum leaves one count after lock, set lol. Without auto-recalibrate, clear the sum and
       requalify over 16 windows.
     - Logic-bench case with one slip and recovery (pending, logic not built).
   * - R3
     - The varactors' source and drain add about 0.4 pF on vctrl, so C3 is in effect 0.6 pF and the margin
       falls to about 47 degrees at 1.5 times the loop gain. The case holds: ``sizing/vctrl_capacitance.py``
       finds 105 to 587 fF on vctrl over 0.3 to 0.9 V at tt, about 0.4 pF at the tt lock point.
     - medium
     - The model adds the simulated vctrl node capacitance to C3 at each corner, and the drawn C3 and R3 are
       reduced to restore the margin.
     - Model bench (pending, model not built). The drawn C3 and R3 are unchanged until the model shows the
       margin.
   * - R4
     - With ``sel_mid`` at vdd/2 a band calibrated at 1.14 V keeps only 16 to 25 MHz of room for 29 MHz of
       drift.
     - medium
     - ``sel_mid`` at 0.526 x vdd, the centre of the compliance window, and the final two bands counted over
       2048 cycles.
     - ``preset`` level at sel_mid; a model run keeping the band across temperature and the logic's counts
       (pending).
   * - R5
     - The gain trim multiplies the count difference by the code, while the pump current goes with code + 10,
       so the weakest KVCO at -40 C lands at 0.58 of the nominal loop gain.
     - medium
     - The rule uses (code + 10) x difference, in the logic and in the model, and the logic bench checks the
       resulting current.
     - Loop bench trim rule; logic bench (pending).

Review of the first closed loop
-------------------------------

The first loop on transistors was read again, netlists and waveforms, with short single-block runs at one
corner to show each case (schematic). The plan was changed as the fix column says.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - LR1
     - With ``en`` low the pump's mirrors were off, so enabling took about 100 ns and the first 85 ns raised
       ``vctrl`` by 80 mV, a correction of the wrong sign.
     - high
     - ``en`` low steers both currents into the dummy branch with every mirror biased.
     - Rows ``lock_count`` and ``lock_correction`` (loop bench); pump enable run at every corner.
   * - LR2
     - The oscillator settles for about 100 ns, and the benches read it at 4 to 11 ns, 20 to 30 MHz low.
     - medium
     - Shorter time constants on the oscillator's bias nodes; frequencies read only once settled.
     - Drift printed by the vco bench and the loop bench's calibration.
   * - LR3
     - The VCO pushes 0.9 to 1.1 GHz/V at 20 MHz, because every bias of the oscillator follows ``vdd``.
     - high
     - References to ``vss`` through the bias current and rppd, filtered near 1 MHz; varactor well below
       200 kHz; top-source gate decoupled to ``vdd`` and ``vctl`` to ``vss``.
     - Own row on VCO pushing at every corner; row ``supply_dj`` from the model.
   * - LR4
     - The divider, buffers and tspc16 alone give 3.5 to 6.5 ps pp at ss with an ideal VCO.
     - high
     - Feedback edge retimed on ``div_in``; long or cascoded buffer tails; a regulated rail as a second step.
     - Own rows on output-path pushing and retiming slack; row ``supply_dj``.
   * - LR5
     - Quadrature reaches 5.5 to 25 degrees under mismatch, from the buffers' small bias diodes.
     - high
     - Long, large bias and tail devices and a larger pre-amplifier pair in ``cml2cmos``.
     - Row ``quadrature`` (div2 bench, ten fixed seeds).
   * - LR6
     - The zero-charge phase falls to -28 ps at 0.9 V at ss, so a lock point above about 0.78 V fails lock.
     - medium
     - Reset pulses of 80 to 130 ps, headroom for the PMOS source, charge balance at the switches.
     - Own row on the worst zero-charge phase over 0.3 to 0.9 V (pump bench).
   * - LR7
     - The detector's gain is 1.24 to 1.37, so the bandwidth reaches 7.2 MHz at ss with the trim residual.
     - medium
     - Symmetric reset and output chains; the model and trim target take the measured charge slope.
     - Own row on the detector's gain (pump bench); rows ``bandwidth`` and ``phase_margin``.
   * - LR8
     - The loop's wall time was read from a run that shared the machine; alone it is 26 to 28 minutes a
       corner, so the split run is not needed.
     - medium
     - Whole transistor run kept at every corner, under 30 minutes with a successive-approximation band pick
       and settled calibration. The repairs' settling waits then took the whole run to 2490 to 2571 s a
       corner (clean-clone CI of commit bff3ecb), so the split run replaces it: ten reference cycles of the
       whole deck after enabling, and a settling run with the oscillator and dividers behavioural.
     - Wall and CPU time printed by the loop bench and recorded in the README; ``split_match_pct`` compares
       the two runs' first ten cycles.

Review of the changed plan
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - C1
     - A single retiming flip-flop misses its 392 ps window somewhere between ss hot and ff cold, so the
       feedback edge jumps by a period.
     - high
     - Retiming in a cascade, the last flip-flop clocked by ``div_in``, with 50 ps of slack.
     - Own row on retiming slack, from a temperature sweep of tspc16 at each corner.
   * - C2
     - A regulator for the output stages has about 105 mV against a 120 mV dropout at ss.
     - high
     - The regulator is a second step, built only if the model needs it, at most 0.97 V and reviewed first.
     - Row ``supply_dj`` decides whether the second step is needed.
   * - C3
     - The buffer's tail follows ``vdd`` through the pre-amplifier's common mode, 30 to 67 ps/V on its own.
     - high
     - Long or cascoded tails in ``cml2cmos``.
     - Own row on output-path pushing at every corner.
   * - C4
     - A bias current through rppd still carries 2 to 3 % of the ripple, about 77 MHz/V through ``vset``.
     - high
     - ``vset``, ``vtarget`` and the varactor bias referred to ``vss`` and filtered near 1 MHz; trim steps
       wait five time constants.
     - cmfb bench's tank common-mode sensitivity to ``vdd``; row ``supply_dj``.
   * - C5
     - Phases that swing to a lower rail reach 1.2 V receivers 3.5 to 6.5 ps late on rising edges.
     - medium
     - Each phase loaded by a gate on its own 1.2 V supply, edges read at its threshold; no lower rail for
       the phases unless the second step needs it.
     - div2 bench loads and thresholds.

Review of the logic, model and corners
--------------------------------------

The landing of the first logic, model and corner work was read again (netlists, the model's noise code and the
benches' decks) with short single-block runs at tt and ss (schematic, band 3 unless a case says otherwise).

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - MR1
     - Frequency noise was turned into timing noise as S_f / (f f0)^2, which is (2 pi)^2 too high, so the
       slow bias nodes and the filter's resistors entered the jitter estimate 2 pi too high in rms.
     - high
     - S_x = S_f / (2 pi f f0)^2, since the timing error is the integral of the frequency error over f0.
     - Model unit test with a sinusoidal FM tone of known rms timing error, Df / (sqrt(2) 2 pi f_m f0);
       jitter row at ss.
   * - MR2
     - ``vset``'s 2.28 GHz/V at ss came from one 12.5 MHz cycle fitted beside a cubic drift while the
       oscillator still settled (driven runs give 0.09 to 0.20 GHz/V). ``vctl``'s one reading was applied at
       every offset, and ``vset``, which acts only through ``vctl``, was summed beside it.
     - high
     - Each slow node's sensitivity measured at DC and at four or more modulation frequencies from 2 to
       40 MHz once the oscillator has settled, and interpolated; only the nodes acting on the tank directly
       (``vctl``, the top source's gate, the varactors' gate bias and well) are summed, each with its whole
       spectrum.
     - Model bench's sensitivities beside a separate driven run at two frequencies at ss (design notes);
       jitter row.
   * - MR3
     - The foot keeps about 0.21 V at 1.14 mA at ss, not the 35 mV of triode its comment gave, so it is a
       transconductor and ``vctl`` carries noise and supply ripple into the core's current.
     - medium
     - Comment corrected now; the circuit waits for the supply-rejection step, which slows the common-mode
       loop and decouples ``vctl`` to ``vss``.
     - Jitter row; VCO pushing row.
   * - MR4
     - The output path was clocked by a 0.2 V sine on a fixed 0.55 V common mode, while at ss the tank gives
       0.29 V on 0.567 V that follows ``vdd`` by 0.238 V/V, so ``output_pushing`` and ``supply_dj`` read
       about 45 % low at ss.
     - medium
     - The path's clock takes the tank's amplitude and its common mode's measured response to ``vdd`` at
       the corner.
     - Output-path row beside a whole-oscillator run at ss (design notes).
   * - MR5
     - With the loop locked, two swallowed divider edges make it slew for 3.7 us with the feedback edge over
       100 ps off for 116 cycles, yet the accumulated count stays within one cycle and neither ``lock``
       falls nor ``lol`` rises. The cycle plant let ``vctrl`` run past the rails.
     - high
     - The PFD's ``late`` output (``up`` or ``dn`` sampled by the reference delayed by about 0.5 ns, held to
       the next sample); lock needs no late cycle in its 16 qualifying windows and two late cycles in one
       window raise ``lol``. The plant models ``late`` and clamps ``vctrl`` to the pump's compliance.
     - Pump bench's window figures at every corner; logic-bench cases with one to three swallowed and added
       divider edges, locked and during qualification.
   * - MR6
     - CI's time grows on a slower machine (289 CPU-minutes on one, 162 on another), and the filter fault
       reran the whole model bench at every corner.
     - medium
     - Bandwidth and margin come from a short bench of their own, ``loop_gain``, which the filter fault
       reruns; the noise and ripple runs stay in the model bench.
     - CI's wall time and CPU total recorded in the README.
   * - MR7
     - A design note gave about 4.6 GHz/V on ``vctl`` at 20 MHz, where driven runs at band 3 give 1.33 GHz/V
       at ss and 1.50 GHz/V at tt.
     - low
     - The note corrected, naming its deck, band and code.
     - None beyond the note.

Review of the drawn block in the loop
-------------------------------------

The landing of the drawn and extracted ``lcvco`` in the loop was read again: the netlists of ``div2``,
``cml2cmos`` and ``lcvco``, the layout script and its extracted capacitances, the benches' sources and the
open items, with the logic run under cases that the project did not hold. A reading of the plan's next
steps followed (SR1 to SR5). The state column says what stands after the benches were made to share
nothing; run Q is the clean-clone CI run of commit e29095d, and run T the README's, of commit e45b9dd.

.. list-table::
   :header-rows: 1
   :widths: 6 28 7 24 21 14

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test or run
     - State
   * - ER1
     - The loop, loop-gain and model benches read one calibration, one vctrl-capacitance run and one pump
       run a corner that the first of them stored under ``build/shared``, and the two configurations
       passed the divider's spacings the same way, so a figure depended on which bench ran first and a
       planted fault reached some rows through the store and not others.
     - high
     - The store goes; each bench makes the runs that it reads in its own folder.
     - Run Q green with no store under ``build/``; each fault caught at every corner in it.
     - Closed by run Q.
   * - ER2
     - At ss the drawn phases never fall below about 0.32 V, the output path's pushing reads 848 ps/V
       with a second harmonic of 12 %, and no bench read the phases' levels.
     - high
     - Own rows ``phase_low`` and ``phase_high`` at every corner; the pushing fit prints its residual and
       second harmonic. The floorplan (ER4) and the divider's tails out of deep triode are later steps.
     - Model bench at every corner, rows ``phase_low``, ``phase_high`` and ``output_pushing``.
     - Measured; the low level at ss and the pushing stay open in ``signoff/pending``.
   * - ER3
     - Quadrature on the extracted block spreads 2.4 times the schematic's, and was read while the output
       path still settled (time constants of 10 to 22 ns).
     - high
     - The figure read once settled, with a settling figure beside it and the spacings' standard
       deviation over the ten seeds. Short matched phase wires and a re-sized converter are later steps.
     - Row ``quadrature`` (div2 bench, seeds 1 to 10) and ``make quadrature-spread`` in both
       configurations.
     - Measured; the row stays open in ``signoff/pending``.
   * - ER4
     - The tank runs the block's full height, 166 fF a side against the plan's 10 fF, the coil dropped to
       1.08 nH, and the phases carry 20 fF.
     - medium
     - A floorplan with the core at the coil's ports, a short tank stub and mirror-matched phases.
     - Extracted capacitances from the layout target; range rows at every corner.
     - Open, a later step (``review-er4-floorplan`` in ``signoff/pending``).
   * - ER5
     - A comparator stuck low after the fine trim's second step left a code 32 mV off with no ``cm_fail``.
     - low
     - The kept code is confirmed at both neighbours, eight reads each by majority, or ``cm_fail`` is set.
     - Logic bench: the comparator stuck high and low from every trim step, and 2 mV of 20 MHz ripple at
       ss.
     - Closed; three nearest-code checks under ripple are listed misses.
   * - ER6
     - CI failed on a slower machine: the loop bench passed its 45-minute time-out at ff, and the flow's
       detail route took 14.7 CPU-minutes.
     - high
     - A calibration of few readings, a whole deck that starts at the calibrated common mode, a looser
       placement for the flow, and every bench's time recorded.
     - Run T's wall and CPU time, and each bench's, in the README.
     - Partly closed: the detail route converges in four to six iterations, but in run T the loop bench
       took 902 to 912 s a corner, up to 12 s over the 15 minutes sought, and CI took 204.6 CPU-minutes,
       over the 200 that CI must keep and the 150 sought (190.7 in run Q; ``ci-cpu-time``).
   * - ER7
     - The pump bench reads pump code 5 where the trim picks code 8 at every corner.
     - low
     - The pump's rows read at the codes that the trim can pick.
     - Pump rows at every corner with the code named.
     - Open (``review-er7-pump-code`` in ``signoff/pending``).
   * - ER8
     - The first start after power-down timed out at every corner.
     - high
     - Kick, bypassed bias filters, cm_dac precharge, a 256-cycle start step at the top cm code, steered
       cm_dac units.
     - Startup bench: start_edges, start_running, start_reference.
     - Closed at every corner and at the fast-hot crossing. At the slow-cold crossing the PLL does not
       lock (``cm-range-slow-cold``).
   * - SR1
     - The tank's common mode reaches the divider's clock, so an output path closed before the
       oscillator's step would be closed against values that step sets.
     - high
     - The oscillator's step comes first and fixes ``vtarget``, swing, common mode and its response as the
       output path's interface.
     - Tank common-mode response at every corner; ``output_pushing``.
     - Open, a later step (``review-sr1-order``).
   * - SR2
     - The quadrature budget gave the divider no share, while its outputs alone spread about 0.52 deg.
     - high
     - The budget split, divider 0.25 deg and converter 0.40 deg, each from its own mismatch run; larger
       latch pairs.
     - The two mismatch runs' standard deviations; row ``quadrature``.
     - Open, a later step (``review-sr2-divider-share``).
   * - SR3
     - ``ldo`` was sized for 8 mA, and the quadrature work adds about 10 mA on ``vddb``.
     - medium
     - A budget row for the output path's ``vddb`` current, set by the re-size before ``ldo`` is designed.
     - The ``ldo`` bench's rejection and margin at the stated load.
     - Open, a later step (``review-sr3-ldo-load``).
   * - SR4
     - A 1.2 nH coil does not fit the 60 fF wiring budget at the top of the range.
     - medium
     - The budget counts the line-to-line capacitance twice; the coil is chosen from the whole fixed
       capacitance at ss.
     - Range rows at every corner; extracted capacitances.
     - Open, a later step (``review-sr4-coil-budget``).
   * - SR5
     - A single confirming read is wrong up to 28 % of the time under the 20 MHz ripple at ss.
     - low
     - Eight reads at each neighbour, by majority.
     - Logic bench's ripple case at ss, beside the stuck cases.
     - Closed with ER5.
