=========================
Envelope-tracking replica
=========================

1. Design
=========

M1 conducts only near the carrier peaks, while the replica M2 carries its tail current as DC, so the detected level falls short of the peak by the cycle average of M1's exponential law, n UT ln(exp(-a) I0(a)) with a = Vpeak / (n UT). That term bends each channel's transfer curve by about 2.5 % of the span at fast_hot. The tracking transconductor (``circuits/tracker.sp``, one per channel) adds a sink current to the replica's source Y that rises with the detected level,

    I2 = I1 + I0 + k n I1 (XF - X0),

so M2's gate-source voltage rises by n UT ln(I2 / I1), which has the same n UT scale as the error and cancels it to first order. X0 is the level of X with no RF. The bias block makes it on its pin VBS from two groups of M1 whose drains sit at VDD, as M1's do, with their gates at VB and their sources sunk by a cascoded copy of I1 at M1's current density (6.25 uA).

The transconductor holds two local loops across one rppd resistor R of about 1.6 kohm. The sense loop (a PMOS pair of XF against S on a 20 uA tail, a PMOS level shift and an NMOS follower on a 20 uA sink) forces S to XF. The reference loop (a PMOS pair of T against X0 on a 40 uA tail and an NMOS sink Mt) forces T to X0. Mt then carries (XF - X0) / R, and four NMOS units interleaved with Mt's four copy that current into Y. The follower can only source and Mt can only sink, so I2 never falls below I1 + I0. Because the transconductor senses the follower's side, which the servo does not move, the correction is fed forward and no loop closes through ENV.

With XF at X0 the loops would have no current to work with, so half a reference unit (a cascoded 5/4 um PMOS off VBP) feeds a standing current I0 of about 2.5 uA into T. Mt and both loops then conduct with no RF, and the copy adds I0 to I2, which lifts ENV about 3 to 5 mV above VB and divides the correction's effective k by 1 + I0 / I1, about 1.1. I0 follows the reference current, as I1 does, so that ratio holds at every corner.

The sizes follow from the offset (Section 3). Each input pair has four 40/2 um units a side, ABBA ABBA, each loop's NMOS mirror is 12/13 um, and the copy is eight 20/4 um units, long so that the sink-to-copy ratio holds within about 0.2 %. The gain resistor is four 8 um wide rppd units. k n I1 is 1 / R, and I1 follows the reference current, which goes as T over the rppd sheet resistance, so k goes as 1 / T. The unit length sets k, and the staircase set it at three corners (Section 2).

2. Setting k
============

The correction's slope at the low end of the range is also the gain w with which any error at XF, in M1, its tail or either local loop, reaches ENV. The staircase therefore sets k as a compromise between the linearity and the offset at 0.1 V peak. The table below gives each k tried, by its gain-resistor unit, with the linearity over the continuum from the staircase bench on the schematic (``signoff sim signoff/birdet.toml staircase --schematic --corner CORNER``) and w from a 1 mV source in series with the sense pair's gate at tt and 0.1 V peak (the offset bench with no mismatch on a copy of the circuit, ENV_REF's shift per mV). The first three rows ran on the first build's transconductor with X0 already on X, the last three on the present one, whose 2.5 uA standing current divides the effective k by about 1.1.

.. list-table::
   :header-rows: 1
   :widths: 30 16 14 14 14 12

   * - Gain-resistor units (W/L in um)
     - Effective k at tt (1/V)
     - slow_cold
     - tt
     - fast_hot
     - w
   * - four 4/7.2, first build
     - about 16
     - 0.24 %
     - 0.19 %
     - 0.62 %
     -
   * - four 4/6.6, first build
     - about 17.5
     - 0.26 %
     - 0.24 %
     - 0.50 %
     -
   * - four 4/6.0, first build
     - about 19
     - 0.32 %
     - 0.29 %
     - 0.37 %
     -
   * - four 8/14.33
     - about 15
     - 0.20 %
     - 0.15 %
     - 0.73 %
     - 0.48
   * - four 8/12.4, kept
     - about 17
     - 0.26 %
     - 0.22 %
     - 0.52 %
     - about 0.55
   * - four 8/11.2
     - about 19
     - 0.34 %
     - 0.27 %
     - 0.37 %
     - 0.63

A larger k flattens fast_hot, where the residual is mostly M1's moderate-inversion share at 0.1 V peak, and bends tt and slow_cold the other way, because k goes as 1 / T while the term it cancels grows less than that. w grows with k, so the 11.2 um unit, the best for linearity, raised the transconductor's loop share at 0.1 V peak to 0.63 mV (30 samples on the schematic). The 12.4 um unit keeps every corner near the 0.5 % aim on the schematic and costs about 0.04 mV of offset at 0.1 V peak against the 14.33 um unit, by the w of each. On the extracted core, with the later reference-loop and R_B changes of Section 5, it gives 0.26, 0.25 and 0.65 % at slow_cold, tt and fast_hot (run L of the datasheet). Before those changes the extracted core gave 0.34, 0.26 and 0.32 %, so the faster reference loop and the smaller R_B cost about 0.3 % at fast_hot, which leaves that corner over the 0.5 % aim (pending).

3. Offset
=========

Each error in the transconductor reaches ENV through its share of I2. An input offset of either loop moves S or T, so it reaches ENV times w, which is largest at 0.1 V peak. The ratio of Mt to its copy and the resistor's match reach ENV as n UT times the relative error, which weighs most at 0.6 V peak, where the tracking current is most of I2. Both loop mirrors are 12/13 um, because a mirror of the servo's 26/13 um gave the same share (0.171 against 0.179 mV, on a standalone deck of the transconductor) and slower loops. The copy's 20/4 um units took its share at 0.1 V peak from 0.66 to about 0.12 mV. The shares measured on the whole circuit are in ``doc/offset_budget.rst``, Section 6.

4. Local loops
==============

The loops were judged on the transconductor alone with the schematic bias block, XF forced to X0 + dv by a source and OUT held at XF, by Tian's double injection at the level shifter's gate (sense loop) and at Mt's gate (reference loop). dv of 0, 0.04 and 0.4 V stand for no RF, 0.1 and 0.6 V peak. The table gives the phase margin and crossover of the final circuit, each the worst of the three operating points with the point named.

.. list-table::
   :header-rows: 1
   :widths: 28 24 24 24

   * - Loop
     - slow_cold
     - tt
     - fast_hot
   * - Sense, worst point
     - 67.5 deg at 9.6 MHz, no RF
     - 64.8 deg at 10.8 MHz, no RF
     - 65.2 deg at 11.7 MHz, no RF
   * - Reference, worst point
     - 54.8 deg at 12.4 MHz, 0.6 V peak
     - 54.1 deg at 12.8 MHz, 0.6 V peak
     - 56.3 deg at 12.4 MHz, 0.6 V peak

The gain margins are at least 10.3 dB. The reference loop crosses over at 6.2 MHz at tt and 0.1 V peak, and at 1.7 to 2.0 MHz with no RF, where it only holds the standing current. The standing current with no RF is 2.3, 3.1 and 4.8 uA at slow_cold, tt and fast_hot on that deck, and the headroom bench prints it on the whole circuit.

5. Design failures
==================

The first build took X0 from the VB generator's node, where eight diode-connected copies of M1 run at M1's density. With no RF X sat 31 mV above it at tt and 36 mV at fast_hot, because M1 has 2.6 V across it while the diode-connected copy sees about 0.7 V, and at L = 0.5 um the HV threshold falls with drain voltage. Each transconductor carried 17 to 21 uA with no RF, the effective k was divided by about 1.7, and ENV sat 15 to 20 mV above VB after every start. The follower copy of M1 with its drain at VDD puts X0 within 0.15 mV of X at every corner (startup bench, schematic and extracted), and the standing current is now set by design.

With X0 on X the first build's sense loop had 14 degrees of margin with no RF. Its follower onto S ran at 5 uA, and its 1/gm against the capacitance at S and, through R, at T put a pole pair near 7 MHz. The follower's sink is now 20 uA, and a 5.2 kohm zero sits in series with the sense loop's 1.35 pF.

The long copy's gate capacitance (640 um2 against 80 um2) slowed the reference loop to 0.57, 1.7 and 4.2 MHz at the three operating points with the first sizing of the copy (26/5 um units on a 10 uA tail). The copy's units became 20/4 um, the loop's tail 20 uA, and a 0.6 pF Miller network with a 5.2 kohm zero round Mt holds its crossover near 8 MHz at 0.6 V peak, below the sense loop's, because T's load R returns to S, which the sense loop holds only up to its own crossover.

Input pairs of twice the area (four 40/4 um units a side) would cut the loops' offset share by about 1.4. On the same standalone deck they left the sense loop 48 degrees at tt and 44 degrees at fast_hot with no RF, and 6.2 dB of gain margin at 0.6 V peak, so they were not kept. A larger pair needs a larger tail current and the sense loop's compensation reworked.

A second attempt kept the 40/4 um pairs and raised both tails and the follower's sink to 40 uA, with 16/13 um loop mirrors and both compensation networks reworked. The mirror pole and a resonance of the follower with the larger gate capacitance at S then limited the sense loop, and a 2/1.5 um level shifter, 2.2 pF with a 4.7 kohm zero in the sense loop and 1.35 pF with a 3.6 kohm zero round Mt gave the best balance found. It held at least 62 degrees in the sense loop and 56 in the reference loop at every corner and cut the loops' share on the standalone deck from 0.37 to 0.29 mV at 0.1 V peak, but the sense loop kept only 8.5 to 9.4 dB of gain margin at 0.6 V peak and crossed over 23 to 25 % lower with no RF, so the present circuit was kept.

The model bench at slow_cold then gave 4.17 mV of agreement on the extracted core, over its limit of 4 mV, where the first build had given 2.86 mV. The transistors' AM gain at 1 MHz was 1.9 % above the model's, whose gain comes from settled plateaus, and the characterisation showed each level still settling by 1 to 2 mV 0.1 us after its step. On the schematic at slow_cold the first build's transconductor with X0 on X gave 2.99 mV and the new one 4.27 mV. Longer characterisation plateaus (4.05 mV), the old AM record (4.27 mV) and a smaller k (4.39 mV) did not help, while a reference loop tail of 40 uA (4.05 mV) and R_B halved to 1.55 kohm (3.94 mV) each did, and both together gave 3.74 mV. Both were kept. On the extracted core the model bench gives 3.71 mV at slow_cold, and the reference loop's margin at 0.6 V peak falls from about 61 to 54 to 56 degrees, with at least 31 dB of gain margin.
