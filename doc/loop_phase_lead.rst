===================================
Phase lead in the RF_REF servo loop
===================================

1. Failure
==========

The first loop run at tt printed a phase margin of 435 degrees for the RF_REF servo loop, while the RF_FB loop, built from the same cells, gave 76 degrees. The double-injection loop gain of the RF_REF loop starts at 0 degrees at 10 Hz, leads to +150 degrees near 40 kHz with its magnitude falling, and then follows the RF_FB loop to a crossover at 18 MHz with -105 degrees.

2. Cause
========

A phase that leads while the magnitude falls marks a pole in the right half plane of the opened loop. The measurement unwrapped the phase from 10 Hz and so added 360 degrees at crossover. The pole comes with the difference amplifier's non-inverting input on ENV_REF: it goes away when ENV_REF is loaded by a plain 50 kohm to VCM in place of the difference amplifier, and it stays when the amplifier's other input is held by an ideal source. Its mechanism inside the amplifier was not traced further.

3. Fix
======

The phase margin is now the distance of the phase from -180 degrees at the worst crossing, taken modulo 360 (``measure/loopgain.py``, test ``test_leading_phase_is_taken_modulo_360``). The closed circuit is stable at the three corners: after the 0.1 to 0.6 V step, ERR settles in 0.08 to 0.12 us with an overshoot of 2 to 6 % of the step (step bench). The loop crosses the negative real axis at a gain of about 250 near 100 kHz, so a gain loss of that size would make it unstable. That gain margin is not yet a row, and the cause of the pole stays open in ``signoff/pending`` until it is traced.
