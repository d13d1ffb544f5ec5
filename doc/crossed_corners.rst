================
Crossed corners
================

1. Design
=========

Birdet's margins were set at three locked corners. Each pairs a MOS corner with its supply, temperature and passives in the direction that was expected to hurt: slow_cold takes ss devices at 3.0 V and -40 C with high-sheet passives, and fast_hot takes ff devices at 3.6 V and 105 C with low-sheet passives. The specification allows every other combination within 3.0 to 3.6 V and -40 to 105 C, and the kit's skewed sf and fs corners as well.

The pairing hides some cases. The beta multiplier's current follows the rppd reference resistor and the thermal voltage, so I_REF depends on the resistor corner and the temperature and much less on the MOS corner or the supply. The cascode bias lines are set by weak diodes, whose margin over the unit devices' Vdsat moves with temperature. The servo crossover follows the pair's gm and the Miller capacitor, so it is lowest where the reference resistor and the capacitors are largest. The crossings below separate supply from temperature, passives from MOS, and NMOS from PMOS.

2. Crossings
============

The crossings are the corners of ``corners/crossed.toml``. That configuration includes the sign-off configuration whole and adds one corner for each crossing. It lies outside ``signoff/``, so CI does not run it. Three of the crossings are a locked corner at another temperature or supply and could stand as own rows on that corner through ``at``. The other six change the device or passive models, which ``at`` cannot express.

.. list-table::
   :header-rows: 1
   :widths: 18 8 8 8 18 40

   * - Corner
     - MOS
     - VDD
     - Temp
     - res, cap, hbt
     - Same as
   * - ss_hot_3v0
     - ss
     - 3.0 V
     - 105 C
     - wcs
     - slow_cold with ``at = {temp = 105}``
   * - ff_hot_3v0
     - ff
     - 3.0 V
     - 105 C
     - bcs
     - fast_hot with ``at = {vdd = 3.0}``
   * - ff_cold_3v6
     - ff
     - 3.6 V
     - -40 C
     - bcs
     - fast_hot with ``at = {temp = -40}``
   * - ss_cold_rc_bcs
     - ss
     - 3.0 V
     - -40 C
     - res and cap bcs, hbt wcs
     - no locked corner
   * - ff_hot_rc_wcs
     - ff
     - 3.6 V
     - 105 C
     - res and cap wcs, hbt bcs
     - no locked corner
   * - sf_cold_3v0
     - sf
     - 3.0 V
     - -40 C
     - wcs
     - no locked corner
   * - fs_cold_3v0
     - fs
     - 3.0 V
     - -40 C
     - wcs
     - no locked corner
   * - sf_hot_3v6
     - sf
     - 3.6 V
     - 105 C
     - bcs
     - no locked corner
   * - fs_hot_3v6
     - fs
     - 3.6 V
     - 105 C
     - bcs
     - no locked corner

3. Runs
=======

Every figure below is from the schematic (bias, core and difference amplifier as transistors with estimated wire loads), although the core is now drawn. The runs used a clean export of commit 42bda24 with ``corners/`` added, because the working copy was being edited by other work at the same time. Each crossing's figure was made by

``signoff sim corners/crossed.toml BENCH --schematic --corner CORNER -j 1 --out FOLDER``

and each locked corner's figure by the same command on ``signoff/birdet.toml``. The headroom testbench instantiates the schematic channels in every case, because it probes the tails by instance name. A row "holds" where signoff printed it as met. The crossover rows of 15 MHz are bound at tt alone, so the crossings are judged against the 11 MHz row.

4. Results
==========

4.1 Loops
---------

The table gives the loop testbench's phase margin, gain margin and crossover of both servo loops and the difference amplifier. The limits are 55 degrees, 10 dB and 11 MHz (servo crossover).

.. list-table::
   :header-rows: 1
   :widths: 20 24 24 20 12

   * - Corner
     - Phase margin, REF / FB / diff (deg)
     - Gain margin, REF / FB / diff (dB)
     - Servo crossover, REF / FB (MHz)
     - Rows
   * - tt
     - 75.5 / 76.3 / 72.3
     - 14.1 / 14.1 / 14.0
     - 18.2 / 18.3
     - hold
   * - slow_cold
     - 78.6 / 79.3 / 78.0
     - 14.3 / 14.3 / 13.1
     - 16.4 / 16.5
     - hold
   * - fast_hot
     - 71.0 / 71.8 / 64.8
     - 14.3 / 14.3 / 14.9
     - 19.5 / 19.6
     - hold
   * - ss_hot_3v0
     - 78.4 / 79.2 / 75.3
     - 14.9 / 14.9 / 14.0
     - 15.3 / 15.4
     - hold
   * - ff_hot_3v0
     - 70.7 / 71.6 / 64.7
     - 14.4 / 14.4 / 15.1
     - 19.4 / 19.5
     - hold
   * - ff_cold_3v6
     - 71.4 / 72.2 / 67.3
     - 13.6 / 13.6 / 14.1
     - 21.1 / 21.2
     - hold
   * - ss_cold_rc_bcs
     - 70.1 / 70.9 / 66.4
     - 14.7 / 14.7 / 14.7
     - 20.1 / 20.3
     - hold
   * - ff_hot_rc_wcs
     - 79.6 / 80.3 / 74.9
     - 13.8 / 13.8 / 13.4
     - 16.1 / 16.2
     - hold
   * - sf_cold_3v0
     - 78.8 / 79.5 / 77.9
     - 13.7 / 13.7 / 12.7
     - 17.0 / 17.1
     - hold
   * - fs_cold_3v0
     - 79.6 / 80.2 / 78.0
     - 13.9 / 13.9 / 13.0
     - 16.7 / 16.8
     - hold
   * - sf_hot_3v6
     - 70.2 / 71.1 / 64.7
     - 14.7 / 14.7 / 15.0
     - 19.2 / 19.3
     - hold
   * - fs_hot_3v6
     - 70.9 / 71.8 / 64.3
     - 14.9 / 14.9 / 15.3
     - 19.0 / 19.1
     - hold

4.2 Start-up and tail headroom
------------------------------

The table gives the start-up time after the supply passes 3.0 V for both ramps, the reference current after start-up (startup testbench) and the least Vds - Vdsat of every tail at 0.1 and 0.6 V peak (headroom testbench). The limits are 10 us, 5 to 20 uA and 50 mV. With the 100 us ramp the bias has settled before the supply reaches 3.0 V, so that time is 0 at every corner. At every corner the least margin belongs to the unit sinks of the follower and replica tails (xtn1 to xtn5), whose Vds is set by the VBNC line.

.. list-table::
   :header-rows: 1
   :widths: 22 26 18 22 12

   * - Corner
     - Start-up, 1 / 100 us ramp (us)
     - I_REF (uA)
     - Least tail margin (mV)
     - Rows
   * - tt
     - 6.09 / 0
     - 9.93
     - 132
     - hold
   * - slow_cold
     - 7.69 / 0
     - 7.17
     - 103
     - hold
   * - fast_hot
     - 4.85 / 0
     - 13.70
     - 183
     - hold
   * - ss_hot_3v0
     - 7.47 / 0
     - 11.01
     - 168
     - hold
   * - ff_hot_3v0
     - 4.89 / 0
     - 13.69
     - 182
     - hold
   * - ff_cold_3v6
     - 4.77 / 0
     - 8.98
     - 111
     - hold
   * - ss_cold_rc_bcs
     - 5.26 / 0
     - 9.08
     - 119
     - hold
   * - ff_hot_rc_wcs
     - 7.07 / 0
     - 10.91
     - 156
     - hold
   * - sf_cold_3v0
     - 7.49 / 0
     - 7.16
     - 101
     - hold
   * - fs_cold_3v0
     - 7.47 / 0
     - 7.12
     - 98
     - hold
   * - sf_hot_3v6
     - 4.95 / 0
     - 13.81
     - 194
     - hold
   * - fs_hot_3v6
     - 4.96 / 0
     - 13.74
     - 186
     - hold

4.3 Transfer at the hot crossings
---------------------------------

The staircase testbench was run at the five hot crossings, where linearity has the least margin, and at fast_hot for comparison. The table gives the systematic ERR, the worse channel's deviation from its best-fit line, the fitted slope and the least hold-node level X at 0.1 V peak. The limits are 5 mV, 2 % and 0.5 V. The inputs are equal, so both channels give the same deviation and slope. The staircase was not run at tt or slow_cold.

.. list-table::
   :header-rows: 1
   :widths: 20 18 16 14 16 16

   * - Corner
     - Systematic ERR (mV)
     - Linearity (%)
     - Slope
     - X at 0.1 V peak (V)
     - Rows
   * - fast_hot
     - 0.56
     - 1.83
     - 0.729
     - 0.921
     - hold
   * - ss_hot_3v0
     - 0.51
     - 1.72
     - 0.763
     - 0.893
     - hold
   * - ff_hot_3v0
     - 0.64
     - 1.84
     - 0.727
     - 0.909
     - hold
   * - ff_hot_rc_wcs
     - 0.44
     - 1.71
     - 0.761
     - 0.899
     - hold
   * - sf_hot_3v6
     - 0.59
     - 1.84
     - 0.733
     - 0.926
     - hold
   * - fs_hot_3v6
     - 0.56
     - 1.84
     - 0.730
     - 0.922
     - hold

5. Outcome
==========

Every row holds at every crossing. Five crossings are worse than every locked corner in at least one figure, each by a small step, as the table shows. Linearity comes nearest its limit.

.. list-table::
   :header-rows: 1
   :widths: 28 18 24 30

   * - Figure
     - Worst crossing
     - Worst locked corner
     - Margin to the limit
   * - Servo crossover
     - 15.3 MHz, ss_hot_3v0
     - 16.4 MHz, slow_cold
     - 4.3 MHz over 11 MHz
   * - Least tail Vds - Vdsat
     - 98 mV, fs_cold_3v0
     - 103 mV, slow_cold
     - 48 mV over 50 mV
   * - I_REF after start-up
     - 7.12 uA, fs_cold_3v0
     - 7.17 uA, slow_cold
     - 2.1 uA over 5 uA
   * - Difference amplifier phase margin
     - 64.3 deg, fs_hot_3v6
     - 64.8 deg, fast_hot
     - 9.3 deg over 55 deg
   * - Difference amplifier gain margin
     - 12.7 dB, sf_cold_3v0
     - 13.1 dB, slow_cold
     - 2.7 dB over 10 dB
   * - Linearity
     - 1.84 %, ff_hot_3v0
     - 1.83 %, fast_hot
     - 0.16 % under 2 %

The servo crossover is lowest at the crossings with wcs passives. The beta multiplier makes the pair's gm follow roughly the inverse of the reference resistor, and the same corner enlarges the Miller capacitor, so the passives alone take 3.4 MHz off (fast_hot against ff_hot_rc_wcs). Heat takes off another 1.1 MHz (slow_cold against ss_hot_3v0). The tail margin follows temperature far more than the MOS corner. Every cold corner lies between 98 and 119 mV and every hot one between 156 and 194 mV. Linearity follows the conversion slope, which is set by C_C against M1's gate capacitance, so the hot crossings with wcs capacitors (slope near 0.76) are the most linear and those with bcs capacitors (slope near 0.73) the least.

No crossing failed, so no circuit change is proposed. Linearity is the figure with least margin at every hot corner, locked or crossed. Should it need guarding beyond fast_hot, ff_hot_3v0 can be kept as its own row on fast_hot through ``at = {vdd = 3.0}``, at the cost of one more staircase run (about 5 minutes of CPU) in CI.
