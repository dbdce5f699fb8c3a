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
   ``bench/cm_sweep.py`` at tt showed the sensed tank common mode rising 1.8 to 2.5 times the ``vset`` step,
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
   thresholds. The net charge at zero phase error is now -1.4 fC at tt (``bench/cp_lock.py``), about 7 ps of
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
