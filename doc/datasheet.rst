=====================================================
Birdet matched dual RF envelope detector: datasheet
=====================================================

1. Description
==============

Birdet measures the envelopes of two RF signals at 800 to 900 MHz and gives their difference as one voltage, ERR = VCM + ENV_REF - ENV_FB. It closes the amplitude-feedback loop of a polar transmitter, where RF_REF comes from the transmit input and RF_FB from the PA output coupler. It is built on IHP SG13G2 with thick-oxide 3.3 V devices only, and runs from 3.0 to 3.6 V over -40 to 105 C. The main figure is the channel-to-channel offset before trim, 1.49 to 1.85 mV sigma on the extracted core at the three corners, against a limit of 4 mV. The IP has no trim.

Each channel is a pseudo-replica peak detector. The input is AC-coupled through 12 pF onto the gate of a large NMOS source follower (M1), biased from VB through 3.1 kohm of rhigh, which charges a 4 pF hold capacitor (X) to the RF peak less its gate-source voltage. A replica follower (M2) with an equal tail carries only DC, and a two-stage Miller servo drives its gate until its source equals the hold node after a carrier filter near 40 MHz. M2's gate is then the envelope (ENV), free of carrier, with M1's gate-source voltage, body effect and drift cancelled to first order. An rppd difference amplifier of gain 1 forms ERR about the 1.5 V reference VCM. A beta-multiplier reference with a start-up circuit biases both channels.

2. Block diagram
================

The diagram shows one channel in full and the shared parts once.

::

                 VB --rhigh R_B--+
 RF_REF --50 R-- C_C (6 units) --+-- M1 (8 groups) -- X --rppd--+-- XF --(+)\
                                     |                |         C_F         servo --+-- ENV_REF --+
                                  I1 25 uA         C_H 4 pF                 (-)/    |             |
                                                                             |   M2 gate     diffamp -- ERR
                                                    Y -----------------------+-- M2 source   (rppd, gain 1)
                                                    |                                            |
                                                 I2 25 uA        RF_FB channel -- ENV_FB --------+ VCM
 bias: beta multiplier (K = 4, weak inversion), start-up with re-arm, EN buffer,
       VBN/VBNC/VBP/VBPC lines, the difference amplifier's own VBND line, VB generator

3. Ports
========

The top cell ``birdet`` in ``circuits/birdet.sp`` has the ports below. An envelope amplitude is always the open-circuit peak voltage of the 50 ohm source.

.. list-table::
   :header-rows: 1
   :widths: 18 12 30 40

   * - Port
     - Direction
     - Range
     - Notes
   * - RF_REF, RF_FB
     - input
     - 800 to 900 MHz, 0.1 to 0.6 V peak
     - AC-coupled on chip through 12 pF, see Section 8
   * - ERR
     - output
     - VCM +/- 0.6 V
     - load 2 pF and 50 kohm to VSS
   * - ENV_REF, ENV_FB
     - output
     - VB + 0.04 to VB + 0.45 V
     - monitor only, at most 1 pF
   * - VCM
     - input
     - 1.5 V
     - from at most 50 ohm, loaded by 50 kohm
   * - EN
     - input
     - 0 or VDD
     - high enables, low draws under 1 uA
   * - VDD, VSS
     - supply
     - 3.0 to 3.6 V
     -

4. Operating conditions
=======================

The IP is verified at the three corners of the table below, each with its own supply, temperature and passive corner. Crossed corners (ss and ff at the other ends of supply and temperature, passives against transistors, sf and fs) were run outside CI on the schematic, and no row failed there.

.. list-table::
   :header-rows: 1
   :widths: 16 14 14 14 42

   * - Corner
     - MOS
     - Supply
     - Temperature
     - Resistors, capacitors
   * - tt
     - tt
     - 3.3 V
     - 27 C
     - typical
   * - slow_cold
     - ss
     - 3.0 V
     - -40 C
     - wcs (high sheet resistance)
   * - fast_hot
     - ff
     - 3.6 V
     - 105 C
     - bcs (low sheet resistance)

5. Electrical characteristics
=============================

The table below gives the figures at the three corners of Section 4, with RF at 835 MHz from 50 ohm sources, ERR loaded by 2 pF and 50 kohm, and each ENV by 1 pF. Min and max are over the corners, and typ is tt. The offset is the sigma of 30 fixed-seed mismatch samples. Every figure comes from the extracted core with the bias block and the difference amplifier as schematics, unless the source column says model. Section 15 names the run behind each source.

.. list-table::
   :header-rows: 1
   :widths: 30 22 9 9 9 8 13

   * - Parameter
     - Conditions
     - Min
     - Typ
     - Max
     - Unit
     - Source
   * - ERR offset before trim, sigma
     - equal inputs, 0.1 / 0.6 V peak
     - 1.49 / 1.57
     - 1.60 / 1.70
     - 1.73 / 1.85
     - mV
     - CI, records (A, B)
   * - Systematic ERR
     - equal inputs, 0.1 to 0.6 V peak
     -
     - 0.44
     - 0.67
     - mV
     - CI (A)
   * - Conversion gain dERR/dA
     - 0.6 and 0.1 V peak, then swapped
     - 0.746
     - 0.783
     - 0.810
     - V/V
     - CI (A)
   * - Deviation from best-fit line, six amplitudes
     - 0.1 to 0.6 V peak, worse channel
     - 0.98
     - 1.29
     - 1.75
     - % of span
     - CI (A)
   * - Deviation from best-fit line, 51 amplitudes
     - 0.1 to 0.6 V peak, worse channel
     - 1.36
     - 1.78
     - 2.49
     - % of span
     - model (D)
   * - ERR settling to 1 %
     - RF_REF 0.1 to 0.6 V step
     - 0.09
     - 0.10
     - 0.12
     - us
     - CI (A)
   * - Carrier ripple on ERR
     - after the step
     - 0.33
     - 0.34
     - 0.34
     - mV pp
     - CI (A)
   * - AM gain of ERR at 1 MHz
     - 3:1 AM, 0.15 to 0.45 V peak
     - 0.737
     - 0.774
     - 0.801
     - V/V
     - CI (A)
   * - AM delay of ERR at 1 MHz
     - as above
     - 28.6
     - 34.6
     - 41.8
     - ns
     - CI (A)
   * - Largest envelope slew followed, falling
     - RF_REF 0.6 to 0.1 V, input-referred
     - 3.76
     - 5.90
     - 9.44
     - V/us
     - records (C)
   * - Largest envelope slew followed, rising
     - RF_REF 0.1 to 0.6 V, input-referred
     - 21.5
     - 26.9
     - 31.2
     - V/us
     - records (C)
   * - Supply rejection of ERR
     - 100 kHz / 1 MHz / 10 MHz
     - 49.9 / 29.9 / 8.2
     - 51.8 / 31.8 / 9.2
     - 53.4 / 33.5 / 10.2
     - dB
     - records (C)
   * - Phase margin, servo loops
     - RF_REF and RF_FB loops opened
     - 72.1
     - 76.6
     - 80.3
     - deg
     - CI (A)
   * - Phase margin, difference amplifier
     - feedback opened
     - 64.8
     - 72.3
     - 78.0
     - deg
     - CI (A)
   * - Bias start-up after VDD reaches 3.0 V
     - 1 us / 100 us supply ramp
     - 4.87 / 0
     - 6.11 / 0
     - 7.72 / 0
     - us
     - CI (A)
   * - Supply current
     - 3.3 V, 27 C, enabled
     -
     - 0.762
     -
     - mA
     - CI (A)
   * - Supply current, disabled
     - EN low
     - 2.2
     - 2.9
     - 10.6
     - nA
     - CI (A)

Every figure that the specification limits meets its limit as its CI bench measured it in run A. Two figures need care: the supply rejection above 1 MHz (Section 6), which has no limit, and the linearity between the staircase's six amplitudes, which exceeds 2 % at fast_hot (Section 10.3). The conversion gain is read high on the extracted core, because Magic drops the kit's device fringe, and with that fringe restored it falls to 0.726 at tt (Section 10.3).

6. Supply rejection
===================

The supply rejection of ERR is the ripple on the VDD pin, after a 0.5 ohm and 1 nH supply lead, over the ripple that it leaves on ERR. The table gives it from an AC analysis at the operating point with RF idle, and from 10 mV supply tones in a transient with the carrier on at 0.35 V peak on both inputs (tt and slow_cold).

.. list-table::
   :header-rows: 1
   :widths: 28 18 18 18 18

   * - Frequency
     - tt (AC)
     - slow_cold (AC)
     - fast_hot (AC)
     - tt (tone, carrier on)
   * - 100 kHz
     - 51.8 dB
     - 49.9 dB
     - 53.4 dB
     -
   * - 300 kHz
     - 42.3 dB
     - 40.4 dB
     - 43.9 dB
     -
   * - 1 MHz
     - 31.8 dB
     - 29.9 dB
     - 33.5 dB
     - 31.8 dB
   * - 3 MHz
     - 21.8 dB
     - 19.9 dB
     - 23.5 dB
     -
   * - 10 MHz
     - 9.2 dB
     - 8.2 dB
     - 10.2 dB
     - 9.2 dB

The rejection falls by 20 dB a decade and is set by the difference amplifier alone. With the ripple applied to the difference amplifier's supply only, ERR reproduced these figures, while ripple on the rest of the circuit gave 52 to 94 dB. The matched channels cancel their own share: ENV_REF - ENV_FB rejects the ripple by 49 to 108 dB on the nominal circuit and by at least 74 dB up to 3 MHz over five mismatch seeds, and five seeds moved ERR's figure by less than 0.2 dB. The difference amplifier's output device has its source on VDD and its Miller capacitor across gate and drain, so above the dominant pole its drain follows the supply. A supply ripple of 10 mV at 10 MHz leaves about 3.5 mV on ERR, so the supply of the IP must be filtered or quiet at those frequencies. An output stage that rejects the supply (cascode compensation) is not built in this cut.

.. image:: img/psrr.png
   :width: 520

7. Envelope slew
================

The detectors follow a rising envelope far faster than a falling one. A rising envelope charges the hold node through M1, while a falling one waits for the 25 uA tail to discharge the hold and carrier-filter capacitors (about 6.7 pF). The table gives the largest rates of ENV_REF and ERR after an envelope step of 0.1 to 0.6 V peak and back on RF_REF with 10 ns edges, smoothed over one carrier period, and ENV_REF's rate referred to the input through the channel's static gain.

.. list-table::
   :header-rows: 1
   :widths: 16 14 14 14 14 14 14

   * - Corner
     - ENV rise (V/us)
     - ENV fall (V/us)
     - Input rise (V/us)
     - Input fall (V/us)
     - ERR rise (V/us)
     - ERR fall (V/us)
   * - tt
     - 21.1
     - 4.64
     - 26.9
     - 5.90
     - 13.5
     - 4.59
   * - slow_cold
     - 17.5
     - 3.06
     - 21.5
     - 3.76
     - 11.3
     - 3.02
   * - fast_hot
     - 23.3
     - 7.07
     - 31.2
     - 9.44
     - 15.9
     - 6.98

The steepest slope of the 1 MHz 3:1 AM test is 0.94 V/us at the input, four times under the falling limit at slow_cold. An envelope that falls faster than 3.7 V/us at the input is tracked with a slew-limited lag.

8. RF input impedance
=====================

Each RF pin presents the coupling capacitor in series with M1's gate and the 3.1 kohm bias resistor. The table gives the large-signal impedance of RF_REF (the fundamental of the pin current over the pin voltage) at tt and the three frequencies, and its equivalent parallel resistance and capacitance. RF_FB agrees with RF_REF within 0.3 ohm and 0.001 pF.

.. list-table::
   :header-rows: 1
   :widths: 16 28 28 28

   * - Frequency
     - 0.1 V peak
     - 0.35 V peak
     - 0.6 V peak
   * - 800 MHz
     - 26.8 - j256.6 ohm (2487 ohm, 0.767 pF)
     - 29.1 - j264.7 ohm (2438 ohm, 0.743 pF)
     - 29.6 - j266.6 ohm (2430 ohm, 0.737 pF)
   * - 835 MHz
     - 25.3 - j245.5 ohm (2406 ohm, 0.768 pF)
     - 27.4 - j253.2 ohm (2364 ohm, 0.744 pF)
     - 27.9 - j255.1 ohm (2358 ohm, 0.738 pF)
   * - 900 MHz
     - 23.1 - j227.0 ohm (2256 ohm, 0.771 pF)
     - 24.9 - j234.3 ohm (2231 ohm, 0.746 pF)
     - 25.3 - j236.0 ohm (2223 ohm, 0.741 pF)

At 835 MHz and 0.35 V peak the parallel resistance is 2983 ohm at slow_cold and 1707 ohm at fast_hot, with the capacitance within 0.005 pF of tt. The figures use a 50 ps step, which reads the capacitance about 2 % high and the resistance about 6 % low: at 25 ps the tt point at 835 MHz and 0.35 V reads 27.1 - j257.5 ohm.

Because the pins are mostly capacitive, ERR is more sensitive to a reactive than to a resistive difference between the two source impedances. At tt, 835 MHz and 0.35 V peak, a 5 ohm higher source resistance on RF_FB alone moves ERR by +1.70 mV, and +j5 ohm by -5.30 mV (transient, predicted +1.58 and -5.23 mV from the measured impedance and the local gain of 0.796). Series inductance partly resonates the pin capacitance and raises the pin's swing, so ERR falls. The two source impedances must therefore match within about j4 ohm to keep this error under the systematic ERR limit of 5 mV.

9. Typical curves
=================

The curves below come from the raw files of the CI run (A). The first gives each channel's ENV and ERR over the staircase, the second ERR after the 0.1 to 0.6 V step, and the third the loop gains of the servo loops and the difference amplifier.

.. image:: img/transfer.png
   :width: 420

.. image:: img/step.png
   :width: 420

.. image:: img/loop.png
   :width: 420

10. Envelope model
==================

10.1 Equations
--------------

``model/birdet.va`` (module ``birdet_va``, compiled by OpenVAF with ``make model``) has the ports of the transistor top cell, so one deck can hold either. The subcircuit ``birdet_model`` that the fit writes wraps it with the fitted parameters. Each detector finds the amplitude of its pin voltage in continuous time, maps it through a cubic static curve and passes it through one envelope pole. The difference amplifier is a gain, an offset and a pole about VCM:

.. math::

   s_x + \tau_s \dot{s}_x = v_{RF,x}^2 \text{ (twice, } \tau_s = 1.59\text{ ns)}, \qquad a_x = \sqrt{2 s_x}

   E_x + \tau_x \dot{E}_x = e_{0,x} + e_{1,x} a_x + e_{2,x} a_x^2 + e_{3,x} a_x^3, \qquad ENV_x = E_x + k_x v_{RF,x}

   ERR + \tau_d \dot{ERR} = VCM + V_{os} + G (ENV_{REF} - ENV_{FB})

Each RF pin is loaded by the fitted parallel conductance and capacitance, VCM by the 50 kohm arm to ENV_REF and ENV_FB by the 50 kohm arm to ERR, and VDD draws the fitted supply current while EN is high. The model uses none of OpenVAF's event functions.

10.2 Fit and agreement
----------------------

The model bench (``benches/model.py``, a command bench of ``signoff/birdet.toml``) fits the model at the corner it is given, from the transistors of the same CI run. One characterisation record steps both inputs between 0.1, 0.225, 0.35, 0.475 and 0.6 V peak, each channel both up and down at about 3 V/us and the two against each other, and gives the static points, the input admittance, each transition's first-moment delay and the ripple at the carrier. The model is then run on the same stimulus with the fitted input load and a unit static curve (the probe), which gives the amplitude that the model itself detects and the delay of its squarer. The cubic is fitted against the probe's amplitudes, and each pole is the transistors' mean delay less the probe's (``doc/model_fit.rst``). Finally the transistors and the model take a 1 MHz 3:1 AM on RF_REF (0.15 to 0.45 V peak) with RF_FB steady at 0.3 V peak, and the bench prints the largest difference of ERR after the first envelope period.

The table gives the fitted parameters at each corner.

.. list-table::
   :header-rows: 1
   :widths: 34 22 22 22

   * - Parameter
     - tt
     - slow_cold
     - fast_hot
   * - Static curve RF_REF, e0 / e1 / e2 / e3
     - 1.3638 / 0.6427 / 0.4154 / -0.2760
     - 1.2971 / 0.7164 / 0.2789 / -0.1606
     - 1.4590 / 0.5492 / 0.5630 / -0.3746
   * - Static curve RF_FB, e0 / e1 / e2 / e3
     - 1.3648 / 0.6280 / 0.4642 / -0.3190
     - 1.2980 / 0.6983 / 0.3447 / -0.2260
     - 1.4604 / 0.5248 / 0.6537 / -0.4659
   * - Envelope pole RF_REF / RF_FB (MHz)
     - 10.5 / 10.2
     - 8.16 / 7.63
     - 13.3 / 13.4
   * - Rise / fall delay RF_REF (ns)
     - 17.2 / 19.6
     - 20.0 / 25.5
     - 15.0 / 15.5
   * - Carrier ripple on ENV at 0.6 V peak, RF_REF / RF_FB (mV pp)
     - 0.68 / 0.75
     - 0.70 / 0.77
     - 0.72 / 0.79
   * - Difference amplifier gain / offset (mV)
     - 0.9996 / 0.31
     - 1.0000 / 0.19
     - 0.9996 / 0.52
   * - Difference amplifier pole (MHz)
     - 9.56
     - 7.88
     - 11.6
   * - Input load, parallel R / C
     - 1930 ohm / 0.779 pF
     - 2350 ohm / 0.773 pF
     - 1442 ohm / 0.789 pF
   * - Supply current, mean over the record (mA)
     - 0.787
     - 0.580
     - 1.070
   * - Agreement, largest ERR difference (mV)
     - 2.07
     - 2.86
     - 2.74
   * - AM gain of ERR, transistors / model
     - 0.774 / 0.763
     - 0.801 / 0.787
     - 0.737 / 0.725
   * - AM delay of ERR, transistors / model (ns)
     - 34.6 / 34.9
     - 41.8 / 42.8
     - 28.6 / 28.9

The static curves are in volts of ENV against the detected amplitude in volts. The model_agreement row (at most 4 mV) is met at every corner. The own rows hold the fitted envelope poles and the difference amplifier's pole at 5 MHz or more, its gain within 0.95 to 1.05 and the ripple term under 5 mV pp, because a polar loop around the IP closes near 2 to 6 MHz (Section 11) and ENV's ripple reaches ERR at up to unity gain.

Both records use a 100 ps largest step. Halving it to 50 ps once at tt (``benches/model.py`` run directly on the tt header and netlist of ``signoff sim``) moved the agreement from 2.07 to 2.41 mV, a change under the 1 mV that the choice allows, and the fitted poles by about 1 %. The static levels themselves move by up to 5 mV with the step, because the peak of each carrier cycle is sampled, but the fit and the AM record use the same step, so the agreement does not.

Most of the remaining difference is gain. The transistors' AM gain is nearly flat with the AM rate, while their step responses overshoot by about 1 % and settle in 60 ns, and a single pole that gives their 17 to 35 ns of delay also droops in gain. An AM sweep at tt shows it (``make am-sweep``, run E):

.. list-table::
   :header-rows: 1
   :widths: 16 21 21 21 21

   * - AM rate
     - ERR gain, transistors / model
     - ERR delay (ns), transistors / model
     - ENV_REF gain, transistors / model
     - Largest ERR difference
   * - 0.25 MHz
     - 0.7743 / 0.7703
     - 34.43 / 35.03
     - 0.7782 / 0.7712
     - 1.06 mV
   * - 0.5 MHz
     - 0.7742 / 0.7689
     - 34.46 / 35.01
     - 0.7788 / 0.7706
     - 1.30 mV
   * - 1 MHz
     - 0.7737 / 0.7631
     - 34.56 / 34.93
     - 0.7794 / 0.7679
     - 2.03 mV
   * - 2 MHz
     - 0.7708 / 0.7409
     - 34.92 / 34.62
     - 0.7782 / 0.7575
     - 4.75 mV

The model gets ERR's delay within 0.6 ns at every rate, but at 2 MHz its gain is 3.9 % low and the difference is 4.75 mV. The model is therefore valid within 4 mV for envelopes up to about 1.5 MHz, and its delay holds above that.

.. image:: img/am_sweep.png
   :width: 520

10.3 Linearity from the model
-----------------------------

Records too long for CI use the model. ``make linearity`` runs the model fitted at each corner over 51 equal amplitudes from 0.1 to 0.6 V peak and gives each channel's deviation from its best-fit line, beside the transistor staircase of CI (six amplitudes).

.. list-table::
   :header-rows: 1
   :widths: 20 20 20 20 20

   * - Corner
     - Model, RF_REF (51)
     - Model, RF_FB (51)
     - Transistors, worse channel (6)
     - Transistors, worse channel (11)
   * - tt
     - 1.67 %
     - 1.78 %
     - 1.29 %
     - 1.56 %
   * - slow_cold
     - 1.28 %
     - 1.36 %
     - 0.98 %
     - 1.18 %
   * - fast_hot
     - 2.37 %
     - 2.49 %
     - 1.75 %
     - 2.12 %

The model interpolates its five fitted amplitudes with a cubic, so it shows the curve between the staircase's points. It reads 0.3 to 0.7 % above the transistors, because the cubic bends more between its points than the detector does. An eleven-amplitude transistor staircase (run C) confirms that the curve between the six amplitudes of CI bends further than they show. At fast_hot it gives 2.12 % on both channels, over the 2 % limit, where the six give 1.75 %. The deviation is largest at 0.1 V peak, where the detected level falls furthest short of the peak in weak inversion, and the eleven points put the best-fit line further from it.

The staircase bench of CI now takes those eleven amplitudes and judges each channel over a PCHIP interpolant between them at 1 mV steps. The table below gives its figures and the conversion gain of the fringe bench, which runs the function deck on the extracted core with pre_layout=1 restored on every MOS, from ``signoff sim`` on the extracted core after run A. Both rows that miss their limits stand in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 20 20 20 20 20

   * - Corner
     - Linearity, RF_REF (11, continuum)
     - Linearity, RF_FB (11, continuum)
     - Gain, function bench
     - Gain, fringe bench
   * - tt
     - 1.825 %
     - 1.825 %
     - 0.783
     - 0.726
   * - slow_cold
     - 1.378 %
     - 1.379 %
     - 0.810 (A)
     - 0.756
   * - fast_hot
     - 2.478 %
     - 2.479 %
     - 0.746 (A)
     - 0.686

The continuum reads 0.36 % above the eleven points alone at fast_hot, close to the 2.37 and 2.49 % of the model's 51 amplitudes. Halving the time step to 25 ps at fast_hot lowers both channels by 0.029 %. The fringe bench counts Magic's own gate coupling twice, so the true gain lies between its figure and the function bench's.

11. Polar loop
==============

``make polar`` closes the fitted tt model in an amplitude-feedback loop. The RF_REF envelope drives the loop, ERR - VCM goes through a loop filter to a behavioural supply modulator (first order, 20 MHz, clamped to 0.2 to 3.3 V), and a behavioural PA whose output amplitude is 4 V peak per volt of supply, so that its output power goes as the supply squared, feeds RF_FB through a coupler of -26.8 dB. These parts are outside the IP. Two loop filters were designed for about 60 degrees of margin from the fitted delays: an integrator, and an integrator with a lead zero. The tracking error is the coupler's amplitude less RF_REF's, in % of the 0.3 V envelope span, over whole envelope periods after the first.

.. list-table::
   :header-rows: 1
   :widths: 12 30 14 14 15 15

   * - AM rate
     - Loop filter
     - Crossover
     - Phase margin
     - Error, peak
     - Error, rms
   * - 1 MHz
     - integrator, 14.2 MHz
     - 1.93 MHz
     - 60.2 deg
     - 26.2 %
     - 18.1 %
   * - 100 kHz
     - integrator, 14.2 MHz
     - 1.93 MHz
     - 60.2 deg
     - 2.62 %
     - 1.78 %
   * - 1 MHz
     - integrator 34 MHz, zero at 4.25 MHz
     - 5.80 MHz
     - 60.1 deg
     - 10.1 %
     - 7.15 %
   * - 100 kHz
     - integrator 34 MHz, zero at 4.25 MHz
     - 5.80 MHz
     - 60.1 deg
     - 1.17 %
     - 0.74 %

Crossover and margin are calculated from the fitted delays and checked by a 5 mV step in simulation (1.93 and 5.85 MHz, 60.3 and 59.6 degrees). Every loop tracked. The detector's 35 ns of delay limits the crossover to about 6 MHz, so a 1 MHz envelope is tracked only to 10 % by feedback alone, and a transmitter would feed the envelope forward to the supply modulator and leave the loop to correct the PA's slower errors. At 100 kHz the lead filter tracks within 1.2 %.

.. image:: img/polar.png
   :width: 560

12. Layout
==========

Both channels, their servos, their tracking transconductors and their capacitors form the drawn cell ``core``, 402 x 246 um (99,086 um2), which ``layout/core.py`` places from the kit's PCells. REF is drawn left of the axis and FB as its mirror image, also in the shared arrays, where each group of one channel faces its counterpart of the other. The M1 and M2 finger groups share one common-centroid row whose quarters rotate the group order, with a dummy on both sides of every tap column, so every group type has the same neighbours. The four tails share a second centroid row, and the two servo input pairs sit in their own centroids. Every matched bundle of tracks has grounded spares at its edges, and a grounded shield runs between the two C_C blocks.

Each channel's tracking transconductor fills the corner beside its C_C block, and FB's is the mirror image of REF's. Its gain resistor (four rppd units side by side) and its two loop capacitors sit between the Miller capacitor and C_H. Above them an NMOS row holds both mirrors, the sink Mt interleaved with its copy Mout (ABBA ABBA between dummies), the 5 uA bias and the follower onto S. The PMOS tails and the level shifter's load follow, then the sense pair (XF against S) and the reference pair (T against X0), each ABBA ABBA between dummies in a well on its own tail. Tracks between the rows carry the drains and gates of the row below and the sources of the row above, and Metal4 columns join them. X0 reaches both transconductors on the VBS track, which crosses the axis above the gate bundle's top spare and carries the pin label.

DRC gives zero errors and LVS matches, and the extracted core has 400 devices (run H). Each follower gate carries 116.3 and 116.4 fF of extracted capacitance (RF_REF and RF_FB) against a 100 fF aim, of which about 68 fF is Magic's own capacitance of the sixteen M1 fingers (Follower gate wiring, Section 2). Against the core before the transconductors, each gate gained 0.6 fF in total. The VBS track passes under both TopMetal1 gate risers (0.70 fF to each gate), and the tails of each transconductor's pairs face the outer edge of their C_C block (0.3 fF each). The matched nets of the two channels (gate, X, XF, Y, G, ENV and the transconductors' S and T) differ by at most 0.24 % in extracted capacitance, and the channel match ENV_REF - ENV_FB on the core alone is at most 0.003 mV. The bias block and the difference amplifier are not drawn.

.. image:: img/core_layout.png
   :width: 520

13. Planted faults
==================

Three faults are planted by ``signoff run`` as ``[[fault]]`` entries, each a patch to a copy of the project whose first lines say that it is a deliberate test bug.

.. list-table::
   :header-rows: 1
   :widths: 28 34 18 20

   * - Patch in tests/faults/
     - Slip
     - Row that must fail
     - Figure with the fault (tt)
   * - diffamp_miller_on_mirror
     - the difference amplifier's Miller capacitors tied to its mirror's diode node
     - phase_margin_diff
     - 28.3 deg
   * - diffamp_feedback_cap
     - the feedback capacitor across R2 entered 180 um wide in place of 18 um
     - model_diff_pole
     - 2.95 MHz (agreement 18.8 mV), run F; 2.63 to 3.19 MHz over the corners in run A
   * - gate_route_detour
     - the RF_REF follower gate routed round the core on Metal1, which LVS cannot see
     - core_match
     - 24.12 mV at 0.6 V peak, run H

14. Logic
=========

Birdet has no clocked logic: EN is a static enable buffered in the bias block. It therefore has no logic testbench, no OpenROAD flow and no logic fault.

15. Sources of the figures
==========================

Each figure above names one of the runs below. Every run used the extracted core with the bias block and the difference amplifier as schematics.

.. list-table::
   :header-rows: 1
   :widths: 8 92

   * - Run
     - What was run
   * - A
     - ``.ci/run`` (``signoff run`` of both configurations) on a clean clone of commit 86fb542 (SIGNOFF PASS for ``birdet.toml``, 2462 s), with the figures of ``build/signoff/birdet/spec/values.csv``.
   * - B
     - ``make offset-corners``: the offset bench with 30 samples at slow_cold and fast_hot (``doc/offset_budget.rst``).
   * - C
     - ``make records``: supply rejection (AC at three corners, five mismatch seeds at tt, tones at tt and slow_cold), input impedance (tt at three frequencies and three amplitudes, slow_cold and fast_hot at 835 MHz, one point at 25 ps), source mismatch at tt, envelope slew at three corners, and the eleven-amplitude staircase at three corners.
   * - D
     - ``make fit``, ``make linearity`` and ``make polar``: the model bench at the three corners, the model's 51-amplitude linearity and the polar loop on the tt fit.
   * - E
     - ``make am-sweep``: AM at 0.25, 0.5, 1 and 2 MHz on the transistors at tt, against the tt fit.
   * - F
     - ``signoff sim signoff/birdet.toml BENCH --corner tt`` on copies of the project with each fault's patch applied.
   * - G
     - The redrawn core: ``signoff run signoff/core.toml -j 2`` (SIGNOFF OPEN on the two gate wiring rows, 225 s), and ``signoff sim signoff/core.toml match --corner tt`` on a copy of the project with the layout fault's patch applied.
   * - H
     - The core with both tracking transconductors: ``signoff run signoff/core.toml -j 1`` (SIGNOFF OPEN on the two gate wiring rows, 711 s, the fault caught at every corner), ``signoff sim signoff/core.toml match --corner tt`` on a copy of the project with the layout fault's patch applied, and ``signoff sim signoff/birdet.toml function --corner tt`` and ``staircase --corner tt`` (gain 0.889 and 1.31 mA, linearity 0.53 % in each channel and 0.37 mV systematic, in 6.1 and 11.1 CPU minutes).
