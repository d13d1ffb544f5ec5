=========================
Envelope-tracking replica
=========================

1. Design
=========

M1 conducts only near the carrier peaks, while the replica M2 carries its tail current as DC, so the detected level falls short of the peak by the cycle average of M1's exponential law, n UT ln(exp(-a) I0(a)) with a = Vpeak / (n UT). That term bends each channel's transfer curve by about 2.5 % of the span at fast_hot. The tracking transconductor (``circuits/tracker.sp``, one per channel) adds a sink current to the replica's source Y that rises with the detected level,

    I2 = I1 + k n I1 (XF - X0),

so M2's gate-source voltage rises by n UT ln(I2 / I1), which has the same n UT scale as the error and cancels it to first order. X0 is the bias block's node VBS, where the VB generator's copy of M1 runs at M1's current density with no RF, so it equals X with no RF. VBS is a pin of the core.

The transconductor holds two local loops across one rppd resistor R of about 1.9 kohm. The sense loop (a PMOS pair of XF against S, a PMOS level shift and an NMOS follower) forces S to XF. The reference loop (a PMOS pair of T against X0 and an NMOS sink Mt) forces T to X0. Mt then carries (XF - X0) / R, and four interleaved NMOS units with Mt's gate copy that current into Y. The follower can only source and Mt can only sink, so the current is zero whenever XF lies below X0, and I2 never falls below I1. A 5 uA sink on S keeps the sense loop conducting with no RF. Because the transconductor senses the follower's side, which the servo does not move, the correction is fed forward and no loop closes through ENV. Each input pair has 4 x 80 um2 a side, as the servo's pair, because its offset reaches ENV at about half its value.

k n I1 is 1 / R, and I1 follows the reference current, which goes as T over the rppd sheet resistance, so k goes as 1 / T. The table below gives the transconductance and k from operating points of the schematic with X of the RF_REF channel forced 0 to 0.4 V above X0 (ngspice ``op`` with the corner's models, n taken as 1.3).

.. list-table::
   :header-rows: 1
   :widths: 20 16 16 16 16 16

   * - Corner
     - I1 (uA)
     - Current at 0.04 V (uA)
     - Current at 0.4 V (uA)
     - k n I1 (mA/V)
     - k (1/V)
   * - slow_cold
     - 17.9
     - 19.6
     - 196.5
     - 0.49
     - 21
   * - tt
     - 24.8
     - 21.2
     - 212.2
     - 0.53
     - 16
   * - fast_hot
     - 34.3
     - 23.0
     - 230.3
     - 0.58
     - 13

With XF equal to X0 the copy carries 0.8 uA at every corner. At 0.1 V peak XF lies about 0.04 V above X0 and at 0.6 V peak about 0.4 V.

2. Results on the schematic
===========================

The figures below come from ``signoff sim signoff/birdet.toml BENCH --schematic --corner CORNER`` on the commit that added the transconductor. The extracted core's figures are in the datasheet.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure
     - slow_cold
     - tt
     - fast_hot
   * - Linearity over the continuum, both channels (staircase)
     - 0.25 %
     - 0.60 %
     - 1.23 %
   * - Systematic ERR (staircase)
     - 0.20 mV
     - 0.36 mV
     - 0.59 mV
   * - Conversion gain, supply current (function)
     -
     - 0.864, 1.30 mA
     -
   * - Servo phase margin, no RF and X forced (loop)
     -
     - 78.0 and 81.7 deg
     -
   * - Model agreement (model)
     -
     - 3.13 mV
     - 3.02 mV

Before the transconductor the staircase gave 1.83 % at tt and 2.48 % at fast_hot on the extracted core, and the function bench 0.760 on the schematic at tt.

3. Design failures
==================

The first cut centred k near 12 /V at 27 C with four 9.6 um rppd units, as the first-order law suggests. It left 1.45 % at fast_hot on the schematic, most of it at 0.1 V peak, where M1's moderate-inversion share adds to the term that the first-order law covers. Shorter units raise k as the table shows, with the deviation at fast_hot falling less with each step:

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - rppd unit length
     - k at tt
     - Linearity at fast_hot
   * - 9.6 um
     - about 12 /V
     - 1.45 %
   * - 7.2 um
     - about 16 /V
     - 1.23 %
   * - 6.0 um
     - about 19 /V
     - 1.09 %

The 7.2 um unit was kept. The 6.0 um unit gains 0.14 % at fast_hot for 25 % more tracking current and a larger k at slow_cold, where the deviation is already 0.25 %.

The loop bench first opened each servo loop at the replica gate alone. With X held by a source at its 0.6 V peak level, the RF_REF loop then read -180 degrees at DC, because a second path closed at the servo output: the difference amplifier moves the bias lines slightly, which moves the replica's tail, which the servo amplifies with its full DC gain. In operation the follower's tail moves with it and X follows, so the path cancels, but a source on X stops that. The top netlist now brings the difference amplifier's inputs out of ``birdet_open`` as IN_REF and IN_FB, strapped to ENV in ``birdet``, and the loop bench opens each servo loop between its output and everything that it drives. Both operating points then read as single negative loops (78.0 and 81.7 degrees at tt on the schematic).

4. Open finding: X0 sits below X with no RF
===========================================

With no RF, X lies 31 mV above VBS at tt and 36 mV at fast_hot (ngspice ``op`` of the schematic top, RF sources at rest). M1 runs with 2.6 V across it, while the VB generator's copy is diode-connected at VB and sees about 0.7 V, and at L = 0.5 um the HV threshold falls with drain voltage. The transconductor therefore carries 17 uA at tt and 21 uA at fast_hot with no RF, I2 is about 1.7 I1, and ENV sits 15 to 20 mV above VB after every start (startup, enable, dip and collapse benches), inside the window of -25 to +25 mV that their own rows hold. The correction still meets the linearity row at every corner, because the extra current is a smooth shift of the tracking law. A copy of M1 whose drain sits near VDD, for example behind a cascode driven from VB, would put X0 on X. That changes the bias block, which is drawn next, so it is left for that change.
