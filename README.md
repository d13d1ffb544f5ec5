# Birdet

Birdet is a matched dual RF envelope detector on IHP SG13G2 for the amplitude-feedback loop of a polar transmitter. Two pseudo-replica peak detectors take RF_REF (the transmit input) and RF_FB (the PA output coupler) at 800 to 900 MHz, and an rppd difference amplifier forms ERR = VCM + ENV_REF - ENV_FB. Equal RF at both inputs gives ERR = VCM. Every device is a thick-oxide 3.3 V device of the kit, and the block runs from 3.0 to 3.6 V over -40 to 105 C.

Each channel AC-couples its input onto the gate of a large NMOS source follower (M1), which charges a hold capacitor to the RF peak less its gate-source voltage. A replica follower (M2) with an equal tail carries DC only, and a two-stage Miller servo drives its gate until its source equals the carrier-filtered hold node. M2's gate is then the envelope, with the gate-source voltage, its body effect and its drift cancelled to first order. The replica stages see only envelope-frequency signals.

## 1. Block diagram

The diagram shows one channel in full and the shared parts once.

```
                 VB ──rhigh R_B──┐
 RF_REF ──50 Ω── C_C (6 units) ──┴── M1 (8 groups) ── X ──rppd──┬── XF ──(+)\
                                     │                │         C_F         servo ──┬── ENV_REF ──┐
                                  I1 25 uA         C_H 4 pF                 (-)/    │             │
                                                                             │   M2 gate     diffamp ── ERR
                                                    Y ───────────────────────┴── M2 source   (rppd, gain 1)
                                                    │                                            │
                                                 I2 25 uA        RF_FB channel ── ENV_FB ────────┘ VCM
 bias: beta multiplier (K = 4, weak inversion), start-up, EN buffer, VBN/VBNC/VBP/VBPC lines, VB generator
```

## 2. Results

The table below gives every row of the specification and the project's own rows. All figures come from the schematic (transistors with estimated wire loads), because the core is not drawn yet. Each was made by `signoff sim signoff/birdet.toml BENCH --corner CORNER` on the circuits of the first commit, with the bench named in the last column, and the whole `signoff run` of `.ci/run` on a clean clone of the second commit gave the same figures (SIGNOFF OPEN, 23 of 24 spec items met, the model row open). The offset row is the sigma of 30 fixed-seed mismatch samples at tt.

| Row | Limit | tt | slow_cold | fast_hot | Bench |
|---|---|---|---|---|---|
| ERR offset sigma, 0.1 / 0.6 V peak | at most 4 mV | 2.15 / 2.28 mV | tt only | tt only | offset |
| ERR offset sigma, stretch | at most 2 mV | 2.28 mV, missed | tt only | tt only | offset |
| Systematic ERR | at most 5 mV | 0.34 mV | 0.19 mV | 0.56 mV | staircase |
| Linearity, RF_REF and RF_FB | at most 2 % | 1.28 % | 0.95 % | 1.76 % | staircase |
| Conversion gain (tt row) | 0.75 to 1.05 | 0.778 | | | function |
| Conversion gain | 0.70 to 1.10 | 0.778 | 0.807 | 0.740 | function |
| Settling to 1 % | at most 2 us | 0.10 us | 0.12 us | 0.08 us | step |
| Carrier ripple on ERR | at most 5 mV pp | 0.34 mV | 0.34 mV | 0.34 mV | step |
| Phase margin, RF_REF / RF_FB servo | at least 55 deg | 75.2 / 76.0 | 78.3 / 79.1 | 70.5 / 71.4 | loop |
| Phase margin, difference amplifier | at least 55 deg | 72.2 | 77.8 | 64.7 | loop |
| Bias start-up, 1 / 100 us ramp | at most 10 us | 6.36 / 0 us | 8.02 / 0 us | 5.09 / 0 us | startup |
| Supply current | at most 2.1 mA | 0.745 mA | (0.537 mA) | (1.026 mA) | function |
| Model agreement | at most 4 mV | not built | not built | not built | model |
| X at 0.1 V peak (own) | at least 0.5 V | 0.745 V | 0.600 V | 0.922 V | staircase |
| Least tail Vds - Vdsat (own) | at least 50 mV | 132 mV | 103 mV | 183 mV | staircase |
| I_REF change, 3.36 to 3.6 V (own) | at most 0.5 % | | | 0.019 % | supply |
| Servo crossover, RF_REF / RF_FB (own) | 15 MHz at tt, 11 MHz | 18.2 / 18.4 MHz | 16.5 / 16.6 MHz | 19.5 / 19.7 MHz | loop |
| I_REF after start-up (own) | 5 to 20 uA | 9.88 uA | 7.78 uA | 12.47 uA | startup |
| Supply current with EN low (own) | at most 1 uA | 2.6 nA | 1.8 nA | 13.9 nA | enable |
| Restart after EN rises (own) | at most 10 us | 6.77 us | 8.45 us | 5.45 us | enable |

The offset at tt is met, and the 2 mV stretch goal is missed by 0.28 mV. The difference amplifier alone gives 1.15 mV of it (a block testbench, 30 samples), against the 1.0 mV that the plan allowed. Linearity is the row with least margin, 1.76 % at fast_hot. The deviation is referred to the input, so it is the largest distance from the best-fit line divided by the fitted slope, in % of the 0.5 V input span. Supply current is limited at tt only, so the corner figures are given in parentheses. The enable bench starts with EN low, where ngspice finds the operating point only through its transient fallback, so its standby current is averaged from 3 to 5 us into the run. The model, the polar-loop target and the drawn core are not built yet and stand in `signoff/pending`.

The curves below come from the same runs (regenerated by `make plots RUNS="folders"` from the raw files of a run).

![Detector transfer](doc/img/transfer.png) ![ERR step](doc/img/step.png) ![Loop gain](doc/img/loop.png)

## 3. Ports

The top cell `birdet` in `circuits/birdet.sp` has the ports below. The envelope amplitude is the open-circuit peak voltage of the 50 ohm source.

| Port | Direction | Range | Notes |
|---|---|---|---|
| RF_REF, RF_FB | input | 800 to 900 MHz, 0.1 to 0.6 V peak | AC-coupled on chip through 12 pF |
| ERR | output | VCM +/- 0.6 V | load 2 pF and 50 kohm to VSS |
| ENV_REF, ENV_FB | output | VB + 0.04 to VB + 0.45 V | monitor only, at most 1 pF |
| VCM | input | 1.5 V | from at most 50 ohm |
| EN | input | 0 or VDD | high enables; low draws under 1 uA |
| VDD, VSS | supply | 3.0 to 3.6 V | -40 to 105 C |

## 4. Use

Two commands do all the set-up on a fresh machine of the project's kind (Debian with ngspice 45, the IHP SG13G2 kit under `$PDK_ROOT` and `signoff` on the PATH).

| Command | What it does |
|---|---|
| `make run` | the main job: the function bench at tt, which prints ERR's conversion gain and the supply current |
| `make test` | the measurement tests (pytest), then `signoff run` whole on each configuration in `signoff/` |
| `make sim BENCH=step CORNER=slow_cold` | one bench at one corner |
| `make plots RUNS="build/signoff/birdet"` | the datasheet curves from the raw files of a run |

Both first make a virtual environment in `.venv` with the packages of `requirements.txt`. CI runs `bash .ci/run`, which installs what it uses, runs `make test` and prints `signoff/pending`.

The project needs the sign-off command `signoff`, which judges every figure against the specification's limits. Only a run whose last line reads SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list, which is the state of this first cut.

## 5. Layout of the repository

Each block, bench and script has one home, as the table shows.

| Folder | Contents |
|---|---|
| `circuits/` | one SPICE subcircuit a block: bias, follower, replica, servo, channel, core, diffamp, birdet |
| `benches/` | one ngspice deck a bench, and `fixture.sp` with the sources and loads they share |
| `measure/` | Python measurement code that the benches run as post scripts |
| `signoff/` | `birdet.toml`, the locked `birdet.limits.toml`, and `pending` |
| `tests/` | pytest tests, `tests/cases/` with their input decks, `tests/faults/` with planted-fault patches |
| `doc/` | design review, design-failure notes, plots and their generator |

The parents (channel, core, birdet) each hold a variant with the feedback loops open (`channel_open`, `core_open`, `birdet_open`), which the closed cell wraps. The loop testbench probes the product netlist through them, so no loop is rebuilt in a testbench.

## 6. Measurement code

Figures that need more than `.meas` come from `measure/`: the staircase plateaus and best-fit line, the conversion gain, settling and ripple, start-up time and the double-injection loop gain. Raw files are read with spicelib's `RawRead`, a kept library that reads ngspice's binary format and reports a truncated binary section as an error. The wrapper in `measure/raw.py` adds the checks that a figure needs: every named trace present, all points there and finite, and time running forward. Any failure makes the post script exit non-zero, which fails the run.

The start-up time runs from the instant the supply ramp reaches 3.0 V, computed from the stimulus as t0 + ramp x 3.0 / vdd, to the last exit of both the reference current and VB from their 1 % bands about their means over the last microsecond. The figure is refused unless the final reference current lies between 5 and 20 uA, because a reference stuck at leakage also looks settled. The phase margin is the distance of the loop gain's phase from -180 degrees at the worst unity-gain crossing, taken modulo 360, because the RF_REF loop leads in phase at low frequency (see `doc/loop_phase_lead.rst`).

## 7. Planted fault

The one planted circuit fault, `tests/faults/miller_on_mirror.patch`, ties the servo's Miller capacitor to the mirror's diode node. On a copy with the patch, the loop bench gave 19.3 and 18.6 degrees of phase margin at tt (run by hand with `signoff sim ... loop --corner tt`). `signoff run` plants it as a `[[fault]]` and requires the phase_margin_ref row to fail.

## 8. CPU time

Each bench run was timed while working (user time of `signoff sim`, one ngspice thread a run). The whole CI run is timed by `.ci/run` itself. On a clean clone of the second commit on 8 cores it took 812 s of wall time and 87 minutes of CPU time, of which `signoff run` took 762 s for the rows and 18 s for the planted fault.

| Bench | Runs in CI | CPU per run |
|---|---|---|
| offset | 60 (30 samples, 2 amplitudes, tt) | 55 to 65 s |
| staircase | 3 | 250 to 280 s |
| step | 3 | 220 to 240 s |
| function | 3 | 180 to 190 s |
| loop | 3, and 3 more for the planted fault | 10 to 17 s |
| startup | 6 | 15 s |
| enable | 3 | 6 to 14 s |
| supply | 1 | 9 s |

## 9. Open items

`signoff/pending` lists every row and part that is not met or not built, each with its reason, and CI prints it. The main ones are the Verilog-A model and its agreement row, the polar-loop target, the drawn and extracted core with its own configuration of kind analog, and the datasheet.
