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
closes the loop and detects lock from the divider's slip count and the PFD's `late` flag. When it releases
`pd`, the bias kicks its core, bypasses the bias filters of `vco_core`, `cmfb` and `cm_dac` for about 1 us
(`settle`) and precharges `cm_dac`'s sections for about 0.5 us (`precharge`, `ib_pc`), so that the
oscillator runs and the divider counts inside the 256-cycle start step. The step runs at the top cm code,
since the DC-coupled divide-by-2 takes the tank's common mode as its clock level and at code 16 does not
divide at ss and -40 C (datasheet, "Start from power-down"). The divide-by-2 has its own supply port `vdd_div` on `lcvco`, tied to `vdd` in `pll.spice`
until the output rail is built.

## Results

The loop's benches simulate lcvco as its drawn block's extraction (`make layout`) and every other cell as
its schematic; "extracted lcvco" in the source column marks them, and model rows were fed by such runs.
Signoff's own table calls these figures "on the schematic", since the other cells are schematics. The
coil is 1.08 nH (the plan's 1.2 nH with the extracted tank left the highest band under 5.10 GHz; design
notes, "Band plan on the extracted lcvco"). Random jitter is always an estimate. Every figure comes from
run (T), named below the tables, except the rows that name run X (start, quadrature and logic) or run Y
(flow); `doc/spec_table.rst` holds run Y's figures for every row.

| Figure | Limit | tt | ss | ff | Source |
|---|---|---|---|---|---|
| Phase error, largest over the last 16 reference cycles | at most 25 ps | 1.52 ps | 1.01 ps | 0.72 ps | extracted lcvco, loop bench, settling run |
| Phase step the loop settles from | at least 300 ps | 339.3 ps | 340.0 ps | 338.2 ps | extracted lcvco, loop bench, settling run |
| Feedback edges in the first ten cycles after enabling | exactly 10 | 10 | 10 | 10 | extracted lcvco, loop bench, whole deck |
| Share of the phase offset removed in those ten cycles | at least 20 % | 61.7 % | 54.0 % | 58.7 % | extracted lcvco, loop bench, whole deck against the settling run's locked phase |
| Model against transistors, largest difference over the step response | at most 20 % | 10.8 % | 14.8 % | 6.4 % | model and extracted lcvco, loop bench, settling run |
| Split run, settling run against the whole deck over the first ten cycles | | 0.30 % | 1.49 % | 5.48 % | extracted lcvco, loop bench |
| Supply power, locked | at most 35 mW at tt | 10.8 mW | 8.39 mW | 12.4 mW | extracted lcvco, loop bench, whole deck |
| Lowest frequency, lowest band, vctrl 0.9 V | at most 4.90 GHz | 4.778 GHz | 4.763 GHz | 4.768 GHz | extracted lcvco, vco bench |
| Highest frequency, highest band, vctrl 0.3 V | at least 5.10 GHz | 5.349 GHz | 5.403 GHz | 5.270 GHz | extracted lcvco, vco bench |
| Least overlap of neighbouring bands | at least 20 % | 54.5 % | 47.0 % | 61.9 % | extracted lcvco, vco bench |
| Frequency drift across a reading window (own row) | at most 1 MHz | 0.36 MHz | 0.35 MHz | 0.23 MHz | extracted lcvco, vco bench |
| Divide-by-2 input common mode after trim | at most 25 mV | 10.5 mV | 8.3 mV | 17.9 mV | extracted lcvco, cmfb bench |
| Sensed common mode per volt of vset, least (own row) | at least 0.5 | 0.82 | 0.55 | 0.93 | extracted lcvco, cmfb bench |
| VCO pushing, 20 mVpp at 20 MHz (own row) | at most 24 MHz/V | 82.4 MHz/V | 57.4 MHz/V | 106.4 MHz/V | extracted lcvco, cmfb bench, not met |
| Quadrature error, fixed mismatch seeds 1 to 10, read once settled | at most 2 deg | 0.70 to 21.32 deg | | | extracted lcvco, div2 bench (run X), not met |
| Standard deviation of the 40 spacings of those seeds, largest change of a spacing over the last 20 ns | | 5.86 deg, 0.105 deg | | | extracted lcvco, div2 bench, `make quadrature-spread` (run X) |
| Output-path pushing, phases timed from the tank in the oscillator's run (own row) | at most 30 ps/V | 178.6 ps/V | 849.6 ps/V | 132.1 ps/V | extracted lcvco, model bench, not met |
| Fit of that pushing: residual, second harmonic against the fundamental | | 0.115 ps, 1.89 % | 0.510 ps, 12.04 % | 0.085 ps, 1.04 % | extracted lcvco, model bench |
| Phases' low level at the serializer's gates above vss, share of their rail (own row) | within 10 % | -1.17 % (-0.014 V) | 38.64 % (0.437 V) | -0.98 % (-0.012 V) | extracted lcvco, model bench, not met at ss |
| Phases' high level below their rail, share of the rail (own row) | within 10 % | -1.87 % (1.213 V) | -1.37 % (1.157 V) | -1.40 % (1.268 V) | extracted lcvco, model bench |
| fb_clk edges in the start step's last 64 cycles after power-down, fewest over the corner and its crossing (own row) | at least 56 | 63 | 64; fails at the slow-cold crossing | 61 (62 at ff, 61 at the fast-hot crossing) | extracted lcvco, startup bench (run X); the slow-cold failure from scratch runs at 2 and 4 ps steps (design notes, "Lock at the slow-cold crossing") |
| Tank at 0.4 V of swing after pd falls, latest over the corner and its crossing (own row) | at most 400 ns | 238.4 ns | 365.7 ns | 248.1 ns | extracted lcvco, startup bench (run X) |
| vtarget and vset at the trim's first reading from settled, largest over the corner and its crossing (own row) | at most 1 mV | 0.035 mV | 0.103 mV | 0.060 mV | schematic bias and cm_dac, startup bench (run X) |
| Retiming slack of tspc16, -40 to 105 C (own row) | at least 50 ps | 87.7 ps | 92.1 ps | 64.4 ps | schematic, tspc16 bench |
| Reference spur | at most -42 dBc at ss | | -87.6 dBc | | extracted lcvco, pump bench |
| Zero-charge phase, worst over vctrl 0.3 to 0.9 V (own row) | within 10 ps | -9.16 ps | 8.79 ps | -13.19 ps | pump bench (its lock runs hold no lcvco), not met at ff |
| Phase detector gain, worst over the window (own row) | 0.95 to 1.05 | 1.236 | 1.349 | 1.172 | pump bench, not met |
| Dummy node from vcp 10 ns after enabling (own row) | at most 20 mV | 6.04 mV | 3.85 mV | 7.89 mV | pump bench |
| Phase window over the longest locked pulse (own row) | at least 250 ps | 500 ps | 647 ps | 386 ps | pump bench |
| Late cycles: locked, reference 1.2 ns ahead, 0.8 ns slip (own rows) | 0 of 15, 5 of 5, 5 of 5 | 0, 5, 5 | 0, 5, 5 | 0, 5, 5 | pump bench |
| Spread of ib_cp x rppd over -40 to 105 C (own row) | at most 10 % | 0.68 % | 2.39 % | 2.71 % | schematic, bias bench |
| Logic bench failures, cases, unknown outputs after reset | 0, at least 6, 0 | 0, 58, 0 | | | RTL and the cycle plant from the extracted lcvco's cases, logic bench (run X), with 9 listed misses |
| Cold start to lock (stretch row) | at most 20 us | 91.52 us | | | cycle plant, logic bench (run X), not met |
| Control logic after routing: setup slack, hold slack, router violations | at least 0 ns, 0 ns, exactly 0 | 0.215 ns, 0.078 ns, 0 (slow and fast Liberty, 125699 um2 die) | | | OpenROAD flow, flow bench (run Y) |
| Closed-loop bandwidth at 4.90, 5.00 and 5.10 GHz | 2.5 to 6 MHz | 4.84 to 4.96 MHz | 4.99 to 5.30 MHz | 4.64 to 4.70 MHz | model, loop_gain bench on the extracted lcvco |
| Phase margin at 4.90, 5.00 and 5.10 GHz | at least 50 deg | 53.3 to 55.3 deg | 50.9 to 53.9 deg | 51.9 to 52.0 deg | model, loop_gain bench on the extracted lcvco |
| Integrated random jitter, 10 kHz to 40 MHz (estimate) | at most 1.5 ps at ss | 0.72 ps | 0.65 ps | 0.93 ps | model, model bench on the extracted lcvco |
| Integrated random jitter (stretch row, estimate) | at most 1.2 ps | 0.72 ps | 0.65 ps | 0.93 ps | model, model bench on the extracted lcvco |
| Deterministic jitter, 20 mVpp at 20 MHz on vdd | at most 2 ps pp | 3.84 ps | 17.28 ps | 3.92 ps | model, model bench on the extracted lcvco, not met |

The jitter estimate at the middle target (5.00 GHz) is shared among its sources as follows (model bench on
the extracted lcvco, run T). The slow bias nodes enter through their frequency sensitivity, read at four
tones each from 2.5 to 40 MHz in one oscillator run at the corner, and only the nodes that act on the tank
directly are summed.

| Source, rms jitter estimate | tt | ss | ff |
|---|---|---|---|
| `vctl`, the common-mode amplifier's output on the foot | 0.440 ps | 0.295 ps | 0.639 ps |
| top source's gate | 0.285 ps | 0.152 ps | 0.449 ps |
| pump | 0.405 ps | 0.472 ps | 0.351 ps |
| varactor gate bias | 0.121 ps | 0.125 ps | 0.265 ps |
| loop filter | 0.162 ps | 0.191 ps | 0.136 ps |
| reference (assumed -150 dBc/Hz floor) | 0.136 ps | 0.139 ps | 0.135 ps |
| tank | 0.098 ps | 0.096 ps | 0.117 ps |
| feedback divider (assumed floor) | 0.066 ps | 0.068 ps | 0.066 ps |
| varactor well | 0.011 ps | 0.006 ps | 0.021 ps |
| total | 0.716 ps | 0.647 ps | 0.927 ps |

Deterministic jitter is shared among its paths as the VCO 37.2, 8.0 and 53.9 %, the output path 53.9, 88.5
and 39.3 %, the feedback path 5.6, 2.4 and 3.7 % and `vctrl` 3.3, 1.1 and 3.1 % at tt, ss and ff (model
bench on the extracted lcvco, run T, shares of the sum of the paths' magnitudes). The output path's
849.6 ps/V at ss, four times the schematic's, comes with the phases' low level at 0.437 V there and a
second harmonic of 12 % (design review, ER2).

Run (T) is the clean-clone CI run of commit e45b9dd (`.ci/run` with an empty HOME, eight cores, nothing
else running), recorded below. The loop bench makes the split run: "whole deck" figures come from the
whole transistor deck's first ten reference cycles after enabling, "settling run" figures from the run
with the oscillator and dividers behavioural and every other block on transistors.

| Corner | Band | cm code | icp code | Lock vctrl | KVCO at lock, settled | KVCO in the running loop | Calibration readings | Loop bench wall, CPU |
|---|---|---|---|---|---|---|---|---|
| tt | 4 | 17 | 8 | 0.656 V | -283 MHz/V | -329 MHz/V | 6 | 902 s, 817 s |
| ss | 4 | 22 | 8 | 0.691 V | -273 MHz/V | -308 MHz/V | 7 | 912 s, 820 s |
| ff | 3 | 15 | 8 | 0.719 V | -274 MHz/V | -323 MHz/V | 7 | 910 s, 810 s |

The whole deck's pre-run ends at the second settled check in a row. At ff it settled 25.6 ns after
start-up, 0.843 MHz from the calibration (0.207 and -0.336 MHz at tt and ss after 38.4 ns), and the split
run's two halves differ by 5.48 % over the first ten cycles against 2.00 % in run P (commit 648ef26),
whose pre-run ran until the tank's idle common mode had recovered; the lock rows hold at every corner.

Each of the loop, loop-gain and model benches calibrates the oscillator for itself, in one running deck
(`bench/calibration.py`): the common-mode trim at ss and ff, the band's three successive-approximation
steps at the preset's middle level, the bracketing pair, and the lock voltage interpolated on the band's
three readings, each read once the tank moves less than 0.15 MHz a reference period. The common-mode trim
reads first at the code it left at that corner in an earlier run and reads a second code only when the
first is over half a code off. The loop bench
adds one reading near its lock point. No bench reads a run that another bench made. The whole transistor
loop took 2490 to 2571 s a corner (clean-clone CI of commit bff3ecb), over the 30 minutes a corner that it
may take, so the bench makes the split run. The whole deck starts with the pump off and the tank at the
common mode that the calibration read, moves the reference to lead the feedback edge by 350 ps once the
oscillator has settled, enables the pump and runs the first ten reference cycles. The settling run repeats
the step with the oscillator and dividers behavioural, fitted at the corner to the whole deck's pre-run
frequency, its tuning gain over those ten cycles, its feedback edge and the varactors' measured capacitance
on vctrl, and runs 1 us. The tank follows the running loop's vctrl with 12 to 18 % more gain than the
calibration's settled readings give; the cause is not found. The whole deck starts from an operating point
that must hold vctrl at the lock voltage, and is started again 10 uV higher when ngspice's fallback drops
that hold.

The PFD's `late` output samples `up` and `dn` at the end of a window that an rppd RC sets after each
reference edge (0.68, 0.88 and 0.52 ns at tt, ss and ff), and the logic counts a cycle with either still
high as late. A leading feedback edge is reset by the reference well inside the window, so slips of that
sign rest on the divider count. The logic bench runs one, two and three lost and added divider edges,
locked and while lock qualifies. Its failing checks stay in as listed misses (`tb/listed_misses.toml`):
one lost edge while locked raises no `lol` at 3 of 8 window positions, and three lost edges during
qualification raise none, because the loop regains a cycle in both. On the plant's cases from the
extracted lcvco the gain trim also sets `gain_fail` for a KVCO 0.7 times the plant's with a count error
of -1, since the nominal pump code at tt moved from 5 to 8, and the half-LSB common-mode step under 2 mV
of ripple at ss keeps the farther code at 2 of 8 ripple phases (run X).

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
| Quadrature error, seeds 1 to 10 at tt | 1.06 to 10.69 deg with the 1.2 nH coil (run J, read at 30 to 40 ns), 0.98 to 14.22 deg with the 1.08 nH coil once settled, standard deviation 6.13 deg (run T); not met (at most 2 deg) | extracted layout, div2 bench |
| Oscillator against the schematic at tt, every band, 1.2 nH coil | 2.9 to 5.2 % lower; highest band at vctrl 0.3 V 5.058 GHz against 5.10 GHz sought, hence the 1.08 nH coil | extracted layout, `bench.tuning` |

Rows not met yet, and parts not built yet, are listed in `signoff/pending` with their reasons and best
figures: among them VCO and output-path pushing (whose fix, a regulated rail, is the plan's second step
and needs its own review), quadrature, the phases' low level at ss, the phase detector's gain and offset
at ff, the slow nodes' DC reading, lock at the slow-cold crossing (ss transistors at 1.14 V and -40 C),
where the trim sets `cm_fail` and tspc16 misses cycles, and the review's later steps (the floorplan, the
pump's trimmed code, the order of the oscillator's and output path's steps, the quadrature budget's split,
the output rail's load and the coil's budget).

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

A clean-clone run of `.ci/run` on commit e45b9dd (run T: empty HOME, eight cores, nothing else running)
exited 0 in 2229 s (37.2 minutes) and used 204.6 CPU-minutes in all (12161 s user and 115 s system time by
`/usr/bin/time -v`). That is over the 200 CPU-minutes that CI must keep and over the 150 sought on this
machine (design review, ER6): neither is met (`ci-cpu-time` in `signoff/pending`). Its largest process
reached 0.69 GB. Both configurations gave SIGNOFF OPEN: `signoff/lcvco.toml` (run first) passed lock, DRC,
LVS, extraction and its fault with its quadrature row open, its spec check taking 138 s, and
`signoff/mobiq.toml` took 1373 s in its spec check (34 of 41 items, the rest pending, the flow bench's
three rows met) and 684 s in its fault check, which caught three of three faults. `make quadrature-spread`
then printed a standard deviation of 6.129 deg over each configuration's 40 spacings. No bench read a run
that another made.

The same benches ran slower per unit of work in each later run on this machine: run Q (commit e29095d)
took 190.7 CPU-minutes, a run of commit 06e46da, whose benches made the same runs, 215.5, and run S
(commit abb9172, the divider bench's lighter load and restarts that keep their plot) 212.4, where the
loop-gain bench at tt, whose runs did not change, took 349, 387 and 400 s of CPU in those three runs.
Run T adds the common-mode trim's start code at each corner, and its loop-gain bench at tt, again the
same runs, took 431 s. A last clean-clone run on commit f1c0db3 (run U, nothing else running), whose
deck text and figures are run T's to the printed digit, exited 0 in 2582 s and took 246.8 CPU-minutes,
with the loop-gain bench at tt at 479 s and the pump bench at tt at 420 s against 305 s in run T. Whether other work ran on the machine during the run of
06e46da is not recorded; runs Q, S and T had nothing else running.

Run W is the clean-clone run of commit 4d2f06d (empty HOME, eight cores, nothing else running), after
the start from power-down was mended. It exited 0 in 2469 s (41.2 minutes) and used 248.7 CPU-minutes
(14815 s user and 105 s system time), with a largest process of 0.76 GB, both configurations SIGNOFF OPEN
and three of three faults caught. The startup bench, new in it, took 646, 597 and 662 s of wall time and
568, 1041 and 1172 s of CPU at tt, ss and ff (five start runs). Its rows are in the table above; the
other rows kept run T's figures within the printed digits' last places, except these (run T, then run W):
quadrature 0.98 to 14.22 deg, then 5.57 to 11.21 deg with a spacings' standard deviation of 5.55 deg,
since the added devices changed the seeds' mismatch draws; the bias's drift at ff 2.71, then 3.06 %; the
model's agreement at ff 6.39, then 6.21 %; the cold start 89.27, then 89.88 us with the longer start step;
the flow's setup and hold slack 0.470 and 0.071 ns, then 0.484 and 0.068 ns; and the logic bench's listed
misses 12, then 10. A run of commit f7c2402
(run V), whose bias core ran at 15 uA a branch, took 280.8 CPU-minutes in 2791 s; its output-path pushing
rose 4 to 9 % (design notes, "First start after power-down").

Run X is the clean-clone run of commit cba1166 (empty HOME, eight cores, nothing else running), after the
start step moved to the top cm code and `cm_dac`'s units were steered. It exited 0 in 3294 s (54.9
minutes) and used 323.7 CPU-minutes (19290 s user and 129 s system time), with a largest process of
0.76 GB, both configurations SIGNOFF OPEN (mobiq 37 of 44 spec items, the rest pending) and three of three
faults caught. Runs that did not change took more CPU than before: the pump bench at tt, whose runs but
its KVCO run hold no `cm_dac`, 439 s against 305 s in run T, and tspc16 at tt, which instantiates no
`cm_dac`, 37 s against 33 s; the loop bench at tt, whose decks gained only `cm_dac`'s 15 devices, took
949 s against 817 s, and the startup bench 820, 1561 and 1766 s of CPU at tt, ss and ff against 568, 1041
and 1172 s in run W. The rows that the table names with run X changed; the rest keep run T's figures
within 1 % of the printed value, except output pushing (179.4, 848.2 and 133.1 ps/V), the bias's drift at
ff (3.06 %) and the model's agreement at ff (6.21 %), as in run W. The quadrature seeds' draws moved again
with `cm_dac`'s added devices.

Run Y is the clean-clone run of commit 1ea19fa (empty HOME, eight cores, nothing else running), after the
review's mends (the startup bench reads the start step's constants from the RTL, and the RTL's trim-entry
timer became one signal). It exited 0 in 3243 s and used 316.1 CPU-minutes (18840 s user and 127 s system
time), largest process 0.76 GB, both configurations SIGNOFF OPEN and three of three faults caught. Every
row gave run X's figure to the printed digit except the flow's, whose netlist the RTL's rewrite moved:
setup and hold slack 0.215 and 0.078 ns against 0.332 and 0.048 ns.

Run Z is the clean-clone run of commit abbf8d8 (empty HOME, eight cores, nothing else running), a change
of documents alone. It exited 0 in 5279 s and used 524.4 CPU-minutes (31279 s user and 187 s system time),
largest process 0.76 GB, both configurations SIGNOFF OPEN and three of three faults caught, with run Y's
figures. Every bench took more CPU with no run changed: the pump bench at tt 577 s, the startup bench
1237, 2312 and 2534 s at tt, ss and ff.

Each bench's wall and CPU time in run T's spec check, as it printed them (`python3 doc/bench_times.py
build/signoff/mobiq build/signoff/lcvco`; the vco bench is a plain deck, whose wall time is read from its
run folder):

| Bench | tt wall, CPU | ss wall, CPU | ff wall, CPU |
|---|---|---|---|
| loop | 902 s, 817 s | 912 s, 820 s | 910 s, 810 s |
| model | 647 s, 840 s | 657 s, 815 s | 550 s, 830 s |
| loop_gain | 438 s, 431 s | 442 s, 433 s | 477 s, 484 s |
| pump | 324 s, 305 s | 362 s, 327 s | 331 s, 312 s |
| cmfb | 260 s, 228 s | 261 s, 231 s | 300 s, 268 s |
| vco | 150 s, CPU not printed | 139 s, CPU not printed | 156 s, CPU not printed |
| tspc16 | 34 s, 33 s | 29 s, 28 s | 30 s, 30 s |
| bias | 0 s, 1 s | 0 s, 1 s | 0 s, 1 s |
| div2, each of ten seeds, in each configuration | 59 to 92 s, 59 to 77 s (669 s of CPU in mobiq's, 693 s in lcvco's) | | |
| flow (no corner) | 333 s, 313 s | | |
| logic (no corner) | 184 s, 172 s | | |

The fault check reran the logic bench (158 s of CPU), the loop-gain bench at every corner for the filter
fault (377, 400 and 478 s of CPU) and the vco bench at every corner after rebuilding the layout (145, 140
and 135 s of wall time). The loop bench's longest corner took 912 s of wall time inside the parallel run,
12 s over the 15 minutes a corner sought.

Other targets: `make model` (the model bench at `CORNER`), `make loop-gain` (the loop-gain bench at
`CORNER`), `make pump`, `make paths` and `make retime`
(block benches outside signoff), `make quadrature` (the div2 bench with ten mismatch seeds), `make quadrature-spread` (the spacings' spread of the last sign-off in each configuration), `make logic`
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
| bench/ | the sign-off benches' decks and scripts; `calibration.py` holds the oscillator's running calibration, which the loop, loop-gain and model benches each run for themselves, `outputs.py` the output phases and their receivers; `behavioural/` holds the behavioural blocks |
| flow/ | the control logic through the stock OpenROAD flow for ihp-sg13g2 (`python3 -m flow.bench`, `make flow`) |
| layout/ | the lcvco layout script and the extraction's finger folding |
| sizing/ | gm/ID and delay sweeps of `sg13_lv` devices, and the blocks' sizing decks and scripts (`*_dev`, `cp_lock.py`, `cm_sweep.py`) |
| model/ | the phase-domain loop and noise model and the logic bench's cycle plant |
| rtl/, tb/ | the control logic and its cocotb and Icarus benches |
| signoff/ | the sign-off configuration, the locked limits and the open items |
| tests/ | pytest for the measurement code; `cases/` holds the plant's generated inputs, `faults/` the planted faults |
| doc/ | datasheet, design review, design notes and plots |
