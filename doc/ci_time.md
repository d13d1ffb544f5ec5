# Birdet CI CPU time

A clean CI run (`bash .ci/run`, which runs `make test`) of commit 70bd6f7 took 4812 s of wall time and 406 CPU minutes on 8 cores. Almost all of it is spent in ngspice on the whole circuit with the extracted core (400 MOS, 668 extracted capacitors), whose RF benches step at 50 or 100 ps to follow the 835 MHz carrier. The cost of a run therefore grows with the length of its record. CI must stay under 40 minutes of wall time and 250 CPU minutes.

## 1. Method

Each bench was run once at tt with `/usr/bin/time -v signoff sim signoff/birdet.toml BENCH --corner tt -j 1 --out DIR`, and the staircase and step bench also at slow_cold. The offset bench ran with `--samples 2` (four runs) and the startup bench with its two ramps. The CPU time is user plus system time of the whole command, which includes about 14 s for Magic's extraction of the core in every call. The machine carried 6 to 12 other ngspice runs of two other worktrees throughout, so every figure is longer than on an idle machine (the function bench took 613 s here against about 370 s in DR36).

## 2. Before

The table below gives the CPU time of every bench on commit 5401b36, with Sparse 1.3 and the original records. CPU minutes in CI are the time per run times the runs of a clean `signoff run`, with the slow_cold figure where one was measured and the tt figure for fast_hot.

| Bench | CPU s per run | Runs in CI | CPU min in CI |
|---|---|---|---|
| offset | 105 | 60 | 105.4 |
| staircase | 1204 (tt), 1653 (slow_cold) | 3 | 67.7 |
| model (two simulations at once) | 816 | 3, and 3 for the model fault | 81.6 |
| step | 659 (tt), 1029 (slow_cold) | 3 | 39.1 |
| function | 613 | 3 | 30.7 |
| fringe | not measured, taken as the function bench | 3 | 30.7 |
| loop | 210 | 3, and 3 for the first circuit fault | 21.0 |
| headroom | 149 | 3 | 7.5 |
| dip | 85 | 3 | 4.3 |
| startup | 36 | 6 | 3.6 |
| enable | 37 | 3 | 1.8 |
| collapse | 29 | 3 | 1.4 |
| supply | 29 | 1 | 0.5 |
| `core.toml` whole (run H, `-j 1`) | 711 | 1 | 11.9 |
| pytest, layout and model | 45 | 1 | 0.8 |
| Total | | | 408 |

## 3. Cuts

Each cut below was checked against a full-length record. Figures compared by splicing or truncating a full record were computed with the bench's own code in `measure/`.

| Bench | Change | Evidence |
|---|---|---|
| all | KLU in place of Sparse 1.3 in both configurations | identical figures at tt to every printed digit: offset (two samples at 0.1 V, 2.499994 and 4.310811 mV), loop (every margin, crossover and gain margin) and step (0.1048 us, 0.33369 mV); CPU 0.70 (offset), 0.74 (loop) and 0.81 (step) of Sparse |
| offset | record 0.3 to 0.25 us, mean over 0.15 to 0.25 us | against a 0.6 us record at tt, two samples at both amplitudes: within 0.016 mV of the 0.5 to 0.6 us mean (the old window, 0.009 mV) |
| staircase | 0.25 us for the first level and 0.2 us for each after it, record 2.85 to 2.25 us | spliced full records: sys_mv within 0.0001 mV, linearity within 0.0008 % at tt and slow_cold. The run at slow_cold with KLU: sys_mv 0.2098 against 0.2097 mV, linearity 0.2414 against 0.2474 %, x_min_v 0.59998 against 0.59996 V. Levels of 0.15 us moved the linearity by 0.018 % at slow_cold and were not kept |
| step | record 1.6 to 1.2 us, step kept at 0.4 us | truncated full records: settle_us equal to six digits at tt and slow_cold, ripple within 0.0005 mV |
| function, fringe | first state 0.6 to 0.4 us, record 1.2 to 1.0 us | the run at tt with KLU: gain 0.90518 and supply current 1.2549 mA, both equal to the full record |
| model | AM record 2 to 1.4 us, compared over the period after 0.4 us | truncated full records at tt: agreement 2.442 against 2.444 mV, AM gain and delay equal to four digits |
| `make test` | `birdet.toml` (`-j 7`) and `core.toml` (`-j 1`) run at once, each with its own log | the target fails if either fails (checked with a stand-in `signoff` that failed `core.toml`) |

## 4. After

The table below gives the CPU time after the cuts. Rows marked measured come from a run of the new deck with KLU at tt (the staircase at slow_cold), and the others are scaled from Section 2 by the record length and the KLU ratio of the bench nearest in kind (0.75).

| Bench | CPU s per run | Runs in CI | CPU min in CI | Source |
|---|---|---|---|---|
| offset | 55 | 60 | 55.3 | measured |
| staircase | 523 (tt), 718 (slow_cold) | 3 | 29.4 | measured at slow_cold, tt scaled by it |
| model (two simulations at once) | 501 | 3, and 3 for the model fault | 50.1 | scaled |
| step | 400 (tt), 625 (slow_cold) | 3 | 23.8 | scaled by the KLU ratio of the step bench (0.81) |
| function | 358 | 3 | 17.9 | measured |
| fringe | 316 | 3 | 15.8 | measured |
| loop | 155 | 3, and 3 for the first circuit fault | 15.5 | measured |
| headroom | 112 | 3 | 5.6 | scaled |
| dip, startup, enable, collapse, supply | as before | 16 | 11.6 | not scaled |
| `core.toml` whole | 533 | 1 | 8.9 | scaled |
| pytest, layout and model | 45 | 1 | 0.8 | as before |
| Total | | | 235 | |

A clean CI run is therefore estimated at about 235 CPU minutes. With `birdet.toml` on 7 cores it should take about 35 minutes of wall time, and the longest single run (the staircase at slow_cold, 12 CPU minutes) no longer sets it. Every figure above was taken beside 6 to 12 other ngspice runs, which lengthened the function bench by about 65 % against DR36, so a run on an idle machine should come out shorter. These estimates were made before the transconductors were redrawn (316 extracted MOS devices in place of 400), and the README, Section 8, gives the CPU time of every bench in the clean run of the final circuit (run L of the datasheet).

## 5. Not cut

The runs below were left as they were, or could not be shown.

| Item | Reason |
|---|---|
| presets (.ic) of X and ENV | With X_REF, X_FB, ENV_REF and ENV_FB preset to their settled levels at tt and 0.1 V, the offset bench's ERR was 0.2 mV off at 0.1 to 0.15 us and 0.006 mV off at 0.2 to 0.25 us, no faster than without, because the follower gates and inner servo nodes still settle. No bench uses a preset. |
| model characterisation | A 0.25 us first plateau in place of 0.4 us moved the agreement by 0.12 mV (spliced record at tt), so the 1.32 us record stays. |
| supply current of the function bench | It still rises by about 10 uA from 0.1 to 0.6 us after the swap, so the second state keeps 0.6 us. |
| match bench (`core.toml`) and loop transient | Not shortened, because no slow_cold record of them was taken. |
| slow_cold and fast_hot | The offset, function and model cuts were shown at tt only, and no cut was checked at fast_hot. The staircase and step benches were checked at tt and slow_cold. |
| KLU alone on the staircase | The slow_cold staircase was run with the new record and KLU together, against the full record with Sparse 1.3. |
| extracted device count | The 400 MOS and 668 capacitors of the extracted core set the cost of every step. The layout was not changed here. The transconductors' redraw later drew each pair unit as one 40 um finger, which left 316 MOS. |

## 6. KLU withdrawn

KLU was later withdrawn from both configurations. In the offset breakdown of the final circuit (`corners/offset_sources.py tracker_loops --amp 0.1`, 30 samples on the schematic at tt) it failed the operating point of samples 4, 7, 8, 21 and 26 (gmin and source stepping failed, then "timestep too small" at the initial point), and the extracted offset bench at slow_cold failed alike in several samples. Sample 4's deck, run again with Sparse 1.3 and nothing else changed, converged. The two samples that the comparison above used had converged with both solvers. The CPU times of Section 4 that rest on KLU are therefore low by its 20 to 30 %, and the README, Section 8, gives the times of the final circuit with Sparse 1.3.

