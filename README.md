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
 bias: beta multiplier (K = 4, weak inversion), start-up with re-arm, EN buffer,
       VBN/VBNC/VBP/VBPC lines, the difference amplifier's own VBND line, VB generator
```

Both channels, their servos and their capacitors form the drawn cell `core` (384 x 241 um, 92,525 um2), which `layout/core.py` places from the kit's PCells. The M1 and M2 finger groups of both channels share one common-centroid row with dummies at both ends, the four tails and the two servo input pairs sit in their own centroids, and the capacitor units are mirrored about the core's axis. The bias block and the difference amplifier are not drawn yet and are simulated from their schematics.

![Core layout](doc/img/core_layout.png)

## 2. Results

The table below gives every row of the specification and the project's own rows. Each figure comes from the whole `signoff run` of both configurations that `.ci/run` made on a clean clone of commit 034fcbd, on the extracted core with the bias block and the difference amplifier as schematics, unless the row says otherwise. signoff marks such rows "on the schematic", because part of the circuit is not drawn. The offset rows are the sigma of 30 fixed-seed mismatch samples at tt.

| Row | Limit | tt | slow_cold | fast_hot | Bench |
|---|---|---|---|---|---|
| ERR offset sigma, 0.1 / 0.6 V peak | at most 4 mV | 1.60 / 1.70 mV | tt only | tt only | offset |
| ERR offset sigma, stretch | at most 2 mV | 1.70 mV | tt only | tt only | offset |
| Systematic ERR | at most 5 mV | 0.44 mV | 0.28 mV | 0.67 mV | staircase |
| Linearity, RF_REF and RF_FB | at most 2 % | 1.29 % | 0.98 % | 1.75 % | staircase |
| Conversion gain (tt row) | 0.75 to 1.05 | 0.783 | | | function |
| Conversion gain | 0.70 to 1.10 | 0.783 | 0.810 | 0.746 | function |
| Settling to 1 % | at most 2 us | 0.10 us | 0.12 us | 0.09 us | step |
| Carrier ripple on ERR | at most 5 mV pp | 0.34 mV | 0.33 mV | 0.34 mV | step |
| Phase margin, RF_REF / RF_FB servo | at least 55 deg | 76.6 / 77.3 | 79.6 / 80.3 | 72.1 / 72.9 | loop |
| Phase margin, difference amplifier | at least 55 deg | 72.3 | 78.0 | 64.8 | loop |
| Bias start-up, 1 / 100 us ramp | at most 10 us | 6.11 / 0 us | 7.72 / 0 us | 4.87 / 0 us | startup |
| Supply current | at most 2.1 mA | 0.762 mA | | | function |
| Model agreement | at most 4 mV | not built | not built | not built | model |
| Channel match on the core, 0.1 / 0.6 V peak (core) | at most 5 mV | 0.014 / 0.098 mV | 0.014 / 0.10 mV | 0.014 / 0.11 mV | match |
| Gain margin, RF_REF / RF_FB / difference amplifier (own) | at least 10 dB | 13.1 / 13.1 / 14.0 | 13.2 / 13.3 / 13.1 | 13.3 / 13.3 / 14.9 | loop |
| Servo crossover, RF_REF / RF_FB (own) | 15 MHz at tt, 11 MHz | 18.3 / 18.4 MHz | 16.5 / 16.6 MHz | 19.5 / 19.7 MHz | loop |
| X at 0.1 V peak (own) | at least 0.5 V | 0.744 V | 0.600 V | 0.922 V | staircase |
| Least tail Vds - Vdsat (own, schematic channels) | at least 50 mV | 132 mV | 103 mV | 183 mV | headroom |
| I_REF change, 3.36 to 3.6 V (own) | at most 0.5 % | | | 0.019 % | supply |
| I_REF after start-up (own) | 5 to 20 uA | 9.93 uA | 7.17 uA | 13.70 uA | startup |
| Recovery after a 1 us supply dip from 3.0 V (own) | at most 10 us | 5.33 us | 6.05 us | 4.61 us | dip |
| Restart after the bias is forced off (own) | at most 20 us | 8.43 us | 12.38 us | 6.03 us | collapse |
| Supply current with EN low (own) | at most 1 uA | 2.9 nA | 2.2 nA | 10.6 nA | enable |
| Restart after EN rises (own) | at most 10 us | 6.48 us | 8.11 us | 5.20 us | enable |
| Follower gate capacitance, RF_REF / RF_FB (own, core) | at most 100 fF | 126.2 / 127.1 fF, missed | | | wiring |

The offset and the stretch goal are met on the extracted core. The schematic core gives 1.87 and 2.00 mV at tt. The extracted core reads lower because each extracted finger draws its own length and width error where the schematic draws one a group, and at L = 0.5 um M1's threshold still moves with length. At slow_cold and fast_hot the extracted core gives 1.49 to 1.85 mV, so the stretch goal holds at every corner. Those figures, the schematic's and the breakdown by source are in `doc/offset_budget.rst`. Linearity stays the row with least margin, 1.75 % at fast_hot. The deviation is referred to the input, so it is the largest distance from the best-fit line divided by the fitted slope, in % of the 0.5 V input span. Supply current is limited at tt only.

Each follower gate carries 126 to 127 fF of extracted capacitance against the 100 fF aim, of which about 66 fF is Magic's own capacitance of the sixteen M1 fingers. The conversion gain at tt is 0.783 on the extracted core, so no change to raise it was made. The schematic core gives 0.760 with the same fingers, and that gap is not traced yet (`signoff/pending`). The start-up, dip and collapse figures use the reference current with the run's own resistor corner, through a copy of the reference resistor in the bench.

The crossed corners (ss and ff at the other ends of supply and temperature, passives against transistors, sf and fs) were run outside CI, and their figures are in `doc/crossed_corners.rst`.

The curves below come from the raw files of the same whole run on the extracted core (`make plots RUNS="build/signoff/birdet"`).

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

The drawn cell `core` adds the pins G_REF and G_FB (replica gates, strapped to ENV_REF and ENV_FB in `birdet.sp`), X_REF and X_FB (hold nodes) and the bias lines VB, VBN, VBNC, VBP and VBPC.

## 4. Use

Two commands do all the set-up on a fresh machine of the project's kind (Debian with ngspice 45, KLayout's Python module in `$PYTHON_EXE`, the IHP SG13G2 kit under `$PDK_ROOT` and `signoff` on the PATH).

| Command | What it does |
|---|---|
| `make run` | the main job: the function bench at tt, which prints ERR's conversion gain and the supply current |
| `make test` | the measurement tests (pytest), the core's GDS, then `signoff run` whole on each configuration in `signoff/` |
| `make layout` | `build/gds/core.gds` from `layout/core.py`, and `make layout-png` the picture in `doc/img/` |
| `make sim BENCH=step CORNER=slow_cold` | one bench at one corner |
| `make crossed` | the crossed corners, outside CI (`corners/crossed.toml`) |
| `make offset-corners` | the offset bench with 30 samples at slow_cold and fast_hot, extracted and schematic, outside CI |
| `make offset-sources` | the offset at tt broken down by source, outside CI |
| `make plots RUNS="build/signoff/birdet"` | the datasheet curves from the raw files of a run |

Both first make a virtual environment in `.venv` with the packages of `requirements.txt`. CI runs `bash .ci/run`, which installs what it uses, runs `make test` and prints `signoff/pending`.

The project needs the sign-off command `signoff`, which judges every figure against the specification's limits. Only a run whose last line reads SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list, which is the state of this cut.

## 5. Layout of the repository

Each block, bench and script has one home, as the table shows.

| Folder | Contents |
|---|---|
| `circuits/` | one SPICE subcircuit a block: bias, follower, replica, servo, channel, core, diffamp, birdet |
| `layout/` | `core.py`, the core's KLayout script, and `png.py`, which draws `doc/img/core_layout.png` |
| `benches/` | one ngspice deck a bench, `fixture.sp` with the sources and loads they share, and `reference.sp` with the reference resistor copy of the bias benches |
| `measure/` | Python measurement code that the benches run as post scripts |
| `signoff/` | `birdet.toml` and `core.toml`, the locked `birdet.limits.toml` and `core.limits.toml`, and `pending` |
| `corners/` | the crossed-corner configuration and the offset breakdown script, both outside CI |
| `tests/` | pytest tests, `tests/cases/` with their inputs, `tests/faults/` with planted-fault patches |
| `doc/` | design review, design-failure notes, offset budget, crossed corners, plots and their generator |

`circuits/core.sp` is the drawn cell: both channels with each servo loop open at its replica gate. `birdet_open` in `circuits/birdet.sp` instantiates it and leaves the difference amplifier's feedback open too, and the closed top `birdet` straps all three loops. The loop testbench probes the product netlist through `birdet_open`, so no loop is rebuilt in a testbench. The headroom bench alone builds the top from the schematic channel (`channel` in `circuits/channel.sp`), because it probes devices by name.

## 6. Measurement code

Figures that need more than `.meas` come from `measure/`: the staircase plateaus and best-fit line, the conversion gain, settling and ripple, start-up and dip recovery times, tail margins, the double-injection loop gain and the extracted gate capacitance. Raw files are read with spicelib's `RawRead`, a kept library that reads ngspice's binary format and reports a truncated binary section as an error. The wrapper in `measure/raw.py` adds the checks that a figure needs: every named trace present, all points there and finite, and time running forward. Any failure makes the post script exit non-zero, which fails the run.

The start-up time runs from the instant the supply ramp reaches 3.0 V, computed from the stimulus as t0 + ramp x 3.0 / vdd, to the last exit of both the reference current and VB from their 1 % bands about their means over the last microsecond. The figure is refused unless the final reference current lies between 5 and 20 uA, because a reference stuck at leakage also looks settled. The startup bench also prints err_valid_us, the time after that instant from which ERR stays within 5 mV of its final value. Each dip's recovery runs from the instant the supply is back at 3.0 V to the same last exit, judged before the next dip. The phase margin is the distance of the loop gain's phase from -180 degrees at the worst unity-gain crossing, and a loop whose phase leads more than 45 degrees above its low-frequency value is refused, because the margin of a loop with a right-half-plane pole says nothing of stability. The gain margin is the least of -20 log10 |T| where the phase passes -180 degrees, or at the top of the sweep where it never does.

## 7. Planted faults

Two faults are planted by `signoff run` as `[[fault]]` entries, each a patch applied to a copy of the project.

| Fault | Slip | Row that must fail | Figure with the fault |
|---|---|---|---|
| `tests/faults/diffamp_miller_on_mirror.patch` | the difference amplifier's Miller capacitors tied to the mirror's diode node | phase_margin_diff | 28.3 deg at tt |
| `tests/faults/gate_route_detour.patch` | the RF_REF follower gate routed round the outside of the core on Metal1, which LVS cannot see | core_match | 18.85 mV at tt and 0.6 V peak |

The first cut's fault sat in the servo, which is now inside the drawn core, where a schematic patch no longer reaches the extracted netlist. It was moved to the difference amplifier, which stays schematic. The figures in the table come from `signoff sim ... --corner tt` on patched copies.

## 8. CPU time

Each bench run was timed in the same CI run, from each run's deck to its log, with one ngspice thread a run on 8 cores. The whole `.ci/run` took 1533 s of wall time and 152 minutes of CPU time, of which `signoff run` took 1270 s for the rows of `birdet.toml` and 40 s for its circuit fault, and 84 s for the rows of `core.toml` and 85 s for its layout fault.

| Bench | Runs in CI | Wall time per run |
|---|---|---|
| offset | 60 (30 samples, 2 amplitudes, tt) | 44 to 92 s |
| staircase | 3 | 525 to 610 s |
| step | 3 | 390 to 510 s |
| function | 3 | 369 to 412 s |
| headroom (schematic channels) | 3 | 125 to 138 s |
| match (core) | 6, and 6 more for the layout fault | 45 to 75 s |
| dip | 3 | 39 to 44 s |
| startup | 6 | 24 to 27 s |
| loop | 3, and 3 more for the circuit fault | 18 to 23 s |
| enable | 3 | 10 to 22 s |
| collapse | 3 | 16 to 18 s |
| supply | 1 | 12 s |

The extracted staircase run takes about twice the schematic's 250 to 280 s, and the 0.3 us offset record about as long as the schematic's 0.6 us record did.

## 9. Open items

`signoff/pending` lists every row and part that is not met or not built, each with its reason, and CI prints it. The main ones are the Verilog-A model and its agreement row, the polar-loop target and the datasheet. The follower gate capacitance is over its 100 fF aim, and the gap between the schematic's and the extracted conversion gain is not traced. The bias block and the difference amplifier are not drawn.
