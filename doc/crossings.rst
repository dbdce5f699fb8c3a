Corner crossings
================

Each block's shortest bench was run once outside CI at the crossings that the specification's ranges allow,
with ``make crossings`` (``bench/crossings.py``), on the schematic of commit bff3ecb's circuits. A crossing
replaces the corner's header with the kit's model sections and temperature given below; everything else is
as signoff runs the bench.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Transistors
     - Passives
     - Supply
     - Temperature
   * - slow and cold
     - ss
     - worst case
     - 1.14 V
     - -40 C
   * - fast and hot at low supply
     - ff
     - best case
     - 1.14 V
     - 105 C
   * - ss transistors, best-case passives
     - ss
     - best case
     - 1.14 V
     - 105 C
   * - ff transistors, worst-case passives
     - ff
     - worst case
     - 1.26 V
     - -40 C

Results
-------

.. list-table::
   :header-rows: 1

   * - Figure (row)
     - slow and cold
     - fast, hot, low supply
     - ss, best passives
     - ff, worst passives
   * - ib_cp x rppd spread over temperature (at most 10 %)
     - 2.39 %
     - 2.14 %
     - 1.09 %
     - 2.13 %
   * - Zero-charge phase, worst (within 10 ps)
     - 16.42 ps, missed
     - -10.99 ps, missed
     - -7.86 ps
     - -14.44 ps, missed
   * - Detector gain, worst (0.95 to 1.05)
     - 1.372, missed
     - 1.296, missed
     - 1.397, missed
     - 1.140, missed
   * - Dummy node 10 ns after enabling (at most 20 mV)
     - 3.59 mV
     - 5.15 mV
     - 3.80 mV
     - 7.50 mV
   * - Reference spur (at most -42 dBc)
     - not run: the oscillator's operating point failed
     - -85.19 dBc
     - -86.68 dBc
     - -86.41 dBc
   * - cm_error after trim (at most 25 mV)
     - not run: operating point failed
     - 19.34 mV at code 12
     - 16.87 mV at code 25
     - not finished
   * - Sensed common mode per volt of vset, least (at least 0.5)
     - not run
     - 0.741
     - 0.443, missed
     - not finished
   * - VCO pushing (at most 24 MHz/V)
     - not run
     - 99.0 MHz/V, missed
     - 184.5 MHz/V, missed
     - not finished
   * - tspc16 retiming slack, -40 to 105 C (at least 50 ps)
     - 92.1 ps
     - 79.1 ps
     - 92.1 ps
     - 64.4 ps
   * - tspc16 first stage at 3.1 GHz (divides by 2)
     - 2.0001
     - 2.0002
     - 2.0002
     - 2.0002

The vco bench was started at every crossing and stopped unfinished, to leave the machine to CI; the bands
it had reached (bands 0 and 1 at slow and cold, 5.471 to 5.271 and 5.373 to 5.181 GHz, and at fast, hot and
low supply, 5.179 to 4.992 and 5.109 to 4.929 GHz) lie inside the range that the corners give. The range
and overlap rows at the crossings are not shown.

Findings
--------

Operating point at slow and cold
   At ss and -40 C the transient operating point of every deck that starts the whole oscillator fails with
   the bias's ``ngate`` node as the trouble node (cmfb bench, and the oscillator run of the pump bench).
   The bias bench itself, a DC sweep of temperature, converges there. The tspc16 bench met the same at ss
   and -40 C and ramps its supply; the oscillator decks do not yet. This stands open as ``crossings`` in
   ``signoff/pending``.

Static phase offset and detector gain
   The zero-charge phase misses 10 ps at three of the four crossings and the detector's gain misses at all
   four, as at the corners (``pump_offset``, ``pump_detector_gain``).

Common-mode slope with best-case passives at ss
   With rppd at its best case the ``vset`` step shrinks and the sensed common mode rises only 0.443 of it
   between two swept codes, under the 0.5 that DR4 asks for, and the trim ends at code 25. The row
   ``cm_trim_slope`` holds at the three corners but not at this crossing.
