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

Every figure is from the schematic: no layout is drawn yet, and the loop model is not built yet, so no
figure comes from the model or from an extracted layout. The loop, vco and bias figures come from the benches
of that name in `signoff run signoff/mobiq.toml`, as `.ci/run` runs it on a clean clone; the common-mode
sweep comes from `make cm-sweep`. Random jitter is not given, because its estimate needs the model.

| Figure | Limit | tt | ss | ff | Run |
|---|---|---|---|---|---|
| Phase error, largest over the last 16 reference cycles | at most 25 ps | 11.8 ps | 22.2 ps | 8.7 ps | loop bench |
| Phase step the loop settles from | at least 300 ps | 335.1 ps | 339.3 ps | 333.9 ps | loop bench |
| Supply power, locked | at most 35 mW at tt | 8.92 mW | 7.73 mW | 9.98 mW | loop bench |
| Lowest frequency, lowest band, vctrl 0.9 V | at most 4.90 GHz | 4.644 GHz | 4.670 GHz | 4.622 GHz | vco bench |
| Highest frequency, highest band, vctrl 0.3 V | at least 5.10 GHz | 5.315 GHz | 5.439 GHz | 5.213 GHz | vco bench |
| Least overlap of neighbouring bands | at least 20 % | 57.0 % | 51.2 % | 62.8 % | vco bench |
| Spread of ib_cp x rppd over -40 to 105 C | at most 10 % (own row) | 0.7 % | 2.4 % | 2.7 % | bias bench |
| Sensed tank common mode against the setpoint code | monotonic, slope at least 0.5 | monotonic, slope 2.36, code 15 | monotonic, slope 2.06, code 7 | monotonic, slope 1.63, code 21 | `make cm-sweep CORNER=...` |

The loop bench picks, at each corner, the band nearest 32 x 156.25 MHz at `sel_mid`, the common-mode code
(from `make cm-sweep` at tt, from two codes at the other corners), the pump code by the (code + 10) rule and
the lock voltage, then runs the whole transistor deck for 1 us from a 350 ps reference step.

| Corner | Band | cm code | icp code | Lock vctrl | KVCO | Wall time |
|---|---|---|---|---|---|---|
| tt | 3 | 15 | 5 | 0.655 V | -330 MHz/V | 1661 s |
| ss | 3 | 7 | 5 | 0.747 V | -331 MHz/V | 1587 s |
| ff | 2 | 22 | 6 | 0.707 V | -329 MHz/V | 1668 s |

The wall times are those that the loop bench printed in a clean-clone CI run of commit de384fd on eight
cores with nothing else running (calibration, pre-runs and the 1 us run, one core a corner). That run took
33 minutes in all and `signoff run` 28 of them. They stay under the 30 minutes a corner after which the
specification lets a split run replace the whole transistor run, so the whole run is kept at every corner.
Figures of 76 to 85 minutes given here before came from a run that shared the machine with other
simulations.

Rows not met yet or not built yet are listed in `signoff/pending` with their reasons: the loop model
(model agreement, bandwidth, phase margin, jitter estimate, supply-ripple jitter), the pump, cmfb and div2
benches (reference spur, common-mode error after trim, quadrature), the control logic and its flow, and the
drawn lcvco.

## Running it

The sign-off command `signoff` is a tool the project needs; it is installed on the project's machines and is
not part of this repository. Only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failure is on the
list of open items, `signoff/pending`, which CI prints.

The closed loop at tt, with its lock figures and the lock-transient plot (`build/loop/tt/lock.png`):

    make loop

The tests and the whole sign-off on each configuration in `signoff/`, as CI runs them:

    make test

Other targets: `make behavioural` (the loop with behavioural blocks), `make swap` (the pump path on
transistors with the oscillator and dividers behavioural), `make cm-sweep` (the sensed tank
common mode over all 32 setpoint codes at tt), `make tuning` and `make plots` (tuning curves and the
datasheet plots), `make sizing` (gm/ID tables). The tools are ngspice 45, Python 3 with NumPy, SciPy and
Matplotlib, and the PDK under `$PDK_ROOT`.

## Layout of the repository

| Folder | Content |
|---|---|
| analog/ | one subcircuit a file; `pll.spice` is the top level |
| bench/ | ngspice decks and the command benches' scripts; `behavioural/` holds the behavioural blocks |
| sizing/ | gm/ID and delay sweeps of `sg13_lv` devices |
| signoff/ | the sign-off configuration, the locked limits and the open items |
| tests/ | pytest for the measurement code; `faults/` holds the planted faults |
| doc/ | datasheet, design review, design notes and plots |
