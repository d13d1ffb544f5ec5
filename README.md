# Birdet

Birdet is a matched dual RF envelope detector on IHP SG13G2 for the amplitude-feedback loop of a polar transmitter. Two pseudo-replica peak detectors take RF_REF (the transmit input) and RF_FB (the PA output coupler) at 800 to 900 MHz, and an rppd difference amplifier forms ERR = VCM + ENV_REF - ENV_FB. Equal RF at both inputs gives ERR = VCM. Every device is a thick-oxide 3.3 V device of the kit, and the block runs from 3.0 to 3.6 V over -40 to 105 C.

Each channel AC-couples its input onto the gate of a large NMOS source follower (M1), which charges a hold capacitor to the RF peak less its gate-source voltage. A replica follower (M2) carries DC only, and a two-stage Miller servo drives its gate until its source equals the carrier-filtered hold node XF. M2's gate is then the envelope, with the gate-source voltage, its body effect and its drift cancelled to first order. M1 conducts only near the carrier peaks, so the held level falls short of the peak by a term that grows with the amplitude. A one-sided tracking transconductor in each channel senses XF against X0 (the bias block's copy of X with no RF) and adds k n I1 (XF - X0) to the replica's tail, which cancels that term to first order (`doc/tracking_replica.rst`). The replica stages see only envelope-frequency signals.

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
                                  I2 = 25 uA + k n I1 (XF - X0)   RF_FB channel ── ENV_FB ───────┘ VCM
                                  (tracker: XF against X0 = VBS)
 bias: beta multiplier (K = 4, weak inversion), start-up with re-arm, EN buffer,
       VBN/VBNC/VBP/VBPC lines, the difference amplifier's own VBND line, VB generator and VBS
```

Both channels, their servos, their tracking transconductors and their capacitors form the drawn cell `core` (402 x 246 um, 99,086 um2), which `layout/core.py` places from the kit's PCells. REF is drawn left of the axis and FB as its mirror image. The M1 and M2 finger groups of both channels share one common-centroid row whose quarters rotate the group order, with a dummy on both sides of every tap column, the four tails share a second centroid row, and the two servo input pairs sit in their own centroids. Every matched bundle of tracks has grounded spares at its edges, and a grounded shield separates the two C_C blocks. Each tracking transconductor fills the corner beside its channel's C_C block, with its two input pairs in their own centroids, each in a well on its own tail, and the sink Mt interleaved with its copy Mout. The bias block and the difference amplifier are not drawn yet and are simulated from their schematics.

![Core layout](doc/img/core_layout.png)

## 2. Results

The datasheet, `doc/datasheet.rst`, gives every figure with its conditions, minimum, typical and maximum over the corners, its source and the run that made it. The table below keeps the headline rows. Each figure comes from the whole `.ci/run` on a clean clone of commit 008342a (run I of the datasheet), on the extracted core with both tracking transconductors and with the bias block and the difference amplifier as schematics. signoff marks such rows "on the schematic", because part of the circuit is not drawn. The offset is the sigma of 30 fixed-seed mismatch samples at tt. That run stopped on two errors of its configuration, mended in the next commit: the staircase at slow_cold passed the time that signoff then allowed a deck, and the dip bench's ENV rows lacked the reason that the deck holds the supply at 3.0 V. The staircase figures at slow_cold come from the same deck that signoff wrote for it, run by ngspice directly with the bench's post script, on the mended commit (run J). The slow_cold run took 13 minutes of wall time beside the other runs.

| Row | Limit | tt | slow_cold | fast_hot | Bench |
|---|---|---|---|---|---|
| ERR offset sigma, 0.1 / 0.6 V peak | at most 4 mV (stretch 2 mV) | 2.00 / 1.98 mV | 1.87 / 1.87 mV (record) | 2.13 / 2.11 mV (record) | offset |
| Systematic ERR | at most 5 mV | 0.37 mV | 0.21 mV | 0.60 mV | staircase |
| Linearity over the continuum, worse channel (eleven amplitudes) | at most 2 % | 0.53 % | 0.19 % | 1.13 % | staircase |
| Conversion gain | 0.75 to 1.05 at tt, 0.70 to 1.10 | 0.889 | 0.904 | 0.864 | function |
| Conversion gain with the kit's device fringe restored | 0.75 to 1.05 at tt, 0.70 to 1.10 | 0.829 | 0.848 | 0.801 | fringe |
| Settling to 1 % / carrier ripple on ERR | 2 us / 5 mV pp | 0.105 us / 0.33 mV | 0.125 us / 0.33 mV | 0.089 us / 0.34 mV | step |
| Phase margin, servos (worse of no RF and X forced) / difference amplifier | at least 55 deg | 79.4 / 72.3 | 82.5 / 78.0 | 74.8 / 64.8 | loop |
| Bias start-up, 1 / 100 us ramp | at most 10 us | 6.26 / 0 us | 7.91 / 0 us | 5.00 / 0 us | startup |
| ENV - VB after every start, both channels | -25 to 25 mV | 15.0 to 17.2 mV | 14.7 mV | 14.9 to 19.6 mV | startup, enable, dip, collapse |
| Supply current | at most 2.1 mA | 1.31 mA | | | function |
| Model agreement, 1 MHz 3:1 AM | at most 4 mV | 2.75 mV | 2.86 mV | 3.07 mV | model |

Every row of the specification is met. The offset meets the stretch goal by 0.003 mV at tt, where CI judges it, and misses it by 0.13 mV at fast_hot in the record outside CI (`make offset-corners`, `doc/offset_budget.rst`). The tracking transconductor took the linearity over the continuum from 1.83 % at tt and 2.48 % at fast_hot to 0.53 and 1.13 %, and raised the conversion gain by about 13 %, so the gain stays inside its window with the kit's device fringe restored (0.726 at tt before, 0.829 now). The fringe bench counts Magic's gate coupling twice, so its figure is a lower bound, and the truth lies between it and the function bench. The tracking current also costs offset (1.60 and 1.70 mV before) and supply current (0.762 mA before), and ENV now sits 15 to 20 mV above VB with no RF (`doc/tracking_replica.rst`, Section 4). The supply rejection of ERR still falls to 9 dB at 10 MHz, set by the difference amplifier's output stage (datasheet Section 6).

Halving the staircase's time step to 25 ps at fast_hot (DR32) moved the linearity by 0.029 % (2.478 to 2.449 %) before the tracking transconductor; the same check on the circuit with the transconductor did not finish in this change, because at 25 ps it passed signoff's time limit under load and its direct ngspice run was still going when the documents were written.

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

The project needs the sign-off command `signoff`, which judges every figure against the specification's limits. Only a run whose last line reads SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list. In run I (commit 008342a) `signoff/birdet.toml` gave SIGNOFF FAIL on two errors of its configuration, both mended since, with every row that ran met and both circuit faults caught. `signoff/core.toml` gave SIGNOFF OPEN on its own rows of follower gate capacitance (run H). A whole `.ci/run` on the mended commit was not run in this change.The linearity and fringe rows added since miss at some corners and stand in `signoff/pending`, so `signoff/birdet.toml` can give SIGNOFF OPEN at best until the circuits change. No whole `signoff run` has been made since those rows were added.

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
| `doc/` | datasheet, design review, design-failure notes, offset budget, crossed corners, gate wiring, plots and their generator |

`circuits/core.sp` is the drawn cell: both channels with each servo loop open at its replica gate. `birdet_open` in `circuits/birdet.sp` instantiates it and leaves the difference amplifier's inputs and feedback open too, and the closed top `birdet` straps them all. The difference amplifier's inputs are opened with the servo loops because it returns to each servo through the bias lines as well as through the replica (`doc/tracking_replica.rst`, Section 3). The loop testbench probes the product netlist through `birdet_open`, so no loop is rebuilt in a testbench. The headroom bench alone builds the top from the schematic channel (`channel` in `circuits/channel.sp`), because it probes devices by name.

## 6. Measurement code

Figures that need more than `.meas` come from `measure/`: the staircase plateaus and best-fit line, ENV after every start, the conversion gain, settling and ripple, start-up and dip recovery times, tail margins, the double-injection loop gain and the extracted gate capacitance. Raw files are read with spicelib's `RawRead`, a kept library that reads ngspice's binary format and reports a truncated binary section as an error. The wrapper in `measure/raw.py` adds the checks that a figure needs: every named trace present, all points there and finite, and time running forward. Any failure makes the post script exit non-zero, which fails the run.

Each channel's linearity is taken over the continuum, not at the staircase's points. The plateau levels are joined by a PCHIP interpolant (scipy's `PchipInterpolator`), which keeps a monotone curve monotone, and the least-squares line is fitted to it at 1 mV steps. The figure is the largest deviation from that line, divided by the slope and referred to the 0.5 V span. It is refused unless the staircase holds at least eleven equal steps from 0.1 to 0.6 V peak. On the weak-inversion law of the peak detector (n UT = 35 mV) eleven points give the continuum within 0.011 %, while six read 0.05 % low.

The enable bench starts with EN low, where the disabled core and difference amplifier float, so its operating point converges only by ngspice's transient fallback. That leaves the start-up latch armed (ENB holds RUN at VSS) but the servo, hold and ENV nodes at whatever levels the fallback reached, unequal between the channels (ENV_REF 0.91 V and ENV_FB 0 V at tt). The standby current and the restart are both taken from the transient that follows, not from the operating point, and both channels settle to VB + 15 to 20 mV after EN rises.

The start-up time runs from the instant the supply ramp reaches 3.0 V, computed from the stimulus as t0 + ramp x 3.0 / vdd, to the last exit of both the reference current and VB from their 1 % bands about their means over the last microsecond. The figure is refused unless the final reference current lies between 5 and 20 uA, because a reference stuck at leakage also looks settled. The startup bench also prints err_valid_us, the time after that instant from which ERR stays within 5 mV of its final value. Each dip's recovery runs from the instant the supply is back at 3.0 V to the same last exit, judged before the next dip. The startup, enable, collapse and dip benches also print ENV_REF - VB and ENV_FB - VB, signed, as means over the last microsecond of the record or, for the dips, of the time before the next dip, and the dip bench gives the dip farthest from VB as its figure. No bench that starts from no bias presets a node. The phase margin is the distance of the loop gain's phase from -180 degrees at the worst unity-gain crossing, and a loop whose phase leads more than 45 degrees above its low-frequency value is refused, because the margin of a loop with a right-half-plane pole says nothing of stability. The gain margin is the least of -20 log10 |T| where the phase passes -180 degrees, or at the top of the sweep where it never does.

An envelope's gain, delay and depth come from the complex amplitude of its tone at the AM rate over whole envelope periods (`measure/am.py`), and an inverted response gives a negative gain, which the model bench refuses as swapped channels. The model fit (`measure/fit.py`) takes each plateau's mean over its last quarter, and each transition's delay as the first moment of the normalised input less the normalised output, which for a linear path is the sum of its time constants.

## 7. Planted faults

Three faults are planted by `signoff run` as `[[fault]]` entries, each a patch applied to a copy of the project.

| Fault | Slip | Row that must fail | Figure with the fault |
|---|---|---|---|
| `tests/faults/diffamp_miller_on_mirror.patch` | the difference amplifier's Miller capacitors tied to the mirror's diode node | phase_margin_diff | 22.7 to 32.2 deg over the corners |
| `tests/faults/diffamp_feedback_cap.patch` | the feedback capacitor across R2 entered 180 um wide in place of 18 um | model_diff_pole | fitted pole 2.58 to 3.19 MHz, agreement 13.8 to 30.7 mV |
| `tests/faults/gate_route_detour.patch` | the RF_REF follower gate routed round the outside of the core on Metal1, which LVS cannot see | core_match | 24.12 mV at tt and 0.6 V peak |

Both circuit faults sit in the difference amplifier, because it stays schematic, while a schematic patch to the drawn core would not reach the extracted netlist. The second one moves a fitted figure of the model. The two circuit faults' figures come from the fault phase of run I, where both were caught, and the layout fault's from `signoff sim signoff/core.toml match --corner tt` on a patched copy of the core with both transconductors (run H).

## 8. CPU time

Each bench run of run I was timed from its deck to the last file that it wrote, with one ngspice thread a run on 8 cores. The machine also carried up to six other ngspice runs of the project during run I (the offset breakdown, the offset at the extremes and two staircase records), so these times are longer than CI alone would give. The `signoff run` of `birdet.toml` took 2876 s for its rows and 813 s for its two circuit faults, and `core.toml` was not reached, because the first configuration failed. On its own, `signoff run signoff/core.toml -j 1` took 711 s (run H).

| Bench | Runs in CI | Wall time per run |
|---|---|---|
| staircase (eleven amplitudes) | 3 | 1761 and 1783 s; slow_cold passed 1800 s, the limit that signoff then allowed |
| step | 3 | 629 to 1558 s |
| model (two simulations at once) | 3, and 3 more for the model fault | 1162 to 1354 s, 812 s for the fault phase's three |
| function | 3 | 442 to 593 s |
| fringe | 3 | 364 to 448 s |
| loop (two operating points) | 3, and 3 more for the first circuit fault | 148 to 234 s |
| headroom (schematic channels) | 3 | 142 to 199 s |
| offset | 60 (30 samples, 2 amplitudes, tt) | 41 to 91 s |
| dip | 3 | 62 to 76 s |
| startup | 6 | 30 to 44 s |
| enable | 3 | 14 to 49 s |
| collapse | 3 | 21 to 27 s |
| supply | 1 | 16 s |

CI misses its 30-minute aim by far: run I took about 62 minutes to the end of `birdet.toml`, and the mended configuration lets a staircase run take up to 80 minutes, because slow_cold needed more than 30 under that load. A clean CI run is therefore expected near 75 to 85 minutes, under the 120-minute limit. The cause is the extracted core, whose device count rose from 238 to 400 with the two transconductors, which roughly doubles every bench of the whole circuit (the function bench from 169 to about 370 CPU seconds at tt), and the eleven-amplitude staircase, whose three runs are now the longest of CI. The locked rows are ordered longest bench first, so the model and staircase start at once. The records of the offset, staircase, step, function and model benches have since been cut to their shown settling, KLU has replaced Sparse 1.3, and `make test` runs the two configurations at once. `CPU.md` gives the CPU time of every bench before and after, the evidence of each cut and the estimate of a clean run. Fewer extracted devices (M1 and M2 drawn as fewer fingers, the transconductors' split units merged where matching allows) remain a lever of the layout, which was not changed.

## 9. Open items

`signoff/pending` lists every row and part that is not met or not built, each with its reason, and CI prints it. Magic's extraction drops the kit's device fringe, which stands as a tool row, with the fringe bench in its place. The follower gate capacitance is over its 100 fF aim after three recorded attempts. The offset is broken down by source on the schematic only. The bias block and the difference amplifier are not drawn.

Outside the pending list, the bias block's VBS sits 31 to 36 mV below X with no RF, so the tracking current is 17 to 21 uA with no RF and ENV sits 15 to 20 mV above VB (`doc/tracking_replica.rst`, Section 4). The tracking current's copy adds about 1 mV of offset at ERR, so the offset meets its 2 mV stretch goal at tt by only 0.003 mV and misses it at fast_hot by 0.13 mV (`doc/offset_budget.rst`, Sections 3 and 6). The supply rejection of ERR falls to 9 dB at 10 MHz (datasheet Section 6), the envelope model droops in gain above 1.5 MHz AM (datasheet Section 10.2), and a clean CI run has not been timed since the cuts of Section 8, which `CPU.md` estimates inside its 40-minute and 250 CPU-minute limits. The slew, supply-rejection, input-impedance and AM-sweep records were not run again after the tracking transconductor was added.
