# Birdet

Birdet is a matched dual RF envelope detector on IHP SG13G2 for the amplitude-feedback loop of a polar transmitter. Two pseudo-replica peak detectors take RF_REF (the transmit input) and RF_FB (the PA output coupler) at 800 to 900 MHz, and an rppd difference amplifier forms ERR = VCM + ENV_REF - ENV_FB. Equal RF at both inputs gives ERR = VCM. Every device is a thick-oxide 3.3 V device of the kit, and the block runs from 3.0 to 3.6 V over -40 to 105 C.

Each channel AC-couples its input onto the gate of a large NMOS source follower (M1), which charges a hold capacitor to the RF peak less its gate-source voltage. A replica follower (M2) carries DC only, and a two-stage Miller servo drives its gate until its source equals the carrier-filtered hold node XF. M2's gate is then the envelope, with the gate-source voltage, its body effect and its drift cancelled to first order. M1 conducts only near the carrier peaks, so the held level falls short of the peak by a term that grows with the amplitude. A one-sided tracking transconductor in each channel senses XF against X0 and adds k n I1 (XF - X0) to the replica's tail, which cancels that term to first order (`doc/tracking_replica.rst`). X0 is the level of X with no RF, made in the bias block by a follower copy of M1 whose drain sits at VDD as M1's does, and a standing current of about 2.5 uA keeps the transconductor's local loops conducting with no RF. The replica stages see only envelope-frequency signals.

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
                                  I2 = 25 uA + I0 + k n I1 (XF - X0)   RF_FB channel ── ENV_FB ───────┘ VCM
                                  (tracker: XF against X0 = VBS)
 bias: beta multiplier (K = 4, weak inversion), start-up with re-arm, EN buffer,
       VBN/VBNC/VBP/VBPC lines, the difference amplifier's own VBND line, VB generator, X0 generator (VBS)
```

Both channels, their servos, their tracking transconductors and their capacitors form the drawn cell `core` (422 x 300 um, 126,546 um2, 316 extracted MOS devices), which `layout/core.py` places from the kit's PCells. REF is drawn left of the axis and FB as its mirror image. The M1 and M2 finger groups of both channels share one common-centroid row whose quarters rotate the group order, with a dummy on both sides of every tap column, the four tails share a second centroid row, and the two servo input pairs sit in their own centroids. Every matched bundle of tracks has grounded spares at its edges, and a grounded shield separates the two C_C blocks. Each tracking transconductor fills the corner beside its channel's C_C block, with its two input pairs in their own centroids (each unit one 40 um finger), each in a well on its own tail beside its loop mirror, and the sink Mt interleaved with its long copy Mout. The bias block and the difference amplifier are not drawn yet and are simulated from their schematics.

![Core layout](doc/img/core_layout.png)

## 2. Results

The datasheet, `doc/datasheet.rst`, gives every figure with its conditions, minimum, typical and maximum over the corners, its source and the run that made it. The table below keeps the headline rows. Each figure comes from the whole `.ci/run` on a clean clone of commit c8babc2 (run L of the datasheet), on the extracted core with both tracking transconductors and with the bias block and the difference amplifier as schematics, except the offset at slow_cold and fast_hot, which comes from `make offset-corners` outside CI (run M). signoff marks such rows "on the schematic", because part of the circuit is not drawn. The offset is the sigma of 30 fixed-seed mismatch samples.

| Row | Limit | tt | slow_cold | fast_hot | Bench |
|---|---|---|---|---|---|
| ERR offset sigma, 0.1 / 0.6 V peak | at most 4 mV (stretch 2 mV) | 2.23 / 2.20 mV | 2.07 / 2.07 mV (run M) | 2.37 / 2.37 mV (run M) | offset |
| Systematic ERR, carriers in phase, ERR against the VCM pin | at most 5 mV | 0.37 mV | 0.21 mV | 0.59 mV | staircase |
| Linearity over the continuum, worse channel (eleven amplitudes) | at most 2 % | 0.25 % | 0.26 % | 0.65 % | staircase |
| Conversion gain | 0.75 to 1.05 at tt, 0.70 to 1.10 | 0.895 | 0.910 | 0.867 | function |
| Conversion gain with the kit's device fringe restored | 0.75 to 1.05 at tt, 0.70 to 1.10 | 0.837 | 0.855 | 0.805 | fringe |
| Settling to 1 % / carrier ripple on ERR | 2 us / 5 mV pp | 0.126 us / 0.33 mV | 0.147 us / 0.32 mV | 0.114 us / 0.34 mV | step |
| Phase margin, servos (worse of no RF and X forced) / difference amplifier | at least 55 deg | 77.3 / 72.3 | 80.2 / 78.0 | 73.3 / 64.8 | loop |
| Bias start-up, 1 / 100 us ramp | at most 10 us | 6.37 / 0.00 us | 8.05 / 0.00 us | 5.09 / 0.00 us | startup |
| X - X0 with no RF, both channels | -3 to 3 mV (own row) | 0.119 to 0.119 mV | 0.097 to 0.097 mV | 0.146 to 0.146 mV | startup |
| ENV - VB after every start, both channels | -10 to 10 mV (own row) | 4.2 to 4.2 mV | 3.3 to 3.3 mV | 9.2 to 9.4 mV | startup, enable, dip, collapse |
| Tracking current with no RF | 1 to 8 uA (own row) | 3.64 uA | 2.61 uA | 8.98 uA | headroom |
| Supply current | at most 2.1 mA | 1.422 mA | | | function |
| Model agreement, 1 MHz 3:1 AM | at most 4 mV | 2.89 mV | 3.72 mV | 3.31 mV | model |

Every row of the specification is met. X0 now comes from a follower copy of M1 with its drain at VDD, so it lies within 0.15 mV of X with no RF, where the first build's X0 sat 31 to 36 mV below it. The tracking current with no RF is now the designed standing current at slow_cold and tt (2.61 and 3.64 uA), and ENV sits 3.3 to 9.4 mV above VB after every start, against 15 to 20 mV before. At fast_hot the current is 8.98 uA, over the own row's 8 uA, because the reference loop's mirror output sits at the edge of saturation with no RF there, and ENV sits 9.2 to 9.4 mV above VB, inside its rows but with little margin (pending). With the effective k no longer divided by about 1.7, k was set again by the staircase at the three corners (`doc/tracking_replica.rst`, Section 2), and the linearity over the continuum went from 0.53 % at tt and 1.13 % at fast_hot to 0.25 and 0.65 %. The transconductor's long copy and wide gain resistor took its share of the offset at 0.1 V peak from 0.66 mV (copy) to 0.125 mV on the schematic, but its loops reach ENV through the correction's own slope w, which grew with the effective k, so the loops give 0.427 mV against an aim of 0.35 mV for the whole transconductor (`doc/offset_budget.rst`, Section 6). The whole offset is 2.23 / 2.20 mV at tt against 2.00 / 1.98 mV before, so it now misses the 2 mV stretch goal at tt as well, while it meets the 4 mV limit with margin. The larger w also raises M1's and its tail's draws at 0.1 V peak, which the offset budget had not counted before. The fringe bench counts Magic's gate coupling twice, so its figure is a lower bound, and the truth lies between it and the function bench. The model agreement at slow_cold has the least margin of the locked rows (3.72 mV against 4 mV), after R_B was halved and the transconductor's reference loop made faster for it (`doc/tracking_replica.rst`, Section 5). The supply rejection of ERR still falls to 9 dB at 10 MHz, set by the difference amplifier's output stage (datasheet Section 6).

Halving the staircase's time step to 25 ps at fast_hot (DR32) on the final circuit moved the linearity from 0.65 to 0.59 % and left the systematic ERR at 0.59 mV (run M).

## 3. Ports

The top cell `birdet` in `circuits/birdet.sp` has the ports below. The envelope amplitude is the open-circuit peak voltage of the 50 ohm source.

| Port | Direction | Range | Notes |
|---|---|---|---|
| RF_REF, RF_FB | input | 800 to 900 MHz, 0.1 to 0.6 V peak | AC-coupled on chip through 12 pF |
| ERR | output | VCM +/- 0.6 V | load 2 pF and 50 kohm to VSS |
| ENV_REF, ENV_FB | output | above VB, rising with the RF amplitude along the transfer curve of the datasheet, Section 9 | monitor only, at most 1 pF |
| VCM | input | 1.5 V | from at most 50 ohm |
| EN | input | 0 or VDD | high enables, low draws under 1 uA. Both RF inputs must be idle while EN is low, because the follower gates then sit at VSS and a carrier can take M1's gate-drain voltage past the kit's 3.3 V rating of the HV NMOS (SG13G2 Process Specification, Section 2.4) |
| VDD, VSS | supply | 3.0 to 3.6 V | -40 to 105 C |

The drawn cell `core` adds the pins G_REF and G_FB (replica gates, strapped to ENV_REF and ENV_FB in `birdet.sp`), X_REF and X_FB (hold nodes) and the bias lines VB, VBN, VBNC, VBP, VBPC and VBS (X0 for the tracking transconductors).

## 4. Use

Two commands do all the set-up on a fresh machine of the project's kind (Debian with ngspice 45, OpenVAF, KLayout's Python module in `$PYTHON_EXE`, the IHP SG13G2 kit under `$PDK_ROOT` and `signoff` on the PATH).

| Command | What it does |
|---|---|
| `make run` | the main job: the function bench at tt, which prints ERR's conversion gain and the supply current |
| `make test` | the measurement tests (pytest), the core's GDS, the compiled model, then `signoff run` whole on each configuration in `signoff/` |
| `make layout` | `build/gds/core.gds` from `layout/core.py`, and `make layout-png` the picture in `doc/img/` |
| `make sim BENCH=step CORNER=slow_cold` | one bench at one corner |
| `make model` | `build/model/birdet.osdi` from `model/birdet.va` by OpenVAF |
| `make fit` | the model bench at the three corners, which leaves each corner's `model_fitted.sp` under `build/model/fit`, outside CI |
| `make linearity` | each channel's deviation from its best-fit line over 51 amplitudes, from the model fitted at each corner |
| `make polar FIT=...` | the fitted model in a polar loop with a behavioural supply modulator and PA, both loop filters at 1 MHz and 100 kHz AM |
| `make am-sweep` | AM at 0.25 to 2 MHz on the transistors at tt against the tt fit, outside CI |
| `make records` | the datasheet records: supply rejection, RF input impedance, source mismatch, envelope slew and the staircase at fast_hot with its time step halved, outside CI |
| `make crossed` | the crossed corners, outside CI (`corners/crossed.toml`) |
| `make offset-corners` | the offset bench with 30 samples at slow_cold and fast_hot, extracted and schematic, outside CI |
| `make offset-sources` | the offset at tt broken down by source, outside CI |
| `make plots RUNS="build/signoff/birdet"` | the datasheet curves from the raw files of a run |

Both first make a virtual environment in `.venv` with the packages of `requirements.txt`. CI runs `bash .ci/run`, which installs what it uses, runs `make test` and prints `signoff/pending`.

The project needs the sign-off command `signoff`, which judges every figure against the specification's limits. Only a run whose last line reads SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list. In run L (`.ci/run` on a clean clone of commit c8babc2) `signoff/birdet.toml` gave SIGNOFF FAIL on its two new rows of the tracking current with no RF, which read 8.98 uA at fast_hot against their 8 uA and are pending since, so the same figures would give SIGNOFF OPEN (the run was not made again), and `signoff/core.toml` gave SIGNOFF OPEN on its two gate-wiring rows, which are pending. `signoff/pending` holds those four rows, the rows and parts not built yet and the project's own open items, each with its reason.

Birdet has no clocked logic (EN is a static enable), so it has no logic testbench, no OpenROAD flow and no logic fault.

## 5. Layout of the repository

Each block, bench and script has one home, as the table shows.

| Folder | Contents |
|---|---|
| `circuits/` | one SPICE subcircuit a block: bias, follower, replica, servo, tracker, channel, core, diffamp, birdet |
| `layout/` | `core.py`, the core's KLayout script, and `png.py`, which draws `doc/img/core_layout.png` |
| `benches/` | one ngspice deck a bench, `fixture.sp` with the sources and loads they share, `reference.sp` with the reference resistor copy of the bias benches, and the command benches `model.py` (the model) and `fringe.py` (the function deck with the kit's device fringe restored) |
| `measure/` | Python measurement code that the benches run as post scripts, and the model fit |
| `model/` | `birdet.va`, the Verilog-A envelope model, the polar-loop deck and script, and the model linearity deck and script |
| `records/` | configurations and scripts of the datasheet records and the AM sweep, all outside CI |
| `signoff/` | `birdet.toml` and `core.toml`, the locked `birdet.limits.toml`, `core.limits.toml`, `bias.limits.toml` and `diffamp.limits.toml` (the last two not included yet, because the bias block and the difference amplifier are not drawn), and `pending` |
| `corners/` | the crossed-corner configuration and the offset breakdown script, both outside CI |
| `tests/` | pytest tests, `tests/cases/` with their inputs, `tests/faults/` with planted-fault patches |
| `doc/` | datasheet, design review, design-failure notes, offset budget, crossed corners, gate wiring, CI time, plots and their generator |

`circuits/core.sp` is the drawn cell: both channels with each servo loop open at its replica gate. `birdet_open` in `circuits/birdet.sp` instantiates it and leaves the difference amplifier's inputs and feedback open too, and the closed top `birdet` straps them all. The difference amplifier's inputs are opened with the servo loops because it returns to each servo through the bias lines as well as through the replica (`doc/tracking_replica.rst`, Section 3). The loop testbench probes the product netlist through `birdet_open`, so no loop is rebuilt in a testbench. The headroom bench alone builds the top from the schematic channel (`channel` in `circuits/channel.sp`), because it probes devices by name.

## 6. Measurement code

Figures that need more than `.meas` come from `measure/`: the staircase plateaus and best-fit line, ENV after every start, the conversion gain, settling and ripple, start-up and dip recovery times, tail margins, the double-injection loop gain and the extracted gate capacitance. Raw files are read with spicelib's `RawRead`, a kept library that reads ngspice's binary format and reports a truncated binary section as an error. The wrapper in `measure/raw.py` adds the checks that a figure needs: every named trace present, all points there and finite, and time running forward. Any failure makes the post script exit non-zero, which fails the run.

Each channel's linearity is taken over the continuum, not at the staircase's points. The plateau levels are joined by a PCHIP interpolant (scipy's `PchipInterpolator`), which keeps a monotone curve monotone, and the least-squares line is fitted to it at 1 mV steps. The figure is the largest deviation from that line, divided by the slope and referred to the 0.5 V span. It is refused unless the staircase holds at least eleven equal steps from 0.1 to 0.6 V peak. On the weak-inversion law of the peak detector (n UT = 35 mV) eleven points give the continuum within 0.011 %, while six read 0.05 % low.

The enable bench starts with EN low, where the disabled core and difference amplifier float, so its operating point converges only by ngspice's transient fallback. That leaves the start-up latch armed (ENB holds RUN at VSS) but the servo, hold and ENV nodes at whatever levels the fallback reached, unequal between the channels (ENV_REF 0.91 V and ENV_FB 0 V at tt). The standby current and the restart are both taken from the transient that follows, not from the operating point, and both channels settle to VB + 3.3 to 9.4 mV after EN rises.

The start-up time runs from the instant the supply ramp reaches 3.0 V, computed from the stimulus as t0 + ramp x 3.0 / vdd, to the last exit of both the reference current and VB from their 1 % bands about their means over the last microsecond. The figure is refused unless the final reference current lies between 5 and 20 uA, because a reference stuck at leakage also looks settled. The startup bench also prints err_valid_us, the time after that instant from which ERR stays within 5 mV of its final value. Each dip's recovery runs from the instant the supply is back at 3.0 V to the same last exit, judged before the next dip. The startup, enable, collapse and dip benches also print ENV_REF - VB and ENV_FB - VB, signed, as means over the last microsecond of the record or, for the dips, of the time before the next dip, and the dip bench gives the dip farthest from VB as its figure. No bench that starts from no bias presets a node. The phase margin is the distance of the loop gain's phase from -180 degrees at the worst unity-gain crossing, and a loop whose phase leads more than 45 degrees above its low-frequency value is refused, because the margin of a loop with a right-half-plane pole says nothing of stability. The gain margin is the least of -20 log10 |T| where the phase passes -180 degrees, or at the top of the sweep where it never does.

An envelope's gain, delay and depth come from the complex amplitude of its tone at the AM rate over whole envelope periods (`measure/am.py`), and an inverted response gives a negative gain, which the model bench refuses as swapped channels. The model fit (`measure/fit.py`) takes each plateau's mean over its last quarter, and each transition's delay as the first moment of the normalised input less the normalised output, which for a linear path is the sum of its time constants.

## 7. Planted faults

Three faults are planted by `signoff run` as `[[fault]]` entries, each a patch applied to a copy of the project.

| Fault | Slip | Row that must fail | Figure with the fault (run L) |
|---|---|---|---|
| `tests/faults/diffamp_miller_on_mirror.patch` | the difference amplifier's Miller capacitors tied to the mirror's diode node | phase_margin_diff | 22.7 to 32.2 deg over the corners |
| `tests/faults/diffamp_feedback_cap.patch` | the feedback capacitor across R2 entered 180 um wide in place of 18 um | model_diff_pole | fitted pole 2.52 to 3.23 MHz, agreement 17.6 to 43.7 mV |
| `tests/faults/gate_route_detour.patch` | the RF_REF follower gate routed round the outside of the core on Metal1, which LVS cannot see | core_match | 24.6 to 24.9 mV at 0.6 V peak over the corners |

Both circuit faults sit in the difference amplifier, because it stays schematic, while a schematic patch to the drawn core would not reach the extracted netlist. The second one moves a fitted figure of the model. The core grew upward with the redrawn transconductors, so the layout fault's detour now runs above the core and along the free band of the follower gate's track, and carries about 370 fF more than the FB gate.

## 8. CPU time

Run L took 3368 s of wall time for the whole `.ci/run` on 8 cores, from its start to its last line. It stopped on the two failed rows before its `times` line, so its CPU time is taken as the sum of the run times in the table below, about 390 minutes, an upper bound because the machine carried more runs than cores for most of it. The staircase record of DR32 ran beside it at a lower priority for the whole run and took about a third of one core, and the offset records of run M started at the lowest priority in its second half, although a later run alone took longer (below). Either way the run misses the aim of 40 minutes and 250 CPU minutes that leaves room for the next two extracted blocks, and `signoff/pending` holds it as `ci_time`. KLU, which the cuts counted on, had to be withdrawn (below), the staircase at slow_cold alone takes about 20 minutes, and the model fault reruns the model bench at three corners. `make test` runs `birdet.toml` on 7 cores and `core.toml` on 1 at once. The table gives each bench's time in that run, from its deck to the last file that it wrote. Each run is one ngspice thread, so these wall times stand for its CPU time, and they include the wait for a free core only in the rare case where the model bench's two simulations shared one.

| Bench | Runs in CI | Time per run | CPU minutes in CI |
|---|---|---|---|
| offset (birdet) | 60 | 53 to 94 s | 71.7 |
| staircase (birdet) | 3 | 1225 to 1632 s | 68.4 |
| step (birdet) | 3 | 611 to 857 s | 37.0 |
| fault gate_route_detour (core), match bench at three corners and two amplitudes | 6 | 86 to 392 s, 684 s for the phase | 31.9 |
| model (birdet), two simulations at once | 3 | 559 to 730 s | 30.9, about twice that in CPU |
| function (birdet) | 3 | 502 to 710 s | 28.6 |
| match (core) | 6 | 186 to 392 s | 27.6 |
| fault diffamp_feedback_cap (birdet), model bench at three corners | 3 | 292 to 448 s | 24.6 |
| fringe (birdet) | 3 | 367 to 527 s | 21.6 |
| fault diffamp_miller_on_mirror (birdet), loop bench at three corners | 3 | 161 to 268 s | 14.1 |
| loop (birdet) | 3 | 231 to 316 s | 13.0 |
| headroom (birdet) | 3 | 199 to 238 s | 10.7 |
| startup (birdet) | 6 | 39 to 61 s | 4.8 |
| dip (birdet) | 3 | 63 to 95 s | 3.8 |
| wiring (core) | 3 | 1 to 105 s | 1.8 |
| collapse (birdet) | 3 | 23 to 32 s | 1.3 |
| enable (birdet) | 3 | 15 to 35 s | 1.3 |
| supply (birdet) | 1 | 22 to 22 s | 0.4 |

The clean `.ci/run` of commit eaa84bf, which changed documents only, ran with nothing beside it on 8 cores and an empty HOME, and reached its `times` line. `make test` took 4327 s of wall time, and its children 391 min 57 s of user and 1 min 34 s of system CPU time. Both configurations gave SIGNOFF OPEN on the same pending rows as run L, and the run also misses the aim of 40 minutes and 250 CPU minutes (`ci_time`).

The cuts that brought a clean run from 4812 s and 406 CPU minutes (commit 70bd6f7) to this one were made at their causes: every record shortened to its shown settling, each transconductor pair unit drawn as one 40 um finger (316 extracted MOS devices against 400), and the two configurations run side by side. `doc/ci_time.md` gives the evidence of each cut and the CPU time of every bench before it. KLU in place of Sparse 1.3 saved 20 to 30 % of every bench, but it failed the operating point of 5 of 30 mismatch samples of the offset bench, which Sparse 1.3 solves, so the default solver stays.

## 9. Open items

`signoff/pending` lists every row and part that is not met or not built, each with its reason, and CI prints it. Magic's extraction drops the kit's device fringe, which stands as a tool row, with the fringe bench in its place. The follower gate capacitance is over its 100 fF aim after three recorded attempts. The transconductor's share of the offset at 0.1 V peak is over its 0.35 mV aim after three recorded attempts. The offset is broken down by source on the schematic only. The bias block and the difference amplifier are not drawn.

Outside the pending list, the supply rejection of ERR falls to 9 dB at 10 MHz (datasheet Section 6), the envelope model droops in gain above 1.5 MHz AM (datasheet Section 10.2), and the model agreement at slow_cold keeps only 0.28 mV of margin. The slew, supply-rejection, input-impedance and AM-sweep records were not run again after the tracking transconductor was added.
