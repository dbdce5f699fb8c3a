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
```

## Results

Every figure is from the schematic (no layout is drawn yet) or from the loop model fed by schematic runs,
as the source column says. Random jitter is always an estimate. The runs are named below the table.

| Figure | Limit | tt | ss | ff | Source, run |
|---|---|---|---|---|---|
| Phase error, largest over the last 16 reference cycles | at most 25 ps | 1.62 ps | 0.94 ps | 1.44 ps | schematic, loop bench (A) |
| Phase step the loop settles from | at least 300 ps | 339.2 ps | 340.1 ps | 338.9 ps | schematic, loop bench (A) |
| Feedback edges in the first ten cycles after enabling | exactly 10 | 10 | 10 | 10 | schematic, loop bench (A) |
| Share of the phase offset removed in those ten cycles | at least 20 % | 61.1 % | 53.1 % | 59.7 % | schematic, loop bench (A) |
| Model against transistors, largest difference over the step response | at most 20 % | 13.6 % | 19.9 % | 14.3 % | model and schematic, loop bench (A) |
| Supply power, locked | at most 35 mW at tt | 10.7 mW | 8.58 mW | 12.4 mW | schematic, loop bench (A) |
| Lowest frequency, lowest band, vctrl 0.9 V | at most 4.90 GHz | 4.658 GHz | 4.675 GHz | 4.612 GHz | schematic, vco bench (B) |
| Highest frequency, highest band, vctrl 0.3 V | at least 5.10 GHz | 5.334 GHz | 5.446 GHz | 5.195 GHz | schematic, vco bench (B) |
| Least overlap of neighbouring bands | at least 20 % | 57.1 % | 50.2 % | 63.5 % | schematic, vco bench (B) |
| Frequency drift across a reading window (own row) | at most 1 MHz | 0.22 MHz | 0.22 MHz | 0.16 MHz | schematic, vco bench (B) |
| Divide-by-2 input common mode after trim | at most 25 mV | 12.6 mV | 10.2 mV | 19.8 mV | schematic, cmfb bench (B, C) |
| Sensed common mode per volt of vset, least (own row) | at least 0.5 | 0.80 | 0.54 | 0.91 | schematic, cmfb bench (B, C) |
| VCO pushing, 20 mVpp at 20 MHz (own row) | at most 24 MHz/V | 99.6 MHz/V | 91.5 MHz/V | 117.1 MHz/V | schematic, cmfb bench (B, C), not met |
| Tank common mode per volt of vdd at 20 MHz | | 0.158 V/V | 0.212 V/V | 0.162 V/V | schematic, cmfb bench (B, C) |
| Quadrature error, fixed mismatch seeds | at most 2 deg | 1.38 to 7.98 deg, seed 7 hangs | | | schematic, div2 bench (D), not met |
| Output-path pushing (own row) | at most 30 ps/V | 137.5 ps/V | 129.6 ps/V | 97.2 ps/V | schematic, paths functions (C), not met |
| Retiming slack of tspc16, -40 to 105 C (own row) | at least 50 ps | 87.7 ps | 92.1 ps | 64.4 ps | schematic, tspc16 bench (C) |
| Reference spur | at most -42 dBc at ss | -85.5 dBc | -86.1 dBc | -84.5 dBc | schematic, pump bench (B, C) |
| Zero-charge phase, worst over vctrl 0.3 to 0.9 V (own row) | within 10 ps | -9.39 ps | 8.35 ps | -13.44 ps | schematic, pump bench (C), not met at ff |
| Phase detector gain, worst over the window (own row) | 0.95 to 1.05 | 1.233 | 1.347 | 1.168 | schematic, pump bench (C), not met |
| Dummy node from vcp 10 ns after enabling (own row) | at most 20 mV | 6.04 mV | 3.85 mV | 7.89 mV | schematic, pump bench (B, C) |
| Spread of ib_cp x rppd over -40 to 105 C (own row) | at most 10 % | 0.68 % | 2.39 % | 2.71 % | schematic, bias bench (D) |
| Logic bench failures, cases, unknown outputs after reset | 0, at least 6, 0 | 0, 22, 0 | | | RTL, logic bench (B) |
| Cold start to lock (stretch row) | at most 20 us | 87.1 us | | | cycle plant, logic bench (B), not met |
| Closed-loop bandwidth at 4.90, 5.00 and 5.10 GHz | 2.5 to 6 MHz | 4.91 to 5.06 MHz | 4.97 to 5.19 MHz | 4.69 to 5.42 MHz | model, model bench (D) |
| Phase margin at 4.90, 5.00 and 5.10 GHz | at least 50 deg | 54.1 to 56.6 deg | 53.9 to 56.1 deg | 54.6 to 55.4 deg | model, model bench (D) |
| Integrated random jitter, 10 kHz to 40 MHz (estimate) | at most 1.5 ps at ss | 11.4 ps | 31.6 ps | 24.0 ps | model, model bench (D), not met |
| Deterministic jitter, 20 mVpp at 20 MHz on vdd | at most 2 ps pp | 4.25 ps | 3.65 ps | 4.81 ps | model, model bench (D), not met |

The jitter estimate is almost all the slow bias nodes' noise reaching the tank (vset 30.9 ps and vctl
6.3 ps at ss), and the estimate counts nodes of one chain partly twice, so it errs high.

Runs: (A) `python3 -m bench.loop --corner tt|ss|ff` on commit 4e10b0d, three corners side by side with
other simulations on eight cores, 1 us after enabling. (B) `signoff sim signoff/mobiq.toml BENCH --corner C` on this
session's commits. (C) runs of the same benches while the blocks were repaired, on the same circuits.
(D) the clean-clone CI run of commit bff3ecb.

| Corner | Band | cm code | icp code | Lock vctrl | KVCO at lock | Loop bench wall time |
|---|---|---|---|---|---|---|
| tt | 3 | 17 | 5 | 0.639 V | -330 MHz/V | 3357 s |
| ss | 4 | 22 | 5 | 0.585 V | -318 MHz/V | 3401 s |
| ff | 1 | 14 | 5 | 0.708 V | -322 MHz/V | 3492 s |

The loop bench picks the band by a 3-bit successive approximation and the bracketing pair, the
common-mode code, the pump code by the (code + 10) rule and the lock voltage in one running oscillator,
reading a frequency only once it moves less than 0.15 MHz a reference period. It then starts the whole
transistor deck with the pump off, moves the reference to lead the feedback edge by 350 ps once the
oscillator has settled, enables the pump and runs on. Its wall times above were taken beside eight other
simulations on eight cores and are over the 30 minutes a corner that the whole run must keep; a clean
run's figures go into this README when CI gives them.

Rows not met yet, and parts not built yet, are listed in `signoff/pending` with their reasons and best
figures: among them VCO and output-path pushing (whose fix, a regulated rail, is the plan's second step
and needs its own review), quadrature, the phase detector's gain and offset at ff, the logic's flow and
the drawn lcvco.

## Running it

The sign-off command `signoff` is a tool the project needs; it is installed on the project's machines and is
not part of this repository. Only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failure is on the
list of open items, `signoff/pending`, which CI prints.

The closed loop at tt, with its lock figures and the lock-transient plot (`build/loop/tt/lock.png`):

    make loop

The tests and the whole sign-off on each configuration in `signoff/`, as CI runs them:

    make test

A clean-clone run of `.ci/run` on commit bff3ecb (empty HOME, eight cores, started at 05:52 with nothing
else running) spent 2883 s in the spec check, with the loop bench at 2490 to 2571 s a corner (0.8 us after
enabling), and was still in the fault check (logic and varactor faults run, the filter fault at its last
corner) after 80 minutes, when this was written. That is over the 40 minutes on eight cores and the 200
CPU-minutes in all that CI must keep, and the loop bench is over its 30 minutes a corner; both are listed
in `signoff/pending` (loop-time, ci-time). The spec check failed on model agreement at ss (20.39 %), because
that commit ran the loop only 0.8 us after enabling; the bench is back to 1 us, where the same circuits give
19.93 %, and the whole CI has not been run again since.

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
| analog/ | one subcircuit a file; `pll.spice` is the top level and `clockgen.spice` the oscillator, its common-mode loop, buffers and divider |
| bench/ | ngspice decks and the command benches' scripts; `behavioural/` holds the behavioural blocks |
| sizing/ | gm/ID and delay sweeps of `sg13_lv` devices |
| model/ | the phase-domain loop and noise model and the logic bench's cycle plant |
| rtl/, tb/ | the control logic and its cocotb and Icarus benches |
| signoff/ | the sign-off configuration, the locked limits and the open items |
| tests/ | pytest for the measurement code; `cases/` holds the plant's generated inputs, `faults/` the planted faults |
| doc/ | datasheet, design review, design notes and plots |
