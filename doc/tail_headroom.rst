==================================
Tail sources at saturation's edge
==================================

1. Failure
==========

The first staircase run at tt printed a least tail Vds - Vdsat of -3 mV, against the project's own floor of 50 mV. An operating-point run of every tail at the three corners showed the cause. The servo's PMOS tail sat 0 to -3 mV from saturation at every corner, and the NMOS sinks of the followers and replicas had only 58 mV at slow_cold.

2. Cause
========

The cascode bias lines put each unit source and sink at about Vdsat. VBPC came from a PMOS diode of W = 10 um, L = 4 um at 10 uA, which left the source units with 0.27 V across them, where the kit's model gives a saturation voltage of 0.27 V. VBNC came from an NMOS diode of 4/4 um, with the same effect on the sinks at slow_cold.

3. Fix
======

Both diodes were made weaker, the PMOS to W = 5 um and the NMOS to W = 3 um, so the unit sources and sinks sit about 0.1 V further from the rail. The least margins are now 132, 103 and 183 mV at tt, slow_cold and fast_hot (staircase bench, own row tail_headroom), and the followers' cascodes keep 180 mV with X at its lowest at slow_cold.
