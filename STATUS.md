# Tracker status

Branch `tracker`. Work on `circuits/tracker.sp` and the tracking-transconductor section of `layout/core.py`.

## 1. Schematic

The transconductor now carries a standing current into T from half a cascoded reference unit (5/4 and 5/1 um PMOS off VBP and VBPC), so Mt and both local loops conduct with X at X0. Both loop mirrors are 12/13 um, the output copy is eight 20/4 um units (ABBA ABBA), and the gain resistor is four rppd units of 8 by 14.33 um (same 1.89 kohm, same slope as before at tt). The sense loop has a 1.35 pF capacitor with a 5.2 kohm zero, the reference loop a 20 uA tail (was 10 uA) and a 0.6 pF Miller capacitor round Mt with a 5.2 kohm zero, and the follower onto S stands on 20 uA (was 5 uA).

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

The share sits at the 0.35 mV aim at 0.1 V peak (the whole-group run reads 0.38 mV, within the sampling error of 30 samples) and well under it at 0.6 V peak. The input pairs are the largest part. The same 26/13 mirror as the servo's gave 0.171 mV in place of 0.179 mV and slower loops, so the narrower mirror was kept. Pairs with L = 3 um would take their share to about 0.21 mV but cost 4 to 8 deg of sense-loop margin (52 deg at fast_hot with no RF), so they would need the compensation reworked; not done. This estimate was not confirmed with `corners/offset_sources.py` on the whole circuit.

### 1.4 Design failures met

- The old sense loop had 14 deg of margin with no RF (in the deck above, X0 at X). Cause: the follower onto S ran at 5 uA, and its 1/gm against the capacitance at S and, through R, at T put a pole pair near 7 MHz. Fix: 20 uA in the follower's sink and a zero in series with the sense loop capacitor.
- The long copy's gate capacitance (640 um2 against 80 um2) slowed the reference loop to 0.57, 1.7 and 4.2 MHz with the first sizing (26/5 um units, 10 uA tail). Fix: 20/4 um units and a 20 uA tail.
- Closing the reference loop faster than the sense loop at 0.6 V peak cost margin in both, because T's load R returns to S, which the sense loop holds only to its own crossover. The Miller network round Mt keeps the reference loop near 8 MHz at 0.6 V peak.
