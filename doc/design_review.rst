=====================
Birdet design review
=====================

1. Findings
===========

The plan was reviewed before any design work, by hand calculation from the requirements and the plan, and changed for every finding. A second reading of the plan added the cases C1 to C3. The table below gives each failing case, its severity, the fix and the run or test that covers it. Figures are from the schematic at the corners named, made with ``signoff sim signoff/birdet.toml BENCH --corner CORNER`` on the circuits of the first commit. Section 3 holds the findings of the review of the first cut and of the layout step.

.. list-table::
   :header-rows: 1
   :widths: 5 25 8 25 37

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by, with its figure
   * - DR1
     - An uncascoded beta multiplier moves I_REF by about 10 %/V, so with the 100 us ramp at fast_hot the current is still outside its 1 % band 10 us after VDD passes 3.0 V.
     - serious
     - K device and mirror output cascoded, start-up senses the cascoded branch.
     - supply bench at fast_hot: I_REF changes by 0.019 % from 3.36 to 3.6 V. startup bench at fast_hot, 100 us ramp: 0 us.
   * - DR2
     - At slow_cold the supply ends at exactly 3.0 V, so a measured crossing is never found or rests on a float equality.
     - serious
     - The crossing is computed from the stimulus, t0 + ramp x 3.0 / vdd, and the final value is the mean over the last microsecond.
     - startup bench at slow_cold: 8.02 us (1 us ramp) and 0 us (100 us ramp). Tests ``test_startup_supply_ending_at_3v0`` and ``test_startup_record_ending_before_the_ramp_fails``.
   * - DR3
     - A PTAT VB drop of 0.55 V at 27 C leaves X at 0.44 to 0.48 V at slow_cold with 0.1 V peak, under the 0.5 V that a cascoded tail needs.
     - serious
     - VB drop of 0.70 V at 27 C from a weak-inversion reference, plain diffamp tail.
     - staircase bench, own rows x_headroom and tail_headroom: X at 0.1 V peak is 0.600 V and the least tail Vds - Vdsat 103 mV at slow_cold (0.922 V and 183 mV at fast_hot).
   * - DR4
     - Several lags of similar size in the envelope path leave 12 to 28 mV between a one-pole model and the transistors at 1 MHz AM.
     - serious
     - Servo crossover of 15 MHz or more, carrier filter near 40 MHz, R_B C_C at most 40 ns at tt, a fitted diffamp pole in the model.
     - loop bench, own crossover rows: 18.2 MHz at tt and 16.5 MHz at slow_cold. Model bench on the extracted core: agreement 2.07, 2.86 and 2.74 mV at tt, slow_cold and fast_hot. AM sweep at tt (``make am-sweep``): the model matches ERR's delay within 0.6 ns from 0.25 to 2 MHz, but a single pole droops in gain where the transistors do not, so the difference grows from 1.06 mV at 0.25 MHz to 4.75 mV at 2 MHz (datasheet Section 10.2).
   * - DR5
     - Moderate inversion at the peaks and a strong-inversion reference put linearity at 1.7 to 2.2 % at fast_hot.
     - serious
     - I1 = I2 = 25 uA, M1 and M2 at 800/0.5 um, weak-inversion reference, C_C of 12 pF in units.
     - staircase bench: 1.28 % at tt, 0.95 % at slow_cold, 1.76 % at fast_hot.
   * - DR6
     - The diffamp input pair's 1 pF with 100 kohm feedback resistors puts a pole inside the loop, for about 35 degrees of margin.
     - serious
     - 25 kohm resistors with C_F across R2 and R4 (R C_F = 12 ns).
     - loop bench: 72.2, 77.8 and 64.7 degrees at tt, slow_cold and fast_hot.
   * - DR7
     - The servo offset reaches ENV multiplied by n, about 1.1 mV.
     - minor
     - Servo input pair of 320 um2 per device at L = 2 um.
     - offset bench at tt: 2.15 mV sigma at 0.1 V peak and 2.28 mV at 0.6 V peak, against 4 mV.
   * - DR8
     - The kit draws length and width errors once per instance and cap_cmim per unit area, not as the first offset table assumed.
     - minor
     - M1, M2, C_C, C_H, tails and resistors drawn as separate instances.
     - offset bench, 30 samples at two amplitudes (figures under DR7).
   * - DR9
     - By the plan's per-run times CI takes about 40 minutes.
     - minor
     - Short records, benches that start from an operating point, the fault aimed at the loop bench.
     - README section 8 gives each bench's CPU time and the timed CI run.
   * - DR10
     - rhigh at res wcs and -40 C makes R_B C_C 0.28 us at slow_cold.
     - minor
     - R_B of 3.1 kohm with 12 pF, 58 ns at slow_cold, later halved to 1.55 kohm for the model's agreement (``doc/tracking_replica.rst``, Section 5).
     - step bench at slow_cold prints gate_shift_mv, the mean gate shift from VB 200 ns after the step: 2.5 mV.
   * - C1
     - VB charged at 3.1 uA through 224 kohm takes about 40 us to settle, and the start-up figure watched only the reference current.
     - serious
     - VB branch at 25 uA through eight M1 units and 27.5 kohm. The start-up figure takes the later of I_REF and VB. No bench presets VB.
     - startup bench, 1 us ramp: VB settles 6.36, 8.02 and 5.09 us after the crossing at tt, slow_cold and fast_hot.
   * - C2
     - A reference stuck at leakage is already inside its own 1 % band, so a dead bias meets the start-up row.
     - serious
     - The start-up measurement refuses a final reference current outside 5 to 20 uA, and the own row startup_reference bounds it.
     - Test ``test_startup_dead_reference_fails``. startup bench: 9.88, 7.78 and 12.47 uA.
   * - C3
     - No configuration checks the drawn core or judges offset, systematic ERR and linearity on its extracted netlist.
     - serious
     - The drawn core gets a configuration of kind analog with DRC, LVS and its extracted netlist, which judges those three rows.
     - Built: see DR13. ``signoff run signoff/core.toml`` gives zero DRC errors and an LVS match, and every bench of ``signoff/birdet.toml`` that holds the whole circuit simulates the extracted core.

2. Findings during the first cut
================================

Two faults were found while the circuit was built, each with its own note: the tail sources of the first bias lines sat at the edge of saturation (``doc/tail_headroom.rst``), and the RF_REF servo loop leads in phase at low frequency, which broke the first phase-margin measurement (``doc/loop_phase_lead.rst``).

3. Review of the first cut and of the layout step
=================================================

The landed first cut was read as netlists and waveforms, and the plan for the layout step against the sign-off tool's handling of drawn cells. The table below gives each finding with its fix and cover. Figures marked extracted come from ``signoff run signoff/birdet.toml`` and ``signoff run signoff/core.toml`` with the drawn core, whose bias block and difference amplifier stay schematic.

.. list-table::
   :header-rows: 1
   :widths: 5 25 8 25 37

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by, with its figure
   * - DR11
     - ERR swings the drains of the difference amplifier's output sink, whose gate-drain capacitance moved the shared VBN line and, through VBP and VB, both follower gates. The opened RF_REF servo loop had a right-half-plane pole near 42 kHz, which the first phase-margin measurement hid by taking the margin modulo 360.
     - serious
     - The difference amplifier has its own VBND line. The measurement refuses a loop that leads by more than 45 degrees, and each loop has a gain-margin row of at least 10 dB (``doc/loop_phase_lead.rst``).
     - loop bench on the extracted core: phase margins of at least 72.1, 72.9 and 64.8 degrees and gain margins of at least 13.1, 13.1 and 13.1 dB for the RF_REF, RF_FB and difference amplifier loops over the three corners. Test ``test_leading_phase_fails``.
   * - DR12
     - The conversion gain at tt had 3.7 % of margin, and C_C's bottom plate was on the gate, so gate wiring could fail function_gain_tt.
     - serious
     - C_C's top plate is on the gate and its bottom plate on RF. Each gate's extracted capacitance is an own row of the core configuration.
     - function bench on the extracted core: 0.783 at tt, above 0.77, so no gain change was made. The gates carry 126.2 and 127.1 fF, over the 100 fF aim (pending with its cause).
   * - DR13
     - The drawn cell named core was the closed wrapper, so every extracted row would have run the schematic's core_open.
     - serious
     - The open core (replica gates, servo outputs and hold nodes as pins) is the cell core, ``birdet.sp`` straps G to ENV, and every bench of the whole circuit names ``cell = ["core"]``.
     - ``signoff run signoff/birdet.toml``: every such bench holds the extracted core.
   * - DR14
     - The benches' device probes and inner-node probes fail on the flat extracted netlist.
     - serious
     - Benches of the whole circuit probe only top-level nets and the core's pins (X_REF and X_FB are pins). Every tail's Vds - Vdsat and the gate shift come from the headroom bench, built from the schematic channels.
     - staircase bench on the extracted core: X at 0.1 V peak 0.600 V at slow_cold. headroom bench: least tail margin 103 mV at slow_cold.
   * - DR15
     - Ten-finger M1 and M2 groups would have made the extracted circuit about 500 devices, and CI about 40 minutes.
     - serious
     - M1 and M2 are eight groups of two 50 um fingers each, the offset record is 0.3 us, and crossed corners and long sweeps are make targets outside CI.
     - The extracted core has 224 devices. README section 8 gives the timed CI run.
   * - DR16
     - RUN was discharged only by EN low or a deep supply dip, so a reference that died with the supply held stayed off.
     - minor
     - A 0.2 uA always-on pull-down on RUN, which the running core overpowers (``doc/startup_rearm.rst``).
     - collapse bench: restart after the core is forced off, own row rearm. dip bench: recovery after 1 us dips from 3.0 V, own row dip_recovery.
   * - DR17
     - Each extracted finger draws its own length and width error, so the extracted offset reads lower than the schematic's.
     - minor
     - Schematic and extracted offsets are reported side by side (``doc/offset_budget.rst``).
     - offset bench, 30 samples at 0.1 and 0.6 V peak: 1.60 and 1.70 mV at tt, 1.49 and 1.57 mV at slow_cold and 1.73 and 1.85 mV at fast_hot on the extracted core, against 1.87 and 2.00 mV at tt on the schematic.
   * - DR18
     - Wire loads inside the drawn core's files fail LVS.
     - minor
     - The wire loads of follower, replica, servo, channel and core are removed. The top's stay.
     - ``signoff run signoff/core.toml``: LVS match.
   * - DR19
     - The start-up window used the nominal 4.28 kohm at every corner.
     - minor
     - The startup, enable and collapse benches divide V(KRES) by the resistance of a copy of the reference resistor at the run's corner.
     - startup bench: I_REF 7.17 uA at slow_cold and 13.70 uA at fast_hot (7.78 and 12.47 uA with the nominal resistor).
   * - X1
     - The locked corners pair each MOS corner with its supply, temperature and passives in one direction, which can hide a crossing: ss hot at 3.0 V, ff hot at 3.0 V, ff cold at 3.6 V, ss cold with bcs passives, ff hot with wcs passives, and sf and fs at both ends.
     - minor
     - None needed: no crossing failed. ``make crossed`` keeps the runs outside CI.
     - loop, startup and headroom benches at nine crossings and staircase at the five hot ones, schematic (``doc/crossed_corners.rst``): worst figures 15.3 MHz servo crossover (ss_hot_3v0), 98 mV tail margin and 7.12 uA I_REF (fs_cold_3v0), 64.3 degrees difference amplifier phase margin (fs_hot_3v6) and 1.84 % linearity (ff_hot_3v0).

4. Findings from the model and the datasheet records
====================================================

The model and the records outside CI found the two cases below. Neither breaks a row of the specification as its bench measures it, and neither is fixed in this cut.

.. list-table::
   :header-rows: 1
   :widths: 5 25 8 25 37

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by, with its figure
   * - DR20
     - The staircase bench takes six amplitudes, 0.1 V apart, and the curve bends most between 0.1 and 0.2 V peak. At fast_hot eleven amplitudes give a deviation from the best-fit line of 2.12 % on both channels, over the 2 % limit, where the six give 1.75 %.
     - serious
     - The staircase bench takes eleven equal amplitudes and judges each channel over a PCHIP interpolant between them, and the tracking transconductor of DR23 cancels the bend.
     - An eleven-amplitude staircase deck on the extracted core, since replaced by the staircase bench: 2.12 % at fast_hot, 1.56 % at tt and 1.18 % at slow_cold at the points alone. Staircase bench over the continuum: 2.48 % at fast_hot, 1.82 % at tt and 1.38 % at slow_cold. ``make linearity``: 2.37 and 2.49 % at fast_hot from the model.
   * - DR21
     - The difference amplifier's output device has its source on VDD and its Miller capacitor across gate and drain, so above its dominant pole ERR follows the supply. Supply rejection of ERR falls to 9 dB at 10 MHz.
     - minor
     - None yet. The specification sets no limit, and the datasheet states that the supply must be quiet above 1 MHz.
     - ``make records``, psrr bench: 51.8, 31.8 and 9.2 dB at 100 kHz, 1 MHz and 10 MHz at tt (datasheet Section 6).

5. Review of the tracking replica and the redrawn core
======================================================

The plan was reviewed again before the envelope-tracking replica current was designed and the core redrawn. The table gives each case, its fix and the run that covers it. "CI run" means the whole ``.ci/run`` on a clean clone of commit 008342a (run I of the datasheet), on the extracted core with the bias block and the difference amplifier as schematics.

.. list-table::
   :header-rows: 1
   :widths: 5 25 8 25 37

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by, with its figure
   * - DR22
     - Magic writes pre_layout=0 on every MOS, which drops the outer fringe capacitance and 10 nm of gate overlap that the kit's HV models expect the extractor to add back. One M1 group loads its gate with 102.0 fF as the schematic writes it, 82.4 fF as Magic writes it and 114.1 fF with pre_layout=1 (tt, 835 MHz). Before the tracking replica current the extracted core read 0.783 at tt, the schematic 0.760 and the fringe bound 0.726, under the 0.75 floor.
     - serious
     - The pending row ``extracted_device_fringe`` (reason starting 'tool:'), the fringe command bench, which runs the function deck on the extracted core with pre_layout=1 restored and holds the gain window, and the gain raised by the tracking replica current (DR23). The old row schematic_gain_gap is closed with this cause.
     - CI run, fringe bench: 0.829 at tt, 0.848 at slow_cold and 0.801 at fast_hot (354 devices restored). Function bench: 0.889, 0.904 and 0.864.
   * - DR23
     - The replica carries M1's current as DC while M1 conducts in pulses, so n UT ln(exp(-a) I0(a)) is never cancelled. Over the continuum the extracted core deviated from its line by 2.48 % at fast_hot, 1.82 % at tt and 1.38 % at slow_cold.
     - serious
     - The one-sided tracking transconductor of each channel (``circuits/tracker.sp``, ``doc/tracking_replica.rst``) adds k n I1 (XF - X0) to the replica's tail, and the staircase takes eleven equal amplitudes judged over a PCHIP interpolant.
     - CI run, staircase bench: 0.53 % at tt, 0.19 % at slow_cold and 1.13 % at fast_hot, equal in both channels. Tests ``test_continuum_of_the_detector_from_eleven_points`` and ``test_six_points_of_the_detector_read_low``.
   * - DR24
     - A tracking current that senses ENV closes a positive loop that can power up with ENV at VSS.
     - serious
     - The transconductor senses XF against X0 (the VB generator's node VBS, now a pin of the core) and can only add current, so I2 never falls below I1 and no loop closes through ENV.
     - CI run, ENV - VB at the end of every bench that starts from no bias, within -25 to +25 mV: +14.7 to +19.6 mV at every corner in both channels (startup, enable, dip and collapse benches).
   * - DR25
     - The servo's margin was judged with no RF only, where the tracking current is zero. At 0.6 V peak M2 carries about 8 I1.
     - serious
     - The loop bench also forces X of each channel to the level that 0.6 V peak gives at the corner, found by a transient in the same deck, and the locked margins take the worse of the two operating points. The difference amplifier's inputs are opened with the servo loop (``doc/tracking_replica.rst``, Section 3).
     - CI run, loop bench: servo phase margins 79.4 / 83.2 deg at tt, 82.5 / 85.5 at slow_cold and 74.8 / 79.3 at fast_hot (RF_REF, no RF / X forced), gain margins at least 13.0 dB.
   * - DR26
     - The correction adds offset: the transconductor's input offset and any mismatch of its current copy reach ENV.
     - minor
     - Input pairs sized as the servo's, the sink and its copy interleaved, the gain resistor in four units. The terms are in ``doc/offset_budget.rst``, Section 6.
     - CI run, offset bench at tt: 2.00 and 1.98 mV sigma at 0.1 and 0.6 V peak, against 1.60 and 1.70 mV before. ``make offset-corners`` on the extracted core: 1.87 and 1.87 mV at slow_cold, 2.13 and 2.11 mV at fast_hot. By source on the schematic at tt and 0.1 V peak: input pairs 0.44 mV, sink and copy 0.66 mV.
   * - DR27
     - A 1/T tracking gain centred low leaves the hot corner short.
     - minor
     - k is set by rppd against the reference and centred near 16 /V at 27 C, 13 /V at 105 C, after a first cut centred at 12 /V left 1.45 % at fast_hot on the schematic.
     - Staircase bench at fast_hot on the schematic: 1.45, 1.23 and 1.09 % for k about 12, 16 and 19 /V at 27 C (``doc/tracking_replica.rst``, Section 3).
   * - DR28
     - CI took 41 minutes, over its 30-minute aim, with the model bench starting last.
     - minor
     - The locked rows are reordered longest bench first. The staircase is one eleven-amplitude run, which cost less CPU than eleven short runs (396 against 597 s at tt).
     - Run I took about 62 minutes to the end of ``birdet.toml``, with other runs on the machine, so the 30-minute aim is missed. The extracted core grew from 238 to 400 devices with the transconductors, which roughly doubles every whole-circuit bench (README Section 8).
   * - DR29
     - The follower array's inner tap columns touched M1 of the RF_REF channel only.
     - minor
     - The quarters rotate the group order and every tap column has a dummy on both sides, so every group type has the same neighbours. REF is drawn as the mirror image of FB.
     - ``signoff run signoff/core.toml``: core_match at most 0.003 mV over the three corners and both amplitudes.
   * - DR30
     - The gates coupled by 4.06 fF across the axis, and matched nets had unequal neighbours (X 6.4 %, Y 7.4 %, G 10.8 % apart between the channels).
     - minor
     - A grounded shield between the C_C blocks and grounded spare tracks at the edges of every matched bundle. The wiring bench prints each matched net of both channels, and the own row wiring_match holds the largest difference to 5 %.
     - Wiring bench: the gates couple by 0.61 fF, and the largest difference is 0.24 % (X), over gate, X, XF, Y, G, ENV, S and T.
   * - DR32
     - The staircase's time step was not checked, and M1 conducts for about 140 ps of each carrier period at 0.6 V peak.
     - minor
     - The staircase's step halved once at fast_hot.
     - Staircase at fast_hot before the transconductor: 2.478 against 2.449 % (50 and 25 ps). The same check with the transconductor did not finish in this change.

6. Review of the X0 generator, the transconductor's offset and CI time
======================================================================

The landed transconductor, its figures and a timed clean CI run were read again, and the plan was changed for each finding below. "CI run" means run L of the datasheet, the whole ``.ci/run`` on a clean clone of the commit that closed these findings, on the extracted core with the bias block and the difference amplifier as schematics.

.. list-table::
   :header-rows: 1
   :widths: 5 25 8 25 37

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by, with its figure
   * - DR33
     - X0 was the VB generator's node, where diode-connected copies of M1 see about 0.7 V against M1's 2.6 V, and at L = 0.5 um the HV threshold falls with drain voltage. X0 sat 31 to 36 mV below X with no RF, so each transconductor carried 17 to 21 uA at every amplitude, its effective k was divided by about 1.7, and ENV sat 15 to 20 mV above VB after every start.
     - serious
     - X0 from two groups of M1 in the bias block with their drains at VDD, their gates at VB and a cascoded tail at M1's density. A designed standing current of about 2.5 uA keeps both local loops conducting, and k was set again by the staircase at three corners (``doc/tracking_replica.rst``, Section 2). Own rows x0_ref and x0_fb (-3 to +3 mV), tracker_standing_ref and tracker_standing_fb (1 to 8 uA), and the ENV rows of every start tightened to -10 to +10 mV.
     - CI run, startup bench: X - X0 of 0.097 to 0.146 mV, ENV - VB of 3.3 to 9.4 mV over every start bench, corner and channel. Headroom bench: standing current 2.61 and 3.64 uA at slow_cold and tt, and 8.98 uA at fast_hot, over its own 8 uA because the reference loop's mirror output sits at the edge of saturation there with no RF (pending, with ENV - VB at 9.2 to 9.4 mV at fast_hot).
   * - DR34
     - The transconductor raised the offset past the stretch goal at fast_hot (2.13 and 2.11 mV on the extracted core). Its copy of 10/1 um units gave 0.66 mV and its loops 0.44 mV at 0.1 V peak.
     - serious
     - The copy in eight 20/4 um units, interleaved, the gain resistor in four 8 um wide units, both loop mirrors at L = 13 um. The loops' offset reaches ENV times the correction's own slope w, which rises with k (0.48 at 15 /V and 0.63 at 19 /V, tt, 0.1 V peak), so k was chosen for linearity and offset together.
     - Offset by source on the schematic at tt (run M): loops 0.427 and 0.095 mV, copy and resistor 0.125 and 0.134 mV at 0.1 and 0.6 V peak, against an aim of 0.35 mV for the whole transconductor. Offset bench on the extracted core at 0.1 / 0.6 V peak: 2.23 / 2.20 mV at tt (CI run, over the 2 mV stretch goal and under the 4 mV limit), 2.07 / 2.07 mV at slow_cold and 2.37 / 2.37 mV at fast_hot (run M).
   * - DR36
     - A clean CI run took 4812 s and 406 CPU minutes with one block drawn, and extracting the other two would bring it near the 120-minute limit of a landing.
     - serious
     - Records cut to their shown settling (offset 0.25 us, staircase 2.25 us, step 1.2 us, function 1.0 us, model AM 1.4 us), each transconductor pair unit drawn as one 40 um finger (356 extracted core devices against 400, then 316 with the final transconductors), and the two configurations run at once (``doc/ci_time.md``).
     - CI run: 3368 s of wall time and about 390 minutes of summed run time beside the DR32 record, with the time of every bench in the README, Section 8. The 40-minute aim is missed (pending ``ci_time``), because KLU, which the cuts counted on, failed the operating point of several mismatch samples and was withdrawn.
   * - C4
     - A carrier while EN is low swings M1's gate about VSS, which can take gate to drain past the kit's 3.3 V rating.
     - serious
     - Both ports tables require idle RF while EN is low.
     - Datasheet and README, Section 3.

The cover of DR32 on the present circuit is the staircase at fast_hot with its step halved to 25 ps (run M): 0.65 % at 50 ps and 0.59 % at 25 ps, with the systematic ERR at 0.59 mV in both.
