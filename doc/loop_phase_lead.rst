===================================
Phase lead in the RF_REF servo loop
===================================

1. Failure
==========

The first loop run at tt printed a phase margin of 435 degrees for the RF_REF servo loop, while the RF_FB loop, built from the same cells, gave 76 degrees. The double-injection loop gain of the RF_REF loop started at 0 degrees at 10 Hz, led to +150 degrees near 40 kHz with its magnitude falling, and then followed the RF_FB loop to a crossover at 18 MHz. A phase that leads while the magnitude falls marks a pole in the right half plane of the opened loop. The first fix took the margin modulo 360, which hid the pole instead of removing it.

2. Cause
========

ERR swings the drains of the difference amplifier's 160 uA output sink. The sink's gates sat on the VBN line that also biased the channels' tails and, through the VBP and VBPC lines, the VB generator. The sink's gate-drain capacitance therefore moved VBN with ERR, and VB carried the disturbance to R_B and both follower gates. Round the RF_REF channel, whose envelope drives ERR with a positive sign, this closes a positive loop, so the opened RF_REF servo loop showed a right-half-plane pole near 42 kHz. The closed circuit stayed stable because VB reaches both channels alike.

3. Fix
======

The difference amplifier now has a VBN line of its own in the bias block (VBND: its own mirror copy of the reference, cascoded diode and 1 pF decoupling), which costs 10 uA. The phase-margin measurement again refuses a loop whose phase rises more than 45 degrees above its low-frequency value before the last unity-gain crossing (``measure/loopgain.py``, test ``test_leading_phase_fails``), and each loop's gain margin is now an own row of at least 10 dB.

After the fix the RF_REF loop gain at tt is 1680 at -83 degrees at 10 kHz, like the RF_FB loop's 1640 at -80 degrees, and its phase never rises above its value at 10 Hz. The phase margins are 75.5, 76.3 and 72.3 degrees and the gain margins 14.1, 14.1 and 14.0 dB for the RF_REF, RF_FB and difference amplifier loops (``signoff sim signoff/birdet.toml loop --corner tt``, schematic).
