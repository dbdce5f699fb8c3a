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

The loop's benches simulate lcvco as its drawn block's extraction (`make layout`) and every other cell as
its schematic; "extracted lcvco" in the source column marks them, and model rows were fed by such runs.
Signoff's own table calls these figures "on the schematic", since the other cells are schematics. The
coil is 1.08 nH (the plan's 1.2 nH with the extracted tank left the highest band under 5.10 GHz; design
notes, "Band plan on the extracted lcvco"). Random jitter is always an estimate. Every figure comes from
run (P), named below the tables; run (O) gave the same analog figures.

| Figure | Limit | tt | ss | ff | Source |
|---|---|---|---|---|---|
| Phase error, largest over the last 16 reference cycles | at most 25 ps | 1.54 ps | 0.97 ps | 0.61 ps | extracted lcvco, loop bench, settling run |
| Phase step the loop settles from | at least 300 ps | 340.6 ps | 340.1 ps | 340.6 ps | extracted lcvco, loop bench, settling run |
| Feedback edges in the first ten cycles after enabling | exactly 10 | 10 | 10 | 10 | extracted lcvco, loop bench, whole deck |
| Share of the phase offset removed in those ten cycles | at least 20 % | 60.3 % | 53.6 % | 56.9 % | extracted lcvco, loop bench, whole deck against the settling run's locked phase |
| Model against transistors, largest difference over the step response | at most 20 % | 14.2 % | 15.4 % | 11.8 % | model and extracted lcvco, loop bench, settling run |
| Split run, settling run against the whole deck over the first ten cycles | | 1.60 % | 2.13 % | 2.00 % | extracted lcvco, loop bench |
| Supply power, locked | at most 35 mW at tt | 10.8 mW | 8.39 mW | 12.4 mW | extracted lcvco, loop bench, whole deck |
| Lowest frequency, lowest band, vctrl 0.9 V | at most 4.90 GHz | 4.778 GHz | 4.763 GHz | 4.768 GHz | extracted lcvco, vco bench |
| Highest frequency, highest band, vctrl 0.3 V | at least 5.10 GHz | 5.349 GHz | 5.403 GHz | 5.270 GHz | extracted lcvco, vco bench |
| Least overlap of neighbouring bands | at least 20 % | 54.5 % | 47.0 % | 61.9 % | extracted lcvco, vco bench |
| Frequency drift across a reading window (own row) | at most 1 MHz | 0.36 MHz | 0.35 MHz | 0.23 MHz | extracted lcvco, vco bench |
| Divide-by-2 input common mode after trim | at most 25 mV | 10.5 mV | 8.3 mV | 17.9 mV | extracted lcvco, cmfb bench |
| Sensed common mode per volt of vset, least (own row) | at least 0.5 | 0.82 | 0.55 | 0.93 | extracted lcvco, cmfb bench |
| VCO pushing, 20 mVpp at 20 MHz (own row) | at most 24 MHz/V | 82.4 MHz/V | 57.4 MHz/V | 106.4 MHz/V | extracted lcvco, cmfb bench, not met |
| Quadrature error, fixed mismatch seeds 1 to 10 | at most 2 deg | 1.06 to 13.72 deg | | | extracted lcvco, div2 bench, not met |
| Output-path pushing, phases timed from the tank in the oscillator's run (own row) | at most 30 ps/V | 178.5 ps/V | 848.0 ps/V | 132.0 ps/V | extracted lcvco, model bench, not met |
| Retiming slack of tspc16, -40 to 105 C (own row) | at least 50 ps | 87.7 ps | 92.1 ps | 64.4 ps | schematic, tspc16 bench |
| Reference spur | at most -42 dBc at ss | | -87.6 dBc | | extracted lcvco, pump bench |
| Zero-charge phase, worst over vctrl 0.3 to 0.9 V (own row) | within 10 ps | -9.16 ps | 8.79 ps | -13.19 ps | pump bench (its lock runs hold no lcvco), not met at ff |
| Phase detector gain, worst over the window (own row) | 0.95 to 1.05 | 1.236 | 1.349 | 1.172 | pump bench, not met |
| Dummy node from vcp 10 ns after enabling (own row) | at most 20 mV | 6.04 mV | 3.85 mV | 7.89 mV | pump bench |
| Phase window over the longest locked pulse (own row) | at least 250 ps | 500 ps | 647 ps | 386 ps | pump bench |
| Late cycles: locked, reference 1.2 ns ahead, 0.8 ns slip (own rows) | 0 of 15, 5 of 5, 5 of 5 | 0, 5, 5 | 0, 5, 5 | 0, 5, 5 | pump bench |
| Spread of ib_cp x rppd over -40 to 105 C (own row) | at most 10 % | 0.68 % | 2.39 % | 2.71 % | schematic, bias bench |
| Logic bench failures, cases, unknown outputs after reset | 0, at least 6, 0 | 0, 34, 0 | | | RTL and the cycle plant from the extracted lcvco's cases, logic bench, with 9 listed misses |
| Cold start to lock (stretch row) | at most 20 us | 87.5 us | | | cycle plant, logic bench, not met |
| Control logic after routing: setup slack, hold slack, router violations | at least 0 ns, 0 ns, exactly 0 | 0.366 ns, 0.052 ns, 0 (slow and fast Liberty) | | | OpenROAD flow, flow bench |
| Closed-loop bandwidth at 4.90, 5.00 and 5.10 GHz | 2.5 to 6 MHz | 4.84 to 4.96 MHz | 4.99 to 5.29 MHz | 4.63 to 4.71 MHz | model, loop_gain bench on the extracted lcvco |
| Phase margin at 4.90, 5.00 and 5.10 GHz | at least 50 deg | 53.3 to 55.3 deg | 51.0 to 53.9 deg | 51.9 to 52.0 deg | model, loop_gain bench on the extracted lcvco |
| Integrated random jitter, 10 kHz to 40 MHz (estimate) | at most 1.5 ps at ss | 0.71 ps | 0.65 ps | 0.93 ps | model, model bench on the extracted lcvco |
| Integrated random jitter (stretch row, estimate) | at most 1.2 ps | 0.71 ps | 0.65 ps | 0.93 ps | model, model bench on the extracted lcvco |
| Deterministic jitter, 20 mVpp at 20 MHz on vdd | at most 2 ps pp | 3.86 ps | 17.24 ps | 3.92 ps | model, model bench on the extracted lcvco, not met |

The jitter estimate at the middle target (5.00 GHz) is shared among its sources as follows (model bench on
the extracted lcvco, run O). The slow bias nodes enter through their frequency sensitivity, read at four
tones each from 2.5 to 40 MHz in one oscillator run at the corner, and only the nodes that act on the tank
directly are summed.

| Source, rms jitter estimate | tt | ss | ff |
|---|---|---|---|
| `vctl`, the common-mode amplifier's output on the foot | 0.439 ps | 0.294 ps | 0.639 ps |
| top source's gate | 0.284 ps | 0.152 ps | 0.449 ps |
| pump | 0.405 ps | 0.472 ps | 0.350 ps |
| varactor gate bias | 0.120 ps | 0.123 ps | 0.265 ps |
| loop filter | 0.162 ps | 0.192 ps | 0.136 ps |
| reference (assumed -150 dBc/Hz floor) | 0.136 ps | 0.139 ps | 0.135 ps |
| tank | 0.098 ps | 0.095 ps | 0.117 ps |
| feedback divider (assumed floor) | 0.066 ps | 0.068 ps | 0.066 ps |
| varactor well | 0.012 ps | 0.006 ps | 0.021 ps |
| total | 0.715 ps | 0.646 ps | 0.927 ps |

Deterministic jitter is shared among its paths as the VCO 37.4, 8.0 and 53.9 %, the output path 53.7, 88.4
and 39.3 %, the feedback path 5.7, 2.5 and 3.8 % and `vctrl` 3.3, 1.2 and 3.1 % at tt, ss and ff (model
bench on the extracted lcvco, run O, shares of the sum of the paths' magnitudes). The output path's
848.0 ps/V at ss, four times the schematic's, is not traced yet.

Runs: (P) the clean-clone CI run of commit 648ef26 and (O) that of commit 60be416 (`.ci/run` with an empty
HOME, eight cores, nothing else running), recorded below. The loop bench makes the split run: "whole
deck" figures come from the whole transistor deck's first ten reference cycles after enabling, "settling
run" figures from the run with the oscillator and dividers behavioural and every other block on
transistors.

| Corner | Band | cm code | icp code | Lock vctrl | KVCO at lock, settled | KVCO in the running loop | Loop bench CPU time |
|---|---|---|---|---|---|---|---|
| tt | 4 | 17 | 8 | 0.656 V | -284 MHz/V | -331 MHz/V | 926 s |
| ss | 4 | 22 | 8 | 0.692 V | -278 MHz/V | -312 MHz/V | 880 s |
| ff | 3 | 15 | 8 | 0.719 V | -274 MHz/V | -324 MHz/V | 1044 s |

The loop bench picks the band by a 3-bit successive approximation and the bracketing pair, the
common-mode code, the pump code by the (code + 10) rule and the lock voltage in one running oscillator,
reading a frequency only once it moves less than 0.15 MHz a reference period. The whole transistor loop
took 2490 to 2571 s a corner (clean-clone CI of commit bff3ecb), over the 30 minutes a corner that it may
take, so the bench makes the split run. The whole deck starts with the pump off, moves the reference to
lead the feedback edge by 350 ps once the oscillator has settled, enables the pump and runs the first ten
reference cycles. The settling run repeats the step with the oscillator and dividers behavioural, fitted at
the corner to the whole deck's pre-run frequency, its tuning gain over those ten cycles, its feedback edge
and the varactors' measured capacitance on vctrl, and runs 1 us. The tank follows the running loop's vctrl
with 12 to 18 % more gain than the calibration's settled readings give (run O); the cause is not found.
The loop, loop-gain and model benches share one calibration, one vctrl-capacitance run and one pump run
for each code at a corner, made by the first bench that asks (`bench/shared.py`; design notes, "Shared
calibration, vctrl capacitance and pump runs"); in run O the loop bench made each corner's calibration,
and its CPU time above includes it. The whole deck starts from an operating point that must hold vctrl
at the lock voltage, and is started again 10 uV higher when ngspice's fallback drops that hold (once at
tt in run O).

The PFD's `late` output samples `up` and `dn` at the end of a window that an rppd RC sets after each
reference edge (0.68, 0.88 and 0.52 ns at tt, ss and ff), and the logic counts a cycle with either still
high as late. A leading feedback edge is reset by the reference well inside the window, so slips of that
sign rest on the divider count. The logic bench runs one, two and three lost and added divider edges,
locked and while lock qualifies. Its failing checks stay in as listed misses (`tb/listed_misses.toml`):
one lost edge while locked raises no `lol` at 3 of 8 window positions, and three lost edges during
qualification raise none, because the loop regains a cycle in both. On the plant's cases from the
extracted lcvco the gain trim also sets `gain_fail` for a KVCO 0.7 times the plant's with a count error
of -1, and with the shortest count windows, since the nominal pump code at tt moved from 5 to 8.

## The drawn lcvco

`lcvco` (VCO core, varactors, bank, replica, common-mode sense and divide-by-2) is drawn by
`layout/lcvco.py` with gdstk on the kit's device PCells, 207.1 x 374.1 um (77483 um2), and signed off
alone by `signoff/lcvco.toml`; `signoff/mobiq.toml` names the same layout and extraction, so the loop's
benches simulate it. The figures below come from its extracted layout, the checks and the quadrature from
run (J), with the plan's 1.2 nH coil, and the rest from the runs the design notes name.

![lcvco layout](doc/lcvco_layout.png)

| Figure | Result | Source |
|---|---|---|
| DRC, kit's KLayout deck | no violation | extracted layout, `signoff run signoff/lcvco.toml` |
| LVS, Magic and netgen / kit's KLayout deck | match / match | `signoff run`, `make lvs-klayout` |
| Wiring on tank_p, tank_n | 166.4, 166.1 fF (35.6 fF between them) | extracted layout |
| Wiring on each output phase | 19.9 to 20.2 fF | extracted layout |
| Quadrature error, seeds 1 to 10 at tt | 1.06 to 10.69 deg with the 1.2 nH coil (run J), 1.06 to 13.72 deg with the 1.08 nH coil (run O); not met (at most 2 deg) | extracted layout, div2 bench |
| Oscillator against the schematic at tt, every band, 1.2 nH coil | 2.9 to 5.2 % lower; highest band at vctrl 0.3 V 5.058 GHz against 5.10 GHz sought, hence the 1.08 nH coil | extracted layout, `bench.tuning` |

Rows not met yet, and parts not built yet, are listed in `signoff/pending` with their reasons and best
figures: among them VCO and output-path pushing (whose fix, a regulated rail, is the plan's second step
and needs its own review), quadrature, the phase detector's gain and offset at ff, the output path's pushing at ss on the
extracted block, the slow nodes' DC reading and the logic's flow.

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

A clean-clone run of `.ci/run` on commit 648ef26 (run P: empty HOME, eight cores, nothing else running)
exited 0 in 2265 s (37.8 minutes) and used 180.7 CPU-minutes in all (10752 s user and 91 s system time by
`/usr/bin/time -v`), within the 45 minutes on eight cores and the 200 CPU-minutes that CI must keep. Both
configurations gave SIGNOFF OPEN: `signoff/lcvco.toml` passed lock, DRC, LVS, extraction and its fault
with its quadrature row open, and `signoff/mobiq.toml` took 1350 s in its spec check (33 of 39 items, the
rest pending, the flow bench's three rows met) and 775 s in its fault check, which caught three of three
faults. Every analog figure equals run O's (commit 60be416, 2102 s and 165.4 CPU-minutes without the flow
bench). The commit after run P adds only the plots drawn from it, the specification table and documents.

Before the benches shared their runs, the clean-clone runs of the same design took 2443 s and 217.8
CPU-minutes (commit 679bd94, run M) and 2696 s and 243.7 CPU-minutes (commit a0c0c2d), over the budget;
those commits are not in the history, and their content is part of commit da6c598. The cuts are in the
design notes ("Shared calibration, vctrl capacitance and pump runs" and the notes after it). With the
schematic lcvco, runs H (commit e8dd410), J (commit fdec204) and K (commit 9b4e496) took 182.1, 166.8 and
165.5 CPU-minutes.

Other targets: `make model` (the model bench at `CORNER`), `make loop-gain` (the loop-gain bench at
`CORNER`), `make pump`, `make paths` and `make retime`
(block benches outside signoff), `make quadrature` (the div2 bench with ten mismatch seeds), `make logic`
(the logic bench), `make plant-cases` (the plant's inputs in `tests/cases/` from transistor runs),
`make model-r1` and `make model-r4` (codes held across temperature), `make crossings` (each block's bench at
the crossings of the corners), `make behavioural` and `make swap` (the loop with behavioural blocks),
`make cm-sweep`, `make tuning` (every band's curve at tt, ss and ff), `make plots` (the tuning figure),
`make flow` and `make flow-plot` (the control logic's routed block and its picture) and `make sizing`. The tools are ngspice 45, Python 3 with
NumPy, SciPy, Matplotlib, cocotb, gdstk and KLayout's Python module, Magic, netgen, KLayout, Verilator and Icarus Verilog, and the PDK under `$PDK_ROOT`.

## Layout of the repository

| Folder | Content |
|---|---|
| analog/ | one subcircuit a file; `pll.spice` is the top level and `clockgen.spice` the oscillator with its common-mode loop (`oscillator`) and the buffers; decks that read only the tank take `oscillator` with the buffers' fronts (`buffer_inputs`) as its load |
| bench/ | the sign-off benches' decks and scripts; `calibration.py` holds the oscillator's running calibration that the loop, loop-gain, model, pump and tuning runs share, `outputs.py` the output phases and their receivers, `shared.py` the runs made once a corner; `behavioural/` holds the behavioural blocks |
| flow/ | the control logic through the stock OpenROAD flow for ihp-sg13g2 (`python3 -m flow.bench`, `make flow`) |
| layout/ | the lcvco layout script and the extraction's finger folding |
| sizing/ | gm/ID and delay sweeps of `sg13_lv` devices, and the blocks' sizing decks and scripts (`*_dev`, `cp_lock.py`, `cm_sweep.py`) |
| model/ | the phase-domain loop and noise model and the logic bench's cycle plant |
| rtl/, tb/ | the control logic and its cocotb and Icarus benches |
| signoff/ | the sign-off configuration, the locked limits and the open items |
| tests/ | pytest for the measurement code; `cases/` holds the plant's generated inputs, `faults/` the planted faults |
| doc/ | datasheet, design review, design notes and plots |
