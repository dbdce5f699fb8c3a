# Mobiq

Mobiq is a 5 GHz integer-N charge-pump PLL in IHP SG13G2 at transistor level. It clocks the quarter-rate
transmitter of a 10 Gb/s serial link with four 2.5 GHz phases (ck0, ck90, ck180, ck270) from a CML
divide-by-2. The oscillator is a complementary cross-coupled LC VCO whose tank common mode is held by a
replica branch and a common-mode feedback amplifier, so the DC-coupled divide-by-2 sees the input common
mode it needs. Supply is 1.2 V within 5 %, from -40 to 105 C, with a 156.25 MHz reference and a
feedback ratio of 32.

```
ref ──► pfd ──► cp ──► lf ──vctrl──► lcvco ─────────────────────────► 4 × cml2cmos ──► ck0 ck90 ck180 ck270
          ▲                 ▲           │ tank ─ coil
          │               preset        │ i±, q± ─► cml2cmos (feedback) + cml2cmos (dummy on q±)
          └───────── tspc16 ◄───────────┘
  bias ──► currents to cp, preset, cmfb, cm_dac, lcvco, buffers
  cm_dac ─vset─► cmfb ─vctl─► lcvco foot        lcvco ─vsense─► cm_cmp ─cm_hi─► logic
  pfd ─late─► logic (up or dn still high at the end of the phase window)
```

The control logic (`rtl/mobiq_ctrl.sv`) trims the common mode, searches the band, trims the loop gain,
closes the loop and detects lock from the divider's slip count and the PFD's `late` flag. The divide-by-2
has its own supply port `vdd_div` on `lcvco`, tied to `vdd` in `pll.spice` until the output rail is built.

## Results

Every figure in this table is from the schematic or from the loop model fed by schematic runs, as the
source column says; the drawn lcvco's own figures follow it. Random jitter is always an estimate. Every figure comes from run (H), named
below the table, except the quadrature row, from run (J).

| Figure | Limit | tt | ss | ff | Source |
|---|---|---|---|---|---|
| Phase error, largest over the last 16 reference cycles | at most 25 ps | 0.588 ps | 2.78 ps | 0.706 ps | schematic, loop bench, settling run |
| Phase step the loop settles from | at least 300 ps | 340.6 ps | 341.5 ps | 340.4 ps | schematic, loop bench, settling run |
| Feedback edges in the first ten cycles after enabling | exactly 10 | 10 | 10 | 10 | schematic, loop bench, whole deck |
| Share of the phase offset removed in those ten cycles | at least 20 % | 61.2 % | 52.6 % | 59.8 % | schematic, loop bench, whole deck against the settling run's locked phase |
| Model against transistors, largest difference over the step response | at most 20 % | 14.0 % | 21.1 % | 9.8 % | model and schematic, loop bench, settling run, not met at ss |
| Split run, settling run against the whole deck over the first ten cycles | | 1.85 % | 1.19 % | 2.17 % | schematic, loop bench |
| Supply power, locked | at most 35 mW at tt | 10.7 mW | 8.60 mW | 12.4 mW | schematic, loop bench, whole deck |
| Lowest frequency, lowest band, vctrl 0.9 V | at most 4.90 GHz | 4.657 GHz | 4.674 GHz | 4.612 GHz | schematic, vco bench |
| Highest frequency, highest band, vctrl 0.3 V | at least 5.10 GHz | 5.334 GHz | 5.446 GHz | 5.195 GHz | schematic, vco bench |
| Least overlap of neighbouring bands | at least 20 % | 57.3 % | 50.3 % | 63.3 % | schematic, vco bench |
| Frequency drift across a reading window (own row) | at most 1 MHz | 0.34 MHz | 0.49 MHz | 0.33 MHz | schematic, vco bench |
| Divide-by-2 input common mode after trim | at most 25 mV | 12.6 mV | 10.2 mV | 19.8 mV | schematic, cmfb bench |
| Sensed common mode per volt of vset, least (own row) | at least 0.5 | 0.80 | 0.54 | 0.91 | schematic, cmfb bench |
| VCO pushing, 20 mVpp at 20 MHz (own row) | at most 24 MHz/V | 99.8 MHz/V | 91.8 MHz/V | 117.4 MHz/V | schematic, cmfb bench, not met |
| Quadrature error, fixed mismatch seeds 1 to 10 | at most 2 deg | 0.83 to 5.83 deg | | | schematic, div2 bench, run (J), not met |
| Output-path pushing, phases timed from the tank in the oscillator's run (own row) | at most 30 ps/V | 155.5 ps/V | 218.7 ps/V | 109.7 ps/V | schematic, model bench, not met |
| Retiming slack of tspc16, -40 to 105 C (own row) | at least 50 ps | 87.7 ps | 92.1 ps | 64.4 ps | schematic, tspc16 bench |
| Reference spur | at most -42 dBc at ss | | -86.5 dBc | | schematic, pump bench |
| Zero-charge phase, worst over vctrl 0.3 to 0.9 V (own row) | within 10 ps | -9.16 ps | 8.79 ps | -13.19 ps | schematic, pump bench, not met at ff |
| Phase detector gain, worst over the window (own row) | 0.95 to 1.05 | 1.236 | 1.349 | 1.172 | schematic, pump bench, not met |
| Dummy node from vcp 10 ns after enabling (own row) | at most 20 mV | 6.04 mV | 3.85 mV | 7.89 mV | schematic, pump bench |
| Phase window over the longest locked pulse (own row) | at least 250 ps | 501 ps | 647 ps | 386 ps | schematic, pump bench |
| Late cycles: locked, reference 1.2 ns ahead, 0.8 ns slip (own rows) | 0 of 15, 5 of 5, 5 of 5 | 0, 5, 5 | 0, 5, 5 | 0, 5, 5 | schematic, pump bench |
| Spread of ib_cp x rppd over -40 to 105 C (own row) | at most 10 % | 0.68 % | 2.39 % | 2.71 % | schematic, bias bench |
| Logic bench failures, cases, unknown outputs after reset | 0, at least 6, 0 | 0, 34, 0 | | | RTL, logic bench, with 5 listed misses |
| Cold start to lock (stretch row) | at most 20 us | 87.5 us | | | cycle plant, logic bench, not met |
| Closed-loop bandwidth at 4.90, 5.00 and 5.10 GHz | 2.5 to 6 MHz | 4.95 to 5.09 MHz | 5.01 to 5.17 MHz | 4.72 to 5.45 MHz | model, loop_gain bench |
| Phase margin at 4.90, 5.00 and 5.10 GHz | at least 50 deg | 52.1 to 55.1 deg | 52.6 to 55.0 deg | 52.4 to 53.3 deg | model, loop_gain bench |
| Integrated random jitter, 10 kHz to 40 MHz (estimate) | at most 1.5 ps at ss | 1.04 ps | 0.87 ps | 1.31 ps | model, model bench |
| Integrated random jitter (stretch row, estimate) | at most 1.2 ps | 1.04 ps | 0.87 ps | 1.31 ps | model, model bench, not met at ff |
| Deterministic jitter, 20 mVpp at 20 MHz on vdd | at most 2 ps pp | 4.35 ps | 4.97 ps | 4.81 ps | model, model bench, not met |

The jitter estimate at the middle target (5.00 GHz) is shared among its sources as follows (model bench,
run H). The slow bias nodes enter through their frequency sensitivity, read at four tones each from 2.5 to
40 MHz in one oscillator run at the corner, and only the nodes that act on the tank directly are summed.

| Source, rms jitter estimate | tt | ss | ff |
|---|---|---|---|
| `vctl`, the common-mode amplifier's output on the foot | 0.708 ps | 0.559 ps | 0.916 ps |
| top source's gate | 0.522 ps | 0.322 ps | 0.728 ps |
| pump | 0.442 ps | 0.497 ps | 0.384 ps |
| varactor gate bias | 0.173 ps | 0.074 ps | 0.334 ps |
| loop filter | 0.189 ps | 0.214 ps | 0.159 ps |
| reference (assumed -150 dBc/Hz floor) | 0.136 ps | 0.135 ps | 0.136 ps |
| tank | 0.132 ps | 0.115 ps | 0.160 ps |
| feedback divider (assumed floor) | 0.066 ps | 0.065 ps | 0.066 ps |
| varactor well | 0.020 ps | 0.009 ps | 0.032 ps |
| total | 1.037 ps | 0.866 ps | 1.305 ps |

Deterministic jitter is shared among its paths as the VCO 46.9, 32.4 and 62.5 %, the output path 44.0, 57.5
and 30.6 %, the feedback path 5.5, 6.9 and 3.6 % and `vctrl` 3.5, 3.2 and 3.2 % at tt, ss and ff (model
bench, run H, shares of the sum of the paths' magnitudes).

Runs: (H) the clean-clone CI run of commit e8dd410 (`.ci/run` with an empty HOME, eight cores, nothing else
running). The loop bench makes the split run: "whole deck" figures come from the whole transistor deck's
first ten reference cycles after enabling, "settling run" figures from the run with the oscillator and
dividers behavioural and every other block on transistors.

| Corner | Band | cm code | icp code | Lock vctrl | KVCO at lock, settled | KVCO in the running loop | Loop bench CPU time |
|---|---|---|---|---|---|---|---|
| tt | 3 | 17 | 5 | 0.639 V | -330 MHz/V | -384 MHz/V | 818 s |
| ss | 4 | 22 | 5 | 0.585 V | -318 MHz/V | -352 MHz/V | 813 s |
| ff | 1 | 14 | 5 | 0.707 V | -322 MHz/V | -393 MHz/V | 868 s |

The loop bench picks the band by a 3-bit successive approximation and the bracketing pair, the
common-mode code, the pump code by the (code + 10) rule and the lock voltage in one running oscillator,
reading a frequency only once it moves less than 0.15 MHz a reference period. The whole transistor loop
took 2490 to 2571 s a corner (clean-clone CI of commit bff3ecb), over the 30 minutes a corner that it may
take, so the bench makes the split run. The whole deck starts with the pump off, moves the reference to
lead the feedback edge by 350 ps once the oscillator has settled, enables the pump and runs the first ten
reference cycles. The settling run repeats the step with the oscillator and dividers behavioural, fitted at
the corner to the whole deck's pre-run frequency, its tuning gain over those ten cycles, its feedback edge
and the varactors' measured capacitance on vctrl, and runs 1 us. The tank follows the running loop's vctrl
with 11 to 22 % more gain than the calibration's settled readings give; the cause is not found.

The PFD's `late` output samples `up` and `dn` at the end of a window that an rppd RC sets after each
reference edge (0.68, 0.88 and 0.52 ns at tt, ss and ff), and the logic counts a cycle with either still
high as late. A leading feedback edge is reset by the reference well inside the window, so slips of that
sign rest on the divider count. The logic bench runs one, two and three lost and added divider edges,
locked and while lock qualifies. Two of its checks fail and stay in as listed misses
(`tb/listed_misses.toml`): one lost edge while locked raises no `lol` at 3 of 8 window positions, and three
lost edges during qualification raise none, because the loop regains a cycle in both.

## The drawn lcvco

`lcvco` (VCO core, varactors, bank, replica, common-mode sense and divide-by-2) is drawn by
`layout/lcvco.py` with gdstk on the kit's device PCells, 207.1 x 374.1 um (77483 um2), and signed off
alone by `signoff/lcvco.toml`. The figures below come from its extracted layout, the checks and the
quadrature from run (J) and the rest from the runs the design notes name; the loop's benches in
`signoff/mobiq.toml` still simulate its schematic.

![lcvco layout](doc/lcvco_layout.png)

| Figure | Result | Source |
|---|---|---|
| DRC, kit's KLayout deck | no violation | extracted layout, `signoff run signoff/lcvco.toml` |
| LVS, Magic and netgen / kit's KLayout deck | match / match | `signoff run`, `make lvs-klayout` |
| Wiring on tank_p, tank_n | 166.4, 166.1 fF (35.6 fF between them) | extracted layout |
| Wiring on each output phase | 19.9 to 20.2 fF | extracted layout |
| Quadrature error, seeds 1 to 10 at tt | 1.06 to 10.69 deg, not met (at most 2 deg) | extracted layout, div2 bench |
| Oscillator against the schematic at tt, every band | 2.9 to 5.2 % lower; highest band at vctrl 0.3 V 5.058 GHz against 5.10 GHz sought | extracted layout, `bench.tuning` |

Rows not met yet, and parts not built yet, are listed in `signoff/pending` with their reasons and best
figures: among them VCO and output-path pushing (whose fix, a regulated rail, is the plan's second step
and needs its own review), quadrature, the phase detector's gain and offset at ff, the model's agreement
with the split run at ss, the slow nodes' DC reading, the logic's flow and the loop on the extracted lcvco.

## Running it

The sign-off command `signoff` is a tool the project needs; it is installed on the project's machines and is
not part of this repository. Only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failure is on the
list of open items, `signoff/pending`, which CI prints.

The drawn lcvco (GDS under `build/layout/`, Magic's extraction with its identical fingers folded by
`layout/fingers.py`), its plot in `doc/`, and the kit's own KLayout LVS on it:

    make layout
    make layout-plot
    make lvs-klayout

The closed loop at tt, with its lock figures and the lock-transient plot (`build/loop/tt/lock.png`):

    make loop

The tests and the whole sign-off on each configuration in `signoff/`, as CI runs them:

    make test

A clean-clone run of `.ci/run` on commit fdec204 (run J: empty HOME, eight cores, nothing else running)
passed with SIGNOFF OPEN for both configurations in 1904 s (31.7 minutes) and 166.8 CPU-minutes in all
(9936 s user and 70 s system time by `/usr/bin/time -v`). `signoff/lcvco.toml` passed lock, DRC, LVS,
extraction and its fault (1 of 1), with its quadrature row open; `signoff/mobiq.toml` took 1227 s in its
spec check and 560 s in its fault check, caught three of three faults, and printed the figures of run H
but the quadrature, whose mismatch draws moved when the varactor's bias cap became two MIMs. The kit's
KLayout LVS matched in the same run. The clean-clone run of commit 9b4e496 (run K, the same way), after
dead constants were removed and `make layout` took over writing the flattened copy for the KLayout LVS,
passed the same way in 1885 s (31.4 minutes) and 165.5 CPU-minutes (9862 s user, 66 s system) with the
same figures. The commit after it changes only this paragraph.

An earlier clean-clone run of `.ci/run` on commit e8dd410 (run H: empty HOME, eight cores, nothing else running)
passed with SIGNOFF OPEN in 2013 s (33.5 minutes) and 182.1 CPU-minutes in all (10852 s user and 74 s
system time by `/usr/bin/time -v`), within the 40 minutes on eight cores and the 200 CPU-minutes that CI
must keep. The spec check took 1407 s and the fault check 596 s, and three of three faults were caught. In
the spec check the loop bench took 818, 813 and 868 s of CPU at tt, ss and ff, the model bench 751, 859 and
765 s and the loop-gain bench 385, 525 and 412 s. The filter fault reruns only the loop-gain bench. The
lock plot is redrawn from this run. The commits after it change documents, the lock plot and the reasons
in `signoff/pending`, and give the logic testbench one manual start where it had two copies (the logic
bench then printed the same figures, 520 checks, 0 failures and 5 listed misses, by `signoff sim`).
The clean-clone run of commit 376da95, the last of those, passed the same way in 1835 s (30.6 minutes)
and 165.9 CPU-minutes (9886 s user and 66 s system time; spec check 1262 s, fault check 564 s, three of
three faults caught) and printed the same figures as run H. The commits after it change only documents
and add a reason to `signoff/pending`.

Other targets: `make model` (the model bench at `CORNER`), `make loop-gain` (the loop-gain bench at
`CORNER`), `make pump`, `make paths` and `make retime`
(block benches outside signoff), `make quadrature` (the div2 bench with ten mismatch seeds), `make logic`
(the logic bench), `make plant-cases` (the plant's inputs in `tests/cases/` from transistor runs),
`make model-r1` and `make model-r4` (codes held across temperature), `make crossings` (each block's bench at
the crossings of the corners), `make behavioural` and `make swap` (the loop with behavioural blocks),
`make cm-sweep`, `make tuning`, `make plots` and `make sizing`. The tools are ngspice 45, Python 3 with
NumPy, SciPy, Matplotlib, cocotb, gdstk and KLayout's Python module, Magic, netgen, KLayout, Verilator and Icarus Verilog, and the PDK under `$PDK_ROOT`.

## Layout of the repository

| Folder | Content |
|---|---|
| analog/ | one subcircuit a file; `pll.spice` is the top level and `clockgen.spice` the oscillator with its common-mode loop (`oscillator`) and the buffers; decks that read only the tank take `oscillator` with the buffers' fronts (`buffer_inputs`) as its load |
| bench/ | ngspice decks and the command benches' scripts; `behavioural/` holds the behavioural blocks |
| layout/ | the lcvco layout script and the extraction's finger folding |
| sizing/ | gm/ID and delay sweeps of `sg13_lv` devices |
| model/ | the phase-domain loop and noise model and the logic bench's cycle plant |
| rtl/, tb/ | the control logic and its cocotb and Icarus benches |
| signoff/ | the sign-off configuration, the locked limits and the open items |
| tests/ | pytest for the measurement code; `cases/` holds the plant's generated inputs, `faults/` the planted faults |
| doc/ | datasheet, design review, design notes and plots |
