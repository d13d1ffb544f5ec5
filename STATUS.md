# Tracker status

Branch `tracker`. Work on `circuits/tracker.sp` and the tracking-transconductor section of `layout/core.py`.

## 1. Schematic

The transconductor now carries a standing current into T from half a cascoded reference unit (5/4 and 5/1 um PMOS off VBP and VBPC), so Mt and both local loops conduct with X at X0. Both loop mirrors are 12/13 um, the output copy is eight 20/4 um units (ABBA ABBA), and the gain resistor is four rppd units of 8 by 14.33 um (same 1.89 kohm, same slope as before at tt). The sense loop has a 1.35 pF capacitor with a 5.2 kohm zero, the reference loop a 20 uA tail (was 10 uA) and a 0.6 pF Miller capacitor round Mt with a 5.2 kohm zero, and the follower onto S stands on 20 uA (was 5 uA). Both zero resistors were first 2 by 40 um and are now 1 by 20 um (the same 20 squares) so that they fit under the gain resistor; the margins in Section 1.1 were run again at tt, slow_cold and fast_hot with the final units and moved by at most 0.1 deg.

### 1.1 Standalone figures

These come from the tracker alone on the schematic bias block, XF forced to VBS + dv by a controlled source and OUT held at XF (helper decks in `/tmp/helper_tracker/sim`, not in the project: `trk.py` for operating points and Tian double-injection margins of both local loops, `mc.py` for mismatch). dv = 0 is no RF, 0.04 V is about 0.1 V peak, 0.4 V about 0.6 V peak.

| Figure | slow_cold | tt | fast_hot |
|---|---|---|---|
| Output current with XF = X0 (standing) | 2.31 uA | 3.10 uA | 4.78 uA |
| Output current at dv = 0.04 / 0.4 V | 21.6 / 197.4 uA | 24.1 / 215.0 uA | 27.2 / 235.3 uA |
| Slope, 0.04 to 0.4 V (old circuit at tt: 0.5302 mA/V) | 0.4882 mA/V | 0.5302 mA/V | 0.5782 mA/V |
| Mt Vds - Vdsat at dv = 0.4 V | 0.230 V | 0.342 V | 0.469 V |
| Sense loop PM / crossover, dv = 0 | 67.6 deg / 8.98 MHz | 64.8 deg / 10.2 MHz | 61.7 deg / 11.3 MHz |
| Sense loop, dv = 0.04 | 79.6 / 9.08 | 74.9 / 10.4 | 69.5 / 11.6 |
| Sense loop, dv = 0.4 | 82.6 / 8.68 | 80.1 / 10.0 | 76.1 / 11.4 |
| Reference loop PM / crossover, dv = 0 | 83.7 deg / 1.12 MHz | 83.8 deg / 1.22 MHz | 91.3 deg / 1.30 MHz |
| Reference loop, dv = 0.04 | 75.4 / 3.74 | 76.3 / 3.74 | 77.2 / 3.53 |
| Reference loop, dv = 0.4 | 59.3 / 8.14 | 59.6 / 8.41 | 61.0 / 8.25 |

Gain margins are at least 10.4 dB in every case. For comparison, the previous circuit in the same deck at tt gave the sense loop 14.3, 46.4 and 49.5 deg (19.5 to 22.8 MHz) and the reference loop 91.5, 76.5 and 51.9 deg (1.0, 10.7 and 19.4 MHz). The reference loop is now slower at 0.1 V peak (3.7 against 10.7 MHz) because of the long copy's gate capacitance.

### 1.2 Whole circuit, schematic

| Run | Figures |
|---|---|
| `signoff sim signoff/birdet.toml startup --corner tt --at ramp_us=1 --schematic` | ENV - VB 3.61 mV both channels, X - X0 0.119 mV, start-up 6.32 us |
| same, slow_cold | ENV - VB 2.99 mV, X - X0 0.097 mV, start-up 7.99 us |
| same, fast_hot | ENV - VB 4.87 mV, X - X0 0.146 mV, start-up 5.05 us |
| `signoff sim signoff/birdet.toml loop --corner tt --schematic` | servo PM 76.4 (REF) and 77.1 deg (FB), worse of idle and full, crossover 18.2 and 18.3 MHz, difference amplifier 72.3 deg |

Before this change the same startup run at tt gave ENV - VB 0.60 mV, because the old transconductor carried only 0.7 uA with XF at X0 and its reference loop was at the edge of conduction.

### 1.3 Offset share

Two transconductors on one bias block with the kit's mismatch models, 30 fixed seeds (1 to 30) at tt, one group of instances with mismatch at a time and every other instance switched off with mm_ok=0. The share at ERR is n UT times the spread of the difference between the two output currents over I2 = I1 + I_out, with n UT = 33.5 mV and I1 = 24.8 uA.

| Group | 0.1 V peak | 0.6 V peak |
|---|---|---|
| Input pairs (both loops) | 0.258 mV | 0.053 mV |
| Loop mirrors (12/13) | 0.179 mV | 0.037 mV |
| Output copy (Mt, Mout) | 0.143 mV | 0.114 mV |
| Gain resistor | 0.019 mV | 0.038 mV |
| Tails, level shift, follower, standing source | 0.015 mV | 0.003 mV |
| Sum in quadrature | 0.35 mV | 0.14 mV |
| All groups at once | 0.38 mV | 0.15 mV |

The standalone deck puts the share at the 0.35 mV aim at 0.1 V peak and well under it at 0.6 V peak. The whole circuit reads higher. `corners/offset_sources.py tracker_pairs tracker_copy --amp 0.1 -j 2` (schematic, tt, 30 samples, every other instance's mismatch off) gave the figures below.

| Source (offset_sources group) | ERR sigma at 0.1 V peak | Before (DR34) |
|---|---|---|
| tracker_pairs (both pairs and both mirrors) | 0.401 mV | 0.44 mV |
| tracker_copy (Mt, Mout and the gain resistor) | 0.122 mV | 0.66 mV |
| Sum in quadrature | 0.42 mV | 0.79 mV |

The whole transconductor therefore misses the 0.35 mV aim at 0.1 V peak by about 0.07 mV, almost all of it in the loops. The copy's share fell by more than five times. The 0.6 V peak point was not run through offset_sources. The input pairs are the largest part in the standalone breakdown. The same 26/13 mirror as the servo's gave 0.171 mV in place of 0.179 mV and slower loops, so the narrower mirror was kept. Pairs with L = 3 um would take their share to about 0.21 mV but cost 4 to 8 deg of sense-loop margin (52 deg at fast_hot with no RF), so they would need the compensation reworked; not done. 
### 1.4 Design failures met

- The old sense loop had 14 deg of margin with no RF (in the deck above, X0 at X). Cause: the follower onto S ran at 5 uA, and its 1/gm against the capacitance at S and, through R, at T put a pole pair near 7 MHz. Fix: 20 uA in the follower's sink and a zero in series with the sense loop capacitor.
- The long copy's gate capacitance (640 um2 against 80 um2) slowed the reference loop to 0.57, 1.7 and 4.2 MHz with the first sizing (26/5 um units, 10 uA tail). Fix: 20/4 um units and a 20 uA tail.
- Closing the reference loop faster than the sense loop at 0.6 V peak cost margin in both, because T's load R returns to S, which the sense loop holds only to its own crossover. The Miller network round Mt keeps the reference loop near 8 MHz at 0.6 V peak.

## 2. Layout

Each transconductor keeps its corner beside its channel's C_C block, REF the mirror image of FB. From the bottom: the two 1/20 um zero resistors under the four gain-resistor units (side by side, T at the inner unit, S at the outer), the NMOS row (dummy, Mt and Mout as ABBA ABBA, dummy, then the follower's sink and the follower, each 40 um device as two 20 um fingers), the PMOS tails row (sense and reference tails and cascodes as two 20 um fingers each, the level shifter's load and the standing source into T), and the sense and reference pairs. Each pair unit is one 40 um finger, ABBA ABBA between dummies in a well on its own tail, with a well tie between the two halves (LU.a fails without it, because a 40 um finger lies more than 20 um from the ties above and below). Each loop mirror sits beside its own pair at the top of the row. Both loop capacitors sit over the NMOS row between Metal5 and TopMetal1, because nothing below Metal4 is left beside the rows.

| Check | Result |
|---|---|
| `make layout` | builds |
| `signoff run signoff/core.toml --only drc` | PASS, zero errors |
| `signoff extract signoff/core.toml core` | LVS matches |
| `signoff sim signoff/core.toml wiring` | wiring_match 0.239 % (S 82.8 fF, T 95.1 fF, G 97.1 fF, XF 148.8 fF a channel); gate_wiring 116.32 and 116.39 fF, as before and still on the pending list |
| `signoff sim signoff/core.toml match --corner tt` | ENV_REF - ENV_FB 0.00036 mV at 0.1 V peak, 0.0027 mV at 0.6 V peak |
| Extracted devices in `build/extracted/core.spice` | 356 (170 NMOS, 138 PMOS, 30 cap_cmim, 16 rppd, 2 rhigh); 400 before this change |
| Core outline | 422.1 x 299.8 um (126,546 um2); 402 x 246 um (99,086 um2) before |

The first redraw kept the pair units as two 20 um fingers and put the loop mirrors beside the pairs at the outer edge. It gave 396 extracted devices in a 438.2 x 259.8 um outline (commit 46710e8). The pairs held 40 of every channel's 79 devices there, so the second redraw draws each pair unit as one finger. That saved 40 devices for 12,700 um2 more outline, because the two pair rows grow 20 um each. The README and the datasheet still give the old outline, 402 x 246 um.

### 2.1 Design failures met

- A pair source stub and the sense tail cascode's drain landed 0.4 um apart on the stail track (M2.b, V2.b). Fix: the pair rows start 1.5 um further out.
- LU.a with 40 um pair fingers, fixed by the well tie between the halves of each pair.

## 3. Extracted core

| Run | Figures |
|---|---|
| `signoff sim signoff/birdet.toml function --corner tt` | gain 0.902, supply current 1.330 mA (0.889 and 1.31 mA in run I); 428 s of wall time beside the other workers' runs, not a clean timing |
| `signoff sim signoff/birdet.toml startup --corner tt --at ramp_us=1` | start-up 6.34 us, ENV_REF - VB and ENV_FB - VB 3.606 mV, X_REF - X0 and X_FB - X0 0.119 mV, ERR valid after 0.526 us |
| `signoff sim signoff/birdet.toml startup --corner slow_cold --at ramp_us=1` | start-up 8.02 us, ENV - VB 2.986 mV, X - X0 0.097 mV |
| `signoff sim signoff/birdet.toml startup --corner fast_hot --at ramp_us=1` | start-up 5.05 us, ENV - VB 4.870 mV, X - X0 0.146 mV |
| `signoff sim signoff/birdet.toml step --corner tt` | settling 0.132 us, ripple 0.333 mV pp (0.105 us and 0.33 mV in run I) |
| `signoff sim signoff/birdet.toml loop --corner tt` | servo PM 77.2 (REF, idle) and 83.0 deg (REF, X forced), 77.9 and 83.8 deg (FB), crossover 18.2 and 18.3 MHz, gain margin at least 12.8 dB; difference amplifier 72.3 deg at 27.0 MHz |

The first redraw (396 devices) gave 0.902 and 1.329 mA on the function bench and ENV - VB 3.606 mV on the startup bench, the same to the third digit.

## 4. Not run or not met

- Not met: the transconductor's offset share at 0.1 V peak is 0.42 mV on the whole schematic circuit (offset_sources, tt, 30 samples), against the 0.35 mV aim, with 0.40 mV from the loops. Halving the pairs' offset needs about four times their area (L = 3 um alone gives about 0.21 in place of 0.26 mV on the standalone deck and costs 4 to 8 deg of sense-loop margin), so it was not attempted here. The offset bench on the extracted core and the 0.6 V peak breakdown were not run.
- k was not retuned. The gain resistor keeps 1.89 kohm, so the slope is unchanged, but the standing current is now 2.3 to 4.8 uA, so the effective k is about k / 1.1 where it was k / 1.7. No staircase was run, so the linearity of this circuit is not known.
- Only tt was run on the whole circuit (extracted and schematic), apart from the startup bench at the three corners. Settling at tt rose from 0.105 to 0.132 us, still far inside 2 us; the slower reference loop (3.7 MHz at 0.1 V peak, 10.7 MHz before) is the likely cause, and the model bench, which judges the lag at 1 MHz AM, was not run.
- The tracker's local loops were analysed on the schematic only, not on the extracted netlist.
