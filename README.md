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

Every figure is from the schematic (no layout is drawn yet) or from the loop model fed by schematic runs,
as the source column says. Random jitter is always an estimate. The runs are named below the table.

| Figure | Limit | tt | ss | ff | Source, run |
|---|---|---|---|---|---|
| Phase error, largest over the last 16 reference cycles | at most 25 ps | 0.589 ps | 2.81 ps | 0.783 ps | schematic, loop bench, settling run (F) |
| Phase step the loop settles from | at least 300 ps | 340.7 ps | 341.6 ps | 340.5 ps | schematic, loop bench, settling run (F) |
| Feedback edges in the first ten cycles after enabling | exactly 10 | 10 | 10 | 10 | schematic, loop bench, whole deck (F) |
| Share of the phase offset removed in those ten cycles | at least 20 % | 61.1 % | 52.6 % | 59.8 % | schematic, loop bench, whole deck against the settling run's locked phase (F) |
| Model against transistors, largest difference over the step response | at most 20 % | 13.8 % | 20.9 % | 9.9 % | model and schematic, loop bench, settling run (F), not met at ss |
| Split run, settling run against the whole deck over the first ten cycles | | 1.83 % | 1.14 % | 2.18 % | schematic, loop bench (F) |
| Supply power, locked | at most 35 mW at tt | 10.7 mW | 8.58 mW | 12.4 mW | schematic, loop bench, whole deck (F) |
| Lowest frequency, lowest band, vctrl 0.9 V | at most 4.90 GHz | 4.657 GHz | 4.674 GHz | 4.612 GHz | schematic, vco bench (F) |
| Highest frequency, highest band, vctrl 0.3 V | at least 5.10 GHz | 5.334 GHz | 5.446 GHz | 5.195 GHz | schematic, vco bench (F) |
| Least overlap of neighbouring bands | at least 20 % | 57.3 % | 50.3 % | 63.3 % | schematic, vco bench (F) |
| Frequency drift across a reading window (own row) | at most 1 MHz | 0.34 MHz | 0.49 MHz | 0.33 MHz | schematic, vco bench (F) |
| Divide-by-2 input common mode after trim | at most 25 mV | 12.6 mV | 10.2 mV | 19.8 mV | schematic, cmfb bench (F) |
| Sensed common mode per volt of vset, least (own row) | at least 0.5 | 0.80 | 0.54 | 0.91 | schematic, cmfb bench (F) |
| VCO pushing, 20 mVpp at 20 MHz (own row) | at most 24 MHz/V | 99.8 MHz/V | 91.8 MHz/V | 117.4 MHz/V | schematic, cmfb bench (F), not met |
| Quadrature error, fixed mismatch seeds 1 to 10 | at most 2 deg | 1.38 to 7.98 deg | | | schematic, div2 bench (F), not met |
| Output-path pushing (own row) | at most 30 ps/V | 137.4 ps/V | 123.7 ps/V | 97.7 ps/V | schematic, model bench (F), not met |
| Retiming slack of tspc16, -40 to 105 C (own row) | at least 50 ps | 87.7 ps | 92.1 ps | 64.4 ps | schematic, tspc16 bench (F) |
| Reference spur | at most -42 dBc at ss | | -86.4 dBc | | schematic, pump bench (F) |
| Zero-charge phase, worst over vctrl 0.3 to 0.9 V (own row) | within 10 ps | -9.39 ps | 8.35 ps | -13.44 ps | schematic, pump bench (F), not met at ff |
| Phase detector gain, worst over the window (own row) | 0.95 to 1.05 | 1.233 | 1.347 | 1.168 | schematic, pump bench (F), not met |
| Dummy node from vcp 10 ns after enabling (own row) | at most 20 mV | 6.04 mV | 3.85 mV | 7.89 mV | schematic, pump bench (F) |
| Spread of ib_cp x rppd over -40 to 105 C (own row) | at most 10 % | 0.68 % | 2.39 % | 2.71 % | schematic, bias bench (F) |
| Logic bench failures, cases, unknown outputs after reset | 0, at least 6, 0 | 0, 22, 0 | | | RTL, logic bench (F) |
| Cold start to lock (stretch row) | at most 20 us | 87.1 us | | | cycle plant, logic bench (F), not met |
| Closed-loop bandwidth at 4.90, 5.00 and 5.10 GHz | 2.5 to 6 MHz | 4.94 to 5.08 MHz | 4.99 to 5.16 MHz | 4.73 to 5.45 MHz | model, model bench (F) |
| Phase margin at 4.90, 5.00 and 5.10 GHz | at least 50 deg | 52.1 to 55.2 deg | 52.6 to 55.0 deg | 52.3 to 53.3 deg | model, model bench (F) |
| Integrated random jitter, 10 kHz to 40 MHz (estimate) | at most 1.5 ps at ss | 11.7 ps | 31.8 ps | 24.3 ps | model, model bench (F), not met |
| Deterministic jitter, 20 mVpp at 20 MHz on vdd | at most 2 ps pp | 4.10 ps | 3.59 ps | 4.72 ps | model, model bench (F), not met |

The jitter estimate is almost all the slow bias nodes' noise reaching the tank (vset and vctl), and the
estimate counts nodes of one chain partly twice, so it errs high.

Runs: (F) the clean-clone CI run of commit 6fc974a (`.ci/run` with an empty HOME, eight cores, nothing else
running). The loop bench makes the split run: "whole deck" figures come from the whole transistor deck's
first ten reference cycles after enabling, "settling run" figures from the run with the oscillator and
dividers behavioural and every other block on transistors.

| Corner | Band | cm code | icp code | Lock vctrl | KVCO at lock, settled | KVCO in the running loop | Loop bench CPU time |
|---|---|---|---|---|---|---|---|
| tt | 3 | 17 | 5 | 0.639 V | -330 MHz/V | -384 MHz/V | 700 s |
| ss | 4 | 22 | 5 | 0.585 V | -318 MHz/V | -352 MHz/V | 709 s |
| ff | 1 | 14 | 5 | 0.707 V | -322 MHz/V | -393 MHz/V | 754 s |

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

Rows not met yet, and parts not built yet, are listed in `signoff/pending` with their reasons and best
figures: among them VCO and output-path pushing (whose fix, a regulated rail, is the plan's second step
and needs its own review), quadrature, the phase detector's gain and offset at ff, the model's agreement
with the split run at ss, the jitter estimate, the logic's flow and the drawn lcvco.

## Running it

The sign-off command `signoff` is a tool the project needs; it is installed on the project's machines and is
not part of this repository. Only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failure is on the
list of open items, `signoff/pending`, which CI prints.

The closed loop at tt, with its lock figures and the lock-transient plot (`build/loop/tt/lock.png`):

    make loop

The tests and the whole sign-off on each configuration in `signoff/`, as CI runs them:

    make test

A clean-clone run of `.ci/run` on commit 6fc974a (empty HOME, eight cores, nothing else running) passed with
SIGNOFF OPEN in 1671 s (27.9 minutes) and 162.4 CPU-minutes in all (9676 s user and 67 s system time by
`/usr/bin/time -v`), within the 40 minutes on eight cores and the 200 CPU-minutes that CI must keep. The
spec check took 955 s and the fault check 708 s, and three of three faults were caught. In the spec check
the loop bench took 700, 709 and 754 s of CPU at tt, ss and ff and the model bench 725, 795 and 700 s; the
filter fault reruns the model bench at every corner (744, 829 and 700 s of CPU, 340, 458 and 366 s of wall
time, since the bench runs its parts side by side). The lock plot is redrawn from this run.

The clean-clone run of commit 584a9bf, which gives every bench one reader of ngspice's wrdata files, passed
the same way in 1620 s (27.0 minutes) and 161.6 CPU-minutes (9630 s user and 65 s system time; spec check
946 s, fault check 664 s), and printed the same value for every row at every corner as the run of 6fc974a.
The commit after it changes only documents.

Other targets: `make model` (the model bench at `CORNER`), `make pump`, `make paths` and `make retime`
(block benches outside signoff), `make quadrature` (the div2 bench with ten mismatch seeds), `make logic`
(the logic bench), `make plant-cases` (the plant's inputs in `tests/cases/` from transistor runs),
`make model-r1` and `make model-r4` (codes held across temperature), `make crossings` (each block's bench at
the crossings of the corners), `make behavioural` and `make swap` (the loop with behavioural blocks),
`make cm-sweep`, `make tuning`, `make plots` and `make sizing`. The tools are ngspice 45, Python 3 with
NumPy, SciPy, Matplotlib and cocotb, Verilator and Icarus Verilog, and the PDK under `$PDK_ROOT`.

## Layout of the repository

| Folder | Content |
|---|---|
| analog/ | one subcircuit a file; `pll.spice` is the top level and `clockgen.spice` the oscillator with its common-mode loop (`oscillator`) and the buffers; decks that read only the tank take `oscillator` with the buffers' fronts (`buffer_inputs`) as its load |
| bench/ | ngspice decks and the command benches' scripts; `behavioural/` holds the behavioural blocks |
| sizing/ | gm/ID and delay sweeps of `sg13_lv` devices |
| model/ | the phase-domain loop and noise model and the logic bench's cycle plant |
| rtl/, tb/ | the control logic and its cocotb and Icarus benches |
| signoff/ | the sign-off configuration, the locked limits and the open items |
| tests/ | pytest for the measurement code; `cases/` holds the plant's generated inputs, `faults/` the planted faults |
| doc/ | datasheet, design review, design notes and plots |
