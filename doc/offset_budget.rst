==============
Offset budget
==============

1. Design
=========

With equal RF at both inputs, ERR - VCM is the offset. Each channel's envelope is the replica gate M2, which the servo moves until M2's source equals the carrier-filtered hold node X. Any difference between the follower M1 and its replica M2 (threshold, length and width), between their tails I1 and I2, or at the servo's input therefore appears in ENV, and the servo's input offset appears multiplied by n. The difference amplifier adds its own input offset times its noise gain of 2, and its resistor ratio error times ENV - VCM. The channel gain mismatch (C_C units against M1's gate capacitance) scales with the amplitude, so the offset is judged at 0.1 and 0.6 V peak. The architecture (Section 5) budgets 1.57 mV sigma at 0.6 V peak against a limit of 4 mV and a stretch goal of 2 mV.

2. Runs
=======

Every figure in this note is from the schematic (bias, core and difference amplifier as transistors with estimated wire loads), except the second table of Section 3 and the whole-circuit figure of the extracted core in Section 4, which come from the drawn core. The schematic runs used a clean export of commit 42bda24, because the working copy was being edited by other work at the same time. The offset testbench records 0.3 us and averages ERR - VCM from 0.2 to 0.3 us, which is the shortened record of that commit. Each statistic is over signoff's 30 fixed-seed samples. A sigma from 30 samples has a standard error of about 13 %.

3. Offset at the locked corners
===============================

The offset row is judged at tt in CI. The runs at slow_cold and fast_hot are outside CI and show how the spread and the systematic part move at the extremes. The table gives the sigma and mean of ERR - VCM, each made by

``signoff sim signoff/birdet.toml offset --schematic --corner CORNER --samples 30 -j 3 --out FOLDER``

.. list-table::
   :header-rows: 1
   :widths: 20 16 16 16 16 16

   * - Corner
     - Sigma, 0.1 V peak (mV)
     - Mean, 0.1 V peak (mV)
     - Sigma, 0.6 V peak (mV)
     - Mean, 0.6 V peak (mV)
     - Limit on sigma
   * - tt
     - 1.87
     - +0.17
     - 2.00
     - +0.28
     - 4 mV, judged in CI
   * - slow_cold
     - 1.75
     - +0.03
     - 1.85
     - +0.13
     - not judged
   * - fast_hot
     - 2.03
     - +0.38
     - 2.19
     - +0.50
     - not judged

Every corner meets the 4 mV limit with margin. The stretch goal of 2 mV is met at slow_cold and missed at fast_hot at both amplitudes, and at tt at 0.6 V peak by 0.003 mV. Sample k uses seed k at every corner, and the samples' offsets at the three corners correlate by 0.97 or more, so the corners can be compared sample by sample. The spread grows by about 17 % from slow_cold to fast_hot. The mean stays at or under 0.5 mV at every corner. At tt it lies within one standard error (sigma over the square root of 30) of the systematic +0.35 mV of the check run in Section 4.

The same 30 samples were run on the extracted core, with the bias block and the difference amplifier as schematics, by ``signoff sim signoff/birdet.toml offset --corner slow_cold,fast_hot --samples 30`` (``make offset-corners``), and at tt by the whole ``signoff run`` of the CI run on commit 034fcbd. The table gives the sigma and mean of ERR - VCM in mV.

.. list-table::
   :header-rows: 1
   :widths: 20 16 16 16 16 16

   * - Corner
     - Sigma, 0.1 V peak (mV)
     - Mean, 0.1 V peak (mV)
     - Sigma, 0.6 V peak (mV)
     - Mean, 0.6 V peak (mV)
     - Stretch goal of 2 mV
   * - tt
     - 1.60
     - +0.42
     - 1.70
     - +0.58
     - met
   * - slow_cold
     - 1.49
     - +0.33
     - 1.57
     - +0.49
     - met
   * - fast_hot
     - 1.73
     - +0.57
     - 1.85
     - +0.75
     - met

On the extracted core the stretch goal is met at every corner and both amplitudes. The sigma is 0.26 to 0.34 mV lower than the schematic's at each corner and amplitude, and the mean 0.19 to 0.36 mV higher.

After the tracking transconductor was added, the same 30 samples were run again on the extracted core at slow_cold and fast_hot (``make offset-corners``, extracted part, run B of the datasheet) and at tt by the whole ``.ci/run`` on commit 008342a (run I). Every corner holds the 4 mV limit. The stretch goal of 2 mV is missed at fast_hot, by 0.13 mV. The mean offset of the 30 samples is about twice that of the earlier design at every corner, while the systematic ERR of the staircase without mismatch stays at 0.37 mV at tt; the cause of that difference was not traced.

.. list-table::
   :header-rows: 1
   :widths: 20 16 16 16 16 16

   * - Corner
     - Sigma, 0.1 V peak (mV)
     - Mean, 0.1 V peak (mV)
     - Sigma, 0.6 V peak (mV)
     - Mean, 0.6 V peak (mV)
     - Stretch goal of 2 mV
   * - tt
     - 2.00
     - +0.89
     - 1.98
     - +0.97
     - met by 0.003 mV
   * - slow_cold
     - 1.87
     - +0.62
     - 1.87
     - +0.71
     - met
   * - fast_hot
     - 2.13
     - +1.20
     - 2.11
     - +1.28
     - missed

4. Offset by source
===================

Each source's share was found by switching off the mismatch of every other instance. The kit's device subcircuits take ``mm_ok=0`` for each instance, and ``corners/offset_sources.py`` copies the circuits, testbenches, measurement code and sign-off configuration into a work folder, adds ``mm_ok=0`` to every kit device outside the source under study, and runs

``signoff sim signoff/birdet.toml offset --schematic --corner tt --samples 30 --at amp=0.6 -j 3 --out FOLDER``

in that copy, at tt and 0.6 V peak, where the budget is given. A check run with every instance switched off (3 samples) gave the same ERR in each sample (+0.35 mV, the systematic offset), so the switch removes every draw.

The table gives each source's sigma beside the budget of the architecture (Section 5), with the number of instances in both channels together. The whole-circuit figure is the offset testbench at tt with every source on (Section 3). On the extracted core only the whole circuit was run, and the sources were not broken down there.

.. list-table::
   :header-rows: 1
   :widths: 34 10 18 18 20

   * - Source
     - Instances
     - Budget (mV)
     - Schematic (mV)
     - Extracted core (mV)
   * - M1 and M2, follower and replica transistors
     - 32
     - 0.7 threshold, 0.23 length and width
     - 1.47
     - not run yet
   * - Servo input pair and mirror
     - 20
     - 0.8
     - 0.91
     - not run yet
   * - Follower and replica tails
     - 40
     - 0.35
     - 0.25
     - not run yet
   * - C_C and the other capacitors
     - 30
     - 0.3 channel gain
     - 0.01
     - not run yet
   * - R_B and the carrier-filter resistor
     - 4
     - none
     - 0.16
     - not run yet
   * - Difference amplifier pair and mirror
     - 10
     - 1.0
     - 1.40
     - not run yet
   * - Difference amplifier resistors
     - 16
     - 0.26
     - 0.11
     - not run yet
   * - Bias block
     - 105
     - none
     - 0.01
     - not run yet
   * - Root-sum-square of the parts
     -
     - 1.57
     - 2.24
     - not run yet
   * - Whole circuit, every source on
     - 286
     - 1.57
     - 2.00
     - 1.70

The 29 instances that no source claims were not run on their own: the servo's tail, second stage and zero resistor, and the difference amplifier's tail, output stage, zero resistor and power-down switch. The root-sum-square of the parts (2.24 mV) lies above the whole-circuit figure (2.00 mV) by about one standard error of the summed variances at 30 samples, so the two agree.

5. Findings
===========

Two sources exceed their budget and together make up most of the offset. M1 and M2 give 1.47 mV against 0.74 mV for their two budget lines together. A DC operating point of one 100/0.5 um instance at 3.1 uA (a hand-run ngspice deck with the tt models, L stepped from 0.500 to 0.503 um) shows its Vgs rising 1.25 mV for a channel 3 nm longer, more than the 0.99 mV sigma of its threshold draw, because L = 0.5 um lies close to the minimum length, where the threshold still rolls off with length. With eight instances a device and four devices, that gives about 0.9 mV at ERR, four times the budget line of 0.23 mV, and 1.1 mV together with the threshold term. The rest lies within the sampling error, or comes from M1's large-signal conduction at the RF peaks, which a DC point does not show. A 3 nm wider channel moves Vgs by under 1 uV. The difference amplifier's pair and mirror give 1.40 mV against 1.0 mV, which points to an input offset near 0.7 mV where the budget allowed 0.5 mV.

The coupling capacitors give almost nothing (0.01 mV), because each 2 pF unit has an area mismatch of 0.03 %. Whatever the budget's channel gain term holds beyond the capacitors lies in M1's gate capacitance, which the M1 and M2 run includes.

On the schematic the stretch goal of 2 mV is missed by 0.003 mV at 0.6 V peak (2.003 mV) and met at 0.1 V peak (1.87 mV). The extracted core gives 1.70 and 1.60 mV at 0.6 and 0.1 V peak, so the stretch goal is met where it is judged. Magic writes every finger as its own device, and each finger draws its own length error, so the sixteen fingers of each M1 and M2 average that error where the schematic's eight groups do not. The largest lever on the schematic is M1 and M2. The length draw is per instance whatever its area, so splitting each of M1 and M2 into four times as many instances of a quarter of the width would halve the length part of their share and leave the threshold part. This estimate (not run) puts M1 and M2 near 0.95 mV and the whole circuit near 1.65 mV. A longer channel would also reduce the roll-off, but it adds gate capacitance and lowers the conversion gain. Either change moves the drawn core.

6. The tracking transconductor's terms
======================================

Each channel's tracking transconductor adds (XF - X0) / R to the replica's tail, so any error in that current moves ENV by n UT times its share of I2. An input offset of either local loop moves S or T, so it reaches ENV times w = n UT / (R I2), the correction's own slope, which is about 0.55 at 0.1 V peak with the present k (``doc/tracking_replica.rst``, Section 2). The ratio of the sink Mt to its copy Mout and the resistor's match reach ENV as n UT times their relative error, which weighs most at 0.6 V peak, where the tracking current is most of I2. The same w raises the draws of M1 and its tail at 0.1 V peak, because they move XF. The shares below were found as in Section 4, at tt on the schematic with 30 samples each, by ``corners/offset_sources.py tracker_loops tracker_copy --amp AMP`` on the circuits of commit 2c8c6ef (run M of the datasheet). The first build's figures (commit 0a40b23, at 0.1 V peak) are given beside them.

.. list-table::
   :header-rows: 1
   :widths: 40 12 16 16 16

   * - Source
     - Instances
     - 0.1 V peak (mV)
     - 0.6 V peak (mV)
     - First build, 0.1 V peak (mV)
   * - Input pairs, loop mirrors and the standing-current source (both loops)
     - 22
     - 0.427
     - 0.095
     - 0.44
   * - Sink, copy and gain resistor
     - 12
     - 0.125
     - 0.134
     - 0.66
   * - Both, root-sum-square
     - 34
     - 0.445
     - 0.164
     - 0.79

The aim for the whole transconductor is 0.35 mV. The long copy (eight 20/4 um units) and the wide gain resistor took their term from 0.66 mV to 0.125 mV at 0.1 V peak. The loops' term rose, because the standing current that divided the first build's effective k by about 1.7 is gone, and w rose with the effective k. The loops' input pairs (four 40/2 um units a side) are the larger part, and pairs of twice the area could not keep the sense loop's margins (``doc/tracking_replica.rst``, Section 5), so the term stays over its aim and is pending with its figure.

The whole circuit on the extracted core gives 2.23 / 2.20 mV at tt (run L) and 2.07 / 2.07 and 2.37 / 2.37 mV at slow_cold and fast_hot (run M) at 0.1 / 0.6 V peak, against 2.00 / 1.98, 1.87 / 1.87 and 2.13 / 2.11 mV with the first build's transconductor.
